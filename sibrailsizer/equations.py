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
    code: int | None = None


# the trim cell's switches, one group each
SWITCH = "MSWITCH_"
TRIM_NODES = ("xdut.lpi",)


def _grouped(instance) -> bool:
    return instance.group in GROUPS or instance.group.startswith(SWITCH)


def op_instances(design: Design, cell: str = "", merged: bool = False) -> list:
    """The instances whose parameters the loop model reads, one for each merged group of fingers if merged."""
    cell = cell or design.name
    found = [instance for instance in netlist.cells(design)[cell][1] if _grouped(instance)]
    return [instance for instance, _ in netlist.grouped(found)] if merged else found


def op_nodes(design: Design, cell: str = "") -> tuple[str, ...]:
    return NODES + (TRIM_NODES if (cell or design.name) == netlist.trim_cell(design) else ())


def _model(instance) -> str:
    return f"@m.xdut.x{instance.name.lower()}.m{netlist.PREFIX}{instance.device}"


def op_commands(design: Design, cell: str = "", merged: bool = False, points: int = 0) -> list[str]:
    """Control lines that print every device parameter, node and the supply current.

    After an op (points 0) the values are scalars. After a dc sweep of points points they are vectors, and
    point k of each is printed with the suffix _k.
    """
    lines = []
    indexes = [(f"_{index}", f"[{index}]") for index in range(points)] if points else [("", "")]
    nodes = op_nodes(design, cell)
    for suffix, index in indexes:
        for instance in op_instances(design, cell, merged):
            name = f"op_{instance.name.lower()}"
            for parameter in PARAMETERS:
                lines.append(f"let {name}_{parameter}{suffix} = {_model(instance)}[{parameter}]{index}")
            lines.append("print " + " ".join(f"{name}_{parameter}{suffix}" for parameter in PARAMETERS))
        for number, node in enumerate(nodes):
            lines.append(f"let node_{number}{suffix} = v({node}){index}")
        lines.append("print " + " ".join(f"node_{number}{suffix}" for number in range(len(nodes))))
        lines += [f"let supply_ua{suffix} = -i(vsupply){index} * 1e6", f"print supply_ua{suffix}"]
    return lines


def save_lines(design: Design, cell: str = "", merged: bool = True) -> list[str]:
    """.save lines for a dc sweep, which keeps device parameters only when they are saved by name.

    In the deck they are read once and outlast every reset, where a save command costs a lookup of each
    name for every candidate.
    """
    lines = [".save all"]
    for instance in op_instances(design, cell, merged):
        lines.append(".save " + " ".join(f"{_model(instance)}[{parameter}]" for parameter in PARAMETERS))
    return lines


def swept_points(design: Design, cell: str, corner_name: str, vectors: dict[str, list[float]],
                 points: list[tuple[float, int | None]], merged: bool = True) -> list[OperatingPoint]:
    """The operating points of a dc sweep from its vectors, as written to a raw file, in the sweep's order."""
    found = []
    chosen = op_instances(design, cell, merged)
    for index, (iload, code) in enumerate(points):
        values = {}
        try:
            for instance in chosen:
                for parameter in PARAMETERS:
                    # ngspice writes a device's current as i(@...[id])
                    name = f"{_model(instance)}[{parameter}]"
                    values[f"op_{instance.name.lower()}_{parameter}"] = vectors[
                        f"i({name})" if parameter == "id" else name][index]
            for number, node in enumerate(op_nodes(design, cell)):
                values[f"node_{number}"] = vectors[f"v({node})"][index]
            values["supply_ua"] = -vectors["i(vsupply)"][index] * 1e6
        except KeyError as error:
            raise OperatingPointError(f"{cell or design.name} at {corner_name}: the sweep has no vector {error}") from None
        except IndexError:
            raise OperatingPointError(f"{cell or design.name} at {corner_name}: the sweep has fewer than "
                                      f"{len(points)} points") from None
        found.append(op_point(design, corner_name, iload, values, cell, merged, code=code))
    return found


def op_figures(design: Design, cell: str = "", merged: bool = False, points: int = 0) -> list[str]:
    names = []
    for suffix in ([f"_{index}" for index in range(points)] if points else [""]):
        for instance in op_instances(design, cell, merged):
            names += [f"op_{instance.name.lower()}_{parameter}{suffix}" for parameter in PARAMETERS]
        names += [f"node_{number}{suffix}" for number in range(len(op_nodes(design, cell)))]
        names.append(f"supply_ua{suffix}")
    return names


def op_point(design: Design, corner_name: str, iload: float, values: dict[str, float], cell: str = "",
             merged: bool = False, suffix: str = "", code: int | None = None) -> OperatingPoint:
    """The operating point from the figures that op_commands printed, each group summed over its fingers."""
    chosen = op_instances(design, cell, merged)
    devices = {instance.group: dict.fromkeys(PARAMETERS, 0.0) for instance in chosen}
    devices.update({group: dict.fromkeys(PARAMETERS, 0.0) for group in GROUPS})
    for instance in chosen:
        for parameter in PARAMETERS:
            devices[instance.group][parameter] += values[f"op_{instance.name.lower()}_{parameter}{suffix}"]
    nodes = {node: values[f"node_{number}{suffix}"] for number, node in enumerate(op_nodes(design, cell))}
    return OperatingPoint(corner_name, iload, nodes, devices, values[f"supply_ua{suffix}"], code)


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


def trim_op_deck(design: Design, corner: kit.Corner, iload: float, code: int) -> str:
    cell = netlist.trim_cell(design)
    lines = [f"* {cell} operating point at code {code} for the loop model",
             *models.lines(corner.process, corner.res, corner.cap, corner.temp, design.kit)]
    lines += [f".param vdd={corner.vdd:g}", f".param iload={iload:g}", f".param code={code}",
              netlist.write(design, "the design", cell), benches.harness("trim_dc", cell), ".control", "op",
              *op_commands(design, cell), ".endc", ".end"]
    return "\n".join(lines)


def trim_operating_point(design: Design, corner: kit.Corner, iload: float, code: int, folder: Path) -> OperatingPoint:
    """sib_ldo_trim at one load and code, every finger its own instance as in the signed-off netlist."""
    cell = netlist.trim_cell(design)
    folder.mkdir(parents=True, exist_ok=True)
    values = spice.run(trim_op_deck(design, corner, iload, code), folder, op_figures(design, cell),
                       name=f"trim_op_{corner.name}_{iload:g}_{code}")
    return op_point(design, corner.name, iload, values, cell, code=code)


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

def capacitance_matrix(device: dict, order: tuple[int, ...] = (0, 1, 2, 3)) -> np.ndarray:
    """A device's whole capacitance matrix over d, g, s, b, dQ of each row's terminal over dV of each column's.

    order puts the intrinsic part's terminals in drawn order, so a device drawn with its pins the other way round
    takes (2, 1, 0, 3). The overlaps and junctions stay on the pins they are drawn on.
    """
    # ngspice gives dQ/dV of the gate, drain and source charges against those three voltages, and charge
    # conservation gives the bulk row and column. The matrix is not symmetric. In saturation cdg is far
    # larger than cgd, and it delays the drain current by about cdg / gm.
    capacitance = np.zeros((4, 4))
    capacitance[:3, :3] = ((device["cdd"], device["cdg"], device["cds"]),
                           (device["cgd"], -(device["cgd"] + device["cgs"] + device["cgb"]), device["cgs"]),
                           (device["csd"], device["csg"], device["css"]))
    capacitance[:3, 3] = -capacitance[:3, :3].sum(axis=1)
    capacitance[3] = -capacitance[:3].sum(axis=0)
    capacitance = capacitance[np.ix_(order, order)]

    # overlaps and junctions
    for first, second, value in ((1, 2, device["cgso"]), (1, 0, device["cgdo"]), (1, 3, device["cgbo"]),
                                 (0, 3, device["capbd"]), (2, 3, device["capbs"])):
        capacitance[first, first] += value
        capacitance[second, second] += value
        capacitance[first, second] -= value
        capacitance[second, first] -= value
    return capacitance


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

        self.add((drain, gate, source, bulk), conductance, capacitance_matrix(device))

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


def _stamp(network: Network, design: Design, devices: dict, corner: kit.Corner, nodes: tuple, parasitics,
           pass_nodes: tuple = (None, None), trimmed: bool = False) -> None:
    """The cell on the network: nodes vs, vbp, vgso, vmil (None without R_z and C_c), vout, lpi and ref.

    With pass_nodes the pass device's drain and source sit on nodes of their own behind the estimate's series
    resistances, from the drain to VDD_1V2 and from the source to VDD_1V8, and a third node holds C_out behind
    the resistance of its plates' wiring.
    """
    vs, vbp, vgso, vmil, vout, lpi, ref = nodes
    miller = design.c_c is not None and design.r_z is not None

    # pair, mirror and pass device, with bulks and supply at ac ground
    network.transistor(devices["MPAIR_FB"], vbp, lpi, vs)
    network.transistor(devices["MPAIR_REF"], vgso, ref, vs)
    network.transistor(devices["MMIRROR_IN"], vbp, vbp, None)
    network.transistor(devices["MMIRROR_OUT"], vgso, vbp, None)
    drain, source = pass_nodes[:2]
    plate = pass_nodes[2] if len(pass_nodes) > 2 else None
    if drain is None:
        network.transistor(devices["MPASS"], vout, vgso, None)
    else:
        network.transistor(devices["MPASS"], drain, vgso, source)
        network.admittance(drain, vout, 1.0 / parasitics.series["VDD_1V2"])
        network.admittance(source, None, 1.0 / parasitics.series["VDD_1V8"])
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
    if design.c_out and plate is not None:
        series = parasitics.series["C_OUT_TOP"] + parasitics.series["C_OUT_BOTTOM"]
        network.admittance(vout, plate, 1.0 / series)
        network.admittance(plate, None, 0.0, _capacitance(design.c_out, design.kit, corner))
    elif design.c_out:
        network.admittance(vout, None, 0.0, _capacitance(design.c_out, design.kit, corner))
    if design.r_b and not trimmed:
        network.admittance(vout, None, 1.0 / _resistance(design.r_b, design.kit, corner))
    if not trimmed:
        add_parasitics(network, {"VS": vs, "VBP": vbp, "VGSO": vgso, "VMIL": vmil, "VDD_1V2": vout, "REF_1V2": ref},
                       parasitics)


def loop_gain(design: Design, point: OperatingPoint, corner: kit.Corner, hertz: np.ndarray,
              parasitics=None) -> np.ndarray:
    """Return ratio of the loop broken between VDD_1V2 and LPI, positive for negative feedback.

    The break is solved with Tian's probe, placed as in the lstb bench, so the LPI gate loads the
    output and the tail exactly as it does in the closed loop.
    """
    vs, vbp, vgso, vmil, vout, lpi, ref, probe = range(8)
    pass_nodes = _extra_nodes(parasitics, 8)
    size = 8 + sum(node is not None for node in pass_nodes)
    network = Network(size)
    _stamp(network, design, point.devices, corner, (vs, vbp, vgso, vmil, vout, lpi, ref), parasitics, pass_nodes)
    if not (design.c_c and design.r_z):
        # a design without VMIL still needs a regular matrix
        network.admittance(vmil, None, 1.0)

    # Tian's probe, a voltage source from LPI to VDD_1V2 driven first and a current into LPI second
    network.add((lpi, vout, probe), conductance=((0, 0, 1), (0, 0, -1), (1, -1, 0)))
    sources = np.zeros((size, 2))
    sources[probe, 0] = 1.0
    sources[lpi, 1] = 1.0
    found = network.solve(hertz, sources)
    voltage, current = found[:, lpi, 0], found[:, probe, 1]
    return (current - voltage) / (1.0 + voltage - current)


def _trim_network(design: Design, devices: dict, corner: kit.Corner, parasitics=None,
                  probe: bool = False) -> tuple[Network, dict, tuple]:
    """sib_ldo_trim's cell on a network by net name, with the pass device's and C_out's nodes of the estimate.

    With probe, SENSE is a node of its own and one more node is left last for Tian's probe. Without it, SENSE is
    VDD_1V2's node, as in the closed loop, so the string loads the output and SENSE's capacitances land there.
    """
    from .trim import CODES, string
    names = ["VS", "VBP", "VGSO", "VMIL", "VDD_1V2", "LPI", "REF_1V2"] + (["SENSE"] if probe else [])
    names += [netlist.tap(code) for code in range(1, CODES)]
    names += [netlist.tree_node(level, index) for level in range(1, 4) for index in range(CODES >> level)]
    extra = _extra_nodes(parasitics, len(names))
    node = {name: index for index, name in enumerate(names)}
    node.setdefault("SENSE", node["VDD_1V2"])
    network = Network(len(names) + sum(index is not None for index in extra) + int(probe))
    core = tuple(node[name] for name in ("VS", "VBP", "VGSO", "VMIL", "VDD_1V2", "LPI", "REF_1V2"))
    _stamp(network, design, devices, corner, core, parasitics, extra, trimmed=True)
    if not (design.c_c and design.r_z):
        network.admittance(node["VMIL"], None, 1.0)

    # the string from SENSE down, its bottom stripes as one resistor to VSS
    segments, bottom = string(design).resistances(design.kit, corner)
    for code, resistance in enumerate(segments):
        network.admittance(node[netlist.tap(code)], node[netlist.tap(code + 1)], 1.0 / resistance)
    network.admittance(node[netlist.tap(CODES - 1)], None, 1.0 / bottom)

    # the tree, C_ff and the estimate
    for name, drain, _, source in netlist.tree_switches():
        network.transistor(devices[name], node[drain], None, node[source], None)
    network.admittance(node["LPI"], node["SENSE"], 0.0, _capacitance(design.trim.c_ff, design.kit, corner))
    add_parasitics(network, node, parasitics)
    return network, node, extra


def trim_loop_gain(design: Design, point: OperatingPoint, corner: kit.Corner, hertz: np.ndarray,
                   parasitics=None) -> np.ndarray:
    """Return ratio of sib_ldo_trim's loop broken between VDD_1V2 and SENSE, as the trim_lstb bench breaks it.

    The string enters from the kit's formula at the corner, and every switch of the tree with its conductance
    and capacitances from the operating point, so the code of the point sets which path is on. The gates of
    the switches and the wells sit at ac ground.
    """
    network, node, _ = _trim_network(design, point.devices, corner, parasitics, probe=True)
    probe = len(network.conductance) - 1

    # Tian's probe, a voltage source from SENSE to VDD_1V2 driven first and a current into SENSE second
    sense, vout = node["SENSE"], node["VDD_1V2"]
    network.add((sense, vout, probe), conductance=((0, 0, 1), (0, 0, -1), (1, -1, 0)))
    sources = np.zeros((probe + 1, 2))
    sources[probe, 0] = 1.0
    sources[sense, 1] = 1.0
    found = network.solve(hertz, sources)
    voltage, current = found[:, sense, 0], found[:, probe, 1]
    return (current - voltage) / (1.0 + voltage - current)


BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def tree_path(code: int) -> list[str]:
    """The switches that are on at a code, from LPI down to its tap."""
    from .trim import BITS
    found = []
    net = "LPI"
    for bit in reversed(range(BITS)):
        gate = f"CODE{bit}_B" if code >> bit & 1 else f"CODE{bit}"
        chosen = [switch for switch in netlist.tree_switches() if switch[1] == net and switch[2] == gate]
        if len(chosen) != 1:
            raise DesignError(f"the tree has {len(chosen)} switches from {net} on {gate}")
        found.append(chosen[0][0])
        net = chosen[0][3]
    return found


def lpi_resistance(design: Design, point: OperatingPoint, corner: kit.Corner, code: int) -> float:
    """Resistance seen at LPI at a code: the string's Thevenin resistance at its tap and the switches that are on."""
    from .trim import string
    segments, bottom = string(design).resistances(design.kit, corner)
    above = sum(segments[:code])
    below = sum(segments[code:]) + bottom
    switches = sum(1.0 / point.devices[name]["gds"] for name in tree_path(code))
    return above * below / (above + below) + switches


def trim_noise(design: Design, point: OperatingPoint, corner: kit.Corner, code: int, noise_uv: float,
               band: tuple[float, float] = (100.0, 100e3)) -> float:
    """Output noise in uVrms of sib_ldo_trim at a code, from sib_ldo's output noise at the same corner.

    The loop holds LPI at the reference, so the amplifier's noise and the thermal noise of the resistance at
    LPI both reach the output divided by the tap's fraction. The string and the switches are white within the
    band, because the pole they form with C_ff lies far above it.
    """
    from .trim import fraction
    resistance = lpi_resistance(design, point, corner, code)
    thermal = 4.0 * BOLTZMANN * (corner.temp + KELVIN) * resistance * (band[1] - band[0])
    return math.sqrt((noise_uv * 1e-6) ** 2 + thermal) / fraction(code) * 1e6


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


def has_series(parasitics) -> bool:
    return parasitics is not None and bool(getattr(parasitics, "series", None))


def _extra_nodes(parasitics, first: int) -> tuple:
    """Indices from first for the pass device's drain and source and C_out's plate, None where the estimate
    puts no resistance before them."""
    if not has_series(parasitics):
        return (None, None, None)
    plate = first + 2 if "C_OUT_TOP" in parasitics.series else None
    return (first, first + 1, plate)


def _closed_loop(design: Design, devices: dict, corner: kit.Corner, parasitics=None) -> tuple[Network, dict]:
    """The loop network of loop_gain with LPI on VDD_1V2, and its nodes by name.

    The nodes are vs, vbp, vgso, vout and ref, then vmil where R_z and C_c make one, then the pass device's
    drain and source where the estimate puts series resistances before them.
    """
    names = ["vs", "vbp", "vgso", "vout", "ref"]
    if design.c_c is not None and design.r_z is not None:
        names.append("vmil")
    extra = _extra_nodes(parasitics, len(names))
    names += [name for name, index in zip(("drain", "source", "plate"), extra) if index is not None]
    node = {name: index for index, name in enumerate(names)}
    network = Network(len(names))
    _stamp(network, design, devices, corner, (node["vs"], node["vbp"], node["vgso"], node.get("vmil"), node["vout"],
                                              node["vout"], node["ref"]), parasitics, extra)
    node["lpi"] = node["vout"]
    return network, node


def _trim_closed_loop(design: Design, devices: dict, corner: kit.Corner, parasitics=None) -> tuple[Network, dict]:
    """sib_ldo_trim's loop network of trim_loop_gain with SENSE on VDD_1V2, and its nodes by name.

    The nodes carry the names of _closed_loop (vs, vbp, vgso, vmil, vout, ref, lpi, and drain, source and plate
    behind the estimate's series resistances) and the nets of the string and the tree under their own names.
    SENSE is VDD_1V2's node, so the string is the output's load and the estimate's SENSE capacitances land there.
    """
    network, node, extra = _trim_network(design, devices, corner, parasitics)
    for name, alias in (("VS", "vs"), ("VBP", "vbp"), ("VGSO", "vgso"), ("VMIL", "vmil"), ("VDD_1V2", "vout"),
                        ("REF_1V2", "ref"), ("LPI", "lpi")):
        node[alias] = node[name]
    node.update({name: index for name, index in zip(("drain", "source", "plate"), extra) if index is not None})
    return network, node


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
                  load: float = 200e-6, parasitics=None, trimmed: bool = False) -> float:
    """Deepest output dip in mV through the load_step bench's edge, from the no-load point.

    The closed loop is linear at the no-load point but for two currents, which are solved with the network at
    every step. The pass device's current follows its curve through both operating points, and the pair's
    steered current is held to the tail current as I tanh(gm v / I). With trimmed, the network is sib_ldo_trim's
    at the code of both points (trim_load_step), and the pair sees LPI, the tree's output, instead of VDD_1V2.
    """
    if light.nodes["xdut.vgso"] <= heavy.nodes["xdut.vgso"]:
        raise DesignError(f"VGSO does not fall from no load to full load at {corner.name}")
    if trimmed and light.code != heavy.code:
        raise DesignError(f"the load-step points are at codes {light.code} and {heavy.code} at {corner.name}")
    network, node = (_trim_closed_loop if trimmed else _closed_loop)(design, light.devices, corner, parasitics)
    vgso, vout, ref, lpi = node["vgso"], node["vout"], node["ref"], node["lpi"]
    unit = np.eye(len(network.conductance))

    # the load leaves VDD_1V2, the pass device's surplus runs from its source to its drain, and the pair's
    # excess enters VGSO; the pass device's gate voltage is VGSO less its source
    drain, source = node.get("drain", vout), node.get("source")
    passing = unit[:, drain] - (unit[:, source] if source is not None else 0.0)
    gate_weight = unit[vgso] - (unit[source] if source is not None else 0.0)
    try:
        matrix = -np.linalg.solve(network.capacitance, network.conductance)
        inputs = np.linalg.solve(network.capacitance, np.column_stack([unit[:, vout], passing, unit[:, vgso]]))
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
        held = held[:, 1:]
        gate_pass, gate_pair = (float(value) for value in gate_weight @ held)
        error_pass, error_pair = (float(value) for value in held[ref] - held[lpi])
        for _ in range(int(round((until - elapsed) / step))):
            elapsed += step
            before, drawn = drawn, load * min(elapsed / edge, 1.0)
            known = step_matrix @ state - load_held * before - load_ramped * (drawn - before)

            # Newton on the pass device's gate voltage and the pair's input together, from the last step's values
            known_gate, known_error = float(gate_weight @ known), float(known[ref] - known[lpi])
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
                        load: float = 200e-6, factor: float = UNDERSHOOT_FACTOR, parasitics=None,
                        trimmed: bool = False) -> float:
    """Undershoot in mV of the load_step bench, the dip of load_step_dip times the fitted factor.

    The pass device starts near the bleeder current in weak inversion, so the first part of the edge already
    needs most of VGSO's swing. The output dips until C_c (through R_z) and the pair, whose current the tail
    limits, have pulled VGSO that far. A larger C_out slows the fall of the output that drives both, so it can
    deepen the dip rather than hold it, as the bench shows.
    """
    return factor * load_step_dip(design, light, heavy, corner, load, parasitics, trimmed)
