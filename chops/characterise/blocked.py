# ----------------------------------------------------------------------------
# blocked.py    Receiver models of pins that a case's ties block
# ----------------------------------------------------------------------------

import json
from pathlib import Path

from chops import kit
from chops.characterise.sidestates import state_label
from chops.liberty.function import Function


class BlockedError(RuntimeError):
    pass


def blocks(pins, pin, levels):
    """True when the levels of the other inputs hold every output of a cell whatever pin does, its
    value and, for a three-state output, whether it drives. pins is a record's pin table."""
    outputs = [entry for entry in pins.values() if entry.get("direction") == "output"]
    if not outputs:
        raise BlockedError(f"the pin table of {pin}'s cell holds no output")
    for entry in outputs:
        function = Function(entry["function"])
        disabled = Function(entry["three_state"]) if entry.get("three_state") else None
        seen = set()
        for level in (0, 1):
            values = dict(levels) | {pin: level}
            if disabled is not None and disabled(**values):
                seen.add("off")
            else:
                seen.add(function(**values))
        if len(seen) > 1:
            return False
    return True


def instance_inputs(parasitics):
    """Input pins of every instance with the net on each, from a case's SPEF."""
    found = {}
    for name, net in parasitics.nets.items():
        for connection in net.connections:
            if connection.kind == "I" and connection.direction == "I":
                instance, pin = connection.name.split(":")
                found.setdefault(instance, {})[pin] = name
    return found


def blocked_state(pins, pin, nets, ties):
    """State of the other inputs of a receiver pin where the case's ties block it, or None. nets gives
    the net on each input of the instance, and a pin counts as blocked only when the ties hold every
    other input."""
    inputs = [name for name, entry in pins.items() if entry.get("direction") == "input" and name != pin]
    if not inputs or any(nets.get(name) not in ties for name in inputs):
        return None
    levels = {name: int(ties[nets[name]]) for name in inputs}
    if not blocks(pins, pin, levels):
        return None
    return state_label(tuple(sorted(levels.items())))


def wanted(case, parasitics, pin_tables):
    """Blocked receiver pins on the nets of a case that its ties do not hold, as
    {cell: {pin: {state: ["CASE instance/pin", ...]}}}. pin_tables gives a record's pin table by cell."""
    found = {}
    inputs = instance_inputs(parasitics)
    for name, net in sorted(parasitics.nets.items()):
        if name in case.ties:
            continue
        for connection in net.connections:
            if connection.kind != "I" or connection.direction != "I":
                continue
            instance, pin = connection.name.split(":")
            cell = kit.short_name(connection.cell)
            state = blocked_state(pin_tables(cell), pin, inputs[instance], case.ties)
            if state is not None:
                found.setdefault(cell, {}).setdefault(pin, {}).setdefault(state, []).append(
                    f"{case.name} {instance}/{pin}")
    return found


def read_record(build, cell):
    path = Path(build) / "cells" / f"{cell}.json"
    try:
        return path, json.loads(path.read_text())
    except FileNotFoundError:
        raise BlockedError(f"no characterisation of {cell}: {path} is missing") from None
    except json.JSONDecodeError as error:
        raise BlockedError(f"{path} is not a readable characterisation record ({error})") from None


def missing(record, pins):
    """States of each pin that the record does not hold yet, {pin: [state, ...]}."""
    found = {}
    for pin, states in pins.items():
        held = record.get("capacitance", {}).get(pin, {}).get("blocked", {})
        absent = sorted(state for state in states if state not in held)
        if absent:
            found[pin] = absent
    return found


def add(cell, pins, corner="tt", build="build"):
    """Measure the blocked states of a cell's pins that its record lacks and add them to the record,
    each with the receivers that need it. Returns the record's path and the states measured."""
    from chops.characterise.cell import Characteriser

    path, record = read_record(build, cell)
    absent = missing(record, pins)
    if absent:
        models = Characteriser(cell, corner, build).blocked(record, absent)
        for (pin, state), model in models.items():
            record["capacitance"][pin].setdefault("blocked", {})[state] = model
    for pin, states in pins.items():
        for state, receivers in states.items():
            model = record["capacitance"][pin]["blocked"][state]
            model["needed_by"] = sorted(set(model.get("needed_by", [])) | set(receivers))
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path, absent
