# ----------------------------------------------------------------------------
# generate.py    Write a case: design, netlist, SPEF and SDC
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

from chops import kit
from chops.cases import rules, sdc, spef
from chops.cases.definitions import CASES, FF, SLOWEST, Line, tied_cell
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
    """Files of one case in target, and its design and added near loads; Yosys's work files go to
    build."""
    design, added, _, _ = write_checked(case, target, build, corner)
    return design, added


def write_checked(case, target, build, corner="tt"):
    """A case written as write_case does, with the case as written and the generator's fix-ups. A
    drawn case is first brought within the kit's limits, and its written files are timed once more
    and refused on any pin past them."""
    fixes = []
    if case.within_rules:
        case, fixes = repair(case, Path(build) / "rules", corner)
    design, added = write_files(case, target, build, corner)
    if case.within_rules:
        rules.check(target, Path(build) / "rules" / "final", corner, case.name)
    return design, added, case, fixes


def write_files(case, target, build, corner="tt"):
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
    """Every named case written under root, as write_checked gives it, by name."""
    written = {}
    for name in names or CASES:
        if name not in CASES:
            raise NetlistError(f"unknown case {name} (known: {', '.join(CASES)})")
        written[name] = write_checked(CASES[name], Path(root) / name, Path(build) / name / "yosys", corner)
    return written


# ----------------------------------------------------------------------------
# Kit limits of a drawn case
# ----------------------------------------------------------------------------

# Buffer of a split net, and the stub line and load of a driver whose whole net moves behind one
BUFFER     = "nand2_1"
STUB_LINE  = Line(50.0, 2 * FF)
STUB_LOAD  = "inv_1"
MAX_PASSES = 12


def repair(case, build, corner="tt"):
    """The case with every pin within the kit's max_transition and max_capacitance: it is written
    and timed in OpenSTA on the kit Liberty, and each net that holds a named pin is split behind a
    buffer, until OpenSTA names none. A net whose driver's input net is named waits for that net,
    whose slew it inherits. Returns the case and one line per fix-up."""
    fixes = []
    for number in range(MAX_PASSES):
        folder = Path(build) / f"pass_{number}"
        design, _ = write_files(case, folder / case.name, folder / "yosys", corner)
        found = rules.violators(folder / case.name, folder, corner)
        if not found:
            return case, fixes
        named = {}
        for item in found:
            named.setdefault(_net_of(design, item.pin), []).append(item)
        for net in sorted(named):
            if _upstream(case, design, net) in named:
                continue
            case, text = fix(case, design, net, len(fixes) + 1)
            fixes.append(f"{text}, for {', '.join(item.text() for item in named[net])}")
    raise rules.RulesError(f"case {case.name}: pins past the kit's limits remain after {MAX_PASSES} passes of "
                           f"fix-ups: {'; '.join(item.text() for item in found)}")


def _pin_text(pin):
    return pin.name if pin.is_port else f"{pin.instance}/{pin.name}"


def _net_of(design, pin):
    for net in design.nets.values():
        if pin in [_pin_text(item) for item in net.drivers + net.receivers]:
            return net.name
    raise rules.RulesError(f"{design.top}: OpenSTA names pin {pin}, which is on no net of the design")


def _upstream(case, design, net):
    """The one switching input net of a net's driver, or None."""
    driver = design.nets[net].driver
    if driver.is_port:
        return None
    found = [other.name for other in design.nets.values() if other.name not in case.ties
             and any(pin.instance == driver.instance for pin in other.receivers)]
    return found[0] if len(found) == 1 else None


def _share(line, receivers, total, order):
    """Part of a line in proportion to its receivers, of at least two segments."""
    share = receivers / total
    return Line(line.ohms * share, line.farads * share, max(2, round(line.segments * share)), tuple(order))


def fix(case, design, net, number):
    """One fix-up of a named net. A net of three or more receivers is split: the driver keeps the
    near half of them, and a buffer at the end of its part of the line takes the far half on the
    rest of the line. A net of two receivers moves whole behind a buffer, and the driver then
    drives only the buffer and a stub load on the lightest line."""
    line = case.lines.get(net, case.line)
    order = list(line.order)
    receivers = sorted(_pin_text(pin) for pin in design.nets[net].receivers)
    if sorted(order) != receivers:
        raise rules.RulesError(f"{case.name}: the line of net {net} does not order its receivers {receivers}")
    driver = design.nets[net].driver
    buffer, fresh = f"b{number}", f"m{number}"
    if len(order) >= 3:
        kept = max(1, min(len(order) // 2, len(order) - 2))
        near, far = order[:kept], order[kept:]
        text = f"{buffer} ({BUFFER}) takes {len(far)} of the {len(order)} receivers of net {net}"
    else:
        near, far = [], order
        text = f"{buffer} ({BUFFER}) takes net {net} whole, its driver left with a stub and {STUB_LOAD} s{number}"

    # The driver's part keeps the net's name unless the far part holds an output port
    port_far = any(name in design.ports for name in far)
    if port_far and driver.is_port:
        raise rules.RulesError(f"{case.name}: net {net} runs from an input to an output port, so no buffer "
                               f"can split it")
    driver_net, buffer_net = (fresh, net) if port_far else (net, fresh)
    arc = SLOWEST[BUFFER][0]
    buffer_cell, ties = tied_cell(buffer, BUFFER, arc, driver_net, buffer_net)
    moves = {name: buffer_net for name in far} | {name: driver_net for name in near}
    moves[_pin_text(driver)] = driver_net
    instances = [dataclasses.replace(instance, pins={pin: moves.get(f"{instance.name}/{pin}", other)
                                                      for pin, other in instance.pins.items()})
                 for instance in case.instances] + [buffer_cell]

    lines = {name: value for name, value in case.lines.items() if name != net}
    buffer_pin = f"{buffer}/{arc[0]}"
    if near:
        lines[driver_net] = _share(line, len(near), len(order), near + [buffer_pin])
        lines[buffer_net] = _share(line, len(far), len(order), far)
    else:
        load, _ = tied_cell(f"s{number}", STUB_LOAD, SLOWEST[STUB_LOAD][0], driver_net)
        instances.append(load)
        lines[driver_net] = dataclasses.replace(STUB_LINE, order=(buffer_pin, f"s{number}/A"))
        lines[buffer_net] = line
    return dataclasses.replace(case, instances=tuple(instances), lines=lines, ties=case.ties | ties), text
