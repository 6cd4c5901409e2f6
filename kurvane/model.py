# ------------------------------------------------------------------------
# model.py  behavioural model of the Kurvane modulator
# ------------------------------------------------------------------------
import dataclasses
import math
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from kurvane import measure, sinc3

FULL_SCALE   = 0.9          # V differential, vrefp - vrefn
FCLK         = 1.024e6      # Hz
OSR          = 128
BAND         = (20.0, 4000.0)
BOLTZMANN    = 1.380649e-23
KELVIN       = 273.15
CASCADE_GAIN = 8            # 1/s, the digital weight of the second stage


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Capacitor ratios of the drawn loop (Boser-Wooley, two delaying integrators)
    and of the cascade's first-order second stage."""
    a1: float = 0.2     # Cs1 / Cint1, DAC into int1
    b1: float = 0.2     # Cs1 / Cint1, input into int1
    c1: float = 0.5     # Cs2 / Cint2
    a2: float = 0.2     # Cr2 / Cint2
    c2: float = 0.5     # Cy3 / Cint3, y2 into int3 (10 b3 s)
    d3: float = 0.05    # Cq3 / Cint3, q1's DAC into int3 (b3 s)
    a3: float = 0.4     # Cr3 / Cint3, q2's DAC into int3 (b3)


IDEAL = Loop()


def modulate(u, loop=IDEAL, y1=0.0, y2=0.0):
    """Ideal loop: bits v[n] (+1 or -1) for inputs u[n] in volts differential.

    Cycle 0 is the first p1 after reset, from the given integrator states
    (volts differential). y2 = 0 exactly decides +1.
    """
    u = np.asarray(u, dtype=float)
    bits = np.empty(u.size, dtype=np.int8)
    for n, un in enumerate(u):
        v = 1 if y2 >= 0 else -1
        bits[n] = v

        # both integrators update at the end of p2 from the states of p1
        y1, y2 = (y1 + loop.b1 * un - loop.a1 * v * FULL_SCALE,
                  y2 + loop.c1 * y1 - loop.a2 * v * FULL_SCALE)
    return bits


def modulate3(u, loop=IDEAL, y1=0.0, y2=0.0, y3=0.0):
    """Ideal 2-1 cascade: bits q1[n] and q2[n] (+1 or -1) for inputs u[n].

    The first stage is modulate()'s loop. The second integrates the first
    stage's error, and q2 = sign of y3 is decided at the rise of p1, as q1
    is from y2.
    """
    u = np.asarray(u, dtype=float)
    q1 = np.empty(u.size, dtype=np.int8)
    q2 = np.empty(u.size, dtype=np.int8)
    for n, un in enumerate(u):
        v = 1 if y2 >= 0 else -1
        w = 1 if y3 >= 0 else -1
        q1[n], q2[n] = v, w

        y1, y2, y3 = (y1 + loop.b1 * un - loop.a1 * v * FULL_SCALE,
                      y2 + loop.c1 * y1 - loop.a2 * v * FULL_SCALE,
                      y3 + loop.d3 * v * FULL_SCALE - loop.c2 * y2 - loop.a3 * w * FULL_SCALE)
    return q1, q2


def cascade_output(q1, q2):
    """Y[n] = q1[n-1] - 8 (q2[n] - 2 q2[n-1] + q2[n-2]), in units of full scale.

    Both streams start from zero: q1[-1] = q2[-1] = q2[-2] = 0, as the
    filter's registers after reset. Y then takes odd values from -33 to 33
    from cycle 2 on.
    """
    q1 = np.asarray(q1, dtype=np.int64)
    q2 = np.asarray(q2, dtype=np.int64)
    if q1.shape != q2.shape or q1.ndim != 1:
        raise ModelError("q1 and q2 must be 1-D sequences of one length")
    padded = np.concatenate(([0, 0], q2))
    second = padded[2:] - 2 * padded[1:-1] + padded[:-2]
    return np.concatenate(([0], q1[:-1])) - CASCADE_GAIN * second


# ---- blocks ----------------------------------------------------------------

class Amplifier:
    """Static OTA input e(y) that holds the differential output at y.

    e(y) = offset + integral from 0 to y of dy / A(y), with the DC gain A
    measured at a few outputs and taken as linear in y between them. Past
    the outermost points the edge gain holds. Gain None is an ideal OTA.
    """

    def __init__(self, outputs=None, gains=None, offset=0.0, points=2001):
        self.offset = float(offset)
        self.outputs = None if gains is None else [float(y) for y in outputs]
        self.gains = None if gains is None else [float(gain) for gain in gains]
        self.points = points
        if gains is None:
            self._table = None
            return
        outputs = np.asarray(outputs, dtype=float)
        gains = np.asarray(gains, dtype=float)
        order = np.argsort(outputs)
        outputs, gains = outputs[order], gains[order]
        if outputs.size < 2 or not np.all(np.diff(outputs) > 0):
            raise ModelError("the gain needs at least two distinct outputs")
        if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
            raise ModelError("every gain must be finite and positive")
        if not outputs[0] < 0 < outputs[-1]:
            raise ModelError("the gain must be measured on both sides of y = 0")

        grid = np.linspace(outputs[0], outputs[-1], points)
        inverse = np.interp(grid, outputs, 1.0 / gains)
        steps = 0.5 * (inverse[1:] + inverse[:-1]) * np.diff(grid)
        integral = np.concatenate(([0.0], np.cumsum(steps)))
        integral -= np.interp(0.0, grid, integral)
        self._table = (float(grid[0]), float(grid[1] - grid[0]), points,
                       (integral + self.offset).tolist(),
                       float(1.0 / gains[0]), float(1.0 / gains[-1]))

    def input(self, y):
        if self._table is None:
            return self.offset
        low, step, points, values, slope_low, slope_high = self._table
        position = (y - low) / step
        if position <= 0:
            return values[0] + (y - low) * slope_low
        if position >= points - 1:
            return values[-1] + (y - low - (points - 1) * step) * slope_high
        index = int(position)
        fraction = position - index
        return values[index] + fraction * (values[index + 1] - values[index])


IDEAL_AMPLIFIER = Amplifier()


@dataclass(frozen=True)
class Integrator:
    """Switched-capacitor integrator with a finite-gain, offset OTA.

    Charge balance at the summing node over one cycle, with k the switched
    capacitors and cp the summing-node parasitic, both over Cint, and e the
    OTA input at the end of each p2 (offset, finite gain and noise):

        y[n+1] = y[n] + (1 - settling) q[n] - (1 + cp + k) e[n+1] + (1 + cp) e[n]
    """
    switched: float
    amplifier: Amplifier = IDEAL_AMPLIFIER
    parasitic: float = 0.0
    settling: float = 0.0

    def step(self, y, error, charge, noise=0.0, sign=1):
        """(y[n+1], e[n+1]) from y[n], e[n] and the charge q[n] in volts.

        sign is the chopper's state, -1 while its quads are crossed.
        """
        moved = y + (1.0 - self.settling) * charge + (1.0 + self.parasitic) * error
        return self._balance(moved, 1.0 + self.parasitic + self.switched, error, noise, sign)

    def swap(self, y, error, noise=0.0, sign=1):
        """(y, e) in p1 after the chopper quads change to sign.

        Only Cint and the parasitic hold the summing node, so the OTA steps
        its output until its own input balances again, and y + (1 + cp) e
        keeps its value.
        """
        total = 1.0 + self.parasitic
        return self._balance(y + total * error, total, error, noise, sign)

    def _balance(self, moved, total, error, noise, sign):
        # crossed quads turn the OTA round, so it holds -y with its own input -e;
        # e depends on y only through 1/A, so a few passes converge
        target = moved - total * error
        for _ in range(10):
            error_next = sign * (self.amplifier.input(sign * target) + noise)
            previous, target = target, moved - total * error_next
            if abs(target - previous) < 1e-12:
                break
        return target, error_next

    def rest_error(self):
        return self.amplifier.input(0.0)


@dataclass(frozen=True)
class Comparator:
    """Decides +1 at or above its trip point, which moves by half the
    hysteresis against the previous decision."""
    offset: float = 0.0
    hysteresis: float = 0.0

    def decide(self, y, previous):
        return 1 if y >= self.offset - 0.5 * self.hysteresis * previous else -1


# ---- noise -----------------------------------------------------------------

@dataclass(frozen=True)
class Noise:
    """Noise sources, each a one-sided density or a per-cycle variance.

    kT/C is referred to the capacitor that samples it, both sides and both
    phases (4 kT / C differential a cycle). OTA noise is referred to the OTA
    input: white noise sampled through the closed loop in p2 (density
    squared over 4 tau), flicker noise as flicker_1hz / f^exponent.
    """
    ktc_s1: float = 0.0
    ktc_s2: float = 0.0
    ktc_r2: float = 0.0
    white1: float = 0.0
    white2: float = 0.0
    flicker1_1hz: float = 0.0
    flicker1_exponent: float = 1.0
    flicker2_1hz: float = 0.0
    flicker2_exponent: float = 1.0
    ktc_y3: float = 0.0
    ktc_q3: float = 0.0
    ktc_r3: float = 0.0
    white3: float = 0.0
    flicker3_1hz: float = 0.0
    flicker3_exponent: float = 1.0


def ktc_variance(capacitance, temperature_c):
    """Differential kT/C variance a cycle of one capacitor pair."""
    return 4 * BOLTZMANN * (temperature_c + KELVIN) / capacitance


def sampled_white_variance(density, tau):
    """Variance of white noise (V/rtHz) sampled through a one-pole loop."""
    return density ** 2 / (4 * tau)


def flicker_sequence(rng, count, fs, density_1hz, exponent):
    """Seeded samples whose one-sided density is density_1hz / f^exponent."""
    if density_1hz <= 0:
        return np.zeros(count)
    frequencies = np.fft.rfftfreq(count, 1.0 / fs)
    spectrum = np.fft.rfft(rng.standard_normal(count))
    shape = np.zeros_like(frequencies)
    shape[1:] = np.sqrt(density_1hz / frequencies[1:] ** exponent * fs / 2)
    return np.fft.irfft(spectrum * shape, count)


# ---- modulator -------------------------------------------------------------

class CascadeRun(NamedTuple):
    q1: np.ndarray        # first-stage bits, +1 or -1
    q2: np.ndarray        # second-stage bits, +1 or -1
    states: np.ndarray    # y1, y2, y3 at each p1


@dataclass(frozen=True)
class Modulator:
    loop: Loop = IDEAL
    int1: Integrator = field(default_factory=lambda: Integrator(IDEAL.b1))
    int2: Integrator = field(default_factory=lambda: Integrator(IDEAL.c1 + IDEAL.a2))
    comparator: Comparator = Comparator()
    noise: Noise = Noise()
    full_scale: float = FULL_SCALE
    fs: float = FCLK
    chop: bool = False
    chop_offset: float = 0.0    # V at the input, left by the chopper's own injection
    ord3: bool = False
    int3: Integrator = field(default_factory=lambda: Integrator(IDEAL.c2 + IDEAL.d3 + IDEAL.a3))
    comparator2: Comparator = Comparator()

    def sequences(self, count, seed):
        """Noise of every source for count cycles, from one seed.

        The second stage's sources are drawn after the first stage's, so the
        first stage sees the same noise whether ord3 is set or not.
        """
        rng = np.random.default_rng(seed)
        n = self.noise

        def white(variance):
            return rng.standard_normal(count) * math.sqrt(variance)

        sequences = {
            "s1": white(n.ktc_s1),
            "s2": white(n.ktc_s2),
            "r2": white(n.ktc_r2),
            "ota1": white(n.white1) + flicker_sequence(rng, count, self.fs, n.flicker1_1hz,
                                                      n.flicker1_exponent),
            "ota2": white(n.white2) + flicker_sequence(rng, count, self.fs, n.flicker2_1hz,
                                                      n.flicker2_exponent),
        }
        if self.ord3:
            sequences.update(
                y3=white(n.ktc_y3),
                q3=white(n.ktc_q3),
                r3=white(n.ktc_r3),
                ota3=white(n.white3) + flicker_sequence(rng, count, self.fs, n.flicker3_1hz,
                                                        n.flicker3_exponent))
        return sequences

    def run(self, u, seed=None, y1=0.0, y2=0.0, previous=1, y3=0.0, previous2=1):
        """Bits (+1 or -1, int8) and the states y1, y2 at each p1; with ord3
        a CascadeRun of q1, q2 and the states y1, y2, y3.

        Cycle 0 starts from the given states with the OTA inputs at rest.
        seed None runs without noise, as the transistor benches do. With chop
        set, the first integrator's quads are straight in even cycles and
        crossed in odd ones, and they change in p1.
        """
        u = np.asarray(u, dtype=float)
        count = u.size
        if seed is None:
            zero = np.zeros(count)
            noise = {name: zero for name in ("s1", "s2", "r2", "ota1", "ota2",
                                             "y3", "q3", "r3", "ota3")}
        else:
            noise = self.sequences(count, seed)
        a1, b1, c1, a2 = self.loop.a1, self.loop.b1, self.loop.c1, self.loop.a2
        c2, d3, a3 = self.loop.c2, self.loop.d3, self.loop.a3
        int1, int2, comparator = self.int1, self.int2, self.comparator
        int3, comparator2 = self.int3, self.comparator2
        e1, e2 = int1.rest_error(), int2.rest_error()
        s1, s2, r2 = noise["s1"].tolist(), noise["s2"].tolist(), noise["r2"].tolist()
        n1, n2 = noise["ota1"].tolist(), noise["ota2"].tolist()
        if self.ord3:
            e3 = int3.rest_error()
            sy3, sq3, r3 = noise["y3"].tolist(), noise["q3"].tolist(), noise["r3"].tolist()
            n3 = noise["ota3"].tolist()

        residual = self.chop_offset if self.chop else 0.0

        bits = np.empty(count, dtype=np.int8)
        bits2 = np.empty(count, dtype=np.int8) if self.ord3 else None
        states = np.empty((count, 3 if self.ord3 else 2))
        v, w = previous, previous2
        sign, held_noise = 1, 0.0
        for n, un in enumerate(u.tolist()):
            if self.chop and n > 0:
                sign = -sign
                y1, e1 = int1.swap(y1, e1, held_noise, sign)

            v = comparator.decide(y2, v)
            dac = v * self.full_scale
            if self.ord3:
                states[n] = y1, y2, y3

                # Cy3 samples the y2 that comp1 decides on, crossed
                w = comparator2.decide(y3, w)
                dac2 = w * self.full_scale
                y3, e3 = int3.step(y3, e3, d3 * (dac + sq3[n]) - c2 * (y2 + sy3[n])
                                   - a3 * (dac2 + r3[n]), n3[n])
                bits2[n] = w
            else:
                states[n] = y1, y2

            y1_held = y1
            y1, e1 = int1.step(y1, e1, b1 * (un + residual + s1[n]) - a1 * dac, n1[n], sign)
            held_noise = n1[n]
            y2, e2 = int2.step(y2, e2, c1 * (y1_held + s2[n]) - a2 * (dac + r2[n]), n2[n])

            bits[n] = v
        if self.ord3:
            return CascadeRun(bits, bits2, states)
        return bits, states


# ---- parameters as plain data -----------------------------------------------

def _amplifier_data(amplifier):
    return {"outputs": amplifier.outputs, "gains": amplifier.gains, "offset": amplifier.offset,
            "points": amplifier.points}


def modulator_data(modulator):
    """The modulator's parameters as plain numbers and lists, for JSON."""
    data = {}
    for item in dataclasses.fields(modulator):
        value = getattr(modulator, item.name)
        if isinstance(value, Integrator):
            value = {"switched": value.switched, "amplifier": _amplifier_data(value.amplifier),
                     "parasitic": value.parasitic, "settling": value.settling}
        elif dataclasses.is_dataclass(value):
            value = dataclasses.asdict(value)
        data[item.name] = value
    return data


def modulator_from_data(data):
    """The modulator that modulator_data() described."""
    kinds = {"loop": Loop, "comparator": Comparator, "comparator2": Comparator, "noise": Noise}
    values = {}
    for item in dataclasses.fields(Modulator):
        if item.name not in data:
            raise ModelError(f"modulator data without {item.name}")
        value = data[item.name]
        if item.name in kinds:
            value = kinds[item.name](**value)
        elif item.name in ("int1", "int2", "int3"):
            value = Integrator(value["switched"], Amplifier(**value["amplifier"]),
                               value["parasitic"], value["settling"])
        values[item.name] = value
    return Modulator(**values)


# ---- figures ---------------------------------------------------------------

def coherent_tone(frequency, count, fs=FCLK):
    """Frequency of the odd bin nearest the requested tone."""
    bin_index = int(round(frequency * count / fs))
    if bin_index % 2 == 0:
        bin_index += 1 if frequency * count / fs >= bin_index else -1
    return bin_index * fs / count


def output(modulator, u, seed=None):
    """The stream that the decimator filters (the bits, or Y with ord3),
    and the states at each p1."""
    if modulator.ord3:
        q1, q2, states = modulator.run(u, seed=seed)
        return cascade_output(q1, q2), states
    return modulator.run(u, seed=seed)


def tone_input(modulator, frequency, amplitude, cycles, settle):
    tone = coherent_tone(frequency, cycles, modulator.fs)
    n = np.arange(cycles + settle)
    return amplitude * np.sin(2 * np.pi * tone / modulator.fs * n), tone


def sndr(modulator, frequency, amplitude, cycles=2 ** 16, settle=1024, seed=1):
    """SNDR in dB of the bitstream (Y with ord3) for a coherent tone near
    frequency, the stream and the tone."""
    u, tone = tone_input(modulator, frequency, amplitude, cycles, settle)
    stream, _ = output(modulator, u, seed)
    return measure.sndr_db(stream[settle:], modulator.fs, tone, band=BAND), stream[settle:], tone


def decimated(bits):
    """Words of the reference decimator (unbounded integers) over its full
    scale, one for every DECIMATION bits, the filter reset before bit 0."""
    cycles = [(True, 0)] + [(False, 1 if bit > 0 else 0) for bit in bits]
    return np.array([value for _, value in sinc3.comb_outputs(cycles)],
                    dtype=float) / sinc3.FULL_SCALE


def decimated_cascade(q1, q2):
    """Words of the reference decimator in the cascade mode over its full
    scale, the filter reset before cycle 0."""
    cycles = [(True, 0, 0)] + [(False, int(first > 0), int(second > 0))
                               for first, second in zip(q1, q2)]
    return np.array([value for _, value in sinc3.cascade_outputs(cycles)],
                    dtype=float) / sinc3.CASCADE_FULL_SCALE


def sndr_words(modulator, frequency, amplitude, cycles=2 ** 16, settle=1024, seed=1):
    """SNDR in dB of the bitstream (Y with ord3) and of the decimated words,
    and the tone, for a coherent tone near frequency. The words are the last
    cycles / DECIMATION of the run, so the filter has filled."""
    u, tone = tone_input(modulator, frequency, amplitude, cycles, settle)
    if modulator.ord3:
        q1, q2, _ = modulator.run(u, seed=seed)
        stream, words = cascade_output(q1, q2), decimated_cascade(q1, q2)
    else:
        stream, _ = modulator.run(u, seed=seed)
        words = decimated(stream)
    kept = cycles // sinc3.DECIMATION
    if modulator.ord3 and words.size - kept < sinc3.CASCADE_PARTIAL:
        raise ModelError(f"{settle} settling cycles leave partial cascade words in the record")
    words = words[-kept:]
    word_rate = modulator.fs / sinc3.DECIMATION
    return (measure.sndr_db(stream[settle:], modulator.fs, tone, band=BAND),
            measure.sndr_db(words, word_rate, tone, band=BAND), tone)


def largest_stable_input(modulator, levels, cycles=2 ** 15, limit=None):
    """Largest DC input of levels (ascending) below which every level keeps
    every state within limit (V differential) over cycles, without noise."""
    limit = limit if limit is not None else 2 * modulator.full_scale
    stable = None
    for level in levels:
        _, states = output(modulator, np.full(cycles, level))
        if not np.all(np.isfinite(states)) or np.max(np.abs(states)) > limit:
            break
        stable = level
    return stable
