# Sense stage output devices

from units import (
    HV_NWELL_OVER_TAP, HV_RING, HV_TAP_TO_DEVICE, HV_TAP_TO_TAP, LICON, LICON_CUT, LOCAL, Leaf,
    MCON, MCON_CUT, METAL1, METAL2, METAL3, NPLUS, NWELL, POLY, POLY_OVERHANG, TAP, THICK_OXIDE,
    THICK_OXIDE_MARGIN, METAL1_SPACE, fill_block, metal1_to_metal2, metal2_to_metal3, mos_row, tap_ring
)


# Strips of HP1 (A, drain dp1) and HP4 (B, drain dp4): ABBA above BAAB, sources shared
SENSE_HP_UPPER = ["dp1", "va", "dp4", "va", "dp1"]
SENSE_HP_LOWER = ["dp4", "va", "dp1", "va", "dp4"]
SENSE_HP_WIDTH = 21.0
SENSE_HP_LENGTH = 20.0
DP1_BUS = (16.0, 20.0)
SHIELD_FINGER = 2.9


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

    # Shield each gate under the dp1 bus with metal1 from its va strip
    # The dp1 bus crossed the gates on metal2 with 28 fF to D3, and the loop turned the rail's ripple
    # through it into output ripple (DR30). The dp4 bus stays unshielded: a shield there moves its
    # coupling onto Va, where it reaches I4 directly and costs more at 1 MHz than it saves at 100 kHz.
    # Each shield is two fingers under 3 um, so the va strip it hangs on stays narrow metal.
    shields = []
    for row in (lower, upper):
        y = row["diffusion"][1]
        strips = row["strips"]
        for k in range(len(row["channels"])):
            (left_centre, left_net), (right_centre, _) = strips[k], strips[k + 1]
            if left_net == "va":
                x0, x1 = left_centre + 0.2, right_centre - 0.2 - METAL1_SPACE
            else:
                x0, x1 = left_centre + 0.2 + METAL1_SPACE, right_centre - 0.2
            fingers = []
            for bottom in (y + DP1_BUS[0] - 1.0, y + DP1_BUS[0] + SHIELD_FINGER + METAL1_SPACE - 1.0):
                fingers.append(leaf.box(METAL1, x0, bottom, x1, bottom + SHIELD_FINGER))
            shields.append(fingers)

    # Name each gate for the device whose drain is beside it, a to d from the lower row up
    counts = {"dp1": 0, "dp4": 0}
    for row, first in ((lower, 0), (upper, len(lower["channels"]))):
        nets = [net for _, net in row["strips"]]
        for k, channel in enumerate(row["channels"]):
            drain = "dp1" if "dp1" in nets[k:k + 2] else "dp4"
            name = f"XHP{drain[2]}{'abcd'[counts[drain]]}"
            counts[drain] += 1
            own = [row["bars"][k], row["bars"][k + 1], row["gate_bus"], *shields[first + k]]
            leaf.unit(name, POLY, channel, own)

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
        levels = {"dp4": (y + 1.0, y + 5.0), "va": (y + 8.5, y + 12.5), "dp1": (y + DP1_BUS[0], y + DP1_BUS[1])}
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
