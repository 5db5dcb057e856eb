# ----------------------------------------------------------------------------
# test_coupling.py    Name maps and coupling capacitors of a flow's SPEF
# ----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import numpy as np
import pytest

from chops.cases import spef
from chops.cases.spef import SpefError
from chops.paths import deck
from chops.reduce.tree import Load, build
from chops.spice import measure, runner

PS, FF = 1e-12, 1e-15

# u1 drives u2 through 1 kOhm; u2:A holds 10 fF to ground and 5 fF to node other:1 of a quiet net
PLAIN = """\
*SPEF "ieee 1481-1999"
*DESIGN "pair"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
a I *C 0.5 1.5

*D_NET n1 0.016
*CONN
*I u1:Y O *C 1.0 2.0 *L 0.0017 *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u1:Y 0.001
2 u2:A 0.010
3 other:1 u2:A 0.005
*RES
1 u1:Y u2:A 1
*END

*D_NET other 0.005
*CONN
*P a I
*I u3:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 other:1 u2:A 0.005
*RES
1 a other:1 0.1
2 other:1 u3:A 0.1
*END
"""

MAPPED = PLAIN.replace("*PORTS", "*NAME_MAP\n*1 u2\n*2 n1\n*3 other\n\n*PORTS").replace(
    "*D_NET n1", "*D_NET *2").replace("u2:A", "*1:A").replace("other:1", "*3:1").replace("*D_NET other", "*D_NET *3")


# ============================================================================
# Reader
# ============================================================================

def test_name_map_reads_as_the_plain_names():
    plain, mapped = spef.parse(PLAIN), spef.parse(MAPPED)
    assert "*1" in MAPPED and "u2:A" not in MAPPED
    assert sorted(mapped.nets) == ["n1", "other"]
    for name, net in plain.nets.items():
        other = mapped.nets[name]
        assert (other.connections, other.caps, other.couplings, other.resistors) == \
            (net.connections, net.caps, net.couplings, net.resistors)
    assert mapped.ports == {"a": "I"}


def test_header_units_and_coupling_are_read():
    net = spef.parse(PLAIN).nets["n1"]
    assert net.total == pytest.approx(16 * FF, abs=1e-6 * FF)
    assert net.resistors == [("u1:Y", "u2:A", pytest.approx(1000.0, abs=1e-9))]
    assert net.couplings == [("u2:A", "other:1", pytest.approx(5 * FF, abs=1e-6 * FF))]
    assert net.grounded["u2:A"] == pytest.approx(15 * FF, abs=1e-6 * FF)
    assert net.connections[0].cell == "sky130_fd_sc_hd__inv_1"


def test_coupling_of_zero_is_read_as_zero():
    net = spef.parse(PLAIN.replace("3 other:1 u2:A 0.005", "3 other:1 u2:A 0")).nets["n1"]
    assert net.couplings == [("u2:A", "other:1", 0.0)]


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *2", "*D_NET *9", r"\*9 is not in the name map"),
    ("*3 other\n", "*3 other\n*3 again\n", r"name map index \*3 is given twice"),
    ("*1 u2\n", "*1 u2 extra\n", "name map entry is not"),
    ("3 *3:1 *1:A 0.005", "3 *3:1 u3:A 0.005", "needs exactly one node on net n1"),
    ("3 *3:1 *1:A 0.005", "3 *3:1 *1:A abc", "abc is not a number"),
    ("3 *3:1 *1:A 0.005", "3 *3:1 *1:A -0.005", "-0.005 is negative"),
    ("*I u1:Y O *C 1.0 2.0 *L 0.0017", "*I u1:Y O *C 1.0 *L", r"\*L is not a number"),
    ("a I *C 0.5 1.5", "a I *Q 0.5", "not understood"),
])
def test_garbled_map_and_coupling_fail_by_line(old, new, message):
    assert old in MAPPED
    with pytest.raises(SpefError, match=r"line \d+: .*" + message):
        spef.parse(MAPPED.replace(old, new))


def test_coupling_to_a_node_on_no_net_fails():
    text = PLAIN.replace("3 other:1 u2:A 0.005", "3 far:1 u2:A 0.005")
    with pytest.raises(SpefError, match="net n1 couples to node far:1, which lies on no net of the SPEF"):
        spef.parse(text)


# ============================================================================
# Own calculator
# ============================================================================

def _tree(text):
    net = spef.parse(text).nets["n1"]
    return build("n1", net, "u1:Y", [Load("u2:A", "u2/A", 2 * FF)])


def test_coupling_to_a_quiet_net_adds_its_elmore_delay():
    # Hand value: the 5 fF behind 1 kOhm adds R Cc = 5 ps, and the total grows by 5 fF
    with_coupling = _tree(PLAIN)
    without = _tree(PLAIN.replace("3 other:1 u2:A 0.005\n", ""))
    assert with_coupling.elmore("u2/A") - without.elmore("u2/A") == pytest.approx(5 * PS, abs=1e-6 * PS)
    assert with_coupling.elmore("u2/A") == pytest.approx(1000.0 * 17 * FF, abs=1e-6 * PS)
    assert with_coupling.total() - without.total() == pytest.approx(5 * FF, abs=1e-6 * FF)
    assert with_coupling.moments()[0] == pytest.approx(18 * FF, abs=1e-6 * FF)


# ============================================================================
# Deck
# ============================================================================

def _delay(tmp_path, net, name, quiet_level=None):
    """50 % delay in ngspice from u1:Y, driven by a 1 ps ramp, to u2:A."""
    copy = deck.Copy(0, "n1", [])
    lines = deck.net_lines(copy, net, SimpleNamespace(outputs={}, name="pair"), deck.net_nodes([net]))
    if quiet_level is not None:
        lines = [line.replace(" 0 0", f" 0 {quiet_level}") if line.startswith("Vquiet") else line for line in lines]
    drive = copy.node("u1:Y")
    text = "\n".join([f"* {name}", f"Vin {drive} 0 pwl(0 0 100p 0 101p 1.8)"] + lines + [
        ".control", "set wr_singlescale", "set wr_vecnames", "tran 0.01p 300p", f"wrdata {tmp_path / name}.dat v({drive}) v({copy.node('u2:A')})",
        "echo chops-done", ".endc", ".end"])
    runner.run(text, tmp_path, name)
    waves = measure.read_wrdata(tmp_path / f"{name}.dat")
    time = waves["time"]
    return (measure.crossing(time, waves[f"v({copy.node('u2:A')})"], 0.9, "rise", name="u2:A")
            - measure.crossing(time, waves[f"v({drive})"], 0.9, "rise", name="u1:Y")), lines


def test_coupling_capacitor_in_the_deck_goes_to_the_quiet_net(tmp_path):
    net = spef.parse(PLAIN).nets["n1"]
    coupled, lines = _delay(tmp_path, net, "coupled")
    assert "Ccp0_n1_1 p0_u2_A p0_other_1 5.000000e-15" in lines
    assert "Vquiet_p0_other_1 p0_other_1 0 0" in lines

    # Hand value: a fast edge into R and C reaches half swing after ln 2 R C, so the coupling
    # capacitor of a quiet net adds ln 2 R Cc = 3.466 ps
    grounded, _ = _delay(tmp_path, spef.parse(PLAIN.replace("3 other:1 u2:A 0.005\n", "")).nets["n1"], "grounded")
    assert coupled - grounded == pytest.approx(math.log(2) * 1000.0 * 5 * FF, abs=0.05 * PS)
    assert coupled == pytest.approx(math.log(2) * 1000.0 * 15 * FF, abs=0.1 * PS)

    # The quiet net at the other rail gives the same delay
    high, _ = _delay(tmp_path, net, "high", quiet_level=1.8)
    assert high == pytest.approx(coupled, abs=0.001 * PS)


def test_coupling_between_two_nets_of_one_deck_is_written_once():
    parsed = spef.parse(PLAIN)
    nets = [parsed.nets["n1"], parsed.nets["other"]]
    copy = deck.Copy(0, "n1", [])
    present = deck.net_nodes(nets)
    lines = [line for net in nets for line in deck.net_lines(copy, net, SimpleNamespace(outputs={}, name="pair"),
                                                             present)]
    assert [line for line in lines if line.startswith("Cc")] == ["Ccp0_n1_1 p0_u2_A p0_other_1 5.000000e-15"]
    assert not any(line.startswith("Vquiet") for line in lines)
    assert np.isclose(sum(net.grounded["u2:A"] for net in nets[:1]), 15 * FF)
