# ----------------------------------------------------------------------------
# consistency.py    Own pi on OpenSTA's inputs against report_dcalc's pi
# ----------------------------------------------------------------------------

from pathlib import Path

from chops import kit, tables
from chops.cases import folder as case_folder
from chops.cases.netlist import spef_node
from chops.liberty.reader import read_cells, read_header
from chops.paths.simulate import read_table
from chops.reduce.tree import Load, ReduceError, build, pi_model

TOLERANCE = 0.01
FF = 1e-15
ELEMENTS = (("near", "C1", FF), ("r", "R", 1.0), ("far", "C2", FF))


def kit_pins(spef, corner):
    """Pin capacitance of every cell pin on the case's nets, by edge and (under None) as the pin's
    capacitance attribute, from the Liberty that OpenSTA reads, in farads."""
    cells = sorted({c.cell for net in spef.nets.values() for c in net.connections if c.kind == "I" and c.cell})
    liberty = kit.kit_liberty(corner)
    scale = read_header(liberty).capacitance_scale
    found = {}
    for name, cell in read_cells(liberty, cells).items():
        for pin in cell.pins.values():
            if pin.capacitance is not None:
                found[name, pin.name, None] = pin.capacitance * scale
            for edge in ("rise", "fall"):
                value = getattr(pin, f"{edge}_capacitance")
                value = pin.capacitance if value is None else value
                if value is not None:
                    found[name, pin.name, edge] = value * scale
    return found


def opensta_pi(case, spef, net_name, root, edge, pins):
    """The own pi model of a net from its driver pin, with each pin at the Liberty capacitance that
    OpenSTA gives it for the edge and each output port at its SDC load."""
    net = spef.nets[net_name]
    loads, own = [], 0.0
    for connection in net.connections:
        if connection.name == root:
            # OpenSTA counts a driving pin's own capacitance where the Liberty gives it one (a
            # three-state output)
            own = pins.get((connection.cell, connection.name.split(":")[1], edge)) or 0.0
            continue
        if connection.kind == "P":
            load = case.outputs.get(connection.name)
            if load is None:
                raise ReduceError(f"{case.name}: output {connection.name} has no SDC load")
            loads.append(Load(connection.name, connection.name, load))
            continue
        key = (connection.cell, connection.name.split(":")[1], edge)
        if key not in pins:
            raise ReduceError(f"{case.name}: the kit Liberty gives pin {connection.name} ({connection.cell}) no "
                              "capacitance")
        loads.append(Load(connection.name, connection.name.replace(":", "/"), pins[key]))
    tree = build(net_name, net, root, loads, own)
    return pi_model(*tree.moments())


def compare(own, sta):
    """Relative difference of each element, by position: near, resistance and far."""
    found = {}
    for (key, _, unit), value in zip(ELEMENTS, own):
        reference = sta[key]
        if reference == 0.0:
            found[key] = 0.0 if abs(value) <= 1e-9 * unit else float("inf")
        else:
            found[key] = abs(value - reference) / abs(reference)
    return found


def check_case(name, root="tests/cases", build_dir="build", corner="tt"):
    """Every driver pin and edge of a case's stage table. Returns one row per pi; a pi whose
    element differs by more than 1 % fails by net and element."""
    case = case_folder.load(root, name, corner, build_dir)
    spef = case.parasitics
    rows = read_table(Path(build_dir) / "cases" / name / "sta_stages.csv")
    pins = kit_pins(spef, corner)
    found, seen = [], set()
    for row in rows:
        if row["kind"] != "cell" or (row["to_pin"], row["to_edge"]) in seen:
            continue
        seen.add((row["to_pin"], row["to_edge"]))
        where = f"{name} net {row['net']} from {row['to_pin']} {row['to_edge']}"
        sta = {key: tables.number(row, column, ReduceError, f"{where}, report_dcalc's pi") * unit
               for key, column, unit in (("near", "pi_c1_ff", FF), ("r", "pi_r_ohm", 1.0), ("far", "pi_c2_ff", FF))}
        own = opensta_pi(case, spef, row["net"], spef_node(row["to_pin"]), row["to_edge"], pins)
        differences = compare(own, sta)
        found.append({"case": name, "net": row["net"], "driver": row["to_pin"], "edge": row["to_edge"],
                      "own_c1_ff": own[0] / FF, "own_r_ohm": own[1], "own_c2_ff": own[2] / FF,
                      "sta_c1_ff": sta["near"] / FF, "sta_r_ohm": sta["r"], "sta_c2_ff": sta["far"] / FF,
                      "worst": max(differences.values()),
                      "element": max(differences, key=lambda key: (differences[key], key))})
    return found


def misses(rows):
    return [row for row in rows if not row["worst"] <= TOLERANCE]
