# ----------------------------------------------------------------------------
# __main__.py    Command line of the chops steps
# ----------------------------------------------------------------------------

import argparse
import sys
import time

from chops import jobs, kit, pending, tables
from chops.cases import folder as case_folder
from chops.cases.netlist import NetlistError
from chops.cases.ties import TieError
from chops.analysis.compare import CompareError
from chops.paths.deck import DeckError
from chops.paths.second import SecondError
from chops.sta.runner import StaError
from chops.pending import PendingError
from chops.characterise.blocked import BlockedError
from chops.characterise.record import RecordError
from chops.reduce.gates import GateError
from chops.reduce.tree import ReduceError
from chops.spice.measure import MeasureError
from chops.spice.runner import SimulationError

SAMPLE = ["nor3_4", "a221oi_1", "inv_1", "nand2_1", "mux2i_2", "fa_1", "o2bb2ai_1", "ebufn_2", "buf_12"]


def _characterise(arguments):
    from concurrent.futures import ThreadPoolExecutor
    from chops.characterise.cell import characterise

    def one(cell):
        began = time.monotonic()
        path, record = characterise(cell, arguments.corner, arguments.build, arguments.workers)
        worst = record["unseen_worst"]
        verdict = "pass" if record["passed"] else "MISS"
        slew = "no slew" if worst["slew_error_ps"] is None else f"slew {worst['slew_error_ps']:+.2f} ps"
        print(f"{kit.short_name(record['cell']):10s} {record['transient_points']:5d} points  "
              f"unseen worst {worst['excess']:.2f} of bound ({worst['pin']} {worst['edge']} "
              f"delay {worst['delay_error_ps']:+.2f} ps, {slew})  "
              f"{verdict}  {time.monotonic() - began:.0f} s  -> {path}", flush=True)

    cells = arguments.cells or SAMPLE
    with ThreadPoolExecutor(max_workers=len(cells)) as threads:
        for _ in threads.map(one, cells):
            pass


def _liberty(arguments):
    from chops.liberty.writer import assemble

    # Every left-out cell stands on the pending list with its measured error, and every kit arc
    # of a written cell is in the library
    rows = pending.read(arguments.pending)
    path, left_out, errors = assemble(arguments.corner, arguments.build, arguments.cells or SAMPLE, rows)
    print(f"wrote {path}")
    for line in left_out:
        print(f"left out: {line}")
    for error in errors:
        print(f"chops: error: {error}", file=sys.stderr)
    return 1 if errors else 0


def _cases(arguments):
    from chops.cases import ties
    from chops.cases.definitions import CASES
    from chops.cases.generate import write_all

    for name in arguments.cases:
        if name not in CASES:
            case_folder.check(arguments.root, name)
            raise case_folder.CaseError(f"{name} under {arguments.root} is a case folder that chops does not "
                                        "generate; the steps from stages on read it as it is")
    written = write_all(arguments.cases, arguments.root, f"{arguments.build}/cases", arguments.corner)
    for name, (design, added, case, fixes) in written.items():
        judged, exempt = ties.check(case, design, f"{arguments.build}/cells")
        off = f", {len(exempt)} off it on purpose" if exempt else ""
        print(f"{name:12s} {len(design.instances):3d} cells ({len(added)} near loads), {len(design.nets):3d} nets, "
              f"{len(judged)} ties on the slowest state{off}  -> {arguments.root}/{name}")
        for instance, pin, label in exempt:
            print(f"{'':12s} {instance} {pin} tied to {label}, off the slowest state: {case.off_slowest[instance]}")
        for instance, pin, label in ties.blocked(case, design):
            print(f"{'':12s} {instance} {pin} blocked by {label}: {case.blocked[instance]}")

        if case.within_rules:
            print(f"{'':12s} within the kit's max_transition and max_capacitance after {len(fixes)} fix-ups")
        for line in fixes:
            print(f"{'':12s} {line}")


def _blocked(arguments):
    from chops.cases import spef as spef_reader
    from chops.characterise import blocked

    # Blocked pins of every case, gathered by cell so that each cell runs once
    needed = {}
    for name in case_folder.names(arguments.root, arguments.cases):
        case = case_folder.load(arguments.root, name, arguments.corner)
        tables = {}

        def pin_table(cell):
            if cell not in tables:
                tables[cell] = blocked.read_record(arguments.build, cell)[1]["pins"]
            return tables[cell]

        for cell, pins in blocked.wanted(case, spef_reader.read(case.spef), pin_table).items():
            for pin, states in pins.items():
                for state, receivers in states.items():
                    needed.setdefault(cell, {}).setdefault(pin, {}).setdefault(state, []).extend(receivers)
    if not needed:
        print("no receiver pin is blocked by its ties")
    for cell, pins in sorted(needed.items()):
        began = time.monotonic()
        path, measured = blocked.add(cell, pins, arguments.corner, arguments.build)
        for pin, states in sorted(pins.items()):
            for state, receivers in sorted(states.items()):
                how = "measured" if state in measured.get(pin, []) else "held"
                print(f"{cell:10s} {pin:5s} [{state}] {how} for {', '.join(sorted(receivers))}")
        print(f"{cell:10s} {time.monotonic() - began:.0f} s  -> {path}")


def _stages(arguments):
    import csv
    from pathlib import Path
    from chops.sta import constants, raw
    from chops.sta.stages import stage_table

    for name in case_folder.names(arguments.root, arguments.cases):
        path = stage_table(f"{arguments.root}/{name}", arguments.build, arguments.corner)
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        paths = len({row["path"] for row in rows})
        cells = sum(row["kind"] == "cell" for row in rows)
        off_path = sum(row["on_path"] == "0" for row in rows)
        print(f"{name:12s} {paths:3d} paths, {cells:3d} cell arcs, {len(rows) - cells:3d} net arcs "
              f"({off_path} off the path)  -> {path}")

        # Leak against the netlist constants, and the ties that the constants timing kept on ports
        kept = constants.settings(Path(path).parent / constants.FOLDER / f"{name}.sdc", arguments.corner).ties
        print(f"{'':12s} {constants.leak_text(constants.leak_summary(rows, name))}"
              + (f" (kept on ports: {', '.join(sorted(kept))})" if kept else ""))

        # Nets without receivers and nets that the SPEF does not hold, which every step takes as pins only
        case = case_folder.load(arguments.root, name, arguments.corner, arguments.build)
        print(f"{'':12s} {len(case.unloaded)} unloaded nets, {len(case.pins_only)} nets not in the SPEF "
              f"(pins only), {len(case.ties)} held nets and {len(case.pin_ties)} held pins")
        registered = raw.read_registered(Path(path).parent / "sta")
        if registered:
            print(f"{'':12s} left out, driven from registers only: {', '.join(sorted(registered))}")


def _simulate(arguments):
    from chops.paths.simulate import simulate

    names = case_folder.names(arguments.root, arguments.cases)
    for name, (path, copies, rows, step, decks) in zip(names, simulate(names, arguments.root, arguments.build,
                                                                         arguments.corner, arguments.workers)):
        print(f"{name:12s} {copies:3d} paths in {decks} decks, {rows:4d} rows measured, step {step / 1e-12:.2f} ps  "
              f"-> {path}")


def _compare(arguments):
    from chops.analysis import compare, report

    names = case_folder.names(arguments.root, arguments.cases)
    results = [compare.compare_case(name, f"{arguments.root}/{name}", arguments.build, arguments.corner)
               for name in names]
    median, _, _, order_misses, summary = report.write(results, f"{arguments.build}/reports")
    print("\n".join(summary))
    failed = 0
    if median > compare.KIT_MEDIAN_PCT:
        print(f"chops: error: the kit median {median:.2f}% is past {compare.KIT_MEDIAN_PCT:g}%", file=sys.stderr)
        failed = 1

    # Every net out of near-to-far order stands on its case's pending list by name, within its
    # stated figure
    missed = compare.order_by_net(order_misses)
    for name in names:
        prefix = f"{compare.ORDER_KEY}/{name}"
        rows, listed = pending.case_rows(name, arguments.root, arguments.pending)
        for error in pending.hold({key: value for key, value in missed.items() if key.startswith(prefix + "/")},
                                  rows, prefix):
            print(f"chops: error: {error} ({listed})", file=sys.stderr)
            failed = 1
    return failed


def _require_records(names, arguments):
    """Every record that the own calculator reads for the cases, or one message naming the missing."""
    from pathlib import Path
    from chops.characterise import record as records
    from chops.paths.simulate import read_table

    needed = set()
    for name in names:
        case = case_folder.load(arguments.root, name, arguments.corner, arguments.build)
        needed |= set(records.needed(case.design, read_table(Path(arguments.build) / "cases" / name / "sta_stages.csv"),
                                     case.ties))
    records.require(needed, arguments.build)


def _rerun(arguments):
    from pathlib import Path
    from chops.analysis import report
    from chops.paths.ramp import rerun
    from chops.paths.simulate import read_table

    names = case_folder.names(arguments.root, arguments.cases)
    rows, three_state = [], set()
    for name, (path, stages, count, step, enables) in zip(names, rerun(names, arguments.root, arguments.build,
                                                                       arguments.corner, arguments.workers)):
        print(f"{name:12s} {stages:3d} stages rerun, {count:4d} rows, step {step / 1e-12:.2f} ps  -> {path}")
        rows += read_table(path)
        three_state |= {(name, instance, pin) for instance, pin in enables}
    for line in report.write_tail(rows, three_state, Path(arguments.build) / "reports"):
        print(line)


def _second(arguments):
    from pathlib import Path
    from chops.analysis import compare

    own, written, loaded, lines = compare.second_comparison(arguments.root, arguments.build, arguments.corner,
                                                           arguments.workers)
    folder = Path(arguments.build) / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "second.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:3]))
    errors = compare.second_held(own, written, loaded, pending.read(arguments.pending))
    for error in errors:
        print(f"chops: error: {error} ({arguments.pending})", file=sys.stderr)
    return 1 if errors else 0


def _reduce(arguments):
    from pathlib import Path
    from chops.reduce import consistency, gates, own, report

    names = case_folder.names(arguments.root, arguments.cases)
    _require_records(names, arguments)
    failed = 0
    work = [{"case": name, "root": arguments.root, "build": arguments.build, "corner": arguments.corner}
            for name in names]
    reduced = jobs.run_all(own.reduce_case, work, arguments.workers, label="own calculator")
    checks = [row for found, _, _, _ in reduced for row in found]
    for row in consistency.misses(checks):
        print(f"chops: error: pi of net {row['net']} from {row['driver']} ({row['case']}, {row['edge']}) differs "
              f"from report_dcalc by {row['worst']:.2%} in {row['element']}", file=sys.stderr)
        failed = 1

    cells, nets, paths = [], [], []
    for name, (_, stage_rows, net_rows, path_rows) in zip(names, reduced):
        report.annotate(stage_rows, path_rows)
        folder = Path(arguments.build) / "cases" / name
        report.write_csv(folder / "own_stages.csv", report.STAGE_COLUMNS, stage_rows)
        report.write_csv(folder / "own_paths.csv", report.PATH_COLUMNS, path_rows)
        print(f"{name:12s} {len(stage_rows):3d} stages, {len(path_rows):3d} paths")
        cells += stage_rows
        nets += net_rows
        paths += path_rows
    for line in report.write(cells, nets, paths, checks, Path(arguments.build) / "reports"):
        print(line)

    _, missed = gates.stage_gate(cells)
    for row in missed:
        print(f"chops: error: own cell delay of {gates.name(row)} is {row['own_delay_ps']:.2f} ps against the "
              f"ramp rerun's {row['ramp_delay_ps']:.2f} ps, {row['own_excess']:.2f} of the bound", file=sys.stderr)
        failed = 1
    for row in gates.path_gate(paths)[2]:
        print(f"chops: error: own path delay of {row['case']} {row['path']} is {row['own_path_ps']:.2f} ps "
              f"against SPICE {row['spice_path_ps']:.2f} ps ({row['error']:+.2%}), past "
              f"{gates.PATH_SHARE:.0%}", file=sys.stderr)
        failed = 1
    return failed


def _playback(arguments):
    from pathlib import Path
    from chops.reduce import playback

    names = case_folder.names(arguments.root, arguments.cases)
    _require_records(names, arguments)
    rows = []
    for name, found in zip(names, playback.playback(names, arguments.root, arguments.build, arguments.corner,
                                                     arguments.workers)):
        worst = playback.worst(found)
        print(f"{name:12s} {len(found):3d} stages, worst pi {worst['pi_error_ps']:+.2f} ps "
              f"({worst['pi_excess']:.2f} of the bound) at {worst['from_pin']} {worst['to_edge']}")
        rows += found
    folder = Path(arguments.build) / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    missed = playback.misses(rows)
    lines = [f"{key} pi {row['pi_delay_ps']:.2f} ps against the full tree's {row['ramp_delay_ps']:.2f} ps "
             f"({row['pi_error_ps']:+.2f} ps, {row['pi_excess']:.2f} of the bound) at {row['from_pin']} "
             f"{row['to_edge']}" for key, row in sorted(missed.items())]
    report = folder / "playback_misses.txt"
    kept = tables.merge_lines(report, lines, set(names), lambda line: line.split("/", 1)[1].split(":")[0])
    report.write_text("".join(line + "\n" for line in kept))

    # Every net whose pi misses stands on its case's pending list by name, and no other playback
    # row does
    errors = []
    for line in lines:
        print(f"listed miss: {line}")
    for name in names:
        rows, path = pending.case_rows(name, arguments.root, arguments.pending)
        prefix = f"playback/{name}:"
        listed = {key for key, _ in rows if key.startswith(prefix)}
        errors += [f"{error} ({path})" for error in playback.unlisted(
            {key: row for key, row in missed.items() if key.startswith(prefix)}, listed)]
    for error in errors:
        print(f"chops: error: {error}", file=sys.stderr)
    return 1 if errors else 0


def _annotate(arguments):
    from chops.sdf import readback, report, writer

    names = case_folder.names(arguments.root, arguments.cases)
    results = []
    for name in names:
        if not arguments.only_read_back:
            writer.write_case(name, arguments.root, arguments.build, arguments.corner)
        results.append(readback.read_back(name, arguments.root, arguments.build, arguments.corner))
    lines, misses = report.write(results, arguments.build)
    print("\n".join(lines))
    for miss in misses:
        print(f"chops: error: {miss}", file=sys.stderr)
    return 1 if misses else 0


def _analyse(arguments):
    from pathlib import Path
    from chops.analysis import histograms, misses, regression

    from chops.cases.definitions import CASES

    # Figures of each case go beside those of every other case, and the figures over the cases
    # given into a folder of their own set, so that no set overwrites the committed cases' set
    names = case_folder.names(arguments.root, arguments.cases)
    reports = Path(arguments.build) / "reports"
    committed = sorted(names) == sorted(CASES)
    folder = reports if committed else reports / "sets" / "+".join(sorted(names))
    folder.mkdir(parents=True, exist_ok=True)
    items, read = histograms.collect(names, arguments.root, arguments.build)
    for line in histograms.write(items, names, reports / "histograms", folder / "histograms"):
        print(line)

    # Misses are listed, not judged, because each gate fails in its own step
    found = misses.collect(read)
    path = misses.write(found, folder)
    print(f"{len(found)} arcs past their bounds  -> {path}")

    # The regression reads the own Liberty only for kit_offset, an own figure, and a split with a
    # side too small to fit is stated, since it is no table that cannot be read
    own = regression.own_liberty(arguments.build, arguments.corner).is_file()
    features = regression.FEATURES if own else tuple(name for name in regression.FEATURES if name != "kit_offset")
    if not own:
        print(f"kit_offset left out: no own Liberty at {regression.own_liberty(arguments.build, arguments.corner)} "
              f"(python -m chops liberty writes it)")
    try:
        rows = regression.features(names, arguments.root, arguments.build, arguments.corner, own)
        lines = regression.report(rows, folder, regression.held_out(names), names, features)
    except regression.SplitError as error:
        line = f"regression not fitted: {error}"
        (folder / "regression.txt").write_text(line + "\n")
        (folder / "regression_stages.csv").unlink(missing_ok=True)
        print(line)
        return 0
    except regression.RegressionError as error:
        print(f"chops: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))


def _pending(arguments):
    rows = pending.read(arguments.path)
    for key, reason in rows:
        print(f"{key:48s} {reason}")
    standing = pending.gates(rows)
    for key, _ in standing:
        what = "a key outside the known forms" if pending.kind(key) is None else "an accuracy gate"
        print(f"chops: error: {key} stands on {arguments.path}, and it is {what}", file=sys.stderr)
    return 1 if standing else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chops")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=None)
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("characterise", help="simulate cells into build/cells")
    step.add_argument("cells", nargs="*")
    step.set_defaults(run=_characterise)
    step = steps.add_parser("liberty", help="assemble build/lib/CORNER/chops_CORNER.lib")
    step.add_argument("cells", nargs="*")
    step.add_argument("--pending", default="signoff/pending")
    step.set_defaults(run=_liberty)
    case_steps = (
        ("cases",    _cases,    "write tests/cases and check their ties against build/cells"),
        ("blocked",  _blocked,  "receiver models of the pins that the cases' ties block, into build/cells"),
        ("stages",   _stages,   "OpenSTA stage tables of the cases into build/cases"),
        ("simulate", _simulate, "path decks in ngspice into build/cases/CASE/spice_stages.csv"),
        ("compare",  _compare,  "stage tables and misses in build/reports; fails past the kit median"),
        ("rerun",    _rerun,    "every stage again on an ideal ramp, and the waveform tail report"),
        ("reduce",   _reduce,   "pi models, Ceff and own delays of every stage and path; fails past a gate"),
    )
    for name, run, help_text in case_steps:
        step = steps.add_parser(name, help=help_text)
        step.add_argument("cases", nargs="*")
        step.add_argument("--root", default="tests/cases")
        if name == "compare":
            step.add_argument("--pending", default="signoff/pending")
        step.set_defaults(run=run)
    step = steps.add_parser("playback", help="each stage's pi and Ceff in ngspice against the full tree")
    step.add_argument("cases", nargs="*")
    step.add_argument("--root", default="tests/cases")
    step.add_argument("--pending", default="signoff/pending")
    step.set_defaults(run=_playback)
    step = steps.add_parser("annotate", help="SDF of the SPICE delays, read back in OpenSTA against SPICE")
    step.add_argument("cases", nargs="*")
    step.add_argument("--root", default="tests/cases")
    step.add_argument("--only-read-back", action="store_true",
                      help="read back the SDF already written, without writing it again")
    step.set_defaults(run=_annotate)
    step = steps.add_parser("analyse", help="histograms per arc class, the misses list and the regression")
    step.add_argument("cases", nargs="*")
    step.add_argument("--root", default="tests/cases")
    step.set_defaults(run=_analyse)
    step = steps.add_parser("second", help="one chain_basic path on OpenSTA's write_path_spice deck")
    step.add_argument("--root", default="tests/cases")
    step.add_argument("--pending", default="signoff/pending")
    step.set_defaults(run=_second)
    step = steps.add_parser("pending", help="print the pending list; fail when a gate stands on it")
    step.add_argument("path", nargs="?", default="signoff/pending")
    step.set_defaults(run=_pending)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (kit.KitError, SimulationError, MeasureError, PendingError, NetlistError, TieError, StaError,
            RecordError, BlockedError, ReduceError, GateError,
            DeckError, SecondError, CompareError, ValueError) as error:
        print(f"chops: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
