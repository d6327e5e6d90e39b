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


def window(time, start, end):
    if not start < end:
        raise MeasureError(f"the window {start:g} to {end:g} s is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"the window {start:g} to {end:g} s lies outside the run")


def rising_edges(time, signal, level, start, end):
    """Upward crossings of level between start and end."""
    window(time, start, end)
    return sum(1 for t in crossings(time, signal, level, True) if start <= t <= end)


def settled_low(time, signal, level, start, end):
    """Time from start to the last fall of signal through level before end, 0 if it never rose above it.

    The signal must be below level at end, or it has not settled in the window."""
    window(time, start, end)
    if np.interp(end, time, signal) > level:
        raise MeasureError(f"DATA is above {level:g} V at {end:g} s")
    inside = (time >= start) & (time <= end)
    if np.interp(start, time, signal) <= level and not np.any(signal[inside] > level):
        return 0.0
    falls = [t for t in crossings(time, signal, level, False) if start <= t <= end]
    return max(falls) - start


def low_at_end(time, signal, level, span):
    """Check that signal stays below level over the last span of the run."""
    window(time, time[-1] - span, time[-1])
    if np.any(signal[time >= time[-1] - span] >= level):
        raise MeasureError(f"DATA reaches {level:g} V within {span:g} s of the run's end, so a later wake can't be ruled out")


def wake_counts(time, waves, level, start=None, end=None):
    """Rising WAKE edges of each correlator between start and end (the whole run by default)."""
    start = time[0] if start is None else start
    end = time[-1] if end is None else end
    return [sum(1 for t in crossings(time, waves[name], level, True) if start <= t < end) for name in WAKES]


def measure(path, level, idle=None, word=True, word_start=None, quiet_from=None, tail=None, low_end=None):
    """Figures of a chain run.

    word: the run holds a word (v(env)), so wake count and chip timing are measured.
    word_start: wakes before it are counted apart, as wakes_early (the most on any correlator).
    quiet_from: time from it until DATA stays below a tenth of the supply, up to the first carrier.
    tail: (FROM, TO), time from FROM to the last fall of DATA before TO.
    low_end: DATA must stay under the correlator input's low threshold (0.3 of the supply) for this
    long before the run ends.
    """
    waves = read(path)
    needed = ("v(env)", "v(data)", *WAKES) if word else ("v(data)", *WAKES)
    absent = [name for name in needed if name not in waves]
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")
    if not word and (word_start is not None or quiet_from is not None):
        raise MeasureError("word_start and quiet_from need a run with a word")
    time, data = waves["time"], waves["v(data)"]
    figures = {}
    if word:
        if word_start is not None:
            window(time, word_start, time[-1])
            figures["wakes_early"] = max(wake_counts(time, waves, level, end=word_start))
        counts = wake_counts(time, waves, level, start=word_start)
        t_up, t_tail, missed, bursts = chip_timing(time, waves["v(env)"], data, level)
        figures.update({"wakes": farthest_from_one(counts), "wakes_min": min(counts), "wakes_max": max(counts),
                        "t_up_us": t_up * 1e6, "t_tail_us": t_tail * 1e6, "missed_bursts": missed, "bursts": bursts})
        if quiet_from is not None:
            carrier = crossings(time, waves["v(env)"], 0.5, True)[0]
            figures["data_quiet_us"] = settled_low(time, data, level / 5, quiet_from, carrier) * 1e6
    else:
        figures["wakes_max"] = max(wake_counts(time, waves, level))
    if idle is not None:
        figures["data_edges_idle"] = rising_edges(time, data, level, *idle)
    if tail is not None:
        figures["data_tail_us"] = settled_low(time, data, level, *tail) * 1e6
    if low_end is not None:
        low_at_end(time, data, 0.6 * level, low_end)
    return figures


def times(text, count, option):
    values = tuple(float(value) for value in text.split(","))
    if len(values) != count:
        raise MeasureError(f"{option} takes {count} times, not {text}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", nargs="?", help="default: chain.txt in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="logic supply; default: $SIGNOFF_VDDD")
    parser.add_argument("--idle", help="FROM,TO in seconds: also count the rising DATA edges in this window")
    parser.add_argument("--no-word", action="store_true", help="the run has no word: count DATA edges and wakes only")
    parser.add_argument("--word-start", help="seconds: count the wakes before it apart, as wakes_early")
    parser.add_argument("--quiet-from", help="seconds: time from it until DATA stays low, up to the first carrier")
    parser.add_argument("--tail", help="FROM,TO in seconds: time from FROM to the last fall of DATA before TO")
    parser.add_argument("--low-end", help="seconds: fail unless DATA stays low for this long before the run ends")
    arguments = parser.parse_args()
    path = arguments.waveform or Path(os.environ.get("SIGNOFF_DIR", "."), "chain.txt")
    supply = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDDD")
    try:
        if supply is None:
            raise MeasureError("no logic supply given (--vdd or SIGNOFF_VDDD)")
        options = {
            "idle": arguments.idle and times(arguments.idle, 2, "--idle"),
            "word": not arguments.no_word,
            "word_start": arguments.word_start and times(arguments.word_start, 1, "--word-start")[0],
            "quiet_from": arguments.quiet_from and times(arguments.quiet_from, 1, "--quiet-from")[0],
            "tail": arguments.tail and times(arguments.tail, 2, "--tail"),
            "low_end": arguments.low_end and times(arguments.low_end, 1, "--low-end")[0],
        }
        figures = measure(path, float(supply) / 2, **{name: value for name, value in options.items() if value is not None})
    except (MeasureError, ValueError) as error:
        sys.exit(f"chain_measure: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
