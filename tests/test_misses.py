# ----------------------------------------------------------------------------
# test_misses.py    Misses list of every bound, sorted and named
# ----------------------------------------------------------------------------

import csv

import pytest

from chops import tables
from chops.analysis import misses
from chops.analysis.misses import BOUNDS, MissError
from chops.reduce.gates import GateError


def _stage(error, case="chain_basic", instance="u1", receiver="u3/A", edges=("rise", "fall")):
    spice = 100.0
    return {"case": case, "path": "y/rise", "instance": instance, "from_pin": f"{instance}/C",
            "to_pin": f"{instance}/Y", "receiver": receiver, "from_edge": edges[0], "to_edge": edges[1],
            "sta_ps": spice + 100.0 * error, "spice_ps": spice, "error": error, "error_ps": 100.0 * error}


def _own(own, ramp, unseen="1", instance="u3", case="resistive"):
    return {"case": case, "stage": "2", "instance": instance, "from_pin": f"{instance}/A", "to_pin": f"{instance}/Y",
            "from_edge": "fall", "to_edge": "rise", "unseen": unseen, "own_delay_ps": own, "ramp_delay_ps": ramp}


def _path(own, spice, path="y/fall"):
    return {"case": "chain_complex", "path": path, "own_path_ps": own, "spice_path_ps": spice}


def _playback(pi, ramp, net="r9"):
    return {"case": "resistive", "stage": "4", "net": net, "instance": "u1", "from_pin": "u1/C", "to_pin": "u1/Y",
            "from_edge": "rise", "to_edge": "fall", "pi_delay_ps": pi, "ramp_delay_ps": ramp}


def _sdf(sta, spice, allowance=0.002):
    return {"case": "tristate_a0", "path": "y_en/rise", "pin": "u1/Z", "edge": "fall", "sta_arrival_ps": sta,
            "spice_arrival_ps": spice, "allowance_ps": allowance}


def _order(path="y/rise", near_slew=157.070, far_slew=157.059):
    return {"case": "chain_basic", "path": path, "net": "y", "near": "u8/A", "far": "y", "near_arrival_ps": 521.267,
            "far_arrival_ps": 521.896, "near_slew_ps": near_slew, "far_slew_ps": far_slew}


JOINED = [{"path": "y/rise", "kind": "net", "to_pin": "u8/A", "to_edge": "fall"},
          {"path": "y/fall", "kind": "net", "to_pin": "u8/A", "to_edge": "rise"}]


# ----------------------------------------------------------------------------
# Each bound just past its limit
# ----------------------------------------------------------------------------

def test_an_opensta_stage_just_past_25_percent_is_listed_with_its_sign():
    found = misses.kit_stages([_stage(0.2499), _stage(0.2501, instance="u2"), _stage(-0.2501, instance="u4"),
                               _stage(-0.25, instance="u5")])
    assert [(miss.instance, round(miss.share, 4)) for miss in found] == [("u2", 1.0004), ("u4", -1.0004)]
    assert found[0].value == "OpenSTA 125.01" and found[0].reference == "SPICE 100.00"
    assert found[0].pins == "u2/C -> u2/Y -> u3/A" and found[0].edges == "rise -> fall"
    assert found[0].error_ps == pytest.approx(25.01, abs=1e-9) and found[0].bound == BOUNDS["kit"]


@pytest.mark.parametrize("own, ramp, listed", [(105.01, 100.0, True), (104.99, 100.0, False),
                                               (94.99, 100.0, True), (12.01, 10.0, True), (11.99, 10.0, False),
                                               (-11.99, -10.0, False), (-12.01, -10.0, True)])
def test_an_own_cell_delay_just_past_5_percent_or_2_ps_is_listed(own, ramp, listed):
    found = misses.own_stages([_own(own, ramp)])
    assert bool(found) == listed
    if listed:
        assert found[0].bound == BOUNDS["own"] and found[0].error_ps == pytest.approx(own - ramp, abs=1e-9)
        assert (found[0].share > 1.0) == (own > ramp) and abs(found[0].share) > 1.0


def test_a_seen_stage_past_the_bound_is_not_listed_and_a_garbled_flag_fails():
    assert misses.own_stages([_own(120.0, 100.0, unseen="0")]) == []
    with pytest.raises(MissError, match=r"case resistive stage 2: unseen is not 0 or 1 \('yes'\)"):
        misses.own_stages([_own(120.0, 100.0, unseen="yes")])


@pytest.mark.parametrize("own, listed", [(1100.1, True), (1099.9, False), (899.9, True), (900.1, False)])
def test_an_own_timed_path_just_past_10_percent_is_listed(own, listed):
    found = misses.own_paths([_path(own, 1000.0)])
    assert bool(found) == listed
    if listed:
        assert found[0].pins == "path to y" and found[0].edges == "fall" and found[0].bound == BOUNDS["path"]


def test_a_path_of_no_spice_delay_fails():
    with pytest.raises(GateError, match="not a positive delay"):
        misses.own_paths([_path(10.0, 0.0)])


@pytest.mark.parametrize("pi, listed", [(32.01, True), (32.0, False), (31.99, False), (28.0, False), (27.99, True)])
def test_a_pi_playback_just_past_5_percent_or_2_ps_is_listed(pi, listed):
    found = misses.playback([_playback(pi, 30.0)])
    assert bool(found) == listed
    if listed:
        assert found[0].pins == "u1/C -> u1/Y (net r9)" and found[0].bound == BOUNDS["playback"]


@pytest.mark.parametrize("sta, listed", [(10.0021, True), (10.0019, False), (9.9979, True)])
def test_an_sdf_arrival_just_past_its_rounding_is_listed(sta, listed):
    found = misses.sdf([_sdf(sta, 10.0)])
    assert bool(found) == listed
    if listed:
        assert found[0].instance == "u1" and found[0].bound == BOUNDS["sdf"]


def test_an_order_miss_is_listed_once_per_net_pair_and_edge_with_its_largest_shortfall():
    found = misses.order([_order(), _order(far_slew=157.010), _order("y/fall")], JOINED)
    assert [(miss.edges, miss.value, miss.reference) for miss in misses.ordered(found)] == [
        ("fall", "near slew 157.070", "far slew 157.010"), ("rise", "near slew 157.070", "far slew 157.059")]
    assert found[0].instance == "net y" and found[0].share is None and found[0].bound == BOUNDS["order"]


def test_an_order_miss_on_an_arc_outside_the_stage_table_fails():
    with pytest.raises(MissError, match="no net arc to u8/A on the path"):
        misses.order([_order("y_far/rise")], JOINED)


# ----------------------------------------------------------------------------
# Sorted list
# ----------------------------------------------------------------------------

def _every_bound():
    return [{"stages": [_stage(0.3), _stage(-0.4, case="adder_rtl", instance="u23")],
             "own": [_own(110.0, 100.0), _own(90.0, 100.0, instance="u2")], "paths": [_path(1200.0, 1000.0)],
             "playback": [_playback(55.0, 50.0)], "order": [_order()], "joined": JOINED,
             "sdf": [_sdf(10.01, 10.0)]}]


def test_the_list_is_sorted_and_the_same_for_both_orders_of_its_input():
    forward = misses.collect(_every_bound())
    reverse = misses.collect([{key: list(reversed(value)) for key, value in read.items()}
                              for read in _every_bound()])
    assert forward == reverse
    assert misses.ordered(list(reversed(forward))) == forward
    assert [(miss.case, miss.instance) for miss in forward] == [
        ("adder_rtl", "u23"), ("chain_basic", "net y"), ("chain_basic", "u1"), ("chain_complex", "-"),
        ("resistive", "u1"), ("resistive", "u2"), ("resistive", "u3"), ("tristate_a0", "u1")]
    assert misses.lines(forward) == misses.lines(reverse)


def test_every_bound_is_named_in_the_written_list_with_its_count(tmp_path):
    path = misses.write(misses.collect(_every_bound()), tmp_path)
    text = path.read_text()
    counts = {name: int(line.split()[0]) for line in text.splitlines() for name in BOUNDS.values()
              if line.endswith(name) and line.split()[0].isdigit()}
    assert counts == {BOUNDS["kit"]: 2, BOUNDS["own"]: 2, BOUNDS["path"]: 1, BOUNDS["playback"]: 1,
                      BOUNDS["order"]: 1, BOUNDS["sdf"]: 1}
    assert "adder_rtl      u23" in text and "-40.000" in text and "-1.60" in text


def test_an_empty_list_still_names_every_bound(tmp_path):
    text = misses.write([], tmp_path).read_text()
    assert all(f"    0  {name}" in text for name in BOUNDS.values())


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, kind", [("nan", "finite number"), ("", "number")])
def test_a_non_finite_or_missing_own_delay_fails_by_file_line_and_column(tmp_path, value, kind):
    path = tmp_path / "own_stages.csv"
    rows = [_own("105.0", "100.0"), _own(value, "100.0", instance="u4")]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    with pytest.raises(MissError, match=rf"own_stages\.csv line 3 \(case resistive stage 2\): own_delay_ps is not "
                                        rf"a {kind}"):
        misses.own_stages(tables.read(path))


def test_a_non_finite_stage_error_or_allowance_fails():
    stage = _stage(0.3)
    stage["error"] = float("nan")
    with pytest.raises(MissError, match=r"stage u1/C -> u3/A: error is not a finite number"):
        misses.kit_stages([stage])
    with pytest.raises(MissError, match="allowance_ps is not positive"):
        misses.sdf([_sdf(10.0, 10.0, allowance=0.0)])
