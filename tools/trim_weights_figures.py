#!/usr/bin/env python3
"""Step and DNL of the offset trim from the bit charges that the trim_weights deck prints."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_figures import WaveformError, report  # noqa: E402
from trim_figures import BITS, step_and_dnl  # noqa: E402

LINE = re.compile(r"^weight(\d+)_ff = (\S+)\s*$")


def read_weights(path):
    """Charge of each bit in fF of the excitation step, from the deck's log."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such log")
    found = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("weight"):
                continue
            match = LINE.match(line)
            if match is None:
                raise WaveformError(f"{path}: cannot read '{line.strip()}'")
            bit = int(match.group(1))
            try:
                value = float(match.group(2))
            except ValueError:
                raise WaveformError(f"{path}: weight{bit}_ff is not a number") from None
            if bit in found:
                raise WaveformError(f"{path}: weight{bit}_ff is printed twice")
            found[bit] = value
    if sorted(found) != list(range(BITS)):
        missing = sorted(set(range(BITS)) - set(found))
        raise WaveformError(f"{path}: weights {missing or sorted(found)} missing or out of range")
    return [found[bit] for bit in range(BITS)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="the deck's log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        step, dnl = step_and_dnl(read_weights(path))
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report({"step_ff": step, "dnl_lsb": dnl})


if __name__ == "__main__":
    sys.exit(main())
