# ----------------------------------------------------------------------------
# stages.py    OpenSTA stage table of each worst path
# ----------------------------------------------------------------------------

import csv
from pathlib import Path

from chops.cases import folder as case_folder
from chops.sta import constants
from chops.sta import raw as raw_tables
from chops.sta.runner import ENDPOINT_SCRIPT, StaError, run_inputs

# load_ff is the net's total capacitance for the edge on a cell arc and the receiver's pin
# capacitance on a net arc
COLUMNS = (
    "case", "path", "endpoint", "endpoint_edge", "row", "kind", "on_path", "instance", "net",
    "from_pin", "to_pin", "from_edge", "to_edge", "input_slew_ps", "load_ff", "delay_ps",
    "from_arrival_ps", "arrival_ps", "slew_ps", "pi_c1_ff", "pi_r_ohm", "pi_c2_ff", "ceff_ff",
    "dcalc_delay_ps", "dcalc_slew_ps", "delay_calculator", "dcalc_pi_line",
) + constants.LEAK_COLUMNS
DECIMALS = 4

# Arrivals are sums of single-precision delays; 0.005 ps holds their rounding up to
# about 50 ns and still fails a 0.01 ps error
TOLERANCE_PS = 0.005


class StageError(StaError):
    pass


# ============================================================================
# Rows
# ============================================================================

def _net_row(driver, load):
    return {
        "kind":            "net",
        "on_path":         load["on_path"],
        "instance":        "",
        "net":             driver["net"],
        "from_pin":        driver["pin"],
        "to_pin":          load["load"],
        "from_edge":       driver["edge"],
        "to_edge":         load["edge"],
        "input_slew_ps":   driver["slew_ps"],
        "load_ff":         load["pin_cap_ff"],
        "delay_ps":        load["wire_delay_ps"],
        "from_arrival_ps": driver["arrival_ps"],
        "arrival_ps":      load["arrival_ps"],
        "slew_ps":         load["slew_ps"],
    }


def _cell_row(receiver, driver, arc):
    return {
        "kind":            "cell",
        "on_path":         1,
        "instance":        arc["instance"],
        "net":             driver["net"],
        "from_pin":        receiver["pin"],
        "to_pin":          driver["pin"],
        "from_edge":       receiver["edge"],
        "to_edge":         driver["edge"],
        "input_slew_ps":   receiver["slew_ps"],
        "load_ff":         driver["net_cap_ff"],
        "delay_ps":        arc["delay_ps"],
        "from_arrival_ps": receiver["arrival_ps"],
        "arrival_ps":      driver["arrival_ps"],
        "slew_ps":         driver["slew_ps"],
        "pi_c1_ff":        arc["pi_near_ff"],
        "pi_r_ohm":        arc["pi_r_ohm"],
        "pi_c2_ff":        arc["pi_far_ff"],
        "ceff_ff":         arc["ceff_ff"],
        "dcalc_delay_ps":  arc["dcalc_delay_ps"],
        "dcalc_slew_ps":   arc["dcalc_slew_ps"],
        "dcalc_pi_line":   arc["pi_line"],
    }


def _one(rows, what):
    if len(rows) != 1:
        raise StageError(f"{len(rows)} {what}")
    return rows[0]


def _path_rows(path, points, loads, arcs):
    points = sorted(points, key=lambda point: point["position"])
    if [point["position"] for point in points] != list(range(len(points))):
        raise StageError(f"path {path}: point positions are not 0 to {len(points) - 1}")
    if points[0]["role"] != "driver" or points[-1]["role"] != "load":
        raise StageError(f"path {path} does not run from a driver to a receiver")

    rows = []
    for position, point in enumerate(points):
        if point["role"] != "driver":
            continue

        # Cell arc into the driver; its pi model holds the net's whole capacitance for the edge
        if position > 0:
            receiver = points[position - 1]
            arc = _one([arc for arc in arcs
                        if (arc["from_pin"], arc["to_pin"], arc["from_edge"], arc["to_edge"])
                        == (receiver["pin"], point["pin"], receiver["edge"], point["edge"])],
                       f"cell arcs on path {path} from {receiver['pin']} to {point['pin']}")
            held = arc["pi_near_ff"] + arc["pi_far_ff"]
            if abs(held - point["net_cap_ff"]) > raw_tables.PI_TOLERANCE_FF:
                raise StageError(f"path {path}: the pi model of {arc['instance']} holds {held:.4f} fF, "
                                 f"net {point['net']} {point['net_cap_ff']:.4f} fF")
            rows.append(_cell_row(receiver, point, arc))

        # Net arcs to every receiver, the on-path one last
        after = points[position + 1]
        receivers = [load for load in loads if load["driver"] == point["pin"] and load["driver_edge"] == point["edge"]]
        on_path = _one([load for load in receivers if load["on_path"]],
                       f"on-path receivers on path {path} after {point['pin']}")
        if on_path["load"] != after["pin"] or on_path["edge"] != after["edge"]:
            raise StageError(f"path {path}: the on-path receiver of {point['pin']} is {on_path['load']}, "
                             f"the path goes on to {after['pin']}")
        if abs(on_path["arrival_ps"] - after["arrival_ps"]) > TOLERANCE_PS:
            raise StageError(f"path {path}: arrival at {after['pin']} is {after['arrival_ps']:.4f} ps on the path "
                             f"and {on_path['arrival_ps']:.4f} ps on its net")
        for load in sorted(receivers, key=lambda load: (load["on_path"], load["load"])):
            rows.append(_net_row(point, load))
    return rows


def build(raw, case):
    """Stage rows of every path in a run's tables."""
    calculator = raw["meta"]["delay_calculator"]
    paths = []
    for point in raw["points"]:
        if point["path"] not in paths:
            paths.append(point["path"])
    if not paths:
        raise StageError(f"case {case}: no path in the OpenSTA tables")

    table = []
    for path in paths:
        points = [point for point in raw["points"] if point["path"] == path]
        loads = [load for load in raw["loads"] if load["path"] == path]
        arcs = [arc for arc in raw["arcs"] if arc["path"] == path]
        for number, row in enumerate(_path_rows(path, points, loads, arcs), 1):
            table.append({column: "" for column in COLUMNS} | row | {
                "case": case, "path": path, "endpoint": points[0]["endpoint"],
                "endpoint_edge": points[0]["endpoint_edge"], "row": number, "delay_calculator": calculator})
    return table


# ============================================================================
# Arrival check
# ============================================================================

def check_arrivals(rows, tolerance_ps=TOLERANCE_PS):
    """Each row's arrival is its own from-pin's arrival plus the row's delay.

    A receiver's arrival is measured from its driver and never from another receiver of the
    same net, so the check holds in any row order."""
    by_path = {}
    for row in rows:
        by_path.setdefault(row["path"], []).append(row)

    for path, path_rows in by_path.items():
        arrivals = {}
        for row in path_rows:
            if row["to_pin"] in arrivals:
                raise StageError(f"path {path}: pin {row['to_pin']} is reached by more than one row")
            arrivals[row["to_pin"]] = row["arrival_ps"]
        starts = {row["from_pin"] for row in path_rows if row["from_pin"] not in arrivals}
        if len(starts) != 1:
            raise StageError(f"path {path}: {len(starts)} pins with no row into them ({', '.join(sorted(starts))})")

        for row in path_rows:
            source = arrivals.get(row["from_pin"], row["from_arrival_ps"])
            if abs(row["from_arrival_ps"] - source) > tolerance_ps:
                raise StageError(f"path {path}: row {row['from_pin']} -> {row['to_pin']} starts at "
                                 f"{row['from_arrival_ps']:.4f} ps, {row['from_pin']} arrives at {source:.4f} ps")
            expected = source + row["delay_ps"]
            if abs(row["arrival_ps"] - expected) > tolerance_ps:
                raise StageError(f"path {path}: {row['from_pin']} -> {row['to_pin']} arrives at "
                                 f"{row['arrival_ps']:.4f} ps, its from-pin arrival plus delay is {expected:.4f} ps")


# ============================================================================
# Output
# ============================================================================

def _text(value):
    if isinstance(value, float):
        return f"{value:.{DECIMALS}f}"
    return str(value)


def write(rows, path):
    path = Path(path)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_text(row[column]) for column in COLUMNS])
    return path


# ============================================================================
# Endpoint edges
# ============================================================================

REGISTERED = ("registers and their clocks are read, but not yet timed as launch or capture, so chops times "
              "paths from input ports to output ports only")


def check_endpoints(case, endpoints, constant_endpoints, open_endpoints=None, registered=()):
    """Every output edge has a max path in both timings, or none in both and one once the SDC's
    false paths are left out, or only paths from registers (registered). open_endpoints is None
    where the SDC holds no false path."""
    if constant_endpoints != endpoints:
        differ = sorted(key for key in set(endpoints) | set(constant_endpoints)
                        if endpoints.get(key) != constant_endpoints.get(key))
        raise StageError(f"case {case}: output edge {differ[0]} has {endpoints.get(differ[0], 'no entry')} max "
                         f"paths with port ties and {constant_endpoints.get(differ[0], 'no entry')} with netlist "
                         f"constants")
    if endpoints and set(endpoints) == set(registered):
        raise StageError(f"case {case}: every output is driven from a register; {REGISTERED}")
    for key, paths in sorted(endpoints.items()):
        if paths or key in registered:
            continue
        if open_endpoints is None:
            raise StageError(f"case {case}: output edge {key} has no max path, and the SDC holds no false path")
        if open_endpoints.get(key) != 1:
            raise StageError(f"case {case}: output edge {key} has no max path even with the SDC's false paths "
                             f"left out")
    return sorted(key for key, paths in endpoints.items() if not paths)


def check_slews(rows, case, timing):
    """Every pin on a path switches, so a slew of zero or less means the timing is not usable."""
    for row in rows:
        for column, pin in (("input_slew_ps", "from_pin"), ("slew_ps", "to_pin")):
            if not row[column] > 0.0:
                raise StageError(f"case {case}: path {row['path']} row {row['row']} has a slew of "
                                 f"{row[column]:.4f} ps at {row[pin]} with {timing}")


def _rows(raw, case, timing):
    rows = build(raw, case)
    check_arrivals(rows)
    check_slews(rows, case, timing)
    return rows


def stage_table(case_dir, build_dir, corner):
    """Run OpenSTA on a case with its side inputs held by case analysis, as the SDC holds them, and
    again as netlist constants. The stage table build/cases/CASE/sta_stages.csv carries the
    difference as the leak."""
    case_dir = Path(case_dir)
    try:
        case = case_folder.load(case_dir.parent, case_dir.name, corner, build_dir)
    except case_folder.CaseError as error:
        raise StageError(str(error)) from None
    name = case.name
    inputs = {"netlist": case.netlist, "SDC": case.sdc, "SPEF": case.spef}
    folder = Path(build_dir).resolve() / "cases" / name
    table = folder / "sta_stages.csv"
    if table.exists():
        table.unlink()
    folder.mkdir(parents=True, exist_ok=True)

    port_raw = raw_tables.read_raw(run_inputs(name, inputs, folder, corner, top=case.top))
    registered = raw_tables.read_registered(folder / "sta")
    constant_inputs, _ = constants.write(name, inputs, case.settings.ties, folder / constants.FOLDER, corner,
                                         case.pin_ties, case.top)
    constant_raw = raw_tables.read_raw(run_inputs(name, constant_inputs, folder / constants.FOLDER, corner,
                                                  top=case.top))

    # Edges without a path are timed once more without the false paths
    open_endpoints = None
    if case.false_paths and not all(paths for key, paths in port_raw["endpoints"].items() if key not in registered):
        open_folder = folder / constants.OPEN_FOLDER
        open_inputs = constants.write_open(name, inputs, open_folder, corner)
        open_endpoints = raw_tables.read_endpoints(run_inputs(name, open_inputs, open_folder, corner,
                                                              ENDPOINT_SCRIPT, top=case.top))
    check_endpoints(name, port_raw["endpoints"], constant_raw["endpoints"], open_endpoints, registered)

    rows = _rows(port_raw, name, "port ties")
    constant_rows = _rows(constant_raw, name, "netlist constants")
    return write(constants.leak(rows, constant_rows, name), table)
