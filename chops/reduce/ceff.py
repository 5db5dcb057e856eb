# ----------------------------------------------------------------------------
# ceff.py    Effective capacitance and stage delays
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from chops.liberty.lookup import bilinear
from chops.reduce import solve
from chops.reduce.tree import ReduceError

MAX_UPDATES = 30
STOP_SHARE = 1e-4
STEP_SHARE = 0.5

# Receiver slews are taken again from the net solution until they move by less than this share,
# at most this many times
SLEW_SHARE = 1e-3
SLEW_PASSES = 10


class CeffError(ReduceError):
    pass


@dataclass
class Table:
    """A side state's own delay and slew tables for one output edge, in library units."""
    index_1: list
    index_2: list
    delay: list
    slew: list
    time_scale: float
    capacitance_scale: float

    def inside(self, name, slew=None, load=None):
        """Fail by name where a slew or load lies past the table: the own calculator reads only inside
        it, and past its last point by at most 0.1 %, which a measured slew at the last index point
        can reach."""
        checks = []
        if slew is not None:
            checks.append(("input slew", slew / self.time_scale, self.index_1, "ns"))
        if load is not None:
            checks.append(("Ceff", load / self.capacitance_scale, self.index_2, "pF"))
        for what, value, axis, unit in checks:
            if not axis[0] * (1 - 1e-9) <= value <= axis[-1] * (1 + 1e-3):
                raise CeffError(f"{name}: {what} {value:.6g} {unit} lies past the table "
                                f"({axis[0]:g} to {axis[-1]:g})")

    def at(self, slew, load):
        """Delay and slew in seconds at slew (s) and load (F)."""
        x, y = slew / self.time_scale, load / self.capacitance_scale
        return (bilinear(self.index_1, self.index_2, self.delay, x, y) * self.time_scale,
                bilinear(self.index_1, self.index_2, self.slew, x, y) * self.time_scale)

    def matching_load(self, slew, delay):
        """The lumped load at which the table gives delay at slew, or None outside the table."""
        loads = np.asarray(self.index_2) * self.capacitance_scale
        values = [self.at(slew, load)[0] - delay for load in loads]
        for a, b, fa, fb in zip(loads, loads[1:], values, values[1:]):
            if fa == 0.0:
                return float(a)
            if fa * fb < 0.0 or fb == 0.0:
                return float(brentq(lambda c: self.at(slew, c)[0] - delay, a, b, xtol=1e-21))
        return None


@dataclass
class Levels:
    """Thresholds as volts moved along the edge, from the Liberty header."""
    output: float
    input: float
    lower: float
    upper: float
    derate: float

    @classmethod
    def of(cls, header, edge, vdd):
        def moved(key):
            share = header.thresholds[f"{key}_{edge}"] / 100.0
            return (share if edge == "rise" else 1.0 - share) * vdd
        lower, upper = moved("slew_lower_threshold_pct"), moved("slew_upper_threshold_pct")
        return cls(moved("output_threshold_pct"), moved("input_threshold_pct"), min(lower, upper),
                   max(lower, upper), header.slew_derate)


def drive(driver, slew, load, vdd, switch_level=None):
    """The cell's own current into a lumped load at (slew, load): against time from before its first
    crossing, and against the pin's voltage once the timed current ends. Between the record's
    segments the current is linear in the voltage; past the last one it falls to zero at the rail
    as through a resistance."""
    times, currents = driver.current(slew, load)
    shares = driver.shares
    first = times[0] - shares[0] * vdd * load / currents[0]
    middles = (shares[:-1] + shares[1:]) / 2.0 * vdd
    bands = [solve.Band(middles[0], 0.0, currents[0])]
    for number in range(len(currents) - 1):
        slope = (currents[number + 1] - currents[number]) / (middles[number + 1] - middles[number])
        bands.append(solve.Band(middles[number + 1], -slope, currents[number] - slope * middles[number]))
    last = currents[-1] / (vdd - middles[-1])
    if not last > 0.0:
        raise CeffError(f"{driver.name}: the record's last current {currents[-1]:.4g} A does not charge the rail")
    bands.append(solve.Band(math.inf, last, last * vdd))
    return solve.Drive(np.concatenate(([first], times)), np.concatenate(([currents[0]], currents)), bands, vdd,
                       switch_level)


def next_load(network, caps, driver, slew, load, levels, vdd, name):
    """The lumped load that the current at (slew, load) brings to the output threshold at the time
    the driver pin of the tree crosses it: the charge delivered by then over the voltage change."""
    result = solve.simulate(network[0], network[1], lambda _: caps, drive(driver, slew, load, vdd),
                            [(0, levels.output)], name=name)
    return result.charge_at[(0, levels.output)] / levels.output


def effective(network, caps, driver, slew, levels, vdd, name):
    """Ceff by secant steps from the total capacitance, each step limited to half of C, until a step
    is below 0.01 % of C; after 30 updates it fails by name. Returns (Ceff, updates)."""
    previous = float(np.sum(caps))
    if previous <= 0.0:
        raise CeffError(f"{name}: the net has no capacitance")
    f_previous = next_load(network, caps, driver, slew, previous, levels, vdd, name) - previous
    step = float(np.clip(f_previous, -STEP_SHARE * previous, STEP_SHARE * previous))
    current = previous + step
    updates = 1
    while abs(step) >= STOP_SHARE * current:
        if updates >= MAX_UPDATES:
            raise CeffError(f"{name}: Ceff does not converge after {MAX_UPDATES} updates "
                            f"(last {current * 1e15:.4f} fF, step {step * 1e15:+.4f} fF)")
        f_current = next_load(network, caps, driver, slew, current, levels, vdd, name) - current
        if f_current == f_previous:
            step = f_current
        else:
            step = -f_current * (current - previous) / (f_current - f_previous)
        step = float(np.clip(step, -STEP_SHARE * current, STEP_SHARE * current))
        previous, f_previous = current, f_current
        current += step
        updates += 1
    return current, updates


@dataclass
class NetFigures:
    driver_time: float
    delays: dict = field(default_factory=dict)
    slews: dict = field(default_factory=dict)
    equivalent: dict = field(default_factory=dict)


def net_solution(tree, driver, slew, ceff, levels, vdd, name):
    """The driver's current at Ceff against time until the driver pin crosses the output threshold
    and against the pin's voltage after it, into the exact tree with every receiver at receiver_capacitance1 until its
    input crosses the threshold and at receiver_capacitance2 after. Net delay and slew of every load
    pin at the header's thresholds, and the equivalent slew of each: the ramp through the pin's delay
    threshold with the edge's own slope from there to the upper slew threshold."""
    network = (tree.parent, tree.ohms)
    watches = [(0, levels.output)]
    for load in tree.loads:
        node = tree.position[load.node]
        watches += [(node, levels.input), (node, levels.lower), (node, levels.upper)]
    switching = [(load.pin, tree.position[load.node], levels.input) for load in tree.loads if not load.constant]
    result = solve.simulate(network[0], network[1], tree.caps, drive(driver, slew, ceff, vdd, levels.output),
                            list(dict.fromkeys(watches)), switching, name=name)
    start = result.crossings[(0, levels.output)]
    figures = NetFigures(start)
    for load in tree.loads:
        node = tree.position[load.node]
        figures.delays[load.pin] = result.crossings[(node, levels.input)] - start
        figures.slews[load.pin] = (result.crossings[(node, levels.upper)]
                                   - result.crossings[(node, levels.lower)]) / levels.derate
        rest = result.crossings[(node, levels.upper)] - result.crossings[(node, levels.input)]
        figures.equivalent[load.pin] = (rest * (levels.upper - levels.lower) / (levels.upper - levels.input)
                                        / levels.derate)
    return figures
