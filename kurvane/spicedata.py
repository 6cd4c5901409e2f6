# ------------------------------------------------------------------------
# spicedata.py  reader for ngspice wrdata tables
# ------------------------------------------------------------------------
import math
import os

import numpy as np


class SpiceDataError(ValueError):
    pass


class WaveformTable:
    """Columns of one wrdata file, keyed by the vector names of its header.

    A complex vector (an AC result) is held as one complex array. Names are
    looked up case-insensitively, and a bare node or source name also finds
    v(name), i(name) or name#branch.
    """

    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    def __len__(self):
        return len(self.scale)

    def resolve(self, name):
        key = name.strip().lower()
        for candidate in (key, f"v({key})", f"i({key})", f"{key}#branch"):
            if candidate in self.columns:
                return candidate
        listed = ", ".join(self.columns) or "none"
        raise SpiceDataError(f"{self.path}: no column {name!r} (columns: {listed})")

    def __getitem__(self, name):
        return self.columns[self.resolve(name)]

    def difference(self, plus, minus):
        return self[plus] - self[minus]


# ---- parsing -------------------------------------------------------------

def _parse_number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise SpiceDataError(f"{path}:{line_number}: non-numeric field {token!r}") from None
    if not math.isfinite(value):
        raise SpiceDataError(f"{path}:{line_number}: field {token!r} is not finite")
    return value


def _group_columns(names, complex_pairs, path):
    """Return (name, first index, width) per vector, width 2 for a complex pair."""
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        if complex_pairs and index + 1 < len(names) and names[index + 1] == name:
            groups.append((name, index, 2))
            index += 2
        else:
            groups.append((name, index, 1))
            index += 1
    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise SpiceDataError(f"{path}: column {name!r} appears twice in the header")
        seen.add(name)
    return groups


def read_wrdata(path, require=(), min_points=2):
    """Read a table written by ngspice wrdata with wr_singlescale and wr_vecnames.

    Every malformed input raises SpiceDataError: a missing or empty file, a
    header without vector names, a row with too few or too many fields or no
    final newline, a non-numeric or non-finite field, a scale that does not
    strictly increase, fewer than min_points rows, and any name in require
    that the header lacks.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise SpiceDataError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise SpiceDataError(f"{path}: not a text table") from None
    except OSError as error:
        raise SpiceDataError(f"{path}: {error.strerror}") from None

    if not text.strip():
        raise SpiceDataError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one marks a cut file
    if not text.endswith("\n"):
        raise SpiceDataError(f"{path}: last row has no newline (truncated file)")

    lines = [line for line in text.splitlines() if line.strip()]
    names = [token.lower() for token in lines[0].split()]
    if any(_is_number(token) for token in names):
        raise SpiceDataError(f"{path}: no header of vector names (set wr_vecnames)")
    if len(names) < 2:
        raise SpiceDataError(f"{path}: header names no vector besides the scale")

    width = len(names)
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != width:
            raise SpiceDataError(
                f"{path}:{line_number}: {len(tokens)} fields where the header has {width}")
        rows.append([_parse_number(token, path, line_number) for token in tokens])

    if len(rows) < min_points:
        raise SpiceDataError(f"{path}: {len(rows)} data rows, at least {min_points} needed")

    data = np.array(rows, dtype=float)
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise SpiceDataError(f"{path}:{row}: scale {names[0]} does not increase")

    # AC vectors are written as real and imaginary columns under one name
    complex_pairs = names[0] == "frequency"
    columns = {}
    for name, first, span in _group_columns(names[1:], complex_pairs, path):
        start = first + 1
        if span == 2:
            columns[name] = data[:, start] + 1j * data[:, start + 1]
        else:
            columns[name] = data[:, start].copy()

    table = WaveformTable(path, names[0], scale, columns)
    for name in require:
        table.resolve(name)
    return table


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ---- writing -------------------------------------------------------------

def write_wrdata(path, scale_name, scale, columns):
    """Write a table in the layout that wrdata gives with numdgt=7.

    columns maps vector names to arrays; a complex array is written as real
    and imaginary columns under one name, as ngspice does for AC results.
    """
    header = [scale_name]
    fields = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            fields += [values.real, values.imag]
        else:
            header.append(name)
            fields.append(values.astype(float))
    with open(path, "w", encoding="ascii") as stream:
        stream.write("".join(f" {name:<14s}" for name in header) + "\n")
        for row in np.column_stack(fields):
            stream.write("".join(f"{value: .7e} " for value in row) + "\n")
