# ----------------------------------------------------------------------------
# netlist.py    Yosys runs and the connectivity of a case
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

YOSYS = Path(__file__).resolve().parents[2] / "yosys"
LOAD_CELL = "sky130_fd_sc_hd__inv_1"


class NetlistError(RuntimeError):
    pass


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


@dataclass
class Design:
    top: str
    ports: dict
    instances: dict
    nets: dict


def yosys(script, folder, name, **variables):
    """Run a Yosys Tcl script from yosys/ with TMPDIR=/tmp; its log is kept in folder."""
    program = shutil.which("yosys")
    if program is None:
        raise NetlistError("yosys not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"
    environment = dict(os.environ, TMPDIR="/tmp", **{f"CHOPS_{key.upper()}": str(value)
                                                     for key, value in variables.items()})
    result = subprocess.run([program, "-q", "-l", str(log.resolve()), "-c", str(YOSYS / script)], cwd=folder,
                            env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-12:])
        raise NetlistError(f"yosys {script} for {name} exited with {result.returncode}\n{tail}")


def _module(path, top):
    try:
        data = json.loads(Path(path).read_text())
        return data["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        raise NetlistError(f"{path}: no module {top} in Yosys's JSON ({error})") from None


def _bit_names(module):
    """Name of every bit: the port's name where the bit is a port, else the public net name."""
    names = {}
    entries = [(0, name, entry) for name, entry in module["ports"].items()]
    entries += [(1, name, entry) for name, entry in sorted(module["netnames"].items())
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


def read_design(path, top):
    module = _module(path, top)
    names = _bit_names(module)
    ports, instances, nets = {}, {}, {}

    def net(bit, where):
        if isinstance(bit, str):
            raise NetlistError(f"{top}: {where} is tied to the constant {bit}")
        if bit not in names:
            raise NetlistError(f"{top}: {where} is on a net with no public name")
        return nets.setdefault(names[bit], Net(names[bit]))

    for name, entry in module["ports"].items():
        for bit in entry["bits"]:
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
                if target.driver is not None:
                    raise NetlistError(f"{top}: net {target.name} has two drivers")
                target.driver = Pin(pin, name, entry["type"])
            else:
                target.receivers.append(Pin(pin, name, entry["type"]))
        instances[name] = (entry["type"], pins)

    for item in nets.values():
        if item.driver is None:
            raise NetlistError(f"{top}: net {item.name} has no driver")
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


def load_design(case_dir, build, liberty):
    """Connectivity of a case's committed netlist, read back through Yosys."""
    case_dir, build = Path(case_dir).resolve(), Path(build).resolve()
    name = case_dir.name
    target = build / "netlist.json"
    yosys("structural.tcl", build, f"{name}_read", liberty=liberty, design=case_dir / "netlist.v", top=name,
          json=target)
    return read_design(target, name)
