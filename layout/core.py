# Core floor plan

import os
import sys

import klayout.db as db

from rarray import RARRAY_PIN, RARRAY_RING, rarray
from sense_core import sense_core
from sense_hp import sense_hp
from units import (
    Leaf, METAL1, METAL1_RESISTOR, METAL2, METAL2_RESISTOR, METAL3, METAL3_RESISTOR, METAL4, ROOT, THICK_OXIDE_MARGIN, metal1_to_metal2,
    metal2_to_metal3, metal3_to_metal4, nm, stack
)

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
# Routes drawn as the kit's metal resistors: marker layer of each metal, and the bare metal left at a corner
RESISTOR_MARKERS = {METAL1: METAL1_RESISTOR, METAL2: METAL2_RESISTOR, METAL3: METAL3_RESISTOR}
CORNER_GAP = 0.1
# Bare metal at a route's end, past a pin's label or a via stack
PIN_CLEAR = 1.2
VSS_WIDTH = 1.0
# Every leaf's outer ring, and the array's pins from its ring to their stacks
RING_WIDTH = 0.5
RARRAY_CROSSING = 0.2
RARRAY_STACK = 0.6


def route(leaf, layer, width, points, start=True, end=True, resistor=False, clear=(0.0, 0.0)):
    """a wire through points, each step horizontal or vertical, its ends reaching width / 2 past the
    first and last point where start and end say so; returns its length along the centre line.
    With resistor, each step is drawn as the kit's metal resistor, short of its corners and of the
    lengths clear leaves at the ends for pins and vias, so the extraction holds the route's drawn
    resistance; returns then the marked length too."""
    length = marked = 0.0
    steps = list(zip(points, points[1:]))
    for index, ((x0, y0), (x1, y1)) in enumerate(steps):
        if abs(x0 - x1) > 1e-6 and abs(y0 - y1) > 1e-6:
            raise ValueError(f"{leaf.name}: a diagonal step from {x0, y0} to {x1, y1}")
        before = width / 2 if index > 0 or start else 0.0
        after = width / 2 if index < len(steps) - 1 or end else 0.0
        horizontal = abs(x0 - x1) > 1e-6
        if horizontal:
            sign = 1 if x1 > x0 else -1
            leaf.box(layer, x0 - sign * before, y0 - width / 2, x1 + sign * after, y0 + width / 2)
        else:
            sign = 1 if y1 > y0 else -1
            leaf.box(layer, x0 - width / 2, y0 - sign * before, x0 + width / 2, y1 + sign * after)
        step = abs(x1 - x0) + abs(y1 - y0)
        length += step
        if resistor:
            skip_start = width / 2 + CORNER_GAP if index > 0 else clear[0]
            skip_end = width / 2 + CORNER_GAP if index < len(steps) - 1 else clear[1]
            if step - skip_start - skip_end <= 0:
                continue
            if horizontal:
                leaf.box(RESISTOR_MARKERS[layer], x0 + sign * skip_start, y0 - width / 2,
                         x1 - sign * skip_end, y0 + width / 2)
            else:
                leaf.box(RESISTOR_MARKERS[layer], x0 - width / 2, y0 + sign * skip_start,
                         x0 + width / 2, y1 - sign * skip_end)
            marked += step - skip_start - skip_end
    return (length, marked) if resistor else length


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


def layer_of(pins, net):
    return METAL2 if pins[net][0] == METAL2[0] else METAL3


def ring_bottom(leaf, box):
    """the lower side of the outermost metal1 ring of the leaf placed in box"""
    metal1 = db.Region(leaf.cell.begin_shapes_rec(leaf.layout.layer(*METAL1))).merged()
    inside = metal1 & db.Region(db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)))
    ring = max(inside.each(), key=lambda polygon: polygon.bbox().area()).bbox()
    return ring.left / 1000 + RING_WIDTH, ring.bottom / 1000, ring.right / 1000 - RING_WIDTH, \
        ring.bottom / 1000 + RING_WIDTH


def core(open_loop=False):
    """the floor plan; open_loop leaves out the D3 link and names its ends d3 and d3h"""
    leaf = Leaf("core_open" if open_loop else "core")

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

    def record(name, net, pieces, stacks=()):
        """pieces: (layer, width, length, length drawn as a resistor) of each part of one route; stacks:
        (lowest level, cuts of each level) of each via stack in series with it"""
        labels, ohms, marked, farads, length, drawn = [], 0.0, 0.0, 0.0, 0.0, 0.0
        for layer, width, part, resistor in pieces:
            label, sheet, area, fringe = ROUTE_LAYERS[layer]
            labels += [label] if label not in labels else []
            ohms += sheet * part / width
            marked += sheet * resistor / width
            drawn += resistor
            farads += (area * width * part + 2 * fringe * part) * 1e-3
            length += part
        vias = sum(CUT_OHMS[low + k] / cuts for low, counts in stacks for k, cuts in enumerate(counts))
        table.append((name, net, "/".join(labels), pieces[0][1], length, ohms, drawn, marked, vias, farads))

    # Feed R_K from the rsp pin straight down onto its heads
    x, _ = pin(array_pins, "rsp")
    length, marked = route(leaf, METAL3, RK_WIDTH, [(x, array_edge), (x, channel_top)], end=False,
                           resistor=True, clear=(CORNER_GAP, PIN_CLEAR))
    leaf.label(METAL3, "rsp", x, channel_top - 0.5)
    record("RRK", "rsp - rarray rsp", [(METAL3, RK_WIDTH, length, marked)])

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
    length, marked = route(leaf, METAL3, SENSE_WIDTH, sense, resistor=True, clear=(CORNER_GAP, CORNER_GAP))
    record("RVAS", "rarray va - sense_core va", [(METAL3, SENSE_WIDTH, length, marked)], stacks=[(2, cuts)])

    # Run the rsn line in the Va sense line's steps
    x_core, _ = pin(core_pins, "rsn")
    run = sense[2][0] - sense[1][0]
    rise = sense[1][1] - sense[0][1]
    points = [(x_core, core_edge), (x_core, sense_y), (x_core + run, sense_y), (x_core + run, sense_y + rise)]
    length, marked = route(leaf, METAL3, SENSE_WIDTH, points, end=False, resistor=True,
                           clear=(CORNER_GAP, PIN_CLEAR))
    leaf.label(METAL3, "rsn", x_core + run, channel_top - 0.5)
    record("RRSN", "rsn - sense_core rsn", [(METAL3, SENSE_WIDTH, length, marked)])

    # Run the Va force line from rarray's vaf to sense_hp's va on metal2, under the Kelvin pair
    x_array, _ = pin(array_pins, "vaf")
    x_gap = core_box.right + FLOORPLAN_GAP / 2
    x_hp, y_hp = pin(hp_pins, "va")
    x_land = box_h.left - 1.0
    points = [(x_array, array_edge), (x_array, force_y), (x_gap, force_y), (x_gap, y_hp), (x_land, y_hp)]
    length, marked = route(leaf, METAL2, FORCE_WIDTH, points, end=False, resistor=True,
                           clear=(CORNER_GAP, PIN_CLEAR))

    # Land it on sense_hp's va pin on metal3, clear of the buses inside sense_hp
    cuts = metal2_to_metal3(leaf, x_land - 1.0, y_hp - FORCE_WIDTH / 2, x_land, y_hp + FORCE_WIDTH / 2)
    leaf.box(METAL3, x_land - 1.0, y_hp - FORCE_WIDTH / 2, x_hp, y_hp + FORCE_WIDTH / 2)
    record("RVAF", "rarray vaf - sense_hp va", [(METAL2, FORCE_WIDTH, length, marked)], stacks=[(2, [cuts])])

    # Take R_L's ends across the array's ring on metal2, then up to the channel's top edge on metal1,
    # under the force, sense and well lines. vlo meets the buffer's R_G foot and VSS there, at one point.
    # Each stack sits between the ring's metal1 and the force line's metal2: over the ring it joins R_L's
    # ends to VSS, higher up to Va.
    for name, net in (("RLD", "vload"), ("RLO", "vlo")):
        x, _ = pin(array_pins, net)
        width = RARRAY_PIN
        riser = array_edge + RARRAY_CROSSING
        leaf.box(METAL2, x - width / 2, array_edge - RARRAY_RING, x + width / 2, riser)
        cuts = metal1_to_metal2(leaf, x - width / 2, riser, x + width / 2, riser + RARRAY_STACK)
        length, marked = route(leaf, METAL1, width, [(x, riser + RARRAY_STACK), (x, channel_top)], start=False,
                               end=False, resistor=True, clear=(CORNER_GAP, PIN_CLEAR))
        leaf.label(METAL1, net, x, channel_top - 0.5)
        record(name, f"rarray {net} - edge",
               [(METAL2, width, riser - array_edge, 0.0), (METAL1, width, length, marked)], stacks=[(1, [cuts])])

    # Bring IOUT and the bias lines from sense_core's lower edge to the floor plan's. IOUT carries I4, so
    # its line is drawn as a resistor; the bias lines carry no current.
    for name, net in (("RIO", "iout"), ("vcasn", "vcasn"), ("vsu", "vsu")):
        x, y = pin(core_pins, net)
        points = [(x, core_box.bottom + THICK_OXIDE_MARGIN), (x, bottom)]
        if net == "iout":
            length, marked = route(leaf, METAL3, SENSE_WIDTH, points, start=False, end=False, resistor=True,
                                   clear=(CORNER_GAP, PIN_CLEAR))
        else:
            length, marked = route(leaf, METAL3, SENSE_WIDTH, points, start=False, end=False), 0.0
        leaf.label(METAL3, net, x, bottom + 0.5)
        record(name, f"sense_core {net} - edge", [(METAL3, SENSE_WIDTH, length, marked)])

    # Tie the three substrate rings on a metal2 bus under the floor plan
    bus = bottom - 2.0
    leaf.box(METAL2, box_r.left, bus - VSS_WIDTH / 2, box_h.right, bus + VSS_WIDTH / 2)
    for box in (box_r, core_box, box_h):
        ring = ring_bottom(leaf, box)
        x = ring[0] + 3.0
        metal1_to_metal2(leaf, x, ring[1], x + VSS_WIDTH, ring[3])
        leaf.box(METAL2, x, bus, x + VSS_WIDTH, ring[3])
    leaf.label(METAL2, "vss", box_h.right - 1.0, bus)

    # Name HP1/HP4's well at Va for its stand-in diode one level up
    x_hp, y_hp = pin(hp_pins, "va")
    leaf.label(METAL3, "vaw", x_hp, y_hp)

    # Link sense_core's right edge to sense_hp's pins across the gap
    edge = core_box.right - THICK_OXIDE_MARGIN
    for net, offset in (("dp4", 1.0), ("dp1", 2.2), ("d3", 3.4)):
        _, y_core = pin(core_pins, net)
        x_hp, y_hp = pin(hp_pins, net)
        x = edge + offset
        pieces = [(METAL2, LINK_WIDTH, route(leaf, METAL2, LINK_WIDTH, [(edge - 0.25, y_core), (x, y_core)]), 0.0)]
        stacks = [(2, [metal2_to_metal3(leaf, x - 0.3, y_core - 0.3, x + 0.3, y_core + 0.3)])]
        if open_loop and net == "d3":
            leaf.label(METAL2, "d3", x, y_core)
            leaf.label(layer_of(hp_pins, net), "d3h", x_hp, y_hp)
        else:
            pieces.append((METAL3, LINK_WIDTH, route(leaf, METAL3, LINK_WIDTH, [(x, y_core), (x, y_hp)]), 0.0))
        layer = layer_of(hp_pins, net)
        if layer == METAL2:
            stacks.append((2, [metal2_to_metal3(leaf, x - 0.3, y_hp - 0.3, x + 0.3, y_hp + 0.3)]))
        pieces.append((layer, LINK_WIDTH, route(leaf, layer, LINK_WIDTH, [(x, y_hp), (x_hp + 0.5, y_hp)]), 0.0))
        record(net, f"sense_core {net} - sense_hp {net}", pieces, stacks=stacks)

    # Report the routes: the marked length is what the extraction holds as a resistor
    print(f"  core: {'route':5s} {'nets':30s} {'layer':9s}  w/um    l/um  metal Ohm  marked l/um  marked Ohm"
          f"  via Ohm     fF")
    for name, net, label, width, length, ohms, drawn, marked, vias, farads in table:
        print(f"  core: {name:5s} {net:30s} {label:9s} {width:5.2f} {length:7.2f} {ohms:10.3f} {drawn:12.2f} "
              f"{marked:11.3f} {vias:8.3f} {farads:6.2f}")
    return leaf



LEAVES = {
    "rarray": rarray,
    "sense_hp": sense_hp,
    "sense_core": sense_core,
}


def main(argv):
    names = argv or list(LEAVES) + ["core", "core_open"]
    out = os.path.join(ROOT, "build", "gds")
    for name in names:
        print(f"{name}: drawing")
        if name in ("core", "core_open"):
            leaf = core(open_loop=name == "core_open")
        else:
            leaf = LEAVES[name]()
        leaf.write(os.path.join(out, f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
