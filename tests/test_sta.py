# ----------------------------------------------------------------------------
# test_sta.py    OpenSTA stage tables, pi names and run failures
# ----------------------------------------------------------------------------

import csv
import os
import shutil
from pathlib import Path

import pytest

from chops.sta import raw, runner, stages
from chops.sta.runner import StaError
from chops.sta.stages import StageError

FIXTURES = Path(__file__).parent / "fixtures" / "sta"
PF = 1e-12
KOHM = 1e3


# ============================================================================
# Arrival check
# ============================================================================

def _row(from_pin, to_pin, from_arrival, delay, arrival):
    return {"path": "y/rise", "from_pin": from_pin, "to_pin": to_pin, "from_arrival_ps": from_arrival,
            "delay_ps": delay, "arrival_ps": arrival}


def _branch(far_arrival=779.5, near_arrival=755.1):
    # u1/Y at 754.8 ps drives a near off-path receiver u2/A and a far on-path one u3/A
    cell_in = _row("u1/C", "u1/Y", 690.0, 64.8, 754.8)
    near = _row("u1/Y", "u2/A", 754.8, 0.3, near_arrival)
    far = _row("u1/Y", "u3/A", 754.8, 24.7, far_arrival)
    cell_out = _row("u3/A", "u3/Y", far_arrival, 61.2, far_arrival + 61.2)
    return cell_in, near, far, cell_out


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (0, 2, 1, 3), (3, 2, 1, 0)])
def test_receivers_are_measured_from_their_driver(order):
    rows = _branch()
    stages.check_arrivals([rows[k] for k in order])


@pytest.mark.parametrize("error_ps, fails", [(0.006, True), (0.004, False), (-0.006, True)])
def test_wrong_arrival_at_a_receiver(error_ps, fails):
    for rows in (_branch(far_arrival=779.5 + error_ps), _branch(near_arrival=755.1 + error_ps)):
        if fails:
            with pytest.raises(StageError, match=r"u1/Y -> u[23]/A arrives at 7[57]\d\.\d{4} ps"):
                stages.check_arrivals(rows)
        else:
            stages.check_arrivals(rows)


def test_a_missing_row_leaves_two_starts():
    cell_in, near, far, cell_out = _branch()
    with pytest.raises(StageError, match="2 pins with no row into them"):
        stages.check_arrivals([cell_in, near, cell_out])


# ============================================================================
# Pi model names
# ============================================================================

def _dcalc_pi_lines(text):
    # Pi line of each arc, keyed by report_dcalc's arc header such as "C v -> Y ^"
    lines = text.splitlines()
    return {lines[k - 1]: line for k, line in enumerate(lines) if line.startswith("Pi model")}


def test_pi_capacitances_are_taken_by_position():
    # report_dcalc -digits 4 of nor3_4 C to Y driving 1.4 fF at u1:Y, 3 kOhm and 20.61 fF at u3:A,
    # an inv_1 input, where OpenSTA prints the design review's C2=0.0014 and C1=0.0230
    lines = _dcalc_pi_lines((FIXTURES / "pi_order_dcalc.txt").read_text())
    assert lines["C v -> Y ^"] == "Pi model C2=0.0014 Rpi=3.0000 C1=0.0230, Ceff=0.0191"

    rise = raw.parse_pi_line(lines["C v -> Y ^"], PF, KOHM)
    assert rise["near_ff"] == pytest.approx(1.4, abs=0.01)
    assert rise["far_ff"] == pytest.approx(23.0, abs=0.01)
    assert rise["r_ohm"] == pytest.approx(3000.0, abs=0.1)
    assert rise["ceff_ff"] == pytest.approx(19.1, abs=0.01)

    # Same sides as the design review's own pi, 1.46 fF near and 23.15 fF far
    assert rise["near_ff"] == pytest.approx(1.46, abs=0.1)
    assert rise["far_ff"] == pytest.approx(23.15, abs=0.2)

    # Falling output sees the lower fall capacitance of u3:A at the far end
    fall = raw.parse_pi_line(lines["C ^ -> Y v"], PF, KOHM)
    assert fall["near_ff"] == pytest.approx(1.4, abs=0.01)
    assert fall["far_ff"] == pytest.approx(22.8, abs=0.01)


def test_pi_names_are_ignored():
    renamed = raw.parse_pi_line("Pi model C1=0.0014 Rpi=3.0000 C2=0.0230, Ceff=0.0191", PF, KOHM)
    assert renamed["near_ff"] == pytest.approx(1.4, abs=0.01)
    assert renamed["far_ff"] == pytest.approx(23.0, abs=0.01)


@pytest.mark.parametrize("line", [
    "Pi model C2=0.0014 Rpi=3.0000, Ceff=0.0191",
    "Pi model C2=0.0014 Rpi=3.0000 C1=x, Ceff=0.0191",
    "C2=0.0014 Rpi=3.0000 C1=0.0230, Ceff=0.0191",
])
def test_garbled_pi_line_fails(line):
    with pytest.raises(StaError, match="pi model line"):
        raw.parse_pi_line(line, PF, KOHM)


# ============================================================================
# Raw tables and stage rows
# ============================================================================

PI_LINE = "Pi model C2=0.0007089959 Rpi=0.0336235128 C1=0.0057190042, Ceff=0.0063980869"

RAW = {
    "meta.tsv": [
        ["key", "value"],
        ["sta_version", "3.1.0"],
        ["delay_calculator", "dmp_ceff_elmore"],
        ["top", "tiny"],
        ["dcalc_time_unit_s", "1e-09"],
        ["dcalc_capacitance_unit_f", "1e-12"],
        ["dcalc_resistance_unit_ohm", "1000.0"],
    ],
    "points.tsv": [
        ["path", "endpoint", "endpoint_edge", "position", "pin", "edge", "arrival_ps", "slew_ps", "role", "net",
         "net_cap_ff"],
        ["y/fall", "y", "fall", "0", "c_in", "rise", "0.000000", "100.000000", "driver", "c_in", "9.408000"],
        ["y/fall", "y", "fall", "1", "u1/C", "rise", "0.063825", "100.127642", "load", "c_in", "-"],
        ["y/fall", "y", "fall", "2", "u1/Y", "fall", "44.978521", "39.126029", "driver", "y", "6.428000"],
        ["y/fall", "y", "fall", "3", "y", "fall", "46.100000", "40.500000", "load", "y", "-"],
    ],
    "loads.tsv": [
        ["path", "driver", "driver_edge", "load", "edge", "on_path", "arrival_ps", "slew_ps", "wire_delay_ps",
         "pin_cap_ff"],
        ["y/fall", "c_in", "rise", "u1/C", "rise", "1", "0.063825", "100.127642", "0.063825", "9.008000"],
        ["y/fall", "u1/Y", "fall", "u2/A", "fall", "0", "45.126715", "39.126289", "0.148194", "2.214000"],
        ["y/fall", "u1/Y", "fall", "y", "fall", "1", "46.100000", "40.500000", "1.121479", "3.000000"],
    ],
    "arcs.tsv": [
        ["path", "instance", "from_pin", "to_pin", "from_edge", "to_edge", "delay_ps", "pi_near_ff", "pi_r_ohm",
         "pi_far_ff", "ceff_ff", "dcalc_delay_ps", "dcalc_slew_ps", "pi_line"],
        ["y/fall", "u1", "u1/C", "u1/Y", "rise", "fall", "44.914696", "0.708996", "33.623513", "5.719004",
         "6.398087", "44.914699", "31.237370", PI_LINE],
    ],
    "endpoints.tsv": [
        ["endpoint", "endpoint_edge", "paths"],
        ["y", "rise", "0"],
        ["y", "fall", "1"],
    ],
}


def _write_raw(folder, tables=RAW):
    folder.mkdir(exist_ok=True)
    for name, rows in tables.items():
        (folder / name).write_text("".join("\t".join(row) + "\n" for row in rows))
    return folder


def _edited(name, line, column, value):
    tables = {key: [list(row) for row in rows] for key, rows in RAW.items()}
    tables[name][line][tables[name][0].index(column)] = value
    return tables


def test_stage_rows_of_a_path(tmp_path):
    rows = stages.build(raw.read_raw(_write_raw(tmp_path / "sta")), "tiny")
    stages.check_arrivals(rows)
    assert [(r["kind"], r["from_pin"], r["to_pin"], r["on_path"]) for r in rows] == [
        ("net", "c_in", "u1/C", 1), ("cell", "u1/C", "u1/Y", 1), ("net", "u1/Y", "u2/A", 0), ("net", "u1/Y", "y", 1)]
    assert [r["row"] for r in rows] == [1, 2, 3, 4]

    port, cell, near, far = rows
    assert (port["from_edge"], port["to_edge"], port["load_ff"]) == ("rise", "rise", 9.008)
    assert (cell["from_edge"], cell["to_edge"], cell["load_ff"]) == ("rise", "fall", 6.428)
    assert (cell["input_slew_ps"], cell["from_arrival_ps"], cell["delay_ps"]) == (100.127642, 0.063825, 44.914696)
    assert cell["pi_c1_ff"] == pytest.approx(0.709, abs=0.001)
    assert cell["pi_c2_ff"] == pytest.approx(5.719, abs=0.001)
    assert cell["delay_calculator"] == "dmp_ceff_elmore" and cell["dcalc_pi_line"] == PI_LINE
    assert (near["load_ff"], near["from_arrival_ps"], near["input_slew_ps"]) == (2.214, 44.978521, 39.126029)
    assert (far["load_ff"], far["arrival_ps"], far["slew_ps"]) == (3.0, 46.1, 40.5)

    path = stages.write(rows, tmp_path / "sta_stages.csv")
    written = list(csv.DictReader(open(path)))
    assert tuple(written[0]) == stages.COLUMNS
    assert written[1]["pi_c1_ff"] == "0.7090" and written[2]["pi_c2_ff"] == ""


def test_receiver_off_the_path_must_not_continue_it(tmp_path):
    tables = _edited("loads.tsv", 3, "on_path", "0")
    with pytest.raises(StageError, match="0 on-path receivers on path y/fall after u1/Y"):
        stages.build(raw.read_raw(_write_raw(tmp_path / "sta", tables)), "tiny")


def test_path_that_ends_on_a_driver_fails(tmp_path):
    tables = {key: [list(row) for row in rows] for key, rows in RAW.items()}
    tables["points.tsv"] = tables["points.tsv"][:-1]
    with pytest.raises(StageError, match="path y/fall does not run from a driver to a receiver"):
        stages.build(raw.read_raw(_write_raw(tmp_path / "sta", tables)), "tiny")


@pytest.mark.parametrize("net_ff, fails", [("6.428200", True), ("6.427800", True), ("6.428050", False)])
def test_pi_model_holds_the_net_capacitance(tmp_path, net_ff, fails):
    tables = _edited("points.tsv", 3, "net_cap_ff", net_ff)
    table = raw.read_raw(_write_raw(tmp_path / "sta", tables))
    if fails:
        with pytest.raises(StageError, match=rf"pi model of u1 holds 6\.4280 fF, net y {net_ff[:6]}"):
            stages.build(table, "tiny")
    else:
        stages.build(table, "tiny")


def test_missing_raw_table_fails_by_name(tmp_path):
    folder = _write_raw(tmp_path / "sta")
    (folder / "loads.tsv").unlink()
    with pytest.raises(StaError, match=r"loads\.tsv not found"):
        raw.read_raw(folder)


@pytest.mark.parametrize("name, line, column, value, message", [
    ("points.tsv", 2, "arrival_ps", "0.06x", r"points\.tsv line 3 column arrival_ps: '0\.06x' is not a number"),
    ("points.tsv", 3, "net_cap_ff", "-", r"points\.tsv line 4 column net_cap_ff: '-' is not a number"),
    ("loads.tsv", 2, "wire_delay_ps", "nan", r"loads\.tsv line 3 column wire_delay_ps: 'nan' is not a finite"),
    ("loads.tsv", 1, "edge", "up", r"loads\.tsv line 2: edge 'up' is not rise or fall"),
    ("arcs.tsv", 1, "pi_line", "Pi model C2=0.0007", r"pi model line not understood"),
    ("meta.tsv", 2, "value", "", r"key delay_calculator missing"),
    ("endpoints.tsv", 1, "paths", "2", r"endpoints\.tsv line 2: paths '2' is not 0 or 1"),
    ("endpoints.tsv", 2, "endpoint_edge", "rise", r"endpoints\.tsv line 3: y/rise a second time"),
])
def test_garbled_raw_table_fails_by_name(tmp_path, name, line, column, value, message):
    with pytest.raises(StaError, match=message):
        raw.read_raw(_write_raw(tmp_path / "sta", _edited(name, line, column, value)))


def test_missing_column_and_short_line_fail(tmp_path):
    tables = {key: [list(row) for row in rows] for key, rows in RAW.items()}
    tables["points.tsv"] = [row[:7] + row[8:] for row in tables["points.tsv"]]
    with pytest.raises(StaError, match=r"points\.tsv: column slew_ps missing"):
        raw.read_raw(_write_raw(tmp_path / "a", tables))

    tables = {key: [list(row) for row in rows] for key, rows in RAW.items()}
    tables["loads.tsv"][2] = tables["loads.tsv"][2][:-1]
    with pytest.raises(StaError, match=r"loads\.tsv line 3: 9 fields where the header has 10"):
        raw.read_raw(_write_raw(tmp_path / "b", tables))


@pytest.mark.parametrize("shift_ff, fails", [(0.0002, True), (0.00005, False)])
def test_pi_numbers_must_match_their_line(tmp_path, shift_ff, fails):
    near = float(RAW["arcs.tsv"][1][7]) + shift_ff
    folder = _write_raw(tmp_path / "sta", _edited("arcs.tsv", 1, "pi_near_ff", f"{near:.6f}"))
    if fails:
        with pytest.raises(StaError, match="pi_near_ff .* does not match the pi line"):
            raw.read_raw(folder)
    else:
        raw.read_raw(folder)


# ============================================================================
# OpenSTA runs
# ============================================================================

def test_log_with_a_warning_fails():
    # A SPEF that names an instance the netlist does not have
    text = (FIXTURES / "spef_warning.log").read_text()
    with pytest.raises(StaError, match=r"case tiny: sta log line 7: Warning 1648: .*u9:A not found"):
        runner.check_log("tiny", text)
    runner.check_log("tiny", "\n".join(text.splitlines()[:6]))


def test_log_with_an_error_fails():
    with pytest.raises(StaError, match="line 2: Error: stage_table.tcl, 47"):
        runner.check_log("tiny", "banner\nError: stage_table.tcl, 47 chops: design tiny could not be linked\n")


def _case(tmp_path):
    folder = tmp_path / "cases" / "tiny"
    folder.mkdir(parents=True)
    for name in ("netlist.v", "tiny.sdc", "tiny.spef"):
        (folder / name).write_text("")
    return folder


def test_missing_sta_fails_by_name(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(StaError, match=r"sta \(OpenSTA\) not found on PATH"):
        runner.run_case(_case(tmp_path), tmp_path / "build", "tt")


def test_missing_case_file_fails_by_name(tmp_path):
    case = _case(tmp_path)
    (case / "tiny.spef").unlink()
    with pytest.raises(StaError, match=r"case tiny: SPEF .*tiny\.spef not found"):
        runner.run_case(case, tmp_path / "build", "tt")


def test_silent_nonzero_exit_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "sta"
    program.write_text("#!/bin/sh\necho 'OpenSTA 3.1.0'\nexit 3\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(StaError, match="case tiny: sta exited with 3, last log line 1: OpenSTA 3.1.0"):
        runner.run_case(_case(tmp_path), tmp_path / "build", "tt")
    assert (tmp_path / "build" / "cases" / "tiny" / "sta.log").is_file()


# ============================================================================
# Committed cases
# ============================================================================

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case, paths", [("chain_basic", 2), ("resistive", 8), ("adder_rtl", 14),
                                         ("chain_complex", 6), ("tristate_a0", 3), ("tristate_a1", 3)])
def test_stage_table_of_a_committed_case(tmp_path, case, paths):
    from chops.cases import spef

    path = stages.stage_table(CASES / case, tmp_path, "tt")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert len({row["path"] for row in rows}) == paths
    assert {row["delay_calculator"] for row in rows} == {"dmp_ceff_elmore"}

    # Every receiver of every net on a path has its own row, from the driver pin
    nets = spef.read(CASES / case / f"{case}.spef").nets
    for path_name in {row["path"] for row in rows}:
        net_rows = [row for row in rows if row["path"] == path_name and row["kind"] == "net"]
        for net_name in {row["net"] for row in net_rows}:
            net = nets[net_name]
            drivers = {c.name.replace(":", "/") for c in net.drivers}
            receivers = sorted(c.name.replace(":", "/") for c in net.receivers)
            own = [row for row in net_rows if row["net"] == net_name]
            assert sorted(row["to_pin"] for row in own) == receivers
            assert len({row["from_pin"] for row in own}) == 1 and {row["from_pin"] for row in own} <= drivers
            assert sum(row["on_path"] == "1" for row in own) == 1


# ============================================================================
# Tristate cases
# ============================================================================

def _paths(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    return rows, sorted({row["path"] for row in rows})


@pytest.mark.parametrize("level, timed, false", [(0, "y_en/rise", "y_en/fall"), (1, "y_en/fall", "y_en/rise")])
def test_tristate_times_the_enable_edge_that_the_held_a_allows(tmp_path, level, timed, false):
    rows, paths = _paths(stages.stage_table(CASES / f"tristate_a{level}", tmp_path, "tt"))
    assert paths == sorted(["y_data/fall", "y_data/rise", timed])
    enable = [row for row in rows if row["path"] == timed and row["instance"] == "u1"]
    bus_edge = "rise" if level else "fall"
    assert [(row["from_pin"], row["from_edge"], row["to_edge"]) for row in enable] == [("u1/TE_B", "fall", bus_edge)]
    assert not [row for row in rows if row["instance"] == "u2" or row["from_pin"] == "u2/Z"]

    # The edge with no path has one once the SDC's false paths are left out
    folder = tmp_path / "cases" / f"tristate_a{level}"
    assert [key for key, count in raw.read_endpoints(folder / "sta").items() if not count] == [false]
    assert raw.read_endpoints(folder / "without_false_paths" / "sta")[false] == 1


# bus_en holds 20 fF of wire, two inv_1 inputs (2.39 fF rising, 2.214 fF falling) and the Z pins of
# both ebufn_2 (2.754 fF each), which OpenSTA counts as well
def test_bus_capacitance_holds_both_three_state_pins(tmp_path):
    rows, _ = _paths(stages.stage_table(CASES / "tristate_a1", tmp_path, "tt"))
    cell = [row for row in rows if row["instance"] == "u1"][0]
    assert float(cell["load_ff"]) == pytest.approx(20.0 + 2 * 2.39 + 2 * 2.754, abs=0.001)
    data = [row for row in rows if row["instance"] == "u8" and row["to_edge"] == "fall"][0]
    assert float(data["load_ff"]) == pytest.approx(10.0 + 2 * 2.214 + 2 * 2.754, abs=0.001)


def _leak_nand2(tmp_path, *lines):
    folder = tmp_path / "case" / "leak_nand2"
    shutil.copytree(CASES / "leak_nand2", folder, ignore=shutil.ignore_patterns("*.py"))
    with open(folder / "leak_nand2.sdc", "a") as handle:
        handle.write("".join(line + "\n" for line in lines))
    return folder


def test_output_edge_without_a_path_and_without_false_paths_fails(tmp_path):
    folder = _leak_nand2(tmp_path, "set_case_analysis 0 [get_ports {a}]")
    with pytest.raises(StageError, match="case leak_nand2: output edge y/fall has no max path, and the SDC holds "
                                         "no false path"):
        stages.stage_table(folder, tmp_path / "build", "tt")


def test_output_edge_that_the_false_paths_do_not_explain_fails(tmp_path):
    folder = _leak_nand2(tmp_path, "set_case_analysis 0 [get_ports {a}]", "", "# u2 is not timed",
                         "set_false_path -through [get_pins {u2/A}]")
    with pytest.raises(StageError, match="output edge y/fall has no max path even with the SDC's false paths "
                                         "left out"):
        stages.stage_table(folder, tmp_path / "build", "tt")
    assert (tmp_path / "build" / "cases" / "leak_nand2" / "without_false_paths" / "leak_nand2.sdc").is_file()
    assert not (tmp_path / "build" / "cases" / "leak_nand2" / "sta_stages.csv").exists()


@pytest.mark.parametrize("endpoints, constant, open_paths, message", [
    ({"y/rise": 1, "y/fall": 0}, {"y/rise": 1, "y/fall": 0}, None, "y/fall has no max path, and the SDC holds"),
    ({"y/rise": 0, "y/fall": 1}, {"y/rise": 0, "y/fall": 1}, {"y/rise": 0, "y/fall": 1}, "y/rise has no max path even"),
    ({"y/rise": 1, "y/fall": 0}, {"y/rise": 0, "y/fall": 0}, {"y/rise": 1, "y/fall": 1},
     "y/rise has 1 max paths with port ties and 0 with netlist constants"),
    ({"y/rise": 1, "y/fall": 1}, {"y/rise": 1}, None, "y/fall has 1 max paths with port ties and no entry"),
])
def test_endpoint_edges_must_agree_and_be_explained(endpoints, constant, open_paths, message):
    with pytest.raises(StageError, match=message):
        stages.check_endpoints("tiny", endpoints, constant, open_paths)


def test_endpoint_edge_that_the_false_paths_explain_passes():
    endpoints = {"y/rise": 0, "y/fall": 1, "z/rise": 1, "z/fall": 0}
    assert stages.check_endpoints("tiny", endpoints, dict(endpoints),
                                  {"y/rise": 1, "y/fall": 1, "z/rise": 1, "z/fall": 1}) == ["y/rise", "z/fall"]
