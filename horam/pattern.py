# Horam pattern bench judge

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from horam import raw
from horam.edges import crossings, value_at, window

WORDS = 16
COLUMNS = 16
ERROR_BITS = 8
WRITES = 32
READS = 32

# six times the 15 mV sigma of the sense-amplifier offset budget
MIN_SPLIT = 0.090

ADDRESS_PINS = [f"a{bit}" for bit in range(4)]
MACRO_PINS = ["clk", "cs", "we", "pd"] + ADDRESS_PINS
WORD_LINES = [f"xmacro.wl{word}" for word in range(WORDS)]
BIT_LINES = [(f"xmacro.xcol{column}.bl", f"xmacro.xcol{column}.blb") for column in range(COLUMNS)]
HOST_PINS = ["done"] + [f"err{bit}" for bit in range(ERROR_BITS)]
VECTORS = (MACRO_PINS + ["xmacro.sae"] + WORD_LINES
           + [name for pair in BIT_LINES for name in pair] + HOST_PINS)


class JudgeError(Exception):
    pass


@dataclass
class Cycle:
    start: float
    stop: float
    access: bool
    write: bool = False
    address: int = -1


def progress(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)


def arguments(argv, raw_name):
    """Raw file and supply from FILE VDD, or from SIGNOFF_DIR and SIGNOFF_VDD."""
    if len(argv) == 2:
        path, vdd = argv
    elif not argv:
        folder = os.environ.get("SIGNOFF_DIR")
        vdd = os.environ.get("SIGNOFF_VDD")
        if not folder or not vdd:
            raise JudgeError("SIGNOFF_DIR and SIGNOFF_VDD must be set, or give FILE VDD")
        path = os.path.join(folder, raw_name)
    else:
        raise JudgeError("usage: FILE VDD, or no arguments with SIGNOFF_DIR and SIGNOFF_VDD set")
    try:
        vdd = float(vdd)
    except ValueError:
        raise JudgeError(f"supply '{vdd}' is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise JudgeError(f"supply {vdd} V is not a positive voltage")
    return path, vdd


def load(path, names):
    time, vectors = raw.read(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise JudgeError(f"{path}: no vector {', '.join(missing)}")
    return time, vectors


def level(value, vdd, what):
    """Logic level of a pin, which must lie outside 0.3 to 0.7 of the supply."""
    if 0.3 * vdd <= value <= 0.7 * vdd:
        raise JudgeError(f"{what} at {value:.3f} V, neither low nor high")
    return value > vdd / 2


def address_at(time, vectors, moment, vdd):
    bits = [level(value_at(time, vectors[pin], moment), vdd, f"{pin} at {moment * 1e9:.2f} ns")
            for pin in ADDRESS_PINS]
    return sum(2**bit for bit, high in enumerate(bits) if high)


def cycles(time, vectors, vdd):
    """Clock cycles from each rising clk crossing to the next, decoded at the crossing."""
    rises = crossings(time, vectors["clk"], vdd / 2, "rise")
    if rises.size == 0:
        raise JudgeError("clk never rises")
    stops = np.append(rises[1:], time[-1])

    # Decode we and the address in access cycles only, because the controller
    # leaves its data-path outputs undefined until the first falling edge.
    found = []
    for start, stop in zip(rises, stops):
        when = f"at {start * 1e9:.2f} ns"
        if not level(value_at(time, vectors["cs"], start), vdd, f"cs {when}"):
            found.append(Cycle(start, stop, access=False))
            continue
        write = level(value_at(time, vectors["we"], start), vdd, f"we {when}")
        found.append(Cycle(start, stop, True, write, address_at(time, vectors, start, vdd)))
    return found


def raised_word_lines(time, vectors, cycle, vdd):
    """Word lines above half the supply at some time in the cycle."""
    return {word for word, name in enumerate(WORD_LINES)
            if np.max(window(time, vectors[name], cycle.start, cycle.stop)[1]) > vdd / 2}


def wordline_errors(time, vectors, found, vdd):
    """One for each missing addressed word line and one for each other word line that rose."""
    errors = 0
    for cycle in found:
        raised = raised_word_lines(time, vectors, cycle, vdd)
        if cycle.access:
            errors += cycle.address not in raised
            raised.discard(cycle.address)
        errors += len(raised)
    return errors


def max_wordlines_high(vectors, vdd):
    lines = np.array([vectors[name] for name in WORD_LINES])
    return int(np.max(np.sum(lines > vdd / 2, axis=0)))


def read_splits(time, vectors, cycle, sae_rises):
    """Column splits |bl - blb| at the first SAE rise of a read, or None without one."""
    fired = sae_rises[(sae_rises >= cycle.start) & (sae_rises < cycle.stop)]
    if fired.size == 0:
        return None
    return [abs(value_at(time, vectors[bl], fired[0]) - value_at(time, vectors[blb], fired[0]))
            for bl, blb in BIT_LINES]


def host_errors(vectors, vdd):
    """The host's 8-bit error count at the last sample, once done is high."""
    done = vectors["done"][-1]
    if done <= 0.7 * vdd:
        raise JudgeError(f"done at {done:.3f} V at the end, the sequence did not finish")
    bits = [level(vectors[f"err{bit}"][-1], vdd, f"err{bit} at the end") for bit in range(ERROR_BITS)]
    return sum(2**bit for bit, high in enumerate(bits) if high)


def judge(path, vdd):
    time, vectors = load(path, VECTORS)
    progress("pattern", f"read {path}, {time.size} points up to {time[-1] * 1e9:.1f} ns")

    # decode the accesses
    found = cycles(time, vectors, vdd)
    accesses = [cycle for cycle in found if cycle.access]
    writes = sum(cycle.write for cycle in accesses)
    reads = len(accesses) - writes
    progress("pattern", f"{len(accesses)} accesses in {time[-1] * 1e9:.0f} ns, "
             f"{writes} writes and {reads} reads in {len(found)} cycles")
    releases = crossings(time, vectors["pd"], vdd / 2, "fall")
    listed = ", ".join(f"{moment * 1e9:.1f} ns" for moment in releases)
    progress("pattern", f"pd released at {listed}" if listed else "pd never released")
    rises = crossings(time, vectors["pd"], vdd / 2, "rise")
    for rise in rises:
        after = releases[releases > rise]
        if after.size:
            progress("pattern", f"power-down of {(after[0] - rise) * 1e9:.1f} ns from {rise * 1e9:.1f} ns; "
                     "too short to reach the decayed state, which the wake bench covers")
    if writes != WRITES or reads != READS:
        raise JudgeError(f"{writes} writes and {reads} reads, the pattern has {WRITES} and {READS}")

    # check the word lines
    wordline_count = wordline_errors(time, vectors, found, vdd)
    most_high = max_wordlines_high(vectors, vdd)

    # check the bit-line split at SAE
    sae_rises = crossings(time, vectors["xmacro.sae"], vdd / 2, "rise")
    split_count = 0
    smallest = None
    for cycle in accesses:
        if cycle.write:
            continue
        splits = read_splits(time, vectors, cycle, sae_rises)
        if splits is None:
            progress("pattern", f"read of word {cycle.address} at {cycle.start * 1e9:.2f} ns fires no SAE")
            split_count += COLUMNS
            continue
        split_count += sum(split < MIN_SPLIT for split in splits)
        if smallest is None or min(splits) < smallest[0]:
            smallest = (min(splits), cycle)
    if smallest is None:
        raise JudgeError("no read fires SAE, so there is no split")
    progress("pattern", f"smallest split {smallest[0] * 1e3:.1f} mV, "
             f"read of word {smallest[1].address} at {smallest[1].start * 1e9:.2f} ns")

    host = host_errors(vectors, vdd)
    return {
        "host_errors": host,
        "wordline_errors": wordline_count,
        "split_errors": split_count,
        "max_wordlines_high": most_high,
        "min_split_mV": f"{smallest[0] * 1e3:.2f}",
        "reads": reads,
        "writes": writes,
        "bit_errors": host + wordline_count + split_count,
    }


def main(argv):
    try:
        path, vdd = arguments(argv, "pattern.raw")
        figures = judge(path, vdd)
    except (JudgeError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
