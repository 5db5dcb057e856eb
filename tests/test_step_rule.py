# ----------------------------------------------------------------------------
# test_step_rule.py    Per-point step against a tenth of it
# ----------------------------------------------------------------------------

import pytest

from chops import kit
from chops.characterise.sidestates import DISABLE, ENABLE
from chops.characterise.sweep import Point, Setup, halt, simulate, timing
from chops.liberty.reader import read_cells, read_header
from chops.spice import measure

LIMIT_NS = 0.5e-3


def _inv_1():
    liberty = kit.kit_liberty("tt")
    cell = kit.full_name("inv_1")
    info = read_cells(liberty, [cell])[cell]
    setup = Setup(cell, "tt", read_header(liberty), ["A"], kit.subckt_ports(cell), info.tables)
    return setup, info.index["A", "Y"]


def test_inv_1_corners_at_a_tenth_of_the_step(tmp_path):
    setup, (slews, loads) = _inv_1()

    # Fastest and slowest grid corners, both edges
    points = []
    for slew, load in ((slews[0], loads[0]), (slews[-1], loads[-1])):
        points.append(Point("A", "Y", (), "rise", "fall", slew, load))
        points.append(Point("A", "Y", (), "fall", "rise", slew, load))

    chosen = simulate({"setup": setup, "points": points, "folder": str(tmp_path / "chosen"),
                       "name": "chosen"})
    fine = simulate({"setup": setup, "points": points, "folder": str(tmp_path / "fine"),
                     "name": "fine", "step_scale": 0.1})
    for point, coarse, reference in zip(points, chosen, fine):
        assert abs(coarse["delay"] - reference["delay"]) <= LIMIT_NS, point.label
        assert abs(coarse["slew"] - reference["slew"]) <= LIMIT_NS, point.label


def test_halted_transients_keep_every_figure(tmp_path):
    """A point's transient ends once its inputs rest at a rail and its output is 97 % of the way
    over; the figures must equal those of the run to its full stop time."""
    setup, (slews, loads) = _inv_1()
    points = []
    for slew, load in ((slews[0], loads[0]), (slews[-1], loads[0]), (slews[-1], loads[-1])):
        points.append(Point("A", "Y", (), "rise", "fall", slew, load))
        points.append(Point("A", "Y", (), "fall", "rise", slew, load))

    alone = [(point,) for point in points]
    halted = simulate({"setup": setup, "points": points, "groups": alone, "folder": str(tmp_path / "halted"),
                       "name": "halted"})
    full = simulate({"setup": setup, "points": points, "groups": alone, "folder": str(tmp_path / "full"),
                     "name": "full", "halting": False})
    for point, short, reference in zip(points, halted, full):
        assert abs(short["delay"] - reference["delay"]) <= 1e-6, point.label
        assert abs(short["slew"] - reference["slew"]) <= 1e-6, point.label
        waveform = measure.read_wrdata(tmp_path / "halted" / f"group_{points.index(point):04d}.dat")
        assert waveform["time"][-1] < timing(setup, point)[2], point.label


def test_a_release_runs_to_its_stop_time():
    assert halt(Point("TE_B", "Z", (("A", 0),), "rise", "rise", 0.1, 0.01, DISABLE)) is None
    assert halt(Point("TE_B", "Z", (("A", 1),), "fall", "rise", 0.1, 0.01, ENABLE)) == "halt_rise"
    assert halt(Point("A", "Y", (), "rise", "fall", 0.1, 0.01)) == "halt_fall"


# ----------------------------------------------------------------------------
# buf_12, the strongest cell of the library
# ----------------------------------------------------------------------------

def _buf_12():
    liberty = kit.kit_liberty("tt")
    cell = kit.full_name("buf_12")
    info = read_cells(liberty, [cell])[cell]
    setup = Setup(cell, "tt", read_header(liberty), ["A"], kit.subckt_ports(cell), info.tables, (), ("X",))
    return setup, info.index["A", "X"]


def test_buf_12_corners_at_a_tenth_of_the_step(tmp_path):
    setup, (slews, loads) = _buf_12()
    points = []
    for slew, load in ((slews[0], loads[0]), (slews[-1], loads[-1])):
        points.append(Point("A", "X", (), "rise", "rise", slew, load))
        points.append(Point("A", "X", (), "fall", "fall", slew, load))

    chosen = simulate({"setup": setup, "points": points, "folder": str(tmp_path / "chosen"), "name": "chosen"})
    fine = simulate({"setup": setup, "points": points, "folder": str(tmp_path / "fine"), "name": "fine",
                     "step_scale": 0.1})
    for point, coarse, reference in zip(points, chosen, fine):
        assert abs(coarse["delay"] - reference["delay"]) <= LIMIT_NS, point.label
        assert abs(coarse["slew"] - reference["slew"]) <= LIMIT_NS, point.label


# An unseen point of buf_12 whose 1.2285 ps step left a 20 ps static lead 2e-17 s short of the
# ramp's first corner, where ngspice gave up on the input source's current
SLIVER = Point("A", "X", (), "fall", "fall", 0.4877371, 0.001774553)


def test_buf_12_point_of_the_sliver_step_runs_from_time_zero(tmp_path):
    setup, _ = _buf_12()
    assert timing(setup, SLIVER)[0] == 0.0
    (found,) = simulate({"setup": setup, "points": [SLIVER], "folder": str(tmp_path), "name": "sliver"})
    assert 0.2 < found["delay"] < 0.3


def test_a_static_lead_before_the_ramp_stops_the_same_point(tmp_path, monkeypatch):
    from chops.characterise import sweep
    from chops.spice.runner import SimulationError

    setup, _ = _buf_12()
    monkeypatch.setattr(sweep, "LEAD", 20e-12)
    with pytest.raises(SimulationError, match="Timestep too small; time = 2e-11"):
        simulate({"setup": setup, "points": [SLIVER], "groups": [(SLIVER,)], "folder": str(tmp_path),
                  "name": "lead"})
