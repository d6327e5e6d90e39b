#!/usr/bin/env python3
"""Wake count and chip timing from a chain transient written by wrdata."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

WAKES = ("v(wake0)", "v(wake1)", "v(wake2)", "v(wake3)")


class MeasureError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first column is not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: a value is not finite, or time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising):
    """Times at which signal crosses level upward (rising) or downward, interpolated."""
    above = signal > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    found = [index for index in found if above[index + 1] == rising]
    return [time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]) for i in found]


def farthest_from_one(counts):
    """The count farthest from one; between two as far, the lower, since a missed word is the worse fault."""
    if not counts:
        raise MeasureError("no wake counts")
    return min(counts, key=lambda count: (-abs(count - 1), count))


def chip_timing(time, envelope, data, level):
    """Worst delay from carrier on to DATA high and from carrier off to DATA low, over the bursts of a word."""
    starts = crossings(time, envelope, 0.5, True)
    ends = crossings(time, envelope, 0.5, False)
    if not starts or len(starts) != len(ends) or any(end <= start for start, end in zip(starts, ends)):
        raise MeasureError("the field envelope has no whole burst")
    rises = crossings(time, data, level, True)
    falls = crossings(time, data, level, False)
    ups, tails, missed = [], [], 0
    for index, (start, end) in enumerate(zip(starts, ends)):
        following = starts[index + 1] if index + 1 < len(starts) else time[-1]
        high_at_start = np.interp(start, time, data) > level
        rise = next((t for t in rises if start <= t < end), None)
        if high_at_start:
            ups.append(0.0)
        elif rise is None:
            missed += 1
            continue
        else:
            ups.append(rise - start)
        fall = next((t for t in falls if end <= t < following), None)
        tails.append((fall if fall is not None else following) - end)
    return max(ups, default=float("nan")), max(tails, default=float("nan")), missed, len(starts)


def rising_edges(time, signal, level, start, end):
    """Upward crossings of level between start and end."""
    if not start < end:
        raise MeasureError(f"the edge window {start:g} to {end:g} s is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"the edge window {start:g} to {end:g} s lies outside the run")
    return sum(1 for t in crossings(time, signal, level, True) if start <= t <= end)


def measure(path, level, idle=None):
    waves = read(path)
    absent = [name for name in ("v(env)", "v(data)", *WAKES) if name not in waves]
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")
    time = waves["time"]
    counts = [len(crossings(time, waves[name], level, True)) for name in WAKES]
    t_up, t_tail, missed, bursts = chip_timing(time, waves["v(env)"], waves["v(data)"], level)
    figures = {"wakes": farthest_from_one(counts), "wakes_min": min(counts), "wakes_max": max(counts),
               "t_up_us": t_up * 1e6, "t_tail_us": t_tail * 1e6, "missed_bursts": missed, "bursts": bursts}
    if idle is not None:
        figures["data_edges_idle"] = rising_edges(time, waves["v(data)"], level, *idle)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="default: chain.txt in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="logic supply; default: $SIGNOFF_VDDD")
    parser.add_argument("--idle", help="FROM,TO in seconds: also count the rising DATA edges in this window")
    arguments = parser.parse_args()
    path = arguments.waveform or Path(os.environ.get("SIGNOFF_DIR", "."), "chain.txt")
    supply = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDDD")
    try:
        if supply is None:
            raise MeasureError("no logic supply given (--vdd or SIGNOFF_VDDD)")
        idle = None
        if arguments.idle is not None:
            idle = tuple(float(value) for value in arguments.idle.split(","))
            if len(idle) != 2:
                raise MeasureError(f"--idle takes FROM,TO, not {arguments.idle}")
        figures = measure(path, float(supply) / 2, idle)
    except (MeasureError, ValueError) as error:
        sys.exit(f"chain_measure: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
