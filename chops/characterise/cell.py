# ----------------------------------------------------------------------------
# cell.py    Characterise one cell into build/cells/CELL.json
# ----------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import numpy as np

from chops import kit
from chops.characterise import capacitance, grid, sidestates
from chops.characterise.merge import merge
from chops.characterise.sweep import Point, Setup, dut_ports, run_points, timing
from chops.liberty.lookup import bilinear
from chops.liberty.reader import read_cells, read_header

EDGES = ("rise", "fall")
REFINE_ROUNDS = 3


def _input_edge(sense, output_edge):
    if sense == sidestates.POSITIVE:
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


def _worst(results):
    """Largest delay and, on its own, largest slew over runs of several side states."""
    results = list(results)
    return {"delay": max(r["delay"] for r in results), "slew": max(r["slew"] for r in results)}


def _point(state, output_edge, slew, load):
    return Point(state.pin, state.output, state.side, _input_edge(state.sense, output_edge),
                 output_edge, float(slew), float(load))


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
        self.setup = Setup(self.cell, corner, self.header, self.inputs, self.ports, self.info.tables)
        self.states = []
        for output in self.info.outputs:
            self.states += sidestates.side_states(output.function, self.inputs, output.name)
        self.groups = sidestates.groups(self.states)
        self.axes = {}
        for pin, output, _ in self.groups:
            if (pin, output) not in self.info.index:
                raise kit.KitError(f"{self.cell}: the kit has no index for arc {pin} to {output}")
            self.axes[pin, output] = tuple(list(axis) for axis in self.info.index[pin, output])
        self.results = {}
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
                for edge in EDGES:
                    points += [_point(state, edge, s, l) for s in slews for l in loads]
        return points

    def state_tables(self, state, edge):
        slews, loads = self.axes[state.pin, state.output]
        delay = np.empty((len(slews), len(loads)))
        slew = np.empty_like(delay)
        for i, s in enumerate(slews):
            for j, l in enumerate(loads):
                value = self.results[_point(state, edge, s, l)]
                delay[i, j], slew[i, j] = value["delay"], value["slew"]
        return delay, slew

    def merged(self, key, edge):
        states = self.groups[key]
        tables = {state.label: self.state_tables(state, edge) for state in states}
        return merge(tables)

    # Points off the grid, run in every state that wins delay or slew at the given nodes
    def probes(self, places):
        needed, checks = [], []
        for key, states in self.groups.items():
            by_label = {state.label: state for state in states}
            slews, loads = self.axes[key[0], key[1]]
            for edge in EDGES:
                delay, slew, _, winner, slew_winner = self.merged(key, edge)
                for tag, s, l, nodes in places(slews, loads):
                    labels = sorted({winner[node] for node in nodes} | {slew_winner[node] for node in nodes})
                    points = [_point(by_label[label], edge, s, l) for label in labels]
                    needed += points
                    table = (bilinear(slews, loads, delay, s, l), bilinear(slews, loads, slew, s, l))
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
                excess = max(grid.excess(table[0], direct["delay"], self.header.time_scale),
                             grid.excess(table[1], direct["slew"], self.header.time_scale))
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
                "pin": key[0], "output": key[1], "sense": key[2], "edge": edge,
                "states": [point.state for point in points],
                "slew": points[0].slew, "load": points[0].load,
                "delay_table": table[0], "delay_direct": direct["delay"],
                "slew_table": table[1], "slew_direct": direct["slew"],
                "delay_error_ps": grid.error_ps(table[0], direct["delay"], scale),
                "slew_error_ps": grid.error_ps(table[1], direct["slew"], scale),
                "excess": max(grid.excess(table[0], direct["delay"], scale),
                              grid.excess(table[1], direct["slew"], scale)),
            })
        return rows

    # Pin capacitance
    def capacitance(self):
        vdd = kit.corner(self.corner).vdd
        output = self.info.outputs[0].name
        rows = {}
        points = []
        for pin in self.inputs:
            states = [state for state in self.states if state.pin == pin]
            slews, loads = self.info.index[pin, states[0].output]
            slew = slews[len(slews) // 2]
            load = loads[len(loads) // 2]
            for state in states:
                for edge in EDGES:
                    probe = Point(pin, state.output, state.side, edge, state.output_edge(edge), slew, load)
                    start, ramp, stop, step = timing(self.setup, probe)
                    points.append(capacitance.CapPoint(pin, state.side, edge, ramp,
                                                       stop + capacitance.SETTLE, step))
            rows[pin] = {"slew": slew, "load": load}
        load = max(row["load"] for row in rows.values()) * self.header.capacitance_scale
        dut = f"Xdut {dut_ports(self.ports)} {self.cell}\nCload {output} 0 {load:.6e}"
        folder = self.build / "run" / self.corner / self.short / "capacitance"
        values = capacitance.run(f"{self.short}_cap", self.corner, self.inputs, dut, points, vdd, folder)
        self.simulated += len(points)
        scale = self.header.capacitance_scale
        for pin in self.inputs:
            for edge in EDGES:
                picked = [(value, point) for value, point in zip(values, points)
                          if point.pin == pin and point.edge == edge]
                value, point = capacitance.largest(picked)
                rows[pin][edge] = value / scale
                rows[pin][f"{edge}_state"] = sidestates.state_label(point.side)
            rows[pin]["capacitance"] = max(rows[pin]["rise"], rows[pin]["fall"])
        return rows

    def run(self):
        shutil.rmtree(self.build / "run" / self.corner / self.short, ignore_errors=True)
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
            entry = {"pin": pin, "output": output, "sense": sense, "index_1": slews, "index_2": loads,
                     "states": [state.label for state in states], "tables": {}}
            for edge in EDGES:
                delay, slew, slowest, _, _ = self.merged(key, edge)
                entry["tables"][edge] = {"delay": delay.tolist(), "slew": slew.tolist(), "slowest": slowest}
            groups.append(entry)
        per_state = []
        for state in self.states:
            slews, loads = self.axes[state.pin, state.output]
            tables = {}
            for edge in EDGES:
                delay, slew = self.state_tables(state, edge)
                tables[edge] = {"delay": delay.tolist(), "slew": slew.tolist()}
            per_state.append({"pin": state.pin, "output": state.output, "sense": state.sense,
                              "state": state.label, "tables": tables})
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
