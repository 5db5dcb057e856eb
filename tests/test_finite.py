# ----------------------------------------------------------------------------
# test_finite.py    Table numbers, medians, worsts and loads that must exist
# ----------------------------------------------------------------------------

import csv
import hashlib
from pathlib import Path
from types import SimpleNamespace

import pytest

from chops.analysis import compare, report
from chops.analysis.compare import CompareError
from chops.cases import spef
from chops.cases.netlist import Design, Net, Pin
from chops.paths import deck, ramp
from chops.paths.deck import DeckError
from chops.reduce import gates, own, playback
from chops.reduce import report as own_report
from chops.reduce.tree import ReduceError

CASES = Path(__file__).parent / "cases"
TABLES = CASES / "tables" / "chain_basic"
FF = 1e-15


def _read(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        return reader.fieldnames, list(reader)


def _write(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)
    return path


# ----------------------------------------------------------------------------
# One strict reader
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, kind", [
    ("nan", "finite number"), ("inf", "finite number"), ("-Infinity", "finite number"), ("", "number"),
    ("12.3x", "number"), ("1_0", "number"), (" 1.5", "number"),
])
def test_a_table_figure_must_be_a_finite_decimal(tmp_path, text, kind):
    from chops import tables

    path = _write(tmp_path / "stages.csv", ["path", "delay_ps"], [{"path": "a", "delay_ps": "1.25"},
                                                                   {"path": "b", "delay_ps": text}])
    rows = tables.read(path)
    assert tables.number(rows[0], "delay_ps") == 1.25
    with pytest.raises(tables.TableError, match=rf"stages\.csv line 3 \(path b\): delay_ps is not a {kind} "):
        tables.number(rows[1], "delay_ps", where="path b")


def test_an_empty_figure_is_allowed_only_where_asked(tmp_path):
    from chops import tables

    assert tables.number({"ceff_ff": ""}, "ceff_ff", blank=True) is None
    assert tables.number({"ceff_ff": "-0.0000"}, "ceff_ff", blank=True) == 0.0
    with pytest.raises(tables.TableError, match="ceff_ff is not a finite number"):
        tables.number({"ceff_ff": "nan"}, "ceff_ff", blank=True)


def test_a_short_row_an_empty_table_and_a_missing_table_fail(tmp_path):
    from chops import tables

    (tmp_path / "short.csv").write_text("path,delay_ps\na,1.0\nb\n")
    (tmp_path / "empty.csv").write_text("path,delay_ps\n")
    with pytest.raises(tables.TableError, match=r"short\.csv line 3 holds 2 columns"):
        tables.read(tmp_path / "short.csv")
    with pytest.raises(tables.TableError, match="holds no rows"):
        tables.read(tmp_path / "empty.csv")
    with pytest.raises(tables.TableError, match="cannot be read"):
        tables.read(tmp_path / "absent.csv")


@pytest.mark.parametrize("values", [[], [0.2, float("nan")], [float("inf"), 0.2]])
def test_a_median_or_worst_of_an_empty_or_non_finite_list_fails(values):
    from chops import tables

    with pytest.raises(tables.TableError, match="stage errors"):
        tables.median(values, "stage errors")
    with pytest.raises(tables.TableError, match="stage errors"):
        tables.greatest(values, lambda value: (value,), "stage errors")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_sizes_in_either_order(reverse):
    from chops import tables

    rows = [{"name": "a", "size": 0.31}, {"name": "b", "size": 0.29}]
    assert tables.greatest(rows[::-1] if reverse else rows, lambda row: (row["size"], row["name"]), "sizes") == rows[0]


# ----------------------------------------------------------------------------
# Kit median of chain_basic
# ----------------------------------------------------------------------------

def _chain_basic(tmp_path, off=0, spice_delay=None):
    """The chain_basic tables with the OpenSTA delay of the first off stages set about 50 % over
    SPICE, and SPICE delay_ps of the rows that spice_delay names replaced by its text."""
    sta_columns, sta = _read(TABLES / "sta_stages.csv")
    spice_columns, spice = _read(TABLES / "spice_stages.csv")
    found = compare.stages(compare.join(sta, spice, "chain_basic"))
    for share, stage in zip((0.46, 0.48, 0.50, 0.52, 0.54, 0.56), found[:off]):
        cell = next(row for row in sta if (row["path"], row["from_pin"], row["to_pin"])
                    == (stage["path"], stage["from_pin"], stage["to_pin"]))
        net_ps = stage["sta_ps"] - float(cell["delay_ps"])
        target = stage["spice_ps"] + share * max(abs(stage["spice_ps"]), compare.FLOOR_PS)
        cell["delay_ps"] = f"{target - net_ps:.4f}"
    for number in spice_delay or {}:
        spice[number]["delay_ps"] = spice_delay[number]
    folder = tmp_path / "cases" / "chain_basic"
    _write(folder / "sta_stages.csv", sta_columns, sta)
    _write(folder / "spice_stages.csv", spice_columns, spice)
    return spice


def _kit_median(tmp_path):
    results = [compare.compare_case("chain_basic", CASES / "chain_basic", tmp_path)]
    return report.write(results, tmp_path / "reports")[0]


def test_six_of_eight_chain_basic_stages_half_off_fail_the_kit_median(tmp_path):
    _chain_basic(tmp_path)
    assert _kit_median(tmp_path) < compare.KIT_MEDIAN_PCT
    _chain_basic(tmp_path, off=6)
    assert _kit_median(tmp_path) > compare.KIT_MEDIAN_PCT


@pytest.mark.parametrize("every", [False, True])
def test_a_nan_spice_delay_of_chain_basic_fails_by_file_row_and_column(tmp_path, every):
    spice = _read(TABLES / "spice_stages.csv")[1]
    cell = next(number for number, row in enumerate(spice) if row["kind"] == "cell")
    rows = range(len(spice)) if every else [cell]
    _chain_basic(tmp_path, off=6, spice_delay={number: "nan" for number in rows})
    first = spice[rows[0]]
    with pytest.raises(CompareError, match=rf"spice_stages\.csv line {rows[0] + 2} \(case chain_basic path "
                                           rf"{first['path']} row {first['row']}\): delay_ps is not a finite "
                                           r"number \('nan'\)"):
        _kit_median(tmp_path)


def test_kit_median_and_worst_stage_refuse_a_non_finite_error(tmp_path):
    with pytest.raises(CompareError, match="stage errors"):
        compare.kit_median([0.1, float("nan"), 0.3])
    stage = {"case": "c", "path": "y/rise", "from_pin": "u1/A", "to_pin": "u1/Y", "receiver": "y",
             "from_edge": "rise", "to_edge": "fall", "error": float("nan")}
    with pytest.raises(CompareError, match="stage errors"):
        report.write([([], [stage], [])], tmp_path)


# ----------------------------------------------------------------------------
# Other readers of the stage, ramp, own and playback tables
# ----------------------------------------------------------------------------

def test_deck_timing_refuses_a_nan_slew_by_file_and_row(tmp_path):
    from chops.paths.simulate import by_path, read_table

    columns, rows = _read(TABLES / "sta_stages.csv")
    rows[3]["slew_ps"] = "nan"
    table = read_table(_write(tmp_path / "sta_stages.csv", columns, rows))
    with pytest.raises(DeckError, match=rf"sta_stages\.csv line 5 \(path {rows[3]['path']} row {rows[3]['row']}\): "
                                        r"slew_ps is not a finite number"):
        deck.timing(by_path(table), None)


def test_ramp_stages_refuse_an_infinite_chained_slew():
    sta = [{"path": "y/rise", "row": "1", "kind": "cell", "from_pin": "u1/A", "to_pin": "u1/Y", "net": "n1",
            "from_edge": "rise", "to_edge": "fall", "instance": "u1", "on_path": "1"}]
    spice = [dict(sta[0], input_slew_ps="inf", slew_ps="80.0", delay_ps="30.0", side_state="-")]
    with pytest.raises(DeckError, match=r"path y/rise row 1: input_slew_ps is not a finite number \('inf'\)"):
        ramp.stages(sta, spice)


def test_slew_ratio_of_a_zero_output_slew_fails():
    row = {"path": "y/rise", "row": "3", "input_slew_ps": "120.0", "slew_ps": "0.0000"}
    assert ramp.slew_ratio(dict(row, slew_ps="80.0")) == pytest.approx(1.5, abs=1e-12)
    with pytest.raises(DeckError, match="path y/rise row 3: slew_ps is 0"):
        ramp.slew_ratio(row)


def test_own_calculator_refuses_a_nan_stage_figure():
    with pytest.raises(ReduceError, match=r"resistive stage 0: delay_ps is not a finite number \('nan'\)"):
        own._number({"delay_ps": "nan"}, "delay_ps", "resistive stage 0")


def test_own_stage_without_its_opensta_row_fails():
    with pytest.raises(ReduceError, match="sta_stages.csv has no row 3 of path y/rise into u1/Y"):
        own._sta_row({("y/rise", "3"): {"to_pin": "u2/Y"}}, {"path": "y/rise", "row": "3", "to_pin": "u1/Y"},
                     "resistive stage 0")


def test_playback_refuses_a_nan_ramp_figure_by_file_and_row(tmp_path):
    folder = tmp_path / "cases" / "resistive"
    stamp = hashlib.sha256((CASES / "resistive" / "resistive.spef").read_bytes()).hexdigest()
    _write(folder / "ramp_stages.csv", ["stage", "kind", "input_slew_ps", "delay_ps", "spef_sha256"],
           [{"stage": "0", "kind": "cell", "input_slew_ps": "52.5", "delay_ps": "nan", "spef_sha256": stamp}])
    with pytest.raises(ReduceError, match=r"ramp_stages\.csv line 2 \(resistive stage 0\): delay_ps is not a "
                                          r"finite number"):
        playback.playback_case({"case": "resistive", "root": str(CASES), "build": str(tmp_path), "corner": "tt"})


def test_gates_refuse_a_nan_figure_of_the_own_tables():
    stage = {"case": "resistive", "from_pin": "u1/A", "to_pin": "u1/Y", "from_edge": "fall", "to_edge": "rise",
             "timing_type": "combinational", "unseen": "1", "own_delay_ps": "nan", "ramp_delay_ps": "100.0"}
    with pytest.raises(gates.GateError, match=r"own_delay_ps is not a finite number \('nan'\)"):
        gates.stage_gate([stage])
    path = {"case": "resistive", "path": "y/rise", "own_path_ps": "101.0", "spice_path_ps": "inf"}
    with pytest.raises(gates.GateError, match=r"resistive path y/rise: spice_path_ps is not a finite number"):
        gates.path_gate([path])
    with pytest.raises(gates.GateError, match="stage excesses"):
        gates.worst([stage], lambda row: float("nan"))


def _played(stage, excess):
    return {"case": "resistive", "net": "r9", "stage": stage, "pi_excess": excess}


@pytest.mark.parametrize("reverse", [False, True])
def test_playback_worst_in_either_order_and_never_of_a_nan(reverse):
    rows = [_played("1", 0.93), _played("0", 0.91)]
    assert playback.worst(rows[::-1] if reverse else rows)["stage"] == "1"
    with pytest.raises(ReduceError, match="pi excesses"):
        playback.worst([])
    with pytest.raises(ReduceError, match="pi excesses"):
        playback.worst([_played("0", float("nan")), _played("1", 0.5)])
    with pytest.raises(ReduceError, match="playback of resistive net r9: pi_excess is not a finite number"):
        playback.misses([_played("0", float("nan"))])


def test_playback_at_exactly_the_bound_is_no_miss():
    found = playback.misses([_played("0", 1.0), dict(_played("1", 1.0001), net="r3")])
    assert list(found) == ["playback/resistive:r3"]


# ----------------------------------------------------------------------------
# Loads that must exist
# ----------------------------------------------------------------------------

INV = "sky130_fd_sc_hd__inv_1"


def _design():
    net = Net("n1", Pin("Y", "u1", INV), [Pin("A", "u2", INV), Pin("y")])
    return Design("top", {"y": "output"}, {"u1": (INV, {"Y": "n1"}), "u2": (INV, {"A": "n1"})}, {"n1": net})


def test_fanout_of_a_net_sums_pins_and_port_loads():
    case = SimpleNamespace(name="c", outputs={"y": 2.25 * FF})
    assert deck.fanout_capacitance(_design(), "n1", case, {(INV, "A"): 1.5 * FF}) == pytest.approx(3.75 * FF,
                                                                                                 abs=1e-20)
    assert deck.fanout_capacitance(_design(), None, case, {}) == 0.0


@pytest.mark.parametrize("net, outputs, pins, message", [
    ("n9", {"y": 2.25 * FF}, {(INV, "A"): 1.5 * FF}, "net n9 is not in the design"),
    ("n1", {}, {(INV, "A"): 1.5 * FF}, "output y has no SDC load"),
    ("n1", {"y": 2.25 * FF}, {}, "no pin capacitance of u2/A"),
])
def test_a_missing_fanout_load_fails_by_name(net, outputs, pins, message):
    with pytest.raises(DeckError, match=message):
        deck.fanout_capacitance(_design(), net, SimpleNamespace(name="c", outputs=outputs), pins)


def test_ramp_load_of_a_net_missing_from_the_spef_or_design_fails():
    case = SimpleNamespace(name="c", outputs={"y": 2.25 * FF})
    pins = {(INV, "A"): 1.5 * FF}
    parasitics = SimpleNamespace(nets={"n1": spef.Net("n1", 4.0 * FF, caps={"u1:Y": 0.5 * FF})})
    assert ramp.own_net_capacitance(_design(), parasitics, "n1", case, pins) == pytest.approx(4.25 * FF, abs=1e-20)
    with pytest.raises(DeckError, match="net n1 is not in the SPEF"):
        ramp.own_net_capacitance(_design(), SimpleNamespace(nets={}), "n1", case, pins)
    with pytest.raises(DeckError, match="net n9 is not in the design"):
        ramp.own_net_capacitance(_design(), parasitics, "n9", case, pins)


def test_a_kit_pin_without_capacitance_fails_by_name(monkeypatch):
    from chops.paths import simulate
    from chops.spice.runner import SimulationError

    cell = SimpleNamespace(inputs=[SimpleNamespace(name="A", capacitance=None)])
    monkeypatch.setattr(simulate, "read_cells", lambda liberty, cells: {INV: cell})
    with pytest.raises(SimulationError, match=f"{INV} pin A no capacitance"):
        simulate.pin_capacitances(_design(), "tt")


def _playback_calculator(outputs):
    connections = [spef.Connection("u1:Y", "I", "O", INV), spef.Connection("u2:A", "I", "I", INV),
                   spef.Connection("y", "P", "O"), spef.Connection("u3:Y", "I", "O", INV)]
    nets = {"n1": spef.Net("n1", 0.0, connections[:3], {"u1:Y": 0.5 * FF}),
            "a": spef.Net("a", 0.0, [spef.Connection("a", "P", "I"), spef.Connection("u1:A", "I", "I", INV)])}
    return SimpleNamespace(name="c", case=SimpleNamespace(outputs=outputs), spef=SimpleNamespace(nets=nets))


def test_other_output_loads_must_exist():
    pins = {(INV, "A", None): 1.5 * FF}
    loads = playback.other_output_loads(_playback_calculator({"y": 2.25 * FF}), pins)
    assert loads == {"u1:Y": pytest.approx(4.25 * FF, abs=1e-20)}
    with pytest.raises(ReduceError, match="output y has no SDC load"):
        playback.other_output_loads(_playback_calculator({}), pins)
    with pytest.raises(ReduceError, match=r"pin u2:A \(sky130_fd_sc_hd__inv_1\) on net n1 no capacitance"):
        playback.other_output_loads(_playback_calculator({"y": 2.25 * FF}), {})
    calculator = _playback_calculator({"y": 2.25 * FF})
    assert playback.other_output_load(calculator, loads, "u3:Y") == 0.0
    with pytest.raises(ReduceError, match="output u1:Y is on a net but has no load"):
        playback.other_output_load(calculator, {}, "u1:Y")


def test_own_total_capacitance_needs_every_load():
    net = spef.Net("n1", 0.0, [spef.Connection("u1:Y", "I", "O", INV), spef.Connection("u2:A", "I", "I", INV),
                               spef.Connection("y", "P", "O")], {"u1:Y": 0.5 * FF})
    record = SimpleNamespace(data={"capacitance": {"A": {"capacitance": 1.5}}},
                             blocked_capacitance=lambda pin, state: 0.75)

    def calculator(outputs, found, blocked=None):
        return SimpleNamespace(name="c", case=SimpleNamespace(outputs=outputs),
                               header=SimpleNamespace(capacitance_scale=FF), record=lambda cell: found,
                               blocked_state=lambda instance, held, port: blocked)
    full = own.Calculator.full_swing(calculator({"y": 2.25 * FF}, record), net, "u1:Y")
    assert full == pytest.approx(4.25 * FF, abs=1e-20)
    held = own.Calculator.full_swing(calculator({"y": 2.25 * FF}, record, "B=1"), net, "u1:Y")
    assert held == pytest.approx(3.5 * FF, abs=1e-20)
    with pytest.raises(ReduceError, match="output y has no SDC load"):
        own.Calculator.full_swing(calculator({}, record), net, "u1:Y")
    with pytest.raises(ReduceError, match="gives pin A .* no capacitance"):
        own.Calculator.full_swing(calculator({"y": 2.25 * FF}, SimpleNamespace(data={})), net, "u1:Y")


def test_pi_of_an_output_without_its_load_fails():
    from chops.reduce import consistency

    net = spef.Net("n1", 0.0, [spef.Connection("u1:Y", "I", "O", INV), spef.Connection("y", "P", "O")])
    case = SimpleNamespace(name="c", outputs={})
    with pytest.raises(ReduceError, match="output y has no SDC load"):
        consistency.opensta_pi(case, SimpleNamespace(nets={"n1": net}), "n1", "u1:Y", "rise", {})


# ----------------------------------------------------------------------------
# Reports count the rows they leave out
# ----------------------------------------------------------------------------

def _joined(ceff):
    base = {"case": "c", "path": "y/rise", "on_path": "1", "from_edge": "rise", "to_edge": "fall",
            "sta_input_slew_ps": 50.0, "spice_input_slew_ps": 51.0, "sta_load_ff": 3.5, "sta_delay_ps": 20.0,
            "spice_delay_ps": 21.0, "sta_arrival_ps": 20.0, "spice_arrival_ps": 21.0}
    return [dict(base, kind="cell", from_pin="u1/A", to_pin="u1/Y", spice_ceff_ff=ceff),
            dict(base, kind="net", from_pin="u1/Y", to_pin="y", spice_ceff_ff=None)]


def test_a_measured_ceff_of_zero_prints_as_a_number():
    stage = {"path": "y/rise", "to_pin": "u1/Y", "error": 0.01, "error_ps": 0.4}
    lines = report._markdown(_joined(0.0), [stage]).splitlines()
    cell, net = (next(line for line in lines if line.startswith(f"| {arc}")) for arc in ("u1/A", "u1/Y"))
    assert "| 3.50 / 0.00 |" in cell and "| 3.50 / - |" in net


def test_a_net_row_off_the_path_is_marked_in_the_markdown():
    stage = {"path": "y/rise", "to_pin": "u1/Y", "error": 0.01, "error_ps": 0.4}
    off = dict(_joined(0.5)[1], on_path="0", to_pin="u2/A")
    lines = report._markdown(_joined(0.5) + [off], [stage]).splitlines()
    arcs = [line.split(" | ")[0] for line in lines if line.startswith("| u1/")]
    assert arcs == ["| u1/A -> u1/Y", "| u1/Y -> y", "| u1/Y -> u2/A (off path)"]


def _tail(stage, tail_ps, chained_ps, share):
    return {"case": "c", "stage": stage, "path": "y/rise", "row": "2", "kind": "cell", "instance": "u1",
            "from_pin": f"u{stage}/A", "to_pin": f"u{stage}/Y", "from_edge": "rise", "to_edge": "fall",
            "chained_input_slew_ps": "100.0000", "slew_ratio": "1.2", "net_ohms": "100",
            "chained_delay_ps": chained_ps, "delay_ps": "0.0", "tail_ps": tail_ps, "tail_share": share}


def test_tail_report_counts_the_stages_without_a_share(tmp_path):
    rows = [_tail("0", "3.0000", "50.0000", "0.060000"), _tail("1", "-0.5000", "0.0000", "")]
    summary = report.write_tail(rows, set(), tmp_path)
    assert summary == ["cell fall: 2 stages, median tail +1.25 ps (+6.0% of the chained delay, 1 without a share "
                       "(zero chained delay)), largest +3.00 ps at c u0/A rise -> u0/Y"]


@pytest.mark.parametrize("change, message", [
    ({"tail_share": ""}, "tail_share is empty, the chained delay is not zero"),
    ({"tail_ps": "nan"}, r"case c path y/rise row 2: tail_ps is not a finite number \('nan'\)"),
])
def test_tail_report_refuses_a_missing_or_nan_figure(tmp_path, change, message):
    rows = [_tail("0", "3.0000", "50.0000", "0.060000") | change]
    with pytest.raises(CompareError, match=message):
        report.write_tail(rows, set(), tmp_path)


def test_tail_report_without_any_share_fails(tmp_path):
    with pytest.raises(CompareError, match="no tail shares of cell fall stages"):
        report.write_tail([_tail("0", "-0.5000", "0.0000", "")], set(), tmp_path)


def _own(name, sta):
    return {"case": "resistive", "from_pin": f"{name}/A", "to_pin": f"{name}/Y", "from_edge": "fall",
            "to_edge": "rise", "timing_type": "combinational", "unseen": 1, "ramp_delay_ps": 100.0,
            "own_delay_ps": 101.0, "total_c_delay_ps": 108.0, "pi_delay_ps": 102.0, "sta_delay_ps": sta}


def test_own_report_counts_the_stages_it_could_not_compute():
    paths = [{"case": "resistive", "path": "y/rise", "own_path_ps": 101.0, "spice_path_ps": 100.0, "error": 0.01}]
    checks = [{"case": "resistive", "net": "r9", "worst": 0.002, "element": "near"}]
    lines = own_report.summary([_own("u1", 103.5), _own("u2", None)], paths, checks)
    assert "| cell rise | 1 | OpenSTA | 0.70 | 0.70 | resistive u1/A->u1/Y fall/rise | 100.00 | 103.50 |" in lines
    assert "| cell rise | 2 | own | 0.20 | 0.20 | resistive u2/A->u2/Y fall/rise | 100.00 | 101.00 |" in lines
    assert "OpenSTA on cell rise: 1 of 2 stages not computed (no OpenSTA row for the stage)." in lines
    with pytest.raises(gates.GateError, match=r"own_delay_ps is not a finite number"):
        own_report.summary([dict(_own("u1", 103.5), own_delay_ps=float("nan"))], paths, checks)
