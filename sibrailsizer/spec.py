"""Rows of the specification, read from the same limits file that sign-off judges."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

# every row of the locked specification; a row outside this list stops the sizer until it is taught
KNOWN = ("phase_margin", "vout", "vout_mc", "load_step_undershoot", "quiescent_current", "noise", "line_step_change",
         "line_step_settling", "line_step_ringing", "psrr_1mhz", "area", "trim_phase_margin", "trim_vout_low",
         "trim_vout_high", "trim_quiescent_current", "trim_noise", "trim_monotonic", "trim_dnl", "trim_vout_low_mc",
         "trim_load_step_undershoot", "trim_line_step_change", "trim_line_step_settling", "trim_line_step_ringing")


class SpecError(ValueError):
    """A specification row that can't be used, named with its file."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    cell: str
    loads: tuple[str, ...]
    samples: int
    codes: tuple[int, ...] = ()

    def margin(self, value: float) -> float:
        """Distance to the nearer limit, negative when the value misses.

        A one-sided row divides it by the limit's size, a window by its half width, so that the centre of the
        window counts as 100%.
        """
        if self.minimum is not None and self.maximum is not None:
            half = (self.maximum - self.minimum) / 2
            return min(value - self.minimum, self.maximum - value) / half
        if self.minimum is not None:
            return (value - self.minimum) / abs(self.minimum)
        return (self.maximum - value) / abs(self.maximum)

    def met(self, value: float) -> bool:
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def limit(self) -> str:
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g} {self.unit}".rstrip()
        if self.minimum is not None:
            return f"at least {self.minimum:g} {self.unit}".rstrip()
        return f"at most {self.maximum:g} {self.unit}".rstrip()


def _bound(entry: dict, key: str, where: str) -> float | None:
    if key not in entry:
        return None
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} = {value!r} is not a finite number")
    return float(value)


def rows(limits: str | Path) -> list[Row]:
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: {error}") from None
    entries = data.get("spec")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: no [[spec]] rows")

    found = []
    for entry in entries:
        name = entry.get("name")
        where = f"{path}: row {name}"
        if name not in KNOWN:
            raise SpecError(f"{where}: the sizer does not know this row")
        figure = entry.get("figure")
        if not isinstance(figure, str) or figure.count(".") != 1:
            raise SpecError(f"{where}: figure {figure!r} is not BENCH.NAME")
        minimum, maximum = _bound(entry, "min", where), _bound(entry, "max", where)
        if minimum is None and maximum is None:
            raise SpecError(f"{where}: the row has no min or max")
        if minimum is not None and maximum is not None and minimum > maximum:
            raise SpecError(f"{where}: min {minimum:g} is above max {maximum:g}")
        loads = entry.get("at", {}).get("iload", [])
        loads = [loads] if isinstance(loads, (str, int, float)) else loads
        if not isinstance(loads, list) or not all(isinstance(load, str) for load in loads):
            raise SpecError(f"{where}: iload {loads!r} is not a list of load strings")
        codes = entry.get("at", {}).get("code", [])
        codes = [codes] if isinstance(codes, int) and not isinstance(codes, bool) else codes
        if not isinstance(codes, list) or not all(isinstance(code, int) and not isinstance(code, bool)
                                                  and 0 <= code <= 15 for code in codes):
            raise SpecError(f"{where}: code {codes!r} is not a list of trim codes from 0 to 15")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise SpecError(f"{where}: samples = {samples!r} is not a count")
        bench, figure_name = figure.split(".")
        found.append(Row(name, bench, figure_name, minimum, maximum, str(entry.get("unit", "")),
                         bool(entry.get("stretch", False)), str(entry.get("cell", "sib_ldo")), tuple(loads), samples,
                         tuple(codes)))
    return found


def worst(row: Row, values: dict) -> tuple:
    """The key of values with the least margin to the row's limits; the first of equals wins."""
    if not values:
        raise SpecError(f"row {row.name}: no values to judge")
    least = None
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"row {row.name}: {key} has no finite value ({value!r})")
        if least is None or row.margin(value) < row.margin(values[least]):
            least = key
    return least
