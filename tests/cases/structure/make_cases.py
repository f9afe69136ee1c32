"""Small GDS cases for the layout structure check, drawn with sibrailsizer.primitives.

Run as python tests/cases/structure/make_cases.py OUT to write every case into OUT.
"""

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from sibrailsizer import primitives as draw

CELL = "sib_ldo"
GAP = draw.GRID
TRACKS = {"VSS": 0.5, "REF_1V2": 2.1, "LPI": 3.7}
LADDER = [draw.Stripe(4.0, "REF_1V2", "LADDER_1"), draw.Stripe(4.0, "LADDER_2", "LADDER_1"),
          draw.Stripe(4.0, "LADDER_2", "LPI")]

# segments of the trim DAC's width between a narrow and a wide dummy, as in sib_ldo_trim's string array
SEGMENTS = [draw.Stripe(3.0, "REF_1V2", "LPI", 1.41), draw.Stripe(3.0, "REF_1V2", "LPI", 1.41)]


def cut(canvas: draw.Canvas, layer: str, box: db.DBox) -> None:
    shapes = canvas.cell.shapes(canvas.layer(layer))
    kept = db.Region(shapes) - db.Region(box.to_itype(canvas.layout.dbu))
    shapes.clear()
    shapes.insert(kept)


def pair(canvas: draw.Canvas, ring: str) -> None:
    """Four NMOS fingers, in a whole ring, a ring opened by one grid step, one closed by abutting pieces, or none.

    Every ring is tied to the VSS track except a floating one.

    With ring "no_pair" there are no fingers either.
    """
    if ring == "no_pair":
        return
    device = draw.mos(canvas, 20.0, 6.0, "n", 1.0, 0.5, 4)
    if ring == "none":
        return
    outline = device.box
    guard = draw.guard_ring(canvas, outline.left - 0.3, outline.bottom - 0.3, outline.right + 0.3, outline.top + 0.3,
                            well=False)

    # tied to the VSS track by a met2 column from the ring's lower side, unless left floating
    if ring != "floating":
        x, y = draw.ring_tie(canvas, guard, guard.left - guard.width / 2)
        canvas.box("met2", x - 0.15, TRACKS["VSS"], x + 0.15, y)
        draw.via2(canvas, x, TRACKS["VSS"])
    if ring in ("whole", "floating"):
        return

    # a slot across the left side, between two of its contacts
    left = outline.left - 0.3
    y = draw.snap(outline.center().y + 0.05)
    slot = db.DBox(left - 0.4, y, left + 0.1, y + GAP)
    for layer in ("tap", "li"):
        cut(canvas, layer, slot)
    if ring == "closed":
        for layer in ("tap", "li"):
            canvas.box(layer, left - 0.29, y, left, y + GAP)


def second(canvas: draw.Canvas, ring: str | None) -> None:
    """Another NMOS device, as sib_ldo_trim's inverters are: in a ring tied to VSS, a floating ring or none."""
    if ring is None:
        return
    device = draw.mos(canvas, 28.0, 6.0, "n", 1.0, 0.5, 2)
    if ring == "bare":
        return
    outline = device.box
    guard = draw.guard_ring(canvas, outline.left - 0.3, outline.bottom - 0.3, outline.right + 0.3, outline.top + 0.3,
                            well=False)
    if ring == "tied":
        x, y = draw.ring_tie(canvas, guard, guard.left - guard.width / 2)
        canvas.box("met2", x - 0.15, TRACKS["VSS"], x + 0.15, y)
        draw.via2(canvas, x, TRACKS["VSS"])


def ladder(canvas: draw.Canvas, left: str | None, right: str | None, label: bool, mirrored: bool,
           pitch: float) -> None:
    """Ladder stripes with an optional dummy at each end whose heads are tied to the given net.

    Mirrored, the array is flipped in y and its dummies are shorter, so that the bodies line up at the top.
    """
    length = 2.0 if mirrored else 4.0
    stripes = list(LADDER)
    if left:
        stripes.insert(0, draw.Stripe(length, left, left))
    if right:
        stripes.append(draw.Stripe(length, right, right))
    drawing = draw.Canvas(canvas.layout, canvas.cell, db.DCplxTrans(1.0, 0.0, True, 0.0, 26.0)) if mirrored else canvas
    array = draw.stripe_array(drawing, 2.0, 8.0, stripes, pitch=pitch)

    # met2 columns from the head exits down to their met3 tracks
    for net, x, y in array.exits:
        track = TRACKS[net]
        canvas.box("met2", x - 0.15, track, x + 0.15, y)
        draw.via2(canvas, x, track)
    for net, track in TRACKS.items():
        box = canvas.box("met3", 0.0, track - 0.4, 60.0, track + 0.4)
        if label or net != "VSS":
            canvas.pin("met3", net, box)


def string(canvas: draw.Canvas, dummies: str, pitch: float) -> None:
    """A string array right of the ladder, with a dummy at each end unless dummies names the end left out."""
    stripes = list(SEGMENTS)
    if dummies != "left":
        stripes.insert(0, draw.Stripe(2.0, "VSS", "VSS", 0.35))
    if dummies != "right":
        stripes.append(draw.Stripe(3.0, "VSS", "VSS", 1.41))
    array = draw.stripe_array(canvas, 40.0, 8.0, stripes, pitch=pitch)
    for net, x, y in array.exits:
        canvas.box("met2", x - 0.15, TRACKS[net], x + 0.15, y)
        draw.via2(canvas, x, TRACKS[net])


def write(path: Path, ring: str = "whole", left: str | None = "VSS", right: str | None = "VSS",
          label: bool = True, mirrored: bool = False, pitch: float = 1.0, other: str | None = None,
          dummies: str | None = None, string_pitch: float = 1.0) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = draw.Canvas(layout, layout.create_cell(CELL))
    pair(canvas, ring)
    second(canvas, other)
    ladder(canvas, left, right, label, mirrored, pitch)
    if dummies is not None:
        string(canvas, dummies, string_pitch)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.gds2_libname = "tests/cases/structure/make_cases.py"
    layout.write(str(path), options)
    return path


def garbled(path: Path) -> Path:
    path.write_text("not a layout\n")
    return path


CASES = {
    "good": {},
    "ring_gap": {"ring": "gap"},
    "ring_closed": {"ring": "closed"},
    "no_ring": {"ring": "none"},
    "no_pair": {"ring": "no_pair"},
    "floating_ring": {"ring": "floating"},
    "no_left_dummy": {"left": None},
    "no_right_dummy": {"right": None},
    "left_dummy_on_ref": {"left": "REF_1V2"},
    "no_vss_label": {"label": False},
    "mirrored": {"mirrored": True},
    "widest_pitch": {"pitch": 1.5},
    "pitch_too_wide": {"pitch": 1.505},
    "second_ring": {"other": "tied"},
    "second_ring_floating": {"other": "floating"},
    "second_device_bare": {"other": "bare"},
    "string": {"dummies": "both"},
    "string_no_left_dummy": {"dummies": "left"},
    "string_no_right_dummy": {"dummies": "right"},
    "string_widest_gap": {"dummies": "both", "string_pitch": 1.5},
    "string_gap_too_wide": {"dummies": "both", "string_pitch": 1.505},
}


if __name__ == "__main__":
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for case, options in CASES.items():
        write(out / f"{case}.gds", **options)
    garbled(out / "garbled.gds")
