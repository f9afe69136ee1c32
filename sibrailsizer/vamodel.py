"""Verilog-A models of sib_ldo and sib_ldo_trim: the fit from the extracted netlists and the comparison with
signoff's transistor figures at tt_27."""

from __future__ import annotations

import csv
import hashlib
import json
import math
import os
import resource
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import kit, models, parasitics, spec, spice, trim
from .design import Capacitor
from .equations import PARAMETERS as DEVICE_PARAMETERS
from .sim import simple_table

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = Path(__file__).with_name("vamodel.toml")
KIT = "sky130A"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TYPICAL = kit.Corner("tt_27", "tt", 27.0, 1.8)
VDD = 1.8
FULL_LOAD = 200e-6

CELL = "sib_ldo"
TRIM_CELL = "sib_ldo_trim"
CELLS = (CELL, TRIM_CELL)
MODULES = {CELL: "sib_ldo_va", TRIM_CELL: "sib_ldo_trim_va"}
PORTS = {CELL: ("VDD_1V8", "VDD_1V2", "LPI", "VSS"),
         TRIM_CELL: ("VDD_1V8", "VDD_1V2", "SENSE", "CODE3", "CODE2", "CODE1", "CODE0", "VSS")}
TOP_CODE = trim.CODES - 1
PREFIX = "sky130_fd_pr__"
MOS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")


class ModelError(ValueError):
    """A fit, model or comparison that can't go on, named with its file or figure."""


# ngspice and OpenVAF

def run_deck(deck: str, folder: Path, name: str, osdi: tuple[Path, ...] = ()) -> str:
    """One ngspice -b run of the deck in its own folder, with the OSDI files loaded from .spiceinit; its log.

    An error line or a nonzero exit raises ModelError, so a run that can't finish never gives a figure.
    """
    folder = Path(folder)
    spice.prepare(folder)
    if osdi:
        for path in osdi:
            if not Path(path).is_file():
                raise ModelError(f"{path}: the compiled model is missing; run make first")
        init = folder / ".spiceinit"
        init.write_text(init.read_text() + "".join(f"osdi {Path(path).resolve()}\n" for path in osdi))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    program = shutil.which("ngspice")
    if program is None:
        raise ModelError(f"{path}: ngspice is not on PATH")
    result = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    path.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{path}: ngspice exited with {result.returncode}, see {path.with_suffix('.log')}")
    said = spice.error_line(log)
    if said:
        raise ModelError(f"{path}: ngspice said '{said}', see {path.with_suffix('.log')}")
    return log


def compile_model(source: Path, target: Path) -> Path:
    """The module compiled by OpenVAF to an OSDI file."""
    program = shutil.which("openvaf")
    if program is None:
        raise ModelError(f"{source}: openvaf is not on PATH, so the model can't be compiled")
    if not Path(source).is_file():
        raise ModelError(f"{source}: the Verilog-A model is missing")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([program, str(source), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not Path(target).is_file():
        raise ModelError(f"{source}: openvaf failed: {(result.stdout + result.stderr).strip()}")
    return Path(target)


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Every vector of an ASCII raw file, real or complex, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ModelError(f"{path}: no Variables section")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ModelError(f"{path}: the header gives no count of variables and points") from None
    complex_data = header.get("Flags") == "complex"
    names = []
    for line in lines[number + 1:number + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise ModelError(f"{path}: garbled variable line {line!r}")
        names.append(words[1])
    rest = lines[number + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise ModelError(f"{path}: no Values section after {count} variables")
    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1):
        raise ModelError(f"{path}: {len(words)} words of values, not {points} points of {count} variables")
    found = {name: [] for name in names}
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise ModelError(f"{path}: point {point} is numbered {row[0]}")
        for name, word in zip(names, row[1:]):
            try:
                parts = [float(part) for part in word.split(",")]
            except ValueError:
                raise ModelError(f"{path}: {name} at point {point} is {word!r}, not a number") from None
            if len(parts) != (2 if complex_data else 1) or not all(math.isfinite(part) for part in parts):
                raise ModelError(f"{path}: {name} at point {point} is {word!r}")
            found[name].append(complex(*parts) if complex_data else parts[0])
    return {name: np.array(values) for name, values in found.items()}


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# the extracted netlist

@dataclass(frozen=True)
class Device:
    """One kit instance of the extracted netlist: name, model, the nodes of its pins in order, and its sizes."""

    name: str
    model: str
    nodes: tuple[str, ...]
    sizes: dict

    @property
    def nets(self) -> tuple[str, ...]:
        return tuple(parasitics.net_of(node) for node in self.nodes)


def devices(path: Path, cell: str) -> list[Device]:
    """The kit instances inside the cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: the extracted netlist of {cell} is missing")
    found = []
    inside = False
    for number, words in parasitics.statements(path):
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside or head[0] != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2 or not positional[-1].startswith(PREFIX):
            raise ModelError(f"{path}:{number}: can't read the instance {' '.join(words)}")
        sizes = {}
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                try:
                    sizes[key.lower()] = parasitics.value_of(value)
                except ValueError:
                    raise ModelError(f"{path}:{number}: {word!r} is not a size") from None
        found.append(Device(words[0].lower(), positional[-1][len(PREFIX):], tuple(positional[:-1]), sizes))
    if not found:
        raise ModelError(f"{path}: no instance of the kit inside .subckt {cell}")
    return found


def between(found: list[Device], model_start: str, first: str, second: str) -> list[Device]:
    """The passives of a kind joined to exactly the two nets, in either order."""
    return [device for device in found if device.model.startswith(model_start)
            and set(device.nets[:2]) == {first, second}]


def mim(found: list[Device], first: str, second: str) -> float:
    """Capacitance of the MIM units between two nets, from the kit's formula."""
    units = between(found, "cap_mim_m3_1", first, second)
    if not units:
        raise ModelError(f"no cap_mim_m3_1 between {first} and {second}")
    return sum(kit.capacitance(Capacitor("cap_mim_m3_1", 1, device.sizes["w"], device.sizes["l"]), KIT, TYPICAL)
               for device in units)


def stripes(found: list[Device], first: str, second: str) -> float:
    """Resistance of the res_high_po stripes between two nets, from the kit's formula."""
    chosen = between(found, "res_high_po", first, second)
    if not chosen:
        raise ModelError(f"no res_high_po between {first} and {second}")
    terms = kit.sheet_terms(KIT, TYPICAL.process, TYPICAL.res)
    return sum(kit.stripe_resistance(float(device.model.rsplit("_", 1)[-1].replace("p", ".")), device.sizes["l"],
                                     TYPICAL.temp, terms) for device in chosen)


# the fit's measurements on the extracted netlist, every one at tt_27

CORE_NETS = {"VDD_1V8", "VDD_1V2", "VGSO", "VBP", "VS", "REF_1V2", "LPI", "VSS", "VMIL"}
DRAINS = ("VDD_1V2", "VGSO", "VBP")

# inner nodes of the operating point; the output and the supply current are never read, because the
# comparison judges them
NODES = {"vgso": "xdut.vgso", "vbp": "xdut.vbp", "vs": "xdut.vs", "ref": "xdut.ref_1v2"}


def core(found: list[Device]) -> list[Device]:
    """Transistors whose every pin is on a net of the regulator's core, dummies included."""
    return [device for device in found if device.model in MOS and set(device.nets) <= CORE_NETS]


def header(netlist: Path, title: str) -> list[str]:
    return [f"* {title}", *models.lines(TYPICAL.process, TYPICAL.res, TYPICAL.cap, TYPICAL.temp, KIT),
            f".include {Path(netlist).resolve()}"]


def instance(cell: str, sense: str = "sense") -> str:
    if cell == CELL:
        return "xdut vdd vout lpi 0 sib_ldo"
    return f"xdut vdd vout {sense} code3 code2 code1 code0 0 sib_ldo_trim"


def codes(code: int) -> list[str]:
    return [f"vcode{bit} code{bit} 0 {VDD * (code >> bit & 1):g}" for bit in reversed(range(trim.BITS))]


def nominal(code: int | None) -> float:
    """The output that the design asks for, where the held benches keep the output and SENSE."""
    return trim.output(code or 0)


def op_deck(cell: str, netlist: Path, chosen: list[Device], load: float, code: int | None) -> str:
    """The closed loop as the dc bench holds it, printing every core finger's parameters and the inner nodes."""
    title = f"{cell} operating point at {load * 1e6:g} uA" + (f" and code {code}" if code is not None else "")
    lines = header(netlist, title)
    if cell == CELL:
        lines.append("xdut vdd vout vout 0 sib_ldo")
    else:
        lines += [instance(cell, "vout"), *codes(code)]
    lines += [f"vsupply vdd 0 {VDD}", f"iload vout 0 {load:g}", ".control", "op"]
    for device in chosen:
        labels = []
        for parameter in DEVICE_PARAMETERS:
            labels.append(f"op_{device.name}_{parameter}")
            lines.append(f"let {labels[-1]} = @m.xdut.{device.name}.m{PREFIX}{device.model}[{parameter}]")
        lines.append("print " + " ".join(labels))
    nodes = dict(NODES, **({"lpi": "xdut.lpi"} if cell == TRIM_CELL else {}))
    lines += [f"let node_{name} = v({node})" for name, node in nodes.items()]
    lines += ["print " + " ".join(f"node_{name}" for name in nodes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(cell: str, netlist: Path, chosen: list[Device], load: float, code: int | None,
                    folder: Path) -> dict:
    name = f"op_{load * 1e6:g}u" + (f"_code_{code}" if code is not None else "")
    log = run_deck(op_deck(cell, netlist, chosen, load, code), folder, name)
    nodes = list(NODES) + (["lpi"] if cell == TRIM_CELL else [])
    wanted = [f"op_{device.name}_{parameter}" for device in chosen for parameter in DEVICE_PARAMETERS]
    try:
        values = spice.figures_in(log, wanted + [f"node_{node}" for node in nodes], str(folder / name))
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None
    return {"load": load, "code": code, "nodes": {node: values[f"node_{node}"] for node in nodes},
            "devices": {device.name: {parameter: values[f"op_{device.name}_{parameter}"]
                                      for parameter in DEVICE_PARAMETERS} for device in chosen}}


def gate_node(netlist: Path, cell: str) -> str:
    """The piece of VGSO on C_c's plate, where the model's gate node sits. The amplifier's drains lie next to
    it, and the pass device's gates behind the wiring of VGSO, which the fit must not hold."""
    plates = between(devices(netlist, cell), "cap_mim_m3_1", "VMIL", "VGSO")
    if len(plates) != 1:
        raise ModelError(f"{netlist}: {len(plates)} MIM units between VMIL and VGSO, not one")
    return "xdut." + plates[0].nodes[plates[0].nets.index("VGSO")]


def held(cell: str, netlist: Path, title: str, lines: list[str], control: list[str], code: int | None = None) -> str:
    """The cell with its output, and for sib_ldo_trim SENSE as well, held at the nominal output."""
    body = header(netlist, title) + [instance(cell), f"vsupply vdd 0 {VDD}", f"vout vout 0 {nominal(code):.9g}"]
    if cell == TRIM_CELL:
        body += [f"vsense sense 0 {nominal(code):.9g}", *codes(code or 0)]
    return "\n".join(body + lines + [".control", "set filetype=ascii", *control, ".endc", ".end"]) + "\n"


def lpi_node(cell: str) -> str:
    return "lpi" if cell == CELL else "xdut.lpi"


def measure_amplifier(cell: str, netlist: Path, folder: Path) -> dict:
    """The error amplifier's current out of its held gate over the gate voltage, at zero and +-2 mV input."""
    gate = gate_node(netlist, cell)
    deck = held(cell, netlist, f"{cell} error amplifier with the gate held",
                [f"vlpi {lpi_node(cell)} xdut.ref_1v2 0", f"vforce {gate} 0 1"],
                ["dc vforce 0.6 1.4 0.005 vlpi -0.002 0.002 0.002",
                 f"write amplifier.raw i(vforce) v({gate}) v({lpi_node(cell)}) v(xdut.ref_1v2)"])
    run_deck(deck, folder, "amplifier")
    raw = read_raw(folder / "amplifier.raw")
    error = raw[f"v({lpi_node(cell)})"] - raw["v(xdut.ref_1v2)"]
    return {"gate": raw[f"v({gate})"].tolist(), "error": error.tolist(),
            "current": (-raw["i(vforce)"]).tolist()}


def measure_pass(cell: str, netlist: Path, folder: Path) -> dict:
    """The pass device's current into the held output over its gate and output voltages, and with it off."""
    gate = gate_node(netlist, cell)
    lines = [f"vforce {gate} 0 1"] + ([f"vlpi lpi 0 {nominal(None)}"] if cell == CELL else [])
    deck = held(cell, netlist, f"{cell} pass device with the gate and output held", lines,
                ["dc vforce 0.5 1.3 0.01 vout 0.9 1.75 0.025", f"write pass.raw i(vout) v({gate}) v(vout)",
                 f"alter vforce dc = {VDD}", "dc vout 0.9 1.75 0.025", "write off.raw i(vout) v(vout)"])
    run_deck(deck, folder, "pass")
    on, off = read_raw(folder / "pass.raw"), read_raw(folder / "off.raw")
    return {"gate": on[f"v({gate})"].tolist(), "output": on["v(vout)"].tolist(), "current": on["i(vout)"].tolist(),
            "off_output": off["v(vout)"].tolist(), "off_current": off["i(vout)"].tolist()}


def measure_small_signal(cell: str, netlist: Path, point: dict, balance: float, folder: Path) -> dict:
    """Input-referred noise and transconductance of the error amplifier with its gate held at the no-load
    operating point and its input at balance above REF_1V2, and the impedance at REF_1V2."""
    nodes = point["nodes"]
    deck = held(cell, netlist, f"{cell} amplifier noise and transconductance, reference impedance",
                [f"vlpi {lpi_node(cell)} 0 dc {nodes['ref'] + balance:.9g} ac 1",
                 f"vforce {gate_node(netlist, cell)} 0 {nodes['vgso']:.9g}",
                 "hsense sensed 0 vforce 1", "iref 0 xdut.ref_1v2 dc 0 ac 0"],
                ["noise v(sensed) vlpi dec 20 100 100e3", "setplot noise1", "write noise.raw inoise_spectrum",
                 "ac dec 20 1e3 1e9", "write transconductance.raw i(vforce)", "alter vlpi ac = 0",
                 "alter iref ac = 1", "ac dec 20 1 1e9", "write reference.raw v(xdut.ref_1v2)"])
    run_deck(deck, folder, "small_signal")
    noise, reference = read_raw(folder / "noise.raw"), read_raw(folder / "reference.raw")
    transconductance = read_raw(folder / "transconductance.raw")
    return {"noise": {"hertz": noise["frequency"].real.tolist(), "density": noise["inoise_spectrum"].tolist()},
            "transconductance": _table(transconductance, "i(vforce)"),
            "reference": _table(reference, "v(xdut.ref_1v2)")}


def _table(raw: dict, name: str) -> dict:
    return {"hertz": raw["frequency"].real.tolist(), "real": raw[name].real.tolist(), "imag": raw[name].imag.tolist()}


def measure_loop(cell: str, netlist: Path, load: float, code: int | None, folder: Path) -> dict:
    """The loop gain broken with Tian's probe where the lstb benches break it."""
    node = "lpi" if cell == CELL else "sense"
    lines = header(netlist, f"{cell} loop gain at {load * 1e6:g} uA") + [
        ".param vac=1 iac=0", instance(cell), f"vsupply vdd 0 {VDD}", f"iload vout 0 {load:g}",
        f"vprobe {node} vout dc 0 ac {{vac}}", f"iprobe 0 {node} dc 0 ac {{iac}}"]
    if cell == TRIM_CELL:
        lines += codes(code)
    name = f"loop_{load * 1e6:g}u" + (f"_code_{code}" if code is not None else "")
    lines += [".control", "set filetype=ascii", "ac dec 20 1 1e9", "alterparam vac=0", "alterparam iac=1", "reset",
              "ac dec 20 1 1e9", f"let loop = (ac2.i(vprobe) - ac1.v({node})) / (1 + ac1.v({node}) - ac2.i(vprobe))",
              f"write {name}.raw loop", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", folder, name)
    return dict(_table(read_raw(folder / f"{name}.raw"), "loop"), load=load, code=code)


def measure_string(netlist: Path, point: dict, folder: Path) -> dict:
    """LPI over SENSE at every code with the gate held and SENSE at the code's nominal output, so that the tap
    sits where the closed loop puts it, and the transfer from SENSE to LPI at codes 0 and 15."""
    gate = gate_node(netlist, TRIM_CELL)
    bits = [f"bcode{bit} code{bit} 0 v={VDD}*(floor(v(select)/{2 ** bit}+0.01)"
            f"-2*floor(v(select)/{2 ** (bit + 1)}+0.01))" for bit in reversed(range(trim.BITS))]
    fixed = [instance(TRIM_CELL), f"vsupply vdd 0 {VDD}", f"vout vout 0 {nominal(None):.9g}",
             f"vforce {gate} 0 {point['nodes']['vgso']:.9g}"]
    lines = header(netlist, "sib_ldo_trim string and tree with the gate held") + fixed + [
        "vselect select 0 0", *bits, f"bsense sense 0 v={trim.LOW_OUTPUT}+{trim.STEP}*floor(v(select)+0.01)",
        ".control", "set filetype=ascii", f"dc vselect 0 {TOP_CODE} 1",
        "write string.raw v(xdut.lpi) v(sense) i(bsense)", ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", folder, "string")
    raw = read_raw(folder / "string.raw")
    found = {"lpi": raw["v(xdut.lpi)"].tolist(), "sense": raw["v(sense)"].tolist(),
             "current": (-raw["i(bsense)"]).tolist(), "transfer": {}}
    for code in (0, TOP_CODE):
        name = f"transfer_{code}"
        lines = header(netlist, f"sib_ldo_trim from SENSE to LPI at code {code} with the gate held") + fixed + [
            *codes(code), f"vsense sense 0 dc {nominal(code):.9g} ac 1", ".control", "set filetype=ascii",
            "ac dec 20 1 1e9", f"write {name}.raw v(xdut.lpi)", ".endc", ".end"]
        run_deck("\n".join(lines) + "\n", folder, name)
        found["transfer"][str(code)] = _table(read_raw(folder / f"{name}.raw"), "v(xdut.lpi)")
    return found


def passives(cell: str, netlist: Path) -> dict:
    """C_c, R_z, C_out, R_b or C_ff from the kit's formula, the wiring capacitance of the inner nets and the
    series resistances of the pass device and C_out."""
    found = devices(netlist, cell)
    estimate = parasitics.estimate(parasitics.couplings(netlist), parasitics.nets_of(cell))
    values = {"c_c": mim(found, "VMIL", "VGSO"), "r_z": stripes(found, "VMIL", "VDD_1V2"),
              "c_out": mim(found, "VDD_1V2", "VSS"), "wiring": dict(estimate.to_vss),
              "coupling": {f"{first} {second}": farad for (first, second), farad in estimate.between.items()},
              "series": dict(estimate.series)}
    if cell == CELL:
        values["r_b"] = stripes(found, "VDD_1V2", "VSS")
    else:
        values["c_ff"] = mim(found, "LPI", "SENSE")
    return values


def gather(cell: str, netlist: Path, folder: Path) -> dict:
    """Every measurement the fit takes, from the extracted netlist of one cell."""
    folder = Path(folder)
    chosen = core(devices(netlist, cell))
    code = None if cell == CELL else 0
    points = [operating_point(cell, netlist, chosen, load, code, folder) for load in (0.0, FULL_LOAD)]
    if cell == TRIM_CELL:
        points += [operating_point(cell, netlist, chosen, load, TOP_CODE, folder) for load in (0.0, FULL_LOAD)]
    data = {"cell": cell, "netlist": str(netlist), "sha256": sha256(netlist),
            "fingers": [{"name": device.name, "model": device.model, "nets": list(device.nets)} for device in chosen],
            "points": points, "passives": passives(cell, netlist),
            "amplifier": measure_amplifier(cell, netlist, folder),
            "pass": measure_pass(cell, netlist, folder),
            "loops": [measure_loop(cell, netlist, point["load"], point["code"], folder) for point in points]}
    amplifier = fit_amplifier(data)
    gate = points[0]["nodes"]["vgso"]
    balance = amplifier_current(amplifier, gate - (VDD - amplifier["v_balance"])) / amplifier["gm"]
    data.update(measure_small_signal(cell, netlist, points[0], balance, folder))
    if cell == TRIM_CELL:
        data["string"] = measure_string(netlist, points[0], folder)
    return data


# the fit

def _finger_matrix(values: dict, swapped: bool) -> tuple[np.ndarray, tuple[int, ...]]:
    """A finger's capacitance matrix over its pins d, g, s, b, dQ of each row's pin over dV of each column's.

    ngspice gives the intrinsic part with the drain where the current leaves the channel, so a finger drawn
    with its pins the other way round has its d and s rows and columns exchanged. The junctions stay on the
    pins they are drawn on.
    """
    matrix = np.zeros((4, 4))
    matrix[:3, :3] = ((values["cdd"], values["cdg"], values["cds"]),
                      (values["cgd"], -(values["cgd"] + values["cgs"] + values["cgb"]), values["cgs"]),
                      (values["csd"], values["csg"], values["css"]))
    matrix[:3, 3] = -matrix[:3, :3].sum(axis=1)
    matrix[3] = -matrix[:3].sum(axis=0)
    order = (2, 1, 0, 3) if swapped else (0, 1, 2, 3)
    matrix = matrix[np.ix_(order, order)]
    for first, second, value in ((1, 2, values["cgso"]), (1, 0, values["cgdo"]), (1, 3, values["cgbo"]),
                                 (0, 3, values["capbd"]), (2, 3, values["capbs"])):
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value
    return matrix, order


def net_capacitance(fingers: list[dict], point: dict, chosen=None) -> dict[tuple[str, str], float]:
    """dQ(net)/dV(net) summed over the fingers, each finger drawn with its drain on VDD_1V2, VGSO or VBP."""
    found: dict[tuple[str, str], float] = {}
    for finger in fingers:
        if chosen is not None and not chosen(finger):
            continue
        nets = finger["nets"]
        swapped = nets[2] in DRAINS and nets[0] not in DRAINS
        matrix, _ = _finger_matrix(point["devices"][finger["name"]], swapped)
        for row, first in enumerate(nets):
            for column, second in enumerate(nets):
                found[(first, second)] = found.get((first, second), 0.0) + matrix[row, column]
    return found


def is_pass(finger: dict) -> bool:
    return finger["model"] == "pfet_01v8" and finger["nets"][1] == "VGSO"


def role_sum(fingers: list[dict], point: dict, test, parameter: str) -> float:
    chosen = [finger for finger in fingers if test(finger)]
    if not chosen:
        raise ModelError(f"no finger for {parameter}")
    return sum(point["devices"][finger["name"]][parameter] for finger in chosen)


def _complex(table: dict) -> tuple[np.ndarray, np.ndarray]:
    return np.asarray(table["hertz"], dtype=float), np.asarray(table["real"]) + 1j * np.asarray(table["imag"])


def fit_pole(table: dict, top: float) -> tuple[float, float]:
    """Resistance and capacitance of the one-pole impedance r / (1 + j w r c) that best fits up to top hertz."""
    hertz, impedance = _complex(table)
    chosen = hertz <= top
    if chosen.sum() < 3:
        raise ModelError("an impedance needs at least three points to fit its pole")
    hertz, impedance = hertz[chosen], impedance[chosen]
    start = abs(impedance[0])
    crossing = hertz[np.argmax(abs(impedance) < start / math.sqrt(2))]

    def misfit(guess):
        resistance, capacitance = start * guess[0], guess[1] / (2 * math.pi * crossing * start)
        fitted = resistance / (1 + 2j * math.pi * hertz * resistance * capacitance)
        error = (fitted - impedance) / abs(impedance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(misfit, [1.0, 1.0], x_scale=[0.1, 0.1])
    return start * result.x[0], result.x[1] / (2 * math.pi * crossing * start)


def fit_noise(table: dict) -> tuple[float, float, float]:
    """White level, flicker level at 1 Hz and flicker exponent of a density in V/sqrt(Hz), fitted in V^2/Hz."""
    hertz = np.asarray(table["hertz"], dtype=float)
    power = np.asarray(table["density"], dtype=float) ** 2
    if len(hertz) < 4 or not np.all(power > 0):
        raise ModelError("the noise density needs at least four positive points")

    def misfit(guess):
        white, flicker, exponent = np.exp(guess[0]), np.exp(guess[1]), guess[2]
        return np.log(white + flicker / hertz ** exponent) - np.log(power)

    start = [math.log(power[-1] / 2), math.log(power[0] * hertz[0] / 2), 1.0]
    result = least_squares(misfit, start)
    return float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2])


def pass_current(parameters: dict, vsg, vsd):
    """The pass device's current as the model computes it, for numpy arrays."""
    thermal = BOLTZMANN * (TYPICAL.temp + KELVIN) / CHARGE
    overdrive = (vsg - parameters["v_th"] + parameters["sigma"] * vsd) / parameters["slope"]
    forward = np.logaddexp(0.0, overdrive / (2 * thermal))
    reverse = np.logaddexp(0.0, (overdrive - parameters["alpha"] * vsd) / (2 * thermal))
    degraded = 1 + parameters["theta"] * 0.05 * np.logaddexp(0.0, (vsg - parameters["v_th"]) / 0.05)
    return parameters["i_spec"] * (forward ** 2 - reverse ** 2) / degraded


PASS_NAMES = ("i_spec", "v_th", "slope", "theta", "sigma", "alpha")
PASS_START = (1e-3, 1.0, 2.3, 10.0, 0.1, 1.0)
PASS_SCALE = (1e-4, 0.1, 0.2, 1.0, 0.05, 0.1)

# bounds that keep the current rising with both voltages everywhere, so the model has one operating point
PASS_LOWER = (0.0, 0.3, 1.0, 0.0, 0.0, 0.3)
PASS_UPPER = (1.0, 1.5, 4.0, 100.0, 0.5, 3.0)

# the pass device is fitted where the regulator runs it: from 5 uA to 500 uA and 0.2 V to 0.75 V across it
PASS_CURRENTS = (5e-6, 500e-6)
PASS_VOLTAGES = (0.2, 0.75)


def pass_points(data: dict) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Source-gate and source-drain voltages at the device itself and its current, from the held sweep."""
    sweep, series = data["pass"], data["passives"]["series"]
    output = np.asarray(sweep["output"])
    leak = np.interp(output, sweep["off_output"], sweep["off_current"])
    current = np.asarray(sweep["current"]) - leak
    vsg = VDD - np.asarray(sweep["gate"]) - current * series["VDD_1V8"]
    vsd = VDD - output - current * (series["VDD_1V8"] + series["VDD_1V2"])
    return vsg, vsd, current


def port_current(parameters: dict, series: dict, gate: float, output: float) -> float:
    """Current of the pass device between the VDD_1V8 and VDD_1V2 ports, through the wiring of both."""
    source, drain = series["VDD_1V8"], series["VDD_1V2"]
    low, high = 0.0, 0.1
    for _ in range(60):
        middle = 0.5 * (low + high)
        vsg = VDD - middle * source - gate
        vsd = VDD - middle * (source + drain) - output
        if float(pass_current(parameters, vsg, vsd)) > middle:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# a step for the slopes at each operating point, and the weight of each slope against one point of the sweep
SLOPE_STEP = 0.005
SLOPE_WEIGHT = 10.0


def sweep_slopes(data: dict) -> list[tuple[float, float, float, float, float]]:
    """Gate and output voltage of each operating point, with the held sweep's current, transconductance and
    output conductance there, read from a cubic through the sweep's grid."""
    from scipy.interpolate import RegularGridInterpolator
    sweep = data["pass"]
    gate, output = np.asarray(sweep["gate"]), np.asarray(sweep["output"])
    current = np.asarray(sweep["current"]) - np.interp(output, sweep["off_output"], sweep["off_current"])
    gates, outputs = np.unique(np.round(gate, 6)), np.unique(np.round(output, 6))
    if len(gates) * len(outputs) != len(current) or len(gates) < 4 or len(outputs) < 4:
        raise ModelError("the pass device's sweep is not a full grid of gate and output voltages")
    grid = RegularGridInterpolator((outputs, gates), current.reshape(len(outputs), len(gates)), method="cubic")
    found = []
    for point in data["points"]:
        at_gate, at_output = point["nodes"]["vgso"], nominal(point["code"])
        step = SLOPE_STEP
        value = float(grid((at_output, at_gate)))
        gm = float(grid((at_output, at_gate - step)) - grid((at_output, at_gate + step))) / (2 * step)
        gds = float(grid((at_output - step, at_gate)) - grid((at_output + step, at_gate))) / (2 * step)
        found.append((at_gate, at_output, value, gm, gds))
    return found


def fit_pass(data: dict) -> dict:
    """The pass device over its sweep, held to the sweep's current and slopes at both operating points."""
    vsg, vsd, current = pass_points(data)
    chosen = ((current > PASS_CURRENTS[0]) & (current < PASS_CURRENTS[1]) & (vsd > PASS_VOLTAGES[0])
              & (vsd < PASS_VOLTAGES[1]))
    if chosen.sum() < 2 * len(PASS_NAMES):
        raise ModelError(f"only {chosen.sum()} points of the pass device's sweep lie where it runs")
    series = data["passives"]["series"]
    anchors = sweep_slopes(data)

    def misfit(guess):
        parameters = dict(zip(PASS_NAMES, guess))
        fitted = pass_current(parameters, vsg[chosen], vsd[chosen])
        found = list((fitted - current[chosen]) / current[chosen])
        step = SLOPE_STEP
        for gate, output, value, gm, gds in anchors:
            at = port_current(parameters, series, gate, output)
            slope = (port_current(parameters, series, gate - step, output)
                     - port_current(parameters, series, gate + step, output)) / (2 * step)
            conductance = (port_current(parameters, series, gate, output - step)
                           - port_current(parameters, series, gate, output + step)) / (2 * step)
            found += [SLOPE_WEIGHT * (at - value) / value, SLOPE_WEIGHT * (slope - gm) / gm,
                      SLOPE_WEIGHT * (conductance - gds) / gds]
        return np.array(found)

    result = least_squares(misfit, PASS_START, x_scale=PASS_SCALE, bounds=(PASS_LOWER, PASS_UPPER))
    return dict(zip(PASS_NAMES, (float(value) for value in result.x)))


# the amplifier's transconductance is fitted up to here, well past the highest crossover of the loop
TRANSCONDUCTANCE_TOP = 3e8


def fit_delay(table: dict, share: float, mirror: float) -> float:
    """Time constant of the one pole that the amplifier's transconductance shows besides the mirror's, with
    mirror the mirror's pole in rad/s and share the part of the signal through it."""
    hertz, measured = _complex(table)
    chosen = hertz <= TRANSCONDUCTANCE_TOP
    if chosen.sum() < 3:
        raise ModelError("the transconductance needs at least three points to fit its pole")
    hertz, measured = hertz[chosen], measured[chosen]
    laplace = 2j * math.pi * hertz
    shape = measured[0].real * (share / (1 + laplace / mirror) + 1 - share)

    def misfit(guess):
        error = (shape / (1 + laplace * guess[0] * 1e-9) - measured) / abs(measured)
        return np.concatenate([error.real, error.imag])

    return float(least_squares(misfit, [0.5], bounds=([0.0], [100.0])).x[0] * 1e-9)


def amplifier_current(values: dict, away):
    """Current that the amplifier draws out of its gate at zero input, away volts above its balance point."""
    return values["g_o1"] * away + values["g_o2"] * away ** 2 + values["g_o3"] * away ** 3


def fit_amplifier(data: dict) -> dict:
    """Transconductance at the no-load gate voltage, and the balance point and output conductance at zero input."""
    sweep = data["amplifier"]
    gate, error, current = (np.asarray(sweep[key]) for key in ("gate", "error", "current"))
    gate_at = data["points"][0]["nodes"]["vgso"]
    errors = sorted(set(np.round(error, 6)))
    if len(errors) < 3:
        raise ModelError("the amplifier's sweep needs three input voltages")
    at_gate = []
    for value in errors:
        chosen = np.isclose(error, value, atol=1e-6)
        at_gate.append(np.interp(gate_at, gate[chosen], current[chosen]))
    gm = -np.polyfit(errors, at_gate, 1)[0]

    balanced = np.isclose(error, 0.0, atol=1e-6)
    gate, current = gate[balanced], current[balanced]
    if not (current.min() < 0 < current.max()):
        raise ModelError("the amplifier's current at zero input never changes sign, so it has no balance point")
    order = np.argsort(current)
    zero = float(np.interp(0.0, current[order], gate[order]))
    lowest = min(point["nodes"]["vgso"] for point in data["points"])
    highest = max(point["nodes"]["vgso"] for point in data["points"])
    window = (gate >= min(zero, lowest) - 0.05) & (gate <= highest + 0.1)
    away = gate[window] - zero
    cubic, square, linear = np.linalg.lstsq(np.stack([away ** 3, away ** 2, away], axis=1), current[window],
                                            rcond=None)[0]
    return {"gm": float(gm), "v_balance": VDD - zero, "g_o1": float(linear), "g_o2": float(square),
            "g_o3": float(cubic)}


def _coupled(passives: dict, net: str, leave: tuple[str, ...] = ()) -> float:
    """Wiring capacitance of a net to VSS and to every net it is coupled with, but those left out."""
    total = passives["wiring"].get(net, 0.0)
    for pair, farad in passives["coupling"].items():
        nets = pair.split()
        if net in nets and not set(nets) & set(leave):
            total += farad
    return total


def fit(data: dict) -> dict:
    """Every parameter of the cell's model from its measurements, never from its outputs or supply current."""
    cell = data.get("cell")
    if cell not in CELLS:
        raise ModelError(f"no model for a cell named {cell!r}")
    try:
        return _fit(data, cell)
    except (KeyError, IndexError, TypeError) as error:
        raise ModelError(f"the fit data of {cell} is missing or garbles {error}") from None


def _fit(data: dict, cell: str) -> dict:
    fingers, points, passives_ = data["fingers"], data["points"], data["passives"]
    low, high = points[0], points[1]
    found: dict[str, float] = {}

    # reference
    found["k_ref"] = low["nodes"]["ref"] / VDD
    found["r_ref"], found["c_ref"] = fit_pole(data["reference"], 1e7)
    found["r_ladder"] = found["r_ref"] / (found["k_ref"] * (1 - found["k_ref"]))

    # error amplifier
    found.update(fit_amplifier(data))
    pair = lambda finger: finger["model"] == "nfet_01v8" and finger["nets"][1] in ("REF_1V2", "LPI")
    side = lambda finger: pair(finger) and finger["nets"][1] == "REF_1V2"
    mirror_in = lambda finger: (finger["model"] == "pfet_01v8" and finger["nets"][1] == "VBP"
                                and "VGSO" not in finger["nets"])
    tail = role_sum(fingers, low, pair, "id")
    tail_conductance = tail / low["nodes"]["vs"]
    gm_side = role_sum(fingers, low, side, "gm")
    gmbs_side = role_sum(fingers, low, side, "gmbs")
    found["i_tail"] = tail
    found["v_ref0"] = low["nodes"]["ref"]
    found["r_tail"] = (1 + 2 * (gm_side + gmbs_side) / tail_conductance) / (2 * gm_side)
    found["share"] = (gm_side + gmbs_side + tail_conductance) / (2 * (gm_side + gmbs_side) + tail_conductance)
    found["g_mirror"] = role_sum(fingers, low, mirror_in, "gm") + role_sum(fingers, low, mirror_in, "gds")
    amplifier = net_capacitance(fingers, low, lambda finger: not is_pass(finger))
    found["c_mirror"] = amplifier[("VBP", "VBP")] + _coupled(passives_, "VBP")
    found["c_gate"] = amplifier[("VGSO", "VGSO")] + _coupled(passives_, "VGSO", ("VMIL",))
    found["tau"] = fit_delay(data["transconductance"], found["share"], found["g_mirror"] / found["c_mirror"])

    # compensation
    found["c_c"] = passives_["c_c"] + sum(farad for pair_, farad in passives_["coupling"].items()
                                          if set(pair_.split()) == {"VGSO", "VMIL"})
    found["r_z"] = passives_["r_z"]
    found["c_mil"] = _coupled(passives_, "VMIL", ("VGSO",))

    # pass device, its wiring and its charge at both loads
    found.update(fit_pass(data))
    series = passives_["series"]
    found["r_source"], found["r_drain"] = series["VDD_1V8"], series["VDD_1V2"]
    blocks = []
    for point, name in ((low, "low"), (high, "high")):
        current = abs(role_sum(fingers, point, is_pass, "id"))
        found[f"vsg_{name}"] = VDD - current * series["VDD_1V8"] - point["nodes"]["vgso"]
        blocks.append(net_capacitance(fingers, point, is_pass))
        found[f"c_gg_{name}"] = blocks[-1][("VGSO", "VGSO")]
        found[f"c_dg_{name}"] = blocks[-1][("VDD_1V2", "VGSO")]
    found["c_gd"] = sum(block[("VGSO", "VDD_1V2")] for block in blocks) / 2
    found["c_dd"] = sum(block[("VDD_1V2", "VDD_1V2")] for block in blocks) / 2

    # output
    found["c_out"] = passives_["c_out"]
    found["r_esr"] = series["C_OUT_TOP"] + series["C_OUT_BOTTOM"]
    found["c_wire"] = _coupled(passives_, "VDD_1V2")

    # equivalent input noise
    found["noise_white"], found["noise_flicker"], found["noise_exponent"] = fit_noise(data["noise"])

    if cell == CELL:
        found["c_lpi"] = amplifier[("LPI", "LPI")]
        sweep = data["pass"]
        found["r_b"] = -1.0 / np.polyfit(sweep["off_output"], sweep["off_current"], 1)[0]
    else:
        found.update(fit_string(data))
    return {name: float(value) for name, value in found.items()}


# the transfer from SENSE to LPI is fitted up to here
TRANSFER_TOP = 1e8


def string_transfer(values: dict, code: int, hertz: np.ndarray) -> np.ndarray:
    """LPI over SENSE of the model's string, tree and C_ff at a code, with the amplifier's input open."""
    laplace = 2j * np.pi * hertz
    share = values[f"tap_{code}"]
    thevenin = share * (1 - share) * values["r_string"] + 1
    switch = 1 / values["r_switch"]
    at_tap = 1 / thevenin + laplace * values["c_tap"] + switch
    at_lpi = switch + laplace * (values["c_lpi"] + values["c_ff"])
    into_tap, into_lpi = share / thevenin, laplace * values["c_ff"]
    return (at_tap * into_lpi + switch * into_tap) / (at_tap * at_lpi - switch * switch)


def fit_string(data: dict) -> dict:
    """Tap fractions, the string's resistance, and the tree's resistance with the capacitance at the tap and LPI."""
    string = data["string"]
    lpi, sense, current = (np.asarray(string[key]) for key in ("lpi", "sense", "current"))
    if len(lpi) != trim.CODES:
        raise ModelError(f"the string was measured at {len(lpi)} codes, not {trim.CODES}")
    found = {f"tap_{code}": float(lpi[code] / sense[code]) for code in range(trim.CODES)}
    found["r_string"] = float(np.mean(sense / current))
    found["c_ff"] = data["passives"]["c_ff"]
    tables = []
    for code in (0, TOP_CODE):
        hertz, measured = _complex(string["transfer"][str(code)])
        chosen = hertz <= TRANSFER_TOP
        tables.append((code, hertz[chosen], measured[chosen]))

    def misfit(guess):
        values = dict(found, r_switch=guess[0] * 1e4, c_lpi=guess[1] * 1e-13, c_tap=guess[2] * 1e-13)
        errors = [(string_transfer(values, code, hertz) - measured) / abs(measured) for code, hertz, measured in tables]
        return np.concatenate([part for error in errors for part in (error.real, error.imag)])

    result = least_squares(misfit, [1.0, 1.0, 1.0], bounds=([0.0, 0.0, 0.0], [100.0, 100.0, 100.0]))
    found.update(r_switch=float(result.x[0] * 1e4), c_lpi=float(result.x[1] * 1e-13), c_tap=float(result.x[2] * 1e-13))
    return found




# the closed loop, never fitted: its low-frequency gain and dominant pole check the fitted blocks

LOOP_GAIN_TOLERANCE = 1.5
LOOP_POLE_TOLERANCE = 0.3


def loop_summary(table: dict) -> tuple[float, float]:
    """Low-frequency gain in dB and the frequency where the gain has fallen by 3 dB."""
    hertz, gain = _complex(table)
    start = abs(gain[0])
    below = np.nonzero(abs(gain) < start / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise ModelError("the loop gain never falls 3 dB below its low-frequency value")
    index = below[0]
    share = (abs(gain[index - 1]) - start / math.sqrt(2)) / (abs(gain[index - 1]) - abs(gain[index]))
    return 20 * math.log10(start), float(hertz[index - 1] * (hertz[index] / hertz[index - 1]) ** share)


def model_loop(values: dict, data: dict, point: dict) -> tuple[float, float]:
    """The model's own low-frequency loop gain in dB and its dominant pole, from the fitted parameters."""
    series = data["passives"]["series"]
    gate, output = point["nodes"]["vgso"], nominal(point["code"])
    away = gate - (VDD - values["v_balance"])
    conductance = values["g_o1"] + 2 * values["g_o2"] * away + 3 * values["g_o3"] * away ** 2
    step = SLOPE_STEP
    gm = (port_current(values, series, gate - step, output)
          - port_current(values, series, gate + step, output)) / (2 * step)
    gds = (port_current(values, series, gate, output - step)
           - port_current(values, series, gate, output + step)) / (2 * step)
    if data["cell"] == CELL:
        load, fed_back = 1 / values["r_b"], 1.0
    else:
        load, fed_back = 1 / values["r_string"], values[f"tap_{point['code']}"]
    second = gm / (gds + load)
    gain = fed_back * values["gm"] / conductance * second
    miller = values["c_c"] * (1 + second) + values["c_gate"] + values["c_gg_low"]
    return 20 * math.log10(gain), conductance / (2 * math.pi * miller)


def check_loops(values: dict, data: dict) -> list[tuple]:
    """Each operating point's loop gain and pole, transistors against the model; ModelError past the limits."""
    found = []
    for point, table in zip(data["points"], data["loops"]):
        gain, pole = loop_summary(table)
        model_gain, model_pole = model_loop(values, data, point)
        found.append((point["load"], point["code"], gain, model_gain, pole, model_pole))
        where = f"{data['cell']} at {point['load'] * 1e6:g} uA"
        if point["code"] is not None:
            where += f", code {point['code']}"
        if abs(model_gain - gain) > LOOP_GAIN_TOLERANCE:
            raise ModelError(f"{where}: the fitted model's loop gain is {model_gain:.2f} dB against {gain:.2f} dB")
        if abs(model_pole / pole - 1) > LOOP_POLE_TOLERANCE:
            raise ModelError(f"{where}: the fitted model's dominant pole is at {model_pole:.4g} Hz against "
                             f"{pole:.4g} Hz")
    return found


# the parameter file, the subcircuits around the modules and the fit's data

def dumps(fitted: dict[str, dict], sources: dict[str, str], command: str) -> str:
    lines = [f"# Verilog-A model parameters: generated by sibrailsizer ({command}), do not edit.",
             "# Fitted at tt_27 from operating points, sweeps and small-signal runs of the extracted netlists.", ""]
    for cell in CELLS:
        lines += [f"[{cell}]", f'netlist = "{sources[cell]}"']
        lines += [f"{name} = {value!r}" for name, value in fitted[cell].items()]
        lines.append("")
    return "\n".join(lines)


def load(path: Path = PARAMETERS) -> dict[str, dict]:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    found = {}
    for cell in CELLS:
        table = data.get(cell)
        if not isinstance(table, dict):
            raise ModelError(f"{path}: no [{cell}] table")
        values = {}
        for name, value in table.items():
            if name == "netlist":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{path}: {cell}.{name} is {value!r}, not a finite number")
            values[name] = float(value)
        found[cell] = values
    return found


def model_card(cell: str, values: dict, command: str) -> str:
    """The SPICE subcircuit with the cell's name and ports around one instance of its module."""
    ports = " ".join(PORTS[cell])
    lines = [f"* {cell} Verilog-A model: generated by sibrailsizer ({command}) from sibrailsizer/vamodel.toml, "
             "do not edit",
             f"* load {cell}.osdi first: pre_osdi in a .control block of the deck, or osdi in .spiceinit",
             f".model {cell}_model {MODULES[cell]}"]
    lines += [f"+ {name}={value:.10g}" for name, value in values.items()]
    lines += [f".subckt {cell} {ports}", f"nmodel {ports} {cell}_model", f".ends {cell}"]
    return "\n".join(lines) + "\n"


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.9g}")
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    return value


def read_data(path: Path) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(data, dict) or data.get("cell") not in CELLS:
        raise ModelError(f"{path}: not the fit data of sib_ldo or sib_ldo_trim")
    return data


def fit_all(netlists: Path, folder: Path, parameters: Path, models_folder: Path, cases: Path,
            command: str) -> str:
    """Measure both extracted netlists, fit both models, and write the parameters, the subcircuits and the fit's
    data as a test case; the loop check of each operating point, as text."""
    fitted, sources, lines = {}, {}, []
    cases.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        netlist = Path(netlists) / f"{cell}.spice"
        data = _rounded(gather(cell, netlist, Path(folder) / cell))
        data = {"generated": f"by sibrailsizer ({command}), do not edit", **data}
        (cases / f"fit_{cell}.json").write_text(json.dumps(data, indent=None) + "\n")
        fitted[cell] = fit(data)
        sources[cell] = f"{netlist} sha256 {data['sha256']}"
        for load_, code, gain, model_gain, pole, model_pole in check_loops(fitted[cell], data):
            where = f"{cell} at {load_ * 1e6:g} uA" + (f", code {code}" if code is not None else "")
            lines.append(f"{where}: loop gain {gain:.2f} dB, model {model_gain:.2f} dB; dominant pole "
                         f"{pole / 1e3:.3f} kHz, model {model_pole / 1e3:.3f} kHz")
    Path(parameters).write_text(dumps(fitted, sources, command))
    for cell in CELLS:
        (Path(models_folder) / f"{cell}.model.spice").write_text(model_card(cell, fitted[cell], command))
    return "\n".join(lines)


# the comparison with signoff's transistor figures at tt_27

CORNER = "tt_27"
LOADS = ("0", "200u")
TRIM_CODES = (0, TOP_CODE)

# tolerance, whether it is relative, and the unit of each figure; every vout_codeN takes vout's
TOLERANCES = {"vout": (2e-3, False, "V"), "iq_ua": (0.05, True, "uA"), "pm_deg": (5.0, False, "deg"),
              "ugf_hz": (0.20, True, "Hz"), "undershoot_mv": (0.15, True, "mV"), "dv_mv": (1.0, False, "mV"),
              "settle_us": (0.20, True, "us"), "psrr_1mhz_db": (3.0, False, "dB"), "vn_uv": (0.20, True, "uV")}

BENCHES = {CELL: (("dc", ("vout", "iq_ua")), ("lstb", ("pm_deg", "ugf_hz")), ("load_step", ("undershoot_mv",)),
                  ("line_step", ("dv_mv", "settle_us")), ("psrr", ("psrr_1mhz_db",)), ("noise", ("vn_uv",))),
           TRIM_CELL: (("trim_dc", ("vout", "iq_ua")), ("trim_lstb", ("pm_deg", "ugf_hz")), ("trim_noise", ("vn_uv",)),
                       ("trim_linearity", tuple(f"vout_code{code}" for code in range(trim.CODES))))}

# benches that step or sweep their own load or code, so they run once
SINGLE = ("load_step", "trim_linearity")


@dataclass(frozen=True)
class Check:
    cell: str
    bench: str
    figure: str
    point: tuple[tuple[str, str], ...]

    @property
    def rule(self) -> tuple[float, bool, str]:
        return TOLERANCES["vout" if self.figure.startswith("vout") else self.figure]

    @property
    def where(self) -> str:
        """The place as signoff's values.csv writes it."""
        return " ".join([CORNER] + [f"{key}={value}" for key, value in self.point])

    @property
    def folder(self) -> str:
        """The folder of signoff's run at this place."""
        return "_".join([CORNER] + [f"{key}_{value}" for key, value in self.point])


def points(cell: str, bench: str) -> list[tuple[tuple[str, str], ...]]:
    if bench in SINGLE:
        return [()]
    if cell == TRIM_CELL:
        return [(("code", str(code)), ("iload", load_)) for code in TRIM_CODES for load_ in LOADS]
    return [(("iload", load_),) for load_ in LOADS]


def plan() -> list[Check]:
    return [Check(cell, bench, figure, point) for cell in CELLS for bench, figures in BENCHES[cell]
            for point in points(cell, bench) for figure in figures]


@dataclass
class Result:
    check: Check
    transistors: float | None
    model: float | None
    source: str
    status: str
    error: float | None = None


def judge(check: Check, transistors, model) -> tuple[float, str]:
    """The model's deviation from the transistors in the tolerance's terms, and met or missed."""
    for side, value in (("transistor", transistors), ("model", model)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{check.cell} {check.bench} {check.figure} at {check.where}: the {side} figure is "
                             f"{value!r}, not a finite number")
    tolerance, relative, _ = check.rule
    if relative:
        if transistors == 0:
            raise ModelError(f"{check.cell} {check.bench} {check.figure} at {check.where}: the transistor figure is "
                             "zero, so a relative deviation has no meaning")
        error = abs(model - transistors) / abs(transistors)
    else:
        error = abs(model - transistors)
    return error, "met" if error <= tolerance else "missed"


def read_values(path: Path) -> dict[str, list[tuple[str, float]]]:
    """signoff's values.csv: for each row, every place and value; a line without a number fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: signoff's values file is missing; run signoff run signoff/sib_ldo.toml first")
    found: dict[str, list[tuple[str, float]]] = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ModelError(f"{path}: the header does not name the columns row, where and value")
        for number, line in enumerate(reader, 2):
            text = line.get("value")
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise ModelError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value) or not line.get("row") or line.get("where") is None:
                raise ModelError(f"{path}:{number}: the line is garbled")
            found.setdefault(line["row"], []).append((line["where"], value))
    return found


def _place(where: str) -> dict[str, str] | None:
    """The corner and parameters of a place, or None for one that is not a plain corner with key=value words."""
    words = where.split()
    if not words or not all(word.count("=") == 1 for word in words[1:]):
        return None
    return {"corner": words[0], **dict(word.split("=") for word in words[1:])}


def from_values(check: Check, rows: list[spec.Row], values: dict) -> tuple[float, str] | None:
    """The transistor figure from the values file when a row of the specification covers it there."""
    point = dict(check.point)
    wanted = {"corner": CORNER, **point}
    for row in rows:
        if (row.bench, row.figure, row.cell, row.samples) != (check.bench, check.figure, check.cell, 0):
            continue
        if row.codes and int(point.get("code", -1)) not in row.codes:
            continue
        found = [value for where, value in values.get(row.name, []) if _place(where) == wanted]
        if len(found) > 1:
            raise ModelError(f"values.csv: row {row.name} holds {len(found)} values at {check.where}")
        if found:
            return found[0], f"values.csv, {row.name}"
    return None


def from_log(check: Check, signoff: Path) -> tuple[float, str]:
    """The transistor figure from the log of signoff's own run at the check's place."""
    folder = Path(signoff) / "spec" / check.bench / check.folder
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    text = deck.read_text()
    for key, value in check.point:
        if not any(line.split() == [".param", f"{key}={value}"] for line in text.splitlines()):
            raise ModelError(f"{deck} does not set {key}={value}")
    said = log.read_text()
    error = spice.error_line(said)
    if error:
        raise ModelError(f"{log}: the run said '{error}'")
    try:
        value = spice.figures_in(said, [check.figure], str(log))[check.figure]
    except spice.SpiceError as failure:
        raise ModelError(str(failure)) from None
    return value, f"spec/{check.bench}/{check.folder}/run.log"


def model_deck(check: Check, card: Path, benches_folder: Path) -> str:
    """The committed bench around the model's subcircuit, with the place's parameters as signoff sets them."""
    source = Path(benches_folder) / f"{check.bench}.sp"
    if not source.is_file():
        raise ModelError(f"{source}: the bench is missing")
    lines = source.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ModelError(f"{source}: the bench has no title line")
    return "\n".join([f"* {check.bench} on the Verilog-A model of {check.cell} at {check.where}",
                      f".param vdd={VDD:g}", *(f".param {key}={value}" for key, value in check.point),
                      f".include {Path(card).resolve()}", *lines[1:]]) + "\n"


def compare(signoff: Path, limits: Path, benches_folder: Path, models_folder: Path, osdi_folder: Path,
            folder: Path, checks: list[Check] | None = None) -> list[Result]:
    """Each check, the whole plan by default, as the transistors' figure against the model's."""
    values = read_values(Path(signoff) / "spec" / "values.csv")
    rows = spec.rows(limits)
    logs: dict[tuple, str | ModelError] = {}
    results = []
    for check in plan() if checks is None else checks:
        try:
            transistors, source = from_values(check, rows, values) or from_log(check, signoff)
        except ModelError as error:
            results.append(Result(check, None, None, str(error), "missing"))
            continue

        key = (check.cell, check.bench, check.point)
        if key not in logs:
            try:
                run = Path(folder) / check.cell / check.bench / check.folder
                logs[key] = run_deck(model_deck(check, Path(models_folder) / f"{check.cell}.model.spice",
                                                benches_folder), run, "model",
                                     (Path(osdi_folder) / f"{check.cell}.osdi",))
            except ModelError as error:
                logs[key] = error
        if isinstance(logs[key], ModelError):
            results.append(Result(check, transistors, None, f"{source}; model: {logs[key]}", "missing"))
            continue
        try:
            model = spice.figures_in(logs[key], [check.figure], f"{check.cell} {check.bench} model")[check.figure]
        except spice.SpiceError as error:
            results.append(Result(check, transistors, None, f"{source}; model: {error}", "missing"))
            continue
        error, status = judge(check, transistors, model)
        results.append(Result(check, transistors, model, source, status, error))
    return results


# speed on the load_step bench

MODEL_REPEATS = 10


def _cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def speed(signoff: Path, benches_folder: Path, models_folder: Path, osdi_folder: Path,
          folder: Path) -> tuple[float, float]:
    """CPU seconds of ngspice for the load_step bench at tt_27 on the extracted transistors, and the mean of
    MODEL_REPEATS runs of it on the model, in this one process."""
    check = Check(CELL, "load_step", "undershoot_mv", ())
    source = Path(benches_folder) / "load_step.sp"
    if not source.is_file():
        raise ModelError(f"{source}: the bench is missing")
    body = source.read_text().splitlines()[1:]
    netlist = Path(signoff) / "netlists" / f"{CELL}.spice"
    if not netlist.is_file():
        raise ModelError(f"{netlist}: signoff's extracted netlist is missing")
    deck = "\n".join(header(netlist, "load_step on the extracted transistors") + [f".param vdd={VDD:g}", *body]) + "\n"
    start = _cpu()
    log = run_deck(deck, Path(folder) / "transistors", "load_step")
    transistors = _cpu() - start
    spice.figures_in(log, ["undershoot_mv"], "load_step on the transistors")
    card = Path(models_folder) / f"{CELL}.model.spice"
    start = _cpu()
    for repeat in range(MODEL_REPEATS):
        log = run_deck(model_deck(check, card, benches_folder), Path(folder) / "model", "load_step",
                       (Path(osdi_folder) / f"{CELL}.osdi",))
        spice.figures_in(log, ["undershoot_mv"], "load_step on the model")
    return transistors, (_cpu() - start) / MODEL_REPEATS


# the report

def run_name(signoff: Path) -> str:
    """signoff's version and verdict, with the hashes of the layouts and netlists it judged."""
    path = Path(signoff) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    inputs = report.get("inputs", {})
    layouts = ", ".join(f"{cell} {inputs.get(f'build/gds/{cell}.gds', 'unknown')[:12]}" for cell in CELLS)
    netlists = ", ".join(f"{cell} {sha256(Path(signoff) / 'netlists' / f'{cell}.spice')[:12]}" for cell in CELLS
                         if (Path(signoff) / "netlists" / f"{cell}.spice").is_file())
    return (f"signoff {report.get('version', 'of unknown version')} (verdict {report.get('verdict', 'unknown')}) in "
            f"{signoff}, layouts sha256 {layouts}, extracted netlists sha256 {netlists or 'missing'}")


def _number(value: float | None, unit: str) -> str:
    if value is None:
        return "missing"
    if unit == "V":
        return f"{value:.5f} V"
    if unit == "Hz":
        return f"{value / 1e6:.3f} MHz"
    return f"{value:.4g} {unit}"


def _deviation(result: Result) -> str:
    tolerance, relative, unit = result.check.rule
    if result.error is None:
        return ""
    if relative:
        return f"{result.error:.1%}"
    if unit == "V":
        return f"{result.error * 1e3:.2f} mV"
    return f"{result.error:.2f} {unit}"


def _tolerance(check: Check) -> str:
    tolerance, relative, unit = check.rule
    if relative:
        return f"{tolerance:.0%}"
    return f"{tolerance * 1e3:g} mV" if unit == "V" else f"{tolerance:g} {unit}"


def report(results: list[Result], run: str, fitted_from: dict[str, str], command: str) -> str:
    met = sum(result.status == "met" for result in results)
    lines = [f".. generated by sibrailsizer ({command}), do not edit", "",
             "Verilog-A models against the transistors", "========================================", "",
             f"Every bench at tt_27 on the models of va/, against the figures of {run}. A figure comes from "
             "values.csv where a row of the specification holds it, and otherwise from the log of signoff's run "
             "at that place. The models were fitted from " + "; ".join(f"{cell} {source}" for cell, source in
                                                                   fitted_from.items()) + ".", "",
             f"{met} of {len(results)} figures are within their tolerance."]
    for cell in CELLS:
        lines += ["", cell, "-" * len(cell), ""]
        cells = [["Bench", "Place", "Figure", "Transistors", "Model", "Deviation", "Tolerance", "Status", "Source"]]
        for result in results:
            check = result.check
            if check.cell != cell:
                continue
            unit = check.rule[2]
            cells.append([check.bench, " ".join(f"{key}={value}" for key, value in check.point) or "-", check.figure,
                          _number(result.transistors, unit), _number(result.model, unit), _deviation(result),
                          _tolerance(check), result.status, result.source])
        lines += simple_table(cells)
    misses = [result for result in results if result.status != "met"]
    if misses:
        lines += ["", "Misses:", ""]
        lines += [f"- {result.check.cell} {result.check.bench} {result.check.figure} at {result.check.where}: "
                  f"{result.status}" + (f", {_deviation(result)} against {_tolerance(result.check)}"
                                        if result.error is not None else f", {result.source}") for result in misses]
    return "\n".join(lines) + "\n"


def fitted_sources(path: Path = PARAMETERS) -> dict[str, str]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    return {cell: str(data.get(cell, {}).get("netlist", "an unknown netlist")) for cell in CELLS}
