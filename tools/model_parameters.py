#!/usr/bin/env python3
"""Parameters of the HOLT channel model from the model bench's block transients."""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_figures import WaveformError, read_waveform  # noqa: E402

SLOT = 125e-9
FRAME = 4e-6
FIRST_SLOT = 6          # the block decks start in slot 6 of frame 0

INTEGRATOR_COLUMNS = ["time", "v(outp)", "v(outn)", "v(sen)", "v(inn)", "v(exp)", "v(exn)", "v(dc)"]
INTEGRATOR_FRAMES_PF = [0.0, 0.5, -0.5, 0.0, 0.25, -0.25]    # dC of each frame, in pF as on the dc node

STAGE_COLUMNS = ["time", "v(vout)", "v(outp)", "v(outn)", "v(vcm)"]
STAGE_FRAMES_V = [0.0, 0.56, -0.56, 0.37, -0.37, 0.18, -0.18, 1.2, -1.2]
STAGE_LINEAR = range(1, 7)
STAGE_STEPS = (1, 2)                             # the largest linear steps, one of each sign
STAGE_CLIP = (7, 8)
LEVEL_TOLERANCE = 2e-3                           # V or pF between a frame and its planned level

# Settling is fitted over the band that decides the 0.05 % settling figure.
SETTLE_LEVELS = np.geomspace(0.02, 0.0005, 9)
SLEW_WINDOW = 20e-9


class ExtractionError(Exception):
    pass


def slot_time(frame, slot):
    return (slot - FIRST_SLOT) * SLOT + frame * FRAME


def at(wave, name, instant):
    time = wave["time"]
    if instant < time[0] or instant > time[-1]:
        raise ExtractionError(f"{name} is not recorded at {instant:.4g} s")
    return float(np.interp(instant, time, wave[name]))


# STEP RESPONSE

def settle_tau(time, signal, start, stop):
    """Decay time constant of a step's tail, from the last exits of a band of levels.

    Each level L of SETTLE_LEVELS gives the last time the signal lies further than L times
    the step from its value at stop. Those times fall on a line in ln L whose slope is -tau,
    which holds for a ringing tail as it does for a plain exponential.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise ExtractionError("too few points in the settling window")
    final = float(np.interp(stop, time, signal))
    initial = float(np.interp(start, time, signal))
    step = final - initial
    if abs(step) < 1e-3:
        raise ExtractionError("the step is under 1 mV")

    error = np.abs(signal[window] - final) / abs(step)
    instants = time[window]
    exits = []
    for level in SETTLE_LEVELS:
        outside = np.nonzero(error > level)[0]
        if len(outside) == 0:
            raise ExtractionError(f"the response starts inside {level:.2g} of its step")
        last = outside[-1]
        if last >= len(instants) - 1:
            raise ExtractionError(f"the response has not settled to {level:.2g} of its step")
        exits.append(instants[last])
    slope, _ = np.polyfit(np.log(SETTLE_LEVELS), np.array(exits), 1)
    tau = -float(slope)
    if not tau > 0:
        raise ExtractionError("the settling band does not shrink with time")
    return tau


def slew_rate(time, signal, start, stop):
    """Fastest change over SLEW_WINDOW in the direction of the step, in V/s."""
    final = float(np.interp(stop, time, signal))
    initial = float(np.interp(start, time, signal))
    direction = math.copysign(1.0, final - initial)
    grid = np.arange(start, stop - SLEW_WINDOW, 1e-9)
    if len(grid) < 2:
        raise ExtractionError("the slew window is longer than the step")
    early = np.interp(grid, time, signal)
    late = np.interp(grid + SLEW_WINDOW, time, signal)
    rate = float(np.max(direction * (late - early))) / SLEW_WINDOW
    if not rate > 0:
        raise ExtractionError("the output does not move towards its final value")
    return rate


# INTEGRATOR

def check_levels(found, planned, what):
    for index, (value, plan) in enumerate(zip(found, planned)):
        if abs(value - plan) > LEVEL_TOLERANCE:
            raise ExtractionError(f"{what} of frame {index} is {value:.4g}, the deck plans {plan:.4g}")


def integrator_parameters(wave):
    """Charge-gain terms, reset behaviour and settling of the integrator."""
    for name in INTEGRATOR_COLUMNS:
        if name not in wave:
            raise ExtractionError(f"the integrator record lacks {name}")
    wave = dict(wave)
    wave["vod"] = wave["v(outp)"] - wave["v(outn)"]
    wave["plates"] = wave["v(exp)"] - wave["v(exn)"]

    frames = range(len(INTEGRATOR_FRAMES_PF))
    stored = [slot_time(k, 13) for k in frames]
    sampled = [slot_time(k, 31) for k in frames]
    check_levels([at(wave, "v(dc)", t) for t in sampled], INTEGRATOR_FRAMES_PF, "dC")

    def change(name, k):
        return at(wave, name, sampled[k]) - at(wave, name, stored[k])

    # Charge of each frame, from the plate swing that the frame really had.
    charge = [pf * 1e-12 * change("plates", k) for k, pf in enumerate(INTEGRATOR_FRAMES_PF)]
    charge_span = charge[1] - charge[2]
    if not charge_span > 0:
        raise ExtractionError("the plates did not swing")

    # Vod per charge into inp gives the feedback capacitor, Vod = 2 Q / Cfb.
    plus = (change("vod", 1) - change("vod", 2)) / charge_span
    if not plus > 0:
        raise ExtractionError("the integrator output falls for charge into inp")
    feedback = 2.0 / plus

    # Bend of the transfer against the line through full scale, in u = dC / 500 fF,
    # from the half-scale frames (see holt_channel_model)
    residue = change("vod", 0)
    slope = (change("vod", 1) - change("vod", 2)) / 2.0
    departure = {u: change("vod", k) - residue - slope * u for u, k in ((1.0, 1), (-1.0, 2), (0.5, 4), (-0.5, 5))}
    square = 0.5 * (departure[1.0] + departure[-1.0])
    cube = (departure[-0.5] - departure[0.5]) / 0.75
    fourth = (0.25 * square - 0.5 * (departure[0.5] + departure[-0.5])) / 0.1875

    excitation = 0.5 * 0.5 * (change("plates", 1) + change("plates", 2))
    tau = settle_tau(wave["time"], wave["vod"], slot_time(1, 15), sampled[1])
    tau = max(tau, settle_tau(wave["time"], wave["vod"], slot_time(2, 15), sampled[2]))

    parameters = {
        "ExcitationV": excitation,
        "FeedbackPf": feedback * 1e12,
        "IntegratorResetV": at(wave, "vod", slot_time(0, 11.6)),
        "IntegratorReleaseV": at(wave, "vod", stored[0]) - at(wave, "vod", slot_time(0, 11.6)),
        "IntegratorResidueV": residue,
        "IntegratorSquareV": square,
        "IntegratorCubeV": cube,
        "IntegratorFourthV": fourth,
        "IntegratorTauNs": tau * 1e9,
    }
    if not 2.0 < parameters["FeedbackPf"] < 20.0:
        raise ExtractionError(f"Cfb of {parameters['FeedbackPf']:.4g} pF is not a feedback capacitor")
    return parameters


def input_step_mv(wave):
    """Step of the input common mode, the mean of sen and inn, at +500 fF (frame 1) less -500 fF (frame 2), halved."""
    wave = dict(wave, cm=0.5 * (wave["v(sen)"] + wave["v(inn)"]))
    steps = [at(wave, "cm", slot_time(k, 31)) - at(wave, "cm", slot_time(k, 13)) for k in (1, 2)]
    return 0.5 * (steps[0] - steps[1]) * 1e3


def charge_gain_v_per_ff(parameters):
    """Integrator output per fF, 2 Q / Cfb with Q = 2 VEX dC."""
    return 4.0 * parameters["ExcitationV"] / (parameters["FeedbackPf"] * 1e3)


# GAIN STAGE

def gain_stage_parameters(wave, c1_pf, c2_pf):
    """Closed-loop transfer over the swing, offsets, limits and step response of the gain stage."""
    for name in STAGE_COLUMNS:
        if name not in wave:
            raise ExtractionError(f"the gain-stage record lacks {name}")
    if not (c1_pf > 0 and c2_pf > 0):
        raise ExtractionError("C1 and C2 must be positive")
    ratio = c1_pf / c2_pf

    frames = range(len(STAGE_FRAMES_V))
    sampled = [slot_time(k, 31) for k in frames]
    stored = [slot_time(k, 13) for k in frames]
    difference = [(at(wave, "v(outp)", sampled[k]) - at(wave, "v(outn)", sampled[k]))
                  - (at(wave, "v(outp)", stored[k]) - at(wave, "v(outn)", stored[k])) for k in frames]
    check_levels(difference, STAGE_FRAMES_V, "the input difference")

    vcm = at(wave, "v(vcm)", sampled[0])
    zero = at(wave, "v(vout)", sampled[0])
    swing = np.array([at(wave, "v(vout)", sampled[k]) - zero for k in STAGE_LINEAR])
    ideal = ratio * np.array([difference[k] for k in STAGE_LINEAR])
    if np.any(swing * ideal <= 0):
        raise ExtractionError("the gain stage output moves against its input")

    # vout - vcm = ratio Vd / (1 + 1/T), with 1/T quadratic in the swing
    inverse = ideal / swing - 1.0
    curve, slope, middle = np.polyfit(swing, inverse, 2)

    high = at(wave, "v(vout)", sampled[STAGE_CLIP[0]])
    low = at(wave, "v(vout)", sampled[STAGE_CLIP[1]])
    for level, k in ((high, STAGE_CLIP[0]), (low, STAGE_CLIP[1])):
        if abs(level - zero) > 0.9 * abs(ratio * difference[k]):
            raise ExtractionError(f"frame {k} does not drive the output to its limit")

    taus, slews = [], []
    for k in STAGE_STEPS:
        start, stop = slot_time(k, 15), sampled[k]
        taus.append(settle_tau(wave["time"], wave["v(vout)"], start, stop))
        slews.append(slew_rate(wave["time"], wave["v(vout)"], start, stop))

    return {
        "StageRatio": ratio,
        "InverseLoopGain": float(middle),
        "InverseLoopSlope": float(slope),
        "InverseLoopCurve": float(curve),
        "AutozeroOffsetV": at(wave, "v(vout)", slot_time(0, 12.8)) - vcm,
        "StageOffsetV": zero - vcm,
        "StageTauNs": max(taus) * 1e9,
        "SlewVPerUs": min(slews) * 1e-6,
        "ClipLowV": low,
        "ClipHighV": high,
        "CommonModeV": vcm,
    }


# TRIM AND SELF-TEST

TRIM_WEIGHTS = {
    "TrimBit0Ff": "weight_ff_bit0",
    "TrimBit1Ff": "weight_ff_bit1",
    "TrimBit2Ff": "weight_ff_bit2",
    "TrimBit3Ff": "weight_ff_bit3",
    "TrimBit4Ff": "weight_ff_bit4",
    "TrimBit5Ff": "weight_ff_bit5",
    "SelfTestPlusFf": "weight_ff_test_p",
    "SelfTestMinusFf": "weight_ff_test_n",
}


def trim_parameters(text):
    """Weights of the trim bits and the self-test, in fF of sensor imbalance, from the trim run's log."""
    return {name: log_figure(text, figure) for name, figure in TRIM_WEIGHTS.items()}


# GAIN CODE
# The gain-stage run measures C1 at code 16 (c1_pf, bit 4 alone), at code 0 and with each
# of the lower bits alone.
GAIN_BITS = 5


def gain_code_parameters(text):
    """C1 at code 0 and each bit's weight, as shares of C1 at code 16, from the gain-stage run's log."""
    base = log_figure(text, "c1_code0_pf")
    alone = [log_figure(text, f"c1_bit{bit}_pf") for bit in range(GAIN_BITS - 1)] + [log_figure(text, "c1_pf")]
    untrimmed = alone[-1]
    weights = [value - base for value in alone]
    if not base > 0 or any(weight <= 0 for weight in weights):
        raise ExtractionError(f"C1 does not grow with every gain bit: {base} pF at code 0, {alone} pF")
    parameters = {"GainFixedShare": base / untrimmed}
    parameters.update({f"GainBit{bit}Share": weight / untrimmed for bit, weight in enumerate(weights)})
    return parameters


# LOG FIGURES

def log_figure(text, name):
    """The value printed as 'name = number' in an ngspice log; exactly one is expected."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ExtractionError(f"the log prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ExtractionError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise ExtractionError(f"{name} is not finite")
    return value


# MODEL INCLUDE

def parameter_include(parameters, noise_uv, seed):
    """SystemVerilog macros: the parameter overrides, the output noise and its seed."""
    if not (math.isfinite(noise_uv) and noise_uv >= 0):
        raise ExtractionError(f"output noise {noise_uv} uV is not a noise figure")
    overrides = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ExtractionError(f"{name} is not finite")
        overrides.append(f"    .{name}({value:.9g})")
    return ("`define HOLT_MODEL_PARAMETERS \\\n" + ", \\\n".join(overrides) + "\n"
            + f"`define HOLT_MODEL_NOISE_UV {noise_uv:.6g}\n"
            + f"`define HOLT_MODEL_SEED {int(seed)}\n")


def extract(folder):
    """Every model parameter from the block records in folder."""
    integrator = read_waveform(os.path.join(folder, "integrator", "integrator.txt"), INTEGRATOR_COLUMNS)
    stage = read_waveform(os.path.join(folder, "gain_stage", "gain_stage.txt"), STAGE_COLUMNS)
    with open(os.path.join(folder, "gain_stage", "ngspice.log")) as handle:
        stage_log = handle.read()
    with open(os.path.join(folder, "trim", "ngspice.log")) as handle:
        trim_log = handle.read()
    parameters = integrator_parameters(integrator)
    parameters.update(trim_parameters(trim_log))
    parameters.update(gain_stage_parameters(stage, log_figure(stage_log, "c1_pf"), log_figure(stage_log, "c2_pf")))
    parameters.update(gain_code_parameters(stage_log))
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="model bench work folder with the integrator and gain_stage runs")
    parser.add_argument("--noise-uv", type=float, required=True)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        text = parameter_include(extract(args.folder), args.noise_uv, args.seed)
    except (WaveformError, ExtractionError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
