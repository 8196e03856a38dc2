import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import seeded  # noqa: E402

STATE = {"vb_v": "xdut.vb", "c1_v": "xdut.c1"}
SEEDS = {"xdut.vb": 0.70, "xdut.c1": 0.50}


def deck_at(currents, vb=0.7005, c1=0.4995):
    """A stand-in for seeded_deck that prints each temperature's current."""
    def run(folder, name, deck, header, cells, temp=None, bench="bench", **kwargs):
        return f"output_ua = {currents[temp]}\nvb_v = {vb}\nc1_v = {c1}\n", SEEDS
    return run


@pytest.fixture
def bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(seeded, "spiceinit", lambda folder: None)
    return monkeypatch


def test_figure_from_the_start_up_state():
    log = "output_ua = 91.5\nvb_v = 0.7005\nc1_v = 0.4995\n"
    assert seeded.checked(log, SEEDS, STATE, "output_ua", "tempco", "here") == pytest.approx(91.5)


def test_another_state_or_no_figure_fails():
    with pytest.raises(SystemExit, match="at 85 C is not at the start-up state"):
        seeded.checked("output_ua = 477\nvb_v = 0.754\nc1_v = 0.026\n", SEEDS, STATE, "output_ua", "tempco", "at 85 C")
    with pytest.raises(SystemExit, match="printed no output_ua"):
        seeded.checked("vb_v = 0.70\nc1_v = 0.50\n", SEEDS, STATE, "output_ua", "tempco", "at 0 C")


def test_ratio_is_hot_over_cold(bench, capsys):
    bench.setattr(seeded, "seeded_deck", deck_at({0: 80.0, 85: 108.0}))
    seeded.cold_and_hot("tempco", "tempco.sp", "output_ua", STATE)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cold_ua"]) == pytest.approx(80.0)
    assert float(printed["hot_ua"]) == pytest.approx(108.0)
    assert float(printed["ratio"]) == pytest.approx(1.35)


def test_ratio_stops_when_one_temperature_left_the_state(bench):
    bench.setattr(seeded, "seeded_deck", deck_at({0: 80.0, 85: 108.0}, c1=0.026))
    with pytest.raises(SystemExit, match="at 0 C"):
        seeded.cold_and_hot("tempco", "tempco.sp", "output_ua", STATE)
