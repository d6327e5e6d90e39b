"""Figures of the correlator's flow, read from OpenROAD's reports."""

import re

CORNERS = ("slow", "fast")

UNITS = {
    "time": "1ns",
    "capacitance": "1pF",
    "resistance": "1kohm",
    "voltage": "1v",
    "current": "1mA",
    "power": "1nW",
    "distance": "1um",
}

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

TIMING_LINES = [
    ("setup_ns", re.compile(r"worst slack max " + NUMBER)),
    ("hold_ns", re.compile(r"worst slack min " + NUMBER)),
    ("max_slew", re.compile(r"max slew violations (\d+)")),
    ("max_capacitance", re.compile(r"max capacitance violations (\d+)")),
    ("max_fanout", re.compile(r"max fanout violations (\d+)")),
    ("unannotated_loaded", re.compile(r"unannotated loaded drivers (\d+)")),
    ("cells", re.compile(r"cells (\d+)")),
    ("cell_area_um2", re.compile(r"cell area um2 " + NUMBER)),
]

POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_ROW = re.compile(r"(\w+)\s+" + r"\s+".join([NUMBER] * 4) + r"\s+" + NUMBER + r"%")
POWER_SHARES = re.compile(r"(?:" + NUMBER + r"%\s*){3}")
RULE = re.compile(r"-{20,}")

DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_SOURCES = re.compile(r"srcs:.*")
DRC_BOX = re.compile(r"bbox = \(.*\) - \(.*\) on Layer \S+")

ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None


def read_timing(text):
    """Figures of one corner's report from flow/timing.tcl; every line must be known."""
    figures = {}
    units = {}
    power_total = None
    groups = set()
    lines = [line.rstrip() for line in text.splitlines()]
    if not any(line.strip() for line in lines):
        raise ReportError("timing report is empty")
    header = 0
    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped:
            continue
        unit = re.fullmatch(r"(\w+) (\S+)", stripped)
        if unit and unit.group(1) in UNITS and line.startswith(" "):
            if unit.group(1) in units:
                raise ReportError(f"line {number}: unit of {unit.group(1)} given twice")
            units[unit.group(1)] = unit.group(2)
            continue
        for key, pattern in TIMING_LINES:
            found = pattern.fullmatch(stripped)
            if found:
                if key in figures:
                    raise ReportError(f"line {number}: {key} given twice")
                figures[key] = _number(found.group(1), key)
                break
        else:
            if stripped.startswith("Group") and "Internal" in stripped:
                header += 1
                continue
            if re.fullmatch(r"Power\s+Power\s+Power\s+Power \(Watts\)", stripped):
                header += 1
                continue
            if RULE.fullmatch(stripped) or POWER_SHARES.fullmatch(stripped):
                continue
            row = POWER_ROW.fullmatch(stripped)
            if row and row.group(1) in POWER_GROUPS:
                if row.group(1) in groups:
                    raise ReportError(f"line {number}: power of {row.group(1)} given twice")
                groups.add(row.group(1))
                continue
            if row and row.group(1) == "Total":
                if power_total is not None:
                    raise ReportError(f"line {number}: total power given twice")
                power_total = _number(row.group(5), "total power")
                continue
            raise ReportError(f"line {number}: not understood: {stripped!r}")

    if units != UNITS:
        raise ReportError(f"units are {units}, expected {UNITS}")
    missing = [key for key, _ in TIMING_LINES if key not in figures]
    if missing:
        raise ReportError("missing from the timing report: " + ", ".join(missing))
    if power_total is None or header != 2 or groups != set(POWER_GROUPS):
        raise ReportError("power table incomplete")
    figures["power_w"] = power_total
    return figures


def read_drc(text):
    """Markers in a detailed-router DRC report, three lines each (empty when clean)."""
    patterns = (DRC_TYPE, DRC_SOURCES, DRC_BOX)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % len(patterns):
        raise ReportError("DRC report ends inside a marker")
    for number, line in enumerate(lines):
        if not patterns[number % len(patterns)].fullmatch(line):
            raise ReportError(f"DRC report: not understood: {line!r}")
    return len(lines) // len(patterns)


def _one_count(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} counts in the log, expected one")
    return int(found[0])


def read_antenna_log(text):
    """Nets that break the antenna rule, from the log of flow/layout.tcl."""
    return _one_count(ANTENNA_NETS, text, "antenna check")


def read_route_log(text):
    """Violations left by the detailed router, its last count in the route log."""
    found = ROUTE_VIOLATIONS.findall(text)
    if not found:
        raise ReportError("route log: no count of violations")
    return int(found[-1])


def combine(route_violations, drc_markers, antenna_nets, timing):
    """The flow's figures; timing maps each corner to read_timing's figures."""
    if set(timing) != set(CORNERS):
        raise ReportError(f"corners {sorted(timing)}, expected {sorted(CORNERS)}")
    for corner in CORNERS:
        if timing[corner]["unannotated_loaded"]:
            raise ReportError(f"{corner}: loaded nets without parasitics")
    if timing["slow"]["cells"] != timing["fast"]["cells"]:
        raise ReportError("the corners read different netlists")

    # the final DRC check sees the filled layout, the router's count the routed one
    routing = max(route_violations, drc_markers)
    electrical = sum(timing[corner][kind] for corner in CORNERS
                     for kind in ("max_slew", "max_capacitance", "max_fanout"))
    figures = {
        "violations": int(routing + antenna_nets + electrical),
        "setup_slack_ns": min(timing[corner]["setup_ns"] for corner in CORNERS),
        "hold_slack_ns": min(timing[corner]["hold_ns"] for corner in CORNERS),
        "routing_drc": int(routing),
        "antenna_nets": int(antenna_nets),
        "electrical_violations": int(electrical),
        "cells": int(timing["slow"]["cells"]),
        "cell_area_um2": timing["slow"]["cell_area_um2"],
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = timing[corner]["setup_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing[corner]["hold_ns"]
        figures[f"power_{corner}_uw"] = timing[corner]["power_w"] * 1e6
    return figures
