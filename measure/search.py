"""Successive-approximation search replayed on a DC code sweep."""

import numpy as np

BITS = 6


def finish(kept, zero_too_low, reset_code, bits=BITS):
    """Code the search leaves and whether it raises cal_fail, from the code it kept.

    A kept code of all ones was itself judged too low. A kept code of 0 only says that code 1
    was too high, so code 0 is judged on its own (zero_too_low). Where the pin cannot reach the
    trip inside the range, the reset code is put back.
    """
    top = (1 << bits) - 1
    if not 0 <= kept <= top or not 0 <= reset_code <= top:
        raise ValueError(f"codes must lie in 0 to {top}")
    if kept == top or (kept == 0 and not zero_too_low):
        return reset_code, True
    return kept, False


def replay_search(pin_volts, vref, offset, reset_code, bits=BITS):
    """Return the code the on-chip search settles on, and whether it flags.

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

    trip = vref + offset
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if pin_volts[trial] > trip:
            code = trial
    return finish(code, code == 0 and pin_volts[0] > trip, reset_code, bits)
