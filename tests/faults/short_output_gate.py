"""Deliberate test bug: shorts VDD_1V2 to VGSO in the built GDS, for the lvs fault of signoff/sib_ldo.toml.

A met2 strap with a via2 at each end joins the VDD_1V2 track of the routing channel to the VGSO track, at the
first place along the VGSO track where no met2 runs between the two.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from sibrailsizer import design, layout, primitives  # noqa: E402


def main(gds: str, source: str) -> None:
    _, (channel, *_) = layout.floorplan(design.load(source))
    low, high = sorted((channel.tracks["VDD_1V2"], channel.tracks["VGSO"]))
    drawn = db.Layout()
    drawn.read(gds)
    top = drawn.top_cell()
    metal = db.Region(top.begin_shapes_rec(drawn.layer(*primitives.LAYERS["met2"])))
    track = channel.boxes["VGSO"]
    x = track.left + 1.0
    while x < track.right - 1.0:
        probe = db.DBox(x - 0.6, low - 0.6, x + 0.6, high + 0.6).to_itype(drawn.dbu)
        if (metal & db.Region(probe)).is_empty():
            break
        x += 0.5
    else:
        sys.exit("short_output_gate: no free place along the VGSO track")
    canvas = primitives.Canvas(drawn, top)
    canvas.box("met2", x - 0.15, low - 0.19, x + 0.15, high + 0.19)
    primitives.via2(canvas, x, low)
    primitives.via2(canvas, x, high)
    drawn.write(gds)
    print(f"short_output_gate: VDD_1V2 and VGSO joined at x = {x:.3f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])
