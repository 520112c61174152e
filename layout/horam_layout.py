# Horam layout layers and drawing helpers
from pathlib import Path

import klayout.db as db

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4 = (49, 0), (50, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


class Pen:
    """Draws into one cell; with sign = -1 the second coordinate is a depth below y = 0."""

    def __init__(self, cell, sign=1):
        self.cell = cell
        self.sign = sign

    def box(self, layer, x1, v1, x2, v2):
        rect(self.cell, layer, x1, self.sign * v1, x2, self.sign * v2)

    def cut(self, x, v):
        self.box(CONT, x - 0.08, v - 0.08, x + 0.08, v + 0.08)

    # Via pads carry their 0.05 um end cover along the wire they sit on: Metal1 and Metal3 run
    # across, Metal2 runs along (V1.c1, V2.c1).
    def via1(self, x, v, tall=False):
        self.box(VIA1, x - 0.095, v - 0.095, x + 0.095, v + 0.095)
        if tall:
            self.box(METAL1, x - 0.105, v - 0.145, x + 0.105, v + 0.145)
        else:
            self.box(METAL1, x - 0.145, v - 0.105, x + 0.145, v + 0.105)
        self.box(METAL2, x - 0.1, v - 0.145, x + 0.1, v + 0.145)

    def via2(self, x, v):
        self.box(VIA2, x - 0.095, v - 0.095, x + 0.095, v + 0.095)
        self.box(METAL2, x - 0.1, v - 0.145, x + 0.1, v + 0.145)
        self.box(METAL3, x - 0.145, v - 0.1, x + 0.145, v + 0.1)

    def via3(self, x, v):
        self.box(VIA3, x - 0.095, v - 0.095, x + 0.095, v + 0.095)
        self.box(METAL3, x - 0.145, v - 0.145, x + 0.145, v + 0.145)
        self.box(METAL4, x - 0.145, v - 0.145, x + 0.145, v + 0.145)

    def stack(self, x, v):
        """Metal1 to Metal3 at one point, pads large enough on their own (M1.d, M2.d)."""
        self.via1(x, v)
        self.via2(x, v)
        self.box(METAL1, x - 0.15, v - 0.16, x + 0.15, v + 0.16)
        self.box(METAL2, x - 0.145, v - 0.25, x + 0.145, v + 0.25)

    def poly_contact(self, x, v):
        self.box(GATPOLY, x - 0.15, v - 0.15, x + 0.15, v + 0.15)
        self.cut(x, v)
        self.box(METAL1, x - 0.13, v - 0.13, x + 0.13, v + 0.13)

    def strip(self, x, v, width, parts, along="x", p=False):
        """Active strip from (x, v) with its gates and contacts; returns contact and gate positions along it.

        parts: a gate length (number), "c" for a contact, ("c", length) for a contact of
        that length, ("u", length) for bare active.
        """
        def place(layer, a1, b1, a2, b2):
            if along == "x":
                self.box(layer, x + a1, v + b1, x + a2, v + b2)
            else:
                self.box(layer, x + b1, v + a1, x + b2, v + a2)

        # contacts 0.11 from a gate, 0.07 inside the active ends (Cnt.f, Cnt.c)
        count = int((width - 0.30) / 0.34 + 1e-6) + 1
        across = [width / 2 + (k - (count - 1) / 2) * 0.34 for k in range(count)]
        position, cuts, gates = 0.0, [], []
        for index, part in enumerate(parts):
            if part == "c" or isinstance(part, tuple) and part[0] == "c":
                first, last = index == 0, index == len(parts) - 1
                length = 0.34 if first or last else 0.38 if part == "c" else part[1]
                centre = position + (0.15 if first else length - 0.15 if last else 0.19)
                for b in across:
                    place(CONT, centre - 0.08, b - 0.08, centre + 0.08, b + 0.08)
                place(METAL1, centre - 0.08, across[0] - 0.13, centre + 0.08, across[-1] + 0.13)
                cuts.append(centre)
                position += length
            elif isinstance(part, tuple):
                position += part[1]
            else:
                place(GATPOLY, position, -0.18, position + part, width + 0.18)
                gates.append((position, position + part))
                position += part
        place(ACTIV, 0, 0, position, width)
        if p:
            place(PSD, -0.2, -0.3, position + 0.2, width + 0.3)
        origin = x if along == "x" else v
        return [origin + c for c in cuts], [(origin + a, origin + b) for a, b in gates]

    def ties(self, x1, x2, v1, v2, p=True):
        """Tie strip with contacts about 0.5 um apart."""
        self.box(ACTIV, x1, v1, x2, v2)
        if p:
            self.box(PSD, x1 - 0.03, v1 - 0.03, x2 + 0.03, v2 + 0.03)
        count = int((x2 - x1 - 0.30) / 0.5) + 1
        step = (x2 - x1 - 0.30) / max(count - 1, 1)
        for k in range(count):
            self.cut(x1 + 0.15 + k * step, (v1 + v2) / 2)
        self.box(METAL1, x1 - 0.02, (v1 + v2) / 2 - 0.13, x2 + 0.02, (v1 + v2) / 2 + 0.13)

    def label(self, layer, text, x, v):
        self.cell.shapes(self.cell.layout().layer(*TEXT[layer])).insert(
            db.DText(text, db.DTrans(db.DVector(x, self.sign * v))))


def write(layout, cell, path):
    """Writes the layout by the path given and prints the cell's size."""
    frame = cell.dbbox()
    print(f"{cell.name}: {frame.width():.2f} x {frame.height():.2f} um")
    output = Path(path)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
