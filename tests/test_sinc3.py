# ------------------------------------------------------------------------
# test_sinc3.py  decimator reference and its Icarus bench
# ------------------------------------------------------------------------
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from kurvane import decbench, sinc3
from kurvane.decbench import BenchError
from kurvane.sinc3 import DECIMATION, WORD_MAX, WORD_MIN

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RESET = [(True, 0)] * 4

# Words after a reset into a constant input: the third integrator holds
# (m - 1) m (m + 1) / 6 after m edges, and the strobe reads it after 126.
# The third word misses the oldest tap (weight 1) and the fourth is settled.
FIRST_WORD  = 125 * 126 * 127 // 6                              # 333375
SECOND_WORD = 253 * 254 * 255 // 6 - 3 * FIRST_WORD             # 1731010
THIRD_WORD  = 2 ** 21 - 1


def run(cycles, bit):
    return [(False, bit)] * cycles


def values(words):
    return [word for _, word in words]


# ---- known answers -------------------------------------------------------

def known_answer_misses(decimate, comb_outputs):
    """Known answers that an implementation of the decimator gets wrong."""
    misses = []
    ones = values(decimate(RESET + run(6 * DECIMATION, 1)))
    zeros = values(decimate(RESET + run(6 * DECIMATION, 0)))
    raw = values(comb_outputs(RESET + run(6 * DECIMATION, 1)))
    half = values(decimate(RESET + [(False, bit) for bit in [1, 1, 1, 0] * 2 * DECIMATION]))

    if ones[:3] != [FIRST_WORD, SECOND_WORD, THIRD_WORD]:
        misses.append("ones: first three words")
    if raw[3:] != [2 ** 21] * 3:
        misses.append("ones: unclamped result")
    if ones[3:] != [WORD_MAX] * 3:
        misses.append("ones: clamped word")
    if zeros != [-FIRST_WORD, -SECOND_WORD, -THIRD_WORD] + [WORD_MIN] * 3:
        misses.append("zeros")
    if half[3:] != [2 ** 20] * 5:
        misses.append("three ones in four")
    return misses


def test_reference_known_answers():
    assert known_answer_misses(sinc3.decimate, sinc3.comb_outputs) == []
    assert WORD_MAX == 2 ** 21 - 1 and WORD_MIN == -2 ** 21


def mutant(old, new):
    """The reference with one slip, loaded from its own source."""
    source = Path(sinc3.__file__).read_text()
    assert source.count(old) == 1, f"{old!r} is not in the reference"
    namespace = {"__name__": "sinc3_mutant"}
    exec(compile(source.replace(old, new), "sinc3_mutant", "exec"), namespace)
    return namespace


@pytest.mark.parametrize("old, new", [
    ("sample = 1 if bit else -1", "sample = -1 if bit else 1"),
    ("comb3 = comb2 - delay3\n            delay1", "comb3 = comb2\n            delay1"),
    ("integ2 + integ1, integ3 + integ2\n", "integ2 + integ1, integ3 + integ1\n"),
    ("saturate(value)) for cycle, value in comb_outputs", "value) for cycle, value in comb_outputs"),
    ("delay1, delay2, delay3 = integ3, comb1, comb2", "delay1, delay2, delay3 = integ3, comb1, comb1"),
], ids=["swapped_sign", "missing_comb", "missing_integrator", "no_clamp", "wrong_delay"])
def test_known_answers_catch_slips(old, new):
    module = mutant(old, new)
    assert known_answer_misses(module["decimate"], module["comb_outputs"])


def test_weights():
    taps = sinc3.weights()
    assert len(taps) == 3 * DECIMATION - 2
    assert sum(taps) == DECIMATION ** 3
    assert max(taps) == 3 * DECIMATION ** 2 // 4
    assert taps == taps[::-1]


def test_reference_matches_convolution():
    """The recursive form against the convolution with the weights, across resets."""
    generator = random.Random(7)
    cycles = RESET + [(False, generator.randint(0, 1)) for _ in range(1300)] \
        + [(True, 0)] * 3 + [(False, generator.randint(0, 1)) for _ in range(900)]
    taps = sinc3.weights()

    expected = []
    last_reset = 0
    for cycle, (reset, _) in enumerate(cycles):
        if reset:
            last_reset = cycle
            continue
        if (cycle - last_reset) % DECIMATION != 0:
            continue
        newest = cycle - sinc3.LATENCY
        total = sum(tap * (1 if cycles[newest - index][1] else -1)
                    for index, tap in enumerate(taps) if newest - index > last_reset)
        expected.append((cycle, sinc3.saturate(total)))

    assert sinc3.decimate(cycles) == expected
    assert len(expected) == 1300 // DECIMATION + 900 // DECIMATION


def test_strobe_cycles():
    words = sinc3.decimate(RESET + run(3 * DECIMATION, 1) + [(True, 0)] * 2 + run(2 * DECIMATION, 0))
    first, second = len(RESET), len(RESET) + 3 * DECIMATION + 2
    assert [cycle for cycle, _ in words] == [first + 127, first + 255, first + 383,
                                             second + 127, second + 255]


def test_stream_must_start_in_reset():
    with pytest.raises(sinc3.CaseError):
        sinc3.decimate(run(300, 1))


# ---- case files ----------------------------------------------------------

def test_case_round_trip():
    cycles = RESET + run(70, 1) + [(True, 0)] + run(5, 0)
    assert sinc3.parse_case(sinc3.format_case(cycles, ["title"])) == [sinc3.as_cycle(item) for item in cycles]


@pytest.mark.parametrize("text", ["", "# only a title\n", "rr10a1\n"])
def test_bad_case_fails(text):
    with pytest.raises(sinc3.CaseError):
        sinc3.parse_case(text)


def test_cases_are_the_generator_output(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "scripts/dec_cases.py", str(tmp_path)], cwd=ROOT,
                   env=environment, check=True, timeout=120)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == ["dec_cascade_dc.txt", "dec_cascade_reset.txt", "dec_cascade_runs.txt",
                       "dec_cascade_tone.txt", "dec_dc.txt", "dec_reset.txt", "dec_runs.txt", "dec_tone.txt"]
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_cases_reach_full_scale():
    raw = values(sinc3.stream_outputs(sinc3.read_case(CASES / "dec_runs.txt")))
    assert raw.count(2 ** 21) >= 3 and raw.count(-2 ** 21) >= 3
    total = sum(len(sinc3.decimate_stream(sinc3.read_case(CASES / name)))
                for name in ["dec_dc.txt", "dec_reset.txt", "dec_runs.txt", "dec_tone.txt"])
    assert total >= 64


# ---- bench output --------------------------------------------------------

def strobe(cycle, word, valid="1"):
    return f"{cycle} {valid} {word & (2 ** 22 - 1):022b}"


def write_words(path, lines, cycles):
    path.write_text("\n".join(lines + [f"end {cycles}"]) + "\n")


def test_read_words(tmp_path):
    path = tmp_path / "case.words"
    write_words(path, [strobe(131, 333375), strobe(259, -2 ** 21), strobe(387, 5, valid="x")], 400)
    assert decbench.read_words(path, 400) == {131: 333375, 259: -2 ** 21, 387: None}


def test_unknown_bits_are_errors(tmp_path):
    path = tmp_path / "case.words"
    write_words(path, [strobe(131, 333375), "259 1 01x0000000000000000000"], 400)
    observed = decbench.read_words(path, 400)
    assert decbench.compare([(131, 333375), (259, 7)], observed) == (1, 2)


def test_compare_counts_wrong_missing_and_extra_words():
    expected = [(131, 1), (259, 2), (387, 3)]
    assert decbench.compare(expected, {131: 1, 259: 2, 387: 3}) == (0, 3)
    assert decbench.compare(expected, {131: 1, 259: -2, 387: 3}) == (1, 3)
    assert decbench.compare(expected, {131: 1, 387: 3}) == (1, 3)
    assert decbench.compare(expected, {131: 1, 259: 2, 300: 9, 387: 3}) == (1, 3)
    assert decbench.compare(expected, {}) == (3, 3)


def test_missing_output_fails(tmp_path):
    with pytest.raises(BenchError):
        decbench.read_words(tmp_path / "absent.words", 400)


@pytest.mark.parametrize("lines", [
    [strobe(131, 1)],                                   # no end line
    [strobe(131, 1), "end 200"],                        # stopped early
    [strobe(131, 1), "end"],
    [],                                                 # empty file
    [strobe(131, 1)[:-3], "end 400"],                   # cut word
    [strobe(259, 1), strobe(131, 1), "end 400"],        # out of order
])
def test_truncated_output_fails(tmp_path, lines):
    path = tmp_path / "case.words"
    path.write_text("\n".join(lines) + ("\n" if lines else ""))
    with pytest.raises(BenchError):
        decbench.read_words(path, 400)


@pytest.mark.parametrize("text", [
    "samples = 10\nunknown_bits = 0\n",                 # no end line
    "samples = 10\nend 10\n",                           # no count
    "samples = 0\nunknown_bits = 0\nend 0\n",           # nothing sampled
    "samples = 9\nunknown_bits = 0\nend 10\n",
])
def test_truncated_reset_log_fails(text):
    with pytest.raises(BenchError):
        decbench.read_reset_log(text)


def test_reset_log():
    assert decbench.read_reset_log("samples = 10\nunknown_bits = 3\nend 10\n") == (3, 10)


# ---- through Icarus ------------------------------------------------------

def command(*arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "kurvane.decbench", *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    return result, figures


def test_bench_on_the_rtl(tmp_path):
    result, figures = command("bench", "tests/cases/dec_runs.txt", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {"errors": 0, "words": 22}

    # the same output, cut short, must fail
    words = tmp_path / "dec_runs.words"
    cut = tmp_path / "cut.words"
    cut.write_text("\n".join(words.read_text().splitlines()[:10]) + "\n")
    result, figures = command("check", "--case", "tests/cases/dec_runs.txt", "--words", str(cut))
    assert result.returncode != 0
    assert "kurvane.decbench check:" in result.stderr
    assert not figures


def test_reset_test_on_the_rtl(tmp_path):
    result, figures = command("reset", "tests/cases/dec_dc.txt", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["unknown_bits"] == 0
    assert figures["samples"] == 2564 + 4 + 3


def test_bench_fails_on_a_missing_case(tmp_path):
    result, figures = command("bench", "tests/cases/absent.txt", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert not figures
