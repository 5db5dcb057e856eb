# ----------------------------------------------------------------------------
# test_errors.py    Error paths named in messages
# ----------------------------------------------------------------------------

import pytest

from chops import kit
from chops.kit import KitError
from chops.liberty import reader
from chops.spice import measure, runner
from chops.spice.measure import MeasureError
from chops.spice.runner import SimulationError

STUCK = """\
* stuck outputs
Va a 0 pwl(0 0 20p 0 120p 1.8)
Vy y 0 1.8
Rz z 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 1p 300p
wrdata stuck.dat v(a) v(y) v(z)
echo chops-done
.endc
.end
"""

BROKEN = """\
* unknown subcircuit
Va a 0 1.8
Xbad a 0 no_such_subckt
.control
tran 1p 10p
echo chops-done
.endc
.end
"""


def test_missing_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SimulationError, match="ngspice"):
        runner.run(STUCK, tmp_path / "run", "missing")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.pdk_root()
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.model_library()


def test_unknown_cell():
    with pytest.raises(KitError, match="nokit_inv_1"):
        reader.read_cells(kit.kit_liberty("tt"), ["nokit_inv_1"])


def test_unknown_corner():
    with pytest.raises(KitError, match="nokit"):
        kit.corner("nokit")


def test_output_never_switches(tmp_path, make_header):
    runner.run(STUCK, tmp_path, "stuck")
    waveform = measure.read_wrdata(tmp_path / "stuck.dat")
    header = make_header()
    with pytest.raises(MeasureError, match=r"\by\b"):
        measure.arc(waveform, "a", "y", "rise", "fall", header, 1.8)
    with pytest.raises(MeasureError, match=r"output z never crosses"):
        measure.arc(waveform, "a", "z", "rise", "fall", header, 1.8)


def test_ngspice_fails(tmp_path):
    with pytest.raises(SimulationError, match="broken_job") as caught:
        runner.run(BROKEN, tmp_path, "broken_job")
    assert "exited with" in str(caught.value)


def test_session_circuit_that_does_not_load(tmp_path):
    with pytest.raises(SimulationError, match="session broken"):
        runner.Session(BROKEN.replace(".control", "*").split("tran")[0] + ".end\n", tmp_path, "broken")


def test_session_runs_many_transients(tmp_path):
    deck = "* ramp into rc\nVa a 0 pwl(0 0 1n 0)\nR1 a y 1k\nC1 y 0 50f\n.end\n"
    session = runner.Session(deck, tmp_path, "rc")
    try:
        for number, load in enumerate(("50f", "100f")):
            session.command(["alter @va[pwl] = [ 0 0 20p 0 120p 1.8 ]", f"alter c1 {load}",
                             "tran 1p 600p 0 1p", f"wrdata {tmp_path}/rc_{number}.dat v(a) v(y)",
                             "destroy all"])
        light = measure.read_wrdata(tmp_path / "rc_0.dat")
        heavy = measure.read_wrdata(tmp_path / "rc_1.dat")
        t_light = measure.crossing(light["time"], light["v(y)"], 0.9, "rise")
        t_heavy = measure.crossing(heavy["time"], heavy["v(y)"], 0.9, "rise")
        assert t_heavy > t_light
    finally:
        session.close()
    assert not session.alive()


def test_failed_measure_fails_the_job_by_name(tmp_path, monkeypatch):
    from chops.characterise import sweep

    header = reader.read_header(kit.kit_liberty("tt"))
    hints = {("A", "Y", name): [((0.01, 1.5), (0.0005, 0.2), [[0.02, 0.5], [0.1, 0.9]])]
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    setup = sweep.Setup(kit.full_name("inv_1"), "tt", header, ["A"], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                        hints)
    point = sweep.Point("A", "Y", (), "rise", "fall", 0.05, 0.002)
    monkeypatch.setattr(sweep, "_run", lambda *arguments: None)
    with pytest.raises(SimulationError, match=r"job probe: point A->Y rise/fall .* no waveform file"):
        sweep.simulate({"setup": setup, "points": [point], "folder": str(tmp_path), "name": "probe"})


def test_command_line_names_unknown_cell(capsys):
    from chops.__main__ import main

    assert main(["characterise", "nokit_cell"]) == 1
    assert "nokit_cell" in capsys.readouterr().err


def test_session_output_larger_than_a_pipe(tmp_path):
    # About 200 kB of output from one batch, well past a pipe's 64 kB
    session = runner.Session("* quiet circuit\nR1 a 0 1k\n.end\n", tmp_path, "echo")
    try:
        output = session.command([f"echo {number:05d} " + "x" * 90 for number in range(2000)])
        # ngspice repeats each command after its prompt, then prints what it echoes
        lines = [line for line in output if line[:5].isdigit() and line.strip().endswith("x" * 90)]
        assert len(lines) == 2000 and lines[-1].split()[0] == "01999"
    finally:
        session.close()
