# ------------------------------------------------------------------------
# decbench.py  Icarus benches of the kv_sinc3 decimator
# ------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from kurvane.sinc3 import WORD_BITS, CaseError, decimate_stream, read_case

RTL      = "rtl/kv_sinc3.sv"
BENCH_TB = "benches/dec_tb.sv"
RESET_TB = "benches/dec_reset_tb.sv"
TIMEOUT  = 300      # seconds for one compile or simulation


class BenchError(RuntimeError):
    pass


# ---- Icarus ---------------------------------------------------------------

def run_tool(command):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took over {TIMEOUT} s") from None
    if result.returncode != 0:
        detail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} exited with {result.returncode}: " + " | ".join(detail))
    return result.stdout


def compile_bench(testbench, folder):
    image = folder / (Path(testbench).stem + ".vvp")
    if image.exists():
        image.unlink()
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), testbench, RTL])
    return image


# ---- self-checking bench --------------------------------------------------

STROBE = re.compile(r"(\d+) ([01xzXZ]) ([01xzXZ]+)")


def read_words(path, cycles):
    """Strobes that dec_tb wrote, as {cycle: word}, None for a word with unknown bits.

    The file must end with the bench's own count of cycles, equal to the case's,
    so a simulation that stopped early fails.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not lines or not lines[-1].startswith("end "):
        raise BenchError(f"{path}: truncated, no end line")
    if lines[-1] != f"end {cycles}":
        raise BenchError(f"{path}: ended after {lines[-1][4:]!r} cycles of {cycles}")

    words = {}
    for number, line in enumerate(lines[:-1], 1):
        match = STROBE.fullmatch(line.strip())
        if not match or len(match.group(3)) != WORD_BITS:
            raise BenchError(f"{path}:{number}: unreadable line {line!r}")
        cycle, valid, bits = int(match.group(1)), match.group(2), match.group(3)
        if cycle in words or (words and cycle < max(words)):
            raise BenchError(f"{path}:{number}: cycle {cycle} out of order")
        if valid != "1" or set(bits) - {"0", "1"}:
            words[cycle] = None
        else:
            value = int(bits, 2)
            words[cycle] = value - (1 << WORD_BITS) if bits[0] == "1" else value
    return words


def compare(expected, observed):
    """Errors over the expected words: a wrong, unknown or missing word, or a strobe out of turn."""
    wanted = dict(expected)
    errors = sum(1 for cycle, word in wanted.items() if observed.get(cycle) != word)
    errors += sum(1 for cycle in observed if cycle not in wanted)
    return errors, len(wanted)


def check_case(case_path, words_path):
    cycles = read_case(case_path)
    return compare(decimate_stream(cycles), read_words(words_path, len(cycles)))


def bench(args):
    folder = run_folder(args)
    image = compile_bench(BENCH_TB, folder)

    total_errors = total_words = 0
    for case_path in args.cases:
        read_case(case_path)
        words_path = folder / (Path(case_path).stem + ".words")
        if words_path.exists():
            words_path.unlink()
        run_tool(["vvp", "-n", str(image), f"+case={case_path}", f"+words={words_path}"])
        errors, words = check_case(case_path, words_path)
        print(f"{Path(case_path).name}: {words} words, {errors} errors")
        total_errors += errors
        total_words += words

    print(f"errors = {total_errors}")
    print(f"words = {total_words}")


def check(args):
    errors, words = check_case(args.case, args.words)
    print(f"errors = {errors}")
    print(f"words = {words}")


# ---- reset test -----------------------------------------------------------

def read_reset_log(text):
    """unknown_bits and samples from dec_reset_tb's output, which must reach its end line."""
    figures = dict(re.findall(r"^(samples|unknown_bits) = (\d+)$", text, re.MULTILINE))
    ended = re.search(r"^end (\d+)$", text, re.MULTILINE)
    if not ended or set(figures) != {"samples", "unknown_bits"}:
        raise BenchError("reset test output is truncated")
    samples, unknown = int(figures["samples"]), int(figures["unknown_bits"])
    if samples == 0 or samples != int(ended.group(1)):
        raise BenchError(f"reset test sampled {samples} of {ended.group(1)} cycles")
    return unknown, samples


def reset(args):
    image = compile_bench(RESET_TB, run_folder(args))

    total_unknown = total_samples = 0
    for case_path in args.cases:
        read_case(case_path)
        unknown, samples = read_reset_log(run_tool(["vvp", "-n", str(image), f"+case={case_path}"]))
        print(f"{Path(case_path).name}: {samples} samples, {unknown} unknown bits")
        total_unknown += unknown
        total_samples += samples

    print(f"samples = {total_samples}")
    print(f"unknown_bits = {total_unknown}")


# ---- entry point ------------------------------------------------------------

def run_folder(args):
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def parser():
    top = argparse.ArgumentParser(prog="python3 -m kurvane.decbench")
    kinds = top.add_subparsers(dest="kind", required=True)

    run = kinds.add_parser("bench", help="every case through the RTL against the reference")
    run.add_argument("cases", nargs="+")
    run.add_argument("--dir", default="build/dec")
    run.set_defaults(handler=bench)

    one = kinds.add_parser("check", help="one simulation output against its case")
    one.add_argument("--case", required=True)
    one.add_argument("--words", required=True)
    one.set_defaults(handler=check)

    test = kinds.add_parser("reset", help="unknown output bits after reset")
    test.add_argument("cases", nargs="+")
    test.add_argument("--dir", default="build/dec")
    test.set_defaults(handler=reset)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.handler(args)
    except (BenchError, CaseError) as error:
        print(f"kurvane.decbench {args.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
