# ----------------------------------------------------------------------------
# trim.py    Small cell records for the own calculator tests
# ----------------------------------------------------------------------------
#
# Usage: python tests/cases/records/trim.py BUILD_DIR
# Writes tests/cases/records/cells/CELL.json from BUILD_DIR/cells/CELL.json, keeping only the
# side states and pins that the tests read.

import json
import sys
from pathlib import Path

KEEP = {
    "nor3_4": {"states": [("C", "Y", "A=0 B=0")], "pins": ["C"]},
    "inv_1": {"states": [("A", "Y", "-")], "pins": ["A"]},
    "ebufn_2": {"states": [("A", "Z", "TE_B=0")], "pins": ["Z"]},
    "fa_1": {"states": [("A", "COUT", "B=0 CIN=1")], "pins": []},
    "o2bb2ai_1": {"states": [("A1_N", "Y", "A2_N=1 B1=1 B2=0")], "pins": []},
    "mux2i_2": {"states": [], "pins": ["A0"]},
}
DIGITS = 7


def _round(value):
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, list):
        return [_round(item) for item in value]
    if isinstance(value, dict):
        return {key: _round(item) for key, item in value.items()}
    return value


def trim(source, cell, keep):
    data = json.loads((Path(source) / "cells" / f"{cell}.json").read_text())
    states = [entry for entry in data["states"] if (entry["pin"], entry["output"], entry["state"]) in keep["states"]]
    if len(states) != len(keep["states"]):
        raise SystemExit(f"{cell}: not every kept state is in the record")
    return _round({
        "cell": data["cell"], "corner": data["corner"],
        "source": f"{data['source']}, trimmed by tests/cases/records/trim.py",
        "pins": data["pins"], "driver_shares": data["driver_shares"],
        "capacitance": {pin: data["capacitance"][pin] for pin in keep["pins"]},
        "states": states,
    })


def main(source):
    folder = Path(__file__).resolve().parent / "cells"
    folder.mkdir(exist_ok=True)
    for cell, keep in KEEP.items():
        (folder / f"{cell}.json").write_text(json.dumps(trim(source, cell, keep), indent=None) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
