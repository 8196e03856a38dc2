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


def run(folder, name, body, check=True):
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted", log,
                                                 re.IGNORECASE | re.MULTILINE)
    if failed and check:
        raise SystemExit(f"trim: ngspice failed on {name}, see {folder / (name + '.log')}")
    return log


def sweep_deck(header, netlist, first, last):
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
    # A switch that flips can take Newton past the default 50 iterations of a sweep point, and
    # ngspice then restarts from gmin stepping, which fails in some samples. At the default gmin
    # some points also stop up to 2.7% away from the fresh operating point of the same code.
    # Tighter tolerances made more samples fail, so gmin is lowered instead.
    lines.append(".option itl1=400 itl2=400 gmin=1e-15")
    lines.append(".control")
    lines.append(f"dc vstep {first} {last} {1 if last >= first else -1}")
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    currents = " ".join(f"i(vmeas{index})" for index in range(OUTPUTS))
    lines.append(f"wrdata sweep_{first}_{last}.txt v(step) v(rext) {currents}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_deck(header, netlist):
    text = (ROOT / "benches" / "comparator.sp").read_text().splitlines()
    body = [line for line in text[1:] if not re.match(r"\s*\.(include|lib)\b", line, re.IGNORECASE)]
    return "\n".join(["comparator offset", f".include {header}", f".include {netlist}", f".include {STDCELLS}"]
                     + body + [""])


def gray(index):
    return index ^ (index >> 1)


SWEEP_NAMES = ["v(step)", "v(rext)"] + [f"i(vmeas{index})" for index in range(OUTPUTS)]


def read_segment(path, first, last):
    """Rows of one sweep segment by step, or None when it did not run to its end."""
    try:
        data = read_wrdata(path, SWEEP_NAMES, scale="v-sweep")
    except (OSError, ValueError):
        return None
    steps = np.arange(first, last + (1 if last >= first else -1), 1 if last >= first else -1)
    if data["v(step)"].size != steps.size or not np.allclose(data["v(step)"], steps, atol=1e-6):
        return None
    return {int(step): [data[name][row] for name in SWEEP_NAMES[1:]] for row, step in enumerate(steps)}


def sweep(folder, header, netlist, limit=12):
    """Sweep every step, restarting from a fresh operating point where a segment stops.

    A segment that stops at step k is split there, and one whose first point fails is run
    again from its other end.
    """
    rows, queue, tried = {}, [(0, CODES - 1)], set()
    while queue:
        first, last = queue.pop(0)
        if (first, last) in tried or len(tried) >= limit:
            raise SystemExit(f"trim: the sweep from step {first} to {last} does not converge")
        tried.add((first, last))
        name = f"sweep_{first}_{last}"
        log = run(folder, name, sweep_deck(header, netlist, first, last), check=False)
        segment = read_segment(folder / f"{name}.txt", first, last)
        if segment is not None:
            rows.update(segment)
            continue
        stopped = re.findall(r"vstep = ([0-9.]+)", log)
        step = int(float(stopped[0])) if stopped else first
        direction = 1 if last >= first else -1
        if step != first:
            queue += [(first, step - direction), (step, last)]
        else:
            queue.append((last, first))
    return rows


def suspects(currents, low=0.3, high=2.0, span=3):
    """Codes next to a step that is out of line with its neighbours' steps.

    A sweep point can stop short of the operating point (a few percent off), which shows as a
    step that is negative or far from the steps around it.
    """
    currents = np.asarray(currents, dtype=float)
    steps = np.diff(currents) / currents[:-1]
    codes = set()
    for index, step in enumerate(steps):
        around = np.r_[steps[max(index - span, 0):index], steps[index + 1:index + 1 + span]]
        typical = np.median(around)
        if not low * typical <= step <= high * typical:
            codes.update((index, index + 1))
    return sorted(codes)


def resolve(folder, header, netlist, rows, rounds=2):
    """Solve each suspect code again from a fresh operating point."""
    inverse = {gray(step): step for step in range(CODES)}
    solved = set()
    for _ in range(rounds):
        _, outputs = by_code(rows)
        codes = [code for code in suspects(outputs.mean(axis=1)) if code not in solved]
        if not codes:
            break
        solved.update(codes)
        for code in codes:
            step = inverse[code]
            name = f"sweep_{step}_{step}"
            run(folder, name, sweep_deck(header, netlist, step, step), check=False)
            segment = read_segment(folder / f"{name}.txt", step, step)
            if segment is not None:
                rows.update(segment)
    return rows


def by_code(rows):
    """Pin voltage and output currents by code, from rows taken by Gray-ordered step."""
    if sorted(rows) != list(range(CODES)):
        raise SystemExit(f"trim: sweep gave {len(rows)} of {CODES} steps")
    data = np.array([rows[step] for step in range(CODES)])
    order = np.argsort([gray(index) for index in range(CODES)])
    return data[order, 0], data[order, 1:]


def parse_offset(text):
    values = re.findall(r"^\s*offset_mv\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise SystemExit("trim: the comparator deck printed no single offset_mv")
    return float(values[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    spiceinit(folder)

    rows = resolve(folder, header, netlist, sweep(folder, header, netlist))
    pin, outputs = by_code(rows)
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
