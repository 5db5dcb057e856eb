# ----------------------------------------------------------------------------
# test_writer.py    Liberty writer round trip and left-out cells
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from chops import kit
from chops.liberty import writer
from chops.liberty.reader import parse_cell, read_header
from chops.liberty.writer import assemble

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.0005, 0.002]


def _tables(offset):
    """Rise and fall tables that differ from each other and from every other table."""
    tables = {}
    for number, edge in enumerate(("rise", "fall")):
        shift = offset + 0.1 * number
        delay = [[0.010 + shift + 0.1 * s + 2.0 * l + i * 0.001 for i, l in enumerate(LOADS)] for s in SLEWS]
        slew = [[0.008 + shift + 0.05 * s + 3.0 * l + 0.02 for l in LOADS] for s in SLEWS]
        tables[edge] = {"delay": delay, "slew": slew, "slowest": "-"}
    return tables


RECEIVER_SLEWS = [0.01, 0.1, 1.5]


def _pin_cap(rise, fall, capacitance=None, shift=0.0):
    """Input pin capacitances with a receiver model whose four tables all differ."""
    receiver = {"index_1": RECEIVER_SLEWS}
    for number, name in enumerate(writer.RECEIVER):
        receiver[name] = [0.0016 + shift + 0.0001 * number + 0.00002 * i for i in range(len(RECEIVER_SLEWS))]
    return {"rise": rise, "fall": fall, "capacitance": capacitance or max(rise, fall), "receiver": receiver}


def _record(cell, passed):
    worst = {"pin": "A", "output": "Y", "edge": "fall", "slew": 0.03, "load": 0.001,
             "excess": 0.4 if passed else 1.3, "delay_error_ps": -2.6, "slew_error_ps": 0.1}
    return {
        "cell": kit.full_name(cell), "corner": "tt", "area": 3.7536,
        "pins": {"A": {"direction": "input", "function": None, "three_state": None},
                 "Y": {"direction": "output", "function": "(!A)", "three_state": None}},
        "pg_pins": {"VGND": {"pg_type": "primary_ground", "voltage_name": "VGND"},
                    "VPWR": {"pg_type": "primary_power", "voltage_name": "VPWR"}},
        "capacitance": {"A": _pin_cap(0.00205, 0.00197)},
        "groups": [{"pin": "A", "output": "Y", "sense": "negative_unate", "index_1": SLEWS,
                    "index_2": LOADS, "states": ["-"], "tables": _tables(0.0)}],
        "unseen_worst": worst, "passed": passed,
    }


def _write(tmp_path, records):
    (tmp_path / "cells").mkdir(exist_ok=True)
    for record in records:
        name = kit.short_name(record["cell"])
        (tmp_path / "cells" / f"{name}.json").write_text(json.dumps(record))
    return assemble("tt", tmp_path, [kit.short_name(record["cell"]) for record in records])


def test_round_trip_and_left_out(tmp_path):
    path, left_out, errors = _write(tmp_path, [_record("inv_1", True), _record("inv_2", False)])

    assert len(left_out) == 1 and left_out[0].startswith("inv_2:") and "1.30 of the bound" in left_out[0]
    assert len(errors) == 1 and "the pending list has no row cells/inv_2" in errors[0]
    text = path.read_text()
    assert "sky130_fd_sc_hd__inv_2" not in text
    cell = parse_cell(text, kit.full_name("inv_1"), str(path))
    assert cell.area == 3.7536
    assert cell.pins["A"].capacitance == 0.00205
    assert 'rise_capacitance : 0.0020500000;' in text and 'fall_capacitance : 0.0019700000;' in text

    header = read_header(path)
    kit_header = read_header(kit.kit_liberty("tt"))
    assert header.thresholds == kit_header.thresholds
    assert header.slew_derate == kit_header.slew_derate
    assert header.driver_waveform["values"] == kit_header.driver_waveform["values"]


@pytest.mark.parametrize("table_name, edge, kind", [
    ("cell_rise", "rise", "delay"),
    ("cell_fall", "fall", "delay"),
    ("rise_transition", "rise", "slew"),
    ("fall_transition", "fall", "slew"),
])
def test_every_table_reads_back_from_its_own_edge(tmp_path, table_name, edge, kind):
    record = _record("inv_1", True)
    path, _, errors = _write(tmp_path, [record])
    assert errors == []
    cell = parse_cell(path.read_text(), kit.full_name("inv_1"), str(path))
    ((index_1, index_2, values),) = cell.tables["A", "Y", table_name]
    assert list(index_1) == SLEWS and list(index_2) == LOADS
    expected = np.asarray(record["groups"][0]["tables"][edge][kind])
    assert np.allclose(values, expected, rtol=0, atol=1e-9)
    for other_edge in ("rise", "fall"):
        for other_kind in ("delay", "slew"):
            if (other_edge, other_kind) != (edge, kind):
                other = np.asarray(record["groups"][0]["tables"][other_edge][other_kind])
                assert not np.allclose(values, other, rtol=0, atol=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_max_capacitance_is_the_smallest_of_the_largest_loads(tmp_path, reverse):
    record = _record("nand2_1", True)
    record["pins"]["B"] = {"direction": "input", "function": None, "three_state": None}
    record["pins"]["Y"]["function"] = "(!A) | (!B)"
    record["capacitance"]["B"] = _pin_cap(0.0023, 0.0022, shift=0.0003)
    other = dict(record["groups"][0], pin="B", index_2=[0.0005, 0.0015], tables=_tables(0.3))
    record["groups"].append(other)
    if reverse:
        record["groups"].reverse()
    path, _, errors = _write(tmp_path, [record])
    assert errors == []
    assert "max_capacitance : 0.0015000000;" in path.read_text()


def test_number_format_at_a_thousand():
    assert writer._number(999.5) == "999.5000000000"
    assert writer._number(1000.0) == "1.000000e+03"
    assert writer._number(-1000.0) == "-1.000000e+03"


def _ebufn_record():
    record = _record("ebufn_2", True)
    record["pins"] = {"A": {"direction": "input", "function": None, "three_state": None},
                      "TE_B": {"direction": "input", "function": None, "three_state": None},
                      "Z": {"direction": "output", "function": "(A)", "three_state": "(TE_B)"}}
    record["capacitance"] = {"A": _pin_cap(0.0021, 0.0019),
                             "TE_B": _pin_cap(0.0041, 0.0037, 0.0043, shift=0.002),
                             "Z": {"rise": 0.0032, "fall": 0.0029, "capacitance": 0.0032}}
    tables = _tables(0.0)
    enable = {"rise": dict(tables["rise"], states=["A=1"]), "fall": dict(tables["fall"], states=["A=0"])}
    disable = {edge: {"delay": tables[edge]["delay"], "slowest": "-"} for edge in ("rise", "fall")}
    base = {"output": "Z", "index_1": SLEWS, "index_2": LOADS}
    record["groups"] = [base | {"pin": "A", "sense": "positive_unate", "states": ["TE_B=0"], "tables": _tables(0.2)},
                        base | {"pin": "TE_B", "sense": "negative_unate", "timing_type": "three_state_enable",
                                "states": ["A=0", "A=1"], "tables": enable},
                        base | {"pin": "TE_B", "sense": "positive_unate", "timing_type": "three_state_disable",
                                "states": ["A=0", "A=1"], "tables": disable}]
    return record


def test_three_state_groups_and_pin_read_back(tmp_path):
    path, _, errors = _write(tmp_path, [_ebufn_record()])
    assert errors == []
    text = path.read_text()
    cell = parse_cell(text, kit.full_name("ebufn_2"), str(path))
    assert cell.pins["Z"].three_state == "(TE_B)" and cell.pins["Z"].capacitance == 0.0032
    arcs = {(arc["related"], arc["sense"], arc["type"]): arc["tables"] for arc in cell.arcs}
    assert arcs == {
        ("A", "positive_unate", "combinational"): ["cell_fall", "cell_rise", "fall_transition", "rise_transition"],
        ("TE_B", "negative_unate", "three_state_enable"): ["cell_fall", "cell_rise", "fall_transition",
                                                          "rise_transition"],
        ("TE_B", "positive_unate", "three_state_disable"): ["cell_fall", "cell_rise", "fall_transition",
                                                           "rise_transition"],
    }
    assert text.count('_transition ("scalar")') == 2


def test_non_unate_pin_is_written_as_two_groups(tmp_path):
    record = _record("mux2i_2", True)
    record["pins"] = {"S": {"direction": "input", "function": None, "three_state": None},
                      "A0": {"direction": "input", "function": None, "three_state": None},
                      "A1": {"direction": "input", "function": None, "three_state": None},
                      "Y": {"direction": "output", "function": "(!A0&!S) | (!A1&S)", "three_state": None}}
    record["capacitance"] = {pin: _pin_cap(0.004, 0.0038, shift=0.0001 * n) for n, pin in enumerate(("S", "A0", "A1"))}
    base = {"pin": "S", "output": "Y", "index_1": SLEWS, "index_2": LOADS}
    record["groups"] = [base | {"sense": "negative_unate", "states": ["A0=0 A1=1"], "tables": _tables(0.0)},
                        base | {"sense": "positive_unate", "states": ["A0=1 A1=0"], "tables": _tables(0.5)}]
    path, _, errors = _write(tmp_path, [record])
    assert [error.split(" has no ")[0] for error in errors] == [
        "mux2i_2: kit arc A0->Y negative_unate combinational", "mux2i_2: kit arc A1->Y negative_unate combinational"]
    cell = parse_cell(path.read_text(), kit.full_name("mux2i_2"), str(path))
    assert sorted((arc["related"], arc["sense"]) for arc in cell.arcs) == [("S", "negative_unate"),
                                                                           ("S", "positive_unate")]
    rise = [values[0][0] for _, _, values in cell.tables["S", "Y", "cell_rise"]]
    assert sorted(rise) == pytest.approx(sorted([_tables(0.0)["rise"]["delay"][0][0],
                                                 _tables(0.5)["rise"]["delay"][0][0]]), abs=1e-9)


def test_three_state_pin_without_a_capacitance_fails(tmp_path):
    record = _ebufn_record()
    del record["capacitance"]["Z"]
    with pytest.raises(kit.KitError, match="three-state pin Z has no capacitance"):
        _write(tmp_path, [record])


@pytest.mark.parametrize("name", writer.RECEIVER)
def test_every_receiver_table_reads_back_under_its_own_name(tmp_path, name):
    record = _record("inv_1", True)
    path, _, errors = _write(tmp_path, [record])
    assert errors == []
    text = path.read_text()
    assert 'lu_table_template ("chops_receiver_3")' in text and 'variable_1 : "input_net_transition";' in text
    cell = parse_cell(text, kit.full_name("inv_1"), str(path))
    index, values = cell.pins["A"].receiver[name]
    assert list(index) == RECEIVER_SLEWS
    assert values == pytest.approx(record["capacitance"]["A"]["receiver"][name], abs=1e-9)
    for other in writer.RECEIVER:
        if other != name:
            assert cell.pins["A"].receiver[other] != (index, values)


def test_receiver_segments_follow_the_delay_thresholds(make_header):
    # Input thresholds of 40 % rising and 55 % falling; lower and upper are voltage levels
    assert writer.receiver_segments(make_header()) == {
        (1, "rise"): (0.0, 40.0), (2, "rise"): (40.0, 100.0),
        (1, "fall"): (55.0, 100.0), (2, "fall"): (0.0, 55.0)}


def test_receiver_segments_are_written_in_the_header(tmp_path, make_header):
    path = writer.write([_record("inv_1", True)], make_header(), "tt", tmp_path / "lib" / "chops_tt.lib")
    header, cells = path.read_text().split('cell ("', 1)
    limits = {tuple(match[:3]): float(match[3]) for match in re.findall(
        r"receiver_capacitance(\d)_voltage_(lower|upper)_threshold_pct_(rise|fall) : (\S+);", header)}
    assert "char_config ()" in header and "char_config" not in cells
    assert limits == {("1", "lower", "rise"): 0.0, ("1", "upper", "rise"): 40.0,
                      ("2", "lower", "rise"): 40.0, ("2", "upper", "rise"): 100.0,
                      ("1", "lower", "fall"): 55.0, ("1", "upper", "fall"): 100.0,
                      ("2", "lower", "fall"): 0.0, ("2", "upper", "fall"): 55.0}


def test_input_pin_without_a_receiver_model_fails(tmp_path):
    record = _record("inv_1", True)
    del record["capacitance"]["A"]["receiver"]
    with pytest.raises(kit.KitError, match="input pin A has no receiver capacitance"):
        _write(tmp_path, [record])


def test_receiver_table_that_does_not_fit_its_index_fails(tmp_path):
    record = _record("inv_1", True)
    record["capacitance"]["A"]["receiver"]["receiver_capacitance2_fall"].pop()
    with pytest.raises(kit.KitError, match="pin A has no receiver_capacitance2_fall table of 3 values"):
        _write(tmp_path, [record])


def test_opensta_and_yosys_read_the_receiver_model_without_a_warning(tmp_path):
    path, _, errors = _write(tmp_path, [_record("inv_1", True)])
    assert errors == []
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs chops-read\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0 and "chops-read" in result.stdout
    assert "Warning" not in result.stdout + result.stderr and "Error" not in result.stdout + result.stderr
    assert shutil.which("yosys"), "yosys not found on PATH"
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                            timeout=120, env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0 and "Warning" not in result.stdout + result.stderr
