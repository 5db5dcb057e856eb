# ----------------------------------------------------------------------------
# ties.py    Side-input ties against the slowest recorded states
# ----------------------------------------------------------------------------

import json
from pathlib import Path

from chops import kit
from chops.characterise.sidestates import POSITIVE, state_label

EDGES = ("rise", "fall")
THREE_STATE = ("three_state_enable", "three_state_disable")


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


def input_edge(group, output_edge):
    """Edge of the related pin that gives an output edge. A three-state arc starts on one input
    edge for both output edges: rising for a positive sense, falling for a negative one."""
    positive = group["sense"] == POSITIVE
    if group.get("timing_type") in THREE_STATE:
        return "rise" if positive else "fall"
    if positive:
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


def edge_states(group, edge):
    """Side states under which a group's output edge occurs; a table may hold fewer than its group."""
    return group["tables"][edge].get("states", group["states"])


def covered(case, instance, pin, output, edge, group):
    """Whether a false path of the case takes exactly this arc edge of one instance."""
    points = {f"{instance}/{pin}": input_edge(group, edge), f"{instance}/{output}": edge}
    for false_path in case.false_paths:
        if false_path.points and all(name in points and given in (None, points[name])
                                     for name, given in false_path.points):
            return True
    return False


def _record(case, cell, cells, records):
    if cell not in records:
        path = Path(cells) / f"{cell}.json"
        try:
            records[cell] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise TieError(f"{case.name}: no readable characterisation of {cell} ({error})") from None
    return records[cell]


def check(case, design, cells):
    """Every instance with one switching input and tied side inputs must be tied to the state that
    the characteriser recorded as slowest for that pin's groups, for both output edges, unless the
    case lists it as tied off the slowest state on purpose; its tie must still sensitise the pin.
    An instance that the case lists as blocked must be tied so that the pin switches no output.
    An output edge that the tie cannot give must be taken out by a false path of the case.
    Instances with several switching inputs are not judged here.

    Returns the ties on the slowest state and those listed off it, as (instance, pin, state)."""
    judged, exempt, problems = [], [], []
    records = {}
    inputs = instance_inputs(design)
    for instance in sorted(set(case.off_slowest) - set(inputs)):
        problems.append(f"{instance} is listed as tied off the slowest state but has no inputs in the design")
    for instance in sorted(set(case.blocked) - set(inputs)):
        problems.append(f"{instance} is listed as blocked but has no inputs in the design")

    for instance, pins in sorted(inputs.items()):
        switching = [pin for pin, net in pins.items() if net not in case.ties]
        side = {pin: case.ties[net] for pin, net in pins.items() if net in case.ties}
        listed = instance in case.off_slowest
        if len(switching) != 1 or not side:
            for what, names in (("tied off the slowest state", case.off_slowest), ("blocked", case.blocked)):
                if instance in names:
                    problems.append(f"{instance} is listed as {what} but has {len(switching)} switching inputs "
                                    f"and {len(side)} tied ones")
            continue
        pin, label = switching[0], state_label(tuple(sorted(side.items())))
        cell = kit.short_name(design.instances[instance][0])
        record = _record(case, cell, cells, records)
        groups = [group for group in record["groups"] if group["pin"] == pin and label in group["states"]]
        if instance in case.blocked:
            if groups:
                problems.append(f"{instance} ({cell}) {pin} is listed as blocked, but the tie {label} sensitises it")
            continue
        if not groups:
            problems.append(f"{instance} ({cell}) {pin}: the tie {label} does not sensitise the pin")
            continue

        slower = []
        for group in groups:
            for edge in EDGES:
                if label not in edge_states(group, edge):
                    if not covered(case, instance, pin, group["output"], edge, group):
                        problems.append(f"{instance} ({cell}) {pin}: the tie {label} cannot give "
                                        f"{group['output']} {edge} ({group.get('timing_type', 'combinational')}), "
                                        f"and no false path takes that edge out")
                    continue
                slowest = group["tables"][edge]["slowest"]
                if slowest != label:
                    slower.append(f"{instance} ({cell}) {pin}: tied to {label}, but {slowest} is the slowest "
                                  f"state for the output {edge} at {group['output']}")
        if listed and not slower:
            problems.append(f"{instance} ({cell}) {pin} is listed as tied off the slowest state, "
                            f"but {label} is the slowest")
        elif listed:
            exempt.append((instance, pin, label))
        else:
            problems += slower
            judged.append((instance, pin, label))
    if problems:
        raise TieError(f"{case.name}: " + "; ".join(problems))
    return judged, exempt


def blocked(case, design):
    """Receivers that the case lists as blocked, as (instance, pin, state) with the state of their ties."""
    found = []
    for instance, pins in sorted(instance_inputs(design).items()):
        if instance not in case.blocked:
            continue
        switching = [pin for pin, net in pins.items() if net not in case.ties]
        side = tuple(sorted((pin, case.ties[net]) for pin, net in pins.items() if net in case.ties))
        found += [(instance, pin, state_label(side)) for pin in switching]
    return found
