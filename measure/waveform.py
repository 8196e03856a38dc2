"""Reading ngspice wrdata files and timing digital edges on them."""

import numpy as np


def read_wrdata(path, names, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays, the scale and each requested vector.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header:
        raise ValueError(f"{path}: empty file")
    columns = [name.lower() for name in header]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed data row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise ValueError(f"{path}: rows do not match the {len(columns)} columns of the header")

    result = {}
    for name in [scale] + list(names):
        key = name.lower()
        if key not in columns:
            raise ValueError(f"{path}: no column {name}")
        result[name] = data[:, columns.index(key)]
    if np.any(np.diff(result[scale]) < 0):
        raise ValueError(f"{path}: {scale} goes backwards")
    return result


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be equal 1-D arrays")
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def count_rising(time, values, level, start, stop):
    """Number of rising crossings in the interval (start, stop]."""
    times = crossings(time, values, level, rising=True)
    return int(np.count_nonzero((times > start) & (times <= stop)))


def first_rising(time, values, level, after=-np.inf):
    """First rising crossing after a given time; raises if there is none."""
    times = crossings(time, values, level, rising=True)
    times = times[times > after]
    if times.size == 0:
        raise ValueError("no rising crossing found")
    return float(times[0])


def mean_between(time, values, start, stop):
    """Time average of values over [start, stop]."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} lies outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))
