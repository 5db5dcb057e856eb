# ----------------------------------------------------------------------------
# test_models.py    Cut device models against the kit's whole section
# ----------------------------------------------------------------------------

import csv
import dataclasses
import hashlib
import re
import shutil
import os
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path
from unittest import mock

import pytest

from chops import kit
from chops.characterise import capacitance, sidestates, sweep
from chops.characterise.capacitance import CapPoint
from chops.liberty.reader import read_cells, read_header
from chops.paths import simulate
from chops.spice import measure, runner
from chops.spice.models import models_file
from chops.spice.runner import SimulationError

CELLS = ("nor3_4", "a221oi_1", "inv_1", "nand2_1", "mux2i_2", "fa_1", "o2bb2ai_1", "ebufn_2")
CORNERS = ("tt", "ss", "ff")
CASES = Path(__file__).parent / "cases"
WORKERS = 2
LIMIT_NS = 0.01e-3

# Columns of spice_stages.csv that hold figures
FIGURES = ("input_slew_ps", "slew_ps", "delay_ps", "arrival_ps", "ceff_ff", "charge_threshold_fc",
           "charge_total_fc", "total_c_ff", "step_ps")

# Receiver run of nand2_1 pin A, thresholds and ramps unequal so that a swap shows
RECEIVER_CELL = "nand2_1"
RECEIVER_THRESHOLDS = {"rise": 0.45, "fall": 0.55}
RECEIVER_RAMPS = {"rise": 120e-12, "fall": 90e-12}
RECEIVER_LOAD = 4.5e-15


# ----------------------------------------------------------------------------
# Decks of both sides
# ----------------------------------------------------------------------------

def whole_section(folder, corner):
    """A models file that loads the corner's whole section of the kit's combined library."""
    path = Path(folder) / f"whole_{corner}.spice"
    path.write_text(f'.lib "{kit.model_library()}" {kit.corner(corner).process}\n')
    return path


def sweep_setups(corner):
    """Setup of each of the eight cells and its two points: the first arc in its first side state,
    at the middle of the kit's index, on both output edges."""
    liberty = kit.kit_liberty(corner)
    header = read_header(liberty)
    names = [kit.full_name(cell) for cell in CELLS]
    found = read_cells(liberty, names)
    chosen = []
    for name in names:
        info = found[name]
        inputs = [pin.name for pin in info.inputs]
        output = info.outputs[0]
        if output.three_state:
            states = sidestates.three_state_states(output.function, output.three_state, inputs, output.name)
        else:
            states = sidestates.side_states(output.function, inputs, output.name)
        state = states[0]
        slews, loads = info.index[state.pin, state.output]
        pulled = tuple(pin.name for pin in info.outputs if pin.three_state)
        # Both model files load a three-state output alike, at its index as the deck's load
        setup = sweep.Setup(name, corner, header, inputs, kit.subckt_ports(name), info.tables, pulled,
                            tuple(pin.name for pin in info.outputs),
                            own={(pin, edge): 0.0 for pin in pulled for edge in ("rise", "fall")})
        points = [sweep.Point(state.pin, state.output, state.side, state.input_edge(edge), edge,
                              float(slews[len(slews) // 2]), float(loads[len(loads) // 2]), state.timing_type)
                  for edge in ("rise", "fall")]
        chosen.append((setup, points))
    return chosen


def _inside(instance, line):
    """A control line of the sweep with every device and node moved into a subcircuit instance."""
    line = re.sub(r"^alter @(\w)(\w*)\[", lambda match: f"alter @{match[1]}.{instance}.{match[1]}{match[2]}[",
                  line)
    line = re.sub(r"^alter (\w)(\w*)", lambda match: f"alter {match[1]}.{instance}.{match[1]}{match[2]}", line)
    return re.sub(r"v\((\w+)\)", lambda match: f"v({instance}.{match[1]})", line)


def sweep_deck(chosen, models, folder):
    """One circuit holding every cell's sweep circuit as a subcircuit of its own, and the control
    lines of every point moved into it, so that the models load once for all points."""
    head, blocks, control = None, [], []
    for setup, points in chosen:
        setup = dataclasses.replace(setup, models=str(models))
        short = kit.short_name(setup.cell)
        lines = sweep.render_circuit(setup, points[0].output).splitlines()
        own = [line for line in lines if line.split()[:1] in ([".include"], [".temp"], [".options"])]
        if head is not None and own != head:
            raise AssertionError(f"the sweep circuit of {short} loads other models or options")
        head = own
        body = [line for line in lines[1:] if line.strip() and line not in own and line != ".end"]
        blocks += [f".subckt arc_{short}", *body, f".ends arc_{short}", f"Xarc_{short} arc_{short}", ""]
        groups = [(point,) for point in points]
        control += [_inside(f"xarc_{short}", line)
                    for line in sweep.render_points(setup, groups, Path(folder) / short)]
    for setup, _ in chosen:
        (Path(folder) / kit.short_name(setup.cell)).mkdir(parents=True, exist_ok=True)
    return "\n".join(["* chops models check  eight cells", *head, "", *blocks, ".control", "set wr_singlescale",
                      "set wr_vecnames", *control, "echo chops-done", ".endc", ".end", ""])


def sweep_figures(chosen, folder):
    """Figures of every point, by cell and point label, from the waveforms of sweep_deck."""
    figures = {}
    for setup, points in chosen:
        short = kit.short_name(setup.cell)
        for number, point in enumerate(points):
            path = Path(folder) / short / f"group_{number:04d}.dat"
            names, rest = path.read_text().split("\n", 1)
            path.write_text(names.replace(f"(xarc_{short}.", "(") + "\n" + rest)
            (value,) = sweep._measure(setup, Path(folder) / short, number, (point,))
            if isinstance(value, measure.MeasureError):
                raise value
            crossings = {f"crossing {number}": time for number, time in enumerate(value.pop("crossings"))}
            figures[f"{short} {point.label}"] = value | crossings
    return figures


def path_deck(job):
    """The chain_basic path deck of simulate_case, given the whole section in place of the cut file
    where the job names a models file."""
    job = dict(job)
    models = job.pop("models", None)
    if models is None:
        return simulate.simulate_case(job)
    with mock.patch.object(simulate, "models_file", lambda *arguments: models):
        return simulate.simulate_case(job)


def path_build(folder, corner):
    build = Path(folder)
    case = build / "cases" / "chain_basic"
    case.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "tables" / "chain_basic" / "sta_stages.csv", case / "sta_stages.csv")
    return {"case": "chain_basic", "root": str(CASES), "build": str(build), "corner": corner,
            "cells": str(build / "cells")}


def path_figures(build):
    with open(Path(build) / "cases" / "chain_basic" / "spice_stages.csv") as handle:
        rows = list(csv.DictReader(handle))
    figures = {}
    for row in rows:
        name = f"{row['path']} row {row['row']} {row['from_pin']} -> {row['to_pin']}"
        figures[name] = {column: float(row[column]) if row[column] and column in FIGURES else row[column]
                         for column in row}
    return figures


def receiver_job(corner, models, folder):
    """capacitance.run of nand2_1 pin A on both edges, with B high and the output loaded."""
    cell = kit.full_name(RECEIVER_CELL)
    dut = f"Xdut {sweep.dut_ports(kit.subckt_ports(cell))} {cell}\nCload_Y Y 0 {RECEIVER_LOAD:.6e}"
    points = [CapPoint("A", (("B", 1),), edge, ramp, 20e-12 + ramp + capacitance.SETTLE, ramp / 40)
              for edge, ramp in RECEIVER_RAMPS.items()]
    return {"title": f"{RECEIVER_CELL}_receiver", "corner": corner, "inputs": ["A", "B"], "dut": dut,
            "points": points, "vdd": kit.corner(corner).vdd, "folder": str(folder), "models": str(models),
            "thresholds": RECEIVER_THRESHOLDS}


def receiver_run(job):
    charges, splits = capacitance.run(**job)
    figures = {}
    for point, charge, split in zip(job["points"], charges, splits):
        figures[point.label] = {"charge": charge} | dataclasses.asdict(split)
    return figures


def first_difference(kind, cut, whole):
    """Name of the first figure that differs between the two sides, or None."""
    if sorted(cut) != sorted(whole):
        return f"{kind}: the cut file gives {sorted(cut)}, the whole section {sorted(whole)}"
    for name in cut:
        for key, value in cut[name].items():
            if value != whole[name][key]:
                return (f"{kind} {name} {key}: {value!r} with the cut file, {whole[name][key]!r} with the whole "
                        "section")
    return None


# ----------------------------------------------------------------------------
# Equality at tt, ss and ff
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def both_sides(tmp_path_factory):
    """Figures of the sweep points, the path deck and the receiver run at every corner, with the cut
    file and with the whole section, each run in an ngspice process of its own."""
    base = tmp_path_factory.mktemp("sides")
    chosen, runs = {}, {}
    for corner in CORNERS:
        chosen[corner] = sweep_setups(corner)
        sides = (("whole", whole_section(base, corner)), ("cut", models_file(corner, CELLS, base / "build")))
        for side, models in sides:
            folder = base / corner / side
            path = path_build(folder / "path", corner)
            if side == "whole":
                path["models"] = models
            runs[corner, side] = {
                "sweep": (sweep_deck(chosen[corner], models, folder / "sweep"), folder / "sweep", "eight_cells"),
                "path": path,
                "receiver": receiver_job(corner, models, folder / "receiver"),
            }

    # Longest first: every whole-section run spends about 10 s loading the models
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = {}
        for side in ("whole", "cut"):
            for corner in CORNERS:
                futures[corner, side, "path"] = pool.submit(path_deck, runs[corner, side]["path"])
            for corner in CORNERS:
                futures[corner, side, "sweep"] = pool.submit(runner.run, *runs[corner, side]["sweep"])
            for corner in CORNERS:
                futures[corner, side, "receiver"] = pool.submit(receiver_run, runs[corner, side]["receiver"])
        done = {key: future.result() for key, future in futures.items()}

    figures = {}
    for (corner, side), run in runs.items():
        figures[corner, side] = {
            "sweep": sweep_figures(chosen[corner], run["sweep"][1]),
            "path": path_figures(run["path"]["build"]),
            "receiver": done[corner, side, "receiver"],
        }
    return figures


@pytest.mark.parametrize("corner", CORNERS)
def test_cut_models_give_the_whole_section_figures(both_sides, corner):
    cut, whole = both_sides[corner, "cut"], both_sides[corner, "whole"]
    assert len(cut["sweep"]) == 2 * len(CELLS)
    assert len(cut["path"]) > 20
    assert len(cut["receiver"]) == 2
    for kind in ("sweep", "path", "receiver"):
        difference = first_difference(f"{corner} {kind}", cut[kind], whole[kind])
        assert difference is None, difference


# ----------------------------------------------------------------------------
# A device left out of the file (design review R22)
# ----------------------------------------------------------------------------

def without(text, device):
    """Models text with one device's subcircuit cut out."""
    kept, depth = [], 0
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if not depth and keyword == ".subckt" and fields[1] == device:
            depth = 1
        elif depth and keyword == ".subckt":
            depth += 1
        elif depth and keyword == ".ends":
            depth -= 1
        elif not depth:
            kept.append(line)
    return "\n".join(kept) + "\n"


def inv_1_point(build, *runs):
    for folder in runs:
        folder.mkdir(parents=True)
    liberty = kit.kit_liberty("tt")
    cell = kit.full_name("inv_1")
    info = read_cells(liberty, [cell])[cell]
    setup = sweep.Setup(cell, "tt", read_header(liberty), ["A"], kit.subckt_ports(cell), info.tables,
                        models=str(models_file("tt", [cell], build)))
    slews, loads = info.index["A", "Y"]
    return setup, sweep.Point("A", "Y", (), "rise", "fall", float(slews[2]), float(loads[3]))


def test_second_circuit_without_a_device_fails_its_job(tmp_path):
    setup, point = inv_1_point(tmp_path / "build", tmp_path / "good", tmp_path / "second")
    broken = tmp_path / "without_hvt.spice"
    text = Path(setup.models).read_text()
    broken.write_text(without(text, "sky130_fd_pr__pfet_01v8_hvt"))
    assert subcircuits(text) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert subcircuits(broken.read_text()) == ["sky130_fd_pr__nfet_01v8"]

    session = runner.Session(sweep.render_circuit(setup, "Y"), tmp_path / "session", "inv_1_Y")
    try:
        session.command(sweep.render_points(setup, [(point,)], tmp_path / "good"))
        (good,) = sweep._measure(setup, tmp_path / "good", 0, (point,))
        assert good["delay"] > 0.0

        job = "inv_1_without_hvt"
        with pytest.raises(SimulationError, match=rf'session inv_1_Y: the circuit {job} did not load: ngspice '
                                                  rf'printed "Error: unknown subckt: .*sky130_fd_pr__pfet_01v8_hvt'):
            session.load(sweep.render_circuit(dataclasses.replace(setup, models=str(broken)), "Y"), job)
        assert not session.alive()
        with pytest.raises(SimulationError, match="session inv_1_Y: ngspice is not running"):
            session.command(sweep.render_points(setup, [(point,)], tmp_path / "second"))
        assert not list((tmp_path / "second").glob("group_*.dat"))
    finally:
        session.close()


def test_without_remcirc_the_circuit_before_runs_again(tmp_path):
    """Loaded without remcirc and with its reply unread, as sessions did before design review R22,
    the circuit without the device leaves the good one in place, so the next run repeats its figures."""
    setup, point = inv_1_point(tmp_path / "build", tmp_path / "good", tmp_path / "stale")
    broken = tmp_path / "without_hvt.spice"
    broken.write_text(without(Path(setup.models).read_text(), "sky130_fd_pr__pfet_01v8_hvt"))
    session = runner.Session(sweep.render_circuit(setup, "Y"), tmp_path / "session", "inv_1_Y")
    try:
        session.command(sweep.render_points(setup, [(point,)], tmp_path / "good"))
        deck = tmp_path / "session" / "inv_1_stale.sp"
        deck.write_text(sweep.render_circuit(dataclasses.replace(setup, models=str(broken)), "Y"))
        reply = session._reply(["set wr_singlescale", "set wr_vecnames", f"source {deck.name}"])
        assert runner.problems(reply) != []
        session.command(sweep.render_points(setup, [(point,)], tmp_path / "stale"))
    finally:
        session.close()
    (good,) = sweep._measure(setup, tmp_path / "good", 0, (point,))
    (stale,) = sweep._measure(setup, tmp_path / "stale", 0, (point,))
    assert stale == good


# ----------------------------------------------------------------------------
# The file on a made-up kit
# ----------------------------------------------------------------------------

SECTION = """\
* nokit combined library
.lib tt
.param nokit_corner=1
.include continuous/parameters_nokit_tt.spice
.include continuous/models_global.spice
.include continuous/models_nokit.spice
.endl tt
"""

PARAMETERS = ".param nokit_sheet=1.5\n.param nokit_area=2.5\n"

GLOBAL = "* nokit global models\n.param nokit_global=0.5\n"

DEVICES = """\
* nokit devices
.param nokit_r_value=1.2k
.param nokit_c_value=3f
.param nokit_spare_value=7
.model nokit_junction d (is=1e-15 n=1.1)
.subckt nokit_res a b
R1 a b {nokit_r_value*nokit_sheet}
.ends nokit_res
.subckt nokit_pair a b
X1 a m nokit_res
C1 m b {nokit_c_value}
.ends nokit_pair
.subckt nokit_clamp a b
D1 a b nokit_junction
.ends nokit_clamp
.subckt nokit_spare a b
R1 a b {nokit_spare_value}
.ends nokit_spare
"""

NETLIST = """\
.subckt sky130_fd_sc_hd__nokit_1 A VGND VNB VPB VPWR Y
X0 A Y nokit_pair
X1 Y VGND nokit_clamp
.ends
"""


@pytest.fixture
def made_up_kit(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    combined = root / kit.PDK / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(SECTION)
    (combined / "continuous" / "parameters_nokit_tt.spice").write_text(PARAMETERS)
    (combined / "continuous" / "models_global.spice").write_text(GLOBAL)
    (combined / "continuous" / "models_nokit.spice").write_text(DEVICES)
    cells = root / kit.PDK / "libs.ref" / kit.LIBRARY / "spice"
    cells.mkdir(parents=True)
    (cells / f"{kit.LIBRARY}.spice").write_text(NETLIST)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return combined


def subcircuits(text):
    return sorted(line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt"))


def test_file_holds_the_followed_devices_only(made_up_kit, tmp_path):
    path = models_file("tt", ["nokit_1"], tmp_path / "build")
    text = path.read_text()
    assert path.parent == (tmp_path / "build" / "models").resolve() and path.name.startswith("tt_")
    assert subcircuits(text) == ["nokit_clamp", "nokit_pair", "nokit_res"]
    assert "* devices nokit_clamp nokit_pair" in text
    for kept in (".param nokit_corner=1", ".param nokit_sheet=1.5", ".param nokit_area=2.5",
                 ".param nokit_global=0.5", ".param nokit_r_value=1.2k", ".param nokit_c_value=3f",
                 ".model nokit_junction d"):
        assert kept in text, kept
    assert "nokit_spare" not in text

    # The digest of every kit file read
    for name in ("sky130.lib.spice", "continuous/parameters_nokit_tt.spice", "continuous/models_global.spice",
                 "continuous/models_nokit.spice"):
        digest = hashlib.sha256((made_up_kit / name).read_bytes()).hexdigest()
        assert f"* kit {kit.PDK}/libs.tech/combined/{name} {digest}\n" in text, name


def test_changed_kit_file_makes_the_file_again(made_up_kit, tmp_path):
    first = models_file("tt", ["nokit_1"], tmp_path / "build")
    stamp = first.stat().st_mtime_ns
    assert models_file("tt", ["nokit_1"], tmp_path / "build") == first
    assert first.stat().st_mtime_ns == stamp

    devices = made_up_kit / "continuous" / "models_nokit.spice"
    devices.write_text(DEVICES.replace("nokit_r_value=1.2k", "nokit_r_value=4.7k"))
    again = models_file("tt", ["nokit_1"], tmp_path / "build")
    assert again == first
    text = again.read_text()
    assert ".param nokit_r_value=4.7k" in text and "1.2k" not in text
    assert hashlib.sha256(devices.read_bytes()).hexdigest() in text


@pytest.mark.parametrize("name", ["sky130.lib.spice", "continuous/models_global.spice"])
def test_missing_kit_file_fails_in_one_line(made_up_kit, tmp_path, name):
    models_file("tt", ["nokit_1"], tmp_path / "build")
    models_file("tt", ["nokit_1"], tmp_path / "build")
    missing = made_up_kit / name
    missing.unlink()
    with pytest.raises(kit.KitError) as failure:
        models_file("tt", ["nokit_1"], tmp_path / "build")
    assert str(missing) in str(failure.value) and "\n" not in str(failure.value)


def test_two_threads_making_one_file_both_get_it(made_up_kit, tmp_path, monkeypatch):
    """Both threads write their scratch file before either moves it into place."""
    from chops.spice import models

    barrier = threading.Barrier(2, timeout=60)
    moved = os.replace

    def replace(source, target):
        barrier.wait()
        moved(source, target)

    monkeypatch.setattr(models.os, "replace", replace)
    with ThreadPoolExecutor(2) as threads:
        found = list(threads.map(lambda _: models_file("tt", ["nokit_1"], tmp_path / "build"), range(2)))
    assert found[0] == found[1] and "nokit_pair" in found[0].read_text()
    assert sorted(path.name for path in found[0].parent.iterdir()) == [found[0].name]


def test_made_up_corner_fails(made_up_kit, tmp_path):
    with pytest.raises(kit.KitError, match="unknown corner 'nocorner'"):
        models_file("nocorner", ["nokit_1"], tmp_path / "build")


def test_other_devices_make_a_file_of_their_own(made_up_kit, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST + ".subckt sky130_fd_sc_hd__nokit_2 A VGND VNB VPB VPWR Y\n"
                                 "X0 A Y nokit_spare\n.ends\n")
    first = models_file("tt", ["nokit_1"], tmp_path / "build", netlist)
    second = models_file("tt", ["nokit_2"], tmp_path / "build", netlist)
    both = models_file("tt", ["nokit_1", "nokit_2"], tmp_path / "build", netlist)
    assert len({first, second, both}) == 3
    assert subcircuits(second.read_text()) == ["nokit_spare"]
    assert subcircuits(both.read_text()) == ["nokit_clamp", "nokit_pair", "nokit_res", "nokit_spare"]
    assert "nokit_spare" not in first.read_text()


def test_device_the_section_lacks_fails_by_name(made_up_kit, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST + ".subckt sky130_fd_sc_hd__nokit_2 A VGND VNB VPB VPWR Y\n"
                                 "X0 A Y nokit_absent\n.ends\n")
    with pytest.raises(kit.KitError, match=r"device nokit_absent is not in section tt of .*sky130.lib.spice"):
        models_file("tt", ["nokit_2"], tmp_path / "build", netlist)
    assert models_file("tt", ["nokit_1"], tmp_path / "build", netlist).is_file()


# ----------------------------------------------------------------------------
# Loads as copies against one transient each
# ----------------------------------------------------------------------------

def sweep_job(job):
    """sweep.simulate on sessions of this worker's own, closed when it returns."""
    # A forked worker inherits the sessions of the test process, which must be neither used nor closed here
    sweep._sessions = {}
    try:
        return sweep.simulate(job)
    finally:
        for session in sweep._sessions.values():
            session.close()


def test_copies_agree_with_separate_transients(tmp_path):
    liberty = kit.kit_liberty("tt")
    cell = kit.full_name("nor3_4")
    info = read_cells(liberty, [cell])[cell]
    setup = sweep.Setup(cell, "tt", read_header(liberty), ["A", "B", "C"], kit.subckt_ports(cell), info.tables,
                        models=str(models_file("tt", [cell], tmp_path / "build")))
    states = sidestates.side_states(info.outputs[0].function, setup.inputs)
    (state,) = [state for state in states if state.pin == "A"]
    slews, loads = info.index["A", "Y"]
    assert len(loads) == 7

    # Fastest and slowest slews, every load, both edges. Copies run at the least step of theirs, so
    # only loads of one step by the step rule are joined, up to four, however far apart their stops.
    runs = []
    for slew in (slews[0], slews[-1]):
        points, copies = [], []
        for edge in ("rise", "fall"):
            row = [sweep.Point("A", "Y", state.side, state.input_edge(edge), edge, float(slew), float(load))
                   for load in loads]
            points += row
            for point in row:
                last = copies[-1] if copies else ()
                if last and last[0].output_edge == edge and len(last) < 4 \
                        and sweep.timing(setup, last[0])[3] == sweep.timing(setup, point)[3]:
                    copies[-1] += (point,)
                else:
                    copies.append((point,))
        runs.append((points, copies))
    assert sorted(len(group) for _, copies in runs for group in copies if len(group) > 1) == [3, 3, 3, 4, 4, 4]

    jobs = [{"setup": setup, "points": points, "groups": groups, "folder": str(tmp_path / f"{name}_{number}"),
             "name": f"{name}_{number}"}
            for number, (points, copies) in enumerate(runs)
            for name, groups in (("nor3_4_copies", copies), ("nor3_4_alone", [(point,) for point in points]))]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(sweep_job, jobs))
    for (points, _), together, alone in zip(runs, found[0::2], found[1::2]):
        for point, copy, reference in zip(points, together, alone):
            assert abs(copy["delay"] - reference["delay"]) <= LIMIT_NS, point.label
            assert abs(copy["slew"] - reference["slew"]) <= LIMIT_NS, point.label


def test_sessions_are_kept_by_their_models_file(tmp_path, monkeypatch):
    # A second set-up of the same cell with other models must not reuse the first one's circuit
    loaded = []

    class Recorder:
        def __init__(self, deck, folder, name):
            loaded.append(re.search(r'\.include "([^"]+)"', deck).group(1))

        def alive(self):
            return True

    monkeypatch.setattr(runner, "Session", Recorder)
    monkeypatch.setattr(sweep, "_sessions", {})
    header = read_header(kit.kit_liberty("tt"))
    hints = {("A", "Y", name): [((0.01, 1.5), (0.0005, 0.2), [[0.02, 0.5], [0.1, 0.9]])]
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    first = sweep.Setup(kit.full_name("inv_1"), "tt", header, ["A"], ports, hints, models="first.spice")
    second = dataclasses.replace(first, models="second.spice")
    for setup in (first, second, first):
        sweep._session(setup, "Y", 1, tmp_path)
    assert loaded == ["first.spice", "second.spice"]
