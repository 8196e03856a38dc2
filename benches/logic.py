#!/usr/bin/env python3
"""logic bench: the search RTL in d_cosim around the Verilog-A model, and its Icarus reset test."""

import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.logic_checks import (CODES, CYCLES_LIMIT, SIGNALS, STROBES, TRIM, WAKE_EDGE, done_edge,  # noqa: E402
                                  judge, judge_powerdown, judge_wake, parse_reset_log, read_waves, sample_edges)
from measure.search import checked_search  # noqa: E402
from seeded import compile_va, failed, read_columns, spiceinit, stdcells  # noqa: E402
from trim import reset_code  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic_cases.csv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
RTL = [ROOT / "rtl" / "umabias_sar_cosim.sv", ROOT / "rtl" / "umabias_sar.sv"]

VDD = 1.2
VREF_REXT = 1.2
VREF = 0.7
RESISTOR = 5e3
# four ngspice runs of one thread each; the case list is the longest single job of a fault run
WORKERS = 4

# trip points closer than this to a code's pin voltage leave the case undecided
MARGIN = 0.5e-3

# An open pin keeps only its pad, so the replica pulls it to ground. A shorted pin sits on its
# reference or on ground through 1 ohm.
FAULTS = {"open": (1e9, VREF_REXT), "short_reference": (1.0, VREF_REXT), "short_ground": (1.0, 0.0)}

# A flipped decision moves the pin's reference this far across one strobe, far beyond any code's
# distance from the trip, from 0.3 of a period before the strobe to 0.1 after it ends.
FLIP_VOLTS = 0.3
FLIP_ANSWERS = {"low": True, "high": False}


def fail(message):
    raise SystemExit(f"logic: {message}")


def tool(name):
    path = shutil.which(name)
    if not path:
        fail(f"{name} is not installed")
    return path


def command(arguments, folder, log_name, environment=None):
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(log)
    return result.returncode, log


# builds

def build_library(folder):
    """Verilator library of the RTL in this tree, built by ngspice's vlnggen."""
    tool("verilator")
    build = folder / "vlnggen"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)

    # vlnggen names its library after the first source that ends in .v, so the sources are
    # copied under that suffix and read as SystemVerilog with -sv.
    for source in RTL:
        shutil.copy(source, build / (source.stem + ".v"))
    code, _ = command([tool("ngspice"), "vlnggen", "--", "-sv", "--top-module", "umabias_sar_cosim",
                       "umabias_sar_cosim.v", "umabias_sar.v"], build, "vlnggen.log")
    library = build / "umabias_sar_cosim.so"
    if code != 0 or not library.is_file():
        fail(f"vlnggen built no library, see {build / 'vlnggen.log'}")
    return library


def build_osdi(folder):
    return [compile_va(ROOT / "model" / f"{name}.va", folder, "logic") for name in ["umabias", "umabias_comparator"]]


def ngspice(folder, init, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(body)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    code, log = command(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", environment)
    reason = failed(log, code)
    if reason:
        fail(f"ngspice failed on {name} ({reason}), see {folder / (name + '.log')}")
    return log


# cases

@dataclass
class Case:
    name: str
    clock_hz: float
    target: int | None
    mover: str
    offset_to: int | None
    reset_at: int | None
    pin: str
    code: int
    flag: bool
    pd_at: int | None = None
    pd_cycles: int = 0
    stop_clock: bool = False
    flips: dict = field(default_factory=dict)
    scale: float = 1.0
    vref_rext: float = VREF_REXT
    resistor: float = RESISTOR
    offset: float = 0.0
    margin: float = 0.0
    expect_code: int = 0
    expect_flag: bool = False
    strobes: int = STROBES
    done_edge: int = CYCLES_LIMIT
    kind: str = "search"
    problem: str = ""


def span(text):
    """Codes of a field written N or A..B."""
    found = re.fullmatch(r"(-?\d+)\.\.(-?\d+)", text)
    return list(range(int(found[1]), int(found[2]) + 1)) if found else [int(text)]


def flips_of(text):
    """{strobe from 0: answer} of a field of flips written N:low or N:high, strobes from 1."""
    flips = {}
    for item in text.split():
        strobe, answer = item.split(":")
        if int(strobe) < 1 or answer not in FLIP_ANSWERS or int(strobe) - 1 in flips:
            raise ValueError(item)
        flips[int(strobe) - 1] = FLIP_ANSWERS[answer]
    return flips


COLUMNS = ["name", "clock_mhz", "target", "mover", "offset_to", "reset_at", "pd_at", "pd_cycles", "stop_clock",
           "flip", "pin", "code", "flag"]


def optional(text):
    return int(text) if text else None


def read_cases(path):
    """Cases of the csv; a target written A..B stands for one case a code, with a code column of
    the same span or a single code."""
    try:
        rows = list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))
    except FileNotFoundError:
        fail(f"{path} is missing")
    cases = []
    for row in rows:
        if sorted(row) != sorted(COLUMNS) or None in row.values():
            fail(f"{path}: row {row} does not have the columns {', '.join(COLUMNS)}")
        try:
            faulted = row["pin"] != ""
            targets = [None] if faulted and not row["target"] else span(row["target"])
            codes = span(row["code"])
            if len(codes) == 1:
                codes *= len(targets)
            if len(codes) != len(targets) or row["flag"] not in ("0", "1") or row["stop_clock"] not in ("", "0", "1"):
                raise ValueError
            for target, code in zip(targets, codes):
                name = f"{row['name']}_{target:02d}" if len(targets) > 1 else row["name"]
                cases.append(Case(name, float(row["clock_mhz"]) * 1e6, target, row["mover"],
                                  optional(row["offset_to"]), optional(row["reset_at"]), row["pin"], code,
                                  row["flag"] == "1", optional(row["pd_at"]), int(row["pd_cycles"] or 0),
                                  row["stop_clock"] == "1", flips_of(row["flip"])))
        except (TypeError, ValueError):
            fail(f"{path}: unparsed row {row}")
    for case in cases:
        if case.pin and case.pin not in FAULTS:
            fail(f"{path}: case {case.name} has an unknown pin {case.pin}")
        if case.pd_at is not None and (case.pd_at < 0 or case.pd_cycles < 1 or case.reset_at is not None):
            fail(f"{path}: case {case.name} needs a power-down of a cycle or more, and no reset")
        if case.pd_at is None and (case.pd_cycles or case.stop_clock):
            fail(f"{path}: case {case.name} has a power-down length or a stopped clock without a power-down")
        if case.flips and (case.pd_at is not None or case.reset_at is not None or case.pin):
            fail(f"{path}: case {case.name} flips a decision in a run that is not a single search")
        if case.pin:
            if case.target is not None or case.mover or case.offset_to is not None:
                fail(f"{path}: case {case.name} has a faulted pin and also a target, mover or offset")
            continue
        if case.mover not in ("reference", "scale") or case.target is None or not -1 <= case.target < CODES:
            fail(f"{path}: case {case.name} has a mover or target out of range")
        if case.offset_to is not None and not -1 <= case.offset_to < CODES:
            fail(f"{path}: case {case.name} has an offset_to out of range")
        if not 0 <= case.code < CODES:
            fail(f"{path}: case {case.name} has a code out of range")
    if len({case.name for case in cases}) != len(cases):
        fail(f"{path}: case names repeat")
    return cases


def midpoint(currents, code):
    """Current halfway between code and code + 1; past either end, half a step beyond it."""
    if code < 0:
        return currents[0] - (currents[1] - currents[0]) / 2
    if code >= CODES - 1:
        return currents[-1] + (currents[-1] - currents[-2]) / 2
    return (currents[code] + currents[code + 1]) / 2


def place(case, currents):
    """Scale or pin reference that puts the trip halfway between the target and the next code,
    and the comparator offset that moves it on to offset_to. A faulted pin gets its own
    resistor and reference instead."""
    if case.pin:
        case.resistor, case.vref_rext = FAULTS[case.pin]
        return
    middle = midpoint(currents, case.target)
    if case.mover == "scale":
        case.scale = (VREF_REXT - VREF) / (RESISTOR * middle)
    else:
        case.vref_rext = VREF + RESISTOR * middle
    if case.offset_to is not None:
        case.offset = RESISTOR * case.scale * (middle - midpoint(currents, case.offset_to))


def dc_deck(header, setups):
    """Replica current and pin voltage of the model at every code, one instance a
    (scale, vref_rext, resistor) setup."""
    lines = ["logic: replica current by code", f".include {header}", "vsupply vdd 0 {vdd}",
             "vstep step 0 0", "vhigh high 0 {vdd}", "vlow low 0 0", "vload load 0 0.7"]
    for bit in range(6):
        table = ", ".join(f"{code},{VDD if code >> bit & 1 else 0}" for code in range(CODES))
        lines.append(f"btrim{bit} trim{bit} 0 v = pwl(v(step), {table})")
    trims = " ".join(TRIM)
    loads = " ".join(["load"] * 8)
    lanes = " ".join(["high"] * 8)
    for index, (scale, vref_rext, resistor) in enumerate(setups):
        lines += [f"vpin{index} pinref{index} 0 {vref_rext:.9g}",
                  f"vsense{index} pinref{index} sense{index} 0",
                  f"rpin{index} sense{index} rext{index} {resistor:.9g}",
                  f"n{index} vdd 0 {trims} high low {lanes} rext{index} {loads} model{index}",
                  f".model model{index} umabias_va scale={scale:.9g}"]
    columns = " ".join(f"i(vsense{index}) v(rext{index})" for index in range(len(setups)))
    lines += [".control", "dc vstep 0 63 1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata dc.txt v(step) {columns}", ".endc", ".end", ""]
    return "\n".join(lines)


def replica_dc(folder, init, header, name, setups):
    """Replica currents and pin voltages by code, one row a setup."""
    ngspice(folder, init, name, dc_deck(header, setups))
    currents = [f"i(vsense{index})" for index in range(len(setups))]
    pins = [f"v(rext{index})" for index in range(len(setups))]
    try:
        data = read_columns(folder / "dc.txt", ["v(step)", *currents, *pins])
    except (OSError, ValueError) as error:
        fail(str(error))
    if not np.allclose(data["v(step)"], np.arange(CODES)):
        fail(f"{folder / 'dc.txt'} does not hold the {CODES} codes in order")
    return np.array([data[name] for name in currents]), np.array([data[name] for name in pins])


def prepare_cases(folder, init, header, cases, reset):
    """Place every case on the model's own currents, then replay the search at its setup for the
    code it leaves, its flag, its strobes and the edge of done. An undisturbed case whose stated
    code or flag differs from the replay is a miss, and so is a disturbed one whose search ends
    more than one code from the stated code without the flag."""
    base, _ = replica_dc(folder / "dc_base", init, header, "dc_base", [(1.0, VREF_REXT, RESISTOR)])
    if np.any(base <= 0) or np.any(np.diff(base, axis=1) <= 0):
        fail(f"the model's replica current does not rise with the code, see {folder / 'dc_base' / 'dc.txt'}")
    for case in cases:
        place(case, base[0])

    _, pins = replica_dc(folder / "dc_cases", init, header, "dc_cases",
                         [(case.scale, case.vref_rext, case.resistor) for case in cases])
    for case, row in zip(cases, pins):
        trip = VREF + case.offset
        case.margin = float(np.min(np.abs(row - trip)))
        if case.margin < MARGIN:
            fail(f"case {case.name} puts the trip {case.margin * 1e3:.2f} mV from a code's pin voltage")
        code, flag, _ = checked_search(lambda strobe, trial: row[trial] > trip, reset)
        if case.flips:
            case.expect_code, case.expect_flag, strobed = checked_search(
                lambda strobe, trial: case.flips.get(strobe, row[trial] > trip), reset)
            case.strobes = len(strobed)
            if max(case.flips) >= case.strobes:
                fail(f"case {case.name} flips a strobe that its search never makes")
            if not (abs(case.expect_code - case.code) <= 1 or (case.expect_flag and case.expect_code == reset)):
                case.problem = (f"the disturbed search ends silently at code {case.expect_code}, "
                                f"more than one code from {case.code}")
        else:
            case.expect_code, case.expect_flag = code, flag
        if not case.flips and (code, flag) != (case.code, case.flag):
            case.problem = (f"the model leaves code {code} and flag {int(flag)}, "
                            f"the case states {case.code} and {int(case.flag)}")
        case.done_edge = done_edge(case.strobes)
        if case.pd_at is not None:
            case.kind = "kept" if case.pd_at >= case.done_edge else "restart"
            case.strobes = 0 if case.kind == "kept" else STROBES
            case.done_edge = done_edge(case.strobes, WAKE_EDGE)


# search transients

def timing(case):
    """Period, the releases and assertions of reset, the rise and fall of pd, and the end of the run."""
    period = 1 / case.clock_hz
    release = 50e-9 + 1.4 * period
    resets = [release]
    if case.reset_at is not None:
        resets += [release + case.reset_at * period, release + (case.reset_at + 2) * period]
    down = []
    if case.pd_at is not None:
        down = [resets[-1] + case.pd_at * period, resets[-1] + (case.pd_at + case.pd_cycles) * period]
    last = down[-1] if down else resets[-1]
    return period, resets, down, last + (case.done_edge + 6) * period


def edge_time(release, period, edge):
    """Time of the edge-th rising clock edge after a release that lies 0.4 of a period past an edge."""
    return release + (edge - 0.4) * period


def pwl(points):
    return " ".join(f"{time:.6g} {level}" for time, level in points)


def search_deck(case, header, library):
    period, resets, down, stop = timing(case)
    reset = [(0, "{vdd}")]
    for index, time in enumerate(resets):
        level = ("{vdd}", "0") if index % 2 else ("0", "{vdd}")
        reset += [(time, level[1]), (time + 2e-9, level[0])]
    powerdown = [(0, 0)]
    for time, (before, after) in zip(down, [(0, "{vdd}"), ("{vdd}", 0)]):
        powerdown += [(time, before), (time + 2e-9, after)]

    # The clock stops in its low phase after pd rises and starts again after pd falls.
    running = [(0, 1)]
    if case.stop_clock:
        for time, (before, after) in zip(down, [(1, 0), (0, 1)]):
            running += [(time + 0.35 * period, before), (time + 0.35 * period + 1e-9, after)]

    reference = [(0, f"{case.vref_rext:.9g}")]
    for strobe, answer in sorted(case.flips.items()):
        edge = sample_edges(strobe + 1)[strobe]
        moved = f"{case.vref_rext + (FLIP_VOLTS if answer else -FLIP_VOLTS):.9g}"
        start = edge_time(resets[-1], period, edge - 1) - 0.3 * period
        end = edge_time(resets[-1], period, edge) + 0.1 * period
        reference += [(start, f"{case.vref_rext:.9g}"), (start + 2e-9, moved), (end, moved),
                      (end + 2e-9, f"{case.vref_rext:.9g}")]

    digital = " ".join(f"trim{bit}_digital" for bit in reversed(range(6)))
    bridged = " ".join(f"trim{bit}_bridge" for bit in reversed(range(6)))
    lines = [
        f"logic search {case.name}",
        f".include {header}",
        f".include {stdcells()}",
        "vsupply vdd 0 {vdd}",
        "",
        "* clock through 50 ohm and a kit inverter pair, stopped while running is low",
        f"vclockfree clockfree 0 pulse(0 {{vdd}} 50n 2n 2n {period / 2 - 2e-9:.6g} {period:.6g})",
        f"vrunning running 0 pwl({pwl(running)})",
        "bclock clocksource 0 v = v(clockfree) * v(running)",
        "rclock clocksource clockin 50",
        "xclock1 clockbar clockin vdd 0 sg13g2_inv_1",
        "xclock2 clock clockbar vdd 0 sg13g2_inv_1",
        "",
        "* reset through a kit inverter, power-down through a kit buffer",
        f"vreset resetsource 0 pwl({pwl(reset)})",
        "xreset rst_n resetsource vdd 0 sg13g2_inv_1",
        f"vpd pdsource 0 pwl({pwl(powerdown)})",
        "xpd pd pdsource vdd 0 sg13g2_buf_2",
        "",
        "* pin and references",
        f"vrextref rextref 0 pwl({pwl(reference)})",
        f"rpin rextref rext {case.resistor:.9g}",
        "cpin rext 0 5p",
        f"vrefsrc vrefsrc 0 {VREF}",
        "rref vrefsrc vref 50",
        "cref vref 0 5p",
        "",
        "* model with every lane on, and comparator",
        "vload load 0 0.7",
        f"nmacro vdd 0 {' '.join(TRIM)} rep_en pd {' '.join(['vdd'] * 8)} rext {' '.join(['load'] * 8)} umabias_model",
        f".model umabias_model umabias_va scale={case.scale:.9g}",
        "ncomparator rext vref cmp_clk cmp_out vdd 0 comparator_model",
        f".model comparator_model umabias_comparator offset={case.offset:.9g}",
        "",
        "* search logic and bridges",
        ".model logic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})",
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)",
        f'.model sar d_cosim simulation="{library}"',
        "abridge_in [pd cmp_out rst_n clock] [pd_digital cmp_digital rst_digital clock_digital] logic_in",
        "asar [pd_digital cmp_digital rst_digital clock_digital]",
        f"+ [hold_digital cal_fail_digital done_digital cmp_clk_digital rep_en_digital {digital}] sar",
        f"abridge_out [hold_digital cal_fail_digital done_digital cmp_clk_digital rep_en_digital {digital}]",
        f"+ [hold cal_fail done cmp_clk_bridge rep_en_bridge {bridged}] logic_out",
        "",
        "* kit buffers drive the model's inputs",
        "xcmp_clk cmp_clk cmp_clk_bridge vdd 0 sg13g2_buf_2",
        "xrep_en rep_en rep_en_bridge vdd 0 sg13g2_buf_2",
    ]
    lines += [f"xtrim{bit} trim{bit} trim{bit}_bridge vdd 0 sg13g2_buf_2" for bit in reversed(range(6))]
    step = period / 25
    lines += [
        "",
        ".control",
        f"save time {' '.join(SIGNALS)}",
        f"tran {step:.6g} {stop:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata waves.txt {' '.join(SIGNALS)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_case(folder, init, header, library, case):
    ngspice(folder, init, "search", search_deck(case, header, library))
    try:
        waves = read_waves(folder / "waves.txt", SIGNALS)
    except (OSError, ValueError) as error:
        fail(str(error))
    period, resets, down, _ = timing(case)
    level = VDD / 2
    try:
        reasons = []
        if down:
            reasons += judge_powerdown(waves, down[0], down[1], period, level)
        if case.kind == "kept":
            reasons += judge_wake(waves, down[0], down[1], period, case.expect_code, level, case.expect_flag)
        else:
            release = down[-1] if down else resets[-1]
            limit = CYCLES_LIMIT if case.kind == "search" and not case.flips else case.done_edge
            quiet = WAKE_EDGE + 1 if case.kind == "restart" else 0
            reasons += judge(waves, release, period, case.expect_code, level, case.expect_flag, case.strobes,
                             limit, quiet_edges=quiet)
    except ValueError as error:
        fail(f"case {case.name}: {error}")
    return [case.problem] + reasons if case.problem else reasons


# reset test in Icarus

def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "reset.vvp"
    compiled.unlink(missing_ok=True)
    code, _ = command([tool("iverilog"), "-g2012", "-o", str(compiled), str(RESET_BENCH), str(RTL[1])],
                      folder, "iverilog.log")
    if code != 0 or not compiled.is_file():
        fail(f"iverilog failed, see {folder / 'iverilog.log'}")
    code, log = command([tool("vvp"), "-n", str(compiled)], folder, "vvp.log")
    if code != 0:
        fail(f"vvp exited with {code}, see {folder / 'vvp.log'}")
    try:
        return parse_reset_log(log)
    except ValueError as error:
        fail(f"{error}, see {folder / 'vvp.log'}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    if not folder or not header:
        fail("SIGNOFF_DIR and SIGNOFF_HEADER must be set")
    folder = Path(folder)
    for name in ["ngspice", "iverilog", "vvp"]:
        tool(name)

    reset_counts, unknown_names = reset_test(folder / "reset")
    cases = read_cases(CASES)
    library = build_library(folder)
    spiceinit(folder, build_osdi(folder))
    prepare_cases(folder, folder, header, cases, reset_code())

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda case: run_case(folder / "cases" / case.name, folder, header, library, case),
                                cases))

    failures = []
    for case, reasons in zip(cases, results):
        where = (f"{case.clock_hz / 1e6:g} MHz, scale {case.scale:.4f}, vref_rext {case.vref_rext:.4f} V, "
                 f"pin resistor {case.resistor:.4g} ohm, offset {case.offset * 1e3:+.2f} mV, "
                 f"margin {case.margin * 1e3:.2f} mV, {case.kind}, {case.strobes} strobes, done on edge "
                 f"{case.done_edge}")
        if reasons:
            failures.append(case.name)
            print(f"case {case.name} FAILED ({where}): {'; '.join(reasons)}")
        else:
            print(f"case {case.name} passed ({where}): code {case.expect_code}, cal_fail {int(case.expect_flag)}")

    for name in ["reset_errors", "search_errors", "powerdown_errors"]:
        if reset_counts[name]:
            failures.append(f"icarus_{name}")
            print(f"case icarus_{name} FAILED: {reset_counts[name]} in the reset test, see {folder / 'reset' / 'vvp.log'}")
    for name in unknown_names:
        print(f"unknown output after reset: {name}")
    if failures:
        print(f"failed cases: {' '.join(failures)}")

    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {reset_counts['unknown_outputs']}")


if __name__ == "__main__":
    main()
