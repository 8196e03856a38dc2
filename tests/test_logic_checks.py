import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.logic_checks import SIGNALS, best_code, codes, crossings, judge, parse_reset_log, read_waves

PERIOD = 250e-9
RELEASE = 400e-9
HIGH = 1.2
LEVEL = 0.6


def edge(count):
    """Time of the count-th rising clock edge after the release."""
    return RELEASE + (count - 0.4) * PERIOD


def search(target=27, done_cycle=None, replica_off=True, extra_strobe=False, stop_cycle=44, flag=None,
           flag_at=None):
    """Waves of a clean search for target, on a 1 ns grid, with the slips asked for.

    A target of -1 makes code 0 too high and 63 makes code 63 too low, and both end on the reset
    code with the flag, as the logic does.
    """
    time = np.arange(0, edge(stop_cycle), 1e-9)
    waves = {"time": time, "clock": HIGH * ((time - 50e-9) % PERIOD < PERIOD / 2) * (time > 50e-9),
             "rst_n": HIGH * (time > RELEASE)}
    code = np.full(time.size, 42)
    strobe = np.zeros(time.size)
    kept = 0
    code[time > edge(9)] = 32
    for index, bit in enumerate(reversed(range(6))):
        start, end = edge(12 + 4 * index), edge(13 + 4 * index)
        strobe[(time > start) & (time < end)] = 1
        if (kept | 1 << bit) <= target:
            kept |= 1 << bit
        next_trial = kept | (1 << bit - 1 if bit else 0)
        code[time > end] = next_trial

    last, failed = 33, False
    if kept == 0:
        strobe[(time > edge(35)) & (time < edge(36))] = 1
        last, failed = 36, target < 0
    elif kept == 63:
        failed = True
    if failed:
        code[time > edge(last)] = 42

    if extra_strobe:
        strobe[(time > edge(last + 5)) & (time < edge(last + 6))] = 1
    replica = (time > edge(3)) & (time < edge(last))
    if not replica_off:
        replica = time > edge(3)
    done_cycle = last + 3 if done_cycle is None else done_cycle
    flag_time = edge(done_cycle) + 2e-9 if flag_at is None else edge(flag_at) + 2e-9
    waves["cmp_clk"] = HIGH * strobe
    waves["rep_en"] = HIGH * replica
    waves["done"] = HIGH * (time > edge(done_cycle) + 2e-9)
    waves["cal_fail"] = HIGH * (time > flag_time) * (failed if flag is None else flag)
    for bit in range(6):
        waves[f"trim{bit}"] = HIGH * (code >> bit & 1)
    return waves


def test_clean_search_passes():
    waves = search()
    assert codes(waves, LEVEL)[-1] == 27
    assert judge(waves, RELEASE, PERIOD, 27, LEVEL) == []


def test_wrong_code_is_named():
    assert judge(search(target=26), RELEASE, PERIOD, 27, LEVEL) == ["code 26, expected 27"]


def test_replica_left_on():
    assert judge(search(replica_off=False), RELEASE, PERIOD, 27, LEVEL) == ["the replica is on after the final code"]


def test_strobe_after_final_code():
    assert judge(search(extra_strobe=True), RELEASE, PERIOD, 27, LEVEL) == ["cmp_clk still runs after the final code"]


def test_done_cycle_limit_both_sides():
    assert judge(search(done_cycle=40, stop_cycle=46), RELEASE, PERIOD, 27, LEVEL) == []
    assert judge(search(done_cycle=41, stop_cycle=46), RELEASE, PERIOD, 27, LEVEL) == [
        "done rose 41 cycles after the release"]


def test_flag_at_the_strong_end():
    waves = search(target=63)
    assert judge(waves, RELEASE, PERIOD, 42, LEVEL, flag=True) == []
    assert judge(waves, RELEASE, PERIOD, 42, LEVEL) == ["cal_fail 1, expected 0"]
    assert judge(search(target=62), RELEASE, PERIOD, 62, LEVEL, flag=True) == ["cal_fail 0, expected 1"]


def test_code_zero_is_checked_once_more():
    waves = search(target=0, stop_cycle=46)
    assert codes(waves, LEVEL)[-1] == 0
    assert judge(waves, RELEASE, PERIOD, 0, LEVEL, strobes=7) == []
    assert judge(waves, RELEASE, PERIOD, 0, LEVEL) == ["cmp_clk still runs after the final code",
                                                       "the replica is on after the final code"]
    assert judge(search(target=27), RELEASE, PERIOD, 27, LEVEL, strobes=7) == [
        "6 strobes after the release, expected 7"]


def test_flag_at_the_weak_end_within_the_limit():
    waves = search(target=-1, stop_cycle=46)
    assert judge(waves, RELEASE, PERIOD, 42, LEVEL, flag=True, strobes=7) == []
    assert judge(waves, RELEASE, PERIOD, 0, LEVEL, strobes=7) == ["cal_fail 1, expected 0", "code 42, expected 0"]
    late = search(target=-1, done_cycle=41, stop_cycle=46)
    assert judge(late, RELEASE, PERIOD, 42, LEVEL, flag=True, strobes=7) == ["done rose 41 cycles after the release"]


def test_flag_before_done():
    waves = search(target=63, flag_at=30)
    assert judge(waves, RELEASE, PERIOD, 42, LEVEL, flag=True) == ["cal_fail rose before done"]


def test_flag_that_falls_again():
    waves = search(target=63)
    waves["cal_fail"][waves["time"] > edge(40)] = 0
    assert judge(waves, RELEASE, PERIOD, 42, LEVEL, flag=True) == ["cal_fail moved after done"]


def test_done_never_rises():
    waves = search()
    waves["done"] = np.zeros_like(waves["time"])
    assert judge(waves, RELEASE, PERIOD, 27, LEVEL) == ["done never rose after the release"]


def test_run_too_short_to_watch_done():
    with pytest.raises(ValueError):
        judge(search(stop_cycle=38), RELEASE, PERIOD, 27, LEVEL)


def test_crossings_by_direction():
    time = np.linspace(0, 4e-6, 4001)
    values = np.sin(2 * np.pi * 1e6 * time)
    rising = crossings(time, values, 0.5)
    falling = crossings(time, values, 0.5, rising=False)
    assert rising[:2] == pytest.approx([1e-6 / 12, 1e-6 + 1e-6 / 12], abs=2e-10)
    assert falling[0] == pytest.approx(5e-6 / 12, abs=2e-10)


def test_best_code_on_the_comparator_sign():
    # pins fall with the code in unequal steps
    pins = 1.0 - np.cumsum(np.linspace(1e-3, 3e-3, 64))
    trip = (pins[20] + pins[21]) / 2
    assert best_code(pins, trip) == 20
    assert best_code(pins, trip + (pins[17] - pins[20])) == 17
    assert best_code(pins, trip - (pins[20] - pins[23])) == 23
    assert best_code(pins, pins[0] + 1e-3) == 0
    assert best_code(pins, pins[-1] - 1e-3) == 63


def test_best_code_refuses_bad_input():
    with pytest.raises(ValueError):
        best_code(np.ones(63), 0.7)
    with pytest.raises(ValueError):
        best_code(np.r_[np.ones(63), np.nan], 0.7)


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_read_waves(tmp_path):
    header = ["time", *SIGNALS]
    write(tmp_path / "waves.txt", header, [["0"] + ["0"] * len(SIGNALS), ["1e-9"] + ["1.2"] * len(SIGNALS)])
    waves = read_waves(tmp_path / "waves.txt", SIGNALS)
    assert waves["done"].tolist() == [0, 1.2]


def test_read_waves_refuses_bad_files(tmp_path):
    with pytest.raises(OSError):
        read_waves(tmp_path / "none.txt", SIGNALS)
    header = ["time", *SIGNALS]
    write(tmp_path / "short.txt", header[:-1], [["0"] * (len(header) - 1)] * 2)
    with pytest.raises(ValueError, match="no column"):
        read_waves(tmp_path / "short.txt", SIGNALS)
    write(tmp_path / "garbled.txt", header, [["0"] * len(header), ["1e-9"] + ["x"] * len(SIGNALS)])
    with pytest.raises(ValueError):
        read_waves(tmp_path / "garbled.txt", SIGNALS)
    write(tmp_path / "back.txt", header, [["1e-9"] + ["0"] * len(SIGNALS), ["0"] * len(header)])
    with pytest.raises(ValueError):
        read_waves(tmp_path / "back.txt", SIGNALS)


RESET_LOG = """reset in state SYNC
reset in state SETTLE
reset in state SEARCH
reset in state CHECK
reset in state RECOVER
reset in state FINISHED
unknown output cmp_clk
unknown_outputs 1
reset_errors 0
search_errors 2
reset test complete
"""


def test_reset_log():
    values, names = parse_reset_log(RESET_LOG)
    assert values == {"unknown_outputs": 1, "reset_errors": 0, "search_errors": 2}
    assert names == ["cmp_clk"]


@pytest.mark.parametrize("log", [
    RESET_LOG.replace("reset test complete\n", ""),
    RESET_LOG.replace("reset in state RECOVER\n", ""),
    RESET_LOG.replace("reset in state CHECK\n", ""),
    RESET_LOG.replace("unknown output cmp_clk\n", ""),
    RESET_LOG.replace("reset_errors 0", "reset_errors x"),
    RESET_LOG + "search_errors 0\n",
    "",
])
def test_reset_log_refuses_bad_logs(log):
    with pytest.raises(ValueError):
        parse_reset_log(log)


def load_bench():
    spec = importlib.util.spec_from_file_location("logic", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
    logic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(logic)
    return logic


def test_case_list_covers_the_bench():
    logic = load_bench()
    cases = logic.read_cases(logic.CASES)
    assert {case.target for case in cases if case.mover == "reference"} >= set(range(-1, 64))
    moved = [case.offset_to - case.target for case in cases if case.offset_to is not None]
    assert min(moved) < 0 < max(moved)
    assert {case.clock_hz for case in cases} >= {4e6, 1e6}
    assert any(case.mover == "scale" for case in cases)
    assert any(case.reset_at for case in cases)
    assert {case.pin for case in cases} == {"", *logic.FAULTS}
    flagged = {case.target for case in cases if case.flag}
    kept = {case.target for case in cases if not case.flag}
    assert {-1, 63} <= flagged and {0, 62} <= kept
    assert all(case.code == 42 for case in cases if case.flag)


def test_reset_test_needs_icarus(tmp_path, monkeypatch):
    logic = load_bench()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="iverilog is not installed"):
        logic.reset_test(tmp_path / "reset")


HEADER = "name,clock_mhz,target,mover,offset_to,reset_at,pin,code,flag\n"


@pytest.mark.parametrize("row", [
    "code,4,0..x,reference,,,,0..62,0",
    "code,4,12,pin,,,,12,0",
    "code,4,64,reference,,,,42,1",
    "code,4,12",
    "code,4,0..62,reference,,,,0..61,0",
    "code,4,12,reference,,,,12,yes",
    "code,4,12,reference,,,,64,0",
    "code,4,12,reference,70,,,12,0",
    "open,4,,,,,loose,42,1",
    "open,4,12,reference,,,open,42,1",
    "open,4,,,,,,42,1",
])
def test_case_list_refuses_bad_rows(tmp_path, row):
    logic = load_bench()
    path = tmp_path / "cases.csv"
    path.write_text(HEADER + row + "\n")
    with pytest.raises(SystemExit):
        logic.read_cases(path)


def test_case_list_spans_and_faults(tmp_path):
    logic = load_bench()
    path = tmp_path / "cases.csv"
    path.write_text(HEADER + "code,4,3..5,reference,,,,3..5,0\nwide,4,2..3,scale,,,,42,1\nopen,1,,,,,open,42,1\n")
    cases = logic.read_cases(path)
    assert [(case.name, case.target, case.code, case.flag) for case in cases] == [
        ("code_03", 3, 3, False), ("code_04", 4, 4, False), ("code_05", 5, 5, False),
        ("wide_02", 2, 42, True), ("wide_03", 3, 42, True), ("open", None, 42, True)]
    assert cases[-1].pin == "open" and cases[-1].clock_hz == 1e6


def test_faulted_pins_get_their_resistor():
    logic = load_bench()
    case = logic.Case("open", 4e6, None, "", None, None, "open", 42, True)
    logic.place(case, np.linspace(60e-6, 140e-6, 64))
    assert case.resistor == pytest.approx(1e9) and case.vref_rext == pytest.approx(1.2)
    case = logic.Case("ground", 4e6, None, "", None, None, "short_ground", 42, True)
    logic.place(case, np.linspace(60e-6, 140e-6, 64))
    assert case.resistor == pytest.approx(1.0) and case.vref_rext == 0.0
