# Horam column plot
import sys

import klayout.db as db
import klayout.lay as lay

# layers drawn, bottom first: name, GDS layer, fill colour, stipple
LAYERS = [
    ("NWell", "31/0", 0xDCEFDC, 0),
    ("ThickGateOx", "44/0", 0xF5E6C4, 0),
    ("pSD", "14/0", 0xD070D0, 1),
    ("Activ", "1/0", 0x2E9E3E, 0),
    ("GatPoly", "5/0", 0xD02020, 0),
    ("Cont", "6/0", 0x000000, 0),
    ("Metal1", "8/0", 0x3050E0, 5),
    ("Metal2", "10/0", 0xC0A000, 9),
    ("Metal3", "30/0", 0x8040C0, 13),
    ("caption", "255/0", 0x000000, 1),
]
HEIGHT = 800

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.3")
view.set_config("text-font", "1")
index = view.load_layout(source, False)
layout = view.cellview(index).layout()
top = layout.top_cell()
frame = top.dbbox()

# lower and upper halves side by side, caption to the right
middle = (frame.bottom + frame.top) / 2
sheet = layout.create_cell("sheet")
gap = 1.0
for half, (y1, y2) in enumerate(((frame.bottom, middle), (middle, frame.top))):
    part = layout.clip(top.cell_index(), db.DBox(frame.left, y1, frame.right, y2))
    shift = db.DVector(half * (frame.width() + gap) - frame.left, frame.bottom - y1)
    sheet.insert(db.DCellInstArray(part, db.DTrans(shift)))
panel = db.DBox(0, frame.bottom, 2 * frame.width() + gap, middle)
caption = layout.layer(255, 0)
lines = (f"{top.name}, {frame.width():.2f} x {frame.height():.2f} um; left lower half, right upper half",
         f"{source}, drawn by layout/horam_column.py, working tree")
for line, offset in zip(lines, (1.1, 0.6)):
    sheet.shapes(caption).insert(db.DText(line, db.DTrans(db.DTrans.R90, db.DVector(panel.right + offset, panel.bottom + 0.3))))
view.cellview(index).cell = sheet

# layer colours
view.clear_layers()
for name, spec, colour, stipple in LAYERS:
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = spec
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.transparent = stipple != 0
    node.width = 1
    view.insert_layer(view.end_layers(), node)

# fit both halves and the caption, write the image
view.max_hier()
area = db.DBox(panel.left - 0.3, panel.bottom - 0.3, panel.right + 1.4, panel.top + 0.3)
view.zoom_box(area)
width = round(HEIGHT * area.width() / area.height())
print(f"plot_column: {source} to {target}, {width} x {HEIGHT} px")
view.save_image(target, width, HEIGHT)
