#!/usr/bin/env python3
"""output bench: load and line regulation of out0 at 0 C and at 85 C, line regulation at every end of the code range."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from seeded import GMIN_FIRST, checked, read_columns, seeded_deck, spiceinit  # noqa: E402

DECK = ROOT / "benches" / "output.sp"
TARGET = 100e-6
CODES = 64
SEARCH_DRIVE = 0.8
STATE = {"vb_v": "xdut.vb", "c1_v": "xdut.c1"}
# Vectors made before the first analysis live in the constant plot, where the later sweeps can
# still read them.
OPERATING_POINT = [
    "let nominal_ua = 0",
    "let drive = 0",
    "let supply = 0",
    "let step = 0",
    "let stop = 0",
    "let steps = 0",
    "op",
    "let nominal_ua = -i(vforce) * 1e6",
    "let vb_v = v(xdut.vb)",
    "let c1_v = v(xdut.c1)",
    'echo "nominal_ua = $&nominal_ua"',
    'echo "vb_v = $&vb_v"',
    'echo "c1_v = $&c1_v"',
    "let drive = v(force)",
    "let supply = v(vdd)",
]

# A second analysis in one circuit once settled in a wrong state (103 uA instead of 99.4 uA at the
# slow corner), so the circuit is reset before each sweep, and each sweep starts at the seeded
# point. Each stop lies half a step beyond the last point, so rounding never drops that point.
LOAD = [
    "* out0 down to 0.5 V, 2 mV past the end",
    "reset",
    GMIN_FIRST,
    "let step = -0.202 / 20",
    "let stop = drive - 0.202 + step / 2",
    "dc vforce $&drive $&stop $&step",
    "wrdata load_down.txt i(vforce)",
    "* out0 up to the supply",
    "reset",
    GMIN_FIRST,
    "let steps = ceil((supply + 0.002 - 0.7) / 0.01)",
    "let step = (supply + 0.002 - 0.7) / steps",
    "let stop = drive + step * (steps + 0.5)",
    "dc vforce $&drive $&stop $&step",
    "wrdata load_up.txt i(vforce)",
]
LINE = [
    "* supply down to 1.14 V and up to 1.32 V, one point where the corner is at that end",
    "reset",
    GMIN_FIRST,
    "dc vdd $&supply 1.139999 -0.01",
    "wrdata line_down.txt i(vforce)",
    "reset",
    GMIN_FIRST,
    "dc vdd $&supply 1.320001 0.01",
    "wrdata line_up.txt i(vforce)",
]
SETTINGS = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]

# The ends of the trim range, where a die can calibrate too
ENDS = (0, CODES - 1)


def control(*parts):
    return [".control", *SETTINGS, *OPERATING_POINT, *[line for part in parts for line in part], ".endc"]


def current(folder, code, temp, drive):
    """out0's current at one code, temperature and drive, from a settled start-up."""
    name = f"op_{code}_{temp}"
    log, seeds = seeded_deck(folder, name, DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             temp=temp, params={"code": code, "drive": f"{drive:.6f}"}, control=control(),
                             bench="output")
    return checked(log, seeds, STATE, "nominal_ua", "output", name) * 1e-6


def nearest_code(measure, target=TARGET, codes=CODES):
    """Code whose current is nearest target, for a current that rises with the code.

    Both ends of the range are measured first, because the line figure reads them anyway. The
    core current goes as 1 / R_E and R_E falls linearly with the code, so 1 / I is nearly linear
    in the code: the first guess interpolates it, and the search then steps one code at a time
    until the target is bracketed.
    """
    known = {}

    def at(code):
        if code not in known:
            known[code] = measure(code)
        return known[code]

    top = codes - 1
    weakest, strongest = at(0), at(top)
    if not 0 < weakest < strongest:
        raise ValueError("the current must be positive and rise from code 0 to the last code")
    if target <= weakest:
        return 0
    if target >= strongest:
        return top
    fraction = (1 / weakest - 1 / target) / (1 / weakest - 1 / strongest)
    low = min(max(int(fraction * top), 0), top - 1)

    # bracket: at(low) < target <= at(low + 1)
    while at(low) >= target:
        low -= 1
    while at(low + 1) < target:
        low += 1
    return min((low, low + 1), key=lambda code: abs(at(code) - target))


def change_pct(nominal, curves):
    """Largest minus smallest current over the nominal point and every curve, in percent of nominal."""
    if not nominal > 0:
        raise ValueError("the nominal current must be positive")
    values = [np.atleast_1d(np.asarray(curve, dtype=float)) for curve in curves]
    if not values or any(curve.size == 0 for curve in values):
        raise ValueError("every sweep needs a point")
    every = np.concatenate([[nominal], *values])
    if not np.all(np.isfinite(every)):
        raise ValueError("a current is not finite")
    return float((every.max() - every.min()) / nominal * 100)


def sweeps(folder, code, temp, drive, load=True):
    """Nominal current, load change (None without load sweeps) and line change in percent."""
    name = f"sweeps_{code}_{temp}"
    parts = (LOAD, LINE) if load else (LINE,)
    log, seeds = seeded_deck(folder, name, DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             temp=temp, params={"code": code, "drive": f"{drive:.6f}"}, control=control(*parts),
                             bench="output")
    nominal = checked(log, seeds, STATE, "nominal_ua", "output", name) * 1e-6
    curves = {}
    for part in ("load_down", "load_up", "line_down", "line_up") if load else ("line_down", "line_up"):
        path = folder / f"{part}.txt"
        try:
            curves[part] = -read_columns(path, ["i(vforce)"])["i(vforce)"]
        except (OSError, ValueError) as error:
            raise SystemExit(f"output: {part} at code {code} and {temp} C gave no sweep ({error})")
        path.unlink()
    load_change = change_pct(nominal, [curves["load_down"], curves["load_up"]]) if load else None
    line = change_pct(nominal, [curves["line_down"], curves["line_up"]])
    return nominal, load_change, line


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)

    # code nearest 100 uA at 0 C with out0 near 0.7 V, then out0 put at 0.7 V at each temperature
    cold = {}

    def search(code):
        cold[code] = current(folder, code, 0, SEARCH_DRIVE)
        return cold[code]

    code = nearest_code(search)
    results = {}
    for temp in (0, 85):
        nominal = cold[code] if temp == 0 else current(folder, code, temp, SEARCH_DRIVE)
        results[temp] = sweeps(folder, code, temp, 0.7 + 1e3 * nominal)

    # line change at both ends of the trim range, each temperature
    ends = {}
    for end in ENDS:
        for temp in (0, 85):
            nominal = cold[end] if temp == 0 and end in cold else current(folder, end, temp, SEARCH_DRIVE)
            ends[end, temp] = sweeps(folder, end, temp, 0.7 + 1e3 * nominal, load=False)[2]

    (cold_ua, load_cold, line_cold), (hot_ua, load_hot, line_hot) = results[0], results[85]
    print(f"code = {code}")
    print(f"cold_ua = {cold_ua * 1e6:.4f}")
    print(f"hot_ua = {hot_ua * 1e6:.4f}")
    print(f"load_cold_pct = {load_cold:.4f}")
    print(f"load_hot_pct = {load_hot:.4f}")
    print(f"line_cold_pct = {line_cold:.4f}")
    print(f"line_hot_pct = {line_hot:.4f}")
    for end in ENDS:
        print(f"line_code{end}_pct = {max(ends[end, 0], ends[end, 85]):.4f}")
    print(f"load_pct = {max(load_cold, load_hot):.4f}")
    print(f"line_pct = {max(line_cold, line_hot, *ends.values()):.4f}")


if __name__ == "__main__":
    main()
