# ----------------------------------------------------------------------------
# generate.py    Write a case: design, netlist, SPEF and SDC
# ----------------------------------------------------------------------------

from pathlib import Path

from chops import kit
from chops.cases import sdc, spef
from chops.cases.definitions import CASES
from chops.cases.netlist import NetlistError, add_near_loads, read_design, yosys
from chops.liberty.reader import read_cells, read_header, split_library

ROOT = Path(__file__).resolve().parents[2]
OWN_LIBERTY = ROOT / "liberty"


def design_text(case):
    """Verilog of a structural case: ports, wires and kit cells by name."""
    banner = f"// {case.name}    written by chops.cases (python -m chops cases)\n\n"
    if not case.structural:
        return banner + case.rtl
    ports = list(case.inputs) + list(case.ties) + list(case.outputs)
    nets = sorted({net for instance in case.instances for net in instance.pins.values()} - set(ports))
    lines = [banner + f"module {case.name} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in list(case.inputs) + list(case.ties)]
    lines += [f"  output {port};" for port in case.outputs]
    lines += [f"  wire {net};" for net in nets]
    lines.append("")
    for instance in case.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _pin_name(pin):
    return pin.name if pin.is_port else f"{pin.instance}/{pin.name}"


def _node(pin):
    return pin.name if pin.is_port else f"{pin.instance}:{pin.name}"


def _root(net, line):
    """The driver at the start of a line; a bus names it, and its other drivers are placed."""
    if len(net.drivers) == 1:
        if line.root is not None:
            raise NetlistError(f"line of net {net.name} names a root, but the net has one driver")
        return net.driver, []
    by_name = {_pin_name(pin): pin for pin in net.drivers}
    if line.root not in by_name:
        raise NetlistError(f"net {net.name} has {len(net.drivers)} drivers, and its line names "
                           f"{line.root or 'no root'} among them")
    return by_name[line.root], [pin for name, pin in by_name.items() if name != line.root]


def _ordered(net, line, placed=()):
    by_name = {_pin_name(pin): pin for pin in list(net.receivers) + list(placed)}
    unknown = [name for name in line.order if name not in by_name]
    if unknown:
        raise NetlistError(f"line of net {net.name} names {unknown[0]}, which is not one of its receivers")
    rest = sorted((pin for name, pin in by_name.items() if name not in line.order),
                  key=lambda pin: (pin.is_port, not (pin.instance or "").startswith("near_"), _pin_name(pin)))
    return [by_name[name] for name in line.order] + rest


def _connection(pin, driver):
    if pin.is_port:
        return spef.Connection(_node(pin), "P", "I" if driver else "O", pin.cell)
    return spef.Connection(_node(pin), "I", "O" if driver else "I", pin.cell)


def spef_net(net, line):
    """A net as a line of equal pi segments, a near receiver after the first segment and the far
    one at the end; further receivers are spread over the nodes between. The further drivers of
    a bus sit on the line like receivers."""
    root, placed = _root(net, line)
    receivers = _ordered(net, line, placed)
    segments = max(line.segments, len(receivers), 2)
    nodes = [_node(root)] + [f"{net.name}:{k}" for k in range(1, segments + 1)]
    if len(receivers) == 1:
        places = [segments]
    else:
        places = [1 + round(k * (segments - 1) / (len(receivers) - 1)) for k in range(len(receivers))]
    for pin, place in zip(receivers, places):
        nodes[place] = _node(pin)

    resistance = line.ohms / segments
    capacitance = line.farads / segments
    caps = {node: 0.0 for node in nodes}
    resistors = []
    for first, second in zip(nodes, nodes[1:]):
        caps[first] += capacitance / 2
        caps[second] += capacitance / 2
        resistors.append((first, second, resistance))

    connections = [_connection(root, True)] + [_connection(pin, pin in placed) for pin in receivers]
    return spef.Net(net.name, sum(caps.values()), connections, caps, resistors)


def _liberty(case, corner):
    if case.library == "own":
        return OWN_LIBERTY / f"chops_{corner}.lib"
    return kit.kit_liberty(corner)


def foreign_cells(design, liberty):
    """Cells of a design that a Liberty file does not hold."""
    _, cells = split_library(Path(liberty).read_text())
    return sorted({cell for cell, _ in design.instances.values()} - set(cells))


def check_buses(case, design, liberty):
    """Every driver of a bus must be a three-state output."""
    cells = read_cells(liberty, sorted({pin.cell for bus in case.buses for pin in design.nets[bus].drivers}))
    for bus in case.buses:
        for pin in design.nets[bus].drivers:
            info = cells[pin.cell].pins.get(pin.name)
            if info is None or not info.three_state:
                raise NetlistError(f"{case.name}: bus {bus} is driven by {pin.instance}/{pin.name}, "
                                   f"which is not a three-state output")


def write_case(case, target, build, corner="tt"):
    """Files of one case in target; Yosys's work files go to build."""
    target, build = Path(target), Path(build)
    target.mkdir(parents=True, exist_ok=True)
    build.mkdir(parents=True, exist_ok=True)
    liberty = _liberty(case, corner)
    (target / "design.v").write_text(design_text(case))

    # Mapping and near loads
    raw, loaded, final = build / "mapped.json", build / "loaded.json", build / "final.json"
    script = "structural.tcl" if case.structural else "rtl.tcl"
    yosys(script, build, f"{case.name}_map", shared=case.buses, liberty=liberty,
          design=(target / "design.v").resolve(), top=case.name, json=raw.resolve())
    added, source = [], raw
    if not case.structural:
        added, source = add_near_loads(raw, loaded, case.name, constant=set(case.ties)), loaded
    yosys("netlist.tcl", build, f"{case.name}_netlist", shared=case.buses, json=source.resolve(),
          top=case.name, netlist=(target / "netlist.v").resolve(), final=final.resolve())
    design = read_design(final, case.name, case.buses)
    if case.buses:
        check_buses(case, design, liberty)
    if case.library == "own":
        foreign = foreign_cells(design, liberty)
        if foreign:
            raise NetlistError(f"{case.name}: Yosys chose {foreign[0]}, which {liberty} does not hold")

    # Every net that switches needs a near and a far receiver
    for net in design.nets.values():
        if net.name not in case.ties and len(net.receivers) < 2:
            raise NetlistError(f"{case.name}: net {net.name} has {len(net.receivers)} receiver(s), "
                               f"not a near and a far one")
    unknown = sorted(set(case.lines) - set(design.nets))
    if unknown:
        raise NetlistError(f"{case.name}: a line is given for {unknown[0]}, which is not a net")

    nets = [spef_net(net, case.lines.get(name, case.line)) for name, net in design.nets.items()]
    ports = {port: "I" if direction == "input" else "O" for port, direction in design.ports.items()}
    (target / f"{case.name}.spef").write_text(spef.write(case.name, ports, nets))
    header = read_header(kit.kit_liberty(corner))
    (target / f"{case.name}.sdc").write_text(sdc.write(case, design, header))
    return design, added


def write_all(names, root="tests/cases", build="build/cases", corner="tt"):
    written = {}
    for name in names or CASES:
        if name not in CASES:
            raise NetlistError(f"unknown case {name} (known: {', '.join(CASES)})")
        written[name] = write_case(CASES[name], Path(root) / name, Path(build) / name / "yosys", corner)
    return written
