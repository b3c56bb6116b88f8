# Layout units

import json
import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID_NM = 5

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
METAL2_RESISTOR = (69, 13)
METAL3_RESISTOR = (70, 13)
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
METAL1_SPACE = 0.14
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

    def unit(self, name, layer, box, own):
        """a device unit's gate (poly) or body (poly resistor) box, and the metal1 of its own strips, heads
        and gate contact, for the metal cover"""
        self.terminal(f"unit:{name}", layer, *(nm(value) / 1000 for value in box))
        for metal in own:
            self.terminal(f"unit:{name}.own", METAL1, *metal)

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
    strips, bars = [], []
    for centre, net in zip(centres, nets):
        leaf.cuts(LICON, centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1, LICON_CUT)
        leaf.box(LOCAL, centre - 0.085, y + 0.02, centre + 0.085, y + width - 0.02)
        bars.append(leaf.box(METAL1, centre - 0.2, y + 0.02, centre + 0.2, y + width - 0.02))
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
        "bars": bars,
        "gates": gate_boxes,
        "channels": [(left, y, right, y + width) for left, right in gate_boxes],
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
    channels = []
    for net, side, bottom in zip(gates, sides, gate_starts):
        contact_low, contact_high, poly_low, poly_high = gate_contact(x, x + width, side == "right")
        left, right = min(left, poly_low), max(right, poly_high)
        leaf.box(POLY, poly_low, bottom, poly_high, bottom + length)
        channels.append((x, bottom, x + width, bottom + length))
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
        "channels": channels,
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
