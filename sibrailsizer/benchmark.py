"""make bench: the same evaluations through the sessions and through one ngspice run for each analysis."""

from __future__ import annotations

import dataclasses
import math
import multiprocessing
import os
import resource
import time
from pathlib import Path

import numpy as np

from . import benches, kit, models, netlist, session, spice
from .design import GRID, Capacitor, Design, Resistor, Transistor

SEED = 1
SPREAD = 1.25


def _snap(value: float) -> float:
    return max(round(value / GRID) * GRID, GRID)


def candidates(design: Design, count: int, seed: int = SEED) -> list[Design]:
    """The design and count - 1 neighbours, every continuous size scaled by up to SPREAD either way."""
    generator = np.random.default_rng(seed)

    def scale() -> float:
        return float(SPREAD ** generator.uniform(-1.0, 1.0))

    found = [design]
    while len(found) < count:
        changes = {}
        for part in ("ladder_unit", "tail", "c_ref", "pair", "mirror", "pass_device", "c_gate", "c_c", "r_z",
                     "c_out", "r_b"):
            value = getattr(design, part)
            if value is None:
                continue
            if isinstance(value, Transistor):
                finger = _snap(value.finger_width * scale())
                changes[part] = dataclasses.replace(value, width=round(finger * value.fingers, 6),
                                                    length=max(_snap(value.length * scale()), 0.15))
            elif isinstance(value, Capacitor):
                side = _snap(value.width * scale())
                changes[part] = dataclasses.replace(value, width=side, length=side)
            elif isinstance(value, Resistor):
                changes[part] = dataclasses.replace(value, length=_snap(value.length * scale()))
        found.append(dataclasses.replace(design, **changes))
    return found


def plain_deck(design: Design, corner: kit.Corner, name: str, load: str) -> str:
    header = [*models.lines(corner.process, corner.res, corner.cap, corner.temp, design.kit),
              f".param vdd={corner.vdd:g}", f".param iload={session.LOADS[0] if load == session.STEP else load}",
              netlist.write(design, "a make bench candidate")]
    return benches.assemble(name, header, design.name)


def _plain(job):
    design, corner, name, load, folder = job
    try:
        return spice.run(plain_deck(design, corner, name, load), folder, list(session.FIGURES[name]), name)
    except spice.SpiceError as error:
        return error


def _sessions(job):
    designs, corner, folder = job
    return session.evaluate_all(designs, corner, folder)


def _measured(work, jobs, workers):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.monotonic()
    pool = multiprocessing.Pool(workers)
    results = pool.map(work, jobs, chunksize=1)
    pool.close()
    pool.join()
    wall = time.monotonic() - began
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return results, wall, cpu


# the first stage's work on one candidate, before and after the sweeps and the trim cell

def _cpu(sessions) -> float:
    """CPU seconds of this process and of every ngspice that the sessions hold."""
    used = resource.getrusage(resource.RUSAGE_SELF)
    total = used.ru_utime + used.ru_stime
    tick = os.sysconf("SC_CLK_TCK")
    for item in sessions:
        for process in item.processes.values():
            fields = Path(f"/proc/{process.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
            total += (int(fields[11]) + int(fields[12])) / tick
    return total


def _timed(designs, sessions, evaluate) -> float:
    """CPU seconds for each candidate after the first, which starts every session and is not counted."""
    evaluate(designs[0])
    began = _cpu(sessions)
    for design in designs[1:]:
        evaluate(design)
    return (_cpu(sessions) - began) / (len(designs) - 1)


def _before(job):
    """Today's first stage on sib_ldo alone: an op at each load, every finger its own instance."""
    from . import equations
    designs, corners, folder = job
    hertz = equations.frequencies()
    sessions = {corner.name: session.Session(designs[0], corner, folder / corner.name, names=(), merged=False)
                for corner in corners}
    noise = [session.Session(designs[0], corner, folder / "noise", names=("noise",), merged=False)
             for corner in corners if corner.name == "ss_125"]

    def evaluate(design):
        for corner in corners:
            light = sessions[corner.name].operating_point(design, 0.0)

            # that stage reset the circuit for the second load too, so the session forgets its candidate
            sessions[corner.name].loaded.clear()
            heavy = sessions[corner.name].operating_point(design, 200e-6)
            for point in (light, heavy):
                equations.margins(hertz, equations.loop_gain(design, point, corner, hertz))
            equations.undershoot_estimate(design, light, heavy, corner)
        for item in noise:
            item.run(design, "noise", "0")

    try:
        return _timed(designs, [*sessions.values(), *noise], evaluate)
    finally:
        for item in [*sessions.values(), *noise]:
            item.close()


def _after(job):
    """Both cells: one sweep of each after one reset, the trim loop at both codes, and both noise runs."""
    from . import equations
    designs, corners, folder = job
    hertz = equations.frequencies()
    cells = [designs[0].name, netlist.trim_cell(designs[0])]
    sessions = {(corner.name, cell): session.Session(designs[0], corner, folder / corner.name / cell, names=(),
                                                     cell=cell)
                for corner in corners for cell in cells}
    noise = [session.Session(designs[0], corner, folder / "noise" / cell, names=(name,), cell=cell)
             for corner in corners if corner.name == "ss_125" for cell, name in zip(cells, ("noise", "trim_noise"))]

    def evaluate(design):
        for corner in corners:
            light, heavy = sessions[(corner.name, cells[0])].sweep(design)
            for point in (light, heavy):
                equations.margins(hertz, equations.loop_gain(design, point, corner, hertz))
            equations.undershoot_estimate(design, light, heavy, corner)
            for point in sessions[(corner.name, cells[1])].sweep(design):
                equations.margins(hertz, equations.trim_loop_gain(design, point, corner, hertz))
        if noise:
            noise[0].run(design, "noise", "0")
            noise[1].run(design, "trim_noise", "0", 15)

    try:
        return _timed(designs, [*sessions.values(), *noise], evaluate)
    finally:
        for item in [*sessions.values(), *noise]:
            item.close()


def first_stage(design: Design, corners: list[kit.Corner], count: int, folder: Path) -> str:
    """CPU seconds for each first-stage candidate at the given corners, before and after, one process each.

    The first candidate starts every session and is left out, so the figure is the cost of one more candidate:
    this process's CPU time and that of the ngspice processes its sessions hold.
    """
    if count < 2:
        raise ValueError("the first-stage benchmark needs at least two candidates, one of them to start the sessions")
    designs = candidates(design, count)
    lines = [f"make bench, first stage: {count - 1} candidates counted (one more starts the sessions) at "
             f"{len(corners)} corners ({', '.join(corner.name for corner in corners)})"]
    found = []
    context = multiprocessing.get_context("fork")
    for name, work in (("before (sib_ldo alone, an op at each load, every finger an instance)", _before),
                       ("after (sib_ldo and sib_ldo_trim, one sweep of each, merged fingers)", _after)):
        with context.Pool(1) as pool:
            cpu = pool.apply(work, ((designs, corners, Path(folder) / name.split()[0]),))
        found.append(cpu)
        lines.append(f"  {name}: {cpu:.2f} s of CPU for each candidate")
    lines.append(f"  after / before: {found[1] / found[0]:.2f}")
    return "\n".join(lines)


def compare(plain_jobs, plain, session_jobs, outcomes, designs) -> list[str]:
    """The sessions' figures against the plain decks' with the tolerances of session.TOLERANCES.

    A run that failed on either side is counted apart, never as agreeing.
    """
    found = {}
    for (share_designs, corner, _), outcome in zip(session_jobs, outcomes):
        for candidate, result in zip(share_designs, outcome.results):
            found[(designs.index(candidate), corner.name)] = result
    compared = 0
    unmatched = 0
    far = []
    closest = {}
    for (candidate, corner, name, load, _), result in zip(plain_jobs, plain):
        index = designs.index(candidate)
        figures = found.get((index, corner.name))
        if isinstance(result, Exception) or not isinstance(figures, dict) or (name, load) not in figures:
            unmatched += 1
            continue
        where = f"{corner.name} candidate {index} {name} {load}"
        for figure, value in result.items():
            share = session.closeness(figure, value, figures[(name, load)].get(figure, math.nan))
            if share > closest.get(figure, (-1.0, ""))[0]:
                closest[figure] = (share, where)
        far += session.departures(result, figures[(name, load)], where)
        compared += len(result)
    lines = [f"  sessions against the plain decks: {compared} figures compared, {len(far)} outside the tolerances, "
             f"{unmatched} runs without figures on one side"]
    lines += [f"    {text}" for _, text in sorted(far, reverse=True)[:10]]
    lines += [f"    largest {figure}: {share:.3f} of its tolerance at {where}"
              for figure, (share, where) in sorted(closest.items())]
    return lines


def run(design: Design, corners: list[kit.Corner], count: int, folder: Path, workers: int | None = None) -> str:
    from .sim import cores
    workers = workers or cores()
    designs = candidates(design, count)
    folder = Path(folder)

    plain_jobs = [(candidate, corner, name, load, folder / "plain" / f"{corner.name}_{index}_{name}_{load}")
                  for index, candidate in enumerate(designs) for corner in corners
                  for name, load in session.plan()]
    plain, plain_wall, plain_cpu = _measured(_plain, plain_jobs, workers)

    # every worker gets a session of its own on a share of the candidates
    shares = max(1, workers // len(corners))
    session_jobs = [(designs[share::shares], corner, folder / "sessions" / f"{corner.name}_{share}")
                    for corner in corners for share in range(shares)]
    outcomes, session_wall, session_cpu = _measured(_sessions, session_jobs, workers)

    agreement = compare(plain_jobs, plain, session_jobs, outcomes, designs)

    plain_failed = sum(isinstance(result, Exception) for result in plain)
    session_failed = sum(isinstance(result, Exception) for outcome in outcomes for result in outcome.results)
    restarts = sum(outcome.restarts for outcome in outcomes)
    evaluations = len(designs) * len(corners)
    runs = len(plain_jobs)
    lines = [f"make bench: {len(designs)} candidates at {len(corners)} corners ({', '.join(c.name for c in corners)}), "
             f"{len(session.plan())} bench runs each, {evaluations * len(session.plan())} analyses on each side, "
             f"{workers} workers",
             f"  one ngspice -b for each analysis: {runs} runs, {plain_failed} failed, wall {plain_wall:.1f} s, "
             f"cpu {plain_cpu:.1f} s",
             f"  sessions: {len(session_jobs)} sessions, {session_failed} candidates failed, {restarts} restarts, "
             f"wall {session_wall:.1f} s, cpu {session_cpu:.1f} s",
             f"  ratio plain / sessions: wall {plain_wall / session_wall:.2f}, cpu {plain_cpu / session_cpu:.2f}",
             *agreement]
    return "\n".join(lines)
