Design notes
============

These notes keep each design failure met while the first transistor-level
channel was brought up, with its cause and the fix now in the design. Figures
of the present design come from ``signoff sim signoff/holt.toml BENCH --corner
CORNER`` runs of 2026-12-22. Figures of a failed first cut, and those marked
(scratch), come from plain ngspice runs of the block in a scratch folder on
the same day, whose decks were not kept.

Changes to the plan
-------------------

- The gain stage uses C1 = 4 pF and C2 = 2 pF instead of 2 pF and 1 pF. The
  charge sampled when autozero opens leaves 3 kT/C2 at the output, which was
  182 uV rms at 125 C with C2 = 1 pF and 128 uV with 2 pF. The ratio, and so
  the gain, is unchanged.
- The gain-stage amplifier trades bandwidth for noise. With Cc = 1.5 pF the
  noise bench gave 436 uV rms at typical and 125 C (row limit 400). Cc is now
  4.5 pF, the tail 40 uA and the output stage 180 uA, so the amplifier draws
  about 230 uA instead of the planned 150 uA. Its loop crossing in autozero
  is 8.7 MHz at typical and its slew rate about 9 V/us, both under the plan's
  10 MHz and 10 V/us. Settling of the channel is 0.87 us at slow_hot, within
  the 1.5 us row.
- ``holt_ota`` has two more ports, ``senp`` and ``senn``, the inputs of its
  common-mode feedback. ``holt_integrator`` ties them to the outputs. They
  let ``ota_loop`` open the common-mode loop at a wire.
- The noise target of the OTA sets its input pair, so its GBW is 27 to 39 MHz
  into 5 pF (scratch), well above the 15 MHz of the plan.
- ``holt_bias`` is a cascoded reference that puts a gate-source voltage
  across an rppd resistor, not a beta multiplier. It moves by about 7 % from
  -40 C to 125 C, and the process and resistor corners largely cancel. At
  crossings that the four corners do not cover the outputs reached 12.6 uA
  (ss with low resistance at -40 C) and 7.8 uA (ff with high resistance at
  125 C) (scratch), so the 25 % band holds only for the correlated corners.

Failures and fixes
------------------

Sensor model
   A capacitor given by an expression (``c='2p + v(dc)*1p'``) slowed the
   channel transient about tenfold (155 s against 11 s for 5 us, scratch). The sensor
   now has fixed 2 pF capacitors and adds dC as the charge
   dC (v(exp) - v(exn)) on a 1 pF capacitor whose far side follows ``sen``.
   The first version of that source was referred to ``sen`` instead of
   ground, so the capacitor sat across the source, no charge reached ``sen``
   and the gain came out as zero.

Sequencer in d_cosim
   ``d_cosim`` gives the first port of its list to the most significant bit
   of a vector, so the wrapper in ``bench/holt_sequencer_cosim.sv`` orders
   its bits that way. An ``adc_bridge`` with ``in_low`` below ``in_high``
   passed an unknown state on every rising clock edge, which Icarus counts as
   two positive edges, and the slots ran at twice their rate. Both thresholds
   are now vddd/2. A missing ``.vvp`` file only raises a warning in
   ngspice, so the figure script fails when ``valid`` never rises.

Frame synchroniser
   With its registers reset to zero, a frame clock that was already high at
   the release of reset looked like a rising edge and started a frame in the
   middle of a period. The synchroniser now resets to ones and waits for the
   next true edge. In the first frame ``rst`` is held through slot 0 and
   ``exh`` stays low until slot 15, because slot 0 of a running frame has
   ``rst`` low and ``exh`` high.

Operating point of the channel
   In one mismatch sample at typical the operating point failed (timestep too
   small at ``vex``). The channel and offset benches now start from zero with
   200 ns supply ramps (``uic``), which is also how the part powers up.

OTA output common mode
   The first OTA put its outputs at 1.87 V, because the folding-source
   mirrors gave 134 uA instead of 120 uA and the weak feedback pairs could not
   absorb it. Longer mirrors, stronger pairs (4/1) and trimmed sources put the
   common mode at 1.47 V to 1.51 V at the four corners (scratch).

OTA common-mode loop gain
   The loop gain was only 16 to 40, because the hv NMOS tail conducts 18 uS
   and in reset the inputs follow the outputs. A 2 um tail and longer sinks
   raised it to 28 to 90 (scratch).

OTA noise
   The folding sources added as much noise as the input pair (13.4 nV/rtHz at
   slow_hot). They now run at a large overdrive (46/2) and the pair is wider,
   which gives 8.1 nV/rtHz (scratch).

Operating point of held nodes
   A 1 TOhm resistor conducts about as much as the solver's gmin, so the
   operating point of the OTA inputs stalled and moved by 0.1 V. In the noise
   and amp_loop benches the operating point needed ngspice's transient
   fallback, and in the noise bench it left the amplifier inputs at 1.06 V.
   Every bench now holds such nodes with 10 GOhm, and each operating point
   converges by gmin stepping or directly.

Bench frame timing
   The first frame edge of the channel bench came while the sequencer's reset
   synchroniser was still releasing, so the sequencer rightly waited for the
   next edge and the first frame was lost. The frame edges now come at
   0.5 us + 4 us k, after the release.

Gain-stage amplifier margin
   With a 1.6 kOhm nulling resistor and Cc = 2 pF the margin was 60 deg and
   the crossover at slow_hot 8 MHz. A 4.7 kOhm resistor moves the zero into
   the left half plane near the second pole.

Gain-stage charge injection
   Equal autozero switches of 8/16 um gave -13.7 mV of output offset at
   fast_cold, because the switch on ``vn`` opens inside the autozero loop and
   the one on ``vp`` does not. Smaller switches with the PMOS three times the
   NMOS brought it under 2 mV, and doubling C1 and C2 halved it again
   (0.78 mV at slow_hot in ``gain_stage``).

Bias start-up
   The start-up transistor first pulled the PMOS gate line to ground, which
   also pulled down the follower's drain, so the reference node could not
   rise and the outputs stuck at 214 uA. It now runs from the gate line into
   the reference node beside the follower. The PMOS cascode was in triode at
   ss, -40 C and 3.0 V until its bias diode was shortened from 20 um to 12 um.

Level shifter
   Taking ``out`` and ``out_b`` from the two latch nodes gave 1.2 ns of skew,
   since each pairs a fast NMOS edge with a slow PMOS one. Both outputs now
   come from one latch node, the second through a small inverter (0.17 ns at typical in the shifter bench).
   Input NMOS of 4 um gave 22.6 ns of delay at vddd 0.95 V, and 8 um gives
   7.4 ns (scratch).

Bench measurements
   ``meas`` prints ``name = value`` lines, which sign-off reads as figures.
   The block benches find crossings and averages with vector arithmetic
   instead, and print a figure only when its event was found.
