# Horam macro layout
import sys

import klayout.db as db

from horam_layout import METAL2, METAL3, METAL4, PSD, VIA3, Pen, new_layout, write
from horam_lef import write_lef

# floorplan (um)
COLUMNS = 16
PITCH = 6.25
COLUMN_X, COLUMN_Y = 23.5, 8.1
COLUMN_HEIGHT = 54.21
DECODER_AT = (COLUMN_X - 15.5, COLUMN_Y + 12.0)
TIMING_AT = (1.5, COLUMN_Y)
HEADER_AT = (COLUMN_X - 17.0, 0.0)
WIDTH = COLUMN_X + COLUMNS * PITCH
HEIGHT = COLUMN_Y + COLUMN_HEIGHT

# the column's Metal3 lines that run edge to edge, by net (column's own y)
COLUMN_LINES = {
    "VSS": [(0.14, 0.34), (8.21, 8.41), (23.76, 24.06), (53.76, 54.06)],
    "VDDP": [(4.75, 4.95), (17.07, 17.27), (20.53, 20.81)],
    "VDD": [(24.31, 24.61), (53.21, 53.51)],
    "PD": [(1.35, 1.55)],
    "SAE": [(2.26, 2.46), (8.70, 8.90), (18.99, 19.19)],
    "PRE_N": [(19.97, 20.17)],
    "WPULSE": [(22.755, 22.955)],
}

# column ports on Metal2 at its lower edge (column's own x)
X_Q, X_D = 1.90, 5.18

layout = new_layout()
top = layout.create_cell("horam")
pen = Pen(top)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def block(name, x, y):
    """Places a built block in the macro; returns its ports as boxes of the metal under each label."""
    source = db.Layout()
    source.read(f"build/gds/{name}.gds")
    drawn = source.cell(name)
    cell = layout.create_cell(name)
    cell.copy_tree(drawn)
    place(cell, x, y)
    ports = {}
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype != 25:
            continue
        metal = db.Region(drawn.begin_shapes_rec(source.layer(info.layer, 0))).merged()
        for shape in drawn.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            under = [polygon.bbox() for polygon in metal.each() if polygon.inside(point)]
            if not under:
                raise SystemExit(f"horam: error: label {shape.text.string} of {name} is on no metal")
            box = under[0].to_dtype(source.dbu).moved(db.DVector(x, y))
            ports.setdefault(shape.text.string, []).append(((info.layer, 0), box))
    return cell, ports




def line_via3(x, y1, y2):
    """Via3 from a Metal4 strap onto a horizontal Metal3 line of its net, inside the line.

    A line wider than 0.7 um takes a via every 0.5 um across it.
    """
    count = max(1, int((y2 - y1 - 0.2) / 0.5) + 1)
    for row in range(count):
        middle = (y1 + y2) / 2 + (row - (count - 1) / 2) * 0.5
        pen.box(VIA3, x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
    pen.box(METAL3, x - 0.145, y1, x + 0.145, y2)


# blocks
column, _ = block("horam_column", COLUMN_X, COLUMN_Y)
for index in range(1, COLUMNS):
    place(column, COLUMN_X + index * PITCH, COLUMN_Y)
decoder = block("horam_decoder", *DECODER_AT)[1]
timing = block("horam_timing", *TIMING_AT)[1]
header = block("horam_header", *HEADER_AT)[1]


def port(ports, name):
    """The one box of a block's port."""
    if len(ports.get(name, [])) != 1:
        raise SystemExit(f"horam: error: port {name} is labelled {len(ports.get(name, []))} times")
    return ports[name][0]


def via3(x, y, line):
    """Via3 at (x, y) with Metal3 and Metal4 pads that keep within a 0.2 um line's width across it."""
    pen.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if line == "horizontal":
        pen.box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
        pen.box(METAL4, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    else:
        pen.box(METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        pen.box(METAL4, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


header_lines = {}
for net in ("VDD", "VDDP", "VSS", "PD"):
    _, box = port(header, net)
    header_lines[net] = (box.left, box.bottom, box.right, box.top)


# timing block to the columns' control lines: Metal3 out of the timing
# block's right edge, a Metal4 riser over column 0's left edge, and a Via3
# onto the column's own line
RISERS = {"PRE_N": 0.2, "SAE": 0.65, "WPULSE": 1.1}
for net, offset in RISERS.items():
    layer, box = port(timing, net)
    x = COLUMN_X + offset
    y = box.center().y
    target = COLUMN_Y + sum(COLUMN_LINES[net][-1]) / 2
    pen.box(METAL3, box.right, box.bottom, x + 0.145, box.top)
    via3(x, y, "horizontal")
    pen.box(METAL4, x - 0.1, y - 0.145, x + 0.1, target + 0.145)
    via3(x, target, "horizontal")

# decoder's VSS, at its lower right corner, down the channel to column 0's
# VSS line over the write driver
_, box = port(decoder, "VSS")
bottom, top_edge = (COLUMN_Y + y for y in COLUMN_LINES["VSS"][1])
x = box.center().x
via3(x, box.center().y, "vertical")
pen.box(METAL4, x - 0.1, (bottom + top_edge) / 2 - 0.145, x + 0.1, box.center().y + 0.145)
pen.box(METAL3, x - 0.145, bottom, COLUMN_X, top_edge)
via3(x, (bottom + top_edge) / 2, "horizontal")

# The timing block's and the decoder's substrate-tie rows meet at their common
# edge. pSD over the narrow gap between them makes one implant (pSD.b).
seam = db.DBox(TIMING_AT[0], DECODER_AT[1] - 0.5, COLUMN_X, DECODER_AT[1] + 0.5).to_itype(layout.dbu)
implant = db.Region(top.begin_shapes_rec_touching(layout.layer(*PSD), seam)).merged() & db.Region(seam)
closed = implant.sized(160).sized(-160) & db.Region(seam)
top.shapes(layout.layer(*PSD)).insert(closed - implant)

# WLEN, from the timing block's upper edge along its top to the decoder's port
_, start = port(timing, "WLEN")
_, end = port(decoder, "WLEN")
pen.box(METAL2, start.left, start.top - 0.6, end.right, start.top - 0.4)
pen.box(METAL2, end.left, start.top - 0.6, end.right, end.bottom)


# left margin: PD, VDDP and VSS on Metal4 lines from the header's lines to the
# decoder's and the timing block's ports, with Metal3 stubs at both ends
MARGIN = {"PD": (0.0, 0.3), "VDDP": (0.54, 0.84), "VSS": (1.08, 1.38)}
FEEDS = {"PD": [decoder], "VDDP": [timing, decoder], "VSS": [timing]}
for net, (x1, x2) in MARGIN.items():
    x = (x1 + x2) / 2
    left, bottom, _, top_edge = header_lines[net]
    top_edge = min(top_edge, bottom + 0.5)
    pen.box(METAL3, x - 0.145, bottom, left, top_edge)
    via3(x, (bottom + top_edge) / 2, "horizontal")
    highest = 0.0
    for ports in FEEDS[net]:
        _, box = port(ports, net)
        pen.box(METAL3, x - 0.145, box.bottom, box.left, box.top)
        via3(x, box.center().y, "horizontal")
        highest = max(highest, box.center().y)
    low = 0.0 if net == "PD" else (bottom + top_edge) / 2 - 0.145
    pen.box(METAL4, x1, low, x2, highest + 0.145)

# PD to the columns' PD line: a Metal4 riser from the header's PD line over
# column 1, clear of the straps
x = COLUMN_X + PITCH + 1.0
_, bottom, _, top_edge = header_lines["PD"]
target = COLUMN_Y + sum(COLUMN_LINES["PD"][0]) / 2
line_via3(x, bottom, top_edge)
pen.box(METAL4, x - 0.1, (bottom + top_edge) / 2 - 0.145, x + 0.1, target + 0.145)
via3(x, target, "horizontal")


# supply straps on Metal4, three to each pair of columns
STRAP = 1.0
STRAP_X = {"VSS": 1.6, "VDD": 3.2, "VDDP": 4.8}
STRAP_SPAN = {"VSS": (0.0, HEIGHT), "VDD": (0.0, HEIGHT), "VDDP": (header_lines["VDDP"][1], COLUMN_Y + 20.81)}
straps = {net: [] for net in STRAP_X}
for pair in range(COLUMNS // 2):
    for net, offset in STRAP_X.items():
        x = COLUMN_X + 2 * PITCH * pair + offset
        y1, y2 = STRAP_SPAN[net]
        pen.box(METAL4, x, y1, x + STRAP, y2)
        straps[net].append((x, y1, x + STRAP, y2))
        lines = [(COLUMN_Y + bottom, COLUMN_Y + top_edge) for bottom, top_edge in COLUMN_LINES[net]]
        lines.append(header_lines[net][1::2])
        for bottom, top_edge in lines:
            for via in (0.25, 0.75):
                line_via3(x + via, bottom, top_edge)


# port labels and the LEF pins
pins = {}


def pin(name, direction, use, layer, x1, y1, x2, y2):
    pen.box(layer, x1, y1, x2, y2)
    pen.label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)
    shapes = pins.setdefault(name, (direction, use, []))[2]
    shapes.append((layer, db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))))


# address and control pins at the left edge
for ports, names in ((decoder, ("A0", "A1", "A2", "A3")), (timing, ("CLK", "CS", "WE"))):
    for name in names:
        _, box = port(ports, name)
        pen.box(METAL3, 0.0, box.bottom, box.left, box.top)
        pin(name, "INPUT", "SIGNAL", METAL3, 0.0, box.bottom, 0.4, box.top)
pin("PD", "INPUT", "SIGNAL", METAL4, MARGIN["PD"][0], 0.0, MARGIN["PD"][1], 1.0)

# D and Q cross the header strip on Metal2 to the lower edge
for index in range(COLUMNS):
    x = COLUMN_X + index * PITCH
    for track in (X_Q, X_D):
        pen.box(METAL2, x + track - 0.1, 0.0, x + track + 0.1, COLUMN_Y)
    pin(f"Q{index}", "OUTPUT", "SIGNAL", METAL2, x + X_Q - 0.1, 0.0, x + X_Q + 0.1, 0.5)
    pin(f"D{index}", "INPUT", "SIGNAL", METAL2, x + X_D - 0.1, 0.0, x + X_D + 0.1, 0.5)
for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
    for x1, y1, x2, y2 in straps[net]:
        pin(net, "INOUT", use, METAL4, x1, y1, x2, y2)

write(layout, top, sys.argv[1] if len(sys.argv) > 1 else "build/gds/horam.gds")
write_lef("build/lef/horam.lef", "horam", top, pins)
