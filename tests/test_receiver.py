# ----------------------------------------------------------------------------
# test_receiver.py    Receiver capacitance against a capacitor and a second run
# ----------------------------------------------------------------------------

import re

import pytest

from chops import kit
from chops.characterise import capacitance
from chops.characterise.capacitance import CapPoint
from chops.characterise.sweep import dut_ports
from chops.liberty.reader import read_header
from chops.spice import measure, runner

VDD = 1.8
START = 20e-12
LOAD = 9.5e-15


# Delay thresholds of 40 % rising and 55 % falling, unequal so that a swap shows
def test_plain_capacitor_draws_its_capacitance_before_and_after_the_threshold(tmp_path):
    points = [CapPoint("A", (), edge, ramp=100e-12, stop=400e-12, step=0.5e-12) for edge in ("rise", "fall")]
    charges, splits = capacitance.run("plain_receiver", "tt", ["A"], "Cdut A 0 5f", points, VDD, tmp_path,
                                      with_models=False, thresholds={"rise": 0.40, "fall": 0.55})
    for charge, (first, second) in zip(charges, splits):
        assert charge == pytest.approx(5e-15, abs=0.01e-15)
        assert first == pytest.approx(5e-15, abs=0.05e-15)
        assert second == pytest.approx(5e-15, abs=0.05e-15)


def test_missing_threshold_fails(tmp_path):
    points = [CapPoint("A", (), "fall", ramp=100e-12, stop=400e-12, step=1e-12)]
    with pytest.raises(ValueError, match="no delay threshold between 0 and 1 for a fall edge of pin A"):
        capacitance.run("plain_receiver", "tt", ["A"], "Cdut A 0 5f", points, VDD, tmp_path,
                        with_models=False, thresholds={"rise": 0.5})


def test_missing_waveform_fails(tmp_path):
    points = [CapPoint("A", (), "rise", ramp=100e-12, stop=400e-12, step=1e-12)]
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        capacitance.receiver_points(tmp_path, points, VDD, {"rise": 0.5, "fall": 0.5})


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_state_is_the_largest_delay_in_either_order(reverse):
    candidates = [(0.101, "Y B1=0", "slow"), (0.099, "Y B1=1", "fast")]
    if reverse:
        candidates.reverse()
    assert capacitance.slowest(candidates) == "slow"
    assert capacitance.slowest([(0.1, "Y A=0", "first"), (0.1, "Y A=1", "last")]) == "last"
    with pytest.raises(ValueError, match="no side states"):
        capacitance.slowest([])


# ----------------------------------------------------------------------------
# inv_1 A: the receiver deck against a second run that integrates the source current up to the
# pin's crossing with ngspice's own measure statements
# ----------------------------------------------------------------------------

SECOND = """\
* receiver capacitance, second run  inv_1 A {edge}
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
.options {options}
Vsupply vdd 0 {vdd}
VA A 0 pwl(0 {low} {start:.6e} {low} {end:.6e} {high})
Xdut {ports} sky130_fd_sc_hd__inv_1
Cload Y 0 {load:.6e}
.control
tran {step:.4e} {stop:.4e} 0 {step:.4e}
meas tran tcross when v(a)={level:.6g} {edge}=1
meas tran qpin integ i(va) from={start:.6e} to=$&tcross
echo chops-second $&qpin
echo chops-done
.endc
.end
"""


def _second_run(folder, edge, ramp, step, stop, level):
    data = kit.corner("tt")
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    deck = SECOND.format(edge=edge, models=kit.model_library(), section=data.process, netlist=kit.cell_netlist(),
                         temp=data.temp, options=runner.OPTIONS, vdd=VDD, low=low, high=high, start=START,
                         end=START + ramp, ports=dut_ports(kit.subckt_ports("inv_1")), load=LOAD, step=step,
                         stop=stop, level=level)
    text = runner.run(deck, folder, f"second_{edge}")
    found = re.findall(r"^chops-second\s+(\S+)", text, re.M)
    assert len(found) == 1, text[-2000:]
    charge = -float(found[0])
    change = level if edge == "rise" else VDD - level
    return (charge if edge == "rise" else -charge) / change


def test_inv_1_receiver_capacitance_against_a_second_run(tmp_path):
    header = read_header(kit.kit_liberty("tt"))
    shares = {edge: header.thresholds[f"input_threshold_pct_{edge}"] / 100.0 for edge in ("rise", "fall")}
    dut = f"Xdut {dut_ports(kit.subckt_ports('inv_1'))} sky130_fd_sc_hd__inv_1\nCload_Y Y 0 {LOAD:.6e}"
    points, second = [], {}
    for edge in ("rise", "fall"):
        ramp = header.ramp_time(0.15, edge) * header.time_scale
        point = CapPoint("A", (), edge, ramp=ramp, stop=START + ramp + 400e-12, step=ramp / 200)
        points.append(point)
        second[edge] = _second_run(tmp_path / "second", edge, ramp, point.step, point.stop, shares[edge] * VDD)
    charges, splits = capacitance.run("inv_1_receiver", "tt", ["A"], dut, points, VDD, tmp_path / "receiver",
                                      thresholds=shares)
    first = {point.edge: split[0] for point, split in zip(points, splits)}
    for edge in ("rise", "fall"):
        assert first[edge] == pytest.approx(second[edge], rel=0.01, abs=0.001e-15)

    # Measured on this cell: a falling input draws less before its threshold (about 1.64 fF
    # against 1.93 fF), so a swapped edge fails here
    assert first["fall"] < first["rise"] - 0.15e-15
    assert 1.5e-15 < first["fall"] < 1.8e-15 and 1.8e-15 < first["rise"] < 2.1e-15

    # A consistency check only: the weighted sum of the two parts is the full-swing charge
    for point, charge, (part_1, part_2) in zip(points, charges, splits):
        share = shares[point.edge] if point.edge == "rise" else 1.0 - shares[point.edge]
        assert share * part_1 + (1.0 - share) * part_2 == pytest.approx(charge, rel=0.01, abs=0.001e-15)
