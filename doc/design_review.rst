Design review
=============

The channel plan was reviewed before any circuit was drawn. The reviewers
worked concrete cases through the plan (headroom, range, stability, start-up,
the sequencer's transitions and the CPU time of the longest bench) and
reported only faults that they could show with a failing case. The table keeps
each fault, the change it made to the plan and the run that now covers it.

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
     - Row ``model_gain`` and the planted fault with crossed gain-stage
       inputs. Neither is built yet; both are listed as open.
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
     - ``rtl/holt_sequencer.sv``. The sequencer's self-checking bench with a
       mid-frame reset is not built yet and is listed as open.
   * - R5
     - A 250 kHz clock fed to the 8 MHz slot-clock input would stretch the
       frame to 128 us.
     - minor
     - The bench supplies both clocks from one source. The sequencer
       synchronises ``clk_frame`` and starts slot 0 on each of its rising
       edges.
     - The channel bench runs with both clocks, one frame per ``clk_frame``
       period.

Sensitivity to the capacitance on sen
-------------------------------------

The balance capacitor matches 1 pF on ``sen``. We ran the channel once at the
typical corner with 1.2 pF there instead (``make pad``, that is
``signoff sim signoff/holt.toml channel --corner typical --at sen_pad=1.2p``,
on 2026-12-22, transistor schematics):

.. list-table::
   :header-rows: 1

   * - Capacitance on ``sen``
     - Gain (mV/fF)
     - Function error (% of span)
     - INL (% of span)
   * - 1.0 pF
     - 1.9991
     - 0.105
     - 0.0006
   * - 1.2 pF
     - 1.9762
     - 0.672
     - 0.0055

The extra 0.2 pF costs 1.1 % of gain, in line with the 0.6 % for each 0.1 pF
that the common-mode term predicts. The 1.0 pF row is the channel bench at
typical on the same day.

