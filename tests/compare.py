"""Relative comparison of a measured figure against its expected value, for the tests."""

from __future__ import annotations

import math
import numbers


def _value(name: str, label: str, value) -> float:
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name}: {label} value is {value!r}, not a finite number")
    return float(value)


def within(name: str, expected, measured, tolerance: float = 0.05) -> float:
    """Relative error of measured against expected; ValueError naming the figure when it is over tolerance."""
    expected = _value(name, "expected", expected)
    measured = _value(name, "measured", measured)
    if expected == 0.0:
        raise ValueError(f"{name}: expected value is zero, so a relative error has no meaning")

    error = abs(measured - expected) / abs(expected)
    if error > tolerance:
        raise ValueError(f"{name}: measured {measured:.6g} is {error:.2%} from expected {expected:.6g}, "
                         f"over the {tolerance:.2%} tolerance")
    return error
