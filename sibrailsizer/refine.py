"""Second stage of the sizer: a bounded local search with every bench in the sessions at every corner."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from . import design as design_module
from . import kit, session, size, spec
from .design import Design
from .margins import FAILED, SETTLING_CORNER, Margin, SizingError, constraint_rows, score, settling_time, worst_by_row
from .session import CandidateError
from .sim import simple_table

# rows that the second stage takes from the benches; vout_mc is signoff's Monte Carlo
BENCH_ROWS = ("phase_margin", "vout", "load_step_undershoot", "quiescent_current", "noise", "line_step_change",
              "line_step_settling", "line_step_ringing")
STRETCH_ROWS = ("psrr_1mhz", "area")
TRIM_ROWS = ("trim_phase_margin", "trim_vout_low", "trim_vout_high", "trim_quiescent_current", "trim_noise",
             "trim_load_step_undershoot", "trim_line_step_change", "trim_line_step_settling", "trim_line_step_ringing")


class _Spent(Exception):
    """The local search has used its count of evaluations."""


@dataclass
class Evaluation:
    design: Design
    figures: dict = field(default_factory=dict)   # corner -> session figures
    nodes: dict = field(default_factory=dict)     # corner -> load -> vbp, vs, vgso
    area_um2: float | None = None
    failure: str | None = None


def margins(evaluation: Evaluation, rows: dict[str, spec.Row], limits) -> tuple[list[Margin], list[Margin]]:
    """Binding margins (rows and the plan's constraints) and stretch margins of one evaluated design."""
    if evaluation.failure:
        raise SizingError(f"a failed candidate has no margins: {evaluation.failure}")
    design = evaluation.design
    binding, stretch = [], []
    for name in BENCH_ROWS + STRETCH_ROWS[:1]:
        row = rows[name]
        for corner, figures in evaluation.figures.items():
            for load in row.loads or (session.STEP,):
                value = figures[(row.bench, load)][row.figure]
                (stretch if row.stretch else binding).append(Margin(name, corner, load, value, row.margin(value)))
    if evaluation.area_um2 is not None:
        stretch.append(Margin("area", "layout", "none", evaluation.area_um2, rows["area"].margin(evaluation.area_um2)))
    if design.trim is not None:
        for name in TRIM_ROWS:
            row = rows[name]
            for corner, figures in evaluation.figures.items():
                for code in row.codes:
                    for load in row.loads or (session.STEP,):
                        key = session.trim_load(code, load)
                        value = figures[(row.bench, key)][row.figure]
                        binding.append(Margin(name, corner, key, value, row.margin(value)))

    # the headroom at both loads, and for sib_ldo_trim at code 15
    constraints = constraint_rows()
    for corner, loads in evaluation.nodes.items():
        for load, nodes in loads.items():
            if load.startswith("code") and not load.startswith(f"code {session.CODES[-1]} "):
                continue
            for name, node in (("headroom_vbp", "vbp"), ("headroom_vgso", "vgso")):
                value = nodes[node] - nodes["vs"]
                binding.append(Margin(name, corner, load, value, constraints[name].margin(value)))
    settling = settling_time(design, limits) * 1e6
    binding.append(Margin("settling_bound", SETTLING_CORNER, "none", settling,
                          constraints["settling_bound"].margin(settling)))
    return binding, stretch


@dataclass
class Refiner:
    """Evaluations of the second stage, cached by size, through a pool of corner sessions."""

    start: Design
    variables: list
    rows: dict
    corners: list
    limits: object
    pool: object
    cache: dict = field(default_factory=dict)
    history: list = field(default_factory=list)
    failures: int = 0

    def evaluate(self, design: Design) -> Evaluation:
        name = size.key(design, self.variables)
        if name in self.cache:
            return self.cache[name]
        jobs = [("all", corner.name, design) for corner in self.corners] + [("area", self.corners[0].name, design)]
        found = Evaluation(design)
        for job, result in zip(jobs, self.pool.run(jobs)):
            if isinstance(result, CandidateError):
                found.failure = found.failure or str(result)
            elif job[0] == "area":
                found.area_um2 = result
            else:
                found.figures[job[1]], found.nodes[job[1]] = result
        if found.failure:
            self.failures += 1
        self.cache[name] = found
        return found

    def value(self, evaluation: Evaluation) -> float:
        if evaluation.failure:
            return FAILED
        return score(*margins(evaluation, self.rows, self.limits))

    def cost(self, unit) -> float:
        values = [variable.low + float(np.clip(share, 0.0, 1.0)) * (variable.high - variable.low)
                  for variable, share in zip(self.variables, unit)]
        design = size.apply(self.start, self.variables, values)
        found = self.value(self.evaluate(design))
        self.history.append((found, design))
        return -found


def refine(start: Design, first: Design, variables, rows, corners, limits, pool, evaluations: int,
           progress=None) -> tuple[Refiner, float, Design]:
    """Powell's method from the first stage's best, in the unit box of the bounds, for a fixed count."""
    refiner = Refiner(start, variables, rows, corners, limits, pool)
    low = np.array([variable.low for variable in variables])
    high = np.array([variable.high for variable in variables])
    origin = np.clip((size.vector(first, variables) - low) / (high - low), 0.0, 1.0)

    def cost(unit):
        if len(refiner.history) >= evaluations:
            raise _Spent()
        found = refiner.cost(unit)
        if progress:
            best = max(value for value, _ in refiner.history)
            progress(f"refine: {len(refiner.history)} of {evaluations} evaluations, best score {best:.4f}")
        return found

    try:
        minimize(cost, origin, method="Powell", bounds=[(0.0, 1.0)] * len(variables),
                 options={"maxfev": evaluations, "xtol": 1e-3, "ftol": 1e-4})
    except _Spent:
        pass
    best_score, best = max(refiner.history, key=lambda item: item[0])
    if not math.isfinite(best_score):
        raise SizingError("the local search found no design it could score")
    return refiner, best_score, best


def report(refiner: Refiner, score: float, best: Design, first_score: float, command: str) -> list[str]:
    """Lines of the sizing report's second-stage section."""
    binding, stretch = margins(refiner.evaluate(best), refiner.rows, refiner.limits)
    start_binding, start_stretch = margins(refiner.evaluate(refiner.start), refiner.rows, refiner.limits)
    worst = worst_by_row(binding + stretch)
    before = worst_by_row(start_binding + start_stretch)
    lines = ["Second stage", "------------", "",
             f"Powell's method from the first stage's best candidate, in the sessions at "
             f"{', '.join(corner.name for corner in refiner.corners)} with every bench at both loads and the "
             f"parasitic estimate. {len(refiner.history)} evaluations, {refiner.failures} failed. Score of the "
             f"result {score:.4f}, of the first stage's best in the same sessions {first_score:.4f}.", ""]
    cells = [["Row", "Start", "Sized", "Sized at", "Margin"]]
    for name, margin in worst.items():
        cells.append([name, f"{before[name].value:.4g}" if name in before else "not run", f"{margin.value:.4g}",
                      f"{margin.corner} {margin.load}", f"{margin.margin * 100:.1f}%"])
    lines += simple_table(cells)
    lines += ["", "The sized design's sizes:", ""]
    lines += simple_table([["Size", "Start", "Sized"]] + [
        [variable.name, f"{old:g}", f"{new:g}"] for variable, old, new in
        zip(refiner.variables, size.vector(refiner.start, refiner.variables), size.vector(best, refiner.variables))])
    return lines + [""]


def result_text(refiner: Refiner, score: float, best: Design, command: str) -> str:
    """The local search's scores in order and its best sizes, as TOML."""
    lines = [f"# generated by sibrailsizer ({command}), do not edit", "",
             f"scores = [{', '.join(repr(float(value)) for value, _ in refiner.history)}]",
             f"failures = {refiner.failures}", f"score = {float(score)!r}", "", "[best]"]
    lines += [f'"{variable.name}" = {float(value)!r}'
              for variable, value in zip(refiner.variables, size.vector(best, refiner.variables))]
    return "\n".join(lines) + "\n"


def short_case(folder: Path, command: str, evaluations: int = 3) -> str:
    """Three evaluations of the local search from the start design at ss_125 and ff_125, on two workers."""
    root = Path(__file__).resolve().parents[1]
    limits = root / "signoff" / "sib_ldo.limits.toml"
    start = design_module.load(root / "designs" / "start.toml")
    corners = [kit.corner(limits, name) for name in size.REFIT_CORNERS]
    variables = size.bounds(root / "designs" / "bounds.toml", start)
    rows = {row.name: row for row in spec.rows(limits)}
    pool = size.Pool(start, corners, folder, 2)
    try:
        refiner, found, best = refine(start, start, variables, rows, corners, limits, pool, evaluations)
    finally:
        pool.close()
    return result_text(refiner, found, best, command)
