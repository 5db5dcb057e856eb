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
