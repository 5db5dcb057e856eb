# ----------------------------------------------------------------------------
# constants.py    Side inputs as netlist constants, and the leak
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

from chops import kit, tables
from chops.cases import constraints
from chops.cases import spef as spef_reader
from chops.cases.netlist import spef_node, split_pin
from chops.liberty.reader import read_header
from chops.sta.runner import StaError

FOLDER = "constants"
OPEN_FOLDER = "without_false_paths"
LEAK_COLUMNS = ("leak_delay_ps", "leak_slew_ps")
ROW_KEY = ("path", "row", "from_pin", "to_pin", "from_edge", "to_edge")

# Lines of a tied port that go with the port
TIED_COMMANDS = ("set_input_delay", "set_input_transition", "set_case_analysis")


class ConstantsError(StaError):
    pass


def canonical(path):
    """Whether an SDC is OpenSTA's own form, which names its design first."""
    try:
        return any(line.split()[:1] == ["current_design"] for line in Path(path).read_text().splitlines())
    except OSError:
        return False


def settings(sdc_path, corner):
    """The SDC's settings in the units of the corner's kit Liberty, in chops's form or OpenSTA's."""
    header = read_header(kit.kit_liberty(corner))
    try:
        return constraints.read(sdc_path, header.time_scale, header.capacitance_scale,
                                canonical=canonical(sdc_path))
    except constraints.ConstraintError as error:
        raise ConstantsError(str(error)) from None


# ============================================================================
# Netlist
# ============================================================================

MODULE = re.compile(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;", re.S)


def _named(name):
    """A net name as an identifier, not as part of a longer one or a pin after its dot."""
    tail = r"(?![\w$])" if name.endswith("]") else r"(?![\w$\[])"
    return re.compile(r"(?<![\w$\\.])" + re.escape(name) + tail)


def _pin_constant(body, pin, level, case):
    """The body with one instance pin, given as u2/B, on a constant."""
    instance, _, name = pin.rpartition("/")
    start = re.search(r"(?<![\w$\\])" + re.escape(instance) + r"\s*\(", body)
    if start is None:
        raise ConstantsError(f"case {case}: tied pin {pin} names no instance of the netlist")
    end = body.find(");", start.end())
    block, count = re.subn(r"\.(" + re.escape(name) + r")\s*\(\s*[^()]*?\s*\)", f".{name}(1'b{level})",
                           body[start.end():end], count=1)
    if count != 1:
        raise ConstantsError(f"case {case}: instance {instance} has no connection of pin {name}")
    return body[:start.end()] + block + body[end:]


def netlist(text, ties, case, top=None, pin_ties=None):
    """The netlist with each tied net and pin a constant. A scalar tied port leaves the module, and
    every pin on its net is tied to 1'b0 or 1'b1. A tied bus bit keeps its place in the bus and is
    left unconnected. A pin held by case analysis is tied alone."""
    top = top or case
    modules = [name for name, _ in MODULE.findall(text)]
    if modules.count(top) != 1:
        raise ConstantsError(f"case {case}: the netlist holds modules {modules}, not the one module {top}")
    match = next(found for found in MODULE.finditer(text) if found.group(1) == top)
    ports = [port.strip() for port in match.group(2).split(",")]
    close = re.compile(r"\bendmodule\b").search(text, match.end())
    end = close.start() if close else len(text)
    body, rest = text[match.end():end], text[end:]

    for name, level in sorted(ties.items()):
        connection = re.compile(r"\.(\w+)\(\s*" + re.escape(name) + r"\s*\)")
        body = connection.sub(lambda pin: f".{pin.group(1)}(1'b{level})", body)
        if "[" in name:
            continue
        if ports.count(name) != 1:
            raise ConstantsError(f"case {case}: tied port {name} is not a port of module {top}")
        ports.remove(name)
        declarations = re.compile(r"^[ \t]*(input|wire)[ \t]+" + re.escape(name) + r"[ \t]*;[ \t]*\n", re.M)
        kinds = declarations.findall(body)
        if kinds.count("input") != 1 or kinds.count("wire") > 1:
            raise ConstantsError(f"case {case}: tied port {name} is not declared as one scalar input")
        body = declarations.sub("", body)

    for pin, level in sorted((pin_ties or {}).items()):
        if "/" in split_pin(pin)[0]:
            raise ConstantsError(f"case {case}: tied pin {pin} lies below the top module, and the constants "
                                 f"timing ties pins of the top module only")
        body = _pin_constant(body, pin, level, case)

    head = text[:match.start()] + f"module {top}({', '.join(ports)});" + body
    written = head + rest

    # No tied net may be named anywhere in the top module once its pins are constants
    first = text[:match.start()].count("\n")
    for number, line in enumerate(head.splitlines()[first:], first + 1):
        for name in ties:
            if _named(name).search(line):
                raise ConstantsError(f"case {case}: tied net {name} is still named on line {number} of the "
                                     f"constants netlist ({line.strip()})")
    return written


# ============================================================================
# Parasitics and constraints
# ============================================================================

def _name_map(text):
    """Names of a SPEF's *NAME_MAP by index (*12)."""
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["*NAME_MAP"]:
            inside = True
        elif inside and len(words) == 2 and re.fullmatch(r"\*\d+", words[0]):
            found[words[0]] = spef_reader._unescape(words[1])
        elif inside and words:
            inside = False
    return found


def spef(text, ties, case, pin_ties=None):
    """The SPEF without the *PORTS lines and *D_NET blocks of the tied nets, every other line kept.
    A coupling capacitor to a tied net becomes ground capacitance of its own node, as OpenSTA takes
    it. A pin held alone leaves its net's connections, and its node stays in the net's tree under
    an internal name."""
    names = _name_map(text)

    def name(token):
        head, colon, tail = token.partition(":")
        return names.get(head, spef_reader._unescape(head)) + colon + tail

    moved = {}
    for number, pin in enumerate(sorted(pin_ties or {}), 1):
        moved[spef_node(pin)] = number

    kept, section, dropping, net, caps = [], None, False, None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["*D_NET"]:
            net = name(words[1]) if len(words) > 1 else None
            dropping = net in ties
            if dropping and kept and not kept[-1].strip():
                kept.pop()
        if dropping:
            if words[:1] == ["*END"]:
                dropping = False
            continue
        if words and words[0].startswith("*") and not words[0][1:].isdigit() and words[0] not in ("*P", "*I",
                                                                                                   "*N"):
            if section == "*CAP" and caps is not None:
                kept += caps.lines()
                caps = None
            section = words[0]
            if section == "*CAP":
                caps = _Caps()
        elif section == "*PORTS" and words and name(words[0]) in ties:
            continue
        elif section == "*CONN" and words[:1] == ["*I"] and len(words) > 1 and name(words[1]) in moved:
            continue
        elif section == "*CAP" and words and words[0].isdigit():
            nodes = [name(word) for word in words[1:-1]]
            nodes = [f"{net}:{1000000 + moved[node]}" if node in moved else node for node in nodes]
            if len(nodes) == 2 and coupled_to(nodes[1], ties):
                nodes = nodes[:1]
            elif len(nodes) == 2 and coupled_to(nodes[0], ties):
                nodes = nodes[1:]
            caps.add(nodes, words[-1])
            continue
        elif section == "*RES" and len(words) == 4 and words[0].isdigit():
            nodes = [name(word) for word in words[1:3]]
            nodes = [f"{net}:{1000000 + moved[node]}" if node in moved else node for node in nodes]
            line = " ".join([words[0]] + nodes + [words[3]])
        kept.append(line)
    if dropping:
        raise ConstantsError(f"case {case}: SPEF net block has no *END")
    written = "\n".join(kept) + "\n"

    # Same nets and ports less the tied ones
    try:
        before, after = spef_reader.parse(text, f"{case} SPEF"), spef_reader.parse(written, f"{case} constants SPEF")
    except spef_reader.SpefError as error:
        raise ConstantsError(f"case {case}: {error}") from None
    for what, old, new in (("net", before.nets, after.nets), ("port", before.ports, after.ports)):
        expected = sorted(name for name in old if name not in ties)
        if sorted(new) != expected:
            raise ConstantsError(f"case {case}: the constants SPEF holds {what}s {sorted(new)}, not {expected}")
    return written


def coupled_to(node, ties):
    """Whether a SPEF node lies on one of the tied nets, which are ports named as their nets."""
    return node in ties or node.partition(":")[0] in ties


class _Caps:
    """The *CAP lines of one net, with the ground capacitance of a node given once."""

    def __init__(self):
        self.entries = []

    def add(self, nodes, value):
        if len(nodes) == 1:
            for entry in self.entries:
                if entry[0] == nodes:
                    entry[1] = f"{float(entry[1]) + float(value):.12g}"
                    return
        self.entries.append([nodes, value])

    def lines(self):
        return [" ".join([str(number)] + nodes + [value]) for number, (nodes, value) in enumerate(self.entries, 1)]


def _sdc_lines(text, drop):
    kept = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and drop(words[0], line, number):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def sdc(text, ties, case, pin_ties=None):
    """The SDC without the tied ports' delay, transition and case analysis lines, and without the
    case analysis of the pins that became constants."""
    def tied(command, line, number):
        objects = constraints.OBJECT.findall(line)
        if command == "set_case_analysis" and any(kind == "pins" and name in (pin_ties or {})
                                                  for kind, name in objects):
            return True
        named = [name for kind, name in objects if kind == "ports" and name in ties]
        if named and command not in TIED_COMMANDS:
            raise ConstantsError(f"case {case}: SDC line {number} names tied port {named[0]} in {command}")
        return bool(named)

    return _sdc_lines(text, tied)


def without_false_paths(text):
    """The SDC with its set_false_path lines left out."""
    return _sdc_lines(text, lambda command, line, number: command == "set_false_path")


def _check_sdc(before_path, after_path, case, corner, expected):
    """Settings of a rewritten SDC against its source: those in expected as given, the rest unchanged."""
    header = read_header(kit.kit_liberty(corner))
    try:
        before, after = (constraints.read(path, header.time_scale, header.capacitance_scale,
                                          canonical=canonical(path))
                         for path in (before_path, after_path))
    except constraints.ConstraintError as error:
        raise ConstantsError(f"case {case}: {error}") from None
    expected = {name: value(before) for name, value in expected.items()}
    for name in ("clock", "input_delays", "output_delays", "transitions", "loads", "ties", "false_paths", "pin_ties"):
        wanted = expected.get(name, getattr(before, name))
        if getattr(after, name) != wanted:
            raise ConstantsError(f"case {case}: {after_path} holds {name} {getattr(after, name)}, not {wanted}")


# ============================================================================
# Files
# ============================================================================

def _fresh(folder):
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def _text(path, case):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ConstantsError(f"case {case}: {path} cannot be read ({error})") from None


def held_off(parasitics, ties):
    """Ties that stay on their ports: those of a cell whose every input is tied and whose output
    shares its net with another driver, by instance, as (net, ports)."""
    inputs = {}
    for net in parasitics.nets.values():
        for connection in net.connections:
            if connection.kind == "I" and connection.direction == "I":
                inputs.setdefault(connection.name.split(":")[0], set()).add(net.name)
    found = {}
    for net in parasitics.nets.values():
        drivers = [connection for connection in net.connections
                   if connection.kind == "I" and connection.direction == "O"]
        if len(drivers) < 2:
            continue
        for driver in drivers:
            instance = driver.name.split(":")[0]
            nets = inputs.get(instance, set())
            if nets and nets <= set(ties):
                found[instance] = (net.name, tuple(sorted(nets)))
    return found


def write(case, inputs, ties, folder, corner, pin_ties=None, top=None):
    """Netlist, SPEF and SDC of the case with its side inputs, on ports and on pins, as netlist
    constants, and the ties that stay on ports by instance.

    In OpenSTA 3.1.0 a bus driver whose every input is a netlist constant has no slew, and the
    receivers of the bus then read a slew of zero (u11/A of tristate_a0 at 0 ps, 243.6 ps with
    port ties). The ties of such a driver therefore stay on their ports with their case analysis,
    and its own leak is not measured."""
    folder = _fresh(folder)
    try:
        parasitics = spef_reader.read(inputs["SPEF"])
    except (OSError, spef_reader.SpefError) as error:
        raise ConstantsError(f"case {case}: {error}") from None
    kept = held_off(parasitics, ties)
    on_ports = {port for _, ports in kept.values() for port in ports}
    constant = {port: level for port, level in ties.items() if port not in on_ports}
    pins = {pin: level for pin, level in (pin_ties or {}).items() if pin.rpartition("/")[0] not in kept}

    written = {
        "netlist": folder / "netlist.v",
        "SDC":     folder / f"{case}.sdc",
        "SPEF":    folder / f"{case}.spef",
    }
    written["netlist"].write_text(netlist(_text(inputs["netlist"], case), constant, case, top, pins))
    written["SPEF"].write_text(spef(_text(inputs["SPEF"], case), constant, case, pins))
    written["SDC"].write_text(sdc(_text(inputs["SDC"], case), constant, case, pins))

    def untied(table, held):
        return lambda settings: {port: value for port, value in getattr(settings, table).items()
                                 if port not in held}

    _check_sdc(inputs["SDC"], written["SDC"], case, corner,
               {"ties": untied("ties", constant), "transitions": untied("transitions", constant),
                "input_delays": untied("input_delays", constant), "pin_ties": untied("pin_ties", pins)})
    return written, kept


def write_open(case, inputs, folder, corner):
    """The case's own netlist and SPEF with an SDC that leaves out the false paths."""
    folder = _fresh(folder)
    written = dict(inputs, SDC=folder / f"{case}.sdc")
    written["SDC"].write_text(without_false_paths(_text(inputs["SDC"], case)))
    _check_sdc(inputs["SDC"], written["SDC"], case, corner, {"false_paths": lambda settings: ()})
    return written


# ============================================================================
# Leak
# ============================================================================

def leak(port_rows, constant_rows, case):
    """Each row with the change in delay and slew from the netlist constants to the port ties.
    Both timings must hold the same rows of the same paths."""
    port_paths = list(dict.fromkeys(row["path"] for row in port_rows))
    constant_paths = list(dict.fromkeys(row["path"] for row in constant_rows))
    if sorted(port_paths) != sorted(constant_paths):
        raise ConstantsError(f"case {case}: paths {port_paths} with port ties and {constant_paths} with "
                             f"netlist constants")

    constant_by_row = {}
    for row in constant_rows:
        constant_by_row[row["path"], row["row"]] = row
    if len(constant_by_row) != len(constant_rows):
        raise ConstantsError(f"case {case}: the constants timing holds a row number twice")
    found = []
    for row in port_rows:
        other = constant_by_row.pop((row["path"], row["row"]), None)
        arc = f"{row['from_pin']} {row['from_edge']} -> {row['to_pin']} {row['to_edge']}"
        if other is None:
            raise ConstantsError(f"case {case}: path {row['path']} row {row['row']} ({arc}) has no row "
                                 f"in the constants timing")
        if any(other[column] != row[column] for column in ROW_KEY):
            raise ConstantsError(f"case {case}: path {row['path']} row {row['row']} is {arc} with port ties and "
                                 f"{other['from_pin']} {other['from_edge']} -> {other['to_pin']} "
                                 f"{other['to_edge']} with netlist constants")
        found.append(dict(row, leak_delay_ps=row["delay_ps"] - other["delay_ps"],
                          leak_slew_ps=row["slew_ps"] - other["slew_ps"]))
    if constant_by_row:
        path, number = next(iter(constant_by_row))
        raise ConstantsError(f"case {case}: path {path} row {number} of the constants timing has no row "
                             f"with port ties")
    return found


def leak_summary(rows, case):
    """Median and worst size of the leak in delay and slew over the case's cell arcs, each arc once."""
    arcs = {}
    for row in rows:
        if row["kind"] == "cell":
            arcs.setdefault((row["from_pin"], row["from_edge"], row["to_pin"], row["to_edge"]), row)
    if not arcs:
        raise ConstantsError(f"case {case}: no cell arc to take the leak of")

    summary = {"case": case, "arcs": len(arcs)}
    for figure in ("delay", "slew"):
        column = f"leak_{figure}_ps"
        sized = [(tables.number(row, column, ConstantsError, f"case {case} path {row['path']} row {row['row']}"),
                  row) for row in arcs.values()]
        summary[f"{figure}_median_ps"] = tables.median([abs(value) for value, _ in sized],
                                                       f"{figure} leaks of {case}", ConstantsError)
        value, row = tables.greatest(sized, lambda item: (abs(item[0]), item[1]["from_pin"], item[1]["to_pin"],
                                                          item[1]["from_edge"], item[1]["to_edge"]),
                                     f"{figure} leaks of {case}", ConstantsError)
        summary[f"{figure}_worst_ps"] = value
        summary[f"{figure}_worst_at"] = f"{row['from_pin']} {row['from_edge']} -> {row['to_pin']} {row['to_edge']}"
    return summary


def leak_text(summary):
    return (f"case-analysis leak over {summary['arcs']} cell arcs: delay median {summary['delay_median_ps']:.2f} ps, "
            f"worst {summary['delay_worst_ps']:+.2f} ps at {summary['delay_worst_at']}, slew median "
            f"{summary['slew_median_ps']:.2f} ps, worst {summary['slew_worst_ps']:+.2f} ps at "
            f"{summary['slew_worst_at']}")
