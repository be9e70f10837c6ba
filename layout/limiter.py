# ============================================================================
# limiter.py  drawn five-stage CML output limiter for IHP SG13G2
# ============================================================================

import sys

from sg13 import LAYER, Drawing, pya, snap, um

# ---------------------------------------------------------------- device sizes
# Pair units a side (Nx=1 each), load w x l in um, tail fingers (the
# schematic's m) for each stage. Mirror and cascode fingers are w x l in um,
# caps are square with the given side.
STAGES = [
    {"units": 2, "load": (1.0, 3.21), "fingers": 20},
    {"units": 1, "load": (1.0, 3.6), "fingers": 16},
    {"units": 1, "load": (1.0, 3.6), "fingers": 16},
    {"units": 1, "load": (1.0, 2.44), "fingers": 20},
    {"units": 2, "load": (2.0, 1.82), "fingers": 48},
]
SIZES = {
    "c_in":      18.3,
    "c_stage":   10.0,
    "r_in":      (1.0, 3.62),
    "r_stage":   (1.0, 12.5),
    "mirror":    (5.0, 0.5),
    "cascode":   (15.0, 1.5),
}

# ---------------------------------------------------------------- drawing
kit = Drawing("limiter")
layout = kit.layout
rect, label, via, vwire, hwire = kit.rect, kit.label, kit.via, kit.vwire, kit.hwire
pcell, place, shapes_of = kit.pcell, kit.place, kit.shapes_of
mos, strip_pad = kit.mos, kit.strip_pad

# ---------------------------------------------------------------- passives
def rppd(w, l, x, y_lower):
    """rppd centred on x with its lower contact centred on y_lower. Returns
    the lower and upper contact centres."""
    cell = pcell("rppd", w=um(w), l=um(l))
    lower, upper = sorted(shapes_of(cell, pya.DCplxTrans(), (8, 0)), key=lambda b: b.bottom)
    trans = place(cell, x - w / 2, y_lower - lower.center().y)
    return lower.transformed(trans).center().y, upper.transformed(trans).center().y


def mim(side, x_left, y_bottom):
    """cmim with its Metal5 plate's lower-left corner at (x_left, y_bottom).
    Returns the Metal5 and TopMetal1 plate boxes."""
    cell = pcell("cmim", w=um(side), l=um(side))
    trans = place(cell, x_left + 0.6, y_bottom + 0.6)
    plate = max(shapes_of(cell, trans, LAYER[6]), key=lambda b: b.area())
    return cell.dbbox().transformed(trans), plate


def top_plate_strap(plate, x, y):
    """TopMetal1 strap from the top plate out to a via stack at (x, y) on
    Metal3. It overlaps the plate by 2 um, past the 1.64 um that TM1.a asks
    at the joint."""
    inside = plate.bottom + 2.0 if y < plate.bottom else plate.top - 2.0
    rect(6, x - 0.82, y - 0.82 if y < plate.bottom else y + 0.82, x + 0.82, inside)
    via(x, y, 3, 6)


def bottom_plate_strap(box, x, y):
    """Metal5 strap from the bottom plate out to a via stack at (x, y) on Metal3."""
    edge = box.bottom + 0.1 if y < box.bottom else box.top - 0.1
    rect(5, x - 0.35, y, x + 0.35, edge)
    via(x, y, 3, 5)


# ---------------------------------------------------------------- tracks
# Horizontal Metal3 tracks, one span for each net on each track. Nets that
# share a track must not overlap.
spans = {}


def widen(net, x, y):
    key = (net, snap(y))
    lo, hi = spans.get(key, (x, x))
    spans[key] = (min(lo, x), max(hi, x))


def tap(net, x, y, level_from):
    """Via from a strap end at (x, y) up to its Metal3 track."""
    via(x, y, level_from, 3)
    widen(net, x, y)


# ================================================================ floorplan
# Tails along the bottom, then the emitter channel, the base channel, the
# pair row with the coupling cells, the collector channel, the loads and the
# VCC track. Signal flows from left to right: the input coupling, stage 1,
# coupling 1, stage 2, coupling 2, stage 3, coupling 3, stage 4, stage 5.
RING = 1.0
Y_TAIL = 3.0
mirror_w, mirror_l = SIZES["mirror"]
casc_w, casc_l = SIZES["cascode"]
Y_BAR_MID = Y_TAIL + mirror_w + 0.5
Y_CASC = Y_BAR_MID + 0.9
Y_DRAIN = Y_CASC + casc_w + 1.2
E_TRACKS = (Y_DRAIN + 1.0, Y_DRAIN + 1.8)
# The p and n tracks of a channel are 1.6 um apart: at the 0.8 um pitch
# their coupling more than doubled the AM slope at the smallest input.
CH0 = {"n": E_TRACKS[1] + 1.2, "p": E_TRACKS[1] + 2.8}
Y_AXIS = (CH0["n"] + CH0["p"]) / 2
Y_VQ = CH0["p"] + 15.0
CH1 = {"vq": Y_VQ, "p": Y_VQ + 0.8, "n": Y_VQ + 2.4}
Y_LOAD = CH1["n"] + 1.0
Y_VCC = Y_LOAD + 5.0
Y_TOP = Y_VCC + 1.2
GAP = 2.0

# ---------------------------------------------------------------- input coupling
# The two 0.5 pF caps are stacked, mirror images about the base channel, with
# their bottom plates (in_p, in_n) taken to the left edge. The top plates
# leave between the caps for the base tracks; the bias resistors sit to the
# right, mirror images as well.
c_in = SIZES["c_in"]
size_in = c_in + 1.2
x_cap = RING + 2.0
x_strap = x_cap + size_in - 2.0
via_gap = 1.7
for side, net, base in ((1, "in_p", "b1_p"), (-1, "in_n", "b1_n")):
    y_edge = Y_AXIS + side * (via_gap + 0.8)
    y_bottom = y_edge if side > 0 else y_edge - size_in
    box, plate = mim(c_in, x_cap, y_bottom)
    y_via = Y_AXIS + side * via_gap
    top_plate_strap(plate, x_strap, y_via)
    via(x_strap, y_via, 1, 3)
    vwire(3, x_strap, y_via, CH0[base[-1]])
    tap(base, x_strap, CH0[base[-1]], 3)
    rect(5, RING + 0.2, box.center().y - 1.0, box.left + 0.1, box.center().y + 1.0)
    label(5, net, RING + 0.7, box.center().y)

r_in_w, r_in_l = SIZES["r_in"]
x_res = x_cap + size_in + 1.4
x_vq = x_res + 2.0
vq_ends = []
for side, base in ((1, "b1_p"), (-1, "b1_n")):
    y_near = Y_AXIS + side * via_gap
    lower, upper = rppd(r_in_w, r_in_l, x_res, y_near if side > 0 else y_near - (r_in_l + 0.56))
    far = upper if side > 0 else lower
    hwire(1, y_near, x_strap, x_res)
    hwire(1, far, x_res, x_vq + 0.2)
    via(x_vq, far, 1, 2)
    vq_ends.append(far)
vwire(2, x_vq, min(vq_ends), Y_VQ)
tap("vq", x_vq, Y_VQ, 2)
x = x_vq + 1.5

# ---------------------------------------------------------------- stages and couplings
# Stages 1 and 5 draw two units a side as A B B A, stages 2 to 4 one a side
# as A B, where A is the p-side device. Collectors rise to the collector
# channel, bases drop to the base channel and the emitters join on Metal2
# and drop at the stage centre to the emitter channel.
PITCH = 7.1
Y_PAIR = CH0["p"] + 7.4
stage_centres = []


def stage(k, x_left):
    spec = STAGES[k - 1]
    order = "abba" if spec["units"] == 2 else "ab"
    width = len(order) * PITCH
    xs = x_left + width / 2
    base = {"a": "c4_p", "b": "c4_n"} if k == 5 else {"a": f"b{k}_p", "b": f"b{k}_n"}
    coll = {"a": "out_n", "b": "out_p"} if k == 5 else {"a": f"c{k}_n", "b": f"c{k}_p"}
    units = []
    for index, half in enumerate(order):
        ux = x_left + (index + 0.5) * PITCH
        unit = kit.npn(1, ux, Y_PAIR)
        units.append(unit)
        cx = unit.c.center().x
        vwire(1, cx, unit.c.top - 0.1, CH1[coll[half][-1]], 0.3)
        tap(coll[half], cx, CH1[coll[half][-1]], 1)
        vwire(1, cx, unit.b.bottom + 0.1, CH0[base[half][-1]], 0.3)
        tap(base[half], cx, CH0[base[half][-1]], 1)
    y_e = units[0].e.center().y
    hwire(2, y_e, units[0].e.left, units[-1].e.right)
    track = E_TRACKS[(k - 1) % 2]
    vwire(2, xs, track, y_e)
    tap(f"e{k}", xs, track, 2)

    # loads side by side about the stage centre
    load_w, load_l = spec["load"]
    offset = load_w / 2 + 0.9
    for side, net in ((-1, coll["b"]), (1, coll["a"])):
        xr = xs + side * offset
        lower, upper = rppd(load_w, load_l, xr, Y_LOAD)
        vwire(1, xr, CH1[net[-1]], lower)
        tap(net, xr, CH1[net[-1]], 1)
        vwire(1, xr, upper, Y_VCC)
        tap("vcc", xr, Y_VCC, 1)
    stage_centres.append(xs)
    return x_left + width


def coupling(k, x_left):
    """Coupling k, from stage k's collectors to stage k+1's bases: the caps
    either side of the bias resistors, mirror images about the centre."""
    side_len = SIZES["c_stage"]
    size = side_len + 1.2
    r_w, r_l = SIZES["r_stage"]
    xc = x_left + size + 2.6
    y_cap = (CH0["p"] + Y_VQ) / 2 - size / 2
    for side, half in ((-1, "p"), (1, "n")):
        x_box = xc - 2.6 - size if side < 0 else xc + 2.6
        box, plate = mim(side_len, x_box, y_cap)
        x_strap = xc + side * 4.6
        top_plate_strap(plate, x_strap, CH1[half])
        tap(f"c{k}_{half}", x_strap, CH1[half], 3)
        bottom_plate_strap(box, x_strap, CH0[half])
        tap(f"b{k + 1}_{half}", x_strap, CH0[half], 3)
        xr = xc + side * 1.2
        lower, upper = rppd(r_w, r_l, xr, CH0["p"] + 1.2)
        vwire(1, xr, CH0[half], lower)
        tap(f"b{k + 1}_{half}", xr, CH0[half], 1)
        vwire(1, xr, upper, Y_VQ)
        tap("vq", xr, Y_VQ, 1)
    return xc + 2.6 + size


for k in range(1, 5):
    x = stage(k, x) + GAP
    if k < 4:
        x = coupling(k, x) + GAP

# stage 4's collectors drop on Metal4 to the output stage's bases
for offset, half in ((0.0, "p"), (2.0, "n")):
    xd = x + offset
    via(xd, CH1[half], 3, 4)
    vwire(4, xd, CH0[half], CH1[half])
    via(xd, CH0[half], 3, 4)
    widen(f"c4_{half}", xd, CH1[half])
    widen(f"c4_{half}", xd, CH0[half])
x = stage(5, x + 2.0 + GAP)
x_signal_end = x

# ---------------------------------------------------------------- tails
# One group per stage from left to right, the mirror centred under its
# cascode. Mirror sources drop to the ground bar, cascode drains join on
# Metal2 and rise to the stage's emitter track.
x_tail = x_vq + 1.5
tail_left = x_tail
gate_bars = {"nb": [], "nc": []}
for k, spec in enumerate(STAGES, start=1):
    n = spec["fingers"]
    mirror_width = n * (mirror_l + 0.38) + 0.3
    casc_width = n * (casc_l + 0.38) + 0.3
    width = max(mirror_width, casc_width)
    sources, drains, bar = mos(x_tail + (width - mirror_width) / 2, Y_TAIL, mirror_w, mirror_l, n, gate_top=False)
    gate_bars["nb"].append(bar)
    for sx in sources:
        strip_pad(sx, Y_TAIL + 0.3)
        vwire(2, sx, Y_TAIL + 0.3, 0.3)
    for dx in drains:
        vwire(1, dx, Y_TAIL + mirror_w - 0.1, Y_BAR_MID + 0.2, 0.16)
    c_sources, c_drains, c_bar = mos(x_tail + (width - casc_width) / 2, Y_CASC, casc_w, casc_l, n, gate_top=True)
    gate_bars["nc"].append(c_bar)
    for sx in c_sources:
        vwire(1, sx, Y_BAR_MID - 0.2, Y_CASC + 0.1, 0.16)
    hwire(1, Y_BAR_MID, min(drains + c_sources) - 0.08, max(drains + c_sources) + 0.08)
    for dx in c_drains:
        strip_pad(dx, Y_CASC + casc_w - 0.3)
        vwire(2, dx, Y_CASC + casc_w - 0.3, Y_DRAIN)
    hwire(2, Y_DRAIN, min(c_drains) - 0.2, max(c_drains) + 0.2)
    # the riser sits on the drain bar as near the stage centre as it goes
    riser = min(max(stage_centres[k - 1], min(c_drains)), max(c_drains))
    track = E_TRACKS[(k - 1) % 2]
    vwire(2, riser, Y_DRAIN, track)
    tap(f"e{k}", riser, track, 2)
    x_tail += width + 1.6
tail_right = x_tail - 1.6
hwire(2, 0.8, tail_left, tail_right, 1.0)
rect("tgo", tail_left - 0.9, Y_TAIL - 1.0, tail_right + 0.9, Y_CASC + casc_w + 1.0)
for net, bars in gate_bars.items():
    rect(1, bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top)
    label(1, net, bars[0].left + 0.3, bars[0].center().y)

# ---------------------------------------------------------------- tracks and labels
X_EDGE = max(tail_right, x_signal_end) + 2.0
for half in "pn":
    widen(f"out_{half}", X_EDGE - 1.0, CH1[half])
by_track = {}
for (net, y), (lo, hi) in spans.items():
    hwire(3, y, lo - 0.2, hi + 0.2)
    by_track.setdefault(y, []).append((lo, hi, net))
for y, items in by_track.items():
    items.sort()
    for (lo1, hi1, net1), (lo2, hi2, net2) in zip(items, items[1:]):
        if lo2 - hi1 < 1.0:
            raise SystemExit(f"tracks of {net1} and {net2} overlap at y = {y}")
for half in "pn":
    label(3, f"out_{half}", X_EDGE - 1.5, CH1[half])
for net, y in (("vq", Y_VQ), ("vcc", Y_VCC)):
    lo, hi = spans[(net, snap(y))]
    label(3, net, (lo + hi) / 2, y)

# ---------------------------------------------------------------- substrate ring
# ptap1 bars on all four sides, joined on Metal1, tied to the tail source bar.
for y0 in (0.0, Y_TOP):
    cell = pcell("ptap1", w=um(X_EDGE + RING), l=um(RING))
    place(cell, 0.0, y0)
for x0 in (0.0, X_EDGE):
    cell = pcell("ptap1", w=um(RING), l=um(Y_TOP - RING - 1.0))
    place(cell, x0, RING + 0.5)
    rect(1, x0 + 0.1, 0.1, x0 + RING - 0.1, Y_TOP + RING - 0.1)
rect(1, 0.1, 0.1, X_EDGE + RING - 0.1, RING - 0.1)
rect(1, 0.1, Y_TOP + 0.1, X_EDGE + RING - 0.1, Y_TOP + RING - 0.1)
for k in range(int((tail_right - tail_left) / 1.0)):
    via(tail_left + 0.5 + k, 0.5, 1, 2)
label(1, "gnd", 0.5, Y_TOP / 2)

# ptap bar over the tails, from their thick-oxide edge to the east ring and
# joined to it on Metal1: the bottom bar leaves the cascodes' drain ends
# beyond 20 um between the pair groups
Y_TIE = Y_DRAIN + 0.2
x_tie = tail_left - 0.9
cell = pcell("ptap1", w=um(snap(X_EDGE - x_tie)), l=um(RING))
place(cell, x_tie, Y_TIE)
rect(1, x_tie + 0.1, Y_TIE + 0.2, X_EDGE + RING - 0.1, Y_TIE + RING - 0.2)

kit.write(sys.argv[1] if len(sys.argv) > 1 else "limiter.gds")
