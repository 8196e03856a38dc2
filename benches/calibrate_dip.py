#!/usr/bin/env python3
"""calibrate_dip bench: the whole macro's search with both rails dipped across a strobe."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calibrate_variant import case, replace_once, variant  # noqa: E402
from measure.logic_checks import sample_edges  # noqa: E402

LIBRARY = ROOT / "build" / "umabias_sar_cosim.so"
CALIBRATE = ROOT / "benches" / "calibrate.sp"

# The calibrate deck's clock and run, which the dip is timed against and lengthened from
CLOCK = "vclk clk_src 0 pulse(0 1.2 50n 2n 2n 123n 250n)"
CLOCK_DELAY = 50e-9
PERIOD = 250e-9
RUN = "tran 5n 13.5u uic"

# A search that fails its check searches again, and done then rises on edge 67 instead of 39,
# so the run is 28 cycles longer.
LONGER_RUN = "tran 5n 20.5u uic"

GOOD_SUPPLY = [
    "vdd vdd 0 pwl(0 0 2u {vdd})",
    "vdig vdig 0 pwl(0 0 2u {vdd})",
]

# Both rails fall to DIP_VOLTS for DIP_SECONDS, centred on the strobe, with DIP_EDGE ramps.
DIP_VOLTS = 0.9
DIP_SECONDS = 1e-6
DIP_EDGE = 20e-9

# strobes counted from 0: the MSB, and bit 2 in the middle of the search
DIPS = {"first": 0, "middle": 3}


def first_edge(t0, delay=CLOCK_DELAY, period=PERIOD):
    """Time of the first rising clock edge after t0, the release of reset."""
    return delay + (math.floor((t0 - delay) / period) + 1) * period


def dip_window(t0, strobe, delay=CLOCK_DELAY, period=PERIOD):
    """Start and end of the dip's low level, centred on the strobe-th strobe (from 0)."""
    end = sample_edges(strobe + 1)[strobe]
    centre = first_edge(t0, delay, period) + (end - 1.5) * period
    return centre - DIP_SECONDS / 2, centre + DIP_SECONDS / 2


def supply_lines(window):
    """The calibrate deck's two rails, ramped in 2 us and dipped over window."""
    start, stop = window
    if start < 2e-6 + DIP_EDGE:
        raise ValueError("the dip starts before the supply ramp ends")
    points = (f"0 0 2u {{vdd}} {start - DIP_EDGE:.6g} {{vdd}} {start:.6g} {DIP_VOLTS} {stop:.6g} {DIP_VOLTS} "
              f"{stop + DIP_EDGE:.6g} {{vdd}}")
    return [f"vdd vdd 0 pwl({points})", f"vdig vdig 0 pwl({points})"]


def within_step(code, flag, undisturbed):
    """1 when a disturbed search ends within one code of the undisturbed one or raises cal_fail."""
    return int(bool(flag) or abs(int(code) - int(undisturbed)) <= 1)


def deck(header, cells, name, window):
    """The calibrate deck with its rails dipped over window (None: undisturbed), whole and with
    absolute paths."""
    replacements = [(CLOCK, CLOCK), (RUN, LONGER_RUN)]
    if window is not None:
        replacements.insert(0, ("\n".join(GOOD_SUPPLY), "\n".join(supply_lines(window))))
    return variant(header, cells, "calibrate_dip", name, name, replacements, CALIBRATE)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not LIBRARY.is_file():
        raise SystemExit(f"calibrate_dip: {LIBRARY} is missing, run make library")
    t0 = 2e-6 * 1.14 / float(os.environ["SIGNOFF_VDD"])
    windows = {"undisturbed": None, **{name: dip_window(t0, strobe) for name, strobe in DIPS.items()}}

    # One process a run. CALIBRATE_DIP_WORKERS lowers the count on a shared machine.
    workers = int(os.environ.get("CALIBRATE_DIP_WORKERS", len(windows)))
    with ThreadPoolExecutor(workers) as pool:
        results = dict(zip(windows, pool.map(
            lambda name: case(folder / name, "calibrate_dip", name, deck(header, cells, name, windows[name]), t0), windows)))

    reference = results["undisturbed"]
    print(f"code = {reference['code']}")
    print(f"cal_fail = {reference['cal_fail']}")
    print(f"cal_cycles = {reference['cal_cycles']}")
    for name in DIPS:
        result = results[name]
        start, stop = windows[name]
        print(f"{name}_dip_us = {start * 1e6:.3f}")
        print(f"{name}_code = {result['code']}")
        print(f"{name}_cal_fail = {result['cal_fail']}")
        print(f"{name}_cycles = {result['cal_cycles']}")
        print(f"{name}_err_pct = {result['err_pct']:.4f}")
        print(f"{name}_ok = {within_step(result['code'], result['cal_fail'], reference['code'])}")


if __name__ == "__main__":
    main()
