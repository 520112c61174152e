"""Latch-up and wide-line spacing figures."""

import argparse
import math
import sys

import klayout.db as db

# IHP SG13G2 layers (GDS layer, datatype) from the kit's sg13g2.lyp, each one present is reported
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ["Activ", "pSD", "NWell", "Cont", "Metal1"]

TIE_RULE = "LU.b"
TIE_LIMIT = 20.0

# (layer, figure, rule, space, wider than, run above), all in um, from sg13g2_tech_default.json
SPACE_RULES = [
    ("Metal1", "metal1_wide_space_um", "M1.e", 0.22, 0.3, 1.0),
    ("Metal1", "metal1_wide10_space_um", "M1.f", 0.6, 10.0, 10.0),
] + [
    (f"Metal{number}", f"metal{number}_{name}_space_um", f"M{number}.{rule}", space, width, run)
    for number in range(2, 6)
    for name, rule, space, width, run in [("wide", "e", 0.24, 0.39, 1.0), ("wide10", "f", 0.6, 10.0, 10.0)]
] + [
    ("TopMetal2", "topmetal2_wide_space_um", "TM2.bR", 5.0, 5.0, 50.0),
]

# Spaces are searched out to this many times the limit, so the figure is the real smallest space.
REACH = 4

# Sides of the polygon that stands in for a circle when the ties are grown
DISK_SIDES = 512


class CannotRun(Exception):
    pass


def load(path, top_name):
    # Read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {str(error).splitlines()[0]}")

    # Pick the top cell
    if top_name:
        if not layout.has_cell(top_name):
            raise CannotRun(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CannotRun(f"{path} needs --top, its top cells are: {names}")
    return layout, tops[0]


def regions(layout, top):
    # Flatten each kit layer
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if not region.is_empty():
            found[name] = region
            count = region.count()
            print(f"rules: {name} ({layer}/{datatype}), {count} shape{'s' if count > 1 else ''}")

    # Check required layers
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        labels = ", ".join(f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in missing)
        raise CannotRun(f"cannot measure, no {labels} under top cell {top.name}")
    return found


def disk(radius):
    # Ties grown by this inscribed polygon cover the points within the radius of a tie, less
    # slivers at most radius * (1 - cos(pi / DISK_SIDES)) deep (0.4 nm at 20 um). The bisected
    # growth is therefore the true Euclidean distance, high by no more than that and one dbu.
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
        for k in range(DISK_SIDES)
    ]
    return db.Polygon(points)


def tie_distance(found, dbu):
    """Largest distance from N+ outside NWell to the nearest tie in um, inf without ties."""
    # Derive N+ and ties as the kit's deck does
    outside_substrate = found.get("PWell.block", db.Region()) + found["NWell"]
    nplus = found["Activ"] - found["pSD"] - found.get("nSD.block", db.Region()) - outside_substrate
    # A tie counts only where a contact lands on it, although the kit's ptap takes P+ without one.
    ties = ((found["Activ"] & found["pSD"]) - outside_substrate).overlapping(found["Cont"])
    if nplus.is_empty():
        return "none, no N+ area outside NWell"
    if ties.is_empty():
        return math.inf

    # Bisect in dbu on the growth that lets the ties cover every N+ area
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return round(high * dbu, 2)


def smallest_space(metal, space, width, run, dbu):
    """Smallest space beside a part wider than width over a run above run, in um."""
    # Open the layer to its wide parts
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return f"none, no line wider than {width:g} um"

    # Check wide to wide (spaces and notches) and wide to every narrower shape or part
    reach = round(REACH * space / dbu)
    options = dict(metrics=db.Metrics.Projection, min_projection=round(run / dbu) + 1)
    pairs = wide.space_check(reach, **options)
    pairs += wide.separation_check(metal - wide, reach, **options)
    if pairs.is_empty():
        return f"none, no neighbour within {REACH * space:g} um of a line wider than {width:g} um"
    return round(min(pair.distance() for pair in pairs.each()) * dbu, 3)


def measure(found, dbu):
    """Print every figure, return the count of figures and the failures."""
    count, failures = 0, []

    # Substrate ties
    figure = tie_distance(found, dbu)
    rule = f"{TIE_RULE}, at most {TIE_LIMIT:g} um"
    if figure == math.inf:
        print(f"tie_distance_um = none, N+ area with no substrate tie  {rule}")
        failures.append(f"N+ area with no substrate tie ({TIE_RULE})")
    elif isinstance(figure, str):
        print(f"tie_distance_um = {figure}")
    else:
        count += 1
        print(f"tie_distance_um = {figure:.2f}  {rule}")
        if figure > TIE_LIMIT:
            failures.append(f"tie_distance_um {figure:.2f} above {TIE_LIMIT:g} um ({TIE_RULE})")

    # Wide-line spaces
    for layer, name, rule, space, width, run in SPACE_RULES:
        if layer not in found:
            print(f"{name} = none, no {layer} in the layout")
            continue
        figure = smallest_space(found[layer], space, width, run, dbu)
        if isinstance(figure, str):
            print(f"{name} = {figure}")
            continue
        count += 1
        print(f"{name} = {figure:.3f}  {rule}, at least {space:g} um (wider than {width:g} um, run above {run:g} um)")
        if figure < space:
            failures.append(f"{name} {figure:.3f} below {space:g} um ({rule})")
    return count, failures


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spaces of a GDS.")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("--top", metavar="CELL", help="top cell, needed when the layout has several")
    arguments = parser.parse_args()

    # Read and flatten
    print(f"rules: reading {arguments.gds}")
    try:
        layout, top = load(arguments.gds, arguments.top)
        print(f"rules: top cell {top.name}, dbu {layout.dbu:g} um")
        found = regions(layout, top)
    except CannotRun as error:
        print(f"rules: FAIL {error}")
        return 2

    # Measure and judge
    count, failures = measure(found, layout.dbu)
    if failures:
        print(f"rules: FAIL {'; '.join(failures)}")
        return 1
    print(f"rules: {count} figures, all met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
