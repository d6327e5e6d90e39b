#!/usr/bin/env python3
"""Sizes of the slicer from the gm/ID tables, printed as used in cells/slicer.spice."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid"
CORNERS = ("tt_027C_1v80", "ss_000C_1v62", "ff_070C_1v98")
THERMAL_VOLTAGE = 0.02585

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
DELTA_HIGH = 10e-9
TAIL = 2 * UNIT
PAIR_SIDE = TAIL + DELTA_HIGH / 2

# geometry, um
PAIR = dict(w=6, l=6, copies=4)
LOAD = dict(w=4, l=8, copies=3)
DELTA_WIDTH = 0.35
RESISTOR = dict(w=0.42, l=16)
REPLICA_COPIES = 104
REPLICA_CURRENT = UNIT
LADDER_UPPER, LADDER_LOWER = 3, 1
AVERAGE_SIDE = 50

# levels, V
REF_RANGE = (0.15, 0.45)


def tables(corner):
    return (Table.load(TABLES / f"nfet_01v8_{corner}.csv"), Table.load(TABLES / f"pfet_01v8_{corner}.csv"))


def pair_offset(nfet, pfet):
    """Input-referred offset sigma of the first stage, mV, from the pair and its mirror load."""
    pair_area = PAIR["w"] * PAIR["l"] * PAIR["copies"]
    load_area = LOAD["w"] * LOAD["l"] * LOAD["copies"]
    pair_density = PAIR_SIDE / (PAIR["w"] * PAIR["copies"])
    load_density = PAIR_SIDE / (LOAD["w"] * LOAD["copies"])
    gm_id_pair = pfet.lookup(PAIR["l"], "id_w", pair_density, "gm_id")
    gm_id_load = nfet.lookup(LOAD["l"], "id_w", load_density, "gm_id")
    pair = AVT_PFET * math.sqrt(2 / pair_area)
    load = AVT_NFET * math.sqrt(2 / load_area) * gm_id_load / gm_id_pair
    return pair, load, gm_id_pair, gm_id_load


def delta_resistor(resistance):
    """Length of res_high_po at the chosen width for a resistance in Ohm."""
    effective = DELTA_WIDTH - 0.001 - 0.0672 * max(0.69 - DELTA_WIDTH, 0)
    head = POLY_HEAD / (effective + 0.1558)
    return (resistance - head) * effective / POLY_SHEET - 0.247


def main():
    print("corner         pair_mv load_mv total_mv gm/id_p gm/id_n vsg_pair vgs_load s_max  tail_room pair_vsd_min")
    for corner in CORNERS:
        nfet, pfet = tables(corner)
        vdd = float(corner.split("_")[2].replace("v", "."))
        pair, load, gm_id_pair, gm_id_load = pair_offset(nfet, pfet)
        vsg = pfet.lookup(PAIR["l"], "id_w", PAIR_SIDE / (PAIR["w"] * PAIR["copies"]), "vgs")
        vgs_load = nfet.lookup(LOAD["l"], "id_w", PAIR_SIDE / (LOAD["w"] * LOAD["copies"]), "vgs")
        source_high = REF_RANGE[1] + vsg
        pair_room = REF_RANGE[0] + vsg - vgs_load
        print(f"{corner}  {pair:7.2f} {load:7.2f} {math.hypot(pair, load):8.2f} {gm_id_pair:7.1f} {gm_id_load:7.1f}"
              f" {vsg:8.3f} {vgs_load:8.3f} {source_high:5.2f} {vdd - source_high:9.2f} {pair_room:12.2f}")

    resistance = 2 * 4e-3 / DELTA_HIGH
    print(f"\ndelta resistor: {resistance / 1e3:.0f} kOhm, w = {DELTA_WIDTH} um, l = {delta_resistor(resistance):.0f} um,"
          f" delta {DELTA_HIGH * resistance / 2e-3:.1f} mV high range, {10 * DELTA_HIGH * resistance / 2e-3:.0f} mV low range")

    unit = REPLICA_COPIES * THERMAL_VOLTAGE / REPLICA_CURRENT
    parallel = unit * LADDER_UPPER * LADDER_LOWER / (LADDER_UPPER + LADDER_LOWER)
    capacitance = MIM_DENSITY * (AVERAGE_SIDE + MIM_GROW) ** 2
    k = LADDER_LOWER / (LADDER_UPPER + LADDER_LOWER)
    print(f"averaging: unit {unit / 1e6:.0f} MOhm ({REPLICA_COPIES} replicas at {REPLICA_CURRENT * 1e9:.0f} nA),"
          f" k = {k:.2f}, {parallel / 1e6:.0f} MOhm on {capacitance * 1e12:.2f} pF, time constant {parallel * capacitance * 1e3:.2f} ms")

    nfet, pfet = tables("tt_027C_1v80")
    replica_density = REPLICA_CURRENT / (REPLICA_COPIES * RESISTOR["w"])
    print(f"replica: {replica_density * 1e9:.3f} nA/um, gm/ID {nfet.lookup(RESISTOR['l'], 'id_w', replica_density, 'gm_id'):.1f},"
          f" VGS {nfet.lookup(RESISTOR['l'], 'id_w', replica_density, 'vgs'):.3f} V at tt")

    masters = 4 * UNIT + DELTA_HIGH
    branches = DELTA_HIGH + 2 * TAIL + UNIT + UNIT + 2 * UNIT + REPLICA_CURRENT
    supply = masters + branches
    print(f"supply, high range: {supply * 1e9:.0f} nA")


if __name__ == "__main__":
    main()
