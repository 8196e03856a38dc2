#!/usr/bin/env python3
"""lane_step bench: the other outputs while one lane is switched and pulled, and while the replica switches off."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.search import replay_search  # noqa: E402
from measure.step import entry_time, largest, largest_change, settling_time  # noqa: E402
from measure.waveform import mean_between, read_wrdata  # noqa: E402
from seeded import (NO_FALLBACK, SUPPLY, deck_parts, figures, run, settle, spiceinit, stdcells,  # noqa: E402
                    with_params)
from trim import CODES, gray, read_segment, reset_code, restarted  # noqa: E402

DECK = ROOT / "benches" / "lane_step.sp"
OUTPUTS = 8

# Lane 0's events and the replica's switch-off, each with the end of its window (s). The
# windows follow the control block of the deck.
HOLD = 8e-6
LANE_EVENTS = {"disable": (16e-6, 20.5e-6), "enable": (20.5e-6, 34.5e-6), "pull": (34.5e-6, 40.5e-6),
               "release": (40.5e-6, 48.5e-6)}
REPLICA_EVENT = (48.5e-6, 52.5e-6)
SETTLE_BAND = 1e-3
STATE_BAND = 2e-3
RESISTOR = 5e3
ON_BAND = 1e-2
QUIET = 0.5e-6

# The search as the logic runs it, with hold low, replayed on a Gray-ordered DC sweep of every
# code: the bit is kept while the pin sits above the reference (current still too low).
SWEEP = ["v(step)", "v(rext)"]


def sweep_segment(folder, header, cells, first, last):
    """Pin voltage by step over one sweep segment, from a start-up at its first step."""
    base = [f".include {header}", f".include {cells}", f".include {stdcells()}"]
    title, ramped, _ = circuit_lines(first, ramp=True)
    title, circuit, _ = circuit_lines(first)
    seeds = settle(folder, f"search_{first}", base + ramped, None, bench="lane_step")
    name = f"search_{first}_{last}"
    (folder / f"{name}.txt").unlink(missing_ok=True)
    body = [title, *base, *circuit, *seeds, ".option itl1=400 itl2=400 gmin=1e-15", ".control", NO_FALLBACK,
            f"dc vstep {first} {last} {1 if last >= first else -1}",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {name}.txt v(step) v(rext)", ".endc", ".end", ""]
    run(folder, name, "\n".join(body), check=False, bench="lane_step")
    return read_segment(folder / f"{name}.txt", first, last, names=SWEEP, bench="lane_step")


def circuit_lines(step, ramp=False):
    """The deck's title, circuit at a sweep step (its supply ramped for a start-up) and control."""
    title, circuit, control = deck_parts(DECK.read_text())
    circuit = [f".include {ROOT / line.split()[1]}" if line.lower().startswith(".include ") else line
               for line in circuit]
    circuit = with_params(circuit, {"step": step})
    if ramp:
        circuit = [SUPPLY.sub("vdd vdd 0 pwl(0 0 1u {vdd})", line) for line in circuit]
    return title, circuit, control


def transient(folder, header, cells, step):
    """The deck's own transient at the step, from a ramp of the supply."""
    base = [f".include {header}", f".include {cells}", f".include {stdcells()}"]
    title, ramped, control = circuit_lines(step, ramp=True)
    control = [control[0], NO_FALLBACK, *control[1:]]
    return run(folder, "lane_step", "\n".join([title, *base, *ramped, *control, ".end", ""]), bench="lane_step")


def calibrated_code(folder, header, cells):
    rows = restarted(lambda first, last: sweep_segment(folder, header, cells, first, last), bench="lane_step")
    if sorted(rows) != list(range(CODES)):
        raise SystemExit(f"lane_step: the sweep gave {len(rows)} of {CODES} codes")
    pin = np.zeros(CODES)
    for step, (volts,) in rows.items():
        pin[gray(step)] = volts
    code, flagged = replay_search(pin, float(os.environ["SIGNOFF_VREF_CMP"]), 0.0, reset_code())
    replica = (float(os.environ["SIGNOFF_VREF_REXT"]) - pin[code]) / RESISTOR
    if flagged:
        raise SystemExit(f"lane_step: the search flags at this corner and leaves code {code}")
    return code, replica


def others(currents, outputs, event, start, end):
    """Largest change (%) and settling time (us) of each listed output after an edge.

    Prints each output's signed change and settling time, then the largest size and the longest
    time over them, which it returns.
    """
    changes, settles = {}, {}
    for index in outputs:
        values = currents[index]
        before = float(np.interp(start, currents["time"], values))
        change = largest_change(currents["time"], values, start, end)
        changes[index] = change / before * 100
        settles[index] = settling_time(currents["time"], values, start, end, band=SETTLE_BAND) * 1e6
        print(f"{event}_out{index}_pct = {changes[index]:.4f}")
        print(f"{event}_out{index}_settle_us = {settles[index]:.4f}")
    worst = abs(largest(list(changes.values())))
    print(f"{event}_pct = {worst:.4f}")
    print(f"{event}_settle_us = {max(settles.values()):.4f}")
    return worst, max(settles.values())


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    spiceinit(folder)
    code, replica = calibrated_code(folder, header, cells)
    print(f"code = {code}")

    step = [index for index in range(CODES) if gray(index) == code][0]
    values = dict(figures(transient(folder, header, cells, step)))
    for name in ("vb_v", "c1_v", "tail_v"):
        if name not in values:
            raise SystemExit(f"lane_step: the transient printed no {name}")
        print(f"{name} = {values[name]:.4f}")

    names = [f"vmeas{index}#branch" for index in range(OUTPUTS)] + ["vmeasrep#branch"]
    try:
        data = read_wrdata(folder / "lane_step.txt", names)
    except (OSError, ValueError) as error:
        raise SystemExit(f"lane_step: no waveform ({error})")
    currents = {index: data[f"vmeas{index}#branch"] * 1e6 for index in range(OUTPUTS)}
    currents["time"] = data["time"]
    time = data["time"]

    # The ramp must reach the sweep's state at the same code, else the transient found another one.
    try:
        settled = mean_between(time, data["vmeasrep#branch"], HOLD - QUIET, HOLD)
    except ValueError as error:
        raise SystemExit(f"lane_step: {error}")
    print(f"replica_dc_ua = {replica * 1e6:.4f}")
    if not abs(settled - replica) <= STATE_BAND * replica:
        raise SystemExit(f"lane_step: the replica carries {settled * 1e6:.3f} uA before hold, against "
                         f"{replica * 1e6:.3f} uA in the sweep at code {code}")

    try:
        lane = mean_between(time, currents[0], LANE_EVENTS["disable"][0] - QUIET, LANE_EVENTS["disable"][0])
        print(f"lane_ua = {lane:.4f}")
        results = [others(currents, range(1, OUTPUTS), event, start, end)
                   for event, (start, end) in LANE_EVENTS.items()]

        start, end = LANE_EVENTS["disable"]
        off = mean_between(time, currents[0], end - QUIET, end)
        print(f"off_ua = {abs(off):.6f}")
        start, end = LANE_EVENTS["enable"]
        print(f"on_us = {entry_time(time, currents[0], start, end, lane, band=ON_BAND) * 1e6:.4f}")

        # every output and the replica once the isolation has settled, against the search's state
        searched = mean_between(time, currents[1], HOLD - QUIET, HOLD)
        held = mean_between(time, currents[1], LANE_EVENTS["disable"][0] - QUIET, LANE_EVENTS["disable"][0])
        print(f"hold_step_pct = {(held - searched) / searched * 100:.4f}")

        start, end = REPLICA_EVENT
        others(currents, range(OUTPUTS), "replica", start, end)
        pin = data["vmeasrep#branch"] * 1e6
        print(f"replica_on_ua = {mean_between(time, pin, start - QUIET, start):.4f}")
        print(f"replica_off_ua = {abs(mean_between(time, pin, end - QUIET, end)):.6f}")
    except ValueError as error:
        raise SystemExit(f"lane_step: {error}")

    print(f"worst_pct = {max(change for change, _ in results):.4f}")
    print(f"worst_settle_us = {max(settle for _, settle in results):.4f}")


if __name__ == "__main__":
    main()
