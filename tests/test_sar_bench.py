"""Tests of the alabq_sar bench figures"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sar_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "sar")


def case(name):
    return os.path.join(CASES, name)


# Reset bench
# reset_unknown is a run with the reset taken off the bias_ok synchroniser.


def test_reset_clean_log_counts_nothing():
    count, note = sar_bench.view_figure("reset", case("reset_clean.txt"))
    assert count == 0
    assert "282 samples" in note


def test_reset_unknown_bits_are_counted_once():
    count, _ = sar_bench.view_figure("reset", case("reset_unknown.txt"))
    assert count == 788


def test_reset_views_add_up():
    total = sum(sar_bench.view_figure("reset", case(name))[0]
                for name in ("reset_clean.txt", "reset_unknown.txt", "reset_unknown.txt"))
    assert total == 2 * 788


@pytest.mark.parametrize("name", ["reset_cut.txt", "reset_garbled.txt", "logic_pass.txt", "no_such.txt"])
def test_reset_bad_log_fails(name):
    with pytest.raises(sar_bench.BenchError):
        sar_bench.view_figure("reset", case(name))


# Logic bench
# logic_miss is a run with the restart on a dropout taken out of the RTL.


def test_logic_passing_log():
    count, note = sar_bench.view_figure("logic", case("logic_pass.txt"))
    assert count == 0
    assert "missed" not in note


def test_logic_misses_are_named_and_counted():
    missed = ["dropout_settling_late", "dropout_bit3", "dropout_bit2", "dropout_bit1", "dropout_bit0",
              "dropout_twice"]
    count, note = sar_bench.view_figure("logic", case("logic_miss.txt"))
    assert count == 6
    assert note == "6 failures in 31 cases, missed " + " ".join(missed)


def test_logic_views_add_up():
    total = sum(sar_bench.view_figure("logic", case(name))[0]
                for name in ("logic_pass.txt", "logic_miss.txt", "logic_miss.txt"))
    assert total == 12


@pytest.mark.parametrize("name", ["logic_cut.txt", "logic_garbled.txt", "reset_clean.txt", "no_such.txt"])
def test_logic_bad_log_fails(name):
    with pytest.raises(sar_bench.BenchError):
        sar_bench.view_figure("logic", case(name))


# Command


def test_missing_pdk_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert sar_bench.main(["reset", "--out", str(tmp_path / "run")]) != 0
    assert "unknown_outputs" not in capsys.readouterr().out


def test_logic_extent_counts_cases():
    assert sar_bench.view_extent("logic", case("logic_pass.txt")) == 31
    assert sar_bench.view_extent("logic", case("logic_miss.txt")) == 31


def test_reset_extent_counts_unfinished_calibrations():
    assert sar_bench.view_extent("reset", case("reset_clean.txt")) == 0
    assert sar_bench.view_extent("reset", case("reset_unknown.txt")) == 1


@pytest.mark.parametrize("bench,name", [("logic", "logic_garbled.txt"), ("reset", "reset_garbled.txt"),
                                        ("logic", "logic_cut.txt"), ("reset", "reset_cut.txt")])
def test_extent_of_bad_log_fails(bench, name):
    with pytest.raises(sar_bench.BenchError):
        sar_bench.view_extent(bench, case(name))
