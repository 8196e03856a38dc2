import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()


def test_variant_replaces_each_line_once_and_names_its_output(kit):
    variant = load("calibrate_variant")
    text = variant.variant("header.spice", "cells.spice", "bench", "short", "rext short",
                           [("rpin rextref rext 5k", "rpin rextref rext 1")])
    assert "rpin rextref rext 1\n" in text and "rext 5k" not in text
    assert text.startswith("bench, rext short: ")
    assert "wrdata short.txt" in text and "wrdata calibrate.txt" not in text
    assert "$ROOT" not in text and f".include {ROOT / 'ip/umabias.spice'}" in text
    assert text.splitlines()[1] == ".include header.spice"


def test_variant_refuses_a_line_the_deck_no_longer_holds(kit):
    variant = load("calibrate_variant")
    with pytest.raises(SystemExit, match="bench: calibrate.sp no longer holds one 'no such line'"):
        variant.variant("header.spice", "cells.spice", "bench", "x", "x", [("no such line", "")])


def test_pin_fault_deck_opens_and_shorts_the_pin(kit):
    bench = load("pin_fault")
    opened = bench.deck("header.spice", "cells.spice", "open")
    shorted = bench.deck("header.spice", "cells.spice", "short")
    assert "rpin" not in opened and "wrdata open.txt" in opened
    assert "rpin rextref rext 1\n" in shorted and "rext 5k" not in shorted
