"""Tests of the datasheet's and the model records' figure code"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402
import model_records  # noqa: E402
from figures import FigureError  # noqa: E402


# Calibration time


def test_search_end_and_calibration_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nresponse: search ended with code 7, cal_done 1, at 3.12563 us, reset released at 0.2001 us\nmore\n")
    code, end = datasheet.search_end_us(str(log))
    assert code == 7
    assert end == pytest.approx(2.92553)
    assert datasheet.calibration_time_us(end) == pytest.approx(2.87553)


def test_release_time_moves_the_calibration_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("response: search ended with code 7, cal_done 1, at 4.12563 us, reset released at 1.0001 us\n")
    _, end = datasheet.search_end_us(str(log))
    assert datasheet.calibration_time_us(end) == pytest.approx(3.07553)


def test_search_that_never_finished_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("response: search ended with code 0, cal_done 0, at 4.2 us, reset released at 0.2 us\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.search_end_us(str(log))


@pytest.mark.parametrize("text", ["", "response: search ended with code 7 at 3.1 us\n",
                                  "response: search ended with code 7, cal_done 1, at 3.1 us\n"])
def test_search_line_garbled_or_missing_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.search_end_us(str(log))


def test_calibration_time_before_release_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.calibration_time_us(0.04)


# Margins and spreads


def test_margin_two_sided_in_either_order():
    row = {"min": 138, "max": 162}
    assert datasheet.margin(row, [146.4, 159.0]) == pytest.approx(3.0)
    assert datasheet.margin(row, [159.0, 146.4]) == pytest.approx(3.0)
    assert datasheet.margin(row, [140.0, 150.0]) == pytest.approx(2.0)


def test_margin_negative_on_a_miss():
    assert datasheet.margin({"max": -45}, [-79.6, -40.0]) == pytest.approx(-5.0)
    assert datasheet.margin({"min": 28}, [27.0, 32.5]) == pytest.approx(-1.0)


def test_margin_without_values_or_limits():
    assert datasheet.margin({"max": 1}, []) is None
    assert datasheet.margin({}, [1.0]) is None


def test_spread():
    low, high, mean, sigma = datasheet.spread([140.0, 150.0, 160.0])
    assert (low, high, mean) == (140.0, 160.0, 150.0)
    assert sigma == pytest.approx(10.0)


def test_read_values_rejects_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbandwidth,tt,abc,MHz,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(path))


def test_read_values_needs_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nbandwidth,146\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(path))


def test_read_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("model: code 2 fit\nf0_mhz = 124.2\ncal_code = 7\n")
    assert datasheet.read_figures(str(path)) == {"f0_mhz": 124.2, "cal_code": 7.0}
    path.write_text("f0_mhz = fast\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(str(path))


def test_table_lines(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text("# Title\n\ntext\n\n| a | b |\n|---|---|\n| 1 | 2 |\n\nafter\n| x |\n")
    assert datasheet.table_lines(str(path)) == ["| a | b |", "|---|---|", "| 1 | 2 |"]
    path.write_text("# Title\n\nno table\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table_lines(str(path))


# Blocker compression


def compressed_gains(amplitudes, a3):
    """20 MHz gain of a small tone under a blocker through y + a3 y^3, in dB."""
    return np.array([20 * math.log10(1 + 1.5 * a3 * b * b) for b in amplitudes])


def test_compression_point_of_a_cubic():
    amplitudes = np.logspace(-5, math.log10(2e-3), 31)
    point = model_records.compression_point(amplitudes, compressed_gains(amplitudes, -1e5))
    expected = math.sqrt((1 - 10 ** (-1 / 20)) / 1.5e5)
    assert point == pytest.approx(expected, rel=0.02)


def test_compression_point_not_reached():
    amplitudes = np.logspace(-5, -4, 11)
    assert model_records.compression_point(amplitudes, compressed_gains(amplitudes, -1e5)) is None


def test_compression_point_ignores_expansion():
    amplitudes = np.logspace(-5, math.log10(5e-3), 31)
    assert model_records.compression_point(amplitudes, compressed_gains(amplitudes, 1e5)) is None


def test_sweep_frequencies_span_and_grid():
    frequencies = model_records.sweep_frequencies()
    assert frequencies[0] == 1e6 and frequencies[-1] == 2e9
    assert all(f % 1e6 == 0 for f in frequencies)
    assert len(frequencies) == len(set(frequencies)) > 50


def test_corner_run_needs_files(tmp_path):
    with pytest.raises(FigureError):
        model_records.corner_run(str(tmp_path), "tt")
