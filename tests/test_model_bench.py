import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

from channel_figures import WaveformError, read_waveform  # noqa: E402
from model_figures import GAIN_COLUMNS, TRIM_COLUMNS, figures, gain_code_figures, gain_codes, read_record, \
    trim_figures  # noqa: E402
from model_parameters import (INTEGRATOR_COLUMNS, STAGE_COLUMNS, ExtractionError,  # noqa: E402
                              charge_gain_v_per_ff, gain_code_parameters, gain_stage_parameters, input_step_mv,
                              integrator_parameters, log_figure, parameter_include)


def case(name):
    return os.path.join(CASES, name)


# INTEGRATOR

def test_integrator_gives_back_its_feedback_capacitor():
    wave = read_waveform(case("model_integrator.txt"), INTEGRATOR_COLUMNS)
    values = integrator_parameters(wave)
    assert values["FeedbackPf"] == pytest.approx(6.6, rel=1e-6)
    assert input_step_mv(wave) == pytest.approx(2.0, rel=1e-3)
    assert values["ExcitationV"] == pytest.approx(1.65, rel=1e-9)
    assert values["IntegratorResetV"] == pytest.approx(2e-3, abs=1e-9)
    assert values["IntegratorReleaseV"] == pytest.approx(1e-3, abs=1e-9)
    assert values["IntegratorResidueV"] == pytest.approx(-0.5e-3, abs=1e-8)
    assert values["IntegratorTauNs"] == pytest.approx(20.0, rel=0.01)
    assert values["IntegratorSquareV"] == pytest.approx(-0.5e-3, abs=1e-8)
    assert values["IntegratorCubeV"] == pytest.approx(0.1e-3, abs=1e-8)
    assert values["IntegratorFourthV"] == pytest.approx(0.2e-3, abs=1e-8)


def test_charge_gain_follows_the_feedback_capacitor():
    assert charge_gain_v_per_ff({"ExcitationV": 1.65, "FeedbackPf": 6.6}) == pytest.approx(1e-3, rel=1e-12)
    assert charge_gain_v_per_ff({"ExcitationV": 1.65, "FeedbackPf": 7.26}) == pytest.approx(1e-3 / 1.1, rel=1e-12)


def test_integrator_with_swapped_outputs_fails():
    wave = read_waveform(case("model_integrator_swapped.txt"), INTEGRATOR_COLUMNS)
    with pytest.raises(ExtractionError, match="falls"):
        integrator_parameters(wave)


def test_integrator_with_other_frames_fails():
    wave = read_waveform(case("model_integrator.txt"), INTEGRATOR_COLUMNS)
    wave["v(dc)"] = -wave["v(dc)"]
    with pytest.raises(ExtractionError, match="dC of frame 1"):
        integrator_parameters(wave)


def test_integrator_cut_short_fails():
    wave = read_waveform(case("model_integrator.txt"), INTEGRATOR_COLUMNS)
    keep = wave["time"] < 20e-6
    with pytest.raises(ExtractionError, match="not recorded"):
        integrator_parameters({name: values[keep] for name, values in wave.items()})


# GAIN STAGE

@pytest.mark.parametrize("name", ["model_stage_a.txt", "model_stage_b.txt"])
def test_gain_stage_takes_the_slower_step_of_either_sign(name):
    values = gain_stage_parameters(read_waveform(case(name), STAGE_COLUMNS), 4.0, 2.0)
    assert values["StageRatio"] == pytest.approx(2.0)
    assert values["InverseLoopGain"] == pytest.approx(4e-4, rel=1e-3)
    assert values["InverseLoopSlope"] == pytest.approx(-2e-5, rel=1e-2)
    assert values["InverseLoopCurve"] == pytest.approx(5e-5, rel=1e-2)
    assert values["AutozeroOffsetV"] == pytest.approx(0.2e-3, abs=1e-9)
    assert values["StageOffsetV"] == pytest.approx(0.8e-3, abs=1e-9)
    assert values["ClipLowV"] == pytest.approx(0.05, abs=1e-6)
    assert values["ClipHighV"] == pytest.approx(3.25, abs=1e-6)
    assert values["StageTauNs"] == pytest.approx(100.0, rel=0.01)
    assert values["SlewVPerUs"] == pytest.approx(8.0, rel=0.01)


def test_gain_stage_with_crossed_inputs_fails():
    wave = read_waveform(case("model_stage_a.txt"), STAGE_COLUMNS)
    wave["v(outp)"], wave["v(outn)"] = wave["v(outn)"], wave["v(outp)"]
    with pytest.raises(ExtractionError, match="input difference"):
        gain_stage_parameters(wave, 4.0, 2.0)


def test_gain_stage_without_its_capacitors_fails():
    wave = read_waveform(case("model_stage_a.txt"), STAGE_COLUMNS)
    with pytest.raises(ExtractionError):
        gain_stage_parameters(wave, 4.0, 0.0)


# LOGS AND THE INCLUDE

def test_log_figure_reads_one_value():
    assert log_figure("c1_pf = 3.9981760000e+00\nnoise_uv = 2.3e+02\n", "noise_uv") == pytest.approx(230.0)


@pytest.mark.parametrize("text", ["", "noise_uv = 1\nnoise_uv = 2\n", "noise_uv = nan\n", "noise_uv = abc\n"])
def test_log_figure_rejects_a_missing_or_garbled_value(text):
    with pytest.raises(ExtractionError):
        log_figure(text, "noise_uv")


def test_include_rejects_a_value_that_is_not_finite():
    with pytest.raises(ExtractionError):
        parameter_include({"FeedbackPf": math.nan}, 250.0, 1)
    with pytest.raises(ExtractionError):
        parameter_include({"FeedbackPf": 3.3}, -1.0, 1)


# GAIN CODE

GAIN_LOG = """c1_pf = 4.0
c1_code0_pf = 3.5
c1_bit0_pf = 3.53
c1_bit1_pf = 3.5625
c1_bit2_pf = 3.625
c1_bit3_pf = 3.75
"""


def test_gain_code_shares_of_a_known_log():
    values = gain_code_parameters(GAIN_LOG)
    assert values["GainFixedShare"] == pytest.approx(0.875, rel=1e-12)
    assert values["GainBit0Share"] == pytest.approx(0.03 / 4.0, rel=1e-9)
    assert values["GainBit1Share"] == pytest.approx(1 / 64, rel=1e-9)
    assert values["GainBit2Share"] == pytest.approx(1 / 32, rel=1e-9)
    assert values["GainBit3Share"] == pytest.approx(1 / 16, rel=1e-9)
    assert values["GainBit4Share"] == pytest.approx(1 / 8, rel=1e-9)


def test_gain_code_log_with_a_bit_missing_or_shrinking_fails():
    with pytest.raises(ExtractionError, match="c1_bit2_pf"):
        gain_code_parameters(GAIN_LOG.replace("c1_bit2_pf = 3.625\n", ""))
    with pytest.raises(ExtractionError, match="does not grow"):
        gain_code_parameters(GAIN_LOG.replace("c1_bit3_pf = 3.75", "c1_bit3_pf = 3.45"))


# FIGURES

def test_figures_of_a_known_record():
    values = figures(case("model_record.txt"), case("model_endpoints.txt"), case("model_trim_a.txt"),
                     case("model_gain_codes.txt"))
    assert values["gain_model_mv_ff"] == pytest.approx(2.0, abs=1e-6)
    assert values["gain_transistor_mv_ff"] == pytest.approx(1.9, abs=1e-6)
    assert values["gain_error_pct"] == pytest.approx(100 * 0.1 / 1.9, abs=1e-4)
    assert values["inl_pct"] == pytest.approx(0.05, abs=1e-6)
    assert values["settle_model_us"] == pytest.approx(0.7, abs=1e-6)
    assert values["noise_model_uv"] == pytest.approx(300.0, rel=1e-3)
    assert values["dr_db"] == pytest.approx(20 * math.log10(1.0 / math.sqrt(2) / 300e-6), abs=0.01)


def test_reversed_transistor_channel_fails_the_gain():
    values = figures(case("model_record.txt"), case("model_endpoints_reversed.txt"), case("model_trim_a.txt"),
                     case("model_gain_codes.txt"))
    assert values["gain_transistor_mv_ff"] == pytest.approx(-2.0, abs=1e-6)
    assert values["gain_error_pct"] == pytest.approx(200.0, abs=1e-3)


def test_garbled_record_fails(tmp_path):
    with open(case("model_record.txt")) as handle:
        lines = handle.readlines()
    garbled = tmp_path / "record.txt"
    garbled.write_text("".join(lines[:501]) + "500 0.0 1.5 700.0 x 1.5\n" + "".join(lines[502:]))
    with pytest.raises(WaveformError, match="not numeric"):
        read_record(str(garbled))
    headless = tmp_path / "headless.txt"
    headless.write_text("".join(lines[2:]))
    with pytest.raises(WaveformError, match="header"):
        read_record(str(headless))
    with pytest.raises(WaveformError):
        read_record(str(tmp_path / "absent.txt"))


# TRIM

def trim_case(name):
    return trim_figures(read_record(case(name), TRIM_COLUMNS))


@pytest.mark.parametrize("name, big, small", [("model_trim_a.txt", 1.6e-3, -0.8e-3),
                                              ("model_trim_b.txt", 0.8e-3, -1.6e-3)])
def test_trim_takes_the_worst_step(name, big, small):
    values = trim_case(name)
    mean = (63 * 4e-3 + big + small) / 63
    assert values["trim_step_mv"] == pytest.approx(mean * 1e3, rel=1e-6)
    worst = max(abs(4e-3 + big - mean), abs(4e-3 + small - mean)) / mean
    assert values["trim_dnl_lsb"] == pytest.approx(worst, rel=1e-4)


@pytest.mark.parametrize("name, worst", [("model_trim_a.txt", 3.0), ("model_trim_b.txt", 3.0)])
def test_self_test_takes_the_worst_departure(name, worst):
    assert trim_case(name)["selftest_error_pct"] == pytest.approx(worst, abs=1e-5)


def test_reversed_self_test_departs_by_two_steps():
    assert trim_case("model_trim_reversed.txt")["selftest_error_pct"] == pytest.approx(200.0, abs=1e-5)


def test_trim_record_with_a_code_missing_fails(tmp_path):
    with open(case("model_trim_a.txt")) as handle:
        lines = handle.readlines()
    short = tmp_path / "short.txt"
    short.write_text("".join(line for line in lines if line.split()[1] != "7"))
    with pytest.raises(WaveformError, match="code 7"):
        trim_figures(read_record(str(short), TRIM_COLUMNS))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(lines[:21]) + "19 x 0 0 0.0 1.5\n" + "".join(lines[22:]))
    with pytest.raises(WaveformError, match="not numeric"):
        read_record(str(garbled), TRIM_COLUMNS)


# GAIN CODES

def test_gain_codes_of_a_known_record():
    record = read_record(case("model_gain_codes.txt"), GAIN_COLUMNS)
    gains = gain_codes(record)
    assert gains[16] == pytest.approx(2.0, rel=1e-9)
    assert gains[7] == pytest.approx(2.0 * (1 - 9 / 128) * 0.99, rel=1e-9)
    values = gain_code_figures(record)
    assert values["gain_code0_pct"] == pytest.approx(-12.5, abs=1e-6)
    assert values["gain_code31_pct"] == pytest.approx(100 * 15 / 128, abs=1e-6)
    assert values["gain_step_pct"] == pytest.approx(100 / 128, rel=1e-6)


def test_gain_record_with_a_code_or_an_end_missing_fails(tmp_path):
    with open(case("model_gain_codes.txt")) as handle:
        lines = handle.readlines()
    short = tmp_path / "short.txt"
    short.write_text("".join(line for line in lines if line.split()[1] != "31"))
    with pytest.raises(WaveformError, match="code 31"):
        gain_codes(read_record(str(short), GAIN_COLUMNS))
    one_end = tmp_path / "one_end.txt"
    one_end.write_text("".join(line for line in lines if not line.startswith("11 ")))
    with pytest.raises(WaveformError, match="code 5 at \\+500"):
        gain_codes(read_record(str(one_end), GAIN_COLUMNS))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(lines[:10]) + "8 4 -500.0 x\n" + "".join(lines[11:]))
    with pytest.raises(WaveformError, match="not numeric"):
        read_record(str(garbled), GAIN_COLUMNS)


# BENCH COMMANDS
# The model and trim benches run their decks through model_bench.simulate.

@pytest.mark.parametrize("command", ["model_bench.py", "trim_bench.py"])
def test_bench_outside_signoff_prints_no_figure(command):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", command)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert result.stderr.startswith("error:")


# MODEL IN ICARUS

def run_model(tmp_path, include, **overrides):
    """The record testbench of the model with a short sweep and sine; returns its record."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    (tmp_path / "holt_channel_model_parameters.svh").write_text(include)
    sources = [os.path.join(ROOT, path) for path in
               ("rtl/holt_sequencer.sv", "model/holt_channel_model.sv", "model/holt_channel_model_tb.sv")]
    settings = {"SweepPoints": 11, "SineFrames": 16, "SineCycles": 3}
    settings.update(overrides)
    command = ["iverilog", "-g2012", "-I", str(tmp_path), "-s", "holt_channel_model_tb", "-o",
               str(tmp_path / "tb.vvp")] + [f"-Pholt_channel_model_tb.{name}={value}"
                                           for name, value in settings.items()] + sources
    subprocess.run(command, check=True, capture_output=True)
    subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], cwd=tmp_path, check=True, capture_output=True)
    return read_record(str(tmp_path / "model_record.txt"))


DEFAULTS = "`define HOLT_MODEL_PARAMETERS .StepNs(1.0)\n`define HOLT_MODEL_NOISE_UV 0\n`define HOLT_MODEL_SEED 1\n"


def test_model_gain_follows_its_equations(tmp_path):
    record = run_model(tmp_path, DEFAULTS)
    low, high = record["sweep_v"][0], record["sweep_v"][10]
    assert record["sweep_ff"][0] == -500.0 and record["sweep_ff"][10] == 500.0
    integrator = charge_gain_v_per_ff({"ExcitationV": 1.65, "FeedbackPf": 6.6})
    assert integrator * 1e3 == pytest.approx(1.0, abs=1e-9)
    gain = (high - low) / 1000 * 1e3
    assert gain == pytest.approx(2 * integrator * 1e3 / (1 + 3.27e-4), rel=2e-4)
    assert high > 1.5 > low
    assert 0.5 < max(record["sweep_settle_ns"]) * 1e-3 < 1.0


def test_model_noise_has_its_rms(tmp_path):
    include = DEFAULTS.replace("NOISE_UV 0", "NOISE_UV 1000")
    noisy_folder, quiet_folder = tmp_path / "noisy", tmp_path / "quiet"
    noisy_folder.mkdir()
    quiet_folder.mkdir()
    record = run_model(noisy_folder, include, SweepPoints=3, SineFrames=400, SineCycles=7)
    quiet = run_model(quiet_folder, DEFAULTS, SweepPoints=3, SineFrames=400, SineCycles=7)
    noise = record["sine_v"] - quiet["sine_v"]
    assert np.sqrt(np.mean(noise ** 2)) == pytest.approx(1e-3, rel=0.15)


def test_model_bend_shows_as_inl(tmp_path):
    include = DEFAULTS.replace(".StepNs(1.0)", ".StepNs(1.0), .IntegratorSquareV(-0.5e-3)")
    record = run_model(tmp_path, include)
    bowed = record["sweep_v"][5] - 0.5 * (record["sweep_v"][0] + record["sweep_v"][10])
    assert record["sweep_ff"][5] == 0.0
    assert bowed == pytest.approx(2 * 0.5e-3, rel=0.02)
