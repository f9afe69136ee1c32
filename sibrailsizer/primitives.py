"""Drawn primitives of sky130A: res_high_po stripes, MIM units, MOS fingers, taps and vias.

Sizes are in um. Rules follow the kit's drawing of each device by Magic's own generator.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "lvtn": (125, 44), "boundary": (235, 4), "via4": (71, 44), "met5": (72, 20), "cap2m": (97, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 0.005


def snap(value: float) -> float:
    return round(value / GRID) * GRID


class Canvas:
    """A cell to draw boxes in um, through an optional placement."""

    def __init__(self, layout: db.Layout, cell: db.Cell, trans: db.DCplxTrans | None = None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DCplxTrans()
        self.indexes = {}

    def layer(self, name: str, table=LAYERS) -> int:
        key = table[name]
        if key not in self.indexes:
            self.indexes[key] = self.layout.layer(*key)
        return self.indexes[key]

    def box(self, layer: str, left: float, bottom: float, right: float, top: float) -> db.DBox:
        shape = db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
        self.cell.shapes(self.layer(layer)).insert(self.trans * shape)
        return self.trans * shape

    def point(self, x: float, y: float) -> db.DPoint:
        return self.trans * db.DPoint(x, y)

    def pin(self, layer: str, text: str, box: db.DBox) -> None:
        self.cell.shapes(self.layer(layer, PINS)).insert(box)
        self.cell.shapes(self.layer(layer, PINS)).insert(db.DText(text, db.DTrans(box.center())))
        self.cell.shapes(self.layer(layer, LABELS)).insert(db.DText(text, db.DTrans(box.center())))


def row(count: int, size: float, pitch: float, length: float, margin: float) -> list[float]:
    """Starts of as many cuts as fit in length with the margin at both ends, centred."""
    fit = max(1, int(math.floor((length - 2 * margin - size) / pitch + 1e-9)) + 1)
    fit = min(fit, count) if count else fit
    span = size + (fit - 1) * pitch

    # one snapped start, so that a start half a grid step off can't round both ways along the row
    first = snap((length - span) / 2)
    return [snap(first + index * pitch) for index in range(fit)]


def cuts(canvas: Canvas, layer: str, size: float, pitch: float, left: float, bottom: float, right: float, top: float,
         margin_x: float, margin_y: float) -> None:
    for x in row(0, size, pitch, right - left, margin_x):
        for y in row(0, size, pitch, top - bottom, margin_y):
            canvas.box(layer, left + x, bottom + y, left + x + size, bottom + y + size)


# vias and stacks

def via1(canvas: Canvas, x: float, y: float) -> None:
    """via1 centred at x, y with met1 and met2 pads."""
    canvas.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    canvas.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(canvas: Canvas, x: float, y: float) -> None:
    canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met2", x - 0.15, y - 0.19, x + 0.15, y + 0.19)
    canvas.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(canvas: Canvas, x: float, y: float) -> None:
    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# taps and guard rings

@dataclass
class Ring:
    left: float
    bottom: float
    right: float
    top: float
    width: float = 0.29


def guard_ring(canvas: Canvas, left: float, bottom: float, right: float, top: float, well: bool) -> Ring:
    """Tap ring whose inner edge is the given box: p-tap in the substrate, or n-tap in an n-well."""
    width = 0.29
    sides = [
        (left - width, bottom - width, right + width, bottom),
        (left - width, top, right + width, top + width),
        (left - width, bottom, left, top),
        (right, bottom, right + width, top),
    ]
    for side in sides:
        canvas.box("tap", *side)
        canvas.box("li", *side)
    for x in row(0, 0.17, 0.34, right - left + 2 * width, 0.2):
        for y in (bottom - width + 0.06, top + 0.06):
            canvas.box("licon", left - width + x, y, left - width + x + 0.17, y + 0.17)
    for y in row(0, 0.17, 0.34, top - bottom, 0.2):
        for x in (left - width + 0.06, right + 0.06):
            canvas.box("licon", x, bottom + y, x + 0.17, bottom + y + 0.17)
    implant = "nsdm" if well else "psdm"
    canvas.box(implant, left - width - 0.125, bottom - width - 0.125, right + width + 0.125, bottom + 0.125)
    canvas.box(implant, left - width - 0.125, top - 0.125, right + width + 0.125, top + width + 0.125)
    canvas.box(implant, left - width - 0.125, bottom, left + 0.125, top)
    canvas.box(implant, right - 0.125, bottom, right + width + 0.125, top)
    if well:
        canvas.box("nwell", left - width - 0.18, bottom - width - 0.18, right + width + 0.18, top + width + 0.18)
    return Ring(left, bottom, right, top, width)


def ring_tie(canvas: Canvas, ring: Ring, x: float) -> tuple[float, float]:
    """mcon and via1 on the ring's lower side at x; returns the via's centre."""
    y = ring.bottom - ring.width / 2
    canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("met1", x - 0.175, y - 0.175, x + 0.175, y + 0.175)
    via1(canvas, x, y)
    point = canvas.point(x, y)
    return point.x, point.y


# res_high_po stripes

HEAD = 2.08
SLOT = 2.0


@dataclass
class Stripe:
    length: float
    bottom: str
    top: str
    width: float = 0.35


# centres of the head's licon slots and mcon columns across a stripe, as Magic's generator draws them
SLOTS = {0.35: (0.0,), 1.41: (-0.355, 0.355)}
MCON_COLUMNS = {0.35: (0.0,), 1.41: (-0.54, -0.18, 0.18, 0.54)}


@dataclass
class StripeArray:
    ring: Ring
    heads: list = field(default_factory=list)  # (net, x, y, end) of each head's centre
    exits: list = field(default_factory=list)  # (net, x, y) of each via1 placed for a column


def stripe(canvas: Canvas, x: float, y: float, length: float, width: float = 0.35) -> tuple[float, float]:
    """One res_high_po stripe centred on x with its body from y to y + length; returns the two head centres."""
    if width not in SLOTS:
        raise ValueError(f"no head contacts are drawn for a {width} um stripe")
    half = width / 2
    metal = half - 0.05
    canvas.box("poly", x - half, y - HEAD, x + half, y + length + HEAD)
    canvas.box("polyres", x - half, y, x + half, y + length)
    canvas.box("npc", x - max(0.27, half + 0.095), y - HEAD - 0.095, x + max(0.27, half + 0.095),
               y + length + HEAD + 0.095)
    for start in (y - SLOT, y + length):
        for slot in SLOTS[width]:
            canvas.box("licon", x + slot - 0.095, start, x + slot + 0.095, start + SLOT)
        canvas.box("li", x - half, start - 0.08, x + half, start + SLOT + 0.08)
        canvas.box("met1", x - metal, start - 0.055, x + metal, start + SLOT + 0.05)
        for offset in row(0, 0.17, 0.36, SLOT, 0.0):
            for column in MCON_COLUMNS[width]:
                canvas.box("mcon", x + column - 0.085, start + offset, x + column + 0.085, start + offset + 0.17)
    return y - SLOT / 2, y + length + SLOT / 2


ROUTED = ("LADDER_", "TAIL_", "RZ_", "RB_", "DAC_BOTTOM_")
JUMP_PITCH = 0.6


def _jump_rows(jumps: list) -> list:
    """Rows for the jumps (first, second, net), taken left to right, each in the lowest row still free."""
    rows = []
    placed = []
    for first, second, net in sorted(jumps):
        for index, last in enumerate(rows):
            if first > last:
                rows[index] = second
                break
        else:
            index = len(rows)
            rows.append(second)
        placed.append((first, second, net, index))
    return placed


def stripe_array(canvas: Canvas, x: float, y: float, stripes: list[Stripe], pitch: float = 1.0,
                 exits: bool = True) -> StripeArray:
    """Straight stripes side by side from x, bodies starting at y.

    Heads that share a net are joined by met1 where they are neighbours. An inner net whose two heads lie
    apart runs as a met1 jump in a row beyond the heads, reached by met2 from each head. The gap between
    neighbouring stripes is pitch less 0.35 um, whatever their widths.
    """
    gap = pitch - 0.35
    centres = [x]
    for before, after in zip(stripes, stripes[1:]):
        centres.append(centres[-1] + before.width / 2 + gap + after.width / 2)
    heads = []
    for centre, item in zip(centres, stripes):
        low, high = stripe(canvas, centre, y, item.length, item.width)
        heads.append(((item.bottom, centre, low, "bottom"), (item.top, centre, high, "top")))

    # jumpers between neighbours, over the part of their heads' height that both share, so that the string's
    # current never leaves the array even where stripes of unequal length put their heads at unequal heights
    for index in range(len(stripes) - 1):
        for end in (0, 1):
            left, right = heads[index][end], heads[index + 1][end]
            if left[0] == right[0] and abs(left[2] - right[2]) < SLOT / 2:
                low, high = sorted((left[2], right[2]))
                canvas.box("met1", left[1] - 0.125, high - SLOT / 2 - 0.055, right[1] + 0.125, low + SLOT / 2 + 0.05)

    # inner nets whose heads lie apart
    found = {}
    for index, pair in enumerate(heads):
        for end, head in enumerate(pair):
            if head[0].startswith(ROUTED):
                found.setdefault(head[0], []).append((index, end))
    jumps = ([], [])
    for net, places in found.items():
        if len(places) != 2 or places[0][1] != places[1][1]:
            raise ValueError(f"inner net {net} must join exactly two heads at the same end")
        (first, end), (second, _) = sorted(places)
        if second - first > 1 or abs(heads[first][end][2] - heads[second][end][2]) > 1e-6:
            jumps[end].append((first, second, net))
    tallest = max(item.length for item in stripes)
    rows = [_jump_rows(jumps[0]), _jump_rows(jumps[1])]
    counts = [1 + max((row for *_, row in placed), default=-1) for placed in rows]
    for end, placed in enumerate(rows):
        for first, second, net, row_index in placed:
            offset = HEAD + 0.45 + row_index * JUMP_PITCH
            level = y - offset if end == 0 else y + tallest + offset
            for index in (first, second):
                centre, middle = heads[index][end][1], heads[index][end][2]
                via1(canvas, centre, middle)
                canvas.box("met2", centre - 0.15, middle, centre + 0.15, level)
                via1(canvas, centre, level)
            canvas.box("met1", centres[first] - 0.16, level - 0.15, centres[second] + 0.16, level + 0.15)

    poly_left, poly_right = centres[0] - stripes[0].width / 2, centres[-1] + stripes[-1].width / 2
    canvas.box("rpm", poly_left - 0.46, y - HEAD - 0.2, poly_right + 0.46, y + tallest + HEAD + 0.2)
    ring = guard_ring(canvas, poly_left - 0.48 - 0.2, y - HEAD - 0.65 - counts[0] * JUMP_PITCH, poly_right + 0.48 + 0.2,
                      y + tallest + HEAD + 0.65 + counts[1] * JUMP_PITCH, well=False)
    canvas.box("psdm", ring.left, ring.bottom, ring.right, ring.top)

    result = StripeArray(ring)
    for index, pair in enumerate(heads):
        for end, (net, centre, middle, side) in enumerate(pair):
            point = canvas.point(centre, middle)
            result.heads.append((net, point.x, point.y, side))
            if not exits or net.startswith(ROUTED):
                continue
            if side == "bottom":
                via1(canvas, centre, middle)
                point = canvas.point(centre, middle)
                result.exits.append((net, point.x, point.y))
            else:
                # top heads leave into the gap beside them, so that the column clears the bottom head
                aside = centre + stripes[index].width / 2 + gap / 2
                canvas.box("met1", centre - 0.125, middle - 0.16, aside + 0.16, middle + 0.16)
                via1(canvas, aside, middle)
                point = canvas.point(aside, middle)
                result.exits.append((net, point.x, point.y))
    return result


# MIM units

@dataclass
class CapArray:
    top: list  # (x, y) where top-plate columns may start, on the top bar
    bottom: tuple  # (x, y) of the bottom-plate strip's upper end
    box: db.DBox


def mim_unit(canvas: Canvas, x: float, y: float, width: float, length: float) -> None:
    """cap_mim_m3_1 with capm from (x, y); the bottom-plate contact strip is on the right."""
    canvas.box("capm", x, y, x + width, y + length)
    canvas.box("met3", x - 0.2, y - 0.2, x + width + 1.66, y + length + 0.2)
    canvas.box("met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    cuts(canvas, "via3", 0.2, 0.4, x, y, x + width, y + length, 0.3, 0.3)
    for offset in row(0, 0.2, 0.4, length + 0.4, 0.16):
        canvas.box("via3", x + width + 1.3, y - 0.2 + offset, x + width + 1.5, y - 0.2 + offset + 0.2)


def mim_array(canvas: Canvas, x: float, y: float, width: float, length: float, columns: int, rows: int,
              bar: float = 1.0) -> CapArray:
    """Units in a grid; top plates joined up each column and by a bar above, bottom strips by a bar below."""
    pitch_x = width + 3.06
    pitch_y = length + 1.6
    for column in range(columns):
        for index in range(rows):
            mim_unit(canvas, x + column * pitch_x, y + index * pitch_y, width, length)
    top = y + (rows - 1) * pitch_y + length
    for column in range(columns):
        left = x + column * pitch_x
        canvas.box("met4", left + 1.0, y + length - 1.0, left + width - 1.0, top + 1.0 + bar)
        canvas.box("met4", left + width + 1.16, y - 0.2 - (1.0 + bar if columns > 1 else 0), left + width + 1.64,
                   top + 0.2)
    last = x + (columns - 1) * pitch_x
    canvas.box("met4", x + 1.0, top + 1.0, last + width - 1.0, top + 1.0 + bar)
    if columns > 1:
        canvas.box("met4", x + width + 1.16, y - 1.2 - bar, last + width + 1.64, y - 1.2)
    outline = db.DBox(x - 0.2, y - 1.2 - bar, last + width + 1.66, top + 1.0 + bar)
    starts = [(snap(left + width / 2), top + 1.0 + bar / 2) for left in (x + column * pitch_x for column in range(columns))]
    return CapArray(starts, (snap(last + width + 1.4), top + 0.2), outline)


# stacked MIM units

# met4 around cap2m (0.14 um least), and the least distance from cap2m to met4 that does not surround it,
# which Magic's rules set at 1.34 um
STACK_ENCLOSURE = 0.2
STACK_CLEARANCE = 1.4

# the bottom-plate strip is widened to hold a via4 (0.8 um, 0.19 um of met4 around it)
STACK_STRIP = 1.2


def stacked_unit(canvas: Canvas, x: float, y: float, width: float, length: float) -> float:
    """cap_mim_m3_1 with cap_mim_m3_2 of the same size over its met4, capm and cap2m from (x, y).

    The met5 top plate is tied by via4 to the met4 strip on the right, which the bottom plate reaches by via3.
    Returns the right edge of the met5.
    """
    canvas.box("capm", x, y, x + width, y + length)
    canvas.box("cap2m", x, y, x + width, y + length)
    strip = x + width + STACK_CLEARANCE
    centre = strip + STACK_STRIP / 2
    canvas.box("met3", x - 0.2, y - 0.2, strip + STACK_STRIP + 0.02, y + length + 0.2)
    canvas.box("met4", x - STACK_ENCLOSURE, y - STACK_ENCLOSURE, x + width + STACK_ENCLOSURE,
               y + length + STACK_ENCLOSURE)
    canvas.box("met4", strip, y - 0.2, strip + STACK_STRIP, y + length + 0.2)
    cuts(canvas, "via3", 0.2, 0.4, x, y, x + width, y + length, 0.3, 0.3)
    for offset in row(0, 0.2, 0.4, length + 0.4, 0.16):
        canvas.box("via3", centre - 0.1, y - 0.2 + offset, centre + 0.1, y - 0.2 + offset + 0.2)

    # the upper MIM's contacts and plate, inset as Magic's generator draws them
    cuts(canvas, "via4", 0.8, 1.6, x, y, x + width, y + length, 0.39, 0.39)
    canvas.box("met5", x + 0.08, y + 0.08, x + width - 0.08, y + length - 0.08)

    # met5 across to the strip
    right = centre + 0.4 + 0.31
    canvas.box("met5", x + width - 0.08, y + 0.08, right, y + length - 0.08)
    for offset in row(0, 0.8, 1.6, length - 0.16, 0.31):
        canvas.box("via4", centre - 0.4, y + 0.08 + offset, centre + 0.4, y + 0.08 + offset + 0.8)
    return right


def stacked_array(canvas: Canvas, x: float, y: float, width: float, length: float, columns: int, rows: int,
                  bar: float = 1.0) -> CapArray:
    """Stacked units in a grid, wired as in mim_array but with the met4 bars clear of cap2m and one met5 sheet
    over the whole grid."""
    strip = width + STACK_CLEARANCE

    # the next unit's capm lies 1.4 um from this unit's met3, as in mim_array
    pitch_x = strip + STACK_STRIP + 0.02 + 1.4
    pitch_y = length + 1.6
    for column in range(columns):
        for index in range(rows):
            right = stacked_unit(canvas, x + column * pitch_x, y + index * pitch_y, width, length)
    top = y + (rows - 1) * pitch_y + length
    low = y - STACK_CLEARANCE
    high = top + STACK_CLEARANCE
    for column in range(columns):
        left = x + column * pitch_x
        canvas.box("met4", left + 1.0, y + length - 1.0, left + width - 1.0, high + bar)
        canvas.box("met4", left + strip, low - (bar if columns > 1 else 0), left + strip + STACK_STRIP, top + 0.2)
    last = x + (columns - 1) * pitch_x
    canvas.box("met4", x + 1.0, high, last + width - 1.0, high + bar)
    if columns > 1:
        canvas.box("met4", x + strip, low - bar, last + strip + STACK_STRIP, low)
    canvas.box("met5", x + 0.08, y + 0.08, right, top - 0.08)
    outline = db.DBox(x - STACK_ENCLOSURE, low - bar, right, high + bar)
    starts = [(snap(left + width / 2), high + bar / 2) for left in (x + column * pitch_x for column in range(columns))]
    return CapArray(starts, (snap(last + strip + STACK_STRIP / 2), top + 0.2), outline)


# MOS

@dataclass
class Mos:
    gate: tuple  # (x, y) of via1 for each terminal's column
    drain: tuple
    sources: list  # one (x, y) under each source strip, so the source current shares many columns
    box: db.DBox  # diffusion, poly, li and met1 of the device


# source and drain strips between the gates and at both ends
DIFFUSION_STRIP = 0.29


def mos(canvas: Canvas, x: float, y: float, kind: str, width: float, length: float, fingers: int,
        lvt: bool = False) -> Mos:
    """Fingers side by side on one diffusion from (x, y), sources at both ends, gates joined by a poly strap above.

    A low-threshold device gets lvtn 0.18 um around its gates, as Magic's generator draws it.
    """
    if fingers % 2:
        raise ValueError("an even finger count keeps a source at both ends")
    contact = DIFFUSION_STRIP
    pitch = length + contact
    right = x + fingers * pitch + contact
    top = y + width
    canvas.box("diff", x, y, right, top)
    canvas.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    if lvt:
        canvas.box("lvtn", x + contact - 0.18, y - 0.18, right - contact + 0.18, top + 0.18)

    # gates and their strap
    strap = top + 0.3
    for index in range(fingers):
        left = x + contact + index * pitch
        canvas.box("poly", left, y - 0.13, left + length, strap)
    canvas.box("poly", x + contact, strap, right - contact, strap + 0.33)
    canvas.box("npc", x + contact - 0.1, strap - 0.02, right - contact + 0.1, strap + 0.35)
    canvas.box("li", x + contact, strap, right - contact, strap + 0.33)
    for offset in row(0, 0.17, 0.34, right - x - 2 * contact, 0.08):
        canvas.box("licon", x + contact + offset, strap + 0.08, x + contact + offset + 0.17, strap + 0.25)
    for offset in row(0, 0.17, 0.36, right - x - 2 * contact, 0.08):
        canvas.box("mcon", x + contact + offset, strap + 0.08, x + contact + offset + 0.17, strap + 0.25)
    gate_x = x - 0.8
    canvas.box("met1", gate_x - 0.16, strap + 0.02, right - contact, strap + 0.31)
    via1(canvas, gate_x, strap + 0.165)

    # source and drain strips
    source_bar = y - 0.6
    drain_y = y + width / 2
    for index in range(fingers + 1):
        centre = x + contact / 2 + index * pitch
        contacts = row(0, 0.17, 0.34, width, 0.06)
        offsets = row(0, 0.17, 0.36, width, 0.1)
        canvas.box("li", centre - 0.085, y + min(contacts[0] - 0.08, offsets[0]), centre + 0.085,
                   y + max(contacts[-1] + 0.25, offsets[-1] + 0.17))
        for offset in contacts:
            canvas.box("licon", centre - 0.085, y + offset, centre + 0.085, y + offset + 0.17)
        for offset in offsets:
            canvas.box("mcon", centre - 0.085, y + offset, centre + 0.085, y + offset + 0.17)
        upper = y + offsets[-1] + 0.17 + 0.06
        if index % 2 == 0:
            canvas.box("met1", centre - 0.145, source_bar, centre + 0.145, upper)
        else:
            # a narrow finger's strip is stretched to enclose the drain's via1
            canvas.box("met1", centre - 0.145, min(y + offsets[0] - 0.06, drain_y - 0.16), centre + 0.145,
                       max(upper, drain_y + 0.16))
            canvas.box("via1", centre - 0.075, drain_y - 0.075, centre + 0.075, drain_y + 0.075)
    canvas.box("met1", x, source_bar, right, source_bar + 0.3)
    sources = [(snap(x + contact / 2 + index * pitch), source_bar + 0.15) for index in range(0, fingers + 1, 2)]
    for source_x, source_y in sources:
        via1(canvas, source_x, source_y)
    drain_x = right + 0.8
    canvas.box("met2", x + contact / 2 + pitch - 0.165, drain_y - 0.165, drain_x + 0.15, drain_y + 0.165)
    outline = db.DBox(gate_x - 0.16, source_bar, drain_x + 0.16, strap + 0.35)
    return Mos((gate_x, strap + 0.165), (drain_x, drain_y), sources, outline)
