"""Deliberate test bug: removes the poly of the two dummy stripes at the ends of the resistor array from the
built GDS, for the layout structure fault of signoff/sib_ldo.toml.

Every upright res_high_po stripe of sib_ldo stands in that array, so its dummies are the leftmost and the
rightmost upright stripe.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from sibrailsizer.primitives import LAYERS  # noqa: E402

POLY = LAYERS["poly"]
POLYRES = LAYERS["polyres"]


def main(gds: str) -> None:
    drawn = db.Layout()
    drawn.read(gds)
    top = drawn.top_cell()
    bodies = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(drawn.layer(*POLYRES))).merged().each()]
    upright = sorted((box for box in bodies if box.height() > box.width()), key=lambda box: box.left)
    if len(upright) < 3:
        sys.exit("remove_ladder_dummies: fewer than three upright stripes")
    removed = 0
    for body in (upright[0], upright[-1]):
        for key in (POLY, POLYRES):
            shapes = top.shapes(drawn.layer(*key))
            doomed = [shape for shape in shapes.each()
                      if shape.bbox().left >= body.left and shape.bbox().right <= body.right
                      and shape.bbox().overlaps(body)]
            for shape in doomed:
                shapes.erase(shape)
            removed += len(doomed)
    if not removed:
        sys.exit("remove_ladder_dummies: the end stripes have no shape in the top cell")
    drawn.write(gds)
    print(f"remove_ladder_dummies: {removed} shapes of the two end stripes removed")


if __name__ == "__main__":
    main(sys.argv[1])
