Corner crossings
================

The four sign-off corners tie the MOS corner to the passive corner. Slow
transistors always meet the slow rppd, cap_cmim and HBT models, and fast
transistors the fast ones. The specification's ranges do not tie them, so a
slow transistor can also meet a low-resistance rppd and a small MIM capacitor.
We run each block's shortest bench once at three such crossings, outside CI,
from their own configuration ``crossings/holt_crossings.toml``. It has the
benches, library and SPICE options of the sign-off configuration, no rows of
its own, and the three corners below. ``make crossings`` runs every bench at
every crossing.

=======================  ===  ======  =====  =============  =====  =====================================
Crossing                 MOS  vdd     temp   res, cap, hbt  vddd   Case
=======================  ===  ======  =====  =============  =====  =====================================
slow_cold_fast_passives  ss   3.0 V   -40 C  bcs            1.08   highest bias current
fast_hot_slow_passives   ff   3.0 V   125 C  wcs            1.08   lowest bias current
slow_hot_fast_passives   ss   3.0 V   125 C  bcs            1.08   small Cfb, +500 fF asks 2.60 V at vout
=======================  ===  ======  =====  =============  =====  =====================================

The noise bench is run with ``--at temp=125``, as its row is, so at
slow_cold_fast_passives it repeats slow_hot_fast_passives. The startup bench
is run with ``--at ramp_us=1,100``. The latest runs, on the input common-mode
hold with the trim and self-test, are in the last section. The sections
before it keep the earlier runs of the bias generator and of the common-mode
sense network.

Bias generator
--------------

``holt_bias`` makes its current as the gate-source voltage of an NMOS across
an rppd resistor. The MOS corner moves that voltage and the resistor corner
moves the resistance the same way, so the two cancel at the sign-off corners.
At the crossings they add. Scratch operating points of the previous
``holt_bias`` at 3.3 V and 27 C gave +14.6 % and -11.5 % for rppd bcs and wcs
alone, +6.9 % and -7.0 % for ss and ff alone, and a fall of 6.5 % from -40 C
to 125 C. In the startup bench, slow transistors with fast passives at -40 C
reached 12.59 uA, outside the 10 uA +-25 % band, and fast transistors with
slow passives at 125 C reached 7.84 uA, only 0.34 uA inside it.

The kit's rppd is already the tightest poly resistor (234 to 286 Ohm per
square against 260, or 10 % either way), while rsil spreads by 14 % and
rhigh by 25 %, so a different resistor cannot narrow the spread. A scratch
trial with 15 % of the resistance in rhigh, whose negative temperature
coefficient flattens the drift, widened the ratio of the highest to the
lowest crossing from 1.61 to 1.63 because of the rhigh corner. We kept the
topology and made three changes:

- The NMOS mirror (``mn_ref``, ``mn_sink``, ``mn_cp``) is 15 um long instead
  of 10 um. At the higher current density the drift from -40 C to 125 C at
  3.3 V and tt falls from 6.5 % to 3.0 % (scratch), so a cold crossing no
  longer adds much to a slow one. The ratio of the highest to the lowest
  crossing fell from 1.61 to 1.55.
- ``r_ref`` is 790 um long instead of 700 um, which sets the typical output
  to 9.8 uA and centres the crossings in the band.
- A 1.35 pF cap_cmim loads the loop node, which is the dominant pole of the
  reference loop. Scratch AC runs, with the loop broken at the follower gate,
  gave 13 to 32 deg of margin for the previous design at the seven corners.
  The longer mirror adds gate capacitance on the reference node, and without
  the capacitor the margin is negative at every corner (a scratch start-up
  run with a 20 um mirror oscillated near 1.6 MHz). With it the margin is 64
  to 71 deg.

The budget is unchanged (28.0 uA from vdd into the generator and its two
sources, plus the 9.8 uA sink, at typical). The three outputs agree within
0.1 % at every corner. Start-up is 2.8 us at most after the 1 us ramp, and
every output is inside its 5 % band when a 100 us ramp ends.

The wide and underdamped loop also passed its own noise to the outputs. At
fast_cold and 125 C the noise bench gave 358.75 uV rms with the previous
generator, 279.25 uV with only the capacitor added to it (scratch
configuration of the same benches), and 279.89 uV with the whole change. The
other corners and the crossings drop by 18 % to 24 %.

Bias outputs
------------

Each cell gives isrc_ota, isnk_ota and isrc_amp in uA, from the startup bench
with the 1 us ramp. The band is 7.5 uA to 12.5 uA. The start-up column is in
us after the end of the ramp, with the present generator.

=======================  ========================  ========================  ============================
Corner                   Before                    After                     Start-up, 1 us / 100 us ramp
=======================  ========================  ========================  ============================
typical                  10.114 / 10.113 / 10.113  9.7955 / 9.796 / 9.7955   1.8078 / 0
slow_hot                 9.1686 / 9.1669 / 9.168   9.0569 / 9.0567 / 9.0569  2.7652 / 0
slow_cold                9.8183 / 9.8177 / 9.8179  9.3695 / 9.3691 / 9.3695  2.0638 / 0
fast_cold                11.036 / 11.038 / 11.036  10.6 / 10.603 / 10.6      1.2894 / 0
slow_cold_fast_passives  12.591 / 12.588 / 12.591  12.077 / 12.076 / 12.077  1.427 / 0
fast_hot_slow_passives   7.8403 / 7.8394 / 7.8398  7.7729 / 7.7734 / 7.7729  2.7081 / 0
slow_hot_fast_passives   12.063 / 12.062 / 12.062  12.009 / 12.001 / 12.009  1.8964 / 0
=======================  ========================  ========================  ============================

Block figures at the crossings
------------------------------

Each cell gives the figure before and after the change to ``holt_bias``. The
Row column names the locked row that holds the figure at the sign-off corners,
or the block limit of the architecture where no row reads the bench. Gain and
power are bound at the typical corner alone and are listed for reference.
Every figure meets its row or limit at every crossing, before and after.

=============================  =====================  =======================  ======================  ======================
Figure                         Row                    slow_cold_fast_passives  fast_hot_slow_passives  slow_hot_fast_passives
=============================  =====================  =======================  ======================  ======================
channel.function_error_pct     function, at most 10   3.8244 / 3.8248          3.4295 / 3.4293         3.7534 / 3.7535
channel.inl_pct                inl, at most 0.1       0.011818 / 0.012242      0.029132 / 0.029063     0.029403 / 0.029452
channel.settle_us              settling, at most 1.5  0.55355 / 0.56109        0.96667 / 0.97167       0.68355 / 0.68355
channel.gain_mv_ff             gain, typical only     2.151 / 2.151            1.8664 / 1.8664         2.1493 / 2.1493
channel.power_mw               power, typical only    2.4969 / 2.3968          1.5857 / 1.5724         2.4019 / 2.3914
noise.noise_uv                 noise, at most 400     342.56 / 279.44          332.87 / 253.85         342.56 / 279.44
ota_loop.pm_deg                pm_ota, at least 60    90.079 / 90.133          91.792 / 91.81          92.248 / 92.248
ota_loop.pm_cm_deg             pm_cmfb, at least 50   81.828 / 81.788          81.04 / 81.04           81 / 81.004
amp_loop.pm_deg                pm_amp, at least 50    102.79 / 101.9           94.238 / 94.015         87.034 / 86.939
shifter.delay_ns               block limit, under 10  2.7987 / 2.7987          2.9585 / 2.9585         3.6631 / 3.6631
shifter.skew_ns                block limit, under 2   0.20526 / 0.20526        0.2334 / 0.2334         0.28673 / 0.28673
gain_stage.stage_gain_v_per_v  none                   1.9992 / 1.9992          1.9992 / 1.9992         1.9991 / 1.9991
gain_stage.offset_mv           none                   0.76656 / 0.76636        1.4082 / 1.4081         0.81794 / 0.81793
gain_stage.settle_us           none                   0.49 / 0.499             0.887 / 0.89            0.593 / 0.594
=============================  =====================  =======================  ======================  ======================

Apart from the noise, the change moves no figure by more than 4.0 % (channel
power, from the lower bias current). The shifter does not use the bias.

Checks at the sign-off corners
------------------------------

With the present generator the sign-off benches gave, at typical, a gain of
1.9986 mV/fF, INL 0.0012118 %, function error 0.1189 %, settling 0.71167 us,
power 2.1676 mW, pm_ota 90.808 deg, pm_cmfb 81.582 deg and start-up 1.8078 us
after a 1 us ramp, each inside its row. The noise row at 125 C gave
263.11 uV (typical), 255.43 uV (slow_hot and slow_cold) and 279.89 uV
(fast_cold). The channel at slow_hot settled in 0.92855 us, the slowest of the
four corners. Runs of the channel at a corner other than typical report the
typical-only rows gain, function_typical and power as missed, because
``--corner`` replaces each row's corners. Those reports judge nothing.

Runs
----

Every run used one ngspice thread and at most three runs at a time, on the
project at commit b9797f7 with ``ip/holt_bias.sp`` as described above or, for
the figures before the change, as in commit b93d6a1. All runs are of
2026-12-23 (UTC).

==========================  ==========================================================================================================  ===========
Figures                     Command                                                                                                     Time
==========================  ==========================================================================================================  ===========
crossings, after            ``signoff sim crossings/holt_crossings.toml BENCH --corner CORNER --out build/crossings/CORNER/BENCH``      00:06-00:11
startup, after              ``signoff sim CONFIG startup --corner CORNER --at ramp_us=1 --out build/crossings/CORNER/startup_ramp1``    00:09
before                      the same commands on a scratch copy of the configuration whose ``[[cell]]`` entry takes the previous        00:13-00:32
                            ``holt_bias``, which is not kept in the project
typical checks              ``signoff sim signoff/holt.toml BENCH --corner typical``                                                    00:10-00:30
other sign-off corners      ``signoff sim signoff/holt.toml BENCH --corner CORNER``                                                     00:26-00:33
``make crossings``          repeats the crossing runs, one at a time, with the same figures                                             00:32-00:43
==========================  ==========================================================================================================  ===========

CONFIG is ``crossings/holt_crossings.toml`` for the crossings and
``signoff/holt.toml`` for the sign-off corners. The noise runs add
``--at temp=125`` and the 100 us start-up runs ``--at ramp_us=100``. The
scratch operating points and loop margins come from plain ngspice decks with
the OTA and amplifier as loads, and the noise run with only the capacitor
added from a scratch configuration. Neither is kept in the project.

Common-mode sense network
-------------------------

The integrator's common-mode feedback now senses the mean of the outputs
through two 1 MOhm rhigh resistors in ``holt_caps`` (``doc/design_notes.rst``).
rhigh spreads more than rppd and falls with temperature, so the benches that
see the integrator were run again at the three crossings on commit 3c42c1a,
with ``signoff sim crossings/holt_crossings.toml BENCH --corner CORNER`` (noise
with ``--at temp=125``) on 2026-12-23 between 03:49 and 03:53 (UTC). Every
figure meets its row.

=============================  =====================  =======================  ======================  ======================
Figure                         Row                    slow_cold_fast_passives  fast_hot_slow_passives  slow_hot_fast_passives
=============================  =====================  =======================  ======================  ======================
channel.inl_pct                inl, at most 0.1       0.0025                   0.0021                  0.0049
channel.settle_us              settling, at most 1.5  0.549                    0.982                   0.674
channel.function_error_pct     function, at most 10   3.70                     3.54                    3.55
channel.gain_mv_ff             gain, typical only     2.1457                   1.8609                  2.1399
ota_loop.pm_deg                pm_ota, at least 60    89.8                     91.6                    91.9
ota_loop.pm_cm_deg             pm_cmfb, at least 50   80.2                     78.5                    76.8
ota_loop.dc_gain_db            no row                 61.0                     57.9                    55.5
noise.noise_uv                 noise, at most 400     281.0                    254.7                   281.0
=============================  =====================  =======================  ======================  ======================

The shifter, amplifier, gain-stage and start-up benches do not see the
integrator and were not run again.

Input common-mode hold, trim and self-test
------------------------------------------

The feedback network that holds the input common mode removes the term that
had lowered the gain at the MIM's slow corner and raised it at the fast one,
so the gain now follows Cfb alone: 2.21 mV/fF with fast passives, and +500 fF
asks 2.60 V of ``vout`` at ss and 3.0 V. ``make crossings`` runs every bench
of ``crossings/holt_crossings.toml`` at the three crossings, now with the
bias-loop, static-shifter, trim, sensor-range and membrane benches as well.
It was run on commit 895ae67 on 2026-12-23 between 08:05 and 08:11 (UTC), the
three crossings side by side with three runs at a time each
(``signoff sim crossings/holt_crossings.toml BENCHES --corner CORNER -j 3``,
then the noise and startup runs as in the Makefile). Every figure meets its
row or block limit at every crossing.

=============================  =========================  =======================  ======================  ======================
Figure                         Row                        slow_cold_fast_passives  fast_hot_slow_passives  slow_hot_fast_passives
=============================  =========================  =======================  ======================  ======================
channel.gain_mv_ff             gain, typical only         2.2120                   1.8088                  2.2031
channel.function_error_pct     function, at most 10       5.359                    4.851                   5.136
channel.inl_pct                inl, at most 0.1           0.0022                   0.0008                  0.0065
channel.settle_us              settling, at most 1.5      0.612                    1.039                   0.747
channel.power_mw               power, typical only        2.397                    1.572                   2.391
membrane.inl_pct               inl_membrane, at most 0.1  0.0034                   0.0020                  0.0089
sensor_range.gain_shift_pct    gain_sensor_range, 0.5     0.058                    0.067                   0.109
trim.step_mv                   trim_step, 3.6 to 4.4      4.006                    3.953                   3.993
trim.dnl_lsb                   trim_dnl, at most 0.5      0.0005                   0.0629                  0.0009
trim.selftest_error_pct        self_test, at most 3       0.42                     0.61                    0.77
noise.noise_uv                 noise, at most 400         291.0                    278.8                   291.0
noise.noise_cm_uv              no row                     22.0                     93.8                    22.0
ota_loop.pm_deg                pm_ota, at least 60        81.8                     85.2                    81.8
ota_loop.pm_cm_deg             pm_cmfb, at least 50       81.4                     81.6                    81.0
ota_loop.dc_gain_db            no row                     61.0                     57.9                    55.5
amp_loop.pm_deg                pm_amp, at least 50        101.9                    94.0                    86.9
bias_loop.pm_deg               pm_bias, at least 50       65.3                     70.1                    70.3
startup.startup_us, 1 us ramp  startup, at most 20        1.42                     2.69                    1.89
startup.startup_us, 100 us     startup, at most 20        0                        0                       0
static_shifter.delay_ns        none                       2.44                     2.40                    2.84
shifter.delay_ns               block limit, under 10      2.80                     2.96                    3.66
shifter.skew_ns                block limit, under 2       0.21                     0.23                    0.29
gain_stage.offset_mv           none                       0.77                     1.41                    0.82
=============================  =========================  =======================  ======================  ======================

The bias outputs are as in the table above (12.077 uA, 7.7729 uA and
12.009 uA for ``isrc_ota``), since ``holt_bias`` did not change. The slowest
settling is at fast_hot_slow_passives, where the bias current is lowest, and
the largest INL and sensor-range shift at slow_hot_fast_passives, where the
output swings furthest.

Open points
-----------

- The extreme crossings sit 3.4 % and 3.6 % inside the band (12.077 uA and
  7.7729 uA). Mismatch is not included, because the startup bench has no
  samples.
- The crossings are run at 3.0 V only. With cascoded mirrors the supply moved
  the typical output by less than 0.1 % between 3.0 V and 3.3 V (scratch).
- The typical output is now 9.8 uA instead of 10.1 uA.
