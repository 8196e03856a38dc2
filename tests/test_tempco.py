import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("tempco", BENCHES / "tempco.py")
tempco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tempco)

SEEDS = {"xdut.vb": 0.70, "xdut.c1": 0.50}


def fake_deck(vb, c1, output="output_ua = 91.5\n"):
    def run(*args, **kwargs):
        return f"{output}vb_v = {vb}\nc1_v = {c1}\n", SEEDS
    return run


def test_current_from_the_start_up_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(tempco, "seeded_deck", fake_deck(0.7005, 0.4995))
    assert tempco.output_ua(None, 0) == pytest.approx(91.5)


def test_another_state_or_no_current_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(tempco, "seeded_deck", fake_deck(0.754, 0.026))
    with pytest.raises(SystemExit, match="85 C"):
        tempco.output_ua(None, 85)
    monkeypatch.setattr(tempco, "seeded_deck", fake_deck(0.70, 0.50, output=""))
    with pytest.raises(SystemExit, match="no output current"):
        tempco.output_ua(None, 0)
