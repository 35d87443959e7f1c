"""Plot the whole-circuit run at tt: output against the input times the gain, done and the trim code."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

GAIN = 4
# the buffers of t5..t0 switch a few ns apart, so a code shorter than this is a passing mix of old and new bits
SETTLED = 20e-9


def settled_code(time, code, settled=SETTLED):
    """The code with every run shorter than settled replaced by the run before it."""
    time = np.asarray(time, float)
    code = np.asarray(code).copy()
    if len(time) != len(code) or len(time) == 0:
        raise ValueError("time and code must be as long as each other and not empty")
    starts = np.flatnonzero(np.diff(code)) + 1
    edges = np.concatenate([[0], starts, [len(code)]])
    ends = np.append(time[edges[1:-1]], time[-1])
    for first, last, end in zip(edges[:-1], edges[1:], ends):
        if first > 0 and end - time[first] < settled and last < len(code):
            code[first:last] = code[first - 1]
    return code


def main(data_path, png_path):
    table = np.loadtxt(data_path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 10 or len(table) < 100:
        sys.exit(f"{data_path}: expected time and 9 columns, got {getattr(table, 'shape', None)}")
    time = table[:, 0]
    vout, vin, done, bits = table[:, 1], table[:, 2], table[:, 3], table[:, 4:10]
    threshold = 0.5 * bits.max()
    high = bits > threshold
    magnitude = high[:, 1:] @ np.array([16, 8, 4, 2, 1])
    code = settled_code(time, np.where(high[:, 0], -magnitude, magnitude))

    time_us = time * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    axes[0].plot(time_us, vout * 1e3, lw=0.8, label="outp - outn")
    axes[0].plot(time_us, -GAIN * vin * 1e3, lw=0.8, ls="--", label=f"-{GAIN} x (inp - inn)")
    axes[0].set_ylabel("mV")
    axes[0].legend(loc="upper left", fontsize=8)
    axes[1].plot(time_us, done, lw=0.8)
    axes[1].set_ylabel("done (V)")
    axes[2].step(time_us, code, where="post", lw=0.8)
    axes[2].set_ylabel("trim code")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("zifamp at tt, OTA and CMFB core extracted, mismatch sample 1")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_function.py DATA PNG")
    main(sys.argv[1], sys.argv[2])
