# Horam header and VDDP decap layout
import sys

from horam_layout import ACTIV, GATPOLY, METAL1, METAL3, NWELL, PSD, TGO, Pen, new_layout, write

# strip under the columns; column i starts at x = 17 + 6.25 i
LENGTH = 117.0
COLUMN_X = 17.0
PITCH = 6.25
Q_TRACK, D_TRACK = 1.90, 5.18
GAP = (Q_TRACK + D_TRACK) / 2

# Each switch segment is four hv pMOS fingers of 5 um, ten segments for the 200 um, and
# each decap is one lv nMOS of 4 x 5 um, five for the 20 um. Switches and decaps sit under
# their own columns, so that every Metal2 via lands between a column's Q and D tracks.
SWITCH_COLUMNS = (0, 1, 3, 4, 6, 7, 9, 10, 12, 13)
DECAP_COLUMNS = (2, 5, 8, 11, 14)
FINGERS = 4
FINGER_W, FINGER_L = 5.0, 0.45
DECAP_W, DECAP_L = 4.0, 5.0

# heights
ACTIVE_BOTTOM = 1.7
TIE_BOTTOM = 7.31
DECAP_BOTTOM = 1.0

layout = new_layout()
top = layout.create_cell("horam_header")
pen = Pen(top)
box, cut, stack, poly_contact = pen.box, pen.cut, pen.stack, pen.poly_contact


def contact_column(x, y1, y2, half=0.14):
    """Contacts every 0.34 um between y1 and y2 under a Metal1 strap."""
    count = int((y2 - y1 - 0.30) / 0.34 + 1e-6) + 1
    first = (y1 + y2) / 2 - (count - 1) * 0.17
    for k in range(count):
        cut(x, round((first + k * 0.34) / 0.005) * 0.005)
    box(METAL1, x - half, y1 + 0.02, x + half, y2 - 0.02)


def switch(column):
    """Four hv pMOS fingers with the middle source at the centre of the column's track gap."""
    left = COLUMN_X + PITCH * column + GAP - 2.06
    top_edge = ACTIVE_BOTTOM + FINGER_W
    slots, gates, x = [], [], left
    for index in range(FINGERS + 1):
        length = 0.5 if index in (0, FINGERS) else 0.44
        slots.append(x + 0.15 if index == 0 else x + length - 0.15 if index == FINGERS else x + length / 2)
        x += length
        if index < FINGERS:
            gates.append(x)
            x += FINGER_L
    right = x

    # active, implant, thick oxide, well
    box(ACTIV, left, ACTIVE_BOTTOM, right, top_edge)
    box(PSD, left - 0.4, ACTIVE_BOTTOM - 0.4, right + 0.4, top_edge + 0.4)
    box(TGO, left - 0.35, 0.85, right + 0.35, top_edge + 0.34)
    box(NWELL, left - 0.62, ACTIVE_BOTTOM - 0.62, right + 0.62, TIE_BOTTOM + 0.54)

    # gates joined by a poly bar under the strip, PD on Metal1 and up to its line
    for gate in gates:
        box(GATPOLY, gate, 0.9, gate + FINGER_L, top_edge + 0.18)
    box(GATPOLY, gates[0] - 0.1, 0.9, gates[-1] + FINGER_L + 0.1, 1.3)
    for gate in gates:
        cut(gate + FINGER_L / 2, 1.1)
    box(METAL1, gates[0] - 0.1, 0.95, gates[-1] + FINGER_L + 0.1, 1.25)
    stack(COLUMN_X + PITCH * column + GAP, 1.1)

    # sources up to the N-well tie row, drains to the VDDP line
    for index, x in enumerate(slots):
        if index % 2:
            contact_column(x, ACTIVE_BOTTOM, top_edge)
            for y in (2.6, 3.5, 4.4):
                stack(x, y)
        else:
            contact_column(x, ACTIVE_BOTTOM, top_edge)
            box(METAL1, x - 0.14, top_edge - 0.1, x + 0.14, TIE_BOTTOM + 0.1)

    # N-well ties on the source bar
    box(ACTIV, left, TIE_BOTTOM, right, TIE_BOTTOM + 0.3)
    for k in range(int((right - left - 0.3) / 0.5) + 1):
        cut(round((left + 0.15 + k * 0.5) / 0.005) * 0.005, TIE_BOTTOM + 0.15)
    box(METAL1, left - 0.02, TIE_BOTTOM - 0.1, right + 0.02, TIE_BOTTOM + 0.4)
    for x in (-0.84, 0.0, 0.84):
        stack(COLUMN_X + PITCH * column + GAP + x, TIE_BOTTOM + 0.15)


def decap(column):
    """One lv nMOS with its gate on VDDP and its drain, source and body on VSS."""
    left = COLUMN_X + PITCH * column + 0.5
    right = left + 0.45 + DECAP_L + 0.45
    top_edge = DECAP_BOTTOM + DECAP_W
    box(ACTIV, left, DECAP_BOTTOM, right, top_edge)
    box(GATPOLY, left + 0.45, DECAP_BOTTOM - 0.18, right - 0.45, top_edge + 0.9)
    for x in (left + 0.15, right - 0.15):
        contact_column(x, DECAP_BOTTOM, top_edge, 0.08)
        box(METAL1, x - 0.14, 0.3, x + 0.14, DECAP_BOTTOM + 0.3)
    middle = COLUMN_X + PITCH * column + GAP
    for x in (middle - 0.6, middle, middle + 0.6):
        poly_contact(x, top_edge + 0.55)
    box(METAL1, middle - 0.75, top_edge + 0.4, middle + 0.75, top_edge + 0.7)
    stack(middle, top_edge + 0.55)


for column in SWITCH_COLUMNS:
    switch(column)
for column in DECAP_COLUMNS:
    decap(column)

# substrate ties and the VSS rail along the strip, lifted to its line in every column
box(ACTIV, 0.4, 0.15, LENGTH - 0.4, 0.45)
box(PSD, 0.37, 0.12, LENGTH - 0.37, 0.48)
for k in range(int((LENGTH - 1.1) / 0.5) + 1):
    cut(0.55 + 0.5 * k, 0.3)
box(METAL1, 0.0, 0.1, LENGTH, 0.5)
for column in range(16):
    stack(COLUMN_X + PITCH * column + GAP, 0.3)

# lines on Metal3 along the strip
LINES = {"VSS": (0.1, 0.5), "PD": (0.85, 1.35), "VDDP": (1.65, 5.6), "VDD": (6.0, 7.85)}
for name, (y1, y2) in LINES.items():
    box(METAL3, 0.0, y1, LENGTH, y2)
    pen.label(METAL3, name, 0.3, (y1 + y2) / 2)

write(layout, top, sys.argv[1] if len(sys.argv) > 1 else "build/gds/horam_header.gds")
