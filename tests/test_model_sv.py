"""Tests of the real-number model's equations in Icarus"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

PARAMS = {
    "P_GAIN": 0.9, "P_F0_HZ": 130e6, "P_Q": 0.8, "P_Q_SLOPE": 0.0, "P_TRIM_LSB": 0.1, "P_TRIM_CURVE": 0.002,
    "P_NOISE_PA": 0.0, "P_A3": 0.0, "P_REP_RATE": 2.0e6, "P_REP_LSB": 0.05, "P_VREF": 0.19,
    "P_REP_MAX": 0.11, "P_DT": 100e-12, "P_VDD": 1.8,
}


def build(folder, bench, **changes):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model tests")
    params = dict(PARAMS, **changes)
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        for name, value in params.items():
            handle.write(f"localparam real {name} = {value:.9e};\n")
        handle.write("localparam int P_SEED = 3;\n")
    output = {"model_tones_tb.sv": "tones.vvp", "model_cal_tb.sv": "cal.vvp"}[bench]
    model.compile_model(folder, bench, output)
    return params, output


def run_tones(folder, runs):
    build(folder, "model_tones_tb.sv")
    lines = []
    for code, tones, window in runs:
        lines.extend(model.tone_run(code, tones, window_ns=window))
    return model.model_tones(folder, lines, "test")


def analytic(params, code, frequency):
    x = code - 8
    f0 = params["P_F0_HZ"] / math.sqrt(1 + params["P_TRIM_LSB"] * x + params["P_TRIM_CURVE"] * x * x)
    return abs(complex(model.biquad(frequency, params["P_GAIN"], f0, params["P_Q"] + params["P_Q_SLOPE"] * x)))


def test_tone_gain_follows_biquad_and_trim_law(tmp_path):
    folder = str(tmp_path)
    runs = [(8, [(20e6, 10e-6), (132e6, 10e-6)], 250.0),
            (0, [(20e6, 10e-6), (200e6, 10e-6)], 250.0),
            (15, [(100e6, 10e-6)], 250.0)]
    rows = run_tones(folder, runs)
    assert len(rows) == 5
    for code, frequency, amplitude_in, amplitude_out in rows:
        expected = analytic(PARAMS, code, frequency)
        assert amplitude_out / amplitude_in == pytest.approx(expected, rel=0.003), (code, frequency)


def test_tone_bandwidth_matches_biquad(tmp_path):
    folder = str(tmp_path)
    f0 = PARAMS["P_F0_HZ"]
    predicted = model.biquad_bw(f0, PARAMS["P_Q"])
    rows = run_tones(folder, [(8, model.bandwidth_tones(predicted), 250.0)])
    measured = model.model_bandwidth([(row[1], row[3] / row[2]) for row in rows])
    frequencies = np.logspace(6, 9, 3001)
    gains = 20 * np.log10(np.abs(model.biquad(frequencies, 0.9, f0, PARAMS["P_Q"])))
    from figures import response_figures
    assert measured == pytest.approx(response_figures(frequencies, gains)["bw_mhz"] * 1e6, rel=0.003)


def test_noise_density_at_the_input(tmp_path):
    # Silent tones read the noise in 4 MHz bins; E|A|^2 = 2 S T for a one-sided density S
    folder = str(tmp_path)
    build(folder, "model_tones_tb.sv", P_NOISE_PA=12.0)
    frequencies = [4e6 * k for k in range(2, 40)]
    lines = []
    for repeat in range(4):
        lines.extend(model.tone_run(8, [(f, 0.0) for f in frequencies], window_ns=250.0))
    rows = model.model_tones(folder, lines, "noise")
    densities = []
    for code, frequency, _, amplitude in rows:
        h = analytic(PARAMS, code, frequency)
        densities.append(amplitude ** 2 * 250e-9 / 2 / h ** 2)
    density_pa = math.sqrt(float(np.mean(densities))) * 1e12
    assert density_pa == pytest.approx(12.0, rel=0.15)


def test_output_limit_and_third_order_term(tmp_path):
    folder = str(tmp_path)
    build(folder, "model_tones_tb.sv", P_A3=-1e5)
    lines = model.tone_run(8, [(20e6, 100e-6)], window_ns=250.0) + model.tone_run(8, [(20e6, 5e-3)], window_ns=250.0)
    rows = model.model_tones(folder, lines, "large")
    small, large = rows
    y = 100e-6 * analytic(PARAMS, 8, 20e6)
    # Fundamental of y + a3 y^3 is y (1 + 3/4 a3 y^2)
    assert small[3] == pytest.approx(y * (1 - 0.75 * 1e5 * y * y), rel=1e-3)
    # A clipped sine of 650 uA never has a fundamental above 4/pi of the limit
    assert large[3] < 4 / math.pi * 650e-6


def test_search_finds_largest_code_above_threshold(tmp_path):
    folder = str(tmp_path)
    params, output = build(folder, "model_cal_tb.sv")
    subprocess.run(["vvp", "-n", output], cwd=folder, check=True, stdout=open(os.path.join(folder, "cal.log"), "w"))
    figures = {}
    for line in open(os.path.join(folder, "cal.log")):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    ends = [min(params["P_REP_RATE"] / (1 + params["P_REP_LSB"] * (c - 8)) * 100e-9 - params["P_VREF"],
                params["P_REP_MAX"]) for c in range(16)]
    expected = max(c for c in range(16) if ends[c] > 0)
    assert figures["cal_code"] == expected
    assert 1.5 < figures["cal_time_us"] < 2.5
