"""Matched MOS pairs, interdigitated on one diffusion with a dummy finger at each end, in their own ring."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .primitives import DIFFUSION_STRIP, Canvas, guard_ring, ring_tie, row, snap, via1

# exits sit this far apart in x, so a 0.3 um column clears the next exit's 0.32 um pad by 0.5 um
EXIT_PITCH = 0.7
RING_WIDTH = 0.29

# exits beside the diffusion: drain, then gate, then the ring tie on the ring's lower left corner
DRAIN_EXIT = 0.6
GATE_EXIT = DRAIN_EXIT + EXIT_PITCH
SIDE = snap(GATE_EXIT + EXIT_PITCH - RING_WIDTH / 2)
BELOW = 1.0
ABOVE = 1.5

# gate rows above the diffusion: bottom and height of the li bars
LOWER_ROW = 0.3
UPPER_ROW = 0.8
ROW_HEIGHT = 0.33

# below the diffusion: dummy heads and the source bar
DUMMY_HEAD = -0.55
SOURCE_BAR = -0.6


@dataclass
class Block:
    exits: list  # (net, x, y) where a met2 column starts and runs down
    tie: tuple  # (x, y) of the via1 on the ring's lower side, on the ring's net
    bound: db.DBox  # ring, implants and n-well included
    gates: dict  # letter -> gate boxes (poly over diff); "D" for the dummies
    ring: str  # net of the ring and the dummy gates


def pattern(fingers: int) -> str:
    """ABBA repeated for two devices of the given finger count each."""
    if fingers <= 0 or fingers % 2:
        raise ValueError(f"an ABBA pattern needs a positive even finger count, not {fingers}")
    return "ABBA" * (fingers // 2)


def check_letters(letters: str, drains: dict, gates: dict) -> tuple[str, str]:
    """The two letters, left one first; refuses strings that break the drain and source alternation."""
    if not letters or len(letters) % 2:
        raise ValueError(f"{letters!r}: a positive even number of fingers keeps a drain at both ends")
    names = sorted(set(letters), key=letters.index)
    if len(names) != 2 or set(names) != set(drains) or set(names) != set(gates):
        raise ValueError(f"{letters!r}: two devices are needed, with a drain and a gate net each")
    if letters.count(names[0]) != letters.count(names[1]):
        raise ValueError(f"{letters!r}: both devices need the same number of fingers")

    # fingers 2k-1 and 2k share the drain strip between them
    for index in range(1, len(letters) - 1, 2):
        if letters[index] != letters[index + 1]:
            raise ValueError(f"{letters!r}: fingers {index} and {index + 1} share a drain but not a device")
    return names[0], names[1]


def interdigitated(canvas: Canvas, x: float, y: float, kind: str, width: float, length: float, letters: str,
                   drains: dict, gates: dict, source: str, dummy: str) -> Block:
    """Interdigitated fingers with a dummy at each end in a closed ring; (x, y) is the bound's lower left."""
    if kind not in ("n", "p"):
        raise ValueError(f"kind is n or p, not {kind!r}")
    first, second = check_letters(letters, drains, gates)
    if length < 0.27:
        raise ValueError(f"gate length {length} um leaves no room for a contacted poly head (0.27 um)")

    # strip contacts as in primitives.mos
    contacts = row(0, 0.17, 0.34, width, 0.06)
    offsets = row(0, 0.17, 0.36, width, 0.1)
    low = offsets[0] - 0.06
    high = offsets[-1] + 0.23

    # drain bars: 0.32 um of met2 each, 0.14 um apart, via1 0.085 um inside the strip's met1
    spread = max(0.23, (high - low) / 4)
    heights = {first: snap(width / 2 - spread), second: snap(width / 2 + spread)}
    if heights[first] < low + 0.16 or heights[second] > high - 0.16:
        raise ValueError(f"finger width {width} um is too narrow for two drain bars")

    # local frame: the diffusion's lower left
    margin = 0.18 if kind == "p" else 0.125  # n-well or tap implant past the ring
    contact = DIFFUSION_STRIP
    pitch = length + contact
    count = len(letters) + 2
    right = count * pitch + contact
    top = width
    x0 = snap(x + margin + RING_WIDTH + SIDE)
    y0 = snap(y + margin + RING_WIDTH + BELOW)

    exits = []

    def box(layer, left, bottom, right_, top_):
        return canvas.box(layer, x0 + left, y0 + bottom, x0 + right_, y0 + top_)

    def place(net, local_x, local_y):
        point = canvas.point(x0 + local_x, y0 + local_y)
        exits.append((net, snap(point.x), snap(point.y)))

    def centre(strip):
        return contact / 2 + strip * pitch

    def gate_left(gate):
        return contact + gate * pitch

    box("diff", 0.0, 0.0, right, top)
    box("nsdm" if kind == "n" else "psdm", -0.125, -0.125, right + 0.125, top + 0.125)

    # fingers, with their heads in two rows
    found = {first: [], second: [], "D": []}
    rows = {first: LOWER_ROW, second: UPPER_ROW}
    for gate in range(count):
        left = gate_left(gate)

        # a gate of odd length in grid steps has its middle half a step off the grid, and a contact centred there
        # would round to 0.165 or 0.175 um, so the middle is snapped first
        middle = snap(left + length / 2)
        if gate in (0, count - 1):
            box("poly", left, DUMMY_HEAD - 0.08, left + length, top + 0.13)
            found["D"].append(canvas.trans * db.DBox(x0 + left, y0, x0 + left + length, y0 + top))
            continue
        letter = letters[gate - 1]
        head = top + rows[letter]
        box("poly", left, -0.13, left + length, head + ROW_HEIGHT)
        box("licon", middle - 0.085, head + 0.08, middle + 0.085, head + 0.25)
        found[letter].append(canvas.trans * db.DBox(x0 + left, y0, x0 + left + length, y0 + top))
    box("npc", gate_left(1) + length / 2 - 0.185, top + LOWER_ROW - 0.02,
        gate_left(count - 2) + length / 2 + 0.185, top + UPPER_ROW + ROW_HEIGHT + 0.02)

    # gate bars on li, out to the exits beside the diffusion
    exit_x = {first: -GATE_EXIT, second: right + GATE_EXIT}
    for letter in (first, second):
        middles = [snap(gate_left(gate) + length / 2) for gate in range(1, count - 1) if letters[gate - 1] == letter]
        head = top + rows[letter]
        box("li", min(exit_x[letter] - 0.16, middles[0] - 0.165), head,
            max(exit_x[letter] + 0.16, middles[-1] + 0.165), head + ROW_HEIGHT)
        box("mcon", exit_x[letter] - 0.085, head + 0.08, exit_x[letter] + 0.085, head + 0.25)
        via1(canvas, x0 + exit_x[letter], y0 + head + ROW_HEIGHT / 2)
        place(gates[letter], exit_x[letter], head + ROW_HEIGHT / 2)

    # strips: drains on odd strips, sources on even ones, the outer two joined to their neighbour's drain
    joined = {first: [], second: []}
    sources = []
    for strip in range(count + 1):
        middle = centre(strip)
        box("li", middle - 0.085, min(contacts[0] - 0.08, offsets[0]), middle + 0.085,
            max(contacts[-1] + 0.25, offsets[-1] + 0.17))
        for offset in contacts:
            box("licon", middle - 0.085, offset, middle + 0.085, offset + 0.17)
        for offset in offsets:
            box("mcon", middle - 0.085, offset, middle + 0.085, offset + 0.17)
        if strip % 2 == 0 and 0 < strip < count:
            sources.append(middle)
            box("met1", middle - 0.145, SOURCE_BAR, middle + 0.145, high)
            continue
        box("met1", middle - 0.145, low, middle + 0.145, high)
        letter = letters[min(max(strip - 1, 0), len(letters) - 1)]
        joined[letter].append(middle)
        height = heights[letter]
        box("via1", middle - 0.075, height - 0.075, middle + 0.075, height + 0.075)

    # drain bars on met2, the left letter's out to the left
    drain_x = {first: -DRAIN_EXIT, second: right + DRAIN_EXIT}
    for letter in (first, second):
        height = heights[letter]
        if letter == first:
            box("met2", drain_x[letter] - 0.16, height - 0.16, max(joined[letter]) + 0.16, height + 0.16)
        else:
            box("met2", min(joined[letter]) - 0.16, height - 0.16, drain_x[letter] + 0.16, height + 0.16)
        place(drains[letter], drain_x[letter], height)

    # source bar below, its exit in the middle
    box("met1", sources[0] - 0.145, SOURCE_BAR, sources[-1] + 0.145, SOURCE_BAR + 0.3)
    source_x = snap(right / 2)
    via1(canvas, x0 + source_x, y0 + SOURCE_BAR + 0.15)
    place(source, source_x, SOURCE_BAR + 0.15)

    # dummy heads below the diffusion, tied by li to the ring
    for gate in (0, count - 1):
        middle = snap(gate_left(gate) + length / 2)
        box("licon", middle - 0.085, DUMMY_HEAD, middle + 0.085, DUMMY_HEAD + 0.17)
        box("npc", middle - 0.185, DUMMY_HEAD - 0.1, middle + 0.185, DUMMY_HEAD + 0.27)
        box("li", middle - 0.085, -BELOW - 0.1, middle + 0.085, DUMMY_HEAD + 0.25)

    # ring, with its tie at the lower left corner
    ring = guard_ring(canvas, x0 - SIDE, y0 - BELOW, x0 + right + SIDE, y0 + top + ABOVE, well=kind == "p")
    tie_x, tie_y = ring_tie(canvas, ring, ring.left - ring.width / 2)
    outer = ring.width + margin
    bound = canvas.trans * db.DBox(ring.left - outer, ring.bottom - outer, ring.right + outer, ring.top + outer)
    return Block(exits, (snap(tie_x), snap(tie_y)), bound, found, dummy)
