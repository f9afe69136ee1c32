"""Deliberate test bug: removes the tap of the guard ring around the input pair from the built GDS, for the
layout structure fault of signoff/sib_ldo.toml.
"""

import sys

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20)}


def main(gds: str) -> None:
    drawn = db.Layout()
    drawn.read(gds)
    top = drawn.top_cell()
    region = {name: db.Region(top.begin_shapes_rec(drawn.layer(*key))) for name, key in LAYERS.items()}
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
    for shape in doomed:
        shapes.erase(shape)
    drawn.write(gds)
    print(f"remove_guard_ring: {len(doomed)} tap shapes removed")


if __name__ == "__main__":
    main(sys.argv[1])
