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

## Results

The table holds the figures of `signoff run signoff/holt.toml` (CI, 2026-12-22) on the transistor schematics of every block, with the sequencer running in Icarus through `d_cosim`. The OTA is not drawn yet, so no figure comes from an extracted layout, and no figure comes from the model, which is not built yet.

RESULTS_TABLE

Open items, including every row that is not met or not built, are listed in `signoff/pending`, which CI prints.

## Commands

```
make channel     # the whole channel at the typical corner
make check       # unit tests, then signoff run on every configuration
```

`make check` is the test command of this project and the one that CI (`.ci/run`) runs. `make pad` repeats the channel run with 1.2 pF instead of 1 pF on `sen`.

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
