# ----------------------------------------------------------------------------
# test_header.py    Liberty header and slew thresholds
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from chops import kit
from chops.kit import KitError
from chops.liberty import reader
from chops.liberty.reader import THRESHOLDS, parse_header
from chops.spice import measure

VDD = 1.8
PS = 1e-12


def ramp(edge, start=100e-12, full=100e-12):
    time = np.linspace(0.0, 400e-12, 4001)
    rising = np.clip((time - start) / full, 0.0, 1.0) * VDD
    return time, rising if edge == "rise" else VDD - rising


def test_fields(make_header):
    header = make_header()
    assert header.name == "test_lib"
    assert header.time_unit == "1ns" and header.time_scale == pytest.approx(1e-9, abs=1e-15)
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.resistance_unit == "1kohm"
    assert header.leakage_unit == "1nW"
    assert header.capacitance_unit == (1.0, "pf")
    assert header.capacitance_scale == pytest.approx(1e-12, abs=1e-18)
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
    assert header.thresholds == {
        "input_threshold_pct_rise": 40.0, "input_threshold_pct_fall": 55.0,
        "output_threshold_pct_rise": 60.0, "output_threshold_pct_fall": 45.0,
        "slew_lower_threshold_pct_rise": 30.0, "slew_lower_threshold_pct_fall": 25.0,
        "slew_upper_threshold_pct_rise": 70.0, "slew_upper_threshold_pct_fall": 80.0,
    }
    assert header.slew_derate == 0.5


def test_scales_of_other_units(header_source):
    text = header_source().replace('"1ns"', '"10ps"').replace('(1.0, "pf")', '(1.0, "ff")')
    header = parse_header(text)
    assert header.time_scale == pytest.approx(10e-12, abs=1e-18)
    assert header.capacitance_scale == pytest.approx(1e-15, abs=1e-21)


# Rise 30 to 70 %, fall 80 to 25 %, derate 0.5, on a 100 ps ramp
@pytest.mark.parametrize("edge, expected_ps", [("rise", 80.0), ("fall", 110.0)])
def test_slew_thresholds_of_each_edge(make_header, edge, expected_ps):
    time, voltage = ramp(edge)
    value = measure.slew(time, voltage, make_header(), VDD, edge)
    assert value == pytest.approx(expected_ps * PS, abs=0.01 * PS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_kit_header(edge):
    header = reader.read_header(kit.kit_liberty("tt"))
    assert header.slew_derate == 1.0
    assert header.slew_span(edge) == pytest.approx(0.6, abs=1e-9)
    time, voltage = ramp(edge)
    assert measure.slew(time, voltage, header, VDD, edge) == pytest.approx(60 * PS, abs=0.01 * PS)


def test_ramp_time(make_header):
    header = make_header()
    assert header.ramp_time(0.06, "rise") == pytest.approx(0.06 * 0.5 / 0.40, abs=1e-9)
    assert header.ramp_time(0.06, "fall") == pytest.approx(0.06 * 0.5 / 0.55, abs=1e-9)
    wide = make_header(slew_lower_threshold_pct_fall=20, slew_upper_threshold_pct_fall=80,
                       slew_derate_from_library=1.0)
    assert wide.ramp_time(0.06, "fall") == pytest.approx(0.1, abs=1e-9)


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


# Limits of the header: thresholds inside (0, 100), lower below upper, derate above zero
@pytest.mark.parametrize("name, value", [
    ("input_threshold_pct_rise", 0.0), ("input_threshold_pct_fall", 100.0),
    ("output_threshold_pct_rise", -5.0), ("output_threshold_pct_fall", 100.0),
    ("slew_lower_threshold_pct_rise", 0.0), ("slew_upper_threshold_pct_fall", 100.0),
])
def test_threshold_at_the_range_ends_fails(make_header, name, value):
    with pytest.raises(KitError, match=f"{name} is out of range"):
        make_header(**{name: value})


@pytest.mark.parametrize("name, value", [
    ("input_threshold_pct_rise", 0.01), ("input_threshold_pct_fall", 99.99),
    ("output_threshold_pct_rise", 0.01), ("output_threshold_pct_fall", 99.99),
    ("slew_lower_threshold_pct_rise", 0.01), ("slew_upper_threshold_pct_fall", 99.99),
])
def test_threshold_just_inside_the_range(make_header, name, value):
    assert make_header(**{name: value}).thresholds[name] == value


@pytest.mark.parametrize("edge, upper", [("rise", 70.0), ("fall", 80.0)])
def test_slew_threshold_order(make_header, edge, upper):
    lower = f"slew_lower_threshold_pct_{edge}"
    with pytest.raises(KitError, match=f"slew thresholds for {edge} are not in order"):
        make_header(**{lower: upper})
    with pytest.raises(KitError, match=f"slew thresholds for {edge} are not in order"):
        make_header(**{lower: upper + 1.0})
    assert make_header(**{lower: upper - 0.01}).slew_span(edge) == pytest.approx(0.0001, abs=1e-9)


@pytest.mark.parametrize("derate", [0.0, -0.5])
def test_derate_not_positive_fails(make_header, derate):
    with pytest.raises(KitError, match="slew_derate_from_library is not positive"):
        make_header(slew_derate_from_library=derate)


def test_small_positive_derate(make_header):
    assert make_header(slew_derate_from_library=0.001).slew_derate == 0.001


@pytest.mark.parametrize("name", ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                                  "leakage_power_unit", "capacitive_load_unit", "nom_voltage",
                                  "nom_temperature", "nom_process", "delay_model"])
def test_missing_unit_or_nominal(header_source, name):
    text = "\n".join(line for line in header_source().splitlines() if not line.strip().startswith(name))
    with pytest.raises(KitError, match=name):
        parse_header(text)


@pytest.mark.parametrize("old, new, message", [
    ('"1ns"', '"1 furlong"', "furlong"),
    ('(1.0, "pf")', '(1.0, "lb")', "lb"),
    ('(1.0, "pf")', '(abc, "pf")', "capacitive_load_unit"),
])
def test_garbled_unit(header_source, old, new, message):
    with pytest.raises(KitError, match=message):
        parse_header(header_source().replace(old, new))


def _without_group(text, name):
    start = text.index(name)
    end = text.index("}", start) + 1
    return text[:start] + text[end:]


@pytest.mark.parametrize("name", ["operating_conditions", "normalized_driver_waveform"])
def test_missing_group(header_source, name):
    with pytest.raises(KitError, match=name):
        parse_header(_without_group(header_source(), name))


@pytest.mark.parametrize("attribute", ["index_1", "index_2", "values"])
def test_driver_waveform_without_a_table(header_source, attribute):
    text = header_source()
    start = text.index("normalized_driver_waveform")
    body = text[start:]
    line = re.search(rf"\n\s*{attribute}\(.*\);", body)
    text = text[:start] + body[:line.start()] + body[line.end():]
    with pytest.raises(KitError, match=f"normalized_driver_waveform: attribute {attribute} is missing"):
        parse_header(text)


def test_driver_waveform_of_the_wrong_shape(header_source):
    text = header_source().replace('values("0.0, 0.005, 0.01", "0.0, 0.75, 1.5")', 'values("0.0, 0.005, 0.01")')
    with pytest.raises(KitError, match="values do not fit"):
        parse_header(text)
