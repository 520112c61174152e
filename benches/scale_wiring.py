#!/usr/bin/env python3
"""Scale the wiring capacitance of an extracted netlist."""

import argparse
import re
import sys

CAPACITOR = re.compile(r"^(C\S*\s+\S+\s+\S+\s+)([0-9.eE+-]+)(\s*.*)$", re.IGNORECASE)


def scale(lines, factor):
    """Yield the netlist with every capacitor value times factor, and the count scaled."""
    count = 0
    out = []
    for line in lines:
        match = CAPACITOR.match(line)
        if match:
            value = float(match.group(2))
            line = f"{match.group(1)}{value * factor:.6g}{match.group(3)}\n"
            count += 1
        out.append(line)
    return out, count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("factor", type=float)
    parser.add_argument("output")
    arguments = parser.parse_args()

    # Read and scale
    with open(arguments.netlist) as handle:
        lines = handle.readlines()
    out, count = scale(lines, arguments.factor)
    if count == 0:
        print(f"scale_wiring: error: no capacitor in {arguments.netlist}")
        return 1

    # Write the copy
    with open(arguments.output, "w") as handle:
        handle.write(f"* {arguments.netlist} with its wiring capacitance times {arguments.factor:g},"
                     " written by benches/scale_wiring.py\n")
        handle.writelines(out)
    print(f"scale_wiring: {count} capacitors times {arguments.factor:g} into {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
