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


def read_sweep(path):
    """Amplitude, base SNDR and chopped SNDR of a sweep."""
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 3:
        raise SystemExit(f"{path}: fewer than two sweep points of three columns")
    return data[:, 0], data[:, 1], data[:, 2]


def spectrum_dbfs(bits, fs=model.FCLK):
    """Power spectrum of a bitstream in dB against a full-scale sine."""
    window = measure.blackman_harris(bits.size)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    power /= (np.sum(window) / 2) ** 2
    return np.fft.rfftfreq(bits.size, 1 / fs), 10 * np.log10(np.maximum(power, 1e-30))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="run folder of sndr_sweep, holding one folder per corner")
    parser.add_argument("--corners", nargs=2, metavar=("TYPICAL", "WORST"), required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    # ---- SNDR against amplitude ----
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, marker in zip(args.corners, ("o", "s")):
        level, sndr, chopped = read_sweep(os.path.join(args.runs, corner, "sndr_sweep.csv"))
        axes.plot(level, sndr, "-" + marker, markersize=3, label=f"model, {corner}")
        axes.plot(level, chopped, "--" + marker, markersize=3, fillstyle="none",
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


if __name__ == "__main__":
    main()
