# ----------------------------------------------------------------------------
# test_receiver.py    Receiver capacitance against a capacitor and a second run
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import numpy as np
import pytest

from chops import kit
from chops.characterise import capacitance
from chops.characterise.capacitance import CapPoint
from chops.characterise.record import Receiver
from chops.characterise.sweep import dut_ports
from chops.liberty.reader import read_cells, read_header
from chops.spice import measure, runner
from chops.spice.models import models_file

VDD = 1.8
START = 20e-12
LOAD = 9.5e-15
LIBRARY = Path(__file__).resolve().parent.parent / "liberty" / "chops_tt.lib"
RECORDS = Path(__file__).parent / "cases" / "records" / "cells"


# Delay thresholds of 40 % rising and 55 % falling, unequal so that a swap shows
def test_plain_capacitor_draws_its_capacitance_in_every_segment(tmp_path):
    points = [CapPoint("A", (), edge, ramp=100e-12, stop=400e-12, step=0.5e-12) for edge in ("rise", "fall")]
    charges, splits = capacitance.run("plain_receiver", "tt", ["A"], "Cdut A 0 5f", points, VDD, tmp_path,
                                      thresholds={"rise": 0.40, "fall": 0.55})
    for charge, split in zip(charges, splits):
        assert charge == pytest.approx(5e-15, abs=0.01e-15)
        assert split.first == pytest.approx(5e-15, abs=0.05e-15)
        assert split.second == pytest.approx(5e-15, abs=0.05e-15)
        assert split.settled == pytest.approx(5e-15, abs=0.05e-15)


def test_missing_threshold_fails(tmp_path):
    points = [CapPoint("A", (), "fall", ramp=100e-12, stop=400e-12, step=1e-12)]
    with pytest.raises(ValueError, match="no delay threshold between 0 and 1 for a fall edge of pin A"):
        capacitance.run("plain_receiver", "tt", ["A"], "Cdut A 0 5f", points, VDD, tmp_path,
                        thresholds={"rise": 0.5})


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
# The second segment on a written waveform
# ----------------------------------------------------------------------------

def _waveform(path, edge, currents, reach=1.0):
    """A 100 ps ramp from 20 ps that ends at reach of the swing, and a source current of (during the
    ramp, after it) in amperes, each drawn by the pin in the direction of its edge."""
    time = np.linspace(0.0, 400e-12, 4001)
    share = np.clip((time - START) / 100e-12, 0.0, 1.0) * reach
    voltage = share * VDD if edge == "rise" else (1.0 - share) * VDD
    drawn = np.where(time <= START + 100e-12, currents[0], currents[1]) * (time >= START)
    current = -drawn if edge == "rise" else drawn
    with open(path / "cap_0000.dat", "w") as handle:
        handle.write("time v(A) i(va)\n")
        for row in zip(time, voltage, current):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_second_segment_ends_where_the_pin_reaches_its_rail(tmp_path, edge):
    # 18 uA over a 100 ps ramp is 1 fF per volt; 2 uA after the ramp for 280 ps adds 0.56 fC
    _waveform(tmp_path, edge, (18e-6, 2e-6))
    point = CapPoint("A", (), edge, 100e-12, 400e-12, 0.1e-12)
    shares = {"rise": 0.40, "fall": 0.55}
    [split] = capacitance.receiver_points(tmp_path, [point], VDD, shares)
    rest = (1.0 - shares["rise"]) * VDD if edge == "rise" else shares["fall"] * VDD
    assert split.first == pytest.approx(1e-15, abs=0.002e-15)
    assert split.second == pytest.approx(1e-15, abs=0.002e-15)
    assert split.settled == pytest.approx(1e-15 + 0.56e-15 / rest, abs=0.002e-15)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_that_never_reaches_its_rail_fails(tmp_path, edge):
    _waveform(tmp_path, edge, (18e-6, 0.0), reach=0.999)
    point = CapPoint("A", (), edge, 100e-12, 400e-12, 0.1e-12)
    with pytest.raises(measure.MeasureError, match=f"pin A never crosses {VDD if edge == 'rise' else 0.0:.4g} V"):
        capacitance.receiver_points(tmp_path, [point], VDD, {"rise": 0.5, "fall": 0.5})


# ----------------------------------------------------------------------------
# A second run that drives the pin alone and integrates its source current over each segment
# with ngspice's own measure statements: from the start of the ramp to the pin's crossing, from
# the crossing to the end of the ramp, and from the crossing to the end of the run
# ----------------------------------------------------------------------------

SECOND = """\
* receiver capacitance, second run  {cell} {pin}
.include "{models}"
.include "{netlist}"
.temp {temp}
.options {options}
Vsupply vdd 0 {vdd}
V{pin} {pin} 0 pwl(0 0 1 0)
{sides}
Xdut {ports} {full}
Cload {output} 0 {load:.6e}
.control
{runs}
echo chops-done
.endc
.end
"""

EDGE_RUN = """\
alter @v{source}[pwl] = [ 0 {low:g} {start:.6e} {low:g} {end:.6e} {high:g} ]
tran {step:.4e} {stop:.4e} 0 {step:.4e}
meas tran tcross when v({pin})={level:.6g} {edge}=1
meas tran qfirst integ i(v{source}) from={start:.6e} to=$&tcross
meas tran qsecond integ i(v{source}) from=$&tcross to={end:.6e}
meas tran qsettled integ i(v{source}) from=$&tcross to={stop:.6e}
echo chops-second {edge} $&qfirst $&qsecond $&qsettled
destroy all"""


def _second_run(folder, cell, pin, side, output, load, points, shares):
    """Capacitances (first, second, settled) in farads of one pin by edge from the second run, one
    transient for each point."""
    data = kit.corner("tt")
    runs = []
    for point in points:
        low, high = (0.0, VDD) if point.edge == "rise" else (VDD, 0.0)
        runs.append(EDGE_RUN.format(source=pin.lower(), pin=pin, edge=point.edge, low=low, high=high, start=START,
                                    end=START + point.ramp, step=point.step, stop=point.stop,
                                    level=shares[point.edge] * VDD))
    sides = "\n".join(f"V{name} {name} 0 {VDD * value:g}" for name, value in side)
    deck = SECOND.format(cell=cell, pin=pin, models=models_file("tt", [cell]),
                         netlist=kit.cell_netlist(), temp=data.temp, options=runner.OPTIONS, vdd=VDD, sides=sides,
                         ports=dut_ports(kit.subckt_ports(cell)), full=kit.full_name(cell), output=output,
                         load=load, runs="\n".join(runs))
    text = runner.run(deck, folder, f"second_{cell}")
    found = re.findall(r"^chops-second\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    assert [edge for edge, *_ in found] == [point.edge for point in points], text[-2000:]
    results = {}
    for edge, *charges in found:
        level = shares[edge] * VDD
        sign = -1.0 if edge == "rise" else 1.0
        before, after = (level, VDD - level) if edge == "rise" else (VDD - level, level)
        first, second, settled = (sign * float(value) for value in charges)
        results[edge] = (first / before, second / after, settled / after)
    return results


def _shares():
    header = read_header(kit.kit_liberty("tt"))
    return header, {edge: header.thresholds[f"input_threshold_pct_{edge}"] / 100.0 for edge in ("rise", "fall")}


def test_inv_1_receiver_capacitance_against_a_second_run(tmp_path):
    header, shares = _shares()
    dut = f"Xdut {dut_ports(kit.subckt_ports('inv_1'))} sky130_fd_sc_hd__inv_1\nCload_Y Y 0 {LOAD:.6e}"
    points = []
    for edge in ("rise", "fall"):
        ramp = header.ramp_time(0.15, edge) * header.time_scale
        points.append(CapPoint("A", (), edge, ramp=ramp, stop=START + ramp + 400e-12, step=ramp / 200))
    second = {edge: parts[0] for edge, parts in
              _second_run(tmp_path / "second", "inv_1", "A", (), "Y", LOAD, points, shares).items()}
    charges, splits = capacitance.run("inv_1_receiver", "tt", ["A"], dut, points, VDD, tmp_path / "receiver",
                                      models=models_file("tt", ["inv_1"]), thresholds=shares)
    first = {point.edge: split.first for point, split in zip(points, splits)}
    for edge in ("rise", "fall"):
        assert first[edge] == pytest.approx(second[edge], rel=0.01, abs=0.001e-15)

    # Measured on this cell: a falling input draws less before its threshold (about 1.64 fF
    # against 1.93 fF), so a swapped edge fails here
    assert first["fall"] < first["rise"] - 0.15e-15
    assert 1.5e-15 < first["fall"] < 1.8e-15 and 1.8e-15 < first["rise"] < 2.1e-15

    # A consistency check only: the weighted sum of the two parts is the full-swing charge
    for point, charge, split in zip(points, charges, splits):
        share = shares[point.edge] if point.edge == "rise" else 1.0 - shares[point.edge]
        assert share * split.first + (1.0 - share) * split.settled == pytest.approx(charge, rel=0.01, abs=0.001e-15)


# receiver_capacitance2 at the fastest index slew on both edges: the deck's split and the written
# library against the second run, both within 1 % (the library read 0.01 % low). Halving, the other
# edge's value and the late charge each lie at least twice that away, the edges least (8.8 % on
# inv_1 A).
SECOND_SEGMENT = [("inv_1", "A", 0.01), ("nor3_4", "C", 0.01)]
LIBRARY_LIMIT = 0.01


def _record_receiver(cell, pin):
    data = json.loads((RECORDS / f"{cell}.json").read_text())
    return data["capacitance"][pin]["receiver"]


@pytest.mark.parametrize("cell, pin, slew", SECOND_SEGMENT)
def test_receiver_capacitance2_against_a_second_run(tmp_path, cell, pin, slew):
    header, shares = _shares()
    receiver = _record_receiver(cell, pin)
    assert slew in receiver["index_1"]
    load = receiver["load"] * header.capacitance_scale
    library = read_cells(LIBRARY, [kit.full_name(cell)])[kit.full_name(cell)].pins[pin].receiver
    inputs = [name for name, entry in json.loads((RECORDS / f"{cell}.json").read_text())["pins"].items()
              if entry["direction"] == "input"]
    output = "Y"
    written, points, sides = {}, [], {}
    for edge in ("rise", "fall"):
        output_name, state = receiver["states"][edge].split(" ", 1)
        assert output_name == output
        pairs = [] if state == "-" else [item.split("=") for item in state.split()]
        side = tuple(sorted((name, int(level)) for name, level in pairs))
        assert sorted([pin] + [name for name, _ in side]) == sorted(inputs)
        sides[edge] = side
        ramp = header.ramp_time(slew, edge) * header.time_scale
        points.append(CapPoint(pin, side, edge, ramp=ramp, stop=START + ramp + 400e-12, step=ramp / 200))
        index, values = library[f"receiver_capacitance2_{edge}"]
        written[edge] = values[list(index).index(slew)] * header.capacitance_scale
    assert sides["rise"] == sides["fall"]
    second = _second_run(tmp_path / "second", cell, pin, sides["rise"], output, load, points, shares)

    dut = f"Xdut {dut_ports(kit.subckt_ports(cell))} {kit.full_name(cell)}\nCload_{output} {output} 0 {load:.6e}"
    _, splits = capacitance.run(f"{cell}_receiver2", "tt", inputs, dut, points, VDD, tmp_path / "receiver",
                                models=models_file("tt", [cell]), thresholds=shares)
    for point, split in zip(points, splits):
        first, segment, settled = second[point.edge]
        assert split.first == pytest.approx(first, rel=0.01, abs=0.001e-15)
        assert split.second == pytest.approx(segment, rel=0.01, abs=0.001e-15)
        assert split.settled == pytest.approx(settled, rel=0.01, abs=0.001e-15)
        assert written[point.edge] == pytest.approx(segment, rel=LIBRARY_LIMIT, abs=0.001e-15)

        # The check can tell: halving, the other edge's value and the late charge all lie outside it
        for wrong in (segment / 2, second[measure.other(point.edge)][1], settled):
            assert abs(wrong - segment) > 2 * LIBRARY_LIMIT * segment, (point.edge, wrong, segment)


# ----------------------------------------------------------------------------
# The own calculator's capacitance after the threshold
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_own_calculator_takes_the_settled_charge_after_the_threshold(edge):
    receiver = _record_receiver("nor3_4", "C")
    record = Receiver("nor3_4 pin C", receiver, 1e-9, 1e-12)
    slew = receiver["index_1"][0]
    settled = receiver[f"settled_capacitance2_{edge}"][0] * 1e-12
    assert record.second(edge, slew * 1e-9) == pytest.approx(settled, abs=1e-21)
    assert record.first(edge, slew * 1e-9) == pytest.approx(receiver[f"receiver_capacitance1_{edge}"][0] * 1e-12,
                                                           abs=1e-21)

    # At the fastest slew the late charge puts the settled value 30 % or more above the Liberty one
    liberty = receiver[f"receiver_capacitance2_{edge}"][0] * 1e-12
    assert settled > 1.3 * liberty, (edge, settled, liberty)
