# Horam column plot
import sys

import klayout.db as db

from plot_style import colour_layers, open_view

HEIGHT = 800

source, target = sys.argv[1], sys.argv[2]
view, index = open_view(source, 0.3)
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
colour_layers(view)

# fit both halves and the caption, write the image
view.max_hier()
area = db.DBox(panel.left - 0.3, panel.bottom - 0.3, panel.right + 1.4, panel.top + 0.3)
view.zoom_box(area)
width = round(HEIGHT * area.width() / area.height())
print(f"plot_column: {source} to {target}, {width} x {HEIGHT} px")
view.save_image(target, width, HEIGHT)
