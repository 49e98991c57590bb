#!/usr/bin/env python3
"""Layout of the ring oscillator of spice/ring.spice.

Usage: $PYTHON_EXE layout/ring.py [build/layout/ring.gds]
"""
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut layer, size, space and metal margin between two routing layers
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085),
    ("met2", "met3"): ("via2", 0.2, 0.2, 0.085),
    ("met3", "met4"): ("via3", 0.2, 0.2, 0.09),
}
ROUTING = ["li", "met1", "met2", "met3", "met4"]

GRID = 0.005
STRIP = 0.29           # source/drain strip, a 0.17 contact with 0.06 to the gate on each side
HEAD = 2.08            # p+ poly resistor head, holding its 2 um contact slots
RES_WIDTH = 1.41
TILE = 11.0
DRIVERS = 7.5

# columns of the stage tile (x from its left edge, um); wide source strips keep the drain
# metal away from the source metal, and cost nothing because each source sits on its body
SOURCE = 0.79
P_RIGHT = 1.0 + 3 * SOURCE + 2 * STRIP + 4 * 0.35
N_RIGHT = 1.2 + 3 * SOURCE + 2 * STRIP + 4 * 0.15
RES_X = N_RIGHT + 0.75                  # resistor inner heads
LANE_X = RES_X + 4.2                    # output lane, 0.5 um wide

# rows of the stage tile (y, um), from the vreg strap at the bottom to the upper vss rail
VREG_Y = 0.0                            # met3 strap, 2 um
SOURCE_Y = 1.0                          # pmos source bar over the well tap
PMOS_Y, PMOS_W = 2.0, 6.0
DP_Y = 7.65                              # dp bar, met2 over the pmos
N5_Y = 6.9                              # return of stage 5, met4 over the pmos row
IN_Y = 9.0                              # stage 1 input from the return
HOP_Y = 9.39                            # met1 from each output over its rp head to the next input
NMOS_Y, NMOS_W = 10.0, 3.0
RP_Y, RN_Y = 9.29, 11.59
DN_Y = RN_Y + 0.5                       # dn bar, met2 over the nmos
VSS_Y = 13.6                            # met1 rail on a substrate tap, shared with switches 0 and 1
CAP_Y = VSS_Y + 3.45                    # capm bottom edge of c0 and c1
CAP2_Y = CAP_Y + 9.48                   # capm bottom edge of c2, bottom plates 1.2 um apart
TOP_Y = CAP2_Y + 8.0                    # capm top edge of c2, switch 2 and its vss rail above
BUS_Y = {0: VSS_Y + 1.85, 1: VSS_Y + 1.25, 2: TOP_Y + 2.65}   # sw0..sw2, met2, 0.3 um wide
HEIGHT = TOP_Y + 4.35
RISER_X = 7.8                           # met4 from c1 up to c2, over the middle of c1
C0_X, C0_Y = 3.44, 1.585

# band bits: switch width and x, capm x, y, width and height
BITS = {
    0: (0.42, 2.0, 0.74, CAP_Y, 4, 4),
    1: (0.76, 6.6, 6.22, CAP_Y, 4, 8),
    2: (1.52, 4.0, 2.2, CAP2_Y, 8, 8),
}

# switch 2 is two fingers of switch 1 around one drain strip, so b2 carries a smaller drain junction
FINGERS = {0: 1, 1: 1, 2: 2}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, snap(x), snap(y)))


def cuts(layer, x1, y1, x2, y2, size, space):
    """As many cuts as fit in the box, centred on the grid."""
    def places(low, high):
        count = max(1, int((high - low - size + 1e-9) // (size + space)) + 1)
        used = count * size + (count - 1) * space
        start = low + math.floor((high - low - used) / 2 / GRID + 1e-9) * GRID
        return [start + i * (size + space) for i in range(count)]
    for x in places(x1, x2):
        for y in places(y1, y2):
            box(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, lower, upper):
    """Pads on every routing layer from lower to upper, with the cuts between them."""
    layers = ROUTING[ROUTING.index(lower):ROUTING.index(upper) + 1]
    for layer in layers:
        box(layer, x1, y1, x2, y2)
    for pair in zip(layers, layers[1:]):
        cut, size, space, margin = CUTS[pair]
        cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)


def mos(x, y, fingers, width, length, kind, metal=None, source=STRIP):
    """Fingers standing on (x, y), mcons on the strips listed in metal (default all).

    The even strips are source strips of the given width. Returns the x centres of the
    source/drain strips and the gates' left edges.
    """
    edges = [x]
    for index in range(fingers + 1):
        edges.append(edges[-1] + (source if index % 2 == 0 else STRIP) + (length if index < fingers else 0))
    right = edges[-1]
    box("diff", x, y, right, y + width)
    box("psdm" if kind[0] == "p" else "nsdm", x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    if kind.endswith("lvt"):
        box("lvtn", x - 0.18, y - 0.18, right + 0.18, y + width + 0.18)
    strips = [(edges[i], edges[i + 1] - (length if i < fingers else 0)) for i in range(fingers + 1)]
    centres = [(low + high) / 2 for low, high in strips]
    for index, centre in enumerate(centres):
        cuts("licon", centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06, 0.17, 0.17)
        box("li", centre - 0.085, y - 0.02, centre + 0.085, y + width + 0.02)
        if metal is None or index in metal:
            cuts("mcon", centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06, 0.17, 0.19)
    gates = [high for _, high in strips[:-1]]
    for gate in gates:
        box("poly", gate, y - 0.13, gate + length, y + width + 0.13)
    return centres, gates


def gate_bar(gates, length, y, spine):
    """Poly bar joining the fingers at y, with a contact on each and li out to the spine's x."""
    centres = [gate + length / 2 for gate in gates]
    box("poly", min(gates[0], centres[0] - 0.165), y, max(gates[-1] + length, centres[-1] + 0.165), y + 0.33)
    for centre in centres:
        box("licon", centre - 0.085, y + 0.08, centre + 0.085, y + 0.25)
    box("npc", centres[0] - 0.185, y - 0.02, centres[-1] + 0.185, y + 0.35)
    box("li", spine, y + 0.05, centres[-1] + 0.165, y + 0.28)


def resistor(x, y, length):
    """Horizontal res_high_po_1p41 from x: heads of two contact slots each, body of the given length."""
    body = x + HEAD
    end = body + length + HEAD
    box("poly", x, y, end, y + RES_WIDTH)
    box("polyres", body, y, body + length, y + RES_WIDTH)
    for outer, inner, side in ((x, body, 1), (end, body + length, -1)):
        slot = (inner - 2.0, inner) if side > 0 else (inner, inner + 2.0)
        for centre in (y + RES_WIDTH / 2 - 0.355, y + RES_WIDTH / 2 + 0.355):
            box("licon", slot[0], centre - 0.095, slot[1], centre + 0.095)
        middle = y + RES_WIDTH / 2
        box("li", min(outer, inner + 0.08 * side), middle - 0.45, max(outer, inner + 0.08 * side), middle + 0.45)
        low, high = sorted((outer + 0.03 * side, inner + 0.055 * side))
        box("met1", low, middle - 0.45, high, middle + 0.45)
        cuts("mcon", low + 0.06, middle - 0.39, high - 0.06, middle + 0.39, 0.17, 0.19)


def mim(x, y, width, height, contacts):
    """cap_mim_m3_1: capm on a met3 bottom plate, via3 in the contacts box up to met4.

    Magic counts met4 over the bottom plate as wiring capacitance, so the top plate is contacted
    along one short strip only, and the plate itself spreads the current.
    """
    box("capm", x, y, x + width, y + height)
    box("met3", x - 0.14, y - 0.14, x + width + 0.14, y + height + 0.14)
    cuts("via3", *contacts, 0.2, 0.2)


def tap_row(kind, x1, x2, y):
    """0.4 um substrate or well tap with its contacts, li and mcons."""
    box("tap", x1, y, x2, y + 0.4)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.525)
    cuts("licon", x1 + 0.12, y + 0.115, x2 - 0.12, y + 0.285, 0.17, 0.17)
    box("li", x1, y, x2, y + 0.4)
    cuts("mcon", x1 + 0.12, y + 0.115, x2 - 0.12, y + 0.285, 0.17, 0.19)


def switch(x, width, bus_y, edge, side, fingers=1):
    """Band switch, l = 0.3, drain to a tab of the bottom plate whose capm edge is at y = edge.

    side is -1 for a switch below its plate and 1 for one above it. The gate contact lies past the
    far end of the drain strip, and the gate and source run on away from the plate to the bus and
    the substrate tap. Two fingers share one drain strip between two source strips.
    """
    near = edge + side * 0.65
    far = near + side * width / fingers
    strips, gates = mos(x, min(near, far), fingers, width / fingers, 0.3, "n", metal=[0] if fingers == 1 else [])
    drain = strips[fingers - 1]
    if fingers == 2:
        # mcons kept 0.06 inside the drain met1, which stops short of the gate met1
        low, high = sorted((near - side * 0.045, far - side * 0.09))
        cuts("mcon", drain - 0.085, low, drain + 0.085, high, 0.17, 0.19)
    sources = strips[::2] if fingers == 2 else strips[1:]
    gate = gate_column(x, fingers)

    # gate contact, met1 on to the bus
    low, high = sorted((far + side * 0.13, far + side * 0.46))
    box("poly", min(gate - 0.165, gates[0]), low, gates[-1] + 0.3, high)
    box("licon", gate - 0.085, low + 0.08, gate + 0.085, high - 0.08)
    box("npc", gate - 0.185, low - 0.02, gate + 0.185, high + 0.02)
    box("li", gate - 0.165, low + 0.06, gate + 0.165, high - 0.06)
    cuts("mcon", gate - 0.085, low + 0.08, gate + 0.085, high - 0.08, 0.17, 0.19)
    start, end = sorted((far + side * 0.15, bus_y + 0.15))
    box("met1", gate - 0.145, start, gate + 0.145, end)
    stack(gate - 0.175, bus_y - 0.05, gate + 0.175, bus_y + 0.35, "met1", "met2")

    # sources to the tap beyond the bus
    tap = VSS_Y + 0.3 if side < 0 else TOP_Y + 3.5
    start, end = sorted((far, tap))
    for source in sources:
        box("li", source - 0.085, start, source + 0.085, end)

    # drain through a via stack to the plate's tab, via2 0.25 um clear of the capm
    start, end = sorted((edge + side * 0.15, far - side * 0.03))
    box("met1", drain - 0.115, start, drain + 0.115, end)
    start, end = sorted((edge + side * 0.15, edge + side * 0.55))
    stack(drain - 0.2, start, drain + 0.2, end, "met1", "met3")
    start, end = sorted((edge, edge + side * 0.55))
    box("met3", drain - 0.2, start, drain + 0.2, end)


def gate_column(x, fingers):
    """x of a band switch's gate contact: over its drain strip."""
    return x + 0.115 if fingers == 1 else x + STRIP + 0.3 + STRIP / 2


def stage(x0, first, last):
    # inverter, pmos under nmos, gates joined by an li spine on the left
    p_strips, p_gates = mos(x0 + 1.0, PMOS_Y, 4, PMOS_W, 0.35, "plvt", source=SOURCE)
    n_strips, n_gates = mos(x0 + 1.2, NMOS_Y, 4, NMOS_W, 0.15, "nlvt", source=SOURCE)
    p_top = PMOS_Y + PMOS_W
    for gate in p_gates:
        box("poly", gate, p_top, gate + 0.35, p_top + 0.22)
    for gate in n_gates:
        box("poly", gate, NMOS_Y - 0.15, gate + 0.15, NMOS_Y)
    gate_bar(p_gates, 0.35, p_top + 0.22, x0 + 0.3)
    gate_bar(n_gates, 0.15, NMOS_Y - 0.48, x0 + 0.3)
    box("li", x0 + 0.34, p_top + 0.27, x0 + 0.59, NMOS_Y - 0.2)

    # sources out to the rails, drains in to the dp and dn bars, both away from the gate bars
    for index, centre in enumerate(p_strips):
        low, high = (PMOS_Y, p_top) if index % 2 else (SOURCE_Y + 0.7, p_top)
        box("met1", centre - 0.115, low, centre + 0.115, high)
        if index % 2:
            stack(centre - 0.175, DP_Y - 0.05, centre + 0.175, DP_Y + 0.35, "met1", "met2")
    for index, centre in enumerate(n_strips):
        low, high = (NMOS_Y, NMOS_Y + NMOS_W) if index % 2 else (NMOS_Y, VSS_Y + 0.5)
        box("met1", centre - 0.115, low, centre + 0.115, high)
        if index % 2:
            stack(centre - 0.175, DN_Y - 0.05, centre + 0.175, DN_Y + 0.35, "met1", "met2")

    # well tap and source bar down to the vreg strap
    tap_row("n", x0 + 1.0, x0 + P_RIGHT, SOURCE_Y + 0.15)
    stack(x0 + 1.0, SOURCE_Y, x0 + P_RIGHT, SOURCE_Y + 0.7, "met1", "met3")

    # resistors, dp to the lower one, dn to the upper one
    res = x0 + RES_X
    resistor(res, RP_Y, 0.6)
    resistor(res, RN_Y, 1.2)
    for layer, grow in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):
        box(layer, res - grow, RP_Y - grow, res + 2 * HEAD + 1.2 + grow, RN_Y + RES_WIDTH + grow)
    box("met2", p_strips[1] - 0.175, DP_Y, res + 0.7, DP_Y + 0.3)
    box("met2", res + 0.1, DP_Y, res + 0.7, RP_Y + 0.5)
    stack(res + 0.1, RP_Y + 0.05, res + 0.7, RP_Y + 0.5, "met1", "met2")
    box("met2", n_strips[1] - 0.175, DN_Y, res + 0.6, DN_Y + 0.3)
    stack(res + 0.1, DN_Y - 0.05, res + 0.6, DN_Y + 0.35, "met1", "met2")

    # output lane over both outer heads, on met1 to the next stage's input, up on met4 to the
    # top plates
    lane, top = x0 + LANE_X, RN_Y + 1.01
    if not last:
        box("met1", lane, HOP_Y, lane + 0.5, top)
        box("met1", lane, HOP_Y, x0 + TILE + 0.63, HOP_Y + 0.3)
    else:
        box("met1", lane, IN_Y - 0.25, lane + 0.5, top)
        stack(lane, IN_Y - 0.25, lane + 0.5, IN_Y + 0.35, "met1", "met4")
        box("met4", lane + 0.05, N5_Y, lane + 0.45, IN_Y + 0.35)
    stack(lane, top - 0.5, lane + 0.5, top, "met1", "met4")

    # input from the previous stage, or from stage 5 along the return
    if not first:
        stack(x0 + 0.3, HOP_Y, x0 + 0.63, HOP_Y + 0.3, "li", "met1")
    else:
        box("li", x0 + 0.3, IN_Y, x0 + 0.63, IN_Y + 0.3)
        stack(x0 + 0.2, IN_Y - 0.25, x0 + 0.65, IN_Y + 0.3, "li", "met4")
        box("met4", x0 + 0.25, N5_Y, x0 + 0.6, IN_Y + 0.35)

    # capacitors, c0 and c1 over switches 0 and 1, c2 above them with switch 2 on top
    low, high, link = CAP_Y + 0.235, CAP2_Y + 1.065, CAP_Y + C0_Y
    riser = x0 + RISER_X
    contacts = {
        0: (x0 + C0_X, link + 0.065, x0 + 4.44, link + 0.765),
        1: (riser + 0.065, low + 0.065, riser + 0.765, CAP_Y + 7.7),
        2: (x0 + 7.0, high - 0.765, riser + 0.765, high - 0.065),
    }
    for bit in range(3):
        width, x, plate_x, plate_y, plate_width, plate_height = BITS[bit]
        edge, side = (plate_y + plate_height, 1) if bit == 2 else (plate_y, -1)
        switch(x0 + x, width, BUS_Y[bit], edge, side, FINGERS[bit])
        mim(x0 + plate_x, plate_y, plate_width, plate_height, contacts[bit])

    # top plates on met4: the lane, a strip along the lower edge of c0 and c1, and a riser up
    # the middle of c1 to the lower edge of c2. Over the middle of a plate the riser's fringe
    # ends on the bottom plate instead of the substrate, which the fast band does not see.
    box("met4", lane + 0.05, top - 0.5, lane + 0.45, low + 0.83)
    box("met4", riser, low, lane + 0.45, low + 0.83)
    box("met4", x0 + C0_X - 0.065, link, riser + 0.83, link + 0.83)
    box("met4", riser, low, riser + 0.83, high)
    box("met4", x0 + 6.935, high - 0.83, riser + 0.83, high)


def driver(x, bit):
    """Band switch driver on vdd: band input on the left, sw output to its bus."""
    n_y, p_y = VSS_Y + 1.5, VSS_Y + 5.8
    n_strips, n_gates = mos(x, n_y, 1, 0.42, 0.15, "n", metal=[1])
    p_strips, p_gates = mos(x, p_y, 1, 1.0, 0.15, "p", metal=[1])
    box("poly", n_gates[0], n_y, n_gates[0] + 0.15, p_y)
    in_y = VSS_Y + 2.6
    box("poly", x - 0.45, in_y, n_gates[0] + 0.15, in_y + 0.33)
    box("licon", x - 0.37, in_y + 0.08, x - 0.2, in_y + 0.25)
    box("npc", x - 0.47, in_y - 0.02, x - 0.1, in_y + 0.35)
    box("li", x - 0.45, in_y + 0.04, x - 0.12, in_y + 0.29)
    stack(x - 0.48, in_y, x - 0.09, in_y + 0.33, "li", "met1")
    label("met1", f"band{bit}", x - 0.285, in_y + 0.165)
    box("li", n_strips[0] - 0.085, VSS_Y + 0.3, n_strips[0] + 0.085, n_y + 0.42)
    box("li", p_strips[0] - 0.085, p_y, p_strips[0] + 0.085, p_y + 1.5)
    out = n_strips[1]
    bus_y = min(BUS_Y[bit], p_y + 0.7)
    box("met1", out - 0.115, min(n_y, bus_y - 0.05), out + 0.115, p_y + 1.0)
    stack(out - 0.175, bus_y - 0.05, out + 0.175, bus_y + 0.35, "met1", "met2")
    if BUS_Y[bit] > bus_y:
        box("met2", out - 0.175, bus_y, out + 0.175, BUS_Y[bit] + 0.3)
    end = DRIVERS + 4 * TILE + gate_column(BITS[bit][1], FINGERS[bit]) + 0.175
    box("met2", out - 0.115, BUS_Y[bit], end, BUS_Y[bit] + 0.3)


def ring():
    width = DRIVERS + 5 * TILE + 0.3
    box("boundary", 0, 0, width, HEIGHT)

    # substrate taps under the vss rails: one between the nmos row and switches 0 and 1, one
    # over switch 2, joined on met2 at the left edge
    for y in (VSS_Y, TOP_Y + 3.2):
        tap_row("p", 0.3, width - 0.3, y + 0.3)
        box("met1", 0, y, width, y + 1.0)
        stack(0, y, 0.4, y + 1.0, "met1", "met2")
    box("met2", 0, VSS_Y, 0.4, TOP_Y + 4.2)
    label("met1", "vss", 0.5, VSS_Y + 0.5)

    # drivers in their own vdd well above the lower rail; bit 2 first, its bus climbs to the top
    for position, bit in enumerate((2, 1, 0)):
        driver(0.8 + 2.1 * position, bit)
    tap_row("n", 0.5, 5.9, VSS_Y + 7.25)
    box("nwell", 0.3, VSS_Y + 5.6, 6.1, VSS_Y + 7.95)
    box("met1", 0.3, VSS_Y + 7.1, 6.1, VSS_Y + 7.8)
    label("met1", "vdd", 3.0, VSS_Y + 7.45)

    # stages, one well and one vreg strap for all
    for index in range(5):
        stage(DRIVERS + index * TILE, index == 0, index == 4)
    box("nwell", DRIVERS + 0.82, VREG_Y + 0.8, DRIVERS + 4 * TILE + P_RIGHT + 0.18, PMOS_Y + PMOS_W + 0.3)
    box("met3", DRIVERS, VREG_Y, width, VREG_Y + 2.0)
    box("met4", DRIVERS + 0.25, N5_Y, DRIVERS + 4 * TILE + LANE_X + 0.45, N5_Y + 0.3)
    label("met3", "vreg", DRIVERS + 10.0, VREG_Y + 1.0)
    label("met4", "tap_a", DRIVERS + LANE_X + 0.25, CAP_Y + 0.65)
    label("met4", "tap_b", DRIVERS + TILE + LANE_X + 0.25, CAP_Y + 0.65)


def main(argv):
    output = Path(argv[1] if len(argv) > 1 else "build/layout/ring.gds")
    ring()
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    bbox = top.dbbox()
    print(f"{output}: {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv)
