#!/usr/bin/env python3
"""Model bench of HOLT: block runs at the corner in hand, the real-number model, and the channel's endpoints."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_figures import WaveformError, read_waveform  # noqa: E402
from model_figures import figures  # noqa: E402
from model_parameters import (INTEGRATOR_COLUMNS, ExtractionError, charge_gain_v_per_ff, extract,  # noqa: E402
                              input_step_mv, log_figure, parameter_include)

# Each run: its deck, relative to the project root, and the file it must leave.
RUNS = {
    "channel": ("model/channel_endpoints.sp", "channel_endpoints.txt"),
    "gain_stage": ("model/gain_stage.sp", "gain_stage.txt"),
    "integrator": ("model/integrator.sp", "integrator.txt"),
    "noise": ("bench/noise.sp", None),
    "trim": ("model/trim.sp", None),
}

# ngspice -b exits 0 after many failures, so its log is searched as well.
LOG_FAILURES = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|"
                          r"no such vector|cannot open|could not find|unknown subckt|"
                          r"^\s*warning: can't find", re.IGNORECASE | re.MULTILINE)

MODEL_SOURCES = ["rtl/holt_sequencer.sv", "model/holt_channel_model.sv", "model/holt_channel_model_tb.sv"]


class BenchError(Exception):
    pass


# DECKS

def resolve(path, root, folder):
    """Path of an include with $ROOT written out; a file that names $ROOT itself is copied with it resolved."""
    path = path.replace("$ROOT", root)
    with open(path) as handle:
        text = handle.read()
    if "$ROOT" not in text:
        return path
    copy = os.path.join(folder, "resolved_" + os.path.basename(path))
    with open(copy, "w") as handle:
        handle.write(text.replace("$ROOT", root))
    return copy


def write_deck(template, root, folder, header, netlist):
    """The deck in folder: its title, the corner header and cells, then its own lines."""
    with open(os.path.join(root, template)) as handle:
        lines = handle.read().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, flags=re.IGNORECASE)
        if match:
            deck.append(f".include {resolve(match.group(1), root, folder)}")
        else:
            deck.append(line.replace("$ROOT", root))
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def simulate(name, root, work, header, netlist, runs=RUNS):
    template, output = runs[name]
    folder = os.path.join(work, name)
    os.makedirs(folder, exist_ok=True)
    deck = write_deck(template, root, folder, header, netlist)
    log = os.path.join(folder, "ngspice.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    failure = LOG_FAILURES.search(text)
    if failure:
        raise BenchError(f"{name}: '{failure.group(0).strip()}' in {log}")
    if output and not os.path.isfile(os.path.join(folder, output)):
        raise BenchError(f"{name}: no {output} in {folder}")
    return text


# MODEL

def run_model(root, work, include):
    folder = os.path.join(work, "model")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "holt_channel_model_parameters.svh"), "w") as handle:
        handle.write(include)
    program = os.path.join(folder, "holt_channel_model_tb.vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-I", folder, "-s", "holt_channel_model_tb",
                       "-o", program] + [os.path.join(root, source) for source in MODEL_SOURCES]
    for command in (compile_command, ["vvp", "-n", program]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "icarus.log"), "a") as handle:
            handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise BenchError(f"model: {command[0]} failed, see {folder}/icarus.log")
    return os.path.join(folder, "model_record.txt")


# COMMAND

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model bench runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)

    root = os.getcwd()
    try:
        work = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)

        # The channel takes longest, so it starts first.
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = {name: pool.submit(simulate, name, root, work, header, netlist) for name in RUNS}
            logs = {name: run.result() for name, run in runs.items()}

        noise_uv = log_figure(logs["noise"], "noise_uv")
        parameters = extract(work)
        record = run_model(root, work, parameter_include(parameters, noise_uv, seed))
        values = figures(record, os.path.join(work, "channel", "channel_endpoints.txt"),
                         os.path.join(os.path.dirname(record), "model_trim_record.txt"),
                         os.path.join(os.path.dirname(record), "model_gain_record.txt"))
        values["input_step_mv"] = input_step_mv(
            read_waveform(os.path.join(work, "integrator", "integrator.txt"), INTEGRATOR_COLUMNS))
    except (BenchError, ExtractionError, WaveformError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    values.update({
        "noise_estimate_uv": noise_uv,
        "integrator_gain_mv_ff": charge_gain_v_per_ff(parameters) * 1e3,
        "feedback_pf": parameters["FeedbackPf"],
        "stage_ratio": parameters["StageRatio"],
        "integrator_tau_ns": parameters["IntegratorTauNs"],
        "stage_tau_ns": parameters["StageTauNs"],
        "slew_v_us": parameters["SlewVPerUs"],
    })
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
