#!/usr/bin/env python3
"""output bench: load and line regulation of out0 at the code found at 0 C, at 0 C and at 85 C."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from seeded import checked, read_columns, seeded_deck, spiceinit  # noqa: E402

DECK = ROOT / "benches" / "output.sp"
TARGET = 100e-6
CODES = 64
SEARCH_DRIVE = 0.8
STATE = {"vb_v": "xdut.vb", "c1_v": "xdut.c1"}
OPERATING_POINT = [
    ".control",
    "op",
    "let nominal_ua = -i(vforce) * 1e6",
    "let vb_v = v(xdut.vb)",
    "let c1_v = v(xdut.c1)",
    'echo "nominal_ua = $&nominal_ua"',
    'echo "vb_v = $&vb_v"',
    'echo "c1_v = $&c1_v"',
    ".endc",
]


def current(folder, code, temp, drive):
    """out0's current at one code, temperature and drive, from a settled start-up."""
    name = f"op_{code}_{temp}"
    log, seeds = seeded_deck(folder, name, DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             temp=temp, params={"code": code, "drive": f"{drive:.6f}"}, control=OPERATING_POINT,
                             bench="output")
    return checked(log, seeds, STATE, "nominal_ua", "output", name) * 1e-6


def nearest_code(measure, target=TARGET, codes=CODES):
    """Code whose current is nearest target, for a current that rises with the code."""
    known = {}

    def at(code):
        if code not in known:
            known[code] = measure(code)
        return known[code]

    low, high = 0, codes
    while low < high:
        middle = (low + high) // 2
        if at(middle) < target:
            low = middle + 1
        else:
            high = middle
    candidates = [code for code in (low - 1, low) if 0 <= code < codes]
    return min(candidates, key=lambda code: abs(at(code) - target))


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


def sweeps(folder, code, temp, drive):
    """Nominal current, load change and line change in percent at one temperature."""
    name = f"sweeps_{temp}"
    log, seeds = seeded_deck(folder, name, DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             temp=temp, params={"code": code, "drive": f"{drive:.6f}"}, bench="output")
    nominal = checked(log, seeds, STATE, "nominal_ua", "output", name) * 1e-6
    curves = {}
    for part in ("load_down", "load_up", "line_down", "line_up"):
        try:
            curves[part] = -read_columns(folder / f"{part}.txt", ["i(vforce)"])["i(vforce)"]
        except (OSError, ValueError) as error:
            raise SystemExit(f"output: {part} at {temp} C gave no sweep ({error})")
    load = change_pct(nominal, [curves["load_down"], curves["load_up"]])
    line = change_pct(nominal, [curves["line_down"], curves["line_up"]])
    return nominal, load, line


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

    (cold, load_cold, line_cold), (hot, load_hot, line_hot) = results[0], results[85]
    print(f"code = {code}")
    print(f"cold_ua = {cold * 1e6:.4f}")
    print(f"hot_ua = {hot * 1e6:.4f}")
    print(f"load_cold_pct = {load_cold:.4f}")
    print(f"load_hot_pct = {load_hot:.4f}")
    print(f"line_cold_pct = {line_cold:.4f}")
    print(f"line_hot_pct = {line_hot:.4f}")
    print(f"load_pct = {max(load_cold, load_hot):.4f}")
    print(f"line_pct = {max(line_cold, line_hot):.4f}")


if __name__ == "__main__":
    main()
