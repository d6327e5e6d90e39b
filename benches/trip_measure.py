#!/usr/bin/env python3
"""Idle ENV - REF, trip point and margin of detector and slicer together, from a run written by wrdata."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from chain_measure import MeasureError, crossings, read


def measure(path, level, idle_from, ramp_start, ramp_end, nominal_mv=None, reference="v(ref)"):
    waves = read(path)
    absent = [name for name in ("v(env)", reference, "v(data)") if name not in waves]
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")
    time, data = waves["time"], waves["v(data)"]
    if not time[0] <= idle_from < ramp_start < ramp_end <= time[-1]:
        raise MeasureError("the idle and ramp windows do not lie in order inside the run")
    step = waves["v(env)"] - waves[reference]

    # the idle level, with DATA low throughout; a die with DATA high there has no margin to measure
    idle = (time >= idle_from) & (time <= ramp_start)
    if np.max(data[idle]) > level:
        raise MeasureError("DATA is high at idle")
    idle_step = np.trapezoid(step[idle], time[idle]) / (ramp_start - idle_from)

    # the first rise of DATA on the ramp
    rises = [t for t in crossings(time, data, level, True) if ramp_start <= t <= ramp_end]
    if not rises:
        raise MeasureError("DATA does not trip on the ramp")
    trip_step = np.interp(rises[0], time, step)
    figures = {"idle_env_ref_mv": idle_step * 1e3, "trip_mv": trip_step * 1e3, "margin_mv": (trip_step - idle_step) * 1e3}
    if nominal_mv is not None:
        figures["offset_mv"] = trip_step * 1e3 - nominal_mv
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="default: trip.txt in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="supply of the slicer; default: $SIGNOFF_VDD")
    parser.add_argument("--windows", required=True, help="IDLE_FROM,RAMP_START,RAMP_END in seconds")
    parser.add_argument("--nominal", type=float, help="nominal trip in mV; prints offset_mv, the trip less it")
    parser.add_argument("--reference", default="v(ref)", help="column that ENV is measured against")
    arguments = parser.parse_args()
    path = arguments.waveform or Path(os.environ.get("SIGNOFF_DIR", "."), "trip.txt")
    supply = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        if supply is None:
            raise MeasureError("no supply given (--vdd or SIGNOFF_VDD)")
        windows = [float(value) for value in arguments.windows.split(",")]
        if len(windows) != 3:
            raise MeasureError(f"--windows takes three times, not {arguments.windows}")
        figures = measure(path, float(supply) / 2, *windows, nominal_mv=arguments.nominal,
                          reference=arguments.reference)
    except (MeasureError, ValueError) as error:
        sys.exit(f"trip_measure: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
