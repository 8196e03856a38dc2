#!/usr/bin/env python3
"""Plot a calibrate run: replica pin, an output, the code and the control lines."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.waveform import read_wrdata  # noqa: E402

NAMES = ["v(clk)", "v(done)", "v(rep_en)", "v(cmp_clk)", "v(rext)", "i(vmeas0)", "i(vmeas7)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="calibrate.txt written by the calibrate bench")
    parser.add_argument("png")
    parser.add_argument("--title", default="calibrate")
    args = parser.parse_args()

    data = read_wrdata(args.record, NAMES + [f"v(trim{bit})" for bit in range(6)])
    time = data["time"] * 1e6
    code = sum((data[f"v(trim{bit})"] > 0.6) * (1 << bit) for bit in range(6))

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 7))
    axes[0].plot(time, data["v(rext)"], label="rext")
    axes[0].axhline(0.7, color="grey", lw=0.5)
    axes[0].set_ylabel("V")
    axes[0].set_ylim(0.4, 1.25)
    axes[0].legend(loc="upper right")
    axes[1].plot(time, data["i(vmeas0)"] * 1e6, label="out0")
    axes[1].plot(time, data["i(vmeas7)"] * 1e6, label="out7", lw=0.8)
    axes[1].set_ylim(0, 160)
    axes[1].set_ylabel("uA")
    axes[1].legend(loc="upper right")
    axes[2].step(time, code, where="post")
    axes[2].set_ylabel("code")
    for offset, name in enumerate(["v(cmp_clk)", "v(rep_en)", "v(done)"]):
        axes[3].plot(time, data[name] / 1.2 + 1.5 * offset, label=name[2:-1])
    axes[3].set_yticks([])
    axes[3].legend(loc="upper left", fontsize=8)
    axes[3].set_xlabel("time (us)")
    axes[0].set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)


if __name__ == "__main__":
    main()
