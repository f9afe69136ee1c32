"""Schematic netlist of sib_ldo, one kit instance for each stripe, unit and finger."""

from __future__ import annotations

from dataclasses import dataclass

from .design import Capacitor, Design, Resistor, Transistor
from .primitives import DIFFUSION_STRIP

PORTS = ("VDD_1V8", "VDD_1V2", "LPI", "VSS")
PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Instance:
    """One kit device: its name, kind, nets in the kit's pin order, sizes, and the same sizes as expressions."""

    name: str
    device: str
    nets: tuple[str, ...]
    sizes: tuple[tuple[str, float], ...]
    group: str
    expressions: tuple[tuple[str, str], ...] = ()

    def line(self) -> str:
        sizes = " ".join(f"{key}={number(value)}" for key, value in self.sizes)
        return f"X{self.name} {' '.join(self.nets)} {PREFIX}{self.device} {sizes}"

    def parametric_line(self) -> str:
        sizes = " ".join(f"{key}={{{value}}}" for key, value in self.expressions)
        return f"X{self.name} {' '.join(self.nets)} {PREFIX}{self.device} {sizes}"


def number(value: float) -> str:
    return f"{round(value, 6):.10g}"


def _string(group: str, part: str, resistor: Resistor, nets: list[str]) -> list[Instance]:
    """Stripes in series through the given nets, lowest first."""
    return [Instance(f"{group}_{index}", resistor.device, (nets[index + 1], nets[index], "VSS"),
                     (("l", resistor.length),), group, (("l", f"{part}_l"),))
            for index in range(resistor.stripes)]


def _array(group: str, part: str, capacitor: Capacitor, top: str, bottom: str) -> list[Instance]:
    return [Instance(f"{group}_{index}", capacitor.device, (top, bottom),
                     (("w", capacitor.width), ("l", capacitor.length)), group, (("w", f"{part}_w"), ("l", f"{part}_l")))
            for index in range(capacitor.units)]


def junction_shares(index: int, fingers: int, matched: bool = False) -> tuple[float, float]:
    """Drain and source shares of finger index's two diffusion strips.

    A plain device has sources at both ends and drains between, so every drain strip is shared by two
    fingers, while a source strip is whole at an end finger and shared inside. In an interdigitated pair
    with a dummy finger at each end every strip is shared by two fingers.
    """
    if matched:
        return 0.5, 0.5
    return 0.5, 1.0 if index in (0, fingers - 1) else 0.5


def _fingers(group: str, part: str, transistor: Transistor, drain: str, gate: str, source: str,
             bulk: str, matched: bool = False, count: int | None = None,
             shares: tuple[float, float] | None = None) -> list[Instance]:
    found = []
    width = transistor.finger_width
    for index in range(transistor.fingers if count is None else count):
        finger_shares = shares or junction_shares(index, transistor.fingers, matched)
        sizes = [("w", width), ("l", transistor.length)]
        expressions = [("w", f"{part}_w"), ("l", f"{part}_l")]
        for (area, perimeter), share in zip((("ad", "pd"), ("as", "ps")), finger_shares):
            sizes += [(area, share * DIFFUSION_STRIP * width), (perimeter, share * 2 * (DIFFUSION_STRIP + width))]
            expressions += [(area, f"{share:g}*{DIFFUSION_STRIP:g}*{part}_w"),
                            (perimeter, f"{share * 2:g}*({DIFFUSION_STRIP:g}+{part}_w)")]
        found.append(Instance(f"{group}_{index}", transistor.device, (drain, gate, source, bulk), tuple(sizes), group,
                              tuple(expressions)))
    return found


def ladder_nets(design: Design) -> list[str]:
    """Nets of the ladder string from VSS up to VDD_1V8."""
    stripes = design.ladder_units * design.ladder_unit.stripes
    tap = design.ladder_tap * design.ladder_unit.stripes
    nets = ["VSS"] + [f"LADDER_{index}" for index in range(1, stripes)] + ["VDD_1V8"]
    nets[tap] = "REF_1V2"
    return nets


def instances(design: Design) -> list[Instance]:
    ladder = Resistor(design.ladder_unit.device, design.ladder_units * design.ladder_unit.stripes,
                      design.ladder_unit.width, design.ladder_unit.length)
    tail_nets = ["VSS"] + [f"TAIL_{index}" for index in range(1, design.tail.stripes)] + ["VS"]
    dummy = Resistor(design.ladder_unit.device, 1, design.ladder_unit.width, design.ladder_unit.length)

    found = []
    found += _string("RLADDER", "ladder_unit", ladder, ladder_nets(design))
    found += [Instance(f"RDUMMY_{index}", dummy.device, ("VSS", "VSS", "VSS"), (("l", dummy.length),), "RDUMMY",
                       (("l", "ladder_unit_l"),))
              for index in range(2)]
    found += _string("RTAIL", "tail", design.tail, tail_nets)
    found += _array("CREF", "c_ref", design.c_ref, "REF_1V2", "VSS")
    found += _fingers("MPAIR_REF", "pair", design.pair, "VGSO", "REF_1V2", "VS", "VSS", matched=True)
    found += _fingers("MPAIR_FB", "pair", design.pair, "VBP", "LPI", "VS", "VSS", matched=True)
    found += _fingers("MMIRROR_IN", "mirror", design.mirror, "VBP", "VBP", "VDD_1V8", "VDD_1V8", matched=True)
    found += _fingers("MMIRROR_OUT", "mirror", design.mirror, "VGSO", "VBP", "VDD_1V8", "VDD_1V8", matched=True)

    # a dummy finger at each end of the pair and of the mirror, off, with both sides on the VBP drain strips:
    # half the inner strip and the whole outer one
    found += _fingers("MPAIR_DUMMY", "pair", design.pair, "VBP", "VSS", "VBP", "VSS", count=2, shares=(0.5, 1.0))
    found += _fingers("MMIRROR_DUMMY", "mirror", design.mirror, "VBP", "VDD_1V8", "VBP", "VDD_1V8", count=2,
                      shares=(0.5, 1.0))
    found += _fingers("MPASS", "pass_device", design.pass_device, "VDD_1V2", "VGSO", "VDD_1V8", "VDD_1V8")
    if design.c_gate:
        found += _array("CGATE", "c_gate", design.c_gate, "VGSO", "VDD_1V8")
    if design.c_c:
        # bottom plate on VGSO, so that its substrate capacitance stays off VMIL, where it would
        # form a pole with R_z
        top = "VMIL" if design.r_z else "VDD_1V2"
        found += _array("CC", "c_c", design.c_c, top, "VGSO")
    if design.r_z:
        top = "VMIL" if design.c_c else "VGSO"
        found += _string("RZ", "r_z", design.r_z, ["VDD_1V2"] + [f"RZ_{index}" for index in range(1, design.r_z.stripes)] + [top])
    if design.c_out:
        found += _array("COUT", "c_out", design.c_out, "VDD_1V2", "VSS")
    if design.r_b:
        found += _string("RB", "r_b", design.r_b, ["VSS"] + [f"RB_{index}" for index in range(1, design.r_b.stripes)] + ["VDD_1V2"])
    return found


def parameters(design: Design) -> dict[str, float]:
    """Every continuous size of the design by its parameter name in the parametric netlist."""
    found = {}
    for part in ("ladder_unit", "tail", "c_ref", "pair", "mirror", "pass_device", "c_gate", "c_c", "r_z", "c_out",
                 "r_b"):
        value = getattr(design, part)
        if isinstance(value, Transistor):
            found[f"{part}_w"] = value.finger_width
            found[f"{part}_l"] = value.length
        elif isinstance(value, Capacitor):
            found[f"{part}_w"] = value.width
            found[f"{part}_l"] = value.length
        elif isinstance(value, Resistor):
            found[f"{part}_l"] = value.length
    return found


def write_parametric(design: Design, source: str) -> str:
    """The schematic with every continuous size a parameter of the subcircuit, for alterparam."""
    defaults = " ".join(f"{name}={number(value)}" for name, value in parameters(design).items())
    lines = [f"* {design.name} with its sizes as parameters: generated by sibrailsizer (python -m sibrailsizer build) "
             f"from {source}, do not edit",
             f".subckt {design.name} {' '.join(PORTS)} {defaults}"]
    lines += [instance.parametric_line() for instance in instances(design)]
    lines += [f".ends {design.name}", ""]
    return "\n".join(lines)


def write(design: Design, source: str) -> str:
    lines = [f"* {design.name}: generated by sibrailsizer (python -m sibrailsizer build) from {source}, do not edit",
             f".subckt {design.name} {' '.join(PORTS)}"]
    lines += [instance.line() for instance in instances(design)]
    lines += [f".ends {design.name}", ""]
    return "\n".join(lines)
