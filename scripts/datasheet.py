#!/usr/bin/env python3
# ------------------------------------------------------------------------
# datasheet.py  datasheet tables from the sign-off values
# ------------------------------------------------------------------------
"""Write the datasheet's tables from the values of a sign-off run.

    datasheet.py OUT.rst [--build build/signoff]

Reads signoff/kurvane.toml with its locked include, and the values.csv and
run folders that `signoff run` left under the build folder. A row that the
run did not measure is printed as such, never left out.
"""
import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

EXTRACTED_BANNER = "* kv_ota1, extracted by Magic"
NO_CORNER_BENCHES = {"dec_bench": "RTL in Icarus", "dec_reset": "RTL in Icarus",
                     "dec_flow": "routed layout (stock flow)"}


class DatasheetError(RuntimeError):
    pass


# ---- configuration ------------------------------------------------------

def load_config(path):
    path = ROOT / path
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    include = config.get("include")
    if include:
        with open(ROOT / include, "rb") as handle:
            locked = tomllib.load(handle)
        config["spec"] = locked.get("spec", []) + config.get("spec", [])
        config["corner"] = locked.get("corner", []) + config.get("corner", [])
    return config


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff first")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


# ---- source of a figure -------------------------------------------------

# figures of the modulator benches that compare the model with the transient
AGREEMENT_FIGURES = {"diff_pct_fs"}


def source_of(figure, run_root, corner):
    """Model, RTL, routed layout, schematic or extracted kv_ota1, from the run folder."""
    bench, name = figure.split(".", 1)
    if bench == "model":
        return "model, from schematic blocks and kv_ota1 extracted"
    if name in AGREEMENT_FIGURES:
        return "model against schematic, kv_ota1 extracted"
    if bench in NO_CORNER_BENCHES:
        return NO_CORNER_BENCHES[bench]
    cells = run_root / bench / corner / "cells.spice"
    if not cells.is_file():
        samples = sorted((run_root / bench).glob(f"{corner}*/cells.spice"))
        if not samples:
            return "schematic"
        cells = samples[0]
    with open(cells) as handle:
        if any(line.startswith(EXTRACTED_BANNER) for line in handle):
            return "schematic, kv_ota1 extracted"
    return "schematic"


# ---- formatting ---------------------------------------------------------

def number(value):
    value = float(value)
    if value == 0:
        return "0"
    if value.is_integer() and abs(value) < 1e6:
        return str(int(value))
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    if magnitude >= 0.01:
        return f"{value:.3g}"
    return f"{value:.2g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def worst_record(spec, records):
    """The record nearest its bar: the lowest against a min, the highest against a max."""
    def margin(record):
        value = float(record["value"])
        gaps = []
        if "min" in spec:
            gaps.append(value - spec["min"])
        if "max" in spec:
            gaps.append(spec["max"] - value)
        return min(gaps)
    return min(records, key=margin)


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


# ---- tables -------------------------------------------------------------

def spec_rows(config, values, run_root, locked_names):
    rows = []
    for spec in config["spec"]:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        unit = spec.get("unit", "")
        kind = "stretch" if spec.get("stretch") else ("specification" if name in locked_names else "project")
        records = values.get(name)
        if not records:
            rows.append((name, kind, f"{limit_text(spec)} {unit}".strip(), "not measured", "",
                         "", bench, ""))
            continue
        if bench in NO_CORNER_BENCHES:
            rows.append((name, kind, f"{limit_text(spec)} {unit}".strip(), "",
                         number(records[0]["value"]), "none", bench, NO_CORNER_BENCHES[bench]))
            continue
        typical = [r for r in records if r["where"].startswith("tt")]
        worst = worst_record(spec, records)
        where = worst["where"].split(",")[0]
        if spec.get("samples"):
            # a statistic over seeds is printed as its two ends, mean -+ 3 sigma
            ends = sorted(float(r["value"]) for r in records)
            typical_text = f"mean {number((ends[0] + ends[-1]) / 2)}"
            worst_text = f"{number(ends[0])} to {number(ends[-1])}"
            where = f"{where}, {spec['samples']} seeds"
        else:
            typical_text = number(typical[0]["value"]) if typical else "not run"
            worst_text = number(worst["value"])
        rows.append((name, kind, f"{limit_text(spec)} {unit}".strip(), typical_text, worst_text,
                     where, bench, source_of(spec["figure"], run_root, where.split(",")[0])))
    return rows


def printed_figure(path, name):
    """The last "name = number" that a run printed, or None."""
    if not path.is_file():
        return None
    value = None
    for line in path.read_text(errors="replace").splitlines():
        left, _, right = line.partition("=")
        if left.strip() == name and right.strip():
            try:
                value = float(right.split()[0])
            except ValueError:
                raise DatasheetError(f"{path}: unreadable {name}: {line!r}") from None
    return value


def offset_seeds(run_root):
    """Offset of every mismatch seed of mod_offset, in seed order."""
    seeds = []
    for folder in (run_root / "mod_offset").glob("tt_sample_*"):
        value = printed_figure(folder / "post.log", "offset_mv")
        if value is None:
            raise DatasheetError(f"{folder}: no offset_mv")
        seeds.append((int(folder.name.rsplit("_", 1)[1]), value))
    return sorted(seeds)


def power_blocks(path):
    """Mean power of each block from the mod_power run (make power_blocks)."""
    names = {"xbias": "kv_bias (with the vcm divider on the references)",
             "xclk": "kv_clkgen", "xint1": "kv_int1 (OTA1, switches, DAC charge)",
             "xint2": "kv_int2 (OTA2, switches, DAC charge)", "xcomp": "kv_comp",
             "xdac": "kv_dacdrv", "xint3": "kv_int3 (held in reset, its OTA's bias off)",
             "xcomp2": "second kv_comp (clock stopped)", "xdac2": "second kv_dacdrv",
             "xmo": "kv_modectl and the output buffers"}
    rows = []
    for key, label in names.items():
        value = printed_figure(path, f"power_{key}_uw")
        if value is None:
            raise DatasheetError(f"{path}: no power_{key}_uw")
        rows.append((label, value))
    total = printed_figure(path, "power_uw")
    if total is None:
        raise DatasheetError(f"{path}: no power_uw")
    # iref enters kv_bias through its own pin, from a testbench source hung on vdd
    blocks = sum(float(value) for _, value in rows)
    rows = [(label, number(value)) for label, value in rows]
    rows.append(("remainder: iref, drawn from vdd by the testbench", number(total - blocks)))
    rows.append(("total, supply and references", number(total)))
    return rows


def clone_of(folder):
    """Commit of the clone that holds the build folder, and the folder within it."""
    def git(*words):
        try:
            result = subprocess.run(["git", "-C", str(folder), *words],
                                    capture_output=True, text=True, check=True)
        except (OSError, subprocess.CalledProcessError):
            raise DatasheetError(f"{folder} is not inside a clone of the project") from None
        return result.stdout.strip()

    top = Path(git("rev-parse", "--show-toplevel")).resolve()
    return git("rev-parse", "--short", "HEAD"), folder.resolve().relative_to(top)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--power", default="build/signoff/power.sim.mod_power/spec/mod_power/tt/run.log")
    args = parser.parse_args(argv)

    build = ROOT / args.build
    commit, where_built = clone_of(build)
    config = load_config("signoff/kurvane.toml")
    with open(ROOT / "signoff/kurvane.limits.toml", "rb") as handle:
        locked_names = {spec["name"] for spec in tomllib.load(handle).get("spec", [])}
    values_path = build / "kurvane" / "spec" / "values.csv"
    values = read_values(values_path)
    run_root = build / "kurvane" / "spec"
    stamp = datetime.datetime.fromtimestamp(values_path.stat().st_mtime, datetime.timezone.utc)

    header = ("Row", "Kind", "Limit", "Typical (tt)", "Worst", "Corner", "Bench", "Source")
    rows = spec_rows(config, values, run_root, locked_names)

    ota_values = build / "kv_ota1" / "spec" / "values.csv"
    ota_rows = []
    if ota_values.is_file():
        for record in read_values(ota_values).get("ota1_dc_gain", []):
            ota_rows.append((record["where"], number(record["value"]), record["unit"]))

    out = ROOT / args.out
    lines = [
        ".. Generated by scripts/datasheet.py (make datasheet) from the values that",
        f".. signoff run left in {where_built} of a clone at commit {commit}; do not edit.",
        "",
        f"The values below come from `signoff run signoff/kurvane.toml`, written"
        f" {stamp:%Y-%m-%d %H:%M} UTC.",
        "",
        table(header, rows),
        "",
    ]
    if ota_rows:
        lines += [
            "The drawn first OTA alone, from `signoff run signoff/kv_ota1.toml` on its extracted netlist:",
            "",
            table(("Corner", "DC gain", "Unit"), ota_rows),
            "",
        ]
    seeds = offset_seeds(run_root)
    if seeds:
        offsets = [value for _, value in seeds]
        count = len(offsets)
        mean = sum(offsets) / count
        sigma = (sum((value - mean) ** 2 for value in offsets) / (count - 1)) ** 0.5
        lines += [
            f"The offset of each of the {count} mismatch seeds of mod_offset (tt, schematic with kv_ota1"
            f" extracted) is summarised below.",
            "",
            table(("Seeds", "Mean (mV)", "Sigma (mV)", "Lowest (mV)", "Highest (mV)",
                   "abs(mean) + 3 sigma (mV)"),
                  [(count, number(mean), number(sigma), number(min(offsets)), number(max(offsets)),
                    number(abs(mean) + 3 * sigma))]),
            "",
        ]

    power_log = ROOT / args.power
    if power_log.is_file():
        stamp = datetime.datetime.fromtimestamp(power_log.stat().st_mtime, datetime.timezone.utc)
        lines += [
            f"Mean power by block over cycles 40 to 240 at tt with the +half-scale input, from"
            f" `make power_blocks` (schematic with kv_ota1 extracted, run {stamp:%Y-%m-%d %H:%M} UTC):",
            "",
            table(("Block", "Power (uW)"), power_blocks(power_log)),
            "",
        ]
    else:
        lines += [f"Power by block: {args.power} is missing, so `make power_blocks` was not run.", ""]
    out.write_text("\n".join(lines))
    print(f"{out.relative_to(ROOT)}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)
