# ============================================================================
# ppf.py  drawn two-stage polyphase filter for IHP SG13G2
# ============================================================================

import sys

from sg13 import LAYER, WIRE, Drawing, pya, snap, um

# ---------------------------------------------------------------- device sizes
# Resistor and capacitor w x l in um, as in the schematic
SIZES = {
    "r1":       {"w": 2.0, "l": 1.27},
    "r2":       {"w": 2.0, "l": 2.04},
    "r_bias":   {"w": 10.0, "l": 0.885},
    "c1":       {"w": 9.27, "l": 9.27},
    "c2":       {"w": 6.21, "l": 6.21},
    "c_couple": {"w": 25.8, "l": 25.8},
}

# ---------------------------------------------------------------- drawing
ROUTE = 0.6      # output routes outside the core

kit = Drawing("ppf")
layout = kit.layout
rect, label, via, vwire, hwire = kit.rect, kit.label, kit.via, kit.vwire, kit.hwire
pcell, place, shapes_of = kit.pcell, kit.place, kit.shapes_of


def resistor(size, x, y, rotation=0):
    """rppd with its origin at (x, y); returns its two Metal1 contacts, the
    one at the PCell's lower end first."""
    cell = pcell("rppd", w=um(SIZES[size]["w"]), l=um(SIZES[size]["l"]))
    trans = place(cell, x, y, rotation)
    lower, upper = sorted(shapes_of(cell, pya.DCplxTrans(), (8, 0)), key=lambda b: b.bottom)
    return lower.transformed(trans), upper.transformed(trans)


def mim(size, x_left, y_bottom):
    """cmim with its MIM layer's lower left corner at (x_left, y_bottom);
    returns the boxes of the bottom plate (Metal5) and the top plate
    (TopMetal1)."""
    cell = pcell("cmim", w=um(SIZES[size]["w"]), l=um(SIZES[size]["l"]))
    trans = place(cell, x_left, y_bottom)
    return shapes_of(cell, trans, LAYER[5])[0], shapes_of(cell, trans, LAYER[6])[0]


# ================================================================ core
# The branch in the first quadrant is branch 1, and each quarter turn
# counter-clockwise gives the next. A branch meets its neighbours only on
# the axes: its own mid and out nodes come down to the +x axis, where the
# branch before it lands its capacitors' top plates, and its capacitors'
# top plates reach the +y axis, where the branch after it brings its own
# mid and out nodes. Each node then sees the same wiring and neighbours.
HALF = 23.0        # core half-width
JUMP = 1.6         # top-plate via stacks, from the +y axis
C1_AT = (3.0, 12.0)
C2_AT = (3.0, 3.0)
R_X = 18.0         # resistor column, left edge
R2_Y = 1.28
R1_Y = 6.0
Y_OUT = 1.0        # out node track along the +x axis
IN_BAND = 21.0     # in node band along the top edge
OVERLAP = 2.0      # TopMetal1 strap into a top plate


def top_plate_strap(plate, y, level):
    """TopMetal1 strap from a top plate to a via stack near the +y axis,
    down to the level that crosses the axis."""
    rect(6, JUMP - 0.82, y - 0.82, plate.left + OVERLAP, y + 0.82)
    via(JUMP, y, level, 6)
    hwire(level, y, -0.2, JUMP)


def branch():
    c1_bottom, c1_top = mim("c1", *C1_AT)
    c2_bottom, c2_top = mim("c2", *C2_AT)
    y_mid = snap(c1_top.center().y)       # mid node crossing radius
    y_out = snap(c2_top.center().y)       # out node crossing radius

    # next branch's mid and out nodes on the +y axis
    top_plate_strap(c1_top, y_mid, 3)
    top_plate_strap(c2_top, y_out, 2)

    # resistor column: r2 below r1, joined at mid
    r2_out, r2_mid = resistor("r2", R_X, R2_Y)
    r1_mid, r1_in = resistor("r1", R_X, R1_Y)
    x_r = snap(r2_out.center().x)
    vwire(1, x_r, r2_mid.center().y, r1_mid.center().y)
    y_join = snap((r2_mid.center().y + r1_mid.center().y) / 2)

    # mid: r1, r2, c2 bottom plate, and down to the +x axis
    via(x_r, y_join, 1, 5)
    hwire(5, y_join, c2_bottom.right - 0.8, x_r, 0.6)
    hwire(3, y_join, y_mid, x_r)
    vwire(3, y_mid, -0.2, y_join)

    # out: r2, down to the +x axis, out to the core edge
    via(x_r, r2_out.center().y, 1, 2)
    hwire(2, Y_OUT, y_out - WIRE / 2, HALF)
    vwire(2, y_out, -0.2, Y_OUT)

    # in: r1, c1 bottom plate, band to the outer corner
    y_in = r1_in.center().y
    via(x_r, y_in, 1, 5)
    vwire(5, x_r, y_in, HALF, 0.8)
    rect(5, c1_bottom.right - 0.9, IN_BAND, HALF, HALF)


# Every shape of a branch goes through the frame, so the core is drawn once,
# in the first quadrant, and placed four times turned by 90 deg about the
# origin.
for quarter in range(4):
    kit.frame = pya.DCplxTrans(1, 90 * quarter, False, 0, 0)
    branch()
kit.frame = pya.DCplxTrans()

# ================================================================ inputs
# Coupling capacitors west of the core, mirror images about the x axis.
# Each top plate runs as a TopMetal1 bus along its side of the core to the
# two branches it drives; the bottom plates are the input ports.
BUS = HALF + 3.0          # bus centre line, 2 um wide
SHIELD = 4.0              # ground strip under the bus
SHIELD_X = -HALF - 5.0    # its tie to the substrate ring
GAP_WEST = 6.0            # west edge of the core to the coupling plates
RING_Y = HALF + 16.0      # inner edge of the ring's north and south bars
cc = SIZES["c_couple"]
corner = HALF - 0.6
for side, net, port in ((1, "ac_p", "in_p"), (-1, "ac_n", "in_n")):
    x_left = -HALF - GAP_WEST - 0.6 - cc["w"]
    y_bottom = 1.6 if side > 0 else -1.6 - cc["l"]
    bottom_plate, top_plate = mim("c_couple", x_left, y_bottom)
    rect(6, top_plate.right - OVERLAP, side * BUS - 1.0, corner + 0.82, side * BUS + 1.0)
    for x in (-corner, corner):
        vwire(5, x, side * (HALF - 1.0), side * BUS, 1.2)
        via(x, side * BUS, 5, 6)
    label(5, port, bottom_plate.center().x, bottom_plate.center().y)

    # Grounded Metal4 under the bus, where the Q outputs cross it. Their
    # coupling to the bus feeds the input straight into Q, about 0.1 deg of
    # quadrature error for every 0.1 fF.
    rect(4, bottom_plate.right + 0.6, side * BUS - SHIELD / 2, corner + 1.6, side * BUS + SHIELD / 2)
    vwire(4, SHIELD_X, side * BUS, side * (RING_Y + 0.5), 1.0)

# ================================================================ outputs
# Each output leaves the core on its own side and runs on Metal2 to its
# riser east of the core, then on Metal3 to its bias resistor, with vbias
# on the far contacts. The I pair takes the shortest and the longest route
# and the Q pair two near-mirror routes, so both pairs carry about the same
# total wire and the same load.
R_BIAS_X = HALF + 13.0
ROWS = {"q_n": 18.0, "i_p": 6.0, "q_p": -6.0, "i_n": -18.0}
RISERS = {"q_n": HALF + 6.0, "i_p": HALF + 6.0, "q_p": HALF + 7.5, "i_n": HALF + 10.0}
NORTH = HALF + 9.0
SOUTH = -HALF - 9.0
SOUTH_FAR = -HALF - 13.0
WEST = -HALF - 3.0

routes = {
    "i_p": [(HALF, Y_OUT), (RISERS["i_p"], Y_OUT)],
    "q_n": [(-Y_OUT, HALF), (-Y_OUT, NORTH), (RISERS["q_n"], NORTH)],
    "q_p": [(Y_OUT, -HALF), (Y_OUT, SOUTH), (RISERS["q_p"], SOUTH)],
    "i_n": [(-HALF, -Y_OUT), (WEST, -Y_OUT), (WEST, SOUTH_FAR), (RISERS["i_n"], SOUTH_FAR)],
}

# the bias resistor and port that each route drives
DRIVES = {net: net for net in ROWS}

r_bias = SIZES["r_bias"]
contacts = {}
for net, y_row in ROWS.items():
    # a quarter turn puts the contacts on the resistor's west and east sides
    ends = resistor("r_bias", R_BIAS_X + r_bias["l"] / 2 + 0.43, y_row - r_bias["w"] / 2, 90)
    west_contact, east_contact = sorted(ends, key=lambda b: b.left)
    for contact in (west_contact, east_contact):
        for k in range(-4, 5):
            via(contact.center().x, y_row + k, 1, 2)
        vwire(2, contact.center().x, y_row - 4.2, y_row + 4.2)
    contacts[net] = (west_contact.center().x, east_contact.center().x)
    label(2, net, west_contact.center().x, y_row)

for net, path in routes.items():
    x_riser, y_row = RISERS[net], ROWS[DRIVES[net]]
    path = path + [(x_riser, y_row)]
    for (x1, y1), (x2, y2) in zip(path, path[1:]):
        if x1 == x2:
            vwire(2, x1, min(y1, y2) - ROUTE / 2, max(y1, y2) + ROUTE / 2, ROUTE)
        else:
            hwire(2, y1, min(x1, x2) - ROUTE / 2, max(x1, x2) + ROUTE / 2, ROUTE)
    x_contact = contacts[DRIVES[net]][0]
    via(x_riser, y_row, 2, 3)
    hwire(3, y_row, x_riser, x_contact, ROUTE)
    via(x_contact, y_row, 2, 3)

vbias_x = max(east for _, east in contacts.values()) + 1.2
for net, y_row in ROWS.items():
    hwire(2, y_row, contacts[net][1], vbias_x, ROUTE)
vwire(2, vbias_x, min(ROWS.values()) - 0.5, max(ROWS.values()) + 0.5, 1.0)
label(2, "vbias", vbias_x, 0.0)

# ---------------------------------------------------------------- substrate ring
# ptap1 bars on all four sides, joined on Metal1
RING = 1.0
X_WEST = -HALF - GAP_WEST - cc["w"] - 4.0
X_EAST = vbias_x + 2.5
Y_SOUTH = -RING_Y
Y_NORTH = RING_Y
width = X_EAST - X_WEST
height = Y_NORTH - Y_SOUTH
for y0 in (Y_SOUTH - RING, Y_NORTH):
    cell = pcell("ptap1", w=um(snap(width + 2 * RING)), l=um(RING))
    place(cell, X_WEST - RING, y0)
    rect(1, X_WEST - RING + 0.1, y0 + 0.1, X_EAST + RING - 0.1, y0 + RING - 0.1)
for x0 in (X_WEST - RING, X_EAST):
    cell = pcell("ptap1", w=um(RING), l=um(snap(height - 1.0)))
    place(cell, x0, Y_SOUTH + 0.5)
    rect(1, x0 + 0.1, Y_SOUTH - RING + 0.1, x0 + RING - 0.1, Y_NORTH + RING - 0.1)
for y in (Y_SOUTH - RING / 2, Y_NORTH + RING / 2):
    via(SHIELD_X, y, 1, 4)
label(1, "gnd", X_WEST - RING / 2, 0.0)

kit.write(sys.argv[1] if len(sys.argv) > 1 else "ppf.gds")
