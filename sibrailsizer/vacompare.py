"""The benches on both Verilog-A models, compared with signoff's transistor figures at tt_27."""

from __future__ import annotations

import csv
import json
import math
import resource
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import spec, spice, trim
from .sim import simple_table
from .vamodel import CELL, CELLS, PARAMETERS, TOP_CODE, TRIM_CELL, VDD, ModelError, header, run_deck, sha256

# the comparison with signoff's transistor figures at tt_27

CORNER = "tt_27"
LOADS = ("0", "200u")
TRIM_CODES = (0, TOP_CODE)

# tolerance, whether it is relative, and the unit of each figure; every vout_codeN takes vout's
TOLERANCES = {"vout": (2e-3, False, "V"), "iq_ua": (0.05, True, "uA"), "pm_deg": (5.0, False, "deg"),
              "ugf_hz": (0.20, True, "Hz"), "undershoot_mv": (0.15, True, "mV"), "dv_mv": (1.0, False, "mV"),
              "settle_us": (0.20, True, "us"), "psrr_1mhz_db": (3.0, False, "dB"), "vn_uv": (0.20, True, "uV")}

BENCHES = {CELL: (("dc", ("vout", "iq_ua")), ("lstb", ("pm_deg", "ugf_hz")), ("load_step", ("undershoot_mv",)),
                  ("line_step", ("dv_mv", "settle_us")), ("psrr", ("psrr_1mhz_db",)), ("noise", ("vn_uv",))),
           TRIM_CELL: (("trim_dc", ("vout", "iq_ua")), ("trim_lstb", ("pm_deg", "ugf_hz")), ("trim_noise", ("vn_uv",)),
                       ("trim_linearity", tuple(f"vout_code{code}" for code in range(trim.CODES))))}

# benches that step or sweep their own load or code, so they run once
SINGLE = ("load_step", "trim_linearity")


@dataclass(frozen=True)
class Check:
    cell: str
    bench: str
    figure: str
    point: tuple[tuple[str, str], ...]

    @property
    def rule(self) -> tuple[float, bool, str]:
        return TOLERANCES["vout" if self.figure.startswith("vout") else self.figure]

    @property
    def where(self) -> str:
        """The place as signoff's values.csv writes it."""
        return " ".join([CORNER] + [f"{key}={value}" for key, value in self.point])

    @property
    def folder(self) -> str:
        """The folder of signoff's run at this place."""
        return "_".join([CORNER] + [f"{key}_{value}" for key, value in self.point])


def points(cell: str, bench: str) -> list[tuple[tuple[str, str], ...]]:
    if bench in SINGLE:
        return [()]
    if cell == TRIM_CELL:
        return [(("code", str(code)), ("iload", load_)) for code in TRIM_CODES for load_ in LOADS]
    return [(("iload", load_),) for load_ in LOADS]


def plan() -> list[Check]:
    return [Check(cell, bench, figure, point) for cell in CELLS for bench, figures in BENCHES[cell]
            for point in points(cell, bench) for figure in figures]


@dataclass
class Result:
    check: Check
    transistors: float | None
    model: float | None
    source: str
    status: str
    error: float | None = None


def judge(check: Check, transistors, model) -> tuple[float, str]:
    """The model's deviation from the transistors in the tolerance's terms, and met or missed."""
    for side, value in (("transistor", transistors), ("model", model)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{check.cell} {check.bench} {check.figure} at {check.where}: the {side} figure is "
                             f"{value!r}, not a finite number")
    tolerance, relative, _ = check.rule
    if relative:
        if transistors == 0:
            raise ModelError(f"{check.cell} {check.bench} {check.figure} at {check.where}: the transistor figure is "
                             "zero, so a relative deviation has no meaning")
        error = abs(model - transistors) / abs(transistors)
    else:
        error = abs(model - transistors)
    return error, "met" if error <= tolerance else "missed"


def read_values(path: Path) -> dict[str, list[tuple[str, float]]]:
    """signoff's values.csv: for each row, every place and value; a line without a number fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: signoff's values file is missing; run signoff run signoff/sib_ldo.toml first")
    found: dict[str, list[tuple[str, float]]] = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ModelError(f"{path}: the header does not name the columns row, where and value")
        for number, line in enumerate(reader, 2):
            text = line.get("value")
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise ModelError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value) or not line.get("row") or line.get("where") is None:
                raise ModelError(f"{path}:{number}: the line is garbled")
            found.setdefault(line["row"], []).append((line["where"], value))
    return found


def _place(where: str) -> dict[str, str] | None:
    """The corner and parameters of a place, or None for one that is not a plain corner with key=value words."""
    words = where.split()
    if not words or not all(word.count("=") == 1 for word in words[1:]):
        return None
    return {"corner": words[0], **dict(word.split("=") for word in words[1:])}


def from_values(check: Check, rows: list[spec.Row], values: dict) -> tuple[float, str] | None:
    """The transistor figure from the values file when a row of the specification covers it there."""
    point = dict(check.point)
    wanted = {"corner": CORNER, **point}
    for row in rows:
        if (row.bench, row.figure, row.cell, row.samples) != (check.bench, check.figure, check.cell, 0):
            continue
        if row.codes and int(point.get("code", -1)) not in row.codes:
            continue
        found = [value for where, value in values.get(row.name, []) if _place(where) == wanted]
        if len(found) > 1:
            raise ModelError(f"values.csv: row {row.name} holds {len(found)} values at {check.where}")
        if found:
            return found[0], f"values.csv, {row.name}"
    return None


def from_log(check: Check, signoff: Path) -> tuple[float, str]:
    """The transistor figure from the log of signoff's own run at the check's place."""
    folder = Path(signoff) / "spec" / check.bench / check.folder
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    text = deck.read_text()
    for key, value in check.point:
        if not any(line.split() == [".param", f"{key}={value}"] for line in text.splitlines()):
            raise ModelError(f"{deck} does not set {key}={value}")
    said = log.read_text()
    error = spice.error_line(said)
    if error:
        raise ModelError(f"{log}: the run said '{error}'")
    try:
        value = spice.figures_in(said, [check.figure], str(log))[check.figure]
    except spice.SpiceError as failure:
        raise ModelError(str(failure)) from None
    return value, f"spec/{check.bench}/{check.folder}/run.log"


def model_deck(check: Check, card: Path, benches_folder: Path) -> str:
    """The committed bench around the model's subcircuit, with the place's parameters as signoff sets them."""
    source = Path(benches_folder) / f"{check.bench}.sp"
    if not source.is_file():
        raise ModelError(f"{source}: the bench is missing")
    lines = source.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ModelError(f"{source}: the bench has no title line")
    return "\n".join([f"* {check.bench} on the Verilog-A model of {check.cell} at {check.where}",
                      f".param vdd={VDD:g}", *(f".param {key}={value}" for key, value in check.point),
                      f".include {Path(card).resolve()}", *lines[1:]]) + "\n"


def compare(signoff: Path, limits: Path, benches_folder: Path, models_folder: Path, osdi_folder: Path,
            folder: Path, checks: list[Check] | None = None) -> list[Result]:
    """Each check, the whole plan by default, as the transistors' figure against the model's."""
    values = read_values(Path(signoff) / "spec" / "values.csv")
    rows = spec.rows(limits)
    logs: dict[tuple, str | ModelError] = {}
    results = []
    for check in plan() if checks is None else checks:
        try:
            transistors, source = from_values(check, rows, values) or from_log(check, signoff)
        except ModelError as error:
            results.append(Result(check, None, None, str(error), "missing"))
            continue

        key = (check.cell, check.bench, check.point)
        if key not in logs:
            try:
                run = Path(folder) / check.cell / check.bench / check.folder
                logs[key] = run_deck(model_deck(check, Path(models_folder) / f"{check.cell}.model.spice",
                                                benches_folder), run, "model",
                                     (Path(osdi_folder) / f"{check.cell}.osdi",))
            except ModelError as error:
                logs[key] = error
        if isinstance(logs[key], ModelError):
            results.append(Result(check, transistors, None, f"{source}; model: {logs[key]}", "missing"))
            continue
        try:
            model = spice.figures_in(logs[key], [check.figure], f"{check.cell} {check.bench} model")[check.figure]
        except spice.SpiceError as error:
            results.append(Result(check, transistors, None, f"{source}; model: {error}", "missing"))
            continue
        error, status = judge(check, transistors, model)
        results.append(Result(check, transistors, model, source, status, error))
    return results


# speed on the load_step bench

MODEL_REPEATS = 10


def _cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def speed(signoff: Path, benches_folder: Path, models_folder: Path, osdi_folder: Path,
          folder: Path) -> tuple[float, float]:
    """CPU seconds of ngspice for the load_step bench at tt_27 on the extracted transistors, and the mean of
    MODEL_REPEATS runs of it on the model, in this one process."""
    check = Check(CELL, "load_step", "undershoot_mv", ())
    source = Path(benches_folder) / "load_step.sp"
    if not source.is_file():
        raise ModelError(f"{source}: the bench is missing")
    body = source.read_text().splitlines()[1:]
    netlist = Path(signoff) / "netlists" / f"{CELL}.spice"
    if not netlist.is_file():
        raise ModelError(f"{netlist}: signoff's extracted netlist is missing")
    deck = "\n".join(header(netlist, "load_step on the extracted transistors") + [f".param vdd={VDD:g}", *body]) + "\n"
    start = _cpu()
    log = run_deck(deck, Path(folder) / "transistors", "load_step")
    transistors = _cpu() - start
    spice.figures_in(log, ["undershoot_mv"], "load_step on the transistors")
    card = Path(models_folder) / f"{CELL}.model.spice"
    start = _cpu()
    for repeat in range(MODEL_REPEATS):
        log = run_deck(model_deck(check, card, benches_folder), Path(folder) / "model", "load_step",
                       (Path(osdi_folder) / f"{CELL}.osdi",))
        spice.figures_in(log, ["undershoot_mv"], "load_step on the model")
    return transistors, (_cpu() - start) / MODEL_REPEATS


# the report

def run_name(signoff: Path) -> str:
    """signoff's version and verdict, with the hashes of the layouts and netlists it judged."""
    path = Path(signoff) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    inputs = report.get("inputs", {})
    layouts = ", ".join(f"{cell} {inputs.get(f'build/gds/{cell}.gds', 'unknown')[:12]}" for cell in CELLS)
    netlists = ", ".join(f"{cell} {sha256(Path(signoff) / 'netlists' / f'{cell}.spice')[:12]}" for cell in CELLS
                         if (Path(signoff) / "netlists" / f"{cell}.spice").is_file())
    return (f"signoff {report.get('version', 'of unknown version')} (verdict {report.get('verdict', 'unknown')}) in "
            f"{signoff}, layouts sha256 {layouts}, extracted netlists sha256 {netlists or 'missing'}")


def _number(value: float | None, unit: str) -> str:
    if value is None:
        return "missing"
    if unit == "V":
        return f"{value:.5f} V"
    if unit == "Hz":
        return f"{value / 1e6:.3f} MHz"
    return f"{value:.4g} {unit}"


def _deviation(result: Result) -> str:
    tolerance, relative, unit = result.check.rule
    if result.error is None:
        return ""
    if relative:
        return f"{result.error:.1%}"
    if unit == "V":
        return f"{result.error * 1e3:.2f} mV"
    return f"{result.error:.2f} {unit}"


def _tolerance(check: Check) -> str:
    tolerance, relative, unit = check.rule
    if relative:
        return f"{tolerance:.0%}"
    return f"{tolerance * 1e3:g} mV" if unit == "V" else f"{tolerance:g} {unit}"


def report(results: list[Result], run: str, fitted_from: dict[str, str], command: str) -> str:
    met = sum(result.status == "met" for result in results)
    lines = [f".. generated by sibrailsizer ({command}), do not edit", "",
             "Verilog-A models against the transistors", "========================================", "",
             f"Every bench at tt_27 on the models of va/, against the figures of {run}. A figure comes from "
             "values.csv where a row of the specification holds it, and otherwise from the log of signoff's run "
             "at that place. The models were fitted from " + "; ".join(f"{cell} {source}" for cell, source in
                                                                   fitted_from.items()) + ".", "",
             f"{met} of {len(results)} figures are within their tolerance."]
    for cell in CELLS:
        lines += ["", cell, "-" * len(cell), ""]
        cells = [["Bench", "Place", "Figure", "Transistors", "Model", "Deviation", "Tolerance", "Status", "Source"]]
        for result in results:
            check = result.check
            if check.cell != cell:
                continue
            unit = check.rule[2]
            cells.append([check.bench, " ".join(f"{key}={value}" for key, value in check.point) or "-", check.figure,
                          _number(result.transistors, unit), _number(result.model, unit), _deviation(result),
                          _tolerance(check), result.status, result.source])
        lines += simple_table(cells)
    misses = [result for result in results if result.status != "met"]
    if misses:
        lines += ["", "Misses:", ""]
        lines += [f"- {result.check.cell} {result.check.bench} {result.check.figure} at {result.check.where}: "
                  f"{result.status}" + (f", {_deviation(result)} against {_tolerance(result.check)}"
                                        if result.error is not None else f", {result.source}") for result in misses]
    return "\n".join(lines) + "\n"


def fitted_sources(path: Path = PARAMETERS) -> dict[str, str]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    return {cell: str(data.get(cell, {}).get("netlist", "an unknown netlist")) for cell in CELLS}
