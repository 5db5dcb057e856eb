# ----------------------------------------------------------------------------
# kit.py    Process kit paths and corner table
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

PDK = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    liberty_suffix: str


# Corners
CORNERS = {
    "tt": Corner("tt", "tt",  25.0, 1.80, "tt_025C_1v80"),
    "ss": Corner("ss", "ss", 100.0, 1.60, "ss_100C_1v60"),
    "ff": Corner("ff", "ff", -40.0, 1.95, "ff_n40C_1v95"),
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}' (known: {', '.join(sorted(CORNERS))})")
    return CORNERS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a directory")
    return path


def _existing(path, what):
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def model_library():
    return _existing(pdk_root() / PDK / "libs.tech" / "combined" / "sky130.lib.spice",
                     "device model library")


def cell_netlist():
    return _existing(pdk_root() / PDK / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice",
                     "cell SPICE netlist")


def kit_liberty(corner_name):
    suffix = corner(corner_name).liberty_suffix
    return _existing(pdk_root() / PDK / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{suffix}.lib",
                     f"kit Liberty for corner {corner_name}")


def full_name(cell):
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


def short_name(cell):
    return cell.removeprefix(LIBRARY + "__")


def subckt_ports(cell, netlist=None):
    """Port order of a cell's subcircuit in the kit netlist."""
    name = full_name(cell)
    path = netlist or cell_netlist()
    ports = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if ports is not None:
                if fields and fields[0].startswith("+"):
                    ports += " ".join(fields)[1:].split()
                    continue
                return ports
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
                ports = fields[2:]
    if ports is not None:
        return ports
    raise KitError(f"cell {name} not found in {path}")


@lru_cache(maxsize=None)
def transistors(cell, netlist=None):
    """Device instances of a cell's subcircuit in the kit netlist."""
    name = full_name(cell)
    path = netlist or cell_netlist()
    count, inside = 0, False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = len(fields) > 1 and fields[1] == name
            elif fields[0].lower() == ".ends":
                if inside:
                    return count
            elif inside and fields[0][0] in "XxMm":
                count += 1
    raise KitError(f"cell {name} not found in {path}")
