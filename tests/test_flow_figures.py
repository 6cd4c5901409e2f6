# ------------------------------------------------------------------------
# test_flow_figures.py  figures read from the routed decimator's logs
# ------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from kurvane.flow_figures import FigureError, figures

ROOT = Path(__file__).resolve().parents[1]


def corner_log(setup, hold, drc=0, antenna=0):
    return "\n".join([
        "[INFO ORD-0030] Using 1 thread(s).",
        "Startpoint: rst (input port clocked by clk)",
        "            0.954   data required time",
        f"setup_slack_ns {setup}",
        f"hold_slack_ns {hold}",
        f"drc_markers {drc}",
        "[INFO ANT-0002] Found 0 net violations.",
        f"antenna_nets {antenna}",
        "logic_cells 1343",
        "cell_area_um2 11808.8",
        "die_um 168.56 168.56",
    ]) + "\n"


def write_run(folder, slow, fast):
    (folder / "slack_slow.log").write_text(slow)
    (folder / "slack_fast.log").write_text(fast)
    return folder


# ---- known answers ----------------------------------------------------------
def test_worst_of_setup_and_hold(tmp_path):
    run = write_run(tmp_path, corner_log(771.57, 0.625, drc=3, antenna=2), corner_log(-0.5, 0.223))
    result, block = figures(run)
    assert result == {"route_violations": 5, "slack_slow_ns": 0.625, "slack_fast_ns": -0.5}
    assert block == {"cells": 1343, "cell_area_um2": 11808.8}


@pytest.mark.parametrize("slow, fast", [((0.2, 0.9), (0.7, 0.4)), ((0.9, 0.2), (0.4, 0.7))])
def test_unequal_slacks_in_both_orders(tmp_path, slow, fast):
    result, _ = figures(write_run(tmp_path, corner_log(*slow), corner_log(*fast)))
    assert result["slack_slow_ns"] == 0.2
    assert result["slack_fast_ns"] == 0.4


# ---- missing or garbled logs ---------------------------------------------------
def test_missing_corner_fails(tmp_path):
    (tmp_path / "slack_slow.log").write_text(corner_log(1.0, 1.0))
    with pytest.raises(FigureError, match="slack_fast.log"):
        figures(tmp_path)


def test_truncated_log_fails(tmp_path):
    text = corner_log(1.0, 1.0)
    run = write_run(tmp_path, text, text[:text.index("hold_slack_ns")])
    with pytest.raises(FigureError, match="hold_slack_ns"):
        figures(run)


@pytest.mark.parametrize("value", ["nan", "inf", "1.2.3", "-"])
def test_garbled_slack_fails(tmp_path, value):
    run = write_run(tmp_path, corner_log(1.0, value), corner_log(1.0, 1.0))
    with pytest.raises(FigureError, match="hold_slack_ns"):
        figures(run)


def test_command_prints_rows_and_fails_without_logs(tmp_path):
    command = [sys.executable, "-m", "kurvane.flow_figures"]
    run = write_run(tmp_path, corner_log(771.57, 0.625), corner_log(778.49, 0.223))
    passed = subprocess.run([*command, str(run)], cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0
    assert "route_violations = 0" in passed.stdout
    assert "slack_slow_ns = 0.6250" in passed.stdout
    assert "slack_fast_ns = 0.2230" in passed.stdout

    empty = tmp_path / "empty"
    empty.mkdir()
    failed = subprocess.run([*command, str(empty)], cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode != 0
    assert "route_violations" not in failed.stdout
