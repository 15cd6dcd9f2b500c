#!/usr/bin/env python3
"""Curves of the HOLT datasheet, drawn from the waveforms of sign-off runs."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_figures as figures  # noqa: E402
import model_figures  # noqa: E402
from trim_figures import CODES, level  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
COLOURS = {"typical": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
CORNER_CONDITIONS = [("slow_hot", 125, 3.0), ("slow_cold", -40, 3.0), ("fast_cold", -40, 3.6)]
SIZE = (6.4, 3.6)
DPI = 100
DOUBLE_SAMPLING_DELAY = 2.25e-6   # s, opening of autozero to the output sample


def channel_wave(folder):
    path = os.path.join(folder, "channel.txt")
    return figures.read_waveform(path, figures.CHANNEL_COLUMNS)


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"made by tools/datasheet_plots.py from {source}"})
    plt.close(figure)
    print(f"wrote {path}")


# TRANSFER AND INL

def transfer(results, out):
    figure, (top, bottom) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        wave = channel_wave(run_folder(os.path.join(results, "spec", "channel"), corner))
        _, delta, outputs = figures.samples(wave, 2)
        low, high = figures.endpoint_points(delta, outputs)
        line = low + (high - low) * (delta + figures.FULL_SCALE_FF) / (2 * figures.FULL_SCALE_FF)
        order = np.argsort(delta)
        top.plot(delta[order], outputs[order], "o-", markersize=3, color=COLOURS[corner], label=corner)
        inl = (outputs - line) / figures.SPAN * 100
        bottom.plot(delta[order], inl[order], "o-", markersize=3, color=COLOURS[corner], label=corner)

    top.set_xlabel("dC (fF)")
    top.set_ylabel("vout at the fall of valid (V)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7)
    bottom.set_xlabel("dC (fF)")
    bottom.set_ylabel("INL (% of 2 V span)")
    bottom.grid(True, alpha=0.3)
    save(figure, os.path.join(out, "datasheet_transfer.png"), results)


# SETTLING

def settling(results, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        wave = channel_wave(run_folder(os.path.join(results, "spec", "channel"), corner))
        edges, delta, outputs = figures.samples(wave, 2)
        time, vout, exh = wave["time"], wave["v(vout)"], wave["v(exh)"]
        rises = figures.crossings(time, exh, 0.5 * np.max(exh), rising=True)
        sample = edges[np.argmax(delta)]
        start = rises[rises < sample][-1]
        target = figures.value_at(time, vout, sample)
        window = (time >= start) & (time <= sample)
        error = np.abs(vout[window] - target) / figures.FULL_SCALE_STEP * 100
        axes.semilogy((time[window] - start) * 1e6, np.maximum(error, 1e-4), color=COLOURS[corner], label=corner)

    axes.axhline(0.05, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(1.5, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time after the rise of exh (us)")
    axes.set_ylabel("|vout - sample| (% of 1 V step)")
    axes.set_ylim(1e-3, 200)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, os.path.join(out, "datasheet_settling.png"), results)


# NOISE

def printed(log, names):
    values = {}
    with open(log) as handle:
        for line in handle:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in names:
                values[parts[0].strip()] = float(parts[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise figures.WaveformError(f"{log}: no line for {', '.join(missing)}")
    return values


def noise(results, out):
    folder = run_folder(os.path.join(results, "spec", "noise"), "typical_temp_125")
    path = os.path.join(folder, "noise.txt")
    if not os.path.isfile(path):
        raise figures.WaveformError(f"{path}: no such noise file")
    logged = printed(os.path.join(folder, "run.log"), ["c1_pf", "c2_pf", "noise_uv"])
    referral = (logged["c1_pf"] + logged["c2_pf"]) / logged["c2_pf"]
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise figures.WaveformError(f"{path}: expected four numeric columns")
    frequency, channel, amplifier, stored = data.T

    double = 4 * np.sin(np.pi * frequency * DOUBLE_SAMPLING_DELAY) ** 2
    single = 2 * np.sin(np.pi * frequency * DOUBLE_SAMPLING_DELAY) ** 2
    terms = {
        "integrator, double sampled": (channel ** 2 - amplifier ** 2) * double,
        "amplifier at the sample": amplifier ** 2 * single,
        "stored at autozero": referral ** 2 * stored ** 2 * single,
    }
    total = sum(terms.values())
    cumulative = np.sqrt(np.concatenate([[0], np.cumsum(np.diff(frequency) * 0.5 * (total[1:] + total[:-1]))]))

    # The deck integrates the same densities, so the two estimates must agree.
    if abs(cumulative[-1] * 1e6 / logged["noise_uv"] - 1) > 0.01:
        raise figures.WaveformError(f"{path}: {cumulative[-1] * 1e6:.1f} uV against {logged['noise_uv']:.1f} uV in the run")
    print(f"noise estimate = {cumulative[-1] * 1e6:.1f} uV rms")

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.loglog(frequency, channel * 1e9, color="black", label="channel at vout, amplify")
    left.loglog(frequency, amplifier * 1e9, color="tab:orange", label="gain stage alone, amplify")
    left.loglog(frequency, referral * stored * 1e9, color="tab:green", label="autozero sample, referred")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel(".noise density (nV/rtHz)")
    left.set_ylim(1, 1e5)
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=6)
    right.semilogx(frequency, cumulative * 1e6, color="black")
    right.axhline(400, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("sampled estimate up to f (uV rms)")
    right.grid(True, which="both", alpha=0.3)
    save(figure, os.path.join(out, "datasheet_noise.png"), path)


# GAIN AGAINST TEMPERATURE AND SUPPLY

def sweep_gain(folder):
    wave = channel_wave(folder)
    _, delta, outputs = figures.samples(wave, 2)
    return figures.gain_mv_ff(delta, outputs)


def run_folder(bench_folder, name):
    """The run folder of one corner and --at value, whose number signoff may print as 125 or 125.0."""
    if not os.path.isdir(bench_folder):
        raise figures.WaveformError(f"{bench_folder}: no such folder")
    found = [entry for entry in os.listdir(bench_folder) if entry == name or entry == name + ".0"]
    if len(found) != 1:
        raise figures.WaveformError(f"{bench_folder}: no single run named {name}")
    return os.path.join(bench_folder, found[0])


def gain(results, sweeps, out):
    typical = sweep_gain(run_folder(os.path.join(results, "spec", "channel"), "typical"))
    temperature_runs = os.path.join(sweeps, "temp", "spec", "channel")
    supply_runs = os.path.join(sweeps, "vdd", "spec", "channel")
    temperatures = [-40, 27, 125]
    by_temperature = [sweep_gain(run_folder(temperature_runs, "typical_temp_-40")), typical,
                      sweep_gain(run_folder(temperature_runs, "typical_temp_125"))]
    supplies = [3.0, 3.3, 3.6]
    by_supply = [sweep_gain(run_folder(supply_runs, "typical_vdd_3.0")), typical,
                 sweep_gain(run_folder(supply_runs, "typical_vdd_3.6"))]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    left.plot(temperatures, by_temperature, "o-", color="black", label="tt, 3.3 V")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("gain (mV/fF)")
    right.plot(supplies, by_supply, "o-", color="black", label="tt, 27 C")
    right.set_xlabel("vdd (V)")

    # The other corners move the MIM capacitors with the transistors.
    for corner, temperature, supply in CORNER_CONDITIONS:
        value = sweep_gain(run_folder(os.path.join(results, "spec", "channel"), corner))
        left.plot(temperature, value, "s", color=COLOURS[corner], label=corner)
        right.plot(supply, value, "s", color=COLOURS[corner], label=corner)
    left.legend(fontsize=7)
    for axes in (left, right):
        axes.axhline(1.94, color="grey", linestyle="--", linewidth=0.8)
        axes.axhline(2.06, color="grey", linestyle="--", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    for t, value in zip(temperatures, by_temperature):
        print(f"gain at {t} C = {value:.4f} mV/fF")
    for v, value in zip(supplies, by_supply):
        print(f"gain at {v} V = {value:.4f} mV/fF")
    save(figure, os.path.join(out, "datasheet_gain.png"), f"{results} and {sweeps}")


# CAPACITANCE ON SEN

def pad(results, sweeps):
    runs = os.path.join(sweeps, "pad", "spec", "channel")
    gains = {0.5: sweep_gain(run_folder(runs, "typical_sen_pad_0.5p")),
             1.0: sweep_gain(run_folder(os.path.join(results, "spec", "channel"), "typical")),
             2.0: sweep_gain(run_folder(runs, "typical_sen_pad_2p"))}
    for picofarad, value in gains.items():
        print(f"gain with {picofarad} pF on sen = {value:.4f} mV/fF")
    slope = (gains[2.0] - gains[0.5]) / gains[1.0] / 15 * 100
    print(f"gain sensitivity = {slope:.3f} % per 0.1 pF on sen")


# OFFSET TRIM OF THE MODEL

def trim(results, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(run_folder(os.path.join(results, "spec", "model"), corner), "model", "model_trim_record.txt")
        table = model_figures.trim_table(model_figures.read_record(path, model_figures.TRIM_COLUMNS))
        outputs = np.array([level(table, code=code) for code in CODES])
        codes = np.array(list(CODES))
        step = (outputs[-1] - outputs[0]) / (len(codes) - 1)
        left.plot(codes, (outputs - level(table)) * 1e3, "-", color=COLOURS[corner], label=corner)
        right.plot(codes[1:] - 0.5, (np.diff(outputs) - step) / step, ".-", color=COLOURS[corner], label=corner)
        print(f"model trim step at {corner} = {step * 1e3:.4f} mV")

    left.set_xlabel("trim code")
    left.set_ylabel("vout less vout at code 0 (mV)")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    right.set_xlabel("trim code")
    right.set_ylabel("DNL (step)")
    right.grid(True, alpha=0.3)
    save(figure, os.path.join(out, "datasheet_trim.png"), results)


# GAIN CODES OF THE MODEL

def gain_codes(results, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = os.path.join(run_folder(os.path.join(results, "spec", "model"), corner), "model", "model_gain_record.txt")
        gains = model_figures.gain_codes(model_figures.read_record(path, model_figures.GAIN_COLUMNS))
        axes.plot(list(model_figures.GAIN_CODES), gains, ".-", color=COLOURS[corner], label=corner)
        print(f"model gain at {corner}: code 0 {gains[0]:.4f}, code 16 {gains[16]:.4f}, code 31 {gains[-1]:.4f} mV/fF")
    axes.axhline(2.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("gain code")
    axes.set_ylabel("gain (mV/fF)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, os.path.join(out, "datasheet_gain_codes.png"), results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="out folder of signoff run signoff/holt.toml")
    parser.add_argument("sweeps", help="out folder of make datasheet-runs")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        transfer(args.results, args.out)
        settling(args.results, args.out)
        noise(args.results, args.out)
        gain(args.results, args.sweeps, args.out)
        pad(args.results, args.sweeps)
        trim(args.results, args.out)
        gain_codes(args.results, args.out)
    except figures.WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
