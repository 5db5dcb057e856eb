# ----------------------------------------------------------------------------
# definitions.py    Case designs, lines and constraints
# ----------------------------------------------------------------------------

import math
import random
from dataclasses import dataclass, field

PS = 1e-12
FF = 1e-15


@dataclass(frozen=True)
class Line:
    """A net as a resistive line of equal segments. Receivers sit at segment ends, in the
    given order from the driver (near first); receivers not named follow in sorted order.
    A bus starts at its root driver, and its other drivers take places like receivers."""
    ohms: float
    farads: float
    segments: int = 2
    order: tuple = ()
    root: str = None


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass(frozen=True)
class FalsePath:
    """set_false_path through pins in order, each as (pin, edge) with edge rise, fall or None."""
    points: tuple
    reason: str


@dataclass(frozen=True)
class Case:
    name: str
    inputs: dict
    outputs: dict
    line: Line
    ties: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    instances: tuple = ()
    rtl: str = None
    library: str = "kit"

    # Exceptions, each with its reason: instances tied off the slowest state, receivers whose ties
    # block the pin on the net, and false paths
    off_slowest: dict = field(default_factory=dict)
    blocked: dict = field(default_factory=dict)
    false_paths: tuple = ()

    # A drawn case is kept within the kit's max_transition and max_capacitance by the generator
    within_rules: bool = False

    @property
    def structural(self):
        return self.rtl is None

    @property
    def buses(self):
        return tuple(sorted(name for name, line in self.lines.items() if line.root is not None))

    def level(self, instance, pin, net):
        """Level at which a pin is held; a generated case holds ports only."""
        return self.ties.get(net)


def cell(name, cell_name, **pins):
    return Instance(name, f"sky130_fd_sc_hd__{cell_name}", pins)


# ----------------------------------------------------------------------------
# chain_basic
# ----------------------------------------------------------------------------

# The nor3_4 C stage has a 1.5 ns input slew and the lightest line with two inv_1
# receivers, so that its delay stays well below zero (about -11 ps in ngspice)
CHAIN_BASIC = Case(
    name="chain_basic",
    inputs={"c_in": 1500 * PS},
    ties={"nor_a": 0, "nor_b": 0, "aoi_a1": 1, "aoi_a2": 0, "aoi_b2": 1, "aoi_c1": 0, "nand_b": 1},
    outputs={"y": 5 * FF},
    line=Line(50.0, 1 * FF),
    instances=(
        cell("u1", "nor3_4", A="nor_a", B="nor_b", C="c_in", Y="n1"),
        cell("u2", "inv_1", A="n1"),
        cell("u3", "inv_1", A="n1", Y="n2"),
        cell("u4", "inv_1", A="n2"),
        cell("u5", "a221oi_1", A1="aoi_a1", A2="aoi_a2", B1="n2", B2="aoi_b2", C1="aoi_c1", Y="n3"),
        cell("u6", "inv_1", A="n3"),
        cell("u7", "nand2_1", A="n3", B="nand_b", Y="y"),
        cell("u8", "inv_1", A="y"),
        cell("u0", "inv_1", A="c_in"),
    ),
    lines={
        "c_in": Line(50.0, 1 * FF, 2, ("u0/A", "u1/C")),
        "n1": Line(50.0, 2 * FF, 2, ("u2/A", "u3/A")),
        "n2": Line(500.0, 8 * FF, 2, ("u4/A", "u5/B1")),
        "n3": Line(1000.0, 12 * FF, 3, ("u6/A", "u7/A")),
        "y": Line(200.0, 5 * FF, 2, ("u8/A", "y")),
    },
)


# ----------------------------------------------------------------------------
# resistive
# ----------------------------------------------------------------------------

# r9 is the nor3_4 net of design review R9 (5 kOhm and 60 fF in four segments), where
# total capacitance in place of Ceff misses the bound many times over. r2 is the 3 kOhm
# nor3_4 net of R2.
RESISTIVE = Case(
    name="resistive",
    inputs={"r9_in": 50 * PS, "r2_in": 100 * PS, "m_in": 200 * PS},
    ties={"r9_a": 0, "r9_b": 0, "r2_a": 0, "r2_b": 0, "nand_b": 1},
    outputs={"y_near": 5 * FF, "y_far": 5 * FF, "y_r2": 5 * FF, "y_m": 5 * FF},
    line=Line(100.0, 3 * FF),
    instances=(
        cell("u1", "nor3_4", A="r9_a", B="r9_b", C="r9_in", Y="r9"),
        cell("u2", "inv_1", A="r9", Y="y_near"),
        cell("u3", "inv_1", A="r9", Y="y_far"),
        cell("u4", "inv_1", A="y_near"),
        cell("u5", "inv_1", A="y_far"),
        cell("u6", "nor3_4", A="r2_a", B="r2_b", C="r2_in", Y="r2"),
        cell("u7", "inv_1", A="r2"),
        cell("u8", "nand2_1", A="r2", B="nand_b", Y="y_r2"),
        cell("u9", "inv_1", A="y_r2"),
        cell("u10", "inv_1", A="m_in", Y="m"),
        cell("u11", "nand2_1", A="m", B="nand_b"),
        cell("u12", "inv_1", A="m", Y="y_m"),
        cell("u13", "inv_1", A="y_m"),
        cell("u14", "inv_1", A="r9_in"),
        cell("u15", "inv_1", A="r2_in"),
        cell("u16", "inv_1", A="m_in"),
    ),
    lines={
        "r9": Line(5000.0, 60 * FF, 4, ("u2/A", "u3/A")),
        "r2": Line(3000.0, 20 * FF, 3, ("u7/A", "u8/A")),
        "m": Line(1000.0, 10 * FF, 2, ("u11/A", "u12/A")),
        "y_near": Line(100.0, 3 * FF, 2, ("u4/A", "y_near")),
        "y_far": Line(100.0, 3 * FF, 2, ("u5/A", "y_far")),
        "y_r2": Line(100.0, 3 * FF, 2, ("u9/A", "y_r2")),
        "y_m": Line(100.0, 3 * FF, 2, ("u13/A", "y_m")),
        "r9_in": Line(50.0, 1 * FF, 2, ("u14/A", "u1/C")),
        "r2_in": Line(50.0, 1 * FF, 2, ("u15/A", "u6/C")),
        "m_in": Line(50.0, 1 * FF, 2, ("u16/A", "u10/A")),
    },
)


# ----------------------------------------------------------------------------
# adder_rtl
# ----------------------------------------------------------------------------

ADDER_RTL = Case(
    name="adder_rtl",
    inputs={"a": 50 * PS, "b": 200 * PS},
    outputs={"sum": 5 * FF, "carry": 5 * FF, "less": 5 * FF, "equal": 5 * FF},
    line=Line(300.0, 4 * FF),
    library="own",
    rtl="""\
module adder_rtl (a, b, sum, carry, less, equal);
  input  [3:0] a;
  input  [3:0] b;
  output [3:0] sum;
  output       carry;
  output       less;
  output       equal;

  assign {carry, sum} = a + b;
  assign less = a < b;
  assign equal = a == b;
endmodule
""",
)


# ----------------------------------------------------------------------------
# chain_complex
# ----------------------------------------------------------------------------

# mux2i_2 S in both senses, each on its own path: u1 to y_pos and u8 to y_sum and y_cout.
# fa_1 A drives SUM in both senses (u3 positive, u10 negative) and COUT (u10).
#
# fa_1 A to SUM in the positive sense has no state that is slowest on both edges (B=1 CIN=1
# for SUM rising, B=0 CIN=0 falling), so u3 is the arc tied off the slowest state on purpose.
CHAIN_COMPLEX = Case(
    name="chain_complex",
    inputs={"s_pos": 100 * PS, "s_neg": 150 * PS},
    ties={"pos_a0": 1, "pos_a1": 0, "sum_b": 0, "sum_cin": 0, "aoi_a1": 1, "aoi_a2": 0, "aoi_b2": 1,
          "aoi_c1": 0, "neg_a0": 0, "neg_a1": 1, "carry_b": 0, "carry_cin": 1, "oai_a2_n": 1, "oai_b1": 1,
          "oai_b2": 0},
    outputs={"y_pos": 5 * FF, "y_sum": 5 * FF, "y_cout": 5 * FF},
    line=Line(100.0, 3 * FF),
    instances=(
        cell("u0", "inv_1", A="s_pos"),
        cell("u1", "mux2i_2", A0="pos_a0", A1="pos_a1", S="s_pos", Y="m_pos"),
        cell("u2", "inv_1", A="m_pos"),
        cell("u3", "fa_1", A="m_pos", B="sum_b", CIN="sum_cin", SUM="sum_pos"),
        cell("u4", "inv_1", A="sum_pos"),
        cell("u5", "a221oi_1", A1="aoi_a1", A2="aoi_a2", B1="sum_pos", B2="aoi_b2", C1="aoi_c1", Y="y_pos"),
        cell("u6", "inv_1", A="y_pos"),
        cell("u7", "inv_1", A="s_neg"),
        cell("u8", "mux2i_2", A0="neg_a0", A1="neg_a1", S="s_neg", Y="m_neg"),
        cell("u9", "inv_1", A="m_neg"),
        cell("u10", "fa_1", A="m_neg", B="carry_b", CIN="carry_cin", SUM="sum_neg", COUT="y_cout"),
        cell("u11", "inv_1", A="sum_neg"),
        cell("u12", "o2bb2ai_1", A1_N="sum_neg", A2_N="oai_a2_n", B1="oai_b1", B2="oai_b2", Y="y_sum"),
        cell("u13", "inv_1", A="y_sum"),
        cell("u14", "inv_1", A="y_cout"),
    ),
    lines={
        "s_pos": Line(50.0, 2 * FF, 2, ("u0/A", "u1/S")),
        "s_neg": Line(100.0, 3 * FF, 2, ("u7/A", "u8/S")),
        "m_pos": Line(800.0, 10 * FF, 2, ("u2/A", "u3/A")),
        "m_neg": Line(1500.0, 15 * FF, 3, ("u9/A", "u10/A")),
        "sum_pos": Line(2000.0, 25 * FF, 3, ("u4/A", "u5/B1")),
        "sum_neg": Line(400.0, 6 * FF, 2, ("u11/A", "u12/A1_N")),
        "y_pos": Line(200.0, 4 * FF, 2, ("u6/A", "y_pos")),
        "y_sum": Line(150.0, 3 * FF, 2, ("u13/A", "y_sum")),
        "y_cout": Line(1000.0, 12 * FF, 3, ("u14/A", "y_cout")),
    },
    off_slowest={
        "u3": "B and CIN held at 0 are slowest for SUM falling only; SUM rising runs that state's own "
              "table, which the own calculator must read in place of the slowest one",
    },
)


# ----------------------------------------------------------------------------
# tristate_a0 and tristate_a1
# ----------------------------------------------------------------------------

def _other(edge):
    return "fall" if edge == "rise" else "rise"


def tristate(level):
    """ebufn_2 u1 turns on onto bus_en, which its neighbour u2 holds at the other level while u1
    is off; en drives u2's TE_B directly and u1's through the inverter u0, so u2 lets go before u1
    takes over. u8 drives bus_data from data with a disabled ebufn_2 u9 on the line as a load."""
    other = 1 - level
    bus = "rise" if level else "fall"
    fight = _other(bus)
    return Case(
        name=f"tristate_a{level}",
        inputs={"en": 100 * PS, "data": 80 * PS},
        ties={"a_hold": level, "a_other": other, "te_on": 0, "te_off": 1, "a_off": level},
        outputs={"y_en": 5 * FF, "y_data": 5 * FF},
        line=Line(100.0, 3 * FF),
        instances=(
            cell("u0", "inv_1", A="en", Y="en_b"),
            cell("u1", "ebufn_2", A="a_hold", TE_B="en_b", Z="bus_en"),
            cell("u2", "ebufn_2", A="a_other", TE_B="en", Z="bus_en"),
            cell("u3", "inv_1", A="bus_en"),
            cell("u4", "inv_1", A="bus_en", Y="y_en"),
            cell("u5", "inv_1", A="y_en"),
            cell("u6", "inv_1", A="en_b"),
            cell("u7", "inv_1", A="data"),
            cell("u8", "ebufn_2", A="data", TE_B="te_on", Z="bus_data"),
            cell("u9", "ebufn_2", A="a_off", TE_B="te_off", Z="bus_data"),
            cell("u10", "inv_1", A="bus_data"),
            cell("u11", "inv_1", A="bus_data", Y="y_data"),
            cell("u12", "inv_1", A="y_data"),
        ),
        lines={
            "en": Line(200.0, 4 * FF, 2, ("u2/TE_B", "u0/A")),
            "en_b": Line(300.0, 5 * FF, 2, ("u6/A", "u1/TE_B")),
            "bus_en": Line(1000.0, 20 * FF, 3, ("u3/A", "u2/Z", "u4/A"), root="u1/Z"),
            "y_en": Line(100.0, 3 * FF, 2, ("u5/A", "y_en")),
            "data": Line(100.0, 3 * FF, 2, ("u7/A", "u8/A")),
            "bus_data": Line(500.0, 10 * FF, 3, ("u10/A", "u9/Z", "u11/A"), root="u8/Z"),
            "y_data": Line(100.0, 3 * FF, 2, ("u12/A", "y_data")),
        },
        false_paths=(
            FalsePath((("u1/TE_B", "fall"), ("u1/Z", fight)),
                      f"With A held at {level}, u1 turning on cannot make Z {fight} (design review R7)"),
            FalsePath((("u1/TE_B", "rise"),),
                      "u1 turning off hands bus_en to u2, whose own enable would make the edge"),
            FalsePath((("u2/TE_B", "fall"), ("u2/Z", bus)),
                      f"With A held at {other}, u2 turning on cannot make Z {bus}"),
            FalsePath((("u2/TE_B", "fall"), ("u2/Z", fight)),
                      "u2 turns on as en falls while u1 drives bus_en until en_b rises; the two fight, "
                      "which no table holds"),
            FalsePath((("u2/TE_B", "rise"),),
                      "u2 turning off leaves bus_en at its level until u1 drives it, so no edge comes from u2"),
        ),
    )


# ----------------------------------------------------------------------------
# blocked
# ----------------------------------------------------------------------------

# Off-path receivers whose ties hold every output, each the near receiver of a timed stage's net:
# mux2i_2 A0 with S at 1 on the fa_1 COUT net, and nor3_4 C with A at 1 on the o2bb2ai_1 net. A
# blocked pin draws a charge of its own, which no sensitised receiver model holds.
BLOCKED = Case(
    name="blocked",
    inputs={"a_in": 100 * PS, "b_in": 80 * PS},
    ties={"fa_b": 0, "fa_cin": 1, "mux_a1": 1, "mux_s": 1, "oai_a2_n": 1, "oai_b1": 1, "oai_b2": 0, "nor_a": 1,
          "nor_b": 0},
    outputs={"y_carry": 5 * FF, "y_oai": 5 * FF},
    line=Line(100.0, 3 * FF),
    instances=(
        cell("u0", "inv_1", A="a_in"),
        cell("u1", "fa_1", A="a_in", B="fa_b", CIN="fa_cin", COUT="carry"),
        cell("u2", "mux2i_2", A0="carry", A1="mux_a1", S="mux_s"),
        cell("u3", "inv_1", A="carry", Y="y_carry"),
        cell("u4", "inv_1", A="y_carry"),
        cell("u5", "inv_1", A="b_in"),
        cell("u6", "o2bb2ai_1", A1_N="b_in", A2_N="oai_a2_n", B1="oai_b1", B2="oai_b2", Y="oai"),
        cell("u7", "nor3_4", A="nor_a", B="nor_b", C="oai"),
        cell("u8", "inv_1", A="oai", Y="y_oai"),
        cell("u9", "inv_1", A="y_oai"),
    ),
    lines={
        "a_in": Line(50.0, 1 * FF, 2, ("u0/A", "u1/A")),
        "b_in": Line(50.0, 1 * FF, 2, ("u5/A", "u6/A1_N")),
        "carry": Line(200.0, 2 * FF, 2, ("u2/A0", "u3/A")),
        "oai": Line(200.0, 2 * FF, 2, ("u7/C", "u8/A")),
        "y_carry": Line(100.0, 3 * FF, 2, ("u4/A", "y_carry")),
        "y_oai": Line(100.0, 3 * FF, 2, ("u9/A", "y_oai")),
    },
    blocked={
        "u2": "S held at 1 passes A1, so A0 on carry switches no output",
        "u7": "A held at 1 holds Y low, so C on oai switches no output",
    },
)


# ----------------------------------------------------------------------------
# random_mix
# ----------------------------------------------------------------------------

# Switching pin, output and side ties of each characterised cell on the side state that the
# characteriser records as slowest for both output edges; the cases step checks every tie
# against build/cells. Pins with no such state are not drawn.
SLOWEST = {
    "nor3_4":    (("A", "Y", {"B": 0, "C": 0}), ("B", "Y", {"A": 0, "C": 0}), ("C", "Y", {"A": 0, "B": 0})),
    "a221oi_1":  (("B1", "Y", {"A1": 1, "A2": 0, "B2": 1, "C1": 0}),
                  ("B2", "Y", {"A1": 1, "A2": 0, "B1": 1, "C1": 0}),
                  ("C1", "Y", {"A1": 1, "A2": 0, "B1": 1, "B2": 0})),
    "inv_1":     (("A", "Y", {}),),
    "nand2_1":   (("A", "Y", {"B": 1}), ("B", "Y", {"A": 1})),
    "mux2i_2":   (("S", "Y", {"A0": 0, "A1": 1}), ("S", "Y", {"A0": 1, "A1": 0})),
    "fa_1":      (("A", "SUM", {"B": 0, "CIN": 1}), ("A", "COUT", {"B": 0, "CIN": 1}),
                  ("CIN", "SUM", {"A": 0, "B": 1}), ("CIN", "COUT", {"A": 0, "B": 1})),
    "o2bb2ai_1": (("A1_N", "Y", {"A2_N": 1, "B1": 1, "B2": 0}), ("A2_N", "Y", {"A1_N": 1, "B1": 1, "B2": 0})),
    "ebufn_2":   (("A", "Z", {"TE_B": 0}),),
}

# Draw of random_mix
RANDOM_SEED      = 29
RANDOM_CHAINS    = 28
RANDOM_LENGTHS   = (2, 4)
RANDOM_FANOUTS   = {2: 6, 3: 3, 4: 1}
RANDOM_OHMS      = (50.0, 5000.0)
RANDOM_FARADS    = (2 * FF, 60 * FF)
RANDOM_SEGMENTS  = (2, 4)
RANDOM_SLEWS     = (50 * PS, 500 * PS)
RANDOM_LOAD      = 5 * FF


def tie_port(instance, pin):
    return f"t_{instance}_{pin.lower()}"


def tied_cell(name, cell_name, arc, net, output=None):
    """An instance switching on one pin, its side pins on tie ports; returns it and its ties."""
    pin, out, side = arc
    pins = {pin: net} | {other: tie_port(name, other) for other in side}
    if output is not None:
        pins[out] = output
    return cell(name, cell_name, **pins), {tie_port(name, other): level for other, level in side.items()}


def _log_uniform(draw, low, high):
    return math.exp(draw.uniform(math.log(low), math.log(high)))


def random_line(draw, receivers):
    """A line from the ranges of the other cases, log-uniform in resistance and capacitance, with
    its receivers in a drawn order."""
    ohms = round(_log_uniform(draw, *RANDOM_OHMS))
    farads = round(_log_uniform(draw, RANDOM_FARADS[0] / FF, RANDOM_FARADS[1] / FF), 1) * FF
    segments = draw.randint(*RANDOM_SEGMENTS)
    order = list(receivers)
    draw.shuffle(order)
    return Line(float(ohms), farads, segments, tuple(order))


def random_mix(seed=RANDOM_SEED):
    """Chains of drawn cells from one input each to one output each. Every net is a drawn line
    with a drawn fanout, its further receivers being drawn cells whose outputs are left open."""
    draw = random.Random(seed)
    cells = sorted(SLOWEST)
    fanouts, weights = zip(*sorted(RANDOM_FANOUTS.items()))
    inputs, outputs, ties, instances, lines = {}, {}, {}, [], {}

    def place(name, net, output=None):
        cell_name = draw.choice(cells)
        arc = draw.choice(SLOWEST[cell_name])
        instance, held = tied_cell(name, cell_name, arc, net, output)
        instances.append(instance)
        ties.update(held)
        return f"{name}/{arc[0]}"

    for chain in range(1, RANDOM_CHAINS + 1):
        length = draw.randint(*RANDOM_LENGTHS)
        net = f"in{chain}"
        inputs[net] = round(_log_uniform(draw, RANDOM_SLEWS[0] / PS, RANDOM_SLEWS[1] / PS)) * PS
        for position in range(1, length + 2):
            last = position > length
            following = f"out{chain}" if position == length else f"n{chain}_{position}"
            receivers = [f"out{chain}"] if last else [place(f"c{chain}_{position}", net, following)]
            fanout = draw.choices(fanouts, weights)[0]
            receivers += [place(f"l{chain}_{position}_{number}", net) for number in range(1, fanout)]
            lines[net] = random_line(draw, receivers)
            if last:
                outputs[net] = RANDOM_LOAD
                break
            net = following

    return Case(
        name="random_mix",
        inputs=inputs,
        ties=ties,
        outputs=outputs,
        line=Line(100.0, 3 * FF),
        instances=tuple(instances),
        lines=lines,
        within_rules=True,
    )


CASES = {case.name: case for case in (CHAIN_BASIC, RESISTIVE, ADDER_RTL, CHAIN_COMPLEX, tristate(0), tristate(1),
                                      BLOCKED, random_mix())}
