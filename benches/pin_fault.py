#!/usr/bin/env python3
"""pin_fault bench: the whole macro and its search with the rext pin open and shorted."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calibrate_variant import CALIBRATE, case, variant  # noqa: E402
from measure.figures import worst_current  # noqa: E402

LIBRARY = ROOT / "build" / "umabias_sar_cosim.so"
TARGET = 100e-6

# The calibrate bench's own deck, with its pin replaced. An open pin keeps only its 5 pF pad; a
# shorted one sits on its 1.2 V reference through 1 ohm.
GOOD_PIN = [
    "* pin through 5 kohm onto 5 pF, reference through 50 ohm onto a 5 pF pad",
    "vrextref rextref 0 {vref_rext}",
    "rpin rextref rext 5k",
    "cpin rext 0 5p",
]
PINS = {
    "open": ["* pin open on its 5 pF pad, reference through 50 ohm onto a 5 pF pad",
             "cpin rext 0 5p"],
    "short": ["* pin shorted to its 1.2 V reference, reference through 50 ohm onto a 5 pF pad",
              "vrextref rextref 0 {vref_rext}", "rpin rextref rext 1", "cpin rext 0 5p"],
}


def deck(header, cells, pin):
    """The calibrate deck with the pin open or shorted, whole and with absolute paths."""
    replacements = [("\n".join(GOOD_PIN), "\n".join(PINS[pin]))]
    return variant(header, cells, "pin_fault", pin, f"rext {pin}", replacements, CALIBRATE)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not LIBRARY.is_file():
        raise SystemExit(f"pin_fault: {LIBRARY} is missing, run make library")
    t0 = 2e-6 * 1.14 / float(os.environ["SIGNOFF_VDD"])

    with ThreadPoolExecutor(len(PINS)) as pool:
        results = dict(zip(PINS, pool.map(lambda pin: case(folder / pin, "pin_fault", pin, deck(header, cells, pin), t0), PINS)))

    for pin, result in results.items():
        worst = worst_current([result["out_min_ua"], result["out_max_ua"]], TARGET * 1e6)
        print(f"{pin}_flag = {result['cal_fail']}")
        print(f"{pin}_code = {result['code']}")
        print(f"{pin}_ua = {worst:.2f}")
        print(f"{pin}_cycles = {result['cal_cycles']}")
        print(f"{pin}_done_us = {result['done_us']:.3f}")


if __name__ == "__main__":
    main()
