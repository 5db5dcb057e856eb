# ----------------------------------------------------------------------------
# spef.py    SPEF writer, reader and RC tree
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

PREFIX = {"F": 1e-15, "P": 1e-12, "N": 1e-9, "U": 1e-6, "M": 1e-3, "K": 1e3, "": 1.0}
BASE = {"T_UNIT": "S", "C_UNIT": "F", "R_UNIT": "OHM", "L_UNIT": "HENRY"}
HEADER_KEYS = ("SPEF", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DESIGN_FLOW", "DIVIDER",
               "DELIMITER", "BUS_DELIMITER", "T_UNIT", "C_UNIT", "R_UNIT", "L_UNIT")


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
    name: str
    total: float
    connections: list = field(default_factory=list)
    caps: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)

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
        nodes = set(neighbours) | set(net.caps) | {c.name for c in net.connections}
        unreached = sorted(nodes - set(self.parent))
        if unreached:
            raise SpefError(f"net {net.name}: node {unreached[0]} is not connected to the driver {root}")
        if len(net.resistors) != len(self.order) - 1:
            raise SpefError(f"net {net.name}: the resistors form a loop")
        self.caps = {node: net.caps.get(node, 0.0) for node in self.order}

    def downstream(self, extra=None):
        """Capacitance at and below every node; extra adds load capacitance by node."""
        total = {node: self.caps[node] + (extra or {}).get(node, 0.0) for node in self.order}
        for node in reversed(self.order[1:]):
            total[self.parent[node][0]] += total[node]
        return total

    def elmore(self, node, extra=None):
        """Elmore delay from the root to a node in seconds, for SI resistance and capacitance."""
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
        total = sum(net.caps.values())
        lines += ["", f"*D_NET {net.name} {_value(total / 1e-15)}", "", "*CONN"]
        for connection in net.connections:
            text = f"*{connection.kind} {connection.name} {connection.direction}"
            if connection.cell:
                text += f" *D {connection.cell}"
            lines.append(text)
        lines += ["", "*CAP"]
        lines += [f"{number} {node} {_value(farads / 1e-15)}"
                  for number, (node, farads) in enumerate(net.caps.items(), 1)]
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


def parse(text, source="<spef>"):
    """The subset that chops writes: header, *PORTS, and *D_NET with *CONN, *CAP, *RES and *END."""
    header, ports, nets = {}, {}, {}
    scale = {}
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
            elif keyword == "PORTS" and section == "header":
                section = "ports"
            elif keyword == "D_NET":
                if net is not None:
                    raise SpefError(f"line {number}: *D_NET before the *END of net {net.name}")
                if len(fields) != 3:
                    raise SpefError(f"line {number}: *D_NET needs a name and a total capacitance")
                missing = [key for key in BASE if key not in scale]
                if missing:
                    raise SpefError(f"line {number}: *{missing[0]} is not given before the first net")
                net = Net(fields[1], _number(fields[2], number) * scale["C_UNIT"])
                if net.name in nets:
                    raise SpefError(f"line {number}: net {net.name} is given twice")
                section = "net"
            elif keyword in ("CONN", "CAP", "RES") and net is not None:
                section = keyword
            elif keyword == "END" and net is not None:
                nets[net.name] = net
                net, section = None, "nets"
            elif section == "ports" and keyword is None and len(fields) == 2 and fields[1] in ("I", "O", "B"):
                ports[fields[0]] = fields[1]
            elif section == "CONN" and fields[0] in ("*P", "*I") and len(fields) in (3, 5):
                if fields[2] not in ("I", "O", "B") or (len(fields) == 5 and fields[3] != "*D"):
                    raise SpefError(f"line {number}: connection not understood")
                net.connections.append(Connection(fields[1], fields[0][1], fields[2],
                                                  fields[4] if len(fields) == 5 else None))
            elif section == "CAP" and len(fields) == 3 and fields[0].isdigit():
                if fields[1] in net.caps:
                    raise SpefError(f"line {number}: node {fields[1]} has two ground capacitances")
                net.caps[fields[1]] = _number(fields[2], number) * scale["C_UNIT"]
            elif section == "RES" and len(fields) == 4 and fields[0].isdigit():
                net.resistors.append((fields[1], fields[2], _number(fields[3], number) * scale["R_UNIT"]))
            else:
                raise SpefError(f"line {number}: not understood: {raw.strip()}")
        except SpefError as error:
            raise SpefError(f"{source}: {error}") from None
    if net is not None:
        raise SpefError(f"{source}: the file ends inside net {net.name}, before its *END")
    for key in ("DESIGN",) + tuple(BASE):
        if key not in header:
            raise SpefError(f"{source}: the header has no *{key}")
    return Spef(header["DESIGN"], header, ports, nets)
