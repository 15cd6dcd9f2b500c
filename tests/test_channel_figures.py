import math

import pytest

import figure_script

TAU = 100e-9


def run(figures, case, *options):
    return figure_script.run("channel_figures.py", figures, figure_script.case(case), *options)


def channel(case):
    return figure_script.figures("channel_figures.py", "channel", figure_script.case(case))


def test_linear_ramp():
    values = channel("ramp.txt")
    assert values["gain_mv_ff"] == pytest.approx(2.0, abs=1e-4)
    assert values["inl_pct"] < 1e-4
    assert values["function_error_pct"] < 1e-4
    assert values["settle_us"] == pytest.approx(TAU * math.log(2000) * 1e6, abs=0.05)
    assert values["power_mw"] == pytest.approx(3.3 * 0.5 + 1.2 * 0.1, rel=1e-3)


def test_sign_swapped_sensor():
    values = channel("swapped.txt")
    assert values["gain_mv_ff"] == pytest.approx(-2.0, abs=1e-4)
    assert values["function_error_pct"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("case", ["bow_a.txt", "bow_b.txt"])
def test_inl_takes_the_worst_deviation(case):
    values = channel(case)
    assert values["inl_pct"] == pytest.approx(0.25, abs=1e-3)
    assert values["gain_mv_ff"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("case", ["settle_a.txt", "settle_b.txt"])
def test_settling_takes_the_slowest_frame(case):
    values = channel(case)
    assert values["settle_us"] == pytest.approx(150e-9 * math.log(2000) * 1e6, abs=0.05)


def test_offset_through_the_measured_gain():
    code, values, errors = run("offset", "offset.txt", "--skip", "2")
    assert code == 0, errors
    assert values["offset_ff"] == pytest.approx(1.25, abs=0.01)


def test_no_change_after_the_warmup():
    code, values, errors = run("offset", "offset.txt", "--skip", "2")
    assert code == 0, errors
    assert values["warmup_change_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case, change", [("offset_warm_a.txt", -0.3), ("offset_warm_b.txt", 0.3)])
def test_warmup_change_in_both_directions(case, change):
    code, values, errors = run("offset", case, "--skip", "2")
    assert code == 0, errors
    assert values["warmup_change_mv"] == pytest.approx(change, abs=1e-6)


def test_warmup_change_needs_two_frames_at_zero():
    code, values, errors = run("offset", "offset_warm_moved.txt", "--skip", "2")
    assert code != 0
    assert values == {}
    assert "not both at dC = 0" in errors


@pytest.mark.parametrize("case", ["truncated.txt", "garbled.txt", "absent.txt"])
def test_bad_waveform_prints_no_figure(case):
    code, values, errors = run("channel", case)
    assert code != 0
    assert values == {}
    assert errors.startswith("error:")


def test_membrane_linear_ramp():
    code, values, errors = run("membrane", "ramp.txt")
    assert code == 0, errors
    assert values["gain_mv_ff"] == pytest.approx(2.0, abs=1e-4)
    assert values["inl_pct"] < 1e-4
    assert values["function_error_pct"] < 1e-4


def test_membrane_sign_swapped_sensor():
    code, values, errors = run("membrane", "swapped.txt")
    assert code == 0, errors
    assert values["gain_mv_ff"] == pytest.approx(-2.0, abs=1e-4)
    assert values["function_error_pct"] == pytest.approx(100.0, abs=0.01)


def test_membrane_odd_bend():
    code, values, errors = run("membrane", "membrane_bend.txt")
    assert code == 0, errors
    assert values["gain_mv_ff"] == pytest.approx(2.0, abs=1e-4)
    assert values["inl_pct"] == pytest.approx(0.2, abs=1e-3)
    assert values["function_error_pct"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("case", ["bow_a.txt", "bow_b.txt"])
def test_membrane_inl_takes_the_worst_deviation(case):
    code, values, errors = run("membrane", case)
    assert code == 0, errors
    assert values["inl_pct"] == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("case", ["truncated.txt", "garbled.txt", "absent.txt"])
def test_membrane_bad_waveform_prints_no_figure(case):
    code, values, errors = run("membrane", case)
    assert code != 0
    assert values == {}
    assert errors.startswith("error:")


@pytest.mark.parametrize("case, low, high", [("range_a.txt", 0.994, 1.0025), ("range_b.txt", 1.0025, 0.994)])
def test_sensor_range_takes_the_largest_shift(case, low, high):
    code, values, errors = run("sensor_range", case, "--skip", "1")
    assert code == 0, errors
    assert values["gain_bench_mv_ff"] == pytest.approx(2.0, abs=1e-4)
    assert values["gain_low_mv_ff"] == pytest.approx(2.0 * low, abs=1e-4)
    assert values["gain_high_mv_ff"] == pytest.approx(2.0 * high, abs=1e-4)
    assert values["gain_shift_pct"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("case", ["range_missing.txt", "range_garbled.txt", "ramp.txt", "absent.txt"])
def test_sensor_range_bad_waveform_prints_no_figure(case):
    code, values, errors = run("sensor_range", case, "--skip", "1")
    assert code != 0
    assert values == {}
    assert errors.startswith("error:")
