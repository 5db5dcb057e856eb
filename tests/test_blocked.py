# ----------------------------------------------------------------------------
# test_blocked.py    Receivers held in blocking states by their ties
# ----------------------------------------------------------------------------

import csv
import json
import shutil
from pathlib import Path

import pytest

from chops import kit
from chops.cases import folder as case_folder
from chops.cases import spef as spef_reader
from chops.cases import ties
from chops.cases.definitions import CASES, Case, Line
from chops.cases.netlist import Design, Net, Pin
from chops.cases.ties import TieError
from chops.characterise import blocked
from chops.characterise.cell import Characteriser
from chops.characterise.record import RecordError
from chops.liberty.function import FunctionError
from chops.reduce import gates, own, report

CASES_ROOT = Path(__file__).parent / "cases"
RECORDS = CASES_ROOT / "records"
TABLES = CASES_ROOT / "tables" / "blocked"
PS = 1e-12
FF = 1e-15


def _pins(cell_name):
    return json.loads((RECORDS / "cells" / f"{cell_name}.json").read_text())["pins"]


def _rows(name):
    with open(TABLES / name) as handle:
        return list(csv.DictReader(handle))


# ----------------------------------------------------------------------------
# Which pins the ties block
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell_name, pin, levels, held", [
    ("mux2i_2", "A0", {"A1": 1, "S": 1}, True),
    ("mux2i_2", "A0", {"A1": 0, "S": 1}, True),
    ("mux2i_2", "A0", {"A1": 1, "S": 0}, False),
    ("nor3_4", "C", {"A": 1, "B": 0}, True),
    ("nor3_4", "C", {"A": 0, "B": 1}, True),
    ("nor3_4", "C", {"A": 0, "B": 0}, False),
    ("fa_1", "A", {"B": 0, "CIN": 1}, False),
    ("fa_1", "A", {"B": 1, "CIN": 1}, False),
    ("ebufn_2", "A", {"TE_B": 1}, True),
    ("ebufn_2", "A", {"TE_B": 0}, False),
    ("ebufn_2", "TE_B", {"A": 1}, False),
])
def test_a_pin_is_blocked_only_where_no_output_follows_it(cell_name, pin, levels, held):
    assert blocked.blocks(_pins(cell_name), pin, levels) is held


def test_a_pin_table_without_outputs_or_with_a_garbled_function_fails():
    inputs = {"A": {"direction": "input"}, "B": {"direction": "input"}}
    with pytest.raises(blocked.BlockedError, match="holds no output"):
        blocked.blocks(inputs, "A", {"B": 1})
    garbled = inputs | {"Y": {"direction": "output", "function": "(A&&B", "three_state": None}}
    with pytest.raises(FunctionError):
        blocked.blocks(garbled, "A", {"B": 1})


def test_a_pin_with_an_untied_side_input_is_not_named_blocked():
    pins = _pins("nor3_4")
    ties_held = {"nor_a": 1, "nor_b": 0}
    assert blocked.blocked_state(pins, "C", {"A": "nor_a", "B": "nor_b", "C": "oai"}, ties_held) == "A=1 B=0"
    assert blocked.blocked_state(pins, "C", {"A": "nor_a", "B": "other", "C": "oai"}, ties_held) is None
    assert blocked.blocked_state(pins, "C", {"A": "nor_b", "B": "nor_b", "C": "oai"}, ties_held) is None


def test_the_blocked_case_needs_exactly_its_two_receivers_and_tristate_none():
    def needed(name):
        case = case_folder.load(CASES_ROOT, name, "tt")
        return blocked.wanted(case, spef_reader.read(case.spef), _pins)

    assert needed("blocked") == {"mux2i_2": {"A0": {"A1=1 S=1": ["blocked u2/A0"]}},
                                 "nor3_4": {"C": {"A=1 B=0": ["blocked u7/C"]}}}
    assert needed("tristate_a0") == {}


# ----------------------------------------------------------------------------
# Ties of a receiver listed as blocked
# ----------------------------------------------------------------------------

def _mux(tie, listed):
    case = Case(name="mux", inputs={"x": 50 * PS}, outputs={"y": 5 * FF}, line=Line(100.0, 2 * FF),
                ties={"t_a1": tie[0], "t_s": tie[1]}, blocked=listed)
    pins = {"A0": "x", "A1": "t_a1", "S": "t_s"}
    nets = {net: Net(net, Pin(net), [Pin(pin, "u1", "sky130_fd_sc_hd__mux2i_2")]) for pin, net in pins.items()}
    return case, Design("mux", {}, {"u1": ("sky130_fd_sc_hd__mux2i_2", pins)}, nets)


def _mux_record(tmp_path):
    group = {"pin": "A0", "output": "Y", "sense": "negative_unate", "states": ["A1=0 S=0", "A1=1 S=0"],
             "tables": {"rise": {"slowest": "A1=0 S=0"}, "fall": {"slowest": "A1=1 S=0"}}}
    (tmp_path / "mux2i_2.json").write_text(json.dumps({"groups": [group]}))
    return tmp_path


def test_a_listed_blocked_receiver_passes_and_is_named_with_its_state(tmp_path):
    case, design = _mux((1, 1), {"u1": "S held at 1"})
    assert ties.check(case, design, _mux_record(tmp_path)) == ([], [])
    assert ties.blocked(case, design) == [("u1", "A0", "A1=1 S=1")]


def test_a_blocking_tie_that_is_not_listed_fails(tmp_path):
    case, design = _mux((1, 1), {})
    with pytest.raises(TieError, match="the tie A1=1 S=1 does not sensitise the pin"):
        ties.check(case, design, _mux_record(tmp_path))


def test_a_listed_blocked_receiver_whose_tie_sensitises_fails(tmp_path):
    case, design = _mux((0, 0), {"u1": "S held at 0"})
    with pytest.raises(TieError, match="u1 .mux2i_2. A0 is listed as blocked, but the tie A1=0 S=0 sensitises it"):
        ties.check(case, design, _mux_record(tmp_path))


def test_a_listed_blocked_receiver_that_is_not_in_the_design_fails(tmp_path):
    case, design = _mux((1, 1), {"u1": "S held at 1", "u9": "not there"})
    with pytest.raises(TieError, match="u9 is listed as blocked but has no inputs"):
        ties.check(case, design, _mux_record(tmp_path))


def test_the_blocked_case_lists_both_receivers_with_reasons():
    case = CASES["blocked"]
    assert sorted(case.blocked) == ["u2", "u7"] and all(reason.strip() for reason in case.blocked.values())
    pins = {instance.name: instance.pins for instance in case.instances}
    assert case.ties[pins["u2"]["S"]] == 1 and case.ties[pins["u7"]["A"]] == 1


# ----------------------------------------------------------------------------
# Own calculator on the blocked case, with the committed ramp rerun
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def calculator(tmp_path_factory):
    # The calculator writes the case's settings into its build folder, so it gets a copy of the records
    build = tmp_path_factory.mktemp("records")
    shutil.copytree(RECORDS / "cells", build / "cells")
    return own.Calculator("blocked", root=CASES_ROOT, build=build)


def _stages(calculator):
    cells, nets = own.stage_rows(calculator, _rows("ramp_stages.csv"), _rows("sta_stages.csv"))
    report.annotate(cells, [])
    return cells, nets


def test_the_blocked_case_passes_its_gate_with_each_receiver_in_its_own_state(calculator):
    cells, nets = _stages(calculator)
    summary, missed = gates.stage_gate(cells)
    assert missed == [] and len(cells) == 8
    assert max(excess for _, excess, _ in summary.values()) < 0.5
    models = {(row["to_pin"], row["to_edge"]): row["receiver_model"] for row in nets}
    assert models[("u2/A0", "rise")] == "blocked A1=1 S=1"
    assert models[("u7/C", "fall")] == "blocked A=1 B=0"
    assert models[("u3/A", "rise")] == "sensitised -"
    assert models[("y_carry", "fall")] == "port load"
    assert report.blocked_lines(nets) == [
        "Receiver u2/A0 of blocked on net carry: blocked A1=1 S=1, measured in the state of its ties.",
        "Receiver u7/C of blocked on net oai: blocked A=1 B=0, measured in the state of its ties."]


# The own calculator read these two stages at 1.63 and 3.37 of the bound before blocked pins had
# models of their own
@pytest.mark.parametrize("instance, pin, stage, sensitised, least", [
    ("u2", "u2/A0", "u1/A", {"sensitised A1=0 S=0", "sensitised A1=1 S=0"}, 1.3),
    ("u7", "u7/C", "u6/A1_N", {"sensitised A=0 B=0"}, 2.5),
])
def test_the_sensitised_model_on_one_net_fails_the_gate_on_its_stage(calculator, monkeypatch, instance, pin, stage,
                                                                     sensitised, least):
    original = own.Calculator.receiver

    def swapped(self, name, record, port, edge):
        if name == instance:
            return record.receiver(port), f"sensitised {record.sensitised(port, edge)}"
        return original(self, name, record, port, edge)
    monkeypatch.setattr(own.Calculator, "receiver", swapped)
    cells, nets = _stages(calculator)
    _, missed = gates.stage_gate(cells)
    assert [(row["from_pin"], row["to_edge"]) for row in missed] == [(stage, "rise")]
    assert missed[0]["own_excess"] > least
    assert {row["receiver_model"] for row in nets if row["to_pin"] == pin} == sensitised


def test_the_sensitised_model_reads_a_larger_load_than_the_blocked_one(calculator):
    record = calculator.record("sky130_fd_sc_hd__nor3_4")
    sensitised, stopped = record.receiver("C"), record.blocked("C", "A=1 B=0")
    slew = 121.19 * PS
    assert stopped.first("rise", slew) < 0.7 * sensitised.first("rise", slew)
    assert stopped.second("fall", slew) < 0.5 * sensitised.second("fall", slew)
    assert record.blocked_capacitance("C", "A=1 B=0") < 0.7 * record.data["capacitance"]["C"]["capacitance"]


def test_a_blocked_state_missing_from_the_record_fails_by_name(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(RECORDS / "cells", folder)
    data = json.loads((folder / "nor3_4.json").read_text())
    del data["capacitance"]["C"]["blocked"]
    (folder / "nor3_4.json").write_text(json.dumps(data))
    calculator = own.Calculator("blocked", root=CASES_ROOT, build=tmp_path)
    with pytest.raises(RecordError, match=r"nor3_4 pin C blocked \[A=1 B=0\]: .* holds no .* of that state "
                                          r"\(python -m chops blocked measures it\)"):
        calculator.stage("u6", "A1_N", "Y", "rise", "A2_N=1 B1=1 B2=0", 80.0 * PS)


def test_a_blocked_model_that_does_not_fit_its_index_fails(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(RECORDS / "cells", folder)
    data = json.loads((folder / "mux2i_2.json").read_text())
    data["capacitance"]["A0"]["blocked"]["A1=1 S=1"]["receiver_capacitance1_fall"].pop()
    (folder / "mux2i_2.json").write_text(json.dumps(data))
    calculator = own.Calculator("blocked", root=CASES_ROOT, build=tmp_path)
    with pytest.raises(RecordError, match=r"receiver_capacitance1_fall is missing or does not fit its index"):
        calculator.stage("u1", "A", "COUT", "fall", "B=0 CIN=1", 100.0 * PS)


# ----------------------------------------------------------------------------
# Measurement of a blocked state
# ----------------------------------------------------------------------------

def test_blocked_run_in_the_sensitised_state_gives_the_receiver_model_again(tmp_path):
    """The blocked run differs from the pin's receiver run only in the side levels, so the
    sensitised state gives the recorded model again, and the blocked one draws less before its
    threshold on a rising edge."""
    record = json.loads((RECORDS / "cells" / "nor3_4.json").read_text())
    characteriser = Characteriser("nor3_4", "tt", tmp_path)
    found = characteriser.blocked(record, {"C": ["A=0 B=0", "A=1 B=0"]})
    receiver = record["capacitance"]["C"]["receiver"]
    again, held = found["C", "A=0 B=0"], found["C", "A=1 B=0"]
    for key in ("receiver_capacitance1_rise", "receiver_capacitance1_fall", "settled_capacitance2_fall"):
        assert again[key] == pytest.approx(receiver[key], rel=1e-5, abs=1e-9), key
    assert all(b < 0.7 * s for b, s in zip(held["receiver_capacitance1_rise"], receiver["receiver_capacitance1_rise"]))
    assert held["capacitance"] == pytest.approx(record["capacitance"]["C"]["blocked"]["A=1 B=0"]["capacitance"],
                                                rel=1e-5, abs=1e-9)


def test_a_blocked_state_that_leaves_a_side_input_open_fails(tmp_path):
    record = json.loads((RECORDS / "cells" / "nor3_4.json").read_text())
    with pytest.raises(kit.KitError, match="state A=1 does not hold every other input of C"):
        Characteriser("nor3_4", "tt", tmp_path).blocked(record, {"C": ["A=1"]})
    del record["capacitance"]["C"]["receiver"]
    with pytest.raises(kit.KitError, match="pin C has no receiver model"):
        Characteriser("nor3_4", "tt", tmp_path).blocked(record, {"C": ["A=1 B=0"]})


def test_the_step_measures_only_what_the_record_lacks_and_keeps_every_receiver(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    shutil.copy(RECORDS / "cells" / "nor3_4.json", tmp_path / "cells" / "nor3_4.json")
    calls = []

    def counted(self, record, wanted):
        calls.append(wanted)
        return {("C", state): {"capacitance": 0.005} for state in wanted["C"]}
    monkeypatch.setattr(Characteriser, "blocked", counted)
    _, measured = blocked.add("nor3_4", {"C": {"A=1 B=0": ["blocked u7/C"], "A=0 B=1": ["other u3/C"]}},
                              build=tmp_path)
    assert measured == {"C": ["A=0 B=1"]} and calls == [{"C": ["A=0 B=1"]}]
    _, measured = blocked.add("nor3_4", {"C": {"A=1 B=0": ["other u5/C"]}}, build=tmp_path)
    assert measured == {} and len(calls) == 1
    data = json.loads((tmp_path / "cells" / "nor3_4.json").read_text())["capacitance"]["C"]["blocked"]
    assert data["A=1 B=0"]["needed_by"] == ["blocked u7/C", "other u5/C"]
    assert data["A=0 B=1"]["needed_by"] == ["other u3/C"]


def test_a_garbled_record_fails_the_step_by_path(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "nor3_4.json").write_text("{\"capacitance\": ")
    with pytest.raises(blocked.BlockedError, match=r"nor3_4\.json is not a readable characterisation record"):
        blocked.add("nor3_4", {"C": {"A=1 B=0": ["blocked u7/C"]}}, build=tmp_path)
    with pytest.raises(blocked.BlockedError, match="no characterisation of mux2i_2"):
        blocked.add("mux2i_2", {"A0": {"A1=1 S=1": ["blocked u2/A0"]}}, build=tmp_path)
