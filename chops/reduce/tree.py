# ----------------------------------------------------------------------------
# tree.py    RC tree, moments, pi model and Elmore delay
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from chops.cases.spef import SpefError


class ReduceError(RuntimeError):
    pass


@dataclass
class Load:
    """A pin on a net other than its driver. A receiver draws receiver_capacitance1 up to its own
    delay-threshold crossing and receiver_capacitance2 after it; a pin without a receiver model
    (a disabled three-state output, an output port) is a constant capacitance. model names the
    receiver model that gave the figures."""
    node: str
    pin: str
    first: float
    second: float = None
    model: str = None

    @property
    def constant(self):
        return self.second is None


class LoadTree:
    """The RC tree of a net rooted at its driver pin, with wire capacitance on every node and the
    load pins at their nodes. Node 0 is the driver pin, which holds the driver's own declared pin
    capacitance (own, farads) where it has one."""

    def __init__(self, name, rc_tree, loads, own=0.0):
        self.name = name
        self.nodes = list(rc_tree.order)
        position = {node: number for number, node in enumerate(self.nodes)}
        self.parent = [-1] + [position[rc_tree.parent[node][0]] for node in self.nodes[1:]]
        self.ohms = np.array([0.0] + [rc_tree.parent[node][1] for node in self.nodes[1:]])
        self.wire = np.array([rc_tree.caps[node] for node in self.nodes])
        if not own >= 0.0:
            raise ReduceError(f"net {name}: the driver's own capacitance {own!r} F is not a capacitance")
        self.own = own
        self.loads = [Load(rc_tree.place(load.node), load.pin, load.first, load.second) for load in loads]
        self.position = position
        for load in self.loads:
            if load.node not in position:
                raise ReduceError(f"net {name}: load pin {load.pin} sits on node {load.node}, which is not in "
                                  "its RC tree")

    def caps(self, switched=()):
        """Capacitance of every node: wire plus each load's first capacitance, or its second for the
        load pins named in switched."""
        caps = self.wire.copy()
        caps[0] += self.own
        for load in self.loads:
            value = load.second if load.pin in switched and not load.constant else load.first
            caps[self.position[load.node]] += value
        return caps

    def total(self):
        return float(np.sum(self.caps()))

    def node(self, pin):
        for load in self.loads:
            if load.pin == pin:
                return self.position[load.node]
        raise ReduceError(f"net {self.name} has no load pin {pin}")

    def moments(self, caps=None):
        return moments(self.parent, self.ohms, self.caps() if caps is None else caps)

    def elmore(self, pin, caps=None):
        """Elmore delay from the driver pin to a load pin, in seconds."""
        caps = self.caps() if caps is None else caps
        below = downstream(self.parent, caps)
        node, delay = self.node(pin), 0.0
        while node != 0:
            delay += self.ohms[node] * below[node]
            node = self.parent[node]
        return float(delay)


def downstream(parent, caps):
    below = np.array(caps, dtype=float)
    for node in range(len(parent) - 1, 0, -1):
        below[parent[node]] += below[node]
    return below


def moments(parent, ohms, caps):
    """First three moments y1, y2, y3 of the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3
    of an RC tree whose nodes are in order from the root (parent before child), by tracing every
    path up from the leaves: a subtree seen through a resistance R has y1' = y1, y2' = y2 - R y1^2
    and y3' = y3 - 2 R y1 y2 + R^2 y1^3."""
    count = len(parent)
    if not (len(ohms) == len(caps) == count) or count == 0:
        raise ReduceError("a tree needs one parent, resistance and capacitance per node")
    y = np.zeros((count, 3))
    y[:, 0] = caps
    for node in range(count - 1, 0, -1):
        if not 0 <= parent[node] < node:
            raise ReduceError(f"node {node} comes before its parent {parent[node]}")
        r = ohms[node]
        a1, a2, a3 = y[node]
        y[parent[node]] += (a1, a2 - r * a1 * a1, a3 - 2.0 * r * a1 * a2 + r * r * a1 ** 3)
    return tuple(float(value) for value in y[0])


def pi_model(y1, y2, y3):
    """O'Brien-Savarino pi of the first three admittance moments: C1 at the driver, R, and C2 behind
    it. A tree with no resistance has C1 = y1, R = 0 and C2 = 0."""
    if y1 <= 0.0:
        raise ReduceError(f"a net with total capacitance {y1:.4g} F has no pi model")
    if y2 == 0.0 or y3 == 0.0:
        return y1, 0.0, 0.0
    c2 = y2 * y2 / y3
    c1 = y1 - c2
    r = -y3 * y3 / y2 ** 3
    if c2 < 0.0 or c1 < -1e-6 * y1 or r < 0.0:
        raise ReduceError(f"moments y1={y1:.4g} y2={y2:.4g} y3={y3:.4g} give no passive pi model")
    return max(c1, 0.0), r, c2


def build(name, spef_net, root, loads, own=0.0):
    """LoadTree of a SPEF net from the driver root (a SPEF node such as u1:Y), with the driver's
    own declared capacitance own (farads) at the root."""
    try:
        rc_tree = spef_net.tree(root if len(spef_net.drivers) > 1 else None)
    except SpefError as error:
        raise ReduceError(f"net {name}: {error}") from None
    if rc_tree.root != root:
        raise ReduceError(f"net {name} is driven from {rc_tree.root}, not {root}")
    return LoadTree(name, rc_tree, loads, own)
