"""Tests of the crossed-corner table reader"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossed  # noqa: E402


def make_run(folder, bench, corner, summary, run_lines, vocm=None):
    where = corner + (f"_vocm_{vocm}" if vocm else "")
    path = folder / f"{bench}_{corner}" / "spec" / bench / where
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.log").write_text("\n".join(run_lines) + "\n")
    with open(folder / f"{bench}_{corner}.log", "a") as handle:
        handle.write(summary + "\n")


def test_figure_left_out_of_the_summary_is_read_from_the_run(tmp_path):
    make_run(tmp_path, "headroom", "ss_hot", "headroom ss_hot: cg_p=204.7, vin_cm=0.72 and 1 more",
             ["noise", "min_margin_mv = 76.65", "cg_p = 999"])
    make_run(tmp_path, "headroom", "ss_hot", "headroom ss_hot vocm=1.1: cg_p=291.1 and 1 more",
             ["min_margin_mv = 75.48"], vocm="1.1")
    values = crossed.read_logs(str(tmp_path))
    assert values[("ss_hot", "1.0")]["headroom.min_margin_mv"] == pytest.approx(76.65)
    assert values[("ss_hot", "1.1")]["headroom.min_margin_mv"] == pytest.approx(75.48)
    assert values[("ss_hot", "1.0")]["headroom.cg_p"] == pytest.approx(204.7)


def test_figure_missing_everywhere_stays_missing(tmp_path):
    make_run(tmp_path, "headroom", "ff_cold", "headroom ff_cold: cg_p=1.0 and 1 more", ["text only"])
    values = crossed.read_logs(str(tmp_path))
    assert "headroom.min_margin_mv" not in values.get(("ff_cold", "1.0"), {})


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossed.read_logs(str(tmp_path / "none"))
