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
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : LOWER;
    slew_lower_threshold_pct_fall : LOWER;
    slew_upper_threshold_pct_rise : UPPER;
    slew_upper_threshold_pct_fall : UPPER;
    slew_derate_from_library : DERATE;
}
"""


def header_text(lower=30.0, upper=70.0, derate=0.5):
    return (HEADER.replace("LOWER", f"{lower}").replace("UPPER", f"{upper}")
            .replace("DERATE", f"{derate}"))


@pytest.fixture
def make_header():
    def build(lower=30.0, upper=70.0, derate=0.5):
        return reader.parse_header(header_text(lower, upper, derate))
    return build


@pytest.fixture
def header_source():
    return header_text
