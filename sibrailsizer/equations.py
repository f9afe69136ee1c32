"""Hand figures of the design notes, the small-signal loop of sib_ldo and a load-step estimate."""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches, kit, models, netlist, spice
from .design import Design, DesignError

# the notes' hand figures take the sheet resistance alone and 0.45 V on the tail
NOTES_SHEET = 325.0
NOTES_TAIL_VOLTAGE = 0.45

GROUPS = ("MPAIR_REF", "MPAIR_FB", "MMIRROR_IN", "MMIRROR_OUT", "MPASS")
PARAMETERS = ("gm", "gds", "gmbs", "id", "cgs", "cgd", "cgb", "cgso", "cgdo", "capbd", "capbs")
NODES = ("vout", "xdut.vgso", "xdut.vs", "xdut.vbp", "xdut.ref_1v2")

# load-step factor, fitted to the schematic load_step bench at ss_125 on the start design
# (signoff sim signoff/sib_ldo.toml load_step --schematic: 56.9 mV, before the schematic had junction areas)
UNDERSHOOT_FACTOR = 0.0731


class OperatingPointError(ValueError):
    """An operating point that lacks a device, a parameter or a node."""


# hand figures

@dataclass(frozen=True)
class HandFigures:
    vref: float
    psrr_db: float
    divider_notes_ua: float
    tail_notes_ua: float
    divider_kit_ua: float
    tail_kit_ua: float
    tail_kit_ohm: float
    unit_kit_ohm: float


def sheet_resistance(stripes: int, width: float, length: float) -> float:
    return stripes * NOTES_SHEET * length / width


def hand_figures(design: Design, corner: kit.Corner, vdd: float = 1.8) -> HandFigures:
    ratio = design.ladder_tap / design.ladder_units
    unit = design.ladder_unit
    unit_sheet = sheet_resistance(unit.stripes, unit.width, unit.length)
    tail_sheet = sheet_resistance(design.tail.stripes, design.tail.width, design.tail.length)
    unit_kit = kit.resistance(unit, design.kit, corner)
    tail_kit = kit.resistance(design.tail, design.kit, corner)
    return HandFigures(
        vref=ratio * vdd,
        psrr_db=20.0 * math.log10(ratio),
        divider_notes_ua=vdd / (design.ladder_units * unit_sheet) * 1e6,
        tail_notes_ua=NOTES_TAIL_VOLTAGE / tail_sheet * 1e6,
        divider_kit_ua=vdd / (design.ladder_units * unit_kit) * 1e6,
        tail_kit_ua=NOTES_TAIL_VOLTAGE / tail_kit * 1e6,
        tail_kit_ohm=tail_kit,
        unit_kit_ohm=unit_kit,
    )


# operating point

@dataclass(frozen=True)
class OperatingPoint:
    corner: str
    iload: float
    nodes: dict
    devices: dict  # group -> parameter -> sum over its fingers
    supply_ua: float


def op_deck(design: Design, corner: kit.Corner, iload: float) -> str:
    lines = [f"* {design.name} operating point for the loop model", *models.lines(corner.process, corner.res, corner.cap,
                                                                                 corner.temp, design.kit)]
    lines += [f".param vdd={corner.vdd:g}", f".param iload={iload:g}", netlist.write(design, "the design"),
              benches.harness("dc", design.name), ".control", "op"]
    for instance in netlist.instances(design):
        if instance.group not in GROUPS:
            continue
        model = f"m.xdut.x{instance.name.lower()}.m{netlist.PREFIX}{instance.device}"
        for parameter in PARAMETERS:
            lines.append(f"let op_{instance.name.lower()}_{parameter} = @{model}[{parameter}]")
        lines.append("print " + " ".join(f"op_{instance.name.lower()}_{parameter}" for parameter in PARAMETERS))
    for index, node in enumerate(NODES):
        lines.append(f"let node_{index} = v({node})")
    lines.append("print " + " ".join(f"node_{index}" for index in range(len(NODES))))
    lines += ["let supply_ua = -i(vsupply) * 1e6", "print supply_ua", ".endc", ".end"]
    return "\n".join(lines)


def operating_point(design: Design, corner: kit.Corner, iload: float, folder: Path) -> OperatingPoint:
    folder.mkdir(parents=True, exist_ok=True)
    names = []
    for instance in netlist.instances(design):
        if instance.group in GROUPS:
            names += [f"op_{instance.name.lower()}_{parameter}" for parameter in PARAMETERS]
    names += [f"node_{index}" for index in range(len(NODES))] + ["supply_ua"]
    values = spice.run(op_deck(design, corner, iload), folder, names, name=f"op_{corner.name}_{iload:g}")
    devices = {group: dict.fromkeys(PARAMETERS, 0.0) for group in GROUPS}
    for instance in netlist.instances(design):
        if instance.group in GROUPS:
            for parameter in PARAMETERS:
                devices[instance.group][parameter] += values[f"op_{instance.name.lower()}_{parameter}"]
    nodes = {node: values[f"node_{index}"] for index, node in enumerate(NODES)}
    return OperatingPoint(corner.name, iload, nodes, devices, values["supply_ua"])


def save(point: OperatingPoint, path: Path) -> None:
    path.write_text(json.dumps(point.__dict__, indent=1, sort_keys=True) + "\n")


def load(path: Path) -> OperatingPoint:
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise OperatingPointError(f"{path}: {error}") from None
    for key in ("corner", "iload", "nodes", "devices", "supply_ua"):
        if key not in data:
            raise OperatingPointError(f"{path}: {key} is missing")
    for group in GROUPS:
        if group not in data["devices"]:
            raise OperatingPointError(f"{path}: device {group} is missing")
        for parameter in PARAMETERS:
            value = data["devices"][group].get(parameter)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise OperatingPointError(f"{path}: {group}.{parameter} is missing or not a number")
    for node in NODES:
        if not isinstance(data["nodes"].get(node), (int, float)):
            raise OperatingPointError(f"{path}: node {node} is missing")
    return OperatingPoint(**data)


# small-signal loop

def _capacitances(device: dict) -> tuple[float, float, float, float, float]:
    """Gate-source, gate-drain, gate-bulk, drain-bulk and source-bulk capacitances."""
    gate_source = max(-device["cgs"], 0.0) + device["cgso"]
    gate_drain = max(-device["cgd"], 0.0) + device["cgdo"]
    gate_bulk = max(-device["cgb"], 0.0)
    return gate_source, gate_drain, gate_bulk, device["capbd"], device["capbs"]


def loop_gain(design: Design, point: OperatingPoint, corner: kit.Corner, hertz: np.ndarray) -> np.ndarray:
    """Return ratio of the loop broken at the gate of the LPI device, positive for negative feedback."""
    source, bias, gate, miller, output = range(5)
    size = 5
    devices = point.devices
    tail = kit.resistance(design.tail, design.kit, corner)
    result = np.empty(len(hertz), dtype=complex)

    for index, frequency in enumerate(hertz):
        omega = 2j * math.pi * frequency
        matrix = np.zeros((size, size), dtype=complex)
        right = np.zeros(size, dtype=complex)

        def admittance(first, second, value):
            for node, sign in ((first, 1), (second, -1)):
                if node is None:
                    continue
                matrix[node, node] += value
                other = second if sign == 1 else first
                if other is not None:
                    matrix[node, other] -= value

        def transconductance(drain, source_node, control_plus, control_minus, value):
            # current value * (v+ - v-) leaves the drain node and enters the source node
            for node, sign in ((drain, 1), (source_node, -1)):
                if node is None:
                    continue
                for control, weight in ((control_plus, 1), (control_minus, -1)):
                    if control is not None:
                        matrix[node, control] += sign * weight * value

        def grounded_source(device, drain, control):
            # a stage whose source sits on a supply, so at ac ground
            gate_source, gate_drain, gate_bulk, drain_bulk, _ = _capacitances(device)
            transconductance(drain, None, control, None, device["gm"])
            admittance(drain, None, device["gds"] + omega * drain_bulk)
            admittance(control, None, omega * (gate_source + gate_bulk))
            admittance(control, drain, omega * gate_drain)

        # LPI device: its gate is the injection, its gate capacitance loads the output
        device = devices["MPAIR_FB"]
        gate_source, gate_drain, gate_bulk, drain_bulk, source_bulk = _capacitances(device)
        right[bias] -= device["gm"]
        right[source] += device["gm"]
        transconductance(bias, source, None, source, device["gm"] + device["gmbs"])
        admittance(bias, source, device["gds"])
        right[source] += omega * gate_source
        right[bias] += omega * gate_drain
        admittance(source, None, omega * gate_source)
        admittance(bias, None, omega * gate_drain)
        admittance(output, source, omega * gate_source)
        admittance(output, bias, omega * gate_drain)
        admittance(output, None, omega * gate_bulk)
        admittance(bias, None, omega * drain_bulk)
        admittance(source, None, omega * source_bulk)

        # REF_1V2 device, gate held by C_ref
        device = devices["MPAIR_REF"]
        gate_source, gate_drain, gate_bulk, drain_bulk, source_bulk = _capacitances(device)
        transconductance(gate, source, None, source, device["gm"] + device["gmbs"])
        admittance(gate, source, device["gds"])
        admittance(source, None, omega * gate_source)
        admittance(gate, None, omega * gate_drain + omega * drain_bulk)
        admittance(source, None, omega * source_bulk)

        admittance(source, None, 1.0 / tail)

        # mirror, sources on the supply
        device = devices["MMIRROR_IN"]
        gate_source, gate_drain, gate_bulk, drain_bulk, source_bulk = _capacitances(device)
        admittance(bias, None, device["gm"] + device["gds"] + omega * (gate_source + gate_bulk + drain_bulk))
        grounded_source(devices["MMIRROR_OUT"], gate, bias)

        # pass device
        grounded_source(devices["MPASS"], output, gate)

        # compensation and load
        if design.c_gate:
            admittance(gate, None, omega * kit.capacitance(design.c_gate, design.kit, corner))
        if design.c_c and design.r_z:
            admittance(gate, miller, omega * kit.capacitance(design.c_c, design.kit, corner))
            admittance(miller, output, 1.0 / kit.resistance(design.r_z, design.kit, corner))
        else:
            if design.c_c:
                admittance(gate, output, omega * kit.capacitance(design.c_c, design.kit, corner))
            admittance(miller, None, 1.0)
        if design.c_out:
            admittance(output, None, omega * kit.capacitance(design.c_out, design.kit, corner))
        if design.r_b:
            admittance(output, None, 1.0 / kit.resistance(design.r_b, design.kit, corner))

        voltages = np.linalg.solve(matrix, right)
        result[index] = -voltages[output]
    return result


@dataclass(frozen=True)
class Margins:
    pm_deg: float
    ugf_hz: float
    gain_db: float


def margins(hertz: np.ndarray, loop: np.ndarray) -> Margins:
    """Least phase margin over every 0 dB crossing, as the lstb bench measures it."""
    if len(hertz) < 2 or len(hertz) != len(loop):
        raise ValueError("a loop gain needs at least two points at matching frequencies")
    if not loop[0].real > 0:
        raise ValueError("the loop gain at the lowest frequency says positive feedback")
    decibels = 20.0 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    least = None
    last = None
    for index in range(1, len(hertz)):
        before, after = decibels[index - 1], decibels[index]
        if (before >= 0) != (after >= 0):
            share = before / (before - after)
            margin = 180.0 + phase[index - 1] + share * (phase[index] - phase[index - 1])
            last = hertz[index - 1] + share * (hertz[index] - hertz[index - 1])
            least = margin if least is None else min(least, margin)
    if least is None:
        raise ValueError("the loop gain never crosses 0 dB")
    return Margins(float(least), float(last), float(decibels[0]))


def frequencies(points: int = 40) -> np.ndarray:
    return np.logspace(0, 9, 9 * points + 1)


# load step

def undershoot_estimate(design: Design, light: OperatingPoint, heavy: OperatingPoint, corner: kit.Corner,
                        load: float = 200e-6, factor: float = UNDERSHOOT_FACTOR) -> float:
    """Undershoot in mV while the steered tail current slews VGSO from the bleeder point to the full load."""
    swing = light.nodes["xdut.vgso"] - heavy.nodes["xdut.vgso"]
    if swing <= 0:
        raise DesignError(f"VGSO does not fall from no load to full load at {corner.name}")
    tail = light.nodes["xdut.vs"] / kit.resistance(design.tail, design.kit, corner)
    slewed = sum(kit.capacitance(part, design.kit, corner) for part in (design.c_c, design.c_gate) if part)
    slewed += light.devices["MPASS"]["cgso"] + light.devices["MPASS"]["cgdo"]
    held = kit.capacitance(design.c_out, design.kit, corner) if design.c_out else 0.0
    held += light.devices["MPASS"]["capbd"]
    delay = swing * slewed / tail
    return factor * load * delay / held * 1000.0
