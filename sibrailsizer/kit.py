"""Resistance and capacitance of the kit's passives, from its model terms."""

from __future__ import annotations

import functools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .design import RESISTOR_WIDTHS, STACKED_DEVICE, Capacitor, DesignError, Resistor, kit_root

# Terms of sky130_fd_pr__res_high_po in the combined library's models_resistors.spice
HEAD_SHEET = 345.8312
HEAD_WIDTH_ADD = 0.1558
BODY_DW = -0.001
NARROW_SLOPE = 0.0672
NARROW_WIDTH = 0.69
LENGTH_ADD = 0.247
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
BODY_TNOM = 30.0


FET_FILES = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}
PASSIVE_FILES = {"typical": "nom", "high": "high", "low": "low"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typical"
    cap: str = "typical"


def corners(limits: str | Path) -> list[Corner]:
    """The specification's corners from the locked limits file."""
    data = tomllib.loads(Path(limits).read_text())
    found = []
    for entry in data.get("corner", []):
        found.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                            entry.get("res", "typical"), entry.get("cap", "typical")))
    if not found:
        raise DesignError(f"{limits}: no [[corner]] entries")
    return found


def corner(limits: str | Path, name: str) -> Corner:
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise DesignError(f"{limits}: no corner named {name!r}")


def _parameter(path: Path, name: str) -> float:
    """Value of '.param NAME = {A+corner_factor*B}' at corner_factor 1, without its Monte Carlo part."""
    pattern = re.compile(r"^\.param\s+" + re.escape(name) + r"\s*=\s*\{([^}]*)\}", re.M)
    found = pattern.search(path.read_text())
    if not found:
        raise DesignError(f"{path}: no parameter {name}")
    expression = found.group(1).replace("corner_factor", "1.0")
    if not re.fullmatch(r"[0-9eE.+\-* ]+", expression):
        raise DesignError(f"{path}: {name}: can't read {found.group(1)!r}")
    return float(eval(expression, {"__builtins__": {}}))


def _continuous(kit: str) -> Path:
    return kit_root(kit) / "libs.tech" / "combined" / "continuous"


def sheet_terms(kit: str, process: str, res: str) -> dict[str, float]:
    folder = _continuous(kit)
    passive = folder / f"parameters_res_{PASSIVE_FILES[res]}.spice"
    fet = folder / f"parameters_fet_{FET_FILES[process]}.spice"
    return {
        "body_sheet": _parameter(passive, "sw_sky130_fd_pr__res_high_po_rs"),
        "head_factor": _parameter(passive, "sw_poly_head_res"),
        "polycd": _parameter(fet, "sw_polycd") * 1e6,
    }


def stripe_resistance(width: float, length: float, temp: float, terms: dict[str, float]) -> float:
    """One res_high_po stripe: its head in series with its body."""
    polycd = terms["polycd"]
    width_effective = width + BODY_DW + polycd * 2.0 - NARROW_SLOPE * max(NARROW_WIDTH - width, 0.0) + 2.0 * polycd * 1e-6
    length_effective = length + LENGTH_ADD
    head = HEAD_SHEET * terms["head_factor"] / (width_effective + HEAD_WIDTH_ADD)
    rise = temp - BODY_TNOM
    body = terms["body_sheet"] * length_effective / width_effective * (1.0 + BODY_TC1 * rise + BODY_TC2 * rise * rise)
    return head + body


def stripe_length(device: str, wanted: float, kit: str, corner: Corner) -> float:
    """Length of one stripe of the device that has the wanted resistance at a corner."""
    width = RESISTOR_WIDTHS[device]
    terms = sheet_terms(kit, corner.process, corner.res)
    # the formula is a straight line in the drawn length
    at_zero = stripe_resistance(width, 0.0, corner.temp, terms)
    slope = stripe_resistance(width, 1.0, corner.temp, terms) - at_zero
    length = (wanted - at_zero) / slope
    if length <= 0:
        raise DesignError(f"{device}: {wanted:.0f} Ohm is less than its head alone at {corner.name}")
    return length


def resistance(resistor: Resistor, kit: str, corner: Corner) -> float:
    """Resistance in ohms of a stripe string at a corner."""
    width = RESISTOR_WIDTHS[resistor.device]
    if abs(width - resistor.width) > 1e-9:
        raise DesignError(f"{resistor.device} is drawn {width} um wide, not {resistor.width}")
    terms = sheet_terms(kit, corner.process, corner.res)
    return resistor.stripes * stripe_resistance(resistor.width, resistor.length, corner.temp, terms)


def read_mim_terms(text: str, device: str, where: str) -> tuple[str, str]:
    """Names of the area and edge parameters that a MIM device's subcircuit reads, from the text of a model file."""
    found = re.search(r"^\.subckt\s+sky130_fd_pr__" + re.escape(device) + r"\s(.*?)^\.ends", text, re.M | re.S)
    if not found:
        raise DesignError(f"{where}: no subcircuit sky130_fd_pr__{device}")
    body = found.group(1)
    width = re.search(r"\bwc\s*=\s*\{\s*w\s*\+\s*(\w+)\s*\*\s*1e6\s*\}", body)
    length = re.search(r"\blc\s*=\s*\{\s*l\s*\+\s*(\w+)\s*\*\s*1e6\s*\}", body)
    area = re.search(r"\bcarea\s*=\s*\{\s*(\w+)\s*\*\s*wc\s*\*\s*lc\b", body)
    if not (width and length and area) or width.group(1) != length.group(1):
        raise DesignError(f"{where}: can't read the area and edge terms of sky130_fd_pr__{device}")
    return area.group(1), width.group(1)


@functools.lru_cache(maxsize=16)
def mim_terms(kit: str, device: str) -> tuple[str, str]:
    path = _continuous(kit) / "models_capacitors.spice"
    return read_mim_terms(path.read_text(), device, str(path))


def capacitance(capacitor: Capacitor, kit: str, corner: Corner | None = None) -> float:
    """Capacitance in farads of a MIM array at a corner (typical with none), both MIMs of a stacked unit."""
    level = corner.cap if corner else "typical"
    path = _continuous(kit) / f"parameters_cap_{PASSIVE_FILES[level]}.spice"
    total = 0.0
    for device in (capacitor.device, STACKED_DEVICE) if capacitor.stacked else (capacitor.device,):
        area_term, edge_term = mim_terms(kit, device)
        area = _parameter(path, area_term)
        grow = _parameter(path, edge_term) * 1e6
        total += capacitor.units * area * (capacitor.width + grow) * (capacitor.length + grow)
    return total
