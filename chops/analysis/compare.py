# ----------------------------------------------------------------------------
# compare.py    OpenSTA against SPICE, stage by stage
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from chops import pending, tables
from chops.cases.netlist import spef_node

# Stage error is taken over the larger of the SPICE stage delay's size and 40 ps, where 5 % equals
# 2 ps, so a negative or near-zero SPICE delay cannot flip or blow up the figure
FLOOR_PS = 40.0
KIT_MEDIAN_PCT = 25.0
STAGE_BOUND_PCT = 25.0

FIGURES = ("input_slew_ps", "slew_ps", "delay_ps", "arrival_ps")


class CompareError(RuntimeError):
    pass


def stage_error(sta_ps, spice_ps):
    """Signed stage error as a share, the error in ps, and the plain ratio (None at zero SPICE delay)."""
    error = sta_ps - spice_ps
    return error / max(abs(spice_ps), FLOOR_PS), error, (sta_ps / spice_ps if spice_ps else None)


def kit_median(errors, what="stage errors"):
    """Median of the absolute stage errors in percent; the signs stay in the reports."""
    return 100.0 * tables.median([abs(error) for error in errors], what, CompareError)


def _read(path):
    return tables.read(path, CompareError, "stage table")


def _number(row, key, where):
    return tables.number(row, key, CompareError, where)


def join(sta_rows, spice_rows, case):
    """Rows of both tables side by side; the two must hold the same arcs in the same order."""
    if len(sta_rows) != len(spice_rows):
        raise CompareError(f"case {case}: {len(sta_rows)} OpenSTA rows and {len(spice_rows)} SPICE rows")
    joined = []
    for sta, spice in zip(sta_rows, spice_rows):
        key = ("path", "row", "from_pin", "to_pin", "from_edge", "to_edge")
        if any(sta[item] != spice[item] for item in key):
            raise CompareError(f"case {case}: row {sta['path']} {sta['row']} is {sta['from_pin']} -> "
                               f"{sta['to_pin']} in OpenSTA and {spice['from_pin']} -> {spice['to_pin']} in SPICE")
        where = f"case {case} path {sta['path']} row {sta['row']}"
        entry = {item: sta[item] for item in ("path", "row", "kind", "on_path", "instance", "net", "from_pin",
                                              "to_pin", "from_edge", "to_edge")}
        entry["case"] = case
        for figure in FIGURES:
            entry[f"sta_{figure}"] = _number(sta, figure, where)
            entry[f"spice_{figure}"] = _number(spice, figure, where)
        entry["sta_load_ff"] = _number(sta, "load_ff", where)
        entry["spice_ceff_ff"] = _number(spice, "ceff_ff", where) if sta["kind"] == "cell" else None
        entry["side_state"] = spice.get("side_state", "")
        joined.append(entry)
    return joined


def stages(joined):
    """A stage is a cell arc and the net arc to its on-path receiver."""
    found = []
    for position, row in enumerate(joined):
        if row["kind"] != "cell":
            continue
        following = [other for other in joined[position + 1:]
                     if other["path"] == row["path"] and other["kind"] == "net"
                     and other["from_pin"] == row["to_pin"] and other["on_path"] == "1"]
        if len(following) != 1:
            raise CompareError(f"path {row['path']}: {len(following)} on-path net arcs after {row['to_pin']}")
        net = following[0]
        sta = row["sta_delay_ps"] + net["sta_delay_ps"]
        spice = row["spice_delay_ps"] + net["spice_delay_ps"]
        share, error_ps, ratio = stage_error(sta, spice)
        found.append({
            "case": row["case"], "path": row["path"], "instance": row["instance"], "from_pin": row["from_pin"],
            "to_pin": row["to_pin"], "receiver": net["to_pin"], "from_edge": row["from_edge"],
            "to_edge": row["to_edge"], "sta_ps": sta, "spice_ps": spice, "error": share, "error_ps": error_ps,
            "ratio": ratio,
        })
    return found


def unique(stage_list):
    """Each stage once, however many timed paths run through it."""
    seen, kept = set(), []
    for stage in stage_list:
        key = (stage["case"], stage["from_pin"], stage["from_edge"], stage["receiver"])
        if key not in seen:
            seen.add(key)
            kept.append(stage)
    return kept


def receiver_order(net, driver=None):
    """Receivers of a line by resistance from the driver, nearest first; a bus is taken from the
    driver that is on the path."""
    tree = net.tree(None if driver is None else spef_node(driver))
    distance = {}
    for node in tree.order:
        parent, ohms = tree.parent[node]
        distance[node] = 0.0 if parent is None else distance[parent] + ohms
    return sorted((connection.name.replace(":", "/") for connection in net.receivers),
                  key=lambda name: distance[tree.place(spef_node(name))])


def far_later_and_slower(joined, nets):
    """Nets of each path where a receiver further along the line is not later and slower in SPICE."""
    misses = []
    for path in dict.fromkeys(row["path"] for row in joined):
        rows = [row for row in joined if row["path"] == path and row["kind"] == "net"]
        for net_name in dict.fromkeys(row["net"] for row in rows):
            by_pin = {row["to_pin"]: row for row in rows if row["net"] == net_name}
            drivers = {row["from_pin"] for row in rows if row["net"] == net_name}
            if len(drivers) != 1:
                raise CompareError(f"path {path}: net {net_name} is driven from {sorted(drivers)}")
            order = [pin for pin in receiver_order(nets[net_name], drivers.pop()) if pin in by_pin]
            for near, far in zip(order, order[1:]):
                a, b = by_pin[near], by_pin[far]
                if not (b["spice_arrival_ps"] > a["spice_arrival_ps"] and b["spice_slew_ps"] > a["spice_slew_ps"]):
                    misses.append({"case": a["case"], "path": path, "net": net_name, "near": near, "far": far,
                                   "near_arrival_ps": a["spice_arrival_ps"], "far_arrival_ps": b["spice_arrival_ps"],
                                   "near_slew_ps": a["spice_slew_ps"], "far_slew_ps": b["spice_slew_ps"]})
    return misses


ORDER_KEY = "paths/far-later-slower"


def order_by_net(misses):
    """Order misses keyed per net, each with its largest shortfall in ps: how far the far receiver's
    arrival or slew falls short of the near one's, over the net's paths and receiver pairs."""
    found = {}
    for miss in misses:
        key = f"{ORDER_KEY}/{miss['case']}/{miss['net']}"
        shortfall = max(miss["near_arrival_ps"] - miss["far_arrival_ps"], miss["near_slew_ps"] - miss["far_slew_ps"])
        found[key] = max(found.get(key, shortfall), shortfall)
    return found


def compare_case(case, case_dir, build, corner="tt"):
    from chops.cases import folder as case_folder

    folder = Path(build) / "cases" / case
    joined = join(_read(folder / "sta_stages.csv"), _read(folder / "spice_stages.csv"), case)
    nets = case_folder.load(Path(case_dir).parent, case, corner, build).parasitics.nets
    return joined, stages(joined), far_later_and_slower(joined, nets)


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

SECOND_BOUND_PS = 1.0


def _second_job(job):
    from chops.paths.second import second_simulation

    result = second_simulation(job["case_dir"], job["build"], job["corner"], job["endpoint"], job["edge"],
                               port_load=job["port_load"])
    return {"arrival_ps": result["arrival_s"] / 1e-12, "summary": result["summary"]}


def second_comparison(root, build, corner, workers=None, case="chain_basic", endpoint="y", edge="rise"):
    """Endpoint arrival of one path on OpenSTA's write_path_spice deck, as written and with the
    endpoint's SDC load that the deck leaves out, against the same path in chops's deck."""
    from chops import jobs

    path = f"{endpoint}/{edge}"
    rows = [row for row in _read(Path(build) / "cases" / case / "spice_stages.csv") if row["path"] == path]
    if not rows:
        raise CompareError(f"case {case} has no SPICE rows of path {path}")
    own = _number(rows[-1], "arrival_ps", f"case {case} path {path}")

    # Each run writes into its own build folder, since both use the case's second/ folder
    work = [{"case_dir": str(Path(root) / case), "build": str(Path(build) / "second" / label), "corner": corner,
             "endpoint": endpoint, "edge": edge, "port_load": port_load}
            for label, port_load in (("as_written", False), ("port_load", True))]
    written, loaded = jobs.run_all(_second_job, work, workers, label="write_path_spice decks")
    lines = [f"{case} {path}: chops deck {own:.2f} ps"]
    for label, result in (("OpenSTA's write_path_spice deck as written", written),
                          ("the same deck with the SDC load of the endpoint added", loaded)):
        lines.append(f"{label}: {result['arrival_ps']:.2f} ps ({result['arrival_ps'] - own:+.2f} ps)")
    lines += ["", "What OpenSTA's deck holds:"]
    lines += [f"{key}: {value}" for key, value in written["summary"].items()]
    return own, written["arrival_ps"], loaded["arrival_ps"], lines


SECOND_KEY = "paths/write-path-spice"


def second_held(own_ps, written_ps, loaded_ps, rows):
    """Errors of the second simulation: the deck with the endpoint load is held to the bound, and the
    deck as written to the figure of its pending row, which must go once it no longer misses."""
    errors = []
    if not all(math.isfinite(value) for value in (own_ps, written_ps, loaded_ps)):
        raise CompareError(f"second simulation: an arrival is not finite ({own_ps}, {written_ps}, {loaded_ps})")
    if abs(loaded_ps - own_ps) > SECOND_BOUND_PS:
        errors.append(f"the write_path_spice deck with the endpoint load differs from the chops deck by "
                      f"{loaded_ps - own_ps:+.2f} ps, past {SECOND_BOUND_PS:g} ps")
    written = abs(written_ps - own_ps)
    errors += pending.hold({SECOND_KEY: written} if written > SECOND_BOUND_PS else {}, rows, SECOND_KEY)
    return errors
