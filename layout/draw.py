"""Drawing primitives shared by the layout scripts: the kit's PCells read into gdstk, boxes, vias and MOS
fingers."""

import os
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "nwell": (31, 0),
}
PIN_TEXT = {"metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}

# finger pitch of the kit's MOS PCells at l = 0.13 um
PITCH = 0.51
VIA_SIZE = 0.19
VIA_PITCH = 0.48

# Stacked-via pads are 0.39 um square to meet the 0.144 um2 minimum area of Metal2 to Metal5.
PAD = 0.39

def kit_devices(devices, folder):
    """Draw every device of devices (name: (PCell, parameters)) with the kit's PCells into its own GDS and read
    them back for gdstk."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as db
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401

    folder.mkdir(parents=True, exist_ok=True)
    cells = {}
    for name, (kind, params) in devices.items():
        layout = db.Layout()
        layout.dbu = 0.001
        pcell = layout.create_cell(kind, "SG13_dev", params)
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
        cell.flatten(True)

        # The PCells label their terminals and wells (well, sub!). Those texts would name nets in the
        # extraction and join the two wells by name, so only the shapes are kept.
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for text in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(text)
        path = folder / f"{name}.gds"
        cell.write(str(path))
        cells[name] = gdstk.read_gds(str(path)).cells[0]
    return cells


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def cuts(cell, level, x0, y0, x1, y1, margin=0.05):
    """Vias from metal(level) to metal(level + 1) filling a box, centred, at the pitch that arrays need."""
    xs = _positions(min(x0, x1), max(x0, x1), margin)
    ys = _positions(min(y0, y1), max(y0, y1), margin)
    for x in xs:
        for y in ys:
            box(cell, f"via{level}", x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def _positions(low, high, margin):
    count = max(1, int((high - low - 2 * margin - VIA_SIZE) // VIA_PITCH) + 1)
    middle = (low + high) / 2
    return [middle + (index - (count - 1) / 2) * VIA_PITCH for index in range(count)]


def stack(cell, x, y, low, high):
    """Square pads from metal(low) to metal(high) with one via between each pair."""
    for level in range(low, high + 1):
        box(cell, f"metal{level}", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for level in range(low, high):
        cuts(cell, level, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def wire(cell, layer, points, width):
    """Straight segments of a given width through the points, each extended by half the width at its ends."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        half = width / 2
        box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


class Mos:
    """One MOS PCell placed with its active area's lower left corner at (x, y)."""

    def __init__(self, cell, device, fingers, finger_width, x, y):
        self.cell, self.fingers = cell, fingers
        self.x, self.bottom, self.top = x, y, y + finger_width
        cell.add(gdstk.Reference(device, (x, y)))

    @property
    def right(self):
        return self.x + 0.30 + PITCH * self.fingers

    def stripe(self, index):
        return self.x + 0.15 + PITCH * index

    def finger(self, index):
        return self.x + 0.405 + PITCH * index

    def gate(self, fingers, y, reach=()):
        """Poly bar at height y joining the listed fingers, a contact on each, and a metal1 bar out to reach."""
        end = self.top + 0.18 if y > self.top else self.bottom - 0.18
        for index in fingers:
            x = self.finger(index)
            box(self.cell, "poly", x - 0.065, end, x + 0.065, y)
            box(self.cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        left, right = self.finger(min(fingers)), self.finger(max(fingers))
        box(self.cell, "poly", left - 0.15, y - 0.15, right + 0.15, y + 0.15)
        box(self.cell, "metal1", min([left - 0.13, *reach]), y - 0.13, max([right + 0.13, *reach]), y + 0.13)

    def dummies(self, below, reach):
        """Tie both end fingers, dummies, to their own outer stripes and on to height reach (a rail, say), through
        contacts beyond the active area."""
        pad = self.bottom - 0.33 if below else self.top + 0.33
        for finger, stripes in ((0, (0, 1)), (self.fingers - 1, (self.fingers - 1, self.fingers))):
            x = self.finger(finger)
            box(self.cell, "poly", x - 0.15, pad - 0.15, x + 0.15, pad + 0.15)
            box(self.cell, "cont", x - 0.08, pad - 0.08, x + 0.08, pad + 0.08)
            edge = self.bottom if below else self.top
            far = pad - 0.08 if below else pad + 0.08
            box(self.cell, "metal1", self.stripe(stripes[0]) - 0.08, min(far, reach, edge),
                self.stripe(stripes[1]) + 0.08, max(far, reach, edge))

    def strap(self, stripes, y0, y1, metal=None):
        """Via1 columns on the listed stripes between y0 and y1, under a metal2 strap (by default just across them)."""
        for index in stripes:
            x = self.stripe(index)
            box(self.cell, "metal1", x - 0.105, y0, x + 0.105, y1)
            cuts(self.cell, 1, x - 0.105, y0, x + 0.105, y1)
        if metal is None:
            metal = (self.stripe(min(stripes)) - 0.2, y0 - 0.05, self.stripe(max(stripes)) + 0.2, y1 + 0.05)
        box(self.cell, "metal2", *metal)

    def extend(self, stripes, y):
        """Run the listed stripes in metal1 to height y (a tap's metal, say)."""
        for index in stripes:
            x = self.stripe(index)
            box(self.cell, "metal1", x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))


def evens(mos):
    return list(range(0, mos.fingers + 1, 2))


def odds(mos):
    return list(range(1, mos.fingers + 1, 2))
