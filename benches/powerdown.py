#!/usr/bin/env python3
"""Figures of the powerdown transient, read from the deck's wrdata file."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.wake import figures  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

OUTPUTS = [f"i(vmeas{index})" for index in range(8)]

# pd comes from logic on the 1.14 V rail
PD_LEVEL = 0.57


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "powerdown.txt", ["v(pd)", "i(vdd)", "i(vcell)"] + OUTPUTS)
    result = figures(data["time"], data["v(pd)"], [data[name] for name in OUTPUTS],
                     -data["i(vdd)"], PD_LEVEL, cell=-data["i(vcell)"])
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
