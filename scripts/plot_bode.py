# ------------------------------------------------------------------------
# plot_bode.py  OTA1 gain and phase, schematic against extracted
# ------------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kurvane.spicedata import read_wrdata


def crossover(frequency, gain_db, phase_deg):
    """Unity-gain frequency and the phase there, by interpolation in log frequency."""
    below = np.nonzero(gain_db < 0)[0]
    if below.size == 0:
        return None, None
    k = below[0]
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    log_f = np.log10(frequency[k - 1]) + fraction * (np.log10(frequency[k]) - np.log10(frequency[k - 1]))
    phase = phase_deg[k - 1] + fraction * (phase_deg[k] - phase_deg[k - 1])
    return 10 ** log_f, phase


def main(png_path, corner, *pairs):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=80)
    for pair in pairs:
        label, path = pair.split("=", 1)
        table = read_wrdata(path, require=("gain_curve", "phase_curve"), min_points=50)
        frequency = table.scale
        gain = table["gain_curve"]
        phase = np.unwrap(np.radians(table["phase_curve"])) * 180 / np.pi
        unity, phase_there = crossover(frequency, gain, phase)
        if unity is not None:
            label = f"{label}: {gain[0]:.1f} dB, unity at {unity / 1e6:.1f} MHz"
            print(f"{pair.split('=')[0]}: dc gain {gain[0]:.2f} dB, unity {unity / 1e6:.2f} MHz, "
                  f"phase there {phase_there:.1f} deg")
        axes[0].semilogx(frequency, gain, lw=1.0, label=label)
        axes[1].semilogx(frequency, phase, lw=1.0)
    axes[0].set_ylabel("gain (dB)")
    axes[0].grid(True, which="both", lw=0.3)
    axes[0].legend(fontsize=8)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[1].grid(True, which="both", lw=0.3)
    axes[0].set_title(f"kv_ota1 in the p2 network, {corner} (ota1_ac)")
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(*sys.argv[1:])
