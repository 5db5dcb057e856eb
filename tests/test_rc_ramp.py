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


# Thresholds of the test header: input 40 % and output 60 % on a rising edge, slew 30 to 70 %,
# derate 0.5. A tolerance of 0.05 ps is 0.1 % of the delay and catches any swapped threshold.
def test_rc_ramp(tmp_path, make_header):
    runner.run(DECK, tmp_path, "rc_ramp")
    waveform = measure.read_wrdata(tmp_path / "rc.dat")
    values = measure.arc(waveform, "in", "out", "rise", "rise", make_header(), VDD)

    expected_delay = when(0.6 * VDD) - (START + 0.4 * RAMP)
    assert values["delay"] == pytest.approx(expected_delay, abs=0.05e-12)
    expected_slew = (when(0.7 * VDD) - when(0.3 * VDD)) / 0.5
    assert values["slew"] == pytest.approx(expected_slew, abs=0.05e-12)
    assert values["input_slew"] == pytest.approx(0.4 * RAMP / 0.5, abs=0.05e-12)
