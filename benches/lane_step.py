#!/usr/bin/env python3
"""lane_step bench: out1 and ncas while lane 0's tail is pulled to ground and let go."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.step import largest, largest_change, settling_time  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402
from seeded import checked, seeded_deck, spiceinit  # noqa: E402

DECK = ROOT / "benches" / "lane_step.sp"
STATE = {"vb_v": "xdut.vb", "c1_v": "xdut.c1"}
EDGES = {"pull": (0.5e-6, 2.5e-6), "release": (2.5e-6, 4.5e-6)}
BAND = 1e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    log, seeds = seeded_deck(folder, "lane_step", DECK, os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], bench="lane_step")
    checked(log, seeds, STATE, "vb_v", "lane_step", "the transient's first point")
    try:
        data = read_wrdata(folder / "lane_step.txt", ["out1_ua", "ncas_v", "v(out0)"])
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane_step: no waveform ({error})")

    time, out1, ncas, out0 = data["time"], data["out1_ua"], data["ncas_v"], data["v(out0)"]
    changes, settles, swings = [], [], []
    try:
        for edge, (start, end) in EDGES.items():
            change = largest_change(time, out1, start, end)
            settle = settling_time(time, out1, start, end, band=BAND) * 1e6
            swing = largest_change(time, ncas, start, end) * 1e3
            level = float(out0[(time > end - 0.2e-6) & (time <= end)].mean())
            print(f"{edge}_change_ua = {change:.4f}")
            print(f"{edge}_settle_us = {settle:.4f}")
            print(f"{edge}_ncas_mv = {swing:.3f}")
            print(f"{edge}_out0_v = {level:.4f}")
            changes.append(change)
            settles.append(settle)
            swings.append(swing)
    except ValueError as error:
        raise SystemExit(f"lane_step: {error}")

    before = out1[time < EDGES["pull"][0]].mean()
    print(f"out1_ua = {before:.4f}")
    print(f"dip_ua = {abs(largest(changes)):.4f}")
    print(f"dip_pct = {abs(largest(changes)) / before * 100:.4f}")
    print(f"settle_us = {max(settles):.4f}")
    print(f"ncas_swing_mv = {abs(largest(swings)):.3f}")


if __name__ == "__main__":
    main()
