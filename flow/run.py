#!/usr/bin/env python3
"""Take the correlator through the stock OpenROAD flow and print its figures."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reports  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "correlator"
PLATFORM = "sky130hd"


class FlowError(Exception):
    pass


def run(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=log,
                                stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = "".join(log_path.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}\n{tail}")
    return log_path.read_text()


def make_variables(make, names, env):
    result = subprocess.run(make + [f"print-{name}" for name in names], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError("make could not print the flow's settings:\n" + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+): (.*)", line.strip())
        if found and found.group(1) in names:
            values[found.group(1)] = found.group(2).split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError("flow settings not given: " + ", ".join(missing))
    return values


def main():
    started = time.monotonic()
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])

    # every run starts empty, so that no report of an earlier run is read
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    # settings of a calling make would reach the flow's make as overrides
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(PROJECT_ROOT=str(ROOT), TMPDIR="/tmp")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={WORK / 'work'}"]

    settings = make_variables(make, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"], env)
    if tuple(settings["CORNERS"]) != reports.CORNERS:
        raise FlowError(f"CORNERS is {settings['CORNERS']}")

    run(make + ["finish"], WORK / "flow.log", env)
    results = WORK / "work" / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "work" / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    openroad = ["openroad", "-no_init", "-exit", "-threads", "2"]
    layout_env = dict(env, FLOW_ODB=str(results / "6_final.odb"), FLOW_OUT=str(WORK))
    layout_log = run(openroad + [str(FLOW / "layout.tcl")], WORK / "layout.log", layout_env)
    drc_markers = reports.read_drc((WORK / "drc.rpt").read_text())
    antenna_nets = reports.read_antenna_log(layout_log)
    route_violations = reports.read_route_log((logs / "5_2_route.log").read_text())

    timing = {}
    for corner in reports.CORNERS:
        libraries = settings[f"{corner.upper()}_LIB_FILES"]
        if len(libraries) != 1:
            raise FlowError(f"{corner}: one Liberty file expected, got {libraries}")
        report = WORK / f"timing_{corner}.rpt"
        corner_env = dict(env, FLOW_ODB=str(results / "6_final.odb"),
                          FLOW_SPEF=str(results / "6_final.spef"), FLOW_LIB=libraries[0],
                          FLOW_SDC=str(FLOW / "constraint.sdc"), FLOW_REPORT=str(report))
        run(openroad + [str(FLOW / "timing.tcl")], WORK / f"timing_{corner}.log", corner_env)
        if not report.is_file():
            raise FlowError(f"{corner}: no timing report")
        timing[corner] = reports.read_timing(report.read_text())

    figures = reports.combine(route_violations, drc_markers, antenna_nets, timing)
    for name, value in figures.items():
        print(f"{name} = {value:.10g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow wall time {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, reports.ReportError, OSError) as error:
        print(f"logic flow: {error}")
        sys.exit(1)
