# ----------------------------------------------------------------------------
# report.py    SDF round trip report by case
# ----------------------------------------------------------------------------

import csv
from pathlib import Path

from chops import tables
from chops.sdf import SdfError, writer

COLUMNS = ("case", "sdf", "path", "role", "pin", "edge", "arcs", "spice_arrival_ps", "sta_arrival_ps",
           "difference_ps", "allowance_ps", "passed")


def worst(result):
    """Comparison of the largest arrival difference, and the one nearest its allowance."""
    largest = tables.greatest(result.comparisons, lambda item: (float(abs(item.difference_ps)),),
                              f"arrivals of {result.case}", SdfError)
    nearest = tables.greatest(result.comparisons, lambda item: (float(item.share),),
                              f"arrivals of {result.case}", SdfError)
    return largest, nearest


def miss_text(result, item):
    point = item.point
    return (f"case {result.case} path {point.path}: {point.pin} {point.edge} arrives at {item.sta_ps} ps in "
            f"OpenSTA against {point.spice_ps} ps in SPICE ({item.difference_ps:+} ps), past the SDF rounding of "
            f"{item.allowance_ps} ps over {point.arcs} arcs")


def summary(result):
    largest, nearest = worst(result)
    paths = len({(item.point.sdf, item.point.path) for item in result.comparisons})
    point = largest.point
    split = "one per path" if result.forced else "one for the case"
    lines = [f"{result.case:14s} {len(result.files):3d} SDF ({split}), {paths:3d} paths, "
             f"{len(result.comparisons):4d} arrivals, worst {largest.difference_ps:+.4f} ps at {point.pin} "
             f"{point.edge} on {point.path} (allowance {largest.allowance_ps} ps over {point.arcs} arcs), "
             f"nearest {float(nearest.share):.2f} of its allowance"]
    if result.forced:
        lines.append(f"{'':14s} split forced by {len(result.forced)} arc-edges, the first {result.forced[0]}")
    return lines


def write_arrivals(target, result):
    with open(target, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(COLUMNS)
        for item in result.comparisons:
            point = item.point
            table.writerow((result.case, Path(point.sdf).name, point.path, point.role, point.pin, point.edge,
                            point.arcs, point.spice_ps, item.sta_ps, item.difference_ps, item.allowance_ps,
                            int(item.passed)))


def write(results, build):
    """Arrival table of every case, build/reports/sdf.txt, and the printed summary with every miss."""
    folder = Path(build) / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    lines, misses = [f"SDF rounding {writer.ROUNDING_PS} ps per arc ({writer.DIGITS} decimals of "
                     f"{writer.TIMESCALE})"], []
    detail = []
    for result in results:
        write_arrivals(Path(build) / "cases" / result.case / "sdf_arrivals.csv", result)
        lines += summary(result)
        misses += [miss_text(result, item) for item in result.misses]
        if result.forced:
            detail.append(f"{result.case}: one SDF per path, forced by")
            detail += [f"  {text}" for text in result.forced]
    (folder / "sdf.txt").write_text("\n".join(lines + detail + misses) + "\n")
    _merge_cases(folder / "sdf_cases.txt", results)
    return lines, misses


def _merge_cases(path, results):
    """One summary line of every case read back into this build folder, these cases' in place of
    those the file held."""
    cases = {result.case for result in results}
    lines = [line for result in results for line in summary(result)[:1]]
    path.write_text("".join(line + "\n" for line in tables.merge_lines(path, lines, cases,
                                                                       lambda line: line.split()[0])))
