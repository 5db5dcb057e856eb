# ----------------------------------------------------------------------------
# test_writer.py    Liberty writer round trip and left-out cells
# ----------------------------------------------------------------------------

import json

import numpy as np

from chops.liberty.reader import parse_cell, read_header
from chops.liberty.writer import assemble
from chops import kit

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.0005, 0.002]


def _record(cell, passed):
    delay = [[0.010 + 0.1 * s + 2.0 * l + i * 0.001 for i, l in enumerate(LOADS)] for s in SLEWS]
    slew = [[0.008 + 0.05 * s + 3.0 * l for l in LOADS] for s in SLEWS]
    tables = {edge: {"delay": delay, "slew": slew, "slowest": "-"} for edge in ("rise", "fall")}
    worst = {"pin": "A", "output": "Y", "edge": "fall", "slew": 0.03, "load": 0.001,
             "excess": 0.4 if passed else 1.3, "delay_error_ps": -2.6, "slew_error_ps": 0.1}
    return {
        "cell": kit.full_name(cell), "corner": "tt", "area": 3.7536,
        "pins": {"A": {"direction": "input", "function": None, "three_state": None},
                 "Y": {"direction": "output", "function": "(!A)", "three_state": None}},
        "pg_pins": {"VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
                    "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"}},
        "capacitance": {"A": {"rise": 0.00205, "fall": 0.00206, "capacitance": 0.00206}},
        "groups": [{"pin": "A", "output": "Y", "sense": "negative_unate", "index_1": SLEWS,
                    "index_2": LOADS, "states": ["-"], "tables": tables}],
        "unseen_worst": worst, "passed": passed,
    }


def test_round_trip_and_left_out(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inv_1.json").write_text(json.dumps(_record("inv_1", True)))
    (tmp_path / "cells" / "inv_2.json").write_text(json.dumps(_record("inv_2", False)))
    path, left_out = assemble("tt", tmp_path, ["inv_1", "inv_2"])

    assert len(left_out) == 1 and left_out[0].startswith("inv_2:") and "1.30 of the bound" in left_out[0]
    text = path.read_text()
    assert "sky130_fd_sc_hd__inv_2" not in text
    cell = parse_cell(text, kit.full_name("inv_1"), str(path))
    assert cell.area == 3.7536
    assert cell.pins["A"].capacitance == 0.00206
    ((index_1, index_2, values),) = cell.tables["A", "Y", "cell_fall"]
    assert list(index_1) == SLEWS and list(index_2) == LOADS
    assert np.allclose(values, _record("inv_1", True)["groups"][0]["tables"]["fall"]["delay"])

    header = read_header(path)
    kit_header = read_header(kit.kit_liberty("tt"))
    assert header.thresholds == kit_header.thresholds
    assert header.slew_derate == kit_header.slew_derate
    assert header.driver_waveform["values"] == kit_header.driver_waveform["values"]
