"""Figures of merit on sink currents."""

import numpy as np


def _currents(values, name="currents"):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} contain a value that is not finite")
    return values


def error_pct(currents, target):
    """Largest absolute deviation from target, in percent of target."""
    currents = _currents(currents)
    if not target > 0:
        raise ValueError("target must be positive")
    return float(np.max(np.abs(currents / target - 1.0)) * 100.0)


def worst_current(currents, target):
    """The current farthest from target."""
    currents = _currents(currents)
    if not target > 0:
        raise ValueError("target must be positive")
    return float(currents[np.argmax(np.abs(currents - target))])


def spread_pct(currents):
    """Largest deviation of one current from the mean of all, in percent of the mean."""
    currents = _currents(currents)
    mean = currents.mean()
    if not mean > 0:
        raise ValueError("mean current must be positive")
    return float(np.max(np.abs(currents - mean)) / mean * 100.0)


def change_pct(currents):
    """Largest minus smallest over a sweep, in percent of the mean."""
    currents = _currents(currents)
    mean = currents.mean()
    if not mean > 0:
        raise ValueError("mean current must be positive")
    return float((currents.max() - currents.min()) / mean * 100.0)


def trim_steps_pct(by_code):
    """Relative step from each code to the next, in percent.

    Raises if the currents are not strictly increasing with the code.
    """
    by_code = _currents(by_code, "code sweep")
    if by_code.size < 2:
        raise ValueError("a code sweep needs two codes or more")
    steps = np.diff(by_code) / by_code[:-1] * 100.0
    if np.any(steps <= 0):
        worst = int(np.argmin(steps))
        raise ValueError(f"current does not rise from code {worst} to {worst + 1}")
    return steps
