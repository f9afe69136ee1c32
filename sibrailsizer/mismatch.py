"""Mismatch of the ladder, pair and mirror: the kit's own draws placed on one group at a time, and the hand figures."""

from __future__ import annotations

import ast
import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import equations, kit, netlist
from .design import Design, kit_root

GROUPS = {"ladder": ("RLADDER",), "pair": ("MPAIR_REF", "MPAIR_FB"), "mirror": ("MMIRROR_IN", "MMIRROR_OUT")}
DEVICES = ("nfet_01v8", "pfet_01v8", "res_high_po_0p35")

# simulated sigma of a group against its hand figure, and the share of the full run's variance
# that the three groups must explain
RATIO = 0.30
COVERED = 0.5

GLOBAL_FILE = "continuous/models_global.spice"
FET_FILE = "continuous/models_fet.spice"
RESISTOR_FILE = "continuous/models_resistors.spice"
WRAPPER_FILE = "rescap/sky130_fd_pr__model__res.model.spice"

DRAW = re.compile(r"AGAUSS\s*\([^)]*\)", re.I)


class MismatchError(ValueError):
    """A kit file, term, group or instance that can't be used."""


# kit terms

@dataclass(frozen=True)
class Term:
    """One mismatch draw of a kit device and the expression of the kit in which it enters."""

    device: str
    quantity: str  # delvto in V, or head and body as relative resistance
    name: str
    value: float
    expression: str
    source: str
    element: str  # path of the kit's element below the instance, as ngspice names it
    width: float | None = None  # fixed drawn width of a resistor device

    def sigma(self, width: float, length: float) -> float:
        """Change per unit normal draw at the given drawn size (um), as the kit scales it."""
        names = {self.name: self.value, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0, "w": width, "l": length,
                 "mult": 1.0}
        if self.quantity == "delvto":
            return _evaluate(self, names, 1.0, 0.0) - _evaluate(self, names, 0.0, 0.0)
        return _evaluate(self, names, 1.0, 1.0) / _evaluate(self, names, 0.0, 1.0) - 1.0


def _evaluate(term: Term, names: dict[str, float], draw: float, other: float) -> float:
    """The term's expression with the draw set, every other kit parameter (corner terms) set to other."""
    text = DRAW.sub("draw", term.expression)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise MismatchError(f"{term.source}: can't read {term.expression!r}") from None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Constant, ast.Load, ast.Add, ast.Sub,
               ast.Mult, ast.Div, ast.USub, ast.UAdd, ast.Pow)
    for node in ast.walk(tree):
        if not isinstance(node, allowed):
            raise MismatchError(f"{term.source}: can't read {term.expression!r}")
    found = {node.id for node in ast.walk(tree) if isinstance(node, ast.Name)}
    values = {name: other for name in found}
    values.update({key: value for key, value in names.items() if key in found})
    values.update(draw=draw, sqrt=math.sqrt, max=max, min=min)
    return float(eval(compile(tree, term.source, "eval"), {"__builtins__": {}}, values))


def _statements(path: Path) -> list[str]:
    """The file's statements with continuation lines joined and comments dropped."""
    if not path.is_file():
        raise MismatchError(f"kit file {path} is missing")
    found: list[str] = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split(";", 1)[0].rstrip()
        if stripped.startswith("+") and found:
            found[-1] += " " + stripped[1:].strip()
        else:
            found.append(stripped)
    return found


def _block(path: Path, subcircuit: str) -> list[str]:
    statements = _statements(path)
    for index, statement in enumerate(statements):
        words = statement.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == subcircuit:
            block = []
            for line in statements[index:]:
                block.append(line)
                if line.lower().startswith(".ends"):
                    return block
            raise MismatchError(f"{path}: subcircuit {subcircuit} has no .ends")
    raise MismatchError(f"{path}: no subcircuit {subcircuit}")


def _assignment(path: Path, statements: list[str], name: str, where: str) -> str:
    pattern = re.compile(r"(?<![\w.])" + re.escape(name) + r"\s*=\s*\{([^}]*)\}")
    for statement in statements:
        found = pattern.search(statement)
        if found:
            return found.group(1)
    raise MismatchError(f"{path}: {where} has no term {name}")


def _global_value(path: Path, name: str) -> float:
    if not path.is_file():
        raise MismatchError(f"kit file {path} is missing")
    found = re.search(r"^\+?\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)\s*(?:;|$)", path.read_text(), re.M)
    if not found:
        raise MismatchError(f"{path}: no mismatch term {name}")
    value = float(found.group(1))
    if not math.isfinite(value) or value <= 0.0:
        raise MismatchError(f"{path}: mismatch term {name} is {value}")
    return value


def _term(root: Path, device: str, quantity: str, expression: str, source: Path, element: str,
          width: float | None = None) -> Term:
    if len(DRAW.findall(expression)) != 1:
        raise MismatchError(f"{source}: {device} {quantity} has no single AGAUSS draw in {expression!r}")
    names = sorted(set(re.findall(r"\bsw_mm_\w+", expression)))
    if len(names) != 1:
        raise MismatchError(f"{source}: {device} {quantity} has no single sw_mm_ term in {expression!r}")
    value = _global_value(root / GLOBAL_FILE, names[0])
    return Term(device, quantity, names[0], value, expression, str(source), element.lower(), width)


def coefficients(kit_name: str = "sky130A", root: Path | None = None) -> dict[str, list[Term]]:
    """The mismatch draws of nfet_01v8, pfet_01v8 and res_high_po_0p35, read from the kit's model files.

    root is the kit's combined library folder, by default the one under PDK_ROOT.
    """
    root = Path(root) if root else kit_root(kit_name) / "libs.tech" / "combined"
    found = {}

    # MOSFETs: the draw enters delvto, for nfet_01v8 through swx_vth and its size factors
    path = root / FET_FILE
    for device in ("nfet_01v8", "pfet_01v8"):
        name = f"{netlist.PREFIX}{device}"
        block = _block(path, name)
        delvto = _assignment(path, block, "delvto", name)
        if re.search(r"\bswx_vth\b", delvto):
            delvto = re.sub(r"\bswx_vth\b", "(" + _assignment(path, block, "swx_vth", name) + ")", delvto)
        transistors = [line.split()[0] for line in block if line[0] in "mM"]
        if len(transistors) != 1:
            raise MismatchError(f"{path}: {name} holds {len(transistors)} MOSFETs, not one")
        found[device] = [_term(root, device, "delvto", delvto, path, transistors[0])]

    # res_high_po_0p35 is res_high_po at its fixed width, with a draw in each of its two models
    wrapper = root / WRAPPER_FILE
    name = f"{netlist.PREFIX}res_high_po_0p35"
    calls = [line for line in _block(wrapper, name) if line.lower().startswith("x")]
    width = re.search(r"\bw\s*=\s*([0-9.]+)", calls[0]) if calls else None
    if not calls or f"{netlist.PREFIX}res_high_po " not in calls[0] + " " or not width:
        raise MismatchError(f"{wrapper}: {name} does not call {netlist.PREFIX}res_high_po at a fixed width")
    path = root / RESISTOR_FILE
    block = _block(path, f"{netlist.PREFIX}res_high_po")
    terms = []
    for quantity, model in (("head", "rhead_model"), ("body", "rbody_model")):
        cards = [line for line in block if re.match(r"\.model\s+" + model + r"\b", line, re.I)]
        if not cards:
            raise MismatchError(f"{path}: {netlist.PREFIX}res_high_po has no model {model}")
        resistors = [line.split()[0] for line in block if line[0] in "rR" and len(line.split()) > 3
                     and line.split()[3].lower() == model.lower()]
        if len(resistors) != 1:
            raise MismatchError(f"{path}: {netlist.PREFIX}res_high_po has {len(resistors)} resistors of {model}")
        terms.append(_term(root, "res_high_po_0p35", quantity, _assignment(path, cards, "rsh", model), path,
                           f"{calls[0].split()[0]}.{resistors[0]}", float(width.group(1))))
    found["res_high_po_0p35"] = terms
    return found


# offsets

def members(design: Design, group: str) -> list[netlist.Instance]:
    if group not in GROUPS:
        raise MismatchError(f"unknown mismatch group {group!r}, not one of {', '.join(GROUPS)}")
    return [instance for instance in netlist.instances(design) if instance.group in GROUPS[group]]


def head_and_body(design: Design, corner: kit.Corner) -> tuple[float, float]:
    """Head and body of one ladder stripe in ohms, split from kit.py's formula."""
    unit = design.ladder_unit
    terms = kit.sheet_terms(design.kit, corner.process, corner.res)
    whole = kit.stripe_resistance(unit.width, unit.length, corner.temp, terms)
    slope = kit.stripe_resistance(unit.width, unit.length + 1.0, corner.temp, terms) - whole
    body = slope * (unit.length + kit.LENGTH_ADD)
    return whole - body, body


def probes(design: Design, dut: str, terms: dict | None = None) -> dict[str, str]:
    """ngspice vectors of every group instance's drawn quantities, by a name of our own.

    A MOSFET finger's draw is read as its delvto, a stripe's as the resistance of its head and of its body.
    dut is the instance name of the cell in the bench.
    """
    terms = terms or coefficients(design.kit)
    found = {}
    for group in GROUPS:
        for instance in members(design, group):
            for term in terms[instance.device]:
                parameter = "delvto" if term.quantity == "delvto" else "resistance"
                letter = term.element.split(".")[-1][0]
                found[f"draw_{instance.name.lower()}_{term.quantity}"] = (
                    f"@{letter}.{dut.lower()}.x{instance.name.lower()}.{term.element}[{parameter}]")
    return found


def drawn(design: Design, group: str, printed: dict, nominal: dict, terms: dict | None = None) -> dict[str, float]:
    """The kit's own draw for every instance of the group, from the probes printed with and without mismatch.

    A MOSFET finger's offset is its change of delvto in V. A stripe's is the relative change of its head and
    body together, so that apply() scales the whole stripe.
    """
    terms = terms or coefficients(design.kit)
    found = {}
    for instance in members(design, group):
        values = {}
        for term in terms[instance.device]:
            name = f"draw_{instance.name.lower()}_{term.quantity}"
            for where, table in (("sample", printed), ("nominal run", nominal)):
                value = table.get(name)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise MismatchError(f"{instance.name}: the {where} gives {name} as {value!r}")
            values[term.quantity] = (float(printed[name]), float(nominal[name]))
        if "delvto" in values:
            found[instance.name] = values["delvto"][0] - values["delvto"][1]
            continue
        drawn_total = sum(sample for sample, _ in values.values())
        nominal_total = sum(reference for _, reference in values.values())
        if not (drawn_total > 0.0 and nominal_total > 0.0):
            raise MismatchError(f"{instance.name}: stripe of {drawn_total} Ohm against {nominal_total} Ohm")
        found[instance.name] = drawn_total / nominal_total - 1.0
    return found


def apply(netlist_text: str, offsets: dict[str, float]) -> str:
    """The netlist with each offset placed on its instance.

    The kit's fet and resistor subcircuits take no parameter for either. ngspice drops an unknown one on an
    X line without a word (delvto and swx_vth were tried, and the device did not move), and the kit builds
    its own delvto inside the subcircuit. So each instance gets one element in series, on a node of its own.
    A MOSFET's gate is fed through a source of the offset, so the finger sees v(gate) - offset. For 10 mV at
    tt this gave the same drain current as delvto raised by 10 mV (altered in ngspice) to 0.01%. A stripe
    gets a VCVS on its r0 side of offset times its own voltage, so it reads (1 + offset) times its value.
    """
    lines = netlist_text.split("\n")
    index = {}
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX":
            index.setdefault(words[0][1:].upper(), []).append(number)

    for name, offset in offsets.items():
        places = index.get(name.upper(), [])
        if len(places) != 1:
            raise MismatchError(f"instance {name} is {'not in' if not places else 'repeated in'} the netlist")
        if not math.isfinite(offset):
            raise MismatchError(f"instance {name}: offset {offset} is not a number")
        words = lines[places[0]].split()
        device = next((word for word in words if word.startswith(netlist.PREFIX)), "")
        kind = device[len(netlist.PREFIX):]
        if kind in ("nfet_01v8", "pfet_01v8"):
            gate = words[2]
            words[2] = f"{name}_GATE"
            lines[places[0]] = f"V{name}_MM {gate} {words[2]} {offset:.9g}\n" + " ".join(words)
        elif kind.startswith("res_"):
            top, bottom = words[1], words[2]
            words[1] = f"{name}_TOP"
            lines[places[0]] = f"E{name}_MM {top} {words[1]} {words[1]} {bottom} {offset:.9g}\n" + " ".join(words)
        else:
            raise MismatchError(f"instance {name} is a {device or 'device'} that takes no mismatch offset")
    return "\n".join(lines)


# hand figures

def gm_ratio(point) -> float:
    """gm of the mirror over gm of the pair, each the mean of its two sides, from an operating point."""
    pair = (point.devices["MPAIR_REF"]["gm"] + point.devices["MPAIR_FB"]["gm"]) / 2.0
    mirror = (point.devices["MMIRROR_IN"]["gm"] + point.devices["MMIRROR_OUT"]["gm"]) / 2.0
    if not (pair > 0.0 and mirror > 0.0):
        raise MismatchError(f"operating point at {point.corner}: gm of pair {pair} and mirror {mirror}")
    return mirror / pair


def hand_shift(design: Design, group: str, offsets: dict[str, float], corner: kit.Corner, ratio: float) -> float:
    """Shift of the output in V by hand for one set of the group's offsets, with the loop at unity gain.

    ratio is gm_ratio() at the corner.
    """
    found = members(design, group)
    if sorted(offsets) != sorted(instance.name for instance in found):
        raise MismatchError(f"offsets for {', '.join(sorted(offsets))} do not match the {group}'s instances")
    if group == "ladder":
        lower = design.ladder_tap * design.ladder_unit.stripes
        scaled = [1.0 + offsets[instance.name] for instance in found]
        return corner.vdd * (sum(scaled[:lower]) / sum(scaled) - lower / len(scaled))

    # a threshold raised on the reference side of the pair lowers the output, on the diode side of the mirror
    # it raises it by the mirror's gm over the pair's
    (first, second), gain = {"pair": (("MPAIR_REF", "MPAIR_FB"), -1.0),
                             "mirror": (("MMIRROR_IN", "MMIRROR_OUT"), ratio)}[group]

    def mean(side: str) -> float:
        values = [offsets[instance.name] for instance in found if instance.group == side]
        return sum(values) / len(values)

    return gain * (mean(first) - mean(second))


def hand_sigma(design: Design, corner: kit.Corner, folder: Path | None = None, terms: dict | None = None,
               point=None) -> dict[str, float]:
    """1-sigma of the output voltage in V from each group, with the loop at unity gain.

    The mirror's gm comes from an operating point run in folder (a temporary one by default), or from point.
    """
    terms = terms or coefficients(design.kit)
    if point is None:
        with tempfile.TemporaryDirectory(prefix="mismatch_op_") as scratch:
            point = equations.operating_point(design, corner, 0.0, Path(folder or scratch))

    # ladder
    head, body = head_and_body(design, corner)
    head_term, body_term = terms["res_high_po_0p35"]
    stripe = math.hypot(head * head_term.sigma(head_term.width, design.ladder_unit.length),
                        body * body_term.sigma(body_term.width, design.ladder_unit.length))
    ladder = members(design, "ladder")
    lower = design.ladder_tap * design.ladder_unit.stripes
    upper = len(ladder) - lower
    total = (head + body) * len(ladder)
    # each lower stripe moves REF_1V2 by vdd R_upper / R_total^2 per ohm, each upper one by vdd R_lower / R_total^2
    slope_lower = corner.vdd * upper * (head + body) / total ** 2
    slope_upper = corner.vdd * lower * (head + body) / total ** 2
    found = {"ladder": stripe * math.sqrt(lower * slope_lower ** 2 + upper * slope_upper ** 2)}

    # pair and mirror: every finger draws alone, as the kit does, so a side of n fingers has 1/sqrt(n) of one
    def side(transistor) -> float:
        (term,) = terms[transistor.device]
        return term.sigma(transistor.finger_width, transistor.length) / math.sqrt(transistor.fingers)

    found["pair"] = math.sqrt(2.0) * side(design.pair)
    found["mirror"] = math.sqrt(2.0) * side(design.mirror) * gm_ratio(point)
    return found
