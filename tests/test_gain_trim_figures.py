import pytest

import figure_script


def run(*cases):
    return figure_script.run("gain_trim_figures.py", *map(figure_script.case, cases))


def figures(*cases):
    return figure_script.figures("gain_trim_figures.py", *map(figure_script.case, cases))


def test_known_search_and_check():
    # 1.90 mV/fF at code 16 and 1.6625 at code 0: code 22.74 is ideal, and code 23 gives
    # 1.9 x 4.21875 / 4 = 2.00390625 mV/fF
    values = figures("gain_search_known.txt", "gain_check_known.txt")
    assert values["code"] == 23
    assert values["gain_mv_ff"] == pytest.approx(2.00390625, abs=1e-5)
    assert values["error_pct"] == pytest.approx(0.1953125, abs=1e-4)
    assert values["gain_untrimmed_mv_ff"] == pytest.approx(1.9, abs=1e-6)
    assert values["gain_code0_mv_ff"] == pytest.approx(1.6625, abs=1e-6)
    assert values["untrimmed_error_pct"] == pytest.approx(5.0, abs=1e-4)
    assert values["step_pct"] == pytest.approx(100 / 128, abs=1e-4)


def test_order_of_the_codes_does_not_matter():
    assert figures("gain_search_swapped.txt")["code"] == 23


@pytest.mark.parametrize("search, check, code, error", [
    ("gain_search_low.txt", "gain_check_low.txt", 31, 5.0390625),
    ("gain_search_high.txt", "gain_check_high.txt", 0, 5.0),
])
def test_code_is_clamped_at_the_ends(search, check, code, error):
    values = figures(search, check)
    assert values["code"] == code
    assert values["error_pct"] == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("case, code", [("gain_search_below_half.txt", 20), ("gain_search_above_half.txt", 21)])
def test_nearest_of_two_codes(case, code):
    assert figures(case)["code"] == code


def test_check_run_at_another_code_fails():
    code, values, errors = run("gain_search_known.txt", "gain_check_unpicked.txt")
    assert code != 0
    assert values == {}
    assert "picked 23" in errors


def test_trim_of_the_wrong_sign_fails():
    code, values, errors = run("gain_search_reversed.txt")
    assert code != 0
    assert values == {}
    assert "does not raise the gain" in errors


@pytest.mark.parametrize("case", ["gain_search_truncated.txt", "gain_search_garbled.txt", "absent.txt"])
def test_bad_search_prints_no_figure(case):
    code, values, errors = run(case)
    assert code != 0
    assert values == {}
    assert errors.startswith("error:")


def test_bad_check_prints_no_figure():
    code, values, errors = run("gain_search_known.txt", "gain_search_garbled.txt")
    assert code != 0
    assert values == {}
