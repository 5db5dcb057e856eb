# ----------------------------------------------------------------------------
# definitions.py    Case designs, lines and constraints
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

PS = 1e-12
FF = 1e-15


@dataclass(frozen=True)
class Line:
    """A net as a resistive line of equal segments. Receivers sit at segment ends, in the
    given order from the driver (near first); receivers not named follow in sorted order."""
    ohms: float
    farads: float
    segments: int = 2
    order: tuple = ()


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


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

    @property
    def structural(self):
        return self.rtl is None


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


CASES = {case.name: case for case in (CHAIN_BASIC, RESISTIVE, ADDER_RTL)}
