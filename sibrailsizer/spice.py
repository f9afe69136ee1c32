"""Batch ngspice runs and the figures their decks print."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT = 300


class SpiceError(RuntimeError):
    pass


def run(deck: str, folder: Path, figures: list[str], name: str = "deck") -> dict[str, float]:
    """Figures printed as 'name = number' by one ngspice -b run of the deck, written to folder as name.sp."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    asked = ", ".join(figures)
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError(f"{path}: ngspice is not on PATH, so {asked} can't be measured")

    try:
        result = subprocess.run([program, "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice ran past {TIMEOUT} s before printing {asked}") from None
    log = path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {result.returncode} while measuring {asked}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*error\b", line, re.I):
            raise SpiceError(f"{path}: ngspice said '{line.strip()}' while measuring {asked}, see {log}")

    found = {}
    for figure in figures:
        values = []
        for text in re.findall(rf"^\s*{re.escape(figure)}\s*=(.*)$", result.stdout, re.M):
            try:
                values.append(float(text))
            except ValueError:
                raise SpiceError(f"{path}: {figure} = {text.strip()} is not a number, see {log}") from None
        if not values:
            raise SpiceError(f"{path}: {figure} was not printed, see {log}")
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}: {figure} was printed as {values}, not a finite number, see {log}")

        # meas prints seven digits and print six, so a figure shown by both can differ in the last one
        if max(values) - min(values) > 1e-5 * max(abs(value) for value in values):
            raise SpiceError(f"{path}: {figure} was printed with different values {values}, see {log}")
        found[figure] = values[-1]
    return found
