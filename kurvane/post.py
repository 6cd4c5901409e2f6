# ------------------------------------------------------------------------
# post.py  bench figures from ngspice wrdata tables
# ------------------------------------------------------------------------
import argparse
import os
import re
import sys

import numpy as np

from kurvane import loopgain, measure, modelbench
from kurvane.measure import MeasureError
from kurvane.model import cascade_output
from kurvane.modelbench import BenchError, capacitors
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
    columns = (args.p1, args.rst, args.dout)
    if args.dout2:
        columns += (args.dout2,) + tuple(names(args.y2, (2,))) + tuple(names(args.y3, (2,)))
    table = read_wrdata(data_path(args, args.file), require=columns)
    vdd = supply(args)

    def bits(column):
        return measure.sample_bits(table.scale, table[args.p1], table[args.rst], table[column],
                                   vdd, args.last + 1, held_from=args.first,
                                   after=args.after_ns * 1e-9)

    # the cascade's Y carries the third difference of q2, which only the
    # four boxcars remove from its mean
    balance = None
    if args.dout2:
        q1, q2 = bits(args.dout), bits(args.dout2)
        mean = measure.boxcar_mean(cascade_output(q1, q2), args.first, args.last)
        balance = stage_balance(args, table, vdd, q1, q2)
    else:
        mean = measure.weighted_mean(bits(args.dout), args.first, args.last)

    emit("err_pct_fs", measure.tracking_error_pct(mean, args.vin, args.full_scale))
    emit("mean", mean)
    emit("bits", args.last - args.first + 1)
    if balance is not None:
        emit("balance_r", balance)


def stage_balance(args, table, vdd, q1, q2):
    """int3's charge balance r, with kv_sc3's ratios from the netlist that ran."""
    path = data_path(args, args.cells)
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            netlist_text = stream.read()
    except OSError as error:
        raise UsageError(f"{path}: {error.strerror}") from None
    try:
        coefficients = modelbench.cascade_coefficients(netlist_text)
    except modelbench.BenchError as error:
        raise MeasureError(f"{path}: {error}") from None
    return modelbench.recorded_balance(table, vdd, coefficients, q1, q2, args.first, args.last,
                                       args.after_ns * 1e-9, args.full_scale, args.p1,
                                       args.rst, names(args.y2, (2,)), names(args.y3, (2,)))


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

    suffix = f"_{args.label}" if args.label else ""
    emit(f"settle{suffix}_ns", result.settle_time * 1e9)
    emit(f"wrong_way{suffix}_mv", result.wrong_way * 1e3)
    emit(f"sum_peak{suffix}_mv", summing_peak * 1e3)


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


def cycle_list(text):
    try:
        first, _, last = text.partition("-")
        return list(range(int(first), int(last or first) + 1))
    except ValueError:
        raise UsageError(f"{text!r}: expected a cycle or a range FIRST-LAST") from None


def post_comp(args):
    table = read_wrdata(data_path(args, args.file),
                        require=(args.clock, args.strobe, args.d, args.db, args.input))
    vdd = supply(args)
    time = table.scale
    edges = measure.crossings(time, table[args.clock], vdd / 2, "rise")
    edges = edges[edges > args.after_ns * 1e-9]

    def start(cycle):
        if cycle >= edges.size:
            raise MeasureError(f"cycle {cycle} requested, {edges.size} clock edges in the record")
        t0 = float(edges[cycle])
        return t0, float(np.interp(t0, time, table[args.input]))

    delays, windows = [], []
    for cycle in cycle_list(args.decide):
        t0, level = start(cycle)
        result = measure.decision(time, table[args.strobe], table[args.d], table[args.db], vdd, t0)
        if result.bit != int(level > 0):
            raise MeasureError(f"cycle {cycle}: input {level * 1e3:.3f} mV resolved to {result.bit}")
        print(f"cycle {cycle}: {level * 1e3:+.3f} mV, bit {result.bit}, "
              f"{result.delay * 1e9:.3f} ns of {result.window * 1e9:.1f} ns", file=sys.stderr)
        delays.append(result.delay)
        windows.append(result.window)

    # trip points only where the record holds the two ramps
    if (args.up is None) != (args.down is None):
        raise UsageError("give both --up and --down, or neither")
    if args.up is not None:
        trips, steps = [], []
        for text, upward in ((args.up, True), (args.down, False)):
            levels, bits = [], []
            for cycle in cycle_list(text):
                t0, level = start(cycle)
                bit, _ = measure.strobed_bit(time, table[args.strobe], table[args.d],
                                             table[args.db], vdd, t0)
                levels.append(level)
                bits.append(bit)
            trips.append(measure.trip_point(levels, bits, upward))
            steps.append(float(np.max(np.abs(np.diff(levels)))))
        trip_up, trip_down = trips

        emit("comp_trip_up_mv", trip_up * 1e3)
        emit("comp_trip_down_mv", trip_down * 1e3)
        emit("comp_offset_mv", 0.5 * (trip_up + trip_down) * 1e3)
        emit("comp_hyst_mv", (trip_up - trip_down) * 1e3)
        emit("comp_ramp_step_mv", max(steps) * 1e3)
    emit("comp_decision_ns", max(delays) * 1e9)
    emit("comp_window_ns", min(windows) * 1e9)
    emit("comp_decision_margin_ns", min(w - d for w, d in zip(windows, delays)) * 1e9)


# Phase lines by the gate they drive; each select line moves only in the
# cycles whose bit selects it.
NMOS_LINES   = {1: ("p1", "p1d"), 2: ("p2", "p2d")}
PMOS_LINES   = {1: ("p1b", "p1db"), 2: ("p2b", "p2db")}
SELECT_LINES = (("selp", False), ("selpb", True), ("seln", False), ("selnb", True))


def post_clock(args):
    lines = [name for group in (NMOS_LINES, PMOS_LINES) for pair in group.values()
             for name in pair] + [name for name, _ in SELECT_LINES]
    table = read_wrdata(data_path(args, args.file), require=lines)
    vdd = supply(args)
    time = table.scale
    period = 1.0 / args.fclk
    reach = period / 4

    def span(name, pmos, turning_off, after, optional=False):
        falling = turning_off != pmos
        try:
            start, end = measure.edge_span(time, table[name], vdd, after, falling, args.level)
        except MeasureError:
            if optional:
                return None
            raise
        if start > after + reach:
            if optional:
                return None
            raise MeasureError(f"{name}: no edge within {reach * 1e9:.0f} ns of t = {after:.6g} s")
        return start, end

    def phase(number, after):
        """Edges of one phase's lines as it turns off, and of the other
        phase's lines as it turns on."""
        other = 3 - number
        off = {name: span(name, pmos, True, after)
               for pmos, group in ((False, NMOS_LINES), (True, PMOS_LINES))
               for name in group[number]}
        on = {name: span(name, pmos, False, after)
              for pmos, group in ((False, NMOS_LINES), (True, PMOS_LINES))
              for name in group[other]}
        for name, pmos in SELECT_LINES:
            edge = span(name, pmos, number == 2, after, optional=True)
            if edge is not None:
                (off if number == 2 else on)[name] = edge
        return off, on

    falls = measure.crossings(time, table["p1"], vdd / 2, "fall")
    falls = falls[falls > args.after_ns * 1e-9]
    if falls.size < args.cycles:
        raise MeasureError(f"{args.cycles} cycles requested, {falls.size} p1 falls in the record")

    gaps = {1: [], 2: []}
    leads = {1: [], 2: []}
    slowest = 0.0
    for t1 in falls[:args.cycles]:
        t2 = measure.first_after(measure.crossings(time, table["p2"], vdd / 2, "fall"), t1)
        for number, t_fall in ((1, t1), (2, t2)):
            off, on = phase(number, t_fall - args.early_ns * 1e-9)
            bottom = [off[name][1] for name in (NMOS_LINES[number][0], PMOS_LINES[number][0])]
            top = [edge[0] for name, edge in off.items()
                   if name not in (NMOS_LINES[number][0], PMOS_LINES[number][0])]
            gaps[number].append(min(edge[0] for edge in on.values())
                                - max(edge[1] for edge in off.values()))
            leads[number].append(min(top) - max(bottom))
            slowest = max([slowest] + [end - start for start, end in off.values()]
                          + [end - start for start, end in on.values()])

    if args.probe:
        stop = falls[args.cycles - 1] + period
        for name in lines:
            current = table[args.probe + name]
            rises = measure.crossings(time, table[name], vdd / 2, "rise")
            rises = rises[(rises > args.after_ns * 1e-9) & (rises < stop)]
            if rises.size == 0:
                raise MeasureError(f"{name}: no rising edge in the measured cycles")
            charge = max(measure.edge_charge(time, current, instant) for instant in rises)
            emit(f"gate_{name}_ff", charge / vdd * 1e15)

    emit("clk_gap12_ns", min(gaps[1]) * 1e9)
    emit("clk_gap21_ns", min(gaps[2]) * 1e9)
    emit("clk_lead1_ns", min(leads[1]) * 1e9)
    emit("clk_lead2_ns", min(leads[2]) * 1e9)
    emit("clk_edge_ns", slowest * 1e9)


# Chopper lines as (name, PMOS gate); straight closes the ch1 pair and crossed
# the ch2 pair.
CHOPPER_LINES = (("ch1", False), ("ch1b", True), ("ch2", False), ("ch2b", True))
STRAIGHT, CROSSED = "straight", "crossed"


def chopper_state(time, table, vdd, instant, level):
    """straight or crossed at instant, each line within level x vdd of its rail."""
    on_pair = []
    for name, pmos in CHOPPER_LINES:
        value = float(np.interp(instant, time, table[name])) / vdd
        if value >= 1 - level:
            high = True
        elif value <= level:
            high = False
        else:
            raise MeasureError(f"{name} at {value * vdd:.3g} V at t = {instant:.6g} s, "
                               f"between its rails")
        on_pair.append(high != pmos)
    if on_pair == [True, True, False, False]:
        return STRAIGHT
    if on_pair == [False, False, True, True]:
        return CROSSED
    raise MeasureError(f"chopper lines in neither state at t = {instant:.6g} s: "
                       + ", ".join(f"{name} {'on' if on else 'off'}"
                                   for (name, _), on in zip(CHOPPER_LINES, on_pair)))


def latched_bit(time, table, vdd, instant, level):
    """ord3 as latched: m3 and m3b at opposite rails."""
    m3, m3b = (float(np.interp(instant, time, table[name])) / vdd for name in ("m3", "m3b"))
    if m3 >= 1 - level and m3b <= level:
        return 1
    if m3 <= level and m3b >= 1 - level:
        return 0
    raise MeasureError(f"m3 = {m3 * vdd:.3g} V and m3b = {m3b * vdd:.3g} V at t = {instant:.6g} s")


def chop_bit(states, label):
    """1 when the states alternate cycle by cycle, 0 when all are straight."""
    if len(states) < 2:
        raise MeasureError(f"{label}: {len(states)} cycles, at least 2 needed")
    if all(state == STRAIGHT for state in states):
        return 0
    if all(first != second for first, second in zip(states, states[1:])):
        return 1
    raise MeasureError(f"{label}: lines neither chopping nor straight: {', '.join(states)}")


def mean_over(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.interp(t, time, signal)
    return float(np.trapezoid(y, t)) / (stop - start)


def post_modectl(args):
    pins = ("rst", "chop", "ord3")
    lines = [name for name, _ in CHOPPER_LINES]
    require = ["p1", "p2d", "m3", "m3b", *lines, *pins] + ([args.supply] if args.supply else [])
    table = read_wrdata(data_path(args, args.file), require=require)
    vdd = supply(args)
    time = table.scale
    period = 1.0 / args.fclk
    level = args.level
    after = args.after_ns * 1e-9

    # ---- sequence from the pins
    releases = measure.crossings(time, table["rst"], vdd / 2, "fall")
    releases = releases[releases > after]
    if releases.size != 2:
        raise MeasureError(f"{releases.size} falls of rst after t = {after:.6g} s, expected 2")
    asserted = measure.first_after(measure.crossings(time, table["rst"], vdd / 2, "rise"),
                                   releases[0])
    if asserted > releases[1]:
        raise MeasureError("rst is not asserted between its two falls")
    changes = [measure.crossings(time, table[name], vdd / 2, direction)
               for name in ("chop", "ord3") for direction in ("rise", "fall")]
    changes = np.sort(np.concatenate(changes))
    changes = changes[(changes > releases[0]) & (changes < asserted)]
    if changes.size == 0:
        raise MeasureError("no change of chop or ord3 between the release and the next reset")
    pin_change = float(changes[0])

    # ---- cycles, each sampled in p1 and in p2
    starts = measure.crossings(time, table["p1"], vdd / 2, "rise")

    def cycles(first, last):
        chosen = starts[(starts > first) & (starts + period < last)]
        states = []
        for start in chosen:
            in_p1 = chopper_state(time, table, vdd, start + 0.25 * period, level)
            in_p2 = chopper_state(time, table, vdd, start + 0.75 * period, level)
            if in_p1 != in_p2:
                raise MeasureError(f"lines changed within the cycle from t = {start:.6g} s")
            states.append(in_p1)
        return chosen, states

    run_starts, run_states = cycles(releases[0], asserted)
    last_start, last_states = cycles(releases[1], time[-1])
    if len(last_states) < args.min_cycles:
        raise MeasureError(f"{len(last_states)} cycles after the second reset, "
                           f"{args.min_cycles} needed")
    before = run_starts + period < pin_change
    after_change = run_starts > pin_change
    run_list = list(run_states)
    states_before = [state for state, keep in zip(run_list, before) if keep]
    states_after = [state for state, keep in zip(run_list, after_change) if keep]

    expected = [STRAIGHT if index % 2 == 0 else CROSSED for index in range(len(run_list))]
    order_errors = sum(state != want for state, want in zip(run_list, expected))

    def ord3_bits(chosen):
        return {latched_bit(time, table, vdd, start + 0.5 * period, level) for start in chosen}

    bits_before = (chop_bit(states_before, "before the pin change"),
                   ord3_bits(run_starts[before]))
    bits_after = (chop_bit(states_after, "after the pin change"),
                  ord3_bits(run_starts[after_change]))
    bits_reset = (chop_bit(last_states, "after the second reset"), ord3_bits(last_start))
    for label, (_, ord3) in (("before the pin change", bits_before),
                             ("after the pin change", bits_after),
                             ("after the second reset", bits_reset)):
        if len(ord3) != 1:
            raise MeasureError(f"m3 moved {label}")

    def moved(first, second):
        return int(first[0] != second[0]) + int(first[1] != second[1])

    # ---- swaps between the fall of p2d and the rise of p1
    p2d_off = measure.crossings(time, table["p2d"], level * vdd, "fall")
    p1_leave = measure.crossings(time, table["p1"], level * vdd, "rise")
    reach = period / 4
    gaps = {(STRAIGHT, CROSSED): [], (CROSSED, STRAIGHT): []}
    p2d_margins, p1_margins, edges, p2d_edges, windows = [], [], [], [], []
    for index in range(1, len(run_list)):
        old, new = run_list[index - 1], run_list[index]
        if old == new:
            continue
        falls = p2d_off[(p2d_off > run_starts[index - 1]) & (p2d_off < run_starts[index])]
        if falls.size == 0:
            raise MeasureError(f"no fall of p2d before the cycle at t = {run_starts[index]:.6g} s")
        t_p2d = float(falls[-1])
        t_p1 = measure.first_after(p1_leave, t_p2d)
        windows.append(t_p1 - t_p2d)
        search = t_p2d - args.early_ns * 1e-9
        old_ends, new_starts, all_starts, all_ends = [], [], [], []
        for name, pmos in CHOPPER_LINES:
            turning_on = (name in ("ch1", "ch1b")) == (new == STRAIGHT)
            falling = turning_on == pmos
            start, end = measure.edge_span(time, table[name], vdd, search, falling, level)
            if start > t_p1 + reach:
                raise MeasureError(f"{name}: no edge near the swap at t = {t_p2d:.6g} s")
            (new_starts if turning_on else old_ends).append(start if turning_on else end)
            all_starts.append(start)
            all_ends.append(end)
            edges.append(end - start)
        gaps[(old, new)].append(min(new_starts) - max(old_ends))
        p2d_margins.append(min(all_starts) - t_p2d)
        p1_margins.append(t_p1 - max(all_ends))
        high = measure.first_after(measure.crossings(time, table["p2d"], (1 - level) * vdd,
                                                     "fall"), t_p2d - reach)
        p2d_edges.append(t_p2d - high)
    for (old, new), values in gaps.items():
        if len(values) < args.min_swaps:
            raise MeasureError(f"{len(values)} swaps from {old} to {new}, "
                               f"{args.min_swaps} needed")

    # ---- supply power over whole chopping cycles
    if args.supply:
        count = 2 * (int(np.count_nonzero(before)) // 2)
        first = run_starts[0]
        current = mean_over(time, table[args.supply], first, first + count * period)
        emit("modectl_power_uw", abs(current) * vdd * 1e6)

    emit("chop_window_ns", min(windows) * 1e9)
    emit("chop_p2d_margin_ns", min(p2d_margins) * 1e9)
    emit("chop_gap_sc_ns", min(gaps[(STRAIGHT, CROSSED)]) * 1e9)
    emit("chop_gap_cs_ns", min(gaps[(CROSSED, STRAIGHT)]) * 1e9)
    emit("chop_p1_margin_ns", min(p1_margins) * 1e9)
    emit("chop_edge_ns", max(edges) * 1e9)
    emit("p2d_edge_ns", max(p2d_edges) * 1e9)
    emit("chop_swaps", len(p2d_margins))
    emit("chop_order_errors", order_errors)
    emit("mode_moved_outside", moved(bits_before, bits_after))
    emit("mode_moved_reset", moved(bits_after, bits_reset))
    emit("chop_off_crossed", sum(state != STRAIGHT for state in last_states))


# ---- Cs1's gated p1d and select lines ------------------------------------

# Lines as (name, PMOS gate): the gated p1d pair of each chopper state, and
# Cs1's select pair of each level that it takes (1: selp's, 0: seln's).
BRANCH_GATED  = {STRAIGHT: (("p1d1", False), ("p1d1b", True)),
                 CROSSED: (("p1d2", False), ("p1d2b", True))}
BRANCH_SELECT = {1: (("selcp", False), ("selcpb", True)), 0: (("selcn", False), ("selcnb", True))}
# Lines of the input quad's wide gates, under the quad's instance name
BRANCH_WIDE   = {STRAIGHT: (("cg1", False), ("cg1b", True)), CROSSED: (("cg2", False), ("cg2b", True))}


def branch_pulse(time, table, vdd, name, pmos, window, rise, fall, follow):
    """(lag, error) of one line's pulse behind the phase edges rise and fall.

    The error is set when the line does not turn on once and off once within
    follow after them inside window (first, last), and the lag is None when
    it does not pulse exactly once."""
    first, last = window
    on_dir, off_dir = ("fall", "rise") if pmos else ("rise", "fall")
    ons = measure.crossings(time, table[name], vdd / 2, on_dir)
    offs = measure.crossings(time, table[name], vdd / 2, off_dir)
    ons = ons[(ons > first) & (ons < last)]
    offs = offs[(offs > first) & (offs < last)]
    if ons.size != 1 or offs.size != 1:
        return None, f"{name} turned on {ons.size} and off {offs.size} times"
    lags = (ons[0] - rise, offs[0] - fall)
    if not all(0 <= lag <= follow for lag in lags):
        return max(lags), (f"{name} turned on {lags[0] * 1e9:.3g} ns and off "
                           f"{lags[1] * 1e9:.3g} ns after its phase")
    return max(lags), None


def branch_idle(time, table, vdd, name, pmos, window, level):
    """An error when the line leaves its off rail by level x vdd inside window."""
    inside = (time > window[0]) & (time < window[1])
    values = table[name][inside] / vdd
    if values.size == 0:
        raise MeasureError(f"{name}: no points between t = {window[0]:.6g} and {window[1]:.6g} s")
    moved = values.min() < 1 - level if pmos else values.max() > level
    return f"{name} left its off rail" if moved else None


def branch_turn_off(time, table, vdd, lines, after, level):
    """(first start, last end) of the turn-off edges of lines after `after`."""
    spans = [measure.edge_span(time, table[name], vdd, after, not pmos, level)
             for name, pmos in lines]
    return min(start for start, _ in spans), max(end for _, end in spans)


def branch_turn_on(time, table, vdd, lines, after, level):
    """(first start, last end) of the turn-on edges of lines after `after`."""
    spans = [measure.edge_span(time, table[name], vdd, after, pmos, level)
             for name, pmos in lines]
    return min(start for start, _ in spans), max(end for _, end in spans)


def post_branch_gated(args):
    gated = [line for pair in BRANCH_GATED.values() for line in pair]
    select = [line for pair in BRANCH_SELECT.values() for line in pair]
    phases = ["p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "selp", "seln"]
    wide = {state: tuple((f"{args.quad}.{name}", pmos) for name, pmos in pair)
            for state, pair in BRANCH_WIDE.items()}
    require = phases + ["rst"] + [name for name, _ in (*CHOPPER_LINES, *gated, *select)]
    require += [name for pair in wide.values() for name, _ in pair]
    table = read_wrdata(data_path(args, args.file), require=require)
    vdd = supply(args)
    time = table.scale
    period = 1.0 / args.fclk
    level = args.level
    follow = args.follow_ns * 1e-9
    p1_lines = (("p1", False), ("p1b", True))
    p2_lines = (("p2", False), ("p2b", True))
    p1_group = p1_lines + (("p1d", False), ("p1db", True))
    p2_group = p2_lines + (("p2d", False), ("p2db", True))

    # ---- cycles out of reset, each with its state and bit
    releases = measure.crossings(time, table["rst"], vdd / 2, "fall")
    releases = releases[releases > args.after_ns * 1e-9]
    if releases.size < 2:
        raise MeasureError(f"{releases.size} releases of rst, 2 needed")
    starts = measure.crossings(time, table["p1"], vdd / 2, "rise")
    p1d_up = measure.crossings(time, table["p1d"], vdd / 2, "rise")
    p1d_down = measure.crossings(time, table["p1d"], vdd / 2, "fall")
    p2d_up = measure.crossings(time, table["p2d"], vdd / 2, "rise")
    p2d_down = measure.crossings(time, table["p2d"], vdd / 2, "fall")
    cycles = []
    for start in starts:
        if start < releases[0] or start + 1.25 * period > time[-1]:
            continue
        if any(np.interp(start + share * period, time, table["rst"]) > vdd / 2
               for share in (0, 0.5, 1)):
            continue
        state = chopper_state(time, table, vdd, start + 0.25 * period, level)
        high = [name for name in ("selp", "seln")
                if np.interp(start + 0.75 * period, time, table[name]) > vdd / 2]
        if len(high) != 1:
            raise MeasureError(f"{len(high)} of selp and seln high in p2 of the cycle "
                               f"from t = {start:.6g} s")
        bit = int(high[0] == "selp")
        own = bit if state == STRAIGHT else 1 - bit
        cycles.append((float(start), state, own, start > releases[1]))
    chopped = {(state, own) for _, state, own, after in cycles if not after}
    if len(chopped) != 4:
        raise MeasureError(f"the chopped run covers {len(chopped)} of the 4 pairs of state "
                           f"and select level")
    if sum(after for *_, after in cycles) < args.min_cycles:
        raise MeasureError(f"fewer than {args.min_cycles} cycles after the second reset")

    # ---- each cycle: the lines against p1d and p2d, then the phase order
    gated_errors, select_errors, crossed_on = 0, 0, 0
    gated_lags, select_lags = [], []
    gated_leads, gated_gaps, select_leads, select_gaps = [], [], [], []
    for start, state, own, after in cycles:
        rise1 = measure.first_after(p1d_up, start - 0.25 * period)
        fall1 = measure.first_after(p1d_down, rise1)
        window1 = (start - 0.25 * period, start + 0.75 * period)
        problems = []
        for name, pmos in BRANCH_GATED[state]:
            lag, problem = branch_pulse(time, table, vdd, name, pmos, window1, rise1, fall1,
                                        follow)
            problems.append(problem)
            if lag is not None:
                gated_lags.append(lag)
        other = CROSSED if state == STRAIGHT else STRAIGHT
        idle = [branch_idle(time, table, vdd, name, pmos, window1, level)
                for name, pmos in BRANCH_GATED[other]]
        problems += idle
        if after and any(idle) and other == CROSSED:
            crossed_on += 1
        if any(problems):
            gated_errors += 1
            print(f"gated lines, cycle from t = {start:.6g} s ({state}): "
                  + ", ".join(problem for problem in problems if problem), file=sys.stderr)

        rise2 = measure.first_after(p2d_up, start)
        fall2 = measure.first_after(p2d_down, rise2)
        window2 = (start + 0.25 * period, start + 1.25 * period)
        problems = []
        for name, pmos in BRANCH_SELECT[own]:
            lag, problem = branch_pulse(time, table, vdd, name, pmos, window2, rise2, fall2,
                                        follow)
            problems.append(problem)
            if lag is not None:
                select_lags.append(lag)
        problems += [branch_idle(time, table, vdd, name, pmos, window2, level)
                     for name, pmos in BRANCH_SELECT[1 - own]]
        if any(problems):
            select_errors += 1
            print(f"select lines, cycle from t = {start:.6g} s ({state}, level {own}): "
                  + ", ".join(problem for problem in problems if problem), file=sys.stderr)

        _, p1_off = branch_turn_off(time, table, vdd, p1_lines, start, level)
        gated_off = branch_turn_off(time, table, vdd, BRANCH_GATED[state], start, level)
        gated_leads.append(gated_off[0] - p1_off)
        p2_on, _ = branch_turn_on(time, table, vdd, p2_group, gated_off[1] - 0.25 * period,
                                  level)
        gated_gaps.append(p2_on - gated_off[1])

        _, p2_off = branch_turn_off(time, table, vdd, p2_lines, rise2, level)
        select_off = branch_turn_off(time, table, vdd, BRANCH_SELECT[own], rise2, level)
        select_leads.append(select_off[0] - p2_off)
        p1_on, _ = branch_turn_on(time, table, vdd, p1_group, select_off[1] - 0.25 * period,
                                  level)
        select_gaps.append(p1_on - select_off[1])

    # ---- wide quad gates open around each swap of the chopper lines
    wide_leads, wide_lags = [], []
    for (first, old, *_), (second, new, *_) in zip(cycles, cycles[1:]):
        if old == new or second - first > 1.5 * period:
            continue
        swap = measure.first_after(p2d_down, first + 0.5 * period) - args.early_ns * 1e-9
        moves = []
        for name, pmos in CHOPPER_LINES:
            turning_on = (name in ("ch1", "ch1b")) == (new == STRAIGHT)
            moves.append(measure.edge_span(time, table[name], vdd, swap, turning_on == pmos,
                                           level))
        _, wide_off = branch_turn_off(time, table, vdd, wide[old], first + 0.5 * period, level)
        wide_on, _ = branch_turn_on(time, table, vdd, wide[new], swap, level)
        wide_leads.append(min(start for start, _ in moves) - wide_off)
        wide_lags.append(wide_on - max(end for _, end in moves))
    if not wide_leads:
        raise MeasureError("no swap of the chopper lines between two read cycles")

    if not gated_lags or not select_lags:
        raise MeasureError("no gated or select line pulse was read")
    emit("gated_lead_ns", min(gated_leads) * 1e9)
    emit("gated_gap_ns", min(gated_gaps) * 1e9)
    emit("gated_lag_ns", max(gated_lags) * 1e9)
    emit("gated_errors", gated_errors)
    emit("gated_crossed_on", crossed_on)
    emit("select_lead_ns", min(select_leads) * 1e9)
    emit("select_gap_ns", min(select_gaps) * 1e9)
    emit("select_lag_ns", max(select_lags) * 1e9)
    emit("select_errors", select_errors)
    emit("wide_lead_ns", min(wide_leads) * 1e9)
    emit("wide_lag_ns", min(wide_lags) * 1e9)
    emit("gated_cycles", len(cycles))


# ---- charge-balance offset ------------------------------------------------

# Cint1 and Cs1 of the p and n sides, by instance name in kv_sc1
BALANCE_CELL  = "kv_sc1"
BALANCE_UNITS = {"cint1": (r"xcip\d*$", r"xcin\d*$"), "cs1": (r"xcsp\d*$", r"xcsn\d*$")}


def integrator_ratio(netlist_text):
    """Cint1 / Cs1 of kv_sc1 as a ratio of unit counts.

    Every unit must be the same MIM size, or a count ratio would not be the
    capacitance ratio, and both sides must hold the same counts.
    """
    try:
        units = capacitors(netlist_text, BALANCE_CELL)
    except BenchError as error:
        raise MeasureError(str(error)) from None
    counts, sizes = {}, set()
    for role, patterns in BALANCE_UNITS.items():
        sides = []
        for pattern in patterns:
            found = [size for name, size in units.items() if re.match(pattern, name)]
            sizes.update(found)
            sides.append(len(found))
        if sides[0] == 0 or sides[0] != sides[1]:
            raise MeasureError(f"{BALANCE_CELL}: {sides[0]} and {sides[1]} {role} units "
                               f"on the p and n sides")
        counts[role] = sides[0]
    if len(sizes) != 1:
        raise MeasureError(f"{BALANCE_CELL}: Cs1 and Cint1 units differ in size: "
                           + ", ".join(f"{w:g} x {l:g}" for w, l in sorted(sizes)))
    return counts["cint1"] / counts["cs1"]


def post_balance(args):
    runs = [(name, path, chopped)
            for name, path, chopped in (("offset", args.file, False),
                                        ("offset_chopped", args.chopped, True)) if path]
    if not runs:
        raise UsageError("give --file, --chopped or both")
    netlist = data_path(args, args.netlist)
    try:
        with open(netlist, encoding="ascii", errors="replace") as stream:
            ratio = integrator_ratio(stream.read())
    except FileNotFoundError:
        raise MeasureError(f"{netlist}: no such file") from None
    vdd = supply(args)
    y1p, y1n = names(args.y1, (2,))
    xp, xn = names(args.x1, (2,))
    refp, refn = names(args.vref, (2,))

    results = []
    for name, path, chopped in runs:
        table = read_wrdata(data_path(args, path),
                            require=(args.p1, args.rst, args.dout, y1p, y1n, xp, xn, refp, refn))

        # y1p faces xn across Cint1, so x1 is taken as xn - xp
        d = table.difference(y1p, y1n) - table.difference(xn, xp)
        results.append((name, measure.balance_record(
            table.scale, table[args.p1], table[args.rst], table[args.dout], d,
            table.difference(refp, refn), vdd, ratio, args.first, args.cycles, chopped)))

    emit("cint1_over_cs1", ratio)
    for name, result in results:
        suffix = name[len("offset"):]
        emit(f"{name}_mv", result.offset * 1e3)
        emit(f"mean{suffix}", result.mean)
        emit(f"vref{suffix}_v", result.vref)
        emit(f"d_first{suffix}_mv", result.d_first * 1e3)
        emit(f"d_last{suffix}_mv", result.d_last * 1e3)


# ---- command line --------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python3 -m kurvane.post",
                                  description="Print bench figures from ngspice wrdata files.")
    kinds = top.add_subparsers(dest="kind", required=True)

    def common(sub):
        sub.add_argument("--dir", help="run folder when SIGNOFF_DIR is unset")
        sub.add_argument("--vdd", type=float, help="supply in V (default SIGNOFF_VDD)")

    def line_record_args(sub):
        """Arguments shared by the posts that read kv_modectl's line record."""
        common(sub)
        sub.add_argument("--file", default="modectl_tran.txt")
        sub.add_argument("--after-ns", type=float, default=2100.0,
                         help="rst edges before this belong to the supply ramp")
        sub.add_argument("--fclk", type=float, default=1.024e6)
        sub.add_argument("--level", type=float, default=0.1,
                         help="off and on levels, as a share of vdd from each rail")
        sub.add_argument("--min-cycles", type=int, default=3,
                         help="cycles needed after the second reset")

    mod = kinds.add_parser("mod", help="bitstream mean of a modulator transient")
    common(mod)
    mod.add_argument("--file", default="mod_tran.txt")
    mod.add_argument("--vin", type=float, required=True, help="differential DC input in V")
    mod.add_argument("--p1", default="p1")
    mod.add_argument("--rst", default="rst")
    mod.add_argument("--dout", default="dout")
    mod.add_argument("--dout2", help="second-stage bit column: read the cascade's Y through "
                                     "four 51-cycle boxcars, and int3's charge balance")
    mod.add_argument("--y2", default="xdut.y2p,xdut.y2n", help="y2 pair, with --dout2")
    mod.add_argument("--y3", default="xdut.y3p,xdut.y3n", help="y3 pair, with --dout2")
    mod.add_argument("--cells", default="cells.spice",
                     help="netlist that ran, for kv_sc3's ratios, with --dout2")
    mod.add_argument("--first", type=int, default=measure.WINDOW_FIRST)
    mod.add_argument("--last", type=int, default=measure.WINDOW_LAST)
    mod.add_argument("--full-scale", type=float, default=measure.FULL_SCALE)
    mod.add_argument("--after-ns", type=float, default=0.0,
                     help="count cycles from the first reset release after this time")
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
    settle.add_argument("--label", help="word added to each figure's name (settle_LABEL_ns)")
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

    comp = kinds.add_parser("comp", help="comparator decision time and trip points")
    common(comp)
    comp.add_argument("--file", default="comp_tran.txt")
    comp.add_argument("--clock", default="p1")
    comp.add_argument("--strobe", default="p2d", help="phase whose rising edge uses the bit")
    comp.add_argument("--d", default="d")
    comp.add_argument("--db", default="db")
    comp.add_argument("--input", default="vd", help="differential input column")
    comp.add_argument("--after-ns", type=float, default=0.0,
                      help="clock edges before this are not counted")
    comp.add_argument("--decide", required=True, help="cycles timed, FIRST-LAST")
    comp.add_argument("--up", help="cycles of the rising ramp, FIRST-LAST")
    comp.add_argument("--down", help="cycles of the falling ramp, FIRST-LAST")
    comp.set_defaults(handler=post_comp)

    clock = kinds.add_parser("clock", help="non-overlap gaps and bottom-plate leads")
    common(clock)
    clock.add_argument("--file", default="clk_tran.txt")
    clock.add_argument("--after-ns", type=float, default=0.0)
    clock.add_argument("--cycles", type=int, default=2)
    clock.add_argument("--fclk", type=float, default=1.024e6)
    clock.add_argument("--level", type=float, default=0.1,
                       help="off and on levels, as a share of vdd from each rail")
    clock.add_argument("--early-ns", type=float, default=20.0,
                       help="edges are searched from this long before each phase falls")
    clock.add_argument("--probe", help="prefix of the current columns that feed each line's "
                                       "load; prints the rising-edge charge over vdd")
    clock.set_defaults(handler=post_clock)

    modectl = kinds.add_parser("modectl", help="chopper line swaps and mode latches")
    line_record_args(modectl)
    modectl.add_argument("--early-ns", type=float, default=20.0,
                         help="edges are searched from this long before p2d falls")
    modectl.add_argument("--min-swaps", type=int, default=2,
                         help="swaps needed in each direction")
    modectl.add_argument("--supply", help="current column of the cell's own supply")
    modectl.set_defaults(handler=post_modectl)

    gated = kinds.add_parser("gated", help="Cs1's gated p1d and select lines against the phases")
    line_record_args(gated)
    gated.add_argument("--follow-ns", type=float, default=2.0,
                       help="longest lag of a line behind the edge of p1d or p2d that it follows")
    gated.add_argument("--quad", default="xch", help="instance of kv_chop1 whose wide gates are read")
    gated.add_argument("--early-ns", type=float, default=20.0,
                       help="chopper line edges are searched from this long before p2d falls")
    gated.set_defaults(handler=post_branch_gated)

    balance = kinds.add_parser("balance", help="offset from the first integrator's charge balance")
    common(balance)
    balance.add_argument("--file", help="run with chop = 0")
    balance.add_argument("--chopped", help="run with chop = 1")
    balance.add_argument("--netlist", default="cells.spice",
                         help="netlist that ran, for kv_sc1's Cint1/Cs1")
    balance.add_argument("--p1", default="xdut.p1")
    balance.add_argument("--rst", default="rst")
    balance.add_argument("--dout", default="dout")
    balance.add_argument("--y1", default="xdut.y1p,xdut.y1n")
    balance.add_argument("--x1", default="xdut.xint1.xp,xdut.xint1.xn",
                         help="summing nodes across Cint1 from y1n and y1p")
    balance.add_argument("--vref", default="vrefp,vrefn")
    balance.add_argument("--first", type=int, default=8)
    balance.add_argument("--cycles", type=int, default=16)
    balance.set_defaults(handler=post_balance)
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
