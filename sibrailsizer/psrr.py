"""Supply rejection at 1 MHz split into the reference path and the rest, and emulations of changes to it."""

from __future__ import annotations

import cmath
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from . import benches, kit, models, spec, spice
from .design import Capacitor, Design, Resistor

CELL = "sib_ldo"
SUPPLY = "VDD_1V8"
GROUND = "VSS"
REFERENCE = "REF_1V2"
GATE = "VGSO"
LADDER_TOP = "LADDER_TOP"
REFERENCE_GATE = "REF_GATE"
KIT_PREFIX = "sky130_fd_pr__"
FREQUENCY = 1e6
LOADS = ("0", "200u")

# the parts must add up to the full figure, the split netlist must give the signed-off one, and the
# simulated filter constant must lie within this ratio of the hand one
SUM_TOLERANCE = 1e-3
SPLIT_TOLERANCE_DB = 0.05
TAU_RATIO = 1.25

# 1% settling of one pole and of two equal poles, in time constants, and the bench's edge with the loop's own delay
ONE_POLE_SETTLING = math.log(100.0)
TWO_POLE_SETTLING = 6.638
SETTLING_OFFSET = 0.1e-6
SETTLING_LIMIT = 5e-6
SLOW_CORNER = "ss_125"
FAST_CORNER = "ff_m40"

MIM_DEVICE = "cap_mim_m3_1"
RESISTOR_DEVICE = "res_high_po_0p35"

# figures printed by the split deck
PARTS = ("original", "full", "rest", "reference", "tap")
FIGURES = [f"{part}_{side}" for part in PARTS for side in ("re", "im")] + ["pair_gm"]

PSRR_ROW = "psrr_1mhz"
SETTLING_ROW = "line_step_settling"
TRIM_SETTLING_ROW = "trim_line_step_settling"

# An attempt counts only with this least binding margin, because about 1% is gone after extraction of a drawn
# part and under mismatch. The sizer's sessions hold 7% for the same reason.
ADOPTION_MARGIN = 0.05

# the benches on the signed-off netlists must repeat signoff's figures to their printed digits
SIGNOFF_TOLERANCE = 1e-4


class PsrrError(ValueError):
    """A netlist that can't be split or edited, or a figure of the split that can't be read."""


# netlist edits

@dataclass
class Instance:
    index: int
    words: list[str]
    device_at: int

    @property
    def pins(self) -> list[str]:
        return self.words[1:self.device_at]

    @property
    def device(self) -> str:
        return self.words[self.device_at].lower()[len(KIT_PREFIX):]

    def set_pin(self, position: int, node: str) -> None:
        self.words[1 + position] = node


@dataclass
class Netlist:
    """One subcircuit of a netlist, its instance lines open to edits."""

    lines: list[str]
    cell: str
    start: int
    end: int
    instances: list[Instance] = field(default_factory=list)
    added: list[str] = field(default_factory=list)

    @classmethod
    def parse(cls, text: str, cell: str = CELL, where: str = "netlist") -> Netlist:
        lines = text.splitlines()
        start = end = None
        for index, line in enumerate(lines):
            words = line.split()
            if start is None and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                start = index
            elif start is not None and words and words[0].lower() == ".ends":
                end = index
                break
        if start is None:
            raise PsrrError(f"{where}: no .subckt {cell}")
        if end is None:
            raise PsrrError(f"{where}: .subckt {cell} has no .ends")

        found = cls(lines, cell, start, end)
        for index in range(start + 1, end):
            if lines[index].lstrip().startswith("+"):
                raise PsrrError(f"{where}: line {index + 1} continues an instance, which the split does not read")
        for index in range(start + 1, end):
            words = lines[index].split()
            if not words or words[0][0] not in "Xx":
                continue
            device_at = next((at for at, word in enumerate(words) if word.lower().startswith(KIT_PREFIX)), None)
            if device_at is None or device_at < 3:
                raise PsrrError(f"{where}: line {index + 1} is an instance without a kit device: {lines[index]!r}")
            found.instances.append(Instance(index, words, device_at))
        return found

    def ports(self) -> list[str]:
        return self.lines[self.start].split()[2:]

    def nodes(self) -> set[str]:
        found = {port.lower() for port in self.ports()}
        for index in range(self.start + 1, self.end):
            words = self.lines[index].split()
            if words and words[0][0] in "XxRrCcLlVvIiDdMm":
                found.update(word.lower() for word in words[1:] if "=" not in word)
        return found

    def node_of(self, net: str) -> str:
        """The net's own node, or else the first of its extracted subnodes on a device pin."""
        pins = [pin for instance in self.instances for pin in instance.pins]
        exact = [pin for pin in pins if pin.lower() == net.lower()]
        if exact:
            return exact[0]
        inside = [pin for pin in pins if in_net(pin, net)]
        if not inside:
            raise PsrrError(f"{self.cell}: no device pin on {net}")
        return inside[0]

    def claim(self, node: str) -> None:
        if node.lower() in self.nodes():
            raise PsrrError(f"{self.cell}: {node} is already a node")

    def add_port(self, port: str) -> None:
        self.claim(port)
        self.lines[self.start] = f"{self.lines[self.start].rstrip()} {port}"

    def rename(self, cell: str) -> None:
        words = self.lines[self.start].split()
        self.lines[self.start] = " ".join([words[0], cell, *words[2:]])
        self.lines[self.end] = f".ends {cell}"
        self.cell = cell

    def text(self, note: str) -> str:
        for instance in self.instances:
            self.lines[instance.index] = " ".join(instance.words)
        body = self.lines[:self.end] + self.added + self.lines[self.end:]
        return "\n".join([f"* generated by sibrailsizer (psrr): {note}", *body, ""])


def in_net(node: str, net: str) -> bool:
    """A node of the net: the net itself or one of the subnodes that extraction names net__..."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def ladder_top(netlist: Netlist) -> tuple[Instance, int]:
    """The one resistor stripe with an end on the supply, which is the ladder's top, and that end's pin."""
    found = [(instance, position) for instance in netlist.instances if instance.device.startswith("res_")
             for position, pin in enumerate(instance.pins[:2]) if in_net(pin, SUPPLY)]
    if not found:
        raise PsrrError(f"{netlist.cell}: no resistor stripe ends on {SUPPLY}, so the ladder's top can't be split")
    if len(found) > 1:
        names = ", ".join(instance.words[0] for instance, _ in found)
        raise PsrrError(f"{netlist.cell}: {len(found)} resistor stripes end on {SUPPLY} ({names}), not one")
    return found[0]


def split_ladder_top(text: str, cell: str = CELL, renamed: str = "", port: str = LADDER_TOP,
                     where: str = "netlist") -> str:
    """The netlist with the ladder's top stripe fed from a port of its own instead of the supply.

    Only the stripe's pin moves, so in an extracted netlist the short wire from the supply to that pin stays
    on the supply side (34.7 Ohm against the ladder's megohm in the signed-off layout).
    """
    netlist = Netlist.parse(text, cell, where)
    stripe, position = ladder_top(netlist)
    netlist.add_port(port)
    stripe.set_pin(position, port)
    if renamed:
        netlist.rename(renamed)
    return netlist.text(f"{cell} from {where} with the ladder's top stripe {stripe.words[0]} on port {port}")


def reference_gates(netlist: Netlist) -> list[Instance]:
    """The pair's fingers on the reference side, the NMOS with their gate on REF_1V2."""
    found = [instance for instance in netlist.instances if instance.device.startswith("nfet")
             and (in_net(instance.pins[1], REFERENCE) or instance.pins[1].lower() == REFERENCE_GATE.lower())]
    if not found:
        raise PsrrError(f"{netlist.cell}: no NMOS gate on {REFERENCE}")
    return found


def _mim_lines(name: str, capacitor: Capacitor, top: str, bottom: str) -> list[str]:
    return [f"X{name}_{index} {top} {bottom} {KIT_PREFIX}{capacitor.device} w={capacitor.width:.6g} "
            f"l={capacitor.length:.6g}" for index in range(capacitor.units)]


def _stripe_lines(name: str, resistor: Resistor, low: str, high: str) -> list[str]:
    nodes = [low] + [f"{name}_{index}" for index in range(1, resistor.stripes)] + [high]
    return [f"X{name}_{index} {nodes[index + 1]} {nodes[index]} {GROUND} {KIT_PREFIX}{resistor.device} "
            f"l={resistor.length:.6g}" for index in range(resistor.stripes)]


def filter_reference(text: str, resistor: Resistor, capacitor: Capacitor, cell: str = CELL,
                     where: str = "netlist") -> str:
    """A second filter stage: stripes from REF_1V2 to the pair's reference gates and MIM from there to VSS."""
    netlist = Netlist.parse(text, cell, where)
    gates = reference_gates(netlist)
    tap = gates[0].pins[1]
    netlist.claim(REFERENCE_GATE)
    for instance in gates:
        instance.set_pin(1, REFERENCE_GATE)
    netlist.added += _stripe_lines("PSRR_RF", resistor, tap, REFERENCE_GATE)
    netlist.added += _mim_lines("PSRR_CF", capacitor, REFERENCE_GATE, netlist.node_of(GROUND))
    return netlist.text(f"{cell} from {where} with {resistor.stripes} stripes of {resistor.length:g} um from {tap} "
                        f"to the pair's reference gates and {capacitor.units} MIM of {capacitor.width:g} um on them")


def add_capacitor(text: str, top: str, bottom: str, capacitor: Capacitor, name: str, cell: str = CELL,
                  where: str = "netlist") -> str:
    """MIM units from a node of one net to a node of another."""
    netlist = Netlist.parse(text, cell, where)
    high, low = netlist.node_of(top), netlist.node_of(bottom)
    netlist.added += _mim_lines(name, capacitor, high, low)
    return netlist.text(f"{cell} from {where} with {capacitor.units} MIM of {capacitor.width:g} um from {high} "
                        f"to {low}")


def scale_capacitor(text: str, one: str, other: str, factor: float, cell: str = CELL, where: str = "netlist") -> str:
    """Every MIM unit between two nets with its area scaled by the factor, kept square."""
    if not factor > 0:
        raise PsrrError(f"{factor} is no scale for a capacitor")
    netlist = Netlist.parse(text, cell, where)
    between = lambda first, second: in_net(first, one) and in_net(second, other)
    found = [instance for instance in netlist.instances if instance.device.startswith("cap_mim")
             and (between(*instance.pins[:2]) or between(*reversed(instance.pins[:2])))]
    if not found:
        raise PsrrError(f"{cell}: no MIM between {one} and {other}")
    for instance in found:
        for position, word in enumerate(instance.words):
            key, _, value = word.partition("=")
            if key.lower() in ("w", "l"):
                try:
                    size = float(value)
                except ValueError:
                    raise PsrrError(f"{where}: {instance.words[0]} has {word}, not a size") from None
                instance.words[position] = f"{key}={round(size * math.sqrt(factor) / 0.005) * 0.005:.6g}"
    return netlist.text(f"{cell} from {where} with the MIM between {one} and {other} scaled by {factor:g}")


# the split of the psrr bench

@dataclass(frozen=True)
class Split:
    """Output at 1 MHz for 1 V ac on the whole supply, on all but the ladder's top, and on the ladder's top alone."""

    corner: str
    load: str
    original: complex
    full: complex
    rest: complex
    reference: complex
    tap: complex
    ratio: float
    tau_hand: float
    gm: float = 0.0
    miller: float = 0.0

    @property
    def total(self) -> complex:
        return self.reference + self.rest

    @property
    def sum_error(self) -> float:
        return abs(self.full - self.total) / abs(self.full)

    @property
    def split_error_db(self) -> float:
        return db(self.full) - db(self.original)

    @property
    def tau_sim(self) -> float:
        """The one-pole constant that puts the simulated gate at the hand filter's ratio."""
        return (self.ratio / self.tap).imag / (2 * math.pi * FREQUENCY)

    @property
    def gain(self) -> complex:
        """Closed-loop gain from the pair's reference gate to the output."""
        return self.reference / self.tap

    @property
    def reference_hand(self) -> complex:
        return self.ratio / (1 + 2j * math.pi * FREQUENCY * self.tau_hand) * self.gain

    @property
    def rest_hand(self) -> complex:
        """The pair's error that drives C_c along with the supply, jw C_c / gm."""
        if not (self.gm > 0 and self.miller > 0):
            raise PsrrError(f"{self.corner}, {self.load}: no gm or C_c for the rest by hand")
        return 2j * math.pi * FREQUENCY * self.miller / self.gm

    def problems(self, filter_check: bool = True) -> list[str]:
        where = f"{self.corner}, {self.load}"
        found = []
        if not self.sum_error <= SUM_TOLERANCE:
            found.append(f"{where}: reference path and rest add up to {db(self.total):.3f} dB against "
                         f"{db(self.full):.3f} dB, {self.sum_error:.2e} apart")
        if not abs(self.split_error_db) <= SPLIT_TOLERANCE_DB:
            found.append(f"{where}: the split netlist gives {db(self.full):.3f} dB and the original "
                         f"{db(self.original):.3f} dB")
        share = self.tau_sim / self.tau_hand if self.tau_hand > 0 else math.nan
        if filter_check and not 1 / TAU_RATIO <= share <= TAU_RATIO:
            found.append(f"{where}: the reference filter's constant is {self.tau_sim * 1e6:.4g} us in the simulation "
                         f"against {self.tau_hand * 1e6:.4g} us by hand")
        return found


def db(value: complex) -> float:
    return 20 * math.log10(abs(value))


def degrees(value: complex) -> float:
    return math.degrees(cmath.phase(value))


def split_deck(corner: kit.Corner, load: str, original: Path, split: Path, gates: list[Instance], cell: str = CELL,
               kit_name: str = "sky130A") -> str:
    lines = [f"* {cell} supply rejection at {FREQUENCY:g} Hz split into the reference path and the rest"]
    lines += models.lines(corner.process, corner.res, corner.cap, corner.temp, kit_name)
    lines += [f".param vdd={corner.vdd:g}", f".param iload={load}", ".param supply_ac=1 top_ac=1",
              f".include {Path(original).resolve()}", f".include {Path(split).resolve()}",
              f"xorig vdd_orig vout_orig vout_orig 0 {cell}",
              "vorig vdd_orig 0 dc {vdd} ac 1",
              "iorig vout_orig 0 {iload}",
              f"xdut vdd vout vout 0 top {cell}_split",
              "vsupply vdd 0 dc {vdd} ac {supply_ac}",
              "vtop top 0 dc {vdd} ac {top_ac}",
              "iload vout 0 {iload}",
              ".control",
              "* whole supply, then the ladder's top held still, then the ladder's top alone",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "alterparam top_ac=0", "reset",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "alterparam supply_ac=0", "alterparam top_ac=1", "reset",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "op",
              "let pair_gm = " + " + ".join(f"@m.xdut.{gate.words[0]}.m{KIT_PREFIX}{gate.device}[gm]"
                                            for gate in gates)]
    nodes = {"original": "ac1.v(vout_orig)", "full": "ac1.v(vout)", "rest": "ac2.v(vout)",
             "reference": "ac3.v(vout)", "tap": f"ac3.v(xdut.{gates[0].pins[1]})"}
    for part in PARTS:
        lines += [f"let {part}_re = real({nodes[part]})", f"let {part}_im = imag({nodes[part]})"]
    lines += ["print " + " ".join(FIGURES), ".endc", ".end", ""]
    return "\n".join(lines)


def read_split(values: dict[str, float], corner: str, load: str, ratio: float, tau_hand: float,
               miller: float = 0.0) -> Split:
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise PsrrError(f"{corner}, {load}: {', '.join(missing)} not printed")
    parts = {part: complex(values[f"{part}_re"], values[f"{part}_im"]) for part in PARTS}
    for part in ("original", "full", "tap"):
        if parts[part] == 0:
            raise PsrrError(f"{corner}, {load}: the {part} response is zero")
    return Split(corner, load, ratio=ratio, tau_hand=tau_hand, gm=values["pair_gm"], miller=miller, **parts)


def worst(splits: list[Split]) -> Split:
    """The split whose full figure is the highest, so the worst rejection."""
    if not splits:
        raise PsrrError("no split to judge")
    return max(splits, key=lambda split: db(split.full))


# hand figures

def ladder_ratio(design: Design) -> Fraction:
    return Fraction(design.ladder_tap, design.ladder_units)


def thevenin_units(design: Design) -> Fraction:
    """The ladder's resistance seen from the tap, in units: the part below in parallel with the part above."""
    below, above = design.ladder_tap, design.ladder_units - design.ladder_tap
    return Fraction(below * above, design.ladder_units)


def tau(design: Design, corner: kit.Corner) -> float:
    unit = kit.resistance(design.ladder_unit, design.kit, corner)
    return float(thevenin_units(design)) * unit * kit.capacitance(design.c_ref, design.kit, corner)


def one_pole(time_constant: float, frequency: float = FREQUENCY) -> complex:
    return 1 / (1 + 2j * math.pi * frequency * time_constant)


@dataclass(frozen=True)
class Bound:
    """What the settling row allows the reference filter."""

    spread: float
    one_pole_slow: float
    one_pole_fast: float
    one_pole_db: float
    two_pole_slow: float
    two_pole_fast: float
    two_pole_db: float


def bound(design: Design, corners: list[kit.Corner], limit: float = SETTLING_LIMIT) -> Bound:
    """Largest constants at the slow corner for the limit, and the reference path they give at the fast one."""
    by_name = {corner.name: corner for corner in corners}
    if SLOW_CORNER not in by_name or FAST_CORNER not in by_name:
        raise PsrrError(f"the corners must include {SLOW_CORNER} and {FAST_CORNER}")
    spread = tau(design, by_name[SLOW_CORNER]) / tau(design, by_name[FAST_CORNER])
    ratio = float(ladder_ratio(design))
    one = (limit - SETTLING_OFFSET) / ONE_POLE_SETTLING
    two = (limit - SETTLING_OFFSET) / TWO_POLE_SETTLING
    return Bound(spread, one, one / spread, db(ratio * one_pole(one / spread)),
                 two, two / spread, db(ratio * one_pole(two / spread) ** 2))


# runs

def _corners(limits: Path, names: list[str] | None = None) -> list[kit.Corner]:
    corners = kit.corners(limits)
    if names:
        by_name = {corner.name: corner for corner in corners}
        unknown = [name for name in names if name not in by_name]
        if unknown:
            raise PsrrError(f"{limits}: no corner {', '.join(unknown)}")
        corners = [by_name[name] for name in names]
    return corners


def _map(jobs, workers: int):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: job(), jobs))


def split_study(netlist: Path, limits: Path, folder: Path, ratio: float, time_constant, workers: int = 4,
                corner_names: list[str] | None = None, loads: tuple[str, ...] = LOADS, miller=None) -> list[Split]:
    """The psrr bench split at every corner and load, on a copy of the netlist with the ladder's top on a port.

    time_constant gives the hand figure of the reference filter at a corner, ratio the ladder's share, and
    miller, when given, C_c at a corner for the hand figure of the rest.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PsrrError(f"{netlist}: the netlist of {CELL} is missing")
    text = netlist.read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    split = folder / f"{CELL}_split.spice"
    split.write_text(split_ladder_top(text, CELL, f"{CELL}_split", where=str(netlist)))
    gates = reference_gates(Netlist.parse(text, CELL, str(netlist)))

    def job(corner, load):
        def run():
            deck = split_deck(corner, load, netlist, split, gates)
            values = spice.run(deck, folder / f"{corner.name}_{load}", FIGURES, name="split")
            return read_split(values, corner.name, load, ratio, time_constant(corner),
                              miller(corner) if miller else 0.0)
        return run

    return _map([job(corner, load) for corner in _corners(limits, corner_names) for load in loads], workers)


def design_split(design: Design, netlist: Path, limits: Path, folder: Path, workers: int = 4) -> list[Split]:
    miller = (lambda corner: kit.capacitance(design.c_c, design.kit, corner)) if design.c_c else None
    return split_study(netlist, limits, folder, float(ladder_ratio(design)), lambda corner: tau(design, corner),
                       workers, miller=miller)


def bench_deck(bench: str, corner: kit.Corner, load: str | None, netlist: Path, code: int | None = None,
               kit_name: str = "sky130A") -> str:
    header = models.lines(corner.process, corner.res, corner.cap, corner.temp, kit_name)
    # benches without a load point of their own (load_step, trim_linearity) ignore iload
    header += [f".param vdd={corner.vdd:g}", f".param iload={load or 0}"]
    if code is not None:
        header.append(f".param code={code}")
    header.append(f".include {Path(netlist).resolve()}")
    return benches.assemble(bench, header, CELL)


# the rows an emulation judges

@dataclass(frozen=True)
class Figure:
    bench: str
    corner: str
    load: str | None
    code: int | None
    values: dict[str, float]


def pending_rows(path: Path) -> dict[str, str]:
    """Rows of sib_ldo that signoff's pending list holds open, each with the list's reason."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PsrrError(f"{path}: {error.strerror}") from None
    prefix = f"{CELL}:spec:"
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith(prefix):
            continue
        key, *reason = line.split(None, 1)
        if not key[len(prefix):] or not reason:
            raise PsrrError(f"{path}: line {number} holds {key!r} open without a row name and a reason")
        found[key[len(prefix):]] = reason[0].strip()
    return found


def judged_rows(limits: Path, pending: Path | None = None) -> tuple[list[spec.Row], spec.Row,
                                                                      list[tuple[spec.Row, str]]]:
    """The binding rows that the benches measure, the PSRR row, and every other row with the reason it is left out.

    pending is signoff's list of open rows, by default the file pending beside the limits.
    """
    binding, left, stretch = [], [], None
    held = pending_rows(pending or Path(limits).parent / "pending")
    for row in spec.rows(limits):
        if row.name == PSRR_ROW:
            stretch = row
        elif row.name in held:
            left.append((row, f"held open in signoff's pending list, so it binds no attempt ({held[row.name]})"))
        elif row.bench == CELL:
            left.append((row, "a figure of the layout, and the added parts are not laid out"))
        elif row.samples:
            left.append((row, "a Monte Carlo row of a dc figure; the added parts carry no dc current, so the "
                              "operating point and this row stay as signed off (the dc rows are judged)"))
        elif row.bench not in benches.TITLES:
            left.append((row, f"no {row.bench} bench yet"))
        elif row.stretch:
            left.append((row, "a stretch row of the trim string's dc figures, which the added parts leave unchanged"))
        else:
            binding.append(row)
    if stretch is None:
        raise PsrrError(f"{limits}: no row {PSRR_ROW}")
    if not binding:
        raise PsrrError(f"{limits}: no binding row that a bench measures")
    return binding, stretch, left


def bench_plan(rows: list[spec.Row]) -> dict[str, tuple[list[str], list[tuple[str | None, int | None]]]]:
    """Each bench the rows read, with its figures and its load and code points."""
    plan: dict[str, tuple[list[str], list[tuple[str | None, int | None]]]] = {}
    for row in rows:
        figures, points = plan.setdefault(row.bench, ([], []))
        if row.figure not in figures:
            figures.append(row.figure)
        for load in row.loads or (None,):
            for code in row.codes or (None,):
                if (load, code) not in points:
                    points.append((load, code))
    return plan


def run_benches(netlists: dict[str, Path], folder: Path, corners: list[kit.Corner], plan, workers: int = 4
                ) -> list[Figure]:
    """Each bench of the plan at each corner and point, on the netlist of the cell the bench holds."""
    def job(bench, figures, corner, load, code):
        def run():
            netlist = netlists[benches.cell_of(bench, CELL)]
            name = bench if code is None else f"{bench}_{code}"
            where = Path(folder) / name / f"{corner.name}_{load or 'none'}"
            values = spice.run(bench_deck(bench, corner, load, netlist, code), where, figures)
            return Figure(bench, corner.name, load, code, values)
        return run

    return _map([job(bench, figures, corner, load, code) for bench, (figures, points) in plan.items()
                 for corner in corners for load, code in points], workers)


@dataclass(frozen=True)
class Verdict:
    """A row's least margin over its points."""

    row: spec.Row
    figure: Figure

    @property
    def value(self) -> float:
        return self.figure.values[self.row.figure]

    @property
    def distance(self) -> float:
        """Distance to the nearer limit in the row's unit, negative when it misses."""
        found = []
        if self.row.minimum is not None:
            found.append(self.value - self.row.minimum)
        if self.row.maximum is not None:
            found.append(self.row.maximum - self.value)
        return min(found)

    @property
    def met(self) -> bool:
        return self.row.met(self.value)

    @property
    def margin(self) -> float:
        """The sizer's margin: the distance over the limit's size, or over the half width of a window."""
        return self.row.margin(self.value)


def judge(row: spec.Row, figures: list[Figure], corners: list[str]) -> Verdict:
    """The row's point with the least margin; every corner, load and code of the row must have its figure."""
    by_point = {(figure.bench, figure.corner, figure.load, figure.code): figure for figure in figures}
    found = {}
    for corner in corners:
        for load in row.loads or (None,):
            for code in row.codes or (None,):
                figure = by_point.get((row.bench, corner, load, code))
                if figure is None or row.figure not in figure.values:
                    raise PsrrError(f"row {row.name}: no {row.bench}.{row.figure} at {_where(corner, load, code)}")
                found[(corner, load, code)] = figure.values[row.figure]
    return Verdict(row, by_point[(row.bench, *spec.worst(row, found))])


def _where(corner: str, load: str | None, code: int | None) -> str:
    return ", ".join([corner] + ([f"code {code}"] if code is not None else []) + ([load] if load else []))


# signoff's own figures, to check the emulation's benches on the unchanged netlists

def read_values(path: Path, names: set[str] | None = None) -> dict[tuple[str, str, str | None, int | None], float]:
    """signoff's spec/values.csv by row, corner, load and code, for the named rows or every row."""
    path = Path(path)
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise PsrrError(f"{path}: {error.strerror}") from None
    except csv.Error as error:
        raise PsrrError(f"{path}: {error}") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise PsrrError(f"{path}: no header row,where,value")
    found = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) < 3:
            raise PsrrError(f"{path}: line {number} has {len(fields)} fields: {fields!r}")
        if names is not None and fields[0] not in names:
            continue
        words = fields[1].split()
        if not words:
            raise PsrrError(f"{path}: line {number} names no corner")
        keys = dict(word.partition("=")[::2] for word in words[1:])
        if set(keys) - {"iload", "code"} or not all(keys.values()):
            raise PsrrError(f"{path}: line {number} has a point {fields[1]!r} that is not iload= or code=")
        try:
            value = float(fields[2])
            code = int(keys["code"]) if "code" in keys else None
        except ValueError:
            raise PsrrError(f"{path}: line {number} is not a number: {fields!r}") from None
        if not math.isfinite(value):
            raise PsrrError(f"{path}: line {number} is not a finite number: {fields!r}")
        found[(fields[0], words[0], keys.get("iload"), code)] = value
    return found


def against_signoff(rows: list[spec.Row], figures: list[Figure], signoff: dict, corners: list[str]) -> list[str]:
    """Every point of the rows that differs from signoff's figure by more than SIGNOFF_TOLERANCE, or is missing."""
    by_point = {(figure.bench, figure.corner, figure.load, figure.code): figure for figure in figures}
    found = []
    for row in rows:
        for corner in corners:
            for load in row.loads or (None,):
                for code in row.codes or (None,):
                    where = _where(corner, load, code)
                    figure = by_point.get((row.bench, corner, load, code))
                    if (row.name, corner, load, code) not in signoff:
                        found.append(f"{row.name} at {where}: not in signoff's figures")
                    elif figure is None or row.figure not in figure.values:
                        found.append(f"{row.name} at {where}: not run")
                    else:
                        ours, theirs = figure.values[row.figure], signoff[(row.name, corner, load, code)]
                        if abs(ours - theirs) > SIGNOFF_TOLERANCE * max(abs(ours), abs(theirs), 1.0):
                            found.append(f"{row.name} at {where}: {ours:.6g} here against {theirs:.6g} in signoff")
    return found


# emulated changes

def mim_for(capacitance: float, kit_name: str = "sky130A", units: int = 1) -> Capacitor:
    """Square MIM units that give the capacitance at typical corners, on the layout's 5 nm grid."""
    if not capacitance > 0:
        raise PsrrError(f"{capacitance} F is no capacitance to draw")
    # C = units area (side + grow)^2, so the side comes from two units of known size
    small = math.sqrt(kit.capacitance(Capacitor(MIM_DEVICE, units, 10.0, 10.0), kit_name))
    large = math.sqrt(kit.capacitance(Capacitor(MIM_DEVICE, units, 20.0, 20.0), kit_name))
    side = 10.0 + (math.sqrt(capacitance) - small) / (large - small) * 10.0
    side = round(side / 0.005) * 0.005
    if side < 2.0:
        raise PsrrError(f"{capacitance * 1e15:.3g} fF needs a MIM side of {side:.3g} um, under 2 um")
    return Capacitor(MIM_DEVICE, units, side, side)


def stripes_for(resistance: float, corner: kit.Corner, kit_name: str = "sky130A",
                longest: float = 60.0) -> Resistor:
    """Fewest equal res_high_po stripes, none longer than longest, that give the resistance at the corner."""
    if not resistance > 0:
        raise PsrrError(f"{resistance} Ohm is no resistance to draw")
    stripes = 1
    while True:
        length = kit.stripe_length(RESISTOR_DEVICE, resistance / stripes, kit_name, corner)
        if length <= longest:
            return Resistor(RESISTOR_DEVICE, stripes, 0.35, round(length / 0.005) * 0.005)
        stripes += 1


def mim_area(capacitor: Capacitor) -> float:
    return capacitor.units * capacitor.width * capacitor.length


def stripe_area(resistor: Resistor, pitch: float = 1.0, heads: float = 4.16) -> float:
    """Footprint of stripes at the layout's pitch, heads included."""
    return resistor.stripes * pitch * (resistor.length + heads)


@dataclass(frozen=True)
class Change:
    """One emulated change: what it adds to each cell, and the drawn parts that cost area."""

    name: str
    value: str
    resistors: tuple[Resistor, ...] = ()
    capacitors: tuple[Capacitor, ...] = ()
    kind: str = ""
    factor: float = 1.0
    parts: tuple[Change, ...] = ()

    def area(self) -> float:
        if self.parts:
            return sum(part.area() for part in self.parts)
        if self.kind == "miller":
            # a smaller C_c gives back part of its own units
            return -sum(mim_area(part) for part in self.capacitors) * (1 - self.factor)
        return sum(mim_area(part) for part in self.capacitors) + sum(stripe_area(part) for part in self.resistors)

    def edit(self, text: str, cell: str, where: str) -> str:
        if self.parts:
            for part in self.parts:
                text = part.edit(text, cell, where)
            return text
        if self.kind == "miller":
            return scale_capacitor(text, "VMIL", GATE, self.factor, cell, where)
        if self.kind == "second_pole":
            return filter_reference(text, self.resistors[0], self.capacitors[0], cell, where)
        if self.kind == "gate":
            return add_capacitor(text, GATE, SUPPLY, self.capacitors[0], "PSRR_CG", cell, where)
        if self.kind == "reference":
            return add_capacitor(text, REFERENCE, GROUND, self.capacitors[0], "PSRR_CR", cell, where)
        raise PsrrError(f"change {self.name} has no edit {self.kind!r}")


SIGNED_OFF = Change("none", "signed off")


def second_pole(resistance: float, capacitance: float, corner: kit.Corner, kit_name: str = "sky130A") -> Change:
    resistor, capacitor = stripes_for(resistance, corner, kit_name), mim_for(capacitance, kit_name)
    return Change("A", f"R_f {resistance / 1e6:.3g} MOhm and C_f {capacitance * 1e12:.4g} pF", (resistor,),
                  (capacitor,), "second_pole")


def gate_capacitor(capacitance: float, kit_name: str = "sky130A") -> Change:
    return Change("B", f"C_g {capacitance * 1e12:.4g} pF", (), (mim_for(capacitance, kit_name),), "gate")


def reference_capacitor(added: float, kit_name: str = "sky130A") -> Change:
    return Change("C", f"C_ref plus {added * 1e12:.4g} pF", (), (mim_for(added, kit_name),), "reference")


def smaller_miller(design: Design, factor: float) -> Change:
    """C_c scaled by the factor, R_z kept."""
    if design.c_c is None:
        raise PsrrError(f"{design.name} has no C_c to scale")
    return Change("D", f"C_c times {factor:g}", (), (design.c_c,), "miller", factor)


def combined(*changes: Change) -> Change:
    return Change(" + ".join(change.name for change in changes), ", ".join(change.value for change in changes),
                  parts=changes)


def label(change: Change) -> str:
    return f"{change.name}, {change.value}" if change.name != SIGNED_OFF.name else "signed off"


def edited_netlists(change: Change, netlists: dict[str, Path], folder: Path) -> dict[str, Path]:
    """A copy of each cell's netlist with the change added, or the netlists themselves for no change."""
    found = {}
    for cell, source in netlists.items():
        source = Path(source)
        if not source.is_file():
            raise PsrrError(f"{source}: the netlist of {cell} is missing")
        if change.name == SIGNED_OFF.name:
            found[cell] = source
            continue
        Path(folder).mkdir(parents=True, exist_ok=True)
        found[cell] = Path(folder) / f"{cell}.spice"
        found[cell].write_text(change.edit(source.read_text(), cell, str(source)))
    return found


def settling_search(build, low: float, high: float, steps: int, netlists: dict[str, Path], folder: Path,
                    corner: kit.Corner, rows: list[spec.Row], workers: int = 4
                    ) -> tuple[float, list[tuple[float, dict[str, float]]]]:
    """Largest value whose change meets every settling row at the corner, by bisection over steps halvings.

    The settling must grow with the value: the low end must meet the rows and the high end must not. Each value
    tried is kept with the slowest settling of each row.
    """
    if not rows:
        raise PsrrError("no settling row to search against")
    for row in rows:
        if row.maximum is None:
            raise PsrrError(f"row {row.name} has no maximum to search against")
    cells = {benches.cell_of(row.bench, CELL) for row in rows}
    missing = sorted(cells - set(netlists))
    if missing:
        raise PsrrError(f"no netlist of {', '.join(missing)} for the settling search")
    plan = bench_plan(rows)
    tried = []

    def meets(value: float) -> bool:
        where = Path(folder) / f"{len(tried)}"
        edited = edited_netlists(build(value), {cell: Path(netlists[cell]) for cell in sorted(cells)}, where)
        figures = run_benches(edited, where, [corner], plan, workers)
        slowest = {row.name: judge(row, figures, [corner.name]).value for row in rows}
        tried.append((value, slowest))
        return all(row.met(slowest[row.name]) for row in rows)

    names = ", ".join(row.name for row in rows)
    if not meets(low):
        raise PsrrError(f"the low end {low:g} already misses {names} at {corner.name}")
    if meets(high):
        raise PsrrError(f"the high end {high:g} still meets {names} at {corner.name}")
    for _ in range(steps):
        middle = (low + high) / 2
        if meets(middle):
            low = middle
        else:
            high = middle
    return low, tried


@dataclass
class Attempt:
    change: Change
    figures: list[Figure]
    verdicts: list[Verdict]
    psrr: Verdict
    splits: list[Split]
    search: tuple[float, list[tuple[float, dict[str, float]]]] | None = None

    @property
    def least(self) -> Verdict:
        """The binding row nearest to failing, by its margin to the limit window; the first of equals."""
        if not self.verdicts:
            raise PsrrError(f"{label(self.change)}: no binding row judged")
        found = self.verdicts[0]
        for verdict in self.verdicts[1:]:
            if verdict.margin < found.margin:
                found = verdict
        return found

    @property
    def meets(self) -> bool:
        return self.psrr.met and all(verdict.met for verdict in self.verdicts)

    @property
    def adoptable(self) -> bool:
        return self.meets and self.least.margin >= ADOPTION_MARGIN


def attempt(change: Change, design: Design, netlists: dict[str, Path], limits: Path, folder: Path,
            corners: list[kit.Corner], rows: list[spec.Row], stretch: spec.Row, workers: int = 4,
            search=None) -> Attempt:
    """Every binding row and the PSRR row on copies of both netlists with the change, and the split of the PSRR."""
    edited = edited_netlists(change, netlists, folder)
    figures = run_benches(edited, folder, corners, bench_plan(rows + [stretch]), workers)
    names = [corner.name for corner in corners]
    splits = design_split(design, edited[CELL], limits, folder / "split", workers)
    return Attempt(change, figures, [judge(row, figures, names) for row in rows], judge(stretch, figures, names),
                   splits, search)


def psrr_sweep(build, values, netlist: Path, folder: Path, corners: list[kit.Corner], stretch: spec.Row,
               workers: int = 4) -> list[tuple[float, Verdict]]:
    """The PSRR row alone at every corner for each value, with the rows' other benches left to the chosen one."""
    names = [corner.name for corner in corners]
    found = []
    for index, value in enumerate(values):
        where = Path(folder) / f"{index}"
        edited = edited_netlists(build(value), {CELL: Path(netlist)}, where)
        figures = run_benches(edited, where, corners, bench_plan([stretch]), workers)
        found.append((value, judge(stretch, figures, names)))
    return found


def best(sweep: list[tuple[float, Verdict]]) -> float:
    """The value whose worst PSRR is the lowest; the first of equals wins."""
    if not sweep:
        raise PsrrError("no sweep to choose from")
    return min(sweep, key=lambda item: item[1].value)[0]


def finer(values, chosen: float, steps: int) -> list[float]:
    """Values in equal steps between the chosen value's neighbours in a sweep, without the sweep's own.

    Below the least value the span starts at zero, and above the largest it stops at the value, because the
    sweeps end at a settling bound.
    """
    ordered = sorted(values)
    if steps < 2:
        raise PsrrError(f"{steps} steps make no finer sweep")
    if not ordered or not all(value > 0 for value in ordered):
        raise PsrrError(f"no positive sweep to refine: {values!r}")
    if chosen not in ordered:
        raise PsrrError(f"{chosen:g} is not a value of the sweep")
    at = ordered.index(chosen)
    low = ordered[at - 1] if at > 0 else 0.0
    high = ordered[at + 1] if at + 1 < len(ordered) else chosen
    found = [low + (high - low) * step / steps for step in range(1, steps)]
    return [value for value in found if not any(math.isclose(value, known, rel_tol=1e-9) for known in ordered)]


# the study

SEARCH_STEPS = 7
FINE_STEPS = 8
FILTER_RESISTANCE = 0.5e6
FILTER_RANGE = (0.1e-12, 4e-12)
REFERENCE_RANGE = (0.1e-12, 4e-12)
SHARES = (0.2, 0.4, 0.6, 0.7, 0.8, 0.9, 1.0)
GATE_VALUES = (0.25e-12, 0.5e-12, 1e-12, 2e-12, 4e-12, 8e-12)
MILLER_FACTOR = 0.75


@dataclass
class Study:
    attempts: list[Attempt] = field(default_factory=list)
    sweeps: dict[str, list[tuple[Change, Verdict]]] = field(default_factory=dict)
    left: list[tuple[spec.Row, str]] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)


def _folder(name: str) -> str:
    return name.replace(" + ", "_").replace(", ", "_").replace(" ", "_")


def emulation_study(design: Design, netlist: Path, trim_netlist: Path, limits: Path, folder: Path,
                    workers: int = 4, progress=print, signoff: Path | None = None,
                    pending: Path | None = None) -> Study:
    """The signed-off netlists and attempts A, B, C and C + D.

    A's C_f and the added C_ref of C and of C + D are searched up to the settling rows' limit at the slow corner.
    Each is swept below its bound with the PSRR row alone, and again in finer steps around the best value of that
    sweep. B's C_g is swept over GATE_VALUES. Every attempt then runs every binding row at the value of its sweeps
    with the lowest worst PSRR. signoff is the run's spec/values.csv, by default where a signoff run folder keeps
    it beside its netlists, and pending the list of rows held open, by default the one beside the limits.
    """
    corners = _corners(limits)
    by_name = {corner.name: corner for corner in corners}
    slow, typical = by_name[SLOW_CORNER], by_name["tt_27"]
    folder = Path(folder)
    netlists = {CELL: Path(netlist), f"{CELL}_trim": Path(trim_netlist)}
    for cell, path in netlists.items():
        if not path.is_file():
            raise PsrrError(f"{path}: the netlist of {cell} is missing")
    rows, stretch, left = judged_rows(limits, pending)
    settling = [row for row in rows if row.name in (SETTLING_ROW, TRIM_SETTLING_ROW)]
    if SETTLING_ROW not in {row.name for row in settling}:
        raise PsrrError(f"{limits}: no binding row {SETTLING_ROW} to bound the filters")
    study = Study(left=left)
    run = lambda change, where, search=None: attempt(change, design, netlists, limits, folder / where, corners,
                                                     rows, stretch, workers, search)

    def record(found: Attempt) -> None:
        study.attempts.append(found)
        study.problems += [f"{label(found.change)}: {line}" for split in found.splits
                           for line in split.problems(filter_check=False)]
        misses = [verdict.row.name for verdict in found.verdicts if not verdict.met]
        progress(f"{label(found.change)}: worst {found.psrr.value:.2f} dB at {_at(found.psrr.figure)}, "
                 f"binding rows {'met' if not misses else 'missed: ' + ', '.join(misses)}, least margin "
                 f"{found.least.row.name} {found.least.margin:.1%}")

    def sweep(name: str, build, values) -> list[tuple[float, Verdict]]:
        found = psrr_sweep(build, values, Path(netlist), folder / f"sweep_{_folder(name)}", corners, stretch,
                           workers)
        study.sweeps[name] = [(build(value), verdict) for value, verdict in found]
        for value, verdict in found:
            progress(f"{label(build(value))}: worst {verdict.value:.2f} dB at {_at(verdict.figure)}")
        return found

    # the signed-off netlists must give signoff's own figures
    baseline = run(SIGNED_OFF, "0_signed_off")
    names = [corner.name for corner in corners]
    signoff = Path(signoff) if signoff else Path(netlist).resolve().parent.parent / "spec" / "values.csv"
    study.problems += [f"signed off: {line}"
                       for line in against_signoff(rows + [stretch], baseline.figures,
                                                 read_values(signoff, {row.name for row in rows + [stretch]}),
                                                 names)]
    record(baseline)

    miller = smaller_miller(design, MILLER_FACTOR)
    builds = {"A": lambda value: second_pole(FILTER_RESISTANCE, value, typical, design.kit),
              "B": lambda value: gate_capacitor(value, design.kit),
              "C": lambda value: reference_capacitor(value, design.kit),
              "C + D": lambda value: combined(reference_capacitor(value, design.kit), miller)}
    spans = {"A": FILTER_RANGE, "C": REFERENCE_RANGE, "C + D": REFERENCE_RANGE}
    searches, chosen = {}, {}
    for name, span in spans.items():
        searches[name] = settling_search(builds[name], *span, SEARCH_STEPS, netlists,
                                         folder / f"search_{_folder(name)}", slow, settling, workers)
        progress(f"{name}: {searches[name][0] * 1e12:.4g} pF meets {', '.join(row.name for row in settling)} "
                 f"at {slow.name}")
    for name in spans:
        coarse = sweep(name, builds[name], [searches[name][0] * share for share in SHARES])
        values = [value for value, _ in coarse]
        fine = sweep(f"{name}, finer", builds[name], finer(values, best(coarse), FINE_STEPS))
        chosen[name] = best(coarse + fine)
    chosen["B"] = best(sweep("B", builds["B"], GATE_VALUES))

    for number, name in enumerate(("A", "B", "C", "C + D"), 1):
        record(run(builds[name](chosen[name]), f"{number}_{_folder(name)}", searches.get(name)))
    return study


# reports

def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule, ""]


def _at(figure: Figure) -> str:
    return _where(figure.corner, figure.load, figure.code)


def hand_table(design: Design, corners: list[kit.Corner]) -> list[str]:
    """The reference filter by hand at each corner: unit, C_ref, tau, its attenuation and the settling it gives."""
    ratio = float(ladder_ratio(design))
    rows = []
    for corner in corners:
        constant = tau(design, corner)
        rows.append([corner.name, f"{kit.resistance(design.ladder_unit, design.kit, corner) / 1e3:.1f}",
                     f"{kit.capacitance(design.c_ref, design.kit, corner) * 1e12:.3f}", f"{constant * 1e6:.3f}",
                     f"{db(ratio * one_pole(constant)):.2f}",
                     f"{(SETTLING_OFFSET + ONE_POLE_SETTLING * constant) * 1e6:.2f}"])
    return _table(["Corner", "R_u (kOhm)", "C_ref (pF)", "tau (us)", "Filter at 1 MHz (dB)", "Settling (us)"],
                  rows)


def split_report(splits: list[Split], netlist: str, command: str, limits: Bound | None = None,
                 hand: list[str] | None = None) -> str:
    lines = [f".. generated by sibrailsizer ({command}), do not edit", "",
             f"Split of the psrr bench at {FREQUENCY / 1e6:g} MHz on {netlist}", ""]
    lines += hand or []
    if limits is not None:
        lines += _table(["Filter", f"Largest tau at {SLOW_CORNER} (us)", f"tau at {FAST_CORNER} (us)",
                         f"Reference filter at {FAST_CORNER} (dB)"],
                        [["one pole", f"{limits.one_pole_slow * 1e6:.3f}", f"{limits.one_pole_fast * 1e6:.3f}",
                          f"{limits.one_pole_db:.2f}"],
                         ["two equal poles", f"{limits.two_pole_slow * 1e6:.3f}", f"{limits.two_pole_fast * 1e6:.3f}",
                          f"{limits.two_pole_db:.2f}"]])
        lines += [f"tau at {SLOW_CORNER} over tau at {FAST_CORNER}: {limits.spread:.3f}.", ""]
    rows, checks = [], []
    for split in splits:
        rows.append([split.corner, split.load, f"{db(split.original):.2f}", f"{db(split.full):.2f}",
                     f"{db(split.reference):.2f} / {degrees(split.reference):.0f}",
                     f"{db(split.rest):.2f} / {degrees(split.rest):.0f}",
                     f"{db(split.total):.2f}", f"{split.sum_error:.1e}"])
        checks.append([split.corner, split.load, f"{split.tau_hand * 1e6:.3f}", f"{split.tau_sim * 1e6:.3f}",
                       f"{abs(split.gain):.3f} / {degrees(split.gain):.0f}",
                       f"{db(split.reference_hand):.2f}", f"{split.gm * 1e6:.1f}",
                       f"{db(split.rest_hand):.2f}" if split.miller else "no C_c"])
    lines += _table(["Corner", "Load", "Signed off (dB)", "Full (dB)", "Reference path (dB / deg)",
                     "Rest (dB / deg)", "Sum (dB)", "Sum error"], rows)
    lines += _table(["Corner", "Load", "tau by hand (us)", "tau simulated (us)", "Gain to output",
                     "Reference by hand (dB)", "Pair gm (uS)", "Rest by hand (dB)"], checks)
    found = worst(splits)
    lines += [f"Worst: {db(found.full):.2f} dB at {found.corner}, {found.load}.", ""]
    problems = [line for split in splits for line in split.problems()]
    lines += [f"- {line}" for line in problems] or ["Every check of the split holds.", ""]
    return "\n".join(lines)


def _number(value: float) -> str:
    return f"{value:.4g}"


def attempt_table(found: Attempt) -> list[str]:
    rows = [[verdict.row.name, verdict.row.cell, verdict.row.limit(), _number(verdict.value), _at(verdict.figure),
             f"{verdict.distance:+.4g} {verdict.row.unit}".rstrip(), f"{verdict.margin:+.1%}",
             "yes" if verdict.met else "no"]
            for verdict in found.verdicts + [found.psrr]]
    return _table(["Row", "Cell", "Limit", "Least margin at", "Point", "Margin", "Margin (%)", "Met"], rows)


def search_table(rows: list[str], tried: list[tuple[float, dict[str, float]]]) -> list[str]:
    return _table(["Added (pF)", *[f"{name} (us)" for name in rows]],
                  [[f"{value * 1e12:.4g}", *[f"{slowest[name]:.4g}" for name in rows]] for value, slowest in tried])


def psrr_table(found: Attempt) -> list[str]:
    splits = {(split.corner, split.load): split for split in found.splits}
    rows = []
    for figure in found.figures:
        if figure.bench != found.psrr.row.bench:
            continue
        split = splits.get((figure.corner, figure.load))
        rows.append([figure.corner, figure.load or "", f"{figure.values[found.psrr.row.figure]:.2f}",
                     f"{db(split.reference):.2f} / {degrees(split.reference):.0f}" if split else "not split",
                     f"{db(split.rest):.2f} / {degrees(split.rest):.0f}" if split else "not split"])
    return _table(["Corner", "Load", "PSRR (dB)", "Reference path (dB / deg)", "Rest (dB / deg)"], rows)


def emulation_report(study: Study, netlist: str, trim_netlist: str, command: str) -> str:
    lines = [f".. generated by sibrailsizer ({command}), do not edit", "",
             f"Emulations on {netlist} and {trim_netlist}", ""]
    rows = []
    for found in study.attempts:
        least = found.least
        rows.append([label(found.change), f"{found.change.area():.0f}",
                     f"{found.psrr.value:.2f} ({_at(found.psrr.figure)})",
                     f"{least.row.name} {least.distance:+.4g} {least.row.unit} ({least.margin:+.1%})",
                     "yes" if all(verdict.met for verdict in found.verdicts) else "no",
                     "yes" if found.meets else "no", "yes" if found.adoptable else "no"])
    lines += _table(["Attempt", "Added area (um2)", "Worst PSRR (dB)", "Least binding margin", "Binding rows met",
                     "Meets -20 dB with every row", f"Also {ADOPTION_MARGIN:.0%} least margin"], rows)

    for name, found in study.sweeps.items():
        title = f"Sweep of {name} with the PSRR row alone"
        lines += [title, "-" * len(title), ""]
        lines += _table(["Change", "Worst PSRR (dB)", "Point"],
                        [[label(change), f"{verdict.value:.2f}", _at(verdict.figure)] for change, verdict in found])

    for found in study.attempts:
        name = label(found.change)
        lines += [name, "-" * len(name), ""]
        if found.search:
            value, tried = found.search
            names = list(tried[0][1])
            lines += [f"Settling search at {SLOW_CORNER}: {value * 1e12:.4g} pF is the largest value tried that meets "
                      f"{' and '.join(names)}, with the slowest point of each row.", ""]
            lines += search_table(names, tried)
        lines += attempt_table(found) + psrr_table(found)

    lines += ["Rows left out", "-------------", ""]
    lines += [f"- {row.name}: {reason}" for row, reason in study.left] + [""]
    lines += [f"- {line}" for line in study.problems] or ["The signed-off netlists repeat signoff's figures and every "
                                                          "split adds up.", ""]
    return "\n".join(lines)
