# ----------------------------------------------------------------------------
# test_rc_ramp.py    Ramp into RC against analytic response
# ----------------------------------------------------------------------------

import math

import pytest
from scipy.optimize import brentq

from chops.spice import measure, runner

VDD = 1.8
R = 1e3
C = 50e-15
TAU = R * C
RAMP = 100e-12
START = 20e-12

DECK = f"""\
* ramp into rc
Vin in 0 pwl(0 0 {START:.6e} 0 {START + RAMP:.6e} {VDD})
R1 in out {R:g}
C1 out 0 {C:.6e}
.options reltol=1e-4 abstol=1e-15 vntol=1e-7
.control
set wr_singlescale
set wr_vecnames
tran 0.1p 800p 0 0.1p
wrdata rc.dat v(in) v(out)
echo chops-done
.endc
.end
"""


def response(t):
    s = t - START
    if s <= 0:
        return 0.0
    if s < RAMP:
        return VDD / RAMP * (s - TAU * (1 - math.exp(-s / TAU)))
    return VDD - VDD * TAU / RAMP * (1 - math.exp(-RAMP / TAU)) * math.exp(-(s - RAMP) / TAU)


def when(level):
    return brentq(lambda t: response(t) - level, START, START + RAMP + 50 * TAU, xtol=1e-18)


def test_rc_ramp(tmp_path, make_header):
    runner.run(DECK, tmp_path, "rc_ramp")
    waveform = measure.read_wrdata(tmp_path / "rc.dat")
    time, vin, vout = waveform["time"], waveform["v(in)"], waveform["v(out)"]

    delay = (measure.crossing(time, vout, 0.5 * VDD, "rise", name="out")
             - measure.crossing(time, vin, 0.5 * VDD, "rise", name="in"))
    expected_delay = when(0.5 * VDD) - (START + 0.5 * RAMP)
    assert delay == pytest.approx(expected_delay, rel=0.01)

    slew = measure.slew(time, vout, make_header(20, 80, 1.0), VDD, "rise")
    expected_slew = when(0.8 * VDD) - when(0.2 * VDD)
    assert slew == pytest.approx(expected_slew, rel=0.01)
    assert measure.slew(time, vin, make_header(20, 80, 1.0), VDD, "rise") == pytest.approx(60e-12, rel=0.01)
