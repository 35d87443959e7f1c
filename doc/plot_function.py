"""Plot the whole-circuit run at tt: differential output, done and the trim code."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(data_path, png_path):
    table = np.loadtxt(data_path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 9 or len(table) < 100:
        sys.exit(f"{data_path}: expected time and 8 columns, got {table.shape}")
    time_us = table[:, 0] * 1e6
    vout, done, bits = table[:, 1], table[:, 2], table[:, 3:9]
    threshold = 0.5 * bits.max()
    high = bits > threshold
    magnitude = high[:, 1:] @ np.array([16, 8, 4, 2, 1])
    code = np.where(high[:, 0], -magnitude, magnitude)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    axes[0].plot(time_us, vout * 1e3, lw=0.8)
    axes[0].set_ylabel("outp - outn (mV)")
    axes[1].plot(time_us, done, lw=0.8)
    axes[1].set_ylabel("done (V)")
    axes[2].step(time_us, code, where="post", lw=0.8)
    axes[2].set_ylabel("trim code")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("zifamp, tt, schematic, mismatch sample 1")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_function.py DATA PNG")
    main(sys.argv[1], sys.argv[2])
