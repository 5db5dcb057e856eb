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


def refine(axis, intervals):
    """Axis with the midpoint of each named interval added."""
    added = {round(midpoint(axis, interval), 12) for interval in intervals}
    return sorted(set(axis) | added)


def unseen_points(slews, loads):
    """One point in every grid cell at fixed fractions of both intervals, with its nearest node."""
    points = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew = slews[i] + UNSEEN_SLEW * (slews[i + 1] - slews[i])
            load = loads[j] + UNSEEN_LOAD * (loads[j + 1] - loads[j])
            points.append((slew, load, (i, j + 1)))
    return points
