# Horam LEF abstract
from pathlib import Path

import klayout.db as db

LEF_LAYERS = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4"}


def rectangles(region):
    """Rectangles that tile a Manhattan region, in um."""
    boxes = []
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = piece.bbox()
        boxes.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
    return boxes


def write_lef(path, name, cell, pins):
    """Writes a CLASS BLOCK abstract of the cell.

    pins: name -> (direction, use, [(layer, region in dbu)]). Every metal of
    LEF_LAYERS that the cell uses is obstructed over the whole cell except the
    pins' own shapes.
    """
    frame = cell.dbbox()
    layout = cell.layout()
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {frame.width():.3f} BY {frame.height():.3f} ;",
        "  SYMMETRY X Y ;",
    ]

    # pins
    keep = {layer: db.Region() for layer in LEF_LAYERS}
    for pin, (direction, use, shapes) in pins.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, region in shapes:
            lines.append(f"      LAYER {LEF_LAYERS[layer]} ;")
            for x1, y1, x2, y2 in rectangles(region.merged()):
                lines.append(f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;")
            keep[layer] += region
        lines += ["    END", f"  END {pin}"]

    # obstructions on every metal, the pins cut out
    lines.append("  OBS")
    whole = db.Region(cell.bbox())
    for layer, lef_name in LEF_LAYERS.items():
        if db.Region(cell.begin_shapes_rec(layout.layer(*layer))).is_empty():
            continue
        lines.append(f"    LAYER {lef_name} ;")
        for x1, y1, x2, y2 in rectangles(whole - keep[layer]):
            lines.append(f"      RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as out:
        out.write("\n".join(lines))
