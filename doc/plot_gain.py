#!/usr/bin/env python3
"""Carrier gain against frequency in both ranges, from amp_sweep runs at several corners."""

import argparse
import sys
from pathlib import Path

import numpy as np

PORTS = ("v(inp)", "v(inn)", "v(outp)", "v(outn)")
RANGES = ("high", "low")
CARRIER = 125e3


class SweepError(ValueError):
    pass


def read(path):
    """Frequency and complex gain V(OUTP, OUTN) / V(INP, INN) from a wrdata file of the four ports."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such sweep file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    expected = ["frequency"] + [port for port in PORTS for _ in range(2)]
    if names != expected:
        raise SweepError(f"{path}: the columns are not frequency and the real and imaginary parts of {', '.join(PORTS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise SweepError(f"{path}: fewer than two points")
    table = np.array(rows)
    frequency = table[:, 0]
    if not np.all(np.isfinite(table)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SweepError(f"{path}: a value is not finite, or the frequency does not rise")
    port = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(PORTS)}
    source = port["v(inp)"] - port["v(inn)"]
    if np.any(source == 0):
        raise SweepError(f"{path}: no input at some frequency")
    return frequency, (port["v(outp)"] - port["v(outn)"]) / source


def decibels(gain):
    return 20 * np.log10(np.abs(gain))


def gain_at(frequency, gain_db, point):
    """Gain in dB at point, interpolated on a logarithmic frequency axis."""
    if not frequency[0] <= point <= frequency[-1]:
        raise SweepError(f"{point:g} Hz lies outside the sweep")
    return float(np.interp(np.log(point), np.log(frequency), gain_db))


def upper_corner(frequency, gain_db):
    """First frequency above the peak where the gain lies 3 dB under the peak."""
    top = int(np.argmax(gain_db))
    level = gain_db[top] - 3
    below = np.nonzero(gain_db[top:] < level)[0]
    if not below.size:
        raise SweepError("the gain does not fall 3 dB under its peak within the sweep")
    index = top + below[0]
    fraction = (gain_db[index - 1] - level) / (gain_db[index - 1] - gain_db[index])
    return float(np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1])))


def figures(frequency, gain_db):
    top = int(np.argmax(gain_db))
    return {
        "gain_125k_db": gain_at(frequency, gain_db, CARRIER),
        "peak_db": float(gain_db[top]),
        "peak_khz": float(frequency[top]) / 1e3,
        "upper_3db_khz": upper_corner(frequency, gain_db) / 1e3,
    }


def plot(curves, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4), dpi=90)
    colours = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")
    corners = list(dict.fromkeys(corner for corner, _ in curves))
    for (corner, band), (frequency, gain_db) in curves.items():
        axes.semilogx(frequency, gain_db, color=colours[corners.index(corner) % len(colours)],
                      linestyle="-" if band == "high" else "--", label=f"{corner}, {band} range")
    axes.axvline(CARRIER, color="gray", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("V(OUTP, OUTN) / V(INP, INN) (dB)")
    axes.set_title("amp_sweep, extracted carrier amplifier, detector load", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the amp_sweep runs, one folder a corner")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    arguments = parser.parse_args()
    curves = {}
    try:
        for corner in arguments.corners.split(","):
            for band in RANGES:
                frequency, gain = read(Path(arguments.runs, corner, f"gain_{band}.txt"))
                curves[corner, band] = frequency, decibels(gain)
                for name, value in figures(*curves[corner, band]).items():
                    print(f"{corner} {band} {name} = {value:.4g}")
    except SweepError as error:
        sys.exit(f"plot_gain: {error}")
    plot(curves, arguments.target)


if __name__ == "__main__":
    main()
