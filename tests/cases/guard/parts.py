# ----------------------------------------------------------------------
# parts.py            drawn parts of the guard ring cases
# ----------------------------------------------------------------------

import sys

import klayout.db as db

# ----------------------------------------------------------------------
# Layers and rules, in um
# ----------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

IMPLANTS = {
    "p+": "psdm",
    "n+": "nsdm",
}

CHANNEL       = 1.0
GATE_LENGTH   = 0.15
GATE_PITCH    = 0.5
GATE_OVERHANG = 0.13
DIFF_END      = 0.25
RING_WIDTH    = 0.26
RING_SPACE    = 0.5
RING_GAP      = 0.4
IMPLANT_OVER  = 0.125
WELL_OVER     = 0.18

# Magic keeps the instance name in this GDS property.
NAME_PROPERTY = 61


# ----------------------------------------------------------------------
# Case layout
# ----------------------------------------------------------------------

class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ringamp")

    def paint(self, cell, name, box):
        cell.shapes(self.layout.layer(*LAYERS[name])).insert(box)

    # Tap ring around a box, one rectangle a side. With a gap the top
    # side is drawn as two pieces.
    def ring(self, around, implant, cell=None, gap=False):
        cell = cell or self.top
        inner = around.enlarged(RING_SPACE, RING_SPACE)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        sides = [
            db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
            db.DBox(outer.left, inner.bottom, inner.left, inner.top),
            db.DBox(inner.right, inner.bottom, outer.right, inner.top),
        ]
        if gap:
            middle = outer.center().x
            sides.append(db.DBox(outer.left, inner.top, middle - RING_GAP / 2, outer.top))
            sides.append(db.DBox(middle + RING_GAP / 2, inner.top, outer.right, outer.top))
        else:
            sides.append(db.DBox(outer.left, inner.top, outer.right, outer.top))
        for side in sides:
            self.paint(cell, "tap", side)
            self.paint(cell, IMPLANTS[implant], side.enlarged(IMPLANT_OVER, IMPLANT_OVER))
        return outer

    def well(self, box, cell=None):
        self.paint(cell or self.top, "nwell", box.enlarged(WELL_OVER, WELL_OVER))

    # Transistor cell placed at x, y. A guard ring and its well may be
    # drawn inside the cell. The extent of the cell in the top cell is
    # returned.
    def transistor(self, device, kind, x, y, fingers=2, guard=None, well=False,
                   rotation=0, mirror=False, named=True):
        cell = self.layout.create_cell(f"{kind}fet_{device}")
        width = fingers * GATE_PITCH + 2 * DIFF_END - GATE_PITCH + GATE_LENGTH
        diff = db.DBox(-width / 2, -CHANNEL / 2, width / 2, CHANNEL / 2)
        self.paint(cell, "diff", diff)
        self.paint(cell, "nsdm" if kind == "n" else "psdm", diff.enlarged(IMPLANT_OVER, IMPLANT_OVER))
        if kind == "p":
            self.well(diff, cell)

        first = -(fingers - 1) * GATE_PITCH / 2
        for finger in range(fingers):
            centre = first + finger * GATE_PITCH
            self.paint(cell, "poly", db.DBox(centre - GATE_LENGTH / 2, -CHANNEL / 2 - GATE_OVERHANG,
                                             centre + GATE_LENGTH / 2, CHANNEL / 2 + GATE_OVERHANG))

        if guard:
            outer = self.ring(cell.dbbox(), guard, cell)
            if well:
                self.well(outer, cell)

        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        if named:
            instance.set_property(NAME_PROPERTY, f"X{device}")
        return cell.dbbox().transformed(trans)

    def write(self):
        if len(sys.argv) != 2:
            sys.exit(f"usage: {sys.argv[0]} OUTPUT.gds")
        self.layout.write(sys.argv[1])
