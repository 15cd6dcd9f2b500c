HOLT datasheet
==============

HOLT is a correlated-double-sampling readout for a differential capacitive
pressure sensor, delivered as hard IP on IHP SG13G2. It turns a sensor
imbalance of -500 fF to +500 fF into 0.5 V to 2.5 V at 2.00 mV/fF, sampled
once every 4 us, from -40 C to 125 C and from 3.0 V to 3.6 V.

The sensor's outer plates are driven in opposite phase by 1.65 V steps, so only
the imbalance puts charge on the common electrode. A fully differential charge
integrator turns that charge into a differential voltage, and a
switched-capacitor gain stage takes the difference of two samples of it and
drives one single-ended output. The integrator's offset, flicker noise, reset
noise and reset charge injection are in both samples and cancel. The gain-stage
amplifier stores its own offset on its input capacitors while it is autozeroed.

The integrator's whole feedback capacitor sits on ``sen``, and its other input
follows only the output common mode, so the input common mode stays where the
reset left it. The gain then depends on the feedback capacitor alone, not on
the sensor's base capacitance, its pads or the sum C+ + C- of a membrane
sensor. A 6-bit offset trim and a self-test add charge on ``sen`` through
capacitors that follow the plate drive, and a 5-bit gain trim sets C1 of the
gain stage, so that a user can bring each part to 2.00 mV/fF whatever the
absolute value of the MIM capacitors.

Block diagram
-------------

::

               vex 1.65 V                      vcm 1.5 V
                  |                                |
      exp --+  +----------------+  outp  +-------------------+
    sensor  +--| holt_switches  |------->| holt_gain_network |
      exn --+  | holt_caps      |  outn  | C1 3.5 to 4.48 pF |---> vout
      sen -----| holt_trim      |------->| C2 2 pF           |
               | holt_ota       |        | holt_amp          |
               +----------------+        +-------------------+
                holt_integrator             holt_gain_stage
                 ^   ^      ^                     ^   ^
     holt_bias --+   |      +-- holt_shifter x5 --|---+--- sg13g2_buf_2 x5 ---+
                     |                            |                           |
                     +-- holt_static_shifter x13 -+---------------------------+--- holt_sequencer

=========================  ==========================================================
Block                      Contents
=========================  ==========================================================
``holt_switches``          CMOS transmission gates for reset and plate drive
``holt_caps``              Cfb 6.6 pF from ``outn`` to ``inp``, 1.65 pF from each
                           output and 3.0 pF to vss on ``inn``, 3.3 pF on ``outp``,
                           common-mode sense network (1 MOhm and 1.1 pF from each
                           output), drawn (244.2 um x 190.0 um)
``holt_trim``              63 trim units of 4 fF in binary groups and a 500 fF
                           self-test capacitor on ``inp``, with NMOS selections,
                           drawn (72.1 um x 74.1 um)
``holt_ota``               folded-cascode OTA with continuous-time current-summing
                           common-mode feedback, its bias lines held outside the
                           reset phase, drawn (94.0 um x 122.0 um)
``holt_gain_network``      C1 of 3.5 pF plus five binary groups of 31.25 fF units
                           selected by the gain code, C2 2 pF, with their autozero
                           and amplify switches, drawn (245.6 um x 188.7 um)
``holt_amp``               two-stage Miller OTA, 160 uA tail, Cc 18 pF, drawn
                           (116.7 um x 189.2 um)
``holt_bias``              self-biased cascode reference with start-up, 10 uA
                           outputs, drawn
``holt_shifter``           1.2 V to 3.3 V level shifter with complementary outputs
``holt_static_shifter``    4-transistor latch for the static trim, self-test and
                           gain selections
``holt_sequencer``         phase sequencer on sg13g2_stdcell (RTL, routed)
=========================  ==========================================================

Operating conditions
--------------------

===================================  ===================  =================
Parameter                            Range                Note
===================================  ===================  =================
Analog supply ``vdd``                3.0 V to 3.6 V
Logic supply ``vddd``                1.08 V to 1.32 V
Temperature                          -40 C to 125 C       junction
Common-mode reference ``vcm``        1.5 V                through 1 kOhm
Excitation reference ``vex``         1.65 V               through 1 kOhm
Sensor                               1.6 pF to 2.4 pF     base a side, dC within +-500 fF
Capacitance on ``sen`` to ground     0.5 pF to 2.0 pF     pad and wiring
Load on ``vout``                     5 pF
Slot clock ``clk``                   8 MHz
Frame clock ``clk_frame``            250 kHz              same source as ``clk``
===================================  ===================  =================

Ports
-----

=============  =========  ================  =================================================
Port           Direction  Level             Function
=============  =========  ================  =================================================
``vdd``        supply     3.0 V to 3.6 V    analog supply
``vddd``       supply     1.08 V to 1.32 V  sequencer and phase buffers
``vss``        ground     0 V
``clk``        input      ``vddd``          8 MHz slot clock
``clk_frame``  input      ``vddd``          250 kHz frame clock
``rst_n``      input      ``vddd``          reset, active low
``vcm``        input      1.5 V             common-mode and output reference
``vex``        input      1.65 V            excitation level
``exp``        output     0 V or 1.65 V     sensor plate drive, in phase with the excitation
``exn``        output     0 V or 1.65 V     sensor plate drive, opposite phase
``sen``        input      about 1.5 V       sensor common electrode
``trim[5:0]``  input      ``vddd``          offset trim, two's complement, static
``st``         input      ``vddd``          self-test on, static
``st_neg``     input      ``vddd``          with ``st``, the self-test lowers ``vout``
``gain[4:0]``  input      ``vddd``          gain trim, 0 to 31, code 16 untrimmed, static
``vout``       output     0.5 V to 2.5 V    channel output, valid at the fall of ``valid``
``valid``      output     ``vddd``          sample strobe
=============  =========  ================  =================================================

A positive dC (more capacitance from ``exp`` to ``sen``) gives a positive
``vout - vcm``.

Timing
------

A frame is 32 slots of 125 ns. The sequencer synchronises ``clk_frame`` in two
stages and starts slot 0 on the third rising edge of ``clk`` after each rising
edge of ``clk_frame``, so the sample rate follows ``clk_frame``. Every phase is
a register output, so its edges fall on slot boundaries and the non-overlap of
the switches comes from whole slots.

==========  =================  ====================================================
Phase       High in slots      Function
==========  =================  ====================================================
``rst``     1 to 11            integrator reset, outputs tied to the inputs
``az``      1 to 12            gain-stage autozero
``exl``     3 to 13            plates at rest
``amp``     14 to 31           C2 closes around the gain-stage amplifier
``exh``     15 to 31, 0 to 1   plates excited
``valid``   30                 output valid, sampled at its fall
==========  =================  ====================================================

Within a frame ``rst`` falls, then ``az`` falls, then ``exl`` falls and ``amp``
rises, then ``exh`` rises. The excitation edge comes at 1.875 us and the output
is sampled at 3.875 us. ``exh`` falls and ``exl`` rises only while ``rst`` is
high, so ``rst`` and ``exh`` overlap in slot 1 by design, and the return charge
of the plates flows through the reset switch. ``exh`` and ``exl`` never
overlap, and neither do ``az`` and ``amp``.

While ``rst_n`` is low, ``rst`` is high and every other phase is low. Assertion
is asynchronous and reaches that state through falling edges and the rise of
``rst`` alone. After release the sequencer waits for a rising edge of
``clk_frame`` and starts at slot 0. The release passes through two register
stages and one sample of ``clk_frame`` low, so a frame edge that comes less
than three ``clk`` periods after the release is not taken and the first frame
starts on the edge after it. In that first frame ``rst`` stays high through
slot 0 and ``exh`` stays low until slot 15, because no excitation came before
it.

The integrator's bias lines are sampled in every reset phase, and the bias
generator is still settling in the first frame after the supply comes up, so
the first two samples after power-up are not valid. The error that the first
frame leaves decays with the integrator's output common mode, with a time
constant of about 1.4 us at slow_hot and 2 us at slow_cold, so the third and
fourth samples are within a few tenths of a millivolt. With the supplies
ramped from zero in 200 ns and ``rst_n`` released at 100 ns, the output at
dC = 0 referred to its final value was, in the offset bench run for nine frames with mismatch
sample 1 (design notes, Common-mode tail after power-up):

==========  ========  ========  ========  ========  ========
Corner      Sample 1  Sample 2  Sample 3  Sample 4  Sample 5
==========  ========  ========  ========  ========  ========
slow_hot    33.6 mV   3.17 mV   0.158 mV  0.008 mV  0.000 mV
slow_cold   -8.53 mV  2.54 mV   0.328 mV  0.043 mV  0.006 mV
==========  ========  ========  ========  ========  ========

The benches drop the first two frames, and the trim bench's bit runs drop
three.

``trim``, ``st``, ``st_neg`` and ``gain`` pass a two-stage synchroniser and
are sampled at every frame start. A setting is taken only when two successive samples
agree, so a bus caught in the middle of a write is never applied, and it
reaches the analog side in slot 4, while ``rst`` and ``exl`` are high. A
setting written in frame k therefore applies from frame k+2. On a change of
the self-test's sign the old select opens in slot 4 and the new one closes in
slot 5. Reset clears the setting to trim code 0 with the self-test off, and
sets gain code 16.

Performance
-----------

Every figure below comes from ``signoff run`` on ``signoff/holt.toml`` and on
the configurations of the six drawn blocks, run by ``.ci/run`` in a clean
clone at commit 6484565 on 2026-12-24 (26 min 2 s on 8 cores; five
clean-clone runs of the same benches since commit 5f034dc took 26 min 2 s to
31 min 35 s). The drawn
blocks' configurations ended SIGNOFF PASS, and the channel's SIGNOFF OPEN,
with the sequencer's layout checks as its open items (below). The tables were
written by ``tools/datasheet_table.py`` from the results of that run
(``make datasheet``), between the comment lines that mark them. The
source column says what was simulated.

- transistors, six blocks extracted: the whole channel or a block bench at
  transistor level, with ``holt_ota``, ``holt_amp``, ``holt_bias``,
  ``holt_caps``, ``holt_trim`` and ``holt_gain_network`` as their
  capacitance-only extractions, the switches, the level shifters and the
  kit's buffers as schematics, and the sequencer in Icarus through
  ``d_cosim`` where the bench runs frames. The extractions of the OTA, the
  amplifier, the bias generator and the gain-stage network have their
  parallel fingers merged (``make extracted``, design notes). No bench sees
  the routes between the blocks yet.
- extracted block alone: the row of a drawn block's own configuration, with
  Magic's extraction of that block and the schematics of the blocks around it.
- model: the real-number model, with parameters from block runs that the
  ``model`` bench made at the same corner.

Limits hold at every corner unless they name one. INL figures under about
0.006 % of span are at the resolution of the runs (design notes). The offset row gives the 3
sigma range of ten mismatch samples about their mean. The noise is an
estimate, because ngspice has no periodic noise analysis: ``.noise`` in the
amplify and autozero phases, weighted by the double sampling, plus the
sample that autozero stores. It is run at 125 C at every corner, so slow_hot
and slow_cold give the same figure, and the sensor-range row takes the worst
of a 1.6 pF or 2.4 pF base with 0.5 pF or 2.0 pF on ``sen``. Every row but the
gain-trim rows is held at gain code 16. The trim step and DNL come from the six bit
weights measured in the whole channel, and the self-test error is the largest
departure of the step from 500 mV at dC = 0 and at the far end of the range. The start-up after a 100 us supply ramp
is zero at every corner and is left out of the table. Blank cells are rows
that the specification binds at typical alone.

.. analog table, written by tools/datasheet_table.py

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 10 16

   * - Figure
     - Limit
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - Source
   * - Gain (mV/fF)
     - 1.94 to 2.06 at typical
     - 1.9772
     - 1.7969
     - 1.8019
     - 2.1943
     - transistors, six blocks extracted
   * - Function error (% of span)
     - 3 at typical, 10 elsewhere
     - 0.618
     - 5.109
     - 4.954
     - 4.981
     - transistors, six blocks extracted
   * - INL (% of span)
     - 0.1
     - 0.0010
     - 0.0041
     - 0.0087
     - 0.0034
     - transistors, six blocks extracted
   * - Offset, 3 sigma of 10 samples (fF)
     - -10 to 10
     - -0.56 to -0.40
     - 0.32 to 0.51
     - 0.05 to 0.27
     - -1.22 to -1.08
     - transistors, six blocks extracted
   * - Output noise at 125 C, estimate (uV rms)
     - 400
     - 289.0
     - 278.6
     - 278.6
     - 301.8
     - transistors, six blocks extracted
   * - Settling to 0.05 % (us)
     - 1.5
     - 0.814
     - 1.059
     - 0.857
     - 0.659
     - transistors, six blocks extracted
   * - Power at 3.3 V and 27 C (mW)
     - 2.6 at typical
     - 2.146
     - 
     - 
     - 
     - transistors, six blocks extracted
   * - Integrator OTA phase margin (deg)
     - 60
     - 84.6
     - 83.1
     - 83.1
     - 85.5
     - transistors, six blocks extracted
   * - Common-mode loop phase margin (deg)
     - 50
     - 89.3
     - 89.4
     - 89.8
     - 88.8
     - transistors, six blocks extracted
   * - Gain-stage amplifier phase margin (deg)
     - 50
     - 98.5
     - 89.3
     - 104.6
     - 102.8
     - transistors, six blocks extracted
   * - Bias start-up after a 1 us ramp (us)
     - 20
     - 1.93
     - 2.81
     - 2.20
     - 1.41
     - transistors, six blocks extracted
   * - Bias reference loop phase margin (deg)
     - 50
     - 65.0
     - 68.8
     - 66.3
     - 61.2
     - transistors, six blocks extracted
   * - Gain at gain code 16 (mV/fF)
     - 
     - 1.9772
     - 1.7970
     - 1.8020
     - 2.1943
     - transistors, six blocks extracted
   * - Gain code picked by the trim search
     - 
     - 17
     - 30
     - 30
     - 5
     - transistors, six blocks extracted
   * - Gain at the picked code (mV/fF)
     - 
     - 1.9928
     - 1.9950
     - 2.0006
     - 2.0066
     - transistors, six blocks extracted
   * - Trimmed gain from 2.00 mV/fF (%)
     - 0.5
     - 0.359
     - 0.250
     - 0.030
     - 0.329
     - transistors, six blocks extracted
   * - Noise at 125 C, worst of four sensors, estimate (uV rms)
     - 400
     - 299.4
     - 283.7
     - 283.7
     - 319.9
     - transistors, six blocks extracted
   * - INL with a membrane sensor (% of span)
     - 0.1
     - 0.0160
     - 0.0200
     - 0.0079
     - 0.0106
     - transistors, six blocks extracted
   * - Gain change over the sensor range (%)
     - 0.5
     - 0.044
     - 0.050
     - 0.032
     - 0.051
     - transistors, six blocks extracted
   * - Offset-trim step (mV)
     - 3.6 to 4.4
     - 3.958
     - 3.914
     - 3.921
     - 4.007
     - transistors, six blocks extracted
   * - Offset-trim DNL (step)
     - 0.5
     - 0.045
     - 0.029
     - 0.047
     - 0.050
     - transistors, six blocks extracted
   * - Self-test step error (%)
     - 3
     - 0.84
     - 0.93
     - 0.72
     - 0.88
     - transistors, six blocks extracted
   * - Drawn OTA phase margin (deg)
     - 60
     - 84.7
     - 83.3
     - 83.2
     - 85.6
     - extracted OTA alone
   * - Drawn amplifier phase margin (deg)
     - 50
     - 99.0
     - 89.7
     - 105.1
     - 103.3
     - extracted amplifier alone
   * - Drawn bias start-up after a 1 us ramp (us)
     - 20
     - 1.93
     - 2.80
     - 2.20
     - 1.39
     - extracted bias alone
   * - Noise over the sensor range, drawn feedback network (uV rms)
     - 400
     - 306.7
     - 291.8
     - 291.8
     - 327.8
     - extracted feedback network alone
   * - Offset-trim DNL from the drawn array's charges (step)
     - 0.5
     - 0.050
     - 0.045
     - 0.045
     - 0.054
     - extracted trim array alone
   * - Gain with the drawn gain-stage network (mV/fF)
     - 1.94 to 2.06 at typical
     - 1.9870
     - 
     - 
     - 
     - extracted gain-stage network alone
   * - Gain at the endpoints, model bench (mV/fF)
     - 
     - 1.9772
     - 1.7970
     - 1.8020
     - 2.1943
     - transistors, six blocks extracted
   * - Gain of the model (mV/fF)
     - 
     - 1.9772
     - 1.7972
     - 1.8023
     - 2.1943
     - model
   * - Model gain against transistors (%)
     - 1
     - 0.0011
     - 0.0099
     - 0.0135
     - 0.0016
     - model
   * - INL of the model (% of span)
     - 0.05, stretch
     - 0.0018
     - 0.0029
     - 0.0022
     - 0.0036
     - model
   * - Dynamic range (dB)
     - 66, stretch
     - 68.5
     - 66.9
     - 68.9
     - 69.9
     - model
   * - Settling of the model (us)
     - 
     - 0.804
     - 1.060
     - 0.871
     - 0.637
     - model
   * - Offset-trim step of the model, 64 codes (mV)
     - 
     - 3.958
     - 3.915
     - 3.924
     - 4.007
     - model
   * - Offset-trim DNL of the model (step)
     - 
     - 0.0495
     - 0.0456
     - 0.0456
     - 0.0542
     - model
   * - Self-test step error of the model (%)
     - 
     - 0.83
     - 0.89
     - 0.67
     - 0.88
     - model
   * - Gain at code 0 of the model (% from code 16)
     - 
     - -12.51
     - -12.51
     - -12.51
     - -12.51
     - model
   * - Gain at code 31 of the model (% from code 16)
     - 
     - 11.84
     - 11.81
     - 11.81
     - 11.87
     - model
   * - Gain step of the model (% of the gain at code 16)
     - 
     - 0.785
     - 0.784
     - 0.784
     - 0.787
     - model

.. end of the analog table

The model's gain is compared with the transistor channel run at -500 fF and
+500 fF inside the same bench, and it never reads the channel bench. The two
agree within 0.006 %, because the model's charge gain comes from the same
integrator with the same load. What the comparison catches is a fault
between the blocks, such as the crossed gain-stage inputs. Its
INL comes from a sweep in steps of 1 fF, and its dynamic range from a
full-scale sine of 1024 frames with the noise drawn at the corner's own
temperature.

The logic rows are run once, because no transistor corner bears on them.

.. logic table, written by tools/datasheet_table.py

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 32

   * - Figure
     - Limit
     - Value
     - Source
   * - Failed checks of the sequencer bench
     - 0
     - 0
     - RTL and model in Icarus
   * - Frames checked whole
     - at least 64
     - 67
     - RTL and model in Icarus
   * - Unknown output bits after reset
     - 0
     - 0
     - RTL in Icarus
   * - Setup slack, slow corner (ns)
     - at least 0
     - 103.361
     - routed netlist, OpenSTA
   * - Hold slack, slow corner (ns)
     - at least 0
     - 0.3728
     - routed netlist, OpenSTA
   * - Setup slack, fast corner (ns)
     - at least 0
     - 104.258
     - routed netlist, OpenSTA
   * - Hold slack, fast corner (ns)
     - at least 0
     - 0.0968
     - routed netlist, OpenSTA
   * - Detailed-route violations
     - 0
     - 0
     - routed layout

.. end of the logic table

Misses
~~~~~~

The configurations of the drawn OTA, amplifier and bias generator end
SIGNOFF PASS. That of the channel ends SIGNOFF OPEN, because the rows
``sequencer_drc`` and ``sequencer_gate_level`` (the kit's DRC on the
sequencer's routed GDS and its bench on the routed netlist) have no bench yet.
Every other locked row, ``gain_trimmed``, ``noise_sensor_range`` and the two
stretch rows among them, is met at every corner where it applies.
Every planted fault is caught in the same run: the reversed common-mode feedback by ``pm_cmfb``, the crossed gain-stage inputs by ``model_gain``, the sign bit's trim group on ``refp`` by ``trim_dnl``, both ``inn`` capacitors on ``outp`` by ``gain_sensor_range``, the gain bits wired in reverse order by ``gain_trimmed``, the early excitation edge by the sequencer bench, the open unit of the OTA's input pair by LVS in the OTA's configuration, and a Cfb unit drawn with its bottom plate on ``outp`` by LVS in the configuration of ``holt_caps``.

What is not met or not done:

- The sequencer's routed GDS was not run through DRC or LVS and its routed
  netlist was not simulated, so ``sequencer_drc`` and
  ``sequencer_gate_level`` stand open. Its parasitics are one nominal
  extraction used at both Liberty corners, and the hold slack at the fast
  corner is about 0.1 ns, the flow's own repair margin.
- The switches and the shifters are not drawn, so the rows of their own
  configurations are not run, and the channel is not yet one extracted
  macro. The routes between the drawn blocks are not in any bench yet.
- The plan's block budgets are not all kept. The integrator OTA's DC gain in
  the channel is 58.2 dB to 63.8 dB at the four corners and 55.5 dB at the
  hottest crossing (before the gain trim), against 70 dB, because the
  common-mode sense network loads its outputs. The gain-stage amplifier draws
  about 340 uA against 150 uA, crosses at 5.1 MHz to 12.8 MHz in autozero at
  gain code 0 against 10 MHz, and slews at about 9 V/us against 10 V/us
  (160 uA into 18 pF). The gains and crossings come from ``ota_loop`` and
  ``amp_loop`` in the sign-off run above, and the crossing's gain from
  ``doc/crossings.rst``. Every channel row
  is met with these values, and the reasons are in ``doc/design_notes.rst``.
- The crossings of ``make crossings`` were last run before the gain trim, the
  held bias lines of the OTA and the drawn amplifier, bias generator and
  capacitor arrays, with Magic's OTA netlist and at reltol 1e-4
  (``doc/crossings.rst``). Only the bias generator's start-up and
  loop margin were run there since.
- No locked row reads the shifter, static-shifter and gain-stage benches, so
  sign-off does not run them. They were run at the crossings, outside CI
  (``doc/crossings.rst``).
- The noise is an estimate. The model's noise term is drawn at the corner's
  own temperature, so the dynamic range at typical uses a lower noise than
  the 125 C noise row.

Curves
------

The curves are drawn by ``tools/datasheet_plots.py`` (``make datasheet``).
Every curve comes from the clean-clone sign-off run at commit 5f034dc
above and from the three commands of ``make datasheet-runs`` in the same
clone (on 2026-12-24 between 05:34 and 05:44 UTC).

.. image:: datasheet_transfer.png

Output at the fall of ``valid`` and INL against dC at the four corners, from
the channel bench. The INL stays within about 0.009 % of span (the largest,
-0.0087 %, at slow_cold near -300 fF), far inside the 0.1 % of its row. INL
figures under about 0.006 % of span are at the resolution of the simulation,
whose relative tolerance is ngspice's own 1e-3 (design notes, Simulator
tolerance and the time of CI).

.. image:: datasheet_settling.png

Distance of ``vout`` from its sampled value after the rise of ``exh``, in the
+500 fF frame at each corner. The dashed line is 0.05 % of the full-scale
step, and the dotted line the 1.5 us limit.

.. image:: datasheet_noise.png

Output noise at typical and 125 C. Left, the densities from ``.noise``: the
channel at ``vout`` in the amplify phase, the gain stage alone, and the
sample stored when autozero opens, referred to ``vout``. Right, the estimate
integrated up to each frequency after the weighting of the double sampling.

.. image:: datasheet_gain.png

Gain against temperature at 3.3 V and against supply at 27 C, with tt
transistors and typical passives (circles), and the gain at the three other
corners (squares). The dashed lines are the gain window that the
specification binds at typical. The other corners move the MIM capacitors
by about 10 %, so Cfb and with it the gain.

Sensor and pad capacitance
--------------------------

The gain is 2 Q/Cfb times C1/C2 and no longer depends on what else hangs on
``sen``. The ``sensor_range`` bench runs frames at -500 fF and +500 fF with the
bench sensor (2 pF base, 1 pF on ``sen``), then with a 1.6 pF base and
0.5 pF on ``sen``, then with a 2.4 pF base and 2.0 pF on ``sen``, and gives the
largest change of the gain from that of the bench sensor. The ``membrane``
bench sweeps a membrane sensor, C+ and C- = 2 pF/(1 -+ x) with
C+ - C- = 2 dC, whose sum grows by 236 fF at full scale. Both figures are in
the performance table.

Gain (mV/fF) of the ``sensor_range`` bench in the sign-off run above:

=========  ===================  =======================  =======================  ==========
Corner     2.0 pF base, 1.0 pF  1.6 pF base, 0.5 pF pad  2.4 pF base, 2.0 pF pad  Change (%)
=========  ===================  =======================  =======================  ==========
typical    1.9772               1.9779                   1.9763                   0.044
slow_hot   1.7970               1.7979                   1.7962                   0.050
slow_cold  1.8020               1.8026                   1.8019                   0.032
fast_cold  2.1943               2.1950                   2.1932                   0.051
=========  ===================  =======================  =======================  ==========

The gain at the other corners follows Cfb, whose MIM corner moves it by about
10 %, which the function row allows. ``make datasheet-runs`` also ran the
channel bench at typical with 0.5 pF and 2.0 pF on ``sen`` and the 2 pF bench
sensor, which gave 1.9773 mV/fF and 1.9768 mV/fF against 1.9772 mV/fF with
1.0 pF (at commit 5f034dc on 2026-12-24, 05:34 to 05:44 UTC, in the clone of
the sign-off run). That is 0.002 % for each 0.1 pF, against
0.58 % before the input common-mode hold.

A sensor base from 1.6 pF to 2.4 pF a side with 0.5 pF to 2.0 pF on ``sen``
is covered by the rows. Outside it the common-mode coefficient c of the
design notes grows and with it the noise, which is at its largest at the edge
of that range: 319.9 uV at fast_cold and 125 C with the 2.4 pF base and
2.0 pF pad, of which 83.2 uV is the common-mode term at c = -0.31.

Offset trim and self-test
-------------------------

The trim code ``trim[5:0]`` is two's complement. Each step adds the charge of
a 4 fF unit on the reference plate, which moves ``vout`` by
4 VEX Cu/Cfb = 4 mV (2 fF of sensor imbalance), from -128 mV at code -32 to
+124 mV at code +31. A positive code raises ``vout``. With ``st`` high a
500 fF capacitor moves ``vout`` by +500 mV, or by -500 mV with ``st_neg`` high
as well. Point the test toward mid-scale, so that it never clips at an end of
the range. Both steps are ratios of MIM capacitors, so at gain code 16 they
hold at ``vout`` at every corner while the gain moves with the MIM's absolute
value. The section on the gain trim gives them at other codes.

Bit weights at ``vout`` from the trim bench of the sign-off run above, at gain
code 16, in mV:

=========  ======  ======  =======  =======  =======  ========  =========  =========  ==========
Corner     Bit 0   Bit 1   Bit 2    Bit 3    Bit 4    Bit 5     Step (mV)  DNL        Self-test
                                                                           (step)     error (%)
=========  ======  ======  =======  =======  =======  ========  =========  =========  ==========
typical    3.974   7.926   15.833   31.657   63.406   -126.578  3.958      0.045      0.84
slow_hot   3.921   7.831   15.651   31.303   62.695   -125.202  3.914      0.029      0.93
slow_cold  3.897   7.811   15.649   31.339   62.800   -125.518  3.921      0.047      0.72
fast_cold  4.024   8.025   16.027   32.044   64.194   -128.122  4.007      0.050      0.88
=========  ======  ======  =======  =======  =======  ========  =========  =========  ==========

The DNL of about 0.05 step is that of the drawn array, whose outer rows lack
on one side the fringe of a neighbouring row's top-plate strip; the array
alone gives the same figure (``trim_weights`` in the sign-off run above,
0.045 to 0.054 step). Mismatch of the units is not in these runs, because the
trim rows hold no samples. ``trim_weights`` with ten mismatch samples at
typical gave 0.031 to 0.087 step on the array before its units were resized
to 1.53 um (commit ebb1c5f; design notes, Layout of the trim array).

.. image:: datasheet_trim.png

The model's output against the trim code at the four corners, left, and the
step of each code against the mean step, right, from the model bench of the
sign-off run above. The model takes each bit's weight from an AC run of
``holt_trim``'s extraction at the same corner and sweeps all 64 codes
through the sequencer. Its DNL is 0.046 to 0.054 step, that of the drawn
array's capacitances. The DNL of the transistor channel is in the table
above.

Gain trim
---------

The gain is 2 VEX/Cfb x C1/C2, and Cfb is a MIM capacitor on the chip while
the sensor is not, so the gain follows the MIM's absolute value, about 10 %
at its corners. The gain code ``gain[4:0]`` sets C1 on both sides of the gain
stage to 3.5 pF + code x 31.25 fF. Code 16 is the 4 pF of the untrimmed
network, at which every other row is held, and reset loads it. Each step adds
0.781 % of the gain at code 16, from -12.5 % at code 0 to +11.7 % at code 31.
A selected group of units follows its integrator output through a
transmission gate, and an unselected one is tied to vss, so the code moves
no charge within a frame. A new code is applied like the offset trim, in
slot 4 of the second frame after it is written.

To trim a part, measure its gain G16 at code 16 with two known imbalances and
write code 16 + round((2.00 mV/fF / G16 - 1) / 0.00781), clamped to 0 to 31.
The ``gain_trim`` bench does the same with the whole channel at each corner:
it measures the gain at codes 16 and 0 with the bench sensor at -500 fF and
+500 fF, picks the code nearest 2.00 mV/fF on the line through the two, and
measures the gain again at that code. The rounding leaves at most half a step,
0.39 %.

Gains in mV/fF from the ``gain_trim`` bench of the sign-off run above:

=========  ==========  =========  ========  ====  ==========  =========
Corner     Code 16     Code 0     Step (%)  Code  Trimmed     Error (%)
=========  ==========  =========  ========  ====  ==========  =========
typical    1.9772      1.7298     0.782     17    1.9928      0.359
slow_hot   1.7970      1.5724     0.781     30    1.9950      0.250
slow_cold  1.8020      1.5769     0.781     30    2.0006      0.030
fast_cold  2.1943      1.9197     0.782     5     2.0066      0.329
=========  ==========  =========  ========  ====  ==========  =========

The offset-trim step and the self-test step are charges set by on-chip MIM
capacitors on ``inp``, so they scale with C1 like the signal: at gain code c
each is its value at code 16 times C1(c)/C1(16). Referred to the input they
stay 2 fF a step and 250 fF of on-chip MIM. On a trimmed part, whose gain no
longer follows the MIM, their size at ``vout`` therefore does, by about 10 %
at the MIM corners. The trim and self-test rows are held at code 16.

.. image:: datasheet_gain_codes.png

Gain of the model against the gain code at the four corners, from the model
bench of the sign-off run above. The model takes C1 at code 0 and each bit's
weight from AC runs of ``holt_gain_network`` at the same corner, and runs
every code through the sequencer. The dashed line is 2.00 mV/fF.

Drawn integrator OTA
--------------------

``holt_ota`` is drawn by ``layout/holt_ota.py`` with the kit's PCells. Its
input pair is four units a side in the order ABBAABBA, with a dummy at each
end, and the folding sources, cascodes and common-mode pairs sit in matched
groups. The gate lines of its tail, its folding sources and its common-mode
feedback tails follow their diodes through a switch while ``rst`` is high and
hold in their gate capacitance for the rest of the frame, so the noise of the
bias reaches both samples of the double sampling alike. That took the
common-mode term of the noise from 229 uV to 84 uV at the worst end of the
sensor range (design notes, Held bias lines of the OTA). In exchange, what
couples onto a held line during the frame stays there, and the INL with a
membrane sensor rose from 0.002 % to 0.017 % of span at typical (design
notes, INL with a membrane sensor). The block is 94.0 um
by 122.0 um (11,469 um^2, the area figure of the sign-off run above). It
passes the kit's DRC with no error, and LVS matches its schematic (31
devices, 13 ports) in the same run. Its capacitance-only extraction carries
559 fF of wiring in that run too, and every bench of the channel simulates
that extraction. The configuration of the drawn OTA holds the row
``pm_ota_drawn`` on it alone, listed in the performance table.

.. image:: holt_ota_layout.png
   :width: 320

Drawn amplifier and bias generator
----------------------------------

``holt_amp`` is drawn by ``layout/holt_amp.py``. Its input pair and its
mirror load are each one row of four-finger units in the order ABBAABBA with
dummies at the ends, the tail and the output sink have rows of their own, and
the 18 pF Miller capacitor is four equal MIM units above the rows, because
the kit's MIM.g rule allows at most 5625 um^2 a device. ``vp`` and ``vn`` run
only in the channel above the pair, away from ``vout`` and the Miller node.
The block is 116.7 um by 189.2 um (22,085 um^2) and its extraction carries
736 fF of wiring.

``holt_bias`` is drawn by ``layout/holt_bias.py``. The NMOS and PMOS mirrors
are interdigitated units with dummies, the cascodes and start-up devices
have rows of their own, and the 790 um rppd resistor is 20 straight segments
in series with a dummy segment at each side, beside the 1.35 pF loop
capacitor. The block is 170.3 um by 107.0 um (18,211 um^2) and its extraction
carries 830 fF of wiring.

Both pass the kit's DRC with no error and match their schematics in LVS in
their own configurations, which hold the rows ``pm_amp_drawn`` and
``startup_drawn`` on the extracted block alone. Every channel bench
simulates their extractions with the OTA's. The channel benches take each
extraction with its parallel fingers merged into multi-finger devices
(``make extracted``), which sign-off matches against the schematic again.

.. image:: holt_amp_layout.png
   :width: 240

.. image:: holt_bias_layout.png
   :width: 400

Drawn capacitor arrays
----------------------

The three capacitor arrays are drawn with the kit's MIM PCells, one unit at a
time, each inside a ring of dummy units whose plates are tied to vss. Top
plates sit on the summing nodes and bottom plates on the driven nodes. Every
channel bench simulates their extractions, and each array's own
configuration holds a row that sees its layout.

===========================  ===================  ===========  ==========================================
Block                        Size                 Wiring       Row of its own configuration
===========================  ===================  ===========  ==========================================
``holt_caps``                244.2 um x 190.0 um  454 fF       noise at 125 C at the four sensor corners
``holt_trim``                72.1 um x 74.1 um    414 fF       DNL from the charge of each bit
``holt_gain_network``        245.6 um x 188.7 um  1122 fF      channel gain at typical
===========================  ===================  ===========  ==========================================

- ``holt_caps`` holds Cfb in the two upper rows of a seven by five array,
  the units on ``inn`` below them and every unit with a plate on ``outp`` or
  ``sense`` two rows away from Cfb, so the extraction has no capacitance from
  ``inp`` to ``outp``. Its 34 fF from ``inp`` to ``outn`` lies across Cfb and
  lowers the gain by about 0.5 %, and the extraction moves the common-mode
  coefficient by +0.006 to +0.014. The two 1 MOhm sense resistors are two
  170 um rhigh segments each, interleaved between dummy segments.
- ``holt_trim`` keeps the 8 x 8 common-centroid map of its schematic at a
  4.5 um pitch. The TopMetal1 strip that joins the top plates must be
  1.64 um wide and adds about 0.25 fF to each unit, so the units are drawn
  1.53 um square to give 4.00 fF extracted. No bottom-plate or select route
  runs beside ``inp``.
- ``holt_gain_network`` draws each side as a block of twelve 0.5 pF units in
  which C1 with its bit-4 unit and C2 share one centre, the two sides as
  mirror images, the small trim units in one row above, and the switches in
  two rows below whose sources and drains meet in a channel that no gate line
  enters. ``vn`` and ``vp`` carry 94.4 fF and 94.6 fF, with 0.3 fF to the
  autozero phases and none to ``amp`` or the selects.

All three pass the kit's DRC with no error and match their schematics in LVS.

.. image:: holt_caps_layout.png
   :width: 400

.. image:: holt_trim_layout.png
   :width: 240

.. image:: holt_gain_network_layout.png
   :width: 400

Sequencer
---------

``holt_sequencer`` (``rtl/holt_sequencer.sv``) runs on the 1.2 V standard cells
sg13g2_stdcell. It is taken through the stock OpenROAD flow by
``flow/run.sh``, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners in repair, and timed after routing at each corner alone with a
5 % derate on cells and nets.

============================  ==========================
Item                          Value
============================  ==========================
Synthesised cells             169, of which 58 flip-flops
Cell area after synthesis     4162.1 um^2
Design area after routing     5182 um^2, 51 % of the core
Core                          100.32 um x 102.06 um
Die                           140.64 um x 147.42 um
Slot clock period             125 ns
Phase outputs                 20 fF, 20 ns output delay
Trim and self-test outputs    130 fF, 20 ns output delay
============================  ==========================

The cell count and area come from the flow's reports of the sign-off run
above (``build/flow/reports``), and the slack and route figures are in the
performance table. The phases leave
the sequencer as register outputs and reach the analog blocks through
sg13g2_buf_2 buffers and ``holt_shifter``. The trim and self-test outputs
drive ``holt_static_shifter`` directly, whose latch draws about 110 fF worth
of charge at ``vddd`` when it falls, so they carry 130 fF with their wire. The routed netlist was not
simulated, and its GDS was not run through DRC or LVS.

.. image:: holt_sequencer_layout.png
   :width: 320
