# Horam model plots

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow", "fast", "sf", "fs")
COLOURS = {"typical": "black", "slow": "tab:blue", "fast": "tab:red", "sf": "tab:green", "fs": "tab:purple"}
RUN = "make model-sweeps (benches/model_sweeps.toml)"
DPI = 100
SIZE = (6.4, 4.2)


class PlotError(Exception):
    pass


def read_table(path):
    """Rows of a result table as dicts, past its comment lines."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file; run make model-sweeps first")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def number(row, field, path):
    try:
        return float(row[field])
    except (KeyError, ValueError):
        raise PlotError(f"{path}: unreadable {field} in {row}") from None


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot_model: wrote {path}")


def plot_standby(results, plots):
    curve_path = os.path.join(results, "standby_model_curve.csv")
    point_path = os.path.join(results, "standby_temperature.csv")
    curves, points = read_table(curve_path), read_table(point_path)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = [row for row in curves if row["corner"] == corner]
        shown = [row for row in points if row["corner"] == corner and row["status"] == "ok"]
        if not curve:
            raise PlotError(f"{curve_path}: no model curve at {corner}")
        supply = curve[0]["vdd"]
        axes.plot([number(row, "temp", curve_path) for row in curve],
                  [number(row, "total_nA", curve_path) for row in curve],
                  color=COLOURS[corner], label=f"{corner}, {supply} V")
        axes.plot([number(row, "temp", point_path) for row in shown],
                  [number(row, "i_transistor_nA", point_path) for row in shown],
                  "o", color=COLOURS[corner], markerfacecolor="none")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("standby current, VDD and pins (nA)")
    axes.set_title(f"Standby: model lines, extracted-column transistor points\n{RUN}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, os.path.join(plots, "model_standby.png"))


def plot_bit_failure(results, plots):
    path = os.path.join(results, "bit_failure.csv")
    rows = read_table(path)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        shown = sorted((number(row, "vdd", path), number(row, "log10_macro", path))
                       for row in rows if row["corner"] == corner and row["status"] == "ok")
        cells = sorted((number(row, "vdd", path), number(row, "log10_cells", path))
                       for row in rows if row["corner"] == corner and row["log10_cells"])
        if shown:
            axes.plot(*zip(*shown), "o-", color=COLOURS[corner], label=f"{corner}, macro")
        if cells:
            axes.plot(*zip(*cells), ":", color=COLOURS[corner], label=f"{corner}, read margin of 256 cells")

    # supplies where a run failed, drawn at certain failure
    failed = sorted({number(row, "vdd", path) for row in rows if row["status"].startswith("access run")})
    if failed:
        axes.plot(failed, [0] * len(failed), "kx", markersize=9, label="access run failed (slow, 0 C)")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("log10 probability of a wrong bit in 256")
    axes.set_title(f"Bit failure of the macro (model: schematic cell and amplifier, extracted column)\n{RUN}",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, os.path.join(plots, "model_bit_failure.png"))


def plot_retention(results, plots):
    path = os.path.join(results, "hold_margin.csv")
    rows = read_table(path)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for temp, style in (("0", "-"), ("85", "--")):
            shown = sorted((number(row, "vdd", path), number(row, "mean_minus_3sigma_mV", path))
                           for row in rows
                           if row["corner"] == corner and row["temp"] == temp and row["mean_minus_3sigma_mV"])
            if shown:
                axes.plot(*zip(*shown), style, marker=".", color=COLOURS[corner], label=f"{corner}, {temp} C")
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("array supply (V)")
    axes.set_ylabel("hold margin, mean minus 3 sigma (mV)")
    axes.set_title(f"Hold margin, schematic cell with mismatch, 30 samples\n{RUN}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, os.path.join(plots, "model_retention.png"))


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_model.py RESULT_FOLDER PLOT_FOLDER", file=sys.stderr)
        return 2
    results, plots = arguments
    try:
        plot_standby(results, plots)
        plot_bit_failure(results, plots)
        plot_retention(results, plots)
    except PlotError as error:
        print(f"error: plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
