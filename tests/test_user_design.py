# ----------------------------------------------------------------------------
# test_user_design.py    Pending list, records, split and reports of any design
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from chops import pending, tables
from chops.__main__ import main
from chops.analysis import regression
from chops.characterise import record as records
from chops.characterise.record import RecordError

HERE = Path(__file__).parent
CASES = HERE / "cases"
TABLES = CASES / "tables" / "chain_basic"
FOREIGN = HERE / "fixtures" / "foreign"
ROOT = HERE.parent

# Nets of chain_basic out of near-to-far order in the committed tables, with their shortfall in ps
ORDER = {"c_in": "0.0340", "n2": "0.0537", "y": "0.0109"}


def _user_chain(tmp_path, name="user_chain"):
    """chain_basic under another name, as a design that chops does not generate, with its OpenSTA and
    SPICE stage tables in a build of its own."""
    folder = tmp_path / "cases" / name
    folder.mkdir(parents=True)
    shutil.copy(CASES / "chain_basic" / "netlist.v", folder / "netlist.v")
    for suffix in ("spef", "sdc"):
        shutil.copy(CASES / "chain_basic" / f"chain_basic.{suffix}", folder / f"{name}.{suffix}")
    tables_folder = tmp_path / "build" / "cases" / name
    tables_folder.mkdir(parents=True)
    for table in ("sta_stages.csv", "spice_stages.csv"):
        shutil.copy(TABLES / table, tables_folder / table)
    return folder


def _rows(name, figures):
    return "".join(f"paths/far-later-slower/{name}/{net}  far slew {figure} ps below the near one's\n"
                   for net, figure in figures.items())


def _compare(tmp_path, name="user_chain"):
    return main(["--build", str(tmp_path / "build"), "compare", name, "--root", str(tmp_path / "cases")])


# ============================================================================
# Pending list in the design's folder
# ============================================================================

def test_user_misses_stand_in_the_designs_own_list(tmp_path, capsys):
    folder = _user_chain(tmp_path)
    assert _compare(tmp_path) == 1
    errors = capsys.readouterr().err.splitlines()
    assert errors == [f"chops: error: paths/far-later-slower/user_chain/{net} misses by {figure} ps and is not on "
                      f"the pending list ({folder / 'pending'})" for net, figure in ORDER.items()]

    (folder / "pending").write_text(_rows("user_chain", ORDER))
    assert _compare(tmp_path) == 0


def test_user_pending_row_that_no_longer_misses_fails(tmp_path, capsys):
    folder = _user_chain(tmp_path)
    (folder / "pending").write_text(_rows("user_chain", ORDER | {"n3": "0.0100"}))
    assert _compare(tmp_path) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"chops: error: the pending list holds paths/far-later-slower/user_chain/n3, which no longer misses "
        f"({folder / 'pending'})"]


def test_user_miss_past_its_stated_figure_fails(tmp_path, capsys):
    folder = _user_chain(tmp_path)
    (folder / "pending").write_text(_rows("user_chain", ORDER | {"n2": "0.053"}))
    assert _compare(tmp_path) == 1
    assert "user_chain/n2 misses by 0.0537 ps, past the 0.053 ps that its pending row states" in \
        capsys.readouterr().err


def test_user_pending_list_without_a_reason_fails(tmp_path, capsys):
    folder = _user_chain(tmp_path)
    (folder / "pending").write_text("paths/far-later-slower/user_chain/n2\n")
    assert _compare(tmp_path) == 1
    assert f"{folder / 'pending'}:1: row 'paths/far-later-slower/user_chain/n2' has no reason" in \
        capsys.readouterr().err


def test_generated_case_keeps_the_projects_list(tmp_path):
    rows, path = pending.case_rows("chain_basic", tmp_path, ROOT / "signoff" / "pending")
    assert path == ROOT / "signoff" / "pending"
    assert ("paths/far-later-slower/chain_basic/n2", pytest.approx(0.0537, abs=1e-9)) in \
        [(key, pending.figure(key, reason)[0]) for key, reason in rows if "chain_basic" in key]
    assert pending.case_rows("user_chain", tmp_path, ROOT / "signoff" / "pending") == \
        ([], tmp_path / "user_chain" / "pending")


# ============================================================================
# Reports keep every case
# ============================================================================

def test_reports_keep_every_case_compared(tmp_path):
    _user_chain(tmp_path, "first")
    _user_chain(tmp_path, "second")
    for name in ("first", "second"):
        (tmp_path / "cases" / name / "pending").write_text(_rows(name, ORDER))
        assert _compare(tmp_path, name) == 0
    reports = tmp_path / "build" / "reports"
    assert {row["case"] for row in tables.read(reports / "stages.csv")} == {"first", "second"}
    summary = (reports / "summary.txt").read_text().splitlines()
    assert summary[0].startswith("kit median") and "over 16 stages" in summary[0]
    assert [line.split(":")[0] for line in summary[3:]] == ["first", "second"]

    # A case compared again replaces its own rows only
    assert _compare(tmp_path, "first") == 0
    rows = tables.read(reports / "stage_errors.csv")
    assert [row["case"] for row in rows] == ["first"] * 8 + ["second"] * 8


def test_merge_keeps_other_cases_and_reads_their_numbers(tmp_path):
    path = tmp_path / "report.csv"
    path.write_text("case,value,note\nold,1.5000,a\nnew,9.0000,b\nlast,2.5000,c\n")
    merged = tables.merge(path, [{"case": "new", "value": 3.25, "note": "d"}])
    assert [(row["case"], row["value"], row["note"]) for row in merged] == \
        [("old", 1.5, "a"), ("new", 3.25, "d"), ("last", 2.5, "c")]
    path.write_text("case,value,note\nold,x,a\n")
    with pytest.raises(tables.TableError, match="value is not a number"):
        tables.merge(path, [{"case": "new", "value": 3.25, "note": "d"}])


# ============================================================================
# Cell records
# ============================================================================

def test_every_missing_record_is_named_in_one_message(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(CASES / "records" / "cells" / "inv_1.json", tmp_path / "cells")
    with pytest.raises(RecordError) as error:
        records.require(["nor3_4", "maj3_2", "inv_1", "mux2_4", "nor3_4"], tmp_path)
    assert str(error.value) == (f"no cell record of maj3_2, mux2_4, nor3_4 in {tmp_path / 'cells'}; "
                                "python -m chops characterise maj3_2 mux2_4 nor3_4 makes them")
    records.require(["inv_1"], tmp_path)


def test_steps_name_every_missing_record_of_the_design(tmp_path, capsys):
    root = tmp_path / "cases"
    shutil.copytree(FOREIGN, root / "foreign")
    build = tmp_path / "build"
    (build / "cells").mkdir(parents=True)
    assert main(["--build", str(build), "stages", "foreign", "--root", str(root)]) == 0
    capsys.readouterr()

    # The own calculator reads every cell's record
    assert main(["--build", str(build), "reduce", "foreign", "--root", str(root)]) == 1
    assert capsys.readouterr().err.strip() == (f"chops: error: no cell record of inv_1, nor3_4 in {build / 'cells'}; "
                                               "python -m chops characterise inv_1 nor3_4 makes them")

    # Without case analysis the decks take nor3_4's side states from its record; inv_1 has no side pin
    sdc = root / "foreign" / "foreign.sdc"
    sdc.write_text("".join(line + "\n" for line in sdc.read_text().splitlines() if "set_case_analysis" not in line))
    assert main(["--build", str(build), "stages", "foreign", "--root", str(root)]) == 0
    capsys.readouterr()
    assert main(["--build", str(build), "simulate", "foreign", "--root", str(root)]) == 1
    assert capsys.readouterr().err.strip() == (f"chops: error: no cell record of nor3_4 in {build / 'cells'}; "
                                               "python -m chops characterise nor3_4 makes them")


# ============================================================================
# Split of the regression
# ============================================================================

def test_split_rule_keeps_the_committed_split():
    assert regression.held_out(regression.COMMITTED) == ("chain_basic", "resistive", "tristate_a1")
    assert regression.held_out(regression.COMMITTED) == regression.HELD_OUT
    assert regression.held_out(["adder_routed"]) == ()
    assert regression.held_out(["b", "a", "c", "a"]) == ("b",)


def test_split_too_small_names_both_minimums_and_the_cases_given():
    rows = [{"case": "adder_routed"} for _ in range(64)]
    with pytest.raises(regression.SplitError) as error:
        regression.split(rows, regression.held_out(["adder_routed"]), ["adder_routed"])
    assert str(error.value) == ("0 held-out stages, at least 10 are needed beside at least 20 training stages "
                                "(cases given: adder_routed, held out: none)")

    # Ten held-out stages are enough, nine are not
    rows = [{"case": "a"}] * 20 + [{"case": "b"}] * 10
    assert [len(side) for side in regression.split(rows, ("b",), ["a", "b"])] == [20, 10]
    with pytest.raises(regression.SplitError, match="9 held-out stages"):
        regression.split(rows[:-1], ("b",), ["a", "b"])


def test_features_without_the_own_liberty_leave_out_kit_offset(tmp_path):
    build = tmp_path / "build"
    folder = build / "cases" / "chain_basic"
    folder.mkdir(parents=True)
    for name in ("sta_stages.csv", "spice_stages.csv", "ramp_stages.csv", "own_stages.csv"):
        shutil.copy(TABLES / name, folder / name)
    rows = regression.features(["chain_basic"], CASES, build, "tt", own=False)
    assert len(rows) == 8 and all("kit_offset" not in row for row in rows)
    assert not regression.own_liberty(build, "tt").exists()


def test_histograms_of_a_set_go_beside_every_case(tmp_path):
    from chops.analysis import histograms

    items = {"kit": [histograms.Item("user_chain", "cell rise", 0.1, "user_chain u1/A rise")], "own": [], "tail": []}
    histograms.write(items, ["user_chain"], tmp_path / "histograms", tmp_path / "sets" / "user_chain" / "histograms")
    assert (tmp_path / "histograms" / "user_chain" / "kit_cell_rise.txt").is_file()
    assert (tmp_path / "sets" / "user_chain" / "histograms" / "all" / "kit_cell_rise.txt").is_file()
    assert not (tmp_path / "histograms" / "all").exists()
    assert "Count          1" in (tmp_path / "histograms" / "user_chain" / "kit_cell_rise.txt").read_text()
