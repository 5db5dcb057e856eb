# ----------------------------------------------------------------------------
# ties.py    Side-input ties against the slowest recorded states
# ----------------------------------------------------------------------------

import json
from pathlib import Path

from chops import kit
from chops.characterise.sidestates import state_label

EDGES = ("rise", "fall")


class TieError(RuntimeError):
    pass


def instance_inputs(design):
    """Input pins of every instance with the net on each."""
    inputs = {}
    for net in design.nets.values():
        for pin in net.receivers:
            if not pin.is_port:
                inputs.setdefault(pin.instance, {})[pin.name] = net.name
    return inputs


def check(case, design, cells):
    """Every instance with one switching input and tied side inputs must be tied to the state that
    the characteriser recorded as slowest for that pin's group, for both output edges. Instances with
    several switching inputs are not judged here. Returns the judged ties as (instance, pin, state)."""
    judged, problems = [], []
    records = {}
    for instance, pins in sorted(instance_inputs(design).items()):
        switching = [pin for pin, net in pins.items() if net not in case.ties]
        side = {pin: case.ties[net] for pin, net in pins.items() if net in case.ties}
        if len(switching) != 1 or not side:
            continue
        pin, label = switching[0], state_label(tuple(sorted(side.items())))
        cell = kit.short_name(design.instances[instance][0])
        if cell not in records:
            path = Path(cells) / f"{cell}.json"
            try:
                records[cell] = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise TieError(f"{case.name}: no readable characterisation of {cell} ({error})") from None
        groups = [group for group in records[cell]["groups"] if group["pin"] == pin and label in group["states"]]
        if not groups:
            problems.append(f"{instance} ({cell}) {pin}: the tie {label} does not sensitise the pin")
            continue
        for edge in EDGES:
            slowest = groups[0]["tables"][edge]["slowest"]
            if slowest != label:
                problems.append(f"{instance} ({cell}) {pin}: tied to {label}, but {slowest} is the slowest "
                                f"state for the output {edge}")
        judged.append((instance, pin, label))
    if problems:
        raise TieError(f"{case.name}: " + "; ".join(problems))
    return judged
