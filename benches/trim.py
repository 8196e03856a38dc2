#!/usr/bin/env python3
"""trim bench: DC sweep of all 64 codes, the comparator's own offset, and the search replayed."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.figures import error_pct, spread_pct, trim_steps_pct  # noqa: E402
from measure.search import replay_search  # noqa: E402
from seeded import NO_FALLBACK, node_values, read_columns, run, settle, spiceinit, stdcells  # noqa: E402

TARGET = 100e-6
OUTPUTS = 8
CODES = 64


def reset_code():
    text = (ROOT / "rtl" / "umabias_sar.sv").read_text()
    match = re.search(r"RESET_CODE\s*=\s*6'd(\d+)", text)
    if not match:
        raise SystemExit("trim: RESET_CODE not found in rtl/umabias_sar.sv")
    return int(match.group(1))


def netlist(header, cells, step, ramp=False):
    """The bench around the macro, at one step of the Gray-ordered code sweep."""
    supply = "vdd vdd 0 pwl(0 0 1u {vdd})" if ramp else "vdd vdd 0 {vdd}"
    lines = [
        f".include {header}",
        f".include {cells}",
        f".include {stdcells()}",
        f".include {ROOT / 'ip' / 'umabias.spice'}",
        f".include {ROOT / 'benches' / 'cml_load.spice'}",
        supply,
        "vlane lane 0 1.2",
        "vgate vgate 0 1.0",
        "vrextref rextref 0 {vref_rext}",
        "rpin rextref rext 5k",
        "vrefsrc vrefsrc 0 {vref_cmp}",
        "rref vrefsrc vref 50",
        "vrep rep_in 0 1.2",
        "vstrobe strobe_in 0 0",
        "xbrep rep_en rep_in vdd 0 sg13g2_buf_2",
        "xbstrobe cmp_clk strobe_in vdd 0 sg13g2_buf_2",
        # as during the search: isolation bypassed, powered up, every lane on
        "xbhold hold 0 vdd 0 sg13g2_buf_2",
        "xbpd pd 0 vdd 0 sg13g2_buf_2",
        "xben lanes_on vdd vdd 0 sg13g2_buf_2",
    ]
    # One DC sweep, so each point starts from the last one's solution. The sweep visits the codes
    # in Gray order, so one bit flips between points; the sweep from 31 to 32 in binary order flips
    # all six at once and fails to converge in some samples. The behavioural sources only make
    # logic levels ahead of the kit buffers.
    lines.append(f"vstep step 0 {step}")
    for bit in range(6):
        table = [f"{index},{1.2 if gray(index) >> bit & 1 else 0}" for index in range(CODES)]
        lines.append(f"bbit{bit} bit{bit} 0 v = pwl(v(step), {', '.join(table)})")
        lines.append(f"xbuf{bit} trim{bit} bit{bit} vdd 0 sg13g2_buf_2")
    for index in range(OUTPUTS):
        lines.append(f"vmeas{index} tail{index} out{index} 0")
        lines.append(f"xload{index} tail{index} lane vgate 0 cml_load")
    outs = " ".join(f"out{index}" for index in range(OUTPUTS))
    trims = " ".join(f"trim{bit}" for bit in range(6))
    lanes = " ".join(["lanes_on"] * OUTPUTS)
    lines.append(f"xdut vdd 0 {outs} rext vref {trims} rep_en hold pd {lanes} cmp_clk cmp_out umabias")
    return lines


def sweep_deck(header, cells, first, last, seeds):
    """DC sweep from step first to last, its first point solved from the seeds."""
    lines = ["trim sweep", *netlist(header, cells, first), *seeds]
    # A switch that flips can take Newton past the default 50 iterations of a sweep point. At the
    # default gmin some points also stopped up to 2.7% away from the fresh operating point of the
    # same code, and tighter tolerances made more samples fail, so gmin is lowered instead.
    lines.append(".option itl1=400 itl2=400 gmin=1e-15")
    lines.append(".control")
    lines.append(NO_FALLBACK)
    lines.append(f"dc vstep {first} {last} {1 if last >= first else -1}")
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    currents = " ".join(f"i(vmeas{index})" for index in range(OUTPUTS))
    lines.append(f"wrdata sweep_{first}_{last}.txt v(step) v(rext) {currents}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_deck(header, cells):
    text = (ROOT / "benches" / "comparator.sp").read_text().splitlines()
    body = [line for line in text[1:] if not re.match(r"\s*\.(include|lib)\b", line, re.IGNORECASE)]
    # The search only meets the calibration's own sources, so the second pass behind ideal
    # sources is left out.
    passes = [index for index, line in enumerate(body) if line.strip() == "while pass lt 2"]
    ideal = [index for index, line in enumerate(body) if line.strip() == "print offset_ideal_mv"]
    if len(passes) != 1 or len(ideal) != 1:
        raise SystemExit("trim: the comparator deck's two passes are not where the bench expects them")
    body[passes[0]] = "while pass lt 1"
    del body[ideal[0]]
    return "\n".join(["comparator offset", f".include {header}", f".include {cells}", f".include {stdcells()}"]
                     + body + [""])


def gray(index):
    return index ^ (index >> 1)


SWEEP_NAMES = ["v(step)", "v(rext)"] + [f"i(vmeas{index})" for index in range(OUTPUTS)]


def read_segment(path, first, last, names=SWEEP_NAMES, bench="trim"):
    """Rows by step of the points that a sweep segment solved, in order from its first step.

    names starts with v(step), and each row holds the other columns in their order.
    """
    try:
        data = read_columns(path, names)
    except FileNotFoundError:
        return {}
    except ValueError as error:
        if "no data rows" in str(error):
            return {}
        raise SystemExit(f"{bench}: {error}") from None
    direction = 1 if last >= first else -1
    steps = np.arange(first, last + direction, direction)
    solved = data["v(step)"].size
    if solved > steps.size or not np.allclose(data["v(step)"], steps[:solved], atol=1e-6):
        raise SystemExit(f"{bench}: {path} holds steps that the sweep from {first} to {last} never visits")
    return {int(step): [data[name][row] for name in names[1:]] for row, step in enumerate(steps[:solved])}


def segment(folder, header, cells, first, last):
    """Rows of one sweep segment from a settled start-up at its first step, up to where it stopped."""
    seeds = settle(folder, f"settle_{first}", netlist(header, cells, first, ramp=True), None, bench="trim")
    name = f"sweep_{first}_{last}"
    (folder / f"{name}.txt").unlink(missing_ok=True)
    run(folder, name, sweep_deck(header, cells, first, last, seeds), check=False, bench="trim")
    rows = read_segment(folder / f"{name}.txt", first, last)
    if first in rows and abs(rows[first][0] - node_values(seeds)["rext"]) > 2e-3:
        raise SystemExit(f"trim: the first point of {name} left the start-up state, see {folder / (name + '.log')}")
    return rows


def restarted(solve, limit=24, bench="trim"):
    """Sweep every step, starting again from a fresh start-up where a segment stops.

    solve(first, last) sweeps one segment from a start-up at its first step and returns the
    rows it solved. Each point is solved by Newton from the point before, and a point that
    fails ends its segment. The rest of the segment is then swept from a start-up at that
    step, or from its other end where a segment's first point fails.
    """
    rows, queue, tried = {}, [(0, CODES - 1)], set()
    while queue:
        first, last = queue.pop(0)
        if (first, last) in tried or len(tried) >= limit:
            raise SystemExit(f"{bench}: the sweep from step {first} to {last} does not converge")
        tried.add((first, last))
        found = solve(first, last)
        rows.update(found)
        direction = 1 if last >= first else -1
        if len(found) == abs(last - first) + 1:
            continue
        if found:
            queue.append((first + len(found) * direction, last))
        else:
            queue.append((last, first))
    return rows


def sweep(folder, header, cells, limit=24):
    return restarted(lambda first, last: segment(folder, header, cells, first, last), limit)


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


def resolve(solve, rows, rounds=2, bench="trim"):
    """Solve each suspect code again from a fresh start-up, and fail where a step stays out of line.

    solve(step) sweeps the one-step segment at that Gray step from a start-up and returns its
    rows. A code whose step is still out of line after the last round would put a wrong point
    into the search's replay, so the sample fails rather than being read.
    """
    inverse = {gray(step): step for step in range(CODES)}
    solved = set()
    for _ in range(rounds):
        _, outputs = by_code(rows)
        codes = [code for code in suspects(outputs.mean(axis=1)) if code not in solved]
        if not codes:
            break
        solved.update(codes)
        for code in codes:
            rows.update(solve(inverse[code]))
    _, outputs = by_code(rows)
    left = suspects(outputs.mean(axis=1))
    if left:
        raise SystemExit(f"{bench}: the code steps around codes {left} stay out of line after "
                         f"{rounds} rounds of fresh start-ups")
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
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    spiceinit(folder)

    rows = resolve(lambda step: segment(folder, header, cells, step, step),
                   sweep(folder, header, cells))
    pin, outputs = by_code(rows)
    offset_mv = parse_offset(run(folder, "comparator", comparator_deck(header, cells), bench="trim"))
    vref = float(os.environ["SIGNOFF_VREF_CMP"])

    reset = reset_code()
    code, flagged = replay_search(pin, vref, offset_mv * 1e-3, reset)
    steps = trim_steps_pct(outputs.mean(axis=1))

    print(f"offset_mv = {offset_mv:.3f}")
    print(f"code = {code}")
    print(f"cal_fail = {int(flagged)}")
    print(f"err_pct = {error_pct(outputs[code], TARGET):.3f}")
    print(f"untrimmed_pct = {error_pct(outputs[reset], TARGET):.3f}")
    print(f"weakest_ua = {outputs[0].max() * 1e6:.3f}")
    print(f"strongest_ua = {outputs[CODES - 1].min() * 1e6:.3f}")
    print(f"spread_pct = {spread_pct(outputs[code]):.3f}")
    print(f"step_max_pct = {steps.max():.3f}")
    print(f"step_min_pct = {steps.min():.3f}")
    print(f"pin_v = {pin[code]:.4f}")


if __name__ == "__main__":
    main()
