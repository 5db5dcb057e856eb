# ----------------------------------------------------------------------------
# test_inputs.py    Missing and garbled inputs of the readers
# ----------------------------------------------------------------------------

import pytest

from chops import kit
from chops.characterise import capacitance, sweep
from chops.characterise.capacitance import CapPoint
from chops.kit import KitError
from chops.liberty.reader import parse_cell
from chops.spice.measure import MeasureError

CELL = """\
library (cells) {
cell ("nokit_cell") {
    area : 3.75;
    pin ("A") { direction : input; capacitance : 0.0021; }
    pin ("B") { direction : input; capacitance : 0.0023; }
    pin ("Y") {
        direction : output;
        function : "(!A&!B)";
        timing () {
            related_pin : "A";
            timing_sense : negative_unate;
            cell_rise ("del") {
                index_1 ("0.01, 0.1, 0.5");
                index_2 ("0.001, 0.01");
                values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
            }
        }
    }
}
}
"""


def test_good_cell():
    cell = parse_cell(CELL, "nokit_cell", "test")
    ((index_1, index_2, values),) = cell.tables["A", "Y", "cell_rise"]
    assert index_1 == (0.01, 0.1, 0.5) and index_2 == (0.001, 0.01)
    assert values.tolist() == [[0.1, 0.2], [0.3, 0.4], [0.5, 0.6]]
    assert cell.index["A", "Y"] == ([0.01, 0.1, 0.5], [0.001, 0.01])


@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("0.01, 0.1, 0.5");', "", "index_1 is missing"),
    ('index_2 ("0.001, 0.01");', "", "index_2 is missing"),
    ('values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");', "", "values is missing"),
    ('"0.3, 0.4"', '"0.3, x4"', "values is not a list of numbers"),
    ('index_2 ("0.001, 0.01")', 'index_2 ("0.001, 0.01, 0.1")', "values do not fit index_1"),
    ('function : "(!A&!B)";', "", "output pin Y has no function"),
    ('related_pin : "A";', 'related_pin : "C";', "related_pin C"),
    ('related_pin : "A";', "", "related_pin is missing"),
    ("area : 3.75;", "", "area is missing"),
    ("direction : output;", "direction : input;", "no output pin"),
    ('pin ("B") { direction : input; capacitance : 0.0023; }', "", "function of pin Y names B"),
    ('function : "(!A&!B)";', 'function : "(!A&!B";', "function of pin Y cannot be read"),
])
def test_bad_cell_fails_by_name(old, new, message):
    assert old in CELL
    with pytest.raises(KitError, match=message):
        parse_cell(CELL.replace(old, new), "nokit_cell", "test")


def test_cell_not_in_the_file():
    with pytest.raises(KitError, match="nokit_other"):
        parse_cell(CELL, "nokit_other", "test")


def test_subckt_ports_of_a_cell_that_is_not_there(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    assert kit.subckt_ports("inv_1", netlist) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nand2_1"):
        kit.subckt_ports("nand2_1", netlist)


def test_subckt_ports_carried_onto_a_continuation_line(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND\n+ VNB VPB\n+VPWR Y\nX1 a b c d\n.ends\n")
    assert kit.subckt_ports("nand2_1", netlist) == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_capacitance_run_without_the_source_current(tmp_path):
    (tmp_path / "cap_0000.dat").write_text(" time v(a) v(b)\n 0 0 0\n 1e-12 0.9 0\n 2e-12 1.8 0\n")
    point = CapPoint("A", (), "rise", 1e-12, 2e-12, 1e-13)
    with pytest.raises(MeasureError, match="no source current for pin A"):
        capacitance.measure_points(tmp_path, [point], 1.8)


@pytest.mark.parametrize("reverse", [False, True])
def test_transient_is_sized_from_the_largest_kit_table(reverse):
    small = ((0.01, 0.5), (0.001, 0.1), [[0.02, 0.05], [0.06, 0.09]])
    large = ((0.01, 0.5), (0.001, 0.1), [[0.03, 0.07], [0.08, 0.12]])
    tables = [large, small] if reverse else [small, large]
    setup = sweep.Setup("nokit_cell", "tt", None, ["A"], [], {("A", "Y", "cell_rise"): tables})
    point = sweep.Point("A", "Y", (), "fall", "rise", 0.01, 0.001)
    assert sweep._hint(setup, point, "delay") == pytest.approx(0.03, abs=1e-12)


def test_transient_without_a_kit_table_fails():
    setup = sweep.Setup("nokit_cell", "tt", None, ["A"], [], {})
    point = sweep.Point("A", "Y", (), "fall", "rise", 0.01, 0.001)
    with pytest.raises(KitError, match="cell_rise"):
        sweep._hint(setup, point, "delay")


SCALAR = '''
            fall_transition ("scalar") {
                values ("0.0");
            }
'''


def test_scalar_table_holds_one_number():
    text = CELL.replace("            cell_rise (", SCALAR.lstrip("\n") + "            cell_rise (")
    cell = parse_cell(text, "nokit_cell", "test")
    assert ("A", "Y", "fall_transition") not in cell.tables
    with pytest.raises(KitError, match="scalar table holds more than one value"):
        parse_cell(text.replace('values ("0.0");', 'values ("0.0, 0.1");'), "nokit_cell", "test")
