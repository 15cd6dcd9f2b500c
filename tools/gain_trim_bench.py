#!/usr/bin/env python3
"""Gain-trim bench of HOLT: the search run at codes 16 and 0, then a run at the code it picks."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_figures import WaveformError, read_waveform, report  # noqa: E402
from gain_trim_figures import COLUMNS, figures, frames, gains, pick_code  # noqa: E402
from model_bench import BenchError, environment, simulate  # noqa: E402

SEARCH = ("bench/gain_trim_search.sp", "gain_trim_search.txt")
CHECK = ("bench/gain_trim_check.sp", "gain_trim_check.txt")
CODE_LINE = re.compile(r"^\.param gain_code=16$", re.MULTILINE)
WARMUP_FRAMES = 2


def check_deck(root, work, code):
    """The check deck with the picked code written in, in its own run folder."""
    with open(os.path.join(root, CHECK[0])) as handle:
        text = handle.read()
    text, count = CODE_LINE.subn(f".param gain_code={code}", text)
    if count != 1:
        raise BenchError(f"{CHECK[0]}: no single '.param gain_code=16' line to set")
    folder = os.path.join(work, "gain_trim_check")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "template.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def measure(name, template, output, root, work, header, netlist):
    simulate(name, root, work, header, netlist, {name: (template, output)})
    return gains(frames(read_waveform(os.path.join(work, name, output), COLUMNS), WARMUP_FRAMES))


def main():
    root = os.getcwd()
    try:
        work = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")

        search = measure("gain_trim_search", *SEARCH, root, work, header, netlist)
        picked = pick_code(search)
        check = measure("gain_trim_check", check_deck(root, work, picked), CHECK[1], root, work, header, netlist)
        values = figures(search, check, picked)
    except (BenchError, WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(values)


if __name__ == "__main__":
    sys.exit(main())
