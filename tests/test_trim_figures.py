import os
import sys

import pytest

import figure_script


def run(case):
    return figure_script.run("trim_figures.py", figure_script.case(case))


def figures(case):
    return figure_script.figures("trim_figures.py", figure_script.case(case))


def test_known_trim():
    values = figures("trim_ideal.txt")
    assert values["step_mv"] == pytest.approx(4.0, abs=1e-6)
    assert values["dnl_lsb"] < 1e-6
    assert values["selftest_error_pct"] < 1e-6
    assert values["gain_mv_ff"] == pytest.approx(2.0, abs=1e-6)
    for bit, weight in enumerate([4.0, 8.0, 16.0, 32.0, 64.0, -128.0]):
        assert values[f"weight{bit}_mv"] == pytest.approx(weight, abs=1e-6)


@pytest.mark.parametrize("case", ["trim_dnl_a.txt", "trim_dnl_b.txt"])
def test_dnl_takes_the_worst_step(case):
    # The worst step is 1.0 mV off the 4.0 mV mean in both cases, at the bit-1 carry in
    # one and at the bit-3 carry in the other; the second worst is 0.6 mV off.
    values = figures(case)
    assert values["step_mv"] == pytest.approx(4.0, abs=1e-6)
    assert values["dnl_lsb"] == pytest.approx(0.25, abs=1e-6)


def test_sign_bit_on_the_wrong_reference():
    # Code -32 raises vout by 128 mV, so the mean step is -4 mV / 63 and the major
    # carry falls by 252 mV, which is 15872 / 63 mV off the mean.
    values = figures("trim_sign_refp.txt")
    assert values["step_mv"] == pytest.approx(-4.0 / 63, abs=1e-6)
    assert values["dnl_lsb"] == pytest.approx(3968.0, rel=1e-5)


def test_reversed_trim():
    values = figures("trim_reversed.txt")
    assert values["step_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert values["dnl_lsb"] < 1e-6


@pytest.mark.parametrize("case", ["selftest_a.txt", "selftest_b.txt"])
def test_selftest_takes_the_worst_point(case):
    values = figures(case)
    assert values["selftest_error_pct"] == pytest.approx(2.0, abs=1e-6)


def test_selftest_of_the_wrong_sign():
    values = figures("selftest_swapped.txt")
    assert values["selftest_error_pct"] == pytest.approx(200.0, abs=1e-6)


@pytest.mark.parametrize("case", ["trim_truncated.txt", "trim_garbled.txt", "absent.txt"])
def test_bad_waveform_prints_no_figure(case):
    code, values, errors = run(case)
    assert code != 0
    assert values == {}
    assert errors.startswith("error:")


# BITS FROM SEVERAL RUNS

sys.path.insert(0, os.path.join(figure_script.ROOT, "tools"))
from channel_figures import WaveformError  # noqa: E402
from trim_figures import bit_weights  # noqa: E402


def test_each_bit_takes_code_0_of_its_own_run():
    low = {(0, 0, 0.0): 1.500, (1, 0, 0.0): 1.504, (2, 0, 0.0): 1.508, (4, 0, 0.0): 1.516}
    high = {(0, 0, 0.0): 1.510, (8, 0, 0.0): 1.542, (16, 0, 0.0): 1.574, (-32, 0, 0.0): 1.382}
    weights = bit_weights([low, high])
    assert weights == pytest.approx([0.004, 0.008, 0.016, 0.032, 0.064, -0.128], abs=1e-12)
    assert bit_weights([high, low]) == pytest.approx(weights, abs=1e-12)


def test_a_bit_in_no_run_fails():
    low = {(0, 0, 0.0): 1.5, (1, 0, 0.0): 1.504, (2, 0, 0.0): 1.508, (4, 0, 0.0): 1.516}
    with pytest.raises(WaveformError, match="code 8"):
        bit_weights([low])

