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


def test_short_segment_is_not_taken(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, lambda code: 0.7, steps=40)
    assert trim.read_segment(path, 0, 63) is None
    assert trim.read_segment(tmp_path / "missing.txt", 0, 63) is None
    assert len(trim.read_segment(path, 0, 39)) == 40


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
