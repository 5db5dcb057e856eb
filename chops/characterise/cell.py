# ----------------------------------------------------------------------------
# cell.py    Characterise one cell into build/cells/CELL.json
# ----------------------------------------------------------------------------

import itertools
import json
import shutil
from pathlib import Path

import numpy as np

from chops import kit
from chops.characterise import capacitance, grid, sidestates
from chops.characterise.merge import merge
from chops.characterise.sweep import Point, Setup, dut_ports, run_points, timing
from chops.liberty.function import Function
from chops.liberty.lookup import bilinear
from chops.liberty.reader import read_cells, read_header
from chops.spice import measure
from chops.spice.models import models_file

EDGES = ("rise", "fall")
REFINE_ROUNDS = 3


def _worst(results):
    """Largest delay and, on its own, largest slew over runs of several side states. A three-state
    release has no slew."""
    results = list(results)
    slews = [r["slew"] for r in results]
    if any(slew is None for slew in slews) and any(slew is not None for slew in slews):
        raise ValueError("runs with and without a slew cannot be merged")
    return {"delay": max(r["delay"] for r in results), "slew": None if slews[0] is None else max(slews)}


def _point(state, output_edge, slew, load):
    return Point(state.pin, state.output, state.side, state.input_edge(output_edge), output_edge,
                 float(slew), float(load), state.timing_type)


def _excess(table, direct, scale):
    """Excess of a checked point over its bound, from delay and, where there is one, slew."""
    found = grid.excess(table[0], direct["delay"], scale)
    if table[1] is not None:
        found = max(found, grid.excess(table[1], direct["slew"], scale))
    return found


class Characteriser:
    def __init__(self, cell, corner="tt", build="build", workers=None):
        self.cell = kit.full_name(cell)
        self.short = kit.short_name(self.cell)
        self.corner = corner
        self.build = Path(build)
        self.workers = workers
        self.liberty = kit.kit_liberty(corner)
        self.header = read_header(self.liberty)
        self.info = read_cells(self.liberty, [self.cell])[self.cell]
        self.ports = kit.subckt_ports(self.cell)
        self.inputs = [pin.name for pin in self.info.inputs]
        for pin in self.info.pins:
            if pin not in self.ports:
                raise kit.KitError(f"pin {pin} of {self.cell} is not a port of its subcircuit")
        pulled = tuple(output.name for output in self.info.outputs if output.three_state)
        self.models = models_file(corner, [self.cell], build)
        self.setup = Setup(self.cell, corner, self.header, self.inputs, self.ports, self.info.tables, pulled,
                           tuple(output.name for output in self.info.outputs), str(self.models))
        self.states = []
        for output in self.info.outputs:
            if output.three_state:
                self.states += sidestates.three_state_states(output.function, output.three_state, self.inputs,
                                                             output.name)
            else:
                self.states += sidestates.side_states(output.function, self.inputs, output.name)
        self.groups = sidestates.groups(self.states)
        for key, states in self.groups.items():
            if len({state.timing_type for state in states}) != 1:
                raise kit.KitError(f"{self.cell}: group {key} mixes timing types")
        self.axes = {}
        for pin, output, _ in self.groups:
            if (pin, output) not in self.info.index:
                raise kit.KitError(f"{self.cell}: the kit has no index for arc {pin} to {output}")
            self.axes[pin, output] = tuple(list(axis) for axis in self.info.index[pin, output])
        self.results = {}
        self.own_rows = {}
        self.phase = 0
        self.simulated = 0

    # Simulation with a cache by point
    def simulate(self, points, name):
        new = sorted({point for point in points if point not in self.results},
                     key=lambda p: (p.pin, p.side, p.input_edge, p.slew, p.load))
        if new:
            folder = self.build / "run" / self.corner / self.short / f"{self.phase:02d}_{name}"
            self.phase += 1
            self.results.update(run_points(self.setup, new, folder, self.workers,
                                           label=f"{self.short} {name}"))
            self.simulated += len(new)

    def grid_points(self):
        points = []
        for (pin, output, sense), states in self.groups.items():
            slews, loads = self.axes[pin, output]
            for state in states:
                for edge in state.edges:
                    points += [_point(state, edge, s, l) for s in slews for l in loads]
        return points

    def timing_type(self, key):
        return self.groups[key][0].timing_type

    def edges(self, key):
        return [edge for edge in EDGES if any(edge in state.edges for state in self.groups[key])]

    def state_tables(self, state, edge):
        slews, loads = self.axes[state.pin, state.output]
        delay = np.empty((len(slews), len(loads)))
        slew = np.empty_like(delay)
        for i, s in enumerate(slews):
            for j, l in enumerate(loads):
                value = self.results[_point(state, edge, s, l)]
                delay[i, j] = value["delay"]
                slew[i, j] = np.nan if value["slew"] is None else value["slew"]
        return delay, (None if np.isnan(slew).all() else slew)

    def state_crossings(self, state, edge):
        """Driver waveform of one state and output edge: the output's crossing times of each share of
        the swing at every grid point, in library time units, or None for a release."""
        slews, loads = self.axes[state.pin, state.output]
        rows = [[self.results[_point(state, edge, s, l)].get("crossings") for l in loads] for s in slews]
        found = [value is not None for row in rows for value in row]
        if not any(found):
            return None
        if not all(found):
            raise ValueError(f"{self.cell} {state.pin}->{state.output} [{state.label}] {edge}: "
                             "some grid points have no driver crossings")
        return rows

    def merged(self, key, edge):
        states = [state for state in self.groups[key] if edge in state.edges]
        tables = {state.label: self.state_tables(state, edge) for state in states}
        return merge(tables)

    # Points off the grid, run in every state that wins delay or slew at the given nodes
    def probes(self, places):
        needed, checks = [], []
        for key, states in self.groups.items():
            by_label = {state.label: state for state in states}
            slews, loads = self.axes[key[0], key[1]]
            for edge in self.edges(key):
                delay, slew, _, winner, slew_winner = self.merged(key, edge)
                for tag, s, l, nodes in places(slews, loads):
                    labels = {winner[node] for node in nodes}
                    if slew_winner is not None:
                        labels |= {slew_winner[node] for node in nodes}
                    points = [_point(by_label[label], edge, s, l) for label in sorted(labels)]
                    needed += points
                    table = (bilinear(slews, loads, delay, s, l),
                             None if slew is None else bilinear(slews, loads, slew, s, l))
                    checks.append((key, edge, tag, points, table))
        return needed, checks

    # Refinement at midpoints of intervals and centres of grid cells
    def refine(self):
        def places(slews, loads):
            return [(intervals, s, l, nodes) for _, intervals, s, l, nodes
                    in grid.midpoint_checks(slews, loads) + grid.centre_checks(slews, loads)]

        log = []
        for round_number in range(REFINE_ROUNDS):
            needed, checks = self.probes(places)
            self.simulate(needed, f"refine{round_number}")

            results = {}
            worst = 0.0
            for key, edge, intervals, points, table in checks:
                direct = _worst(self.results[p] for p in points)
                excess = _excess(table, direct, self.header.time_scale)
                worst = max(worst, excess)
                results.setdefault((key, edge), []).append((*intervals, excess))
            split = {}
            for (key, edge), rows in results.items():
                slew_split, load_split = grid.splits(rows)
                split.setdefault((key[0], key[1], "slew"), set()).update(slew_split)
                split.setdefault((key[0], key[1], "load"), set()).update(load_split)
            split = {where: intervals for where, intervals in split.items() if intervals}
            log.append({"round": round_number, "checks": len(checks), "worst_excess": worst,
                        "split": {f"{pin}->{out} {kind}": sorted(v) for (pin, out, kind), v in split.items()}})
            if not split:
                break
            for (pin, output, kind), intervals in split.items():
                slews, loads = self.axes[pin, output]
                if kind == "slew":
                    slews = grid.refine(slews, intervals)
                else:
                    loads = grid.refine(loads, intervals)
                self.axes[pin, output] = (slews, loads)
            self.simulate(self.grid_points(), f"grid{round_number + 1}")
        return log

    # Unseen points inside every grid cell
    def unseen(self):
        def places(slews, loads):
            return [(None, s, l, nodes) for s, l, nodes in grid.unseen_points(slews, loads)]

        needed, checks = self.probes(places)
        self.simulate(needed, "unseen")
        rows = []
        scale = self.header.time_scale
        for key, edge, _, points, table in checks:
            direct = _worst(self.results[point] for point in points)
            rows.append({
                "pin": key[0], "output": key[1], "sense": key[2], "timing_type": self.timing_type(key),
                "edge": edge, "states": [point.state for point in points],
                "slew": points[0].slew, "load": points[0].load,
                "delay_table": table[0], "delay_direct": direct["delay"],
                "slew_table": table[1], "slew_direct": direct["slew"],
                "delay_error_ps": grid.error_ps(table[0], direct["delay"], scale),
                "slew_error_ps": None if table[1] is None else grid.error_ps(table[1], direct["slew"], scale),
                "excess": _excess(table, direct, scale),
            })
        return rows

    # Pin capacitance
    def cap_point(self, state, edge, slew, load):
        """Charge-over-swing point of one input edge in one side state, sized like its arc."""
        probe = Point(state.pin, state.output, state.side, edge, state.output_edge(edge), slew, load)
        start, ramp, stop, step = timing(self.setup, probe)
        return capacitance.CapPoint(state.pin, state.side, edge, ramp, stop + capacitance.SETTLE, step)

    def slowest_state(self, pin, edge):
        """Side state of pin whose arc is slowest for an input edge: the largest delay at the middle
        node of the kit's index over every arc of the pin."""
        candidates = []
        for state in self.states:
            if state.pin != pin:
                continue
            slews, loads = self.info.index[pin, state.output]
            for output_edge in state.edges:
                if state.input_edge(output_edge) != edge:
                    continue
                point = _point(state, output_edge, slews[len(slews) // 2], loads[len(loads) // 2])
                candidates.append((self.results[point]["delay"], f"{state.output} {state.label}", state))
        try:
            return capacitance.slowest(candidates)
        except ValueError:
            raise kit.KitError(f"{self.cell}: pin {pin} has no arc for a {edge} input edge") from None

    def delay_shares(self):
        """Delay threshold of each input edge as a share of the swing, from the header."""
        return {edge: self.header.thresholds[f"input_threshold_pct_{edge}"] / 100.0 for edge in EDGES}

    def receiver_slews(self, pin):
        """The pin's own slew index: every slew of the final grids of its arcs."""
        return sorted({float(s) for (name, output), (slews, _) in self.axes.items() if name == pin for s in slews})

    def capacitance(self):
        vdd = kit.corner(self.corner).vdd
        scale = self.header.capacitance_scale
        rows = {}
        points = []
        for pin in self.inputs:
            states = [state for state in self.states if state.pin == pin]
            slews, loads = self.info.index[pin, states[0].output]
            slew = slews[len(slews) // 2]
            load = loads[len(loads) // 2]
            for state in states:
                for edge in EDGES:
                    point = self.cap_point(state, edge, slew, load)
                    if point not in points:
                        points.append(point)
            rows[pin] = {"slew": slew, "load": load}

        # Receiver capacitance in the slowest side state of each edge, over the pin's slew index, in
        # the same run and with the same load
        receivers = {}
        for pin in self.inputs:
            for edge in EDGES:
                state = self.slowest_state(pin, edge)
                receivers[pin, edge] = (state, [self.cap_point(state, edge, s, rows[pin]["load"])
                                                for s in self.receiver_slews(pin)])
        every = points + [point for _, chosen in receivers.values() for point in chosen if point not in points]

        load = max(row["load"] for row in rows.values()) * scale
        dut = f"Xdut {dut_ports(self.ports)} {self.cell}\n" + "\n".join(
            f"Cload_{output.name} {output.name} 0 {load:.6e}" for output in self.info.outputs)
        folder = self.build / "run" / self.corner / self.short / "capacitance"
        charges, splits = capacitance.run(f"{self.short}_cap", self.corner, self.inputs, dut, every, vdd, folder,
                                          models=self.models, thresholds=self.delay_shares())
        self.simulated += len(every)
        charge = dict(zip(every, charges))
        split = dict(zip(every, splits))
        values = [charge[point] for point in points]
        for pin in self.inputs:
            for edge in EDGES:
                picked = [(value, point) for value, point in zip(values, points)
                          if point.pin == pin and point.edge == edge]
                value, point = capacitance.largest(picked)
                rows[pin][edge] = value / scale
                rows[pin][f"{edge}_state"] = sidestates.state_label(point.side)
            rows[pin]["capacitance"] = max(rows[pin]["rise"], rows[pin]["fall"])
            receiver = {"index_1": self.receiver_slews(pin), "load": load / scale, "states": {}}
            for edge in EDGES:
                state, chosen = receivers[pin, edge]
                receiver["states"][edge] = f"{state.output} {state.label}"
                receiver[f"receiver_capacitance1_{edge}"] = [split[point].first / scale for point in chosen]
                receiver[f"receiver_capacitance2_{edge}"] = [split[point].second / scale for point in chosen]
                receiver[f"settled_capacitance2_{edge}"] = [split[point].settled / scale for point in chosen]
                receiver[f"charge_{edge}"] = [charge[point] / scale for point in chosen]
            rows[pin]["receiver"] = receiver
        for output in self.info.outputs:
            if output.three_state:
                self.driver_off(output, rows, points, values, folder.parent / "driver_off")
        return rows

    # Pins of a three-state output with its driver off
    def off_states(self, output):
        """The first level of the enable pins that turns the output's driver off, and that level with
        the data pins at each of theirs."""
        disabled = Function(output.three_state)
        data = [pin for pin in self.inputs if pin not in disabled.inputs]
        off = [dict(zip(disabled.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(disabled.inputs))
               if disabled(**dict(zip(disabled.inputs, levels)))]
        if not off:
            raise kit.KitError(f"{self.cell}: three_state of {output.name} never turns the driver off")
        return off[0], [off[0] | dict(zip(data, levels)) for levels in itertools.product((0, 1), repeat=len(data))]

    def own_capacitance(self):
        """Each three-state output's own capacitance with its driver off, charge over swing on each
        edge, the largest over the data pins' levels, measured before the sweep. It is the pin's
        written capacitance, and the output's tables are indexed by total_output_net_capacitance,
        which OpenSTA takes to include it, so each point's deck loads the output with its index less
        the figure of its output edge."""
        vdd = kit.corner(self.corner).vdd
        scale = self.header.capacitance_scale
        self.own_rows = {}
        for output in self.info.outputs:
            if not output.three_state:
                continue
            off, states = self.off_states(output)
            slews, _ = self.info.index[self.groups_of(output.name)[0]]
            ramp = self.header.ramp_time(slews[len(slews) // 2], "rise") * self.header.time_scale
            step = min(ramp / 40, 10e-12)
            stop = 20e-12 + ramp + capacitance.SETTLE
            points = [capacitance.CapPoint(output.name, tuple(sorted(state.items())), edge, ramp, stop, step)
                      for state in states for edge in EDGES]
            folder = self.build / "run" / self.corner / self.short / "own"
            measured = capacitance.run(f"{self.short}_{output.name}_own", self.corner, self.inputs + [output.name],
                                       f"Xdut {dut_ports(self.ports)} {self.cell}", points, vdd, folder,
                                       models=self.models)
            self.simulated += len(points)
            row = {"state": sidestates.state_label(tuple(sorted(off.items()))), "charge": {}}
            for edge in EDGES:
                picked = [(value, point) for value, point in zip(measured, points) if point.edge == edge]
                value, point = capacitance.largest(picked)
                row[edge] = value / scale
                row[f"{edge}_state"] = sidestates.state_label(point.side)
                self.setup.own[output.name, edge] = row[edge]
            for value, point in zip(measured, points):
                row["charge"][f"{point.edge} {sidestates.state_label(point.side)}"] = value / scale
            self.own_rows[output.name] = row

    def driver_off(self, output, rows, points, values, folder):
        """The three-state output's receiver split and small-signal capacitance, and the small-signal
        capacitance of each enable pin, all with the driver off; the output's charge over swing is
        own_capacitance's. An enable pin's written capacitance is the largest of its small-signal
        figure and its charge over swing on both edges with the data pins at each level, because a
        full swing of that pin turns the driver on."""
        vdd = kit.corner(self.corner).vdd
        scale = self.header.capacitance_scale
        disabled = Function(output.three_state)
        _, states = self.off_states(output)
        pins = self.inputs + [output.name]
        dut = f"Xdut {dut_ports(self.ports)} {self.cell}"

        # The same pin as a load on a bus, in two parts like a receiver: up to its delay threshold
        # and after it, in each data state, over the slews of the arcs into it
        axis = sorted({float(s) for (_, out), (axis_slews, _) in self.axes.items() if out == output.name
                       for s in axis_slews})
        split_points = {}
        for state in states:
            for edge in EDGES:
                chosen = []
                for slew in axis:
                    span = self.header.ramp_time(slew, edge) * self.header.time_scale
                    chosen.append(capacitance.CapPoint(output.name, tuple(sorted(state.items())), edge, span,
                                                       20e-12 + span + capacitance.SETTLE, min(span / 40, 10e-12)))
                split_points[sidestates.state_label(tuple(sorted(state.items()))), edge] = chosen
        every = [point for chosen in split_points.values() for point in chosen]
        charges, splits = capacitance.run(f"{self.short}_{output.name}_off", self.corner, pins, dut, every, vdd,
                                          folder, models=self.models, thresholds=self.delay_shares())
        self.simulated += len(every)
        by_point = {point: (charge, split) for point, charge, split in zip(every, charges, splits)}
        if output.name not in self.own_rows:
            raise kit.KitError(f"{self.cell}: the own capacitance of {output.name} was not measured")
        row = dict(self.own_rows[output.name], off={})
        for (label, edge), chosen in sorted(split_points.items()):
            entry = row["off"].setdefault(label, {"index_1": axis})
            entry[f"receiver_capacitance1_{edge}"] = [by_point[point][1].first / scale for point in chosen]
            entry[f"receiver_capacitance2_{edge}"] = [by_point[point][1].second / scale for point in chosen]
            entry[f"settled_capacitance2_{edge}"] = [by_point[point][1].settled / scale for point in chosen]
            entry[f"charge_{edge}"] = [by_point[point][0] / scale for point in chosen]

        # Output pin, small-signal at mid-rail as a second method
        ac_points = [(sidestates.state_label(tuple(sorted(state.items()))), state | {output.name: vdd / 2})
                     for state in states]
        ac_points = [(label, {pin: vdd * level if pin != output.name else level for pin, level in levels.items()})
                     for label, levels in ac_points]
        figures = capacitance.small_signal(f"{self.short}_{output.name}_ac", self.corner, pins, dut, output.name,
                                           ac_points, folder, self.models)
        row["small_signal"] = max(figures) / scale
        row["small_signal_by_state"] = {label: value / scale for (label, _), value in zip(ac_points, figures)}
        row["capacitance"] = max(row["rise"], row["fall"])
        rows[output.name] = row

        # Enable pins, small-signal with the driver off
        load = rows[self.inputs[0]]["load"] * scale
        loaded = dut + f"\nCload_{output.name} {output.name} 0 {load:.6e}"
        for pin in disabled.inputs:
            ac_points = [(sidestates.state_label(tuple(sorted(state.items()))),
                          {name: vdd * state.get(name, 0) for name in self.inputs})
                         for state in states]
            figures = capacitance.small_signal(f"{self.short}_{pin}_ac", self.corner, self.inputs, loaded, pin,
                                               ac_points, folder, self.models)
            entry = rows[pin]
            entry["small_signal"] = max(figures) / scale
            entry["small_signal_by_state"] = {label: value / scale for (label, _), value in zip(ac_points, figures)}
            entry["charge"] = {f"{point.edge} {sidestates.state_label(point.side)}": value / scale
                               for value, point in zip(values, points) if point.pin == pin}
            entry["capacitance"] = max(entry["rise"], entry["fall"], entry["small_signal"])

    # Receiver models of pins in states that block them
    def blocked(self, record, wanted):
        """Receiver capacitances and full-swing capacitance of each pin in each state of wanted
        ({pin: [state, ...]}), where the side inputs hold every output. Each point is sized, loaded and
        indexed like the pin's receiver run in its slowest sensitised state, so that the two differ
        only in the levels of the side inputs."""
        vdd = kit.corner(self.corner).vdd
        scale = self.header.capacitance_scale
        chosen, loads = {}, set()
        for pin, labels in sorted(wanted.items()):
            entry = record.get("capacitance", {}).get(pin, {})
            receiver = entry.get("receiver")
            if not receiver or "states" not in receiver:
                raise kit.KitError(f"{self.cell}: pin {pin} has no receiver model to measure its blocked states beside")
            loads.add(receiver["load"])
            slews = sorted(set(receiver["index_1"]) | {entry["slew"]})
            for label in labels:
                side = tuple(sorted((name, int(level)) for name, _, level in
                                    (item.partition("=") for item in label.split())))
                if sorted(name for name, _ in side) != sorted(name for name in self.inputs if name != pin):
                    raise kit.KitError(f"{self.cell}: state {label} does not hold every other input of {pin}")
                for edge in EDGES:
                    output, _, sensitised = receiver["states"][edge].partition(" ")
                    state = next((state for state in self.states if state.pin == pin and state.output == output
                                  and state.label == sensitised), None)
                    if state is None:
                        raise kit.KitError(f"{self.cell}: pin {pin} has no side state {receiver['states'][edge]}")
                    for slew in slews:
                        sized = self.cap_point(state, edge, slew, receiver["load"])
                        chosen[pin, label, edge, slew] = capacitance.CapPoint(pin, side, edge, sized.ramp, sized.stop,
                                                                              sized.step)
        if not chosen:
            return {}
        if len(loads) != 1:
            raise kit.KitError(f"{self.cell}: the receiver runs of its pins have different loads {sorted(loads)}")
        load = loads.pop() * scale
        dut = f"Xdut {dut_ports(self.ports)} {self.cell}\n" + "\n".join(
            f"Cload_{output.name} {output.name} 0 {load:.6e}" for output in self.info.outputs)
        points = list(chosen.values())
        folder = self.build / "run" / self.corner / self.short / "blocked"
        charges, splits = capacitance.run(f"{self.short}_blocked", self.corner, self.inputs, dut, points, vdd, folder,
                                          models=self.models, thresholds=self.delay_shares())
        self.simulated += len(points)
        charge = dict(zip(points, charges))
        split = dict(zip(points, splits))

        found = {}
        for pin, labels in sorted(wanted.items()):
            entry = record["capacitance"][pin]
            index = entry["receiver"]["index_1"]
            for label in labels:
                model = {"index_1": index, "load": load / scale, "slew": entry["slew"]}
                for edge in EDGES:
                    model[edge] = charge[chosen[pin, label, edge, entry["slew"]]] / scale
                    points = [chosen[pin, label, edge, slew] for slew in index]
                    model[f"receiver_capacitance1_{edge}"] = [split[point].first / scale for point in points]
                    model[f"receiver_capacitance2_{edge}"] = [split[point].second / scale for point in points]
                    model[f"settled_capacitance2_{edge}"] = [split[point].settled / scale for point in points]
                    model[f"charge_{edge}"] = [charge[point] / scale for point in points]
                model["capacitance"] = max(model["rise"], model["fall"])
                found[pin, label] = model
        return found

    def groups_of(self, output):
        found = sorted({(pin, out) for pin, out, _ in self.groups if out == output})
        if not found:
            raise kit.KitError(f"{self.cell}: output {output} has no timing group")
        return found

    def run(self):
        shutil.rmtree(self.build / "run" / self.corner / self.short, ignore_errors=True)
        self.own_capacitance()
        self.simulate(self.grid_points(), "grid0")
        refinement = self.refine()
        unseen = self.unseen()
        pins = self.capacitance()
        return self.record(refinement, unseen, pins)

    def record(self, refinement, unseen, pins):
        groups = []
        for key, states in self.groups.items():
            pin, output, sense = key
            slews, loads = self.axes[pin, output]
            entry = {"pin": pin, "output": output, "sense": sense, "timing_type": self.timing_type(key),
                     "index_1": slews, "index_2": loads, "states": [state.label for state in states], "tables": {}}
            for edge in self.edges(key):
                delay, slew, slowest, _, _ = self.merged(key, edge)
                table = {"delay": delay.tolist(), "slowest": slowest,
                         "states": [state.label for state in states if edge in state.edges]}
                if slew is not None:
                    table["slew"] = slew.tolist()
                entry["tables"][edge] = table
            groups.append(entry)
        per_state = []
        for state in self.states:
            tables = {}
            for edge in state.edges:
                delay, slew = self.state_tables(state, edge)
                tables[edge] = {"delay": delay.tolist()}
                if slew is not None:
                    tables[edge]["slew"] = slew.tolist()
                crossings = self.state_crossings(state, edge)
                if crossings is not None:
                    tables[edge]["crossings"] = crossings
            slews, loads = self.axes[state.pin, state.output]
            per_state.append({"pin": state.pin, "output": state.output, "sense": state.sense,
                              "timing_type": state.timing_type, "state": state.label,
                              "index_1": slews, "index_2": loads, "tables": tables})
        worst = grid.worst(unseen)
        return {
            "cell": self.cell,
            "corner": self.corner,
            "source": "chops characterise (ngspice, kit netlist, kit models)",
            "area": self.info.area,
            "pins": {name: {"direction": pin.direction, "function": pin.function,
                            "three_state": pin.three_state} for name, pin in self.info.pins.items()},
            "pg_pins": self.info.pg_pins,
            "capacitance": pins,
            "driver_shares": list(measure.SHARES),
            "groups": groups,
            "states": per_state,
            "refinement": refinement,
            "unseen": unseen,
            "unseen_worst": worst,
            "transient_points": self.simulated,
            "passed": bool(grid.passes(worst)),
        }


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not JSON data")


def characterise(cell, corner="tt", build="build", workers=None):
    characteriser = Characteriser(cell, corner, build, workers)
    record = characteriser.run()
    folder = Path(build) / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{characteriser.short}.json"
    path.write_text(json.dumps(record, indent=1, default=_plain) + "\n")
    return path, record
