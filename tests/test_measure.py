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
    assert measure.crossing(TIME, WAVE, 0.9, "rise") == pytest.approx(1.4)
    assert measure.crossing(TIME, WAVE, 0.9, "fall") == pytest.approx(4.125)
    assert measure.crossing(TIME, WAVE, 1.65, "rise") == pytest.approx(2.5)


def test_crossing_after():
    time = np.arange(10.0)
    pulses = [0, 1, 0, 0, 1, 1, 0, 0, 0, 0]
    assert measure.crossing(time, pulses, 0.5, "rise") == pytest.approx(0.5)
    assert measure.crossing(time, pulses, 0.5, "rise", after=2.0) == pytest.approx(3.5)
    assert measure.crossing(time, pulses, 0.5, "fall", after=2.0) == pytest.approx(5.5)


def test_crossing_after_same_interval():
    # Crossing at 1.4 lies before after=1.5, inside one sample interval
    with pytest.raises(MeasureError):
        measure.crossing(TIME[:4], WAVE[:4], 0.9, "rise", after=1.5)


def test_never_crosses():
    with pytest.raises(MeasureError, match="node_q"):
        measure.crossing(TIME, WAVE, 2.0, "rise", name="node_q")
    with pytest.raises(MeasureError, match="node_q"):
        measure.crossing(TIME, WAVE, 0.9, "rise", after=3.0, name="node_q")


def test_negative_delay_kept(make_header):
    time = np.linspace(0.0, 400e-12, 4001)
    vin = np.clip((time - 50e-12) / 100e-12, 0.0, 1.0) * 1.8
    vout = 1.8 - np.clip((time - 60e-12) / 40e-12, 0.0, 1.0) * 1.8
    waveform = {"time": time, "v(a)": vin, "v(y)": vout}
    values = measure.arc(waveform, "a", "y", "rise", "fall", make_header(), 1.8)
    assert values["delay"] == pytest.approx(-20e-12, rel=1e-6)
    assert values["slew"] == pytest.approx(0.4 * 40e-12 / 0.5, rel=1e-6)
    assert values["input_slew"] == pytest.approx(80e-12, rel=1e-6)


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
