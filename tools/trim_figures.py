#!/usr/bin/env python3
"""Figures of the offset trim and self-test from a trim bench transient written by ngspice wrdata."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_figures import WaveformError, crossings, read_waveform, report, value_at  # noqa: E402

BITS = 6
CODES = range(-2 ** (BITS - 1), 2 ** (BITS - 1))
SELFTEST_V = 0.5       # V, nominal self-test step at vout
FULL_SCALE_FF = 500.0
DC_UNIT_FF = 1000.0    # the bench's dc node carries dC in pF

CODE_COLUMNS = [f"v(trim_q{bit})" for bit in range(BITS)]
COLUMNS = ["time", "v(vout)", "v(valid)", "v(dc)", "v(vddd)"] + CODE_COLUMNS + ["v(st_p)", "v(st_n)"]

# Self-test points: sign and the dC it is run at. Each moves vout away from its end of the range.
SELFTEST_POINTS = [(+1, 0.0), (+1, -FULL_SCALE_FF), (-1, 0.0), (-1, FULL_SCALE_FF)]


# FRAMES

def frames(wave, skip):
    """Applied setting, dC and output at each falling edge of valid, after the warm-up frames."""
    time = wave["time"]
    half = 0.5 * np.max(wave["v(valid)"])
    if half <= 0:
        raise WaveformError("valid never rises")
    edges = crossings(time, wave["v(valid)"], half, rising=False)
    if len(edges) <= skip:
        raise WaveformError(f"only {len(edges)} valid edges, {skip} are warm-up")

    result = []
    for edge in edges[skip:]:
        threshold = 0.5 * value_at(time, wave["v(vddd)"], edge)
        bits = [value_at(time, wave[column], edge) > threshold for column in CODE_COLUMNS]
        code = sum(1 << bit for bit in range(BITS) if bits[bit])
        if bits[BITS - 1]:
            code -= 1 << BITS
        up = value_at(time, wave["v(st_p)"], edge) > threshold
        down = value_at(time, wave["v(st_n)"], edge) > threshold
        if up and down:
            raise WaveformError(f"st_p and st_n both high at {edge:.4g} s")
        test = 1 if up else -1 if down else 0
        delta = round(value_at(time, wave["v(dc)"], edge) * DC_UNIT_FF)
        result.append(((code, test, float(delta)), value_at(time, wave["v(vout)"], edge)))
    return result


def levels(frame_list):
    """Mean output of every setting and dC that occurs."""
    groups = {}
    for key, vout in frame_list:
        groups.setdefault(key, []).append(vout)
    return {key: float(np.mean(values)) for key, values in groups.items()}


def level(table, code=0, test=0, delta=0.0):
    key = (code, test, delta)
    if key not in table:
        raise WaveformError(f"no frame with code {code}, self-test {test:+d} and dC = {delta:g} fF")
    return table[key]


# FIGURES

def bit_weights(tables):
    """Output change of each single bit at dC = 0, in V, against code 0 of the table that holds the bit.
    The sign bit is read at code -32."""
    weights = []
    for code in [1 << bit for bit in range(BITS - 1)] + [-(1 << (BITS - 1))]:
        holding = [table for table in tables if (code, 0, 0.0) in table]
        if not holding:
            raise WaveformError(f"no frame with code {code}, self-test +0 and dC = 0 fF")
        weights.append(level(holding[0], code=code) - level(holding[0]))
    return weights


def transfer(weights):
    """Output of every code from -32 to +31, relative to code 0, built from the bit weights."""
    return np.array([sum(weights[bit] for bit in range(BITS) if (code >> bit) & 1) for code in CODES])


def step_and_dnl(weights):
    """Mean step and DNL of the codes built from the bit weights."""
    return steps_of(transfer(weights))


def steps_of(outputs):
    """Mean step over the 63 steps of the outputs from code -32 to +31, and the largest departure of a step
    from it in steps."""
    steps = np.diff(outputs)
    mean = (outputs[-1] - outputs[0]) / len(steps)
    if mean == 0:
        raise WaveformError("the trim does not move vout")
    return mean, float(np.max(np.abs(steps - mean)) / abs(mean))


def selftest_error_pct(table):
    """Largest departure of the signed self-test step from 500 mV, in percent."""
    worst = 0.0
    for sign, delta in SELFTEST_POINTS:
        step = level(table, test=sign, delta=delta) - level(table, delta=delta)
        worst = max(worst, abs(sign * step - SELFTEST_V) / SELFTEST_V * 100)
    return worst


def gain_mv_ff(table):
    low = level(table, delta=-FULL_SCALE_FF)
    high = level(table, delta=FULL_SCALE_FF)
    return (high - low) / (2 * FULL_SCALE_FF) * 1e3


def figures(bits, tests):
    """Every figure of the trim bench, the bit weights from the tables of bits and the self-test from
    the table of tests."""
    weights = bit_weights(bits)
    step, dnl = step_and_dnl(weights)
    values = {
        "step_mv": step * 1e3,
        "dnl_lsb": dnl,
        "selftest_error_pct": selftest_error_pct(tests),
        "gain_mv_ff": gain_mv_ff(tests),
    }
    for bit, weight in enumerate(weights):
        values[f"weight{bit}_mv"] = weight * 1e3
    return values


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file with every frame of the trim bench")
    parser.add_argument("--skip", type=int, default=1, help="warm-up frames")
    args = parser.parse_args(argv)

    path = args.waveform
    try:
        table = levels(frames(read_waveform(path, COLUMNS), args.skip))
        values = figures([table], table)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(values)


if __name__ == "__main__":
    sys.exit(main())
