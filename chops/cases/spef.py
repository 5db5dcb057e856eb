# ----------------------------------------------------------------------------
# spef.py    SPEF writer, reader and RC tree
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

PREFIX = {"F": 1e-15, "P": 1e-12, "N": 1e-9, "U": 1e-6, "M": 1e-3, "K": 1e3, "": 1.0}
BASE = {"T_UNIT": "S", "C_UNIT": "F", "R_UNIT": "OHM", "L_UNIT": "HENRY"}
HEADER_KEYS = ("SPEF", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DESIGN_FLOW", "DIVIDER",
               "DELIMITER", "BUS_DELIMITER", "T_UNIT", "C_UNIT", "R_UNIT", "L_UNIT", "POWER_NETS", "GROUND_NETS")

# Attributes after a connection's direction, by the number of values each takes
ATTRIBUTES = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}


class SpefError(ValueError):
    pass


@dataclass
class Connection:
    name: str
    kind: str
    direction: str
    cell: str = None


@dataclass
class Net:
    """A net's pins, ground capacitance by node, resistors, and coupling capacitors as (own node,
    other net's node, farads). A net that the SPEF does not hold is pins only, every pin on one
    node."""
    name: str
    total: float
    connections: list = field(default_factory=list)
    caps: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)
    couplings: list = field(default_factory=list)
    pins_only: bool = False

    @property
    def grounded(self):
        """Capacitance to ground by node, with each coupling capacitor counted at its own node, as
        it is to a quiet net."""
        found = dict(self.caps)
        for node, _, farads in self.couplings:
            found[node] = found.get(node, 0.0) + farads
        return found

    @property
    def drivers(self):
        return [c for c in self.connections
                if (c.kind == "I" and c.direction == "O") or (c.kind == "P" and c.direction == "I")]

    @property
    def driver(self):
        drivers = self.drivers
        if len(drivers) != 1:
            raise SpefError(f"net {self.name} has {len(drivers)} drivers")
        return drivers[0]

    @property
    def receivers(self):
        drivers = self.drivers
        if not drivers:
            raise SpefError(f"net {self.name} has 0 drivers")
        return [c for c in self.connections if c not in drivers]

    def tree(self, root=None):
        """RC tree from the one driver, or from the named driver of a bus."""
        if root is None:
            return RcTree(self, self.driver.name)
        if root not in [c.name for c in self.drivers]:
            raise SpefError(f"net {self.name} has no driver {root}")
        return RcTree(self, root)


@dataclass
class Spef:
    design: str
    header: dict
    ports: dict
    nets: dict


# ----------------------------------------------------------------------------
# RC tree
# ----------------------------------------------------------------------------

class RcTree:
    """A net's resistors as a tree rooted at its driver, with the ground capacitance of every node."""

    def __init__(self, net, root):
        self.net = net
        self.root = root
        neighbours = {}
        for first, second, ohms in net.resistors:
            neighbours.setdefault(first, []).append((second, ohms))
            neighbours.setdefault(second, []).append((first, ohms))
        self.parent = {root: (None, 0.0)}
        self.order = [root]
        for node in self.order:
            for other, ohms in sorted(neighbours.get(node, [])):
                if other not in self.parent:
                    self.parent[other] = (node, ohms)
                    self.order.append(other)
        nodes = set(neighbours) | set(net.grounded) | {c.name for c in net.connections}

        # Every pin of a net without resistors sits on its driver's node
        self.alias = {node: root for node in nodes - {root}} if net.pins_only else {}
        unreached = sorted(nodes - set(self.parent) - set(self.alias))
        if unreached:
            raise SpefError(f"net {net.name}: node {unreached[0]} is not connected to the driver {root}")
        if len(net.resistors) != len(self.order) - 1:
            raise SpefError(f"net {net.name}: the resistors form a loop")
        grounded = net.grounded
        self.caps = {node: grounded.get(node, 0.0) for node in self.order}
        for node, place in self.alias.items():
            self.caps[place] += grounded.get(node, 0.0)

    def place(self, node):
        """The tree node that a SPEF node sits on."""
        return self.alias.get(node, node)

    def downstream(self, extra=None):
        """Capacitance at and below every node; extra adds load capacitance by node."""
        total = {node: self.caps[node] + (extra or {}).get(node, 0.0) for node in self.order}
        for node in reversed(self.order[1:]):
            total[self.parent[node][0]] += total[node]
        return total

    def elmore(self, node, extra=None):
        """Elmore delay from the root to a node in seconds, for SI resistance and capacitance."""
        node = self.place(node)
        if node not in self.parent:
            raise SpefError(f"net {self.net.name} has no node {node}")
        below = self.downstream(extra)
        delay = 0.0
        while node != self.root:
            parent, ohms = self.parent[node]
            delay += ohms * below[node]
            node = parent
        return delay


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def _value(number):
    return f"{number:.6g}"


def write(design, ports, nets, program="chops.cases", version="1"):
    """SPEF text in fF, Ohm and ps. ports maps a name to I or O; each net gives connections,
    ground capacitances by node in farads and resistors as (node, node, ohms)."""
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE "undated"',
        '*VENDOR "chops"',
        f'*PROGRAM "{program}"',
        f'*VERSION "{version}"',
        '*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
    ]
    lines += [f"{name} {direction}" for name, direction in ports.items()]
    for net in nets:
        total = sum(net.grounded.values())
        lines += ["", f"*D_NET {net.name} {_value(total / 1e-15)}", "", "*CONN"]
        for connection in net.connections:
            text = f"*{connection.kind} {connection.name} {connection.direction}"
            if connection.cell:
                text += f" *D {connection.cell}"
            lines.append(text)
        lines += ["", "*CAP"]
        lines += [f"{number} {node} {_value(farads / 1e-15)}"
                  for number, (node, farads) in enumerate(net.caps.items(), 1)]
        lines += [f"{number} {node} {other} {_value(farads / 1e-15)}"
                  for number, (node, other, farads) in enumerate(net.couplings, len(net.caps) + 1)]
        lines += ["", "*RES"]
        lines += [f"{number} {first} {second} {_value(ohms)}"
                  for number, (first, second, ohms) in enumerate(net.resistors, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _unit(fields, number, key):
    if len(fields) != 3:
        raise SpefError(f"line {number}: *{key} needs a value and a unit")
    match = re.fullmatch(r"([FPNUMK]?)" + BASE[key], fields[2].upper())
    if not match:
        raise SpefError(f"line {number}: unit {fields[2]} of *{key} is not understood")
    try:
        return float(fields[1]) * PREFIX[match.group(1)]
    except ValueError:
        raise SpefError(f"line {number}: *{key} value {fields[1]} is not a number") from None


def _number(text, number):
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"line {number}: {text} is not a number") from None
    if value < 0.0:
        raise SpefError(f"line {number}: {text} is negative")
    return value


def read(path):
    with open(path) as handle:
        return parse(handle.read(), str(path))


def _unescape(name):
    """A SPEF name as the netlist gives it: a backslash only escapes the character after it."""
    return re.sub(r"\\(.)", r"\1", name)


class _Names:
    """Names of the *NAME_MAP, resolved in nodes such as *12, *12:A and *12:3."""

    def __init__(self):
        self.map = {}

    def add(self, fields, number):
        if len(fields) != 2 or not re.fullmatch(r"\*\d+", fields[0]):
            raise SpefError(f"line {number}: name map entry is not *INDEX NAME")
        if fields[0] in self.map:
            raise SpefError(f"line {number}: name map index {fields[0]} is given twice")
        self.map[fields[0]] = _unescape(fields[1])

    def name(self, text, number):
        head, colon, tail = text.partition(":")
        if head.startswith("*"):
            if head not in self.map:
                raise SpefError(f"line {number}: {head} is not in the name map")
            head = self.map[head]
        else:
            head = _unescape(head)
        return head + colon + tail


def _connection(fields, names, number):
    """A *P or *I line: name, direction, and attributes of which only the cell (*D) is kept."""
    if len(fields) < 3 or fields[2] not in ("I", "O", "B"):
        raise SpefError(f"line {number}: connection not understood")
    cell, position = None, 3
    while position < len(fields):
        width = ATTRIBUTES.get(fields[position])
        values = fields[position + 1:position + 1 + (width or 0)]
        if width is None or len(values) != width:
            raise SpefError(f"line {number}: connection not understood")
        if fields[position] == "*D":
            cell = values[0]
        else:
            for value in values:
                _number(value.lstrip("-"), number)
        position += 1 + width
    return Connection(names.name(fields[1], number), fields[0][1], fields[2], cell)


def _own(net, node):
    """Whether a node belongs to a net: one of its pins, or an internal node named after it."""
    return node == net.name or node.partition(":")[0] == net.name or any(c.name == node for c in net.connections)


def parse(text, source="<spef>"):
    """Header with its units, *NAME_MAP, *PORTS, and *D_NET with *CONN, *CAP (to ground and
    coupling), *RES and *END."""
    header, ports, nets = {}, {}, {}
    scale, names = {}, _Names()
    section, net = "header", None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        fields = line.split()
        keyword = fields[0][1:] if fields[0].startswith("*") and not fields[0][1:].isdigit() else None
        try:
            if keyword in HEADER_KEYS and section == "header":
                if keyword in BASE:
                    scale[keyword] = _unit(fields, number, keyword)
                header[keyword] = " ".join(fields[1:]).strip('"')
            elif keyword == "NAME_MAP" and section == "header":
                section = "names"
            elif section == "names" and keyword is None and fields[0].startswith("*"):
                names.add(fields, number)
            elif keyword == "PORTS" and section in ("header", "names"):
                section = "ports"
            elif keyword == "D_NET":
                if net is not None:
                    raise SpefError(f"line {number}: *D_NET before the *END of net {net.name}")
                if len(fields) != 3:
                    raise SpefError(f"line {number}: *D_NET needs a name and a total capacitance")
                missing = [key for key in BASE if key not in scale]
                if missing:
                    raise SpefError(f"line {number}: *{missing[0]} is not given before the first net")
                net = Net(names.name(fields[1], number), _number(fields[2], number) * scale["C_UNIT"])
                if net.name in nets:
                    raise SpefError(f"line {number}: net {net.name} is given twice")
                section = "net"
            elif keyword in ("CONN", "CAP", "RES") and net is not None:
                section = keyword
            elif keyword == "END" and net is not None:
                nets[net.name] = net
                net, section = None, "nets"
            elif section == "ports" and keyword is None and len(fields) >= 2 and fields[1] in ("I", "O", "B"):
                _connection(["*P"] + fields, names, number)
                ports[names.name(fields[0], number)] = fields[1]
            elif section == "CONN" and fields[0] in ("*P", "*I"):
                net.connections.append(_connection(fields, names, number))
            elif section == "CONN" and fields[0] == "*N" and len(fields) >= 2:
                continue
            elif section == "CAP" and len(fields) == 3 and fields[0].isdigit():
                node = names.name(fields[1], number)
                if node in net.caps:
                    raise SpefError(f"line {number}: node {node} has two ground capacitances")
                net.caps[node] = _number(fields[2], number) * scale["C_UNIT"]
            elif section == "CAP" and len(fields) == 4 and fields[0].isdigit():
                first, second = names.name(fields[1], number), names.name(fields[2], number)
                own = [node for node in (first, second) if _own(net, node)]
                if len(own) != 1:
                    raise SpefError(f"line {number}: coupling capacitor {first} {second} needs exactly one "
                                    f"node on net {net.name}")
                other = second if own[0] == first else first
                net.couplings.append((own[0], other, _number(fields[3], number) * scale["C_UNIT"]))
            elif section == "RES" and len(fields) == 4 and fields[0].isdigit():
                net.resistors.append((names.name(fields[1], number), names.name(fields[2], number),
                                      _number(fields[3], number) * scale["R_UNIT"]))
            else:
                raise SpefError(f"line {number}: not understood: {raw.strip()}")
        except SpefError as error:
            raise SpefError(f"{source}: {error}") from None
    if net is not None:
        raise SpefError(f"{source}: the file ends inside net {net.name}, before its *END")
    for key in ("DESIGN",) + tuple(BASE):
        if key not in header:
            raise SpefError(f"{source}: the header has no *{key}")
    _check_couplings(nets, source)
    return Spef(header["DESIGN"], header, ports, nets)


def _check_couplings(nets, source):
    """The other node of every coupling capacitor lies on a net of the SPEF."""
    owners = {}
    for net in nets.values():
        for node in [c.name for c in net.connections] + list(net.caps):
            owners.setdefault(node, net.name)
    for net in nets.values():
        for node, other, _ in net.couplings:
            if owners.get(other) is None and other.partition(":")[0] not in nets:
                raise SpefError(f"{source}: net {net.name} couples to node {other}, which lies on no net of the "
                                "SPEF")


def coupled_net(spef, node):
    """The net of a SPEF that holds a node."""
    head = node.partition(":")[0]
    if node in spef.nets:
        return node
    for net in spef.nets.values():
        if any(c.name == node for c in net.connections) or node in net.caps:
            return net.name
    if head in spef.nets:
        return head
    raise SpefError(f"node {node} lies on no net of the SPEF")
