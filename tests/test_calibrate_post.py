import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "calibrate_post", Path(__file__).resolve().parents[1] / "benches" / "calibrate_post.py")
calibrate_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibrate_post)

PERIOD = 250e-9


def write_record(path, done_at, replica_off=True, out_values=None, code=37, flag_at=None, flag=True):
    time = np.arange(0, 14e-6, 1e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    done = np.where(time > done_at, 1.2, 0.0)
    rep_en = np.where(time > done_at - 3 * PERIOD, 0.0, 1.2) if replica_off else np.full_like(time, 1.2)
    idd = np.full_like(time, -80e-6)
    out_values = out_values or [100e-6] * 8
    cal_fail = np.where(time > (done_at if flag_at is None else flag_at), 1.2, 0.0) if flag else np.zeros_like(time)
    columns = {"time": time, "v(clk)": clock, "v(done)": done, "v(cal_fail)": cal_fail, "i(vdd)": idd,
               "v(rep_en)": rep_en}
    for index, value in enumerate(out_values):
        columns[f"i(vmeas{index})"] = np.full_like(time, value)
    for bit in range(6):
        columns[f"v(trim{bit})"] = np.full_like(time, 1.2 if code >> bit & 1 else 0.0)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def test_known_record(tmp_path):
    path = tmp_path / "calibrate.txt"
    # clock rises at k * 250 ns; t0 = 1.9 us, so edges at 2.0, 2.25, ... ; done just after the 37th
    t0 = 1.9e-6
    done_at = 2.0e-6 + 36 * PERIOD + 5e-9
    outputs = [100e-6] * 6 + [102.5e-6, 98e-6]
    write_record(path, done_at, out_values=outputs, flag=False)
    result = calibrate_post.figures(path, t0, 0.6)
    assert result["cal_fail"] == 0
    assert result["cal_cycles"] == 37
    assert result["err_pct"] == pytest.approx(2.5, abs=1e-6)
    assert result["idd_ua"] == pytest.approx(80.0)
    assert result["code"] == 37


def test_outputs_in_the_other_order(tmp_path):
    path = tmp_path / "calibrate.txt"
    write_record(path, 11e-6 + 5e-9, out_values=[98e-6, 102.5e-6] + [100e-6] * 6)
    assert calibrate_post.figures(path, 1.9e-6, 0.6)["err_pct"] == pytest.approx(2.5, abs=1e-6)


def test_replica_left_on_fails(tmp_path):
    path = tmp_path / "calibrate.txt"
    write_record(path, 11e-6 + 5e-9, replica_off=False)
    with pytest.raises(ValueError, match="replica"):
        calibrate_post.figures(path, 1.9e-6, 0.6)


def test_no_done_fails(tmp_path):
    path = tmp_path / "calibrate.txt"
    write_record(path, 20e-6)
    with pytest.raises(ValueError):
        calibrate_post.figures(path, 1.9e-6, 0.6)


def test_flag_with_done(tmp_path):
    path = tmp_path / "calibrate.txt"
    write_record(path, 11e-6 + 5e-9, code=42)
    result = calibrate_post.figures(path, 1.9e-6, 0.6)
    assert result["cal_fail"] == 1
    assert result["code"] == 42


def test_flag_before_done_fails(tmp_path):
    path = tmp_path / "calibrate.txt"
    write_record(path, 11e-6 + 5e-9, flag_at=10e-6)
    with pytest.raises(ValueError, match="before done"):
        calibrate_post.figures(path, 1.9e-6, 0.6)


def test_flag_between_levels_fails(tmp_path):
    path = tmp_path / "calibrate.txt"
    write_record(path, 11e-6 + 5e-9, flag_at=11.5e-6)
    with pytest.raises(ValueError, match="logic level"):
        calibrate_post.figures(path, 1.9e-6, 0.6)


def test_missing_flag_column_fails(tmp_path):
    path = tmp_path / "calibrate.txt"
    write_record(path, 11e-6 + 5e-9)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(cal_fail)")
    path.write_text("\n".join(" ".join(part for index, part in enumerate(line.split()) if index != column)
                              for line in lines) + "\n")
    with pytest.raises(ValueError, match="cal_fail"):
        calibrate_post.figures(path, 1.9e-6, 0.6)
