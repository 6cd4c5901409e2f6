# ------------------------------------------------------------------------
# test_crossings.py  collection of the corner-crossing runs
# ------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "scripts" / "crossings.py"
CORNERS = ["ss_cold_low_rc", "ss_hot_low_rc", "ff_hot_low_vdd", "ff_cold_high_rc",
           "sf_cold", "sf_hot", "fs_cold", "fs_hot"]


def crossings(*arguments, logs):
    return subprocess.run([sys.executable, str(SCRIPT), "--root", str(ROOT), "--logs", str(logs),
                           *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)


def write_log(folder, bench, corner, figures, code=0, rows=()):
    summary = ", ".join(f"{name}={value}" for name, value in figures.items())
    lines = [f"{bench} {corner}: {summary}" if figures else f"{bench} {corner}: ngspice: exit code 1"]
    lines += list(rows)
    lines.append("Not a sign-off. Schematic of kv_clkgen; runs in build/signoff")
    (folder / f"{bench}.{corner}.log").write_text("\n".join(lines) + "\n")
    (folder / f"{bench}.{corner}.rc").write_text(f"{code}\n")


def test_corners_are_the_crossings_only(tmp_path):
    result = crossings("corners", logs=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == CORNERS


@pytest.mark.parametrize("worst", ["sf_hot", "ss_cold_low_rc"])
def test_worst_corner_is_the_largest(tmp_path, worst):
    for index, corner in enumerate(CORNERS):
        write_log(tmp_path, "int1_step", corner, {"settle_ns": 100 + index})
    write_log(tmp_path, "int1_step", worst, {"settle_ns": 250})
    result = crossings("worst", "int1_step", "settle_ns", logs=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == worst

    result = crossings("worst", "int1_step", "settle_ns", "--least", logs=tmp_path)
    assert result.stdout.strip() == (CORNERS[1] if worst == CORNERS[0] else CORNERS[0])


def test_worst_corner_without_the_figure(tmp_path):
    for corner in CORNERS:
        write_log(tmp_path, "int1_step", corner, {"settle_ns": 120})
    write_log(tmp_path, "int1_step", "fs_cold", {}, code=1)
    result = crossings("worst", "int1_step", "settle_ns", logs=tmp_path)
    assert result.stdout.strip() == "fs_cold"
    assert "missing at fs_cold" in result.stderr


def test_table_with_bars_and_misses(tmp_path):
    for corner in CORNERS:
        write_log(tmp_path, "clkgen", corner, {"clk_gap12_ns": 4.5, "clk_edge_ns": "1.2..1.4"})
    write_log(tmp_path, "clkgen", "ff_cold_high_rc", {"clk_gap12_ns": 1.2},
              rows=["row clock_gap_p1_p2, missed on the schematic: 1.2 ns (at least 1.5)"])
    write_log(tmp_path, "mod_dc", "sf_hot", {"err_pct_fs": 0.3})
    output = tmp_path / "table.md"
    result = crossings("table", "--benches", "clkgen", "--single", "mod_dc",
                       "--output", str(output), logs=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    header = next(line for line in lines if line.startswith("| figure"))
    assert header.split(" | ")[2:] == CORNERS[:-1] + [CORNERS[-1] + " |"]
    gap = next(line for line in lines if line.startswith("| clkgen.clk_gap12_ns"))
    cells = [cell.strip() for cell in gap.strip("|").split("|")]
    assert cells[1] == ">= 1.5 ns"
    assert cells[2 + CORNERS.index("ff_cold_high_rc")] == "1.2 (miss)"
    assert cells[2 + CORNERS.index("sf_cold")] == "4.5"
    dc = next(line for line in lines if line.startswith("| mod_dc.err_pct_fs"))
    cells = [cell.strip() for cell in dc.strip("|").split("|")]
    assert cells[1] == "<= 1 % of FS"
    assert cells[2 + CORNERS.index("sf_hot")] == "0.3"


def test_table_marks_rows_held_elsewhere(tmp_path):
    # int1_settling is held at ss_cold and ss_hot only, so signoff gives no verdict here
    for corner in CORNERS:
        write_log(tmp_path, "int1_step", corner, {"settle_ns": 140})
        write_log(tmp_path, "clkgen", corner, {"clk_lead1_ns": "1.6..2.2"})
    write_log(tmp_path, "int1_step", "fs_hot", {"settle_ns": 320})
    write_log(tmp_path, "clkgen", "sf_hot", {"clk_lead1_ns": "1.4..2.2"})
    write_log(tmp_path, "mod_dc", "fs_hot", {"err_pct_fs": 0.3})
    output = tmp_path / "table.md"
    result = crossings("table", "--benches", "int1_step", "clkgen", "--single", "mod_dc",
                       "--output", str(output), logs=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    settle = next(line for line in lines if line.startswith("| int1_step.settle_ns"))
    cells = [cell.strip() for cell in settle.strip("|").split("|")]
    assert cells[1] == "<= 300 ns"
    assert cells[2 + CORNERS.index("fs_hot")] == "320 (past bar)"
    assert cells[2 + CORNERS.index("fs_cold")] == "140"
    lead = next(line for line in lines if line.startswith("| clkgen.clk_lead1_ns"))
    cells = [cell.strip() for cell in lead.strip("|").split("|")]
    assert cells[2 + CORNERS.index("sf_hot")] == "1.4..2.2 (past bar)"
    assert cells[2 + CORNERS.index("sf_cold")] == "1.6..2.2"


def test_table_lists_failed_runs(tmp_path):
    for corner in CORNERS:
        write_log(tmp_path, "clkgen", corner, {"clk_gap12_ns": 4.5})
    write_log(tmp_path, "clkgen", "sf_cold", {}, code=1)
    (tmp_path / "clkgen.fs_hot.log").unlink()
    output = tmp_path / "table.md"
    result = crossings("table", "--benches", "clkgen", "--single", "mod_dc",
                       "--output", str(output), logs=tmp_path)
    assert result.returncode == 1
    text = output.read_text()
    assert "- clkgen at sf_cold: ngspice: exit code 1" in text
    assert "- clkgen at fs_hot: no log" in text
    assert "- mod_dc at any crossing: not run" in text


def test_table_without_any_run_fails(tmp_path):
    result = crossings("table", "--benches", "clkgen", "--output", str(tmp_path / "table.md"),
                       logs=tmp_path)
    assert result.returncode == 1
    assert "no run gave figures" in result.stderr
