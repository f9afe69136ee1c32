"""Datasheet of sib_ldo and sib_ldo_trim from the figures and logs of one signoff run, and its freshness check."""

from __future__ import annotations

import csv
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, netlist, spec
from .design import DesignError

TYPICAL = "tt_27"
CODE_CORNERS = ("tt_27", "ss_125", "ff_m40")
CODES = 16
HEADER = ("row", "where", "value", "unit", "netlist")
CELL_FIGURES = ("area_um2", "width_um", "height_um")

# Every printed figure goes through figure() or percent(), so the datasheet and its check round alike.
DECIMALS = {"V": 4, "mV": 2, "uA": 2, "uV": 2, "deg": 2, "us": 2, "dB": 2, "um": 2, "um2": 0, "LSB": 4, "": 0}
PERCENT_DECIMALS = 1

PINS = {
    "VDD_1V8": ("supply", "1.8 V input supply"),
    "VDD_1V2": ("output", "Regulated output, drain of the pass device"),
    "LPI": ("input", "Feedback input, tied to VDD_1V2 outside the cell for 1.2 V out"),
    "SENSE": ("input", "Top of the DAC string, must be tied to VDD_1V2 outside the cell"),
    "CODE3": ("input", "Trim code bit 3 (MSB), at 0 V or VDD_1V8"),
    "CODE2": ("input", "Trim code bit 2, at 0 V or VDD_1V8"),
    "CODE1": ("input", "Trim code bit 1, at 0 V or VDD_1V8"),
    "CODE0": ("input", "Trim code bit 0 (LSB), at 0 V or VDD_1V8"),
    "VSS": ("ground", "Ground, substrate and every p-tap"),
}

SPEC_HEADER = ("Row", "Description", "Min", "Typ", "Max", "Unit", "Limit", "Worst at", "Margin", "Margin (%)",
               "Status")


class DatasheetError(ValueError):
    """A run, limits file or datasheet that can't give a true datasheet."""


# printed precision

def figure(value: float, unit: str) -> str:
    if unit not in DECIMALS:
        raise DatasheetError(f"no printed precision for the unit {unit!r}")
    if not math.isfinite(value):
        raise DatasheetError(f"{value!r} is not a finite figure")
    return _unsigned_zero(f"{value:.{DECIMALS[unit]}f}")


def percent(value: float) -> str:
    if not math.isfinite(value):
        raise DatasheetError(f"{value!r} is not a finite percentage")
    return _unsigned_zero(f"{value:.{PERCENT_DECIMALS}f}")


def _unsigned_zero(text: str) -> str:
    return text[1:] if text.startswith("-") and not text.strip("-0.") else text


# signoff's values

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _number(text: str, what: str) -> float:
    if not _NUMBER.fullmatch(text):
        raise DatasheetError(f"{what} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{what} is not finite")
    return value


@dataclass(frozen=True)
class Point:
    where: str
    value: float
    unit: str


def read_values(path: str | Path) -> dict[str, list[Point]]:
    """Every line of signoff's spec/values.csv by row, in the file's order; any line that can't be read fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror or error}") from None
    if not lines or next(csv.reader([lines[0]])) != list(HEADER):
        raise DatasheetError(f"{path}: line 1 is not the header {','.join(HEADER)}")

    found: dict[str, list[Point]] = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = next(csv.reader([line]), [])
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not {len(HEADER)}: {line!r}")
        name, where, text, unit, source = fields
        if not name or not where:
            raise DatasheetError(f"{path}: line {number} names no row or point: {line!r}")
        value = _number(text, f"{path}: line {number}: value {text!r} of {name}")
        if source != "layout":
            raise DatasheetError(f"{path}: line {number}: {name} comes from the {source!r} netlist, not the layout")
        points = found.setdefault(name, [])
        if points and points[0].unit != unit:
            raise DatasheetError(f"{path}: line {number}: {name} in {unit!r}, earlier lines in {points[0].unit!r}")
        points.append(Point(where, value, unit))
    return found


# limits

@dataclass(frozen=True)
class Entry:
    row: spec.Row
    about: str
    conditions: int
    statistic: str


@dataclass(frozen=True)
class Limits:
    path: Path
    corners: tuple[kit.Corner, ...]
    entries: tuple[Entry, ...]

    def corner_names(self) -> tuple[str, ...]:
        return tuple(corner.name for corner in self.corners)

    def entry(self, name: str) -> Entry:
        for entry in self.entries:
            if entry.row.name == name:
                return entry
        raise DatasheetError(f"{self.path}: no row {name}")


def read_limits(path: str | Path) -> Limits:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None

    try:
        corners = kit.corners(path)
    except (DesignError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: a corner can't be read ({error})") from None
    names = [corner.name for corner in corners]
    for needed in (TYPICAL, *CODE_CORNERS):
        if needed not in names:
            raise DatasheetError(f"{path}: no corner {needed}")

    entries = []
    for row, raw in zip(spec.rows(path), data["spec"]):
        conditions = 1
        for values in raw.get("at", {}).values():
            conditions *= len(values) if isinstance(values, list) else 1
        entries.append(Entry(row, str(raw.get("about", "")), conditions, str(raw.get("statistic", ""))))
    return Limits(path, tuple(corners), tuple(entries))


# one row over its points

def margin(row: spec.Row, value: float) -> tuple[float, float]:
    """Distance from the value to the nearer limit in the row's unit, negative when it misses, and that limit."""
    sides = []
    if row.minimum is not None:
        sides.append((value - row.minimum, row.minimum))
    if row.maximum is not None:
        sides.append((row.maximum - value, row.maximum))
    return min(sides, key=lambda side: side[0])


def margin_percent(row: spec.Row, value: float) -> float:
    distance, limit = margin(row, value)
    if limit == 0:
        raise DatasheetError(f"row {row.name}: a margin in percent of a zero limit has no meaning")
    return 100 * distance / abs(limit)


def worst(row: spec.Row, points: list[Point]) -> Point:
    """The point nearest its limit, or furthest past it; the first of equals."""
    if not points:
        raise DatasheetError(f"row {row.name}: no values")
    found = points[0]
    for point in points[1:]:
        if margin(row, point.value)[0] < margin(row, found.value)[0]:
            found = point
    return found


def corner_of(where: str, names: tuple[str, ...]) -> str | None:
    token = re.split(r"[ ,]", where, maxsplit=1)[0]
    return token if token in names else None


@dataclass(frozen=True)
class Summary:
    entry: Entry
    least: float
    typical: float
    greatest: float
    worst: Point
    met: bool
    several_typical: bool


def _check_points(entry: Entry, points: list[Point], names: tuple[str, ...]) -> None:
    row = entry.row
    corners = [corner_of(point.where, names) for point in points]
    if row.figure in CELL_FIGURES:
        if len(points) != 1 or corners[0] is not None:
            raise DatasheetError(f"row {row.name}: {len(points)} values where a cell figure has one")
        return
    if None in corners:
        raise DatasheetError(f"row {row.name}: {points[corners.index(None)].where!r} names no corner of the limits")
    if row.samples:
        if entry.statistic != "3sigma":
            raise DatasheetError(f"row {row.name}: samples with statistic {entry.statistic!r}, where the datasheet "
                                 "reads the two ends of mean +/- 3 sigma")
        wheres = [point.where for point in points]
        if set(corners) != {TYPICAL} or len(set(wheres)) != entry.conditions:
            raise DatasheetError(f"row {row.name}: {len(points)} values are not both statistic ends at "
                                 f"{entry.conditions} conditions of {TYPICAL}")
        for where in set(wheres):
            if wheres.count(where) != 2:
                raise DatasheetError(f"row {row.name}: {wheres.count(where)} values at {where!r}, not 2")
        return
    for name in names:
        count = corners.count(name)
        if count != entry.conditions:
            raise DatasheetError(f"row {row.name}: {count} values at {name}, not {entry.conditions}")
    if len({point.where for point in points}) != len(points):
        raise DatasheetError(f"row {row.name}: a point is given twice")


def summarize(entry: Entry, points: list[Point], names: tuple[str, ...]) -> Summary:
    row = entry.row
    _check_points(entry, points, names)
    values = [point.value for point in points]
    met = all(row.met(value) for value in values)
    found = worst(row, points)

    # typical: the tt_27 value, or the mean for a statistic row, nearest its limit where there are several
    if row.figure in CELL_FIGURES:
        typical = [values[0]]
    elif row.samples:
        pairs: dict[str, list[float]] = {}
        for point in points:
            pairs.setdefault(point.where, []).append(point.value)
        typical = [sum(pair) / 2 for pair in pairs.values()]
    else:
        typical = [point.value for point in points if corner_of(point.where, names) == TYPICAL]
    nearest = worst(row, [Point("", value, row.unit) for value in typical]).value
    return Summary(entry, min(values), nearest, max(values), found, met, len(typical) > 1)


@dataclass(frozen=True)
class Open:
    """A row that signoff could not measure and the pending list holds, with the list's reason."""
    entry: Entry
    reason: str


def open_rows(report: dict, path: Path) -> dict[str, str]:
    """The rows of signoff's spec check that failed and stand on the pending list, with their reasons."""
    items = report.get("checks", {}).get("spec", {}).get("items") if isinstance(report.get("checks"), dict) else None
    if not isinstance(items, list):
        raise DatasheetError(f"{path}: no items of the spec check")
    found = {}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise DatasheetError(f"{path}: a spec item can't be read: {item!r}")
        if item.get("status") == "fail" and isinstance(item.get("pending"), str):
            found[item["name"]] = item["pending"]
    return found


def limit_text(row: spec.Row) -> str:
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}"
    return f"at most {row.maximum:g}"


def status(summary: Summary) -> str:
    text = "met" if summary.met else "missed"
    return f"{text} (stretch)" if summary.entry.row.stretch else text


def spec_cells(summary: Summary | Open) -> list[str]:
    row = summary.entry.row
    unit = row.unit
    if isinstance(summary, Open):
        return [row.name, summary.entry.about, "", "", "", unit, limit_text(row), "", "", "",
                f"open: {summary.reason}"]
    distance = margin(row, summary.worst.value)[0]
    return [row.name, summary.entry.about, figure(summary.least, unit), figure(summary.typical, unit),
            figure(summary.greatest, unit), unit, limit_text(row), summary.worst.where, figure(distance, unit),
            percent(margin_percent(row, summary.worst.value)), status(summary)]


def summaries(limits: Limits, values: dict[str, list[Point]], pending: dict[str, str] | None = None
              ) -> list[Summary | Open]:
    """Each row over its points. A row without values passes only as open, where signoff failed it as pending, and
    a pending row that was measured is summarized like any other, as missed."""
    pending = pending or {}
    known = {entry.row.name for entry in limits.entries}
    for name in values:
        if name not in known:
            raise DatasheetError(f"values row {name} is not a row of {limits.path}")
    found = []
    for entry in limits.entries:
        points = values.get(entry.row.name)
        if not points and entry.row.name in pending:
            found.append(Open(entry, pending[entry.row.name]))
            continue
        if not points:
            raise DatasheetError(f"row {entry.row.name} of {limits.path} has no values")
        if points[0].unit != entry.row.unit:
            raise DatasheetError(f"row {entry.row.name}: values in {points[0].unit!r}, limits in {entry.row.unit!r}")
        found.append(summarize(entry, points, limits.corner_names()))
    return found


# trim codes

def dnl(outputs: list[float]) -> list[float]:
    """End-point DNL of each step: LSB = (V15 - V0) / 15, DNL(c) = (V(c+1) - V(c)) / LSB - 1."""
    if len(outputs) < 2:
        raise DatasheetError(f"{len(outputs)} codes give no step")
    lsb = (outputs[-1] - outputs[0]) / (len(outputs) - 1)
    if lsb == 0:
        raise DatasheetError("the first and the last code give the same output, so there is no LSB")
    return [(high - low) / lsb - 1 for low, high in zip(outputs, outputs[1:])]


_CODE_LINE = re.compile(r"^vout_code(\d+) = (\S+)\s*$")


def read_codes(log: str | Path) -> list[float]:
    """vout_code0 to vout_code15 as trim_linearity prints them."""
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise DatasheetError(f"{log}: {error.strerror or error}") from None
    found: dict[int, float] = {}
    for line in text.splitlines():
        if not line.startswith("vout_code"):
            continue
        matched = _CODE_LINE.match(line)
        if not matched:
            raise DatasheetError(f"{log}: can't read {line!r}")
        code = int(matched.group(1))
        value = _number(matched.group(2), f"{log}: {line!r}")
        if code in found or code >= CODES:
            raise DatasheetError(f"{log}: {line!r} repeats a code or is past code {CODES - 1}")
        found[code] = value
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise DatasheetError(f"{log}: no output for code {missing[0]}")
    return [found[code] for code in range(CODES)]


def linearity(run: Path, limits: Limits, values: dict[str, list[Point]]) -> dict[str, list[float]]:
    """Each corner's sixteen outputs, once its largest |DNL| and monotonicity agree with the run's rows."""
    dnl_row = limits.entry("trim_dnl").row
    monotonic_row = limits.entry("trim_monotonic").row
    found = {}
    for corner in limits.corner_names():
        outputs = read_codes(run / "spec" / dnl_row.bench / corner / "run.log")
        steps = dnl(outputs)
        checks = ((dnl_row, max(abs(step) for step in steps)),
                  (monotonic_row, 1.0 if all(high > low for low, high in zip(outputs, outputs[1:])) else 0.0))
        for row, computed in checks:
            given = [point.value for point in values.get(row.name, []) if point.where == corner]
            if len(given) != 1:
                raise DatasheetError(f"row {row.name}: {len(given)} values at {corner}, not 1")
            if figure(computed, row.unit) != figure(given[0], row.unit):
                raise DatasheetError(f"{row.name} at {corner}: the logged codes give {figure(computed, row.unit)}, "
                                     f"values.csv {figure(given[0], row.unit)}")
        found[corner] = outputs
    return found


def code_cells(outputs: dict[str, list[float]]) -> tuple[list[str], list[list[str]]]:
    header = ["Code", *(f"{corner} (V)" for corner in CODE_CORNERS),
              *(f"DNL at {corner} (LSB)" for corner in CODE_CORNERS)]
    steps = {corner: dnl(outputs[corner]) for corner in CODE_CORNERS}
    rows = []
    for code in range(CODES):
        rows.append([str(code), *(figure(outputs[corner][code], "V") for corner in CODE_CORNERS),
                     *(figure(steps[corner][code], "LSB") if code < CODES - 1 else "" for corner in CODE_CORNERS)])
    return header, rows


# Monte Carlo samples

_VOUT_LINE = re.compile(r"^vout = (\S+)\s*$")


def read_vout(log: Path) -> float:
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{log}: {error.strerror or error}") from None
    found = [line for line in lines if line.startswith("vout =")]
    matched = _VOUT_LINE.match(found[0]) if len(found) == 1 else None
    if not matched:
        raise DatasheetError(f"{log}: {len(found)} vout lines, not one that can be read")
    return _number(matched.group(1), f"{log}: {found[0]!r}")


@dataclass(frozen=True)
class Samples:
    load: str
    values: tuple[float, ...]
    mean: float
    sigma: float


def samples(run: Path, limits: Limits, values: dict[str, list[Point]]) -> list[Samples]:
    """vout of every mismatch sample of vout_mc at each load, checked against the run's count and 3 sigma ends."""
    entry = limits.entry("vout_mc")
    row = entry.row
    folder = run / "spec" / row.bench
    found = []
    for load in row.loads:
        where = [point for point in values.get(row.name, []) if point.where.startswith(f"{TYPICAL} iload={load},")]
        counts = [re.search(r"of (\d+) samples", point.where) for point in where]
        if len(where) != 2 or {int(count.group(1)) if count else None for count in counts} != {row.samples}:
            raise DatasheetError(f"{row.name} at iload={load}: values.csv does not give both ends of "
                                 f"{row.samples} samples")
        pattern = re.compile(rf"^{re.escape(TYPICAL)}_iload_{re.escape(load)}_sample_(\d+)$")
        try:
            numbers = sorted(int(matched.group(1)) for matched in map(pattern.match, os.listdir(folder)) if matched)
        except OSError as error:
            raise DatasheetError(f"{folder}: {error.strerror or error}") from None
        if numbers != list(range(1, row.samples + 1)):
            raise DatasheetError(f"{folder}: {len(numbers)} samples at iload={load}, the run claims {row.samples}")
        vout = tuple(read_vout(folder / f"{TYPICAL}_iload_{load}_sample_{number}" / "run.log") for number in numbers)

        mean = sum(vout) / len(vout)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in vout) / (len(vout) - 1))
        ends = sorted(point.value for point in where)
        for given, computed in zip(ends, (mean - 3 * sigma, mean + 3 * sigma)):
            if figure(given, row.unit) != figure(computed, row.unit):
                raise DatasheetError(f"{row.name} at iload={load}: the sample logs give {figure(computed, row.unit)}, "
                                     f"values.csv {figure(given, row.unit)}")
        found.append(Samples(load, vout, mean, sigma))
    return found


# tables

def cell_of(name: str) -> str:
    return "sib_ldo_trim" if name.startswith("trim_") else "sib_ldo"


def spec_heading(cell: str) -> str:
    return f"## Specification of {cell}"


CODE_HEADING = "## Output at each trim code"


def tables(run: str | Path, limits: Limits) -> tuple[dict, list[Summary], dict[str, list[float]], dict]:
    """The checked tables by heading (header and rows), with the summaries, code outputs and values behind them."""
    run = Path(run)
    values = read_values(run / "spec" / "values.csv")
    found = summaries(limits, values, open_rows(read_report(run), run / "report.json"))
    checked = {}
    for cell in ("sib_ldo", "sib_ldo_trim"):
        rows = [spec_cells(summary) for summary in found if cell_of(summary.entry.row.name) == cell]
        checked[spec_heading(cell)] = (list(SPEC_HEADER), rows)
    outputs = linearity(run, limits, values)
    checked[CODE_HEADING] = code_cells(outputs)
    return checked, found, outputs, values


def markdown_table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = []
    for cells in [header, ["---"] * len(header), *rows]:
        if any("|" in cell or "\n" in cell for cell in cells):
            raise DatasheetError(f"a table cell holds a '|' or a line break: {cells}")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def parse_table(lines: list[str], heading: str) -> tuple[list[str], list[list[str]]]:
    """The first table under the heading and before the next heading."""
    if heading not in lines:
        raise DatasheetError(f"no heading {heading!r}")
    index = lines.index(heading) + 1
    while index < len(lines) and not lines[index].startswith("|"):
        if lines[index].startswith("#"):
            break
        index += 1
    table = []
    while index < len(lines) and lines[index].startswith("|"):
        line = lines[index].rstrip()
        if not line.endswith("|") or len(line) < 2:
            raise DatasheetError(f"under {heading!r}: can't read the table line {line!r}")
        table.append([cell.strip() for cell in line[1:-1].split("|")])
        index += 1
    if len(table) < 2 or any(set(cell) - {"-", ":"} or not cell for cell in table[1]):
        raise DatasheetError(f"no table under {heading!r}")
    return table[0], table[2:]


def compare(heading: str, header: list[str], rows: list[list[str]], committed: tuple) -> list[str]:
    """Each difference between the rebuilt table and the committed one, naming the row and both texts."""
    committed_header, committed_rows = committed
    if committed_header != header:
        return [f"{heading}: the datasheet's header {' | '.join(committed_header)!r} is not {' | '.join(header)!r}"]
    problems = []
    by_key: dict[str, list[str]] = {}
    for cells in committed_rows:
        if len(cells) != len(header):
            problems.append(f"{heading}: row {cells[0]!r} has {len(cells)} cells, not {len(header)}")
        elif cells[0] in by_key:
            problems.append(f"{heading}: row {cells[0]} is there twice")
        else:
            by_key[cells[0]] = cells
    fresh_keys = [cells[0] for cells in rows]
    for key in by_key:
        if key not in fresh_keys:
            problems.append(f"{heading}: row {key} is in the datasheet but not in the run")
    for cells in rows:
        if cells[0] not in by_key:
            problems.append(f"{heading}: row {cells[0]} of the run is missing from the datasheet")
            continue
        for column, fresh, old in zip(header, cells, by_key[cells[0]]):
            if fresh != old:
                problems.append(f"{heading}: row {cells[0]}, {column}: the datasheet has {old!r}, the run gives "
                                f"{fresh!r}")
    return problems


# the part that make trim-steps writes, whose figures come from runs of its own and are not checked here
UNCHECKED = "### Trim code changes under load"


def unchecked(datasheet: str | Path) -> list[str]:
    """The parts of the datasheet that check() does not compare with the run, each in a sentence."""
    try:
        lines = Path(datasheet).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{datasheet}: {error.strerror or error}") from None
    if UNCHECKED not in lines:
        return []
    return [f"the tables under {UNCHECKED!r} are not checked: they come from make trim-steps (doc/trim_steps.rst), "
            "not from the signoff run, and this check does not rerun them"]


def check(run: str | Path, datasheet: str | Path, limits: str | Path) -> list[str]:
    """Differences between the committed datasheet's tables and the same tables rebuilt from the run."""
    checked = tables(run, read_limits(limits))[0]
    try:
        lines = Path(datasheet).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{datasheet}: {error.strerror or error}") from None
    problems = []
    for heading, (header, rows) in checked.items():
        try:
            committed = parse_table(lines, heading)
        except DatasheetError as error:
            problems.append(str(error))
            continue
        problems += compare(heading, header, rows, committed)
    return problems


# the run's commit

def sha256(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def _git(root: Path, *arguments: str) -> str:
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git can't run: {error}") from None
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments[:2])} failed: {result.stderr.strip()}")
    return result.stdout


def commit_of(inputs: dict[str, str], root: Path) -> str:
    """HEAD, once every input of the run that is in the tree has the run's sha256 and no uncommitted change."""
    present = [path for path in inputs if (root / path).is_file()]
    if not present:
        raise DatasheetError(f"none of the run's {len(inputs)} input files is under {root}")
    for path in present:
        if sha256(root / path) != inputs[path]:
            raise DatasheetError(f"{path} differs from the file that the run read")
    changed = _git(root, "status", "--porcelain", "--", *inputs)
    if changed.strip():
        raise DatasheetError(f"{changed.splitlines()[0][3:]} has changes that are not committed")
    return _git(root, "rev-parse", "HEAD").strip()


def read_report(run: Path) -> dict:
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key, kind in (("version", str), ("verdict", str), ("inputs", dict), ("figures", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: no {key}")
    return report


# pictures

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    return plot


def _save(drawing, path: Path) -> None:
    drawing.tight_layout()
    drawing.savefig(path, dpi=100, metadata={"Software": None})
    _pyplot().close(drawing)


def plot_codes(outputs: dict[str, list[float]], path: Path) -> None:
    plot = _pyplot()
    drawing, axes = plot.subplots(figsize=(6.0, 4.0))
    for corner, marker in zip(CODE_CORNERS, ("o", "s", "^")):
        axes.plot(range(CODES), outputs[corner], marker=marker, markersize=4, linewidth=1, label=corner)
    axes.set_xlabel("CODE[3:0]")
    axes.set_ylabel("VDD_1V2 (V)")
    axes.set_xticks(range(CODES))
    axes.grid(True, linewidth=0.4)
    axes.legend()
    _save(drawing, path)


def plot_samples(found: list[Samples], unit: str, path: Path) -> None:
    plot = _pyplot()
    drawing, panels = plot.subplots(1, len(found), figsize=(4.0 * len(found), 3.2), squeeze=False)
    for axes, sampled in zip(panels[0], found):
        axes.hist(sampled.values, bins=10, color="0.5", edgecolor="0.2")
        for end in (sampled.mean - 3 * sampled.sigma, sampled.mean + 3 * sampled.sigma):
            axes.axvline(end, color="0.0", linestyle="--", linewidth=1)
        axes.set_xlabel(f"VDD_1V2 ({unit})")
        axes.set_ylabel("samples")
        axes.set_title(f"{TYPICAL}, iload = {sampled.load}, {len(sampled.values)} samples", fontsize=9)
    _save(drawing, path)


def draw_layout(gds: Path, cell: str, path: Path, note: str) -> tuple[float, float]:
    """A picture of the cell drawn with KLayout, and its width and height in um."""
    from . import picture
    try:
        return picture.draw(gds, cell, path, note)
    except picture.PictureError as error:
        raise DatasheetError(str(error)) from None


# the datasheet

def _load_text(load: str) -> str:
    return "0 uA" if load == "0" else f"{load[:-1]} uA" if load.endswith("u") else load


def _list(items: list[str]) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def pin_table(ports: tuple[str, ...]) -> list[str]:
    rows = []
    for port in ports:
        if port not in PINS:
            raise DatasheetError(f"port {port} has no description")
        rows.append([port, *PINS[port]])
    return markdown_table(["Pin", "Direction", "Description"], rows)


def write(run: str | Path, out: str | Path, pictures: str | Path, application: str | Path, limits_path: str | Path,
          gds: str | Path, root: str | Path = ".", commit: str | None = None,
          trim_steps: str | Path | None = None) -> str:
    """Write the datasheet and its pictures; commit is taken from git after the run's inputs are checked.

    trim_steps is the part that make trim-steps writes, which follows the application figures when it is given.
    """
    run, out, pictures, application, gds, root = map(Path, (run, out, pictures, application, gds, root))
    limits = read_limits(limits_path)
    report = read_report(run)
    if commit is None:
        commit = commit_of(report["inputs"], root)
    checked, found, outputs, values = tables(run, limits)
    sampled = samples(run, limits, values)
    try:
        fragment = application.read_text()
    except OSError as error:
        raise DatasheetError(f"{application}: {error.strerror or error}") from None
    if not fragment.strip():
        raise DatasheetError(f"{application} is empty")
    if trim_steps is not None:
        try:
            steps = Path(trim_steps).read_text()
        except OSError as error:
            raise DatasheetError(f"{trim_steps}: {error.strerror or error}") from None
        if UNCHECKED not in steps.splitlines():
            raise DatasheetError(f"{trim_steps} has no heading {UNCHECKED!r}")
        fragment = fragment.rstrip("\n") + "\n\n" + steps

    # the GDS that the run judged
    areas = {}
    for cell in ("sib_ldo", "sib_ldo_trim"):
        key = f"build/gds/{cell}.gds"
        if key not in report["inputs"]:
            raise DatasheetError(f"{run}/report.json lists no input {key}")
        path = gds / f"{cell}.gds"
        if not path.is_file() or sha256(path) != report["inputs"][key]:
            raise DatasheetError(f"{path} is not the GDS that the run judged")
        area = report["figures"].get(f"{cell}.area_um2")
        if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area):
            raise DatasheetError(f"{run}/report.json has no figure {cell}.area_um2")
        areas[cell] = float(area)
    listed = values[limits.entry("area").row.name][0].value
    if figure(listed, "um2") != figure(areas["sib_ldo"], "um2"):
        raise DatasheetError(f"area: values.csv gives {listed:g} um2, report.json {areas['sib_ldo']:g} um2")

    # pictures
    pictures.mkdir(parents=True, exist_ok=True)
    plot_codes(outputs, pictures / "trim_transfer.png")
    plot_samples(sampled, limits.entry("vout_mc").row.unit, pictures / "mc_histogram.png")
    sizes = {}
    for cell in areas:
        width, height = draw_layout(gds / f"{cell}.gds", cell, pictures / f"layout_{cell}.png",
                                    f"generated by sibrailsizer (python -m sibrailsizer datasheet, make datasheet) from "
                                    f"{gds / f'{cell}.gds'} of the signoff run in {run}, do not edit")
        if figure(width * height, "um2") != figure(areas[cell], "um2"):
            raise DatasheetError(f"{cell}: the GDS is {width:g} by {height:g} um, the run's area {areas[cell]:g} um2")
        sizes[cell] = (width, height)
    link = Path(os.path.relpath(pictures, out.parent)).as_posix()

    text = "\n".join(_document(run, report, commit, limits, checked, found, outputs, sampled, areas, sizes, link,
                               fragment))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def _document(run, report, commit, limits, checked, found, outputs, sampled, areas, sizes, link, fragment):
    corners = limits.corners
    loads = sorted({load for entry in limits.entries for load in entry.row.loads}, key=lambda load: load != "0")
    supplies = sorted({corner.vdd for corner in corners})
    temps = [corner.temp for corner in corners]
    trim_step = 20

    lines = ["<!-- generated by sibrailsizer (python -m sibrailsizer datasheet, make datasheet), do not edit -->", "",
             "# sib_ldo and sib_ldo_trim", "",
             f"The specification, the trim codes, the Monte Carlo samples and the areas come from the signoff run "
             f"in {run} (signoff {report['version']}, SIGNOFF {report['verdict']}) of commit {commit}. signoff "
             "simulated every row on the RC extraction of both layouts.", ""]

    # cells
    lines += ["## The cells", "",
              "sib_ldo is a low-dropout regulator on sky130A that gives 1.2 V from a 1.8 V supply. A resistor ladder "
              "sets the reference at 6/9 of the supply, so the output follows the supply in that ratio. An NMOS pair "
              "compares the reference with LPI and a PMOS pass device drives VDD_1V2. A Miller capacitor with a "
              "nulling resistor compensates the loop. The output capacitor and a bleeder resistor are inside the "
              "cell, and the benches that sign it off put no capacitor on the output.", "",
              "sib_ldo_trim is the same regulator with a 4-bit trim DAC at LPI. CODE[3:0] sets the output from 1.2 V "
              f"at code 0 to 1.5 V at code 15 in {trim_step} mV steps. A res_high_po string from SENSE to VSS "
              "replaces the bleeder, and a tree of PMOS switches connects the tap of the selected code to LPI.", ""]

    # pins
    lines += ["## Pins", "", "### sib_ldo", "", *pin_table(netlist.PORTS), "",
              "LPI is not joined to VDD_1V2 inside the cell. Tie it to VDD_1V2 for a 1.2 V output.", "",
              "### sib_ldo_trim", "", *pin_table(netlist.TRIM_PORTS), "",
              "SENSE is never joined to VDD_1V2 inside the cell, so it must be tied to VDD_1V2 at the instance. "
              "The code inputs take 0 V or VDD_1V8 levels.", ""]

    # conditions
    volts = _list([f"{supply:g} V" for supply in supplies])
    lines += ["## Operating conditions", "",
              f"Every row is judged at a supply of {volts} on VDD_1V8, from {min(temps):g} to {max(temps):g} C, at the "
              f"{len(corners)} corners below, and the rows with a load at "
              f"{_list([_load_text(load) for load in loads])}. The "
              "benches load VDD_1V2 with an ideal current sink and no external capacitor, and tie LPI, or SENSE on "
              "sib_ldo_trim, to VDD_1V2 (through Tian's probe in the loop benches). The load step goes from 0 to 200 uA and back with 100 ns edges, and the line step lowers "
              "the supply by 0.1 V with a 100 ns edge. The trim benches drive each code input at 0 V or the supply.",
              ""]
    corner_rows = [[corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:g}", corner.res, corner.cap]
                   for corner in corners]
    lines += markdown_table(["Corner", "Process", "Temperature (C)", "VDD_1V8 (V)", "Resistors", "Capacitors"],
                            corner_rows) + [""]

    # specification
    notes = {
        "several": [summary.entry.row.name for summary in found if isinstance(summary, Summary)
                    and summary.several_typical and not summary.entry.row.samples],
        "samples": [summary for summary in found if isinstance(summary, Summary) and summary.entry.row.samples],
        "open": [summary.entry.row.name for summary in found if isinstance(summary, Open)],
    }
    for cell in ("sib_ldo", "sib_ldo_trim"):
        heading = spec_heading(cell)
        header, rows = checked[heading]
        lines += [heading, "", *markdown_table(header, rows), ""]
        names = [row[0] for row in rows]
        several = [name for name in notes["several"] if name in names]
        lines += [f"Min and Max are the least and greatest values over every corner and condition, and Typ is the "
                  f"value at {TYPICAL}."]
        if several:
            lines[-1] += (f" Where a row has several points at {TYPICAL} (two loads or two codes: "
                          f"{_list(several)}), Typ is the one nearest its limit.")
        lines[-1] += (" Margin is the distance from the worst value to its nearer limit in the row's unit, and "
                      "Margin (%) is the same distance in percent of the magnitude of that limit. A negative margin "
                      "is a miss. Stretch rows gate nothing.")
        for summary in notes["samples"]:
            if summary.entry.row.name in names:
                lines[-1] += (f" {summary.entry.row.name} gives mean - 3 sigma and mean + 3 sigma of "
                              f"{summary.entry.row.samples} mismatch samples at each load, so Min is the lowest "
                              "mean - 3 sigma, Max the highest mean + 3 sigma and Typ the mean nearest its limit.")
        if "area" in names:
            lines[-1] += " The area is the bounding box of the layout, the same at every corner."
        unmeasured = [name for name in notes["open"] if name in names]
        if unmeasured:
            lines[-1] += (f" {_list(unmeasured)} {'was' if len(unmeasured) == 1 else 'were'} not measured in this "
                          "run, because the bench that measures "
                          f"{'it' if len(unmeasured) == 1 else 'them'} is not built yet. The row stands open on "
                          "signoff/pending with the reason in its Status cell.")
        lines += [""]

    # codes
    lsb = [figure((outputs[corner][-1] - outputs[corner][0]) / (CODES - 1) * 1000, "mV") + f" mV at {corner}"
           for corner in CODE_CORNERS]
    header, rows = checked[CODE_HEADING]
    lines += [CODE_HEADING, "",
              "trim_linearity sweeps the code at no load and prints each code's output. The DNL in row c is that of "
              "the step from code c to c + 1, in end-point terms. The LSB is (V15 - V0) / 15, which is "
              f"{_list(lsb)}, and DNL(c) = (V(c+1) - V(c)) / LSB - 1. The largest |DNL| at each of the "
              f"{len(limits.corners)} corners equals the run's trim_dnl value.",
              "", *markdown_table(header, rows), "", f"![Trim transfer curve]({link}/trim_transfer.png)", ""]

    # Monte Carlo
    mc = next(summary for summary in found if isinstance(summary, Summary) and summary.entry.row.samples)
    unit = mc.entry.row.unit
    lines += ["## Monte Carlo", "",
              f"signoff's {mc.entry.row.name} row runs the dc bench on the extracted layout at {TYPICAL} with the "
              f"kit's mismatch, {mc.entry.row.samples} fixed seeds at each load.", "",
              *markdown_table(list(SPEC_HEADER), [spec_cells(mc)]), ""]
    mc_rows = [[_load_text(sample.load), str(len(sample.values)), figure(sample.mean, unit),
                figure(sample.sigma * 1000, "mV"), figure(sample.mean - 3 * sample.sigma, unit),
                figure(sample.mean + 3 * sample.sigma, unit)] for sample in sampled]
    lines += markdown_table(["Load", "Samples", f"Mean ({unit})", "Sigma (mV)", f"Mean - 3 sigma ({unit})",
                             f"Mean + 3 sigma ({unit})"], mc_rows)
    lines += ["", f"![Monte Carlo histogram of the output]({link}/mc_histogram.png)", "",
              "The dashed lines are mean - 3 sigma and mean + 3 sigma. doc/montecarlo.rst holds the project's own "
              "study, which repeats the dc bench with 40 and 500 samples on the schematic and splits the spread "
              "between the ladder, the pair and the mirror.", ""]

    # area
    area_rows = [[cell, figure(sizes[cell][0], "um"), figure(sizes[cell][1], "um"), figure(areas[cell], "um2")]
                 for cell in areas]
    lines += ["## Area", "",
              "The area is the bounding box of each cell's layout, as the run measured it.", "",
              *markdown_table(["Cell", "Width (um)", "Height (um)", "Area (um2)"], area_rows), ""]
    for cell in areas:
        lines += [f"![Layout of {cell}]({link}/layout_{cell}.png)", ""]

    # beyond
    lines += ["## Beyond the specification", "", fragment.rstrip("\n"), ""]
    return lines
