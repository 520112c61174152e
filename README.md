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

Every figure below comes from the schematic (hand-written SPICE with
estimated wire loads, the kit's PSP models in ngspice-45). Nothing is drawn
or extracted yet, and the Python model is not built. The run that made each
figure is named beside it: `signoff sim signoff/horam.toml BENCH --corner
CORNER` or the whole `signoff run signoff/horam.toml`.

RESULTS_TABLE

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

CPU_TABLE
