# ----------------------------------------------------------------------------
# report.py    Own calculator tables and summary
# ----------------------------------------------------------------------------

import csv
import math
from pathlib import Path

from chops import tables
from chops.reduce import gates

STAGE_COLUMNS = (
    "case", "stage", "path", "instance", "from_pin", "to_pin", "from_edge", "to_edge", "timing_type", "side_state",
    "unseen", "input_slew_ps", "ramp_delay_ps", "own_delay_ps", "own_excess", "ceff_ff", "updates", "passes",
    "matching_load_ff", "spice_charge_ceff_ff", "total_c_ff", "total_c_delay_ps", "total_c_excess", "pi_c1_ff",
    "pi_r_ohm", "pi_c2_ff", "pi_ceff_ff", "pi_delay_ps", "pi_excess", "sta_delay_ps", "sta_ceff_ff",
)
NET_COLUMNS = ("case", "stage", "net", "from_pin", "to_pin", "to_edge", "ramp_delay_ps", "own_delay_ps",
               "elmore_ps", "sta_delay_ps", "ramp_slew_ps", "own_slew_ps", "receiver_model")
PATH_COLUMNS = ("case", "path", "stages", "spice_path_ps", "own_path_ps", "error")
PI_COLUMNS = ("case", "net", "driver", "edge", "own_c1_ff", "own_r_ohm", "own_c2_ff", "sta_c1_ff", "sta_r_ohm",
              "sta_c2_ff", "worst", "element")
VARIANTS = (("own", "own_delay_ps"), ("total C", "total_c_delay_ps"), ("own on the pi", "pi_delay_ps"),
            ("OpenSTA", "sta_delay_ps"))
MISSING = {"own_delay_ps": "no own delay", "total_c_delay_ps": "no total-C delay", "pi_delay_ps": "no pi delay",
           "sta_delay_ps": "no OpenSTA row for the stage"}


def _text(value):
    if isinstance(value, float):
        return f"{value:.4f}"
    return "" if value is None else str(value)


def write_csv(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([_text(row.get(column)) for column in columns])


def annotate(cells, paths):
    for row in cells:
        spice = row["ramp_delay_ps"]
        row["own_excess"] = gates.stage_excess(row["own_delay_ps"], spice)
        row["total_c_excess"] = gates.stage_excess(row["total_c_delay_ps"], spice)
        row["pi_excess"] = gates.stage_excess(row["pi_delay_ps"], spice)
    for row in paths:
        row["error"] = gates.path_error(row["own_path_ps"], row["spice_path_ps"])


def summary(cells, paths, checks):
    """Lines of the summary: worst excess per arc class for each calculator, the worst path and
    the pi consistency."""
    lines = ["| Arc class | Stages | Variant | Worst excess | Median excess | Worst stage | SPICE ps | Variant ps |",
             "|---|---|---|---|---|---|---|---|"]
    judged = [row for row in cells if int(row["unseen"])]
    classes = sorted({gates.arc_class(row) for row in judged})
    left_out = []
    for label in classes:
        members = [row for row in judged if gates.arc_class(row) == label]
        for variant, column in VARIANTS:
            figures = {id(row): tables.number(row, column, gates.GateError, gates.name(row), blank=True)
                       for row in members}
            usable = [row for row in members if figures[id(row)] is not None]
            if len(usable) < len(members):
                left_out.append(f"{variant} on {label}: {len(members) - len(usable)} of {len(members)} stages not "
                                f"computed ({MISSING[column]})")
            if not usable:
                continue

            def excess(row):
                return gates.stage_excess(figures[id(row)], row["ramp_delay_ps"])
            top = gates.worst(usable, excess)
            middle = tables.median([excess(row) for row in usable], f"{variant} excesses on {label}",
                                   gates.GateError)
            lines.append(f"| {label} | {len(usable)} | {variant} | {excess(top):.2f} | {middle:.2f} | "
                         f"{gates.name(top)} | {top['ramp_delay_ps']:.2f} | {figures[id(top)]:.2f} |")
    if left_out:
        lines += [""] + [line + "." for line in left_out]
    top, size, _ = gates.path_gate(paths)
    lines += ["", f"Worst timed path: {top['case']} {top['path']}, own {top['own_path_ps']:.2f} ps against "
              f"SPICE {top['spice_path_ps']:.2f} ps ({top['error']:+.2%}) over {len(paths)} paths."]

    # A pi element against a zero reference differs by inf, which the consistency check has already
    # failed by name, so only a NaN is refused here
    if not checks:
        raise gates.GateError("no pi models to pick the worst of")
    for row in checks:
        if math.isnan(row["worst"]):
            raise gates.GateError(f"pi of {row['case']} net {row['net']}: its difference from report_dcalc is NaN")
    worst_pi = max(checks, key=lambda row: (row["worst"], row["case"], row["net"]))
    lines.append(f"Own pi on OpenSTA's inputs against report_dcalc: {len(checks)} pi models, worst "
                 f"{worst_pi['worst']:.4%} ({worst_pi['case']} {worst_pi['net']} {worst_pi['element']}).")
    return lines


def blocked_lines(nets):
    """One line for each receiver pin that the own calculator took on a blocked model."""
    found = {}
    for row in nets:
        model = row.get("receiver_model") or ""
        if model.startswith("blocked "):
            found.setdefault((row["case"], row["to_pin"], model), set()).add(row["net"])
    return [f"Receiver {pin} of {case} on net {', '.join(sorted(names))}: {model}, measured in the state of its ties."
            for (case, pin, model), names in sorted(found.items())]


def write(cells, nets, paths, checks, folder):
    """Reports of every case reduced into this build folder: the rows of these cases, and those
    that the reports hold of any other."""
    folder = Path(folder)
    merged = {}
    for name, columns, rows in (("own_stages.csv", STAGE_COLUMNS, cells), ("own_nets.csv", NET_COLUMNS, nets),
                                ("own_paths.csv", PATH_COLUMNS, paths), ("pi_check.csv", PI_COLUMNS, checks)):
        merged[name] = tables.merge(folder / name, rows, gates.GateError, "own calculator report")
        write_csv(folder / name, columns, merged[name])
    lines = summary(merged["own_stages.csv"], merged["own_paths.csv"], merged["pi_check.csv"])
    blocked = blocked_lines(merged["own_nets.csv"])
    if blocked:
        lines += [""] + blocked
    (folder / "own.md").write_text("\n".join(lines) + "\n")
    return lines
