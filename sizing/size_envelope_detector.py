#!/usr/bin/env python3
"""Sizes of the envelope detector from the gm/ID tables."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt_027C_1v80", "ss_000C_1v62", "ff_070C_1v98")
UT = 0.02585
VT_MATCHING = 3.36e-3  # nfet, V um
MIM_DENSITY = 2.0e-15  # F/um2

IDET_HIGH, IDET_LOW = 5e-9, 50e-9
IRES = 5e-9
SMOOTHING = 20e-6
COUPLING = 0.5e-12
STAGE_OUTPUT = 2.5e6  # stage-2 output, from the gain that amp_ac loses to the detector
RESISTOR_MIN = 10 * STAGE_OUTPUT
RECOVERY_MAX = 40e-6

FOLLOWER = (3.5, 4.0)
SINK = (8.0, 8.0)
RESISTOR_UNIT = (2.0, 1.0)
REPLICA_UNITS = 8
SERIES_UNITS = 1
LEVEL_UNIT = (5.0, 1.0)
LEVEL_TARGET = 0.30
DISCHARGE = (5.0, 4.0)


def table(corner):
    return Table.load(ROOT / "build" / "gmid" / f"nfet_01v8_{corner}.csv")


def operating(nfet, size, current):
    width, length = size
    vgs = nfet.lookup(length, "id_w", current / width, "vgs")
    return vgs, nfet.value(length, "gm_id", vgs), nfet.value(length, "cgg_w", vgs) * width


def show(name, value, unit=""):
    print(f"{name} = {value:.4g}{' ' + unit if unit else ''}")


def main():
    nfet = table("tt_027C_1v80")

    # hold capacitors
    # two followers share the sink, so the source conductance is IDET/UT
    hold = SMOOTHING * IDET_HIGH / UT
    hold_side = math.ceil(math.sqrt(4e-12 / MIM_DENSITY) * 10) / 10
    show("hold_needed_pf", hold * 1e12)
    show("hold_side_um", hold_side)
    show("smoothing_high_us", 4e-12 * UT / IDET_HIGH * 1e6)
    show("slew_low_mv_per_us", IDET_LOW / 4e-12 * 1e-3)

    # followers, 2.5 nA each at idle
    vgs, gm_id, cgg = operating(nfet, FOLLOWER, IDET_HIGH / 2)
    follower_sigma = VT_MATCHING / math.sqrt(FOLLOWER[0] * FOLLOWER[1])
    show("follower_area_um2", FOLLOWER[0] * FOLLOWER[1])
    show("follower_vgs_v", vgs)
    show("follower_gm_id", gm_id)
    show("follower_gate_ff", cgg * 1e15)

    # sinks, one to one from IDET
    sink_sigma = 0.0
    for label, current in (("high", IDET_HIGH), ("low", IDET_LOW)):
        vgs, gm_id, _ = operating(nfet, SINK, current)
        show(f"sink_vgs_{label}_v", vgs)
        show(f"sink_gm_id_{label}", gm_id)
        if label == "high":
            sink_sigma = UT * gm_id * VT_MATCHING / math.sqrt(SINK[0] * SINK[1])
    # ENV - REF takes the mean of two followers less the mean of two, and UT dI/I of each sink
    show("offset_followers_mv", follower_sigma * 1e3)
    show("offset_sinks_mv", sink_sigma * math.sqrt(2) * 1e3)
    show("offset_sigma_mv", math.hypot(follower_sigma, sink_sigma * math.sqrt(2)) * 1e3)

    # coupling
    # a weak-inversion device at VDS = 0 conducts its saturated current over UT
    resistor = SERIES_UNITS * REPLICA_UNITS * UT / IRES
    coupling_side = math.ceil(math.sqrt(COUPLING / MIM_DENSITY) * 10) / 10
    gate = cgg + 6e-15
    recovery = resistor * (COUPLING + gate)
    show("coupling_side_um", coupling_side)
    show("resistor_mohm", resistor * 1e-6)
    show("recovery_us", recovery * 1e6)
    show("load_loss_db", 20 * math.log10(resistor / (resistor + STAGE_OUTPUT)))
    assert RESISTOR_MIN <= resistor and recovery <= RECOVERY_MAX
    show("corner_hz", 1 / (2 * math.pi * resistor * (COUPLING + gate)))
    show("divider_db", 20 * math.log10(COUPLING / (COUPLING + gate)))
    show("stage_load_ff", COUPLING * gate / (COUPLING + gate) * 1e15)
    vgs, gm_id, _ = operating(nfet, RESISTOR_UNIT, IRES / REPLICA_UNITS)
    show("replica_unit_na", IRES / REPLICA_UNITS * 1e9)
    show("replica_gm_id", gm_id)

    # level diode under the bias stack, whole units in parallel
    width, length = LEVEL_UNIT
    units = round(IRES / nfet.value(length, "id_w", LEVEL_TARGET) / width)
    show("level_units", units)
    for corner in CORNERS:
        vgs, _, _ = operating(table(corner), (units * width, length), IRES)
        show(f"level_vgs_{corner}_v", vgs)

    # discharge diodes on ENV and REF, at the level diode voltage
    # They idle at a sixth of IRES, which costs the 3 mV step little, and their current rises
    # e-fold every n UT of ENV - REF. A saturated carrier then leaves a lower plateau that drains fast.
    width, length = DISCHARGE
    for corner in CORNERS:
        corner_table = table(corner)
        level, _, _ = operating(corner_table, (units * LEVEL_UNIT[0], LEVEL_UNIT[1]), IRES)
        show(f"discharge_idle_{corner}_na", corner_table.value(length, "id_w", level) * width * 1e9)
        show(f"discharge_100mv_{corner}_na", corner_table.value(length, "id_w", level + 0.1) * width * 1e9)


if __name__ == "__main__":
    main()
