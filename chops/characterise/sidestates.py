# ----------------------------------------------------------------------------
# sidestates.py    Sensitising side states by Boolean difference
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

from chops.liberty.function import Function

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
EDGES = ("rise", "fall")


def state_label(side):
    """Text of a side state, such as 'A2=1 B1=0'; '-' where there is no side input."""
    return " ".join(f"{name}={value}" for name, value in side) or "-"


def _other(edge):
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class SideState:
    """A sensitising state of one input pin. A three-state arc's state gives one output edge
    only, from the enable pin's edge that turns the driver on or off."""
    pin: str
    output: str
    sense: str
    side: tuple
    timing_type: str = COMBINATIONAL
    edges: tuple = EDGES

    @property
    def label(self):
        return state_label(self.side)

    def output_edge(self, input_edge):
        if self.sense == POSITIVE:
            return input_edge
        return _other(input_edge)

    def input_edge(self, output_edge):
        if self.timing_type != COMBINATIONAL:
            return "rise" if self.sense == POSITIVE else "fall"
        if self.sense == POSITIVE:
            return output_edge
        return _other(output_edge)


def side_states(function_text, inputs, output="Y"):
    """Every sensitising assignment of the other inputs, for each input pin."""
    function = Function(function_text)
    unknown = set(function.inputs) - set(inputs)
    if unknown:
        raise ValueError(f"function {function_text!r} names pins that are not inputs: {sorted(unknown)}")

    states = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = function(**side, **{pin: 0})
            high = function(**side, **{pin: 1})
            if low == high:
                continue
            sense = POSITIVE if high else NEGATIVE
            states.append(SideState(pin, output, sense, tuple(sorted(side.items()))))
    return states


def three_state_states(function_text, three_state_text, inputs, output):
    """States of a three-state output. Data pins count only while the driver is on. Each pin of
    the three_state expression gets an enable and a disable group, one state per output edge: the
    data values that give that edge once the driver is on, or that it leaves once it turns off."""
    function, disabled = Function(function_text), Function(three_state_text)
    unknown = (set(function.inputs) | set(disabled.inputs)) - set(inputs)
    if unknown:
        raise ValueError(f"three-state output {output} names pins that are not inputs: {sorted(unknown)}")

    states = [state for state in side_states(function_text, inputs, output)
              if not disabled(**dict(state.side), **{state.pin: 0}) and not disabled(**dict(state.side), **{state.pin: 1})]
    for pin in disabled.inputs:
        others = [name for name in inputs if name != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            off = {level: disabled(**side, **{pin: level}) for level in (0, 1)}
            if off[0] == off[1]:
                continue
            driven = "rise" if function(**side, **{pin: 0 if off[1] else 1}) else "fall"
            enable_edge = "fall" if off[1] else "rise"
            label = tuple(sorted((name, value) for name, value in side.items() if name in function.inputs))
            enable_sense = POSITIVE if enable_edge == "rise" else NEGATIVE
            disable_sense = NEGATIVE if enable_sense == POSITIVE else POSITIVE
            # A disable arc is named by the level it leaves: 0 to Z is its rise, 1 to Z its fall
            states.append(SideState(pin, output, enable_sense, label, ENABLE, (driven,)))
            states.append(SideState(pin, output, disable_sense, label, DISABLE, (_other(driven),)))
    unique = []
    for state in states:
        if state not in unique:
            unique.append(state)
    return unique


def groups(states):
    """Side states by timing group: related pin, output and sense."""
    table = {}
    for state in states:
        table.setdefault((state.pin, state.output, state.sense), []).append(state)
    return table
