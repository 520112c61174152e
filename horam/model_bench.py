# Horam model bench

import csv
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

from horam import model

BLOCK_DECKS = {
    "cell": "benches/model/cell.sp",
    "header": "benches/model/header.sp",
    "periphery": "benches/model/periphery.sp",
}
STANDBY_DECK = "benches/standby.sp"
FIT_TEMPERATURES = (0, 27, 55, 85)
FIT_SUPPLIES = (0.9, 1.08, 1.2, 1.32)
# block runs off the fit grid, where the model must predict
CHECK_TEMPERATURES = (40, 70)
CHECK_SUPPLIES = (1.15,)
PERIPHERY_VDDP = 1e-3
CURVE_TEMPERATURES = tuple(range(0, 90, 5))

# allowed disagreement of a point's device currents with its supply current,
# and of the two quarters of its averaging window
CLOSURE_TOLERANCE = 0.03
SETTLE_TOLERANCE = 0.01
STATE_TOLERANCE = 0.05

CELL_DEVICES = {
    "pull_up_q": "n.xcell.xpu_q.nsg13_hv_pmos",
    "pull_up_qb": "n.xcell.xpu_qb.nsg13_hv_pmos",
    "stack_q_top": "n.xcell.xpd_q_top.nsg13_lv_nmos",
    "stack_q_bottom": "n.xcell.xpd_q_bot.nsg13_lv_nmos",
    "stack_qb_top": "n.xcell.xpd_qb_top.nsg13_lv_nmos",
    "stack_qb_bottom": "n.xcell.xpd_qb_bot.nsg13_lv_nmos",
    "access_q": "n.xcell.xpg_q.nsg13_hv_nmos",
    "access_qb": "n.xcell.xpg_qb.nsg13_hv_nmos",
}
# the devices that block the leakage of each stored state: the off stack
# under the high node, the off pull-up over the low node and the access
# device of the high node into its bit line
CELL_ROLES = {
    1: {"stack": "stack_q_top", "pull_up": "pull_up_qb", "access": "access_q"},
    0: {"stack": "stack_qb_top", "pull_up": "pull_up_q", "access": "access_qb"},
}
HEADER_SWITCH = "n.xheader.xsw.nsg13_hv_pmos"
# the kit's PSP operating-point currents that the block decks print
DEVICE_CURRENTS = ("ids", "ige", "ijd", "ijs", "igidl", "igisl")
PERIPHERY_SOURCES = ("vslice", "vcontrol", "vpd_slice", "vpd_control")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELD = re.compile(r"(\w+)=(\S+)")
FAILURE = re.compile(r"^\s*(error|.*simulation interrupted|.*timestep too small|.*singular matrix)",
                     re.IGNORECASE)
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")


class BenchError(Exception):
    pass


# environment

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    values = {}
    for name in names:
        value = os.environ.get(name, "")
        if not value:
            raise BenchError(f"{name} is not set; run this bench through signoff")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise BenchError(f"{name} names {values[name]}, which does not exist")
    try:
        values["supply"] = float(values["SIGNOFF_VDD"])
        values["celsius"] = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return values


def grid(values, extra):
    """The points of the block runs, with the corner's own point added."""
    return sorted(set(values) | {extra})


def member(values, choices):
    values = np.asarray(values, dtype=float)
    return np.any(np.isclose(values[:, None], np.asarray(choices, dtype=float)[None, :]), axis=1)


def fit_mask(rows, corner):
    """Rows on the fit grid less the corner's own point, which the fit must predict."""
    on_grid = member(rows["supply"], FIT_SUPPLIES) & member(rows["celsius"], FIT_TEMPERATURES)
    compared = np.isclose(rows["supply"], corner[0]) & np.isclose(rows["celsius"], corner[1])
    return on_grid & ~compared


def spice_list(values):
    return " ".join(f"{value:g}" for value in values)


# decks and ngspice

def schematic_copy(root, cell, folder):
    """The cell's schematic under the name CELL_schematic, beside a netlist that may hold its layout."""
    with open(os.path.join(root, "cells", f"{cell}.spice")) as handle:
        text = handle.read()
    renamed = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_schematic", text, flags=re.IGNORECASE | re.MULTILINE)
    if renamed == text:
        raise BenchError(f"cells/{cell}.spice defines no subcircuit {cell}")
    path = os.path.join(folder, f"{cell}_schematic.spice")
    with open(path, "w") as handle:
        handle.write(renamed)
    return path


def write_block_deck(name, env, root, temperatures, supplies):
    with open(os.path.join(root, BLOCK_DECKS[name])) as handle:
        text = handle.read()
    tokens = {
        "$SIGNOFF_HEADER": env["SIGNOFF_HEADER"],
        "$SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
        "$HEADER_SCHEMATIC": schematic_copy(root, "horam_header", env["SIGNOFF_DIR"]),
        "$ROOT": root,
        "$MODEL_TEMPERATURES": spice_list(temperatures),
        "$MODEL_SUPPLIES": spice_list(supplies),
    }
    for token, value in tokens.items():
        text = text.replace(token, value)
    path = os.path.join(env["SIGNOFF_DIR"], f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def netlist_subcircuits(path):
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt")}


def write_standby_deck(env, root):
    """The standby deck as signoff runs it: header and cells first, project files by path."""
    defined = netlist_subcircuits(env["SIGNOFF_NETLIST"])
    with open(os.path.join(root, STANDBY_DECK)) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{STANDBY_DECK} is empty")

    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1]
            stem = os.path.splitext(os.path.basename(target))[0].lower()
            # kit cells and listed cells come from the netlist, as signoff drops their copies
            if target == "sg13g2_stdcell.spice" or stem in defined:
                continue
            if not target.startswith("$ROOT/"):
                raise BenchError(f"{STANDBY_DECK}: cannot place the include '{line.strip()}'")
            line = f".include {root}/{target[len('$ROOT/'):]}"
        body.append(line)

    # every kit cell that the deck instantiates must be in the netlist
    used = set(re.findall(r"\b(sg13g2_\w+)\s*$", "\n".join(lines).lower(), re.MULTILINE))
    missing = sorted(used - defined)
    if missing:
        raise BenchError(f"the netlist lacks {', '.join(missing)}; list them in the bench's cell")

    path = os.path.join(env["SIGNOFF_DIR"], "model_standby.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], f".include {env['SIGNOFF_HEADER']}",
                                f".include {env['SIGNOFF_NETLIST']}"] + body) + "\n")
    return path


def run_ngspice(deck, folder):
    """Run one deck in batch mode and return its output; any error fails the bench."""
    log_path = os.path.splitext(deck)[0] + ".log"
    started = time.monotonic()
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    name = os.path.basename(deck)
    failures = [line.strip() for line in text.splitlines() if FAILURE.match(line)]
    if status != 0 or failures:
        detail = failures[0] if failures else f"exit status {status}"
        raise BenchError(f"{name} failed ({detail}); see {log_path}")
    print(f"model: ran {name} in {time.monotonic() - started:.1f} s")
    return text


# block output

def parse_records(text, kind, required):
    """Every line that starts with kind, as a dict of its fields, numbers as floats."""
    records = []
    for line in text.splitlines():
        if not line.startswith(kind + " "):
            continue
        fields = dict(FIELD.findall(line))
        if len(fields) != len(line.split()) - 1:
            raise BenchError(f"unreadable line '{line.strip()}'")
        missing = [key for key in required if key not in fields]
        if missing:
            raise BenchError(f"line '{line.strip()}' lacks {', '.join(missing)}")
        record = {}
        for key, value in fields.items():
            if key == "name" or key == "source":
                record[key] = value
                continue
            try:
                record[key] = float(value)
            except ValueError:
                raise BenchError(f"field {key} of '{line.strip()}' is not a number") from None
            if not math.isfinite(record[key]):
                raise BenchError(f"field {key} of '{line.strip()}' is not finite")
        records.append(record)
    return records


def point_key(record, *names):
    return tuple(record[name] for name in names)


def settled_current(record, label):
    early, late = record["early"], record["late"]
    if late <= 0:
        raise BenchError(f"{label}: supply current {late:g} A is not positive")
    if abs(early - late) > SETTLE_TOLERANCE * late:
        raise BenchError(f"{label}: current moved from {early:g} A to {late:g} A, not settled")
    return late


def expect_points(keys, wanted, label):
    missing = sorted(set(wanted) - set(keys))
    if missing:
        raise BenchError(f"{label}: no result at {missing[0]} and {len(missing) - 1} more points")
    if len(keys) != len(set(keys)):
        raise BenchError(f"{label}: a point is reported twice")


def junction_leakage(device):
    return abs(device["ijd"]) + abs(device["ijs"])


def gidl(device):
    return abs(device["igidl"]) + abs(device["igisl"])


def add_row(rows, point, terms):
    rows.setdefault("supply", []).append(point["supply"])
    rows.setdefault("celsius", []).append(point["temp"])
    for name, value in terms.items():
        rows.setdefault(name, []).append(value)


def check_closure(label, terms, supply_current):
    total = sum(terms.values())
    if abs(total - supply_current) > CLOSURE_TOLERANCE * supply_current:
        raise BenchError(f"{label}: device currents add up to {total:g} A against {supply_current:g} A "
                         "from the supply, so a leakage path is not counted")
    return total / supply_current - 1


def cell_terms(text, temperatures, supplies):
    """Per stored state, the arrays (supply, celsius, {term: current})."""
    points = parse_records(text, "model_point", ("state", "temp", "supply", "early", "late", "q", "qb"))
    devices = parse_records(text, "model_device", ("state", "temp", "supply", "name") + DEVICE_CURRENTS)
    wanted = [(state, temp, supply) for state in (1.0, 0.0) for temp in temperatures for supply in supplies]
    expect_points([point_key(p, "state", "temp", "supply") for p in points], wanted, "cell")

    by_point = {}
    for device in devices:
        by_point.setdefault(point_key(device, "state", "temp", "supply"), {})[device["name"]] = device

    result = {}
    worst_closure = 0.0
    gidl_share = 0.0
    for state in (1, 0):
        rows = {}
        for point in points:
            if point["state"] != state:
                continue
            key = point_key(point, "state", "temp", "supply")
            label = f"cell storing {state} at {point['supply']:g} V, {point['temp']:g} C"
            current = settled_current(point, label)

            # the stored level must hold through the run
            high, low = (point["q"], point["qb"]) if state == 1 else (point["qb"], point["q"])
            if high < (1 - STATE_TOLERANCE) * point["supply"] or low > STATE_TOLERANCE * point["supply"]:
                raise BenchError(f"{label}: q {point['q']:g} V, qb {point['qb']:g} V, the state was lost")

            # split the current by mechanism
            found = by_point.get(key, {})
            named = {}
            for role, instance in CELL_DEVICES.items():
                if instance not in found:
                    raise BenchError(f"{label}: no currents of {instance}")
                named[role] = found[instance]
            roles = CELL_ROLES[state]
            terms = {
                "stack": abs(named[roles["stack"]]["ids"]),
                "pull_up": abs(named[roles["pull_up"]]["ids"]),
                "access": abs(named[roles["access"]]["ids"]),
                "gate": sum(abs(device["ige"]) for device in named.values()),
                "junction": sum(junction_leakage(device) for device in named.values()),
                "gidl": sum(gidl(device) for device in named.values()),
            }
            worst_closure = max(worst_closure, abs(check_closure(label, terms, current)))
            gidl_share = max(gidl_share, terms["gidl"] / current)
            add_row(rows, point, terms)
        result[state] = {name: np.array(values) for name, values in rows.items()}
    print(f"model: cell device currents within {100 * worst_closure:.2f}% of the supply current; "
          f"GIDL, left out of the model, at most {100 * gidl_share:.3f}% of it")
    return result


def header_terms(text, temperatures, supplies):
    points = parse_records(text, "model_point", ("temp", "supply", "early", "late"))
    devices = parse_records(text, "model_device", ("temp", "supply", "name") + DEVICE_CURRENTS)
    wanted = [(temp, supply) for temp in temperatures for supply in supplies]
    expect_points([point_key(p, "temp", "supply") for p in points], wanted, "header")
    switches = {point_key(d, "temp", "supply"): d for d in devices if d["name"] == HEADER_SWITCH}

    rows = {}
    worst_closure = 0.0
    gidl_share = 0.0
    for point in points:
        key = point_key(point, "temp", "supply")
        label = f"header at {point['supply']:g} V, {point['temp']:g} C"
        current = settled_current(point, label)
        if key not in switches:
            raise BenchError(f"{label}: no currents of {HEADER_SWITCH}")
        switch = switches[key]
        terms = {"subthreshold": abs(switch["ids"]), "junction": junction_leakage(switch), "gidl": gidl(switch)}
        worst_closure = max(worst_closure, abs(check_closure(label, terms, current)))
        gidl_share = max(gidl_share, terms["gidl"] / current)
        add_row(rows, point, terms)
    print(f"model: header switch currents within {100 * worst_closure:.2f}% of the supply current; "
          f"GIDL, left out of the model, at most {100 * gidl_share:.3f}% of it")
    return {name: np.array(values) for name, values in rows.items()}


def periphery_terms(text, temperatures, supplies):
    """Rows of the column periphery's and the decoder's VDDP load, and of the PD pin's current."""
    points = parse_records(text, "model_point", ("temp", "supply", "source", "early", "late"))
    wanted = [(temp, supply, source) for temp in temperatures for supply in supplies for source in PERIPHERY_SOURCES]
    expect_points([point_key(p, "temp", "supply", "source") for p in points], wanted, "periphery")

    table = {point_key(p, "temp", "supply", "source"): p for p in points}
    blocks = {name: {"supply": [], "celsius": [], term: []}
              for name, term in (("column", "vddp_load"), ("control", "vddp_load"), ("pd", "gate"))}
    for temp in temperatures:
        for supply in supplies:
            label = f"periphery at {supply:g} V, {temp:g} C"
            column = settled_current(table[(temp, supply, "vslice")], label + ", column periphery")
            control = settled_current(table[(temp, supply, "vcontrol")], label + ", decoder and timing")
            pd = settled_current(table[(temp, supply, "vpd_control")], label + ", PD of the decoder")
            # add the 16 columns' PD load, thick-oxide Q clamps that draw next to nothing
            pd += model.COLUMNS * table[(temp, supply, "vpd_slice")]["late"]
            for name, term, value in (("column", "vddp_load", column / PERIPHERY_VDDP),
                                      ("control", "vddp_load", control / PERIPHERY_VDDP), ("pd", "gate", pd)):
                blocks[name]["supply"].append(supply)
                blocks[name]["celsius"].append(temp)
                blocks[name][term].append(value)
    return {name: {key: np.array(values) for key, values in rows.items()} for name, rows in blocks.items()}


# fit

def fit_block(name, rows, forms, corner):
    mask = fit_mask(rows, corner)
    terms = {}
    for term_name, form in forms.items():
        terms[term_name] = form.fit(rows["supply"][mask], rows["celsius"][mask], rows[term_name][mask])
    return model.Block(name, terms)


def report_fit(block):
    for term_name, term in block.terms.items():
        values = ", ".join(f"{key} {value:.4g}" for key, value in term.values().items())
        print(f"model: {block.name} {term_name} ({term.name}): {values}; rms error {100 * term.residual:.1f}%")


def fit_macro(cells, header, periphery, corner):
    for form in (model.Subthreshold, model.GateTunnelling, model.Junction, model.Conductance):
        print(f"model: {form.name} term, {form.equation}")
    cell_forms = {
        "stack": model.Subthreshold,
        "pull_up": model.Subthreshold,
        "access": model.Subthreshold,
        "gate": model.GateTunnelling,
        "junction": model.Junction,
    }
    cell_one = fit_block("cell storing 1", cells[1], cell_forms, corner)
    cell_zero = fit_block("cell storing 0", cells[0], cell_forms, corner)
    header_block = fit_block("header", header, {"subthreshold": model.Subthreshold, "junction": model.Junction},
                             corner)
    slice_block = fit_block("column periphery", periphery["column"], {"vddp_load": model.Conductance}, corner)
    control_block = fit_block("decoder and timing", periphery["control"], {"vddp_load": model.Conductance},
                              corner)
    pd_block = fit_block("PD pin", periphery["pd"], {"gate": model.GateTunnelling}, corner)
    for block in (cell_one, cell_zero, header_block, slice_block, control_block, pd_block):
        report_fit(block)
    return model.Macro(cell_one, cell_zero, header_block, slice_block, control_block, pd_block)


# prediction

def held_out(rows, corner):
    """Indices of the rows that no fit saw."""
    return np.nonzero(~fit_mask(rows, corner))[0]


def term_errors(block, rows, corner):
    """Worst error of each term's prediction over the rows left out of its fit: {term: (percent, supply, celsius)}."""
    worst = {}
    for index in held_out(rows, corner):
        supply, celsius = rows["supply"][index], rows["celsius"][index]
        for term_name, term in block.terms.items():
            error = model.error_percent(term.current(supply, celsius), rows[term_name][index])
            if term_name not in worst or error > worst[term_name][0]:
                worst[term_name] = (error, supply, celsius)
    return worst


def row_lookup(rows, names):
    """{(supply, celsius): sum of the named terms} of a block's runs."""
    return {(float(supply), float(celsius)): float(sum(rows[name][index] for name in names))
            for index, (supply, celsius) in enumerate(zip(rows["supply"], rows["celsius"]))}


def block_standby(cells, header, periphery, point):
    """The macro's standby summed from the block runs at one point, over the paths the model carries."""
    cell_paths = ("stack", "pull_up", "access", "gate", "junction")
    one = row_lookup(cells[1], cell_paths)
    zero = row_lookup(cells[0], cell_paths)
    switch = row_lookup(header, ("subthreshold", "junction"))
    pd = row_lookup(periphery["pd"], ("gate",))
    for table, label in ((one, "cell storing 1"), (zero, "cell storing 0"), (switch, "header"), (pd, "PD pin")):
        if point not in table:
            raise BenchError(f"{label}: no block run at {point[0]:g} V, {point[1]:g} C")
    return (model.STORED_ONES * one[point] + (model.CELLS - model.STORED_ONES) * zero[point]
            + switch[point] + pd[point])


def check_points(cells, corner):
    """The points of the block runs that no fit saw, the corner's own first."""
    rows = cells[1]
    points = [(float(rows["supply"][index]), float(rows["celsius"][index])) for index in held_out(rows, corner)]
    return sorted(set(points), key=lambda point: (point != corner, point))


def report_prediction(macro, cells, header, periphery, corner):
    """Print each term's worst held-out error and the macro's error at each held-out point; return the worst point's."""
    blocks = ((macro.cell_one, cells[1]), (macro.cell_zero, cells[0]), (macro.header, header),
              (macro.slice_conductance, periphery["column"]), (macro.control_conductance, periphery["control"]),
              (macro.pd_gate, periphery["pd"]))
    for block, rows in blocks:
        for term_name, (error, supply, celsius) in term_errors(block, rows, corner).items():
            print(f"model: {block.name} {term_name} predicts the held-out block runs within {error:.2f}% "
                  f"(worst at {supply:g} V, {celsius:g} C)")

    worst = 0.0
    for point in check_points(cells, corner):
        predicted = macro.standby(*point)["total_A"]
        simulated = block_standby(cells, header, periphery, point)
        error = model.error_percent(predicted, simulated)
        label = "corner point, left out of the fit" if point == corner else "off the grid"
        print(f"model: {point[0]:g} V, {point[1]:g} C ({label}): model {predicted * 1e9:.5g} nA, "
              f"block runs {simulated * 1e9:.5g} nA, error {error:.2f}%")
        worst = max(worst, error)
    return worst


# transistors

def standby_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"the standby deck printed {match.group(1)} twice")
            figures[match.group(1)] = float(match.group(2))
    for name in ("i_standby_nA", "i_vdd_nA", "i_pins_nA"):
        if name not in figures:
            raise BenchError(f"the standby deck printed no {name}")
        if not math.isfinite(figures[name]):
            raise BenchError(f"the standby deck printed {name} = {figures[name]}")
    # the pins may carry a net current out of the macro when PD's gate current is small
    for name in ("i_standby_nA", "i_vdd_nA"):
        if figures[name] <= 0:
            raise BenchError(f"the standby deck printed {name} = {figures[name]}")
    match = re.search(rf"VDDP settles at ({NUMBER}) mV", text)
    if not match:
        raise BenchError("the standby deck printed no VDDP level")
    figures["vddp_mV"] = float(match.group(1))
    return figures


# results

def write_results(env, macro, temperatures, supplies):
    """The fitted parameters and the model's standby against temperature, for the sweeps."""
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, "model_parameters.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "term", "form", "parameter", "value"])
        for block in (macro.cell_one, macro.cell_zero, macro.header, macro.slice_conductance,
                      macro.control_conductance, macro.pd_gate):
            for term_name, term in block.terms.items():
                for key, value in term.values().items():
                    writer.writerow([block.name, term_name, term.name, key, f"{value:.6g}"])
                writer.writerow([block.name, term_name, term.name, "rms_error", f"{term.residual:.4g}"])

    with open(os.path.join(folder, "model_curve.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "temp", "cells_nA", "header_nA", "pins_nA", "total_nA", "vddp_mV"])
        for celsius in sorted(set(CURVE_TEMPERATURES) | set(temperatures)):
            parts = macro.standby(env["supply"], celsius)
            writer.writerow([env["SIGNOFF_CORNER"], f"{env['supply']:g}", f"{celsius:g}",
                             f"{parts['cells_A'] * 1e9:.5g}", f"{parts['header_A'] * 1e9:.5g}",
                             f"{parts['pins_A'] * 1e9:.5g}", f"{parts['total_A'] * 1e9:.5g}",
                             f"{parts['vddp_V'] * 1e3:.4g}"])


def main():
    root = os.getcwd()
    try:
        env = environment()
        corner = (env["supply"], env["celsius"])
        temperatures = grid(FIT_TEMPERATURES + CHECK_TEMPERATURES, env["celsius"])
        supplies = grid(FIT_SUPPLIES + CHECK_SUPPLIES, env["supply"])
        folder = env["SIGNOFF_DIR"]
        print(f"model: corner {env['SIGNOFF_CORNER']}, {env['supply']:g} V, {env['celsius']:g} C; "
              f"blocks run at {spice_list(supplies)} V and {spice_list(temperatures)} C; "
              f"fit at {spice_list(FIT_SUPPLIES)} V and {spice_list(FIT_TEMPERATURES)} C "
              f"less {env['supply']:g} V, {env['celsius']:g} C")

        # simulate the blocks
        texts = {}
        for name in BLOCK_DECKS:
            deck = write_block_deck(name, env, root, temperatures, supplies)
            texts[name] = run_ngspice(deck, folder)
        block_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

        # fit the blocks without the corner's point and sum the macro
        cells = cell_terms(texts["cell"], temperatures, supplies)
        header = header_terms(texts["header"], temperatures, supplies)
        periphery = periphery_terms(texts["periphery"], temperatures, supplies)
        macro = fit_macro(cells, header, periphery, corner)
        parts = macro.standby(*corner)
        block_error = report_prediction(macro, cells, header, periphery, corner)

        # simulate the macro's transistors
        transistors = standby_figures(run_ngspice(write_standby_deck(env, root), folder))

        error = model.error_percent(parts["total_A"] * 1e9, transistors["i_standby_nA"])
        write_results(env, macro, temperatures, supplies)
    except (BenchError, model.ModelError, OSError) as failure:
        print(f"error: model: {failure}", file=sys.stderr)
        return 1

    # report
    print(f"model: cells {parts['cells_A'] * 1e9:.4g} nA, header {parts['header_A'] * 1e9:.4g} nA, "
          f"PD {parts['pins_A'] * 1e9:.4g} nA; VDDP {parts['vddp_V'] * 1e3:.3g} mV, "
          f"{transistors['vddp_mV']:.3g} mV in the transistors")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"model: CPU time {cpu:.0f} s, {block_seconds:.0f} s of it in the block runs")
    print(f"i_model_nA = {parts['total_A'] * 1e9:.5g}")
    print(f"i_transistor_nA = {transistors['i_standby_nA']:.5g}")
    print(f"i_model_vdd_nA = {parts['vdd_A'] * 1e9:.5g}")
    print(f"i_transistor_vdd_nA = {transistors['i_vdd_nA']:.5g}")
    print(f"i_model_pins_nA = {parts['pins_A'] * 1e9:.5g}")
    print(f"i_transistor_pins_nA = {transistors['i_pins_nA']:.5g}")
    print(f"block_error_pct = {block_error:.3f}")
    print(f"standby_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
