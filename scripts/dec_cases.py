#!/usr/bin/env python3
# ------------------------------------------------------------------------
# dec_cases.py  bitstream cases for the decimator benches
# ------------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np

from kurvane.model import FCLK, FULL_SCALE, IDEAL, modulate
from kurvane.sinc3 import DECIMATION, format_case

RESET_CYCLES = 4


def reset(cycles=RESET_CYCLES):
    return [(True, 0)] * cycles


def bits(values):
    return [(False, int(value > 0)) for value in values]


def tone(cycles, amplitude=0.5, frequency=1e3):
    time = np.arange(cycles) / FCLK
    return bits(modulate(amplitude * FULL_SCALE * np.sin(2 * np.pi * frequency * time), IDEAL))


def level(cycles, value):
    return bits(modulate(np.full(cycles, value * FULL_SCALE), IDEAL))


def run(cycles, bit):
    return [(False, bit)] * cycles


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="tests/cases")
    folder = Path(parser.parse_args().folder)
    folder.mkdir(parents=True, exist_ok=True)

    for name, title, cycles in cases():
        title = [f"{name}.txt  written by scripts/dec_cases.py"] + title \
            + [f"{len(cycles)} cycles; one symbol a clock edge: r reset, 1 or 0 the modulator's bit"]
        (folder / f"{name}.txt").write_text(format_case(cycles, title))


if __name__ == "__main__":
    main()
