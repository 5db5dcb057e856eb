# ----------------------------------------------------------------------------
# test_pending.py    Pending list reader and gate rule
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from chops import pending
from chops.__main__ import main


def _write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_and_no_gate(tmp_path):
    rows = pending.read(_write(tmp_path, "cells/fa_1   not characterised yet\n\nsteps/sdf    not built yet\n"))
    assert rows == [("cells/fa_1", "not characterised yet"), ("steps/sdf", "not built yet")]
    assert pending.gates(rows) == []


@pytest.mark.parametrize("key", ["gates/kit-median", "chops/unseen", "paths/timed_paths", "kit_median"])
def test_gate_rows_are_found(key):
    assert pending.gates([(key, "missed")]) == [(key, "missed")]


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="cells/fa_1"):
        pending.read(_write(tmp_path, "cells/fa_1\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "pending")


def test_command_fails_on_a_gate(tmp_path, capsys):
    path = _write(tmp_path, "steps/sdf  not built yet\ngates/unseen  missed by 1.2\n")
    assert main(["pending", str(path)]) == 1
    assert "gates/unseen" in capsys.readouterr().err
    assert main(["pending", str(_write(tmp_path, "steps/sdf  not built yet\n"))]) == 0


def test_committed_list_holds_no_gate():
    path = Path(__file__).resolve().parents[1] / "signoff" / "pending"
    assert pending.gates(pending.read(path)) == []


@pytest.mark.parametrize("key", ["own/stage-bound", "reduce/path-error", "kit/median", "accuracy/own-paths",
                                 "chops:arcs:sky130_fd_sc_hd__inv_1/tt/slew/A-Y/*", "chops:reference",
                                 "steps", "cells/", "paths/timed-path/y", "chops:goals:kit_median_error_tt_pct"])
def test_keys_outside_the_known_forms_are_refused(key):
    assert pending.gates([(key, "missed by 1.2 ps")]) == [(key, "missed by 1.2 ps")]


# A signoff gate check stands only where signoff itself is at fault, with the reason saying so
@pytest.mark.parametrize("key", ["chops:arcs:sky130_fd_sc_hd__ebufn_2/tt/*", "chops:reference"])
def test_a_signoff_gate_row_stands_only_as_a_tool_fault(key):
    assert pending.gates([(key, "tool: signoff loads the index as the external load")]) == []
    for reason in ("missed by 1.2 ps", "the tool: signoff loads the index", "Tool: signoff loads the index"):
        assert pending.gates([(key, reason)]) == [(key, reason)]


def test_a_tool_reason_does_not_let_an_own_gate_stand():
    for key in ("gates/unseen", "kit_median", "chops:goals:kit_median_error_tt_pct"):
        assert pending.gates([(key, "tool: signoff")]) == [(key, "tool: signoff")]


@pytest.mark.parametrize("key", ["cells/inv_2", "corners/ss", "steps/sdf", "checks/opensta-sdf", "faults/x",
                                 "netlists/magic-extracted", "paths/write-path-spice", "playback/resistive/r9",
                                 "chops:liberty:sky130_fd_sc_hd__inv_2/tt/present", "chops:liberty:ss/present"])
def test_keys_of_the_known_forms_stand(key):
    assert pending.gates([(key, "not built yet")]) == []


def test_stated_figure():
    assert pending.figure("k", "as written 44.64 ps below the chops deck's 521.90 ps") == (44.64, pytest.approx(0.005, abs=1e-12))
    assert pending.figure("k", "far slew 0.054 ps below the near one") == (0.054, pytest.approx(0.0005, abs=1e-12))
    with pytest.raises(pending.PendingError, match="k states no figure"):
        pending.figure("k", "far slew below the near one on n2")


ROWS = [("paths/far-later-slower/tristate_a0/y", "far slew 0.62 ps below the near one"),
        ("paths/far-later-slower/resistive/r2", "far slew 0.05 ps below the near one"),
        ("steps/sdf", "not built yet")]


def test_held_misses_within_their_figures():
    missed = {"paths/far-later-slower/tristate_a0/y": 0.6249, "paths/far-later-slower/resistive/r2": 0.0}
    assert pending.hold(missed, ROWS, "paths/far-later-slower") == []


def test_miss_past_its_figure_fails():
    missed = {"paths/far-later-slower/tristate_a0/y": 0.6251, "paths/far-later-slower/resistive/r2": 0.01}
    errors = pending.hold(missed, ROWS, "paths/far-later-slower")
    assert len(errors) == 1 and "tristate_a0/y misses by 0.6251 ps, past the 0.62 ps" in errors[0]


def test_unlisted_and_stale_rows_fail():
    missed = {"paths/far-later-slower/tristate_a0/y": 0.5, "paths/far-later-slower/chain_basic/n2": 0.2}
    errors = pending.hold(missed, ROWS, "paths/far-later-slower")
    assert errors == ["paths/far-later-slower/chain_basic/n2 misses by 0.2000 ps and is not on the pending list",
                      "the pending list holds paths/far-later-slower/resistive/r2, which no longer misses"]


def test_listed_row_without_a_figure_fails():
    rows = [("paths/write-path-spice", "leaves out the port load")]
    with pytest.raises(pending.PendingError, match="states no figure"):
        pending.hold({"paths/write-path-spice": 44.64}, rows, "paths/write-path-spice")
