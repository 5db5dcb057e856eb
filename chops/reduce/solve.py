# ----------------------------------------------------------------------------
# solve.py    RC tree driven by a cell's own current
# ----------------------------------------------------------------------------
#
# Voltages are the share of the swing that a node has moved, in volts (0 at the rail it leaves,
# vdd at the rail it goes to), so one solver serves both edges. Between events the tree is linear
# and time-invariant with a constant source, and each node is a sum of exponentials in closed
# form, from the modes of C^-1/2 G C^-1/2.

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from chops.reduce.tree import ReduceError

# A node with no capacitance of its own gets this much, so that the modes exist; 1 aF is under
# 0.1 % of the smallest pin on any case net
FLOOR = 1e-18

# A crossing is looked for at this many samples across each stretch, then solved exactly
SAMPLES = 64

# Open-ended stretches, each this share of the slowest time constant, before a watched level that
# is never reached fails by name
STRETCHES = 200
SPAN = 0.5


@dataclass
class Band:
    """The driver over a band of its pin's voltage: a current of source - conductance * v into the
    pin (a Norton equivalent), up to the pin voltage upper."""
    upper: float
    conductance: float
    source: float


@dataclass
class Drive:
    """The driver: a current (amperes, along the edge) constant over each interval of times, then
    the current against the pin's own voltage, band by band. switch_level ends the timed current
    early, at the driver pin's crossing of that level; None keeps it to its last time."""
    times: np.ndarray
    currents: np.ndarray
    bands: list
    vdd: float
    switch_level: float = None

    def band(self, volts):
        for number, band in enumerate(self.bands):
            if volts < band.upper:
                return number
        return len(self.bands) - 1


@dataclass
class Result:
    crossings: dict = field(default_factory=dict)
    charge_at: dict = field(default_factory=dict)


def _modes(conductance, caps, grounded):
    root_c = np.sqrt(caps)
    scaled = conductance / np.outer(root_c, root_c)
    values, vectors = np.linalg.eigh(scaled)
    zero = np.zeros(len(values), dtype=bool)
    if not grounded:
        # The tree alone has no path to ground: its one zero mode is the total charge
        values[0] = 0.0
        vectors[:, 0] = root_c / np.linalg.norm(root_c)
        zero[0] = True
    return root_c, values, vectors, zero


class _Phase:
    """The tree with one set of capacitances and one source, solved in closed form."""

    def __init__(self, modes, injection):
        self.root_c, self.values, self.vectors, self.zero = modes
        self.gain = self.vectors.T @ (injection / self.root_c)

    def at(self, start, times):
        """Voltages at times (array) after a start state."""
        z0 = self.vectors.T @ (self.root_c * start)
        times = np.atleast_1d(np.asarray(times, dtype=float))
        z = np.empty((len(times), len(z0)))
        live = ~self.zero
        decay = np.exp(-np.outer(times, self.values[live]))
        z[:, live] = z0[live] * decay + self.gain[live] / self.values[live] * (1.0 - decay)
        z[:, self.zero] = z0[self.zero] + np.outer(times, self.gain[self.zero])
        return (z @ self.vectors.T) / self.root_c

    def slowest(self):
        live = np.abs(self.values[~self.zero])
        return 1.0 / live.min() if live.size else 0.0


def conductance(parent, ohms):
    count = len(parent)
    matrix = np.zeros((count, count))
    for node in range(1, count):
        if ohms[node] <= 0.0:
            raise ReduceError(f"tree node {node} hangs on a resistance of {ohms[node]:g} Ohm")
        g = 1.0 / ohms[node]
        a, b = node, parent[node]
        matrix[a, a] += g
        matrix[b, b] += g
        matrix[a, b] -= g
        matrix[b, a] -= g
    return matrix


def simulate(parent, ohms, caps_of, drive, watches, switching=(), name="net"):
    """Drive the tree from node 0 and return the first crossing time of each watched (node, level).

    caps_of(switched) gives the node capacitances once the loads in switched have passed their
    own levels; switching lists (load, node, level) whose capacitance changes at that crossing.
    Every node starts at 0."""
    base = conductance(parent, ohms)
    count = len(parent)
    pin = np.zeros(count)
    pin[0] = 1.0
    pending = {key: None for key in watches}
    result = Result()
    switched = set()
    waiting = list(switching)
    state = np.zeros(count)
    now = float(drive.times[0])
    segment, band = 0, None
    stretches = 0
    cache = {}

    def modes_now():
        key = (frozenset(switched), band)
        if key not in cache:
            caps = np.asarray(caps_of(frozenset(switched)), dtype=float).copy()
            caps[caps <= 0.0] = FLOOR
            g = base.copy()
            grounded = band is not None and drive.bands[band].conductance != 0.0
            if band is not None:
                g[0, 0] += drive.bands[band].conductance
            cache[key] = caps, _modes(g, caps, grounded)
        return cache[key]

    while True:
        caps, modes = modes_now()
        if band is None:
            phase = _Phase(modes, pin * drive.currents[segment])
            end = float(drive.times[segment + 1])
        else:
            source = drive.bands[band].source
            phase = _Phase(modes, pin * source)
            filling = np.sum(caps) * drive.vdd / abs(source) if source else 0.0
            end = now + SPAN * max(phase.slowest(), filling, 1e-15)

        # Events in this stretch: watches, load switches, the driver's switch and its bands
        samples = np.linspace(0.0, end - now, SAMPLES + 1)
        volts = phase.at(state, samples)
        events = []
        for key in [key for key, value in pending.items() if value is None]:
            found = _first(phase, state, samples, volts, key[0], key[1])
            if found is not None:
                events.append((found, "watch", key))
        for entry in waiting:
            found = _first(phase, state, samples, volts, entry[1], entry[2])
            if found is not None:
                events.append((found, "load", entry))
        if band is None and drive.switch_level is not None:
            found = _first(phase, state, samples, volts, 0, drive.switch_level)
            if found is not None:
                events.append((found, "driver", None))
        if band is not None and band < len(drive.bands) - 1:
            found = _first(phase, state, samples, volts, 0, drive.bands[band].upper)
            if found is not None:
                events.append((found, "band", None))

        # Watches are taken up to the first event that changes the tree or its source
        changes = [event for event in events if event[1] != "watch"]
        limit = min(event[0] for event in changes) if changes else end - now
        for offset, kind, key in events:
            if kind == "watch" and offset <= limit:
                pending[key] = now + offset
                result.charge_at[key] = float(np.sum(caps * phase.at(state, [offset])[0]))
        if all(value is not None for value in pending.values()):
            result.crossings = pending
            return result

        state = phase.at(state, [limit])[0]
        now += limit
        if changes:
            first = min(event[0] for event in changes)
            for offset, kind, entry in changes:
                if offset != first:
                    continue
                if kind == "load":
                    switched.add(entry[0])
                    waiting.remove(entry)
                elif kind == "driver":
                    band = drive.band(state[0])
                elif kind == "band":
                    band += 1
            stretches = 0
            continue
        if band is None:
            segment += 1
            if segment >= len(drive.currents):
                band = drive.band(state[0])
            continue
        stretches += 1
        if stretches > STRETCHES:
            missing = [key for key, value in pending.items() if value is None]
            raise ReduceError(f"{name}: node {missing[0][0]} never reaches {missing[0][1]:.4g} V")


def _first(phase, state, samples, volts, node, level):
    """Offset of the first crossing of level at node in a stretch, solved on the closed form."""
    trace = volts[:, node]
    if trace[0] >= level:
        return 0.0
    above = np.flatnonzero(trace >= level)
    if above.size == 0:
        return None
    after = above[0]
    return brentq(lambda t: phase.at(state, [t])[0][node] - level, samples[after - 1], samples[after],
                  xtol=1e-17, rtol=1e-12)
