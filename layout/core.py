# Drawn core leaves

import os
import sys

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
VIA1 = (68, 44)
METAL2 = (69, 20)
VIA2 = (69, 44)
METAL3 = (70, 20)
LABELS = {LOCAL: (67, 5), METAL1: (68, 5), METAL2: (69, 5), METAL3: (70, 5)}

# Cuts: size, space and the metal's inset around them
LICON_CUT = (0.17, 0.17)
MCON_CUT = (0.17, 0.19)
VIA1_CUT = (0.15, 0.17)
VIA2_CUT = (0.20, 0.20)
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

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((nm(x0), nm(x1)))
        bottom, top = sorted((nm(y0), nm(y1)))
        self.shapes(layer).insert(db.Box(left, bottom, right, top))
        return (left / 1000, bottom / 1000, right / 1000, top / 1000)

    def label(self, layer, text, x, y):
        self.shapes(LABELS[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))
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

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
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


def mos_row(leaf, x, y, nets, width, length, kind="p", thick=True, gate_side="top"):
    """one diffusion with len(nets) - 1 gates from its lower left corner (x, y), gates vertical;
    nets names each source or drain strip from left to right"""
    end_strip = GATE_TO_CONTACT + 0.17 + 0.06
    inner_strip = 2 * GATE_TO_CONTACT + 0.17
    gates = len(nets) - 1
    total = 2 * end_strip + (gates - 1) * inner_strip + gates * length
    leaf.box(DIFF, x, y, x + total, y + width)

    # Implants
    implant = PPLUS if kind == "p" else NPLUS
    leaf.box(implant, x - 0.125, y - 0.125, x + total + 0.125, y + width + 0.125)
    if thick and kind == "n":
        leaf.box(HV_NMOS_IMPLANT, x - 0.185, y - 0.185, x + total + 0.185, y + width + 0.185)

    # Contact each strip on a column of licons up to metal1
    strips = []
    left = x
    for index, net in enumerate(nets):
        strip = end_strip if index in (0, gates) else inner_strip
        if index == 0:
            centre = left + 0.06 + 0.085
        elif index == gates:
            centre = left + GATE_TO_CONTACT + 0.085
        else:
            centre = left + strip / 2
        leaf.cuts(LICON, centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1, LICON_CUT)
        leaf.box(LOCAL, centre - 0.085, y + 0.02, centre + 0.085, y + width - 0.02)
        leaf.box(METAL1, centre - 0.2, y + 0.02, centre + 0.2, y + width - 0.02)
        leaf.cuts(MCON, centre - 0.085, y + 0.1, centre + 0.085, y + width - 0.1, MCON_CUT)
        strips.append((centre, net))
        left += strip + length

    # Draw the gates and contact them on one side
    gate_boxes = []
    rows = GATE_CONTACT_ROWS
    pad = rows * 0.17 + (rows - 1) * 0.17
    if gate_side == "top":
        contact_low = y + width + POLY_CONTACT_TO_DIFF
        contact_high = contact_low + pad
        poly_low, poly_high = y - POLY_OVERHANG, contact_high + 0.08
    else:
        contact_high = y - POLY_CONTACT_TO_DIFF
        contact_low = contact_high - pad
        poly_low, poly_high = contact_low - 0.08, y + width + POLY_OVERHANG
    left = x + end_strip
    for gate in range(gates):
        leaf.box(POLY, left, poly_low, left + length, poly_high)
        leaf.cuts(LICON, left + 0.1, contact_low, left + length - 0.1, contact_high, LICON_CUT)
        leaf.box(NITRIDE_CUT, left, contact_low - 0.1, left + length, contact_high + 0.1)
        leaf.box(LOCAL, left + 0.02, contact_low, left + length - 0.02, contact_high)
        leaf.cuts(MCON, left + 0.1, contact_low, left + length - 0.1, contact_high, MCON_CUT)
        gate_boxes.append((left, left + length))
        left += length + inner_strip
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


def tap_ring(leaf, x0, y0, x1, y1, width, kind, metal_sides="lrbt"):
    """substrate (kind p) or n-well (kind n) tap ring with outer edge x0..x1, y0..y1"""
    implant = PPLUS if kind == "p" else NPLUS
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    sides = {
        "l": (x0, y0, inner[0], y1),
        "r": (inner[2], y0, x1, y1),
        "b": (x0, y0, x1, inner[1]),
        "t": (x0, inner[3], x1, y1),
    }
    for name, side in sides.items():
        leaf.box(TAP, *side)
        leaf.box(LOCAL, *side)
        if name in metal_sides:
            leaf.box(METAL1, *side)

    # Contact the sides between the corners
    margin = (width - 0.17) / 2
    leaf.cuts(LICON, x0 + margin, y0 + width + 0.1, inner[0] - margin, y1 - width - 0.1, LICON_CUT)
    leaf.cuts(LICON, inner[2] + margin, y0 + width + 0.1, x1 - margin, y1 - width - 0.1, LICON_CUT)
    leaf.cuts(LICON, x0 + 0.1, y0 + margin, x1 - 0.1, inner[1] - margin, LICON_CUT)
    leaf.cuts(LICON, x0 + 0.1, inner[3] + margin, x1 - 0.1, y1 - margin, LICON_CUT)
    for name in metal_sides:
        side = sides[name]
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
                                ("XRL9", "XRL10", "upper"), ("XRL10", "XRD2", "lower")]:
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

    # Kelvin tap: sense finger and force resistor leave the strap at one junction
    junction = x_of("XRK3") - 2.0
    metal1_to_metal2(leaf, junction, va_track[0], junction + 4.4, va_track[1])
    force = metal1_resistor(leaf, junction, pin_bottom + 3.2, junction + 2.0, va_track[0])
    leaf.box(METAL1, junction, pin_bottom, junction + 2.0, pin_bottom + 3.2)
    leaf.label(METAL1, "vaf", junction + 1.0, pin_bottom + 1.0)
    leaf.box(METAL1, junction + 3.0, pin_bottom, junction + 4.4, va_track[0])
    leaf.label(METAL1, "va", junction + 3.7, pin_bottom + 2.5)
    print(f"  rarray: RVF w={force[0]:.2f} l={force[1]:.2f}")

    # vload straight down from the first load unit
    p = pad("XRL1", "lower")
    x = x_of("XRL1")
    leaf.box(METAL1, x - RARRAY_STUB / 2, pin_bottom, x + RARRAY_STUB / 2, p[1] + 0.1)
    leaf.label(METAL1, "vload", x, pin_bottom + 1.0)

    # Substrate ring at vss, metal1 on its sides only so that the pins cross its lower edge
    ring = (-half - 1.0 - RARRAY_RING, pin_bottom, last + half + 1.0 + RARRAY_RING, ring_top)
    tap_ring(leaf, *ring, RARRAY_RING, "p", metal_sides="lr")
    for name, x_edge in (("XRD1", ring[0]), ("XRD2", ring[2])):
        for side in ("lower", "upper"):
            p = pad(name, side)
            leaf.box(METAL1, min(p[0], x_edge), p[1], max(p[2], x_edge), p[3])
    leaf.label(METAL1, "vss", ring[0] + RARRAY_RING / 2, 0)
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

    # Bring dp1, dp4 and va out on metal3 to the upper edge; va also holds the tap ring
    for net, (left, right_edge) in verticals.items():
        leaf.box(METAL3, left, lower["diffusion"][1] + 1.0, right_edge, outer[3])
        leaf.label(METAL3, net, (left + right_edge) / 2, outer[3] - HV_RING / 2)
    left, right_edge = verticals["va"]
    metal1_to_metal2(leaf, left, ring[3] - HV_RING, right_edge, ring[3])
    metal2_to_metal3(leaf, left, ring[3] - HV_RING, right_edge, ring[3])
    return leaf


LEAVES = {
    "rarray": rarray,
    "sense_hp": sense_hp,
}


def main(argv):
    names = argv or list(LEAVES)
    out = os.path.join(ROOT, "build", "gds")
    for name in names:
        print(f"{name}: drawing")
        leaf = LEAVES[name]()
        leaf.write(os.path.join(out, f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
