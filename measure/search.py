"""Successive-approximation search with its final check, replayed on a code sweep or on decisions."""

import numpy as np

BITS = 6
ATTEMPTS = 2


def checked_search(decide, reset_code, bits=BITS):
    """Code the search leaves, its flag, and the code of every strobe in order.

    decide(strobe, code) answers the strobe-th strobe (counted from 0) of a code: True when the
    current is still too low. After the bits, the found code c is checked: max(c - 1, 0) must
    read too low and min(c + 2, top) too high. A failed check searches once more, then flags.
    Code 0 still too high, or the top code still too low with the one below it agreeing, flags
    at once. A flagged search puts back the reset code.
    """
    top = (1 << bits) - 1
    if not 0 <= reset_code <= top:
        raise ValueError(f"the reset code must lie in 0 to {top}")
    strobed = []

    def strobe(code):
        answer = bool(decide(len(strobed), code))
        strobed.append(code)
        return answer

    for attempt in range(ATTEMPTS):
        found = 0
        for bit in reversed(range(bits)):
            if strobe(found | 1 << bit):
                found |= 1 << bit
        low_ok = strobe(max(found - 1, 0))
        high_ok = not strobe(min(found + 2, top))
        if low_ok and high_ok:
            return found, False, strobed
        unreachable = (found == 0 and not low_ok) or (found == top and low_ok and not high_ok)
        if unreachable or attempt == ATTEMPTS - 1:
            return reset_code, True, strobed
    raise AssertionError("unreachable")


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
    code, flag, _ = checked_search(lambda strobe, code: pin_volts[code] > trip, reset_code, bits)
    return code, flag
