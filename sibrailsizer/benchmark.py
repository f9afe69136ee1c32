"""make bench: the same evaluations through the sessions and through one ngspice run for each analysis."""

from __future__ import annotations

import dataclasses
import multiprocessing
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
             f"  ratio plain / sessions: wall {plain_wall / session_wall:.2f}, cpu {plain_cpu / session_cpu:.2f}"]
    return "\n".join(lines)
