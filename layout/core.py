# Drawn core leaves

import json
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID_NM = 5

# sense_core's unit sizes, w and l in um, as in ip/sense_core.spice
SENSE_CORE_UNITS = {
    "HP": (10.5, 20.0),
    "HN": (2.0, 1.0),
    "MN": (4.0, 16.0),
    "CL": (1.0, 1.0),
    "MK0": (1.0, 4.0),
    "MK": (4.0, 4.0),
    "CN": (10.0, 10.0),
}

# GDS layers
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
DEEP_NWELL = (64, 18)
THICK_OXIDE = (75, 20)
HV_NMOS_IMPLANT = (125, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
PRECISION_RESISTOR = (86, 20)
NITRIDE_CUT = (95, 20)
NPLUS = (93, 44)
PPLUS = (94, 20)
LICON = (66, 44)
LOCAL = (67, 20)
MCON = (67, 44)
METAL1 = (68, 20)
METAL1_RESISTOR = (68, 13)
VIA1 = (68, 44)
METAL2 = (69, 20)
VIA2 = (69, 44)
METAL3 = (70, 20)
VIA3 = (70, 44)
METAL4 = (71, 20)
MIM_TOP = (89, 44)
# The kit's waffle-drop layers, each with the drawn layers whose fill it keeps out
FILL_BLOCKS = {
    (62, 24): [METAL1],
    (105, 52): [METAL2],
    (107, 24): [METAL3],
    (112, 4): [METAL4, MIM_TOP],
}
FILL_BLOCK_CLEARANCE = 0.5

LABELS = {LOCAL: (67, 5), METAL1: (68, 5), METAL2: (69, 5), METAL3: (70, 5), METAL4: (71, 5)}

# Cuts: size, space and the metal's inset around them
LICON_CUT = (0.17, 0.17)
MCON_CUT = (0.17, 0.19)
VIA1_CUT = (0.15, 0.17)
VIA2_CUT = (0.20, 0.20)
VIA3_CUT = (0.20, 0.20)
VIA_INSET = 0.10

# res_high_po unit
RESISTOR_WIDTH = 2.85
RESISTOR_HEAD = 2.08
RESISTOR_SLOT = (0.19, 2.0)
RESISTOR_SLOT_SPACE = 0.52
# Body as drawn in 66/13. Magic reports l equal to it: its xhrpoly is 0.16 um shorter and it adds 0.16 back.
RESISTOR_BODY = 20.7

# MOS rows
GATE_TO_CONTACT = 0.08
POLY_CONTACT_TO_DIFF = 0.25
POLY_OVERHANG = 0.2
GATE_CONTACT_ROWS = 2
GATE_PAD = GATE_CONTACT_ROWS * 0.17 + (GATE_CONTACT_ROWS - 1) * 0.17

# Wells and rings of HV devices
HV_TAP_TO_DEVICE = 0.6
HV_RING = 0.5
HV_NWELL_OVER_TAP = 0.4
HV_TAP_TO_TAP = 0.8
THICK_OXIDE_MARGIN = 0.3

# Deep n-well: its n-well ring reaches 0.4 um outside and at least 1.03 um inside it; keep any
# other n-well 4.5 um from the deep n-well
DEEP_NWELL_RING = 2.0
NWELL_OVER_DEEP_NWELL = 0.4


def nm(value):
    return int(round(value * 1000 / GRID_NM)) * GRID_NM


class Leaf:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.terminals = {}
        self.fill_areas = []

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((nm(x0), nm(x1)))
        bottom, top = sorted((nm(y0), nm(y1)))
        self.shapes(layer).insert(db.Box(left, bottom, right, top))
        return (left / 1000, bottom / 1000, right / 1000, top / 1000)

    def terminal(self, name, layer, x0, y0, x1, y1):
        """a named contact area on one conductor, for the path resistances; a name may gather boxes"""
        entry = self.terminals.setdefault(name, {"layer": list(layer), "boxes": []})
        if entry["layer"] != list(layer):
            raise ValueError(f"{self.name}: terminal {name} on two layers")
        entry["boxes"].append([x0, y0, x1, y1])

    def label(self, layer, text, x, y):
        self.shapes(LABELS[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))
        self.terminal(f"pin:{text}", layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        print(f"  {self.name}: pin {text} on {layer[0]}/{layer[1]} at ({x:.2f}, {y:.2f})")

    def cuts(self, layer, x0, y0, x1, y1, cut):
        size, space = cut
        pitch = size + space
        columns = int((x1 - x0 + space) / pitch + 1e-6)
        rows = int((y1 - y0 + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"{self.name}: no room for a {layer} cut in {x0, y0, x1, y1}")
        left = x0 + (x1 - x0 - (columns * pitch - space)) / 2
        bottom = y0 + (y1 - y0 - (rows * pitch - space)) / 2
        left = nm(left) / 1000
        bottom = nm(bottom) / 1000
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def size(self):
        box = self.cell.dbbox()
        return box.width(), box.height()

    def block_fill(self):
        """Magic reads the waffle-drop layers as obstructions that replace the shapes under them, and
        checks their spacing to metal, so each is drawn only in its layers' empty space, clear of
        their shapes: that space is where a fill generator would put its fill."""
        for what, (x0, y0, x1, y1) in self.fill_areas:
            area = db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
            for block, layers in FILL_BLOCKS.items():
                drawn = db.Region()
                for layer in layers:
                    drawn += db.Region(self.shapes(layer))
                keep_out = drawn.sized(nm(FILL_BLOCK_CLEARANCE))
                self.shapes(block).insert((area - keep_out).merged())
            print(f"  {self.name}: fill blocked over {what}, {x1 - x0:.2f} x {y1 - y0:.2f} um")

    def write(self, path):
        self.block_fill()
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        if self.terminals:
            with open(path.replace(".gds", ".terminals.json"), "w") as handle:
                json.dump(self.terminals, handle, indent=1)
        width, height = self.size()
        print(f"{self.name}: {width:.2f} x {height:.2f} um written to {os.path.relpath(path, ROOT)}")


# Contacts and vias

def metal1_to_metal2(leaf, x0, y0, x1, y1):
    leaf.box(METAL1, x0, y0, x1, y1)
    leaf.box(METAL2, x0, y0, x1, y1)
    return leaf.cuts(VIA1, x0 + VIA_INSET, y0 + VIA_INSET, x1 - VIA_INSET, y1 - VIA_INSET, VIA1_CUT)


def metal2_to_metal3(leaf, x0, y0, x1, y1):
    leaf.box(METAL2, x0, y0, x1, y1)
    leaf.box(METAL3, x0, y0, x1, y1)
    return leaf.cuts(VIA2, x0 + VIA_INSET, y0 + VIA_INSET, x1 - VIA_INSET, y1 - VIA_INSET, VIA2_CUT)


# Devices

def poly_resistor(leaf, x, y, body=RESISTOR_BODY, width=RESISTOR_WIDTH, implants=True):
    """res_high_po unit centred at (x, y), body vertical; returns its lower and upper metal1 head pads"""
    half = width / 2
    end = body / 2 + RESISTOR_HEAD
    leaf.box(POLY, x - half, y - end, x + half, y + end)
    leaf.box(POLY_RESISTOR, x - half, y - body / 2, x + half, y + body / 2)
    if implants:
        resistor_implants(leaf, x - half, y - end, x + half, y + end)

    # Slot the heads
    slot_width, slot_length = RESISTOR_SLOT
    pitch = slot_width + RESISTOR_SLOT_SPACE
    slots = int((width - 0.53 + RESISTOR_SLOT_SPACE) / pitch + 1e-6)
    first = x - (slots * pitch - RESISTOR_SLOT_SPACE) / 2
    pads = []
    for side in (-1, 1):
        inner = y + side * body / 2
        for slot in range(slots):
            left = first + slot * pitch
            leaf.box(LICON, left, inner, left + slot_width, inner + side * slot_length)

        # Cover each head with local interconnect and metal1
        leaf.box(LOCAL, x - half, inner - side * 0.08, x + half, y + side * end)
        pad = (x - half + 0.02, min(inner - side * 0.025, y + side * (end - 0.06)),
               x + half - 0.02, max(inner - side * 0.025, y + side * (end - 0.06)))
        leaf.box(METAL1, *pad)
        leaf.cuts(MCON, pad[0] + 0.06, pad[1] + 0.06, pad[2] - 0.06, pad[3] - 0.06, MCON_CUT)
        pads.append(pad)
    return pads


def strip_plan(start, gates, length):
    """along one diffusion from start: its length, each source or drain strip's contact centre, and
    each gate's start"""
    end_strip = GATE_TO_CONTACT + 0.17 + 0.06
    inner_strip = 2 * GATE_TO_CONTACT + 0.17
    total = 2 * end_strip + (gates - 1) * inner_strip + gates * length
    centres, gate_starts = [], []
    position = start
    for index in range(gates + 1):
        strip = end_strip if index in (0, gates) else inner_strip
        if index == 0:
            centres.append(position + 0.06 + 0.085)
        elif index == gates:
            centres.append(position + GATE_TO_CONTACT + 0.085)
        else:
            centres.append(position + strip / 2)
        if index < gates:
            gate_starts.append(position + strip)
        position += strip + length
    return total, centres, gate_starts


def implants(leaf, kind, thick, x0, y0, x1, y1):
    """the diffusion's select implant, and the HV n-implant over a thick-oxide nfet"""
    implant = PPLUS if kind == "p" else NPLUS
    leaf.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if thick and kind == "n":
        leaf.box(HV_NMOS_IMPLANT, x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)


def gate_contact(low, high, after):
    """Contact and poly extents of a gate contacted beside the diffusion low..high, past high or below low."""
    if after:
        contact_low = high + POLY_CONTACT_TO_DIFF
        contact_high = contact_low + GATE_PAD
        return contact_low, contact_high, low - POLY_OVERHANG, contact_high + 0.08
    contact_high = low - POLY_CONTACT_TO_DIFF
    contact_low = contact_high - GATE_PAD
    return contact_low, contact_high, contact_low - 0.08, high + POLY_OVERHANG


def mos_row(leaf, x, y, nets, width, length, kind="p", thick=True, gate_side="top"):
    """one diffusion with len(nets) - 1 gates from its lower left corner (x, y), gates vertical;
    nets names each source or drain strip from left to right"""
    gates = len(nets) - 1
    total, centres, gate_starts = strip_plan(x, gates, length)
    leaf.box(DIFF, x, y, x + total, y + width)
    implants(leaf, kind, thick, x, y, x + total, y + width)

    # Contact each strip on a column of licons up to metal1
    strips = []
    for centre, net in zip(centres, nets):
        leaf.cuts(LICON, centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1, LICON_CUT)
        leaf.box(LOCAL, centre - 0.085, y + 0.02, centre + 0.085, y + width - 0.02)
        leaf.box(METAL1, centre - 0.2, y + 0.02, centre + 0.2, y + width - 0.02)
        leaf.cuts(MCON, centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1, MCON_CUT)
        strips.append((centre, net))

    # Draw the gates and contact them on one side
    gate_boxes = []
    contact_low, contact_high, poly_low, poly_high = gate_contact(y, y + width, gate_side == "top")
    for left in gate_starts:
        leaf.box(POLY, left, poly_low, left + length, poly_high)
        leaf.cuts(LICON, left + 0.1, contact_low, left + length - 0.1, contact_high, LICON_CUT)
        leaf.box(NITRIDE_CUT, left, contact_low - 0.1, left + length, contact_high + 0.1)
        leaf.box(LOCAL, left + 0.02, contact_low, left + length - 0.02, contact_high)
        leaf.cuts(MCON, left + 0.1, contact_low, left + length - 0.1, contact_high, MCON_CUT)
        gate_boxes.append((left, left + length))
    bus = leaf.box(METAL1, x, contact_low - 0.03, x + total, contact_high + 0.03)
    print(f"  {leaf.name}: {'HV ' if thick else ''}{kind}fet row w={width} l={length} x {gates} at ({x:.2f}, {y:.2f})")
    return {
        "strips": strips,
        "gates": gate_boxes,
        "gate_bus": bus,
        "box": (x, min(poly_low, y), x + total, max(poly_high, y + width)),
        "diffusion": (x, y, x + total, y + width),
    }


def resistor_implants(leaf, x0, y0, x1, y1):
    """RPM, P+ and nitride cut over poly resistor bodies spanning x0..x1, y0..y1"""
    leaf.box(PRECISION_RESISTOR, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    leaf.box(PPLUS, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    leaf.box(NITRIDE_CUT, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def metal1_resistor(leaf, x0, y0, x1, y1, vertical=True):
    """res_generic_m1 body; its metal1 continues beyond the marker at both ends"""
    leaf.box(METAL1, x0, y0, x1, y1)
    leaf.box(METAL1_RESISTOR, x0, y0, x1, y1)
    width, length = (x1 - x0, y1 - y0) if vertical else (y1 - y0, x1 - x0)
    print(f"  {leaf.name}: metal1 resistor w={width:.2f} l={length:.2f}")
    return width, length


def tap_ring(leaf, x0, y0, x1, y1, width, kind):
    """substrate (kind p) or n-well (kind n) tap ring with outer edge x0..x1, y0..y1"""
    implant = PPLUS if kind == "p" else NPLUS
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    sides = {
        "l": (x0, y0, inner[0], y1),
        "r": (inner[2], y0, x1, y1),
        "b": (x0, y0, x1, inner[1]),
        "t": (x0, inner[3], x1, y1),
    }
    for side in sides.values():
        leaf.box(TAP, *side)
        leaf.box(LOCAL, *side)
        leaf.box(METAL1, *side)

    # Contact the sides between the corners
    margin = (width - 0.17) / 2
    leaf.cuts(LICON, x0 + margin, y0 + width + 0.1, inner[0] - margin, y1 - width - 0.1, LICON_CUT)
    leaf.cuts(LICON, inner[2] + margin, y0 + width + 0.1, x1 - margin, y1 - width - 0.1, LICON_CUT)
    leaf.cuts(LICON, x0 + 0.1, y0 + margin, x1 - 0.1, inner[1] - margin, LICON_CUT)
    leaf.cuts(LICON, x0 + 0.1, inner[3] + margin, x1 - 0.1, y1 - margin, LICON_CUT)
    for name, side in sides.items():
        if name in "lr":
            leaf.cuts(MCON, side[0] + margin, y0 + 0.1, side[2] - margin, y1 - 0.1, MCON_CUT)
        else:
            leaf.cuts(MCON, x0 + width + 0.25, side[1] + margin, x1 - width - 0.25, side[3] - margin, MCON_CUT)

    # Cover with the implant of the tap's own type
    leaf.box(implant, x0 - 0.125, y0 - 0.125, inner[0] + 0.125, y1 + 0.125)
    leaf.box(implant, inner[2] - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    leaf.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, inner[1] + 0.125)
    leaf.box(implant, x0 - 0.125, inner[3] - 0.125, x1 + 0.125, y1 + 0.125)
    print(f"  {leaf.name}: {kind} tap ring {x1 - x0:.2f} x {y1 - y0:.2f}")
    return inner


def fill_block(leaf, what, x0, y0, x1, y1):
    """keeps a chip's fill off a matched structure; drawn when the leaf is written"""
    leaf.fill_areas.append((what, (x0, y0, x1, y1)))


def deep_nwell(leaf, x0, y0, x1, y1):
    """deep n-well whose n-well ring, with its n-tap ring, encloses an isolated p-well x0..x1, y0..y1;
    returns the ring's outer edge"""
    ring = DEEP_NWELL_RING
    outer = (x0 - ring, y0 - ring, x1 + ring, y1 + ring)
    for side in ((outer[0], outer[1], x0, outer[3]), (x1, outer[1], outer[2], outer[3]),
                 (outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3])):
        leaf.box(NWELL, *side)
    leaf.box(DEEP_NWELL, outer[0] + NWELL_OVER_DEEP_NWELL, outer[1] + NWELL_OVER_DEEP_NWELL,
             outer[2] - NWELL_OVER_DEEP_NWELL, outer[3] - NWELL_OVER_DEEP_NWELL)
    margin = (ring - HV_RING) / 2
    tap_ring(leaf, outer[0] + margin, outer[1] + margin, outer[2] - margin, outer[3] - margin, HV_RING, "n")
    return outer


def metal3_to_metal4(leaf, x0, y0, x1, y1):
    leaf.box(METAL3, x0, y0, x1, y1)
    leaf.box(METAL4, x0, y0, x1, y1)
    return leaf.cuts(VIA3, x0 + VIA_INSET, y0 + VIA_INSET, x1 - VIA_INSET, y1 - VIA_INSET, VIA3_CUT)


def stack(leaf, x0, y0, x1, y1, low, high):
    """metal pads and vias over one box from metal level low up to level high"""
    steps = {1: metal1_to_metal2, 2: metal2_to_metal3, 3: metal3_to_metal4}
    return [steps[level](leaf, x0, y0, x1, y1) for level in range(low, high)]


def mos_column(leaf, x, y, nets, gates, width, length, kind="n", thick=True, pad_side="right"):
    """one diffusion of the given width from (x, y) with its gates stacked upward, gates horizontal;
    nets names each source or drain strip from the bottom, gates each gate's net; a run of gates on
    one net shares one metal1 pad beside the diffusion"""
    count = len(gates)
    if len(nets) != count + 1:
        raise ValueError(f"{leaf.name}: {len(nets)} strips for {count} gates")
    total, centres, gate_starts = strip_plan(y, count, length)
    leaf.box(DIFF, x, y, x + width, y + total)
    implants(leaf, kind, thick, x, y, x + width, y + total)

    # Contact each strip on a row of licons up to metal1
    strips = []
    for centre, net in zip(centres, nets):
        leaf.cuts(LICON, x + 0.1, centre - 0.085, x + width - 0.1, centre + 0.085, LICON_CUT)
        leaf.box(LOCAL, x + 0.02, centre - 0.085, x + width - 0.02, centre + 0.085)
        bar = leaf.box(METAL1, x + 0.02, centre - 0.2, x + width - 0.02, centre + 0.2)
        leaf.cuts(MCON, x + 0.1, centre - 0.085, x + width - 0.1, centre + 0.085, MCON_CUT)
        strips.append((net, bar))

    # Draw the gates and contact them beside the diffusion, on one side or on each gate's own
    sides = [pad_side] * count if isinstance(pad_side, str) else list(pad_side)
    spans = []
    left, right = x, x + width
    for net, side, bottom in zip(gates, sides, gate_starts):
        contact_low, contact_high, poly_low, poly_high = gate_contact(x, x + width, side == "right")
        left, right = min(left, poly_low), max(right, poly_high)
        leaf.box(POLY, poly_low, bottom, poly_high, bottom + length)
        leaf.cuts(LICON, contact_low, bottom + 0.1, contact_high, bottom + length - 0.1, LICON_CUT)
        leaf.box(NITRIDE_CUT, contact_low - 0.1, bottom, contact_high + 0.1, bottom + length)
        leaf.box(LOCAL, contact_low, bottom + 0.02, contact_high, bottom + length - 0.02)
        leaf.cuts(MCON, contact_low, bottom + 0.1, contact_high, bottom + length - 0.1, MCON_CUT)
        if spans and spans[-1][0] == net and spans[-1][3] == contact_low:
            spans[-1][2] = bottom + length
        else:
            spans.append([net, bottom, bottom + length, contact_low])
    pads = []
    for net, low, high, contact_low in spans:
        pads.append((net, leaf.box(METAL1, contact_low - 0.03, low, contact_low + GATE_PAD + 0.03, high)))
    print(f"  {leaf.name}: {'HV ' if thick else ''}{kind}fet column w={width} l={length} x {count} "
          f"at ({x:.2f}, {y:.2f})")
    return {
        "strips": strips,
        "pads": pads,
        "box": (left, y, right, y + total),
        "diffusion": (x, y, x + width, y + total),
    }


def tap_bar(leaf, x0, y0, x1, y1, kind):
    """tap strip contacted along its length up to metal1"""
    implant = PPLUS if kind == "p" else NPLUS
    leaf.box(TAP, x0, y0, x1, y1)
    leaf.box(LOCAL, x0, y0, x1, y1)
    leaf.box(METAL1, x0, y0, x1, y1)
    leaf.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:
        margin = (y1 - y0 - 0.17) / 2
        leaf.cuts(LICON, x0 + 0.1, y0 + margin, x1 - 0.1, y1 - margin, LICON_CUT)
        leaf.cuts(MCON, x0 + 0.1, y0 + margin, x1 - 0.1, y1 - margin, MCON_CUT)
    else:
        margin = (x1 - x0 - 0.17) / 2
        leaf.cuts(LICON, x0 + margin, y0 + 0.1, x1 - margin, y1 - 0.1, LICON_CUT)
        leaf.cuts(MCON, x0 + margin, y0 + 0.1, x1 - margin, y1 - 0.1, MCON_CUT)
    return (x0, y0, x1, y1)


def mim_cap(leaf, x, y, width, length):
    """cap_mim_m3_1 of width x length from (x, y): its top plate contacted up to metal4; the caller
    draws the metal3 bottom plate"""
    leaf.box(MIM_TOP, x, y, x + width, y + length)
    leaf.box(METAL4, x, y, x + width, y + length)
    vias = leaf.cuts(VIA3, x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2, VIA3_CUT)
    print(f"  {leaf.name}: mim cap w={width} l={length} at ({x:.2f}, {y:.2f}), {vias} via3")
    return (x, y, x + width, y + length)


# rarray

# Row order, left to right: instance, net at the lower head, net at the upper head.
# Each R_K pair runs down one unit and up the next, as R_L does, so its middle node is a short strap
# over the upper heads and R_K and R_L both carry half their units each way.
RARRAY_ROW = [
    ("XRD1", "vss", "vss"),
    ("XRL1", "vload", "nl1"),
    ("XRL2", "nl2", "nl1"),
    ("XRL3", "nl2", "nl3"),
    ("XRK1", "rsp", "ka"),
    ("XRL4", "nl4", "nl3"),
    ("XRK2", "va", "ka"),
    ("XRL5", "nl4", "nl5"),
    ("XRL6", "nl6", "nl5"),
    ("XRK3", "rsp", "kb"),
    ("XRL7", "nl6", "nl7"),
    ("XRK4", "va", "kb"),
    ("XRL8", "nl8", "nl7"),
    ("XRL9", "nl8", "nl9"),
    ("XRL10", "vss", "nl9"),
    ("XRD2", "vss", "vss"),
]
RARRAY_PITCH = 4.0
RARRAY_STUB = 1.2
RARRAY_VA_STUB = 2.0
RARRAY_RING = 0.5
# R_L's end pins, each carrying I_L
RARRAY_PIN = 2.0


def rarray():
    leaf = Leaf("rarray")
    pitch = RARRAY_PITCH
    half = RESISTOR_WIDTH / 2
    end = RESISTOR_BODY / 2 + RESISTOR_HEAD

    # Place the units, one row, bodies vertical
    heads = {}
    for index, (name, lower, upper) in enumerate(RARRAY_ROW):
        x = index * pitch
        body = RESISTOR_BODY
        heads[name] = poly_resistor(leaf, x, 0, body, implants=False)
        print(f"  rarray: {name} at x={x:.2f}, lower head {lower}, upper head {upper}, body {body:.2f}")
    last = (len(RARRAY_ROW) - 1) * pitch
    resistor_implants(leaf, -half, -end, last + half, end)

    def x_of(name):
        return [row[0] for row in RARRAY_ROW].index(name) * pitch

    def pad(name, side):
        return heads[name][0 if side == "lower" else 1]

    def span(*boxes):
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    # Strap neighbours on the same net at head level
    for first, second, side in [("XRL1", "XRL2", "upper"), ("XRL2", "XRL3", "lower"),
                                ("XRL5", "XRL6", "upper"), ("XRL8", "XRL9", "lower"),
                                ("XRL9", "XRL10", "upper")]:
        leaf.box(METAL1, *span(pad(first, side), pad(second, side)))

    # Levels of the tracks beside the heads
    rsp_track = (-14.5, -10.325)
    va_track = (-17.3, -14.8)
    link_track = (-19.6, -17.6)
    pin_bottom = -24.5
    k_track = (10.325, 14.5)
    upper_link_track = (14.8, 16.8)
    ring_top = 18.6

    # R_K upper heads: ka and kb links over the heads, no stubs
    for first, second in [("XRK1", "XRK2"), ("XRK3", "XRK4")]:
        left, right = pad(first, "upper"), pad(second, "upper")
        leaf.box(METAL2, left[0], k_track[0], right[2], k_track[1])
        for p in (left, right):
            metal1_to_metal2(leaf, *p)
        print(f"  rarray: R_K link {first}-{second} on metal2, {right[2] - left[0]:.2f} um")

    # R_L links that pass an R_K head go one track further out
    def link(first, second, side, track, width=RARRAY_STUB):
        ends = []
        for name in (first, second):
            p = pad(name, side)
            x = x_of(name)
            if side == "upper":
                leaf.box(METAL1, x - width / 2, p[3] - 0.1, x + width / 2, track[1])
            else:
                leaf.box(METAL1, x - width / 2, track[0], x + width / 2, p[1] + 0.1)
            metal1_to_metal2(leaf, x - width / 2, track[0], x + width / 2, track[1])
            ends.append(x)
        leaf.box(METAL2, ends[0] - width / 2, track[0], ends[1] + width / 2, track[1])

    link("XRL3", "XRL4", "upper", upper_link_track)
    link("XRL7", "XRL8", "upper", upper_link_track)
    link("XRL4", "XRL5", "lower", link_track)
    link("XRL6", "XRL7", "lower", link_track)

    # rsp: metal2 and metal3 over the lower heads, out to the bottom edge on metal3
    left, right = pad("XRK1", "lower"), pad("XRK3", "lower")
    leaf.box(METAL2, left[0], rsp_track[0], right[2], rsp_track[1])
    for p in (left, right):
        metal1_to_metal2(leaf, *p)
    vias = metal2_to_metal3(leaf, left[0], rsp_track[0], right[2], rsp_track[1])
    centre = (x_of("XRK2") + x_of("XRL5")) / 2
    leaf.box(METAL3, centre - 3.0, pin_bottom, centre + 3.0, rsp_track[1])
    leaf.label(METAL3, "rsp", centre, pin_bottom + 1.0)
    leaf.terminal("pin:rsp", METAL3, centre - 3.0, pin_bottom, centre + 3.0, pin_bottom + RARRAY_RING)
    print(f"  rarray: rsp strap {right[2] - left[0]:.2f} um on metal2 and metal3, {vias} via2")

    # va: stubs from the R_K lower heads down to a metal2 strap
    va_ends = []
    for name in ("XRK2", "XRK4"):
        p = pad(name, "lower")
        x = x_of(name)
        w = RARRAY_VA_STUB
        leaf.box(METAL1, x - w / 2, va_track[0], x + w / 2, p[1] + 0.1)
        metal1_to_metal2(leaf, x - w / 2, va_track[0], x + w / 2, va_track[1])
        va_ends.append(x)
    leaf.box(METAL2, va_ends[0] - RARRAY_VA_STUB / 2, va_track[0], va_ends[1] + RARRAY_VA_STUB / 2, va_track[1])

    # Cross the ring's lower side on metal2: every pin leaves metal1 above it
    crossing = pin_bottom + RARRAY_RING + 0.3

    def pin_down(net, x0, x1, top):
        leaf.box(METAL1, x0, crossing, x1, top)
        metal1_to_metal2(leaf, x0, crossing, x1, crossing + 0.8)
        leaf.box(METAL2, x0, pin_bottom, x1, crossing + 0.8)
        leaf.label(METAL2, net, (x0 + x1) / 2, pin_bottom + RARRAY_RING / 2)
        leaf.terminal(f"pin:{net}", METAL2, x0, pin_bottom, x1, pin_bottom + RARRAY_RING)

    # Kelvin tap: sense finger and force resistor leave the strap at one junction
    junction = x_of("XRK3") - 2.0
    metal1_to_metal2(leaf, junction, va_track[0], junction + 4.4, va_track[1])
    leaf.terminal("va.junction", METAL2, junction, va_track[0], junction + 4.4, va_track[1])
    force = metal1_resistor(leaf, junction, pin_bottom + 3.2, junction + 2.0, va_track[0])
    leaf.terminal("RVF.upper", METAL1, junction, va_track[0], junction + 2.0, va_track[0] + 0.1)
    leaf.terminal("RVF.lower", METAL1, junction, pin_bottom + 3.1, junction + 2.0, pin_bottom + 3.2)
    pin_down("vaf", junction, junction + 2.0, pin_bottom + 3.2)
    pin_down("va", junction + 3.0, junction + 4.4, va_track[0])
    print(f"  rarray: RVF w={force[0]:.2f} l={force[1]:.2f}")

    # R_L's ends straight down: vload from the first load unit, vlo, R_L's own foot, from the last
    for name, net in (("XRL1", "vload"), ("XRL10", "vlo")):
        p = pad(name, "lower")
        x = x_of(name)
        pin_down(net, x - RARRAY_PIN / 2, x + RARRAY_PIN / 2, p[1] + 0.1)

    # Substrate ring at vss, metal1 on every side
    ring = (-half - 1.0 - RARRAY_RING, pin_bottom, last + half + 1.0 + RARRAY_RING, ring_top)
    tap_ring(leaf, *ring, RARRAY_RING, "p")
    for name, x_edge in (("XRD1", ring[0]), ("XRD2", ring[2])):
        for side in ("lower", "upper"):
            p = pad(name, side)
            leaf.box(METAL1, min(p[0], x_edge), p[1], max(p[2], x_edge), p[3])
    leaf.label(METAL1, "vss", ring[0] + RARRAY_RING / 2, 0)
    fill_block(leaf, "the array", *ring)
    leaf.terminal("pin:vss", METAL1, ring[0], -0.25, ring[0] + RARRAY_RING, 0.25)

    # Terminals of the unit heads, for the path resistances
    for name, _, _ in RARRAY_ROW:
        for side in ("lower", "upper"):
            leaf.terminal(f"{name}.{side}", METAL1, *pad(name, side))
    return leaf


# sense_hp

# Strips of HP1 (A, drain dp1) and HP4 (B, drain dp4): ABBA above BAAB, sources shared
SENSE_HP_UPPER = ["dp1", "va", "dp4", "va", "dp1"]
SENSE_HP_LOWER = ["dp4", "va", "dp1", "va", "dp4"]
SENSE_HP_WIDTH = 21.0
SENSE_HP_LENGTH = 20.0


def sense_hp():
    leaf = Leaf("sense_hp")
    width, length = SENSE_HP_WIDTH, SENSE_HP_LENGTH

    # Place the lower row, the n-tap strip and the upper row
    lower = mos_row(leaf, 0, 0, SENSE_HP_LOWER, width, length, gate_side="bottom")
    strip_low = lower["box"][3] + 0.4
    strip_high = strip_low + HV_RING + 0.1
    upper_y = strip_high + 0.4 + POLY_OVERHANG
    upper = mos_row(leaf, 0, upper_y, SENSE_HP_UPPER, width, length, gate_side="top")
    for row in (lower, upper):
        y = row["diffusion"][1]
        for centre, net in row["strips"]:
            leaf.terminal(f"HP.{net}", METAL1, centre - 0.2, y + 0.02, centre + 0.2, y + width - 0.02)
    right = lower["diffusion"][2]

    # n-tap ring at va around both rows
    # The d3 line keeps 0.28 um from the 4 um source and drain buses (wide metal2 spacing).
    d3_left, d3_right = -1.9, -0.4
    ring = (d3_left - 0.5 - HV_RING, lower["box"][1] - HV_TAP_TO_DEVICE - HV_RING,
            right + 0.8 + HV_RING, upper["box"][3] + HV_TAP_TO_DEVICE + HV_RING)
    tap_ring(leaf, *ring, HV_RING, "n")
    leaf.box(TAP, ring[0], strip_low, ring[2], strip_high)
    leaf.box(LOCAL, ring[0], strip_low, ring[2], strip_high)
    leaf.box(METAL1, ring[0], strip_low, ring[2], strip_high)
    leaf.box(NPLUS, ring[0], strip_low - 0.125, ring[2], strip_high + 0.125)
    leaf.cuts(LICON, ring[0] + HV_RING + 0.1, strip_low + 0.1, ring[2] - HV_RING - 0.1, strip_high - 0.1, LICON_CUT)
    leaf.cuts(MCON, ring[0] + HV_RING + 0.1, strip_low + 0.1, ring[2] - HV_RING - 0.1, strip_high - 0.1, MCON_CUT)
    well = (ring[0] - HV_NWELL_OVER_TAP, ring[1] - HV_NWELL_OVER_TAP,
            ring[2] + HV_NWELL_OVER_TAP, ring[3] + HV_NWELL_OVER_TAP)
    leaf.box(NWELL, *well)
    print(f"  sense_hp: n-well at va {well[2] - well[0]:.2f} x {well[3] - well[1]:.2f} um")
    fill_block(leaf, "HP1 and HP4", *well)

    # Substrate ring at vss, thick oxide over all
    outer = (ring[0] - HV_TAP_TO_TAP - HV_RING, ring[1] - HV_TAP_TO_TAP - HV_RING,
             ring[2] + HV_TAP_TO_TAP + HV_RING, ring[3] + HV_TAP_TO_TAP + HV_RING)
    tap_ring(leaf, *outer, HV_RING, "p")
    leaf.box(THICK_OXIDE, outer[0] - THICK_OXIDE_MARGIN, outer[1] - THICK_OXIDE_MARGIN,
             outer[2] + THICK_OXIDE_MARGIN, outer[3] + THICK_OXIDE_MARGIN)
    leaf.label(METAL1, "vss", outer[0] + HV_RING / 2, (outer[1] + outer[3]) / 2)

    # Gates: both gate buses to d3 on metal2 at the left
    for row in (lower, upper):
        bus = row["gate_bus"]
        leaf.box(METAL1, d3_left, bus[1], bus[2], bus[3])
        metal1_to_metal2(leaf, d3_left, bus[1], d3_right, bus[3])
    leaf.box(METAL2, d3_left, lower["gate_bus"][1], d3_right, outer[3])
    leaf.label(METAL2, "d3", (d3_left + d3_right) / 2, outer[3] - HV_RING / 2)

    # Sources and drains: one metal2 bus a net over each row
    verticals = {"dp1": (right - 13.0, right - 9.5), "dp4": (right - 9.0, right - 5.5),
                 "va": (right - 5.0, right - 1.5)}
    for row in (lower, upper):
        y = row["diffusion"][1]
        levels = {"dp4": (y + 1.0, y + 5.0), "va": (y + 8.5, y + 12.5), "dp1": (y + 16.0, y + 20.0)}
        for net, (low, high) in levels.items():
            leaf.box(METAL2, 0.0, low, right, high)
            for centre, strip_net in row["strips"]:
                if strip_net == net:
                    metal1_to_metal2(leaf, centre - 0.2, low, centre + 0.2, high)
            metal2_to_metal3(leaf, *verticals[net][:1], low, verticals[net][1], high)

    # Bring dp1, dp4 and va to the upper edge on metal3
    for net, (left, right_edge) in verticals.items():
        leaf.box(METAL3, left, lower["diffusion"][1] + 1.0, right_edge, outer[3])
        leaf.label(METAL3, net, (left + right_edge) / 2, outer[3] - HV_RING / 2)
    left, right_edge = verticals["va"]
    metal1_to_metal2(leaf, left, ring[3] - HV_RING, right_edge, ring[3])
    metal2_to_metal3(leaf, left, ring[3] - HV_RING, right_edge, ring[3])
    return leaf


# sense_core

# Isolated p-well: n-well to device and tap, p-tap to diffusion, columns outside the ring
HOLE_MARGIN = 0.6
HOLE_TAP = 0.5
HOLE_TAP_GAP = 0.4
COLUMN_GAP = 1.0
TRACK = 0.6


def column_height(gates, length):
    return 2 * (GATE_TO_CONTACT + 0.23) + (gates - 1) * (2 * GATE_TO_CONTACT + 0.17) + gates * length


def pad_reach(width):
    """x extent of a column beside its diffusion's left edge, poly included, pad on the right"""
    return -POLY_OVERHANG, width + POLY_CONTACT_TO_DIFF + 0.51 + 0.08


def footprint(width):
    left, right = pad_reach(width)
    return right - left


def bottom_strip(column):
    return column["strips"][0][1]


def top_strip(column):
    return column["strips"][-1][1]


def strip_of(column, net, which=0):
    bars = [bar for strip_net, bar in column["strips"] if strip_net == net]
    return bars[which]


def isolated_pair(leaf, centres, y):
    """HN2 and HN3 centred at centres, each in an isolated p-well with its own p-tap, inside one deep
    n-well whose ring's lower edge is at y; HN1 and HN4 as two-gate columns above and below them"""
    w, l = SENSE_CORE_UNITS["HN"]
    reach = pad_reach(w)
    one = column_height(1, l)
    two = column_height(2, l)
    ring = DEEP_NWELL_RING
    hole_height = 2 * HOLE_MARGIN + HOLE_TAP + HOLE_TAP_GAP + one
    inner_bottom = y + ring
    inner_top = inner_bottom + hole_height
    holes = [(c - w / 2 - HOLE_MARGIN, inner_bottom, c - w / 2 + reach[1] + 0.5, inner_top) for c in centres]

    # Draw the deep n-well, its ring at vcasn, and the n-well strip between the p-wells
    outer = deep_nwell(leaf, holes[0][0], inner_bottom, holes[1][2], inner_top)
    leaf.box(NWELL, holes[0][2], inner_bottom, holes[1][0], inner_top)
    ring_metal = (outer[1] + (ring - HV_RING) / 2, outer[3] - (ring - HV_RING) / 2)

    # Draw the matched pair, each on its own p-tap
    pair = {}
    for centre, (name, drain, source) in zip(centres, (("XHN2", "g", "n2"), ("XHN3", "d3", "n3"))):
        x = centre - w / 2
        tap = tap_bar(leaf, x, inner_bottom + HOLE_MARGIN, x + w, inner_bottom + HOLE_MARGIN + HOLE_TAP, "p")
        device = mos_column(leaf, x, tap[3] + HOLE_TAP_GAP, [source, drain], ["vcasn"], w, l)
        leaf.terminal(f"{name}.sources", METAL1, *strip_of(device, source))
        leaf.terminal(f"{name}.drains", METAL1, *strip_of(device, drain))
        source_bar = strip_of(device, source)
        leaf.box(METAL1, x + 0.02, tap[3] - 0.1, x + w - 0.02, source_bar[1] + 0.1)
        pad = device["pads"][0][1]
        leaf.box(METAL1, pad[0], pad[1], pad[2], ring_metal[1] - HV_RING / 2)
        drain_bar = strip_of(device, drain)
        drain_y = (drain_bar[1] + drain_bar[3]) / 2
        stack(leaf, centre - TRACK / 2, drain_y - TRACK / 2, centre + TRACK / 2, drain_y + TRACK / 2, 1, 3)
        tap_y = (tap[1] + tap[3]) / 2
        stack(leaf, centre - TRACK / 2, tap_y - TRACK / 2, centre + TRACK / 2, tap_y + TRACK / 2, 1, 3)
        pair[name] = {"drain": (centre, drain_y), "source": (centre, tap_y)}
        print(f"  sense_core: {name} in its own p-well, body and source at {source}")

    # Draw the cascode columns, two gates each around a shared source strip
    lower = outer[1] - COLUMN_GAP - two
    upper = outer[3] + COLUMN_GAP
    columns = {}
    for centre, net, (above, below) in ((centres[0], ("dp1", "m1"), ("XHN1a/b", "XHN1c/d")),
                                        (centres[1], ("dp4", "iout"), ("XHN4a/b", "XHN4c/d"))):
        drain, source = net
        x = centre - w / 2
        for name, bottom, side in ((above, upper, "above"), (below, lower, "below")):
            column = mos_column(leaf, x, bottom, [drain, source, drain], ["vcasn", "vcasn"], w, l)
            pad = column["pads"][0][1]
            if side == "above":
                leaf.box(METAL1, pad[0], ring_metal[1] - HV_RING / 2, pad[2], pad[3])
            else:
                leaf.box(METAL1, pad[0], pad[1], pad[2], ring_metal[0] + HV_RING / 2)
            columns[name] = column
            device = name[:4]
            for strip_net, bar in column["strips"]:
                leaf.terminal(f"{device}.{'drains' if strip_net == drain else 'sources'}", METAL1, *bar)

    # Escape sources to the left and drains to the right, each onto a metal3 line
    middle = (centres[0] + centres[1]) / 2
    lines = {
        "m1": centres[0] - w / 2 - 1.7,
        "dp1": middle - 0.5,
        "iout": middle + 0.5,
        "dp4": centres[1] - w / 2 + reach[1] + 0.55,
    }
    spans = {net: [] for net in lines}
    for name, column in columns.items():
        drain, source = column["strips"][0][0], column["strips"][1][0]
        x = column["diffusion"][0]
        bar = strip_of(column, source)
        y_mid = (bar[1] + bar[3]) / 2
        metal1_to_metal2(leaf, x + 0.02, bar[1], x + 0.6, bar[3])
        line = lines[source]
        leaf.box(METAL2, line - TRACK / 2, bar[1], x + 0.6, bar[3])
        metal2_to_metal3(leaf, line - TRACK / 2, y_mid - TRACK / 2, line + TRACK / 2, y_mid + TRACK / 2)
        spans[source].append(y_mid)
        for which in (0, 1):
            bar = strip_of(column, drain, which)
            y_mid = (bar[1] + bar[3]) / 2
            metal1_to_metal2(leaf, x + w - 0.6, bar[1], x + w - 0.02, bar[3])
            line = lines[drain]
            leaf.box(METAL2, x + w - 0.6, bar[1], line + TRACK / 2, bar[3])
            metal2_to_metal3(leaf, line - TRACK / 2, y_mid - TRACK / 2, line + TRACK / 2, y_mid + TRACK / 2)
            spans[drain].append(y_mid)
    for net, line in lines.items():
        low, high = min(spans[net]) - TRACK / 2, max(spans[net]) + TRACK / 2
        leaf.box(METAL3, line - TRACK / 2, low, line + TRACK / 2, high)
    fill_block(leaf, "the cascode pair", *outer)
    print(f"  sense_core: deep n-well {outer[2] - outer[0] - 2 * NWELL_OVER_DEEP_NWELL:.2f} x "
          f"{outer[3] - outer[1] - 2 * NWELL_OVER_DEEP_NWELL:.2f} um at vcasn")
    return {
        "outer": outer,
        "pair": pair,
        "lines": lines,
        "spans": {net: (min(v), max(v)) for net, v in spans.items()},
        "box": (outer[0], lower, outer[2], upper + two),
    }


# Mirror row, left to right: instance (or a dummy) and its drain net; the gates are at m1
SENSE_CORE_MIRROR = [
    ("dummy", "vss"), ("XMNKa", "vsu"), ("XMNKb", "vsu"), ("XMN1a", "m1"), ("XMN1b", "m1"), ("XMN2", "n2"),
    ("XMN3", "n3"), ("XMN1c", "m1"), ("XMN1d", "m1"), ("XMNKc", "vsu"), ("XMNKd", "vsu"), ("dummy", "vss"),
]

# The offset pair's row, ABBA between dummies: instance, drain at the bottom strip, source at the top strip
SENSE_CORE_OFFSET = [
    ("dummy", "rsp", "rsp"), ("XHP2a", "g", "va"), ("XHP3a", "d3", "rsn"),
    ("XHP3b", "d3", "rsn"), ("XHP2b", "g", "va"), ("dummy", "rsp", "rsp"),
]

SENSE_CORE_RING = 0.5
SENSE_CORE_LINE = 1.0
# Keep each source riser under 3 um wide: wide metal1 needs 0.28 um to the gate pad beside it.
SOURCE_RISER = 2.0


def sense_core():
    leaf = Leaf("sense_core")
    units = SENSE_CORE_UNITS
    ring = SENSE_CORE_RING
    half = TRACK / 2

    def square(x, y, size=TRACK):
        return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def middle(box):
        return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def vertical(layer, x, y0, y1, width=TRACK):
        return leaf.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def horizontal(layer, y, x0, x1, width=TRACK):
        return leaf.box(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    # Set the column pitch from the wider of a mirror unit and an isolated p-well
    mn_w, mn_l = units["MN"]
    hn_w, hn_l = units["HN"]
    hole_width = HOLE_MARGIN + pad_reach(hn_w)[1] + 0.5
    pitch = max(footprint(mn_w), hole_width + 1.0) + 0.5
    count = len(SENSE_CORE_MIRROR)

    def centre(k):
        return (k - (count - 1) / 2) * pitch

    # Draw the mirror row in thin oxide, sources down to the guard ring
    mirror = []
    for k, (name, drain) in enumerate(SENSE_CORE_MIRROR):
        gate = "vss" if name == "dummy" else "m1"
        mirror.append(mos_column(leaf, centre(k) - mn_w / 2, 0.0, ["vss", drain], [gate], mn_w, mn_l, thick=False))
    mn_top = mirror[0]["diffusion"][3]
    drain_bar = [top_strip(unit) for unit in mirror]
    drain_y = (drain_bar[0][1] + drain_bar[0][3]) / 2
    ring_bottom = -0.6 - ring
    m1_bus = (drain_bar[0][3] + 0.35, drain_bar[0][3] + 0.95)
    vsu_track = (m1_bus[1] + 0.4, m1_bus[1] + 1.0)
    for unit, (name, drain) in zip(mirror, SENSE_CORE_MIRROR):
        if name != "dummy":
            leaf.terminal(f"{name[:4]}.drains", METAL1, *top_strip(unit))
    for k, (unit, (name, drain)) in enumerate(zip(mirror, SENSE_CORE_MIRROR)):
        source = bottom_strip(unit)
        leaf.box(METAL1, source[0], ring_bottom + ring / 2, source[2], source[3])
        pad = unit["pads"][0][1]
        if name == "dummy":
            leaf.box(METAL1, pad[0], ring_bottom + ring / 2, pad[2], pad[3])
            leaf.box(METAL1, drain_bar[k][0], pad[3] - 0.3, pad[2], drain_bar[k][3])
        else:
            leaf.box(METAL1, pad[0], pad[1], pad[2], m1_bus[1])
        if drain == "m1":
            leaf.box(METAL1, drain_bar[k][0], drain_bar[k][1], drain_bar[k][2], m1_bus[1])
        elif drain == "vsu":
            metal1_to_metal2(leaf, centre(k) - half, drain_bar[k][1], centre(k) + half, drain_bar[k][3])
            vertical(METAL2, centre(k), drain_bar[k][1], vsu_track[1])
        elif drain in ("n2", "n3"):
            stack(leaf, *square(centre(k), drain_y), 1, 3)
    active = [unit for unit, (name, _) in zip(mirror, SENSE_CORE_MIRROR) if name != "dummy"]
    for unit in active:
        leaf.terminal("MN.sources", METAL1, *bottom_strip(unit))
    leaf.box(METAL1, active[0]["diffusion"][0], m1_bus[0], active[-1]["pads"][0][1][2], m1_bus[1])
    vsu_columns = [centre(k) for k, (_, drain) in enumerate(SENSE_CORE_MIRROR) if drain == "vsu"]
    print(f"  sense_core: mirror row of {count} units at pitch {pitch:.2f} um")
    fill_block(leaf, "the mirror row", mirror[0]["box"][0] - 0.5, mirror[0]["box"][1] - 0.5,
               mirror[-1]["box"][2] + 0.5, mirror[0]["box"][3] + 0.5)

    # Set the lower substrate tap bar over the mirror's lines. The start-up sources tie to it, and without
    # it the lower cascode columns and the start-up devices are over 15 um from a p-tap (LU.2).
    tap_y = vsu_track[1] + 0.5

    # Place the isolated pair and the cascode columns above and below it
    low_columns = tap_y + HOLE_TAP + 0.6
    cascode_y = low_columns + column_height(2, hn_l) + COLUMN_GAP
    cascode = isolated_pair(leaf, (centre(count // 2 - 1), centre(count // 2)), cascode_y)
    cascode_top = cascode["box"][3]
    lines = cascode["lines"]

    # Reserve tracks above the cascodes
    tracks = {}
    for index, net in enumerate(("g", "d3", "dp4", "dp1")):
        low = cascode_top + 1.8 + index * 1.0
        tracks[net] = (low, low + TRACK)

    # Draw the offset pair in an n-well at rsp: drains down, sources up, pads on the right
    hp_w, hp_l = units["HP"]
    hp_pitch = footprint(hp_w) + 0.8
    hp_count = len(SENSE_CORE_OFFSET)
    hp_centres = [(j - (hp_count - 1) / 2) * hp_pitch for j in range(hp_count)]
    well_bottom = tracks["dp1"][1] + 0.5
    hp_ring_bottom = well_bottom + HV_NWELL_OVER_TAP
    g_bus = (hp_ring_bottom + HV_RING + 0.6, hp_ring_bottom + HV_RING + 1.2)
    hp_y = g_bus[1] + 0.6
    offset_units = []
    for j, (name, drain, source) in enumerate(SENSE_CORE_OFFSET):
        gate = "rsp" if name == "dummy" else "g"
        x = hp_centres[j] - hp_w / 2
        offset_units.append(mos_column(leaf, x, hp_y, [drain, source], [gate], hp_w, hp_l, kind="p"))
        if name != "dummy":
            leaf.terminal(f"{name[:4]}.drains", METAL1, *bottom_strip(offset_units[-1]))
    hp_top = offset_units[0]["diffusion"][3]
    hp_ring = (offset_units[0]["box"][0] - HV_TAP_TO_DEVICE - HV_RING, hp_ring_bottom,
               offset_units[-1]["box"][2] + HV_TAP_TO_DEVICE + HV_RING, hp_top + HV_TAP_TO_DEVICE + HV_RING)
    tap_ring(leaf, *hp_ring, HV_RING, "n")
    hp_well = (hp_ring[0] - HV_NWELL_OVER_TAP, hp_ring[1] - HV_NWELL_OVER_TAP,
               hp_ring[2] + HV_NWELL_OVER_TAP, hp_ring[3] + HV_NWELL_OVER_TAP)
    leaf.box(NWELL, *hp_well)
    print(f"  sense_core: n-well at rsp {hp_well[2] - hp_well[0]:.2f} x {hp_well[3] - hp_well[1]:.2f} um")
    fill_block(leaf, "the offset pair", *hp_well)

    # Tie the gates and HP2's drains to the g bus, the dummies to the ring
    g_units = [unit for unit, (name, _, _) in zip(offset_units, SENSE_CORE_OFFSET) if name != "dummy"]
    leaf.box(METAL1, g_units[0]["diffusion"][0], g_bus[0], g_units[-1]["pads"][0][1][2], g_bus[1])
    for j, (unit, (name, drain, source)) in enumerate(zip(offset_units, SENSE_CORE_OFFSET)):
        pad = unit["pads"][0][1]
        bottom, top = bottom_strip(unit), top_strip(unit)
        if name == "dummy":
            edge = hp_ring[0] + HV_RING / 2 if j == 0 else hp_ring[2] - HV_RING / 2
            for bar in (bottom, top):
                leaf.box(METAL1, min(bar[0], edge), bar[1], max(bar[2], edge), bar[3])
            leaf.box(METAL1, min(top[0], pad[0]), pad[3] - 0.3, max(top[2], pad[2]), top[3])
            if j > 0:
                leaf.box(METAL1, pad[0], pad[1], edge, pad[3])
            continue
        leaf.box(METAL1, pad[0], g_bus[0], pad[2], pad[1] + 0.3)
        if drain == "g":
            leaf.box(METAL1, bottom[0], g_bus[0], bottom[2], bottom[3])

    # Join HP3's drains on metal2
    d3_bars = [bottom_strip(unit) for unit, (_, drain, _) in zip(offset_units, SENSE_CORE_OFFSET) if drain == "d3"]
    d3_y = (d3_bars[0][1] + d3_bars[0][3]) / 2
    for bar in d3_bars:
        metal1_to_metal2(leaf, bar[0] + 0.5, bar[1], bar[2] - 0.5, bar[3])
    leaf.box(METAL2, d3_bars[0][0] + 0.5, d3_bars[0][1], d3_bars[-1][2] - 0.5, d3_bars[-1][3])

    # Raise the sources to matched buses over the ring. Each riser crosses the ring's metal1 on metal2 and
    # comes back to metal1 above it, so that the va risers pass under the rsn bus.
    landing = (hp_ring[3] + 0.3, hp_ring[3] + 1.1)
    rsn_bus = (landing[1] + 0.4, landing[1] + 0.4 + SENSE_CORE_LINE)
    va_bus = (rsn_bus[1] + 0.4, rsn_bus[1] + 0.4 + SENSE_CORE_LINE)
    va_centre = (va_bus[0] + va_bus[1]) / 2
    rsn_centre = (rsn_bus[0] + rsn_bus[1]) / 2
    va_bars = [top_strip(unit) for unit, (_, _, source) in zip(offset_units, SENSE_CORE_OFFSET) if source == "va"]
    rsn_bars = [top_strip(unit) for unit, (_, _, source) in zip(offset_units, SENSE_CORE_OFFSET) if source == "rsn"]
    bus_span = (va_bars[0][0], va_bars[-1][2])
    for bars, bus in ((va_bars, va_bus), (rsn_bars, rsn_bus)):
        leaf.box(METAL2, bus_span[0], bus[0], bus_span[1], bus[1])
        for bar in bars:
            x0, x1 = (bar[0] + bar[2]) / 2 - SOURCE_RISER / 2, (bar[0] + bar[2]) / 2 + SOURCE_RISER / 2
            metal1_to_metal2(leaf, x0, bar[1], x1, bar[3])
            leaf.box(METAL2, x0, bar[1], x1, landing[1])
            metal1_to_metal2(leaf, x0, landing[0], x1, landing[1])
            leaf.box(METAL1, x0, landing[0], x1, bus[1])
            metal1_to_metal2(leaf, x0, bus[0], x1, bus[1])
    for name, bars in (("HP2", va_bars), ("HP3", rsn_bars)):
        for bar in bars:
            leaf.terminal(f"{name}.sources", METAL1, *bar)

    # Run g from its bus down to HN2's drain
    g_x, g_drain_y = cascode["pair"]["XHN2"]["drain"]
    g_bus_y = (g_bus[0] + g_bus[1]) / 2
    stack(leaf, *square(g_x, g_bus_y), 1, 3)
    vertical(METAL3, g_x, g_bus_y, g_drain_y)

    # Run d3 from HP3's drains down to HN3's drain
    d3_x, d3_drain_y = cascode["pair"]["XHN3"]["drain"]
    metal2_to_metal3(leaf, *square(d3_x, d3_y))
    vertical(METAL3, d3_x, d3_y, d3_drain_y)

    # Run n2 and n3 from the p-well taps down to the mirror
    for name in ("XHN2", "XHN3"):
        x, y = cascode["pair"][name]["source"]
        vertical(METAL3, x, y, drain_y)

    # Run m1 from the HN1 columns down to the mirror's gate line
    m1_y = (m1_bus[0] + m1_bus[1]) / 2
    stack(leaf, *square(lines["m1"], m1_y), 1, 3)
    vertical(METAL3, lines["m1"], m1_y, cascode["spans"]["m1"][0])

    # Raise dp1 and dp4 to their tracks
    for net in ("dp1", "dp4"):
        y = (tracks[net][0] + tracks[net][1]) / 2
        vertical(METAL3, lines[net], cascode["spans"][net][1], y)
        metal2_to_metal3(leaf, *square(lines[net], y))

    # Bring iout down to the bottom edge
    vertical(METAL3, lines["iout"], ring_bottom, cascode["spans"]["iout"][1])
    leaf.label(METAL3, "iout", lines["iout"], ring_bottom + ring / 2)

    # Bring vcasn from the deep n-well's ring out to the left and down to the bottom edge
    outer = cascode["outer"]
    ring_x = outer[0] + (DEEP_NWELL_RING - HV_RING) / 2
    vcasn_y = (outer[1] + outer[3]) / 2
    vcasn_x = lines["m1"] - 1.85
    metal1_to_metal2(leaf, ring_x, vcasn_y - half, ring_x + HV_RING, vcasn_y + half)
    horizontal(METAL2, vcasn_y, vcasn_x - half, ring_x + HV_RING)
    metal2_to_metal3(leaf, *square(vcasn_x, vcasn_y))
    vertical(METAL3, vcasn_x, ring_bottom, vcasn_y)
    leaf.label(METAL3, "vcasn", vcasn_x, ring_bottom + ring / 2)

    # Place the start-up devices, MK1 facing MK0 so that their gates meet
    mk0_w, mk0_l = units["MK0"]
    mk_w, mk_l = units["MK"]
    mk_y = low_columns
    mk0_x = outer[2] + 2.0
    mk0 = mos_column(leaf, mk0_x, mk_y, ["vss", "vsu"], ["vsu"], mk0_w, mk0_l)
    mk1_x = mk0["box"][2] + 0.3 + pad_reach(mk_w)[1] - mk_w
    mk1 = mos_column(leaf, mk1_x, mk_y, ["vss", "d3"], ["vsu"], mk_w, mk_l, pad_side="left")
    mkd_x = mk1["diffusion"][2] + 2 * 0.185 + 0.75
    mkd = mos_column(leaf, mkd_x, mk_y, ["vss", "g"], ["vss"], mk_w, mk_l)

    # Tie the sources and MKD's gate down to the tap bar
    pad0, pad1, padd = mk0["pads"][0][1], mk1["pads"][0][1], mkd["pads"][0][1]
    for unit in (mk0, mk1, mkd):
        bar = bottom_strip(unit)
        leaf.box(METAL1, bar[0], tap_y + 0.1, bar[2], bar[3])
    leaf.box(METAL1, padd[0], tap_y + 0.1, padd[2], padd[3])

    # Join the vsu gates and bring vsu down
    top0 = strip_of(mk0, "vsu")
    leaf.box(METAL1, top0[0], pad0[3] - 0.3, pad0[2], top0[3])
    leaf.box(METAL1, pad0[0], pad0[1], pad1[2], pad0[3])
    leaf.box(NITRIDE_CUT, pad0[0] - 0.07, pad0[1], pad1[2] + 0.07, pad0[3])
    vsu_x, vsu_y = middle((pad0[2], pad0[1], pad1[0], pad0[3]))
    stack(leaf, *square(vsu_x, vsu_y), 1, 3)
    vertical(METAL3, vsu_x, ring_bottom, vsu_y)
    metal2_to_metal3(leaf, *square(vsu_x, (vsu_track[0] + vsu_track[1]) / 2))
    leaf.box(METAL2, vsu_columns[0] - half, vsu_track[0], max(vsu_columns[-1], vsu_x) + half, vsu_track[1])
    leaf.label(METAL3, "vsu", vsu_x, ring_bottom + ring / 2)

    # Raise MK1's and MKD's drains to the d3 and g tracks
    for unit, net in ((mk1, "d3"), (mkd, "g")):
        bar = strip_of(unit, net)
        x, y = middle(bar)
        stack(leaf, *square(x, y), 1, 3)
        track_y = (tracks[net][0] + tracks[net][1]) / 2
        vertical(METAL3, x, y, track_y)
        metal2_to_metal3(leaf, *square(x, track_y))

    # Draw the g and d3 tracks
    g_track = (tracks["g"][0] + tracks["g"][1]) / 2
    metal2_to_metal3(leaf, *square(g_x, g_track))
    horizontal(METAL2, g_track, g_x - half, middle(strip_of(mkd, "g"))[0] + half)
    d3_track = (tracks["d3"][0] + tracks["d3"][1]) / 2
    metal2_to_metal3(leaf, *square(d3_x, d3_track))

    # Draw the clamp as one column in its own n-well at va, its pads alternating so that each gate
    # meets its drain
    cl_w, cl_l = units["CL"]
    cl_x = mkd["box"][2] + 4.0
    cl_y = mk_y + 3.0
    clamp = mos_column(leaf, cl_x, cl_y, ["va", "c1", "c2", "d3"], ["c1", "c2", "d3"], cl_w, cl_l, kind="p",
                       pad_side=["right", "left", "right"])
    for (net, pad), which in zip(clamp["pads"], ("c1", "c2", "d3")):
        bar = strip_of(clamp, which)
        leaf.box(METAL1, min(bar[0], pad[0]), pad[3] - 0.3, max(bar[2], pad[2]), bar[3])

    # Ring it with an n-tap at va, its source tied to the ring
    cl_ring = (clamp["box"][0] - HV_TAP_TO_DEVICE - HV_RING, cl_y - HV_TAP_TO_DEVICE - HV_RING,
               clamp["box"][2] + HV_TAP_TO_DEVICE + HV_RING, clamp["box"][3] + HV_TAP_TO_DEVICE + HV_RING)
    tap_ring(leaf, *cl_ring, HV_RING, "n")
    cl_well = (cl_ring[0] - HV_NWELL_OVER_TAP, cl_ring[1] - HV_NWELL_OVER_TAP,
               cl_ring[2] + HV_NWELL_OVER_TAP, cl_ring[3] + HV_NWELL_OVER_TAP)
    leaf.box(NWELL, *cl_well)
    source = strip_of(clamp, "va")
    leaf.box(METAL1, source[0], cl_ring[1] + HV_RING / 2, source[2], source[3])

    # Raise the clamp's d3 end to the d3 track
    x, y = middle(strip_of(clamp, "d3"))
    stack(leaf, *square(x, y), 1, 3)
    vertical(METAL3, x, y, d3_track)
    metal2_to_metal3(leaf, *square(x, d3_track))

    # Take va from the ring's corner out beyond the pair's n-well, up, and back along the va bus's level, so
    # that no unit of the pair has metal over its channel. Jog on metal2: the d3 riser crosses it on metal3.
    va_x = cl_ring[2] - HV_RING / 2
    va_y = cl_ring[3] - HV_RING / 2
    metal1_to_metal2(leaf, va_x - HV_RING / 2, va_y - HV_RING / 2, va_x + HV_RING / 2, va_y + HV_RING / 2)
    va_riser = hp_well[2] + 0.6 + half
    horizontal(METAL2, va_y, va_x - HV_RING / 2, va_riser + half, HV_RING)
    metal2_to_metal3(leaf, *square(va_riser, va_y))
    vertical(METAL3, va_riser, va_y, va_centre)
    horizontal(METAL3, va_centre, bus_span[1] - 2 * half, va_riser + half)
    metal2_to_metal3(leaf, *square(bus_span[1] - half, va_centre))
    print(f"  sense_core: clamp n-well at va {cl_well[2] - cl_well[0]:.2f} x {cl_well[3] - cl_well[1]:.2f} um")

    # Place the MIM caps on one vss bottom plate
    cn_w, cn_l = units["CN"]
    cap_right = vcasn_x - half - 1.5
    cap_y = tap_y
    caps = [mim_cap(leaf, x, cap_y, cn_w, cn_l) for x in (cap_right - 2 * cn_w - 2.0, cap_right - cn_w)]

    # Take XCN2 across to the n2 line, and XCN3 under XCN2 to the n3 line, on metal4
    n2_x = cascode["pair"]["XHN2"]["source"][0]
    n3_x = cascode["pair"]["XHN3"]["source"][0]
    y = cap_y + cn_l / 2
    horizontal(METAL4, y, caps[1][2] - 1.0, n2_x + half, SENSE_CORE_LINE)
    metal3_to_metal4(leaf, n2_x - half, y - 0.5, n2_x + half, y + 0.5)
    if y + 0.5 > cascode["pair"]["XHN2"]["source"][1]:
        raise ValueError("sense_core: XCN2's exit passes over the top of the n2 line")
    y = caps[0][1] - 1.5
    x = (caps[0][0] + caps[0][2]) / 2
    vertical(METAL4, x, caps[0][1] + 1.0, y - 0.5, SENSE_CORE_LINE)
    horizontal(METAL4, y, x - 0.5, n3_x + half, SENSE_CORE_LINE)
    metal3_to_metal4(leaf, n3_x - half, y - 0.5, n3_x + half, y + 0.5)
    if y - 0.5 < drain_y - half:
        raise ValueError("sense_core: XCN3's exit passes under the foot of the n3 line")

    # Draw the vss guard ring
    left = min(hp_ring[0] - 0.8, mirror[0]["box"][0] - 1.5, caps[0][0] - 1.0)
    right = max(va_riser + half + 0.8, mirror[-1]["box"][2] + 1.5, cl_ring[2] + 0.8)
    guard = (left - ring, ring_bottom, right + ring, va_bus[1] + 0.5 + ring)
    tap_ring(leaf, *guard, ring, "p")

    # Leave the thin mirror row in a window of the thick-oxide marker, and keep the marker's edge off
    # the guard ring: a tap half under it is half LV, half MV.
    oxide = (guard[0] - THICK_OXIDE_MARGIN, guard[1] - THICK_OXIDE_MARGIN,
             guard[2] + THICK_OXIDE_MARGIN, guard[3] + THICK_OXIDE_MARGIN)
    window = (mirror[0]["box"][0] - 0.8, ring_bottom + ring + 0.3, mirror[-1]["box"][2] + 0.8, mn_top + 0.8)
    leaf.box(THICK_OXIDE, oxide[0], window[3], oxide[2], oxide[3])
    leaf.box(THICK_OXIDE, oxide[0], oxide[1], window[0], window[3])
    leaf.box(THICK_OXIDE, window[2], oxide[1], oxide[2], window[3])
    leaf.box(THICK_OXIDE, window[0], oxide[1], window[2], window[1])

    # Lay the substrate tap bars across the cell, joined to the ring's sides
    inner_left, inner_right = guard[0] + ring, guard[2] - ring
    tap_bar(leaf, inner_left, tap_y, inner_right, tap_y + HOLE_TAP, "p")
    upper_tap = cascode_top + 0.6
    tap_bar(leaf, inner_left, upper_tap, inner_right, upper_tap + HOLE_TAP, "p")
    leaf.label(METAL1, "vss", guard[0] + ring / 2, (guard[1] + guard[3]) / 2)

    # Pin rsp, va and rsn at the top edge, va and rsn alike in layer, width and length
    top_pin = guard[3] - SENSE_CORE_LINE / 2
    stack(leaf, hp_ring[0], hp_ring[3] - 1.5, hp_ring[0] + HV_RING, hp_ring[3] - HV_RING, 1, 3)
    leaf.box(METAL3, hp_ring[0], hp_ring[3] - 1.5, hp_ring[0] + HV_RING, guard[3])
    leaf.label(METAL3, "rsp", hp_ring[0] + HV_RING / 2, top_pin)
    offset = 1.5
    line_length = top_pin - rsn_centre
    metal2_to_metal3(leaf, offset - 0.5, rsn_bus[0], offset + 0.5, rsn_bus[1])
    vertical(METAL3, offset, rsn_centre, guard[3], SENSE_CORE_LINE)
    leaf.label(METAL3, "rsn", offset, top_pin)
    jog = line_length - (top_pin - va_centre)
    metal2_to_metal3(leaf, -offset - 0.5, va_bus[0], -offset + 0.5, va_bus[1])
    vertical(METAL3, -offset, va_centre, guard[3], SENSE_CORE_LINE)
    horizontal(METAL3, top_pin, -offset, -offset - jog, SENSE_CORE_LINE)
    leaf.label(METAL3, "va", -offset - jog, top_pin)
    print(f"  sense_core: va and rsn lines on metal3, w={SENSE_CORE_LINE:.2f} l={line_length:.2f} each, "
          f"buses on metal2 w={SENSE_CORE_LINE:.2f} l={bus_span[1] - bus_span[0]:.2f} each")

    # Run the tracks out to the right edge
    for net in ("dp1", "dp4", "d3"):
        y = (tracks[net][0] + tracks[net][1]) / 2
        start = d3_x if net == "d3" else lines[net]
        horizontal(METAL2, y, start - half, guard[2])
        leaf.label(METAL2, net, guard[2] - ring / 2, y)

    # Extend the cap plate over the guard ring and tie it down there
    leaf.box(METAL3, guard[0], cap_y - 0.5, cap_right + 0.5, cap_y + cn_l + 0.5)
    stack(leaf, guard[0], cap_y, guard[0] + ring, cap_y + cn_l, 1, 3)
    return leaf


# core floor plan

FLOORPLAN_GAP = 6.0
# Sheet resistance in Ohm/sq, and area (aF/um2) and fringe (aF/um an edge) capacitance to the substrate
# as Magic's sky130 tech takes them
ROUTE_LAYERS = {
    METAL1: ("met1", 0.125, 25.78, 40.57),
    METAL2: ("met2", 0.125, 17.5, 37.76),
    METAL3: ("met3", 0.047, 12.37, 40.99),
}
# Ohm a cut of via1, via2 and via3, as Magic's sky130 tech takes them
CUT_OHMS = {1: 4.5, 2: 3.41, 3: 3.41}
# Route widths
RK_WIDTH = 6.0
FORCE_WIDTH = 3.0
SENSE_WIDTH = 1.0
LINK_WIDTH = 0.6


def route(leaf, layer, width, points, start=True, end=True):
    """a wire through points, each step horizontal or vertical, its ends reaching width / 2 past the
    first and last point where start and end say so; returns its length along the centre line"""
    length = 0.0
    steps = list(zip(points, points[1:]))
    for index, ((x0, y0), (x1, y1)) in enumerate(steps):
        if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
            raise ValueError(f"{leaf.name}: a diagonal step from {x0, y0} to {x1, y1}")
        before = width / 2 if index > 0 or start else 0.0
        after = width / 2 if index < len(steps) - 1 or end else 0.0
        if abs(x0 - x1) > 1e-6:
            sign = 1 if x1 > x0 else -1
            leaf.box(layer, x0 - sign * before, y0 - width / 2, x1 + sign * after, y0 + width / 2)
        else:
            sign = 1 if y1 > y0 else -1
            leaf.box(layer, x0 - width / 2, y0 - sign * before, x0 + width / 2, y1 + sign * after)
        length += abs(x1 - x0) + abs(y1 - y0)
    return length


def place(leaf, name, trans):
    """reads build/gds/NAME.gds into the floor plan under trans; returns its box and its pins"""
    source = db.Layout()
    source.read(os.path.join(ROOT, "build", "gds", f"{name}.gds"))
    top = source.top_cell()
    cell = leaf.layout.create_cell(name)
    cell.copy_tree(top)
    leaf.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    pins = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 5:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = trans * db.DPoint(shape.text.trans.disp.x / 1000, shape.text.trans.disp.y / 1000)
                pins[shape.text.string] = (info.layer, point.x, point.y)
    return trans * top.dbbox(), pins


def core():
    leaf = Leaf("core")

    # Place the leaves, tops aligned, pins facing the channel
    layouts = {}
    for name in ("rarray", "sense_core", "sense_hp"):
        layout = db.Layout()
        layout.read(os.path.join(ROOT, "build", "gds", f"{name}.gds"))
        layouts[name] = layout.top_cell().dbbox()
    core_box = layouts["sense_core"]
    _, core_pins = place(leaf, "sense_core", db.DTrans())
    array = layouts["rarray"]
    box_r, array_pins = place(leaf, "rarray", db.DTrans(db.DTrans.M0, core_box.left - FLOORPLAN_GAP - array.right,
                                                        core_box.top + array.bottom))
    hp = layouts["sense_hp"]
    box_h, hp_pins = place(leaf, "sense_hp", db.DTrans(db.DTrans.R90, core_box.right + FLOORPLAN_GAP + hp.top,
                                                       core_box.top - hp.right))
    for name, box in (("rarray", box_r), ("sense_core", core_box), ("sense_hp", box_h)):
        print(f"  core: {name} at ({box.left:.2f}, {box.bottom:.2f}), {box.width():.2f} x {box.height():.2f} um")

    def pin(pins, net):
        return pins[net][1], pins[net][2]

    # Set the levels of the channel over the leaves
    top = core_box.top
    array_edge = box_r.top - 0.125
    core_edge = core_box.top - THICK_OXIDE_MARGIN
    force_y = top + 2.5
    sense_y = top + 6.5
    channel_top = 2 * sense_y - array_edge
    bottom = min(box_r.bottom, core_box.bottom, box_h.bottom) - 1.0
    table = []

    def record(name, net, pieces, carried=True, stacks=()):
        """pieces: (layer, width, length) of each part of one route; stacks: (lowest level, cuts of each
        level) of each via stack in series with it"""
        labels, ohms, farads, length = [], 0.0, 0.0, 0.0
        for layer, width, part in pieces:
            label, sheet, area, fringe = ROUTE_LAYERS[layer]
            labels += [label] if label not in labels else []
            ohms += sheet * part / width
            farads += (area * width * part + 2 * fringe * part) * 1e-3
            length += part
        vias = sum(CUT_OHMS[low + k] / cuts for low, counts in stacks for k, cuts in enumerate(counts))
        table.append((name, net, "/".join(labels), pieces[0][1], length, ohms, vias, farads, carried))

    # Feed R_K from the rsp pin straight down onto its heads
    x, _ = pin(array_pins, "rsp")
    length = route(leaf, METAL3, RK_WIDTH, [(x, array_edge), (x, channel_top)], end=False)
    leaf.label(METAL3, "rsp", x, channel_top - 0.5)
    record("RRK", "rsp - rarray rsp", [(METAL3, RK_WIDTH, length)])

    # Tie the offset pair's n-well to rsp on metal4, a leakage path only
    x_core, y_core = pin(core_pins, "rsp")
    metal3_to_metal4(leaf, x - 1.0, channel_top - 1.0, x + 1.0, channel_top)
    metal3_to_metal4(leaf, x_core - 0.25, y_core - 0.5, x_core + 0.25, y_core + 0.5)
    leaf.box(METAL4, x - 1.0, channel_top - 1.0, x_core + 0.25, channel_top)
    leaf.box(METAL4, x_core - 0.25, y_core - 0.5, x_core + 0.25, channel_top)

    # Run the Va sense line from rarray's va to sense_core's va: up, across, down
    x_array, _ = pin(array_pins, "va")
    cuts = stack(leaf, x_array - 0.7, array_edge - 0.6, x_array + 0.7, array_edge, 2, 3)
    x_core, _ = pin(core_pins, "va")
    sense = [(x_array, array_edge), (x_array, sense_y), (x_core, sense_y), (x_core, core_edge)]
    length = route(leaf, METAL3, SENSE_WIDTH, sense)
    record("RVAS", "rarray va - sense_core va", [(METAL3, SENSE_WIDTH, length)], stacks=[(2, cuts)])

    # Run the rsn line in the Va sense line's steps
    x_core, _ = pin(core_pins, "rsn")
    run = sense[2][0] - sense[1][0]
    rise = sense[1][1] - sense[0][1]
    points = [(x_core, core_edge), (x_core, sense_y), (x_core + run, sense_y), (x_core + run, sense_y + rise)]
    length = route(leaf, METAL3, SENSE_WIDTH, points, end=False)
    leaf.label(METAL3, "rsn", x_core + run, channel_top - 0.5)
    record("RRSN", "rsn - sense_core rsn", [(METAL3, SENSE_WIDTH, length)])

    # Run the Va force line from rarray's vaf to sense_hp's va on metal2, under the Kelvin pair
    x_array, _ = pin(array_pins, "vaf")
    x_gap = core_box.right + FLOORPLAN_GAP / 2
    x_hp, y_hp = pin(hp_pins, "va")
    points = [(x_array, array_edge), (x_array, force_y), (x_gap, force_y), (x_gap, y_hp), (x_hp + 0.5, y_hp)]
    length = route(leaf, METAL2, FORCE_WIDTH, points)
    cuts = metal2_to_metal3(leaf, x_hp - 0.05, y_hp - FORCE_WIDTH / 2, x_hp + 1.0, y_hp + FORCE_WIDTH / 2)
    record("RVAF", "rarray vaf - sense_hp va", [(METAL2, FORCE_WIDTH, length)], stacks=[(2, [cuts])])

    # Take R_L's ends up to the channel's top edge on metal1, under the force, sense and well lines.
    # vlo meets the buffer's R_G foot and VSS there, at one point.
    for name, net in (("RLD", "vload"), ("RLO", "vlo")):
        x, _ = pin(array_pins, net)
        width = RARRAY_PIN
        cuts = metal1_to_metal2(leaf, x - width / 2, array_edge - 0.4, x + width / 2, array_edge + 0.6)
        length = route(leaf, METAL1, width, [(x, array_edge + 0.6), (x, channel_top)], start=False, end=False)
        leaf.label(METAL1, net, x, channel_top - 0.5)
        record(name, f"rarray {net} - edge", [(METAL1, width, length)], stacks=[(1, [cuts])])

    # Bring IOUT from sense_core's lower edge to the floor plan's
    x, y = pin(core_pins, "iout")
    length = route(leaf, METAL3, SENSE_WIDTH, [(x, core_box.bottom + THICK_OXIDE_MARGIN), (x, bottom)], end=False)
    leaf.label(METAL3, "iout", x, bottom + 0.5)
    record("RIO", "sense_core iout - edge", [(METAL3, SENSE_WIDTH, length)])

    # Link sense_core's right edge to sense_hp's pins across the gap
    edge = core_box.right - THICK_OXIDE_MARGIN
    for net, offset in (("dp4", 1.0), ("dp1", 2.2), ("d3", 3.4)):
        _, y_core = pin(core_pins, net)
        x_hp, y_hp = pin(hp_pins, net)
        x = edge + offset
        pieces = [(METAL2, LINK_WIDTH, route(leaf, METAL2, LINK_WIDTH, [(edge - 0.25, y_core), (x, y_core)]))]
        stacks = [(2, [metal2_to_metal3(leaf, x - 0.3, y_core - 0.3, x + 0.3, y_core + 0.3)])]
        pieces.append((METAL3, LINK_WIDTH, route(leaf, METAL3, LINK_WIDTH, [(x, y_core), (x, y_hp)])))
        layer = METAL2 if hp_pins[net][0] == METAL2[0] else METAL3
        if layer == METAL2:
            stacks.append((2, [metal2_to_metal3(leaf, x - 0.3, y_hp - 0.3, x + 0.3, y_hp + 0.3)]))
        pieces.append((layer, LINK_WIDTH, route(leaf, layer, LINK_WIDTH, [(x, y_hp), (x_hp + 0.5, y_hp)])))
        record(net, f"sense_core {net} - sense_hp {net}", pieces, carried=False, stacks=stacks)

    # Report the routes
    print(f"  core: {'route':5s} {'nets':30s} {'layer':9s}  w/um    l/um  metal Ohm  via Ohm     fF")
    for name, net, label, width, length, ohms, vias, farads, carried in table:
        note = "" if carried else "  (not in the netlist)"
        print(f"  core: {name:5s} {net:30s} {label:9s} {width:5.2f} {length:7.2f} {ohms:10.3f} {vias:8.3f} "
              f"{farads:6.2f}{note}")
    return leaf


LEAVES = {
    "rarray": rarray,
    "sense_hp": sense_hp,
    "sense_core": sense_core,
}


def main(argv):
    names = argv or list(LEAVES) + ["core"]
    out = os.path.join(ROOT, "build", "gds")
    for name in names:
        print(f"{name}: drawing")
        leaf = core() if name == "core" else LEAVES[name]()
        leaf.write(os.path.join(out, f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
