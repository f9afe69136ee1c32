"""Hand figures of the design notes, the small-signal loop of sib_ldo and a load-step estimate."""

from __future__ import annotations

import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg

from . import benches, kit, models, netlist, spice
from .design import Design, DesignError

# the notes' hand figures take the sheet resistance alone and 0.45 V on the tail
NOTES_SHEET = 325.0
NOTES_TAIL_VOLTAGE = 0.45

GROUPS = ("MPAIR_REF", "MPAIR_FB", "MMIRROR_IN", "MMIRROR_OUT", "MPASS")
PARAMETERS = ("gm", "gds", "gmbs", "id", "cgs", "cgd", "cgb", "cdg", "cdd", "cds", "csg", "csd", "css", "cgso", "cgdo",
              "cgbo", "capbd", "capbs")
NODES = ("vout", "xdut.vgso", "xdut.vs", "xdut.vbp", "xdut.ref_1v2")

# load-step factor, the load_step bench over load_step_dip on the start design at ss_125 (57.07 mV over 56.26 mV)
UNDERSHOOT_FACTOR = 1.014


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


def op_commands(design: Design) -> list[str]:
    """Control lines after an op that print every device parameter, node and the supply current."""
    lines = []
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
    lines += ["let supply_ua = -i(vsupply) * 1e6", "print supply_ua"]
    return lines


def op_figures(design: Design) -> list[str]:
    names = []
    for instance in netlist.instances(design):
        if instance.group in GROUPS:
            names += [f"op_{instance.name.lower()}_{parameter}" for parameter in PARAMETERS]
    return names + [f"node_{index}" for index in range(len(NODES))] + ["supply_ua"]


def op_point(design: Design, corner_name: str, iload: float, values: dict[str, float]) -> OperatingPoint:
    """The operating point from the figures that op_commands printed, each group summed over its fingers."""
    devices = {group: dict.fromkeys(PARAMETERS, 0.0) for group in GROUPS}
    for instance in netlist.instances(design):
        if instance.group in GROUPS:
            for parameter in PARAMETERS:
                devices[instance.group][parameter] += values[f"op_{instance.name.lower()}_{parameter}"]
    nodes = {node: values[f"node_{index}"] for index, node in enumerate(NODES)}
    return OperatingPoint(corner_name, iload, nodes, devices, values["supply_ua"])


def op_deck(design: Design, corner: kit.Corner, iload: float) -> str:
    lines = [f"* {design.name} operating point for the loop model", *models.lines(corner.process, corner.res, corner.cap,
                                                                                 corner.temp, design.kit)]
    lines += [f".param vdd={corner.vdd:g}", f".param iload={iload:g}", netlist.write(design, "the design"),
              benches.harness("dc", design.name), ".control", "op", *op_commands(design), ".endc", ".end"]
    return "\n".join(lines)


def operating_point(design: Design, corner: kit.Corner, iload: float, folder: Path) -> OperatingPoint:
    folder.mkdir(parents=True, exist_ok=True)
    values = spice.run(op_deck(design, corner, iload), folder, op_figures(design), name=f"op_{corner.name}_{iload:g}")
    return op_point(design, corner.name, iload, values)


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

class Network:
    """Conductance and capacitance matrices of a linear network, solved at every frequency in one batch."""

    def __init__(self, size: int):
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))

    def add(self, nodes, conductance=None, capacitance=None):
        """Add blocks of conductance and capacitance over the given nodes, where a node of None is ac ground."""
        for matrix, block in ((self.conductance, conductance), (self.capacitance, capacitance)):
            if block is None:
                continue
            for row, first in enumerate(nodes):
                for column, second in enumerate(nodes):
                    if first is not None and second is not None:
                        matrix[first, second] += block[row][column]

    def admittance(self, first, second, conductance=0.0, capacitance=0.0):
        block = np.array([[1.0, -1.0], [-1.0, 1.0]])
        self.add((first, second), conductance * block, capacitance * block)

    def transistor(self, device: dict, drain, gate, source, bulk=None):
        """A device's gm, gds and gmbs and its whole capacitance matrix."""
        # terminal order d, g, s, b
        gm, gds, gmbs = device["gm"], device["gds"], device["gmbs"]
        conductance = np.zeros((4, 4))
        conductance[0] = (gds, gm, -(gds + gm + gmbs), gmbs)
        conductance[2] = -conductance[0]

        # ngspice gives dQ/dV of the gate, drain and source charges against those three voltages, and charge
        # conservation gives the bulk row and column. The matrix is not symmetric. In saturation cdg is far
        # larger than cgd, and it delays the drain current by about cdg / gm.
        capacitance = np.zeros((4, 4))
        capacitance[:3, :3] = ((device["cdd"], device["cdg"], device["cds"]),
                               (device["cgd"], -(device["cgd"] + device["cgs"] + device["cgb"]), device["cgs"]),
                               (device["csd"], device["csg"], device["css"]))
        capacitance[:3, 3] = -capacitance[:3, :3].sum(axis=1)
        capacitance[3] = -capacitance[:3].sum(axis=0)

        # overlaps and junctions
        for first, second, value in ((1, 2, device["cgso"]), (1, 0, device["cgdo"]), (1, 3, device["cgbo"]),
                                     (0, 3, device["capbd"]), (2, 3, device["capbs"])):
            capacitance[first, first] += value
            capacitance[second, second] += value
            capacitance[first, second] -= value
            capacitance[second, first] -= value
        self.add((drain, gate, source, bulk), conductance, capacitance)

    def solve(self, hertz: np.ndarray, sources: np.ndarray) -> np.ndarray:
        """Node voltages for each column of sources, indexed by frequency, node and column."""
        omega = 2j * np.pi * np.asarray(hertz, dtype=float)
        matrices = self.conductance + omega[:, None, None] * self.capacitance
        return np.linalg.solve(matrices, np.broadcast_to(sources, (len(omega), *sources.shape)))


# the kit's parameter files are read again on every call, so each value is kept
_resistance = functools.lru_cache(maxsize=1024)(kit.resistance)
_capacitance = functools.lru_cache(maxsize=1024)(kit.capacitance)


def add_parasitics(network: Network, nodes: dict, estimate) -> None:
    """The parasitic estimate's capacitors on the network's nodes; a net without a node is ac ground."""
    if estimate is None:
        return
    for net, farad in estimate.to_vss.items():
        if nodes.get(net) is not None:
            network.admittance(nodes[net], None, 0.0, farad)
    for (first, second), farad in estimate.between.items():
        if nodes.get(first) is not None or nodes.get(second) is not None:
            network.admittance(nodes.get(first), nodes.get(second), 0.0, farad)


def _stamp(network: Network, design: Design, devices: dict, corner: kit.Corner, nodes: tuple, parasitics) -> None:
    """The cell on the network: nodes vs, vbp, vgso, vmil (None without R_z and C_c), vout, lpi and ref."""
    vs, vbp, vgso, vmil, vout, lpi, ref = nodes
    miller = design.c_c is not None and design.r_z is not None

    # pair, mirror and pass device, with bulks and supply at ac ground
    network.transistor(devices["MPAIR_FB"], vbp, lpi, vs)
    network.transistor(devices["MPAIR_REF"], vgso, ref, vs)
    network.transistor(devices["MMIRROR_IN"], vbp, vbp, None)
    network.transistor(devices["MMIRROR_OUT"], vgso, vbp, None)
    network.transistor(devices["MPASS"], vout, vgso, None)
    network.admittance(vs, None, 1.0 / _resistance(design.tail, design.kit, corner))

    # reference tap, both halves of the ladder and C_ref
    unit = _resistance(design.ladder_unit, design.kit, corner)
    ladder = 1.0 / (unit * design.ladder_tap) + 1.0 / (unit * (design.ladder_units - design.ladder_tap))
    network.admittance(ref, None, ladder, _capacitance(design.c_ref, design.kit, corner))

    # compensation and load, wired as in the netlist
    if design.c_gate:
        network.admittance(vgso, None, 0.0, _capacitance(design.c_gate, design.kit, corner))
    if design.c_c:
        network.admittance(vgso, vmil if miller else vout, 0.0, _capacitance(design.c_c, design.kit, corner))
    if design.r_z:
        network.admittance(vmil if miller else vgso, vout, 1.0 / _resistance(design.r_z, design.kit, corner))
    if design.c_out:
        network.admittance(vout, None, 0.0, _capacitance(design.c_out, design.kit, corner))
    if design.r_b:
        network.admittance(vout, None, 1.0 / _resistance(design.r_b, design.kit, corner))
    add_parasitics(network, {"VS": vs, "VBP": vbp, "VGSO": vgso, "VMIL": vmil, "VDD_1V2": vout, "REF_1V2": ref},
                   parasitics)


def loop_gain(design: Design, point: OperatingPoint, corner: kit.Corner, hertz: np.ndarray,
              parasitics=None) -> np.ndarray:
    """Return ratio of the loop broken between VDD_1V2 and LPI, positive for negative feedback.

    The break is solved with Tian's probe, placed as in the lstb bench, so the LPI gate loads the
    output and the tail exactly as it does in the closed loop.
    """
    vs, vbp, vgso, vmil, vout, lpi, ref, probe = range(8)
    network = Network(8)
    _stamp(network, design, point.devices, corner, (vs, vbp, vgso, vmil, vout, lpi, ref), parasitics)
    if not (design.c_c and design.r_z):
        # a design without VMIL still needs a regular matrix
        network.admittance(vmil, None, 1.0)

    # Tian's probe, a voltage source from LPI to VDD_1V2 driven first and a current into LPI second
    network.add((lpi, vout, probe), conductance=((0, 0, 1), (0, 0, -1), (1, -1, 0)))
    sources = np.zeros((8, 2))
    sources[probe, 0] = 1.0
    sources[lpi, 1] = 1.0
    found = network.solve(hertz, sources)
    voltage, current = found[:, lpi, 0], found[:, probe, 1]
    return (current - voltage) / (1.0 + voltage - current)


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

# time steps of the load-step run: fine through the edge and the dip, coarse while it settles
STEP_FINE = 1e-9
STEP_COARSE = 10e-9
FINE_UNTIL = 200e-9
SETTLED_AT = 1e-6


class _PassCurve:
    """Pass device current against VGSO through the no-load and full-load points.

    Between the points the log of the current is a cubic with the slopes gm / id of both points, so the curve
    runs from weak inversion at the bleeder current to strong inversion at full load. Past the no-load point it
    goes on exponentially and past the full-load point as a square law.
    """

    def __init__(self, light: OperatingPoint, heavy: OperatingPoint):
        self.low = heavy.nodes["xdut.vgso"]
        self.swing = light.nodes["xdut.vgso"] - self.low
        self.current_high, self.current_low = abs(light.devices["MPASS"]["id"]), abs(heavy.devices["MPASS"]["id"])
        self.gm_low = heavy.devices["MPASS"]["gm"]
        self.log_low, self.log_high = math.log(self.current_low), math.log(self.current_high)
        self.slope_low = -heavy.devices["MPASS"]["gm"] / self.current_low * self.swing
        self.slope_high = -light.devices["MPASS"]["gm"] / self.current_high * self.swing

    def __call__(self, vgso: float) -> tuple[float, float]:
        """Current and its derivative against VGSO."""
        u = (vgso - self.low) / self.swing
        if u > 1.0:
            current = self.current_high * math.exp(self.slope_high * (u - 1.0))
            return current, current * self.slope_high / self.swing
        if u < 0.0:
            root = math.sqrt(self.current_low)
            root -= 0.5 * self.gm_low / root * (vgso - self.low)
            return root * root, -root * self.gm_low / math.sqrt(self.current_low)

        # cubic Hermite between the two points
        value = ((2 * u**3 - 3 * u**2 + 1) * self.log_low + (u**3 - 2 * u**2 + u) * self.slope_low
                 + (3 * u**2 - 2 * u**3) * self.log_high + (u**3 - u**2) * self.slope_high)
        slope = ((6 * u**2 - 6 * u) * (self.log_low - self.log_high) + (3 * u**2 - 4 * u + 1) * self.slope_low
                 + (3 * u**2 - 2 * u) * self.slope_high)
        current = math.exp(value)
        return current, current * slope / self.swing


def _closed_loop(design: Design, devices: dict, corner: kit.Corner, parasitics=None) -> Network:
    """The loop network of loop_gain with LPI on VDD_1V2, nodes vs, vbp, vgso, vout, ref and vmil if present."""
    vs, vbp, vgso, vout, ref = range(5)
    miller = design.c_c is not None and design.r_z is not None
    vmil = 5 if miller else None
    network = Network(6 if miller else 5)
    _stamp(network, design, devices, corner, (vs, vbp, vgso, vmil, vout, vout, ref), parasitics)
    return network


def _hold(matrix: np.ndarray, inputs: np.ndarray, step: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Exact step of dx/dt = matrix x + inputs u for u linear within the step: x' = P x + Q u + R (u' - u)."""
    size, count = inputs.shape
    augmented = np.zeros((size + 2 * count, size + 2 * count))
    augmented[:size, :size] = matrix * step
    augmented[:size, size:size + count] = inputs * step
    augmented[size:size + count, size + count:] = np.eye(count)
    exponential = scipy.linalg.expm(augmented)
    return exponential[:size, :size], exponential[:size, size:size + count], exponential[:size, size + count:]


def load_step_dip(design: Design, light: OperatingPoint, heavy: OperatingPoint, corner: kit.Corner,
                  load: float = 200e-6, parasitics=None) -> float:
    """Deepest output dip in mV through the load_step bench's edge, from the no-load point.

    The closed loop is linear at the no-load point but for two currents, which are solved with the network at
    every step. The pass device's current follows its curve through both operating points, and the pair's
    steered current is held to the tail current as I tanh(gm v / I).
    """
    if light.nodes["xdut.vgso"] <= heavy.nodes["xdut.vgso"]:
        raise DesignError(f"VGSO does not fall from no load to full load at {corner.name}")
    vgso, vout, ref = 2, 3, 4
    network = _closed_loop(design, light.devices, corner, parasitics)
    try:
        matrix = -np.linalg.solve(network.capacitance, network.conductance)
        inputs = np.linalg.solve(network.capacitance, np.eye(len(matrix))[:, [vout, vgso]])
    except np.linalg.LinAlgError:
        raise DesignError(f"the load-step network has a node without capacitance at {corner.name}") from None

    curve = _PassCurve(light, heavy)
    bleeder = curve.current_high
    pass_gm = light.devices["MPASS"]["gm"]
    start = light.nodes["xdut.vgso"]
    tail = light.nodes["xdut.vs"] / _resistance(design.tail, design.kit, corner)
    gm = 0.5 * (light.devices["MPAIR_FB"]["gm"] + light.devices["MPAIR_REF"]["gm"])
    edge = benches.SETTINGS["load_step"]["edge"]

    # The load is a known ramp, so it is held linear within each step and stepped exactly. The two currents
    # beyond the network's linear parts (the pass device's into VDD_1V2, the pair's into VGSO) are held at their
    # values at the end of each step, because holding them linear rang without bound on coarse steps. The pass
    # device keeps its linear part so that the network alone is the stable closed loop.
    state = np.zeros(len(matrix))
    gate = error = drawn = 0.0
    least = 0.0
    elapsed = 0.0
    for step, until in ((STEP_FINE, FINE_UNTIL), (STEP_COARSE, SETTLED_AT)):
        step_matrix, held, ramped = _hold(matrix, inputs, step)
        load_held, load_ramped = held[:, 0], ramped[:, 0]
        gate_pass, gate_pair = (float(value) for value in held[vgso])
        error_pass, error_pair = (float(value) for value in held[ref] - held[vout])
        for _ in range(int(round((until - elapsed) / step))):
            elapsed += step
            before, drawn = drawn, load * min(elapsed / edge, 1.0)
            known = step_matrix @ state - load_held * before - load_ramped * (drawn - before)

            # Newton on VGSO and the pair's input together, from the last step's values
            known_gate, known_error = float(known[vgso]), float(known[ref] - known[vout])
            for _ in range(50):
                current, slope = curve(start + gate)
                surplus = current - bleeder + pass_gm * gate
                steered = math.tanh(gm * error / tail)
                excess = gm * error - tail * steered
                first = gate - known_gate - gate_pass * surplus - gate_pair * excess
                second = error - known_error - error_pass * surplus - error_pair * excess
                a, b = 1.0 - gate_pass * (slope + pass_gm), -gate_pair * gm * steered ** 2
                c, d = -error_pass * (slope + pass_gm), 1.0 - error_pair * gm * steered ** 2
                determinant = a * d - b * c
                gate_change = (first * d - second * b) / determinant
                error_change = (second * a - first * c) / determinant
                gate -= gate_change
                error -= error_change
                if abs(gate_change) < 1e-7 and abs(error_change) < 1e-7:
                    break
            else:
                raise DesignError(f"the load-step run found no VGSO at {elapsed * 1e9:.0f} ns at {corner.name}")
            surplus = curve(start + gate)[0] - bleeder + pass_gm * gate
            excess = gm * error - tail * math.tanh(gm * error / tail)
            state = known + held @ (surplus, excess)
            least = min(least, state[vout])
    return -least * 1000.0


def undershoot_estimate(design: Design, light: OperatingPoint, heavy: OperatingPoint, corner: kit.Corner,
                        load: float = 200e-6, factor: float = UNDERSHOOT_FACTOR, parasitics=None) -> float:
    """Undershoot in mV of the load_step bench, the dip of load_step_dip times the fitted factor.

    The pass device starts near the bleeder current in weak inversion, so the first part of the edge already
    needs most of VGSO's swing. The output dips until C_c (through R_z) and the pair, whose current the tail
    limits, have pulled VGSO that far. A larger C_out slows the fall of the output that drives both, so it can
    deepen the dip rather than hold it, as the bench shows.
    """
    return factor * load_step_dip(design, light, heavy, corner, load, parasitics)
