# Horam read static noise margin

import os
import sys

import numpy as np

FORCE_Q_FILE = "rsnm_force_q.dat"
FORCE_QB_FILE = "rsnm_force_qb.dat"
NODE_Q = "v(xcell.q)"
NODE_QB = "v(xcell.qb)"
MIN_POINTS = 4


class CurveError(Exception):
    pass


def read_curve(path):
    """Return (q, qb) of one DC sweep written by ngspice wrdata with vector names."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file, the sweep did not run")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty file")

    header, rows = lines[0], lines[1:]
    for node in (NODE_Q, NODE_QB):
        if node not in header:
            raise CurveError(f"{path}: no column {node} in the header {' '.join(header)}")
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    # parse every row, or reject the file
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise CurveError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise CurveError(f"{path}: rows do not match the {len(header)} columns of the header")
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
    corners of both curves are the only candidates. A lobe that is closed
    gives a negative side, the gap that the curves must open.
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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rsnm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # read both half-cell curves of the one instance
    try:
        curves = []
        for name in (FORCE_Q_FILE, FORCE_QB_FILE):
            q, qb = read_curve(os.path.join(folder, name))
            print(f"rsnm: read {name}, {len(q)} points")
            curves.append((q, qb))
        lobes = lobe_squares(*curves)
    except CurveError as error:
        print(f"rsnm: {error}", file=sys.stderr)
        return 1

    # report the smaller lobe
    print(f"rsnm: lobes {lobes[0] * 1e3:.1f} mV and {lobes[1] * 1e3:.1f} mV")
    print(f"rsnm_mV = {min(lobes) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
