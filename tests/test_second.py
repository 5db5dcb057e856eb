# ----------------------------------------------------------------------------
# test_second.py    Second simulation on OpenSTA's write_path_spice deck
# ----------------------------------------------------------------------------

import math
import os
import shutil
import tempfile
from pathlib import Path

import pytest

from chops import kit
from chops.analysis.compare import CompareError, second_held
from chops.paths import second
from chops.paths.second import SecondError
from chops.spice.runner import SimulationError
from chops.sta.runner import StaError

CHAIN = Path(__file__).parent / "cases" / "chain_basic"

# OpenSTA's stage table puts the y rise path of chain_basic at 502.24 ps. Its own deck leaves out
# the 5 fF SDC load on y, some 45 ps of that path, and simulation parts from the NLDM tables by
# tens of ps besides, so a sound deck lands within 20 % of OpenSTA. A side input on the wrong
# rail stops the path from switching, and a lost stage or net moves it by far more than 100 ps.
STA_ARRIVAL_S = 502.24e-12
ARRIVAL_RANGE_S = (400e-12, 600e-12)


def _path_without(tool, folder):
    """PATH that holds sta and ngspice except the one named."""
    folder.mkdir()
    for name in ("sta", "ngspice"):
        if name != tool:
            os.symlink(shutil.which(name), folder / name)
    return str(folder)


# ============================================================================
# End to end
# ============================================================================

def test_y_rise_on_openstas_deck(tmp_path):
    result = second.second_simulation(CHAIN, tmp_path, "tt", "y", "rise")

    arrival = result["arrival_s"]
    assert math.isfinite(arrival)
    assert ARRIVAL_RANGE_S[0] < arrival < ARRIVAL_RANGE_S[1]
    assert result["sta_arrival_s"] == pytest.approx(STA_ARRIVAL_S, abs=0.01e-12)
    assert (result["start_port"], result["start_edge"], result["endpoint"], result["endpoint_edge"]) == \
        ("c_in", "rise", "y", "rise")
    assert result["deck"].is_file() and result["run_deck"].is_file()

    holds = result["holds"]
    vdd = kit.corner("tt").vdd
    assert [cell["instance"] for cell in holds["cells"] if cell["role"] == "path"] == ["u1", "u3", "u5", "u7"]
    models = {receiver["pin"]: receiver["model"] for receiver in holds["receivers"]}
    assert models == {"u0/A": "absent", "u1/C": "on path", "u2/A": "subcircuit", "u3/A": "on path",
                      "u4/A": "subcircuit", "u5/B1": "on path", "u6/A": "subcircuit", "u7/A": "on path",
                      "u8/A": "subcircuit", "y": "endpoint port"}
    assert holds["supplies"] == {"VGND": 0.0, "VNB": 0.0, "VPB": vdd, "VPWR": vdd}
    assert holds["ties"] == {"u1/A": 0.0, "u1/B": 0.0, "u5/A1": vdd, "u5/A2": 0.0, "u5/B2": vdd,
                             "u5/C1": 0.0, "u7/B": vdd}
    assert holds["input"]["linear"]
    assert holds["input"]["slew_s"] == pytest.approx(holds["input"]["sta_slew_s"], abs=1e-12)
    assert holds["endpoint_load"]["deck_node_cap_f"] < holds["endpoint_load"]["sdc_load_f"]


def test_nothing_is_written_to_the_system_temporary_folder(tmp_path, monkeypatch):
    system = tmp_path / "system"
    system.mkdir()
    monkeypatch.setenv("TMPDIR", str(system))
    monkeypatch.setattr(tempfile, "tempdir", str(system))
    build = (tmp_path / "build").resolve()
    written = second.write_path_deck(CHAIN, build, "tt", "y", "rise")
    assert written["deck"].is_file() and written["deck"].is_relative_to(build / "cases" / "chain_basic" / "second")
    assert list(system.iterdir()) == []


# ============================================================================
# Failures
# ============================================================================

def test_missing_sta(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _path_without("sta", tmp_path / "bin"))
    with pytest.raises(StaError, match=r"sta \(OpenSTA\) not found"):
        second.second_simulation(CHAIN, tmp_path, "tt", "y", "rise")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _path_without("ngspice", tmp_path / "bin"))
    with pytest.raises(SimulationError, match="ngspice not found"):
        second.second_simulation(CHAIN, tmp_path, "tt", "y", "rise")


def test_missing_spef(tmp_path):
    case = tmp_path / "chain_basic"
    shutil.copytree(CHAIN, case)
    (case / "chain_basic.spef").unlink()
    with pytest.raises(StaError, match=r"case chain_basic: SPEF .*chain_basic\.spef not found"):
        second.second_simulation(case, tmp_path / "build", "tt", "y", "rise")


def test_unknown_endpoint(tmp_path):
    with pytest.raises(StaError, match="has no port nokit_y"):
        second.write_path_deck(CHAIN, tmp_path, "tt", "nokit_y", "rise")


def test_deck_ngspice_cannot_run(tmp_path):
    written = second.write_path_deck(CHAIN, tmp_path, "tt", "y", "rise")
    (written["folder"] / second.MODELS).write_text('.lib "nokit.lib.spice" tt\n')
    with pytest.raises(SimulationError, match="job second"):
        second.run_path_deck(written, "tt")


def test_deck_line_not_understood(tmp_path):
    written = second.write_path_deck(CHAIN, tmp_path, "tt", "y", "rise")
    deck = written["deck"]
    deck.write_text(deck.read_text().replace(".tran", "Lstray c_in 0 1n\n.tran"))
    with pytest.raises(SecondError, match=r"line \d+ is not understood: 'Lstray"):
        second.run_path_deck(written, "tt")


# ============================================================================
# Kit cells
# ============================================================================

def test_kit_cells_end_each_line_in_a_known_name(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(".subckt nokit_inv A VGND VNB VPB VPWR\n+ Y\n"
                      "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                      "\n"
                      "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
                      ".ends\n"
                      ".subckt nokit_buf A VGND VNB VPB VPWR Y\n"
                      "X0 A VGND VNB VPB VPWR mid nokit_inv\n"
                      "X1 mid VGND VNB VPB VPWR Y nokit_inv\n"
                      ".ends\n")
    lines = second.kit_cells(source, tmp_path / "copy.spice").read_text().splitlines()
    assert lines == [".subckt nokit_inv A VGND VNB VPB VPWR Y",
                     "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ; nokit_inv",
                     "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ; nokit_inv",
                     ".ends nokit_inv",
                     ".subckt nokit_buf A VGND VNB VPB VPWR Y",
                     "X0 A VGND VNB VPB VPWR mid nokit_inv",
                     "X1 mid VGND VNB VPB VPWR Y nokit_inv",
                     ".ends nokit_buf"]


# ============================================================================
# Held to the bound and to the pending list
# ============================================================================

LISTED = [("paths/write-path-spice", "as written 44.64 ps below the chops deck, without the port load"),
          ("steps/sdf", "not built yet")]


def test_second_within_its_row_passes():
    assert second_held(521.90, 477.26, 521.75, LISTED) == []


@pytest.mark.parametrize("loaded", [520.89, 522.91])
def test_loaded_deck_just_past_the_bound_fails(loaded):
    errors = second_held(521.90, 477.26, loaded, LISTED)
    assert len(errors) == 1 and "with the endpoint load differs" in errors[0]


def test_loaded_deck_30_ps_off_fails():
    assert any("past 1 ps" in error for error in second_held(521.90, 477.26, 491.90, LISTED))


def test_as_written_past_its_figure_fails():
    errors = second_held(521.90, 477.24, 521.75, LISTED)
    assert len(errors) == 1 and "past the 44.64 ps" in errors[0]


def test_as_written_that_no_longer_misses_fails():
    errors = second_held(521.90, 521.00, 521.75, LISTED)
    assert errors == ["the pending list holds paths/write-path-spice, which no longer misses"]


def test_as_written_miss_without_a_row_fails():
    errors = second_held(521.90, 477.26, 521.75, LISTED[1:])
    assert errors and "not on the pending list" in errors[0]


def test_non_finite_arrival_fails():
    with pytest.raises(CompareError, match="not finite"):
        second_held(521.90, math.nan, 521.75, LISTED)
