# ----------------------------------------------------------------------------
# test_rules.py    Kit limits of the drawn case and its fix-ups
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from chops import tables
from chops.cases import generate, rules
from chops.cases.definitions import (CASES, FF, PS, RANDOM_FARADS, RANDOM_OHMS, SLOWEST, Case, Line, cell,
                                     random_mix, tied_cell)
from chops.cases.rules import RulesError
from chops.sta.stages import stage_table

CASE_ROOT = Path(__file__).parent / "cases"
RANDOM = CASE_ROOT / "random_mix"
CELLS = {f"sky130_fd_sc_hd__{name}" for name in SLOWEST}

# Kit limits at tt: mux2i_2 Y max_capacitance, and every input pin's max_transition
MUX2I_MAX_FF = 108.042
INPUT_MAX_NS = 1.5


def _copy(tmp_path):
    target = tmp_path / "random_mix"
    shutil.copytree(RANDOM, target)
    return target


def _plant(folder, net, node, extra_ff):
    """A capacitor of extra_ff added at node of net in a case folder's SPEF, with the net's total."""
    path = folder / "random_mix.spef"
    text = path.read_text()
    start = text.index(f"*D_NET {net} ")
    end = text.index("*END", start)
    block = text[start:end]
    total = float(block.split()[2])
    block = block.replace(f"*D_NET {net} {block.split()[2]}", f"*D_NET {net} {total + extra_ff:.4f}", 1)
    line = re.search(rf"^(\d+) {re.escape(node)} (\S+)$", block, re.M)
    block = block.replace(line.group(0), f"{line.group(1)} {node} {float(line.group(2)) + extra_ff:.4f}")
    path.write_text(text[:start] + block + text[end:])


def _transition(folder, port, nanoseconds):
    path = folder / "random_mix.sdc"
    text, count = re.subn(rf"^set_input_transition \S+ \[get_ports {{{port}}}\]$",
                          f"set_input_transition {nanoseconds:.6f} [get_ports {{{port}}}]", path.read_text(),
                          flags=re.M)
    assert count == 1
    path.write_text(text)


def _named(found, pin, check):
    return [item for item in found if item.pin == pin and item.check == check]


# ----------------------------------------------------------------------------
# The committed case
# ----------------------------------------------------------------------------

def test_the_committed_random_mix_has_no_pin_past_a_kit_limit(tmp_path):
    assert rules.violators(RANDOM, tmp_path, "tt") == []
    rules.check(RANDOM, tmp_path, "tt")


def test_a_planted_heavy_load_is_refused_with_the_pin_named(tmp_path):
    folder = _copy(tmp_path)
    _plant(folder, "n1_1", "c1_1:Y", 200.0)
    with pytest.raises(RulesError, match=r"c1_1/Y max_capacitance 2\d\d\.\d+ fF past its limit of 108\.04 fF"):
        rules.check(folder, tmp_path / "check", "tt")


def test_a_load_just_past_max_capacitance_is_named_and_one_just_inside_is_not(tmp_path):
    probe = _copy(tmp_path / "probe")
    _plant(probe, "n1_1", "c1_1:Y", 150.0)
    [found] = _named(rules.violators(probe, tmp_path / "probe_run", "tt"), "c1_1/Y", "max_capacitance")
    assert found.limit * 1e3 == pytest.approx(MUX2I_MAX_FF, abs=0.001)
    base = found.value * 1e3 - 150.0
    assert 10.0 < base < 40.0

    past = _copy(tmp_path / "past")
    _plant(past, "n1_1", "c1_1:Y", MUX2I_MAX_FF - base + 0.01)
    assert _named(rules.violators(past, tmp_path / "past_run", "tt"), "c1_1/Y", "max_capacitance")
    inside = _copy(tmp_path / "inside")
    _plant(inside, "n1_1", "c1_1:Y", MUX2I_MAX_FF - base - 0.01)
    assert not _named(rules.violators(inside, tmp_path / "inside_run", "tt"), "c1_1/Y", "max_capacitance")


def test_an_input_slew_just_past_max_transition_is_named_and_one_just_inside_is_not(tmp_path):
    probe = _copy(tmp_path / "probe")
    _transition(probe, "in1", 1.6)
    [found] = _named(rules.violators(probe, tmp_path / "probe_run", "tt"), "c1_1/S", "max_slew")
    assert found.limit == pytest.approx(INPUT_MAX_NS, abs=1e-6)
    added = found.value - 1.6
    assert 0.0 <= added < 0.05

    past = _copy(tmp_path / "past")
    _transition(past, "in1", INPUT_MAX_NS - added + 0.001)
    assert _named(rules.violators(past, tmp_path / "past_run", "tt"), "c1_1/S", "max_slew")
    inside = _copy(tmp_path / "inside")
    _transition(inside, "in1", INPUT_MAX_NS - added - 0.001)
    assert not _named(rules.violators(inside, tmp_path / "inside_run", "tt"), "c1_1/S", "max_slew")


# The six committed cases hold 119 cell stages, so random_mix must bring at least 131 for the
# regression to see 250
SIX_CASE_STAGES = 119


def test_random_mix_brings_the_regression_past_250_cell_stages(tmp_path):
    rows = tables.read(stage_table(RANDOM, tmp_path, "tt"))
    stages = set()
    for row in rows:
        if row["kind"] != "cell":
            continue
        receivers = [other for other in rows if other["path"] == row["path"] and other["kind"] == "net"
                     and other["from_pin"] == row["to_pin"] and other["on_path"] == "1"]
        assert len(receivers) == 1
        stages.add((row["from_pin"], row["from_edge"], receivers[0]["to_pin"]))
    assert len(stages) >= 250 - SIX_CASE_STAGES


# ----------------------------------------------------------------------------
# The report of violators
# ----------------------------------------------------------------------------

REPORT = """\
max slew

Pin                                        Limit        Slew       Slack
------------------------------------------------------------------------
u1/C                                    1.500000    1.500001   -0.000001 (VIOLATED)

max capacitance

Pin                                        Limit         Cap       Slack
------------------------------------------------------------------------
u3/Y                                    0.181284    0.304836   -0.123552 (VIOLATED)
"""


def test_the_report_gives_each_violator_with_its_check():
    found = rules.parse(REPORT, "report")
    assert [(item.pin, item.check) for item in found] == [("u1/C", "max_slew"), ("u3/Y", "max_capacitance")]
    assert found[0].value - found[0].limit == pytest.approx(1e-6, abs=1e-9)
    assert found[1].text() == "u3/Y max_capacitance 304.84 fF past its limit of 181.28 fF"
    assert rules.parse("", "report") == []


# OpenSTA 3.1.0 leaves a capacitance slack within 1 fF out of its violators, so the worst driver
# is also read from a list that gives met pins too, and a met row of the violators fails
def test_the_worst_driver_list_gives_met_and_violated_rows():
    worst = REPORT.replace("1.500001   -0.000001 (VIOLATED)", "1.400000    0.100000 (MET)")
    found = rules.parse(worst, "worst", violators=False)
    assert [(item.pin, item.past) for item in found] == [("u1/C", False), ("u3/Y", True)]
    with pytest.raises(RulesError, match="u1/C is listed as a violator with a slack of 0.1"):
        rules.parse(worst, "report")


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("1.500001", "1.5x0001"), "line 5: 'u1/C .*' is not a row of the report"),
    (REPORT.replace("-0.000001 (VIOLATED)", "0.000001 (VIOLATED)"), r"u1/C has a slack of 1e-06 and is VIOLATED"),
    (REPORT.replace("-0.000001 (VIOLATED)", "-0.000001 (MET)"), r"u1/C has a slack of -1e-06 and is MET"),
    (REPORT.replace("-0.123552", "-0.123555"), r"u3/Y has a slack of -0.123555 and is VIOLATED"),
    ("u1/C 1.5 1.6 -0.1 (VIOLATED)\n", "line 1: .* stands outside a max slew or max capacitance section"),
    ("max slew\nu1/C 1.5 1.6 -0.1 (VIOLATED)\n", "line 2: 'u1/C .*' is not a row of the report"),
])
def test_a_garbled_report_fails_with_its_line(text, message):
    with pytest.raises(RulesError, match=message):
        rules.parse(text, "report")


# ----------------------------------------------------------------------------
# Fix-ups of the generator
# ----------------------------------------------------------------------------

B1 = SLOWEST["a221oi_1"][0]


def _heavy(receivers, ohms=5000.0, farads=60 * FF, **changes):
    """An a221oi_1 on B1 into one heavy line of receivers (inv_1 u2 on to y, further inv_1 loads)."""
    driver, ties = tied_cell("u1", "a221oi_1", B1, "a", "n1")
    instances = [cell("u0", "inv_1", A="a"), driver, cell("u2", "inv_1", A="n1", Y="y"), cell("u9", "inv_1", A="y")]
    instances += [cell(f"u{number}", "inv_1", A="n1") for number in range(3, 3 + receivers - 1)]
    order = tuple(f"u{number}/A" for number in range(3, 3 + receivers - 1)) + ("u2/A",)
    values = dict(name="heavy", inputs={"a": 100 * PS}, ties=ties, outputs={"y": 5 * FF}, line=Line(100.0, 3 * FF),
                  instances=tuple(instances), within_rules=True,
                  lines={"a": Line(50.0, 2 * FF, 2, ("u0/A", "u1/B1")), "n1": Line(ohms, farads, 3, order),
                         "y": Line(100.0, 3 * FF, 2, ("u9/A", "y"))})
    return Case(**(values | changes))


def test_a_heavy_net_of_two_receivers_moves_whole_behind_a_buffer(tmp_path):
    case = _heavy(2)
    generate.write_files(case, tmp_path / "plain" / "heavy", tmp_path / "plain_build")
    with pytest.raises(RulesError, match="u1/Y max_capacitance"):
        rules.check(tmp_path / "plain" / "heavy", tmp_path / "plain_run", "tt")

    fixed, fixes = generate.repair(case, tmp_path / "build")
    assert len(fixes) == 1
    assert fixes[0].startswith("b1 (nand2_1) takes net n1 whole, its driver left with a stub and inv_1 s1, for ")
    assert "u1/Y max_capacitance" in fixes[0]
    assert fixed.lines["n1"] == Line(50.0, 2 * FF, 2, ("b1/A", "s1/A"))
    assert fixed.lines["m1"] == case.lines["n1"]
    assert fixed.ties["t_b1_b"] == 1

    design, _ = generate.write_files(fixed, tmp_path / "case" / "heavy", tmp_path / "case_build")
    assert design.instances["b1"] == ("sky130_fd_sc_hd__nand2_1", {"A": "n1", "B": "t_b1_b", "Y": "m1"})
    assert rules.violators(tmp_path / "case" / "heavy", tmp_path / "run", "tt") == []


def test_a_heavy_net_of_four_receivers_is_split_behind_a_buffer(tmp_path):
    fixed, fixes = generate.repair(_heavy(4), tmp_path / "build")
    assert fixes[0].startswith("b1 (nand2_1) takes 2 of the 4 receivers of net n1, for ")
    assert fixed.lines["n1"].order == ("u3/A", "u4/A", "b1/A")
    assert fixed.lines["m1"].order == ("u5/A", "u2/A")
    assert fixed.lines["n1"].ohms == pytest.approx(2500.0, abs=1e-9)
    assert fixed.lines["n1"].farads == pytest.approx(30 * FF, abs=1e-3 * FF)
    assert rules.violators(_written(fixed, tmp_path), tmp_path / "run", "tt") == []


def test_an_output_port_on_the_far_part_keeps_the_net_name(tmp_path):
    driver, ties = tied_cell("u1", "a221oi_1", B1, "a", "y")
    case = _heavy(2, ties=ties, instances=(cell("u0", "inv_1", A="a"), driver, cell("u3", "inv_1", A="y")),
                  lines={"a": Line(50.0, 2 * FF, 2, ("u0/A", "u1/B1")), "y": Line(5000.0, 60 * FF, 3, ("u3/A", "y"))})
    design, _ = generate.write_files(case, tmp_path / "case" / "heavy", tmp_path / "build")
    fixed, text = generate.fix(case, design, "y", 1)
    assert text == "b1 (nand2_1) takes net y whole, its driver left with a stub and inv_1 s1"
    assert fixed.lines["y"] == case.lines["y"]
    assert fixed.lines["m1"].order == ("b1/A", "s1/A")
    pins = {instance.name: instance.pins for instance in fixed.instances}
    assert pins["u1"]["Y"] == "m1" and pins["b1"] == {"A": "m1", "B": "t_b1_b", "Y": "y"}


def _written(case, tmp_path):
    generate.write_files(case, tmp_path / "written" / case.name, tmp_path / "written_build")
    return tmp_path / "written" / case.name


def test_a_line_that_does_not_order_its_receivers_fails(tmp_path):
    case = _heavy(2)
    design, _ = generate.write_files(case, tmp_path / "case" / "heavy", tmp_path / "build")
    broken = _heavy(2, lines=case.lines | {"n1": Line(5000.0, 60 * FF, 3, ("u2/A",))})
    with pytest.raises(RulesError, match=r"the line of net n1 does not order its receivers \['u2/A', 'u3/A'\]"):
        generate.fix(broken, design, "n1", 1)


def test_a_case_that_fix_ups_cannot_bring_within_the_limits_fails_with_its_pins(tmp_path, monkeypatch):
    monkeypatch.setattr(generate, "MAX_PASSES", 2)
    case = _heavy(2, inputs={"a": 1600 * PS})
    with pytest.raises(RulesError, match=r"remain after 2 passes of fix-ups: .*/A max_slew 1\.6\d* ns"):
        generate.repair(case, tmp_path / "build")


# ----------------------------------------------------------------------------
# The draw
# ----------------------------------------------------------------------------

def test_the_draw_is_fixed_by_its_seed_and_holds_only_the_characterised_cells():
    drawn = random_mix()
    assert drawn == random_mix() == CASES["random_mix"]
    assert random_mix(seed=30) != drawn
    assert len(drawn.instances) >= 40
    assert {instance.cell for instance in drawn.instances} == CELLS
    assert drawn.within_rules


def test_every_drawn_line_lies_in_the_ranges_of_the_other_cases():
    for name, line in random_mix().lines.items():
        assert RANDOM_OHMS[0] <= line.ohms <= RANDOM_OHMS[1], name
        assert RANDOM_FARADS[0] <= line.farads <= RANDOM_FARADS[1], name
        assert len(line.order) >= 2, name


def test_every_drawn_side_pin_is_tied_to_its_listed_state():
    drawn = random_mix()
    for instance in drawn.instances:
        cell_name = instance.cell.removeprefix("sky130_fd_sc_hd__")
        tied = {pin: drawn.ties[net] for pin, net in instance.pins.items() if net in drawn.ties}
        switching = [pin for pin, net in instance.pins.items() if net not in drawn.ties
                     and pin in {arc[0] for arc in SLOWEST[cell_name]}]
        assert len(switching) == 1, instance.name
        assert (switching[0], tied) in [(pin, side) for pin, _, side in SLOWEST[cell_name]], instance.name
