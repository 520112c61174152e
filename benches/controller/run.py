#!/usr/bin/env python3
"""Horam controller benches in Icarus."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "benches" / "controller"
CONTROLLER = ROOT / "rtl" / "horam_ctrl.sv"

# Each bench's top, sources and the figure it prints
BENCHES = {
    "bench": ("controller_tb", [CONTROLLER, HERE / "horam_macro.sv", HERE / "controller_tb.sv"],
              "failures"),
    "reset": ("reset_tb", [CONTROLLER, HERE / "reset_tb.sv"], "unknown_outputs"),
}

# A hang, not a slow run: the bench takes well under a second.
TIMEOUT_S = 600


class BenchError(Exception):
    """The bench could not run or printed no readable figure."""


def parse_figure(output, name):
    """Return the count that the bench printed once as 'name = N'."""
    lines = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", output, re.MULTILINE)
    if len(lines) != 1:
        raise BenchError(f"the bench printed {len(lines)} '{name}' lines, not one")
    if not re.fullmatch(r"\d+", lines[0]):
        raise BenchError(f"unreadable {name} count {lines[0]!r}")
    return int(lines[0])


def require_tools():
    """Fail unless Icarus is on the path."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {' '.join(missing)}")


def compile_bench(top, sources, image):
    """Compile the bench into an Icarus image."""
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise BenchError(f"missing source {source}")
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in sources]
    print("controller: " + " ".join(command), flush=True)
    run = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"iverilog stopped with exit {run.returncode}")


def simulate(image):
    """Run the image and return what it printed."""
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"vvp ran past {TIMEOUT_S} s") from error
    sys.stdout.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped with exit {run.returncode}")
    if not re.search(r"\$finish called", run.stdout + run.stderr):
        raise BenchError("the simulation did not reach its $finish")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR, else build/controller)")
    arguments = parser.parse_args()

    work = pathlib.Path(arguments.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller")
    work.mkdir(parents=True, exist_ok=True)
    top, sources, figure = BENCHES[arguments.bench]

    try:
        require_tools()
        image = work / f"{top}.vvp"
        compile_bench(top, sources, image)
        count = parse_figure(simulate(image), figure)
    except BenchError as error:
        print(f"controller: error: {error}", file=sys.stderr)
        return 1

    print(f"controller: {arguments.bench} done, {figure} {count}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
