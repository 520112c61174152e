# Horam macro plot
import sys

import klayout.db as db

from plot_style import colour_layers, open_view

HEIGHT = 700

source, target = sys.argv[1], sys.argv[2]
view, index = open_view(source, 1.2)
layout = view.cellview(index).layout()
top = layout.top_cell()
frame = top.dbbox()

# caption under the macro
caption = layout.layer(255, 0)
lines = (f"{top.name}, {frame.width():.2f} x {frame.height():.2f} um, {frame.width() * frame.height():.0f} um2",
         f"{source}, placed by layout/horam.py, working tree")
for line, offset in zip(lines, (2.0, 4.0)):
    top.shapes(caption).insert(db.DText(line, db.DTrans(db.DVector(frame.left, frame.bottom - offset))))

# layer colours
colour_layers(view)

# fit the macro and its caption, write the image
view.max_hier()
area = db.DBox(frame.left - 1.0, frame.bottom - 5.0, frame.right + 1.0, frame.top + 1.0)
view.zoom_box(area)
width = round(HEIGHT * area.width() / area.height())
print(f"plot_macro: {source} to {target}, {width} x {HEIGHT} px")
view.save_image(target, width, HEIGHT)
