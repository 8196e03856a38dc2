#!/usr/bin/env python3
"""trim bench: DC sweep of all 64 codes, the comparator's own offset, and the search replayed."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.figures import error_pct, spread_pct, trim_steps_pct  # noqa: E402
from measure.search import replay_search  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

TARGET = 100e-6
OUTPUTS = 8
CODES = 64
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def reset_code():
    text = (ROOT / "rtl" / "umabias_sar.sv").read_text()
    match = re.search(r"RESET_CODE\s*=\s*6'd(\d+)", text)
    if not match:
        raise SystemExit("trim: RESET_CODE not found in rtl/umabias_sar.sv")
    return int(match.group(1))


def spiceinit(folder):
    models = KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {models / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted", result.stdout + result.stderr,
                                           re.IGNORECASE | re.MULTILINE):
        raise SystemExit(f"trim: ngspice failed on {name}, see {folder / (name + '.log')}")
    return result.stdout


def sweep_deck(header, netlist):
    lines = [
        "trim sweep",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'ip' / 'umabias.spice'}",
        f".include {ROOT / 'benches' / 'cml_load.spice'}",
        "vdd vdd 0 {vdd}",
        "vdig vdig 0 1.2",
        "vlane lane 0 1.2",
        "vgate vgate 0 1.0",
        "vrextref rextref 0 {vref_rext}",
        "rpin rextref rext 5k",
        "vrefsrc vrefsrc 0 {vref_cmp}",
        "rref vrefsrc vref 50",
        "vrep rep_in 0 1.2",
        "vstrobe strobe_in 0 0",
        "xbrep rep_en rep_in vdig 0 sg13g2_buf_2",
        "xbstrobe cmp_clk strobe_in vdig 0 sg13g2_buf_2",
    ]
    # One DC sweep, so each point starts from the last one's solution. The sweep visits the codes
    # in Gray order, so one bit flips between points; the sweep from 31 to 32 in binary order flips
    # all six at once and fails to converge in some samples. The behavioural sources only make
    # logic levels ahead of the kit buffers.
    lines.append("vstep step 0 0")
    for bit in range(6):
        table = [f"{index},{1.2 if gray(index) >> bit & 1 else 0}" for index in range(CODES)]
        lines.append(f"bbit{bit} bit{bit} 0 v = pwl(v(step), {', '.join(table)})")
        lines.append(f"xbuf{bit} trim{bit} bit{bit} vdig 0 sg13g2_buf_2")
    for index in range(OUTPUTS):
        lines.append(f"vmeas{index} tail{index} out{index} 0")
        lines.append(f"xload{index} tail{index} lane vgate 0 cml_load")
    outs = " ".join(f"out{index}" for index in range(OUTPUTS))
    trims = " ".join(f"trim{bit}" for bit in range(6))
    lines.append(f"xdut vdd 0 {outs} rext vref {trims} rep_en cmp_clk cmp_out umabias")
    lines.append(".control")
    lines.append(f"dc vstep 0 {CODES - 1} 1")
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    currents = " ".join(f"i(vmeas{index})" for index in range(OUTPUTS))
    lines.append(f"wrdata sweep.txt v(step) v(rext) {currents}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_deck(header, netlist):
    text = (ROOT / "benches" / "comparator.sp").read_text().splitlines()
    body = [line for line in text[1:] if not re.match(r"\s*\.(include|lib)\b", line, re.IGNORECASE)]
    return "\n".join(["comparator offset", f".include {header}", f".include {netlist}", f".include {STDCELLS}"]
                     + body + [""])


def gray(index):
    return index ^ (index >> 1)


def parse_sweep(path):
    """Pin voltage and output currents by code, from the Gray-ordered sweep."""
    names = ["v(step)", "v(rext)"] + [f"i(vmeas{index})" for index in range(OUTPUTS)]
    data = read_wrdata(path, names, scale="v-sweep")
    if data["v(step)"].size != CODES or not np.allclose(data["v(step)"], np.arange(CODES), atol=1e-6):
        raise SystemExit(f"trim: sweep gave {data['v(step)'].size} points, not steps 0 to {CODES - 1}")
    order = np.argsort([gray(index) for index in range(CODES)])
    pin = data["v(rext)"][order]
    outputs = np.column_stack([data[name] for name in names[2:]])[order]
    return pin, outputs


def parse_offset(text):
    values = re.findall(r"^\s*offset_mv\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise SystemExit("trim: the comparator deck printed no single offset_mv")
    return float(values[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    spiceinit(folder)

    run(folder, "sweep", sweep_deck(header, netlist))
    pin, outputs = parse_sweep(folder / "sweep.txt")
    offset_mv = parse_offset(run(folder, "comparator", comparator_deck(header, netlist)))
    vref = float(os.environ["SIGNOFF_VREF_CMP"])

    code = replay_search(pin, vref, offset_mv * 1e-3)
    steps = trim_steps_pct(outputs.mean(axis=1))

    print(f"offset_mv = {offset_mv:.3f}")
    print(f"code = {code}")
    print(f"err_pct = {error_pct(outputs[code], TARGET):.3f}")
    print(f"untrimmed_pct = {error_pct(outputs[reset_code()], TARGET):.3f}")
    print(f"weakest_ua = {outputs[0].max() * 1e6:.3f}")
    print(f"strongest_ua = {outputs[CODES - 1].min() * 1e6:.3f}")
    print(f"spread_pct = {spread_pct(outputs[code]):.3f}")
    print(f"step_max_pct = {steps.max():.3f}")
    print(f"step_min_pct = {steps.min():.3f}")
    print(f"pin_v = {pin[code]:.4f}")


if __name__ == "__main__":
    main()
