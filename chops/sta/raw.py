# ----------------------------------------------------------------------------
# raw.py    Reader of the stage table script's tables
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from chops.sta.runner import StaError

# Columns, and which of them hold numbers
TABLES = {
    "meta.tsv":   ("key", "value"),
    "points.tsv": ("path", "endpoint", "endpoint_edge", "position", "pin", "edge", "arrival_ps", "slew_ps",
                   "role", "net", "net_cap_ff"),
    "loads.tsv":  ("path", "driver", "driver_edge", "load", "edge", "on_path", "arrival_ps", "slew_ps",
                   "wire_delay_ps", "pin_cap_ff"),
    "arcs.tsv":   ("path", "instance", "from_pin", "to_pin", "from_edge", "to_edge", "delay_ps", "pi_near_ff",
                   "pi_r_ohm", "pi_far_ff", "ceff_ff", "dcalc_delay_ps", "dcalc_slew_ps", "pi_line"),
    "endpoints.tsv": ("endpoint", "endpoint_edge", "paths"),
}
NUMBERS = {
    "meta.tsv":   (),
    "points.tsv": ("arrival_ps", "slew_ps", "net_cap_ff"),
    "loads.tsv":  ("arrival_ps", "slew_ps", "wire_delay_ps", "pin_cap_ff"),
    "arcs.tsv":   ("delay_ps", "pi_near_ff", "pi_r_ohm", "pi_far_ff", "ceff_ff", "dcalc_delay_ps",
                   "dcalc_slew_ps"),
    "endpoints.tsv": (),
}
META_KEYS = ("sta_version", "delay_calculator", "top", "dcalc_time_unit_s", "dcalc_capacitance_unit_f",
             "dcalc_resistance_unit_ohm")
EDGES = ("rise", "fall")
PI_TOLERANCE_FF = 1e-4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PI_LINE = re.compile(rf"^Pi model (\w+)=({NUMBER}) Rpi=({NUMBER}) (\w+)=({NUMBER}), Ceff=({NUMBER})$")


def parse_pi_line(line, capacitance_unit_f, resistance_unit_ohm):
    """Near and far capacitance (fF), resistance (Ohm) and Ceff (fF) of a report_dcalc pi line.

    OpenSTA prints the capacitance at the driver first and calls it C2, and names the far one
    C1, the other way round from chops. The numbers are taken by position and the names are
    ignored."""
    match = PI_LINE.match(line.strip())
    if not match:
        raise StaError(f"pi model line not understood: {line.strip()!r}")
    _, near, resistance, _, far, ceff = match.groups()
    scale = capacitance_unit_f * 1e15
    return {
        "near_ff": float(near) * scale,
        "r_ohm":   float(resistance) * resistance_unit_ohm,
        "far_ff":  float(far) * scale,
        "ceff_ff": float(ceff) * scale,
    }


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StaError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StaError(f"{where}: {text!r} is not a finite number")
    return value


def read_table(path):
    """Rows of one tab-separated table as dicts, numbers converted."""
    path = Path(path)
    name = path.name
    if not path.is_file():
        raise StaError(f"raw table {path} not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise StaError(f"raw table {path} is empty")
    header = lines[0].split("\t")
    missing = [column for column in TABLES[name] if column not in header]
    if missing:
        raise StaError(f"{path}: column {', '.join(missing)} missing")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split("\t")
        if len(fields) != len(header):
            raise StaError(f"{path} line {number}: {len(fields)} fields where the header has "
                           f"{len(header)}: {line!r}")
        row = dict(zip(header, fields))
        for column in NUMBERS[name]:

            # A receiver's point carries no net capacitance
            if column == "net_cap_ff" and row["role"] == "load" and row[column] == "-":
                row[column] = None
                continue
            row[column] = _number(row[column], f"{path} line {number} column {column}")
        rows.append(_checked(row, name, f"{path} line {number}"))
    return rows


def _checked(row, name, where):
    for column in ("edge", "endpoint_edge", "driver_edge", "from_edge", "to_edge"):
        if column in row and row[column] not in EDGES:
            raise StaError(f"{where}: {column} {row[column]!r} is not rise or fall")
    if name == "points.tsv":
        if not row["position"].isdigit():
            raise StaError(f"{where}: position {row['position']!r} is not a whole number")
        row["position"] = int(row["position"])
        if row["role"] not in ("driver", "load"):
            raise StaError(f"{where}: role {row['role']!r} is not driver or load")
    if name == "loads.tsv":
        if row["on_path"] not in ("0", "1"):
            raise StaError(f"{where}: on_path {row['on_path']!r} is not 0 or 1")
        row["on_path"] = int(row["on_path"])
    if name == "endpoints.tsv":
        for column in ("paths", "registered"):
            if column not in row:
                continue
            if row[column] not in ("0", "1"):
                raise StaError(f"{where}: {column} {row[column]!r} is not 0 or 1")
            row[column] = int(row[column])
    return row


def read_endpoints(folder):
    """Max path count of every output edge, keyed as y/rise."""
    path = Path(folder) / "endpoints.tsv"
    found = {}
    for number, row in enumerate(read_table(path), 2):
        key = f"{row['endpoint']}/{row['endpoint_edge']}"
        if key in found:
            raise StaError(f"{path} line {number}: {key} a second time")
        found[key] = row["paths"]
    if not found:
        raise StaError(f"{path} lists no output edge")
    return found


def read_registered(folder):
    """Output edges whose only max paths start at a register, keyed as y/rise."""
    return {f"{row['endpoint']}/{row['endpoint_edge']}" for row in read_table(Path(folder) / "endpoints.tsv")
            if row.get("registered")}


def read_raw(folder):
    """The tables of one run, with each pi line checked against its numbers."""
    folder = Path(folder)
    tables = {name: read_table(folder / name) for name in TABLES if name != "endpoints.tsv"}

    meta = {}
    for row in tables["meta.tsv"]:
        meta[row["key"]] = row["value"]
    for key in META_KEYS:
        if not meta.get(key):
            raise StaError(f"{folder / 'meta.tsv'}: key {key} missing")
    for key in ("dcalc_time_unit_s", "dcalc_capacitance_unit_f", "dcalc_resistance_unit_ohm"):
        meta[key] = _number(meta[key], f"{folder / 'meta.tsv'} key {key}")

    for number, arc in enumerate(tables["arcs.tsv"], 2):
        pi = parse_pi_line(arc["pi_line"], meta["dcalc_capacitance_unit_f"], meta["dcalc_resistance_unit_ohm"])
        for key, column in (("near_ff", "pi_near_ff"), ("far_ff", "pi_far_ff"), ("ceff_ff", "ceff_ff")):
            if abs(pi[key] - arc[column]) > PI_TOLERANCE_FF:
                raise StaError(f"{folder / 'arcs.tsv'} line {number}: {column} {arc[column]} does not match "
                               f"the pi line ({pi[key]:.6f} fF)")
    return {"meta": meta, "points": tables["points.tsv"], "loads": tables["loads.tsv"],
            "arcs": tables["arcs.tsv"], "endpoints": read_endpoints(folder)}
