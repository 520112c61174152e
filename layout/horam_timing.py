# Horam timing block layout
import sys

import klayout.db as db

from horam_layout import ACTIV, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXT, Pen, new_layout, rect, write

# block frame: two rows of devices, VSS rails at the outer edges, one VDDP tie row between them
HEIGHT = 12.0
MIDDLE = HEIGHT / 2
N_EDGE = 0.75
P_EDGE = 5.32
START = 0.35
SPACE = 0.3

# Diffusion slots are long enough that a gate contact centred on its gate clears a strap on
# either side by the Metal2 space (0.415 um between centres).
END, MID = 0.5, 0.7

layout = new_layout()
top = layout.create_cell("horam_timing")


class Row(Pen):
    """One row in its own frame: VSS rail at v = 0, the VDDP tie row at v = MIDDLE."""

    def __init__(self, cell, flip):
        super().__init__(cell)
        self.flip = flip

    def y(self, v):
        return HEIGHT - v if self.flip else v

    def box(self, layer, x1, v1, x2, v2):
        rect(self.cell, layer, x1, self.y(v1), x2, self.y(v2))

    def label(self, layer, text, x, v):
        self.cell.shapes(self.cell.layout().layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, self.y(v)))))

    def ties(self, x1, x2, v1, v2, p=True):
        """Tie strip with contacts on the 5 nm grid about 0.5 um apart."""
        self.box(ACTIV, x1, v1, x2, v2)
        if p:
            self.box(PSD, x1 - 0.03, v1 - 0.03, x2 + 0.03, v2 + 0.03)
        count = int((x2 - x1 - 0.30) / 0.5) + 1
        step = round((x2 - x1 - 0.30) / max(count - 1, 1) / 0.005) * 0.005
        for k in range(count):
            self.cut(round((x1 + 0.15 + k * step) / 0.005) * 0.005, (v1 + v2) / 2)
        self.box(METAL1, x1 - 0.02, (v1 + v2) / 2 - 0.13, x2 + 0.02, (v1 + v2) / 2 + 0.13)

    def strap(self, x, v1, v2):
        self.box(METAL1, x - 0.08, v1, x + 0.08, v2)

    def wire(self, layer, x1, x2, v, half=0.1):
        self.box(layer, min(x1, x2) - half, v - half, max(x1, x2) + half, v + half)

    def riser(self, x, v1, v2):
        self.box(METAL2, x - 0.1, min(v1, v2), x + 0.1, max(v1, v2))

    def pad(self, x, v):
        self.box(GATPOLY, x - 0.15, v - 0.15, x + 0.15, v + 0.15)
        self.cut(x, v)
        self.box(METAL1, x - 0.15, v - 0.16, x + 0.15, v + 0.16)


def contacts(width):
    count = max(int((width - 0.30) / 0.34 + 1e-6) + 1, 1)
    return [width / 2 + (k - (count - 1) / 2) * 0.34 for k in range(count)]


class Group:
    """nMOS and pMOS strips with shared vertical gates.

    slots: (n net, p net) of each diffusion, None for bare diffusion; gates: their lengths.
    A slot with the same net on both strips gets a Metal1 strap across the gap, and VSS and
    VDDP slots get straps to their rails.
    """

    def __init__(self, row, x, slots, gates, wn, wp):
        self.row = row
        self.slot_x, self.gate_x = [], []
        position = x
        for index, slot in enumerate(slots):
            last = index == len(slots) - 1
            length = END if index == 0 or last else MID
            self.slot_x.append(position + 0.15 if index == 0 else position + length - 0.15 if last else position + length / 2)
            position += length
            if not last:
                self.gate_x.append(position + gates[index] / 2)
                position += gates[index]
        self.x1, self.x2 = x, position
        self.n_top, self.p_bottom = N_EDGE + wn, P_EDGE - wp

        # active, implant, gates
        row.box(ACTIV, x, N_EDGE, position, self.n_top)
        row.box(ACTIV, x, self.p_bottom, position, P_EDGE)
        row.box(PSD, x - 0.3, self.p_bottom - 0.3, position + 0.3, P_EDGE + 0.3)
        for centre, length in zip(self.gate_x, gates):
            row.box(GATPOLY, centre - length / 2, N_EDGE - 0.18, centre + length / 2, P_EDGE + 0.18)

        # contacts and straps
        for (n_net, p_net), centre in zip(slots, self.slot_x):
            if n_net:
                if wn < 0.3:
                    # a narrow device gets an active pad under its contact
                    middle = N_EDGE + wn / 2
                    row.box(ACTIV, centre - 0.15, middle - 0.15, centre + 0.15, middle + 0.15)
                    row.cut(centre, middle)
                    row.box(METAL1, centre - 0.08, middle - 0.13, centre + 0.08, middle + 0.13)
                else:
                    across = contacts(wn)
                    for a in across:
                        row.cut(centre, N_EDGE + a)
                    row.box(METAL1, centre - 0.08, N_EDGE + across[0] - 0.13, centre + 0.08, N_EDGE + across[-1] + 0.13)
                if n_net == "VSS":
                    row.strap(centre, 0.3, N_EDGE + wn / 2)
            if p_net:
                across = contacts(wp)
                for a in across:
                    row.cut(centre, self.p_bottom + a)
                row.box(METAL1, centre - 0.08, self.p_bottom + across[0] - 0.13, centre + 0.08, self.p_bottom + across[-1] + 0.13)
                if p_net == "VDDP":
                    row.strap(centre, P_EDGE - wp / 2, MIDDLE - 0.1)
            if n_net and n_net == p_net:
                row.strap(centre, N_EDGE + wn / 2, P_EDGE - wp / 2)

    def pad(self, index, v):
        self.row.pad(self.gate_x[index], v)
        return self.gate_x[index]


A, B = Row(top, False), Row(top, True)

# Metal2 risers end on Metal3 tracks at these block heights, one net a track
TRACKS = {}
risers = []


def rise(row, x, v, net):
    """Via1 at (x, v), Metal2 towards the middle, Via2 onto the net's track."""
    track = TRACKS[net]
    row.via1(x, v)
    y_from = row.y(v)
    # a short riser grows away from its track to the Metal2 minimum area
    if abs(track - y_from) < 0.75:
        y_from = track - 0.75 if y_from < track else track + 0.75
    rect(top, METAL2, x - 0.1, y_from, x + 0.1, track)
    # risers of one net that nearly touch share one Via2
    near = [other for name, other, _, _ in risers if name == net and abs(x - other) < 0.4]
    if near:
        A.box(METAL2, min(x, near[0]) - 0.1, track - 0.145, max(x, near[0]) + 0.1, track + 0.145)
    else:
        A.via2(x, track)
    risers.append((net, x, min(y_from, track), max(y_from, track)))


# row A levels: gate contacts, the Metal1 and Metal2 links under them, and the vias that
# lift a strap's net clear of the gate contacts beside it
A_PAD, A_LINK, A_RISE = 2.5, 1.75, 3.0


# delay line, pairs of inverters about their supply
def inverter_pair(x, first, second, length, wn, wp):
    return Group(A, x, [(first, first), ("VSS", "VDDP"), (second, second)], [length, length], wn, wp)


def chain(source_x, group, index):
    """Previous stage's strap into a gate, on Metal2 under the gate contacts."""
    x_gate = group.pad(index, A_PAD)
    A.via1(source_x, A_LINK)
    A.wire(METAL2, source_x, x_gate, A_LINK)
    A.via1(x_gate, A_PAD)
    A.riser(x_gate, A_LINK, A_PAD)


def inner(group):
    """A pair's first output into its second gate, on Metal1 under the gate contacts."""
    x_gate = group.pad(1, A_PAD)
    A.strap(x_gate, A_LINK, A_PAD)
    A.wire(METAL1, group.slot_x[0], x_gate, A_LINK, 0.08)


DELAY_L = 0.45
d12 = inverter_pair(START, "d1", "d2", DELAY_L, 0.15, 0.3)
d34 = inverter_pair(d12.x2 + SPACE, "d3", "d4", DELAY_L, 0.15, 0.3)
d56 = inverter_pair(d34.x2 + SPACE, "d5", "d6", DELAY_L, 0.15, 0.3)
d7 = Group(A, d56.x2 + SPACE, [("VSS", "VDDP"), ("d7", "d7")], [DELAY_L], 0.15, 0.3)
for group in (d12, d34, d56):
    inner(group)
chain(d12.slot_x[2], d34, 0)
chain(d34.slot_x[2], d56, 0)
chain(d56.slot_x[2], d7, 0)
x_clk_a = d12.pad(0, A_PAD)

# read enable: web and rd inverters about their supply, the rdb NAND2
# The delay line keeps the footprint of 0.5 um gates, so that trimming its length leaves
# the rest of the row in place.
inverters = inverter_pair(d7.x2 + SPACE + 7 * (0.5 - DELAY_L), "web", "rd", 0.13, 0.15, 0.3)
x_we_a = inverters.pad(0, A_PAD)
x_rdb_in = inverters.pad(1, A_PAD)


def nand2_a(x, output, wn, wp):
    """NAND2 in row A: the pMOS drain at the far end joins the output under the gate contacts."""
    group = Group(A, x, [(output, output), (None, "VDDP"), ("VSS", output)], [0.13, 0.13], wn, wp)
    A.strap(group.slot_x[2], A_LINK - 0.08, P_EDGE - 0.1)
    A.wire(METAL1, group.slot_x[0], group.slot_x[2], A_LINK, 0.08)
    return group


rdb = nand2_a(inverters.x2 + SPACE, "rdb", 0.3, 0.3)
x_cs_a = rdb.pad(0, A_PAD)
x_web = rdb.pad(1, A_PAD)

# web on Metal2 under the gate contacts, rdb back to its inverter on a track
A.via1(inverters.slot_x[0], 1.25)
A.wire(METAL2, inverters.slot_x[0], x_web, 1.25)
A.via1(x_web, A_PAD)
A.riser(x_web, 1.25, A_PAD)

# write pulse NAND2
wpb = nand2_a(rdb.x2 + SPACE, "wpb", 0.6, 0.6)
x_wlen_a = wpb.pad(0, A_PAD)
x_we_b = wpb.pad(1, A_PAD)
ROW_A_END = wpb.x2


# row B levels
B_LINK = 2.55


def driver(x, output, wn, wp, v):
    """Two-finger inverter with its output in the middle; a poly bar joins the gates at v."""
    group = Group(B, x, [("VSS", "VDDP"), (output, output), ("VSS", "VDDP")], [0.13, 0.13], wn, wp)
    B.box(GATPOLY, group.gate_x[0] - 0.15, v - 0.15, group.gate_x[1] + 0.065, v + 0.15)
    B.pad(group.gate_x[0], v)
    return group


def nand_b(x, output, count, wn, wp, link):
    """NAND in row B: the pMOS drains join the output on Metal1 under the gate contacts."""
    slots = [(output, output)]
    for index in range(1, count):
        slots.append((None, "VDDP" if index % 2 else output))
    slots.append(("VSS", "VDDP" if count % 2 else output))
    group = Group(B, x, slots, [0.13] * count, wn, wp)
    for index, (n_net, p_net) in enumerate(slots[1:], 1):
        if p_net == output:
            B.strap(group.slot_x[index], link - 0.08, P_EDGE - 0.1)
    last = max(index for index, (n_net, p_net) in enumerate(slots) if p_net == output)
    B.wire(METAL1, group.slot_x[0], group.slot_x[last], link, 0.08)
    return group


# access enable and the PRE_N driver
act = nand_b(START, "actb", 2, 1.0, 1.0, B_LINK)
pre = driver(act.x2 + SPACE, "PRE_N", 1.0, 2.0, B_LINK)
B.wire(METAL1, act.slot_x[0], pre.gate_x[0], B_LINK, 0.08)
x_clk_b1 = act.pad(0, 3.05)
x_cs_b1 = act.pad(1, 3.05)

# sense enable
sae_nand = nand_b(pre.x2 + SPACE, "saeb", 3, 1.5, 1.0, B_LINK)
sae = driver(sae_nand.x2 + SPACE, "SAE", 1.0, 2.0, B_LINK)
B.wire(METAL1, sae_nand.slot_x[0], sae.gate_x[0], B_LINK, 0.08)
x_clk_b2 = sae_nand.pad(0, 3.05)
x_rd = sae_nand.pad(1, 3.05)
x_d4 = sae_nand.pad(2, 3.05)

# word-line enable: CLK, CS and d7 in series with d5 parallel to WE
W_LINK = 2.05
wl_series = Group(B, sae.x2 + SPACE, [("wlenb", "wlenb"), (None, "VDDP"), (None, "wlenb"), ("wls2", "VDDP")],
                  [0.13, 0.13, 0.13], 1.0, 0.5)
# set apart so that its WE riser clears the CS riser of row A
wl_parallel = Group(B, wl_series.x2 + SPACE + 0.55, [("wls2", "VDDP"), ("VSS", None), ("wls2", "wlenb")],
                    [0.13, 0.13], 1.0, 1.0)
wlen = Group(B, wl_parallel.x2 + SPACE, [("VSS", "VDDP"), ("WLEN", "WLEN")], [0.13], 0.5, 1.0)
for group in (wl_series, wl_parallel):
    B.strap(group.slot_x[2], W_LINK - 0.08, P_EDGE - 0.1)
x_wlenb = wlen.pad(0, W_LINK)
B.wire(METAL1, wl_series.slot_x[0], x_wlenb, W_LINK, 0.08)
x_clk_b3 = wl_series.pad(0, 2.6)
x_cs_b2 = wl_series.pad(1, 2.6)
x_d7 = wl_series.pad(2, 2.6)
x_we_c = wl_parallel.pad(0, 2.6)
x_d5 = wl_parallel.pad(1, 2.6)

# wls2 on Metal2 along the nMOS strips
for x in (wl_series.slot_x[3], wl_parallel.slot_x[0], wl_parallel.slot_x[2]):
    B.via1(x, 1.25)
B.wire(METAL2, wl_series.slot_x[3], wl_parallel.slot_x[2], 1.25)

# write pulse driver
wpulse = driver(wlen.x2 + SPACE, "WPULSE", 0.75, 1.5, 2.6)
ROW_B_END = wpulse.x2

# one pSD band over each row's pMOS strips
for row, deepest in ((A, 0.6), (B, 2.0)):
    row.box(PSD, START - 0.3, P_EDGE - deepest - 0.3, max(ROW_A_END, ROW_B_END) + 0.3, P_EDGE + 0.3)
WIDTH = round(max(ROW_A_END, ROW_B_END) + 1.25, 2)


# Metal2 risers from gate contacts and straps to the tracks
ENDS = [
    (A, x_clk_a, A_PAD, "CLK"), (B, x_clk_b1, 3.05, "CLK"), (B, x_clk_b2, 3.05, "CLK"), (B, x_clk_b3, 2.6, "CLK"),
    (A, x_cs_a, A_PAD, "CS"), (B, x_cs_b1, 3.05, "CS"), (B, x_cs_b2, 2.6, "CS"),
    (A, x_we_a, A_PAD, "WE"), (A, x_we_b, A_PAD, "WE"), (B, x_we_c, 2.6, "WE"),
    (A, d34.slot_x[2], A_RISE, "d4"), (B, x_d4, 3.05, "d4"),
    (A, d56.slot_x[0], A_RISE, "d5"), (B, x_d5, 2.6, "d5"),
    (A, d7.slot_x[1], A_RISE, "d7"), (B, x_d7, 2.6, "d7"),
    (A, inverters.slot_x[2], A_RISE, "rd"), (B, x_rd, 3.05, "rd"),
    (A, rdb.slot_x[0], A_RISE, "rdb"), (A, x_rdb_in, A_PAD, "rdb"),
    (B, wlen.slot_x[1], 3.05, "WLEN"), (A, x_wlen_a, A_PAD, "WLEN"),
    (A, wpb.slot_x[0], A_RISE, "wpb"), (B, wpulse.gate_x[0], 2.6, "wpb"),
]

# Order the tracks so that where a riser from row A passes close to one from row B, the
# row A net's track lies lower; two risers from one row must not be that close at all.
nets = list(dict.fromkeys(net for _, _, _, net in ENDS))
below = {net: set() for net in nets}
for row, x, _, net in ENDS:
    for other_row, other_x, _, other in ENDS:
        if net != other and abs(x - other_x) < 0.41:
            if row is other_row:
                sys.exit(f"error: {net} and {other} rise from one row {abs(x - other_x):.3f} um apart")
            if row is A:
                below[other].add(net)
order = []
while len(order) < len(nets):
    ready = [net for net in nets if net not in order and below[net] <= set(order)]
    if not ready:
        sys.exit("error: the risers ask for a cyclic track order")
    order.append(ready[0])
for index, net in enumerate(order):
    TRACKS[net] = 3.3 + 0.5 * index
for row, x, v, net in ENDS:
    rise(row, x, v, net)

for net, track in TRACKS.items():
    xs = [x for name, x, _, _ in risers if name == net]
    left = 0.0 if net in ("CLK", "CS", "WE") else min(xs) - 0.145
    A.box(METAL3, left, track - 0.1, max(xs) + 0.145, track + 0.1)


# outputs at the right edge on Metal3, WLEN up to the top edge on Metal2
OUTPUTS = {"PRE_N": (pre, 1.0), "SAE": (sae, 1.45), "WPULSE": (wpulse, 1.9)}
for net, (group, v) in OUTPUTS.items():
    B.stack(group.slot_x[1], v)
    B.box(METAL3, group.slot_x[1] - 0.145, v - 0.1, WIDTH, v + 0.1)
B.via1(wlen.slot_x[1], 1.0)
B.riser(wlen.slot_x[1], 0.0, 1.0)


# rails: substrate ties at the outer edges, N-well ties between the rows
for row in (A, B):
    row.ties(START, WIDTH - START, 0.10, 0.40)
    row.box(METAL1, 0.0, 0.10, WIDTH, 0.40)
    row.box(PSD, START - 0.03, 0.07, WIDTH - START + 0.03, 0.43)
A.ties(START, WIDTH - START, MIDDLE - 0.15, MIDDLE + 0.15, p=False)
A.box(METAL1, 0.0, MIDDLE - 0.2, WIDTH, MIDDLE + 0.2)
A.box(NWELL, 0.0, P_EDGE - 2.0 - 0.31, WIDTH, HEIGHT - P_EDGE + 2.0 + 0.31)

# supplies: both VSS rails joined on Metal2 at the right edge, VSS and VDDP ports at the
# left edge beside the margin's lines
X_JOIN = WIDTH - 0.35
for row in (A, B):
    row.via1(X_JOIN, 0.25)
A.riser(X_JOIN, 0.25, HEIGHT - 0.25)
Y_VSS, Y_VDDP = 0.25, 2.8
A.stack(0.6, Y_VSS)
A.box(METAL3, 0.0, Y_VSS - 0.1, 0.745, Y_VSS + 0.1)
A.via1(0.2, MIDDLE)
A.riser(0.2, Y_VDDP, MIDDLE)
A.via2(0.2, Y_VDDP)
A.box(METAL3, 0.0, Y_VDDP - 0.1, 0.8, Y_VDDP + 0.1)


# port labels on metal
for net in ("CLK", "CS", "WE"):
    A.label(METAL3, net, 0.1, TRACKS[net])
for net, (group, v) in OUTPUTS.items():
    B.label(METAL3, net, WIDTH - 0.1, v)
A.label(METAL3, "VSS", 0.1, Y_VSS)
A.label(METAL3, "VDDP", 0.1, Y_VDDP)
B.label(METAL2, "WLEN", wlen.slot_x[1], 0.1)

write(layout, top, sys.argv[1] if len(sys.argv) > 1 else "build/gds/horam_timing.gds")
