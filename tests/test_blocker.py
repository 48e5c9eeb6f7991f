"""Tests of the blocker figures"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import blocker  # noqa: E402
from figures import FigureError  # noqa: E402

TONE = 10e-6
REFERENCE = 0.90


def run(gain, blocker_hz=600e6, blocker_out=0.3e-3, stop=610e-9, step=0.05e-9, phase=0.4, cm=0.70):
    """Output current of a blocker run: the tone at a given gain, the filtered blocker and a settling tail."""
    t = np.arange(0.0, stop + step / 2, step)
    since = np.clip(t - 10e-9, 0.0, None)
    output = gain * TONE * np.sin(2 * math.pi * 20e6 * since + phase)
    output += blocker_out * np.sin(2 * math.pi * blocker_hz * since) * np.minimum(since / 100e-9, 1.0)
    output += 2e-6 * np.exp(-since / 50e-9)
    common = cm + 0.02 * np.exp(-since / 80e-9)
    return t, output, common


def write_run(folder, name, gain, **shape):
    t, output, common = run(gain, **shape)
    np.savetxt(os.path.join(folder, name), np.column_stack([t, output, common]), fmt="%.12e")


def write_pairs(folder, name, pairs):
    with open(os.path.join(folder, name), "w") as handle:
        for key, value in pairs.items():
            handle.write(f"{key} = {value}\n")


def bench_folder(tmp_path, gain600, gain100, cal_done=1.0):
    folder = str(tmp_path)
    write_pairs(folder, "blocker_state.txt", {"cal_done": cal_done, "cal_code": 7.0, "tone_amplitude": TONE})
    write_pairs(folder, "blocker_ac.txt", {"ac_re": REFERENCE * math.cos(0.3), "ac_im": -REFERENCE * math.sin(0.3)})
    write_run(folder, "blocker_600.txt", gain600)
    write_run(folder, "blocker_100.txt", gain100, blocker_hz=100e6, blocker_out=0.4e-3, step=0.1e-9)
    return folder


# Drop of the tone's gain


def test_one_db_drop_is_read_under_a_large_blocker():
    t, output, _ = run(REFERENCE * 10 ** (-1 / 20))
    assert blocker.tone_drop_db(t, output, TONE, REFERENCE) == pytest.approx(1.0, abs=0.01)


def test_half_the_gain_reads_six_db():
    t, output, _ = run(REFERENCE / 2)
    assert blocker.tone_drop_db(t, output, TONE, REFERENCE) == pytest.approx(6.02, abs=0.02)


def test_a_rise_in_gain_is_a_negative_drop():
    t, output, _ = run(REFERENCE * 10 ** (0.4 / 20))
    assert blocker.tone_drop_db(t, output, TONE, REFERENCE) == pytest.approx(-0.4, abs=0.01)


def test_the_100_mhz_blocker_does_not_leak_into_the_tone():
    t, output, _ = run(REFERENCE, blocker_hz=100e6, blocker_out=1e-3, step=0.1e-9)
    assert blocker.tone_drop_db(t, output, TONE, REFERENCE) == pytest.approx(0.0, abs=0.01)


def test_a_window_of_partial_periods_fails():
    t, output, _ = run(REFERENCE)
    with pytest.raises(FigureError):
        blocker.tone_drop_db(t, output, TONE, REFERENCE, window=190e-9)


def test_a_run_shorter_than_the_window_fails():
    t, output, _ = run(REFERENCE, stop=80e-9)
    with pytest.raises(FigureError):
        blocker.tone_drop_db(t, output, TONE, REFERENCE)


def test_common_mode_is_the_late_mean():
    t, _, common = run(REFERENCE, cm=0.61)
    assert blocker.window_mean(t, common) == pytest.approx(0.61, abs=1e-3)


# Whole bench


def test_bench_figures_in_both_orders(tmp_path):
    figures = blocker.post_blocker(bench_folder(tmp_path, REFERENCE * 10 ** (-0.5 / 20), REFERENCE * 10 ** (-2 / 20)))
    assert figures["drop600_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["drop100_db"] == pytest.approx(2.0, abs=0.01)
    assert figures["gain20_db"] == pytest.approx(20 * math.log10(REFERENCE), abs=1e-6)
    assert figures["vcm600_v"] == pytest.approx(0.70, abs=1e-3)
    swapped = blocker.post_blocker(bench_folder(tmp_path, REFERENCE * 10 ** (-2 / 20), REFERENCE * 10 ** (-0.5 / 20)))
    assert swapped["drop600_db"] == pytest.approx(2.0, abs=0.01)
    assert swapped["drop100_db"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("cal_done", [0.0, float("nan")])
def test_no_figures_without_cal_done(tmp_path, cal_done):
    with pytest.raises(FigureError):
        blocker.post_blocker(bench_folder(tmp_path, REFERENCE, REFERENCE, cal_done=cal_done))


def test_a_missing_run_fails(tmp_path):
    folder = bench_folder(tmp_path, REFERENCE, REFERENCE)
    os.remove(os.path.join(folder, "blocker_100.txt"))
    with pytest.raises(FigureError):
        blocker.post_blocker(folder)


def test_a_garbled_run_fails(tmp_path):
    folder = bench_folder(tmp_path, REFERENCE, REFERENCE)
    with open(os.path.join(folder, "blocker_600.txt"), "a") as handle:
        handle.write("6.1e-07 nan-ish 0.7\n")
    with pytest.raises(FigureError):
        blocker.post_blocker(folder)


def test_a_missing_reference_fails(tmp_path):
    folder = bench_folder(tmp_path, REFERENCE, REFERENCE)
    write_pairs(folder, "blocker_ac.txt", {"ac_re": 0.9})
    with pytest.raises(FigureError):
        blocker.post_blocker(folder)


# 1 dB points of the records


sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import blocker_records  # noqa: E402


def test_one_db_point_interpolates_in_log_amplitude():
    point = blocker_records.one_db_point([1e-3, 4e-3], [0.0, 2.0])
    assert point == pytest.approx(2e-3, rel=1e-9)


def test_one_db_point_after_an_early_rise():
    point = blocker_records.one_db_point([1e-3, 2e-3, 3e-3, 4e-3], [-0.4, -0.2, 0.5, 1.5])
    assert point == pytest.approx(10 ** (math.log10(3e-3) + 0.5 * (math.log10(4e-3) - math.log10(3e-3))), rel=1e-9)


def test_one_db_point_takes_the_first_crossing():
    assert blocker_records.one_db_point([1e-3, 2e-3, 3e-3], [0.0, 1.0, 3.0]) == pytest.approx(2e-3)
    assert blocker_records.one_db_point([1e-3, 2e-3, 3e-3], [0.0, 3.0, 1.0]) == pytest.approx(10 ** (math.log10(1e-3) + (math.log10(2e-3) - math.log10(1e-3)) / 3))


def test_one_db_point_not_reached():
    assert blocker_records.one_db_point([1e-3, 5e-3], [0.2, 0.9]) is None


@pytest.mark.parametrize("amplitudes, drops", [([2e-3, 1e-3], [0.0, 2.0]), ([], []), ([1e-3], [0.0, 1.0]), ([1e-3, 2e-3], [1.5, 2.0])])
def test_one_db_point_refuses_bad_sweeps(amplitudes, drops):
    with pytest.raises(FigureError):
        blocker_records.one_db_point(amplitudes, drops)
