import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.logic_checks import (SIGNALS, WAKE_EDGE, codes, crossings, done_edge, judge, judge_powerdown,
                                  judge_wake, parse_reset_log, read_waves, sample_edges)
from measure.search import checked_search

PERIOD = 250e-9
RELEASE = 400e-9
HIGH = 1.2
LEVEL = 0.6
RESET = 42


def edge(count, release=RELEASE):
    """Time of the count-th rising clock edge after a release."""
    return release + (count - 0.4) * PERIOD


def search(target=27, done_cycle=None, replica_off=True, extra_strobe=False, stop_cycle=44, flag=None,
           flag_at=None, hold_cycle=None, replica_cycle=None, flips=None):
    """Waves of a search for target as the logic makes it, on a 1 ns grid, with the slips asked for.

    A target of -1 makes code 0 too high and 63 makes code 63 too low, and both end on the reset
    code with the flag, as the logic does. flips forces strobes' answers ({strobe: answer}).
    """
    time = np.arange(0, edge(stop_cycle), 1e-9)
    waves = {"time": time, "clock": HIGH * ((time - 50e-9) % PERIOD < PERIOD / 2) * (time > 50e-9),
             "rst_n": HIGH * (time > RELEASE), "pd": np.zeros(time.size)}
    final, failed, strobed = checked_search(lambda strobe, code: (flips or {}).get(strobe, code <= target), RESET)
    ends = sample_edges(len(strobed))
    code = np.full(time.size, RESET)
    strobe = np.zeros(time.size)
    code[time > edge(6)] = strobed[0]
    for index, end in enumerate(ends):
        strobe[(time > edge(end - 1)) & (time < edge(end))] = 1
        code[time > edge(end)] = strobed[index + 1] if index + 1 < len(strobed) else final

    last = ends[-1]
    if extra_strobe:
        strobe[(time > edge(last + 5)) & (time < edge(last + 6))] = 1
    hold_cycle = last + 2 if hold_cycle is None else hold_cycle
    replica_cycle = last + 3 if replica_cycle is None else replica_cycle
    replica = (time > edge(3)) & (time < edge(replica_cycle))
    if not replica_off:
        replica = time > edge(3)
    done_cycle = last + 5 if done_cycle is None else done_cycle
    flag_time = edge(done_cycle) + 2e-9 if flag_at is None else edge(flag_at) + 2e-9
    waves["cmp_clk"] = HIGH * strobe
    waves["rep_en"] = HIGH * replica
    waves["hold"] = HIGH * (time > edge(hold_cycle))
    waves["done"] = HIGH * (time > edge(done_cycle) + 2e-9)
    waves["cal_fail"] = HIGH * (time > flag_time) * (failed if flag is None else flag)
    for bit in range(6):
        waves[f"trim{bit}"] = HIGH * (code >> bit & 1)
    return waves


def test_clean_search_passes():
    waves = search()
    assert codes(waves, LEVEL)[-1] == 27
    assert judge(waves, RELEASE, PERIOD, 27, LEVEL) == []


def test_cycle_table():
    assert sample_edges(8) == [10, 14, 18, 22, 25, 28, 31, 34]
    assert sample_edges(16)[8:] == [38, 42, 46, 50, 53, 56, 59, 62]
    assert done_edge(8) == 39 and done_edge(16) == 67
    assert done_edge(8, WAKE_EDGE) == 53 and done_edge(0, WAKE_EDGE) == 21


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


def test_hold_order():
    assert judge(search(hold_cycle=35), RELEASE, PERIOD, 27, LEVEL) == ["hold rose before the final code settled"]
    assert judge(search(hold_cycle=37), RELEASE, PERIOD, 27, LEVEL) == ["the replica switched off before hold rose"]
    assert judge(search(hold_cycle=33), RELEASE, PERIOD, 27, LEVEL) == ["hold rose during the search"]
    assert judge(search(hold_cycle=41, stop_cycle=46), RELEASE, PERIOD, 27, LEVEL) == ["hold never rose before done"]
    waves = search()
    waves["hold"][waves["time"] > edge(41)] = 0
    assert judge(waves, RELEASE, PERIOD, 27, LEVEL) == ["hold fell again"]


def test_flag_at_the_strong_end():
    waves = search(target=63)
    assert judge(waves, RELEASE, PERIOD, 42, LEVEL, flag=True) == []
    assert judge(waves, RELEASE, PERIOD, 42, LEVEL) == ["cal_fail 1, expected 0"]
    assert judge(search(target=62), RELEASE, PERIOD, 62, LEVEL, flag=True) == ["cal_fail 0, expected 1"]


def test_code_zero_and_the_weak_end():
    waves = search(target=0)
    assert codes(waves, LEVEL)[-1] == 0
    assert judge(waves, RELEASE, PERIOD, 0, LEVEL) == []
    waves = search(target=-1)
    assert judge(waves, RELEASE, PERIOD, 42, LEVEL, flag=True) == []
    assert judge(waves, RELEASE, PERIOD, 0, LEVEL) == ["cal_fail 1, expected 0", "code 42, expected 0"]


def test_second_search_counts_its_strobes():
    waves = search(target=20, flips={0: True}, stop_cycle=72)
    assert judge(waves, RELEASE, PERIOD, 20, LEVEL, strobes=16, cycles_limit=67) == []
    assert judge(waves, RELEASE, PERIOD, 20, LEVEL) == ["done rose 67 cycles after the release",
                                                         "cmp_clk still runs after the final code",
                                                         "the code moved after the final strobe"]


def test_strobe_too_soon_after_a_release():
    waves = search()
    assert judge(waves, RELEASE, PERIOD, 27, LEVEL, quiet_edges=8) == []
    assert judge(waves, RELEASE, PERIOD, 27, LEVEL, quiet_edges=9) == ["a strobe within 9 edges of the release"]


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
        judge(search(stop_cycle=41), RELEASE, PERIOD, 27, LEVEL)


def wake(target=27, down_at=44, down_cycles=6, done_at=None, hold_at=None, strobe_at=None, lose_code=False):
    """Waves of a search, a power-down after done and its wake, with the slips asked for."""
    waves = search(target, stop_cycle=down_at + down_cycles + 30)
    time = waves["time"]
    down, release = edge(down_at) + 0.1 * PERIOD, edge(down_at + down_cycles) + 0.1 * PERIOD
    inside = (time > down + 2e-9) & (time < release)
    for name in ("done", "hold"):
        waves[name][inside | (time > release)] = 0
    waves["pd"] = HIGH * ((time > down) & (time < release))
    done_at = WAKE_EDGE + 1 if done_at is None else done_at
    hold_at = WAKE_EDGE if hold_at is None else hold_at
    waves["hold"][time > edge(hold_at, release + 0.3 * PERIOD)] = HIGH
    waves["done"][time > edge(done_at, release + 0.3 * PERIOD) + 2e-9] = HIGH
    if strobe_at is not None:
        waves["cmp_clk"][(time > edge(strobe_at - 1, release + 0.3 * PERIOD)) &
                         (time < edge(strobe_at, release + 0.3 * PERIOD))] = HIGH
    if lose_code:
        waves["trim0"][inside] = HIGH - waves["trim0"][inside]
    return waves, down, release


def test_wake_keeps_the_code():
    waves, down, release = wake()
    assert judge_powerdown(waves, down, release, PERIOD, LEVEL) == []
    assert judge_wake(waves, down, release, PERIOD, 27, LEVEL) == []


def test_wake_timing_both_sides():
    waves, down, release = wake(done_at=WAKE_EDGE, hold_at=WAKE_EDGE - 1)
    assert judge_wake(waves, down, release, PERIOD, 27, LEVEL) == [
        f"done rose on edge {WAKE_EDGE} after the release, expected {WAKE_EDGE + 1}",
        f"hold rose on edge {WAKE_EDGE - 1} after the release, expected {WAKE_EDGE}"]
    waves, down, release = wake(done_at=WAKE_EDGE + 2)
    assert judge_wake(waves, down, release, PERIOD, 27, LEVEL) == [
        f"done rose on edge {WAKE_EDGE + 2} after the release, expected {WAKE_EDGE + 1}"]


def test_wake_slips():
    waves, down, release = wake(lose_code=True)
    assert judge_wake(waves, down, release, PERIOD, 27, LEVEL) == ["code 26 through the power-down, expected 27"]
    waves, down, release = wake(strobe_at=10)
    assert judge_wake(waves, down, release, PERIOD, 27, LEVEL) == ["a search ran in the wake"]
    waves, down, release = wake(target=-1)
    assert judge_wake(waves, down, release, PERIOD, 42, LEVEL, flag=True) == []
    assert judge_wake(waves, down, release, PERIOD, 42, LEVEL) == ["cal_fail not held at 0 through the power-down"]
    waves, down, release = wake(down_at=36)
    assert "done was low before the power-down" in judge_wake(waves, down, release, PERIOD, 27, LEVEL)


def test_outputs_in_power_down():
    waves, down, release = wake()
    waves["done"][(waves["time"] > down + 10e-9) & (waves["time"] < down + 20e-9)] = HIGH
    assert judge_powerdown(waves, down, release, PERIOD, LEVEL) == ["done high in power-down"]
    waves["rep_en"][(waves["time"] > release - 20e-9) & (waves["time"] < release - 10e-9)] = HIGH
    assert judge_powerdown(waves, down, release, PERIOD, LEVEL) == ["rep_en high in power-down",
                                                                    "done high in power-down"]
    with pytest.raises(ValueError):
        judge_powerdown(waves, release, release, PERIOD, LEVEL)


def test_crossings_by_direction():
    time = np.linspace(0, 4e-6, 4001)
    values = np.sin(2 * np.pi * 1e6 * time)
    rising = crossings(time, values, 0.5)
    falling = crossings(time, values, 0.5, rising=False)
    assert rising[:2] == pytest.approx([1e-6 / 12, 1e-6 + 1e-6 / 12], abs=2e-10)
    assert falling[0] == pytest.approx(5e-6 / 12, abs=2e-10)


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


STATE_NAMES = ["SYNC", "SETTLE", "SEARCH", "CHECK", "FINAL", "RECOVER", "FINISHED"]
RESET_LOG = "".join(f"{event} in state {state}\n" for event in ["reset", "power-down"] for state in STATE_NAMES) + """\
unknown output cmp_clk
unknown_outputs 1
reset_errors 0
search_errors 2
powerdown_errors 3
reset test complete
"""


def test_reset_log():
    values, names = parse_reset_log(RESET_LOG)
    assert values == {"unknown_outputs": 1, "reset_errors": 0, "search_errors": 2, "powerdown_errors": 3}
    assert names == ["cmp_clk"]


@pytest.mark.parametrize("log", [
    RESET_LOG.replace("reset test complete\n", ""),
    RESET_LOG.replace("reset in state RECOVER\n", ""),
    RESET_LOG.replace("reset in state CHECK\n", ""),
    RESET_LOG.replace("power-down in state FINISHED\n", ""),
    RESET_LOG.replace("power-down in state SYNC\n", ""),
    RESET_LOG.replace("unknown output cmp_clk\n", ""),
    RESET_LOG.replace("reset_errors 0", "reset_errors x"),
    RESET_LOG.replace("powerdown_errors 3\n", ""),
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
    down = [case for case in cases if case.pd_at is not None]
    assert min(case.pd_at for case in down) < 39 <= max(case.pd_at for case in down)
    assert any(case.stop_clock and case.pd_at < 39 for case in down)
    assert any(case.stop_clock and case.pd_at >= 39 for case in down)
    assert any(case.flag for case in down)
    flipped = [case for case in cases if case.flips]
    assert {True, False} <= {answer for case in flipped for answer in case.flips.values()}
    assert {0, 3, 5, 6, 7} <= {strobe for case in flipped for strobe in case.flips}


def test_reset_test_needs_icarus(tmp_path, monkeypatch):
    logic = load_bench()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="iverilog is not installed"):
        logic.reset_test(tmp_path / "reset")


HEADER = "name,clock_mhz,target,mover,offset_to,reset_at,pd_at,pd_cycles,stop_clock,flip,pin,code,flag\n"


@pytest.mark.parametrize("row", [
    "code,4,0..x,reference,,,,,,,,0..62,0",
    "code,4,12,pin,,,,,,,,12,0",
    "code,4,64,reference,,,,,,,,42,1",
    "code,4,12",
    "code,4,0..62,reference,,,,,,,,0..61,0",
    "code,4,12,reference,,,,,,,,12,yes",
    "code,4,12,reference,,,,,,,,64,0",
    "code,4,12,reference,70,,,,,,,12,0",
    "open,4,,,,,,,,,loose,42,1",
    "open,4,12,reference,,,,,,,open,42,1",
    "open,4,,,,,,,,,,42,1",
    "down,4,12,reference,,,10,,,,,12,0",
    "down,4,12,reference,,5,10,3,,,,12,0",
    "down,4,12,reference,,,,3,1,,,12,0",
    "down,4,12,reference,,,10,3,2,,,12,0",
    "flip,4,12,reference,,,,,,0:low,,12,0",
    "flip,4,12,reference,,,,,,3:up,,12,0",
    "flip,4,12,reference,,,,,,3:low 3:high,,12,0",
    "flip,4,12,reference,,,10,3,,3:low,,12,0",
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
    path.write_text(HEADER + "code,4,3..5,reference,,,,,,,,3..5,0\nwide,4,2..3,scale,,,,,,,,42,1\n"
                    "open,1,,,,,,,,,open,42,1\ndown,4,7,reference,,,12,4,1,,,7,0\nflip,4,9,reference,,,,,,2:low 8:high,,9,0\n")
    cases = logic.read_cases(path)
    assert [(case.name, case.target, case.code, case.flag) for case in cases] == [
        ("code_03", 3, 3, False), ("code_04", 4, 4, False), ("code_05", 5, 5, False),
        ("wide_02", 2, 42, True), ("wide_03", 3, 42, True), ("open", None, 42, True), ("down", 7, 7, False),
        ("flip", 9, 9, False)]
    assert cases[5].pin == "open" and cases[5].clock_hz == 1e6
    assert (cases[6].pd_at, cases[6].pd_cycles, cases[6].stop_clock) == (12, 4, True)
    assert cases[7].flips == {1: True, 7: False}


def test_faulted_pins_get_their_resistor():
    logic = load_bench()
    case = logic.Case("open", 4e6, None, "", None, None, "open", 42, True)
    logic.place(case, np.linspace(60e-6, 140e-6, 64))
    assert case.resistor == pytest.approx(1e9) and case.vref_rext == pytest.approx(1.2)
    case = logic.Case("ground", 4e6, None, "", None, None, "short_ground", 42, True)
    logic.place(case, np.linspace(60e-6, 140e-6, 64))
    assert case.resistor == pytest.approx(1.0) and case.vref_rext == 0.0
