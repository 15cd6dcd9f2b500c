# HOLT

HOLT is a correlated-double-sampling readout for a differential capacitive pressure sensor, built as hard IP for an automotive sensor-interface chip on IHP SG13G2. It turns a sensor imbalance of ±500 fF into 0.5 V to 2.5 V at 2.00 mV/fF, from -40 C to 125 C and from 3.0 V to 3.6 V.

The sensor's outer plates are driven in opposite phase by 1.65 V steps, so only the imbalance ΔC puts charge on the common electrode. A fully differential charge integrator turns that charge into a differential voltage. A switched-capacitor gain stage samples the integrator after its reset and again after the excitation edge, and drives the difference to one output. The integrator's offset, its flicker noise and its reset noise are in both samples and cancel. The gain-stage amplifier stores its own offset in the same reset phase.

The whole feedback capacitor of the integrator sits on `sen`, and the other input follows only the output common mode, so the input common mode stays put and the gain does not depend on the sensor's base capacitance, its pads or the sum C+ + C- of a membrane sensor. A 6-bit offset trim moves `vout` by 4 mV a step, and a self-test moves it by 500 mV toward mid-scale.

```
            vex 1.65 V                     vcm 1.5 V
               |                               |
   exp --+  +--------------+   outp   +------------------+
 sensor  +--| holt_switches|--------->| holt_gain_network|
   exn --+  | holt_caps    |   outn   |  C1 4 pF, C2 2 pF|---> vout
   sen -----| holt_trim    |--------->| holt_amp         |
            | holt_ota     |          +------------------+
            +--------------+            holt_gain_stage
             holt_integrator                  ^
              ^   ^     ^                     |
  holt_bias --+   |     +-- holt_shifter x5 --+--- sg13g2_buf_2 x5 ---+
                  +-- holt_static_shifter x8 -------------------------+--- holt_sequencer (rtl/)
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

While `rst_n` is low, `rst` is high and every other phase is low. After release the sequencer starts at slot 0 on the next frame edge that comes at least three `clk` periods later. In that first frame `rst` stays high through slot 0 and `exh` stays low until slot 15.

`trim`, `st` and `st_neg` are sampled at every frame start. A new setting is taken only when two successive samples agree, and it reaches the analog side in slot 4 of the next frame, while the integrator is reset and the plates rest, so a setting written in frame k applies from frame k+2. Reset clears the setting to code 0 with the self-test off, the state at which every row is held.

## Results

The datasheet, `doc/datasheet.rst`, gives every figure at every corner with its source, the curves and the conditions. The tables below follow it. They hold the figures of `signoff run signoff/holt.toml` and `signoff run signoff/holt_ota.toml`, both ending SIGNOFF PASS, run by `.ci/run` in a clean clone at commit 764ace9 on 2026-12-23, which took 15 minutes on 8 cores. The integrator OTA `holt_ota` is its extracted layout in every transistor bench, and the other analog blocks are schematics. The sequencer runs in Icarus through `d_cosim` in the channel benches.

| Figure | Limit | typical | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| Gain (mV/fF) | 1.94 to 2.06 at typical | 1.9940 | 1.8611 | 1.8647 | 2.1456 | transistors, extracted OTA |
| Function error (% of span) | 3 at typical, 10 elsewhere | 0.232 | 3.517 | 3.432 | 3.784 | transistors, extracted OTA |
| INL (% of span) | 0.1 | 0.0014 | 0.0023 | 0.0023 | 0.0019 | transistors, extracted OTA |
| Offset, 3 sigma of 10 samples (fF) | -10 to 10 | -2.13 to 0.37 | -1.83 to 0.76 | -1.90 to 0.69 | -2.61 to -0.20 | transistors, extracted OTA |
| Output noise at 125 C, estimate (uV rms) | 400 | 263.0 | 256.3 | 256.3 | 281.4 | transistors, extracted OTA |
| Settling to 0.05 % (us) | 1.5 | 0.712 | 0.939 | 0.779 | 0.559 | transistors, extracted OTA |
| Power at 3.3 V and 27 C (mW) | 2.6 at typical | 2.168 |  |  |  | transistors, extracted OTA |
| Integrator OTA phase margin (deg) | 60 | 90.6 | 92.1 | 90.1 | 90.1 | transistors, extracted OTA |
| Common-mode loop phase margin (deg) | 50 | 79.8 | 79.3 | 82.0 | 79.3 | transistors, extracted OTA |
| Gain-stage amplifier phase margin (deg) | 50 | 101.9 | 92.5 | 108.7 | 106.2 | transistors, schematic |
| Bias start-up after a 1 us ramp (us) | 20 | 1.82 | 2.77 | 2.07 | 1.30 | transistors, schematic |
| Drawn OTA phase margin (deg) | 60 | 90.6 | 92.1 | 90.1 | 90.1 | extracted OTA alone |
| Gain at the endpoints, model bench (mV/fF) |  | 1.9940 | 1.8611 | 1.8647 | 2.1456 | transistors, extracted OTA |
| Gain of the model (mV/fF) |  | 1.9940 | 1.8611 | 1.8647 | 2.1456 | model |
| Model gain against transistors (%) | 1 | 0.0005 | 0.0010 | 0.0010 | 0.0003 | model |
| INL of the model (% of span) | 0.05, stretch | 0.0015 | 0.0023 | 0.0020 | 0.0026 | model |
| Dynamic range (dB) | 66, stretch | 69.3 | 67.9 | 69.7 | 70.2 | model |
| Settling of the model (us) |  | 0.726 | 0.946 | 0.789 | 0.584 | model |

The offset is the 3 sigma range of ten mismatch samples about their mean. The noise figure is an estimate, because ngspice has no periodic noise analysis: the bench runs `.noise` with the gain stage in amplify and in autozero and adds the integrator through the double sampling, the amplifier's noise at the output sample, and the sample that autozero stores. The noise row runs at 125 C at each corner, so slow_hot and slow_cold give the same figure. The gain moves with the MIM capacitance at the other corners, which the function row allows. The start-up after a 100 us ramp is zero at every corner, because the outputs are settled when the ramp ends. The on-chip balance capacitor matches 1.0 pF on `sen`, and the gain falls by 0.58 % for each 0.1 pF added there (datasheet, capacitance on sen).

The model's parameters come from block runs that the `model` bench makes at the same corner (the integrator with the bench sensor and the gain stage's load, the gain stage from a differential source, and `.noise`). Its gain is compared with the transistor channel run at -500 fF and +500 fF in the same bench, and it never reads the channel bench.

| Figure | Limit | Value | Source |
|---|---|---|---|
| Failed checks of the sequencer bench | 0 | 0 | RTL and model in Icarus |
| Frames checked whole | at least 64 | 67 | RTL and model in Icarus |
| Unknown output bits after reset | 0 | 0 | RTL in Icarus |
| Setup slack, slow corner (ns) | at least 0 | 103.388 | routed netlist, OpenSTA |
| Hold slack, slow corner (ns) | at least 0 | 0.3817 | routed netlist, OpenSTA |
| Setup slack, fast corner (ns) | at least 0 | 104.267 | routed netlist, OpenSTA |
| Hold slack, fast corner (ns) | at least 0 | 0.0998 | routed netlist, OpenSTA |
| Detailed-route violations | 0 | 0 | routed layout |

The sequencer's bench runs the RTL and the model in Icarus over more than 64 frames, with four resets asserted in the middle of a frame. The flow is the stock OpenROAD flow on sg13g2_stdcell, timed after routing at the slow and fast Liberty corners with a 5 % derate.

Every planted fault is caught: the reversed common-mode feedback by `pm_cmfb`, the crossed gain-stage inputs by `model_gain`, the early excitation edge by the sequencer bench, and the open unit of the OTA's input pair by LVS in the OTA's configuration. The drawn OTA passes DRC with no error and matches its schematic in LVS. It is 89.9 um by 116 um (10,426 um² in the same CI run), and its extraction carries 512 fF of wiring.

The blocks that see the integrator were also run at three crossings of the MOS and passive corners that the four sign-off corners do not reach (`make crossings`, recorded in `doc/crossings.rst`), and each met its row there.

Open items, including every part of the specification that is not built, are listed in `signoff/pending`, which CI prints.

## Commands

```
make layout           # build/gds/holt_ota.gds from the layout script
make channel          # the whole channel at the typical corner
make sequencer-bench  # the sequencer's self-checking bench, in Icarus
make sequencer-reset  # the reset test, in Icarus
make sequencer-flow   # the sequencer through the stock OpenROAD flow, with its slack
make crossings        # the block benches at the three corner crossings, outside CI
make datasheet-runs   # gain against temperature, supply and the capacitance on sen
make datasheet        # the datasheet's curves, from make signoff and make datasheet-runs
make check            # unit tests, then signoff run on every configuration
```

`make check` is the test command of this project and the one that CI (`.ci/run`) runs. It builds the OTA's GDS and the sequencer's co-simulation first, because the configurations simulate both. `make layout-png` and `make sequencer-png` redraw the layout pictures in `doc/`. `make cases` rewrites the generated test inputs in `tests/cases/`.

## Tools

The project needs the sign-off command `signoff`, which runs the benches at the corners and with mismatch and judges each figure against the locked limits in `signoff/holt.limits.toml` and `signoff/holt_ota.limits.toml`. For the drawn OTA it also runs the kit's KLayout DRC, LVS with Magic and Netgen, and capacitance extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

It also needs ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, KLayout, Magic, Netgen, Yosys with its built-in slang front end, OpenROAD and OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2 platform, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and a Python with the `klayout` module for the layout scripts (`$PYTHON_EXE`, or python3 with the `klayout` package from PyPI). `make datasheet` also needs Matplotlib, which CI does not install because CI draws no curves.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block; parents hold instances only |
| `layout/` | the layout script of `holt_ota` and the script that draws layout pictures |
| `rtl/` | the phase sequencer in SystemVerilog |
| `model/` | the real-number model of the channel, its record testbench and the block decks of the `model` bench |
| `bench/` | ngspice decks, the bench sensor, the `d_cosim` wrapper and the sequencer's Icarus benches |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and the script that runs and times it |
| `tools/` | figures from waveforms, the model bench and its parameter extraction, the flow's figures and the datasheet's tables and curves |
| `tests/` | tests of the tools, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the channel and the drawn OTA, the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings, which CI does not run |
| `doc/` | datasheet, design review, design notes, the crossing runs, the record of the INL attempts and the pictures |
