# ----------------------------------------------------------------------------
# test_cases.py    Case generator, SDC and side-input ties
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from chops.cases import sdc, ties
from chops.cases.definitions import CASES, Case, FalsePath, Line, cell
from chops.cases.generate import OWN_LIBERTY, foreign_cells, write_case
from chops.cases.netlist import Design, Net, NetlistError, Pin, check_shared, read_design
from chops.cases.ties import TieError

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
    own = {f"sky130_fd_sc_hd__{name}" for name in ("nor3_4", "a221oi_1", "inv_1", "nand2_1", "mux2i_2", "fa_1",
                                                   "o2bb2ai_1", "ebufn_2")}
    assert used <= own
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



def _sdc_case(**changes):
    values = dict(name="small", inputs={"a": 75 * PS, "d": 1500 * PS}, ties={"s": 1, "t": 0},
                  outputs={"y": 4 * FF, "z": 6 * FF}, line=Line(100.0, 2 * FF))
    return Case(**(values | changes))


def _design():
    ports = {"a": "input", "d": "input", "s": "input", "t": "input", "y": "output", "z": "output"}
    return Design("small", ports, {}, {})


def test_sdc_constrains_every_port(make_header):
    text = sdc.write(_sdc_case(), _design(), make_header())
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


def test_sdc_of_a_port_without_a_figure_fails(make_header):
    with pytest.raises(ValueError, match="input d has no transition"):
        sdc.write(_sdc_case(inputs={"a": 75 * PS}), _design(), make_header())
    with pytest.raises(ValueError, match="output z has no load"):
        sdc.write(_sdc_case(outputs={"y": 4 * FF}), _design(), make_header())
    with pytest.raises(ValueError, match="tied port q"):
        sdc.write(_sdc_case(ties={"s": 1, "t": 0, "q": 1}), _design(), make_header())


# ----------------------------------------------------------------------------
# Ties against the slowest recorded state
# ----------------------------------------------------------------------------

def _record(rise, fall):
    states = ["A1=1 A2=0 B2=1 C1=0", "A1=0 A2=1 B2=1 C1=0", "A1=0 A2=0 B2=1 C1=0"]
    group = {"pin": "B1", "output": "Y", "sense": "negative_unate", "states": states,
             "tables": {"rise": {"slowest": rise}, "fall": {"slowest": fall}}}
    return {"groups": [group]}


def _aoi(tie, off_slowest=None):
    case = Case(name="aoi", inputs={"x": 50 * PS}, outputs={"y": 5 * FF}, line=Line(100.0, 2 * FF),
                ties={"t_a1": tie[0], "t_a2": tie[1], "t_b2": 1, "t_c1": 0}, off_slowest=off_slowest or {})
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
    assert ties.check(case, design, cells) == ([("u1", "B1", "A1=1 A2=0 B2=1 C1=0")], [])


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


# ----------------------------------------------------------------------------
# Ties listed off the slowest state
# ----------------------------------------------------------------------------

REASON = "reads the table of a state that is not the slowest"
SLOWEST = "A1=1 A2=0 B2=1 C1=0"


def test_listed_tie_off_the_slowest_state_passes_and_is_reported(tmp_path):
    case, design = _aoi((0, 1), {"u1": REASON})
    judged, exempt = ties.check(case, design, _cells(tmp_path, _record(SLOWEST, SLOWEST)))
    assert judged == [] and exempt == [("u1", "B1", "A1=0 A2=1 B2=1 C1=0")]


def test_unlisted_tie_off_the_slowest_state_fails(tmp_path):
    case, design = _aoi((0, 1))
    with pytest.raises(TieError, match="tied to A1=0 A2=1 B2=1 C1=0, but A1=1 A2=0 B2=1 C1=0 is the slowest"):
        ties.check(case, design, _cells(tmp_path, _record(SLOWEST, SLOWEST)))


def test_listed_tie_that_does_not_sensitise_fails(tmp_path):
    case, design = _aoi((1, 1), {"u1": REASON})
    with pytest.raises(TieError, match="the tie A1=1 A2=1 B2=1 C1=0 does not sensitise"):
        ties.check(case, design, _cells(tmp_path, _record(SLOWEST, SLOWEST)))


def test_listed_tie_on_the_slowest_state_fails(tmp_path):
    case, design = _aoi((1, 0), {"u1": REASON})
    with pytest.raises(TieError, match="listed as tied off the slowest state, but A1=1 A2=0 B2=1 C1=0 is the slowest"):
        ties.check(case, design, _cells(tmp_path, _record(SLOWEST, SLOWEST)))


def test_listed_instance_that_is_not_judged_fails(tmp_path):
    case, design = _aoi((0, 1), {"u9": REASON})
    with pytest.raises(TieError, match="u9 is listed as tied off the slowest state but has no inputs"):
        ties.check(case, design, _cells(tmp_path, _record(SLOWEST, SLOWEST)))


# ----------------------------------------------------------------------------
# Three-state ties and their false paths
# ----------------------------------------------------------------------------

def _ebufn_record():
    states = ["A=0", "A=1"]
    groups = [{"pin": "A", "output": "Z", "sense": "positive_unate", "states": ["TE_B=0"],
               "tables": {"rise": {"slowest": "TE_B=0"}, "fall": {"slowest": "TE_B=0"}}}]
    for kind, sense in (("three_state_enable", "negative_unate"), ("three_state_disable", "positive_unate")):
        groups.append({"pin": "TE_B", "output": "Z", "sense": sense, "states": states, "timing_type": kind,
                       "tables": {"rise": {"states": ["A=1"], "slowest": "A=1"},
                                  "fall": {"states": ["A=0"], "slowest": "A=0"}}})
    return {"groups": groups}


def _ebufn(false_paths):
    case = Case(name="tri", inputs={"en": 50 * PS}, outputs={"y": 5 * FF}, line=Line(100.0, 2 * FF),
                ties={"a_hold": 1}, false_paths=false_paths)
    pins = {"A": "a_hold", "TE_B": "en", "Z": "bus"}
    nets = {net: Net(net, Pin(net), [Pin(pin, "u1", "sky130_fd_sc_hd__ebufn_2")])
            for pin, net in pins.items() if pin != "Z"}
    design = Design("tri", {}, {"u1": ("sky130_fd_sc_hd__ebufn_2", pins)}, nets)
    return case, design


ENABLE_FALL = FalsePath((("u1/TE_B", "fall"), ("u1/Z", "fall")), "cannot occur with A at 1")
DISABLE = FalsePath((("u1/TE_B", "rise"),), "the neighbour makes the edge")


def test_edges_that_the_tie_cannot_give_are_taken_out(tmp_path):
    (tmp_path / "ebufn_2.json").write_text(json.dumps(_ebufn_record()))
    case, design = _ebufn((ENABLE_FALL, DISABLE))
    assert ties.check(case, design, tmp_path) == ([("u1", "TE_B", "A=1")], [])


@pytest.mark.parametrize("false_paths, missing", [
    ((DISABLE,), "cannot give Z fall \\(three_state_enable\\)"),
    ((ENABLE_FALL,), "cannot give Z fall \\(three_state_disable\\)"),
    ((FalsePath((("u1/TE_B", "fall"), ("u1/Z", "rise")), "wrong edge"), DISABLE), "three_state_enable"),
    ((FalsePath((("u1/TE_B", "fall"), ("u9/Z", "fall")), "another pin"), DISABLE), "three_state_enable"),
])
def test_edge_that_the_tie_cannot_give_without_a_false_path_fails(tmp_path, false_paths, missing):
    (tmp_path / "ebufn_2.json").write_text(json.dumps(_ebufn_record()))
    case, design = _ebufn(false_paths)
    with pytest.raises(TieError, match=f"u1 \\(ebufn_2\\) TE_B: the tie A=1 {missing}" if "cannot" in missing
                       else missing):
        ties.check(case, design, tmp_path)


# ----------------------------------------------------------------------------
# False paths in the SDC
# ----------------------------------------------------------------------------

def _tristate_design():
    ports = {"a": "input", "d": "input", "s": "input", "t": "input", "y": "output", "z": "output"}
    instances = {"u1": ("sky130_fd_sc_hd__ebufn_2", {"A": "s", "TE_B": "a", "Z": "y"})}
    return Design("small", ports, instances, {})


def test_false_paths_are_written_with_their_reasons(make_header):
    false_paths = (FalsePath((("u1/TE_B", "fall"), ("u1/Z", "rise")), "Z cannot rise with A held at 0"),
                   FalsePath((("u1/TE_B", "rise"),), "the neighbour makes this edge " + "and more " * 12),
                   FalsePath((("a", None), ("u1/Z", None)), "a port and no edge"))
    text = sdc.write(_sdc_case(false_paths=false_paths), _tristate_design(), make_header())
    lines = text.splitlines()
    first = lines.index("set_false_path -fall_through [get_pins {u1/TE_B}] -rise_through [get_pins {u1/Z}]")
    assert lines[first - 1] == "# Z cannot rise with A held at 0"
    second = lines.index("set_false_path -rise_through [get_pins {u1/TE_B}]")
    assert lines[first + 1].startswith("# the neighbour makes this edge") and second == first + 3
    assert all(len(line) <= 98 for line in lines[first + 1:second])
    assert lines[second + 2] == "set_false_path -through [get_ports {a}] -through [get_pins {u1/Z}]"
    assert lines[second + 1] == "# a port and no edge"


@pytest.mark.parametrize("false_path, message", [
    (FalsePath((("u1/TE_B", "fall"),), "  "), "has no reason"),
    (FalsePath((("u1/TE_B", "down"),), "bad edge"), "edge 'down' at u1/TE_B"),
    (FalsePath((("u9/TE_B", "fall"),), "no such instance"), "pin u9/TE_B is not in the design"),
    (FalsePath((("u1/OE", "fall"),), "no such pin"), "pin u1/OE is not in the design"),
    (FalsePath((("q", None),), "no such port"), "pin q is not in the design"),
])
def test_garbled_false_path_fails(false_path, message, make_header):
    with pytest.raises(ValueError, match=message):
        sdc.write(_sdc_case(false_paths=(false_path,)), _tristate_design(), make_header())


def test_committed_tristate_sdc_holds_every_false_path_with_its_reason():
    for level in (0, 1):
        case = CASES[f"tristate_a{level}"]
        lines = (ROOT / "tests" / "cases" / case.name / f"{case.name}.sdc").read_text().splitlines()
        commands = [k for k, line in enumerate(lines) if line.startswith("set_false_path")]
        assert len(commands) == len(case.false_paths) == 5
        for number, false_path in zip(commands, case.false_paths):
            first = number
            while lines[first - 1].startswith("# ") and not lines[first - 2] == "":
                first -= 1
            comment = " ".join(line[2:] for line in lines[first:number])
            assert comment == " ".join(false_path.reason.split())
        assert f"# With A held at {level}, u1 turning on cannot make Z {'fall' if level else 'rise'} " \
               f"(design review R7)" in lines


# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

YOSYS_LOG = """\
5. Executing CHECK pass (checking for obvious problems).
Checking module top...
Warning: multiple conflicting drivers for top.\\bus:
    port Z[0] of cell u2 (sky130_fd_sc_hd__ebufn_2)
    port Z[0] of cell u1 (sky130_fd_sc_hd__ebufn_2)
Found and reported 1 problems.
"""


def test_check_of_a_bus_passes_on_its_own_conflict():
    check_shared(YOSYS_LOG, ("bus",), "test")


@pytest.mark.parametrize("text, shared, message", [
    (YOSYS_LOG, ("bus", "bus_data"), "check reports 1 problems where the design has 2"),
    (YOSYS_LOG.replace("top.\\bus:", "top.\\other:"), ("bus",), "conflicting drivers on \\['other'\\]"),
    (YOSYS_LOG.replace("1 problems", "2 problems"), ("bus",), "check reports 2 problems"),
    (YOSYS_LOG.replace("Found and reported 1 problems.\n", ""), ("bus",), "no count of check problems"),
    (YOSYS_LOG.replace("Warning: multiple conflicting drivers for top.\\bus:\n", "Warning: wire top.\\n is used "
                       "but has no driver.\n"), ("bus",), "conflicting drivers on \\[\\]"),
])
def test_check_of_a_bus_with_other_problems_fails(text, shared, message):
    with pytest.raises(NetlistError, match=message):
        check_shared(text, shared, "test")


def _bus_case(**changes):
    values = dict(name="shared", inputs={"en": 50 * PS}, ties={"a_one": 1, "a_two": 0}, outputs={"y": 5 * FF},
                  line=Line(100.0, 2 * FF),
                  instances=(cell("u0", "inv_1", A="en", Y="en_b"),
                             cell("u1", "ebufn_2", A="a_one", TE_B="en_b", Z="bus"),
                             cell("u2", "ebufn_2", A="a_two", TE_B="en", Z="bus"),
                             cell("u3", "inv_1", A="bus"), cell("u4", "inv_1", A="bus", Y="y"),
                             cell("u5", "inv_1", A="y"), cell("u6", "inv_1", A="en_b")),
                  lines={"bus": Line(600.0, 12 * FF, 3, ("u3/A", "u2/Z", "u4/A"), root="u1/Z")})
    return Case(**(values | changes))


def test_bus_line_starts_at_its_root_with_the_other_driver_on_it(tmp_path):
    design, _ = write_case(_bus_case(), tmp_path / "case", tmp_path / "build")
    assert [pin.instance for pin in design.nets["bus"].drivers] == ["u1", "u2"]
    text = (tmp_path / "case" / "shared.spef").read_text()
    net = text[text.index("*D_NET bus "):]
    net = net[:net.index("*END")]
    assert "*I u1:Z O *D sky130_fd_sc_hd__ebufn_2\n*I u3:A I" in net
    assert "*I u2:Z O *D sky130_fd_sc_hd__ebufn_2\n*I u4:A I" in net
    assert "1 u1:Z u3:A 200\n2 u3:A u2:Z 200\n3 u2:Z u4:A 200" in net


@pytest.mark.parametrize("changes, message", [
    ({"lines": {"bus": Line(600.0, 12 * FF, 3)}}, "multiple conflicting drivers for shared.\\\\bus"),
    ({"lines": {"bus": Line(600.0, 12 * FF, 3, root="u3/A")}}, "its line names u3/A among them"),
    ({"lines": {"bus": Line(600.0, 12 * FF, 3, root="u1/Z"), "y": Line(100.0, 2 * FF, 2, root="u4/Y")}},
     "check reports 1 problems where the design has 2 bus"),
])
def test_bus_without_a_root_or_a_second_driver_fails(tmp_path, changes, message):
    with pytest.raises(NetlistError, match=message):
        write_case(_bus_case(**changes), tmp_path / "case", tmp_path / "build")


def test_bus_driven_by_an_output_that_is_not_three_state_fails(tmp_path):
    instances = _bus_case().instances[:2] + (cell("u2", "inv_1", A="a_two", Y="bus"),) + _bus_case().instances[3:]
    with pytest.raises(NetlistError, match="bus bus is driven by u2/Y, which is not a three-state output"):
        write_case(_bus_case(instances=instances), tmp_path / "case", tmp_path / "build")


def _two_drivers(tmp_path, second="u2"):
    ebufn = {"A": "input", "TE_B": "input", "Z": "output"}
    cells = {"u1": {"type": "sky130_fd_sc_hd__ebufn_2", "port_directions": ebufn,
                    "connections": {"A": [2], "TE_B": [3], "Z": [4]}},
             second: {"type": "sky130_fd_sc_hd__ebufn_2", "port_directions": ebufn,
                      "connections": {"A": [3], "TE_B": [2], "Z": [4]}},
             "u3": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
                    "connections": {"A": [4], "Y": [5]}}}
    ports = {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
             "y": {"direction": "output", "bits": [5]}}
    module = {"ports": ports, "cells": cells,
              "netnames": {name: {"bits": bits, "hide_name": 0} for name, bits in
                           (("a", [2]), ("b", [3]), ("bus", [4]), ("y", [5]))}}
    path = tmp_path / "top.json"
    path.write_text(json.dumps({"modules": {"top": module}}))
    return path


def test_design_with_a_bus_keeps_both_drivers(tmp_path):
    design = read_design(_two_drivers(tmp_path), "top", ("bus",))
    assert [(pin.instance, pin.name) for pin in design.nets["bus"].drivers] == [("u1", "Z"), ("u2", "Z")]
    assert [(pin.instance, pin.name) for pin in design.nets["bus"].receivers] == [("u3", "A")]


@pytest.mark.parametrize("shared, message", [
    ((), "net bus has two drivers"),
    (("bus", "y"), "bus y has 1 driver"),
    (("bus", "a"), "bus a has 1 driver"),
])
def test_design_with_an_undeclared_or_single_driver_bus_fails(tmp_path, shared, message):
    with pytest.raises(NetlistError, match=message):
        read_design(_two_drivers(tmp_path), "top", shared)


def test_one_arc_of_the_kit_cases_is_tied_off_the_slowest_state():
    listed = {name: dict(case.off_slowest) for name, case in CASES.items() if case.off_slowest}
    assert list(listed) == ["chain_complex"] and list(listed["chain_complex"]) == ["u3"]
    assert listed["chain_complex"]["u3"].strip()
