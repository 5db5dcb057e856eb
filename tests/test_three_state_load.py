# ----------------------------------------------------------------------------
# test_three_state_load.py    ebufn_2 tables at the load that OpenSTA reads them at
# ----------------------------------------------------------------------------
#
# A timing table's index_2 is total_output_net_capacitance, and OpenSTA counts a driving
# three-state pin's own declared capacitance in that total. These tests read the committed
# library in that meaning: OpenSTA on ebufn_2 driving one inv_1 against ngspice of the two kit
# subcircuits, and unseen points of every ebufn_2 group simulated with an external load of the
# index less Z's declared capacitance for the output edge.

import subprocess
from pathlib import Path

import pytest

from chops import kit
from chops.characterise import grid, sidestates
from chops.characterise.sweep import Point, Setup, dut_ports, run_points
from chops.liberty.lookup import bilinear
from chops.liberty.reader import read_cells, read_header
from chops.spice import runner
from chops.spice.models import models_file
from chops.sta.runner import sta

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "liberty" / "chops_tt.lib"
CELL = kit.full_name("ebufn_2")
INV = kit.full_name("inv_1")
PS = 1e-12
EDGES = ("rise", "fall")
TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
          ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}


def _written():
    header = read_header(LIBRARY)
    return header, read_cells(LIBRARY, [CELL, INV])


# ----------------------------------------------------------------------------
# OpenSTA on the written library against ngspice of the same two cells
# ----------------------------------------------------------------------------

NETLIST = f"""\
module pair (a, te_b, y);
  input a, te_b;
  output y;
  wire z;
  {CELL} u1 (.A(a), .TE_B(te_b), .Z(z));
  {INV} u2 (.A(z), .Y(y));
endmodule
"""

SCRIPT = """\
read_liberty {library}
read_verilog netlist.v
link_design pair
set_case_analysis 0 [get_ports te_b]
set_input_transition {slew} [get_ports a]
puts "chops-dcalc-begin"
report_dcalc -from [get_pins u1/A] -to [get_pins u1/Z] -digits 8
puts "chops-dcalc-end"
"""

PAIR = """\
* ebufn_2 driving one inv_1, no wire
.include "{models}"
.include "{netlist}"
.temp 25
.options {options}
Vsupply vdd 0 {vdd}
Vte te 0 0
Va a 0 pwl(0 0 {start:.6e} 0 {top:.6e} {vdd} {fall:.6e} {vdd} {bottom:.6e} 0)
Xbuf {buf} {ebufn}
Xinv {inv} {inverter}
.control
tran 0.05p {stop:.6e} 0 0.05p
meas tran in_rise when v(a)={input_rise} rise=1
meas tran out_rise when v(z)={output_rise} rise=1
meas tran in_fall when v(a)={input_fall} fall=1
meas tran out_fall when v(z)={output_fall} fall=1
let rise = out_rise - in_rise
let fall = out_fall - in_fall
echo "chops-pair $&rise $&fall"
echo chops-done
.endc
.end
"""


def _sections(log):
    """report_dcalc's arc sections of a log by output edge: {rise: text, fall: text}."""
    found = {}
    for block in log.split("chops-dcalc-begin")[1:]:
        text = block.split("chops-dcalc-end")[0]
        for part in text.split("\nA ")[1:]:
            arrow = part.splitlines()[0].strip()
            edge = {"^ -> Z ^": "rise", "v -> Z v": "fall"}.get(arrow)
            if edge is not None:
                found[edge] = part
    return found


def _after(text, key):
    for line in text.splitlines():
        if line.strip().startswith(f"{key} ="):
            return float(line.split("=")[1].split()[0])
    raise AssertionError(f"no '{key} =' line in report_dcalc's text")


def _opensta(tmp_path, slew):
    (tmp_path / "netlist.v").write_text(NETLIST)
    (tmp_path / "pair.tcl").write_text(SCRIPT.format(library=LIBRARY, slew=slew))
    result = subprocess.run([sta(), "-no_init", "-exit", "pair.tcl"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Warning" not in result.stdout and "Error" not in result.stdout, result.stdout
    sections = _sections(result.stdout)
    assert sorted(sections) == ["fall", "rise"], result.stdout
    return {edge: _after(text, "Delay") for edge, text in sections.items()}


def _ngspice(tmp_path, header, slew):
    vdd = kit.corner("tt").vdd
    scale = header.time_scale
    ramp = {edge: header.ramp_time(slew, edge) * scale for edge in EDGES}
    start, fall = 50 * PS, 1500 * PS
    levels = {f"{kind}_{edge}": f"{header.thresholds[f'{kind}_threshold_pct_{edge}'] / 100.0 * vdd:.6g}"
              for kind in ("input", "output") for edge in EDGES}
    deck = PAIR.format(models=models_file("tt", [CELL, INV]), netlist=kit.cell_netlist(), options=runner.OPTIONS,
                       vdd=vdd, start=start, top=start + ramp["rise"], fall=fall, bottom=fall + ramp["fall"],
                       stop=3000 * PS, ebufn=CELL, inverter=INV,
                       buf=dut_ports(kit.subckt_ports(CELL), {"A": "a", "TE_B": "te", "Z": "z"}),
                       inv=dut_ports(kit.subckt_ports(INV), {"A": "z", "Y": "y"}), **levels)
    text = runner.run(deck, tmp_path / "spice", "pair")
    lines = [line.split() for line in text.splitlines() if line.startswith("chops-pair")]
    assert len(lines) == 1, text
    return {"rise": float(lines[0][1]), "fall": float(lines[0][2])}


def test_opensta_on_the_written_ebufn_2_against_ngspice_of_the_pair(tmp_path):
    """ebufn_2 A to Z driving one inv_1 with no wire, TE_B at 0, 100 ps input transition: the
    written library read by OpenSTA holds to ngspice of the two cells within 5 % or 2 ps."""
    header, _ = _written()
    slew = 0.1
    timed = _opensta(tmp_path, slew)
    spice = _ngspice(tmp_path, header, slew)
    assert 50 * PS < spice["rise"] < 300 * PS and 50 * PS < spice["fall"] < 300 * PS
    assert spice["rise"] != pytest.approx(spice["fall"], abs=1 * PS)
    for edge in EDGES:
        table = timed[edge] * header.time_scale
        bound = max(grid.BOUND_PCT / 100.0 * spice[edge], grid.BOUND_PS * PS)
        assert abs(table - spice[edge]) <= bound, (
            f"{edge}: OpenSTA {table / PS:.2f} ps, ngspice {spice[edge] / PS:.2f} ps")


# ----------------------------------------------------------------------------
# Unseen points of every ebufn_2 group at the declared load convention
# ----------------------------------------------------------------------------

def _groups(info):
    """The written tables of each ebufn_2 group: {(pin, timing_type): {(kind, edge): (index_1, index_2,
    values)}}, in the order of the file. A release's transitions are Liberty's scalar 0, which the
    reader keeps no table of."""
    found, seen = {}, {}
    for arc in info.arcs:
        key = (arc["related"], arc["pin"])
        entry = found.setdefault((arc["related"], arc["type"]), {})
        for (kind, edge), name in TABLES.items():
            if kind == "slew" and arc["type"] == sidestates.DISABLE:
                continue
            position = seen.get((key, name), 0)
            seen[key, name] = position + 1
            entry[kind, edge] = info.tables[(*key, name)][position]
    return found


def _kit_setup():
    """The sweep's deck with each point's load as the capacitance on Z: the test takes Z's declared
    capacitance off the index itself."""
    liberty = kit.kit_liberty("tt")
    info = read_cells(liberty, [CELL])[CELL]
    return Setup(CELL, "tt", read_header(liberty), ["A", "TE_B"], kit.subckt_ports(CELL), info.tables, ("Z",),
                 ("Z",), str(models_file("tt", [CELL])), own={("Z", edge): 0.0 for edge in EDGES})


def _states():
    states = sidestates.three_state_states("(A)", "(TE_B)", ["A", "TE_B"], "Z")
    return {(state.pin, state.timing_type): [s for s in states if (s.pin, s.timing_type) ==
                                             (state.pin, state.timing_type)] for state in states}


def _unseen_rows(tmp_path):
    header, cells = _written()
    info = cells[CELL]
    own = {"rise": info.pins["Z"].rise_capacitance, "fall": info.pins["Z"].fall_capacitance}
    groups = _groups(info)
    states = _states()
    setup = _kit_setup()
    checks, points = [], []
    for (pin, timing_type), tables in sorted(groups.items()):
        for edge in EDGES:
            slews, loads, delay = tables["delay", edge]
            slew_table = tables.get(("slew", edge))
            chosen = [state for state in states[pin, timing_type] if edge in state.edges]
            assert chosen, (pin, timing_type, edge)
            for s, load, nodes in grid.unseen_points(list(slews), list(loads)):
                if nodes[0][1] != 0:
                    continue
                external = load - own[edge]
                assert external > 0.0
                runs = [Point(state.pin, state.output, state.side, state.input_edge(edge), edge, float(s),
                              float(external), state.timing_type) for state in chosen]
                points += runs
                table = (bilinear(slews, loads, delay, s, load),
                         None if slew_table is None else bilinear(slew_table[0], slew_table[1], slew_table[2], s,
                                                                  load))
                checks.append((pin, timing_type, edge, s, load, runs, table))
    results = run_points(setup, points, tmp_path / "unseen", workers=1)
    rows = []
    for pin, timing_type, edge, s, load, runs, table in checks:
        delay = max(results[point]["delay"] for point in runs)
        excess = grid.excess(table[0], delay, header.time_scale)
        if table[1] is not None:
            excess = max(excess, grid.excess(table[1], max(results[point]["slew"] for point in runs),
                                             header.time_scale))
        rows.append((excess, pin, timing_type, edge, s, load))
    return rows


def test_unseen_points_of_every_ebufn_2_group_at_the_declared_convention(tmp_path):
    """The first load interval of every slew interval of each ebufn_2 group and edge, the written
    table read at index L against the cell with an external load of L less Z's declared
    capacitance for the output edge, within 5 % or 2 ps."""
    rows = _unseen_rows(tmp_path)
    assert {(pin, kind) for _, pin, kind, *_ in rows} == {("A", "combinational"), ("TE_B", sidestates.ENABLE),
                                                          ("TE_B", sidestates.DISABLE)}
    worst = max(rows)
    assert worst[0] <= 1.0, (f"{len([row for row in rows if row[0] > 1.0])} of {len(rows)} points miss; worst "
                             f"{worst[0]:.2f} of the bound at {worst[1]}->Z {worst[2]} {worst[3]} slew "
                             f"{worst[4]:.4g} ns index {worst[5]:.4g} pF")
