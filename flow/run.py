#!/usr/bin/env python3
"""Horam controller through the OpenROAD flow."""

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "horam_ctrl"

# Each corner's cells and the scale of its extracted wiring
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


class FlowError(Exception):
    """A step of the flow failed or left no readable report."""


def route_violations(metrics_text):
    """Return the violations left after detailed routing from its metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics have no violation count (found {value!r})")
    return value


def corner_slack(log_text):
    """Return the setup and hold slack that one corner's timing run printed."""
    found = {}
    for kind in ("setup", "hold"):
        lines = re.findall(rf"^{kind}_slack_ns = (\S+)$", log_text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"timing run printed {len(lines)} {kind} slack lines, not one")
        try:
            found[kind] = float(lines[0])
        except ValueError as error:
            raise FlowError(f"unreadable {kind} slack {lines[0]!r}") from error
        if found[kind] != found[kind] or abs(found[kind]) > 1e3:
            raise FlowError(f"{kind} slack {lines[0]} is no timing figure")
    return found["setup"], found["hold"]


def worst_slack(log_text):
    """Return the worse of setup and hold slack from one corner's timing run."""
    return min(corner_slack(log_text))


def constraint_gaps(log_text):
    """Return what check_setup found unconstrained or unclocked."""
    return re.findall(r"^Warning: There (?:is|are) \d+ .*$", log_text, re.MULTILINE)


def electrical_violations(log_text):
    """Count the slew, capacitance and fanout violators that a timing run listed."""
    return len(re.findall(r"^(?!.*\bslack\b).*\(VIOLATED\)$", log_text, re.MULTILINE))


def require_tools(flow_home):
    """Fail unless the flow, its tools and its platform are present."""
    missing = [tool for tool in ("make", "yosys", "openroad", "klayout")
               if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {' '.join(missing)}")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    if not (pathlib.Path(flow_home) / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"the flow has no platform {PLATFORM}")


def run_flow(flow_home, work, cores):
    """Run the stock flow to its final report, printing each step."""
    log_path = work / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work / 'orfs'}", f"NUM_CORES={cores}", "finish"]
    print("flow: " + " ".join(command), flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            log.write(line)
            step = re.match(r"Running (\w+)\.tcl, stage (\w+)", line)
            if step:
                print(f"flow: stage {step.group(2)}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit {process.returncode}, see {log_path}")


def time_corner(flow_home, work, corner):
    """Time the final design at one corner and return its log."""
    library, scale = CORNERS[corner]
    results = work / "orfs" / "results" / PLATFORM / DESIGN / "base"
    platform = pathlib.Path(flow_home) / "platforms" / PLATFORM
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"no final design at {odb}")
    environment = dict(os.environ,
                       HORAM_ODB=str(odb),
                       HORAM_LIB=str(platform / "lib" / library),
                       HORAM_RCX_RULES=str(platform / "rcx_patterns.rules"),
                       HORAM_RC_SCALE=str(scale),
                       HORAM_SPEF=str(work / f"final_{corner}.spef"),
                       HORAM_SDC=str(FLOW / "constraint.sdc"))
    print(f"flow: timing the final design at the {corner} corner", flush=True)
    run = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "slack.tcl")],
                         cwd=work, env=environment, capture_output=True, text=True)
    log_path = work / f"timing_{corner}.log"
    log_path.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"timing at {corner} stopped with exit {run.returncode}, see {log_path}")
    if re.search(r"^\[ERROR", run.stdout + run.stderr, re.MULTILINE):
        raise FlowError(f"timing at {corner} reported an error, see {log_path}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()

    work = pathlib.Path(arguments.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Start from nothing, because the flow's make rules do not follow flow/
    shutil.rmtree(work / "orfs", ignore_errors=True)
    flow_home = os.environ.get("FLOW_HOME", "")

    try:
        require_tools(flow_home)
        start = time.monotonic()
        run_flow(flow_home, work, arguments.cores)
        print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)

        # Count what detailed routing left
        metrics = work / "orfs" / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"no route metrics at {metrics}")
        violations = route_violations(metrics.read_text())

        # Time each corner on its own
        slack = {}
        electrical = 0
        for corner in CORNERS:
            log = time_corner(flow_home, work, corner)
            gaps = constraint_gaps(log)
            if gaps:
                raise FlowError(f"constraints leave paths out at {corner}: " + "; ".join(gaps))
            setup, hold = corner_slack(log)
            electrical += electrical_violations(log)
            print(f"setup_slack_{corner}_ns = {setup:.4f}")
            print(f"hold_slack_{corner}_ns = {hold:.4f}")
            slack[corner] = worst_slack(log)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"electrical_violations = {electrical}")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"flow: done in {time.monotonic() - start:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
