# ----------------------------------------------------------------------------
# sidestates.py    Sensitising side states by Boolean difference
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

from chops.liberty.function import Function

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


def state_label(side):
    """Text of a side state, such as 'A2=1 B1=0'; '-' where there is no side input."""
    return " ".join(f"{name}={value}" for name, value in side) or "-"


@dataclass(frozen=True)
class SideState:
    pin: str
    output: str
    sense: str
    side: tuple

    @property
    def label(self):
        return state_label(self.side)

    def output_edge(self, input_edge):
        if self.sense == POSITIVE:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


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


def groups(states):
    """Side states by timing group: related pin, output and sense."""
    table = {}
    for state in states:
        table.setdefault((state.pin, state.output, state.sense), []).append(state)
    return table
