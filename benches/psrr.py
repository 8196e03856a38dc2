#!/usr/bin/env python3
"""psrr bench: out0's sensitivity to ripple on vdd at the reset code, from a settled start-up."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from seeded import checked, figures, read_columns, seeded_deck, spiceinit  # noqa: E402

DECK = ROOT / "benches" / "psrr.sp"
STATE = {"vb_v": "xdut.vb", "c1_v": "xdut.c1"}
PRINTED = ["output_ua", "low_ua_per_v", "peak_ua_per_v", "peak_hz", "high_ua_per_v"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    log, seeds = seeded_deck(folder, "psrr", DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             bench="psrr")
    checked(log, seeds, STATE, "peak_ua_per_v", "psrr", "the operating point")
    values = dict(figures(log))
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise SystemExit(f"psrr: the deck printed no {', '.join(missing)}")
    try:
        curve = read_columns(folder / "psrr.txt", ["frequency", "ua_per_v"])
    except (OSError, ValueError) as error:
        raise SystemExit(f"psrr: no curve ({error})")
    if curve["frequency"].size < 200:
        raise SystemExit(f"psrr: the curve holds {curve['frequency'].size} points")

    # the peak relative to the output, which holds across codes better than the absolute figure
    for name in PRINTED:
        print(f"{name} = {values[name]:.6g}")
    print(f"peak_pct_per_v = {values['peak_ua_per_v'] / values['output_ua'] * 100:.4g}")


if __name__ == "__main__":
    main()
