#!/usr/bin/env python3
"""The calibrate bench's own deck with some of its lines replaced, and one run of such a variant."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calibrate_post import figures  # noqa: E402
from seeded import run, spiceinit, stdcells  # noqa: E402

CALIBRATE = ROOT / "benches" / "calibrate.sp"
INCLUDES = ("ip/umabias.spice", "benches/cml_load.spice")


def replace_once(text, old, new, bench, deck=CALIBRATE):
    """text with the one occurrence of old replaced; a deck that no longer holds it stops the bench."""
    if text.count(old) != 1:
        raise SystemExit(f"{bench}: {Path(deck).name} no longer holds one {old.splitlines()[0]!r}")
    return text.replace(old, new)


def variant(header, cells, bench, name, label, replacements, deck=CALIBRATE):
    """The deck with each (old, new) pair replaced, writing name.txt, whole and with absolute paths."""
    title, body = Path(deck).read_text().split("\n", 1)
    for old, new in replacements:
        body = replace_once(body, old, new, bench, deck)
    for include in INCLUDES:
        body = replace_once(body, f".include {include}\n", f".include {ROOT / include}\n", bench, deck)
    body = replace_once(body, "$ROOT/", f"{ROOT}/", bench, deck)
    body = replace_once(body, "wrdata calibrate.txt", f"wrdata {name}.txt", bench, deck)
    includes = [f".include {header}", f".include {cells}", f".include {stdcells()}"]
    return "\n".join([f"{bench}, {label}: {title}", *includes, body])


def case(folder, bench, name, text, t0):
    """The search's figures from one run of a variant deck in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    run(folder, name, text, bench=bench)
    try:
        return figures(folder / f"{name}.txt", t0, 0.6)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{bench}: {name}: {error}") from None
