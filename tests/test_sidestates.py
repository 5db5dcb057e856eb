# ----------------------------------------------------------------------------
# test_sidestates.py    Side states and function parser
# ----------------------------------------------------------------------------

import itertools

import pytest

from chops.characterise.sidestates import (COMBINATIONAL, DISABLE, ENABLE, NEGATIVE, POSITIVE, side_states,
                                         three_state_states)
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


# ----------------------------------------------------------------------------
# Non-unate, positive-unate and three-state pins
# ----------------------------------------------------------------------------

FA_SUM = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
FA_COUT = "(A&B) | (A&CIN) | (B&CIN)"
MUX2I = "(!A0&!S) | (!A1&S)"


def _by_sense(states, pin):
    found = {}
    for state in states:
        if state.pin == pin:
            found.setdefault(state.sense, set()).add(state.side)
    return found


def test_fa_1_a_to_sum_has_two_states_of_each_sense():
    # SUM is A xor B xor CIN: A passes when B = CIN and inverts when B != CIN
    states = _by_sense(side_states(FA_SUM, ["A", "B", "CIN"], "SUM"), "A")
    assert states == {POSITIVE: {(("B", 0), ("CIN", 0)), (("B", 1), ("CIN", 1))},
                      NEGATIVE: {(("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0))}}


def test_fa_1_a_to_cout_has_two_positive_states():
    # COUT follows A only when B and CIN differ
    states = _by_sense(side_states(FA_COUT, ["A", "B", "CIN"], "COUT"), "A")
    assert states == {POSITIVE: {(("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0))}}


def test_mux2i_2_select_has_one_state_of_each_sense():
    # Y = !(S ? A1 : A0): with A0 = 1 and A1 = 0, Y follows S
    states = _by_sense(side_states(MUX2I, ["A0", "A1", "S"]), "S")
    assert states == {POSITIVE: {(("A0", 1), ("A1", 0))}, NEGATIVE: {(("A0", 0), ("A1", 1))}}


def test_o2bb2ai_1_inverted_inputs_are_positive_unate():
    function = "(!B1&!B2) | (A1_N&A2_N)"
    states = side_states(function, ["A1_N", "A2_N", "B1", "B2"])
    assert {state.sense for state in states if state.pin in ("A1_N", "A2_N")} == {POSITIVE}
    assert {state.sense for state in states if state.pin in ("B1", "B2")} == {NEGATIVE}


def test_ebufn_2_states():
    states = three_state_states("(A)", "(TE_B)", ["A", "TE_B"], "Z")
    data = [state for state in states if state.pin == "A"]
    assert [(state.side, state.sense, state.timing_type) for state in data] == [
        ((("TE_B", 0),), POSITIVE, COMBINATIONAL)]
    enable = {state.side: state for state in states if state.timing_type == ENABLE}
    disable = {state.side: state for state in states if state.timing_type == DISABLE}

    # TE_B falling turns the driver on: Z rises with A at 1 and falls with A at 0
    assert {side: state.edges for side, state in enable.items()} == {(("A", 1),): ("rise",), (("A", 0),): ("fall",)}
    assert {state.sense for state in enable.values()} == {NEGATIVE}
    assert {state.input_edge(edge) for state in enable.values() for edge in state.edges} == {"fall"}

    # TE_B rising turns it off: 0 to Z is the rise and 1 to Z the fall
    assert {side: state.edges for side, state in disable.items()} == {(("A", 0),): ("rise",), (("A", 1),): ("fall",)}
    assert {state.sense for state in disable.values()} == {POSITIVE}
    assert {state.input_edge(edge) for state in disable.values() for edge in state.edges} == {"rise"}


def test_three_state_of_an_active_high_enable():
    states = three_state_states("(!A)", "(!EN)", ["A", "EN"], "Z")
    enable = [state for state in states if state.timing_type == ENABLE]
    assert {state.input_edge(state.edges[0]) for state in enable} == {"rise"}
    assert {state.side: state.edges for state in enable} == {(("A", 0),): ("rise",), (("A", 1),): ("fall",)}


@pytest.mark.parametrize("function, three_state, message", [
    ("(A)", "(TE)", "TE"),
    ("(A)", "", "empty function"),
    ("(A)", "(TE_B", "missing"),
])
def test_bad_three_state_fails_by_name(function, three_state, message):
    with pytest.raises((ValueError, FunctionError), match=message):
        three_state_states(function, three_state, ["A", "TE_B"], "Z")
