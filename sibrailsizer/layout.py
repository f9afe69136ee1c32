"""Floorplan and wiring of sib_ldo, drawn with klayout.db.

Capacitors sit in the bottom row, R_b above them, then a channel of met3 tracks, one for each
net, and the resistor array, the pair and the PMOS devices on top. Devices reach the tracks with
met2 columns from above, capacitors with met4 columns from below.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import primitives as draw
from .design import Capacitor, Design
from .netlist import PORTS, ladder_nets

TRACK_WIDTH = 0.8
TRACK_PITCH = 1.6
TRACK_NETS = ("VSS", "VDD_1V8", "VDD_1V2", "LPI", "REF_1V2", "VS", "VBP", "VGSO", "VMIL")
GAP = 3.0


class LayoutError(RuntimeError):
    """A floorplan whose wiring would short or break a rule."""


@dataclass
class Channel:
    canvas: draw.Canvas
    left: float
    right: float
    bottom: float
    tracks: dict = field(default_factory=dict)
    boxes: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)
    landings: dict = field(default_factory=dict)
    plates: list = field(default_factory=list)

    def __post_init__(self):
        for index, net in enumerate(TRACK_NETS):
            self.tracks[net] = self.bottom + TRACK_PITCH / 2 + index * TRACK_PITCH

    def finish(self) -> None:
        """Draw each track, the ports across the block and the inner nets only as far as their columns."""
        for net, centre in self.tracks.items():
            if net in PORTS:
                left, right = self.left, self.right
            elif net in self.landings:
                left, right = min(self.landings[net]) - 0.5, max(self.landings[net]) + 0.5
            else:
                continue
            self.boxes[net] = self.canvas.box("met3", left, centre - TRACK_WIDTH / 2, right, centre + TRACK_WIDTH / 2)

    @property
    def top(self) -> float:
        return self.bottom + TRACK_PITCH * len(TRACK_NETS)

    def met2(self, net: str, x: float, y: float) -> None:
        """A met2 column from a via1 pad at (x, y) to the net's track."""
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
        """A met4 column from a capacitor's plate or bar at (x, y) up to the net's track."""
        track = self.tracks[net]
        for other_net, other_x, other_low, other_high in self.plates:
            if other_net != net and other_low <= track + 0.3 and y <= other_high and abs(other_x - x) < 0.9:
                raise LayoutError(f"met4 column of {net} at x = {x:.3f} runs into one of {other_net} at {other_x:.3f}")
        self.plates.append((net, x, y, track + 0.3))
        self.canvas.box("met4", x - 0.3, y, x + 0.3, track + 0.3)
        draw.via3(self.canvas, x, track)
        self.landings.setdefault(net, []).append(x)


def split(capacitor: Capacitor) -> tuple[int, int]:
    """Columns and rows of a capacitor's units, as square as they go, never wider than tall."""
    columns = math.floor(math.sqrt(capacitor.units))
    while capacitor.units % columns:
        columns -= 1
    return columns, capacitor.units // columns


def resistor_stripes(design: Design) -> list[draw.Stripe]:
    """Dummy, ladder, tail, R_z and dummy, left to right."""
    unit = design.ladder_unit
    stripes = [draw.Stripe(unit.length, "VSS", "VSS")]
    nets = ladder_nets(design)
    for index in range(len(nets) - 1):
        low, high = nets[index], nets[index + 1]
        stripes.append(draw.Stripe(unit.length, low, high) if index % 2 == 0 else draw.Stripe(unit.length, high, low))
    tail = ["VSS"] + [f"TAIL_{index}" for index in range(1, design.tail.stripes)] + ["VS"]
    for index in range(design.tail.stripes):
        low, high = tail[index], tail[index + 1]
        stripes.append(draw.Stripe(design.tail.length, low, high) if index % 2 == 0
                       else draw.Stripe(design.tail.length, high, low))
    if design.r_z:
        top = "VMIL" if design.c_c else "VGSO"
        nets = ["VDD_1V2"] + [f"RZ_{index}" for index in range(1, design.r_z.stripes)] + [top]
        for index in range(design.r_z.stripes):
            low, high = nets[index], nets[index + 1]
            stripes.append(draw.Stripe(design.r_z.length, low, high) if index % 2 == 0
                           else draw.Stripe(design.r_z.length, high, low))
    stripes.append(draw.Stripe(unit.length, "VSS", "VSS"))
    return stripes


def _mos_block(canvas: draw.Canvas, x: float, y: float, devices: list, kind: str):
    """Devices side by side in one guard ring; returns the exits, the ring tie and the outline."""
    exits = []
    outlines = []
    cursor = x
    for transistor, drain, gate, source in devices:
        width = transistor.finger_width
        device = draw.mos(canvas, cursor + 0.96, y, kind, width, transistor.length, transistor.fingers)
        exits += [(gate, *device.gate), (drain, *device.drain), (source, *device.source)]
        outlines.append(device.box)
        cursor = device.box.right + 2.3
    outline = outlines[0]
    for item in outlines[1:]:
        outline = outline + item
    ring = draw.guard_ring(canvas, outline.left - 0.3, outline.bottom - 0.3, outline.right + 0.3, outline.top + 0.3,
                           well=kind == "p")
    tie = draw.ring_tie(canvas, ring, ring.left - ring.width / 2)
    bound = db.DBox(ring.left - ring.width - 0.3, ring.bottom - ring.width - 0.3, ring.right + ring.width + 0.3,
                    ring.top + ring.width + 0.3)
    return exits, tie, bound


def draw_layout(design: Design) -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(design.name)
    canvas = draw.Canvas(layout, top)

    # capacitor row
    caps = []
    x = 1.2
    base = 3.4
    # C_c first, under R_z and the pair, to keep VMIL and VGSO short
    compensation = "VMIL" if design.r_z else "VDD_1V2"
    for capacitor, top_net, bottom_net in ((design.c_c, compensation, "VGSO"), (design.c_out, "VDD_1V2", "VSS"),
                                           (design.c_ref, "REF_1V2", "VSS"), (design.c_gate, "VGSO", "VDD_1V8")):
        if capacitor is None:
            continue
        columns, rows = split(capacitor)
        array = draw.mim_array(canvas, x, base, capacitor.width, capacitor.length, columns, rows)
        caps.append((array, top_net, bottom_net))
        x = array.box.right + GAP
    caps_top = max(array.box.top for array, _, _ in caps)
    right = x - GAP + 1.0

    # R_b, lying along the row
    y = caps_top + 2.5
    rb_exits = []
    if design.r_b:
        length = design.r_b.length
        turned = draw.Canvas(layout, top, db.DCplxTrans(1.0, 270.0, False, 1.2 + 1.0 + draw.HEAD, y + 1.5))
        nets = ["VSS"] + [f"RB_{index}" for index in range(1, design.r_b.stripes)] + ["VDD_1V2"]
        stripes = [draw.Stripe(length, nets[index], nets[index + 1]) if index % 2 == 0
                   else draw.Stripe(length, nets[index + 1], nets[index]) for index in range(design.r_b.stripes)]
        array = draw.stripe_array(turned, 0.0, 0.0, stripes, exits=False)
        for net, head_x, head_y, _ in array.heads:
            if net.startswith("RB_"):
                continue
            draw.via1(canvas, head_x, head_y)
            rb_exits.append((net, head_x, head_y))
        rb_exits.append(("VSS", *draw.ring_tie(turned, array.ring, array.ring.left - array.ring.width / 2)))
        right = max(right, 1.2 + 1.0 + 2 * draw.HEAD + length + 2.0)
        y += 3.5

    # routing channel
    channel = Channel(canvas, 0.6, right - 0.6, y + 1.0)
    for array, top_net, bottom_net in caps:
        for start_x, start_y in array.top:
            channel.met4(top_net, start_x, start_y)
        channel.met4(bottom_net, *array.bottom)
    for net, head_x, head_y in rb_exits:
        channel.met2(net, head_x, head_y)

    # device row
    row_y = channel.top + 2.0
    stripes = resistor_stripes(design)
    resistors = draw.stripe_array(canvas, 2.5, row_y + 1.5 + draw.HEAD, stripes)
    for net, exit_x, exit_y in resistors.exits:
        channel.met2(net, exit_x, exit_y)
    channel.met2("VSS", *draw.ring_tie(canvas, resistors.ring, resistors.ring.left - resistors.ring.width / 2))
    cursor = resistors.ring.right + resistors.ring.width + GAP

    pair = [(design.pair, "VBP", "LPI", "VS"), (design.pair, "VGSO", "REF_1V2", "VS")]
    exits, tie, bound = _mos_block(canvas, cursor, row_y + 1.6, pair, "n")
    for net, exit_x, exit_y in exits:
        channel.met2(net, exit_x, exit_y)
    channel.met2("VSS", *tie)
    cursor = bound.right + GAP

    pmos = [(design.mirror, "VBP", "VBP", "VDD_1V8"), (design.mirror, "VGSO", "VBP", "VDD_1V8"),
            (design.pass_device, "VDD_1V2", "VGSO", "VDD_1V8")]
    exits, tie, bound = _mos_block(canvas, cursor, row_y + 1.6, pmos, "p")
    for net, exit_x, exit_y in exits:
        channel.met2(net, exit_x, exit_y)
    channel.met2("VDD_1V8", *tie)

    # ports, on their tracks
    channel.finish()
    for net in PORTS:
        canvas.pin("met3", net, channel.boxes[net])

    region = db.Region(top.begin_shapes_rec(layout.layer(*draw.LAYERS["met3"])))
    for name in ("met4", "met2", "met1", "nwell", "tap", "poly"):
        region += db.Region(top.begin_shapes_rec(layout.layer(*draw.LAYERS[name])))
    extent = region.bbox().to_dtype(layout.dbu)
    boundary = db.DBox(0.0, 0.0, draw.snap(extent.right + 1.0), draw.snap(extent.top + 1.0))
    canvas.box("boundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    return layout


def write(design: Design, path: str) -> db.Layout:
    layout = draw_layout(design)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    return layout
