# ----------------------------------------------------------------------------
# test_forms.py    Designs in the forms a flow writes them
# ----------------------------------------------------------------------------

import csv
import shutil
from pathlib import Path

import pytest

from chops import kit, tables
from chops.__main__ import main
from chops.cases import folder as case_folder
from chops.cases import spef
from chops.cases.netlist import NetlistError, read_design
from chops.liberty.reader import read_header
from chops.paths import deck
from chops.paths.simulate import by_path, pin_capacitances
from chops.sta import constants, stages
from chops.sta.stages import StageError

HERE = Path(__file__).parent
FOREIGN = HERE / "fixtures" / "foreign"
RECORDS = HERE / "cases" / "records" / "cells"


def _text(name):
    return (FOREIGN / name).read_text()


def _case(tmp_path, name, netlist=None, spef=None, sdc=None):
    """A copy of the foreign case under tmp_path/cases/NAME with any of its files replaced; its
    module keeps the name foreign."""
    folder = tmp_path / "cases" / name
    folder.mkdir(parents=True)
    (folder / "netlist.v").write_text(netlist or _text("netlist.v"))
    (folder / f"{name}.spef").write_text(spef or _text("foreign.spef"))
    (folder / f"{name}.sdc").write_text(sdc or _text("foreign.sdc"))
    return folder


def _build(tmp_path):
    build = tmp_path / "build"
    (build / "cells").mkdir(parents=True, exist_ok=True)
    for cell in ("inv_1", "nor3_4"):
        shutil.copy(RECORDS / f"{cell}.json", build / "cells")
    return build


def _decks(folder, build):
    """Lines of every path deck of a timed case, by path."""
    case = case_folder.load(folder.parent, folder.name, "tt", build)
    rows = tables.read(Path(build) / "cases" / folder.name / "sta_stages.csv")
    header = read_header(kit.kit_liberty("tt"))
    pins = pin_capacitances(case.design, "tt")
    found = {}
    for index, (path, path_rows) in enumerate(by_path(rows).items()):
        copy = deck.build_copy(0, path, path_rows, case, case.design, case.parasitics, header, "tt",
                               deck.States(Path(build) / "cells"), pins)
        found[path] = copy.lines
    return found


PORT_TIES = _text("foreign.sdc")

BRACELESS = """\
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.12 [get_ports a]
set_input_transition 0.1 [get_ports s*]
set_load 0.004 [all_outputs]
set_case_analysis 0 [get_ports s1]
set_case_analysis 0 [get_ports s2]
"""

PIN_TIES = """\
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.12 [get_ports a]
set_load 0.004 [get_ports y]
set_case_analysis 0 [get_pins u2/A]
set_case_analysis 0 [get_pins u2/B]
"""


# ============================================================================
# Settings through OpenSTA
# ============================================================================

def test_braceless_objects_read_as_the_braced_ones(tmp_path):
    build = _build(tmp_path)
    braced = case_folder.load(_case(tmp_path, "braced").parent, "braced", "tt", build)
    braceless = case_folder.load(_case(tmp_path, "braceless", sdc=BRACELESS).parent, "braceless", "tt", build)
    for table in ("transitions", "loads", "ties", "input_delays", "output_delays", "clock"):
        assert getattr(braceless.settings, table) == getattr(braced.settings, table), table
    assert braceless.inputs == {"a": pytest.approx(120e-12, abs=1e-15)}
    assert braceless.top == "foreign"

    # Both time the same paths to the same figures
    for name in ("braced", "braceless"):
        stages.stage_table(tmp_path / "cases" / name, build, "tt")
    rows = [tables.read(build / "cases" / name / "sta_stages.csv") for name in ("braced", "braceless")]
    assert [(row["path"], row["to_pin"], row["delay_ps"]) for row in rows[0]] == \
        [(row["path"], row["to_pin"], row["delay_ps"]) for row in rows[1]]


@pytest.mark.parametrize("line, message", [
    ("set_input_transition 0.12 [get_ports nosuch]", r"Warning 366: .*braceless\.sdc line 9, port 'nosuch' not found"),
    ("set_load -bogus 0.004 [get_ports y]", r"Error 562: .*set_load -bogus is not a known keyword or flag"),
    ("set_load 0.004 [get_ports y", r"Error 341: .*incomplete command at end of file"),
])
def test_sdc_that_opensta_refuses_fails_with_its_message(tmp_path, line, message):
    folder = _case(tmp_path, "braceless", sdc=BRACELESS + line + "\n")
    with pytest.raises(case_folder.CaseError, match=r"case braceless: sta log line \d+: " + message):
        case_folder.load(folder.parent, "braceless", "tt", _build(tmp_path))


def test_every_missing_setting_is_named_in_one_message(tmp_path):
    sdc = "\n".join(line for line in BRACELESS.splitlines()
                    if not line.startswith(("set_input_transition", "set_load"))) + "\n"
    folder = _case(tmp_path, "bare", sdc=sdc)
    with pytest.raises(case_folder.CaseError) as error:
        case_folder.load(folder.parent, "bare", "tt", _build(tmp_path))
    assert str(error.value).startswith("case bare: the SDC gives no set_input_transition on a and no set_load on y;")

    # One port set leaves only the other named
    (folder / "bare.sdc").write_text(sdc + "set_load 0.004 [get_ports y]\n")
    with pytest.raises(case_folder.CaseError, match=r"no set_input_transition on a;"):
        case_folder.load(folder.parent, "bare", "tt", tmp_path / "build")


def test_flow_sdc_is_read_before_the_users(tmp_path):
    # The flow's 6_final.sdc sets a load of 8 fF, and the user's SDC after it sets 4 fF
    folder = _case(tmp_path, "both", sdc="set_input_transition 0.12 [get_ports a]\nset_load 0.004 [get_ports y]\n")
    (folder / "6_final.sdc").write_text(PORT_TIES.replace("set_load 0.004", "set_load 0.008")
                                        .replace("set_input_transition 0.12 [get_ports {a}]\n", ""))
    case = case_folder.load(folder.parent, "both", "tt", _build(tmp_path))
    assert [sdc.name for sdc in case.sources.sdcs] == ["6_final.sdc", "both.sdc"]
    assert case.outputs == {"y": pytest.approx(4e-15, abs=1e-18)}


# ============================================================================
# Ties
# ============================================================================

def test_pin_case_analysis_holds_the_pins_in_every_step(tmp_path):
    build = _build(tmp_path)
    ports, pins = _case(tmp_path, "ports"), _case(tmp_path, "pins", sdc=PIN_TIES)

    # s1 and s2 reach no pin that switches, so they need no transition
    case = case_folder.load(pins.parent, "pins", "tt", build)
    assert case.pin_ties == {"u2/A": 0, "u2/B": 0} and case.settings.ties == {}
    assert case.structural and case.level("u2", "A", "s1") == 0

    # The constants timing takes the pins as netlist constants
    stages.stage_table(pins, build, "tt")
    held = build / "cases" / "pins" / constants.FOLDER
    assert ".A(1'b0)" in (held / "netlist.v").read_text() and ".B(1'b0)" in (held / "netlist.v").read_text()
    assert "get_pins" not in (held / "pins.sdc").read_text()
    assert "s1:1000001" in (held / "pins.spef").read_text()

    # The path decks equal those of the same ties on ports
    stages.stage_table(ports, build, "tt")
    assert _decks(pins, build) == _decks(ports, build)
    assert any(" 0 0 " in line and line.startswith("Xp0_u2 ") for line in _decks(pins, build)["y/rise"])


def test_pin_tie_leaves_a_port_that_still_switches_to_need_its_transition(tmp_path):
    netlist = _text("netlist.v").replace("  sky130_fd_sc_hd__inv_1 u4 (\n    .A(n2)\n  );",
                                         "  sky130_fd_sc_hd__inv_1 u4 (\n    .A(n2)\n  );\n"
                                         "  sky130_fd_sc_hd__inv_1 u5 (\n    .A(s1)\n  );")
    assert "u5" in netlist
    spef = _text("foreign.spef").replace("*I u2:A I *D sky130_fd_sc_hd__nor3_4\n",
                                         "*I u2:A I *D sky130_fd_sc_hd__nor3_4\n*I u5:A I *D sky130_fd_sc_hd__inv_1\n")
    spef = spef.replace("2 u2:A 0.5\n", "2 u2:A 0.5\n3 u5:A 0.5\n").replace("1 s1 u2:A 50\n", "1 s1 u2:A 50\n2 s1 u5:A 50\n")
    folder = _case(tmp_path, "pins", netlist=netlist, spef=spef, sdc=PIN_TIES)
    with pytest.raises(case_folder.CaseError, match=r"no set_input_transition on s1;"):
        case_folder.load(folder.parent, "pins", "tt", _build(tmp_path))


CONSTANTS_NETLIST = """\
module foreign(a, y);
  input a;
  output y;
  wire n1;
  wire n2;
  wire lo;
  sky130_fd_sc_hd__conb_1 t1 (
    .LO(lo)
  );
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a),
    .Y(n1)
  );
  sky130_fd_sc_hd__nor3_4 u2 (
    .A(1'b0),
    .B(lo),
    .C(n1),
    .Y(n2)
  );
  sky130_fd_sc_hd__inv_1 u3 (
    .A(n2),
    .Y(y)
  );
  sky130_fd_sc_hd__inv_1 u4 (
    .A(n2)
  );
endmodule
"""


def _constants_spef():
    text = _text("foreign.spef").replace("s1 I\ns2 I\n", "")
    start, end = text.index("*D_NET s1"), text.index("*D_NET n1")
    lo = ("*D_NET lo 1\n\n*CONN\n*I t1:LO O *D sky130_fd_sc_hd__conb_1\n*I u2:B I *D sky130_fd_sc_hd__nor3_4\n\n"
          "*CAP\n1 t1:LO 0.5\n2 u2:B 0.5\n\n*RES\n1 t1:LO u2:B 50\n*END\n\n")
    return text[:start] + lo + text[end:]


def test_netlist_constants_and_the_tie_cell_are_ties(tmp_path):
    build = _build(tmp_path)
    sdc = "\n".join(line for line in PORT_TIES.splitlines() if "s1" not in line and "s2" not in line) + "\n"
    held = _case(tmp_path, "held", netlist=CONSTANTS_NETLIST, spef=_constants_spef(), sdc=sdc)
    case = case_folder.load(held.parent, "held", "tt", build)
    assert case.ties == {"lo": 0, "1'b0": 0}
    assert not case.structural

    stages.stage_table(held, build, "tt")
    stages.stage_table(_case(tmp_path, "ports"), build, "tt")
    assert _decks(held, build) == _decks(tmp_path / "cases" / "ports", build)


@pytest.mark.parametrize("edits, message", [
    (((".A(1'b0)", ".A(1'bx)"),), "pin u2/A is tied to the constant x"),
    ((("(a, y);", "(a, y, z);"), ("  output y;\n", "  output y;\n  output z;\n  assign z = 1'b1;\n")),
     "port z is tied to the constant 1"),
])
def test_a_constant_that_is_not_a_tie_fails(tmp_path, edits, message):
    netlist = CONSTANTS_NETLIST
    for old, new in edits:
        assert old in netlist
        netlist = netlist.replace(old, new)
    sdc = "\n".join(line for line in PORT_TIES.splitlines() if "s1" not in line and "s2" not in line) + "\n"
    folder = _case(tmp_path, "held", netlist=netlist, spef=_constants_spef(), sdc=sdc)
    with pytest.raises(case_folder.CaseError, match=message):
        case_folder.load(folder.parent, "held", "tt", _build(tmp_path))


# ============================================================================
# A net without receivers
# ============================================================================

UNLOADED = _text("netlist.v").replace("  wire n2;\n", "  wire n2;\n  wire d1_y;\n").replace(
    "  sky130_fd_sc_hd__inv_1 u4 (\n    .A(n2)\n  );", "  sky130_fd_sc_hd__inv_1 u4 (\n    .A(n2),\n    .Y(d1_y)\n  );")


def test_unloaded_net_outside_the_spef_is_pins_only_in_every_step(tmp_path, capsys):
    assert "d1_y" in UNLOADED
    build = _build(tmp_path)
    folder = _case(tmp_path, "unloaded", netlist=UNLOADED)
    pending = tmp_path / "pending"
    pending.write_text("steps/dask-executor  not built yet\n")
    for step in ("stages", "simulate", "rerun", "reduce"):
        assert main(["--build", str(build), "--workers", "2", step, "unloaded", "--root", str(folder.parent)]) == 0
    assert "1 unloaded nets, 1 nets not in the SPEF (pins only)" in capsys.readouterr().out

    case = case_folder.load(folder.parent, "unloaded", "tt", build)
    assert case.unloaded == ["d1_y"] and case.pins_only == ["d1_y"]
    net = case.parasitics.nets["d1_y"]
    assert net.pins_only and net.resistors == [] and net.grounded == {}
    with open(build / "cases" / "unloaded" / "ramp_stages.csv", newline="") as handle:
        assert any(row["to_pin"] == "u4/A" for row in csv.DictReader(handle))


def test_net_with_receivers_outside_the_spef_puts_every_pin_on_one_node(tmp_path):
    text = _text("foreign.spef")
    start, end = text.index("*D_NET n2"), text.index("*D_NET y")
    folder = _case(tmp_path, "short", spef=text[:start] + text[end:])
    case = case_folder.load(folder.parent, "short", "tt", _build(tmp_path))
    tree = case.parasitics.nets["n2"].tree()
    assert tree.order == ["u2:Y"] and tree.place("u3:A") == "u2:Y" and tree.elmore("u4:A") == 0.0

    # A net of the SPEF without resistors leaves its receivers apart from the driver
    with pytest.raises(spef.SpefError, match="not connected to the driver"):
        spef.Net("n1", 0.0, case.parasitics.nets["n1"].connections).tree()


# ============================================================================
# Registers
# ============================================================================

REGISTERED = """\
module held(clk, d, q, y);
  input clk;
  input d;
  output q;
  output y;
  sky130_fd_sc_hd__dfxtp_1 r1 (
    .CLK(clk),
    .D(d),
    .Q(q)
  );
  sky130_fd_sc_hd__inv_1 u1 (
    .A(d),
    .Y(y)
  );
endmodule
"""

REGISTERED_SPEF = """\
*SPEF "IEEE 1481-1998"
*DESIGN "held"
*DATE "undated"
*VENDOR "none"
*PROGRAM "chops test"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
clk I
d I
q O
y O

*D_NET clk 1
*CONN
*P clk I
*I r1:CLK I *D sky130_fd_sc_hd__dfxtp_1
*CAP
1 r1:CLK 1
*RES
1 clk r1:CLK 10
*END

*D_NET d 2
*CONN
*P d I
*I r1:D I *D sky130_fd_sc_hd__dfxtp_1
*I u1:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 r1:D 1
2 u1:A 1
*RES
1 d r1:D 10
2 d u1:A 10
*END

*D_NET q 1
*CONN
*I r1:Q O *D sky130_fd_sc_hd__dfxtp_1
*P q O
*CAP
1 q 1
*RES
1 r1:Q q 10
*END

*D_NET y 1
*CONN
*I u1:Y O *D sky130_fd_sc_hd__inv_1
*P y O
*CAP
1 y 1
*RES
1 u1:Y y 10
*END
"""

REGISTERED_SDC = """\
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports {q y}]
set_input_transition 0.1 [get_ports d]
set_load 0.004 [get_ports {q y}]
"""


def test_outputs_driven_from_registers_are_left_out_by_name(tmp_path, capsys):
    folder = _case(tmp_path, "held", netlist=REGISTERED, spef=REGISTERED_SPEF, sdc=REGISTERED_SDC)
    build = _build(tmp_path)
    assert main(["--build", str(build), "stages", "held", "--root", str(folder.parent)]) == 0
    assert "left out, driven from registers only: q/fall, q/rise" in capsys.readouterr().out
    rows = tables.read(build / "cases" / "held" / "sta_stages.csv")
    assert {row["path"] for row in rows} == {"y/rise", "y/fall"}


def test_design_whose_every_output_is_registered_says_so(tmp_path):
    netlist = REGISTERED.replace("  output y;\n", "").replace("q, y)", "q)")
    netlist = netlist[:netlist.index("  sky130_fd_sc_hd__inv_1")] + "endmodule\n"
    spef = REGISTERED_SPEF.replace("y O\n", "")
    spef = spef[:spef.index("*D_NET y")].replace("*I u1:A I *D sky130_fd_sc_hd__inv_1\n", "")
    spef = spef.replace("2 u1:A 1\n", "").replace("2 d u1:A 10\n", "")
    sdc = REGISTERED_SDC.replace("{q y}", "q")
    folder = _case(tmp_path, "held", netlist=netlist, spef=spef, sdc=sdc)
    with pytest.raises(StageError, match="case held: every output is driven from a register; registers and their "
                                         "clocks are read, but not yet timed as launch or capture"):
        stages.stage_table(folder, _build(tmp_path), "tt")


# ============================================================================
# A hierarchical netlist
# ============================================================================

HIERARCHY = """\
module pair(a, y);
  input a;
  output y;
  wire n;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n));
  sky130_fd_sc_hd__inv_1 u2 (.A(n), .Y(y));
endmodule
module nest(a, y);
  input a;
  output y;
  wire m;
  pair u_one (.a(a), .y(m));
  pair u_two (.a(m), .y(y));
endmodule
"""


HIERARCHY_SPEF = """\
*SPEF "IEEE 1481-1998"
*DESIGN "nest"
*DATE "undated"
*VENDOR "none"
*PROGRAM "chops test"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 u_one/u2
*2 m

*PORTS
a I
y O

*D_NET a 4
*CONN
*P a I
*I u_one/u1:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 a 2
2 u_one/u1:A 2
*RES
1 a u_one/u1:A 300
*END

*D_NET u_one/n 4
*CONN
*I u_one/u1:Y O *D sky130_fd_sc_hd__inv_1
*I *1:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_one/u1:Y 2
2 *1:A 2
*RES
1 u_one/u1:Y *1:A 300
*END

*D_NET *2 4
*CONN
*I *1:Y O *D sky130_fd_sc_hd__inv_1
*I u_two/u1:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1:Y 2
2 u_two/u1:A 2
*RES
1 *1:Y u_two/u1:A 300
*END

*D_NET u_two/n 4
*CONN
*I u_two/u1:Y O *D sky130_fd_sc_hd__inv_1
*I u_two/u2:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u_two/u1:Y 2
2 u_two/u2:A 2
*RES
1 u_two/u1:Y u_two/u2:A 300
*END

*D_NET y 4
*CONN
*I u_two/u2:Y O *D sky130_fd_sc_hd__inv_1
*P y O
*CAP
1 u_two/u2:Y 2
2 y 2
*RES
1 u_two/u2:Y y 300
*END
"""


def test_hierarchical_netlist_is_flattened_with_the_spef_names(tmp_path):
    sdc = ("create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk [get_ports a]\n"
           "set_output_delay 0 -clock vclk [get_ports y]\nset_input_transition 0.1 [get_ports a]\n"
           "set_load 0.004 [get_ports y]\n")
    folder = _case(tmp_path, "nest", netlist=HIERARCHY, spef=HIERARCHY_SPEF, sdc=sdc)
    build = _build(tmp_path)
    case = case_folder.load(folder.parent, "nest", "tt", build)
    assert case.top == "nest"
    assert sorted(case.design.instances) == ["u_one/u1", "u_one/u2", "u_two/u1", "u_two/u2"]
    assert sorted(case.design.nets) == ["a", "m", "u_one/n", "u_two/n", "y"]
    assert case.pins_only == []

    for step in ("stages", "simulate"):
        assert main(["--build", str(build), "--workers", "2", step, "nest", "--root", str(folder.parent)]) == 0
    rows = tables.read(build / "cases" / "nest" / "spice_stages.csv")
    assert [row["to_pin"] for row in rows if row["path"] == "y/rise" and row["kind"] == "cell"] == \
        ["u_one/u1/Y", "u_one/u2/Y", "u_two/u1/Y", "u_two/u2/Y"]


def test_netlist_without_one_top_module_fails(tmp_path):
    netlist = HIERARCHY + "module spare(a);\n  input a;\nendmodule\n"
    folder = _case(tmp_path, "nest", netlist=netlist)
    with pytest.raises(case_folder.CaseError, match=r"holds 2 modules that no other instantiates \(nest, spare\)"):
        case_folder.load(folder.parent, "nest", "tt", _build(tmp_path))


def test_a_netlist_constant_is_read_as_its_net(tmp_path):
    path = tmp_path / "design.json"
    path.write_text('{"modules": {"top": {"ports": {"y": {"direction": "output", "bits": [2]}}, "cells": '
                    '{"u1": {"type": "inv", "port_directions": {"A": "input", "Y": "output"}, '
                    '"connections": {"A": ["1"], "Y": [2]}}}, "netnames": {}}}}')
    design = read_design(path, "top")
    assert design.constants == {"1'b1": 1} and design.instances["u1"][1] == {"A": "1'b1", "Y": "y"}
    path.write_text(path.read_text().replace('["1"]', '["z"]'))
    with pytest.raises(NetlistError, match="pin u1/A is tied to the constant z"):
        read_design(path, "top")
