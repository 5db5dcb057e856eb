# ----------------------------------------------------------------------------
# test_three_state.py    ebufn_2 enable, release and driver-off capacitance
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from chops import kit
from chops.characterise import capacitance
from chops.characterise.capacitance import CapPoint
from chops.characterise.sidestates import DISABLE, ENABLE
from chops.characterise.sweep import PULL_OHMS, Point, Setup, render_points, simulate
from chops.liberty.reader import read_cells, read_header
from chops.spice import measure, runner
from chops.spice.models import models_file

CELL = kit.full_name("ebufn_2")
PS = 1e-12
FF = 1e-15
VDD = 1.8


# Own capacitance of Z taken off each index for the deck's load, unequal by edge
OWN = {("Z", "rise"): 0.0031, ("Z", "fall"): 0.0027}


def _setup(own=OWN):
    liberty = kit.kit_liberty("tt")
    info = read_cells(liberty, [CELL])[CELL]
    return Setup(CELL, "tt", read_header(liberty), ["A", "TE_B"], kit.subckt_ports(CELL), info.tables, ("Z",),
                 own=dict(own))


# Enable: TE_B falls with A at 1, and Z must start from 0 V held there before the driver turns on
def test_enable_run_starts_at_the_other_rail(tmp_path):
    points = [Point("TE_B", "Z", (("A", 1),), "fall", "rise", 0.1, 0.01, ENABLE),
              Point("TE_B", "Z", (("A", 0),), "fall", "fall", 0.1, 0.01, ENABLE)]
    results = simulate({"setup": _setup(), "points": points, "groups": [(point,) for point in points],
                        "folder": str(tmp_path / "run"), "name": "enable"})
    for number, (point, result) in enumerate(zip(points, results)):
        waveform = measure.read_wrdata(tmp_path / "run" / f"group_{number:04d}.dat")
        start, end = waveform["v(Z_0)"][0], waveform["v(Z_0)"][-1]
        if point.output_edge == "rise":
            assert start < 0.01 and end > 0.9 * VDD
        else:
            assert start > VDD - 0.01 and end < 0.1 * VDD
        assert 20 < result["delay"] * 1e3 < 500


# Second simulation of a release: a deck of its own, timed by ngspice's measure statements
RELEASE = """\
* ebufn_2 release, 0 to Z, with ngspice's measures
.include "{models}"
.include "{netlist}"
.temp 25
.options {options}
Vsupply vdd 0 1.8
Va a 0 0
Vte te 0 pwl(0 0 20p 0 {end:.6e} 1.8)
Xdut a te 0 0 vdd vdd z {cell}
Cload z 0 {load:.6e}
Rpull z vdd {pull:g}
.control
tran 0.1p 1.5n 0 0.1p
meas tran before find v(z) at=10p
meas tran edge when v(te)=0.9 rise=1
let level = before + 0.18
meas tran moved when v(z)=$&level rise=1
let delay = moved - edge
echo "chops-release $&delay"
echo chops-done
.endc
.end
"""


def test_release_against_ngspice_measures(tmp_path):
    setup = _setup()
    slew, load = 0.1, 0.02
    point = Point("TE_B", "Z", (("A", 0),), "rise", "rise", slew, load, DISABLE)
    (result,) = simulate({"setup": setup, "points": [point], "folder": str(tmp_path / "run"), "name": "release"})
    ramp = setup.header.ramp_time(slew, "rise") * setup.header.time_scale
    # The table's index is the total on Z, so the second deck loads Z with it less Z's own rise figure
    external = (load - OWN["Z", "rise"]) * 1e-12
    deck = RELEASE.format(models=models_file("tt", [CELL]), netlist=kit.cell_netlist(), options=runner.OPTIONS,
                          end=20e-12 + ramp, cell=CELL, load=external, pull=PULL_OHMS)
    text = runner.run(deck, tmp_path / "second", "release")
    second = [float(line.split()[1]) for line in text.splitlines() if line.startswith("chops-release")]
    assert len(second) == 1
    assert result["delay"] * 1e-9 == pytest.approx(second[0], abs=0.5 * PS)
    assert 5 * PS < second[0] < 200 * PS


# The deck's load of a three-state point: its index less Z's own capacitance of the output edge
def test_deck_load_is_the_index_less_the_own_capacitance_of_the_edge():
    setup = _setup()
    for edge, own in (("rise", 0.0031), ("fall", 0.0027)):
        point = Point("A", "Z", (("TE_B", 0),), edge, edge, 0.1, 0.01)
        assert setup.external(point) == pytest.approx(0.01 - own, abs=1e-9)
    swapped = _setup({("Z", "rise"): 0.0027, ("Z", "fall"): 0.0031})
    rising = Point("A", "Z", (("TE_B", 0),), "rise", "rise", 0.1, 0.01)
    assert swapped.external(rising) == pytest.approx(0.0073, abs=1e-9)
    lines = render_points(setup, [(rising,)], "/tmp/unused")
    assert any("6.900000e-15" in line for line in lines), lines


def test_index_just_below_the_own_capacitance_fails():
    setup = _setup()
    assert setup.external(Point("A", "Z", (("TE_B", 0),), "fall", "fall", 0.1, 0.0027)) == pytest.approx(
        0.0, abs=1e-12)
    with pytest.raises(kit.KitError, match="lies below the pin's own fall capacitance"):
        setup.external(Point("A", "Z", (("TE_B", 0),), "fall", "fall", 0.1, 0.0027 - 1e-7))


def test_three_state_output_without_its_own_capacitance_fails():
    setup = _setup({("Z", "rise"): 0.0031})
    with pytest.raises(kit.KitError, match="has no own fall capacitance"):
        setup.external(Point("A", "Z", (("TE_B", 0),), "fall", "fall", 0.1, 0.01))


# Second method for the driver-off capacitance of Z: admittance at 1 MHz against charge over swing
def test_driver_off_capacitance_of_z_by_two_methods(tmp_path):
    dut = f"Xdut A TE_B 0 0 vdd vdd Z {CELL}"
    pins = ["A", "TE_B", "Z"]
    side = (("A", 1), ("TE_B", 1))
    points = [CapPoint("Z", side, edge, 100 * PS, 700 * PS, 1 * PS) for edge in ("rise", "fall")]
    models = models_file("tt", [CELL])
    swing = capacitance.run("z_charge", "tt", pins, dut, points, VDD, tmp_path / "charge", models)
    (small,) = capacitance.small_signal("z_ac", "tt", pins, dut, "Z", [("A=1 TE_B=1", {"A": VDD, "TE_B": VDD,
                                                                                       "Z": VDD / 2})],
                                        tmp_path / "ac", models)
    assert 1 * FF < small < 10 * FF
    for value in swing:
        assert value == pytest.approx(small, abs=0.25 * small)


def test_small_signal_of_a_plain_capacitor(tmp_path):
    values = capacitance.small_signal("plain_ac", "tt", ["P"], "Cdut P 0 5f", "P",
                                      [("mid", {"P": 0.9}), ("low", {"P": 0.0})], tmp_path)
    assert values == [pytest.approx(5 * FF, abs=0.01 * FF)] * 2


def test_small_signal_point_without_a_level_fails(tmp_path):
    with pytest.raises(ValueError, match="no level for pin Q"):
        capacitance.small_signal("bad_ac", "tt", ["P", "Q"], "Cdut P 0 5f", "P", [("mid", {"P": 0.9})],
                                 tmp_path)
