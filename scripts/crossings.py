#!/usr/bin/env python3
"""Run each block's bench once at the crossings of the specification's ranges and write the record."""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "umabias.toml"

# name, process, supply, temperature, res, cap, hbt
CROSSINGS = [
    ("slow_cold_high", "ss", 1.32, 0, "wcs", "wcs", "wcs"),
    ("fast_hot_low", "ff", 1.14, 85, "bcs", "bcs", "bcs"),
    ("fast_cold_low", "ff", 1.14, 0, "bcs", "bcs", "bcs"),
    ("ss_bcs_cold", "ss", 1.14, 0, "bcs", "bcs", "bcs"),
    ("ss_bcs_hot", "ss", 1.14, 85, "bcs", "bcs", "bcs"),
    ("ss_wcs_hbt_bcs_cold", "ss", 1.14, 0, "wcs", "wcs", "bcs"),
    ("ss_wcs_hbt_bcs_hot", "ss", 1.14, 85, "wcs", "wcs", "bcs"),
    ("ff_wcs_cold", "ff", 1.32, 0, "wcs", "wcs", "wcs"),
    ("ff_wcs_hot", "ff", 1.32, 85, "wcs", "wcs", "wcs"),
]

# Words of a failed run; figure names such as error_pct never match, because case counts
FAILURE = re.compile(r"\b(Error|error:|exited with|failed|gave no value|timed out|stopped)")

# Benches left out, with the reason that goes into the record
LEFT_OUT = {
    "trim": "a 30-sample mismatch bench, run at the slow and fast corners in CI",
    "sequence": "the logic against patterned decisions, which no analog corner bears on",
    "logic": "the logic around the model and in Icarus, which no analog corner bears on",
    "flow": "the logic's OpenROAD flow, timed at the standard cells' own Liberty corners",
    "model": "the model's block runs and its 64-code comparison, run at the four corners in CI",
    "pin_fault": "the logic's answer to an open or shorted pin, which sits near ground or at 1.2 V at every corner",
    "calibrate_dip": "the logic's answer to a supply dip during the search, three transients whose rows hold at typical",
}


def corner_block(name, process, vdd, temp, res, cap, hbt):
    return "\n".join([
        "",
        "[[corner]]",
        f'name = "{name}"',
        f'process = "{process}"',
        f"vdd = {vdd}",
        f"temp = {temp}",
        f'res = "{res}"',
        f'cap = "{cap}"',
        f'hbt = "{hbt}"',
        "params = { vref_rext = 1.2, vref_cmp = 0.7 }",
        "",
    ])


def write_config(folder):
    """The project's configuration with the crossings added as corners of their own.

    The copy keeps the file name, so it includes the same locked limits and signoff judges every
    row of a bench at each crossing as it does at a locked corner.
    """
    text = CONFIG.read_text()
    text += "".join(corner_block(*crossing) for crossing in CROSSINGS)
    path = folder / "umabias.toml"
    path.write_text(text)
    return path


def benches():
    config = tomllib.loads(CONFIG.read_text())
    names = [bench["name"] for bench in config.get("bench", [])]
    if not names:
        raise SystemExit("crossings: signoff/umabias.toml lists no bench")
    return [name for name in names if name not in LEFT_OUT]


def revision(tool="crossings"):
    """The commit that the benches run from, marked dirty where the tree differs from it."""
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SystemExit(f"{tool}: git can't name the commit that the benches run from")
    return result.stdout.strip()


def run_bench(config, bench, folder, cores):
    corners = ",".join(crossing[0] for crossing in CROSSINGS)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corners,
               "--samples", "0", "-j", str(cores), "--out", str((folder / bench).relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return " ".join(command), result.returncode, result.stdout + result.stderr


def misses(output):
    """Lines of the output that report a row not met or a run that failed."""
    found = []
    for line in output.splitlines():
        text = line.strip()
        if text.startswith("row ") and ", met" not in text:
            found.append(text)
        elif FAILURE.search(text):
            found.append(text)
    return found


def record(results):
    lines = [
        "Crossings of the ranges",
        "=======================",
        "",
        "Written by ``scripts/crossings.py`` (``make crossings``), which runs each bench of",
        "``signoff/umabias.toml`` once at every crossing below, with the configuration's own cells",
        "(the drawn core where it has a layout). The rows that signoff judges at a crossing are the",
        "specification's rows, held as at a locked corner. Mismatch samples are left out.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - rppd and MIM",
        "     - HBT",
    ]
    for name, process, vdd, temp, res, cap, hbt in CROSSINGS:
        lines += [f"   * - ``{name}``", f"     - {process}", f"     - {vdd}", f"     - {temp}",
                  f"     - {res}", f"     - {hbt}"]
    lines += ["", "Benches left out:", ""]
    lines += [f"* ``{name}``, {reason}." for name, reason in LEFT_OUT.items()]

    failures = []
    for bench, (command, code, output, commit) in results.items():
        lines += ["", bench, "-" * len(bench), "", f"Run from commit ``{commit}``.", "", "::", "",
                  f"   $ {command}"]
        lines += [f"   {line}" if line else "" for line in output.rstrip().splitlines()]
        if code != 0:
            failures.append(f"``{bench}`` exited with status {code}.")
        failures += [f"``{bench}``: {line}" for line in misses(output)]

    lines += ["", "Failures", "--------", ""]
    lines += [f"* {failure}" for failure in failures] if failures else ["None were printed."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--record", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--bench", action="append", help="run only these benches")
    args = parser.parse_args()

    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = write_config(folder)

    # Each bench's result is kept in the build folder, so one bench can be run again and the
    # record still holds every bench.
    commit = revision()
    for bench in args.bench or benches():
        print(f"crossings: {bench}", flush=True)
        command, code, output = run_bench(config, bench, folder, args.cores)
        kept = {"command": command, "code": code, "output": output, "revision": commit}
        (folder / f"{bench}.json").write_text(json.dumps(kept))

    results = {}
    for bench in benches():
        path = folder / f"{bench}.json"
        if not path.is_file():
            raise SystemExit(f"crossings: {bench} has not been run, so the record can't be written")
        kept = json.loads(path.read_text())
        results[bench] = kept["command"], kept["code"], kept["output"], kept["revision"]
    Path(args.record).write_text(record(results))
    if any(code != 0 for _, code, _, _ in results.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()
