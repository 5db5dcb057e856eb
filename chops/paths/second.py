# ----------------------------------------------------------------------------
# second.py    Second path simulation on OpenSTA's own deck
# ----------------------------------------------------------------------------

import os
import re
import shutil
import time
from pathlib import Path

import numpy as np

from chops import kit
from chops.liberty.reader import read_header
from chops.spice import measure, runner
from chops.spice.measure import MeasureError
from chops.spice.models import models_file
from chops.spice.runner import SimulationError
from chops.sta.runner import StaError, case_inputs, run_script, sta

SCRIPT    = Path(__file__).resolve().parents[2] / "tcl" / "write_path_spice.tcl"
JOB       = "second"
OPENSTA   = "opensta"
WAVEFORM  = "second.dat"
CELLS     = "kit_cells.spice"
MODELS    = "models.spice"
FACTS     = "path.tsv"
FACT_KEYS = ("sta_version", "deck", "start_port", "start_edge", "endpoint", "endpoint_edge",
             "start_slew_ps", "arrival_ps", "endpoint_load_ff")

# OpenSTA stands in 1e-4 ohm for a receiver the parasitics leave out
SHORT_OHMS     = 1e-3
SETTLE         = 0.1
VOLT_TOLERANCE = 1e-3


class SecondError(RuntimeError):
    pass


# ============================================================================
# Kit cells for write_path_spice
# ============================================================================

def kit_cells(source, target):
    """Copy of the kit cell netlist that OpenSTA 3.1.0 reads whole; same circuits."""
    statements = []
    for line in Path(source).read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    defined = {words[1] for words in (statement.split() for statement in statements)
               if len(words) > 1 and words[0].lower() == ".subckt"}

    # OpenSTA 3.1.0 looks for the subcircuits a cell calls by taking the last word of each line
    # after an X line. In the kit that word is a transistor's l= or the .ends keyword, which it
    # then reports as missing cells, so each such line here ends in the cell's own name: a ';'
    # comment on device lines and a label on .ends. Continuation lines are joined because OpenSTA
    # reads a cell's ports from its .subckt line alone.
    lines = []
    cell = None
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            cell = words[1]
        elif keyword == ".ends":
            if cell is None:
                raise SecondError(f"{source}: .ends outside a subcircuit")
            statement = f".ends {cell}"
            cell = None
        elif cell is not None:
            if not words or keyword.startswith("*"):
                continue
            if words[-1] not in defined:
                statement += f" ; {cell}"
        lines.append(statement)
    if cell is not None:
        raise SecondError(f"{source}: subcircuit {cell} has no .ends")
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


# ============================================================================
# Deck from OpenSTA
# ============================================================================

def read_facts(path):
    facts = {}
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StaError(f"write_path_spice.tcl wrote no {path}") from None
    for number, line in enumerate(text.splitlines(), 1):
        key, tab, value = line.partition("\t")
        if not tab:
            raise StaError(f"{path} line {number} is not a key and a value: {line!r}")
        facts[key] = value
    missing = [key for key in FACT_KEYS if key not in facts]
    if missing:
        raise StaError(f"{path} has no {', '.join(missing)}")
    return facts


def write_path_deck(case_dir, build_dir, corner, endpoint, edge):
    """Run write_path_spice on the worst max path to endpoint on edge; returns the run folder
    and what OpenSTA reported of the path."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    case, inputs = case_inputs(case_dir)
    sta()
    folder = Path(build_dir).resolve() / "cases" / case / "second"
    scratch = folder / OPENSTA

    # Files of an earlier run must not survive a failed one
    if folder.exists():
        shutil.rmtree(folder)
    scratch.mkdir(parents=True)
    cells = kit_cells(kit.cell_netlist(), scratch / CELLS)
    models = folder / MODELS
    used = sorted(set(re.findall(rf"\b{kit.LIBRARY}__\w+", Path(inputs["netlist"]).read_text())))
    models.write_text(f'.include "{models_file(corner, used, build_dir)}"\n')

    environment = dict(os.environ,
                       CHOPS_LIBERTY=str(kit.kit_liberty(corner)),
                       CHOPS_NETLIST=str(inputs["netlist"]),
                       CHOPS_TOP=case,
                       CHOPS_SDC=str(inputs["SDC"]),
                       CHOPS_SPEF=str(inputs["SPEF"]),
                       CHOPS_OUT=str(scratch),
                       CHOPS_ENDPOINT=endpoint,
                       CHOPS_EDGE=edge,
                       CHOPS_SUBCKTS=str(cells),
                       CHOPS_MODELS=str(models))
    run_script(SCRIPT, folder, environment, case)
    facts = read_facts(scratch / FACTS)
    if (facts["endpoint"], facts["endpoint_edge"]) != (endpoint, edge):
        raise StaError(f"case {case}: OpenSTA wrote the path to {facts['endpoint']} {facts['endpoint_edge']}, "
                       f"not {endpoint} {edge}")
    return {"case": case, "folder": folder, "deck": scratch / facts["deck"], "facts": facts}


# ============================================================================
# What the deck holds
# ============================================================================

def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise SecondError(f"{where}: {text!r} is not a number") from None


def _subckt_ports(path):
    ports = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


SECTIONS = (("* Gate ", "gate"), ("* Load pins", "loads"), ("* Net ", "net"))


def parse_deck(path):
    """Statements of a write_path_spice deck, grouped by stage; any other line fails."""
    path = Path(path)
    deck = {"title": None, "includes": [], "tran": None, "temperature": None, "sources": [],
            "stage_ports": {}, "stages": {}}
    stage = section = net = pwl = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"deck {path.name} line {number}"
        words = line.split()
        keyword = words[0].lower() if words else ""

        # PWL points of the input source
        if pwl is not None:
            if line.strip() == "+)":
                deck["sources"].append(pwl)
                pwl = None
            elif line.startswith("+") and len(line[1:].split()) == 2:
                pwl["points"].append(tuple(_number(value, where) for value in line[1:].split()))
            else:
                raise SecondError(f"{where} is not a PWL point: {line!r}")
            continue

        # Comments, some of which open a section of a stage
        if not words or keyword.startswith("*"):
            if number == 1:
                deck["title"] = line[1:].strip()
            for mark, name in SECTIONS:
                if stage is not None and line.startswith(mark):
                    section = name
                    if name == "net":
                        net = line[len(mark):].strip()
            continue

        # Top level
        if stage is None:
            if keyword == ".include" and len(words) == 2:
                deck["includes"].append(words[1].strip('"'))
            elif keyword == ".tran" and len(words) == 3:
                deck["tran"] = (_number(words[1], where), _number(words[2], where))
            elif keyword == ".temp" and len(words) == 2:
                deck["temperature"] = _number(words[1], where)
            elif keyword in (".print", ".end"):
                pass
            elif keyword.startswith("v") and len(words) == 4 and words[2] == "0" and words[3].lower() == "pwl(":
                pwl = {"name": words[0], "node": words[1], "points": []}
            elif keyword.startswith("x") and len(words) >= 3:
                deck["stage_ports"][words[-1]] = words[1:-1]
            elif keyword == ".subckt" and len(words) >= 3:
                stage, section = words[1], None
                deck["stages"][stage] = {"ports": words[2:], "instances": [], "sources": {}, "nets": {}}
            else:
                raise SecondError(f"{where} is not understood: {line!r}")
            continue

        # Inside a stage subcircuit
        body = deck["stages"][stage]
        if keyword == ".ends":
            stage = section = net = None
        elif keyword.startswith("x") and section in ("gate", "loads") and len(words) >= 3:
            body["instances"].append({"instance": words[0][1:], "nodes": words[1:-1], "cell": words[-1],
                                      "role": "path" if section == "gate" else "receiver"})
        elif keyword.startswith("v") and len(words) == 4 and words[2] == "0":
            body["sources"][words[1]] = _number(words[3], where)
        elif keyword[0] in "rce" and section == "net" and len(words) >= 4:
            body["nets"].setdefault(net, []).append((keyword[0], words[1:]))
        else:
            raise SecondError(f"{where} is not understood: {line!r}")

    if pwl is not None:
        raise SecondError(f"deck {path.name}: PWL source {pwl['name']} has no closing '+)'")
    if stage is not None:
        raise SecondError(f"deck {path.name}: stage {stage} has no .ends")
    if deck["tran"] is None:
        raise SecondError(f"deck {path.name} has no .tran line")
    if len(deck["sources"]) != 1:
        raise SecondError(f"deck {path.name} has {len(deck['sources'])} PWL sources, not one")
    return deck


def _pin(node):
    """Instance and pin of a deck node named inst/pin; None for ports and SPEF inner nodes."""
    if ":" in node or "/" not in node:
        return None
    return tuple(node.rsplit("/", 1))


def _input_source(source, header, vdd, edge, facts):
    points = source["points"]
    times = np.array([point[0] for point in points])
    volts = np.array([point[1] for point in points])
    moving = np.flatnonzero(np.abs(np.diff(volts)) > VOLT_TOLERANCE)
    if moving.size == 0:
        raise SecondError(f"input source {source['name']} on {source['node']} never moves")
    first, last = moving[0], moving[-1] + 1
    ramp = times[last] - times[first]
    line = volts[first] + (volts[last] - volts[first]) * (times[first:last + 1] - times[first]) / ramp
    return {
        "node":       source["node"],
        "points":     [tuple(point) for point in points],
        "ramp_start": float(times[first]),
        "ramp_s":     float(ramp),
        "linear":     bool(np.all(np.abs(volts[first:last + 1] - line) <= VOLT_TOLERANCE)),
        "slew_s":     measure.slew(times, volts, header, vdd, edge, name=f"input source {source['node']}"),
        "sta_slew_s": float(facts["start_slew_ps"]) * 1e-12,
    }


def describe_deck(path, subckts, header, vdd, facts):
    """Cells, receivers, ties, supplies, parasitics and input source of a write_path_spice deck."""
    deck = parse_deck(path)
    ports = _subckt_ports(subckts)
    supplies = {name: volts for name, volts in header.voltage_map}
    start, endpoint = facts["start_port"], facts["endpoint"]

    # Instances, their supplies and ties
    cells, ties, held = [], {}, {}
    instantiated = set()
    for stage, body in deck["stages"].items():
        for entry in body["instances"]:
            name, cell = entry["instance"], entry["cell"]
            if cell not in ports:
                raise SecondError(f"deck {Path(path).name}: cell {cell} of {name} is not in {Path(subckts).name}")
            if len(ports[cell]) != len(entry["nodes"]):
                raise SecondError(f"deck {Path(path).name}: {name} has {len(entry['nodes'])} nodes, "
                                  f"{cell} has {len(ports[cell])} ports")
            instantiated.add(name)
            cells.append({"instance": name, "cell": cell, "role": entry["role"], "stage": stage})
            for port, node in zip(ports[cell], entry["nodes"]):
                volts = body["sources"].get(node)
                if port in supplies:
                    if volts is None or abs(volts - supplies[port]) > VOLT_TOLERANCE:
                        raise SecondError(f"deck {Path(path).name}: supply pin {name}/{port} of {cell} is not "
                                          f"held at {supplies[port]:g} V")
                    held.setdefault(port, volts)
                elif volts is not None:
                    ties[f"{name}/{port}"] = volts
    if not cells:
        raise SecondError(f"deck {Path(path).name} holds no cell")

    # Nets and their receivers
    on_path = {nodes[-1] for nodes in deck["stage_ports"].values()}
    nets, receivers = {}, []
    for stage, body in deck["stages"].items():
        driver = body["ports"][0] if len(body["ports"]) == 2 else body["ports"][1]
        for net, elements in body["nets"].items():
            nodes, ground, coupling, shorts, resistors, controlled = set(), 0.0, 0, 0, 0, 0
            for kind, words in elements:
                where = f"deck {Path(path).name} net {net}"
                if kind == "r":
                    resistors += 1
                    nodes.update(words[:2])
                    if _number(words[2], where) <= SHORT_OHMS:
                        shorts += 1
                elif kind == "c" and words[1] == "0":
                    nodes.add(words[0])
                    ground += _number(words[2], where)
                elif kind == "c":
                    coupling += 1
                else:
                    controlled += 1
            nets[net] = {"stage": stage, "driver": driver, "resistors": resistors, "ground_cap_f": ground,
                         "coupling_caps": coupling, "added_shorts": shorts, "controlled_sources": controlled}
            for node in sorted(nodes - {driver}):
                pin = _pin(node)
                if node == endpoint:
                    model = "endpoint port"
                elif node in on_path:
                    model = "on path"
                elif pin is None:
                    continue
                elif pin[0] in instantiated:
                    model = "subcircuit"
                else:
                    model = "absent"
                receivers.append({"net": net, "pin": node, "model": model})

    # Endpoint load
    endpoint_cap = sum(_number(words[2], "endpoint") for body in deck["stages"].values()
                       for elements in body["nets"].values() for kind, words in elements
                       if kind == "c" and words[0] == endpoint and words[1] == "0")
    source = deck["sources"][0]
    if source["node"] != start:
        raise SecondError(f"deck {Path(path).name} drives {source['node']}, not the start port {start}")
    return {
        "title":          deck["title"],
        "includes":       deck["includes"],
        "tran":           {"step_s": deck["tran"][0], "stop_s": deck["tran"][1]},
        "temperature":    deck["temperature"],
        "cells":          cells,
        "receivers":      receivers,
        "ties":           ties,
        "supplies":       held,
        "nets":           nets,
        "input":          _input_source(source, header, vdd, facts["start_edge"], facts),
        "endpoint_load":  {"port": endpoint, "sdc_load_f": float(facts["endpoint_load_ff"]) * 1e-15,
                           "deck_node_cap_f": endpoint_cap},
    }


def summary(holds):
    """Plain account of a described deck."""
    path_cells = [f"{cell['instance']} {kit.short_name(cell['cell'])}" for cell in holds["cells"]
                  if cell["role"] == "path"]
    kinds = {}
    for receiver in holds["receivers"]:
        kinds.setdefault(receiver["model"], []).append(receiver["pin"])
    source = holds["input"]
    nets = holds["nets"].values()
    load = holds["endpoint_load"]
    return {
        "cells":       ", ".join(path_cells),
        "receivers":   "; ".join(f"{model}: {' '.join(pins)}" for model, pins in sorted(kinds.items())),
        "ties":        " ".join(f"{pin}={volts:g}" for pin, volts in sorted(holds["ties"].items())),
        "supplies":    " ".join(f"{pin}={volts:g}" for pin, volts in sorted(holds["supplies"].items())),
        "parasitics":  (f"{len(holds['nets'])} SPEF nets as R and grounded C, one per stage subcircuit: "
                        f"{sum(net['resistors'] for net in nets)} resistors "
                        f"({sum(net['added_shorts'] for net in nets)} added shorts), "
                        f"{sum(net['ground_cap_f'] for net in nets) * 1e15:.3f} fF, "
                        f"{sum(net['coupling_caps'] for net in nets)} coupling caps"),
        "input":       (f"{'linear' if source['linear'] else 'shaped'} PWL on {source['node']} from "
                        f"{source['ramp_start'] * 1e12:g} ps, rail to rail in {source['ramp_s'] * 1e12:.1f} ps, "
                        f"slew {source['slew_s'] * 1e12:.1f} ps (OpenSTA {source['sta_slew_s'] * 1e12:.1f} ps)"),
        "endpoint":    (f"{load['port']}: {load['deck_node_cap_f'] * 1e15:.3f} fF in the deck, "
                        f"SDC load {load['sdc_load_f'] * 1e15:.3f} fF"),
    }


# ============================================================================
# Simulation
# ============================================================================

def run_text(deck_path, facts, corner, port_load=False):
    """OpenSTA's deck with the corner's temperature, the solver options and a control block."""
    data = kit.corner(corner)
    lines = Path(deck_path).read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SecondError(f"deck {Path(deck_path).name} does not end in .end")
    lines.pop()
    if any(line.strip().lower().startswith(".control") for line in lines):
        raise SecondError(f"deck {Path(deck_path).name} already has a control block")

    # The deck's .print would put every time point of every path node into the log, some 20 MB,
    # so it is left out and wrdata writes the two waveforms that are measured
    kept, printing = [], False
    for line in lines:
        # OpenSTA names its subcircuit file relative to the deck, which runs from the build folder
        include = re.fullmatch(r'\.include\s+"([^"/][^"]*)"\s*', line.strip(), re.I)
        if include:
            line = f'.include "{Path(deck_path).resolve().parent / include.group(1)}"'
        if line.lower().startswith(".print"):
            printing = True
            continue
        if printing and line.startswith("+"):
            continue
        printing = False
        kept.append(line)

    added = [f".temp {data.temp:g}", f".options {runner.OPTIONS}"]
    if port_load:
        added.append(f"Cendpoint_load {facts['endpoint']} 0 {float(facts['endpoint_load_ff']) * 1e-15:.6e}")
    control = [".control", "set wr_singlescale", "set wr_vecnames", "run",
               f"wrdata {WAVEFORM} v({facts['start_port']}) v({facts['endpoint']})",
               "echo chops-done", ".endc", ".end"]
    return "\n".join(kept + ["", "* chops run settings"] + added + control) + "\n", added


def endpoint_crossing(time_axis, volts, level, edge, vdd, name):
    """Single clean crossing of a switching node."""
    target = vdd if edge == "rise" else 0.0
    if abs(volts[-1] - target) > SETTLE * vdd:
        raise MeasureError(f"{name} ends at {volts[-1]:.3f} V, not settled to {target:.2f} V")
    above = volts >= level
    count = int(np.count_nonzero(above[1:] != above[:-1]))
    if count != 1:
        raise MeasureError(f"{name} crosses {level:.4g} V {count} times, not once")
    return measure.crossing(time_axis, volts, level, edge, name=name)


def run_path_deck(written, corner, port_load=False):
    """Simulate a deck from write_path_deck and measure the endpoint arrival."""
    folder, deck, facts = Path(written["folder"]), Path(written["deck"]), written["facts"]
    header = read_header(kit.kit_liberty(corner))
    vdd = kit.corner(corner).vdd
    holds = describe_deck(deck, deck.with_suffix(".subckt"), header, vdd, facts)
    text, added = run_text(deck, facts, corner, port_load)

    (folder / WAVEFORM).unlink(missing_ok=True)
    began = time.monotonic()
    log = runner.run(text, folder, JOB)
    seconds = time.monotonic() - began

    waveform = measure.read_wrdata(folder / WAVEFORM)
    time_axis = waveform["time"]
    stop = holds["tran"]["stop_s"]
    if time_axis[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"job {JOB}: ngspice stopped at {time_axis[-1]:.4g} s, before {stop:.4g} s")

    # Both ends are receivers of their nets, so both are read at the input threshold
    start, endpoint = facts["start_port"], facts["endpoint"]
    start_edge, endpoint_edge = facts["start_edge"], facts["endpoint_edge"]
    start_pct = header.thresholds[f"input_threshold_pct_{start_edge}"]
    endpoint_pct = header.thresholds[f"input_threshold_pct_{endpoint_edge}"]

    # ngspice writes vector names in lower case
    column = {node: f"v({node.lower()})" for node in (start, endpoint)}
    for node, name in column.items():
        if name not in waveform:
            raise MeasureError(f"waveform file {WAVEFORM} has no column {name}")
    t_start = measure.crossing(time_axis, waveform[column[start]], start_pct / 100 * vdd, start_edge,
                               name=f"start port {start}")
    t_end = endpoint_crossing(time_axis, waveform[column[endpoint]], endpoint_pct / 100 * vdd, endpoint_edge,
                              vdd, f"endpoint {endpoint}")
    return {
        "arrival_s":           t_end - t_start,
        "sta_arrival_s":       float(facts["arrival_ps"]) * 1e-12,
        "start_port":          start,
        "start_edge":          start_edge,
        "endpoint":            endpoint,
        "endpoint_edge":       endpoint_edge,
        "start_crossing_s":    t_start,
        "endpoint_crossing_s": t_end,
        "thresholds_pct":      {"start": start_pct, "endpoint": endpoint_pct},
        "deck":                deck,
        "run_deck":            folder / f"{JOB}.sp",
        "log":                 folder / f"{JOB}.log",
        "added":               added,
        "port_load_added":     port_load,
        "holds":               holds,
        "summary":             summary(holds),
        "sta_version":         facts["sta_version"],
        "ngspice_seconds":     seconds,
    }


def second_simulation(case_dir, build_dir, corner, endpoint, edge, port_load=False):
    """Endpoint arrival of the worst max path to endpoint on edge, simulated on the deck that
    OpenSTA's write_path_spice writes; port_load adds the endpoint's SDC load, which that deck
    leaves out."""
    began = time.monotonic()
    written = write_path_deck(case_dir, build_dir, corner, endpoint, edge)
    result = run_path_deck(written, corner, port_load)
    result["seconds"] = time.monotonic() - began
    return result
