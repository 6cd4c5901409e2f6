#!/usr/bin/env python3
########################################################################
# gmid_lookup.py  gm/ID table point for one device
########################################################################
import argparse
import csv
import os
import sys

FIELDS = ("vgs_v", "id_w_a_per_um", "gm_gds", "ft_hz", "vdsat_v", "vth_v")


def load(folder, device, process, temperature, length, drain_voltage):
    path = os.path.join(folder, f"{device}_{process}_{temperature}.csv")
    if not os.path.exists(path):
        raise SystemExit(f"no table {path}: run scripts/gmid.py first")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle)
                if abs(float(row["l_um"]) - length) < 1e-6 and abs(float(row["vds_v"]) - drain_voltage) < 1e-6]
    if not rows:
        raise SystemExit(f"{path} has no L = {length} um at |Vds| = {drain_voltage} V")
    return [{key: float(row[key]) for key in ("gm_id",) + FIELDS} for row in rows]


def at_gm_id(rows, target):
    # gm/ID falls monotonically with Vgs above weak inversion, so search from the strong end.
    rows = sorted(rows, key=lambda row: row["vgs_v"], reverse=True)
    for upper, lower in zip(rows, rows[1:]):
        if upper["gm_id"] <= target <= lower["gm_id"]:
            span = lower["gm_id"] - upper["gm_id"]
            fraction = 0.0 if span == 0 else (target - upper["gm_id"]) / span
            return {key: upper[key] + fraction * (lower[key] - upper[key]) for key in FIELDS}
    raise SystemExit(f"gm/ID {target} is outside the table")


def main():
    parser = argparse.ArgumentParser(description="interpolate a gm/ID table at one gm/ID")
    parser.add_argument("device", choices=["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"])
    parser.add_argument("length", type=float, help="L in um")
    parser.add_argument("gm_id", type=float, help="target gm/ID in 1/V")
    parser.add_argument("--temp", type=int, default=27)
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vds", type=float, default=0.9)
    parser.add_argument("--current", type=float, help="drain current in A, to print W")
    parser.add_argument("--folder", default="build/gmid")
    arguments = parser.parse_args()

    rows = load(arguments.folder, arguments.device, arguments.process, arguments.temp,
                arguments.length, arguments.vds)
    found = at_gm_id(rows, arguments.gm_id)
    print(f"{arguments.device} {arguments.process} {arguments.temp} C  L = {arguments.length} um  "
          f"|Vds| = {arguments.vds} V  gm/ID = {arguments.gm_id}")
    print(f"  Vgs    = {found['vgs_v']:.3f} V")
    print(f"  Vth    = {found['vth_v']:.3f} V")
    print(f"  Vdsat  = {found['vdsat_v']:.3f} V")
    print(f"  ID/W   = {found['id_w_a_per_um'] * 1e6:.3f} uA/um")
    print(f"  gm/gds = {found['gm_gds']:.1f}")
    print(f"  fT     = {found['ft_hz'] / 1e6:.0f} MHz")
    if arguments.current:
        print(f"  W      = {arguments.current / found['id_w_a_per_um']:.2f} um at {arguments.current * 1e6:.2f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
