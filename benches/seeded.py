#!/usr/bin/env python3
"""ngspice runs for the command benches, with DC and AC analyses seeded from a settled start-up."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# The zero step size in optran turns off ngspice's transient fallback, so an operating point
# that Newton, gmin stepping and source stepping cannot find stops the run. Newton goes first,
# from the seeds. The drawn core's shorted dummy npns, extracted until the dummies lost their
# emitter windows, carried no current, and with self-heating Newton alone failed on them at 85 C,
# where gmin stepping from the seeds then converged.
NO_FALLBACK = "optran 0 1 1 0 0 0"

FAILED = re.compile(r"^\s*error|simulation interrupted|simulation\(s\) aborted|timestep too small|transient op",
                    re.IGNORECASE | re.MULTILINE)
IC_LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")


def kit():
    """The ihp-sg13g2 folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise SystemExit(f"PDK_ROOT holds no ihp-sg13g2 folder ({path})")
    return path


def stdcells():
    return kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


# ngspice lowers trtol from its default of 7 to 1 for the whole circuit whenever an XSPICE device
# is in it (the search logic's d_cosim is one), which took the analog steps seven times tighter.
# xtrtol keeps ngspice's default: on the calibrate deck at typical every figure agreed to four
# digits and the transient took 45% less time. Decks with no XSPICE device are not touched.
XTRTOL = "set xtrtol=7"


def spiceinit(folder, osdi=()):
    """ngspice's start-up file: one thread, the kit's OSDI models and our own, no fallback."""
    models = kit() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {models / name}" for name in OSDI]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(NO_FALLBACK)
    lines.append(XTRTOL)
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def compile_va(source, folder, bench="bench"):
    """OSDI file of a Verilog-A source, built by OpenVAF into folder, its log beside it."""
    source, folder = Path(source), Path(folder)
    if not shutil.which("openvaf"):
        raise SystemExit(f"{bench}: openvaf is not installed")
    if not source.is_file():
        raise SystemExit(f"{bench}: {source} is missing")
    target = folder / f"{source.stem}.osdi"
    log = folder / f"openvaf_{source.stem}.log"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise SystemExit(f"{bench}: openvaf failed on {source} (exit {result.returncode}), see {log}")
    return target


def failed(log, returncode=0):
    """The first line that voids a run, or None."""
    match = FAILED.search(log)
    if match:
        # The pattern's leading \s* can start on a blank line above the one that failed.
        start = match.end() - len(match.group(0).lstrip())
        return log[log.rfind("\n", 0, start) + 1:].splitlines()[0].strip()
    if returncode != 0:
        return f"exit code {returncode}"
    return None


def run(folder, name, body, check=True, bench="bench"):
    """Run one deck in folder with its own start-up file. Returns the log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(body)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    reason = failed(log, result.returncode)
    if reason and check:
        raise SystemExit(f"{bench}: ngspice failed on {name} ({reason}), see {folder / (name + '.log')}")
    return log


def nodesets(text):
    """.nodeset lines for every node that wrnodev wrote as .ic lines."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsed node line: {line.strip()}")
        lines.append(f".nodeset v({match[1]})={float(match[2]):.9g}")
    if not lines:
        raise ValueError("no node voltages")
    return lines


def node_values(lines):
    """{node: volts} of .nodeset lines."""
    values = {}
    for line in lines:
        match = re.fullmatch(r"\.nodeset v\(([^)]+)\)=(\S+)", line)
        if not match:
            raise ValueError(f"not a nodeset line: {line}")
        values[match[1]] = float(match[2])
    return values


def settle(folder, name, netlist, temp, stop="10u", bench="bench", free=True):
    """Start-up transient of a netlist whose supply ramps from zero, as .nodeset lines of its end.

    Seeds for a few loop nodes are not enough with the HBTs' self-heating on: Newton from
    them stalls on a thermal node or lands in another state, so every node is seeded, except
    the legs' own nodes while free is set (see ISOLATED).
    """
    temperature = [] if temp is None else [f"option temp={temp}"]
    for step in START_STEPS:
        body = [f"{name}: start-up for the seeds", *netlist, ".control", *temperature,
                f"tran 10n {stop} 0 {step}", f"wrnodev {name}.ic", ".endc", ".end", ""]
        log = run(folder, name, "\n".join(body), check=step == START_STEPS[-1], bench=bench)
        if not failed(log):
            break
    lines = nodesets((Path(folder) / f"{name}.ic").read_text())
    return [line for line in lines if not (free and ISOLATED.search(line))]


# A leg's own nodes, which the sweeps and transients of trim, model and lane_step leave free:
# there, seeds on the isolated gate nodes stopped Newton at every gmin step. The seeded
# operating points of output, psrr, core and tempco seed them too, with hold low or high:
# without them those points failed at three and two corners (failure notes).
ISOLATED = re.compile(r"\bx(out\d|replica|sink\d?)\.(botgate|casgate|bottomfeed|cascodefeed|mid)\)=")


# The default gmin first. Where the drawn core's idle dummy npns stopped the solution (before the
# dummies lost their emitter windows, failure notes), a lower gmin solved the same state. The
# tempco operating point at slow and 0 C needed a higher one, which moves the currents of the typical
# corner's tempco points by under 0.01% against the default. The benches check the state they
# read against the start-up.
GMIN = (None, 1e-15, 1e-14, 1e-11)

# The seeded operating points skip ngspice's first Newton iteration and start with gmin stepping,
# still with no transient fallback. In one run of output and tempco at the
# four corners that first iteration failed at all 40 points, each after its 100 iterations (about
# 20 s), and gmin stepping, which starts again from zero, found every state that was found. On
# four decks of the isolated legs where gmin stepping had then failed too, skipping the first
# iteration solved three at the default gmin and the fourth at 1e-11 (failure notes).
# A method that fails leaves the next one of the same run on a bad path: the output point at
# code 42, 85 C and the crossing failed every rung of ngspice's own sequence and solved by
# source stepping alone in a fresh run. So each rung is a run of its own: gmin stepping alone,
# then source stepping alone, each over the gmin ladder, then ngspice's whole sequence from the
# first Newton iteration (the tempco point at 85 C and slow solved that way, at 1e-15).
GMIN_FIRST = "optran 1 1 0 0 0 0"
SOURCE_FIRST = "optran 1 0 1 0 0 0"
STARTS = (GMIN_FIRST, SOURCE_FIRST, NO_FALLBACK)

# The start-up transient's largest step. The tempco start-up at 85 C and slow stopped at 50 ns
# ("timestep too small" on Q1 during the ramp) and ran at 20 ns, so a failed start-up is run
# again with smaller steps.
START_STEPS = ("50n", "20n", "10n")


SUPPLY = re.compile(r"^vdd vdd 0 \{vdd\}\s*$", re.MULTILINE)
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)


def deck_parts(text):
    """Title, circuit lines and control lines (with .endc) of a plain deck ending in .end."""
    lines = text.rstrip().splitlines()
    if len(lines) < 3 or lines[-1].strip().lower() != ".end":
        raise ValueError("the deck does not end with .end")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise ValueError("the deck needs exactly one .control block")
    if len(SUPPLY.findall(text)) != 1:
        raise ValueError("the deck needs exactly one supply line 'vdd vdd 0 {vdd}'")
    return lines[0], lines[1:starts[0]], lines[starts[0]:-1]


def with_params(lines, values):
    """Circuit lines with the named .param values replaced; every name must be there."""
    left = dict(values)
    result = []
    for line in lines:
        if line.lower().startswith(".param"):
            for name in list(left):
                line, count = re.subn(rf"(\b{name}\s*=\s*)\S+", rf"\g<1>{left[name]}", line)
                if count:
                    del left[name]
        result.append(line)
    if left:
        raise ValueError(f"no .param line sets {', '.join(sorted(left))}")
    return result


def at_temperature(folder, header, temp):
    """A copy of the corner's header at another temperature."""
    if temp is None:
        return Path(header)
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", Path(header).read_text(), flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the header does not set one .temp")
    path = Path(folder) / f"header_{temp}.spice"
    path.write_text(text)
    return path


def seeded_deck(folder, name, deck, header, cells, temp=None, params=None, control=None, bench="bench"):
    """Run a plain deck with every node seeded from its own start-up at the same settings.

    Relative includes are taken from the project's root. The start-up ramps the deck's supply
    from zero, and its last point seeds the deck's analyses, which may be replaced by control.
    Returns the deck's log and the seeds.
    """
    title, circuit, own = deck_parts(Path(deck).read_text())
    control = list(control or own)
    circuit = [f".include {ROOT / line.split()[1]}" if line.lower().startswith(".include ")
               and not Path(line.split()[1]).is_absolute() else line for line in circuit]
    circuit = with_params(circuit, params or {})
    base = [f".include {at_temperature(folder, header, temp)}", f".include {cells}", f".include {stdcells()}"]
    ramped = [SUPPLY.sub("vdd vdd 0 pwl(0 0 1u {vdd})", line) for line in circuit]
    seeds = settle(folder, f"{name}_start", base + ramped, None, bench=bench, free=False)
    attempts = [(start, gmin) for start in STARTS for gmin in GMIN]
    for start, gmin in attempts:
        steps = [start if line.startswith("optran ") else line for line in control]
        option = [f".option gmin={gmin:g}"] if gmin else []
        body = "\n".join([title, *base, *circuit, *seeds, *option, steps[0], start, *steps[1:], ".end", ""])
        log = run(folder, name, body, check=(start, gmin) == attempts[-1], bench=bench)
        if not failed(log):
            break
    return log, node_values(seeds)


def same_state(values, seeds, nodes, tolerance=2e-3):
    """Raise unless each printed node voltage lies within tolerance of its seed.

    values maps a printed name to volts and nodes maps that name to the node it reads.
    """
    for name, node in nodes.items():
        if name not in values:
            raise ValueError(f"the deck printed no {name}")
        if node not in seeds:
            raise ValueError(f"no seed for node {node}")
        if not abs(values[name] - seeds[node]) <= tolerance:
            raise ValueError(f"{node} is at {values[name]:.4f} V, away from {seeds[node]:.4f} V after start-up")


def checked(log, seeds, state, figure, bench, where):
    """The figure that a seeded deck printed, once its state is the start-up's."""
    values = dict(figures(log))
    try:
        same_state(values, seeds, state)
    except ValueError as error:
        raise SystemExit(f"{bench}: {where} is not at the start-up state: {error}")
    if figure not in values:
        raise SystemExit(f"{bench}: {where} printed no {figure}")
    return values[figure]


def cold_and_hot(bench, deck, figure, state):
    """Print a deck's figure at 0 C and at 85 C, each from its own start-up, and their ratio."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    results = []
    for temp in (0, 85):
        log, seeds = seeded_deck(folder, f"{bench}_{temp}", deck, os.environ["SIGNOFF_HEADER"],
                                 os.environ["SIGNOFF_NETLIST"], temp=temp, bench=bench)
        results.append(checked(log, seeds, state, figure, bench, f"the operating point at {temp} C"))
    cold, hot = results
    print(f"cold_ua = {cold:.4f}")
    print(f"hot_ua = {hot:.4f}")
    print(f"ratio = {hot / cold:.5f}")


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, in any sweep direction."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    header = [word.lower() for word in lines[0]]
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed data row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the {len(header)} columns of the header")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return columns


def figures(log):
    """Lines 'name = number' that a deck printed, in order."""
    return [(match[1], float(match[2])) for match in map(FIGURE.match, log.splitlines()) if match]


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: seeded.py DECK")
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    name = Path(sys.argv[1]).stem
    log, _ = seeded_deck(folder, name, sys.argv[1], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         bench=name)
    found = figures(log)
    if not found:
        raise SystemExit(f"{name}: the deck printed no figure")
    for figure, value in found:
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    main()
