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

The table holds the figures of `signoff run signoff/holt.toml`, run by `.ci/run` in a clean clone on 2026-12-22 (verdict SIGNOFF OPEN). Every figure comes from the transistor schematics of the blocks, with the sequencer running in Icarus through `d_cosim`. None comes from an extracted layout or from the model, because neither exists yet.

| Row | Limit | typical | slow_hot | slow_cold | fast_cold | Met |
|---|---|---|---|---|---|---|
| Function error (% of span) | 3 at typical, 10 at every corner | 0.105 | 3.40 | 3.36 | 3.98 | yes |
| Gain (mV/fF) | 1.94 to 2.06 at typical | 1.9991 | | | | yes |
| INL (% of span) | 0.1 | 0.0006 | 0.026 | 0.004 | 0.047 | yes, on the schematic |
| Offset, mean and 3 sigma of 10 samples (fF) | ±10 | -2.21 to 0.32 | -1.93 to 0.71 | -2.00 to 0.64 | -2.66 to -0.25 | yes |
| Output noise at 125 C, estimate (uV rms) | 400 | 369 | 369 | 369 | 383 | yes |
| Settling to 0.05 % (us) | 1.5 | 0.65 | 0.87 | 0.68 | 0.52 | yes, on the schematic |
| Integrator OTA phase margin, worst of four loads (deg) | 60 | 92.0 | 93.4 | 91.7 | 91.5 | yes |
| Common-mode loop phase margin, worst of four loads (deg) | 50 | 84.1 | 84.4 | 84.9 | 83.5 | yes |
| Gain-stage amplifier phase margin (deg) | 50 | 100.7 | 93.2 | 106.3 | 103.9 | yes |
| Power at 3.3 V, 27 C (mW) | 2.6 | 1.84 | | | | yes |
| Bias start-up after a 1 us ramp (us) | 20 | 0.39 | 0.57 | 0.41 | 0.36 | yes |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench weights the `.noise` spectrum at `vout` in the amplify phase by the double sampling and adds the charge sampled when autozero opens. The noise row is run at 125 C at each corner, so slow_hot and slow_cold give the same figure. The gain moves with the MIM capacitance at the other corners (1.867 mV/fF at slow_hot, 1.868 mV/fF at slow_cold and 2.152 mV/fF at fast_cold, channel bench in the same run), which the function row allows. The INL and settling rows ask for the extracted core. The OTA is not drawn yet, so these two are met only on the schematic. The rows of the model, the sequencer bench, its reset test and its flow have no bench yet and stay open.

Open items, including every row that is not met or not built, are listed in `signoff/pending`, which CI prints.

## Commands

```
make channel     # the whole channel at the typical corner
make check       # unit tests, then signoff run on every configuration
```

`make check` is the test command of this project and the one that CI (`.ci/run`) runs. `make pad` repeats the channel run with 1.2 pF instead of 1 pF on `sen`. The on-chip balance capacitor matches 1.0 pF, and each 0.1 pF more on `sen` lowers the gain by about 0.55 % (`doc/design_review.rst`).

## Tools

The project needs the sign-off command `signoff`, which runs the benches at the corners and with mismatch and judges each figure against the locked limits in `signoff/holt.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

It also needs ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit per block; parents hold instances only |
| `rtl/` | the phase sequencer in SystemVerilog |
| `bench/` | ngspice decks, the bench sensor and the `d_cosim` wrapper of the sequencer |
| `tools/` | the script that turns the channel waveform into figures |
| `tests/` | tests of that script, with their generated cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
