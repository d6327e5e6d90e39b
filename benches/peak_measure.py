#!/usr/bin/env python3
"""Overshoot and ripple of the slicer's held peak under a steady carrier, from runs written by wrdata."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from chain_measure import MeasureError, read


def measure(path, carrier, settled_from, settled_to):
    """PEAK against the settled peak of ENV: its largest excursion above it after the carrier starts,
    its mean offset and its peak-to-peak ripple once settled, all in mV."""
    waves = read(path)
    absent = [name for name in ("env", "peak") if name not in waves]
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")
    time, envelope, peak = waves["time"], waves["env"], waves["peak"]
    if not time[0] <= carrier < settled_from < settled_to <= time[-1]:
        raise MeasureError("the carrier start and the settled window do not lie in order inside the run")
    settled = (time >= settled_from) & (time <= settled_to)
    after = time >= carrier
    top = np.max(envelope[settled])
    return {"overshoot_mv": (np.max(peak[after]) - top) * 1e3,
            "offset_mv": (np.mean(peak[settled]) - top) * 1e3,
            "ripple_mv": np.ptp(peak[settled]) * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", required=True, help="CASE,...: reads peak_CASE.txt for each")
    parser.add_argument("--times", required=True, help="CARRIER,SETTLED_FROM,SETTLED_TO in seconds")
    parser.add_argument("--dir", help="folder of the runs; default: $SIGNOFF_DIR")
    arguments = parser.parse_args()
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR", "."))
    try:
        times = [float(value) for value in arguments.times.split(",")]
        if len(times) != 3:
            raise MeasureError(f"--times takes three times, not {arguments.times}")
        figures = {}
        for case in arguments.cases.split(","):
            for name, value in measure(folder / f"peak_{case}.txt", *times).items():
                figures[f"peak_{name.replace('_mv', '')}_{case}_mv"] = value
    except (MeasureError, ValueError) as error:
        sys.exit(f"peak_measure: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
