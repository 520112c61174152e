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

Every figure below comes from the schematic: hand-written SPICE with
estimated wire loads and the kit's PSP models in ngspice-45. Nothing is
drawn or extracted yet, and the Python model is not built. All figures come
from commit aac0ab0. "Sign-off" is the whole `signoff run
signoff/horam.toml`, which ended SIGNOFF OPEN, and "typical" is
`signoff sim signoff/horam.toml BENCH --corner typical`.

| Row | Limit | Typical | Worst corner | Run | Source |
|---|---|---|---|---|---|
| pattern_typical, pattern (bit errors) | 0 | 0 | 0 at every corner | sign-off | schematic |
| standby (nA, at 85 C) | at most 200 (stretch 100) | 8.36 | 63.9 at fast | typical; sign-off | schematic |
| read_access (ns) | at most 6 at slow, 0 and 85 C | 2.28 at 0 C, 2.62 at 85 C | 3.69 at slow, 85 C | typical; sign-off | schematic, column not extracted yet |
| wake (ns) | at most 20 | 12.21 | 13.10 at slow | sign-off | schematic |
| read_snm (mV, mean minus 3 sigma at 1.08 V) | at least 40 | 225.4 | 178.7 at fs | sign-off | schematic |
| write_margin (mV, mean minus 3 sigma at 1.08 V, 0 C) | at least 100 | 247.1 | 197.6 at sf | sign-off | schematic |
| active_power (uW) | at most 200 | 158.5 | | sign-off | schematic |
| sense_offset (mV, sigma, project row) | at most 15 | 10.90 | 11.46 at slow | sign-off | schematic |
| model_standby, controller and flow rows | | not built | | | |

The benches also print these figures, which no row of the specification
gates:

| Figure | Typical | Range over the corners | Run |
|---|---|---|---|
| Largest number of word lines above VDD/2 at once (pattern) | 1 | 1 | sign-off |
| Smallest bit-line split at SAE (pattern, counted as an error below 90 mV) | 799 mV | 490 mV at slow to 1044 mV at fast | sign-off |
| Word line falling to CLK falling (access) | 2.68 ns at 0 C, 2.28 ns at 85 C | 1.22 ns at slow, 85 C | typical; sign-off |
| Peak word-line voltage during the wake ramp | 41 mV | 38 to 59 mV | sign-off |
| VDDP 1 ns before PD falls (wake, decayed start) | 1.4 mV | -1.5 to 3.9 mV | sign-off |

Items not met or not built are listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command (installed on the build machines,
`signoff help`). It judges every row of the specification from the benches
in `benches/` and the configuration `signoff/horam.toml`, which includes the
specification's limits in `signoff/horam.limits.toml`. Only SIGNOFF PASS, its
last line, is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

## Getting started

You need ngspice, Icarus Verilog, Python 3 with `venv`, GNU make and the
IHP SG13G2 PDK under `$PDK_ROOT`. Two commands do all set-up and run the
main jobs:

```
make pattern    # the pattern bench at the typical corner
make test       # the project's own tests
```

Both create a Python environment in `build/venv` from `requirements.txt` and
build the controller images for ngspice's d_cosim from `rtl/` and
`benches/hosts/`. `make bench BENCH=wake CORNER=slow` runs any bench at one
corner, and `make signoff` runs the whole sign-off. `.ci/run` is what CI
runs on a fresh clone: it installs what is missing, calls `make test` and
`make signoff`, prints `signoff/pending` and its own wall time.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE subcircuits, the top `horam` |
| `rtl/` | The controller `horam_ctrl` |
| `benches/` | ngspice decks, one for each bench of the configuration |
| `benches/hosts/` | The bench host around the controller, run by d_cosim |
| `benches/include/` | Shared bench parts and initial states (typed out by `initial_state.py`) |
| `horam/` | Post scripts of the benches: read SNM, pattern and wake judges, raw reader |
| `tests/` | pytest tests, the controller testbench, cases and planted faults |
| `signoff/` | Sign-off configuration, the specification's limits, the pending list |
| `doc/` | Design review and design failures |

## Benches

| Bench | What it does |
|---|---|
| pattern | The controller writes the checkerboard to all 16 words, powers the macro down for six cycles, wakes it, reads all 16, writes the inverse and reads all 16 again. `horam.pattern` counts read errors, word lines that rise out of turn or not at all, and columns whose bit-line split at SAE is below 90 mV (six times the 15 mV offset sigma). Its power-down is too short to reach the decayed state, which the wake bench covers |
| wake | Starts from the decayed state by `.ic` (VDDP, bit lines and sense nodes at 0 V, cells at checkerboard), wakes, and reads all 16 words from 15 down to 0 while the address pins hold 0 through the ramp. t_wake runs from PD falling to the last bit of word 15 reaching its value, and is printed only if all 16 words are right |
| standby | Power-down with the checkerboard kept, current into VDD only, averaged from 9 to 10 us and required to agree within 1% with 8 to 9 us |
| access | Reads of words 5, 6 and 5, so every Q bit moves both ways. Clock at the macro pin to the slowest Q bit within 10% of its rail, and the margin from the word line falling to CLK falling |
| power | Alternating write and read at 100 MHz for 20 cycles, mean power into the macro's VDD |
| rsnm, write_margin | One cell with mismatch, 30 samples a corner |
| sa_offset | One sense amplifier with mismatch, 30 samples a corner |

Every whole-macro bench runs the controller RTL inside ngspice through
d_cosim and reaches the macro pins through kit standard cells (PD through
`sg13g2_inv_4`, the clock through 50 ohm and `sg13g2_buf_8`).

## CPU time

Each ngspice run uses one thread. The times below are ngspice's analysis
times in the sign-off run of commit aac0ab0 on the 8-core build machine, with
all eight cores busy.

| Bench | Runs | Time a run | CPU in all |
|---|---|---|---|
| pattern (770 ns, about 2,500 PSP devices and the controller) | 5 corners | 22.7 to 25.1 min (24.7 at typical) | 121 min |
| wake (215 ns) | 5 corners | 6.4 to 7.3 min | 34 min |
| power (280 ns) | 1 | 8.6 min | 8.6 min |
| standby (10 us) | 1, and 1 more for the planted fault | about 2.5 min | 5 min |
| access (42 ns) | 2 temperatures | about 1.5 min | 3 min |
| sa_offset | 30 samples at 5 corners | about 8 s | 20 min |
| rsnm, write_margin | 30 samples at 5 corners each | a few seconds | a few minutes |

The architecture budgeted 15 minutes for a pattern run. The measured run is
about 25 minutes, so the pattern corners set the wall time of the whole
sign-off: 28 minutes (spec 25 min, planted fault 2.5 min). Everything else
packs beside the five pattern runs on 8 cores. The pattern, wake and power
benches keep ngspice's default truncation tolerance (`set xtrtol=7`), since the
controller's XSPICE devices would otherwise lower it to 1 and double the run
time (895 s against 415 s of analysis for the typical wake run, see
`doc/failures.rst`). A clean-clone run of `.ci/run` on commit e8f85b4 took 27 min 27 s.

