#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders of one signoff run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.waveform import read_wrdata  # noqa: E402

CORNERS = ("typical", "slow", "fast")
EVERY_CORNER = CORNERS + ("crossing",)
OUTPUTS = 8


def startup(spec, png, note):
    """Core branch current under the 1 us supply ramp at the three corners."""
    figure, (supply, current) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for corner in CORNERS:
        data = read_wrdata(spec / "startup" / corner / "startup_1us.txt", ["v(vdd)", "core"])
        time = data["time"] * 1e6
        supply.plot(time, data["v(vdd)"], label=corner)
        current.plot(time, data["core"], label=corner)
    supply.set_ylabel("vdd (V)")
    supply.legend(loc="lower right", fontsize=8)
    current.set_ylabel("branch current (uA)")
    current.set_xlabel("time (us)")
    current.set_xlim(0, 4)
    supply.set_title(f"start-up under a 1 us supply ramp ({note})", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def comparison(path):
    """Codes, model and transistor currents (uA) of the model bench's comparison table."""
    with open(path) as handle:
        header = handle.readline().lstrip("#").split()
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(header) or header[0] != "code":
        raise SystemExit(f"plot_datasheet: {path} does not have the columns its header names")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    model = np.column_stack([columns[f"model_{index}"] for index in range(OUTPUTS)])
    circuit = np.column_stack([columns[f"circuit_{index}"] for index in range(OUTPUTS)])
    return columns["code"], model, circuit


def code(spec, png, note):
    """Output current against the trim code at the three corners, transistors and model."""
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        codes, model, circuit = comparison(spec / "model" / corner / "comparison.txt")
        line, = axis.plot(codes, circuit.mean(axis=1), label=f"{corner}, transistors")
        axis.plot(codes, model.mean(axis=1), ls="none", marker=".", ms=3, color=line.get_color(),
                  label=f"{corner}, model")
    axis.axhline(100, color="grey", lw=0.5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("output (uA)")
    axis.legend(fontsize=8)
    axis.set_title(f"output against code ({note})", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def psrr(spec, png, note):
    """Output sensitivity to ripple on vdd against frequency at every corner."""
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in EVERY_CORNER:
        data = read_wrdata(spec / "psrr" / corner / "psrr.txt", ["ua_per_v"], scale="frequency")
        axis.loglog(data["frequency"], data["ua_per_v"], label=corner)
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("output change (uA/V)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"output sensitivity to vdd, reset code ({note})", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("curve", choices=["startup", "code", "psrr"])
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/umabias/spec")
    parser.add_argument("png")
    parser.add_argument("--note", default="", help="the run that made the data, printed in the title")
    args = parser.parse_args()
    {"startup": startup, "code": code, "psrr": psrr}[args.curve](args.spec, args.png, args.note)


if __name__ == "__main__":
    main()
