# ----------------------------------------------------------------------------
# test_pin_cap.py    Pin capacitance of a plain capacitor
# ----------------------------------------------------------------------------

import pytest

from chops.characterise import capacitance
from chops.characterise.capacitance import CapPoint


def test_plain_capacitor(tmp_path):
    points = [CapPoint("A", (), edge, ramp=100e-12, stop=400e-12, step=1e-12) for edge in ("rise", "fall")]
    values = capacitance.run("plain_cap", "tt", ["A"], "Cdut A 0 5f", points, 1.8, tmp_path)
    assert values == [pytest.approx(5e-15, abs=0.01e-15)] * 2
