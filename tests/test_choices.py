# ----------------------------------------------------------------------------
# test_choices.py    Worst, largest and split picks in both orders
# ----------------------------------------------------------------------------

import pytest

from chops.characterise import grid
from chops.characterise.capacitance import CapPoint, largest
from chops.characterise.cell import _worst
from chops.kit import KitError
from chops.liberty.writer import assemble


def _cap(label):
    return CapPoint("A", (("B", label),), "rise", 1e-10, 1e-9, 1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_delay_and_slew_on_their_own(reverse):
    runs = [{"delay": 0.030, "slew": 0.020}, {"delay": 0.025, "slew": 0.034}]
    if reverse:
        runs.reverse()
    assert _worst(runs) == {"delay": 0.030, "slew": 0.034}


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_capacitance(reverse):
    picked = [(2.0e-15, _cap(0)), (2.1e-15, _cap(1))]
    if reverse:
        picked.reverse()
    value, point = largest(picked)
    assert value == 2.1e-15 and point.side == (("B", 1),)


def test_largest_capacitance_needs_values():
    with pytest.raises(ValueError):
        largest([])


def test_split_just_past_target():
    over = grid.REFINE_TARGET + 0.01
    under = grid.REFINE_TARGET - 0.01
    assert grid.splits([(2, None, over)]) == ({2}, set())
    assert grid.splits([(2, None, under)]) == (set(), set())
    assert grid.splits([(None, 3, over)]) == (set(), {3})
    assert grid.splits([(None, 3, under)]) == (set(), set())


@pytest.mark.parametrize("reverse", [False, True])
def test_centre_splits_the_axis_that_misses_more(reverse):
    rows = [(1, None, 0.5), (None, 4, 0.7), (1, 4, 1.2)]
    if reverse:
        rows.reverse()
    assert grid.splits(rows) == (set(), {4})
    rows = [(1, None, 0.7), (None, 4, 0.5), (1, 4, 1.2)]
    if reverse:
        rows.reverse()
    assert grid.splits(rows) == ({1}, set())


def test_assemble_needs_every_cell(tmp_path):
    with pytest.raises(KitError, match="nokit_cell"):
        assemble("tt", tmp_path, ["nokit_cell"])


def test_assemble_refuses_garbled_record(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inv_1.json").write_text("{\"cell\": ")
    with pytest.raises(KitError, match="inv_1.json"):
        assemble("tt", tmp_path, ["inv_1"])


def test_split_at_exactly_the_target():
    at = grid.REFINE_TARGET
    assert grid.splits([(2, None, at)]) == (set(), set())
    assert grid.splits([(None, 3, at)]) == (set(), set())
    assert grid.splits([(2, None, 0.1), (None, 3, 0.1), (2, 3, at)]) == (set(), set())


@pytest.mark.parametrize("reverse", [False, True])
def test_centre_tie_splits_the_slew_axis(reverse):
    rows = [(1, None, 0.6), (None, 4, 0.6), (1, 4, 1.2)]
    if reverse:
        rows.reverse()
    assert grid.splits(rows) == ({1}, set())


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_capacitance_tie_goes_to_the_label_that_sorts_last(reverse):
    picked = [(2.1e-15, _cap(0)), (2.1e-15, _cap(1))]
    if reverse:
        picked.reverse()
    value, point = largest(picked)
    assert value == 2.1e-15 and point.side == (("B", 1),)
