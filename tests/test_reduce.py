# ----------------------------------------------------------------------------
# test_reduce.py    Reducer and tree solution against closed forms
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from chops.characterise.record import Driver
from chops.reduce import ceff, solve
from chops.reduce.tree import ReduceError, downstream, moments, pi_model

FF = 1e-15
PS = 1e-12
VDD = 1.8


# y2 is in F s and y3 in F s^2, so they are held to a millionth of fF ps and fF ps^2
def test_moments_and_pi_of_one_resistance_and_capacitance():
    r, c = 1200.0, 7 * FF
    y1, y2, y3 = moments([-1, 0], [0.0, r], [0.0, c])
    assert y1 == pytest.approx(c, abs=1e-6 * FF)
    assert y2 == pytest.approx(-r * c * c, abs=1e-6 * FF * PS)
    assert y3 == pytest.approx(r * r * c ** 3, abs=1e-6 * FF * PS ** 2)
    c1, r_pi, c2 = pi_model(y1, y2, y3)
    assert c1 == pytest.approx(0.0, abs=1e-6 * FF)
    assert c2 == pytest.approx(c, abs=1e-6 * FF)
    assert r_pi == pytest.approx(r, abs=1e-6)


# Driver node 0 with 1 fF, R1 = 100 Ohm to node 1 with 2 fF, R2 = 300 Ohm to node 2 with 5 fF
R1, R2, C0, C1, C2 = 100.0, 300.0, 1 * FF, 2 * FF, 5 * FF


def test_moments_and_pi_of_a_two_segment_line():
    y1, y2, y3 = moments([-1, 0, 1], [0.0, R1, R2], [C0, C1, C2])
    # Worked out: the far segment seen through R2 is (C2, -R2 C2^2, R2^2 C2^3); node 1 adds C1; R1 then
    # gives y2 - R1 y1^2 and y3 - 2 R1 y1 y2 + R1^2 y1^3; node 0 adds C0
    a1, a2, a3 = C1 + C2, -R2 * C2 ** 2, R2 ** 2 * C2 ** 3
    expected = (C0 + a1, a2 - R1 * a1 ** 2, a3 - 2 * R1 * a1 * a2 + R1 ** 2 * a1 ** 3)
    assert y1 == pytest.approx(expected[0], abs=1e-6 * FF)
    assert y2 == pytest.approx(expected[1], abs=1e-6 * FF * PS)
    assert y3 == pytest.approx(expected[2], abs=1e-6 * FF * PS ** 2)
    near, r_pi, far = pi_model(y1, y2, y3)
    assert far == pytest.approx(expected[1] ** 2 / expected[2], abs=1e-6 * FF)
    assert near == pytest.approx(expected[0] - far, abs=1e-6 * FF)
    assert r_pi == pytest.approx(-expected[2] ** 2 / expected[1] ** 3, abs=1e-6)
    # Near and far differ here, so a swap shows: 1 fF plus what R hides, against most of the line
    assert near + far == pytest.approx(8 * FF, abs=1e-6 * FF) and far > 2 * near


def test_pi_of_a_tree_without_resistance():
    assert pi_model(6 * FF, 0.0, 0.0) == (6 * FF, 0.0, 0.0)
    with pytest.raises(ReduceError, match="has no pi model"):
        pi_model(0.0, 0.0, 0.0)


def test_moments_of_a_tree_given_out_of_order_fail():
    with pytest.raises(ReduceError, match="comes before its parent"):
        moments([-1, 2, 0], [0.0, 10.0, 10.0], [FF, FF, FF])


def test_downstream_capacitance_holds_every_subtree():
    assert downstream([-1, 0, 1], [1, 2, 3]).tolist() == [6, 5, 3]
    assert downstream([-1, 0, 0, 1], [1, 2, 4, 8]).tolist() == [15, 10, 4, 8]


def test_elmore_of_a_two_segment_line():
    below = downstream([-1, 0, 1], [C0, C1, C2])
    elmore = R1 * below[1] + R2 * below[2]
    assert elmore == pytest.approx(R1 * (C1 + C2) + R2 * C2, abs=1e-6 * PS)


# ----------------------------------------------------------------------------
# The tree solution against closed forms
# ----------------------------------------------------------------------------

def _resistor(ohms):
    return [solve.Band(math.inf, 1.0 / ohms, VDD / ohms)]


def test_constant_current_into_one_capacitor():
    drive = solve.Drive(np.array([0.0, 1000 * PS]), np.array([20e-6]), _resistor(1e3), VDD)
    level = 0.9
    result = solve.simulate([-1], [0.0], lambda _: np.array([10 * FF]), drive, [(0, level)])
    assert result.crossings[(0, level)] == pytest.approx(level * 10 * FF / 20e-6, abs=0.001 * PS)
    assert result.charge_at[(0, level)] == pytest.approx(level * 10 * FF, abs=1e-6 * FF)


def test_resistance_to_the_rail_after_the_current():
    # 10 fF charged to 0.36 V by 36 uA over 100 ps, then 5 kOhm to 1.8 V: v = 1.8 - 1.44 exp(-t / RC)
    drive = solve.Drive(np.array([0.0, 100 * PS]), np.array([7.2e-6 * 5]), _resistor(5e3), VDD)
    result = solve.simulate([-1], [0.0], lambda _: np.array([10 * FF]), drive, [(0, 1.44)])
    expected = 100 * PS + 5e3 * 10 * FF * math.log(1.44 / 0.36)
    assert result.crossings[(0, 1.44)] == pytest.approx(expected, abs=0.001 * PS)


def test_far_node_of_a_resistive_line_under_a_constant_current():
    # Node 1 behind R from node 0, equal capacitors: v1 = I t / 2C - I R / 4 (1 - exp(-2 t / RC))
    r, c, i = 2e3, 10 * FF, 30e-6
    drive = solve.Drive(np.array([0.0, 400 * PS]), np.array([i]), _resistor(1e3), VDD)
    level = 0.5
    result = solve.simulate([-1, 0], [0.0, r], lambda _: np.array([c, c]), drive, [(1, level)])

    def far(t):
        return i * t / (2 * c) - i * r / 4 * (1 - math.exp(-2 * t / (r * c)))
    from scipy.optimize import brentq
    assert result.crossings[(1, level)] == pytest.approx(brentq(lambda t: far(t) - level, 0, 400 * PS),
                                                         abs=0.001 * PS)


def test_current_against_the_pin_voltage_band_by_band():
    # 30 uA up to 0.9 V, then 30 uA falling linearly to 10 uA at 1.35 V, into 10 fF: the second band
    # is 30 uA - g (v - 0.9) with g = 20 uA / 0.45 V, so v reaches 1.2 V after RC ln(30 / (30 - 20 * 0.3 / 0.45))
    g = 20e-6 / 0.45
    bands = [solve.Band(0.9, 0.0, 30e-6), solve.Band(math.inf, g, 30e-6 + g * 0.9)]
    drive = solve.Drive(np.array([0.0, 1 * PS]), np.array([0.0]), bands, VDD)
    result = solve.simulate([-1], [0.0], lambda _: np.array([10 * FF]), drive, [(0, 0.9), (0, 1.2)])
    first = 1 * PS + 0.9 * 10 * FF / 30e-6
    assert result.crossings[(0, 0.9)] == pytest.approx(first, abs=0.001 * PS)
    expected = first + 10 * FF / g * math.log(30e-6 / (30e-6 - g * 0.3))
    assert result.crossings[(0, 1.2)] == pytest.approx(expected, abs=0.001 * PS)


def test_a_stiff_net_is_stepped_by_its_slowest_time_constant():
    # 1 fF at the pin behind 1 kOhm to the rail, 1 MOhm on to 1 pF: the time constants part by six
    # decades. Node 1 follows the two-pole step 1 - (s2 exp(s1 t) - s1 exp(s2 t)) / (s2 - s1) from 1 ps.
    g_drive, g_wire, c_pin, c_far = 1e-3, 1e-6, 1 * FF, 1000 * FF
    drive = solve.Drive(np.array([0.0, 1 * PS]), np.array([0.0]), _resistor(1e3), VDD)
    result = solve.simulate([-1, 0], [0.0, 1.0 / g_wire], lambda _: np.array([c_pin, c_far]), drive, [(1, 0.9)])

    b, c = c_pin * g_wire + c_far * (g_drive + g_wire), g_drive * g_wire
    root = math.sqrt(b * b - 4 * c_pin * c_far * c)
    s1, s2 = (-b + root) / (2 * c_pin * c_far), (-b - root) / (2 * c_pin * c_far)

    def far(t):
        return VDD * (1 - (s2 * math.exp(s1 * t) - s1 * math.exp(s2 * t)) / (s2 - s1))
    from scipy.optimize import brentq
    expected = 1 * PS + brentq(lambda t: far(t) - 0.9, 0.0, 1e-5, xtol=1e-18)
    assert expected == pytest.approx(693.8e-9, abs=0.1e-9)
    assert result.crossings[(1, 0.9)] == pytest.approx(expected, abs=0.001 * PS)


def test_a_level_never_reached_fails_by_name():
    drive = solve.Drive(np.array([0.0, 10 * PS]), np.array([1e-6]), _resistor(1e3), VDD)
    with pytest.raises(ReduceError, match="r9: node 0 never reaches 2 V"):
        solve.simulate([-1], [0.0], lambda _: np.array([10 * FF]), drive, [(0, 2.0)], name="r9")


def test_a_load_switches_its_capacitance_at_its_level():
    # 10 fF until 0.9 V then 20 fF, under 20 uA: 0.9 V at 450 ps, then 0.9 V more takes 900 ps
    drive = solve.Drive(np.array([0.0, 5000 * PS]), np.array([20e-6]), _resistor(1e3), VDD)
    caps = {frozenset(): np.array([10 * FF]), frozenset({"u2/A"}): np.array([20 * FF])}
    result = solve.simulate([-1], [0.0], lambda switched: caps[switched], drive, [(0, 1.35)],
                            switching=[("u2/A", 0, 0.9)])
    assert result.crossings[(0, 1.35)] == pytest.approx(450 * PS + 0.45 * 20 * FF / 20e-6, abs=0.001 * PS)


# ----------------------------------------------------------------------------
# Ceff
# ----------------------------------------------------------------------------

SLEWS = [0.01, 0.2, 1.5]
LOADS = [0.001, 0.02, 0.2]
SHARES = [round(0.05 * k, 2) for k in range(1, 20)]


def _lumped_driver(ohms=4e3):
    """A driver that charges a lumped load through a resistance after a delay that grows with slew:
    crossing k at t0(s) + R C ln(1 / (1 - share)). Linear in load, so bilinear interpolation is exact."""
    def crossing(s, l, share):
        return 0.004 + 0.1 * s + ohms * l * 1e-12 * math.log(1 / (1 - share)) / 1e-9
    table = [[[crossing(s, l, share) for share in SHARES] for l in LOADS] for s in SLEWS]
    return Driver("test driver", SHARES, SLEWS, LOADS, table, VDD, 1e-9, 1e-12)


def _levels():
    return ceff.Levels(output=0.5 * VDD, input=0.5 * VDD, lower=0.2 * VDD, upper=0.8 * VDD, derate=1.0)


def test_ceff_of_a_lumped_capacitor_is_the_capacitor():
    found, updates = ceff.effective(([-1], np.array([0.0])), np.array([13 * FF]), _lumped_driver(), 100 * PS,
                                    _levels(), VDD, "lumped")
    assert found == pytest.approx(13 * FF, abs=0.001 * FF)


def test_ceff_of_a_shielded_load_lies_below_the_total():
    network = ([-1, 0], np.array([0.0, 5e3]))
    caps = np.array([5 * FF, 40 * FF])
    found, updates = ceff.effective(network, caps, _lumped_driver(ohms=2e3), 100 * PS, _levels(), VDD, "line")
    assert 5 * FF < found < 0.9 * 45 * FF and updates <= 30
    # At the fixed point the lumped load crosses the threshold when the tree's driver pin does
    assert ceff.next_load(network, caps, _lumped_driver(ohms=2e3), 100 * PS, found, _levels(), VDD,
                          "line") == pytest.approx(found, abs=0.001 * FF)


def test_ceff_that_does_not_converge_fails_by_name(monkeypatch):
    loads = []

    def diverging(network, caps, driver, slew, load, levels, vdd, name):
        loads.append(load)
        return 1.5 * load + 1 * FF

    monkeypatch.setattr(ceff, "next_load", diverging)
    with pytest.raises(ceff.CeffError, match="r9 u1 C: Ceff does not converge after 30 updates"):
        ceff.effective(([-1], np.array([0.0])), np.array([13 * FF]), _lumped_driver(), 100 * PS, _levels(),
                       VDD, "r9 u1 C")
    assert len(loads) == ceff.MAX_UPDATES == 30


def test_slew_or_ceff_past_the_table_fails_by_name():
    table = ceff.Table(SLEWS, LOADS, [[0.0] * 3] * 3, [[0.0] * 3] * 3, 1e-9, 1e-12)
    table.inside("ok", 0.5e-9, 0.1e-12)
    with pytest.raises(ceff.CeffError, match=r"u1 C: Ceff 0.0005 pF lies past the table \(0.001 to 0.2\)"):
        table.inside("u1 C", 0.5e-9, 0.5 * FF)
    with pytest.raises(ceff.CeffError, match=r"u1 C: input slew 1.6 ns lies past the table"):
        table.inside("u1 C", 1.6e-9, 10 * FF)

    # A measured slew may pass the last index point by 0.1 %, no more
    table.inside("u1 C", slew=1.5014e-9)
    with pytest.raises(ceff.CeffError, match=r"input slew 1.5016 ns lies past the table"):
        table.inside("u1 C", slew=1.5016e-9)
