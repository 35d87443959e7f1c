from pathlib import Path

import numpy as np

CODE_LIMIT = 31

# mixer source resistance in series with each input pin, as in cosim.circuit
SOURCE_RESISTANCE = 100.0


class TrackError(Exception):
    pass


def pin_gain(rin, rf, source=SOURCE_RESISTANCE):
    """closed-loop gain from the mixer's differential voltage to the output"""
    if min(rin, rf) <= 0 or source < 0:
        raise TrackError(f"no gain from rin {rin} and rf {rf}")
    return rf / (rin + source)


def lsb_at_pins(lsb, rin, rf, source=SOURCE_RESISTANCE):
    """one trim lsb at the ota input referred to the pins: it moves the output by lsb (1 + G), so lsb (1 + G) / G"""
    if lsb <= 0:
        raise TrackError(f"lsb {lsb} is not positive")
    gain = pin_gain(rin, rf, source)
    return lsb * (1 + gain) / gain


def read_record(path, columns=("code", "vout")):
    """wrdata output of code and vout: pairs of time and value on each line"""
    path = Path(path)
    if not path.is_file():
        raise TrackError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TrackError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(columns) or len(data) < 2:
        raise TrackError(f"{path} has {data.shape[1]} columns and {len(data)} lines")
    times = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(times) < 0):
        raise TrackError(f"{path} has a value that is not finite or a time that runs back")
    return times, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def sample(times, values, grid):
    """values at the grid instants, which must lie inside the record"""
    grid = np.asarray(grid, float)
    if len(times) < 2 or grid.min() < times[0] or grid.max() > times[-1]:
        raise TrackError(f"grid {grid.min():.4g} to {grid.max():.4g} s is outside the record")
    return np.interp(grid, times, values)


def codes(times, code, start, stop, period=500e-9, phase=0.0):
    """the signed code once a clock cycle, half a cycle away from the rising edges where it changes"""
    if not start < stop:
        raise TrackError(f"empty span {start} to {stop}")
    first = np.ceil((start - phase) / period) * period + phase
    grid = np.arange(first, stop + period / 2, period)
    grid = grid[grid <= stop]
    values = sample(times, code, grid)
    rounded = np.round(values)
    if np.any(np.abs(values - rounded) > 1e-6) or np.any(np.abs(rounded) > CODE_LIMIT):
        raise TrackError("a sampled code is not an integer within +-31")
    return grid, rounded.astype(int)


def code_changes(sampled):
    """number of changes in a sampled code"""
    sampled = np.asarray(sampled)
    if len(sampled) < 2:
        raise TrackError("a code count needs two samples or more")
    return int(np.count_nonzero(np.diff(sampled)))


def excursion(sampled, reference):
    """largest |code - reference| over the sampled codes"""
    sampled = np.asarray(sampled)
    if len(sampled) == 0:
        raise TrackError("no codes")
    return int(np.max(np.abs(sampled - reference)))


def residual(times, vout, start, stop, gain):
    """output dc over the gain: the time average of vout from start to stop, referred to the pins"""
    if not start < stop or gain <= 0:
        raise TrackError(f"no residual from {start} to {stop} at gain {gain}")
    if start < times[0] or stop > times[-1]:
        raise TrackError(f"span {start} to {stop} s is outside the record")
    inside = (times > start) & (times < stop)
    t = np.concatenate([[start], times[inside], [stop]])
    v = np.concatenate([sample(times, vout, [start]), vout[inside], sample(times, vout, [stop])])
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (stop - start) / gain)


def worst(values):
    """largest magnitude of a list of figures, for a row that every draw must meet"""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise TrackError("no figures, or one that is not finite")
    return max(abs(value) for value in values)


def decimate(times, columns, count):
    """count evenly spaced points of each column, for a plot"""
    if count < 2:
        raise TrackError("a plot needs two points or more")
    grid = np.linspace(times[0], times[-1], count)
    return grid, [sample(times, column, grid) for column in columns]
