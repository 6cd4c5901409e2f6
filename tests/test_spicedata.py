# ------------------------------------------------------------------------
# test_spicedata.py  wrdata reader on real and damaged tables
# ------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from kurvane.spicedata import SpiceDataError, read_wrdata, write_wrdata

CASES = Path(__file__).parent / "cases"


def write_text(folder, text, name="table.txt"):
    path = folder / name
    path.write_text(text)
    return path


GOOD = (" time           v(p1)          v(dout)       \n"
        " 0.0000000e+00  0.0000000e+00  1.8000000e+00 \n"
        " 1.0000000e-09  9.0000000e-01  1.8000000e+00 \n"
        " 2.0000000e-09  1.8000000e+00  0.0000000e+00 \n")


# ---- tables written by ngspice -------------------------------------------

def test_transient_layout():
    table = read_wrdata(CASES / "tran_layout.txt", require=("p1", "rst", "dout"))
    assert table.scale_name == "time"
    assert table.scale[0] == 0.0
    assert table.scale[-1] == pytest.approx(1.6e-6)
    assert table["v(rst)"][0] == pytest.approx(1.8)
    assert table["rst"][-1] == pytest.approx(0.0)
    assert not np.iscomplexobj(table["p1"])


def test_ac_layout_pairs_complex_columns():
    table = read_wrdata(CASES / "ac_layout.txt")
    assert list(table.columns) == ["v(outp)", "v(outn)", "mag(v(outp))"]
    outp = table["outp"]
    assert np.iscomplexobj(outp)
    assert not np.iscomplexobj(table["mag(v(outp))"])

    # RC poles of 1 kohm and 2 kohm with 1 nF
    s = 2j * np.pi * table.scale
    assert np.allclose(outp, 1 / (1 + s * 1e-6), rtol=1e-5, atol=1e-9)
    assert np.allclose(table["outn"], 1 / (1 + s * 2e-6), rtol=1e-5, atol=1e-9)
    assert np.allclose(table["mag(v(outp))"], np.abs(outp), rtol=1e-6)


def test_source_current_by_name():
    table = read_wrdata(CASES / "tian_dm_i.txt")
    assert table.resolve("vxp") == "i(vxp)"
    assert np.iscomplexobj(table["vxn"])


def test_round_trip_is_byte_exact(tmp_path):
    source = CASES / "ac_layout.txt"
    table = read_wrdata(source)
    copy = tmp_path / "copy.txt"
    write_wrdata(copy, table.scale_name, table.scale, table.columns)
    assert copy.read_bytes() == source.read_bytes()


def test_good_synthetic_table(tmp_path):
    table = read_wrdata(write_text(tmp_path, GOOD), require=("p1", "dout"))
    assert np.array_equal(table["p1"], [0.0, 0.9, 1.8])


# ---- damaged tables ------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(SpiceDataError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(SpiceDataError, match="empty"):
        read_wrdata(write_text(tmp_path, text))


def test_missing_header(tmp_path):
    headless = "".join(GOOD.splitlines(keepends=True)[1:])
    with pytest.raises(SpiceDataError, match="header"):
        read_wrdata(write_text(tmp_path, headless))


def test_missing_column(tmp_path):
    with pytest.raises(SpiceDataError, match="no column 'rst'"):
        read_wrdata(write_text(tmp_path, GOOD), require=("p1", "rst"))


def test_row_with_too_few_fields(tmp_path):
    short = GOOD + " 3.0000000e-09  1.8000000e+00 \n"
    with pytest.raises(SpiceDataError, match="2 fields where the header has 3"):
        read_wrdata(write_text(tmp_path, short))


def test_file_cut_mid_row(tmp_path):
    # the cut leaves a row that still parses, so only the missing newline shows it
    cut = GOOD + " 3.0000000e-09  1.8000000e+00  1.8"
    with pytest.raises(SpiceDataError, match="truncated"):
        read_wrdata(write_text(tmp_path, cut))


def test_non_numeric_field(tmp_path):
    garbled = GOOD.replace("9.0000000e-01", "9.00x0000e-01")
    with pytest.raises(SpiceDataError, match="non-numeric"):
        read_wrdata(write_text(tmp_path, garbled))


@pytest.mark.parametrize("token", ["nan", "-nan", "inf"])
def test_non_finite_field(tmp_path, token):
    garbled = GOOD.replace("9.0000000e-01", token)
    with pytest.raises(SpiceDataError, match="not finite"):
        read_wrdata(write_text(tmp_path, garbled))


@pytest.mark.parametrize("second_time", ["0.0000000e+00", "3.0000000e-09"])
def test_scale_not_increasing(tmp_path, second_time):
    garbled = GOOD.replace(" 1.0000000e-09", " " + second_time, 1)
    with pytest.raises(SpiceDataError, match="does not increase"):
        read_wrdata(write_text(tmp_path, garbled))


def test_too_few_points(tmp_path):
    one_row = "".join(GOOD.splitlines(keepends=True)[:2])
    with pytest.raises(SpiceDataError, match="1 data rows"):
        read_wrdata(write_text(tmp_path, one_row))


def test_repeated_name_in_transient(tmp_path):
    doubled = GOOD.replace("v(dout)", "v(p1)  ")
    with pytest.raises(SpiceDataError, match="appears twice"):
        read_wrdata(write_text(tmp_path, doubled))


def test_binary_file(tmp_path):
    path = tmp_path / "table.raw"
    path.write_bytes(b"\x00\xff\xfe binary\n")
    with pytest.raises(SpiceDataError):
        read_wrdata(path)
