# ----------------------------------------------------------------------------
# test_merge.py    Worst side-state merge
# ----------------------------------------------------------------------------

import itertools

import numpy as np
import pytest

from chops.characterise.merge import merge

# Point (1, 0): s2 and s3 tie in delay, s2 has the larger slew
# Point (0, 0): s1 wins the delay while s3 has the largest slew
STATES = {
    "s1": ([[5, 1, 1], [1, 1, 4]], [[11, 12, 13], [14, 15, 16]]),
    "s2": ([[1, 6, 1], [3, 2, 1]], [[21, 22, 23], [40, 25, 26]]),
    "s3": ([[1, 1, 7], [3, 1, 1]], [[31, 32, 33], [34, 35, 36]]),
}
DELAY = [[5, 6, 7], [3, 2, 4]]
SLEW = [[31, 32, 33], [40, 35, 36]]
WINNER = [["s1", "s2", "s3"], ["s2", "s2", "s1"]]
SLEW_WINNER = [["s3", "s3", "s3"], ["s2", "s3", "s3"]]


@pytest.mark.parametrize("order", list(itertools.permutations(STATES)))
def test_merge_any_order(order):
    delay, slew, slowest, winner, slew_winner = merge({label: STATES[label] for label in order})
    assert np.array_equal(delay, DELAY)
    assert np.array_equal(slew, SLEW)
    assert winner.tolist() == WINNER
    assert slew_winner.tolist() == SLEW_WINNER
    assert slowest == "s2"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_equal_wins_summed_delay(order):
    states = {"a": ([[5, 1]], [[1, 1]]), "b": ([[1, 2]], [[1, 1]])}
    _, _, slowest, winner, _ = merge({label: states[label] for label in order})
    assert winner.tolist() == [["a", "b"]]
    assert slowest == "a"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_slew_tie_goes_to_larger_delay(order):
    states = {"a": ([[2.0]], [[9.0]]), "b": ([[3.0]], [[9.0]])}
    delay, slew, slowest, winner, slew_winner = merge({label: states[label] for label in order})
    assert delay.tolist() == [[3.0]] and slew.tolist() == [[9.0]]
    assert winner.tolist() == [["b"]] and slew_winner.tolist() == [["b"]] and slowest == "b"


def test_empty():
    with pytest.raises(ValueError):
        merge({})


def test_unequal_shape():
    with pytest.raises(ValueError):
        merge({"a": (np.ones((2, 3)), np.ones((2, 3))), "b": (np.ones((3, 2)), np.ones((3, 2)))})
    with pytest.raises(ValueError):
        merge({"a": (np.ones((2, 3)), np.ones((2, 2)))})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_full_tie_goes_to_the_label_that_sorts_last(order):
    states = {"a": ([[2.0, 5.0]], [[9.0, 4.0]]), "b": ([[2.0, 1.0]], [[9.0, 8.0]])}
    delay, slew, _, winner, slew_winner = merge({label: states[label] for label in order})
    assert winner.tolist() == [["b", "a"]] and slew_winner.tolist() == [["b", "b"]]
    assert delay.tolist() == [[2.0, 5.0]] and slew.tolist() == [[9.0, 8.0]]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_slowest_tie_on_wins_and_sum_goes_to_the_label_that_sorts_last(order):
    states = {"a": ([[5.0, 1.0]], [[1.0, 1.0]]), "b": ([[1.0, 5.0]], [[1.0, 1.0]])}
    _, _, slowest, winner, _ = merge({label: states[label] for label in order})
    assert winner.tolist() == [["a", "b"]]
    assert slowest == "b"
