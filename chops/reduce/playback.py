# ----------------------------------------------------------------------------
# playback.py    Pi model and Ceff of each stage in ngspice
# ----------------------------------------------------------------------------

import csv
from dataclasses import dataclass, field
from pathlib import Path

from chops import kit, tables
from chops.cases.netlist import split_pin
from chops.characterise.sweep import HOLD_OHMS, dut_ports, step_for
from chops.paths.deck import LEAD, SETTLE, VECTORS_PER_FILE, case_jobs, parse_state, pwl, read_waves, run_all
from chops.paths.ramp import matched_waveform
from chops.paths.simulate import read_table
from chops.reduce import consistency, gates
from chops.reduce.own import PS, Calculator, check_digest
from chops.reduce.tree import ReduceError
from chops.spice import measure, runner
from chops.spice.models import models_file

COLUMNS = ("case", "stage", "net", "instance", "from_pin", "to_pin", "from_edge", "to_edge", "input_slew_ps",
           "ramp_delay_ps", "pi_c1_ff", "pi_r_ohm", "pi_c2_ff", "pi_delay_ps", "pi_error_ps", "pi_excess",
           "ceff_ff", "ceff_delay_ps", "ceff_error_ps", "own_delay_ps")
SUPPLIES = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}


@dataclass
class Copy:
    label: str
    lines: list = field(default_factory=list)
    key: tuple = ()
    probes: tuple = ()
    ramp: float = 0.0
    longest: float = 0.0


def stage_copy(number, variant, calculator, row, figures, other_loads):
    """Deck lines of one stage: the matched ramp at the cell input, the cell in its side state, and
    either the pi model or the lumped Ceff at its output."""
    header, vdd = calculator.header, calculator.vdd
    instance, pin = split_pin(row["from_pin"])
    output = split_pin(row["to_pin"])[1]
    net = calculator.spef.nets[calculator.net_of(f"{instance}:{output}")]
    cell = calculator.cell_of(net, f"{instance}:{output}")
    record = calculator.record(cell)
    side = parse_state(row["side_state"])
    prefix = f"s{number}{variant}"
    copy = Copy(f"stage {number} {row['from_pin']} -> {row['to_pin']} {row['to_edge']}, {variant}")
    points = matched_waveform(header, float(row["input_slew_ps"]) * PS, row["from_edge"], vdd, LEAD)
    copy.lines.append(f"Vin_{prefix} {prefix}_in 0 {pwl(points)}")

    nodes = {}
    for port in kit.subckt_ports(cell):
        if port in SUPPLIES:
            nodes[port] = SUPPLIES[port]
        elif port == pin:
            nodes[port] = f"{prefix}_in"
        elif port == output:
            nodes[port] = f"{prefix}_out"
        elif port in side:
            nodes[port] = "vdd" if side[port] else "0"
        elif record.data["pins"].get(port, {}).get("direction") in ("output", "inout"):
            nodes[port] = f"{prefix}_{port.lower()}_open"
            load = other_output_load(calculator, other_loads, f"{instance}:{port}")
            if load > 0.0:
                copy.lines.append(f"Cown_{prefix}_{port.lower()} {nodes[port]} 0 {load:.6e}")
        else:
            raise ReduceError(f"stage {number} {row['from_pin']}: pin {instance}/{port} has no level in the "
                              "playback deck")
    copy.lines.append(f"X{prefix} {dut_ports([nodes[port] for port in kit.subckt_ports(cell)])} {cell}")
    if record.data["pins"][output].get("three_state"):
        start = "vdd" if row["to_edge"] == "fall" else "0"
        copy.lines.append(f"Rhold_{prefix} {prefix}_out {start} {HOLD_OHMS:g}")

    # The transistors hold the driver's own capacitance, which the own pi and Ceff count at the pin
    if variant == "pi":
        c1, r, c2 = figures.pi
        c1 = external(c1, figures, "pi C1")
        copy.lines.append(f"C1_{prefix} {prefix}_out 0 {c1:.6e}")
        if r > 0.0:
            copy.lines.append(f"R_{prefix} {prefix}_out {prefix}_far {r:.6g}")
            copy.lines.append(f"C2_{prefix} {prefix}_far 0 {c2:.6e}")
    else:
        copy.lines.append(f"Ceff_{prefix} {prefix}_out 0 {external(figures.ceff, figures, 'Ceff'):.6e}")
    return copy, (f"v({prefix}_in)", f"v({prefix}_out)")


def external(value, figures, what):
    """A capacitance at the driver pin less the driver's own declared capacitance."""
    found = value - figures.own
    if found < 0.0:
        raise ReduceError(f"{figures.name}: {what} {value:.4e} F lies below the driver's own capacitance "
                          f"{figures.own:.4e} F")
    return found


def other_output_loads(calculator, pins):
    """Capacitance on every cell output's net (wire, kit pin capacitance of its receivers and port
    loads), as the ramp rerun loads a driver's other outputs."""
    loads = {}
    for net in calculator.spef.nets.values():
        drivers = [c for c in net.connections if c.kind == "I" and c.direction == "O"]
        if not drivers:
            continue
        total = sum(net.grounded.values())
        for connection in net.connections:
            if connection in drivers:
                continue
            if connection.kind == "P":
                load = calculator.case.outputs.get(connection.name)
                if load is None:
                    raise ReduceError(f"{calculator.name}: output {connection.name} has no SDC load")
                total += load
                continue
            key = (connection.cell, connection.name.split(":")[1], None)
            if key not in pins:
                raise ReduceError(f"{calculator.name}: the kit Liberty gives pin {connection.name} "
                                  f"({connection.cell}) on net {net.name} no capacitance")
            total += pins[key]
        for driver in drivers:
            loads[driver.name] = total
    return loads


def other_output_load(calculator, loads, node):
    """Load of a further output of a stage's cell; an output on no net of the SPEF has none."""
    if node in loads:
        return loads[node]
    if any(connection.name == node for net in calculator.spef.nets.values() for connection in net.connections):
        raise ReduceError(f"{calculator.name}: output {node} is on a net but has no load")
    return 0.0


def prepare_playback(job):
    """Decks of the pi and Ceff of every stage of a case, in decks of a bounded size."""
    name, root, build, corner = job["case"], job["root"], job["build"], job["corner"]
    calculator = Calculator(name, root, build, corner)
    folder = Path(build) / "cases" / name
    ramp = read_table(folder / "ramp_stages.csv")
    check_digest(calculator, ramp, "ramp_stages.csv")
    pins = consistency.kit_pins(calculator.spef, corner)
    others = other_output_loads(calculator, pins)

    stages = {}
    for row in ramp:
        if row["kind"] == "cell" and row["stage"] not in stages:
            where = f"{name} stage {row['stage']}"
            stages[row["stage"]] = tables.extended(row, **{column: tables.number(row, column, ReduceError, where)
                                                           for column in ("input_slew_ps", "delay_ps")})
    if not stages:
        raise ReduceError(f"{name}: ramp_stages.csv holds no cell rows")
    copies, measured = [], []
    for number, row in sorted(stages.items(), key=lambda item: int(item[0])):
        instance, pin = split_pin(row["from_pin"])
        output = split_pin(row["to_pin"])[1]
        slew = float(row["input_slew_ps"]) * PS
        figures = calculator.stage(instance, pin, output, row["to_edge"], row["side_state"], slew)
        ramp_time = calculator.header.ramp_time(slew / calculator.header.time_scale, row["from_edge"]) \
            * calculator.header.time_scale
        for variant in ("pi", "ceff"):
            copy, vectors = stage_copy(number, variant, calculator, row, figures, others)
            copy.key, copy.probes = (number, variant), vectors
            copy.ramp, copy.longest = ramp_time, ramp_time + 3.0 * max(abs(figures.delay), figures.out_slew)
            copies.append(copy)
        measured.append((number, row, figures))

    # Step from the fastest ramp of a deck's stages, stop from their slowest ramp and delay
    def timing(chosen):
        return (step_for(min(copy.ramp for copy in chosen)),
                LEAD + max(copy.longest for copy in chosen) + SETTLE)

    data = kit.corner(corner)
    cells = sorted({connection.cell for net in calculator.spef.nets.values() for connection in net.connections
                    if connection.cell})
    models = models_file(corner, cells, build)

    def write(chosen, place, step, stop):
        vectors = [vector for copy in chosen for vector in copy.probes]
        outputs = [(str(place.resolve() / f"wave_{number // VECTORS_PER_FILE:03d}.dat"),
                    vectors[number:number + VECTORS_PER_FILE])
                   for number in range(0, len(vectors), VECTORS_PER_FILE)]
        text = runner.render("playback.sp.j2", case=name, corner=corner, models=models, netlist=kit.cell_netlist(),
                             temp=data.temp, options=runner.OPTIONS, vdd=data.vdd, copies=chosen,
                             step=f"{step:.4e}", stop=f"{stop:.4e}", outputs=outputs)
        return text, outputs

    decks = case_jobs(copies, folder / "playback", f"{name}_playback", timing, write)
    return {"name": name, "folder": folder, "calculator": calculator, "measured": measured, "decks": decks}


def finish_playback(state):
    """Playback rows of a case from its decks' waveforms."""
    name, calculator = state["name"], state["calculator"]
    header, vdd = calculator.header, calculator.vdd
    rows_of = {number: row for number, row, _ in state["measured"]}
    delays = {}
    for job in state["decks"]:
        waves = read_waves(job)
        for copy in job["copies"]:
            (number, variant), (vin, vout) = copy.key, copy.probes
            row = rows_of[number]
            where = f"{name} stage {number} {row['from_pin']} ({variant})"
            in_level = header.thresholds[f"input_threshold_pct_{row['from_edge']}"] / 100.0 * vdd
            out_level = header.thresholds[f"output_threshold_pct_{row['to_edge']}"] / 100.0 * vdd
            t_in = measure.crossing(waves["time"], waves[vin], in_level, row["from_edge"], name=f"{where} input")
            measure.check_input_slew(measure.slew(waves["time"], waves[vin], header, vdd, row["from_edge"],
                                                  name=f"{where} input"),
                                     float(row["input_slew_ps"]) * PS, f"{where} input")
            t_out = measure.crossing(waves["time"], waves[vout], out_level, row["to_edge"], name=f"{where} output")
            delays[number, variant] = (t_out - t_in) / PS

    rows = []
    for number, row, figures in state["measured"]:
        spice = float(row["delay_ps"])
        pi, ceff = delays[number, "pi"], delays[number, "ceff"]
        rows.append({"case": name, "stage": number, "net": row["net"], "instance": row["instance"],
                     "from_pin": row["from_pin"], "to_pin": row["to_pin"], "from_edge": row["from_edge"],
                     "to_edge": row["to_edge"], "input_slew_ps": float(row["input_slew_ps"]), "ramp_delay_ps": spice,
                     "pi_c1_ff": figures.pi[0] * 1e15, "pi_r_ohm": figures.pi[1], "pi_c2_ff": figures.pi[2] * 1e15,
                     "pi_delay_ps": pi, "pi_error_ps": pi - spice,
                     "pi_excess": gates.stage_excess(pi, spice), "ceff_ff": figures.ceff * 1e15,
                     "ceff_delay_ps": ceff, "ceff_error_ps": ceff - spice,
                     "own_delay_ps": figures.delay / PS})
    target = state["folder"] / "playback.csv"
    with open(target, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows({key: f"{value:.4f}" if isinstance(value, float) else value for key, value in row.items()}
                         for row in rows)
    return rows


def playback_case(job):
    state = prepare_playback(job)
    run_all(state["decks"], job.get("workers"), f"{state['name']} pi playback")
    return finish_playback(state)


def playback(names, root="tests/cases", build="build", corner="tt", workers=None):
    states = [prepare_playback({"case": name, "root": str(root), "build": str(build), "corner": corner})
              for name in names]
    run_all([job for state in states for job in state["decks"]], workers, "pi playback")
    return [finish_playback(state) for state in states]


def worst(rows):
    """Playback row of the largest pi excess; equal ones go to the stage that sorts last."""
    return tables.greatest(rows, lambda row: (row["pi_excess"], row["stage"]), "pi excesses of the playback",
                           ReduceError)


def misses(rows):
    """Worst playback of every net whose pi misses 5 % or 2 ps against the full tree, by net."""
    found = {}
    for row in rows:
        excess = tables.number(row, "pi_excess", ReduceError, f"playback of {row['case']} net {row['net']}")
        if excess > 1.0:
            key = f"playback/{row['case']}:{row['net']}"
            if key not in found or row["pi_excess"] > found[key]["pi_excess"]:
                found[key] = row
    return found


def unlisted(missed, listed):
    """Messages for every missed net that the pending list lacks, and every playback row of the
    pending list whose net no longer misses."""
    found = [f"{key} misses the bound and is not on the pending list" for key in sorted(set(missed) - set(listed))]
    found += [f"the pending list holds {key}, which no longer misses" for key in sorted(set(listed) - set(missed))]
    return found
