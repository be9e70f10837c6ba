# ============================================================================
# apf_section.py  drawn all-pass section for IHP SG13G2
# ============================================================================

import sys

from sg13 import Drawing, pya, um

# ---------------------------------------------------------------- device sizes
# Emitter fingers (Nx), resistor and capacitor w x l in um, MOS finger w x l
# in um with the number of unit fingers (the schematic's m).
SIZES = {
    "pair":        {"nx": 1},
    "quad_big":    {"nx": 2},
    "quad_small":  {"nx": 1},
    "comp":        {"nx": 4},
    "comp_casc":   {"nx": 4},
    "r_degen":     {"w": 14.2, "l": 0.5},
    "r_load":      {"w": 2.0, "l": 3.1},
    "c0":          {"w": 6.6, "l": 6.6},
    "c_bypass":    {"w": 18.3, "l": 18.3},
    "tail":        {"w": 10.0, "l": 1.0},
    "tail_casc":   {"w": 5.0, "l": 0.5},
    "units":       {"big": 18, "small": 9, "rep_big": 4, "rep_small": 2},
}

# ---------------------------------------------------------------- drawing
TRACK = 0.8      # channel pitch

kit = Drawing("apf_section")
layout = kit.layout
rect, label, via, vwire, hwire = kit.rect, kit.label, kit.via, kit.vwire, kit.hwire
pcell, place, shapes_of = kit.pcell, kit.place, kit.shapes_of
mos, strip_pad, column_device, mim = kit.mos, kit.strip_pad, kit.column_device, kit.mim

# ================================================================ floorplan
# Bands from the bottom: tails with the bypass caps, channel 0, pairs,
# channel 1, quads with the compensation stacks, channel 2, loads. Placement is mirror-symmetric about x = 0.
RING = 1.0
Y_TAIL = 3.0
X_EDGE = 63.6

# ---------------------------------------------------------------- tails
tail, casc, units = SIZES["tail"], SIZES["tail_casc"], SIZES["units"]
groups = [("big", "tb", "nbig"), ("rep_big", "rep_big", "nbig"),
          ("rep_small", "rep_small", "nsmall"), ("small", "ts", "nsmall")]
pitch_tail = tail["l"] + 0.38
widths = [units[g] * pitch_tail + 0.3 for g, _, _ in groups]
gap = 1.6
x = -(sum(widths) + gap * (len(widths) - 1)) / 2
y_bar_mid = Y_TAIL + tail["w"] + 0.5
y_casc = y_bar_mid + 0.9
drain_top = {}
gate_bars = {}
tail_left = x
for (group, drain, gate), width in zip(groups, widths):
    n = units[group]
    sources, drains, bar = mos(x, Y_TAIL, tail["w"], tail["l"], n, gate_top=False)
    gate_bars.setdefault(gate, []).append(bar)
    for sx in sources:
        strip_pad(sx, Y_TAIL + 0.3)
        vwire(2, sx, Y_TAIL + 0.3, 0.3)
    for dx in drains:
        vwire(1, dx, Y_TAIL + tail["w"] - 0.1, y_bar_mid + 0.2, 0.16)
    casc_width = n * (casc["l"] + 0.38) + 0.3
    cx = x + (width - casc_width) / 2
    c_sources, c_drains, c_bar = mos(cx, y_casc, casc["w"], casc["l"], n, gate_top=True)
    gate_bars.setdefault("nc", []).append(c_bar)
    for sx in c_sources:
        vwire(1, sx, y_bar_mid - 0.2, y_casc + 0.1, 0.16)
    hwire(1, y_bar_mid, min(drains + c_sources) - 0.08, max(drains + c_sources) + 0.08)
    y_drain = y_casc + casc["w"] + 1.2
    for dx in c_drains:
        strip_pad(dx, y_casc + casc["w"] - 0.3)
        vwire(2, dx, y_casc + casc["w"] - 0.3, y_drain)
    hwire(2, y_drain, min(c_drains) - 0.2, max(c_drains) + 0.2)
    drain_top[drain] = (sum(c_drains) / len(c_drains), y_drain)
    x += width + gap
tail_right = x - gap
hwire(2, 0.8, tail_left, tail_right, 1.0)
rect("tgo", tail_left - 0.9, Y_TAIL - 1.3 + 0.3, tail_right + 0.9, y_casc + casc["w"] + 1.0)

# gate lines: big and replica-big mirrors on nbig, the others on nsmall
for gate, bars in gate_bars.items():
    rect(1, bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top)
    label(1, gate, bars[0].left + 0.3, bars[0].center().y)

# ---------------------------------------------------------------- channel 0
Y_CH0 = 22.4
ch0 = {name: Y_CH0 + k * TRACK for k, name in enumerate(["tb", "ts", "gnd", "cmp", "in_n", "in_p"])}
spans = {}


def span(net, x):
    """Widen the track of net to x; the emitter nodes keep one span a side."""
    key = net + "-+"[x > 0] if net in ("em_p", "em_n") else net
    lo, hi = spans.get(key, (x, x))
    spans[key] = (min(lo, x), max(hi, x))


def tap(net, x, y, level_from):
    """Via from a strap end at (x, y) up to its channel track on Metal3."""
    via(x, y, level_from, 3)
    span(net, x)


for drain in ("tb", "ts"):
    dx, dy = drain_top[drain]
    vwire(2, dx, dy, ch0[drain])
    tap(drain, dx, ch0[drain], 2)
for drain in ("rep_big", "rep_small"):
    dx, dy = drain_top[drain]
    label(2, drain, dx, dy)

# ---------------------------------------------------------------- pair row
# Common centroid D B1a S1 B2a B2b S2 B1b D: both halves of the 2:1 pair
# share the row's centre. The end units are dummies tied to ground. The
# small units' emitter resistors lie under them in channel 0, where only
# Metal3 tracks cross.
Y_PAIR = ch0["in_p"] + 3.2
PAIR_PITCH = 7.1
row = [("dummy", None, None, None), ("b1a", "em_p", "in_p", "tb"), ("s1", "sm_p", "in_n", "ts"),
       ("b2a", "em_n", "in_n", "tb"), ("b2b", "em_n", "in_n", "tb"), ("s2", "sm_n", "in_p", "ts"),
       ("b1b", "em_p", "in_p", "tb"), ("dummy", None, None, None)]
# Each emitter node has one quiet neighbour and one of its own side, with
# room between them: the coupling adds to the node as C0 does.
Y_CH1 = Y_PAIR + 1.9
ch1 = {name: Y_CH1 + offset for name, offset in
       (("inv_n", 0.0), ("em_p", 1.2), ("sm_p", 2.4), ("sm_n", 3.2), ("em_n", 4.4), ("inv_p", 5.6))}
# The emitter nodes swap tracks at x = 0, so each runs half its length
# beside inv_n and half beside inv_p.
TWIST = {"em_p": (ch1["em_p"], ch1["em_n"]), "em_n": (ch1["em_n"], ch1["em_p"])}


def y1(net, x):
    """Channel-1 track of net at x."""
    return TWIST[net][x > 0] if net in TWIST else ch1[net]



def degeneration(x, y_emitter):
    """Small-pair emitter resistor centred on x, its lower contact on the
    ts track."""
    r_degen = SIZES["r_degen"]
    cell = pcell("rppd", w=um(r_degen["w"]), l=um(r_degen["l"]))
    lower, upper = sorted(shapes_of(cell, pya.DCplxTrans(), (8, 0)), key=lambda b: b.bottom)
    trans = place(cell, x - r_degen["w"] / 2, ch0["ts"] - lower.center().y)
    y_upper = upper.transformed(trans).center().y
    vwire(2, x, y_emitter, y_upper)
    via(x, y_upper, 1, 2)
    tap("ts", x, ch0["ts"], 1)


pair_units = []
for k, (name, collector, base, emitter) in enumerate(row):
    ux = (k - (len(row) - 1) / 2) * PAIR_PITCH
    unit = kit.npn(SIZES["pair"]["nx"], ux, Y_PAIR)
    pair_units.append(unit)
    cx = unit.c.center().x
    if collector is None:
        # dummy: collector, base and emitter to ground
        side = -1 if ux < 0 else 1
        tx = cx + side * 1.3
        hwire(1, unit.c.center().y, cx, tx, 0.24)
        hwire(1, unit.b.center().y, cx, tx, 0.24)
        rect(2, unit.e.left if side > 0 else tx - 0.2, unit.e.bottom, tx + 0.2 if side > 0 else unit.e.right, unit.e.top)
        vwire(1, tx, unit.b.bottom, unit.c.top)
        via(tx, unit.e.center().y, 1, 2)
        vwire(1, tx, ch0["gnd"], unit.b.bottom)
        tap("gnd", tx, ch0["gnd"], 1)
        continue
    # collector strap set towards the centre, clear of the quads' base straps
    sx = cx - 0.3 if ux > 0 else cx + 0.3
    vwire(1, sx, unit.c.top - 0.1, y1(collector, sx))
    tap(collector, sx, y1(collector, sx), 1)
    vwire(1, cx + 0.5, unit.b.top - 0.1, ch0[base])
    tap(base, cx + 0.5, ch0[base], 1)
    if emitter == "ts":
        degeneration(cx - 0.45, unit.e.bottom + 0.1)
        continue
    vwire(2, cx - 0.45, unit.e.bottom + 0.1, ch0[emitter])
    tap(emitter, cx - 0.45, ch0[emitter], 2)

# ---------------------------------------------------------------- quads
# Columns from the centre out: small quad, four big-quad columns, then two
# compensation stacks. A quad column holds two units, one
# above the other. The lower unit's base and emitter drop to channel 1 and
# its collector rises on Metal4; the upper unit's collector rises on Metal1
# and its base and emitter drop on Metal4 across the lower unit.
Y_QUAD = ch1["inv_p"] + 0.6 - 2.375
COLUMN = 7.6
C0_HALF = 8.8
ROW_GAP = 1.6
Y_CH2 = Y_QUAD + 26.0
ch2 = {name: Y_CH2 + 1.6 * k for k, name in enumerate(["out_p", "vq", "out_n"])}
QUAD = {"a": ("out_n", "inv_n", "em_p"), "b": ("out_p", "inv_p", "em_p"),
        "c": ("out_p", "inv_n", "em_n"), "d": ("out_n", "inv_p", "em_n"),
        "3a": ("out_n", "inv_n", "sm_p"), "3b": ("out_p", "inv_p", "sm_p"),
        "3c": ("out_p", "inv_n", "sm_n"), "3d": ("out_n", "inv_p", "sm_n")}
# (lower, upper) from the centre out. Big quad: em_p and em_n units
# alternate along both rows and up each column, every device has one unit
# in each row, and each side is the mirror image of the other, so a, b, c
# and d share one centroid.
columns = {-1: [("3b", "3a"), ("a", "d"), ("c", "b"), ("b", "c"), ("d", "a")],
          1: [("3c", "3d"), ("a", "d"), ("c", "b"), ("b", "c"), ("d", "a")]}


def tap4(net, x, y):
    """Via from a Metal4 strap end down to its channel track on Metal3."""
    via(x, y, 3, 4)
    span(net, x)


for side, column in columns.items():
    for k, (lower, upper) in enumerate(column):
        size = "quad_small" if k == 0 else "quad_big"
        xc = side * (C0_HALF + COLUMN / 2 + k * COLUMN)
        ql = column_device(SIZES[size]["nx"], xc, Y_QUAD, side)
        qu = column_device(SIZES[size]["nx"], xc, ql.box.top + ROW_GAP, side)
        y_gap = ql.box.top + ROW_GAP / 2
        (cl, bl, el), (cu, bu, eu) = QUAD[lower], QUAD[upper]
        cx, bx, ex = ql.c.center().x, ql.b.center().x + side * -0.08, ql.e.center().x
        # lower unit
        vwire(1, bx, ql.b.bottom + 0.1, y1(bl, bx), 0.3)
        tap(bl, bx, y1(bl, bx), 1)
        vwire(2, ex, ql.e.bottom + 0.1, y1(el, ex))
        tap(el, ex, y1(el, ex), 2)
        vwire(1, cx, ql.c.top - 0.1, y_gap, 0.3)
        via(cx, y_gap, 1, 4)
        vwire(4, cx, y_gap, ch2[cl])
        tap4(cl, cx, ch2[cl])
        # upper unit
        vwire(1, cx, qu.c.top - 0.1, ch2[cu], 0.3)
        tap(cu, cx, ch2[cu], 1)
        vwire(1, bx, qu.b.bottom + 0.1, y_gap, 0.3)
        via(bx, y_gap, 1, 4)
        vwire(4, bx, y_gap, y1(bu, bx))
        tap4(bu, bx, y1(bu, bx))
        vwire(2, ex, qu.e.bottom + 0.1, y_gap)
        via(ex, y_gap, 2, 4)
        vwire(4, ex, y_gap, y1(eu, ex))
        tap4(eu, ex, y1(eu, ex))

# ---------------------------------------------------------------- compensation
# Q2 with its cascode Q4 above. a and b load em_p on the left, c and d em_n
# on the right, each side the mirror image of the other. Each Q2 emitter
# drops into the pair band, where its bypass-cap riser leaves on Metal4,
# and on to its own port stub on the cmp track of channel 0.
Y_VCC = ch2["out_n"] + 7.6
comp = [("a", "em_p", "out_p", -1, 5), ("b", "em_p", "out_n", -1, 6),
        ("c", "em_n", "out_p", 1, 6), ("d", "em_n", "out_n", 1, 5)]
emitter_ends = {}
for name, node, collector, side, k in comp:
    xc = side * (C0_HALF + COLUMN / 2 + k * COLUMN)
    q2 = column_device(SIZES["comp"]["nx"], xc, Y_QUAD, side)
    q4 = column_device(SIZES["comp_casc"]["nx"], xc, q2.box.top + 0.4, side)
    bx = q2.b.center().x + side * -0.08
    vwire(1, bx, q2.b.bottom + 0.1, y1(node, bx), 0.3)
    tap(node, bx, y1(node, bx), 1)
    # Q2 collector up to the cascode emitter
    y_mid = q2.box.top + 0.2
    vwire(1, q2.c.center().x, q2.c.top - 0.1, y_mid + 0.2, 0.3)
    vwire(2, q4.e.center().x, q4.e.bottom + 0.1, y_mid - 0.2)
    hwire(2, y_mid, q2.c.center().x, q4.e.center().x)
    via(q2.c.center().x, y_mid, 1, 2)
    # cascode collector and base up to channel 2
    vwire(1, q4.c.center().x, q4.c.top - 0.1, ch2[collector], 0.3)
    tap(collector, q4.c.center().x, ch2[collector], 1)
    bx = q4.b.center().x + side * -0.08
    vwire(1, bx, q4.b.top - 0.1, ch2["vq"], 0.3)
    tap("vq", bx, ch2["vq"], 1)
    # emitter down across channel 1 into the pair band, then to its port
    ex = q2.e.center().x
    y_end = Y_PAIR + 1.85
    vwire(2, ex, q2.e.bottom + 0.1, y_end)
    via(ex, y_end, 1, 2)
    vwire(1, ex, y_end, ch0["cmp"])
    tap("cmp_" + name, ex, ch0["cmp"], 1)
    span("cmp_" + name, ex - 1.0)
    span("cmp_" + name, ex + 1.0)
    via(ex, y_end, 2, 4)
    emitter_ends[name] = (ex, y_end)

# ---------------------------------------------------------------- C0
# Two antiparallel halves at the centre of the quad band: the left half has
# its top plate on em_p, the right half on em_n.
c0 = SIZES["c0"]


def top_plate_down(box, x, y):
    """TopMetal1 strap from the cap's top plate down to a TopVia1 at (x, y),
    overlapping the plate by 1.64 um, then vias to Metal3 or Metal4."""
    rect(6, x - 0.82, y - 0.82, x + 0.82, box.bottom + 0.75 + 1.64)


def bottom_plate_down(box, x, y):
    rect(5, x - 0.35, y - 0.35, x + 0.35, box.bottom + 0.1)


y_c0 = Y_QUAD + 1.5
for side, plate_top, plate_bottom in ((-1, "em_p", "em_n"), (1, "em_n", "em_p")):
    x_left = -c0["w"] - 1.2 - 0.5 if side < 0 else 0.5
    box = mim(c0["w"], c0["l"], x_left, y_c0)
    x_top = box.center().x + side * 1.8
    x_bottom = box.center().x - side * 2.4
    top_plate_down(box, x_top, y1(plate_top, x_top))
    via(x_top, y1(plate_top, x_top), 3, 6)
    tap(plate_top, x_top, y1(plate_top, x_top), 3)
    bottom_plate_down(box, x_bottom, y1(plate_bottom, x_bottom))
    via(x_bottom, y1(plate_bottom, x_bottom), 3, 5)
    tap(plate_bottom, x_bottom, y1(plate_bottom, x_bottom), 3)

# ---------------------------------------------------------------- bypass caps
# xc2ac beside the tails on the left, xc2bd on the right. Each emitter end
# drops on Metal4 to its own Metal3 lane, which runs to a Metal4 riser at
# the cap's edge.
cb = SIZES["c_bypass"]
size = cb["w"] + 1.2
y_cb = 2.0
lanes = {"a": 15.0, "d": 15.0, "b": 16.2, "c": 17.4}
for side, plate_top, plate_bottom in ((-1, "a", "c"), (1, "b", "d")):
    x_left = tail_left - 1.6 - size if side < 0 else tail_right + 1.6
    box = mim(cb["w"], cb["l"], x_left, y_cb)
    for net, is_top in ((plate_top, True), (plate_bottom, False)):
        ex, ey = emitter_ends[net]
        lane = lanes[net]
        outer, inner = (box.left + 1.57, box.right - 1.57)[::-side]
        near = outer if (ex < 0) == (side < 0) else inner
        vwire(4, ex, lane, ey)
        via(ex, lane, 3, 4)
        hwire(3, lane, min(ex, near) - 0.2, max(ex, near) + 0.2)
        via(near, lane, 3, 4)
        y_via = box.top + 1.0
        vwire(4, near, lane, y_via)
        if is_top:
            rect(6, near - 0.82, y_via - 0.82, near + 0.82, box.top - 0.75 - 1.64)
            via(near, y_via, 4, 6)
        else:
            rect(5, near - 0.35, y_via, near + 0.35, box.top - 0.1)
            via(near, y_via, 4, 5)

# ---------------------------------------------------------------- loads
r_load = SIZES["r_load"]
Y_LOAD = ch2["out_n"] + 1.6
for side, net in ((-1, "out_p"), (1, "out_n")):
    cell = pcell("rppd", w=um(r_load["w"]), l=um(r_load["l"]))
    x_left = side * 6.0 - r_load["w"] / 2
    trans = place(cell, x_left, Y_LOAD + 0.43)
    contacts = sorted(shapes_of(cell, trans, (8, 0)), key=lambda b: b.bottom)
    xm = side * 6.0
    vwire(1, xm, ch2[net], contacts[0].center().y)
    tap(net, xm, ch2[net], 1)
    vwire(1, xm, contacts[-1].center().y, Y_VCC)
    tap("vcc", xm, Y_VCC, 1)

# ---------------------------------------------------------------- tracks and labels
# twist: em_p climbs on Metal4 at x = -0.6, em_n crosses under on Metal2
low, high = ch1["em_p"], ch1["em_n"]
spans["em_p-"] = (spans["em_p-"][0], -0.6)
spans["em_p+"] = (-0.6, spans["em_p+"][1])
spans["em_n-"] = (spans["em_n-"][0], -1.4)
spans["em_n+"] = (0.6, spans["em_n+"][1])
via(-0.6, low, 3, 4)
vwire(4, -0.6, low, high)
via(-0.6, high, 3, 4)
via(-1.4, high, 2, 3)
hwire(2, high, -1.4, 0.6)
vwire(2, 0.6, low, high)
via(0.6, low, 2, 3)
tracks = {**ch0, **ch1, **ch2, "vcc": Y_VCC, **{"cmp_" + h: ch0["cmp"] for h in "abcd"},
          "em_p-": low, "em_p+": high, "em_n-": high, "em_n+": low}
for net, (lo, hi) in spans.items():
    if net == "gnd":
        lo, hi = -X_EDGE + 0.5, X_EDGE - 0.5
        via(lo, tracks[net], 1, 3)
        via(hi, tracks[net], 1, 3)
    hwire(3, tracks[net], lo - 0.2, hi + 0.2)
    if net in ("in_p", "in_n", "em_p-", "em_n-", "cmp_a", "cmp_b", "cmp_c", "cmp_d", "inv_p", "inv_n",
               "out_p", "out_n", "vq", "vcc"):
        label(3, net.rstrip("-"), (lo + hi) / 2, tracks[net])

# ---------------------------------------------------------------- substrate ring
# ptap1 bars on all four sides, joined on Metal1, tied to the tail source bar.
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
for k in range(int((tail_right - tail_left) / 1.0)):
    via(tail_left + 0.5 + k, 0.5, 1, 2)
label(1, "gnd", -X_EDGE + 0.5, Y_TOP / 2)

kit.write(sys.argv[1] if len(sys.argv) > 1 else "apf_section.gds")
