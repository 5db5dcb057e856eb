# ----------------------------------------------------------------------------
# writer.py    SDF of the SPICE stage delays
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from decimal import ROUND_HALF_EVEN, Decimal
from pathlib import Path

from chops import kit, tables
from chops.cases import folder as case_folder
from chops.liberty.function import Function
from chops.liberty.reader import read_cells
from chops.paths.simulate import by_path, digest
from chops.sdf import SdfError

# ----------------------------------------------------------------------------
# Units and digits
# ----------------------------------------------------------------------------

TIMESCALE    = "1ns"
PS_PER_UNIT  = Decimal(1000)
DIGITS       = 6
STEP         = Decimal(1).scaleb(-DIGITS)
ROUNDING_PS  = (STEP * PS_PER_UNIT).normalize()

EDGES = ("rise", "fall")
SIX   = ("01", "10", "0Z", "Z1", "1Z", "Z0")

# Six-value position of a three-state arc by (disabling, output edge)
THREE_STATE_POSITION = {
    (False, "rise"): SIX.index("Z1"),
    (False, "fall"): SIX.index("Z0"),
    (True,  "rise"): SIX.index("0Z"),
    (True,  "fall"): SIX.index("1Z"),
}

FOLDER = "sdf"
DIGEST = re.compile(r"[0-9a-f]{64}")
PLAIN  = re.compile(r"[A-Za-z_]\w*(\[\d+\])?")


@dataclass(frozen=True)
class Arc:
    kind: str
    instance: str
    from_pin: str
    to_pin: str

    def text(self, from_edge, to_edge):
        return f"{self.from_pin} {from_edge} -> {self.to_pin} {to_edge}"


@dataclass
class Written:
    files: list
    forced: list
    rows: int


# ----------------------------------------------------------------------------
# Measured arcs
# ----------------------------------------------------------------------------

def _decimal(row, column):
    tables.number(row, column, SdfError)
    return Decimal(row[column])


def arc_of(row):
    """Arc and edges of a stage table row, checked."""
    where = tables.place(row)
    kind = row.get("kind")
    from_edge, to_edge = row.get("from_edge"), row.get("to_edge")
    if kind not in ("cell", "net"):
        raise SdfError(f"{where}: kind {kind!r} is neither cell nor net")
    if from_edge not in EDGES or to_edge not in EDGES:
        raise SdfError(f"{where}: edges {from_edge!r} to {to_edge!r} are not rise or fall")
    if not row.get("from_pin") or not row.get("to_pin"):
        raise SdfError(f"{where}: a pin name is empty")
    if kind == "net":
        if from_edge != to_edge:
            raise SdfError(f"{where}: net arc {row['from_pin']} -> {row['to_pin']} changes edge")
        return Arc("net", "", row["from_pin"], row["to_pin"]), from_edge, to_edge
    instance = row.get("instance")
    for pin in (row["from_pin"], row["to_pin"]):
        if not instance or pin.rpartition("/")[0] != instance:
            raise SdfError(f"{where}: cell arc pin {pin} is not a pin of instance {instance!r}")
    return Arc("cell", instance, row["from_pin"], row["to_pin"]), from_edge, to_edge


def measured(rows):
    """Delay in ps of every arc-edge by path, as {(arc, from_edge, to_edge): {path: delay}}."""
    found = {}
    for row in rows:
        key = arc_of(row)
        by_path_delay = found.setdefault(key, {})
        if row["path"] in by_path_delay:
            raise SdfError(f"{tables.place(row)}: {key[0].text(*key[1:])} is measured twice on path {row['path']}")
        by_path_delay[row["path"]] = _decimal(row, "delay_ps")
    return found


def spread_text(key, by_path):
    arc, from_edge, to_edge = key
    values = ", ".join(f"{delay} ps on {path}" for path, delay in sorted(by_path.items()))
    return f"{arc.text(from_edge, to_edge)} ({values})"


def plan(rows):
    """SDF files of a case as (path or None, rows), and the arc-edges that forced one file per
    timed path. An arc-edge measured on two paths with values further apart than the rounding
    cannot go into one SDF."""
    forced = [spread_text(key, by_path_delay) for key, by_path_delay in measured(rows).items()
              if max(by_path_delay.values()) - min(by_path_delay.values()) > ROUNDING_PS]
    if not forced:
        return [(None, list(rows))], []
    return list(by_path(rows).items()), sorted(forced)


def file_name(folder, name, path):
    if path is None:
        return Path(folder) / f"{name}.sdf"
    return Path(folder) / FOLDER / f"{name}.{re.sub(r'[^A-Za-z0-9_]+', '_', path).strip('_')}.sdf"


def files(folder, name, groups):
    named = [(file_name(folder, name, path), path, rows) for path, rows in groups]
    seen = {}
    for target, path, _ in named:
        if target in seen:
            raise SdfError(f"case {name}: paths {seen[target]} and {path} would share the SDF {target.name}")
        seen[target] = path
    return named


# ----------------------------------------------------------------------------
# Digests
# ----------------------------------------------------------------------------

def recorded_digest(rows, source):
    found = {row.get("spef_sha256") for row in rows}
    if len(found) != 1:
        raise SdfError(f"{source} holds {len(found)} SPEF digests, not one")
    value = found.pop()
    if not isinstance(value, str) or not DIGEST.fullmatch(value):
        raise SdfError(f"{source}: spef_sha256 {value!r} is not a SHA-256 digest")
    return value


def refuse_stale(name, recorded, spef):
    current = digest(spef)
    if current != recorded:
        raise SdfError(f"case {name}: spice_stages.csv was simulated on SPEF sha256 {recorded}, and {spef} "
                       f"now has sha256 {current}; no SDF is written")
    return current


# ----------------------------------------------------------------------------
# Three-state arcs
# ----------------------------------------------------------------------------

def three_state_arcs(design, corner):
    """Enabling edge of every three-state arc as {(instance, enable pin, output pin): edge}."""
    cells = read_cells(kit.kit_liberty(corner), sorted({cell for cell, _ in design.instances.values()}))
    found = {}
    for instance, (cell, _) in design.instances.items():
        for output in cells[cell].outputs:
            if not output.three_state:
                continue
            function = Function(output.three_state)
            if len(function.inputs) != 1:
                raise SdfError(f"{cell} pin {output.name}: three_state \"{output.three_state}\" has "
                               f"{len(function.inputs)} inputs, and only a single enable pin is written")
            enable = function.inputs[0]
            high, low = function(**{enable: True}), function(**{enable: False})
            if high == low:
                raise SdfError(f"{cell} pin {output.name}: three_state \"{output.three_state}\" does not "
                               f"depend on {enable}")
            found[instance, f"{instance}/{enable}", f"{instance}/{output.name}"] = "fall" if high else "rise"
    return found


# ----------------------------------------------------------------------------
# Entries
# ----------------------------------------------------------------------------

def units(delay_ps):
    return (delay_ps / PS_PER_UNIT).quantize(STEP, rounding=ROUND_HALF_EVEN)


def value_text(value):
    if value is None:
        return "()"
    if value.is_zero():
        value = abs(value)
    return f"({value:.{DIGITS}f})"


def sdf_name(name):
    """Name in SDF: hierarchy by /, and any character outside an identifier and its bus index
    escaped."""
    parts = []
    for part in name.split("/"):
        if not PLAIN.fullmatch(part):
            part = re.sub(r"([^\w])", r"\\\1", part)
        parts.append(part)
    return "/".join(parts)


def iopath(from_port, to_port, values, three_state=False):
    """IOPATH entry. OpenSTA 3.1.0 reads a rise and fall pair on a three-state arc without a message
    and keeps its own delay, so a three-state arc must carry the six values."""
    wanted = len(SIX) if three_state else len(EDGES)
    if len(values) != wanted:
        form = f"the six-value form ({' '.join(SIX)})" if three_state else "a rise and fall pair"
        raise SdfError(f"IOPATH {from_port} {to_port} with {len(values)} values: "
                       f"{'a three-state' if three_state else 'this'} arc is written in {form}")
    if all(value is None for value in values):
        raise SdfError(f"IOPATH {from_port} {to_port} has no value")
    return f"(IOPATH {sdf_name(from_port)} {sdf_name(to_port)} {' '.join(value_text(v) for v in values)})"


def interconnect(from_pin, to_pin, values):
    if len(values) != len(EDGES) or all(value is None for value in values):
        raise SdfError(f"INTERCONNECT {from_pin} {to_pin} needs a rise and fall pair with a value")
    return f"(INTERCONNECT {sdf_name(from_pin)} {sdf_name(to_pin)} {' '.join(value_text(v) for v in values)})"


def written_values(rows):
    """Value of every arc-edge in SDF units: the midpoint of its measured values, rounded."""
    return {key: units((min(by_path_delay.values()) + max(by_path_delay.values())) / 2)
            for key, by_path_delay in measured(rows).items()}


def cell_values(arc, edges, enabling):
    """Values of one cell arc: six for a three-state arc, else rise and fall of the output. A
    unate arc, and a non-unate one under case analysis, has one input edge per output edge."""
    if enabling is not None:
        values = [None] * len(SIX)
        for (from_edge, to_edge), value in edges.items():
            values[THREE_STATE_POSITION[from_edge != enabling, to_edge]] = value
        return values
    values = []
    for to_edge in EDGES:
        found = {from_edge: value for (from_edge, edge), value in edges.items() if edge == to_edge}
        if len(found) > 1:
            raise SdfError(f"{arc.from_pin} -> {arc.to_pin} {to_edge} was measured from both input edges, "
                           f"which one IOPATH cannot hold")
        values.append(next(iter(found.values()), None))
    return values


def render(name, spef_digest, rows, design, enabling, top=None):
    nets, cells = {}, {}
    for (arc, from_edge, to_edge), value in written_values(rows).items():
        if arc.kind == "net":
            nets.setdefault(arc, {})[to_edge] = value
        else:
            cells.setdefault(arc, {})[from_edge, to_edge] = value

    lines = [
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f'  (DESIGN "{top or name}")',
        '  (VENDOR "chops")',
        '  (PROGRAM "chops annotate")',
        f'  (VERSION "{spef_digest}")',
        "  (DIVIDER /)",
        f"  (TIMESCALE {TIMESCALE})",
    ]

    def cell(cell_type, instance, entries):
        lines.extend([
            "  (CELL",
            f'    (CELLTYPE "{cell_type}")',
            f"    (INSTANCE {sdf_name(instance)})" if instance else "    (INSTANCE)",
            "    (DELAY",
            "      (ABSOLUTE",
        ])
        lines.extend(f"        {entry}" for entry in entries)
        lines.extend(["      )", "    )", "  )"])

    # Net arcs, every receiver its own entry
    if nets:
        cell(name, None, [interconnect(arc.from_pin, arc.to_pin, [edges.get(edge) for edge in EDGES])
                          for arc, edges in sorted(nets.items(), key=lambda item: (item[0].from_pin, item[0].to_pin))])

    # Cell arcs by instance
    by_instance = {}
    for arc, edges in cells.items():
        by_instance.setdefault(arc.instance, []).append((arc, edges))
    for instance, arcs in sorted(by_instance.items()):
        if instance not in design.instances:
            raise SdfError(f"case {name}: instance {instance} of the stage table is not in the netlist")
        cell_type, pins = design.instances[instance]
        entries = []
        for arc, edges in sorted(arcs, key=lambda item: (item[0].from_pin, item[0].to_pin)):
            from_port, to_port = arc.from_pin.rpartition("/")[2], arc.to_pin.rpartition("/")[2]
            for port in (from_port, to_port):
                if port not in pins:
                    raise SdfError(f"case {name}: {instance} ({cell_type}) has no pin {port} in the netlist")
            enables = enabling.get((arc.instance, arc.from_pin, arc.to_pin))
            entries.append(iopath(from_port, to_port, cell_values(arc, edges, enables), enables is not None))
        cell(cell_type, instance, entries)

    lines.append(")")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Case
# ----------------------------------------------------------------------------

def stage_rows(folder):
    return tables.read(Path(folder) / "spice_stages.csv", SdfError, "stage table")


def write_case(name, root, build, corner):
    """SDF of a case from its spice_stages.csv, refused when the SPEF has changed since."""
    case = case_folder.load(root, name, corner, build)
    folder = Path(build) / "cases" / name
    rows = stage_rows(folder)
    spef_digest = recorded_digest(rows, folder / "spice_stages.csv")
    refuse_stale(name, spef_digest, case.spef)

    design = case.design
    (folder / FOLDER).mkdir(parents=True, exist_ok=True)
    enabling = three_state_arcs(design, corner)
    groups, forced = plan(rows)
    texts = [(target, render(name, spef_digest, group_rows, design, enabling, case.top))
             for target, _, group_rows in files(folder, name, groups)]

    # Files of an earlier run must not survive this one
    for stale in [folder / f"{name}.sdf", *(folder / FOLDER).glob(f"{name}.*.sdf")]:
        stale.unlink(missing_ok=True)
    for target, text in texts:
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return Written([target for target, _ in texts], forced, len(rows))
