# Horam model sweep results

import csv
import glob
import math
import os
import re
import sys

import numpy as np

from horam import model

CORNERS = ("typical", "slow", "fast", "sf", "fs")
SENSE_CORNER = "slow"
COLLECTOR = "python3 -m horam.model_sweeps"
CONFIG = "benches/model_sweeps.toml"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FOLDER = re.compile(r"^(?P<corner>[a-z]+)(?:_temp_[-\d.]+)?(?:_vdd_[\d.]+)?(?:_sample_(?P<sample>\d+))?$")


class SweepError(Exception):
    pass


# runs

def run_conditions(folder):
    """(corner, supply, temperature) of one run, read from the deck or header it ran."""
    match = FOLDER.match(os.path.basename(folder))
    if not match or match.group("corner") not in CORNERS:
        raise SweepError(f"{folder}: not a run folder of a known corner")
    for name in ("run.sp", "header.spice"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path) as handle:
                text = handle.read(4000)
            break
    else:
        raise SweepError(f"{folder}: neither run.sp nor header.spice")
    temp = re.search(rf"^\.temp\s+({NUMBER})", text, re.MULTILINE)
    supply = re.search(rf"^\.param\s+vdd\s*=\s*({NUMBER})", text, re.MULTILINE)
    if not temp or not supply:
        raise SweepError(f"{folder}: no .temp or vdd parameter in its deck")
    return match.group("corner"), float(supply.group(1)), float(temp.group(1))


def printed_figures(folder):
    """Every 'name = number' line of a run's logs; a run that failed gives its error instead."""
    figures = {}
    errors = []
    for name in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = re.match(rf"^(\w+)\s*=\s*({NUMBER})\s*$", line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
                elif line.lower().startswith("error"):
                    errors.append(line.strip())
    return figures, errors


def collect(sweep, bench, figure):
    """{(corner, supply, temp): [values]} and {(corner, supply, temp): [failures]} of one bench."""
    folders = sorted(glob.glob(os.path.join(sweep, "spec", bench, "*")))
    if not folders:
        raise SweepError(f"{sweep}: no runs of {bench}")
    values, failures = {}, {}
    for folder in folders:
        key = run_conditions(folder)
        figures, errors = printed_figures(folder)
        value = figures.get(figure)
        if value is None or errors or not math.isfinite(value):
            # the deck's own message comes last, after ngspice's
            reason = errors[-1] if errors else f"no {figure}"
            failures.setdefault(key, []).append(f"{os.path.basename(folder)}: {reason}")
            continue
        values.setdefault(key, []).append(value)
    print(f"sweeps: {bench}: {sum(map(len, values.values()))} values and "
          f"{sum(map(len, failures.values()))} failed runs from {sweep}")
    return values, failures


def collect_corners(sweeps, prefix, bench, figure):
    """Collect one bench's sweep at every corner, figures in volts."""
    volts, failed = {}, {}
    for corner in CORNERS:
        values, failures = collect(os.path.join(sweeps, f"{prefix}_{corner}"), bench, figure)
        volts.update({key: [v * 1e-3 for v in samples] for key, samples in values.items()})
        failed.update(failures)
    return volts, failed


def statistics(samples):
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 2:
        raise SweepError(f"{len(samples)} samples, a spread needs two or more")
    return float(np.mean(samples)), float(np.std(samples, ddof=1))


# tables

def write_table(path, command, runs, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by {command} (make model-sweeps)\n")
        handle.write(f"# runs: {runs}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"sweeps: wrote {path}, {len(rows)} rows")


def margin_rows(values, failures):
    rows = []
    for key in sorted(set(values) | set(failures)):
        corner, supply, temp = key
        samples = values.get(key, [])
        failed = failures.get(key, [])
        if len(samples) >= 2:
            mean, sigma = statistics(samples)
            rows.append([corner, f"{temp:g}", f"{supply:g}", len(samples), len(failed), f"{mean * 1e3:.2f}",
                         f"{sigma * 1e3:.2f}", f"{model.worst_margin(mean, sigma) * 1e3:.2f}"])
        else:
            rows.append([corner, f"{temp:g}", f"{supply:g}", len(samples), len(failed), "", "", ""])
    return rows


def at_supply(table, supply):
    """The entries of {(corner, supply, temp): list} at one supply, joined."""
    return [value for key, values in table.items() if key[1] == supply for value in values]


def sense_table(offsets, offset_failures, splits, split_failures):
    """Offset sigma and bit-line split against supply at the sense corner, with the failed runs."""
    keys = set(offsets) | set(offset_failures) | set(splits) | set(split_failures)
    rows = {}
    for supply in sorted({key[1] for key in keys}):
        offset, split = at_supply(offsets, supply), at_supply(splits, supply)
        rows[supply] = {
            "offset_sigma": statistics(offset)[1] if len(offset) >= 2 else None,
            "offset_failed": at_supply(offset_failures, supply),
            "split": min(split) if split else None,
            "split_failed": at_supply(split_failures, supply),
        }
    return rows


def sense_at(sense, supply):
    """(offset sigma, split, reason) at one supply; a figure with a failed run is not used."""
    row = sense.get(supply)
    if row is None:
        return None, None, "no sense runs at this supply"
    if row["split_failed"]:
        return None, None, f"access run at {SENSE_CORNER} failed: {row['split_failed'][0]}"
    if row["offset_failed"]:
        return None, None, (f"{len(row['offset_failed'])} offset runs at {SENSE_CORNER} failed: "
                            f"{row['offset_failed'][0]}")
    if row["offset_sigma"] is None or row["split"] is None:
        return None, None, "no sense figures at this supply"
    return row["offset_sigma"], row["split"], ""


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m horam.model_sweeps SWEEP_FOLDER RESULT_FOLDER", file=sys.stderr)
        return 2
    sweeps, results = arguments
    command = f"{COLLECTOR} {sweeps} {results}"
    os.makedirs(results, exist_ok=True)
    try:
        # standby against temperature, transistors and model
        rows, curve_rows = [], []
        for corner in CORNERS:
            folder = os.path.join(sweeps, f"standby_{corner}")
            transistors, failed = collect(folder, "model", "i_transistor_nA")
            modelled, _ = collect(folder, "model", "i_model_nA")
            errors, _ = collect(folder, "model", "standby_error_pct")
            for key in sorted(set(transistors) | set(failed)):
                if key in transistors:
                    rows.append([corner, f"{key[1]:g}", f"{key[2]:g}", f"{transistors[key][0]:.5g}",
                                 f"{modelled[key][0]:.5g}", f"{errors[key][0]:.2f}", "ok"])
                else:
                    rows.append([corner, f"{key[1]:g}", f"{key[2]:g}", "", "", "", "; ".join(failed[key])])
            curves = sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "model_curve.csv")))
            if not curves:
                raise SweepError(f"{folder}: no model_curve.csv")
            with open(curves[0]) as handle:
                curve_rows += [line for line in csv.reader(handle)][1:]
        write_table(os.path.join(results, "standby_temperature.csv"), command,
                    f"signoff sim {CONFIG} model --corner CORNER --at temp=0,27,55,85",
                    ["corner", "vdd", "temp", "i_transistor_nA", "i_model_nA", "error_pct", "status"], rows)
        write_table(os.path.join(results, "standby_model_curve.csv"), command,
                    f"model_curve.csv of the first run of signoff sim {CONFIG} model --corner CORNER",
                    ["corner", "vdd", "temp", "cells_nA", "header_nA", "pins_nA", "total_nA", "vddp_mV"], curve_rows)

        # read margin against supply
        read_values, read_failures = collect_corners(sweeps, "rsnm", "rsnm", "rsnm_mV")
        write_table(os.path.join(results, "read_margin.csv"), command,
                    f"signoff sim {CONFIG} rsnm --corner CORNER --at vdd=... --samples 30",
                    ["corner", "temp", "vdd", "samples", "failed", "mean_mV", "sigma_mV", "mean_minus_3sigma_mV"],
                    margin_rows(read_values, read_failures))

        # sense amplifier offset and bit-line split at the sense corner
        offsets, offset_failures = collect(os.path.join(sweeps, "sa_offset"), "sa_offset", "sa_offset_mV")
        offsets = {key: [v * 1e-3 for v in samples] for key, samples in offsets.items()}
        splits, split_failures = collect(os.path.join(sweeps, "access"), "access", "bl_split_mV")
        splits = {key: [v * 1e-3 for v in samples] for key, samples in splits.items()}
        sense = sense_table(offsets, offset_failures, splits, split_failures)
        write_table(os.path.join(results, "sense.csv"), command,
                    f"signoff sim {CONFIG} sa_offset --corner {SENSE_CORNER} --at vdd=... --samples 30; "
                    f"signoff sim {CONFIG} access --corner {SENSE_CORNER} --at temp=0 --at vdd=...",
                    ["corner", "vdd", "offset_sigma_mV", "offset_failed", "bl_split_mV", "split_failed"],
                    [[SENSE_CORNER, f"{supply:g}",
                      "" if row["offset_sigma"] is None else f"{row['offset_sigma'] * 1e3:.2f}",
                      len(row["offset_failed"]),
                      "" if row["split"] is None else f"{row['split'] * 1e3:.1f}", len(row["split_failed"])]
                     for supply, row in sense.items()])

        # bit failure against supply, and the read margin's part wherever it ran
        rows = []
        for corner, supply, temp in sorted(set(read_values) | set(read_failures)):
            samples = read_values.get((corner, supply, temp), [])
            if len(samples) < 2 or (corner, supply, temp) in read_failures:
                rows.append([corner, f"{temp:g}", f"{supply:g}", "", "", "", "", f"read-margin runs failed at {corner}"])
                continue
            mean, sigma = statistics(samples)
            cells = model.read_margin_failure(mean, sigma)
            offset_sigma, split, reason = sense_at(sense, supply)
            if reason:
                rows.append([corner, f"{temp:g}", f"{supply:g}", f"{cells['cell']:.2f}", f"{cells['array']:.2f}",
                             "", "", reason])
                continue
            result = model.bit_failure(mean, sigma, split, offset_sigma)
            rows.append([corner, f"{temp:g}", f"{supply:g}", f"{result['cell']:.2f}", f"{cells['array']:.2f}",
                         f"{result['column']:.2f}", f"{result['macro']:.2f}", "ok"])
        for supply in sorted({float(row[2]) for row in rows}):
            evaluated = {row[0]: float(row[6]) for row in rows if float(row[2]) == supply and row[7] == "ok"}
            if evaluated:
                corner, worst = model.worst_of(evaluated, highest=True)
                print(f"sweeps: at {supply:g} V a wrong bit has log10 probability {worst:.1f} at worst ({corner})")
            else:
                print(f"sweeps: at {supply:g} V the bit failure is not evaluated")
        write_table(os.path.join(results, "bit_failure.csv"), command,
                    f"read_margin.csv with sense.csv (offset sigma and split of the {SENSE_CORNER} corner "
                    "at the same supply)",
                    ["corner", "temp", "vdd", "log10_cell", "log10_cells", "log10_column", "log10_macro", "status"],
                    rows)

        # hold margin and retention voltage
        hold_values, hold_failures = collect_corners(sweeps, "hsnm", "hsnm", "hsnm_mV")
        write_table(os.path.join(results, "hold_margin.csv"), command,
                    f"signoff sim {CONFIG} hsnm --corner CORNER --at temp=0,85 --at vdd=... --samples 30",
                    ["corner", "temp", "vdd", "samples", "failed", "mean_mV", "sigma_mV", "mean_minus_3sigma_mV"],
                    margin_rows(hold_values, hold_failures))
        rows = []
        for corner, temp in sorted({(key[0], key[2]) for key in hold_values}):
            keys = sorted(key for key in hold_values if key[0] == corner and key[2] == temp)
            if any(len(hold_values[key]) < 2 for key in keys) or any(
                    (key[0], key[1], temp) in hold_failures for key in keys):
                rows.append([corner, f"{temp:g}", "", "", "a supply lost samples, not evaluated"])
                continue
            means, sigmas = zip(*(statistics(hold_values[key]) for key in keys))
            voltage, bound = model.retention_voltage([key[1] for key in keys], means, sigmas)
            rows.append([corner, f"{temp:g}", f"{voltage:.3f}", bound, "ok"])
        retention = {f"{row[0]}, {row[1]} C": float(row[2]) for row in rows if row[4] == "ok"}
        if retention:
            where, voltage = model.worst_of(retention, highest=True)
            print(f"sweeps: highest retention voltage {voltage:.3f} V at {where}")
        write_table(os.path.join(results, "retention.csv"), command,
                    "hold_margin.csv, mean minus 3 sigma reaching 0, linear between supplies",
                    ["corner", "temp", "retention_V", "bound", "status"], rows)
    except (SweepError, model.ModelError, OSError) as failure:
        print(f"error: sweeps: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
