# ----------------------------------------------------------------------------
# simulate.py    Path decks in ngspice and the SPICE stage tables
# ----------------------------------------------------------------------------

import csv
import hashlib
from pathlib import Path

import numpy as np

from chops import jobs, kit, tables
from chops.cases import folder as case_folder
from chops.cases.netlist import split_pin
from chops.characterise import record as records
from chops.liberty.reader import read_cells, read_header
from chops.paths import deck
from chops.spice import measure, runner
from chops.spice.models import models_file

COLUMNS = (
    "case", "path", "row", "kind", "on_path", "instance", "net", "from_pin", "to_pin", "from_edge", "to_edge",
    "input_slew_ps", "slew_ps", "delay_ps", "arrival_ps", "ceff_ff", "charge_threshold_fc", "charge_total_fc",
    "total_c_ff", "side_state", "spef_sha256", "step_ps",
)

# Charge is counted from the moment a cell's input has left its rail by this share of the swing
START_SHARE = 0.02


def read_table(path):
    return tables.read(path, runner.SimulationError, "stage table")


def by_path(rows):
    paths = {}
    for row in rows:
        paths.setdefault(row["path"], []).append(row)
    for path, path_rows in paths.items():
        path_rows.sort(key=lambda row: int(row["row"]))
    return paths


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def pin_capacitances(design, corner):
    cells = sorted({cell for cell, _ in design.instances.values()})
    info = read_cells(kit.kit_liberty(corner), cells)
    scale = read_header(kit.kit_liberty(corner)).capacitance_scale
    found = {}
    for cell, item in info.items():
        for pin in item.inputs:
            if pin.capacitance is None:
                raise runner.SimulationError(f"the kit Liberty gives {cell} pin {pin.name} no capacitance")
            found[cell, pin.name] = pin.capacitance * scale
    return found


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def _level(header, vdd, pin, edge, copy):
    kind = "output" if pin in copy.sources else "input"
    return header.thresholds[f"{kind}_threshold_pct_{edge}"] / 100.0 * vdd


def measure_copy(copy, waves, header, vdd):
    """SPICE figures of every row of one path; failures come back by row, never as values."""
    time = waves["time"]
    scale = 1e-12

    def voltage(pin):
        return waves[f"v({deck.probe_node(copy, pin)})"]

    def crossing(pin, edge):
        return measure.crossing(time, voltage(pin), _level(header, vdd, pin, edge, copy), edge, name=pin)

    results, failures = [], []
    first = copy.rows[0]
    try:
        start = crossing(first["from_pin"], first["from_edge"])
    except measure.MeasureError as error:
        return [], [(copy.path, first, str(error))]

    for row in copy.rows:
        try:
            source, target = crossing(row["from_pin"], row["from_edge"]), crossing(row["to_pin"], row["to_edge"])
            values = {
                "input_slew_ps": measure.slew(time, voltage(row["from_pin"]), header, vdd, row["from_edge"],
                                              name=row["from_pin"]) / scale,
                "slew_ps":       measure.slew(time, voltage(row["to_pin"]), header, vdd, row["to_edge"],
                                              name=row["to_pin"]) / scale,
                "delay_ps":      (target - source) / scale,
                "arrival_ps":    (target - start) / scale,
            }
            if row["kind"] == "cell":
                values |= charges(time, voltage(row["from_pin"]), voltage(row["to_pin"]),
                                  waves[f"i({copy.sources[row['to_pin']]})"], row["from_edge"], target, vdd)
                values["side_state"] = copy.ties.get(row["instance"], "-")
            results.append((row, values))
        except (measure.MeasureError, KeyError) as error:
            failures.append((copy.path, row, str(error)))
    return results, failures


def charges(time, vin, vout, current, input_edge, threshold_time, vdd):
    """SPICE Ceff (charge into the net up to the driver's threshold crossing over the voltage change
    to it) and the total charge of the transition, from the zero-volt source at the driver pin."""
    level = START_SHARE * vdd if input_edge == "rise" else (1.0 - START_SHARE) * vdd
    begin = measure.crossing(time, vin, level, input_edge, name="cell input")
    if threshold_time <= begin:
        raise measure.MeasureError("the output crosses its threshold before the input leaves its rail")
    delivered = -measure.charge(time, current, begin, threshold_time)
    total = -measure.charge(time, current, begin, None)
    start_volts = float(np.interp(begin, time, vout))
    swing = float(np.interp(threshold_time, time, vout)) - start_volts
    full = float(vout[-1]) - start_volts
    if abs(swing) < 1e-6 or abs(full) < 1e-6:
        raise measure.MeasureError("the driver pin does not move")
    return {
        "ceff_ff":             delivered / swing / 1e-15,
        "charge_threshold_fc": delivered / 1e-15,
        "charge_total_fc":     total / 1e-15,
        "total_c_ff":          total / full / 1e-15,
    }


# ----------------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------------

def prepare_case(job):
    """Decks of every timed path of a case, as disjoint copies in decks of a bounded size."""
    name, root, build, corner, cells = job["case"], Path(job["root"]), Path(job["build"]), job["corner"], job["cells"]
    case = job.get("loaded") or case_folder.load(root, name, corner, build)
    folder = build / "cases" / name
    work = folder / "paths"
    header = read_header(kit.kit_liberty(corner))

    paths = by_path(read_table(folder / "sta_stages.csv"))
    design, parasitics = case.design, case.parasitics
    states = deck.States(cells)
    pin_caps = pin_capacitances(design, corner)
    copies = [deck.build_copy(index, path, rows, case, design, parasitics, header, corner, states, pin_caps)
              for index, (path, rows) in enumerate(paths.items())]
    if job.get("survey"):
        return states.missing
    records.require(states.missing, build)

    used = sorted({cell for cell, _ in design.instances.values()})
    models = models_file(corner, used, build)
    decks = deck.case_jobs(copies, work, f"{name}_paths",
                           lambda chosen: deck.timing({copy.path: paths[copy.path] for copy in chosen}, header),
                           lambda chosen, place, step, stop: deck.render(case, chosen, header, corner, step, stop,
                                                                         place, models))
    return {"name": name, "case": case, "folder": folder, "corner": corner, "header": header, "decks": decks}


def finish_case(state):
    """The SPICE stage table and side states of a case from its decks' waveforms."""
    name, case, folder, header = state["name"], state["case"], state["folder"], state["header"]
    vdd = kit.corner(state["corner"]).vdd
    table, failures, copies = [], [], []
    sha = digest(case.spef)
    waves = {job["name"]: deck.read_waves(job) for job in state["decks"]}
    for copy, job in deck.in_order(state["decks"]):
        copies.append(copy)
        stamp = {"case": name, "spef_sha256": sha, "step_ps": f"{job['step'] / 1e-12:.4f}"}
        results, missed = measure_copy(copy, waves[job["name"]], header, vdd)
        failures += missed
        for row, values in results:
            entry = {column: "" for column in COLUMNS}
            entry |= {key: row[key] for key in ("path", "row", "kind", "on_path", "instance", "net", "from_pin",
                                                 "to_pin", "from_edge", "to_edge")}
            entry |= {key: f"{value:.4f}" if isinstance(value, float) else value for key, value in values.items()}
            table.append(entry | stamp)
    if failures:
        named = "; ".join(f"{path} {row['from_pin']} -> {row['to_pin']}: {error}" for path, row, error in failures)
        raise runner.SimulationError(f"case {name}: {len(failures)} rows could not be measured: {named}")

    # Side states tied in the decks, on and off the paths
    with open(folder / "side_states.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("case", "path", "instance", "on_path", "state"))
        for copy in copies:
            on_path = {row["instance"] for row in copy.rows if row["kind"] == "cell"}
            for instance, tied in sorted(copy.ties.items()):
                writer.writerow((name, copy.path, instance, int(instance in on_path), tied))
            for stand_in in copy.shadows:
                writer.writerow((name, copy.path, f"{stand_in} stand-in", 0, copy.ties[split_pin(stand_in)[0]]))

    target = folder / "spice_stages.csv"
    with open(target, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(table)
    return str(target), len(copies), len(table), min(job["step"] for job in state["decks"]), len(state["decks"])


def simulate_case(job):
    state = prepare_case(job)
    deck.run_all(state["decks"], job.get("workers"), f"{state['name']} path decks")
    return finish_case(state)


def simulate(names, root="tests/cases", build="build", corner="tt", workers=None):
    work = [{"case": name, "root": str(root), "build": str(build), "corner": corner,
             "cells": str(Path(build) / "cells"), "loaded": case_folder.load(root, name, corner, build)}
            for name in names]

    # Every record that the decks of every case need, named at once
    records.require(set().union(*(prepare_case(job | {"survey": True}) for job in work)), build)
    states = [prepare_case(job) for job in work]
    deck.run_all([job for state in states for job in state["decks"]], workers, "path decks")
    return [finish_case(state) for state in states]
