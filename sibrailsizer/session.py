"""ngspice sessions: the kit read once for each corner, sizes changed by alterparam and reset.

A session holds one circuit for each bench, rendered from the same templates as benches/*.sp around the
parametric schematic, and runs the benches' measurement lines, or quicker ones of its own that print the same
figures. A candidate that makes ngspice print an error line or leaves a figure unprinted fails alone, and the next
one gets a new session. A process that dies or stops answering ends the whole run, because telling a stall from a
slow machine needs a clock.
"""

from __future__ import annotations

import math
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
    "trim_dc": ("vout", "iq_ua"),
    "trim_lstb": ("pm_deg", "ugf_hz", "gain_db"),
    "trim_noise": ("vn_uv",),
    "trim_load_step": ("undershoot_mv", "overshoot_mv"),
    "trim_line_step": ("dv_mv", "ring_mv", "settle_us"),
}
OPTIONAL = {"lstb": ("gm_db",), "trim_lstb": ("gm_db",)}
LOADS = ("0", "200u")

# the dc harness with the loop model's operating point printed in place of the bench's figures
OPERATING_POINT = "op"

# the load_step bench steps its own load, so it runs once
STEP = "0 to 200u"

# how far a session's figure may be from the plain deck's (finding 5 of the design review), relative by default
TOLERANCES = {"pm_deg": ("abs", 0.5), "undershoot_mv": ("abs", 0.3), "dv_mv": ("abs", 0.3), "vout": ("rel", 1e-3),
              "iq_ua": ("rel", 1e-3), "vn_uv": ("rel", 0.01), "psrr_1mhz_db": ("abs", 0.5),
              "psrr_dc_db": ("abs", 0.5)}
RELATIVE = 1e-3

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


# the trim cell's sessions and its codes
TRIM_BENCHES = ("trim_dc", "trim_lstb", "trim_noise", "trim_load_step", "trim_line_step")
CODES = (0, 15)


def structure(design: Design, cell: str = "") -> tuple:
    """What alterparam can't change: every instance's name, device and nets, and the resistor widths."""
    widths = tuple((part, getattr(design, part).width) for part in ("ladder_unit", "tail", "r_z", "r_b")
                   if getattr(design, part) is not None)
    found = netlist.cells(design)[cell or design.name][1]
    return tuple((item.name, item.device, item.nets) for item in found) + widths


# the pass device's own ends and C_out's plates behind the estimate's series resistances
PASS_SOURCE, PASS_DRAIN = "PASS_SOURCE", "PASS_DRAIN"
C_OUT_TOP, C_OUT_BOTTOM = "C_OUT_TOP", "C_OUT_BOTTOM"


def with_series(text: str, parasitics) -> str:
    """The parametric netlist with the pass device's source and drain behind the estimate's series resistances."""
    if not parasitics.series:
        return text
    lines = []
    found = 0
    plates = "C_OUT_TOP" in parasitics.series
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XMPASS_"):
            drain, gate, source, bulk = words[1:5]
            if (drain, source) != ("VDD_1V2", "VDD_1V8"):
                raise SessionError(f"the pass device {words[0]} is not between VDD_1V8 and VDD_1V2")
            line = " ".join([words[0], PASS_DRAIN, gate, PASS_SOURCE, bulk, *words[5:]])
            found += 1
        elif plates and words and words[0].startswith("XCOUT_"):
            nets = {"VDD_1V2": C_OUT_TOP, "VSS": C_OUT_BOTTOM}
            if sorted(words[1:3]) != ["VDD_1V2", "VSS"]:
                raise SessionError(f"the C_out unit {words[0]} is not between VDD_1V2 and VSS")
            line = " ".join([words[0], *(nets[net] for net in words[1:3]), *words[3:]])
        elif words and words[0].startswith(".ends"):
            lines += [f"RSERIES_SUPPLY VDD_1V8 {PASS_SOURCE} {parasitics.series['VDD_1V8']:.6g}",
                      f"RSERIES_OUTPUT {PASS_DRAIN} VDD_1V2 {parasitics.series['VDD_1V2']:.6g}"]
            if plates:
                lines += [f"RSERIES_C_OUT_TOP VDD_1V2 {C_OUT_TOP} {parasitics.series['C_OUT_TOP']:.6g}",
                          f"RSERIES_C_OUT_BOTTOM {C_OUT_BOTTOM} VSS {parasitics.series['C_OUT_BOTTOM']:.6g}"]
        lines.append(line)
    if not found:
        raise SessionError("the netlist has no pass device to put behind the series resistances")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def title(name: str, corner: kit.Corner, cell: str = "sib_ldo") -> str:
    return f"* {cell} session circuit {name} at {corner.name}"


def trimmed(design: Design, cell: str) -> bool:
    return cell == netlist.trim_cell(design)


def circuit(design: Design, corner: kit.Corner, name: str, schematic: Path, cell: str = "",
            merged: bool = True) -> str:
    cell = cell or design.name
    harness = name
    if name == OPERATING_POINT:
        harness = "trim_op" if trimmed(design, cell) else "dc"
    lines = [title(name, corner, cell), *models.lines(corner.process, corner.res, corner.cap, corner.temp, design.kit),
             f".param vdd={corner.vdd:g}", f".param iload={LOADS[0]}", f".include {schematic.resolve()}"]
    if trimmed(design, cell):
        lines.append(f".param code={CODES[0]}")
    lines.append(benches.harness(harness, cell))
    if name == OPERATING_POINT:
        lines += equations.save_lines(design, cell, merged)
    lines += [".end", ""]
    return "\n".join(lines)


def amperes(load: str) -> float:
    return float(load.replace("u", "e-6"))


def trim_load(code: int, load: str) -> str:
    return f"code {code} {load}"


def sweep_command(design: Design, corner: kit.Corner, cell: str) -> tuple[str, list[tuple[float, int | None]]]:
    """The dc sweep that gives every operating point of a candidate after one reset, and its points in order.

    The load is swept inside, and for the trim cell the code source outside it, from code 0 to code 15.
    """
    loads = [amperes(load) for load in LOADS]
    command = f"dc iload {LOADS[0]} {LOADS[1]} {LOADS[1]}"
    if not trimmed(design, cell):
        return command, [(load, None) for load in loads]
    command += f" vcode 0 {corner.vdd:g} {corner.vdd:g}"
    return command, [(load, code) for code in CODES for load in loads]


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


def closeness(figure: str, plain: float, found: float) -> float:
    """A session's figure against the plain deck's, as a share of the allowed difference; above 1 is too far."""
    kind, tolerance = TOLERANCES.get(figure, ("rel", RELATIVE))
    allowed = tolerance if kind == "abs" else max(tolerance * abs(plain), 1e-12)
    difference = abs(found - plain)
    return difference / allowed if math.isfinite(difference) else math.inf


def departures(plain: dict[str, float], found: dict[str, float], where: str) -> list[tuple[float, str]]:
    """Every figure of the plain deck that the session gives too far off or not at all, with its closeness."""
    far = []
    for figure, value in plain.items():
        if figure not in found:
            far.append((math.inf, f"{where} {figure}: {value:.7g} in the plain deck, missing in the session"))
            continue
        share = closeness(figure, value, found[figure])
        if not share <= 1:
            far.append((share, f"{where} {figure}: {found[figure]:.7g} in the session against {value:.7g}"))
    return far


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
                 parasitics=None, cell: str = "", merged: bool = True):
        self.design = design
        self.merged = merged
        self.corner = corner
        self.folder = Path(folder)
        self.names = names
        self.cell = cell or design.name
        self.shape = structure(design, self.cell)
        self.checked = design
        self.candidates = 0
        self.restarts = 0
        spice.prepare(self.folder)
        self.schematic = self.folder / f"{self.cell}.param.spice"
        text = netlist.write_parametric(design, "the session's first design", self.cell, merged)
        if parasitics is not None:
            # the estimate's capacitors go inside the cell, so every bench sees them where the layout puts them
            ending = f".ends {self.cell}"
            text = with_series(text, parasitics).replace(ending, "\n".join([*parasitic_lines(parasitics), ending]))
        self.schematic.write_text(text)
        self.processes: dict[str, Process] = {}

        # the candidate and code each circuit was last reset with, cleared by any failure
        self.loaded: dict[str, tuple] = {}
        try:
            for name in names:
                self.start(name)
        except SessionError:
            self.close()
            raise

    def start(self, name: str) -> None:
        (self.folder / f"{name}.sp").write_text(circuit(self.design, self.corner, name, self.schematic, self.cell,
                                                        self.merged))
        self.loaded.pop(name, None)
        self.processes[name] = Process(self.folder, f"{name}.sp", f"{self.corner.name} {self.cell} {name}")

    def _check(self, design: Design) -> None:
        # building the structure takes longer than most ngspice commands, so a candidate is checked once
        if design == self.checked:
            return
        if structure(design, self.cell) != self.shape:
            raise SessionError(f"{self.corner.name}: the candidate's counts, devices or resistor widths differ from "
                               f"the session's, and alterparam can't change them")
        self.checked = design

    def _resize(self, design: Design, load: str, code: int | None) -> list[str]:
        # alterparam takes one parameter a line
        steps = [f"alterparam {self.cell} {parameter}={netlist.number(value)}"
                 for parameter, value in netlist.parameters(design, self.cell).items()]
        steps.append(f"alterparam iload={LOADS[0] if load == STEP else load}")
        if trimmed(design, self.cell):
            steps.append(f"alterparam code={CODES[0] if code is None else code}")
        return steps

    def _send(self, name: str, steps: list[str], what: str, index: int) -> str:
        if name not in self.processes:
            self.start(name)
        return self.processes[name].command("\n".join(steps), f"{what} for candidate {index}")

    def _failed(self, index: int, name: str, load: str, text: str) -> None:
        (self.folder / f"failed_{index}_{name}_{load.replace(' ', '_')}.log").write_text(text)

    def run(self, design: Design, name: str, load: str, code: int | None = None) -> dict[str, float]:
        """One bench at one load (and code) for one candidate; the name op gives the loop model's figures."""
        self._check(design)
        index = self.candidates
        state = (design, code)
        if self.loaded.get(name) == state:
            # the circuit holds this candidate already, and alter moves a dc load without the reset
            steps = [] if load == STEP else [f"alter iload dc={amperes(load):g}"]
        else:
            steps = [*self._resize(design, load, code), "reset"]
        steps.append("destroy all")
        if name == OPERATING_POINT:
            steps += ["op", *equations.op_commands(design, self.cell, merged=self.merged)]
        else:
            steps.append(benches.measure(name, session=True))
        where = f"{self.corner.name} {self.cell} {name} {load}" + (f" code {code}" if code is not None else "")
        self.loaded.pop(name, None)
        text = self._send(name, steps, f"running {name} at {load}", index)
        try:
            if name == OPERATING_POINT:
                found = answer(text, equations.op_figures(design, self.cell, merged=self.merged),
                               f"{where} candidate {index}")
            else:
                found = figures(text, name, f"{where} candidate {index}")
        except CandidateError:
            self._failed(index, name, load, text)
            raise
        self.loaded[name] = state
        return found

    def sweep(self, design: Design) -> list[equations.OperatingPoint]:
        """Every operating point of a candidate, both loads and for the trim cell both codes, after one reset.

        ngspice writes the swept vectors to a raw file, which is far quicker than printing each one by name.
        """
        self._check(design)
        index = self.candidates
        command, points = sweep_command(design, self.corner, self.cell)
        raw = self.folder / "sweep.raw"
        raw.unlink(missing_ok=True)
        steps = self._resize(design, LOADS[0], None)
        steps += ["reset", "destroy all", command, "set filetype=ascii", f"write {raw.name}"]
        self.loaded.pop(OPERATING_POINT, None)
        where = f"{self.corner.name} {self.cell} sweep candidate {index}"
        try:
            text = self._send(OPERATING_POINT, steps, "sweeping the operating points", index)
            said = spice.error_line(text)
            if said:
                raise CandidateError(f"{where}: ngspice said '{said}'")
            try:
                vectors = spice.read_raw(raw)
                return equations.swept_points(design, self.cell, self.corner.name, vectors, points, self.merged)
            except (spice.SpiceError, equations.OperatingPointError) as error:
                raise CandidateError(f"{where}: {error}") from None
        except CandidateError:
            self._failed(index, "sweep", LOADS[0], text)
            raise
        finally:
            self.candidates += 1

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

    def evaluate_trim(self, design: Design, names: tuple[str, ...] = TRIM_BENCHES) -> Figures:
        """The trim benches at both codes and both loads, keyed by bench and 'code C LOAD'.

        trim_load_step steps its own load, so it runs once at each code, keyed 'code C 0 to 200u'.
        """
        self._check(design)
        found: Figures = {}
        try:
            for code in CODES:
                for name, load in plan(tuple(name.removeprefix("trim_") for name in names)):
                    name = f"trim_{name}"
                    found[(name, trim_load(code, load))] = self.run(design, name, load, code)
        finally:
            self.candidates += 1
        return found

    def operating_point(self, design: Design, load: float, code: int | None = None) -> equations.OperatingPoint:
        try:
            values = self.run(design, OPERATING_POINT, f"{load:g}", code)
        finally:
            self.candidates += 1
        return equations.op_point(design, self.corner.name, load, values, self.cell, merged=self.merged, code=code)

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
