# ----------------------------------------------------------------------------
# histograms.py    Error histograms per arc class and case set
# ----------------------------------------------------------------------------

import bisect
import math
from collections import namedtuple
from pathlib import Path

import matplotlib
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from chops import tables
from chops.analysis import compare
from chops.reduce import gates

# Charts are drawn on an Agg canvas of their own, never through pyplot, so no display is opened
matplotlib.use("Agg")

CLASSES = ("cell rise", "cell fall", "three-state", "net near", "net far")
ALL = "all"


class HistogramError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Bins
# ----------------------------------------------------------------------------

# Bin k holds low + k * width <= value < low + (k + 1) * width. Values below the range or at its
# top and above go to the under and over bins, which are printed with the rest.
Scale = namedtuple("Scale", "low width bins label digits")
Compared = namedtuple("Compared", "title cell net")

FIGURES = {
    "kit":  Compared("OpenSTA with the kit tables against the chained SPICE run",
                     Scale(-0.50, 0.05, 20, "stage error, share of max(|SPICE|, 40 ps)", 3),
                     Scale(-5.00, 0.50, 20, "net delay error (ps)", 2)),
    "own":  Compared("own calculator against the ramp rerun",
                     Scale(-1.50, 0.10, 30, "cell delay error, share of 5% or 2 ps", 3),
                     Scale(-5.00, 0.50, 20, "net delay error (ps)", 2)),
    "tail": Compared("waveform tail, chained SPICE delay less the ramp rerun's",
                     Scale(-10.0, 2.50, 24, "cell delay tail (ps)", 2),
                     Scale(-0.50, 0.05, 20, "net delay tail (ps)", 3)),
}

Item = namedtuple("Item", "case arc_class value name")


def scale_of(figure, arc_class):
    return FIGURES[figure].net if arc_class.startswith("net") else FIGURES[figure].cell


def edges(scale):
    return [round(scale.low + index * scale.width, 9) for index in range(scale.bins + 1)]


def counts(values, scale, what="values"):
    """Counts of the under bin, every bin of the scale, and the over bin."""
    found = [0] * (scale.bins + 2)
    bounds = edges(scale)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HistogramError(f"{what}: {value!r} is not a finite number")
        found[bisect.bisect_right(bounds, value)] += 1
    return found


def statistics(items, what):
    """Count, median of the size, signed median and the item of the largest size; equal sizes go to
    the positive value, then to the name that sorts last."""
    values = [item.value for item in items]
    if not items:
        return 0, None, None, None
    size = tables.median([abs(value) for value in values], what, HistogramError)
    signed = tables.median(values, what, HistogramError)
    worst = tables.greatest(items, lambda item: (abs(item.value), item.value, item.name), what, HistogramError)
    return len(items), size, signed, worst


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def _number(row, column, where):
    return tables.number(row, column, HistogramError, where)


# Text columns that the figures and the misses list read, besides their numbers
COLUMNS = {
    "own_stages.csv":    ("case", "stage", "instance", "from_pin", "to_pin", "from_edge", "to_edge", "timing_type",
                          "unseen"),
    "own_paths.csv":     ("case", "path"),
    "ramp_stages.csv":   ("case", "stage", "kind", "instance", "net", "from_pin", "to_pin", "from_edge", "to_edge"),
    "playback.csv":      ("case", "stage", "net", "instance", "from_pin", "to_pin", "from_edge", "to_edge"),
    "sdf_arrivals.csv":  ("case", "path", "pin", "edge"),
    "own_nets.csv":      ("case", "stage", "net", "from_pin", "to_pin", "to_edge"),
}


def _read(path, what):
    rows = tables.read(path, HistogramError, what)
    lacking = [column for column in COLUMNS[Path(path).name] if column not in rows[0]]
    if lacking:
        raise HistogramError(f"{what} {path} has no column {', '.join(lacking)}")
    return rows


def read_case(case, root, build):
    """Every table of one case that the histograms and the misses list read."""
    folder = Path(build) / "cases" / case

    def read(name, what):
        return _read(folder / name, what)

    from chops.cases import folder as case_folder

    joined, stage_list, order_misses = compare.compare_case(case, Path(root) / case, build)
    return {
        "case": case, "joined": joined, "stages": compare.unique(stage_list), "order": order_misses,
        "nets": case_folder.load(root, case, "tt", build).parasitics.nets,
        "own": read("own_stages.csv", "own stage table"), "paths": read("own_paths.csv", "own path table"),
        "ramp": read("ramp_stages.csv", "ramp stage table"), "playback": read("playback.csv", "playback table"),
        "sdf": read("sdf_arrivals.csv", "SDF arrival table"),
    }


def own_nets(build, cases):
    """Rows of the own net table by case; a case without rows fails."""
    path = Path(build) / "reports" / "own_nets.csv"
    rows = _read(path, "own net table")
    found = {case: [row for row in rows if row["case"] == case] for case in cases}
    for case, own in found.items():
        if not own:
            raise HistogramError(f"own net table {path} holds no net of case {case}")
    return found


def net_class(nets, case, net, driver, receiver):
    """Net far for the receiver of most resistance from the driver, which is also a receiver alone on
    its line, since the line runs on past the near receivers to it; net near for every other."""
    if net not in nets:
        raise HistogramError(f"case {case}: net {net} is not in the SPEF")
    order = compare.receiver_order(nets[net], driver)
    if receiver not in order:
        raise HistogramError(f"case {case}: {receiver} is not a receiver of net {net} in the SPEF")
    return "net far" if receiver == order[-1] else "net near"


def three_state(own_rows):
    return {(row["case"], row["from_pin"], row["to_pin"]) for row in own_rows
            if row["timing_type"] != "combinational"}


def _cell_class(case, row, enables):
    return "three-state" if (case, row["from_pin"], row["to_pin"]) in enables else f"cell {row['to_edge']}"


def kit_items(tables_of_case):
    """Stage errors of the cell arcs as shares, and net arc errors in ps, each arc once."""
    case, nets = tables_of_case["case"], tables_of_case["nets"]
    enables = three_state(tables_of_case["own"])
    items = [Item(case, _cell_class(case, stage, enables), stage["error"],
                  f"{case} {stage['from_pin']} {stage['from_edge']} -> {stage['to_pin']} {stage['to_edge']} -> "
                  f"{stage['receiver']}") for stage in tables_of_case["stages"]]
    seen = set()
    for row in tables_of_case["joined"]:
        key = (row["from_pin"], row["to_pin"], row["from_edge"], row["to_edge"])
        if row["kind"] != "net" or key in seen:
            continue
        seen.add(key)
        items.append(Item(case, net_class(nets, case, row["net"], row["from_pin"], row["to_pin"]),
                          row["sta_delay_ps"] - row["spice_delay_ps"],
                          f"{case} net {row['net']} {row['from_pin']} -> {row['to_pin']} {row['to_edge']}"))
    return items


def own_items(tables_of_case, net_rows):
    """Own cell delay error as a signed share of 5% or 2 ps, and own net delay error in ps."""
    case, nets = tables_of_case["case"], tables_of_case["nets"]
    items = []
    for row in tables_of_case["own"]:
        where = f"case {case} stage {row['stage']}"
        own, ramp = _number(row, "own_delay_ps", where), _number(row, "ramp_delay_ps", where)
        items.append(Item(case, gates.arc_class(row), math.copysign(gates.stage_excess(own, ramp), own - ramp),
                          f"{case} {row['from_pin']} {row['from_edge']} -> {row['to_pin']} {row['to_edge']}"))
    for row in net_rows:
        where = f"case {case} stage {row['stage']} net {row['net']}"
        error = _number(row, "own_delay_ps", where) - _number(row, "ramp_delay_ps", where)
        items.append(Item(case, net_class(nets, case, row["net"], row["from_pin"], row["to_pin"]), error,
                          f"{case} net {row['net']} {row['from_pin']} -> {row['to_pin']} {row['to_edge']}"))
    return items


def tail_items(tables_of_case):
    """Chained delay less ramp delay in ps of every arc of the rerun, each stage once."""
    case, nets = tables_of_case["case"], tables_of_case["nets"]
    enables = three_state(tables_of_case["own"])
    items, seen = [], set()
    for row in tables_of_case["ramp"]:
        key = (row["stage"], row["kind"], row["to_pin"])
        if key in seen:
            continue
        seen.add(key)
        tail = _number(row, "tail_ps", f"case {case} stage {row['stage']} {row['to_pin']}")
        if row["kind"] == "cell":
            arc_class = _cell_class(case, row, enables)
            name = f"{case} {row['from_pin']} {row['from_edge']} -> {row['to_pin']} {row['to_edge']}"
        else:
            arc_class = net_class(nets, case, row["net"], row["from_pin"], row["to_pin"])
            name = f"{case} net {row['net']} {row['from_pin']} -> {row['to_pin']} {row['to_edge']}"
        items.append(Item(case, arc_class, tail, name))
    return items


def collect(cases, root, build):
    """Items of every figure over the cases, and the tables read for them."""
    read = [read_case(case, root, build) for case in cases]
    nets = own_nets(build, cases)
    items = {"kit": [], "own": [], "tail": []}
    for found in read:
        items["kit"] += kit_items(found)
        items["own"] += own_items(found, nets[found["case"]])
        items["tail"] += tail_items(found)
    return items, read


# ----------------------------------------------------------------------------
# Text and PNG
# ----------------------------------------------------------------------------

def _value(value, scale):
    return "-" if value is None else f"{value:+.{scale.digits}f}"


def text(figure, arc_class, case_set, items):
    scale = scale_of(figure, arc_class)
    what = f"{figure} figures of {arc_class} in {case_set}"
    found = counts([item.value for item in items], scale, what)
    count, size, signed, worst = statistics(items, what)
    where = "all cases" if case_set == ALL else f"case {case_set}"
    lines = [f"{FIGURES[figure].title}, {arc_class}, {where}", f"{scale.label[0].upper()}{scale.label[1:]}", "",
             f"Count          {count}",
             f"Median size    {'-' if size is None else f'{size:.{scale.digits}f}'}",
             f"Signed median  {_value(signed, scale)}",
             f"Worst          {_value(None if worst is None else worst.value, scale)}"
             + ("" if worst is None else f" at {worst.name}"), "",
             f"{'From':>10s}  {'To':>10s}  {'Count':>5s}"]
    bounds = edges(scale)
    labels = ([("below", bounds[0])] + list(zip(bounds, bounds[1:])) + [(bounds[-1], "above")])
    largest = max(found) or 1
    for (low, high), number in zip(labels, found):
        low = low if isinstance(low, str) else f"{low:+.{scale.digits}f}"
        high = high if isinstance(high, str) else f"{high:+.{scale.digits}f}"
        bar = "#" * math.ceil(50 * number / largest) if number else ""
        lines.append(f"{low:>10s}  {high:>10s}  {number:5d}  {bar}".rstrip())
    return "\n".join(lines) + "\n", (count, size, signed, worst)


def png(path, figure, arc_class, case_set, items):
    """Bar chart of the same bins, with the under and over bins hatched one bin width outside."""
    scale = scale_of(figure, arc_class)
    found = counts([item.value for item in items], scale, f"{figure} figures of {arc_class} in {case_set}")
    centres = [scale.low + (index - 0.5) * scale.width for index in range(scale.bins + 2)]
    chart = Figure(figsize=(6.4, 4.0), dpi=100)
    chart.subplots_adjust(left=0.1, right=0.97, bottom=0.13, top=0.92)
    FigureCanvasAgg(chart)
    axes = chart.add_subplot()
    axes.bar(centres[1:-1], found[1:-1], width=scale.width, color="#4c72b0", edgecolor="black", linewidth=0.5)
    axes.bar([centres[0], centres[-1]], [found[0], found[-1]], width=scale.width, color="white", hatch="//",
             edgecolor="black", linewidth=0.5)
    axes.set_xlabel(f"{scale.label}, under and over bins hatched")
    axes.set_ylabel("arcs")
    where = "all cases" if case_set == ALL else case_set
    axes.set_title(f"{figure}: {arc_class}, {where} ({len(items)} arcs)", fontsize=10)
    axes.set_xlim(centres[0] - scale.width, centres[-1] + scale.width)
    chart.savefig(path, format="png", dpi=100, metadata={"Software": None})


def file_name(figure, arc_class):
    return f"{figure}_{arc_class.replace(' ', '_').replace('-', '_')}"


def write(items, cases, folder, set_folder=None):
    """Text and PNG of every figure and arc class for each case in folder and all cases together in
    set_folder (folder by default), and a summary table beside the latter; returns the summary lines
    of all cases together."""
    folder = Path(folder)
    set_folder = Path(set_folder or folder)
    header = (f"{'Set':14s} {'Figure':6s} {'Class':12s} {'Count':>5s} {'Median':>9s} {'Signed':>9s} "
              f"{'Worst':>9s}  Worst arc")
    summary, lines = [header], []
    for case_set in list(cases) + [ALL]:
        target = (set_folder if case_set == ALL else folder) / case_set
        target.mkdir(parents=True, exist_ok=True)
        for figure in FIGURES:
            for arc_class in CLASSES:
                members = [item for item in items[figure] if item.arc_class == arc_class
                           and case_set in (ALL, item.case)]
                body, (count, size, signed, worst) = text(figure, arc_class, case_set, members)
                (target / f"{file_name(figure, arc_class)}.txt").write_text(body)
                png(target / f"{file_name(figure, arc_class)}.png", figure, arc_class, case_set, members)
                scale = scale_of(figure, arc_class)
                line = (f"{case_set:14s} {figure:6s} {arc_class:12s} {count:5d} "
                        f"{'-' if size is None else f'{size:.{scale.digits}f}':>9s} {_value(signed, scale):>9s} "
                        f"{_value(None if worst is None else worst.value, scale):>9s}  "
                        f"{'' if worst is None else worst.name}")
                summary.append(line.rstrip())
                if case_set == ALL:
                    lines.append(line.rstrip())
    set_folder.mkdir(parents=True, exist_ok=True)
    (set_folder / "summary.txt").write_text("\n".join(summary) + "\n")
    return [header] + lines
