# ------------------------------------------------------------------------
# test_datasheet.py  datasheet table generator
# ------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def records(*pairs):
    return [{"where": where, "value": str(value)} for where, value in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_a_min_is_the_lowest(order):
    rows = records(("tt", 75.4), ("ss_hot", 64.0), ("ff_hot", 71.6))[::order]
    assert datasheet.worst_record({"min": 60}, rows)["where"] == "ss_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_a_max_is_the_highest(order):
    rows = records(("ss_cold", 139.7), ("ss_hot", 148.0))[::order]
    assert datasheet.worst_record({"max": 300}, rows)["where"] == "ss_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_both_bars_is_the_nearer_end(order):
    rows = records(("low", -1.44), ("high", 1.29))[::order]
    assert datasheet.worst_record({"min": -5, "max": 5}, rows)["where"] == "low"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_empty_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_printed_figure_takes_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_uw = 150.1\nnoise\npower_uw = 152.8\n")
    assert datasheet.printed_figure(log, "power_uw") == pytest.approx(152.8)
    assert datasheet.printed_figure(log, "power_xclk_uw") is None


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_uw = 15x.8\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed_figure(log, "power_uw")


def test_power_table_needs_every_block(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_xbias_uw = 47.3\npower_uw = 152.8\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_blocks(log)


def test_power_remainder_is_the_total_less_the_blocks(tmp_path):
    log = tmp_path / "run.log"
    values = dict(xbias=40, xclk=4, xint1=70, xint2=14, xcomp=1, xdac=1, xint3=0.25, xcomp2=0.25,
                  xdac2=0.5, xmo=1)
    log.write_text("".join(f"power_{key}_uw = {value}\n" for key, value in values.items())
                   + "power_uw = 152.0\n")
    rows = dict(datasheet.power_blocks(log))
    assert rows["remainder: iref, drawn from vdd by the testbench"] == "20"
    assert rows["total, supply and references"] == "152"
