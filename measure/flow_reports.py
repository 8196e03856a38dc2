"""Figures from the reports of the OpenROAD flow on the search logic."""

import math
import re
import xml.etree.ElementTree as ElementTree

# Liberty corner of each timing report, as its file name gives it
LIBERTY_CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
}

# Rules on the density of a whole chip or of an 800 um window, which a block far smaller than
# the window cannot be held to before the chip's own fill
CHIP_LEVEL_RULE = re.compile(r"global \S+ density|chip area", re.IGNORECASE)


class ReportError(ValueError):
    """A report is missing a line the figures need, or holds one that cannot be read."""


def _last_count(pattern, text, what):
    counts = [int(match) for match in re.findall(pattern, text)]
    if not counts:
        raise ReportError(f"no {what} in the log")
    return counts[-1]


def route_violations(report, log):
    """Violations left by the detailed router, from its DRC report and its log.

    The report lists one entry for each violation; the log's last count must agree with it.
    """
    if "DRT-0198" not in log:
        raise ReportError("the route log does not show detailed routing complete (DRT-0198)")
    logged = _last_count(r"DRT-0199\]\s+Number of violations = (\d+)\.", log, "violation count")

    kinds = re.findall(r"^violation type: \S.*$", report, re.MULTILINE)
    boxes = re.findall(
        r"^\s+bbox = \( *[-\d.]+, *[-\d.]+ *\) - \( *[-\d.]+, *[-\d.]+ *\) on Layer \S+$",
        report,
        re.MULTILINE,
    )
    if len(kinds) != len(boxes):
        raise ReportError(f"route DRC report has {len(kinds)} violation types but {len(boxes)} boxes")
    if len(kinds) != logged:
        raise ReportError(f"route DRC report lists {len(kinds)} violations, the log counts {logged}")
    return logged


def antenna_violations(log):
    """Nets that still break the antenna rule after the router's last check."""
    return _last_count(r"ANT-0002\] Found (\d+) net violations\.", log, "antenna net count")


def drc_errors(lyrdb):
    """Errors of the kit's KLayout deck, as (block-level errors, chip-level density errors)."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report is not readable XML: {error}") from error
    if root.tag != "report-database":
        raise ReportError("DRC report is not a KLayout report database")

    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError("DRC report has no categories or no items")

    descriptions = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if name:
            descriptions[name.strip("'")] = category.findtext("description") or ""
    if not descriptions:
        raise ReportError("DRC report names no rules")

    block = chip = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise ReportError(f"DRC error under an unknown rule {name!r}")
        if CHIP_LEVEL_RULE.search(descriptions[name]):
            chip += 1
        else:
            block += 1
    return block, chip


def sta_slacks(report, corner):
    """Worst setup and hold slack, in ns, from the timing report of one Liberty corner."""
    if corner not in LIBERTY_CORNERS:
        raise ReportError(f"no Liberty corner {corner!r}")
    if not re.search(rf"^corner: {corner}$", report, re.MULTILINE):
        raise ReportError(f"timing report is not of the {corner} corner")
    liberty = re.findall(r"^liberty: (\S+)$", report, re.MULTILINE)
    if liberty != [LIBERTY_CORNERS[corner] + ".lib"]:
        raise ReportError(f"timing report of the {corner} corner read {liberty or 'no Liberty'}")

    # check_setup warns of unclocked registers, ports without delays, unconstrained endpoints
    # and loops; any of them leaves paths out of the worst slack
    warnings = re.findall(r"^Warning: There (?:is|are) \d+ .*$", report, re.MULTILINE)
    if warnings:
        raise ReportError(f"timing at the {corner} corner is not fully constrained: {warnings[0]}")
    errors = re.findall(r"^\[?ERROR.*$|^Error: .*$", report, re.MULTILINE)
    if errors:
        raise ReportError(f"timing at the {corner} corner stopped: {errors[0]}")

    slacks = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)$", report, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"expected one worst {kind} slack at the {corner} corner, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError as error:
            raise ReportError(f"worst {kind} slack at the {corner} corner reads {values[0]!r}") from error
        if not math.isfinite(value):
            raise ReportError(f"worst {kind} slack at the {corner} corner is {values[0]}, so nothing is timed")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def worst_slacks(by_corner):
    """Worst setup and worst hold slack over the slow and fast corners."""
    missing = sorted(set(LIBERTY_CORNERS) - set(by_corner))
    if missing:
        raise ReportError(f"no timing at the {', '.join(missing)} corner")
    setup = min(slacks[0] for slacks in by_corner.values())
    hold = min(slacks[1] for slacks in by_corner.values())
    return setup, hold
