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
testbench and the model. C14 to C21 and C23 to C26 came from the review of
the second and third landings, and C22a to C22e from a fresh reader of the
macro's layout plan, who worked concrete cases before anything but the
column was drawn.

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
       pattern's time-out set to three times the slowest pattern run in
       CI. The set-up gave no time (see the README), so no check was
       dropped. The column's configuration runs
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
   * - C14
     - No bench showed that the data survives power-down. The standby bench
       started with VDDP forced to 0 V and checked one bit at time 0, the
       pattern bench's power-down lasts five cycles, and the wake bench
       starts from .ic. A cell that flipped while VDDP and the released bit
       lines decay after PD rises would pass every row.
     - Serious
     - The standby bench checks all 256 stored bits at the end of its run and
       prints the count of flipped bits and the smallest split q - qb (signed,
       so a flipped cell reads negative); a bit that cannot be measured fails
       the run. ``benches/retention.sp`` enters power-down from the active
       state (VDDP and bit lines at VDD, PD raised through an
       ``sg13g2_buf_4``, the other pins held low), holds 10 us, in which
       VDDP falls below 0.1 V after 7.24 us at fast, 85 C, and checks all
       256 bits.
     - retention bench at every corner, 85 C, project rows ``retention``
       (0 flipped bits) and ``retention_split`` (stretch); standby bench,
       project row ``standby_flips``.
   * - C15
     - The model was compared with the transistors only at points inside its
       own fit, because the fit grid holds every corner's own point.
     - Serious
     - Each term is fitted on the grid less the compared point, and block
       runs at 40 and 70 C and 1.15 V are predicted and printed with their
       errors. ``model.standby_error_pct`` is the prediction's error, and
       ``model.block_error_pct`` the largest error at the points off the grid.
     - model bench at every corner, rows ``model_standby`` and
       ``model_standby_fast``; ``tests/test_model.py``.
   * - C16
     - The active-power bench preset its CS guard to a passing value, so a
       failed measure passed it, and its host's done pin was saved but never
       checked.
     - Minor
     - The guard is preset to a failing value, and the run requires done high
       and no host error at its end.
     - power bench, row ``active_power``.
   * - C17
     - The offset bench loaded SAE with 50 fF while the sense-delay bench
       used the drawn 250 fF, so the offset was taken with a faster SAE edge
       than the macro has.
     - Minor
     - Both benches load SAE with the drawn 250 fF.
     - sa_offset bench, row ``sense_offset``.
   * - C18
     - The sense-delay bench printed the droop and bump of Q while the bit
       lines take the opposite value, but nothing judged them.
     - Minor
     - Project rows ``sense_q_droop`` and ``sense_q_bump`` hold both at
       108 mV (10% of 1.08 V) at every corner, and a failed measure fails the
       run.
     - sense_delay bench.
   * - C19
     - The reset test armed after the first falling edge, so mem_we, mem_a
       and mem_d went unchecked before it.
     - Minor
     - The test watches mem_pd, mem_cs and the host's outputs from reset on
       and the data path from the first falling edge on. The datasheet says
       that the data path is unknown until that edge.
     - reset test, row ``controller_reset``; ``tests/test_controller.py``
       (a controller whose mem_cs has no asynchronous reset is caught).
   * - C20
     - Comments and figures disagreed with the netlist or run beside them:
       the row clamp's comment named the wake ramp, the write driver's
       "minimum" sat on 0.6 and 0.3 um devices, the timing block's SAE load
       read about 100 fF against 147 fF drawn, the split at SAE read 490 mV
       where the release run gave 507 mV, and the README's bit-failure
       figure (1e-105) was not the model's (1.7e-104).
     - Minor
     - Each comment follows its netlist, and each figure in the README and
       ``doc/`` names the run that made it. The 490 mV in the results below
       belongs to the run that it names (aac0ab0).
     - read in the tree.
   * - C21
     - SAE fired late. At slow the bit line fell about 780 mV before SAE
       (507 mV of split at SAE in the release run against the 150 mV that
       the architecture budgets), because the SAE tap was placed for the
       schematic's worst case and never moved.
     - Minor
     - SAE takes d4 of a seven-stage delay line of 0.45 um stages (was d8
       of nine 0.6 um stages), set on the drawn timing block. A read's word
       line ends at d5 and a write's at d7, so a write keeps its longer
       pulse. The smallest split at SAE over every corner and access
       crossing is 189.4 mV (sf, 1.08 V, 0 C), and read access at slow fell
       from 3.69 and 4.02 ns to 2.87 and 2.99 ns at 0 and 85 C (access bench,
       every drawn block extracted). The project row ``bit_line_split``
       now needs 150 mV, a stretch row ``bit_line_split_target`` holds
       250 mV at most, and the row ``wl_margin`` holds the word line's end
       1 ns before CLK falls.
     - access bench at every corner and crossing, rows ``bit_line_split``,
       ``bit_line_split_target``, ``wl_margin``; pattern and power benches.
   * - C22a
     - The macro's layout plan wired PRE_N to the columns' Metal3 line at
       y = 27.09 um and SAE to 28.07 um. The drawn column has SAE at
       27.09 um and PRE_N at 28.07 um, so the precharge would drive the
       sense amplifiers' tails and SAE the precharge gates.
     - Serious
     - The top script takes the heights of the columns' lines from their
       labelled nets in the column's GDS, not from typed numbers.
     - lvs of ``signoff/horam_macro.toml``.
   * - C22b
     - The plan's 1 um channel between the left blocks and column 0 was to
       carry three vertical Metal2 lines. At 0.20 um width and 0.21 um space
       they need 1.02 um, while column 0's nearest Metal2 (a bit line at
       x = 16.445 um) leaves 0.235 um less.
     - Serious
     - The channel's vertical wires are on Metal4, which no block uses, with
       Metal3 stubs into the columns' lines.
     - drc of ``signoff/horam_macro.toml``.
   * - C22c
     - PD reached only the columns' PD line in the plan. Nothing joined it to
       the header's gate or to the decoder's 16 word-line clamps, and its
       Metal3 path crossed the timing block.
     - Serious
     - PD is a Metal4 spine at the left edge from the header strip to the
       decoder's rows, with stubs to the header's gate line, the decoder's
       PD line and the columns' PD line.
     - lvs of ``signoff/horam_macro.toml``.
   * - C22d
     - The plan stated no thick-oxide or well keep-outs at block edges.
       Column 0's ThickGateOx stripe starts at its edge, so decoder active
       closer than 0.27 um (TGO.b) fails, and the header's ThickGateOx and
       N-well must end 0.86 um below the columns' Q-clamp islands (TGO.e)
       and clear of their substrate ties (NW.f).
     - Minor
     - The plan gives each keep-out in the decoder's and the header's rows
       of its placement table.
     - drc of ``signoff/horam_macro.toml``.
   * - C22e
     - The row driver's pMOS was netlisted as 2.5 um in two fingers. Two
       mirrored rows with 1.25 um fingers need 3.96 um, more than the 3.5 um
       of a row pair, and the kit's netgen set-up drops ng, so LVS would not
       see a layout drawn with other fingers while the simulated schematic
       kept two.
     - Minor
     - The driver pMOS is four fingers of 0.625 um in the schematic and in
       the layout.
     - lvs of ``signoff/horam_decoder.toml``; the decoder's delay row.
   * - C23
     - Once the header is simulated from its layout, the planted header
       fault, which patched only the schematic, no longer moves standby, and
       the macro's configuration, which has no LVS, misses it.
     - Serious
     - The fault is the designer's slip in both views: the switch copied
       from a thin-oxide pMOS in ``cells/horam_header.spice`` and in
       ``layout/horam_header.py``, with ``make -B layout`` as its build. The
       patched copy stays DRC- and LVS-clean, so standby alone catches it
       (463.6 nA at fast, 85 C, against 63.8 nA).
     - faults check of ``signoff/horam.toml``, fault
       ``header_thin_oxide``.
   * - C24
     - The decoder is not a leaf. Drawn as one block with its predecoders
       and rows, it had no listed cell to carry its layout, so it would stay
       schematic while its estimated predecode wires were removed.
     - Serious
     - ``horam_decoder`` is listed in ``signoff/horam.toml`` with its layout
       and parasitics "c", as the column is, and its children stay listed as
       schematics for the model's block runs. The macro decks no longer
       include the decoder's schematic, and the top keeps its own estimated
       wires until it is listed with its own layout.
     - the sign-off's notes, which name no drawn block as simulated from
       its SPICE netlist (access bench at slow).
   * - C25
     - The timing block has no word-line port, so a word-line margin on the
       block alone can only be WLEN's, which falls earlier by the decoder's
       delay. The header's drop needs an active current that was measured
       only at typical, and extraction gives no strap resistance.
     - Serious
     - The timing block's row holds WLEN falling 1.5 ns before CLK falls
       (1 ns plus the decoder's 0.5 ns), and the word-line margin itself is
       the project row ``wl_margin`` of the macro's access bench. The
       header's row runs the extracted header under a repeating current
       taken from a run of the power deck at slow (120 uA mean, 0.59 mA
       peak), and the straps' resistive drop is estimated apart from their
       squares and vias (about 0.3 mV of mean drop, ``doc/layout.rst``).
     - ``signoff/horam_timing.toml`` (row ``wlen_margin``),
       ``signoff/horam_header.toml`` (row ``vddp_drop``), access bench.
   * - C26
     - An asynchronous reset of the data path, offered as a fix for C19,
       moves A, D and WE while CLK is high, which R11 forbids: during a write
       another row can get a partial pulse.
     - Serious
     - The reset stays as R11 sets it: mem_pd and mem_cs at once, the data
       path at the next falling edge.
     - reset test, row ``controller_reset``.
   * - C27
     - Every bit changing on the macro extracted in one piece draws
       202.46 uW.
     - Minor
     - The latch-node inverters' nMOS is 0.3 um, against their current in
       writes.
     - macro power bench, row ``active_power_flip``.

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

The reader of the macro's layout plan also worked these cases and found them
sound: the word line's Metal3 from the driver to column 15 (about 36 ohm,
adding about 1 ps to the driver's 0.1 ns), the header's mean drop on VDDP at
100 MHz (12 to 20 mV from the switch's on-resistance at 150 uA, under the
30 mV budget), the latch-up tie distance of the decoder's farthest nMOS, the
row driver's width, and the plan's area.
