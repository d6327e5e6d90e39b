#!/usr/bin/env python3
"""Device list of the carrier amplifier, written out as cells/carrier_amp.spice and cells/amp_stage.spice.

layout/carrier_amp.py draws from the same list, so the netlist and the layout carry the same devices and nets.
"""

from dataclasses import dataclass, replace
from pathlib import Path

# unit currents, nA
TAIL_UNIT = 5.0
BLEED_UNIT = 2.5

# unit counts: tail units per stage and bleed units per side, by range
STAGES = {
    1: {"tail_high": 16, "tail_low": 5, "bleed_high": 14, "bleed_low": 3, "pair_w": 10},
    2: {"tail_high": 14, "tail_low": 4, "bleed_high": 11, "bleed_low": 1, "pair_w": 4},
}
MASTER_UNITS = 4
TURNAROUND_UNITS = 4
PMOS_MASTER_UNITS = 8

# geometry, um
NMOS_UNIT = (0.5, 20)
PMOS_UNIT = (1, 16)

# Every cascode shares its gate with the units, so a unit drain sits one unit VGS less one cascode VGS
# from its rail, and only a cascode of lower VGS gives the units room. The nfet cascodes are made wide.
# The pfet cascodes drain onto the stage outputs, where width costs gain, so they are made short
# instead: at L = 0.25 the kit's pfet needs 0.12 to 0.16 V less VSG than at 0.5.
NMOS_CASCODE = (16, 0.5)
PMOS_CASCODE = (4, 0.25)
PMOS_MASTER_CASCODE = (2.4, 0.25)

# clamp gate: narrow short pfets need the least VSG in the kit, which keeps CLAMP high enough
# for its sink unit at ss, 0 C, 1.62 V
CLAMP = (0.42, 0.5)
CLAMP_REPLICAS = 24
LOAD_REPLICAS = 6

SWITCH = (2, 0.5)
TAIL_HEADROOM_W = 8
RESISTOR = (3.36, 1)
RESISTOR_STACK = 3
RESISTOR_REPLICAS = 11
COUPLING_SIDE = 22
DIFFUSION = 0.29

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
STAGE_PORTS = ("VDDA", "VSS", "INP", "INN", "TAIL", "CLAMP", "OUTP", "OUTN")


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: object
    l: float
    m: int = 1
    note: str = ""


@dataclass(frozen=True)
class Mim:
    name: str
    top: str
    bottom: str
    side: float
    note: str = ""


@dataclass(frozen=True)
class Stage:
    name: str
    nets: tuple
    pair_w: float


def stacked(name, drain, gate, rail, model, size, note):
    """One unit: two equal devices in series under one gate, since the kit's models end at L = 20 um."""
    middle = f"U{name}"
    return [Mos(f"{name}A", drain, gate, middle, rail, model, *size, note=note),
            Mos(f"{name}B", middle, gate, rail, rail, model, *size)]


def nunit(name, drain, note=""):
    return stacked(name, drain, "IAMP", "VSS", NMOS, NMOS_UNIT, note)


def punit(name, drain, note=""):
    return stacked(name, drain, "VBP", "VDDA", PMOS, PMOS_UNIT, note)


def units(kind, prefix, drain, count, note):
    return [device for index in range(1, count + 1)
            for device in kind(f"{prefix}_{index:02d}", drain, note if index == 1 else "")]


def stage_sections():
    pair = "pair_w"
    return [
        (["input pair"],
         [Mos("1", "OUTN", "INP", "TAIL", "VSS", NMOS, pair, 1, note="deep weak inversion for gm/ID"),
          Mos("2", "OUTP", "INN", "TAIL", "VSS", NMOS, pair, 1)]),
        (["diode loads"],
         [Mos("3", "OUTP", "OUTP", "VDDA", "VDDA", PMOS, 10, 0.5, note="short and wide, deep weak inversion at 5 nA"),
          Mos("4", "OUTN", "OUTN", "VDDA", "VDDA", PMOS, 10, 0.5)]),
        (["swing clamps",
          "at the common mode each carries under 1 % of the diode current, and it takes the whole bleed",
          "current about 0.3 V above it, where an unclamped output would rise to VDDA"],
         [Mos("5", "VSS", "CLAMP", "OUTP", "VDDA", PMOS, *CLAMP, note="narrow and short, for the least VSG"),
          Mos("6", "VSS", "CLAMP", "OUTN", "VDDA", PMOS, *CLAMP)]),
    ]


def sections():
    result = [(["range inverter"],
               [Mos("I1", "RANGE_B", "RANGE", "VSS", "VSS", NMOS, 0.42, 1, note="logic only"),
                Mos("I2", "RANGE_B", "RANGE", "VDDA", "VDDA", PMOS, 0.84, 1, note="twice the nfet width")])]

    result.append((["nmos master from IAMP",
                    "the cascodes share the unit gate line; one cascode device a unit keeps every unit at the same",
                    "drain voltage, 0.19 to 0.23 V over the corners, so the unit ratios hold"],
                   [Mos("C0", "IAMP", "IAMP", "NM", "VSS", NMOS, *NMOS_CASCODE, m=MASTER_UNITS,
                        note="W/L = 32, deep weak inversion, so the unit drains sit 0.19 V up at ss, 0 C")]
                   + units(nunit, "M0", "NM", MASTER_UNITS, f"{TAIL_UNIT:g} nA units, moderate inversion, long for matching")))

    result.append((["turnaround into the pmos master"],
                   [Mos("C1", "VBP", "IAMP", "NT", "VSS", NMOS, *NMOS_CASCODE, m=TURNAROUND_UNITS, note="one cascode a unit")]
                   + units(nunit, "T0", "NT", TURNAROUND_UNITS, "master units")
                   + [Mos("D0", "VBP", "VBP", "PM", "VDDA", PMOS, *PMOS_MASTER_CASCODE, note="density near that of the bleed cascodes, same L")]
                   + units(punit, "P0", "PM", PMOS_MASTER_UNITS, f"{BLEED_UNIT:g} nA units")))

    for stage, plan in STAGES.items():
        tail = f"T{stage}"
        switched = plan["tail_high"] - plan["tail_low"]
        out_p, out_n = ("O1P", "O1N") if stage == 1 else ("OUTP", "OUTN")
        if stage == 1:
            result.append(([f"stage {stage} tail, {plan['tail_low']} units always on, {switched} more in high range",
                            "in low range the switched units are steered into a dump cascode rather than opened, so their",
                            "drains stay at the cascode source level and the gate lines take no charge when the range changes"],
                           [Mos(f"C{stage}T", tail, "IAMP", f"T{stage}A", "VSS", NMOS, *NMOS_CASCODE,
                                m=plan["tail_high"], note="one cascode a unit")]
                           + units(nunit, f"T{stage}A", f"T{stage}A", plan["tail_low"], "master units")
                           + [Mos(f"S{stage}T", f"T{stage}B", "RANGE", f"T{stage}A", "VSS", NMOS, *SWITCH, note="range switch, triode"),
                              Mos(f"W{stage}T", f"T{stage}B", "RANGE_B", f"T{stage}D", "VSS", NMOS, *SWITCH, note="dump switch"),
                              Mos(f"C{stage}D", "VDDA", "IAMP", f"T{stage}D", "VSS", NMOS, *NMOS_CASCODE, m=switched,
                                  note="dump cascode, same density as the tail cascode")]
                           + units(nunit, f"T{stage}B", f"T{stage}B", switched, "master units")))
        else:
            # the pair side current on the pair width, so the follower source sits at the high-range tail level
            dump_w = round(plan["pair_w"] * switched / (plan["tail_high"] / 2), 2)
            result.append(([f"stage {stage} tail, {plan['tail_low']} units always on, {switched} more in high range",
                            "the tail node sits only 0.22 V up at ff, 70 C, which leaves no room for a cascode, so the units",
                            "drive it directly. In low range the switched units are steered into a follower from VB2 at the",
                            "pair's high-range density, so their drains stay within 5 mV of the high-range tail level"],
                           units(nunit, f"T{stage}A", tail, plan["tail_low"], "master units")
                           + [Mos(f"S{stage}T", f"T{stage}B", "RANGE", tail, "VSS", NMOS, *SWITCH, note="range switch, triode"),
                              Mos(f"W{stage}T", f"T{stage}B", "RANGE_B", f"T{stage}D", "VSS", NMOS, *SWITCH, note="dump switch"),
                              Mos(f"F{stage}D", "VDDA", "VB2", f"T{stage}D", "VSS", NMOS, dump_w, 1,
                                  note="dump follower, 50 nA at the pair's density")]
                           + units(nunit, f"T{stage}B", f"T{stage}B", switched, "master units")))
        for side, out in (("P", out_p), ("N", out_n)):
            fixed, switched_net, dump = f"B{stage}{side}A", f"B{stage}{side}B", f"B{stage}{side}D"
            result.append(([f"stage {stage} bleed, side {side}"],
                           [Mos(f"C{stage}{side}", out, "VBP", fixed, "VDDA", PMOS, *PMOS_CASCODE,
                                note="one device, to keep the output node small, short for a low VSG")]
                           + units(punit, fixed, fixed, plan["bleed_low"], "pmos master units")
                           + [Mos(f"S{stage}{side}", switched_net, "RANGE_B", fixed, "VDDA", PMOS, *SWITCH, note="range switch, triode"),
                              Mos(f"W{stage}{side}", switched_net, "RANGE", dump, "VDDA", PMOS, *SWITCH, note="dump switch"),
                              Mos(f"D{stage}{side}", "VSS", "VBP", dump, "VDDA", PMOS, *PMOS_CASCODE,
                                  note="dump cascode, as the bleed cascode")]
                           + units(punit, switched_net, switched_net, plan["bleed_high"] - plan["bleed_low"], "pmos master units")))

    result.append((["stages"],
                   [Stage("1", ("VDDA", "VSS", "INP", "INN", "T1", "CLAMP", "O1P", "O1N"), STAGES[1]["pair_w"]),
                    Stage("2", ("VDDA", "VSS", "G2P", "G2N", "T2", "CLAMP", "OUTP", "OUTN"), STAGES[2]["pair_w"])]))

    result.append(([f"clamp gate: {LOAD_REPLICAS} load replicas, so REP sits n UT ln {LOAD_REPLICAS} over the output common mode,",
                    f"then {CLAMP_REPLICAS} clamp devices; each clamp idles at 1/{LOAD_REPLICAS * CLAMP_REPLICAS} of the replica current"],
                   [Mos("LR", "REP", "REP", "VDDA", "VDDA", PMOS, 10, 0.5, m=LOAD_REPLICAS, note="the load diode"),
                    Mos("KR", "CLAMP", "CLAMP", "REP", "VDDA", PMOS, *CLAMP, m=CLAMP_REPLICAS, note="the clamp device")]
                   + nunit("K0", "CLAMP", note="one tail unit, the load diode current")))

    result.append((["stage-2 gate level, two diodes at the density of the coil common-mode generator"],
                   punit("V1", "VB2", note="two bleed units") + punit("V2", "VB2")
                   + [Mos("V3", "VB2", "VB2", "VBM", "VSS", NMOS, 6, 1, note="7.5 nA with the replica current"),
                      Mos("V4", "VBM", "VBM", "VSS", "VSS", NMOS, TAIL_HEADROOM_W, 1,
                          note="stands for the tail headroom, T2 0.22 V at ff, 70 C, VGR 0.19 V under VDDA at ss, 0 C")]))

    result.append((["coupling resistor gate, replica with its source at the stage-2 gate level"],
                   punit("R0", "VGR", note="one bleed unit")
                   + [Mos("RR", "VGR", "VGR", "VB2", "VSS", NMOS, *RESISTOR, m=RESISTOR_REPLICAS,
                          note="each resistor device then has about 11 UT / 2.5 nA, 114 MOhm")]))

    coupling = []
    for side in ("P", "N"):
        coupling.append(Mim(f"C{side}", f"G2{side}", f"O1{side}", COUPLING_SIDE, note="1 pF"))
        nodes = [f"G2{side}"] + [f"R{side}{index}" for index in range(1, RESISTOR_STACK)] + ["VB2"]
        for index in range(RESISTOR_STACK):
            note = "weak-inversion triode, wide for a low VGR" if index == 0 else ""
            coupling.append(Mos(f"R{side}{index + 1}", nodes[index], "VGR", nodes[index + 1], "VSS", NMOS, *RESISTOR, note=note))
    result.append((["interstage coupling"], coupling))
    return result


def mos_line(device):
    w = device.w
    if isinstance(w, str):
        sizes = (f"L={device.l:g} W={{{w}}} nf=1 ad={{{DIFFUSION}*{w}}} as={{{DIFFUSION}*{w}}} "
                 f"pd={{2*{w}+{2 * DIFFUSION:g}}} ps={{2*{w}+{2 * DIFFUSION:g}}}")
    else:
        area, perimeter = w * DIFFUSION, 2 * (w + DIFFUSION)
        sizes = f"L={device.l:g} W={w:g} nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    line = f"XM{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} {sizes}"
    if device.m != 1:
        line += f" m={device.m}"
    return line + (f" $ {device.note}" if device.note else "")


def line(item):
    if isinstance(item, Mos):
        return mos_line(item)
    if isinstance(item, Mim):
        return (f"X{item.name} {item.top} {item.bottom} {MIM} w={item.side:g} l={item.side:g} mf=1"
                + (f" $ {item.note}" if item.note else ""))
    return f"X{item.name} {' '.join(item.nets)} amp_stage pair_w={item.pair_w:g}"


def subcircuit(head, name, ports, parts):
    lines = head + [f".subckt {name} {' '.join(ports)}"]
    for comments, items in parts:
        lines += [""] + [f"* {comment}" for comment in comments] + [line(item) for item in items]
    return "\n".join(lines + [f".ends {name}", ""])


def carrier_amp():
    return subcircuit(["* generated by cells/gen_carrier_amp.py, do not edit"], "carrier_amp",
                      ("VDDA", "VSS", "INP", "INN", "RANGE", "IAMP", "OUTP", "OUTN"), sections())


def amp_stage():
    return subcircuit(["* bourn-wake current-bleeding gain stage", "* generated by cells/gen_carrier_amp.py, do not edit"],
                      "amp_stage", STAGE_PORTS + ("pair_w=10",), stage_sections())


def flat():
    """Every device of carrier_amp with the stages expanded, m kept as a count, nets as in the top cell."""
    devices = []
    for _, items in sections():
        for item in items:
            if not isinstance(item, Stage):
                devices.append(item)
                continue
            nets = dict(zip(STAGE_PORTS, item.nets))
            for _, stage_items in stage_sections():
                for device in stage_items:
                    devices.append(replace(device, name=f"X{item.name}.M{device.name}", drain=nets[device.drain],
                                           gate=nets[device.gate], source=nets[device.source], body=nets[device.body],
                                           w=item.pair_w if isinstance(device.w, str) else device.w))
    return devices


if __name__ == "__main__":
    here = Path(__file__).parent
    (here / "carrier_amp.spice").write_text(carrier_amp())
    (here / "amp_stage.spice").write_text(amp_stage())
