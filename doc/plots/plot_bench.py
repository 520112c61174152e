# Horam datasheet bench plots

import argparse
import math
import os
import pathlib
import sys

import numpy as np

# The horam package sits at the project root, two levels above this script.
ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from horam import raw, snm  # noqa: E402
from horam.edges import crossings  # noqa: E402
from horam.pattern import WORD_LINES, JudgeError, cycles, load  # noqa: E402
from horam.wake import Q_PINS, reach_times  # noqa: E402

ACCESS_FILE = "access_wave.dat"
ACCESS_NODES = ["clk", "xmacro.wl5", "xmacro.wl6", "xmacro.xcol0.bl", "xmacro.xcol0.blb",
                "xmacro.sae", "q0"]
WAKE_FILE = "wake.raw"
WAKE_NODES = ["clk", "pd", "cs", "we", "a0", "a1", "a2", "a3", "xmacro.vddp"] + WORD_LINES + Q_PINS
TRACE_NAMES = ["time_ns", "clk", "rst_n", "sleep", "req", "ready", "mem_pd", "mem_cs", "rvalid"]
TRACE_SHOWN = ["clk", "sleep", "ready", "mem_pd", "mem_cs", "rvalid"]
LEVELS = {"0": 0.0, "1": 1.0, "x": math.nan, "z": math.nan}
MIN_POINTS = 2
VDDP_READY = 0.95
DPI = 100

RUNS = {
    "butterfly": "signoff sim signoff/horam.toml rsnm --corner fs --at vdd=1.08 --samples 0",
    "access": "signoff sim signoff/horam.toml access --corner slow --at temp=85",
    "wake": "signoff sim signoff/horam.toml wake --corner slow",
    "trace": "Icarus, rtl/horam_ctrl.sv driven by doc/plots/wake_sequence.sv",
}


class PlotError(Exception):
    pass


def progress(message):
    print(f"plot_bench: {message}", file=sys.stderr)


def read_waves(path, names):
    """Return (time, {name: values}) from ngspice wrdata written without wr_singlescale or names.

    Each vector takes two columns, its own scale and its values, in the order given.
    """
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file, the bench did not write its waveforms")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < MIN_POINTS:
        raise PlotError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    # parse every row, or reject the file
    width = 2 * len(names)
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise PlotError(f"{path}: line {number} has {len(row)} fields, {width} expected")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise PlotError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: non-finite value")

    # check that every vector shares one scale
    time = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], time):
            raise PlotError(f"{path}: the scale of {names[column // 2]} differs from the first")
    if np.any(np.diff(time) <= 0):
        raise PlotError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def read_trace(path):
    """Return (times, {signal: levels}) of the RTL trace, one entry for each distinct time.

    Several lines at one time keep the last, and an unknown level is NaN.
    """
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file, the RTL run did not write its trace")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows or rows[0] != TRACE_NAMES:
        raise PlotError(f"{path}: the header is not '{' '.join(TRACE_NAMES)}'")
    if len(rows) - 1 < MIN_POINTS:
        raise PlotError(f"{path}: {len(rows) - 1} samples, at least {MIN_POINTS} needed")

    # parse every line, or reject the file
    times = []
    levels = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(TRACE_NAMES):
            raise PlotError(f"{path}: line {number} has {len(row)} fields, {len(TRACE_NAMES)} expected")
        try:
            moment = float(row[0])
        except ValueError:
            raise PlotError(f"{path}: line {number} has the time '{row[0]}'") from None
        if not math.isfinite(moment) or (times and moment < times[-1]):
            raise PlotError(f"{path}: line {number} has the time {row[0]}, out of order")
        unknown = [field for field in row[1:] if field.lower() not in LEVELS]
        if unknown:
            raise PlotError(f"{path}: line {number} has the level '{unknown[0]}'")
        values = [LEVELS[field.lower()] for field in row[1:]]
        if times and moment == times[-1]:
            levels[-1] = values
        else:
            times.append(moment)
            levels.append(values)

    table = np.array(levels)
    return np.array(times) * 1e-9, {name: table[:, index] for index, name in enumerate(TRACE_NAMES[1:])}


def trace_edge(times, levels, value):
    """Time of the first change to value after a known other level."""
    for index in range(1, len(times)):
        if levels[index] == value and levels[index - 1] == 1 - value:
            return times[index]
    raise PlotError(f"the trace never changes to {value:g}")


def lobe_square(curve_q, curve_qb, lobe):
    """Lower-left corner (q, qb) and side of the largest square in one lobe.

    lobe 0 lies above the diagonal (qb high) and lobe 1 below it, as in
    snm.lobe_squares, which gives the sides. Each square's diagonal runs at
    slope one between a corner on either curve, so its place is where the
    distance between the curves, in s = q + qb, is largest.
    """
    sides = snm.lobe_squares(curve_q, curve_qb)
    d_q, s_q = snm.diagonal_form(*curve_q)
    d_qb, s_qb = snm.diagonal_form(*curve_qb)
    d = np.unique(np.concatenate([d_q, d_qb]).clip(max(d_q[0], d_qb[0]), min(d_q[-1], d_qb[-1])))
    on_q = np.interp(d, d_q, s_q)
    on_qb = np.interp(d, d_qb, s_qb)
    gap = (on_q - on_qb) / 2 if lobe == 0 else (on_qb - on_q) / 2
    index = int(np.argmax(gap))
    if not math.isclose(gap[index], sides[lobe], rel_tol=1e-9, abs_tol=1e-12):
        raise PlotError(f"lobe {lobe}: square of {gap[index]:.4f} V found, snm gives {sides[lobe]:.4f} V")

    # take the lower-left corner, which lies on the lower curve
    low_s = min(on_q[index], on_qb[index])
    return (low_s - d[index]) / 2, (low_s + d[index]) / 2, sides[lobe]


def save(figure, path, run):
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Generated by doc/plots/plot_bench.py from {run}"})
    size = os.path.getsize(path)
    progress(f"wrote {path}, {size // 1024} kB")


def plot_butterfly(plt, folder, out):
    curves = snm.read_butterfly(folder)
    (q_forced, qb_read), (q_read, qb_forced) = curves
    figure, axes = plt.subplots(figsize=(5.5, 5.5))
    axes.plot(q_forced, qb_read, color="tab:blue", label="q forced, qb read")
    axes.plot(q_read, qb_forced, color="tab:orange", label="qb forced, q read")

    # draw the largest square of each lobe
    for lobe in (0, 1):
        q, qb, side = lobe_square(*curves, lobe)
        axes.add_patch(plt.Rectangle((q, qb), side, side, fill=False, color="black", linewidth=1.2))
        axes.annotate(f"{side * 1e3:.1f} mV", (q + side / 2, qb + side / 2), ha="center", va="center")
        progress(f"butterfly lobe {lobe}: square of {side * 1e3:.1f} mV at q {q:.3f} V, qb {qb:.3f} V")

    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    axes.set_title("Read butterfly, fs, 1.08 V, 85 C, schematic cell without mismatch", fontsize=9)
    figure.text(0.01, 0.01, RUNS["butterfly"], fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "butterfly.png", RUNS["butterfly"])
    plt.close(figure)


def plot_access(plt, folder, out):
    time, waves = read_waves(folder / ACCESS_FILE, ACCESS_NODES)
    progress(f"read {folder / ACCESS_FILE}, {time.size} points up to {time[-1] * 1e9:.1f} ns")
    ns = time * 1e9
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8.5, 6.4), sharex=True)

    # draw the clock and controls
    top.plot(ns, waves["clk"], label="CLK", color="black")
    top.plot(ns, waves["xmacro.wl5"], label="WL5")
    top.plot(ns, waves["xmacro.wl6"], label="WL6")
    top.plot(ns, waves["xmacro.sae"], label="SAE")
    top.set_ylabel("V")
    top.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8)

    # draw the bit lines and output of column 0
    middle.plot(ns, waves["xmacro.xcol0.bl"], label="BL")
    middle.plot(ns, waves["xmacro.xcol0.blb"], label="BLB")
    middle.set_ylabel("V")
    middle.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8)
    bottom.plot(ns, waves["q0"], label="Q0", color="tab:green")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8)

    # mark the reads
    for start, word in ((15, 5), (25, 6), (35, 5)):
        top.annotate(f"read {word}", (start + 0.3, 1.12), fontsize=8)
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
        axes.set_ylim(-0.1, 1.3)
    bottom.set_xlim(12, ns[-1])
    top.set_title("Read access, slow (ss, 1.08 V, 85 C), extracted column, bit lines and Q of column 0",
                  fontsize=9)
    figure.text(0.01, 0.01, RUNS["access"], fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "read_access.png", RUNS["access"])
    plt.close(figure)


def wake_figures(folder, vdd):
    """Waveforms of the wake run with PD falling, the first read and its settling."""
    path = folder / WAKE_FILE
    time, vectors = load(path, WAKE_NODES)
    progress(f"read {path}, {time.size} points up to {time[-1] * 1e9:.1f} ns")
    released = crossings(time, vectors["pd"], vdd / 2, "fall")
    if released.size == 0:
        raise PlotError(f"{path}: pd never falls")
    released = released[0]
    edges = crossings(time, vectors["clk"], vdd / 2, "rise")
    edges = edges[edges <= released]
    if edges.size == 0:
        raise PlotError(f"{path}: no clock edge before pd falls")

    # time the first read as the wake judge does
    accesses = [cycle for cycle in cycles(time, vectors, vdd) if cycle.access and cycle.start > released]
    if not accesses:
        raise PlotError(f"{path}: no access after pd falls")
    first = accesses[0]
    reached = reach_times(time, vectors, first, vdd)
    if None in reached:
        raise PlotError(f"{path}: word {first.address} does not settle in its read")
    ready = crossings(time, vectors["xmacro.vddp"], VDDP_READY * vdd, "rise")
    ready = ready[ready > released]
    if ready.size == 0:
        raise PlotError(f"{path}: VDDP never reaches {VDDP_READY:g} VDD")
    return {
        "time": time, "vectors": vectors, "edge": edges[-1], "released": released,
        "first": first, "settled": max(reached), "vddp_ready": ready[0],
    }


def plot_wake(plt, folder, trace_path, vdd, out):
    run = wake_figures(folder, vdd)
    rtl_time, rtl = read_trace(trace_path)
    progress(f"read {trace_path}, {rtl_time.size} times up to {rtl_time[-1] * 1e9:.1f} ns")

    # put both runs on the clock edge that lowers PD
    rtl_zero = trace_edge(rtl_time, rtl["mem_pd"], 0)
    spice_zero = run["edge"]
    shown = (-13e-9 + rtl_zero, 27e-9 + rtl_zero)
    inside = (rtl_time >= shown[0]) & (rtl_time <= shown[1])
    for name in TRACE_SHOWN:
        if np.any(np.isnan(rtl[name][inside])):
            raise PlotError(f"{trace_path}: {name} is unknown inside the plotted window")

    released = (run["released"] - spice_zero) * 1e9
    settled = (run["settled"] - spice_zero) * 1e9
    vddp_ready = (run["vddp_ready"] - spice_zero) * 1e9
    t_wake = settled - released
    progress(f"wake: pd falls {released:.2f} ns after the clock edge, VDDP at {VDDP_READY:g} VDD "
             f"{vddp_ready - released:.2f} ns after pd, word {run['first'].address} settled "
             f"{t_wake:.2f} ns after pd")

    figure, (digital, pins, supply, outputs) = plt.subplots(
        4, 1, figsize=(8, 8), sharex=True, gridspec_kw={"height_ratios": [3, 1.3, 1.3, 1.3]})

    # draw the controller from RTL
    ns = (rtl_time - rtl_zero) * 1e9
    end = ns[-1]
    for row, name in enumerate(TRACE_SHOWN):
        offset = (len(TRACE_SHOWN) - 1 - row) * 1.5
        digital.step(np.append(ns, end), np.append(rtl[name], rtl[name][-1]) + offset, where="post",
                     color="black" if name == "clk" else "tab:blue")
    digital.set_yticks([(len(TRACE_SHOWN) - 1 - row) * 1.5 + 0.5 for row in range(len(TRACE_SHOWN))])
    digital.set_yticklabels(TRACE_SHOWN)
    digital.set_title("Wake-up from the decayed state: controller in RTL (top), "
                      "macro in transistor simulation at slow (below)", fontsize=9)

    # draw the macro pins, VDDP and the first word from the transistors
    ns = (run["time"] - spice_zero) * 1e9
    vectors = run["vectors"]
    pins.plot(ns, vectors["pd"], label="PD", color="black")
    pins.plot(ns, vectors["cs"], label="CS")
    word = run["first"].address
    pins.plot(ns, vectors[WORD_LINES[word]], label=f"WL{word}")
    pins.legend(loc="center right", fontsize=8)
    supply.plot(ns, vectors["xmacro.vddp"], label="VDDP", color="tab:red")
    supply.axhline(VDDP_READY * vdd, color="tab:red", linestyle=":", linewidth=0.8)
    supply.legend(loc="center right", fontsize=8)
    for pin in Q_PINS:
        outputs.plot(ns, vectors[pin], color="tab:green", linewidth=0.8)
    outputs.annotate(f"Q0 to Q15, word {word}", (released + 0.5, 0.55 * vdd), fontsize=8)
    outputs.set_xlabel("time from the clock edge that lowers PD (ns)")

    # mark the release and the settled word
    for axes in (pins, supply, outputs):
        axes.set_ylabel("V")
        axes.set_ylim(-0.1, 1.3)
        axes.axvline(released, color="gray", linestyle="--", linewidth=0.8)
        axes.axvline(settled, color="gray", linestyle="--", linewidth=0.8)
    outputs.annotate(f"t_wake {t_wake:.2f} ns", (settled + 0.3, 0.15 * vdd), fontsize=8)
    for axes in (digital, pins, supply, outputs):
        axes.grid(True, alpha=0.3)
    outputs.set_xlim(-13, 27)
    figure.text(0.01, 0.01, f"{RUNS['wake']}; {RUNS['trace']}", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, out / "wake_sequence.png", f"{RUNS['wake']} and {RUNS['trace']}")
    plt.close(figure)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Plot the datasheet's bench curves from recorded runs.")
    parser.add_argument("--rsnm", required=True, type=pathlib.Path, help="run folder of the rsnm bench")
    parser.add_argument("--access", required=True, type=pathlib.Path, help="run folder of the access bench")
    parser.add_argument("--wake", required=True, type=pathlib.Path, help="run folder of the wake bench")
    parser.add_argument("--wake-vdd", required=True, type=float, help="supply of the wake run (V)")
    parser.add_argument("--trace", required=True, type=pathlib.Path, help="trace of the RTL wake run")
    parser.add_argument("--out", required=True, type=pathlib.Path, help="folder for the PNG files")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    if not options.out.is_dir():
        print(f"error: plot_bench: {options.out} is not a folder", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        plot_butterfly(plt, options.rsnm, options.out)
        plot_access(plt, options.access, options.out)
        plot_wake(plt, options.wake, options.trace, options.wake_vdd, options.out)
    except (PlotError, snm.CurveError, JudgeError, raw.RawError) as error:
        print(f"error: plot_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
