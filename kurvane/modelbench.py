# ------------------------------------------------------------------------
# modelbench.py  model and agreement benches from block simulations
# ------------------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from kurvane import measure, model, sinc3
from kurvane.measure import MeasureError
from kurvane.spicedata import SpiceDataError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LEAF_CELLS = ("kv_bias", "kv_ota1", "kv_ota2", "kv_sc1", "kv_sc2", "kv_chop1", "kv_comp",
              "kv_clkgen", "kv_dacdrv", "kv_modectl", "kv_sc3")
TONES      = (500.0, 1000.0, 2000.0, 3000.0)      # Hz
AMPLITUDE  = model.FULL_SCALE / 2                 # -6 dBFS, V peak differential
CYCLES     = 2 ** 16
SEED       = 1
PARASITIC1 = 0.07    # Cp1 / Cint1, the architecture's summing-node budget
PARASITIC2 = 0.10    # Cp2 / Cint2, switch junctions, OTA2 gates and wiring
PARASITIC3 = 0.10    # Cp3 / Cint3, the same OTA and switches on an equal Cint
PROBES     = 4       # capacitor sizes that model_caps.sp can measure

NGSPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                             r"|run simulation\(s\) aborted|\bmeasure\b.*\bfailed",
                             re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)
WALK   = re.compile(r"^walk\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def emit(name, value):
    print(f"{name} = {value:.7g}", flush=True)


# ---- ngspice runs ------------------------------------------------------------

@dataclass
class Setup:
    folder: str
    header: str
    netlist: str
    temperature: float
    vdd: float

    @classmethod
    def from_environment(cls, folder=None):
        values = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
            text = os.environ.get(name)
            if not text:
                raise BenchError(f"{name} is not set: run the bench through signoff")
            values[name] = text
        folder = folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set and no --dir given")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(values[name]):
                raise BenchError(f"{name}: no such file {values[name]}")
        return cls(folder=os.path.abspath(folder), header=values["SIGNOFF_HEADER"],
                   netlist=values["SIGNOFF_NETLIST"],
                   temperature=float(values["SIGNOFF_TEMP"]), vdd=float(values["SIGNOFF_VDD"]))


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

LEAF_INCLUDE = re.compile(r"^\s*\.include\s+\S*spice/(" + "|".join(LEAF_CELLS) + r")\.spice\s*$",
                          re.IGNORECASE)


def run_deck(setup, name, deck, params=None):
    """Run benches/<deck> in its own folder under the run folder; return its log.

    The deck's own includes of leaf cells give way to the corner's header and
    netlist, as in signoff's plain benches.
    """
    folder = os.path.join(setup.folder, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, deck), encoding="ascii") as stream:
        lines = stream.read().splitlines()
    body = [line for line in lines[1:] if not LEAF_INCLUDE.match(line)]
    text = [lines[0], f".include {setup.header}", f".include {setup.netlist}"]
    text += [f".param {key} = {value}" for key, value in (params or {}).items()]
    with open(os.path.join(folder, "run.sp"), "w", encoding="ascii") as stream:
        stream.write("\n".join(text + body) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as stream:
        stream.write(SPICEINIT.format(root=ROOT))

    start = time.monotonic()
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w", encoding="ascii", errors="replace") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path, encoding="ascii", errors="replace") as stream:
        log_text = stream.read()
    print(f"{name}: {deck} took {time.monotonic() - start:.1f} s", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {log_path})")
    failure = NGSPICE_FAILURE.search(log_text)
    if failure:
        raise BenchError(f"{name}: ngspice reported {failure.group(0).strip()!r} (see {log_path})")
    return log_text


def figures(log, names, source):
    """Named figures of a log, each required and finite."""
    found = {}
    for key, text in FIGURE.findall(log):
        try:
            found[key.lower()] = float(text)
        except ValueError:
            continue
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source}: no figure {name} in the log")
        if not math.isfinite(found[name]):
            raise BenchError(f"{source}: figure {name} is not finite")
        values[name] = found[name]
    return values


# ---- capacitors ----------------------------------------------------------------

MIM = "sky130_fd_pr__cap_mim_m3_1"


def subcircuit(netlist_text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines, inside, current = [], False, None
    for raw in netlist_text.splitlines():
        line = raw.split("$")[0].rstrip()
        head = line.strip().lower()
        if head.startswith(".subckt"):
            inside = head.split()[1] == name
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            break
        if head.startswith("+") and current is not None:
            lines[-1] += " " + line.strip()[1:]
        elif head and not head.startswith("*"):
            lines.append(line.strip())
            current = lines[-1]
    if not lines:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return lines


def capacitors(netlist_text, cell):
    """{instance name: (w, l)} of the MIM capacitors of one cell."""
    found = {}
    for line in subcircuit(netlist_text, cell):
        tokens = line.split()
        if not tokens[0].lower().startswith("x") or MIM not in [t.lower() for t in tokens]:
            continue
        sizes = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        if "m" in sizes or "mult" in sizes:
            raise BenchError(f"{cell}: {tokens[0]} carries a multiplier; repeat instances instead")
        try:
            found[tokens[0].lower()] = (float(sizes["w"]), float(sizes["l"]))
        except (KeyError, ValueError):
            raise BenchError(f"{cell}: {tokens[0]} has no numeric w and l") from None
    return found


# Capacitor roles of the p side, by instance name in kv_sc1, kv_sc2 and kv_sc3
ROLES = {
    "cs1":   ("kv_sc1", r"xcsp\d*$"),
    "cint1": ("kv_sc1", r"xcip\d*$"),
    "cs2":   ("kv_sc2", r"xcsp\d*$"),
    "cr2":   ("kv_sc2", r"xcrp\d*$"),
    "cint2": ("kv_sc2", r"xcip\d*$"),
}
CASCADE_ROLES = {
    "cy3":   ("kv_sc3", r"xcyp\d*$"),
    "cq3":   ("kv_sc3", r"xcqp\d*$"),
    "cr3":   ("kv_sc3", r"xcrp\d*$"),
    "cint3": ("kv_sc3", r"xcip\d*$"),
}


def loop_capacitors(setup, cascade=False):
    """Capacitance of each role at the corner, from the netlist's sizes and
    one probe run of the kit's capacitor."""
    with open(setup.netlist, encoding="ascii", errors="replace") as stream:
        netlist_text = stream.read()
    roles = dict(ROLES, **CASCADE_ROLES) if cascade else ROLES
    members = {}
    for role, (cell, pattern) in roles.items():
        members[role] = [size for name, size in capacitors(netlist_text, cell).items()
                         if re.match(pattern, name)]
        if not members[role]:
            raise BenchError(f"{cell}: no capacitor for {role}")
    sizes = sorted({size for group in members.values() for size in group})
    if len(sizes) > PROBES:
        raise BenchError(f"the loop filter uses {len(sizes)} capacitor sizes, "
                         f"model_caps.sp measures {PROBES}")
    probes = sizes + [sizes[-1]] * (PROBES - len(sizes))
    params = {}
    for index, (width, length) in enumerate(probes, start=1):
        params[f"size{index}_w"] = width
        params[f"size{index}_l"] = length
    log = run_deck(setup, "caps", "benches/model_caps.sp", params)
    measured = figures(log, [f"size{index}_f" for index in range(1, PROBES + 1)], "caps")
    unit = {size: measured[f"size{index}_f"] for index, size in enumerate(probes, start=1)}
    return {role: sum(unit[size] for size in group) for role, group in members.items()}


# ---- integrators held in p2 ----------------------------------------------------

def held_integrator(setup, name, deck):
    """Gain against output, offset and noise of one integrator's OTA."""
    log = run_deck(setup, name, deck)
    values = figures(log, ["op_error_mv", "band_v2", "white_density_v"], name)
    walk = np.array([[float(text) for text in row] for row in WALK.findall(log)])
    if walk.shape[0] < 5:
        raise BenchError(f"{name}: {walk.shape[0]} walk points, at least 5 needed")
    if not np.all(np.isfinite(walk)):
        raise BenchError(f"{name}: walk values are not finite")
    outputs, inputs, gains = walk[:, 0], walk[:, 1], walk[:, 2]
    order = np.argsort(outputs)
    outputs, inputs, gains = outputs[order], inputs[order], gains[order]
    if not outputs[0] < 0 < outputs[-1]:
        raise BenchError(f"{name}: the walk does not cross y = 0")
    offset = float(np.interp(0.0, outputs, inputs))

    spectrum = read_wrdata(os.path.join(setup.folder, name, "noise.txt"),
                           require=("inoise_spectrum",), min_points=10)
    flicker_1hz, exponent = fit_flicker(spectrum.scale, np.real(spectrum["inoise_spectrum"]),
                                        values["white_density_v"])
    return dict(outputs=outputs, gains=gains, inputs=inputs, offset=offset,
                white_density=values["white_density_v"], band_v2=values["band_v2"],
                flicker_1hz=flicker_1hz, flicker_exponent=exponent,
                op_error_mv=values["op_error_mv"])


def fit_flicker(frequency, density, white_density):
    """(density at 1 Hz in V^2/Hz, exponent) of the part above the white floor."""
    excess = density ** 2 - white_density ** 2
    usable = excess > 0.1 * density ** 2
    if np.count_nonzero(usable) < 5:
        return 0.0, 1.0
    slope, intercept = np.polyfit(np.log(frequency[usable]), np.log(excess[usable]), 1)
    return float(math.exp(intercept)), float(-slope)


def band_power(density_1hz, exponent, white_density, band=model.BAND):
    """Integral of white_density^2 + density_1hz / f^exponent over the band."""
    low, high = band
    white = white_density ** 2 * (high - low)
    if abs(exponent - 1) < 1e-9:
        return white + density_1hz * math.log(high / low)
    return white + density_1hz * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


# ---- step ------------------------------------------------------------------------

def step_response(setup):
    """(tau, residual) of each integrator in the first p2 after reset."""
    run_deck(setup, "step", "benches/model_step.sp")
    table = read_wrdata(os.path.join(setup.folder, "step", "step.txt"),
                        require=("y1p", "y1n", "y2p", "y2n", "p2d", "p2"), min_points=50)
    t0, t1 = measure.phase_window(table.scale, table["p2d"], table["p2"], setup.vdd)
    results = {}
    for index in (1, 2):
        results[index] = settling_figures(table.scale, table.difference(f"y{index}p", f"y{index}n"),
                                          t0, t1)
    return results


SMALL_STEP = 0.05    # V differential


def settling_figures(time_axis, signal, t0, t1, guard=5e-9, tail=1 / 6):
    """Closed-loop time constant and end-of-phase residual of a step.

    tau is fitted to the error between 3% and 0.03% of the step, where the
    OTA has left slewing. A step under SMALL_STEP does not slew the OTA, and
    a fast one leaves too few points there, so its fit starts at 30%. The residual at the end of the phase cannot be
    told from the final value directly, so it is bounded by the drift over
    the last sixth of the phase, against the step.
    """
    t_end = t1 - guard
    y0 = float(np.interp(t0, time_axis, signal))
    y_end = float(np.interp(t_end, time_axis, signal))
    step = y_end - y0
    if abs(step) < 1e-3:
        raise MeasureError(f"no step to settle ({step:.3g} V)")
    inside = (time_axis > t0) & (time_axis < t_end)
    error = np.abs(signal[inside] - y_end) / abs(step)
    times = time_axis[inside] - t0
    slewing = np.nonzero(error > (0.3 if abs(step) < SMALL_STEP else 3e-2))[0]
    first = slewing[-1] + 1 if slewing.size else 0
    below = np.nonzero(error[first:] < 3e-4)[0]
    last = first + below[0] if below.size else error.size
    linear = np.zeros(error.size, dtype=bool)
    linear[first:last] = True
    if np.count_nonzero(linear) < 4:
        raise MeasureError("too few points in the linear part of the settling")
    slope, _ = np.polyfit(times[linear], np.log(error[linear]), 1)
    if slope >= 0:
        raise MeasureError("the step does not settle")
    drift = abs(y_end - float(np.interp(t_end - tail * (t_end - t0), time_axis, signal)))
    return dict(tau=-1.0 / slope, residual=drift / abs(step), step=step)


# ---- comparator --------------------------------------------------------------------

RAMP_UP   = range(0, 10)
RAMP_DOWN = range(10, 20)


def comparator_trips(setup):
    run_deck(setup, "comp", "benches/model_comp.sp")
    table = read_wrdata(os.path.join(setup.folder, "comp", "comp_tran.txt"),
                        require=("p1", "p2d", "d", "db", "vd"), min_points=50)
    time_axis = table.scale
    edges = measure.crossings(time_axis, table["p1"], setup.vdd / 2, "rise")
    edges = edges[edges > 2.9e-6]
    if edges.size < RAMP_DOWN[-1] + 1:
        raise MeasureError(f"{edges.size} clock edges in the comparator record, "
                           f"{RAMP_DOWN[-1] + 1} needed")
    trips = []
    for cycles, upward in ((RAMP_UP, True), (RAMP_DOWN, False)):
        levels, bits = [], []
        for cycle in cycles:
            t0 = float(edges[cycle])
            bit, _ = measure.strobed_bit(time_axis, table["p2d"], table["d"], table["db"],
                                         setup.vdd, t0)
            levels.append(float(np.interp(t0, time_axis, table["vd"])))
            bits.append(bit)
        trips.append(measure.trip_point(levels, bits, upward))
    trip_up, trip_down = trips
    return dict(offset=0.5 * (trip_up + trip_down), hysteresis=trip_up - trip_down)


# ---- chopper residual ----------------------------------------------------------------

OFFSET_CYCLES = 32
OFFSET_GROUP  = 4


def chopped_drift(setup):
    """Mean drift of y1 over a group of cycles with chop = 1 at zero input."""
    run_deck(setup, "offset", "benches/model_offset.sp")
    table = read_wrdata(os.path.join(setup.folder, "offset", "offset_chopped.txt"),
                        require=("p1", "rst", "y1p", "y1n"), min_points=50)
    return measure.group_drift(table.scale, table["p1"], table["rst"],
                               table.difference("y1p", "y1n"), setup.vdd, OFFSET_CYCLES,
                               OFFSET_GROUP)


def chopped_offset(setup, coefficient):
    """Input-referred offset that the first integrator keeps with chop = 1."""
    return chopped_drift(setup) / (OFFSET_GROUP * coefficient)


# ---- the model at a corner -------------------------------------------------------------

BLOCK_WORKERS = 3    # block decks at once, one ngspice thread each


def side_by_side(jobs, workers):
    """{name: result} of independent jobs run in a pool of workers.

    The first job that fails raises its error once the running ones end,
    and the jobs not yet started are dropped.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        try:
            return {name: future.result() for name, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise


def corner_model(setup, chopped=True, cascade=False, workers=BLOCK_WORKERS):
    """The modulator model and its parameters, from this corner's block runs.

    chopped False leaves out the run that the chopped mode alone needs, and
    cascade True adds kv_sc3's capacitors and int3's held run. The block
    decks run side by side, at most workers at once. The model returned runs
    the base mode, and dataclasses.replace sets chop and ord3.
    """
    # longest runs first (75, 30, 29, 18, 14, 11 and 0.2 s at tt)
    jobs = {}
    if chopped:
        jobs["offset"] = lambda: chopped_drift(setup)
    jobs["comp"] = lambda: comparator_trips(setup)
    jobs["step"] = lambda: step_response(setup)
    jobs["int1"] = lambda: held_integrator(setup, "int1", "benches/model_int1.sp")
    if cascade:
        jobs["int3"] = lambda: held_integrator(setup, "int3", "benches/model_int3.sp")
    jobs["int2"] = lambda: held_integrator(setup, "int2", "benches/model_int2.sp")
    jobs["caps"] = lambda: loop_capacitors(setup, cascade)
    start = time.monotonic()
    runs = side_by_side(jobs, workers)
    print(f"block decks took {time.monotonic() - start:.1f} s with {workers} at once",
          file=sys.stderr)
    caps, int1, int2, int3 = runs["caps"], runs["int1"], runs["int2"], runs.get("int3")
    steps, trips = runs["step"], runs["comp"]

    loop = model.Loop(a1=caps["cs1"] / caps["cint1"], b1=caps["cs1"] / caps["cint1"],
                      c1=caps["cs2"] / caps["cint2"], a2=caps["cr2"] / caps["cint2"])
    noise = model.Noise(
        ktc_s1=model.ktc_variance(caps["cs1"], setup.temperature),
        ktc_s2=model.ktc_variance(caps["cs2"], setup.temperature),
        ktc_r2=model.ktc_variance(caps["cr2"], setup.temperature),
        white1=model.sampled_white_variance(int1["white_density"], steps[1]["tau"]),
        white2=model.sampled_white_variance(int2["white_density"], steps[2]["tau"]),
        flicker1_1hz=int1["flicker_1hz"], flicker1_exponent=int1["flicker_exponent"],
        flicker2_1hz=int2["flicker_1hz"], flicker2_exponent=int2["flicker_exponent"])
    modulator = model.Modulator(
        loop=loop,
        int1=model.Integrator(loop.b1, model.Amplifier(int1["outputs"], int1["gains"],
                                                       int1["offset"]),
                              PARASITIC1, steps[1]["residual"]),
        int2=model.Integrator(loop.c1 + loop.a2, model.Amplifier(int2["outputs"], int2["gains"],
                                                                 int2["offset"]),
                              PARASITIC2, steps[2]["residual"]),
        comparator=model.Comparator(trips["offset"], trips["hysteresis"]),
        noise=noise)

    parameters = {}
    for role, value in caps.items():
        parameters[f"{role}_pf"] = value * 1e12
    parameters.update(a1=loop.a1, b1=loop.b1, c1=loop.c1, a2=loop.a2,
                      cp1=PARASITIC1, cp2=PARASITIC2)
    blocks = ((1, int1), (2, int2)) + (((3, int3),) if cascade else ())
    for index, block in blocks:
        gains_db = 20 * np.log10(block["gains"])
        parameters[f"ota{index}_gain_centre_db"] = float(np.interp(0.0, block["outputs"], gains_db))
        for point, (y, gain) in enumerate(zip(block["outputs"], gains_db), start=1):
            parameters[f"ota{index}_walk{point}_y_v"] = float(y)
            parameters[f"ota{index}_walk{point}_gain_db"] = float(gain)
        parameters[f"int{index}_offset_mv"] = block["offset"] * 1e3
        parameters[f"int{index}_op_error_mv"] = block["op_error_mv"]
        parameters[f"ota{index}_white_nv"] = block["white_density"] * 1e9
        parameters[f"ota{index}_flicker_1hz_v2"] = block["flicker_1hz"]
        parameters[f"ota{index}_flicker_exponent"] = block["flicker_exponent"]
        parameters[f"ota{index}_band_v2"] = block["band_v2"]
        parameters[f"ota{index}_band_fit_v2"] = band_power(block["flicker_1hz"],
                                                           block["flicker_exponent"],
                                                           block["white_density"])
        if index in steps:
            parameters[f"int{index}_tau_ns"] = steps[index]["tau"] * 1e9
            parameters[f"int{index}_residual"] = steps[index]["residual"]
            parameters[f"int{index}_step_v"] = steps[index]["step"]
    parameters["comp_offset_mv"] = trips["offset"] * 1e3
    parameters["comp_hyst_mv"] = trips["hysteresis"] * 1e3
    parameters["ktc_s1_v2"] = noise.ktc_s1
    parameters["ktc_s2_v2"] = noise.ktc_s2
    parameters["ktc_r2_v2"] = noise.ktc_r2
    parameters["ota1_sampled_white_v2"] = noise.white1
    parameters["ota2_sampled_white_v2"] = noise.white2
    parameters["temperature_c"] = setup.temperature

    if cascade:
        modulator, cascade_parameters = with_cascade(setup, modulator, caps, int3, steps[2],
                                                     trips)
        parameters.update(cascade_parameters)

    if chopped:
        # the drift deck reads the offset through the drawn Cs1/Cint1
        residual = runs["offset"] / (OFFSET_GROUP * loop.b1)
        parameters["chop_offset_mv"] = residual * 1e3
        modulator = dataclasses.replace(modulator, chop_offset=residual)
    return modulator, parameters


def with_cascade(setup, modulator, caps, int3, step, trips):
    """The model with the second stage's coefficients, integrator, comparator
    and noise, and their parameters.

    int3 takes OTA2's step figures from int2, and comp2 the comparator trips
    of model_comp.sp. Both are the same cells on loads within a few tens of
    femtofarads of their own, and int3's settling error and noise reach Y
    shaped by a third-order difference.
    """
    loop = dataclasses.replace(modulator.loop, c2=caps["cy3"] / caps["cint3"],
                               d3=caps["cq3"] / caps["cint3"], a3=caps["cr3"] / caps["cint3"])
    noise = dataclasses.replace(
        modulator.noise,
        ktc_y3=model.ktc_variance(caps["cy3"], setup.temperature),
        ktc_q3=model.ktc_variance(caps["cq3"], setup.temperature),
        ktc_r3=model.ktc_variance(caps["cr3"], setup.temperature),
        white3=model.sampled_white_variance(int3["white_density"], step["tau"]),
        flicker3_1hz=int3["flicker_1hz"], flicker3_exponent=int3["flicker_exponent"])
    amplifier = model.Amplifier(int3["outputs"], int3["gains"], int3["offset"])
    modulator = dataclasses.replace(
        modulator, loop=loop, noise=noise,
        int3=model.Integrator(loop.c2 + loop.d3 + loop.a3, amplifier, PARASITIC3,
                              step["residual"]),
        comparator2=model.Comparator(trips["offset"], trips["hysteresis"]))

    parameters = dict(c2=loop.c2, d3=loop.d3, a3=loop.a3, cp3=PARASITIC3,
                      int3_tau_ns=step["tau"] * 1e9, int3_residual=step["residual"],
                      comp2_offset_mv=trips["offset"] * 1e3,
                      comp2_hyst_mv=trips["hysteresis"] * 1e3,
                      ktc_y3_v2=noise.ktc_y3, ktc_q3_v2=noise.ktc_q3, ktc_r3_v2=noise.ktc_r3,
                      ota3_sampled_white_v2=noise.white3)
    return modulator, parameters


# ---- benches -----------------------------------------------------------------------------

def bench_model(setup):
    modulator, parameters = corner_model(setup, cascade=True)
    for name, value in parameters.items():
        emit(name, value)

    emit("amplitude_v", AMPLITUDE)
    emit("cycles", CYCLES)
    emit("seed", SEED)

    results = {}
    sndr_start = time.monotonic()
    for prefix, mode in modes(modulator):
        bit_results, word_results = {}, {}
        for tone in TONES:
            start = time.monotonic()
            bits_db, words_db, frequency = model.sndr_words(mode, tone, AMPLITUDE, CYCLES,
                                                            seed=SEED)
            print(f"{prefix or 'base_'}tone {frequency:.2f} Hz: bits {bits_db:.2f} dB, "
                  f"words {words_db:.2f} dB ({time.monotonic() - start:.1f} s)",
                  file=sys.stderr)
            if not prefix:
                emit(f"tone_{int(tone)}hz_hz", frequency)
            bit_results[f"sndr_{prefix}{int(tone)}hz_db"] = bits_db
            word_results[f"sndr_{prefix}words_{int(tone)}hz_db"] = words_db
        for group, figure in ((bit_results, f"sndr_{prefix}db"),
                              (word_results, f"sndr_{prefix}words_db")):
            for name, value in group.items():
                emit(name, value)
            name, worst = measure.worst_of(group, "min")
            print(f"worst tone of {figure}: {name}", file=sys.stderr)
            results[figure] = worst
    print(f"SNDR runs took {time.monotonic() - sndr_start:.1f} s", file=sys.stderr)
    for name, value in results.items():
        emit(name, value)


def modes(modulator):
    """(figure prefix, model) of the four modes; the stream of the cascade
    modes is Y."""
    return (("", modulator),
            ("chop_", dataclasses.replace(modulator, chop=True)),
            ("casc_", dataclasses.replace(modulator, ord3=True)),
            ("chop_casc_", dataclasses.replace(modulator, chop=True, ord3=True)))


MOD_COLUMNS     = ("xdut.p1", "rst", "dout", "xdut.y1p", "xdut.y1n", "xdut.y2p", "xdut.y2n")
CASCADE_COLUMNS = MOD_COLUMNS + ("dout2", "xdut.y3p", "xdut.y3n")


def transient_beside_model(setup, name, deck, **options):
    """(the modulator transient's record, the corner's model).

    The block decks run one after another beside the transient, so the
    bench holds two ngspice threads and lasts as long as its transient.
    """
    with ThreadPoolExecutor(max_workers=1) as pool:
        transient = pool.submit(run_deck, setup, name, deck)
        modulator, parameters = corner_model(setup, workers=1, **options)
        log = transient.result()
    for key, value in parameters.items():
        emit(key, value)
    emit("power_uw", figures(log, ["power_uw"], name)["power_uw"])
    return os.path.join(setup.folder, name, "mod_tran.txt"), modulator


def start_states(table, vdd, count):
    """Differential y1 .. y<count> at the first p1 after reset."""
    start = measure.cycle_starts(table.scale, table["xdut.p1"], table["rst"], vdd)[0]
    return [float(np.interp(start, table.scale, table.difference(f"xdut.y{index}p",
                                                                 f"xdut.y{index}n")))
            for index in range(1, count + 1)]


def bench_mod_dc(setup, vin=0.45):
    record, modulator = transient_beside_model(setup, "mod", "benches/mod_dc.sp", chopped=False)
    table = read_wrdata(record, require=MOD_COLUMNS)
    last = measure.WINDOW_LAST
    bits = measure.sample_bits(table.scale, table["xdut.p1"], table["rst"], table["dout"],
                               setup.vdd, last + 1, held_from=measure.WINDOW_FIRST)
    transistors = measure.weighted_mean(bits)

    # the model starts where the transistors stand at the first p1 after reset
    y1, y2 = start_states(table, setup.vdd, 2)
    model_bits, _ = modulator.run(np.full(last + 1, vin), seed=None, y1=y1, y2=y2)
    modelled = measure.weighted_mean(model_bits)

    emit("start_y1_mv", y1 * 1e3)
    emit("start_y2_mv", y2 * 1e3)
    emit("mean_transistors", transistors)
    emit("mean_model", modelled)
    emit("bits_differing", int(np.count_nonzero(bits != model_bits[:bits.size])))
    emit("err_pct_fs", measure.tracking_error_pct(transistors, vin))
    emit("diff_pct_fs", abs(transistors - modelled) * 100)


def bench_mod3_dc(setup, vin=0.45):
    record, modulator = transient_beside_model(setup, "mod3", "benches/mod3_dc.sp", cascade=True)
    table = read_wrdata(record, require=CASCADE_COLUMNS)
    first, last = measure.WINDOW_FIRST, measure.WINDOW_LAST
    q1, q2 = (measure.sample_bits(table.scale, table["xdut.p1"], table["rst"], table[column],
                                  setup.vdd, last + 1, held_from=first)
              for column in ("dout", "dout2"))
    transistors = measure.boxcar_mean(model.cascade_output(q1, q2), first, last)
    with open(setup.netlist, encoding="ascii", errors="replace") as stream:
        coefficients = cascade_coefficients(stream.read())
    balance = recorded_balance(table, setup.vdd, coefficients, q1, q2)

    # the model starts where the transistors stand at the first p1 after reset
    states = start_states(table, setup.vdd, 3)
    cascade = dataclasses.replace(modulator, chop=True, ord3=True)
    run = cascade.run(np.full(last + 1, vin), seed=None, y1=states[0], y2=states[1],
                      y3=states[2])
    modelled = measure.boxcar_mean(model.cascade_output(run.q1, run.q2), first, last)

    for index, value in enumerate(states, start=1):
        emit(f"start_y{index}_mv", value * 1e3)
    emit("mean_transistors", transistors)
    emit("mean_model", modelled)
    emit("bits_differing", int(np.count_nonzero(q1 != run.q1)))
    emit("bits2_differing", int(np.count_nonzero(q2 != run.q2)))
    emit("err_pct_fs", measure.tracking_error_pct(transistors, vin))
    emit("diff_pct_fs", abs(transistors - modelled) * 100)
    for key, value in coefficients.items():
        emit(f"balance_{key}", value)
    emit("balance_r", balance)


def cascade_coefficients(netlist_text):
    """b3 = Cr3/Cint3, s = Cq3/Cr3 and y2_ratio = Cy3/Cq3 from kv_sc3's unit counts."""
    found = capacitors(netlist_text, "kv_sc3")
    counts, sizes = {}, set()
    for role, (cell, pattern) in CASCADE_ROLES.items():
        members = [size for name, size in found.items() if re.match(pattern, name)]
        if not members:
            raise BenchError(f"{cell}: no capacitor for {role}")
        counts[role] = len(members)
        sizes.update(members)
    if len(sizes) != 1:
        raise BenchError(f"kv_sc3 uses {len(sizes)} capacitor sizes, so its ratios are not "
                         f"counts of one unit")
    return dict(b3=counts["cr3"] / counts["cint3"], s=counts["cq3"] / counts["cr3"],
                y2_ratio=counts["cy3"] / counts["cq3"])


def recorded_balance(table, vdd, coefficients, q1, q2, first=measure.WINDOW_FIRST,
                     last=measure.WINDOW_LAST, after=0.0, full_scale=measure.FULL_SCALE,
                     p1="xdut.p1", rst="rst", y2=("xdut.y2p", "xdut.y2n"),
                     y3=("xdut.y3p", "xdut.y3n")):
    """int3's charge balance r from a cascade transient and its bits."""
    states = [measure.at_end_of_p1(table.scale, table[p1], table[rst], table.difference(*pair),
                                vdd, last + 2, after=after)
              for pair in (y2, y3)]
    return measure.charge_balance(*states, q1, q2, first=first, last=last,
                                  full_scale=full_scale, **coefficients)


# ---- runs outside CI ------------------------------------------------------------------------

OVERLOAD_LEVELS = np.round(np.arange(0.50, 1.001, 0.01), 2)    # of full scale
SWEEP_LEVELS    = np.arange(-80.0, 0.1, 2.0)                   # dBFS
SWEEP_TONE      = 1000.0                                       # Hz


def bench_overload(setup):
    modulator, parameters = corner_model(setup, cascade=True)
    for name, value in parameters.items():
        emit(name, value)
    levels = OVERLOAD_LEVELS * modulator.full_scale

    # bounded: every state inside the supply; usable: inside the walked swing
    def walked(indices):
        return min(max(abs(value) for name, value in parameters.items()
                       if re.fullmatch(rf"ota{index}_walk\d+_y_v", name)) for index in indices)

    table = []
    for prefix, mode in modes(modulator):
        ideal = model.Modulator(ord3=mode.ord3)
        swing = walked((1, 2, 3) if mode.ord3 else (1, 2))
        cases = ((f"{prefix}ideal_stable", ideal, None), (f"{prefix}stable", mode, None),
                 (f"{prefix}usable", mode, swing))
        row = [prefix.rstrip("_") or "base"]
        for name, candidate, limit in cases:
            # the chopper leaves an ideal loop as it is
            if prefix.startswith("chop_") and candidate is ideal:
                row.append("")
                continue
            level = model.largest_stable_input(candidate, levels, cycles=CYCLES, limit=limit)
            if level is None:
                raise BenchError(f"{name}: the loop leaves its bound at the lowest level tried")
            emit(f"{name}_input_v", level)
            emit(f"{name}_input_fs", level / modulator.full_scale)
            row.append(f"{level / modulator.full_scale:.2f}")
        emit(f"{prefix}usable_swing_v", swing)
        table.append(row)

    print("largest stable DC input, of full scale", file=sys.stderr)
    print(f"{'mode':<12}{'ideal':>8}{'bounded':>10}{'usable':>9}", file=sys.stderr)
    for mode, ideal, bounded, usable in table:
        print(f"{mode:<12}{ideal:>8}{bounded:>10}{usable:>9}", file=sys.stderr)


def bench_sweep(setup):
    """SNDR against amplitude in the four modes, written to sndr_sweep.csv,
    the bits of the -6 dBFS tone to spectrum_bits.npy and the chopped
    cascade's words of that tone to spectrum_words.npy, for the plots of the
    datasheet. The bitstream columns are the base and chopped modes'; the
    word columns are every mode's, on the reference decimator."""
    modulator, parameters = corner_model(setup, cascade=True)
    for name, value in parameters.items():
        emit(name, value)
    modes = {
        "base": dataclasses.replace(modulator, ord3=False),
        "chop": dataclasses.replace(modulator, ord3=False, chop=True),
        "casc": dataclasses.replace(modulator, ord3=True),
        "chop_casc": dataclasses.replace(modulator, ord3=True, chop=True),
    }
    rows = []
    for level in SWEEP_LEVELS:
        amplitude = model.FULL_SCALE * 10 ** (level / 20)
        _, states = modes["base"].run(np.full(CYCLES // 4, amplitude))
        if np.max(np.abs(states)) > 2 * modulator.full_scale:
            print(f"{level:.0f} dBFS: the loop overloads", file=sys.stderr)
            break
        row = [level]
        words = {}
        for name, mode in modes.items():
            if mode.ord3:
                states = mode.run(np.full(CYCLES // 4, amplitude)).states
                if np.max(np.abs(states)) > 2 * modulator.full_scale:
                    words[name] = float("nan")
                    continue
            bits_db, words[name], _ = model.sndr_words(mode, SWEEP_TONE, amplitude, CYCLES,
                                                       seed=SEED)
            if not mode.ord3:
                row.append(bits_db)
        row += [words[name] for name in modes]
        rows.append(row)
        print(f"{level:.0f} dBFS: bits {row[1]:.2f} / {row[2]:.2f} dB, words "
              + " / ".join(f"{value:.2f}" for value in row[3:]) + " dB", file=sys.stderr)
    with open(os.path.join(setup.folder, "sndr_sweep.csv"), "w", encoding="ascii") as stream:
        stream.write("amplitude_dbfs,sndr_db,sndr_chop_db,words_db,words_chop_db,"
                     "words_casc_db,words_chop_casc_db\n")
        stream.writelines(",".join(f"{value:.3f}" for value in row) + "\n" for row in rows)
    emit("peak_sndr_db", max(row[1] for row in rows))
    emit("peak_sndr_chop_db", max(row[2] for row in rows))
    emit("peak_words_chop_casc_db", np.nanmax([row[6] for row in rows]))

    results = {}
    for frequency in TONES:
        value, bits, tone = model.sndr(modes["base"], frequency, AMPLITUDE, CYCLES, seed=SEED)
        results[frequency] = (value, bits, tone)
    frequency = min(results, key=lambda key: results[key][0])
    value, bits, tone = results[frequency]
    np.save(os.path.join(setup.folder, "spectrum_bits.npy"), bits)
    emit("spectrum_tone_hz", tone)
    emit("sndr_db", value)

    worst, worst_words = None, None
    for frequency in TONES:
        u, tone = model.tone_input(modes["chop_casc"], frequency, AMPLITUDE, CYCLES, 1024)
        q1, q2, _ = modes["chop_casc"].run(u, seed=SEED)
        words = model.decimated_cascade(q1, q2)[-(CYCLES // sinc3.DECIMATION):]
        value = measure.sndr_db(words, modulator.fs / sinc3.DECIMATION, tone, band=model.BAND)
        if worst is None or value < worst[0]:
            worst, worst_words = (value, tone), words
    np.save(os.path.join(setup.folder, "spectrum_words.npy"), worst_words)
    emit("spectrum_words_tone_hz", worst[1])
    emit("sndr_chop_casc_words_db", worst[0])


def bench_export(setup):
    """The corner's model, chopped and cascade parameters included, written to
    model.json in the run folder for the decimator's case generator."""
    modulator, parameters = corner_model(setup, cascade=True)
    for name, value in parameters.items():
        emit(name, value)
    path = os.path.join(setup.folder, "model.json")
    data = {"generated_by": "python3 -m kurvane.modelbench export (make dec_cases), "
                            f"from the block runs at {setup.temperature:g} C, {setup.vdd:g} V"}
    data.update(model.modulator_data(modulator))
    with open(path, "w", encoding="ascii") as stream:
        json.dump(data, stream, indent=1)
        stream.write("\n")
    emit("export_fields", len(model.modulator_data(modulator)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kurvane.modelbench",
                                     description="Modulator model benches from block runs.")
    parser.add_argument("bench", choices=("model", "mod_dc", "mod3_dc", "overload", "sweep",
                                          "export"))
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is unset")
    args = parser.parse_args(argv)
    try:
        setup = Setup.from_environment(args.dir)
        {"model": bench_model, "mod_dc": bench_mod_dc, "mod3_dc": bench_mod3_dc,
         "overload": bench_overload, "sweep": bench_sweep, "export": bench_export}[args.bench](setup)
    except (BenchError, MeasureError, SpiceDataError, model.ModelError) as error:
        print(f"modelbench {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
