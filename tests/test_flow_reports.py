from pathlib import Path

import pytest

from measure.flow_reports import (
    ReportError,
    antenna_violations,
    drc_errors,
    route_violations,
    sta_slacks,
    worst_slacks,
)

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "flow"
FIXTURES = TESTS / "fixtures" / "flow"


def text(path):
    return path.read_text()


# detailed routing

def test_router_report_of_a_real_run_counts_every_entry():
    report = text(FIXTURES / "route_drc_iter0.rpt")
    assert route_violations(report, text(FIXTURES / "route_iter0.log")) == 48


def test_clean_route_takes_the_last_count():
    assert route_violations("", text(CASES / "route.log")) == 0


def test_report_and_log_must_agree():
    log = text(CASES / "route.log")
    with pytest.raises(ReportError, match="lists 2 violations, the log counts 0"):
        route_violations(text(CASES / "route_two.rpt"), log)
    with pytest.raises(ReportError, match="lists 0 violations, the log counts 48"):
        route_violations("", text(FIXTURES / "route_iter0.log"))


def test_unfinished_route_fails():
    log = text(CASES / "route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="DRT-0198"):
        route_violations("", log)
    with pytest.raises(ReportError, match="violation count"):
        route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_router_report_fails():
    report = text(CASES / "route_two.rpt").replace("on Layer Metal3", "on Metal3")
    log = text(CASES / "route.log").replace("violations = 0.", "violations = 2.")
    assert route_violations(text(CASES / "route_two.rpt"), log) == 2
    with pytest.raises(ReportError, match="2 violation types but 1 boxes"):
        route_violations(report, log)


# antenna

def test_antenna_takes_the_last_check():
    log = text(CASES / "route.log")
    assert antenna_violations(log) == 0
    reordered = log.replace("Found 0 net", "Found x net").replace("Found 2 net", "Found 0 net")
    assert antenna_violations(reordered.replace("Found x net", "Found 2 net")) == 2


def test_missing_antenna_check_fails():
    with pytest.raises(ReportError, match="antenna"):
        antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


# KLayout deck

def test_chip_level_density_is_kept_apart():
    assert drc_errors(text(CASES / "drc.lyrdb")) == (2, 2)


def test_deck_report_of_a_real_run():
    # Every error of that run is a global or 800 um window density rule.
    assert drc_errors(text(FIXTURES / "6_drc.lyrdb")) == (0, 15)


def test_unknown_rule_and_broken_xml_fail():
    report = text(CASES / "drc.lyrdb")
    with pytest.raises(ReportError, match="unknown rule 'M9.b'"):
        drc_errors(report.replace("<category>'M1.b'</category>", "<category>'M9.b'</category>", 1))
    with pytest.raises(ReportError, match="not readable XML"):
        drc_errors(report[: len(report) // 2])
    with pytest.raises(ReportError, match="no categories or no items"):
        drc_errors(report.replace("<items>", "<things>").replace("</items>", "</things>"))


# timing

def test_written_case_reads_setup_and_hold_apart():
    assert sta_slacks(text(CASES / "sta_slow.rpt"), "slow") == (12.5, 0.31)


def test_reports_of_a_real_run():
    setup_slow, hold_slow = sta_slacks(text(FIXTURES / "sta_slow.rpt"), "slow")
    setup_fast, hold_fast = sta_slacks(text(FIXTURES / "sta_fast.rpt"), "fast")
    assert (setup_slow, hold_slow) == (9.6213, 0.5415)
    assert (setup_fast, hold_fast) == (9.8453, 0.2014)


def test_report_of_the_other_corner_fails():
    with pytest.raises(ReportError, match="not of the fast corner"):
        sta_slacks(text(CASES / "sta_slow.rpt"), "fast")
    report = text(CASES / "sta_slow.rpt").replace("corner: slow", "corner: fast")
    with pytest.raises(ReportError, match="read \\['sg13g2_stdcell_slow_1p08V_125C.lib'\\]"):
        sta_slacks(report, "fast")
    with pytest.raises(ReportError, match="no Liberty corner 'nokit'"):
        sta_slacks(text(CASES / "sta_slow.rpt"), "nokit")


def test_unconstrained_or_untimed_design_fails():
    report = text(CASES / "sta_slow.rpt")
    warned = report.replace("worst slack min", "Warning: There are 9 unconstrained endpoints.\nworst slack min")
    with pytest.raises(ReportError, match="not fully constrained"):
        sta_slacks(warned, "slow")
    with pytest.raises(ReportError, match="is INF"):
        sta_slacks(report.replace("max 12.5000", "max INF"), "slow")
    with pytest.raises(ReportError, match="stopped"):
        sta_slacks(report + "[ERROR ORD-0007] spef file not found\n", "slow")


def test_missing_or_garbled_slack_fails():
    report = text(CASES / "sta_slow.rpt")
    with pytest.raises(ReportError, match="one worst min slack .* found 0"):
        sta_slacks(report.replace("worst slack min 0.3100\n", ""), "slow")
    with pytest.raises(ReportError, match="reads '0,3100'"):
        sta_slacks(report.replace("0.3100", "0,3100"), "slow")


def test_worst_of_two_corners_in_both_orders():
    assert worst_slacks({"slow": (5.0, 0.3), "fast": (7.0, 0.1)}) == (5.0, 0.1)
    assert worst_slacks({"slow": (7.0, 0.1), "fast": (5.0, 0.3)}) == (5.0, 0.1)
    assert worst_slacks({"fast": (1.0, -0.1), "slow": (-0.5, 0.2)}) == (-0.5, -0.1)


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="fast corner"):
        worst_slacks({"slow": (5.0, 0.3)})
