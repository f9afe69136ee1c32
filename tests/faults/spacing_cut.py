"""Deliberate test bug: puts a met3 box 0.2 um from the VSS track in the built GDS, for the drc fault of
signoff/sib_ldo.toml (met3 needs 0.3 um).
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from sibrailsizer.primitives import LABELS, LAYERS  # noqa: E402

LABEL = LABELS["met3"]
MET3 = LAYERS["met3"]


def main(gds: str) -> None:
    drawn = db.Layout()
    drawn.read(gds)
    top = drawn.top_cell()
    labels = [shape.text for shape in top.shapes(drawn.layer(*LABEL)).each() if shape.is_text()]
    places = [text.trans.disp for text in labels if text.string == "VSS"]
    if not places:
        sys.exit("spacing_cut: no VSS label on met3")
    metal = db.Region(top.shapes(drawn.layer(*MET3)))
    track = next((polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(places[0])), None)
    if track is None:
        sys.exit("spacing_cut: the VSS label lies on no met3")
    gap, width = round(0.2 / drawn.dbu), round(0.3 / drawn.dbu)
    top.shapes(drawn.layer(*MET3)).insert(db.Box(track.left - gap - width, track.bottom, track.left - gap, track.top))
    drawn.write(gds)
    print(f"spacing_cut: met3 box {gap * drawn.dbu:.3f} um left of the VSS track")


if __name__ == "__main__":
    main(sys.argv[1])
