#!/usr/bin/env python3
"""Test case generator"""

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))

# Shapes of the tt runs of the response, kick and channel benches
F0_HZ = 140e6
Q = 0.87
POLE_HZ = 320e6
GAIN = 0.895
FEEDTHROUGH = 0.0151
KICK_Q = 0.8
KICK_CODES = {0: (150e6, 0.0), 15: (105e6, 2e-6)}
KICK_TAIL_A = 0.05e-6
KICK_TAIL_S = 60e-9
TONE_START_S = 4.5e-6
WINDOW_START_S = 4.9e-6
RUN_END_S = 5.12e-6
TONE_GAIN_DB = -0.92
TONE150_DROP_DB = 3.68


def butterworth2_db(f, f0):
    s = 1j * f / f0
    return 20 * np.log10(np.abs(1.0 / (s * s + math.sqrt(2) * s + 1)))


def write(path, columns):
    with open(path, "w") as handle:
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def drooping_db(f):
    """A biquad and a pole under a shelf that droops 0.09 dB from 1 to 20 MHz, over a flat
    feedthrough that holds the response near -36 dB above 1 GHz."""
    f = np.asarray(f, dtype=float)
    s = 1j * f / F0_HZ
    shelf = (1 + 1j * f / 40e6) / (1 + 1j * f / 38e6)
    return 20 * np.log10(np.abs(GAIN * shelf / ((s * s + s / Q + 1) * (1 + 1j * f / POLE_HZ)) + FEEDTHROUGH))


def step_response(t, f0, q):
    """Unit step response of a low-pass biquad with Q above 0.5, zero before t = 0."""
    t = np.asarray(t, dtype=float)
    zeta = 1 / (2 * q)
    w0 = 2 * math.pi * f0
    wd = w0 * math.sqrt(1 - zeta * zeta)
    ts = np.maximum(t, 0.0)
    ring = np.exp(-zeta * w0 * ts) * (np.cos(wd * ts) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(wd * ts))
    return np.where(t > 0, GAIN * (1 - ring), 0.0)


def kick_current(t, code):
    """Output of the kick bench without its standing offset: 100 uA for 1 ns from 10 ns
    through the biquad, and a slow tail."""
    f0, _ = KICK_CODES[code]
    pulse = 100e-6 * (step_response(t - 10e-9, f0, KICK_Q) - step_response(t - 11e-9, f0, KICK_Q))
    tail = np.where(t > 10e-9, KICK_TAIL_A * np.exp(-(np.asarray(t) - 10e-9) / KICK_TAIL_S), 0.0)
    return pulse + tail


def channel_run():
    """Source and output currents of the channel bench: the search, then both tones."""
    search = np.arange(0, TONE_START_S, 10e-9)
    tones = np.arange(TONE_START_S, RUN_END_S + 0.25e-9, 0.5e-9)
    t = np.concatenate([search, tones])
    on = t >= TONE_START_S
    phase20 = 2 * math.pi * 20e6 * (t - TONE_START_S)
    phase150 = 2 * math.pi * 150e6 * (t - TONE_START_S)
    source = np.where(on, 40e-6 * np.sin(phase20) + 10e-6 * np.sin(phase150), 0.0)
    gain20 = 10 ** (TONE_GAIN_DB / 20)
    gain150 = 10 ** ((TONE_GAIN_DB - TONE150_DROP_DB) / 20)
    output = np.where(on, gain20 * 40e-6 * np.sin(phase20 - 0.21) + gain150 * 10e-6 * np.sin(phase150 - 2.1), 0.0)

    # Search glitches, one a trial
    for start in (1.8e-6, 2.05e-6, 2.3e-6, 2.55e-6):
        output += np.where((t >= start) & (t < start + 50e-9), 15e-6 * np.exp(-(t - start) / 10e-9), 0.0)
    return t, source, output


def main():
    # Second-order Butterworth responses at 150 and 120 MHz
    folder = os.path.join(HERE, "response")
    os.makedirs(folder, exist_ok=True)
    f = np.logspace(6, 10, 201)
    write(os.path.join(folder, "response_cal.txt"), [f, butterworth2_db(f, 150e6)])
    write(os.path.join(folder, "response_mid.txt"), [f, butterworth2_db(f, 120e6)])
    print(f"wrote {folder}")

    # Drooping response on the bench's grid, 1 MHz to 2 GHz at 100 points a decade
    folder = os.path.join(HERE, "response_droop")
    os.makedirs(folder, exist_ok=True)
    f = 1e6 * 10 ** (np.arange(0, 331) / 100)
    write(os.path.join(folder, "response_cal.txt"), [f, drooping_db(f)])
    write(os.path.join(folder, "response_mid.txt"), [f, drooping_db(f * 1.1)])
    print(f"wrote {folder}")

    # Kick runs on the bench's 0.05 ns grid
    folder = os.path.join(HERE, "kick")
    os.makedirs(folder, exist_ok=True)
    t = np.arange(0, 2401) * 0.05e-9
    for code, (_, offset) in KICK_CODES.items():
        write(os.path.join(folder, f"kick_code{code}.txt"), [t, kick_current(t, code) + offset])
    print(f"wrote {folder}")

    # Channel run with its state
    folder = os.path.join(HERE, "channel")
    os.makedirs(folder, exist_ok=True)
    write(os.path.join(folder, "channel.txt"), channel_run())
    with open(os.path.join(folder, "channel_state.txt"), "w") as handle:
        handle.write(f"cal_done = 1.0000000000e+00\ncal_code = 7.0000000000e+00\ntone_start = {WINDOW_START_S:.10e}\n")
    print(f"wrote {folder}")


if __name__ == "__main__":
    main()
