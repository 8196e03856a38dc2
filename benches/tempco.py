#!/usr/bin/env python3
"""tempco bench: I(85 C) / I(0 C) of one output at the reset code, each from a settled start-up."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from seeded import figures, same_state, seeded_deck, spiceinit  # noqa: E402

STATE = {"vb_v": "xdut.vb", "c1_v": "xdut.c1"}


def output_ua(folder, temp):
    log, seeds = seeded_deck(folder, f"tempco_{temp}", ROOT / "benches" / "tempco.sp", os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], temp=temp, bench="tempco")
    values = dict(figures(log))
    try:
        same_state(values, seeds, STATE)
    except ValueError as error:
        raise SystemExit(f"tempco: at {temp} C the operating point is not the start-up state: {error}")
    if "output_ua" not in values:
        raise SystemExit(f"tempco: no output current at {temp} C")
    return values["output_ua"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    cold = output_ua(folder, 0)
    hot = output_ua(folder, 85)
    print(f"cold_ua = {cold:.4f}")
    print(f"hot_ua = {hot:.4f}")
    print(f"ratio = {hot / cold:.5f}")


if __name__ == "__main__":
    main()
