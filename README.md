# HOLT

HOLT is a correlated-double-sampling readout for a differential capacitive pressure sensor, built as hard IP for an automotive sensor-interface chip on IHP SG13G2. It turns a sensor imbalance of ±500 fF into 0.5 V to 2.5 V at 2.00 mV/fF, from -40 C to 125 C and from 3.0 V to 3.6 V.

The sensor's outer plates are driven in opposite phase by 1.65 V steps, so only the imbalance ΔC puts charge on the common electrode. A fully differential charge integrator turns that charge into a differential voltage. A switched-capacitor gain stage samples the integrator after its reset and again after the excitation edge, and drives the difference to one output. The integrator's offset, its flicker noise and its reset noise are in both samples and cancel. The gain-stage amplifier stores its own offset in the same reset phase.

```
            vex 1.65 V                     vcm 1.5 V
               |                               |
   exp --+  +--------------+   outp   +------------------+
 sensor  +--| holt_switches|--------->| holt_gain_network|
   exn --+  | holt_caps    |   outn   |  C1 4 pF, C2 2 pF|---> vout
   sen -----| holt_ota     |--------->| holt_amp         |
            +--------------+          +------------------+
             holt_integrator            holt_gain_stage
                   ^   ^                      ^
       holt_bias --+   +--- holt_shifter x5 --+--- sg13g2_buf_2 x5 --- holt_sequencer (rtl/)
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
| sen | input | about 1.5 V | sensor common electrode, to carry 1.0 pF of pad and wiring |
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

While `rst_n` is low, `rst` is high and every other phase is low.

## Results

The table holds the figures of `signoff run signoff/holt.toml` (verdict SIGNOFF OPEN) and `signoff run signoff/holt_ota.toml` (verdict SIGNOFF PASS), run at commit a0835a6 on 2026-12-23. `.ci/run` repeated both in a clean clone at commit 42cea62 with the same figures, in 8 minutes on 8 cores. Every figure comes from transistors, with the sequencer running in Icarus through `d_cosim`. The integrator OTA `holt_ota` is its extracted layout in every bench, and the other blocks are schematics. No figure comes from the model, which does not exist yet.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Met |
|---|---|---|---|---|---|---|
| Function error (% of span) | 3 at typical, 10 at every corner | 0.119 | 3.41 | 3.37 | 3.98 | yes |
| Gain (mV/fF) | 1.94 to 2.06 at typical | 1.9986 | | | | yes |
| INL (% of span) | 0.1 | 0.0012 | 0.026 | 0.006 | 0.056 | yes, with the extracted OTA |
| Offset, mean and 3 sigma of 10 samples (fF) | ±10 | -2.10 to 0.36 | -1.80 to 0.75 | -1.87 to 0.69 | -2.57 to -0.21 | yes |
| Output noise at 125 C, estimate (uV rms) | 400 | 263 | 255 | 255 | 280 | yes |
| Settling to 0.05 % (us) | 1.5 | 0.71 | 0.93 | 0.76 | 0.58 | yes, with the extracted OTA |
| Integrator OTA phase margin, worst of four loads (deg) | 60 | 90.8 | 92.4 | 90.3 | 90.2 | yes, with the extracted OTA |
| Common-mode loop phase margin, worst of four loads (deg) | 50 | 81.6 | 81.9 | 82.6 | 81.0 | yes, with the extracted OTA |
| Gain-stage amplifier phase margin (deg) | 50 | 101.9 | 92.5 | 108.7 | 106.2 | yes |
| Power at 3.3 V, 27 C (mW) | 2.6 | 2.17 | | | | yes |
| Bias start-up after a 1 us ramp (us) | 20 | 1.81 | 2.77 | 2.06 | 1.29 | yes |

The drawn OTA passes DRC with no error and matches its schematic in LVS. It is 89.9 um by 116 um (10,426 um²), and its extraction carries 512 fF of wiring. Its own configuration holds the row `pm_ota_drawn`, which gives the same margins as `pm_ota` above.

The noise figure is an estimate, because ngspice has no periodic noise analysis. The bench runs `.noise` with the gain stage in amplify and in autozero and prints three terms beside the total: the integrator through the double sampling, the amplifier's noise at the output sample, and the sample that autozero stores on the amplifier inputs. The noise row is run at 125 C at each corner, so slow_hot and slow_cold give the same figure. The gain moves with the MIM capacitance at the other corners (1.866 mV/fF at slow_hot, 1.867 mV/fF at slow_cold and 2.151 mV/fF at fast_cold in the same run), which the function row allows. The start-up after a 100 us ramp is zero at every corner, because the outputs are settled when the ramp ends. The rows of the model, the sequencer bench, its reset test and its flow have no bench yet and stay open.

Every block bench was also run at three crossings of the MOS and passive corners that the four sign-off corners do not reach (`make crossings`, recorded in `doc/crossings.rst`), and each met its row there.

Open items, including every row that is not met or not built, are listed in `signoff/pending`, which CI prints.

## Commands

```
make layout      # build/gds/holt_ota.gds from the layout script
make channel     # the whole channel at the typical corner
make crossings   # every block bench at the three corner crossings, outside CI
make check       # unit tests, then signoff run on every configuration
```

`make check` is the test command of this project and the one that CI (`.ci/run`) runs. It builds the OTA's GDS first, because both configurations simulate its extraction. `make layout-png` redraws `doc/holt_ota_layout.png` from the GDS. `make pad` repeats the channel run with 1.2 pF instead of 1 pF on `sen`. The on-chip balance capacitor matches 1.0 pF, and each 0.1 pF more on `sen` lowers the gain by about 0.6 % (`doc/design_review.rst`).

## Tools

The project needs the sign-off command `signoff`, which runs the benches at the corners and with mismatch and judges each figure against the locked limits in `signoff/holt.limits.toml` and `signoff/holt_ota.limits.toml`. For the drawn OTA it also runs the kit's KLayout DRC, LVS with Magic and Netgen, and capacitance extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

It also needs ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, KLayout, Magic, Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy and pytest, and a Python with the `klayout` module for the layout script (`$PYTHON_EXE`, or python3 with the `klayout` package from PyPI).

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block; parents hold instances only |
| `layout/` | the layout script of `holt_ota` and the script that draws its picture |
| `rtl/` | the phase sequencer in SystemVerilog |
| `bench/` | ngspice decks, the bench sensor and the `d_cosim` wrapper of the sequencer |
| `tools/` | the script that turns the channel waveform into figures |
| `tests/` | tests of that script, with their generated cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the channel and the drawn OTA, the locked limits and the pending list |
| `crossings/` | the configuration of the corner crossings, which CI does not run |
| `doc/` | design review, design notes, the crossing runs and the layout picture |
