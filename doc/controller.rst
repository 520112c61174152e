Controller
==========

The controller ``horam_ctrl`` (``rtl/horam_ctrl.sv``) registers requests,
drives the macro pins, captures Q and sequences power-down and wake-up. It
has a testbench of its own around a behavioural model of the macro, a reset
test, and a script that takes it through the kit's stock OpenROAD flow. All
three are command benches of ``signoff/horam.toml`` with no process corner,
and their rows sit at the typical corner.

Testbench
---------

``benches/controller/controller_tb.sv`` runs the controller against the
macro model ``benches/controller/horam_macro.sv`` in Icarus. The model
stores words and keeps them through power-down. A read puts its word on Q
6 ns after the access edge (the specification's read-access limit), Q is
unknown from 1 ns after that edge until then, and it holds until the next
read. Q is clamped low while PD is high and is unknown after a wake until
the next read, because the output latch sits on the collapsed periphery. A
read in power-down, or before the header has had its wake cycle (one full
cycle with PD low and CS low), returns X, and a write there leaves its word
unknown. An access cut short by a reset leaves its word unknown.

The model flags every breach of these pin rules, and each flag counts as a
failed check:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - Flagged when
   * - Access pins hold while CLK is high
     - CS, WE, A or D moves while CLK is high. A CS fall that comes with PD
       rising in the same instant is the controller's reset and is allowed.
   * - Pins low in power-down
     - WE, A or D is not low while PD is high, once PD has been high over a
       falling edge of CLK.
   * - PD clear of reads
     - PD rises at a rising edge at or before the capture edge of a read in
       flight, or at the access edge of a write. A PD rise away from a
       rising edge is a reset and abandons the access.
   * - Access only when awake
     - CS is high or unknown at a rising edge while PD is high or unknown,
       WE or A is unknown at an access, or PD fell after the previous rising
       edge. PD going unknown is flagged too.

PD itself changes just after the rising edge by design, so its timing
against CLK is not flagged.

The scoreboard keeps the last word written to each address. Every read
must return it with ``rvalid`` exactly two cycles after the request, and
``rvalid`` must stay low in every other cycle. ``ready`` must equal
``rst_n & ~sleep``, and ``mem_pd`` must follow a reference of the
power-down rule (PD falls at the first edge with ``sleep`` low, and rises
with ``sleep`` high once no request of the last edge and no read of the
edge before is in flight). After a reset the words of both requests still
in flight are forgotten, because a reset during an access leaves the
addressed word undefined, and their reads are dropped.

Each of four seeds (1 to 4, drawn by ``$random``) runs the same sequence:

#. Reset, wake, write all 16 words and read them back.
#. Sleep requested with a read, a write or a capture in flight, at one,
   two and three cycles after the request.
#. Requests with ``sleep`` held high, which must not be taken.
#. Wake and sleep back to back, alternating every cycle and every two
   cycles, with a request in every cycle.
#. 2,500 cycles of random traffic (75% requests, half of them writes) with
   power-down requested for 1 to 12 cycles at random.
#. Twelve resets during an access, eight with CLK high and four with CLK
   low, each followed by traffic, then all 16 words read back.

The bench ends by requiring that each kind of event happened at least once
and prints ``failures = N``, the count of failed checks with every pin-rule
flag included.

Run it with ``make controller``, or judged against its row with
``signoff sim signoff/horam.toml controller --corner typical``.

Reset test
----------

``benches/controller/reset_tb.sv`` fails on any output bit of
``horam_ctrl`` that is not 0 or 1 after reset. Reset is asserted at power-up
with every input unknown. From the first falling edge on (when the data path
has been reset) every output bit is sampled whenever it changes and 0.1 ns
after each clock edge. Reset is then held over random inputs and released,
and 40 more resets are asserted at random points of the cycle with the
inputs going unknown, each held over random inputs, released and followed
by 4 to 7 clocks. The inputs are known whenever reset is released, because
a controller that uses its inputs passes unknown ones on once it runs. The
test prints ``unknown_outputs = N``, the number of output bits (of 41) ever
seen unknown.

Run it with ``make reset``.

OpenROAD flow
-------------

``flow/run.py`` runs the stock ORFS flow of ``$FLOW_HOME`` on the
controller for the ihp-sg13g2 platform, with ``flow/config.mk`` and
``flow/constraint.sdc``, up to its final report. It then times the final
design with OpenSTA one corner at a time (``flow/slack.tcl``) and prints the
figures below. It works in ``$SIGNOFF_DIR`` or in the folder that you name
(``make flow`` uses ``build/flow``), empties the flow's own folder first,
and exits non-zero if a step fails, a report is missing or unreadable, or
OpenSTA's ``check_setup`` finds a port or endpoint left unconstrained.
Only the script and its configuration are kept in the project.

.. list-table:: Flow settings
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - Clock
     - 100 MHz (10 ns)
   * - Corners
     - ``CORNERS = slow fast``, the kit's Liberty at 1.08 V, 125 C and at
       1.32 V, -40 C
   * - Derate
     - 5% early and late on every cell and net (``set_timing_derate``)
   * - Hold repair
     - ``HOLD_SLACK_MARGIN = 0.1``
   * - Clock tree
     - ``CTS_CLUSTER_SIZE = 8``, ``CTS_BUF_DISTANCE = 50``
   * - Timing repair
     - ``SKIP_CTS_REPAIR_TIMING = 1``. After the tree, ``flow/post_cts.tcl``
       sets ``::clock_tree_built``, reads the constraints again, repairs and
       legalises.
   * - Tracks
     - ``flow/make_tracks.tcl``, 0.48 um in x and 0.42 um in y on Metal1 to
       Metal5
   * - Global routing
     - ``flow/fastroute.tcl``, layer adjustment 0.3 on Metal2 to Metal5
   * - Fill
     - ``sg13g2_fill_1`` and ``sg13g2_fill_2``, no decap cells
   * - Port buffers
     - ``sg13g2_buf_4``, because with the default, smallest port buffers
       repair left ``mem_pd`` on ``sg13g2_buf_2``, beyond its slew limit
   * - Core
     - 30% utilisation, placement density 0.60

The port budgets count from the mean clock arrival at the registers
(``at_mean_arrival`` of the sign-off tool's ``sdc.tcl``).

.. list-table:: Port constraints
   :header-rows: 1
   :widths: 25 25 50

   * - Ports
     - Constraint
     - Origin
   * - ``mem_cs``, ``mem_we``, ``mem_a``, ``mem_d``
     - output delay 1.0 ns max, -5.0 ns min; 20 fF
     - Driven at the falling edge and taken by the macro at the next rising
       edge. The 1.0 ns setup is an estimate (twice the read-access budget's
       0.5 ns for predecoder and driver). The macro needs them held while
       CLK is high, so the hold is the 5 ns high phase.
   * - ``mem_pd``
     - output delay 5.0 ns max, 0 min; 0.55 pF; slew at most 1.0 ns
     - Changes at the rising edge and must settle before the falling edge
       that drives the first access after a wake. 0.55 pF is the
       architecture's header gate and 32 clamps. The slew limit passes
       ``sg13g2_buf_4`` (about 0.87 ns into 0.55 pF at the slow corner) and
       refuses ``sg13g2_buf_2`` (about 1.77 ns).
   * - ``mem_q``
     - input delay 6.0 ns max, 1.0 ns min
     - Valid t_acc after the access edge, at most 6 ns by the
       specification, and captured at the next rising edge. In reads that
       flip every bit, on the macro extracted in one piece at fast (ff,
       1.32 V, 0 C), the slowest Q bit is within 10% of its rail 1.26 ns
       after CLK rises at the macro pin, and the first bit leaves its old
       rail by 10% at 1.05 ns (``t_access_ns`` and ``t_first_ns`` of
       ``signoff sim signoff/horam_macro.toml access --corner fast`` on
       commit 0444bbb; mismatch was not simulated). The 1.0 ns minimum
       leaves 51 ps, so it holds only while CLK reaches the macro no more
       than 51 ps ahead of the controller's clock.
   * - ``rst_n``, ``sleep``, ``req``, ``we``, ``addr``, ``wdata``;
       ``ready``, ``rdata``, ``rvalid``
     - 2.0 ns max, 0 min each; 20 fF on outputs
     - An estimate of 20% of the period for the tile side, whose own timing
       is not known here.

Every input is driven by ``sg13g2_buf_4``. Each corner is timed on a fresh
OpenRCX extraction of the routed design, with every resistance and
capacitance scaled by 1.11 at the slow corner and by 0.89 at the fast
corner, because the kit's extraction rules are nominal.

Results
-------

Every figure below comes from one run of each bench on the working tree after
commit 46a48c6, with the entries of the controller benches in a copy of
``signoff/horam.toml``: ``signoff sim CONFIG BENCH --corner typical``. The
benches have no process corner, so the corner only names the row.

.. list-table::
   :header-rows: 1
   :widths: 28 12 14 46

   * - Figure
     - Limit
     - Value
     - Source
   * - ``controller.failures``
     - 0
     - 0
     - RTL in Icarus, 11,403 cycles, 3,344 writes, 3,428 reads checked,
       332 power-downs, 327 sleep requests with an access in flight and 173
       with a capture in flight, 48 resets (32 cut an access short)
   * - ``reset.unknown_outputs``
     - 0
     - 0
     - RTL in Icarus, 41 resets
   * - ``flow.route_violations``
     - 0
     - 0
     - Detailed routing (three iterations)
   * - ``flow.slack_slow_ns``
     - at least 0
     - 0.275
     - Routed and extracted controller, slow corner. Setup 1.557 ns, hold
       0.275 ns
   * - ``flow.slack_fast_ns``
     - at least 0
     - 0.112
     - Routed and extracted controller, fast corner. Setup 2.426 ns, hold
       0.112 ns

The flow also prints ``electrical_violations``, the slew, capacitance and
fanout violators at both corners together, which was 0. The routed
controller holds 6,125 um2 of cells, 46% of its core.

Planted fault
-------------

The fault ``ctrl_pd_before_capture`` (``tests/faults/ctrl_pd_before_capture.patch``)
leaves the pending capture out of the controller's busy term, so PD rises
on the capture edge of a read. In a copy of the project with the patch
applied, the bench printed ``failures = 346``: 173 pin-rule flags (PD rose
at or before the capture edge of a read) and 173 misses of the PD
reference. The captured words themselves were right, because in the RTL the
capture samples Q before PD moves. ``tests/test_controller.py`` repeats this
and also checks that the reset test finds a ``ready`` left out of reset (1
bit) and an ``rdata`` left out of reset (16 bits).

CPU time
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Bench
     - Wall time
     - CPU time
   * - controller
     - 1.0 s
     - 1.3 s
   * - reset
     - 0.8 s
     - 1.1 s
   * - flow
     - 43 to 46 s (two runs)
     - 53 to 56 s

The flow runs with ``NUM_CORES=2`` and its bench has a time-out of 5
minutes.

What was not run
----------------

- No gate-level simulation of the synthesised or routed netlist.
- No DRC or LVS of the controller's GDS, and no sign-off timing of the kind
  block, because the controller has no configuration of its own. The slack
  comes from the script's own OpenSTA runs.
- The macro's setup time for CS, WE, A and D is not measured, the 1.0 ns
  above is an estimate, and so are the tile-side budgets and the 20 fF
  loads.
- The macro model's access time is fixed at 6 ns at every corner and is not
  taken from the transistor benches.
- The kit's Liberty corners (125 C and -40 C) are wider than the project's
  slow and fast corners (0 C), and the controller was not timed at the
  project's own temperatures.
