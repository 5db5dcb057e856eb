# ----------------------------------------------------------------------------
# conftest.py    Shared Liberty header fixtures
# ----------------------------------------------------------------------------

import pytest

from chops.liberty import reader

HEADER = """\
library ("test_lib") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    nom_process : 1.0;
    operating_conditions ("typical") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 1.5");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.005, 0.01", "0.0, 0.75, 1.5");
    }
    voltage_map("VGND", 0.0);
    voltage_map("VPWR", 1.8);
    input_threshold_pct_rise : {input_threshold_pct_rise};
    input_threshold_pct_fall : {input_threshold_pct_fall};
    output_threshold_pct_rise : {output_threshold_pct_rise};
    output_threshold_pct_fall : {output_threshold_pct_fall};
    slew_lower_threshold_pct_rise : {slew_lower_threshold_pct_rise};
    slew_lower_threshold_pct_fall : {slew_lower_threshold_pct_fall};
    slew_upper_threshold_pct_rise : {slew_upper_threshold_pct_rise};
    slew_upper_threshold_pct_fall : {slew_upper_threshold_pct_fall};
    slew_derate_from_library : {slew_derate_from_library};
}
"""


# Every pair differs (input and output, rise and fall, lower and upper), so a swap shows
THRESHOLDS = {
    "input_threshold_pct_rise": 40.0,
    "input_threshold_pct_fall": 55.0,
    "output_threshold_pct_rise": 60.0,
    "output_threshold_pct_fall": 45.0,
    "slew_lower_threshold_pct_rise": 30.0,
    "slew_lower_threshold_pct_fall": 25.0,
    "slew_upper_threshold_pct_rise": 70.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 0.5,
}


def header_text(**values):
    unknown = set(values) - set(THRESHOLDS)
    if unknown:
        raise KeyError(f"no such header attribute: {sorted(unknown)}")
    text = HEADER
    for key, value in (THRESHOLDS | values).items():
        text = text.replace("{" + key + "}", f"{value}")
    return text


@pytest.fixture
def make_header():
    def build(**values):
        return reader.parse_header(header_text(**values))
    return build


@pytest.fixture
def header_source():
    return header_text
