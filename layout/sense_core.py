# Sense stage core

from units import (
    DEEP_NWELL_RING, GATE_TO_CONTACT, HV_NWELL_OVER_TAP, HV_RING, HV_TAP_TO_DEVICE, Leaf, METAL1,
    METAL2, METAL3, METAL4, NITRIDE_CUT, NWELL, NWELL_OVER_DEEP_NWELL, POLY, POLY_CONTACT_TO_DIFF,
    POLY_OVERHANG, THICK_OXIDE, THICK_OXIDE_MARGIN, deep_nwell, fill_block,
    metal1_to_metal2, metal2_to_metal3, metal3_to_metal4, mim_cap, mos_column, stack, tap_bar,
    tap_ring
)


# Unit sizes, w and l in um, as in the schematic
SENSE_CORE_UNITS = {
    "HP": (10.5, 20.0),
    "HN": (2.0, 1.0),
    "MN": (4.0, 16.0),
    "CL": (1.0, 1.0),
    "MK0": (1.0, 4.0),
    "MK": (4.0, 4.0),
    "CN": (10.0, 10.0),
}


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


def record_unit(leaf, name, column):
    """a one-gate column as a device unit: its channel, strips and gate pad"""
    own = [bar for _, bar in column["strips"]] + [pad for _, pad in column["pads"]]
    leaf.unit(name, POLY, column["channels"][0], own)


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
            record_unit(leaf, name, unit)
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
            record_unit(leaf, name, offset_units[-1])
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

    # Set the metal3 jogs just over the mirror row and along the guard ring under it. The upper jogs keep
    # 1.2 um from the MIM caps' bottom plates (capm.2b_a) and pass under the dp1 line.
    over_row = mn_top + 0.7
    under_row = ring_bottom + half

    # Bring iout down between MN2 and MN3, clear of both channels, and back to its pin under the row
    iout_x = lines["iout"]
    between = (centre(count // 2 - 1) + centre(count // 2)) / 2
    vertical(METAL3, iout_x, over_row - half, cascode["spans"]["iout"][1])
    horizontal(METAL3, over_row, between - half, iout_x + half)
    vertical(METAL3, between, ring_bottom, over_row + half)
    horizontal(METAL3, under_row, between - half, iout_x + half)
    leaf.label(METAL3, "iout", iout_x, ring_bottom + ring / 2)

    # Bring vcasn from the deep n-well's ring out to the left and down to just over the mirror row, then
    # around the row's left end and back along the ring to its pin, so that it crosses no unit's channel
    outer = cascode["outer"]
    ring_x = outer[0] + (DEEP_NWELL_RING - HV_RING) / 2
    vcasn_y = (outer[1] + outer[3]) / 2
    vcasn_x = lines["m1"] - 1.85
    metal1_to_metal2(leaf, ring_x, vcasn_y - half, ring_x + HV_RING, vcasn_y + half)
    horizontal(METAL2, vcasn_y, vcasn_x - half, ring_x + HV_RING)
    metal2_to_metal3(leaf, *square(vcasn_x, vcasn_y))
    vcasn_around = mirror[0]["box"][0] - 1.5
    vertical(METAL3, vcasn_x, over_row - half, vcasn_y)
    horizontal(METAL3, over_row, vcasn_around - half, vcasn_x + half)
    vertical(METAL3, vcasn_around, ring_bottom, over_row + half)
    horizontal(METAL3, under_row, vcasn_around - half, vcasn_x + half)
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
