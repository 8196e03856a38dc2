#!/usr/bin/env python3
"""core bench: I(85 C) / I(0 C) of a core branch at the reset code, each from a settled start-up."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from seeded import figures, same_state, seeded_deck, spiceinit  # noqa: E402

STATE = {"vb_v": "vb", "c1_v": "c1"}


def branch_ua(folder, temp):
    log, seeds = seeded_deck(folder, f"core_{temp}", ROOT / "benches" / "core.sp", os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], temp=temp, bench="core")
    values = dict(figures(log))
    try:
        same_state(values, seeds, STATE)
    except ValueError as error:
        raise SystemExit(f"core: at {temp} C the operating point is not the start-up state: {error}")
    if "branch_ua" not in values:
        raise SystemExit(f"core: no branch current at {temp} C")
    return values["branch_ua"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    cold = branch_ua(folder, 0)
    hot = branch_ua(folder, 85)
    print(f"cold_ua = {cold:.4f}")
    print(f"hot_ua = {hot:.4f}")
    print(f"ratio = {hot / cold:.5f}")


if __name__ == "__main__":
    main()
