# ------------------------------------------------------------------------
# crossings.py  figures of the corner-crossing runs in one table
# ------------------------------------------------------------------------
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

SUMMARY = re.compile(r"^(?P<bench>[\w.-]+) (?P<corner>[\w.-]+): (?P<rest>.*)$")
FIGURE  = re.compile(r"^(?P<name>[\w.]+)=(?P<value>\S+)$")
ROW     = re.compile(r"^row (?P<name>[\w.-]+), (?P<verdict>[^:]*):")


class CrossingError(ValueError):
    pass


# ---- configuration ---------------------------------------------------------

def load_config(path, root):
    """The configuration and every file it includes, as a list of tables."""
    path = Path(path)
    try:
        with open(root / path if not path.is_absolute() else path, "rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise CrossingError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None
    tables = [table]
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += load_config(name, root)
    return tables


def corner_names(tables):
    return [corner["name"] for table in tables for corner in table.get("corner", [])]


def crossing_corners(args):
    """The configuration's tables, and its corners less those of the base."""
    root = Path(args.root)
    tables = load_config(args.config, root)
    own = set(corner_names(load_config(args.base, root))) if args.base else set()
    corners = [name for name in corner_names(tables) if name not in own]
    if not corners:
        raise CrossingError(f"{args.config}: no corner beyond those of {args.base}")
    return tables, corners


def bars(tables):
    """Bars of the binding rows by figure, as text ("<= 5 mV")."""
    found = {}
    for table in tables:
        for row in table.get("spec", []):
            if row.get("stretch") or "figure" not in row:
                continue
            unit = f" {row['unit']}" if row.get("unit") else ""
            parts = []
            if "min" in row:
                parts.append(f">= {row['min']:g}{unit}")
            if "max" in row:
                parts.append(f"<= {row['max']:g}{unit}")
            text = " and ".join(parts)
            if row.get("samples"):
                text += f" ({row.get('statistic', 'every sample')})"
            found.setdefault(row["figure"], [])
            if text not in found[row["figure"]]:
                found[row["figure"]].append(text)
    return {figure: "; ".join(texts) for figure, texts in found.items()}


# ---- run logs --------------------------------------------------------------

class Run:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.figures = {}
        self.missed = set()
        self.judged = set()
        self.problem = None


def read_run(log_path, bench, corner):
    """Figures that `signoff sim` printed for one bench at one corner.

    A missing log, a non-zero exit code with no figures, or a log without
    the summary line of that bench and corner leaves a problem on the run.
    """
    run = Run(bench, corner)
    log_path = Path(log_path)
    if not log_path.is_file():
        run.problem = "no log"
        return run
    code_path = log_path.with_suffix(".rc")
    code = code_path.read_text().strip() if code_path.is_file() else "missing"

    for line in log_path.read_text(errors="replace").splitlines():
        match = SUMMARY.match(line.strip())
        if match and match["bench"] == bench and match["corner"] == corner:
            pairs = [FIGURE.match(part.strip()) for part in match["rest"].split(", ")]
            if pairs and all(pairs):
                run.figures.update((pair["name"], pair["value"]) for pair in pairs)
            else:
                run.problem = match["rest"].strip()
            continue
        match = ROW.match(line.strip())
        if match:
            run.judged.add(match["name"])
            if not match["verdict"].startswith("met"):
                run.missed.add(match["name"])

    if not run.figures and run.problem is None:
        run.problem = f"no figures (exit code {code})"
    elif run.figures and code != "0" and run.problem is None and not run.missed:
        run.problem = f"exit code {code}"
    return run


def numeric(text):
    """A printed figure as a number; a range reads as its end of largest
    magnitude."""
    values = []
    for part in text.split(".."):
        try:
            values.append(float(part))
        except ValueError:
            return None
    return max(values, key=abs) if values else None


# ---- table -----------------------------------------------------------------

def binding_rows(tables):
    """Binding rows by figure, each as (name, min, max)."""
    rows = {}
    for table in tables:
        for row in table.get("spec", []):
            if not row.get("stretch") and "figure" in row:
                rows.setdefault(row["figure"], []).append(
                    (row["name"], row.get("min"), row.get("max")))
    return rows


def mark(run, value, rows):
    """A note for a value whose row failed there, or whose row is held at
    other corners only and would fail here."""
    if any(name in run.missed for name, _, _ in rows):
        return " (miss)"
    try:
        values = [float(part) for part in value.split("..")]
    except ValueError:
        return ""
    for name, low, high in rows:
        if name in run.judged:
            continue
        if (low is not None and min(values) < low) or (high is not None and max(values) > high):
            return " (past bar)"
    return ""


def table_text(runs, corners, bar_text, rows_by_figure, title):
    keys = []
    for run in runs:
        for name in run.figures:
            key = f"{run.bench}.{name}"
            if key not in keys:
                keys.append(key)
    by_place = {(run.bench, run.corner): run for run in runs}

    lines = [f"# {title}", "",
             "Each cell is the figure that `signoff sim` printed for the bench at that corner. A value",
             "marked (miss) is one whose row signoff reported as not met there, and one marked (past",
             "bar) is beyond the bar of a row that is held at other corners only. A range is the least",
             "and greatest of the values that the bench printed under that name.", "",
             "| figure | bar | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for key in sorted(keys, key=lambda text: (text.split(".")[0], keys.index(text))):
        bench, name = key.split(".", 1)
        cells = []
        for corner in corners:
            run = by_place.get((bench, corner))
            if run is None or name not in run.figures:
                cells.append("")
                continue
            value = run.figures[name]
            cells.append(value + mark(run, value, rows_by_figure.get(key, [])))
        lines.append(f"| {key} | {bar_text.get(key, '')} | " + " | ".join(cells) + " |")

    problems = [run for run in runs if run.problem]
    if problems:
        lines += ["", "Runs that gave no usable figures:", ""]
        lines += [f"- {run.bench} at {run.corner}: {run.problem}" for run in problems]
    return "\n".join(lines) + "\n"


def collect(folder, benches, corners, single=()):
    """Runs of every bench at every corner, and of each single bench at
    whichever corners have a log (at least one)."""
    folder = Path(folder)
    runs = [read_run(folder / f"{bench}.{corner}.log", bench, corner)
            for bench in benches for corner in corners]
    for bench in single:
        found = [read_run(folder / f"{bench}.{corner}.log", bench, corner)
                 for corner in corners if (folder / f"{bench}.{corner}.log").exists()]
        if not found:
            missing = Run(bench, "any crossing")
            missing.problem = "not run"
            found = [missing]
        runs += found
    return runs


# ---- commands --------------------------------------------------------------

def command_table(args):
    tables, corners = crossing_corners(args)
    runs = collect(args.logs, args.benches, corners, args.single)
    if not any(run.figures for run in runs):
        raise CrossingError(f"{args.logs}: no run gave figures")
    text = table_text(runs, corners, bars(tables), binding_rows(tables), args.title)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    failed = [run for run in runs if run.problem]
    for run in failed:
        print(f"crossings: {run.bench} at {run.corner}: {run.problem}", file=sys.stderr)
    return 1 if failed else 0


def command_worst(args):
    """Corner at which one bench's figure is largest (or least). A corner
    whose run gave no such figure counts as the worst, since a step that
    never settles prints none."""
    _, corners = crossing_corners(args)
    best = None
    for corner in corners:
        run = read_run(Path(args.logs) / f"{args.bench}.{corner}.log", args.bench, corner)
        value = numeric(run.figures.get(args.figure, "")) if run.figures else None
        if value is None or not math.isfinite(value):
            print(f"crossings: {args.bench}.{args.figure} missing at {corner}"
                  + (f" ({run.problem})" if run.problem else ""), file=sys.stderr)
            print(corner)
            return 0
        if best is None or (value < best[0] if args.least else value > best[0]):
            best = (value, corner)
    print(best[1])
    return 0


def command_corners(args):
    _, corners = crossing_corners(args)
    print(" ".join(corners))
    return 0


def parser():
    top = argparse.ArgumentParser(description="Collect the corner-crossing runs.")
    top.add_argument("--root", default=".", help="project root")
    top.add_argument("--config", default="review/crossings.toml")
    top.add_argument("--base", default="signoff/kurvane.limits.toml",
                     help="file whose corners are left out of the table")
    top.add_argument("--logs", default="build/crossings", help="folder of BENCH.CORNER.log")
    commands = top.add_subparsers(dest="command", required=True)

    table = commands.add_parser("table", help="write the markdown table")
    table.add_argument("--benches", nargs="+", required=True, help="benches run at every crossing")
    table.add_argument("--single", nargs="*", default=[], help="benches run at one crossing")
    table.add_argument("--output", default="build/crossings.md")
    table.add_argument("--title", default="Block benches at the corner crossings")
    table.set_defaults(handler=command_table)

    worst = commands.add_parser("worst", help="print the corner where a figure is worst")
    worst.add_argument("bench")
    worst.add_argument("figure")
    worst.add_argument("--least", action="store_true", help="worst is the least value")
    worst.set_defaults(handler=command_worst)

    corners = commands.add_parser("corners", help="print the crossing corners")
    corners.set_defaults(handler=command_corners)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.handler(args)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
