# ----------------------------------------------------------------------------
# regression.py    Causes of the kit stage error, ranked by regression
# ----------------------------------------------------------------------------

import csv
import time
from pathlib import Path

import numpy as np

from chops import kit, tables
from chops.analysis import compare
from chops.cases import folder as case_folder
from chops.cases.netlist import split_pin
from chops.liberty.lookup import bilinear
from chops.liberty.reader import read_cells, read_header

PS = 1e-12
FF = 1e-15

IDENTITY = ("case", "path", "instance", "from_pin", "to_pin", "receiver", "from_edge", "to_edge")
TARGET   = "error"
FEATURES = ("input_slew_ps", "load_ff", "shielding", "slew_ratio", "tail_ps", "leak_delay_ps", "kit_offset")

# Cases are held out whole, every second name of the cases given in sorted order from the second,
# so no path has stages on both sides and the side of a case follows from the names alone
MIN_TRAINING = 20
MIN_HELD_OUT = 10
COMMITTED    = ("chain_basic", "chain_complex", "tristate_a0", "tristate_a1", "resistive", "adder_rtl")

SEED    = 0
REPEATS = 30

# The kit table at OpenSTA's input slew and Ceff must give OpenSTA's cell delay. It did to within
# 0.0011 ps on all 143 cell rows of the six cases, well inside this bound.
OPENSTA_PS = 0.01


MEANINGS = {
    "input_slew_ps": "input slew of the cell arc in the chained SPICE run (ps)",
    "load_ff":       "own total capacitance of the net, wire, full-swing pins and a three-state driver's own pin (fF)",
    "shielding":     "1 minus the own Ceff over that total",
    "slew_ratio":    "input over output slew of the cell arc in the chained SPICE run",
    "tail_ps":       "chained delay of the cell arc less its ramp rerun delay (ps)",
    "leak_delay_ps": "case-analysis leak of OpenSTA's delay over the cell and net arcs (ps)",
    "kit_offset":    "kit table delay less the own table delay at OpenSTA's input slew and Ceff, "
                     "over the larger of the own delay's size and 40 ps",
}


class RegressionError(ValueError):
    pass


class SplitError(RegressionError):
    """A side of the split holds too few stages to fit or judge a model."""


def held_out(names):
    """Held-out cases of the cases given."""
    return tuple(sorted(set(names))[1::2])


# The six committed cases hold out chain_basic, resistive and tristate_a1
HELD_OUT = held_out(COMMITTED)


def _read(path, what):
    return tables.read(path, RegressionError, what)


def _number(row, column, where):
    return tables.number(row, column, RegressionError, where)


def _text(row, column, where):
    value = row.get(column)
    if not value:
        raise RegressionError(f"{tables.place(row, where)}: {column} is empty or missing")
    return value


def _one(rows, where, what, **values):
    missing = [key for key in values if key not in rows[0]]
    if missing:
        raise RegressionError(f"{tables.place(rows[0], where)}: the {what} has no column {', '.join(missing)}")
    found = [row for row in rows if all(row[key] == value for key, value in values.items())]
    if len(found) != 1:
        raise RegressionError(f"{where}: {len(found)} rows of the {what} fit, one is needed")
    return found[0]


# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------

class Library:
    """Delay tables of one Liberty file, read a cell at a time."""

    def __init__(self, path, what):
        self.path, self.what = Path(path), what
        try:
            self.header = read_header(self.path)
        except (OSError, kit.KitError) as error:
            raise RegressionError(f"{what} {self.path} cannot be read ({error})") from None
        self.cells = {}

    def delay(self, cell, related, pin, sense, timing_type, edge, slew_ps, load_ff):
        """Table delay in ps of the timing group of an arc, sense and type, at a slew and load."""
        if cell not in self.cells:
            try:
                self.cells[cell] = read_cells(self.path, [cell])[kit.full_name(cell)]
            except (OSError, kit.KitError) as error:
                raise RegressionError(f"{self.what} {self.path}: {error}") from None
        info = self.cells[cell]
        name = f"cell_{edge}"
        where = f"{self.what} {self.path}: {cell} {related} -> {pin} {name}"

        # The reader keeps each arc's tables in the order of its timing groups
        groups = [arc for arc in info.arcs if arc["related"] == related and arc["pin"] == pin and name in arc["tables"]]
        found = info.tables.get((related, pin, name), [])
        if len(groups) != len(found):
            raise RegressionError(f"{where}: {len(groups)} timing groups hold {len(found)} tables")

        # An enable arc's output edge follows the data, not the enable, so its sense says nothing of it
        if timing_type.startswith("three_state"):
            chosen = [table for arc, table in zip(groups, found) if arc["type"] == timing_type]
        else:
            chosen = [table for arc, table in zip(groups, found) if arc["sense"] == sense and arc["type"] == timing_type]
        if len(chosen) != 1:
            raise RegressionError(f"{where}: {len(chosen)} tables of a {sense} {timing_type} group")
        index_1, index_2, values = chosen[0]
        scale = self.header.time_scale
        return bilinear(index_1, index_2, values, slew_ps * PS / scale,
                        load_ff * FF / self.header.capacitance_scale) * scale / PS


def kit_offset(kit_ps, own_ps):
    """Kit table delay over the own table's, less one, with the own delay floored like the stage error."""
    return (kit_ps - own_ps) / max(abs(own_ps), compare.FLOOR_PS)


# ----------------------------------------------------------------------------
# Feature table
# ----------------------------------------------------------------------------

def _instance_cells(root, name, build="build", corner="tt"):
    try:
        case = case_folder.load(root, name, corner, build)
    except case_folder.CaseError as error:
        raise RegressionError(str(error)) from None
    cells = {}
    for net in case.parasitics.nets.values():
        for connection in net.connections:
            if connection.kind == "I" and connection.cell:
                cells[connection.name.split(":")[0]] = connection.cell
    return cells


def _case_rows(name, root, build, kit_tables, own_tables):
    folder = Path(build) / "cases" / name
    sta_rows = _read(folder / "sta_stages.csv", "OpenSTA stage table")
    spice_rows = _read(folder / "spice_stages.csv", "SPICE stage table")
    ramp_rows = _read(folder / "ramp_stages.csv", "ramp stage table")
    own_rows = _read(folder / "own_stages.csv", "own stage table")
    try:
        found = compare.unique(compare.stages(compare.join(sta_rows, spice_rows, name)))
    except compare.CompareError as error:
        raise RegressionError(str(error)) from None
    cells = _instance_cells(root, name, build)

    rows = []
    for stage in found:
        path, source, output = stage["path"], stage["from_pin"], stage["to_pin"]
        where = f"case {name} path {path} {source} {stage['from_edge']} -> {stage['receiver']}"
        sta_cell = _one(sta_rows, where, "OpenSTA stage table", path=path, kind="cell", from_pin=source,
                        to_pin=output)
        sta_net = _one(sta_rows, where, "OpenSTA stage table", path=path, kind="net", from_pin=output,
                       to_pin=stage["receiver"])
        spice_cell = _one(spice_rows, where, "SPICE stage table", path=path, kind="cell", from_pin=source,
                          to_pin=output)
        ramp = _one(ramp_rows, where, "ramp stage table", path=path, kind="cell", from_pin=source, to_pin=output,
                    from_edge=stage["from_edge"])
        own = _one(own_rows, where, "own stage table", stage=ramp["stage"], from_pin=source, to_pin=output,
                   from_edge=stage["from_edge"], to_edge=stage["to_edge"])

        # Shielding is taken against the own total, full-swing pins and wire, which is also the load
        total = _number(own, "total_c_ff", where)
        if total <= 0.0:
            raise RegressionError(f"{tables.place(own, where)}: total_c_ff is {total:g}, not a load")
        shielding = 1.0 - _number(own, "ceff_ff", where) / total

        # Both tables are read where OpenSTA read the kit's, at its input slew and Ceff
        instance = stage["instance"]
        if instance not in cells:
            raise RegressionError(f"{where}: instance {instance} is not in the SPEF of {name}")
        sense = "positive_unate" if stage["from_edge"] == stage["to_edge"] else "negative_unate"
        arc = (cells[instance], split_pin(source)[1], split_pin(output)[1], sense, _text(own, "timing_type", where),
               stage["to_edge"], _number(sta_cell, "input_slew_ps", where), _number(sta_cell, "ceff_ff", where))
        kit_ps = kit_tables.delay(*arc)
        sta_ps = _number(sta_cell, "delay_ps", where)
        if abs(kit_ps - sta_ps) > OPENSTA_PS:
            raise RegressionError(f"{where}: the kit table gives {kit_ps:.4f} ps at OpenSTA's input slew and Ceff, "
                                  f"OpenSTA {sta_ps:.4f} ps")
        offset = {} if own_tables is None else {"kit_offset": kit_offset(kit_ps, own_tables.delay(*arc))}

        rows.append({key: stage[key] for key in IDENTITY} | {
            TARGET: stage["error"],
            "input_slew_ps": _number(spice_cell, "input_slew_ps", where),
            "load_ff": total,
            "shielding": shielding,
            "slew_ratio": _number(ramp, "slew_ratio", where),
            "tail_ps": _number(ramp, "tail_ps", where),
            "leak_delay_ps": _number(sta_cell, "leak_delay_ps", where) + _number(sta_net, "leak_delay_ps", where),
        } | offset)
    return rows


def own_liberty(build, corner):
    return Path(build) / "lib" / corner / f"chops_{corner}.lib"


def features(names, root, build, corner, own=True):
    """One row per unique cell stage of the cases: identity, the signed stage error and its features.
    Without own, the own Liberty is not read and the rows have no kit_offset."""
    kit_tables = Library(kit.kit_liberty(corner), "kit Liberty")
    own_tables = Library(own_liberty(build, corner), "own Liberty") if own else None
    rows = []
    for name in names:
        rows += _case_rows(name, root, build, kit_tables, own_tables)
    return rows


# ----------------------------------------------------------------------------
# Models and ranking
# ----------------------------------------------------------------------------

def _label(row):
    return " ".join(str(row.get(key, "?")) for key in ("case", "path", "from_pin", "from_edge", "receiver"))


def matrix(rows, features=FEATURES):
    """Features and target of the rows as arrays; a missing column or a value that is not a finite
    number fails with the stage and the column."""
    values, target = [], []
    for row in rows:
        where = f"stage {_label(row)}"
        missing = [column for column in ("case",) + features + (TARGET,) if column not in row]
        if missing:
            raise RegressionError(f"{where}: no column {', '.join(missing)}")
        values.append([_number(row, column, where) for column in features])
        target.append(_number(row, TARGET, where))
    return np.array(values, dtype=float).reshape(len(values), len(features)), np.array(target, dtype=float)


def split(rows, held=HELD_OUT, given=None):
    """Training and held-out rows, by whole case; a side with too few stages fails with both
    minimum counts and the cases given."""
    chosen_held = [row for row in rows if row.get("case") in held]
    training = [row for row in rows if row.get("case") not in held]
    given = sorted(set(given) if given is not None else {row.get("case") for row in rows})
    for side, chosen, least in (("training", training, MIN_TRAINING), ("held-out", chosen_held, MIN_HELD_OUT)):
        if len(chosen) < least:
            other, most = ("held-out", MIN_HELD_OUT) if side == "training" else ("training", MIN_TRAINING)
            raise SplitError(f"{len(chosen)} {side} stages, at least {least} are needed beside at least {most} "
                             f"{other} stages (cases given: {', '.join(given) or 'none'}, held out: "
                             f"{', '.join(held) or 'none'})")
    return training, chosen_held


def fit(rows, held=HELD_OUT, given=None, features=FEATURES):
    """Both models on the training side, their held-out R^2 and the permutation ranking."""
    from sklearn.ensemble import GradientBoostingRegressor
    from sklearn.inspection import permutation_importance
    from sklearn.linear_model import LinearRegression
    from sklearn.pipeline import make_pipeline
    from sklearn.preprocessing import StandardScaler

    training, held = split(rows, held, given)
    train_x, train_y = matrix(training, features)
    held_x, held_y = matrix(held, features)
    boosted = GradientBoostingRegressor(random_state=SEED).fit(train_x, train_y)
    linear = make_pipeline(StandardScaler(), LinearRegression()).fit(train_x, train_y)
    ranking = permutation_importance(boosted, held_x, held_y, n_repeats=REPEATS, random_state=SEED)
    order = sorted(range(len(features)), key=lambda k: (-ranking.importances_mean[k], features[k]))
    return {
        "training": training, "held": held,
        "boosted_r2": float(boosted.score(held_x, held_y)),
        "linear_r2": float(linear.score(held_x, held_y)),
        "ranking": [(features[k], float(ranking.importances_mean[k]), float(ranking.importances_std[k]))
                    for k in order],
        "coefficients": dict(zip(features, (float(value) for value in linear[-1].coef_))),
    }


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _cases(rows):
    counts = {}
    for row in rows:
        counts[row["case"]] = counts.get(row["case"], 0) + 1
    return ", ".join(f"{name} {count}" for name, count in sorted(counts.items())) or "none"


def report(rows, folder, held_cases=HELD_OUT, given=None, features=FEATURES):
    """Fit, rank and write reports/regression.txt and regression_stages.csv; returns the summary lines."""
    start = time.monotonic()
    result = fit(rows, held_cases, given, features)
    training, held = result["training"], result["held"]
    explained = result["boosted_r2"] >= 0.0

    summary = [f"regression: {len(training)} training stages ({_cases(training)}), {len(held)} held out "
               f"({_cases(held)})",
               f"held-out R^2 {result['boosted_r2']:.3f} boosted, {result['linear_r2']:.3f} linear"]
    if explained:
        summary.append("ranking: " + ", ".join(f"{name} {mean:.4f} +- {spread:.4f}"
                                               for name, mean, spread in result["ranking"]))
    else:
        summary.append(f"the boosted model's held-out R^2 is below zero, so its ranking does not explain "
                       f"the stage error")

    lines = ["# Stage error of OpenSTA with the kit tables, by regression", "",
             f"Training stages: {len(training)} ({_cases(training)}). Held-out stages: {len(held)} "
             f"({_cases(held)}). The cases {', '.join(held_cases)} are held out whole and every other case trains: "
             f"every second case of those given, in sorted order from the second.",
             "",
             "The target is the signed stage error, OpenSTA less SPICE over the larger of the SPICE stage "
             "delay's size and 40 ps. The features are listed below.", "",
             "| Feature | Meaning |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in MEANINGS.items() if name in features]
    if "kit_offset" not in features:
        lines += ["", "kit_offset is left out, since the build holds no own Liberty to read the own tables from."]
    lines += ["", "The table gives the held-out R^2 of both models, fitted on the training stages.", "",
              "| Model | Held-out R^2 |", "|---|---|",
              f"| Gradient boosting (random_state {SEED}) | {result['boosted_r2']:.4f} |",
              f"| Linear on standardised features | {result['linear_r2']:.4f} |", ""]
    if not explained:
        lines += ["The boosted model's held-out R^2 is below zero, so it predicts the held-out stages worse "
                  "than their mean, and the ranking below does not explain the stage error.", ""]
    lines += [f"Causes are ranked by permutation importance on the held-out stages, the mean fall of R^2 over "
              f"{REPEATS} repeats (random_state {SEED}) with its standard deviation. The linear model's "
              f"standardised coefficient is given beside each as a check.", "",
              "| Rank | Feature | Importance | Spread | Linear coefficient |", "|---|---|---|---|---|"]
    lines += [f"| {rank} | {name} | {mean:.4f} | {spread:.4f} | {result['coefficients'][name]:+.4f} |"
              for rank, (name, mean, spread) in enumerate(result["ranking"], 1)]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "regression_stages.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("side",) + IDENTITY + (TARGET,) + features)
        for side, chosen in (("training", training), ("held-out", held)):
            for row in chosen:
                writer.writerow([side] + [row[key] for key in IDENTITY]
                                + [f"{float(row[key]):.6g}" for key in (TARGET,) + features])
    summary.append(f"regression fitted and ranked in {time.monotonic() - start:.1f} s")
    (folder / "regression.txt").write_text("\n".join(lines) + "\n")
    return summary
