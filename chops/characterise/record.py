# ----------------------------------------------------------------------------
# record.py    Receiver models and driver waveforms read from build/cells/CELL.json
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

from chops import kit
from chops.liberty.lookup import bilinear, linear

EDGES = ("rise", "fall")


class RecordError(RuntimeError):
    pass


class Receiver:
    """Receiver capacitances of one input pin, in farads, by input edge and slew in seconds:
    receiver_capacitance1 up to the pin's own delay-threshold crossing, and the capacitance that the
    own calculator gives the pin after that crossing. Between index points the tables are linear in
    slew; outside the index the end interval is extended, as OpenSTA does with Liberty tables."""

    # The own calculator's capacitance after the threshold: the charge until the run has settled,
    # late charge included, rather than the Liberty receiver_capacitance2 that stops at the rail
    PARTS = {"first": "receiver_capacitance1", "second": "settled_capacitance2"}

    def __init__(self, name, receiver, time_scale, capacitance_scale):
        self.name = name
        self.time_scale = time_scale
        self.capacitance_scale = capacitance_scale
        if not receiver or "index_1" not in receiver:
            raise RecordError(f"{name} has no receiver capacitance")
        self.index = [float(value) for value in receiver["index_1"]]
        self.tables = {}
        for part, table in self.PARTS.items():
            for edge in EDGES:
                key = f"{table}_{edge}"
                values = receiver.get(key)
                if values is None or len(values) != len(self.index):
                    raise RecordError(f"{name}: {key} is missing or does not fit its index")
                self.tables[part, edge] = [float(value) for value in values]

    def _value(self, part, edge, slew):
        if edge not in EDGES:
            raise ValueError(f"{self.name}: edge must be rise or fall, not {edge!r}")
        if not np.isfinite(slew) or slew < 0:
            raise RecordError(f"{self.name}: input slew {slew!r} s is not a slew")
        value = linear(self.index, self.tables[part, edge], slew / self.time_scale)
        return value * self.capacitance_scale

    def first(self, edge, slew):
        """Capacitance up to the pin's own delay-threshold crossing."""
        return self._value("first", edge, slew)

    def second(self, edge, slew):
        """Capacitance after the pin's own delay-threshold crossing."""
        return self._value("second", edge, slew)


class Driver:
    """The cell's own output waveform on a lumped load for one side state and output edge: the
    crossing times of each share of the swing after the input's delay-threshold crossing, at every
    grid point, interpolated bilinearly in (input slew, load) like the tables."""

    def __init__(self, name, shares, index_1, index_2, crossings, vdd, time_scale, capacitance_scale):
        self.name = name
        self.shares = np.asarray(shares, dtype=float)
        self.index_1 = [float(value) for value in index_1]
        self.index_2 = [float(value) for value in index_2]
        self.vdd = vdd
        self.time_scale = time_scale
        self.capacitance_scale = capacitance_scale
        if crossings is None:
            raise RecordError(f"{name} has no driver waveform")
        table = []
        for i, slew in enumerate(self.index_1):
            row = crossings[i] if i < len(crossings) else None
            if row is None or len(row) != len(self.index_2):
                raise RecordError(f"{name}: no driver crossings for every load at slew {slew:g}")
            for j, load in enumerate(self.index_2):
                times = row[j]
                where = f"{name} at slew {slew:g} load {load:g}"
                if times is None or len(times) != len(self.shares):
                    raise RecordError(f"{where}: a crossing is missing ({0 if times is None else len(times)} "
                                      f"of {len(self.shares)})")
                times = np.asarray(times, dtype=float)
                if not np.all(np.isfinite(times)):
                    raise RecordError(f"{where}: a crossing is not a number")
                if np.any(np.diff(times) <= 0):
                    share = self.shares[1:][np.diff(times) <= 0][0]
                    raise RecordError(f"{where}: the {share:.0%} crossing does not come after the one before")
            table.append(row)
        self.table = np.asarray(table, dtype=float)

    def crossings(self, slew, load):
        """Crossing times in seconds after the input's threshold crossing, at slew (s) and load (F)."""
        x, y = slew / self.time_scale, load / self.capacitance_scale
        times = np.array([bilinear(self.index_1, self.index_2, self.table[:, :, k], x, y)
                          for k in range(len(self.shares))]) * self.time_scale
        if np.any(np.diff(times) <= 0):
            raise RecordError(f"{self.name}: crossings interpolated at slew {slew:.4g} s load {load:.4g} F "
                              "do not increase")
        return times

    def current(self, slew, load):
        """Crossing times, and the load current between each crossing and the next (amperes, along
        the edge): the load times the voltage step over the time between them."""
        times = self.crossings(slew, load)
        steps = np.diff(self.shares) * self.vdd
        return times, load * steps / np.diff(times)


class CellRecord:
    def __init__(self, data, source, header, vdd):
        self.data = data
        self.source = source
        self.header = header
        self.vdd = vdd
        self.cell = data.get("cell", "?")

    @classmethod
    def load(cls, build, cell, header, vdd):
        path = Path(build) / "cells" / f"{kit.short_name(cell)}.json"
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise RecordError(f"no characterisation of {cell}: {path} is missing") from None
        except json.JSONDecodeError as error:
            raise RecordError(f"{path} is not a readable characterisation record ({error})") from None
        return cls(data, str(path), header, vdd)

    def receiver(self, pin):
        entry = self.data.get("capacitance", {}).get(pin)
        name = f"{kit.short_name(self.cell)} pin {pin}"
        if entry is None:
            raise RecordError(f"{name} has no capacitance record")
        return Receiver(name, entry.get("receiver"), self.header.time_scale, self.header.capacitance_scale)

    def sensitised(self, pin, edge):
        """Side state of the pin's receiver run for an input edge, its slowest sensitised state."""
        entry = self.data.get("capacitance", {}).get(pin, {}).get("receiver", {})
        state = entry.get("states", {}).get(edge)
        if not state:
            raise RecordError(f"{kit.short_name(self.cell)} pin {pin} names no state of its {edge} receiver run")
        return state.partition(" ")[2]

    def blocked(self, pin, state):
        """A pin whose side inputs hold every output, measured in that state of its side inputs."""
        entry = self.data.get("capacitance", {}).get(pin, {}).get("blocked", {}).get(state)
        name = f"{kit.short_name(self.cell)} pin {pin} blocked [{state}]"
        if entry is None:
            raise RecordError(f"{name}: {self.source} holds no receiver model of that state "
                              "(python -m chops blocked measures it)")
        return Receiver(name, entry, self.header.time_scale, self.header.capacitance_scale)

    def blocked_capacitance(self, pin, state):
        """Full-swing capacitance of a blocked pin in library units."""
        entry = self.data.get("capacitance", {}).get(pin, {}).get("blocked", {}).get(state, {})
        if "capacitance" not in entry:
            raise RecordError(f"{kit.short_name(self.cell)} pin {pin} blocked [{state}]: {self.source} holds no "
                              "pin capacitance of that state (python -m chops blocked measures it)")
        return entry["capacitance"]

    def driver_off(self, pin, state):
        """A three-state output as a load on a bus, with its driver off in the given state."""
        entry = self.data.get("capacitance", {}).get(pin, {}).get("off", {}).get(state)
        return Receiver(f"{kit.short_name(self.cell)} pin {pin} off [{state}]", entry, self.header.time_scale,
                        self.header.capacitance_scale)

    def own(self, output, edge):
        """An output pin's own capacitance for an edge in library units: its written capacitance,
        which its decks took off each index and OpenSTA adds to the net. An output that is not
        three-state declares none."""
        pin = self.data.get("pins", {}).get(output)
        if pin is None:
            raise RecordError(f"{kit.short_name(self.cell)} has no pin {output}")
        if not pin.get("three_state"):
            return 0.0
        value = self.data.get("capacitance", {}).get(output, {}).get(edge)
        if value is None:
            raise RecordError(f"{kit.short_name(self.cell)} pin {output}: {self.source} gives no {edge} "
                              "capacitance, so its tables' index cannot be read")
        return float(value)

    def state(self, pin, output, state):
        for entry in self.data.get("states", []):
            if entry["pin"] == pin and entry["output"] == output and entry["state"] == state:
                return entry
        raise RecordError(f"{kit.short_name(self.cell)} has no side state [{state}] of {pin} to {output}")

    def driver(self, pin, output, state, edge):
        entry = self.state(pin, output, state)
        name = f"{kit.short_name(self.cell)} {pin}->{output} [{state}] {edge}"
        table = entry["tables"].get(edge)
        if table is None:
            raise RecordError(f"{name}: the state gives no {edge} edge")
        shares = self.data.get("driver_shares")
        if not shares:
            raise RecordError(f"{self.source} holds no driver shares")
        return Driver(name, shares, entry.get("index_1", []), entry.get("index_2", []), table.get("crossings"),
                      self.vdd, self.header.time_scale, self.header.capacitance_scale)


# ----------------------------------------------------------------------------
# Records that a case needs
# ----------------------------------------------------------------------------

def needed(design, rows, ties=()):
    """Cells of a case that need a record: every cell on a timed path of the stage rows, and every
    cell whose input sits on a net of one, each by its short name."""
    nets = {row["net"] for row in rows if row["net"]}
    instances = {row["instance"] for row in rows if row["kind"] == "cell"}
    for net in nets:
        if net in design.nets and net not in ties:
            instances |= {pin.instance for pin in design.nets[net].receivers + design.nets[net].drivers
                          if not pin.is_port}
    return sorted({kit.short_name(design.instances[instance][0]) for instance in instances
                   if instance in design.instances})


def require(cells, build):
    """Fail once, naming every cell without a record in build/cells and the command that makes them."""
    folder = Path(build) / "cells"
    missing = [cell for cell in sorted(set(cells)) if not (folder / f"{cell}.json").is_file()]
    if missing:
        raise RecordError(f"no cell record of {', '.join(missing)} in {folder}; "
                          f"python -m chops characterise {' '.join(missing)} makes them")
