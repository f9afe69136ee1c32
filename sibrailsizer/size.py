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

from . import equations, kit, layout, session, spec
from . import parasitics as parasitic_estimate
from .design import GRID, Capacitor, Design, DesignError, Resistor, Transistor
from .margins import (FAILED, SETTLING_CORNER, STRETCH_GATE, TRIM_CORNER, Margin, SizingError, constraint_rows, least,
                      score, settling_time, trim_budget, worst_by_row)
from .session import CandidateError, SessionError

SEED = 7
LOADS = (0.0, 200e-6)
LOAD_NAMES = session.LOADS
LOAD_CURRENTS = dict(zip(LOAD_NAMES, LOADS))

NOISE_AT = ("ss_125", "0")
PSRR_AT = ("ff_m40", "0")
REFIT_CORNERS = ("ss_125", "ff_125")
LINE_DROP_MV = 100.0

# rows the first stage does not predict, with the reason printed in the report
UNPREDICTED = {
    "vout_mc": "mismatch is not in the model; the Monte Carlo study and signoff judge it",
    "line_step_settling": "stands in as the C_ref settling bound of the ladder unit",
    "line_step_ringing": "not in the model; the second stage runs the line_step bench",
}
PREDICTED = ("phase_margin", "vout", "load_step_undershoot", "quiescent_current", "noise", "line_step_change")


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


SIZES = {Transistor: ("width", "length"), Resistor: ("length",), Capacitor: ("side",)}


def bounds(path: str | Path, start: Design) -> list[Variable]:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    found = []
    for part, table in data.items():
        value = getattr(start, part, None)
        if value is None or not isinstance(table, dict):
            raise SizingError(f"{path}: {part} is not a part of the start design")
        for size, pair in table.items():
            where = f"{path}: {part}.{size}"
            if size not in SIZES[type(value)]:
                raise SizingError(f"{where}: not a size of a {type(value).__name__.lower()}")
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(bound, (int, float)) and not isinstance(bound, bool) for bound in pair)
                    or not all(math.isfinite(bound) for bound in pair) or not 0 < pair[0] < pair[1]):
                raise SizingError(f"{where}: expected [low, high] with 0 < low < high, got {pair!r}")
            found.append(Variable(part, size, float(pair[0]), float(pair[1])))
    if not found:
        raise SizingError(f"{path}: no bounds")
    return found


def snap(value: float) -> float:
    return round(max(round(value / GRID), 1) * GRID, 6)


def apply(start: Design, variables: list[Variable], vector) -> Design:
    """The start design with each variable set from the vector, snapped to the grid."""
    parts = {}
    for variable, value in zip(variables, vector):
        part = parts.get(variable.part, getattr(start, variable.part))
        if variable.size == "side":
            part = dataclasses.replace(part, width=snap(value), length=snap(value))
        elif isinstance(part, Transistor) and variable.size == "width":
            part = dataclasses.replace(part, width=round(snap(value / part.fingers) * part.fingers, 6))
        else:
            part = dataclasses.replace(part, **{variable.size: snap(value)})
        parts[variable.part] = part
    return dataclasses.replace(start, **parts)


def vector(design: Design, variables: list[Variable]) -> np.ndarray:
    values = []
    for variable in variables:
        part = getattr(design, variable.part)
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
    noise_uv: float | None = None
    psrr_db: float | None = None
    area_um2: float | None = None
    failure: str | None = None


def binding(prediction: Prediction, factor: float, rows: dict[str, spec.Row], limits: Path) -> list[Margin]:
    """Every predicted binding row and constraint at every corner and load it holds at."""
    if prediction.failure:
        raise SizingError(f"a failed candidate has no margins: {prediction.failure}")
    design = prediction.design
    found = []

    def add(row, corner, load, value):
        found.append(Margin(row.name, corner, load, value, row.margin(value)))

    constraints = constraint_rows()
    for (corner, load), point in prediction.points.items():
        add(rows["phase_margin"], corner, load, point["pm_deg"])
        add(rows["vout"], corner, load, point["vout"])
        add(rows["quiescent_current"], corner, load, point["supply_ua"] - LOAD_CURRENTS[load] * 1e6)
        add(constraints["headroom_vbp"], corner, load, point["vbp"] - point["vs"])
        add(constraints["headroom_vgso"], corner, load, point["vgso"] - point["vs"])
    for corner, raw in prediction.undershoot_raw.items():
        add(rows["load_step_undershoot"], corner, session.STEP, raw * factor)
    if prediction.noise_uv is not None:
        add(rows["noise"], *NOISE_AT, prediction.noise_uv)

    # the output follows the reference, which the ladder holds at tap/units of the supply
    add(rows["line_step_change"], "every", "both", LINE_DROP_MV * design.ladder_tap / design.ladder_units)
    add(constraints["settling_bound"], SETTLING_CORNER, "none", settling_time(design, limits) * 1e6)

    light = prediction.points.get((TRIM_CORNER, "0"))
    if light is not None:
        add(constraints["trim_budget"], TRIM_CORNER, "0", trim_budget(design, limits, light["vout"],
                                                                       light["supply_ua"]))
    return found


def stretch(prediction: Prediction, rows: dict[str, spec.Row]) -> list[Margin]:
    found = []
    if prediction.psrr_db is not None:
        found.append(Margin("psrr_1mhz", *PSRR_AT, prediction.psrr_db, rows["psrr_1mhz"].margin(prediction.psrr_db)))
    if prediction.area_um2 is not None:
        found.append(Margin("area", "layout", "none", prediction.area_um2, rows["area"].margin(prediction.area_um2)))
    return found


# sessions in worker processes, each holding some of the corners

def _point_summary(design, corner, point, hertz, estimate):
    try:
        pm = equations.margins(hertz, equations.loop_gain(design, point, corner, hertz, estimate)).pm_deg
    except ValueError:
        # no 0 dB crossing or positive feedback, counted as no margin at all
        pm = 0.0
    nodes = point.nodes
    return {"pm_deg": pm, "vout": nodes["vout"], "supply_ua": point.supply_ua, "vbp": nodes["xdut.vbp"],
            "vs": nodes["xdut.vs"], "vgso": nodes["xdut.vgso"]}


def _job(sessions, corners, folder, start, estimate, job):
    kind, corner_name, design = job[:3]
    if kind == "area":
        drawn = layout.draw_layout(design)
        box = drawn.top_cell().dbbox()
        return box.width() * box.height()
    corner = corners[corner_name]
    if corner_name not in sessions:
        sessions[corner_name] = session.Session(start, corner, folder / corner_name, names=(), parasitics=estimate)
    running = sessions[corner_name]
    if kind == "op":
        hertz = equations.frequencies()
        light = running.operating_point(design, LOADS[0])
        heavy = running.operating_point(design, LOADS[1])
        summaries = {name: _point_summary(design, corner, point, hertz, estimate)
                     for name, point in zip(LOAD_NAMES, (light, heavy))}
        try:
            raw = equations.undershoot_estimate(design, light, heavy, corner, factor=1.0, parasitics=estimate)
        except DesignError:
            # VGSO does not fall with the load, so the estimate does not apply; counted as a huge undershoot
            raw = 1e6
        return summaries, raw
    if kind == "all":
        figures = running.evaluate(design, names=session.BENCHES)
        nodes = {}
        for name, load in zip(LOAD_NAMES, LOADS):
            point = running.operating_point(design, load)
            nodes[name] = {"vbp": point.nodes["xdut.vbp"], "vs": point.nodes["xdut.vs"],
                           "vgso": point.nodes["xdut.vgso"]}
        return figures, nodes
    name, load = job[3], job[4]
    found = running.run(design, name, load)
    running.candidates += 1
    return found


def _worker(connection, start, corners, folder, estimate):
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
                    results.append(("ok", _job(sessions, corners, folder, start, estimate, job)))
                except CandidateError as error:
                    results.append(("failed", str(error)))
                    kind, corner_name = job[:2]
                    if kind == "all":
                        sessions.pop(corner_name).close()
                        dropped += 1
                    else:
                        sessions[corner_name].restart(session.OPERATING_POINT if kind == "op" else job[3])
            connection.send(("done", results, dropped + sum(item.restarts for item in sessions.values())))
    except SessionError as error:
        connection.send(("lost", str(error), 0))
    finally:
        for item in sessions.values():
            item.close()


class Pool:
    """Worker processes with the corners dealt out among them, each corner's session kept for the whole run."""

    def __init__(self, start: Design, corners: list[kit.Corner], folder: Path, workers: int, estimate=None):
        self.owner = {corner.name: index % workers for index, corner in enumerate(corners)}
        self.workers = []
        self.restarts = [0] * workers
        context = multiprocessing.get_context("fork")
        table = {corner.name: corner for corner in corners}
        for index in range(workers):
            parent, child = context.Pipe()
            process = context.Process(target=_worker, daemon=True,
                                      args=(child, start, table, Path(folder) / f"worker_{index}", estimate))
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


@dataclass
class Search:
    """The state of one search: its cache of predictions, the load-step factor and its counts."""

    start: Design
    settings: Settings
    variables: list[Variable]
    rows: dict[str, spec.Row]
    pool: Pool
    factor: float = equations.UNDERSHOOT_FACTOR
    cache: dict = field(default_factory=dict)
    evaluations: int = 0
    stretch_runs: int = 0
    scorings: int = 0
    failures: int = 0
    factors: list = field(default_factory=list)
    progress: object = None

    def predict(self, designs: list[Design]) -> list[Prediction]:
        """Predictions of designs, simulating only those not seen before."""
        fresh = []
        for design in designs:
            name = key(design, self.variables)
            if name not in self.cache and name not in [key(item, self.variables) for item in fresh]:
                fresh.append(design)
        corner_names = [corner.name for corner in self.settings.corners]
        jobs = [("op", corner, design) for design in fresh for corner in corner_names]
        if NOISE_AT[0] in corner_names:
            jobs += [("bench", NOISE_AT[0], design, "noise", NOISE_AT[1]) for design in fresh]
        results = self.pool.run(jobs) if jobs else []

        for design in fresh:
            self.cache[key(design, self.variables)] = Prediction(design)
            self.evaluations += 1
        for job, result in zip(jobs, results):
            prediction = self.cache[key(job[2], self.variables)]
            if isinstance(result, CandidateError):
                prediction.failure = prediction.failure or str(result)
            elif job[0] == "op":
                summaries, raw = result
                for load, summary in summaries.items():
                    prediction.points[(job[1], load)] = summary
                prediction.undershoot_raw[job[1]] = raw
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
        return least(binding(prediction, self.factor, self.rows, self.settings.limits)).margin >= STRETCH_GATE

    def value(self, prediction: Prediction) -> float:
        """Score under the current factor; a failed candidate is worse than any other."""
        self.scorings += 1
        if prediction.failure:
            return FAILED
        return score(binding(prediction, self.factor, self.rows, self.settings.limits),
                     stretch(prediction, self.rows))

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


def run(start: Design, settings: Settings, progress=None) -> tuple[Search, list[tuple[float, Design]]]:
    variables = bounds(settings.bounds, start)
    rows = {row.name: row for row in spec.rows(settings.limits)}
    estimate = parasitic_estimate.load(settings.parasitics) if settings.parasitics else None
    pool = Pool(start, settings.corners, settings.folder, settings.workers, estimate)
    search = Search(start, settings, variables, rows, pool, progress=progress)
    try:
        population = initial(variables, settings.population, settings.seed)
        population[0] = np.clip(vector(start, variables), [v.low for v in variables], [v.high for v in variables])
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
    """The loop model's phase margin against the session's lstb bench at every corner and load."""
    prediction = search.predict([design])[0]
    jobs = [("bench", corner.name, design, "lstb", load) for corner in search.settings.corners for load in LOAD_NAMES]
    found = []
    for job, result in zip(jobs, search.pool.run(jobs)):
        if isinstance(result, CandidateError):
            raise SizingError(f"the lstb bench failed on the start design: {result}")
        found.append((job[1], job[4], prediction.points[(job[1], job[4])]["pm_deg"], result["pm_deg"]))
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
    start_worst = worst_by_row(binding(start_prediction, search.factor, search.rows, settings.limits)
                               + stretch(start_prediction, search.rows))
    best_worst = worst_by_row(binding(best_prediction, search.factor, search.rows, settings.limits)
                              + stretch(best_prediction, search.rows))
    for name, margin in best_worst.items():
        before = start_worst.get(name)
        cells.append([name, f"{before.value:.4g}" if before else "not run", f"{margin.value:.4g}",
                      f"{margin.corner} {margin.load}", f"{margin.margin * 100:.1f}%"])
    lines += _table(cells)
    lines += ["", f"Score of the best candidate {best_score:.4f}, of the start design "
                  f"{search.value(start_prediction):.4f}. Rows the first stage does not predict:", ""]
    lines += [f"- {name}: {reason}." for name, reason in UNPREDICTED.items()]
    lines += ["", "Loop model against the lstb bench", "---------------------------------", "",
              "The start design's phase margin from the loop network and from the session's lstb bench, at every "
              "corner and load of the run.", ""]
    lines += _table([["Corner", "Load", "Model", "lstb", "Error"]] + [
        [corner, load, f"{model:.2f}", f"{bench:.2f}", f"{model - bench:+.2f}"] for corner, load, model, bench in errors])
    lines.append("")
    return "\n".join(lines)


def candidates_text(search: Search, handed: list[tuple[float, Design]], command: str) -> str:
    lines = [f"# generated by sibrailsizer ({command}), do not edit", "", f"factor = {float(search.factor)!r}", ""]
    for score_value, design in handed:
        prediction = search.predict([design])[0]
        lines += ["[[candidate]]", f"score = {float(score_value)!r}"]
        lines += [f'"{variable.name}" = {float(value)!r}' for variable, value in
                  zip(search.variables, vector(design, search.variables))]
        for margin in binding(prediction, search.factor, search.rows, search.settings.limits) + stretch(
                prediction, search.rows):
            lines.append(f'"{margin.row} {margin.corner} {margin.load}" = {float(margin.value)!r}')
        lines.append("")
    return "\n".join(lines)
