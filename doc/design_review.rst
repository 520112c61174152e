Design review
=============

The plan of Horam was read before any circuit was drawn, by readers who had
no part in it, each hunting one kind of failure. The table below keeps every
finding, its severity, the fix taken into the design and the test or run in
this project that covers it. A second reading of the plan added three cases
(C1 to C3) at the end of the table. Where a test or run is not built yet, the
row says so, and the item stands in ``signoff/pending``.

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
     - wake bench, every corner. The crossing run at ff, 1.08 V, 85 C is
       not run yet (pending).
   * - R4
     - The standby budget left out the gate current of the on pull-down
       stack, 512 thin-oxide devices with the full supply across them.
     - Serious
     - Stack devices 0.2 um wide and a gate-current line in the budget. The
       model carries gate current as a term of its own.
     - standby row at fast, 85 C. The model is not built yet (pending).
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
       high). The datasheet sentence on a reset during an access is not
       written yet (pending).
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

Cases that held
---------------

The first reading also worked these cases by hand and found them sound: read
current of the hv access device at ss, 1.08 V, 0 C, read disturb at fs,
1.32 V, 85 C, write at the slow corner, hold of Q after the capture edge at
the fast corner, delay-line tracking, active power, and the header's
off-leakage and IR drop.
