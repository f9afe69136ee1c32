"""sib_ldo_trim's trim code changed under load, on signoff's extracted netlist, outside CI (make trim-steps).

Each run is the trim_code_step bench at one corner: the code inputs move from one code to another in one 10 ns
edge while 200 uA flows from VDD_1V2. The bench's own measurement lines print the figures, and the output waveform
that the same run writes is measured again here, to the same definitions, and must agree.
"""

from __future__ import annotations

import hashlib
import json
import os
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import application, benches, crossings, kit, models, spice, trim
from . import design as design_module

CELL = "sib_ldo_trim"
BENCH = "trim_code_step"
CHANGES = ((0, 15), (15, 0), (7, 8), (8, 7))
CORNERS = ("tt_27", "ss_m40", "ff_125")
LOAD = "200u"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sib_ldo.limits.toml"
DESIGN = "designs/sib_ldo.toml"
GDS = f"build/gds/{CELL}.gds"

# figures that the bench prints, with how far the waveform's own may differ from them
FIGURES = ("change_mv", "past_mv", "dip_mv", "settle_us", "start_v", "final_v", "low_v", "high_v")
AGREE = {"change_mv": 0.001, "past_mv": 0.001, "dip_mv": 0.001, "settle_us": 1e-4, "start_v": 1e-5,
         "final_v": 1e-5, "low_v": 1e-5, "high_v": 1e-5}
RAW = "step.raw"


class TrimStepError(ValueError):
    """A code, netlist, waveform or run that gives no figure of a code change."""


def settings() -> dict:
    return benches.SETTINGS[BENCH]


def check_code(code) -> int:
    if isinstance(code, bool) or not isinstance(code, int):
        raise TrimStepError(f"{code!r} is not a trim code")
    if not 0 <= code < trim.CODES:
        raise TrimStepError(f"code {code} is outside 0 to {trim.CODES - 1}")
    return code


def deck(corner: kit.Corner, netlist: Path, code_from: int, code_to: int, load: str = LOAD,
         timing: dict | None = None) -> str:
    """The trim_code_step bench on the netlist at the corner, writing the output waveform beside its figures.

    With its own settings (the default) it is the bench that benches.render gives, and a timing replaces them.
    """
    timing = timing or settings()
    check_code(code_from)
    check_code(code_to)
    if code_from == code_to:
        raise TrimStepError(f"code {code_from} to code {code_to} is no change")
    header = models.lines(corner.process, corner.res, corner.cap, corner.temp)
    header += [f".param vdd={corner.vdd:g}", f".param iload={load}", f".param code_from={code_from}",
               f".param code_to={code_to}", f".include {Path(netlist).resolve()}"]
    harness = benches.ENVIRONMENT.get_template(f"harness/{BENCH}.sp.j2").render(cell=CELL, **timing).rstrip()
    measure = benches.ENVIRONMENT.get_template(f"measure/{BENCH}.sp.j2").render(**timing).rstrip()
    title = (f"* {benches.TITLES[BENCH]}, code {code_from} to {code_to} at {corner.name}, "
             f"{timing['step'] * 1e9:g} ns step")
    return "\n".join([title, *header, harness, ".control", measure, *application.writer(RAW, {"v(vout)": ""}),
                      ".endc", ".end", ""])


# the waveform's own figures, to the definitions of the bench's measurement lines

def _mean(time: np.ndarray, output: np.ndarray, first: int) -> float:
    """The trapezoidal mean from sample first to the last."""
    return float(np.sum((output[first + 1:] + output[first:-1]) / 2 * np.diff(time[first:]))
                 / (time[-1] - time[first]))


def waveform_figures(time, output, timing: dict | None = None) -> dict[str, float]:
    """change_mv, past_mv, dip_mv, settle_us, start_v, final_v, low_v and high_v of a code change's waveform.

    The definitions are the bench's (sibrailsizer/templates/measure/trim_code_step.sp.j2): the start is the output
    at the first sample at or after the edge, the final value its trapezoidal mean from the first sample of the
    run's last tail to the end, past_mv the greatest excursion beyond the
    final value in the direction of the change from the edge to the end, dip_mv the greatest excursion beyond the
    start against the direction of the change from the edge until the output first reaches the middle of the
    change, and settle_us the time from the edge to the last sample outside the band around the final value.
    """
    timing = timing or settings()
    time, output = np.asarray(time, dtype=float), np.asarray(output, dtype=float)
    if time.ndim != 1 or time.shape != output.shape or len(time) < 2:
        raise TrimStepError("the waveform needs matching time and output vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output))):
        raise TrimStepError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise TrimStepError("the waveform's time does not rise at every point")
    edge_at, stop = timing["edge_at"], timing["stop"]
    if time[-1] < stop - timing["step"]:
        raise TrimStepError(f"the run stopped at {time[-1] * 1e6:.6g} us, short of {stop * 1e6:g} us")

    edge = int(np.argmax(time >= edge_at))
    first = int(np.argmax(time >= stop - timing["tail"]))
    if not edge < first < len(time) - 1:
        raise TrimStepError("the waveform has no tail after the edge to take its final value from")
    start = float(output[edge])
    final = _mean(time, output, first)
    change = final - start
    if abs(change) < timing["least"]:
        raise TrimStepError(f"the output changed by {change * 1000:.4g} mV, less than {timing['least'] * 1000:g} mV")
    direction = 1.0 if change > 0 else -1.0
    band = abs(change) * timing["band"]

    # the tail holds a sample at least as far as its mean, so the output always reaches the middle
    reached = np.flatnonzero((output[edge:] - (start + change / 2)) * direction >= 0)
    if not reached.size:
        raise TrimStepError("the output never reached the middle of its change")
    crossed = edge + int(reached[0])
    outside = np.flatnonzero(np.abs(output[edge + 1:] - final) > band)
    settled_at = time[edge + 1 + outside[-1]] if outside.size else -1.0
    if settled_at < 0 or settled_at > stop - timing["hold"]:
        raise TrimStepError(f"the output did not stay within {timing['band'] * 100:g}% of its change for the last "
                            f"{timing['hold'] * 1e6:g} us")
    after = output[edge:]
    return {"change_mv": change * 1000,
            "past_mv": max(0.0, float(np.max((after - final) * direction))) * 1000,
            "dip_mv": max(0.0, float(np.max((start - output[edge:crossed + 1]) * direction))) * 1000,
            "settle_us": (settled_at - edge_at) * 1e6,
            "start_v": start, "final_v": final, "low_v": float(after.min()), "high_v": float(after.max())}


def disagreements(printed: dict[str, float], measured: dict[str, float]) -> list[str]:
    found = []
    for figure in FIGURES:
        if abs(printed[figure] - measured[figure]) > AGREE[figure]:
            found.append(f"{figure} is {printed[figure]:.7g} from the bench's lines and {measured[figure]:.7g} from "
                         f"the waveform, more than {AGREE[figure]:g} apart")
    return found


# runs

@dataclass(frozen=True)
class Result:
    corner: str
    code_from: int
    code_to: int
    figures: dict

    @property
    def name(self) -> str:
        return f"{self.corner} {self.code_from} to {self.code_to}"


# the runs repeated with half the step, and how far their figures may move
HALF_STEP = (("tt_27", 0, 15), ("tt_27", 8, 7))
HALF_STEP_ALLOWED = {"past_mv": 0.1, "dip_mv": 0.1, "settle_us": 0.005}


@dataclass(frozen=True)
class Check:
    point: str
    figure: str
    value: float
    other: float
    allowed: float

    @property
    def difference(self) -> float:
        return self.value - self.other

    @property
    def agrees(self) -> bool:
        return abs(self.difference) <= self.allowed


@dataclass
class Study:
    results: list[Result]
    checks: list[Check]
    largest: dict[str, float]
    step: float

    def failed(self) -> list[Check]:
        return [check for check in self.checks if not check.agrees]


def _step(corner: kit.Corner, netlist: Path, code_from: int, code_to: int, folder: Path,
          timing: dict | None = None) -> tuple[dict[str, float], dict[str, float]]:
    """The figures that the bench's lines print, once the waveform's own agree with them, and how far apart the
    two are in each figure."""
    timing = timing or settings()
    printed = application.simulate(deck(corner, netlist, code_from, code_to, timing=timing), folder, list(FIGURES),
                                   (RAW,))
    wave = spice.read_raw(Path(folder) / RAW)
    if "time" not in wave or "v(vout)" not in wave:
        raise TrimStepError(f"{folder}/{RAW} holds no time or v(vout)")
    measured = waveform_figures(wave["time"], wave["v(vout)"], timing)
    problems = disagreements(printed, measured)
    if problems:
        raise TrimStepError(f"{folder}: " + "; ".join(problems))
    return printed, {figure: abs(printed[figure] - measured[figure]) for figure in FIGURES}


def corners_of(limits: Path) -> list[kit.Corner]:
    found = {corner.name: corner for corner in kit.corners(limits)}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise TrimStepError(f"{limits} defines no corner {', '.join(missing)}")
    return [found[name] for name in CORNERS]


def run(netlist: Path, folder: Path, workers: int, limits: Path = LIMITS,
        changes: tuple[tuple[int, int], ...] = CHANGES,
        half_step: tuple[tuple[str, int, int], ...] = HALF_STEP) -> Study:
    """Every change at every corner and the half-step repeats, one ngspice thread for each run and workers runs at
    once, the longest first."""
    crossings.check_netlist(Path(netlist), CELL)
    corners = {corner.name: corner for corner in corners_of(limits)}
    timing = settings()
    half = dict(timing, step=timing["step"] / 2)
    jobs = {}
    for name, code_from, code_to in half_step:
        if name not in corners or (code_from, code_to) not in changes:
            raise TrimStepError(f"the half-step repeat {name} {code_from} to {code_to} is not one of the runs")
        jobs[f"half step {name} {code_from} to {code_to}"] = (
            _step, (corners[name], Path(netlist), code_from, code_to,
                    Path(folder) / "half_step" / name / f"code_{code_from}_to_{code_to}", half))
    for corner in corners.values():
        for code_from, code_to in changes:
            jobs[f"{corner.name} {code_from} to {code_to}"] = (
                _step, (corner, Path(netlist), code_from, code_to,
                        Path(folder) / corner.name / f"code_{code_from}_to_{code_to}"))
    found = application._pool(jobs, workers)

    results = [Result(corner, code_from, code_to, found[f"{corner} {code_from} to {code_to}"][0])
               for corner in corners for code_from, code_to in changes]
    largest = {figure: max(found[name][1][figure] for name in found) for figure in FIGURES}
    checks = []
    for name, code_from, code_to in half_step:
        ours = found[f"{name} {code_from} to {code_to}"][0]
        halved = found[f"half step {name} {code_from} to {code_to}"][0]
        for figure, allowed in HALF_STEP_ALLOWED.items():
            checks.append(Check(f"{code_from} to {code_to} at {name}", figure, ours[figure], halved[figure], allowed))
    return Study(results, checks, largest, timing["step"])


# the design that the netlist was extracted from

def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _git(root: Path, *arguments: str) -> str:
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise TrimStepError(f"git can't run: {error}") from None
    if result.returncode != 0:
        raise TrimStepError(f"git {' '.join(arguments[:2])} failed: {result.stderr.strip()}")
    return result.stdout


@dataclass(frozen=True)
class Source:
    netlist: str
    how: str
    commit: str
    design_commit: str


def extracted_gds(netlist: Path, root: Path) -> tuple[str, str]:
    """The sha256 of the GDS that the netlist was extracted from, and how the netlist was made.

    In a signoff run (RUN/netlists/CELL.spice) the run's report.json gives the GDS it read. After signoff extract
    (build/extracted/CELL.spice) the GDS is the build's, which must not be newer than the netlist.
    """
    netlist = Path(netlist)
    report = netlist.parent.parent / "report.json"
    if netlist.parent.name == "netlists" and report.is_file():
        try:
            inputs = json.loads(report.read_text())["inputs"]
            return inputs[GDS], f"signoff's extraction in the run in {netlist.parent.parent}"
        except (OSError, json.JSONDecodeError, KeyError, TypeError):
            raise TrimStepError(f"{report} lists no input {GDS}") from None
    gds = Path(root) / GDS
    if not gds.is_file():
        raise TrimStepError(f"{gds} is missing, so the layout that {netlist} was extracted from is unknown")
    if gds.stat().st_mtime > netlist.stat().st_mtime:
        raise TrimStepError(f"{gds} was written after {netlist}, so the netlist may not be its extraction")
    return sha256(gds), "signoff extract of the build's layout"


def source(netlist: Path, root: Path = Path("."), design_path: str = DESIGN) -> Source:
    """HEAD, once the layout that the netlist was extracted from is the one that the committed design draws now.

    The design file and the generator must have no uncommitted change, and the GDS that was extracted must equal
    a fresh drawing of the design, so that the netlist is that of the design at HEAD.
    """
    root = Path(root)
    changed = _git(root, "status", "--porcelain", "--", design_path, "sibrailsizer")
    if changed.strip():
        raise TrimStepError(f"{changed.splitlines()[0][3:]} has changes that are not committed")
    extracted, how = extracted_gds(netlist, root)
    from . import layout
    design = design_module.load(root / design_path)
    with tempfile.TemporaryDirectory() as folder:
        drawn = Path(folder) / f"{CELL}.gds"
        layout.write(design, str(drawn), CELL)
        if sha256(drawn) != extracted:
            raise TrimStepError(f"{netlist} was not extracted from the layout that {design_path} draws now")
    head = _git(root, "rev-parse", "HEAD").strip()
    last = _git(root, "log", "-1", "--format=%H", "--", design_path).strip()
    return Source(os.path.relpath(Path(netlist).resolve(), root.resolve()), how, head, last)


# the report and the datasheet's part

def _codes(result: Result) -> str:
    return f"{result.code_from} to {result.code_to}"


HEADER = ["Change", "Start (V)", "Final (V)", "Past the final value (mV)", "Dip (mV)", "1% settling (us)",
          "Lowest (V)", "Highest (V)"]


def cells(result: Result) -> list[str]:
    found = result.figures
    return [_codes(result), f"{found['start_v']:.4f}", f"{found['final_v']:.4f}", f"{found['past_mv']:.2f}",
            f"{found['dip_mv']:.2f}", f"{found['settle_us']:.3f}", f"{found['low_v']:.4f}", f"{found['high_v']:.4f}"]


def by_corner(results: list[Result]) -> dict[str, list[Result]]:
    found: dict[str, list[Result]] = {}
    for result in results:
        found.setdefault(result.corner, []).append(result)
    for corner, rows in found.items():
        if sorted((row.code_from, row.code_to) for row in rows) != sorted(CHANGES):
            raise TrimStepError(f"{corner} has the changes {[_codes(row) for row in rows]}, not every one")
    return found


def definitions(timing: dict) -> list[str]:
    """The figures' definitions as sentences, for both documents."""
    return [
        f"The code inputs move from one code to the other in one {timing['edge'] * 1e9:g} ns edge, all four "
        f"together, {timing['edge_at'] * 1e6:g} us into a run of {timing['stop'] * 1e6:g} us with a step of "
        f"{timing['step'] * 1e9:g} ns, while an ideal sink draws {LOAD.replace('u', ' uA')} from VDD_1V2. "
        "SENSE is on VDD_1V2 and the code inputs are at 0 V or the supply, as in the other trim benches. Start is "
        "the output at the edge and Final its mean over the last "
        f"{timing['tail'] * 1e6:g} us of the run.",
        "Both excursions are given as positive numbers in the direction that they name, and zero when there is "
        "none. Past the final value is the greatest excursion beyond the final value in the direction of the "
        "change, from the edge to the end: an overshoot above the final value when the output rises (0 to 15, "
        "7 to 8), an undershoot below it when the output falls (15 to 0, 8 to 7). The dip is the greatest "
        "excursion beyond the start in the other direction, from the edge until the output first reaches the "
        "middle of its change: a move down below the start when the output rises, up above the start when it "
        "falls. A swing the other way after the output has reached the middle of its change is in neither "
        "figure; Lowest and Highest, the extremes of the output from the edge to the end, and the settling time "
        "show it.",
        f"The settling time runs from the start of the code edge to the last sample that lies more than "
        f"{timing['band'] * 100:g}% of the change (|Final - Start|) from the final value. The output must then stay "
        f"within that band for at least the last {timing['hold'] * 1e6:g} us of the run, and change by at least "
        f"{timing['least'] * 1000:g} mV, or the run gives no figure and fails.",
    ]


def _tables(study: Study) -> dict[str, list[list[str]]]:
    corners = by_corner(study.results)
    return {corner: [cells(result) for result in sorted(corners[corner], key=lambda row: CHANGES.index(
        (row.code_from, row.code_to)))] for corner in CORNERS if corner in corners}


def checks_text(study: Study, timing: dict) -> str:
    """The checks in a sentence or two, for both documents."""
    points = [check.point for check in study.checks if check.figure == next(iter(HALF_STEP_ALLOWED))]
    moved = {figure: max((abs(check.difference) for check in study.checks if check.figure == figure), default=0.0)
             for figure in HALF_STEP_ALLOWED}
    excursions = max(study.largest[figure] for figure in ("change_mv", "past_mv", "dip_mv"))
    text = (f"Each run prints its figures with the bench's own measurement lines in ngspice and writes its output "
            f"waveform, which sibrailsizer/trimsteps.py measures again to the same definitions. The two agree within "
            f"{excursions:.2g} mV in the excursions and {study.largest['settle_us'] * 1000:.2g} ns in the settling "
            "time, and a run whose two measurements differ by more than "
            f"{AGREE['past_mv']:g} mV or {AGREE['settle_us'] * 1000:g} ns fails.")
    if points:
        one = len(points) == 1
        text += (f" The run{'' if one else 's'} of {joined(points)} {'was' if one else 'were'} repeated with half "
                 f"the step ({timing['step'] / 2 * 1e9:g} ns), and the figures moved by at most "
                 f"{moved['past_mv']:.2g} mV past the final value, {moved['dip_mv']:.2g} mV in the dip and "
                 f"{moved['settle_us'] * 1000:.2g} ns in the settling time, against "
                 f"{HALF_STEP_ALLOWED['past_mv']:g} mV, {HALF_STEP_ALLOWED['dip_mv']:g} mV and "
                 f"{HALF_STEP_ALLOWED['settle_us'] * 1000:g} ns allowed.")
    return text


def joined(items: list[str]) -> str:
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def opening(found: Source) -> str:
    return (f"sib_ldo_trim's trim code was changed with {LOAD.replace('u', ' uA')} of load, from 0 to 15, 15 to 0, "
            f"7 to 8 and 8 to 7, at {', '.join(CORNERS[:-1])} and {CORNERS[-1]}, by the trim_code_step bench "
            f"(sibrailsizer/templates) on the extracted netlist {found.netlist} ({found.how}). It is the layout of "
            f"{DESIGN} at commit {found.commit}, whose design file was last changed in commit {found.design_commit}.")


def report(study: Study, found: Source, command: str, timing: dict | None = None) -> str:
    timing = timing or settings()
    lines = [f".. generated by sibrailsizer ({command}, make trim-steps), do not edit", "",
             "Trim code changes under load", "============================", "",
             opening(found) + " These runs are not part of CI or of signoff, and the specification has no row for "
             "them.", ""]
    for paragraph in definitions(timing):
        lines += [paragraph, ""]
    lines += [checks_text(study, timing), ""]
    for corner, rows in _tables(study).items():
        lines += [corner, "-" * len(corner), "", ".. list-table::", "   :header-rows: 1", ""]
        for row in [HEADER] + rows:
            lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)]
        lines.append("")
    if study.checks:
        lines += ["Half step", "---------", "", ".. list-table::", "   :header-rows: 1", ""]
        header = ["Point", "Figure", "Value", "Half step", "Difference", "Allowed", "Verdict"]
        for row in [header] + [[check.point, check.figure, f"{check.value:.4g}", f"{check.other:.4g}",
                                f"{check.difference:+.3g}", f"{check.allowed:g}",
                                "agrees" if check.agrees else "differs"] for check in study.checks]:
            lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)]
        lines.append("")
    return "\n".join(lines)


def fragment(study: Study, found: Source, command: str, timing: dict | None = None) -> str:
    """The datasheet's part, in markdown, with the same tables."""
    timing = timing or settings()
    lines = [f"<!-- generated by sibrailsizer ({command}, make trim-steps), do not edit -->", "",
             "### Trim code changes under load", "",
             opening(found) + " The tables come from `make trim-steps` (doc/trim_steps.rst), not from the signoff "
             "run above, and make datasheet-check does not check them.", ""]
    for paragraph in definitions(timing):
        lines += [paragraph, ""]
    lines += [checks_text(study, timing), ""]
    for corner, rows in _tables(study).items():
        lines += [f"{corner}:", "", *application.markdown_table(HEADER, rows), ""]
    return "\n".join(lines).rstrip("\n") + "\n"
