#!/usr/bin/env python3
# ------------------------------------------------------------------------
# dec_cases.py  bitstream cases for the decimator benches
# ------------------------------------------------------------------------
import argparse
import dataclasses
import json
from pathlib import Path

import numpy as np

from kurvane.model import FCLK, FULL_SCALE, IDEAL, modulate, modulator_from_data
from kurvane.sinc3 import DECIMATION, Cycle, format_case

RESET_CYCLES = 4

# ---- cascade of the model at tt ---------------------------------------------------
# The model's parameters at tt come from the block runs of the model bench,
# written to tests/cases/model_tt.json by make dec_cases.
MODEL_FILE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_tt.json"
CASCADE_SOURCE = "model at tt (model_tt.json), chop = 0, without noise"
_cascade = []


def corner_cascade(path=MODEL_FILE):
    data = json.loads(Path(path).read_text(encoding="ascii"))
    return dataclasses.replace(modulator_from_data(data), ord3=True, chop=False)


# The cascade cases take their bits from this one function.
def cascade_bits(u):
    if not _cascade:
        _cascade.append(corner_cascade())
    run = _cascade[0].run(np.asarray(u, dtype=float))
    return run.q1, run.q2


# ---- base mode ----------------------------------------------------------------

def reset(cycles=RESET_CYCLES):
    return [(True, 0)] * cycles


def bits(values):
    return [(False, int(value > 0)) for value in values]


def sine(cycles, amplitude=0.5, frequency=1e3):
    time = np.arange(cycles) / FCLK
    return amplitude * FULL_SCALE * np.sin(2 * np.pi * frequency * time)


def tone(cycles, amplitude=0.5, frequency=1e3):
    return bits(modulate(sine(cycles, amplitude, frequency), IDEAL))


def level(cycles, value):
    return bits(modulate(np.full(cycles, value * FULL_SCALE), IDEAL))


def run(cycles, bit):
    return [(False, bit)] * cycles


# ---- cascade mode ---------------------------------------------------------------

def cascade_reset(cycles=RESET_CYCLES, ord3=True):
    return [Cycle(True, 0, 0, ord3)] * cycles


def pairs(first, second):
    return [Cycle(False, int(q1 > 0), int(q2 > 0), False) for q1, q2 in zip(first, second, strict=True)]


def cascade_tone(cycles, amplitude=0.5, frequency=1e3):
    return pairs(*cascade_bits(sine(cycles, amplitude, frequency)))


def cascade_level(cycles, value):
    return pairs(*cascade_bits(np.full(cycles, value * FULL_SCALE)))


def alternate(cycles):
    return [1 - index % 2 for index in range(cycles)]


def constant(cycles, bit):
    return [bit] * cycles


def streams(first, second):
    return [Cycle(False, q1, q2, False) for q1, q2 in zip(first, second, strict=True)]


# ---- cases ---------------------------------------------------------------

def cases():
    yield "dec_tone", ["-6 dBFS tone at 1 kHz, ideal loop of kurvane.model"], \
        reset() + tone(32 * DECIMATION)

    yield "dec_dc", ["+half-scale DC input (+0.45 V), ideal loop of kurvane.model"], \
        reset() + level(20 * DECIMATION, 0.5)

    # Runs of at least five words hold whole windows of one sign, so the
    # positive run reaches +2^21 and must read the clamped 2^21 - 1.
    yield "dec_runs", ["runs of constant ones and zeros, full scale both ways"], \
        reset() + run(6 * DECIMATION, 1) + run(6 * DECIMATION, 0) \
        + run(5 * DECIMATION + 60, 1) + run(5 * DECIMATION + 60, 0)

    # Each reset restarts the loop from zero, as rst does on the chip, and
    # falls at a different phase of the decimation count.
    yield "dec_reset", ["tone and DC segments, each after a reset pulse of 1 to 5 cycles"], \
        reset() + tone(1000) + reset(3) + level(1500, -0.5) + reset(1) \
        + tone(1200, frequency=2e3) + reset(5) + tone(700)

    yield "dec_cascade_tone", [f"-6 dBFS tone at 1 kHz, ord3 = 1, {CASCADE_SOURCE}"], \
        cascade_reset() + cascade_tone(32 * DECIMATION)

    yield "dec_cascade_dc", [f"+half-scale DC input (+0.45 V), ord3 = 1, {CASCADE_SOURCE}"], \
        cascade_reset() + cascade_level(20 * DECIMATION, 0.5)

    # Constant q1 with q2 alternating gives Y = +-33, the largest samples,
    # while the words still reach full scale. Constant q2 leaves Y = q1
    # delayed. The droop filter settles four words after the sinc4, so runs
    # of nine words or more reach +-2^21 and the clamp, and shorter ones its
    # overshoot.
    window = 9 * DECIMATION
    noise = np.random.default_rng(3)
    yield "dec_cascade_runs", ["runs of constant bits in q1, in q2 and in both, ord3 = 1"], \
        cascade_reset() \
        + streams(constant(window, 1), constant(window, 1)) \
        + streams(constant(window, 0), constant(window, 0)) \
        + streams(constant(window + 60, 1), alternate(window + 60)) \
        + streams(constant(window, 0), alternate(window)) \
        + streams(alternate(window), constant(window + 30, 1)[30:]) \
        + streams(noise.integers(0, 2, window).tolist(), constant(window, 0)) \
        + streams(constant(window + 90, 1), noise.integers(0, 2, window + 90).tolist()) \
        + streams(constant(3 * DECIMATION, 0), constant(3 * DECIMATION, 1))

    # Each reset restarts both stages from zero and falls at a different
    # phase of the decimation count. The last reset cycle sets the mode, and
    # the base-mode segments keep q2 on din2, which must be ignored there.
    yield "dec_cascade_reset", ["cascade and base segments of tones and DC, each after a reset of 1 to 5 "
                                f"cycles, {CASCADE_SOURCE}"], \
        cascade_reset() + cascade_tone(1000) + cascade_reset(3) + cascade_level(1500, -0.5) \
        + cascade_reset(1, ord3=False) + cascade_tone(1200, frequency=2e3) \
        + cascade_reset(2, ord3=False) + cascade_reset(1) + cascade_level(900, 0.25) \
        + cascade_reset(4) + cascade_reset(1, ord3=False) + cascade_level(700, 0.5) \
        + cascade_reset(5) + cascade_tone(800, amplitude=0.8, frequency=3e3)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="tests/cases")
    folder = Path(parser.parse_args().folder)
    folder.mkdir(parents=True, exist_ok=True)

    for name, title, cycles in cases():
        if name.startswith("dec_cascade"):
            symbols = "r or R reset with ord3 = 0 or 1, 0 to 3 dout + 2 dout2"
        else:
            symbols = "r reset, 1 or 0 the modulator's bit"
        title = [f"{name}.txt  written by scripts/dec_cases.py"] + title \
            + [f"{len(cycles)} cycles; one symbol a clock edge: {symbols}"]
        (folder / f"{name}.txt").write_text(format_case(cycles, title))


if __name__ == "__main__":
    main()
