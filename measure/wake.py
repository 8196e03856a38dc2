"""Power-down currents and the wake of the outputs after each release of pd."""

import numpy as np

from measure.waveform import crossings


def _checked(time, traces):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be a 1-D array of two points or more")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    arrays = []
    for trace in traces:
        trace = np.asarray(trace, dtype=float)
        if trace.shape != time.shape:
            raise ValueError("every trace must match time")
        if not np.all(np.isfinite(trace)):
            raise ValueError("a sample is not finite")
        arrays.append(trace)
    if not np.all(np.isfinite(time)):
        raise ValueError("a time sample is not finite")
    return time, arrays


def power_downs(time, pd, level):
    """The (rise, release) times of each power-down, in order.

    pd must start low, and every rise must be followed by a release before the next rise.
    """
    time, (pd,) = _checked(time, [pd])
    if pd[0] > level:
        raise ValueError("pd is high at the start of the record")
    rises = crossings(time, pd, level, rising=True)
    releases = crossings(time, pd, level, rising=False)
    if rises.size == 0:
        raise ValueError("pd never rises")
    if rises.size != releases.size or np.any(releases <= rises):
        raise ValueError("pd's rises and releases do not pair up")
    if np.any(rises[1:] <= releases[:-1]):
        raise ValueError("pd's rises and releases do not alternate")
    return list(zip(rises.tolist(), releases.tolist()))


def _mean(time, values, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} lies outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, values)))


def wake(time, outputs, start, stop, references, band):
    """Wake of one release: (time to settle, largest overshoot, settled).

    The time runs from start to the last moment any output is outside band (a fraction) of its
    reference, interpolated. An output still outside at stop is not settled, and its time is
    the whole window. The overshoot is the largest rise above a reference, as a fraction, and
    zero when none rises above.
    """
    if not start < stop:
        raise ValueError("the wake window is empty")
    inside = (time > start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the wake window holds fewer than two samples")
    window_time = time[inside]

    last_outside = start
    overshoot = 0.0
    settled = True
    for values, reference in zip(outputs, references):
        if not reference > 0:
            raise ValueError("an output's reference is not positive")
        error = values[inside] / reference - 1
        overshoot = max(overshoot, float(error.max()))
        outside = np.nonzero(np.abs(error) > band)[0]
        if outside.size == 0:
            continue
        index = outside[-1]
        if index == error.size - 1:
            settled = False
            last_outside = stop
            continue
        e0, e1 = abs(error[index]), abs(error[index + 1])
        t0, t1 = window_time[index], window_time[index + 1]
        last_outside = max(last_outside, t0 + (e0 - band) * (t1 - t0) / (e0 - e1))
    return last_outside - start, overshoot, settled


def figures(time, pd, outputs, supply, level, band=0.01, before=0.5e-6, guard=0.1e-6,
            cell=None):
    """Figures of a record with one or more power-downs.

    outputs are the output currents, supply the current drawn from vdd (positive) and cell,
    if given, the power cell's own supply current. The reference of each output is its mean
    over before, ending guard ahead of the first rise of pd. The power-down currents are means
    over before, ending guard ahead of the first release. Each wake runs from its release to the next rise
    of pd or the end of the record.
    """
    if len(outputs) == 0:
        raise ValueError("no outputs")
    traces = list(outputs) + [supply] + ([] if cell is None else [cell])
    time, arrays = _checked(time, [pd] + traces)
    pd, outputs, supply = arrays[0], arrays[1:1 + len(outputs)], arrays[1 + len(outputs)]
    events = power_downs(time, pd, level)

    first_rise, first_release = events[0]
    references = [_mean(time, values, first_rise - guard - before, first_rise - guard)
                  for values in outputs]
    quiet = (first_release - guard - before, first_release - guard)
    if quiet[0] <= first_rise:
        raise ValueError("the first power-down is too short to measure")

    result = {
        "idd_pd_ua": _mean(time, supply, *quiet) * 1e6,
        "out_pd_ua": max(abs(_mean(time, values, *quiet)) for values in outputs) * 1e6,
    }
    if cell is not None:
        result["cell_pd_na"] = _mean(time, arrays[-1], *quiet) * 1e9

    wakes, overshoots, failures = [], [], 0
    for index, (_, release) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else time[-1]
        settle, overshoot, settled = wake(time, outputs, release, stop, references, band)
        wakes.append(settle)
        overshoots.append(overshoot)
        failures += 0 if settled else 1

    result["wake_us"] = max(wakes) * 1e6
    result["overshoot_pct"] = max(overshoots) * 100
    result["wake_failures"] = failures
    result["releases"] = len(events)
    result["out_before_ua"] = min(references) * 1e6
    return result
