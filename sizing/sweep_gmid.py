#!/usr/bin/env python3
"""Sweep nfet_01v8 and pfet_01v8 in ngspice and write gm/ID tables as CSV."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS_UM = (0.5, 1, 2, 4, 8, 16)
WIDTH_UM = 5.0
VDS = 0.9
STEP = 0.005
FIELDS = ("id", "gm", "gds", "cgg")

CORNERS = {
    "tt_027C_1v80": ("tt", 27, 1.8),
    "ss_000C_1v62": ("ss", 0, 1.62),
    "ff_070C_1v98": ("ff", 70, 1.98),
}


def deck(device, section, temp, vdd):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    model = f"sky130_fd_pr__{device}"
    sign = 1 if device.startswith("n") else -1
    lines = [f"* gm/ID sweep of {device}", f".lib {library} {section}", f".temp {temp}",
             f"vd d 0 {sign * VDS}", "vg g 0 0"]
    probes = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 0 {model} L={length} W={WIDTH_UM} nf=1 "
                     f"ad={WIDTH_UM * 0.29:.4g} as={WIDTH_UM * 0.29:.4g} pd={2 * (WIDTH_UM + 0.29):.4g} ps={2 * (WIDTH_UM + 0.29):.4g}")
        probes += [f"@m.xm{index}.m{model}[{field}]" for field in FIELDS]
    stop = sign * vdd
    lines += [f".dc vg 0 {stop} {sign * STEP}", ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes), "run", "wrdata sweep.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner, out):
    section, temp, vdd = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sweep.sp").write_text(deck(device, section, temp, vdd))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        data = Path(folder, "sweep.txt")
        if done.returncode != 0 or not data.exists():
            sys.exit(f"ngspice failed for {device} at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = [line.split() for line in data.read_text().split("\n")[1:] if line.strip()]
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("l_um", "w_um", "vds", "vgs", "id", "gm", "gds", "cgg"))
        for row in rows:
            vgs = abs(float(row[0]))
            values = [abs(float(value)) for value in row[1:]]
            for index, length in enumerate(LENGTHS_UM):
                writer.writerow((length, WIDTH_UM, VDS, f"{vgs:.4f}",
                                 *(f"{value:.6e}" for value in values[index * len(FIELDS):(index + 1) * len(FIELDS)])))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    arguments = parser.parse_args()
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for corner in arguments.corner or sorted(CORNERS):
        for device in ("nfet_01v8", "pfet_01v8"):
            sweep(device, corner, Path(arguments.out, f"{device}_{corner}.csv"))


if __name__ == "__main__":
    main()
