import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def corner(setup, hold, slew=0, capacitance=0, fanout=0, cells=139):
    return {"setup_ns": setup, "hold_ns": hold, "max_slew": slew,
            "max_capacitance": capacitance, "max_fanout": fanout,
            "unannotated_loaded": 0, "cells": cells, "cell_area_um2": 2462.36,
            "power_w": 1e-6}


def test_timing_known_answer():
    slow = reports.read_timing(text("timing_slow.rpt"))
    assert slow["setup_ns"] == pytest.approx(49997.0898)
    assert slow["hold_ns"] == pytest.approx(0.5901)
    assert slow["cells"] == 139
    assert slow["cell_area_um2"] == pytest.approx(2462.36)
    assert slow["power_w"] == pytest.approx(1.8543e-06)
    assert slow["max_slew"] == slow["max_capacitance"] == slow["max_fanout"] == 0
    fast = reports.read_timing(text("timing_fast.rpt"))
    assert fast["hold_ns"] == pytest.approx(0.1418)
    assert fast["power_w"] == pytest.approx(1.2486e-07)


def test_timing_negative_slack_keeps_its_sign():
    report = text("timing_fast.rpt").replace("worst slack min 0.1418", "worst slack min -0.0312")
    assert reports.read_timing(report)["hold_ns"] == pytest.approx(-0.0312)


def test_timing_violation_counts():
    report = text("timing_slow.rpt").replace("max slew violations 0", "max slew violations 4")
    assert reports.read_timing(report)["max_slew"] == 4


@pytest.mark.parametrize("old, new", [
    ("worst slack max 49997.0898", "worst slack max INF"),
    ("worst slack min 0.5901", "worst slack min"),
    ("max fanout violations 0", "max fanout violations zero"),
    ("cells 139", "cells 139 placed"),
    (" time 1ns", " time 1ps"),
    ("Total                6.5355e-08", "Total                6.5355e-08 x"),
    ("unannotated loaded drivers 0", "Warning: unannotated loaded drivers 0"),
])
def test_timing_garbled_fails(old, new):
    report = text("timing_slow.rpt")
    assert old in report
    with pytest.raises(reports.ReportError):
        reports.read_timing(report.replace(old, new))


@pytest.mark.parametrize("line", [
    "worst slack max 49997.0898",
    "worst slack min 0.5901",
    "max capacitance violations 0",
    "unannotated loaded drivers 0",
    " time 1ns",
])
def test_timing_missing_line_fails(line):
    report = text("timing_slow.rpt")
    assert line + "\n" in report
    with pytest.raises(reports.ReportError):
        reports.read_timing(report.replace(line + "\n", ""))


def test_timing_repeated_line_fails():
    report = text("timing_slow.rpt") + "worst slack min 0.2000\n"
    with pytest.raises(reports.ReportError):
        reports.read_timing(report)


def test_timing_empty_fails():
    with pytest.raises(reports.ReportError):
        reports.read_timing("")


def test_drc_known_answer():
    assert reports.read_drc(text("drc_two.rpt")) == 2
    assert reports.read_drc("") == 0


def test_drc_garbled_fails():
    lines = text("drc_two.rpt").splitlines()
    with pytest.raises(reports.ReportError):
        reports.read_drc("\n".join(lines[:-1]))
    with pytest.raises(reports.ReportError):
        reports.read_drc("\n".join([lines[0], lines[2], lines[1]] + lines[3:]))
    with pytest.raises(reports.ReportError):
        reports.read_drc("Error: no database\n")


def test_antenna_and_route_logs():
    assert reports.read_antenna_log(text("layout.log")) == 2
    assert reports.read_route_log(text("route.log")) == 3
    with pytest.raises(reports.ReportError):
        reports.read_antenna_log("[INFO ORD-0030] Using 2 thread(s).\n")
    with pytest.raises(reports.ReportError):
        reports.read_antenna_log(text("layout.log") * 2)
    with pytest.raises(reports.ReportError):
        reports.read_route_log("[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((10.0, 0.5), (12.0, 0.2), 10.0, 0.2),
    ((12.0, 0.2), (10.0, 0.5), 10.0, 0.2),
    ((-1.5, 0.3), (2.0, -0.1), -1.5, -0.1),
])
def test_combine_takes_worst_corner(slow, fast, setup, hold):
    figures = reports.combine(0, 0, 0, {"slow": corner(*slow), "fast": corner(*fast)})
    assert figures["setup_slack_ns"] == setup
    assert figures["hold_slack_ns"] == hold


@pytest.mark.parametrize("route, drc", [(3, 1), (1, 3)])
def test_combine_counts_violations(route, drc):
    timing = {"slow": corner(5.0, 0.1, slew=2), "fast": corner(5.0, 0.1, capacitance=1, fanout=4)}
    figures = reports.combine(route, drc, 2, timing)
    assert figures["routing_drc"] == 3
    assert figures["electrical_violations"] == 7
    assert figures["violations"] == 3 + 2 + 7


def test_combine_refuses_incomplete_runs():
    with pytest.raises(reports.ReportError):
        reports.combine(0, 0, 0, {"slow": corner(1.0, 0.1)})
    unannotated = corner(1.0, 0.1)
    unannotated["unannotated_loaded"] = 1
    with pytest.raises(reports.ReportError):
        reports.combine(0, 0, 0, {"slow": corner(1.0, 0.1), "fast": unannotated})
    with pytest.raises(reports.ReportError):
        reports.combine(0, 0, 0, {"slow": corner(1.0, 0.1), "fast": corner(1.0, 0.1, cells=140)})
