# ----------------------------------------------------------------------------
# capacitance.py    Pin and receiver capacitance as charge over swing
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from chops import kit
from chops.characterise.sidestates import state_label
from chops.spice import measure, runner

SETTLE = 200e-12


@dataclass(frozen=True)
class CapPoint:
    pin: str
    side: tuple
    edge: str
    ramp: float
    stop: float
    step: float

    @property
    def label(self):
        return f"{self.pin} {self.edge} [{state_label(self.side)}]"


def largest(picked):
    """Largest of (capacitance, point) pairs; equal values go to the label that sorts last."""
    if not picked:
        raise ValueError("no capacitance values to choose from")
    return max(picked, key=lambda item: (item[0], item[1].label))


def _sources(inputs, point, vdd, start):
    low, high = (0.0, vdd) if point.edge == "rise" else (vdd, 0.0)
    side = dict(point.side)
    rows = []
    for pin in inputs:
        if pin == point.pin:
            rows.append((pin, f"0 {low:g} {start:.6e} {low:g} {start + point.ramp:.6e} {high:g}"))
        else:
            level = vdd if side.get(pin, 0) else 0.0
            rows.append((pin, f"0 {level:g} 1 {level:g}"))
    return rows


def render(title, corner, inputs, dut, points, vdd, models=None, start=20e-12):
    corner_data = kit.corner(corner)
    rows = []
    for number, point in enumerate(points):
        rows.append({
            "index": number,
            "label": point.label,
            "sources": _sources(inputs, point, vdd, start),
            "step": f"{point.step:.4e}",
            "stop": f"{point.stop:.4e}",
            "pin": point.pin,
            "file": f"cap_{number:04d}.dat",
        })
    return runner.render("pin_cap.sp.j2", title=title, corner=corner,
                         models=str(models) if models else None,
                         netlist=str(kit.cell_netlist()) if models else None,
                         temp=corner_data.temp, options=runner.OPTIONS, vdd=vdd, inputs=inputs,
                         dut=dut, points=rows)


# The input's ramp is measured between these shares of the swing
RAMP_SHARES = (0.1, 0.9)


def check_ramp(waveform, point, vdd):
    """The pin's own ramp, measured between two shares of the swing and scaled to the full swing,
    must be the ramp asked of its source."""
    voltage = waveform.get(f"v({point.pin})")
    if voltage is None:
        raise measure.MeasureError(f"no voltage of pin {point.pin} in point {point.label}")
    low, high = RAMP_SHARES
    first, second = (low, high) if point.edge == "rise" else (1.0 - low, 1.0 - high)
    start = measure.crossing(waveform["time"], voltage, first * vdd, point.edge, name=f"pin {point.pin}")
    end = measure.crossing(waveform["time"], voltage, second * vdd, point.edge, start, name=f"pin {point.pin}")
    measure.check_input_slew((end - start) / (high - low), point.ramp, f"point {point.label}")


def measure_points(folder, points, vdd):
    """Capacitance of each point in farads: charge drawn from the pin's source over the swing."""
    values = []
    for number, point in enumerate(points):
        waveform = measure.read_wrdata(Path(folder) / f"cap_{number:04d}.dat")
        runner.check_stop(waveform["time"], point.stop, point.step, f"point {point.label}")
        current = waveform.get(f"i(v{point.pin.lower()})")
        if current is None:
            raise measure.MeasureError(f"no source current for pin {point.pin} in point {point.label}")
        check_ramp(waveform, point, vdd)
        delivered = measure.charge(waveform["time"], current)
        sign = 1.0 if point.edge == "rise" else -1.0
        values.append(sign * delivered / vdd)
    return values


@dataclass(frozen=True)
class ReceiverSplit:
    first: float
    second: float
    settled: float


def receiver_points(folder, points, vdd, thresholds):
    """Receiver capacitances of each point in farads. first is the charge drawn from the pin's source
    from the start of its edge to the pin's own delay-threshold crossing over the voltage change to
    it, and second the charge from that crossing until the pin reaches its rail at the end of its
    ramp over the voltage change across it. settled is the charge from the crossing to the end of
    the run over the same change, so it also holds what the pin draws after its ramp has ended.
    thresholds gives the delay threshold of each input edge as a share of the swing."""
    values = []
    for number, point in enumerate(points):
        waveform = measure.read_wrdata(Path(folder) / f"cap_{number:04d}.dat")
        runner.check_stop(waveform["time"], point.stop, point.step, f"point {point.label}")
        check_ramp(waveform, point, vdd)
        current = waveform.get(f"i(v{point.pin.lower()})")
        voltage = waveform.get(f"v({point.pin})")
        if current is None or voltage is None:
            raise measure.MeasureError(f"no source current or voltage for pin {point.pin} in point {point.label}")
        share = thresholds.get(point.edge)
        if share is None or not 0.0 < share < 1.0:
            raise ValueError(f"no delay threshold between 0 and 1 for a {point.edge} edge of pin {point.pin}")
        time = waveform["time"]
        level = share * vdd
        rail = vdd if point.edge == "rise" else 0.0
        at = measure.crossing(time, voltage, level, point.edge, name=f"pin {point.pin}")
        end = measure.crossing(time, voltage, rail, point.edge, at, name=f"pin {point.pin}")
        before, after = measure.charge_split(time, current, at)
        to_end, _ = measure.charge_split(time, current, end)
        first, rest = (level, vdd - level) if point.edge == "rise" else (vdd - level, level)
        sign = 1.0 if point.edge == "rise" else -1.0
        values.append(ReceiverSplit(sign * before / first, sign * (to_end - before) / rest, sign * after / rest))
    return values


def slowest(candidates):
    """Side state of the slowest arc from (delay, name, state) triples; equal delays go to the name that
    sorts last."""
    if not candidates:
        raise ValueError("no side states to choose the slowest from")
    return max(candidates, key=lambda item: (item[0], item[1]))[2]


def run(title, corner, inputs, dut, points, vdd, folder, models=None, thresholds=None):
    """Charge-over-swing capacitance of each point and, with thresholds, its receiver capacitances."""
    deck = render(title, corner, inputs, dut, points, vdd, models)
    runner.run(deck, folder, title)
    try:
        values = measure_points(folder, points, vdd)
        if thresholds is None:
            return values
        return values, receiver_points(folder, points, vdd, thresholds)
    except runner.SimulationError as error:
        raise runner.SimulationError(f"job {title}: {error}") from None


# ----------------------------------------------------------------------------
# Small-signal capacitance
# ----------------------------------------------------------------------------

FREQUENCY = 1e6


def small_signal(title, corner, pins, dut, probe, points, folder, models=None):
    """Capacitance at one pin from the imaginary part of its admittance at 1 MHz, for each point
    given as (label, {pin: volts}) with every pin's DC level."""
    corner_data = kit.corner(corner)
    rows = []
    for number, (label, levels) in enumerate(points):
        missing = sorted(set(pins) - set(levels))
        if missing:
            raise ValueError(f"point {label} gives no level for pin {missing[0]}")
        rows.append({"index": number, "label": label, "levels": [(pin, f"{levels[pin]:g}") for pin in pins]})
    deck = runner.render("pin_ac.sp.j2", title=title, corner=corner,
                         models=str(models) if models else None,
                         netlist=str(kit.cell_netlist()) if models else None, temp=corner_data.temp,
                         options=runner.OPTIONS, vdd=corner_data.vdd, pins=pins, probe=probe, dut=dut,
                         points=rows, frequency=f"{FREQUENCY:g}")
    text = runner.run(deck, folder, title)
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "chops-ac":
            try:
                values[int(fields[1])] = float(fields[2])
            except ValueError:
                raise measure.MeasureError(f"{title}: small-signal line not understood: {line.strip()}") from None
    missing = [label for number, (label, _) in enumerate(points) if number not in values]
    if missing:
        raise measure.MeasureError(f"{title}: no small-signal capacitance for point {missing[0]}")
    return [values[number] for number in range(len(points))]
