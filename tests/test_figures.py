"""Tests of the bench figures"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def butterworth2_db(f, f0, gain_db=0.0):
    s = 1j * f / f0
    return gain_db + 20 * np.log10(np.abs(1.0 / (s * s + math.sqrt(2) * s + 1)))


def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# Frequency response


def test_butterworth_bandwidth_and_attenuation():
    f = np.logspace(6, 10, 401)
    result = figures.response_figures(f, butterworth2_db(f, 150e6, gain_db=-0.5))
    assert result["gain20_db"] == pytest.approx(-0.5, abs=0.01)
    assert result["bw_mhz"] == pytest.approx(150.0 * (1 - 0.0015), rel=3e-3)
    expected = 20 * math.log10(abs(1 / ((1j * 4) ** 2 + math.sqrt(2) * 4j + 1)))
    assert result["att600_db"] == pytest.approx(-expected - 0.0, abs=0.05)
    assert result["peaking_db"] == pytest.approx(0.0, abs=0.01)


def test_bandwidth_interpolates_between_coarse_points():
    f = np.logspace(6, 10, 41)
    result = figures.response_figures(f, butterworth2_db(f, 150e6))
    assert result["bw_mhz"] == pytest.approx(150.0, rel=0.02)


def test_peaking_of_a_high_q_section():
    f = np.logspace(6, 10, 801)
    s = 1j * f / 150e6
    gain = 20 * np.log10(np.abs(1 / (s * s + s / 2.0 + 1)))
    result = figures.response_figures(f, gain)
    at20 = 20 * math.log10(abs(1 / ((0.2j / 1.5) ** 2 + 0.2j / 3.0 + 1)))
    assert result["peaking_db"] == pytest.approx(20 * math.log10(2 / math.sqrt(1 - 1 / 16)) - at20, abs=0.05)
    assert result["resonance_db"] == pytest.approx(result["peaking_db"], abs=1e-12)


def test_no_resonance_is_zero_not_negative():
    f = np.logspace(6, 10, 401)
    result = figures.response_figures(f, butterworth2_db(f, 150e6, gain_db=-0.5))
    assert result["resonance_db"] == 0.0


def drooping_gain(f):
    """A biquad with Q 0.9 under a shelf that falls about 1.5 dB from 1 to 20 MHz."""
    s = 1j * f / 160e6
    shelf = (1 + 1j * f / 8e6) / (1 + 1j * f / 6.5e6)
    return 1.08 * shelf / (s * s + s / 0.9 + 1)


def drooping_db(f):
    return 20 * np.log10(np.abs(drooping_gain(f)))


def falling_through(level, low, high):
    """Frequency where the drooping response falls through level, by bisection in log f."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if drooping_db(middle) > level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def test_drooping_response_is_referred_to_20_mhz():
    f = 1e6 * 10 ** (np.arange(0, 331) / 100)
    result = figures.response_figures(f, drooping_db(f))

    # Reference values from the transfer function itself
    gain20 = drooping_db(20e6)
    dense = np.logspace(math.log10(20e6), 9, 200001)
    peak = dense[np.argmax(drooping_db(dense))]
    bandwidth = falling_through(gain20 - 3.0, peak, 1e9)
    assert drooping_db(1e6) - gain20 == pytest.approx(1.51, abs=0.01)

    assert result["gain20_db"] == pytest.approx(gain20, abs=2e-3)
    assert result["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=1e-3)
    assert result["att600_db"] == pytest.approx(gain20 - drooping_db(600e6), abs=5e-3)
    assert result["peaking_db"] == pytest.approx(drooping_db(1e6) - gain20, abs=5e-3)
    assert result["resonance_db"] == pytest.approx(drooping_db(peak) - gain20, abs=5e-3)
    assert 0.4 < result["resonance_db"] < result["peaking_db"] - 1.0


def test_bandwidth_interpolates_in_log_frequency():
    # Flat, then -40 dB per decade from a corner that sits on the grid, so the
    # crossing is exact when interpolated in log f and 6% high when linear.
    corner = 130e6
    f = corner * 10 ** (np.arange(-6, 7) / 3)
    gain = np.where(f > corner, -40 * np.log10(f / corner), 0.0)
    result = figures.response_figures(f, gain)
    assert result["bw_mhz"] == pytest.approx(corner * 10 ** (3 / 40) / 1e6, rel=1e-9)
    assert result["att600_db"] == pytest.approx(40 * math.log10(600e6 / corner), rel=1e-9)


def test_rising_response_has_no_bandwidth():
    f = np.logspace(6, 10, 101)
    with pytest.raises(figures.FigureError):
        figures.response_figures(f, 10 * np.log10(f))


def test_response_files_missing_and_garbled(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.post_response(str(tmp_path))
    (tmp_path / "response_cal.txt").write_text("1e6 -0.1\n2e6 oops\n")
    with pytest.raises(figures.FigureError):
        figures.post_response(str(tmp_path))


def test_response_case_from_file():
    result = figures.post_response(os.path.join(CASES, "response"))
    assert result["bw_mhz"] == pytest.approx(150.0, rel=3e-3)
    assert result["bw_uncal_mhz"] == pytest.approx(120.0, rel=3e-3)


# Tones


def two_tone_signal(t, a1, a2, im_low, im_high):
    return (a1 * np.sin(2 * math.pi * 20e6 * t) + a2 * np.sin(2 * math.pi * 25e6 * t)
            + im_low * np.cos(2 * math.pi * 15e6 * t) + im_high * np.sin(2 * math.pi * 30e6 * t))


def test_im3_picks_larger_product_against_smaller_tone():
    t = np.linspace(0, 600e-9, 60001)
    low_first = two_tone_signal(t, 40e-6, 20e-6, 0.2e-6, 0.02e-6)
    high_first = two_tone_signal(t, 20e-6, 40e-6, 0.02e-6, 0.2e-6)
    for signal in (low_first, high_first):
        value = figures.im3_dbc(t, signal, 20e6, 25e6, 200e-9, 200e-9)
        assert value == pytest.approx(20 * math.log10(0.2 / 20), abs=0.05)


def test_im3_rejects_partial_period():
    t = np.linspace(0, 600e-9, 60001)
    with pytest.raises(figures.FigureError):
        figures.im3_dbc(t, two_tone_signal(t, 1, 1, 0, 0), 20e6, 25e6, 200e-9, 150e-9)


def test_tone_on_a_nonuniform_grid():
    t = np.sort(np.concatenate([np.linspace(0, 400e-9, 3001), np.random.default_rng(1).uniform(0, 400e-9, 2000)]))
    t = np.unique(t)
    x = 3.0 * np.cos(2 * math.pi * 20e6 * t + 0.3)
    amplitude = figures.tone(t, x, 20e6, 100e-9, 4)
    assert abs(amplitude) == pytest.approx(3.0, rel=2e-3)
    assert np.angle(amplitude) == pytest.approx(0.3, abs=0.01)


def test_channel_withholds_gain_without_cal_done(tmp_path):
    (tmp_path / "channel_state.txt").write_text("cal_done = 0\ncal_code = 6\ntone_start = 3e-6\n")
    with pytest.raises(figures.FigureError):
        figures.post_channel(str(tmp_path))


def channel_case(tmp_path, drop_db):
    t = np.linspace(0, 3.4e-6, 340001)
    source = 40e-6 * np.sin(2 * math.pi * 20e6 * t) + 10e-6 * np.sin(2 * math.pi * 150e6 * t)
    output = 0.9 * 40e-6 * np.sin(2 * math.pi * 20e6 * t) + 0.9 * 10 ** (-drop_db / 20) * 10e-6 * np.sin(2 * math.pi * 150e6 * t)
    write(tmp_path / "channel.txt", np.column_stack([t, source, output]))
    (tmp_path / "channel_state.txt").write_text("cal_done = 1.000000e+00\ncal_code = 6.000000e+00\ntone_start = 3.000000e-06\n")
    return figures.post_channel(str(tmp_path))


def test_channel_state_garbled_or_short(tmp_path):
    (tmp_path / "channel_state.txt").write_text("cal_done = 1\ncal_code = six\n")
    with pytest.raises(figures.FigureError):
        figures.post_channel(str(tmp_path))
    (tmp_path / "channel_state.txt").write_text("cal_done = 1\ncal_code = 6\n")
    with pytest.raises(figures.FigureError):
        figures.post_channel(str(tmp_path))


def test_intermod_from_file_uses_the_last_period(tmp_path):
    t = np.linspace(0, 610e-9, 12201)
    signal = two_tone_signal(t, 40e-6, 40e-6, 0.04e-6, 0.0) + np.where(t < 300e-9, 1e-3 * np.exp(-t / 20e-9), 0.0)
    write(tmp_path / "intermod.txt", np.column_stack([t, signal]))
    assert figures.post_intermod(str(tmp_path))["im3_dbc"] == pytest.approx(-60.0, abs=0.1)


def test_channel_gain_with_a_150_mhz_check(tmp_path):
    result = channel_case(tmp_path, 3.0)
    assert result["tone_gain_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert result["tone150_drop_db"] == pytest.approx(3.0, abs=0.01)


def test_channel_withholds_gain_when_the_bandwidth_is_wrong(tmp_path):
    result = channel_case(tmp_path, 6.0)
    assert "tone_gain_db" not in result


@pytest.mark.parametrize("drop, printed", [(4.24, True), (1.9, True), (5.7, False), (1.0, False)])
def test_channel_window_follows_the_bandwidth_range(tmp_path, drop, printed):
    result = channel_case(tmp_path, drop)
    assert ("tone_gain_db" in result) == printed


# Settling


def test_kick_residual_of_a_damped_ring():
    t = np.linspace(0, 200e-9, 20001)
    x = np.where(t >= 10e-9, np.exp(-(t - 10e-9) / 20e-9) * np.sin(2 * math.pi * 200e6 * (t - 10e-9)), 0.0)
    value = figures.kick_residual_pct(t, x, 10e-9)
    assert value == pytest.approx(100 * math.exp(-50e-9 / 20e-9) / 1.0, rel=0.05)


def test_kick_residual_uses_magnitude_of_a_negative_peak():
    t = np.linspace(0, 200e-9, 20001)
    x = np.where(t >= 10e-9, -np.exp(-(t - 10e-9) / 10e-9), 0.0)
    value = figures.kick_residual_pct(t, x, 10e-9)
    assert value == pytest.approx(100 * math.exp(-5.0), rel=0.05)


def test_kick_worst_of_two_codes_in_both_orders(tmp_path):
    t = np.linspace(0, 200e-9, 4001)
    slow = np.where(t >= 10e-9, np.exp(-(t - 10e-9) / 30e-9), 0.0)
    fast = np.where(t >= 10e-9, np.exp(-(t - 10e-9) / 10e-9), 0.0)
    for first, second in ((slow, fast), (fast, slow)):
        write(tmp_path / "kick_code0.txt", np.column_stack([t, first]))
        write(tmp_path / "kick_code15.txt", np.column_stack([t, second]))
        assert figures.post_kick(str(tmp_path))["residual_pct"] == pytest.approx(100 * math.exp(-50 / 30), rel=0.05)


# Admittance and loops


def test_min_conductance_sign_and_worst_in_both_orders(tmp_path):
    f = np.logspace(6, 10, 101)
    voltage = np.ones_like(f) + 0j
    good = (1e-3 + 2j * math.pi * f * 1e-12) * voltage
    bad = (np.where(f > 1e9, -50e-6, 1e-3) + 2j * math.pi * f * 1e-12) * voltage
    for first, second in ((good, bad), (bad, good)):
        for name, current in (("admittance_code00.txt", first), ("admittance_code15.txt", second)):
            write(tmp_path / name, np.column_stack([f, current.real, current.imag, voltage.real, voltage.imag]))
        assert figures.post_stability(str(tmp_path))["min_conductance_us"] == pytest.approx(-50.0)


def write_admittance(path, f, admittance):
    """An admittance run as benches/stability.sp writes it: iin is the 1 A source, vin = 1 / Y."""
    current = np.ones_like(f) + 0j
    voltage = 1.0 / admittance
    write(path, np.column_stack([f, current.real, current.imag, voltage.real, voltage.imag]))


def test_min_conductance_from_the_current_injection(tmp_path):
    f = 1e6 * 10 ** (np.arange(0, 161) / 40)
    susceptance = 2j * math.pi * f * 1.5e-12
    parallel = 939e-6 + susceptance
    negative = 706e-6 - 741e-6 * f / 10e9 + susceptance
    for first, second in ((parallel, negative), (negative, parallel)):
        write_admittance(tmp_path / "admittance_code0.txt", f, first)
        write_admittance(tmp_path / "admittance_code15.txt", f, second)
        assert figures.post_stability(str(tmp_path))["min_conductance_us"] == pytest.approx(-35.0, rel=1e-6)
    (tmp_path / "admittance_code15.txt").unlink()
    write_admittance(tmp_path / "admittance_code0.txt", f, parallel)
    assert figures.post_stability(str(tmp_path))["min_conductance_us"] == pytest.approx(939.0, rel=1e-9)


def synthetic_probe(f, loop, driver, load):
    """Probe readings for a loop gain with given driving and load impedances."""
    ratio = driver / load
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    v_forward = np.ones_like(f) + 0j
    v_return = -tv * v_forward
    i_forward = 1.0 / (1.0 + ti)
    return v_return, v_forward, i_forward


def test_loop_gain_recovered_from_both_injections():
    f = np.logspace(3, 9, 61)
    expected = 100.0 / ((1 + 1j * f / 1e5) * (1 + 1j * f / 1e8))
    v_return, v_forward, i_forward = synthetic_probe(f, expected, 1e3 + 0 * f, 1e4 / (1 + 1j * f / 1e7))
    assert np.allclose(figures.loop_gain(v_return, v_forward, i_forward), expected, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    f = np.logspace(3, 10, 1401)
    loop = 1000.0 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 1e7))
    margin, crossing = figures.phase_margin_deg(f, loop)
    exact_crossing = 1e7 * math.sqrt((math.sqrt(1 + 4) - 1) / 2)
    assert crossing == pytest.approx(exact_crossing, rel=0.01)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(exact_crossing / 1e7)), abs=0.5)


def test_phase_margin_fails_without_crossing():
    f = np.logspace(3, 9, 61)
    with pytest.raises(figures.FigureError):
        figures.phase_margin_deg(f, 0.5 / (1 + 1j * f / 1e5))


def test_positive_feedback_is_refused():
    f = np.logspace(3, 10, 701)
    with pytest.raises(figures.FigureError):
        figures.phase_margin_deg(f, -10.0 / (1 + 1j * f / 1e6))


def test_three_pole_loop_with_negative_margin():
    f = np.logspace(3, 10, 1401)
    loop = 1000.0 / ((1 + 1j * f / 1e5) ** 3)
    margin, _ = figures.phase_margin_deg(f, loop)
    crossing = 1e5 * math.sqrt(1000 ** (2 / 3) - 1)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(crossing / 1e5)), abs=0.5)
    assert margin < 0


def two_pole_loop(f, gain, pole1, pole2):
    return gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def two_pole_margin(gain, pole1, pole2):
    """Crossing frequency and phase margin of a two-pole loop, from |T| = 1 solved for f squared."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


def write_cmfb_loop(folder, loop_name, f, loop):
    """Both probe runs of one loop as benches/cmfb.sp writes them.

    The amplifier drives vgo_a and the biquad listens on vgo_b. The series source holds
    v(vgo_b) - v(vgo_a) at 1 V, and the shunt source drives 1 A into vgo_a.
    """
    v_return, v_forward, forward = synthetic_probe(f, loop, 1e3 + 0 * f, 1e4 / (1 + 1j * f / 1e7))
    vgo_a = v_return / (v_forward - v_return)
    vgo_b = v_forward / (v_forward - v_return)
    write(folder / f"cmfb_{loop_name}_v.txt", np.column_stack([f, vgo_a.real, vgo_a.imag, vgo_b.real, vgo_b.imag]))
    write(folder / f"cmfb_{loop_name}_i.txt", np.column_stack([f, forward.real, forward.imag]))


def test_cmfb_takes_the_smaller_margin_in_both_orders(tmp_path):
    f = 1e3 * 10 ** (np.arange(0, 260) / 40)
    worse = (300.0, 1e4, 4.5e6)
    better = (2.2, 1e5, 1e9)
    worse_crossing, worse_margin = two_pole_margin(*worse)
    _, better_margin = two_pole_margin(*better)
    assert worse_margin == pytest.approx(60.2, abs=0.1)
    assert better_margin == pytest.approx(117.0, abs=0.1)

    write_cmfb_load(tmp_path, 1e-6, 1e-6)
    for output_loop, input_loop in ((worse, better), (better, worse)):
        write_cmfb_loop(tmp_path, "output", f, two_pole_loop(f, *output_loop))
        write_cmfb_loop(tmp_path, "input", f, two_pole_loop(f, *input_loop))
        result = figures.post_cmfb(str(tmp_path))
        assert result["loop_gain_db"] == pytest.approx(20 * math.log10(abs(two_pole_loop(1e3, *output_loop))), abs=1e-6)
        assert result["phase_margin_deg"] == pytest.approx(worse_margin, abs=0.1)
        assert result["output_pm_deg"] == pytest.approx(two_pole_margin(*output_loop)[1], abs=0.1)
        assert result["input_pm_deg"] == pytest.approx(two_pole_margin(*input_loop)[1], abs=0.1)
        assert result["output_dc_gain_db"] == pytest.approx(20 * math.log10(abs(two_pole_loop(1e3, *output_loop))), abs=1e-6)
    assert result["input_ugf_mhz"] == pytest.approx(worse_crossing / 1e6, rel=1e-3)


def write_cmfb_load(folder, current_p, current_n):
    """The operating-point currents out of each output, as benches/cmfb.sp prints them."""
    (folder / "cmfb_load.txt").write_text(f"load_p = {current_p:.10e}\nload_n = {current_n:.10e}\n")


def test_cmfb_loop_gain_is_the_output_loops_at_the_lowest_frequency(tmp_path):
    f = 10 * 10 ** (np.arange(0, 350) / 40)
    write_cmfb_loop(tmp_path, "output", f, two_pole_loop(f, 100.0, 2e4, 30e6))
    write_cmfb_loop(tmp_path, "input", f, two_pole_loop(f, 4.0, 1e6, 1e9))
    write_cmfb_load(tmp_path, 0.0, 0.0)
    result = figures.post_cmfb(str(tmp_path))
    assert result["loop_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert result["input_dc_gain_db"] == pytest.approx(12.04, abs=0.01)


def test_load_current_known_answer(tmp_path):
    write_cmfb_load(tmp_path, 1.5e-6, 2.5e-6)
    result = figures.load_currents(str(tmp_path / "cmfb_load.txt"))
    assert result["cm_current_ua"] == pytest.approx(2.0, rel=1e-9)
    assert result["load_max_ua"] == pytest.approx(2.5, rel=1e-9)
    assert result["load_p_ua"] == pytest.approx(1.5, rel=1e-9)
    assert result["load_n_ua"] == pytest.approx(2.5, rel=1e-9)


def test_load_current_sign(tmp_path):
    # A purely differential offset carries no common-mode current
    write_cmfb_load(tmp_path, 3e-6, -3e-6)
    result = figures.load_currents(str(tmp_path / "cmfb_load.txt"))
    assert result["cm_current_ua"] == pytest.approx(0.0, abs=1e-12)
    assert result["load_max_ua"] == pytest.approx(3.0, rel=1e-9)

    # Current drawn back from the load is judged by its magnitude
    write_cmfb_load(tmp_path, -2e-6, -4e-6)
    result = figures.load_currents(str(tmp_path / "cmfb_load.txt"))
    assert result["cm_current_ua"] == pytest.approx(3.0, rel=1e-9)
    assert result["load_p_ua"] == pytest.approx(-2.0, rel=1e-9)


@pytest.mark.parametrize("current_p, current_n", [(1e-6, -4e-6), (-4e-6, 1e-6)])
def test_load_current_larger_side_in_both_orders(tmp_path, current_p, current_n):
    write_cmfb_load(tmp_path, current_p, current_n)
    result = figures.load_currents(str(tmp_path / "cmfb_load.txt"))
    assert result["load_max_ua"] == pytest.approx(4.0, rel=1e-9)
    assert result["cm_current_ua"] == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("text", [
    "load_p = 1e-6\n",
    "load_n = 1e-6\n",
    "load_p = 1e-6\nload_n = abc\n",
    "load_p = 1e-6\nload_n = nan\n",
    "load_p = 1e-6\nload_n 1e-6\n",
    "",
])
def test_load_current_refuses_missing_and_garbled_input(tmp_path, text):
    (tmp_path / "cmfb_load.txt").write_text(text)
    with pytest.raises(figures.FigureError):
        figures.load_currents(str(tmp_path / "cmfb_load.txt"))


def test_cmfb_fails_without_its_operating_point(tmp_path):
    f = 10 * 10 ** (np.arange(0, 350) / 40)
    write_cmfb_loop(tmp_path, "output", f, two_pole_loop(f, 100.0, 2e4, 30e6))
    write_cmfb_loop(tmp_path, "input", f, two_pole_loop(f, 4.0, 1e6, 1e9))
    with pytest.raises(figures.FigureError):
        figures.post_cmfb(str(tmp_path))


# Data files


@pytest.mark.parametrize("row", ["2e6 nan 0.0", "2e6 -0.1 -nan", "2e6 inf 0.0", "2e6 -0.1", "2e6"])
def test_read_table_refuses_non_finite_and_short_rows(tmp_path, row):
    path = tmp_path / "table.txt"
    path.write_text(f"1e6 -0.1 0.0\n{row}\n3e6 -0.2 0.0\n4e6 -0.3 0.0\n")
    with pytest.raises(figures.FigureError):
        figures.read_table(str(path), 3)


def write_good_runs(folder):
    """A complete, valid set of runs for every bench entry point; returns the file to spoil in each."""
    f = np.logspace(6, 10, 401)
    write(folder / "response_cal.txt", np.column_stack([f, butterworth2_db(f, 150e6)]))
    write(folder / "response_mid.txt", np.column_stack([f, butterworth2_db(f, 120e6)]))

    t = np.linspace(0, 610e-9, 12201)
    write(folder / "intermod.txt", np.column_stack([t, two_tone_signal(t, 40e-6, 40e-6, 0.04e-6, 0.0)]))

    t = np.linspace(0, 3.4e-6, 34001)
    source = 40e-6 * np.sin(2 * math.pi * 20e6 * t) + 10e-6 * np.sin(2 * math.pi * 150e6 * t)
    output = 0.9 * 40e-6 * np.sin(2 * math.pi * 20e6 * t) + 0.9 * 10 ** (-3 / 20) * 10e-6 * np.sin(2 * math.pi * 150e6 * t)
    write(folder / "channel.txt", np.column_stack([t, source, output]))
    (folder / "channel_state.txt").write_text("cal_done = 1\ncal_code = 6\ntone_start = 3e-06\n")

    t = np.linspace(0, 200e-9, 4001)
    write(folder / "kick_code0.txt", np.column_stack([t, np.where(t >= 10e-9, np.exp(-(t - 10e-9) / 10e-9), 0.0)]))

    f = 1e6 * 10 ** (np.arange(0, 161) / 40)
    write_admittance(folder / "admittance_code0.txt", f, 939e-6 + 2j * math.pi * f * 1.5e-12)

    f = 1e3 * 10 ** (np.arange(0, 260) / 40)
    write_cmfb_loop(folder, "output", f, two_pole_loop(f, 300.0, 1e4, 4.5e6))
    write_cmfb_loop(folder, "input", f, two_pole_loop(f, 2.2, 1e5, 1e9))
    write_cmfb_load(folder, 1e-6, 2e-6)

    write_source_point(folder, "1000", "1p", 3, 5, 0.01e-6)
    (folder / "source_noise.txt").write_text("1000 1p 11.0\n")

    return {
        "source": "source_r1000_c1p_ac.txt",
        "response": "response_cal.txt",
        "intermod": "intermod.txt",
        "channel": "channel.txt",
        "kick": "kick_code0.txt",
        "stability": "admittance_code0.txt",
        "cmfb": "cmfb_input_i.txt",
    }


@pytest.mark.parametrize("bench", sorted(figures.BENCHES))
@pytest.mark.parametrize("fault", ["nan", "short"])
def test_benches_refuse_non_finite_and_short_rows(tmp_path, bench, fault):
    spoiled = write_good_runs(tmp_path)[bench]
    figures.BENCHES[bench](str(tmp_path))

    # Spoil one row in the middle of the file
    path = tmp_path / spoiled
    lines = path.read_text().splitlines()
    words = lines[len(lines) // 2].split()
    words = words[:-1] + ["nan"] if fault == "nan" else words[:-1]
    lines[len(lines) // 2] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(figures.FigureError):
        figures.BENCHES[bench](str(tmp_path))


def test_missing_files_fail(tmp_path):
    for bench in figures.BENCHES.values():
        with pytest.raises(figures.FigureError):
            bench(str(tmp_path))


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    f = np.logspace(6, 10, 401)
    write(tmp_path / "response_cal.txt", np.column_stack([f, butterworth2_db(f, 150e6)]))
    write(tmp_path / "response_mid.txt", np.column_stack([f, butterworth2_db(f, 120e6)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["figures.py", "response"]) == 0
    assert "bw_mhz = 149.8" in capsys.readouterr().out
    assert figures.main(["figures.py", "nothing"]) == 2


def test_resonance_printed_for_the_calibrated_response_only(tmp_path, capsys, monkeypatch):
    f = np.logspace(6, 10, 401)
    s = 1j * f / 120e6
    write(tmp_path / "response_cal.txt", np.column_stack([f, butterworth2_db(f, 150e6)]))
    write(tmp_path / "response_mid.txt", np.column_stack([f, 20 * np.log10(np.abs(1 / (s * s + s / 2.0 + 1)))]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["figures.py", "response"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if "resonance" in line]
    assert lines == ["resonance_db = 0"]


# Mixer source sweep


def butterworth3_db(f, f0):
    s = 1j * f / f0
    return 20 * np.log10(np.abs(1.0 / ((s + 1) * (s * s + s + 1))))


def write_source_point(folder, resistance, capacitance, order, ring_ns, im_low):
    f = np.logspace(6, math.log10(2e9), 166)
    gain = butterworth3_db(f, 150e6) if order == 3 else butterworth2_db(f, 150e6)
    write(folder / f"source_r{resistance}_c{capacitance}_ac.txt", np.column_stack([f, gain]))
    t = np.linspace(0, 120e-9, 6001)
    kick = np.where(t >= 10e-9, np.exp(-(t - 10e-9) / (ring_ns * 1e-9)), 0.0)
    write(folder / f"source_r{resistance}_c{capacitance}_kick.txt", np.column_stack([t, kick]))
    t = np.linspace(0, 410e-9, 8201)
    write(folder / f"source_r{resistance}_c{capacitance}_tones.txt",
          np.column_stack([t, two_tone_signal(t, 40e-6, 40e-6, im_low, 0.0)]))


def test_spice_numbers():
    assert figures.spice_number("0.5p") == pytest.approx(0.5e-12)
    assert figures.spice_number("1k") == pytest.approx(1e3)
    assert figures.spice_number("11.7") == pytest.approx(11.7)
    with pytest.raises(figures.FigureError):
        figures.spice_number("1x")


@pytest.mark.parametrize("bad_first", [True, False])
def test_source_sweep_marks_each_miss(tmp_path, bad_first):
    points = [("500", "2p", 2, 5, 0.01e-6, 11.0), ("1000", "1p", 3, 5, 0.01e-6, 11.0)]
    if not bad_first:
        points.reverse()
    with open(tmp_path / "source_noise.txt", "w") as handle:
        for resistance, capacitance, order, ring, im_low, noise in points:
            write_source_point(tmp_path, resistance, capacitance, order, ring, im_low)
            handle.write(f"{resistance} {capacitance} {noise}\n")
    result = figures.post_source(str(tmp_path))
    assert result == {"points": 2, "points_met": 1}
    table = (tmp_path / "source_range.md").read_text().splitlines()
    rows = {line.split(" | ")[0].strip("| "): line for line in table[2:]}
    assert rows["500"].endswith("| att600_db |")
    assert rows["1000"].endswith("| none |")


def test_source_sweep_judges_noise_kick_and_im3(tmp_path):
    write_source_point(tmp_path, "2000", "1p", 3, 40, 0.01e-6)
    write_source_point(tmp_path, "4000", "1p", 3, 5, 2e-6)
    with open(tmp_path / "source_noise.txt", "w") as handle:
        handle.write("2000 1p 16.0\n4000 1p 11.0\n")
    assert figures.post_source(str(tmp_path))["points_met"] == 0
    table = (tmp_path / "source_range.md").read_text()
    assert "| in_pa, residual_pct |" in table
    assert "| im3_dbc |" in table


def test_source_sweep_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.post_source(str(tmp_path))
    (tmp_path / "source_noise.txt").write_text("500 1p\n")
    with pytest.raises(figures.FigureError):
        figures.post_source(str(tmp_path))
    (tmp_path / "source_noise.txt").write_text("500 1p nan\n")
    with pytest.raises(figures.FigureError):
        figures.post_source(str(tmp_path))
    (tmp_path / "source_noise.txt").write_text("500 1p 11.0\n")
    with pytest.raises(figures.FigureError):
        figures.post_source(str(tmp_path))


# Cases shaped like the benches' own runs
# tests/cases/make_cases.py writes them, and its functions give the known answers.

sys.path.insert(0, CASES)
import make_cases  # noqa: E402


def copy_case(name, folder, *files):
    for file_name in files:
        (folder / file_name).write_text(open(os.path.join(CASES, name, file_name)).read())


def channel_state(folder, cal_done="1.0000000000e+00", tone_start="4.9000000000e-06", cal_code="7.0000000000e+00"):
    (folder / "channel_state.txt").write_text(f"cal_done = {cal_done}\ncal_code = {cal_code}\ntone_start = {tone_start}\n")


def test_channel_case_gain_and_150_mhz_drop():
    result = figures.post_channel(os.path.join(CASES, "channel"))
    assert result["tone_gain_db"] == pytest.approx(make_cases.TONE_GAIN_DB, abs=0.01)
    assert result["tone150_drop_db"] == pytest.approx(make_cases.TONE150_DROP_DB, abs=0.01)
    assert result["cal_code"] == 7


def test_channel_run_without_cal_done_gives_no_figures(tmp_path):
    copy_case("channel", tmp_path, "channel.txt")
    channel_state(tmp_path, cal_done="0.0000000000e+00")
    with pytest.raises(figures.FigureError, match="cal_done"):
        figures.post_channel(str(tmp_path))


@pytest.mark.parametrize("field, value", [("cal_done", "nan"), ("cal_done", "inf"), ("cal_code", "-inf"),
                                          ("tone_start", "nan")])
def test_channel_state_refuses_values_that_are_not_finite(tmp_path, field, value):
    copy_case("channel", tmp_path, "channel.txt")
    channel_state(tmp_path, **{field: value})
    with pytest.raises(figures.FigureError, match="not finite"):
        figures.post_channel(str(tmp_path))


def test_cal_done_guard_refuses_nan(tmp_path, monkeypatch):
    copy_case("channel", tmp_path, "channel.txt")
    monkeypatch.setattr(figures, "read_pairs", lambda path, names: {"cal_done": math.nan, "cal_code": 7.0,
                                                                   "tone_start": 4.9e-6})
    with pytest.raises(figures.FigureError, match="cal_done is nan"):
        figures.post_channel(str(tmp_path))


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf", "1e999"])
def test_read_pairs_refuses_values_that_are_not_finite(tmp_path, value):
    path = tmp_path / "state.txt"
    path.write_text(f"cal_done = 1\ncal_code = {value}\n")
    with pytest.raises(figures.FigureError, match="not finite"):
        figures.read_pairs(str(path), ("cal_done", "cal_code"))


def test_tone_window_past_the_end_of_the_run(tmp_path):
    # The window of 4 periods at 20 MHz from 5.0 us ends 80 ns after the run
    copy_case("channel", tmp_path, "channel.txt")
    channel_state(tmp_path, tone_start="5.0000000000e-06")
    with pytest.raises(figures.FigureError, match="outside the run"):
        figures.post_channel(str(tmp_path))


def test_channel_run_cut_short(tmp_path):
    lines = open(os.path.join(CASES, "channel", "channel.txt")).read().splitlines()
    kept = [line for line in lines if float(line.split()[0]) <= 5.05e-6]
    assert len(kept) < len(lines) - 100
    (tmp_path / "channel.txt").write_text("\n".join(kept) + "\n")
    channel_state(tmp_path)
    with pytest.raises(figures.FigureError, match="outside the run"):
        figures.post_channel(str(tmp_path))


def test_tone_window_before_the_run():
    t = np.linspace(100e-9, 400e-9, 3001)
    x = np.sin(2 * math.pi * 20e6 * t)
    assert abs(figures.tone(t, x, 20e6, 100e-9, 4)) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(figures.FigureError, match="outside the run"):
        figures.tone(t, x, 20e6, 50e-9, 4)


def test_drooping_response_case():
    result = figures.post_response(os.path.join(CASES, "response_droop"))
    gain20 = make_cases.drooping_db(20e6)
    assert make_cases.drooping_db(1e6) - gain20 == pytest.approx(0.055, abs=0.005)
    assert result["gain20_db"] == pytest.approx(gain20, abs=1e-3)
    assert result["att600_db"] == pytest.approx(gain20 - make_cases.drooping_db(600e6), abs=0.02)
    assert result["peaking_db"] == pytest.approx(make_cases.drooping_db(1e6) - gain20, abs=1e-3)


def cut_response(folder, low, high):
    lines = open(os.path.join(CASES, "response_droop", "response_cal.txt")).read().splitlines()
    kept = "\n".join(line for line in lines if low <= float(line.split()[0]) <= high) + "\n"
    (folder / "response_cal.txt").write_text(kept)
    (folder / "response_mid.txt").write_text(kept)


@pytest.mark.parametrize("low, high", [(1e6, 500e6), (30e6, 2e9)])
def test_response_sweep_must_hold_20_and_600_mhz(tmp_path, low, high):
    cut_response(tmp_path, low, high)
    with pytest.raises(figures.FigureError, match="outside the sweep"):
        figures.post_response(str(tmp_path))


def test_value_at_log_refuses_both_ends():
    f = 1e6 * 10 ** (np.arange(0, 331) / 100)
    gain = make_cases.drooping_db(f)
    assert figures.value_at_log(f, gain, 20e6) == pytest.approx(make_cases.drooping_db(20e6), abs=1e-3)
    for outside in (0.9e6, 2.1e9):
        with pytest.raises(figures.FigureError, match="outside the sweep"):
            figures.value_at_log(f, gain, outside)


def expected_kick_pct(code):
    """Residual of one kick run from its closed form on a 1 ps grid, offset left out."""
    t = np.arange(0, 120e-9, 1e-12)
    x = make_cases.kick_current(t, code)
    first = (t >= 10e-9) & (t <= 30e-9)
    late = (t >= 60e-9) & (t <= 110e-9)
    return 100 * np.max(np.abs(x[late])) / np.max(np.abs(x[first]))


def test_kick_case_with_a_standing_offset():
    # Code 15 stands 2 uA off zero, 7% of its peak; the residual must not see it
    expected = {code: expected_kick_pct(code) for code in make_cases.KICK_CODES}
    assert expected[15] > expected[0]
    assert figures.post_kick(os.path.join(CASES, "kick"))["residual_pct"] == pytest.approx(expected[15], rel=0.01)


def test_kick_offset_alone_changes_nothing():
    t = np.arange(0, 2401) * 0.05e-9
    bare = make_cases.kick_current(t, 15)
    for offset in (-2e-6, 2e-6):
        assert figures.kick_residual_pct(t, bare + offset, 10e-9) == pytest.approx(
            figures.kick_residual_pct(t, bare, 10e-9), rel=1e-6)


def resonant_loop(f, gain):
    """Loop gain of a common-mode loop with a resonance at 5 MHz and Q 3, and a pole at 50 MHz."""
    s = 1j * f / 5e6
    return gain / ((s * s + s / 3 + 1) * (1 + 1j * f / 50e6))


def test_phase_margin_needs_loop_gain_above_one_at_the_lowest_frequency():
    # On the cmfb bench's grid, 1 kHz to 3 GHz at 40 points a decade. At a DC gain of
    # 0.8 the resonance still lifts |T| through 1, but the loop does not regulate.
    f = 1e3 * 10 ** (np.arange(0, 260) / 40)
    margin, crossing = figures.phase_margin_deg(f, resonant_loop(f, 1.6))
    assert 5e6 < crossing < 10e6
    assert 0 < margin < 45
    with pytest.raises(figures.FigureError, match="below 1 at the lowest frequency"):
        figures.phase_margin_deg(f, resonant_loop(f, 0.8))
