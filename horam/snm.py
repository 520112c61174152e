# Horam read static noise margin

import os
import sys

import numpy as np

FORCE_Q_FILE = "rsnm_force_q.dat"
FORCE_QB_FILE = "rsnm_force_qb.dat"
NODE_Q = "v(xcell.q)"
NODE_QB = "v(xcell.qb)"
MIN_POINTS = 4
SPAN_TOLERANCE = 0.01


class CurveError(Exception):
    pass


def read_curve(path):
    """Return (q, qb) of one DC sweep written by ngspice wrdata with vector names."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file, the sweep did not run")
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"{path}: unreadable file ({error})") from None
    if not lines:
        raise CurveError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    for node in (NODE_Q, NODE_QB):
        if node not in header:
            raise CurveError(f"{path}: no column {node} in the header {' '.join(header)}")
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    # parse every row, or reject the file
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise CurveError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise CurveError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: non-finite value")

    return table[:, header.index(NODE_Q)], table[:, header.index(NODE_QB)]


def diagonal_form(q, qb):
    """Express a falling transfer curve as s = q + qb against d = qb - q, with d increasing.

    Each line of slope one, qb = q + d, meets a falling curve exactly once.
    """
    d = qb - q
    s = q + qb
    if np.all(np.diff(d) < 0):
        d, s = d[::-1], s[::-1]
    elif not np.all(np.diff(d) > 0):
        raise CurveError("the curve is not a falling transfer curve")
    return d, s


def lobe_squares(curve_q, curve_qb):
    """Sides of the largest squares in the two lobes, (qb above q, q above qb).

    A square with its diagonal on the line qb = q + d fits between the curves
    when its corners sit on them, so its side is half the distance in s = q + qb.
    Between the corners of either curve the distance is linear in d, so the
    corners of both curves are the only candidates. A closed lobe gives
    zero, because the curves still meet at the other lobe's stable point.
    """
    d_q, s_q = diagonal_form(*curve_q)
    d_qb, s_qb = diagonal_form(*curve_qb)

    low = max(d_q[0], d_qb[0])
    high = min(d_q[-1], d_qb[-1])
    if low >= high:
        raise CurveError("the two curves share no diagonal")
    d = np.unique(np.concatenate([d_q, d_qb]).clip(low, high))

    gap = (np.interp(d, d_q, s_q) - np.interp(d, d_qb, s_qb)) / 2
    return np.max(gap), np.max(-gap)


def static_noise_margin(curve_q, curve_qb):
    """Side of the largest square in the smaller lobe of the butterfly."""
    return min(lobe_squares(curve_q, curve_qb))


def read_butterfly(folder):
    """Both half-cell curves of the one instance, (force q, force qb)."""
    curves = []
    for name in (FORCE_Q_FILE, FORCE_QB_FILE):
        q, qb = read_curve(os.path.join(folder, name))
        print(f"rsnm: read {name}, {len(q)} points")
        curves.append((q, qb))

    # A sweep cut short at a line boundary still parses and gives a wrong
    # square, so each forced node must run from ground to the highest level
    # seen in either file, which is the supply held by the on pull-up.
    top = max(np.max(node) for curve in curves for node in curve)
    (forced_q, _), (_, forced_qb) = curves
    for name, forced in ((FORCE_Q_FILE, forced_q), (FORCE_QB_FILE, forced_qb)):
        low, high = np.min(forced), np.max(forced)
        if low > SPAN_TOLERANCE * top or high < (1 - SPAN_TOLERANCE) * top:
            raise CurveError(f"{name}: the forced node runs from {low:.3f} V to {high:.3f} V, "
                             f"not over the whole supply of {top:.3f} V")
    return curves


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: rsnm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # read and measure both lobes
    try:
        lobes = lobe_squares(*read_butterfly(folder))
    except CurveError as error:
        print(f"error: rsnm: {error}", file=sys.stderr)
        return 1

    # report the smaller lobe
    print(f"rsnm: lobes {lobes[0] * 1e3:.1f} mV and {lobes[1] * 1e3:.1f} mV")
    print(f"rsnm_mV = {min(lobes) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
