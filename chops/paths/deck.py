# ----------------------------------------------------------------------------
# deck.py    Path decks from the stage tables and the SPEF
# ----------------------------------------------------------------------------

import json
import re
import shutil
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from chops import jobs, kit, tables
from chops.cases.netlist import spef_node, split_pin
from chops.characterise.sidestates import POSITIVE, state_label
from chops.characterise.sweep import dut_ports, step_for
from chops.spice import measure, runner

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
LEAD = 100e-12
SETTLE = 1e-9
VECTORS_PER_FILE = 40


class DeckError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Driver waveform
# ----------------------------------------------------------------------------

def driver_waveform(header, slew, edge, vdd, start):
    """PWL points (seconds, volts) of the Liberty normalized driver waveform for a library slew,
    interpolated in slew between the table's rows, from start."""
    waveform = header.driver_waveform
    slews = np.asarray(waveform["index_1"], dtype=float)
    levels = np.asarray(waveform["index_2"], dtype=float)
    times = np.asarray(waveform["values"], dtype=float)
    if times.shape != (len(slews), len(levels)) or len(slews) < 2:
        raise DeckError("the normalized driver waveform is not a table over slew and voltage")
    if not slews[0] <= slew <= slews[-1]:
        raise DeckError(f"slew {slew:g} lies outside the driver waveform's index {slews[0]:g} to {slews[-1]:g}")
    position = min(max(np.searchsorted(slews, slew, side="right") - 1, 0), len(slews) - 2)
    share = (slew - slews[position]) / (slews[position + 1] - slews[position])
    row = (1 - share) * times[position] + share * times[position + 1]
    row = row - row[0]
    volts = levels * vdd if edge == "rise" else (1.0 - levels) * vdd
    return [(start + time * header.time_scale, volt) for time, volt in zip(row, volts)]


def pwl(points):
    """PWL source text of (seconds, volts) points, held at the first level from time 0."""
    return "pwl(" + " ".join(f"{time:.6e} {volt:.6g}" for time, volt in [(0.0, points[0][1])] + points) + ")"


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def parse_state(label):
    if label == "-":
        return {}
    state = {}
    for item in label.split():
        pin, _, value = item.partition("=")
        if value not in ("0", "1"):
            raise DeckError(f"side state {label!r} is not understood")
        state[pin] = int(value)
    return state


class States:
    """Slowest recorded side states, read from build/cells by cell. A cell without a record is
    named in missing, and its pins read as 0 meanwhile, so that one pass over every deck finds every
    record that the decks need."""

    def __init__(self, cells):
        self.cells = Path(cells)
        self.records = {}
        self.missing = set()

    def slowest(self, cell, pin, input_edge, output_edge=None):
        short = kit.short_name(cell)
        if short not in self.records:
            path = self.cells / f"{short}.json"
            if not path.is_file():
                self.missing.add(short)
                return defaultdict(int)
            try:
                self.records[short] = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise DeckError(f"no readable characterisation of {short} to choose a side state ({error})") from None
        groups = [group for group in self.records[short]["groups"] if group["pin"] == pin]
        if output_edge is not None:
            sense = POSITIVE if output_edge == input_edge else "negative_unate"
            groups = [group for group in groups if group["sense"] == sense]
        if len(groups) != 1:
            raise DeckError(f"{short} pin {pin}: {len(groups)} timing groups fit a {input_edge} input")
        group = groups[0]
        if output_edge is None:
            output_edge = input_edge if group["sense"] == POSITIVE else ("fall" if input_edge == "rise" else "rise")
        return parse_state(group["tables"][output_edge]["slowest"])


# ----------------------------------------------------------------------------
# Path copies
# ----------------------------------------------------------------------------

@dataclass
class Copy:
    index: int
    path: str
    rows: list
    lines: list = field(default_factory=list)
    nodes: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    ties: dict = field(default_factory=dict)
    shadows: list = field(default_factory=list)
    couplings: set = field(default_factory=set)
    quiet: set = field(default_factory=set)

    def label(self, name):
        return f"p{self.index}_" + re.sub(r"[^A-Za-z0-9]", "_", name)

    def node(self, name):
        text = self.label(name)
        if self.nodes.setdefault(text, name) != name:
            raise DeckError(f"path {self.path}: nodes {name} and {self.nodes[text]} map to one SPICE node")
        return text


def _path_nets(rows):
    nets = []
    for row in rows:
        if row["kind"] == "net" and row["net"] not in nets:
            nets.append(row["net"])
    return nets


def fanout_capacitance(design, net, case, pin_caps):
    """Pin capacitance of a net's receivers in farads, with the SDC load of an output port. An
    output pin on no net (net None) has no load."""
    if net is None:
        return 0.0
    if net not in design.nets:
        raise DeckError(f"net {net} is not in the design of case {case.name}")
    total = 0.0
    for pin in design.nets[net].receivers:
        if pin.is_port:
            load = case.outputs.get(pin.name)
            if load is None:
                raise DeckError(f"case {case.name}: output {pin.name} has no SDC load")
            total += load
        elif (pin.cell, pin.name) in pin_caps:
            total += pin_caps[pin.cell, pin.name]
        else:
            raise DeckError(f"case {case.name}: no pin capacitance of {pin.instance}/{pin.name} ({pin.cell}) "
                            f"on net {net}")
    return total


def net_nodes(nets):
    """Every SPEF node of the nets of a deck."""
    found = set()
    for net in nets:
        found |= {c.name for c in net.connections} | set(net.caps) | {node for node, _, _ in net.couplings}
        found |= {node for first, second, _ in net.resistors for node in (first, second)}
    return found


def rail(level):
    return "vdd" if level else "0"


def net_lines(copy, net, case, present=()):
    """A net's resistors and ground capacitors from the SPEF, with the SDC load of each output port.
    A coupling capacitor goes to the other net's node, which is a node of this deck where that net
    is one of present (the nodes of the deck's nets), and is held quiet otherwise. A net that the
    SPEF does not hold has every pin on its driver's node."""
    lines = [f"* net {net.name}"]
    for number, (first, second, ohms) in enumerate(net.resistors, 1):
        lines.append(f"R{copy.label(net.name)}_{number} {copy.node(first)} {copy.node(second)} {ohms:.6g}")
    for number, (node, farads) in enumerate(net.caps.items(), 1):
        lines.append(f"C{copy.label(net.name)}_{number} {copy.node(node)} 0 {farads:.6e}")

    # The other net of a coupling capacitor outside the deck is held at ground by a source. Only
    # the switching net's swing appears across the capacitor, so either rail gives the same
    # charge, and ground needs no supply.
    for number, (node, other, farads) in enumerate(net.couplings, 1):
        key = (frozenset((node, other)), farads)
        if key in copy.couplings:
            continue
        copy.couplings.add(key)
        lines.append(f"Cc{copy.label(net.name)}_{number} {copy.node(node)} {copy.node(other)} {farads:.6e}")
        if other not in present and other not in copy.quiet:
            copy.quiet.add(other)
            lines.append(f"Vquiet_{copy.label(other)} {copy.node(other)} 0 0")

    if net.pins_only:
        root = net.drivers[0].name
        for number, connection in enumerate(net.receivers, 1):
            lines.append(f"Vpins_{copy.label(net.name)}_{number} {copy.node(root)} {copy.node(connection.name)} 0")
    for connection in net.receivers:
        if connection.kind == "P":
            load = case.outputs.get(connection.name)
            if load is None:
                raise DeckError(f"{copy.path}: output {connection.name} has no load")
            lines.append(f"Cload_{copy.label(connection.name)} {copy.node(connection.name)} 0 {load:.6e}")
    return lines


def build_copy(index, path, rows, case, design, spef, header, corner, states, pin_caps):
    """Deck lines of one path: its nets from the SPEF, every cell, receiver and further driver on
    them, the input driver waveform, and a zero-volt source at each driver pin. A bus's driver off
    the path connects its pins as they are."""
    copy = Copy(index, path, rows)
    vdd = kit.corner(corner).vdd
    nets = _path_nets(rows)
    first = rows[0]
    if first["kind"] != "net" or first["from_pin"] not in design.ports:
        raise DeckError(f"path {path} does not start at an input port")

    # Side states of the cells on the path. In a synthesised case a side pin can sit on a net of
    # the same path. It is tied at the cell like any other, and a copy of the cell in the same
    # state stands on the net in its place, so that the net keeps that receiver's load.
    on_path = {}
    shadows = []
    for row in rows:
        if row["kind"] != "cell":
            continue
        instance = row["instance"]
        cell, pins = design.instances[instance]
        pin = split_pin(row["from_pin"])[1]
        side = {}
        for other, net in sorted(pins.items()):
            if other == pin or other not in _inputs(design, instance):
                continue
            level = case.level(instance, other, net)
            if net in nets and case.structural and level is None:
                raise DeckError(f"path {path}: side pin {instance}/{other} is on net {net} of the same path")
            if net in nets:
                shadows.append((instance, other, row["from_edge"]))
            if level is not None:
                side[other] = level
            elif case.structural:
                raise DeckError(f"path {path}: side pin {instance}/{other} is on net {net}, which no tie holds")
            else:
                side[other] = states.slowest(cell, pin, row["from_edge"], row["to_edge"])[other]
        on_path[instance] = (pin, side)
        copy.ties[instance] = state_label(tuple(sorted(side.items())))

    # Nets
    lines = copy.lines
    instances = set(on_path)
    for net_name in nets:
        if net_name not in spef.nets:
            raise DeckError(f"path {path}: net {net_name} is not in the SPEF")
    present = net_nodes([spef.nets[net_name] for net_name in nets])
    for net_name in nets:
        net = spef.nets[net_name]
        lines += net_lines(copy, net, case, present)
        for connection in net.receivers:
            if connection.kind != "P":
                instances.add(connection.name.split(":")[0])

        # Every driver of a bus is in the deck, the one off the path as a load
        for connection in net.drivers:
            if connection.kind == "I":
                instances.add(connection.name.split(":")[0])

    # Input driver waveform
    slew = case.inputs.get(first["from_pin"])
    if slew is None:
        raise DeckError(f"path {path}: input {first['from_pin']} has no transition")
    points = driver_waveform(header, slew / header.time_scale, first["from_edge"], vdd, LEAD)
    lines.append(f"Vin_{copy.label(first['from_pin'])} {copy.node(first['from_pin'])} 0 {pwl(points)}")

    # Cells and receivers
    for instance in sorted(instances):
        cell, pins = design.instances[instance]
        inputs = _inputs(design, instance)
        ports = kit.subckt_ports(cell)
        missing = [pin for pin in pins if pin not in ports]
        if missing:
            raise DeckError(f"{cell} has no port {missing[0]}")
        nodes = {}
        for pin in ports:
            if pin in SUPPLIES:
                continue
            net = pins.get(pin)
            if pin not in inputs:
                if net in nets and f"{instance}:{pin}" in [c.name for c in spef.nets[net].drivers]:
                    nodes[pin] = copy.node(f"{instance}/{pin}/driver")
                    source = f"Vdrv_{copy.label(f'{instance}/{pin}')}"
                    copy.sources[f"{instance}/{pin}"] = source
                    lines.append(f"{source} {nodes[pin]} {copy.node(f'{instance}:{pin}')} 0")
                else:
                    nodes[pin] = copy.node(f"{instance}/{pin}/open")
                    fanout = fanout_capacitance(design, net, case, pin_caps)
                    if fanout > 0.0:
                        lines.append(f"Cfanout_{copy.label(f'{instance}/{pin}')} {nodes[pin]} 0 {fanout:.6e}")
            elif instance in on_path and pin == on_path[instance][0]:
                nodes[pin] = copy.node(f"{instance}:{pin}")
            elif instance in on_path:
                nodes[pin] = rail(on_path[instance][1][pin])
            elif case.level(instance, pin, net) is not None:
                nodes[pin] = rail(case.level(instance, pin, net))
                if net in nets:
                    lines.append(stand_in(copy, design, instance, pin, case, pin_caps))
            elif net in nets:
                nodes[pin] = copy.node(f"{instance}:{pin}")
            else:
                nodes[pin] = None
        open_inputs = [pin for pin, node in nodes.items() if node is None]
        if open_inputs:
            if case.structural:
                raise DeckError(f"path {path}: receiver {instance} pin {open_inputs[0]} is on a net that "
                                f"switches off the path and no tie holds")
            driven = sorted(pin for pin in inputs if pins[pin] in nets)[0]
            state = states.slowest(cell, driven, _net_edge(rows, pins[driven]))
            for pin in open_inputs:
                nodes[pin] = "vdd" if state[pin] else "0"
            copy.ties[instance] = state_label(tuple(sorted((pin, state[pin]) for pin in open_inputs)))
        mapped = dut_ports([nodes.get(port, port) for port in ports])
        lines.append(f"X{copy.label(instance)} {mapped} {cell}")

    # Stand-in receivers for side pins tied off their own path net
    for instance, pin, input_edge in shadows:
        cell, pins = design.instances[instance]
        switching, side = on_path[instance]
        levels = side | {switching: 0 if input_edge == "rise" else 1}
        nodes = {}
        for port in kit.subckt_ports(cell):
            if port in SUPPLIES:
                continue
            if port == pin:
                nodes[port] = copy.node(f"{instance}:{pin}")
            elif port in levels:
                nodes[port] = "vdd" if levels[port] else "0"
            else:
                nodes[port] = copy.node(f"{instance}/{pin}/shadow/{port}")
                fanout = fanout_capacitance(design, pins.get(port), case, pin_caps)
                if fanout > 0.0:
                    lines.append(f"Cfanout_{copy.label(f'{instance}/{pin}/shadow/{port}')} {nodes[port]} 0 "
                                 f"{fanout:.6e}")
        copy.shadows.append(f"{instance}/{pin}")
        lines.append(f"X{copy.label(f'{instance}/{pin}/shadow')} {dut_ports([nodes.get(p, p) for p in kit.subckt_ports(cell)])} "
                     f"{cell}")
    return copy


def stand_in(copy, design, instance, pin, case, pin_caps):
    """A held receiver pin on a switching net: the pin sits at its rail, and its kit capacitance
    stays on the net's node in its place."""
    cell = design.instances[instance][0]
    if (cell, pin) not in pin_caps:
        raise DeckError(f"case {case.name}: no pin capacitance of {instance}/{pin} ({cell})")
    return f"Ctie_{copy.label(f'{instance}/{pin}')} {copy.node(f'{instance}:{pin}')} 0 {pin_caps[cell, pin]:.6e}"


def _inputs(design, instance):
    found = set()
    for net in design.nets.values():
        for pin in net.receivers:
            if pin.instance == instance:
                found.add(pin.name)
    return found


def _net_edge(rows, net):
    edges = {row["to_edge"] for row in rows if row["kind"] == "net" and row["net"] == net}
    if len(edges) != 1:
        raise DeckError(f"net {net} carries {len(edges)} edges on its path")
    return edges.pop()


# ----------------------------------------------------------------------------
# Probes and the whole deck
# ----------------------------------------------------------------------------

def probe_node(copy, pin):
    """SPICE node of a path pin: a driver pin is read behind its zero-volt source."""
    if pin in copy.sources:
        return copy.node(f"{pin}/driver")
    return copy.node(spef_node(pin))


def timing(rows_by_path, header):
    """Step and stop time of a deck from OpenSTA's slews and arrivals."""
    scale = 1e-12
    slews = [tables.number(row, key, DeckError, f"path {row['path']} row {row['row']}")
             for rows in rows_by_path.values() for row in rows for key in ("input_slew_ps", "slew_ps")]
    arrivals = [tables.number(rows[-1], "arrival_ps", DeckError, f"path {path} row {rows[-1]['row']}")
                for path, rows in rows_by_path.items()]
    ramps = [tables.number(rows[0], "input_slew_ps", DeckError, f"path {path} row {rows[0]['row']}")
             for path, rows in rows_by_path.items()]
    shortest = min(slews) * scale * header.slew_derate / min(header.slew_span(edge) for edge in ("rise", "fall"))
    step = step_for(shortest)
    ramp = max(ramps) * scale * header.slew_derate / min(header.slew_span(edge) for edge in ("rise", "fall"))
    stop = LEAD + ramp + 2.0 * max(arrivals) * scale + SETTLE
    return step, stop


def render(case, copies, header, corner, step, stop, folder, models):
    """Deck text and the waveform files it writes, each with its vectors."""
    data = kit.corner(corner)
    vectors = []
    for copy in copies:
        pins = []
        for row in copy.rows:
            for pin in (row["from_pin"], row["to_pin"]):
                if pin not in pins:
                    pins.append(pin)
        vectors += [f"v({probe_node(copy, pin)})" for pin in pins]
        vectors += [f"i({source})" for source in copy.sources.values()]
    outputs = []
    for number in range(0, len(vectors), VECTORS_PER_FILE):
        outputs.append((str(Path(folder).resolve() / f"wave_{number // VECTORS_PER_FILE:03d}.dat"),
                        vectors[number:number + VECTORS_PER_FILE]))
    text = runner.render("path.sp.j2", case=case.name, corner=corner, models=models,
                         netlist=kit.cell_netlist(), temp=data.temp,
                         options=runner.OPTIONS, vdd=data.vdd, copies=copies, step=f"{step:.4e}",
                         stop=f"{stop:.4e}", outputs=outputs)
    return text, outputs


# ----------------------------------------------------------------------------
# Decks of a case as jobs
# ----------------------------------------------------------------------------

# Each instance copies the size-binned models of its devices, so a deck's load grows with its
# transistors; a deck holds at most this many
MAX_TRANSISTORS = 250


def transistors(lines):
    """Transistors of the kit cells that deck lines instantiate."""
    count = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[-1].startswith(kit.LIBRARY + "__"):
            count += kit.transistors(fields[-1])
    return count


def split(copies, limit=MAX_TRANSISTORS):
    """Copies in order, in decks of at most limit transistors; a larger copy has a deck of its own."""
    decks, current, count = [], [], 0
    for copy in copies:
        size = transistors(copy.lines)
        if current and count + size > limit:
            decks.append(current)
            current, count = [], 0
        current.append(copy)
        count += size
    if current:
        decks.append(current)
    return decks


def run_job(job):
    runner.run(job["text"], job["folder"], job["name"])


def read_waves(job):
    """Waveforms of one deck's run, each file checked to reach the deck's stop time."""
    waves = {}
    for file, _ in job["outputs"]:
        found = measure.read_wrdata(file)
        runner.check_stop(found["time"], job["stop"], job["step"], f"job {job['name']} {Path(file).name}")
        waves |= found
    return waves


def case_jobs(copies, folder, name, timing, write):
    """One job of each deck of a case step, every deck in a run folder of its own. Copies go into
    decks in the order of their own step and stop time, so that a deck of slow stages is not run at
    the step of the fastest; timing gives the step and stop time of a list of copies, and write the
    text and waveform files of a deck from its copies, folder, step and stop time."""
    folder = Path(folder)
    for stale in folder.glob("deck_*"):
        shutil.rmtree(stale)
    found = []
    ordered = sorted(copies, key=lambda copy: timing([copy]))
    for number, chosen in enumerate(split(ordered)):
        place = folder / f"deck_{number:02d}"
        place.mkdir(parents=True)
        step, stop = timing(chosen)
        text, outputs = write(chosen, place, step, stop)
        found.append({"text": text, "folder": str(place), "name": f"{name}_{number:02d}", "outputs": outputs,
                      "step": step, "stop": stop, "copies": chosen})
    return found


def in_order(decks):
    """(copy, deck) of every copy of a case step, in the order in which the copies were made."""
    return sorted(((copy, job) for job in decks for copy in job["copies"]), key=lambda pair: pair[0].index)


def run_all(decks, workers=None, label="decks"):
    """Run decks across the workers; only the text and run folder of each go to a worker."""
    jobs.run_all(run_job, [{key: job[key] for key in ("text", "folder", "name")} for job in decks], workers,
                 label=label)
