#!/usr/bin/env python3
"""model bench: block runs at the corner, the fitted Verilog-A model, and the model against the transistors."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from measure import model_fit  # noqa: E402
from seeded import NO_FALLBACK, at_temperature, compile_va, node_values, read_columns, run, settle, spiceinit  # noqa: E402
from trim import gray, read_segment, restarted  # noqa: E402

CODES = 64
OUTPUTS = 8
LOGIC = 1.2
SUPPLIES = (1.14, 1.32)
NODE_SWEEP = (0.25, 0.01)
SOURCE = ROOT / "model" / "umabias.va"
BENCH = "model"

# The replica counts where its pin stays inside the node sweep's range, from 0.25 V up
COMPLIANCE = 0.25

# Sweep points that a run must hold to count: the loop in its intended state, far from the
# collapsed one where c1 falls and c1 and c2 part
PAIR_RANGE = (0.5, 1.6)
COLLECTOR_SPLIT = 0.01


def fail(message):
    raise SystemExit(f"{BENCH}: {message}")


def code_lines(step, level=LOGIC):
    """A DC sweep source and six trim levels that follow the Gray-ordered step."""
    lines = [f"vstep step 0 {step}"]
    for bit in range(6):
        table = ", ".join(f"{index},{level if gray(index) >> bit & 1 else 0}" for index in range(CODES))
        lines.append(f"bbit{bit} trim{bit} 0 v = pwl(v(step), {table})")
    return lines


def supply_line(supply, ramp):
    return f"vdd vdd 0 pwl(0 0 1u {supply})" if ramp else f"vdd vdd 0 {supply}"


# Block decks. Each block's cells are listed once here, so a cell in the trim path or the loop
# is one more line.

LOOP_CELLS = [
    "xdrive vdd 0 c1 trim0 trim1 trim2 trim3 trim4 trim5 gate0 gate1 gate2 gate3 gate4 gate5 umabias_trimdrive",
    "xcore core_vdd 0 vb c1 c2 gate0 gate1 gate2 gate3 gate4 gate5 umabias_core",
    "xota vdd 0 c1 c2 vb umabias_ota",
    "xstart vdd 0 vb c1 vdd umabias_startup",
]

MIRROR_CELLS = [
    "xmirror vdd 0 pgate nbias ncas umabias_mirror",
    "xsink vdd 0 out nbias ncas vdd 0 vdd umabias_sink",
]


def loop_netlist(header, cells, supply):
    """Core, OTA and start-up: the PTAT loop, with the core's supply through an ammeter."""
    def lines(step, ramp):
        return [f".include {header}", f".include {cells}", supply_line(supply, ramp),
                "vcore vdd core_vdd 0", *LOOP_CELLS, *code_lines(step)]
    return lines


LOOP_COLUMNS = ["v(step)", "v(vb)", "v(c1)", "v(c2)", "v(xcore.e2)", "i(vcore)"]


def mirror_netlist(header, cells, supply, gates):
    """Mirror and one sink, the PMOS copy's gate driven with the loop's c1 at each step."""
    table = ", ".join(f"{index},{gates[gray(index)]:.9g}" for index in range(CODES))

    def lines(step, ramp):
        return [f".include {header}", f".include {cells}", supply_line(supply, ramp),
                f"vstep step 0 {step}",
                f"bgate pgate 0 v = pwl(v(step), {table})", *MIRROR_CELLS,
                f"vout out 0 {model_fit.V_REF}"]
    return lines


MIRROR_COLUMNS = ["v(step)", "v(nbias)", "i(vout)"]

# The pair's sweep: steps of its base and of Q2's emitter, and how far past the loop's own range
PAIR_STEPS = (2.5e-3, 0.25e-3)
PAIR_MARGIN = (5e-3, 2e-3)


def pair_cell(cells):
    """The core's npn pair alone, as a subcircuit umabias_pair, from the core's own instances."""
    text = re.sub(r"\n\+", " ", Path(cells).read_text())
    body = re.search(r"^\.subckt\s+umabias_core\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        fail(f"{cells} has no subcircuit umabias_core")
    units = {"c1": [], "c2": []}
    for line in body[0].splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0].lower() == "x" and words[5].lower() == "npn13g2" and words[1] in units:
            units[words[1]].append(words)
    first, second = units["c1"], units["c2"]
    if not first or len(second) != model_fit.RATIO * len(first):
        fail(f"umabias_core has {len(first)} npn units on c1 and {len(second)} on c2, not a ratio of "
             f"{model_fit.RATIO:g}")
    if any(words[2] != "vb" or words[3] != "vss" for words in first) or any(
            words[2] != "vb" or words[3] != "e2" for words in second):
        fail("an npn unit of umabias_core is not on vb with its emitter on vss (Q1) or e2 (Q2)")
    return [".subckt umabias_pair c1 c2 vb e2 vss", *(" ".join(words) for words in first + second),
            ".ends umabias_pair"]


def pair_netlist(header, pair, collector, base, emitter):
    """Q1 and Q2 with their collectors at the loop's c1, the base and Q2's emitter on sources."""
    return [f".include {header}", *pair, f"vc1 c1 0 {collector:.6f}", f"vc2 c2 0 {collector:.6f}",
            f"vbase vb 0 {base:.6f}", f"ve2 e2 0 {emitter:.6f}", "xpair c1 c2 vb e2 0 umabias_pair"]


PAIR_COLUMNS = ["v(vb)", "v(e2)", "i(vc1)", "i(vc2)"]


def node_deck(header, cells, supply, gate, seeds):
    """The sink's current as its output moves from 0.25 V to the supply, at one gate voltage."""
    lines = ["node sweep", f".include {header}", f".include {cells}", supply_line(supply, False),
             f"vgate pgate 0 {gate:.9g}", *MIRROR_CELLS,
             f"vout out 0 {model_fit.V_REF}", *seeds, ".control", NO_FALLBACK,
             f"dc vout {NODE_SWEEP[0]} {supply:.4f} {NODE_SWEEP[1]}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             "wrdata node.txt v(out) i(vout)", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_deck(title, lines, first, last, seeds, columns, data, gmin):
    options = "itl1=400 itl2=400" + (f" gmin={gmin:g}" if gmin else "")
    body = [title, *lines, *seeds, f".option {options}", ".control", NO_FALLBACK,
            f"dc vstep {first} {last} {1 if last >= first else -1}",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {data} {' '.join(columns)}", ".endc", ".end", ""]
    return "\n".join(body)


# A segment is tried at the trim bench's lowered gmin first. At the crossing corner the first
# point then failed on the drawn core's idle dummies (extracted until the dummies lost their
# emitter windows), where a gmin of 1e-14 or the default solved it. There the two sweeps agreed
# within 1e-5 of the current.
GMIN = (1e-15, 1e-14, None)


def segment(folder, name, lines, columns, seed_node, first, last):
    """Rows of one sweep segment from a settled start-up at its first step, up to where it stopped."""
    seeds = settle(folder, f"{name}_settle_{first}", lines(first, True), None, bench=BENCH)
    for gmin in GMIN:
        deck = f"{name}_{first}_{last}"
        (folder / f"{deck}.txt").unlink(missing_ok=True)
        run(folder, deck, sweep_deck(name, lines(first, False), first, last, seeds, columns, f"{deck}.txt", gmin),
            check=False, bench=BENCH)
        found = read_segment(folder / f"{deck}.txt", first, last, columns, BENCH)
        if found:
            break
    node, column = seed_node
    if first in found and abs(found[first][columns.index(column) - 1] - node_values(seeds)[node]) > 2e-3:
        fail(f"{name}: the first point of the sweep from {first} left the start-up state")
    return found


def swept(folder, name, lines, columns, seed_node, limit=24):
    """Rows by code of a Gray-ordered sweep, started again from a fresh start-up where a segment stops."""
    return restarted(lambda first, last: segment(folder, name, lines, columns, seed_node, first, last), limit,
                     f"{BENCH}: {name}")


def by_code(name, rows):
    if sorted(rows) != list(range(CODES)):
        fail(f"{name}: the sweep gave {len(rows)} of {CODES} codes")
    data = np.array([rows[step] for step in range(CODES)])
    return data[np.argsort([gray(step) for step in range(CODES)])]


def loop_run(folder, header, cells, supply, temp):
    """Pair voltage, load currents and c1 by code, from the loop at one temperature and supply."""
    name = f"loop_{temp}_{supply:.3f}".replace(".", "p")
    data = by_code(name, swept(folder, name, loop_netlist(at_temperature(folder, header, temp), cells, supply),
                               LOOP_COLUMNS, ("c1", "v(c1)")))
    vb, c1, c2, pair, total = data.T
    nominal = model_fit.thermal_voltage(temp) * np.log(model_fit.RATIO)
    if not np.all((pair > PAIR_RANGE[0] * nominal) & (pair < PAIR_RANGE[1] * nominal)):
        fail(f"{name}: the pair voltage left {PAIR_RANGE} times (kT/q) ln 8 (collapsed loop)")
    if not np.all(np.abs(c1 - c2) < COLLECTOR_SPLIT):
        fail(f"{name}: c1 and c2 part by more than {COLLECTOR_SPLIT * 1e3:.0f} mV (collapsed loop)")
    first, second = model_fit.branch_currents(total, c1, c2)
    return {"c1": c1, "vb": vb, "pair": pair, "first": first, "second": second}


def pair_run(folder, header, pair, temp, loop):
    """Pair voltage and current at equal collector currents, over the loop's base voltages."""
    name = f"pair_{temp}".replace(".", "p")
    base = (loop["vb"].min() - PAIR_MARGIN[0], loop["vb"].max() + PAIR_MARGIN[0])
    emitter = (loop["pair"].min() - PAIR_MARGIN[1], loop["pair"].max() + PAIR_MARGIN[1])
    lines = pair_netlist(at_temperature(folder, header, temp), pair, float(np.median(loop["c1"])),
                         np.mean(base), np.mean(emitter))
    seeds = settle(folder, f"{name}_settle", lines, None, bench=BENCH)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    body = [f"{name}: the core's npn pair alone", *lines, *seeds, ".control", NO_FALLBACK,
            f"dc ve2 {emitter[0]:.6f} {emitter[1]:.6f} {PAIR_STEPS[1]:g} "
            f"vbase {base[0]:.6f} {base[1]:.6f} {PAIR_STEPS[0]:g}",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {name}.txt {' '.join(PAIR_COLUMNS)}", ".endc", ".end", ""]
    run(folder, name, "\n".join(body), bench=BENCH)
    try:
        data = read_columns(folder / f"{name}.txt", PAIR_COLUMNS)
    except (OSError, ValueError) as error:
        fail(f"{name}: the pair sweep gave no data ({error})")
    bases = np.round(data["v(vb)"], 6)
    points = []
    for level in np.unique(bases):
        rows = bases == level
        try:
            points.append(model_fit.equal_currents(data["v(e2)"][rows], -data["i(vc1)"][rows],
                                                   -data["i(vc2)"][rows]))
        except ValueError as error:
            fail(f"{name}: at a base of {level:.4f} V, {error}")
    voltage, current = np.array(points).T
    return voltage, current


def mirror_run(folder, header, cells, supply, temp, gates):
    name = f"mirror_{temp}_{supply:.3f}".replace(".", "p")
    data = by_code(name, swept(folder, name, mirror_netlist(at_temperature(folder, header, temp), cells, supply,
                                                             gates), MIRROR_COLUMNS, ("nbias", "v(nbias)")))
    sink = -data[:, 1]
    if np.any(sink <= 0):
        fail(f"{name}: a sink current is not positive")
    return sink


def node_run(folder, header, cells, supply, temp, gate, name="node"):
    lines = mirror_netlist(at_temperature(folder, header, temp), cells, supply, np.full(CODES, gate))
    seeds = settle(folder, f"{name}_settle", lines(0, True), None, bench=BENCH)
    (folder / "node.txt").unlink(missing_ok=True)
    run(folder, name, node_deck(at_temperature(folder, header, temp), cells, supply, gate,
                                [line for line in seeds if "step" not in line]), bench=BENCH)
    try:
        data = read_columns(folder / "node.txt", ["v(out)", "i(vout)"])
    except (OSError, ValueError) as error:
        fail(f"the output node sweep gave no data ({error})")
    return data["v(out)"], -data["i(vout)"]


# The Verilog-A model and the whole circuit

def model_netlist(header, params):
    """The trim bench's loads and pin around umabias_va in place of the macro."""
    def lines(step, ramp):
        body = [f".include {header}", f".include {ROOT / 'benches' / 'cml_load.spice'}", supply_line("{vdd}", ramp),
                "vlane lane 0 1.2", "vgate vgate 0 1.0",
                "vrextref rextref 0 {vref_rext}", "rpin rextref rext 5k",
                f"vrep rep_en 0 {LOGIC}", "vpd pd 0 0", f"vlanes lanes 0 {LOGIC}", *code_lines(step)]
        for index in range(OUTPUTS):
            body.append(f"vmeas{index} tail{index} out{index} 0")
            body.append(f"xload{index} tail{index} lane vgate 0 cml_load")
        outs = " ".join(f"out{index}" for index in range(OUTPUTS))
        lanes = " ".join(["lanes"] * OUTPUTS)
        body.append(f"n1 vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 rep_en pd {lanes} rext {outs} umabias_model")
        body.append(model_fit.model_line(params))
        return body
    return lines


MODEL_COLUMNS = ["v(step)", "v(rext)"] + [f"i(vmeas{index})" for index in range(OUTPUTS)]


def model_run(folder, header, osdi, params):
    """Pin voltage and output currents by code from the model."""
    folder.mkdir(exist_ok=True)
    spiceinit(folder, [osdi])
    data = by_code("model", swept(folder, "model", model_netlist(header, params), MODEL_COLUMNS, ("rext", "v(rext)")))
    return data[:, 0], data[:, 1:]


CIRCUIT_COLUMNS = MODEL_COLUMNS + ["v(xdut.c1)", "v(xdut.c2)"]


def circuit_run(folder, header, cells):
    """Pin voltage and output currents by code from the whole circuit, as the trim bench builds it.

    Codes whose step is out of line with its neighbours are solved again, each from its own
    start-up, since a sweep point can stop short of the operating point.
    """
    def lines(step, ramp):
        return trim.netlist(header, cells, step, ramp=ramp)

    rows = swept(folder, "circuit", lines, CIRCUIT_COLUMNS, ("rext", "v(rext)"))
    inverse = {gray(step): step for step in range(CODES)}
    data = by_code("circuit", rows)
    for code in trim.suspects(data[:, 1:1 + OUTPUTS].mean(axis=1)):
        step = inverse[code]
        rows.update(segment(folder, "circuit", lines, CIRCUIT_COLUMNS, ("rext", "v(rext)"), step, step))
    data = by_code("circuit", rows)
    if trim.suspects(data[:, 1:1 + OUTPUTS].mean(axis=1)):
        fail("the whole circuit's current is out of line with the code after solving again")
    c1, c2 = data[:, -2], data[:, -1]
    if not np.all(np.abs(c1 - c2) < COLLECTOR_SPLIT):
        fail(f"the whole circuit: c1 and c2 part by more than {COLLECTOR_SPLIT * 1e3:.0f} mV (collapsed loop)")
    return data[:, 0], data[:, 1:1 + OUTPUTS]


def currents(pin, outputs, reference):
    """Eight outputs and the replica, whose current is read from the pin, by code."""
    replica = (reference - np.asarray(pin)) / 5e3
    return np.column_stack([outputs, replica])


# Fit

def fit(folder, header, cells, corner_supply, corner_temp):
    temps = sorted({0.0, model_fit.TNOM, 85.0, corner_temp})
    codes = np.arange(CODES)
    loops = {temp: loop_run(folder, header, cells, corner_supply, temp) for temp in temps}

    code_points = np.concatenate([codes for _ in temps])
    temp_points = np.concatenate([np.full(CODES, temp) for temp in temps])
    pair = np.concatenate([loops[temp]["pair"] for temp in temps])
    second = np.concatenate([loops[temp]["second"] for temp in temps])
    first = np.concatenate([loops[temp]["first"] for temp in temps])

    # R_E is read from Q2's collector current, so r_max and r_u carry Q2's 1 / beta (about 0.15%)
    params = model_fit.fit_resistor(code_points, temp_points, pair / second)
    params.update(model_fit.fit_skew(temp_points, second, first, second))

    cell = pair_cell(cells)
    runs = {temp: pair_run(folder, header, cell, temp, loops[temp]) for temp in temps}
    params.update(model_fit.fit_pair(np.concatenate([np.full(runs[temp][0].size, temp) for temp in temps]),
                                     np.concatenate([runs[temp][1] for temp in temps]),
                                     np.concatenate([runs[temp][0] for temp in temps])))

    sinks = {temp: mirror_run(folder, header, cells, corner_supply, temp, loops[temp]["c1"]) for temp in temps}
    own = loops[corner_temp]
    params.update(model_fit.fit_gain(np.concatenate([sinks[temp] for temp in temps]), first, temp_points))

    supply_points, supply_currents = [np.full(CODES, corner_supply)], [sinks[corner_temp]]
    for supply in SUPPLIES:
        if np.isclose(supply, corner_supply):
            continue
        loop = loop_run(folder, header, cells, supply, corner_temp)
        supply_points.append(np.full(CODES, supply))
        supply_currents.append(mirror_run(folder, header, cells, supply, corner_temp, loop["c1"]))
    supply_points, supply_currents = np.concatenate(supply_points), np.concatenate(supply_currents)
    params["a_v"] = model_fit.fit_supply(supply_points, supply_currents, corner_supply)
    line = 1.0 + params["a_v"] * (supply_points - model_fit.VNOM)
    at_corner = np.tile(sinks[corner_temp], len(supply_points) // CODES)
    supply_pct = model_fit.worst_difference_pct(at_corner * line / line[0], supply_currents)
    params["gain"] /= 1.0 + params["a_v"] * (corner_supply - model_fit.VNOM)

    params.update(model_fit.fit_node([node_run(folder, header, cells, corner_supply, corner_temp, own["c1"][code],
                                               f"node_{code}") for code in (0, CODES - 1)]))

    # chain of block runs against the fitted form, as a figure
    chain = np.concatenate([sinks[temp] for temp in temps])
    form = model_fit.output_current(params, code_points, temp_points, corner_supply)
    return params, model_fit.worst_difference_pct(form, chain), supply_pct


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        supply, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        reference = float(os.environ["SIGNOFF_VREF_REXT"])
    except (KeyError, ValueError) as error:
        fail(f"the corner's supply, temperature or pin reference is not set ({error})")
    if not re.search(r"^\s*\S+\s+e2\s", Path(cells).read_text(), re.MULTILINE):
        fail(f"{cells} has no net e2 inside umabias_core, so the pair voltage cannot be read")
    spiceinit(folder)
    osdi = compile_va(SOURCE, folder, BENCH)

    try:
        params, chain_pct, supply_pct = fit(folder, header, cells, supply, temp)
    except ValueError as error:
        fail(f"a fit to the block runs failed ({error})")
    pin, outputs = model_run(folder / "va", header, osdi, params)
    model = currents(pin, outputs, reference)

    pin, outputs = circuit_run(folder, header, cells)
    transistors = currents(pin, outputs, reference)
    inside = pin >= COMPLIANCE
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistors)):
        fail("a current is not finite")

    table = np.column_stack([np.arange(CODES), model * 1e6, transistors * 1e6])
    names = [f"{kind}_{index}" for kind in ("model", "circuit") for index in [*range(OUTPUTS), "replica"]]
    np.savetxt(folder / "comparison.txt", table, fmt="%.6f", header="code " + " ".join(names))

    for name in model_fit.NAMES:
        print(f"{name} = {params[name]:.9g}")
    print(f"chain_pct = {chain_pct:.4f}")
    print(f"supply_pct = {supply_pct:.4f}")
    print(f"model_ua_min = {model.min() * 1e6:.4f}")
    print(f"model_ua_max = {model.max() * 1e6:.4f}")
    print(f"outputs_pct = {model_fit.worst_difference_pct(model[:, :OUTPUTS], transistors[:, :OUTPUTS]):.4f}")
    print(f"replica_codes = {int(inside.sum())}")
    if inside.any():
        print(f"replica_pct = {model_fit.worst_difference_pct(model[inside, OUTPUTS], transistors[inside, OUTPUTS]):.4f}")
    compared = np.concatenate([model[:, :OUTPUTS].ravel(), model[inside, OUTPUTS]])
    reference_currents = np.concatenate([transistors[:, :OUTPUTS].ravel(), transistors[inside, OUTPUTS]])
    print(f"err_pct = {model_fit.worst_difference_pct(compared, reference_currents):.4f}")


if __name__ == "__main__":
    main()
