# ------------------------------------------------------------------------
# flow_figures.py  route and slack figures of the routed decimator
# ------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NAME = re.compile(r"[a-z][a-z0-9_]*")


class FigureError(ValueError):
    pass


def read_log(path):
    """First value of each 'name value ...' line that dec_slack.tcl prints."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and NAME.fullmatch(words[0]):
            found.setdefault(words[0], words[1:])
    return found


def number(log, name, kind=float):
    try:
        value = kind(log[name][0])
    except KeyError:
        raise FigureError(f"no {name}") from None
    except ValueError:
        raise FigureError(f"{name} reads {log[name][0]!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} reads {value}")
    return value


def figures(run_dir):
    logs = {corner: read_log(Path(run_dir) / f"slack_{corner}.log") for corner in CORNERS}
    routed = logs["slow"]
    result = {
        "route_violations": number(routed, "drc_markers", int) + number(routed, "antenna_nets", int),
    }
    for corner in CORNERS:
        log = logs[corner]
        result[f"slack_{corner}_ns"] = min(number(log, "setup_slack_ns"), number(log, "hold_slack_ns"))
    block = {
        "cells": number(routed, "logic_cells", int),
        "cell_area_um2": number(routed, "cell_area_um2"),
    }
    return result, block


def main():
    parser = argparse.ArgumentParser(prog="kurvane.flow_figures")
    parser.add_argument("run_dir", type=Path)
    arguments = parser.parse_args()
    try:
        result, block = figures(arguments.run_dir)
    except FigureError as error:
        print(f"kurvane.flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"kv_sinc3: {block['cells']} cells, {block['cell_area_um2']:.0f} um2 of cells")
    print(f"route_violations = {result['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
