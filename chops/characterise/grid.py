# ----------------------------------------------------------------------------
# grid.py    Grid refinement rule and unseen points
# ----------------------------------------------------------------------------

BOUND_PCT = 5.0
BOUND_PS = 2.0

# Refinement aims at three quarters of the bound, so that the points between the checked
# ones keep margin
REFINE_TARGET = 0.75

# Unseen points sit at these fractions of every slew and load interval. Refinement only
# simulates midpoints on grid lines, so these points are never simulated by it.
UNSEEN_SLEW = 0.3
UNSEEN_LOAD = 0.7


def error_ps(table, direct, time_scale):
    return (table - direct) * time_scale / 1e-12


def misses(table, direct, time_scale):
    """True when a table value misses a direct run by more than 5 % and by more than 2 ps."""
    error = abs(error_ps(table, direct, time_scale))
    limit = max(BOUND_PCT / 100.0 * abs(direct) * time_scale / 1e-12, BOUND_PS)
    return error > limit


def excess(table, direct, time_scale):
    """Error over its bound; above 1 is a miss."""
    error = abs(error_ps(table, direct, time_scale))
    return error / max(BOUND_PCT / 100.0 * abs(direct) * time_scale / 1e-12, BOUND_PS)


def worst(rows):
    """Unseen row furthest past its bound; equal shares go to the row that sorts last."""
    if not rows:
        raise ValueError("no unseen points were checked")
    return max(rows, key=lambda row: (row["excess"], row["pin"], row["edge"], row["slew"], row["load"]))


def passes(row):
    return row["excess"] <= 1.0


def midpoint(axis, interval):
    return 0.5 * (axis[interval] + axis[interval + 1])


def midpoint_checks(slews, loads):
    """Midpoints of every slew interval at each load, and of every load interval at each slew,
    each with the slew and load intervals it splits and its two nodes."""
    checks = []
    for i in range(len(slews) - 1):
        for j, load in enumerate(loads):
            checks.append(("slew", (i, None), midpoint(slews, i), load, ((i, j), (i + 1, j))))
    for j in range(len(loads) - 1):
        for i, slew in enumerate(slews):
            checks.append(("load", (None, j), slew, midpoint(loads, j), ((i, j), (i, j + 1))))
    return checks


def centre_checks(slews, loads):
    """Centre of every grid cell, with its four nodes."""
    checks = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            checks.append(("cell", (i, j), midpoint(slews, i), midpoint(loads, j),
                           ((i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1))))
    return checks


def splits(results):
    """Slew and load intervals to split, from checked points given as
    (slew interval or None, load interval or None, excess). A midpoint that misses the target
    splits its interval. A cell centre that misses splits the axis whose midpoints miss more
    along that interval, the slew axis on a tie."""
    slew_split, load_split = set(), set()
    along = {}
    for slew_interval, load_interval, excess in results:
        if slew_interval is not None and load_interval is not None:
            continue
        kind, interval = ("slew", slew_interval) if load_interval is None else ("load", load_interval)
        along[kind, interval] = max(along.get((kind, interval), 0.0), excess)
        if excess > REFINE_TARGET:
            (slew_split if kind == "slew" else load_split).add(interval)
    for slew_interval, load_interval, excess in results:
        if slew_interval is None or load_interval is None or excess <= REFINE_TARGET:
            continue
        if along.get(("slew", slew_interval), 0.0) >= along.get(("load", load_interval), 0.0):
            slew_split.add(slew_interval)
        else:
            load_split.add(load_interval)
    return slew_split, load_split


def refine(axis, intervals):
    """Axis with the midpoint of each named interval added."""
    added = {round(midpoint(axis, interval), 12) for interval in intervals}
    return sorted(set(axis) | added)


def unseen_points(slews, loads):
    """One point in every grid cell at fixed fractions of both intervals, with the cell's nodes."""
    points = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew = slews[i] + UNSEEN_SLEW * (slews[i + 1] - slews[i])
            load = loads[j] + UNSEEN_LOAD * (loads[j + 1] - loads[j])
            points.append((slew, load, ((i, j), (i + 1, j), (i, j + 1), (i + 1, j + 1))))
    return points
