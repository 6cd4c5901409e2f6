# ------------------------------------------------------------------------
# test_post.py  bench entry point run as a command
# ------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kurvane import measure, model
from kurvane.spicedata import read_wrdata, write_wrdata
from test_measure import (COUNT, FIRST, PERIOD, VDD, balance_waveforms, ideal_bits, model_loop,
                          modulator_waveforms, state_waveform, step_response, summing_node,
                          two_pole, two_pole_margin)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def post(*arguments, folder=None, vdd=None):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    result = subprocess.run([sys.executable, "-m", "kurvane.post", *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line {line!r}"
        figures[name] = float(value)
    return result, figures


def assert_fails(result, figures, kind):
    assert result.returncode != 0
    assert f"kurvane.post {kind}:" in result.stderr
    assert not figures


# ---- modulator -----------------------------------------------------------

def write_modulator(folder, vin, cycles=241, name="mod_tran.txt"):
    bits = ideal_bits(np.full(cycles, vin / 0.9), cycles)
    time, p1, rst, dout = modulator_waveforms(bits)
    path = folder / name
    write_wrdata(path, "time", time, {"v(p1)": p1, "v(rst)": rst, "v(dout)": dout})
    return path


def test_mod_half_scale(tmp_path):
    write_modulator(tmp_path, 0.45)
    result, figures = post("mod", "--vin", "0.45", "--vdd", str(VDD), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"err_pct_fs", "mean", "bits"}
    assert figures["err_pct_fs"] < 0.1
    assert figures["mean"] == pytest.approx(0.5, abs=1e-3)
    assert figures["bits"] == 201


def test_mod_negative_input_reads_negative(tmp_path):
    write_modulator(tmp_path, -0.45)
    result, figures = post("mod", "--vin", "-0.45", folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["mean"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["err_pct_fs"] < 0.1

    # the same record against the opposite input is a full-scale error
    result, figures = post("mod", "--vin", "0.45", folder=tmp_path, vdd=VDD)
    assert figures["err_pct_fs"] == pytest.approx(100, abs=0.1)


def test_mod_reads_dir_option(tmp_path):
    write_modulator(tmp_path, 0.45)
    result, figures = post("mod", "--vin", "0.45", "--vdd", "1.8", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["err_pct_fs"] < 0.1


def write_cascade(folder, vin, cycles=241, name="mod_tran.txt", held=False):
    """A cascade record and the netlist that ran; held freezes y3 at zero
    and q2 at +1, as a stage held in reset."""
    run = model.Modulator(ord3=True).run(np.full(cycles + 1, vin))
    q1, q2 = run.q1[:cycles], run.q2[:cycles]
    y2, y3 = run.states[:, 1], run.states[:, 2]
    if held:
        q2, y3 = np.ones(cycles, dtype=int), np.zeros(cycles + 1)
    time, p1, rst, dout = modulator_waveforms(q1)
    _, _, _, dout2 = modulator_waveforms(q2)
    columns = {"v(xdut.p1)": p1, "v(rst)": rst, "v(dout)": dout, "v(dout2)": dout2}
    for label, states in (("y2", y2), ("y3", y3)):
        signal = state_waveform(time, states)
        columns[f"v(xdut.{label}p)"] = 0.9 + signal / 2
        columns[f"v(xdut.{label}n)"] = 0.9 - signal / 2
    path = folder / name
    write_wrdata(path, "time", time, columns)
    (folder / "cells.spice").write_text((ROOT / "spice/kv_sc3.spice").read_text())
    return path, q1, q2


def test_mod_cascade_half_scale(tmp_path):
    _, q1, q2 = write_cascade(tmp_path, 0.45)
    result, figures = post("mod", "--p1", "xdut.p1", "--vin", "0.45", "--dout2", "dout2",
                           folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"err_pct_fs", "mean", "bits", "balance_r"}
    assert figures["mean"] == pytest.approx(
        measure.boxcar_mean(model.cascade_output(q1, q2)), abs=1e-7)
    assert figures["err_pct_fs"] < 0.01
    assert figures["bits"] == 201
    assert figures["balance_r"] == pytest.approx(0, abs=1e-4)


def test_mod_cascade_held_stage_fails_the_balance(tmp_path):
    write_cascade(tmp_path, 0.45, held=True)
    result, figures = post("mod", "--p1", "xdut.p1", "--vin", "0.45", "--dout2", "dout2",
                           folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["balance_r"] == pytest.approx(82.95, abs=0.01)


@pytest.mark.parametrize("damage", ["no y3", "no netlist", "other unit"])
def test_mod_cascade_balance_needs_its_inputs(tmp_path, damage):
    path, _, _ = write_cascade(tmp_path, 0.45)
    if damage == "no y3":
        table = read_wrdata(path)
        write_wrdata(path, "time", table.scale, {name: values for name, values
                                                 in table.columns.items() if "y3" not in name})
    elif damage == "no netlist":
        (tmp_path / "cells.spice").unlink()
    else:
        cells = tmp_path / "cells.spice"
        cells.write_text(cells.read_text().replace("XCip20  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85",
                                                   "XCip20  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=5.85"))
    result, figures = post("mod", "--p1", "xdut.p1", "--vin", "0.45", "--dout2", "dout2",
                           folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "mod")


def test_mod_cascade_negative_input_reads_negative(tmp_path):
    write_cascade(tmp_path, -0.45)
    result, figures = post("mod", "--p1", "xdut.p1", "--vin", "-0.45", "--dout2", "dout2",
                           folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["mean"] == pytest.approx(-0.5, abs=1e-4)
    assert figures["err_pct_fs"] < 0.01


def test_mod_cascade_first_stage_alone_keeps_the_triangular_window(tmp_path):
    _, q1, _ = write_cascade(tmp_path, 0.45)
    result, figures = post("mod", "--p1", "xdut.p1", "--vin", "0.45", folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["mean"] == pytest.approx(measure.weighted_mean(q1), abs=1e-7)


def test_mod_cascade_missing_second_stage_fails(tmp_path):
    write_cascade(tmp_path, 0.45)
    result, figures = post("mod", "--p1", "xdut.p1", "--vin", "0.45", "--dout2", "dout3",
                           folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "mod")
    assert "no column 'dout3'" in result.stderr


def test_mod_cascade_short_record_fails(tmp_path):
    write_cascade(tmp_path, 0.45, cycles=200)
    result, figures = post("mod", "--p1", "xdut.p1", "--vin", "0.45", "--dout2", "dout2",
                           folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "mod")
    assert "needed" in result.stderr


def test_mod_cascade_undecided_second_bit_fails(tmp_path):
    path, _, _ = write_cascade(tmp_path, 0.45)
    table = read_wrdata(path)
    dout2 = table["dout2"].copy()
    dout2[(table.scale > 150 * PERIOD) & (table.scale < 160 * PERIOD)] = VDD / 2
    columns = dict(table.columns)
    columns["v(dout2)"] = dout2
    write_wrdata(path, "time", table.scale, columns)
    result, figures = post("mod", "--p1", "xdut.p1", "--vin", "0.45", "--dout2", "dout2",
                           folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "mod")
    assert "undecided bit" in result.stderr


def test_mod_cascade_needs_the_boxcar_window(tmp_path):
    write_cascade(tmp_path, 0.45)
    result, figures = post("mod", "--p1", "xdut.p1", "--vin", "0.45", "--dout2", "dout2",
                           "--last", "200", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "mod")


def damage(path, how):
    text = path.read_text()
    if how == "empty":
        path.write_text("")
    elif how == "truncated":
        path.write_text(text[:-20])
    elif how == "short row":
        lines = text.splitlines(keepends=True)
        path.write_text("".join(lines[:-1]) + " ".join(lines[-1].split()[:3]) + "\n")
    elif how == "garbled":
        lines = text.splitlines(keepends=True)
        lines[500] = lines[500].replace("e", "#", 1)
        path.write_text("".join(lines))
    elif how == "nan":
        lines = text.splitlines(keepends=True)
        fields = lines[500].split()
        fields[3] = "nan"
        lines[500] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif how == "headless":
        path.write_text(text.split("\n", 1)[1])
    elif how == "missing":
        path.unlink()


@pytest.mark.parametrize("how", ["missing", "empty", "truncated", "short row", "garbled",
                                 "nan", "headless"])
def test_mod_damaged_output_fails(tmp_path, how):
    damage(write_modulator(tmp_path, 0.45), how)
    result, figures = post("mod", "--vin", "0.45", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "mod")


@pytest.mark.parametrize("how", ["missing", "truncated", "nan"])
def test_mod_cascade_damaged_output_fails(tmp_path, how):
    path, _, _ = write_cascade(tmp_path, 0.45)
    damage(path, how)
    result, figures = post("mod", "--p1", "xdut.p1", "--vin", "0.45", "--dout2", "dout2",
                           folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "mod")


def test_mod_short_record_fails(tmp_path):
    write_modulator(tmp_path, 0.45, cycles=150)
    result, figures = post("mod", "--vin", "0.45", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "mod")
    assert "needed" in result.stderr


def test_mod_missing_column_fails(tmp_path):
    write_modulator(tmp_path, 0.45)
    result, figures = post("mod", "--vin", "0.45", "--dout", "d", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "mod")
    assert "no column 'd'" in result.stderr


def test_mod_without_vdd_fails(tmp_path):
    write_modulator(tmp_path, 0.45)
    result, figures = post("mod", "--vin", "0.45", folder=tmp_path)
    assert_fails(result, figures, "mod")


# ---- settling ------------------------------------------------------------

def write_step(folder, tau, name="step.txt"):
    time, y, t0, t1 = step_response(-0.3, tau, dip=0.05)
    edge = 1e-9
    p2d = np.interp(time, [t0 - edge / 2, t0 + edge / 2, t1 + 5e-9, t1 + 5e-9 + edge],
                    [0, VDD, VDD, 0])
    p2 = np.interp(time, [t0 - 5e-9, t0 - 5e-9 + edge, t1 - edge / 2, t1 + edge / 2],
                   [0, VDD, VDD, 0])
    summing = 0.2 * np.exp(-((time - t0 - 15e-9) / 10e-9) ** 2)
    write_wrdata(folder / name, "time", time,
                 {"v(outp)": 0.9 + y / 2, "v(outn)": 0.9 - y / 2,
                  "v(xp)": 0.7 + summing / 2, "v(xn)": 0.7 - summing / 2,
                  "v(p2d)": p2d, "v(p2)": p2})
    return 10e-9 + tau * np.log(0.35 / 0.0003)


def test_settle_figures(tmp_path):
    expected = write_step(tmp_path, 25e-9)
    result, figures = post("settle", "--file", "step.txt", "--out", "outp,outn",
                           "--sum", "xp,xn", "--phase", "p2d,p2", folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, rel=0.02)
    assert figures["wrong_way_mv"] == pytest.approx(50, rel=1e-3)
    assert figures["sum_peak_mv"] == pytest.approx(200, rel=1e-3)


def test_settle_unsettled_fails(tmp_path):
    write_step(tmp_path, 120e-9)
    result, figures = post("settle", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "settle")
    assert "not settled" in result.stderr


@pytest.mark.parametrize("how", ["missing", "truncated", "garbled"])
def test_settle_damaged_output_fails(tmp_path, how):
    write_step(tmp_path, 25e-9)
    damage(tmp_path / "step.txt", how)
    result, figures = post("settle", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "settle")


def test_settle_label_names_the_figures(tmp_path):
    expected = write_step(tmp_path, 25e-9)
    result, figures = post("settle", "--label", "crossed", folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"settle_crossed_ns", "wrong_way_crossed_mv", "sum_peak_crossed_mv"}
    assert figures["settle_crossed_ns"] == pytest.approx(expected * 1e9, rel=0.02)


# ---- open-loop drift, for the model bench's chopped offset -------------------

PATTERN = (1, -1, -1, 1)


def write_drift(folder, offset, name, cycles=34, coefficient=0.2):
    """An integrator stepped by the bit pattern +, -, -, + and an offset,
    its output moving at the middle of each p2."""
    time, p1, rst, _ = modulator_waveforms(np.ones(cycles, dtype=int))
    level, steps_t, steps_v = 0.0, [0.0], [0.0]
    for n in range(cycles):
        middle = (8 + n + 0.75) * 976.6e-9
        steps_t += [middle, middle + 5e-9]
        steps_v += [level, level - 0.18 * PATTERN[n % 4] + coefficient * offset]
        level = steps_v[-1]
    y = np.interp(time, steps_t, steps_v)
    write_wrdata(folder / name, "time", time,
                 {"v(p1)": p1, "v(rst)": rst, "v(y1p)": 0.9 + y / 2, "v(y1n)": 0.9 - y / 2})


# ---- charge-balance offset ----------------------------------------------------

SC1 = (ROOT / "spice" / "kv_sc1.spice").read_text()
BALANCE_FILES = ("--file", "offset_chop0.txt", "--chopped", "offset_chop1.txt")


def write_balance(folder, offset, name, cycles=FIRST + COUNT + 1):
    """A run of mod_offset.sp: the model's ideal loop with the offset as its input."""
    bits, y1 = model_loop(offset, cycles)
    time, p1, rst, dout, y1_wave, x1_wave, vref = balance_waveforms(bits, y1,
                                                                    summing_node(cycles))
    path = folder / name
    write_wrdata(path, "time", time,
                 {"v(xdut.p1)": p1, "v(rst)": rst, "v(dout)": dout,
                  "v(xdut.y1p)": 0.9 + y1_wave / 2, "v(xdut.y1n)": 0.9 - y1_wave / 2,
                  "v(xdut.xint1.xp)": 0.7 - x1_wave / 2, "v(xdut.xint1.xn)": 0.7 + x1_wave / 2,
                  "v(vrefp)": 0.9 + vref / 2, "v(vrefn)": 0.9 - vref / 2})
    return path


def write_balance_run(folder, straight=0.8e-3, chopped=-30e-6, netlist=SC1):
    (folder / "cells.spice").write_text(netlist)
    write_balance(folder, straight, "offset_chop0.txt")
    write_balance(folder, chopped, "offset_chop1.txt")


@pytest.mark.parametrize("sign", [1, -1])
def test_balance_offsets(tmp_path, sign):
    write_balance_run(tmp_path, sign * 0.8e-3, sign * 30e-6)
    result, figures = post("balance", *BALANCE_FILES, folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["cint1_over_cs1"] == 5
    assert figures["offset_mv"] == pytest.approx(sign * 0.8, abs=1e-3)
    assert figures["offset_chopped_mv"] == pytest.approx(sign * 0.03, abs=1e-3)
    assert figures["vref_v"] == pytest.approx(0.9, abs=1e-6)
    _, y1 = model_loop(sign * 0.8e-3)
    assert figures["d_first_mv"] == pytest.approx(y1[FIRST] * 1e3, abs=1e-3)


def test_balance_reads_the_ratio_from_the_netlist(tmp_path):
    # ten Cint1 units a side: the same record reads a wrong offset
    extra = "".join(f"XCip{k} xn outp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47\n"
                    f"XCin{k} xp outn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47\n"
                    for k in range(6, 11))
    doubled = SC1.replace(".ends kv_sc1", extra + ".ends kv_sc1")
    write_balance_run(tmp_path, netlist=doubled)
    result, figures = post("balance", *BALANCE_FILES, folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["cint1_over_cs1"] == 10
    assert abs(figures["offset_mv"] - 0.8) > 0.1


@pytest.mark.parametrize("netlist", [
    "* no kv_sc1 here\n",
    SC1.replace("XCin5  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47", ""),
    SC1.replace("XCip5  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47",
                "XCip5  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=31 l=31.47"),
    SC1.replace("XCsp", "XCxp")])
def test_balance_rejects_a_netlist_without_the_units(tmp_path, netlist):
    write_balance_run(tmp_path, netlist=netlist)
    result, figures = post("balance", *BALANCE_FILES, folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "balance")


def test_balance_without_the_netlist_fails(tmp_path):
    write_balance_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    result, figures = post("balance", *BALANCE_FILES, folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "balance")
    assert "cells.spice: no such file" in result.stderr


@pytest.mark.parametrize("how", ["missing", "truncated", "short row", "nan", "headless"])
def test_balance_damaged_run_fails(tmp_path, how):
    write_balance_run(tmp_path)
    damage(tmp_path / "offset_chop1.txt", how)
    result, figures = post("balance", *BALANCE_FILES, folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "balance")


def test_balance_missing_column_fails(tmp_path):
    write_balance_run(tmp_path)
    path = tmp_path / "offset_chop0.txt"
    table = read_wrdata(path)
    columns = {name: values for name, values in table.columns.items()
               if name != "v(xdut.xint1.xn)"}
    write_wrdata(path, "time", table.scale, columns)
    result, figures = post("balance", *BALANCE_FILES, folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "balance")
    assert "no column 'xdut.xint1.xn'" in result.stderr


def test_balance_short_run_fails(tmp_path):
    write_balance_run(tmp_path)
    write_balance(tmp_path, 0.0, "offset_chop1.txt", cycles=FIRST + COUNT - 2)
    result, figures = post("balance", *BALANCE_FILES, folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "balance")
    assert "needed" in result.stderr


def test_balance_odd_chopped_window_fails(tmp_path):
    write_balance_run(tmp_path)
    result, figures = post("balance", *BALANCE_FILES, "--cycles", "15", folder=tmp_path,
                           vdd=VDD)
    assert_fails(result, figures, "balance")
    assert "even" in result.stderr
    result, figures = post("balance", "--file", "offset_chop0.txt", "--cycles", "15",
                           folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr


# ---- loop gain -----------------------------------------------------------

TIAN_COLUMNS = ("--fwd", "bp,bn", "--ret", "ap,an", "--vx", "vxp,vxn")


def write_driving_point(folder, pole2):
    frequency = np.logspace(4, 9, 101)
    z_open = 2e4 / (1 + 2j * np.pi * frequency * 2e4 * 1e-12)
    z_closed = z_open / (1 + two_pole(frequency, 2000, 5e3, pole2))
    paths = folder / f"open_{pole2:g}.txt", folder / f"closed_{pole2:g}.txt"
    for path, impedance in zip(paths, (z_open, z_closed)):
        write_wrdata(path, "frequency", frequency, {"v(zp)": impedance / 2, "v(zn)": -impedance / 2})
    return f"{paths[0]},{paths[1]}", two_pole_margin(2000, 5e3, pole2)[0]


@pytest.mark.parametrize("pole2", [2e6, 60e6])
def test_loop_worst_in_both_orders(tmp_path, pole2):
    # the driving-point case is the worse one at 2 MHz and the better one at 60 MHz
    files, expected = write_driving_point(tmp_path, pole2)
    worst_case = "p1" if expected < 29.82 else "p2"
    orders = ((("--case", "p2=tian_dm_v.txt,tian_dm_i.txt"), ("--zcase", f"p1={files}")),
              (("--zcase", f"p1={files}"), ("--case", "p2=tian_dm_v.txt,tian_dm_i.txt")))
    for order in orders:
        arguments = [word for option in order for word in option]
        result, figures = post("loop", *arguments, *TIAN_COLUMNS, "--worst", "pm_dm_deg",
                               "--dir", str(CASES))
        assert result.returncode == 0, result.stderr
        assert figures["pm_p2_deg"] == pytest.approx(29.82, abs=0.01)
        assert figures["pm_p1_deg"] == pytest.approx(expected, abs=0.5)
        assert figures["pm_dm_deg"] == figures[f"pm_{worst_case}_deg"]
        assert f"case {worst_case}" in result.stderr


def test_loop_common_mode(tmp_path):
    result, figures = post("loop", "--mode", "cm", "--case", "p2=tian_cm_v.txt,tian_cm_i.txt",
                           *TIAN_COLUMNS, "--worst", "pm_cm_deg", folder=CASES)
    assert result.returncode == 0, result.stderr
    assert figures["pm_p2_deg"] == pytest.approx(24.65, abs=0.01)
    assert figures["pm_cm_deg"] == figures["pm_p2_deg"]


def test_loop_missing_run_fails():
    result, figures = post("loop", "--case", "p2=tian_dm_v.txt,absent.txt", *TIAN_COLUMNS,
                           "--worst", "pm_dm_deg", folder=CASES)
    assert_fails(result, figures, "loop")


def test_loop_wrong_column_fails():
    result, figures = post("loop", "--case", "p2=tian_dm_v.txt,tian_dm_i.txt",
                           folder=CASES)
    assert_fails(result, figures, "loop")
    assert "no column" in result.stderr


def test_loop_malformed_case_fails():
    result, figures = post("loop", "--case", "p2=tian_dm_v.txt", *TIAN_COLUMNS, folder=CASES)
    assert_fails(result, figures, "loop")


def test_loop_truncated_run_fails(tmp_path):
    text = (CASES / "tian_dm_i.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[:-30])
    result, figures = post("loop", "--case", f"p2={CASES / 'tian_dm_v.txt'},{tmp_path / 'cut.txt'}",
                           *TIAN_COLUMNS, folder=tmp_path)
    assert_fails(result, figures, "loop")


# ---- DC gain -------------------------------------------------------------

def test_gain(tmp_path):
    frequency = np.logspace(0, 9, 46)
    transfer = 1000 / (1 + 1j * frequency / 1e4)
    write_wrdata(tmp_path / "ac.txt", "frequency", frequency,
                 {"v(outp)": transfer / 2, "v(outn)": -transfer / 2})
    result, figures = post("gain", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-4)


# ---- comparator ----------------------------------------------------------

PERIOD     = 976.6e-9
COMP_START = 3e-6
RAMP       = np.round(np.arange(-1.45, 1.5, 0.1), 2) * 1e-3


def comparator_levels():
    """Input of each cycle as in the comparator bench: six alternating
    +-1 mV cycles, then the ramp up and the ramp down."""
    return np.concatenate((np.tile([1e-3, -1e-3], 3), RAMP, RAMP[::-1]))


def write_comparator(folder, offset=0.2e-3, hysteresis=0.4e-3, delay=2e-9, skew=1e-9,
                     edge=0.5e-9, wrong_cycle=None, name="comp_tran.txt"):
    """A comparator that trips at offset +- hysteresis/2 (away from its last
    bit) and whose d and db edges start delay and delay + skew after the
    mid-point of p1."""
    levels = comparator_levels()
    knots = {"p1": ([0.0], [0.0]), "p2d": ([0.0], [0.0]), "vd": ([0.0], [levels[0]]),
             "d": ([0.0], [0.0]), "db": ([0.0], [VDD])}

    def add(line, start, duration, low, high):
        times, values = knots[line]
        times += [start, start + duration]
        values += [low, high]

    bit = 0
    for cycle, level in enumerate(levels):
        start = COMP_START + cycle * PERIOD
        if cycle:
            add("vd", start - PERIOD / 4, 1e-9, levels[cycle - 1], level)
        add("p1", start - 0.5e-9, 1e-9, 0.0, VDD)
        add("p1", start + PERIOD / 2 - 10e-9, 1e-9, VDD, 0.0)
        add("p2d", start + PERIOD / 2 - 0.5e-9, 1e-9, 0.0, VDD)
        add("p2d", start + PERIOD - 10e-9, 1e-9, VDD, 0.0)
        trip = offset + (hysteresis / 2 if bit == 0 else -hysteresis / 2)
        new = int(level > trip)
        if cycle == wrong_cycle:
            new = 1 - new
        if new != bit:
            add("d", start + delay, edge, VDD * bit, VDD * new)
            add("db", start + delay + skew, edge, VDD * (1 - bit), VDD * (1 - new))
        bit = new

    end = COMP_START + len(levels) * PERIOD
    time = np.unique(np.concatenate([knots[line][0] for line in knots] + [[end]]))
    columns = {f"v({line})": np.interp(time, *knots[line]) for line in knots}
    write_wrdata(folder / name, "time", time, columns)


COMP_CYCLES = ("--after-ns", "2900", "--decide", "2-5", "--up", "6-35", "--down", "36-65")


def test_comp_figures(tmp_path):
    write_comparator(tmp_path)
    result, figures = post("comp", *COMP_CYCLES, folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["comp_trip_up_mv"] == pytest.approx(0.4)
    assert figures["comp_trip_down_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["comp_offset_mv"] == pytest.approx(0.2)
    assert figures["comp_hyst_mv"] == pytest.approx(0.4)
    assert figures["comp_ramp_step_mv"] == pytest.approx(0.1)
    assert figures["comp_decision_ns"] == pytest.approx(3.45, abs=1e-3)
    assert figures["comp_window_ns"] == pytest.approx(PERIOD / 2 * 1e9, abs=1e-3)
    assert figures["comp_decision_margin_ns"] == pytest.approx(PERIOD / 2 * 1e9 - 3.45, abs=1e-3)


def test_comp_negative_offset_and_no_hysteresis(tmp_path):
    write_comparator(tmp_path, offset=-0.3e-3, hysteresis=0.0, delay=5e-9, skew=-2e-9)
    result, figures = post("comp", *COMP_CYCLES, folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["comp_offset_mv"] == pytest.approx(-0.3)
    assert figures["comp_hyst_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["comp_decision_ns"] == pytest.approx(5.45, abs=1e-3)


def test_comp_decisions_alone(tmp_path):
    write_comparator(tmp_path)
    result, figures = post("comp", "--after-ns", "2900", "--decide", "2-5", folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["comp_decision_ns"] == pytest.approx(3.45, abs=1e-3)
    assert "comp_hyst_mv" not in figures


def test_comp_one_ramp_fails(tmp_path):
    write_comparator(tmp_path)
    result, figures = post("comp", "--after-ns", "2900", "--decide", "2-5", "--up", "6-35",
                           folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "comp")


def test_comp_wrong_decision_fails(tmp_path):
    write_comparator(tmp_path, wrong_cycle=3)
    result, figures = post("comp", *COMP_CYCLES, folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "comp")


def test_comp_ramp_without_a_flip_fails(tmp_path):
    write_comparator(tmp_path)
    result, figures = post("comp", "--after-ns", "2900", "--decide", "2-5", "--up", "6-15",
                           "--down", "36-65", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "comp")
    assert "does not flip" in result.stderr


def test_comp_short_record_fails(tmp_path):
    write_comparator(tmp_path)
    result, figures = post("comp", "--after-ns", "2900", "--decide", "2-5", "--up", "6-35",
                           "--down", "36-70", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "comp")


@pytest.mark.parametrize("how", ["missing", "truncated", "garbled", "headless"])
def test_comp_damaged_output_fails(tmp_path, how):
    write_comparator(tmp_path)
    damage(tmp_path / "comp_tran.txt", how)
    result, figures = post("comp", *COMP_CYCLES, folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "comp")


def test_comp_bad_cycle_range_fails(tmp_path):
    write_comparator(tmp_path)
    result, figures = post("comp", "--decide", "two-five", "--up", "6-35", "--down", "36-65",
                           folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "comp")


# ---- clock generator -----------------------------------------------------

NMOS_CLOCK_LINES = ("p1", "p1d", "p2", "p2d", "selp", "seln")
PMOS_CLOCK_LINES = {"p1b": "p1", "p1db": "p1d", "p2b": "p2", "p2db": "p2d",
                    "selpb": "selp", "selnb": "seln"}


def write_clock(folder, gap12=6e-9, gap21=5e-9, lead1=3e-9, lead2=2e-9, edge=1e-9,
                cycles=6, load=30e-15, name="clk_tran.txt"):
    """Two-phase lines with straight edges of `edge`, placed so that the
    gaps and leads, measured between 10% levels, have the given values.
    The select lines follow p2d, selp in even cycles and seln in odd ones,
    and each line draws load x vdd through its probe on a rising edge."""
    span = 0.8 * edge
    knots = {line: ([0.0], [0.0]) for line in NMOS_CLOCK_LINES}

    def pulse(line, rise, fall):
        times, values = knots[line]
        times += [rise, rise + edge, fall, fall + edge]
        values += [0.0, VDD, VDD, 0.0]

    fall2_to_next = span + lead2 + span + gap21
    for cycle in range(cycles):
        rise1 = cycle * PERIOD
        fall1 = rise1 + 470e-9
        fall1d = fall1 + span + lead1
        rise2 = fall1d + span + gap12
        fall2 = rise1 + PERIOD - fall2_to_next
        fall2d = fall2 + span + lead2
        pulse("p1", rise1, fall1)
        pulse("p1d", rise1, fall1d)
        pulse("p2", rise2, fall2)
        pulse("p2d", rise2, fall2d)
        pulse("selp" if cycle % 2 == 0 else "seln", rise2, fall2d)

    end = cycles * PERIOD
    knot_times = np.concatenate([knots[line][0] for line in knots])
    dense = (knot_times[:, None] + np.arange(-3e-9, 3e-9, 0.02e-9)).ravel()
    time = np.unique(np.round(np.concatenate((knot_times, dense, np.linspace(0, end, 20001))), 13))
    time = time[(time >= 0) & (time <= end)]
    levels = {line: np.interp(time, *knots[line]) for line in NMOS_CLOCK_LINES}
    levels.update({line: VDD - levels[source] for line, source in PMOS_CLOCK_LINES.items()})

    columns = {f"v({line})": level for line, level in levels.items()}
    width = 0.3e-9
    for line, level in levels.items():
        current = np.zeros_like(time)
        for instant in measure.crossings(time, level, VDD / 2, "rise"):
            current += load * VDD * np.exp(-((time - instant) / width) ** 2 / 2) \
                / (width * np.sqrt(2 * np.pi))
        columns[f"i(vq{line})"] = current
    write_wrdata(folder / name, "time", time, columns)


CLOCK_CYCLES = ("--after-ns", "900", "--cycles", "4")


def test_clock_gaps_and_leads(tmp_path):
    write_clock(tmp_path)
    result, figures = post("clock", *CLOCK_CYCLES, folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["clk_gap12_ns"] == pytest.approx(6.0, abs=0.01)
    assert figures["clk_gap21_ns"] == pytest.approx(5.0, abs=0.01)
    assert figures["clk_lead1_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["clk_lead2_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["clk_edge_ns"] == pytest.approx(0.8, abs=0.01)
    assert not any(name.startswith("gate_") for name in figures)


def test_clock_figures_follow_their_own_edges(tmp_path):
    write_clock(tmp_path, gap12=3e-9, gap21=9e-9, lead1=1.5e-9, lead2=4e-9)
    result, figures = post("clock", *CLOCK_CYCLES, folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["clk_gap12_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["clk_gap21_ns"] == pytest.approx(9.0, abs=0.01)
    assert figures["clk_lead1_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["clk_lead2_ns"] == pytest.approx(4.0, abs=0.01)


def test_clock_overlap_reads_negative(tmp_path):
    write_clock(tmp_path, gap12=-2e-9, lead2=-1e-9)
    result, figures = post("clock", *CLOCK_CYCLES, folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    assert figures["clk_gap12_ns"] == pytest.approx(-2.0, abs=0.01)
    assert figures["clk_lead2_ns"] == pytest.approx(-1.0, abs=0.01)


def test_clock_gate_loads(tmp_path):
    write_clock(tmp_path, load=30e-15)
    result, figures = post("clock", *CLOCK_CYCLES, "--probe", "vq", folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    loads = {name: value for name, value in figures.items() if name.startswith("gate_")}
    assert len(loads) == 12
    for name, value in loads.items():
        assert value == pytest.approx(30.0, rel=0.02), name


def test_clock_missing_probe_fails(tmp_path):
    write_clock(tmp_path)
    result, figures = post("clock", *CLOCK_CYCLES, "--probe", "iq", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "clock")


def test_clock_too_few_cycles_fails(tmp_path):
    write_clock(tmp_path, cycles=3)
    result, figures = post("clock", *CLOCK_CYCLES, folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "clock")


@pytest.mark.parametrize("how", ["missing", "truncated", "headless"])
def test_clock_damaged_output_fails(tmp_path, how):
    write_clock(tmp_path)
    damage(tmp_path / "clk_tran.txt", how)
    result, figures = post("clock", *CLOCK_CYCLES, folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "clock")


# ---- Cs1's gated lines ----------------------------------------------------

BRANCH_T    = 1 / 1.024e6
BRANCH_EDGE = 1e-9


def write_branch_lines(folder, lead=3e-9, gap=6e-9, lag=0.4e-9, select_lead=3.5e-9,
                       select_gap=5.8e-9, select_lag=0.7e-9, leads=None, slip=None,
                       chopped=8, plain=5, name="modectl_tran.txt"):
    """Phase, chopper, gated p1d, Cs1 select and wide quad lines of kv_modectl's bench.

    Straight edges of BRANCH_EDGE are placed so that the gated lead and gap,
    the select lead and gap, and the lags behind p1d and p2d (mid-supply)
    have the given values. The chopped run alternates straight and crossed
    cycles with the bit 1, 1, 0, 0, and after a second reset the lines stay
    straight with the bit alternating. leads maps a cycle to its own gated
    lead. slip plants one error: "glitch" (the straight gate dips in p1 of
    cycle 2), "state" (cycle 2, straight, takes the crossed gate), "crossed"
    (the crossed gate also pulses in the first cycle with chop = 0), or
    "unswapped" (the select lines never swap), or "ungated" (the wide quad
    lines follow their chopper lines throughout, where they should follow
    them only while p1 or p2 is high).
    """
    edge = BRANCH_EDGE
    lines = ("p1", "p1d", "p2", "p2d", "selp", "seln", "ch1", "ch2", "rst",
             "p1d1", "p1d2", "selcp", "selcn")
    knots = {line: [(0.0, 0.0)] for line in lines}
    level = {line: 0.0 for line in lines}

    def move(line, at, value):
        if level[line] != value:
            knots[line] += [(at, level[line]), (at + edge, value)]
            level[line] = value

    def pulse(line, rise, fall):
        move(line, rise, VDD)
        move(line, fall, 0.0)

    t0 = 3e-6
    move("rst", 0.5e-6, VDD)
    move("ch1", 0.5e-6, VDD)
    release1 = t0 - 0.125 * BRANCH_T
    move("rst", release1, 0.0)
    starts = [t0 + k * BRANCH_T for k in range(chopped)]
    reassert = starts[-1] + 0.875 * BRANCH_T + BRANCH_T
    release2 = reassert + 3 * BRANCH_T
    starts += [release2 + 0.125 * BRANCH_T + k * BRANCH_T for k in range(plain)]
    end = starts[-1] + 1.5 * BRANCH_T

    for index, start in enumerate(starts):
        plain_run = index >= chopped
        crossed = not plain_run and index % 2 == 1
        bit = (index % 2 == 0) if plain_run else (index % 4 in (0, 1))
        own = bit if not crossed else not bit
        if slip == "unswapped":
            own = bit
        gate = "p1d2" if crossed else "p1d1"
        if slip == "state" and index == 2:
            gate = "p1d2"
        this_lead = (leads or {}).get(index, lead)

        fall1 = start + 470e-9
        gated_fall = fall1 + 0.9 * edge + this_lead - 0.1 * edge
        rise2 = gated_fall + 0.9 * edge + gap - 0.1 * edge
        select_fall = start + BRANCH_T + 0.1 * edge - 0.9 * edge - select_gap
        fall2 = select_fall - 0.8 * edge - select_lead

        pulse("p1", start, fall1)
        pulse("p1d", start, gated_fall - lag)
        if slip == "glitch" and index == 2:
            pulse(gate, start + lag, start + 200e-9)
            pulse(gate, start + 210e-9, gated_fall)
        else:
            pulse(gate, start + lag, gated_fall)
        if slip == "crossed" and index == chopped:
            pulse("p1d2", start + lag, gated_fall)
        pulse("p2", rise2, fall2)
        pulse("p2d", rise2, select_fall - select_lag)
        pulse("selp" if bit else "seln", rise2, select_fall - select_lag)
        pulse("selcp" if own else "selcn", rise2 + select_lag, select_fall)

        swap = (select_fall + edge + start + BRANCH_T) / 2
        next_crossed = not plain_run and index % 2 == 0 and index + 1 < chopped
        if index + 1 < len(starts):
            move("ch1", swap - 1.5 * edge, 0.0 if next_crossed else VDD)
            move("ch2", swap, VDD if next_crossed else 0.0)
        if index == chopped - 1:
            move("rst", reassert, VDD)
            move("rst", release2, 0.0)

    pulse("p1", starts[-1] + BRANCH_T, starts[-1] + BRANCH_T + 470e-9)
    pulse("p1d", starts[-1] + BRANCH_T, starts[-1] + BRANCH_T + 475e-9)

    knot_times = np.array([at for line in lines for at, _ in knots[line]])
    dense = (knot_times[:, None] + np.arange(-2e-9, 2e-9, 0.05e-9)).ravel()
    time = np.unique(np.round(np.concatenate((knot_times, dense, np.linspace(0, end, 40001))), 12))
    time = time[(time >= 0) & (time <= end)]
    columns = {}
    for line in lines:
        at, value = zip(*(knots[line] + [(end + 1e-6, level[line])]))
        columns[f"v({line})"] = np.interp(time, at, value)
    for state in ("1", "2"):
        columns[f"v(xch.cg{state})"] = np.minimum(columns[f"v(ch{state})"],
                                                  np.maximum(columns["v(p1)"], columns["v(p2)"]))
        if slip == "ungated":
            columns[f"v(xch.cg{state})"] = columns[f"v(ch{state})"]
    for line, source in (("p1b", "p1"), ("p1db", "p1d"), ("p2b", "p2"), ("p2db", "p2d"),
                         ("ch1b", "ch1"), ("ch2b", "ch2"), ("p1d1b", "p1d1"),
                         ("p1d2b", "p1d2"), ("selcpb", "selcp"), ("selcnb", "selcn"),
                         ("xch.cg1b", "xch.cg1"), ("xch.cg2b", "xch.cg2")):
        columns[f"v({line})"] = VDD - columns[f"v({source})"]
    write_wrdata(folder / name, "time", time, columns)


def gated_figures(tmp_path, **options):
    write_branch_lines(tmp_path, **options)
    result, figures = post("gated", folder=tmp_path, vdd=VDD)
    assert result.returncode == 0, result.stderr
    return figures


def test_gated_timing(tmp_path):
    figures = gated_figures(tmp_path)
    assert figures["gated_lead_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["gated_gap_ns"] == pytest.approx(6.0, abs=0.02)
    assert figures["gated_lag_ns"] == pytest.approx(0.4, abs=0.02)
    assert figures["select_lead_ns"] == pytest.approx(3.5, abs=0.02)
    assert figures["select_gap_ns"] == pytest.approx(5.8, abs=0.02)
    assert figures["select_lag_ns"] == pytest.approx(0.7, abs=0.02)
    assert figures["gated_errors"] == 0
    assert figures["select_errors"] == 0
    assert figures["gated_crossed_on"] == 0
    assert figures["gated_cycles"] == 13
    assert figures["wide_lead_ns"] == pytest.approx(5.8, abs=0.02)
    assert figures["wide_lag_ns"] == pytest.approx(2.0, abs=0.02)


def test_gated_figures_follow_their_own_edges(tmp_path):
    figures = gated_figures(tmp_path, lead=1.6e-9, gap=9e-9, select_lead=5e-9, select_gap=2e-9)
    assert figures["gated_lead_ns"] == pytest.approx(1.6, abs=0.02)
    assert figures["gated_gap_ns"] == pytest.approx(9.0, abs=0.02)
    assert figures["select_lead_ns"] == pytest.approx(5.0, abs=0.02)
    assert figures["select_gap_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["wide_lead_ns"] == pytest.approx(5.4, abs=0.02)
    assert figures["wide_lag_ns"] == pytest.approx(0.1, abs=0.02)


@pytest.mark.parametrize("leads", [{1: 2.2e-9, 4: 2.7e-9}, {1: 2.7e-9, 4: 2.2e-9}])
def test_gated_lead_is_the_least(tmp_path, leads):
    figures = gated_figures(tmp_path, leads=leads)
    assert figures["gated_lead_ns"] == pytest.approx(2.2, abs=0.02)


def test_gated_lag_past_the_allowance_counts(tmp_path):
    figures = gated_figures(tmp_path, lag=2.5e-9)
    assert figures["gated_errors"] == 13
    assert figures["gated_lag_ns"] == pytest.approx(2.5, abs=0.02)
    assert figures["select_errors"] == 0


@pytest.mark.parametrize("slip, gated, select, crossed", [
    ("glitch", 1, 0, 0), ("state", 1, 0, 0), ("crossed", 1, 0, 1), ("unswapped", 0, 4, 0)])
def test_gated_slips_count(tmp_path, slip, gated, select, crossed):
    figures = gated_figures(tmp_path, slip=slip)
    assert figures["gated_errors"] == gated
    assert figures["select_errors"] == select
    assert figures["gated_crossed_on"] == crossed


def test_gated_wide_gates_across_the_swap_read_negative(tmp_path):
    figures = gated_figures(tmp_path, slip="ungated")
    assert figures["wide_lead_ns"] < -0.5
    assert figures["wide_lag_ns"] < -0.5


def test_gated_too_few_cycles_after_the_second_reset_fail(tmp_path):
    write_branch_lines(tmp_path, plain=2)
    result, figures = post("gated", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "gated")


def test_gated_short_chopped_run_fails(tmp_path):
    write_branch_lines(tmp_path, chopped=3)
    result, figures = post("gated", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "gated")
    assert "covers" in result.stderr


@pytest.mark.parametrize("how", ["missing", "truncated", "headless"])
def test_gated_damaged_output_fails(tmp_path, how):
    write_branch_lines(tmp_path)
    damage(tmp_path / "modectl_tran.txt", how)
    result, figures = post("gated", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "gated")


def test_gated_missing_line_fails(tmp_path):
    write_branch_lines(tmp_path)
    path = tmp_path / "modectl_tran.txt"
    table = read_wrdata(path)
    columns = {name: values for name, values in table.columns.items() if name != "v(selcnb)"}
    write_wrdata(path, "time", table.scale, columns)
    result, figures = post("gated", folder=tmp_path, vdd=VDD)
    assert_fails(result, figures, "gated")
