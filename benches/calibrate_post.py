#!/usr/bin/env python3
"""Figures of the calibrate transient, read from the deck's wrdata file."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.figures import error_pct  # noqa: E402
from measure.waveform import count_rising, first_rising, mean_between, read_wrdata  # noqa: E402

TARGET = 100e-6
OUTPUTS = [f"i(vmeas{index})" for index in range(8)]
TRIMS = [f"v(trim{bit})" for bit in range(6)]


def figures(path, t0, level, settle=250e-9, window=750e-9):
    data = read_wrdata(path, ["v(clk)", "v(done)", "v(cal_fail)", "i(vdd)", "v(rep_en)"] + OUTPUTS + TRIMS)
    time = data["time"]

    done = first_rising(time, data["v(done)"], level, after=t0)
    cycles = count_rising(time, data["v(clk)"], level, t0, done)
    start, stop = done + settle, done + settle + window
    currents = [mean_between(time, data[name], start, stop) for name in OUTPUTS]
    idd = -mean_between(time, data["i(vdd)"], start, stop)
    code = sum(1 << bit for bit, name in enumerate(TRIMS) if data[name][-1] > level)
    replica = mean_between(time, data["v(rep_en)"], start, stop)
    if replica > level:
        raise ValueError("the replica is still enabled after done")

    # the flag may only rise with done, and must hold a logic level after it
    flag = data["v(cal_fail)"]
    if np.any(flag[(time > t0) & (time < done - 2e-9)] > level):
        raise ValueError("cal_fail was high before done")
    flag_level = mean_between(time, flag, start, stop)
    if abs(flag_level - level) < 0.8 * level:
        raise ValueError(f"cal_fail sits at {flag_level:.3g} V after done, no logic level")

    return {
        "err_pct": error_pct(currents, TARGET),
        "cal_cycles": cycles,
        "idd_ua": idd * 1e6,
        "code": code,
        "cal_fail": int(flag_level > level),
        "done_us": done * 1e6,
        "out_min_ua": min(currents) * 1e6,
        "out_max_ua": max(currents) * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    t0 = 2e-6 * 1.14 / vdd
    for name, value in figures(folder / "calibrate.txt", t0, 0.6).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
