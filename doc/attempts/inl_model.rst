INL at fast_cold
================

The stretch row ``inl_model`` asks for an INL of at most 0.05 % of the 2 V
span from the model. Before the change below the model gave 0.0556 % at
fast_cold and the transistor channel 0.0555 %, while the other three corners
stayed at 0.026 % or less. The model only carries the bend of the integrator
that its own integrator run measures, so the bend had to be found and removed
in the circuit. Figures marked (scratch) come from plain ngspice runs of
copies of the model bench's integrator deck, with the corner header and cell
netlists of that bench's run at fast_cold, kept in ``/work/runs/inl/scratch``
outside the project.

Cause
-----

The integrator's transfer bends evenly. Against the line through its
full-scale points, Vod at dC = 0 lies 0.558 mV above it (``IntegratorSquareV``
is -0.558 mV), and the gain stage doubles that to 1.12 mV at ``vout``, which
is the 0.056 % of the row. The bend comes from the output common mode of the
integrator, acting through the imbalance of the input capacitances.

All the signal charge Q enters ``inp``. With Cx_p and Cx_n the capacitances
of ``inp`` and ``inn`` to the driven nodes and ground, and the output common
mode moved by d from its reset value, the charge on the two inputs gives

- Vod = (Q - (Cx_p - Cx_n) v) / Cf
- v = (Q + 2 Cf d) / (Cx_p + Cx_n + 2 Cf)

where v is the move of the input common mode. At fast_cold the MIM on
``inn`` (reference pair and balance capacitor) is 10 % below nominal against the
fixed sensor and pad on ``inp``, so Cx_p - Cx_n is 0.509 pF. The sum
Cx_p + Cx_n + 2 Cf is 16.10 pF, so every millivolt of d moves Vod by
-2 x 0.509 / 16.10 = -0.063 mV. A move of d that is even in Q bends Vod.

The output common mode does move evenly (scratch run of the unchanged deck,
moves from the stored sample in slot 13 to the sample in slot 31, settled by
slot 20):

=========  ========  ===========  ==================
dC (fF)    Vod (mV)  d (mV)       input common mode
=========  ========  ===========  ==================
+500       +537.41   +3.28        +105.8 mV
+250       +268.84   -0.50        +52.1 mV
-250       -268.99   +2.91        -51.2 mV
-500       -538.52   +14.30       -99.2 mV
=========  ========  ===========  ==================

The even part of d at full scale is 8.79 mV, which predicts -0.556 mV of
bend against the -0.558 mV measured. The odd part (-5.5 mV) only moves the
gain.

The common mode is sensed inside ``holt_ota`` by two PMOS pairs, each of
which compares one output with ``vcm``. At fast_cold each output swings
0.27 V from ``vcm`` at full scale. A scratch DC sweep of one pair alone, with
its tail and diode loads at fast_cold, shows 53 % of its small-signal slope
left at 0.27 V, so the common-mode loop is weaker at full scale than at rest.
We changed one thing at a time
in the integrator deck (scratch, fast_cold):

======================================================  ==================  ============
Case                                                    IntegratorSquareV   even d
======================================================  ==================  ============
unchanged                                               -0.558 mV           8.79 mV
OTA's schematic instead of its extraction               -0.556 mV           8.80 mV
ideal OTA (controlled sources), switches and caps kept  0.000 mV            0
same, with the OTA's extraction hung on the inputs      -0.002 mV           0
both sense inputs driven with (outp + outn)/2           -0.007 mV           0.12 mV
Cx balanced, 0.509 pF ideal capacitor on ``inn``        +0.012 mV           9.96 mV
ideal 10 uA tails for the two sense pairs               -1.523 mV           24.07 mV
======================================================  ==================  ============

The switch junctions, the MIM capacitors and the OTA's input capacitance make
no bend of their own (the two ideal-OTA cases). The bend follows the
per-output sensing of the common mode (an exact mean removes nearly all of
it) and the capacitance imbalance (a balanced input removes it, although d
still moves by 10 mV).
The finite output resistance of the sense-pair tails is not the cause, since
ideal tails make the bend 2.7 times larger. We did not take the common-mode
loop apart further.

The imbalance cannot be trimmed away with fixed capacitors, since the MIM
moves by 10 % either way against the sensor at the MIM corners, which is also
why slow_hot showed 0.026 %. The common-mode sensing can be changed outside
the drawn OTA, because ``holt_integrator`` wires its sense inputs.

Attempts
--------

Every attempt gives ``holt_caps`` a common-mode sense network and a port
``sense``. Two rhigh resistors run from ``outp`` and ``outn`` to ``sense``,
each with a cap_cmim in parallel, and ``holt_integrator`` ties both sense
inputs of ``holt_ota`` to ``sense``. Both pairs then see the mean of the
outputs, which stays within a few millivolts of ``vcm`` at every code, so
they work at their rest point. The resistors set the mean at DC and the
capacitors carry it at the speed of the common-mode loop. ``holt_ota`` and
its layout are unchanged. ``bench/ota_loop.sp`` opens the common-mode loop
between ``sense`` and the sense inputs instead of between the outputs and
the sense inputs.

The resistors load the outputs differentially, which lowers the OTA's DC
gain, and a large network is slow against the 4 us frame. The three
attempts differ in the network's values:

=======  ==========================  ==========  ==========================================
Attempt  Resistors                   Capacitors  Reason
=======  ==========================  ==========  ==========================================
1        1 MOhm (0.5 um x 340 um)    100 fF      a fast mean, time constant about 0.13 us
2        6 MOhm (0.5 um x 2030 um)   250 fF      DC gain above the plan's 70 dB
3        6 MOhm (0.5 um x 2030 um)   1 pF        swamp the resistors' own capacitance
=======  ==========================  ==========  ==========================================

The time constants are estimated from the network's resistance and its
capacitance, including that of the resistors and the sense gates. They are
about 0.13 us, 1.6 us and 6 us.

In scratch runs of the integrator deck at fast_cold, 1 MOhm with 100 fF gave
-0.003 mV of bend and 4 MOhm with 100 fF -0.031 mV. With 6 MOhm, 250 fF gave
-0.004 mV.

Commands
~~~~~~~~

Every run is ``signoff sim signoff/holt.toml BENCH`` in the worktree, with
``--out`` in ``/work/runs/inl``. The figures before the change are those of
the design notes (``signoff run signoff/holt.toml`` at commit a0835a6), except the model rows and the DC
gain, which we ran on this branch's base in a scratch copy. Between a0835a6
and that base only the noise bench changed, and only in writing its spectra.

=====================================================================  ==========================
Bench and corners                                                      Run folder
=====================================================================  ==========================
model, fast_cold (before)                                              ``base_model``
model, typical, slow_hot, slow_cold (before)                           ``base_model_3c``
ota_loop, four corners (before)                                        ``base_ota_loop``
1: model, fast_cold                                                    ``a1_model``, ``a1_model_final``
1: model, typical, slow_hot, slow_cold                                 ``a1_model_3c``
1: channel, fast_cold                                                  ``a1_channel_fc``
1: channel, typical, slow_hot, slow_cold                               ``a1_channel_3c``
1: ota_loop, four corners                                              ``a1_ota_loop``
1: noise, four corners, ``--at temp=125``                              ``a1_noise``
1: offset, four corners, 10 samples                                    ``a1_offset``
1: ota_loop, four corners, with the ``cmfb_reversed`` fault applied    ``a1_fault_cmfb``
2: model, fast_cold, then typical, slow_hot, slow_cold                 ``a2_model``, ``a2_model_3c``
2: channel, fast_cold, typical, then slow_hot and slow_cold            ``a2_channel_fc``, ``a2_channel_typ``, ``a2_channel_2c``
2: ota_loop and noise, four corners                                    ``a2_ota_loop``, ``a2_noise``
3: channel, slow_hot, slow_cold, fast_cold                             ``a3_channel_3c``
=====================================================================  ==========================

Figures
~~~~~~~

Each cell gives typical, slow_hot, slow_cold and fast_cold in that order.
Gain, function error and power are bound at typical alone, and their other
corners are given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 22 13 22 22 22

   * - Figure
     - Row limit
     - Before
     - Attempt 1
     - Attempt 2
   * - ``inl_model`` (%)
     - 0.05
     - 0.0013, 0.0262, 0.0062, 0.0556
     - 0.0015, 0.0023, 0.0020, 0.0026
     - 0.0014, 0.0030, 0.0014, 0.0026
   * - ``inl``, channel (%)
     - 0.1
     - 0.0012, 0.0261, 0.0063, 0.0555
     - 0.0014, 0.0023, 0.0023, 0.0019
     - 0.0013, 0.0048, 0.0103, 0.0044
   * - ``gain`` (mV/fF)
     - 1.94 to 2.06
     - 1.9986, 1.866, 1.867, 2.151
     - 1.9940, 1.8611, 1.8647, 2.1456
     - 1.9978, 1.8650, 1.8669, 2.1500
   * - ``function`` (% of span)
     - 3 at typical, 10
     - 0.119, 3.41, 3.37, 3.98
     - 0.232, 3.52, 3.43, 3.78
     - 0.138, 3.42, 3.39, 3.89
   * - ``settling`` (us)
     - 1.5
     - 0.712, 0.929, 0.759, 0.577
     - 0.712, 0.939, 0.779, 0.559
     - 0.712, 0.952, 0.804, 0.554
   * - ``power`` (mW)
     - 2.6 at typical
     - 2.17
     - 2.168
     - 2.168
   * - ``model_gain`` (%)
     - 1
     - 0.0001, 0.0010, 0.0015, 0.0005
     - 0.0005, 0.0010, 0.0010, 0.0003
     - 0.0003, 0.0119, 0.0078, 0.0031
   * - ``dynamic_range`` (dB)
     - 66
     - 69.30, 67.97, 69.79, 70.29
     - 69.29, 67.92, 69.74, 70.21
     - 69.32, 67.90, 69.73, 70.17
   * - ``pm_ota`` (deg)
     - 60
     - 90.8, 92.4, 90.3, 90.2
     - 90.6, 92.1, 90.1, 90.1
     - 90.0, 91.3, 89.4, 89.6
   * - ``pm_cmfb`` (deg)
     - 50
     - 81.6, 81.9, 82.6, 81.0
     - 79.8, 79.3, 82.0, 79.3
     - 84.4, 84.1, 84.9, 84.4
   * - OTA DC gain, ``ota_loop`` (dB)
     - none
     - 81.3, 79.6, 81.4, 81.8
     - 60.5, 58.3, 63.8, 60.9
     - 72.8, 70.7, 74.9, 73.2
   * - ``noise`` at 125 C (uV rms)
     - 400
     - 263.1, 255.4, 255.4, 279.9
     - 263.0, 256.3, 256.3, 281.4
     - 262.7, 257.6, 257.6, 284.2
   * - ``offset``, 3 sigma of 10 samples (fF)
     - ±10
     - -2.10 to 0.36, -1.80 to 0.75, -1.87 to 0.69, -2.57 to -0.21
     - -2.13 to 0.37, -1.83 to 0.76, -1.90 to 0.69, -2.61 to -0.20
     - not run

Attempt 3 gave a channel INL of 0.0155 %, 0.0156 % and 0.0225 % at slow_hot,
slow_cold and fast_cold, and 1.03 us of settling at slow_hot. With a time
constant of about 6 us the mean still trails the outputs when
``vout`` is sampled. We ran nothing else on it.

Outcome
~~~~~~~

Attempts 1 and 2 meet ``inl_model`` at fast_cold, and attempt 3 meets
0.05 % in the channel bench there. Attempt 1 is kept. It meets
every row that we ran at the four corners, and it lowers the INL of the
channel and of the model at every corner except typical, where both stay
near 0.0015 %. Its cost is the OTA's DC gain, which falls by about 20 dB to
58 dB to 64 dB at the four corners, and to 55.5 dB at the crossing of ss
transistors with fast passives at 125 C (``doc/crossings.rst``). The lost
loop gain lowers the channel's gain by 0.23 % at typical and is linear, so it is counted in the gain and function rows and in
the model, which takes its charge gain from the same integrator run. No row
bounds the DC gain itself. The common-mode margin falls by up to 2.6 deg and
the noise rises by at most 0.6 %.

Attempt 2 keeps the DC gain above 70 dB and raises the common-mode margin,
but its slower network leaves 0.0103 % of INL at slow_cold, above the
0.0063 % of the design without the network, and it adds 1.5 % of noise at
fast_cold. Attempt 3 shows that more capacitance makes the lag worse. A
faster mean with a high DC gain would need the sensing changed inside
``holt_ota``, for example by resistors or capacitors of its own on a
dedicated sense input, which also changes the drawn OTA.

With attempt 1 the planted fault ``cmfb_reversed`` still fails ``pm_cmfb``
with -180 deg at all four corners (``a1_fault_cmfb``).

Not run
~~~~~~~

We did not run ``signoff run``, the corner crossings (Corner crossings), the
``amp_loop``, ``startup``, ``shifter`` and ``gain_stage`` benches, or the
channel at 1.2 pF on ``sen``. The gain stage and the bias are unchanged. The
offset bench was not run for attempts 2 and 3, and attempt 3 has no model,
``ota_loop`` or noise run.
