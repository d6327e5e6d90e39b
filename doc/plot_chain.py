#!/usr/bin/env python3
"""Plot the field envelope, DATA and the four WAKE outputs of a chain run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target, title="chain_3mv, tt_027C_1v80, extracted amplifier"):
    lines = open(source).read().split("\n")
    names = lines[0].split()
    table = np.loadtxt(lines[1:])
    waves = {name: table[:, index] for index, name in enumerate(names)}
    time = waves["time"] * 1e3
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 4.2), dpi=90)
    axes[0].plot(time, waves["v(env)"], color="gray")
    axes[0].set_ylabel("field")
    axes[1].plot(time, waves["v(data)"], color="tab:blue")
    axes[1].set_ylabel("DATA (V)")
    for index in range(4):
        axes[2].plot(time, waves[f"v(wake{index})"] + 2.2 * index, label=f"phase {index}")
    axes[2].set_ylabel("WAKE")
    axes[2].set_yticks([])
    axes[2].set_xlabel("time (ms)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
