# ----------------------------------------------------------------------------
# rules.py    Kit max slew and max capacitance of a case
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from chops.cases.netlist import NetlistError
from chops.sta.runner import SCRIPTS, StaError, run_inputs

SCRIPT = SCRIPTS / "design_rules.tcl"
VIOLATORS = "design_rules.txt"
WORST = "worst_capacitance.txt"

SECTIONS = {"max slew": "max_slew", "max capacitance": "max_capacitance"}
HEADING = re.compile(r"^Pin\s+Limit\s+(Slew|Cap)\s+Slack$")
RULE = re.compile(r"^-+$")
ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?) \((VIOLATED|MET)\)$")

# The report prints 6 decimals, so limit less value may differ from the slack by its rounding
ROUNDING = 1.5e-6


class RulesError(NetlistError):
    pass


@dataclass(frozen=True)
class Violation:
    """A pin of report_check_types with its limit and value in the Liberty's units (ns or pF)."""
    pin: str
    check: str
    limit: float
    value: float

    @property
    def past(self):
        return self.value > self.limit

    def text(self):
        unit, scale, digits = ("ns", 1.0, 3) if self.check == "max_slew" else ("fF", 1e3, 2)
        return (f"{self.pin} {self.check} {self.value * scale:.{digits}f} {unit} past its limit of "
                f"{self.limit * scale:.{digits}f} {unit}")


def parse(text, source, violators=True):
    """Rows of report_check_types; an empty report has none. A report of violators holds only pins
    past their limits. A line that is not part of the report's form, or a row whose verdict or slack
    disagrees with its limit and value, fails with its place."""
    found, section, heading = [], None, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{source} line {number}"
        if not line:
            continue
        if line in SECTIONS:
            section, heading = SECTIONS[line], False
            continue
        if section is None:
            raise RulesError(f"{where}: '{line}' stands outside a max slew or max capacitance section")
        if HEADING.match(line) or RULE.match(line):
            heading = True
            continue
        match = ROW.match(line)
        if match is None or not heading:
            raise RulesError(f"{where}: '{line}' is not a row of the report")
        pin, limit, value, slack, verdict = match.groups()
        limit, value, slack = float(limit), float(value), float(slack)
        if abs(limit - value - slack) > ROUNDING or (verdict == "VIOLATED") != (slack < 0.0):
            raise RulesError(f"{where}: pin {pin} has a slack of {slack:g} and is {verdict}, against its limit "
                             f"{limit:g} and value {value:g}")
        if violators and verdict != "VIOLATED":
            raise RulesError(f"{where}: pin {pin} is listed as a violator with a slack of {slack:g}")
        found.append(Violation(pin, section, limit, value))
    return found


def _report(raw, name):
    path = raw / name
    if not path.is_file():
        raise RulesError(f"OpenSTA wrote no {path}")
    return path.read_text(), path


def violators(case_dir, build, corner, name=None):
    """Pins of a written case past the kit's max_transition or max_capacitance, as OpenSTA times
    the case on the kit Liberty. The case is named after its folder unless name is given."""
    case_dir = Path(case_dir).resolve()
    name = name or case_dir.name
    inputs = {"netlist": case_dir / "netlist.v", "SDC": case_dir / f"{name}.sdc", "SPEF": case_dir / f"{name}.spef"}
    folder = Path(build).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        raw = run_inputs(name, inputs, folder, corner, SCRIPT)
    except StaError as error:
        raise RulesError(str(error)) from None
    found = parse(*_report(raw, VIOLATORS))
    worst = parse(*_report(raw, WORST), violators=False)
    if len(worst) > 1 or any(item.check != "max_capacitance" for item in worst):
        raise RulesError(f"case {name}: {WORST} holds {len(worst)} rows, not the one worst driver")
    return found + [item for item in worst if item.past and item not in found]


def check(case_dir, build, corner, name=None):
    """Refuse a written case with any pin past a kit limit, naming every such pin."""
    name = name or Path(case_dir).name
    found = violators(case_dir, build, corner, name)
    if found:
        raise RulesError(f"case {name}: " + "; ".join(item.text() for item in found))
