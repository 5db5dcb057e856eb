# ----------------------------------------------------------------------------
# readback.py    SDF read back in OpenSTA against the SPICE arrivals
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from chops import kit, tables
from chops.cases import folder as case_folder
from chops.paths.simulate import by_path, digest
from chops.sdf import SdfError, writer
from chops.sta import runner

SCRIPT          = runner.SCRIPTS / "read_sdf.tcl"
PATH_COLUMNS    = ("sdf", "path", "role", "pin", "edge", "driver")
ARRIVAL_COLUMNS = ("sdf", "path", "role", "pin", "edge", "arrival_ps")

FIELD   = re.compile(r'\(\s*(SDFVERSION|DESIGN|VERSION|TIMESCALE|DIVIDER)\s+("?)([^")]*)\2\s*\)')
ENTRY   = re.compile(r"\((?:IOPATH|INTERCONNECT)\s+\S+\s+\S+\s+((?:\([^()]*\)\s*)+)\)")
VALUE   = re.compile(r"\(([^()]*)\)")
WRITTEN = re.compile(rf"-?\d+\.\d{{{writer.DIGITS}}}")


@dataclass
class Point:
    """A pin of a SPICE path with its arrival and the number of arcs from the path's start."""
    sdf: Path
    path: str
    role: str
    pin: str
    edge: str
    driver: str
    arcs: int
    spice_ps: Decimal


@dataclass
class Comparison:
    point: Point
    sta_ps: Decimal

    @property
    def difference_ps(self):
        return self.sta_ps - self.point.spice_ps

    @property
    def allowance_ps(self):
        return self.point.arcs * writer.ROUNDING_PS

    @property
    def share(self):
        return abs(self.difference_ps) / self.allowance_ps

    @property
    def passed(self):
        return abs(self.difference_ps) <= self.allowance_ps


@dataclass
class CaseResult:
    case: str
    files: list
    forced: list
    comparisons: list

    @property
    def misses(self):
        return [item for item in self.comparisons if not item.passed]


# ----------------------------------------------------------------------------
# SDF header
# ----------------------------------------------------------------------------

def header(name, sdf, top=None):
    """Fields of an SDF's header, checked against the case's design (top, or the case's name) and
    the writer's units and digits."""
    sdf = Path(sdf)
    if not sdf.is_file():
        raise SdfError(f"case {name}: SDF {sdf} not found; python -m chops annotate {name} writes it")
    text = sdf.read_text(errors="replace")
    if not text.lstrip().startswith("(DELAYFILE"):
        raise SdfError(f"case {name}: {sdf} does not begin with (DELAYFILE")
    fields = {}
    for key, _, value in FIELD.findall(text):
        if key in fields:
            raise SdfError(f"case {name}: {sdf} holds {key} twice")
        fields[key] = value.strip()
    wanted = {"SDFVERSION": "3.0", "DESIGN": top or name, "TIMESCALE": writer.TIMESCALE, "DIVIDER": "/"}
    for key, value in wanted.items():
        if fields.get(key) != value:
            raise SdfError(f"case {name}: {sdf} has {key} {fields.get(key)!r}, not {value!r}")
    carried = fields.get("VERSION", "")
    if not writer.DIGEST.fullmatch(carried):
        raise SdfError(f"case {name}: {sdf} carries no SPEF digest in its VERSION field ({carried!r})")
    values = [value.strip() for entry in ENTRY.findall(text) for value in VALUE.findall(entry)]
    if not any(values):
        raise SdfError(f"case {name}: {sdf} holds no delay value")
    for value in values:
        if value and not WRITTEN.fullmatch(value):
            raise SdfError(f"case {name}: {sdf} holds the value {value!r}, not one of {writer.DIGITS} decimals")
    return fields


def refuse_stale(name, sdf, carried, recorded, spef, current):
    if carried != current:
        raise SdfError(f"case {name}: SDF {sdf} carries SPEF sha256 {carried}, and the SPEF handed to OpenSTA "
                       f"({spef}) has sha256 {current}; read_sdf is not run")
    if carried != recorded:
        raise SdfError(f"case {name}: SDF {sdf} carries SPEF sha256 {carried}, and spice_stages.csv was "
                       f"simulated on sha256 {recorded}; read_sdf is not run")


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

def _arrival(row):
    tables.number(row, "arrival_ps", SdfError)
    try:
        return Decimal(row["arrival_ps"])
    except InvalidOperation:
        raise SdfError(f"{tables.place(row)}: arrival_ps {row['arrival_ps']!r} is not a number") from None


def path_points(sdf, path, rows):
    """Start, path pins and off-path receivers of one SPICE path, each with its SPICE arrival."""
    on = [row for row in rows if row.get("on_path") == "1"]
    off = [row for row in rows if row.get("on_path") == "0"]
    if len(on) + len(off) != len(rows):
        raise SdfError(f"path {path}: on_path is neither 0 nor 1 in {len(rows) - len(on) - len(off)} rows")
    if not on:
        raise SdfError(f"path {path}: no row on the path")
    for row in rows:
        writer.arc_of(row)

    first = on[0]
    points = [Point(sdf, path, "start", first["from_pin"], first["from_edge"], "-", 0, Decimal(0))]
    arcs = {first["from_pin"]: 0}
    for row in on:
        previous = points[-1]
        if row["from_pin"] != previous.pin or row["from_edge"] != previous.edge:
            raise SdfError(f"{tables.place(row)}: path {path} steps from {previous.pin} {previous.edge} to "
                           f"{row['from_pin']} {row['from_edge']}")
        points.append(Point(sdf, path, "on", row["to_pin"], row["to_edge"], "-", previous.arcs + 1,
                            _arrival(row)))
        arcs[row["to_pin"]] = previous.arcs + 1
    for row in off:
        if row["kind"] != "net" or row["from_pin"] not in arcs:
            raise SdfError(f"{tables.place(row)}: off-path row {row['from_pin']} -> {row['to_pin']} does not "
                           f"leave a driver of path {path}")
        points.append(Point(sdf, path, "off", row["to_pin"], row["to_edge"], row["from_pin"],
                            arcs[row["from_pin"]] + 1, _arrival(row)))
    return points


def expected(name, folder, rows):
    """Every SPICE arrival of a case with the SDF that must reproduce it."""
    groups, forced = writer.plan(rows)
    points = []
    for target, path, group_rows in writer.files(folder, name, groups):
        for path_id, path_rows in by_path(group_rows).items():
            points += path_points(target, path_id, path_rows)
    return points, forced


def write_paths(target, points):
    with open(target, "w") as handle:
        handle.write("\t".join(PATH_COLUMNS) + "\n")
        for point in points:
            handle.write("\t".join((str(point.sdf), point.path, point.role, point.pin, point.edge,
                                    point.driver)) + "\n")


def read_arrivals(target):
    try:
        lines = Path(target).read_text().splitlines()
    except OSError as error:
        raise SdfError(f"arrivals {target} cannot be read ({error})") from None
    if not lines or lines[0].split("\t") != list(ARRIVAL_COLUMNS):
        raise SdfError(f"arrivals {target} has no header {' '.join(ARRIVAL_COLUMNS)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split("\t")
        if len(fields) != len(ARRIVAL_COLUMNS) or not tables.NUMBER.fullmatch(fields[-1]):
            raise SdfError(f"arrivals {target} line {number} cannot be read: {line!r}")
        key = tuple(fields[:-1])
        if key in found:
            raise SdfError(f"arrivals {target} line {number} repeats {' '.join(key)}")
        found[key] = Decimal(fields[-1])
    return found


def compare(points, arrivals, target):
    """SPICE arrival of every point against OpenSTA's, both from the start of the point's path."""
    keys = {(str(point.sdf), point.path, point.role, point.pin, point.edge): point for point in points}
    missing = sorted(set(keys) - set(arrivals))
    extra = sorted(set(arrivals) - set(keys))
    if missing or extra:
        named = "; ".join(" ".join(key[1:]) for key in (missing or extra)[:3])
        raise SdfError(f"arrivals {target}: {len(missing)} SPICE points have no OpenSTA arrival and {len(extra)} "
                       f"OpenSTA arrivals no SPICE point ({named})")
    starts = {(point.sdf, point.path): arrivals[key] for key, point in keys.items() if point.role == "start"}
    return [Comparison(point, arrivals[key] - starts[point.sdf, point.path])
            for key, point in keys.items() if point.role != "start"]


# ----------------------------------------------------------------------------
# Case
# ----------------------------------------------------------------------------

def environment(case, spef, paths_file, work, corner):
    return dict(os.environ,
                TMPDIR="/tmp",
                CHOPS_LIBERTY=str(kit.kit_liberty(corner)),
                CHOPS_NETLIST=str(case.netlist.resolve()),
                CHOPS_TOP=case.top,
                CHOPS_SDC=str(case.sdc.resolve()),
                CHOPS_SPEF=str(spef),
                CHOPS_PATHS=str(paths_file),
                CHOPS_OUT=str(work))


def read_back(name, root, build, corner):
    """OpenSTA on the case's netlist, kit Liberty, SDC, SPEF and SDF, every SPICE arrival compared.
    A stale or foreign SDF is refused before OpenSTA starts."""
    case = case_folder.load(root, name, corner, build)
    folder = Path(build).resolve() / "cases" / name
    rows = writer.stage_rows(folder)
    recorded = writer.recorded_digest(rows, folder / "spice_stages.csv")
    points, forced = expected(name, folder, rows)
    targets = sorted({point.sdf for point in points})

    spef = case.spef.resolve()
    current = digest(spef)
    for sdf in targets:
        refuse_stale(name, sdf, header(name, sdf, case.top)["VERSION"], recorded, spef, current)

    work = folder / writer.FOLDER
    work.mkdir(parents=True, exist_ok=True)
    arrivals_file = work / "arrivals.tsv"
    arrivals_file.unlink(missing_ok=True)
    paths_file = work / "paths.tsv"
    write_paths(paths_file, points)
    runner.run_script(SCRIPT, work, environment(case, spef, paths_file, work, corner), name)
    comparisons = compare(points, read_arrivals(arrivals_file), arrivals_file)
    return CaseResult(name, targets, forced, comparisons)
