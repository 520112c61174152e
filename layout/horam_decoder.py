# Horam row decoder layout
import sys

from horam_layout import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, Pen, new_layout, rect, write)

# row frame, in the array's rows; the block reaches left to x = LEFT
LEFT = -6.0
HEIGHT = 1.75
ROWS = 16
ROW_BASE = 12.91
TIE_BAND = 1.30
RIGHT = 15.5
WORD = HEIGHT / 2

# row devices, one strip each; every strip starts at the same height
Y_ACT = 0.36
X_PNAND, X_PDRV, X_NNAND, X_NDRV, X_CLAMP = 3.55, 5.47, 8.50, 11.54, 14.05
WELL_RIGHT = 8.12

# horizontal tracks in a row: wlb on Metal2, PA and PB on Metal3, PB shared by the pair
Y_WLB = (0.105, 0.305)
Y_PA = 1.33
Y_PB = HEIGHT
Y_BAR = 1.12

# vertical Metal2 lines
# Predecode lines p0 to p3, then r0 to r3. The r lines end at their own four rows, and each
# p line runs between two of them, which keeps its coupling to other lines low. VDDP runs at
# the left edge, so that the eight lines share the space at a wider pitch.
X_VDDP = -5.85
X_PRE = [-1.35 + 0.66 * (2 * k + 1) for k in range(4)] + [-1.35 + 0.66 * 2 * k for k in range(4)]
X_PD = 14.625
X_VSS = 15.05

layout = new_layout()
top = layout.create_cell("horam_decoder")


class RowPen(Pen):
    """Draws row k of a stack of rows mirrored in pairs: y = 0 is the pair's outer edge."""

    def __init__(self, cell, row, base=ROW_BASE, height=HEIGHT):
        super().__init__(cell)
        pair_base = base + 2 * height * (row // 2)
        self.base, self.flip = (pair_base, 1) if row % 2 == 0 else (pair_base + 2 * height, -1)

    def box(self, layer, x1, v1, x2, v2):
        rect(self.cell, layer, x1, self.base + self.flip * v1, x2, self.base + self.flip * v2)

    def label(self, layer, text, x, v):
        super().label(layer, text, x, self.base + self.flip * v)


def via1(pen, x, v):
    """Via1 with a Metal1 pad of the least area (M1.d)."""
    pen.via1(x, v)
    pen.box(METAL1, x - 0.145, v - 0.16, x + 0.145, v + 0.16)


def gate_stack(pen, x, v):
    """Poly contact up to Metal3 at one point."""
    pen.poly_contact(x, v)
    pen.stack(x, v)


def word_stack(pen, x, contact):
    """Drain contact up to the word line on Metal3."""
    via1(pen, x, contact)
    pen.box(METAL2, x - 0.1, contact - 0.145, x + 0.1, WORD + 0.385)
    pen.via2(x, WORD)


def to_rail(pen, x, contact):
    pen.box(METAL1, x - 0.08, 0.0, x + 0.08, contact)


def driver_gates(pen, gates, top, bar, x_strip):
    """Joins a driver's gate fingers by a poly bar, contacted left of its strip
    and taken down to wlb on Metal2. Returns the contact's x."""
    for a, b in gates:
        pen.box(GATPOLY, a, top, b, bar + 0.13)
    x_pad = x_strip - 0.30
    pen.box(GATPOLY, x_pad, bar, gates[-1][1], bar + 0.13)
    pen.poly_contact(x_pad, Y_BAR)
    via1(pen, x_pad, Y_BAR)
    pen.box(METAL2, x_pad - 0.1, Y_WLB[0], x_pad + 0.1, Y_BAR + 0.145)
    return x_pad


def row(k):
    pen = RowPen(top, k)
    box = pen.box

    # NAND2 pMOS: VDDP, PA, wlb, PB, VDDP
    cuts, gates = pen.strip(X_PNAND, Y_ACT, 0.6, ["c", 0.13, "c", 0.13, "c"])
    contact = Y_ACT + 0.3
    (pa, _), (pb, _) = gates
    box(GATPOLY, pa, Y_ACT + 0.6, pa + 0.13, Y_PA)
    box(GATPOLY, pb, Y_ACT + 0.6, pb + 0.13, Y_PB)
    gate_stack(pen, pa + 0.065, Y_PA)
    gate_stack(pen, pb + 0.065, Y_PB)
    x_pa = [pa + 0.065]
    x_pb = [pb + 0.065]
    for x in (cuts[0], cuts[2]):
        to_rail(pen, x, contact)
    via1(pen, cuts[1], contact)
    box(METAL2, cuts[1] - 0.1, Y_WLB[0], cuts[1] + 0.1, contact + 0.145)
    x_wlb = cuts[1]

    # driver pMOS, four fingers joined by a bar above the strip
    # The contacts sit 5 nm below the middle of the 0.625 um strip, on the layout grid.
    cuts, gates = pen.strip(X_PDRV, Y_ACT, 0.62, ["c", 0.13, "c", 0.13, "c", 0.13, "c", 0.13, "c"])
    box(ACTIV, X_PDRV, Y_ACT + 0.62, X_PDRV + 2.34, Y_ACT + 0.625)
    contact = Y_ACT + 0.31
    bar = Y_ACT + 0.625 + 0.07
    driver_gates(pen, gates, Y_ACT + 0.625, bar, X_PDRV)
    for x in cuts[0::2]:
        to_rail(pen, x, contact)
    for x in cuts[1::2]:
        word_stack(pen, x, contact)
    x_word = cuts[1]

    # NAND2 nMOS, two stacks mirrored about their VSS contact: wlb, PA, PB, VSS, PB, PA, wlb
    cuts, gates = pen.strip(X_NNAND, Y_ACT, 0.6, ["c", 0.13, ("u", 0.45), 0.13, "c", 0.13, ("u", 0.45), 0.13, "c"])
    contact = Y_ACT + 0.3
    for (gate, _), track in zip(gates, (Y_PA, Y_PB, Y_PB, Y_PA)):
        box(GATPOLY, gate, Y_ACT + 0.6, gate + 0.13, track)
        gate_stack(pen, gate + 0.065, track)
    x_pa.append(gates[3][0] + 0.065)
    x_pb.append(gates[2][0] + 0.065)
    for x in (cuts[0], cuts[2]):
        via1(pen, x, contact)
        box(METAL2, x - 0.1, Y_WLB[0], x + 0.1, contact + 0.145)
    to_rail(pen, cuts[1], contact)

    # driver nMOS, two fingers
    cuts, gates = pen.strip(X_NDRV, Y_ACT, 0.5, ["c", 0.13, "c", 0.13, "c"])
    contact = Y_ACT + 0.25
    x_pad = driver_gates(pen, gates, Y_ACT + 0.5, bar, X_NDRV)
    box(METAL2, x_wlb - 0.1, Y_WLB[0], x_pad + 0.1, Y_WLB[1])
    for x in (cuts[0], cuts[2]):
        to_rail(pen, x, contact)
    word_stack(pen, cuts[1], contact)

    # power-down clamp on the PD poly line, which runs through every row
    cuts, _ = pen.strip(X_CLAMP, Y_ACT, 0.3, ["c", ("u", 0.17), 0.13, ("u", 0.17), "c"])
    contact = Y_ACT + 0.15
    word_stack(pen, cuts[0], contact)
    to_rail(pen, cuts[1], contact)
    box(GATPOLY, X_PD - 0.065, 0.0, X_PD + 0.065, HEIGHT)
    pen.poly_contact(X_PD, HEIGHT)
    via1(pen, X_PD, HEIGHT)
    box(METAL2, X_PD - 0.1, 0.0, X_PD + 0.1, HEIGHT)
    box(METAL2, X_VSS - 0.1, 0.0, X_VSS + 0.1, HEIGHT)
    via1(pen, X_VSS, 0.0)

    # rails on the pair's outer edge
    box(METAL1, X_VDDP - 0.15, -0.13, X_PDRV + 2.34 - 0.07, 0.13)
    via1(pen, X_VDDP, 0.0)
    box(METAL1, X_NNAND + 1.14, -0.13, X_VSS + 0.145, 0.13)

    # word line out to the array, PA and PB from the predecode lines
    box(METAL3, x_word - 0.145, WORD - 0.145, RIGHT, WORD + 0.145)
    x_a = X_PRE[k % 4]
    x_b = X_PRE[4 + k // 4]
    bus_top[k % 4] = max(bus_top[k % 4], pen.base + pen.flip * Y_PA)
    bus_top[4 + k // 4] = max(bus_top[4 + k // 4], pen.base + pen.flip * Y_PB)
    pen.via2(x_a, Y_PA)
    pen.via2(x_b, Y_PB)
    box(METAL3, x_a - 0.145, Y_PA - 0.1, x_pa[-1] + 0.145, Y_PA + 0.1)
    box(METAL3, x_b - 0.145, Y_PB - 0.1, x_pb[-1] + 0.145, Y_PB + 0.1)
    pen.label(METAL3, f"WL{k}", RIGHT - 0.2, WORD)


bus_top = [0.0] * 8
for k in range(ROWS):
    row(k)

# predecoders: four rows of two words each, mirrored in pairs with VSS on the pair's outer edge
# A row holds one address inverter and the two words' NAND3s right of the predecode lines, and
# the two words' output inverters left of them. Inputs and outputs run on Metal3 tracks along
# the row; the NAND3 outputs cross the predecode lines to the inverters.
PRE_BASE = 0.30
PRE_HEIGHT = 2.75
Y_N, Y_P = 0.36, 2.10
Y_GATE, Y_NODE = 1.10, 1.65
X_INV = 3.55
X_UNITS = (5.17, 9.14)
X_OUT = -5.50
Y_OUT_N, Y_OUT_P, Y_OUT_BAR = 0.36, 1.40, 1.00
X_EN, *X_LINKS = [13.00 + 0.41 * k for k in range(4)]
TRACKS = {"en": 0.0, "bit1": 0.41, "bit1b": 0.82, "bit0b": 1.23, "out0": 0.82, "out1": 1.23,
          "in0": 1.64, "in1": 2.05, "bit0": PRE_HEIGHT}
LINKED = ("bit0b", "bit1b", "bit1")
bus_bottom = [0.0] * 8
ports = {}


def pre_row(r):
    pen = RowPen(top, r, PRE_BASE, PRE_HEIGHT)
    box = pen.box
    points = {name: [] for name in TRACKS}
    first = r % 2 == 0

    def gate(x, net):
        pen.poly_contact(x, Y_GATE)
        via1(pen, x, Y_GATE)
        low, high = min(Y_GATE, TRACKS[net]) - 0.145, max(Y_GATE, TRACKS[net]) + 0.145
        box(METAL2, x - 0.1, low, x + 0.1, max(high, low + 0.72))
        pen.via2(x, TRACKS[net])
        points[net].append(x)

    def riser(x, low, high, net):
        via1(pen, x, low)
        via1(pen, x, high)
        box(METAL2, x - 0.1, low - 0.145, x + 0.1, high + 0.145)
        pen.via2(x, TRACKS[net])
        points[net].append(x)

    # address inverter, its nMOS 0.15 um wide between widened contacts
    pen.strip(X_INV, Y_P, 0.3, ["c", ("u", 0.2), 0.13, ("u", 0.2), "c"])
    for x1, x2, width in ((0.0, 0.34, 0.3), (0.34, 0.87, 0.15), (0.87, 1.21, 0.3)):
        box(ACTIV, X_INV + x1, Y_N, X_INV + x2, Y_N + width)
    for x in (X_INV + 0.15, X_INV + 1.06):
        pen.cut(x, Y_N + 0.15)
        box(METAL1, x - 0.08, Y_N + 0.02, x + 0.08, Y_N + 0.28)
    box(GATPOLY, X_INV + 0.54, Y_N - 0.18, X_INV + 0.67, Y_P + 0.48)
    gate(X_INV + 0.605, "bit0" if first else "bit1")
    riser(X_INV + 0.15, Y_N + 0.15, Y_P + 0.15, "bit0b" if first else "bit1b")
    box(METAL1, X_INV + 0.98, 0.0, X_INV + 1.14, Y_N + 0.15)
    box(METAL1, X_INV + 0.98, Y_P + 0.15, X_INV + 1.14, PRE_HEIGHT)

    # NAND3s, each two nMOS stacks mirrored about a shared VSS contact with their outputs at
    # the strip's ends; gate order EN, bit 1, bit 0, bit 0, bit 1, EN, and one pMOS per input
    # with a second one for EN
    for unit, xp in enumerate(X_UNITS):
        word = 2 * (r % 2) + unit
        pen.strip(xp, Y_P, 0.3, ["c", 0.13, "c", 0.13, "c", 0.13, "c"])
        pen.strip(xp + 2.55, Y_P, 0.3, ["c", 0.13, "c"])
        stack = [("u", 0.2), 0.13, ("u", 0.38), 0.13, ("u", 0.38), 0.13]
        pen.strip(xp - 0.2, Y_N, 0.5, ["c"] + stack + ["c"] + stack[::-1] + ["c"])
        nets = ["en", "bit1" if word & 2 else "bit1b", "bit0" if word & 1 else "bit0b"]
        for index, net in enumerate(nets + nets[::-1]):
            x = xp + 0.34 + 0.51 * index
            box(GATPOLY, x, Y_N - 0.18, x + 0.13, Y_P + 0.48 if index in (0, 1, 2, 5) else Y_GATE)
            gate(x + 0.065, net)

        # outputs up to a Metal1 bar, the stack's middle and the pMOS sources to the rails
        box(METAL1, xp - 0.195, Y_NODE - 0.13, xp + 3.555, Y_NODE + 0.13)
        for x in (xp + 0.66, xp + 1.68, xp + 3.21):
            box(METAL1, x - 0.08, Y_NODE, x + 0.08, Y_P + 0.15)
        for x in (xp + 0.15, xp + 1.17, xp + 2.70):
            box(METAL1, x - 0.08, Y_P + 0.15, x + 0.08, PRE_HEIGHT)
        box(METAL1, xp + 1.60, 0.0, xp + 1.76, Y_N + 0.25)
        net = f"in{unit}"
        for x in (xp - 0.05, xp + 3.41):
            via1(pen, x, Y_N + 0.25)
            via1(pen, x, Y_NODE)
        box(METAL2, xp + 3.31, Y_N + 0.105, xp + 3.51, Y_NODE + 0.145)
        box(METAL2, xp - 0.15, Y_N + 0.105, xp + 0.05, max(Y_NODE, TRACKS[net]) + 0.145)
        pen.via2(xp - 0.05, TRACKS[net])
        points[net].append(xp - 0.05)

    # output inverters, four pMOS fingers each on one strip that shares the middle source, and
    # an nMOS under the outer two fingers of each
    pen.strip(X_OUT, Y_OUT_P, 1.05, ["c"] + [0.13, "c"] * 8)
    for x in (X_OUT, X_OUT + 3.06):
        pen.strip(x, Y_OUT_N, 0.3, ["c", 0.13, "c", 0.13, "c"])
    for unit in range(2):
        word = 2 * (r % 2) + unit
        left = X_OUT + 2.04 * unit
        for finger in range(4):
            x = left + 0.34 + 0.51 * finger
            bottom = Y_OUT_N - 0.18 if finger // 2 == unit else Y_OUT_BAR - 0.15
            box(GATPOLY, x, bottom, x + 0.13, Y_OUT_P + 1.23)
        box(GATPOLY, left + 0.34, Y_OUT_BAR - 0.15, left + 2.0, Y_OUT_BAR + 0.15)
        pen.poly_contact(left + 1.17, Y_OUT_BAR)
        via1(pen, left + 1.17, Y_OUT_BAR)
        box(METAL2, left + 1.07, Y_OUT_BAR - 0.145, left + 1.27, TRACKS[f"in{unit}"] + 0.145)
        pen.via2(left + 1.17, TRACKS[f"in{unit}"])
        points[f"in{unit}"].append(left + 1.17)
        drain = left + 0.66 + 1.02 * unit
        riser(drain, Y_OUT_N + 0.15, Y_OUT_P + 0.525, f"out{unit}")
        drain = left + 1.68 - 1.02 * unit
        via1(pen, drain, Y_OUT_P + 0.525)
        box(METAL2, drain - 0.1, TRACKS[f"out{unit}"] - 0.145, drain + 0.1, Y_OUT_P + 0.67)
        pen.via2(drain, TRACKS[f"out{unit}"])
        points[f"out{unit}"].append(drain)
        bus = 4 * (r // 2) + word
        points[f"out{unit}"].append(X_PRE[bus])
        pen.via2(X_PRE[bus], TRACKS[f"out{unit}"])
        bus_bottom[bus] = pen.base + pen.flip * TRACKS[f"out{unit}"]
    for finger in range(5):
        x = X_OUT + 0.15 + 1.02 * finger
        if finger != 2:
            box(METAL1, x - 0.08, 0.0, x + 0.08, Y_OUT_N + 0.15)
        box(METAL1, x - 0.08, Y_OUT_P + 0.525, x + 0.08, PRE_HEIGHT)
    box(NWELL, X_OUT - 0.31, Y_OUT_BAR + 0.05, 0.35, PRE_HEIGHT)
    box(PSD, X_OUT - 0.2, Y_OUT_P - 0.3, X_OUT + 4.38 + 0.2, PRE_HEIGHT)

    # rails, wells and ties
    box(METAL1, X_OUT - 0.2, -0.13, X_VSS + 0.145, 0.13)
    via1(pen, X_VSS, 0.0)
    box(METAL1, LEFT, PRE_HEIGHT - 0.13, 13.62, PRE_HEIGHT + 0.13)
    via1(pen, X_VDDP, PRE_HEIGHT)
    box(NWELL, X_INV - 0.31, 1.40, 13.84, PRE_HEIGHT)
    box(PSD, X_INV - 0.2, Y_P - 0.5, X_UNITS[1] + 3.56, PRE_HEIGHT)
    pen.ties(13.00, 14.50, -0.15, 0.15)
    if first:
        pen.ties(13.10, 13.60, PRE_HEIGHT - 0.15, PRE_HEIGHT + 0.15, p=False)
        pen.ties(-0.55, 0.05, PRE_HEIGHT - 0.15, PRE_HEIGHT + 0.15, p=False)

    # tracks: EN to its line, inverted address bits and the second address bit to the other
    # row of the pair, the first row's address bits to the left edge
    points["en"].append(X_EN)
    for net, x in zip(LINKED, X_LINKS):
        pen.via2(x, TRACKS[net])
        points[net].append(x)
    if first:
        points["bit1"].append(LEFT)
        points["bit0"].append(LEFT)
    for net, xs in points.items():
        if xs:
            box(METAL3, max(min(xs) - 0.145, LEFT), TRACKS[net] - 0.1, max(xs) + 0.145, TRACKS[net] + 0.1)
    for net in TRACKS:
        ports[r, net] = pen.base + pen.flip * TRACKS[net]


for r in range(4):
    pre_row(r)

# lines between the predecoder rows, WLEN from the lower edge
pen = Pen(top)
for pair in range(2):
    for net, x in zip(LINKED, X_LINKS):
        pen.box(METAL2, x - 0.1, ports[2 * pair, net] - 0.145, x + 0.1, ports[2 * pair + 1, net] + 0.145)
pen.box(METAL2, X_EN - 0.1, 0.0, X_EN + 0.1, ports[3, "en"] + 0.145)
for r in (0, 1, 3):
    pen.via2(X_EN, ports[r, "en"])

# rows' top and bottom
ROW_TOP = ROW_BASE + ROWS * HEIGHT
pen = Pen(top)
box = pen.box

# wells and implant along all rows, ties in the bands above and below
box(NWELL, X_PNAND - 0.40, ROW_BASE - TIE_BAND + 0.19, WELL_RIGHT, ROW_TOP + TIE_BAND - 0.19)
box(PSD, X_PNAND - 0.20, ROW_BASE, WELL_RIGHT - 0.11, ROW_TOP)
for edge, sign in ((ROW_BASE, -1), (ROW_TOP, 1)):
    middle = edge + sign * 0.56
    pen.ties(X_PNAND - 0.05, X_PNAND + 4.29, middle - 0.15, middle + 0.15, p=False)
    pen.ties(X_NNAND + 0.04, X_CLAMP + 1.15, middle - 0.15, middle + 0.15)
    for x in (X_PNAND + 1.0, X_PDRV + 1.5):
        box(METAL1, x - 0.1, middle, x + 0.1, edge)
    for x in (X_NNAND + 1.5, X_NDRV + 1.5, X_CLAMP + 0.5):
        box(METAL1, x - 0.1, middle, x + 0.1, edge)

# vertical lines along the rows
box(METAL2, X_VDDP - 0.15, PRE_BASE - 0.15, X_VDDP + 0.15, ROW_TOP + 0.15)
for x, bottom, top_end in zip(X_PRE, bus_bottom, bus_top):
    box(METAL2, x - 0.1, bottom - 0.145, x + 0.1, top_end + 0.145)

# VSS line down to the lower edge, PD and VDDP out to the left edge, all on Metal3
Y_PD, Y_VDDP = 11.85, 12.30
box(METAL2, X_VSS - 0.1, 0.0, X_VSS + 0.1, ROW_TOP + TIE_BAND - 0.3)
box(METAL2, X_PD - 0.1, Y_PD - 0.145, X_PD + 0.1, ROW_BASE)
box(METAL2, X_LINKS[-1] - 0.1, Y_PD - 0.145, X_PD + 0.1, Y_PD + 0.145)
pen.via2(X_LINKS[-1], Y_PD)
box(METAL3, LEFT, Y_PD - 0.1, X_LINKS[-1] + 0.145, Y_PD + 0.1)
pen.via2(X_VDDP, Y_VDDP)
box(METAL3, LEFT, Y_VDDP - 0.1, X_VDDP + 0.65, Y_VDDP + 0.1)
box(METAL2, 14.20, 0.0, X_VSS + 0.1, 0.29)
pen.via2(14.30, 0.145)
box(METAL3, 14.00, 0.0, 14.45, 0.32)

# port labels
for name, y in (("A0", ports[0, "bit0"]), ("A1", ports[0, "bit1"]), ("A2", ports[2, "bit0"]), ("A3", ports[2, "bit1"]),
                ("PD", Y_PD), ("VDDP", Y_VDDP)):
    pen.label(METAL3, name, LEFT + 0.1, y)
pen.label(METAL3, "VSS", 14.30, 0.1)
pen.label(METAL2, "WLEN", X_EN, 0.1)

write(layout, top, sys.argv[1] if len(sys.argv) > 1 else "build/gds/horam_decoder.gds")
