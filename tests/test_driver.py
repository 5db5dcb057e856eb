# ----------------------------------------------------------------------------
# test_driver.py    Driver waveform crossings, their record and the receiver reader
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from chops.characterise.record import Driver, Receiver, RecordError
from chops.spice import measure, runner

VDD = 1.8
R = 2e3
C = 30e-15
TAU = R * C
RAMP = 80e-12
START = 20e-12

DECK = f"""\
* ramp into rc, falling
Vin in 0 pwl(0 {VDD} {START:.6e} {VDD} {START + RAMP:.6e} 0)
R1 in out {R:g}
C1 out 0 {C:.6e} ic={VDD}
.ic v(out)={VDD}
.options reltol=1e-4 abstol=1e-15 vntol=1e-7
.control
set wr_singlescale
set wr_vecnames
tran 0.05p 900p 0 0.05p uic
wrdata rc.dat v(in) v(out)
echo chops-done
.endc
.end
"""


def _fallen(t):
    """Share of the swing that the RC output has travelled at t."""
    s = t - START
    if s <= 0:
        return 0.0
    if s < RAMP:
        return (s - TAU * (1 - math.exp(-s / TAU))) / RAMP
    return 1 - TAU / RAMP * (1 - math.exp(-RAMP / TAU)) * math.exp(-(s - RAMP) / TAU)


# The input's 55 % falling threshold is the reference, unequal to the 50 % midpoint so that an
# offset shows; 0.1 ps is under 0.3 % of the shortest crossing time here
def test_crossings_of_a_ramp_into_rc_against_the_analytic_response(tmp_path):
    runner.run(DECK, tmp_path, "rc_fall")
    waveform = measure.read_wrdata(tmp_path / "rc.dat")
    reference = START + (1 - 0.55) * RAMP
    times = measure.swing_crossings(waveform["time"], waveform["v(out)"], "fall", VDD, reference)
    expected = [brentq(lambda t: _fallen(t) - share, START, START + RAMP + 60 * TAU, xtol=1e-18) - reference
                for share in measure.SHARES]
    assert times == pytest.approx(expected, abs=0.1e-12)
    assert len(times) == 19 and measure.SHARES[0] == 0.05 and measure.SHARES[-1] == 0.95


def test_a_waveform_that_starts_inside_the_swing_and_dips_fails():
    time = np.linspace(0, 10e-12, 11)
    voltage = np.array([0.07, 0.2, 0.02, 0.5, 0.8, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]) * VDD
    with pytest.raises(measure.MeasureError, match="crosses 10% of the swing no later than the share before it"):
        measure.swing_crossings(time, voltage, "rise", VDD, 0.0, shares=(0.05, 0.1, 0.5))
    short = np.array([0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9])
    with pytest.raises(measure.MeasureError, match="never crosses 0.99 V"):
        measure.swing_crossings(time, short, "rise", VDD, 0.0)


# ----------------------------------------------------------------------------
# Record: a 3 by 3 grid whose crossing times are a + b s + c l + d s l per share, which bilinear
# interpolation reproduces exactly, and every corner of which differs
# ----------------------------------------------------------------------------

SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.05]
SHARES = [0.05, 0.5, 0.95]


def _time(s, l, k):
    return 0.004 + 0.011 * k + 0.003 * k * k + 0.3 * s * (1 + k) + 2.0 * l * (1 + 0.5 * k) + 5.0 * s * l


def _grid():
    return [[[_time(s, l, k) for k in range(len(SHARES))] for l in LOADS] for s in SLEWS]


def _driver(crossings=None):
    return Driver("inv_1 A->Y [-] rise", SHARES, SLEWS, LOADS, _grid() if crossings is None else crossings,
                  VDD, 1e-9, 1e-12)


def test_corners_all_differ():
    corners = {_time(s, l, k) for s in (SLEWS[0], SLEWS[-1]) for l in (LOADS[0], LOADS[-1]) for k in range(3)}
    assert len(corners) == 12


@pytest.mark.parametrize("slew, load", [(0.3, 0.03), (0.07, 0.004), (0.42, 0.002)])
def test_driver_crossings_off_the_grid(slew, load):
    times = _driver().crossings(slew * 1e-9, load * 1e-12)
    assert times == pytest.approx([_time(slew, load, k) * 1e-9 for k in range(3)], abs=1e-16)


def test_driver_current_is_the_load_over_the_time_between_crossings():
    slew, load = 0.3, 0.03
    times, current = _driver().current(slew * 1e-9, load * 1e-12)
    expected = [load * 1e-12 * (b - a) * VDD / ((_time(slew, load, k + 1) - _time(slew, load, k)) * 1e-9)
                for k, (a, b) in enumerate(zip(SHARES, SHARES[1:]))]
    assert current == pytest.approx(expected, rel=1e-9, abs=1e-12)
    assert current[0] != pytest.approx(current[1], rel=0.01, abs=1e-12)


def test_missing_crossing_fails_by_name():
    grid = _grid()
    grid[2][1] = grid[2][1][:2]
    with pytest.raises(RecordError, match=r"inv_1 A->Y \[-\] rise at slew 0.5 load 0.01: a crossing is missing"):
        _driver(grid)


def test_non_increasing_crossing_fails_by_name():
    grid = _grid()
    grid[0][2][2] = grid[0][2][1]
    with pytest.raises(RecordError, match=r"at slew 0.01 load 0.05: the 95% crossing does not come after"):
        _driver(grid)


def test_no_waveform_fails_by_name():
    with pytest.raises(RecordError, match=r"inv_1 A->Y \[-\] rise has no driver waveform"):
        Driver("inv_1 A->Y [-] rise", SHARES, SLEWS, LOADS, None, VDD, 1e-9, 1e-12)


# ----------------------------------------------------------------------------
# Receiver reader
# ----------------------------------------------------------------------------

INDEX = [0.01, 0.1, 1.5]
RECEIVER = {"index_1": INDEX,
            "receiver_capacitance1_rise": [0.00186, 0.00192, 0.00205],
            "receiver_capacitance1_fall": [0.00160, 0.00163, 0.00165],
            "settled_capacitance2_rise": [0.00225, 0.00220, 0.00207],
            "settled_capacitance2_fall": [0.00251, 0.00248, 0.00246]}


def test_receiver_off_the_index_points_and_in_the_last_interval():
    receiver = Receiver("inv_1 pin A", RECEIVER, 1e-9, 1e-12)
    assert receiver.first("rise", 0.8e-9) == pytest.approx((0.00192 + 0.5 * 0.00013) * 1e-12, abs=1e-21)
    assert receiver.first("fall", 0.8e-9) == pytest.approx((0.00163 + 0.5 * 0.00002) * 1e-12, abs=1e-21)
    assert receiver.second("fall", 0.055e-9) == pytest.approx((0.00251 - 0.5 * 0.00003) * 1e-12, abs=1e-21)


def test_receiver_outside_its_index_extends_the_end_interval():
    receiver = Receiver("inv_1 pin A", RECEIVER, 1e-9, 1e-12)
    assert receiver.first("rise", 2.2e-9) == pytest.approx((0.00205 + 0.7 / 1.4 * 0.00013) * 1e-12, abs=1e-21)
    assert receiver.second("rise", 0.0e-9) == pytest.approx((0.00225 + 0.01 / 0.09 * 0.00005) * 1e-12, abs=1e-21)


def test_receiver_without_a_table_fails_by_name():
    with pytest.raises(RecordError, match="nand2_1 pin B has no receiver capacitance"):
        Receiver("nand2_1 pin B", None, 1e-9, 1e-12)
    partial = {key: value for key, value in RECEIVER.items() if key != "settled_capacitance2_fall"}
    with pytest.raises(RecordError, match="inv_1 pin A: settled_capacitance2_fall is missing"):
        Receiver("inv_1 pin A", partial, 1e-9, 1e-12)


def test_receiver_slew_that_is_not_a_slew_fails_by_name():
    receiver = Receiver("inv_1 pin A", RECEIVER, 1e-9, 1e-12)
    with pytest.raises(RecordError, match=r"inv_1 pin A: input slew nan s is not a slew"):
        receiver.first("rise", float("nan"))
