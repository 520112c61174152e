Design review
=============

The plan of Horam was read before any circuit was drawn, by readers who had
no part in it, each hunting one kind of failure. The table below keeps every
finding, its severity, the fix taken into the design and the test or run in
this project that covers it. A second reading of the plan added three cases
(C1 to C3). The schematic macro was then read once more against the
specification and the sign-off command's help (C4 to C11), and the layout plan
of the column was given to a reader who had no part in it, whose findings
that held are C7a to C7e. C12 and C13 came with the controller's own
testbench and the model.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - If ready stays 0 in power-down, the first request is taken one edge
       after PD falls and Q is valid about 23 ns after PD, so the wake row
       fails at every corner.
     - Serious
     - ``ready`` is 1 in the last power-down cycle once ``sleep`` is low,
       and the request taken on the edge that lowers ``mem_pd`` gets the
       first access. t_wake is measured at the macro pins.
     - ``tests/test_ctrl_sequences.py`` (first access within one cycle of PD
       falling); wake bench, row wake.
   * - R2
     - The word-line clamps let go while VDDP ramps from 0 V and the bit
       lines sit at 0 V. A periphery node without a defined state could
       lift a word line and write both nodes of a row low.
     - Serious
     - Timing and decoder paths are static, with no state element, and the
       controller holds CS low for the whole wake cycle.
     - wake bench prints ``wl_peak_mV`` over the ramp and reads all 16 words
       from the decayed state; any word line above VDD/2 outside its access
       counts in ``wordline_errors``.
   * - R3
     - The pattern bench's short power-down never reaches the decayed state,
       and a wake bench that starts from reset starts charged.
     - Serious
     - The wake bench starts from ``.ic`` with VDDP, bit lines and sense
       nodes at 0 V and the cells at checkerboard. The pattern report says
       that its power-down is not the decayed state.
     - wake bench, every corner; the crossing run at ff, 1.08 V, 85 C
       (12.62 ns on the extracted column, ``doc/corners.rst``).
   * - R4
     - The standby budget left out the gate current of the on pull-down
       stack, 512 thin-oxide devices with the full supply across them.
     - Serious
     - Stack devices 0.2 um wide and a gate-current line in the budget. The
       model carries gate current as a term of its own.
     - standby row at fast, 85 C; row ``model_standby``, whose model
       carries the gate current as a term of its own (``doc/model.rst``).
   * - R5
     - The benches alone fill most of the CI time, and each planted fault
       reruns its row at every corner of that row.
     - Serious
     - The planted fault aims at a row with one corner (standby). The
       pattern run is timed and the CPU budget redone from it in the README.
     - ``.ci/run`` prints its wall time.
   * - R6
     - The checkerboard cannot see two rows that alias.
     - Minor
     - The pattern bench prints the largest number of word lines above
       VDD/2 at once.
     - pattern bench, ``max_wordlines_high``; see also C3.
   * - R7
     - Word-line and bit-line loads were under-budgeted.
     - Minor
     - Word line budgeted at 60 fF with its driver sized for it; bit line at
       25 fF with the sense latch node counted.
     - Wire loads in ``cells/horam_column.spice`` and
       ``cells/horam_decoder.spice``; access bench.
   * - R8
     - A 250 mV write-margin target is out of reach with a narrow hv access
       device.
     - Minor
     - Target 150 mV, access device 0.45 um, sf at 0 C sized first.
     - write_margin row, 30 samples at every process corner.
   * - R9
     - A weak buffer on PD (about 0.55 pF) slows the header, and more than
       6 pF on VDDP breaks the wake budget.
     - Minor
     - PD is driven by a kit inverter of strength 4 (``sg13g2_inv_4``), fed
       the inverted PD so that PD is high from the first instant of a run.
       VDDP carries about 1.5 pF of decap.
     - ``benches/include/horam_host.spice``; wake bench.
   * - R10
     - The word-line end margin was set at ss, 0 C only, and the delay line
       is slower hot.
     - Minor
     - The margin from the word line falling to CLK falling must hold at
       both 0 and 85 C.
     - access bench prints ``wl_margin_ns`` at 0 and 85 C.
   * - R11
     - An asynchronous reset moves address, data and write enable while CLK
       is high and can give another row a partial word-line pulse.
     - Minor
     - Reset forces ``mem_pd`` high and ``mem_cs`` low at once and the data
       path at the next falling edge.
     - ``tests/test_ctrl_sequences.py`` (reset during a write with CLK
       high); controller bench, 48 resets during an access; the datasheet's
       Reset section.
   * - C1
     - SAE timing comes from thin-oxide inverters and bit-line development
       from the thick-oxide access device, so the two need not track. A
       split of 20 mV at SAE still reads right with matched devices, while
       a 15 mV offset sigma would misread many columns.
     - Serious
     - The offset sigma is held by a mismatch run of its own, and the
       pattern bench counts a bit error for every column whose split at SAE
       is below six sigma of the budget (90 mV).
     - sa_offset bench, row ``sense_offset`` (30 samples, every corner);
       pattern bench, ``split_errors`` and ``min_split_mV``, part of
       ``bit_errors``.
   * - C2
     - A wake that corrupts any word but the first one read passes the wake
       row, because only the first word was judged.
     - Serious
     - The wake bench reads all 16 words and compares each with the stored
       checkerboard. The address pins hold 0 through the ramp and the first
       read is word 15. t_wake is printed only if every word is right.
     - wake bench, ``horam.wake`` (``host_errors``, ``wordline_errors``).
   * - C3
     - Two addresses that select one row (an input of a predecoder tied to
       the wrong bit) pass the checkerboard and the word-line count.
     - Serious
     - The pattern bench checks on every access that the addressed word line
       rises and that no other does, and adds each violation to
       ``bit_errors``.
     - pattern bench, ``wordline_errors``; ``tests/test_pattern.py`` has the
       aliased case.
   * - C4
     - The controller left A = 15, D = 0x5555 and WE = 1 on the pins
       through power-down, while the standby bench held every pin low. A pin
       left high over the collapsed VDDP drives thin-oxide gates whose
       channels sit at 0 V, and PD drives the 16 thin-oxide word-line
       clamps. None of that current enters through VDD, so the standby
       figure left it out.
     - Serious
     - The controller holds ``mem_we``, ``mem_a`` and ``mem_d`` low while
       ``mem_pd`` is high. They change at the falling edge, like the
       data-path reset, and are never gated from ``mem_pd``. The standby
       bench drives the pins at these levels and counts the current through
       VDD and through every input pin.
     - ``tests/test_ctrl_sequences.py`` (pins low whenever PD has been high
       since the previous falling edge, never moving while CLK is high; a
       controller patched to keep the pins or to gate them from PD must
       fail); standby bench, ``i_standby_nA`` with ``i_vdd_nA`` and
       ``i_pins_nA``; pattern bench.
   * - C5
     - CLK may keep running in power-down. A running clock in the 10 us
       standby transient would time the bench out, and the mean CLK-pin
       current is near zero by construction, while the real cost is the
       charge that the clock driver delivers.
     - Minor
     - The standby row is taken with CLK low. After its window the same run
       clocks CLK for 20 cycles at 100 MHz and prints the charge into the
       pin on the rising edges, averaged, times 100 MHz.
     - standby bench, ``clk_cost_uA``.
   * - C6
     - A trial deck of the sense amplifier named a path of the build
       machine in its run line, and no configuration ran it.
     - Minor
     - The deck is now ``benches/sense_delay.sp``, with no machine path, and
       a project row of ``signoff/horam.toml`` (``sense_time``, at most
       0.5 ns, the read-access budget's share for sensing and output) runs
       it at every corner.
     - sense_delay bench, row ``sense_time``.
   * - C7a
     - The layout plan drew the sense amplifier's decision pair as A B B A
       in one strip. Both strip ends are then the drain of A, so an end
       dummy cannot be shorted, and sl carries twice the diffusion of slb.
       Added by hand to the schematic amplifier, that imbalance moved the
       decision point by 63 to 73 mV (the reader's own ngspice decks at tt,
       1.2 V and ss, 1.08 V, not kept in the project).
     - Serious
     - Each pair is drawn as two strips, A B over B A, with the tail in the
       middle and the latch nodes at the ends, so sl and slb carry equal
       diffusion. The end dummies are poly on field oxide tied to VSS or
       VDDP (see ``doc/failures.rst``).
     - lvs of ``signoff/horam_column.toml`` (160 devices match); extracted
       wiring of sl and slb, 8.74 and 8.66 fF; the bit-line split of the
       access and pattern benches on the extracted column. No bench
       simulates the offset of the extracted amplifier alone; the
       sense_offset row runs on the schematic amplifier.
   * - C7b
     - The access bench set its stored words by ``.ic`` on
       ``xmacro.xcol0.xcell5.q``, which the flat extracted column names
       ``xcell5_q``. ngspice ignores such a line with a warning, so the
       cells start from the operating point.
     - Serious
     - The ``.ic`` files and the access deck write the extracted names, and
       every macro bench reads one stored bit back at time 0 and fails if
       it is not there.
     - every macro bench, ``ic_q``; the first extracted access run, which
       failed before the fix (``doc/failures.rst``).
   * - C7c
     - One row driver does not fit the 1.75 um row as planned: the two
       1.25 um pMOS fingers need 0.73 um between rows, and 0.5 um is left.
     - Minor
     - The decoder is not drawn. The plan now folds the driver pMOS into
       four fingers of 0.625 um and the nMOS into two of 0.5 um, or places
       two rows' drivers side by side, as an estimate.
     - None in sign-off, because the decoder stays schematic
       (``doc/layout.rst``).
   * - C7d
     - Mirrored pairs give BL nine drain contacts, two of them unshared,
       and BLB eight, so the plan's claim of equal bit lines was wrong by
       about 0.11 fF of junction.
     - Minor
     - No change to the geometry. The layout description says so.
     - extracted wiring, BL 8.07 fF and BLB 7.99 fF; access bench on the
       extracted column.
   * - C7e
     - The write driver's data-inverter pMOS had no place in the periphery
       plan.
     - Minor
     - It sits at the right end of the first periphery row, with D and its
       complement on their own Metal2 tracks.
     - lvs of ``signoff/horam_column.toml``.
   * - C8
     - At wake the header charges VDDP, its decap and 32 bit lines from
       0 V within about a nanosecond, a current spike on the always-on VDD
       that also holds the array.
     - Minor
     - The wake bench feeds VDD through 10 ohm of always-on grid and prints
       the peak VDD current, the charge of the wake cycle and the lowest VDD
       at the macro pin. The spike stays small, so the header stays a
       single switch. A project row holds the peak at 6 mA (60 mV across
       the grid).
     - wake bench, ``vdd_peak_mA`` (row ``wake_inrush``),
       ``vdd_ramp_charge_pC``, ``vdd_min_mV``, every corner;
       ``tests/test_wake.py``.
   * - C9
     - The column's configuration of kind analog listed the column alone,
       whose schematic instantiates four children that nothing included,
       and the access deck included only the decoder and the top.
     - Serious
     - ``signoff/horam_column.toml`` lists the four children with
       ``layout = ""``. The access deck includes the timing, header,
       predecoder, row, decoder and top. ``signoff/horam.toml`` lists the
       column with its layout and ``parasitics = "c"``.
     - ``signoff extract signoff/horam_column.toml horam_column``; lvs;
       the first extracted access run (see C7b).
   * - C10
     - A planted layout fault patches the layout script, but faults run in
       a copy of the build, so without a build step the clean GDS would be
       judged. A thick-oxide marker that misses a device wholly makes a
       legal thin device.
     - Serious
     - The fault ``column_pullup_thin_oxide`` leaves out the thick-oxide
       stripe over the pull-ups, rebuilds with ``make -B layout`` (the
       script writes by relative path) and names lvs, the check that
       catches it. On a copy, drc passed and lvs found 0 of the 32
       sg13_hv_pmos.
     - faults check of ``signoff/horam_column.toml``.
   * - C11
     - CI took 35 min 46 s and one pattern run is its floor.
     - Serious
     - One extracted pattern run at typical was timed first, and the
       pattern's time-out set to twice it. The set-up gave no time (see the
       README), so no check was dropped. The column's configuration runs
       beside the macro's on one core, and the macro gets all eight.
     - ``.ci/run`` prints its wall time; the README's CPU table.
   * - C12
     - The controller had no check of its own against the macro's pin
       rules. PD rising on the capture edge of a read, or an access pin
       moving while CLK is high, passes a scoreboard that compares data
       only, because the RTL capture samples Q before PD moves.
     - Serious
     - The controller's testbench runs against a macro model that counts
       as failed checks: CS, WE, A or D moving while CLK is high (a CS fall
       with PD rising at the same instant is the reset, R11), WE, A or D
       not low while PD is high once PD has been high over a falling edge
       (C4), PD rising at or before the capture edge of a read in flight or
       at a write's access edge, and an access while PD is high or before
       the header's wake cycle (R1). PD changes just after the rising edge
       by design and is not flagged for that.
     - controller bench, row ``controller_bench``; planted fault
       ``ctrl_pd_before_capture`` (``doc/controller.rst``).
   * - C13
     - A planted fault reruns its row at every corner of that row. A fault
       aimed at ``model_standby`` would rerun the model bench, with its
       transistor standby run, at five corners, about 25 CPU minutes more
       behind the pattern runs.
     - Minor
     - The project row ``model_standby_fast`` holds the same figure to the
       same 20% at the fast corner alone, beside the locked
       ``model_standby``. The fault ``decoder_on_array_supply`` wires the
       decoder's supply to VDD in the top netlist, a path that the block
       runs never see, and aims at that row.
     - faults check of ``signoff/horam.toml``; ``doc/model.rst`` (6.03%
       clean, 61.99% patched at fast).

Results of the covering runs
----------------------------

The sign-off run of commit aac0ab0 (schematic, every corner) gave these
figures for the findings above. The wake bench read all 16 words right at
every corner, with t_wake from 11.58 ns (fast) to 13.10 ns (slow) and a
word-line peak of at most 59 mV during the ramp (R1, R2, R3, C2). The
pattern bench never had more than one word line above VDD/2, and every
access raised exactly its own word line (R6, C3). The smallest bit-line split
at SAE was 490 mV at the slow corner, against the 90 mV that the pattern
bench requires, and the offset sigma was at most 11.46 mV (C1). The word line
fell 1.22 ns before CLK at the slow corner and 85 C (R10). Standby was
63.9 nA at fast and 85 C (R4). The whole sign-off took 28 minutes on 8 cores
(R5).

The sign-off run of commit 1d17ca1 gave these figures for the review of the
first landing, with every macro bench on the extracted column. With the pins
at the controller's power-down levels, standby at fast and 85 C is 63.87 nA,
of which 0.83 nA enters through PD, the gate current of the word-line clamps.
Every other pin carries less than 0.0001 nA (C4). The pattern bench read 0
bit errors at every corner with the new controller. A clock left running in
power-down puts 12.7 fC into CLK on each rising edge, 1.27 uA at 100 MHz (C5).
Behind 10 ohm of grid the wake in-rush peaks at 3.59 mA at fast and lowers VDD
at the macro pin by 36 mV, 2.7% of the supply, so the header stays a single
switch (C8). The column's configuration matched 160 devices and 25 ports in
LVS, ran read access on the extracted column at 3.69 and 4.02 ns, and caught
its planted layout fault in lvs (C9, C10, ``signoff run
signoff/horam_column.toml``). Every macro bench read its stored bit back at
time 0 (C7b). The whole sign-off of the macro took 43 minutes with six cores
(C11, see the README).

Cases that held
---------------

The first reading also worked these cases by hand and found them sound: read
current of the hv access device at ss, 1.08 V, 0 C, read disturb at fs,
1.32 V, 85 C, write at the slow corner, hold of Q after the capture edge at
the fast corner, delay-line tracking, active power, and the header's
off-leakage and IR drop.
