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
gave R9 and R10. The table keeps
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

Sensitivity to the capacitance on sen
-------------------------------------

The balance capacitor matches 1 pF on ``sen``. We ran the channel at the
typical corner with 1.2 pF there instead (``make pad``, that is
``signoff sim signoff/holt.toml channel --corner typical --at sen_pad=1.2p``,
at commit 4285536 on 2026-12-23, with the extracted OTA). The 1.0 pF row is
the channel bench of ``signoff run signoff/holt.toml`` at commit a0835a6 on
the same day, whose circuit is the same.

.. list-table::
   :header-rows: 1

   * - Capacitance on ``sen``
     - Gain (mV/fF)
     - Function error (% of span)
     - INL (% of span)
   * - 1.0 pF
     - 1.9986
     - 0.119
     - 0.0012
   * - 1.2 pF
     - 1.9756
     - 0.687
     - 0.0050

The extra 0.2 pF costs 1.15 % of gain, in line with the 0.6 % for each
0.1 pF that the common-mode term predicts.
