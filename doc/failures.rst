Design failures
===============

Each failure met while building Horam is kept here with its cause and fix,
newest last.

Access bench measured no edge
-----------------------------

The first access bench stopped with "Q0 did not settle" although the
waveforms showed every Q bit moving to its rail on time. The ``meas``
lines named their threshold by a vector (``v(q0)=late_high``), which
ngspice's ``meas`` does not read as a number. The thresholds are now
substituted as values (``$&late_high``).

The same bench then judged the wrong direction for half of the bits. Its
direction flag was one chained comparison in a ``let``, which the control
language did not evaluate as written. The bench now has one loop for the
rising bits and one for the falling bits of each read, with no flag.

Access bench ended before the last clock edge
---------------------------------------------

The word-line margin needs CLK falling after the second read, at 40.1 ns,
and the transient stopped at 40 ns. It now runs to 42 ns.

Read SNM accepted a cut sweep
-----------------------------

A sweep file cut off at a line boundary still parsed, and the script printed
a margin from the part that was there, with a zero exit. One fs sample of
``signoff sim signoff/horam.toml rsnm``, a cell of 202 mV, cut by hand after
100 and 300 lines, gave 0.04 mV and 79 mV. The tests of ``horam/snm.py``
found it. The script
now requires each forced node to run from ground to the top level of the
sweep, and fails otherwise.

Whole-macro runs too slow for their time-out
--------------------------------------------

The first wake and power runs (``signoff sim signoff/horam.toml wake
--corner typical``, and the same for power) did not finish within their
15-minute time-out, and the first pattern run had used about 27 CPU minutes
without finishing when it was stopped. The decks set a 50 ps print step,
which ngspice also takes as the largest time step, and the Sparse solver was
in use. Device evaluation took 90% of the analysis time (``rusage`` of a
20 ns run of the access deck at typical, 0 C, run by hand outside signoff),
so the number of time points sets the run time. In that 20 ns run, KLU and a
200 ps step took 46 s against 148 s for Sparse and a 10 ps step, with the
word-line, SAE and Q crossings within 15 ps.

The host's XSPICE devices also made ngspice lower its truncation tolerance
(trtol) from 7 to 1 for the whole circuit. The typical wake run took 895 s
of analysis with trtol at 1 and 415 s with ``set xtrtol=7``, the value that
every analog-only bench runs at, and gave the same t_wake within 0.1 ns
(12.14 and 12.15 ns). The host benches now set it.

Header on at the start of every host bench
------------------------------------------

The first wake run (``signoff sim signoff/horam.toml wake --corner
typical``) started with PD at 0 V and took 400 ps to raise it, so
the header was on at the start and VDDP did not begin in the decayed state.
The simulator's digital outputs are 0 until the controller's first event,
and the controller enters reset only just after time 0. The host now sends
PD inverted and the bench drives the pin through ``sg13g2_inv_4``, so PD is
high from the first instant. The wake bench prints VDDP 1 ns before PD
falls (``vddp_before_wake_mV``) to show the decayed start.

Word line ended too close to CLK falling when hot
-------------------------------------------------

At the slow corner (1.08 V) the word line fell only 0.62 ns before CLK at
85 C, against the 1 ns that the timing needs (1.15 ns at 0 C), from
``signoff sim signoff/horam.toml access --corner slow``. The word line ended
at the eleventh stage of the delay line, three stages after SAE, and the
thin-oxide line slows down hot. The word line now ends at the ninth stage,
one stage after SAE, and the last two stages are gone. The same run then
gave 1.67 ns at 0 C and 1.22 ns at 85 C, with read access unchanged
(3.33 ns and 3.69 ns).

Loop variables took the node name with them
-------------------------------------------

The first standby run with pin ammeters (``signoff sim signoff/horam.toml
standby --corner fast --at temp=85``) printed its figures, but signoff voided
the run. The loop that reports each pin wrote ``$pin#branch``, and ngspice
read ``pin#branch`` as the variable's name, so every measure in the loop
failed. The first access run with the bit-line split (``signoff sim
signoff/horam.toml access --corner typical``) failed the same way on
``v(xmacro.xcol$column.bl)``. A variable name in the control language runs
on through ``.`` and ``#``. The loops now write ``i($pin)`` and
``{$column}``.

Icarus evaluates a forced expression once
-----------------------------------------

A controller fault planted in the testbench as a ``force`` of ``mem_d`` to
an expression of ``mem_pd`` compiled with "procedural continuous assignments
are not yet fully supported" and kept its first value, so the fault did not
act as written. The planted controller faults are now patches that the test
applies to a copy of ``rtl/horam_ctrl.sv`` (``tests/cases/ctrl_pins_*.patch``).

Rails of the two cell halves met only through the wells
-------------------------------------------------------

The first prototype of the point-symmetric bitcell was DRC-clean but failed
LVS: the VSS and VDD tracks of the left and right halves were joined only
through the substrate and the N-well, which Magic does not take as a
connection (``signoff run --only drc,lvs`` on a scratch configuration of one
cell). The tie rows at both ends of the array now join both halves on Metal3
straps.

Sense-amplifier dummies seen as devices
---------------------------------------

The first column layout gave the decision pairs end dummies with the gate on
VSS (VDDP for the pMOS pair) and both diffusions on the latch node. LVS
reported two extra nMOS and two extra pMOS, because signoff drops a dummy only
when its gate, source and drain are on one net (``signoff run
signoff/horam_column.toml --only drc,lvs`` on a copy of the working tree).
With the gate tied to the latch node instead, LVS matched, but Magic gave each
pMOS dummy the latch node's whole metal as source junction (6.1 pF on sl and
5.4 pF on slb in the extracted netlist), which would have loaded the latch
nodes wrongly and unequally. The dummies are now poly on field oxide,
0.07 um beyond each strip end, tied to VSS or VDDP.

Stored words missed the extracted column
----------------------------------------

The first access run on the extracted column (``signoff sim
signoff/horam_column.toml access --corner slow --at temp=0``) stopped with
"Q1 did not rise in the read of word 6", and its log had 64 warnings "IC on
non-existent node". The extracted column is flat, so the net ``q`` of
``xcell5`` is ``xcell5_q`` and no longer ``xcell5.q``, and the cells started
from the operating point. ``benches/include/initial_state.py`` and the access
deck now write the extracted names, and every macro bench reads back one
stored bit at time 0 (``ic_q``) and fails if it is not there. A run on the
schematic column (``--schematic``) now fails on that check, as it should.

Sense-amplifier delay bench never ran
-------------------------------------

The sense-amplifier delay deck was made a bench of ``signoff/horam.toml``,
but the sign-off run of commit 1d17ca1 noted "not run, as no row uses them:
sense_delay". signoff runs only the benches that a row reads. The project row
``sense_time`` (SAE to Q at most 0.5 ns, every corner) now reads it, and
``signoff sim signoff/horam.toml sense_delay --corner
typical,slow,fast,sf,fs`` gave 0.135 to 0.343 ns. The deck still loaded SAE
with the 50 fF estimated for the other 15 columns, while the drawn column
carries 9.2 fF of SAE wire alone. With about 250 fF (the drawn wire and the
SAE gates of 15 columns) the same command gave 0.147 to 0.433 ns, still
within the row.

PD left on a weak port buffer
-----------------------------

The first run of the controller through the OpenROAD flow (``make flow``)
left ``mem_pd`` on ``sg13g2_buf_2`` into the 0.55 pF of the header gate and
the clamps, a 1.77 ns slew at the slow corner against the 1.0 ns limit.
Repair did not resize the port buffer. The flow now buffers the ports with
``sg13g2_buf_4`` (``BUFFER_PORTS_ARGS``), and the SDC's slew limit on
``mem_pd`` refuses anything weaker than strength 4, as the wake budget asks.

Clock root over the fanout limit
--------------------------------

With ``CTS_BUF_DISTANCE = 100`` the controller's die was too small for a
second level of the clock tree, and the root drove 16 sinks against the
Liberty's limit of 8. The flow now uses 50.

Controller testbench reset never acted
--------------------------------------

The controller's testbench declared ``rst_n`` low from time 0, which gives no
edge, so the asynchronous reset did not act and the macro model saw CS and PD
unknown at the first clock edge. The testbench now asserts reset with an edge
at 0.5 ns.

Model block runs all at one temperature
---------------------------------------

The first block runs of the model bench were labelled 0, 27, 55 and 85 C
but all ran at 0 C. ngspice's ``option temp=`` wrote into the control
loop's own variable, also named ``temp``. The loop variable is now
``celsius``. In the same decks ``@$dev[ids]`` read every device current as
1, because ngspice does not substitute a variable there. ``@{$dev}[ids]``
does.

Model without junction leakage
------------------------------

The model was fitted in three steps, each run with ``signoff sim CONFIG model
--corner CORNER`` at the five corners. Without a junction term it met the
row at typical, fast, sf and fs (5.37, 6.03, 1.37 and 0.81%) but the bench
stopped at slow, where the junctions carry 1.8% of a cell's current at
85 C and 0.9 V and the paths no longer added up to the supply current. A
junction term with one activation energy then fitted with 25% rms error,
because the junctions' activation rises with temperature. The term is now
quadratic in 1/v_T (1.4% rms), and the errors are 5.36, 7.58, 6.03, 1.21 and
0.88% (``doc/model.rst``). The header's device currents fell 2.64% short of
its supply current at fast, 0 C, close to the bench's 3% closure limit. The
gap was gate-induced drain leakage, which the closure check now counts and
the model leaves out (at most 2.6% of the header).

Model fault hidden by the model's own bias
------------------------------------------

The first planted model fault put column 15's periphery on VDD. It raised
the error at fast only from 6.03% to 13.0%, because its 1.5 nA partly
cancelled the model's own 6% high reading there. The fault now wires the
decoder's supply to VDD (61.99%).

Hold margin above zero without a stored state
---------------------------------------------

At 0.1 to 0.2 V (slow, 0 C) a cell with a single stable point still gave
squares of 3 to 8 mV in both lobes of its hold butterfly. The hold margin
is now negative wherever the two curves do not meet at the end of their
shared range, so a lost state reads as a failure.

Standby sweep refused a pin current out of the macro
----------------------------------------------------

At slow and 85 C the standby deck's pins carried a net -0.0014 nA, out of
the macro, because PD's gate current is that small there, and the model
bench refused it. The bench now requires only the VDD current and the total
to be positive.

Offset bench refused a Q below ground
-------------------------------------

At 0.9 and 1.0 V (``make model-sa-offset``, slow) 6 and 10 of 30 offset runs
stopped with "Q not measured", each a Q that had settled 0.5 to 17 mV below
ground. The deck took any negative value for the sentinel of a failed
measure. The sentinel is now -1000 V and only a value below -1 V counts as
not measured.


Drawn wiring slowed the delay line
----------------------------------

With SAE moved to d4 of a line of 0.5 um stages, the first drawn timing block
gave 312 and 329 mV of split at SAE at slow, 0 and 85 C, against the 150 to
250 mV aimed for, because its drawn wiring stretched CLK to SAE from 1.48 ns
(schematic) to 1.97 ns (extracted, ``benches/timing_wlen.sp`` at slow). The
stage length was then set on the drawn block: 0.35 um gave 108 mV, 0.42 um
168 mV and 0.45 um 194 mV, which was kept (access bench at slow, 0 C, every
drawn block extracted).

Decoder word line late through the predecode wires
--------------------------------------------------

The first drawn decoder took 0.72 ns from WLEN to the selected word line at
slow, 0 C (``signoff sim signoff/horam_decoder.toml decoder_delay``), against
its 0.5 ns budget. The predecode lines carry 16 to 31 fF against the
schematic's 6 fF estimate, mostly coupling between eight Metal2 lines at a
0.25 um space, and the predecoders' 1 um output inverters lifted them in
about 0.2 ns. Wider spacing brought it to 0.665 ns. The decoder then grew
6 um to the left, into space that the timing block's width leaves free: the
output inverters went to 4.2 um pMOS, the NAND3s and the row NAND2s to two
nMOS stacks, and the delay to 0.488 ns (0.483 ns at 85 C, ``signoff run
signoff/horam_decoder.toml``). The first passing version ended the word line
late enough to cut the word-line margin to 0.91 ns at slow, 85 C (limit
1 ns). A second EN pMOS in each NAND3 brought it back to 1.09 ns.

Model header run found no switch in the extracted header
--------------------------------------------------------

Once the header was simulated from its layout, the model's header block run
stopped with "no such device n.xheader.xsw", because the extraction splits
the switch into 40 fingers with their own names. The block run now takes the
header's schematic, which the bench copies under the name
horam_header_schematic beside the extracted netlist, and the macro's standby
deck keeps the extracted header.

Top wires shorted WLEN to VSS
-----------------------------

The first macro placed the decoder's VSS stub along the decoder's lower edge,
where the decoder's own WLEN line runs on Metal3, and LVS of the whole macro
found WLEN and VSS as one net. The decoder's VSS now goes down a Metal4 riser
in the channel to column 0's VSS line. The same run found the timing block's
and the decoder's substrate-tie rows 0.19 um apart at their common edge
(pSD.b), which the top now fills with pSD.

Header drawn for another column origin
--------------------------------------

The header strip aligns its devices between each column's D and Q tracks.
Drawn for columns at x = 16 um while the macro placed them at 23.5 um, its
Metal2 sat beside 31 of the tracks (M2.b) and the D pins shorted to VDD in
LVS. The top now places the header by the column origin that the header
script names.

Pattern run stalled at slow with every block extracted
------------------------------------------------------

Once the decoder, timing block and header were simulated from their
extractions, the pattern bench at slow stopped with "timestep too small,
cause unrecorded" about 2.08 ns after a rising CLK edge in one of its reads,
where SAE is halfway up and the 16 sense latches regenerate. The read at
which it stopped moved with every change of solver option, and any one block
back on its schematic hid it, so it was a convergence failure rather than a
circuit fault. These pattern runs at slow (``signoff sim`` of a copy of
``signoff/horam.toml`` with other ``[spice] options``) stopped at the time
given: the options as they were (677.1 ns), without KLU (367.1 ns), with
gmin 1e-10 (677.1 ns), with abstol 1e-11 and vntol 1e-5 (277.1 ns), with the
trapezoidal method (257.1 ns), with minbreak 1e-14 (677.1 ns), with the
header alone on its schematic (607.1 ns), and with reltol 1e-3 (Icarus
refused the solver's step back, "time reversal"). chgtol 1e-16 ran past the
bench's 51-minute time-out on a loaded machine. cshunt 1e-17, 10 aF from
every node to ground, ran through: 0 bit errors, 32 reads and 32 writes, a
smallest split of 210.3 mV at SAE. ``signoff/horam.toml`` now carries it.

The stall came back after a 0.01 um change of the decoder's layout (commit
0187ec9), whose clean-clone CI run failed on it: with cshunt 1e-17 the
pattern run at slow stopped at 327.085 ns, again 2.08 ns after a rising CLK
edge in a read. Runs at slow on that layout (``signoff sim`` of copies of
``signoff/horam.toml``): cshunt 1e-17 with itl4=100 stopped at 327.085 ns,
cshunt 2e-17 with itl4=100 at 327.091 ns. With ``set ngdebug`` ngspice named
no node at the stall; its warnings of a NaN stop after ten, and all ten went
to the first operating-point iterations, so a NaN at the stall is not ruled
out. A direct run of the same deck saved every node from 326 ns; of those, the
nodes that moved most in the last accepted step were the 16 latch tails
falling as SAE rises and the delay line's d5, and the nodes outside the
rails were the middle nodes of some cells' stacked pull-downs, held near
-0.19 V, and the middle nodes of the sense amplifiers' SAE-gated stacks
(the output pull-down and the gated-set NAND), which SAE was lifting through
0 V from as low as -0.22 V. A 1 MOhm resistor from each of those stack nodes
to VSS, added to a copy of the extracted netlist only to test this, did not
stop the stall (the wake bench at slow with cshunt 5e-18 then stopped at
87.091 ns in place of 47.087 ns), so they are not its cause alone, and the
cause is not found.

Without cshunt, gear, reltol 1e-4, KLU and itl4=100 ran the pattern bench
through at every corner (0 bit errors, a smallest split at SAE of 209.7 mV
at slow), but not on the decoder layout of commit 1ea1083 (677.082 ns), and
the clean-clone CI run of commit 48f842f with them stopped in the wake bench
at slow at 117.089 ns. The wake bench at slow, 2.09 ns after a rising CLK
edge each time, stopped with these additions to its own deck: itl4=50
(117.089 ns), reltol 5e-5 (87.109 ns), gmin 1e-13 (117.089 ns), cshunt 5e-18
(47.087 ns); it ran through with cshunt 1e-17, with cshunt 2e-17 and with a
100 ps largest step. So the stall is frequent at slow, where it lands is
chaotic, and no option set tried holds across layouts. ``signoff/horam.toml``
carries the set that runs the pattern bench at every corner on this layout,
and the wake deck takes the 100 ps largest step, with which it ran through
at every corner. Both say that a change of a drawn block or of a bench needs
these runs at every corner again before it lands: the change in commit
0187ec9 landed after the CI run that had passed.

Active power over the limit with every bit changing
---------------------------------------------------

The power bench's host changes 12 of the 16 D and Q bits at each access,
and its macro takes the top's own wires from estimates. Written with the
inverse of what each word holds and read back, so that every write flips 16
cells and every read moves all 16 Q bits, the macro extracted in one piece
drew 202.46 uW at typical against the specification's 200 uW (``signoff sim
signoff/horam_macro.toml power --corner typical``, commit 5253b38).

A copy of the power deck with an ammeter on each group of pMOS sources in
the extracted column, timing block and decoder, run once at typical, showed
where the 1.73 pJ of a write cycle went. The largest share after the bit
lines' own restore was 0.37 pJ in the sense amplifiers' latch-node
inverters. A write pulls its bit line to 0 V, and the isolation pMOS, on
while SAE is low, brings the latch node down only to about 0.45 V, its own
threshold. There the inverter's 0.6 um nMOS conducts against the on pMOS
until the falling edge restores the bit line, 1.7 uA in the schematic
amplifier at typical.

The latch-node inverters' nMOS is now 0.3 um, which moves their threshold
from about 0.55 to 0.6 V and their current at 0.45 V to 0.7 uA. The same
analysis gave 0.22 pJ in them a write cycle. The power bench gave 186.71 uW
in place of 195.03 uW and the macro bench with every bit changing
194.14 uW in place of 202.46 uW (the clean-clone ``.ci/run`` of commit
87bd2e0, which gave the same figures as ``signoff sim`` at typical on its
working tree). The analysis also ran a fifth delay-line stage of 0.13 um
length, which ends a read's word line sooner and so discharges the bit
lines less. With the narrower nMOS it gave 184.85 uW on the power bench,
2 uW less, and it is not built.
