# ----------------------------------------------------------------------------
# runner.py    Deck rendering and batch ngspice runs
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

DECKS = Path(__file__).resolve().parents[2] / "decks"

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7"


# ngspice reports a failed or unknown command, a warning or a transient that gave up on lines like these
PROBLEM = re.compile(r"\berror|\bwarning|timestep too small|\baborted\b|no such command", re.IGNORECASE)

# The prompt and command that a session echoes for every line it is sent
ECHO = re.compile(r"ngspice \d+ -> (.*)")

# The decks print times to five significant digits
STOP_ROUNDING = 5e-5


class SimulationError(RuntimeError):
    pass


def problems(lines, sent=()):
    """(line number, line) of every line of ngspice output that reports an error, a warning or an
    aborted transient. A session's echo of a command it was sent is not read, since a file name in
    it may hold any word."""
    sent = {line.strip() for line in sent}
    found = []
    for number, line in enumerate(lines, 1):
        echo = ECHO.fullmatch(line.strip())
        if echo and echo.group(1).strip() in sent:
            continue
        if PROBLEM.search(line):
            found.append((number, line.strip()))
    return found


def check_output(lines, where, sent=()):
    """Fail with the first problem line of ngspice output, quoted, and the count of others."""
    found = problems(lines, sent)
    if found:
        number, line = found[0]
        more = f" ({len(found) - 1} more such lines)" if len(found) > 1 else ""
        raise SimulationError(f'{where}: ngspice printed "{line}" on line {number}{more}')


def check_stop(time, stop, step, where):
    """A transient must reach its stop time, within a step and the rounding of the stop in the deck."""
    end = float(time[-1])
    if end < stop - step - STOP_ROUNDING * stop:
        raise SimulationError(f"{where}: the waveform ends at {end:.6g} s, before the stop time {stop:.6g} s")


def render(template, **values):
    environment = Environment(loader=FileSystemLoader(str(DECKS)), undefined=StrictUndefined,
                              keep_trailing_newline=True)
    return environment.get_template(template).render(**values)


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice not found on PATH")
    return path


def run(deck, folder, name):
    """Run one deck in batch mode in its own folder; the log is kept beside it."""
    program = ngspice()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run([program, "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    text = log_path.read_text(errors="replace")
    try:
        check_output(text.splitlines(), f"job {name}")
    except SimulationError as error:
        if result.returncode != 0:
            raise SimulationError(f"{error}, and exited with {result.returncode}\n{_tail(text)}") from None
        raise
    if result.returncode != 0:
        raise SimulationError(f"job {name}: ngspice exited with {result.returncode}\n{_tail(text)}")
    if "chops-done" not in text:
        raise SimulationError(f"job {name}: ngspice stopped before the end of the deck\n{_tail(text)}")
    return text


def _tail(text, lines=12):
    return "\n".join(text.splitlines()[-lines:])


class Session:
    """An ngspice process in pipe mode that holds one circuit at a time, so that the device models
    load once for many transients."""

    MARK = "chops-mark"

    def __init__(self, deck, folder, name):
        program = ngspice()
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.name = name
        self.circuit = None
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.process = subprocess.Popen([program, "-p"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, env=environment)
        (self.folder / f"{name}.log").write_text("")
        self.load(deck, name)

    def load(self, deck, circuit):
        """Load a circuit in place of the one held. The one before is removed first, because a
        circuit that fails to load would otherwise leave it in place for the next run."""
        deck_path = self.folder / f"{circuit}.sp"
        deck_path.write_text(deck)
        lines = (["remcirc"] if self.circuit is not None else []) + \
                ["set wr_singlescale", "set wr_vecnames", f"source {deck_path.name}"]
        self.circuit = None
        output = self._reply(lines)
        with open(self.folder / f"{self.name}.log", "a") as log:
            log.write("".join(output))
        self._check(output, lines, f"session {self.name}: the circuit {circuit} did not load")
        self.circuit = circuit

    def alive(self):
        return self.process.poll() is None

    def command(self, lines):
        """Send control lines and return what ngspice printed up to the mark. A reply that fails is
        kept in the session's log after the load reply."""
        output = self._reply(lines)
        try:
            self._check(output, lines, f"session {self.name}")
        except SimulationError:
            with open(self.folder / f"{self.name}.log", "a") as log:
                log.write("".join(output))
            raise
        return output

    def _check(self, output, lines, where):
        # A reply with a problem line ends the session, so that no later job runs on a circuit left
        # half altered
        try:
            check_output(output, where, list(lines) + [f"echo {self.MARK}"])
        except SimulationError:
            self.close()
            raise

    def _reply(self, lines):
        if not self.alive():
            raise SimulationError(f"session {self.name}: ngspice is not running")

        # The lines are written from a thread of their own while the output is read here, because
        # ngspice stops reading its input once its own output pipe is full
        closed = []

        def write():
            try:
                self.process.stdin.write("\n".join(lines) + f"\necho {self.MARK}\n")
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                closed.append(True)

        writer = threading.Thread(target=write, daemon=True)
        writer.start()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.process.wait()
                writer.join()
                reason = "closed its input" if closed else f"exited with {self.process.returncode}"
                raise SimulationError(f"session {self.name}: ngspice {reason}\n" + "".join(output[-12:]))
            if line.strip() == self.MARK:
                writer.join()
                return output
            output.append(line)

    def close(self):
        if self.alive():
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
