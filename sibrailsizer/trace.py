"""Where the parasitic estimate and the extraction part: one loop bench on the extracted netlist, on two variants of
it and on the schematic with the estimate, and the nets of both side by side."""

from __future__ import annotations

from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy

from . import crossings, kit, netlist, session, spice
from . import parasitics as estimates
from .design import Design
from .parasitics import ParasiticError, net_of, value_of

# the extraction as signoff wrote it, every wiring resistor shorted, the capacitors then kept or lumped to VSS by the
# estimate's rule, and the schematic with the committed estimate as the sessions build it
VARIANTS = ("extracted", "joined", "lumped", "estimate")


@dataclass(frozen=True)
class Point:
    corner: kit.Corner
    load: str
    code: int | None = None

    @property
    def bench(self) -> str:
        return "lstb" if self.code is None else "trim_lstb"


def statements(text: str, where: str) -> list[list[str]]:
    """Every statement's words, continuation lines joined, with comments and blank lines kept as they are."""
    found: list[list[str]] = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("+"):
            if not found or not found[-1] or found[-1][0].startswith("*"):
                raise ParasiticError(f"{where}: a continuation line follows no statement: {line.strip()}")
            found[-1].extend(" ".join(words)[1:].split())
        else:
            found.append(words or [])
    return found


def node_span(words: list[str], where: str) -> tuple[int, int]:
    """Where the nodes of an R, C, X or M line start and end."""
    kind = words[0][0].upper()
    if kind in "RC":
        if len(words) < 4:
            raise ParasiticError(f"{where}: {words[0]} needs two nodes and a value: {' '.join(words)}")
        return 1, 3
    model_at = max(index for index, word in enumerate(words) if "=" not in word)
    if model_at < 3:
        raise ParasiticError(f"{where}: {words[0]} needs two nodes and a model: {' '.join(words)}")
    return 1, model_at


def cell_lines(path: Path) -> list[list[str]]:
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"{path}: the extracted netlist is missing; run signoff extract first")
    found = statements(path.read_text(), str(path))
    ends = [words for words in found if words and words[0].lower() == ".ends"]
    if len(ends) != 1:
        raise ParasiticError(f"{path}: {len(ends)} .ends lines, where one subcircuit is expected")
    return found


def joined(path: Path) -> list[list[str]]:
    """The extraction with every wiring resistor shorted: each node renamed to its net, and the resistors and
    capacitors left within one net dropped."""
    found = []
    for words in cell_lines(path):
        if not words or words[0].startswith(("*", ".")) or words[0][0].upper() not in "RCXM":
            found.append(words)
            continue
        start, end = node_span(words, str(path))
        try:
            value = value_of(words[3]) if words[0][0].upper() in "RC" else 1.0
        except ValueError:
            raise ParasiticError(f"{path}: {words[3]!r} is not a value: {' '.join(words)}") from None
        nodes = [net_of(node) for node in words[start:end]]
        if words[0][0].upper() == "R":
            if value <= 0:
                raise ParasiticError(f"{path}: {words[3]!r} is not a resistance")
            if nodes[0] != nodes[1]:
                raise ParasiticError(f"{path}: {words[0]} joins {nodes[0]} to {nodes[1]}, so it is no wiring")
            continue
        if words[0][0].upper() == "C" and nodes[0] == nodes[1]:
            continue
        found.append([words[0], *nodes, *words[end:]])
    return found


def kind_of(net: str) -> str:
    """LPI, SENSE, TAP, TREE or CORE, the groups of nets whose couplings the groups table keeps together."""
    if net in ("LPI", "SENSE"):
        return net
    for prefix in ("TAP", "TREE"):
        if net.startswith(prefix + "_"):
            return prefix
    return "CORE"


def kinds(first: str, second: str) -> tuple[str, str]:
    return tuple(sorted((kind_of(first), kind_of(second))))


def lumped(path: Path, nets: tuple[str, ...], coupling: float, kept: tuple[str, str] | None = None) -> list[list[str]]:
    """The joined extraction with its capacitors as the estimate holds them: a coupling over coupling between two of
    nets kept, the rest on one of nets moved to VSS, and the rest dropped. With kept, the couplings between two of
    nets whose kinds are kept stay capacitors whatever their size."""
    pairs: dict[tuple[str, str], float] = {}
    found = []
    for words in joined(path):
        if words and words[0][0].upper() == "C":
            pair = tuple(sorted(words[1:3]))
            pairs[pair] = pairs.get(pair, 0.0) + value_of(words[3])
        else:
            found.append(words)
    lines = []
    for index, ((first, second), farad) in enumerate(sorted(pairs.items())):
        if first in nets and second in nets and (farad > coupling or kinds(first, second) == kept):
            lines.append([f"CTRACE_{index}", first, second, f"{farad:.6g}"])
            continue
        for net in (first, second):
            if net in nets:
                lines.append([f"CTRACE_{index}_{net}", net, "VSS", f"{farad:.6g}"])
    end = next(index for index, words in enumerate(found) if words and words[0].lower() == ".ends")
    return found[:end] + lines + found[end:]


def text_of(lines: list[list[str]]) -> str:
    return "\n".join(" ".join(words) for words in lines) + "\n"


def schematic(design: Design, estimate: estimates.Estimate, cell: str) -> str:
    """The cell's schematic with the estimate, built as the sessions build it but with every finger of its own."""
    text = session.with_series(netlist.write(design, "the design under trace", cell), estimate)
    ending = f".ends {cell}"
    if ending not in text:
        raise ParasiticError(f"the schematic of {cell} has no {ending}")
    return text.replace(ending, "\n".join([*estimates.lines(estimate), ending]))


def run(design: Design, cell: str, path: Path, estimate: estimates.Estimate, point: Point, folder: Path,
        coupling: float | None = None) -> dict[str, dict[str, float]]:
    """The loop bench's figures at one point on every variant."""
    nets = estimates.nets_of(cell)
    coupling = estimates.coupling_of(cell) if coupling is None else coupling
    cells = {"extracted": cell_lines(path), "joined": joined(path), "lumped": lumped(path, nets, coupling)}
    texts = {name: text_of(lines) for name, lines in cells.items()}
    texts["estimate"] = schematic(design, estimate, cell)
    found = {}
    for name in VARIANTS:
        where = Path(folder) / name
        where.mkdir(parents=True, exist_ok=True)
        (where / f"{cell}.spice").write_text(texts[name])
        deck = crossings.deck(point.bench, point.corner, point.load, where / f"{cell}.spice", point.code)
        found[name] = spice.run(deck, where, list(session.FIGURES[point.bench]), point.bench)
    return found


def groups(path: Path, nets: tuple[str, ...], coupling: float) -> dict[tuple[str, str], list[float]]:
    """The couplings that the estimate's rule lumps between two of nets, by the kinds of their nets."""
    found: dict[tuple[str, str], list[float]] = {}
    for (first, second), farad in estimates.couplings(path).items():
        if first in nets and second in nets and farad <= coupling:
            found.setdefault(kinds(first, second), []).append(farad)
    return dict(sorted(found.items(), key=lambda item: -sum(item[1])))


def run_groups(cell: str, path: Path, point: Point, folder: Path, coupling: float | None = None) -> list[list]:
    """The lumped variant with each group of lumped couplings kept in turn: the kinds, how many, their sum in F
    and the loop bench's phase margin."""
    nets = estimates.nets_of(cell)
    coupling = estimates.coupling_of(cell) if coupling is None else coupling
    rows = []
    for kept, values in groups(path, nets, coupling).items():
        where = Path(folder) / "groups" / "_".join(kept)
        where.mkdir(parents=True, exist_ok=True)
        (where / f"{cell}.spice").write_text(text_of(lumped(path, nets, coupling, kept)))
        deck = crossings.deck(point.bench, point.corner, point.load, where / f"{cell}.spice", point.code)
        figures = spice.run(deck, where, ["pm_deg"], point.bench)
        rows.append([*kept, len(values), sum(values), figures["pm_deg"]])
    return rows


# the nets side by side

def net_rows(pairs: estimates.Couplings, estimate: estimates.Estimate, nets: tuple[str, ...]) -> list[list[str]]:
    """Each net's capacitance in fF: the extraction's in all and to the estimate's other nets, and the estimate's
    to VSS and to its other nets."""
    rows = []
    for net in nets:
        total = sum(farad for pair, farad in pairs.items() if net in pair)
        coupled = sum(farad for (first, second), farad in pairs.items()
                      if net in (first, second) and first in nets and second in nets)
        kept = sum(farad for pair, farad in estimate.between.items() if net in pair)
        rows.append([net, f"{total * 1e15:.2f}", f"{coupled * 1e15:.2f}", f"{estimate.to_vss.get(net, 0.0) * 1e15:.2f}",
                     f"{kept * 1e15:.2f}"])
    return rows


def coupling_rows(pairs: estimates.Couplings, estimate: estimates.Estimate, nets: tuple[str, ...],
                  least: float = estimates.COUPLING) -> list[list[str]]:
    """Every extracted coupling over least that touches one of nets, and what the estimate holds of it."""
    rows = []
    for (first, second), farad in sorted(pairs.items(), key=lambda item: -item[1]):
        if farad <= least or not {first, second} & set(nets):
            continue
        held = estimate.between.get((first, second))
        rows.append([first, second, f"{farad * 1e15:.2f}", "lumped" if held is None else f"{held * 1e15:.2f}"])
    return rows


def end_to_end(path: Path, nets: tuple[str, ...]) -> dict[str, float]:
    """The largest resistance in Ohm between two devices on each net, through the net's own resistors.

    The fingers of one device are told by their model and the nets they touch, in any order, and their terminals
    on the net are tied, because the fingers share the current.
    """
    resistors: dict[str, list[tuple[str, str, float]]] = {net: [] for net in nets}
    devices: dict[str, dict[tuple, set[str]]] = {net: {} for net in nets}
    for words in cell_lines(path):
        if not words or words[0].startswith(("*", ".")) or words[0][0].upper() not in "RXM":
            continue
        start, end = node_span(words, str(path))
        nodes = [node.upper() for node in words[start:end]]
        if words[0][0].upper() == "R":
            try:
                ohm = value_of(words[3])
            except ValueError:
                ohm = -1.0
            if ohm <= 0:
                raise ParasiticError(f"{path}: {words[3]!r} is not a resistance")
            if net_of(nodes[0]) == net_of(nodes[1]) and net_of(nodes[0]) in resistors:
                resistors[net_of(nodes[0])].append((nodes[0], nodes[1], ohm))
            continue
        device = (words[end].lower(), tuple(sorted(net_of(node) for node in nodes)))
        for node in nodes:
            if net_of(node) in devices:
                devices[net_of(node)].setdefault(device, set()).add(node)
    found = {}
    for net in nets:
        if not devices[net]:
            raise ParasiticError(f"{path}: no device has a terminal on {net}")
        groups = list(devices[net].values())
        found[net] = max((between(path, net, resistors[net], first, second)
                          for first, second in combinations(groups, 2)), default=0.0)
    return found


def between(path: Path, net: str, resistors: list[tuple[str, str, float]], first: set[str],
            second: set[str]) -> float:
    """Resistance between two groups of a net's nodes, each group tied, by a nodal solve of the net's resistors."""
    if first & second:
        return 0.0
    named = {node: "first" for node in first} | {node: "second" for node in second}
    merged = [(named.get(one, one), named.get(other, other), ohm) for one, other, ohm in resistors]
    merged = [(one, other, ohm) for one, other, ohm in merged if one != other]
    reached = estimates.connected("first", merged)
    if "second" not in reached:
        raise ParasiticError(f"{path}: the pieces of {net} do not connect {min(first)} to {min(second)}")

    # ground the first group, drive 1 A into the second and read its voltage
    index = {node: position for position, node in enumerate(sorted(reached - {"first"}))}
    conductance = numpy.zeros((len(index), len(index)))
    for one, other, ohm in merged:
        if one not in reached:
            continue
        for node, far in ((one, other), (other, one)):
            if node in index:
                conductance[index[node], index[node]] += 1.0 / ohm
                if far in index:
                    conductance[index[node], index[far]] -= 1.0 / ohm
    current = numpy.zeros(len(index))
    current[index["second"]] = 1.0
    return float(numpy.linalg.solve(conductance, current)[index["second"]])


def track_rows(path: Path, estimate: estimates.Estimate, nets: tuple[str, ...]) -> list[list[str]]:
    """The series resistances that the estimate holds, then each net's end to end, which it does not hold."""
    rows = [[name, f"{ohm:.2f}", f"{estimate.series.get(name, 0.0):.2f}"]
            for name, ohm in estimates.series(path).items()]
    rows += [[f"{net} end to end", f"{ohm:.1f}", "0"] for net, ohm in end_to_end(path, nets).items()]
    return rows


def report(figures: dict[str, dict[str, float]], path: Path, estimate: estimates.Estimate, cell: str,
           kept: list[list] | None = None) -> str:
    from .sim import simple_table
    nets = estimates.nets_of(cell)
    pairs = estimates.couplings(path)
    lines = simple_table([["Variant", "pm_deg", "ugf_hz", "gain_db"]] + [
        [name, f"{figures[name]['pm_deg']:.2f}", f"{figures[name]['ugf_hz']:.4g}", f"{figures[name]['gain_db']:.2f}"]
        for name in VARIANTS])
    if kept:
        lumped_pm = figures["lumped"]["pm_deg"]
        lines += [""] + simple_table([["Kept", "", "Couplings", "fF", "pm_deg", "Change"]] + [
            [first, second, str(count), f"{farad * 1e15:.2f}", f"{pm:.2f}", f"{pm - lumped_pm:+.2f}"]
            for first, second, count, farad, pm in kept])
    lines += [""] + simple_table([["Net", "Extracted, fF", "To its nets", "Estimate to VSS", "To its nets"]]
                                 + net_rows(pairs, estimate, nets))
    lines += [""] + simple_table([["Net", "Net", "Extracted, fF", "Estimate"]] + coupling_rows(pairs, estimate, nets))
    lines += [""] + simple_table([["Path", "Extracted, Ohm", "Estimate"]]
                                 + track_rows(path, estimate, tuple(net for net in nets if net not in
                                                                    estimates.NETS)))
    return "\n".join(lines) + "\n"
