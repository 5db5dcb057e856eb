# ----------------------------------------------------------------------------
# sdc.py    SDC of a case
# ----------------------------------------------------------------------------

import textwrap

PERIOD_NS = 10.0
TIE_TRANSITION = 100e-12
REASON_WIDTH = 96


def _port(name):
    return f"[get_ports {{{name}}}]"


def _bus(port):
    return port.split("[")[0]


def write(case, design, header):
    """Constraints in the library's units: a virtual clock, port delays, input transitions,
    output loads, the case analysis of the side inputs and the false paths with their reasons."""
    time_unit, cap_unit = header.time_scale, header.capacitance_scale
    inputs = [port for port, direction in design.ports.items() if direction == "input"]
    outputs = [port for port, direction in design.ports.items() if direction == "output"]
    lines = [f"# {case.name}    constraints written by chops.cases", ""]

    lines += ["# Virtual clock and port delays",
              f"create_clock -name vclk -period {PERIOD_NS:g}"]
    lines += [f"set_input_delay 0 -clock vclk {_port(port)}" for port in inputs]
    lines += [f"set_output_delay 0 -clock vclk {_port(port)}" for port in outputs]

    lines += ["", "# Input transitions and output loads"]
    for port in inputs:
        if _bus(port) in case.inputs:
            transition = case.inputs[_bus(port)]
        elif port in case.ties:
            transition = TIE_TRANSITION
        else:
            raise ValueError(f"{case.name}: input {port} has no transition and no tie")
        lines.append(f"set_input_transition {transition / time_unit:.6g} {_port(port)}")
    for port in outputs:
        if _bus(port) not in case.outputs:
            raise ValueError(f"{case.name}: output {port} has no load")
        lines.append(f"set_load {case.outputs[_bus(port)] / cap_unit:.6g} {_port(port)}")

    if case.ties:
        lines += ["", "# Side inputs"]
        for port, value in case.ties.items():
            if design.ports.get(port) != "input":
                raise ValueError(f"{case.name}: tied port {port} is not an input")
            lines.append(f"set_case_analysis {value} {_port(port)}")

    if case.false_paths:
        lines += ["", "# Edges that cannot occur or cannot be measured"]
        for false_path in case.false_paths:
            lines += [f"# {reason}" for reason in _reason_lines(case, false_path)]
            lines.append("set_false_path " + " ".join(_through(case, design, pin, edge)
                                                      for pin, edge in false_path.points))
    return "\n".join(lines) + "\n"


def _reason_lines(case, false_path):
    lines = textwrap.wrap(false_path.reason, REASON_WIDTH)
    if not lines:
        raise ValueError(f"{case.name}: a false path has no reason")
    return lines


def _through(case, design, pin, edge):
    if edge not in (None, "rise", "fall"):
        raise ValueError(f"{case.name}: false path edge {edge!r} at {pin} is not rise or fall")
    instance, _, name = pin.rpartition("/")
    if instance:
        if name not in design.instances.get(instance, (None, {}))[1]:
            raise ValueError(f"{case.name}: false path pin {pin} is not in the design")
        target = f"[get_pins {{{pin}}}]"
    elif pin in design.ports:
        target = _port(pin)
    else:
        raise ValueError(f"{case.name}: false path pin {pin} is not in the design")
    return f"-{edge}_through {target}" if edge else f"-through {target}"
