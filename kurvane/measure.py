# ------------------------------------------------------------------------
# measure.py  bitstream, settling, comparator, clock and SNDR measures
# ------------------------------------------------------------------------
import math
from typing import NamedTuple

import numpy as np

FULL_SCALE      = 0.9        # V differential
WINDOW_FIRST    = 40         # cycle
WINDOW_LAST     = 240        # cycle, inclusive
SAMPLE_LEAD     = 0.05       # of a clock period, ahead of the next p1 edge
HOLD_CHECK      = 0.25       # of a clock period, after the deciding p1 edge
UNDECIDED_BAND  = 0.10       # of vdd, either side of mid-rail


class MeasureError(ValueError):
    pass


# ---- edges ---------------------------------------------------------------

def crossings(time, signal, threshold, direction="rise"):
    """Times at which signal crosses threshold, interpolated between points.

    A rising crossing runs from below the threshold to at or above it, a
    falling one from above to at or below it.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal must be 1-D arrays of one length")
    before, after = signal[:-1], signal[1:]
    if direction == "rise":
        index = np.nonzero((before < threshold) & (after >= threshold))[0]
    elif direction == "fall":
        index = np.nonzero((before > threshold) & (after <= threshold))[0]
    else:
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    fraction = (threshold - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"t = {instant:.6g} s lies outside the record "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(instant, time, signal))


# ---- bitstream -----------------------------------------------------------

def cycle_starts(time, p1, rst, vdd, after=0.0):
    """Rising p1 edges after the first reset release past `after`; element n
    starts cycle n."""
    mid = vdd / 2
    release = crossings(time, rst, mid, "fall")
    release = release[release > after]
    if release.size == 0:
        raise MeasureError("rst never falls through vdd/2")
    t_release = release[0]

    starts = crossings(time, p1, mid, "rise")
    starts = starts[starts > t_release]

    rearm = crossings(time, rst, mid, "rise")
    rearm = rearm[rearm > t_release]
    if rearm.size:
        starts = starts[starts < rearm[0]]
    return starts


def sample_bits(time, p1, rst, dout, vdd, cycles, held_from=0, after=0.0):
    """Bits v[0 .. cycles-1] as +1 or -1.

    The comparator decides at the rising edge of p1 that starts cycle n and
    holds the bit, so v[n] is dout just before the edge that starts cycle
    n + 1. A level within 10% of vdd of mid-rail there is an undecided bit
    and raises MeasureError, as does a record with too few cycles.

    From cycle held_from on, dout is also read a quarter period after the
    deciding edge, and a bit that differs between the two readings raises
    MeasureError. The DAC takes the bit during p2, so a latch that loses its
    state later in the cycle would otherwise give a bit that the loop never
    used.
    """
    time = np.asarray(time, dtype=float)
    dout = np.asarray(dout, dtype=float)
    starts = cycle_starts(time, p1, rst, vdd, after)
    if starts.size < cycles + 1:
        raise MeasureError(f"{max(starts.size - 1, 0)} complete cycles after reset, "
                           f"{cycles} needed")
    period = float(np.median(np.diff(starts)))
    instants = starts[1:cycles + 1] - SAMPLE_LEAD * period
    levels = np.interp(instants, time, dout)

    undecided = np.nonzero(np.abs(levels - vdd / 2) < UNDECIDED_BAND * vdd)[0]
    if undecided.size:
        cycle = int(undecided[0])
        raise MeasureError(f"undecided bit in cycle {cycle}: dout = {levels[cycle]:.4g} V "
                           f"at t = {instants[cycle]:.6g} s")
    bits = np.where(levels > vdd / 2, 1, -1)

    early = starts[:cycles] + HOLD_CHECK * period
    early_levels = np.interp(early, time, dout)
    changed = np.nonzero(np.where(early_levels > vdd / 2, 1, -1) != bits)[0]
    changed = changed[changed >= held_from]
    if changed.size:
        cycle = int(changed[0])
        raise MeasureError(f"bit of cycle {cycle} changed within its cycle: dout = "
                           f"{early_levels[cycle]:.4g} V at t = {early[cycle]:.6g} s and "
                           f"{levels[cycle]:.4g} V at t = {instants[cycle]:.6g} s")
    return bits


def group_drift(time, p1, rst, signal, vdd, cycles, group=4, at=0.45):
    """Mean change of signal over each group of cycles.

    signal is read at a fraction `at` of a period after the p1 edges that
    start cycles 0, group, 2 group ... cycles, so cycles must be a whole
    number of groups and the record must reach past the last of them.
    """
    if cycles < group or cycles % group:
        raise MeasureError(f"{cycles} cycles are not a whole number of groups of {group}")
    time = np.asarray(time, dtype=float)
    starts = cycle_starts(time, p1, rst, vdd)
    if starts.size < cycles + 2:
        raise MeasureError(f"{max(starts.size - 1, 0)} complete cycles after reset, "
                           f"{cycles + 1} needed")
    period = float(np.median(np.diff(starts)))
    instants = starts[0:cycles + 1:group] + at * period
    values = np.array([_value_at(time, signal, instant) for instant in instants])
    return float(np.mean(np.diff(values)))


def triangular_weights(count):
    index = np.arange(count)
    return np.minimum(index + 1, count - index).astype(float)


def weighted_mean(bits, first=WINDOW_FIRST, last=WINDOW_LAST):
    """Triangular-weighted mean of bits[first .. last], both ends included."""
    bits = np.asarray(bits, dtype=float)
    if first < 0 or last < first:
        raise MeasureError(f"bad window {first} to {last}")
    if bits.size < last + 1:
        raise MeasureError(f"{bits.size} bits, the window needs {last + 1}")
    window = bits[first:last + 1]
    weights = triangular_weights(window.size)
    return float(np.sum(weights * window) / np.sum(weights))


BOXCAR_LENGTH = 51    # cycles
BOXCAR_COUNT  = 4


def boxcar_weights(length=BOXCAR_LENGTH, count=BOXCAR_COUNT):
    """count cascaded boxcars of length taps, normalised to sum 1."""
    weights = np.ones(length)
    for _ in range(count - 1):
        weights = np.convolve(weights, np.ones(length))
    return weights / np.sum(weights)


def boxcar_mean(values, first=WINDOW_FIRST, last=WINDOW_LAST):
    """Mean of values[first .. last] through four cascaded 51-cycle boxcars.

    The cascade's Y carries eight times the third difference of q2, which a
    triangular window does not remove. Through the boxcars a third
    difference of r reads as the third difference of four successive
    51-cycle sums of r over 51^4, so it vanishes where those sums agree and
    is at most 8 x 51 / 51^4 of the swing of r otherwise. The window must
    hold exactly the 201 weights.
    """
    weights = boxcar_weights()
    if first < 0 or last - first + 1 != weights.size:
        raise MeasureError(f"the window {first} to {last} does not hold the "
                           f"{weights.size} boxcar weights")
    if values is None:
        raise MeasureError("no values to average")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("values are not numbers") from None
    if values.ndim != 1 or values.size < last + 1:
        raise MeasureError(f"{values.size} values, the window needs {last + 1}")
    window = values[first:last + 1]
    if not np.all(np.isfinite(window)):
        raise MeasureError("values in the window are not finite")
    return float(np.dot(weights, window))


def tracking_error_pct(mean, vin, full_scale=FULL_SCALE):
    """|mean x full scale - vin| as a percentage of full scale."""
    return abs(mean * full_scale - vin) / full_scale * 100


# ---- charge balance ----------------------------------------------------------

P1_END_LEAD = 5e-9    # s, ahead of the fall of p1


def end_of_p1(time, p1, rst, vdd, cycles, lead=P1_END_LEAD, after=0.0):
    """Instants `lead` before p1 falls through vdd/2 in cycles 0 .. cycles-1."""
    time = np.asarray(time, dtype=float)
    starts = cycle_starts(time, p1, rst, vdd, after)
    falls = crossings(time, p1, vdd / 2, "fall")
    instants = []
    for n in range(cycles):
        if n >= starts.size:
            raise MeasureError(f"cycle {n} does not start in the record")
        fall = falls[falls > starts[n]]
        if fall.size == 0 or (n + 1 < starts.size and fall[0] > starts[n + 1]):
            raise MeasureError(f"p1 of cycle {n} does not end in the record")
        instant = float(fall[0]) - lead
        if instant <= starts[n]:
            raise MeasureError(f"p1 of cycle {n} is shorter than the {lead * 1e9:g} ns lead")
        instants.append(instant)
    return np.array(instants)


def balance_offset(bits, d, vref, ratio, first, count, chopped=False):
    """Input-referred offset from the first integrator's charge balance.

    Over the count cycles from first, the charge that Cs1 brings in equals
    what Cint1 keeps plus what the DAC takes:

        u = vref mean(bits[first .. first+count-1])
            + ratio (d[first+count] - d[first]) / count

    d[n] is y1 - x1 at the end of p1 of cycle n, x1 the summing nodes taken
    on the plates across Cint1 from y1p and y1n, and ratio is Cint1 / Cs1.
    With the chopper running, the quads swap every cycle, so the window must
    hold an even count of cycles.
    """
    if first < 0 or count < 1:
        raise MeasureError(f"bad window: {count} cycles from cycle {first}")
    if chopped and count % 2:
        raise MeasureError(f"{count} cycles: a chopped window needs an even count")
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"Cint1/Cs1 = {ratio!r} is not a positive ratio")
    bits = np.asarray(bits, dtype=float)
    d = np.asarray(d, dtype=float)
    if bits.ndim != 1 or bits.size < first + count:
        raise MeasureError(f"{bits.size} bits, the window needs {first + count}")
    if d.ndim != 1 or d.size < first + count + 1:
        raise MeasureError(f"{d.size} values of d, the window needs {first + count + 1}")
    window = bits[first:first + count]
    if not np.all(np.abs(window) == 1):
        raise MeasureError("bits in the window are not +1 or -1")
    ends = d[first], d[first + count]
    if not (np.all(np.isfinite(ends)) and math.isfinite(vref)):
        raise MeasureError("d or vref is not finite")
    return float(vref * np.mean(window) + ratio * (ends[1] - ends[0]) / count)


class Balance(NamedTuple):
    offset: float       # V at the input
    mean: float         # of the bits in the window
    vref: float         # V, mean over the window
    d_first: float      # V, at the end of p1 of the first cycle
    d_last: float       # V, at the end of p1 of the cycle after the window


def balance_record(time, p1, rst, dout, d, vref, vdd, ratio, first, count, chopped=False,
                   after=0.0):
    """balance_offset() on a transient record.

    Bits come from sample_bits() and d from the end of p1 of cycles first
    and first + count. vref is the mean reference difference over the same
    span, which holds exactly the count cycles of the window.
    """
    if chopped and count % 2:
        raise MeasureError(f"{count} cycles: a chopped window needs an even count")
    time = np.asarray(time, dtype=float)
    for name, signal in (("d", d), ("vref", vref)):
        if np.shape(signal) != time.shape:
            raise MeasureError(f"{name} and time differ in length")
    bits = sample_bits(time, p1, rst, dout, vdd, first + count, held_from=first, after=after)
    instants = end_of_p1(time, p1, rst, vdd, first + count + 1, after=after)
    d_cycles = np.interp(instants, time, np.asarray(d, dtype=float))
    start, stop = instants[first], instants[first + count]
    t, level = _window(time, np.asarray(vref, dtype=float), start, stop)
    vref_mean = float(np.trapezoid(level, t)) / (stop - start)

    offset = balance_offset(bits, d_cycles, vref_mean, ratio, first, count, chopped)
    return Balance(offset=offset, mean=float(np.mean(bits[first:first + count])),
                   vref=vref_mean, d_first=float(d_cycles[first]),
                   d_last=float(d_cycles[first + count]))


# ---- settling ------------------------------------------------------------

def phase_window(time, rise_signal, fall_signal, vdd, after=0.0, index=0):
    """(t0, t1) of a phase: a rising edge of rise_signal and the next falling
    edge of fall_signal, counting complete phases that start after `after`."""
    mid = vdd / 2
    rises = crossings(time, rise_signal, mid, "rise")
    rises = rises[rises > after]
    falls = crossings(time, fall_signal, mid, "fall")
    phases = []
    for t0 in rises:
        later = falls[falls > t0]
        if later.size:
            phases.append((float(t0), float(later[0])))
    if not phases:
        raise MeasureError("no complete phase in the record")
    try:
        return phases[index]
    except IndexError:
        raise MeasureError(f"phase {index} requested, {len(phases)} in the record") from None


def _window(time, signal, start, stop):
    """Samples strictly inside (start, stop) with interpolated end points."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([_value_at(time, signal, start)], signal[inside],
                        [_value_at(time, signal, stop)]))
    return t, y


class Settling(NamedTuple):
    settle_time: float
    step: float
    final_value: float
    wrong_way: float


def settling(time, signal, t0, t1, guard=5e-9, tolerance=1e-3, hold_fraction=0.1):
    """Settling of signal in the phase from t0 to t1.

    The final value is taken at t1 - guard, the step is its distance from the
    value at t0, and the settle time is the last instant at which the signal
    is more than tolerance x |step| from the final value, less t0. The
    wrong-way excursion is the largest move from the t0 value against the
    sign of the step (zero if there is none).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    t_final = t1 - guard
    if t_final <= t0:
        raise MeasureError("guard leaves no settling window")
    t, y = _window(time, signal, t0, t_final)
    if t.size < 8:
        raise MeasureError(f"{t.size} points in the settling window, too few to judge")

    final_value = y[-1]
    step = final_value - y[0]
    if abs(step) < 1e-6:
        raise MeasureError(f"no step to settle ({step:.3g} V)")
    band = tolerance * abs(step)

    error = y - final_value
    outside = np.nonzero(np.abs(error) > band)[0]
    last = int(outside[-1])
    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    settle_instant = t[last] + fraction * (t[last + 1] - t[last])

    # A signal still moving at t1 - guard gives a wrong final value and a
    # short, meaningless settle time, so the signal must have stayed in the
    # band for the last hold_fraction of the phase.
    hold = max(2 * guard, hold_fraction * (t1 - t0))
    if settle_instant > t_final - hold:
        raise MeasureError(f"not settled: still outside {tolerance:g} of the step "
                           f"{(t_final - settle_instant) * 1e9:.1f} ns before t1 - guard")

    against = -math.copysign(1.0, step) * (y - y[0])
    return Settling(settle_time=float(settle_instant - t0), step=float(step),
                    final_value=float(final_value), wrong_way=max(0.0, float(np.max(against))))


def peak_abs(time, signal, t0, t1):
    """Largest |signal| in [t0, t1]."""
    time = np.asarray(time, dtype=float)
    _, y = _window(time, np.asarray(signal, dtype=float), t0, t1)
    return float(np.max(np.abs(y)))


# ---- comparator ----------------------------------------------------------

def first_after(times, instant):
    later = times[times > instant]
    if later.size == 0:
        raise MeasureError(f"no edge after t = {instant:.6g} s")
    return float(later[0])


class Decision(NamedTuple):
    bit: int
    delay: float
    window: float


def strobed_bit(time, strobe, d, db, vdd, t0):
    """(bit, strobe time): d at the first rising strobe edge after t0.

    d and db must lie on opposite sides of mid-rail, each more than 10% of
    vdd from it, or the bit is undecided and raises MeasureError.
    """
    mid = vdd / 2
    t_strobe = first_after(crossings(time, strobe, mid, "rise"), t0)
    level_d, level_db = _value_at(time, d, t_strobe), _value_at(time, db, t_strobe)
    if min(abs(level_d - mid), abs(level_db - mid)) < UNDECIDED_BAND * vdd:
        raise MeasureError(f"undecided at the strobe t = {t_strobe:.6g} s: "
                           f"d = {level_d:.3g} V, db = {level_db:.3g} V")
    bit = int(level_d > mid)
    if bit == int(level_db > mid):
        raise MeasureError(f"d and db agree at the strobe t = {t_strobe:.6g} s")
    return bit, t_strobe


def decision(time, strobe, d, db, vdd, t0, level=0.1):
    """Bit that the clock edge at t0 resolves, its delay and its window.

    The delay runs from t0 to the later of d and db coming within `level`
    x vdd of its rail; the window runs from t0 to the next rising strobe
    edge (the phase that uses the bit). Either output that does not move is
    an error, so the input must oppose the previous decision.
    """
    bit, t_strobe = strobed_bit(time, strobe, d, db, vdd, t0)
    high, low = (1 - level) * vdd, level * vdd
    settled = []
    for signal, rises in ((d, bit), (db, 1 - bit)):
        edges = (crossings(time, signal, high, "rise") if rises
                 else crossings(time, signal, low, "fall"))
        edges = edges[(edges > t0) & (edges < t_strobe)]
        if edges.size == 0:
            raise MeasureError(f"no settled output edge between t = {t0:.6g} s and "
                               f"the strobe; the bit did not change")
        settled.append(edges[-1])
    return Decision(bit=bit, delay=max(settled) - t0, window=t_strobe - t0)


def trip_point(inputs, bits, upward=True):
    """Input at which a slow ramp flips the decision, as the midpoint of the
    last input that gave the old bit and the next one."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits, dtype=int)
    old = 0 if upward else 1
    if inputs.size < 2 or inputs.shape != bits.shape:
        raise MeasureError("a ramp needs at least two decisions and one bit each")
    if bits[0] != old or bits[-1] == old:
        raise MeasureError(f"the {'up' if upward else 'down'} ramp does not flip the "
                           f"decision (first bit {bits[0]}, last {bits[-1]})")
    last_old = int(np.nonzero(bits == old)[0][-1])
    return 0.5 * (inputs[last_old] + inputs[last_old + 1])


# ---- clock phases --------------------------------------------------------

def edge_span(time, signal, vdd, after, falling, level=0.1):
    """(start, end) of the first edge after `after`: where the line leaves
    its rail by level x vdd and where it comes within level x vdd of the
    other rail."""
    high, low = (1 - level) * vdd, level * vdd
    direction = "fall" if falling else "rise"
    start = first_after(crossings(time, signal, high if falling else low, direction), after)
    end = first_after(crossings(time, signal, low if falling else high, direction), start)
    return start, end


def edge_charge(time, current, instant, before=3e-9, after=12e-9):
    """Charge that current carries from instant - before to instant + after."""
    time = np.asarray(time, dtype=float)
    t, i = _window(time, np.asarray(current, dtype=float), instant - before, instant + after)
    return float(np.trapezoid(i, t))


# ---- worst case ----------------------------------------------------------

def worst_of(results, worst="min"):
    """(name, value) of the smallest (margins) or largest (errors) result."""
    if not results:
        raise MeasureError("no results to choose from")
    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"result {name} is not finite")
    if worst == "min":
        name = min(results, key=results.get)
    elif worst == "max":
        name = max(results, key=results.get)
    else:
        raise MeasureError(f"worst must be min or max, not {worst!r}")
    return name, results[name]


# ---- spectrum ------------------------------------------------------------

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def blackman_harris(count):
    """Four-term Blackman-Harris window, periodic form for FFT use."""
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def sndr_db(samples, fs, f0, band=(20.0, 4000.0), signal_halfwidth=5):
    """SNDR of a tone at f0 in a bitstream or sample sequence taken at fs.

    Signal is the power in the tone's bin (the peak within two bins of f0)
    +- signal_halfwidth bins, noise and distortion the power in every other
    bin of the band. The lowest signal_halfwidth bins hold the window's image
    of DC and are left out even where they lie inside the band.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 256:
        raise MeasureError("SNDR needs at least 256 samples")
    if not np.all(np.isfinite(x)):
        raise MeasureError("samples are not finite")
    low, high = band
    if not (0 < low < f0 < high <= fs / 2):
        raise MeasureError(f"tone at {f0} Hz is not inside the band {low} to {high} Hz")

    count = x.size
    resolution = fs / count
    power = np.abs(np.fft.rfft((x - x.mean()) * blackman_harris(count))) ** 2

    nominal = int(round(f0 / resolution))
    search = np.arange(max(nominal - 2, 0), min(nominal + 3, power.size))
    tone = int(search[np.argmax(power[search])])
    bins = np.arange(power.size)
    signal = np.abs(bins - tone) <= signal_halfwidth
    in_band = ((bins * resolution >= low) & (bins * resolution <= high)
               & (bins > signal_halfwidth))
    noise = in_band & ~signal
    if np.count_nonzero(noise) < 4:
        raise MeasureError("too few noise bins in the band; record too short")

    noise_power = float(np.sum(power[noise]))
    signal_power = float(np.sum(power[signal]))
    if noise_power <= 0 or signal_power <= 0:
        raise MeasureError("zero signal or noise power")
    return 10 * math.log10(signal_power / noise_power)


# ---- charge balance of the cascade stage ------------------------------------

def at_end_of_p1(time, p1, rst, signal, vdd, cycles, lead=P1_END_LEAD, after=0.0):
    """signal in cycles 0 .. cycles-1, read lead ahead of each fall of p1.

    That is where Cy3 ends its sample of y2 and where int3 holds y3, so
    both states of a cycle are read at one instant.
    """
    instants = end_of_p1(time, p1, rst, vdd, cycles, lead, after)
    return np.array([_value_at(np.asarray(time, dtype=float), np.asarray(signal, dtype=float),
                               instant) for instant in instants])


def charge_balance(y2, y3, q1, q2, b3, s, y2_ratio=10, first=WINDOW_FIRST, last=WINDOW_LAST,
                   full_scale=FULL_SCALE):
    """int3's charge balance over cycles first .. last, in units of full scale:

        r = (y3[last + 1] - y3[first]) / FS - b3 sum (s q1 - y2_ratio s y2 / FS - q2)

    b3 = Cr3/Cint3, s = Cq3/Cr3 and y2_ratio = Cy3/Cq3. y2 and y3 are the
    differential states of each cycle where Cy3 samples y2, q1 and q2 the
    bits of sample_bits. r is the charge left on Cint3 that the sampled
    charges do not explain, so it is zero for a working stage up to ratio
    errors and leakage, whatever the stage's bits do.
    """
    if first < 0 or last < first:
        raise MeasureError(f"bad window {first} to {last}")
    arrays = {}
    for name, values, count in (("y2", y2, last + 1), ("y3", y3, last + 2),
                                ("q1", q1, last + 1), ("q2", q2, last + 1)):
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} values are not numbers") from None
        if values.ndim != 1 or values.size < count:
            raise MeasureError(f"{values.size} values of {name}, the window needs {count}")
        if not np.all(np.isfinite(values[:count])):
            raise MeasureError(f"{name} values in the window are not finite")
        arrays[name] = values
    for name in ("q1", "q2"):
        if not np.all(np.abs(arrays[name][first:last + 1]) == 1):
            raise MeasureError(f"{name} holds values other than +1 and -1")

    window = slice(first, last + 1)
    charge = (s * arrays["q1"][window] - y2_ratio * s * arrays["y2"][window] / full_scale
              - arrays["q2"][window])
    return float((arrays["y3"][last + 1] - arrays["y3"][first]) / full_scale
                 - b3 * np.sum(charge))
