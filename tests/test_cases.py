# ----------------------------------------------------------------------------
# test_cases.py    Case generator, SDC and side-input ties
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from chops.cases import sdc, ties
from chops.cases.definitions import CASES, Case, Line, cell
from chops.cases.generate import OWN_LIBERTY, foreign_cells, write_case
from chops.cases.netlist import Design, Net, NetlistError, Pin
from chops.cases.ties import TieError
from chops.liberty.reader import parse_header

ROOT = Path(__file__).resolve().parents[1]
FF = 1e-15
PS = 1e-12


def _files(folder):
    return {path.name: path.read_bytes() for path in sorted(Path(folder).iterdir())}


@pytest.mark.parametrize("name", sorted(CASES))
def test_committed_case_equals_a_fresh_write_and_a_second_one(tmp_path, name):
    write_case(CASES[name], tmp_path / "first", tmp_path / "build_first")
    write_case(CASES[name], tmp_path / "second", tmp_path / "build_second")
    first = _files(tmp_path / "first")
    assert sorted(first) == sorted(["design.v", "netlist.v", f"{name}.spef", f"{name}.sdc"])
    assert first == _files(tmp_path / "second")
    assert first == _files(ROOT / "tests" / "cases" / name)


def test_adder_uses_only_cells_of_the_own_sample(tmp_path):
    design, added = write_case(CASES["adder_rtl"], tmp_path / "case", tmp_path / "build")
    used = {cell_name for cell_name, _ in design.instances.values()}
    assert used <= {"sky130_fd_sc_hd__nor3_4", "sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__inv_1",
                     "sky130_fd_sc_hd__nand2_1"}
    assert foreign_cells(design, OWN_LIBERTY / "chops_tt.lib") == []
    assert added and all(name.startswith("near_") for name, _ in added)


def test_a_cell_outside_the_own_sample_is_found():
    design = Design("top", {}, {"u1": ("sky130_fd_sc_hd__xor2_1", {}), "u2": ("sky130_fd_sc_hd__inv_1", {})}, {})
    assert foreign_cells(design, OWN_LIBERTY / "chops_tt.lib") == ["sky130_fd_sc_hd__xor2_1"]


def test_a_switching_net_with_one_receiver_fails(tmp_path):
    case = Case(name="lonely", inputs={"a": 50 * PS}, outputs={"y": 5 * FF}, line=Line(100.0, 2 * FF),
                instances=(cell("u1", "inv_1", A="a", Y="n1"), cell("u2", "inv_1", A="n1", Y="y"),
                           cell("u3", "inv_1", A="a"), cell("u4", "inv_1", A="y")))
    with pytest.raises(NetlistError, match="net n1 has 1 receiver"):
        write_case(case, tmp_path / "case", tmp_path / "build")


def test_a_line_for_a_net_that_is_not_there_fails(tmp_path):
    case = CASES["chain_basic"]
    broken = Case(**{**case.__dict__, "lines": {**case.lines, "nokit_net": Line(1.0, 1 * FF)}})
    with pytest.raises(NetlistError, match="nokit_net"):
        write_case(broken, tmp_path / "case", tmp_path / "build")


# ----------------------------------------------------------------------------
# SDC
# ----------------------------------------------------------------------------

HEADER = """\
library ("test") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    nom_process : 1.0;
    operating_conditions ("typical") { voltage : 1.8; process : 1.0; temperature : 25.0; }
    normalized_driver_waveform ("t") { index_1 ("0.01, 1.5"); index_2 ("0.0, 1.0"); values ("0.0, 0.01", "0.0, 1.5"); }
    input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
}
"""


def _sdc_case(**changes):
    values = dict(name="small", inputs={"a": 75 * PS, "d": 1500 * PS}, ties={"s": 1, "t": 0},
                  outputs={"y": 4 * FF, "z": 6 * FF}, line=Line(100.0, 2 * FF))
    return Case(**(values | changes))


def _design():
    ports = {"a": "input", "d": "input", "s": "input", "t": "input", "y": "output", "z": "output"}
    return Design("small", ports, {}, {})


def test_sdc_constrains_every_port():
    text = sdc.write(_sdc_case(), _design(), parse_header(HEADER))
    lines = text.splitlines()
    assert "create_clock -name vclk -period 10" in lines
    assert "set_input_transition 0.075 [get_ports {a}]" in lines
    assert "set_input_transition 1.5 [get_ports {d}]" in lines
    assert "set_input_transition 0.1 [get_ports {s}]" in lines
    assert "set_load 0.004 [get_ports {y}]" in lines and "set_load 0.006 [get_ports {z}]" in lines
    assert "set_case_analysis 1 [get_ports {s}]" in lines and "set_case_analysis 0 [get_ports {t}]" in lines
    for port in ("a", "d", "s", "t"):
        assert f"set_input_delay 0 -clock vclk [get_ports {{{port}}}]" in lines
    for port in ("y", "z"):
        assert f"set_output_delay 0 -clock vclk [get_ports {{{port}}}]" in lines


def test_sdc_of_a_port_without_a_figure_fails():
    with pytest.raises(ValueError, match="input d has no transition"):
        sdc.write(_sdc_case(inputs={"a": 75 * PS}), _design(), parse_header(HEADER))
    with pytest.raises(ValueError, match="output z has no load"):
        sdc.write(_sdc_case(outputs={"y": 4 * FF}), _design(), parse_header(HEADER))
    with pytest.raises(ValueError, match="tied port q"):
        sdc.write(_sdc_case(ties={"s": 1, "t": 0, "q": 1}), _design(), parse_header(HEADER))


# ----------------------------------------------------------------------------
# Ties against the slowest recorded state
# ----------------------------------------------------------------------------

def _record(rise, fall):
    states = ["A1=1 A2=0 B2=1 C1=0", "A1=0 A2=1 B2=1 C1=0", "A1=0 A2=0 B2=1 C1=0"]
    group = {"pin": "B1", "output": "Y", "sense": "negative_unate", "states": states,
             "tables": {"rise": {"slowest": rise}, "fall": {"slowest": fall}}}
    return {"groups": [group]}


def _aoi(tie):
    case = Case(name="aoi", inputs={"x": 50 * PS}, outputs={"y": 5 * FF}, line=Line(100.0, 2 * FF),
                ties={"t_a1": tie[0], "t_a2": tie[1], "t_b2": 1, "t_c1": 0})
    pins = {"A1": "t_a1", "A2": "t_a2", "B1": "x", "B2": "t_b2", "C1": "t_c1"}
    nets = {net: Net(net, Pin(net), [Pin(pin, "u1", "sky130_fd_sc_hd__a221oi_1")]) for pin, net in pins.items()}
    design = Design("aoi", {}, {"u1": ("sky130_fd_sc_hd__a221oi_1", pins)}, nets)
    return case, design


def _cells(tmp_path, record):
    (tmp_path / "a221oi_1.json").write_text(json.dumps(record))
    return tmp_path


def test_tie_on_the_slowest_state_passes(tmp_path):
    case, design = _aoi((1, 0))
    cells = _cells(tmp_path, _record("A1=1 A2=0 B2=1 C1=0", "A1=1 A2=0 B2=1 C1=0"))
    assert ties.check(case, design, cells) == [("u1", "B1", "A1=1 A2=0 B2=1 C1=0")]


@pytest.mark.parametrize("rise, fall, edge", [
    ("A1=0 A2=1 B2=1 C1=0", "A1=1 A2=0 B2=1 C1=0", "rise"),
    ("A1=1 A2=0 B2=1 C1=0", "A1=0 A2=1 B2=1 C1=0", "fall"),
])
def test_tie_off_the_slowest_state_of_one_edge_fails(tmp_path, rise, fall, edge):
    case, design = _aoi((1, 0))
    with pytest.raises(TieError, match=f"slowest state for the output {edge}"):
        ties.check(case, design, _cells(tmp_path, _record(rise, fall)))


def test_tie_that_does_not_sensitise_fails(tmp_path):
    case, design = _aoi((1, 1))
    with pytest.raises(TieError, match="does not sensitise"):
        ties.check(case, design, _cells(tmp_path, _record("A1=1 A2=0 B2=1 C1=0", "A1=1 A2=0 B2=1 C1=0")))


def test_tie_without_a_record_fails(tmp_path):
    case, design = _aoi((1, 0))
    with pytest.raises(TieError, match="a221oi_1"):
        ties.check(case, design, tmp_path)
    (tmp_path / "a221oi_1.json").write_text("{\"groups\": ")
    with pytest.raises(TieError, match="a221oi_1"):
        ties.check(case, design, tmp_path)
