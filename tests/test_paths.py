# ----------------------------------------------------------------------------
# test_paths.py    Path decks, their measurement and the stage comparison
# ----------------------------------------------------------------------------

import csv
import hashlib
from pathlib import Path

import numpy as np
import pytest

from chops import kit
from chops.analysis import compare
from chops.analysis.compare import CompareError
from chops.cases import spef
from chops.liberty.reader import read_header
from chops.paths import deck
from chops.paths.deck import Copy, DeckError
from chops.paths.simulate import charges, measure_copy, simulate_case
from chops.spice import measure, runner
from chops.spice.models import models_file
from chops.sta.stages import stage_table

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FF = 1e-15
VDD = 1.8


# ----------------------------------------------------------------------------
# Driver waveform
# ----------------------------------------------------------------------------

def test_driver_waveform_of_the_kit_at_its_last_index():
    header = read_header(kit.kit_liberty("tt"))
    points = deck.driver_waveform(header, 1.5, "rise", VDD, 100 * PS)
    assert [time for time, _ in points] == pytest.approx([100 * PS, 1350 * PS, 2600 * PS], abs=0.01 * PS)
    assert [volt for _, volt in points] == [0.0, 0.9, 1.8]


# Test header: slews 0.01 and 1.5 ns, times (0, 0.005, 0.01) and (0, 0.75, 1.5) ns at 0, 0.5 and 1 of the swing
@pytest.mark.parametrize("edge, volts", [("rise", [0.0, 0.9, 1.8]), ("fall", [1.8, 0.9, 0.0])])
def test_driver_waveform_between_rows(make_header, edge, volts):
    share = (0.8 - 0.01) / (1.5 - 0.01)
    middle, end = 0.005 + share * (0.75 - 0.005), 0.01 + share * (1.5 - 0.01)
    points = deck.driver_waveform(make_header(), 0.8, edge, VDD, 0.0)
    assert [time for time, _ in points] == pytest.approx([0.0, middle * 1e-9, end * 1e-9], abs=1e-6 * PS)
    assert [volt for _, volt in points] == volts


@pytest.mark.parametrize("slew", [0.005, 1.6])
def test_driver_waveform_outside_its_table_fails(make_header, slew):
    with pytest.raises(DeckError, match="outside the driver waveform"):
        deck.driver_waveform(make_header(), slew, "rise", VDD, 0.0)


# Test header: slew derate 0.5 over the narrower slew span of 40 %, so a 100 ps slew ramps in 125 ps.
# The stop is the lead of 100 ps, the longest ramp, twice the latest arrival and the 1 ns settle.
def test_deck_stops_after_its_slowest_ramp(make_header):
    def row(path, input_slew, arrival):
        return {"path": path, "row": "1", "input_slew_ps": input_slew, "slew_ps": "60.0", "arrival_ps": arrival}

    rows = {"y/rise": [row("y/rise", "100.0", "200.0")], "z/fall": [row("z/fall", "20.0", "150.0")]}
    _, stop = deck.timing(rows, make_header())
    assert stop == pytest.approx(1625 * PS, abs=0.001 * PS)


# ----------------------------------------------------------------------------
# Decks of a bounded size
# ----------------------------------------------------------------------------

def _cells(index, count, cell="nor3_4"):
    copy = Copy(index, f"p{index}", [])
    copy.lines = [f"X{index}_{number} a b c 0 0 vdd vdd y {kit.full_name(cell)}" for number in range(count)]
    copy.lines.append(f"R{index} y z 100")
    return copy


def test_transistors_of_deck_lines():
    # 24 in nor3_4, 2 in inv_1; a resistor and a source count none
    lines = _cells(0, 2).lines + [f"Xinv a 0 0 vdd vdd y {kit.full_name('inv_1')}", "Vin a 0 0"]
    assert deck.transistors(lines) == 50


def test_decks_split_past_the_transistor_budget():
    # Ten nor3_4 are 240 transistors and an inv_1 brings a deck to 242; the next nor3_4 is one too many
    first, second, third = _cells(0, 10), _cells(1, 1, "inv_1"), _cells(2, 1)
    assert [[copy.index for copy in chosen] for chosen in deck.split([first, second, third], limit=242)] == \
        [[0, 1], [2]]
    assert [[copy.index for copy in chosen] for chosen in deck.split([first, second, third], limit=266)] == \
        [[0, 1, 2]]


def test_a_copy_past_the_budget_has_a_deck_of_its_own():
    large, small = _cells(0, 11), _cells(1, 1)
    assert [[copy.index for copy in chosen] for chosen in deck.split([small, large, small])] == [[1], [0], [1]]


def test_a_line_of_an_unknown_cell_fails():
    with pytest.raises(kit.KitError, match="nokit_cell"):
        deck.transistors(["X1 a b sky130_fd_sc_hd__nokit_cell"])


# ----------------------------------------------------------------------------
# Measurement of one path copy
# ----------------------------------------------------------------------------

def _ramp(time, start, full, edge):
    rising = np.clip((time - start) / full, 0.0, 1.0) * VDD
    return rising if edge == "rise" else VDD - rising


def _row(number, kind, from_pin, to_pin, from_edge, to_edge, instance=""):
    return {"path": "y/fall", "row": str(number), "kind": kind, "on_path": "1", "instance": instance, "net": "n",
            "from_pin": from_pin, "to_pin": to_pin, "from_edge": from_edge, "to_edge": to_edge}


def _copy():
    copy = Copy(0, "y/fall", [_row(1, "net", "a", "u1/A", "rise", "rise"),
                              _row(2, "cell", "u1/A", "u1/Y", "rise", "fall", "u1"),
                              _row(3, "net", "u1/Y", "u2/A", "fall", "fall")])
    copy.sources["u1/Y"] = "Vdrv_p0_u1_Y"
    copy.ties["u1"] = "B=1"
    return copy


def _waves(output_start=160 * PS, cap=10 * FF):
    time = np.linspace(0.0, 1000 * PS, 20001)
    vout = _ramp(time, output_start, 80 * PS, "fall")
    return {
        "time": time,
        "v(p0_a)": _ramp(time, 100 * PS, 100 * PS, "rise"),
        "v(p0_u1_A)": _ramp(time, 110 * PS, 100 * PS, "rise"),
        "v(p0_u1_Y_driver)": vout,
        "v(p0_u2_A)": _ramp(time, output_start + 5 * PS, 90 * PS, "fall"),
        "i(Vdrv_p0_u1_Y)": cap * np.gradient(vout, time),
    }


# Test header: input 40 % rise and 55 % fall, output 60 % rise and 45 % fall, slew 30-70 % rise
# and 25-80 % fall, derate 0.5. u1/Y is an output pin and takes the output threshold.
def test_rows_are_measured_at_their_own_thresholds(make_header):
    results, failures = measure_copy(_copy(), _waves(), make_header(), VDD)
    assert failures == []
    (_, net_in), (_, cell), (_, net_out) = results
    start = 100 + 0.40 * 100
    assert net_in["delay_ps"] == pytest.approx((110 + 0.40 * 100) - start, abs=0.01)
    assert cell["delay_ps"] == pytest.approx((160 + 0.55 * 80) - (110 + 0.40 * 100), abs=0.01)
    assert cell["arrival_ps"] == pytest.approx((160 + 0.55 * 80) - start, abs=0.01)
    assert cell["slew_ps"] == pytest.approx(0.55 * 80 / 0.5, abs=0.01)
    assert cell["input_slew_ps"] == pytest.approx(0.40 * 100 / 0.5, abs=0.01)
    assert net_out["delay_ps"] == pytest.approx((165 + 0.45 * 90) - (160 + 0.55 * 80), abs=0.01)
    assert cell["side_state"] == "B=1"
    assert cell["ceff_ff"] == pytest.approx(10.0, abs=0.01)


def test_negative_delay_is_kept(make_header):
    results, failures = measure_copy(_copy(), _waves(output_start=80 * PS), make_header(), VDD)
    assert failures == []
    cell = results[1][1]
    assert cell["delay_ps"] == pytest.approx((80 + 0.55 * 80) - (110 + 0.40 * 100), abs=0.01)
    assert cell["delay_ps"] < -20


def test_a_row_that_cannot_be_measured_fails_by_name(make_header):
    waves = _waves()
    del waves["v(p0_u2_A)"]
    results, failures = measure_copy(_copy(), waves, make_header(), VDD)
    assert len(results) == 2 and len(failures) == 1
    assert failures[0][1]["to_pin"] == "u2/A"
    waves = _waves()
    waves["v(p0_u2_A)"] = np.full_like(waves["time"], VDD)
    _, failures = measure_copy(_copy(), waves, make_header(), VDD)
    assert "u2/A never crosses" in failures[0][2]


# A second simulation of the charge: an inv_1 through a zero-volt source into one capacitor,
# where Ceff must be that capacitor
def test_spice_ceff_of_a_lumped_capacitor(tmp_path):
    text = f"""\
* inv_1 into 10 fF
.include "{models_file("tt", ["inv_1"])}"
.include "{kit.cell_netlist()}"
.temp 25
.options {runner.OPTIONS}
Vsupply vdd 0 1.8
Vin a 0 pwl(0 0 50p 0 150p 1.8)
Xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
Vdrv y net 0
Cload net 0 10f
.control
set wr_singlescale
set wr_vecnames
tran 0.2p 600p 0 0.2p
wrdata {tmp_path}/wave.dat v(a) v(y) i(Vdrv)
echo chops-done
.endc
.end
"""
    runner.run(text, tmp_path, "lumped")
    waves = measure.read_wrdata(tmp_path / "wave.dat")
    time = waves["time"]
    threshold = measure.crossing(time, waves["v(y)"], 0.9, "fall")
    figures = charges(time, waves["v(a)"], waves["v(y)"], waves["i(Vdrv)"], "rise", threshold, VDD)
    assert figures["ceff_ff"] == pytest.approx(10.0, abs=0.2)
    assert figures["total_c_ff"] == pytest.approx(10.0, abs=0.2)
    assert figures["charge_total_fc"] == pytest.approx(-18.0, abs=0.4)


# ----------------------------------------------------------------------------
# The slow nor3_4 stage of chain_basic (design review R11)
# ----------------------------------------------------------------------------

def test_slow_nor3_4_stage_stays_below_minus_10_ps(tmp_path):
    stage_table(CASES / "chain_basic", tmp_path, "tt")
    simulate_case({"case": "chain_basic", "root": str(CASES), "build": str(tmp_path), "corner": "tt",
                   "cells": str(tmp_path / "cells")})
    with open(tmp_path / "cases" / "chain_basic" / "spice_stages.csv") as handle:
        rows = list(csv.DictReader(handle))
    stage = [row for row in rows if row["instance"] == "u1" and row["from_edge"] == "rise"]
    assert len(stage) == 1
    assert float(stage[0]["delay_ps"]) <= -10.0
    expected = hashlib.sha256((CASES / "chain_basic" / "chain_basic.spef").read_bytes()).hexdigest()
    assert {row["spef_sha256"] for row in rows} == {expected}


# ----------------------------------------------------------------------------
# Stage error and kit median
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sta, spice, share", [
    (3.6, -11.5, (3.6 + 11.5) / 40),
    (-20.0, -11.5, (-20.0 + 11.5) / 40),
    (3.0, 0.5, 2.5 / 40),
    (-2.0, 0.5, -2.5 / 40),
    (550.0, 500.0, 0.10),
    (450.0, 500.0, -0.10),
    (-600.0, -500.0, -0.20),
])
def test_stage_error(sta, spice, share):
    error, error_ps, ratio = compare.stage_error(sta, spice)
    assert error == pytest.approx(share, abs=1e-9)
    assert error_ps == pytest.approx(sta - spice, abs=1e-9)
    assert ratio == pytest.approx(sta / spice, abs=1e-9)


def test_stage_error_at_zero_spice_delay_has_no_ratio():
    assert compare.stage_error(4.0, 0.0) == (0.1, 4.0, None)


def test_kit_median_is_taken_over_the_error_size():
    assert compare.kit_median([-0.60, -0.55, -0.50, -0.45, -0.40]) == pytest.approx(50.0, abs=1e-9)
    assert compare.kit_median([-0.60, -0.50, 0.0, 0.50, 0.60]) == pytest.approx(50.0, abs=1e-9)
    with pytest.raises(CompareError):
        compare.kit_median([])


def _net_rows(near_arrival, near_slew, far_arrival, far_slew):
    base = {"case": "c", "path": "y/rise", "kind": "net", "net": "n1", "on_path": "0", "from_pin": "u1/Y"}
    return [base | {"to_pin": "u2/A", "spice_arrival_ps": near_arrival, "spice_slew_ps": near_slew},
            base | {"to_pin": "u3/A", "spice_arrival_ps": far_arrival, "spice_slew_ps": far_slew, "on_path": "1"}]


def _line():
    connections = [spef.Connection("u1:Y", "I", "O"), spef.Connection("u3:A", "I", "I"),
                   spef.Connection("u2:A", "I", "I")]
    caps = {"u1:Y": 1 * FF, "u2:A": 2 * FF, "u3:A": 1 * FF}
    return {"n1": spef.Net("n1", 4 * FF, connections, caps, [("u1:Y", "u2:A", 100.0), ("u2:A", "u3:A", 100.0)])}


@pytest.mark.parametrize("rows, listed", [
    (_net_rows(10.0, 50.0, 12.0, 55.0), False),
    (_net_rows(12.0, 50.0, 10.0, 55.0), True),
    (_net_rows(10.0, 55.0, 12.0, 50.0), True),
    (_net_rows(10.0, 50.0, 10.0, 50.0), True),
])
def test_far_receiver_must_be_later_and_slower(rows, listed):
    misses = compare.far_later_and_slower(rows, _line())
    assert bool(misses) is listed
    if listed:
        assert misses[0]["net"] == "n1" and (misses[0]["near"], misses[0]["far"]) == ("u2/A", "u3/A")


def test_tables_that_do_not_match_fail():
    sta = [{"path": "y/rise", "row": "1", "from_pin": "a", "to_pin": "u1/A", "from_edge": "rise",
            "to_edge": "rise", "kind": "net", "on_path": "1", "instance": "", "net": "a",
            "input_slew_ps": "10", "slew_ps": "11", "delay_ps": "1", "arrival_ps": "1", "load_ff": "2"}]
    spice = [dict(sta[0], ceff_ff="", side_state="")]
    assert len(compare.join(sta, spice, "c")) == 1
    with pytest.raises(CompareError, match="u1/B in SPICE"):
        compare.join(sta, [dict(spice[0], to_pin="u1/B")], "c")
    with pytest.raises(CompareError, match="delay_ps is not a number"):
        compare.join(sta, [dict(spice[0], delay_ps="abc")], "c")
    with pytest.raises(CompareError, match="1 OpenSTA rows and 0 SPICE rows"):
        compare.join(sta, [], "c")


# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

def _bus():
    # u1:Z at the root, u3:A near, the second driver u2:Z in the middle and u4:A at the far end
    connections = [spef.Connection("u1:Z", "I", "O"), spef.Connection("u3:A", "I", "I"),
                   spef.Connection("u2:Z", "I", "O"), spef.Connection("u4:A", "I", "I")]
    caps = {"u1:Z": 1 * FF, "u3:A": 2 * FF, "u2:Z": 3 * FF, "u4:A": 1 * FF}
    resistors = [("u1:Z", "u3:A", 100.0), ("u3:A", "u2:Z", 100.0), ("u2:Z", "u4:A", 50.0)]
    return spef.Net("bus", 7 * FF, connections, caps, resistors)


def test_receiver_order_of_a_bus_runs_from_the_active_driver():
    assert compare.receiver_order(_bus(), "u1/Z") == ["u3/A", "u4/A"]
    assert compare.receiver_order(_bus(), "u2/Z") == ["u4/A", "u3/A"]
    with pytest.raises(spef.SpefError, match="2 drivers"):
        compare.receiver_order(_bus())


@pytest.mark.parametrize("driver, listed", [("u1/Z", False), ("u2/Z", True)])
def test_far_receiver_of_a_bus_is_judged_from_the_active_driver(driver, listed):
    base = {"case": "c", "path": "y/rise", "kind": "net", "net": "bus", "on_path": "0", "from_pin": driver}
    rows = [base | {"to_pin": "u3/A", "spice_arrival_ps": 10.0, "spice_slew_ps": 50.0},
            base | {"to_pin": "u4/A", "spice_arrival_ps": 12.0, "spice_slew_ps": 55.0, "on_path": "1"}]
    assert bool(compare.far_later_and_slower(rows, {"bus": _bus()})) is listed


def test_net_driven_from_two_pins_on_one_path_fails():
    base = {"case": "c", "path": "y/rise", "kind": "net", "net": "bus", "on_path": "0"}
    rows = [base | {"from_pin": "u1/Z", "to_pin": "u3/A", "spice_arrival_ps": 10.0, "spice_slew_ps": 50.0},
            base | {"from_pin": "u2/Z", "to_pin": "u4/A", "spice_arrival_ps": 12.0, "spice_slew_ps": 55.0}]
    with pytest.raises(CompareError, match="net bus is driven from"):
        compare.far_later_and_slower(rows, {"bus": _bus()})


def _tristate_copy(tmp_path, path):
    from chops.cases.definitions import CASES as DEFINED
    from chops.cases.netlist import load_design
    from chops.paths.simulate import by_path, pin_capacitances, read_table

    case = DEFINED["tristate_a1"]
    rows = by_path(read_table(stage_table(CASES / case.name, tmp_path, "tt")))[path]
    design = load_design(CASES / case.name, tmp_path / "design", kit.kit_liberty("tt"), case.buses)
    parasitics = spef.read(CASES / case.name / f"{case.name}.spef")
    header = read_header(kit.kit_liberty("tt"))
    return deck.build_copy(0, path, rows, case, design, parasitics, header, "tt", deck.States(tmp_path),
                           pin_capacitances(design, "tt"))


# ebufn_2 ports in the kit netlist: A TE_B VGND VNB VPB VPWR Z
def test_deck_of_a_bus_holds_both_drivers_each_behind_its_own_source(tmp_path):
    copy = _tristate_copy(tmp_path, "y_en/fall")
    assert {"u1/Z", "u2/Z"} <= set(copy.sources)
    lines = set(copy.lines)
    assert "Vdrv_p0_u1_Z p0_u1_Z_driver p0_u1_Z 0" in lines
    assert "Vdrv_p0_u2_Z p0_u2_Z_driver p0_u2_Z 0" in lines
    assert "Xp0_u1 vdd p0_u1_TE_B 0 0 vdd vdd p0_u1_Z_driver sky130_fd_sc_hd__ebufn_2" in lines
    assert "Xp0_u2 0 p0_u2_TE_B 0 0 vdd vdd p0_u2_Z_driver sky130_fd_sc_hd__ebufn_2" in lines
    assert copy.ties["u1"] == "A=1"


def test_deck_of_a_line_holds_the_disabled_driver_as_a_load(tmp_path):
    copy = _tristate_copy(tmp_path, "y_data/rise")
    assert "Xp0_u9 vdd vdd 0 0 vdd vdd p0_u9_Z_driver sky130_fd_sc_hd__ebufn_2" in set(copy.lines)
    assert "Vdrv_p0_u9_Z p0_u9_Z_driver p0_u9_Z 0" in set(copy.lines)
    assert copy.ties["u8"] == "TE_B=0"


# The bus starts at u2's level (A at 0) and u1 takes it to 1 once en_b falls, after u2 has let go
def test_enable_stage_of_tristate_a1_in_spice(tmp_path):
    stage_table(CASES / "tristate_a1", tmp_path, "tt")
    simulate_case({"case": "tristate_a1", "root": str(CASES), "build": str(tmp_path), "corner": "tt",
                   "cells": str(tmp_path / "cells")})
    with open(tmp_path / "cases" / "tristate_a1" / "spice_stages.csv") as handle:
        rows = list(csv.DictReader(handle))
    enable = [row for row in rows if row["instance"] == "u1"]
    assert [(row["from_edge"], row["to_edge"]) for row in enable] == [("fall", "rise")]
    assert 150.0 < float(enable[0]["delay_ps"]) < 450.0
    assert float(enable[0]["total_c_ff"]) > 20.0
