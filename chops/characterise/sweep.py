# ----------------------------------------------------------------------------
# sweep.py    Arc sweep points, step rule and batched runs
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass, field
from pathlib import Path

from chops import jobs, kit
from chops.characterise.sidestates import COMBINATIONAL, DISABLE, ENABLE, state_label
from chops.liberty.lookup import bilinear
from chops.spice import measure, models, runner

MIN_POINTS_PER_JOB = 20
MAX_POINTS_PER_JOB = 200
STEPS_PER_EDGE = 40
MIN_STEP = 0.05e-12
MAX_STEP = 10e-12
RETRY_SPAN = 4.0

# The input ramp starts with the transient, from the operating point at its first rail. A static
# lead is stepped at the maximum step and can end a sliver short of the ramp's first corner, and
# in a step that short the source's current into a large input stage cannot settle within abstol,
# since its rounding grows as the step shrinks (buf_12 at a 1.23 ps step stopped 2e-17 s short of
# a 20 ps lead, and ngspice cut the step to 1.5e-24 s)
LEAD = 0.0

# Copies of a cell in one sweep circuit, within a deck's budget of transistors
MAX_COPIES = 8
MAX_TRANSISTORS = 250

# Copies share the least step and the largest stop time. Within a slew of the kit's grids the stop
# time grows up to 40 times over the loads, and a copy run past its own stop costs more than a
# transient of its own (inv_1 and nand2_1 at tt, ngspice CPU time), so only near stops are joined
STOP_SPREAD = 1.25

# A three-state output is held at the other rail through HOLD_OHMS before it is enabled, light
# enough to move the enable delay by under 0.3 % (ebufn_2 at 5 fF), and released through
# PULL_OHMS towards the rail that a disabled bus would drift to
HOLD_OHMS = 1e8
PULL_OHMS = 1e4
OPEN_OHMS = 1e12

# A transient ends once every input rests within SETTLED_SHARE of a rail and the output has passed
# HALT_SHARE of its swing, well beyond the slew thresholds, so the tail of the stop time is not run
SETTLED_SHARE = 0.01
HALT_SHARE = 0.97


@dataclass(frozen=True)
class Point:
    pin: str
    output: str
    side: tuple
    input_edge: str
    output_edge: str
    slew: float
    load: float
    mode: str = COMBINATIONAL

    @property
    def state(self):
        return state_label(self.side)

    @property
    def label(self):
        kind = "" if self.mode == COMBINATIONAL else f" {self.mode}"
        return (f"{self.pin}->{self.output}{kind} {self.input_edge}/{self.output_edge} [{self.state}] "
                f"slew={self.slew:.6g} load={self.load:.6g}")


@dataclass
class Setup:
    cell: str
    corner: str
    header: object
    inputs: list
    ports: list
    hints: dict
    pulled: tuple = ()
    outputs: tuple = ()
    models: str = None
    # A three-state output's own capacitance by (output, edge), in library units. Its tables are
    # indexed by total_output_net_capacitance, which OpenSTA takes to include the pin's declared
    # capacitance, so a point's deck loads it with the index less the figure of the output edge
    own: dict = field(default_factory=dict)

    def external(self, point):
        """The capacitance that a point's deck puts on its output, in library units."""
        if point.output not in self.pulled:
            return point.load
        own = self.own.get((point.output, point.output_edge))
        if own is None:
            raise kit.KitError(f"{self.cell}: three-state output {point.output} has no own {point.output_edge} "
                               "capacitance to take from its index")
        external = point.load - own
        if external < 0.0:
            raise kit.KitError(f"{self.cell}: index {point.load:g} of {point.output} lies below the pin's own "
                               f"{point.output_edge} capacitance {own:g}")
        return external

    def loaded(self, output):
        """Outputs that carry the point's load; a cell with two outputs loads both alike."""
        return self.outputs or (output,)

    @property
    def vdd(self):
        return kit.corner(self.corner).vdd


def _hint(setup, point, kind):
    """Expected delay or slew from the kit table, used only to size the transient."""
    name = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
            ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}[kind, point.output_edge]
    tables = setup.hints.get((point.pin, point.output, name))
    if not tables:
        raise kit.KitError(f"{setup.cell}: no kit table {name} for {point.pin} to size the transient")
    return max(bilinear(index_1, index_2, values, point.slew, point.load) for index_1, index_2, values in tables)


def step_for(edge):
    """Transient step for the fastest edge of a run (seconds)."""
    return min(max(edge / STEPS_PER_EDGE, MIN_STEP), MAX_STEP)


def timing(setup, point, span=1.0):
    """Start, full ramp time, stop time and maximum step of one point, in seconds."""
    header = setup.header
    scale = header.time_scale
    ramp = header.ramp_time(point.slew, point.input_edge) * scale
    out_slew = header.ramp_time(_hint(setup, point, "slew"), point.output_edge) * scale
    delay = abs(_hint(setup, point, "delay")) * scale
    step = step_for(min(ramp, out_slew))
    stop = LEAD + ramp + span * (2.0 * delay + 3.0 * out_slew + 20e-12)
    return LEAD, ramp, stop, step


def _wave(level_from, level_to, start, ramp):
    held = f" {start:.6e} {level_from:g}" if start > 0.0 else ""
    return f"0 {level_from:g}{held} {start + ramp:.6e} {level_to:g}"


def _sources(setup, point, start, ramp):
    vdd = setup.vdd
    low, high = (0.0, vdd) if point.input_edge == "rise" else (vdd, 0.0)
    side = dict(point.side)
    sources = []
    for pin in setup.inputs:
        if pin == point.pin:
            sources.append((pin, _wave(low, high, start, ramp)))
        else:
            level = vdd if side[pin] else 0.0
            sources.append((pin, f"0 {level:g} 1 {level:g}"))
    return sources


def dut_ports(ports, renamed=None):
    """Subcircuit ports as deck nodes, with the supplies and bodies tied to vdd and ground."""
    nodes = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"} | (renamed or {})
    return " ".join(nodes.get(port, port) for port in ports)


def node(output, copy):
    return f"{output}_{copy}"


def render_circuit(setup, output, copies=1):
    renamed = [{name: node(name, copy) for name in setup.loaded(output)} for copy in range(copies)]
    data = kit.corner(setup.corner)
    passed = " && ".join(f"(v({node(output, copy)}) > {HALT_SHARE * setup.vdd:.6g})" for copy in range(copies))
    dropped = " && ".join(f"(v({node(output, copy)}) < {(1 - HALT_SHARE) * setup.vdd:.6g})"
                          for copy in range(copies))
    return runner.render("arc_sweep.sp.j2", cell=kit.full_name(setup.cell), corner=setup.corner,
                         models=setup.models or models.models_file(setup.corner, [setup.cell]),
                         netlist=kit.cell_netlist(),
                         temp=data.temp, options=runner.OPTIONS, vdd=setup.vdd, inputs=setup.inputs,
                         copies=[{"ports": dut_ports(setup.ports, names), "outputs": list(names.values())}
                                 for names in renamed],
                         output=output, pulled=output in setup.pulled,
                         settled=" && ".join(f"((v({pin}) < {SETTLED_SHARE * setup.vdd:.6g}) || "
                                             f"(v({pin}) > {(1 - SETTLED_SHARE) * setup.vdd:.6g}))"
                                             for pin in setup.inputs),
                         passed=passed, dropped=dropped)


def halt(point):
    """Flag that ends a point's transient; a three-state release runs to its stop time."""
    if point.mode == DISABLE:
        return None
    return f"halt_{point.output_edge}"


def pull(setup, point):
    """Resistance and rail of the three-state output's resistor at one point."""
    if point.output not in setup.pulled:
        return None
    if point.mode == ENABLE:
        return HOLD_OHMS, 0.0 if point.output_edge == "rise" else setup.vdd
    if point.mode == DISABLE:
        return PULL_OHMS, setup.vdd if point.output_edge == "rise" else 0.0
    return OPEN_OHMS, 0.0


# ----------------------------------------------------------------------------
# Loads of one slew as copies in one transient
# ----------------------------------------------------------------------------

def copies_limit(setup):
    """Copies of the cell in one circuit, within the deck's budget of transistors."""
    return max(1, min(MAX_COPIES, MAX_TRANSISTORS // kit.transistors(setup.cell)))


def group_points(setup, points, span=1.0):
    """Points in groups that run as copies in one transient: the same arc, side state, edges and slew,
    loads rising. A load joins the group before it only where its step by the step rule is the
    group's and its stop time lies within STOP_SPREAD of the group's first."""
    keyed = {}
    for point in points:
        key = (point.output, point.pin, point.side, point.input_edge, point.output_edge, point.mode, point.slew)
        keyed.setdefault(key, []).append(point)
    limit = copies_limit(setup)
    groups = []
    for key in sorted(keyed):
        current, first = [], None
        for point in sorted(keyed[key], key=lambda point: point.load):
            own = timing(setup, point, span)
            if current and (len(current) == limit or own[3] != first[3] or own[2] > STOP_SPREAD * first[2]):
                groups.append(tuple(current))
                current = []
            if not current:
                first = own
            current.append(point)
        groups.append(tuple(current))
    return groups


def group_timing(setup, group, span=1.0):
    """Start, ramp, stop time and step of a group: the largest stop and the least step of its points."""
    values = [timing(setup, point, span) for point in group]
    start, ramp = values[0][:2]
    return start, ramp, max(value[2] for value in values), min(value[3] for value in values)


def render_points(setup, groups, folder, span=1.0, step_scale=1.0, halting=True):
    """Control lines of a list of groups; each writes its waveforms into folder."""
    lines = []
    for number, group in enumerate(groups):
        first = group[0]
        start, ramp, stop, step = group_timing(setup, group, span)
        flag = halt(first) if halting else None
        row = {
            "index": number,
            "label": first.label,
            "sources": _sources(setup, first, start, ramp),
            "loads": [f"{setup.external(point) * setup.header.capacitance_scale:.6e}" for point in group],
            "step": f"{step * step_scale:.4e}",
            "stop": f"{stop:.4e}",
            "pin": first.pin,
            "nodes": [node(first.output, copy) for copy in range(len(group))],
            "file": str(Path(folder).resolve() / f"group_{number:04d}.dat"),
            "pull": pull(setup, first),
            "halt": flag,
        }
        text = runner.render("arc_point.j2", group=row, outputs=setup.loaded(first.output))
        lines += [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    return lines


def finished(waveform, point, stop, step, halting=True):
    """A point's transient must end at its halt flag or reach its stop time."""
    flag = halt(point) if halting else None
    if flag is not None:
        column = waveform.get(f"v({flag})")
        if column is None:
            raise runner.SimulationError(f"point {point.label}: the waveform has no halt flag v({flag})")
        if column[-1] > 0.5:
            return
    runner.check_stop(waveform["time"], stop, step, f"point {point.label}")


def input_slew(setup, point, measured):
    """The measured input slew must be the point's own."""
    try:
        measure.check_input_slew(measured, point.slew * setup.header.time_scale, f"input {point.pin}")
    except measure.MeasureError as error:
        raise runner.SimulationError(f"point {point.label}: {error}") from None


def measure_point(setup, waveform, point, output, timed, step_scale=1.0, halting=True):
    """Figures of one point from its group's waveform, its output at node output."""
    start, _, stop, step = timed
    finished(waveform, point, stop, step * step_scale, halting)
    scale = setup.header.time_scale
    if point.mode == DISABLE:
        delay = measure.release(waveform, point.pin, output, point.input_edge, point.output_edge,
                                setup.header, setup.vdd, start=start * 0.5)
        input_slew(setup, point, measure.slew(waveform["time"], waveform[f"v({point.pin})"], setup.header,
                                              setup.vdd, point.input_edge, start * 0.5, f"input {point.pin}"))
        return {"delay": delay / scale, "slew": None}
    values = measure.arc(waveform, point.pin, output, point.input_edge, point.output_edge,
                         setup.header, setup.vdd, start=start * 0.5)
    input_slew(setup, point, values["input_slew"])
    # The driver waveform: the output's crossings of each share of the swing, from the input's
    # delay-threshold crossing, kept from the same run
    crossings = measure.swing_crossings(waveform["time"], waveform[f"v({output})"], point.output_edge,
                                        setup.vdd, values["input_time"], start * 0.5, name=f"output {point.output}")
    return {"delay": values["delay"] / scale, "slew": values["slew"] / scale,
            "crossings": [value / scale for value in crossings]}


def _measure(setup, folder, number, group, span=1.0, step_scale=1.0, halting=True):
    """Figures of every point of group number, or the MeasureError of each point that has none."""
    waveform = measure.read_wrdata(Path(folder) / f"group_{number:04d}.dat")
    timed = group_timing(setup, group, span)
    found = []
    for copy, point in enumerate(group):
        try:
            found.append(measure_point(setup, waveform, point, node(point.output, copy), timed, step_scale,
                                       halting))
        except measure.MeasureError as error:
            found.append(error)
    return found


# Sessions of this worker process, by cell and output
_sessions = {}


def _session(setup, output, copies, base):
    # One session for each number of copies, so that no circuit is loaded twice
    key = (setup.cell, setup.corner, setup.models, output, copies)
    session = _sessions.get(key)
    if session is None or not session.alive():
        folder = Path(base) / f"worker_{os.getpid()}"
        name = f"{kit.short_name(setup.cell)}_{output}" + (f"_{copies}" if copies > 1 else "")
        session = runner.Session(render_circuit(setup, output, copies), folder, name)
        _sessions[key] = session
    return session


def _run(setup, groups, folder, name, base, span, step_scale, halting=True):
    (folder / "batch").mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("group_*.dat"), *(folder / "batch").glob("group_*.dat")]:
        stale.unlink()
    output, log = groups[0][0].output, []
    try:
        # Groups of one size run on one circuit
        for copies in sorted({len(group) for group in groups}):
            numbered = [(number, group) for number, group in enumerate(groups) if len(group) == copies]
            session = _session(setup, output, copies, base)
            lines = render_points(setup, [group for _, group in numbered], folder / "batch", span, step_scale,
                                  halting)
            log += session.command(lines)
            for position, (number, _) in enumerate(numbered):
                (folder / "batch" / f"group_{position:04d}.dat").replace(folder / f"group_{number:04d}.dat")
    except runner.SimulationError as error:
        raise runner.SimulationError(f"job {name}: {error}") from None
    (folder / f"{name}.log").write_text("".join(log))


def simulate(job):
    """Points of one cell and output on this worker's ngspice session, loads of one slew as copies in
    one transient. A point that cannot be measured is run once more alone with a longer span, and
    fails the job by name if it still cannot."""
    setup, points, folder, name = job["setup"], job["points"], Path(job["folder"]), job["name"]
    base = Path(job.get("sessions", folder.parent))
    step_scale = job.get("step_scale", 1.0)
    halting = job.get("halting", True)
    outputs = {point.output for point in points}
    if len(outputs) != 1:
        raise ValueError(f"job {name} mixes outputs {sorted(outputs)}")
    groups = job.get("groups") or group_points(setup, points)
    _run(setup, groups, folder, name, base, 1.0, step_scale, halting)
    found = {}
    for number, group in enumerate(groups):
        try:
            found.update(zip(group, _measure(setup, folder, number, group, 1.0, step_scale, halting)))
        except measure.MeasureError:
            found.update((point, None) for point in group)
        except runner.SimulationError as error:
            raise runner.SimulationError(f"job {name}: {error}") from None
    retry = [point for point in points if not isinstance(found[point], dict)]
    if retry:
        again = [(point,) for point in retry]
        _run(setup, again, folder / "retry", name, base, RETRY_SPAN, step_scale, halting)
        for number, (point,) in enumerate(again):
            try:
                (value,) = _measure(setup, folder / "retry", number, (point,), RETRY_SPAN, step_scale, halting)
            except measure.MeasureError as error:
                value = error
            except runner.SimulationError as error:
                raise runner.SimulationError(f"job {name}: {error}") from None
            if not isinstance(value, dict):
                raise runner.SimulationError(f"job {name}: point {point.label}: {value}")
            found[point] = value
    return [found[point] for point in points]


def run_points(setup, points, folder, workers=None, step_scale=1.0, label=None, sessions=None):
    """Simulate points in batches of whole groups, one run folder per job; results by point."""
    unique = sorted(set(points), key=lambda p: (p.output, p.pin, p.side, p.input_edge, p.slew, p.load))
    if not unique:
        return {}
    size = -(-len(unique) // (2 * jobs.workers(workers)))
    size = min(max(size, MIN_POINTS_PER_JOB), MAX_POINTS_PER_JOB)
    batches = []
    for output in sorted({point.output for point in unique}):
        current, count = [], 0
        for group in group_points(setup, [point for point in unique if point.output == output]):
            if current and count + len(group) > size:
                batches.append(current)
                current, count = [], 0
            current.append(group)
            count += len(group)
        batches.append(current)
    folder = Path(folder)
    work = [{"setup": setup, "points": [point for group in batch for point in group], "groups": batch,
             "folder": str(folder / f"job_{number:03d}"), "sessions": str(sessions or folder.parent),
             "name": f"{kit.short_name(setup.cell)}_{number:03d}", "step_scale": step_scale}
            for number, batch in enumerate(batches)]
    outcome = jobs.run_all(simulate, work, workers, label=label or kit.short_name(setup.cell))
    results = {}
    for job, values in zip(work, outcome):
        results.update(zip(job["points"], values))
    return results
