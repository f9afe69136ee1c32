"""The trim DAC of sib_ldo_trim: tap fractions and the string's stripes from the kit's formula."""

from __future__ import annotations

from dataclasses import dataclass

from . import kit
from .design import BOTTOM_DEVICE, GRID, RESISTOR_WIDTHS, SEGMENT_DEVICE, Design, DesignError, Resistor

CODES = 16
BITS = 4
LOW_OUTPUT = 1.2
STEP = 0.02

# the string is sized at the typical corner of the specification
TYPICAL = kit.Corner("tt_27", "tt", 27.0, 1.8)


def fraction(code: int) -> float:
    """Share of R_S below tap code, so that the output steps by 20 mV for each code."""
    if not 0 <= code < CODES:
        raise DesignError(f"code {code} is outside 0 to {CODES - 1}")
    return LOW_OUTPUT / (LOW_OUTPUT + STEP * code)


def output(code: int, reference: float = LOW_OUTPUT) -> float:
    """The output that tap code gives with LPI held at the reference."""
    return reference / fraction(code)


@dataclass(frozen=True)
class String:
    """The string from SENSE down: segment c joins tap c (above) to tap c + 1, then the bottom stripes to VSS."""

    segments: tuple[Resistor, ...]
    bottom: Resistor

    def resistances(self, kit_name: str, corner: kit.Corner) -> tuple[list[float], float]:
        return ([kit.resistance(segment, kit_name, corner) for segment in self.segments],
                kit.resistance(self.bottom, kit_name, corner))

    def fractions(self, kit_name: str, corner: kit.Corner) -> list[float]:
        """Share of the whole string below each tap at a corner, from the kit's formula."""
        segments, bottom = self.resistances(kit_name, corner)
        total = sum(segments) + bottom
        below = [bottom]
        for value in reversed(segments):
            below.append(below[-1] + value)
        return [share / total for share in reversed(below)]


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 6)


def string(design: Design) -> String:
    """Stripe lengths that put every tap at its fraction of R_S at the typical corner, snapped to the grid."""
    if design.trim is None:
        raise DesignError(f"{design.name} has no trim DAC")
    total = design.trim.resistance
    segments = []
    for code in range(CODES - 1):
        wanted = total * (fraction(code) - fraction(code + 1))
        length = kit.stripe_length(SEGMENT_DEVICE, wanted, design.kit, TYPICAL)
        segments.append(Resistor(SEGMENT_DEVICE, 1, RESISTOR_WIDTHS[SEGMENT_DEVICE], snap(length)))
    stripes = design.trim.bottom_stripes
    length = kit.stripe_length(BOTTOM_DEVICE, total * fraction(CODES - 1) / stripes, design.kit, TYPICAL)
    bottom = Resistor(BOTTOM_DEVICE, stripes, RESISTOR_WIDTHS[BOTTOM_DEVICE], snap(length))
    return String(tuple(segments), bottom)
