import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "tools", "flow_figures.py")
CASES = os.path.join(HERE, "cases", "flow")


def run(slow="sta_clean.log", fast="sta_clean.log", route="route_clean.log", report="route_clean.rpt"):
    arguments = ["--sta-slow", slow, "--sta-fast", fast, "--route-log", route, "--route-report", report]
    command = [sys.executable, SCRIPT] + [argument if argument.startswith("--") else os.path.join(CASES, argument)
                                          for argument in arguments]
    result = subprocess.run(command, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return result.returncode, values, result.stderr


def figures(**files):
    code, values, errors = run(**files)
    assert code == 0, errors
    return values


# KNOWN ANSWERS

def test_clean_run():
    values = figures()
    assert values == {
        "setup_slack_slow_ns": pytest.approx(104.5233, abs=1e-6),
        "hold_slack_slow_ns": pytest.approx(0.0966, abs=1e-6),
        "setup_slack_fast_ns": pytest.approx(104.5233, abs=1e-6),
        "hold_slack_fast_ns": pytest.approx(0.0966, abs=1e-6),
        "violations": 0,
    }


def test_corners_keep_their_own_logs():
    values = figures(slow="sta_clean.log", fast="sta_swapped.log")
    assert values["setup_slack_slow_ns"] == pytest.approx(104.5233, abs=1e-6)
    assert values["setup_slack_fast_ns"] == pytest.approx(7.5, abs=1e-6)
    values = figures(slow="sta_swapped.log", fast="sta_clean.log")
    assert values["setup_slack_slow_ns"] == pytest.approx(7.5, abs=1e-6)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.0966, abs=1e-6)


def test_negative_slack_is_a_figure_not_a_limit_violation():
    values = figures(slow="sta_late.log")
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.2, abs=1e-6)
    assert values["setup_slack_fast_ns"] == pytest.approx(104.5233, abs=1e-6)


def test_setup_and_hold_go_by_their_labels():
    values = figures(slow="sta_swapped.log")
    assert values["setup_slack_slow_ns"] == pytest.approx(7.5, abs=1e-6)
    assert values["hold_slack_slow_ns"] == pytest.approx(-0.0421, abs=1e-6)


# ROUTE VIOLATIONS

def test_last_count_of_the_router_wins():
    assert figures(route="route_clean.log", report="route_clean.rpt")["violations"] == 0
    assert figures(route="route_dirty.log", report="route_dirty.rpt")["violations"] == 2


@pytest.mark.parametrize("route, report", [("route_clean.log", "route_dirty.rpt"),
                                           ("route_dirty.log", "route_clean.rpt")])
def test_log_and_report_must_agree(route, report):
    code, values, errors = run(route=route, report=report)
    assert code != 0 and not values
    assert "violations listed" in errors


# BAD INPUTS

@pytest.mark.parametrize("case, message", [
    ("sta_untimed.log", "unconstrained endpoint"),
    ("sta_nothing_timed.log", "no path was timed"),
    ("sta_garbled.log", "not a number"),
    ("sta_no_hold.log", "no worst min slack"),
    ("sta_twice.log", "printed twice"),
    ("sta_unannotated.log", "drivers without parasitics: _065_/Y"),
    ("sta_partly_annotated.log", "1 partially unannotated"),
    ("sta_no_annotation.log", "no single report of parasitic annotation"),
    ("sta_fanout.log", "clkbuf_0_clk/X"),
    ("no_such.log", "no such file"),
])
def test_bad_sta_log_fails(case, message):
    for corner in ("slow", "fast"):
        code, values, errors = run(**{corner: case})
        assert code != 0 and not values
        assert message in errors


@pytest.mark.parametrize("route, report, message", [
    ("route_unfinished.log", "route_clean.rpt", "did not finish"),
    ("route_garbled.log", "route_clean.rpt", "not a whole number"),
    ("sta_clean.log", "route_clean.rpt", "no violation count"),
    ("route_clean.log", "no_such.rpt", "no such file"),
])
def test_bad_route_results_fail(route, report, message):
    code, values, errors = run(route=route, report=report)
    assert code != 0 and not values
    assert message in errors
