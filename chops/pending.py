# ----------------------------------------------------------------------------
# pending.py    Pending list reader and accuracy gate rule
# ----------------------------------------------------------------------------

import re

# Project keys: a prefix from this set, then a path of names
PREFIXES = ("cells", "corners", "steps", "checks", "faults", "netlists", "paths", "playback")
PROJECT_KEY = re.compile(r"(?P<prefix>[a-z]+)/[A-Za-z0-9_.*/\[\]-]+")

# signoff's own keys, NAME:CHECK or NAME:CHECK:ITEM, by the checks of a models configuration.
# arcs and reference are the accuracy gates of the written library, so they never stand here for a
# miss; a row of theirs stands only where signoff itself cannot judge the library, and its reason
# then starts with TOOL and says what was seen, while the project's own check stands in.
SIGNOFF_KEY = re.compile(r"(?P<name>[a-z0-9_*-]+):(?P<check>[a-z]+)(:(?P<item>\S+))?")
SIGNOFF_CHECKS = ("lock", "logic", "liberty", "rebuilt", "goals", "faults")
SIGNOFF_GATES = ("arcs", "reference")
TOOL = "tool:"

# Accuracy gates never stand on the pending list, whatever the prefix
GATE = re.compile(r"gate|kit[-_]median|unseen|timed[-_]path", re.I)

# A stated figure: the first number in ps of a row's reason
FIGURE = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?) ps\b")


class PendingError(ValueError):
    pass


def read(path):
    """Rows of a pending list as (key, reason); a row without a reason is refused."""
    rows = []
    try:
        text = open(path).read()
    except FileNotFoundError:
        raise PendingError(f"pending list {path} is missing") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not fields[1].strip():
            raise PendingError(f"{path}:{number}: row {fields[0]!r} has no reason")
        rows.append((fields[0], fields[1].strip()))
    return rows


def kind(key):
    """'project' or 'signoff' for a key of a known form, None for any other."""
    match = PROJECT_KEY.fullmatch(key)
    if match:
        return "project" if match["prefix"] in PREFIXES else None
    match = SIGNOFF_KEY.fullmatch(key)
    if match and match["check"] in SIGNOFF_CHECKS:
        return "signoff"
    return None


def tool_row(key, reason):
    """A row of a signoff gate check whose reason says that signoff itself is at fault."""
    match = SIGNOFF_KEY.fullmatch(key)
    return bool(match) and match["check"] in SIGNOFF_GATES and reason.startswith(TOOL)


def gates(rows):
    """Rows that may not stand: a key that names an accuracy gate or a signoff gate check, unless
    its reason lays the fault on signoff, and any key outside the project's prefixes and signoff's
    own checks."""
    return [(key, reason) for key, reason in rows
            if GATE.search(key) or (kind(key) is None and not tool_row(key, reason))]


def figure(key, reason):
    """The figure in ps that a row states for its miss, and half a unit of its last digit; a row that
    states none is refused."""
    found = FIGURE.search(reason)
    if found is None:
        raise PendingError(f"pending row {key} states no figure in ps for its miss")
    text = found.group(1)
    digits = len(text.partition(".")[2])
    return float(text), 0.5 * 10.0 ** -digits


def hold(missed, rows, prefix):
    """Messages for every miss under prefix that the list lacks, every listed miss past the figure its
    row states, and every row under prefix whose item no longer misses. missed maps a key to its
    measured figure in ps."""
    listed = {key: reason for key, reason in rows if key == prefix or key.startswith(prefix + "/")}
    errors = []
    for key in sorted(missed):
        if key not in listed:
            errors.append(f"{key} misses by {missed[key]:.4f} ps and is not on the pending list")
        else:
            stated, rounding = figure(key, listed[key])
            if missed[key] > stated + rounding:
                errors.append(f"{key} misses by {missed[key]:.4f} ps, past the {stated:g} ps that its pending "
                              "row states")
    errors += [f"the pending list holds {key}, which no longer misses" for key in sorted(set(listed) - set(missed))]
    return errors


def case_rows(name, root, project):
    """Rows that hold the misses of one case: the project's list for a case that chops generates,
    and for any other design the list in its own folder (ROOT/NAME/pending), which may be absent
    while the design misses nothing."""
    from pathlib import Path
    from chops.cases.definitions import CASES

    if name in CASES:
        return read(project), project
    path = Path(root) / name / "pending"
    return (read(path) if path.is_file() else []), path
