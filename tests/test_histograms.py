# ----------------------------------------------------------------------------
# test_histograms.py    Bins, statistics and files of the error histograms
# ----------------------------------------------------------------------------

import csv
from pathlib import Path

import pytest

from chops.analysis import histograms
from chops.analysis.histograms import HistogramError, Item
from chops.cases import spef

CASES = Path(__file__).parent / "cases"
RAMP_COLUMNS = ("case", "stage", "path", "row", "kind", "instance", "net", "from_pin", "to_pin", "from_edge",
                "to_edge", "tail_ps")
OWN_COLUMNS = ("case", "stage", "instance", "from_pin", "to_pin", "from_edge", "to_edge", "timing_type", "unseen")


def _write(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def _ramp_row(stage, tail, kind="cell", to_pin="u1/Y", to_edge="fall", net="n1"):
    from_pin = "u1/C" if kind == "cell" else "u1/Y"
    return ("chain_basic", stage, "y/rise", stage, kind, "u1", net, from_pin, to_pin, "rise", to_edge, tail)


def _case(tmp_path, ramp_rows):
    """Tables of chain_basic as the histograms read them, with a small ramp table."""
    ramp = _write(tmp_path / "ramp_stages.csv", RAMP_COLUMNS, ramp_rows)
    own = _write(tmp_path / "own_stages.csv", OWN_COLUMNS,
                 [("chain_basic", 0, "u1", "u1/C", "u1/Y", "rise", "fall", "combinational", 1)])
    return {"case": "chain_basic", "nets": spef.read(CASES / "chain_basic" / "chain_basic.spef").nets,
            "ramp": histograms._read(ramp, "ramp stage table"), "own": histograms._read(own, "own stage table")}


def _counts(body):
    """Counts of the bin lines of a text histogram, under bin first."""
    lines = body.splitlines()
    start = lines.index(next(line for line in lines if line.split()[:3] == ["From", "To", "Count"])) + 1
    return [int(line.split()[2]) for line in lines[start:]]


# ----------------------------------------------------------------------------
# Bins
# ----------------------------------------------------------------------------

def test_a_small_tail_table_gives_its_known_count_per_bin_with_under_and_over(tmp_path):
    # The cell tail scale runs from -10 ps in 24 bins of 2.5 ps to 50 ps
    tails = ["-12.0", "-10.0", "-7.6", "0.0", "1.2", "2.5", "49.9", "50.0", "61.5"]
    read = _case(tmp_path, [_ramp_row(stage, tail) for stage, tail in enumerate(tails)])
    items = histograms.tail_items(read)
    assert {item.arc_class for item in items} == {"cell fall"}
    body, (count, size, signed, worst) = histograms.text("tail", "cell fall", "chain_basic", items)
    expected = [0] * 26
    expected[0] = 1        # below -10
    expected[1] = 2        # -10.0 and -7.6
    expected[5] = 2        # 0.0 and 1.2
    expected[6] = 1        # 2.5
    expected[24] = 1       # 49.9
    expected[25] = 2       # 50.0 and 61.5
    assert _counts(body) == expected
    assert body.splitlines()[9].split()[:3] == ["below", "-10.00", "1"]
    assert body.splitlines()[-1].split()[:3] == ["+50.00", "above", "2"]
    assert count == 9 and size == pytest.approx(10.0, abs=1e-9) and signed == pytest.approx(1.2, abs=1e-9)
    assert worst.value == 61.5 and worst.name == "chain_basic u1/C rise -> u1/Y fall"


def test_scale_edges_are_exact_bin_bounds():
    scale = histograms.Scale(-0.5, 0.05, 20, "share", 3)
    found = histograms.counts([-0.5, -0.45, -0.4500001, 0.0, 0.49999, 0.5], scale)
    assert found[0] == 0 and found[1] == 2 and found[2] == 1 and found[11] == 1 and found[20] == 1
    assert found[21] == 1 and sum(found) == 6


def test_a_net_tail_of_zero_falls_in_the_middle_bin():
    # The net tail scale runs from -0.5 ps in 20 bins of 0.05 ps, so 0.0 opens bin 11 after the under bin
    body, _ = histograms.text("tail", "net far", "chain_basic", [Item("c", "net far", 0.0, "u1/Y -> y")])
    assert _counts(body) == [0] * 11 + [1] + [0] * 10


@pytest.mark.parametrize("values", [(0.3, -0.1), (-0.1, 0.3)])
def test_two_unequal_values_give_the_same_histogram_in_either_order(values):
    items = [Item("c", "cell rise", value, f"arc {value}") for value in values]
    body, (count, size, signed, worst) = histograms.text("kit", "cell rise", "all", items)
    assert (count, size, signed) == (2, pytest.approx(0.2, abs=1e-12), pytest.approx(0.1, abs=1e-12))
    assert worst.value == 0.3 and "Worst          +0.300 at arc 0.3" in body
    found = _counts(body)
    assert found[9] == 1 and found[17] == 1 and sum(found) == 2


@pytest.mark.parametrize("values", [(-0.4, 0.2), (0.2, -0.4)])
def test_the_worst_is_the_largest_size_with_its_sign(values):
    items = [Item("c", "cell fall", value, f"arc {value}") for value in values]
    assert histograms.statistics(items, "shares")[3].value == -0.4


@pytest.mark.parametrize("values", [(-0.3, 0.3), (0.3, -0.3)])
def test_equal_sizes_go_to_the_positive_value_in_either_order(values):
    items = [Item("c", "cell fall", value, f"arc {value}") for value in values]
    assert histograms.statistics(items, "shares")[3].value == 0.3


def test_an_empty_class_is_written_with_a_zero_count(tmp_path):
    body, (count, size, signed, worst) = histograms.text("tail", "three-state", "chain_basic", [])
    assert count == 0 and size is None and worst is None
    assert "Count          0" in body and "Worst          -" in body and sum(_counts(body)) == 0


# ----------------------------------------------------------------------------
# Arc classes
# ----------------------------------------------------------------------------

def test_net_classes_put_the_last_receiver_and_a_lone_one_far():
    nets = spef.read(CASES / "chain_basic" / "chain_basic.spef").nets
    assert histograms.net_class(nets, "chain_basic", "n1", "u1/Y", "u2/A") == "net near"
    assert histograms.net_class(nets, "chain_basic", "n1", "u1/Y", "u3/A") == "net far"
    assert histograms.net_class(nets, "chain_basic", "aoi_a1", "aoi_a1", "u5/A1") == "net far"
    with pytest.raises(HistogramError, match="u9/A is not a receiver of net n1"):
        histograms.net_class(nets, "chain_basic", "n1", "u1/Y", "u9/A")
    with pytest.raises(HistogramError, match="net nokit_net is not in the SPEF"):
        histograms.net_class(nets, "chain_basic", "nokit_net", "u1/Y", "u2/A")


def test_tail_rows_of_a_net_and_an_enable_take_their_classes(tmp_path):
    rows = [_ramp_row(0, "1.5"), _ramp_row(0, "0.02", "net", "u2/A"), _ramp_row(0, "0.03", "net", "u3/A"),
            _ramp_row(0, "0.03", "net", "u3/A")]
    read = _case(tmp_path, rows)
    classes = [(item.arc_class, item.value) for item in histograms.tail_items(read)]
    assert classes == [("cell fall", 1.5), ("net near", 0.02), ("net far", 0.03)]
    read["own"][0]["timing_type"] = "three_state_enable"
    assert histograms.tail_items(read)[0].arc_class == "three-state"


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tail, kind", [("nan", "finite number"), ("inf", "finite number"), ("", "number")])
def test_a_non_finite_or_missing_tail_fails_by_file_line_and_column(tmp_path, tail, kind):
    read = _case(tmp_path, [_ramp_row(0, "1.0"), _ramp_row(1, tail)])
    with pytest.raises(HistogramError, match=rf"ramp_stages\.csv line 3 \(case chain_basic stage 1 u1/Y\): "
                                             rf"tail_ps is not a {kind}"):
        histograms.tail_items(read)


def test_a_table_without_a_column_fails_by_name(tmp_path):
    path = _write(tmp_path / "own_stages.csv", OWN_COLUMNS[:-2], [("chain_basic", 0, "u1", "u1/C", "u1/Y", "rise",
                                                                   "fall")])
    with pytest.raises(HistogramError, match=r"own stage table .*own_stages\.csv has no column timing_type, unseen"):
        histograms._read(path, "own stage table")
    with pytest.raises(HistogramError, match=r"own_paths\.csv cannot be read"):
        histograms._read(tmp_path / "own_paths.csv", "own path table")


def test_a_non_finite_value_in_the_counts_or_statistics_fails():
    scale = histograms.Scale(-1.0, 0.5, 4, "share", 2)
    with pytest.raises(HistogramError, match="kit shares: nan is not a finite number"):
        histograms.counts([0.1, float("nan")], scale, "kit shares")
    with pytest.raises(HistogramError, match="not a finite number"):
        histograms.statistics([Item("c", "cell rise", float("inf"), "arc")], "kit shares")


def test_own_nets_refuse_a_case_without_rows(tmp_path):
    _write(tmp_path / "reports" / "own_nets.csv", ("case", "stage", "net", "from_pin", "to_pin", "to_edge"),
           [("chain_basic", 0, "n1", "u1/Y", "u2/A", "fall")])
    assert len(histograms.own_nets(tmp_path, ["chain_basic"])["chain_basic"]) == 1
    with pytest.raises(HistogramError, match="holds no net of case resistive"):
        histograms.own_nets(tmp_path, ["chain_basic", "resistive"])


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_two_runs_write_identical_text_and_png_files(tmp_path):
    items = {figure: [Item(case, arc_class, value, f"{case} arc {number}")
                      for number, (case, arc_class, value) in enumerate([
                          ("chain_basic", "cell rise", 0.12), ("chain_basic", "cell fall", -0.31),
                          ("resistive", "net near", 1.7), ("resistive", "net far", -6.2),
                          ("resistive", "three-state", 0.04)])]
             for figure in histograms.FIGURES}
    first = histograms.write(items, ["chain_basic"], tmp_path / "first")
    second = histograms.write(items, ["chain_basic"], tmp_path / "second")
    assert first == second
    names = sorted(path.relative_to(tmp_path / "first") for path in (tmp_path / "first").rglob("*") if path.is_file())
    assert len(names) == 2 * 3 * 5 * 2 + 1
    for name in names:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name
    assert (tmp_path / "first" / "all" / "kit_net_far.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    body = (tmp_path / "first" / "all" / "own_net_far.txt").read_text()
    assert "own calculator against the ramp rerun, net far, all cases" in body and "Worst          -6.20" in body
    assert _counts((tmp_path / "first" / "chain_basic" / "own_net_far.txt").read_text()) == [0] * 22


@pytest.mark.parametrize("own, share", [(94.0, -1.2), (106.0, 1.2), (11.0, 0.5)])
def test_own_cell_errors_are_signed_shares_of_5_percent_or_2_ps(tmp_path, own, share):
    ramp = 100.0 if own > 50.0 else 10.0
    rows = [{"case": "chain_basic", "stage": "0", "from_pin": "u1/C", "to_pin": "u1/Y", "from_edge": "rise",
             "to_edge": "fall", "timing_type": "combinational", "own_delay_ps": own, "ramp_delay_ps": ramp}]
    net = {"case": "chain_basic", "stage": "0", "net": "n1", "from_pin": "u1/Y", "to_pin": "u3/A", "to_edge": "fall",
           "own_delay_ps": "0.25", "ramp_delay_ps": "0.2"}
    read = {"case": "chain_basic", "own": rows, "nets": spef.read(CASES / "chain_basic" / "chain_basic.spef").nets}
    cell, wire = histograms.own_items(read, [net])
    assert cell.arc_class == "cell fall" and cell.value == pytest.approx(share, abs=1e-12)
    assert wire.arc_class == "net far" and wire.value == pytest.approx(0.05, abs=1e-12)
