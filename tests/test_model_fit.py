"""Tests of the model bench's fits and measurements"""

import math
import os
import random
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from figures import FigureError, response_figures  # noqa: E402


def log_sweep():
    return np.logspace(6, math.log10(2e9), 331)


def response_db(f, gain, f0, q, droop_hz=None):
    h = model.biquad(f, gain, f0, q)
    if droop_hz:
        h = h / (1 + 1j * np.asarray(f) / droop_hz)
    return 20 * np.log10(np.abs(h))


# Biquad fit


def test_fit_biquad_recovers_known_response():
    f = log_sweep()
    fit = model.fit_biquad(f, response_db(f, 0.9, 130e6, 0.8), 170e6)
    assert fit["gain"] == pytest.approx(0.9, rel=1e-6)
    assert fit["f0"] == pytest.approx(130e6, rel=1e-6)
    assert fit["q"] == pytest.approx(0.8, rel=1e-6)


def test_fit_biquad_keeps_bandwidth_of_drooping_response():
    # An extra pole at three times f0, as the common-mode loops and wells add
    f = log_sweep()
    gain_db = response_db(f, 0.9, 130e6, 0.8, droop_hz=390e6)
    true_bw = response_figures(f, gain_db)["bw_mhz"] * 1e6
    fit = model.fit_biquad(f, gain_db, 1.2 * true_bw)
    fitted_bw = response_figures(f, response_db(f, fit["gain"], fit["f0"], fit["q"]))["bw_mhz"] * 1e6
    assert fitted_bw == pytest.approx(true_bw, rel=0.02)


def test_fit_biquad_rejects_flat_response():
    f = log_sweep()
    with pytest.raises(FigureError):
        model.fit_biquad(f, np.zeros_like(f), 200e6)


def test_fit_biquad_needs_points():
    f = log_sweep()
    with pytest.raises(FigureError):
        model.fit_biquad(f, response_db(f, 0.9, 130e6, 0.8), 1.05e6)


def test_biquad_bw_of_butterworth_is_f0():
    assert model.biquad_bw(100e6, 1 / math.sqrt(2)) == pytest.approx(100e6, rel=1e-9)
    assert model.biquad_bw(100e6, 0.5) == pytest.approx(64.36e6, rel=1e-3)


# Trim law


def test_trim_law_recovers_quadratic_law():
    codes = [2, 8, 13]
    f0s = [150e6 / math.sqrt(1 + 0.09 * (c - 8) + 0.002 * (c - 8) ** 2) for c in codes]
    f0, lsb, curve = model.trim_law(codes, f0s)
    assert f0 == pytest.approx(150e6, rel=1e-9)
    assert lsb == pytest.approx(0.09, rel=1e-6)
    assert curve == pytest.approx(0.002, rel=1e-6)
    assert model.f0_at(f0, lsb, curve, 0) == pytest.approx(150e6 / math.sqrt(1 - 0.72 + 0.128), rel=1e-9)


def test_trim_law_needs_three_codes():
    with pytest.raises(FigureError):
        model.trim_law([2, 8], [180e6, 120e6])


def test_f0_at_rejects_law_without_real_f0():
    with pytest.raises(FigureError):
        model.f0_at(150e6, 0.2, 0.0, 0)


def test_q_law():
    q, slope = model.q_law([2, 8, 13], [0.80, 0.77, 0.745])
    assert q == pytest.approx(0.77, abs=2e-3)
    assert slope == pytest.approx(-0.005, rel=0.05)


# Replica


def test_fit_replica_recovers_known_law():
    codes = [0, 4, 8, 12, 15]
    volts = [0.3 / (1 + 0.034 * (c - 8)) - 0.31 for c in codes]
    k, lsb, vref, residual = model.fit_replica(codes, volts)
    assert k == pytest.approx(0.3, rel=1e-3)
    assert lsb == pytest.approx(0.034, abs=1e-4)
    assert vref == pytest.approx(0.31, rel=1e-3)
    assert residual < 1e-4


def test_replica_linear_keeps_codes_below_half_the_top():
    volts = [0.108, 0.117, 0.105, 0.084, 0.056, 0.030, 0.0, -0.02]
    limit, linear = model.replica_linear(volts)
    assert limit == pytest.approx(0.117)
    assert list(linear) == [False, False, False, False, True, True, True, True]


def test_replica_linear_falls_back_to_four_highest_codes():
    # A replica that integrates too fast stays near its limit up to the top codes
    volts = [0.049, 0.062, 0.075, 0.088, 0.093, 0.101, 0.100, 0.102, 0.095, 0.093, 0.084, 0.079,
             0.066, 0.059, 0.047, 0.039]
    limit, linear = model.replica_linear(volts)
    assert limit == pytest.approx(0.102)
    assert list(np.nonzero(linear)[0]) == [12, 13, 14, 15]


def test_replica_linear_fails_without_positive_code():
    with pytest.raises(FigureError):
        model.replica_linear([-0.01, -0.02, -0.03, -0.04])


def test_fit_replica_rejects_rising_voltage():
    codes = [0, 4, 8, 12, 15]
    volts = [-0.1 + 0.01 * c for c in codes]
    with pytest.raises(FigureError):
        model.fit_replica(codes, volts)


def test_fit_replica_needs_four_codes():
    with pytest.raises(FigureError):
        model.fit_replica([0, 8, 15], [0.1, 0.0, -0.05])


# Third-order term


def two_tone_run(a3, gain=0.9, f0=140e6, q=0.8, amplitude=40e-6, stop=310e-9, step=0.1e-9):
    """Output current of a biquad and a cubic output stage, as the two-tone bench writes it."""
    f1, f2 = model.TONE_F
    period = 200e-9
    n = int(round(period / step))
    t = np.arange(n) * step
    x = amplitude * (np.sin(2 * math.pi * f1 * t) + np.sin(2 * math.pi * f2 * t))
    frequencies = np.fft.rfftfreq(n, step)
    y = np.fft.irfft(np.fft.rfft(x) * model.biquad(frequencies, gain, f0, q), n)
    y = y + a3 * y ** 3
    repeats = int(math.ceil(stop / period)) + 1
    t_all = np.arange(n * repeats) * step
    y_all = np.tile(y, repeats)
    keep = t_all <= stop + 1e-15
    return t_all[keep], y_all[keep]


@pytest.mark.parametrize("a3", [-9.6e4, 9.6e4, -4.0e5])
def test_fit_a3_recovers_size_and_sign(a3):
    t, current = two_tone_run(a3)
    start = t[-1] - model.TONE_WINDOW_S
    fitted = model.fit_a3(t, current, 40e-6, start, model.TONE_WINDOW_S)
    assert fitted == pytest.approx(a3, rel=0.02)


def test_fit_a3_fails_without_tones():
    t = np.arange(0, 410e-9, 0.1e-9)
    with pytest.raises(FigureError):
        model.fit_a3(t, np.zeros_like(t), 40e-6, t[-1] - 200e-9, 200e-9)


# Bandwidth from tones


def tone_points(f0, q, frequencies):
    return [(f, float(abs(model.biquad(f, 0.9, f0, q)))) for f in frequencies]


def test_model_bandwidth_of_butterworth():
    # Against 20 MHz, not DC, so the edge sits a little below f0
    frequencies = [20e6] + [f * 1e6 for f in range(80, 124, 4)]
    bw = model.model_bandwidth(tone_points(100e6, 1 / math.sqrt(2), frequencies))
    gain20 = abs(model.biquad(20e6, 1, 100e6, 1 / math.sqrt(2)))
    level = gain20 / math.sqrt(2) * 10 ** (-0.0 / 20)
    assert abs(model.biquad(bw, 1, 100e6, 1 / math.sqrt(2))) == pytest.approx(level, rel=0.005)
    assert bw == pytest.approx(99.96e6, rel=0.005)


def test_model_bandwidth_ignores_order():
    frequencies = [20e6] + [f * 1e6 for f in range(120, 180, 4)]
    points = tone_points(140e6, 0.8, frequencies)
    shuffled = points[:]
    random.Random(3).shuffle(shuffled)
    assert model.model_bandwidth(shuffled) == pytest.approx(model.model_bandwidth(points), rel=1e-12)


def test_model_bandwidth_needs_20_mhz():
    with pytest.raises(FigureError):
        model.model_bandwidth(tone_points(140e6, 0.8, [f * 1e6 for f in range(120, 180, 4)]))


def test_model_bandwidth_needs_bracket():
    with pytest.raises(FigureError):
        model.model_bandwidth(tone_points(140e6, 0.8, [20e6, 60e6, 80e6, 100e6]))


def test_bw_errors_picks_worst_in_either_order():
    transistor = {0: 200e6, 1: 150e6}
    errors, worst = model.bw_errors({0: 210e6, 1: 151.5e6}, transistor)
    assert worst == pytest.approx(5.0)
    errors, worst = model.bw_errors({0: 202e6, 1: 157.5e6}, transistor)
    assert worst == pytest.approx(5.0)
    assert errors[0] == pytest.approx(1.0)


def test_bw_errors_needs_same_codes():
    with pytest.raises(FigureError):
        model.bw_errors({0: 1e8}, {1: 1e8})


# Tone bench files


def test_tone_run_rejects_frequency_off_grid():
    with pytest.raises(FigureError):
        model.tone_run(8, [(21e6, 1e-6)])


def test_bandwidth_tones_on_grid_and_unique():
    tones = model.bandwidth_tones(146e6)
    frequencies = [f for f, _ in tones]
    grid = 1e9 / model.TONE_WINDOW_NS
    assert 20e6 in frequencies
    assert len(set(frequencies)) == len(frequencies)
    assert all(abs(f / grid - round(f / grid)) < 1e-9 for f in frequencies)
    assert min(frequencies[1:]) < 0.9 * 146e6 and max(frequencies) > 1.1 * 146e6
    assert sum(a for _, a in tones) == pytest.approx(model.TONE_A)


def test_read_tone_results(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text("8 2.0e7 1.0e-6 0.9e-6\n8 1.5e8 1.0e-6 0.7e-6\n")
    rows = model.read_tone_results(str(path))
    assert rows[1] == (8, 1.5e8, 1.0e-6, 0.7e-6)


@pytest.mark.parametrize("text", ["8 2.0e7 1.0e-6\n", "8 2.0e7 x 0.9e-6\n", "8 2.0e7 1.0e-6 nan\n", ""])
def test_read_tone_results_rejects_garbled(tmp_path, text):
    path = tmp_path / "results.txt"
    path.write_text(text)
    with pytest.raises(FigureError):
        model.read_tone_results(str(path))


def test_read_tone_results_missing(tmp_path):
    with pytest.raises(FigureError):
        model.read_tone_results(str(tmp_path / "absent.txt"))


# Search from the replica's decisions


def test_search_code_of_monotone_decisions():
    for target in range(16):
        assert model.search_code(lambda code: code <= target) == target


def test_search_code_with_no_positive_decision():
    assert model.search_code(lambda code: False) == 0


def test_search_code_follows_each_trial_not_the_largest_true_code():
    # Decisions true only at codes 0 to 3 and at 13: the search clears bit 3 at trial 8
    decisions = {code: code <= 3 or code == 13 for code in range(16)}
    assert model.search_code(lambda code: decisions[code]) == 3


# Shipped defaults against the fit

FIT = {"gain": 0.9, "f0": 124e6, "q": 0.8, "q_slope": -0.0002, "trim_lsb": 0.1, "trim_curve": 0.0016,
       "noise_pa": 12.0, "a3": -1.2e5, "rep_rate": 2.0e6, "rep_lsb": 0.05, "vref": 0.2, "rep_max": 0.1}


def shipped(**changes):
    defaults = {name: FIT[key] for name, (key, _) in model.FIT_PARAMETERS.items()}
    defaults.update(changes)
    return defaults


def test_defaults_equal_to_the_fit_differ_by_nothing():
    errors, worst = model.defaults_errors(shipped(), FIT)
    assert set(errors) == set(model.FIT_PARAMETERS)
    assert errors[worst] == 0.0


@pytest.mark.parametrize("a3", [-0.96e5, -1.44e5])
def test_default_a3_off_by_a_fifth(a3):
    errors, worst = model.defaults_errors(shipped(A3=a3), FIT)
    assert worst == "A3"
    assert errors["A3"] == pytest.approx(20.0, rel=1e-9)


def test_worst_default_in_both_orders():
    for gain, vref, expected in ((0.9 * 1.02, 0.2 * 0.95, "VREF"), (0.9 * 1.05, 0.2 * 0.98, "GAIN")):
        errors, worst = model.defaults_errors(shipped(GAIN=gain, VREF=vref), FIT)
        assert worst == expected
        assert errors[worst] == pytest.approx(5.0, rel=1e-9)
        assert min(errors["GAIN"], errors["VREF"]) == pytest.approx(2.0, rel=1e-9)


def test_terms_near_zero_are_taken_by_their_effect():
    # Q_SLOPE 0.001 off moves Q by 0.008 eight codes out, 1% of Q; TRIM_CURVE 0.0005 off
    # moves 1 / f0^2 by 0.032 there.
    errors, worst = model.defaults_errors(shipped(Q_SLOPE=-0.0012, TRIM_CURVE=0.0021), FIT)
    assert errors["Q_SLOPE"] == pytest.approx(1.0, rel=1e-9)
    assert errors["TRIM_CURVE"] == pytest.approx(3.2, rel=1e-9)
    assert worst == "TRIM_CURVE"
    errors, _ = model.defaults_errors(shipped(Q_SLOPE=0.0, TRIM_CURVE=0.0), dict(FIT, q_slope=0.0, trim_curve=0.0))
    assert max(errors.values()) == 0.0


def test_zero_fit_cannot_be_compared():
    with pytest.raises(FigureError, match="A3"):
        model.defaults_errors(shipped(), dict(FIT, a3=0.0))


def test_written_package_reads_back_within_its_rounding(tmp_path):
    path = tmp_path / "channel.sv"
    path.write_text("module other;\nendmodule\n\n" + model.defaults_package(FIT, "a test run") + "\nmodule after;\nendmodule\n")
    defaults = model.read_defaults(str(path))
    errors, worst = model.defaults_errors(defaults, FIT)
    assert errors[worst] < 0.01
    assert defaults["A3"] == pytest.approx(-1.2e5, rel=1e-5)


def test_shipped_model_has_every_fitted_default():
    defaults = model.read_defaults()
    assert set(defaults) == set(model.FIT_PARAMETERS)
    assert defaults["GAIN"] > 0 and defaults["F0_HZ"] > 1e6 and defaults["A3"] < 0


def package_with(line):
    return f"package {model.DEFAULTS_PACKAGE};\n" + "\n".join(
        line if name == "A3" else f"  localparam real {name} = 1.0;" for name in model.FIT_PARAMETERS) + "\nendpackage\n"


def test_plain_package_reads(tmp_path):
    path = tmp_path / "channel.sv"
    path.write_text(package_with("  localparam real A3 = -1.2e5;  // 1/A^2"))
    assert model.read_defaults(str(path))["A3"] == -1.2e5


@pytest.mark.parametrize("text", [
    "module alabq_channel;\nendmodule\n",
    package_with("  localparam real A3 = -1.2e5;").replace("endpackage", "  localparam real A3 = 1.0;\nendpackage"),
    package_with("  localparam real A3 = minus;"),
    package_with("  localparam real A3 = nan;"),
    package_with("  localparam real A4 = -1.2e5;"),
    package_with("  localparam int A3 = 1;"),
    package_with("  // A3 left out"),
])
def test_garbled_defaults_fail(tmp_path, text):
    path = tmp_path / "channel.sv"
    path.write_text(text)
    with pytest.raises(FigureError):
        model.read_defaults(str(path))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot read"):
        model.read_defaults(str(tmp_path / "none.sv"))
