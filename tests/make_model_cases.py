#!/usr/bin/env python3
"""Writes the synthetic model-bench records in tests/cases/ (run: python3 tests/make_model_cases.py)."""

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
from model_parameters import (INTEGRATOR_FRAMES_PF, STAGE_FRAMES_V, TEST_CHARGE, TEST_SLOT,  # noqa: E402
                              slot_time)

FRAME = 4e-6

# INTEGRATOR ANSWERS
VEX = 1.65
CF = 3.3e-12
CX_P = 5.5e-12
CX_N = 5.0e-12
RESET_V = 2e-3
RELEASE_V = 1e-3
RESIDUE_V = -0.5e-3
INTEGRATOR_TAU = 20e-9
BEND_V = (-0.5e-3, 0.1e-3, 0.2e-3)   # square, cube, fourth in u = dC / 500 fF

# GAIN-STAGE ANSWERS
RATIO = 2.0
INVERSE = (4e-4, -2e-5, 5e-5)        # 1/T at s = 0, per V, per V^2
AUTOZERO_V = 0.2e-3
OFFSET_V = 0.8e-3
CLIP_LOW = 0.05
CLIP_HIGH = 3.25
VCM = 1.5
FAST = (80e-9, 10e6)                 # tau, slew in V/s
SLOW = (100e-9, 8e6)


def write(name, header, columns):
    data = np.column_stack(columns)
    with open(os.path.join(CASES, name), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.10g}" for value in row) + "\n")


def time_grid(frames, fine_starts, fine_span, fine_step):
    """20 ns everywhere, fine_step for fine_span after each of fine_starts."""
    grid = [np.arange(0.0, frames * FRAME, 20e-9)]
    for start in fine_starts:
        grid.append(np.arange(start, start + fine_span, fine_step))
    return np.unique(np.round(np.concatenate(grid), 13))


def rising(time, start, tau):
    return np.where(time > start, 1.0 - np.exp(-np.maximum(time - start, 0.0) / tau), 0.0)


# INTEGRATOR

def integrator(swapped=False):
    frames = len(INTEGRATOR_FRAMES_PF)
    total = CX_P + CX_N + 2 * CF
    plus = 2 * (CX_N + CF) / (CF * total)        # Vod per charge into inp
    minus = -2 * (CX_P + CF) / (CF * total)      # Vod per charge into inn
    time = time_grid(frames, [slot_time(k, 15) for k in range(frames)] + [slot_time(3, TEST_SLOT)], 400e-9, 0.5e-9)

    vod = np.full_like(time, RESET_V)
    common = np.full_like(time, VCM)
    excited_any = np.zeros_like(time, dtype=bool)
    delta = np.zeros_like(time)
    for k, pf in enumerate(INTEGRATOR_FRAMES_PF):
        if k > 0:
            delta[time >= k * FRAME + 10e-9] = pf
        released = (time >= slot_time(k, 12)) & (time < slot_time(k + 1, 1))
        excited = (time >= slot_time(k, 15)) & (time < slot_time(k + 1, 2))
        excited_any |= excited
        charge = pf * 1e-12 * 2 * VEX
        settle = rising(time, slot_time(k, 15), INTEGRATOR_TAU)
        u = pf / 0.5
        bend = BEND_V[0] * u ** 2 + BEND_V[1] * (u ** 3 - u) + BEND_V[2] * (u ** 4 - u ** 2)
        vod[released] += RELEASE_V + ((RESIDUE_V + plus * charge + bend) * settle)[released]
        common[released] += (charge / total * settle)[released]
        if k == 3:
            test = rising(time, slot_time(k, TEST_SLOT), INTEGRATOR_TAU)
            vod[released] += (minus * TEST_CHARGE * test)[released]
            common[released] += (TEST_CHARGE / total * test)[released]

    outp, outn = VCM + vod / 2, VCM - vod / 2
    if swapped:
        outp, outn = outn, outp
    name = "model_integrator_swapped.txt" if swapped else "model_integrator.txt"
    header = ["time", "v(outp)", "v(outn)", "v(sen)", "v(inn)", "v(exp)", "v(exn)", "v(dc)"]
    plate_p = np.where(excited_any, VEX, 0.0)
    write(name, header, [time, outp, outn, common, common, plate_p, VEX - plate_p, delta])


# GAIN STAGE

def closed_loop(difference):
    swing = RATIO * difference
    for _ in range(50):
        swing = RATIO * difference / (1 + INVERSE[0] + INVERSE[1] * swing + INVERSE[2] * swing ** 2)
    return swing


def stage_response(time, start, initial, final, tau, slew):
    """First order with a slew limit, stepped at 0.1 ns from initial towards final."""
    fine = np.arange(start, start + 2.5e-6, 0.1e-9)
    level = np.empty_like(fine)
    value = initial
    factor = 1 - math.exp(-0.1e-9 / tau)
    for index in range(len(fine)):
        level[index] = value
        change = (final - value) * factor
        value += max(-slew * 0.1e-9, min(slew * 0.1e-9, change))
    return np.interp(time, fine, level)


def gain_stage(positive, negative, name):
    """Step frames with positive steps settling as positive=(tau, slew), negative ones as negative."""
    frames = len(STAGE_FRAMES_V)
    time = time_grid(frames, [slot_time(k, 15) for k in range(frames)], 1.2e-6, 2e-9)
    vout = np.full_like(time, VCM + AUTOZERO_V)
    difference = np.zeros_like(time)
    for k, level in enumerate(STAGE_FRAMES_V):
        step = (time >= slot_time(k, 15)) & (time < (k + 1) * FRAME)
        difference[step] = level
        amplify = (time >= slot_time(k, 14)) & (time < slot_time(k + 1, 1))
        vout[amplify & (time < slot_time(k, 15))] = VCM + OFFSET_V
        final = min(CLIP_HIGH, max(CLIP_LOW, VCM + OFFSET_V + closed_loop(level)))
        tau, slew = positive if level > 0 else negative
        response = stage_response(time, slot_time(k, 15), VCM + OFFSET_V, final, tau, slew)
        after = amplify & (time >= slot_time(k, 15))
        vout[after] = response[after]
    outp = 1.52 + difference / 2
    outn = 1.49 - difference / 2
    write(name, ["time", "v(vout)", "v(outp)", "v(outn)", "v(vcm)"], [time, vout, outp, outn, np.full_like(time, VCM)])


# MODEL RECORD AND CHANNEL ENDPOINTS

def record(name, gain_v_ff, bow_v, noise_v, settle_ns):
    """Sweep of 1 fF steps with a parabolic bow and a settling time that peaks at full scale,
    and a sine of 31 cycles in 1024 frames with the same bow and a noise that alternates in
    sign, so its rms is exactly noise_v."""
    sweep = np.concatenate([np.arange(-500.0, 501.0, 1.0), np.full(23, 500.0)])
    bow = bow_v * (1 - (sweep / 500.0) ** 2)
    frames = np.arange(len(sweep))
    sine = 500.0 * np.sin(2 * np.pi * 31 * frames / 1024)
    noise = noise_v * np.where(frames % 2 == 0, 1.0, -1.0) + bow_v * (1 - (sine / 500.0) ** 2)
    with open(os.path.join(CASES, name), "w") as handle:
        handle.write("frame sweep_ff sweep_v sweep_settle_ns sine_ff sine_v\n")
        for index in frames:
            settle = settle_ns * abs(sweep[index]) / 500.0
            handle.write(f"{index} {sweep[index]:.6f} {VCM + gain_v_ff * sweep[index] + bow[index]:.9f} {settle:.1f} "
                         f"{sine[index]:.6f} {VCM + gain_v_ff * sine[index] + noise[index]:.9f}\n")


def endpoints(name, gain_v_ff):
    """Channel samples: two warm-up frames at 0, then -500 fF and +500 fF, valid falling at 3.875 us."""
    time = np.arange(0.0, 4 * FRAME, 5e-9)
    frame = np.minimum((time // FRAME).astype(int), 3)
    delta = np.array([0.0, 0.0, -0.5, 0.5])[frame]
    position = np.mod(time, FRAME)
    valid = np.where((position >= 3.75e-6) & (position < 3.875e-6), 1.2, 0.0)
    vout = VCM + gain_v_ff * delta * 1000
    write(name, ["time", "v(vout)", "v(valid)", "v(dc)"], [time, vout, valid, delta])


def main():
    integrator()
    integrator(swapped=True)
    gain_stage(FAST, SLOW, "model_stage_a.txt")
    gain_stage(SLOW, FAST, "model_stage_b.txt")
    record("model_record.txt", 2.0e-3, 1.0e-3, 300e-6, 700.0)
    endpoints("model_endpoints.txt", 1.9e-3)
    endpoints("model_endpoints_reversed.txt", -2.0e-3)


if __name__ == "__main__":
    main()
