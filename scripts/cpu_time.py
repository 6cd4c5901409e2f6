#!/usr/bin/env python3
# ------------------------------------------------------------------------
# cpu_time.py  CPU seconds of a sign-off run, by run folder
# ------------------------------------------------------------------------
"""Sample the CPU time of every process working in a checkout, and table it.

    cpu_time.py watch ROOT OUT.csv [--pid PID]   until PID ends (default: until interrupted)
    cpu_time.py table OUT.csv [--markdown]

watch reads /proc once a second. A process belongs to the run folder in its
SIGNOFF_DIR, else to its working folder, when that lies under ROOT. Its
last reading of user plus system time is kept, so a process that lives
less than a second is missed. table groups the run folders of
build/signoff/CONFIG/spec/BENCH/RUN by bench and prints runs, seconds a
run and their sum.
"""
import argparse
import csv
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def process_group(pid, root):
    """Folder under root that the process works for, or None."""
    try:
        environ = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        cwd = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    folder = cwd
    for entry in environ:
        if entry.startswith(b"SIGNOFF_DIR="):
            folder = entry.split(b"=", 1)[1].decode(errors="replace")
            break
    folder = os.path.realpath(folder)
    if folder != root and not folder.startswith(root + os.sep):
        return None
    return os.path.relpath(folder, root)


def cpu_seconds(pid):
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    fields = text[text.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICKS


def watch(root, out_path, until_pid=None):
    root = os.path.realpath(root)
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))
    start = time.monotonic()
    while not stop:
        for entry in os.listdir("/proc"):
            if not entry.isdigit() or int(entry) == os.getpid():
                continue
            pid = int(entry)
            if pid not in seen:
                group = process_group(pid, root)
                if group is None:
                    continue
                try:
                    name = Path(f"/proc/{pid}/comm").read_text().strip()
                except OSError:
                    continue
                seen[pid] = [group, name, 0.0]
            seconds = cpu_seconds(pid)
            if seconds is not None:
                seen[pid][2] = max(seen[pid][2], seconds)
        if until_pid is not None and not os.path.exists(f"/proc/{until_pid}"):
            break
        time.sleep(1.0)
    with open(out_path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["pid", "folder", "command", "cpu_s"])
        for pid, (group, name, seconds) in sorted(seen.items()):
            writer.writerow([pid, group, name, f"{seconds:.2f}"])
    print(f"{out_path}: {len(seen)} processes over {time.monotonic() - start:.0f} s")


def bench_of(folder):
    """(bench, run) of a run folder, or (folder, '') for anything else."""
    parts = Path(folder).parts
    if len(parts) >= 6 and parts[:2] == ("build", "signoff") and parts[3] == "spec":
        return f"{parts[2]}:{parts[4]}", parts[5]
    if len(parts) >= 3 and parts[:2] == ("build", "signoff"):
        return f"{parts[2]}:{'/'.join(parts[3:5])}", "/".join(parts[5:6])
    return folder, ""


def table(csv_path, markdown=False):
    runs = defaultdict(float)
    with open(csv_path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"{csv_path}: no processes")
    for row in rows:
        runs[bench_of(row["folder"])] += float(row["cpu_s"])
    benches = defaultdict(list)
    for (bench, run), seconds in runs.items():
        benches[bench].append(seconds)
    lines = []
    for bench, values in sorted(benches.items(), key=lambda item: -sum(item[1])):
        lines.append((bench, len(values), min(values), max(values), sum(values)))
    total = sum(line[4] for line in lines)
    if markdown:
        print("| bench | runs | CPU-s a run | CPU-s |")
        print("|---|---|---|---|")
        for bench, count, low, high, summed in lines:
            each = f"{low:.0f}" if round(low) == round(high) else f"{low:.0f} to {high:.0f}"
            print(f"| {bench} | {count} | {each} | {summed:.0f} |")
        print(f"| total | {sum(line[1] for line in lines)} | | {total:.0f} |")
    else:
        for bench, count, low, high, summed in lines:
            print(f"{bench:<40} {count:>4} {low:>9.1f} {high:>9.1f} {summed:>10.1f}")
        print(f"{'total':<40} {sum(line[1] for line in lines):>4} {'':>9} {'':>9} {total:>10.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    watcher = commands.add_parser("watch")
    watcher.add_argument("root")
    watcher.add_argument("out")
    watcher.add_argument("--pid", type=int)
    tabler = commands.add_parser("table")
    tabler.add_argument("csv")
    tabler.add_argument("--markdown", action="store_true")
    args = parser.parse_args(argv)
    if args.command == "watch":
        watch(args.root, args.out, args.pid)
    else:
        table(args.csv, args.markdown)
    return 0


if __name__ == "__main__":
    sys.exit(main())
