# Load and replica array

from units import (
    Leaf, METAL1, METAL2, METAL3, POLY_RESISTOR, RESISTOR_BODY, RESISTOR_HEAD, RESISTOR_WIDTH, fill_block,
    metal1_resistor, metal1_to_metal2, metal2_to_metal3, poly_resistor,
    resistor_implants, tap_ring
)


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
    ("XRL10", "vlo", "nl9"),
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

    # Terminals of the unit heads, for the path resistances, and each body for the metal cover
    for name, _, _ in RARRAY_ROW:
        for side in ("lower", "upper"):
            leaf.terminal(f"{name}.{side}", METAL1, *pad(name, side))
        x = x_of(name)
        leaf.unit(name, POLY_RESISTOR, (x - half, -RESISTOR_BODY / 2, x + half, RESISTOR_BODY / 2), heads[name])
    return leaf
