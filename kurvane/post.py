# ------------------------------------------------------------------------
# post.py  bench figures from ngspice wrdata tables
# ------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from kurvane import loopgain, measure
from kurvane.measure import MeasureError
from kurvane.spicedata import SpiceDataError, read_wrdata


class UsageError(ValueError):
    pass


# ---- helpers -------------------------------------------------------------

def emit(name, value):
    print(f"{name} = {value:.7g}")


def run_folder(args):
    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    return folder or "."


def data_path(args, name):
    return name if os.path.isabs(name) else os.path.join(run_folder(args), name)


def supply(args):
    if args.vdd is not None:
        return args.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise UsageError("vdd unknown: give --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise UsageError(f"SIGNOFF_VDD={text!r} is not a number") from None


def names(text, count=None):
    parts = [part.strip() for part in text.split(",") if part.strip()]
    if count is not None and len(parts) not in count:
        raise UsageError(f"{text!r}: expected {' or '.join(map(str, count))} names")
    return parts


def trace(table, spec):
    """One column, or the difference of two given as 'plus,minus'."""
    parts = names(spec, (1, 2))
    if len(parts) == 1:
        return table[parts[0]]
    return table.difference(*parts)


def combine(table, spec, mode):
    """A single-ended column, or the difference (dm) or sum (cm) of a pair."""
    parts = names(spec, (1,) if mode == "se" else (2,))
    if mode == "se":
        return table[parts[0]]
    plus, minus = table[parts[0]], table[parts[1]]
    return plus - minus if mode == "dm" else plus + minus


def case_pairs(entries, option):
    cases = {}
    for entry in entries or []:
        name, equals, files = entry.partition("=")
        files = files.split(",")
        if not equals or not name or len(files) != 2 or not all(files):
            raise UsageError(f"{option} {entry!r}: expected NAME=FILE1,FILE2")
        if name in cases:
            raise UsageError(f"{option}: case {name} given twice")
        cases[name] = files
    return cases


# ---- kinds ---------------------------------------------------------------

def post_mod(args):
    if args.vin is None and not args.offset:
        raise UsageError("--vin is needed unless --offset is given")
    table = read_wrdata(data_path(args, args.file), require=(args.p1, args.rst, args.dout))
    vdd = supply(args)
    bits = measure.sample_bits(table.scale, table[args.p1], table[args.rst],
                               table[args.dout], vdd, args.last + 1, held_from=args.first)
    mean = measure.weighted_mean(bits, args.first, args.last)

    if args.offset:
        emit("offset_mv", measure.offset_mv(mean, args.full_scale))
    else:
        emit("err_pct_fs", measure.tracking_error_pct(mean, args.vin, args.full_scale))
    emit("mean", mean)
    emit("bits", args.last - args.first + 1)


def post_settle(args):
    rise_name, fall_name = names(args.phase, (2,))
    table = read_wrdata(data_path(args, args.file),
                        require=names(args.out) + names(args.sum) + [rise_name, fall_name])
    vdd = supply(args)
    t0, t1 = measure.phase_window(table.scale, table[rise_name], table[fall_name], vdd,
                                  after=args.after_ns * 1e-9, index=args.cycle)
    result = measure.settling(table.scale, trace(table, args.out), t0, t1,
                              guard=args.guard_ns * 1e-9, tolerance=args.tolerance)
    summing_peak = measure.peak_abs(table.scale, trace(table, args.sum), t0, t1)

    emit("settle_ns", result.settle_time * 1e9)
    emit("wrong_way_mv", result.wrong_way * 1e3)
    emit("sum_peak_mv", summing_peak * 1e3)


def _same_frequencies(first, second):
    if len(first) != len(second) or not np.allclose(first.scale, second.scale, rtol=1e-6):
        raise MeasureError(f"{first.path} and {second.path} have different frequencies")


def post_loop(args):
    tian_cases = case_pairs(args.case, "--case")
    blackman_cases = case_pairs(args.zcase, "--zcase")
    if not tian_cases and not blackman_cases:
        raise UsageError("give at least one --case or --zcase")
    injected = args.inject if args.mode == "se" else 2 * args.inject

    margins = {}
    for name, (voltage_file, current_file) in tian_cases.items():
        run_v = read_wrdata(data_path(args, voltage_file))
        run_i = read_wrdata(data_path(args, current_file))
        _same_frequencies(run_v, run_i)
        loop_gain = loopgain.tian_loop_gain(combine(run_v, args.fwd, args.mode),
                                            combine(run_v, args.ret, args.mode),
                                            combine(run_i, args.vx, args.mode), injected)
        margins[name] = loopgain.phase_margin(run_v.scale, loop_gain).phase_margin_deg

    for name, (open_file, closed_file) in blackman_cases.items():
        if name in margins:
            raise UsageError(f"case {name} given as both --case and --zcase")
        loop_open = read_wrdata(data_path(args, open_file))
        loop_closed = read_wrdata(data_path(args, closed_file))
        _same_frequencies(loop_open, loop_closed)
        loop_gain = loopgain.blackman_loop_gain(combine(loop_open, args.znode, args.mode),
                                                combine(loop_closed, args.znode, args.mode))
        margins[name] = loopgain.phase_margin(loop_open.scale, loop_gain).phase_margin_deg

    for name, value in margins.items():
        emit(f"pm_{name}_deg", value)
    if args.worst:
        case, value = measure.worst_of(margins, "min")
        print(f"worst phase margin: case {case}", file=sys.stderr)
        emit(args.worst, value)


def post_gain(args):
    table = read_wrdata(data_path(args, args.file))
    transfer = trace(table, args.out)
    if args.input:
        transfer = transfer / trace(table, args.input)
    emit("gain_db", loopgain.dc_gain_db(transfer))


# ---- command line --------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python3 -m kurvane.post",
                                  description="Print bench figures from ngspice wrdata files.")
    kinds = top.add_subparsers(dest="kind", required=True)

    def common(sub):
        sub.add_argument("--dir", help="run folder when SIGNOFF_DIR is unset")
        sub.add_argument("--vdd", type=float, help="supply in V (default SIGNOFF_VDD)")

    mod = kinds.add_parser("mod", help="bitstream mean of a modulator transient")
    common(mod)
    mod.add_argument("--file", default="mod_tran.txt")
    mod.add_argument("--vin", type=float, help="differential DC input in V")
    mod.add_argument("--offset", action="store_true", help="print offset_mv instead")
    mod.add_argument("--p1", default="p1")
    mod.add_argument("--rst", default="rst")
    mod.add_argument("--dout", default="dout")
    mod.add_argument("--first", type=int, default=measure.WINDOW_FIRST)
    mod.add_argument("--last", type=int, default=measure.WINDOW_LAST)
    mod.add_argument("--full-scale", type=float, default=measure.FULL_SCALE)
    mod.set_defaults(handler=post_mod)

    settle = kinds.add_parser("settle", help="settling of an integrator step")
    common(settle)
    settle.add_argument("--file", default="step.txt")
    settle.add_argument("--out", default="outp,outn")
    settle.add_argument("--sum", default="xp,xn")
    settle.add_argument("--phase", default="p2d,p2",
                        help="rising-edge signal and falling-edge signal of the phase")
    settle.add_argument("--cycle", type=int, default=0,
                        help="which complete phase after --after-ns (0 first, -1 last)")
    settle.add_argument("--after-ns", type=float, default=0.0)
    settle.add_argument("--guard-ns", type=float, default=5.0)
    settle.add_argument("--tolerance", type=float, default=1e-3)
    settle.set_defaults(handler=post_settle)

    loop = kinds.add_parser("loop", help="phase margins from AC runs")
    loop.add_argument("--dir", help="run folder when SIGNOFF_DIR is unset")
    loop.add_argument("--case", action="append", metavar="NAME=FILE_V,FILE_I")
    loop.add_argument("--zcase", action="append", metavar="NAME=FILE_OPEN,FILE_CLOSED")
    loop.add_argument("--worst", help="figure name for the smallest margin")
    loop.add_argument("--mode", choices=("dm", "cm", "se"), default="dm")
    loop.add_argument("--fwd", default="fwdp,fwdn")
    loop.add_argument("--ret", default="retp,retn")
    loop.add_argument("--vx", default="vxp,vxn")
    loop.add_argument("--znode", default="zp,zn")
    loop.add_argument("--inject", type=float, default=1.0,
                      help="AC value of each shunt current source in run I")
    loop.set_defaults(handler=post_loop)

    gain = kinds.add_parser("gain", help="DC gain from an AC transfer")
    gain.add_argument("--dir", help="run folder when SIGNOFF_DIR is unset")
    gain.add_argument("--file", default="ac.txt")
    gain.add_argument("--out", default="outp,outn")
    gain.add_argument("--input", help="input column or pair (default: unit AC source)")
    gain.set_defaults(handler=post_gain)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.handler(args)
    except (SpiceDataError, MeasureError, UsageError) as error:
        print(f"kurvane.post {args.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
