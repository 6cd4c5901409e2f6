# ------------------------------------------------------------------------
# dec_fmax.py  highest clock of the routed decimator
# ------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
PERIOD_LINE = re.compile(r"^set period_ns\s+\S+", re.MULTILINE)


def worst_slack(run_dir, sdc, corner):
    environment = dict(os.environ)
    environment.update(
        ROUTED_ODB=str(run_dir / "results/sky130hd/kv_sinc3/base/6_final.odb"),
        ROUTED_SPEF=str(run_dir / "results/sky130hd/kv_sinc3/base/6_final.spef"),
        CORNER_LIB=str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]),
        DECIMATOR_SDC=str(sdc),
    )
    result = subprocess.run(
        ["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "scripts/dec_slack.tcl")],
        env=environment, capture_output=True, text=True)
    log = sdc.with_suffix(f".{corner}.log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"dec_fmax: timing at {corner} failed, see {log}")
    slack = dict(re.findall(r"^(setup|hold)_slack_ns (\S+)$", result.stdout, re.MULTILINE))
    if set(slack) != {"setup", "hold"}:
        sys.exit(f"dec_fmax: no slack in {log}")
    return min(float(value) for value in slack.values())


def meets(run_dir, template, period_ns):
    folder = run_dir / "fmax"
    folder.mkdir(exist_ok=True)
    sdc = folder / f"period_{period_ns:.4f}.sdc"
    sdc.write_text(PERIOD_LINE.sub(f"set period_ns {period_ns:.4f}", template))
    with ThreadPoolExecutor(2) as pool:
        slacks = dict(zip(LIBERTY, pool.map(lambda corner: worst_slack(run_dir, sdc, corner), LIBERTY)))
    print(f"period {period_ns:9.4f} ns: slack slow {slacks['slow']:8.3f} ns, fast {slacks['fast']:8.3f} ns")
    return min(slacks.values()) >= 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("--sdc", type=Path, default=ROOT / "flow/constraint.sdc")
    parser.add_argument("--resolution-ns", type=float, default=0.05)
    arguments = parser.parse_args()

    template = arguments.sdc.read_text()
    match = PERIOD_LINE.search(template)
    if not match:
        sys.exit(f"dec_fmax: no 'set period_ns' line in {arguments.sdc}")
    product_ns = float(match.group().split()[-1])

    # ---- bisection between a failing and a passing period ---------------
    passing, failing = product_ns, 1.0
    if not meets(arguments.run_dir, template, passing):
        sys.exit("dec_fmax: the routed block misses its own clock")
    if meets(arguments.run_dir, template, failing):
        sys.exit(f"dec_fmax: the block meets {failing} ns, below the search range")
    while passing - failing > arguments.resolution_ns:
        middle = (passing + failing) / 2
        if meets(arguments.run_dir, template, middle):
            passing = middle
        else:
            failing = middle

    print(f"fmax_period_ns = {passing:.3f}")
    print(f"fmax_mhz = {1e3 / passing:.1f}")


if __name__ == "__main__":
    main()
