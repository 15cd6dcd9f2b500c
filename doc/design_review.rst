Design review
=============

The channel plan was reviewed before any circuit was drawn. The reviewers
worked concrete cases through the plan (headroom, range, stability, start-up,
the sequencer's transitions and the CPU time of the longest bench) and
reported only faults that they could show with a failing case. The first
transistor-level channel was reviewed the same way, from its netlists,
waveforms and a clean-clone sign-off run, which gave R6 to R8. The common-mode
sense network that later replaced the direct sensing of the integrator's outputs
was reviewed the same way, from its netlists, runs and a hand analysis, which
gave R9 and R10. The signed-off channel was then run with sensors other than
the bench's, which gave R11 to R14, and the plan of the input common-mode hold,
the offset trim and the self-test was reviewed from the specification, the plan
and the netlists alone, which gave R15 to R19. The noise bench run at the
ends of the sensor range gave R20, and the plan of the drawn core and the
channel macro, read against the specification and the netlists, gave R21 to
R25. The table keeps
each fault, the change it made to the design and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At +500 fF and the typical corner, the 1 pF pad on ``sen`` had no
       counterpart on ``inn``. The whole signal charge enters ``inp``, the
       input common mode moves by about 0.1 V, and the unbalanced 1 pF takes
       0.1 pC of the 1.65 pC. The gain falls to 1.87 mV/fF and the function
       error reaches 3.2 % of span.
     - blocker
     - A 1.0 pF balance capacitor from ``inn`` to ground in ``holt_caps``.
       The datasheet states the capacitance that ``sen`` must carry.
     - Rows ``gain`` and ``function_typical`` of the channel bench. The
       channel run with 1.2 pF on ``sen`` below.
   * - R2
     - A model with Vod = Q/Cf misses the common-mode term, which is +2.8 %
       and -3.2 % at the MIM corners, so the model's gain could not agree
       with the transistors within 1 %. Taking the model's gain from the
       channel bench instead would make the comparison empty.
     - major
     - The model takes its parameters from block benches that it runs itself,
       never from the channel bench.
     - Row ``model_gain`` at the four corners and the planted fault with
       crossed gain-stage inputs, which the model bench catches.
   * - R3
     - In slot 2 (reset, plates floating) and slot 14 (amplify, plates
       floating) the plates lighten the load on the OTA and raise its feedback
       factor, so the margins checked at only two loads were too optimistic.
     - major
     - The OTA loop bench opens the loop in all four states of the frame and
       reports the worst margin of each loop.
     - Rows ``pm_ota`` and ``pm_cmfb`` (bench ``ota_loop``).
   * - R4
     - Reset asserted in slot 20, with ``amp`` and ``exh`` high. Loading a reset
       state with ``az`` and ``exl`` high would switch ``exh`` against ``exl``
       and ``amp`` against ``az`` on one edge and short ``vex`` to ground.
     - minor
     - The reset state is ``rst`` high and every other phase low, reached by
       falling edges and the rise of ``rst`` alone. After release the
       sequencer waits for the next frame edge and starts at slot 0.
     - Rows ``sequencer_bench`` and ``sequencer_frames``. The sequencer's
       self-checking bench asserts ``rst_n`` in slots 20, 12, 1 and 30 and
       checks every edge through each reset, and the ``early_exh`` fault is
       caught by it.
   * - R5
     - A 250 kHz clock fed to the 8 MHz slot-clock input would stretch the
       frame to 128 us.
     - minor
     - The bench supplies both clocks from one source. The sequencer
       synchronises ``clk_frame`` and starts slot 0 on each of its rising
       edges.
     - The channel bench runs with both clocks, one frame per ``clk_frame``
       period.
   * - R6
     - The four corners tie the MOS corner to the passive corner. Slow MOS
       with low-resistance rppd at -40 C gave 12.6 uA from ``holt_bias``, and
       fast MOS with high-resistance rppd at 125 C 7.8 uA, while every block
       was sized for 10 uA within 25 %. The shifter, gain-stage and start-up
       benches had not been run at these crossings.
     - minor
     - The NMOS mirror of ``holt_bias`` is 15 um long, which halves its
       temperature drift, and its resistor centres the crossings in the band.
       A 1.35 pF capacitor on the loop node gives the reference loop the
       margin that it lacked. The outputs now stay between 7.77 uA and
       12.08 uA at the four corners and three crossings.
     - ``make crossings``, which runs every block bench and the channel at
       the three crossings (``doc/crossings.rst``).
   * - R7
     - With the common-mode correction reversed, ``ota_loop`` found no unity
       crossing and printed no ``pm_cm_deg``, so the fault was caught only as
       a missing figure.
     - minor
     - A loop whose gain is below one at 10 Hz does not regulate and gets a
       margin of -180 deg. The reversed loop latches its outputs at 3.1 V,
       where its gain is 2e-8 (scratch run of a patched copy), and now
       prints -180 deg.
     - The ``cmfb_reversed`` fault, which now patches the schematic and the
       layout script alike, so that it reaches the extracted OTA.
   * - R8
     - Noise was 383 uV against 400 uV at fast_cold, and the estimate
       doubled the amplifier's white noise in the amplify phase while it
       counted only the switches' kT/C when autozero opens.
     - minor
     - The noise bench prints its terms apart and also runs ``.noise`` in the
       autozero phase, which showed that the amplifier's own noise held at
       the opening of autozero had been left out (468 uV at typical and
       125 C). The amplifier was resized for it, and the bias loop no longer
       rings. No term is a bound, as the deck says.
     - Row ``noise``, with the terms ``noise_integrator_uv``,
       ``noise_amplifier_uv`` and ``noise_sampled_uv`` beside the total
       (280 uV at fast_cold in ``signoff run signoff/holt.toml`` at commit
       a0835a6).
   * - R9
     - The start-up bench still tied the sense inputs of its load OTA to the
       OTA's outputs, so it no longer loaded the bias as built. Its figure
       moved by only 0.4 % at slow_cold once wired as built (2.0638 us
       against 2.0556 us, scratch copy).
     - minor
     - The load OTA gets the integrator's capacitors and sense network from
       ``holt_caps``.
     - Row ``startup``.
   * - R10
     - The design notes gave the OTA's DC gain in the integrator (58 dB to
       64 dB) and the gain it costs (0.2 % to 0.3 %) at the four corners only.
       With fast passives at 125 C rhigh is lowest, and the hand estimate was
       54 dB and 0.5 %.
     - minor
     - The notes and the attempt record quote the crossing as well: 55.5 dB
       and 0.44 % of gain at ss transistors with fast passives and 125 C.
     - ``ota_loop`` and channel runs at the three crossings
       (``doc/crossings.rst``).
   * - R11
     - A membrane sensor (C+ and C- = 2 pF/(1 -+ x), C+ - C- = 2 dC, 1 pF
       pads) in place of the bench sensor. C+ + C- grows by 236 fF at full
       scale, and through the input common-mode step the INL was 0.255 % of
       span at typical, 0.295 % at fast_cold and 0.224 % at slow_hot with the
       extracted OTA.
     - blocker
     - The feedback network holds the input common mode: all of Cfb on
       ``inp`` from ``outn``, and on ``inn`` a capacitor from each output and
       one to vss. The reference pair and the balance capacitor are gone.
     - Row ``inl_membrane`` on the ``membrane`` bench (0.0021 % to 0.0040 % of span at the four corners in ``.ci/run`` at commit 65bad90).
   * - R12
     - The same term at typical. With 2 pF on ``sen`` the gain was
       1.884 mV/fF and the gain row failed, with 0.5 pF it was 2.054, with a
       1.6 pF sensor base 2.092 and with a 2.2 pF base 1.949.
     - major
     - As R11.
     - Row ``gain_sensor_range`` on the ``sensor_range`` bench
       (0.034 % to 0.066 % in ``.ci/run`` at commit 65bad90).
   * - R13
     - The reference loop of ``holt_bias`` had its 64 to 71 deg in scratch
       decks only, and it had rung before its capacitor was added.
     - minor
     - ``holt_bias`` leaves its loop open at two ports, ``loop`` and
       ``loop_gate``, which the parent ties together, and the ``bias_loop``
       bench breaks it there by double injection.
     - Row ``pm_bias`` (63.5 deg to 71.0 deg in ``.ci/run`` at commit 65bad90).
   * - R14
     - A clean-clone ``.ci/run`` took 24 min 28 s on 8 cores, and the
       ``offset`` bench (40 runs of about 145 s) was about 60 % of its CPU
       time. The new benches would take CI past 30 minutes.
     - minor
     - The ``offset`` bench runs two warm-up frames, one frame at dC = 0 and
       one at +500 fF (17 us instead of 25 us) and refers the offset through
       the slope between the last two. The trim bench runs as three
       transients side by side, so that its planted fault, which reruns it at
       the four corners one after another, does not set the length of CI.
     - CI time of the clean-clone run (24 min 33 s on 8 cores at commit 65bad90, against 32 min 4 s at commit 2b8c3b1 with a single 20-frame trim bench).
   * - R15
     - With the plan's first network (Ck = 3.3 pF, nothing else on ``inn``)
       the output common-mode deviation reaches Vod as c d with
       c = 2 (1 - k_n/k_p), about -1.6, and the kT/C of the sense node
       (151 uV at 125 C) would give 540 uV to 680 uV at ``vout``.
     - blocker
     - Ck = 1.65 pF from each output and Cn = 3.0 pF to vss, so that
       k_n = k_p with the bench sensor, 1.1 pF across each sense resistor,
       and 3.3 pF from ``outp`` to vss so that c stays small above 1 MHz.
       c is +0.07 with the bench sensor at typical and within -0.32 to
       +0.32 over the sensor range and the corners. The noise bench prints
       the common-mode term apart.
     - Row ``noise`` with ``noise_cm_uv`` and ``c_cm`` (281 uV to 291 uV, of which 20 uV to 96 uV common mode, in ``.ci/run`` at commit 65bad90), and the
       noise at both ends of the sensor range in the design notes.
   * - R16
     - A self-test of +250 fF at dC = +400 fF asks 2.80 V of ``vout``, and a
       step referred to the input through the gain follows the absolute MIM
       value.
     - major
     - ``st_neg`` picks the sign, so the test points toward mid-scale. The
       trim and self-test steps are held at ``vout``, where they are ratios
       of MIM capacitors.
     - Rows ``self_test`` and ``trim_step`` on the ``trim`` bench
       (steps of 3.955 mV to 4.006 mV and self-test errors of 0.29 % to 0.51 % in ``.ci/run`` at commit 65bad90).
   * - R17
     - Without the common-mode term the gain at the MIM's fast corner rises
       to about 2.21 mV/fF, so +500 fF asks about 2.60 V of ``vout`` at ss
       and 3.0 V.
     - minor
     - The crossings were run again on the new network, with the trim,
       sensor-range, membrane and bias-loop benches added.
     - ``make crossings``, recorded in ``doc/crossings.rst``.
   * - R18
     - Each channel transient grows by some 70 to 130 MOS, and CI was
       estimated at about 42 minutes.
     - major
     - The static selections use a 4-transistor latch,
       ``holt_static_shifter``, driven from the sequencer without buffers,
       and the trim switches are NMOS alone. The channel went from 321 to
       265 MOS, 21 % to 24 % less CPU per simulated microsecond than with
       ``holt_shifter`` and transmission gates (paired channel runs at
       typical at commits 2c92e7a and 91914df).
     - CI time of the clean-clone run (24 min 33 s on 8 cores at commit 65bad90, against 32 min 4 s at commit 2b8c3b1 with a single 20-frame trim bench).
   * - R19
     - A trim bus written from -1 to 0 while the capture edge falls inside
       its skew can be taken as +31, and one frame is then off by 124 mV.
     - minor
     - The sequencer samples the synchronised inputs at each frame start and
       takes a setting only when two successive samples agree. It applies
       the setting in slot 4, and on a change of the self-test's sign it
       opens the old select in slot 4 and closes the new one in slot 5.
     - The sequencer bench, with settings written at random slots and torn
       writes across a capture (row ``sequencer_bench``).
   * - R20
     - Noise at 125 C with a 2.4 pF base and 2.0 pF on ``sen`` was 379 uV at
       fast_cold against 400 uV, with a common-mode term of 233 uV at
       c = -0.32, and no row held the sensor range.
     - major
     - Row ``noise_sensor_range`` at the four combinations of base and pad,
       and the common-mode term lowered (R21).
     - Row ``noise_sensor_range``: 324.4 uV at most, common-mode term
       84.2 uV at most (``signoff sim`` of the noise bench at commit 33075af,
       design notes, Held bias lines of the OTA).
   * - R21
     - A low-pass on ``vbp`` alone holds the folding sources off after
       power-up, raises the share of ``isrc``, which also feeds the tail, and
       leaves about 150 uV even if ideal, since ``vbp`` is 59 % of the
       deviation's power.
     - major
     - The OTA holds the gate lines of the tail, the folding sources and the
       CMFB tails outside the reset phase. Each follows its diode while
       ``rst`` is high, which includes the sequencer's reset, so the lines
       start with the bias. A larger Cfb and the active input common-mode
       loop were weighed and not taken (design notes).
     - Row ``noise_sensor_range``. The offset bench's ``warmup_change_mv``
       and nine-frame runs from power-up, in which the third frame is
       0.16 mV (slow_hot) and 0.33 mV (slow_cold) from its final value. That
       was a tenth of a trim bit and put the trim DNL at 0.48 step at
       slow_cold, so the trim bench's bit runs drop three frames (design
       notes, Common-mode tail after power-up).
   * - R22
     - A macro configuration that lists ``holt_channel`` alone has no leaf
       subcircuits for LVS, and the macro would place blocks not yet drawn.
     - blocker
     - The amplifier and the bias generator were drawn with the gain trim,
       and the three capacitor arrays before the macro. The macro's own
       configuration is still open.
     - Open: the channel macro and its configuration are not drawn yet, and
       ``signoff/pending`` lists them.
   * - R23
     - Channel benches on extracted leaves see no route between them, such as
       ``exh_b`` beside the ``inn`` stub (about 3 fF of offset) or ``amp`` on
       ``vn`` (1.65 mV at ``vout`` for each fF).
     - major
     - ``signoff/holt.toml`` gives ``holt_channel`` the macro as its layout,
       and row ``offset_macro`` on the macro.
     - Open: waits for the channel macro, listed in ``signoff/pending``.
   * - R24
     - Leaf rows blind to their layouts: settling passes for any switch
       layout, the sensor-range gain does not see Cfb, the coupling from
       ``inp`` to ``outp`` or the load on ``inn`` (300 fF more on ``inn``
       moves c by +0.09), and the amplifier's margin does not see C1/C2.
     - major
     - Each drawn array has a row that sees its layout: the noise at the four
       sensor combinations for ``holt_caps``, the DNL from the charge of
       each bit of ``holt_trim`` (a new bench, ``trim_weights``) and the
       channel gain at typical for ``holt_gain_network``. Every channel bench
       simulates the three arrays extracted, so ``amp_loop`` sees C1/C2.
     - Rows ``noise_sensor_range_drawn``, ``trim_dnl_drawn`` and
       ``gain_network_drawn`` in the arrays' own configurations, each SIGNOFF
       PASS (design notes, Drawn feedback network, Layout of the trim array,
       Layout of the gain-stage network). The extracted caps moved c by
       +0.006 to +0.014. Row ``offset_switches_drawn`` waits for the drawn
       switches and stands in ``signoff/pending``.
   * - R25
     - The plan let CI grow to 40 minutes against the specification's aim of
       30: seven configurations, the channel bench at four corners twice more
       and the extracted macro would add about 11 minutes on 8 cores.
     - major
     - The drawn blocks' configurations run one after another on two cores
       beside the channel's, each with one short row: the noise bench at
       125 C for ``holt_caps``, a bench of the array alone for
       ``holt_trim`` and the channel bench at typical alone for
       ``holt_gain_network``.
     - Not held with margin: the clean-clone CI took 31 min 35 s at commit
       5f034dc and 26 min 2 s to 27 min 24 s in the three runs from
       bcaad03 to 6484565, with the same benches, the six configurations
       taking about 20 minutes beside the channel's rows. A shorter offset
       time step and a larger -j were tried and not kept (design notes,
       Simulator tolerance and the time of CI). The aim stands in ``signoff/pending``, and the macro's cost per
       microsecond is open for the macro.

Sensitivity to the capacitance on sen
-------------------------------------

The balance capacitor that R1 added matched 1 pF on ``sen``, and each 0.1 pF
away from it cost about 0.6 % of gain (1.9986 mV/fF with 1.0 pF and 1.9756
with 1.2 pF at typical, ``signoff sim`` at commits a0835a6 and 4285536). The
input common-mode hold of R11 removed the balance capacitor. With the bench
sensor at typical the gain is now 1.9919 mV/fF with 0.5 pF on ``sen``,
1.9917 with 1.0 pF and 1.9911 with 2.0 pF (``make datasheet-runs`` and
``.ci/run`` at commit 65bad90), and the ``sensor_range`` bench holds the base
and the pad together.
