Layout
======

Macro floorplan
---------------

The macro is drawn as five kinds of block, each by its own script, and
placed by ``layout/horam.py``: 16 columns (``horam_column``), the decoder
(``horam_decoder``: two predecoders, 16 row drivers and the predecode wires),
the timing block (``horam_timing``) and the header with its decap
(``horam_header``). ``make layout`` builds every block and then the macro,
``build/gds/horam.gds``, with its LEF, ``build/lef/horam.lef``. Coordinates
below are the macro's, in um, with the origin at the lower left corner.
Every block uses Metal1 to Metal3 only, so Metal4 is left to the top script
for the supply straps and the few block-to-block wires, and Metal5 and the
top metals stay free for the tile above.

::

    y 62.31 +--+------------+------------------------------------------+
            |  |  row       | array: 16 columns at x = 23.5 + 6.25 i   |
            |  |  drivers   | word lines on Metal3, abutted at 23.5    |
            |M4|  16 at     |                                          |
    y 33.01 |  |  1.75      |                                          |
            |  | predecoders| column periphery (23.61 um): PRE_N, SAE, |
    y 20.1  |  +-----------+| WPULSE, PD, VDDP and VSS on Metal3 lines|
            |  | timing     | that run edge to edge                    |
    y 8.1   +--+------------+------------------------------------------+
            |       header switch and VDDP decap, a strip of 117 um     |
    y 0     +-------D and Q pins on Metal2 under their columns----------+
           x 0  1.5        23.5                                     123.5

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Block
     - Place (*drawn*)
     - Notes
   * - Columns
     - x = 23.5 + 6.25 i (i = 0 to 15), y = 8.1, not mirrored
     - the array's rows span y = 33.01 to 61.01; word line k is the column's
       Metal3 line at y = 33.885 + 1.75 k, 0.29 um wide
   * - Decoder
     - x = 2.0 to 23.5, y = 20.1 to 62.12 (its origin at x = 8.0)
     - one row driver a row at the array's pitch, mirrored in pairs as the
       array is; each driver's word line abuts the column's on Metal3 at
       x = 23.5. The predecoders sit under the rows. The block is described
       under "Decoder layout" below
   * - Timing
     - x = 1.5 to 22.26, y = 8.1 to 20.1
     - two rows of cells. CLK, CS, WE, VDDP and VSS at the left edge, WLEN
       at the top edge, PRE_N, SAE and WPULSE on Metal3 at the right edge
   * - Header and decap
     - x = 6.5 to 123.5, y = 0 to 7.85
     - the hv switch in ten segments and the MOS decap in five, under the
       columns, with its VSS, PD, VDDP and VDD lines on Metal3 along the
       strip. Its Metal2 keeps clear of the columns' D and Q tracks, which
       cross it down to the pins
   * - Channel
     - x = 22.26 to 23.5, y = 8.1 to 33
     - Metal4 risers (0.2 um) at x = 23.7, 24.15 and 24.6, over column 0's
       edge, from the timing block's PRE_N, SAE and WPULSE (Metal3 stubs
       out of its right edge) to the columns' own lines at y = 28.17, 27.19
       and 30.955, where a Via3 lands on the line. A fourth riser at
       x = 22.23 takes the decoder's VSS down to column 0's VSS line at
       y = 16.41
   * - Left margin
     - x = 0 to 1.5
     - three Metal4 lines, 0.3 um wide: PD (x = 0 to 0.3), VDDP (0.54 to
       0.84) and VSS (1.08 to 1.38), from the header's lines to the
       decoder's and the timing block's ports, with Metal3 stubs and Via3 at
       each end. The address and control pins cross it on Metal3

The decoder's rows are tied to the array's, and the timing block, drawn as
two rows of cells 20.76 um wide, sets the width of the left strip at 23.5 um.
The plan had 15.5 um. The decoder later grew 6 um to the left into the space
that this leaves above the timing block, for its predecoder drivers.

Supplies. The columns join their own VDD and VSS straps (Metal3, in both tie
rows) and their VDDP and VSS lines (Metal3, over the periphery) edge to edge
across all 16 columns. The top script adds vertical Metal4 straps, 1 um wide,
three to each pair of columns, at 1.6, 3.2 and 4.8 um into the even column:
VSS and VDD from the lower to the upper edge, and VDDP from the header's
VDDP line up to the periphery's highest VDDP line. Each strap has two Via3
on every Metal3 line of its own net that it crosses, and more across the
header's wide lines. The header's source takes VDD from the VDD straps, and
its drain feeds the VDDP straps that land at every column pair, so the
header sits under the load that it feeds. The decoder and the timing block
take VDDP and VSS from the margin's lines, which the header's lines feed.

PD. The PD pin is the margin's Metal4 line at the left edge. It reaches the
header's PD line by a Via3 at the strip and the decoder's PD port by a
Metal3 stub, and a Metal4 riser over column 1 (x = 30.75) joins the header's
PD line to the columns' PD line at y = 9.55.

Pins. A0 to A3, CLK, CS and WE are labelled on Metal3 at the left edge, each
on its own net, at the heights of their block ports. PD is labelled on its
Metal4 line. D i and Q i are labelled on Metal2 at the lower edge under
column i (x = 23.5 + 6.25 i + 5.18 and + 1.90). VDD and VSS are labelled on
their Metal4 straps. The datasheet lists every pin's position. The macro has
no halo of its own: the tile keeps its placement halo around it.

LEF. ``layout/horam_lef.py`` writes ``build/lef/horam.lef`` from the same
geometry in the same run: a CLASS BLOCK macro of the drawn size, each signal
pin on its own net's metal at the edge with its direction, VDD and VSS as
USE POWER and USE GROUND on their straps, and obstructions on Metal1 to
Metal4 over the whole macro outside the pins' own shapes. Metal5 and the top
metals are not obstructed.

Area. The macro is 123.5 x 62.31 um, 7,695 um2 (*drawn*, ``signoff run
signoff/horam_macro.toml``, figure horam.area_um2), inside the 8,000 um2 of
the plan. The columns take 5,421 um2 of it, the left strip 1,274 um2 and the
header strip 1,000 um2.

The LVS reference of the top, ``build/lvs/horam.spice``, is
``cells/horam.spice`` without its three estimated wire capacitors, written by
``make macro-views``. The macro benches of ``signoff/horam.toml`` keep those
estimates, because they simulate the blocks as extracted one by one and not
the top's own wires.

Decoder layout
--------------

The decoder (``horam_decoder``) is drawn by ``layout/horam_decoder.py`` as one
block of 21.5 x 42.02 um with its two predecoders, 16 row drivers and the
predecode lines. Coordinates below are the decoder's own, with the right edge
at x = 15.5 against column 0 and the left edge at x = -6.0. Figures marked
*drawn* come from ``signoff run signoff/horam_decoder.toml -j 2`` and
``$PYTHON_EXE layout/rules.py build/gds/horam_decoder.gds`` on the working
tree of 2026-12-25 (run folder ``build/runs/decoder2/signoff4``).

Each row driver sits at its row's height, mirrored in pairs as the array's
rows are, with its devices in a line along x and their widths along y:

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Part
     - x (um)
     - Notes
   * - VDDP line
     - -6.0 to -5.7
     - on Metal2 along the left edge
   * - Predecode lines
     - -1.45 to 3.37
     - r0, p0, r1, p1, r2, p2, r3, p3 on Metal2 at a 0.66 um pitch. Each r
       line ends at its own four rows, so each p line runs beside two lines
       that are mostly absent higher up
   * - NAND2 pMOS
     - 3.55 to 4.87
     - in the N-well stripe (x = 3.15 to 8.12) with the driver pMOS
   * - Driver pMOS
     - 5.47 to 7.81
     - four fingers of 0.625 um, gates joined by a poly bar above the strip
   * - NAND2 nMOS
     - 8.50 to 10.98
     - two PA and PB stacks, mirrored about their VSS contact, with wlb at
       both ends
   * - Driver nMOS
     - 11.54 to 12.86
     - two fingers of 0.5 um
   * - PD clamp
     - 14.05 to 15.20
     - its gate is one poly line through all 16 rows (x = 14.56 to 14.69),
       contacted at every pair's middle to the PD line on Metal2 above it.
       VSS runs on Metal2 at x = 15.05

Sources go down to Metal1 rails on the pair's outer edges (VDDP over the
pMOS, VSS over the nMOS). PA runs from its predecode line on a Metal3 track
at 1.33 um above the pair's outer edge, PB on a Metal3 track on the pair's
middle that both rows of the pair share, and wlb on Metal2 near the rail.
The word line leaves the driver's drains on Metal3 at the row's middle and
runs to x = 15.5. Thin active ends at x = 15.20, thin gates at 14.69 and poly
at 14.775, inside the limits toward the column's ThickGateOx. Substrate and
N-well ties sit in the bands above and below the rows (y = 11.61 to 12.91 and
40.91 to 42.21), level with the array's tie rows.

The predecoders fill y = 0.3 to 11.3 in four rows of 2.75 um, mirrored in
pairs with VSS on the pair's outer edges. Right of the predecode lines, each
row holds one address inverter (x = 3.55) and the NAND3s of two words
(x = 4.97 to 8.73 and 8.94 to 12.70). A NAND3 has two nMOS stacks of 0.5 um,
mirrored about a shared VSS contact with the output at both ends of the
strip, one 0.3 um pMOS for each address input and two for EN. Left of the predecode lines
(x = -5.5 to -1.12), the row holds the two words' output inverters, each of
four pMOS fingers of 1.05 um on one strip that shares the middle source, and
of two nMOS fingers of 0.3 um. The NAND3 outputs cross the predecode lines on
Metal3 tracks 1.64 and 2.05 um from the row's VSS edge, and the inverters'
outputs return to their lines on tracks at 0.82 and 1.23 um. The other
inputs and outputs run on Metal3 tracks along the row. The two rows of a
predecoder exchange their inverted address bits and A1 (A3) on Metal2 lines
at x = 13.41 to 14.23, and WLEN rises on Metal2 at x = 13.0 from the lower
edge to the three EN tracks. N-well ties sit on the VDDP edges at x = 13.1 to
13.6 and -0.55 to 0.05.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Port
     - Layer
     - Place
   * - A0, A1, A2, A3
     - Metal3
     - from the left edge at y = 3.05, 0.71, 8.55 and 6.21
   * - WLEN
     - Metal2
     - at the lower edge, x = 13.0
   * - PD
     - Metal3
     - from the left edge at y = 11.85 to the PD line
   * - VDDP
     - Metal3
     - from the left edge at y = 12.30 to the VDDP line at x = -5.85
   * - VSS
     - Metal3
     - at the lower edge, x = 14.0 to 14.45
   * - WL0 to WL15
     - Metal3
     - at the right edge, y = 13.785 + 1.75 k

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result (*drawn*)
   * - drc, lvs
     - pass (344 devices in the extracted netlist, the fingers included)
   * - pex
     - 277.3 fF of wiring. A p line carries 25.4 to 26.0 fF, an r line 15.4
       to 19.1 fF, 11 to 16 fF of it coupling to the other lines. A NAND3
       output carries 6.3 to 6.6 fF
   * - ``layout/rules.py``
     - tie distance 18.17 um (LU.b, at most 20 um), no wide lines
   * - word-line delay
     - WLEN to the word line (50%) into 16 extracted columns, slow corner:
       0.488 ns at 0 C and 0.483 ns at 85 C, against the budget of 0.5 ns.
       At most one word line is above VDD/2 at a time

The predecode lines set the decoder's sizes. Most of a line's load is
coupling to the other lines, which the 0.66 um pitch lowers only a little,
so the predecoder's output inverter (4.2 um pMOS) and NAND3 (two nMOS stacks)
are sized for 26 fF, and the row's NAND2 has two nMOS stacks to turn the
driver on faster after its slow input edge. On the bench's own deck with the
extracted netlist of this run (slow corner, 0 C, ngspice), WLEN to the NAND3
output takes about 0.14 ns, to the predecode line 0.12 ns, to wlb 0.10 ns and
to the word line 0.13 ns, each between crossings of 0.54 V.

The word line ends more slowly than it starts, because after WLEN falls only
the NAND3's EN pMOS lifts its output and only the output inverter's small
nMOS clears the line. On the same deck the word line falls 0.75 ns after
WLEN. Note that this end sets the access bench's word-line margin:
``signoff sim signoff/horam.toml access --corner slow --at temp=0,85``
(extracted decoder and column) gives 1.31 ns at 0 C and 1.09 ns at 85 C,
against at least 1 ns.

Timing block layout
-------------------

The timing block (``horam_timing``) is drawn by ``layout/horam_timing.py`` as
two rows of devices, 20.76 x 12.00 um, back to back on one VDDP tie row at
y = 6, each with its VSS tie rail at the outer edge. Coordinates below are the
block's own. Row A (lower) holds the delay line, the web and rd inverters, the
rdb NAND2 and the wpb NAND2. Row B (upper, mirrored) holds the access-enable
NAND2 and the PRE_N driver, the SAE NAND3 and driver, the word-line-enable
gate, the WLEN inverter and the WPULSE driver.

Each gate is a group of one nMOS and one pMOS strip with shared vertical
gates. Diffusion between two gates is 0.7 um long and at a strip's end
0.5 um, so that a gate contact centred on its gate clears a Metal1 strap or a
Metal2 riser on either side by the Metal2 pitch. An output crosses from the
nMOS to the pMOS strip on a Metal1 strap, and a NAND's far pMOS drain joins
it on a Metal1 link under the gate contacts. Every net that leaves its group
rises on Metal2 to a Metal3 track of its own between the rows. The script
orders the tracks so that where a riser from row A passes close to one from
row B, the row A net's track lies lower, and it stops with an error if the
order would be cyclic or two risers of one row come too close. The delay
line keeps the footprint of 0.5 um gates whatever its length, so the rest of
row A stays in place when the line is trimmed.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Metal
     - Place
   * - CLK, CS, WE
     - Metal3
     - left edge, each on its own track (y = 3.3 to 7.8, set by the track
       order)
   * - VSS, VDDP
     - Metal3
     - left edge, y = 0.25 and 2.8, for the margin's lines
   * - PRE_N, SAE, WPULSE
     - Metal3
     - right edge, y = 11.0, 10.55 and 10.1
   * - WLEN
     - Metal2
     - top edge, above the WLEN inverter

The block does not fit the floorplan's 14.5 um. The relaxed diffusion
lengths cost about 6 um of width, so the left strip grows by that much.

The drawn wiring slows the delay line by about a third. With 0.5 um stages,
CLK to SAE at the slow corner and 0 C is 1.48 ns on the schematic and
1.97 ns on the extracted block (``signoff sim signoff/horam_timing.toml
timing_wlen --corner slow --at temp=0``, with and without ``--schematic``),
which gave 312 mV of bit-line split at SAE in the access bench. The stages'
length is therefore set on the drawn block, at 0.45 um.

The block's own row bounds WLEN falling before CLK falls, the earlier of a
read and a write. ``signoff run signoff/horam_timing.toml`` (extracted block,
outputs loaded with the columns' drawn loads and the two predecoders) gives
2.24 ns at 0 C and 1.87 ns at 85 C, both in the write, against 1.5 ns. The
same run passes DRC, LVS and extraction, and ``layout/rules.py`` gives a tie
distance of 1.85 um.

Header layout
-------------

The header (``horam_header``) is drawn by ``layout/horam_header.py`` as the
strip under the periphery, 117 x 7.8 um. Its 200 um switch is ten segments of
four hv pMOS fingers (5 x 0.45 um) and its decap five lv nMOS of 4 x 5 um.
Each sits under its own column (x = 17 + 6.25 i), switches under columns 0,
1, 3, 4, 6, 7, 9, 10, 12 and 13 and decaps under 2, 5, 8, 11 and 14, so that
every Via1 and Via2 lands between the column's Q and D tracks
(x + 2.36 to x + 4.72), and the strip's Metal2 stays clear of them.

Four Metal3 lines run the whole strip and carry its ports, labelled at the
left end: VSS (y = 0.1 to 0.5, over the substrate ties), PD (0.85 to 1.35,
the switch gates' line), VDDP (1.65 to 5.6, the drains and the decap gates)
and VDD (6.0 to 7.85, the sources and the N-well ties). Each segment's gates
are joined by a poly bar under the fingers, its sources run up to the N-well
tie row at y = 7.31, and its drains rise to the VDDP line through three vias
each. The ThickGateOx ends at y = 7.04 and the N-well at 7.85.

The header's row bounds its mean drop on VDDP at the slow corner under a
stated current: what the header drew from VDD in a hand run of the power
deck at ss, 1.08 V, 0 C with every drawn block extracted (120 uA mean,
0.59 mA peak over one write and one read), repeated in
``benches/header_drop.sp``. ``signoff run signoff/horam_header.toml`` gives
16.3 mV against 30 mV (extracted header; the peak is 79 mV, because the rest
of VDDP's capacitance is not in that bench), and the hand run itself had a
mean drop of 16.5 mV. The same run passes DRC, LVS and extraction, and
``layout/rules.py`` gives a tie distance of 4.55 um.

Extraction gives capacitance only, so the straps' resistance is estimated
by hand, with the high-end values of the kit's Magic extraction file
(Metal1 0.135 and Metal3 0.103 ohm a square, 22 ohm a diffusion contact,
20 ohm a Via1 or Via2). A segment's current passes three stacked vias
(13 ohm together), the source bar and straps (about 0.5 ohm), 42 source and
28 drain contacts (about 1.4 ohm) and six stacked vias to VDDP (7 ohm), about
22 ohm in all. Ten segments share the current, so 120 uA adds about 0.3 mV
to the mean drop and the 0.59 mA peak about 1.3 mV. The Metal3 lines add
microvolts between the top's straps, which land at every pair of columns.

Column layout
-------------

The column (``horam_column``) is drawn by ``layout/horam_column.py``, one
klayout.db script under the kit's ordinary logic rules with no SRAM rule
relaxations. It holds 16 bitcells between two tie rows and, below them, the
write driver, the precharge and equaliser and the sense amplifier. Sixteen
columns are placed side by side in the macro at the column pitch, without
mirroring. You build it with ``make layout``, which runs
``$PYTHON_EXE layout/horam_column.py build/gds/horam_column.gds`` and prints the
column's size.

Figures marked *drawn* come from the column as drawn, on the working tree of
2026-12-25: ``signoff run signoff/horam_column.toml --only drc,lvs,pex -j 2`` and
``signoff extract signoff/horam_column.toml horam_column``, which writes the
extracted netlist ``build/extracted/horam_column.spice``. Figures marked
*prototype* come from the first bitcell, pair, 2 by 2 block and 16-row slice
(kit decks ``ihp-sg13g2.drc`` and ``sg13g2_maximal.drc``, flat mode, one thread,
and ``signoff run --only drc,lvs`` and ``signoff extract`` on a scratch
configuration, in a copy of commit 1cccfa6). The column script draws the same
cell. Figures marked *estimate* belong to blocks that are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result (*drawn*)
   * - drc
     - pass, no violation
   * - lvs
     - pass, 160 devices and 25 ports match
   * - pex
     - pass, 98.5 fF of wiring, 165 devices in the extracted netlist (the
       tail and the two latch pairs are drawn as fingers)
   * - ``layout/rules.py``
     - tie distance 14.41 um (LU.b, at most 20 um), Metal1 wide space
       0.830 um (M1.e, at least 0.22 um), all figures met

The kit's DRC deck judges the layout in sign-off. Two of the kit's rules are
also measured by the project's own script, ``layout/rules.py`` (``make
rules``, run by CI on the built column): the largest distance from any part
of an N+ area outside an N-well to a substrate tie with a contact (LU.b), and
the smallest space beside a wide line over a parallel run on Metal1 to Metal5
and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). It prints each figure with its
rule and exits non-zero on a violation or on a layout that it cannot measure.
On small test layouts (``tests/test_rules.py``) the kit's deck flags M2.e for
a narrow neighbour at 0.23 um, as the script does, but it does not flag two
wide Metal2 lines 0.23 um apart, nor a notch of one polygon beside its wide
part. The script flags both. The column has no Metal2 or Metal3 line wider
than 0.39 um, so those rules have no figure on it.

Bitcell
~~~~~~~

The cell is 6.25 um wide and 1.75 um high (10.9 um2, *prototype*). It is
point symmetric: the right half is the left half turned by 180 degrees about
the cell centre. Every active strip runs vertically and every gate
horizontally, parallel to the word line.

::

    x (um)  0   0.34-0.79   1.01   1.62    2.08   2.85  3.40   4.17   4.63   5.24   5.46-5.91  6.25
            |   access      WL     stack   NWell  pull-ups     NWell  stack  WL     access     |
            |   hv nMOS     cont   2x lv   edge   hv pMOS      edge   2x lv  cont   hv nMOS    |
            |<- TGO 0-1.15 ->|                |<- TGO 2.20-4.05 ->|                |<- TGO 5.10-6.25

    y 1.75  rails of the right half (BLB, VSS, VDD contacts), shared with the cell above
    y 0.88  storage node q (left) and qb (right) on Metal1
    y 0.22  gate row of the left inverter (qb), 0.19 for the access gate
    y 0.00  rails of the left half (BL, VSS, VDD contacts), shared with the cell below

The width is set by the thick-oxide and well rules across one half:

* The access device (0.45 um) sits 0.34 um from the cell edge, so the thick
  oxide reaches the edge with 0.34 um over the gate (TGO.c).
* Its word-line poly contact sits beside it, 0.18 um of poly space from the
  pull-down fingers.
* The thick oxide covers the access device by 0.27 um and stays 0.27 um from
  the thin pull-down stack (TGO.a, TGO.b).
* The N-well stays 0.31 um from the stack (NW.d) and covers the thick
  pull-up by 0.62 um (NW.c1).
* The two pull-ups are 0.55 um apart, which holds the cross-coupling
  contacts.

The height is set by the cross coupling. Each inverter's gate poly runs from
its stack through its own pull-up and ends in a poly contact under the other
half's pull-up, 0.14 um from that pull-up's active (Cnt.e). The two gate rows
must pass each other at different heights, and the second row must clear the
first half's pull-up by 0.07 um (Gat.d). This gives 1.71 um, rounded up to
1.75 um.

The pull-down stack is one active strip with two fingers of one poly fork
(notch 0.18 um), so the middle node (mq) has no contact. The stack and the
pull-up are 0.2 um and 0.15 um wide at the gate and widen to 0.30 um at their
contacts. The widening must stay 0.07 um from the gate (Gat.d), which moves
the gates 0.22 um from the rail contact instead of the 0.19 um that Cnt.f
alone allows.

Rows are mirrored in pairs about their rail edges. Two mirrored cells share
the BL and BLB contacts, the VSS contacts of the stacks and the VDD contacts
of the pull-ups. The pairs do not make the two bit lines equal. BLB is shared
inside each pair, so it has 8 contacts, all shared. BL is shared between pairs,
so it has 9, and the two at the array ends are unshared. BL therefore carries
about 0.11 fF more drain junction than BLB (a shared contact is 0.086 um2 of
drain a cell, an unshared one 0.153 um2). At the other edge the storage-node
active areas of the two cells are 1.44 um apart.

Wiring
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 18 14 48

   * - Net
     - Layer
     - Direction
     - Place
   * - BL, BLB
     - Metal2, 0.24 um
     - vertical
     - x = 0.565 and 5.685 um, over the access devices, from the top cell
       through the write driver to the precharge and isolation strips
   * - VSS (array)
     - Metal2, 0.24 um
     - vertical
     - x = 1.62 and 4.63 um, over the stacks, down into the write driver
   * - VDD
     - Metal2, 0.24 um
     - vertical
     - x = 2.85 and 3.40 um, over the pull-ups
   * - VDD, VSS straps
     - Metal3, 0.30 um
     - horizontal
     - in each tie row, edge to edge, joining both halves and the
       neighbouring columns
   * - WL0 to WL15
     - Metal3, 0.29 um
     - horizontal
     - at mid height of each cell, edge to edge; a poly, Metal1, Metal2 and
       Metal3 stack at x = 1.01 and 5.24 um
   * - q, qb
     - Metal1
     - horizontal
     - inside the cell only
   * - sl, slb
     - Metal2, 0.2 um
     - vertical
     - x = 1.555 and 4.695 um, from the isolation devices through both latch
       pairs to the latch-node inverters
   * - D, db
     - Metal2, 0.2 um
     - vertical
     - D at x = 5.18 um from the bottom edge to the write driver; db at
       x = 1.07 um from the data inverter to the write driver, reaching it
       across row A on Metal3
   * - Q
     - Metal2, 0.2 um
     - vertical
     - x = 1.90 um, from the keeper and output driver to the bottom edge
   * - PRE_N, SAE, WPULSE, PD
     - Metal3, 0.2 um
     - horizontal
     - over the periphery, edge to edge; SAE has two more lines, under the
       tail and in row B, joined on Metal2 at x = 0.565 and 3.125 um
   * - VDDP, VSS (periphery)
     - Metal3, 0.2 to 0.28 um
     - horizontal
     - over each tie row, edge to edge, joined inside the column on Metal2
       (VSS at x = 2.1, 4.15 and 0.565 um, VDDP at x = 3.125 and 5.685 um)

Metal4 and above are left free for the macro's supply grid. Every port is
labelled on its metal in the top cell (text on 10/25 and 30/25), and BL and
BLB are labelled as well.

Thick oxide, wells and ties
~~~~~~~~~~~~~~~~~~~~~~~~~~~

ThickGateOx is drawn in the array as three vertical stripes that run through
all 16 rows and both tie rows (x = 0 to 1.15, 2.20 to 4.05 and 5.10 to
6.25 um), so neighbouring rows need no oxide spacing. The stripes inside a cell
are 1.05 um apart (TGO.e needs 0.86 um). The edge stripes touch the cell edge
and merge with those of the neighbouring column into one 2.30 um stripe. The
N-well of the pull-ups is one vertical stripe (x = 2.08 to 4.17 um) on VDD, and
pSD covers x = 2.37 to 3.88 um, which gives the hv pull-up gate the 0.40 um of
pSD.i1.

The array has a tie row at each end, 1.30 um high. It holds a substrate tie
(0.30 by 0.45 um of P+ with one contact) under each VSS track, an N-well tie
(0.45 by 0.30 um with one contact) between the VDD tracks, and the Metal3 VDD
and VSS straps. The substrate ties are outside the thick oxide, the N-well tie
is inside it, which is why the N-well must reach 0.62 um below it (NW.e1) and
sets the tie row's height.

The periphery has two VDDP N-wells, each edge to edge so that it merges with
the neighbouring column's. The upper one starts 2.55 um below the array, which
keeps it 0.24 um from the write driver's substrate ties (NW.f) and more than
1.8 um from the array's VDD well (NW.b1). Every periphery band has its own row
of ties with a contact about every 0.5 um. The only thick-oxide device in the
periphery, the hv Q clamp, sits in its own ThickGateOx island of 1.35 by
1.67 um, which covers its active by 0.27 um and its gate by 0.34 um (TGO.a,
TGO.c). The island is far more than 0.86 um from any other thick oxide, and the
clamp's active is 0.63 um from the VDDP well (NW.d1 needs 0.62 um).

With the array's tie rows at both ends and the periphery's rows, the farthest
N+ area lies 14.41 um from a substrate tie with a contact (LU.b allows 20 um;
*drawn*, ``$PYTHON_EXE layout/rules.py build/gds/horam_column.gds``). A tie row
in the middle of the array is not needed. If the array grows to 64 rows, it
needs one every 20 rows.

Periphery
~~~~~~~~~

The periphery is stacked under the array, in this order from the array down:

.. list-table::
   :header-rows: 1
   :widths: 26 56 18

   * - Band
     - Contents
     - Height (*drawn*)
   * - Write driver, P-well
     - one stack under each bit line (bit line, WPULSE, data, VSS), the
       WPULSE gate line across both, substrate ties; it fills the 1.8 um
       that separates the two wells
     - 2.55 um
   * - VDDP well
     - N-well ties, a strip under each bit line (VDDP, PRE_N, bit line, SAE,
       latch node) holding the precharge and isolation devices, the
       equaliser between them, the pMOS latch pair
     - 5.55 um
   * - P-well
     - nMOS latch pair, tail, substrate ties
     - 7.40 um
   * - Logic rows
     - row A (nMOS above pMOS): keeper, latch-node inverters, data inverter;
       N-well ties shared with row B; row B (pMOS above nMOS): output
       drivers and gated NAND; the hv Q clamp in its island; substrate ties
     - 8.11 um
   * - Total
     -
     - 23.61 um

The data inverter (xdbp 0.6 um, xdbn 0.3 um) sits at the right end of row A,
xdbp in the VDDP well that rows A and B share. D arrives on its Metal2 track
at x = 5.18 um, which runs from the bottom edge past row A to the BLB-side
stack's gate. The inverter's output db goes across row A on Metal3 to its own
track at x = 1.07 um and up to the BL-side stack's gate.

D and db run beside the latch-node tracks and couple about 1.8 fF into sl
and slb (*drawn*). This is harmless, because D only changes while CLK is low,
when the precharge holds both bit lines and the isolation devices hold sl and
slb to them.

Sense amplifier matching
~~~~~~~~~~~~~~~~~~~~~~~~

The decision pair (two lv nMOS, W 2 um, L 0.2 um) is drawn as two strips
cross-coupled, A B over B A. Each strip holds one 1 um finger of each device,
with the tail node in the middle of the strip and the drains, sl and slb, at
its ends. sl and slb therefore carry the same diffusion. The pMOS pair (W
0.6 um) is drawn the same way with 0.3 um fingers, with VDDP in the middle of
each strip. The tail (2 um) is two 1 um fingers under the pair, symmetric
about the column's centre line.

The end dummies are poly lines on field oxide, 0.07 um beyond each strip end
(Gat.d). They are tied to VSS beside the nMOS pair and to VDDP beside the
pMOS pair. A dummy transistor does not work here. One gated by a supply stays
in the LVS comparison, because LVS drops only devices whose drain, gate and
source share one net. One with all its terminals on sl or slb is dropped, but
Magic gives its source the node's whole metal area as junction (6.1 um2 on sl
and 5.4 um2 on slb in a trial extraction), which would load the extracted
latch nodes wrongly.

Each strip's gates are contacted on two levels beside it, one near and one
far. The second strip is routed as the mirror image of the first, so sl and
slb each take one near and one far level and cross to their tracks on Metal3.
BL and BLB reach the latch through mirror-image isolation devices, and both
bit lines keep the same length and neighbours from the top cell to the
isolation devices. The extracted wiring is 8.74 fF on sl and 8.66 fF on slb
(*drawn*).

Column size and loads
~~~~~~~~~~~~~~~~~~~~~

The column is 6.25 um wide and 54.21 um high: 30.6 um of array and tie rows
and 23.61 um of periphery (*drawn*). Sixteen columns are 100 um wide. Two
abutted columns pass the kit's decks with no error (*drawn*, a scratch GDS of
two instances, both decks, flat mode, one thread).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Load
     - Schematic estimate
     - Drawn
     - Source
   * - Bit line, wire, top cell to the isolation devices
     - 9 fF
     - BL 8.07 fF, BLB 7.99 fF
     - *drawn*, ``signoff extract``; about 3.2 fF of it is coupling to the
       word lines
   * - Word line, wire, a column
     - 1 fF
     - 1.75 fF (1.78 fF for WL0 and WL15)
     - *drawn*, same run; coupling to BL, BLB, VSS, VDD and the neighbouring
       word lines included
   * - Latch node, wire
     -
     - sl 8.74 fF, slb 8.66 fF
     - *drawn*, same run

The word line is 75% above the schematic's estimate, so its 16 columns carry
about 28 fF of wire instead of 16 fF. With the 32 access gates (about 21 fF at
ss, 1.08 V) and the driver's drains (about 2.6 fF) that is about 52 fF, inside
the 60 fF budget of the word-line driver (*estimate*, one-device operating
points). The access bench on the extracted column is the check that the
driver is fast enough (see the README).

The column's schematic carries no wire load of its own any more, because LVS
refuses ideal elements and extraction now gives the wiring. The macro's top
(``cells/horam.spice``) keeps an estimate only for the stubs of PRE_N, SAE and
WPULSE from the timing block to column 0, and the decoder keeps its
predecode-wire estimates, since neither is drawn.

The extracted netlist keeps the schematic's net names, with an instance's net
written as instance_net. The storage nodes of cell 5 are ``xcell5_q`` and
``xcell5_qb``, the latch nodes ``xsense_sl`` and ``xsense_slb``, and the bit
lines ``bl`` and ``blb`` (in lower case).

Abutment
~~~~~~~~

Columns abut without mirroring, at 6.25 um. In the array only ThickGateOx and
the horizontal Metal3 lines touch the vertical edges. In the periphery the
VDDP N-wells, the pSD of the precharge and isolation strips and the Metal3
lines also touch them, and each merges with the same shape of the neighbouring
column. Nothing else comes closer to an edge than 0.09 um (poly) or 0.27 um
(active), so poly, active and Metal1 to Metal2 keep their spacing across the
boundary. Mirrored placement of the array is also legal, because the edge
stripes of thick oxide are the same on both sides.

Word-line pitch
~~~~~~~~~~~~~~~

The word-line pitch is the cell height, 1.75 um. A row driver
(``horam_row``) with its devices in a line along x and their widths along y
needs fingers short enough to leave the active spacing between rows. The
driver pMOS (2.5 um) fits as four fingers of 0.625 um and the driver nMOS
(1 um) as two fingers of 0.5 um. The alternative is to place two rows'
drivers side by side at a 3.5 um pitch. Both are *estimates*, because the
decoder is not drawn yet. The pMOS sit in one VDDP N-well stripe that runs
along all 16 drivers, and the nMOS and the clamp sit in a P-well stripe beside
it. The eight predecoder outputs run vertically on Metal2 beside the drivers.

Drawing method
~~~~~~~~~~~~~~

Every device is drawn as rectangles on the kit's layers, which gives the cell
its dogbone contacts and its forked pull-down poly, and the keeper its
0.15 um device. The kit's PCells (library SG13_dev) also load from
``$PYTHON_EXE`` when ``pya`` is mapped to ``klayout.db`` and the kit's
``pycell4klayout-api`` is on the path, but the column does not use them. Magic
extracts the devices with the right model names and sizes (for example
sg13_hv_nmos W 0.45 L 0.45, sg13_hv_pmos W 0.15 L 0.40 and sg13_lv_nmos W 0.2
L 0.13 in the cell, and sg13_hv_nmos W 0.5 L 0.45 for the Q clamp).

``layout/plot_column.py`` writes a layer view of the column, with its lower
and upper halves side by side (``doc/horam_column.png``, from the working
tree's GDS):
``$PYTHON_EXE layout/plot_column.py build/gds/horam_column.gds doc/horam_column.png``.

.. image:: horam_column.png

Rules met in the layout
~~~~~~~~~~~~~~~~~~~~~~~

These rules failed on first drawing and set the geometry above:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rule
     - Fix
   * - Gat.d
     - active widened for a contact must stay 0.07 um from the gate; the same
       rule places the precharge strip's step to 1.0 um and the dummy poly
   * - M1.b
     - a cross-coupling stub must stay 0.18 um from the facing rail pad,
       corners included
   * - M1.d, V1.c1
     - a Metal1 pad is at least 0.09 um2 and covers Via1 by 0.05 um on two
       opposite sides (0.29 by 0.32 um)
   * - M1.d, M2.d
     - a stacked Via1 and Via2 with no wire needs 0.30 by 0.32 um of Metal1
       and 0.144 um2 of Metal2
   * - Act.d, pSD.k
     - a tie is at least 0.122 um2 of active and 0.25 um2 of pSD
   * - Cnt.b, Cnt.c
     - a 0.45 by 0.30 um tie holds one contact, not two
   * - V1.b, M3.b
     - a tie row's vias keep 0.22 um from the cell's rail vias, and its two
       Metal3 straps 0.21 um apart
   * - Gat.b
     - a gate contact in row B must stay 0.18 um from the next gate, which
       widens the middle of the output and NAND strips to 0.40 and 0.43 um
   * - NW.c
     - the keeper's pMOS must sit 0.31 um inside the well at the column
       edge
   * - pSD.b
     - the pSD of neighbouring pMOS strips is merged, not left 0.2 um apart
   * - LVS
     - the two halves' rails met only through the wells until the tie row
       joined them on Metal3
