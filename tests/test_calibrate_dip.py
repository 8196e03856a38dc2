import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("calibrate_dip", ROOT / "benches" / "calibrate_dip.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_first_edge_after_the_release():
    bench = load_bench()
    assert bench.first_edge(1.9e-6) == pytest.approx(2.05e-6)
    assert bench.first_edge(2.0e-6) == pytest.approx(2.05e-6)
    assert bench.first_edge(2.05e-6) == pytest.approx(2.3e-6)


def test_dip_sits_on_its_strobe():
    bench = load_bench()
    # edge 1 at 2.05 us; the first strobe runs from edge 9 to edge 10, bit 2's from 21 to 22
    assert bench.dip_window(1.9e-6, 0) == pytest.approx((3.675e-6, 4.675e-6))
    assert bench.dip_window(1.9e-6, 3) == pytest.approx((6.675e-6, 7.675e-6))


def test_supply_lines_dip_both_rails():
    bench = load_bench()
    lines = bench.supply_lines((3.675e-6, 4.675e-6))
    assert [line.split()[0] for line in lines] == ["vdd", "vdig"]
    assert "3.655e-06 {vdd} 3.675e-06 0.9 4.675e-06 0.9 4.695e-06 {vdd}" in lines[0]
    with pytest.raises(ValueError):
        bench.supply_lines((1.5e-6, 2.5e-6))


def test_within_one_step_or_flagged():
    bench = load_bench()
    assert bench.within_step(44, 0, 43) == 1
    assert bench.within_step(42, 0, 43) == 1
    assert bench.within_step(45, 0, 43) == 0
    assert bench.within_step(41, 0, 43) == 0
    assert bench.within_step(42, 1, 43) == 1
    assert bench.within_step(43, 0, 45) == 0


def test_deck_replaces_the_rails_and_the_run(monkeypatch, tmp_path):
    bench = load_bench()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "ihp-sg13g2").mkdir()
    text = bench.deck("header.spice", "cells.spice", "first", (3.675e-6, 4.675e-6))
    assert bench.GOOD_SUPPLY[0] not in text and bench.supply_lines((3.675e-6, 4.675e-6))[1] in text
    assert bench.LONGER_RUN in text and bench.RUN not in text
    assert "wrdata first.txt" in text and "$ROOT" not in text
    undisturbed = bench.deck("header.spice", "cells.spice", "undisturbed", None)
    assert all(line in undisturbed for line in bench.GOOD_SUPPLY)


def test_deck_refuses_a_changed_calibrate_deck(monkeypatch, tmp_path):
    bench = load_bench()
    changed = tmp_path / "calibrate.sp"
    changed.write_text(bench.CALIBRATE.read_text().replace("vdig vdig 0 pwl(0 0 2u {vdd})", "vdig vdig 0 {vdd}"))
    monkeypatch.setattr(bench, "CALIBRATE", changed)
    with pytest.raises(SystemExit, match="no longer holds"):
        bench.deck("header.spice", "cells.spice", "first", (3.675e-6, 4.675e-6))
