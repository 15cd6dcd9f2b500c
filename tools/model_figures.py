#!/usr/bin/env python3
"""Figures of the model bench: model records against the transistor channel's endpoints."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_figures import FULL_SCALE_FF, SPAN, WaveformError, gain_mv_ff, read_waveform, report, samples  # noqa: E402
from trim_figures import CODES, level, levels, selftest_error_pct, steps_of  # noqa: E402

RECORD_COLUMNS = ["frame", "sweep_ff", "sweep_v", "sweep_settle_ns", "sine_ff", "sine_v"]
TRIM_COLUMNS = ["frame", "code", "st_p", "st_n", "delta_ff", "vout"]
GAIN_COLUMNS = ["frame", "code", "delta_ff", "vout"]
GAIN_CODES = range(32)
UNTRIMMED_CODE = 16
ENDPOINT_COLUMNS = ["time", "v(vout)", "v(valid)", "v(dc)"]
WARMUP_FRAMES = 2
SINE_FIT_DEGREE = 7


def read_record(path, columns=RECORD_COLUMNS):
    """Columns of one of the model testbench's records as arrays."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such record")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != columns:
        raise WaveformError(f"{path}: the header is not {' '.join(columns)}")
    rows = lines[1:]
    if len(rows) < 3:
        raise WaveformError(f"{path}: fewer than three frames")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise WaveformError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise WaveformError(f"{path}: a row has the wrong number of fields")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(columns)}


def sweep_figures(delta, outputs):
    """Endpoint gain in mV/fF and INL in % of span of a static sweep.

    The sweep steps by as little as 1 fF, so an endpoint is the frame at exactly
    -500 fF or +500 fF, and repeated frames there are averaged.
    """
    low = np.nonzero(delta == -FULL_SCALE_FF)[0]
    high = np.nonzero(delta == FULL_SCALE_FF)[0]
    if len(low) == 0 or len(high) == 0:
        raise WaveformError("the sweep does not reach both -500 fF and +500 fF")
    low_v, high_v = float(np.mean(outputs[low])), float(np.mean(outputs[high]))
    line = low_v + (high_v - low_v) * (delta + FULL_SCALE_FF) / (2 * FULL_SCALE_FF)
    gain = (high_v - low_v) / (2 * FULL_SCALE_FF) * 1e3
    return gain, float(np.max(np.abs(outputs - line))) / SPAN * 100


def dr_db(delta, outputs):
    """Full-scale sine over noise. The output is fitted by a polynomial in the input, so the
    harmonics of the static transfer fall into the fit; the fit's swing is the signal and the
    residue is the noise."""
    if np.ptp(delta) < FULL_SCALE_FF:
        raise WaveformError("the sine does not span full scale")
    fit = np.polynomial.Polynomial.fit(delta / FULL_SCALE_FF, outputs, SINE_FIT_DEGREE)
    deterministic = fit(delta / FULL_SCALE_FF)
    signal_rms = float(np.std(deterministic))
    noise_rms = float(np.sqrt(np.mean((outputs - deterministic) ** 2)))
    if noise_rms == 0:
        raise WaveformError("the record carries no noise")
    return 20 * math.log10(signal_rms / noise_rms), noise_rms


def trim_table(record):
    """Mean output of each setting and dC in the trim record, keyed as in trim_figures."""
    test = record["st_p"] - record["st_n"]
    return levels(((int(code), int(sign), float(delta)), vout) for code, sign, delta, vout
                  in zip(record["code"], test, record["delta_ff"], record["vout"]))


def trim_figures(record):
    """Mean step and DNL of the 64 codes at dC = 0, and the self-test's largest departure from 500 mV."""
    table = trim_table(record)
    step, dnl = steps_of(np.array([level(table, code=code) for code in CODES]))
    return {
        "trim_step_mv": step * 1e3,
        "trim_dnl_lsb": dnl,
        "selftest_error_pct": selftest_error_pct(table),
    }


def gain_codes(record):
    """Endpoint gain in mV/fF of each gain code, from its frames at -500 fF and +500 fF."""
    gains = []
    for code in GAIN_CODES:
        ends = []
        for end in (-FULL_SCALE_FF, FULL_SCALE_FF):
            rows = (record["code"] == code) & (record["delta_ff"] == end)
            if not np.any(rows):
                raise WaveformError(f"the gain record has no frame of code {code} at {end:+.0f} fF")
            ends.append(float(np.mean(record["vout"][rows])))
        gains.append((ends[1] - ends[0]) / (2 * FULL_SCALE_FF) * 1e3)
    return np.array(gains)


def gain_code_figures(record):
    """Gain at the ends of the code range and the mean step, in % of the gain at code 16."""
    gains = gain_codes(record)
    untrimmed = gains[UNTRIMMED_CODE]
    if untrimmed <= 0:
        raise WaveformError(f"the gain at code {UNTRIMMED_CODE} is not positive")
    return {
        "gain_code0_pct": (gains[0] / untrimmed - 1) * 100,
        "gain_code31_pct": (gains[-1] / untrimmed - 1) * 100,
        "gain_step_pct": (gains[-1] - gains[0]) / (len(gains) - 1) / untrimmed * 100,
    }


def gain_error_pct(model_gain, transistor_gain):
    if transistor_gain == 0:
        raise WaveformError("the transistor channel has zero gain")
    return abs(model_gain - transistor_gain) / abs(transistor_gain) * 100


def figures(record_path, endpoints_path, trim_path, gain_path):
    record = read_record(record_path)
    model_gain, model_inl = sweep_figures(record["sweep_ff"], record["sweep_v"])
    dynamic_range, noise_rms = dr_db(record["sine_ff"], record["sine_v"])

    wave = read_waveform(endpoints_path, ENDPOINT_COLUMNS)
    _, delta, outputs = samples(wave, WARMUP_FRAMES)
    transistor_gain = gain_mv_ff(delta, outputs)

    values = {
        "gain_error_pct": gain_error_pct(model_gain, transistor_gain),
        "inl_pct": model_inl,
        "dr_db": dynamic_range,
        "settle_model_us": float(np.max(record["sweep_settle_ns"])) * 1e-3,
        "gain_model_mv_ff": model_gain,
        "gain_transistor_mv_ff": transistor_gain,
        "noise_model_uv": noise_rms * 1e6,
    }
    values.update(trim_figures(read_record(trim_path, TRIM_COLUMNS)))
    values.update(gain_code_figures(read_record(gain_path, GAIN_COLUMNS)))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="record of holt_channel_model_tb")
    parser.add_argument("endpoints", help="wrdata file of the transistor channel at -500 and +500 fF")
    parser.add_argument("trim", help="trim record of holt_channel_model_tb")
    parser.add_argument("gain", help="gain-code record of holt_channel_model_tb")
    args = parser.parse_args(argv)
    try:
        values = figures(args.record, args.endpoints, args.trim, args.gain)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(values)


if __name__ == "__main__":
    sys.exit(main())
