import os
import sys

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}
WIRE = 0.3
STRIPE = 0.08  # half width of a PCell source or drain stripe


class Mos:
    """Geometry of a placed nmosHV or pmosHV, active lower left at (x, y)."""

    def __init__(self, x, y, finger_width, length, fingers):
        pitch = length + 0.38
        self.x, self.y = x, y
        self.finger_width = finger_width
        self.stripes = [x + 0.15 + i * pitch for i in range(fingers + 1)]
        self.gates = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + length) for i in range(fingers)]
        self.top = y + finger_width
        self.right = x + fingers * pitch + 0.30


class Canvas:
    """Cell under construction; sizes maps a device name to (width, length, fingers)."""

    def __init__(self, layout, name, sizes):
        self.layout = layout
        self.sizes = sizes
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def size(self, name):
        width, length, fingers = self.sizes[name]
        return width / fingers, length, fingers

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layers[layer]).insert(shape)

    def hwire(self, layer, y, x1, x2, width=WIRE):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def place(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M90, x, y) if mirror else db.DTrans(x, y)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.place(cell, x, y)
        return cell

    def via(self, bottom, top, x, y):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        for layer in order[order.index(bottom) + 1:order.index(top)]:
            self.box(layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)  # the stack alone is under the minimum area

    def mos(self, kind, name, x, y, fingers=None):
        finger_width, length, own = self.size(name)
        fingers = fingers or own
        self.pcell(kind, {"w": f"{finger_width * fingers:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)}, x, y)
        return Mos(x, y, finger_width, length, fingers)

    def gate_bar(self, mos, fingers, side):
        """Poly bar and Metal1 over the given fingers, above or below the active."""
        y1 = mos.top + 0.52 if side == "top" else mos.y - 0.82
        y2 = y1 + 0.30
        for index in fingers:
            x1, x2 = mos.gates[index]
            if side == "top":
                self.box("GatPoly", x1, mos.top, x2, y2)
            else:
                self.box("GatPoly", x1, y1, x2, mos.y)
            centre = (x1 + x2) / 2
            self.box("Cont", centre - 0.08, y1 + 0.07, centre + 0.08, y1 + 0.23)
        left, right = mos.gates[fingers[0]][0], mos.gates[fingers[-1]][1]
        self.box("GatPoly", left, y1, right, y2)
        self.box("Metal1", left, y1, right, y2)
        return Bar(left, y1, right, y2)

    def stripe(self, mos, index, y):
        """Run a source or drain stripe on Metal1 out to y."""
        x = mos.stripes[index]
        self.box("Metal1", x - STRIPE, min(y, mos.y), x + STRIPE, max(y, mos.top))

    def tie_gate(self, mos, bar, index):
        """Short a gate bar to a neighbouring stripe (dummies and diodes)."""
        x = mos.stripes[index]
        self.stripe(mos, index, bar.y2 if bar.y1 > mos.y else bar.y1)
        self.box("Metal1", x - STRIPE, bar.y1, bar.x1 if x < bar.x1 else bar.x2, bar.y2)

    def rppd(self, name, x, y):
        width, length, pieces = self.sizes[name]
        self.pcell("rppd", {"w": f"{width:.3f}u", "l": f"{length / pieces:.3f}u", "b": "0"}, x, y)
        centre = x + width / 2
        return (centre, y - 0.28), (centre, y + length / pieces + 0.28)

    def tap(self, kind, x1, y1, x2, y2):
        self.pcell(kind, {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)

    def label(self, layer, text, x, y):
        pin = self.layers[layer + ".pin"]
        self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.cell.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.cell.shapes(pin).insert(db.DText(text, db.DTrans(x, y)))


class Bar:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = x1, y1, x2, y2
        self.x = (x1 + x2) / 2
        self.y = (y1 + y2) / 2


def ring(canvas, kind, x1, y1, x2, y2, width=0.78):
    """Tap ring whose inner edge is the given box."""
    canvas.tap(kind, x1 - width, y1 - width, x2 + width, y1)
    canvas.tap(kind, x1 - width, y2, x2 + width, y2 + width)
    canvas.tap(kind, x1 - width, y1, x1, y2)
    canvas.tap(kind, x2, y1, x2 + width, y2)
    inner, outer = 0.14, width - 0.14
    canvas.box("Metal1", x1 - outer, y1 - outer, x2 + outer, y1 - inner)
    canvas.box("Metal1", x1 - outer, y2 + inner, x2 + outer, y2 + outer)
    canvas.box("Metal1", x1 - outer, y1 - outer, x1 - inner, y2 + outer)
    canvas.box("Metal1", x2 + inner, y1 - outer, x2 + outer, y2 + outer)


def well_ring(canvas, x1, y1, x2, y2, width=1.0):
    """N-well tap ring whose inner edge is the given box, in one NWell with what it encloses."""
    canvas.tap("ntap1", x1 - width, y1 - width, x2 + width, y1)
    canvas.tap("ntap1", x1 - width, y2, x2 + width, y2 + width)

    # The side strips stop 0.05 um short of the corners, so that their end contacts keep
    # Cnt.b from those of the top and bottom strips, and bare Activ closes the gap.
    for x in (x1 - width, x2):
        canvas.tap("ntap1", x, y1 + 0.05, x + width, y2 - 0.05)
        canvas.box("Activ", x, y1, x + width, y2)

    inner, outer = 0.03, width - 0.03
    canvas.box("Metal1", x1 - outer, y1 - outer, x2 + outer, y1 - inner)
    canvas.box("Metal1", x1 - outer, y2 + inner, x2 + outer, y2 + outer)
    canvas.box("Metal1", x1 - outer, y1 - outer, x1 - inner, y2 + outer)
    canvas.box("Metal1", x2 + inner, y1 - outer, x2 + outer, y2 + outer)
    edge = width + 0.24
    canvas.box("NWell", x1 - edge, y1 - edge, x2 + edge, y2 + edge)


def write_gds(top_cell, path):
    """Draw the cell that top_cell builds into a new layout and write it as GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell(layout)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
