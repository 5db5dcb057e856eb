# ----------------------------------------------------------------------------
# runner.py    OpenSTA runs of the stage table script
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from chops import kit

SCRIPTS = Path(__file__).resolve().parents[2] / "tcl"
SCRIPT = SCRIPTS / "stage_table.tcl"
ENDPOINT_SCRIPT = SCRIPTS / "endpoints.tcl"
TIMEOUT = 600
PROBLEM = re.compile(r"\b(Warning|Error)\b")


class StaError(RuntimeError):
    pass


def sta():
    path = shutil.which("sta")
    if path is None:
        raise StaError("sta (OpenSTA) not found on PATH")
    return path


def case_inputs(case_dir):
    """Case name and its netlist, SDC and SPEF."""
    case_dir = Path(case_dir).resolve()
    case = case_dir.name
    inputs = {
        "netlist": case_dir / "netlist.v",
        "SDC":     case_dir / f"{case}.sdc",
        "SPEF":    case_dir / f"{case}.spef",
    }
    for what, path in inputs.items():
        if not path.is_file():
            raise StaError(f"case {case}: {what} {path} not found")
    return case, inputs


def check_log(case, text):
    """Refuse a log with any warning or error, naming its first such line."""
    for number, line in enumerate(text.splitlines(), 1):
        if PROBLEM.search(line):
            raise StaError(f"case {case}: sta log line {number}: {line.strip()}")


def run_script(script, folder, environment, case):
    """Run an OpenSTA script in folder, its log kept as sta.log; a warning, an error, a non-zero
    exit or a time-out fails the case by name."""
    if not Path(script).is_file():
        raise StaError(f"script {script} not found")
    program = sta()
    log_path = Path(folder) / "sta.log"
    try:
        with open(log_path, "w") as log:
            result = subprocess.run([program, "-no_init", "-exit", str(script)], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment,
                                    timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StaError(f"case {case}: sta did not finish in {TIMEOUT} s (log {log_path})") from None

    text = log_path.read_text(errors="replace")
    check_log(case, text)
    if result.returncode != 0:
        lines = text.splitlines()
        last = lines[-1].strip() if lines else "(empty log)"
        raise StaError(f"case {case}: sta exited with {result.returncode}, last log line {len(lines)}: {last}")
    return text


def run_inputs(case, inputs, folder, corner, script=SCRIPT, top=None):
    """Run a tcl/ script on a case's netlist, SDC and SPEF, with its tables in folder/sta and its
    log in folder/sta.log. The design's module is top, or the case's name."""
    sta()
    inputs = {what: Path(path).resolve() for what, path in inputs.items()}
    for what, path in inputs.items():
        if not path.is_file():
            raise StaError(f"case {case}: {what} {path} not found")
    folder = Path(folder).resolve()
    raw = folder / "sta"

    # Tables of an earlier run must not survive a failed one
    if raw.exists():
        shutil.rmtree(raw)
    raw.mkdir(parents=True)

    environment = dict(os.environ,
                       TMPDIR="/tmp",
                       CHOPS_LIBERTY=str(kit.kit_liberty(corner)),
                       CHOPS_NETLIST=str(inputs["netlist"]),
                       CHOPS_TOP=top or case,
                       CHOPS_SDC=str(inputs["SDC"]),
                       CHOPS_SPEF=str(inputs["SPEF"]),
                       CHOPS_OUT=str(raw))
    run_script(script, folder, environment, case)
    return raw


def run_case(case_dir, build_dir, corner):
    """Folder of the raw tables of the stage table script, run on one case as its folder holds it."""
    case, inputs = case_inputs(case_dir)
    sta()
    return run_inputs(case, inputs, Path(build_dir).resolve() / "cases" / case, corner)
