#!/usr/bin/env python3
"""Gain-trim search of HOLT: gains of the gain_trim transients and the code nearest 2.00 mV/fF."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_figures import WaveformError, crossings, read_waveform, report, value_at  # noqa: E402

BITS = 5
LAST_CODE = 2 ** BITS - 1
UNTRIMMED_CODE = 16
TARGET_MV_FF = 2.0
FULL_SCALE_FF = 500.0
DC_UNIT_FF = 1000.0    # the bench's dc node carries dC in pF

CODE_COLUMNS = [f"v(gain_q{bit})" for bit in range(BITS)]
COLUMNS = ["time", "v(vout)", "v(valid)", "v(dc)", "v(vddd)"] + CODE_COLUMNS


# FRAMES

def frames(wave, skip):
    """Applied gain code, dC and output at each falling edge of valid, after the warm-up frames."""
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
        code = sum(1 << bit for bit, column in enumerate(CODE_COLUMNS)
                   if value_at(time, wave[column], edge) > threshold)
        delta = round(value_at(time, wave["v(dc)"], edge) * DC_UNIT_FF)
        result.append((code, float(delta), value_at(time, wave["v(vout)"], edge)))
    return result


def gains(frame_list):
    """Gain in mV/fF from -500 fF to +500 fF at every code that has frames at both ends."""
    ends = {}
    for code, delta, vout in frame_list:
        if abs(delta) == FULL_SCALE_FF:
            ends.setdefault(code, {}).setdefault(delta, []).append(vout)
    result = {}
    for code, levels in ends.items():
        if set(levels) != {-FULL_SCALE_FF, FULL_SCALE_FF}:
            raise WaveformError(f"code {code} lacks a frame at one end of the range")
        high = np.mean(levels[FULL_SCALE_FF])
        low = np.mean(levels[-FULL_SCALE_FF])
        result[code] = float((high - low) / (2 * FULL_SCALE_FF) * 1e3)
    if not result:
        raise WaveformError("no code has frames at both ends of the range")
    return result


# SEARCH

def step_mv_ff(measured):
    """Gain step of one code, from the two codes of the search run."""
    if len(measured) != 2:
        raise WaveformError(f"the search run holds codes {sorted(measured)}, not two")
    low, high = sorted(measured)
    step = (measured[high] - measured[low]) / (high - low)
    if step <= 0:
        raise WaveformError(f"a higher code does not raise the gain ({step:.4g} mV/fF a code)")
    return step


def pick_code(measured, target=TARGET_MV_FF):
    """Code whose gain on the line through the two measured codes is nearest the target, within 0 to 31."""
    step = step_mv_ff(measured)
    code, gain = min(measured.items())
    ideal = code + (target - gain) / step
    return int(min(max(np.floor(ideal + 0.5), 0), LAST_CODE))


def error_pct(gain, target=TARGET_MV_FF):
    return abs(gain / target - 1) * 100


def figures(search, check, picked):
    """Figures of the search run's gains, the picked code and the check run's gains."""
    step = step_mv_ff(search)
    if UNTRIMMED_CODE not in search:
        raise WaveformError(f"the search run has no frames at code {UNTRIMMED_CODE}")
    if list(check) != [picked]:
        raise WaveformError(f"the check run holds codes {sorted(check)}, the search picked {picked}")
    other = next(code for code in search if code != UNTRIMMED_CODE)
    return {
        "error_pct": error_pct(check[picked]),
        "code": float(picked),
        "gain_mv_ff": check[picked],
        "gain_untrimmed_mv_ff": search[UNTRIMMED_CODE],
        f"gain_code{other}_mv_ff": search[other],
        "untrimmed_error_pct": error_pct(search[UNTRIMMED_CODE]),
        "step_pct": step / search[UNTRIMMED_CODE] * 100,
    }


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("search", help="wrdata file of the search run, two codes")
    parser.add_argument("check", nargs="?", help="wrdata file of the run at the picked code")
    parser.add_argument("--skip", type=int, default=2, help="warm-up frames")
    args = parser.parse_args(argv)

    try:
        search = gains(frames(read_waveform(args.search, COLUMNS), args.skip))
        picked = pick_code(search)
        if args.check is None:
            values = {"code": float(picked), "step_mv_ff": step_mv_ff(search)}
        else:
            check = gains(frames(read_waveform(args.check, COLUMNS), args.skip))
            values = figures(search, check, picked)
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(values)


if __name__ == "__main__":
    sys.exit(main())
