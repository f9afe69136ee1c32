"""Typed design of sib_ldo, read from and written to designs/*.toml."""

from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass, fields, is_dataclass
from pathlib import Path


class DesignError(ValueError):
    """A design file that can't be used, with the file and field that failed."""


TRANSISTORS = ("nfet_01v8", "pfet_01v8")
RESISTORS = ("res_high_po_0p35",)
CAPACITORS = ("cap_mim_m3_1",)
STACKED_DEVICE = "cap_mim_m3_2"
RESISTOR_WIDTHS = {"res_high_po_0p35": 0.35, "res_high_po_1p41": 1.41}
GRID = 0.005

# the trim DAC's devices: its segments are wide stripes, because a 0.35 um stripe of 1 kOhm would be mostly head
SEGMENT_DEVICE = "res_high_po_1p41"
BOTTOM_DEVICE = "res_high_po_0p35"
SWITCHES = ("pfet_01v8", "pfet_01v8_lvt")

# the kit has no model for a shorter pfet_01v8_lvt
SHORTEST = {"pfet_01v8_lvt": 0.35}


@dataclass(frozen=True)
class Resistor:
    """res_high_po stripes of one width and length, in series."""

    device: str
    stripes: int
    width: float
    length: float


@dataclass(frozen=True)
class Capacitor:
    """Equal MIM units in parallel, each with a cap_mim_m3_2 of the same size over it when stacked."""

    device: str
    units: int
    width: float
    length: float
    stacked: bool = False


@dataclass(frozen=True)
class Transistor:
    """A MOS device of total width W drawn as equal fingers."""

    device: str
    width: float
    length: float
    fingers: int

    @property
    def finger_width(self) -> float:
        return self.width / self.fingers


@dataclass(frozen=True)
class Trim:
    """The 4-bit DAC of sib_ldo_trim: the string with its total R_S at tt_27, switch tree, inverters and C_ff."""

    resistance: float
    bottom_stripes: int
    switch: Transistor
    inverter_n: Transistor
    inverter_p: Transistor
    c_ff: Capacitor


TRIM_PARTS = {
    "switch": (Transistor, SWITCHES),
    "inverter_n": (Transistor, ("nfet_01v8",)),
    "inverter_p": (Transistor, ("pfet_01v8",)),
    "c_ff": (Capacitor, CAPACITORS),
}


@dataclass(frozen=True)
class Design:
    name: str
    kit: str
    ladder_units: int
    ladder_tap: int
    ladder_unit: Resistor
    tail: Resistor
    c_ref: Capacitor
    pair: Transistor
    mirror: Transistor
    pass_device: Transistor
    c_gate: Capacitor | None = None
    c_c: Capacitor | None = None
    r_z: Resistor | None = None
    c_out: Capacitor | None = None
    r_b: Resistor | None = None
    trim: Trim | None = None


PARTS = {
    "ladder_unit": Resistor,
    "tail": Resistor,
    "c_ref": Capacitor,
    "pair": Transistor,
    "mirror": Transistor,
    "pass_device": Transistor,
    "c_gate": Capacitor,
    "c_c": Capacitor,
    "r_z": Resistor,
    "c_out": Capacitor,
    "r_b": Resistor,
}
OPTIONAL = ("c_gate", "c_c", "r_z", "c_out", "r_b")
DEVICES = {Resistor: RESISTORS, Capacitor: CAPACITORS, Transistor: TRANSISTORS}

# fields that a table may leave out, with their values when it does
DEFAULTS = {"stacked": False}

# only C_out has the floorplan and the wiring for a second MIM over its units
STACKABLE = ("c_out",)


def kit_root(kit: str) -> Path:
    """The kit's folder under PDK_ROOT; a kit that is not installed is an error."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not (root / "libs.tech").is_dir():
        raise DesignError(f"kit {kit!r} is not installed under {root.parent}")
    return root


def _number(value, where: str, integer: bool = False) -> float | int:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: expected a number, got {value!r}")
    if integer and not isinstance(value, int):
        raise DesignError(f"{where}: expected a whole number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}: must be positive and finite, got {value!r}")
    return value


def _part(kind: type, table, where: str, devices: tuple[str, ...] | None = None, stackable: bool = False):
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table, got {table!r}")
    names = [field.name for field in fields(kind)]
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise DesignError(f"{where}.{unknown[0]}: unknown field")
    values = {}
    for name in names:
        if name not in table:
            if name in DEFAULTS:
                values[name] = DEFAULTS[name]
                continue
            raise DesignError(f"{where}.{name}: missing")
        value = table[name]
        if name == "device":
            allowed = devices or DEVICES[kind]
            if value not in allowed:
                raise DesignError(f"{where}.device: unknown device {value!r}, expected one of {', '.join(allowed)}")
        elif name == "stacked":
            if not stackable:
                raise DesignError(f"{where}.stacked: only {', '.join(STACKABLE)} can stack cap_mim_m3_2 over its "
                                  "units")
            if not isinstance(value, bool):
                raise DesignError(f"{where}.stacked: expected true or false, got {value!r}")
        else:
            value = _number(value, f"{where}.{name}", integer=name in ("stripes", "units", "fingers"))
        values[name] = value
    if kind is Resistor and abs(values["width"] - RESISTOR_WIDTHS[values["device"]]) > 1e-9:
        raise DesignError(f"{where}.width: {values['device']} is {RESISTOR_WIDTHS[values['device']]} um wide, "
                          f"not {values['width']}")
    if kind is Transistor:
        if values["fingers"] % 2:
            raise DesignError(f"{where}.fingers: must be even so that a source sits at both ends, got {values['fingers']}")
        shortest = SHORTEST.get(values["device"], 0.0)
        if values["length"] < shortest - 1e-9:
            raise DesignError(f"{where}.length: {values['device']} has no model under {shortest} um, "
                              f"got {values['length']}")
        finger = values["width"] / values["fingers"]
        if abs(finger / GRID - round(finger / GRID)) > 1e-6:
            raise DesignError(f"{where}.width: a finger of {finger:g} um is off the {GRID} um grid")
    if kind is Capacitor:
        for name in ("width", "length"):
            if abs(values[name] / GRID - round(values[name] / GRID)) > 1e-6:
                raise DesignError(f"{where}.{name}: {values[name]:g} um is off the {GRID} um grid")
    return kind(**values)


def _trim(table, where: str) -> Trim:
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table, got {table!r}")
    names = [field.name for field in fields(Trim)]
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise DesignError(f"{where}.{unknown[0]}: unknown field")
    for name in names:
        if name not in table:
            raise DesignError(f"{where}.{name}: missing")
    values = {"resistance": float(_number(table["resistance"], f"{where}.resistance")),
              "bottom_stripes": _number(table["bottom_stripes"], f"{where}.bottom_stripes", integer=True)}
    for name, (kind, devices) in TRIM_PARTS.items():
        values[name] = _part(kind, table[name], f"{where}.{name}", devices)
    return Trim(**values)


def from_dict(data: dict, source: str = "<design>") -> Design:
    known = {"name", "kit", "ladder", "trim"} | set(PARTS)
    unknown = sorted(set(data) - known)
    if unknown:
        raise DesignError(f"{source}: {unknown[0]}: unknown field")
    for key in ("name", "kit", "ladder"):
        if key not in data:
            raise DesignError(f"{source}: {key}: missing")
    if not isinstance(data["name"], str) or not data["name"]:
        raise DesignError(f"{source}: name: expected a cell name")
    if not isinstance(data["kit"], str):
        raise DesignError(f"{source}: kit: expected a kit name")
    try:
        kit_root(data["kit"])
    except DesignError as error:
        raise DesignError(f"{source}: kit: {error}") from None

    ladder = data["ladder"]
    if not isinstance(ladder, dict):
        raise DesignError(f"{source}: ladder: expected a table")
    for key in ladder:
        if key not in ("units", "tap"):
            raise DesignError(f"{source}: ladder.{key}: unknown field")
    for key in ("units", "tap"):
        if key not in ladder:
            raise DesignError(f"{source}: ladder.{key}: missing")
    units = _number(ladder["units"], f"{source}: ladder.units", integer=True)
    tap = _number(ladder["tap"], f"{source}: ladder.tap", integer=True)
    if tap >= units:
        raise DesignError(f"{source}: ladder.tap: {tap} must be below ladder.units ({units})")

    parts = {}
    for name, kind in PARTS.items():
        if name not in data:
            if name in OPTIONAL:
                parts[name] = None
                continue
            raise DesignError(f"{source}: {name}: missing")
        parts[name] = _part(kind, data[name], f"{source}: {name}", stackable=name in STACKABLE)
    trim = _trim(data["trim"], f"{source}: trim") if "trim" in data else None
    return Design(name=data["name"], kit=data["kit"], ladder_units=units, ladder_tap=tap, trim=trim, **parts)


def _field_at(text: str, message: str) -> str:
    """The table and key of the line a TOML error points at, as 'table.key: '."""
    found = re.search(r"line (\d+)", message)
    if not found:
        return ""
    lines = text.splitlines()[: int(found.group(1))]
    if not lines:
        return ""
    key = re.match(r"\s*([A-Za-z0-9_]+)\s*=", lines[-1])
    table = next((re.match(r"\s*\[([^\]]+)\]", line).group(1) for line in reversed(lines)
                  if re.match(r"\s*\[([^\]]+)\]", line)), None)
    parts = [part for part in (table, key.group(1) if key else None) if part]
    return ".".join(parts) + ": " if parts else ""


def load(path: str | Path) -> Design:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {_field_at(text, str(error))}{error}") from None
    return from_dict(data, str(path))


def _table(name: str, part) -> list[str]:
    lines = ["", f"[{name}]"]
    for field in fields(part):
        value = getattr(part, field.name)
        if is_dataclass(value):
            continue
        if field.name in DEFAULTS and value == DEFAULTS[field.name]:
            continue
        if isinstance(value, bool):
            lines.append(f"{field.name} = {str(value).lower()}")
            continue
        lines.append(f'{field.name} = "{value}"' if isinstance(value, str) else f"{field.name} = {value!r}")
    return lines


def dumps(design: Design) -> str:
    lines = [f'name = "{design.name}"', f'kit = "{design.kit}"', "",
             "[ladder]", f"units = {design.ladder_units}", f"tap = {design.ladder_tap}"]
    for name in PARTS:
        part = getattr(design, name)
        if part is not None:
            lines += _table(name, part)
    if design.trim is not None:
        lines += _table("trim", design.trim)
        for name in TRIM_PARTS:
            lines += _table(f"trim.{name}", getattr(design.trim, name))
    return "\n".join(lines) + "\n"
