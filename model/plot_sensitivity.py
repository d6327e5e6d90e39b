#!/usr/bin/env python3
"""Plot of missed wakes against amplitude from the table that model_wake.py writes."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("peak_mv", "words", "wakes", "missed", "false_wakes", "missed_pct")


def read(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not rows or any(name not in rows[0] for name in COLUMNS):
        raise ValueError(f"{path}: no rows, or not the columns {', '.join(COLUMNS)}")
    return [{name: float(row[name]) for name in COLUMNS} for row in rows]


def plot(rows, path, title):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    peaks = [row["peak_mv"] for row in rows]
    axes.plot(peaks, [row["missed_pct"] for row in rows], "o-")
    for row in rows:
        axes.annotate(f"{row['missed']:.0f}/{row['words']:.0f}", (row["peak_mv"], row["missed_pct"]),
                      textcoords="offset points", xytext=(4, 6), fontsize=8)
    axes.set_xlabel("peak at INP - INN (mV)")
    axes.set_ylabel("missed wakes (%)")
    axes.set_title(title, fontsize=9)
    axes.set_ylim(-5, 105)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--title", default="model_sensitivity, tt_027C_1v80, model\nfitted to the extracted amplifier and the schematic blocks")
    arguments = parser.parse_args()
    try:
        plot(read(arguments.table), arguments.png, arguments.title)
    except (ValueError, KeyError) as error:
        sys.exit(f"plot_sensitivity: {error}")


if __name__ == "__main__":
    main()
