# ----------------------------------------------------------------------------
# test_regression.py    Cause ranking of the kit stage error
# ----------------------------------------------------------------------------

import csv
import shutil
from pathlib import Path

import numpy as np
import pytest

from chops.analysis import regression
from chops.analysis.regression import FEATURES, HELD_OUT, RegressionError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = CASES / "tables" / "chain_basic"

SPANS = {"input_slew_ps": (20.0, 1500.0), "load_ff": (2.0, 60.0), "shielding": (0.0, 0.6),
         "slew_ratio": (0.2, 9.0), "tail_ps": (-10.0, 20.0), "leak_delay_ps": (0.0, 4.0),
         "kit_offset": (-0.2, 0.5)}


def synthetic(cause=None, training=120, held=40, seed=7):
    """Stages with every feature drawn at random; the error follows cause alone, or is noise."""
    random = np.random.default_rng(seed)
    rows = []
    for number in range(training + held):
        case = HELD_OUT[number % len(HELD_OUT)] if number >= training else f"train_{number % 4}"
        row = {"case": case, "path": f"y{number}/rise", "instance": f"u{number}", "from_pin": f"u{number}/A",
               "to_pin": f"u{number}/Y", "receiver": f"u{number + 1}/A", "from_edge": "rise", "to_edge": "fall"}
        for name in FEATURES:
            low, high = SPANS[name]
            row[name] = float(random.uniform(low, high))
        if cause is None:
            row["error"] = float(random.normal(0.0, 0.1))
        else:
            low, high = SPANS[cause]
            row["error"] = float(0.4 * np.sin(3.0 * (row[cause] - low) / (high - low)))
        rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cause", ["shielding", "kit_offset"])
def test_the_one_cause_ranks_first(cause):
    result = regression.fit(synthetic(cause))
    assert result["ranking"][0][0] == cause
    assert result["ranking"][0][1] > 5.0 * max(abs(mean) for _, mean, _ in result["ranking"][1:])
    assert result["boosted_r2"] > 0.8


def test_the_same_seed_gives_identical_importances():
    rows = synthetic("tail_ps")
    first, second = regression.fit(rows), regression.fit(rows)
    assert first["ranking"] == second["ranking"]
    assert first["boosted_r2"] == second["boosted_r2"]


def test_cases_stay_whole_on_one_side():
    training, held = regression.split(synthetic("load_ff"))
    assert {row["case"] for row in held} == set(HELD_OUT)
    assert not {row["case"] for row in training} & set(HELD_OUT)
    assert len(training) == 120 and len(held) == 40


# The six committed cases and random_mix: random_mix is not held out, so it trains whole
SEVEN = ("chain_basic", "resistive", "adder_rtl", "chain_complex", "tristate_a0", "tristate_a1", "random_mix")


def test_random_mix_trains_whole_and_the_report_counts_each_side_by_case(tmp_path):
    rows = synthetic("kit_offset", training=0, held=0)
    counts = {"chain_basic": 8, "resistive": 16, "adder_rtl": 67, "chain_complex": 14, "tristate_a0": 7,
              "tristate_a1": 7, "random_mix": 182}
    base = synthetic("kit_offset", training=sum(counts.values()), held=0)
    for row, case in zip(base, [name for name in SEVEN for _ in range(counts[name])]):
        rows.append(row | {"case": case})
    training, held = regression.split(rows)
    assert {row["case"] for row in training} == set(SEVEN) - set(HELD_OUT)
    assert len(training) == 270 and len(held) == 31
    summary = regression.report(rows, tmp_path)
    assert summary[0] == ("regression: 270 training stages (adder_rtl 67, chain_complex 14, random_mix 182, "
                          "tristate_a0 7), 31 held out (chain_basic 8, resistive 16, tristate_a1 7)")
    assert summary[1].startswith("held-out R^2 ") and " boosted, " in summary[1] and summary[1].endswith(" linear")
    assert all(f"{name} " in summary[2] and " +- " in summary[2] for name in FEATURES)


def test_report_writes_both_fits_and_the_ranking(tmp_path):
    summary = regression.report(synthetic("kit_offset"), tmp_path)
    text = (tmp_path / "regression.txt").read_text()
    assert "Training stages: 120" in text and "Held-out stages: 40" in text
    assert "| 1 | kit_offset |" in text
    assert "does not explain" not in text
    assert summary[0].startswith("regression: 120 training stages")
    with open(tmp_path / "regression_stages.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 160
    assert {row["side"] for row in rows if row["case"] in HELD_OUT} == {"held-out"}


def test_a_negative_r2_is_written_as_it_is(tmp_path):
    summary = regression.report(synthetic(None), tmp_path)
    result = regression.fit(synthetic(None))
    assert result["boosted_r2"] < 0.0
    text = (tmp_path / "regression.txt").read_text()
    assert f"| {result['boosted_r2']:.4f} |" in text
    assert "the ranking below does not explain the stage error" in text
    assert any("below zero" in line for line in summary)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_too_few_held_out_stages_fail():
    regression.split(synthetic("tail_ps", held=regression.MIN_HELD_OUT))
    with pytest.raises(RegressionError, match=f"{regression.MIN_HELD_OUT - 1} held-out stages, at least"):
        regression.fit(synthetic("tail_ps", held=regression.MIN_HELD_OUT - 1))


def test_too_few_training_stages_fail():
    regression.split(synthetic("tail_ps", training=regression.MIN_TRAINING))
    with pytest.raises(RegressionError, match=f"{regression.MIN_TRAINING - 1} training stages, at least"):
        regression.fit(synthetic("tail_ps", training=regression.MIN_TRAINING - 1))


def test_a_missing_feature_column_fails_by_name():
    rows = synthetic("shielding")
    del rows[5]["kit_offset"]
    with pytest.raises(RegressionError, match=r"stage train_1 y5/rise u5/A rise u6/A: no column kit_offset"):
        regression.fit(rows)


@pytest.mark.parametrize("value", [float("nan"), "inf", ""])
def test_a_value_that_is_not_finite_fails_by_name(value):
    rows = synthetic("shielding")
    rows[130]["tail_ps"] = value
    with pytest.raises(RegressionError, match=r"stage \w+ y130/rise u130/A rise u131/A: tail_ps is not a"):
        regression.fit(rows)


# ----------------------------------------------------------------------------
# Features of a real case
# ----------------------------------------------------------------------------

def _build(tmp_path, drop=None):
    folder = tmp_path / "cases" / "chain_basic"
    folder.mkdir(parents=True)
    for name in ("sta_stages.csv", "spice_stages.csv", "ramp_stages.csv", "own_stages.csv"):
        shutil.copy(TABLES / name, folder / name)
    if drop:
        table, column = drop
        with open(folder / table) as handle:
            rows = list(csv.DictReader(handle))
        with open(folder / table, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=[key for key in rows[0] if key != column])
            writer.writeheader()
            writer.writerows({key: value for key, value in row.items() if key != column} for row in rows)
    (tmp_path / "lib" / "tt").mkdir(parents=True)
    shutil.copy(ROOT / "liberty" / "chops_tt.lib", tmp_path / "lib" / "tt" / "chops_tt.lib")
    return tmp_path


def _bilinear(x, y, x0, x1, y0, y1, v00, v01, v10, v11):
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return (1 - u) * (1 - v) * v00 + (1 - u) * v * v01 + u * (1 - v) * v10 + u * v * v11


def test_features_of_chain_basic_by_hand(tmp_path):
    rows = regression.features(["chain_basic"], CASES, _build(tmp_path), "tt")
    assert len(rows) == 8
    row = next(row for row in rows if row["path"] == "y/rise" and row["from_pin"] == "u3/A")
    assert (row["from_edge"], row["to_edge"], row["receiver"]) == ("fall", "rise", "u5/B1")

    # Own Ceff and total of ramp stage 1 (own_stages.csv)
    assert row["load_ff"] == pytest.approx(12.0929, abs=1e-9)
    assert row["shielding"] == pytest.approx(1.0 - 11.5081 / 12.0929, abs=1e-9)

    # inv_1 A to Y cell_rise at OpenSTA's 182.0888 ps and 12.5666 fF: grid corners of the kit
    # Liberty and of liberty/chops_tt.lib, in ns and pF
    slew, load = 0.1820888, 0.0125666
    kit_ns = _bilinear(slew, load, 0.122474, 0.282311, 0.00952062, 0.0254232,
                       0.1211221, 0.2113354, 0.1863159, 0.2799442)
    own_ns = _bilinear(slew, load, 0.122474, 0.2023925, 0.00952062, 0.01747191,
                       0.136958212, 0.1959607904, 0.1743808128, 0.2330942973)
    assert kit_ns == pytest.approx(0.1629610, abs=2e-6)
    assert row["kit_offset"] == pytest.approx(kit_ns / own_ns - 1.0, abs=1e-6)

    # Chained SPICE input slew and slew ratio, ramp tail, leak of the cell and net arcs
    assert row["input_slew_ps"] == pytest.approx(166.2254, abs=1e-9)
    assert row["slew_ratio"] == pytest.approx(1.2021, abs=1e-9)
    assert row["tail_ps"] == pytest.approx(-4.8273, abs=1e-9)
    assert row["error"] == pytest.approx((166.7708 - 171.7932) / 171.7932, abs=1e-4)

    leak = next(row for row in rows if row["path"] == "y/rise" and row["from_pin"] == "u7/A")
    assert leak["leak_delay_ps"] == pytest.approx(3.4978 + 0.0001, abs=1e-9)


def test_a_missing_table_column_fails_by_name(tmp_path):
    with pytest.raises(RegressionError, match="leak_delay_ps is not a number"):
        regression.features(["chain_basic"], CASES, _build(tmp_path, ("sta_stages.csv", "leak_delay_ps")), "tt")


def test_a_missing_own_liberty_fails_by_name(tmp_path):
    build = _build(tmp_path)
    (build / "lib" / "tt" / "chops_tt.lib").unlink()
    with pytest.raises(RegressionError, match="own Liberty .*chops_tt.lib cannot be read"):
        regression.features(["chain_basic"], CASES, build, "tt")
