# ----------------------------------------------------------------------------
# test_sidestates.py    Side states and function parser
# ----------------------------------------------------------------------------

import itertools

import pytest

from chops.characterise.sidestates import NEGATIVE, POSITIVE, side_states
from chops.liberty.function import Function, FunctionError

A221OI = "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"
INPUTS = ["A1", "A2", "B1", "B2", "C1"]


def truth(a1, a2, b1, b2, c1):
    return int(not ((a1 and a2) or (b1 and b2) or c1))


def expected_states():
    # Truth table rows, all 32
    table = {row: truth(*row) for row in itertools.product((0, 1), repeat=5)}
    found = set()
    for position, pin in enumerate(INPUTS):
        for row, value in table.items():
            if row[position] != 0:
                continue
            flipped = row[:position] + (1,) + row[position + 1:]
            if table[flipped] != value:
                side = tuple((name, row[k]) for k, name in enumerate(INPUTS) if name != pin)
                found.add((pin, side))
    return found


def test_a221oi_counts():
    states = side_states(A221OI, INPUTS)
    counts = {pin: sum(1 for s in states if s.pin == pin) for pin in INPUTS}
    assert counts == {"A1": 3, "A2": 3, "B1": 3, "B2": 3, "C1": 9}


def test_a221oi_negative_unate():
    states = side_states(A221OI, INPUTS)
    assert states and all(s.sense == NEGATIVE for s in states)
    assert all(s.output_edge("rise") == "fall" for s in states)


def test_a221oi_assignments():
    states = side_states(A221OI, INPUTS)
    got = {(s.pin, s.side) for s in states}
    assert len(got) == len(states)
    assert got == expected_states()
    # Spot rows
    a1 = {s.side for s in states if s.pin == "A1"}
    assert a1 == {(("A2", 1), ("B1", b1), ("B2", b2), ("C1", 0))
                  for b1, b2 in ((0, 0), (0, 1), (1, 0))}


def test_positive_unate():
    states = side_states("A&B", ["A", "B"])
    assert [(s.pin, s.side, s.sense) for s in states] == [
        ("A", (("B", 1),), POSITIVE), ("B", (("A", 1),), POSITIVE)]
    assert states[0].output_edge("fall") == "fall"


def test_unknown_pin():
    with pytest.raises(ValueError):
        side_states("A&Z", ["A", "B"])


@pytest.mark.parametrize("text, rows", [
    ("!A", {(0, 0): 1, (1, 0): 0}),
    ("A'", {(0, 0): 1, (1, 0): 0}),
    ("A&B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A*B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A B'", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}),
    ("A|B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    ("A+B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    ("A^B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!(A|B)", {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}),
    ("(A+B)'", {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}),
])
def test_parser_two_inputs(text, rows):
    function = Function(text)
    for (a, b), value in rows.items():
        assert function(A=a, B=b) == bool(value), (text, a, b)


@pytest.mark.parametrize("text, rule", [
    ("(A^B)+C", lambda a, b, c: (a != b) or c),
    ("A^B+C", lambda a, b, c: (a != b) or c),
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A^B&C", lambda a, b, c: a != (b and c)),
    ("!A B+C'", lambda a, b, c: ((not a) and b) or not c),
    ("A (B|C)", lambda a, b, c: a and (b or c)),
])
def test_parser_three_inputs(text, rule):
    function = Function(text)
    assert function.inputs == ["A", "B", "C"]
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert function(A=a, B=b, C=c) == bool(rule(a, b, c)), (text, a, b, c)


@pytest.mark.parametrize("text", ["A & & B", "A $ B", "(A", "A)", "", "A |", "!"])
def test_parser_garbled(text):
    with pytest.raises(FunctionError):
        Function(text)
