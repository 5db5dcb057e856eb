# ----------------------------------------------------------------------------
# test_measure.py    Crossings, arcs and waveform files
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from chops.spice import measure
from chops.spice.measure import MeasureError

TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
WAVE = [0.0, 0.5, 1.5, 1.8, 1.0, 0.2, 0.0]


def test_crossing_interpolated():
    assert measure.crossing(TIME, WAVE, 0.9, "rise") == pytest.approx(1.4, abs=1e-9)
    assert measure.crossing(TIME, WAVE, 0.9, "fall") == pytest.approx(4.125, abs=1e-9)
    assert measure.crossing(TIME, WAVE, 1.65, "rise") == pytest.approx(2.5, abs=1e-9)


def test_crossing_after():
    time = np.arange(10.0)
    pulses = [0, 1, 0, 0, 1, 1, 0, 0, 0, 0]
    assert measure.crossing(time, pulses, 0.5, "rise") == pytest.approx(0.5, abs=1e-9)
    assert measure.crossing(time, pulses, 0.5, "rise", after=2.0) == pytest.approx(3.5, abs=1e-9)
    assert measure.crossing(time, pulses, 0.5, "fall", after=2.0) == pytest.approx(5.5, abs=1e-9)


def test_crossing_after_same_interval():
    # Crossing at 1.4 lies before after=1.5, inside one sample interval
    with pytest.raises(MeasureError):
        measure.crossing(TIME[:4], WAVE[:4], 0.9, "rise", after=1.5)


# A sample exactly on the level ends an edge but does not start one
@pytest.mark.parametrize("edge, wave", [("rise", [0.9, 1.8]), ("fall", [0.9, 0.0])])
def test_a_start_on_the_level_is_no_crossing(edge, wave):
    with pytest.raises(MeasureError, match=f"never crosses 0.9 V \\({edge}\\)"):
        measure.crossing([0.0, 1.0], wave, 0.9, edge)


def test_never_crosses():
    with pytest.raises(MeasureError, match="node_q"):
        measure.crossing(TIME, WAVE, 2.0, "rise", name="node_q")
    with pytest.raises(MeasureError, match="node_q"):
        measure.crossing(TIME, WAVE, 0.9, "rise", after=3.0, name="node_q")


PS = 1e-12


def _edges(input_edge, output_edge, final=None):
    """Input ramp of 100 ps from 50 ps and output ramp of 40 ps from 60 ps, full swing."""
    time = np.linspace(0.0, 400e-12, 4001)
    rising_in = np.clip((time - 50e-12) / 100e-12, 0.0, 1.0)
    rising_out = np.clip((time - 60e-12) / 40e-12, 0.0, 1.0)
    vin = 1.8 * (rising_in if input_edge == "rise" else 1.0 - rising_in)
    vout = 1.8 * (rising_out if output_edge == "rise" else 1.0 - rising_out)
    if final is not None:
        start = vout[0]
        vout = start + (vout - start) * (final - start) / (vout[-1] - start)
    return {"time": time, "v(a)": vin, "v(y)": vout}


# Header: input 40 % rise and 55 % fall, output 60 % rise and 45 % fall, slew 30-70 % rise and
# 25-80 % fall, derate 0.5. Expected figures are worked from the ramps above.
@pytest.mark.parametrize("input_edge, output_edge, delay_ps, slew_ps, input_slew_ps", [
    ("rise", "fall", (60 + 0.55 * 40) - (50 + 0.40 * 100), 0.55 * 40 / 0.5, 0.40 * 100 / 0.5),
    ("fall", "rise", (60 + 0.60 * 40) - (50 + 0.45 * 100), 0.40 * 40 / 0.5, 0.55 * 100 / 0.5),
    ("rise", "rise", (60 + 0.60 * 40) - (50 + 0.40 * 100), 0.40 * 40 / 0.5, 0.40 * 100 / 0.5),
    ("fall", "fall", (60 + 0.55 * 40) - (50 + 0.45 * 100), 0.55 * 40 / 0.5, 0.55 * 100 / 0.5),
])
def test_arc_reads_each_threshold(make_header, input_edge, output_edge, delay_ps, slew_ps, input_slew_ps):
    values = measure.arc(_edges(input_edge, output_edge), "a", "y", input_edge, output_edge,
                         make_header(), 1.8)
    assert values["delay"] == pytest.approx(delay_ps * PS, abs=0.01 * PS)
    assert values["slew"] == pytest.approx(slew_ps * PS, abs=0.01 * PS)
    assert values["input_slew"] == pytest.approx(input_slew_ps * PS, abs=0.01 * PS)


def test_negative_delay_kept(make_header):
    values = measure.arc(_edges("rise", "fall"), "a", "y", "rise", "fall", make_header(), 1.8)
    assert values["delay"] == pytest.approx(-8 * PS, abs=0.01 * PS)


# The output must end within 10 % of the swing from its rail
@pytest.mark.parametrize("output_edge, final, settled", [
    ("fall", 0.178, True), ("fall", 0.182, False),
    ("rise", 1.8 - 0.178, True), ("rise", 1.8 - 0.182, False),
])
def test_settle_bound(make_header, output_edge, final, settled):
    input_edge = "rise" if output_edge == "fall" else "fall"
    waveform = _edges(input_edge, output_edge, final)
    if settled:
        measure.arc(waveform, "a", "y", input_edge, output_edge, make_header(), 1.8)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            measure.arc(waveform, "a", "y", input_edge, output_edge, make_header(), 1.8)


def test_crossing_exactly_at_after():
    # The rise through 0.9 falls exactly on the sample at t = 1
    time, wave = [0.0, 1.0, 2.0, 3.0], [0.0, 0.9, 1.8, 1.8]
    assert measure.crossing(time, wave, 0.9, "rise") == 1.0
    assert measure.crossing(time, wave, 0.9, "rise", after=0.999) == 1.0
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.9, "rise", after=1.0)


def test_charge_of_a_constant_current():
    time = np.linspace(0.0, 100e-12, 101)
    current = np.full_like(time, -2e-6)
    assert measure.charge(time, current) == pytest.approx(200e-18, abs=0.01e-18)
    assert measure.charge(time, current, start=20e-12, end=70e-12) == pytest.approx(100e-18, abs=0.01e-18)
    with pytest.raises(MeasureError):
        measure.charge(time, current, start=50.5e-12, end=50.9e-12)


def test_read_wrdata(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(" time v(a)\n 0.0 0.0\n 1e-12 0.9\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(a)"]
    assert data["v(a)"].tolist() == [0.0, 0.9]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0.0 abc\n",
    "time v(a) v(y)\n0.0 1.0\n",
    "time v(a)\n0.0 nan\n",
])
def test_read_wrdata_bad(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.read_wrdata(tmp_path / "absent.dat")


# ----------------------------------------------------------------------------
# Three-state release
# ----------------------------------------------------------------------------

def _released(start_volts, rail, tau=50e-12, off=150e-12):
    """Z held at start_volts until off, then an RC decay towards rail."""
    time = np.linspace(0.0, 600e-12, 60001)
    vin = np.clip((time - 100e-12) / 40e-12, 0.0, 1.0) * 1.8
    vout = np.where(time < off, start_volts, rail + (start_volts - rail) * np.exp(-(time - off) / tau))
    return {"time": time, "v(te)": vin, "v(z)": vout}


# Input 40 % on a rising edge (test header), so TE crosses at 116 ps
@pytest.mark.parametrize("start_volts, rail, edge", [(0.25, 1.8, "rise"), (1.03, 0.0, "fall")])
def test_release_is_timed_to_a_tenth_of_the_swing(make_header, start_volts, rail, edge):
    waveform = _released(start_volts, rail)
    delay = measure.release(waveform, "te", "z", "rise", edge, make_header(), 1.8)
    moved = 0.18 / abs(rail - start_volts)
    expected = 150e-12 - 50e-12 * np.log(1 - moved) - 116e-12
    assert delay == pytest.approx(expected, abs=0.01 * PS)


def test_release_just_short_of_a_tenth_fails(make_header):
    # Z settles 0.179 V from where it started, just short of 10 % of the swing
    waveform = _released(0.25, 0.25 + 0.179)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.release(waveform, "te", "z", "rise", "rise", make_header(), 1.8)
    waveform = _released(0.25, 0.25 + 0.181, tau=5e-12)
    assert measure.release(waveform, "te", "z", "rise", "rise", make_header(), 1.8) > 0


def test_release_from_next_to_the_rail_it_moves_to_fails(make_header):
    with pytest.raises(MeasureError, match="too near the rail"):
        measure.release(_released(1.7, 1.8), "te", "z", "rise", "rise", make_header(), 1.8)
