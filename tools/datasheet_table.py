#!/usr/bin/env python3
"""Performance tables of the HOLT datasheet and README, from the results of a sign-off run."""

import argparse
import csv
import os
import re
import sys

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
EXTRACTED = "transistors, six blocks extracted"
MODEL = "model"

# ANALOG ROWS
# figure: (label, limit, source, digits); a figure is ROW from values.csv, CONFIG:ROW from the
# values.csv of a drawn block's configuration, or BENCH.NAME from a run log. A row with more
# than two figures at a corner (one for each sensor) shows its worst.
ANALOG = [
    ("channel.gain_mv_ff", "Gain (mV/fF)", "1.94 to 2.06 at typical", EXTRACTED, 4),
    ("function", "Function error (% of span)", "3 at typical, 10 elsewhere", EXTRACTED, 3),
    ("inl", "INL (% of span)", "0.1", EXTRACTED, 4),
    ("offset", "Offset, 3 sigma of 10 samples (fF)", "-10 to 10", EXTRACTED, 2),
    ("noise", "Output noise at 125 C, estimate (uV rms)", "400", EXTRACTED, 1),
    ("settling", "Settling to 0.05 % (us)", "1.5", EXTRACTED, 3),
    ("power", "Power at 3.3 V and 27 C (mW)", "2.6 at typical", EXTRACTED, 3),
    ("pm_ota", "Integrator OTA phase margin (deg)", "60", EXTRACTED, 1),
    ("pm_cmfb", "Common-mode loop phase margin (deg)", "50", EXTRACTED, 1),
    ("pm_amp", "Gain-stage amplifier phase margin (deg)", "50", EXTRACTED, 1),
    ("startup", "Bias start-up after a 1 us ramp (us)", "20", EXTRACTED, 2),
    ("pm_bias", "Bias reference loop phase margin (deg)", "50", EXTRACTED, 1),
    ("gain_trim.gain_untrimmed_mv_ff", "Gain at gain code 16 (mV/fF)", "", EXTRACTED, 4),
    ("gain_trim.code", "Gain code picked by the trim search", "", EXTRACTED, 0),
    ("gain_trim.gain_mv_ff", "Gain at the picked code (mV/fF)", "", EXTRACTED, 4),
    ("gain_trimmed", "Trimmed gain from 2.00 mV/fF (%)", "0.5", EXTRACTED, 3),
    ("noise_sensor_range", "Noise at 125 C, worst of four sensors, estimate (uV rms)", "400", EXTRACTED, 1),
    ("inl_membrane", "INL with a membrane sensor (% of span)", "0.1", EXTRACTED, 4),
    ("gain_sensor_range", "Gain change over the sensor range (%)", "0.5", EXTRACTED, 3),
    ("trim_step", "Offset-trim step (mV)", "3.6 to 4.4", EXTRACTED, 3),
    ("trim_dnl", "Offset-trim DNL (step)", "0.5", EXTRACTED, 3),
    ("self_test", "Self-test step error (%)", "3", EXTRACTED, 2),
    ("holt_ota:pm_ota_drawn", "Drawn OTA phase margin (deg)", "60", "extracted OTA alone", 1),
    ("holt_amp:pm_amp_drawn", "Drawn amplifier phase margin (deg)", "50", "extracted amplifier alone", 1),
    ("holt_bias:startup_drawn", "Drawn bias start-up after a 1 us ramp (us)", "20", "extracted bias alone", 2),
    ("holt_caps:noise_sensor_range_drawn", "Noise over the sensor range, drawn feedback network (uV rms)", "400",
     "extracted feedback network alone", 1),
    ("holt_trim:trim_dnl_drawn", "Offset-trim DNL from the drawn array's charges (step)", "0.5", "extracted trim array alone", 3),
    ("holt_gain_network:gain_network_drawn", "Gain with the drawn gain-stage network (mV/fF)", "1.94 to 2.06 at typical",
     "extracted gain-stage network alone", 4),
    ("model.gain_transistor_mv_ff", "Gain at the endpoints, model bench (mV/fF)", "", EXTRACTED, 4),
    ("model.gain_model_mv_ff", "Gain of the model (mV/fF)", "", MODEL, 4),
    ("model_gain", "Model gain against transistors (%)", "1", MODEL, 4),
    ("inl_model", "INL of the model (% of span)", "0.05, stretch", MODEL, 4),
    ("dynamic_range", "Dynamic range (dB)", "66, stretch", MODEL, 1),
    ("model.settle_model_us", "Settling of the model (us)", "", MODEL, 3),
    ("model.trim_step_mv", "Offset-trim step of the model, 64 codes (mV)", "", MODEL, 3),
    ("model.trim_dnl_lsb", "Offset-trim DNL of the model (step)", "", MODEL, 4),
    ("model.selftest_error_pct", "Self-test step error of the model (%)", "", MODEL, 2),
    ("model.gain_code0_pct", "Gain at code 0 of the model (% from code 16)", "", MODEL, 2),
    ("model.gain_code31_pct", "Gain at code 31 of the model (% from code 16)", "", MODEL, 2),
    ("model.gain_step_pct", "Gain step of the model (% of the gain at code 16)", "", MODEL, 3),
]

# LOGIC ROWS, one run each
LOGIC = [
    ("sequencer_bench", "Failed checks of the sequencer bench", "0", "RTL and model in Icarus"),
    ("sequencer_frames", "Frames checked whole", "at least 64", "RTL and model in Icarus"),
    ("sequencer_reset", "Unknown output bits after reset", "0", "RTL in Icarus"),
    ("setup_slack_slow", "Setup slack, slow corner (ns)", "at least 0", "routed netlist, OpenSTA"),
    ("hold_slack_slow", "Hold slack, slow corner (ns)", "at least 0", "routed netlist, OpenSTA"),
    ("setup_slack_fast", "Setup slack, fast corner (ns)", "at least 0", "routed netlist, OpenSTA"),
    ("hold_slack_fast", "Hold slack, fast corner (ns)", "at least 0", "routed netlist, OpenSTA"),
    ("route_violations", "Detailed-route violations", "0", "routed layout"),
]


class ResultError(Exception):
    pass


# READING

def read_values(folder):
    """Rows of values.csv as {row: [(where, value)]}."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise ResultError(f"{path}: no such file")
    rows = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except (KeyError, ValueError):
                raise ResultError(f"{path}: unreadable record {record}") from None
    return rows


def logged(folder, bench, corner, name):
    """A figure printed as 'name = number' in the post or command log of one run."""
    for log in ("post.log", "command.log"):
        path = os.path.join(folder, "spec", bench, corner, log)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", handle.read(), flags=re.MULTILINE)
        if len(found) != 1:
            raise ResultError(f"{path}: {len(found)} lines for {name}")
        return float(found[0])
    raise ResultError(f"{folder}: no log of bench {bench} at {corner}")


def corner_cells(values, row, corner, digits):
    """The row's figures at one corner, ignoring the --at points other than the first ramp."""
    found = [value for where, value in values.get(row, [])
             if where.split(",")[0].split(" ")[0] == corner and "ramp_us=100" not in where]
    if not found:
        return ""
    if len(found) == 2:
        low, high = sorted(found)
        return f"{low:.{digits}f} to {high:.{digits}f}"
    if len(found) > 2:
        return f"{max(found):.{digits}f}"
    if len(found) != 1:
        raise ResultError(f"row {row}: {len(found)} figures at {corner}")
    return f"{found[0]:.{digits}f}"


# TABLES

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def markdown_table(header, rows, widths):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines.extend("| " + " | ".join(row) + " |" for row in rows)
    return "\n".join(lines)


def analog_table(channel, drawn, table=list_table):
    values = read_values(channel)
    drawn_values = {os.path.basename(os.path.normpath(folder)): read_values(folder) for folder in drawn}
    rows = []
    for figure, label, limit, source, digits in ANALOG:
        cells = []
        for corner in CORNERS:
            if ":" in figure:
                config, row = figure.split(":")
                if config not in drawn_values:
                    raise ResultError(f"{figure}: no results of configuration {config} given")
                cells.append(corner_cells(drawn_values[config], row, corner, digits))
            elif "." in figure:
                bench, name = figure.split(".")
                cells.append(f"{logged(channel, bench, corner, name):.{digits}f}")
            else:
                cells.append(corner_cells(values, figure, corner, digits))
        if not any(cells):
            raise ResultError(f"{figure}: no figure at any corner")
        rows.append([label, limit] + cells + [source])
    return table(["Figure", "Limit", *CORNERS, "Source"], rows, [30, 14, 10, 10, 10, 10, 16])


def logic_table(channel, table=list_table):
    values = read_values(channel)
    rows = []
    for row, label, limit, source in LOGIC:
        found = values.get(row, [])
        if len(found) != 1:
            raise ResultError(f"row {row}: {len(found)} figures")
        value = found[0][1]
        rows.append([label, limit, f"{value:g}", source])
    return table(["Figure", "Limit", "Value", "Source"], rows, [40, 16, 12, 32])


# PLACES IN A DOCUMENT
# Each table stands between two comment lines of its own, which --write keeps.
MARKERS = {
    False: (".. {part} table, written by tools/datasheet_table.py", ".. end of the {part} table"),
    True: ("<!-- {part} table, written by tools/datasheet_table.py -->", "<!-- end of the {part} table -->"),
}


def write_tables(path, tables, markdown):
    """Puts each table between its markers in the document at path."""
    with open(path) as handle:
        text = handle.read()
    for part, body in tables.items():
        begin, end = (marker.format(part=part) for marker in MARKERS[markdown])
        place = re.compile(rf"^{re.escape(begin)}\n.*?^{re.escape(end)}$", flags=re.MULTILINE | re.DOTALL)
        found = len(place.findall(text))
        if found != 1:
            raise ResultError(f"{path}: {found} places for the {part} table")
        text = place.sub(lambda _: f"{begin}\n\n{body}\n\n{end}", text)
    with open(path, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("channel", help="out folder of signoff run signoff/holt.toml")
    parser.add_argument("drawn", nargs="+", help="out folders of signoff run on the drawn blocks' configurations")
    parser.add_argument("--markdown", action="store_true", help="tables for the README")
    parser.add_argument("--write", metavar="DOC", help="put the tables between their markers in DOC")
    args = parser.parse_args(argv)
    table = markdown_table if args.markdown else list_table
    try:
        tables = {"analog": analog_table(args.channel, args.drawn, table),
                  "logic": logic_table(args.channel, table)}
        if args.write:
            write_tables(args.write, tables, args.markdown)
        else:
            print(tables["analog"])
            print()
            print(tables["logic"])
    except (ResultError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
