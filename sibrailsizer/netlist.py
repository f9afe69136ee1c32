"""Schematic netlists of sib_ldo and sib_ldo_trim, one kit instance for each stripe, unit and finger."""

from __future__ import annotations

from dataclasses import dataclass, replace

from . import trim
from .design import STACKED_DEVICE, Capacitor, Design, Resistor, Transistor
from .primitives import DIFFUSION_STRIP

PORTS = ("VDD_1V8", "VDD_1V2", "LPI", "VSS")
TRIM_PORTS = ("VDD_1V8", "VDD_1V2", "SENSE", "CODE3", "CODE2", "CODE1", "CODE0", "VSS")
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


def core(design: Design) -> list[Instance]:
    """Every instance that sib_ldo and sib_ldo_trim share: all of sib_ldo but its bleeder."""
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
    if design.c_out and design.c_out.stacked:
        # cap_mim_m3_2 over each unit, its met5 top plate on VSS and the shared met4 on VDD_1V2
        upper = replace(design.c_out, device=STACKED_DEVICE)
        found += _array("COUT_STACK", "c_out", upper, "VSS", "VDD_1V2")
    return found


def instances(design: Design) -> list[Instance]:
    found = core(design)
    if design.r_b:
        found += _string("RB", "r_b", design.r_b, ["VSS"] + [f"RB_{index}" for index in range(1, design.r_b.stripes)] + ["VDD_1V2"])
    return found


def tap(code: int) -> str:
    return "SENSE" if code == 0 else f"TAP_{code}"


def tree_node(level: int, index: int) -> str:
    """Net that level's switches drive: level 0 is the taps, the last level LPI."""
    if level == 0:
        return tap(index)
    if level == trim.BITS:
        return "LPI"
    return f"TREE_{level}_{index}"


def tree_switches() -> list[tuple[str, str, str, str]]:
    """Name, drain, gate and source of each switch, from the taps to LPI.

    Bit b picks between the node pairs of level b, the even one when the bit is low, since a PMOS switch is
    on with its gate low.
    """
    found = []
    for bit in range(trim.BITS):
        for index in range(trim.CODES >> (bit + 1)):
            for side, gate in ((0, f"CODE{bit}"), (1, f"CODE{bit}_B")):
                found.append((f"MSWITCH_{bit}_{2 * index + side}", tree_node(bit + 1, index), gate,
                              tree_node(bit, 2 * index + side)))
    return found


def dac_dummies(design: Design) -> list[tuple[Resistor, str]]:
    """The DAC array's end stripes and the parameters of their lengths."""
    drawn = trim.string(design)
    bottom = Resistor(drawn.bottom.device, 1, drawn.bottom.width, drawn.bottom.length)
    return [(bottom, "trim_bottom_l"), (drawn.segments[0], "trim_segment_0_l")]


def trim_instances(design: Design) -> list[Instance]:
    """sib_ldo's core with the string from SENSE to VSS, the switch tree to LPI, its inverters and C_ff."""
    dac = design.trim
    if dac is None:
        raise ValueError(f"{design.name} has no trim DAC")
    found = core(design)

    # string: the bottom stripes from VSS to the tap of code 15, then one segment for each step up to SENSE
    drawn = trim.string(design)
    bottom_nets = ["VSS"] + [f"DAC_BOTTOM_{index}" for index in range(1, drawn.bottom.stripes)] + [tap(trim.CODES - 1)]
    found += _string("RDAC_BOTTOM", "trim_bottom", drawn.bottom, bottom_nets)
    for code, segment in enumerate(drawn.segments):
        found.append(Instance(f"RDAC_SEGMENT_{code}", segment.device, (tap(code), tap(code + 1), "VSS"),
                              (("l", segment.length),), "RDAC_SEGMENT", (("l", f"trim_segment_{code}_l"),)))

    # a dummy at each end of the array: a bottom stripe beside the bottom stripes, a segment beside SENSE
    for index, (stripe, parameter) in enumerate(dac_dummies(design)):
        found.append(Instance(f"RDAC_DUMMY_{index}", stripe.device, ("VSS", "VSS", "VSS"), (("l", stripe.length),),
                              "RDAC_DUMMY", (("l", parameter),)))

    for name, drain, gate, source in tree_switches():
        found += _fingers(name, "trim_switch", dac.switch, drain, gate, source, "VDD_1V8")

    # the complements of the code bits
    for bit in range(trim.BITS):
        found += _fingers(f"MINV_N_{bit}", "trim_inverter_n", dac.inverter_n, f"CODE{bit}_B", f"CODE{bit}", "VSS",
                          "VSS")
        found += _fingers(f"MINV_P_{bit}", "trim_inverter_p", dac.inverter_p, f"CODE{bit}_B", f"CODE{bit}",
                          "VDD_1V8", "VDD_1V8")

    # bottom plate on SENSE, which the output drives, and top plate on LPI
    found += _array("CFF", "trim_c_ff", dac.c_ff, "LPI", "SENSE")
    return found


def parameters(design: Design, cell: str = "") -> dict[str, float]:
    """Every continuous size of a cell by its parameter name in the parametric netlist."""
    found = {}
    trimmed = cell == trim_cell(design)
    for part in ("ladder_unit", "tail", "c_ref", "pair", "mirror", "pass_device", "c_gate", "c_c", "r_z", "c_out",
                 "r_b"):
        value = getattr(design, part)
        if trimmed and part == "r_b":
            continue
        if isinstance(value, Transistor):
            found[f"{part}_w"] = value.finger_width
            found[f"{part}_l"] = value.length
        elif isinstance(value, Capacitor):
            found[f"{part}_w"] = value.width
            found[f"{part}_l"] = value.length
        elif isinstance(value, Resistor):
            found[f"{part}_l"] = value.length
    if trimmed:
        drawn = trim.string(design)
        found["trim_bottom_l"] = drawn.bottom.length
        found.update((f"trim_segment_{code}_l", segment.length) for code, segment in enumerate(drawn.segments))
        for part in ("switch", "inverter_n", "inverter_p", "c_ff"):
            value = getattr(design.trim, part)
            found[f"trim_{part}_w"] = value.finger_width if isinstance(value, Transistor) else value.width
            found[f"trim_{part}_l"] = value.length
    return found


def trim_cell(design: Design) -> str:
    return f"{design.name}_trim"


def cells(design: Design) -> dict[str, tuple[tuple[str, ...], list[Instance]]]:
    """Each cell the design makes, with its ports and instances."""
    found = {design.name: (PORTS, instances(design))}
    if design.trim is not None:
        found[trim_cell(design)] = (TRIM_PORTS, trim_instances(design))
    return found


def grouped(found: list[Instance]) -> list[tuple[Instance, int]]:
    """Kit MOS fingers with the same nets, sizes and junction shares as one instance and a count, others alone."""
    groups: dict[tuple, list[Instance]] = {}
    for instance in found:
        if instance.device.startswith(("nfet", "pfet")):
            key = (instance.device, instance.nets, instance.sizes, instance.expressions)
        else:
            key = (instance.name,)
        groups.setdefault(key, []).append(instance)
    return [(items[0], len(items)) for items in groups.values()]


def write_parametric(design: Design, source: str, cell: str = "", merged: bool = True) -> str:
    """The schematic with every continuous size a parameter of the subcircuit, for alterparam.

    The sessions reset this netlist for every candidate, and a reset costs about as much for each MOS instance,
    so identical fingers are merged into one kit instance with m set to their count. That is exact for the
    kit's models, and the signed-off netlist keeps every finger.
    """
    cell = cell or design.name
    ports, found = cells(design)[cell]
    defaults = " ".join(f"{name}={number(value)}" for name, value in parameters(design, cell).items())
    lines = [f"* {cell} with its sizes as parameters: generated by sibrailsizer (python -m sibrailsizer build) "
             f"from {source}, do not edit",
             f".subckt {cell} {' '.join(ports)} {defaults}"]
    if merged:
        lines += [instance.parametric_line() + (f" m={count}" if count > 1 else "")
                  for instance, count in grouped(found)]
    else:
        lines += [instance.parametric_line() for instance in found]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def write(design: Design, source: str, cell: str = "") -> str:
    cell = cell or design.name
    ports, found = cells(design)[cell]
    lines = [f"* {cell}: generated by sibrailsizer (python -m sibrailsizer build) from {source}, do not edit",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [instance.line() for instance in found]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)
