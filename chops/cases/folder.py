# ----------------------------------------------------------------------------
# folder.py    A case folder, its design and its settings
# ----------------------------------------------------------------------------

import hashlib
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from chops import kit
from chops.cases import constraints
from chops.cases import spef as spef_reader
from chops.cases.netlist import NetlistError, load_design
from chops.liberty.reader import read_header

# A folder holds a netlist, a SPEF and one or two SDCs, under chops's names or the names that the
# OpenROAD flow gives its final results. The flow's SDC is read first.
FLOW     = "6_final"
NETLISTS = ("netlist.v", f"{FLOW}.v")
DESIGN   = "design"
PENDING  = "pending"
SCRIPTS  = Path(__file__).resolve().parents[2]
SETTINGS_SCRIPT   = SCRIPTS / "tcl" / "settings.tcl"
STRUCTURAL_SCRIPT = SCRIPTS / "yosys" / "structural.tcl"

# Outputs of the kit's tie cells by level
TIE_CELLS = {"sky130_fd_sc_hd__conb_1": {"HI": 1, "LO": 0}}


class CaseError(ValueError):
    pass


@dataclass
class Sources:
    netlist: Path
    spef: Path
    sdcs: tuple


@dataclass
class Case:
    """A case as its folder holds it. Input transitions, output loads, ties and false paths are
    the SDC's as OpenSTA reads it, in seconds and farads by port bit (a[0]); buses are the SPEF's
    nets with more than one cell driver. The design is the netlist flattened, each instance and
    net named by its hierarchical path, and the parasitics are the SPEF's with every net that it
    does not hold as pins only."""
    name: str
    folder: Path
    settings: constraints.Constraints
    buses: tuple
    top: str = None
    netlist: Path = None
    spef: Path = None
    sdc: Path = None
    sources: Sources = None
    design: object = None
    parasitics: object = None

    @property
    def inputs(self):
        return self.settings.inputs

    @property
    def outputs(self):
        return self.settings.loads

    @property
    def ties(self):
        """Level of every held net: ports held by case analysis, the outputs of tie cells and the
        netlist constants."""
        found = dict(self.settings.ties)
        if self.design is not None:
            found |= tie_nets(self.design) | self.design.constants
        return found

    @property
    def pin_ties(self):
        return self.settings.pin_ties

    def level(self, instance, pin, net):
        """Level at which a pin is held, by case analysis on the pin or on its net, or None."""
        held = self.pin_ties.get(f"{instance}/{pin}")
        return self.ties.get(net) if held is None else held

    @property
    def false_paths(self):
        return self.settings.false_paths

    @property
    def structural(self):
        """A case that holds side inputs by case analysis must tie every side pin on its paths; one
        with no case analysis (a mapped design) takes an untied side pin at its slowest recorded
        state."""
        return bool(self.settings.ties or self.settings.pin_ties)

    @property
    def pending(self):
        """The list of a design that chops does not generate, in its own folder."""
        from chops.cases.definitions import CASES

        return None if self.name in CASES else self.folder / PENDING

    @property
    def pins_only(self):
        """Nets that the SPEF does not hold."""
        return sorted(name for name, net in self.parasitics.nets.items() if net.pins_only)

    @property
    def unloaded(self):
        """Nets of the design with a driver and no receiver."""
        return sorted(name for name, net in self.design.nets.items()
                      if not net.receivers and name not in self.design.constants)


# ============================================================================
# Files of a folder
# ============================================================================

def sources(folder, name):
    """The netlist, SPEF and SDCs of a folder, or the names of those it lacks."""
    folder = Path(folder)
    netlists = [folder / file for file in NETLISTS if (folder / file).is_file()]
    spefs = [folder / file for file in (f"{name}.spef", f"{FLOW}.spef") if (folder / file).is_file()]
    sdcs = [folder / file for file in (f"{FLOW}.sdc", f"{name}.sdc") if (folder / file).is_file()]
    missing = []
    for found, names in ((netlists, NETLISTS), (spefs, (f"{name}.spef", f"{FLOW}.spef")),
                         (sdcs, (f"{name}.sdc", f"{FLOW}.sdc"))):
        if not found:
            missing.append(names)
    for found in (netlists, spefs):
        if len(found) > 1:
            raise CaseError(f"{folder} holds both {found[0].name} and {found[1].name}; a case has one of them")
    return (Sources(netlists[0], spefs[0], tuple(sdcs)) if not missing else None), missing


def check(root, name):
    """The folder of a case under root; a name that is neither such a folder nor a case that the
    generator writes fails in one line."""
    from chops.cases.definitions import CASES

    folder = Path(root) / name
    found, missing = sources(folder, name)
    if found is not None:
        return folder
    if name in CASES:
        raise CaseError(f"case {name} is not written under {root} (no {', '.join(names[0] for names in missing)}); "
                        f"python -m chops cases {name} writes it")
    if folder.is_dir():
        raise CaseError(f"{folder} is not a case folder: it lacks {', '.join(' or '.join(names) for names in missing)}")
    raise CaseError(f"{name} is neither a case folder under {root} nor a case that chops generates")


def buses(parasitics):
    return tuple(sorted(name for name, net in parasitics.nets.items()
                        if sum(c.kind == "I" and c.direction == "O" for c in net.connections) > 1))


# ============================================================================
# Netlist
# ============================================================================

MODULE = re.compile(r"^\s*module\s+(\\\S+|[A-Za-z_][\w$]*)", re.M)


def top_module(text, path):
    """The one module of a netlist that no other module instantiates."""
    modules = MODULE.findall(text)
    if not modules:
        raise CaseError(f"{path} holds no module")
    used = {module for module in modules
            if re.search(r"(?m)^\s*" + re.escape(module) + r"\s+(#\s*\(.*?\)\s*)?[\\\w]", text)}
    tops = [module for module in modules if module not in used]
    if len(tops) != 1:
        raise CaseError(f"{path} holds {len(tops)} modules that no other instantiates ({', '.join(tops)}); "
                        f"a case has one top module")
    return tops[0], len(modules)


# ============================================================================
# Settings through OpenSTA
# ============================================================================

def settings_sdc(name, top, netlist, sdcs, work, corner):
    """The SDCs read by OpenSTA in order and written back in its canonical form, one command a
    line; an SDC that OpenSTA refuses or warns about fails with OpenSTA's message."""
    from chops.sta.runner import StaError, run_script

    target = Path(work) / f"{name}.sdc"
    environment = dict(os.environ, TMPDIR="/tmp", CHOPS_LIBERTY=str(kit.kit_liberty(corner)),
                       CHOPS_NETLIST=str(Path(netlist).resolve()), CHOPS_TOP=top,
                       CHOPS_SDCS=" ".join("{" + str(Path(sdc).resolve()) + "}" for sdc in sdcs),
                       CHOPS_OUT=str(target.resolve()))
    try:
        run_script(SETTINGS_SCRIPT, work, environment, name)
    except StaError as error:
        raise CaseError(str(error)) from None
    text = target.read_text().replace("\\\n", " ")
    target.write_text(re.sub(r"[ \t]+", " ", text).replace(" \n", "\n"))
    return target


def _digest(paths, corner):
    hashed = hashlib.sha256(f"{corner}\n{kit.kit_liberty(corner)}\n".encode())
    for path in paths:
        hashed.update(f"{Path(path).name}\n".encode())
        hashed.update(Path(path).read_bytes())
    for script in (SETTINGS_SCRIPT, STRUCTURAL_SCRIPT, Path(__file__)):
        hashed.update(script.read_bytes())
    return hashed.hexdigest()


def _prepared(folder, name, files, work, corner):
    """Top module and canonical SDC of a case, with the connectivity JSON beside it in work, made
    again only when a source has changed. OpenSTA reads a hierarchical netlist as it is, and Yosys
    flattens it for the connectivity."""
    stamp = work / "stamp"
    digest = _digest([files.netlist, files.spef, *files.sdcs], corner)
    canonical, json = work / f"{name}.sdc", work / "netlist.json"
    top, _ = top_module(files.netlist.read_text(), files.netlist)
    if stamp.is_file() and stamp.read_text().split() == [digest] and canonical.is_file() and json.is_file():
        return top, canonical, False
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    return top, settings_sdc(name, top, files.netlist, files.sdcs, work, corner), digest


def load(root, name, corner, build="build"):
    """A case from its folder: its design, its parasitics and the settings of its SDCs read in the
    units of the corner's kit Liberty. A switching input without a transition and an output
    without a load are named together in one message."""
    folder = check(root, name)
    files, _ = sources(folder, name)
    work = (Path(build) / "cases" / name / DESIGN).resolve()
    liberty = kit.kit_liberty(corner)
    header = read_header(liberty)
    try:
        parasitics = spef_reader.read(files.spef)
    except spef_reader.SpefError as error:
        raise CaseError(f"case {name}: {error}") from None
    shared = buses(parasitics)

    top, canonical, fresh = _prepared(folder, name, files, work, corner)
    try:
        design = load_design(folder, work, liberty, shared, netlist=files.netlist, top=top, cached=not fresh)
    except NetlistError as error:
        raise CaseError(f"case {name}: {error}") from None
    if fresh:
        (work / "stamp").write_text(fresh + "\n")
    try:
        settings = constraints.read(canonical, header.time_scale, header.capacitance_scale, canonical=True, top=top)
    except constraints.ConstraintError as error:
        raise CaseError(f"case {name}: {error}") from None

    case = Case(name, folder, settings, shared, top, files.netlist, files.spef, canonical, files, design,
                with_pins_only(parasitics, design))
    message = constraints.lacking(settings, *timed_ports(case))
    if message:
        raise CaseError(f"case {name}: {message}")
    return case


def timed_ports(case):
    """Inputs that can start a timed path (not a clock source, not held, with an input delay and a
    receiver that is not held) and outputs that end one (with an output delay)."""
    settings, design = case.settings, case.design
    inputs = []
    for port, direction in design.ports.items():
        if direction != "input" or port in settings.clock_ports or port in settings.ties:
            continue
        if port not in settings.input_delays:
            continue
        net = design.nets.get(port)
        receivers = [] if net is None else net.receivers
        if any(pin.is_port or f"{pin.instance}/{pin.name}" not in settings.pin_ties for pin in receivers):
            inputs.append(port)
    outputs = [port for port, direction in design.ports.items()
               if direction == "output" and port in settings.output_delays]
    return inputs, outputs


# ============================================================================
# Held nets and nets without parasitics
# ============================================================================

def tie_nets(design):
    """Level of every net that a tie cell drives."""
    found = {}
    for instance, (cell, pins) in design.instances.items():
        for pin, level in TIE_CELLS.get(cell, {}).items():
            if pins.get(pin) is not None:
                found[pins[pin]] = level
    return found


def with_pins_only(parasitics, design):
    """The SPEF's nets and, for every net of the design that it does not hold, a net of the
    design's pins with no wire."""
    nets = dict(parasitics.nets)
    for name, net in design.nets.items():
        if name in nets or name in design.constants:
            continue
        connections = []
        for pin, driver in [(pin, True) for pin in net.drivers] + [(pin, False) for pin in net.receivers]:
            if pin.is_port:
                connections.append(spef_reader.Connection(pin.name, "P", "I" if driver else "O"))
            else:
                connections.append(spef_reader.Connection(f"{pin.instance}:{pin.name}", "I", "O" if driver else "I",
                                                          pin.cell))
        nets[name] = spef_reader.Net(name, 0.0, connections, pins_only=True)
    return spef_reader.Spef(parasitics.design, parasitics.header, parasitics.ports, nets)


def names(root, given):
    """Cases of a step: those given, each checked, or every generator case."""
    from chops.cases.definitions import CASES

    chosen = list(given) or list(CASES)
    for name in chosen:
        check(root, name)
    return chosen
