"""First stage of the sizer: differential evolution over the equation model, with operating points from sessions.

Each candidate gets one operating point at every corner and load from the sessions. The loop network gives
its phase margins, the load-step estimate its undershoot, and short session runs its noise and, once its least
binding margin reaches the stretch gate, its PSRR. The load-step factor is refitted to the session's transient
after every generation and held fixed within each run of differential evolution, whose first step rescores
the whole population with the new factor.
"""

from __future__ import annotations

import dataclasses
import math
import multiprocessing
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from . import crossings, equations, kit, layout, session, spec
from . import parasitics as parasitic_estimate
from .design import GRID, SHORTEST, Capacitor, Design, DesignError, Resistor, Transistor, Trim
from .margins import (FAILED, SETTLING_CORNER, STRETCH_GATE, Margin, SizingError, constraint_rows, least, score,
                      settling_time, worst_by_row)
from .netlist import trim_cell
from .session import CandidateError, SessionError

SEED = 7
LOADS = (0.0, 200e-6)
LOAD_NAMES = session.LOADS
LOAD_CURRENTS = dict(zip(LOAD_NAMES, LOADS))

# the box around an earlier round's design in which half of the first population is drawn, as a share of each span
NEAR = 0.15

NOISE_AT = ("ss_125", "0")
PSRR_AT = ("ff_m40", "0")
REFIT_CORNERS = ("ss_125", "ff_125")
LINE_DROP_MV = 100.0

# rows the first stage does not predict, with the reason printed in the report
UNPREDICTED = {
    "vout_mc": "mismatch is not in the model; the Monte Carlo study and signoff judge it",
    "line_step_settling": "stands in as the C_ref settling bound of the ladder unit",
    "line_step_ringing": "not in the model; the second stage runs the line_step bench",
    "trim_vout_low_mc": "mismatch is not in the model; signoff judges it",
    "trim_line_step_settling": "stands in as the same C_ref settling bound as sib_ldo's",
    "trim_line_step_ringing": "not in the model; the second stage runs the trim_line_step bench",
}
PREDICTED = ("phase_margin", "vout", "load_step_undershoot", "quiescent_current", "noise", "line_step_change",
             "trim_phase_margin", "trim_vout_low", "trim_vout_high", "trim_quiescent_current", "trim_noise",
             "trim_load_step_undershoot", "trim_line_step_change")

# sib_ldo_trim's rows by the code and load of each point
TRIM_POINT_ROWS = {"trim_phase_margin": "pm_deg", "trim_vout_low": "vout", "trim_vout_high": "vout",
                   "trim_quiescent_current": "iq_ua"}
TRIM_NOISE_CODE = 15
HEADROOM_CODE = 15
TRIM_STEP_CODES = session.CODES

# the crossings of the corners judge only the load steps and the headroom, each against its row like a corner
CROSSINGS = tuple(kit.Corner(crossing.name, crossing.process, crossing.temp, crossing.vdd, crossing.res,
                             crossing.cap) for crossing in crossings.CROSSINGS)
CROSSING_NAMES = tuple(corner.name for corner in CROSSINGS)


# search space

@dataclass(frozen=True)
class Variable:
    part: str
    size: str
    low: float
    high: float

    @property
    def name(self) -> str:
        return f"{self.part}.{self.size}"


SIZES = {Transistor: ("width", "length"), Resistor: ("length",), Capacitor: ("side",), Trim: ("resistance",)}

# R_S is searched in ohms and snapped to whole ohms, every other size in um on the grid
OHM = 1.0


def part_of(design: Design, part: str):
    """A part of the design by name, the trim DAC's as trim.NAME and the DAC itself as trim."""
    if part == "trim" or part.startswith("trim."):
        if design.trim is None:
            return None
        return design.trim if part == "trim" else getattr(design.trim, part.split(".", 1)[1], None)
    return getattr(design, part, None)


def bounds(path: str | Path, start: Design) -> list[Variable]:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    tables = []
    for part, table in data.items():
        if part == "trim" and isinstance(table, dict):
            own = {size: pair for size, pair in table.items() if not isinstance(pair, dict)}
            tables += [("trim", own)] if own else []
            tables += [(f"trim.{name}", pair) for name, pair in table.items() if isinstance(pair, dict)]
        else:
            tables.append((part, table))
    found = []
    for part, table in tables:
        value = part_of(start, part)
        if value is None or not isinstance(table, dict) or type(value) not in SIZES:
            raise SizingError(f"{path}: {part} is not a part of the start design")
        for size, pair in table.items():
            where = f"{path}: {part}.{size}"
            if size not in SIZES[type(value)]:
                raise SizingError(f"{where}: not a size of a {type(value).__name__.lower()}")
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(bound, (int, float)) and not isinstance(bound, bool) for bound in pair)
                    or not all(math.isfinite(bound) for bound in pair) or not 0 < pair[0] < pair[1]):
                raise SizingError(f"{where}: expected [low, high] with 0 < low < high, got {pair!r}")
            shortest = SHORTEST.get(getattr(value, "device", ""), 0.0)
            if size == "length" and pair[0] < shortest - 1e-9:
                raise SizingError(f"{where}: {value.device} has no model under {shortest} um, got {pair[0]}")
            found.append(Variable(part, size, float(pair[0]), float(pair[1])))
    if not found:
        raise SizingError(f"{path}: no bounds")
    return found


def snap(value: float) -> float:
    return round(max(round(value / GRID), 1) * GRID, 6)


def _set(part, variable: Variable, value: float):
    if variable.size == "side":
        return dataclasses.replace(part, width=snap(value), length=snap(value))
    if isinstance(part, Transistor) and variable.size == "width":
        return dataclasses.replace(part, width=round(snap(value / part.fingers) * part.fingers, 6))
    if isinstance(part, Trim):
        return dataclasses.replace(part, resistance=float(max(round(value / OHM), 1) * OHM))
    return dataclasses.replace(part, **{variable.size: snap(value)})


def apply(start: Design, variables: list[Variable], vector) -> Design:
    """The start design with each variable set from the vector, snapped to the grid."""
    parts = {}
    trim_parts = {}
    for variable, value in zip(variables, vector):
        if variable.part.startswith("trim."):
            name = variable.part.split(".", 1)[1]
            trim_parts[name] = _set(trim_parts.get(name, getattr(start.trim, name)), variable, value)
        else:
            parts[variable.part] = _set(parts.get(variable.part, part_of(start, variable.part)), variable, value)
    if trim_parts:
        parts["trim"] = dataclasses.replace(parts.get("trim", start.trim), **trim_parts)
    return dataclasses.replace(start, **parts)


def vector(design: Design, variables: list[Variable]) -> np.ndarray:
    values = []
    for variable in variables:
        part = part_of(design, variable.part)
        values.append(part.width if variable.size == "side" else getattr(part, variable.size))
    return np.array(values, dtype=float)


def key(design: Design, variables: list[Variable]) -> tuple:
    return tuple(float(value) for value in vector(design, variables))


# predicted figures

@dataclass
class Prediction:
    """What the model and the sessions say about one candidate."""

    design: Design
    points: dict = field(default_factory=dict)        # (corner, load) -> node voltages, supply current, margin
    undershoot_raw: dict = field(default_factory=dict)  # corner -> mV at factor 1
    trim_points: dict = field(default_factory=dict)   # (corner, code, load) -> the same for sib_ldo_trim
    trim_undershoot_raw: dict = field(default_factory=dict)  # (corner, code) -> mV at factor 1
    noise_uv: float | None = None
    trim_noise_uv: float | None = None
    psrr_db: float | None = None
    area_um2: float | None = None
    failure: str | None = None


def binding(prediction: Prediction, factor: float, rows: dict[str, spec.Row], limits: Path,
            trim_factors: dict | None = None) -> list[Margin]:
    """Every predicted binding row and constraint at every corner and load it holds at.

    The trim cell's undershoot at each code takes that code's factor from trim_factors, or factor without them.
    """
    if prediction.failure:
        raise SizingError(f"a failed candidate has no margins: {prediction.failure}")
    design = prediction.design
    found = []

    def add(row, corner, load, value):
        found.append(Margin(row.name, corner, load, value, row.margin(value)))

    constraints = constraint_rows()
    for (corner, load), point in prediction.points.items():
        if corner not in CROSSING_NAMES:
            add(rows["phase_margin"], corner, load, point["pm_deg"])
            add(rows["vout"], corner, load, point["vout"])
            add(rows["quiescent_current"], corner, load, point["supply_ua"] - LOAD_CURRENTS[load] * 1e6)
        add(constraints["headroom_vbp"], corner, load, point["vbp"] - point["vs"])
        add(constraints["headroom_vgso"], corner, load, point["vgso"] - point["vs"])
    for corner, raw in prediction.undershoot_raw.items():
        add(rows["load_step_undershoot"], corner, session.STEP, raw * factor)
    for (corner, code), raw in prediction.trim_undershoot_raw.items():
        scale = factor if trim_factors is None else trim_factors[code]
        add(rows["trim_load_step_undershoot"], corner, session.trim_load(code, session.STEP), raw * scale)
    if prediction.noise_uv is not None:
        add(rows["noise"], *NOISE_AT, prediction.noise_uv)

    # the output follows the reference, which the ladder holds at tap/units of the supply; at code 0 the trim
    # cell's output is the reference itself
    change = LINE_DROP_MV * design.ladder_tap / design.ladder_units
    add(rows["line_step_change"], "every", "both", change)
    if design.trim is not None:
        add(rows["trim_line_step_change"], "every", "code 0 both", change)
    add(constraints["settling_bound"], SETTLING_CORNER, "none", settling_time(design, limits) * 1e6)

    # sib_ldo_trim at each code its rows ask for; the headroom at code 15, where the pass device has 0.3 V
    for (corner, code, load), point in prediction.trim_points.items():
        point = dict(point, iq_ua=point["supply_ua"] - LOAD_CURRENTS[load] * 1e6)
        for name, figure in TRIM_POINT_ROWS.items():
            if code in rows[name].codes and corner not in CROSSING_NAMES:
                add(rows[name], corner, f"code {code} {load}", point[figure])
        if code == HEADROOM_CODE:
            add(constraints["headroom_vbp"], corner, f"code {code} {load}", point["vbp"] - point["vs"])
            add(constraints["headroom_vgso"], corner, f"code {code} {load}", point["vgso"] - point["vs"])
    if prediction.trim_noise_uv is not None:
        add(rows["trim_noise"], NOISE_AT[0], f"code {TRIM_NOISE_CODE} {NOISE_AT[1]}", prediction.trim_noise_uv)
    return found


def stretch(prediction: Prediction, rows: dict[str, spec.Row]) -> list[Margin]:
    found = []
    if prediction.psrr_db is not None:
        found.append(Margin("psrr_1mhz", *PSRR_AT, prediction.psrr_db, rows["psrr_1mhz"].margin(prediction.psrr_db)))
    if prediction.area_um2 is not None:
        found.append(Margin("area", "layout", "none", prediction.area_um2, rows["area"].margin(prediction.area_um2)))
    return found


# sessions in worker processes, each holding some of the corners

def _point_summary(design, corner, point, hertz, estimate, trimmed=False):
    try:
        loop = (equations.trim_loop_gain(design, point, corner, hertz, estimate) if trimmed
                else equations.loop_gain(design, point, corner, hertz, estimate))
        pm = equations.margins(hertz, loop).pm_deg
    except ValueError:
        # no 0 dB crossing or positive feedback, counted as no margin at all
        pm = 0.0
    nodes = point.nodes
    return {"pm_deg": pm, "vout": nodes["vout"], "supply_ua": point.supply_ua, "vbp": nodes["xdut.vbp"],
            "vs": nodes["xdut.vs"], "vgso": nodes["xdut.vgso"]}


def _session(sessions, corners, folder, start, estimates, corner_name, cell):
    """The worker's session of one cell at one corner, started on first use."""
    if (corner_name, cell) not in sessions:
        sessions[(corner_name, cell)] = session.Session(start, corners[corner_name], folder / corner_name / cell,
                                                        names=(), parasitics=estimates.get(cell), cell=cell)
    return sessions[(corner_name, cell)]


def _job(sessions, corners, folder, start, estimates, job):
    kind, corner_name, design = job[:3]
    if kind == "area":
        drawn = layout.draw_layout(design)
        box = drawn.top_cell().dbbox()
        return box.width() * box.height()
    corner = corners[corner_name]
    cells = [design.name] + ([trim_cell(design)] if design.trim is not None else [])
    running = {cell: _session(sessions, corners, folder, start, estimates, corner_name, cell) for cell in cells}
    if kind == "op":
        hertz = equations.frequencies()
        light, heavy = running[design.name].sweep(design)
        summaries = {name: _point_summary(design, corner, point, hertz, estimates.get(design.name))
                     for name, point in zip(LOAD_NAMES, (light, heavy))}
        try:
            raw = equations.undershoot_estimate(design, light, heavy, corner, factor=1.0,
                                                parasitics=estimates.get(design.name))
        except DesignError:
            # VGSO does not fall with the load, so the estimate does not apply; counted as a huge undershoot
            raw = 1e6
        trimmed, trimmed_raw = {}, {}
        if design.trim is not None:
            cell = trim_cell(design)
            points = running[cell].sweep(design)
            for point in points:
                load = LOAD_NAMES[LOADS.index(point.iload)]
                trimmed[(point.code, load)] = _point_summary(design, corner, point, hertz, estimates.get(cell), True)
            by_point = {(point.code, point.iload): point for point in points}
            for code in TRIM_STEP_CODES:
                try:
                    trimmed_raw[code] = equations.undershoot_estimate(
                        design, by_point[(code, LOADS[0])], by_point[(code, LOADS[1])], corner, factor=1.0,
                        parasitics=estimates.get(cell), trimmed=True)
                except DesignError:
                    trimmed_raw[code] = 1e6
        return summaries, raw, trimmed, trimmed_raw
    if kind == "all":
        figures = running[design.name].evaluate(design, names=session.BENCHES)
        nodes = {}
        for name, point in zip(LOAD_NAMES, running[design.name].sweep(design)):
            nodes[name] = {"vbp": point.nodes["xdut.vbp"], "vs": point.nodes["xdut.vs"],
                           "vgso": point.nodes["xdut.vgso"]}
        if design.trim is not None:
            cell = trim_cell(design)
            figures.update(running[cell].evaluate_trim(design))
            for point in running[cell].sweep(design):
                nodes[f"code {point.code} {LOAD_NAMES[LOADS.index(point.iload)]}"] = {
                    "vbp": point.nodes["xdut.vbp"], "vs": point.nodes["xdut.vs"], "vgso": point.nodes["xdut.vgso"]}
        return figures, nodes
    name, load = job[3], job[4]
    code = job[5] if len(job) > 5 else None
    cell = trim_cell(design) if name.startswith("trim_") else design.name
    found = running[cell].run(design, name, load, code)
    running[cell].candidates += 1
    return found


def _worker(connection, start, corners, folder, estimates):
    sessions = {}
    dropped = 0
    try:
        while True:
            jobs = connection.recv()
            if jobs is None:
                break
            results = []
            for job in jobs:
                try:
                    results.append(("ok", _job(sessions, corners, folder, start, estimates, job)))
                except CandidateError as error:
                    results.append(("failed", str(error)))

                    # a failed candidate can leave a circuit without its deck, so its corner starts afresh
                    corner_name = job[1]
                    for name in [name for name in sessions if name[0] == corner_name]:
                        sessions.pop(name).close()
                    dropped += 1
            connection.send(("done", results, dropped + sum(item.restarts for item in sessions.values())))
    except SessionError as error:
        connection.send(("lost", str(error), 0))
    finally:
        for item in sessions.values():
            item.close()


class Pool:
    """Worker processes with the corners dealt out among them, each corner's session kept for the whole run."""

    def __init__(self, start: Design, corners: list[kit.Corner], folder: Path, workers: int, estimates=None):
        self.owner = {corner.name: index % workers for index, corner in enumerate(corners)}
        self.workers = []
        self.restarts = [0] * workers
        context = multiprocessing.get_context("fork")
        table = {corner.name: corner for corner in corners}
        for index in range(workers):
            parent, child = context.Pipe()
            process = context.Process(target=_worker, daemon=True,
                                      args=(child, start, table, Path(folder) / f"worker_{index}", estimates or {}))
            process.start()
            self.workers.append((process, parent))

    def run(self, jobs: list[tuple]) -> list:
        """Results in the order of the jobs; a failed candidate gives its CandidateError."""
        shares = [[] for _ in self.workers]
        places = [[] for _ in self.workers]
        for index, job in enumerate(jobs):
            owner = self.owner[job[1]] if job[0] != "area" else index % len(self.workers)
            shares[owner].append(job)
            places[owner].append(index)
        for (process, connection), share in zip(self.workers, shares):
            if share:
                connection.send(share)
        results = [None] * len(jobs)
        for number, ((process, connection), share) in enumerate(zip(self.workers, shares)):
            if not share:
                continue
            try:
                kind, answer, restarts = connection.recv()
            except EOFError:
                raise SessionError(f"sizer worker {number} ended, so the run ends") from None
            if kind == "lost":
                raise SessionError(answer)
            self.restarts[number] = restarts
            for place, (status, value) in zip(places[number], answer):
                results[place] = value if status == "ok" else CandidateError(value)
        return results

    def close(self) -> None:
        for process, connection in self.workers:
            try:
                connection.send(None)
            except (BrokenPipeError, OSError):
                pass
            process.join(timeout=30)
            if process.is_alive():
                process.kill()


# the search

@dataclass
class Settings:
    limits: Path
    bounds: Path
    corners: list[kit.Corner]
    generations: int
    population: int
    workers: int
    folder: Path
    seed: int = SEED
    parasitics: Path | None = None
    trim_parasitics: Path | None = None
    also: tuple = ()
    crossings: tuple = ()


@dataclass
class Search:
    """The state of one search: its cache of predictions, the load-step factor and its counts."""

    start: Design
    settings: Settings
    variables: list[Variable]
    rows: dict[str, spec.Row]
    pool: Pool
    factor: float = equations.UNDERSHOOT_FACTOR
    trim_factors: dict = field(default_factory=lambda: {code: equations.UNDERSHOOT_FACTOR for code in TRIM_STEP_CODES})
    cache: dict = field(default_factory=dict)
    evaluations: int = 0
    stretch_runs: int = 0
    scorings: int = 0
    failures: int = 0
    factors: list = field(default_factory=list)
    trim_refits: list = field(default_factory=list)
    progress: object = None

    def predict(self, designs: list[Design]) -> list[Prediction]:
        """Predictions of designs, simulating only those not seen before."""
        fresh = []
        for design in designs:
            name = key(design, self.variables)
            if name not in self.cache and name not in [key(item, self.variables) for item in fresh]:
                fresh.append(design)
        corner_names = [corner.name for corner in self.settings.corners]
        jobs = [("op", corner, design) for design in fresh
                for corner in corner_names + [crossing.name for crossing in self.settings.crossings]]
        if NOISE_AT[0] in corner_names:
            jobs += [("bench", NOISE_AT[0], design, "noise", NOISE_AT[1]) for design in fresh]
            jobs += [("bench", NOISE_AT[0], design, "trim_noise", NOISE_AT[1], TRIM_NOISE_CODE) for design in fresh
                     if design.trim is not None]
        results = self.pool.run(jobs) if jobs else []

        for design in fresh:
            self.cache[key(design, self.variables)] = Prediction(design)
            self.evaluations += 1
        for job, result in zip(jobs, results):
            prediction = self.cache[key(job[2], self.variables)]
            if isinstance(result, CandidateError):
                prediction.failure = prediction.failure or str(result)
            elif job[0] == "op":
                summaries, raw, trimmed, trimmed_raw = result
                for load, summary in summaries.items():
                    prediction.points[(job[1], load)] = summary
                for (code, load), summary in trimmed.items():
                    prediction.trim_points[(job[1], code, load)] = summary
                prediction.undershoot_raw[job[1]] = raw
                for code, value in trimmed_raw.items():
                    prediction.trim_undershoot_raw[(job[1], code)] = value
            elif job[3] == "trim_noise":
                prediction.trim_noise_uv = result["vn_uv"]
            else:
                prediction.noise_uv = result["vn_uv"]
        self.failures += sum(1 for design in fresh if self.cache[key(design, self.variables)].failure)

        # stretch rows only for candidates past the gate
        gated = [design for design in designs
                 if self._needs_stretch(self.cache[key(design, self.variables)])]
        stretch_jobs = []
        for design in gated:
            if PSRR_AT[0] in corner_names:
                stretch_jobs.append(("bench", PSRR_AT[0], design, "psrr", PSRR_AT[1]))
            stretch_jobs.append(("area", corner_names[0], design))
        for job, result in zip(stretch_jobs, self.pool.run(stretch_jobs) if stretch_jobs else []):
            prediction = self.cache[key(job[2], self.variables)]
            if isinstance(result, CandidateError):
                prediction.failure = prediction.failure or str(result)
            elif job[0] == "area":
                prediction.area_um2 = result
            else:
                prediction.psrr_db = result["psrr_1mhz_db"]
        self.stretch_runs += len(gated)
        if fresh and self.progress:
            self.progress(f"size: {self.evaluations} candidates simulated, {len(fresh)} in this batch, "
                          f"{len(gated)} past the stretch gate")
        return [self.cache[key(design, self.variables)] for design in designs]

    def _needs_stretch(self, prediction: Prediction) -> bool:
        if prediction.failure or prediction.area_um2 is not None:
            return False
        return least(self.binding(prediction)[0]).margin >= STRETCH_GATE

    def binding(self, prediction: Prediction) -> tuple[list[Margin], list[Margin]]:
        """The margins at the specification's corners, and those at the crossings."""
        found = binding(prediction, self.factor, self.rows, self.settings.limits, self.trim_factors)
        return ([margin for margin in found if margin.corner not in CROSSING_NAMES],
                [margin for margin in found if margin.corner in CROSSING_NAMES])

    def value(self, prediction: Prediction) -> float:
        """Score under the current factor; a failed candidate is worse than any other."""
        self.scorings += 1
        if prediction.failure:
            return FAILED
        corners, crossed = self.binding(prediction)
        return score(corners, stretch(prediction, self.rows), crossed)

    def costs(self, vectors) -> list[float]:
        designs = [apply(self.start, self.variables, item) for item in vectors]
        return [-self.value(prediction) for prediction in self.predict(designs)]

    def refit(self, design: Design) -> None:
        """Fit the load-step factor to the session's transient on one design at the refit corners."""
        corners = [name for name in REFIT_CORNERS if name in [corner.name for corner in self.settings.corners]]
        if not corners:
            raise SizingError(f"none of the refit corners {REFIT_CORNERS} is in the run")
        prediction = self.predict([design])[0]
        jobs = [("bench", corner, design, "load_step", session.STEP) for corner in corners]
        results = self.pool.run(jobs)
        measured, raw = [], []
        for corner, result in zip(corners, results):
            if isinstance(result, CandidateError):
                raise SizingError(f"the refit design failed its load_step at {corner}: {result}")
            measured.append(result["undershoot_mv"])
            raw.append(prediction.undershoot_raw[corner])
        self.factor = float(np.dot(measured, raw) / np.dot(raw, raw))
        self.factors.append((self.factor, dict(zip(corners, measured))))

        # the trim cell's factor at each code, from its trim_load_step at the first refit corner
        if design.trim is None:
            return
        corner = corners[0]
        jobs = [("bench", corner, design, "trim_load_step", session.STEP, code) for code in TRIM_STEP_CODES]
        found = {}
        for job, result in zip(jobs, self.pool.run(jobs)):
            code = job[5]
            if isinstance(result, CandidateError):
                raise SizingError(f"the refit design failed its trim_load_step at {corner} and code {code}: {result}")
            raw_value = prediction.trim_undershoot_raw[(corner, code)]
            self.trim_factors[code] = result["undershoot_mv"] / raw_value
            found[code] = result["undershoot_mv"]
        self.trim_refits.append((dict(self.trim_factors), corner, found))


def ranked(scored: list[tuple[float, Design]]) -> list[tuple[float, Design]]:
    """Highest score first; equal scores keep their order."""
    return sorted(scored, key=lambda item: -item[0])


def handed_on(search: Search, vectors, count: int) -> list[tuple[float, Design]]:
    """The best distinct designs of a population, every member rescored under the search's present factor."""
    designs = [apply(search.start, search.variables, item) for item in vectors]
    scored = []
    seen = set()
    for design, prediction in zip(designs, search.predict(designs)):
        name = key(design, search.variables)
        if name in seen:
            continue
        seen.add(name)
        scored.append((search.value(prediction), design))
    return ranked(scored)[:count]


def initial(variables: list[Variable], count: int, seed: int) -> np.ndarray:
    sampler = qmc.LatinHypercube(d=len(variables), rng=np.random.default_rng(seed))
    low = [variable.low for variable in variables]
    high = [variable.high for variable in variables]
    return qmc.scale(sampler.random(count), low, high)


def first_population(start: Design, variables: list[Variable], settings: Settings) -> np.ndarray:
    """Latin hypercube over the bounds with the start design first and any designs of earlier rounds next.

    Half of the rest is drawn close around the first earlier design, so that a later round searches near where
    the last one ended and still looks over the whole space.
    """
    population = initial(variables, settings.population, settings.seed)
    low, high = np.array([variable.low for variable in variables]), np.array([variable.high for variable in variables])
    population[0] = np.clip(vector(start, variables), low, high)
    if len(settings.also) + 1 >= settings.population:
        raise SizingError(f"a population of {settings.population} can't hold the start and {len(settings.also)} "
                          "earlier designs")
    for index, design in enumerate(settings.also, 1):
        if session.structure(design, trim_cell(design)) != session.structure(start, trim_cell(start)):
            raise SizingError(f"{design.name} of an earlier round has other counts or devices than the start")
        population[index] = np.clip(vector(design, variables), low, high)
    if settings.also:
        first = 1 + len(settings.also)
        count = (settings.population - first) // 2
        near = (initial(variables, count, settings.seed + 1000) - low) / (high - low)
        population[first:first + count] = np.clip(population[1] + (2.0 * near - 1.0) * NEAR * (high - low), low,
                                                  high)
    return population


def estimates(start: Design, settings: Settings) -> dict:
    """The parasitic estimate of each cell that the settings name, by cell."""
    found = {}
    if settings.parasitics:
        found[start.name] = parasitic_estimate.load(settings.parasitics)
    if settings.trim_parasitics and start.trim is not None:
        found[trim_cell(start)] = parasitic_estimate.load(settings.trim_parasitics, parasitic_estimate.TRIM_NETS)
    return found


def run(start: Design, settings: Settings, progress=None) -> tuple[Search, list[tuple[float, Design]]]:
    variables = bounds(settings.bounds, start)
    rows = {row.name: row for row in spec.rows(settings.limits)}
    pool = Pool(start, list(settings.corners) + list(settings.crossings), settings.folder, settings.workers,
                estimates(start, settings))
    search = Search(start, settings, variables, rows, pool, progress=progress)
    try:
        population = first_population(start, variables, settings)
        limits = [(variable.low, variable.high) for variable in variables]
        for generation in range(settings.generations):
            # one generation for each run, so that the factor stays fixed within it and the first step rescores
            result = differential_evolution(
                lambda item: 0.0, limits, init=population, maxiter=1, polish=False, tol=0, atol=0,
                updating="deferred", workers=lambda function, vectors: search.costs(list(vectors)),
                rng=np.random.default_rng(settings.seed + generation + 1))
            population = result.population
            best = apply(start, variables, population[int(np.argmin(result.population_energies))])
            search.refit(best)
            if progress:
                progress(f"size: generation {generation + 1} of {settings.generations} done, "
                         f"load-step factor {search.factor:.4f}")
        return search, handed_on(search, population, 5)
    except BaseException:
        pool.close()
        raise


# report

def model_errors(search: Search, design: Design) -> list[tuple[str, str, float, float]]:
    """The loop model's phase margin against the session's lstb and trim_lstb benches at every corner and load,
    and for sib_ldo_trim at codes 0 and 15."""
    prediction = search.predict([design])[0]
    jobs = [("bench", corner.name, design, "lstb", load) for corner in search.settings.corners for load in LOAD_NAMES]
    if design.trim is not None:
        jobs += [("bench", corner.name, design, "trim_lstb", load, code) for corner in search.settings.corners
                 for code in session.CODES for load in LOAD_NAMES]
    found = []
    for job, result in zip(jobs, search.pool.run(jobs)):
        if isinstance(result, CandidateError):
            raise SizingError(f"the {job[3]} bench failed on the start design: {result}")
        if job[3] == "lstb":
            found.append((job[1], job[4], prediction.points[(job[1], job[4])]["pm_deg"], result["pm_deg"]))
        else:
            found.append((job[1], session.trim_load(job[5], job[4]),
                          prediction.trim_points[(job[1], job[5], job[4])]["pm_deg"], result["pm_deg"]))
    return found


def _table(cells: list[list[str]]) -> list[str]:
    from .sim import simple_table
    return simple_table(cells)


def report(search: Search, handed: list[tuple[float, Design]], errors: list, command: str) -> str:
    settings = search.settings
    start_prediction = search.predict([search.start])[0]
    best_score, best = handed[0]
    best_prediction = search.predict([best])[0]
    lines = [f".. generated by sibrailsizer ({command}), do not edit", "", "Sizing", "======", "",
             "The first stage searches the equation model with differential evolution. Every candidate gets an "
             "operating point at each corner and load from the sessions, its phase margins from the loop network, "
             "its undershoot from the load-step estimate, its noise from the session's noise bench at "
             f"{NOISE_AT[0]} and no load, and its line-step change from the ladder ratio. A candidate whose least "
             f"binding margin reaches {STRETCH_GATE:.0%} also gets its PSRR from the session's psrr bench at "
             f"{PSRR_AT[0]} and its area from the generator's layout. doc/sizer.rst explains the score.", "",
             "Run", "---", "",
             *_table([["Setting", "Value"],
                      ["corners", ", ".join(corner.name for corner in settings.corners)],
                      ["population", str(settings.population)], ["generations", str(settings.generations)],
                      ["seed", str(settings.seed)], ["workers", str(settings.workers)],
                      ["candidates simulated", str(search.evaluations)],
                      ["scorings (rescoring included)", str(search.scorings)],
                      ["stretch runs", str(search.stretch_runs)],
                      ["failed candidates", str(search.failures)],
                      ["session restarts", str(sum(search.pool.restarts))],
                      ["load-step refits", str(len(search.factors))]]), "",
             "Load-step factor after each generation, fitted to the session's load_step on that generation's best "
             f"candidate (the run started at {equations.UNDERSHOOT_FACTOR}):", ""]
    lines += _table([["Generation", "Factor", "Measured undershoot"]] + [
        [str(index + 1), f"{factor:.4f}", ", ".join(f"{corner} {value:.2f} mV" for corner, value in measured.items())]
        for index, (factor, measured) in enumerate(search.factors)])
    if search.trim_refits:
        lines += ["", "sib_ldo_trim's factor at each code after each generation, fitted to the session's trim_load_step "
                      f"at {search.trim_refits[0][1]} on the same candidate:", ""]
        lines += _table([["Generation", *[f"Code {code}" for code in TRIM_STEP_CODES], "Measured undershoot"]] + [
            [str(index + 1), *[f"{factors[code]:.4f}" for code in TRIM_STEP_CODES],
             ", ".join(f"code {code} {value:.2f} mV" for code, value in measured.items())]
            for index, (factors, _, measured) in enumerate(search.trim_refits)])
    lines += ["", "Best candidate", "--------------", ""]
    lines += _table([["Size", "Start", "Best", "Bounds"]] + [
        [variable.name, f"{start_value:g}", f"{best_value:g}", f"{variable.low:g} to {variable.high:g}"]
        for variable, start_value, best_value in zip(search.variables, vector(search.start, search.variables),
                                                     vector(best, search.variables))])
    lines += ["", f"Each row's predicted worst point under the last factor ({search.factor:.4f}). A negative margin "
                  "is a predicted miss.", ""]
    cells = [["Row", "Start", "Best", "Best at", "Margin"]]
    for prediction_name, prediction in (("start", start_prediction), ("best", best_prediction)):
        if prediction.failure:
            raise SizingError(f"the {prediction_name} design failed: {prediction.failure}")
    start_worst = worst_by_row(sum(search.binding(start_prediction), []) + stretch(start_prediction, search.rows))
    best_worst = worst_by_row(sum(search.binding(best_prediction), []) + stretch(best_prediction, search.rows))
    for name, margin in best_worst.items():
        before = start_worst.get(name)
        cells.append([name, f"{before.value:.4g}" if before else "not run", f"{margin.value:.4g}",
                      f"{margin.corner} {margin.load}", f"{margin.margin * 100:.1f}%"])
    lines += _table(cells)
    lines += ["", f"Score of the best candidate {best_score:.4f}, of the start design "
                  f"{search.value(start_prediction):.4f}. Rows the first stage does not predict:", ""]
    lines += [f"- {name}: {reason}." for name, reason in UNPREDICTED.items()]
    lines += ["", "Loop model against the lstb benches", "-----------------------------------", "",
              "The start design's phase margin from the loop network and from the session's lstb bench, at every "
              "corner and load of the run, and for sib_ldo_trim from its loop network, broken at SENSE, and the "
              "trim_lstb bench at codes 0 and 15.", ""]
    lines += _table([["Corner", "Load", "Model", "lstb", "Error"]] + [
        [corner, load, f"{model:.2f}", f"{bench:.2f}", f"{model - bench:+.2f}"] for corner, load, model, bench in errors])
    lines.append("")
    return "\n".join(lines)


def candidates_text(search: Search, handed: list[tuple[float, Design]], command: str) -> str:
    lines = [f"# generated by sibrailsizer ({command}), do not edit", "", f"factor = {float(search.factor)!r}"]
    lines += [f"trim_factor_{code} = {float(search.trim_factors[code])!r}" for code in TRIM_STEP_CODES] + [""]
    for score_value, design in handed:
        prediction = search.predict([design])[0]
        lines += ["[[candidate]]", f"score = {float(score_value)!r}"]
        lines += [f'"{variable.name}" = {float(value)!r}' for variable, value in
                  zip(search.variables, vector(design, search.variables))]
        for margin in sum(search.binding(prediction), []) + stretch(prediction, search.rows):
            lines.append(f'"{margin.row} {margin.corner} {margin.load}" = {float(margin.value)!r}')
        lines.append("")
    return "\n".join(lines)
