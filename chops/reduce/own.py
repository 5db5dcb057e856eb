# ----------------------------------------------------------------------------
# own.py    Own delay calculator on a case's stages and paths
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from chops import kit, tables
from chops.cases import folder as case_folder
from chops.cases.netlist import split_pin
from chops.characterise import blocked
from chops.characterise.record import CellRecord, RecordError
from chops.liberty.reader import read_header
from chops.paths.simulate import by_path, digest, read_table
from chops.reduce import ceff as calc
from chops.reduce import consistency
from chops.reduce.tree import Load, ReduceError, build, pi_model

PS = 1e-12
FF = 1e-15


@dataclass
class StageFigures:
    """Own figures of one cell arc and its net, in seconds and farads."""
    name: str
    timing_type: str
    slew: float
    ceff: float
    updates: int
    delay: float
    out_slew: float
    total_c: float
    total_c_delay: float
    pi: tuple
    pi_ceff: float
    pi_delay: float
    passes: int
    table: object
    own: float = 0.0
    net_delays: dict = field(default_factory=dict)
    net_slews: dict = field(default_factory=dict)
    equivalent: dict = field(default_factory=dict)
    elmore: dict = field(default_factory=dict)
    models: dict = field(default_factory=dict)


class Calculator:
    """The own calculator on one case: the case's SPEF, the cells' own records and the kit header's
    thresholds."""

    def __init__(self, case, root="tests/cases", build="build", corner="tt"):
        self.case = case_folder.load(root, case, corner, build)
        self.name = case
        self.build = Path(build)
        self.spef_path = self.case.spef
        self.spef = self.case.parasitics
        self.header = read_header(kit.kit_liberty(corner))
        self.vdd = kit.corner(corner).vdd
        self.records = {}
        self.inputs = blocked.instance_inputs(self.spef)

    def record(self, cell):
        if cell not in self.records:
            self.records[cell] = CellRecord.load(self.build, cell, self.header, self.vdd)
        return self.records[cell]

    def cell_of(self, net, node):
        for connection in net.connections:
            if connection.name == node:
                if not connection.cell:
                    raise ReduceError(f"{self.name}: SPEF names no cell for {node} on net {net.name}")
                return connection.cell
        raise ReduceError(f"{self.name}: net {net.name} has no pin {node}")

    def blocked_state(self, instance, record, port):
        """State of the ties that block a receiver pin on this case, or None where it is sensitised."""
        return blocked.blocked_state(record.data.get("pins", {}), port, self.inputs.get(instance, {}),
                                     self.case.ties)

    def receiver(self, instance, record, port, edge):
        """Receiver model of an input pin on this case and its name: the model measured in the state of
        its ties where they block it, and the slowest sensitised one otherwise."""
        state = self.blocked_state(instance, record, port)
        if state is not None:
            return record.blocked(port, state), f"blocked {state}"
        return record.receiver(port), f"sensitised {record.sensitised(port, edge)}"

    def loads(self, net, root, edge, slews):
        """Every pin of a net but its driver: a receiver at its receiver capacitances for the edge and
        its input slew, a further driver of a bus at its own driver-off split, and an output
        port at its SDC load."""
        found = []
        for connection in net.connections:
            if connection.name == root:
                continue
            pin = connection.name.replace(":", "/")
            if connection.kind == "P":
                load = self.case.outputs.get(connection.name)
                if load is None:
                    raise ReduceError(f"{self.name}: output {connection.name} has no SDC load")
                found.append(Load(connection.name, pin, load, model="port load"))
                continue
            instance, port = connection.name.split(":")
            record = self.record(connection.cell)
            if connection.direction == "O":
                state = self.off_state(instance, record, port)
                receiver, model = record.driver_off(port, state), f"driver off {state}"
            else:
                receiver, model = self.receiver(instance, record, port, edge)
            slew = slews[pin]
            found.append(Load(connection.name, pin, receiver.first(edge, slew), receiver.second(edge, slew), model))
        return found

    def off_state(self, instance, record, port):
        """Side state of a further driver of a bus: its enable pins at the level that turns it off and
        its data pins at their ties."""
        entry = record.data.get("capacitance", {}).get(port, {})
        if "state" not in entry:
            raise ReduceError(f"{self.name}: {instance}/{port} has no driver-off state in its record")
        levels = dict(item.split("=") for item in entry["state"].split())
        for name, pin in record.data["pins"].items():
            if pin["direction"] != "input" or name in levels:
                continue
            node = f"{instance}:{name}"
            nets = [net for net, item in self.spef.nets.items() if any(c.name == node for c in item.connections)]
            level = self.case.level(instance, name, nets[0] if len(nets) == 1 else None)
            if level is None and instance in self.case.design.instances:
                level = self.case.level(instance, name, self.case.design.instances[instance][1].get(name))
            if level is None:
                raise ReduceError(f"{self.name}: {instance}/{name} drives a bus from off but is not tied")
            levels[name] = str(level)
        return " ".join(f"{name}={level}" for name, level in sorted(levels.items()))

    def full_swing(self, net, root):
        """Total capacitance of a net with every receiver at its own full-swing pin capacitance."""
        scale = self.header.capacitance_scale
        total = sum(net.grounded.values())
        for connection in net.connections:
            if connection.name == root:
                continue
            if connection.kind == "P":
                load = self.case.outputs.get(connection.name)
                if load is None:
                    raise ReduceError(f"{self.name}: output {connection.name} has no SDC load")
                total += load
                continue
            instance, port = connection.name.split(":")
            record = self.record(connection.cell)
            state = self.blocked_state(instance, record, port) if connection.direction == "I" else None
            if state is not None:
                total += record.blocked_capacitance(port, state) * scale
                continue
            entry = record.data.get("capacitance", {}).get(port, {})
            if "capacitance" not in entry:
                raise ReduceError(f"{self.name}: the record of {connection.cell} gives pin {port} "
                                  f"({connection.name} on net {net.name}) no capacitance")
            total += entry["capacitance"] * scale
        return total

    def stage(self, instance, pin, output, to_edge, state, slew):
        """Own figures of instance's arc from pin to output for an output edge, in side state state,
        at input slew slew (seconds)."""
        root = f"{instance}:{output}"
        name = f"{self.name} {instance} {pin}->{output} {to_edge}"
        net_name = self.net_of(root)
        net = self.spef.nets[net_name]
        record = self.record(self.cell_of(net, root))
        entry = record.state(pin, output, state)
        tables = entry["tables"].get(to_edge)
        if tables is None or "slew" not in tables:
            raise ReduceError(f"{name}: state [{state}] has no {to_edge} delay and slew tables")
        table = calc.Table(entry["index_1"], entry["index_2"], tables["delay"], tables["slew"],
                           self.header.time_scale, self.header.capacitance_scale)
        table.inside(name, slew=slew)
        driver = record.driver(pin, output, state, to_edge)
        levels = calc.Levels.of(self.header, to_edge, self.vdd)

        # The record's tables are indexed by the total on the net with the driver pin's own declared
        # capacitance (a three-state output), which the tree holds at its root as OpenSTA does
        own = record.own(output, to_edge) * self.header.capacitance_scale
        total_c = self.full_swing(net, root) + own
        guess = table.at(slew, total_c)[1]
        slews = {c.name.replace(":", "/"): guess for c in net.connections if c.name != root}
        for passes in range(1, calc.SLEW_PASSES + 1):
            loads = self.loads(net, root, to_edge, slews)
            tree = build(net_name, net, root, loads, own)
            caps = tree.caps()
            found, updates = calc.effective((tree.parent, tree.ohms), caps, driver, slew, levels, self.vdd, name)
            table.inside(name, load=found)
            solution = calc.net_solution(tree, driver, slew, found, levels, self.vdd, name)
            moved = max(abs(solution.slews[pin_name] - slews[pin_name]) / max(slews[pin_name], PS)
                        for pin_name in slews)
            slews = dict(solution.slews)
            if moved < calc.SLEW_SHARE:
                break
        else:
            raise calc.CeffError(f"{name}: receiver slews still move by {moved:.2%} after {calc.SLEW_PASSES} passes")

        delay, out_slew = table.at(slew, found)
        c1, r, c2 = pi_model(*tree.moments(caps))
        if r > 0.0:
            pi_network, pi_caps = ([-1, 0], np.array([0.0, r])), np.array([c1, c2])
        else:
            pi_network, pi_caps = ([-1], np.array([0.0])), np.array([c1])
        pi_ceff, _ = calc.effective(pi_network, pi_caps, driver, slew, levels, self.vdd, f"{name} (pi)")
        return StageFigures(
            name=name, timing_type=entry["timing_type"], slew=slew, ceff=found, updates=updates, delay=delay,
            out_slew=out_slew, total_c=total_c, total_c_delay=table.at(slew, total_c)[0], pi=(c1, r, c2),
            pi_ceff=pi_ceff, pi_delay=table.at(slew, pi_ceff)[0], passes=passes, table=table, own=own,
            net_delays=solution.delays, net_slews=solution.slews, equivalent=solution.equivalent,
            elmore={pin_name: tree.elmore(pin_name, caps) for pin_name in solution.delays},
            models={load.pin: load.model for load in loads})

    def net_of(self, root):
        found = [name for name, net in self.spef.nets.items() if any(c.name == root for c in net.connections)]
        if len(found) != 1:
            raise ReduceError(f"{self.name}: pin {root} is on {len(found)} nets of the SPEF")
        return found[0]


def _number(row, key, where):
    return tables.number(row, key, ReduceError, where)


# ----------------------------------------------------------------------------
# Stages against the ramp rerun, and timed paths against the chained run
# ----------------------------------------------------------------------------

def stage_rows(calculator, ramp_rows, sta_rows):
    """Own figures of every ramp-rerun stage beside the rerun, the total-C and pi variants and
    OpenSTA; one row per cell arc and one per net arc."""
    sta = {(row["path"], row["row"]): row for row in sta_rows}
    cells, nets = [], []
    by_stage = {}
    for row in ramp_rows:
        by_stage.setdefault(row["stage"], []).append(row)
    for number in sorted(by_stage, key=int):
        rows = by_stage[number]
        cell = next((row for row in rows if row["kind"] == "cell"), None)
        if cell is None:
            raise ReduceError(f"{calculator.name}: ramp stage {number} has no cell row")
        where = f"{calculator.name} stage {number} {cell['from_pin']}->{cell['to_pin']}"
        instance, pin = split_pin(cell["from_pin"])
        output = split_pin(cell["to_pin"])[1]
        slew = _number(cell, "input_slew_ps", where) * PS
        figures = calculator.stage(instance, pin, output, cell["to_edge"], cell["side_state"], slew)
        ramp_delay = _number(cell, "delay_ps", where) * PS
        other = _sta_row(sta, cell, where)
        table = figures.table
        cells.append({
            "case": calculator.name, "stage": number, "path": cell["path"], "instance": instance,
            "from_pin": cell["from_pin"], "to_pin": cell["to_pin"], "from_edge": cell["from_edge"],
            "to_edge": cell["to_edge"], "timing_type": figures.timing_type, "side_state": cell["side_state"],
            "input_slew_ps": slew / PS, "ramp_delay_ps": ramp_delay / PS, "own_delay_ps": figures.delay / PS,
            "ceff_ff": figures.ceff / FF, "updates": figures.updates, "passes": figures.passes,
            "matching_load_ff": _ff(table.matching_load(slew, ramp_delay)),
            "spice_charge_ceff_ff": _number(cell, "ceff_ff", where),
            "total_c_ff": figures.total_c / FF, "total_c_delay_ps": figures.total_c_delay / PS,
            "pi_c1_ff": figures.pi[0] / FF, "pi_r_ohm": figures.pi[1], "pi_c2_ff": figures.pi[2] / FF,
            "pi_ceff_ff": figures.pi_ceff / FF, "pi_delay_ps": figures.pi_delay / PS,
            "sta_delay_ps": _number(other, "delay_ps", where), "sta_ceff_ff": _number(other, "ceff_ff", where),
            "unseen": int(unseen(table, slew, figures.ceff)),
        })
        done = set()
        for row in rows:
            if row["kind"] != "net" or row["to_pin"] in done:
                continue
            done.add(row["to_pin"])
            receiver = row["to_pin"]
            if receiver not in figures.net_delays:
                raise ReduceError(f"{where}: the own net solution has no pin {receiver}")
            other = _sta_row(sta, row, where)
            nets.append({
                "case": calculator.name, "stage": number, "net": row["net"], "from_pin": row["from_pin"],
                "to_pin": receiver, "to_edge": row["to_edge"],
                "ramp_delay_ps": _number(row, "delay_ps", where), "own_delay_ps": figures.net_delays[receiver] / PS,
                "elmore_ps": figures.elmore[receiver] / PS, "ramp_slew_ps": _number(row, "slew_ps", where),
                "own_slew_ps": figures.net_slews[receiver] / PS,
                "sta_delay_ps": _number(other, "delay_ps", where),
                "receiver_model": figures.models.get(receiver, ""),
            })
    return cells, nets


def _sta_row(sta, row, where):
    found = sta.get((row["path"], row["row"]))
    if found is None or found["to_pin"] != row["to_pin"]:
        raise ReduceError(f"{where}: sta_stages.csv has no row {row['row']} of path {row['path']} into "
                          f"{row['to_pin']}")
    return found


def _ff(value):
    return "" if value is None else value / FF


def unseen(table, slew, load):
    """True unless both the input slew and the load lie on points that characterisation simulated."""
    x, y = slew / table.time_scale, load / table.capacitance_scale
    on_slew = any(abs(x - point) <= 1e-6 * point for point in table.index_1)
    on_load = any(abs(y - point) <= 1e-6 * point for point in table.index_2)
    return not (on_slew and on_load)


def path_rows(calculator, spice_rows):
    """Own path delay of every timed path, with its own slews carried from stage to stage, from the
    first cell input's threshold crossing to the endpoint, against the chained run over the same
    span. The input net from the port is left out of both: an ideal source drives it, not a cell."""
    found = []
    for path, rows in by_path(spice_rows).items():
        where = f"{calculator.name} path {path}"
        on_path = [row for row in rows if row["on_path"] == "1" or row["kind"] == "cell"]
        first = next((number for number, row in enumerate(on_path) if row["kind"] == "cell"), None)
        if first is None:
            raise ReduceError(f"{where} has no cell arc")
        start = on_path[first - 1] if first > 0 else None
        start_ps = _number(start, "arrival_ps", where) if start is not None else 0.0
        end_ps = _number(on_path[-1], "arrival_ps", where)
        slew = _number(on_path[first], "input_slew_ps", where) * PS
        own = 0.0
        stages = 0
        for number, row in enumerate(on_path[first:], first):
            if row["kind"] != "cell":
                continue
            instance, pin = split_pin(row["from_pin"])
            output = split_pin(row["to_pin"])[1]
            figures = calculator.stage(instance, pin, output, row["to_edge"], row["side_state"], slew)
            following = on_path[number + 1] if number + 1 < len(on_path) else None
            if following is None or following["kind"] != "net" or following["from_pin"] != row["to_pin"]:
                raise ReduceError(f"{where}: {row['to_pin']} has no on-path net arc after it")
            receiver = following["to_pin"]
            own += figures.delay + figures.net_delays[receiver]
            slew = figures.equivalent[receiver]
            stages += 1
        spice = (end_ps - start_ps) * PS
        found.append({"case": calculator.name, "path": path, "stages": stages, "spice_path_ps": spice / PS,
                      "own_path_ps": own / PS})
    return found


def check_digest(calculator, rows, what):
    stamp = digest(calculator.spef_path)
    stamps = {row.get("spef_sha256") for row in rows}
    if stamps != {stamp}:
        raise ReduceError(f"{calculator.name}: {what} was built from another SPEF than {calculator.spef_path}")


def own_case(case, root="tests/cases", build="build", corner="tt"):
    calculator = Calculator(case, root, build, corner)
    folder = Path(build) / "cases" / case
    ramp = read_table(folder / "ramp_stages.csv")
    spice = read_table(folder / "spice_stages.csv")
    check_digest(calculator, ramp, "ramp_stages.csv")
    check_digest(calculator, spice, "spice_stages.csv")
    try:
        cells, nets = stage_rows(calculator, ramp, read_table(folder / "sta_stages.csv"))
        paths = path_rows(calculator, spice)
    except RecordError as error:
        raise ReduceError(f"{case}: {error}") from None
    return cells, nets, paths


def reduce_case(job):
    """Pi consistency and own calculator of one case, run as a job."""
    name, root, build, corner = job["case"], job["root"], job["build"], job["corner"]
    checks = consistency.check_case(name, root, build, corner)
    return (checks, *own_case(name, root, build, corner))
