"""Margins of the specification's rows and the plan's constraints, and the score that both sizer stages use."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import kit, spec
from .design import Design

# constraints of the plan, each judged like a row; sib_ldo_trim's own rows replaced the trim budget
HEADROOM = 0.15
SETTLING_BOUND = 0.95e-6
SETTLING_CORNER = "ss_125"

# Stretch rows rank only candidates whose least binding margin reaches this. The plan asks at least 5% after
# extraction, and extraction takes about 0.8 mV (1.3%) more undershoot than the sessions with the estimate.
STRETCH_GATE = 0.07
STRETCH_OFFSET = 10.0
FAILED = -1e3


class SizingError(ValueError):
    """A bounds file, a search setting or a candidate that can't be used."""


@dataclass(frozen=True)
class Margin:
    row: str
    corner: str
    load: str
    value: float
    margin: float


def constraint_rows() -> dict[str, spec.Row]:
    def row(name, minimum, maximum, unit):
        return spec.Row(name, "model", name, minimum, maximum, unit, False, "sib_ldo", (), 0)

    return {"headroom_vbp": row("headroom_vbp", HEADROOM, None, "V"),
            "headroom_vgso": row("headroom_vgso", HEADROOM, None, "V"),
            "settling_bound": row("settling_bound", None, SETTLING_BOUND * 1e6, "us")}


def settling_time(design: Design, limits: Path) -> float:
    """2 R_u C_ref of the candidate's own ladder unit and C_ref, at ss_125 with high passives."""
    corner = kit.corner(limits, SETTLING_CORNER)
    return 2 * kit.resistance(design.ladder_unit, design.kit, corner) * kit.capacitance(design.c_ref, design.kit,
                                                                                        corner)


def least(margins: list[Margin]) -> Margin:
    """The margin nearest to failing; the first of equals."""
    if not margins:
        raise SizingError("no margins to judge")
    found = margins[0]
    for margin in margins[1:]:
        if margin.margin < found.margin:
            found = margin
    return found


def worst_by_row(margins: list[Margin]) -> dict[str, Margin]:
    found = {}
    for margin in margins:
        if margin.row not in found or margin.margin < found[margin.row].margin:
            found[margin.row] = margin
    return found


def score(binding_margins: list[Margin], stretch_margins: list[Margin], crossing_margins: list[Margin] = ()) -> float:
    """Least binding margin, or above every such score the least stretch margin once it reaches the gate.

    Crossing margins rank between the two: past the gate a crossing short of it scores on its own margin above
    every design short of the gate, and the stretch rows rank only designs whose crossings reach it too.
    """
    worst = least(binding_margins).margin
    if worst < STRETCH_GATE:
        return worst
    offset = 0.0
    if crossing_margins:
        crossed = least(crossing_margins).margin
        if crossed < STRETCH_GATE:
            return STRETCH_OFFSET + crossed
        offset = STRETCH_OFFSET
    if not stretch_margins:
        return offset + worst if crossing_margins else worst
    return offset + STRETCH_OFFSET + least(stretch_margins).margin
