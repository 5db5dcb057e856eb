# ----------------------------------------------------------------------------
# netlist.py    Yosys runs and the connectivity of a case
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

YOSYS = Path(__file__).resolve().parents[2] / "yosys"
LOAD_CELL = "sky130_fd_sc_hd__inv_1"

# A pin on a netlist constant hangs on a net of this name, driven by no pin of the design
CONSTANTS = {"0": "1'b0", "1": "1'b1"}


class NetlistError(RuntimeError):
    pass


# An instance of a flattened hierarchy is named by its path (u_one/u2), so a pin's instance is
# everything before its last /
def split_pin(name):
    """Instance and pin of a pin name such as u_one/u2/A."""
    instance, _, pin = name.rpartition("/")
    return instance, pin


def spef_node(name):
    """SPEF node of a pin (u_one/u2:A) or of a port (y)."""
    instance, pin = split_pin(name)
    return f"{instance}:{pin}" if instance else pin


@dataclass
class Pin:
    name: str
    instance: str = None
    cell: str = None

    @property
    def is_port(self):
        return self.instance is None


@dataclass
class Net:
    name: str
    driver: Pin = None
    receivers: list = field(default_factory=list)
    further_drivers: list = field(default_factory=list)

    @property
    def drivers(self):
        return ([self.driver] if self.driver is not None else []) + self.further_drivers


@dataclass
class Design:
    top: str
    ports: dict
    instances: dict
    nets: dict

    @property
    def constants(self):
        """Levels of the constant nets that the design uses (1'b0 and 1'b1)."""
        return {name: int(name[-1]) for name in CONSTANTS.values() if name in self.nets}


def yosys(script, folder, name, shared=(), **variables):
    """Run a Yosys Tcl script from yosys/ with TMPDIR=/tmp; its log is kept in folder. Nets named
    in shared may have several drivers, and the check must report exactly those."""
    program = shutil.which("yosys")
    if program is None:
        raise NetlistError("yosys not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"
    if shared:
        variables = variables | {"shared": " ".join(shared)}
    environment = dict(os.environ, TMPDIR="/tmp", **{f"CHOPS_{key.upper()}": str(value)
                                                     for key, value in variables.items()})
    result = subprocess.run([program, "-q", "-l", str(log.resolve()), "-c", str(YOSYS / script)], cwd=folder,
                            env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-12:])
        raise NetlistError(f"yosys {script} for {name} exited with {result.returncode}\n{tail}")
    if shared:
        check_shared(log.read_text(errors="replace"), shared, f"yosys {script} for {name}")


# Check pass of a design with buses
PROBLEMS = re.compile(r"^Found and reported (\d+) problems\.$", re.M)
CONFLICT = re.compile(r"^Warning: multiple conflicting drivers for [^.\s]+\.\\?(\S+?):?$", re.M)


def check_shared(text, shared, where):
    """A case with buses runs Yosys's check without -assert. Its only problems must be the
    conflicting drivers of the named nets, one each."""
    counts = [int(count) for count in PROBLEMS.findall(text)]
    if not counts:
        raise NetlistError(f"{where}: the log holds no count of check problems")
    conflicts = CONFLICT.findall(text)
    for count in counts:
        if count != len(shared):
            raise NetlistError(f"{where}: check reports {count} problems where the design has "
                               f"{len(shared)} bus(es)")
    if sorted(set(conflicts)) != sorted(shared) or len(conflicts) != len(shared) * len(counts):
        raise NetlistError(f"{where}: check names conflicting drivers on {sorted(set(conflicts))}, "
                           f"the design's buses are {sorted(shared)}")


def _module(path, top):
    try:
        data = json.loads(Path(path).read_text())
        return data["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        raise NetlistError(f"{path}: no module {top} in Yosys's JSON ({error})") from None


def _bit_names(module):
    """Name of every bit: the port's name where the bit is a port, else the public net name, the
    one nearest the top of a flattened hierarchy (fewest /) first, as the SPEF names it."""
    names = {}
    entries = [(0, name, entry) for name, entry in module["ports"].items()]
    entries += [(1, name, entry) for name, entry in sorted(module["netnames"].items(),
                                                            key=lambda item: (item[0].count("/"), item[0]))
                if not entry.get("hide_name")]
    for _, name, entry in entries:
        bits = entry["bits"]
        offset = entry.get("offset", 0)
        upto = entry.get("upto", 0)
        for position, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            index = offset + (len(bits) - 1 - position if upto else position)
            names.setdefault(bit, name if len(bits) == 1 else f"{name}[{index}]")
    return names


def read_design(path, top, shared=()):
    """Connectivity of a module; only the nets named in shared may have several drivers."""
    module = _module(path, top)
    names = _bit_names(module)
    ports, instances, nets = {}, {}, {}

    def net(bit, where):
        if isinstance(bit, str):
            if bit not in CONSTANTS or where.startswith("port"):
                raise NetlistError(f"{top}: {where} is tied to the constant {bit}")
            return nets.setdefault(CONSTANTS[bit], Net(CONSTANTS[bit], Pin(CONSTANTS[bit])))
        if bit not in names:
            raise NetlistError(f"{top}: {where} is on a net with no public name")
        return nets.setdefault(names[bit], Net(names[bit]))

    for name, entry in module["ports"].items():
        for bit in entry["bits"]:
            if isinstance(bit, str):
                raise NetlistError(f"{top}: port {name} is tied to the constant {bit}")
            port = names[bit]
            ports[port] = entry["direction"]
            if entry["direction"] == "input":
                net(bit, f"port {port}").driver = Pin(port)
            elif entry["direction"] == "output":
                net(bit, f"port {port}").receivers.append(Pin(port))
            else:
                raise NetlistError(f"{top}: port {port} is {entry['direction']}")

    for name, entry in sorted(module["cells"].items()):
        directions = entry.get("port_directions", {})
        pins = {}
        for pin, bits in sorted(entry["connections"].items()):
            if len(bits) != 1:
                raise NetlistError(f"{top}: pin {name}/{pin} is {len(bits)} bits wide")
            if pin not in directions:
                raise NetlistError(f"{top}: cell {entry['type']} has no direction for pin {pin}")
            target = net(bits[0], f"pin {name}/{pin}")
            pins[pin] = target.name
            if directions[pin] == "output":
                if target.driver is None:
                    target.driver = Pin(pin, name, entry["type"])
                elif target.name in shared:
                    target.further_drivers.append(Pin(pin, name, entry["type"]))
                else:
                    raise NetlistError(f"{top}: net {target.name} has two drivers")
            else:
                target.receivers.append(Pin(pin, name, entry["type"]))
        instances[name] = (entry["type"], pins)

    for item in nets.values():
        if item.driver is None:
            raise NetlistError(f"{top}: net {item.name} has no driver")
    for name in shared:
        drivers = nets[name].drivers if name in nets else []
        if len(drivers) < 2 or any(pin.is_port for pin in drivers):
            raise NetlistError(f"{top}: bus {name} has {len(drivers)} driver(s), not two or more cell pins")
    return Design(top, ports, instances, dict(sorted(nets.items())))


def add_near_loads(source, target, top, constant):
    """Copy of Yosys's JSON where every net with one receiver gets an inv_1 load ahead of it,
    so that each line has a near and a far receiver. Nets named in constant are left alone."""
    data = json.loads(Path(source).read_text())
    module = data["modules"][top]
    design = read_design(source, top)
    names = {name: bit for bit, name in _bit_names(module).items()}
    added = []
    for net in design.nets.values():
        if len(net.receivers) == 1 and net.name not in constant and net.driver is not None:
            name = f"near_{len(added)}"
            if name in module["cells"]:
                raise NetlistError(f"{top}: the design already holds a cell {name}")
            module["cells"][name] = {"hide_name": 0, "type": LOAD_CELL, "parameters": {}, "attributes": {},
                                     "port_directions": {"A": "input"}, "connections": {"A": [names[net.name]]}}
            added.append((name, net.name))
    Path(target).write_text(json.dumps(data, indent=1) + "\n")
    return added


def load_design(case_dir, build, liberty, shared=(), netlist=None, top=None, cached=False):
    """Connectivity of a case's netlist (its netlist.v and module by default), read back through
    Yosys; with cached, the JSON that an earlier read left in build."""
    case_dir, build = Path(case_dir).resolve(), Path(build).resolve()
    name = case_dir.name
    top = top or name
    target = build / "netlist.json"
    if not (cached and target.is_file()):
        yosys("structural.tcl", build, f"{name}_read", shared=shared, liberty=liberty,
              design=Path(netlist or case_dir / "netlist.v").resolve(), top=top, json=target)
    return read_design(target, top, shared)
