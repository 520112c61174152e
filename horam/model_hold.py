# Horam hold static noise margin

import os
import sys

import numpy as np

from horam import snm

FORCE_Q_FILE = "hsnm_force_q.dat"
FORCE_QB_FILE = "hsnm_force_qb.dat"

# share of the supply below which the two curves count as meeting
MEETING_TOLERANCE = 1e-3


def read_hold_butterfly(folder):
    """Both half-cell curves of the hold sweeps, each forced node over the whole supply."""
    curves = []
    for name in (FORCE_Q_FILE, FORCE_QB_FILE):
        q, qb = snm.read_curve(os.path.join(folder, name))
        print(f"hsnm: read {name}, {len(q)} points")
        curves.append((q, qb))

    # a sweep cut short still parses, so check its span as the read bench does
    top = max(np.max(node) for curve in curves for node in curve)
    (forced_q, _), (_, forced_qb) = curves
    for name, forced in ((FORCE_Q_FILE, forced_q), (FORCE_QB_FILE, forced_qb)):
        low, high = np.min(forced), np.max(forced)
        if low > snm.SPAN_TOLERANCE * top or high < (1 - snm.SPAN_TOLERANCE) * top:
            raise snm.CurveError(f"{name}: the forced node runs from {low:.3f} V to {high:.3f} V, "
                                 f"not over the whole supply of {top:.3f} V")
    return curves


def signed_lobes(curve_q, curve_qb, supply):
    """Hold margins of both stored states, negative for a state that has no stable point.

    As in horam.snm, the gap between the curves along each diagonal
    qb = q + d is half their distance in q + qb. A held state is a crossing of
    the curves at the end of their shared diagonal range, and its margin is the
    largest gap on its side. Below the retention voltage the curves no longer
    meet there, the cell has one stable point only, and the margin is minus
    the gap left at that end, which grows from zero as the supply falls.
    """
    d_q, s_q = snm.diagonal_form(*curve_q)
    d_qb, s_qb = snm.diagonal_form(*curve_qb)
    low = max(d_q[0], d_qb[0])
    high = min(d_q[-1], d_qb[-1])
    if low >= high:
        raise snm.CurveError("the two curves share no diagonal")
    d = np.unique(np.concatenate([d_q, d_qb]).clip(low, high))
    gap = (np.interp(d, d_q, s_q) - np.interp(d, d_qb, s_qb)) / 2

    # each lobe ends at the range end on the side of its largest gap
    tolerance = MEETING_TOLERANCE * supply
    positive_first = np.argmax(gap) < np.argmin(gap)
    ends = (gap[0], gap[-1]) if positive_first else (gap[-1], gap[0])
    margins = []
    for sign, end in zip((1, -1), ends):
        left = sign * end
        margins.append(-left if left > tolerance else np.max(sign * gap))
    return tuple(margins)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: hsnm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # read and measure both stored states
    try:
        curves = read_hold_butterfly(folder)
        supply = max(np.max(node) for curve in curves for node in curve)
        lobes = signed_lobes(*curves, supply)
    except snm.CurveError as error:
        print(f"error: hsnm: {error}", file=sys.stderr)
        return 1

    # report the weaker state
    print(f"hsnm: margins {lobes[0] * 1e3:.2f} mV and {lobes[1] * 1e3:.2f} mV at {supply:.3f} V")
    print(f"hsnm_mV = {min(lobes) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
