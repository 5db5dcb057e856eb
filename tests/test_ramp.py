# ----------------------------------------------------------------------------
# test_ramp.py    Ramp rerun of every stage and the waveform tail
# ----------------------------------------------------------------------------

import csv
from pathlib import Path

import numpy as np
import pytest

from chops.paths import deck, ramp
from chops.paths.deck import Copy, DeckError
from chops.paths.ramp import matched_waveform, rerun_case, stages, tail
from chops.paths.simulate import simulate_case
from chops.spice import measure
from chops.sta.stages import stage_table

CASES = Path(__file__).parent / "cases"
PS = 1e-12
VDD = 1.8


# Test header: slew 30 to 70 % rising and 25 to 80 % falling, derate 0.5, a linear driver waveform
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slew_ps", [35.0, 480.0])
def test_ramp_slew_equals_the_chained_slew(make_header, edge, slew_ps):
    header = make_header()
    points = matched_waveform(header, slew_ps * PS, edge, VDD, 20 * PS)
    time = np.linspace(0.0, points[-1][0] + 50 * PS, 200001)
    volts = np.interp(time, [t for t, _ in points], [v for _, v in points])
    assert measure.slew(time, volts, header, VDD, edge) == pytest.approx(slew_ps * PS, abs=0.1 * PS)


def test_slew_past_the_driver_table_keeps_its_shape(make_header):
    header = make_header()
    points = matched_waveform(header, 2000 * PS, "rise", VDD, 0.0)
    time = np.linspace(0.0, points[-1][0], 100001)
    volts = np.interp(time, [t for t, _ in points], [v for _, v in points])
    assert measure.slew(time, volts, header, VDD, "rise") == pytest.approx(2000 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("chained, ramp_ps, moved, share", [
    (189.44, 172.11, 17.33, 17.33 / 189.44),
    (113.46, 117.96, -4.50, -4.50 / 113.46),
    (-11.55, -11.48, -0.07, -0.07 / 11.55),
])
def test_tail_keeps_its_sign(chained, ramp_ps, moved, share):
    got_moved, got_share = tail(chained, ramp_ps)
    assert got_moved == pytest.approx(moved, abs=1e-9)
    assert got_share == pytest.approx(share, abs=1e-9)


def test_tail_of_a_zero_chained_delay_has_no_share():
    assert tail(0.0, 2.0) == (-2.0, None)


def _rows():
    sta = [{"path": "y/rise", "row": "1", "kind": "net", "from_pin": "a", "to_pin": "u1/A", "net": "a",
            "from_edge": "rise", "to_edge": "rise", "instance": "", "on_path": "1"},
           {"path": "y/rise", "row": "2", "kind": "cell", "from_pin": "u1/A", "to_pin": "u1/Y", "net": "n1",
            "from_edge": "rise", "to_edge": "fall", "instance": "u1", "on_path": "1"},
           {"path": "y/rise", "row": "3", "kind": "net", "from_pin": "u1/Y", "to_pin": "y", "net": "n1",
            "from_edge": "fall", "to_edge": "fall", "instance": "", "on_path": "1"}]
    spice = [dict(row, input_slew_ps="100.0", slew_ps="80.0", delay_ps="30.0", side_state="-") for row in sta]
    return sta, spice


def test_stages_read_their_chained_figures():
    unique, found = stages(*_rows())
    assert len(unique) == 1 and len(found) == 1
    assert unique[0]["slew_ps"] == 100.0 and [net["to_pin"] for net in unique[0]["nets"]] == ["y"]


@pytest.mark.parametrize("column, value, message", [
    ("input_slew_ps", "", r"path y/rise row 2: input_slew_ps is not a number \(''\)"),
    ("input_slew_ps", "abc", r"path y/rise row 2: input_slew_ps is not a number \('abc'\)"),
    ("side_state", "", "no recorded side state"),
])
def test_a_stage_without_its_chained_figures_fails(column, value, message):
    sta, spice = _rows()
    spice[1][column] = value
    with pytest.raises(DeckError, match=message):
        stages(sta, spice)


def test_a_stage_without_a_chained_row_fails():
    sta, spice = _rows()
    with pytest.raises(DeckError, match="no chained SPICE row"):
        stages(sta, spice[:1])


def test_a_garbled_ramp_run_fails_by_name(make_header):
    copy = Copy(0, "y/rise", [])
    copy.sources["u1/Y"] = "Vdrv_p0_u1_Y"
    sta, spice = _rows()
    unique, _ = stages(sta, spice)
    waves = {"time": np.linspace(0.0, 1e-9, 11), "v(p0_u1_A)": np.zeros(11)}
    results, failures = ramp.measure_stage(copy, unique[0], waves, make_header(), VDD)
    assert results == [] and failures and failures[0][1]["to_pin"] == "u1/Y"


# Second simulation: the first stage of chain_basic sits behind a short input net that the
# SDC's ramp drives in the chained run too, so the ramp rerun must give its delay again
def test_first_stage_agrees_with_the_chained_run(tmp_path, monkeypatch):
    stage_table(CASES / "chain_basic", tmp_path, "tt")
    simulate_case({"case": "chain_basic", "root": str(CASES), "build": str(tmp_path), "corner": "tt",
                   "cells": str(tmp_path / "cells")})

    rendered = []
    plain = deck.render

    def recorded(case, copies, header, corner, step, stop, folder, models):
        rendered.append((header, stop))
        return plain(case, copies, header, corner, step, stop, folder, models)

    monkeypatch.setattr(deck, "render", recorded)
    rerun_case({"case": "chain_basic", "root": str(CASES), "build": str(tmp_path), "corner": "tt"})

    # Stop after the lead, the settle and the slowest stage: its ramp time at the narrower slew span
    # and three times the larger of its chained delay and slew
    folder = tmp_path / "cases" / "chain_basic"
    with open(folder / "sta_stages.csv") as sta, open(folder / "spice_stages.csv") as spice:
        unique, _ = stages(list(csv.DictReader(sta)), list(csv.DictReader(spice)))
    [(header, stop)] = rendered
    span = min(header.slew_span("rise"), header.slew_span("fall"))
    figures = []
    for stage in unique:
        delay, slew = abs(float(stage["chained"]["delay_ps"])), float(stage["chained"]["slew_ps"])
        figures.append(stage["slew_ps"] * header.slew_derate / span + 3.0 * (delay if delay > slew else slew))
    assert len(set(figures)) > 1
    assert stop == pytest.approx(deck.LEAD + deck.SETTLE + sorted(figures)[-1] * PS, abs=0.001 * PS)

    with open(tmp_path / "cases" / "chain_basic" / "ramp_stages.csv") as handle:
        rows = list(csv.DictReader(handle))
    first = [row for row in rows if row["kind"] == "cell" and row["instance"] == "u1"]
    assert len(first) == 2
    for row in first:
        chained, rerun = float(row["chained_delay_ps"]), float(row["delay_ps"])
        assert abs(rerun - chained) <= max(0.5, 0.005 * abs(chained)), row["path"]
    for row in rows:
        if row["kind"] == "cell":
            assert float(row["input_slew_ps"]) == pytest.approx(float(row["chained_input_slew_ps"]), abs=0.1)


def _tail_row(stage, tail_ps, path="y/rise", to_edge="fall"):
    return {"case": "c", "stage": str(stage), "path": path, "row": "2", "kind": "cell", "instance": "u1",
            "from_pin": "u1/A", "to_pin": "u1/Y", "from_edge": "rise", "to_edge": to_edge,
            "chained_input_slew_ps": "100.0000", "slew_ratio": "1.2", "net_ohms": "100",
            "chained_delay_ps": "50.0", "delay_ps": f"{50.0 - tail_ps:.4f}", "tail_ps": f"{tail_ps:.4f}",
            "tail_share": f"{tail_ps / 50.0:.6f}"}


def test_tail_report_counts_a_shared_stage_once(tmp_path):
    from chops.analysis import report

    rows = [_tail_row(0, 3.0), _tail_row(0, 3.0, path="z/rise"), _tail_row(1, -5.0, to_edge="rise")]
    summary = report.write_tail(rows, set(), tmp_path)
    assert summary == ["cell fall: 1 stages, median tail +3.00 ps (+6.0% of the chained delay), largest +3.00 ps "
                       "at c u1/A rise -> u1/Y",
                       "cell rise: 1 stages, median tail -5.00 ps (-10.0% of the chained delay), largest -5.00 ps "
                       "at c u1/A rise -> u1/Y"]


def test_tail_report_without_rows_fails(tmp_path):
    from chops.analysis import report
    from chops.analysis.compare import CompareError

    with pytest.raises(CompareError):
        report.write_tail([], set(), tmp_path)
