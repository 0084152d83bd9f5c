#!/usr/bin/env python3
"""Read static noise margin of the bitcell from the butterfly curves of benches/snm.sp."""

import math
import os
import sys

import numpy as np

Q_CURVE = "butterfly_q.dat"
QB_CURVE = "butterfly_qb.dat"
GRID_POINTS = 4001


class CurveError(Exception):
    pass


def read_curve(path):
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise CurveError(f"{path}:{number}: expected two columns, got {len(fields)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise CurveError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise CurveError(f"{path}:{number}: value is not finite")
            rows.append(row)
    if len(rows) < 2:
        raise CurveError(f"{path}: fewer than two points")
    return np.array(rows)


def rotate(x, y):
    # u is constant along a square's diagonal, v runs along it
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


def lobe_sides(q_curve, qb_curve):
    """Sides of the largest squares in the two lobes, both in the (q, qb) plane.

    q_curve holds (q, qb) with q swept, qb_curve holds (qb, q) with qb swept.
    """
    u_first, v_first = rotate(q_curve[:, 0], q_curve[:, 1])
    u_second, v_second = rotate(qb_curve[:, 1], qb_curve[:, 0])
    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    if not high > low:
        raise CurveError("the curves share no diagonal, so they cannot form lobes")

    grid = np.linspace(low, high, GRID_POINTS)
    grid = np.union1d(grid, u_first[(u_first >= low) & (u_first <= high)])
    grid = np.union1d(grid, u_second[(u_second >= low) & (u_second <= high)])
    gap = np.interp(grid, u_first, v_first) - np.interp(grid, u_second, v_second)

    # the diagonal of a square is the gap, so its side is the gap over root 2
    upper = gap.max() / math.sqrt(2)
    lower = -gap.min() / math.sqrt(2)
    if upper <= 0 or lower <= 0:
        raise CurveError("the curves do not cross, so there are no lobes")
    return upper, lower


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: give the curve folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        q_curve = read_curve(os.path.join(folder, Q_CURVE))
        qb_curve = read_curve(os.path.join(folder, QB_CURVE))
        sides = lobe_sides(q_curve, qb_curve)
    except (CurveError, OSError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {1e3 * min(sides):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
