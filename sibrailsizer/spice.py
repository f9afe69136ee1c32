"""ngspice runs and the figures their decks print."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT = 300

# ngspice built with OpenMP runs two threads unless told otherwise, and OMP_NUM_THREADS does not reach it
SETTINGS = "set num_threads=1\nset rndseed=1\n"

# Runs that repeat signoff's figures on its extracted netlists take its HSPICE compatibility too; without it a phase
# margin read 0.05 deg off. The sessions keep SETTINGS, because with it their merged fingers (m=) moved VS by 56 uV
# against separate fingers.
SIGNOFF_SETTINGS = SETTINGS + "set ngbehavior=hsa\nset ng_nomodcheck\n"

ERROR_LINE = re.compile(r"\s*error\b", re.I)
PRINTED = re.compile(r"^\s*([^\s=]+)\s*=(.*)$", re.M)


class SpiceError(RuntimeError):
    pass


def prepare(folder: Path, settings: str = SETTINGS) -> None:
    """Write the run folder's .spiceinit, which ngspice reads from its working folder."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text(settings)


def error_line(text: str) -> str | None:
    for line in text.splitlines():
        if ERROR_LINE.match(line):
            return line.strip()
    return None


def figures_in(text: str, figures: list[str], where: str, optional: tuple[str, ...] = ()) -> dict[str, float]:
    """Figures printed as 'name = number' in ngspice's output; optional ones may be absent."""
    printed: dict[str, list[str]] = {}
    for name, value in PRINTED.findall(text):
        printed.setdefault(name, []).append(value)

    found = {}
    for figure in list(figures) + list(optional):
        values = []
        for value in printed.get(figure, []):
            try:
                values.append(float(value))
            except ValueError:
                raise SpiceError(f"{where}: {figure} = {value.strip()} is not a number") from None
        if not values:
            if figure in optional:
                continue
            raise SpiceError(f"{where}: {figure} was not printed")
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{where}: {figure} was printed as {values}, not a finite number")

        # meas prints seven digits and print six, so a figure shown by both can differ in the last one
        if max(values) - min(values) > 1e-5 * max(abs(value) for value in values):
            raise SpiceError(f"{where}: {figure} was printed with different values {values}")
        found[figure] = values[-1]
    return found


def run(deck: str, folder: Path, figures: list[str], name: str = "deck") -> dict[str, float]:
    """Figures printed as 'name = number' by one ngspice -b run of the deck, written to folder as name.sp."""
    prepare(folder)
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    asked = ", ".join(figures)
    if shutil.which("ngspice") is None:
        raise SpiceError(f"{path}: ngspice is not on PATH, so {asked} can't be measured")

    try:
        result = subprocess.run([shutil.which("ngspice"), "-b", path.name], cwd=path.parent, capture_output=True,
                                text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice ran past {TIMEOUT} s before printing {asked}") from None
    log = path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {result.returncode} while measuring {asked}, see {log}")
    said = error_line(result.stdout + result.stderr)
    if said:
        raise SpiceError(f"{path}: ngspice said '{said}' while measuring {asked}, see {log}")
    try:
        return figures_in(result.stdout, figures, str(path))
    except SpiceError as error:
        raise SpiceError(f"{error}, see {log}") from None


def read_raw(path: Path) -> dict[str, list[float]]:
    """Every vector of an ASCII raw file from ngspice's write, by name, for a real analysis."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith(("Variables:", "Values:")):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise SpiceError(f"{path}: no Variables section")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: the header gives no count of variables and points") from None
    if header.get("Flags") != "real":
        raise SpiceError(f"{path}: flags {header.get('Flags')!r}, only real data is read")

    names = []
    for line in lines[number + 1:number + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise SpiceError(f"{path}: garbled variable line {line!r}")
        names.append(words[1])
    rest = lines[number + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise SpiceError(f"{path}: no Values section after {count} variables")
    values = [word for line in rest[1:] for word in line.split()]
    if len(values) != points * (count + 1):
        raise SpiceError(f"{path}: {len(values)} words of values, not {points} points of {count} variables")
    found = {name: [] for name in names}
    for point in range(points):
        row = values[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise SpiceError(f"{path}: point {point} is numbered {row[0]}")
        for name, word in zip(names, row[1:]):
            try:
                value = float(word)
            except ValueError:
                raise SpiceError(f"{path}: {name} at point {point} is {word!r}, not a number") from None
            if not math.isfinite(value):
                raise SpiceError(f"{path}: {name} at point {point} is {word}")
            found[name].append(value)
    return found
