# ----------------------------------------------------------------------------
# tables.py    Strict numbers, medians and worsts of the stage tables
# ----------------------------------------------------------------------------

import csv
import math
import re
import statistics

# Plain decimals only, so nan, inf, 1_000 and padded text all fail
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class TableError(ValueError):
    pass


class Row(dict):
    """One row of a CSV table, with the file and line it came from."""

    def __init__(self, values, source=None, line=None):
        super().__init__(values)
        self.source = source
        self.line = line


def extended(row, **values):
    """Copy of a row with values added, keeping its file and line."""
    return Row({**row, **values}, getattr(row, "source", None), getattr(row, "line", None))


def read(path, fault=TableError, what="table"):
    """Rows of a CSV table; a table without rows, or a row of another width than the header, fails."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = []
            for values in reader:
                if None in values or None in values.values():
                    raise fault(f"{what} {path} line {reader.line_num} holds {len(reader.fieldnames)} columns "
                                f"in its header and a row of another width")
                rows.append(Row(values, str(path), reader.line_num))
    except OSError as error:
        raise fault(f"{what} {path} cannot be read ({error})") from None
    if not rows:
        raise fault(f"{what} {path} holds no rows")
    return rows


def place(row, where=None):
    """File and line of a row where it came from a file, then where."""
    found = [f"{row.source} line {row.line}"] if getattr(row, "source", None) else []
    if where:
        found.append(where if not found else f"({where})")
    return " ".join(found) or "table row"


def number(row, column, fault=TableError, where=None, blank=False):
    """Finite number in a row's column. A column that blank allows to be empty gives None where it is
    empty or None."""
    value = row.get(column)
    if blank and value in ("", None):
        return None
    if isinstance(value, str) and NUMBER.fullmatch(value):
        return float(value)
    if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
        return float(value)
    try:
        kind = "finite number" if not math.isfinite(float(value)) else "number"
    except (TypeError, ValueError):
        kind = "number"
    raise fault(f"{place(row, where)}: {column} is not a {kind} ({value!r})")


# ----------------------------------------------------------------------------
# Medians and worsts
# ----------------------------------------------------------------------------

def _finite(values, what, taking, fault):
    values = list(values)
    if not values:
        raise fault(f"no {what} to take {taking} of")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise fault(f"{taking} of the {what}: {value!r} is not a finite number")
    return values


def median(values, what, fault=TableError):
    return statistics.median(_finite(values, what, "a median", fault))


def greatest(items, key, what, fault=TableError):
    """Item of the greatest key. The key's first element is the size, which must be finite, and
    the rest break ties."""
    items = list(items)
    _finite([key(item)[0] for item in items], what, "the worst", fault)
    return max(items, key=key)


# ----------------------------------------------------------------------------
# Reports kept by case
# ----------------------------------------------------------------------------

def merge(path, rows, fault=TableError, what="report"):
    """Rows of a report by case: the rows of the report at path for every case that rows does not
    hold, and rows for the cases it does, each case where it stood before and a new one last. A
    column that rows holds as numbers is read back as numbers from the kept rows."""
    cases = {row["case"] for row in rows}
    kept = [] if not path.is_file() else [row for row in read(path, fault, what) if row["case"] not in cases]
    numeric = {column for row in rows for column, value in row.items() if isinstance(value, float)}
    for row in kept:
        for column in numeric & set(row):
            if row[column] != "":
                row[column] = number(row, column, fault, what)
    order = list(dict.fromkeys([row["case"] for row in read(path, fault, what)] if path.is_file() else []))
    order += [case for case in dict.fromkeys(row["case"] for row in rows) if case not in order]
    return [row for case in order for row in (rows if case in cases else kept) if row["case"] == case]


def merge_lines(path, lines, cases, key):
    """Lines of a text report by case: the report's lines whose case (key of a line) is not among
    cases, then lines."""
    kept = []
    if path.is_file():
        kept = [line for line in path.read_text().splitlines() if line and key(line) not in cases]
    return kept + list(lines)
