# ------------------------------------------------------------------------
# test_dec_cascade.py  cascade mode of the decimator reference and bench
# ------------------------------------------------------------------------
import dataclasses
import random
import sys
from math import comb
from pathlib import Path

import numpy as np
import pytest

from kurvane import measure, sinc3
from kurvane.model import FCLK, FULL_SCALE, coherent_tone, modulate, modulate3
from kurvane.sinc3 import DECIMATION, WORD_MAX, WORD_MIN, Cycle

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import dec_cases  # noqa: E402

RESET = [(True, 0, 0)] * 4


def constant(cycles, bit, bit2):
    return [(False, bit, bit2)] * cycles


def values(words):
    return [word for _, word in words]


def random_stream(generator, count):
    return [(False, generator.randint(0, 1), generator.randint(0, 1)) for _ in range(count)]


# ---- cascade sample ----------------------------------------------------------

def test_cascade_samples_by_hand():
    # levels q1 = +1 +1 +1 +1 -1, q2 = +1 -1 +1 -1 -1, zero before the first
    assert sinc3.cascade_samples([1, 1, 1, 1, 0], [1, 0, 1, 0, 0]) == [-8, 25, -31, 33, -15]
    assert sinc3.cascade_samples([1, 1, 1, 1], [1, 1, 1, 1]) == [-8, 9, 1, 1]
    assert sinc3.cascade_samples([0, 1, 0], [0, 0, 0]) == [8, -9, 1]


def test_cascade_samples_are_odd_and_bounded():
    generator = random.Random(11)
    bits = [generator.randint(0, 1) for _ in range(5000)]
    bits2 = [generator.randint(0, 1) for _ in range(5000)]
    samples = sinc3.cascade_samples(bits, bits2)
    assert all(sample % 2 == 1 for sample in samples[2:])
    assert max(samples) == 33 and min(samples) == -33


@pytest.mark.parametrize("bad", [-1, 2, 0.5])
def test_bits_must_be_zero_or_one(bad):
    with pytest.raises(sinc3.CaseError):
        sinc3.cascade_outputs(RESET + [(False, bad, 1)] * 200)


# ---- sinc4 -----------------------------------------------------------------------

def test_sinc4_weights():
    taps = sinc3.weights(4)
    assert len(taps) == 4 * DECIMATION - 3
    assert sum(taps) == DECIMATION ** 4
    assert taps == taps[::-1]
    assert sinc3.CASCADE_FULL_SCALE == sinc3.FULL_SCALE == 2 ** 21


def test_first_sinc4_results_by_hand():
    # From reset with q1 = q2 = +1, Y = -8, 9, then 1: the fourth integrator
    # holds C(m, 4) for a unit input over m edges, and the first strobe reads
    # it after 127 edges. With every bit 0 the result is negated, and the
    # shift rounds it down, away from zero.
    first = comb(127, 4) - 9 * comb(126, 3) + 8 * comb(125, 3)
    assert first == 9947125
    ones = values(sinc3.sinc4_outputs(RESET + constant(6 * DECIMATION, 1, 1)))
    zeros = values(sinc3.sinc4_outputs(RESET + constant(6 * DECIMATION, 0, 0)))
    assert ones[0] == first // 128 == 77711
    assert zeros[0] == -first // 128 == -77712
    assert ones[4:] == [2 ** 21] * 2 and zeros[4:] == [-2 ** 21] * 2

    # The fourth word lacks only the oldest tap (weight 1), and the transient
    # adds -9 * 4 + 8 * 10 through the next two, so it holds 2^28 + 43.
    assert ones[3] == (2 ** 28 + 43) >> 7 == 2 ** 21
    assert zeros[3] == -(2 ** 28 + 43) >> 7 == -2 ** 21 - 1


def test_full_scale_with_the_largest_samples():
    # the sinc4 settles at the fifth word and the droop filter at the ninth
    alternating = [(False, 1, index % 2) for index in range(12 * DECIMATION)]
    assert values(sinc3.sinc4_outputs(RESET + alternating))[4:] == [2 ** 21] * 8
    raw = values(sinc3.cascade_outputs(RESET + alternating))
    assert raw[8:] == [2 ** 21] * 4
    assert values(sinc3.decimate_cascade(RESET + alternating))[8:] == [WORD_MAX] * 4
    negative = [(False, 0, index % 2) for index in range(12 * DECIMATION)]
    assert values(sinc3.decimate_cascade(RESET + negative))[8:] == [WORD_MIN] * 4


def test_cascade_matches_convolution():
    """The recursive form against the sinc4 convolution of Y and the droop
    filter's convolution of its results, across a reset."""
    generator = random.Random(5)
    first, second = random_stream(generator, 1500), random_stream(generator, 1100)
    cycles = RESET + first + [(True, 0, 0)] * 3 + second
    taps = sinc3.weights(4)

    expected, words = [], []
    for start, segment in [(4, first), (4 + 1500 + 3, second)]:
        samples = sinc3.cascade_samples([bit for _, bit, _ in segment], [bit2 for _, _, bit2 in segment])
        results = []
        for strobe in range(DECIMATION - 1, len(segment), DECIMATION):
            newest = strobe - sinc3.CASCADE_LATENCY
            total = sum(tap * samples[newest - index] for index, tap in enumerate(taps) if newest >= index)
            expected.append((start + strobe, total >> sinc3.CASCADE_SHIFT))
            results.append(total >> sinc3.CASCADE_SHIFT)
        filtered = np.convolve(results, [1, -4, 14, -4, 1])[:len(results)]
        words += [(cycle, int(value) >> 3) for (cycle, _), value in zip(expected[-len(results):], filtered)]

    assert sinc3.sinc4_outputs(cycles) == expected
    assert sinc3.cascade_outputs(cycles) == words
    assert len(expected) == 1500 // DECIMATION + 1100 // DECIMATION


def known_answer_misses(sinc4_outputs):
    """Hand-computed answers that an implementation of the cascade's sinc4 gets wrong."""
    misses = []
    first = comb(127, 4) - 9 * comb(126, 3) + 8 * comb(125, 3)
    ones = values(sinc4_outputs(RESET + constant(6 * DECIMATION, 1, 1)))
    zeros = values(sinc4_outputs(RESET + constant(6 * DECIMATION, 0, 0)))
    alternating = values(sinc4_outputs(RESET + [(False, 1, index % 2) for index in range(6 * DECIMATION)]))
    if ones[0] != first >> 7 or ones[3:] != [2 ** 21] * 3:
        misses.append("ones")
    if zeros[0] != -first >> 7 or zeros[4:] != [-2 ** 21] * 2:
        misses.append("zeros")
    if alternating[4:] != [2 ** 21] * 2:
        misses.append("q2 alternating")
    return misses


def mutant(old, new):
    """The reference with one slip, loaded from its own source."""
    source = Path(sinc3.__file__).read_text()
    assert source.count(old) == 1, f"{old!r} is not in the reference"
    namespace = {"__name__": "sinc3_mutant"}
    exec(compile(source.replace(old, new), "sinc3_mutant", "exec"), namespace)
    return namespace


def test_reference_known_answers():
    assert known_answer_misses(sinc3.sinc4_outputs) == []


@pytest.mark.parametrize("old, new", [
    ("second, second_last\n\n        # integrators", "second, second\n\n        # integrators"),
    ("(second - 2 * second_last + second_before)", "(second - second_last + second_before)"),
    ("return first_last - CASCADE_GAIN", "return first_last + CASCADE_GAIN"),
    ("integ4 + integ3)", "integ4 + integ2)"),
    ("comb4 >> CASCADE_SHIFT", "int(comb4 / 2 ** CASCADE_SHIFT)"),
    ("delay3, delay4 = integ4, comb1, comb2, comb3", "delay3, delay4 = integ4, comb1, comb2, comb2"),
], ids=["dropped_delay", "first_difference", "added_cancellation", "missing_integrator", "truncation",
        "wrong_delay"])
def test_known_answers_catch_slips(old, new):
    module = mutant(old, new)
    assert known_answer_misses(module["sinc4_outputs"])


# ---- droop filter ----------------------------------------------------------------

def droop_misses(droop_filter, decimate_cascade):
    """Known answers of the droop filter that an implementation gets wrong."""
    misses = []
    if droop_filter([8, 0, 0, 0, 0, 0]) != [1, -4, 14, -4, 1, 0]:
        misses.append("impulse")
    if droop_filter([2 ** 21] * 8)[4:] != [2 ** 21] * 4 or droop_filter([-12345] * 8)[4:] != [-12345] * 4:
        misses.append("unity at DC")

    # 4 kHz is half the word rate, where the taps add up to 24 / 8
    nyquist = droop_filter([(-1) ** index * 2 ** 18 for index in range(8)])
    if nyquist[4:] != [(-1) ** index * 3 * 2 ** 18 for index in range(4, 8)]:
        misses.append("gain of 3 at 4 kHz")

    # from reset into +-full scale the fifth word overshoots by 5.8% and clamps
    ones = values(decimate_cascade(RESET + constant(10 * DECIMATION, 1, 1)))
    zeros = values(decimate_cascade(RESET + constant(10 * DECIMATION, 0, 0)))
    if ones[3:6] != [991137, WORD_MAX, 2009688] or zeros[4] != WORD_MIN:
        misses.append("saturation at 22 bits")
    return misses


def test_droop_filter_known_answers():
    assert droop_misses(sinc3.droop_filter, sinc3.decimate_cascade) == []


def test_droop_filter_first_words_by_hand():
    # sinc4 results 77711, 1010304, 2000367 from reset with both bits at 1
    ones = values(sinc3.cascade_outputs(RESET + constant(10 * DECIMATION, 1, 1)))
    assert ones[:3] == [77711 // 8, (1010304 - 4 * 77711) // 8, (2000367 - 4 * 1010304 + 14 * 77711) // 8]
    assert ones[:3] == [9713, 87432, -119112]
    assert ones[3:5] == [(2 ** 21 - 4 * (2000367 + 77711) + 14 * 1010304) // 8,
                         (2 ** 21 + 77711 - 4 * (2 ** 21 + 1010304) + 14 * 2000367) // 8]
    assert ones[3:8] == [991137, 2218772, 2009688, 2085053, 2 ** 21]
    assert ones[8:] == [2 ** 21] * 2


@pytest.mark.parametrize("old, new", [
    ("DROOP_TAPS      = (1, -4, 14, -4, 1)", "DROOP_TAPS      = (-1, -4, 14, -4, 1)"),
    ("DROOP_TAPS      = (1, -4, 14, -4, 1)", "DROOP_TAPS      = (1, 4, 14, -4, 1)"),
    ("DROOP_TAPS      = (1, -4, 14, -4, 1)", "DROOP_TAPS      = (1, -4, -14, -4, 1)"),
    ("DROOP_TAPS      = (1, -4, 14, -4, 1)", "DROOP_TAPS      = (1, -4, 14, -4)"),
    ("DROOP_SHIFT     = 3", "DROOP_SHIFT     = 2"),
    ("history = window[:-1]", "history = window[1:]"),
    ("saturate(value)) for cycle, value in cascade_outputs", "value) for cycle, value in cascade_outputs"),
], ids=["outer_sign", "inner_sign", "centre_sign", "dropped_tap", "shift", "history_order", "no_clamp"])
def test_droop_known_answers_catch_slips(old, new):
    module = mutant(old, new)
    assert droop_misses(module["droop_filter"], module["decimate_cascade"])


# ---- both modes in one stream ------------------------------------------------

def test_base_mode_ignores_din2():
    generator = random.Random(9)
    stream = [Cycle(True, 0, 0, False)] * 4 + [Cycle(False, *item[1:], True) for item in random_stream(generator, 3000)]
    assert sinc3.stream_outputs(stream) == sinc3.comb_outputs((item.reset, item.bit) for item in stream)


@pytest.mark.parametrize("name", ["dec_tone", "dec_dc", "dec_runs", "dec_reset"])
def test_base_cases_read_as_before(name):
    cycles = sinc3.read_case(CASES / f"{name}.txt")
    assert sinc3.decimate_stream(cycles) == sinc3.decimate([(item.reset, item.bit) for item in cycles])


def test_last_reset_cycle_sets_the_mode():
    bits = random_stream(random.Random(2), 700)
    cascade = sinc3.cascade_outputs(RESET + bits)
    base = sinc3.comb_outputs([(True, 0)] * 4 + [item[:2] for item in bits])
    as_cycles = [Cycle(False, bit, bit2, False) for _, bit, bit2 in bits]

    def reset(*modes):
        return [Cycle(True, 0, 0, mode) for mode in modes]

    assert sinc3.stream_outputs(reset(False, False, False, True) + as_cycles) == cascade
    assert sinc3.stream_outputs(reset(True, True, True, False) + as_cycles) == base
    two = sinc3.stream_outputs(reset(True) * 4 + as_cycles + reset(False, True) + as_cycles)
    assert two[:len(cascade)] == cascade
    assert [(cycle - 702, value) for cycle, value in two[len(cascade):]] == cascade


# ---- case files ----------------------------------------------------------------

def test_case_round_trip_with_both_streams():
    cycles = [Cycle(True, 0, 0, True)] * 2 + [Cycle(True, 0, 0, False)] \
        + [Cycle(False, bit, bit2, False) for bit, bit2 in [(0, 0), (1, 0), (0, 1), (1, 1)]]
    text = sinc3.format_case(cycles, ["title"])
    assert text.splitlines()[1] == "RRr0123"
    assert sinc3.parse_case(text) == cycles


@pytest.mark.parametrize("text", ["RR4\n", "rr12x\n", "R 1\n"])
def test_bad_cascade_case_fails(text):
    with pytest.raises(sinc3.CaseError):
        sinc3.parse_case(text)


def test_cascade_cases_reach_full_scale_and_the_clamp():
    raw = values(sinc3.stream_outputs(sinc3.read_case(CASES / "dec_cascade_runs.txt")))
    assert max(raw) > WORD_MAX and min(raw) < WORD_MIN
    assert sum(value >= 2 ** 21 for value in raw) >= 3 and sum(value <= -2 ** 21 for value in raw) >= 3


def test_cascade_cases_hold_both_modes():
    cycles = sinc3.read_case(CASES / "dec_cascade_reset.txt")
    modes = {item.ord3 for item in cycles if item.reset}
    assert modes == {False, True}
    assert any(item.bit2 for item in cycles if not item.reset)


# ---- cascade bits of the generator -----------------------------------------

def test_first_stage_is_the_base_loop():
    u = dec_cases.sine(3000, 0.7, 2e3)
    first, _ = dec_cases.cascade_bits(u)
    base = dataclasses.replace(dec_cases.corner_cascade(), ord3=False)
    assert np.array_equal(first, base.run(u)[0])


def test_ideal_cascade_words_beat_the_base_words():
    """Compensated words of the ideal cascade at -6 dBFS, 1 kHz, 2^15 cycles.

    The droop filter's gain of 3 near 4 kHz lifts the folded shaped noise,
    so they read about 103 dB against 111 dB through the sinc4 alone.
    """
    count, settle = 2 ** 15, 1024
    tone = coherent_tone(1e3, count)
    first, second = modulate3(0.5 * FULL_SCALE * np.sin(2 * np.pi * tone / FCLK * np.arange(count + settle)))
    cycles = [(True, 0, 0)] + [(False, int(q1 > 0), int(q2 > 0)) for q1, q2 in zip(first, second)]
    cascade = np.array(values(sinc3.cascade_outputs(cycles)), float)[-(count // DECIMATION):]
    base = np.array(values(sinc3.comb_outputs([item[:2] for item in cycles])), float)[-(count // DECIMATION):]
    word_rate = FCLK / DECIMATION
    assert 100 < measure.sndr_db(cascade, word_rate, tone) < 106
    assert measure.sndr_db(base, word_rate, tone) < 92


# ---- through Icarus -------------------------------------------------------------

from test_sinc3 import command  # noqa: E402


def test_cascade_bench_on_the_rtl(tmp_path):
    result, figures = command("bench", "tests/cases/dec_cascade_runs.txt", "tests/cases/dec_cascade_reset.txt",
                              "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {"errors": 0, "words": 67 + 45}


def test_reset_test_in_both_modes(tmp_path):
    result, figures = command("reset", "tests/cases/dec_dc.txt", "tests/cases/dec_cascade_dc.txt",
                              "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {"unknown_bits": 0, "samples": 2 * (2564 + 4 + 3)}
