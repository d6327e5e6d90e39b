#!/usr/bin/env python3
"""Missed and false wakes of a run of many words, from WAKE written by wrdata and the word start times."""

import argparse
import sys

import numpy as np

from fit import FitError, read

# a word's wake falls between 3 and 5 ms after its start: the last chip ends at 4 ms, and the
# correlator matches once its oldest sample lies in the first chip
WAKE_AFTER = (3e-3, 5e-3)


def rising_edges(time, signal, level):
    above = signal > level
    found = np.nonzero(above[1:] & ~above[:-1])[0]
    return time[found] + (level - signal[found]) * (time[found + 1] - time[found]) / (signal[found + 1] - signal[found])


def count(time, wake, starts, level, after=WAKE_AFTER):
    """Words, wakes, missed words and false wakes.

    A word is found when WAKE rises at least once inside its window. A wake outside every window,
    and every wake after the first inside one window, is false."""
    starts = np.asarray(starts, float)
    if not len(starts):
        raise FitError("no word starts")
    if np.any(np.diff(starts) <= after[1] - after[0]):
        raise FitError("word windows overlap")
    if starts[0] + after[0] < time[0] or starts[-1] + after[1] > time[-1]:
        raise FitError("a word window lies outside the run")
    edges = rising_edges(time, wake, level)
    inside = np.zeros(len(edges), bool)
    missed = 0
    for start in starts:
        here = (edges >= start + after[0]) & (edges < start + after[1])
        inside |= here
        missed += not np.any(here)
    found = len(starts) - missed
    false = int(np.count_nonzero(~inside)) + int(np.count_nonzero(inside)) - found
    return {"words": len(starts), "wakes": len(edges), "missed": missed, "false_wakes": false}


def total(counts):
    """Sum of the counts of several runs, with the missed share in percent."""
    if not counts:
        raise FitError("no runs")
    summed = {name: sum(run[name] for run in counts) for name in ("words", "wakes", "missed", "false_wakes")}
    summed["missed_pct"] = 100.0 * summed["missed"] / summed["words"]
    return summed


def read_starts(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    try:
        return [float(line) for line in text.split() if line]
    except ValueError:
        raise FitError(f"{path}: a start time is not a number") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file with time and v(wake)")
    parser.add_argument("starts", help="word start times in seconds, one a line")
    parser.add_argument("--vdd", type=float, required=True, help="logic supply")
    arguments = parser.parse_args()
    try:
        waves = read(arguments.waveform)
        if "v(wake)" not in waves:
            raise FitError(f"{arguments.waveform}: no column v(wake)")
        result = total([count(waves["time"], waves["v(wake)"], read_starts(arguments.starts), arguments.vdd / 2)])
    except FitError as error:
        sys.exit(f"wake_count: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
