#!/usr/bin/env python3
"""Slack and route figures of the sequencer from its STA logs and detailed-route results."""

import argparse
import math
import os
import re
import sys

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTLY_ANNOTATED = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
DUMMY_LOAD = re.compile(r"^clkload\d+/")   # the clock tree's dummy loads drive no net
COMPLAINT = re.compile(r"^(Warning|Error)\b")     # check_setup findings, SPEF mismatches
LIMIT_VIOLATION = re.compile(r"^(?!.*\bslack\b).*\(VIOLATED\)\s*$")   # report_check_types rows
VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing")
VIOLATION_ENTRY = re.compile(r"^\s*violation type:")
SLACK_BOUND_NS = 1.0e6     # OpenSTA prints 1e30 or INF where nothing is timed


class FigureError(Exception):
    pass


def read_lines(path):
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read().splitlines()


# STA

def read_sta(path):
    """Return (setup, hold) worst slack in ns from the log of one corner.

    The log must be free of warnings, since check_setup reports untimed paths
    as warnings, free of slew, capacitance and fanout violators, and every
    driver but the clock tree's dummy loads must carry parasitics.
    """
    lines = read_lines(path)
    found = {}
    annotation = []
    for number, line in enumerate(lines):
        if COMPLAINT.match(line) or LIMIT_VIOLATION.match(line):
            raise FigureError(f"{path}: {line.strip()}")
        match = UNANNOTATED.match(line)
        if match:
            count = int(match.group(1))
            names = [name.strip() for name in lines[number + 1:number + 1 + count]]
            wired = [name for name in names if not DUMMY_LOAD.match(name)]
            if len(names) != count or wired:
                raise FigureError(f"{path}: drivers without parasitics: {' '.join(wired or names)}")
            annotation.append(count)
        match = PARTLY_ANNOTATED.match(line)
        if match and int(match.group(1)) != 0:
            raise FigureError(f"{path}: {line.strip()}")
        match = SLACK_LINE.match(line)
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise FigureError(f"{path}: worst {kind} slack is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}: worst {kind} slack '{text}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= SLACK_BOUND_NS:
            raise FigureError(f"{path}: worst {kind} slack '{text}' means no path was timed")
        found[kind] = value

    if len(annotation) != 1:
        raise FigureError(f"{path}: no single report of parasitic annotation")
    for kind in ("max", "min"):
        if kind not in found:
            raise FigureError(f"{path}: no worst {kind} slack")
    return found["max"], found["min"]


# DETAILED ROUTE

def route_violations(log_path, report_path):
    """Return the violation count of the final detailed route.

    The log's last count, which the router's completion must follow, and the
    entries of the final DRC report must agree.
    """
    counts = []
    finished = False
    for line in read_lines(log_path):
        match = VIOLATION_COUNT.search(line)
        if match:
            try:
                counts.append(int(match.group(1)))
            except ValueError:
                raise FigureError(f"{log_path}: violation count '{match.group(1)}' is not a whole number") from None
            finished = False
        elif ROUTE_DONE.search(line):
            finished = True
    if not counts:
        raise FigureError(f"{log_path}: no violation count of the detailed router")
    if not finished:
        raise FigureError(f"{log_path}: the detailed router did not finish after its last count")

    entries = sum(1 for line in read_lines(report_path) if VIOLATION_ENTRY.match(line))
    if entries != counts[-1]:
        raise FigureError(f"{report_path}: {entries} violations listed, the router's log counts {counts[-1]}")
    return counts[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta-slow", required=True)
    parser.add_argument("--sta-fast", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-report", required=True)
    args = parser.parse_args(argv)

    try:
        setup_slow, hold_slow = read_sta(args.sta_slow)
        setup_fast, hold_fast = read_sta(args.sta_fast)
        violations = route_violations(args.route_log, args.route_report)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
