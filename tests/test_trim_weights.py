import pytest

import figure_script


def run(case):
    return figure_script.run("trim_weights_figures.py", figure_script.case(case))


def figures(case):
    return figure_script.figures("trim_weights_figures.py", figure_script.case(case))


def test_known_weights():
    values = figures("trim_weights_ideal.txt")
    assert values["step_ff"] == pytest.approx(4.0, abs=1e-9)
    assert values["dnl_lsb"] < 1e-9


@pytest.mark.parametrize("case", ["trim_weights_a.txt", "trim_weights_b.txt"])
def test_dnl_takes_the_worst_step(case):
    # The worst step is 1.0 fF off the 4.0 fF mean in both cases, at the bit-1 carry in
    # one and at the bit-3 carry in the other; the second worst is 0.6 fF off.
    values = figures(case)
    assert values["step_ff"] == pytest.approx(4.0, abs=1e-9)
    assert values["dnl_lsb"] == pytest.approx(0.25, abs=1e-9)


def test_sign_bit_on_the_wrong_reference():
    # Code -32 adds 128 fF, so the mean step is -4 fF / 63 and the major carry falls by
    # 252 fF, which is 15872 / 63 fF off the mean.
    values = figures("trim_weights_sign_refp.txt")
    assert values["step_ff"] == pytest.approx(-4.0 / 63, rel=1e-5)
    assert values["dnl_lsb"] == pytest.approx(3968.0, rel=1e-5)


@pytest.mark.parametrize("case", ["trim_weights_garbled.txt", "trim_weights_missing.txt", "absent.txt"])
def test_bad_log_prints_no_figure(case):
    code, values, errors = run(case)
    assert code != 0
    assert values == {}
    assert errors.startswith("error:")
