# Core floor plan

import os
import sys

import klayout.db as db

from rarray import RARRAY_PIN, rarray
from sense_core import sense_core
from sense_hp import sense_hp
from units import (
    Leaf, METAL1, METAL2, METAL3, METAL4, ROOT, THICK_OXIDE_MARGIN, metal1_to_metal2,
    metal2_to_metal3, metal3_to_metal4, stack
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
