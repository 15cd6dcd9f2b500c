#!/usr/bin/env python3
"""Writes the trim_weights logs in tests/cases/ (run: python3 tests/make_trim_weights_cases.py)."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")

IDEAL_WEIGHTS = [4.0, 8.0, 16.0, 32.0, 64.0, -128.0]

# Lines that ngspice prints around the figures of the deck
HEAD = [
    "Note: No compatibility mode selected!",
    "Circuit: * run at tt, 3.3 v, 27 c",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "No. of Data Rows : 3300",
]
TAIL = ["Note: Simulation executed from .control section "]


def log(weights, selftest=(500.0, -500.0)):
    lines = list(HEAD)
    lines += [f"weight{bit}_ff = {weight:.6g}" for bit, weight in enumerate(weights)]
    lines += [f"selftest_up_ff = {selftest[0]:.6g}", f"selftest_down_ff = {selftest[1]:.6g}", "code0_ff = 0.000935979"]
    return lines + TAIL


def write(name, lines):
    with open(os.path.join(CASES, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    os.makedirs(CASES, exist_ok=True)

    # known answer: binary weights of 4 fF
    write("trim_weights_ideal.txt", log(IDEAL_WEIGHTS))

    # unequal step errors in both orders: +1.0 fF at the bit-1 carry and -0.6 fF at the
    # bit-3 carry, then the reverse; the bit-0 steps take up the rest, so the mean stays 4 fF
    write("trim_weights_a.txt", log([3.575, 8.575, 16.15, 31.7, 64.0, -128.0]))
    write("trim_weights_b.txt", log([4.175, 7.575, 15.75, 32.5, 64.0, -128.0]))

    # sign bit on refp: code -32 adds charge
    write("trim_weights_sign_refp.txt", log(IDEAL_WEIGHTS[:5] + [128.0]))

    # one weight unreadable, and one missing
    garbled = log(IDEAL_WEIGHTS)
    garbled[len(HEAD) + 3] = "weight3_ff = 3x.0"
    write("trim_weights_garbled.txt", garbled)
    missing = log(IDEAL_WEIGHTS)
    del missing[len(HEAD) + 5]
    write("trim_weights_missing.txt", missing)


if __name__ == "__main__":
    main()
