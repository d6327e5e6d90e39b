#!/usr/bin/env python3
"""Sizes of the slicer from the gm/ID tables, printed as used in cells/slicer.spice."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid"
CORNERS = ("tt_027C_1v80", "ss_000C_1v62", "ff_070C_1v98")
BOLTZMANN_OVER_CHARGE = 8.617e-5

# matching of the kit's combined models, mV um
AVT_NFET = 3.36
AVT_PFET = 5.86

# kit figures for res_high_po and cap_mim_m3_1
POLY_SHEET = 325.0
POLY_HEAD = 345.8
MIM_DENSITY = 2e-15
MIM_GROW = 0.15

# currents, A
UNIT = 5e-9
DELTA = 10e-9
TAIL = 2 * UNIT
PAIR_SIDE = TAIL + DELTA / 2
CHARGE = 2 * UNIT
RELEASE_COPIES = 25
RELEASE = UNIT / RELEASE_COPIES
PEAK_TAIL = UNIT
CUT_TAIL = 4 * UNIT

# geometry, um
PAIR = dict(w=6, l=6, copies=4)
LOAD = dict(w=4, l=8, copies=3)
DELTA_WIDTH = 0.35
HOLD_SIDE = 45
SMALL_PAIR = dict(w=4, l=4)
SMALL_LOAD = dict(w=2, l=8)
CUT_ENV_UNITS, CUT_PEAK_UNITS = 3, 4
DISCHARGE = dict(w=1, l=8)
RESISTOR = dict(w=0.42, l=16)
REPLICA_COPIES = 104
REPLICA_CURRENT = UNIT
LADDER_UPPER, LADDER_LOWER = 3, 1
AVERAGE_SIDE = 50

# ENV and REF sit one detector diode VGS above VSS (W = 20 um, L = 1 um, 5 nA) in high range
LEVEL_DIODE = dict(w=20, l=1, current=5e-9)

# levels, V
REF_RANGE = (0.15, 0.45)


def tables(corner):
    return (Table.load(TABLES / f"nfet_01v8_{corner}.csv"), Table.load(TABLES / f"pfet_01v8_{corner}.csv"))


def thermal_voltage(corner):
    return BOLTZMANN_OVER_CHARGE * (273.15 + float(corner.split("_")[1].rstrip("C")))


def pair_offset(nfet, pfet, pair, load, side, pair_copies=1, load_copies=1):
    """Input-referred offset sigma of a pair and its mirror load, mV, with the gm/ID of each."""
    pair_area = pair["w"] * pair["l"] * pair_copies
    load_area = load["w"] * load["l"] * load_copies
    gm_id_pair = pfet.lookup(pair["l"], "id_w", side / (pair["w"] * pair_copies), "gm_id")
    gm_id_load = nfet.lookup(load["l"], "id_w", side / (load["w"] * load_copies), "gm_id")
    return AVT_PFET * math.sqrt(2 / pair_area), AVT_NFET * math.sqrt(2 / load_area) * gm_id_load / gm_id_pair, gm_id_pair


def delta_resistor(resistance):
    """Length of res_high_po at the chosen width for a resistance in Ohm."""
    effective = DELTA_WIDTH - 0.001 - 0.0672 * max(0.69 - DELTA_WIDTH, 0)
    head = POLY_HEAD / (effective + 0.1558)
    return (resistance - head) * effective / POLY_SHEET - 0.247


def cut_step(pfet, corner):
    """ENV - PEAK at which the tail cut trips, mV, from the unit ratio and the slope factor at the balance."""
    side = CUT_TAIL / 2
    gm_id = pfet.lookup(SMALL_PAIR["l"], "id_w", side / (SMALL_PAIR["w"] * CUT_PEAK_UNITS), "gm_id")
    slope = 1 / (gm_id * thermal_voltage(corner))
    return slope * thermal_voltage(corner) * math.log(CUT_PEAK_UNITS / CUT_ENV_UNITS) * 1e3, slope


def main():
    print("corner         pair_mv load_mv total_mv gm/id_p vsg_pair s_max  tail_room | cut_mv n_cut peak_sigma cut_sigma")
    for corner in CORNERS:
        nfet, pfet = tables(corner)
        vdd = float(corner.split("_")[2].replace("v", "."))
        pair, load, gm_id_pair = pair_offset(nfet, pfet, PAIR, LOAD, PAIR_SIDE, PAIR["copies"], LOAD["copies"])
        vsg = pfet.lookup(PAIR["l"], "id_w", PAIR_SIDE / (PAIR["w"] * PAIR["copies"]), "vgs")
        source_high = REF_RANGE[1] + vsg
        step, slope = cut_step(pfet, corner)
        peak_pair, peak_load, _ = pair_offset(nfet, pfet, SMALL_PAIR, SMALL_LOAD, PEAK_TAIL / 2)
        cut_pair = AVT_PFET / math.sqrt(SMALL_PAIR["w"] * SMALL_PAIR["l"]) * math.sqrt(1 / CUT_ENV_UNITS + 1 / CUT_PEAK_UNITS)
        _, cut_load, _ = pair_offset(nfet, pfet, SMALL_PAIR, SMALL_LOAD, CUT_TAIL / 2)
        print(f"{corner}  {pair:7.2f} {load:7.2f} {math.hypot(pair, load):8.2f} {gm_id_pair:7.1f}"
              f" {vsg:8.3f} {source_high:5.2f} {vdd - source_high:9.2f} | {step:6.1f} {slope:5.2f}"
              f" {math.hypot(peak_pair, peak_load):10.2f} {math.hypot(cut_pair, cut_load):9.2f}")

    resistance = 2 * 4e-3 / DELTA
    print(f"\ndelta resistor: {resistance / 1e3:.0f} kOhm, w = {DELTA_WIDTH} um, l = {delta_resistor(resistance):.0f} um,"
          f" delta {DELTA * resistance / 2e-3:.1f} mV in both ranges")

    unit = REPLICA_COPIES * thermal_voltage("tt_027C_1v80") / REPLICA_CURRENT
    parallel = unit * LADDER_UPPER * LADDER_LOWER / (LADDER_UPPER + LADDER_LOWER)
    capacitance = MIM_DENSITY * (AVERAGE_SIDE + MIM_GROW) ** 2
    k = LADDER_LOWER / (LADDER_UPPER + LADDER_LOWER)
    print(f"averaging: unit {unit / 1e6:.0f} MOhm ({REPLICA_COPIES} replicas at {REPLICA_CURRENT * 1e9:.0f} nA),"
          f" k = {k:.2f}, {parallel / 1e6:.0f} MOhm on {capacitance * 1e12:.2f} pF, time constant {parallel * capacitance * 1e3:.2f} ms")

    hold = MIM_DENSITY * (HOLD_SIDE + MIM_GROW) ** 2
    print(f"peak hold: {hold * 1e12:.2f} pF, charge {CHARGE * 1e9:.0f} nA ({CHARGE / hold * 1e-3:.2f} mV/us),"
          f" release {RELEASE * 1e9:.1f} nA ({RELEASE / hold * 1e-3:.3f} mV/us, {RELEASE / hold * 250e-6 * 1e3:.1f} mV a chip)")
    for corner in CORNERS:
        nfet, _ = tables(corner)
        level = nfet.lookup(LEVEL_DIODE["l"], "id_w", LEVEL_DIODE["current"] / LEVEL_DIODE["w"], "vgs")
        idle = nfet.value(DISCHARGE["l"], "id_w", level) * DISCHARGE["w"]
        efold = 1e3 / nfet.value(DISCHARGE["l"], "gm_id", level)
        print(f"discharge diode, {corner}: ENV level {level:.3f} V, {idle * 1e9:.3f} nA there ({idle / hold * 1e-3:.3f} mV/us),"
              f" e-fold every {efold:.0f} mV above it")

    masters = 4 * UNIT + DELTA
    branches = DELTA + 2 * TAIL + UNIT + UNIT + 2 * UNIT + REPLICA_CURRENT
    peak = PEAK_TAIL + UNIT + RELEASE + CUT_TAIL
    supply = masters + branches + peak
    print(f"supply: {supply * 1e9:.0f} nA ({peak * 1e9:.1f} nA of it in the peak hold and the tail cut)")


if __name__ == "__main__":
    main()
