# ----------------------------------------------------------------------------
# test_ngspice_scan.py    Problem lines, cut transients and input slews
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from chops import kit
from chops.characterise import capacitance, sweep
from chops.liberty import reader
from chops.paths import ramp
from chops.paths.deck import Copy
from chops.spice import measure, runner
from chops.spice.runner import SimulationError

FIXTURES = Path(__file__).parent / "fixtures" / "ngspice"
PS = 1e-12
VDD = 1.8

RC = "* ramp into rc\nVa a 0 pwl(0 0 1n 0)\nR1 a y 1k\nC1 y 0 50f\n.end\n"

# A source that flips on its own output once the ramp passes 1.5 V, so the solver gives up at 3.33 ns
LOOP = ("* flipping source\nVa a 0 pwl(0 0 4n 1.8)\nBx x 0 V = v(a) > 1.5 ? (v(x) < 0.9 ? 1.8 : 0) : 0\n"
        "R1 x y 1k\nC1 y 0 1f\n")


# ----------------------------------------------------------------------------
# Scanner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error: no such device or model name cload_y",
    "ERROR: node vdd is floating",
    "Warning: singular matrix:  check node y",
    "doAnalyses: TRAN:  Timestep too small; time = 3.33333e-09, timestep = 1.25e-24: trouble with node \"x\"",
    "tran simulation(s) aborted",
    "    Simulation interrupted due to error!",
    "wrdta: no such command available in ngspice",
])
def test_problem_lines_are_found(line):
    assert runner.problems(["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", line]) == [(2, line.strip())]


@pytest.mark.parametrize("line", [
    "tran simulation interrupted",
    "doAnalyses: pause requested",
    "1 : condition met: stop  when v(halt_rise) > 0.5",
    "Note: Simulation executed from .control section ",
    "option SCALE: Scale is set to 1e-06 for instance and model parameters",
    "Timestep of 1e-12 chosen",
    "terrors, unwarned and not abortive",
])
def test_ordinary_lines_pass(line):
    assert runner.problems([line]) == []


def test_echo_of_a_sent_command_is_not_read():
    sent = ["wrdata /tmp/error_0/point_0000.dat v(A) v(Y)"]
    echo = f"ngspice 12 -> {sent[0]}\n"
    assert runner.problems([echo], sent) == []
    # The same words on any other line are read
    assert runner.problems([echo]) == [(1, echo.strip())]
    assert runner.problems(["ngspice 12 -> Error: " + sent[0]], sent) != []


def test_check_output_names_the_job_and_quotes_the_first_line():
    lines = ["Circuit: * rc", "Error: no such device or model name cload_y", "Warning: one more", "chops-done"]
    with pytest.raises(SimulationError, match=r'job rc_7: ngspice printed "Error: no such device or model name '
                                              r'cload_y" on line 2 \(1 more such lines\)'):
        runner.check_output(lines, "job rc_7")
    runner.check_output(lines[:1] + lines[3:], "job rc_7")


def test_check_output_of_one_problem_line_counts_no_others():
    with pytest.raises(SimulationError) as raised:
        runner.check_output(["Error: no such device or model name cload_y"], "job rc_7")
    assert str(raised.value) == 'job rc_7: ngspice printed "Error: no such device or model name cload_y" on line 1'


# ----------------------------------------------------------------------------
# Real ngspice runs
# ----------------------------------------------------------------------------

def test_session_alter_of_a_missing_device_fails(tmp_path):
    session = runner.Session(RC, tmp_path, "rc_points")
    try:
        with pytest.raises(SimulationError, match=r'session rc_points: ngspice printed "Error: no such device or '
                                                  r'model name cload_y"'):
            session.command(["alter @va[pwl] = [ 0 0 20p 0 120p 1.8 ]", "alter cload_y 1e-15",
                             "tran 1p 600p 0 1p", f"wrdata {tmp_path}/rc_0.dat v(a) v(y)", "destroy all"])
        assert not session.alive()
        assert "Error: no such device or model name cload_y" in (tmp_path / "rc_points.log").read_text()
    finally:
        session.close()


def test_sweep_point_whose_alter_misses_fails_the_job(tmp_path, monkeypatch):
    setup, point = _setup(), sweep.Point("A", "Y", (), "rise", "fall", 0.05, 0.002)
    plain = sweep.render_points

    def renamed(*arguments, **options):
        return [line.replace("alter cload_y", "alter cload_nokit") for line in plain(*arguments, **options)]

    monkeypatch.setattr(sweep, "render_points", renamed)
    monkeypatch.setattr(sweep, "_sessions", {})
    try:
        with pytest.raises(SimulationError, match=r'job probe: session inv_1_Y: ngspice printed "Error: no such '
                                                  r'device or model name cload_nokit_0"'):
            sweep.simulate({"setup": setup, "points": [point], "folder": str(tmp_path / "run"), "name": "probe"})
        assert not any(session.alive() for session in sweep._sessions.values())
    finally:
        for session in sweep._sessions.values():
            session.close()


def test_session_that_loads_with_an_error_fails(tmp_path):
    deck = RC.replace(".end", "Xbad a 0 no_such_subckt\n.end")
    with pytest.raises(SimulationError, match=r'session rc_bad: the circuit rc_bad did not load: ngspice printed '
                                              r'"Error: unknown subckt'):
        runner.Session(deck, tmp_path, "rc_bad")
    assert "unknown subckt" in (tmp_path / "rc_bad.log").read_text()


def test_session_file_name_with_a_problem_word_passes(tmp_path):
    folder = tmp_path / "error_warning_aborted"
    folder.mkdir()
    session = runner.Session(RC, tmp_path, "rc_words")
    try:
        session.command(["alter @va[pwl] = [ 0 0 20p 0 120p 1.8 ]", "tran 1p 600p 0 1p",
                         f"wrdata {folder}/rc_0.dat v(a) v(y)", "destroy all"])
        assert measure.read_wrdata(folder / "rc_0.dat")["time"][-1] == pytest.approx(600 * PS, abs=1e-15)
    finally:
        session.close()


def test_batch_deck_with_error_lines_that_ends_fails(tmp_path):
    deck = RC.replace(".end", ".control\nalter cload_y 1e-15\nalter cload_y 2e-15\nalter cload_y 3e-15\n"
                              "tran 1p 600p\necho chops-done\n.endc\n.end")
    with pytest.raises(SimulationError, match=r'job rc_batch: ngspice printed "Error: no such device or model '
                                              r'name cload_y" on line \d+ \(2 more such lines\)'):
        runner.run(deck, tmp_path, "rc_batch")
    assert "chops-done" in (tmp_path / "rc_batch.log").read_text()


def test_session_transient_cut_short_fails(tmp_path):
    session = runner.Session(LOOP + ".end\n", tmp_path, "loop")
    try:
        with pytest.raises(SimulationError, match=r'session loop: ngspice printed "doAnalyses: TRAN:  Timestep too '
                                                  r'small; time = 3.33333e-09'):
            session.command(["tran 1p 5n", f"wrdata {tmp_path}/loop.dat v(a) v(y)", "destroy all"])
    finally:
        session.close()

    # The waveform it left behind ends short of its stop time
    time = measure.read_wrdata(tmp_path / "loop.dat")["time"]
    assert time[-1] == pytest.approx(3.33333e-9, abs=1e-14)
    with pytest.raises(SimulationError, match=r"job loop: the waveform ends at 3.33333e-09 s, before the stop time "
                                              r"5e-09 s"):
        runner.check_stop(time, 5e-9, 1e-12, "job loop")


def test_batch_transient_cut_short_fails(tmp_path):
    deck = LOOP + ".control\ntran 1p 5n\nwrdata loop.dat v(a) v(y)\necho chops-done\n.endc\n.end\n"
    with pytest.raises(SimulationError, match=r'job loop_batch: ngspice printed "doAnalyses: TRAN:  Timestep too '
                                              r'small'):
        runner.run(deck, tmp_path, "loop_batch")


# ----------------------------------------------------------------------------
# Real logs of today's decks
# ----------------------------------------------------------------------------

def test_real_logs_scan_clean():
    """inv_1_session.log is what ngspice printed in one sweep session on four inv_1 points at tt
    (A rise and fall, the least slew and load and the greatest), written by sweep.simulate: the
    session's load reply (runner.Session) followed by the job's log. chain_basic_paths.log is the
    batch log of the chain_basic path deck at tt, written by paths.simulate.simulate_case in a full
    build from a clean clone."""
    for name in ("inv_1_session.log", "chain_basic_paths.log"):
        lines = (FIXTURES / name).read_text().splitlines()
        assert len(lines) > 80
        assert runner.problems(lines) == [], name
        runner.check_output(lines, name)
        # One line changed shows that the scan reads the whole file
        lines[40] = "Warning: " + lines[40]
        with pytest.raises(SimulationError, match=f"{name}: ngspice printed \"Warning: .*\" on line 41"):
            runner.check_output(lines, name)


# ----------------------------------------------------------------------------
# Stop time and halt flag
# ----------------------------------------------------------------------------

def test_stop_time_within_a_step():
    stop, step = 1.2345e-9, 5 * PS
    rounding = runner.STOP_ROUNDING * stop
    runner.check_stop(np.array([0.0, stop]), stop, step, "job probe")
    runner.check_stop(np.array([0.0, stop - step - 0.9 * rounding]), stop, step, "job probe")
    with pytest.raises(SimulationError, match="job probe: the waveform ends at"):
        runner.check_stop(np.array([0.0, stop - step - 1.1 * rounding]), stop, step, "job probe")


def _setup():
    header = reader.read_header(kit.kit_liberty("tt"))
    hints = {("A", "Y", name): [((0.01, 1.5), (0.0005, 0.2), [[0.02, 0.5], [0.1, 0.9]])]
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return sweep.Setup(kit.full_name("inv_1"), "tt", header, ["A"], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], hints)


def _point_file(folder, setup, point, stretch=1.0, end=None, flag=1.0):
    """Waveform file of an inv_1 point: the input ramp stretched in time, the output falling after
    it, and the halt flag at its last sample."""
    start, ramp_time, stop, _ = sweep.timing(setup, point)
    end = stop if end is None else end
    time = np.linspace(0.0, end, 20001)
    edge = start + ramp_time * stretch
    vin = np.interp(time, [0.0, start, edge, end], [0.0, 0.0, VDD, VDD])
    vout = np.interp(time, [0.0, edge, edge + 50 * PS, end], [VDD, VDD, 0.0, 0.0])
    halt = np.zeros_like(time)
    halt[-1] = flag
    Path(folder).mkdir(parents=True, exist_ok=True)
    with open(Path(folder) / "group_0000.dat", "w") as handle:
        handle.write("time v(A) v(Y_0) v(halt_fall)\n")
        for row in zip(time, vin, vout, halt):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_point_that_ends_at_its_halt_flag_passes(tmp_path):
    setup, point = _setup(), sweep.Point("A", "Y", (), "rise", "fall", 0.05, 0.002)
    _, _, stop, _ = sweep.timing(setup, point)
    _point_file(tmp_path, setup, point, end=0.5 * stop)
    (value,) = sweep._measure(setup, tmp_path, 0, (point,))
    assert value["delay"] > 0.0


def test_point_cut_before_its_halt_flag_fails(tmp_path):
    setup, point = _setup(), sweep.Point("A", "Y", (), "rise", "fall", 0.05, 0.002)
    _, _, stop, _ = sweep.timing(setup, point)
    _point_file(tmp_path, setup, point, end=0.5 * stop, flag=0.0)
    with pytest.raises(SimulationError, match=r"point A->Y rise/fall .* the waveform ends at .* before the stop"):
        sweep._measure(setup, tmp_path, 0, (point,))


def test_point_without_its_halt_flag_fails(tmp_path):
    setup, point = _setup(), sweep.Point("A", "Y", (), "rise", "fall", 0.05, 0.002)
    waveform = {"time": np.array([0.0, 1e-9]), "v(A)": np.zeros(2), "v(Y)": np.zeros(2)}
    with pytest.raises(SimulationError, match=r"no halt flag v\(halt_fall\)"):
        sweep.finished(waveform, point, 1e-9, 1e-12)
    sweep.finished(waveform, point, 1e-9, 1e-12, halting=False)


def test_capacitance_point_cut_short_fails(tmp_path):
    point = capacitance.CapPoint("A", (), "rise", 100 * PS, 400 * PS, 2 * PS)
    time = np.linspace(0.0, 300 * PS, 301)
    with open(tmp_path / "cap_0000.dat", "w") as handle:
        handle.write("time v(A) i(va)\n")
        for value in time:
            handle.write(f"{value:.12e} {min(max(value - 20 * PS, 0.0) / (100 * PS), 1.0) * VDD:.12e} -1e-6\n")
    with pytest.raises(SimulationError, match=r"point A rise \[-\]: the waveform ends at 3e-10 s"):
        capacitance.measure_points(tmp_path, [point], VDD)
    with pytest.raises(SimulationError, match=r"point A rise \[-\]: the waveform ends at 3e-10 s"):
        capacitance.receiver_points(tmp_path, [point], VDD, {"rise": 0.5})


# ----------------------------------------------------------------------------
# Input slew against the request
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, passes", [(0.004, True), (-0.004, True), (0.006, False), (-0.006, False)])
def test_input_slew_limit(share, passes):
    requested = 120 * PS
    if passes:
        assert measure.check_input_slew(requested * (1 + share), requested) == pytest.approx(share, abs=1e-9)
    else:
        with pytest.raises(measure.MeasureError, match=r"input: measured slew .* off the requested 120.0000 ps"):
            measure.check_input_slew(requested * (1 + share), requested)


@pytest.mark.parametrize("measured, requested", [(float("nan"), 120 * PS), (120 * PS, 0.0)])
def test_input_slew_garbled_fails(measured, requested):
    with pytest.raises(measure.MeasureError):
        measure.check_input_slew(measured, requested)


@pytest.mark.parametrize("stretch, passes", [(1.004, True), (0.996, True), (1.006, False), (0.994, False)])
def test_sweep_point_input_slew(tmp_path, stretch, passes):
    setup, point = _setup(), sweep.Point("A", "Y", (), "rise", "fall", 0.05, 0.002)
    _point_file(tmp_path, setup, point, stretch=stretch)
    if passes:
        (value,) = sweep._measure(setup, tmp_path, 0, (point,))
        assert value["delay"] > 0.0
    else:
        with pytest.raises(SimulationError, match=r"point A->Y rise/fall .* input A: measured slew .* off the "
                                                  r"requested 50.0000 ps"):
            sweep._measure(setup, tmp_path, 0, (point,))


def _stage(slew_ps):
    row = {"path": "y/rise", "row": "2", "kind": "cell", "from_pin": "u1/A", "to_pin": "u1/Y", "net": "n1",
           "from_edge": "rise", "to_edge": "fall", "instance": "u1"}
    return {"row": row, "path": "y/rise", "nets": [], "slew_ps": slew_ps}


@pytest.mark.parametrize("stretch, passes", [(1.004, True), (0.996, True), (1.006, False), (0.994, False)])
def test_ramp_stage_input_slew(make_header, stretch, passes):
    header = make_header()
    copy = Copy(0, "y/rise", [])
    copy.sources["u1/Y"] = "Vdrv_p0_u1_Y"
    time = np.linspace(0.0, 1e-9, 100001)
    vin = np.interp(time, [0.0, 20 * PS, 220 * PS, 1e-9], [0.0, 0.0, VDD, VDD])
    vout = np.interp(time, [0.0, 100 * PS, 300 * PS, 1e-9], [VDD, VDD, 0.0, 0.0])
    waves = {"time": time, "v(p0_u1_A)": vin, "v(p0_u1_Y_driver)": vout,
             "i(Vdrv_p0_u1_Y)": np.gradient(vout, time) * 10e-15}
    measured = measure.slew(time, vin, header, VDD, "rise")
    results, failures = ramp.measure_stage(copy, _stage(measured / PS / stretch), waves, header, VDD)
    if passes:
        assert failures == [] and results[0][1]["input_slew_ps"] == pytest.approx(measured / PS, abs=1e-6)
    else:
        assert results == [] and "off the requested" in failures[0][2]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("stretch, passes", [(1.004, True), (0.996, True), (1.006, False), (0.994, False)])
def test_capacitance_point_ramp(tmp_path, edge, stretch, passes):
    point = capacitance.CapPoint("A", (), edge, 100 * PS, 400 * PS, 1 * PS)
    time = np.linspace(0.0, 400 * PS, 4001)
    share = np.clip((time - 20 * PS) / (100 * PS * stretch), 0.0, 1.0)
    voltage = share * VDD if edge == "rise" else (1.0 - share) * VDD
    with open(tmp_path / "cap_0000.dat", "w") as handle:
        handle.write("time v(A) i(va)\n")
        for value, level in zip(time, voltage):
            handle.write(f"{value:.12e} {level:.12e} -1e-6\n")
    if passes:
        capacitance.measure_points(tmp_path, [point], VDD)
        capacitance.receiver_points(tmp_path, [point], VDD, {"rise": 0.5, "fall": 0.45})
    else:
        with pytest.raises(measure.MeasureError, match=r"point A .* off the requested 100.0000 ps"):
            capacitance.measure_points(tmp_path, [point], VDD)


def test_capacitance_point_without_its_voltage_fails(tmp_path):
    point = capacitance.CapPoint("A", (), "rise", 100 * PS, 400 * PS, 1 * PS)
    with open(tmp_path / "cap_0000.dat", "w") as handle:
        handle.write("time i(va)\n0 -1e-6\n4e-10 -1e-6\n")
    with pytest.raises(measure.MeasureError, match="no voltage of pin A"):
        capacitance.measure_points(tmp_path, [point], VDD)
