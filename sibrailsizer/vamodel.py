"""Verilog-A models of sib_ldo and sib_ldo_trim: the runs, the extracted netlist and the measurements the fit
takes on it. vafit fits the models and vacompare compares them with signoff's transistor figures."""

from __future__ import annotations

import hashlib
import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, models, parasitics, spice, trim
from .design import Capacitor
from .equations import PARAMETERS as DEVICE_PARAMETERS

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
    estimate = parasitics.estimate(parasitics.couplings(netlist), parasitics.nets_of(cell),
                                   parasitics.coupling_of(cell))
    values = {"c_c": mim(found, "VMIL", "VGSO"), "r_z": stripes(found, "VMIL", "VDD_1V2"),
              "c_out": mim(found, "VDD_1V2", "VSS"), "wiring": dict(estimate.to_vss),
              "coupling": {f"{first} {second}": farad for (first, second), farad in estimate.between.items()},
              "series": dict(estimate.series)}
    if cell == CELL:
        values["r_b"] = stripes(found, "VDD_1V2", "VSS")
    else:
        values["c_ff"] = mim(found, "LPI", "SENSE")
    return values

