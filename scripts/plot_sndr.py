# ------------------------------------------------------------------------
# plot_sndr.py  model SNDR against amplitude, and its spectrum
# ------------------------------------------------------------------------
import argparse
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kurvane import measure, model


MODES = (("words_db", "base"), ("words_chop_db", "chop = 1"), ("words_casc_db", "ord3 = 1"),
         ("words_chop_casc_db", "chop = 1, ord3 = 1"))


def read_sweep(path):
    """Columns of a sweep by name: amplitude, the bitstream's SNDR in the base
    and chopped modes, and the words' SNDR in each mode."""
    with open(path, encoding="ascii") as stream:
        names = stream.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    wanted = ["amplitude_dbfs", "sndr_db", "sndr_chop_db"] + [name for name, _ in MODES]
    missing = [name for name in wanted if name not in names]
    if data.shape[0] < 2 or missing or data.shape[1] != len(names):
        raise SystemExit(f"{path}: fewer than two sweep points, or columns missing: {missing}")
    return {name: data[:, index] for index, name in enumerate(names)}


def spectrum_dbfs(samples, fs=model.FCLK):
    """Power spectrum of a bitstream or of words in dB against a full-scale sine."""
    window = measure.blackman_harris(samples.size)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    power /= (np.sum(window) / 2) ** 2
    return np.fft.rfftfreq(samples.size, 1 / fs), 10 * np.log10(np.maximum(power, 1e-30))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="run folder of sndr_sweep, holding one folder per corner")
    parser.add_argument("--corners", nargs=2, metavar=("TYPICAL", "WORST"), required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    # ---- SNDR against amplitude ----
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, marker in zip(args.corners, ("o", "s")):
        sweep = read_sweep(os.path.join(args.runs, corner, "sndr_sweep.csv"))
        level = sweep["amplitude_dbfs"]
        axes.plot(level, sweep["sndr_db"], "-" + marker, markersize=3, label=f"model, {corner}")
        axes.plot(level, sweep["sndr_chop_db"], "--" + marker, markersize=3, fillstyle="none",
                  label=f"model, {corner}, chop = 1")
    axes.set_xlabel("input amplitude (dBFS, 1 kHz)")
    axes.set_ylabel("SNDR, 20 Hz to 4 kHz (dB)")
    axes.axhline(80, color="grey", linewidth=0.8, linestyle="--")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "sndr_amplitude.png"))

    # ---- spectrum at -6 dBFS, worst corner ----
    worst = args.corners[1]
    bits = np.load(os.path.join(args.runs, worst, "spectrum_bits.npy")).astype(float)
    frequency, level = spectrum_dbfs(bits)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5)
    axes.axvspan(*model.BAND, color="grey", alpha=0.15)
    axes.set_xlim(10, model.FCLK / 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS, Blackman-Harris)")
    axes.set_title(f"model, {worst}, -6 dBFS tone, 2^16 cycles", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "model_spectrum.png"))

    # ---- word SNDR of every mode against amplitude, worst corner ----
    sweep = read_sweep(os.path.join(args.runs, worst, "sndr_sweep.csv"))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for (name, label), style in zip(MODES, ("-o", "--s", "-^", "--v")):
        axes.plot(sweep["amplitude_dbfs"], sweep[name], style, markersize=3, label=label)
    axes.set_xlabel("input amplitude (dBFS, 1 kHz)")
    axes.set_ylabel("SNDR of the words, 20 Hz to 4 kHz (dB)")
    axes.set_title(f"model, {worst}, reference decimator", fontsize=9)
    axes.axhline(86, color="grey", linewidth=0.8, linestyle="--")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "sndr_modes.png"))

    # ---- chopped cascade's words at -6 dBFS, worst corner ----
    words = np.load(os.path.join(args.runs, worst, "spectrum_words.npy")).astype(float)
    frequency, level = spectrum_dbfs(words, model.FCLK / 128)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_xlim(0, model.FCLK / 256)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS, Blackman-Harris)")
    axes.set_title(f"model, {worst}, chop = 1, ord3 = 1, -6 dBFS, {words.size} words", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "cascade_word_spectrum.png"))


if __name__ == "__main__":
    main()
