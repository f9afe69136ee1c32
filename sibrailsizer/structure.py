"""Layout structure check: the p-tap rings around the NMOS and the dummy stripes of the resistor arrays."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .primitives import LABELS, LAYERS, PINS

RING_PHRASE = "guard ring around the pair is open or missing"
DUMMY_PHRASE = "{array} has no dummy stripe at its {end} end"
TIE_PHRASE = "guard ring around the pair is not tied to VSS"

# widest gap between the bodies of neighbours in an array, in um (a 1.5 um pitch for 0.35 um stripes), so that the
# string array's 1.41 um segments count as one array with its 0.35 um stripes
SPACING = 1.15

# the string array is told from the ladder by its segments, which are wider than any ladder stripe
WIDE = 0.5

# how far past a body edge the head is probed, in um
PROBE = 0.01

DRAWN = ("diff", "tap", "poly", "polyres", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3",
         "met4")
STACK = (("heads", "licon"), ("diffusion", "licon"), ("taps", "licon"), ("licon", "li"), ("li", "mcon"),
         ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"), ("met3", "via3"),
         ("via3", "met4"))


class StructureError(ValueError):
    """A GDS that can't be checked: missing, unreadable or without the cell."""


def load(path: Path, name: str) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise StructureError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StructureError(f"{path} can't be read as a layout: {error}") from None
    if not layout.has_cell(name):
        raise StructureError(f"{path} has no cell {name}")
    return layout, layout.cell(name)


def region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def box_text(box: db.DBox) -> str:
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


# guard ring

def ring_problems(layout: db.Layout, cell: db.Cell, lines: list[str]) -> tuple[list[str], list[db.DPoint]]:
    """Problems of the rings around the NMOS gates, and a point on the tap of each ring that holds any.

    Every NMOS gate must lie in the hole of a closed p-tap ring: the pair's, or in sib_ldo_trim also the
    inverters' own.
    """
    substrate = region(layout, cell, "nwell")
    gates = ((region(layout, cell, "poly") & region(layout, cell, "diff")) - substrate).merged()
    if gates.is_empty():
        return [f"no NMOS gate (poly over diff outside nwell) in {cell.name}, so there is no pair to ring"], []
    count = gates.count()

    taps = (region(layout, cell, "tap") - substrate).merged()
    left = gates.dup()
    points = []
    for polygon in taps.each():
        for hole in db.Region(polygon).holes().each():
            opening = db.Region(hole)
            held = gates.interacting(opening)
            if held.is_empty() or not (held - opening).is_empty():
                continue
            left -= opening
            inner = hole.bbox().to_dtype(layout.dbu)
            lines.append(f"NMOS gates: {held.count()} inside the p-tap ring with the hole {box_text(inner)}")
            corner = polygon.bbox().to_dtype(layout.dbu)
            points.append(db.DPoint(corner.left + PROBE, corner.bottom + PROBE))

    if not left.is_empty():
        lines.append(f"NMOS gates: {left.count()} of {count} in no closed p-tap ring, spread over "
                     f"{box_text(left.bbox().to_dtype(layout.dbu))}")
        return [f"{RING_PHRASE} (no closed p-tap ring holds {left.count()} of the {count} NMOS gates)"], points
    return [], points


# ladder array

def stripe_bodies(layout: db.Layout, cell: db.Cell) -> list[db.DBox]:
    bodies = (region(layout, cell, "poly") & region(layout, cell, "polyres")).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in bodies.each()]


def ladder_array(bodies: list[db.DBox]) -> tuple[list[db.DBox], str]:
    """The largest run of vertical bodies sharing one edge, neighbours at most SPACING apart, and that edge."""
    return resistor_arrays(bodies)[0]


def resistor_arrays(bodies: list[db.DBox]) -> list[tuple[list[db.DBox], str]]:
    """Every run of vertical bodies sharing one edge with neighbours at most SPACING apart, largest first."""
    upright = [body for body in bodies if body.height() > body.width()]

    # an array drawn mirrored in y has its bodies starting at the top edge
    runs = []
    for edge in ("bottom", "top"):
        rows = {}
        for body in upright:
            rows.setdefault(round(getattr(body, edge), 3), []).append(body)
        for level in sorted(rows):
            members = sorted(rows[level], key=lambda body: body.center().x)
            run = [members[0]]
            for body in members[1:]:
                if body.left - run[-1].right <= SPACING + 1e-6:
                    run.append(body)
                else:
                    runs.append((run, edge))
                    run = [body]
            runs.append((run, edge))

    # an array whose bodies share both edges is found twice, so a run that shares a body with a larger one goes
    kept = []
    for run, edge in sorted(runs, key=lambda item: -len(item[0])):
        if not any(set(map(str, run)) & set(map(str, other)) for other, _ in kept):
            kept.append((run, edge))
    return kept or [([], "bottom")]


def connectivity(layout: db.Layout, cell: db.Cell) -> tuple[db.LayoutToNetlist, dict]:
    indexes = {name: layout.layer(*LAYERS[name]) for name in DRAWN}
    network = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: network.make_polygon_layer(index, name) for name, index in indexes.items()}

    # the body under polyres is left out, or every stripe would join its own heads
    derived = {"heads": layers["poly"] - layers["polyres"], "diffusion": layers["diff"] - layers["poly"],
               "taps": layers["tap"] - layers["poly"]}
    for name, shapes in derived.items():
        network.register(shapes, name)
    layers.update(derived)

    for name in dict.fromkeys(name for pair in STACK for name in pair):
        network.connect(layers[name])
    for lower, upper in STACK:
        network.connect(layers[lower], layers[upper])
    network.extract_netlist()
    return network, layers


def labels(layout: db.Layout, cell: db.Cell) -> list[tuple[str, str, db.DPoint]]:
    """Texts on the label and pin layers of the top cell alone, with the conductor each one names."""
    found = []
    for table in (LABELS, PINS):
        for name, key in table.items():
            index = layout.find_layer(*key)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.dtext
                found.append((shape.text_string, name, db.DPoint(text.x, text.y)))
    return found


def dummy_problems(layout: db.Layout, cell: db.Cell, lines: list[str], rings: list[db.DPoint] = (),
                   string: bool = False) -> list[str]:
    """Problems of the dummies at the ends of the ladder array, and of the string array when one is expected, and,
    given a point on each ring, of the rings' ties."""
    bodies = stripe_bodies(layout, cell)
    if not bodies:
        return [f"no res_high_po stripe (poly under polyres) in {cell.name}"]
    runs = resistor_arrays(bodies)
    if len(runs[0][0]) < 3:
        return [f"ladder array has {len(runs[0][0])} stripes, at least 3 are needed for a dummy at each end"]

    # the two largest runs, the string array being the one with wide segments
    problems = []
    arrays = [("ladder array", *runs[0])]
    if string:
        found = [run for run in runs[:2] if len(run[0]) >= 3]
        wide = [run for run in found if any(body.width() > WIDE for body in run[0])]
        if len(found) < 2 or len(wide) != 1:
            problems.append(f"no string array: {len(found)} arrays of 3 or more stripes, {len(wide)} with segments "
                            f"wider than {WIDE} um")
        else:
            ladder = next(run for run in found if run is not wide[0])
            arrays = [("ladder array", *ladder), ("string array", *wide[0])]
    for name, array, edge in arrays:
        lines.append(f"{name}: {len(array)} stripes from x = {array[0].center().x:.3f} to "
                     f"{array[-1].center().x:.3f} um, body {edge} edges at y = {getattr(array[0], edge):.3f} um")

    # top cell labels, before flattening brings up any of the subcells
    texts = labels(layout, cell)
    cell.flatten(True)
    network, layers = connectivity(layout, cell)

    names = {}
    vss = set()
    for text, name, point in texts:
        net = network.probe_net(layers[name], point)
        if net is None:
            if text == "VSS":
                problems.append(f"VSS label at ({point.x:.3f}, {point.y:.3f}) um is on no {name} shape")
            continue
        names.setdefault(net.cluster_id, set()).add(text)
        if text == "VSS":
            vss.add(net.cluster_id)
    if not any(text == "VSS" for text, _, _ in texts):
        problems.append(f"no VSS label in the top cell {cell.name}")

    for ring in rings:
        net = network.probe_net(layers["taps"], ring)
        if net is None or net.cluster_id not in vss:
            other = ", ".join(sorted(names.get(net.cluster_id, ()))) if net is not None else ""
            problems.append(f"{TIE_PHRASE} (the tap at ({ring.x:.3f}, {ring.y:.3f}) um is on "
                            f"{other or 'an unlabelled net'})")
        else:
            lines.append(f"the ring with its tap at ({ring.x:.3f}, {ring.y:.3f}) um is tied to VSS")

    for name, array, _ in arrays:
        for end, body in (("left", array[0]), ("right", array[-1])):
            centre = body.center().x
            faults = []
            for side, y in (("bottom", body.bottom - PROBE), ("top", body.top + PROBE)):
                net = network.probe_net(layers["heads"], db.DPoint(centre, y))
                if net is None:
                    faults.append(f"no {side} head")
                elif net.cluster_id not in vss:
                    other = ", ".join(sorted(names.get(net.cluster_id, ()))) or "an unlabelled net"
                    faults.append(f"{side} head on {other}")
            if faults:
                problems.append(f"{DUMMY_PHRASE.format(array=name, end=end)} (stripe at x = {centre:.3f} um: "
                                f"{', '.join(faults)})")
            else:
                lines.append(f"{name}, {end} end: dummy stripe at x = {centre:.3f} um, both heads on VSS")
    return problems


def report(name: str, path: Path, lines: list[str], problems: list[str]) -> str:
    count = len(problems)
    verdict = "pass" if not count else f"FAIL ({count} problem{'s' if count > 1 else ''})"
    return "\n".join([f"{name} in {path}", *lines, *problems, f"layout structure: {verdict}"])


def check(path: str | Path, name: str, string: bool = False) -> tuple[list[str], str]:
    """Problems found in the cell of a GDS file, none when the structure is right, and the report text. With string,
    the cell must hold the trim DAC's string array beside the ladder array."""
    path = Path(path)
    lines = []
    try:
        layout, cell = load(path, name)
    except StructureError as error:
        problems = [str(error)]
        return problems, report(name, path, lines, problems)
    problems, rings = ring_problems(layout, cell, lines)
    problems += dummy_problems(layout, cell, lines, rings, string)
    return problems, report(name, path, lines, problems)
