#!/usr/bin/env python3
"""Trim bench of HOLT: the bit weights and the self-test steps of the whole channel, in three transients run side by side."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_figures import WaveformError, read_waveform, report  # noqa: E402
from model_bench import BenchError, environment, simulate  # noqa: E402
from trim_figures import COLUMNS, figures, frames, levels  # noqa: E402

# The sequencer takes a setting only when two frame captures agree, so each setting holds two
# frames. The low bits, the high bits and the self-test are three runs side by side, each with
# its own code 0, so that none waits for another. Each run names its warm-up frames: the bit
# runs difference single frames a few mV apart and wait three frames for the common mode to
# settle after power-up, while the self-test steps of 500 mV wait two.
RUNS = {
    "trim_low": ("bench/trim_low.sp", "trim_low.txt"),
    "trim_high": ("bench/trim_high.sp", "trim_high.txt"),
    "trim_selftest": ("bench/trim_selftest.sp", "trim_selftest.txt"),
}
WARMUP_FRAMES = {"trim_low": 3, "trim_high": 3, "trim_selftest": 2}


def main():
    root = os.getcwd()
    try:
        work = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
            runs = [pool.submit(simulate, name, root, work, header, netlist, RUNS) for name in RUNS]
            for run in runs:
                run.result()
        tables = [levels(frames(read_waveform(os.path.join(work, name, output), COLUMNS), WARMUP_FRAMES[name]))
                  for name, (_, output) in RUNS.items()]
        values = figures(tables[:2], tables[2])
    except (BenchError, WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(values)


if __name__ == "__main__":
    sys.exit(main())
