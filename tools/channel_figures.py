#!/usr/bin/env python3
"""Figures of the HOLT channel from a transient written by ngspice wrdata."""

import argparse
import math
import os
import sys

import numpy as np

VCM = 1.5              # V, ideal output at zero input
GAIN_IDEAL = 2.0e-3    # V/fF
SPAN = 2.0             # V, output span for -500 to +500 fF
FULL_SCALE_FF = 500.0
FULL_SCALE_STEP = GAIN_IDEAL * FULL_SCALE_FF     # V
SETTLE_TOLERANCE = 0.0005 * FULL_SCALE_STEP      # 0.05 % of the full-scale step
DC_UNIT_FF = 1000.0    # the bench's dc node carries dC in pF

CHANNEL_COLUMNS = ["time", "v(vout)", "v(valid)", "v(exh)", "v(dc)",
                   "v(vdd)", "v(vddd)", "i(vdd)", "i(vddd)"]
OFFSET_COLUMNS = ["time", "v(vout)", "v(valid)", "v(dc)", "v(vcm)"]
MEMBRANE_COLUMNS = ["time", "v(vout)", "v(valid)", "v(dc)"]
RANGE_COLUMNS = ["time", "v(vout)", "v(valid)", "v(dc)", "v(dbase)", "v(dpad)"]

# Sensors of the sensor_range bench, by their base and pad steps from the bench sensor in pF
RANGE_SENSORS = {"bench": (0.0, 0.0), "low": (-0.4, -0.5), "high": (0.4, 1.0)}


class WaveformError(Exception):
    pass


# READING

def read_waveform(path, columns):
    """Return a dict of arrays for the named columns of a wrdata file."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")

    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}: row {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}: row {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")

    wave = {name: data[:, header.index(name)] for name in columns}
    if np.any(np.diff(wave["time"]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return wave


# EVENTS

def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def samples(wave, skip):
    """Output and dC at each falling edge of valid, after the warm-up frames."""
    half = 0.5 * np.max(wave["v(valid)"])
    if half <= 0:
        raise WaveformError("valid never rises")
    edges = crossings(wave["time"], wave["v(valid)"], half, rising=False)
    if len(edges) <= skip:
        raise WaveformError(f"only {len(edges)} valid edges, {skip} are warm-up")
    edges = edges[skip:]
    outputs = np.array([value_at(wave["time"], wave["v(vout)"], t) for t in edges])
    delta = np.array([value_at(wave["time"], wave["v(dc)"], t) * DC_UNIT_FF for t in edges])
    return edges, delta, outputs


# FIGURES

def endpoint_points(delta, outputs):
    low = np.nonzero(np.isclose(delta, -FULL_SCALE_FF, atol=1.0))[0]
    high = np.nonzero(np.isclose(delta, FULL_SCALE_FF, atol=1.0))[0]
    if len(low) == 0 or len(high) == 0:
        raise WaveformError("the sweep does not reach both -500 fF and +500 fF")
    return float(np.mean(outputs[low])), float(np.mean(outputs[high]))


def gain_mv_ff(delta, outputs):
    low, high = endpoint_points(delta, outputs)
    return (high - low) / (2 * FULL_SCALE_FF) * 1e3


def inl_pct(delta, outputs):
    low, high = endpoint_points(delta, outputs)
    line = low + (high - low) * (delta + FULL_SCALE_FF) / (2 * FULL_SCALE_FF)
    return float(np.max(np.abs(outputs - line))) / SPAN * 100


def function_error_pct(delta, outputs):
    ideal = VCM + GAIN_IDEAL * delta
    return float(np.max(np.abs(outputs - ideal))) / SPAN * 100


def settle_us(wave, edges):
    """Worst time from the excitation edge until vout stays within tolerance of its sample."""
    time, vout = wave["time"], wave["v(vout)"]
    half = 0.5 * np.max(wave["v(exh)"])
    excitations = crossings(time, wave["v(exh)"], half, rising=True)
    worst = 0.0
    for sample_time in edges:
        before = excitations[excitations < sample_time]
        if len(before) == 0:
            raise WaveformError(f"no excitation edge before the sample at {sample_time:.4g} s")
        start = before[-1]
        target = value_at(time, vout, sample_time)
        window = (time >= start) & (time <= sample_time)
        outside = np.nonzero(window & (np.abs(vout - target) > SETTLE_TOLERANCE))[0]
        if len(outside) == 0:
            settled = start
        else:
            last = outside[-1]
            settled = time[min(last + 1, len(time) - 1)]
        worst = max(worst, settled - start)
    return worst * 1e6


def power_mw(wave, edges):
    """Supply power over the whole frames between the first and last samples."""
    time = wave["time"]
    if len(edges) < 2:
        raise WaveformError("power needs two samples")
    window = (time >= edges[0]) & (time <= edges[-1])
    power = -(wave["v(vdd)"] * wave["i(vdd)"] + wave["v(vddd)"] * wave["i(vddd)"])
    energy = np.trapezoid(power[window], time[window])
    return energy / (time[window][-1] - time[window][0]) * 1e3


def offset_ff(wave, skip):
    """Input-referred offset at dC = 0, through the slope from 0 to +500 fF of the same run."""
    edges, delta, outputs = samples(wave, skip)
    zero = np.nonzero(np.isclose(delta, 0.0, atol=1.0))[0]
    high = np.nonzero(np.isclose(delta, FULL_SCALE_FF, atol=1.0))[0]
    if len(zero) == 0 or len(high) == 0:
        raise WaveformError("the run needs samples at dC = 0 and at +500 fF")
    gain = (np.mean(outputs[high]) - np.mean(outputs[zero])) / FULL_SCALE_FF
    if gain == 0:
        raise WaveformError("zero gain")
    vcm = np.array([value_at(wave["time"], wave["v(vcm)"], t) for t in edges[zero]])
    return float(np.mean((outputs[zero] - vcm) / gain))


def warmup_change_mv(wave, skip):
    """Change of the output from the last warm-up frame to the first measured one, both at dC = 0."""
    if skip < 1:
        raise WaveformError("no warm-up frame to compare with")
    edges, delta, outputs = samples(wave, skip - 1)
    if len(edges) < 2 or not np.all(np.isclose(delta[:2], 0.0, atol=1.0)):
        raise WaveformError("the last warm-up frame and the first measured one are not both at dC = 0")
    return float(outputs[1] - outputs[0]) * 1e3


def sensor_gains(wave, skip):
    """Endpoint gain of each sensor of the sensor_range bench, in mV/fF."""
    edges, delta, outputs = samples(wave, skip)
    base = np.array([value_at(wave["time"], wave["v(dbase)"], t) for t in edges])
    pad = np.array([value_at(wave["time"], wave["v(dpad)"], t) for t in edges])
    matched = np.zeros(len(edges), dtype=bool)
    gains = {}
    for name, (base_step, pad_step) in RANGE_SENSORS.items():
        mine = np.isclose(base, base_step, atol=0.01) & np.isclose(pad, pad_step, atol=0.01)
        matched |= mine
        if not np.any(mine):
            raise WaveformError(f"no frame with the {name} sensor")
        gains[name] = gain_mv_ff(delta[mine], outputs[mine])
    if not np.all(matched):
        raise WaveformError("a frame matches none of the sensors")
    if gains["bench"] == 0:
        raise WaveformError("zero gain with the bench sensor")
    return gains


def gain_shift_pct(gains):
    """Largest change of the gain from that of the bench sensor, in percent."""
    return max(abs(gains[name] / gains["bench"] - 1) for name in gains if name != "bench") * 100


# COMMAND

def report(figures):
    """Print each figure as 'name = value', or nothing at all when one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", choices=["channel", "offset", "membrane", "sensor_range"])
    parser.add_argument("waveform", nargs="?", help="wrdata file (default: in $SIGNOFF_DIR)")
    parser.add_argument("--skip", type=int, default=2, help="warm-up frames")
    args = parser.parse_args(argv)

    path = args.waveform or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.figures}.txt")
    try:
        if args.figures == "channel":
            wave = read_waveform(path, CHANNEL_COLUMNS)
            edges, delta, outputs = samples(wave, args.skip)
            figures = {
                "gain_mv_ff": gain_mv_ff(delta, outputs),
                "inl_pct": inl_pct(delta, outputs),
                "function_error_pct": function_error_pct(delta, outputs),
                "settle_us": settle_us(wave, edges),
                "power_mw": power_mw(wave, edges),
            }
        elif args.figures == "membrane":
            wave = read_waveform(path, MEMBRANE_COLUMNS)
            edges, delta, outputs = samples(wave, args.skip)
            figures = {
                "gain_mv_ff": gain_mv_ff(delta, outputs),
                "inl_pct": inl_pct(delta, outputs),
                "function_error_pct": function_error_pct(delta, outputs),
            }
        elif args.figures == "sensor_range":
            wave = read_waveform(path, RANGE_COLUMNS)
            gains = sensor_gains(wave, args.skip)
            figures = {f"gain_{name}_mv_ff": gain for name, gain in gains.items()}
            figures["gain_shift_pct"] = gain_shift_pct(gains)
        else:
            wave = read_waveform(path, OFFSET_COLUMNS)
            figures = {"offset_ff": offset_ff(wave, args.skip),
                       "warmup_change_mv": warmup_change_mv(wave, args.skip)}
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
