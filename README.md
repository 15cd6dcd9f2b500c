# HOLT

HOLT is a correlated-double-sampling readout for a differential capacitive pressure sensor, built as hard IP for an automotive sensor-interface chip on IHP SG13G2. It turns a sensor imbalance of ±500 fF into 0.5 V to 2.5 V at 2.00 mV/fF, from -40 C to 125 C and from 3.0 V to 3.6 V.

The sensor's outer plates are driven in opposite phase by 1.65 V steps, so only the imbalance ΔC puts charge on the common electrode. A fully differential charge integrator turns that charge into a differential voltage. A switched-capacitor gain stage samples the integrator after its reset and again after the excitation edge, and drives the difference to one output. The integrator's offset, its flicker noise and its reset noise are in both samples and cancel. The gain-stage amplifier stores its own offset in the same reset phase.

The whole feedback capacitor of the integrator sits on `sen`, and the other input follows only the output common mode, so the input common mode stays put and the gain does not depend on the sensor's base capacitance, its pads or the sum C+ + C- of a membrane sensor. A 6-bit offset trim moves `vout` by 4 mV a step, and a self-test moves it by 500 mV toward mid-scale. A 5-bit gain trim sets C1 of the gain stage in steps of 0.78 %, so that each part can be brought to 2.00 mV/fF whatever the absolute value of its MIM capacitors.

```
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
                     +-- holt_static_shifter x13 -+---------------------------+--- holt_sequencer (rtl/)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 V to 3.6 V | analog supply |
| vddd | supply | 1.08 V to 1.32 V | sequencer and phase buffers |
| vss | ground | 0 V | |
| clk | input | vddd | 8 MHz slot clock |
| clk_frame | input | vddd | 250 kHz frame clock, from the same source as `clk` |
| rst_n | input | vddd | reset, active low |
| vcm | input | 1.5 V | common-mode and output reference |
| vex | input | 1.65 V | excitation level |
| exp, exn | output | 0 V or 1.65 V | sensor plate drive, opposite phase |
| sen | input | about 1.5 V | sensor common electrode, with 0.5 pF to 2.0 pF of pad and wiring |
| trim[5:0] | input | vddd | offset trim, two's complement, -32 to +31, 4 mV a step at `vout`, static |
| st | input | vddd | self-test, moves `vout` by 500 mV, static |
| st_neg | input | vddd | with `st`, the self-test step lowers `vout`, static |
| gain[4:0] | input | vddd | gain trim, 0 to 31, code 16 untrimmed, 0.78 % a step, static |
| vout | output | 0.5 V to 2.5 V | channel output, valid at the falling edge of `valid` |
| valid | output | vddd | sample strobe |

A frame is 32 slots of 125 ns and starts on each rising edge of `clk_frame`. The excitation edge comes in slot 15 (1.875 us) and `vout` is sampled at the end of slot 31 (3.875 us).

| Phase | High in slots | Function |
|---|---|---|
| `rst` | 1 to 11 | integrator reset |
| `az` | 1 to 12 | gain-stage autozero |
| `exl` | 3 to 13 | plates at rest |
| `amp` | 14 to 31 | gain stage amplifies |
| `exh` | 15 to 31 and 0 to 1 | plates excited |
| `valid` | 30 | output valid |

While `rst_n` is low, `rst` is high and every other phase is low. After release the sequencer starts at slot 0 on the next frame edge that comes at least three `clk` periods later. In that first frame `rst` stays high through slot 0 and `exh` stays low until slot 15. The first two samples after power-up are not valid, because the bias generator is still settling in the first frame and the integrator's output common mode then settles with a time constant of about 1.4 us to 2 us: at slow_hot the first was 34 mV off its final value, the second 3.2 mV, the third 0.16 mV and the fourth 0.008 mV, and at slow_cold the third was 0.33 mV and the fourth 0.043 mV off (datasheet).

`trim`, `st`, `st_neg` and `gain` are sampled at every frame start. A new setting is taken only when two successive samples agree, and it reaches the analog side in slot 4 of the next frame, while the integrator is reset and the plates rest, so a setting written in frame k applies from frame k+2. Reset clears the setting to trim code 0 with the self-test off and gain code 16, the state at which every row is held.

## Results

The datasheet, `doc/datasheet.rst`, gives every figure at every corner with its source, the curves and the conditions. The tables below follow it. They hold the figures of `signoff run` on `signoff/holt.toml` and on the six configurations of the drawn blocks, run by `.ci/run` in a clean clone at commit 6484565 on 2026-12-24, which took 26 min 2 s on 8 cores. The same benches took from 26 min 2 s to 31 min 35 s in five clean-clone runs since commit 5f034dc, so the specification's aim of 30 minutes is not held with margin (listed in `signoff/pending`). The configurations of the drawn OTA, amplifier, bias generator, feedback network, trim array and gain-stage network end SIGNOFF PASS. The channel's ends SIGNOFF OPEN: every locked row of the channel is met at every corner where it applies, and the two open rows are the sequencer's layout checks (`sequencer_drc`, `sequencer_gate_level`), which are not built yet. In every transistor bench the six drawn blocks are their capacitance-only extractions: `holt_ota`, `holt_amp`, `holt_bias` and `holt_gain_network` with their parallel fingers merged (`make extracted`), `holt_caps` and `holt_trim` as the sign-off extracts them. The switches, the level shifters and the kit's buffers are schematics, and no bench sees the routes between the blocks yet. The sequencer runs in Icarus through `d_cosim` in the channel benches.

<!-- analog table, written by tools/datasheet_table.py -->

| Figure | Limit | typical | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| Gain (mV/fF) | 1.94 to 2.06 at typical | 1.9772 | 1.7969 | 1.8019 | 2.1943 | transistors, six blocks extracted |
| Function error (% of span) | 3 at typical, 10 elsewhere | 0.618 | 5.109 | 4.954 | 4.981 | transistors, six blocks extracted |
| INL (% of span) | 0.1 | 0.0010 | 0.0041 | 0.0087 | 0.0034 | transistors, six blocks extracted |
| Offset, 3 sigma of 10 samples (fF) | -10 to 10 | -0.56 to -0.40 | 0.32 to 0.51 | 0.05 to 0.27 | -1.22 to -1.08 | transistors, six blocks extracted |
| Output noise at 125 C, estimate (uV rms) | 400 | 289.0 | 278.6 | 278.6 | 301.8 | transistors, six blocks extracted |
| Settling to 0.05 % (us) | 1.5 | 0.814 | 1.059 | 0.857 | 0.659 | transistors, six blocks extracted |
| Power at 3.3 V and 27 C (mW) | 2.6 at typical | 2.146 |  |  |  | transistors, six blocks extracted |
| Integrator OTA phase margin (deg) | 60 | 84.6 | 83.1 | 83.1 | 85.5 | transistors, six blocks extracted |
| Common-mode loop phase margin (deg) | 50 | 89.3 | 89.4 | 89.8 | 88.8 | transistors, six blocks extracted |
| Gain-stage amplifier phase margin (deg) | 50 | 98.5 | 89.3 | 104.6 | 102.8 | transistors, six blocks extracted |
| Bias start-up after a 1 us ramp (us) | 20 | 1.93 | 2.81 | 2.20 | 1.41 | transistors, six blocks extracted |
| Bias reference loop phase margin (deg) | 50 | 65.0 | 68.8 | 66.3 | 61.2 | transistors, six blocks extracted |
| Gain at gain code 16 (mV/fF) |  | 1.9772 | 1.7970 | 1.8020 | 2.1943 | transistors, six blocks extracted |
| Gain code picked by the trim search |  | 17 | 30 | 30 | 5 | transistors, six blocks extracted |
| Gain at the picked code (mV/fF) |  | 1.9928 | 1.9950 | 2.0006 | 2.0066 | transistors, six blocks extracted |
| Trimmed gain from 2.00 mV/fF (%) | 0.5 | 0.359 | 0.250 | 0.030 | 0.329 | transistors, six blocks extracted |
| Noise at 125 C, worst of four sensors, estimate (uV rms) | 400 | 299.4 | 283.7 | 283.7 | 319.9 | transistors, six blocks extracted |
| INL with a membrane sensor (% of span) | 0.1 | 0.0160 | 0.0200 | 0.0079 | 0.0106 | transistors, six blocks extracted |
| Gain change over the sensor range (%) | 0.5 | 0.044 | 0.050 | 0.032 | 0.051 | transistors, six blocks extracted |
| Offset-trim step (mV) | 3.6 to 4.4 | 3.958 | 3.914 | 3.921 | 4.007 | transistors, six blocks extracted |
| Offset-trim DNL (step) | 0.5 | 0.045 | 0.029 | 0.047 | 0.050 | transistors, six blocks extracted |
| Self-test step error (%) | 3 | 0.84 | 0.93 | 0.72 | 0.88 | transistors, six blocks extracted |
| Drawn OTA phase margin (deg) | 60 | 84.7 | 83.3 | 83.2 | 85.6 | extracted OTA alone |
| Drawn amplifier phase margin (deg) | 50 | 99.0 | 89.7 | 105.1 | 103.3 | extracted amplifier alone |
| Drawn bias start-up after a 1 us ramp (us) | 20 | 1.93 | 2.80 | 2.20 | 1.39 | extracted bias alone |
| Noise over the sensor range, drawn feedback network (uV rms) | 400 | 306.7 | 291.8 | 291.8 | 327.8 | extracted feedback network alone |
| Offset-trim DNL from the drawn array's charges (step) | 0.5 | 0.050 | 0.045 | 0.045 | 0.054 | extracted trim array alone |
| Gain with the drawn gain-stage network (mV/fF) | 1.94 to 2.06 at typical | 1.9870 |  |  |  | extracted gain-stage network alone |
| Gain at the endpoints, model bench (mV/fF) |  | 1.9772 | 1.7970 | 1.8020 | 2.1943 | transistors, six blocks extracted |
| Gain of the model (mV/fF) |  | 1.9772 | 1.7972 | 1.8023 | 2.1943 | model |
| Model gain against transistors (%) | 1 | 0.0011 | 0.0099 | 0.0135 | 0.0016 | model |
| INL of the model (% of span) | 0.05, stretch | 0.0018 | 0.0029 | 0.0022 | 0.0036 | model |
| Dynamic range (dB) | 66, stretch | 68.5 | 66.9 | 68.9 | 69.9 | model |
| Settling of the model (us) |  | 0.804 | 1.060 | 0.871 | 0.637 | model |
| Offset-trim step of the model, 64 codes (mV) |  | 3.958 | 3.915 | 3.924 | 4.007 | model |
| Offset-trim DNL of the model (step) |  | 0.0495 | 0.0456 | 0.0456 | 0.0542 | model |
| Self-test step error of the model (%) |  | 0.83 | 0.89 | 0.67 | 0.88 | model |
| Gain at code 0 of the model (% from code 16) |  | -12.51 | -12.51 | -12.51 | -12.51 | model |
| Gain at code 31 of the model (% from code 16) |  | 11.84 | 11.81 | 11.81 | 11.87 | model |
| Gain step of the model (% of the gain at code 16) |  | 0.785 | 0.784 | 0.784 | 0.787 | model |

<!-- end of the analog table -->

The offset is the 3 sigma range of ten mismatch samples about their mean. INL figures under about 0.006 % of span are at the resolution of the runs, whose relative tolerance is ngspice's own 1e-3 (design notes). The noise figure is an estimate, because ngspice has no periodic noise analysis: the bench runs `.noise` with the gain stage in amplify and in autozero and adds the integrator through the double sampling, the amplifier's noise at the output sample, and the sample that autozero stores. The noise rows run at 125 C at each corner, so slow_hot and slow_cold give the same figure, and the sensor-range row takes the worst of a 1.6 pF or 2.4 pF base with 0.5 pF or 2.0 pF on `sen`. The gain moves with the MIM capacitance at the other corners, which the function row allows, and the gain trim takes it out: the `gain_trim` bench measures the gain at codes 16 and 0, picks the code nearest 2.00 mV/fF and measures it again there. The start-up after a 100 us ramp is zero at every corner, because the outputs are settled when the ramp ends.

The gain no longer depends on the capacitance that `sen` carries. Over a sensor base of 1.6 pF to 2.4 pF a side with 0.5 pF to 2.0 pF on `sen` it moves by 0.051 % at most (`sensor_range`), and a membrane sensor, whose C+ + C- grows by 236 fF at full scale, keeps the INL within 0.020 % of span (`membrane`); the held bias lines of the OTA raised that from 0.005 % (design notes). The trim step and DNL come from the six bit weights measured in the whole channel, and the self-test error is the largest departure of the 500 mV step at dC = 0 and at the far end of the range. Both are held at gain code 16 and scale with C1 at other codes.

The model's parameters come from block runs that the `model` bench makes at the same corner (the integrator with the bench sensor and the gain stage's load, the gain stage from a differential source with C1 read at gain code 0, 16 and each bit alone, `.noise`, and an AC run of `holt_trim` for the trim and self-test weights). Its gain is compared with the transistor channel run at -500 fF and +500 fF in the same bench, and it never reads the channel bench.

<!-- logic table, written by tools/datasheet_table.py -->

| Figure | Limit | Value | Source |
|---|---|---|---|
| Failed checks of the sequencer bench | 0 | 0 | RTL and model in Icarus |
| Frames checked whole | at least 64 | 67 | RTL and model in Icarus |
| Unknown output bits after reset | 0 | 0 | RTL in Icarus |
| Setup slack, slow corner (ns) | at least 0 | 103.361 | routed netlist, OpenSTA |
| Hold slack, slow corner (ns) | at least 0 | 0.3728 | routed netlist, OpenSTA |
| Setup slack, fast corner (ns) | at least 0 | 104.258 | routed netlist, OpenSTA |
| Hold slack, fast corner (ns) | at least 0 | 0.0968 | routed netlist, OpenSTA |
| Detailed-route violations | 0 | 0 | routed layout |

<!-- end of the logic table -->

The sequencer's bench runs the RTL and the model in Icarus over more than 64 frames, with four resets asserted in the middle of a frame and trim, self-test and gain settings written at random slots, torn writes across a frame capture among them. The flow is the stock OpenROAD flow on sg13g2_stdcell, timed after routing at the slow and fast Liberty corners with a 5 % derate.

Every planted fault is caught in the same run: the reversed common-mode feedback by `pm_cmfb`, the crossed gain-stage inputs by `model_gain`, the sign bit's trim group on `refp` by `trim_dnl`, both `inn` capacitors on `outp` by `gain_sensor_range`, the gain bits wired in reverse order by `gain_trimmed`, the early excitation edge by the sequencer bench, the open unit of the OTA's input pair by LVS in the OTA's configuration, and a Cfb unit drawn with its bottom plate on `outp` by LVS in the configuration of `holt_caps`. The six drawn blocks pass DRC with no error and match their schematics in LVS: the OTA is 94.0 um by 122.0 um (11,469 um²) with 559 fF of extracted wiring, the amplifier 116.7 um by 189.2 um (22,085 um²) with 736 fF, the bias generator 170.3 um by 107.0 um (18,211 um²) with 830 fF, the feedback network `holt_caps` 244.2 um by 190.0 um (46,395 um²) with 454 fF, the trim array 72.1 um by 74.1 um (5,339 um²) with 414 fF, and the gain-stage network 245.6 um by 188.7 um (46,345 um²) with 1,122 fF (same CI run).

The benches were also run at three crossings of the MOS and passive corners that the four sign-off corners do not reach (`make crossings`, recorded in `doc/crossings.rst`) before the gain trim and the drawn amplifier and bias generator. Of the new benches, only the bias generator's start-up and loop margin have been run there since.

Open items, including every part of the specification that is not built, are listed in `signoff/pending`, which CI prints.

## Commands

```
make layout           # build/gds/CELL.gds of the six drawn blocks
make extracted        # extractions with parallel fingers merged, for the channel benches
make channel          # the whole channel at the typical corner
make sequencer-bench  # the sequencer's self-checking bench, in Icarus
make sequencer-reset  # the reset test, in Icarus
make sequencer-flow   # the sequencer through the stock OpenROAD flow, with its slack
make crossings        # the block benches at the three corner crossings, outside CI
make datasheet-runs   # gain against temperature, supply and the pad capacitance on sen
make datasheet        # the tables of the datasheet and README and the curves, from make signoff and make datasheet-runs
make check            # unit tests beside signoff run on every configuration
```

`make check` is the test command of this project and the one that CI (`.ci/run`) runs. It builds the drawn blocks' GDS, their merged extractions and the sequencer's co-simulation first, because the configurations simulate them. `make layout-png` and `make sequencer-png` redraw the layout pictures in `doc/`. `make cases` rewrites the generated test inputs in `tests/cases/`.

## Tools

The project needs the sign-off command `signoff`, which runs the benches at the corners and with mismatch and judges each figure against the locked limits in `signoff/holt.limits.toml` and in the `signoff/NAME.limits.toml` of each drawn block (`holt_ota`, `holt_amp`, `holt_bias`, `holt_caps`, `holt_trim` and `holt_gain_network`; the lock also holds the limits of the blocks that are not drawn yet). For each drawn block it also runs the kit's KLayout DRC, LVS with Magic and Netgen, and capacitance extraction, and `signoff extract` gives the extractions that `make extracted` merges. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

It also needs ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, KLayout, Magic, Netgen, Yosys with its built-in slang front end, OpenROAD and OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2 platform, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and a Python with the `klayout` module for the layout scripts (`$PYTHON_EXE`, or python3 with the `klayout` package from PyPI). `make datasheet` also needs Matplotlib, which CI does not install because CI draws no curves.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block; parents hold instances only |
| `layout/` | the layout scripts of `holt_ota`, `holt_amp`, `holt_bias`, `holt_caps`, `holt_trim` and `holt_gain_network`, their shared layer table and PCell loading, and the script that draws layout pictures |
| `rtl/` | the phase sequencer in SystemVerilog |
| `model/` | the real-number model of the channel, its record testbench and the block decks of the `model` bench |
| `bench/` | ngspice decks, the bench and membrane sensors, the `d_cosim` wrapper and the sequencer's Icarus benches |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and the script that runs and times it |
| `tools/` | figures from waveforms, the trim, gain-trim and model benches and the model's parameter extraction, the merging of extracted fingers, the flow's figures and the datasheet's tables and curves |
| `tests/` | tests of the tools, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the channel and the drawn blocks, the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings, which CI does not run |
| `doc/` | datasheet, design review, design notes, the crossing runs, the record of the INL attempts and the pictures |
