#!/usr/bin/env python3
"""Sizes of the bias block from the gm/ID tables, printed as used in cells/bias.spice."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid"
CORNERS = ("tt_027C_1v80", "ss_000C_1v62", "ff_070C_1v98")
THERMAL_VOLTAGE = {"tt_027C_1v80": 0.02585, "ss_000C_1v62": 0.02354, "ff_070C_1v98": 0.02956}

UNIT = 5e-9
REFERENCE = 20e-9

# self-cascode units: a long bottom device in triode under a short top device
NFET_TOP = (2.0, 2.0)
NFET_BOTTOM = (0.5, 8.0)
PFET_TOP = (4.0, 2.0)
PFET_BOTTOM = (1.0, 8.0)

# common-mode generator: a stage-1 pair replica over a tail-unit replica
PAIR = (10.0, 1.0)
PAIR_CURRENT = 40e-9
TAIL_UNIT = (0.5, 40.0)
TAIL_UNIT_CURRENT = 5e-9
VCM_CURRENT = 10e-9

# outputs in units of 5 nA: (pin, high range, low range)
OUTPUTS = (("IAMP", 4, 4), ("IDET", 1, 10), ("IRES", 1, 1), ("ISLC", 4, 4), ("IDLT", 2, 2), ("VCM", 2, 2))

# outputs whose range units are steered to ground when off, so they draw in both ranges
STEERED = ("IDET",)


def vgs_at(table, size, current):
    width, length = size
    return table.lookup(length, "id_w", current / width, "vgs")


def unit(table, top, bottom, current, thermal):
    """Gate voltage, top-device gm/ID and the bottom device's drain voltage of one unit."""
    vgs = vgs_at(table, top, current)
    gm_id = table.value(top[1], "gm_id", vgs)
    ratio = (top[0] / top[1]) / (bottom[0] / bottom[1])
    return vgs, gm_id, thermal * math.log(1 + ratio)


def main():
    for corner in CORNERS:
        nfet = Table.load(TABLES / f"nfet_01v8_{corner}.csv")
        pfet = Table.load(TABLES / f"pfet_01v8_{corner}.csv")
        thermal = THERMAL_VOLTAGE[corner]

        # one 5 nA unit of each type
        n_vgs, n_gm_id, n_drain = unit(nfet, NFET_TOP, NFET_BOTTOM, UNIT, thermal)
        p_vgs, p_gm_id, p_drain = unit(pfet, PFET_TOP, PFET_BOTTOM, UNIT, thermal)
        print(f"{corner}:")
        print(f"  nfet_unit_vgs = {n_vgs:.3f} V, gm_id = {n_gm_id:.1f} /V, bottom_drain = {1e3 * n_drain:.0f} mV")
        print(f"  pfet_unit_vgs = {p_vgs:.3f} V, gm_id = {p_gm_id:.1f} /V, bottom_drain = {1e3 * p_drain:.0f} mV")

        # an output complies down to the bottom drain plus a few UT across the top device
        print(f"  nfet_output_floor = {1e3 * (n_drain + 4 * thermal):.0f} mV")
        print(f"  pfet_output_ceiling = {1e3 * (p_drain + 4 * thermal):.0f} mV below VDDA")

        # VCM at the pair's and the tail unit's current densities, the table holding no body
        # effect; the tables end at L = 16 um, so the tail unit is read there at its own W/L
        pair_density = PAIR_CURRENT / PAIR[0]
        pair_vgs = vgs_at(nfet, (VCM_CURRENT / pair_density, PAIR[1]), VCM_CURRENT)
        tail_width = TAIL_UNIT[0] * VCM_CURRENT / TAIL_UNIT_CURRENT
        tail_vgs = vgs_at(nfet, (tail_width * 16 / TAIL_UNIT[1], 16), VCM_CURRENT)
        print(f"  vcm_pair_width = {VCM_CURRENT / pair_density:.2f} um, tail_replica_width = {tail_width:.2f} um")
        print(f"  vcm_without_body_effect = {pair_vgs + tail_vgs:.3f} V, tail_level = {tail_vgs:.3f} V")

    # IRES as one long device of the unit's weak-inversion W/L, since the self-cascode's triode
    # drop does not fit under the detector's gate stack at ss, 0 C, 1.62 V
    ratio = (PFET_TOP[0] / PFET_TOP[1]) / (PFET_BOTTOM[0] / PFET_BOTTOM[1])
    print(f"ires_length = {PFET_BOTTOM[1] * (1 + 1 / ratio):.2f} um at W = {PFET_BOTTOM[0]:g} um")

    print(f"nfet_master_units = {round(REFERENCE / UNIT)}")
    for pin, high, low in OUTPUTS:
        print(f"{pin.lower()}_na = {high * UNIT * 1e9:.0f} high, {low * UNIT * 1e9:.0f} low ({high} and {low} units)")

    # supply current: IREF, the pmos master feed and every output
    drawn = sum(max(high, low) if pin in STEERED else high for pin, high, low in OUTPUTS)
    high = REFERENCE + 2 * UNIT + drawn * UNIT
    print(f"bias_current_na = {high * 1e9:.0f} in high range")


if __name__ == "__main__":
    main()
