"""The parasitic estimate: extracted capacitance of the inner nets and the output, summed from an RC extraction,
and the wiring resistance in series with the pass device."""

from __future__ import annotations

import math
import re
import tomllib
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy

NETS = ("VGSO", "VMIL", "VBP", "VS", "REF_1V2", "VDD_1V2")

# sib_ldo_trim adds LPI, which sits behind the string and the tree, and the nets of the DAC around it
TRIM_NETS = NETS + ("LPI", "SENSE") + tuple(f"TAP_{code}" for code in range(1, 16)) + tuple(
    f"TREE_{level}_{index}" for level in range(1, 4) for index in range(16 >> level))


def nets_of(cell: str) -> tuple[str, ...]:
    if cell == "sib_ldo":
        return NETS
    if cell == "sib_ldo_trim":
        return TRIM_NETS
    raise ParasiticError(f"no parasitic estimate is kept for a cell named {cell!r}")

# a coupling over this between two of sib_ldo's nets stays a capacitor between them
COUPLING = 5e-15


def coupling_of(cell: str) -> float:
    """The least coupling between two of the cell's nets that its estimate keeps as a capacitor."""
    nets_of(cell)

    # The string, the tree and LPI all follow SENSE, so a coupling between two of them carries little current,
    # while lumped to VSS it loads both ends with its whole value. So sib_ldo_trim's estimate keeps them, whatever
    # their size.
    return 0.0 if cell == "sib_ldo_trim" else COUPLING


# a committed value is stale when it is further than both of these from a fresh extraction
RELATIVE = 0.10
ABSOLUTE = 5e-15
SERIES_ABSOLUTE = 1.0

# the pass device sits between these two ports, with its sources on the first
SUPPLY, OUTPUT = PASS_PORTS = ("VDD_1V8", "VDD_1V2")
PASS_GATE = "VGSO"
PASS_MODEL = "pfet_01v8"

# C_out's plates sit behind the wiring from the VDD_1V2 port and from the VSS port, which gives the output an
# equivalent series resistance whose zero the loop sees at full load
GROUND = "VSS"
PLATES = ("C_OUT_TOP", "C_OUT_BOTTOM")
SERIES = PASS_PORTS + PLATES

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


class ParasiticError(ValueError):
    """An extraction or estimate file that can't be used, named with the file and line or net."""


@dataclass
class Estimate:
    to_vss: dict[str, float] = field(default_factory=dict)
    between: dict[tuple[str, str], float] = field(default_factory=dict)
    series: dict[str, float] = field(default_factory=dict)
    coupling: float = COUPLING


class Couplings(dict):
    """Capacitance by pair of nets, which keeps the path of its extraction for the series resistance."""

    def __init__(self, path: Path):
        super().__init__()
        self.path = path


def net_of(node: str) -> str:
    """The net a node of the extraction belongs to; pieces of a net are NET__something."""
    return node.split("__", 1)[0].upper()


def value_of(text: str) -> float:
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(text)
    number = float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise ValueError(text)
    return number


def couplings(path: str | Path) -> Couplings:
    """Extracted capacitance summed over every pair of nets, each pair in name order."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"{path}: the extracted netlist is missing; run signoff extract first")
    found = Couplings(path)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "cC" or line.lstrip().startswith("*"):
            continue
        if len(words) < 4:
            raise ParasiticError(f"{path}:{number}: a capacitor needs two nodes and a value: {line.strip()}")
        try:
            farad = value_of(words[3])
        except ValueError:
            raise ParasiticError(f"{path}:{number}: {words[3]!r} is not a capacitance") from None
        first, second = sorted((net_of(words[1]), net_of(words[2])))
        if first != second:
            found[(first, second)] = found.get((first, second), 0.0) + farad
    if not found:
        raise ParasiticError(f"{path}: no capacitors found")
    return found


def estimate(pairs: dict[tuple[str, str], float], nets: tuple[str, ...] = NETS,
             coupling: float = COUPLING) -> Estimate:
    """Couplings over coupling between two named nets kept, everything else on a named net lumped to VSS."""
    found = Estimate({net: 0.0 for net in nets}, coupling=coupling)
    touched = set()
    for (first, second), farad in sorted(pairs.items()):
        if first in nets and second in nets and farad > coupling:
            found.between[(first, second)] = farad
            touched |= {first, second}
            continue
        for net in (first, second):
            if net in nets:
                found.to_vss[net] += farad
                touched.add(net)
    missing = [net for net in nets if net not in touched]
    if missing:
        raise ParasiticError(f"net {missing[0]} has no extracted capacitance, so the extraction does not match "
                             f"the cell")

    if not isinstance(pairs, Couplings):
        raise ParasiticError("the couplings do not name their extraction, so its series resistance can't be found")
    found.series = series(pairs.path)
    return found


# series resistance of the pass device

def statements(path: Path) -> list[tuple[int, list[str]]]:
    """Line number and words of every netlist statement, with continuation lines joined."""
    found: list[tuple[int, list[str]]] = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and found:
            found[-1][1].extend(" ".join(words)[1:].split())
            continue
        found.append((number, words))
    return found


def series(path: str | Path) -> dict[str, float]:
    """Resistance in Ohm from the VDD_1V8 port to the pass device's sources tied together, and from its drains
    tied together to the VDD_1V2 port, by nodal analysis of each net's resistors."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"{path}: the extracted netlist is missing; run signoff extract first")

    ports: set[str] = set()
    resistors: list[tuple[str, str, float]] = []
    sources: dict[str, str] = {}
    drains: dict[str, str] = {}
    tops: dict[str, str] = {}
    bottoms: dict[str, str] = {}
    for number, words in statements(path):
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            ports |= {word.upper() for word in words[2:] if "=" not in word}
        elif kind == "R":
            if len(words) < 4:
                raise ParasiticError(f"{path}:{number}: a resistor needs two nodes and a value: {' '.join(words)}")
            try:
                ohm = value_of(words[3])
            except ValueError:
                ohm = -1.0
            if ohm <= 0:
                raise ParasiticError(f"{path}:{number}: {words[3]!r} is not a resistance")
            resistors.append((words[1].upper(), words[2].upper(), ohm))
        elif kind in "XMC":
            model_at = max(index for index, word in enumerate(words) if "=" not in word)
            model = words[model_at].lower().rsplit("__", 1)[-1]
            if model.startswith("cap_mim") and model_at >= 3:
                plates = {net_of(node.upper()): node.upper() for node in words[1:3]}
                if set(plates) == {OUTPUT, GROUND}:
                    tops[words[0]], bottoms[words[0]] = plates[OUTPUT], plates[GROUND]
                continue
            if model != PASS_MODEL:
                continue
            nodes = [node.upper() for node in words[1:model_at]]
            if len(nodes) != 4:
                raise ParasiticError(f"{path}:{number}: a {PASS_MODEL} needs four nodes: {' '.join(words)}")
            drain, gate, source, _ = nodes
            if net_of(gate) != PASS_GATE:
                continue
            ends = {net_of(drain): drain, net_of(source): source}
            if set(ends) != set(PASS_PORTS):
                raise ParasiticError(f"{path}:{number}: pass finger {words[0]} has its gate on {PASS_GATE} but is "
                                     f"not between {SUPPLY} and {OUTPUT}")
            sources[words[0]] = ends[SUPPLY]
            drains[words[0]] = ends[OUTPUT]

    if not sources:
        raise ParasiticError(f"{path}: no {PASS_MODEL} with its gate on {PASS_GATE}, so the pass device is missing")
    for port in PASS_PORTS:
        if port not in ports:
            raise ParasiticError(f"{path}: {port} is not a port of the extracted subcircuit")
    found = {SUPPLY: resistance(path, SUPPLY, resistors, sources), OUTPUT: resistance(path, OUTPUT, resistors, drains)}
    if tops:
        if GROUND not in ports:
            raise ParasiticError(f"{path}: {GROUND} is not a port of the extracted subcircuit")
        found[PLATES[0]] = resistance(path, OUTPUT, resistors, tops)
        found[PLATES[1]] = resistance(path, GROUND, resistors, bottoms)
    return found


def resistance(path: Path, net: str, resistors: list[tuple[str, str, float]], fingers: dict[str, str]) -> float:
    """Resistance between the port node of net and the fingers' nodes tied together."""
    own = [(first, second, ohm) for first, second, ohm in resistors if net_of(first) == net_of(second) == net]

    # every finger on its own must reach the port, because tying them would hide one that is cut off
    reached = connected(net, own)
    for name, node in sorted(fingers.items()):
        if node not in reached:
            raise ParasiticError(f"{path}: the pieces of {net} do not connect its port to the devices "
                                 f"({name} at {node})")
    tied = set(fingers.values())
    if net in tied:
        return 0.0

    # the fingers' nodes become one node, called by the port's name in lower case
    joined = net.lower()
    neighbours: dict[str, list[tuple[str, float]]] = {}
    for first, second, ohm in own:
        if first not in reached:
            continue
        first, second = (joined if node in tied else node for node in (first, second))
        if first != second:
            neighbours.setdefault(first, []).append((second, ohm))
            neighbours.setdefault(second, []).append((first, ohm))

    # ground the port, drive 1 A into the tied fingers and read their voltage
    index = {node: position for position, node in enumerate(sorted(set(neighbours) - {net}))}
    conductance = numpy.zeros((len(index), len(index)))
    for node, position in index.items():
        for other, ohm in neighbours[node]:
            conductance[position, position] += 1.0 / ohm
            if other != net:
                conductance[position, index[other]] -= 1.0 / ohm
    current = numpy.zeros(len(index))
    current[index[joined]] = 1.0
    try:
        ohm = float(numpy.linalg.solve(conductance, current)[index[joined]])
    except numpy.linalg.LinAlgError:
        ohm = math.nan
    if not math.isfinite(ohm) or ohm < 0:
        raise ParasiticError(f"{path}: the resistor network of {net} gives {ohm} Ohm")
    return ohm


def connected(start: str, resistors: list[tuple[str, str, float]]) -> set[str]:
    neighbours: dict[str, set[str]] = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    reached = {start}
    waiting = deque([start])
    while waiting:
        for node in neighbours.get(waiting.popleft(), ()):
            if node not in reached:
                reached.add(node)
                waiting.append(node)
    return reached


def dumps(found: Estimate, source: str, command: str) -> str:
    missing = [port for port in PASS_PORTS if port not in found.series]
    if missing:
        raise ParasiticError(f"the estimate has no series resistance of {missing[0]}")
    kept = (f"between two nets where it is over {found.coupling * 1e15:g} fF." if found.coupling > 0
            else "between every two nets that are coupled.")
    lines = [f"# Parasitic estimate: generated by sibrailsizer ({command}) from {source}, do not edit.",
             f"# Capacitance in fF to VSS of each net, and {kept}",
             f"# Series resistance in Ohm from the {SUPPLY} port to the pass device's sources, from its drains "
             f"to the {OUTPUT} port,", f"# and from the {OUTPUT} and {GROUND} ports to C_out's plates.", "",
             "[to_vss]"]
    lines += [f"{net} = {farad * 1e15:.3f}" for net, farad in found.to_vss.items()]
    lines += ["", "[series]"] + [f"{port} = {found.series[port]:.3f}" for port in SERIES if port in found.series]
    for (first, second), farad in found.between.items():
        lines += ["", "[[between]]", f'nets = ["{first}", "{second}"]', f"ff = {farad * 1e15:.3f}"]
    return "\n".join(lines) + "\n"


def load(path: str | Path, nets: tuple[str, ...] = NETS) -> Estimate:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParasiticError(f"{path}: {error}") from None
    table = data.get("to_vss")
    if not isinstance(table, dict):
        raise ParasiticError(f"{path}: no [to_vss] table")
    found = Estimate()
    unknown = sorted(set(table) - set(nets))
    if unknown:
        raise ParasiticError(f"{path}: to_vss.{unknown[0]} is not a net of the estimate")
    for net in nets:
        value = table.get(net)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ParasiticError(f"{path}: to_vss.{net} is missing or not a capacitance ({value!r})")
        found.to_vss[net] = value * 1e-15
    for entry in data.get("between", []):
        pair, value = entry.get("nets"), entry.get("ff")
        if (not isinstance(pair, list) or len(pair) != 2 or not set(pair) <= set(nets) or pair[0] == pair[1]
                or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise ParasiticError(f"{path}: a [[between]] entry is garbled: {entry!r}")
        found.between[tuple(sorted(pair))] = value * 1e-15

    table = data.get("series")
    if not isinstance(table, dict):
        raise ParasiticError(f"{path}: no [series] table")
    unknown = sorted(set(table) - set(SERIES))
    if unknown:
        raise ParasiticError(f"{path}: series.{unknown[0]} is not a series resistance of the estimate")
    for port in SERIES:
        if port in PLATES and port not in table:
            continue
        value = table.get(port)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ParasiticError(f"{path}: series.{port} is missing or not a resistance ({value!r})")
        found.series[port] = float(value)
    return found


def differences(committed: Estimate, fresh: Estimate) -> list[str]:
    """Each value of the committed estimate that is stale against a fresh one."""
    found = []
    nets = list(dict.fromkeys([*committed.to_vss, *fresh.to_vss]))
    items = [(f"to_vss.{net}", committed.to_vss.get(net, 0.0), fresh.to_vss.get(net, 0.0)) for net in nets]
    for pair in sorted(set(committed.between) | set(fresh.between)):
        items.append((f"between {pair[0]} {pair[1]}", committed.between.get(pair, 0.0),
                      fresh.between.get(pair, 0.0)))
    for name, old, new in items:
        if abs(new - old) > max(RELATIVE * abs(old), ABSOLUTE):
            found.append(f"{name}: committed {old * 1e15:.3f} fF, extracted {new * 1e15:.3f} fF")

    for port in SERIES:
        old, new = committed.series.get(port), fresh.series.get(port)
        if port in PLATES and old is None and new is None:
            continue
        if old is None or new is None:
            found.append(f"series.{port}: committed {describe(old)}, extracted {describe(new)}")
        elif abs(new - old) > max(RELATIVE * abs(old), SERIES_ABSOLUTE):
            found.append(f"series.{port}: committed {old:.3f} Ohm, extracted {new:.3f} Ohm")
    return found


def describe(ohm: float | None) -> str:
    return "nothing" if ohm is None else f"{ohm:.3f} Ohm"


def lines(found: Estimate, prefix: str = "CPAR") -> list[str]:
    """The estimate as capacitors inside the cell, for the sessions' netlist."""
    text = [f"{prefix}_{net} {net} VSS {farad:.6g}" for net, farad in found.to_vss.items() if farad > 0]
    text += [f"{prefix}_{first}_{second} {first} {second} {farad:.6g}"
             for (first, second), farad in found.between.items()]
    return text
