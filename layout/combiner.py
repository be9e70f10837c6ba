# ============================================================================
# combiner.py  drawn output combiner for IHP SG13G2
# ============================================================================

import sys

from sg13 import Drawing, pya, um

# ---------------------------------------------------------------- device sizes
# Emitter fingers (Nx), resistor and capacitor w x l in um, MOS finger w x l
# in um with the number of unit fingers (the schematic's m).
SIZES = {
    "pair":       {"nx": 2},
    "steer":      {"nx": 4},
    "r_degen":    {"w": 1.0, "l": 4.37},
    "c_degen":    {"w": 18.3, "l": 18.3},
    "r_load":     {"w": 2.0, "l": 2.4},
    "tail":       {"w": 5.0, "l": 0.5},
    "tail_casc":  {"w": 15.0, "l": 1.5},
    "units":      24,
}

# ---------------------------------------------------------------- drawing
TRACK = 0.8      # channel pitch

kit = Drawing("combiner")
layout = kit.layout
rect, label, via, vwire, hwire = kit.rect, kit.label, kit.via, kit.vwire, kit.hwire
pcell, place, shapes_of = kit.pcell, kit.place, kit.shapes_of
mos, strip_pad, column_device, mim = kit.mos, kit.strip_pad, kit.column_device, kit.mim

# ================================================================ floorplan
# Bands from the bottom: two rows of tails, the degeneration capacitors and
# resistors, channel P, path pairs, channel M, steering quads, channel T,
# loads. Path A is drawn on the left, path B is its mirror image on the
# right.
RING = 1.0
X_EDGE = 51.5
SIDES = (-1, 1)
NET = {-1: {"tp": "tap", "tn": "tan", "in_p": "a_p", "in_n": "a_n", "c_p": "ca_p", "c_n": "ca_n"},
       1: {"tp": "tbp", "tn": "tbn", "in_p": "b_p", "in_n": "b_n", "c_p": "cb_p", "c_n": "cb_n"}}

# ---------------------------------------------------------------- tails
# Each tail is two halves of twelve units, the mirror below its cascode. On
# each side the halves cross between the rows (lower row tn outside and tp
# inside, upper row the reverse), so both tails of a path share a centroid
# and the same riser lengths.
tail, casc = SIZES["tail"], SIZES["tail_casc"]
half = SIZES["units"] // 2
casc_width = half * (casc["l"] + 0.38) + 0.3
mirror_width = half * (tail["l"] + 0.38) + 0.3
TAIL_GAP = 0.8
PIECE_GAP = 1.6
ROW_PITCH = 26.0
Y_TAIL = 3.0
ROWS = (("tn", "tp"), ("tp", "tn"))
TAIL_EDGE = TAIL_GAP + 2 * casc_width + PIECE_GAP
gate_bars = {"nb": [], "nc": []}
pieces = []
gnd_bars = []
for row, drains_of_row in enumerate(ROWS):
    y = Y_TAIL + row * ROW_PITCH
    y_bar_mid = y + tail["w"] + 0.5
    y_casc = y_bar_mid + 0.9
    y_drain = y_casc + casc["w"] + 1.2
    y_gnd = y - 2.2
    nb_row, nc_row = [], []
    for side in SIDES:
        for inner, drain in enumerate(drains_of_row):
            offset = TAIL_GAP + (1 - inner) * (casc_width + PIECE_GAP)
            x_casc = -offset - casc_width if side < 0 else offset
            x_mirror = x_casc + (casc_width - mirror_width) / 2
            sources, drains, bar = mos(x_mirror, y, tail["w"], tail["l"], half, gate_top=False)
            nb_row.append(bar)
            for sx in sources:
                strip_pad(sx, y + 0.3)
                vwire(2, sx, y + 0.3, y_gnd)
            for dx in drains:
                vwire(1, dx, y + tail["w"] - 0.1, y_bar_mid + 0.2, 0.16)
            c_sources, c_drains, c_bar = mos(x_casc, y_casc, casc["w"], casc["l"], half, gate_top=True)
            nc_row.append(c_bar)
            for sx in c_sources:
                vwire(1, sx, y_bar_mid - 0.2, y_casc + 0.1, 0.16)
            hwire(1, y_bar_mid, min(drains + c_sources) - 0.08, max(drains + c_sources) + 0.08)
            for dx in c_drains:
                strip_pad(dx, y_casc + casc["w"] - 0.3)
                vwire(2, dx, y_casc + casc["w"] - 0.3, y_drain)
            hwire(2, y_drain, min(c_drains) - 0.2, max(c_drains) + 0.2)
            pieces.append({"row": row, "side": side, "inner": inner, "drain": drain, "y_mid": y_bar_mid,
                           "drains": c_drains, "sources": c_sources, "y_drain": y_drain})
    gate_bars["nb"].append(nb_row)
    gate_bars["nc"].append(nc_row)
    hwire(2, y_gnd, -X_EDGE + 0.3, X_EDGE - 0.3, 1.0)
    gnd_bars.append(y_gnd)
    rect("tgo", -TAIL_EDGE - 0.9, y - 1.0, TAIL_EDGE + 0.9, y_casc + casc["w"] + 1.0)
Y_TAILS_TOP = Y_TAIL + ROW_PITCH + tail["w"] + 0.5 + 0.9 + casc["w"] + 1.2

# ptap bar under the upper row's source bar: the rows' centres lie beyond
# the latch-up distance (LU.b, 20 um) from the ring
cell = pcell("ptap1", w=um(2 * TAIL_EDGE), l=um(RING))
place(cell, -TAIL_EDGE, gnd_bars[1] - RING / 2)
for k in range(int(2 * TAIL_EDGE / 1.0)):
    via(-TAIL_EDGE + 0.5 + k, gnd_bars[1], 1, 2)

# ptap bar over the upper row, between its thick-oxide edge and the
# capacitors, joined to the side rings on Metal1: the bar under the row
# leaves the cascodes' drain ends beyond 20 um
Y_TIE = Y_TAILS_TOP + 0.2
cell = pcell("ptap1", w=um(2 * (X_EDGE - RING)), l=um(RING))
place(cell, -X_EDGE + RING, Y_TIE)
rect(1, -X_EDGE + 0.1, Y_TIE + 0.2, X_EDGE - 0.1, Y_TIE + RING - 0.2)

# mid nodes: the halves of a tail join across the rows, Metal4 up from each
# mid bar to a Metal3 crossing between the rows
CROSSINGS = {"tp": (14.0, 35.0, 1.1), "tn": (38.0, 10.0, 1.9)}
for side in SIDES:
    for drain, (x_lower, x_upper, above) in CROSSINGS.items():
        lower, upper = (next(p for p in pieces if p["side"] == side and p["drain"] == drain and p["row"] == row)
                        for row in (0, 1))
        y_cross = gnd_bars[1] + above
        x_lower, x_upper = side * x_lower, side * x_upper
        via(x_lower, lower["y_mid"], 1, 4)
        vwire(4, x_lower, lower["y_mid"], y_cross)
        via(x_lower, y_cross, 3, 4)
        hwire(3, y_cross, min(x_lower, x_upper), max(x_lower, x_upper))
        via(x_upper, y_cross, 3, 4)
        vwire(4, x_upper, y_cross, upper["y_mid"])
        via(x_upper, upper["y_mid"], 1, 4)

# gate lines: each row's bars joined across, the rows joined on Metal3
# outside the mirrors (nb, left) and over a cascode source strip (nc, right)
nb_x = -TAIL_EDGE + 3.0
nc_x = [p for p in pieces if p["row"] == 0 and p["side"] > 0 and not p["inner"]][0]["sources"][-2]
for gate, rows in gate_bars.items():
    x_join = nb_x if gate == "nb" else nc_x
    for bars in rows:
        y_bar = bars[0].center().y
        left = min(min(b.left for b in bars), x_join - 0.3)
        right = max(max(b.right for b in bars), x_join + 0.3)
        rect(1, left, bars[0].bottom, right, bars[0].top)
        via(x_join, y_bar, 1, 3)
    vwire(3, x_join, rows[0][0].center().y, rows[1][0].center().y)
    label(1, gate, x_join, rows[0][0].center().y)

# ================================================================ channel P
Y_CAP = Y_TAILS_TOP + 1.2
c_degen = SIZES["c_degen"]
CAP_SIZE = c_degen["w"] + 1.2
Y_P = Y_CAP + CAP_SIZE + 1.0
# Each base track lies beside its own emitter track and away from the other.
chP = {name: Y_P + k * TRACK for k, name in enumerate(["tp", "in_p", "in_n", "tn"])}
spans = {}


def span(net, x):
    lo, hi = spans.get(net, (x, x))
    spans[net] = (min(lo, x), max(hi, x))


def tap(net, x, y, level_from):
    """Via from a strap end at (x, y) up to its channel track on Metal3."""
    via(x, y, level_from, 3)
    span(net, x)


def tap4(net, x, y):
    """Via from a Metal4 strap end down to its channel track on Metal3."""
    via(x, y, 3, 4)
    span(net, x)


# ---------------------------------------------------------------- tail risers
# On Metal4 beside the centre line, clear of the capacitors, 1.07 um apart.
# The outer half reaches its riser on Metal3 over the inner half's drain
# bar.
x_first = min(abs(x) for piece in pieces if piece["inner"] for x in piece["drains"])
for piece in pieces:
    side, net = piece["side"], NET[piece["side"]][piece["drain"]]
    x = side * (x_first + 1.07 * (2 * piece["row"] + 1 - piece["inner"]))
    y_drain = piece["y_drain"]
    if piece["inner"]:
        via(x, y_drain, 2, 4)
    else:
        x_end = max(piece["drains"]) if side < 0 else min(piece["drains"])
        via(x_end, y_drain, 2, 3)
        hwire(3, y_drain, min(x, x_end), max(x, x_end))
        via(x, y_drain, 3, 4)
    vwire(4, x, y_drain, chP[piece["drain"]])
    tap4(net, x, chP[piece["drain"]])

# ---------------------------------------------------------------- degeneration
# Two antiparallel MIM halves a side, so both tails see the same bottom
# plate, with the rppd in the gap between them. Plates rise to channel P.


CAP_INNER = 6.6
R_GAP = 3.6
r_degen = SIZES["r_degen"]
for side in SIDES:
    net = NET[side]
    for k, (plate_top, plate_bottom) in enumerate((("tp", "tn"), ("tn", "tp"))):
        x_near = side * (CAP_INNER + k * (CAP_SIZE + R_GAP))
        x_left = x_near - CAP_SIZE if side < 0 else x_near
        box = mim(c_degen["w"], c_degen["l"], x_left, Y_CAP)
        x_top = box.center().x - side * 4.0
        x_bottom = box.center().x + side * 4.0
        y_via = chP[plate_top]
        rect(6, x_top - 0.82, box.top - 0.75 - 1.64, x_top + 0.82, y_via + 0.82)
        via(x_top, y_via, 3, 6)
        span(net[plate_top], x_top)
        y_via = chP[plate_bottom]
        rect(5, x_bottom - 0.35, box.top - 0.1, x_bottom + 0.35, y_via)
        via(x_bottom, y_via, 3, 5)
        span(net[plate_bottom], x_bottom)

    # resistor, set 0.45 um outwards to clear the outer pair unit's emitter
    # strap: upper contact up to tp on Metal1, lower one to tn on Metal2
    xr = side * (CAP_INNER + CAP_SIZE + R_GAP / 2 + 0.45)
    cell = pcell("rppd", w=um(r_degen["w"]), l=um(r_degen["l"]))
    lower, upper = sorted(shapes_of(cell, pya.DCplxTrans(), (8, 0)), key=lambda b: b.bottom)
    trans = place(cell, xr - r_degen["w"] / 2, Y_CAP + CAP_SIZE - 1.0 - upper.center().y)
    y_upper = upper.transformed(trans).center().y
    y_lower = lower.transformed(trans).center().y
    vwire(1, xr + side * 0.25, y_upper - 0.15, chP["tp"], 0.3)
    tap(net["tp"], xr + side * 0.25, chP["tp"], 1)
    x_strap = xr + side * 1.0
    via(xr - side * 0.25, y_lower, 1, 2)
    hwire(2, y_lower, min(xr - side * 0.25, x_strap), max(xr - side * 0.25, x_strap))
    vwire(2, x_strap, y_lower, chP["tn"])
    tap(net["tn"], x_strap, chP["tn"], 2)

# ================================================================ pairs and quads
# Four columns a side, the pair unit under its steering device. Pair row
# from the centre out: q1b q2b q2a q1a, so both halves of the pair share a
# centroid. Steering row from the centre out: s4 s3 s1 s2, so the devices
# to the loads (s1, s3) and those to VCC (s2, s4) each share it too.
C_HALF = 1.0
COLUMN = 7.6
# (collector, base, emitter) from the centre out. Path B takes the other
# select line wherever path A takes one.
PAIRS = [("c_p", "in_p", "tp"), ("c_n", "in_n", "tn"), ("c_n", "in_n", "tn"), ("c_p", "in_p", "tp")]
STEER = {-1: [("vcc", "sel_p", "c_n"), ("out_p", "sel_n", "c_n"), ("out_n", "sel_n", "c_p"), ("vcc", "sel_p", "c_p")],
         1: [("vcc", "sel_n", "c_n"), ("out_p", "sel_p", "c_n"), ("out_n", "sel_p", "c_p"), ("vcc", "sel_n", "c_p")]}
Y_PAIR = chP["tn"] + 1.2
pair_height = 1.85 * (SIZES["pair"]["nx"] - 1) + 6.7
Y_M = Y_PAIR + pair_height + 1.0
chM = {name: Y_M + k * TRACK for k, name in enumerate(["c_p", "c_n", "sel_p", "sel_n"])}
Y_QUAD = chM["sel_n"] + 1.2
quad_height = 1.85 * (SIZES["steer"]["nx"] - 1) + 6.7
Y_T = Y_QUAD + quad_height + 1.0
chT = {name: Y_T + k * TRACK for k, name in enumerate(["out_p", "out_n"])}
r_load = SIZES["r_load"]
Y_LOAD = chT["out_n"] + 1.6
Y_VCC = Y_LOAD + 0.43 + 2.68 + 1.4


def net_of(side, name):
    return NET[side].get(name, name)


for side in SIDES:
    for k in range(4):
        xc = side * (C_HALF + COLUMN / 2 + k * COLUMN)

        # pair unit: base and emitter down to channel P, collector up to M
        collector, base, emitter = PAIRS[k]
        unit = column_device(SIZES["pair"]["nx"], xc, Y_PAIR, side)
        cx, bx, ex = unit.c.center().x, unit.b.center().x + side * -0.08, unit.e.center().x
        vwire(1, bx, unit.b.bottom + 0.1, chP[base], 0.3)
        tap(net_of(side, base), bx, chP[base], 1)
        vwire(2, ex, unit.e.bottom + 0.1, chP[emitter])
        tap(net_of(side, emitter), ex, chP[emitter], 2)
        vwire(1, cx, unit.c.top - 0.1, chM[collector], 0.3)
        tap(net_of(side, collector), cx, chM[collector], 1)

        # steering device: base and emitter down to channel M, collector up
        collector, base, emitter = STEER[side][k]
        quad = column_device(SIZES["steer"]["nx"], xc, Y_QUAD, side)
        cx, bx, ex = quad.c.center().x, quad.b.center().x + side * -0.08, quad.e.center().x
        vwire(1, bx, quad.b.bottom + 0.1, chM[base], 0.3)
        tap(base, bx, chM[base], 1)
        vwire(2, ex, quad.e.bottom + 0.1, chM[emitter])
        tap(net_of(side, emitter), ex, chM[emitter], 2)
        y_collector = Y_VCC if collector == "vcc" else chT[collector]
        vwire(1, cx, quad.c.top - 0.1, y_collector, 0.3)
        tap(collector, cx, y_collector, 1)

# ---------------------------------------------------------------- loads
# Side by side at the centre line in one orientation, out_p on the left.
# Both paths share them, so their mismatch scales both alike and needs no
# dummies.
LOAD_X = 2.2
for side, net in ((-1, "out_p"), (1, "out_n")):
    cell = pcell("rppd", w=um(r_load["w"]), l=um(r_load["l"]))
    xm = side * LOAD_X
    trans = place(cell, xm - r_load["w"] / 2, Y_LOAD + 0.43)
    contacts = sorted(shapes_of(cell, trans, (8, 0)), key=lambda b: b.bottom)
    vwire(1, xm, chT[net], contacts[0].center().y)
    tap(net, xm, chT[net], 1)
    vwire(1, xm, contacts[-1].center().y, Y_VCC)
    tap("vcc", xm, Y_VCC, 1)

# ---------------------------------------------------------------- tracks and labels
tracks = {}
for side in SIDES:
    for name, y in {**chP, **chM}.items():
        tracks[net_of(side, name)] = y
tracks.update(chT)
tracks["vcc"] = Y_VCC
PORTS = ("a_p", "a_n", "b_p", "b_n", "sel_p", "sel_n", "out_p", "out_n", "vcc")
for net, (lo, hi) in spans.items():
    hwire(3, tracks[net], lo - 0.2, hi + 0.2)
    if net in PORTS:
        label(3, net, (lo + hi) / 2, tracks[net])

# ---------------------------------------------------------------- substrate ring
# ptap1 bars on all four sides, joined on Metal1; each tail row's source bar
# lands on the ring at both ends.
Y_TOP = Y_VCC + 1.6
for y0 in (0.0, Y_TOP):
    cell = pcell("ptap1", w=um(2 * X_EDGE), l=um(RING))
    place(cell, -X_EDGE, y0)
for x0 in (-X_EDGE, X_EDGE - RING):
    cell = pcell("ptap1", w=um(RING), l=um(Y_TOP - RING - 1.0))
    place(cell, x0, RING + 0.5)
    rect(1, x0 + 0.1, 0.1, x0 + RING - 0.1, Y_TOP + RING - 0.1)
rect(1, -X_EDGE + 0.1, 0.1, X_EDGE - 0.1, RING - 0.1)
rect(1, -X_EDGE + 0.1, Y_TOP + 0.1, X_EDGE - 0.1, Y_TOP + RING - 0.1)
for y_gnd in gnd_bars:
    for x in (-X_EDGE + 0.5, X_EDGE - 0.5):
        via(x, y_gnd, 1, 2)
label(1, "gnd", -X_EDGE + 0.5, Y_TOP / 2)

kit.write(sys.argv[1] if len(sys.argv) > 1 else "combiner.gds")
