# ------------------------------------------------------------------------
# test_modelbench.py  model bench on known and damaged block results
# ------------------------------------------------------------------------
import dataclasses
import math
import os
from pathlib import Path

import numpy as np
import pytest

from kurvane import model, modelbench
from kurvane.measure import MeasureError
from kurvane.modelbench import BenchError
from kurvane.spicedata import SpiceDataError, read_wrdata, write_wrdata

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
VDD   = 1.8


# ---- fixtures ------------------------------------------------------------------

@pytest.fixture
def setup(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice/kv_sc1.spice").read_text()
                       + (ROOT / "spice/kv_sc2.spice").read_text()
                       + (ROOT / "spice/kv_sc3.spice").read_text())
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return modelbench.Setup(folder=str(folder), header=str(header), netlist=str(netlist),
                            temperature=27.0, vdd=VDD)


def step_table(path, tau1=10e-9, tau2=15e-9, t0=100e-9, t1=580e-9):
    """p2 from t0 to t1 with first-order steps of 0.27 V and 0.18 V."""
    time = np.arange(0, 700e-9, 1e-9)
    rising = np.clip((time - t0 + 1e-9) / 1e-9, 0, 1) * VDD
    falling = np.clip((t1 + 1e-9 - time) / 1e-9, 0, 1) * VDD
    p2 = np.where(time < t0, 0.0, falling)
    after = np.clip(time - t0, 0, None)
    y1 = 0.27 * (1 - np.exp(-after / tau1))
    y2 = 0.18 * (1 - np.exp(-after / tau2))
    write_wrdata(path, "time", time, {"v(y1p)": 0.9 + y1 / 2, "v(y1n)": 0.9 - y1 / 2,
                                      "v(y2p)": 0.9 + y2 / 2, "v(y2n)": 0.9 - y2 / 2,
                                      "v(p2d)": rising, "v(p2)": p2})


def noise_table(path, white=14.5e-9, flicker_1hz=5.5e-12, exponent=0.84):
    frequency = np.logspace(math.log10(20), math.log10(4000), 47)
    density = np.sqrt(white ** 2 + flicker_1hz / frequency ** exponent)
    write_wrdata(path, "frequency", frequency, {"inoise_spectrum": density})


def fake_runs(monkeypatch, files=None, logs=None):
    """run_deck stand-in: writes each run's files and returns its log."""
    files = files or {}
    logs = logs or {}
    held_log = (CASES / "model_held.log").read_text()

    def run_deck(setup, name, deck, params=None):
        folder = Path(setup.folder) / name
        folder.mkdir(exist_ok=True)
        for file_name, writer in files.get(name, {}).items():
            writer(folder / file_name)
        if name == "caps":
            # 2 fF/um^2 with no edge bias
            return "".join(f"size{index}_f = {2e-15 * params[f'size{index}_w'] * params[f'size{index}_l']}\n"
                           for index in range(1, 5))
        return logs.get(name, held_log if name.startswith("int") else "")

    monkeypatch.setattr(modelbench, "run_deck", run_deck)


def good_files():
    return {"int1": {"noise.txt": noise_table}, "int2": {"noise.txt": noise_table},
            "int3": {"noise.txt": noise_table}, "step": {"step.txt": step_table}}


def truncate(writer):
    def write(path):
        writer(path)
        text = Path(path).read_text()
        Path(path).write_text(text[:len(text) // 2].rstrip("\n"))
    return write


# ---- block results with known answers ------------------------------------------------

def test_loop_capacitors_from_the_netlist(setup, monkeypatch):
    fake_runs(monkeypatch)
    caps = modelbench.loop_capacitors(setup)
    unit1, unit2 = 2e-15 * 31.47 ** 2, 2e-15 * 6.92 ** 2
    assert caps["cs1"] == pytest.approx(unit1)
    assert caps["cint1"] == pytest.approx(5 * unit1)
    assert caps["cs2"] == pytest.approx(5 * unit2)
    assert caps["cr2"] == pytest.approx(2 * unit2)
    assert caps["cint2"] == pytest.approx(10 * unit2)


def test_held_integrator_reads_gain_offset_and_noise(setup, monkeypatch):
    fake_runs(monkeypatch, good_files())
    block = modelbench.held_integrator(setup, "int1", "benches/model_int1.sp")
    assert block["gains"][4] == pytest.approx(5918.05)
    assert block["outputs"][0] == pytest.approx(-0.807821)
    assert abs(block["offset"]) < 1e-9
    assert block["white_density"] == pytest.approx(14.4938e-9)
    assert block["flicker_1hz"] == pytest.approx(5.5e-12, rel=0.05)
    assert block["flicker_exponent"] == pytest.approx(0.84, abs=0.02)


def test_step_time_constants(setup, monkeypatch):
    fake_runs(monkeypatch, good_files())
    steps = modelbench.step_response(setup)
    assert steps[1]["tau"] == pytest.approx(10e-9, rel=0.02)
    assert steps[2]["tau"] == pytest.approx(15e-9, rel=0.02)
    assert steps[1]["step"] == pytest.approx(0.27, rel=1e-3)
    assert steps[1]["residual"] < 1e-9


def test_slow_step_leaves_a_residual(setup, monkeypatch):
    fake_runs(monkeypatch, {"step": {"step.txt": lambda path: step_table(path, tau1=60e-9)}})
    steps = modelbench.step_response(setup)
    # the drift over the last sixth of the 475 ns before the guard
    drift = math.exp(-475e-9 * 5 / 6 / 60e-9) - math.exp(-475e-9 / 60e-9)
    assert steps[1]["residual"] == pytest.approx(drift, rel=0.05)


def test_band_power_of_flicker_and_white():
    value = modelbench.band_power(1e-12, 1.0, 1e-8)
    assert value == pytest.approx(1e-16 * 3980 + 1e-12 * math.log(200))


# ---- missing and damaged results fail ---------------------------------------------------

def test_missing_noise_spectrum_fails(setup, monkeypatch):
    fake_runs(monkeypatch)
    with pytest.raises(SpiceDataError, match="no such file"):
        modelbench.held_integrator(setup, "int1", "benches/model_int1.sp")


def test_truncated_step_record_fails(setup, monkeypatch):
    fake_runs(monkeypatch, {"step": {"step.txt": truncate(step_table)}})
    with pytest.raises(SpiceDataError, match="truncated"):
        modelbench.step_response(setup)


def test_walk_without_points_fails(setup, monkeypatch):
    log = "\n".join(line for line in (CASES / "model_held.log").read_text().splitlines()
                    if not line.startswith("walk"))
    fake_runs(monkeypatch, good_files(), logs={"int1": log})
    with pytest.raises(BenchError, match="walk points"):
        modelbench.held_integrator(setup, "int1", "benches/model_int1.sp")


def test_missing_figure_fails(setup, monkeypatch):
    log = (CASES / "model_held.log").read_text().replace("white_density_v = 1.44938E-08", "")
    fake_runs(monkeypatch, good_files(), logs={"int1": log})
    with pytest.raises(BenchError, match="white_density_v"):
        modelbench.held_integrator(setup, "int1", "benches/model_int1.sp")


def test_missing_comparator_record_fails(setup, monkeypatch):
    fake_runs(monkeypatch, good_files())
    with pytest.raises(SpiceDataError, match="no such file"):
        modelbench.comparator_trips(setup)


def test_bench_exits_non_zero_on_a_truncated_record(setup, monkeypatch, capsys):
    from test_post import write_drift
    files = good_files()
    files["step"] = {"step.txt": truncate(step_table)}
    files["offset"] = {"offset_chopped.txt": lambda path: write_drift(path.parent, 1e-5, path.name)}
    fake_runs(monkeypatch, files)
    monkeypatch.setattr(modelbench, "comparator_trips", lambda setup: TRIPS)
    monkeypatch.setenv("SIGNOFF_HEADER", setup.header)
    monkeypatch.setenv("SIGNOFF_NETLIST", setup.netlist)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert modelbench.main(["model", "--dir", setup.folder]) == 1
    output = capsys.readouterr()
    assert "sndr_db" not in output.out
    assert "truncated" in output.err


def test_bench_outside_signoff_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main(["model", "--dir", str(tmp_path)]) == 1


# ---- ngspice failures ----------------------------------------------------------------

def fake_ngspice(folder, monkeypatch, text, code):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("text, code", [
    ("Error: unknown subckt: xota kv_ota1", 0),
    ("doAnalyses: TRAN:  Timestep too small", 0),
    ("run simulation(s) aborted", 0),
    ("all fine", 1),
])
def test_failed_ngspice_run_fails(setup, monkeypatch, tmp_path, text, code):
    fake_ngspice(tmp_path, monkeypatch, text, code)
    with pytest.raises(BenchError):
        modelbench.run_deck(setup, "step", "benches/model_step.sp")


def test_run_deck_swaps_leaf_includes_for_the_netlist(setup, monkeypatch, tmp_path):
    fake_ngspice(tmp_path, monkeypatch, "done", 0)
    modelbench.run_deck(setup, "step", "benches/model_step.sp")
    deck = (Path(setup.folder) / "step" / "run.sp").read_text().splitlines()
    assert deck[0].startswith("first and second integrator step")
    assert deck[1] == f".include {setup.header}"
    assert deck[2] == f".include {setup.netlist}"
    assert ".include spice/kv_int1.spice" in deck
    assert not any(line.startswith(".include spice/kv_ota1") for line in deck)


# ---- chopper residual -------------------------------------------------------------------

def test_chopped_offset_from_the_drift(setup, monkeypatch):
    from test_post import write_drift
    fake_runs(monkeypatch, files={"offset": {
        "offset_chopped.txt": lambda path: write_drift(path.parent, -30e-6, path.name)}})
    assert modelbench.chopped_offset(setup, 0.2) == pytest.approx(-30e-6, rel=1e-3)
    assert modelbench.chopped_offset(setup, 0.1) == pytest.approx(-60e-6, rel=1e-3)


def test_truncated_offset_record_fails(setup, monkeypatch):
    from test_post import write_drift
    fake_runs(monkeypatch, files={"offset": {
        "offset_chopped.txt": truncate(lambda path: write_drift(path.parent, 1e-4, path.name))}})
    with pytest.raises((SpiceDataError, MeasureError)):
        modelbench.chopped_offset(setup, 0.2)


# ---- fast steps --------------------------------------------------------------------------

def sampled_step(tau, spacing, size=0.2, t0=100e-9, t1=580e-9):
    time = np.concatenate((np.arange(0, t0, 1e-9), np.arange(t0, t1, spacing)))
    return time, size * (1 - np.exp(-np.clip(time - t0, 0, None) / tau))


def test_small_fast_step_fits_from_thirty_percent():
    # tau 3 ns on a 5 ns grid: two points between 3% and 0.03%, four from 30%
    time, signal = sampled_step(3e-9, 5e-9, size=0.02)
    figures = modelbench.settling_figures(time, signal, 100e-9, 580e-9)
    assert figures["tau"] == pytest.approx(3e-9, rel=0.05)


def test_large_fast_step_fails():
    time, signal = sampled_step(3e-9, 5e-9, size=0.2)
    with pytest.raises(MeasureError):
        modelbench.settling_figures(time, signal, 100e-9, 580e-9)


# ---- cascade -------------------------------------------------------------------------------

TRIPS = dict(offset=0.2e-3, hysteresis=4e-6)


def test_cascade_capacitors_from_the_netlist(setup, monkeypatch):
    fake_runs(monkeypatch)
    caps = modelbench.loop_capacitors(setup, cascade=True)
    unit3 = 2e-15 * 4.85 ** 2
    assert caps["cq3"] == pytest.approx(unit3)
    assert caps["cy3"] == pytest.approx(10 * unit3)
    assert caps["cr3"] == pytest.approx(8 * unit3)
    assert caps["cint3"] == pytest.approx(20 * unit3)
    assert "cy3" not in modelbench.loop_capacitors(setup)


def test_corner_model_with_the_cascade(setup, monkeypatch):
    fake_runs(monkeypatch, good_files())
    monkeypatch.setattr(modelbench, "comparator_trips", lambda setup: TRIPS)
    modulator, parameters = modelbench.corner_model(setup, chopped=False, cascade=True)
    loop = modulator.loop
    assert (loop.c2, loop.d3, loop.a3) == pytest.approx((0.5, 0.05, 0.4))
    assert modulator.int3.switched == pytest.approx(0.95)
    assert modulator.int3.parasitic == modelbench.PARASITIC3
    assert modulator.int3.settling == modulator.int2.settling
    assert modulator.comparator2 == modulator.comparator
    assert modulator.comparator2.offset == pytest.approx(0.2e-3)
    assert not modulator.ord3 and not modulator.chop
    unit3 = 2e-15 * 4.85 ** 2
    assert modulator.noise.ktc_y3 == pytest.approx(model.ktc_variance(10 * unit3, 27.0))
    assert modulator.noise.ktc_r3 == pytest.approx(model.ktc_variance(8 * unit3, 27.0))
    assert modulator.noise.flicker3_1hz == pytest.approx(5.5e-12, rel=0.05)
    for name in ("cy3_pf", "cint3_pf", "c2", "d3", "a3", "ota3_gain_centre_db",
                 "ota3_walk9_gain_db", "int3_offset_mv", "int3_op_error_mv", "ota3_white_nv",
                 "int3_tau_ns", "int3_residual", "comp2_offset_mv", "comp2_hyst_mv",
                 "ktc_y3_v2", "ktc_q3_v2", "ktc_r3_v2", "ota3_sampled_white_v2"):
        assert math.isfinite(parameters[name]), name

    # the base model reads the same without the cascade's runs
    base, base_parameters = modelbench.corner_model(setup, chopped=False)
    assert not any(name.startswith(("ota3", "int3", "cy3", "comp2")) for name in base_parameters)
    assert base.loop == model.Loop(**{name: getattr(loop, name) for name in ("a1", "b1", "c1", "a2")})
    assert {name: value for name, value in parameters.items() if name in base_parameters} \
        == base_parameters


def test_missing_int3_spectrum_fails(setup, monkeypatch):
    files = good_files()
    del files["int3"]
    fake_runs(monkeypatch, files)
    monkeypatch.setattr(modelbench, "comparator_trips", lambda setup: TRIPS)
    with pytest.raises(SpiceDataError, match="no such file"):
        modelbench.corner_model(setup, chopped=False, cascade=True)


def ideal_corner(setup, chopped=True, cascade=False, workers=modelbench.BLOCK_WORKERS):
    return model.Modulator(), {"a1": 0.2}


def figure_lines(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"stray output line {line!r}"
        values[name] = float(value)
    return values


def test_model_bench_prints_the_four_modes(setup, monkeypatch, capsys):
    monkeypatch.setattr(modelbench, "corner_model", ideal_corner)
    monkeypatch.setattr(modelbench, "CYCLES", 2 ** 15)
    monkeypatch.setattr(modelbench, "TONES", (1000.0, 3000.0))
    modelbench.bench_model(setup)
    values = figure_lines(capsys.readouterr().out)
    for prefix in ("", "chop_", "casc_", "chop_casc_"):
        for kind in ("", "words_"):
            tones = [values[f"sndr_{prefix}{kind}{tone}hz_db"] for tone in (1000, 3000)]
            assert values[f"sndr_{prefix}{kind}db"] == min(tones)
    assert values["sndr_casc_db"] > values["sndr_db"] + 10
    assert values["sndr_chop_casc_words_db"] > values["sndr_chop_words_db"] + 10
    assert "sndr_casc_1000hz_db" in values and "tone_1000hz_hz" in values


def write_cascade_run(path, vin=0.45, cycles=256, loop=model.IDEAL, held=False):
    """A chopped cascade's transient from the ideal model; held freezes y3
    at zero and q2 at +1, as a stage held in reset."""
    from test_measure import modulator_waveforms, state_waveform
    run = model.Modulator(loop=loop, ord3=True, chop=True).run(np.full(cycles + 1, vin))
    q1, q2, states = run.q1[:cycles], run.q2[:cycles], run.states.copy()
    if held:
        q2, states[:, 2] = np.ones(cycles, dtype=int), 0.0
    time_axis, p1, rst, dout = modulator_waveforms(q1)
    _, _, _, dout2 = modulator_waveforms(q2)
    columns = {"v(xdut.p1)": p1, "v(rst)": rst, "v(dout)": dout, "v(dout2)": dout2}
    for index in (1, 2, 3):
        # the model's first state is y3's start, which it keeps until cycle 0
        signal = state_waveform(time_axis, states[:, index - 1], kick=0.0)
        columns[f"v(xdut.y{index}p)"] = 0.9 + signal / 2
        columns[f"v(xdut.y{index}n)"] = 0.9 - signal / 2
    write_wrdata(path, "time", time_axis, columns)


def write_base_run(path, vin=0.45, cycles=256):
    from test_measure import modulator_waveforms, state_waveform
    bits, states = model.Modulator().run(np.full(cycles + 1, vin))
    time_axis, p1, rst, dout = modulator_waveforms(bits[:cycles])
    columns = {"v(xdut.p1)": p1, "v(rst)": rst, "v(dout)": dout}
    for index in (1, 2):
        signal = state_waveform(time_axis, states[:, index - 1], kick=0.0)
        columns[f"v(xdut.y{index}p)"] = 0.9 + signal / 2
        columns[f"v(xdut.y{index}n)"] = 0.9 - signal / 2
    write_wrdata(path, "time", time_axis, columns)


def test_mod_dc_from_an_ideal_loop(setup, monkeypatch, capsys):
    fake_runs(monkeypatch, files={"mod": {"mod_tran.txt": write_base_run}},
              logs={"mod": "power_uw = 152.8\n"})
    monkeypatch.setattr(modelbench, "corner_model", ideal_corner)
    modelbench.bench_mod_dc(setup)
    values = figure_lines(capsys.readouterr().out)
    assert values["diff_pct_fs"] == 0.0
    assert values["bits_differing"] == 0
    assert values["err_pct_fs"] < 0.1
    assert values["power_uw"] == 152.8
    assert values["a1"] == 0.2


def test_mod_dc_sees_a_different_loop(setup, monkeypatch, capsys):
    fake_runs(monkeypatch, files={"mod": {"mod_tran.txt": lambda path: write_base_run(path, 0.40)}},
              logs={"mod": "power_uw = 152.8\n"})
    monkeypatch.setattr(modelbench, "corner_model", ideal_corner)
    modelbench.bench_mod_dc(setup)
    values = figure_lines(capsys.readouterr().out)
    assert values["bits_differing"] > 0
    assert values["diff_pct_fs"] == pytest.approx(0.05 / 0.9 * 100, abs=0.2)
    assert values["err_pct_fs"] == pytest.approx(values["diff_pct_fs"], abs=0.2)


def test_mod_dc_without_power_fails(setup, monkeypatch):
    fake_runs(monkeypatch, files={"mod": {"mod_tran.txt": write_base_run}},
              logs={"mod": "power_uw = \n"})
    monkeypatch.setattr(modelbench, "corner_model", ideal_corner)
    with pytest.raises(BenchError, match="power_uw"):
        modelbench.bench_mod_dc(setup)


def test_mod3_dc_from_an_ideal_cascade(setup, monkeypatch, capsys):
    fake_runs(monkeypatch, files={"mod3": {"mod_tran.txt": write_cascade_run}},
              logs={"mod3": "power_uw = 190.5\n"})
    monkeypatch.setattr(modelbench, "corner_model", ideal_corner)
    modelbench.bench_mod3_dc(setup)
    values = figure_lines(capsys.readouterr().out)
    assert values["diff_pct_fs"] == 0.0
    assert values["bits_differing"] == values["bits2_differing"] == 0
    assert values["err_pct_fs"] < 0.01
    assert values["power_uw"] == 190.5
    assert values["start_y3_mv"] == 0.0
    assert (values["balance_b3"], values["balance_s"], values["balance_y2_ratio"]) \
        == pytest.approx((0.4, 1 / 8, 10))
    assert values["balance_r"] == pytest.approx(0, abs=1e-4)


def test_mod3_dc_sees_a_different_second_stage(setup, monkeypatch, capsys):
    # transistors whose Cq3 is twice the netlist's part in q2 only, and Y's
    # boxcars hide it where the charge balance does not
    double = dataclasses.replace(model.IDEAL, d3=2 * model.IDEAL.d3)
    fake_runs(monkeypatch,
              files={"mod3": {"mod_tran.txt": lambda path: write_cascade_run(path, loop=double)}},
              logs={"mod3": "power_uw = 190.5\n"})
    monkeypatch.setattr(modelbench, "corner_model", ideal_corner)
    modelbench.bench_mod3_dc(setup)
    values = figure_lines(capsys.readouterr().out)
    assert values["bits_differing"] == 0
    assert values["bits2_differing"] > 0
    assert values["diff_pct_fs"] < 0.5
    assert values["balance_r"] > 4


def test_mod3_dc_sees_a_held_second_stage(setup, monkeypatch, capsys):
    fake_runs(monkeypatch,
              files={"mod3": {"mod_tran.txt": lambda path: write_cascade_run(path, held=True)}},
              logs={"mod3": "power_uw = 190.5\n"})
    monkeypatch.setattr(modelbench, "corner_model", ideal_corner)
    modelbench.bench_mod3_dc(setup)
    values = figure_lines(capsys.readouterr().out)
    assert values["err_pct_fs"] < 0.5
    assert values["balance_r"] > 50


def test_mod3_dc_truncated_record_fails(setup, monkeypatch):
    fake_runs(monkeypatch, files={"mod3": {"mod_tran.txt": truncate(write_cascade_run)}},
              logs={"mod3": "power_uw = 190.5\n"})
    monkeypatch.setattr(modelbench, "corner_model", ideal_corner)
    with pytest.raises((SpiceDataError, MeasureError)):
        modelbench.bench_mod3_dc(setup)


def test_mod3_dc_short_record_fails(setup, monkeypatch):
    fake_runs(monkeypatch, files={"mod3": {"mod_tran.txt":
                                           lambda path: write_cascade_run(path, cycles=200)}},
              logs={"mod3": "power_uw = 190.5\n"})
    monkeypatch.setattr(modelbench, "corner_model", ideal_corner)
    with pytest.raises(MeasureError, match="needed"):
        modelbench.bench_mod3_dc(setup)


def test_mod3_dc_without_y3_fails(setup, monkeypatch):
    def without_y3(path):
        write_cascade_run(path)
        table = read_wrdata(path)
        write_wrdata(path, "time", table.scale, {name: values for name, values
                                                 in table.columns.items() if "y3" not in name})
    fake_runs(monkeypatch, files={"mod3": {"mod_tran.txt": without_y3}},
              logs={"mod3": "power_uw = 190.5\n"})
    monkeypatch.setattr(modelbench, "corner_model", ideal_corner)
    with pytest.raises(SpiceDataError, match="xdut.y3p"):
        modelbench.bench_mod3_dc(setup)


def test_cascade_coefficients_from_unit_counts():
    text = (ROOT / "spice/kv_sc3.spice").read_text()
    assert modelbench.cascade_coefficients(text) == pytest.approx(
        dict(b3=0.4, s=1 / 8, y2_ratio=10))
    fewer = "\n".join(line for line in text.splitlines() if not line.startswith("XCip20 "))
    assert modelbench.cascade_coefficients(fewer)["b3"] == pytest.approx(8 / 19)
    wider = text.replace("XCrp8   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=4.85",
                         "XCrp8   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=9.7")
    with pytest.raises(BenchError, match="one unit"):
        modelbench.cascade_coefficients(wider)
    with pytest.raises(BenchError, match="no subcircuit"):
        modelbench.cascade_coefficients(text.replace("kv_sc3", "kv_sc4"))


def test_overload_prints_the_four_modes(setup, monkeypatch, capsys):
    walks = {f"ota{index}_walk{point}_y_v": y for index in (1, 2, 3)
             for point, y in ((1, -0.8), (2, 0.0), (3, 0.8))}
    monkeypatch.setattr(modelbench, "corner_model",
                        lambda setup, chopped=True, cascade=False: (model.Modulator(), walks))
    monkeypatch.setattr(modelbench, "CYCLES", 2 ** 12)
    monkeypatch.setattr(modelbench, "OVERLOAD_LEVELS", np.round(np.arange(0.5, 1.001, 0.05), 2))
    modelbench.bench_overload(setup)
    output = capsys.readouterr()
    values = figure_lines(output.out)
    for prefix in ("", "chop_", "casc_", "chop_casc_"):
        assert values[f"{prefix}stable_input_fs"] >= values[f"{prefix}usable_input_fs"]
        assert values[f"{prefix}usable_swing_v"] == 0.8
    assert "chop_ideal_stable_input_fs" not in values
    assert values["casc_ideal_stable_input_fs"] <= values["ideal_stable_input_fs"]
    assert "largest stable DC input" in output.err
    assert output.err.splitlines()[-1].startswith("chop_casc ")


# ---- block decks side by side ---------------------------------------------------------------

def test_block_decks_run_side_by_side():
    import threading
    import time
    lock, running, peak = threading.Lock(), [0], [0]

    def job(value):
        def run():
            with lock:
                running[0] += 1
                peak[0] = max(peak[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1
            return value
        return run

    results = modelbench.side_by_side({f"deck{index}": job(index) for index in range(7)}, 3)
    assert results == {f"deck{index}": index for index in range(7)}
    assert peak[0] == 3


def test_a_failed_block_deck_fails_the_model(setup, monkeypatch):
    fake_runs(monkeypatch, good_files())
    monkeypatch.setattr(modelbench, "comparator_trips", lambda setup: TRIPS)

    def failed(setup, name, deck):
        raise BenchError(f"{name}: ngspice exited with 1")
    monkeypatch.setattr(modelbench, "held_integrator",
                        lambda setup, name, deck: failed(setup, name, deck) if name == "int2"
                        else {})
    with pytest.raises(BenchError, match="int2: ngspice exited"):
        modelbench.corner_model(setup, chopped=False, cascade=True)
