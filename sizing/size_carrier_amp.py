#!/usr/bin/env python3
"""Sizes of the carrier amplifier from the gm/ID tables at the typical corner."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))

from gmid import Table  # noqa: E402
import gen_carrier_amp as amp  # noqa: E402

UT = 0.02585
TABLE_LENGTH = 16
PAIR_LENGTH = 1
DIODE = (10, 0.5)
STAGE2_PAIR_W = 4
AVT_NMOS = 3.36e-3
AVT_PMOS = 5.86e-3
MIM_DENSITY = 2.0e-15
COUPLING = 1e-12
REPLICA_CURRENT = 2.5e-9

# measured by amp_ac, not in the tables: coupling dividers, detector load and the two output poles
LOSSES_DB = 2.0


def gm_id(table, length, width, current):
    return table.lookup(length, "id_w", current / width, "gm_id")


def unit_gm_id(table, width, length, current):
    """A long unit read from the longest swept length at the same current a square."""
    return gm_id(table, TABLE_LENGTH, width * TABLE_LENGTH / length, current)


def unit_sigma(table, width, length, current, avt):
    return unit_gm_id(table, width, length, current) * avt / math.sqrt(width * length)


def stage_gain(nmos, pmos, side, diode, pair_w):
    gm_pair = gm_id(nmos, PAIR_LENGTH, pair_w, side) * side
    gds_pair = gm_pair / nmos.lookup(PAIR_LENGTH, "id_w", side / pair_w, "gm_gds")
    gm_diode = gm_id(pmos, DIODE[1], DIODE[0], diode) * diode
    return gm_pair / (gm_diode + gds_pair)


def gains(nmos, pmos, stages):
    result = {}
    for corner in ("high", "low"):
        total = 0.0
        for number, plan in stages.items():
            side = plan[f"tail_{corner}"] * amp.TAIL_UNIT * 1e-9 / 2
            bleed = plan[f"bleed_{corner}"] * amp.BLEED_UNIT * 1e-9
            total += 20 * math.log10(stage_gain(nmos, pmos, side, side - bleed, plan["pair_w"]))
        result[corner] = total
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--corner", default="tt_027C_1v80")
    arguments = parser.parse_args()
    nmos = Table.load(Path(arguments.tables, f"nfet_01v8_{arguments.corner}.csv"))
    pmos = Table.load(Path(arguments.tables, f"pfet_01v8_{arguments.corner}.csv"))

    print("mirror units, two devices in series")
    n_width, n_length = amp.NMOS_UNIT[0], 2 * amp.NMOS_UNIT[1]
    p_width, p_length = amp.PMOS_UNIT[0], 2 * amp.PMOS_UNIT[1]
    tail_unit, bleed_unit = amp.TAIL_UNIT * 1e-9, amp.BLEED_UNIT * 1e-9
    sigma_n = unit_sigma(nmos, n_width, n_length, tail_unit, AVT_NMOS)
    sigma_p = unit_sigma(pmos, p_width, p_length, bleed_unit, AVT_PMOS)
    print(f"  nfet {n_width:g}/{n_length:g} at {amp.TAIL_UNIT:g} nA: gm/ID {unit_gm_id(nmos, n_width, n_length, tail_unit):.1f}, "
          f"current sigma {100 * sigma_n:.2f} %")
    print(f"  pfet {p_width:g}/{p_length:g} at {amp.BLEED_UNIT:g} nA: gm/ID {unit_gm_id(pmos, p_width, p_length, bleed_unit):.1f}, "
          f"current sigma {100 * sigma_p:.2f} %")

    # the master cancels between tail and turnaround, so b sees the turnaround, the pmos master and its own units
    print("bleed ratio")
    for number, plan in amp.STAGES.items():
        variance = (sigma_n ** 2 * (1 / plan["tail_high"] + 1 / amp.TURNAROUND_UNITS)
                    + sigma_p ** 2 * (1 / (2 * plan["bleed_high"]) + 1 / amp.PMOS_MASTER_UNITS))
        side = plan["tail_high"] * amp.TAIL_UNIT / 2
        bleed = plan["bleed_high"] * amp.BLEED_UNIT
        low_side = plan["tail_low"] * amp.TAIL_UNIT / 2
        low_bleed = plan["bleed_low"] * amp.BLEED_UNIT
        print(f"  stage {number}: side {side:g} nA, bleed {bleed:g} nA, b {bleed / side:.3f}, diode {side - bleed:g} nA; "
              f"low range side {low_side:g} nA, b {low_bleed / low_side:.3f}, diode {low_side - low_bleed:g} nA; "
              f"common b sigma {100 * math.sqrt(variance):.2f} %")

    print("pairs and diodes")
    for number, plan in amp.STAGES.items():
        side = plan["tail_high"] * amp.TAIL_UNIT * 1e-9 / 2
        diode = side - plan["bleed_high"] * amp.BLEED_UNIT * 1e-9
        print(f"  stage {number}: pair W {plan['pair_w']:g} L {PAIR_LENGTH:g}, gm/ID {gm_id(nmos, PAIR_LENGTH, plan['pair_w'], side):.1f}; "
              f"diode W {DIODE[0]:g} L {DIODE[1]:g}, gm/ID {gm_id(pmos, DIODE[1], DIODE[0], diode):.1f}, "
              f"output resistance {1e-6 / (gm_id(pmos, DIODE[1], DIODE[0], diode) * diode):.1f} MOhm")

    # a switched bleed unit's drain sits under the bleed cascode in high range and under its dump cascode in low range;
    # the cascodes are shorter than any swept length, so their slope is read at the shortest
    cascode_length = max(amp.PMOS_CASCODE[1], float(pmos.lengths[0]))
    print(f"range steering, switched bleed drain shift (cascode slope read at L = {cascode_length:g})")
    for number, plan in amp.STAGES.items():
        main = plan["bleed_high"] * amp.BLEED_UNIT * 1e-9
        dump = (plan["bleed_high"] - plan["bleed_low"]) * amp.BLEED_UNIT * 1e-9
        width = amp.PMOS_CASCODE[0] * cascode_length / amp.PMOS_CASCODE[1]
        shift = math.log(main / dump) / gm_id(pmos, cascode_length, width, dump)
        print(f"  stage {number}: cascode {main * 1e9:g} nA, dump cascode {dump * 1e9:g} nA, {1e3 * shift:.1f} mV")

    print("gain")
    table_gains = gains(nmos, pmos, amp.STAGES)
    print(f"  high range {table_gains['high']:.1f} dB from the tables, {table_gains['high'] - LOSSES_DB:.1f} dB after "
          f"{LOSSES_DB:g} dB of coupling and pole losses; low range {table_gains['low'] - LOSSES_DB:.1f} dB; "
          f"step {table_gains['high'] - table_gains['low']:.1f} dB")

    print("interstage coupling")
    side_um = math.sqrt(COUPLING / MIM_DENSITY)
    resistance = amp.RESISTOR_STACK * UT / (REPLICA_CURRENT / amp.RESISTOR_REPLICAS)
    stage1 = amp.STAGES[1]
    diode = (stage1["tail_high"] * amp.TAIL_UNIT / 2 - stage1["bleed_high"] * amp.BLEED_UNIT) * 1e-9
    output = 1 / (gm_id(pmos, DIODE[1], DIODE[0], diode) * diode)
    print(f"  MIM {side_um:.1f} um square for {COUPLING * 1e12:g} pF, drawn {amp.COUPLING_SIDE} um")
    print(f"  resistor {amp.RESISTOR_STACK} x {amp.RESISTOR[0]:g}/{amp.RESISTOR[1]:g} under a replica of {amp.RESISTOR_REPLICAS}, "
          f"about {resistance / 1e6:.0f} MOhm, "
          f"{resistance / output:.0f} times the stage-1 output, corner {1 / (2 * math.pi * resistance * COUPLING):.0f} Hz")

    print("supply current, high range")
    tails = sum(plan["tail_high"] for plan in amp.STAGES.values()) * amp.TAIL_UNIT
    others = (amp.MASTER_UNITS + amp.TURNAROUND_UNITS + 1) * amp.TAIL_UNIT + 4 * amp.BLEED_UNIT
    print(f"  tails {tails:g} nA, master, turnaround and replicas {others:g} nA, total {tails + others:g} nA")

    # switched tail units keep drawing through their dump cascodes, and switched bleed units add theirs
    print("supply current, low range")
    dumped = sum(2 * (plan["bleed_high"] - plan["bleed_low"]) for plan in amp.STAGES.values()) * amp.BLEED_UNIT
    print(f"  bleed units steered to ground {dumped:g} nA, total {tails + others + dumped:g} nA")


if __name__ == "__main__":
    main()
