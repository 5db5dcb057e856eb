# ----------------------------------------------------------------------------
# test_fixture.py    adder_rtl as the OpenROAD flow routes it
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from chops import pending, tables
from chops.cases import folder as case_folder
from chops.cases import spef
from chops.sta import stages

HERE = Path(__file__).parent
FIXTURES = HERE / "fixtures"
FIXTURE = FIXTURES / "adder_routed"
EIGHT = {"nor3_4", "a221oi_1", "inv_1", "nand2_1", "mux2i_2", "fa_1", "o2bb2ai_1", "ebufn_2"}
PORTS = ("a[0], a[1], a[2], a[3], b[0], b[1], b[2], b[3]", "carry, equal, less, sum[0], sum[1], sum[2], sum[3]")


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    build = tmp_path_factory.mktemp("adder_routed")
    return case_folder.load(FIXTURES, "adder_routed", "tt", build), stages.stage_table(FIXTURE, build, "tt")


def test_every_cell_of_the_routed_netlist_is_characterised():
    cells = set(re.findall(r"^\s*sky130_fd_sc_hd__(\w+)\s", (FIXTURE / "6_final.v").read_text(), re.M))
    assert cells and cells <= EIGHT


def test_settings_are_the_flows_sdc_then_the_users(timed):
    case, _ = timed
    assert [sdc.name for sdc in case.sources.sdcs] == ["6_final.sdc", "adder_routed.sdc"]
    assert case.top == "adder_rtl" and case.netlist.name == "6_final.v" and case.spef.name == "6_final.spef"
    assert case.settings.clock == ("vclk", pytest.approx(5e-9, abs=1e-15))
    assert case.settings.input_delays["b[2]"] == pytest.approx(1e-9, abs=1e-15)
    assert case.inputs["a[3]"] == pytest.approx(50e-12, abs=1e-15)
    assert case.inputs["b[0]"] == pytest.approx(200e-12, abs=1e-15)
    assert len(case.outputs) == 7 and all(load == pytest.approx(5e-15, abs=1e-18) for load in case.outputs.values())
    assert case.ties == {} and case.pins_only == [] and case.unloaded == []


def test_flows_sdc_alone_names_every_port_it_lacks(tmp_path):
    shutil.copytree(FIXTURE, tmp_path / "adder_routed")
    (tmp_path / "adder_routed" / "adder_routed.sdc").unlink()
    with pytest.raises(case_folder.CaseError) as error:
        case_folder.load(tmp_path, "adder_routed", "tt", tmp_path / "build")
    assert f"no set_input_transition on {PORTS[0]} and no set_load on {PORTS[1]};" in str(error.value)

    # The outputs loaded, the inputs alone are named
    (tmp_path / "adder_routed" / "adder_routed.sdc").write_text("set_load 0.005 [all_outputs]\n")
    with pytest.raises(case_folder.CaseError, match=re.escape(f"no set_input_transition on {PORTS[0]};")):
        case_folder.load(tmp_path, "adder_routed", "tt", tmp_path / "build")


def test_stage_table_of_the_routed_design(timed):
    _, path = timed
    rows = tables.read(path)
    paths = {row["path"] for row in rows}
    assert len(paths) == 14 and "sum[3]/rise" in paths and "equal/fall" in paths
    cells = {row["instance"] for row in rows if row["kind"] == "cell"}
    assert cells and all(re.fullmatch(r"_\d{3}_", cell) for cell in cells)
    assert {float(row["leak_delay_ps"]) for row in rows} == {0.0}


def test_spef_of_the_flow_holds_a_name_map_and_coupling():
    text = (FIXTURE / "6_final.spef").read_text()
    assert "*NAME_MAP" in text
    parsed = spef.read(FIXTURE / "6_final.spef")
    couplings = [coupling for net in parsed.nets.values() for coupling in net.couplings]
    assert len(couplings) > 100
    assert parsed.header["T_UNIT"] == "1 NS" and parsed.header["C_UNIT"] == "1 PF"
    for net in parsed.nets.values():
        assert net.total == pytest.approx(sum(net.grounded.values()), rel=1e-5, abs=1e-21)


def test_pending_list_of_the_fixture_holds_only_its_own_misses():
    rows = pending.read(FIXTURE / "pending")
    assert rows and pending.gates(rows) == []
    for key, reason in rows:
        assert key.startswith("paths/far-later-slower/adder_routed/")
        assert pending.figure(key, reason)[0] < 0.1
