# ----------------------------------------------------------------------------
# test_grid.py    Refinement bound and check points
# ----------------------------------------------------------------------------

import math

import pytest

from chops.characterise import grid

NS = 1e-9
SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.05, 0.2]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("direct_ps, error_ps, missed", [
    (100, 5.01, True), (100, 4.99, False), (10, 2.01, True), (10, 1.99, False),
])
def test_misses(sign, direct_ps, error_ps, missed):
    direct = direct_ps * 1e-3
    table = direct + sign * error_ps * 1e-3
    assert grid.misses(table, direct, NS) is missed


def test_midpoint_count():
    n, m = len(SLEWS), len(LOADS)
    assert len(grid.midpoint_checks(SLEWS, LOADS)) == (n - 1) * m + (m - 1) * n
    assert len(grid.centre_checks(SLEWS, LOADS)) == (n - 1) * (m - 1)


def test_unseen_inside_cells():
    points = grid.unseen_points(SLEWS, LOADS)
    assert len(points) == (len(SLEWS) - 1) * (len(LOADS) - 1)
    checks = grid.midpoint_checks(SLEWS, LOADS) + grid.centre_checks(SLEWS, LOADS)
    for slew, load, _ in points:
        i = max(k for k, s in enumerate(SLEWS) if s < slew)
        j = max(k for k, l in enumerate(LOADS) if l < load)
        assert SLEWS[i] < slew < SLEWS[i + 1]
        assert LOADS[j] < load < LOADS[j + 1]
        assert slew == pytest.approx(SLEWS[i] + 0.3 * (SLEWS[i + 1] - SLEWS[i]), abs=1e-9)
        assert load == pytest.approx(LOADS[j] + 0.7 * (LOADS[j + 1] - LOADS[j]), abs=1e-9)
        for _, _, s, l, _ in checks:
            assert not (math.isclose(s, slew) and math.isclose(l, load))


def test_refine():
    assert grid.refine(SLEWS, []) == SLEWS
    refined = grid.refine(SLEWS, [0, 2])
    assert refined == pytest.approx(sorted(SLEWS + [0.03, 0.85]), abs=1e-9)
    refined = grid.refine(LOADS, range(len(LOADS) - 1))
    middles = [0.5 * (a + b) for a, b in zip(LOADS, LOADS[1:])]
    assert refined == pytest.approx(sorted(LOADS + middles), abs=1e-9)


def _row(excess, pin="A", slew=0.1):
    return {"excess": excess, "pin": pin, "edge": "fall", "slew": slew, "load": 0.001}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_unseen_in_both_orders(reverse):
    rows = [_row(0.4, "A"), _row(0.9, "B")]
    if reverse:
        rows.reverse()
    assert grid.worst(rows)["pin"] == "B"


def test_worst_unseen_needs_rows():
    with pytest.raises(ValueError):
        grid.worst([])


def test_pass_just_past_the_bound():
    assert grid.passes(_row(1.0))
    assert not grid.passes(_row(1.0001))


def test_unseen_point_carries_its_cell_nodes():
    slew, load, nodes = grid.unseen_points(SLEWS, LOADS)[0]
    assert nodes == ((0, 0), (1, 0), (0, 1), (1, 1))


# Excess is the error over the larger of 5 % of the direct value and 2 ps
@pytest.mark.parametrize("direct_ps, table_ps, expected", [
    (100.0, 106.0, 6.0 / 5.0),
    (100.0, 94.0, 6.0 / 5.0),
    (10.0, 13.0, 3.0 / 2.0),
    (-100.0, -103.0, 3.0 / 5.0),
    (40.0, 42.0, 1.0),
    (40.0, 38.0, 1.0),
])
def test_excess_takes_the_larger_share(direct_ps, table_ps, expected):
    assert grid.excess(table_ps * 1e-3, direct_ps * 1e-3, NS) == pytest.approx(expected, abs=1e-9)


def test_excess_at_the_bound_passes():
    # Tables in ps, so that the error at the bound is exactly 2
    assert grid.excess(42.0, 40.0, 1e-12) == 1.0
    assert grid.passes({"excess": grid.excess(42.0, 40.0, 1e-12)})
    assert not grid.passes({"excess": grid.excess(42.01, 40.0, 1e-12)})


def _tied(**changes):
    row = {"excess": 0.8, "pin": "A", "edge": "fall", "slew": 0.1, "load": 0.001}
    return row | changes


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("first, last", [
    (_tied(pin="A"), _tied(pin="B")),
    (_tied(edge="fall"), _tied(edge="rise")),
    (_tied(slew=0.1), _tied(slew=0.2)),
    (_tied(load=0.001), _tied(load=0.002)),
])
def test_worst_unseen_tie_goes_to_the_row_that_sorts_last(reverse, first, last):
    rows = [first, last][::-1] if reverse else [first, last]
    assert grid.worst(rows) is last
