"""Latch-up and wide-line spacing figures on small drawn layouts."""

import pathlib
import random
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
          "Metal3": (30, 0), "NWell": (31, 0), "TopMetal2": (134, 0)}


def tie(x, y):
    """Contacted 1 x 1 um substrate tie with its lower left corner at (x, y)."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y):
    """2 x 1 um N+ area with its lower left corner at (x, y)."""
    return [("Activ", x, y, x + 2, y + 1)]


# NWell and a narrow Metal1 scrap, out of the way of every check
SCRAPS = [("NWell", -60, -60, -55, -55), ("Metal1", -60, -50, -59.8, -49.8)]

# N+ 1 um from its tie, so every metal layout passes LU.b
SUBSTRATE = SCRAPS + nplus(-60, -40) + tie(-57, -40)


def draw(folder, shapes, name="drawn.gds"):
    """Write boxes (layer, x1, y1, x2, y2) in um into one top cell, in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, *corners in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    path = folder / name
    layout.write(str(path))
    print(f"drew {len(shapes)} boxes into {path.name}")
    return path


def run(path, *options):
    """Run the script, return (exit code, printed figures by name, stdout)."""
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            word = value.split()[0].rstrip(",")
            figures[name] = None if word == "none" else float(word)
    return result.returncode, figures, result.stdout


def wide_pair(layer, space, run_length=3.0, width=0.5, y=0.0):
    """Wide line and a 0.2 um neighbour above it over a common run."""
    return [(layer, 0, y, run_length, y + width),
            (layer, 0, y + width + space, run_length, y + width + space + 0.2)]


# N+ far edge 19 um and 21 um from its tie
@pytest.mark.parametrize("distance, code", [(19.0, 0), (21.0, 1)])
def test_tie_distance_around_limit(tmp_path, distance, code):
    print(f"N+ area with its far edge {distance} um from a tie")
    exit_code, figures, _ = run(draw(tmp_path, SCRAPS + nplus(0, 0) + tie(distance, 0)))
    assert exit_code == code
    assert figures["tie_distance_um"] == pytest.approx(distance, abs=0.05)


# 5 um and 15 um cases far apart, drawn in either order
@pytest.mark.parametrize("order", [1, -1])
def test_worst_tie_distance(tmp_path, order):
    near = nplus(0, 0) + tie(5, 0)
    far = nplus(0, 100) + tie(15, 100)
    print(f"N+ areas at 5 um and 15 um from their ties, {'near' if order > 0 else 'far'} first")
    exit_code, figures, _ = run(draw(tmp_path, SCRAPS + (near + far)[::order]))
    assert exit_code == 0
    assert figures["tie_distance_um"] == pytest.approx(15.0, abs=0.05)


def test_nplus_without_tie_fails(tmp_path):
    print("N+ area and an uncontacted P+ area only")
    uncontacted = [("Activ", 3, 0, 4, 1), ("pSD", 2.8, -0.2, 4.2, 1.2), ("Cont", 0.9, 0.4, 1.06, 0.56)]
    shapes = SCRAPS + nplus(0, 0) + uncontacted
    exit_code, figures, stdout = run(draw(tmp_path, shapes))
    assert exit_code == 1
    assert figures["tie_distance_um"] is None
    assert "no substrate tie" in stdout.splitlines()[-1]


# wide line 0.5 x 3 um with a neighbour on each side of the limit
@pytest.mark.parametrize("layer, figure, space, code", [
    ("Metal2", "metal2_wide_space_um", 0.23, 1),
    ("Metal2", "metal2_wide_space_um", 0.25, 0),
    ("Metal1", "metal1_wide_space_um", 0.21, 1),
    ("Metal1", "metal1_wide_space_um", 0.22, 0),
])
def test_wide_space_around_limit(tmp_path, layer, figure, space, code):
    print(f"{layer} 0.5 um line, 3 um run, neighbour at {space} um")
    exit_code, figures, _ = run(draw(tmp_path, SUBSTRATE + wide_pair(layer, space)))
    assert exit_code == code
    assert figures[figure] == pytest.approx(space, abs=0.005)


def test_short_run_is_not_wide_case(tmp_path):
    print("Metal2 0.5 um line with a neighbour at 0.23 um over a 0.8 um run")
    shapes = SUBSTRATE + [("Metal2", 0, 0, 3, 0.5), ("Metal2", 1, 0.73, 1.8, 0.93)]
    exit_code, figures, _ = run(draw(tmp_path, shapes))
    assert exit_code == 0
    assert figures["metal2_wide_space_um"] is None


# two neighbours at 0.3 um and 0.26 um, drawn in either order
@pytest.mark.parametrize("order", [1, -1])
def test_worst_wide_space(tmp_path, order):
    neighbours = [("Metal2", 0, 0.8, 3, 1.0), ("Metal2", 0, -0.46, 3, -0.26)][::order]
    print(f"Metal2 0.5 um line between neighbours at 0.3 and 0.26 um, order {order}")
    exit_code, figures, _ = run(draw(tmp_path, SUBSTRATE + [("Metal2", 0, 0, 3, 0.5)] + neighbours))
    assert exit_code == 0
    assert figures["metal2_wide_space_um"] == pytest.approx(0.26, abs=0.005)


# two wide lines, and a notch between a wide line and a narrow leg of the same polygon
@pytest.mark.parametrize("case, neighbour", [
    ("second wide line", [("Metal2", 0, 0.73, 3, 1.23)]),
    ("folded narrow leg", [("Metal2", 3, 0, 3.2, 0.93), ("Metal2", 0, 0.73, 3.2, 0.93)]),
])
def test_wide_space_to_same_layer(tmp_path, case, neighbour):
    print(f"Metal2 0.5 um line and a {case} at 0.23 um")
    exit_code, figures, _ = run(draw(tmp_path, SUBSTRATE + [("Metal2", 0, 0, 3, 0.5)] + neighbour))
    assert exit_code == 1
    assert figures["metal2_wide_space_um"] == pytest.approx(0.23, abs=0.005)


def test_ten_micron_class(tmp_path):
    print("Metal3 12 um line, 20 um run, neighbour at 0.5 um")
    exit_code, figures, stdout = run(draw(tmp_path, SUBSTRATE + wide_pair("Metal3", 0.5, 20.0, 12.0)))
    assert exit_code == 1
    assert figures["metal3_wide_space_um"] == pytest.approx(0.5, abs=0.005)
    assert figures["metal3_wide10_space_um"] == pytest.approx(0.5, abs=0.005)
    assert "M3.f" in stdout.splitlines()[-1] and "M3.e" not in stdout.splitlines()[-1]


def test_topmetal2(tmp_path):
    print("TopMetal2 6 um line, 60 um run, neighbour at 4.5 um")
    shapes = SUBSTRATE + [("TopMetal2", 0, 0, 60, 6), ("TopMetal2", 0, 10.5, 60, 12.5)]
    exit_code, figures, _ = run(draw(tmp_path, shapes))
    assert exit_code == 1
    assert figures["topmetal2_wide_space_um"] == pytest.approx(4.5, abs=0.005)


def test_missing_gds(tmp_path):
    exit_code, _, stdout = run(tmp_path / "absent.gds")
    assert exit_code == 2
    assert "cannot read" in stdout.splitlines()[-1]


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    print("4096 random bytes")
    exit_code, _, stdout = run(path)
    assert exit_code == 2
    assert "cannot read" in stdout.splitlines()[-1]


@pytest.mark.parametrize("layer", ["pSD", "Activ"])
def test_missing_layer(tmp_path, layer):
    print(f"substrate layout without {layer}")
    shapes = [shape for shape in SUBSTRATE if shape[0] != layer]
    exit_code, _, stdout = run(draw(tmp_path, shapes))
    assert exit_code == 2
    assert f"no {layer} ({LAYERS[layer][0]}/{LAYERS[layer][1]})" in stdout.splitlines()[-1]


def test_several_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("ONE", "TWO"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    print("two top cells")
    exit_code, _, stdout = run(path)
    assert exit_code == 2
    assert "needs --top" in stdout.splitlines()[-1]
    assert run(path, "--top", "NOPE")[0] == 2
