# ----------------------------------------------------------------------------
# test_header.py    Liberty header and slew thresholds
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from chops import kit
from chops.kit import KitError
from chops.liberty import reader
from chops.liberty.reader import THRESHOLDS, parse_header
from chops.spice import measure

VDD = 1.8


def ramp(edge, start=100e-12, full=100e-12):
    time = np.linspace(0.0, 400e-12, 4001)
    rising = np.clip((time - start) / full, 0.0, 1.0) * VDD
    return time, rising if edge == "rise" else VDD - rising


def test_fields(make_header):
    header = make_header()
    assert header.name == "test_lib"
    assert header.time_unit == "1ns" and header.time_scale == pytest.approx(1e-9)
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.resistance_unit == "1kohm"
    assert header.leakage_unit == "1nW"
    assert header.capacitance_unit == (1.0, "pf")
    assert header.capacitance_scale == pytest.approx(1e-12)
    assert header.delay_model == "table_lookup"
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (1.8, 25.0, 1.0)
    assert header.operating_conditions == {
        "typical": {"voltage": 1.8, "process": 1.0, "temperature": 25.0}}
    assert header.voltage_map == [("VGND", 0.0), ("VPWR", 1.8)]
    assert header.driver_waveform["template"] == "driver_waveform_template"
    assert header.driver_waveform["name"] == "ramp"
    assert header.driver_waveform["index_1"] == [0.01, 1.5]
    assert header.driver_waveform["index_2"] == [0.0, 0.5, 1.0]
    assert header.driver_waveform["values"] == [[0.0, 0.005, 0.01], [0.0, 0.75, 1.5]]
    assert header.thresholds["input_threshold_pct_rise"] == 50.0
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 30.0
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 70.0
    assert header.slew_derate == 0.5


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_30_70(make_header, edge):
    time, voltage = ramp(edge)
    value = measure.slew(time, voltage, make_header(), VDD, edge)
    assert value == pytest.approx(80e-12, rel=1e-6)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_kit_header(edge):
    header = reader.read_header(kit.kit_liberty("tt"))
    assert header.slew_derate == 1.0
    assert header.slew_span(edge) == pytest.approx(0.6)
    time, voltage = ramp(edge)
    assert measure.slew(time, voltage, header, VDD, edge) == pytest.approx(60e-12, rel=1e-6)


def test_ramp_time(make_header):
    assert make_header().ramp_time(0.06, "rise") == pytest.approx(0.06 * 0.5 / 0.4)
    assert make_header(20, 80, 1.0).ramp_time(0.06, "fall") == pytest.approx(0.1)


@pytest.mark.parametrize("name", THRESHOLDS + ("slew_derate_from_library",))
def test_missing_threshold(header_source, name):
    text = "\n".join(line for line in header_source().splitlines() if name not in line)
    with pytest.raises(KitError, match=name):
        parse_header(text)


def test_garbled_threshold(header_source):
    text = header_source().replace("slew_upper_threshold_pct_rise : 70.0;",
                                   "slew_upper_threshold_pct_rise : abc;")
    assert "abc" in text
    with pytest.raises(KitError, match="slew_upper_threshold_pct_rise"):
        parse_header(text)
