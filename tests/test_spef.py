# ----------------------------------------------------------------------------
# test_spef.py    SPEF writer, reader and RC tree
# ----------------------------------------------------------------------------

import pytest

from chops.cases import spef
from chops.cases.definitions import Line
from chops.cases.generate import spef_net
from chops.cases.netlist import Net, NetlistError, Pin
from chops.cases.spef import Connection, SpefError

FF = 1e-15
PS = 1e-12


def _branched():
    # Driver u1:Y, a trunk to n:1, then one branch to u2:A and one through n:2 to the port y
    connections = [Connection("u1:Y", "I", "O", "sky130_fd_sc_hd__nand2_1"),
                   Connection("u2:A", "I", "I", "sky130_fd_sc_hd__inv_1"),
                   Connection("y", "P", "O")]
    caps = {"u1:Y": 0.5 * FF, "n:1": 1.5 * FF, "u2:A": 0.75 * FF, "n:2": 2.25 * FF, "y": 1.25 * FF}
    resistors = [("u1:Y", "n:1", 120.0), ("n:1", "u2:A", 300.0), ("n:1", "n:2", 450.0), ("n:2", "y", 80.0)]
    return spef.Net("n", sum(caps.values()), connections, caps, resistors)


def _text():
    return spef.write("top", {"a": "I", "y": "O"}, [_branched()])


def test_round_trip_of_a_branched_net():
    read = spef.parse(_text())
    assert read.design == "top" and read.ports == {"a": "I", "y": "O"}
    net = read.nets["n"]
    assert net.total == pytest.approx(6.25 * FF, abs=1e-6 * FF)
    assert net.driver.name == "u1:Y" and [c.name for c in net.receivers] == ["u2:A", "y"]
    assert net.connections[1].cell == "sky130_fd_sc_hd__inv_1" and net.connections[2].kind == "P"
    for node, farads in _branched().caps.items():
        assert net.caps[node] == pytest.approx(farads, abs=1e-6 * FF)
    assert net.resistors == [(a, b, pytest.approx(ohms, abs=1e-6)) for a, b, ohms in _branched().resistors]


def test_units_are_read_from_the_header():
    text = _text().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    net = spef.parse(text).nets["n"]
    assert net.caps["n:1"] == pytest.approx(1.5e-12, abs=1e-18)
    assert net.resistors[0][2] == pytest.approx(120e3, abs=1e-3)


def test_capacitance_of_zero_is_read_as_zero():
    net = spef.parse(_text().replace("\n2 n:1 1.5\n", "\n2 n:1 0\n")).nets["n"]
    assert net.caps["n:1"] == 0.0 and net.caps["u2:A"] == pytest.approx(0.75 * FF, abs=1e-6 * FF)


@pytest.mark.parametrize("old, new", [
    ("2 n:1 1.5", "2 n:1 abc"),
    ("2 n:1 1.5", "2 n:1 -1.5"),
    ("*I u2:A I *D", "*I u2:A X *D"),
    ("3 n:1 n:2 450", "3 n:1 n:2"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 FURLONG"),
    ("*RES", "*RESISTANCE"),
])
def test_garbled_spef_fails_by_line(old, new):
    lines = _text().splitlines()
    number = next(k for k, text in enumerate(lines, 1) if text.startswith(old))
    lines[number - 1] = lines[number - 1].replace(old, new)
    with pytest.raises(SpefError, match=f"line {number}:"):
        spef.parse("\n".join(lines) + "\n")


def test_truncated_spef_fails():
    text = _text()
    with pytest.raises(SpefError, match="ends inside net n"):
        spef.parse(text[:text.index("*END")])


def test_missing_unit_fails():
    with pytest.raises(SpefError, match="R_UNIT"):
        spef.parse(_text().replace("*R_UNIT 1 OHM\n", ""))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        spef.read(tmp_path / "absent.spef")


# Elmore delay of a two-segment line, worked out on paper:
# far = R1 (C1 + C2 + load) + R2 (C2 + load), near = R1 (C1 + C2 + load)
def test_elmore_of_a_two_segment_line_equals_the_hand_value():
    connections = [Connection("u1:Y", "I", "O"), Connection("u2:A", "I", "I"), Connection("u3:A", "I", "I")]
    caps = {"u1:Y": 1 * FF, "u2:A": 2 * FF, "u3:A": 3 * FF}
    net = spef.Net("n", 6 * FF, connections, caps, [("u1:Y", "u2:A", 100.0), ("u2:A", "u3:A", 200.0)])
    read = spef.parse(spef.write("top", {}, [net])).nets["n"]
    tree = read.tree()
    load = {"u3:A": 4 * FF}
    assert tree.elmore("u3:A", load) == pytest.approx(100 * 9 * FF + 200 * 7 * FF, abs=1e-4 * PS)
    assert tree.elmore("u2:A", load) == pytest.approx(0.9 * PS, abs=1e-4 * PS)
    assert tree.elmore("u3:A") == pytest.approx(100 * 5 * FF + 200 * 3 * FF, abs=1e-4 * PS)
    assert tree.elmore("u1:Y") == 0.0


def test_elmore_of_a_branch_counts_only_its_own_path():
    tree = _branched().tree()
    below_n1 = (1.5 + 0.75 + 2.25 + 1.25) * FF
    assert tree.elmore("u2:A") == pytest.approx(120 * below_n1 + 300 * 0.75 * FF, abs=1e-4 * PS)
    assert tree.elmore("y") == pytest.approx(120 * below_n1 + 450 * 3.5 * FF + 80 * 1.25 * FF, abs=1e-4 * PS)


def test_tree_refuses_a_loop_and_a_loose_node():
    net = _branched()
    net.resistors.append(("u2:A", "n:2", 10.0))
    with pytest.raises(SpefError, match="loop"):
        net.tree()
    net = _branched()
    net.resistors.pop()
    with pytest.raises(SpefError, match="node y is not connected"):
        net.tree()
    with pytest.raises(SpefError, match="no node"):
        _branched().tree().elmore("n:9")


def test_net_with_two_drivers_fails():
    net = _branched()
    net.connections.append(Connection("u9:Y", "I", "O"))
    with pytest.raises(SpefError, match="2 drivers"):
        net.driver


def test_line_places_near_and_far_receivers():
    net = Net("r9", Pin("Y", "u1", "sky130_fd_sc_hd__nor3_4"),
              [Pin("A", "u3", "sky130_fd_sc_hd__inv_1"), Pin("A", "u2", "sky130_fd_sc_hd__inv_1")])
    written = spef_net(net, Line(5000.0, 60 * FF, 4, ("u2/A", "u3/A")))
    tree = written.tree()
    assert [c.name for c in written.receivers] == ["u2:A", "u3:A"]
    assert tree.parent["u2:A"] == ("u1:Y", 1250.0)
    assert tree.order[-1] == "u3:A"
    assert sum(written.caps.values()) == pytest.approx(60 * FF, abs=1e-6 * FF)
    assert written.caps["u1:Y"] == pytest.approx(7.5 * FF, abs=1e-6 * FF)
    assert written.caps["u3:A"] == pytest.approx(7.5 * FF, abs=1e-6 * FF)
    assert written.caps["u2:A"] == pytest.approx(15 * FF, abs=1e-6 * FF)
    # Far receiver at the end of four segments: the Elmore sum over the line
    expected = 1250 * (52.5 + 37.5 + 22.5 + 7.5) * FF
    assert tree.elmore("u3:A") == pytest.approx(expected, abs=1e-4 * PS)


# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

def _bus():
    # u1:Z at the root, u3:A near, the second driver u2:Z in the middle and u4:A at the far end
    connections = [Connection("u1:Z", "I", "O", "sky130_fd_sc_hd__ebufn_2"),
                   Connection("u3:A", "I", "I", "sky130_fd_sc_hd__inv_1"),
                   Connection("u2:Z", "I", "O", "sky130_fd_sc_hd__ebufn_2"),
                   Connection("u4:A", "I", "I", "sky130_fd_sc_hd__inv_1")]
    caps = {"u1:Z": 1.0 * FF, "u3:A": 2.0 * FF, "u2:Z": 3.0 * FF, "u4:A": 1.5 * FF}
    resistors = [("u1:Z", "u3:A", 100.0), ("u3:A", "u2:Z", 200.0), ("u2:Z", "u4:A", 300.0)]
    return spef.Net("bus", sum(caps.values()), connections, caps, resistors)


def test_round_trip_of_a_net_with_two_drivers():
    read = spef.parse(spef.write("top", {}, [_bus()])).nets["bus"]
    assert [c.name for c in read.drivers] == ["u1:Z", "u2:Z"]
    assert [c.name for c in read.receivers] == ["u3:A", "u4:A"]
    assert [c.cell for c in read.drivers] == ["sky130_fd_sc_hd__ebufn_2"] * 2
    assert read.total == pytest.approx(7.5 * FF, abs=1e-6 * FF)
    assert read.resistors == [(a, b, pytest.approx(ohms, abs=1e-6)) for a, b, ohms in _bus().resistors]
    with pytest.raises(SpefError, match="net bus has 2 drivers"):
        read.driver


def test_tree_of_a_bus_is_rooted_at_the_named_driver():
    net = _bus()
    from_first, from_second = net.tree("u1:Z"), net.tree("u2:Z")
    assert from_first.order[0] == "u1:Z" and from_second.order[0] == "u2:Z"
    assert from_first.elmore("u4:A") == pytest.approx(100 * 6.5 * FF + 200 * 4.5 * FF + 300 * 1.5 * FF,
                                                      abs=1e-4 * PS)
    assert from_second.elmore("u4:A") == pytest.approx(300 * 1.5 * FF, abs=1e-4 * PS)
    assert from_second.elmore("u1:Z") == pytest.approx(200 * 3.0 * FF + 100 * 1.0 * FF, abs=1e-4 * PS)
    with pytest.raises(SpefError, match="2 drivers"):
        net.tree()
    with pytest.raises(SpefError, match="no driver u3:A"):
        net.tree("u3:A")


def test_line_of_a_bus_places_the_second_driver():
    net = Net("bus", Pin("Z", "u2", "sky130_fd_sc_hd__ebufn_2"),
              [Pin("A", "u4", "sky130_fd_sc_hd__inv_1"), Pin("A", "u3", "sky130_fd_sc_hd__inv_1")],
              [Pin("Z", "u1", "sky130_fd_sc_hd__ebufn_2")])
    written = spef_net(net, Line(600.0, 12 * FF, 3, ("u3/A", "u2/Z", "u4/A"), root="u1/Z"))
    assert [(c.name, c.direction) for c in written.connections] == [
        ("u1:Z", "O"), ("u3:A", "I"), ("u2:Z", "O"), ("u4:A", "I")]
    assert written.resistors == [("u1:Z", "u3:A", 200.0), ("u3:A", "u2:Z", 200.0), ("u2:Z", "u4:A", 200.0)]
    assert written.caps["u2:Z"] == pytest.approx(4 * FF, abs=1e-6 * FF)


@pytest.mark.parametrize("line, message", [
    (Line(600.0, 12 * FF, 3), "net bus has 2 drivers, and its line names no root"),
    (Line(600.0, 12 * FF, 3, root="u4/A"), "its line names u4/A among them"),
])
def test_line_of_a_bus_without_its_root_fails(line, message):
    net = Net("bus", Pin("Z", "u1", "sky130_fd_sc_hd__ebufn_2"), [Pin("A", "u4", "sky130_fd_sc_hd__inv_1")],
              [Pin("Z", "u2", "sky130_fd_sc_hd__ebufn_2")])
    with pytest.raises(NetlistError, match=message):
        spef_net(net, line)


def test_root_on_a_net_with_one_driver_fails():
    net = Net("n", Pin("Y", "u1", "sky130_fd_sc_hd__inv_1"), [Pin("A", "u2", "sky130_fd_sc_hd__inv_1")])
    with pytest.raises(NetlistError, match="names a root, but the net has one driver"):
        spef_net(net, Line(100.0, 2 * FF, 2, root="u1/Y"))
