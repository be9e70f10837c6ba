# ============================================================================
# sg13.py  drawing primitives for the IHP SG13G2 layouts
# ============================================================================

import os
import sys

KLAYOUT_PATH = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [KLAYOUT_PATH + "/python", KLAYOUT_PATH + "/python/pycell4klayout-api/source/python"]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ---------------------------------------------------------------- layers
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "tgo": (44, 0),
         1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

WIRE = 0.4       # track and strap width
PAD = 0.4        # intermediate via landing

# Latch-up (the kit's rule LU.b): every part of N+Activ in PWell lies within
# 20 um of a pSD tie in PWell. The kit's deck passes an N+Activ polygon that
# any tie reaches, however long it is, so the scripts measure each part.
TIE_REACH = 20.0
TIE_STEP = 0.5   # the deck's growth step, octagon-limited


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{value:g}u"


class Npn:
    """Terminal strips of one placed npn13G2: collector c, base b, emitter e."""

    def __init__(self, box, c, b, e):
        self.box, self.c, self.b, self.e = box, c, b, e


# ================================================================ drawing
class Drawing:
    """One layout with its top cell. Shapes and instances go through frame,
    which stays the identity unless a script turns a repeated part."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.frame = pya.DCplxTrans()

    # ------------------------------------------------------------ shapes
    def rect(self, layer, x1, y1, x2, y2):
        key = LAYER.get(layer, layer)
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.frame)
        self.top.shapes(self.layout.layer(*key)).insert(box)

    def write(self, path):
        """Writes the GDS once every part of N+Activ lies within TIE_REACH of
        a substrate tie, and prints the largest distance found."""
        reach, far = self.tie_reach()
        if reach is None:
            print(f"{self.top.name}: no N+Activ outside NWell")
        else:
            print(f"{self.top.name}: N+Activ within {reach:g} um of a substrate tie (LU.b: {TIE_REACH:g} um)")
        if far:
            places = ", ".join(f"({b.center().x:g}, {b.center().y:g})" for b in far)
            raise SystemExit(f"{self.top.name}: N+Activ beyond {TIE_REACH:g} um of a substrate tie at {places}")
        self.layout.write(path)

    def tie_reach(self):
        """The largest distance from a part of N+Activ outside NWell to a pSD
        tie, in whole TIE_STEP growths of the ties, and the boxes of the parts
        beyond TIE_REACH."""
        def region(layer, datatype=0):
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                return pya.Region()
            return pya.Region(self.top.begin_shapes_rec(index))

        activ, psd = region(1), region(14)
        pwell = pya.Region(self.top.bbox()) - region(46, 21) - region(31)
        nact = (activ - psd - region(7, 21)) & pwell
        ties = activ & psd & pwell
        if nact.is_empty():
            return None, []
        step = round(TIE_STEP / self.layout.dbu)
        grown, steps, far = ties.merged(), 0, []
        while not (nact - grown).is_empty():
            steps += 1
            grown = grown.sized(step, step, 1)
            if steps * TIE_STEP == TIE_REACH:
                far = [p.bbox().to_dtype(self.layout.dbu) for p in (nact - grown).merged().each()]
            if ties.is_empty() or steps * TIE_STEP > 10 * TIE_REACH:
                raise SystemExit(f"{self.top.name}: no substrate tie reaches the N+Activ")
        return steps * TIE_STEP, far

    def label(self, level, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[level])).insert(pya.DText(text, snap(x), snap(y)))

    def via(self, x, y, low, high):
        """Stacked vias at (x, y) from metal level low to high, with landings."""
        x, y = snap(x), snap(y)
        for level in range(low, high):
            half = 0.21 if level == 5 else 0.095
            self.rect(CUT[level], x - half, y - half, x + half, y + half)
        for level in range(low, high + 1):
            half = {5: 0.35, 6: 0.82}.get(level, PAD / 2)
            if level == 5 and high == 5:
                half = PAD / 2
            self.rect(level, x - half, y - half, x + half, y + half)

    def vwire(self, level, x, y1, y2, width=WIRE):
        self.rect(level, x - width / 2, y1, x + width / 2, y2)

    def hwire(self, level, y, x1, x2, width=WIRE):
        self.rect(level, x1, y - width / 2, x2, y + width / 2)

    # ------------------------------------------------------------ cells
    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"no PCell {name}")
        given = cell.pcell_parameters_by_name()
        for key, value in params.items():
            if str(given.get(key)) != str(value):
                raise SystemExit(f"{name}: {key} reads back as {given.get(key)}, not {value}")
        return cell

    def place(self, cell, x, y, rotation=0, mirror=False):
        """Instance with its origin at (x, y) before the frame. Returns that
        local transform."""
        trans = pya.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), self.frame * trans))
        return trans

    def shapes_of(self, cell, trans, key):
        boxes = []
        iterator = cell.begin_shapes_rec(self.layout.layer(*key))
        while not iterator.at_end():
            boxes.append(iterator.shape().dbbox().transformed(trans * iterator.dtrans()))
            iterator.next()
        return boxes

    # ------------------------------------------------------------ devices
    def npn(self, nx, x, y, rotation=0, mirror=False):
        """npn13G2 placed with its bounding-box centre at (x, y)."""
        cell = self.pcell("npn13G2", Nx=nx)
        box = cell.dbbox().transformed(pya.DCplxTrans(1, rotation, mirror, 0, 0))
        trans = self.place(cell, x - box.center().x, y - box.center().y, rotation, mirror)
        pins = self.shapes_of(cell, trans, (8, 2))
        # the collector strip lies above the base strip before the turn
        upper = max(pins, key=lambda b: b.transformed(trans.inverted()).center().y)
        lower = min(pins, key=lambda b: b.transformed(trans.inverted()).center().y)
        return Npn(cell.dbbox().transformed(trans), upper, lower, self.shapes_of(cell, trans, (10, 0))[0])

    def column_device(self, nx, x, y_bottom, side):
        """npn13G2 turned upright with its strips vertical, base towards the
        centre line on both sides."""
        rotation, mirror = (90, False) if side < 0 else (90, True)
        height = 1.85 * (nx - 1) + 6.7
        return self.npn(nx, x, y_bottom + height / 2, rotation, mirror)

    def mos(self, x, y, finger_w, l, fingers, gate_top):
        """Fingered nmosHV with its left edge at x and Activ from y. Returns the
        S/D strip centres (source first) and the gate M1 bar's box."""
        cell = self.pcell("nmosHV", w=um(finger_w * fingers), l=um(l), ng=str(fingers))
        trans = self.place(cell, x, y)
        strips = sorted(self.shapes_of(cell, trans, (8, 0)), key=lambda b: b.left)
        gates = sorted(self.shapes_of(cell, trans, (5, 0)), key=lambda b: b.left)
        edge = y + finger_w + 0.1 if gate_top else y - 0.1
        far = edge + 0.64 if gate_top else edge - 0.64
        self.rect("poly", gates[0].left, edge, gates[-1].right, far)
        mid = (edge + far) / 2
        for gate in gates:
            cx = gate.center().x
            self.rect("cont", cx - 0.08, mid - 0.08, cx + 0.08, mid + 0.08)
        bar = pya.DBox(gates[0].left, mid - 0.14, gates[-1].right, mid + 0.14)
        self.rect(1, bar.left, bar.bottom, bar.right, bar.top)
        centres = [s.center().x for s in strips]
        return centres[0::2], centres[1::2], bar

    def strip_pad(self, x, y):
        self.rect(1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.via(x, y, 1, 2)

    def mim(self, w, l, x_left, y_bottom):
        """cmim with its origin 0.6 um in from (x_left, y_bottom). Returns its
        bounding box."""
        cell = self.pcell("cmim", w=um(w), l=um(l))
        trans = self.place(cell, x_left + 0.6, y_bottom + 0.6)
        return cell.dbbox().transformed(trans)
