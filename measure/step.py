"""Largest change and settling time of a waveform after an edge."""

import numpy as np


def _window(time, values, edge, end):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if not (time[0] <= edge < end <= time[-1]):
        raise ValueError(f"window {edge:g} to {end:g} lies outside the record")
    inside = (time > edge) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the window holds fewer than two samples")
    return time, values, inside


def largest_change(time, values, edge, end):
    """Signed change of largest size from the value at edge, over (edge, end]."""
    time, values, inside = _window(time, values, edge, end)
    change = values[inside] - np.interp(edge, time, values)
    return float(change[np.argmax(np.abs(change))])


def settling_time(time, values, edge, end, band=1e-3, tail=0.2e-6):
    """Time from edge until values stay within band (a fraction) of their settled value.

    The settled value is the mean over the last tail of the window. Raises unless the whole
    tail lies within half the band, so a waveform still moving at the end is never settled.
    """
    time, values, inside = _window(time, values, edge, end)
    if not 0 < band < 1:
        raise ValueError("band must be a fraction between 0 and 1")
    if not 0 < tail < end - edge:
        raise ValueError("tail must be shorter than the window")
    last = inside & (time >= end - tail)
    if np.count_nonzero(last) < 2:
        raise ValueError("the tail holds fewer than two samples")
    settled = values[last].mean()
    limit = band * abs(settled)
    if not limit > 0:
        raise ValueError("the settled value is zero")
    if np.max(np.abs(values[last] - settled)) > limit / 2:
        raise ValueError("the waveform has not settled by the end of the window")

    window_time, window_values = time[inside], values[inside]
    outside = np.nonzero(np.abs(window_values - settled) > limit)[0]
    if outside.size == 0:
        return 0.0

    # last sample outside the band, then the crossing back into it
    index = outside[-1]
    t0, t1 = window_time[index], window_time[index + 1]
    d0, d1 = abs(window_values[index] - settled), abs(window_values[index + 1] - settled)
    return float(t0 + (d0 - limit) * (t1 - t0) / (d0 - d1) - edge)


def largest(changes):
    """Value of largest size in a list of signed changes."""
    changes = np.asarray(changes, dtype=float)
    if changes.ndim != 1 or changes.size == 0 or not np.all(np.isfinite(changes)):
        raise ValueError("changes must be a non-empty list of finite values")
    return float(changes[np.argmax(np.abs(changes))])


def entry_time(time, values, edge, end, target, band=1e-2):
    """Time from edge until values enter and stay within band (a fraction) of target.

    Unlike settling_time, the level is given, so a waveform that settles elsewhere never
    counts. Raises unless the last sample lies within the band.
    """
    time, values, inside = _window(time, values, edge, end)
    if not 0 < band < 1:
        raise ValueError("band must be a fraction between 0 and 1")
    limit = band * abs(target)
    if not limit > 0:
        raise ValueError("the target is zero")
    window_time, window_values = time[inside], values[inside]
    error = np.abs(window_values - target)
    if error[-1] > limit:
        raise ValueError("the waveform is outside the band at the end of the window")
    outside = np.nonzero(error > limit)[0]
    if outside.size == 0:
        return 0.0

    index = outside[-1]
    t0, t1 = window_time[index], window_time[index + 1]
    d0, d1 = error[index], error[index + 1]
    return float(t0 + (d0 - limit) * (t1 - t0) / (d0 - d1) - edge)
