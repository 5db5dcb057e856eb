# ----------------------------------------------------------------------------
# ramp.py    Each stage again on an ideal ramp of equal slew
# ----------------------------------------------------------------------------

import csv
import hashlib
from pathlib import Path

import numpy as np

from chops import jobs, kit, tables
from chops.cases import folder as case_folder
from chops.cases.netlist import split_pin
from chops.characterise.sweep import HOLD_OHMS, dut_ports, step_for
from chops.liberty.function import Function
from chops.liberty.reader import read_cells, read_header
from chops.paths import deck
from chops.paths.deck import Copy, DeckError
from chops.paths.simulate import by_path, charges, digest, pin_capacitances, read_table
from chops.spice import measure, runner
from chops.spice.models import models_file

COLUMNS = (
    "case", "stage", "path", "row", "kind", "instance", "net", "from_pin", "to_pin", "from_edge", "to_edge",
    "chained_input_slew_ps", "input_slew_ps", "slew_ps", "delay_ps", "chained_delay_ps", "tail_ps", "tail_share",
    "slew_ratio", "net_ohms", "ceff_ff", "charge_threshold_fc", "charge_total_fc", "side_state", "spef_sha256",
    "run",
)

# Stages whose chained input slews agree within this are run once
SLEW_ROUNDING_PS = 0.01


# ----------------------------------------------------------------------------
# Input ramp
# ----------------------------------------------------------------------------

def matched_waveform(header, slew, edge, vdd, start):
    """The Liberty driver waveform at a slew, stretched in time so that its slew between the
    header's thresholds for that edge, over the derate, is exactly slew (seconds)."""
    # The shape comes from the table's nearest row where the slew lies past its ends, and the
    # stretch below then sets the slew itself
    index = header.driver_waveform["index_1"]
    shape = min(max(slew / header.time_scale, index[0]), index[-1])
    points = deck.driver_waveform(header, shape, edge, vdd, 0.0)
    times = np.array([time for time, _ in points])
    moved = np.array([volt / vdd if edge == "rise" else 1.0 - volt / vdd for _, volt in points])
    if np.any(np.diff(moved) <= 0.0):
        raise DeckError("the driver waveform does not move monotonically")
    lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100.0
    upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100.0
    first, second = (lower, upper) if edge == "rise" else (1.0 - upper, 1.0 - lower)
    measured = (np.interp(second, moved, times) - np.interp(first, moved, times)) / header.slew_derate
    scale = slew / measured
    return [(start + time * scale, volt) for time, (_, volt) in zip(times, points)]


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def stages(sta_rows, spice_rows):
    """Cell arcs of every path with their chained SPICE figures and the net rows after them.
    Stages with the same cell arc and chained input slew are run once."""
    spice = {(row["path"], row["row"]): row for row in spice_rows}
    unique, found = {}, []
    for path, rows in by_path(sta_rows).items():
        for row in rows:
            if row["kind"] != "cell":
                continue
            chained = spice.get((path, row["row"]))
            if chained is None or chained["to_pin"] != row["to_pin"]:
                raise DeckError(f"path {path} row {row['row']}: no chained SPICE row for {row['from_pin']} -> "
                                f"{row['to_pin']}")
            slew = tables.number(chained, "input_slew_ps", DeckError, f"path {path} row {row['row']}")
            if not chained.get("side_state"):
                raise DeckError(f"path {path} row {row['row']}: {row['instance']} has no recorded side state")
            nets = [dict(other, chained=spice[(path, other["row"])]) for other in rows
                    if other["kind"] == "net" and other["from_pin"] == row["to_pin"]]
            key = (row["from_pin"], row["to_pin"], row["from_edge"], round(slew / SLEW_ROUNDING_PS))
            stage = unique.setdefault(key, {"key": key, "number": len(unique), "path": path, "row": row,
                                            "chained": chained, "nets": nets, "slew_ps": slew, "path_rows": rows})
            found.append((path, row, chained, nets, stage))
    return list(unique.values()), found


def _level_on_path(path_rows, net, stage_row):
    """Level of a net of the path at the time the stage switches: after its edge where the net comes
    before the stage on the path, before it where it comes after."""
    positions = [int(row["row"]) for row in path_rows if row["kind"] == "net" and row["net"] == net]
    edges = {row["to_edge"] for row in path_rows if row["kind"] == "net" and row["net"] == net}
    if not positions or len(edges) != 1:
        return None
    edge = edges.pop()
    after = min(positions) < int(stage_row["row"])
    return int((edge == "rise") == after)


def build_stage(index, stage, case, design, spef, header, corner, pin_caps, recorded):
    """Deck lines of one stage: the ramp at the cell input, the cell with its recorded side state,
    its output net from the SPEF, and every other cell on that net."""
    copy = Copy(index, stage["path"], [])
    vdd = kit.corner(corner).vdd
    row, path = stage["row"], stage["path"]
    instance, pin = row["instance"], split_pin(row["from_pin"])[1]
    output = split_pin(row["to_pin"])[1]
    cell, pins = design.instances[instance]
    net_name = pins[output]
    if net_name not in spef.nets:
        raise DeckError(f"stage {row['from_pin']} -> {row['to_pin']}: net {net_name} is not in the SPEF")
    net = spef.nets[net_name]
    side = deck.parse_state(stage["chained"]["side_state"])
    lines = copy.lines

    # Ramp and output net
    points = matched_waveform(header, stage["slew_ps"] * 1e-12, row["from_edge"], vdd, deck.LEAD)
    lines.append(f"Vin_{copy.label(row['from_pin'])} {copy.node(f'{instance}:{pin}')} 0 {deck.pwl(points)}")
    lines += deck.net_lines(copy, net, case, deck.net_nodes([net]) | {f"{instance}:{pin}"})

    # A bus has no edge upstream of the stage to hand it over, so the other drivers stand at their
    # levels after it and the bus is held at the stage's start level through the characteriser's
    # hold resistor, which moves an enable by under 0.3 %
    if len(net.drivers) > 1:
        start = "vdd" if row["to_edge"] == "fall" else "0"
        lines.append(f"Rhold_{copy.label(net_name)} {copy.node(f'{instance}:{output}')} {start} {HOLD_OHMS:g}")

    # Every cell on the net
    others = {connection.name.split(":")[0] for connection in net.connections if connection.kind == "I"}
    for name in sorted(others):
        kind, name_pins = design.instances[name]
        inputs = deck._inputs(design, name)
        state = deck.parse_state(recorded[name]) if name in recorded else {}
        nodes = {}
        for port in kit.subckt_ports(kind):
            if port in deck.SUPPLIES:
                continue
            attached = name_pins.get(port)
            if name == instance and port == pin:
                nodes[port] = copy.node(f"{instance}:{pin}")
            elif name == instance and port in side:
                nodes[port] = "vdd" if side[port] else "0"
            elif port not in inputs:
                if attached == net_name:
                    nodes[port] = copy.node(f"{name}/{port}/driver")
                    source = f"Vdrv_{copy.label(f'{name}/{port}')}"
                    copy.sources[f"{name}/{port}"] = source
                    lines.append(f"{source} {nodes[port]} {copy.node(f'{name}:{port}')} 0")
                else:
                    nodes[port] = copy.node(f"{name}/{port}/open")
                    load = own_net_capacitance(design, spef, attached, case, pin_caps)
                    if load > 0.0:
                        lines.append(f"Cown_{copy.label(f'{name}/{port}')} {nodes[port]} 0 {load:.6e}")
            elif case.level(name, port, attached) is not None:
                nodes[port] = deck.rail(case.level(name, port, attached))
                if attached == net_name:
                    lines.append(deck.stand_in(copy, design, name, port, case, pin_caps))
            elif attached == net_name:
                nodes[port] = copy.node(f"{name}:{port}")
            elif _level_on_path(stage["path_rows"], attached, row) is not None:
                nodes[port] = "vdd" if _level_on_path(stage["path_rows"], attached, row) else "0"
            elif port in state:
                nodes[port] = "vdd" if state[port] else "0"
            else:
                raise DeckError(f"stage {row['from_pin']} -> {row['to_pin']}: pin {name}/{port} has no level "
                                f"in the ramp deck")
        if name == instance and set(side) | {pin} != inputs:
            raise DeckError(f"stage {row['from_pin']} -> {row['to_pin']}: side state "
                            f"{stage['chained']['side_state']} does not cover the inputs of {instance}")
        lines.append(f"X{copy.label(name)} {dut_ports([nodes.get(port, port) for port in kit.subckt_ports(kind)])} "
                     f"{kind}")
    if f"{instance}/{output}" not in copy.sources:
        raise DeckError(f"stage {row['from_pin']} -> {row['to_pin']}: {instance} does not drive net {net_name}")
    return copy


def own_net_capacitance(design, spef, net, case, pin_caps):
    """Wire, pin and port capacitance of a receiver's own output net in farads. An output pin on no
    net (net None) has no load."""
    if net is None:
        return 0.0
    if net not in design.nets or net not in spef.nets:
        where = "design" if net not in design.nets else "SPEF"
        raise DeckError(f"case {case.name}: net {net} is not in the {where}")
    return sum(spef.nets[net].grounded.values()) + deck.fanout_capacitance(design, net, case, pin_caps)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure_stage(copy, stage, waves, header, vdd):
    """Ramp figures of the cell arc and of the net arcs after it; a figure that cannot be taken
    fails its row by name."""
    time = waves["time"]
    row = stage["row"]

    def voltage(pin):
        return waves[f"v({deck.probe_node(copy, pin)})"]

    def level(pin, edge):
        kind = "output" if pin in copy.sources else "input"
        return header.thresholds[f"{kind}_threshold_pct_{edge}"] / 100.0 * vdd

    def crossing(pin, edge):
        return measure.crossing(time, voltage(pin), level(pin, edge), edge, name=pin)

    results, failures = [], []
    try:
        t_in, t_out = crossing(row["from_pin"], row["from_edge"]), crossing(row["to_pin"], row["to_edge"])
        figures = {
            "input_slew_ps": measure.slew(time, voltage(row["from_pin"]), header, vdd, row["from_edge"],
                                          name=row["from_pin"]) / 1e-12,
            "slew_ps": measure.slew(time, voltage(row["to_pin"]), header, vdd, row["to_edge"],
                                    name=row["to_pin"]) / 1e-12,
            "delay_ps": (t_out - t_in) / 1e-12,
        }
        measure.check_input_slew(figures["input_slew_ps"] * 1e-12, stage["slew_ps"] * 1e-12, row["from_pin"])
        figures |= charges(time, voltage(row["from_pin"]), voltage(row["to_pin"]),
                           waves[f"i({copy.sources[row['to_pin']]})"], row["from_edge"], t_out, vdd)
        results.append((row, figures))
    except (measure.MeasureError, KeyError) as error:
        return [], [(stage["path"], row, str(error))]
    for net_row in stage["nets"]:
        try:
            t_rcv = crossing(net_row["to_pin"], net_row["to_edge"])
            results.append((net_row, {
                "input_slew_ps": results[0][1]["slew_ps"],
                "slew_ps": measure.slew(time, voltage(net_row["to_pin"]), header, vdd, net_row["to_edge"],
                                        name=net_row["to_pin"]) / 1e-12,
                "delay_ps": (t_rcv - t_out) / 1e-12,
            }))
        except (measure.MeasureError, KeyError) as error:
            failures.append((stage["path"], net_row, str(error)))
    return results, failures


def slew_ratio(chained):
    """Input slew over output slew of a chained cell arc."""
    where = f"path {chained['path']} row {chained['row']}"
    output = tables.number(chained, "slew_ps", DeckError, where)
    if output <= 0.0:
        raise DeckError(f"{tables.place(chained, where)}: slew_ps is {output:g}, not a slew")
    return tables.number(chained, "input_slew_ps", DeckError, where) / output


def tail(chained_ps, ramp_ps):
    """Delay that the chained waveform's tail adds over the ramp, in ps and as a share of the chained
    delay (None where the chained delay is zero); either sign is kept."""
    moved = chained_ps - ramp_ps
    return moved, (moved / abs(chained_ps) if chained_ps else None)


# ----------------------------------------------------------------------------
# One case
# ----------------------------------------------------------------------------

def _recorded(path):
    states = {}
    for row in read_table(path):
        states.setdefault(row["path"], {})[row["instance"]] = row["state"]
    return states


def prepare_rerun(job):
    """Ramp decks of every stage of a case, in decks of a bounded size."""
    name, root, build, corner = job["case"], Path(job["root"]), Path(job["build"]), job["corner"]
    case = case_folder.load(root, name, corner, build)
    folder = build / "cases" / name
    work = folder / "ramp"
    header = read_header(kit.kit_liberty(corner))

    sta_rows = read_table(folder / "sta_stages.csv")
    spice_rows = read_table(folder / "spice_stages.csv")
    spef_path = case.spef
    stamp = digest(spef_path)
    if {row["spef_sha256"] for row in spice_rows} != {stamp}:
        raise DeckError(f"case {name}: spice_stages.csv was built from another SPEF than {spef_path}")
    recorded = _recorded(folder / "side_states.csv")
    design, parasitics = case.design, case.parasitics
    pin_caps = pin_capacitances(design, corner)
    unique, found = stages(sta_rows, spice_rows)
    copies = [build_stage(index, stage, case, design, parasitics, header, corner, pin_caps,
                          recorded.get(stage["path"], {}))
              for index, stage in enumerate(unique)]

    for copy, stage in zip(copies, unique):
        copy.rows = [stage["row"]] + stage["nets"]
    used = sorted({cell for cell, _ in design.instances.values()})
    models = models_file(corner, used, build)
    decks = deck.case_jobs(copies, work, f"{name}_ramp",
                           lambda chosen: ramp_timing([unique[copy.index] for copy in chosen], header),
                           lambda chosen, place, step, stop: deck.render(case, chosen, header, corner, step, stop,
                                                                         place, models))
    return {"name": name, "folder": folder, "corner": corner, "header": header, "stamp": stamp,
            "unique": unique, "found": found, "parasitics": parasitics, "design": design, "decks": decks}


def ramp_timing(chosen, header):
    """Step of a deck of stages from their fastest slew, and stop time from their slowest ramp and
    delay."""
    def figure(row, column):
        return tables.number(row, column, DeckError, f"path {row['path']} row {row['row']}")

    slews = [stage["slew_ps"] for stage in chosen] + [figure(net["chained"], "slew_ps")
                                                     for stage in chosen for net in stage["nets"]]
    span = max(header.slew_span(edge) for edge in ("rise", "fall"))
    step = step_for(min(slews) * 1e-12 * header.slew_derate / span)
    longest = max(stage["slew_ps"] * header.slew_derate / min(header.slew_span(edge) for edge in ("rise", "fall"))
                  + 3.0 * max(abs(figure(stage["chained"], "delay_ps")), figure(stage["chained"], "slew_ps"))
                  for stage in chosen)
    return step, deck.LEAD + longest * 1e-12 + deck.SETTLE


def finish_rerun(state):
    """The ramp stage table of a case from its decks' waveforms."""
    name, folder, header, unique = state["name"], state["folder"], state["header"], state["unique"]
    vdd = kit.corner(state["corner"]).vdd
    figures, failures, runs = {}, [], {}
    for job in state["decks"]:
        waves = deck.read_waves(job)
        run = f"{job['name']} {hashlib.sha256(job['text'].encode()).hexdigest()[:16]}"
        for copy in job["copies"]:
            stage = unique[copy.index]
            results, missed = measure_stage(copy, stage, waves, header, vdd)
            failures += missed
            figures[stage["key"]] = {row["to_pin"]: values for row, values in results}
            runs[stage["key"]] = run
    if failures:
        named = "; ".join(f"{path} {row['from_pin']} -> {row['to_pin']}: {error}" for path, row, error in failures)
        raise runner.SimulationError(f"case {name}: {len(failures)} ramp rows could not be measured: {named}")

    table = []
    parasitics, stamp = state["parasitics"], state["stamp"]
    for path, row, chained, nets, stage in state["found"]:
        measured = figures[stage["key"]]
        resistance = sum(ohms for _, _, ohms in parasitics.nets[nets[0]["net"]].resistors) if nets else 0.0
        for entry in [row] + nets:
            values = measured[entry["to_pin"]]
            chained_row = chained if entry is row else entry["chained"]
            chained_delay = tables.number(chained_row, "delay_ps", DeckError, f"path {path} row {entry['row']}")
            moved, share = tail(chained_delay, values["delay_ps"])
            record = {column: "" for column in COLUMNS} | {
                "case": name, "stage": stage["number"], "path": path, "row": entry["row"], "kind": entry["kind"],
                "instance": row["instance"], "net": entry["net"], "from_pin": entry["from_pin"],
                "to_pin": entry["to_pin"], "from_edge": entry["from_edge"], "to_edge": entry["to_edge"],
                "chained_input_slew_ps": f"{tables.number(chained_row, 'input_slew_ps', DeckError):.4f}",
                "chained_delay_ps": f"{chained_delay:.4f}", "tail_ps": f"{moved:.4f}",
                "tail_share": "" if share is None else f"{share:.6f}",
                "slew_ratio": f"{slew_ratio(chained):.4f}",
                "net_ohms": f"{resistance:.6g}", "side_state": chained["side_state"], "spef_sha256": stamp,
                "run": runs[stage["key"]]}
            record |= {key: f"{value:.4f}" for key, value in values.items() if key in COLUMNS}
            table.append(record)

    target = folder / "ramp_stages.csv"
    with open(target, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(table)
    return (str(target), len(unique), len(table), min(job["step"] for job in state["decks"]),
            enable_pins(state["design"], state["corner"]))


def rerun_case(job):
    state = prepare_rerun(job)
    deck.run_all(state["decks"], job.get("workers"), f"{state['name']} ramp decks")
    return finish_rerun(state)


def enable_pins(design, corner):
    """(instance, pin) of every three-state enable pin of a design."""
    cells = read_cells(kit.kit_liberty(corner), sorted({cell for cell, _ in design.instances.values()}))
    found = set()
    for instance, (cell, _) in design.instances.items():
        for pin in cells[cell].outputs:
            if pin.three_state:
                found |= {(instance, enable) for enable in Function(pin.three_state).inputs}
    return found


def rerun(names, root="tests/cases", build="build", corner="tt", workers=None):
    states = [prepare_rerun({"case": name, "root": str(root), "build": str(build), "corner": corner})
              for name in names]
    deck.run_all([job for state in states for job in state["decks"]], workers, "ramp decks")
    return [finish_rerun(state) for state in states]
