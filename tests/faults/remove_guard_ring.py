"""Deliberate test bug: removes the tap of the guard ring around the input pair from the built GDS, for the
layout structure fault of signoff/sib_ldo.toml.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from sibrailsizer.primitives import LAYERS  # noqa: E402


def main(gds: str) -> None:
    drawn = db.Layout()
    drawn.read(gds)
    top = drawn.top_cell()
    region = {name: db.Region(top.begin_shapes_rec(drawn.layer(*LAYERS[name])))
              for name in ("nwell", "diff", "tap", "poly")}
    gates = (region["poly"] & region["diff"]) - region["nwell"]
    if gates.is_empty():
        sys.exit("remove_guard_ring: no NMOS gate")
    rings = [polygon for polygon in (region["tap"] - region["nwell"]).merged().each()
             if (gates - (db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon))).is_empty()]
    if not rings:
        sys.exit("remove_guard_ring: no ring around the NMOS gates")
    ring = db.Region(rings[0])
    shapes = top.shapes(drawn.layer(*LAYERS["tap"]))
    doomed = [shape for shape in shapes.each() if not db.Region(shape.polygon).interacting(ring).is_empty()]
    if not doomed:
        sys.exit("remove_guard_ring: the ring has no tap shape in the top cell")
    for shape in doomed:
        shapes.erase(shape)
    drawn.write(gds)
    print(f"remove_guard_ring: {len(doomed)} tap shapes removed")


if __name__ == "__main__":
    main(sys.argv[1])
