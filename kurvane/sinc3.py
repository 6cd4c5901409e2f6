# ------------------------------------------------------------------------
# sinc3.py  reference for the kv_sinc3 decimator
# ------------------------------------------------------------------------
DECIMATION = 128
WORD_BITS  = 22
WORD_MAX   = 2 ** (WORD_BITS - 1) - 1
WORD_MIN   = -2 ** (WORD_BITS - 1)
LATENCY    = 3      # clock edges from a bit's edge to the edge that loads its last word
FULL_SCALE = DECIMATION ** 3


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


def weights():
    """Impulse response of the decimator: three boxcars of DECIMATION taps."""
    taps = [1] * DECIMATION
    for _ in range(2):
        longer = [0] * (len(taps) + DECIMATION - 1)
        for start in range(DECIMATION):
            for index, tap in enumerate(taps):
                longer[start + index] += tap
        taps = longer
    return taps


# ---- case files ----------------------------------------------------------

def parse_case(text, name="case"):
    """(reset, bit) per cycle from a case file: 0, 1, or r for a reset cycle."""
    cycles = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        for symbol in line:
            if symbol == "r":
                cycles.append((True, 0))
            elif symbol in "01":
                cycles.append((False, int(symbol)))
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


def format_case(cycles, title, width=64):
    symbols = "".join("r" if reset else str(int(bit)) for reset, bit in cycles)
    lines = [f"# {line}" for line in title]
    lines += [symbols[start:start + width] for start in range(0, len(symbols), width)]
    return "\n".join(lines) + "\n"
