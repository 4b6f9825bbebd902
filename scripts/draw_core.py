#!/usr/bin/env python3
"""Lograd core layout"""
import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# kit layers (GDS layer, datatype)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
HVNTM = (125, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# cuts: size, spacing, and the enclosure that the layers below and above need
LICON_SIZE, LICON_SPACE = 0.17, 0.17
MCON_SIZE, MCON_SPACE = 0.17, 0.19
VIA1_SIZE, VIA1_SPACE = 0.15, 0.17
VIA2_SIZE, VIA2_SPACE = 0.20, 0.20

# common-source fingers, drains on the narrow strips
CS_L, CS_W = 0.15, 4.0
CS_DRAIN, CS_SOURCE = 0.33, 0.37
# cascode fingers
HV_L, HV_W = 0.5, 10.0
HV_DRAIN, HV_SOURCE = 0.30, 0.30
# A unit is 8.00 um wide in both rows (8 common-source periods of 1.00 um, 5 cascode periods
# of 1.60 um), which keeps every midp strap straight. On the 5 nm grid the two rows can only
# agree with a common-source period in steps of 25 nm and a cascode period in steps of 40 nm.

# units and segments: common-centroid order of the segments within a side
ORDER = [4, 2, 4, 1, 4, 2, 4]
UNIT_CS_FINGERS = 16
UNIT_HV_FINGERS = 10
REPLICA_CS_FINGERS = 42
REPLICA_HV_FINGERS = 28


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty rectangle on {layer} at {x0}, {y0}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Fill a region with a centred array of square cuts, at least one"""
        def positions(low, high):
            count = max(1, int((high - low + space + 1e-9) // (size + space)))
            span = count * size + (count - 1) * space
            start = snap((low + high - span) / 2)
            return [start + index * (size + space) for index in range(count)]
        for x in positions(x0, x1):
            for y in positions(y0, y1):
                self.rect(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        for purpose in (LABEL[layer], PIN[layer]):
            self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=purpose[0], texttype=purpose[1]))


def strips(fingers, length, drain, source, drain_first):
    """x of each strip's left edge and width, and each gate's left edge, from x = 0.

    Strips alternate drain and source, starting with a drain or a source.
    """
    strip_x, widths, gates = [], [], []
    x = 0.0
    for index in range(fingers + 1):
        is_drain = (index % 2 == 0) == drain_first
        width = drain if is_drain else source
        strip_x.append(x)
        widths.append(width)
        x += width
        if index < fingers:
            gates.append(x)
            x += length
    return strip_x, widths, gates, x


class Row:
    """One island of fingers in a row, with a dummy finger at each end"""

    def __init__(self, x, fingers, length, drain, source, drain_first):
        # a dummy finger at each end, both its strips on the net of the island's end strip
        self.length = length
        inner_x, inner_w, inner_g, inner_span = strips(fingers, length, drain, source, drain_first)
        end = drain if drain_first else source
        self.strip_x = [x] + [x + end + length + value for value in inner_x] + \
            [x + end + length + inner_span + length]
        self.strip_w = [end] + inner_w + [end]
        self.gate_x = [x + end] + [x + end + length + value for value in inner_g] + \
            [x + end + length + inner_span]
        self.right = x + 2 * (end + length) + inner_span
        self.left = x

    def centre(self, index):
        return self.strip_x[index] + self.strip_w[index] / 2

    def active_gates(self):
        return self.gate_x[1:-1]


def draw():
    top = Drawing("lograd_core")
    rect = top.rect

    # pitch of a unit, equal in both rows
    unit = UNIT_CS_FINGERS / 2 * (2 * CS_L + CS_DRAIN + CS_SOURCE)
    unit_hv = UNIT_HV_FINGERS / 2 * (2 * HV_L + HV_DRAIN + HV_SOURCE)
    assert abs(unit - unit_hv) < 1e-6, "unit pitches differ between the rows"

    # vertical plan, bottom to top
    ring = 0.41
    y_ring = 0.0
    y_gate_bar = y_ring + ring + 1.2
    bar = 0.33
    y_vss = y_gate_bar + bar + 0.5
    vss_height = 1.6
    y_cs = y_vss + vss_height + 0.4
    y_mid = y_cs + CS_W + 0.5
    mid_height = 0.6
    y_lines = y_mid + mid_height + 0.5
    line_height, line_space = 0.5, 0.35
    line_names = ["cas4", "cas2", "cas1", "rep_cas"]
    y_hv_bar = y_lines + len(line_names) * (line_height + line_space) + 0.25
    y_hv = y_hv_bar + bar + 0.4
    y_drain = y_hv + HV_W + 0.5
    drain_height = 1.6
    y_top_ring = y_drain + drain_height + 0.8

    # horizontal plan: p side, replica, n side, each with its own islands in both rows
    side_cs_fingers = UNIT_CS_FINGERS * len(ORDER)
    side_hv_fingers = UNIT_HV_FINGERS * len(ORDER)
    margin = ring + 2.0
    gap = 2.4

    def island_pair(x, cs_fingers, hv_fingers):
        # align the first unit boundary of both rows: the cs row starts on a source strip,
        # the hv row on a drain strip, and each boundary lies at the centre of that strip
        cs = Row(x, cs_fingers, CS_L, CS_DRAIN, CS_SOURCE, False)
        boundary = cs.centre(1)
        hv_x = boundary - (HV_DRAIN + HV_L + HV_DRAIN / 2)
        hv = Row(hv_x, hv_fingers, HV_L, HV_DRAIN, HV_SOURCE, True)
        shift = max(0.0, x - min(cs.left, hv.left))
        if shift:
            cs = Row(x + shift, cs_fingers, CS_L, CS_DRAIN, CS_SOURCE, False)
            hv = Row(hv_x + shift, hv_fingers, HV_L, HV_DRAIN, HV_SOURCE, True)
        return cs, hv, max(cs.right, hv.right)

    cs_p, hv_p, right = island_pair(margin, side_cs_fingers, side_hv_fingers)
    cs_r, hv_r, right = island_pair(right + gap, REPLICA_CS_FINGERS, REPLICA_HV_FINGERS)
    cs_n, hv_n, right = island_pair(right + gap, side_cs_fingers, side_hv_fingers)
    width = right + margin
    height = y_top_ring + ring

    # substrate tap ring
    for x0, y0, x1, y1 in ((0, 0, width, ring), (0, height - ring, width, height),
                           (0, ring, ring, height - ring), (width - ring, ring, width, height - ring)):
        rect(TAP, x0, y0, x1, y1)
        rect(LI, x0, y0, x1, y1)
        rect(MET1, x0, y0, x1, y1)
        top.cuts(LICON, LICON_SIZE, LICON_SPACE, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        top.cuts(MCON, MCON_SIZE, MCON_SPACE, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)
    rect(PSDM, -0.125, -0.125, width + 0.125, ring + 0.125)
    rect(PSDM, -0.125, height - ring - 0.125, width + 0.125, height + 0.125)
    rect(PSDM, -0.125, -0.125, ring + 0.125, height + 0.125)
    rect(PSDM, width - ring - 0.125, -0.125, width + 0.125, height + 0.125)

    # implants and the thick-oxide marker
    islands_cs = (cs_p, cs_r, cs_n)
    islands_hv = (hv_p, hv_r, hv_n)
    cs_left, cs_right = min(r.left for r in islands_cs), max(r.right for r in islands_cs)
    hv_left, hv_right = min(r.left for r in islands_hv), max(r.right for r in islands_hv)
    rect(NSDM, cs_left - 0.125, y_cs - 0.125, cs_right + 0.125, y_cs + CS_W + 0.125)
    rect(NSDM, hv_left - 0.125, y_hv - 0.125, hv_right + 0.125, y_hv + HV_W + 0.125)
    rect(HVI, hv_left - 0.185, y_hv - 0.185, hv_right + 0.185, y_hv + HV_W + 0.185)
    rect(HVNTM, hv_left - 0.185, y_hv - 0.185, hv_right + 0.185, y_hv + HV_W + 0.185)

    # vss strap under the common-source row, met1 joined to the ring's sides, met2 above it
    rect(MET1, 0, y_vss, width, y_vss + vss_height)
    rect(MET2, 0, y_vss, width, y_vss + vss_height)
    top.cuts(VIA1, VIA1_SIZE, VIA1_SPACE, 0.06, y_vss + 0.09, width - 0.06, y_vss + vss_height - 0.09)

    def finger_array(row, y, finger_width):
        """Diffusion, gates, strip contacts and the strips' met1 of one island"""
        rect(DIFF, row.left, y, row.right, y + finger_width)
        for index, x in enumerate(row.strip_x):
            w = row.strip_w[index]
            centre = x + w / 2
            top.cuts(LICON, LICON_SIZE, LICON_SPACE, centre - 0.085, y + 0.12, centre + 0.085,
                     y + finger_width - 0.12)
            rect(LI, centre - 0.085, y - 0.02, centre + 0.085, y + finger_width + 0.02)
            top.cuts(MCON, MCON_SIZE, MCON_SPACE, centre - 0.085, y + 0.06, centre + 0.085,
                     y + finger_width - 0.06)

    # common-source islands: gates to the bar below, sources down to vss, drains up to midp
    gate_nets = {id(cs_p): "gp", id(cs_r): "rep_g", id(cs_n): "gn"}
    for row in islands_cs:
        finger_array(row, y_cs, CS_W)
        gates = row.active_gates()
        for x in gates:
            rect(POLY, x, y_gate_bar, x + CS_L, y_cs + CS_W + 0.13)
        # gate bar with a contact under every finger
        x0, x1 = gates[0] - 0.1, gates[-1] + CS_L + 0.1
        rect(POLY, x0, y_gate_bar, x1, y_gate_bar + bar)
        rect(LI, x0, y_gate_bar, x1, y_gate_bar + bar)
        rect(MET1, x0, y_gate_bar, x1, y_gate_bar + bar)
        rect(NPC, x0 - 0.1, y_gate_bar - 0.02, x1 + 0.1, y_gate_bar + bar + 0.02)
        for x in gates:
            centre = x + CS_L / 2
            rect(LICON, centre - 0.085, y_gate_bar + 0.08, centre + 0.085, y_gate_bar + 0.25)
            rect(MCON, centre - 0.085, y_gate_bar + 0.08, centre + 0.085, y_gate_bar + 0.25)
        # gate bus on met2, entering from below across the ring
        rect(MET2, x0, y_gate_bar - 0.135, x1, y_gate_bar + bar + 0.135)
        for x in gates[::2]:
            centre = x + CS_L / 2
            rect(VIA1, centre - 0.075, y_gate_bar + 0.09, centre + 0.075, y_gate_bar + 0.24)
        net = gate_nets[id(row)]
        middle = (x0 + x1) / 2
        rect(MET2, middle - 0.5, -0.0, middle + 0.5, y_gate_bar)
        top.label(MET2, net, middle, 0.2, middle - 0.5, 0.0, middle + 0.5, 0.4)
        # dummy gates, contacted to the vss strap
        for x in (row.gate_x[0], row.gate_x[-1]):
            rect(POLY, x, y_vss + 0.3, x + CS_L, y_cs + CS_W + 0.13)
            centre = x + CS_L / 2
            rect(POLY, centre - 0.165, y_vss + 0.3, centre + 0.165, y_vss + 0.3 + bar)
            rect(NPC, centre - 0.265, y_vss + 0.28, centre + 0.265, y_vss + 0.35 + bar)
            rect(LICON, centre - 0.085, y_vss + 0.38, centre + 0.085, y_vss + 0.55)
            rect(LI, centre - 0.165, y_vss + 0.3, centre + 0.165, y_vss + 0.3 + bar)
            rect(MCON, centre - 0.085, y_vss + 0.38, centre + 0.085, y_vss + 0.55)
        # source strips down into the strap, drain strips up into their midp straps
        for index, x in enumerate(row.strip_x):
            centre = x + row.strip_w[index] / 2
            is_drain = index % 2 == 0 and 0 < index < len(row.strip_x) - 1
            if is_drain:
                rect(MET1, centre - 0.115, y_cs, centre + 0.115, y_mid + mid_height)
            else:
                rect(MET1, centre - 0.115, y_vss, centre + 0.115, y_cs + CS_W)

    # cascode islands: gates to a bar below, per unit, sources down to midp, drains up
    for row in islands_hv:
        finger_array(row, y_hv, HV_W)
        for index, x in enumerate(row.strip_x):
            centre = x + row.strip_w[index] / 2
            is_source = index % 2 == 0 and 0 < index < len(row.strip_x) - 1
            if is_source:
                rect(MET1, centre - 0.115, y_mid, centre + 0.115, y_hv + HV_W)
            else:
                rect(MET1, centre - 0.115, y_hv, centre + 0.115, y_drain + drain_height)
        # dummy gates on the drain strap, so that every terminal of a dummy is on one net
        for x in (row.gate_x[0], row.gate_x[-1]):
            rect(POLY, x, y_hv - 0.2, x + HV_L, y_drain + drain_height)
            centre = x + HV_L / 2
            y_contact = y_drain + (drain_height - bar) / 2
            rect(NPC, centre - 0.35, y_contact - 0.1, centre + 0.35, y_contact + bar + 0.1)
            rect(LICON, centre - 0.085, y_contact + 0.08, centre + 0.085, y_contact + 0.25)
            rect(LI, centre - 0.25, y_contact, centre + 0.25, y_contact + bar)
            rect(MCON, centre - 0.085, y_contact + 0.08, centre + 0.085, y_contact + 0.25)

    # cascode gate lines on met3, each unit's gate bar tapped onto its own line
    line_y = {name: y_lines + index * (line_height + line_space) for index, name in enumerate(line_names)}
    for name in line_names[:3]:
        y = line_y[name]
        rect(MET3, ring, y, width - ring, y + line_height)
        top.label(MET3, name, ring + 1.0, y + line_height / 2, ring + 0.5, y, ring + 1.5, y + line_height)
    replica_line = line_y["rep_cas"]
    rect(MET3, hv_r.left, replica_line, hv_r.right, replica_line + line_height)
    top.label(MET3, "rep_cas", (hv_r.left + hv_r.right) / 2, replica_line + line_height / 2,
              hv_r.left + 1, replica_line, hv_r.left + 2, replica_line + line_height)

    def gate_bar(row, first, last, line):
        """Poly bar under fingers first..last, tapped at the drain strips between them"""
        gates = row.gate_x[first:last + 1]
        x0, x1 = gates[0], gates[-1] + HV_L
        rect(POLY, x0, y_hv_bar, x1, y_hv_bar + bar)
        for x in gates:
            rect(POLY, x, y_hv_bar, x + HV_L, y_hv + HV_W + 0.2)
            centre = x + HV_L / 2
            rect(LICON, centre - 0.085, y_hv_bar + 0.08, centre + 0.085, y_hv_bar + 0.25)
        rect(LI, x0, y_hv_bar, x1, y_hv_bar + bar)
        y_line = line_y[line]
        for strip in range(first + 2, last, 2):
            centre = row.centre(strip)
            rect(MCON, centre - 0.085, y_hv_bar + 0.08, centre + 0.085, y_hv_bar + 0.25)
            rect(MET1, centre - 0.13, y_hv_bar, centre + 0.13, y_hv_bar + bar)
            rect(VIA1, centre - 0.075, y_hv_bar + 0.09, centre + 0.075, y_hv_bar + 0.24)
            rect(MET2, centre - 0.15, y_line + 0.05, centre + 0.15, y_hv_bar + bar + 0.02)
            rect(VIA2, centre - 0.1, y_line + 0.15, centre + 0.1, y_line + 0.35)

    for row in islands_hv:
        rect(NPC, row.gate_x[1] - 0.1, y_hv_bar - 0.1, row.gate_x[-2] + HV_L + 0.1, y_hv_bar + bar + 0.1)
    for row in (hv_p, hv_n):
        for position, segment in enumerate(ORDER):
            first = 1 + position * UNIT_HV_FINGERS
            gate_bar(row, first, first + UNIT_HV_FINGERS - 1, f"cas{segment}")
    gate_bar(hv_r, 1, REPLICA_HV_FINGERS, "rep_cas")

    # midp straps: each unit joins its own common-source drains and cascode sources
    def midp(cs_row, hv_row, first_cs, last_cs, first_hv, last_hv):
        x0 = min(cs_row.centre(first_cs), hv_row.centre(first_hv)) - 0.115
        x1 = max(cs_row.centre(last_cs), hv_row.centre(last_hv)) + 0.115
        rect(MET1, x0, y_mid, x1, y_mid + mid_height)

    for cs_row, hv_row in ((cs_p, hv_p), (cs_n, hv_n)):
        for position in range(len(ORDER)):
            first_cs = 1 + position * UNIT_CS_FINGERS + 1
            first_hv = 1 + position * UNIT_HV_FINGERS + 1
            midp(cs_row, hv_row, first_cs, first_cs + UNIT_CS_FINGERS - 2,
                 first_hv, first_hv + UNIT_HV_FINGERS - 2)
    midp(cs_r, hv_r, 2, REPLICA_CS_FINGERS, 2, REPLICA_HV_FINGERS)

    # drain straps above the cascodes, met1, met2 and met3, leaving from the top
    drain_nets = {id(hv_p): "dp", id(hv_r): "rep_d", id(hv_n): "dn"}
    for row in islands_hv:
        x0, x1 = row.centre(0) - 0.115, row.centre(len(row.strip_x) - 1) + 0.115
        y0, y1 = y_drain, y_drain + drain_height
        rect(MET1, x0, y0, x1, y1)
        rect(MET2, x0, y0, x1, y1)
        rect(MET3, x0, y0, x1, y1)
        top.cuts(VIA1, VIA1_SIZE, VIA1_SPACE, x0 + 0.06, y0 + 0.09, x1 - 0.06, y1 - 0.09)
        top.cuts(VIA2, VIA2_SIZE, VIA2_SPACE, x0 + 0.07, y0 + 0.09, x1 - 0.07, y1 - 0.09)
        middle = (x0 + x1) / 2
        rect(MET3, middle - 1.0, y1, middle + 1.0, height)
        top.label(MET3, drain_nets[id(row)], middle, height - 0.2, middle - 1.0, height - 0.4,
                  middle + 1.0, height)

    top.label(MET1, "vss", 5.0, ring / 2, 4.5, 0.05, 5.5, ring - 0.05)
    return top.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "lograd_core.gds"))
    options = parser.parse_args()
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    cell = draw()
    library = gdstk.Library("lograd", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"draw_core: lograd_core is {x1 - x0:.2f} um x {y1 - y0:.2f} um, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
