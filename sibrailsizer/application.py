"""Application figures of the datasheet from ngspice runs on the extracted netlists of a signoff run."""

from __future__ import annotations

import csv
import dataclasses
import hashlib
import itertools
import json
import math
import multiprocessing
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import benches, crossings, equations, kit, models, netlist, session, spec, spice
from . import design as design_module
from . import parasitics as parasitic_estimate

CELL = "sib_ldo"
TRIM_CELL = "sib_ldo_trim"
LOADS = ("0", "200u")
AMPERES = {"0": 0.0, "200u": 200e-6}

# external capacitance scan
LIMIT_DEG = 45.0
TABLE_FARADS = (0.0, 10e-12, 50e-12)
PER_DECADE = 4
LOWEST = 1e-12
HIGHEST = 1e-6
BISECTIONS = 8
LOGARITHMIC = tuple(float(f"{LOWEST * 10 ** (step / PER_DECADE):.6g}")
                    for step in range(round(PER_DECADE * math.log10(HIGHEST / LOWEST)) + 1))
GRID = tuple(sorted({*TABLE_FARADS, *LOGARITHMIC}))

# load edges: the 100 ns runs are the load_step bench itself, the 10 ns runs need a finer step and a shorter window
BENCH_STEP = benches.SETTINGS["load_step"]
FAST_STEP = dict(BENCH_STEP, edge=10e-9, step=1e-9, rise_at=2e-6, fall_at=12e-6, stop=22e-6)
TIMINGS = {"10n": FAST_STEP, "100n": BENCH_STEP}
EDGES = ("10n", "100n")
EDGE_TEXT = {"10n": "10 ns", "100n": "100 ns"}
TRIM_CODES = (0, 15)
SETTLED_MV = 0.01
SETTLE_WINDOW = 1e-6

# checks
SIGNED_OFF_MV = 0.2
PRINTED_MV = 0.01
REPEAT = {"deg": 0.01, "mV": 0.01, "dB": 0.01, "uV": 0.01}
CAPACITANCE_POINT = 10e-12
CAPACITANCE_DEG = 2.0
EDGE_SHARE = 0.05
HALF_STEP_MV = 0.1

HEADER = ("row", "where", "value", "unit", "netlist")
UNDERSHOOT_ROWS = {CELL: "load_step_undershoot", TRIM_CELL: "trim_load_step_undershoot"}


class ApplicationError(ValueError):
    """A run, a waveform or an input that gives no figure to put in the datasheet."""


# signoff values

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str

    def place(self) -> tuple[str, str | None, int | None]:
        """Corner, load and code of the point, from signoff's 'corner key=value' text."""
        words = self.where.split()
        if not words or "=" in words[0]:
            raise ApplicationError(f"{self.row}: the point {self.where!r} names no corner")
        found = {}
        for word in words[1:]:
            key, sign, text = word.partition("=")
            if not sign or key not in ("iload", "code") or key in found or not text:
                raise ApplicationError(f"{self.row}: can't read {word!r} in the point {self.where!r}")
            found[key] = text
        code = found.get("code")
        if code is not None:
            if not code.isdigit():
                raise ApplicationError(f"{self.row}: code {code!r} in {self.where!r} is not a number")
            code = int(code)
        return words[0], found.get("iload"), code


def read_values(path: str | Path) -> dict[str, list[Value]]:
    """Every line of signoff's spec/values.csv by row; a line that can't be read fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ApplicationError(f"{path}: {error.strerror or error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != HEADER:
        raise ApplicationError(f"{path}: line 1 is not the header {','.join(HEADER)}")
    found: dict[str, list[Value]] = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ApplicationError(f"{path}: line {number} has {len(fields)} fields, not {len(HEADER)}")
        name, where, value, unit, source = fields
        try:
            number_value = float(value)
        except ValueError:
            raise ApplicationError(f"{path}: line {number}: {value!r} is not a number") from None
        if not name or not where or not math.isfinite(number_value):
            raise ApplicationError(f"{path}: line {number} is garbled")
        if source != "layout":
            raise ApplicationError(f"{path}: line {number}: {name} comes from the {source!r} netlist, not the layout")
        found.setdefault(name, []).append(Value(name, where, number_value, unit))
    return found


def points_of(values: dict[str, list[Value]], name: str, load: str | None = None) -> list[Value]:
    found = [value for value in values.get(name, []) if load is None or value.place()[1] == load]
    if not found:
        raise ApplicationError(f"values.csv has no {name}" + (f" at iload={load}" if load else ""))
    return found


def worst(row: spec.Row, points: list[Value]) -> Value:
    """The point with the least margin to the row's limits; the first of equals wins."""
    if not points:
        raise ApplicationError(f"row {row.name}: no points")
    return points[spec.worst(row, {index: point.value for index, point in enumerate(points)})]


def signed_off(values: dict[str, list[Value]], name: str, corner: str, load: str | None = None,
               code: int | None = None) -> float:
    found = [value.value for value in values.get(name, []) if value.place() == (corner, load, code)]
    if len(found) != 1:
        raise ApplicationError(f"values.csv gives {len(found)} values of {name} at {corner} {load} {code}")
    return found[0]


# ngspice

def simulate(deck: str, folder: Path, figures: list[str], outputs: tuple[str, ...] = ()) -> dict[str, float]:
    """One ngspice -b run of the deck in its own folder, with the files it must write.

    This is spice.run without the wall-clock limit, because a 10 ns edge on sib_ldo_trim runs for minutes.
    """
    folder = Path(folder)
    spice.prepare(folder, spice.SIGNOFF_SETTINGS)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    program = shutil.which("ngspice")
    if program is None:
        raise spice.SpiceError(f"{path}: ngspice is not on PATH")
    result = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = folder / "deck.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SpiceError(f"{path}: ngspice exited with {result.returncode}, see {log}")
    said = spice.error_line(result.stdout + result.stderr)
    if said:
        raise spice.SpiceError(f"{path}: ngspice said '{said}', see {log}")
    found = spice.figures_in(result.stdout, figures, str(path))
    for name in outputs:
        if not (folder / name).is_file():
            raise spice.SpiceError(f"{path}: ngspice wrote no {name}, see {log}")
    return found


def insert(text: str, marker: str, lines: list[str]) -> str:
    if text.count(marker) != 1:
        raise ApplicationError(f"the deck holds {text.count(marker)} lines {marker.strip()!r}, not one")
    return text.replace(marker, "\n" + "\n".join(lines) + marker, 1) if lines else text


def writer(name: str, vectors: dict[str, str]) -> list[str]:
    """Control lines that write vectors to an ASCII raw file.

    Vectors given with a source are copied into a new plot whose scale is the first of them, because ngspice writes
    an ac plot with its complex frequency and spice.read_raw reads real data only.
    """
    lines = []
    if any(vectors.values()):
        lines += ["setplot new", *(f"let {vector} = {source}" for vector, source in vectors.items()),
                  f"setscale {next(iter(vectors))}"]
    return lines + ["set filetype=ascii", f"write {name} {' '.join(vectors)}"]


LOOP_VECTORS = {"frequency_hz": "ac2.hertz", "gain_db": "ac2.loop_db", "phase_deg": "ac2.loop_deg"}


def lstb_deck(cell: str, corner: kit.Corner, load: str, code: int | None, path: Path, farad: float,
              loop: bool = False) -> str:
    """The lstb bench of the cell with farad from VDD_1V2 to VSS; none at all at 0 F, as signoff ran it."""
    bench = "trim_lstb" if cell == TRIM_CELL else "lstb"
    text = crossings.deck(bench, corner, load, path, code)
    if not math.isfinite(farad) or farad < 0:
        raise ApplicationError(f"{farad!r} is not a capacitance")
    if farad > 0:
        text = insert(text, "\n.control\n", [f"cext vout 0 {farad:.6g}"])
    if loop:
        text = insert(text, "\n.endc\n", writer("loop.raw", LOOP_VECTORS))
    return text


def step_deck(cell: str, corner: kit.Corner, path: Path, timing: dict, code: int | None = None) -> str:
    """The load_step bench's harness and measurement with the given timing, writing the output waveform."""
    harness = benches.ENVIRONMENT.get_template("harness/load_step.sp.j2").render(cell=CELL, **timing).splitlines()
    header = [*models.lines(corner.process, corner.res, corner.cap, corner.temp), f".param vdd={corner.vdd:g}"]
    if cell == TRIM_CELL:
        if code not in TRIM_CODES:
            raise ApplicationError(f"{cell} is stepped at codes {TRIM_CODES}, not {code!r}")

        # sib_ldo_trim in sib_ldo's place, SENSE on VDD_1V2
        instance = f"xdut vdd vout vout 0 {CELL}"
        if harness.count(instance) != 1:
            raise ApplicationError(f"the load_step harness holds no line {instance!r}")
        at = harness.index(instance)
        codes = benches.ENVIRONMENT.get_template("harness/code.sp.j2").render().splitlines()
        harness[at:at + 1] = [f"xdut vdd vout vout code3 code2 code1 code0 0 {TRIM_CELL}", *codes]
        header.append(f".param code={code}")
    elif code is not None:
        raise ApplicationError(f"{cell} takes no code")
    header.append(f".include {Path(path).resolve()}")
    measure = benches.ENVIRONMENT.get_template("measure/load_step.sp.j2").render(**timing).rstrip()
    title = (f"* {cell} load step from 0 to 200 uA and back with {timing['edge'] * 1e9:g} ns edges at {corner.name}"
             + (f", code {code}" if code is not None else ""))
    return "\n".join([title, *header, *harness, ".control", measure, *writer("step.raw", WAVEFORM),
                      ".endc", ".end", ""])


WAVEFORM = {"v(vout)": ""}
PLOT_VECTORS = {
    "psrr": ("psrr.raw", {"frequency_hz": "real(ac1.frequency)", "psrr_db": "db(ac1.vout)"}),
    "noise": ("noise.raw", {"frequency_hz": "real(noise1.frequency)", "density": "noise1.onoise_spectrum"}),
    "line_step": ("step.raw", WAVEFORM),
}


def bench_deck(name: str, corner: kit.Corner, load: str, path: Path) -> str:
    """A bench of sib_ldo as signoff ran it, writing the data of its plot."""
    raw, vectors = PLOT_VECTORS[name]
    return insert(crossings.deck(name, corner, load, path), "\n.endc\n", writer(raw, vectors))


# measurements

@dataclass(frozen=True)
class Edges:
    undershoot_mv: float
    overshoot_mv: float


def _window(time: np.ndarray, output: np.ndarray, start: float, stop: float) -> np.ndarray:
    """The output from start to stop, both ends interpolated."""
    inside = (time > start) & (time < stop)
    return np.concatenate([[np.interp(start, time, output)], output[inside], [np.interp(stop, time, output)]])


def _settled(time: np.ndarray, output: np.ndarray, until: float, what: str, settled_mv: float) -> float:
    """The output at until, which must have moved by no more than settled_mv over the window before."""
    start = until - SETTLE_WINDOW
    inside = (time >= start) & (time <= until)
    if start < time[0] or inside.sum() < 2:
        raise ApplicationError(f"the waveform has no points in the {SETTLE_WINDOW * 1e6:g} us before {what}")
    span = _window(time, output, start, until)
    moved = (span.max() - span.min()) * 1000.0
    if moved > settled_mv:
        raise ApplicationError(f"the output moved {moved:.4g} mV in the {SETTLE_WINDOW * 1e6:g} us before {what}, "
                               f"more than the {settled_mv:g} mV of a settled output")
    return float(np.interp(until, time, output))


def edge_figures(time, output, timing: dict, settled_mv: float = SETTLED_MV) -> Edges:
    """Undershoot after the rising load edge and overshoot after the falling one, in mV.

    Each is taken from the output at the start of its edge, which must be settled, and the output must be settled
    again before the next edge and at the end of the run, so that the extreme lies inside its window.
    """
    time, output = np.asarray(time, dtype=float), np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != output.shape or len(time) < 2:
        raise ApplicationError("the waveform needs matching time and output vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise ApplicationError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise ApplicationError("the waveform's time does not rise at every point")
    rise, fall, stop = timing["rise_at"], timing["fall_at"], timing["stop"]
    if time[-1] < stop * (1 - 1e-9):
        raise ApplicationError(f"the run stopped at {time[-1] * 1e6:.6g} us, short of {stop * 1e6:g} us")

    before_rise = _settled(time, output, rise, "the rising edge", settled_mv)
    before_fall = _settled(time, output, fall, "the falling edge", settled_mv)
    _settled(time, output, stop, "the end of the run", settled_mv)
    least = _window(time, output, rise, fall).min()
    most = _window(time, output, fall, stop).max()
    return Edges(float(before_rise - least) * 1000.0, float(most - before_fall) * 1000.0)


def bisect(measure, inside: float, outside: float, steps: int = BISECTIONS,
           limit: float = LIMIT_DEG) -> tuple[float, float, list[tuple[float, float]]]:
    """Narrow a bracket of capacitances by steps geometric midpoints, inside keeping the limit and outside not.

    The bracket can run either way, so the same steps find where the margin is lost and where it comes back.
    """
    if not (0 < inside < math.inf and 0 < outside < math.inf) or inside == outside:
        raise ApplicationError(f"can't bisect between {inside!r} and {outside!r} F on a logarithmic scale")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ApplicationError(f"{steps!r} is not a count of bisection steps")
    taken = []
    for _ in range(steps):
        middle = math.sqrt(inside * outside)
        value = measure(middle)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ApplicationError(f"the margin at {middle:.4g} F is {value!r}, not a number")
        taken.append((middle, float(value)))
        if value >= limit:
            inside = middle
        else:
            outside = middle
    return inside, outside, taken


def first(scan: list[tuple[float, float]], start: int, keeps: bool, limit: float = LIMIT_DEG) -> int | None:
    """Index of the first point from start whose margin keeps the limit (keeps) or misses it."""
    for index in range(start, len(scan)):
        value = scan[index][1]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ApplicationError(f"the margin at {scan[index][0]:.4g} F is {value!r}, not a number")
        if (value >= limit) == keeps:
            return index
    return None


@dataclass
class Hold:
    """Where a scan of margin against capacitance loses the limit and where it holds it again.

    lost is the bisected bracket (largest capacitance that keeps the limit, smallest found to miss it), or None
    when every point keeps it. below_lowest says the margin misses between 0 F and the lowest capacitance, and
    none says that it misses at 0 F already.
    """
    lost: tuple[float, float] | None = None
    regained: tuple[float, float] | None = None
    none: bool = False
    below_lowest: bool = False
    misses_again: float | None = None
    steps: list[tuple[float, float]] = field(default_factory=list)


def hold_of(scan: list[tuple[float, float]], measure, steps: int = BISECTIONS,
                 limit: float = LIMIT_DEG) -> Hold:
    """Bisect the first interval of the scan where the margin falls below the limit and the first where it is
    held again; scan runs from 0 F upwards."""
    if len(scan) < 2 or scan[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(scan, scan[1:])):
        raise ApplicationError("the scan must start at 0 F and rise")
    found = Hold()
    lost = first(scan, 0, keeps=False, limit=limit)
    if lost is None:
        return found
    if lost == 0:
        found.none = True
    elif scan[lost - 1][0] == 0:
        found.below_lowest = True
    else:
        inside, outside, taken = bisect(measure, scan[lost - 1][0], scan[lost][0], steps, limit)
        found.lost = (inside, outside)
        found.steps += taken
    again = first(scan, lost, keeps=True, limit=limit)
    if again is not None and scan[again - 1][0] == 0:
        found.regained = (0.0, scan[again][0])
    elif again is not None:
        inside, outside, taken = bisect(measure, scan[again][0], scan[again - 1][0], steps, limit)
        found.regained = (outside, inside)
        found.steps += taken
    if again is not None:
        later = first(scan, again, keeps=False, limit=limit)
        found.misses_again = scan[later][0] if later is not None else None
    return found


# checks

@dataclass(frozen=True)
class Comparison:
    name: str
    point: str
    figure: str
    value: float
    other: float
    against: str
    allowed: float
    unit: str

    @property
    def difference(self) -> float:
        return self.value - self.other

    @property
    def agrees(self) -> bool:
        return abs(self.difference) <= self.allowed


def compare(name: str, point: str, figure: str, value, other, against: str, allowed: float,
            unit: str) -> Comparison:
    for number in (value, other):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ApplicationError(f"{name} at {point}: {number!r} is not a number")
    return Comparison(name, point, figure, float(value), float(other), against, allowed, unit)


def capacitance_check(extracted_deg: float, model_deg: float, point: str) -> Comparison:
    """The bench's margin with C_ext against the loop model's with C_ext added to VDD_1V2's capacitance."""
    return compare("external capacitance", point, "phase margin", extracted_deg, model_deg,
                   "loop model with the parasitic estimate", CAPACITANCE_DEG, "deg")


def edge_check(extracted: Edges, second: Edges, point: str) -> list[Comparison]:
    """Undershoot against undershoot and overshoot against overshoot of two simulations, within a share of the
    extracted figure. The two differ by far more than the share, so swapping the edges on either side fails."""
    return [compare("10 ns edges", point, "undershoot", extracted.undershoot_mv, second.undershoot_mv,
                    "schematic with the parasitic estimate", EDGE_SHARE * abs(extracted.undershoot_mv), "mV"),
            compare("10 ns edges", point, "overshoot", extracted.overshoot_mv, second.overshoot_mv,
                    "schematic with the parasitic estimate", EDGE_SHARE * abs(extracted.overshoot_mv), "mV")]


# the study

@dataclass(frozen=True)
class Point:
    cell: str
    corner: kit.Corner
    load: str
    code: int | None
    signed_off: float

    @property
    def name(self) -> str:
        return "_".join([self.cell, self.corner.name, self.load] + ([f"code{self.code}"] if self.code is not None
                                                                     else []))

    def text(self) -> str:
        return describe(self.corner.name, self.load, self.code)


def describe(corner: str, load: str | None = None, code: int | None = None) -> str:
    words = [corner]
    if code is not None:
        words.append(f"code {code}")
    if load is not None:
        words.append(f"{load_text(load)}")
    return ", ".join(words)


def load_text(load: str) -> str:
    return "no load" if load == "0" else load.replace("u", " uA")


@dataclass
class Inputs:
    run: Path
    netlists: dict[str, Path]
    values: dict[str, list[Value]]
    rows: dict[str, spec.Row]
    corners: dict[str, kit.Corner]
    report: dict


def read_inputs(run: Path, limits: Path) -> Inputs:
    run = Path(run)
    netlists = {cell: run / "netlists" / f"{cell}.spice" for cell in (CELL, TRIM_CELL)}
    for cell, path in netlists.items():
        crossings.check_netlist(path, cell)
    try:
        report = json.loads((run / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ApplicationError(f"{run}/report.json: {getattr(error, 'strerror', None) or error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("inputs"), dict) or "verdict" not in report:
        raise ApplicationError(f"{run}/report.json gives no verdict or inputs")
    rows = {row.name: row for row in spec.rows(limits)}
    corners = {corner.name: corner for corner in kit.corners(limits)}
    values = read_values(run / "spec" / "values.csv")
    return Inputs(run, netlists, values, rows, corners, report)


def corner_of(inputs: Inputs, name: str) -> kit.Corner:
    if name not in inputs.corners:
        raise ApplicationError(f"values.csv names corner {name}, which the limits do not define")
    return inputs.corners[name]


def capacitance_points(inputs: Inputs) -> list[Point]:
    """The corner with the least margin at each load, for sib_ldo and over both codes for sib_ldo_trim."""
    found = []
    for cell, name in ((CELL, "phase_margin"), (TRIM_CELL, "trim_phase_margin")):
        for load in LOADS:
            chosen = worst(inputs.rows[name], points_of(inputs.values, name, load))
            corner, _, code = chosen.place()
            found.append(Point(cell, corner_of(inputs, corner), load, code, chosen.value))
    return found


def check_design(design, source: str, report: dict) -> None:
    """Refuse a design whose schematic is not the one the run judged."""
    key = f"cells/{design.name}.spice"
    judged = report["inputs"].get(key)
    written = hashlib.sha256(netlist.write(design, source).encode()).hexdigest()
    if judged != written:
        raise ApplicationError(f"{source} does not give the {key} that the run judged")


# jobs, each one ngspice run or one sequence of runs in folders of its own

def _lstb(point: Point, path: Path, folder: Path, farad: float, loop: bool = False) -> tuple[float, float]:
    found = simulate(lstb_deck(point.cell, point.corner, point.load, point.code, path, farad, loop), folder,
                     ["pm_deg", "ugf_hz"], ("loop.raw",) if loop else ())
    return found["pm_deg"], found["ugf_hz"]


def _edges(cell: str, corner: kit.Corner, path: Path, edge: str, code: int | None, folder: Path,
           timing: dict | None = None) -> tuple[Edges, Edges]:
    """The edges measured from the waveform, and as the bench's own lines print them."""
    timing = timing or TIMINGS[edge]
    printed = simulate(step_deck(cell, corner, path, timing, code), folder, ["undershoot_mv", "overshoot_mv"],
                       ("step.raw",))
    wave = spice.read_raw(folder / "step.raw")
    if "time" not in wave or "v(vout)" not in wave:
        raise ApplicationError(f"{folder}/step.raw holds no time or v(vout)")
    return (edge_figures(wave["time"], wave["v(vout)"], timing),
            Edges(printed["undershoot_mv"], printed["overshoot_mv"]))


def _bench(name: str, corner: kit.Corner, load: str, path: Path, folder: Path, figure: str) -> float:
    return simulate(bench_deck(name, corner, load, path), folder, [figure], (PLOT_VECTORS[name][0],))[figure]


def _model(design, estimate, corner: kit.Corner, load: str, farad: float, folder: Path) -> float:
    """The loop model's margin with farad added to VDD_1V2's capacitance in the parasitic estimate."""
    point = equations.operating_point(design, corner, AMPERES[load], Path(folder))
    bumped = dataclasses.replace(estimate, to_vss=dict(estimate.to_vss))
    bumped.to_vss["VDD_1V2"] = bumped.to_vss.get("VDD_1V2", 0.0) + farad
    hertz = equations.frequencies()
    return equations.margins(hertz, equations.loop_gain(design, point, corner, hertz, bumped)).pm_deg


def _schematic_edges(design, estimate, corner: kit.Corner, folder: Path) -> tuple[Edges, Edges]:
    """10 ns edges on the session's schematic with the parasitic estimate inside the cell."""
    holder = session.Session(design, corner, Path(folder), names=(), parasitics=estimate)
    holder.close()
    return _edges(CELL, corner, holder.schematic, "10n", None, Path(folder) / "step")


def _scan(point: Point, path: Path, folder: Path, scan: list[tuple[float, float]]) -> Hold:
    count = itertools.count()
    return hold_of(scan, lambda farad: _lstb(point, path, folder / f"step_{next(count)}", farad)[0])


def _job(job):
    name, function, arguments = job
    try:
        return function(*arguments)
    except (spice.SpiceError, ApplicationError, design_module.DesignError, session.SessionError,
            equations.OperatingPointError, ValueError, OSError) as error:
        return ApplicationError(f"{name}: {error}")


def _pool(jobs: dict, workers: int) -> dict:
    """Every job by name, each in a worker of its own; any failure fails them all after the last has run."""
    if not jobs:
        return {}
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise ApplicationError(f"{workers!r} is not a count of workers")
    with multiprocessing.Pool(min(workers, len(jobs))) as pool:
        results = pool.map(_job, [(name, *job) for name, job in jobs.items()], chunksize=1)
    failures = [str(result) for result in results if isinstance(result, Exception)]
    if failures:
        raise ApplicationError(f"{len(failures)} of {len(jobs)} runs failed:\n" + "\n".join(failures))
    return dict(zip(jobs, results))


@dataclass
class Study:
    inputs: Inputs
    points: list[Point]
    scans: dict[str, list[tuple[float, float, float]]]
    holds: dict[str, Hold]
    edges: dict[tuple, Edges]
    step_corner: str
    plots: dict[str, list[tuple]]
    checks: list[Comparison]
    runs: int


def _edge_name(cell: str, code: int | None, corner: str, edge: str) -> str:
    return f"{cell}{'' if code is None else f'_code{code}'} {corner} {edge} edges"


def run(run_folder: Path, limits: Path, design_path: Path, estimate_path: Path, folder: Path,
        workers: int) -> Study:
    inputs = read_inputs(run_folder, limits)
    folder = Path(folder)
    source = os.path.relpath(Path(design_path).resolve(), Path.cwd())
    design = design_module.load(design_path)
    check_design(design, source, inputs.report)
    estimate = parasitic_estimate.load(estimate_path)
    points = capacitance_points(inputs)
    paths = inputs.netlists
    corners = list(inputs.corners.values())

    # worst points of the plots and checks
    rows, values = inputs.rows, inputs.values
    step_corner = corner_of(inputs, worst(rows["load_step_undershoot"],
                                          points_of(values, "load_step_undershoot")).place()[0])
    benches_plotted = [("line_step", "line_step_change", "dv_mv", None), ("noise", "noise", "vn_uv", None)]
    benches_plotted += [("psrr", "psrr_1mhz", "psrr_1mhz_db", load) for load in LOADS]
    plotted = [(name, row, figure, worst(rows[row], points_of(values, row, load)).place())
               for name, row, figure, load in benches_plotted]
    model_point = next(point for point in points if point.cell == CELL and point.load == LOADS[-1])

    # every run that needs no other, the longest first
    jobs = {}
    cells = [(TRIM_CELL, code) for code in TRIM_CODES] + [(CELL, None)]
    for cell, code in cells:
        for corner in corners:
            for edge in EDGES:
                place = f"{cell}{'' if code is None else f'_code{code}'}"
                jobs[_edge_name(cell, code, corner.name, edge)] = (
                    _edges, (cell, corner, paths[cell], edge, code, folder / "edges" / place / f"{corner.name}_{edge}"))
    jobs["half step"] = (_edges, (CELL, step_corner, paths[CELL], "10n", None, folder / "checks" / "half_step",
                                  dict(FAST_STEP, step=FAST_STEP["step"] / 2)))
    jobs["schematic edges"] = (_schematic_edges, (design, estimate, step_corner, folder / "checks" / "schematic"))
    for point in points:
        for index, farad in enumerate(GRID):
            jobs[f"lstb {point.name} {index}"] = (_lstb, (point, paths[point.cell], folder / "capacitance" / point.name
                                                          / f"grid_{index:02d}", farad,
                                                          farad == 0 and point.cell == CELL))
    for name, row, figure, (corner, load, _) in plotted:
        jobs[f"{name} {corner} {load}"] = (_bench, (name, corner_of(inputs, corner), load, paths[CELL],
                                                    folder / "plots" / f"{name}_{corner}_{load}", figure))
    jobs["loop model"] = (_model, (design, estimate, model_point.corner, model_point.load, CAPACITANCE_POINT,
                                   folder / "checks" / "model"))
    found = _pool(jobs, workers)

    # scans and their bisections
    scans = {point.name: [(farad, *found[f"lstb {point.name} {index}"]) for index, farad in enumerate(GRID)]
             for point in points}
    holds = _pool({point.name: (_scan, (point, paths[point.cell], folder / "capacitance" / point.name,
                                        [(farad, margin) for farad, margin, _ in scans[point.name]]))
                   for point in points}, workers)

    checks = []

    # each run's own measurement lines against the waveform
    edges = {}
    for cell, code in cells:
        for corner in corners:
            for edge in EDGES:
                measured, printed = found[_edge_name(cell, code, corner.name, edge)]
                edges[(cell, code, corner.name, edge)] = measured
                where = f"{cell}, {describe(corner.name, None, code)}, {EDGE_TEXT[edge]} edges"
                for figure in ("undershoot", "overshoot"):
                    checks.append(compare("bench lines", where, figure, getattr(measured, f"{figure}_mv"),
                                          getattr(printed, f"{figure}_mv"), "the bench's measurement lines",
                                          PRINTED_MV, "mV"))

    # the signed-off figures again
    for cell, code in cells:
        for corner in corners:
            checks.append(compare("signed-off undershoot", f"{cell}, {describe(corner.name, None, code)}",
                                  "undershoot, 100 ns", edges[(cell, code, corner.name, "100n")].undershoot_mv,
                                  signed_off(values, UNDERSHOOT_ROWS[cell], corner.name, None, code), "values.csv",
                                  SIGNED_OFF_MV, "mV"))
    for point in points:
        checks.append(compare("signed-off margin", f"{point.cell}, {point.text()}", "phase margin, 0 pF",
                              scans[point.name][0][1], point.signed_off, "values.csv", REPEAT["deg"], "deg"))
    plots = {}
    for name, row, figure, (corner, load, code) in plotted:
        unit = rows[row].unit
        checks.append(compare("signed-off plot point", f"{CELL}, {describe(corner, load)}", row,
                              found[f"{name} {corner} {load}"], signed_off(values, row, corner, load, code),
                              "values.csv", REPEAT[unit], unit))
        plots.setdefault(name, []).append((corner, load, folder / "plots" / f"{name}_{corner}_{load}"))

    # second computations
    checks.append(capacitance_check(scans[model_point.name][GRID.index(CAPACITANCE_POINT)][1], found["loop model"],
                                    f"{CELL}, {model_point.text()}, {format_farad(CAPACITANCE_POINT)}"))
    fast = edges[(CELL, None, step_corner.name, "10n")]
    checks += edge_check(fast, found["schematic edges"][0], f"{CELL}, {step_corner.name}")
    half = found["half step"][0]
    for figure in ("undershoot", "overshoot"):
        checks.append(compare("half step", f"{CELL}, {step_corner.name}, 10 ns edges", figure,
                              getattr(fast, f"{figure}_mv"), getattr(half, f"{figure}_mv"),
                              f"the same run with a {FAST_STEP['step'] / 2 * 1e9:g} ns step", HALF_STEP_MV, "mV"))

    plots["loop_gain"] = [(point.corner.name, point.load, folder / "capacitance" / point.name / "grid_00")
                          for point in points if point.cell == CELL]
    plots["load_step"] = [(step_corner.name, edge, folder / "edges" / CELL / f"{step_corner.name}_{edge}")
                          for edge in EDGES]
    count = len(jobs) + sum(len(hold.steps) for hold in holds.values())
    return Study(inputs, points, scans, holds, edges, step_corner.name, plots, checks, count)


def failed(study: Study) -> list[Comparison]:
    return [check for check in study.checks if not check.agrees]


# plots

SIZE = (7.0, 4.5)
DPI = 110


def _figure(rows: int = 1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=rows > 1, squeeze=False)
    return plt, figure, [row[0] for row in axes]


def _save(plt, figure, path: Path) -> None:
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def _raw(folder: Path, name: str, *vectors: str) -> list[np.ndarray]:
    data = spice.read_raw(Path(folder) / name)
    missing = [vector for vector in vectors if vector not in data]
    if missing:
        raise ApplicationError(f"{folder}/{name} holds no {', '.join(missing)}")
    return [np.asarray(data[vector]) for vector in vectors]


def plot(study: Study, out: Path) -> list[Path]:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []

    # loop gain
    plt, figure, (gain, phase) = _figure(2)
    for corner, load, folder in study.plots["loop_gain"]:
        hertz, decibels, degrees = _raw(folder, "loop.raw", "frequency_hz", "gain_db", "phase_deg")
        label = describe(corner, load)
        gain.semilogx(hertz, decibels, label=label)
        phase.semilogx(hertz, degrees, label=label)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.legend()
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    _save(plt, figure, out / "loop_gain.png")
    written.append(out / "loop_gain.png")

    # load steps
    plt, figure, (rise, fall) = _figure(2)
    for corner, edge, folder in study.plots["load_step"]:
        timing = TIMINGS[edge]
        time, output = _raw(folder, "step.raw", "time", "v(vout)")
        for axis, at in ((rise, timing["rise_at"]), (fall, timing["fall_at"])):
            shown = (time >= at - 0.2e-6) & (time <= at + 2e-6)
            axis.plot((time[shown] - at) * 1e6, output[shown], label=f"{EDGE_TEXT[edge]} edges")
    rise.set_ylabel("VDD_1V2 (V), 0 to 200 uA")
    fall.set_ylabel("VDD_1V2 (V), 200 uA to 0")
    fall.set_xlabel(f"Time from the edge (us), {study.step_corner}")
    rise.legend()
    for axis in (rise, fall):
        axis.grid(True, linewidth=0.3)
    _save(plt, figure, out / "load_step.png")
    written.append(out / "load_step.png")

    # line step
    plt, figure, (axis,) = _figure()
    timing = benches.SETTINGS["line_step"]
    for corner, load, folder in study.plots["line_step"]:
        time, output = _raw(folder, "step.raw", "time", "v(vout)")
        axis.plot((time - timing["edge_at"]) * 1e6, output, label=describe(corner, load))
    axis.set_xlabel("Time from the supply edge (us)")
    axis.set_ylabel("VDD_1V2 (V)")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    _save(plt, figure, out / "line_step.png")
    written.append(out / "line_step.png")

    # supply rejection
    plt, figure, (axis,) = _figure()
    for corner, load, folder in study.plots["psrr"]:
        hertz, decibels = _raw(folder, "psrr.raw", "frequency_hz", "psrr_db")
        shown = (hertz >= 10 * (1 - 1e-6)) & (hertz <= 10e6 * (1 + 1e-6))
        axis.semilogx(hertz[shown], decibels[shown], label=describe(corner, load))
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("VDD_1V2 / VDD_1V8 (dB)")
    axis.legend()
    axis.grid(True, which="both", linewidth=0.3)
    _save(plt, figure, out / "psrr.png")
    written.append(out / "psrr.png")

    # noise density
    plt, figure, (axis,) = _figure()
    for corner, load, folder in study.plots["noise"]:
        hertz, density = _raw(folder, "noise.raw", "frequency_hz", "density")
        axis.loglog(hertz, density * 1e9, label=describe(corner, load))
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.legend()
    axis.grid(True, which="both", linewidth=0.3)
    _save(plt, figure, out / "noise.png")
    written.append(out / "noise.png")
    return written


# the fragment

def format_farad(farad: float) -> str:
    if farad == 0:
        return "0 pF"
    for unit, scale in (("uF", 1e-6), ("nF", 1e-9), ("pF", 1e-12)):
        if farad >= scale * 0.9995:
            return f"{farad / scale:.3g} {unit}"
    return f"{farad / 1e-15:.3g} fF"


def markdown_table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(row) + " |"
                                                                           for row in rows]


def _kept(hold: Hold) -> str:
    if hold.none:
        return "none, below 45 deg at 0 pF"
    if hold.below_lowest:
        return f"less than {format_farad(LOWEST)}"
    if hold.lost is None:
        return f"at least {format_farad(HIGHEST)}"
    return format_farad(hold.lost[0])


def _regained(hold: Hold) -> str:
    if hold.lost is None and not hold.below_lowest and not hold.none:
        return "never lost"
    if hold.regained is None:
        return f"not up to {format_farad(HIGHEST)}"
    text = format_farad(hold.regained[1])
    if hold.misses_again is not None:
        text += f", lost again at {format_farad(hold.misses_again)}"
    return text


def at_text(corner: str, load: str, code: int | None = None) -> str:
    """A point in running text: 'ss_m40 at 200 uA', 'ff_125 at code 0 with no load'."""
    words = [corner] + ([f"at code {code}"] if code is not None else [])
    words.append("with no load" if load == "0" else f"at {load_text(load)}")
    return " ".join(words)


def joined(items: list[str]) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def fragment(study: Study, command: str, out: Path) -> str:
    inputs = study.inputs
    link = Path(out).name
    report = inputs.report
    slowest = min(study.scans[point.name][-1][2] for point in study.points)
    extra = [format_farad(farad) for farad in GRID if farad > 0 and farad not in LOGARITHMIC]
    bracket = (10 ** (1 / PER_DECADE)) ** (1 / 2 ** BISECTIONS) - 1
    lines = [f"<!-- generated by sibrailsizer ({command}, make datasheet) from the extracted netlists of the signoff "
             f"run in {inputs.run}, do not edit -->", "",
             f"The figures in this part come from {study.runs} ngspice runs of the project's benches on the extracted "
             f"netlists of the signoff run in {inputs.run} (signoff {report.get('version', '')}, SIGNOFF "
             f"{report['verdict']}), made by `{command}`.", ""]

    # external capacitance
    lines += ["### Capacitance on the output", "",
              "Neither cell needs a capacitor on VDD_1V2, and the benches that sign them off put none there. A "
              "capacitor that the user adds lies in parallel with the internal C_out and moves the output pole. We "
              "ran the lstb bench (trim_lstb for sib_ldo_trim) with an ideal capacitor C_ext from VDD_1V2 to VSS, at "
              "the corner of each load where the signoff run found the least phase margin (over both codes for "
              "sib_ldo_trim). The margin is the bench's own, the least over every 0 dB crossing.", ""]
    rows = []
    for point in study.points:
        scan = {farad: margin for farad, margin, _ in study.scans[point.name]}
        hold = study.holds[point.name]
        rows.append([point.cell, point.corner.name, "" if point.code is None else str(point.code),
                     f"{AMPERES[point.load] * 1e6:g} uA", *(f"{scan[farad]:.1f} deg" for farad in TABLE_FARADS),
                     _kept(hold), _regained(hold), f"{scan[HIGHEST]:.1f} deg"])
    lines += markdown_table(["Cell", "Corner", "Code", "Load", *(f"PM at {format_farad(farad)}"
                                                                 for farad in TABLE_FARADS),
                             "45 deg up to", "45 deg again from", f"PM at {format_farad(HIGHEST)}"], rows)
    lines += ["",
              "The margin does not fall steadily as C_ext grows, because a large enough capacitor becomes the "
              "dominant pole of the loop and the margin comes back. The table gives the largest C_ext up to which "
              "the margin keeps 45 deg and the smallest above it from which the margin holds 45 deg again. Between "
              "the two the margin is below 45 deg.", "",
              f"Each point was run at {len(GRID)} values of C_ext: 0 pF, {len(LOGARITHMIC)} values from "
              f"{format_farad(LOWEST)} to {format_farad(HIGHEST)} at {PER_DECADE} to a decade"
              + (f", and {joined(extra)}" if extra else "") + ". In the first interval where the margin falls below "
              f"45 deg, and in the first where it comes back, {BISECTIONS} bisection steps on a logarithmic scale "
              f"narrow the crossing to {bracket * 100:.2g}% or less. The table gives the last value found on the "
              "45 deg side, never one that was not run. A dip below 45 deg narrower than the grid's step would not be "
              "seen.", "",
              f"The scan stops at {format_farad(HIGHEST)}, far more than a user would place on chip and enough for "
              f"an off-chip capacitor at a pad. There the capacitor already sets the dominant pole, with the margin "
              f"in the last column, and the lowest 0 dB crossing of the four points is {slowest / 1e3:.3g} kHz, well "
              f"above the bench's 1 Hz start, so the measure still holds. Nothing above {format_farad(HIGHEST)} was "
              "run.", "",
              "C_ext is ideal, with no series resistance or inductance. A real capacitor's ESR adds a zero at "
              "1/(2 pi ESR C_ext), and an off-chip capacitor brings the inductance of its bond wire, so both change "
              "these figures.", ""]

    # load edges
    fast, slow = TIMINGS["10n"], TIMINGS["100n"]
    lines += ["### Fast load edges", "",
              f"The load steps from 0 to {slow['load'] * 1e6:g} uA and back with {slow['edge'] * 1e9:g} ns edges, as "
              f"in the load_step bench, and with {fast['edge'] * 1e9:g} ns edges. The {slow['edge'] * 1e9:g} ns runs "
              f"are the bench itself, with the load rising at {slow['rise_at'] * 1e6:g} us and falling at "
              f"{slow['fall_at'] * 1e6:g} us in a {slow['stop'] * 1e6:g} us run with a {slow['step'] * 1e9:g} ns "
              f"step. The {fast['edge'] * 1e9:g} ns runs need a {fast['step'] * 1e9:g} ns step, so to keep them "
              f"short the load rises at {fast['rise_at'] * 1e6:g} us and falls at {fast['fall_at'] * 1e6:g} us in a "
              f"{fast['stop'] * 1e6:g} us run. Undershoot is taken from the output at the start of the rising edge "
              "down to its least value before the fall, and overshoot from the output at the start of the falling "
              "edge up to its greatest value before the end. The output must move by no more than "
              f"{SETTLED_MV:g} mV in the microsecond before each edge and before the end, or the run fails, so each "
              "figure starts from a settled output and holds the whole excursion.", "",
              f"sib_ldo_trim was run at codes {joined([str(code) for code in TRIM_CODES])} with SENSE on VDD_1V2. The "
              "last column of each table is the signoff run's own 100 ns undershoot (load_step_undershoot, and "
              "trim_load_step_undershoot for sib_ldo_trim), which the specification holds to at most 60 mV. The "
              "10 ns figures have no limit.", ""]
    for cell, code in ((CELL, None), *((TRIM_CELL, code) for code in TRIM_CODES)):
        rows = []
        for corner in inputs.corners:
            row = [corner]
            for edge in EDGES:
                found = study.edges[(cell, code, corner, edge)]
                row += [f"{found.undershoot_mv:.2f} mV", f"{found.overshoot_mv:.2f} mV"]
            row.append(f"{signed_off(inputs.values, UNDERSHOOT_ROWS[cell], corner, None, code):.2f} mV")
            rows.append(row)
        header = ["Corner"] + [f"{kind}, {EDGE_TEXT[edge]}" for edge in EDGES for kind in ("Undershoot", "Overshoot")]
        header.append(f"Signed off, {EDGE_TEXT['100n']}")
        title = cell if code is None else f"{cell} at code {code}"
        lines += [f"{title}:", "", *markdown_table(header, rows), ""]

    # checks
    lines += ["### Checks", "",
              "The study fails unless every check below agrees. The margin with C_ext is checked against the loop "
              "model of sibrailsizer/equations.py on the schematic with the parasitic estimate, with C_ext added to "
              "the estimate's capacitance on VDD_1V2. The 10 ns edges are checked against the same run on the "
              "sessions' schematic with the parasitic estimate, undershoot against undershoot and overshoot against "
              f"overshoot, each within {EDGE_SHARE * 100:g}% of the extracted figure, and against the same run with "
              "half the step. The 100 ns undershoot must repeat the signoff run's figure within "
              f"{SIGNED_OFF_MV:g} mV at every corner and code, and the margin at 0 pF and each plot's figure must repeat "
              "theirs in values.csv.", ""]
    rows = []
    for check in study.checks:
        if check.name == "bench lines":
            continue
        rows.append([check.name, check.point, check.figure, f"{check.value:.2f} {check.unit}",
                     f"{check.other:.2f} {check.unit}", check.against, f"{check.difference:+.3g} {check.unit}",
                     f"{check.allowed:.3g} {check.unit}", "agrees" if check.agrees else "differs"])
    lines += markdown_table(["Check", "Point", "Figure", "Value", "Against", "From", "Difference", "Allowed",
                             "Verdict"], rows)
    printed = [check for check in study.checks if check.name == "bench lines"]
    if printed:
        largest = max(abs(check.difference) for check in printed)
        lines += ["", f"Every load-step run also prints its figures with the bench's own measurement lines, and those "
                  f"agree with the waveform's in all {len(printed)} figures, within {largest:.2g} mV against the "
                  f"{PRINTED_MV:g} mV allowed.", ""]

    # plots
    places = {name: joined([at_text(corner, load) for corner, load, _ in study.plots[name]])
              for name in ("loop_gain", "line_step", "psrr", "noise")}
    captions = [
        ("loop_gain", "Loop gain", f"Loop gain of sib_ldo through Tian's probe at the corners of the least phase "
                                   f"margin, {places['loop_gain']}."),
        ("load_step", "Load steps", f"VDD_1V2 of sib_ldo through the load steps with 10 ns and 100 ns edges at "
                                    f"{study.step_corner}, the corner of the greatest signed-off undershoot."),
        ("line_step", "Line step", f"VDD_1V2 of sib_ldo when VDD_1V8 falls by 0.1 V in 100 ns, at "
                                   f"{places['line_step']}, the point whose output change lies nearest a limit. The "
                                   "output follows the reference, which is 2/3 of the supply."),
        ("psrr", "Supply rejection", f"Supply rejection of sib_ldo from 10 Hz to 10 MHz at the corners of the worst "
                                     f"rejection at 1 MHz, {places['psrr']}."),
        ("noise", "Output noise", f"Output noise density of sib_ldo at {places['noise']}, the point of the most "
                                  "noise from 100 Hz to 100 kHz."),
    ]
    lines += ["### Plots", ""]
    for name, alternative, caption in captions:
        lines += [f"![{alternative}]({link}/{name}.png)", "", caption, ""]
    return "\n".join(lines).rstrip("\n") + "\n"
