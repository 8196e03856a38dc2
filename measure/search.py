"""Successive-approximation search replayed on a DC code sweep."""

import numpy as np

BITS = 6


def replay_search(pin_volts, vref, offset, bits=BITS):
    """Return the code the on-chip search settles on.

    pin_volts[code] is the replica pin's voltage at each code, and the
    comparator reports "current too low" while the pin sits above
    vref + offset (offset is negative for a trip below the reference).
    """
    pin_volts = np.asarray(pin_volts, dtype=float)
    if pin_volts.shape != (1 << bits,):
        raise ValueError(f"need {1 << bits} pin voltages, got shape {pin_volts.shape}")
    if not np.all(np.isfinite(pin_volts)):
        raise ValueError("pin voltages contain a value that is not finite")
    if not (np.isfinite(vref) and np.isfinite(offset)):
        raise ValueError("reference and offset must be finite")

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if pin_volts[trial] > vref + offset:
            code = trial
    return code
