# ----------------------------------------------------------------------------
# test_step_rule.py    Per-point step against a tenth of it
# ----------------------------------------------------------------------------

from chops import kit
from chops.characterise.sweep import Point, Setup, simulate
from chops.liberty.reader import read_cells, read_header

LIMIT_NS = 0.5e-3


def test_inv_1_corners_at_a_tenth_of_the_step(tmp_path):
    liberty = kit.kit_liberty("tt")
    header = read_header(liberty)
    cell = kit.full_name("inv_1")
    info = read_cells(liberty, [cell])[cell]
    setup = Setup(cell, "tt", header, ["A"], kit.subckt_ports(cell), info.tables)
    slews, loads = info.index["A", "Y"]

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
