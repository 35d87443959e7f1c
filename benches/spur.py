import os
import sys
from pathlib import Path

import numpy as np

TONE_HZ = 1e6
# a tone's window lobe, and the offset's, reach 4 bins either side under the blackman-harris window
GUARD_BINS = 4
PADDING = 4
# the row is stated at 1 vpp, and a loss of gain would flatter the spur
VOUT_PP = 1.0
VOUT_PP_TOLERANCE = 0.05


class SpurError(ValueError):
    pass


def read_record(path):
    """time and signal columns of an ngspice wrdata file with its vector names"""
    path = Path(path)
    if not path.is_file():
        raise SpurError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0].split()[:1] != ["time"]:
        raise SpurError(f"{path} has no header line of vector names")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SpurError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 2:
        raise SpurError(f"{path}: expected time and one signal, got {table.shape}")
    return table[:, 0], table[:, 1]


def largest_spur(time, signal, tone_hz=TONE_HZ):
    """Tone amplitude, and the largest line that is neither the tone, one of its harmonics nor dc, as
    (amplitude, spur in dBc, spur frequency). The record must be a uniform grid of whole tone periods
    with the last sample left out."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if len(time) != len(signal) or len(time) < 64:
        raise SpurError(f"{len(time)} times against {len(signal)} samples")
    step = time[1] - time[0]
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise SpurError("the record is not on a uniform grid")
    periods = len(time) * step * tone_hz
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 20:
        raise SpurError(f"the record holds {periods:.4g} tone periods, not a whole number of at least 20")
    if step * tone_hz > 1 / 8:
        raise SpurError("fewer than 8 samples a tone period")

    # 4-term blackman-harris, zero-padded so that a line between bins loses under 0.1 dB
    count = len(signal)
    phase = 2 * np.pi * np.arange(count) / count
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    spectrum = np.abs(np.fft.rfft(signal * window, PADDING * count)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(PADDING * count, step)

    tone_bin = PADDING * int(round(periods))
    amplitude = spectrum[tone_bin - PADDING:tone_bin + PADDING + 1].max()
    harmonic = np.rint(frequency / tone_hz)
    near = np.abs(frequency - harmonic * tone_hz) <= GUARD_BINS / (count * step)
    others = np.where(near, 0.0, spectrum)
    worst = int(np.argmax(others))
    return amplitude, 20 * np.log10(others[worst] / amplitude), frequency[worst]


def main(folder):
    amplitude, spur_dbc, spur_hz = largest_spur(*read_record(Path(folder) / "track_spur.dat"))
    vout_pp = 2 * amplitude
    print(f"vout_pp = {vout_pp:.6g}")
    print(f"spur_mhz = {spur_hz / 1e6:.6g}")
    if abs(vout_pp - VOUT_PP) > VOUT_PP_TOLERANCE * VOUT_PP:
        print(f"spur withheld: vout_pp is not within {VOUT_PP_TOLERANCE:.0%} of {VOUT_PP} Vpp", file=sys.stderr)
        sys.exit(1)
    print(f"spur_dbc = {spur_dbc:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except SpurError as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
