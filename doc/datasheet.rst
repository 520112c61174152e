Horam datasheet
===============

Horam is a 256-bit SRAM hard macro, 16 words of 16 bits, in IHP SG13G2 at
1.2 V. It is meant for the always-on retention domain of an accelerator tile.
In power-down the array stays on VDD and keeps its data while a thick-oxide
pMOS header cuts off the periphery, and the macro wakes within two cycles of
a 100 MHz clock. Every bit is a half-stacked cell, in which each pull-down of
the cross-coupled pair is two series sg13_lv nMOS and the pull-ups and access
devices are single thick-oxide devices. The off stack reverse-biases its own
middle node, which lowers the hold leakage at the cost of some read margin.

The macro has one word to a row and no column multiplexer. Each of the 16
columns has its own precharge and equaliser, nMOS write driver and latch-type
sense amplifier with an output latch. A static decoder selects one of 16 word
lines, and a static timing block makes the word-line pulse, precharge, sense
enable and write pulse from CLK, CS and WE. Nothing is trimmed. The
SystemVerilog controller ``horam_ctrl`` (``rtl/horam_ctrl.sv``) registers
requests, drives the macro pins, captures Q, and sequences power-down and
wake-up. You can use the macro without it, but you must then keep the pin
rules below.

::

    CLK CS WE A[3:0]           D[15:0]                       PD (retention domain)
      |   |  |   |                |                             |
    +-v---v--v-+ |                |                      +------v------+
    |  timing  | |                |               VDD -->| header (hv) |--> VDDP
    +----------+ |                |                      +-------------+
      | WLEN PRE_N SAE WPULSE     |
    +-v----------v---+   +--------v-------------------------------------+
    | predecoders    |   | column 0 .. 15                               |
    | 16 x NAND2,    |WL | precharge+equaliser  16 half-stacked cells   |
    | WL driver,     |-->| write driver (nMOS)  sense amp + isolation   |
    | WL clamp (PD)  |   | output latch, Q clamp (PD)                   |
    +----------------+   +-----------------------------------------------+
                                            |
                                         Q[15:0]

The array and the header sit on VDD. The decoder, timing, precharge, write
drivers and sense amplifiers sit on VDDP, the header's drain, which has no
pin. The whole macro is drawn: 123.5 by 62.31 um, 7,695 um2, or 30.1 um2 a
bit (``signoff run signoff/horam_macro.toml``, figure horam.area_um2).

Pins
----

Every level lies between VSS and VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - Array supply and the source of the header. Standby current is the
       current into VDD and every input pin.
   * - PD
     - in
     - 1 turns the header off, releases the bit lines and clamps the word
       lines and Q low. Drive it from the retention domain, with a kit
       cell of strength 4 or more, because it carries the header gate
       and 32 clamps (about 0.55 pF).
   * - CLK
     - in
     - An access starts at the rising edge.
   * - CS
     - in
     - Access enable. Set up before CLK rises and held while CLK is high.
   * - WE
     - in
     - 1 writes D, 0 reads. Same timing as CS.
   * - A0 to A3
     - in
     - Word address. Same timing as CS.
   * - D0 to D15
     - in
     - Write data. Same timing as CS.
   * - Q0 to Q15
     - out
     - Read data, valid t_acc after CLK rises and held until the next read.
       Low while PD is high.

The controller's ports are these:

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - Clock and active-low reset (see Reset below).
   * - sleep
     - in
     - 1 requests power-down. mem_pd rises once no access or capture is in
       flight.
   * - req, we, addr[3:0], wdata[15:0]
     - in
     - One request a cycle while ready is 1.
   * - ready
     - out
     - 1 while a request can be taken, which is whenever rst_n is high and
       sleep is low, so it is already 1 in the last power-down cycle.
   * - rdata[15:0], rvalid
     - out
     - Read data, two rising edges after the edge that takes its request.
   * - mem_pd, mem_cs, mem_we, mem_a[3:0], mem_d[15:0]
     - out
     - To the macro pins PD, CS, WE, A0 to A3 and D0 to D15.
   * - mem_q[15:0]
     - in
     - From the macro pins Q0 to Q15.

Size and pin positions
----------------------

The macro is a CLASS BLOCK abstract of 123.5 by 62.31 um in
``build/lef/horam.lef``, written by ``make layout`` from the same script as
its GDS. The origin is the lower left corner. Positions below are the pin
shapes in the LEF, in um. Metal1 to Metal4 are obstructed over the whole
macro outside the pins, and Metal5 and the top metals are free, so a tile
routes over the macro on Metal5 and above and feeds VDD and VSS from there.
Keep a placement halo around the macro, because its blocks reach its edges.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 56

   * - Pin
     - Layer
     - Edge
     - Shape
   * - A1, A0, A3, A2
     - Metal3
     - left
     - x = 0 to 0.4, 0.2 um high, lower edges at y = 20.71, 23.05,
       26.21 and 28.55
   * - WE, CS, CLK
     - Metal3
     - left
     - x = 0 to 0.4, 0.2 um high, lower edges at y = 11.30, 11.80 and
       12.80
   * - PD
     - Metal4
     - left
     - x = 0 to 0.3, y = 0 to 1.0, on the PD line that runs up the left
       edge
   * - Q i
     - Metal2
     - lower
     - x = 25.30 + 6.25 i to 25.50 + 6.25 i, y = 0 to 0.5
   * - D i
     - Metal2
     - lower
     - x = 28.58 + 6.25 i to 28.78 + 6.25 i, y = 0 to 0.5
   * - VSS
     - Metal4
     - all of its height
     - eight straps 1 um wide at x = 25.1 + 12.5 k (k = 0 to 7), y = 0
       to 62.31
   * - VDD
     - Metal4
     - all of its height
     - eight straps 1 um wide at x = 26.7 + 12.5 k, y = 0 to 62.31

Operation
---------

The controller samples a request at a rising edge of clk and drives CS, WE,
A and D for it at the next falling edge. The access runs in the following
cycle. At its rising edge the precharge lets go and the word line rises. A
write pulls one bit line of each column low, and a read fires the sense
amplifiers from a delay line. The word line falls before CLK falls at every
corner, and SAE falls with CLK. At the next rising edge the controller
captures Q into rdata.

In a read that flips every bit at fast (ff, 1.32 V, 0 C), Q keeps its
previous value until 1.05 ns after CLK rises at the pin, when its first bit
leaves its rail by 10%, and its slowest bit settles at 1.26 ns; at fast and
85 C these are 1.18 and 1.40 ns (``t_first_ns`` and ``t_access_ns``,
``signoff sim signoff/horam_macro.toml access --corner fast`` on commit
0444bbb, macro extracted in one piece, one run without mismatch). The
controller's constraints take Q as unchanged for 1.0 ns after the edge, which
leaves 51 ps for CLK to reach the macro ahead of the controller's clock.

No setup or hold time of the input pins has been characterised. The benches
drive CS, WE, A and D at the falling edge, 5 ns before the rising edge, and
hold them until the next falling edge. Every figure was taken at 100 MHz with
a 50% duty cycle, and a shorter high phase of CLK is not covered, because SAE
ends when CLK falls.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 85 C
   * - Clock
     - 100 MHz, 50% duty cycle
   * - Pin drivers in the benches
     - CLK through 50 ohm and ``sg13g2_buf_8``, PD through ``sg13g2_inv_4``
       (``sg13g2_buf_4`` in the access bench), the other inputs through
       ``sg13g2_buf_2``
   * - Q load in the benches
     - ``sg13g2_buf_1`` and 10 fF of wire on each pin

Sign-off judges the macro at five corners:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
   * - typical
     - tt
     - 1.20 V
     - 27 C
   * - slow
     - ss
     - 1.08 V
     - 0 C
   * - fast
     - ff
     - 1.32 V
     - 0 C
   * - sf
     - sf
     - 1.08 V
     - 85 C
   * - fs
     - fs
     - 1.32 V
     - 85 C

A row that the specification sets elsewhere carries its own supply or
temperature, which the Corner column of the results gives. Each block's
shortest bench was also run at the crossings of the supply and temperature
ranges, and every run met its row (``doc/corners.rst``).

Results
-------

The runs named in the tables are these:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Command
   * - CI
     - the clean-clone ``.ci/run`` of commit 87bd2e0, whose
       ``signoff run`` of each configuration ended SIGNOFF PASS; the
       configuration is named where it is not ``signoff/horam.toml``
   * - release
     - ``signoff run signoff/horam.toml --release`` on commit e0b7653, which
       ended SIGNOFF PASS
   * - column
     - ``signoff run signoff/horam_column.toml --release`` on commit
       e0b7653, which ended SIGNOFF PASS
   * - plots
     - ``make datasheet-plots`` on the working tree after commit 46a48c6,
       which runs the three ``signoff sim`` commands named in the captions
       and the controller in Icarus

Every macro bench simulates 16 copies of the extracted column (capacitance
only) with the extracted decoder, timing block and header, and estimates
only the top's own wires. ``signoff/horam_macro.toml`` extracts the whole
macro in one piece for read access and for active power with every bit
changing. The cell and sense-amplifier mismatch
benches run on the schematic cell and amplifier. signoff labels every figure
of the macro configuration "on the schematic", because that configuration
reads no layout of the top, so the Source column says what was extracted.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 20 14

   * - Row
     - Limit
     - Value (worst)
     - Corner
     - Source
     - Run
   * - pattern_typical (bit errors)
     - 0
     - 0
     - typical
     - every block extracted
     - CI
   * - pattern (bit errors)
     - 0
     - 0
     - every corner
     - every block extracted
     - CI
   * - standby, standby_stretch (nA, VDD and every input pin)
     - at most 200 (stretch 100)
     - 63.84
     - fast, 85 C
     - every block extracted
     - CI
   * - read_access (ns)
     - at most 6
     - 2.98 (2.86 at 0 C)
     - slow, 85 C
     - every block extracted, top wires estimated
     - CI
   * - read_access, whole macro (ns)
     - at most 6
     - 3.02 (2.91 at 0 C)
     - slow, 85 C
     - fully extracted macro
     - CI, horam_macro
   * - wake (ns)
     - at most 20
     - 12.58
     - slow
     - every block extracted
     - CI
   * - read_snm (mV, mean minus 3 sigma)
     - at least 40
     - 178.7
     - fs, 1.08 V
     - schematic cell
     - CI
   * - write_margin (mV, mean minus 3 sigma)
     - at least 100
     - 197.6
     - sf, 1.08 V, 0 C
     - schematic cell
     - CI
   * - active_power (uW, write and read alternating at 100 MHz, 12 of the
       16 D and Q bits changing at each access)
     - at most 200
     - 186.7
     - typical
     - every block extracted, top wires estimated
     - CI
   * - active_power_flip (uW, as active_power with all 16 D and Q bits
       changing at each access, project row)
     - at most 200
     - 194.1
     - typical
     - fully extracted macro
     - CI, horam_macro
   * - sense_offset (mV, sigma, project row)
     - at most 15
     - 10.82
     - slow
     - schematic amplifier, SAE loaded with 250 fF
     - CI
   * - bit_line_split (mV, project row)
     - at least 150 (stretch at most 250)
     - 214.5
     - slow, 0 C
     - every block extracted
     - CI
   * - wl_margin (ns, project row)
     - at least 1
     - 1.09
     - slow, 85 C
     - every block extracted
     - CI
   * - retention (flipped bits, project row)
     - 0
     - 0
     - every corner, 85 C
     - every block extracted
     - CI
   * - wake_inrush (mA, project row)
     - at most 6
     - 3.60
     - fast
     - every block extracted
     - CI
   * - sense_time (ns, project row)
     - at most 0.5
     - 0.421
     - slow
     - schematic amplifier, SAE loaded with the drawn wire of 15 columns
     - CI
   * - model_standby (%, model against transistors)
     - at most 20
     - 7.80 (0.49 to 7.80), the prediction with the compared point left out of the fit
     - slow
     - model; every block extracted
     - CI
   * - model_standby_fast (%, project row)
     - at most 20
     - 6.13
     - fast
     - model; every block extracted
     - CI
   * - controller_bench (failed checks)
     - 0
     - 0
     -
     - controller RTL
     - release
   * - controller_reset (unknown outputs)
     - 0
     - 0
     -
     - controller RTL
     - release
   * - flow_route (violations)
     - 0
     - 0
     -
     - controller layout
     - release
   * - flow_slack_slow (ns, 5% derate)
     - at least 0
     - 0.275 (hold)
     - slow
     - controller layout, extracted
     - release
   * - flow_slack_fast (ns, 5% derate)
     - at least 0
     - 0.112 (hold)
     - fast
     - controller layout, extracted
     - release

The mismatch rows take 30 samples with fixed seeds at each corner. Read
access runs from CLK at the macro pin (50%) to the slowest Q bit within 10%
of its rail. The wake time runs from PD falling (50%) to the last bit of the
first word read reaching its value, and counts only if all 16 words read
right afterwards.

Wake-up
-------

The controller wakes the macro when you lower sleep. ready rises with it, so
the request that you give in that cycle is taken on the edge that lowers PD.
CS stays low for the whole of that cycle, so VDDP and the bit lines have one
full cycle to recover before the first word line rises at the next edge. The
word lines stay low through the ramp because the timing and decoder paths are
static and CS is low.

.. figure:: plots/wake_sequence.png

   Wake-up from the decayed state. The top panel is the controller in RTL
   (``rtl/horam_ctrl.sv`` in Icarus, driven by ``doc/plots/wake_sequence.sv``).
   The lower panels are the transistor simulation of the wake bench at slow
   (extracted column, ``signoff sim signoff/horam.toml wake --corner slow``),
   which starts with VDDP, the bit lines and the sense nodes at 0 V and then
   reads word 15 first. Both share the clock edge that lowers PD as their
   zero.

Times are given from the rising edge that lowers PD, at 100 MHz:

.. list-table::
   :header-rows: 1
   :widths: 36 18 14 32

   * - Step
     - Edge
     - Time
     - Measured at slow (extracted column)
   * - sleep falls, ready rises
     - in cycle -1
     - before 0 ns
     - -10 ns in the bench
   * - Request taken, mem_pd falls
     - rising, cycle 0
     - 0 ns
     - PD at the pin 0.24 ns after CLK
   * - VDDP reaches 0.95 VDD
     -
     -
     - 2.92 ns after PD falls
   * - mem_cs rises for the first access
     - falling, cycle 0
     - 5 ns
     -
   * - First access, word line rises
     - rising, cycle 1
     - 10 ns
     -
   * - Q of the first word valid
     -
     -
     - t_wake 13.45 ns after PD falls
   * - Capture, rdata and rvalid
     - rising, cycle 2
     - 20 ns
     -

The PD, VDDP and t_wake figures come from the plots run (``signoff sim
signoff/horam.toml wake --corner slow``), which gave the same 13.45 ns as
the release run. Over the corners of the release run the wake figures are these:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Range over the corners (release, extracted column)
   * - t_wake (limit 20 ns)
     - 11.69 ns at fast to 13.45 ns at slow
   * - Peak VDD current in the wake cycle, behind 10 ohm of grid
     - 0.95 mA at slow to 3.59 mA at fast
   * - Lowest VDD at the macro pin during the ramp
     - 9.5 mV below VDD at slow to 36 mV at fast
   * - Peak word-line voltage during the ramp
     - 45 to 73 mV
   * - VDDP 1 ns before PD falls (decayed start)
     - -7.9 to 3.0 mV

Because the in-rush flows from the always-on VDD that also holds the array,
budget the 3.59 mA peak in the grid of your retention domain.

Power-down
----------

Raise sleep to enter power-down. The controller raises mem_pd at the next
rising edge once no access or capture is in flight, so PD never rises during
an access or while Q is captured.

Pin levels
~~~~~~~~~~

While PD is high the controller holds WE, A and D low. They change at the
falling edge, so they never move while CLK is high. CS is low already, and the
word lines and Q are clamped low. If you drive the macro yourself, hold these
levels too. A pin left high over the collapsed VDDP drives thin-oxide gates
whose channels sit at 0 V, and that gate current is not in the standby
figure. At these levels the input pins carry 0.80 nA at fast and 85 C, all
of it the gate current of the 16 word-line clamps through PD, and this is
counted in the 63.84 nA (CI).

Clock
~~~~~

CLK may keep running in power-down, because CS is low and a running clock
starts no access. Each rising edge puts 17.75 fC into the CLK pin at fast,
1.32 V and 85 C, or 1.78 uA at 100 MHz (``clk_cost_uA`` of the standby
bench, every block extracted with the top's wires estimated, clean-clone CI
run of commit e86b10e). That charge comes from the supply of your clock
driver, not from VDD, and is 28 times the 63.84 nA standby current. The
standby figure is taken with CLK low, so stop the clock in power-down where
you can.

Reset
-----

rst_n is asynchronous and active low. It forces mem_pd high and mem_cs low at
once, and resets mem_we, mem_a and mem_d at the first falling edge of CLK
after it is asserted, so no address or data pin moves while CLK is high.
mem_we, mem_a and mem_d are therefore unknown from power-up until the first
falling edge after reset. The macro starts no access in that time, because
mem_cs is low and mem_pd high, but the clock must run during reset for the
edge to come. After reset the macro is in power-down, and the first request
follows the wake-up sequence above.

The reset test (``make reset``, ``benches/controller/reset_tb.sv``) checks
that mem_pd, mem_cs and the host-side outputs are known from the assertion of
reset on, and mem_we, mem_a and mem_d from the first falling edge after it,
at power-up with every input unknown and in 40 resets anywhere in the cycle.
It gave 0 unknown outputs.

A reset during an access leaves the word of that access undefined. Write it
again before you read it. The controller's pin behaviour in a reset during a
write with CLK high is tested in Icarus (``tests/test_ctrl_sequences.py``).
No transistor bench applies a reset during an access.

Stability and start-up
----------------------

Horam has no feedback amplifier and no self-biased block, so no stability or
start-up run applies. The wake from the decayed state is the periphery's
start-up, and the wake row covers it at every corner.

Curves
------

.. figure:: plots/model_standby.png

   Standby current against temperature at each corner's own supply. The
   lines are the Python model, fitted at each corner to block runs of the
   schematic cells, and the points are the macro's standby deck on the
   extracted column (``make model-sweeps``, which runs ``signoff sim
   benches/model_sweeps.toml model --corner CORNER --at temp=0,27,55,85``).
   The model stays within 7.8% of the transistors at every point.

.. figure:: plots/butterfly.png

   Read butterfly of the nominal schematic cell at fs, 1.08 V, 85 C, the
   corner of the smallest read_snm, with the largest square of each lobe,
   214.9 mV (``signoff sim signoff/horam.toml rsnm --corner fs --at vdd=1.08
   --samples 0``). The 178.7 mV of the results table is the mean minus three
   sigma of 30 mismatch samples at the same corner (release).

.. figure:: plots/model_bit_failure.png

   Probability that the macro returns a wrong bit, against supply, from the
   Python model of the read-margin spread (30 mismatch samples of the
   schematic cell) and the untrimmed sense-amplifier offset against the
   bit-line split at SAE (slow corner, extracted column), assuming Gaussian
   tails and independent cells (``make model-sweeps``, runs and assumptions
   in ``doc/model.rst``). At 0.8 and 0.9 V the macro does not read at slow,
   0 C.

.. figure:: plots/model_retention.png

   Hold margin (mean minus three sigma of 30 mismatch samples of the
   schematic cell) against array supply at each corner, 0 and 85 C
   (``make model-sweeps``, ``signoff sim benches/model_sweeps.toml hsnm``).
   The data-retention voltage is at most 0.313 V (fs, 0 C), far below the
   1.08 V that the array keeps in power-down.

.. figure:: plots/read_access.png

   Reads of words 5, 6 and 5 at slow and 85 C, the worst case of read access
   (4.02 ns), with the bit lines and Q of column 0 (extracted column,
   ``signoff sim signoff/horam.toml access --corner slow --at temp=85``).

.. figure:: horam_column.png

   The drawn column, lower half left and upper half right, written from the
   built GDS by ``layout/plot_column.py`` (``make column-plot``). The layout is
   described in ``doc/layout.rst``.
