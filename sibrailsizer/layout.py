"""Floorplan and wiring of sib_ldo and sib_ldo_trim, drawn with klayout.db.

C_out sits in the lower left, with C_ref and the resistor array in a column beside it. A channel of met3
tracks, one for each net, runs across the block above them. R_b, R_z, the matched pair, the mirror, the
pass device and C_c sit above the channel. Blocks below the channel reach its tracks by met2 (devices)
or met4 (capacitors) columns running up, blocks above it by columns running down. sib_ldo_trim has the
same core without R_b, and its DAC lies over the core with a channel of its own: C_ff right of C_c, the
string array and the tree's first level below that channel, the upper levels and the inverters above it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import matched, trim
from . import primitives as draw
from .design import Capacitor, Design
from .netlist import PORTS, TRIM_PORTS, dac_dummies, ladder_nets, tap, tree_node, tree_switches, trim_cell

TRACK_WIDTH = 0.8
TRACK_PITCH = 1.6
TRACK_NETS = ("VSS", "VDD_1V2", "LPI", "REF_1V2", "VS", "VGSO", "VMIL", "VDD_1V8", "VBP")
GAP = 3.0

# switches and inverters of the trim DAC sit closer than other devices in one ring
DAC_GAP = 0.6

# the DAC's nets carry at most the string's few uA, so its channel's tracks are narrower
DAC_PITCH = 0.8
DAC_WIDTH = 0.4

# between the DAC's blocks below its channel and the core under them
DAC_CLEARANCE = 2.0


def dac_tracks() -> tuple[str, ...]:
    """Tracks of the DAC's own channel from the bottom: the taps, which only the blocks below it reach, the nets
    that both sides reach, those of the upper levels above it, and LPI at the top, next to the last level."""
    level = lambda number: tuple(tree_node(number, index) for index in range(trim.CODES >> number))
    lines = lambda bits: tuple(f"CODE{bit}{side}" for bit in bits for side in ("", "_B"))
    return (tuple(tap(code) for code in range(1, trim.CODES)) + level(1) + lines([0]) + ("SENSE", "VSS", "VDD_1V8")
            + lines(range(1, trim.BITS)) + level(2) + level(3) + ("LPI",))


class LayoutError(RuntimeError):
    """A floorplan whose wiring would short or break a rule."""


@dataclass
class Channel:
    canvas: draw.Canvas
    left: float
    right: float
    bottom: float
    nets: tuple = TRACK_NETS
    ports: tuple = PORTS
    tracks: dict = field(default_factory=dict)
    boxes: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)
    landings: dict = field(default_factory=dict)
    plates: list = field(default_factory=list)
    pitch: float = TRACK_PITCH
    width: float = TRACK_WIDTH
    blocks: list = field(default_factory=list)  # outlines of the blocks whose columns reach the channel

    def __post_init__(self):
        for index, net in enumerate(self.nets):
            self.tracks[net] = self.bottom + self.pitch / 2 + index * self.pitch

    def finish(self) -> None:
        """Draw each track, the ports across the block and the inner nets only as far as their columns."""
        for net, centre in self.tracks.items():
            if net in self.ports:
                left, right = self.left, self.right
            elif net in self.landings:
                left, right = min(self.landings[net]) - 0.5, max(self.landings[net]) + 0.5
            else:
                continue
            self.boxes[net] = self.canvas.box("met3", left, centre - self.width / 2, right, centre + self.width / 2)

    @property
    def top(self) -> float:
        return self.bottom + self.pitch * len(self.nets)

    def met2(self, net: str, x: float, y: float) -> None:
        """A met2 column from a via1 pad at (x, y) to the net's track, from below or above."""
        track = self.tracks[net]
        low, high = sorted((y, track))
        low, high = low - 0.2, high + 0.2
        landed = False
        for other_net, other_x, other_low, other_high in self.columns:
            if other_low > high or other_high < low or abs(other_x - x) >= 0.5:
                continue
            if other_net != net or abs(other_x - x) >= 0.3:
                raise LayoutError(f"met2 column of {net} at x = {x:.3f} runs into one of {other_net} at {other_x:.3f}")
            if other_low <= track <= other_high and min(abs(other_low + 0.2 - track), abs(other_high - 0.2 - track)) < 1e-6:
                landed = True
        self.columns.append((net, x, low, high))
        self.landings.setdefault(net, []).append(x)
        self.canvas.box("met2", x - 0.15, low + 0.04, x + 0.15, high - 0.04)
        if not landed:
            draw.via2(self.canvas, x, track)

    def met4(self, net: str, x: float, y: float) -> None:
        """A met4 column from a capacitor's plate or bar at (x, y) to the net's track, from below or above."""
        track = self.tracks[net]
        low, high = (y, track + 0.3) if y < track else (track - 0.3, y)
        for other_net, other_x, other_low, other_high in self.plates:
            if other_net != net and other_low <= high and low <= other_high and abs(other_x - x) < 0.9:
                raise LayoutError(f"met4 column of {net} at x = {x:.3f} runs into one of {other_net} at {other_x:.3f}")
        self.plates.append((net, x, low, high))
        self.canvas.box("met4", x - 0.3, low, x + 0.3, high)
        draw.via3(self.canvas, x, track)
        self.landings.setdefault(net, []).append(x)


def split(capacitor: Capacitor) -> tuple[int, int]:
    """Columns and rows of a capacitor's units, as square as they go, never wider than tall."""
    columns = math.floor(math.sqrt(capacitor.units))
    while capacitor.units % columns:
        columns -= 1
    return columns, capacitor.units // columns


# resistor array

def ladder_order(design: Design) -> str:
    """Kinds of the array's stripes from left to right: D dummy, L lower ladder, U upper ladder, T tail.

    Each half holds half of the lower and half of the upper stripes, the upper ones spread evenly, and the
    right half mirrors the left about the tail, so both parts of the ladder have their centroid at the
    array's centre.
    """
    lower = design.ladder_tap * design.ladder_unit.stripes
    upper = (design.ladder_units - design.ladder_tap) * design.ladder_unit.stripes
    if lower % 2 or upper % 2:
        raise LayoutError(f"{design.name}: {lower} lower and {upper} upper ladder stripes can't sit symmetrically, "
                          "both counts must be even")
    half, spread = (lower + upper) // 2, upper // 2
    side = "".join("U" if (index + 1) * spread // half > index * spread // half else "L" for index in range(half))
    return "D" + side + "T" * design.tail.stripes + side[::-1] + "D"


def _chain(length: float, nets: list[str]) -> list[draw.Stripe]:
    """Stripes in series through nets, each joined to the next at the other end from the last join."""
    return [draw.Stripe(length, nets[index], nets[index + 1]) if index % 2 == 0
            else draw.Stripe(length, nets[index + 1], nets[index]) for index in range(len(nets) - 1)]


def resistor_stripes(design: Design) -> list[draw.Stripe]:
    """The ladder and the tail in ladder_order, each chain taken left to right."""
    nets = ladder_nets(design)
    lower = design.ladder_tap * design.ladder_unit.stripes
    length = design.ladder_unit.length
    chains = {"L": iter(_chain(length, nets[:lower + 1])), "U": iter(_chain(length, nets[lower:])),
              "T": iter(_chain(design.tail.length,
                               ["VSS"] + [f"TAIL_{index}" for index in range(1, design.tail.stripes)] + ["VS"]))}
    return [draw.Stripe(length, "VSS", "VSS") if kind == "D" else next(chains[kind]) for kind in ladder_order(design)]


def _series(prefix: str, length: float, stripes: int, low: str, high: str) -> list[draw.Stripe]:
    return _chain(length, [low] + [f"{prefix}_{index}" for index in range(1, stripes)] + [high])


# placement helpers

def _extent(drawing) -> db.DBox:
    """Outline of what drawing(canvas) draws, found on a scratch layout."""
    canvas = _scratch()
    drawing(canvas)
    return canvas.cell.dbbox()


def _turned(canvas: draw.Canvas, stripes: list[draw.Stripe], left: float, bottom: float):
    """A row of stripes turned to lie along x with its outline's lower left at (left, bottom)."""
    extent = _extent(lambda scratch: draw.stripe_array(
        draw.Canvas(scratch.layout, scratch.cell, db.DCplxTrans(1.0, 270.0, False, 0.0, 0.0)), 0.0, 0.0, stripes,
        exits=False))
    trans = db.DCplxTrans(1.0, 270.0, False, left - extent.left, bottom - extent.bottom)
    turned = draw.Canvas(canvas.layout, canvas.cell, trans)
    array = draw.stripe_array(turned, 0.0, 0.0, stripes, exits=False)
    exits = []
    for net, head_x, head_y, _ in array.heads:
        if net.startswith(draw.ROUTED):
            continue
        draw.via1(canvas, head_x, head_y)
        exits.append((net, head_x, head_y))
    exits.append(("VSS", *draw.ring_tie(turned, array.ring, array.ring.left - array.ring.width / 2)))
    return exits, extent.moved(db.DVector(left - extent.left, bottom - extent.bottom))


def _mos_block(canvas: draw.Canvas, x: float, y: float, devices: list, kind: str, gap: float = 2.3):
    """Devices side by side in one guard ring; returns the exits, the ring tie last, and the outline."""
    exits = []
    outlines = []
    cursor = x
    for transistor, drain, gate, source in devices:
        width = transistor.finger_width
        device = draw.mos(canvas, cursor + 0.96, y, kind, width, transistor.length, transistor.fingers,
                          lvt=transistor.device.endswith("_lvt"))
        placed = [(gate, device.gate), (drain, device.drain)] + [(source, point) for point in device.sources]
        exits += [(net, *_placed(canvas, point)) for net, point in placed]
        outlines.append(device.box)
        cursor = device.box.right + gap
    outline = outlines[0]
    for item in outlines[1:]:
        outline = outline + item
    ring = draw.guard_ring(canvas, outline.left - 0.3, outline.bottom - 0.3, outline.right + 0.3, outline.top + 0.3,
                           well=kind == "p")
    tie = draw.ring_tie(canvas, ring, ring.left - ring.width / 2)
    bound = canvas.trans * db.DBox(ring.left - ring.width - 0.3, ring.bottom - ring.width - 0.3,
                                   ring.right + ring.width + 0.3, ring.top + ring.width + 0.3)
    return exits + [("VSS" if kind == "n" else "VDD_1V8", *tie)], bound


def _placed(canvas: draw.Canvas, point: tuple[float, float]) -> tuple[float, float]:
    moved = canvas.point(*point)
    return moved.x, moved.y


def _matched(canvas, x, y, kind, transistor, drains, gates, source, ring_net):
    block = matched.interdigitated(canvas, x, y, kind, transistor.finger_width, transistor.length,
                                   matched.pattern(transistor.fingers), drains, gates, source, ring_net)
    return block.exits + [(ring_net, *block.tie)], block.bound


def _clear_of(channel: Channel, block, start: float, step: float = 0.5, tries: int = 400) -> float:
    """The least x from start, in steps, at which the block's columns run into none already placed."""
    exits, _ = block(_scratch(), start)
    for index in range(tries):
        shift = index * step
        if all(_column_free(channel, net, x + shift, y) for net, x, y in exits):
            return start + shift
    raise LayoutError(f"no place within {tries * step:g} um of x = {start:g} clears the columns already placed")


def _column_free(channel: Channel, net: str, x: float, y: float) -> bool:
    low, high = sorted((y, channel.tracks[net]))
    return not any((other_net != net or abs(other_x - x) >= 0.3) and abs(other_x - x) < 0.5
                   and other_low <= high + 0.2 and low - 0.2 <= other_high
                   for other_net, other_x, other_low, other_high in channel.columns)


def _scratch() -> draw.Canvas:
    scratch = db.Layout()
    scratch.dbu = 0.001
    return draw.Canvas(scratch, scratch.create_cell("scratch"))


def _flipped_array(layout: db.Layout, top: db.Cell, capacitor: Capacitor, left: float, bottom: float):
    """A capacitor's units upside down, so that its columns start from the bars at the bottom."""
    columns, rows = split(capacitor)
    extent = _extent(lambda canvas: draw.mim_array(canvas, 0.0, 0.0, capacitor.width, capacitor.length, columns, rows))
    flipped = draw.Canvas(layout, top, db.DCplxTrans(1.0, 0.0, True, left - extent.left, bottom + extent.top))
    array = draw.mim_array(flipped, 0.0, 0.0, capacitor.width, capacitor.length, columns, rows)
    starts = [flipped.point(x, y) for x, y in array.top]
    strip = flipped.point(*array.bottom)
    return [(point.x, point.y) for point in starts], (strip.x, strip.y), flipped.trans * array.box


def _upright_array(canvas: draw.Canvas, capacitor: Capacitor, left: float, bottom: float):
    """A capacitor's units upright, so that its columns start from the bars at the top, with its outline's lower
    left at (left, bottom)."""
    columns, rows = split(capacitor)
    drawing = lambda canvas, x, y: draw.mim_array(canvas, x, y, capacitor.width, capacitor.length, columns, rows)
    extent = drawing(_scratch(), 0.0, 0.0).box
    array = drawing(canvas, left - extent.left, bottom - extent.bottom)
    return array.top, array.bottom, array.box


# the trim DAC

def switches(design: Design) -> list:
    """The tree's switches as (transistor, drain, gate, source), from the level next to LPI to the taps."""
    return [(design.trim.switch, drain, gate, source) for _, drain, gate, source in reversed(tree_switches())]


def dac_stripes(design: Design) -> list[draw.Stripe]:
    """The DAC array from left to right: a dummy, the bottom stripes up to TAP_15, the segments up to SENSE and
    a dummy, each chain joined to the next stripe at the other end from its last join."""
    drawn = trim.string(design)
    bottom = [(drawn.bottom.length, drawn.bottom.width)] * drawn.bottom.stripes
    segments = [(segment.length, segment.width) for segment in reversed(drawn.segments)]
    nets = (["VSS"] + [f"DAC_BOTTOM_{index}" for index in range(1, drawn.bottom.stripes)]
            + [tap(code) for code in reversed(range(trim.CODES))])
    chain = []
    for index, (length, width) in enumerate(bottom + segments):
        low, high = nets[index], nets[index + 1]
        chain.append(draw.Stripe(length, low, high, width) if index % 2 == 0 else draw.Stripe(length, high, low, width))
    (left, _), (right, _) = dac_dummies(design)
    return ([draw.Stripe(left.length, "VSS", "VSS", left.width)] + chain
            + [draw.Stripe(right.length, "VSS", "VSS", right.width)])


def _string_array(canvas: draw.Canvas, stripes: list[draw.Stripe]) -> list:
    array = draw.stripe_array(canvas, 0.0, 0.0, stripes)
    return array.exits + [("VSS", *draw.ring_tie(canvas, array.ring, array.ring.left - array.ring.width / 2))]


def _facing_up(layout: db.Layout, top: db.Cell, drawing, left: float, bottom: float):
    """What drawing(canvas) draws, mirrored in y so that its exits face up, with its outline's lower left at
    (left, bottom); returns the exits and the outline."""
    extent = _extent(drawing)
    flipped = draw.Canvas(layout, top, db.DCplxTrans(1.0, 0.0, True, left - extent.left, bottom + extent.top))
    return drawing(flipped), db.DBox(left, bottom, left + extent.width(), bottom + extent.height())


def _dac_block(layout: db.Layout, top: db.Cell, canvas: draw.Canvas, core: Channel, design: Design,
               outlines: list, feedback: list) -> Channel:
    """The trim DAC over the core: C_ff upright right of C_c, where the core is lowest, then the string array and
    the tree's first level below a channel of its own, and the upper levels and the inverters above it. LPI rises
    from the pair's gate exits, C_ff's columns rise to LPI's and SENSE's tracks."""
    dac = design.trim
    leaves = [item for item in switches(design) if item[3] == "SENSE" or item[3].startswith("TAP_")]
    upper = [item for item in switches(design) if item not in leaves]
    outlines = list(outlines)

    def floor(left: float, right: float) -> float:
        below = [box.top for box in outlines if box.left < right + DAC_CLEARANCE and box.right > left - DAC_CLEARANCE]
        return max(below + [core.top]) + DAC_CLEARANCE

    # C_ff at the right of the core's band, top plate on LPI and bottom plate on SENSE, whatever lies over it
    left = max(box.right for box in outlines) + GAP
    extent = _upright_array(_scratch(), dac.c_ff, 0.0, 0.0)[2]
    feed_forward = _upright_array(canvas, dac.c_ff, left, floor(left, left + extent.width()))
    outlines.append(feed_forward[2])

    # the string array and the first level of the tree, exits up, each as low as the core and C_ff beneath it allow
    stripes = dac_stripes(design)
    drawings = [lambda scratch: _string_array(scratch, stripes),
                lambda scratch: _mos_block(scratch, 0.0, 0.0, leaves, "p", gap=DAC_GAP)[0]]
    places = []
    left = max(x for x, _ in feedback) + 1.0
    for drawing in drawings:
        extent = _extent(drawing)
        places.append((left, floor(left, left + extent.width())))
        left += extent.width() + DAC_CLEARANCE
    bottom = max(y + _extent(drawing).height() for drawing, (_, y) in zip(drawings, places)) + 1.0

    channel = Channel(canvas, core.left, core.right, bottom, dac_tracks(), tuple(f"CODE{bit}" for bit in
                      reversed(range(trim.BITS))) + ("SENSE",), pitch=DAC_PITCH, width=DAC_WIDTH)
    for x, y in feedback:
        channel.met2("LPI", x, y)

    # the DAC's supplies rise on met4 at the left edge from the core's tracks
    for index, net in enumerate(("VSS", "VDD_1V8")):
        x = core.left + 0.3 + index * 1.0
        core.met4(net, x, channel.tracks[net])
        channel.met4(net, x, core.tracks[net])

    for drawing, (x, y) in zip(drawings, places):
        exits, outline = _facing_up(layout, top, drawing, x, y)
        for net, exit_x, exit_y in exits:
            channel.met2(net, exit_x, exit_y)
        channel.blocks.append(outline)
    starts, strip, outline = feed_forward
    channel.blocks.append(outline)
    for start_x, start_y in starts:
        channel.met4("LPI", start_x, start_y)
    channel.met4("SENSE", *strip)

    # the upper levels from LPI on, then the inverters
    row_y = channel.top + 2.0
    cursor = 1.2
    inverters_n = [(dac.inverter_n, f"CODE{bit}_B", f"CODE{bit}", "VSS") for bit in reversed(range(trim.BITS))]
    inverters_p = [(dac.inverter_p, f"CODE{bit}_B", f"CODE{bit}", "VDD_1V8") for bit in reversed(range(trim.BITS))]
    blocks = [
        lambda canvas, x: _mos_block(canvas, x, row_y + 1.6, upper, "p", gap=DAC_GAP),
        lambda canvas, x: _mos_block(canvas, x, row_y + 1.6, inverters_n, "n", gap=DAC_GAP),
        lambda canvas, x: _mos_block(canvas, x, row_y + 1.6, inverters_p, "p", gap=DAC_GAP),
    ]
    for block in blocks:
        cursor = _clear_of(channel, block, cursor)
        exits, bound = block(canvas, cursor)
        for net, exit_x, exit_y in exits:
            channel.met2(net, exit_x, exit_y)
        channel.blocks.append(bound)
        cursor = bound.right + GAP
    return channel


def draw_layout(design: Design, cell: str = "") -> db.Layout:
    return floorplan(design, cell)[0]


def floorplan(design: Design, cell: str = "") -> tuple[db.Layout, list[Channel]]:
    """The drawn cell and its routing channels, the core's first, whose tracks say where each net runs."""
    cell = cell or design.name
    trimmed = cell == trim_cell(design)
    ports = TRIM_PORTS if trimmed else PORTS
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    canvas = draw.Canvas(layout, top)
    base = 3.4

    # C_out in the lower left
    below = []
    x = 1.2
    if design.c_out:
        columns, rows = split(design.c_out)
        drawing = draw.stacked_array if design.c_out.stacked else draw.mim_array
        array = drawing(canvas, x, base, design.c_out.width, design.c_out.length, columns, rows)
        below.append((array, "VDD_1V2", "VSS"))
        x = array.box.right + GAP

    # C_ref with the resistor array above it, heads with exits turned up towards the channel
    columns, rows = split(design.c_ref)
    reference = draw.mim_array(canvas, x + 0.2, base, design.c_ref.width, design.c_ref.length, columns, rows)
    below.append((reference, "REF_1V2", "VSS"))
    stripes = resistor_stripes(design)
    extent = _extent(lambda scratch: draw.stripe_array(scratch, 0.0, 0.0, stripes))
    mirrored = draw.Canvas(layout, top, db.DCplxTrans(1.0, 0.0, True, x - extent.left,
                                                      reference.box.top + 2.5 + extent.top))
    resistors = draw.stripe_array(mirrored, 0.0, 0.0, stripes)
    tops = [array.box.top for array, _, _ in below] + [reference.box.top + 2.5 + extent.height()]
    right = max([array.box.right for array, _, _ in below] + [x + extent.width()])

    # routing channel
    channel = Channel(canvas, 0.6, right, max(tops) + 1.0, TRACK_NETS, tuple(net for net in ports if net in TRACK_NETS))
    for array, top_net, bottom_net in below:
        for start_x, start_y in array.top:
            channel.met4(top_net, start_x, start_y)
        channel.met4(bottom_net, *array.bottom)
    for net, exit_x, exit_y in resistors.exits:
        channel.met2(net, exit_x, exit_y)
    channel.met2("VSS", *draw.ring_tie(mirrored, resistors.ring, resistors.ring.left - resistors.ring.width / 2))
    channel.blocks += [array.box for array, _, _ in below] + [db.DBox(x, reference.box.top + 2.5, x + extent.width(),
                                                                     reference.box.top + 2.5 + extent.height())]

    # R_b and R_z lying along x above the channel, each moved right until its columns clear those placed
    row_y = channel.top + 2.0
    cursor_y = row_y
    band_right = 1.2
    outlines = []
    for part, prefix, low, high in (("r_b", "RB", "VSS", "VDD_1V2"),
                                    ("r_z", "RZ", "VDD_1V2", "VMIL" if design.c_c else "VGSO")):
        resistor = getattr(design, part)
        if resistor is None or (trimmed and part == "r_b"):
            continue
        stripes = _series(prefix, resistor.length, resistor.stripes, low, high)
        row = lambda canvas, x, stripes=stripes, y=cursor_y: _turned(canvas, stripes, x, y)
        exits, outline = row(canvas, _clear_of(channel, row, 1.2))
        for net, exit_x, exit_y in exits:
            channel.met2(net, exit_x, exit_y)
        outlines.append(outline)
        cursor_y = outline.top + 1.0
        band_right = max(band_right, outline.right)

    # pair, mirror and pass device, each moved right until its columns clear those already placed, and in
    # sib_ldo_trim LPI leaves the pair upwards for the DAC
    mos_y = cursor_y + 2.0
    blocks = [
        lambda canvas, x: _matched(canvas, x, mos_y, "n", design.pair, {"A": "VBP", "B": "VGSO"},
                                   {"A": "LPI", "B": "REF_1V2"}, "VS", "VSS"),
        lambda canvas, x: _matched(canvas, x, mos_y, "p", design.mirror, {"A": "VBP", "B": "VGSO"},
                                   {"A": "VBP", "B": "VBP"}, "VDD_1V8", "VDD_1V8"),
        lambda canvas, x: _mos_block(canvas, x, mos_y + 1.6, [(design.pass_device, "VDD_1V2", "VGSO", "VDD_1V8")],
                                     "p"),
    ]
    cursor = 1.2
    feedback = []
    for block in blocks:
        cursor = _clear_of(channel, block, cursor)
        exits, bound = block(canvas, cursor)
        for net, exit_x, exit_y in exits:
            if trimmed and net == "LPI":
                feedback.append((exit_x, exit_y))
            else:
                channel.met2(net, exit_x, exit_y)
        outlines.append(bound)
        cursor = bound.right + GAP
        band_right = max(band_right, bound.right)

    # C_c and the gate capacitor upside down at the right of the band
    compensation = "VMIL" if design.r_z else "VDD_1V2"
    cursor = band_right + GAP
    for capacitor, top_net, bottom_net in ((design.c_c, compensation, "VGSO"), (design.c_gate, "VGSO", "VDD_1V8")):
        if capacitor is None:
            continue
        starts, strip, outline = _flipped_array(layout, top, capacitor, cursor, row_y)
        for start_x, start_y in starts:
            channel.met4(top_net, start_x, start_y)
        channel.met4(bottom_net, *strip)
        outlines.append(outline)
        cursor = outline.right + GAP
    channel.blocks += outlines
    channels = [channel]
    if trimmed:
        channels.append(_dac_block(layout, top, canvas, channel, design, outlines, feedback))

    # ports, on their tracks across the block
    region = db.Region()
    for name in ("met4", "met2", "met1", "nwell", "tap", "poly"):
        region += db.Region(top.begin_shapes_rec(layout.layer(*draw.LAYERS[name])))
    for item in channels:
        item.right = max(channel.right, region.bbox().to_dtype(layout.dbu).right)
        item.finish()
    for net in ports:
        canvas.pin("met3", net, next(item.boxes[net] for item in channels if net in item.ports))

    region += db.Region(top.begin_shapes_rec(layout.layer(*draw.LAYERS["met3"])))
    extent = region.bbox().to_dtype(layout.dbu)
    boundary = db.DBox(0.0, 0.0, draw.snap(extent.right + 1.0), draw.snap(extent.top + 1.0))
    canvas.box("boundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    return layout, channels


def write(design: Design, path: str, cell: str = "") -> db.Layout:
    layout = draw_layout(design, cell)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    return layout
