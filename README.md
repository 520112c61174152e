# Horam

Horam is a 256-bit SRAM hard macro (16 words of 16 bits) in IHP SG13G2 at
1.2 V, for the always-on retention domain of an accelerator tile. It keeps
its data in power-down with the periphery cut off by a thick-oxide header,
and wakes within two 100 MHz cycles. Every bit is a half-stacked cell: each
pull-down of the cross-coupled pair is two series sg13_lv nMOS, so the off
stack reverse-biases its own middle node, while the pull-ups and access
devices are single thick-oxide devices. A SystemVerilog controller
sequences access, power-down and wake-up.

```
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
```

## Results

Every block of the macro is drawn and extracted (capacitance only): the
column, the decoder, the timing block and the header, each by its own
klayout.db script, and the top script places them into one hard macro of
123.5 x 62.31 um with its GDS and LEF. The macro benches of
`signoff/horam.toml` simulate 16 copies of the extracted column with the
extracted decoder, timing block and header, in the kit's PSP models in
ngspice-45. Only the top's own wires (the Metal4 risers, margin lines and
straps) come from estimates there, three capacitors of 2.5 fF on PRE_N, SAE
and WPULSE. `signoff/horam_macro.toml` extracts the whole macro in one
piece and measures read access on it. The cell and sense-amplifier mismatch
benches run on the schematic cell and amplifier. The Python model
(`doc/model.rst`) is fitted at each corner to block runs of the schematic
cells and predicts the macro's standby deck from a fit that leaves the
compared point out. The controller's figures come from Icarus and from its
routed and extracted layout (`doc/controller.rst`). "CI" is the clean-clone
`.ci/run` of commit 87bd2e0, whose six sign-offs are named by their
configurations below. signoff labels every figure of `signoff/horam.toml`
"on the schematic" because its kind reads no layout of the top, so the Source
column says what was extracted.

| Row | Limit | Figure (worst) | Where | Run | Source |
|---|---|---|---|---|---|
| pattern_typical, pattern (bit errors) | 0 | 0 | every corner | horam | every block extracted, top wires estimated |
| standby (nA, at 85 C, VDD and every input pin) | at most 200 (stretch 100) | 63.84 | fast | horam | every block extracted |
| read_access (ns), macro benches | at most 6 at slow, 0 and 85 C | 2.86 at 0 C, 2.98 at 85 C | slow | horam | every block extracted, top wires estimated |
| read_access (ns), whole macro | at most 6 at slow, 0 and 85 C | 2.91 at 0 C, 3.02 at 85 C | slow | horam_macro | fully extracted macro |
| read_access (ns), column | at most 6 at slow, 0 and 85 C | 2.41 at 0 C, 2.46 at 85 C | slow | horam_column | extracted column and decoder, schematic timing and header |
| wake (ns) | at most 20 | 12.58 (11.09 to 12.58) | slow | horam | every block extracted |
| read_snm (mV, mean minus 3 sigma at 1.08 V) | at least 40 | 178.7 | fs | horam | schematic cell |
| write_margin (mV, mean minus 3 sigma at 1.08 V, 0 C) | at least 100 | 197.6 | sf | horam | schematic cell |
| active_power (uW, 12 of the 16 D and Q bits changing at each access) | at most 200 | 186.7 | typical | horam | every block extracted, top wires estimated |
| active_power_flip (uW, all 16 D and Q bits changing at each access, project row) | at most 200 | 194.1 | typical | horam_macro | fully extracted macro |
| model_standby (%, model's prediction against transistors on standby) | at most 20 | 7.80 (0.49 to 7.80) | slow | horam | model; every block extracted |
| controller_bench (failed checks) | 0 | 0 | | horam | controller RTL |
| controller_reset (unknown outputs) | 0 | 0 | | horam | controller RTL |
| flow_route (violations after detailed routing) | 0 | 0 | | horam | controller layout |
| flow_slack_slow (ns, worst of setup and hold, 5% derate) | at least 0 | 0.275 (hold) | slow | horam | controller layout, extracted |
| flow_slack_fast (ns, worst of setup and hold, 5% derate) | at least 0 | 0.112 (hold) | fast | horam | controller layout, extracted |
| sense_offset (mV, sigma, project row) | at most 15 | 10.82 | slow | horam | schematic amplifier, SAE loaded with 250 fF |
| sense_time (ns, project row) | at most 0.5 | 0.421 | slow | horam | schematic amplifier |
| sense_q_droop, sense_q_bump (mV, project rows) | at most 108 | 47.4, 43.9 | fast | horam | schematic amplifier |
| bit_line_split (mV, project row; stretch at most 250) | at least 150 | 214.5 (214.5 to 236.6) | slow, 0 C | horam | every block extracted |
| wl_margin (ns, word line falling to CLK falling, project row) | at least 1 | 1.09 | slow, 85 C | horam | every block extracted |
| wake_inrush (mA, project row) | at most 6 | 3.60 | fast | horam | every block extracted |
| model_standby_fast (%, project row) | at most 20 | 6.13 | fast | horam | model; every block extracted |
| retention (flipped bits, project row, 85 C; smallest split 1080 mV) | 0 | 0 | every corner | horam | every block extracted |
| standby_flips (flipped bits, project row) | 0 | 0 | fast, 85 C | horam | every block extracted |
| word_line_delay (ns, WLEN to word line into 16 columns) | at most 0.5 | 0.488 at 0 C, 0.483 at 85 C | slow | horam_decoder | extracted decoder and columns |
| wlen_margin (ns, WLEN falling to CLK falling) | at least 1.5 | 1.83 | slow, 85 C | horam_timing | extracted timing block |
| vddp_drop (mV, mean, header under the active current at slow) | at most 30 | 16.3 | slow | horam_header | extracted header |
| area (um2) | at most 8,000 (plan) | 7,695 (123.5 x 62.31 um) | | horam_macro | drawn macro |

Active power is 186.7 uW at typical with the power bench's data, which
changes 12 of the 16 D and Q bits at each access, and 194.1 uW on the whole
macro extracted in one piece with every D and Q bit changing at each access
(CI, `horam` and `horam_macro`), against the 200 uW limit. The power bench
takes the top with a 0 V ammeter in each block's supply
(`benches/macro_views.py probe`) and prints where the power goes (CI, every
block extracted): 100.5 uW into the 16 columns' periphery, 60.4 uW into the
timing block, 23.7 uW into the decoder and 2.1 uW into the array, which with
the header's own 0.1 uW make 186.7 uW, and 1.58 pJ a write cycle against
2.16 pJ a read cycle. With every bit changing, a write cycle takes 1.59 pJ
and a read cycle 2.29 pJ. By the loads that `cells/horam_timing.spice` states
(PRE_N about 70 fF every cycle, SAE about 275 fF in each read, WPULSE about
75 fF in each write), most of the timing block's share charges lines that it
drives into the columns. The largest part of the columns' share restores the
bit lines and latch nodes after each access. `doc/failures.rst` gives a
finer breakdown of a write cycle and the change that took it from 1.73 to
1.58 pJ.

The model's sweeps are in `doc/model.rst`, from `make model-sweeps` on the
release commit e0b7653, before SAE moved and the other blocks were drawn
(model, schematic cell and amplifier, extracted column for the access and
standby runs): standby within 7.8% of the transistors at 0, 27, 55 and 85 C
at every corner, a wrong bit in the macro at a probability of 1.7e-104 or
less from 1.0 to 1.32 V if the Gaussian tails hold (the largest at fs,
85 C, 1.32 V; the macro does not read at 0.8 and 0.9 V at slow, 0 C), and a
data-retention voltage of at most 0.313 V (fs, 0 C). The datasheet is
`doc/datasheet.rst`.

The benches also print these figures, which no row of the specification
gates, from the CI run's `signoff/horam.toml` unless marked:

| Figure | Range over the corners | Source |
|---|---|---|
| Largest number of word lines above VDD/2 at once (pattern) | 1 | every block extracted |
| Smallest bit-line split at SAE (pattern, counted as an error below 90 mV) | 211.7 mV at slow to 512.7 mV at fs (356.9 mV at typical) | every block extracted |
| Word line falling to CLK falling (access, slow) | 1.32 ns at 0 C, 1.09 ns at 85 C | every block extracted |
| Standby through the input pins (at fast, 85 C) | 0.80 nA, through PD into the word-line clamps | every block extracted |
| Cost of a clock left running in power-down (standby bench `clk_cost_uA`, at fast, 85 C, clean-clone CI run of commit e86b10e) | 1.78 uA at 100 MHz (17.75 fC a rising edge), 28 times the 63.84 nA standby | every block extracted, top wires estimated |
| Peak word-line voltage during the wake ramp | 90.8 mV at fast to 184.7 mV at slow, far below the 0.7 V at which the hv access devices conduct | every block extracted |
| Peak VDD current at wake, behind 10 ohm of grid | 0.94 mA at slow to 3.60 mA at fast | every block extracted |
| Lowest VDD at the macro pin during the wake ramp | 36 mV below VDD at fast, 9.4 mV at slow | every block extracted |

Each block's shortest bench was also run once at the crossings of the
specification's supply and temperature ranges, and of the wiring against the
transistors, outside CI (`make crossings`). Every run met its row. The table
is in `doc/corners.rst`. The drawn column and its rule figures are described
in `doc/layout.rst`, the findings of the design reviews in
`doc/design_review.rst`, and each design failure met in `doc/failures.rst`.

The macro's top wires are estimated in the macro benches of
`signoff/horam.toml` at 2.5 fF each on PRE_N, SAE and WPULSE. The whole
macro extracted in one piece carries 4.0, 13.0 and 5.3 fF more on them than
the timing block's and the 16 columns' own extractions (49.1, 164.6 and
26.1 fF in all, `signoff extract signoff/horam_macro.toml horam` against the
blocks' extractions, working tree of commit 1ea1083), so the estimates are
low by 1.5 to 10.5 fF, 3 to 6% of each net's load. Read access on the whole
extracted macro, which includes them, is in the table above.

## Area and layout

The macro measures 123.5 x 62.31 um, 7,695 um2 (`signoff/horam_macro.toml`,
figure horam.area_um2), or 30.1 um2 a bit. The kit's 256 x 8 single-port
macro measures 236.8 x 74.1 um for 2,048 bits, 8.6 um2 a bit, so Horam
takes 3.5 times its area per bit. The comparison leaves out what sets the
two apart: the kit's macro shares its periphery among eight times the bits
and is drawn with a 6T cell, while Horam has 16 rows, so its per-column
periphery (23.61 of the column's 54.21 um) weighs on every bit, its cells
carry thick-oxide pull-ups and access devices and a two-device stack under
the kit's ordinary logic rules, and it holds a power-down header and decap
that the kit's macro has no need of. Neither figure counts a placement halo.
The floorplan and each block's layout are in `doc/layout.rst`.

![The whole macro](doc/horam.png)

![The drawn column, lower half left and upper half right](doc/horam_column.png)

The pictures are written from the built GDS by `layout/plot_macro.py` and
`layout/plot_column.py` (`make macro-plot`, `make column-plot`).

## Sign-off

The project needs the `signoff` command (installed on the build machines,
`signoff help`). It judges every row of the specification from the benches
in `benches/` and six configurations. Only SIGNOFF PASS, its last line, is
signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/horam.toml` | models | Every row of the specification (its limits in `signoff/horam.limits.toml`) and the project's rows, on the macro with the column, decoder, timing block and header each simulated from its own extraction, and the top's own wires from estimates |
| `signoff/horam_column.toml` | analog | The drawn column: DRC, LVS, extraction, read access on the extracted column (its limit in `signoff/horam_column.limits.toml`) |
| `signoff/horam_decoder.toml` | analog | The drawn decoder: DRC, LVS, extraction, WLEN to the selected word line into 16 extracted columns |
| `signoff/horam_timing.toml` | analog | The drawn timing block: DRC, LVS, extraction, WLEN ending at least 1.5 ns before CLK falls |
| `signoff/horam_header.toml` | analog | The drawn header and decap: DRC, LVS, extraction, the mean drop on VDDP under the active current at slow |
| `signoff/horam_macro.toml` | analog | The whole macro drawn and extracted in one piece: DRC, LVS, extraction, its LEF, read access at slow, and active power at typical with every bit changing |

The runs must catch five planted faults, each a patch applied to a copy of
the project. In `signoff/horam.toml` a header switch copied from a thin-oxide
pMOS, in the schematic and in the layout script alike and with the layout
rebuilt, fails standby; the decoder's supply wired to VDD in the top netlist
fails the model's row at the fast corner (a path that the model's block runs
never see); and a controller that raises PD on the capture edge of a read
fails its own testbench. In `signoff/horam_column.toml` a column layout
without the thick-oxide stripe over the pull-ups fails lvs, and in
`signoff/horam_decoder.toml` a word-line clamp whose gate is drawn onto VSS
in place of PD fails lvs, each with the layout rebuilt in the copy.

### Release

`signoff run signoff/horam.toml --release` and `signoff run
signoff/horam_column.toml --release` on commit e0b7653, before the other
blocks were drawn, both ended **SIGNOFF PASS**. The clean-clone `.ci/run` of
commit a50163d with an empty HOME ran all six configurations whole; the
CPU time section below gives its times. No `--release` run was made of
this commit.

## Getting started

You need ngspice, Icarus Verilog, Python 3 with `venv`, GNU make, the IHP
SG13G2 PDK under `$PDK_ROOT`, `$PYTHON_EXE` naming a Python that has
KLayout's `klayout` module, which the kit's layout scripts need, and for the
controller's flow Yosys, OpenROAD and the OpenROAD flow scripts under
`$FLOW_HOME` with the ihp-sg13g2 platform. These commands do all set-up and
run the main jobs:

```
make pattern     # the pattern bench at the typical corner
make test        # the project's own tests
make layout      # draws every block and the macro into build/gds/, the LEF into build/lef/
make rules       # the project's own LU.b and wide-line space figures on every drawn block
make controller  # the controller's own testbench around the macro model
make reset       # the controller's reset test
make flow        # the controller through the OpenROAD flow
```

`make test` and `make pattern` create a Python environment in `build/venv`
from `requirements.txt` and build the controller images for ngspice's
d_cosim from `rtl/` and `benches/hosts/`. Every bench target builds the
layout first, because the benches simulate the extracted column and fail if
the stored words do not reach its cells. `make bench BENCH=wake
CORNER=slow` runs any bench at one corner, `make signoff` runs the whole
sign-off of `signoff/horam.toml` (`CONFIG=signoff/horam_macro.toml` and so on
for the others), and `make -j 4 -k crossings` runs the crossing runs. Two longer
jobs run outside CI and write what the documents show: `make model-sweeps`
(about 180 CPU minutes, without `-j`) runs the model's sweeps into
`doc/model_results/` and draws its plots, and `make datasheet-plots` (about
9 CPU minutes) runs the benches behind the datasheet's other plots. `.ci/run`
is what CI runs on a fresh clone: it installs what is missing, checks that
the flow's tools are there, calls `make test` and `make rules` (which draw
every block, the macro and its LEF), runs the macro's sign-off on seven
cores beside the five drawn blocks' configurations one after another on the
eighth, and prints the CPU time of every configuration and bench,
`signoff/pending` and its own wall time.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE subcircuits, the top `horam` |
| `layout/` | One layout script a drawn block (column, decoder, timing, header), their shared layers and helpers, the macro's top script with its LEF writer, the plots and the project's kit-rule script |
| `rtl/` | The controller `horam_ctrl` |
| `benches/` | ngspice decks, one for each bench of the configurations, and the wiring-crossing and model-sweep configurations |
| `benches/hosts/` | The bench host around the controller, run by d_cosim |
| `benches/include/` | Shared bench parts and initial states (typed out by `initial_state.py`) |
| `benches/model/` | The model's block decks |
| `benches/controller/` | The macro model, the controller's testbench and reset test, and their runner |
| `flow/` | The controller's OpenROAD flow script, configuration and constraints |
| `horam/` | The Python model and its bench, the post scripts of the benches (read and hold SNM, pattern and wake judges, raw reader) and the CPU table of a sign-off |
| `tests/` | pytest tests, the controller sequence testbench, cases and planted faults |
| `signoff/` | Sign-off configurations, the specification's limits, the pending list |
| `doc/` | Datasheet, model, controller, layout, crossings, design review and design failures, with the plots and their generators in `doc/plots/` and the model's sweep results in `doc/model_results/` |

## Benches

| Bench | What it does |
|---|---|
| pattern | The controller writes the checkerboard to all 16 words, powers the macro down for six cycles, wakes it, reads all 16, writes the inverse and reads all 16 again. `horam.pattern` counts read errors, word lines that rise out of turn or not at all, and columns whose bit-line split at SAE is below 90 mV (six times the 15 mV offset sigma). Its power-down is too short to reach the decayed state, which the wake bench covers |
| wake | Starts from the decayed state by `.ic` (VDDP, bit lines and sense nodes at 0 V, cells at checkerboard), wakes, and reads all 16 words from 15 down to 0 while the address pins hold 0 through the ramp. t_wake runs from PD falling to the last bit of word 15 reaching its value, and is printed only if all 16 words are right. VDD reaches the macro through 10 ohm of grid, and the bench prints the peak VDD current, the charge and the lowest VDD at the pin over the wake cycle |
| standby | Power-down with the checkerboard kept and the pins at the levels that the controller leaves there (PD high, the rest low). The current into VDD and every input pin, averaged from 9 to 10 us and required to agree within 1% with 8 to 9 us. The clock then runs for 20 cycles, and the charge into CLK on its rising edges gives the cost of a running clock. At the end all 256 stored bits are checked |
| retention | Enters power-down from the active state (VDDP and the bit lines at VDD, PD raised through a kit buffer), holds 10 us, in which VDDP falls below 0.1 V at fast, 85 C, and checks all 256 stored bits and the smallest split |
| access | Reads of words 5, 6 and 5, so every Q bit moves both ways. Clock at the macro pin to the slowest Q bit within 10% of its rail, the margin from the word line falling to CLK falling, and the smallest bit-line split at SAE |
| power | Alternating write and read of one word at 100 MHz for 20 cycles, the address stepping by 7 and 12 of the 16 D and Q bits changing at each access, mean power into the macro's VDD, with the host's done pin and error pins checked. The top carries a 0 V ammeter in each block's supply (`benches/macro_views.py probe`), so the bench also prints the power into the header, the array, the timing block, the decoder and the columns' periphery, and the mean energy of a write cycle and of a read cycle, each cycle taken from one rising CLK edge to the next |
| power (macro) | `benches/macro_power.sp` on the macro extracted in one piece (`signoff/horam_macro.toml`): the controller writes each of words 0 to 7 with the inverse of what it holds and reads it back in the next cycle. From the second write on, every write moves all 16 D pins and flips 16 cells and every read moves all 16 Q pins, and the bench prints the mean power into VDD over those 14 cycles and the energy of a write and of a read cycle |
| decoder_delay | The extracted decoder into 16 extracted columns: WLEN to the selected word line, and the number of word lines above VDD/2 (`signoff/horam_decoder.toml`) |
| timing_wlen | The extracted timing block with its drawn loads: WLEN falling to CLK falling in a read and a write (`signoff/horam_timing.toml`) |
| header_drop | The extracted header under a repeating current waveform from a run of the power deck at slow: the mean drop on VDDP (`signoff/horam_header.toml`) |
| rsnm, write_margin | One cell with mismatch, 30 samples a corner |
| sa_offset | One sense amplifier with mismatch, 30 samples a corner |
| sense_delay | One sense amplifier between bit lines split by 150 mV through 20 kOhm, SAE to Q, and Q ignoring the full-swing write after each read |
| model | A command bench (`horam/model_bench.py`): one cell in each stored state, the header off and one periphery slice at four supplies and four temperatures, the model fitted to them, and the unchanged standby deck at the corner, against which it prints the model's error |
| controller | The controller in Icarus against a behavioural macro model that flags every breach of the pin rules, with a scoreboard, over 11,403 cycles of directed and fixed-seed random traffic (`doc/controller.rst`) |
| reset | The controller in Icarus, reset 41 times with unknown and random inputs, counting output bits left unknown |
| flow | The controller through the stock OpenROAD flow at 100 MHz with CORNERS = slow fast and 5% derate, then OpenSTA at each corner on its own |

Every whole-macro bench runs the controller RTL inside ngspice through
d_cosim and reaches the macro pins through kit standard cells (PD through
`sg13g2_inv_4`, the clock through 50 ohm and `sg13g2_buf_8`). Each one reads
back a stored bit at time 0 and fails if the initial state missed the
extracted cells.

## Pins and clock in power-down

While PD is high the controller holds WE, A and D low, changed at the falling
edge. CS is low already, and the word lines and Q are clamped. A pin left
high over the collapsed periphery would drive thin-oxide gates whose channels
sit at 0 V. The standby figure counts the current through every input pin at
these levels: 0.80 nA at fast, 85 C (CI), all of it the gate current of the
word-line clamps through PD.

CLK may keep running in power-down, because CS is low and a running clock
starts no access. Its cost is the charge that the clock driver puts into the
CLK pin on each rising edge, 17.75 fC at fast, 1.32 V, 85 C, or 1.78 uA at
100 MHz, drawn from the clock driver's supply rather than from VDD
(`clk_cost_uA` of the standby bench, every block extracted with the top's
wires estimated, clean-clone CI run of commit e86b10e). That is 28 times the
63.84 nA standby current, which is taken with CLK low, so stop the clock in
power-down where you can.

## CPU time

Each ngspice run uses one thread. `.ci/run` prints the table below at its
end, by configuration and bench, from the sign-off's run folders (`python3
-m horam.cpu_table build/signoff`): the wall time of each simulation run from
its log's creation to its last write, and signoff's own time for the layout
checks and the planted faults. The figures are those of the clean-clone
`.ci/run` of commit a50163d with an empty HOME on the 8-core build machine,
with the macro's configuration on seven cores beside the five drawn blocks'
configurations on the eighth.

| Configuration | Bench or check | Runs | Wall a run (min) | CPU in all (min) |
|---|---|---|---|---|
| horam | access | 2 | 2.5 to 2.8 | 5.3 |
| horam | controller | 1 | 0.0 | 0.0 |
| horam | flow | 1 | 1.3 | 1.3 |
| horam | model | 5 | 5.3 to 5.9 | 28.0 |
| horam | pattern | 5 | 38.3 to 42.5 | 202.3 |
| horam | power | 1 | 13.8 | 13.8 |
| horam | reset | 1 | 0.0 | 0.0 |
| horam | retention | 5 | 1.6 to 1.8 | 8.2 |
| horam | rsnm | 150 | 0.0 to 0.0 | 1.2 |
| horam | sa_offset | 150 | 0.1 to 0.1 | 13.7 |
| horam | sense_delay | 5 | 0.1 to 0.1 | 0.5 |
| horam | standby | 1 | 4.3 | 4.3 |
| horam | wake | 5 | 10.7 to 12.4 | 59.4 |
| horam | write_margin | 150 | 0.0 to 0.1 | 7.3 |
| horam | faults | 1 | 6.3 | 6.3 |
| horam_column | access | 2 | 2.7 to 2.8 | 5.5 |
| horam_column | drc | 1 | 3.1 | 3.1 |
| horam_column | lvs | 1 | 0.0 | 0.0 |
| horam_column | pex | 1 | 0.0 | 0.0 |
| horam_column | faults | 1 | 0.1 | 0.1 |
| horam_decoder | decoder_delay | 2 | 1.6 to 1.6 | 3.1 |
| horam_decoder | drc | 1 | 1.9 | 1.9 |
| horam_decoder | lvs | 1 | 0.0 | 0.0 |
| horam_decoder | pex | 1 | 0.0 | 0.0 |
| horam_decoder | faults | 1 | 0.1 | 0.1 |
| horam_header | header_drop | 1 | 0.2 | 0.2 |
| horam_header | drc | 1 | 0.6 | 0.6 |
| horam_header | lvs | 1 | 0.0 | 0.0 |
| horam_header | pex | 1 | 0.0 | 0.0 |
| horam_macro | access | 2 | 2.7 to 2.9 | 5.6 |
| horam_macro | power | 1 | 12.4 | 12.4 |
| horam_macro | drc | 1 | 0.6 | 0.6 |
| horam_macro | lvs | 1 | 0.5 | 0.5 |
| horam_macro | pex | 1 | 0.5 | 0.5 |
| horam_macro | lef | 1 | 0.0 | 0.0 |
| horam_timing | timing_wlen | 2 | 0.1 to 0.1 | 0.2 |
| horam_timing | drc | 1 | 0.3 | 0.3 |
| horam_timing | lvs | 1 | 0.0 | 0.0 |
| horam_timing | pex | 1 | 0.0 | 0.0 |
| all | | 511 | | 386.8 |

The run took 59 min 27 s: 278 tests passed, all six configurations ended
SIGNOFF PASS, and the five planted faults were caught. The five pattern
runs take five cores for 38 to 43 minutes and set the wall time; the
specification of `signoff/horam.toml` took 52 minutes and its three planted
faults 6.3 minutes after it, while the drawn blocks' configurations ran one
after another on the eighth core. Two planted faults rerun a bench of their
own: the thin-oxide header reruns standby (5.2 minutes) and the decoder on
the array's supply reruns the model at fast (6.2 minutes).

Every bench's time-out is at least three times its slowest run in this CI
run, the faults' reruns included: pattern 135 minutes (run 42.5), wake 40
(12.4), power 45 (13.8), standby 18 (5.2 in the fault's rerun), model 20
(6.2 in the fault's rerun), retention 6 (1.8), access 10 (2.8), flow 5
(1.3), the macro's power 40 (12.4) and access 15 (2.9), the column's access
10 (2.8) and the decoder's delay 10 (1.6); every other bench keeps
signoff's 30-minute default against runs of at most 0.2 minutes. The
specification's 30-minute aim for CI is not met, since one pattern run and
a planted fault's rerun after it are the floor, 49 minutes in this run.
