# ----------------------------------------------------------------------------
# test_own.py    Own calculator on committed records, pi consistency and gates
# ----------------------------------------------------------------------------

import csv
import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from chops.characterise.record import RecordError
from chops.reduce import ceff, consistency, gates
from chops.reduce.own import Calculator, unseen
from chops.reduce.playback import external
from chops.reduce.tree import ReduceError, build, pi_model

RECORDS = Path(__file__).parent / "cases" / "records"
FIXTURE = Path(__file__).parent / "fixtures" / "sta" / "resistive_pi.csv"
PS = 1e-12
FF = 1e-15


def _records(folder):
    """A build folder of the committed records, which the calculator also writes the case's settings
    into."""
    shutil.copytree(RECORDS / "cells", folder / "cells")
    return folder


@pytest.fixture(scope="module")
def resistive(tmp_path_factory):
    return Calculator("resistive", root=Path(__file__).parent / "cases",
                      build=_records(tmp_path_factory.mktemp("records")))


# ----------------------------------------------------------------------------
# The net of design review R9 and R12: nor3_4 C into 5 kOhm and 60 fF with two inv_1
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_both_receivers_on_the_r9_net_charge_past_the_upper_slew_threshold(resistive, edge):
    figures = resistive.stage("u1", "C", "Y", edge, "A=0 B=0", 50.0 * PS)
    assert set(figures.net_slews) == {"u2/A", "u3/A"}
    assert 0 < figures.net_delays["u2/A"] < figures.net_delays["u3/A"]
    assert 0 < figures.net_slews["u2/A"] < figures.net_slews["u3/A"]
    assert figures.ceff < 0.9 * figures.total_c


# The ramp rerun of this stage measured 38.16 ps at a 50.01 ps input (datasheet run H), and
# total capacitance puts the same table at about 78 ps, many times the bound
def test_r9_stage_against_its_ramp_rerun_and_total_c(resistive):
    figures = resistive.stage("u1", "C", "Y", "fall", "A=0 B=0", 50.0143 * PS)
    assert gates.stage_excess(figures.delay / PS, 38.1554) <= 1.0
    assert gates.stage_excess(figures.total_c_delay / PS, 38.1554) > 10.0
    near, r, far = figures.pi
    assert far > 3 * near and r > 1000.0


def test_a_disabled_driver_on_a_bus_loads_by_its_data_level(tmp_path):
    root = Path(__file__).parent / "cases"
    build = _records(tmp_path)
    loads = {}
    for level in (0, 1):
        calculator = Calculator(f"tristate_a{level}", root=root, build=build)
        net = calculator.spef.nets["bus_data"]
        slews = {c.name.replace(":", "/"): 100 * PS for c in net.connections if c.name != "u8:Z"}
        found = {load.pin: load for load in calculator.loads(net, "u8:Z", "rise", slews)}
        loads[level] = found["u9/Z"]
    # Measured with the driver off: a rising Z draws about 3.4 fF before its threshold with A at 0
    # and 1.1 fF with A at 1
    assert loads[0].first > 2.5 * FF and loads[1].first < 1.5 * FF
    assert loads[1].second > loads[1].first


def test_unseen_only_off_the_simulated_points(resistive):
    figures = resistive.stage("u1", "C", "Y", "fall", "A=0 B=0", 50.0 * PS)
    table = figures.table
    assert unseen(table, 50.0 * PS, figures.ceff)
    assert not unseen(table, table.index_1[2] * 1e-9, table.index_2[3] * 1e-12)
    assert unseen(table, table.index_1[2] * 1e-9, table.index_2[3] * 1.01e-12)


# ----------------------------------------------------------------------------
# Own pi on OpenSTA's inputs against report_dcalc (design review R2 and R13)
# ----------------------------------------------------------------------------

def _build(tmp_path, change=None):
    folder = tmp_path / "cases" / "resistive"
    folder.mkdir(parents=True)
    if change is None:
        shutil.copy(FIXTURE, folder / "sta_stages.csv")
    else:
        rows = list(csv.DictReader(open(FIXTURE)))
        change(rows)
        with open(folder / "sta_stages.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    return tmp_path


def test_own_pi_matches_report_dcalc_on_the_r9_and_r2_nets(tmp_path):
    rows = consistency.check_case("resistive", Path(__file__).parent / "cases", _build(tmp_path))
    assert {(row["net"], row["edge"]) for row in rows} == {("r9", "fall"), ("r9", "rise"), ("r2", "fall"),
                                                             ("r2", "rise")}
    assert consistency.misses(rows) == []
    r2 = next(row for row in rows if row["net"] == "r2" and row["edge"] == "fall")
    assert r2["own_c1_ff"] == pytest.approx(4.6331, abs=0.01) and r2["own_c2_ff"] == pytest.approx(19.8349, abs=0.01)


def test_swapped_pi_fails_the_consistency_check(tmp_path, monkeypatch):
    original = consistency.pi_model

    def swapped(y1, y2, y3):
        near, r, far = original(y1, y2, y3)
        return far, r, near
    monkeypatch.setattr(consistency, "pi_model", swapped)
    rows = consistency.check_case("resistive", Path(__file__).parent / "cases", _build(tmp_path))
    assert len(consistency.misses(rows)) == 4
    assert {row["element"] for row in rows} == {"near"}


def test_pi_just_past_one_percent_fails():
    sta = {"near": 10 * FF, "r": 1000.0, "far": 20 * FF}
    assert max(consistency.compare((10.099 * FF, 1000.0, 20 * FF), sta).values()) <= consistency.TOLERANCE
    assert max(consistency.compare((10 * FF, 1010.2, 20 * FF), sta).values()) > consistency.TOLERANCE


def test_garbled_report_dcalc_figure_fails_by_name(tmp_path):
    def garble(rows):
        rows[2]["pi_c2_ff"] = "19.83x"
    with pytest.raises(ReduceError, match=r"sta_stages\.csv line 4 \(resistive net r2 from u6/Y fall, "
                                          r"report_dcalc's pi\): pi_c2_ff is not a number \('19\.83x'\)"):
        consistency.check_case("resistive", Path(__file__).parent / "cases", _build(tmp_path, garble))


def test_nan_report_dcalc_figure_fails_by_file_and_line(tmp_path):
    def garble(rows):
        rows[2]["pi_r_ohm"] = "nan"
    with pytest.raises(ReduceError, match=r"sta_stages\.csv line 4 \(resistive net r2 from u6/Y fall, "
                                          r"report_dcalc's pi\): pi_r_ohm is not a finite number \('nan'\)"):
        consistency.check_case("resistive", Path(__file__).parent / "cases", _build(tmp_path, garble))


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

def test_stage_bound_just_past_five_percent_and_just_past_two_ps():
    assert gates.stage_excess(104.99, 100.0) <= 1.0 < gates.stage_excess(105.01, 100.0)
    assert gates.stage_excess(21.99, 20.0) <= 1.0 < gates.stage_excess(22.01, 20.0)
    assert gates.stage_excess(-13.49, -11.5) <= 1.0 < gates.stage_excess(-13.51, -11.5)


def test_path_bound_just_past_ten_percent():
    assert abs(gates.path_error(109.99, 100.0)) <= gates.PATH_SHARE < abs(gates.path_error(110.01, 100.0))
    assert abs(gates.path_error(89.99, 100.0)) > gates.PATH_SHARE


def _stage(name, own, spice, unseen_flag=1, edge="rise", kind="combinational"):
    return {"case": "resistive", "from_pin": f"{name}/A", "to_pin": f"{name}/Y", "from_edge": "fall",
            "to_edge": edge, "timing_type": kind, "unseen": unseen_flag, "own_delay_ps": own,
            "ramp_delay_ps": spice}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_stage_and_path_in_either_order(reverse):
    rows = [_stage("u1", 104.0, 100.0), _stage("u2", 96.5, 100.0), _stage("u3", 140.0, 100.0, unseen_flag=0)]
    if reverse:
        rows.reverse()
    summary, missed = gates.stage_gate(rows)
    top, excess, count = summary["cell rise"]
    assert top["from_pin"] == "u1/A" and count == 2 and missed == []
    paths = [{"case": "resistive", "path": "a", "own_path_ps": 108.0, "spice_path_ps": 100.0},
             {"case": "resistive", "path": "b", "own_path_ps": 91.0, "spice_path_ps": 100.0}]
    if reverse:
        paths.reverse()
    found, size, past = gates.path_gate(paths)
    assert found["path"] == "b" and size == pytest.approx(0.09, abs=1e-9) and past == []


def test_a_stage_past_the_bound_is_missed_by_class():
    rows = [_stage("u1", 100.0, 100.0), _stage("u2", 103.0, 100.0, edge="fall"),
            _stage("u3", 105.5, 100.0, kind="three_state_enable")]
    summary, missed = gates.stage_gate(rows)
    assert sorted(summary) == ["cell fall", "cell rise", "three-state"]
    assert [row["from_pin"] for row in missed] == ["u3/A"]


def test_missing_or_garbled_gate_inputs_fail():
    with pytest.raises(gates.GateError, match="not both numbers"):
        gates.stage_excess(float("nan"), 10.0)
    with pytest.raises(gates.GateError, match="not a positive delay"):
        gates.path_error(10.0, 0.0)
    with pytest.raises(gates.GateError, match="no unseen stages"):
        gates.stage_gate([_stage("u1", 1.0, 1.0, unseen_flag=0)])
    with pytest.raises(gates.GateError, match=r"own_delay_ps is not a number \('12\.x'\)"):
        gates.stage_gate([_stage("u1", "12.x", 10.0)])


# ----------------------------------------------------------------------------
# Pi playback misses and the pending list
# ----------------------------------------------------------------------------

def _played(net, pi, spice, stage="0"):
    return {"case": "resistive", "net": net, "stage": stage, "pi_delay_ps": pi, "ramp_delay_ps": spice,
            "pi_excess": gates.stage_excess(pi, spice)}


@pytest.mark.parametrize("reverse", [False, True])
def test_playback_misses_just_past_the_bound_keep_the_worst_per_net(reverse):
    from chops.reduce import playback
    rows = [_played("r9", 40.0 + 2.01, 40.0), _played("r9", 200.0 + 10.5, 200.0, "1"),
            _played("r2", 40.0 + 1.99, 40.0), _played("m", 100.0 - 5.01, 100.0)]
    if reverse:
        rows.reverse()
    missed = playback.misses(rows)
    assert sorted(missed) == ["playback/resistive:m", "playback/resistive:r9"]
    assert missed["playback/resistive:r9"]["stage"] == "1"


def test_playback_misses_must_match_the_pending_list():
    from chops.reduce import playback
    missed = {"playback/resistive:r9": {}}
    assert playback.unlisted(missed, {"playback/resistive:r9"}) == []
    assert playback.unlisted(missed, set()) == ["playback/resistive:r9 misses the bound and is not on the "
                                                "pending list"]
    assert playback.unlisted({}, {"playback/resistive:r2"}) == ["the pending list holds playback/resistive:r2, "
                                                                "which no longer misses"]


def test_playback_of_a_case_without_its_ramp_rerun_fails(tmp_path):
    from chops.reduce import playback
    from chops.spice.runner import SimulationError
    with pytest.raises(SimulationError, match="ramp_stages.csv cannot be read"):
        playback.playback_case({"case": "resistive", "root": str(Path(__file__).parent / "cases"),
                                "build": str(tmp_path), "corner": "tt"})


def test_garbled_stage_figure_and_missing_record_fail_by_name(tmp_path):
    from chops.characterise.record import RecordError
    from chops.reduce import own
    with pytest.raises(ReduceError, match=r"resistive stage 0: delay_ps is not a number \('38\.1x'\)"):
        own._number({"delay_ps": "38.1x"}, "delay_ps", "resistive stage 0")
    calculator = Calculator("resistive", root=Path(__file__).parent / "cases", build=tmp_path)
    with pytest.raises(RecordError, match="no characterisation of sky130_fd_sc_hd__nor3_4"):
        calculator.stage("u1", "C", "Y", "fall", "A=0 B=0", 50.0 * PS)


# ----------------------------------------------------------------------------
# Slews and loads past the own tables
# ----------------------------------------------------------------------------

# The nor3_4 C table runs from 0.01 to 1.5 ns and from 0.0005 to 0.153819 pF; a measured slew may
# pass its last point by 0.1 %
@pytest.mark.parametrize("slew, message", [
    (1.5016e-9, r"input slew 1\.5016 ns lies past the table \(0\.01 to 1\.5\)"),
    (0.00999e-9, r"input slew 0\.00999 ns lies past the table \(0\.01 to 1\.5\)"),
    (float("nan"), r"input slew nan ns lies past the table"),
])
def test_the_own_calculator_refuses_an_input_slew_past_its_table_by_stage(resistive, slew, message):
    with pytest.raises(ceff.CeffError, match=r"^resistive u1 C->Y fall: " + message):
        resistive.stage("u1", "C", "Y", "fall", "A=0 B=0", slew)


def test_an_input_slew_just_inside_the_table_is_timed(resistive):
    figures = resistive.stage("u1", "C", "Y", "fall", "A=0 B=0", 1.5014e-9)
    assert figures.delay > 0.0 and figures.ceff < figures.total_c


def _planted(tmp_path, extra_ff):
    folder = tmp_path / "resistive"
    shutil.copytree(Path(__file__).parent / "cases" / "resistive", folder)
    path = folder / "resistive.spef"
    text = path.read_text().replace("*D_NET r9 60\n", f"*D_NET r9 {60 + extra_ff:g}\n")
    path.write_text(text.replace("1 u1:Y 7.5\n", f"1 u1:Y {7.5 + extra_ff:g}\n"))
    return Calculator("resistive", root=tmp_path, build=_records(tmp_path / "build"))


def test_the_own_calculator_refuses_a_load_past_its_table_by_stage(tmp_path):
    calculator = _planted(tmp_path, 200.0)
    with pytest.raises(ceff.CeffError, match=r"^resistive u1 C->Y fall: Ceff 0\.2\d+ pF lies past the table "
                                             r"\(0\.0005 to 0\.153819\)"):
        calculator.stage("u1", "C", "Y", "fall", "A=0 B=0", 50.0 * PS)


def test_a_planted_load_inside_the_table_is_timed(tmp_path):
    figures = _planted(tmp_path, 60.0).stage("u1", "C", "Y", "fall", "A=0 B=0", 50.0 * PS)
    assert 60 * FF < figures.ceff < 0.153819e-12


# ----------------------------------------------------------------------------
# A three-state driver: its tables are indexed by the total on Z with Z's own capacitance
# ----------------------------------------------------------------------------

EBUFN = "sky130_fd_sc_hd__ebufn_2"


def _tristate(tmp_path, own=True):
    build = _records(tmp_path)
    if not own:
        path = build / "cells" / "ebufn_2.json"
        data = json.loads(path.read_text())
        del data["capacitance"]["Z"]["rise"]
        path.write_text(json.dumps(data))
    return Calculator("tristate_a0", root=Path(__file__).parent / "cases", build=build)


def test_a_three_state_driver_holds_its_own_capacitance_at_the_root(tmp_path):
    calculator = _tristate(tmp_path)
    record = calculator.record(EBUFN)
    own = {edge: record.own("Z", edge) * 1e-12 for edge in ("rise", "fall")}
    assert 1 * FF < own["fall"] < own["rise"] - 0.1 * FF < 10 * FF
    net = calculator.spef.nets[calculator.net_of("u8:Z")]
    for edge in ("rise", "fall"):
        figures = calculator.stage("u8", "A", "Z", edge, "TE_B=0", 100 * PS)
        assert figures.own == pytest.approx(own[edge], abs=1e-6 * FF)
        assert figures.total_c == pytest.approx(calculator.full_swing(net, "u8:Z") + own[edge], abs=1e-6 * FF)
        # A capacitance at the root adds to the pi's C1 alone
        loads = calculator.loads(net, "u8:Z", edge, figures.net_slews)
        with_own = pi_model(*build("bus_data", net, "u8:Z", loads, own[edge]).moments())
        without = pi_model(*build("bus_data", net, "u8:Z", loads).moments())
        assert with_own[0] - without[0] == pytest.approx(own[edge], abs=1e-6 * FF)
        assert with_own[1] == pytest.approx(without[1], abs=1e-6)
        assert with_own[2] == pytest.approx(without[2], abs=1e-6 * FF)
        assert figures.pi[0] == pytest.approx(with_own[0], abs=0.01 * FF)


def test_a_three_state_record_without_its_own_capacitance_fails(tmp_path):
    calculator = _tristate(tmp_path, own=False)
    with pytest.raises(RecordError, match="gives no rise capacitance"):
        calculator.stage("u8", "A", "Z", "rise", "TE_B=0", 100 * PS)


def test_a_negative_own_capacitance_fails(tmp_path):
    calculator = _tristate(tmp_path)
    net = calculator.spef.nets[calculator.net_of("u8:Z")]
    with pytest.raises(ReduceError, match="is not a capacitance"):
        build("bus_data", net, "u8:Z", [], -1 * FF)


def test_playback_loads_the_transistors_with_the_pin_less_its_own_capacitance():
    figures = SimpleNamespace(name="tristate_a0 u8 A->Z rise", own=3.1 * FF)
    assert external(10.0 * FF, figures, "Ceff") == pytest.approx(6.9 * FF, abs=1e-6 * FF)
    assert external(3.1 * FF, figures, "pi C1") == pytest.approx(0.0, abs=1e-6 * FF)
    with pytest.raises(ReduceError, match="pi C1 .* lies below the driver's own capacitance"):
        external(3.0 * FF, figures, "pi C1")
