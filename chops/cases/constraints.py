# ----------------------------------------------------------------------------
# constraints.py    Strict reader of a case's SDC
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path


class ConstraintError(ValueError):
    pass


@dataclass(frozen=True)
class FalsePath:
    """set_false_path through pins in order, each as (pin, edge) with edge rise, fall or None."""
    points: tuple
    reason: str


@dataclass
class Constraints:
    """A case's settings in seconds and farads, by port as the netlist names it (a[0]), and by pin
    (u2/B) for case analysis on pins."""
    name: str
    transitions: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    ties: dict = field(default_factory=dict)
    false_paths: tuple = ()
    input_delays: dict = field(default_factory=dict)
    output_delays: dict = field(default_factory=dict)
    clock: tuple = None
    pin_ties: dict = field(default_factory=dict)
    clock_ports: tuple = ()

    @property
    def inputs(self):
        """Transitions of the inputs that switch, the tied ones left out."""
        return {port: value for port, value in self.transitions.items() if port not in self.ties}

    def transition(self, port):
        if port not in self.transitions:
            raise ConstraintError(f"{self.name}: input {port} has no set_input_transition in its SDC")
        return self.transitions[port]

    def load(self, port):
        if port not in self.loads:
            raise ConstraintError(f"{self.name}: output {port} has no set_load in its SDC")
        return self.loads[port]


OBJECT = re.compile(r"\[get_(ports|pins) \{([^{}\s]+)\}\]")

# Commands of OpenSTA's write_sdc that set nothing chops measures: the clock network, which no
# timed path of chops runs through, design rule limits, and path limits that move required
# times but no arrival
UNTIMED = ("set_propagated_clock", "set_clock_uncertainty", "set_clock_latency", "set_clock_transition",
           "set_clock_groups", "set_max_transition", "set_max_capacitance", "set_max_fanout", "set_max_area",
           "set_max_delay", "set_min_delay", "set_multicycle_path")

# OpenSTA holds SDC values in single precision, and any decimal of up to six significant digits
# comes back from it unchanged at this rounding
DIGITS = 6


# ============================================================================
# Words and objects
# ============================================================================

@dataclass(frozen=True)
class Objects:
    kind: str
    names: tuple


def _closing(text, start, where):
    """Position after the bracket or brace that closes the one at start."""
    opening, closing = text[start], {"[": "]", "{": "}"}[text[start]]
    depth = 0
    for position in range(start, len(text)):
        if text[position] == opening:
            depth += 1
        elif text[position] == closing:
            depth -= 1
            if depth == 0:
                return position + 1
    raise ConstraintError(f"{where}: {opening} is not closed")


def _object(inner, where):
    """[get_ports {NAME}], [get_pins {NAME}], [get_clocks {NAME}], [current_design] and [list ...]."""
    inner = inner.strip()
    if inner.startswith("list "):
        found = _words(inner[5:], where)
        if not found or not all(isinstance(word, Objects) for word in found):
            raise ConstraintError(f"{where}: a list holds something other than objects")
        kinds = {word.kind for word in found}
        if len(kinds) != 1:
            raise ConstraintError(f"{where}: a list mixes {' and '.join(sorted(kinds))}")
        return Objects(kinds.pop(), tuple(name for word in found for name in word.names))
    if inner == "current_design":
        return Objects("design", ())
    match = re.fullmatch(r"get_(ports|pins|clocks|nets|cells) \{([^{}\s]+)\}", inner)
    if not match:
        raise ConstraintError(f"{where}: an object is not [get_ports {{NAME}}], [get_pins {{NAME}}] or "
                              f"[get_clocks {{NAME}}]")
    return Objects(match.group(1), (match.group(2),))


def _words(text, where):
    """Words of one command, with each bracketed object as Objects and a braced word unbraced."""
    found, position = [], 0
    while position < len(text):
        if text[position].isspace():
            position += 1
        elif text[position] == "[":
            end = _closing(text, position, where)
            found.append(_object(text[position + 1:end - 1], where))
            position = end
        elif text[position] == "{":
            end = _closing(text, position, where)
            found.append(text[position + 1:end - 1])
            position = end
        else:
            end = position
            while end < len(text) and not text[end].isspace() and text[end] not in "[{":
                end += 1
            word = text[position:end]
            if "]" in word or "}" in word:
                raise ConstraintError(f"{where}: an object is not [get_ports {{NAME}}] or [get_pins {{NAME}}]")
            found.append(word)
            position = end
    return found


def _commands(text):
    """Commands with their first line number, continuation lines joined, and the comment lines
    just above each."""
    commands, comments, pending, first = [], [], "", None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not pending:
            if not stripped:
                comments = []
                continue
            if stripped.startswith("#"):
                comments.append(stripped.lstrip("#").strip())
                continue
            first = number
        if stripped.endswith("\\"):
            pending += stripped[:-1] + " "
            continue
        commands.append((first, pending + stripped, [comment for comment in comments if comment]))
        pending, comments = "", []
    if pending:
        commands.append((first, pending, comments))
    return commands


# ============================================================================
# Values
# ============================================================================

def _number(text, where):
    if not isinstance(text, str):
        raise ConstraintError(f"{where}: an object stands where a number is needed")
    try:
        value = float(text)
    except ValueError:
        raise ConstraintError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ConstraintError(f"{where}: {text!r} is not a finite number")
    return float(f"{value:.{DIGITS}g}")


def _flags(words, allowed, where, command):
    """Flags of a command (each a word of allowed, with a value where allowed says so) and the
    rest in order."""
    flags, rest, position = {}, [], 0
    while position < len(words):
        word = words[position]
        if isinstance(word, str) and word.startswith("-") and not re.fullmatch(r"-[\d.].*", word):
            if word not in allowed:
                raise ConstraintError(f"{where}: {command} {word} is not a form that chops reads")
            if word in flags and not allowed[word]:
                raise ConstraintError(f"{where}: {command} gives {word} twice")
            if allowed[word]:
                if position + 1 >= len(words):
                    raise ConstraintError(f"{where}: {command} {word} has no value")
                flags.setdefault(word, []).append(words[position + 1])
                position += 2
                continue
            flags[word] = True
        else:
            rest.append(word)
        position += 1
    return flags, rest


def _one_port(rest, where, command):
    """The value and port of a command that ends in one [get_ports {NAME}]."""
    if len(rest) != 2 or not isinstance(rest[1], Objects) or rest[1].kind != "ports" or len(rest[1].names) != 1:
        raise ConstraintError(f"{where}: {command} must end in one [get_ports {{NAME}}]")
    return rest[0], rest[1].names[0]


def _edges(flags, where, command):
    """Edges that a -rise or -fall flag names, and whether the value is the maximum one."""
    edges = [edge for edge in ("rise", "fall") if flags.get(f"-{edge}")] or ["rise", "fall"]
    if flags.get("-min") and flags.get("-max"):
        raise ConstraintError(f"{where}: {command} gives -min and -max together")
    return edges, not flags.get("-min")


def _store(table, port, value, where, command, edges=("rise", "fall")):
    """Store one value by port; a port set twice for the same edge, or to different values for rise
    and fall, fails."""
    for edge in edges:
        key = (port, edge)
        if key in table:
            raise ConstraintError(f"{where}: {command} on {port} a second time")
        table[key] = value


def _single(table, where, command):
    """One value per port from values by (port, edge)."""
    found = {}
    for (port, edge), value in table.items():
        other = table.get((port, "fall" if edge == "rise" else "rise"))
        if other is None:
            raise ConstraintError(f"{where}: {command} on {port} gives its {edge} edge alone")
        if other != value:
            raise ConstraintError(f"{where}: {command} on {port} differs between rise and fall, and chops drives "
                                  "and loads a port with one value")
        found[port] = value
    return found


# ============================================================================
# Reader
# ============================================================================

def read(path, time_scale, capacitance_scale, canonical=False, top=None):
    """Settings of an SDC in chops's own form, or in OpenSTA's canonical form (write_sdc) where
    canonical is set. Commands that set nothing chops measures are passed over; any other command
    or form is refused by file and line. A false path needs its reason in the comment lines above
    it in chops's own form, since write_sdc keeps no comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ConstraintError(f"SDC {path} cannot be read ({error})") from None
    found = Constraints(path.stem)
    tables = {"transitions": {}, "loads": {}, "input_delays": {}, "output_delays": {}}
    false_paths, clock_ports = [], []
    for number, line, reason in _commands(text):
        where = f"{path}:{number}"
        words = _words(line, where)
        command, words = words[0], words[1:]

        if command == "current_design":
            if not canonical or len(words) != 1 or (top is not None and words[0] != top):
                raise ConstraintError(f"{where}: current_design must name the design {top}")
        elif command == "create_clock":
            flags, rest = _flags(words, {"-name": True, "-period": True, "-waveform": True, "-add": False},
                                 where, command)
            names, periods = flags.get("-name", []), flags.get("-period", [])
            if found.clock is not None or len(names) != 1 or len(periods) != 1 or len(rest) > 1:
                raise ConstraintError(f"{where}: create_clock must be -name NAME -period VALUE, and only once")
            if rest:
                if not isinstance(rest[0], Objects) or rest[0].kind != "ports":
                    raise ConstraintError(f"{where}: create_clock takes its source from [get_ports {{NAME}}]")
                clock_ports += list(rest[0].names)
            found.clock = (names[0], _number(periods[0], where) * time_scale)
        elif command in ("set_input_delay", "set_output_delay"):
            flags, rest = _flags(words, {"-clock": True, "-add_delay": False, "-max": False, "-min": False,
                                         "-rise": False, "-fall": False}, where, command)
            value, port = _one_port(rest, where, command)
            clock = flags.get("-clock", [None])
            name = clock[0].names[0] if isinstance(clock[0], Objects) and clock[0].kind == "clocks" else clock[0]
            if len(clock) != 1 or found.clock is None or name != found.clock[0]:
                raise ConstraintError(f"{where}: {command} must be VALUE -clock on the case's clock")
            edges, maximum = _edges(flags, where, command)
            if maximum:
                table = tables["input_delays" if command == "set_input_delay" else "output_delays"]
                _store(table, port, _number(value, where) * time_scale, where, command, edges)
        elif command == "set_input_transition":
            flags, rest = _flags(words, {"-max": False, "-min": False, "-rise": False, "-fall": False},
                                 where, command)
            value, port = _one_port(rest, where, command)
            edges, maximum = _edges(flags, where, command)
            if maximum:
                _store(tables["transitions"], port, _number(value, where) * time_scale, where, command, edges)
        elif command == "set_load":
            flags, rest = _flags(words, {"-pin_load": False, "-max": False, "-min": False}, where, command)
            value, port = _one_port(rest, where, command)
            if _edges(flags, where, command)[1]:
                _store(tables["loads"], port, _number(value, where) * capacitance_scale, where, command)
        elif command == "set_case_analysis":
            if len(words) != 2 or words[0] not in ("0", "1") or not isinstance(words[1], Objects) \
                    or words[1].kind not in ("ports", "pins") or len(words[1].names) != 1:
                raise ConstraintError(f"{where}: set_case_analysis must hold a port or a pin at 0 or 1")
            table = found.ties if words[1].kind == "ports" else found.pin_ties
            if words[1].names[0] in table:
                raise ConstraintError(f"{where}: set_case_analysis on {words[1].names[0]} a second time")
            table[words[1].names[0]] = int(words[0])
        elif command == "set_false_path":
            points = []
            if not words or len(words) % 2:
                raise ConstraintError(f"{where}: set_false_path must be a list of -through OBJECT")
            for flag, objects in zip(words[0::2], words[1::2]):
                edge = {"-through": None, "-rise_through": "rise", "-fall_through": "fall"}.get(flag, "bad")
                if edge == "bad" or not isinstance(objects, Objects) or objects.kind not in ("ports", "pins"):
                    raise ConstraintError(f"{where}: {flag} is not -through, -rise_through or -fall_through")
                points.append([(name, edge) for name in objects.names])
            if not reason and not canonical:
                raise ConstraintError(f"{where}: set_false_path has no reason written above it")

            # A point through several objects is any one of them, so each choice is a path of its own
            choices = [[]]
            for point in points:
                choices = [chosen + [one] for chosen in choices for one in point]
            false_paths += [FalsePath(tuple(chosen), " ".join(reason)) for chosen in choices]
        elif command in UNTIMED and canonical:
            continue
        else:
            raise ConstraintError(f"{where}: {command} is not a command that chops reads")

    found.transitions = _single(tables["transitions"], path, "set_input_transition")
    found.loads = _single(tables["loads"], path, "set_load")
    found.input_delays = _single(tables["input_delays"], path, "set_input_delay")
    found.output_delays = _single(tables["output_delays"], path, "set_output_delay")
    found.false_paths = tuple(false_paths)
    found.clock_ports = tuple(clock_ports)
    if found.clock is None:
        raise ConstraintError(f"{path}: no create_clock")
    if not canonical:
        _complete(found, path)
    return found


def _complete(found, path):
    """Every input of chops's own form switches or is held, and every output is loaded."""
    for port in found.input_delays:
        if port not in found.transitions:
            raise ConstraintError(f"{path}: input {port} has no set_input_transition")
    for port in found.output_delays:
        if port not in found.loads:
            raise ConstraintError(f"{path}: output {port} has no set_load")
    for port in list(found.ties) + list(found.transitions):
        if port not in found.input_delays:
            raise ConstraintError(f"{path}: {port} is set as an input but has no set_input_delay")
    for port in found.loads:
        if port not in found.output_delays:
            raise ConstraintError(f"{path}: {port} is loaded but has no set_output_delay")


def lacking(found, inputs, outputs):
    """One message naming every switching input without a transition and every output without a
    load, or None. inputs are the input ports that start timed paths, outputs those that end them."""
    transitions = [port for port in inputs if port not in found.transitions]
    loads = [port for port in outputs if port not in found.loads]
    parts = []
    if transitions:
        parts.append(f"no set_input_transition on {', '.join(transitions)}")
    if loads:
        parts.append(f"no set_load on {', '.join(loads)}")
    if not parts:
        return None
    return (f"the SDC gives {' and '.join(parts)}; chops drives every switching input with its transition "
            f"and loads every output with its load, so an SDC read after the flow's must set them")
