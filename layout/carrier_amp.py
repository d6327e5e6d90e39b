#!/usr/bin/env python3
"""Draw the carrier amplifier from the device list of cells/gen_carrier_amp.py into a GDS file.

Devices sit in rows that face a routing channel. Every terminal drops in metal1 to a metal2 track of
its net in that channel, and a net with tracks in several channels is joined by one metal3 jumper.
"""

import argparse
import sys
from datetime import datetime
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "cells"))
import gen_carrier_amp as amp  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "met2_label": (69, 5),
}
PORTS = ("VDDA", "VSS", "INP", "INN", "RANGE", "IAMP", "OUTP", "OUTN")
SIGNALS = ("OUTN", "G2P", "OUTP", "G2N", "O1P", "O1N", "INP", "INN")
PROBES = ("O1P", "O1N", "G2P", "G2N", "VB2", "T1", "T1A", "B1PA", "T2", "B2PA")

# drawn sizes, um
GRID = 0.005
CUT = 0.17
SD = 0.29                  # source or drain stripe between two gates
GATE_PAD = CUT + 2 * 0.05   # poly under a gate contact
# beside a short gate the stripe widens, so that its drop clears the via pad of the gate's drop
SHORT_GATE_PITCH = 0.72
STRIP_END = 0.3            # diffusion past the band at a unit's contacts
TAP = 0.41
TAP_GAP = 0.4              # diffusion to a tap of the other implant
TRACK = 0.3
TRACK_PITCH = 0.6
JUMPER = 0.34
JUMPER_PITCH = 0.8
SIGNAL_PITCH = 3.0         # around a signal net's jumper, which would otherwise couple along its whole length
ISLAND_GAP = 0.5
DIFF_EDGE = 1.5            # from a misc row's channel edge to its diffusion
NMOS_PITCH = 0.8
PMOS_PITCH = 1.3
DUMMY_GAP = 1.05           # diffusion gap that holds a band contact and the dummy's own poly

# misc rows, left to right; neighbours of equal width that share a net share a diffusion
PMOS_ROW = ["D0", "LR", "KR", "I2", "S2P", "W2P", "D2P", "S2N", "W2N", "D2N", "S1P", "W1P", "D1P", "S1N", "W1N", "D1N",
            "X2.M5", "X2.M6", "C2P", "X2.M3", "X2.M4", "C2N", "C1P", "X1.M3", "X1.M4", "C1N", "X1.M5", "X1.M6"]
NMOS_ROW = ["C0", "C1", "C1T", "C1D", "S1T", "W1T", "V3", "V4", "RP1", "RP2", "RP3", "X2.M1", "X2.M2", "X1.M1", "X1.M2",
            "RN1", "RN2", "RN3", "F2D", "S2T", "W2T", "RR", "I1"]
SHIELDS = ("VSS", "VDDA", "RANGE", "RANGE_B", "T2", "T1", "VB2", "VBP", "IAMP")
ROWS_ABOVE = ("CPM", "CNU")
PAIRS = ("X1.M1", "X2.M1")


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.library = gdstk.Library("bourn_wake")
        self.cell = self.library.new_cell("carrier_amp")

    def box(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=kind))

    def square(self, layer, x, y, size, height=None):
        height = size if height is None else height
        self.box(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)

    def label(self, text, x, y):
        number, kind = LAYERS["met2_label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


class Frame:
    """A row's own y axis, zero at the channel edge and growing away from the channel."""

    def __init__(self, drawing, edge, sign):
        self.drawing, self.edge, self.sign = drawing, edge, sign

    def y(self, local):
        return self.edge + self.sign * local

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, x0, self.y(y0), x1, self.y(y1))

    def square(self, layer, x, y, size, height=None):
        height = size if height is None else height
        self.box(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)


class Layout:
    def __init__(self):
        parts = amp.flat()
        self.devices = {part.name: part for part in parts if isinstance(part, amp.Mos)}
        self.mims = [part for part in parts if isinstance(part, amp.Mim)]
        self.drawing = Drawing()
        self.drops = defaultdict(list)        # channel -> (x, y of the pad, net)
        self.landings = defaultdict(list)     # channel -> (x, net) reached from outside the rows
        self.channels = {}                    # channel -> top edge y, track count filled later
        self.risers = {}                      # net -> metal4 riser x and start, for the capacitor plates
        self.placed = {}

    # contacts

    def sd_contacts(self, frame, x, bottom, top, drop):
        """Contacts along a source or drain stripe, with the mcon where its drop leaves."""
        count = max(1, int((top - bottom - 0.12) / (2 * CUT)))
        first = (bottom + top) / 2 - (count - 1) * CUT
        for index in range(count):
            frame.square("licon", x, first + 2 * CUT * index, CUT)
        frame.box("li", x - CUT / 2, first - CUT / 2 - 0.08, x + CUT / 2, first + 2 * CUT * (count - 1) + CUT / 2 + 0.08)
        if drop:
            frame.square("mcon", x, first, CUT)
            frame.square("met1", x, first, 0.23, 0.29)
        return first

    def poly_contact(self, frame, x, y):
        frame.square("licon", x, y, CUT)
        frame.square("li", x, y, CUT, CUT + 0.16)
        frame.square("npc", x, y, CUT + 0.2)
        frame.square("mcon", x, y, CUT)
        frame.square("met1", x, y, 0.23, 0.29)

    def tap_row(self, frame, x0, x1, bottom, kind):
        frame.box("tap", x0, bottom, x1, bottom + TAP)
        frame.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, bottom - 0.125, x1 + 0.125, bottom + TAP + 0.125)
        frame.box("li", x0, bottom + TAP / 2 - 0.165, x1, bottom + TAP / 2 + 0.165)
        x = x0 + 0.2
        while x + 0.2 <= x1:
            frame.square("licon", x, bottom + TAP / 2, CUT)
            x += 0.5

    def drop(self, channel, frame, x, local_y, net):
        self.drops[channel].append((x, frame.y(local_y), net))

    # misc rows

    def islands(self, names):
        """Fingers in row order, grouped into shared diffusions."""
        fingers = []
        for name in names:
            device = self.devices[name]
            if name in PAIRS:
                partner = self.devices[name[:-1] + "2"]
                half = lambda part: (part, part.w / 2)
                fingers += [half(device), half(partner), half(partner), half(device)]
            elif name.endswith(".M2") and name[:-3] + ".M1" in PAIRS:
                continue
            else:
                fingers += [(device, device.w)] * device.m
        groups, current = [], []
        for index, (device, width) in enumerate(fingers):
            ends = {device.drain, device.source}
            if current:
                last_device, last_width, _, right = current[-1]
                if width == last_width and device.model == last_device.model and right in ends:
                    current.append((device, width, right, device.source if right == device.drain else device.drain))
                    continue
                groups.append(current)
            following = fingers[index + 1][0] if index + 1 < len(fingers) else None
            shared = {following.drain, following.source} if following else set()
            left = next((net for net in (device.drain, device.source) if net not in shared), device.drain)
            right = device.source if left == device.drain else device.drain
            current = [(device, width, left, right)]
        groups.append(current)
        return groups

    @staticmethod
    def stripe(*lengths):
        """Width of a source or drain stripe between gates of the given lengths (None at an island end)."""
        return max([SD] + [snap(SHORT_GATE_PITCH - length) for length in lengths if length])

    def misc_row(self, channel, frame, x, names, kind, gaps=None):
        implant = "nsdm" if kind == "n" else "psdm"
        first, tallest = x, 0.0
        for group in self.islands(names):
            x += (gaps or {}).get(group[0][0].name, 0.0)
            width = group[0][1]
            columns = [group[0][2]] + [finger[3] for finger in group]
            start = x
            lengths = [None] + [finger[0].l for finger in group] + [None]
            for index, net in enumerate(columns):
                stripe = self.stripe(lengths[index], lengths[index + 1])
                column_x = x + stripe / 2
                if net in self.connected:
                    pad = self.sd_contacts(frame, column_x, DIFF_EDGE, DIFF_EDGE + width, True)
                    self.drop(channel, frame, column_x, pad, net)
                x += stripe
                if index < len(group):
                    device = group[index][0]
                    self.placed.setdefault(device.name, x)
                    length = device.l
                    gate_x = x + length / 2
                    frame.box("poly", x, DIFF_EDGE - 0.5, x + length, DIFF_EDGE + width + 0.15)
                    contact_y = DIFF_EDGE - 0.25 - CUT / 2
                    if length < GATE_PAD:
                        frame.box("poly", gate_x - GATE_PAD / 2, DIFF_EDGE - 0.5, gate_x + GATE_PAD / 2, contact_y + CUT / 2 + 0.08)
                    self.poly_contact(frame, gate_x, contact_y)
                    self.drop(channel, frame, gate_x, contact_y, device.gate)
                    x += length
            frame.box("diff", start, DIFF_EDGE, x, DIFF_EDGE + width)
            tallest = max(tallest, width)
            x += ISLAND_GAP
        frame.box(implant, first - 0.125, DIFF_EDGE - 0.125, x - ISLAND_GAP + 0.125, DIFF_EDGE + tallest + 0.125)
        return x - ISLAND_GAP

    # unit arrays

    def units(self, model):
        result = []
        unit_length = amp.NMOS_UNIT[1] if model == amp.NMOS else amp.PMOS_UNIT[1]
        for name, device in self.devices.items():
            if device.model == model and device.l == unit_length and name.endswith("A"):
                lower = self.devices[name[:-1] + "B"]
                if device.source != lower.drain:
                    raise SystemExit(f"unit {name[:-1]}: the two halves do not meet")
                result.append((device, lower))
        return result

    @staticmethod
    def arrange(units):
        """Two rows about one centre. Every net sits on cells that are point images of each other, and the
        two sides of a bleed (B1PA and B1NA, say) are also mirror images about the vertical axis."""
        groups = defaultdict(list)
        for unit in units:
            groups[unit[0].drain].append(unit)
        columns = (len(units) + 1) // 2
        point = lambda cell: (1 - cell[0], columns - 1 - cell[1])
        mirror = lambda cell: (cell[0], columns - 1 - cell[1])
        same = lambda cell: cell
        quad = (same, point, mirror, lambda cell: point(mirror(cell)))
        free = sorted(((row, column) for row in (0, 1) for column in range(columns)),
                      key=lambda cell: (abs(cell[1] - (columns - 1) / 2), cell[1], cell[0]))
        placed = {}

        def take(*images):
            for cell in free:
                cells = [image(cell) for image in images]
                if len(set(cells)) == len(cells) and all(other in free for other in cells):
                    for other in cells:
                        free.remove(other)
                    return cells
            return None

        def put(cells, nets):
            for cell, net in zip(cells, nets):
                placed[cell] = groups[net].pop()

        other_side = lambda net: net[:2] + "N" + net[3:]
        pairs = [(net, other_side(net)) for net in sorted(groups) if len(net) > 2 and net[2] == "P"
                 and len(groups.get(other_side(net), [])) == len(groups[net])]
        own = [net for net in sorted(groups) if all(net not in pair for pair in pairs)]
        size = lambda net: (-len(groups[net]), net)

        # odd units: one pair of sides on the axis column, the others mirrored, other nets' in point pairs
        odd = sorted((pair for pair in pairs if len(groups[pair[0]]) % 2), key=lambda pair: (len(groups[pair[0]]), pair[0]))
        for index, pair in enumerate(odd):
            cells = take(same, point) if index == 0 and columns % 2 else None
            put(cells or take(same, mirror) or take(same, point), pair)
        singles = [net for net in sorted(own, key=size) if len(groups[net]) % 2]
        while len(singles) > 1:
            put(take(same, point), singles[:2])
            singles = singles[2:]

        # then four cells at a time, the largest nets first in each round
        while True:
            tokens = [pair for pair in pairs if len(groups[pair[0]]) >= 2] + [(net,) * 2 for net in own if len(groups[net]) >= 4]
            if not tokens:
                break
            for token in sorted(tokens, key=lambda token: size(token[0])):
                cells = take(*quad)
                if cells is None:
                    cells = take(same, point) + take(same, point)
                put(cells, (token[0], token[0], token[1], token[1]))
        for net in sorted(own, key=size):
            while len(groups[net]) >= 2:
                put(take(same, point), (net, net))
        for net in singles:
            put([free[-1]], (net,))
        return placed, columns

    def unit_row(self, channel, frame, x0, cells, pitch, width, length, kind, rotated, rail_net, left, right, rail_right):
        """One row of two-strip units under one gate band, with a dummy unit of its own poly at each end."""
        implant = "nsdm" if kind == "n" else "psdm"
        tap_kind = "p" if kind == "n" else "n"
        bottom = TAP_GAP + TAP + 0.3
        top = bottom + length + 2 * STRIP_END
        band = (bottom + STRIP_END, top - STRIP_END)
        near_contact, far_contact = bottom + 0.06 + CUT / 2, top - 0.06 - CUT / 2
        strips = []
        x = x0
        for position in range(len(cells) + 2):
            if position == 1 or position == len(cells) + 1:
                x += DUMMY_GAP - (pitch - width)
            strips += [x, x + pitch]
            x += 2 * pitch
        right_edge = strips[-1] + width

        rail_y = 0.3 + TAP / 2
        self.tap_row(frame, left, rail_right, 0.3, tap_kind)
        self.tap_row(frame, left, right, top + TAP_GAP, tap_kind)
        far_y = top + TAP_GAP + TAP / 2

        for position in range(len(cells) + 2):
            first, second = strips[2 * position], strips[2 * position + 1]
            if position in (0, len(cells) + 1):
                for strip in (first, second):
                    frame.box("diff", strip, bottom, strip + width, top)
                    for y in (near_contact, far_contact):
                        frame.square("licon", strip + width / 2, y, CUT)
                    frame.box("li", strip + width / 2 - CUT / 2, rail_y, strip + width / 2 + CUT / 2, near_contact + 0.165)
                    frame.box("li", strip + width / 2 - CUT / 2, far_contact - 0.165, strip + width / 2 + CUT / 2, far_y)
                poly_left = first - 0.15 if position else first - 0.6
                poly_right = second + width + 0.6 if position else second + width + 0.15
                frame.box("poly", poly_left, band[0], poly_right, band[1])
                contact_x = first - 0.3 - CUT / 2 if position == 0 else second + width + 0.3 + CUT / 2
                frame.square("licon", contact_x, band[0] + 0.3, CUT)
                frame.square("npc", contact_x, band[0] + 0.3, CUT + 0.2)
                frame.box("li", contact_x - CUT / 2, rail_y, contact_x + CUT / 2, band[0] + 0.3 + 0.165)
                continue
            if cells[position - 1] is None:
                continue
            upper, lower = cells[position - 1]
            drain_strip, rail_strip = (second, first) if rotated else (first, second)
            for strip in (first, second):
                frame.box("diff", strip, bottom, strip + width, top)
                frame.square("licon", strip + width / 2, near_contact, CUT)
                frame.square("licon", strip + width / 2, far_contact, CUT)
            frame.box("li", first + width / 2 - CUT / 2 - 0.08, far_contact - CUT / 2, second + width / 2 + CUT / 2 + 0.08,
                      far_contact + CUT / 2)
            drain_x = drain_strip + width / 2
            frame.square("li", drain_x, near_contact, CUT, CUT + 0.16)
            if upper.drain in self.connected:
                frame.square("mcon", drain_x, near_contact, CUT)
                frame.square("met1", drain_x, near_contact, 0.23, 0.29)
                self.drop(channel, frame, drain_x, near_contact, upper.drain)
            if lower.source != rail_net:
                raise SystemExit(f"unit {upper.name[:-1]}: source is not on {rail_net}")
            rail_x = rail_strip + width / 2
            frame.box("li", rail_x - CUT / 2, rail_y, rail_x + CUT / 2, near_contact + 0.165)

        gate = next(unit[0].gate for unit in cells if unit)
        first, last = strips[2], strips[-3] + width
        frame.box("poly", first - 0.55, band[0], last + 0.55, band[1])
        for contact_x in (first - 0.3 - CUT / 2, last + 0.3 + CUT / 2):
            self.poly_contact(frame, contact_x, band[0] + 0.3)
            self.drop(channel, frame, contact_x, band[0] + 0.3, gate)
        frame.box(implant, x0 - 0.125, bottom - 0.125, right_edge + 0.125, top + 0.125)
        return right_edge, (strips[2] + strips[-3] + width) / 2

    # channels and jumpers

    def route(self):
        tracks = {}
        for channel, top in self.channels.items():
            for index, net in enumerate(self.channel_nets(channel)):
                tracks[channel, net] = top - 0.45 - TRACK_PITCH * index

        spans = defaultdict(list)
        for (channel, net) in tracks:
            spans[net].append(channel)
        taken = [(x, net) for net, (x, _) in self.risers.items()]
        for net, (x, start) in self.risers.items():
            top = max(tracks[channel, net] for channel in spans[net])
            self.drawing.box("met4", x - 0.2, start - 0.2, x + 0.2, top + 0.65)
            for channel in spans[net]:
                y = tracks[channel, net]
                self.landings[channel].append((x, net))
                self.via2(x, y)
                self.drawing.box("met3", x - JUMPER / 2, y - 0.2, x + JUMPER / 2, y + 0.65)
                self.drawing.square("via3", x, y + 0.45, 0.2)
        for net in spans:
            if len(spans[net]) < 2 or net in self.risers:
                continue
            points = [x for channel in spans[net] for x, _, drop_net in self.drops[channel] if drop_net == net]
            x = self.free_jumper(net, sum(points) / len(points), spans[net], taken, "CNU" in spans[net])
            taken.append((x, net))
            ys = [tracks[channel, net] for channel in spans[net]]
            self.drawing.box("met3", x - JUMPER / 2, min(ys) - 0.2, x + JUMPER / 2, max(ys) + 0.2)
            for channel in spans[net]:
                self.via2(x, tracks[channel, net])
                self.landings[channel].append((x, net))

        labelled = set()
        for channel in self.channels:
            for net in self.channel_nets(channel):
                y = tracks[channel, net]
                xs = [x for x, _, drop_net in self.drops[channel] if drop_net == net]
                xs += [x for x, landing_net in self.landings[channel] if landing_net == net]
                self.drawing.box("met2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
                if (net in PORTS or net in PROBES) and net not in labelled:
                    labelled.add(net)
                    self.drawing.label(net, (min(xs) + max(xs)) / 2, y)
            ends = defaultdict(list)
            for x, start, net in self.drops[channel]:
                y = tracks[channel, net]
                self.drawing.box("met1", x - 0.085, min(start, y), x + 0.085, max(start, y))
                self.drawing.square("via", x, y, 0.15)
                self.drawing.square("met1", x, y, 0.26, 0.32)
                ends[net].append(x)
            # pads of one net closer than the metal1 space are joined
            every = sorted(x for x, _, _ in self.drops[channel])
            for net, xs in ends.items():
                xs = sorted(set(xs))
                for low, high in zip(xs, xs[1:]):
                    between = [x for x in every if low < x < high]
                    if high - low < 0.26 + 0.14 + 0.3 and not between:
                        self.drawing.box("met1", low, tracks[channel, net] - 0.16, high, tracks[channel, net] + 0.16)
        return tracks

    def free_jumper(self, net, preferred, channels, taken, reaches_array):
        drops = [x for channel in channels for x, _, drop_net in self.drops[channel] if drop_net == net]
        for step in range(2000):
            x = snap(preferred + (step // 2) * 0.1 * (1 if step % 2 else -1))
            if all(abs(x - other) >= (SIGNAL_PITCH if {net, other_net} & set(SIGNALS) else JUMPER_PITCH)
                   for other, other_net in taken) and all(abs(x - other) >= 0.45 for other in drops) \
                    and not (reaches_array and self.keep_out[0] <= x <= self.keep_out[1]):
                return x
        raise SystemExit(f"no room for the jumper of {net}")

    def via2(self, x, y):
        self.drawing.square("via2", x, y, 0.2)
        self.drawing.square("met2", x, y, 0.37, 0.28)
        self.drawing.square("met3", x, y, JUMPER, 0.34)

    # the block

    def channel_nets(self, channel):
        """Tracks from the channel's top edge down. Signal nets take the tracks nearest their row, so their
        drops stay short, with a quiet net between each two of them."""
        nets = {net for _, _, net in self.drops[channel]}
        quiet = sorted(nets - set(SIGNALS), key=lambda net: (SHIELDS.index(net) if net in SHIELDS else len(SHIELDS), net))
        signals = [net for net in SIGNALS if net in nets]
        order = []
        for net in signals:
            order += [net] + quiet[:1]
            quiet = quiet[1:]
        order += quiet
        return order if channel in ROWS_ABOVE else order[::-1]

    def build(self, plan=None):
        """Draw the block. A first pass with no plan only counts tracks and widths."""
        drawing = self.drawing
        terminals = defaultdict(int)
        for device in self.devices.values():
            for net in (device.drain, device.gate, device.source):
                terminals[net] += device.m
        for mim in self.mims:
            terminals[mim.top] += 1
            terminals[mim.bottom] += 1
        plan = plan or {"counts": defaultdict(int), "right": 0.0, "n_right": 0.0, "connected": set(terminals)}
        self.connected = plan["connected"]
        height = lambda channel: 0.3 + TRACK_PITCH * max(plan["counts"][channel], 1)

        n_cells, n_columns = self.arrange(self.units(amp.NMOS))
        p_cells, p_columns = self.arrange(self.units(amp.PMOS))
        row_of = lambda cells, columns, row: [cells.get((row, column)) for column in range(columns)]
        n_width = max(self.devices[name].w for name in NMOS_ROW)
        p_width = max(self.devices[name].w for name in PMOS_ROW)
        n_top = TAP_GAP + TAP + 0.3 + amp.NMOS_UNIT[1] + 2 * STRIP_END
        p_top = TAP_GAP + TAP + 0.3 + amp.PMOS_UNIT[1] + 2 * STRIP_END
        left, x0, right = 0.0, 1.5, plan["right"]
        self.keep_out = (plan["n_right"] - 0.5, right + 10)

        # n unit array, two rows about its channel
        cnu_bottom = n_top + TAP_GAP + TAP + 0.3
        cnu_top = cnu_bottom + height("CNU")
        self.channels["CNU"] = cnu_top
        for row, frame in ((1, Frame(drawing, cnu_bottom, -1)), (0, Frame(drawing, cnu_top, 1))):
            n_right, _ = self.unit_row("CNU", frame, x0, row_of(n_cells, n_columns, row), NMOS_PITCH,
                                       amp.NMOS_UNIT[0], amp.NMOS_UNIT[1], "n", row == 1, "VSS", left, right,
                                       plan["n_right"] + 1.0)
        far_bottom = cnu_top + n_top + TAP_GAP

        # n misc row and its channel
        cnm_bottom = cnu_top + n_top + TAP_GAP + TAP + 0.6 + DIFF_EDGE + n_width + 0.3
        cnm_top = cnm_bottom + height("CNM")
        self.channels["CNM"] = cnm_top
        frame = Frame(drawing, cnm_bottom, -1)
        self.tap_row(frame, left, right, 0.3, "p")
        frame.square("mcon", left + TAP / 2, 0.3 + TAP / 2, CUT)
        frame.square("met1", left + TAP / 2, 0.3 + TAP / 2, 0.29, 0.23)
        self.drop("CNM", frame, left + TAP / 2, 0.3 + TAP / 2, "VSS")
        n_misc_right = self.misc_row("CNM", frame, x0, NMOS_ROW, "n", {"RP1": plan.get("n_gap", 0.0)})
        block_bottom = 0.0
        drawing.box("tap", left, block_bottom, left + TAP, frame.y(0.3))
        drawing.box("tap", right - TAP, block_bottom, right, frame.y(0.3))
        drawing.box("li", left + 0.12, block_bottom, left + TAP - 0.12, frame.y(0.3 + TAP / 2))
        drawing.box("li", right - TAP + 0.12, block_bottom, right - 0.12, frame.y(0.3 + TAP / 2))
        drawing.box("psdm", left - 0.125, block_bottom - 0.125, left + TAP + 0.125, frame.y(0.3))
        drawing.box("psdm", right - TAP - 0.125, block_bottom - 0.125, right + 0.125, frame.y(0.3))

        # coupling capacitors beside the n array
        side = amp.COUPLING_SIDE
        plate = side + 0.28
        centre_y = far_bottom - 1.5 - plate / 2
        middle = max(plan.get("middle", 0.0), plan["n_right"] + 3.5 + plate)
        risers = plan.get("risers", {})
        for mim, x in zip(self.mims, (middle - 1.0 - plate, middle + 1.0)):
            centre_x = x + plate / 2
            inner = risers.get(mim.bottom, x + plate / 2)
            landing = risers.get(mim.top, x + plate / 2 + 2.0)
            drawing.square("met3", centre_x, centre_y, plate)
            drawing.square("capm", centre_x, centre_y, side)
            for row in range(5):
                for column in range(5):
                    drawing.square("via3", centre_x + 0.4 * (column - 2), centre_y + 0.4 * (row - 2), 0.2)
            drawing.square("met4", centre_x, centre_y, 1.93)
            drawing.box("met4", centre_x, centre_y - 0.2, landing, centre_y + 0.2)
            self.risers[mim.top] = (landing, centre_y)

            # the bottom plate leaves through a tab clear of the capacitor, in metal4 like the top plate
            tab = centre_y + plate / 2 + 0.8
            drawing.box("met3", inner - 0.3, centre_y + plate / 2 - 0.5, inner + 0.3, tab)
            drawing.square("via3", inner, tab - 0.3, 0.2)
            self.risers[mim.bottom] = (inner, tab - 0.3)
        mim_right = middle + 1.0 + plate

        # p misc row and its channel, then the p unit array
        cpm_bottom = cnm_top
        cpm_top = cpm_bottom + height("CPM")
        self.channels["CPM"] = cpm_top
        frame = Frame(drawing, cpm_top, 1)
        self.tap_row(frame, left, right, 0.3, "n")
        frame.square("mcon", left + TAP / 2, 0.3 + TAP / 2, CUT)
        frame.square("met1", left + TAP / 2, 0.3 + TAP / 2, 0.29, 0.23)
        self.drop("CPM", frame, left + TAP / 2, 0.3 + TAP / 2, "VDDA")
        p_misc_right = self.misc_row("CPM", frame, x0 + plan.get("p_shift", 0.0), PMOS_ROW, "p")
        nwell_bottom = frame.y(0.3) - 0.3

        cpu_bottom = cpm_top + DIFF_EDGE + p_width + 0.3 + 0.6 + p_top + TAP_GAP + TAP
        cpu_top = cpu_bottom + height("CPU")
        self.channels["CPU"] = cpu_top
        for row, frame in ((1, Frame(drawing, cpu_bottom, -1)), (0, Frame(drawing, cpu_top, 1))):
            p_right, p_centre = self.unit_row("CPU", frame, x0 + plan.get("p_array_shift", 0.0), row_of(p_cells, p_columns, row),
                                              PMOS_PITCH, amp.PMOS_UNIT[0], amp.PMOS_UNIT[1], "p", row == 1, "VDDA", left,
                                              right, right)
        block_top = cpu_top + p_top + TAP_GAP + TAP
        drawing.box("tap", left, cpm_top + 0.3, left + TAP, block_top)
        drawing.box("tap", right - TAP, cpm_top + 0.3, right, block_top)
        drawing.box("li", left + 0.12, cpm_top + 0.3, left + TAP - 0.12, block_top)
        drawing.box("li", right - TAP + 0.12, cpm_top + 0.3, right - 0.12, block_top)
        drawing.box("nsdm", left - 0.125, cpm_top + 0.175, left + TAP + 0.125, block_top + 0.125)
        drawing.box("nsdm", right - TAP - 0.125, cpm_top + 0.175, right + 0.125, block_top + 0.125)
        drawing.box("nwell", left - 0.3, nwell_bottom, right + 0.3, block_top + 0.3)

        self.route()
        counts = defaultdict(int, {channel: len(self.channel_nets(channel)) for channel in self.channels})
        # a net reached at one place only, such as the node between two gates on one diffusion, needs no track
        points = defaultdict(int)
        for drops in self.drops.values():
            for x, _, net in drops:
                points[net] += 1
        connected = {net for net, count in points.items() if count > 1} | set(PORTS) | set(self.risers)
        # the stage devices of both misc rows and the capacitor risers meet about one x
        column = lambda name, index: self.placed[name] - SD / 2 + index * (SD + self.devices[name].l)
        n_anchor = (column("X2.M1", 4) + column("X1.M1", 0)) / 2
        p_anchor = (self.placed["C2N"] + self.devices["C2N"].l + self.placed["C1P"]) / 2
        # the p array, the stage-1 pair and the capacitors share one vertical axis
        axis = column("X1.M1", 2)
        target = max(axis, p_centre, n_right + 2.0 + amp.COUPLING_SIDE + 0.28)
        move = target - axis
        risers = {"O1P": column("X1.M1", 0) + move - 0.5, "O1N": column("X1.M1", 4) + move + 0.5,
                  "G2P": column("X2.M1", 2) + move - 0.5, "G2N": column("X1.M1", 4) + move + 1.5}
        return {"counts": counts, "right": max(n_misc_right, p_misc_right, p_right, mim_right) + 1.5,
                "n_right": n_right, "middle": target + 1.5, "risers": risers, "connected": connected,
                "n_gap": plan.get("n_gap", 0.0) + move, "p_array_shift": plan.get("p_array_shift", 0.0) + target - p_centre,
                "p_shift": max(0.0, plan.get("p_shift", 0.0) + n_anchor + move - p_anchor)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/carrier_amp.gds")
    arguments = parser.parse_args()
    plan = Layout().build()
    for _ in range(2):
        plan = Layout().build(plan)
    layout = Layout()
    layout.build(plan)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    # a fixed time stamp keeps the file the same from one build to the next
    layout.drawing.library.write_gds(arguments.out, timestamp=datetime(2000, 1, 1))


if __name__ == "__main__":
    main()
