# Horam wake bench judge

import sys

import numpy as np

from horam import raw
from horam.edges import crossings, settle_time, window
from horam.pattern import (MACRO_PINS, HOST_PINS, WORD_LINES, WORDS, JudgeError, address_at,
                           arguments, cycles, host_errors, load, progress, wordline_errors)

BITS = 16
Q_PINS = [f"q{bit}" for bit in range(BITS)]
SUPPLY_CURRENT = "i(vvdd)"
SUPPLY_PIN = "vdd"
VECTORS = MACRO_PINS + WORD_LINES + Q_PINS + HOST_PINS + [SUPPLY_CURRENT, SUPPLY_PIN]


def checkerboard(word, bit):
    return (word + bit) % 2


def reach_times(time, vectors, cycle, vdd):
    """Time at which each Q bit settles in the band of its checkerboard value, or None."""
    bands = {1: (0.9 * vdd, vdd + 1), 0: (-1, 0.1 * vdd)}
    reached = []
    for bit, pin in enumerate(Q_PINS):
        low, high = bands[checkerboard(cycle.address, bit)]
        reached.append(settle_time(time, vectors[pin], low, high, cycle.start, cycle.stop))
    return reached


def inrush(time, vectors, start, stop):
    """Peak current, charge and lowest pin voltage of the macro's VDD over [start, stop].

    The supply source's branch current is negative while it feeds the macro.
    """
    if stop <= start:
        raise JudgeError(f"the in-rush window from {start * 1e9:.2f} ns to {stop * 1e9:.2f} ns is empty")
    times, current = window(time, -vectors[SUPPLY_CURRENT], start, stop)
    charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(times)))
    peak = float(np.max(current))
    if peak <= 0 or charge <= 0:
        raise JudgeError(f"no in-rush from VDD between {start * 1e9:.2f} and {stop * 1e9:.2f} ns "
                         f"(peak {peak * 1e3:.3f} mA, charge {charge * 1e12:.3f} pC)")
    lowest = float(np.min(window(time, vectors[SUPPLY_PIN], start, stop)[1]))
    return peak, charge, lowest


def judge(path, vdd):
    time, vectors = load(path, VECTORS)
    progress("wake", f"read {path}, {time.size} points up to {time[-1] * 1e9:.1f} ns")

    # find the release and the reads
    releases = crossings(time, vectors["pd"], vdd / 2, "fall")
    if releases.size == 0:
        raise JudgeError("pd never falls")
    released = releases[0]
    found = cycles(time, vectors, vdd)
    accesses = [cycle for cycle in found if cycle.access]
    addresses = [cycle.address for cycle in accesses]
    progress("wake", f"pd falls at {released * 1e9:.2f} ns, then {len(accesses)} accesses "
             f"to words {' '.join(map(str, addresses))}")
    if len(accesses) != WORDS or any(cycle.write for cycle in accesses) or len(set(addresses)) != WORDS:
        raise JudgeError(f"the wake sequence must be {WORDS} reads of different words")
    first = accesses[0]
    if first.start < released:
        raise JudgeError(f"the first read at {first.start * 1e9:.2f} ns comes before pd falls")

    # The first read must change the address, so that its time includes the decode.
    held = address_at(time, vectors, released, vdd)
    if held == first.address:
        raise JudgeError(f"the address held while pd falls is word {held}, the same as the first read")

    # check the word lines
    wordline_count = wordline_errors(time, vectors, found, vdd)
    peak = max(np.max(window(time, vectors[name], released, first.start)[1]) for name in WORD_LINES)

    # measure the in-rush over the wake cycle, in which CS is low
    current_peak, charge, lowest = inrush(time, vectors, released, first.start)

    # time the first word
    reached = reach_times(time, vectors, first, vdd)
    host = host_errors(vectors, vdd)
    print(f"host_errors = {host}")
    print(f"wordline_errors = {wordline_count}")
    print(f"wl_peak_mV = {peak * 1e3:.1f}")
    print(f"vdd_peak_mA = {current_peak * 1e3:.3f}")
    print(f"vdd_ramp_charge_pC = {charge * 1e12:.3f}")
    print(f"vdd_min_mV = {lowest * 1e3:.1f}")
    print(f"reads = {len(accesses)}")

    # give t_wake only for a clean run
    reasons = []
    if host:
        reasons.append(f"the host counted {host} bit errors")
    if wordline_count:
        reasons.append(f"the word lines have {wordline_count} errors")
    wrong = ", ".join(f"Q{bit}" for bit, moment in enumerate(reached) if moment is None)
    if wrong:
        reasons.append(f"{wrong} of word {first.address} did not settle")
    if reasons:
        raise JudgeError("no t_wake because " + " and ".join(reasons))
    latest = max(reached)
    progress("wake", f"last bit of word {first.address} is Q{reached.index(latest)} at {latest * 1e9:.2f} ns")
    print(f"t_wake_ns = {(latest - released) * 1e9:.3f}")


def main(argv):
    try:
        path, vdd = arguments(argv, "wake.raw")
        judge(path, vdd)
    except (JudgeError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
