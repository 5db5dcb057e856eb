# ----------------------------------------------------------------------------
# pending.py    Pending list reader and accuracy gate rule
# ----------------------------------------------------------------------------

import re

# Accuracy gates never stand on the pending list
GATE = re.compile(r"gate|kit[-_]median|unseen|timed[-_]path", re.I)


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


def gates(rows):
    """Rows whose key names an accuracy gate."""
    return [(key, reason) for key, reason in rows if GATE.search(key)]
