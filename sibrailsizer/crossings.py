"""dc, lstb and load_step at the two crossings of the corners, outside sign-off."""

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import benches, models, spec, spice, trim


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float


CROSSINGS = (
    Crossing("ss_low_m40", "ss", "low", "low", -40.0, 1.8),
    Crossing("ff_high_125_1v7", "ff", "high", "high", 125.0, 1.7),
)
LOADS = ("0", "200u")
NOMINAL_VDD = 1.8
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "sib_ldo.limits.toml"

CELL = "sib_ldo"
TRIM_CELL = benches.cell_of("trim_dc", CELL)
TRIM_CODES = (0, trim.CODES - 1)

# off the nominal supply the output follows the ladder's share of the supply, within this band
REFERENCE_SHARE = Fraction(2, 3)
VOUT_BAND = 0.03

# specification rows that judge each cell's figures, for the trim cell at each code
_TRIM_ROWS = {"iq_ua": "trim_quiescent_current", "pm_deg": "trim_phase_margin",
              "undershoot_mv": "trim_load_step_undershoot"}
ROWS = {
    (CELL, None): {"vout": "vout", "iq_ua": "quiescent_current", "pm_deg": "phase_margin",
                   "undershoot_mv": "load_step_undershoot"},
    (TRIM_CELL, TRIM_CODES[0]): {"vout": "trim_vout_low", **_TRIM_ROWS},
    (TRIM_CELL, TRIM_CODES[1]): {"vout": "trim_vout_high", **_TRIM_ROWS},
}

# benches of each cell, with the loads and figures of each
PLANS = {
    CELL: [("dc", LOADS, ("vout", "iq_ua")), ("lstb", LOADS, ("pm_deg",)), ("load_step", ("0",), ("undershoot_mv",))],
    TRIM_CELL: [("trim_dc", LOADS, ("vout", "iq_ua")), ("trim_lstb", LOADS, ("pm_deg",)),
                ("trim_load_step", ("0",), ("undershoot_mv",))],
}
CODES = {CELL: (None,), TRIM_CELL: TRIM_CODES}
STEPPED = ("load_step", "trim_load_step")


class CrossingError(ValueError):
    """A limit, code or figure that the crossings can't judge."""


@dataclass(frozen=True)
class Result:
    crossing: Crossing
    cell: str
    netlist: str
    bench: str
    code: int | None
    load: str
    figure: str
    value: float
    low: float | None
    high: float | None
    unit: str
    verdict: str

    def limit(self) -> str:
        if self.low is not None and self.high is not None:
            return f"{self.low:.5g} to {self.high:.5g} {self.unit}".rstrip()
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}".rstrip()
        return f"at most {self.high:g} {self.unit}".rstrip()

    def past(self) -> float:
        """How far the value lies outside its limits, zero when it is met."""
        if self.low is not None and self.value < self.low:
            return self.low - self.value
        if self.high is not None and self.value > self.high:
            return self.value - self.high
        return 0.0


def load_limits(path: Path = LIMITS) -> dict[str, spec.Row]:
    """The specification rows that the crossings use, checked to be at each trim code we run them at."""
    found = {row.name: row for row in spec.rows(path)}
    wanted = {name for names in ROWS.values() for name in names.values()}
    missing = sorted(wanted - set(found))
    if missing:
        raise CrossingError(f"{path}: no row {', '.join(missing)}")

    # the trim rows name their codes, which spec.Row does not keep
    entries = {entry.get("name"): entry for entry in tomllib.loads(Path(path).read_text())["spec"]}
    for (cell, code), names in ROWS.items():
        if code is None:
            continue
        for name in names.values():
            codes = entries[name].get("at", {}).get("code")
            codes = codes if isinstance(codes, list) else [codes]
            if code not in codes:
                raise CrossingError(f"{path}: row {name} is not judged at code {code}")
    return {name: found[name] for name in wanted}


def _code(cell: str, code: int | None) -> int | None:
    if (cell, code) not in ROWS:
        raise CrossingError(f"no rows for {cell} at code {code}")
    return code


def window(figure: str, vdd: float, cell: str, limits: dict[str, spec.Row],
           code: int | None = None) -> tuple[float | None, float | None]:
    names = ROWS.get((cell, code))
    if names is None or figure not in names:
        raise CrossingError(f"no limit for {figure} of {cell} at code {code}")
    row = limits[names[figure]]
    if figure != "vout" or math.isclose(vdd, NOMINAL_VDD):
        return row.minimum, row.maximum

    centre = vdd * float(REFERENCE_SHARE)
    if code is not None:
        centre /= trim.fraction(code)
    return centre - VOUT_BAND, centre + VOUT_BAND


def judge(figure: str, value: float, vdd: float, cell: str = CELL, limits: dict[str, spec.Row] | None = None,
          code: int | None = None) -> str:
    low, high = window(figure, vdd, cell, limits if limits is not None else load_limits(), code)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{figure} of {cell} at {vdd:g} V has no finite value ({value!r})")
    met = (low is None or value >= low) and (high is None or value <= high)
    return "met" if met else "missed"


def deck(bench: str, crossing: Crossing, iload: str, netlist: Path, code: int | None = None) -> str:
    header = models.lines(crossing.process, crossing.res, crossing.cap, crossing.temp)
    header += [f".param vdd={crossing.vdd:g}", f".param iload={iload}"]
    if bench.startswith("trim_"):
        if isinstance(code, bool) or not isinstance(code, int):
            raise CrossingError(f"{bench} needs an integer code, not {code!r}")
        trim.fraction(code)
        header.append(f".param code={code}")
    elif code is not None:
        raise CrossingError(f"{bench} takes no code")
    header.append(f".include {Path(netlist).resolve()}")
    return benches.assemble(bench, header, CELL)


def check_netlist(netlist: Path, cell: str) -> None:
    """Refuse a netlist that is missing or does not define the cell, before any simulation starts."""
    path = Path(netlist)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: the netlist of {cell} is missing")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", path.read_text(), re.I | re.M):
        raise spice.SpiceError(f"{path}: no .subckt {cell}")


def run(netlist: Path, trim_netlist: Path, folder: Path, limits: Path = LIMITS) -> list[Result]:
    netlists = {CELL: Path(netlist), TRIM_CELL: Path(trim_netlist)}
    for cell, path in netlists.items():
        check_netlist(path, cell)
    rows = load_limits(limits)

    results = []
    for crossing in CROSSINGS:
        for cell, path in netlists.items():
            for code in CODES[cell]:
                for bench, loads, figures in PLANS[cell]:
                    for load in loads:
                        name = f"{bench}_{load}" if code is None else f"{bench}_{load}_code_{code}"
                        where = Path(folder) / crossing.name / name
                        values = spice.run(deck(bench, crossing, load, path, code), where, list(figures))
                        for figure in figures:
                            if figure not in values:
                                raise spice.SpiceError(f"{where}: {figure} was not printed")
                            low, high = window(figure, crossing.vdd, cell, rows, code)
                            shown = "0 to 200u" if bench in STEPPED else load
                            results.append(Result(
                                crossing, cell, str(path), bench, code, shown, figure, values[figure], low, high,
                                rows[ROWS[(cell, code)][figure]].unit,
                                judge(figure, values[figure], crossing.vdd, cell, rows, code)))
    return results


def report(results: list[Result], command: str) -> str:
    off_vdd = next(crossing.vdd for crossing in CROSSINGS if not math.isclose(crossing.vdd, NOMINAL_VDD))
    reference = off_vdd * float(REFERENCE_SHARE)
    high_code = TRIM_CODES[-1]
    fraction = trim.fraction(high_code)

    lines = [f".. generated by sibrailsizer ({command}), do not edit", "", "Crossings", "=========", "",
             "The specification's corners move the passives with the transistors. The two crossings move them "
             "the other way: ss with low resistors and capacitors at -40 C, and ff with high ones at 125 C "
             f"and a {off_vdd:g} V supply. sib_ldo, and sib_ldo_trim at codes {TRIM_CODES[0]} and {high_code}, run "
             "dc and lstb at both crossings and both loads, and the load step from 0 to 200 uA. At "
             f"{off_vdd:g} V the reference follows {REFERENCE_SHARE} of the supply by design, so the output of "
             f"sib_ldo and of sib_ldo_trim at code {TRIM_CODES[0]} is judged against {reference:.4f} V, and that of "
             f"sib_ldo_trim at code {high_code} against {reference:.4f} / {fraction:g} = "
             f"{reference / fraction:.4f} V, each within {VOUT_BAND * 1000:.0f} mV. Every other limit is a row of "
             "signoff/sib_ldo.limits.toml, and sib_ldo_trim is judged against its own rows (trim_vout_low at "
             f"code {TRIM_CODES[0]}, trim_vout_high at code {high_code}, and trim_quiescent_current, "
             "trim_phase_margin and trim_load_step_undershoot at both).",
             "",
             "Each netlist is signoff's RC extraction of the layout that make builds (designs/sib_ldo.toml), and the "
             "table names the one that each figure came from.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Netlist", "     - Bench",
             "     - Load", "     - Figure", "     - Value", "     - Limit", "     - Verdict"]
    for result in results:
        bench = result.bench if result.code is None else f"{result.bench}, code {result.code}"
        lines += [f"   * - {result.crossing.name}", f"     - {result.netlist}", f"     - {bench}",
                  f"     - {result.load}", f"     - {result.figure}", f"     - {result.value:.4g}",
                  f"     - {result.limit()}", f"     - {result.verdict}"]

    misses = [result for result in results if result.verdict != "met"]
    lines.append("")
    if not misses:
        lines += [f"All {len(results)} figures met.", ""]
        return "\n".join(lines)
    lines += [f"{len(misses)} of {len(results)} figures missed:", ""]
    for result in misses:
        code = "" if result.code is None else f" at code {result.code}"
        past = f"{result.past() * 1000:.3g} mV" if result.unit == "V" else f"{result.past():.3g} {result.unit}"
        lines.append(f"- {result.figure} of {result.cell}{code} ({result.bench}) at {result.crossing.name} with "
                     f"iload {result.load} is {result.value:.4g} {result.unit} against {result.limit()}, "
                     f"{past.rstrip()} past the limit")
    lines.append("")
    return "\n".join(lines)
