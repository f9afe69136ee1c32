"""ngspice sessions: the kit read once for each corner, sizes changed by alterparam and reset.

A session holds one circuit for each bench, rendered from the same templates as benches/*.sp around the
parametric schematic, and runs the benches' own measurement lines. A candidate that makes ngspice print an error
line or leaves a figure unprinted fails alone, and the next one gets a new session. A process that dies or stops
answering ends the whole run, because telling a stall from a slow machine needs a clock.
"""

from __future__ import annotations

import os
import queue
import shutil
import statistics
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from . import benches, equations, kit, models, netlist, spice
from .design import Design
from .parasitics import lines as parasitic_lines

BENCHES = ("dc", "lstb", "load_step", "line_step", "noise", "psrr")
FIGURES = {
    "dc": ("vout", "iq_ua"),
    "lstb": ("pm_deg", "ugf_hz", "gain_db"),
    "load_step": ("undershoot_mv", "overshoot_mv"),
    "line_step": ("dv_mv", "ring_mv", "settle_us"),
    "noise": ("vn_uv",),
    "psrr": ("psrr_1mhz_db", "psrr_dc_db"),
}
OPTIONAL = {"lstb": ("gm_db",)}
LOADS = ("0", "200u")

# the dc harness with the loop model's operating point printed in place of the bench's figures
OPERATING_POINT = "op"

# the load_step bench steps its own load, so it runs once
STEP = "0 to 200u"

# a command may take this many times the median of the ones before it, and never less than the floor
WATCHDOG = 100
WATCHDOG_FLOOR = 120.0


class SessionError(RuntimeError):
    """A session that can't be used, such as one asked for a design with other counts."""


class CandidateError(SessionError):
    """One candidate failed for a cause that repeats on any machine: an error line or a missing figure."""


class SessionLost(SessionError):
    """ngspice ended or stopped answering: a fault of the whole run, never of one candidate."""


Figures = dict[tuple[str, str], dict[str, float]]


def plan(names: tuple[str, ...] = BENCHES) -> list[tuple[str, str]]:
    """Every bench at every load, in the order a session runs them."""
    found = []
    for load in LOADS:
        for name in names:
            if name == "load_step":
                if load == LOADS[0]:
                    found.append((name, STEP))
            else:
                found.append((name, load))
    return found


def structure(design: Design) -> tuple:
    """What alterparam can't change: every instance's name, device and nets, and the resistor widths."""
    widths = tuple((part, getattr(design, part).width) for part in ("ladder_unit", "tail", "r_z", "r_b")
                   if getattr(design, part) is not None)
    return tuple((item.name, item.device, item.nets) for item in netlist.instances(design)) + widths


def title(name: str, corner: kit.Corner) -> str:
    return f"* sib_ldo session circuit {name} at {corner.name}"


def circuit(design: Design, corner: kit.Corner, name: str, schematic: Path) -> str:
    lines = [title(name, corner), *models.lines(corner.process, corner.res, corner.cap, corner.temp, design.kit),
             f".param vdd={corner.vdd:g}", f".param iload={LOADS[0]}", f".include {schematic.resolve()}",
             benches.harness("dc" if name == OPERATING_POINT else name, design.name), ".end", ""]
    return "\n".join(lines)


def answer(text: str, wanted: list[str], where: str, optional: tuple[str, ...] = ()) -> dict[str, float]:
    """Figures from what ngspice printed for one candidate; an error line or a bad figure fails the candidate."""
    said = spice.error_line(text)
    if said:
        raise CandidateError(f"{where}: ngspice said '{said}'")
    try:
        return spice.figures_in(text, wanted, where, optional)
    except spice.SpiceError as error:
        raise CandidateError(str(error)) from None


def figures(text: str, name: str, where: str) -> dict[str, float]:
    """A bench's figures from what ngspice printed for one candidate."""
    return answer(text, list(FIGURES[name]), where, OPTIONAL.get(name, ()))


class Process:
    """One ngspice in pipe mode holding one circuit, with a watchdog on every command."""

    def __init__(self, folder: Path, deck: str, where: str):
        self.folder = Path(folder)
        self.where = where
        self.times: list[float] = []
        self.commands = 0
        program = shutil.which("ngspice")
        if program is None:
            raise SessionLost(f"{where}: ngspice is not on PATH, so no session can start")
        self.process = subprocess.Popen([program, "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.lines: queue.Queue = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        said = spice.error_line(self.command(f"source {deck}", "loading the models"))
        if said:
            self.close()
            raise SessionLost(f"{where}: ngspice said '{said}' while loading {deck}")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def limit(self) -> float:
        if not self.times:
            return WATCHDOG_FLOOR
        return max(WATCHDOG * statistics.median(self.times), WATCHDOG_FLOOR)

    def command(self, text: str, what: str) -> str:
        """Send lines to ngspice and return what it printed up to a marker line."""
        self.commands += 1
        marker = f"@@sibrailsizer {self.commands}"
        began = time.monotonic()
        limit = self.limit()
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError, ValueError):
            raise SessionLost(self._lost(what)) from None

        output = []
        while True:
            remaining = began + limit - time.monotonic()
            try:
                line = self.lines.get(timeout=max(remaining, 0.0))
            except queue.Empty:
                self.process.kill()
                self.process.wait()
                raise SessionLost(f"{self.where}: ngspice did not answer within {limit:.0f} s ({WATCHDOG} times "
                                  f"the median command) while {what}, so the run ends") from None
            if line is None:
                raise SessionLost(self._lost(what))
            if line.strip() == marker:
                break
            output.append(line)
        self.times.append(time.monotonic() - began)
        return "".join(output)

    def _lost(self, what: str) -> str:
        return f"{self.where}: ngspice ended (exit code {self.process.poll()}) while {what}, so the run ends"

    def close(self) -> None:
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (BrokenPipeError, OSError, ValueError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()


class Session:
    """The benches of one corner, each circuit in an ngspice of its own, read once and resized by alterparam.

    ngspice 45 loses a circuit's deck when reset runs on one of several circuits in a process, so every bench
    keeps a process of its own.
    """

    def __init__(self, design: Design, corner: kit.Corner, folder: Path, names: tuple[str, ...] = BENCHES,
                 parasitics=None):
        self.design = design
        self.corner = corner
        self.folder = Path(folder)
        self.names = names
        self.shape = structure(design)
        self.candidates = 0
        self.restarts = 0
        spice.prepare(self.folder)
        self.schematic = self.folder / f"{design.name}.param.spice"
        text = netlist.write_parametric(design, "the session's first design")
        if parasitics is not None:
            # the estimate's capacitors go inside the cell, so every bench sees them where the layout puts them
            ending = f".ends {design.name}"
            text = text.replace(ending, "\n".join([*parasitic_lines(parasitics), ending]))
        self.schematic.write_text(text)
        self.processes: dict[str, Process] = {}
        try:
            for name in names:
                self.start(name)
        except SessionError:
            self.close()
            raise

    def start(self, name: str) -> None:
        (self.folder / f"{name}.sp").write_text(circuit(self.design, self.corner, name, self.schematic))
        self.processes[name] = Process(self.folder, f"{name}.sp", f"{self.corner.name} {name}")

    def _check(self, design: Design) -> None:
        if structure(design) != self.shape:
            raise SessionError(f"{self.corner.name}: the candidate's counts, devices or resistor widths differ from "
                               f"the session's, and alterparam can't change them")

    def run(self, design: Design, name: str, load: str) -> dict[str, float]:
        """One bench at one load for one candidate; the name op gives the loop model's operating point figures."""
        self._check(design)
        index = self.candidates

        # alterparam takes one parameter a line
        steps = [f"alterparam {design.name} {parameter}={netlist.number(value)}"
                 for parameter, value in netlist.parameters(design).items()]
        steps.append(f"alterparam iload={LOADS[0] if load == STEP else load}")
        if name == "lstb":
            steps += ["alterparam vac=1", "alterparam iac=0"]
        steps += ["reset", "destroy all"]
        steps += ["op", *equations.op_commands(design)] if name == OPERATING_POINT else [benches.measure(name)]
        where = f"{self.corner.name} {name} {load} candidate {index}"
        if name not in self.processes:
            self.start(name)
        text = self.processes[name].command("\n".join(steps), f"running {name} at {load} for candidate {index}")
        try:
            if name == OPERATING_POINT:
                return answer(text, equations.op_figures(design), where)
            return figures(text, name, where)
        except CandidateError:
            (self.folder / f"failed_{index}_{name}_{load.replace(' ', '_')}.log").write_text(text)
            raise

    def evaluate(self, design: Design, progress=None, names: tuple[str, ...] | None = None) -> Figures:
        """Every figure of the benches (the session's own by default) at every load for one candidate."""
        self._check(design)
        if names is None:
            names = tuple(name for name in self.names if name != OPERATING_POINT)
        found: Figures = {}
        try:
            for name, load in plan(names):
                found[(name, load)] = self.run(design, name, load)
                if progress:
                    progress(self.corner.name, name, load)
        finally:
            self.candidates += 1
        return found

    def operating_point(self, design: Design, load: float) -> equations.OperatingPoint:
        try:
            values = self.run(design, OPERATING_POINT, f"{load:g}")
        finally:
            self.candidates += 1
        return equations.op_point(design, self.corner.name, load, values)

    def restart(self, name: str) -> None:
        """A new process for one circuit, after a candidate left the old one without its deck."""
        self.processes.pop(name).close()
        self.start(name)
        self.restarts += 1

    def close(self) -> None:
        for process in self.processes.values():
            process.close()


@dataclass
class Outcome:
    """Each candidate's figures, or the error that failed it, and the count of new sessions that took."""

    results: list
    restarts: int


def evaluate_all(designs: list[Design], corner: kit.Corner, folder: Path, names: tuple[str, ...] = BENCHES,
                 progress=None, parasitics=None) -> Outcome:
    """Candidates of one set of counts through a session at one corner, a new session after each failure."""
    results = []
    restarts = 0
    session = Session(designs[0], corner, folder, names, parasitics)
    try:
        for design in designs:
            try:
                results.append(session.evaluate(design, progress))
            except CandidateError as error:
                results.append(error)
                session.close()
                restarts += 1
                session = Session(designs[0], corner, folder, names, parasitics)
    finally:
        session.close()
    return Outcome(results, restarts)
