Design notes
============

These notes keep each design failure met while the channel was brought up at
transistor level, its integrator OTA was drawn and its input network was made
to hold the input common mode, with its cause and the fix now in the design. Figures of the present design come from ``signoff sim
signoff/holt.toml BENCH --corner CORNER`` or ``signoff run`` runs of
2026-12-22 to 2026-12-24, named where they are given. Figures of a failed
first cut, and those marked (scratch), come from plain ngspice runs or scratch
copies of the project, whose decks were not kept.

Changes to the plan
-------------------

- The gain stage uses C1 = 4 pF and C2 = 2 pF instead of 2 pF and 1 pF. The
  charge sampled when autozero opens leaves 3 kT/C2 at the output, which was
  182 uV rms at 125 C with C2 = 1 pF and 128 uV with 2 pF. The ratio, and so
  the gain, is unchanged.
- The gain-stage amplifier is sized for the noise that autozero stores on its
  inputs. It has a 160 uA tail, an 18 pF Cc and 180 uA in its output stage,
  so it draws about 340 uA instead of the planned 150 uA. Its autozero loop
  crosses at 8.7 MHz at typical and 5.2 MHz at slow_hot, and its slew rate is
  about 9 V/us (160 uA into 18 pF), against the plan's 10 MHz and 10 V/us.
  Channel settling is 0.93 us at slow_hot, within the 1.5 us row (both from
  ``signoff run signoff/holt.toml`` at commit a0835a6).
- ``holt_ota`` has two more ports, ``senp`` and ``senn``, the inputs of its
  common-mode feedback. ``holt_integrator`` ties both to the node ``sense``
  of ``holt_caps``, which takes the mean of the outputs through two 1 MOhm
  rhigh resistors, each with 1.1 pF across it (100 fF before the input
  common-mode hold, below). ``ota_loop`` opens the common-mode loop between
  ``sense`` and the two ports.
- The sense resistors load the OTA outputs, so its DC gain in the integrator
  is 58 dB to 64 dB at the four corners instead of the 70 dB of the plan
  (``ota_loop`` in ``.ci/run`` at commit 764ace9; 79.6 dB to 81.8 dB with each
  pair on one output, in the record of the attempts), and 55.5 dB at the
  crossing of ss transistors with fast passives at 125 C, where rhigh is
  lowest (``doc/crossings.rst``). The loss is linear. Against ``signoff run``
  at commit a0835a6 it lowers the channel gain by 0.1 % to 0.3 % at the
  corners (764ace9), and by 0.44 % at that crossing, and it bought
  a thirtyfold lower INL at fast_cold (below, and
  ``doc/attempts/inl_model.rst``).
- The noise target of the OTA sets its input pair, so its GBW is 27 to 39 MHz
  into 5 pF (scratch), well above the 15 MHz of the plan.
- ``holt_bias`` is a cascoded reference that puts a gate-source voltage
  across an rppd resistor, not a beta multiplier. The MOS and resistor
  corners cancel only where they move together, so its mirror was lengthened
  and its nominal centred for the crossings of the two (``doc/crossings.rst``).
  Its outputs stay between 7.77 uA and 12.08 uA at the four corners and the
  three crossings.
- ``holt_ota`` is drawn (``layout/holt_ota.py``), with its input pair as four
  units a side in the order ABBAABBA and dummies at both ends. Its wire loads
  left the schematic, and every channel bench simulates the extracted OTA.
  The extraction holds 512 fF of wiring (``signoff run
  signoff/holt_ota.toml`` at commit a0835a6) against the 110 fF that the
  schematic had estimated, most of it on the folding nodes and the tail.

- The plan's settling budget gave the integrator a 30 ns time constant and
  the gain stage 55 ns. The model bench extracts 31 ns to 45 ns for the
  integrator with the input common-mode hold and 73 ns to 124 ns for the gain
  stage at the four corners, so the gain stage sets the settling. The channel
  settles in 1.00 us at most against 1.5 us (all from ``signoff run signoff/holt.toml`` by ``.ci/run`` at commit 65bad90).
- The plan filtered the OTA's shared bias lines with a bypass in the reset
  phase. The OTA holds them instead: each line follows its diode through a
  switch while ``rst`` is high and holds in its gate capacitance for the rest
  of the frame, which is the same filter with an open resistor. The common-mode
  term of the noise is 84 uV at most and the total 324 uV at most over the
  sensor range (Held bias lines of the OTA, below).
- ``rst`` and ``exh`` are both high in slot 1, because ``exh`` must fall while
  the integrator is reset. The phases that must never overlap are ``exh``
  with ``exl`` and ``az`` with ``amp``, and the sequencer bench checks that
  ``exh`` rises only with ``rst`` low and falls only with ``rst`` high.
- After ``rst_n`` is released the sequencer needs three ``clk`` edges (two
  reset synchroniser stages and one sample of ``clk_frame`` low) before it can
  take a frame edge. A release less than 2.5 slots ahead of a frame edge
  therefore starts the first frame one period later. That frame is whole and
  in order, and the sequencer bench releases a reset 125 ns before an edge to
  cover the case.

Input common-mode hold, trim and self-test
------------------------------------------

The bench sensor keeps C+ + C- constant, but a membrane between two fixed
plates has C+ and C- = C0/(1 -+ x), whose sum grows as dC squared. With all of
the signal charge entering ``inp`` and the reference pair and balance
capacitor on ``inn``, the input common mode stepped by about 0.1 V at full
scale, and any difference between the two inputs turned that step into lost
signal. A membrane sensor gave an INL of 0.22 % to 0.30 % of span, and each
0.1 pF on ``sen`` moved the gain by about 0.6 % (design review, R11 and R12).
The offset trim and the self-test would have added 0.75 pF to ``inp`` alone,
and with them the typical gain fell to 1.909 mV/fF (``signoff sim
signoff/holt.toml channel --corner typical`` at commit 2c92e7a).

The feedback network now holds the input common mode:

- ``inp`` takes the whole feedback capacitor Cfb = 6.6 pF from ``outn``. The
  charge balance there gives Vod = 2 Q/Cfb + c d, where d is the output
  common-mode deviation and c = 2 (1 - k_n/k_p), with
  k_p = Cfb/(Cfb + Cx_p) and k_n = 2 Ck/(2 Ck + Cx_n). The signal term no
  longer depends on the sensor's base, its pads or C+ + C-.
- ``inn`` takes Ck = 1.65 pF from each output and Cn = 3.0 pF to vss, so it
  follows only the output common mode, which the CMFB holds. Cn is half a
  unit above k_n = k_p with the bench sensor, because the MIM corners move
  k_p against the fixed sensor, and this centres c over the corners and the
  sensor range: c is +0.07 with the bench sensor at typical, and within
  -0.32 to +0.32 over the corners and the ends of the range (noise bench,
  which prints ``c_cm``).
- ``outp`` carries 3.3 pF to vss, which the plan does not have. ``outn``
  carries Cfb in series with the load of ``inp``, and without a match on
  ``outp`` a common-mode disturbance above 1 MHz moved the outputs apart
  (below).
- The sense node has 1.1 pF across each 1 MOhm resistor, so its kT/C is
  about 50 uV at 125 C.
- The input common-mode step at full scale fell from 92 mV to 0.2 mV
  (``input_step_mv`` of the model bench at typical, ``signoff sim`` at
  commits c7c51c1 and 3360eeb).

The offset trim is 63 units of 4.00 fF (1.58 um square) on ``inp`` in binary
groups, the sign bit's 32 units on ``refn``, and the self-test is a 500 fF
capacitor on ``refp`` or ``refn``. A group that is not selected is tied to
vss, so ``inp`` sees the same load at every code. Both steps are ratios of
MIM capacitors at ``vout``: 4 VEX Cu/Cfb for a trim step and 4 VEX Cst/Cfb for
the self-test.

- The selection switches are NMOS alone, not the transmission gates of the
  plan. An NMOS passes 1.65 V from a 3.0 V gate, and ``holt_switches``,
  which drives ``refp`` and ``refn``, sets the settling either way (24.3 ns
  to 1e-4 with a 4 um NMOS against 25.4 ns with a 2/6 um gate for the 500 fF
  capacitor, scratch runs at ss and 3.0 V).
- The eight static selections pass through ``holt_static_shifter``, a
  latch of four transistors whose nodes drive the switch gates directly.
  With ``holt_shifter`` and transmission gates the channel had 321 MOS and
  cost 4.3 s of CPU per simulated microsecond at typical, against 3.15 s
  before the trim (``signoff sim signoff/holt.toml channel --corner
  typical`` at commits 9e8c86f and 2c92e7a). With the latch and NMOS
  switches it has 265 MOS and costs 21 % to 24 % less than with
  ``holt_shifter``, measured in pairs of ``signoff sim`` channel runs at
  typical started together, at commits 2c92e7a and 91914df.
- The sequencer samples ``trim``, ``st`` and ``st_neg`` through a two-stage
  synchroniser at every frame start and takes a setting only when two
  successive samples agree, so a bus torn across a capture is never applied.
  It applies the code in slot 4, where ``rst`` and ``exl`` are high. On a
  change of the self-test's sign it opens the old select in slot 4 and closes
  the new one in slot 5.
- A code change can still leave the select and the tie-off of one group both
  partly on for a fraction of a nanosecond while the latch flips (about
  0.17 ns of skew at typical). The sign bit's group then joins ``refn``,
  which rests at ``vex``, to vss through two 1 um NMOS. This happens only in
  the reset phase, 1.4 us before the excitation edge, so ``vex`` has
  recovered long before it is used. We accepted it rather than add a second
  set of selections.

Figures of the channel with the input common-mode hold, from ``signoff run signoff/holt.toml`` by ``.ci/run`` at commit 65bad90,
with the
figures before it from the runs quoted in the design review (R11, R12) and
``.ci/run`` at commit 764ace9:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Gain at typical, bench sensor (mV/fF)
     - 1.9940
     - 1.9917
   * - Gain at typical, 2 pF base, 0.5 pF and 2.0 pF on ``sen`` (mV/fF)
     - 2.054 and 1.884
     - 1.9919 and 1.9911 (``make datasheet-runs`` at 65bad90)
   * - Gain at typical, 1.6 pF base (mV/fF)
     - 2.092 (1 pF on ``sen``)
     - 1.9924 (0.5 pF on ``sen``)
   * - INL with the membrane sensor, typical / slow_hot / fast_cold (% of span)
     - 0.255 / 0.224 / 0.295
     - 0.0022 / 0.0024 / 0.0040
   * - INL with the bench sensor, worst corner (% of span)
     - 0.0023
     - 0.0026
   * - Input common-mode step at +500 fF, typical (mV)
     - 92 (with the trim on ``inp``, model bench at c7c51c1)
     - 0.22
   * - Noise at 125 C, typical / slow_hot / fast_cold (uV rms)
     - 263.0 / 256.3 / 281.4
     - 281.0 / 281.4 / 290.6
   * - Settling, worst corner (us)
     - 0.939
     - 0.997
   * - pm_ota and pm_cmfb, worst corner (deg)
     - 90.1 and 79.3
     - 83.1 and 81.0
   * - Offset at typical, 3 sigma of 10 samples (fF)
     - -2.13 to 0.37
     - -0.87 to -0.79
   * - Power at typical (mW)
     - 2.168
     - 2.168

Noise at the ends of the sensor range, from ``signoff sim signoff/holt.toml
noise --at temp=125,sen_base=...,sen_pad=...`` on the network as built (the
working tree between commits 23d42ed and 0bed461, whose circuit is that of
the merge), in uV rms with the common-mode term in brackets:

=========  ==========================  ==========================  ==========================
Corner     Bench sensor                1.6 pF base, 0.5 pF pad     2.4 pF base, 2.0 pF pad
=========  ==========================  ==========================  ==========================
typical    281.0 (51.1)                334.9 (196.7)               320.0 (147.2)
slow_hot   281.4 (95.9)                344.9 (226.7)               283.1 (81.3)
fast_cold  290.6 (20.3)                324.5 (157.8)               379.2 (232.8)
=========  ==========================  ==========================  ==========================

The common-mode term is part of the integrator term and is not added again.
Over the range it was 147 uV to 233 uV, above the plan's aim of about
100 uV, although every total stayed under the 400 uV row. The held bias lines
of the OTA (below) took it to 84 uV at most.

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
   the crossover at slow_hot 8 MHz. A 4.7 kOhm resistor moved the zero into
   the left half plane near the second pole. That resistor later proved too
   large (see the noise estimate below).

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

Noise estimate and autozero
   The first noise bench weighted the channel's amplify-phase spectrum by the
   double sampling and added 2kT(C1 + C2)/C2^2 for the autozero switches. It
   left out the amplifier's own noise, which the autozero loop holds on ``vn``
   when it opens and which reaches ``vout`` times (C1 + C2)/C2. The bench now
   runs ``.noise`` on a copy of the gain stage in autozero as well, and the
   first result was 468 uV at typical and 125 C, of which 383 uV came from
   that stored sample. With the 4.7 kOhm resistor the zero sat under the
   crossing and lifted the autozero loop's bandwidth, so the stored noise was
   wide. Doubling Cc and the pair alone gave 411 uV, and a smaller resistor
   alone lowered the margin and raised the noise (scratch copies, 2026-12-22).
   Four times the pair current and Cc with a 1.65 kOhm resistor gave 342 uV at
   typical and 359 uV at fast_cold (scratch copies), and the quieter bias
   below brought these to 263 uV and 280 uV (``signoff run
   signoff/holt.toml`` at commit a0835a6).

Bias reference at the crossings
   In the crossing runs of ``doc/crossings.rst``, slow transistors with fast
   passives at -40 C gave 12.59 uA, outside the
   25 % band, because the gate-source voltage and the rppd resistance no
   longer move together. A 15 um NMOS mirror halves the temperature drift and
   a 790 um resistor sets 9.8 uA at typical, which centres the crossings.

Bias loop margin
   The reference loop had 13 to 32 deg of margin (scratch AC runs with the
   loop broken at the follower gate), and with the 15 um mirror it oscillated
   near 1.6 MHz. A 1.35 pF capacitor on the loop node gives 64 to 71 deg, and
   start-up after a 1 us ramp stays under 3 us. The ringing loop had also
   carried its own noise into every bias current, and the noise row fell by
   18 % to 24 % at every corner once it was damped.
   ``holt_bias`` now leaves the loop open at two ports, ``loop`` and
   ``loop_gate``, which the parent ties together, and the ``bias_loop`` bench
   breaks it there by double injection: 63.5 deg to 71.0 deg at the four
   corners (``.ci/run`` at commit 65bad90) and 65.3 deg to 70.3 deg at the
   crossings.

Common-mode fault seen as a missing figure
   With the common-mode correction reversed, the outputs latch at 3.1 V and
   the loop gain at 10 Hz is 2e-8 (scratch run of a patched copy), so ``ota_loop`` found no crossing and
   printed no ``pm_cm_deg``. A loop whose gain is below one at 10 Hz now gets
   a margin of -180 deg. Once the OTA was drawn the channel benches simulate
   its extraction, which a schematic-only patch no longer reaches, so the
   fault patches the schematic and the layout script alike.

Even bend of the integrator at fast_cold
   With each common-mode pair on one output, a pair kept only 53 % of its
   slope at the full-scale swing of 0.27 V, so the output common mode rose by
   8.8 mV (its even part) at both ends of the range at fast_cold. The 0.51 pF
   by which the MIM on ``inn`` falls short of the fixed sensor side turned
   that into a 0.56 mV bend of Vod, which is 0.056 % of span at ``vout``
   (scratch runs of the model bench's integrator deck). Both pairs now see
   the mean of the outputs. The channel's INL at fast_cold fell from 0.0555 %
   (``signoff run`` at commit a0835a6) to 0.0019 % (``.ci/run`` at commit
   764ace9), and that of the model from 0.0556 % to 0.0026 % (the model
   bench before the change, then the same run). A 6 MOhm
   network kept the OTA's DC gain above 70 dB but lagged the outputs within
   the frame and raised the INL at slow_cold to 0.0103 %. The three attempts
   and their runs are in ``doc/attempts/inl_model.rst``.

INL missing from the model
   The first model took its nonlinearity from the gain stage's loop gain
   alone and gave 0.003 % at fast_cold (scratch), where the channel had
   0.056 %. Frames at half scale in the model bench's integrator run showed Vod bending by
   0.55 mV against its full-scale line there, from the input common-mode
   shift that the signal charge makes. The model now carries that bend as
   second, third and fourth-order terms fitted to the frames at 0, +-250 and
   +-500 fF, and its INL follows the channel's at the four corners.

Distortion counted as noise
   With the bend in the model, a straight-line fit of the full-scale sine
   left the distortion in the residue and gave 64.7 dB of dynamic range at
   fast_cold (scratch). The residue is now taken against a polynomial of the input, so
   ``dr_db`` counts the noise alone, as its row defines it.

Sequencer core in the flow
   The flow moved the first core's lower edge up to the row grid and left
   26 rows (98.28 um), short of the 100 um that the power ring needs. The
   core edges now lie on the grid, with 27 rows.

Untimed synchroniser input
   A ``set_max_delay`` alone on ``clk_frame`` left the first synchroniser
   stage unconstrained in ``check_setup``. An input delay of zero against
   ``clk`` on both asynchronous inputs, with hold cut from them, times that
   path within one slot.

Layout of the OTA
   - A gate track that served one device was 0.6 um long, so its pin label
     fell off the metal and LVS reported ``senp`` and ``senn`` open. Every
     track is now at least 2 um long, which also cleared Pin.f on Metal3.
   - The Metal2 and Metal3 pads in a one-via ``via_stack`` are 0.058 um^2,
     under M2.d and M3.d. Each gate stack now has 0.4 um square pads.
   - The pmosHV PCell draws ThickGateOx 0.62 um beyond its active, past a
     0.6 um row margin, which left slivers (TGO.e). The margin is 0.8 um.
   - The PCell's pSD reaches 0.4 um beyond the active in y, past a 0.3 um
     group margin, which left notches (pSD.b). The margin is 0.5 um.
   - The script stops when a planned track carries no connection, and it
     caught an unused ``tail`` track in the first floor plan.

Unequal loads of the integrator outputs
   With the new network and no capacitor on ``outp``, the common-mode term
   of the noise was 131 uV at typical and 125 C although c was only 0.014 at
   low frequency. ``outn`` carries Cfb in series with the load of ``inp``,
   about 3.1 pF once the differential loop runs out of gain, so above 1 MHz a
   common-mode disturbance moved the outputs apart and c rose to 0.42. A
   3.3 pF capacitor from ``outp`` to vss holds c within 0.04 up to 30 MHz,
   and the total fell from 308 uV to 277 uV (noise bench at typical, with Cn
   at five units, scratch).

Noise at one end of the sensor range
   Cn sized for exact k_n = k_p at typical left c at -0.42 at fast_cold with
   the 2.4 pF base and 2.0 pF pad, because the MIM corner moves k_p against
   the fixed sensor, and the noise there was 427.5 uV (scratch). Half a unit more on Cn
   centres c within +-0.32 over the corners and the range, and that case is
   now 379 uV.

Common-mode noise of the OTA
   The output common-mode deviation, weighted by the double sampling, is
   515 uV rms at typical and 125 C (per-device contributions of the noise
   bench at commit 0bed461). Its largest sources are the devices that
   bias the OTA's folding sources (331 uV from ``xnbp`` and 219 uV from
   ``xdbp`` in the extracted netlist), and the sense resistors give only
   about 65 uV. The common-mode term at ``vout`` is therefore 147 uV to
   233 uV at the ends of the sensor range, not the 100 uV the plan aimed at.
   Lowering it needs a change to the drawn ``holt_ota`` or the plan's active
   input common-mode loop. The OTA now holds its bias lines outside the reset
   phase, which brings the term to 84 uV at most (Held bias lines of the OTA,
   below).

Loop breaks in the asymmetric network
   A single Tian break at ``inp`` read about 0 dB in the reset loads, since
   the loop through ``inn`` stays closed there, and an antisymmetric break now
   also drives the common mode of the unequal network. ``ota_loop`` breaks
   both inputs as one two-port in the reset loads, where the margin comes
   from the larger eigenvalue of the return-ratio matrix, and ``inp`` alone in
   the amplify loads. The common-mode loop keeps its break at ``sense``.

Held nodes of the loop and noise benches
   One 10 GOhm resistor from ``inn`` to ``outp`` closed a differential loop
   through ``inn`` at 10 Hz, and the loop at ``inp`` read a low-frequency
   gain of 2.5 instead of 310 (scratch). It is split into one resistor to each output.
   With 10 GOhm and 20 GOhm holds, junction leakage at 125 C lifted the
   inputs by 0.4 V, the amplify operating point failed and Vod sat at 0.85 V.
   ``ota_loop`` now holds them with 1 GOhm and 2 GOhm. In the noise bench two
   20 GOhm holds from ``inn`` failed the operating point as well, so it keeps
   one 10 GOhm resistor from ``inn`` to ``outp``, whose loop lies below about
   3 Hz, where the double sampling passes nothing.

First frames after power-up
   The first frame after power-up is off because the channel is still
   starting: by 114 mV at slow_hot in the offset bench, 33 mV at typical in
   the trim bench, and the sensor-range bench gave 2.049 mV/fF instead of
   1.992 with no warm-up frame. With the input common-mode hold the second
   frame was still 0.1 mV off at typical (trim runs on the working tree after
   commit 2b8c3b1), which moved the offset by 0.04 fF and a trim weight by
   0.1 mV, so the offset and trim benches drop two warm-up frames. The sensor-range bench drops one,
   because 0.1 mV is 0.01 % of its full-scale step.

Length of CI
   The first clean-clone ``.ci/run`` with every new bench took 32 min 4 s on
   8 cores (commit 2b8c3b1). The trim bench was one transient of 20 frames,
   because the sequencer takes a setting only after two agreeing frame
   captures, and its planted fault reruns it at the four corners one after
   another, so that fault alone ran for 18 minutes after the other checks.
   Most of its cost is inherent: two thirds of the time points fall on the
   slot clock's edges and the phase changes (the clock's analog edges were
   not the cause, a clock made in the digital domain gave the same count).
   The bench now runs three transients side by side (bits 0 to 2, bits 3 to 5
   and the self-test, 9 frames each, each with its own code 0), and a corner
   takes 136 s instead of about 270 s (``signoff sim signoff/holt.toml trim
   --corner typical`` at commit 63466da, against the trim runs of ``.ci/run``
   at commit 2b8c3b1).

Self-test on the old network
   With the trim and self-test capacitors on ``inp`` and the old symmetric
   network (trim bench at commit 91914df), the self-test step was 4.5 % low
   at typical and 7.4 % at
   fast_cold, and the channel gain low by the same fraction, because the
   inputs were no longer balanced. The input common-mode hold removed it.

Self-test sign change on one edge
   The first sequencer switched ``st_p`` off and ``st_n`` on at the same clock
   edge. With the shifters' delay the self-test capacitor could see ``refp``
   and ``refn`` together and short ``vex`` to ground through two switches. A
   sign change now opens the old select in slot 4 and closes the new one in
   slot 5.

Sequencer flow after the new ports
   The new inputs and outputs had no constraints, so OpenSTA warned of
   unconstrained ports and the flow figures failed. They are constrained like
   ``clk_frame`` and the phases, with 130 fF on each setting output for the
   latch it drives. The 58 flip-flops then made 16 clock clusters, and with
   buffers 100 um apart the root drove all 16 against Liberty's limit of 8.
   Buffers every 40 um add a level of four. The flow figures had passed that
   violation, because they failed only on warnings and errors, so they now
   also fail on any slew, capacitance or fanout violator.

Model with the new network
   The model's charge gain had been fitted from a test charge into ``inn``
   as (Q/Cf)(1 - (Cx_p - Cx_n)/(Cx_p + Cx_n + 2 Cf)). With the new network a
   charge into ``inn`` no longer says anything about the signal path, and the
   model bench stopped on an input capacitance of 4815 pF (model bench at
   typical at commit 0bed461). The model now
   follows Vod = 2 Q/Cfb with Cfb taken from the sensor's charge in the
   integrator run, and the test charge is gone.

Before and after extraction
---------------------------

The channel benches were run twice at commit a0835a6 on 2026-12-23, once
with the OTA's schematic (without its estimated wire loads, ``signoff run
signoff/holt.toml --only spec`` on a scratch copy whose configuration has no
``layout`` key for ``holt_ota``) and once with its extracted layout
(``signoff run signoff/holt.toml``, 00:45 to 01:01). Each cell gives the
schematic figure, then the extracted one. Offset is the 3 sigma range of ten
mismatch samples in fF, noise is at 125 C in uV rms, settling in us and
margins in degrees.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Offset
     - -2.12 to 0.37 / -2.10 to 0.36
     - -1.82 to 0.76 / -1.80 to 0.75
     - -1.89 to 0.69 / -1.87 to 0.69
     - -2.59 to -0.20 / -2.57 to -0.21
   * - INL (% of span)
     - 0.0013 / 0.0012
     - 0.0263 / 0.0261
     - 0.0064 / 0.0063
     - 0.0555 / 0.0555
   * - Settling
     - 0.712 / 0.712
     - 0.929 / 0.929
     - 0.759 / 0.759
     - 0.577 / 0.577
   * - Noise
     - 263.7 / 263.1
     - 256.0 / 255.4
     - 256.0 / 255.4
     - 280.5 / 279.9
   * - pm_ota
     - 91.6 / 90.8
     - 93.2 / 92.4
     - 91.0 / 90.3
     - 91.0 / 90.2
   * - pm_cmfb
     - 83.8 / 81.6
     - 84.2 / 81.9
     - 84.7 / 82.6
     - 83.1 / 81.0

The extra 400 fF of wiring costs about 1 deg of differential margin and 2 deg
of common-mode margin, and leaves the channel figures where they were. These
runs are of the channel before the input common-mode hold. ``holt_ota`` did
not change with it, and every bench of the present channel simulates its
extraction.

Drawn gain-stage amplifier
--------------------------

``holt_amp`` is drawn by ``layout/holt_amp.py`` in the same style as the OTA
(``doc/holt_amp_layout.png``). Four device rows sit at the bottom with a
routing channel under each, and the Miller capacitor is placed above the top
channel as a 2 x 2 array of MIM units.

- The input pair is one row of four-finger units in the order ABBAABBA with a
  dummy at each end. The tail runs in the row above with its reference diode
  in the middle, and the output sink has a row of its own.
- The mirror load shares the PMOS row with the output device. It is ABBAABBA
  as well, and both groups have dummies at their ends.
- ``vp`` and ``vn`` run only in the channel just above the pair, which holds
  no track of ``vout``, ``n1`` or ``nc``. The zero resistor stands right of the
  trunks on the ``n1`` track of the top channel, and its far end climbs to
  TopMetal1 and the top plates. The bottom plates are one Metal5 sheet fed
  from the top of the ``vout`` trunk.
- MIM.g allows at most 5625 um^2 a device, so Cc is four units of 54.75 um
  square in the schematic and the layout alike.

The cell is 116.7 um by 189.2 um (22,085 um^2) and holds 735.5 fF of wiring
(``signoff run signoff/holt_amp.toml`` at commit 0089892, SIGNOFF PASS). Most
of it is on ``vout`` (242 fF, 137 fF of it to vss), ``isrc`` (177 fF) and
``n1`` (103 fF), against the 50 fF that the schematic had estimated on
``vout`` and ``n1``. The extraction has no coupling from ``vout`` or
``nc`` to either input. Each input has about 9 fF to ``tail`` and 9 fF to its
own drain, equal on the two sides within 0.3 fF.

Loop margin of ``amp_loop`` on the schematic without wire loads (``signoff
sim signoff/holt_amp.toml amp_loop --schematic --corner CORNER``) and on the
extracted amplifier (``signoff run signoff/holt_amp.toml``), both at commit
0089892 on 2026-12-23. The crossing is that of the autozero loop.

=========  ================  ================  ==================  ==================
Corner     Margin, schem.    Margin, extr.     Crossing, schem.    Crossing, extr.
=========  ================  ================  ==================  ==================
typical    102.07 deg        101.63 deg        8.71 MHz            8.65 MHz
slow_hot   92.66 deg         92.22 deg         5.23 MHz            5.20 MHz
slow_cold  108.88 deg        108.43 deg        9.54 MHz            9.46 MHz
fast_cold  106.31 deg        105.93 deg        13.35 MHz           13.24 MHz
=========  ================  ================  ==================  ==================

The row asks for 50 deg, and the wiring costs under 0.5 deg. The channel at
typical with both the OTA and the amplifier extracted (``signoff sim
signoff/holt.toml channel --corner typical`` at commit 0089892) gives a gain of
1.9913 mV/fF, an INL of 0.0013 % of span and 0.774 us of settling, against
1.9917 mV/fF, 0.0012 % and 0.769 us with the amplifier's schematic and its
wire loads (``.ci/run`` at commit 65bad90).

The first ``signoff run`` of the drawn amplifier passed DRC and LVS, so no
rule or mismatch had to be fixed. Two things were found on the way.

Floor plan of the amplifier
   The first floor plan put the capacitor array beside the rows, which are
   only about 70 um tall, and the cell took 26,303 um^2 (``signoff run
   signoff/holt_amp.toml`` on the working tree before commit 211a7ad). The
   array is now placed above the rows, and the margins moved by less than
   0.01 deg.

Resistor body in the extraction
   Magic gives the body of the rppd resistor a node of its own with 1.1 fF to
   vss and about 0.1 fF to each end, which sign-off ties to ground through
   1e15 ohm. It is left as extracted, because it carries no current and its
   load is far below that of ``n1``.

Layout of the bias generator
----------------------------

``holt_bias`` is drawn by ``layout/holt_bias.py`` in the same manner as the
OTA. The resistor and the loop capacitor stand in a column on the left, and
the transistors fill seven rows to their right, NMOS at the bottom and PMOS at
the top under one NWell. Sources and drains go down on Metal2 and gates go up
on Metal4 to horizontal Metal3 tracks, one a net in each channel, and nets in
more than one channel join on Metal4 trunks along the right edge.

- The NMOS mirror (``xmn_ref``, ``xmn_sink``, ``xmn_cp``, 1 um by 15 um a
  finger) takes three rows and the PMOS mirror (``xmp_master``,
  ``xmp_mirror``, ``xmp_cn``, ``xmp_ota``, ``xmp_amp``, 2 um by 5 um) two.
  Every finger is a unit of its own, the units are interdigitated with a dummy
  at each end of the row, and the script stops if a device of more than one
  unit is not centred in its row.
- The cascodes sit in one row a polarity beside the start-up devices and the
  two cascode-bias diodes, with a dummy at each end of the cascode group.
- ``xmn_follow`` is drawn as five 4 um fingers instead of two of 10 um, so its
  row is no taller than the cascodes. The schematic has the same grouping.
- The 790 um rppd resistor is 20 straight segments of 39.5 um in series, with
  Metal1 jumpers at alternate ends and a dummy segment tied to vss on each
  side. LVS merges the segments into the schematic's one resistor. Each extra
  pair of heads adds about 140 Ohm (rzspec/w twice), and the 20 segments
  measure 0.66 % above one 790 um piece at typical (403.97 against 401.31
  kOhm, ngspice operating point, scratch). Most of the 0.9 % that the outputs
  lose after extraction comes from these heads.
- The 30 um square cap_cmim has its top plate (``loop``) on TopMetal1 and its
  bottom plate on Metal5, each strapped to a stack just left of the rows.

The block is 18211 um^2 and its extraction holds 830 fF of wiring
(``holt_bias.area_um2`` and ``holt_bias.wiring_fF`` from ``signoff run
signoff/holt_bias.toml`` at commit 0a46a47, which passed DRC, LVS and the
startup row at the four corners). The schematic had estimated 100 fF, on
``ref``, ``gate_p``, ``casc_p`` and ``casc_n`` alone. Most of the extracted
wiring is on the rails and on the long tracks that run to the trunks, and
``ref`` and ``gate_p`` carry 152 fF and 138 fF. The first cut, with the NMOS
mirror in two rows and the passives above the rows, was 23908 um^2 (the same
checks at commit b909900). The column on the left and the third mirror row
took 24 % off.

Before and after extraction, from ``signoff sim signoff/holt_bias.toml
startup --at ramp_us=1,100`` and ``signoff sim signoff/holt.toml bias_loop``
at the four corners, once with ``--schematic`` at commit b909900 (the
schematic without wire loads) and once extracted at commit 0a46a47. Each cell
gives the schematic figure, then the extracted one. Start-up is counted from
the end of a 1 us ramp. After a 100 us ramp the outputs are already settled
when the ramp ends, at all eight points. The currents are those of
``startup``, where ``isrc_amp`` equals ``isrc_ota``, and ``bias_loop`` reads
the same currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Start-up (us)
     - 1.87 / 1.93
     - 2.85 / 2.80
     - 2.09 / 2.20
     - 1.29 / 1.40
   * - isrc_ota (uA)
     - 9.80 / 9.71
     - 9.06 / 8.99
     - 9.37 / 9.29
     - 10.60 / 10.49
   * - isnk_ota (uA)
     - 9.80 / 9.71
     - 9.06 / 8.99
     - 9.37 / 9.29
     - 10.60 / 10.50
   * - pm_bias (deg)
     - 67.8 / 65.0
     - 71.4 / 68.8
     - 69.0 / 66.2
     - 64.0 / 61.1
   * - Loop crossing (MHz)
     - 0.69 / 0.66
     - 0.45 / 0.43
     - 0.72 / 0.69
     - 0.97 / 0.92

The schematic with its estimated wire loads and two-finger follower gave
start-up times of 1.82, 2.77, 2.05 and 1.30 us at the same corners
(``.ci/run`` at commit 65bad90). The extracted wiring costs 2.6 to 2.8 deg of
loop margin. The channel at typical with both the OTA
and the bias generator extracted (``signoff sim signoff/holt.toml channel
--corner typical`` at commit 0a46a47) has a gain of 1.9916 mV/fF, an INL of
0.0012 % of span, settles in 0.774 us and draws 2.149 mW, against 1.9917
mV/fF, 0.0012 %, 0.769 us and 2.168 mW with the bias generator's schematic
(``.ci/run`` at commit 65bad90). The power falls with the bias currents.

The configuration of the corner crossings simulates the extracted bias
generator too. At its three crossings the outputs are 11.96, 7.71 and 11.90
uA, start-up after the 1 us ramp takes 1.58, 2.72 and 2.01 us and the loop
margin is 63.0, 67.9 and 70.2 deg (slow_cold_fast_passives,
fast_hot_slow_passives and slow_hot_fast_passives, ``signoff sim
crossings/holt_crossings.toml startup --at ramp_us=1,100`` and ``bias_loop``
at commit ac110d0). The schematic gave 12.08, 7.77 and 12.01 uA (Corner
crossings, Bias outputs), so the lowest output is now 0.21 uA inside the
7.5 uA edge of the band.

Layout failures met on the way, each with its fix:

- The first cut placed the resistor segments at a 0.9 um pitch, which left
  0.04 um between the pSD of neighbouring segments (pSD.b, 63 places). One
  pSD rectangle now covers the whole array, and the pitch is 0.85 um, so the
  segments' own pSD and SalBlock overlap as well. EXTBlock is drawn over the
  array by the script too.
- The 0.3 um finger of ``xmp_pull`` gets too little stripe Metal1 from the
  PCell and its via (M1.d). Fingers under 0.5 um get a 0.3 um Metal1 pad.
- The Metal4 of the capacitor's strap stacks is under the Metal4 minimum
  area (M4.d). Each stack has a 0.8 um square Metal4 pad.
- LVS matched at the first run, with the 20 segments merged into one
  resistor and the two dummy segments dropped.

Gain trim
---------

The channel gain is 2 VEX/Cfb x C1/C2, so it follows the absolute value of
the MIM capacitance while the sensor sits off the chip. The clean-clone run
at commit 65bad90 gave 1.9917, 1.8091, 1.8143 and 2.2121 mV/fF at typical,
slow_hot, slow_cold and fast_cold. A user who calibrates each part now has a
5-bit code ``gain[4:0]`` that trims C1 of the gain stage on both sides, and
the ``gain_trim`` bench shows at each corner that a search over the code
lands within 0.5 % of 2.00 mV/fF.

Place of the trim
~~~~~~~~~~~~~~~~~

Three capacitors set the gain, and we trim C1:

- Cfb is the whole feedback capacitor on ``inp`` and sets k_p, and with it the
  common-mode coefficient c. A trim of +-12 % there moves c with the code. We
  measured it with the noise bench at fast_cold, 125 C, with a 2.4 pF base and
  2.0 pF on ``sen``, on scratch copies whose twelve Cfb units were scaled:
  c was -0.316 and the noise 391.6 uV as built, -0.500 and 481.7 uV (row
  missed) with Cfb 12.5 % smaller, and -0.177 and 340.6 uV with Cfb 12 %
  larger. The other end of the sensor range moves the opposite way, so a
  trim of Cfb widens the spread of c that the noise row already feels.
- C2 closes the amplifier's loop, so its selects would sit inside that loop,
  and the gain goes as 1/C2. Equal units with code 16 at 2 pF would give
  steps from 0.79 % at code 0 to 1.03 % at code 31.
- The gain is linear in C1, so equal units give equal steps. A unit's select
  sits on the driven side (``outn`` or ``outp``), outside every feedback
  loop, and it is static, so it moves no charge within a frame.

C1 is now 3.5 pF + code x 31.25 fF a side, so code 0 is -12.5 %, code 31 is
+11.7 % and a step is 0.781 % of the gain. Both sides take the same lines, so
the ``vp`` path keeps matching the ``vn`` path.

.. list-table::
   :header-rows: 1

   * - Part of C1 (each side)
     - Units
     - Capacitance
     - Select (NMOS / PMOS, um)
   * - Fixed
     - 7 of 18.2 um
     - 3.5 pF
     - none
   * - Bit 4
     - 1 of 18.2 um
     - 0.5 pF
     - 2 / 6
   * - Bit 3
     - 8 of 4.51 um
     - 250 fF
     - 1 / 3
   * - Bits 2, 1, 0
     - 4, 2, 1 of 4.51 um
     - 125, 62.5, 31.2 fF
     - 1 / 3

- Bit 4 is one more 0.5 pF unit, so code 16 is the 4 pF network of before at
  every corner and in every mismatch sample. The 4.51 um unit is one
  sixteenth of it with the kit's area and edge terms (31.24 fF at typical).
  The edge term does not follow the MIM corner, which moves the carry from
  code 15 to 16 by about 0.03 step at +-10 % of area capacitance.
- A selected group follows its integrator output through a transmission
  gate, because the outputs swing from about 1.1 V to 1.9 V. The 1/3 um gate
  has 3.4 kOhm at most and the 2/6 um gate 1.7 kOhm over 1.0 V to 2.0 V at
  ss, -40 C and 3.0 V (scratch operating points), about 0.9 ns with 250 fF
  and 500 fF.
- An unselected group is tied to vss by a 1 um NMOS (1.3 kOhm), so ``vn`` and
  ``vp`` carry the whole 4.47 pF array at every code and no bottom plate
  floats. The price is noise. The sample that autozero stores and the
  amplifier's own noise reach ``vout`` through (array + C2)/C2, 3.23 instead
  of 3.0, and the noise at the worst sensor combination (fast_cold, 2.4 pF
  base, 2.0 pF on ``sen``) rose from 379.2 uV to 391.6 uV against the 400 uV
  row. The noise bench's capacitor probe now holds its network at code 31, so
  that the referral counts every unit on ``vn``.
- The code reaches the network like the offset trim: the sequencer takes it
  when two frame captures agree and applies it in slot 4, with ``rst`` and
  ``az`` high. Reset sets code 16.
- The channel grew by 30 MOS. Two ``signoff sim`` channel runs at typical
  started together, one at commit b5f9b33 and one at commit 6be024d, took
  182.1 s and 204.7 s of CPU for 53 us, so a channel microsecond costs
  3.86 s instead of 3.44 s (+12 %).

Search
~~~~~~

``gain_trim`` is a command bench of two channel transients, one after the
other:

- The search run holds code 16 at -500 fF and +500 fF after two warm-up
  frames, then writes code 0 in slot 10 of frame 2. The code is applied in
  slot 4 of frame 4, and frames 4 and 5 give the gain at code 0 (24.75 us).
  Codes 0 and 16 differ by bit 4 alone.
- The picked code is the one nearest 2.00 mV/fF on the line through the two
  gains, clamped to 0 and 31.
- The check run sets the picked code from the start, so it is applied in
  frame 1, and measures the gain after two warm-up frames (16.75 us).
- The bench prints ``error_pct`` (the distance of the checked gain from
  2.00 mV/fF), ``code``, the three gains, the untrimmed error and the step.
  It fails when a higher code does not raise the gain, when a code lacks a
  frame at either end of the range, or when the check run does not hold the
  picked code.

The line through codes 0 and 16 predicted the gain of the picked code within
0.02 % at the four corners, so a second search step is not needed. The
remaining error is the rounding to a whole code, at most half a step
(0.39 %).

Figures of the ``signoff run`` below at commit 6be024d, equal to those of
``signoff sim signoff/holt.toml gain_trim --corner CORNER`` on the same
circuit, which gave the times (gains in mV/fF):

=========  =========  ======  ========  ====  =======  =========  ========
Corner     Code 16    Code 0  Step (%)  Code  Trimmed  Error (%)  Time (s)
=========  =========  ======  ========  ====  =======  =========  ========
typical    1.9916     1.7427  0.781     17    2.0072   0.360      177
slow_hot   1.8091     1.5830  0.781     30    2.0066   0.332      173
slow_cold  1.8142     1.5875  0.781     29    1.9982   0.092      171
fast_cold  2.2120     1.9356  0.781     4     2.0048   0.240      173
=========  =========  ======  ========  ====  =======  =========  ========

The times are wall-clock for the whole bench, one ngspice run at a time.
The planted fault
``gain_bits_reversed`` (the five gain lines in reverse order in
``holt_channel``) was caught there by ``gain_trimmed`` at every corner: the
search saw a step of 0.055 %, picked code 31, and the error was 11.2 % /
1.04 % / 1.32 % / 23.6 %.

Figures of the channel and its blocks with the trim at code 16 come from
``signoff run --only spec,faults`` of a scratch configuration that holds the
channel, gain_trim, noise, ota_loop and amp_loop benches of
``signoff/holt.toml`` and the new fault, at commit 6be024d on 2026-12-23.
Every row of those benches was met at the four corners. The figures before
are those of the clean-clone run at commit 65bad90.
The gain_stage figures come from ``signoff sim signoff/holt.toml gain_stage``
at commits b5f9b33 and 6be024d, since no row reads that bench. Each cell gives
typical / slow_hot / slow_cold / fast_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Gain (mV/fF)
     - 1.9917 / 1.8091 / 1.8143 / 2.2121
     - 1.9916 / 1.8091 / 1.8142 / 2.2120
   * - INL (% of span)
     - 0.0012 / 0.0013 / 0.0014 / 0.0026
     - 0.0013 / 0.0013 / 0.0016 / 0.0027
   * - Settling (us)
     - 0.769 / 0.997 / 0.809 / 0.622
     - 0.804 / 1.044 / 0.842 / 0.649
   * - Power at typical (mW)
     - 2.168
     - 2.168
   * - Noise at 125 C, bench sensor (uV rms)
     - 281.0 / 281.4 / 281.4 / 290.6
     - 298.8 / 297.4 / 297.4 / 309.5
   * - Noise at 125 C, worst sensor combination (uV rms)
     - 334.9 / 344.9 / 344.9 / 379.2
     - 348.2 / 356.0 / 356.0 / 391.6
   * - pm_amp, worst of autozero and amplify (deg)
     - 101.9 / 92.5 / 108.7 / 106.2
     - 99.2 / 89.9 / 105.3 / 103.5
   * - pm_ota (deg)
     - 84.7 / 83.1 / 83.1 / 85.5
     - 84.7 / 83.2 / 83.1 / 85.6
   * - pm_cmfb (deg)
     - 81.6 / 82.0 / 82.3 / 81.0
     - 82.1 / 82.6 / 82.9 / 81.5
   * - Gain-stage gain alone (V/V)
     - 1.9993 / 1.9992 / 1.9993 / 1.9993
     - 1.9992 / 1.9992 / 1.9992 / 1.9992
   * - Gain-stage offset (mV)
     - 0.68 / 0.70 / 0.65 / -0.04
     - 0.52 / 0.63 / 0.53 / 0.01
   * - Gain-stage settling alone (us)
     - 0.647 / 0.856 / 0.709 / 0.511
     - 0.678 / 0.901 / 0.743 / 0.535

- The amplifier's worst margin is now at code 0 in autozero, 2.6 deg to
  3.4 deg below the margin before, and code 31 gives the margins of before
  (101.95 deg at typical). We take this to be the load of the array on the
  amplifier's output in autozero, where ``vn`` is that output: at code 0 the
  0.97 pF of trim units reach vss through their 1 um ties rather than the
  integrator outputs.
  ``amp_loop`` runs codes 0, 16 and 31 in its one AC run and prints the worst
  as ``pm_deg``, with ``pm_code0_deg`` and ``pm_code31_deg`` beside it.
- ``ota_loop`` at codes 0 and 31 (``signoff sim ... ota_loop --at
  gain_code=0`` and ``31`` at commit 6be024d) gave pm_ota 83.9 / 82.2 / 82.3
  / 84.9 deg and 85.4 / 84.1 / 83.9 / 86.3 deg, and pm_cmfb 82.7 / 83.1 /
  83.5 / 82.1 deg and 81.5 / 81.9 / 82.2 / 81.0 deg. Only code 16 runs in
  CI.
- The offset trim bench at typical (its three transients run one after
  another by a scratch driver of ``tools/trim_bench.py``'s own functions,
  with the corner header and cells of the gain_trim run at commit 6be024d)
  gave a step of 3.981 mV, a DNL of 0.006 step and a self-test error of
  0.41 %, the figures of before.
- Settling grew by 27 ns to 47 ns because the gain stage's loop now carries
  the whole array, and the noise by 11 uV to 19 uV for the same reason. The
  worst noise case keeps 8 uV (2 %) to the row.

Failures and fixes of the gain trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Trim on Cfb
   Scaling the twelve Cfb units by -12.5 % moved c from -0.316 to -0.500 at
   fast_cold with a 2.4 pF base and 2.0 pF on ``sen``, and the noise there
   reached 481.7 uV against the 400 uV row (noise bench on a scratch copy).
   The trim went on C1 instead, which leaves c where it was.

Loop bench with twelve copies
   The first ``amp_loop`` with codes 0 and 31 printed no margin. Its copies
   were named ``xazv16`` while the control loop built ``xaz16v``, and
   ngspice's ``if`` does not expand ``{$cfg}`` in its condition, so every
   comparison read a missing vector. The copies now follow the loop's names,
   and each value is copied to a plain vector before it is compared.

Noise referral of the unselected units
   The noise bench referred the sample stored at autozero to ``vout`` by
   (C1 + C2)/C2 with C1 read from a network at code 16. The unselected units
   stay on ``vn``, so at code 16 that undercounts the referral by 0.47 pF of
   4.47 pF. The probe's network is now held at code 31, which reads the whole
   array.

Gain code in the sequencer and the model
----------------------------------------

The gain code is a static input like the offset trim, so it joins the same
setting register. The sequencer synchronises ``gain[4:0]`` with ``trim``,
``st`` and ``st_neg``, takes the 13-bit setting only when two frame captures
agree, and releases ``gain_q`` to the static shifters in slot 4. A new code
therefore moves the C1 bottom plates while ``az`` holds the amplifier in unity
feedback and ``rst`` holds the integrator, and a code written in frame k
applies from frame k+2. Reset loads code 16, the untrimmed ratio, rather
than 0, so that a part that is never trimmed has the gain of the rows.

- The sequencer grew from 58 to 83 flip-flops. The flow still routes it with
  no violation on the same 140.6 um by 147.4 um die, with 103.36 ns and
  0.373 ns of setup and hold slack at the slow corner and 104.26 ns and
  0.097 ns at the fast one (``make sequencer-flow`` at commit a1749a6).
- The sequencer bench draws its random settings from all 13 bits, so gain
  codes are written at random slots and torn across captures like the trim,
  and it scales the expected ``vout`` by 1 + (code - 16)/128. The reset test
  counts the five new output bits among its unknowns and holds code 7 at its
  inputs, so the setting path is taken after each release. A copy of the RTL
  with the gain bits applied in reverse order gave setting failures from the
  first frame on (scratch run of the sequencer bench).
- The model scales the gain stage's ratio by C1 at the code over C1 at code
  16. The ``model`` bench reads C1 from five more AC probes of the network
  (code 0 and bits 0 to 3 alone) in its gain-stage deck, and gives the model
  C1 at code 0 and each bit's weight as shares of C1 at code 16 (0.875 and
  0.00781, 0.0156, 0.0312, 0.0625, 0.125 at typical, ``signoff sim
  signoff/holt.toml model --corner typical`` at commit 9a480f0). The model
  testbench then runs every code through the sequencer at -500 fF and
  +500 fF after the offset-trim record. At typical the model gives -12.50 %
  at code 0, +11.72 % at code 31 and a mean step of 0.781 % (same run).

Cost of the drawn blocks in the channel benches
-----------------------------------------------

Magic extracts one device for each finger. With the amplifier and the bias
generator drawn, the channel carried 185 amplifier devices where the
schematic had 8, and 130 bias devices where it had 25, and PSP evaluation
sets the time of a step. One nominal run of the ``offset`` bench at typical
(17 us of channel) took 85 s with only the OTA extracted, 136 s with the
amplifier as well, 111 s with the bias generator as well, and 171 s with both
(``signoff sim`` of copies of ``signoff/holt.toml`` with ``--samples 0``, run
side by side at commit 9a480f0). A first clean-clone CI run at that commit
was stopped after 20 minutes, with the offset bench's samples taking 160 s
each.

Fix: ``make extracted`` runs ``signoff extract`` on the amplifier and the bias
generator, and ``tools/merge_devices.py`` merges the fingers that share model,
nets, length and finger width into one device with ``ng`` fingers and the
summed junction areas and perimeters, exchanging drain and source where a
finger is written the other way. Shorted dummies, whose four terminals are
one net, are left out. The wire capacitors are kept as extracted.
``signoff/holt.toml`` gives these netlists as the blocks' ``extracted``
netlists, so sign-off still matches them against the schematics and checks
their capacitance against Magic's, and the blocks' own configurations keep
Magic's netlists. The amplifier went from 185 devices to 8 and the bias
generator from 130 to 23 (10 and 14 shorted dummies). With the OTA merged as
well, one nominal offset run took 87 s and gave -0.825 fF against -0.821 fF
with Magic's netlists (commit 83c7d4f). The mismatch draw of a merged device
is that of its whole area, as it is for the schematic's multi-finger devices.

Merged OTA and the noise bench
   The first clean-clone run with all three blocks merged (commit 83c7d4f)
   found no operating point for the ``noise`` bench at slow_hot and
   slow_cold (125 C) with the bench sensor, and the sensor-range runs there
   converged only by ngspice's transient fallback, to a state that gave
   196 uV for every sensor. Merging the amplifier alone or the bias
   generator alone kept the operating point: the noise row gave 294.4 uV
   and 287.8 uV and the worst sensor 353.0 uV and 347.6 uV, against
   287.7 uV and 347.5 uV with Magic's netlists (``signoff sim ... noise
   --corner slow_hot --at temp=125`` on copies of ``signoff/holt.toml``).
   The merged amplifier carries less junction capacitance, for the reason
   below, and its stored noise grows by about 2 %. Keeping the
   shorted dummies, or keeping drain and source as written, did not help,
   and nor did ``.nodeset`` guesses on the held nodes. Magic gives a finger
   whose diffusion it counted on its neighbour an area of zero, and the
   kit's model then computes a default area for it, so the merged devices
   carry less junction area than Magic's fingers, and with it less leakage
   at 125 C against the 10 GOhm that hold the amplify-phase nodes. We did not
   find the node that loses its solution, and the OTA kept Magic's netlist
   for a while (85 s against 87 s for the run above).

   Fix: the noise deck carries ``.option rshunt=1e14``, 100 TOhm from every
   node to ground. With it, dynamic gmin stepping finds the operating point of
   every noise run with all three blocks merged, and the OTA is merged too.
   The shunts move a held node by about 0.15 mV (10 GOhm against 100 TOhm)
   and add a noise current 100 times below that of a hold resistor. With
   the shunts, the merged OTA and ngspice's own tolerance (next section), the
   noise row at slow_hot gave 295.12 uV against 294.44 uV before, and the
   worst sensor 353.71 uV against 353.16 uV; at fast_cold the worst sensor
   gave 389.74 uV against 388.79 uV in the CI run at commit 545d17c (``signoff sim
   signoff/holt.toml noise --corner slow_hot`` and ``--corner fast_cold`` at
   commit 622ee59, against a copy of ``signoff/holt.toml`` at 5cf89e8).

   The same runs showed a fault of the noise bench itself. When the
   operating point was lost, the channel was quieter at ``vout`` than the
   gain stage alone, the integrator term was the square root of a negative
   number, and the deck still printed a total of about 196 uV, which the row
   read as met. The deck now prints neither the integrator term nor the
   total in that case, so the row is not measured and fails. A clone of
   commit b7305a4 with the shunt line taken out of the noise deck showed it:
   ``signoff sim signoff/holt.toml noise --corner slow_hot`` left ``noise``
   and ``noise_sensor_range`` not measured in three of the five runs, each
   with the deck's line saying that the operating point is lost.

Simulator tolerance and the time of CI
--------------------------------------

The clean-clone CI at commit 545d17c took 43 min 40 s: 26 minutes for the
specification's rows and 17 for the planted faults, with the machine loaded
throughout. Nearly all of it is channel transients, about 2,700 us of channel
in all: per corner 53 us each for ``channel`` and ``membrane``, 170 us for the
ten offset samples, 110 us for ``trim``, 42 us for ``gain_trim``, 29 us for
``sensor_range`` and 18 us in ``model``, and the faults run ``trim``,
``gain_trim``, ``model`` and ``sensor_range`` again at four corners.

The benches had run at ``reltol=1e-4``, ten times tighter than ngspice's own
1e-3, since the first channel deck, with no reason written down. Four
copies of ``signoff/holt.toml`` at commit 5cf89e8 ran the ``channel`` bench
at typical side by side:

==========================  ========  ========  ========  =========
Options                     Time (s)  Gain      INL (%)   Error (%)
==========================  ========  ========  ========  =========
reltol 1e-4, Magic's OTA    299       1.99125   0.00143   0.30005
reltol 1e-4, OTA merged     255       1.99125   0.00141   0.30011
reltol 1e-3, Magic's OTA    200       1.9913    0.00232   0.30127
reltol 1e-3, OTA merged     164       1.9913    0.00196   0.30086
==========================  ========  ========  ========  =========

Gain is in mV/fF, and the error is the function error in % of span. The
settling (0.809 us) and the power (2.149 mW) did not move in the digits shown.
One nominal ``offset`` run gave -0.8247 fF at 1e-4 (114 s) and -0.8275 fF at
1e-3 (93 s), and the ``trim`` bench gave a DNL of 0.0067 and 0.0075 step, a
step of 3.9798 and 3.9797 mV and a self-test error of 0.434 % and 0.430 %
(230 s and 176 s). The largest change is that of the INL, under 1 % of its limit, so
every configuration now runs at ``reltol=1e-3``, and the channel benches
simulate all three drawn blocks with their fingers merged. ngspice's KLU
solver gained nothing: 287 s against 299 s at 1e-4, and 166 s against 164 s
at 1e-3.

The INL figures of the channel benches are a few thousandths of a percent of
span, and at 1e-3 they carry a numerical spread of up to about 0.005 % of
span. The channel bench at typical with 0.5 pF on ``sen`` gave 0.0061 % at
1e-3 (``make datasheet-runs`` in the clone of the CI run at commit 50530cb)
and 0.0010 % at 1e-4 (``signoff sim`` of a copy of ``signoff/holt.toml`` at
reltol 1e-4, same commit), with the same gain to 0.0001 mV/fF. That is a
sixteenth of the 0.1 % limit, so the rows keep their margin, but an INL under
about 0.006 % of span is at the resolution of these runs, and the datasheet
says so.

The model bench did not take the looser tolerance as well. In the clean-clone
CI run at commit 622ee59 the model's INL was 0.0096 %, 0.0029 %, 0.0048 %
and 0.0149 % of span at typical, slow_hot, slow_cold and fast_cold, against
0.0014 % to 0.0027 % at 545d17c and against 0.0029 % for the transistor
channel at fast_cold in the same run. The model's bend is fitted to
microvolts of departure over a volt of swing in its gain-stage and
integrator decks. ``signoff sim signoff/holt.toml model --corner fast_cold``
gave 0.0150 % with the integrator deck at 1e-4 and 0.0027 % with the
gain-stage deck at 1e-4 (two copies of commit 622ee59, side by side), so
``model/gain_stage.sp`` keeps ``reltol=1e-4`` with its own ``.option``
line, which follows the corner header and overrides it.

Clean-clone CI on 8 cores:

==========  ===========  ============  ==========  ==============================
Commit      Total        Rows (spec)   Faults      Change
==========  ===========  ============  ==========  ==============================
545d17c     43 min 40 s  1563 s        995 s       before
622ee59     27 min 40 s  1018 s        568 s       reltol 1e-3, OTA merged
50530cb     26 min 14 s  989 s         576 s       model gain stage at 1e-4, the
                                                   unit tests beside the sign-off
4e40a6d     24 min 31 s  919 s         544 s       comments and the pending list
                                                   only, the same figures
66b66a5     28 min 55 s  1097 s        625 s       held bias lines, three arrays
                                                   drawn and their three
                                                   configurations; one fault's
                                                   build failed (Layout scripts
                                                   started together)
b42e7cc     30 min 13 s  1133 s        669 s       the PCell folder; two scratch
                                                   transients ran beside it
5f034dc     31 min 35 s  1246 s        636 s       the trim bench's bit runs one
                                                   frame longer
f518f1d     32 min 37 s  1305 s        638 s       the channel at -j 12, taken
                                                   back
bcaad03     27 min 24 s  1102 s        535 s       layout scripts and unit tests
                                                   reorganised, the same GDS
                                                   and figures
f627e5c     26 min 16 s  1022 s        544 s       documents only
6484565     26 min 2 s   1021 s        530 s       trim_weights through the
                                                   shifters
==========  ===========  ============  ==========  ==============================

The sign-off's own start fell from 79 s to about 25 s, because ``make
check`` now runs the unit tests on one core beside ``signoff run``.

The six configurations of the drawn blocks run one after another on two
cores beside the channel's. At commit 5f034dc they took about 502 s
(``holt_amp``, whose DRC took 169 s there against 16 s in the run before),
64 s (``holt_bias``), 226 s (``holt_caps``), 296 s (``holt_gain_network``),
112 s (``holt_ota``) and 30 s (``holt_trim``), from the times of their log
files and the check times in them: 20.5 minutes in all, ending with the
channel's rows. Their rows
are one short bench each: the noise bench at 125 C for ``holt_caps``, the
array alone for ``holt_trim`` and the channel bench at typical alone for
``holt_gain_network``. The channel's own rows and faults set the length of
CI, and the arrays' share is that their extractions slow every channel
bench (Time of the channel bench).

CI at 5f034dc missed the specification's aim of 30 minutes by 1 min 35 s. Two cuts
were tried and not kept. A maximum time step of 20 ns instead of 5 ns in the
offset deck made ten samples at typical 6 % faster (166 s against 177 s, both
run side by side) and moved the offset by 0.005 fF, because most time points
fall on the clock's edges. Running the channel's sign-off at -j 12, which
gives each of its six faults two cores instead of one, made CI a minute
longer (f518f1d above): the fault group stayed at 638 s, because the
machine was already full. The channel benches' wall times summed over the
sign-off's rows at 5f034dc are 2627 s for the offset's 40 runs, 1175 s for
the gain trim, 1121 s for the trim, 940 s for the model, 870 s for the
channel and 754 s for the membrane bench. The fault group is set by its
longest fault, the crossed gain-stage inputs, which reruns the ``model``
bench at the four corners two at a time, beside five other faults.

At bcaad03, whose GDS, decks and figures equal those of 5f034dc, CI took
27 min 24 s, with the rows 12 % and the faults 16 % faster. Only the editing
of documents ran beside that run; what else the machine ran during the run at
5f034dc is not recorded. Five runs of the same benches, one of them at
-j 12, gave 26 min 2 s to 32 min 37 s, a spread larger than the margin under
the aim, so the aim stands in ``signoff/pending`` as not held with margin.

Held bias lines of the OTA
--------------------------

The common-mode term of the noise is c times the output common-mode deviation
of the OTA, weighted as the double sampling weights the integrator. Over the
sensor range c reaches +-0.32, and in the clean-clone run at commit 4e40a6d
the term was 222 uV with a 1.6 pF base and 0.5 pF on ``sen`` at slow_hot and
229 uV with a 2.4 pF base and 2.0 pF at fast_cold, where the total was
389.7 uV against the 400 uV row. The deviation comes mostly from the bias
lines that the OTA's current sources share. At the fast_cold end (noise bench
with ``.noise`` contributions of each device, schematic, working tree after
commit 9a9363b) the 230.7 uV of the term were:

==============================================  ===========  ==========
Source                                          Term (uV)    Share (%)
==============================================  ===========  ==========
``xnbp``, the 10 uA copy that feeds ``vbp``     152.0        43.4
``xdbp``, the diode of ``vbp``                  99.2         18.5
holt_bias, through ``isrc`` and ``isnk``        86.2         14.0
``xdn`` and ``xdp``, the diodes of the inputs   71.1         9.5
CMFB diode, pairs and tails                     66.2         8.2
sense resistors                                 42.2         3.3
tail, sources, cascodes and sinks               40.0         3.0
==============================================  ===========  ==========

We compared three fixes at that end, each in the same noise bench on the
schematic:

==============================================  ========  ==========  ===========
Variant                                         c         Term (uV)   Total (uV)
==============================================  ========  ==========  ===========
as drawn                                        -0.318    230.7       393.4
Cfb, Ck, balance and sense capacitors doubled   -0.212    144.1       329.7
tail and ``vbp`` lines held                     -0.317    144.1       353.5
tail, ``vbp`` and CMFB-tail lines held          -0.317    84.3        327.3
==============================================  ========  ==========  ===========

A larger Cfb narrows c only slowly, because the sensor still moves k_p. With
every capacitor of holt_caps doubled except Cn, which keeps c centred, c
spanned -0.21 to +0.14 over the four sensor combinations, and the term fell
to 144 uV with half of the integrator's gain. Restoring the gain needs twice
C1/C2, which doubles the term again at ``vout`` (288 uV) and brings back the
3 kT/C2 noise that set C2 = 2 pF. The active input common-mode loop would
remove c, but it is a second loop at ``inn`` with its own margin and noise,
and the held lines meet the aim without it.

The OTA now holds three gate lines outside the reset phase: the gate of the
tail (``tail_gate`` from ``isrc``), the gate of the folding sources
(``vbp_held`` from ``vbp``) and the gate of the CMFB tails (``isnk_held`` from
``isnk``). A 1 um switch joins each line to its diode while ``rst`` is high,
and the line holds in its gate capacitance for the rest of the frame. The
diodes' noise and that of holt_bias are then one sample a frame, which both
samples of the double sampling see alike. ``rst`` is high while the sequencer
is reset and for slots 1 to 11 of every frame, so the lines follow the bias as
it starts and are refreshed every 4 us. A line that stops being refreshed
(a frame clock that stops with ``rst`` low) leaks toward the rail of its
switch's well or substrate, which turns its current source off.

The switch of ``isnk_held`` first moved that line by 26 mV when it opened,
because the two CMFB tails have only 20 um^2 of gate. That cut the CMFB tails'
current by about a fifth and moved the output at dC = 0 by 1.65 mV at
typical. A 10 um by 10 um PMOS with its source, drain and body on ``vdd``
(``xhold_cap``) takes the step to 3.8 mV, and the output came back to within
0.26 mV of the unheld design (scratch transients of the offset deck, nine
frames at dC = 0, typical, mismatch sample 1). The steps of the other two
lines are 2.3 mV and -1.7 mV, each under 1.5 % of its current.

The noise and loop benches hold each line to its diode through 100 MOhm for
the operating point, because with ``rst`` low the circuit itself has no DC
path there. In the noise bench these resistors are noiseless (``noisy=0``),
and their corner lies near 1 kHz. The OTA stays at 11469 um^2 and
``signoff run signoff/holt_ota.toml`` ends SIGNOFF PASS, with a phase margin
of 83.1 deg to 85.6 deg at the four corners (commit 33075af).

Noise at 125 C with the extracted OTA, before (clean-clone run at commit
4e40a6d) and after (``signoff sim signoff/holt.toml noise --at temp=125 --at
sen_base=1.6p,2.4p --at sen_pad=0.5p,2p`` at commit 33075af), in uV rms with
the common-mode term in brackets. slow_cold is run at 125 C like the others,
so it repeats slow_hot:

=========  ==================  ========================  ========================  ========================  ========================
Corner     c                   1.6 pF base, 0.5 pF pad   1.6 pF base, 2.0 pF pad   2.4 pF base, 0.5 pF pad   2.4 pF base, 2.0 pF pad
=========  ==================  ========================  ========================  ========================  ========================
typical    +0.27 to -0.20      345.8 (192.7) -> 296.2    294.3 (29.0) -> 293.1     294.4 (22.2) -> 293.6     332.7 (144.4) -> 303.3
                                 (70.3)                    (12.2)                    (9.8)                     (52.8)
slow_hot   +0.32 to -0.11      353.7 (222.0) -> 287.3    290.1 (74.5) -> 281.8     288.6 (65.9) -> 282.1     297.0 (79.4) -> 287.1
                                 (80.0)                    (27.5)                    (24.4)                    (28.9)
fast_cold  +0.21 to -0.31      337.8 (154.6) -> 306.3    309.7 (38.4) -> 307.2     312.3 (50.8) -> 308.1     389.7 (228.7) -> 324.4
                                 (57.0)                    (15.1)                    (19.2)                    (84.2)
=========  ==================  ========================  ========================  ========================  ========================

The common-mode term is now 84 uV at most and the total 324 uV at most,
against the plan's aim of 120 uV and 340 uV. c did not move. What is left of
the term at the fast_cold end (same run, each device's share) is the CMFB:
its diode (25 %), its tails (14 %) and pairs (13 %), the two sense resistors
(21 %), the tail's own noise (8 %) and the hold capacitor ``xhold_cap``
(9 %), whose gate noise a MIM capacitor would not have.

First frames with held lines
   The first frame after power-up holds whatever bias the lines had when
   ``rst`` fell in slot 12, about 2.3 us after the supply ramp, before
   holt_bias has settled. At slow_hot it held ``isrc`` at 0.685 V against
   0.765 V, and the output common mode sat at 2.8 V for that frame. The
   outputs at dC = 0, referred to their final value, in the offset deck run
   for nine frames (scratch copies of the extracted slow_hot run, mismatch
   sample 1, at commit 33075af, with the three switches replaced by 1 ohm for
   the unheld design):

   ==========  =========  ========  ========  ========  ========
   Design      Frame 1    Frame 2   Frame 3   Frame 4   Frame 5
   ==========  =========  ========  ========  ========  ========
   unheld      -330.4 mV  0.485 mV  0.024 mV  0.001 mV  0
   held        30.8 mV    2.799 mV  0.137 mV  0.007 mV  0
   ==========  =========  ========  ========  ========  ========

   The held design is far closer in the first frame and further off in the
   second, and then settles by the same ratio, about 1/20 a frame. Every
   bench drops two warm-up frames, which leaves 0.14 mV at slow_hot in the
   first measured frame, 0.007 % of the output span and 0.07 fF of offset.
   ``sensor_range`` dropped one warm-up frame, whose 2.8 mV would have
   been 0.14 % of the bench sensor's gain, so it now drops two, as the others
   do. The offset bench prints ``warmup_change_mv``, the change of the output
   at dC = 0 from the last warm-up frame to the first measured one.

Common-mode tail after power-up
   The clean-clone CI at commit 66b66a5 gave an offset-trim DNL of
   0.481 step at slow_cold and 0.198 at slow_hot, against 0.030 at typical
   and 0.046 from the model's bit weights at slow_cold. Each of the five
   small weights at slow_cold was low by about 0.28 mV: the trim bench took
   code 0 from frame 2 alone, and that frame was not yet settled, so its error
   went into every weight. The offset bench's ``warmup_change_mv`` in the
   same run was -3.0 mV at slow_hot, -2.3 mV at slow_cold, -0.23 mV at
   typical and +0.006 mV at fast_cold.

   The offset deck run for nine frames at dC = 0 with the lines and the
   common mode saved (scratch copies of the slow_hot and slow_cold runs of
   that CI, mismatch sample 1) gave the output at dC = 0 against its final
   value:

   ==========  ========  ========  ========  ========  ========
   Corner      Frame 0   Frame 1   Frame 2   Frame 3   Frame 4
   ==========  ========  ========  ========  ========  ========
   slow_hot    33.6 mV   3.17 mV   0.158 mV  0.008 mV  0.000 mV
   slow_cold   -8.53 mV  2.54 mV   0.328 mV  0.043 mV  0.006 mV
   ==========  ========  ========  ========  ========  ========

   The three held lines are at their final values from the second reset on
   (within 0.01 mV at slow_hot). What settles slowly is the common mode of
   the integrator's outputs and inputs: in frame 0 the held lines carried the
   bias of 2.3 us after the supply ramp, before holt_bias had settled, and
   the output common mode stood 1.3 V high. That error then decays with a
   time constant of about 1.4 us at slow_hot and 2 us at slow_cold, through
   the reset phases and the frames alike, which is 1/20 and 1/8 a frame. The
   time constant is near that of the sense network (two 1 MOhm resistors and
   2.2 pF), whose node also carries about 50 fF to ground in the extraction;
   no run with that capacitance changed was made, so this is a reading, not
   a proof.

   The trim bench's two bit runs now drop three warm-up frames, so code 0
   comes from frame 3, 0.043 mV from its final value at slow_cold; the
   self-test run keeps two, because its steps are 500 mV. The other benches
   keep two: their first measured frame is 0.16 mV to 0.33 mV off, which is
   0.008 % to 0.016 % of the output span. The datasheet states the frames
   after power-up with these figures.

INL with a membrane sensor
   The same CI run gave an INL of 0.0160 % of span with the membrane sensor
   at typical and 0.0200 % at slow_hot, against 0.0022 % and 0.0030 % in the
   clean-clone run at commit 4e40a6d. ``signoff sim CONFIG membrane --corner
   typical`` on scratch copies of ``signoff/holt.toml``, each with one
   block's layout key taken out, found the cause in the OTA. The OTA runs
   used copies of ``ip/holt_ota.sp`` at commit 5f034dc with the gates of
   the hold switches that are not held tied so that they always conduct; the
   array runs were made on the working tree just before that commit, whose
   changes touched only the trim bench. The first line is the CI run. INL in
   % of span:

   =================================================  ==========
   Channel                                            INL
   =================================================  ==========
   every drawn block extracted                        0.0160
   ``holt_trim`` as its schematic                     0.0160
   ``holt_caps`` as its schematic                     0.0158
   ``holt_gain_network`` as its schematic             0.0158
   ``holt_ota`` as its schematic, three lines held    0.0168
   ``holt_ota`` as its schematic, no line held        0.0020
   only the tail line held                            0.0198
   only ``vbp_held`` held                             0.0055
   only ``isnk_held`` held                            0.0115
   =================================================  ==========

   A held line is not tied to a low-impedance diode during the frame, so
   charge that couples onto it stays until the next reset. We read the cause
   as the membrane sensor, whose C+ + C- grows with the signal, moving the
   input common mode and with it the tail node; the tail line alone gives
   the most. These runs do not show which capacitance couples, and no fix
   was tried. The row asks for at most 0.1 %, so the held lines take a fifth
   of it at slow_hot, for a common-mode noise term 145 uV lower at the worst
   end of the sensor range.

Drawn feedback network
----------------------

``holt_caps`` is drawn by ``layout/holt_caps.py`` (``doc/holt_caps_layout.png``).
All 33 units of 0.55 pF and the half unit of Cn sit in one array of MIM units,
seven columns by five rows, inside a ring of 28 dummy units. The two 1 MOhm
sense resistors stand right of the ring, and the routes to the outputs, the
sense node and vss run under the array to tracks along its lower edge.

Floor plan
~~~~~~~~~~

Rows r4 to r0 from the top, columns c0 to c6 from the left:

=====  ==============================================  ===========================
Row    Units                                           Plates (top / bottom)
=====  ==============================================  ===========================
r4     Cfb in every column                             inp / outn
r3     Cn, Cfb in c1 to c5, Cn                         inp / outn, inn / vss
r2     Cn, Cn, Ck to outn in c2 to c4, half Cn, Cn     inn / outn, inn / vss
r1     Ck to outp in c0, c3 and c6, sense units        inn / outp, sense / outp or outn
r0     balance units in c0 to c5, one dummy            outp / vss
=====  ==============================================  ===========================

- We keep every plate on ``outp`` or ``sense`` two rows away from Cfb. A Cfb
  unit borders only Cfb, units with their top plate on ``inn`` and dummies,
  so the extraction holds no capacitance from ``inp`` to ``outp``.
- Cfb, both groups of Ck and the sense units are centred on the middle
  column. The two Cn units at the ends of r3 take the two slots that twelve
  Cfb units leave in two rows of seven, and the sense units sit in r1 as
  Csp Csn . Csn Csp about the middle Ck unit. The groups' centres differ in y,
  because Cfb must keep its distance from ``outp``.
- Top plates join on TopMetal1 and bottom plates on Metal5, with a 4 um strap
  across each 6 um gap between two units that share a net. A balance unit
  lands its top plate on a Metal5 tab of the unit above it, whose bottom
  plate is on ``outp``. Every dummy ties its top plate to its own bottom
  plate, the ring's on the outer side.
- ``inp`` leaves upward between two ring units and ``inn`` leaves to the left
  between two others, both on TopMetal1, with the ring's straps cut where they
  pass. No route of ``outp``, ``outn`` or ``sense`` runs beside them. Those
  three and ``vss`` go down on Metal3 from the lower rows to Metal4 tracks
  under the ring, which run right to the resistors.
- Each resistor is two straight rhigh segments of 170 um, each given its
  PCell's own length, in the order dummy A B B A dummy (A from ``outp``,
  B from ``outn``). They are joined in series at the top, B on Metal1 and
  A on Metal2 over B's heads, and LVS merges each pair into the schematic's
  340 um resistor. A ptap1 beside the right dummy segment ties the substrate
  to ``vss``.
- The script compares every unit's nets and size with the schematic, and
  stops when the plates of one net fall into separate pieces.

The schematic keeps its ports and devices. It lost only its wire loads.

Area and wiring
~~~~~~~~~~~~~~~

The cell is 244.2 um by 190.0 um. ``signoff run signoff/holt_caps.toml -j 2``
at commit 7ad7144 gives:

=======================  ===========
Figure                   Value
=======================  ===========
holt_caps.area_um2       46,395
holt_caps.wiring_fF      454.2
=======================  ===========

140 fF of the wiring sits on six floating nets that Magic extracts for the
bodies of the rhigh segments (19 fF to 27 fF each to vss). They connect to
nothing, and the rhigh model carries its own body capacitance. The rest is
listed below, against the wire loads that the schematic had estimated (from
``build/signoff/holt_caps/netlists/holt_caps.spice`` of that run).

=========  ======================================================  ==========
Net        Extracted                                               Estimated
=========  ======================================================  ==========
inp        25.1 fF to vss, 33.7 fF to outn, 3.8 fF to inn          25 fF
inn        38.8 fF to vss, 8.0 fF to outn, 6.5 fF to outp,         25 fF
           3.3 fF to sense
outp       60.4 fF to vss, 9.5 fF to sense, 4.5 fF to outn         30 fF
outn       90.6 fF to vss, 4.8 fF to sense                         50 fF
sense      25.3 fF to vss                                          15 fF
=========  ======================================================  ==========

The 33.7 fF from ``inp`` to ``outn`` is in parallel with Cfb. It adds 0.5 %
to Cfb, and the channel gain falls by about as much (below). Against the
estimated wire loads, the extraction moves c by +0.004 to +0.009 (next
table).

Common-mode coefficient and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Noise bench of the network's own configuration at 125 C, with every other
block as its schematic. Three netlists of ``holt_caps`` were run:

- Estimated: the schematic with its wire loads (``signoff sim
  signoff/holt_caps.toml noise --corner CORNER --schematic --at temp=125 --at
  sen_base=1.6p,2.4p --at sen_pad=0.5p,2p -j 2``, working tree of branch
  draw_caps after commit 9a9363b, holding the configuration as committed in
  cfd852d without its fault and the schematic as at 9a9363b).
- Schematic: the same command at commit 3ff27bd, whose schematic has no wire
  loads.
- Extracted: the same command without ``--schematic`` at commit 3ff27bd. The
  ``noise_uv`` figures equal those of ``signoff run signoff/holt_caps.toml``
  at commit 7ad7144.

slow_cold gives the figures of slow_hot, because the row holds 125 C at
every corner.

=========  =====  =====  =================================  ======================================
Corner     Base   Pad    c_cm (estim. / schem. / extr.)     noise_uv (estim. / schem. / extr.)
=========  =====  =====  =================================  ======================================
typical    1.6p   0.5p   0.2684 / 0.2656 / 0.2729           348.25 / 346.73 / 349.62
typical    1.6p   2p     0.0385 / 0.0348 / 0.0443           297.38 / 297.07 / 297.53
typical    2.4p   0.5p   0.0232 / 0.0195 / 0.0290           297.51 / 297.29 / 297.57
typical    2.4p   2p     -0.2062 / -0.2108 / -0.1992        336.02 / 337.09 / 334.63
slow_hot   1.6p   0.5p   0.3188 / 0.3162 / 0.3225           356.04 / 354.35 / 357.23
slow_hot   1.6p   2p     0.1092 / 0.1058 / 0.1138           292.89 / 292.16 / 293.36
slow_hot   2.4p   0.5p   0.0953 / 0.0918 / 0.0999           291.42 / 290.76 / 291.83
slow_hot   2.4p   2p     -0.1139 / -0.1182 / -0.1084        300.10 / 300.68 / 299.40
slow_cold  1.6p   0.5p   0.3188 / 0.3162 / 0.3225           356.04 / 354.35 / 357.23
slow_cold  1.6p   2p     0.1092 / 0.1058 / 0.1138           292.89 / 292.16 / 293.36
slow_cold  2.4p   0.5p   0.0953 / 0.0918 / 0.0999           291.42 / 290.76 / 291.83
slow_cold  2.4p   2p     -0.1139 / -0.1182 / -0.1084        300.10 / 300.68 / 299.40
fast_cold  1.6p   0.5p   0.2069 / 0.2039 / 0.2127           340.52 / 339.22 / 341.96
fast_cold  1.6p   2p     -0.0474 / -0.0514 / -0.0401        313.09 / 313.34 / 312.55
fast_cold  2.4p   0.5p   -0.0643 / -0.0684 / -0.0569        315.71 / 316.05 / 315.05
fast_cold  2.4p   2p     -0.3181 / -0.3232 / -0.3092        393.43 / 395.04 / 391.02
=========  =====  =====  =================================  ======================================

Row ``noise_sensor_range_drawn`` asks for at most 400 uV rms. It is met at
every corner and combination, with 391.02 uV at fast_cold with a 2.4 pF base
and 2.0 pF on ``sen`` as the worst case, 2.2 % under the limit. The drawn
wiring moves c by +0.006 to +0.014 against the bare schematic, which helps at
fast_cold, where c is most negative, and costs at most 2.9 uV at slow_hot
with a 1.6 pF base and 0.5 pF, where there is 43 uV of margin. The common-mode
term was still 225 uV at the worst end in these runs, because this network
leaves the spread of c where the schematic had it and the OTA's bias lines
were not held yet. With the held lines (Held bias lines of the OTA) the same
configuration gives 326.8 uV at most, with a common-mode term of 82.7 uV at
most, at fast_cold with a 2.4 pF base and 2.0 pF on ``sen`` and c = -0.304
(``signoff run signoff/holt_caps.toml -j 3`` at commit dc3d34a, 2 min 7 s).

Channel with the drawn network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/holt.toml`` gives ``holt_caps`` its layout, so every channel bench
now simulates its extraction together with the extracted OTA, amplifier and
bias generator. Before: commit cfd852d, where ``holt_caps`` is still its
schematic without wire loads. After: commit 3ff27bd.

``signoff sim signoff/holt.toml channel --corner typical``:

====================  ==========  ==========  ===========
Figure                Before      After       Row
====================  ==========  ==========  ===========
gain_mv_ff            1.9913      1.9820      1.94 to 2.06
inl_pct               0.00228     0.00278     at most 0.1
function_error_pct    0.301       0.534       at most 3
settle_us             0.809       0.812       at most 1.5
power_mw              2.149       2.149       at most 2.6
====================  ==========  ==========  ===========

The gain falls by 0.47 %, close to the 0.5 % that the coupling from ``inp``
to ``outn`` adds to Cfb, and the function error follows the gain.

``signoff sim signoff/holt.toml noise --corner CORNER --at temp=125 --at
sen_base=1.6p,2.4p --at sen_pad=0.5p,2p -j 2``, each cell before / after:

=========  =====  =====  =================  =====================
Corner     Base   Pad    c_cm               noise_uv
=========  =====  =====  =================  =====================
typical    1.6p   0.5p   0.2666 / 0.2740    344.23 / 347.13
typical    1.6p   2p     0.0364 / 0.0458    294.01 / 294.48
typical    2.4p   0.5p   0.0211 / 0.0306    294.19 / 294.48
typical    2.4p   2p     -0.2087 / -0.1971  333.76 / 331.30
fast_cold  1.6p   0.5p   0.2052 / 0.2140    336.48 / 339.24
fast_cold  1.6p   2p     -0.0495 / -0.0382  309.95 / 309.18
fast_cold  2.4p   0.5p   -0.0664 / -0.0550  312.63 / 311.65
fast_cold  2.4p   2p     -0.3206 / -0.3066  391.35 / 387.35
slow_hot   1.6p   0.5p   0.3171 / 0.3234    352.01 / 354.91
slow_hot   1.6p   2p     0.1071 / 0.1151    289.34 / 290.55
slow_hot   2.4p   0.5p   0.0931 / 0.1013    287.89 / 288.98
slow_hot   2.4p   2p     -0.1165 / -0.1066  297.55 / 296.27
=========  =====  =====  =================  =====================

With every drawn block extracted the worst case is 387.35 uV at fast_cold,
and rows ``noise`` and ``noise_sensor_range`` are met at the three corners
that were run. slow_cold, the offset bench and the rest of the channel
benches were not run with the drawn network here.

Planted fault
~~~~~~~~~~~~~

``tests/faults/cfb_plate_on_outp.patch`` puts the bottom plate of the Cfb unit
in r3, c3 on ``outp``. The script's own checks would stop a wrong entry in its
table of unit kinds or a unit out of place, so the fault is a drawn route
instead: the unit's Metal5 straps to its ``outn`` neighbours are left out and
the ``outp`` drop rises on Metal3 to a via stack on its bottom plate. The
build passes, and LVS counts eight kinds of MIM connection in the layout
against seven in the schematic, the extra one with its top plate on ``inp``
and its bottom plate on ``outp`` (``signoff run signoff/holt_caps.toml`` at
commit 7ad7144, check ``faults``).

Failures and fixes of the drawn network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slot centre off the grid
   The first GDS failed DRC on 13 rules, most of them off-grid shapes on
   Metal5, TopMetal1, TopVia1 and the via layers, and TV1.a on every TopVia1.
   The straps and ties were placed about the middle of a 19.095 um unit,
   9.5475 um from its corner, which is off the 5 nm grid. The slot centre is
   now 9.55 um, and every via lands on the grid.

Inner pads of the via stacks
   The kit's ``via_stack`` draws 0.29 um by 0.2 um pads on the metals between
   its ends, under the minimum area of 0.144 um^2 (M2.d, M3.d, M4.d). The
   script adds a 0.5 um square on each inner metal below Metal5.

Port labels without metal
   The labels of ``inp`` and ``inn`` sat on the Metal3 of a via stack that
   is smaller than the label (Pin.f_M3). A 1 um square of Metal3 is now drawn
   under each.

Layout of the trim array
------------------------

``holt_trim`` is drawn by ``layout/holt_trim.py`` (``doc/holt_trim_layout.png``).
The 63 trim units and the dummy site D stand at a 4.5 um pitch in the 8 x 8
common-centroid map of the schematic, row 0 at the top. A ring of 36 dummy
units surrounds the map, and the self-test capacitor stands to the right of
the ring. The sixteen select switches are one row below the array, with the
bottom-plate buses between the two.

- Top plates are joined on TopMetal1 by one strip along each row and a spine
  on each side, all inside the ring. The strip of row 4 is broken around D.
  TM1.a asks for 1.64 um of TopMetal1, more than the 1.58 um unit, so every
  strip edge lies over the unit's own bottom plate. That costs about 0.25 fF a
  unit, the same for every unit (see below).
- Bottom plates drop through Via4 in the plate's overhang onto Metal4 tracks,
  one a net under each column. The tracks stay under the plates and cross the
  row gaps under a vss grid of Metal5, so no bottom-plate route runs beside or
  under a strip or spine. Below the ring they land on Metal3 buses, one a net.
- The vss grid fills every gap between plates, 0.26 um from each plate, and
  joins the ring. It takes the fringe of each row strip that would reach the
  next row's plates, so a unit at the edge of the map couples to ``inp`` as an
  inner one does. It also ties D to vss.
- Every dummy has its top plate tied to its bottom plate and both on vss: the
  ring through a TopMetal1 band and its Metal5 band, D through a TopVia1 cut
  onto its own plate. LVS drops them as shorted devices.
- ``inp`` leaves the right spine through a stack to Metal4, passes under the
  top row of dummies and feeds the self-test capacitor's top plate from above.
  The ``inp`` pin is on that Metal4 track. Nothing else runs on that side of
  the cell, so no bottom-plate, bus or gate line comes near ``inp``.
- The switches stand in the order of the schematic, drains up to the buses on
  Metal2, sources down to the ``refp``, ``refn`` and ``vss`` rails on Metal3,
  and gates down to their pins along the bottom edge. A ptap1 strip under the
  rails is the substrate tie.

The cell is 72.1 um by 74.1 um, ``holt_trim.area_um2`` = 5344.5, with
``holt_trim.wiring_fF`` = 427.5 (``signoff run signoff/holt_trim.toml -j 2`` at
commit ebb1c5f). The schematic had estimated 53 fF. ``inp`` carries 65.0 fF:
47.8 fF to vss, mostly from the strips over the grid, 15.7 fF to the six
bottom plates and 1.5 fF to ``bst``. The extraction has no coupling from
``refp``, ``refn`` or any gate line to ``inp``. The bottom plates carry most
of the rest, to the grid (``b5`` 169 fF, ``b4`` 141 fF), which the switches
drive and which moves no charge onto ``inp``.

The coupling of each bottom plate to ``inp`` is 0.263 fF a unit for ``b0``,
0.254 for ``b1``, 0.249 for ``b2``, 0.248 for ``b3``, 0.254 for ``b4`` and 0.246
for ``b5`` (same run). ``b0`` is highest, most likely because its track
crosses five row gaps for its one unit.

The ``trim_weights`` bench holds ``inp`` at 1.5 V with an ideal integrator and
reads the charge of each bit and of the self-test capacitor in one excitation
step, with ``refp`` and ``refn`` driven by ``holt_switches`` from 1.65 V and
the selects at vdd. Weights are in fF of 1.65 V. Each cell gives the schematic
without wire loads (``signoff sim signoff/holt_trim.toml trim_weights --corner
CORNER --schematic``), then the extracted array (``signoff run
signoff/holt_trim.toml -j 2``), both at commit ebb1c5f.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Mean step (fF)
     - 3.997 / 4.246
     - 4.374 / 4.622
     - 4.371 / 4.620
     - 3.622 / 3.871
   * - DNL (step), row ``trim_dnl_drawn``, 0.5
     - 0.0001 / 0.044
     - 0.0000 / 0.041
     - 0.0001 / 0.041
     - 0.0001 / 0.049
   * - Bit 5 (fF)
     - -127.92 / -135.79
     - -139.95 / -147.82
     - -139.87 / -147.74
     - -115.91 / -123.78
   * - Bits 0 to 4 together (fF)
     - 123.92 / 131.73
     - 135.57 / 143.39
     - 135.49 / 143.31
     - 112.29 / 120.10
   * - Self-test (fF)
     - 500.05 / 501.59
     - 549.96 / 551.51
     - 549.63 / 551.18
     - 450.23 / 451.77

The step follows the MIM corner here because the bench reads charge, not a
ratio. The extracted step is 6.2 % above the schematic's at typical and 6.9 %
at fast_cold, all of it the strip coupling of 0.25 fF a unit. The worst step
is the major carry in every case.

With mismatch, ``signoff sim signoff/holt_trim.toml trim_weights --corner
typical --samples 10 --out build/trim_mc`` at commit ebb1c5f gave a DNL of
0.031 to 0.087 step over the ten samples (mean 0.062, sigma 0.019) against
0.044 without mismatch. The kit's MIM does draw mismatch in that run: bit 0
spread by 0.030 fF (sigma, 0.7 % of the unit) and bit 5 by 0.139 fF.

Channel with the trim array extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/holt.toml`` now lists ``holt_trim`` as a cell with its layout, so
every channel bench simulates it extracted. The trim bench before is that of
the clean-clone run at commit 50530cb in the README, with the schematic and its
wire loads. After is ``signoff sim signoff/holt.toml trim --corner CORNER``
at commit ebb1c5f, with the OTA, amplifier, bias generator and trim array
extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical, before
     - typical, after
     - fast_cold, before
     - fast_cold, after
   * - Offset-trim step (mV)
     - 3.6 to 4.4
     - 3.980
     - 4.227
     - 4.005
     - 4.281
   * - Offset-trim DNL (step)
     - 0.5
     - 0.008
     - 0.038
     - 0.000
     - 0.048
   * - Self-test step error (%)
     - 3
     - 0.43
     - 0.12
     - 0.44
     - 0.10

The step at ``vout`` rose by 6.2 % at typical and 6.9 % at fast_cold, as the
bench of the array alone predicted, and stays within the row at both corners,
2.7 % under 4.4 mV at fast_cold. The DNL stays a tenth of its row. The other
two corners were not run on the channel. The array alone moves the step there
by 5.7 %, so the channel's step would be about 4.18 mV (slow_hot) and 4.19 mV
(slow_cold).

The 55 fF that the extraction adds on ``inp`` leaves the channel as it was.
``signoff sim signoff/holt.toml channel --corner typical`` at commit ebb1c5f
gives 1.9913 mV/fF, an INL of 0.0016 % of span, a function error of 0.302 %,
0.809 us of settling and 2.149 mW, against 1.9913 mV/fF, 0.0020 %, 0.301 %,
0.809 us and 2.149 mW in the README's run at commit 50530cb.

Failures and fixes of the trim array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Charge read from a source current
   The first ``trim_weights`` deck held ``inp`` with a voltage source and
   integrated its current between two instants of each slot. On the
   schematic at typical it read bit 0 as 3.905 fF against 3.997 fF and a DNL
   of 0.27 step against 0.0001, because the current of an edge lasts a few
   time steps and a trapezoid over them loses a few percent. The deck now
   holds ``inp`` with an ideal integrator and reads the charge as the change
   of its output on 1 pF (working tree of branch draw_trim after commit
   9a9363b, scratch runs).

First DRC of the array
   Seven rules failed on the first cut: M4.d on the Metal4 pad of the stacks
   that tie the ring to the vss bus, TM1.b in two places, and five off-grid
   rules at the self-test feed, which sat at half of 18.205 um. One TM1.b came from the
   kit's via stack at D, which pads TopMetal1 to 1.64 um about the cut and so
   came within 1.46 um of the next row's strip. That cut is now drawn with its
   own enclosures. The other was a top bar 0.58 um above the row-0 strip
   (``signoff run signoff/holt_trim.toml --only drc,lvs`` on the working tree
   after commit 9a9363b). LVS matched from the first cut.

Uneven coupling of the outer units
   The first extraction, with a TopMetal1 bar over the top half of row 0 and
   the spines 0.01 um beside the plates of the outer columns, gave 0.34 fF to
   0.40 fF a unit from the bottom plates to ``inp`` and a DNL of 0.139 to 0.165
   step over the four corners (worst at fast_cold). Bit 4, with 8 of its 16 units in the outer
   columns, had the most. Taking the bar away and setting the spines 2 um off
   the plates left a worst DNL of 0.143. What remained was mostly the fringe of each strip
   onto the next row's plates, which the outer rows lack on one side. A vss
   grid of Metal5 0.6 um wide between the plates brought the DNL to 0.083, and
   a grid 1.2 um wide, 0.26 um from the plates, to 0.049 (all ``signoff run
   signoff/holt_trim.toml -j 2`` on the working tree after commit 9a9363b).

Trim step after extraction
   The strip coupling added about 0.25 fF to every 4.00 fF unit of 1.58 um,
   and the step at ``vout`` rose by 6.2 % at typical and 6.9 % at fast_cold
   (tables above, commit ebb1c5f), 2.7 % under 4.4 mV there. The unit is now
   1.53 um square, 3.756 fF by the kit's terms and 4.00 fF with the strip.
   The array alone gives a mean step of 4.004 fF at typical, 4.354 fF and
   4.356 fF at slow_hot and slow_cold and 3.652 fF at fast_cold, with a DNL
   of 0.050, 0.045, 0.046 and 0.054 step (``signoff run
   signoff/holt_trim.toml -j 2``), and the channel's trim bench at typical
   gives a step of 3.986 mV, a DNL of 0.034 step and a self-test error of
   0.13 % (``signoff sim signoff/holt.toml trim --corner typical``), both at
   commit fccd5eb. The cell is then 5339 um^2 with 414.0 fF of wiring.

Ideal drives in the array's bench
   Until commit f627e5c the ``trim_weights`` deck drove the selects and the
   plate phases of ``holt_switches`` straight from ideal sources at vdd and
   held ``vcm`` with an ideal source, where the channel drives them through
   ``holt_static_shifter``, a kit buffer and ``holt_shifter`` and brings
   ``vcm`` through 1 kOhm of rppd. The deck now does as the channel does,
   from 2 ns edges at vddd behind 500 ohm. The figures barely moved, because
   the charge is read 190 ns after the excitation edge, when every drive has
   settled: the DNL went from 0.04954, 0.04556, 0.04550 and 0.05416 step to
   0.04954, 0.04549, 0.04544 and 0.05422 step at typical, slow_hot,
   slow_cold and fast_cold (the clean-clone CI at commit f627e5c, then
   ``signoff sim signoff/holt_trim.toml trim_weights --corner CORNER`` on
   the working tree after it). The mismatch run above used the earlier
   deck.

Layout of the gain-stage network
--------------------------------

``holt_gain_network`` is drawn by ``layout/holt_gain_network.py``
(``doc/holt_gain_network_layout.png``). The n side lies left of the centre
line and the p side is its mirror image, so both halves carry the same
geometry and the same wiring. The capacitor array fills the top of the cell
and the switches sit in two device rows below it.

- Each side has twelve units of 0.5 pF (18.2 um square, 5 um apart) in a
  block of four columns by three rows. Seen from the centre out, the rows
  read ABAA, BATB and AABA from the bottom, where A is a unit of C1, T the
  unit of trim bit 4 and B a unit of C2. The block is point-symmetric, so C1
  with its bit 4 unit and C2 share one centroid in the middle of it.
- A ring of dummies of the same size surrounds the two blocks, a row below,
  a row above and a column at each outer edge (13 a side). The two blocks
  meet at the centre line 5 um apart, so the inner columns see neighbours at
  the same pitch as every other unit.
- The 15 trim units of bits 0 to 3 (4.51 um square) stand in one row a side
  above the array, in the bit order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 from the
  centre out. Every bit is centred on the middle unit. A dummy closes each
  end of the row and a row of 17 dummies lies above it.
- Top plates are on ``vn`` and ``vp``. TopMetal1 straps 6 um wide join
  neighbouring plates of a side. A 2 um strap climbs to the trim row through
  the gap between columns 1 and 2, and another leaves the array through the
  gap between columns 3 and 4 and comes down on TopMetal1 to the ``vn`` or
  ``vp`` track.
- Bottom plates are on the driven nodes. Each unit drops to a Metal4 line
  under its own column, and the lines end on three plate tracks (``outn``,
  ``fa``, ``b4n`` and their mirrors) under the array. The trim units' lines
  run up under the dummies to four tracks above them. The plate nets reach
  the switch rows on Metal4 trunks outside the rows.
- Every dummy has both plates on vss. A TopVia1 must not sit on the MIM, so
  each dummy's top plate reaches out through a short TopMetal1 tab to a
  TopVia1 on its own Metal5. No tab enters the two gaps that carry the
  ``vn`` and ``vp`` straps. The dummy Metal5 is joined into one ring and
  tied to the vss track on a Metal4 trunk at each side.
- The NMOS row has its gate bars at the bottom and the PMOS row at the top,
  so the sources and drains of both rows meet in the channel between them,
  and the phase and select lines run in the channels below and above. No
  gate line enters that middle channel. The ``vn`` and ``vp`` tracks lie in
  it between ``vcm`` and ``vdd``, and the inverted selects join their NMOS
  and PMOS gates on five Metal4 trunks at the centre line.
- The trim selects sit near the centre and the autozero and feedback
  switches at the outer end of the rows, close to where ``vn`` and ``vp``
  come down.

The cell is 245.6 um by 188.7 um (``holt_gain_network.area_um2`` = 46,345
um^2) and holds 1121.8 fF of wiring (``holt_gain_network.wiring_fF``), both
from ``signoff run signoff/holt_gain_network.toml -j 2`` at commit 1440d6b.
The extraction (``signoff extract signoff/holt_gain_network.toml
holt_gain_network`` on the working tree before commit 850c0a2, with the same
geometry) gives:

==========================  ==========  ==========
Capacitance                 n side      p side
==========================  ==========  ==========
vn / vp, in all             94.4 fF     94.6 fF
to its own out node         15.9 fF     15.9 fF
to its own feedback plate   9.97 fF     9.98 fF
to vss                      49.8 fF     49.7 fF
to az                       0.07 fF     0.07 fF
to az_b                     0.23 fF     0.23 fF
to amp, amp_b, selects      none        none
==========================  ==========  ==========

The schematic had estimated 28 fF on each input. Most of the rest is the
fringe of the top plates onto the bottom plates and the dummy ring, which
the extraction adds to C1 and C2 alike. The autozero switch puts ``vn`` on
``vout`` and ``vp`` on ``vcm``, so ``vn`` has 4.19 fF to ``vout`` and
0.81 fF to ``vcm`` where ``vp`` has 5.19 fF to ``vcm``. The outputs carry
135.4 fF each, the feedback plates 105.5 fF (``fa``) and 104.4 fF
(``fb``). The trim plate tracks run side by side for about 120 um, so
``b0n`` has 21.1 fF to ``b1n`` and 24.1 fF to vss. A select follows its
integrator output, so this loads the integrator but does not move the
charge on ``vn``.

Figures before and after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

"Before" is the schematic of the network with its wire loads, with the
OTA, the amplifier and the bias generator extracted as on main (``signoff
sim signoff/holt.toml BENCH --corner CORNER`` at commit 9a9363b). "After" is
the same command with the merged extraction of the network (at commit
1440d6b). The extraction with a device a finger (commit 850c0a2) gave the
same figures, except 0.0022 % of INL and 0.030 mV of stage offset.

Loop margin of ``amp_loop``:

=========  ===========  ===========  ===========  ===========  ===========  ===========
Corner     Margin,      Margin,      Code 31,     Code 31,     Crossing,    Crossing,
           before       after        before       after        before       after
=========  ===========  ===========  ===========  ===========  ===========  ===========
typical    98.68 deg    98.51 deg    101.36 deg   101.17 deg   8.424 MHz    8.417 MHz
slow_hot   89.44 deg    89.31 deg    91.75 deg    91.63 deg    5.100 MHz    5.094 MHz
slow_cold  104.82 deg   104.64 deg   108.42 deg   108.15 deg   9.143 MHz    9.139 MHz
fast_cold  102.98 deg   102.78 deg   105.80 deg   105.52 deg   12.806 MHz   12.798 MHz
=========  ===========  ===========  ===========  ===========  ===========  ===========

The margin at code 0 equals the margin above at every corner. The row asks
for 50 deg, and the drawn network costs under 0.3 deg.

Benches at typical:

=============================================  ==============  ==============
Figure                                         Before          After
=============================================  ==============  ==============
channel gain                                   1.9913 mV/fF    1.9866 mV/fF
channel INL                                    0.0020 %        0.0021 %
channel function error                         0.301 % span    0.400 % span
channel settling                               0.809 us        0.811 us
channel power                                  2.149 mW        2.149 mW
gain_stage gain                                1.9989 V/V      1.9941 V/V
gain_stage offset                              0.559 mV        -0.004 mV
gain_stage settling                            0.684 us        0.686 us
gain_trim error after trim                     0.343 %         0.113 %
gain_trim code                                 17              17
gain_trim gain at code 17                      2.0069 mV/fF    2.0023 mV/fF
gain_trim error untrimmed                      0.435 %         0.672 %
gain_trim step                                 0.781 %         0.782 %
noise at 125 C                                 296.4 uV        292.5 uV
noise_sensor_range at 125 C, worst of four     345.8 uV        341.7 uV
=============================================  ==============  ==============

The noise bench reads C1 = 4.494 pF and C2 = 2.015 pF from the extracted
netlist (4.468 pF and 2.000 pF from the schematic). The fringe adds 0.6 %
to C1 and 0.8 % to C2, so the gain falls by 0.24 % and code 17 stays the
best code. Row ``gain_network_drawn`` (channel gain at typical, 1.94 to
2.06 mV/fF) reads 1.98708 mV/fF in ``signoff run
signoff/holt_gain_network.toml -j 2``, where the other leaves are
schematics with their wire loads.

Three more benches were run with the merged extraction at commit 1440d6b
(``signoff sim signoff/holt.toml BENCH --corner CORNER``), against the
README's figures of the clean-clone run at commit 50530cb:

- ``offset`` at typical: the row reads -0.670 fF and -0.591 fF, against
  -0.87 fF to -0.80 fF (row -10 fF to 10 fF).
- ``model`` at typical: the model's gain is 0.0017 % from the transistors
  (0.0019 %), the model's INL 0.0021 % of span (0.0021 %), the dynamic range
  68.4 dB (68.3 dB) and the self-test step error 0.67 % (0.43 %, because the
  gain fell by 0.24 %). The gain at code 0 and code 31 is -12.51 % and
  +11.84 % from code 16 (-12.50 % and +11.72 %). The trim units have more
  edge for their area than a 0.5 pF unit, which fits the wider span.
- ``gain_trim`` at slow_hot picks code 30 and ends 0.188 % from
  2.00 mV/fF (code 30, 0.315 %), and at slow_cold code 29 with 0.237 %
  (code 29, 0.106 %). Code 31 is still left in hand at slow_hot.

Time of the channel bench
~~~~~~~~~~~~~~~~~~~~~~~~~

We timed ``signoff sim signoff/holt.toml channel --corner typical`` with
the network as a schematic with wire loads (an export of commit 9a9363b with
the same built blocks) and extracted (this branch). The machine is shared,
and the same bench took 124 s to 163 s on one tree, so each pair ran side
by side and saw the same load.

=====  ============  ==========================  ===========================
Pair   Before        Extracted, a device         Extracted and merged
                     a finger (850c0a2)          (1440d6b)
=====  ============  ==========================  ===========================
1      163.0 s       179.2 s
2      145.6 s       170.1 s
3      150.4 s                                   148.8 s
4      158.7 s                                   176.0 s
=====  ============  ==========================  ===========================

Magic's netlist made the bench 13 % slower on average, and the merged one
5 %. The merge folds the three fingers of each of the six PMOS switches with
``ng=3`` (54 fingers into 42 devices), so ``holt_gain_network`` is in
``MERGED`` and its ``[[cell]]`` entry in ``signoff/holt.toml`` names
``build/extracted/holt_gain_network.merged.spice``. The 64 dummy units stay
in the netlist as capacitors from vss to vss, each with the internal node of
the kit's ``cap_cmim``. A whole CI run was not made, so its time with the
drawn network is not known.

Failures and fixes of the network layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Wire loads left in the schematic
   The first LVS refused the schematic because it held the ``cparasitic``
   lines of its wire loads, which no layout can draw (``signoff run
   signoff/holt_gain_network.toml --only drc,lvs -j 2`` on the working tree
   of branch draw_gnet after commit 9a9363b). The WIRING section was removed,
   because the extraction now carries the wiring.

Metal4 area at the input stacks
   The first DRC found two M4.d errors (Metal4 area under 0.144 um^2) at the
   via stacks where the TopMetal1 straps of ``vn`` and ``vp`` land on their
   Metal3 tracks (same run). The stack's own Metal4 is smaller than the rule,
   so a 0.8 um Metal4 pad was added under each. DRC and LVS were then clean.

Channel with the held lines and the three arrays drawn
------------------------------------------------------

The channel's figures before and after the held bias lines of the OTA and the
three drawn arrays, each cell as before / after. Before is the clean-clone CI
at commit 4e40a6d (the OTA without held lines, the arrays as schematics with
wire loads), after the clean-clone CI at commit 5f034dc (every array
extracted). The two changes came together here; the notes above separate
them where a run did.

========================================================  ===============================  =============================  =============================  ===============================
Figure                                                    typical                          slow_hot                       slow_cold                      fast_cold
========================================================  ===============================  =============================  =============================  ===============================
Gain (mV/fF)                                              1.9913 / 1.9772                  1.8088 / 1.7969                1.8140 / 1.8019                2.2115 / 2.1943
Function error (% of span)                                0.301 / 0.618                    4.834 / 5.109                  4.704 / 4.954                  5.424 / 4.981
INL (% of span)                                           0.0020 / 0.0010                  0.0017 / 0.0041                0.0027 / 0.0087                0.0029 / 0.0034
Offset, 3 sigma of 10 samples (fF)                        -0.87 to -0.80 / -0.56 to -0.40  -0.60 to -0.54 / 0.32 to 0.51  -0.60 to -0.54 / 0.05 to 0.27  -1.30 to -1.20 / -1.22 to -1.08
Output noise at 125 C, estimate (uV rms)                  296.4 / 289.0                    295.1 / 278.6                  295.1 / 278.6                  307.1 / 301.8
Settling to 0.05 % (us)                                   0.809 / 0.814                    1.049 / 1.059                  0.852 / 0.857                  0.654 / 0.659
Power at 3.3 V and 27 C (mW)                              2.149 / 2.146
Integrator OTA phase margin (deg)                         84.7 / 84.6                      83.2 / 83.1                    83.2 / 83.1                    85.6 / 85.5
Common-mode loop phase margin (deg)                       82.2 / 89.3                      82.6 / 89.4                    82.9 / 89.8                    81.6 / 88.8
Gain-stage amplifier phase margin (deg)                   98.7 / 98.5                      89.4 / 89.3                    104.8 / 104.6                  103.0 / 102.8
Bias start-up after a 1 us ramp (us)                      1.93 / 1.93                      2.80 / 2.81                    2.20 / 2.20                    1.39 / 1.41
Bias reference loop phase margin (deg)                    65.0 / 65.0                      68.8 / 68.8                    66.3 / 66.3                    61.2 / 61.2
Gain at gain code 16 (mV/fF)                              1.9913 / 1.9772                  1.8088 / 1.7970                1.8140 / 1.8020                2.2115 / 2.1943
Gain code picked by the trim search                       17 / 17                          30 / 30                        29 / 30                        4 / 5
Gain at the picked code (mV/fF)                           2.0069 / 1.9928                  2.0063 / 1.9950                1.9979 / 2.0006                2.0044 / 2.0066
Trimmed gain from 2.00 mV/fF (%)                          0.343 / 0.359                    0.315 / 0.250                  0.106 / 0.030                  0.218 / 0.329
Noise at 125 C, worst of four sensors, estimate (uV rms)  345.8 / 299.4                    353.7 / 283.7                  353.7 / 283.7                  389.7 / 319.9
INL with a membrane sensor (% of span)                    0.0022 / 0.0160                  0.0030 / 0.0200                0.0017 / 0.0079                0.0051 / 0.0106
Gain change over the sensor range (%)                     0.052 / 0.044                    0.070 / 0.050                  0.035 / 0.032                  0.060 / 0.051
Offset-trim step (mV)                                     3.980 / 3.958                    3.954 / 3.914                  3.962 / 3.921                  4.005 / 4.007
Offset-trim DNL (step)                                    0.008 / 0.045                    0.035 / 0.029                  0.059 / 0.047                  0.000 / 0.050
Self-test step error (%)                                  0.43 / 0.84                      0.53 / 0.93                    0.30 / 0.72                    0.44 / 0.88
Drawn OTA phase margin (deg)                              84.7 / 84.7                      83.2 / 83.3                    83.1 / 83.2                    85.6 / 85.6
Drawn amplifier phase margin (deg)                        98.9 / 99.0                      89.6 / 89.7                    105.1 / 105.1                  103.3 / 103.3
========================================================  ===============================  =============================  =============================  ===============================

- The gain fell by 0.7 % to 0.9 %: about 0.5 % from the 34 fF that
  ``holt_caps`` puts from ``inp`` to ``outn`` across Cfb (Drawn feedback
  network), the rest from the extracted gain-stage network. The trim search
  takes it out: the trimmed gain is within 0.36 % of 2.00 mV/fF at every
  corner, and the function error follows the untrimmed gain.
- The trim step and the self-test step follow the same ratio, so the
  self-test error rose by about 0.4 % to 0.84 % at typical, and the trim DNL
  is now that of the drawn array, about 0.05 step (Layout of the trim array).
- The noise over the sensor range fell from 389.7 uV to 319.9 uV at its worst
  (fast_cold, 2.4 pF base, 2.0 pF pad), with a common-mode term of 83.2 uV
  at c = -0.312, under the aims of 340 uV and 120 uV.
- The INL with a membrane sensor rose to 0.020 % of span at most, which the
  held lines cause (INL with a membrane sensor, above).
- The offset moved by up to 1 fF, and the common-mode loop's margin rose by
  about 7 deg. These runs do not separate the held lines from the arrays in
  either.

Layout scripts started together
-------------------------------

The clean-clone CI at commit 66b66a5 ended SIGNOFF FAIL on the channel's
faults: the build of ``ck_on_outp`` stopped in ``layout/holt_caps.py`` while
the kit's PCell library loaded, with ``FileNotFoundError`` for
``/tmp/bondpad_code_pre.py``. The library writes each of its PCell modules,
preprocessed, into the temporary folder under a fixed name, loads it and
deletes it, and the sign-off builds its faults side by side, so one script
deleted the file that another was loading. Every row of the channel was met
in that run and the six drawn blocks' configurations ended SIGNOFF PASS.

``layout/kit.py`` now points Python's temporary folder at a folder of its
own while the library loads, and removes it afterwards. The six layout
scripts, each started twice at once (twelve processes), then wrote GDS files
equal to those of a run one at a time under KLayout's ``LayoutDiff``, and
left no folder behind.

Tables of the datasheet placed by hand
--------------------------------------

``tools/datasheet_table.py`` printed the performance tables, and a script
outside the project pasted them into the datasheet and the README. At commit
dacef22 it had put the analog table's header above the model's prose, its
rows below the logic sentence, and dropped the logic table, which the table
check of the clean-clone CI at bcaad03 showed: 28 lines that the tool
printed were not in the datasheet. The tables were put back by hand in
f627e5c. Each table now stands between two comment lines, and ``make
datasheet`` writes it there with ``datasheet_table.py --write``, which fails
unless it finds each pair once. Written from the results of the clean-clone
CI at f627e5c, the datasheet and the README came out unchanged, byte for
byte.
