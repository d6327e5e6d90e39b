#!/usr/bin/env python3
"""Saturation margin of each current source and cascode, from the operating points that headroom.sp wrote."""

import argparse
import math
import os
import sys
from pathlib import Path

RANGES = ("high", "low")
TYPES = ("nfet", "pfet")

# a weak-inversion drain needs about 4 kT/q to carry its saturated current within 2 %
WEAK_INVERSION_FLOOR = 4


class MeasureError(ValueError):
    pass


def read(path):
    """Rows of (range, device, vds, vdsat, kT/q) in the order written."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such operating-point file")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 6:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not 6")
        level, kind, device = fields[:3]
        if level not in RANGES or kind not in TYPES:
            raise MeasureError(f"{path}:{number}: unknown range or device type")
        try:
            vds, vdsat, thermal = (float(field) for field in fields[3:])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in (vds, vdsat, thermal)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if not 0.015 < thermal < 0.04:
            raise MeasureError(f"{path}:{number}: kT/q of {thermal:g} V lies outside any corner")
        rows.append((level, device, vds, vdsat, thermal))
    return rows


def saturation_voltage(vdsat, thermal):
    return max(vdsat, WEAK_INVERSION_FLOOR * thermal)


def margins(rows, low_only=()):
    """Margin in volts of every device in each range, and the smallest with its device.

    Devices in low_only carry current in the low range alone and must be listed there only."""
    found = {level: {} for level in RANGES}
    for level, device, vds, vdsat, thermal in rows:
        if device in found[level]:
            raise MeasureError(f"{device} appears twice in {level} range")
        found[level][device] = vds - saturation_voltage(vdsat, thermal)
    for level in RANGES:
        if not found[level]:
            raise MeasureError(f"no device in {level} range")
    low_only = set(low_only)
    if low_only & set(found["high"]) or not low_only <= set(found["low"]):
        raise MeasureError("a low-range device is missing from the low range or listed in the high range")
    if set(found["high"]) != set(found["low"]) - low_only:
        raise MeasureError("the two ranges list different devices")
    worst = {level: min(found[level].items(), key=lambda item: item[1]) for level in RANGES}
    return found, worst


def blocks(found):
    """Smallest margin of each block over both ranges, the block being the first level of the path."""
    smallest = {}
    for level in RANGES:
        for device, margin in found[level].items():
            block = device.split(".")[0].removeprefix("x")
            smallest[block] = min(margin, smallest.get(block, math.inf))
    return smallest


def figure_name(device):
    """xamp.x1.xm1 becomes amp_x1_xm1."""
    return device.removeprefix("x").replace(".", "_")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="?", help="default: saturation.txt in $SIGNOFF_DIR")
    parser.add_argument("--low-only", default="", help="devices read in the low range alone, comma separated")
    arguments = parser.parse_args()
    low_only = [device for device in arguments.low_only.split(",") if device]
    path = arguments.points or Path(os.environ.get("SIGNOFF_DIR", "."), "saturation.txt")
    try:
        found, worst = margins(read(path), low_only)
    except MeasureError as error:
        sys.exit(f"headroom_measure: {error}")
    for level in RANGES:
        for device, margin in found[level].items():
            print(f"{level}_{figure_name(device)}_mv = {margin * 1e3:.1f}")
    for level in RANGES:
        device, margin = worst[level]
        print(f"smallest in {level} range: {device}")
        print(f"min_{level}_mv = {margin * 1e3:.1f}")
    for block, margin in blocks(found).items():
        print(f"min_{block}_mv = {margin * 1e3:.1f}")
    print(f"min_mv = {min(margin for _, margin in worst.values()) * 1e3:.1f}")


if __name__ == "__main__":
    main()
