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

The column (16 cells, precharge, write driver and sense amplifier) is drawn
and extracted, and every macro bench simulates 16 copies of the extracted
column (capacitance only) with the schematic decoder, timing and header:
hand-written SPICE with estimated wire loads and the kit's PSP models in
ngspice-45. The cell and sense-amplifier mismatch benches run on the
schematic cell and amplifier. The Python model is not built yet. "Sign-off" is
the whole `signoff run signoff/horam.toml` on commit 1d17ca1, which ended
SIGNOFF OPEN with only the rows of `signoff/pending` open, and "column" is
`signoff run signoff/horam_column.toml` on the same commit, which ended
SIGNOFF PASS. signoff labels every figure of the macro configuration "on the
schematic" because the decoder, timing and header stay schematic; the Source
column below says what was extracted.

| Row | Limit | Figure (worst) | Where | Run | Source |
|---|---|---|---|---|---|
| pattern_typical, pattern (bit errors) | 0 | 0 | every corner | sign-off | extracted column |
| standby (nA, at 85 C, VDD and every input pin) | at most 200 (stretch 100) | 63.87 | fast | sign-off | extracted column |
| read_access (ns) | at most 6 at slow, 0 and 85 C | 3.69 at 0 C, 4.02 at 85 C | slow | sign-off; column | extracted column |
| wake (ns) | at most 20 | 13.45 (11.69 to 13.45) | slow | sign-off | extracted column |
| read_snm (mV, mean minus 3 sigma at 1.08 V) | at least 40 | 178.7 | fs | sign-off | schematic cell |
| write_margin (mV, mean minus 3 sigma at 1.08 V, 0 C) | at least 100 | 197.6 | sf | sign-off | schematic cell |
| active_power (uW) | at most 200 | 178.1 | typical | sign-off | extracted column |
| sense_offset (mV, sigma, project row) | at most 15 | 11.46 | slow | sign-off | schematic amplifier |
| bit_line_split (mV, project row) | at least 90 | 508.1 | slow, 0 C | sign-off | extracted column |
| wake_inrush (mA, project row) | at most 6 | 3.59 | fast | sign-off | extracted column |
| sense_time (ns, project row) | at most 0.5 | 0.433 | slow | CI run of daaf0b0 (below) | schematic amplifier, SAE loaded with the drawn wire of 15 columns |
| horam_column area (um2) | | 338.8 (6.25 x 54.21 um) | | column | drawn layout |
| model_standby, controller and flow rows | | not built | | | |

Active power rose from 158.5 uW on the schematic column to 178.1 uW, because
the drawn SAE, PRE_N and data wires carry more capacitance than their
estimates (SAE alone is 9.2 fF a column against 12 fF estimated for all 16).

The benches also print these figures, which no row of the specification
gates, all from the sign-off run:

| Figure | Range over the corners | Source |
|---|---|---|
| Largest number of word lines above VDD/2 at once (pattern) | 1 | extracted column |
| Smallest bit-line split at SAE (pattern, counted as an error below 90 mV) | 507 mV at slow to 1092 mV at fast (851 mV at typical) | extracted column |
| Word line falling to CLK falling (access, slow) | 1.69 ns at 0 C, 1.22 ns at 85 C | extracted column |
| Standby through the input pins (at fast, 85 C) | 0.83 nA, all of it through PD into the word-line clamps | extracted column |
| Cost of a clock left running in power-down (at fast, 85 C) | 1.27 uA at 100 MHz (12.7 fC a rising edge) | extracted column |
| Peak word-line voltage during the wake ramp | 45 to 73 mV | extracted column |
| Peak VDD current at wake, behind 10 ohm of grid | 0.95 mA at slow to 3.59 mA at fast | extracted column |
| Lowest VDD at the macro pin during the wake ramp | 36 mV below VDD at fast, 9.5 mV at slow | extracted column |
| VDDP 1 ns before PD falls (wake, decayed start) | -7.9 to 3.0 mV | extracted column |

Each block's shortest bench was also run once at the crossings of the
specification's supply and temperature ranges, and of the wiring against the
transistors, outside CI (`make crossings`). Every run met its row. The table
is in `doc/corners.rst`. The drawn column and its rule figures are described
in `doc/layout.rst`, the findings of the design reviews in
`doc/design_review.rst`, and each design failure met in `doc/failures.rst`.

Items not met or not built are listed in `signoff/pending`, which CI prints.

![The drawn column, lower half left and upper half right](doc/horam_column.png)

The picture is written from the built GDS by `layout/plot_column.py`
(`make column-plot`).

## Sign-off

The project needs the `signoff` command (installed on the build machines,
`signoff help`). It judges every row of the specification from the benches
in `benches/` and two configurations. `signoff/horam.toml` (kind models)
includes the specification's limits in `signoff/horam.limits.toml` and judges
the macro, with the column simulated from its extracted layout.
`signoff/horam_column.toml` (kind analog) includes
`signoff/horam_column.limits.toml` and judges the drawn column alone: zero
errors in the kit's DRC deck, an LVS match, extraction, and read access on the
extracted column. Only SIGNOFF PASS, its last line, is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

Each configuration has a planted fault that its run must catch: a header
switch copied from a thin-oxide pMOS (standby) and a column layout without
the thick-oxide stripe over the pull-ups (lvs, with the layout rebuilt by
`make -B layout` in the copy).

## Getting started

You need ngspice, Icarus Verilog, Python 3 with `venv`, GNU make, the IHP
SG13G2 PDK under `$PDK_ROOT`, and `$PYTHON_EXE` naming a Python that has
KLayout's `klayout` module, which the kit's layout scripts need. These
commands do all set-up and run the main jobs:

```
make pattern    # the pattern bench at the typical corner
make test       # the project's own tests
make layout     # draws the column into build/gds/horam_column.gds
make rules      # the project's own LU.b and wide-line space figures
```

`make test` and `make pattern` create a Python environment in `build/venv`
from `requirements.txt` and build the controller images for ngspice's
d_cosim from `rtl/` and `benches/hosts/`. Every bench target builds the
layout first, because the benches simulate the extracted column and fail if
the stored words do not reach its cells. `make bench BENCH=wake
CORNER=slow` runs any bench at one corner, `make signoff` runs the whole
sign-off of `signoff/horam.toml` (`CONFIG=signoff/horam_column.toml` for the
column's), and `make -j 4 -k crossings` runs the crossing runs. `.ci/run` is
what CI runs on a fresh clone: it installs what is missing, calls
`make test` and `make rules`, runs both sign-offs side by side, and prints
`signoff/pending` and its own wall time.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE subcircuits, the top `horam` |
| `layout/` | The column's layout script, its plot and the project's kit-rule script |
| `rtl/` | The controller `horam_ctrl` |
| `benches/` | ngspice decks, one for each bench of the configurations, and the wiring-crossing configuration |
| `benches/hosts/` | The bench host around the controller, run by d_cosim |
| `benches/include/` | Shared bench parts and initial states (typed out by `initial_state.py`) |
| `horam/` | Post scripts of the benches: read SNM, pattern and wake judges, raw reader |
| `tests/` | pytest tests, the controller testbench, cases and planted faults |
| `signoff/` | Sign-off configurations, the specification's limits, the pending list |
| `doc/` | Layout, crossings, design review and design failures |

## Benches

| Bench | What it does |
|---|---|
| pattern | The controller writes the checkerboard to all 16 words, powers the macro down for six cycles, wakes it, reads all 16, writes the inverse and reads all 16 again. `horam.pattern` counts read errors, word lines that rise out of turn or not at all, and columns whose bit-line split at SAE is below 90 mV (six times the 15 mV offset sigma). Its power-down is too short to reach the decayed state, which the wake bench covers |
| wake | Starts from the decayed state by `.ic` (VDDP, bit lines and sense nodes at 0 V, cells at checkerboard), wakes, and reads all 16 words from 15 down to 0 while the address pins hold 0 through the ramp. t_wake runs from PD falling to the last bit of word 15 reaching its value, and is printed only if all 16 words are right. VDD reaches the macro through 10 ohm of grid, and the bench prints the peak VDD current, the charge and the lowest VDD at the pin over the wake cycle |
| standby | Power-down with the checkerboard kept and the pins at the levels that the controller leaves there (PD high, the rest low). The current into VDD and every input pin, averaged from 9 to 10 us and required to agree within 1% with 8 to 9 us. The clock then runs for 20 cycles, and the charge into CLK on its rising edges gives the cost of a running clock |
| access | Reads of words 5, 6 and 5, so every Q bit moves both ways. Clock at the macro pin to the slowest Q bit within 10% of its rail, the margin from the word line falling to CLK falling, and the smallest bit-line split at SAE |
| power | Alternating write and read at 100 MHz for 20 cycles, mean power into the macro's VDD |
| rsnm, write_margin | One cell with mismatch, 30 samples a corner |
| sa_offset | One sense amplifier with mismatch, 30 samples a corner |
| sense_delay | One sense amplifier between bit lines split by 150 mV through 20 kOhm, SAE to Q, and Q ignoring the full-swing write after each read |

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
these levels: 0.83 nA at fast, 85 C, all of it the gate current of the
word-line clamps through PD.

CLK may keep running in power-down, because CS is low and a running clock
starts no access. Its cost is the charge that the clock driver puts into the
CLK pin on each rising edge, 12.7 fC at fast, 1.32 V, 85 C, or 1.27 uA at
100 MHz, drawn from the clock driver's supply rather than from VDD (sign-off,
extracted column). The standby figure is taken with CLK low, so stop the
clock in power-down where you can.

## CPU time

Each ngspice run uses one thread. The times below are the wall times of each
run in the sign-off run of commit 1d17ca1 on the 8-core build machine (the
macro's configuration on six cores beside the column's on two), with every
core busy.

| Bench | Runs | Time a run | CPU in all |
|---|---|---|---|
| pattern (770 ns, about 2,500 PSP devices and the controller) | 5 corners | 23.9 to 26.8 min (26.1 at typical) | 129 min |
| wake (215 ns) | 5 corners | 6.6 to 7.2 min | 35 min |
| power (280 ns) | 1 | 9.0 min | 9.0 min |
| standby (10 us and 20 clock cycles) | 1, and 1 more for the planted fault | 5.5 min, 6.1 min for the fault | 12 min |
| access (42 ns) | 2 temperatures | 1.6 min | 3.2 min |
| sa_offset | 30 samples at 5 corners | 5 to 8 s | 16 min |
| rsnm, write_margin | 30 samples at 5 corners each | under 2 s | 4.4 min |
| column: drc, lvs, pex, access and its planted fault | 1 | | about 5 min |

The pattern runs set the wall time. One extracted pattern run at typical
took 1,506 s of analysis (25.2 min wall, `signoff sim signoff/horam.toml
pattern --corner typical` on the working tree after 4215a19 with the column's
layout key in), against
1,507 s on the schematic column (the same command before the layout key went
in), so extraction did not lengthen it. The pattern's time-out is twice that,
51 minutes. Looking for time in the set-up gave none: a 1 ns print step in
place of 200 ps changed the power run from 547 s to 526 s of analysis, within
the spread of a busy machine, and ngspice's `rusage` of the power run put 461
of its 518 s in loading the device models, over 29,427 iterations at 7,745
time points with 1,975 of them rejected (both at typical on the schematic
column, the working tree after commit 4215a19). The decks already save only
the vectors that their measures need. The sign-off took 43 minutes with the macro on six
cores: the shorter benches queued behind the five pattern runs on one core,
and the planted fault's standby run comes after the specification. `.ci/run`
now gives the macro all eight cores and the column one. A clean-clone run of
`.ci/run` on commit daaf0b0 with an empty HOME took 34 min 26 s (the
macro's specification about 27 min, then its planted fault 6 min) and gave
the same figures, with sense_time at 0.433 ns at slow. One pattern run and
the fault's standby run after it are the floor, so the 30-minute aim is not
met.
