# ----------------------------------------------------------------------------
# lookup.py    Bilinear table lookup
# ----------------------------------------------------------------------------

import bisect

import numpy as np


def _interval(axis, value):
    if len(axis) < 2:
        raise ValueError("a table axis needs two or more points")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError("table axis is not strictly increasing")
    # Outside the axis the end interval is extended, as OpenSTA does
    position = bisect.bisect_right(axis, value) - 1
    return min(max(position, 0), len(axis) - 2)


def bilinear(index_1, index_2, values, x, y):
    """Value of a two-axis Liberty table at (x, y); values[i][j] is at index_1[i], index_2[j]."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table is {values.shape}, axes are {len(index_1)} by {len(index_2)}")
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def linear(index_1, values, x):
    """Value of a one-axis Liberty table at x, with the end interval extended outside the axis."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1),):
        raise ValueError(f"table holds {values.size} values, its axis {len(index_1)} points")
    i = _interval(index_1, x)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    return float((1 - u) * values[i] + u * values[i + 1])
