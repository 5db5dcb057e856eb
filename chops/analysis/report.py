# ----------------------------------------------------------------------------
# report.py    Stage tables, misses and the kit median
# ----------------------------------------------------------------------------

import csv
from pathlib import Path

from chops import tables
from chops.analysis import compare
from chops.cases.netlist import split_pin
from chops.sta import constants

ROW_COLUMNS = ("case", "path", "row", "kind", "on_path", "instance", "from_pin", "to_pin", "from_edge", "to_edge",
               "sta_input_slew_ps", "spice_input_slew_ps", "sta_load_ff", "spice_ceff_ff", "sta_delay_ps",
               "spice_delay_ps", "sta_arrival_ps", "spice_arrival_ps", "sta_slew_ps", "spice_slew_ps", "side_state")
STAGE_COLUMNS = ("case", "path", "instance", "from_pin", "to_pin", "receiver", "from_edge", "to_edge", "sta_ps",
                 "spice_ps", "error", "error_ps", "ratio")


def _text(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.4f}"
    return str(value)


def _csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([_text(row[column]) for column in columns])


def _markdown(joined, stage_list):
    lines = ["# Stage tables, OpenSTA (kit tt Liberty) against SPICE", "",
             "Delays, slews and arrivals in ps, loads in fF. The SPICE load of a cell arc is its Ceff by charge.", ""]
    errors = {(stage.get("case"), stage["path"], stage["to_pin"]): stage for stage in stage_list}
    for stage in stage_list:
        errors.setdefault((stage.get("case"), stage.get("from_pin"), stage.get("from_edge"), stage["to_pin"]), stage)
    for case in dict.fromkeys(row["case"] for row in joined):
        for path in dict.fromkeys(row["path"] for row in joined if row["case"] == case):
            lines += [f"## {case} {path}", "",
                      "| Arc | Edge | Slew in STA / SPICE | Load STA / SPICE | Delay STA / SPICE | "
                      "Arrival STA / SPICE | Stage error |",
                      "|---|---|---|---|---|---|---|"]
            for row in joined:
                if row["case"] != case or row["path"] != path:
                    continue
                arc = f"{row['from_pin']} -> {row['to_pin']}" + ("" if row["on_path"] == "1" else " (off path)")
                ceff = row["spice_ceff_ff"]
                load = f"{row['sta_load_ff']:.2f} / " + ("-" if ceff in (None, "") else f"{ceff:.2f}")
                stage = None
                if row["kind"] == "cell":
                    stage = errors.get((row.get("case"), path, row["to_pin"]),
                                       errors.get((row.get("case"), row["from_pin"], row["from_edge"], row["to_pin"])))
                error = f"{100 * stage['error']:+.1f}% ({stage['error_ps']:+.1f} ps)" if stage else ""
                lines.append(f"| {arc} | {row['from_edge']} -> {row['to_edge']} | "
                             f"{row['sta_input_slew_ps']:.1f} / {row['spice_input_slew_ps']:.1f} | {load} | "
                             f"{row['sta_delay_ps']:.2f} / {row['spice_delay_ps']:.2f} | "
                             f"{row['sta_arrival_ps']:.1f} / {row['spice_arrival_ps']:.1f} | {error} |")
            lines.append("")
    return "\n".join(lines)


def _figures(kept):
    """Kit median, worst stage and the stages past the bound of a list of unique stages."""
    median = compare.kit_median([stage["error"] for stage in kept])
    worst = tables.greatest(kept, lambda stage: (abs(stage["error"]), stage["case"], stage["from_pin"],
                                                 stage["receiver"]), "stage errors", compare.CompareError)
    past = [stage for stage in kept if 100 * abs(stage["error"]) > compare.STAGE_BOUND_PCT]
    return median, worst, past


def _summary(kept, order_count, folder):
    median, worst, past = _figures(kept)
    summary = [f"kit median {median:.2f}% over {len(kept)} stages (bound {compare.KIT_MEDIAN_PCT:g}%)",
               f"worst stage {worst['case']} {worst['from_pin']} {worst['from_edge']} -> {worst['receiver']}: "
               f"OpenSTA {worst['sta_ps']:.2f} ps, SPICE {worst['spice_ps']:.2f} ps ({100 * worst['error']:+.1f}%)",
               f"{len(past)} stages past {compare.STAGE_BOUND_PCT:g}%, {order_count} path nets out of "
               f"near-to-far order"]
    # The case-analysis leak is read from the OpenSTA stage table of the build that holds these reports
    for case in dict.fromkeys(stage["case"] for stage in kept):
        own = [stage["error"] for stage in kept if stage["case"] == case]
        sta_rows = tables.read(folder.parent / "cases" / case / "sta_stages.csv", compare.CompareError, "stage table")
        summary.append(f"{case}: median {compare.kit_median(own, f'stage errors of {case}'):.2f}% over "
                       f"{len(own)} stages, {constants.leak_text(constants.leak_summary(sta_rows, case))}")
    return summary


def write(results, folder):
    """Reports of every case compared into this build folder, these cases' rows in place of those
    the reports held; returns the kit median, the worst stage, the misses and the summary of these
    cases."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    joined, stage_list, order_misses = [], [], []
    for case_joined, case_stages, case_misses in results:
        joined += case_joined
        stage_list += case_stages
        order_misses += case_misses
    kept = compare.unique(stage_list)
    median, worst, past = _figures(kept)
    summary = _summary(kept, len(order_misses), folder)

    # Every case compared before keeps its rows
    all_joined = tables.merge(folder / "stages.csv", joined, compare.CompareError, "stage report")
    all_kept = tables.merge(folder / "stage_errors.csv", kept, compare.CompareError, "stage report")
    for row in all_joined:
        if row["spice_ceff_ff"] == "":
            row["spice_ceff_ff"] = None
    cases = {row["case"] for row in joined}
    others = [stage for stage in all_kept if stage["case"] not in cases]
    _csv(folder / "stages.csv", ROW_COLUMNS, all_joined)
    _csv(folder / "stage_errors.csv", STAGE_COLUMNS, all_kept)
    (folder / "stages.md").write_text(_markdown(all_joined, stage_list + others))
    order_count = len(order_misses) + _order_count(folder, cases)
    (folder / "summary.txt").write_text("\n".join(_summary(all_kept, order_count, folder)) + "\n")
    _order_store(folder, order_misses, cases)
    return median, worst, past, order_misses, summary


def _order_count(folder, cases):
    """Order misses that the reports hold of cases other than these."""
    path = folder / "order_misses.txt"
    if not path.is_file():
        return 0
    return sum(1 for line in path.read_text().splitlines() if line and line.split()[0] not in cases)


def _order_store(folder, misses, cases):
    lines = [f"{miss['case']} {miss['path']} {miss['net']} {miss['near']} {miss['far']}" for miss in misses]
    path = folder / "order_misses.txt"
    path.write_text("".join(line + "\n" for line in tables.merge_lines(path, lines, cases,
                                                                       lambda line: line.split()[0])))


# ----------------------------------------------------------------------------
# Waveform tail
# ----------------------------------------------------------------------------

TAIL_COLUMNS = ("case", "path", "instance", "from_pin", "to_pin", "from_edge", "to_edge", "arc_class",
                "chained_input_slew_ps", "slew_ratio", "net_ohms", "chained_delay_ps", "delay_ps", "tail_ps",
                "tail_share")


def arc_class(row, three_state):
    """Cell rise or fall, or three-state for an arc out of an enable pin."""
    if (row["case"], row["instance"], split_pin(row["from_pin"])[1]) in three_state:
        return "three-state"
    return f"cell {row['to_edge']}"


def write_tail(rows, three_state, folder):
    """Tail effect of every cell arc (chained delay less ramp delay), by stage and by arc class, over
    these cases and every case rerun before into the same folder; returns the summary lines. A
    stage of zero chained delay has no share and is counted apart."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # A stage that several paths share with the same chained input was run once and counts once
    cells, seen = [], set()
    for row in rows:
        key = (row["case"], row["stage"])
        if row["kind"] == "cell" and key not in seen:
            seen.add(key)
            cells.append(tables.extended(row, arc_class=arc_class(row, three_state)))
    if not cells:
        raise compare.CompareError("no ramp rows to report")

    # Every case rerun before keeps its rows
    cells = tables.merge(folder / "tail.csv", cells, compare.CompareError, "tail report")

    lines = ["# Waveform tail: chained SPICE delay less the ramp rerun's, per cell arc", "",
             "| Arc class | Stages | Median tail (ps) | Median share | Largest tail (ps) | Where |",
             "|---|---|---|---|---|---|"]
    summary = []
    for name in sorted({row["arc_class"] for row in cells}):
        own = [row for row in cells if row["arc_class"] == name]
        shares, unshared = [], 0
        for row in own:
            place = (f"case {row['case']} path {row['path']} row {row['row']}" if "row" in row
                     else f"case {row['case']} path {row['path']} {row['from_pin']} -> {row['to_pin']}")
            row["tail"] = tables.number(row, "tail_ps", compare.CompareError, place)
            share = tables.number(row, "tail_share", compare.CompareError, place, blank=True)
            if share is not None:
                shares.append(share)
            elif tables.number(row, "chained_delay_ps", compare.CompareError, place) == 0.0:
                unshared += 1
            else:
                raise compare.CompareError(f"{tables.place(row, place)}: tail_share is empty, the chained delay "
                                           f"is not zero")
        median_tail = tables.median([row["tail"] for row in own], f"tails of {name} stages", compare.CompareError)
        median_share = tables.median(shares, f"tail shares of {name} stages", compare.CompareError)
        largest = tables.greatest(own, lambda row: (abs(row["tail"]), row["case"], row["path"], row["to_pin"]),
                                  f"tails of {name} stages", compare.CompareError)
        where = f"{largest['case']} {largest['from_pin']} {largest['from_edge']} -> {largest['to_pin']}"
        apart = f", {unshared} without a share (zero chained delay)" if unshared else ""
        line = (f"{name}: {len(own)} stages, median tail {median_tail:+.2f} ps "
                f"({100 * median_share:+.1f}% of the chained delay{apart}), largest "
                f"{largest['tail']:+.2f} ps at {where}")
        summary.append(line)
        lines.append(f"| {name} | {len(own)} | {median_tail:+.2f} | {100 * median_share:+.1f}%{apart} "
                     f"| {largest['tail']:+.2f} | {where} |")
    lines += ["", "| Case | Path | Arc | Edge | Input slew (ps) | Slew ratio | Net (Ohm) | Chained (ps) | Ramp (ps) "
                  "| Tail (ps) |", "|---|---|---|---|---|---|---|---|---|---|"]
    lines += [f"| {row['case']} | {row['path']} | {row['from_pin']} -> {row['to_pin']} | {row['from_edge']} -> "
              f"{row['to_edge']} | {row['chained_input_slew_ps']} | {row['slew_ratio']} | {row['net_ohms']} | "
              f"{row['chained_delay_ps']} | {row['delay_ps']} | {row['tail_ps']} |" for row in cells]
    with open(folder / "tail.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TAIL_COLUMNS)
        for row in cells:
            writer.writerow([row[column] for column in TAIL_COLUMNS])
    (folder / "tail.md").write_text("\n".join(lines) + "\n")
    return summary
