#!/usr/bin/env python3
########################################################################
# gmid.py  gm/ID tables of the SKY130 core MOSFETs
########################################################################
import argparse
import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile

LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
DEVICES = {
    "nfet_01v8": +1,
    "pfet_01v8": -1,
    "nfet_01v8_lvt": +1,
    "pfet_01v8_lvt": -1,
}
# The kit bins pfet_01v8_lvt from L = 0.35 um only.
LENGTHS = {
    "nfet_01v8": (0.15, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8": (0.15, 0.5, 1.0, 2.0, 4.0),
    "nfet_01v8_lvt": (0.15, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0),
}
DRAIN_VOLTAGES = (0.9, 0.3)
TEMPERATURES = (-40, 27, 85)
WIDTH = 5.0
VGS_STOP = 1.8
VGS_STEP = 0.01
POINTS = int(round(VGS_STOP / VGS_STEP)) + 1
QUANTITIES = ("gm", "gds", "cgg", "vdsat", "vth")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


class SweepError(RuntimeError):
    pass


def instance(length_index, drain_index):
    return f"xm{length_index}{drain_index}"


def deck_text(device, process, temperature, data_file):
    polarity = DEVICES[device]
    model = f"sky130_fd_pr__{device}"
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    lines = [
        f"gm/ID sweep of {device}, {process}, {temperature} C",
        f".lib {LIBRARY} {process}",
        ".option num_threads=1",
        f".temp {temperature}",
        f"vgs gate 0 0",
    ]
    for length_index, length in enumerate(LENGTHS[device]):
        for drain_index, drain_voltage in enumerate(DRAIN_VOLTAGES):
            name = instance(length_index, drain_index)
            lines.append(f"v{name} d{name} 0 {polarity * drain_voltage}")
            lines.append(
                f"{name} d{name} gate 0 0 {model} w={WIDTH} l={length} nf=1 "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
            )

    vectors = []
    for length_index in range(len(LENGTHS[device])):
        for drain_index in range(len(DRAIN_VOLTAGES)):
            name = instance(length_index, drain_index)
            vectors.append(f"i(v{name})")
            for quantity in QUANTITIES:
                vectors.append(f"@m.{name}.m{model}[{quantity}]")

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc vgs 0 {polarity * VGS_STOP} {polarity * VGS_STEP}",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(device, process, temperature, work_root):
    folder = tempfile.mkdtemp(prefix=f"{device}_{process}_{temperature}_", dir=work_root)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    data_file = "sweep.dat"
    with open(os.path.join(folder, "sweep.sp"), "w") as handle:
        handle.write(deck_text(device, process, temperature, data_file))

    result = subprocess.run(
        ["ngspice", "-b", "sweep.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "sweep.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SweepError(f"{device} {process} {temperature} C: ngspice exit {result.returncode}, see {folder}")
    for marker in ("Error", "error:", "could not find a valid modelname", "Timestep too small"):
        if marker in log:
            raise SweepError(f"{device} {process} {temperature} C: '{marker}' in the log, see {folder}")
    return parse_sweep(os.path.join(folder, data_file), device, process, temperature)


def parse_sweep(path, device, process, temperature):
    if not os.path.exists(path):
        raise SweepError(f"{device} {process} {temperature} C: no output {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    columns_expected = 1 + len(LENGTHS[device]) * len(DRAIN_VOLTAGES) * (1 + len(QUANTITIES))
    if len(header) != columns_expected:
        raise SweepError(f"{path}: {len(header)} columns, expected {columns_expected}")
    if len(rows) != POINTS or any(len(row) != columns_expected for row in rows):
        raise SweepError(f"{path}: truncated ({len(rows)} rows, expected {POINTS})")

    polarity = DEVICES[device]
    table = []
    for row in rows:
        values = [float(value) for value in row]
        if any(math.isnan(value) for value in values):
            raise SweepError(f"{path}: NaN in the output")
        vgs = abs(values[0])
        column = 1
        for length in LENGTHS[device]:
            for drain_voltage in DRAIN_VOLTAGES:
                # The drain source's current flows into its positive node, so an NMOS reads negative.
                current = -polarity * values[column]
                gm, gds, cgg, vdsat, vth = values[column + 1:column + 6]
                column += 6
                table.append(point(device, process, temperature, length, drain_voltage, vgs,
                                   current, gm, gds, cgg, vdsat, vth))
    return table


def point(device, process, temperature, length, drain_voltage, vgs, current, gm, gds, cgg, vdsat, vth):
    current = max(current, 1e-30)
    return {
        "device": device,
        "process": process,
        "temp_c": temperature,
        "l_um": length,
        "vds_v": drain_voltage,
        "vgs_v": round(vgs, 4),
        "id_a": current,
        "gm_id": gm / current,
        "gm_gds": gm / gds if gds > 0 else float("inf"),
        "id_w_a_per_um": current / WIDTH,
        "ft_hz": gm / (2 * math.pi * abs(cgg)) if cgg else 0.0,
        "vdsat_v": abs(vdsat),
        "vth_v": abs(vth),
    }


def write_table(folder, device, process, temperature, table):
    path = os.path.join(folder, f"{device}_{process}_{temperature}.csv")
    fields = list(table[0].keys())
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in table:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    return path


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables from ngspice sweeps")
    parser.add_argument("folder", nargs="?", default="build/gmid")
    parser.add_argument("--process", nargs="+", default=["tt"], choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--device", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    parser.add_argument("--temp", nargs="+", type=int, default=list(TEMPERATURES))
    parser.add_argument("--jobs", type=int, default=3, choices=[1, 2, 3])
    arguments = parser.parse_args()

    os.makedirs(arguments.folder, exist_ok=True)
    work_root = tempfile.mkdtemp(prefix="runs_", dir=arguments.folder)
    runs = [(device, process, temperature)
            for process in arguments.process
            for device in arguments.device
            for temperature in arguments.temp]

    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_sweep, *run, work_root): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            device, process, temperature = futures[future]
            try:
                table = future.result()
            except (SweepError, OSError, ValueError) as error:
                print(f"FAIL {error}", file=sys.stderr)
                failures += 1
                continue
            path = write_table(arguments.folder, device, process, temperature, table)
            print(f"wrote {path}")

    if failures:
        print(f"{failures} of {len(runs)} sweeps failed; decks and logs kept in {work_root}", file=sys.stderr)
        return 1
    shutil.rmtree(work_root)
    return 0


if __name__ == "__main__":
    sys.exit(main())
