# Horam column layout
import sys

import klayout.db as db

from horam_layout import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TGO, VIA1, VIA2,
                          Pen, new_layout, rect, square, write)

# cell frame
HEIGHT = 1.75
CENTER = 3.125
WIDTH = 2 * CENTER
STRAP = 1.30
ROWS = 16

# bitcell columns, left half (x centres)
X_ACCESS = 0.565
X_WORD = 1.01
X_DOWN = 1.62
X_UP = 2.85
X_UP_RIGHT = 2 * CENTER - X_UP

# bitcell rows (y)
Y_STORE = 0.88
Y_CROSS = 0.46
Y_WORD = 0.41

layout = new_layout()


def cell_contact(cell, x, y, pad=(0.13, 0.13)):
    square(cell, CONT, x, y, 0.08)
    rect(cell, METAL1, x - pad[0], y - pad[1], x + pad[0], y + pad[1])


def cell_via1(cell, x, y):
    square(cell, VIA1, x, y, 0.095)
    rect(cell, METAL1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def half(cell):
    """One inverter and its access device; the right half is this turned by 180 degrees."""
    # access device, hv nMOS W 0.45 L 0.45
    rect(cell, ACTIV, 0.34, -0.15, 0.79, 1.03)
    rect(cell, GATPOLY, 0.16, 0.19, 1.16, 0.64)
    cell_contact(cell, X_ACCESS, 0.0, (0.13, 0.18))
    cell_contact(cell, X_ACCESS, Y_STORE)

    # word-line contact up to Metal3
    square(cell, CONT, X_WORD, Y_WORD, 0.08)
    rect(cell, METAL1, X_WORD - 0.15, Y_WORD - 0.155, X_WORD + 0.15, Y_WORD + 0.155)
    cell_via1(cell, X_WORD, Y_WORD)
    rect(cell, METAL2, X_WORD - 0.10, Y_WORD - 0.145, X_WORD + 0.10, HEIGHT / 2 + 0.145)
    square(cell, VIA2, X_WORD, HEIGHT / 2, 0.095)

    # pull-down stack, two lv nMOS W 0.2 L 0.13
    rect(cell, ACTIV, X_DOWN - 0.10, -0.15, X_DOWN + 0.10, 1.03)
    rect(cell, ACTIV, X_DOWN - 0.15, -0.15, X_DOWN + 0.15, 0.15)
    rect(cell, ACTIV, X_DOWN - 0.15, 0.73, X_DOWN + 0.15, 1.03)
    rect(cell, GATPOLY, X_DOWN - 0.28, 0.22, X_DOWN + 0.46, 0.35)
    rect(cell, GATPOLY, X_DOWN - 0.28, 0.53, X_DOWN + 0.46, 0.66)
    rect(cell, GATPOLY, X_DOWN + 0.28, 0.22, X_DOWN + 0.46, 0.66)
    cell_contact(cell, X_DOWN, 0.0)
    cell_contact(cell, X_DOWN, Y_STORE)

    # pull-up, hv pMOS W 0.15 L 0.40
    rect(cell, ACTIV, X_UP - 0.075, -0.15, X_UP + 0.075, 1.03)
    rect(cell, ACTIV, X_UP - 0.15, -0.15, X_UP + 0.15, 0.15)
    rect(cell, ACTIV, X_UP - 0.15, 0.73, X_UP + 0.15, 1.03)
    rect(cell, GATPOLY, X_DOWN + 0.28, 0.22, X_UP_RIGHT + 0.15, 0.62)
    cell_contact(cell, X_UP, 0.0)
    cell_contact(cell, X_UP, Y_STORE)

    # cross-coupling contact under the other pull-up
    square(cell, CONT, X_UP_RIGHT, Y_CROSS, 0.08)
    rect(cell, METAL1, X_UP_RIGHT - 0.13, Y_CROSS - 0.13, X_UP_RIGHT + 0.13, HEIGHT - Y_STORE + 0.13)

    # storage node strap
    rect(cell, METAL1, X_ACCESS - 0.13, Y_STORE - 0.13, X_UP + 0.13, Y_STORE + 0.13)

    # rail vias
    square(cell, VIA1, X_ACCESS, 0.0, 0.095)
    for x in (X_DOWN, X_UP):
        cell_via1(cell, x, 0.0)


def rails(cell, y1, y2):
    """Vertical Metal2 tracks, the pull-up well and the thick-oxide stripes."""
    tracks = [X_ACCESS, X_DOWN, X_UP]
    for x in tracks + [WIDTH - x for x in tracks]:
        rect(cell, METAL2, x - 0.12, y1, x + 0.12, y2)
    rect(cell, NWELL, 2.08, y1, WIDTH - 2.08, y2)
    rect(cell, TGO, 0.0, y1, 1.15, y2)
    rect(cell, TGO, 2.20, y1, WIDTH - 2.20, y2)
    rect(cell, TGO, WIDTH - 1.15, y1, WIDTH, y2)


def make_bitcell():
    cell = layout.create_cell("horam_column_bit")
    left = layout.create_cell("horam_column_half")
    half(left)
    cell.insert(db.DCellInstArray(left.cell_index(), db.DTrans(0, False, 0, 0)))
    cell.insert(db.DCellInstArray(left.cell_index(), db.DTrans(2, False, WIDTH, HEIGHT)))
    rails(cell, 0.0, HEIGHT)
    rect(cell, PSD, 2.37, 0.0, WIDTH - 2.37, HEIGHT)
    rect(cell, METAL3, 0.0, HEIGHT / 2 - 0.145, WIDTH, HEIGHT / 2 + 0.145)
    return cell


def make_strap():
    """Array end: substrate ties under the VSS tracks, an N-well tie between the VDD tracks."""
    cell = layout.create_cell("horam_column_strap")
    rails(cell, -STRAP, 0.0)
    rect(cell, PSD, 2.37, -0.33, WIDTH - 2.37, 0.0)
    for x in (X_DOWN, WIDTH - X_DOWN):
        rect(cell, ACTIV, x - 0.15, -0.81, x + 0.15, -0.36)
        rect(cell, PSD, x - 0.25, -0.84, x + 0.25, -0.33)
        cell_contact(cell, x, -0.585)
        rect(cell, METAL1, x - 0.145, -0.79, x + 0.145, 0.0)
    rect(cell, ACTIV, CENTER - 0.225, -0.66, CENTER + 0.225, -0.36)
    cell_contact(cell, CENTER, -0.51)
    rect(cell, METAL1, X_UP - 0.13, -0.64, X_UP_RIGHT + 0.13, -0.38)
    for x in (X_UP, X_UP_RIGHT):
        rect(cell, METAL1, x - 0.145, -0.64, x + 0.145, 0.0)

    # both halves' rails joined on Metal3
    for x in (X_DOWN, WIDTH - X_DOWN, X_UP, X_UP_RIGHT):
        cell_via1(cell, x, -0.42)
    for x in (X_DOWN, WIDTH - X_DOWN):
        square(cell, VIA2, x, -1.00, 0.095)
    for x in (X_UP, X_UP_RIGHT):
        square(cell, VIA2, x, -0.45, 0.095)
    rect(cell, METAL3, 0.0, -1.15, WIDTH, -0.85)
    rect(cell, METAL3, 0.0, -0.60, WIDTH, -0.30)
    return cell


# top cell and array, mirrored in pairs between two straps
top = layout.create_cell("horam_column")
bit = make_bitcell()
strap = make_strap()
for pair in range(ROWS // 2):
    top.insert(db.DCellInstArray(bit.cell_index(), db.DTrans(0, False, 0, STRAP + 2 * pair * HEIGHT)))
    top.insert(db.DCellInstArray(bit.cell_index(), db.DTrans(0, True, 0, STRAP + 2 * (pair + 1) * HEIGHT)))
top.insert(db.DCellInstArray(strap.cell_index(), db.DTrans(0, False, 0, STRAP)))
top.insert(db.DCellInstArray(strap.cell_index(), db.DTrans(0, True, 0, STRAP + ROWS * HEIGHT)))


# periphery shapes, placed by depth d below the array's lower strap
pen = Pen(top, sign=-1)
box, cut, via1, via2, stack = pen.box, pen.cut, pen.via1, pen.via2, pen.stack
poly_contact, strip, ties = pen.poly_contact, pen.strip, pen.ties


def mirror(x, side):
    return x if side == 0 else WIDTH - x


def sbox(side, layer, x1, d1, x2, d2):
    box(layer, mirror(x1, side), d1, mirror(x2, side), d2)


# vertical Metal2 tracks in the periphery (x centres, left half)
X_BL = X_ACCESS
X_DB = 1.07
X_SL = 1.555
X_VSS = 2.1


# write driver, one stack under each bit line: bit line, WPULSE, data, VSS
# The stacks start 0.35 um below the array so their active clears its thick oxide (TGO.b).
for side in (0, 1):
    left = mirror(0.27, side) - (1.5 if side else 0)
    strip(left, 0.35, 1.5, ["c", 0.13, ("u", 0.45), 0.13, "c"], along="d")
    sbox(side, GATPOLY, 1.77, 1.27, 2.14, 1.40)
    sbox(side, GATPOLY, 1.84, 1.00, 2.14, 1.40)
    cut(mirror(1.99, side), 1.15)
    sbox(side, METAL1, 0.925, 0.98, 2.12, 1.24)
    via1(mirror(X_DB, side), 1.11)
    sbox(side, METAL1, 0.38, 0.37, 1.66, 0.63)
    via1(mirror(X_BL, side), 0.50)
    sbox(side, METAL1, 0.38, 1.46, 1.77, 2.24)
    via1(mirror(X_DOWN, side), 1.59)
    sbox(side, METAL2, X_DOWN - 0.12, 0.0, X_DOWN + 0.12, 1.735)
    via1(mirror(X_VSS, side), 2.11)

# WPULSE gate line and its Metal3 port line
box(GATPOLY, 0.09, 0.69, WIDTH - 0.09, 0.82)
poly_contact(CENTER, 0.755)
stack(CENTER, 0.755)
box(METAL3, 0.0, 0.655, WIDTH, 0.855)

# substrate ties under the write driver
ties(0.40, WIDTH - 0.40, 1.96, 2.26)


# VDDP well: N-well ties and the VDDP line
# The well starts 0.24 um below the substrate ties (NW.f), which also keeps it more than
# 1.8 um from the array's VDD well (NW.b1).
NWELL_TOP = 2.55
ties(0.40, WIDTH - 0.40, 2.79, 3.09, p=False)
via1(CENTER, 2.94)
via2(CENTER, 2.94)
box(METAL3, 0.0, 2.80, WIDTH, 3.08)

# precharge and isolation, one strip under each bit line: VDDP, PRE_N, bit line, SAE, latch node
# The strip is 0.8 um wide for the precharge and widens to 1.0 um for the isolation device,
# 0.07 um below the PRE_N gate (Gat.d).
for side in (0, 1):
    sbox(side, ACTIV, 0.31, 3.35, 1.11, 3.89)
    sbox(side, ACTIV, 0.31, 3.89, 1.31, 4.67)
    sbox(side, PSD, 0.0, 3.15, 1.61, 4.87)
    for x in (0.54, 0.88):
        cut(mirror(x, side), 3.50)
        cut(mirror(x, side), 4.01)
    for x in (0.47, 0.81, 1.15):
        cut(mirror(x, side), 4.52)

    # SAE gate and its contact up to Metal3
    sbox(side, GATPOLY, 0.13, 4.20, 1.80, 4.33)
    sbox(side, GATPOLY, 1.50, 4.20, 1.80, 4.67)
    cut(mirror(1.65, side), 4.52)
    via1(mirror(1.65, side), 4.52)
    via2(mirror(1.65, side), 4.52)
    sbox(side, METAL1, 1.50, 4.36, 1.80, 4.68)
    sbox(side, METAL2, 1.55, 3.92, 1.75, 4.665)

    # VDDP up to the tie row, bit line across to the equaliser, latch node down to its track
    sbox(side, METAL1, 0.41, 2.81, 1.01, 3.58)
    sbox(side, METAL1, 0.41, 3.88, 2.95, 4.14)
    sbox(side, METAL1, 2.74, 3.88, 3.00, 4.22)
    via1(mirror(X_BL, side), 4.01)
    sbox(side, METAL2, X_BL - 0.12, 0.0, X_BL + 0.12, 4.155)
    sbox(side, METAL1, 0.34, 4.40, 1.28, 5.16)
    sbox(side, METAL1, 0.34, 4.90, 1.70, 5.16)
    via1(mirror(X_SL, side), 5.03)

# PRE_N gate line, equaliser and PRE_N port line
box(GATPOLY, 0.13, 3.69, WIDTH - 0.13, 3.82)
strip(2.72, 3.89, 0.4, ["c", 0.13, "c"], p=True)
for side in (0, 1):
    sbox(side, GATPOLY, 2.41, 3.39, 2.71, 3.69)
    cut(mirror(2.56, side), 3.54)
    stack(mirror(2.56, side), 3.54)
box(METAL3, 0.0, 3.44, WIDTH, 3.64)

# SAE port line
box(METAL3, 0.0, 4.42, WIDTH, 4.62)


# cross-coupled pair: two strips, A B over B A, the common node in the middle of each
# Each strip ends in one drain of each side, so sl and slb carry equal diffusion. The end
# dummies are poly on field oxide beside the strips; a dummy transistor would either stay in
# the LVS comparison or, with all its terminals on one latch node, take that node's whole
# metal area as its source junction in Magic's netlist.
DRAINS = (2.545, 3.705)
GAP = 0.60


def latch(top_edge, width, p):
    """Latch pair; strip 1 holds A (drain sl, gate slb) left of B, strip 2 the reverse."""
    fingers = ["c", 0.2, "c", 0.2, "c"]
    strip(2.395, top_edge, width, fingers, p=p)
    second = top_edge + width + GAP
    _, gates = strip(2.395, second, width, fingers, p=p)
    bottom = second + width
    middle = top_edge + width + GAP / 2
    (g2, _), (g3, _) = gates

    # dummy poly 0.07 um outside each end (Gat.d), tied to the well's supply in the gap
    for x in (2.125, 3.925):
        box(GATPOLY, x, top_edge - 0.18, x + 0.2, bottom + 0.18)
        poly_contact(x + 0.1, middle)
    box(METAL1, X_VSS - 0.145, middle - 0.13, mirror(X_VSS, 1) + 0.145, middle + 0.13)
    for x in ((CENTER,) if p else (X_VSS, mirror(X_VSS, 1))):
        via1(x, middle)

    # strip 1 gates: slb on the near level, sl on the far level
    box(GATPOLY, g2, top_edge - 0.46, g2 + 0.2, top_edge)
    poly_contact(g2 + 0.2, top_edge - 0.31)
    box(GATPOLY, g3, top_edge - 0.96, g3 + 0.2, top_edge)
    poly_contact(g3 + 0.1, top_edge - 0.81)
    box(METAL1, DRAINS[0] - 0.08, top_edge - 0.94, DRAINS[0] + 0.08, top_edge + width / 2)
    box(METAL1, DRAINS[1] - 0.08, top_edge - 0.44, DRAINS[1] + 0.08, top_edge + width / 2)
    box(METAL1, 2.805, top_edge - 0.44, mirror(X_SL, 1) + 0.145, top_edge - 0.18)
    via1(mirror(X_SL, 1), top_edge - 0.31)
    box(METAL1, X_SL - 0.145, top_edge - 0.94, 3.545, top_edge - 0.68)
    via1(X_SL, top_edge - 0.81)

    # strip 2 routed as the mirror image of strip 1, so sl and slb each take one near and
    # one far level; both cross to their tracks on Metal3
    box(GATPOLY, g2, bottom, g2 + 0.2, bottom + 0.46)
    poly_contact(g2 + 0.2, bottom + 0.31)
    box(GATPOLY, g3, bottom, g3 + 0.2, bottom + 0.96)
    poly_contact(g3 + 0.1, bottom + 0.81)
    box(METAL1, DRAINS[1] - 0.08, bottom - width / 2, DRAINS[1] + 0.08, bottom + 0.44)
    box(METAL1, DRAINS[0] - 0.08, bottom - width / 2, DRAINS[0] + 0.08, bottom + 0.94)
    box(METAL1, 2.805, bottom + 0.18, DRAINS[1] + 0.08, bottom + 0.44)
    box(METAL1, DRAINS[0] - 0.08, bottom + 0.68, 3.545, bottom + 0.94)
    for x, d, track in ((DRAINS[1], bottom + 0.31, X_SL), (DRAINS[0], bottom + 0.81, mirror(X_SL, 1))):
        via1(x, d)
        via2(x, d)
        box(METAL2, x - 0.1, d - 0.36, x + 0.1, d + 0.36)
        box(METAL3, min(x, track) - 0.145, d - 0.1, max(x, track) + 0.145, d + 0.1)
        via2(track, d)

    # common node on Metal2 through both strips
    for d in (top_edge + width / 2, bottom - width / 2):
        via1(CENTER, d)
        box(METAL1, CENTER - 0.18, d - 0.13, CENTER + 0.18, d + 0.13)
    if p:
        box(PSD, 1.615, top_edge - 0.3, 4.635, bottom + 0.3)
    box(METAL2, CENTER - 0.1, top_edge + width / 2, CENTER + 0.1, bottom - width / 2)
    return middle, bottom


# pMOS pair in the VDDP well; its common node is VDDP
P_TOP = 5.84
p_middle, p_bottom = latch(P_TOP, 0.3, True)
via2(CENTER, p_middle)
box(METAL2, CENTER - 0.1, 2.94, CENTER + 0.1, P_TOP + 0.15)
box(METAL3, 0.0, p_middle - 0.1, WIDTH, p_middle + 0.1)
box(NWELL, 0.0, NWELL_TOP, WIDTH, p_bottom + 0.31)

# nMOS pair; its common node is the tail
N_TOP = p_bottom + 2.10
n_middle, n_bottom = latch(N_TOP, 1.0, False)

# tail, two 1 um fingers under the pair, SAE joined below them
TAIL = n_bottom + 1.72
strip(2.465, TAIL, 1.0, ["c", 0.13, "c", 0.13, "c"])
box(GATPOLY, 2.805, TAIL + 1.07, 3.445, TAIL + 1.50)
box(GATPOLY, 2.805, TAIL + 1.0, 2.935, TAIL + 1.50)
box(GATPOLY, 3.315, TAIL + 1.0, 3.445, TAIL + 1.50)
poly_contact(CENTER, TAIL + 1.35)
stack(CENTER, TAIL + 1.35)
box(METAL3, 0.0, TAIL + 1.25, WIDTH, TAIL + 1.45)
via1(CENTER, TAIL + 0.5)
box(METAL2, CENTER - 0.1, n_bottom - 0.5, CENTER + 0.1, TAIL + 0.5)
for x in (2.615, 3.635):
    box(METAL1, x - 0.08, TAIL + 0.1, x + 0.08, TAIL + 1.97)

# substrate ties and VSS line under the tail
VSS_N = TAIL + 1.84
ties(0.40, WIDTH - 0.40, VSS_N - 0.15, VSS_N + 0.15)
for side in (0, 1):
    via1(mirror(X_VSS, side), VSS_N)
    via2(mirror(X_VSS, side), VSS_N)
    sbox(side, METAL2, X_VSS - 0.1, 2.11, X_VSS + 0.1, VSS_N)
box(METAL3, 0.0, VSS_N - 0.1, WIDTH, VSS_N + 0.1)

# SAE down the left edge to the tail's line, VDDP down the right edge
via2(X_BL, 4.52)
via2(X_BL, TAIL + 1.35)
box(METAL2, X_BL - 0.1, 4.52, X_BL + 0.1, TAIL + 1.35)
via2(mirror(X_BL, 1), p_middle)


# row A: keeper, latch-node inverters and data inverter, nMOS above, pMOS below
A_N = TAIL + 2.52
A_P = A_N + 1.70
B_P = A_P + 1.56
B_N = B_P + 2.30
VSS_B = B_N + 1.83
DEPTH = VSS_B + 0.24
UPPER, LOWER = A_N + 0.89, A_P - 0.29
X_Q = 1.90
box(NWELL, 0.0, A_N + 1.15, WIDTH, B_N - 0.63)

# keeper: Q to qk at 0.3 um, qk back to Q at 0.15 um and L 0.4 um
# Its narrow part starts 0.07 um from the long gate (Gat.d), and its pMOS sits 0.31 um inside
# the column edge, where the well ends (NW.c).
for d, p in ((A_N, False), (A_P, True)):
    box(ACTIV, 0.31, d, 1.12, d + 0.3)
    box(ACTIV, 1.12, d + 0.075, 1.66, d + 0.225)
    box(ACTIV, 1.66, d, 1.96, d + 0.3)
    for x in (0.46, 0.97, 1.81):
        cut(x, d + 0.15)
        box(METAL1, x - 0.08, d + 0.02, x + 0.08, d + 0.28)
    if p:
        box(PSD, 0.11, d - 0.3, 2.27, d + 0.6)
box(GATPOLY, 0.65, A_N - 0.18, 0.78, A_P + 0.48)
box(GATPOLY, 1.19, A_N - 0.18, 1.59, A_P + 0.48)
poly_contact(0.85, UPPER)
poly_contact(1.39, LOWER)
box(METAL1, 0.72, UPPER - 0.13, X_Q + 0.145, UPPER + 0.13)
box(METAL1, 1.73, A_N + 0.15, 1.89, A_P + 0.15)
via1(X_Q, UPPER)
box(METAL1, 0.38, LOWER - 0.13, 1.52, LOWER + 0.13)
box(METAL1, 0.38, A_N + 0.15, 0.54, A_P + 0.15)
box(METAL1, 0.89, VSS_N + 0.13, 1.05, A_N + 0.15)
box(METAL1, 0.89, A_P + 0.15, 1.05, A_P + 0.95)

# latch-node inverters: sl to reset, slb to set
# The 0.3 um nMOS strip sits 0.15 um below A_N, so its contacts lie at A_N + 0.3, where the straps end.
strip(2.465, A_N + 0.15, 0.3, ["c", 0.13, "c", 0.13, "c"])
strip(2.465, A_P, 0.3, ["c", 0.13, "c", 0.13, "c"], p=True)
for side in (0, 1):
    sbox(side, GATPOLY, 2.805, A_N - 0.37, 2.935, A_P)
    poly_contact(mirror(2.70, side), A_N - 0.22)
    via1(mirror(2.70, side), A_N - 0.22)
    sbox(side, METAL1, 2.54, A_N - 0.365, 2.86, A_N - 0.075)
    sbox(side, METAL2, X_SL - 0.1, 5.03, X_SL + 0.1, A_N - 0.12)
    sbox(side, METAL2, X_SL - 0.1, A_N - 0.32, 2.80, A_N - 0.12)
    sbox(side, METAL1, 2.535, A_N + 0.3, 2.695, A_P + 0.15)
    via1(mirror(2.615, side), LOWER)
box(METAL1, 3.045, VSS_N + 0.13, 3.205, A_N + 0.3)
box(METAL1, 3.045, A_P + 0.15, 3.205, A_P + 0.95)

# data inverter: D to db, db across to its track on Metal3
strip(4.0, A_N, 0.3, ["c", 0.13, "c"])
strip(4.0, A_P, 0.6, ["c", 0.13, "c"], p=True)
box(GATPOLY, 4.34, A_N, 4.47, A_P)
box(GATPOLY, 4.34, UPPER - 0.15, 4.85, UPPER + 0.15)
poly_contact(4.70, UPPER)
box(METAL1, 4.57, UPPER - 0.13, mirror(X_DB, 1) + 0.145, UPPER + 0.13)
via1(mirror(X_DB, 1), UPPER)
box(METAL1, 4.07, A_N + 0.15, 4.23, A_P + 0.3)
stack(4.15, LOWER)
box(METAL3, X_DB - 0.145, LOWER - 0.1, 4.295, LOWER + 0.1)
via2(X_DB, LOWER)
box(METAL1, 4.58, VSS_N + 0.13, 4.74, A_N + 0.15)
box(METAL1, 4.58, A_P + 0.3, 4.74, A_P + 0.95)

# data tracks from the write driver
box(METAL2, X_DB - 0.1, 1.11, X_DB + 0.1, LOWER)
box(METAL2, mirror(X_DB, 1) - 0.1, 1.11, mirror(X_DB, 1) + 0.1, DEPTH)

# N-well ties shared by rows A and B, VDDP line
VDDP_B = A_P + 1.08
ties(0.40, WIDTH - 0.40, VDDP_B - 0.15, VDDP_B + 0.15, p=False)
via1(mirror(X_BL, 1), VDDP_B)
via2(mirror(X_BL, 1), VDDP_B)
box(METAL2, mirror(X_BL, 1) - 0.1, p_middle, mirror(X_BL, 1) + 0.1, VDDP_B)
box(METAL3, 0.0, VDDP_B - 0.1, WIDTH, VDDP_B + 0.1)


# row B: output drivers and gated set, pMOS above, nMOS below
B_UPPER, B_LOWER = B_N - 0.81, B_N - 0.29
strip(2.15, B_P, 1.2, ["c", 0.13, "c"], p=True)
strip(3.70, B_P, 0.4, ["c", 0.13, ("c", 0.43), 0.13, "c"], p=True)
strip(2.15, B_N, 1.2, ["c", 0.13, ("u", 0.40), 0.13, "c"])
strip(3.70, B_N, 0.6, ["c", 0.13, ("u", 0.43), 0.13, "c"])

# gates: set_n on the upper level, reset, SAE and set on the lower level
box(GATPOLY, 2.49, B_P + 1.2, 2.62, B_UPPER + 0.15)
poly_contact(2.69, B_UPPER)
box(GATPOLY, 2.49, B_LOWER - 0.15, 2.62, B_N)
box(GATPOLY, 2.54, B_LOWER - 0.15, 2.84, B_LOWER + 0.15)
cut(2.69, B_LOWER)
box(METAL1, 2.58, B_LOWER - 0.19, 2.82, B_LOWER + 0.19)
via1(2.69, B_LOWER, tall=True)
box(GATPOLY, 3.02, B_LOWER - 0.15, 3.15, B_N)
poly_contact(3.17, B_LOWER)
stack(3.17, B_LOWER)
for x in (4.04, 4.60):
    box(GATPOLY, x, B_P + 0.4, x + 0.13, B_N)
box(GATPOLY, 4.09, B_LOWER - 0.15, 4.39, B_LOWER + 0.15)
cut(4.24, B_LOWER)
box(METAL1, 4.12, B_LOWER - 0.19, 4.36, B_LOWER + 0.19)
via1(4.24, B_LOWER, tall=True)
poly_contact(4.77, B_LOWER)
via1(4.77, B_LOWER)
via2(4.77, B_LOWER)
box(METAL1, 4.62, B_LOWER - 0.16, 4.92, B_LOWER + 0.16)
box(METAL2, 4.67, B_LOWER - 0.36, 4.87, B_LOWER + 0.36)
box(METAL3, 0.0, B_LOWER - 0.1, WIDTH, B_LOWER + 0.1)

# set_n on the upper level, Q, supplies
box(METAL1, 2.56, B_UPPER - 0.13, 5.00, B_UPPER + 0.13)
box(METAL1, 3.77, B_P + 0.2, 3.93, B_N + 0.3)
box(METAL1, 4.84, B_P + 0.2, 5.00, B_UPPER)
box(METAL1, 2.22, B_P + 0.6, 2.38, B_N + 0.6)
box(METAL1, 2.73, VDDP_B + 0.13, 2.89, B_P + 0.6)
box(METAL1, 4.28, VDDP_B + 0.13, 4.44, B_P + 0.2)
box(METAL1, 3.26, B_N + 0.6, 3.42, VSS_B - 0.03)
box(METAL1, 4.84, B_N + 0.3, 5.00, VSS_B - 0.03)

# reset, set and SAE down from row A
box(METAL2, 2.515, LOWER - 0.145, 2.79, B_LOWER + 0.145)
box(METAL2, 3.535, LOWER - 0.145, 3.735, LOWER + 0.77)
box(METAL2, 3.535, LOWER + 0.57, 4.34, LOWER + 0.77)
box(METAL2, 4.14, LOWER + 0.57, 4.34, B_LOWER + 0.145)
box(METAL2, CENTER - 0.1, TAIL + 1.35, CENTER + 0.1, B_LOWER)


# power-down clamp, thick oxide in its own island
# The island covers the active by 0.27 um and the gate by 0.34 um (TGO.a, TGO.c); the clamp
# starts 0.63 um below the VDDP well (NW.d1).
strip(0.60, B_N, 0.5, ["c", 0.45, "c"], along="d")
box(TGO, 0.15, B_N - 0.27, 1.50, B_N + 1.40)
box(GATPOLY, 1.17, B_N + 0.47, 1.47, B_N + 0.77)
cut(1.32, B_N + 0.62)
box(METAL1, 1.19, B_N + 0.49, 1.45, B_N + 0.75)
stack(1.32, B_N + 0.62)
box(METAL3, 0.0, B_N + 0.52, WIDTH, B_N + 0.72)
box(METAL1, 0.72, B_N + 0.045, 2.38, B_N + 0.255)
via1(X_Q, B_N + 0.15)
box(METAL1, 0.72, B_N + 0.9, 0.98, VSS_B - 0.03)

# substrate ties, VSS line and ports at the lower edge
ties(0.40, WIDTH - 0.40, VSS_B - 0.15, VSS_B + 0.15)
via1(X_BL, VSS_N + 0.02)
via1(X_BL, VSS_B)
via2(X_BL, VSS_B)
box(METAL2, X_BL - 0.1, VSS_N + 0.02, X_BL + 0.1, VSS_B)
box(METAL3, 0.0, VSS_B - 0.1, WIDTH, VSS_B + 0.1)
box(METAL2, X_Q - 0.1, UPPER, X_Q + 0.1, DEPTH)


# port labels on metal
def label(layer, text, x, d):
    pen.label(layer, text, x, d)


for name, d in (("WPULSE", 0.755), ("VDDP", 2.94), ("PRE_N", 3.54), ("SAE", 4.52), ("VSS", VSS_N), ("PD", B_N + 0.62)):
    label(METAL3, name, 0.3, d)
label(METAL3, "VDD", 0.3, -0.85)
for row in range(ROWS):
    label(METAL3, f"WL{row}", 0.4, -(STRAP + (row + 0.5) * HEIGHT))
label(METAL2, "BL", X_BL, 2.0)
label(METAL2, "BLB", mirror(X_BL, 1), 2.0)
label(METAL2, "D", mirror(X_DB, 1), DEPTH - 0.1)
label(METAL2, "Q", X_Q, DEPTH - 0.1)

# move the periphery's lower edge to y = 0
top.transform(db.DTrans(db.DVector(0, DEPTH)))
write(layout, top, sys.argv[1] if len(sys.argv) > 1 else "build/gds/horam_column.gds")
