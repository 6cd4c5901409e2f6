# ------------------------------------------------------------------------
# plot_mod.py  y1, y2 and bitstream of a modulator run
# ------------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kurvane.spicedata import read_wrdata


def main(data_path, png_path, cycles=64):
    table = read_wrdata(data_path, require=("v(xdut.p1)", "v(rst)", "v(dout)", "v(xdut.y1p)",
                                            "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)"))
    time = table.scale
    reset = table["v(rst)"]
    asserted = np.argmax(reset > 0.5 * reset.max())
    release = time[asserted + np.argmax(reset[asserted:] < 0.5 * reset.max())]
    shown = (time > release - 2e-6) & (time < release + cycles / 1.024e6)
    microseconds = (time[shown] - release) * 1e6

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=80)
    axes[0].plot(microseconds, table.difference("v(xdut.y1p)", "v(xdut.y1n)")[shown], lw=0.8)
    axes[0].set_ylabel("y1 (V)")
    axes[1].plot(microseconds, table.difference("v(xdut.y2p)", "v(xdut.y2n)")[shown], lw=0.8)
    axes[1].set_ylabel("y2 (V)")
    axes[2].plot(microseconds, table["v(dout)"][shown], lw=0.8)
    axes[2].set_ylabel("dout (V)")
    axes[2].set_xlabel("time after reset release (us)")
    axes[0].set_title("kv_mod, schematic with kv_ota1 extracted, tt, +0.45 V DC input (mod_dc)")
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
