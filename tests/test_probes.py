# ----------------------------------------------------------------------------
# test_probes.py    Refinement and unseen checks on analytic tables
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from chops.characterise import grid
from chops.characterise.cell import Characteriser
from chops.characterise.sidestates import NEGATIVE, SideState

# Axes of unequal length, in ns and pF
SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.005, 0.02, 0.08]


class Analytic(Characteriser):
    """Characteriser whose runs are read from functions of the point, with no ngspice."""

    def __init__(self, states, surface):
        self.groups = {}
        for state in states:
            self.groups.setdefault((state.pin, state.output, state.sense), []).append(state)
        self.axes = {(state.pin, state.output): (list(SLEWS), list(LOADS)) for state in states}
        self.header = SimpleNamespace(time_scale=1e-9)
        self.surface = surface
        self.results = {}
        self.runs = []

    def simulate(self, points, name):
        new = [point for point in points if point not in self.results]
        self.runs.append((name, new))
        for point in new:
            self.results[point] = self.surface(point)


def _state(side=()):
    return SideState("A1", "Y", NEGATIVE, side)


def _bilinear_surface(point):
    # Exact under bilinear interpolation, and unlike itself with slew and load swapped
    s, l = point.slew, point.load
    rise = point.output_edge == "rise"
    return {"delay": 0.02 + 0.3 * s + 4.0 * l + 2.0 * s * l + (0.005 if rise else 0.0),
            "slew": 0.01 + 0.5 * s + 6.0 * l + (0.003 if rise else 0.0)}


def _unseen_places(slews, loads):
    return [(None, s, l, nodes) for s, l, nodes in grid.unseen_points(slews, loads)]


def test_probe_reads_the_table_at_its_own_slew_and_load():
    characteriser = Analytic([_state()], _bilinear_surface)
    characteriser.simulate(characteriser.grid_points(), "grid0")
    needed, checks = characteriser.probes(_unseen_places)
    assert len(checks) == 2 * (len(SLEWS) - 1) * (len(LOADS) - 1)
    for _, _, _, points, (delay, slew) in checks:
        expected = _bilinear_surface(points[0])
        assert delay == pytest.approx(expected["delay"], abs=1e-9)
        assert slew == pytest.approx(expected["slew"], abs=1e-9)
    assert {(p.slew, p.load) for p in needed} == {(s, l) for s, l, _ in grid.unseen_points(SLEWS, LOADS)}


def test_unseen_rows_of_an_exact_table_have_no_error():
    characteriser = Analytic([_state()], _bilinear_surface)
    characteriser.simulate(characteriser.grid_points(), "grid0")
    rows = characteriser.unseen()
    assert len(rows) == 2 * (len(SLEWS) - 1) * (len(LOADS) - 1)
    assert max(row["excess"] for row in rows) < 1e-6


def _curved_in_slew(point):
    # 0.5 s^2 misses the bound between 0.1 and 0.5 ns of slew and is linear in load
    s, l = point.slew, point.load
    return {"delay": 0.02 + 0.5 * s * s + 4.0 * l, "slew": 0.01 + 0.5 * s + 6.0 * l}


def test_refinement_splits_only_the_curved_slew_intervals():
    characteriser = Analytic([_state()], _curved_in_slew)
    characteriser.simulate(characteriser.grid_points(), "grid0")
    log = characteriser.refine()
    assert log[0]["split"] == {"A1->Y slew": [1]}
    slews, loads = characteriser.axes["A1", "Y"]
    assert loads == LOADS
    assert slews == pytest.approx([0.01, 0.1, 0.2, 0.3, 0.4, 0.5], abs=1e-12)
    assert log[-1]["split"] == {}
    rows = characteriser.unseen()
    assert max(row["excess"] for row in rows) < 0.75


@pytest.mark.parametrize("reverse", [False, True])
def test_probe_runs_the_delay_winner_and_the_slew_winner(reverse):
    slow, sharp = _state((("A2", 0),)), _state((("A2", 1),))

    def surface(point):
        base = _bilinear_surface(point)
        if point.side == slow.side:
            return {"delay": base["delay"] + 0.004, "slew": base["slew"]}
        return {"delay": base["delay"], "slew": base["slew"] + 0.006}

    states = [sharp, slow] if reverse else [slow, sharp]
    characteriser = Analytic(states, surface)
    characteriser.simulate(characteriser.grid_points(), "grid0")
    rows = characteriser.unseen()
    for row in rows:
        assert row["states"] == ["A2=0", "A2=1"]
        point = SimpleNamespace(slew=row["slew"], load=row["load"], output_edge=row["edge"])
        assert row["delay_direct"] == pytest.approx(_bilinear_surface(point)["delay"] + 0.004, abs=1e-9)
        assert row["slew_direct"] == pytest.approx(_bilinear_surface(point)["slew"] + 0.006, abs=1e-9)
        assert row["excess"] < 1e-6
