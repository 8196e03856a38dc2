import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("trim", Path(__file__).resolve().parents[1] / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def write_sweep(path, pin_of_code, steps=64, first=0):
    rows = []
    for step in range(first, first + steps):
        code = trim.gray(step)
        currents = [(50 + code) * 1e-6 + output * 1e-9 for output in range(8)]
        rows.append([step, step, pin_of_code(code)] + currents)
    names = ["v-sweep", "v(step)", "v(rext)"] + [f"i(vmeas{index})" for index in range(8)]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, np.array(rows), fmt="%.9e")


def test_gray_flips_one_bit_a_step():
    for step in range(63):
        assert bin(trim.gray(step) ^ trim.gray(step + 1)).count("1") == 1
    assert sorted(trim.gray(step) for step in range(64)) == list(range(64))


def test_sweep_is_put_back_in_code_order(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, lambda code: 1.0 - code * 0.01)
    pin, outputs = trim.by_code(trim.read_segment(path, 0, 63))
    assert pin == pytest.approx(1.0 - np.arange(64) * 0.01)
    assert outputs[:, 0] == pytest.approx((50 + np.arange(64)) * 1e-6)
    assert outputs[17, 3] == pytest.approx(67e-6 + 3e-9)


def test_stopped_segment_keeps_its_solved_points(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, lambda code: 0.7, steps=40)
    rows = trim.read_segment(path, 0, 63)
    assert sorted(rows) == list(range(40))
    assert trim.read_segment(tmp_path / "missing.txt", 0, 63) == {}


def test_segment_read_in_falling_order(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, lambda code: 1.0 - code * 0.01, steps=64)
    text = path.read_text().splitlines()
    path.write_text("\n".join([text[0]] + text[:0:-1]) + "\n")
    rows = trim.read_segment(path, 63, 0)
    assert sorted(rows) == list(range(64))
    assert rows[5][0] == pytest.approx(1.0 - trim.gray(5) * 0.01)
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:11]) + "\n")
    assert sorted(trim.read_segment(path, 63, 0)) == list(range(54, 64))


def test_segment_with_foreign_steps_or_garbled_rows_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, lambda code: 0.7, steps=10, first=5)
    with pytest.raises(SystemExit):
        trim.read_segment(path, 0, 63)
    write_sweep(path, lambda code: 0.7, steps=10)
    path.write_text(path.read_text().replace("e-05", "e-0x", 1))
    with pytest.raises(SystemExit, match="unparsed"):
        trim.read_segment(path, 0, 63)
    path.write_text(path.read_text().splitlines()[0] + "\n")
    assert trim.read_segment(path, 0, 63) == {}


def fake_segments(stops):
    """A stand-in for one sweep segment: each segment solves up to the step before its stop."""
    calls = []

    def segment(folder, header, cells, first, last):
        calls.append((first, last))
        direction = 1 if last >= first else -1
        steps = range(first, last + direction, direction)
        solved = {}
        for step in steps:
            if step in stops.get((first, last), ()):
                break
            solved[step] = [0.7] + [1e-4] * 8
        return solved

    return segment, calls


def test_sweep_starts_again_where_a_point_fails(monkeypatch):
    segment, calls = fake_segments({(0, 63): {48}})
    monkeypatch.setattr(trim, "segment", segment)
    rows = trim.sweep(None, None, None)
    assert sorted(rows) == list(range(64))
    assert calls == [(0, 63), (48, 63)]


def test_sweep_turns_round_when_the_first_point_fails(monkeypatch):
    segment, calls = fake_segments({(48, 63): {48}, (0, 63): {48}})
    monkeypatch.setattr(trim, "segment", segment)
    rows = trim.sweep(None, None, None)
    assert sorted(rows) == list(range(64))
    assert calls == [(0, 63), (48, 63), (63, 48)]


def test_sweep_that_never_converges_fails(monkeypatch):
    segment, calls = fake_segments({(0, 63): {0}, (63, 0): {63}})
    monkeypatch.setattr(trim, "segment", segment)
    with pytest.raises(SystemExit, match="does not converge"):
        trim.sweep(None, None, None)


def test_missing_kit_stops_with_a_message(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        trim.netlist("header.spice", "cells.spice", 0)
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="no ihp-sg13g2"):
        trim.netlist("header.spice", "cells.spice", 0)


def test_segments_join_and_a_gap_fails(tmp_path):
    low, high = tmp_path / "low.txt", tmp_path / "high.txt"
    write_sweep(low, lambda code: 1.0 - code * 0.01, steps=30)
    write_sweep(high, lambda code: 1.0 - code * 0.01, steps=34, first=30)
    rows = trim.read_segment(low, 0, 29)
    rows.update(trim.read_segment(high, 30, 63))
    pin, _ = trim.by_code(rows)
    assert pin == pytest.approx(1.0 - np.arange(64) * 0.01)
    del rows[45]
    with pytest.raises(SystemExit):
        trim.by_code(rows)


def test_offset_needs_one_line():
    assert trim.parse_offset("x\noffset_mv = -3.5\n") == pytest.approx(-3.5)
    with pytest.raises(SystemExit):
        trim.parse_offset("offset_mv = -3.5\noffset_mv = -3.6\n")
    with pytest.raises(SystemExit):
        trim.parse_offset("nothing here\n")


def test_suspects_around_a_point_that_stopped_short():
    currents = 60e-6 * 1.012 ** np.arange(64)
    assert trim.suspects(currents) == []
    wrong = currents.copy()
    wrong[48] *= 0.985
    assert trim.suspects(wrong) == [47, 48, 49]
    high = currents.copy()
    high[10] *= 1.03
    assert 10 in trim.suspects(high) and 11 in trim.suspects(high)


def test_suspects_keep_a_wide_carry_step():
    currents = 60e-6 * 1.012 ** np.arange(64)
    currents[32:] *= 1.006
    assert trim.suspects(currents) == []


def rows_of(currents):
    """Rows by Gray step, as the sweep gives them, from currents by code."""
    return {step: [0.7] + [currents[trim.gray(step)]] * 8 for step in range(64)}


def test_resolve_takes_the_fresh_point_of_a_suspect_code():
    currents = 60e-6 * 1.012 ** np.arange(64)
    wrong = currents.copy()
    wrong[48] *= 0.985
    asked = []

    def solve(step):
        asked.append(trim.gray(step))
        return {step: rows_of(currents)[step]}

    _, outputs = trim.by_code(trim.resolve(solve, rows_of(wrong)))
    assert sorted(asked) == [47, 48, 49]
    assert np.allclose(outputs[:, 0], currents)


def test_resolve_fails_where_a_step_stays_out_of_line():
    currents = 60e-6 * 1.012 ** np.arange(64)
    currents[20] *= 1.03
    with pytest.raises(SystemExit, match="20"):
        trim.resolve(lambda step: {step: rows_of(currents)[step]}, rows_of(currents))


def test_comparator_deck_runs_the_calibration_pass_alone(monkeypatch):
    monkeypatch.setattr(trim, "stdcells", lambda: "cells.spice")
    deck = trim.comparator_deck("header.spice", "netlist.spice")
    assert "while pass lt 1" in deck and "while pass lt 2" not in deck
    assert "print offset_mv" in deck and "print offset_ideal_mv" not in deck


def test_comparator_deck_without_its_passes_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "stdcells", lambda: "cells.spice")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "comparator.sp").write_text("title\n.control\nprint offset_mv\n.endc\n.end\n")
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        trim.comparator_deck("header.spice", "netlist.spice")
