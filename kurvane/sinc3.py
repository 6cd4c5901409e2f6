# ------------------------------------------------------------------------
# sinc3.py  reference for the kv_sinc3 decimator
# ------------------------------------------------------------------------
from collections import namedtuple

DECIMATION = 128
WORD_BITS  = 22
WORD_MAX   = 2 ** (WORD_BITS - 1) - 1
WORD_MIN   = -2 ** (WORD_BITS - 1)
LATENCY    = 3      # clock edges from a bit's edge to the edge that loads its last word
FULL_SCALE = DECIMATION ** 3

# ---- cascade mode (ord3 = 1) ---------------------------------------------
CASCADE_GAIN       = 8      # weight of q2's second difference in Y
CASCADE_SHIFT      = 7      # sinc4 gain 2^28 down to the base mode's 2^21
CASCADE_LATENCY    = 4      # clock edges from a sample of Y to the edge that loads its last word
CASCADE_FULL_SCALE = DECIMATION ** 4 >> CASCADE_SHIFT

# Droop compensation of the cascade words, in eighths:
# w[k] = (x[k] + x[k-4]) / 8 - (x[k-1] + x[k-3]) / 2 + 7 x[k-2] / 4
DROOP_TAPS      = (1, -4, 14, -4, 1)
DROOP_SHIFT     = 3
CASCADE_PARTIAL = 8      # words after a reset whose window reaches back before it

Cycle = namedtuple("Cycle", "reset bit bit2 ord3")


class CaseError(ValueError):
    pass


def saturate(value):
    return max(WORD_MIN, min(WORD_MAX, value))


def comb_outputs(cycles):
    """Unclamped results of kv_sinc3 as (cycle, value), one for each strobe.

    cycles holds (reset, bit) for each rising clock edge, bit 1 meaning +1.
    Integers are unbounded, so nothing wraps.
    """
    cycles = list(cycles)
    if not cycles or not cycles[0][0]:
        raise CaseError("a stream must start with reset asserted")

    results = []
    for cycle, (reset, bit) in enumerate(cycles):
        if reset:
            integ1 = integ2 = integ3 = 0
            delay1 = delay2 = delay3 = 0
            phase = 0
            continue

        # combs, once every DECIMATION cycles
        if phase == DECIMATION - 1:
            comb1 = integ3 - delay1
            comb2 = comb1 - delay2
            comb3 = comb2 - delay3
            delay1, delay2, delay3 = integ3, comb1, comb2
            results.append((cycle, comb3))

        # integrators
        sample = 1 if bit else -1
        integ1, integ2, integ3 = integ1 + sample, integ2 + integ1, integ3 + integ2
        phase = (phase + 1) % DECIMATION
    return results


def decimate(cycles):
    """Strobed words of kv_sinc3 as (cycle, word), clamped to 22 bits."""
    return [(cycle, saturate(value)) for cycle, value in comb_outputs(cycles)]


# ---- cascade mode ----------------------------------------------------------

def level(bit):
    if bit not in (0, 1):
        raise CaseError(f"a bit must be 0 or 1, not {bit!r}")
    return 1 if bit else -1


def cascade_sample(first_last, second, second_last, second_before):
    """Y[n] = q1[n-1] - 8 (q2[n] - 2 q2[n-1] + q2[n-2]) from levels +-1 (0 before reset)."""
    return first_last - CASCADE_GAIN * (second - 2 * second_last + second_before)


def cascade_samples(bits, bits2):
    """Y for each edge after a reset, from the bits of dout (q1) and dout2 (q2).

    Bits before the reset count as zero, so the first two samples are partial.
    """
    first_last = second_last = second_before = 0
    samples = []
    for bit, bit2 in zip(bits, bits2, strict=True):
        second = level(bit2)
        samples.append(cascade_sample(first_last, second, second_last, second_before))
        first_last, second_last, second_before = level(bit), second, second_last
    return samples


def sinc4_outputs(cycles):
    """Shifted sinc4 results of kv_sinc3 with ord3 = 1 as (cycle, value), one for each strobe.

    cycles holds (reset, bit, bit2) for each rising clock edge, bit from dout
    (q1) and bit2 from dout2 (q2), 1 meaning +1. The sinc4 result is shifted
    right by CASCADE_SHIFT, which rounds toward minus infinity, so the values
    are on CASCADE_FULL_SCALE, the same 2^21 as FULL_SCALE.
    """
    cycles = list(cycles)
    if not cycles or not cycles[0][0]:
        raise CaseError("a stream must start with reset asserted")

    results = []
    for cycle, (reset, bit, bit2) in enumerate(cycles):
        if reset:
            integ1 = integ2 = integ3 = integ4 = 0
            delay1 = delay2 = delay3 = delay4 = 0
            first_last = second_last = second_before = 0
            phase = 0
            continue

        # combs, once every DECIMATION cycles
        if phase == DECIMATION - 1:
            comb1 = integ4 - delay1
            comb2 = comb1 - delay2
            comb3 = comb2 - delay3
            comb4 = comb3 - delay4
            delay1, delay2, delay3, delay4 = integ4, comb1, comb2, comb3
            results.append((cycle, comb4 >> CASCADE_SHIFT))

        # cancellation
        second = level(bit2)
        sample = cascade_sample(first_last, second, second_last, second_before)
        first_last, second_last, second_before = level(bit), second, second_last

        # integrators
        integ1, integ2, integ3, integ4 = (integ1 + sample, integ2 + integ1,
                                          integ3 + integ2, integ4 + integ3)
        phase = (phase + 1) % DECIMATION
    return results


def droop_filter(values):
    """The droop compensation over the sinc4 results of one run from reset.

    The history before the run is zero, and the sum in eighths is shifted
    right by DROOP_SHIFT, which rounds toward minus infinity.
    """
    history = [0] * (len(DROOP_TAPS) - 1)
    filtered = []
    for value in values:
        window = [value] + history
        filtered.append(sum(tap * item for tap, item in zip(DROOP_TAPS, window)) >> DROOP_SHIFT)
        history = window[:-1]
    return filtered


def cascade_outputs(cycles):
    """Unclamped words of kv_sinc3 with ord3 = 1 as (cycle, value), one for each strobe.

    The sinc4 results of sinc4_outputs go through droop_filter, whose history
    every reset clears, so the words keep their strobes and lag the sinc4 by
    two words.
    """
    cycles = list(cycles)
    if not cycles or not cycles[0][0]:
        raise CaseError("a stream must start with reset asserted")

    results = []
    for start, end in runs(cycles):
        outputs = sinc4_outputs(cycles[start:end])
        filtered = droop_filter([value for _, value in outputs])
        results += [(start + cycle, value) for (cycle, _), value in zip(outputs, filtered)]
    return results


def decimate_cascade(cycles):
    """Strobed words of kv_sinc3 with ord3 = 1 as (cycle, word), clamped to 22 bits."""
    return [(cycle, saturate(value)) for cycle, value in cascade_outputs(cycles)]


def weights(order=3):
    """Impulse response of the decimator: order boxcars of DECIMATION taps."""
    taps = [1] * DECIMATION
    for _ in range(order - 1):
        longer = [0] * (len(taps) + DECIMATION - 1)
        for start in range(DECIMATION):
            for index, tap in enumerate(taps):
                longer[start + index] += tap
        taps = longer
    return taps


# ---- streams of both modes -----------------------------------------------

def runs(cycles):
    """(start, end) of each run of a stream, from its first reset cycle to the next run's."""
    starts = [cycle for cycle, item in enumerate(cycles)
              if item[0] and (cycle == 0 or not cycles[cycle - 1][0])]
    return list(zip(starts, starts[1:] + [len(cycles)]))


def as_cycle(item):
    """A Cycle from (reset, bit) or from (reset, bit, bit2, ord3)."""
    if len(item) == 2:
        return Cycle(bool(item[0]), item[1], 0, False)
    if len(item) == 4:
        return Cycle(bool(item[0]), *item[1:])
    raise CaseError(f"a cycle holds (reset, bit) or (reset, bit, bit2, ord3), not {item!r}")


def stream_outputs(cycles):
    """Unclamped results as (cycle, value) for a stream that may change mode.

    ord3 is taken in reset cycles only, and the last reset cycle before the
    bits sets the mode until the next reset, as kv_sinc3 latches it.
    """
    cycles = [as_cycle(item) for item in cycles]
    if not cycles or not cycles[0].reset:
        raise CaseError("a stream must start with reset asserted")

    results = []
    for start, end in runs(cycles):
        segment = cycles[start:end]
        cascade = [item.ord3 for item in segment if item.reset][-1]
        if cascade:
            outputs = cascade_outputs((item.reset, item.bit, item.bit2) for item in segment)
        else:
            outputs = comb_outputs((item.reset, item.bit) for item in segment)
        results += [(start + cycle, value) for cycle, value in outputs]
    return results


def decimate_stream(cycles):
    """Strobed words as (cycle, word) for a stream that may change mode, clamped to 22 bits."""
    return [(cycle, saturate(value)) for cycle, value in stream_outputs(cycles)]


# ---- case files ----------------------------------------------------------
# One symbol a rising clock edge, lines of any length, # starts a comment line.
#   r, R     reset cycle with ord3 = 0 or 1 (bits unused)
#   0 ... 3  bit + 2 bit2: din in the low bit, din2 in the high bit
# Files of the base mode hold only r, 0 and 1, so din2 stays 0 there.

RESET_SYMBOLS = {"r": False, "R": True}


def parse_case(text, name="case"):
    """Cycle(reset, bit, bit2, ord3) per clock edge from a case file; ord3 is False outside reset."""
    cycles = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        for symbol in line:
            if symbol in RESET_SYMBOLS:
                cycles.append(Cycle(True, 0, 0, RESET_SYMBOLS[symbol]))
            elif symbol in "0123":
                cycles.append(Cycle(False, int(symbol) & 1, int(symbol) >> 1, False))
            else:
                raise CaseError(f"{name}:{number}: unexpected symbol {symbol!r}")
    if not cycles:
        raise CaseError(f"{name}: no cycles")
    return cycles


def read_case(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CaseError(f"{path}: {error.strerror}") from None
    return parse_case(text, str(path))


def case_symbol(item):
    item = as_cycle(item)
    if item.reset:
        return "R" if item.ord3 else "r"
    return str(int(item.bit) + 2 * int(item.bit2))


def format_case(cycles, title, width=64):
    symbols = "".join(case_symbol(item) for item in cycles)
    lines = [f"# {line}" for line in title]
    lines += [symbols[start:start + width] for start in range(0, len(symbols), width)]
    return "\n".join(lines) + "\n"
