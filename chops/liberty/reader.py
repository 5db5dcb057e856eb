# ----------------------------------------------------------------------------
# reader.py    Liberty header and cell reader
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np
from liberty.parser import parse_liberty

from chops.kit import KitError, full_name
from chops.liberty.function import Function, FunctionError


THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

CELL_START = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)


@dataclass
class Header:
    name: str
    source: str
    thresholds: dict
    slew_derate: float
    time_unit: str
    voltage_unit: str
    current_unit: str
    resistance_unit: str
    leakage_unit: str
    capacitance_unit: tuple
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: dict
    voltage_map: list
    driver_waveform: dict
    delay_model: str
    default_max_transition: float = None

    @property
    def time_scale(self):
        return _scale(self.time_unit, "s")

    @property
    def capacitance_scale(self):
        value, unit = self.capacitance_unit
        return value * _scale("1" + unit, "f")

    def slew_span(self, edge):
        """Fraction of the swing between the slew thresholds for an edge."""
        lower = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        return (upper - lower) / 100.0

    def ramp_time(self, slew, edge):
        """Full 0 to 100 % ramp time for a library slew value."""
        return slew * self.slew_derate / self.slew_span(edge)


@dataclass
class PinInfo:
    name: str
    direction: str
    function: str = None
    three_state: str = None
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    receiver: dict = None


@dataclass
class CellInfo:
    name: str
    area: float
    pins: dict
    pg_pins: dict
    index: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)

    @property
    def inputs(self):
        return [p for p in self.pins.values() if p.direction == "input"]

    @property
    def outputs(self):
        return [p for p in self.pins.values() if p.direction in ("output", "inout")]


PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _scale(unit, base):
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([fpnum]?)" + base + r"s?\s*", unit, re.I)
    if not match:
        raise KitError(f"unit {unit!r} is not understood")
    number = float(match.group(1)) if match.group(1) else 1.0
    return number * PREFIX[match.group(2).lower()]


def _text(value):
    if value is None:
        return None
    inner = getattr(value, "value", value)
    return str(inner).strip('"')


def _number(group, key, source):
    if key not in group.attributes_dict:
        raise KitError(f"{source}: attribute {key} is missing")
    raw = group.attributes_dict[key]
    try:
        return float(_text(raw))
    except (TypeError, ValueError):
        raise KitError(f"{source}: attribute {key} is not a number ({_text(raw)!r})") from None


def _string(group, key, source):
    if key not in group.attributes_dict:
        raise KitError(f"{source}: attribute {key} is missing")
    return _text(group.attributes_dict[key])


def _array(group, key, source):
    if key not in group.attributes_dict:
        raise KitError(f"{source}: attribute {key} is missing")
    try:
        return np.asarray(group.get_array(key), dtype=float)
    except (TypeError, ValueError):
        raise KitError(f"{source}: attribute {key} is not a list of numbers") from None


def _attributes(group):
    table = {}
    for attribute in group.attributes:
        table.setdefault(attribute.name, attribute.value)
    return table


def _parse(text, source):
    try:
        group = parse_liberty(text)
    except Exception as error:
        raise KitError(f"{source}: Liberty text could not be parsed ({str(error).splitlines()[0]})") from None
    _index_attributes(group)
    return group


def _index_attributes(group):
    group.attributes_dict = _attributes(group)
    for child in group.groups:
        _index_attributes(child)


def _group_end(text, start):
    depth = 0
    for position in range(text.index("{", start), len(text)):
        character = text[position]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    raise KitError("unterminated Liberty group")


def split_library(text):
    """Header text and the text of each cell group, by cell name."""
    starts = list(CELL_START.finditer(text))
    if not starts:
        return text, {}
    header = text[:starts[0].start()]
    cells = {match.group(1): match for match in starts}
    return header, cells


def read_header(path):
    text = open(path).read()
    header, cells = split_library(text)
    if not cells:
        return parse_header(text, str(path))
    return parse_header(header.rstrip() + "\n}\n", str(path))


def parse_header(text, source="<header>"):
    library = _parse(text, source)
    thresholds = {key: _number(library, key, source) for key in THRESHOLDS}
    for key, value in thresholds.items():
        if not 0.0 < value < 100.0:
            raise KitError(f"{source}: attribute {key} is out of range ({value})")
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise KitError(f"{source}: slew thresholds for {edge} are not in order")
    derate = _number(library, "slew_derate_from_library", source)
    if not derate > 0.0:
        raise KitError(f"{source}: attribute slew_derate_from_library is not positive ({derate})")

    load_unit = library.attributes_dict.get("capacitive_load_unit")
    if load_unit is None:
        raise KitError(f"{source}: attribute capacitive_load_unit is missing")
    try:
        load_unit = (float(_text(load_unit[0])), _text(load_unit[1]))
    except (TypeError, ValueError, IndexError):
        raise KitError(f"{source}: attribute capacitive_load_unit is not a number and a unit") from None

    conditions = {}
    for group in library.get_groups("operating_conditions"):
        conditions[_text(group.args[0])] = {
            key: _number(group, key, source) for key in ("voltage", "process", "temperature")}
    if not conditions:
        raise KitError(f"{source}: group operating_conditions is missing")

    waveforms = library.get_groups("normalized_driver_waveform")
    if not waveforms:
        raise KitError(f"{source}: group normalized_driver_waveform is missing")
    waveform = waveforms[0]
    _index_attributes(waveform)
    where = f"{source}: normalized_driver_waveform"
    driver = {
        "template": _text(waveform.args[0]) if waveform.args else None,
        "name": _text(waveform.attributes_dict.get("driver_waveform_name")),
        "index_1": np.ravel(_array(waveform, "index_1", where)).tolist(),
        "index_2": np.ravel(_array(waveform, "index_2", where)).tolist(),
        "values": np.atleast_2d(_array(waveform, "values", where)).tolist(),
    }
    if np.shape(driver["values"]) != (len(driver["index_1"]), len(driver["index_2"])):
        raise KitError(f"{where}: values do not fit index_1 and index_2")

    voltage_map = [(_text(pair[0]), float(pair[1])) for pair in
                   (attribute.value for attribute in library.attributes if attribute.name == "voltage_map")]

    max_transition = library.attributes_dict.get("default_max_transition")
    header = Header(
        name=_text(library.args[0]),
        source=source,
        thresholds=thresholds,
        slew_derate=derate,
        time_unit=_string(library, "time_unit", source),
        voltage_unit=_string(library, "voltage_unit", source),
        current_unit=_string(library, "current_unit", source),
        resistance_unit=_string(library, "pulling_resistance_unit", source),
        leakage_unit=_string(library, "leakage_power_unit", source),
        capacitance_unit=load_unit,
        nom_voltage=_number(library, "nom_voltage", source),
        nom_temperature=_number(library, "nom_temperature", source),
        nom_process=_number(library, "nom_process", source),
        operating_conditions=conditions,
        voltage_map=voltage_map,
        driver_waveform=driver,
        delay_model=_string(library, "delay_model", source),
        default_max_transition=float(_text(max_transition)) if max_transition is not None else None,
    )

    # Units are read here once, so that a garbled one fails the header and not a later step
    for unit, base in ((header.time_unit, "s"), ("1" + header.capacitance_unit[1], "f")):
        try:
            _scale(unit, base)
        except KitError as error:
            raise KitError(f"{source}: {error}") from None
    return header


def read_cells(path, names):
    """CellInfo for each named cell of a Liberty file."""
    text = open(path).read()
    _, starts = split_library(text)
    cells = {}
    for name in names:
        cell = full_name(name)
        if cell not in starts:
            raise KitError(f"cell {cell} not found in {path}")
        begin = starts[cell].start()
        body = text[begin:_group_end(text, begin)]
        cells[cell] = parse_cell("library (cells) {\n" + body + "\n}\n", cell, str(path))
    return cells


def _merge_axis(values):
    """Sorted index values, with copies that differ only by rounding merged."""
    merged = []
    for value in sorted(values):
        if merged and abs(value - merged[-1]) <= 1e-5 * max(abs(value), 1e-12):
            continue
        merged.append(value)
    return merged


def parse_cell(text, cell, source):
    library = _parse(text, source)
    groups = [g for g in library.get_groups("cell") if _text(g.args[0]) == cell]
    if not groups:
        raise KitError(f"cell {cell} not found in {source}")
    group = groups[0]
    where = f"{source}: cell {cell}"
    area = _number(group, "area", where)

    pins, index, tables, arcs = {}, {}, {}, []
    for pin in group.get_groups("pin"):
        name = _text(pin.args[0])
        direction = _string(pin, "direction", f"{where} pin {name}")
        info = PinInfo(name, direction,
                       function=_text(pin.attributes_dict.get("function")),
                       three_state=_text(pin.attributes_dict.get("three_state")))
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if key in pin.attributes_dict:
                setattr(info, key, _number(pin, key, f"{where} pin {name}"))
        for receiver in pin.get_groups("receiver_capacitance"):
            info.receiver = {}
            for table in receiver.groups:
                source_table = f"{where} pin {name} {table.group_name}"
                axis = np.ravel(_array(table, "index_1", source_table))
                values = np.ravel(_array(table, "values", source_table))
                if values.shape != axis.shape:
                    raise KitError(f"{source_table}: values do not fit index_1 ({axis.size} points)")
                info.receiver[table.group_name] = (tuple(axis.tolist()), tuple(values.tolist()))
        pins[name] = info
        for timing in pin.get_groups("timing"):
            related = _string(timing, "related_pin", f"{where} pin {name} timing")
            arcs.append({"related": related, "pin": name,
                         "sense": _text(timing.attributes_dict.get("timing_sense")),
                         "type": _text(timing.attributes_dict.get("timing_type")) or "combinational",
                         "tables": sorted(group.group_name for group in timing.groups)})
            for table_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for table in timing.get_groups(table_name):
                    source_table = f"{where} pin {name} {table_name} from {related}"

                    # A scalar table (the kit's three_state_disable transitions) has no grid
                    # to sweep, so it is only checked to hold one number
                    if table.args and _text(table.args[0]) == "scalar":
                        if _array(table, "values", source_table).size != 1:
                            raise KitError(f"{source_table}: a scalar table holds more than one value")
                        continue
                    axes = (tuple(np.ravel(_array(table, "index_1", source_table)).tolist()),
                            tuple(np.ravel(_array(table, "index_2", source_table)).tolist()))
                    values = _array(table, "values", source_table)
                    if values.shape != (len(axes[0]), len(axes[1])):
                        raise KitError(f"{source_table}: values do not fit index_1 ({len(axes[0])} points) "
                                       f"and index_2 ({len(axes[1])} points)")
                    if table_name.startswith("cell_"):
                        index.setdefault((related, name), set()).add(axes)
                    tables.setdefault((related, name, table_name), []).append((axes[0], axes[1], values))

    # Pins
    if not any(pin.direction in ("output", "inout") for pin in pins.values()):
        raise KitError(f"{where}: the cell has no output pin")
    inputs = {pin.name for pin in pins.values() if pin.direction == "input"}
    for pin in pins.values():
        if pin.direction == "output" and not pin.function:
            raise KitError(f"{where}: output pin {pin.name} has no function")
        for kind, expression in (("function", pin.function), ("three_state", pin.three_state)):
            if not expression:
                continue
            try:
                unknown = set(Function(expression).inputs) - inputs
            except FunctionError as error:
                raise KitError(f"{where}: {kind} of pin {pin.name} cannot be read ({error})") from None
            if unknown:
                raise KitError(f"{where}: {kind} of pin {pin.name} names {', '.join(sorted(unknown))}, "
                               f"which is not an input pin of the cell")
    for related, output in index:
        if related not in pins or pins[related].direction != "input":
            raise KitError(f"{where}: timing of pin {output} names related_pin {related}, "
                           f"which is not an input pin of the cell")

    grids = {}
    for key, axes in index.items():
        slews = _merge_axis(value for pair in axes for value in pair[0])
        loads = _merge_axis(value for pair in axes for value in pair[1])
        grids[key] = (slews, loads)

    pg_pins = {}
    for pg in group.get_groups("pg_pin"):
        pg_pins[_text(pg.args[0])] = {
            key: _text(pg.attributes_dict[key]) for key in ("pg_type", "voltage_name", "related_bias_pin",
                                                            "physical_connection")
            if key in pg.attributes_dict}
    return CellInfo(cell, area, pins, pg_pins, grids, tables, arcs)
