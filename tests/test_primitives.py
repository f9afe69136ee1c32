from collections import Counter

import klayout.db as db
import pytest

from sibrailsizer import kit, layout, netlist, primitives


@pytest.fixture
def canvas():
    drawing = db.Layout()
    drawing.dbu = 0.001
    return primitives.Canvas(drawing, drawing.create_cell("probe"))


def shapes(canvas, name, table=primitives.LAYERS):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*table[name]))).merged()


def extent(canvas, region):
    """Width and height in um of a region's bounding box."""
    box = region.bbox().to_dtype(canvas.layout.dbu)
    return box.width(), box.height()


def gates(canvas):
    return list((shapes(canvas, "poly") & shapes(canvas, "diff")).merged().each())


# single primitives

def test_stripe_width_and_body_length(canvas, start):
    primitives.stripe(canvas, 0.0, 0.0, start.r_b.length)
    assert extent(canvas, shapes(canvas, "poly"))[0] == pytest.approx(start.r_b.width)
    assert extent(canvas, shapes(canvas, "polyres")) == pytest.approx((start.r_b.width, start.r_b.length))


def test_mim_unit_area(canvas, start):
    primitives.mim_unit(canvas, 0.0, 0.0, start.c_c.width, start.c_c.length)
    drawn = shapes(canvas, "capm").area() * canvas.layout.dbu ** 2 * 2e-15
    assert drawn == pytest.approx(1.75232e-12)
    assert kit.capacitance(start.c_c, start.kit) - drawn == pytest.approx(17.805e-15)


@pytest.mark.parametrize("part, kind", [("pair", "n"), ("mirror", "p"), ("pass_device", "p")])
def test_mos_gates(canvas, start, part, kind):
    transistor = getattr(start, part)
    primitives.mos(canvas, 0.0, 0.0, kind, transistor.finger_width, transistor.length, transistor.fingers)
    found = gates(canvas)
    assert len(found) == transistor.fingers
    for gate in found:
        box = gate.bbox().to_dtype(canvas.layout.dbu)
        assert (box.height(), box.width()) == pytest.approx((transistor.finger_width, transistor.length))


# whole cell

@pytest.fixture(scope="module")
def drawn(start):
    whole = layout.draw_layout(start)
    return primitives.Canvas(whole, whole.top_cell())


def test_ports_labelled_on_met3(drawn):
    metal = shapes(drawn, "met3")
    labels = {}
    for shape in drawn.cell.shapes(drawn.layout.layer(*primitives.LABELS["met3"])).each():
        if shape.is_text():
            labels[shape.text_string] = shape.text.trans.disp
    assert set(netlist.PORTS) <= set(labels)
    for port in netlist.PORTS:
        probe = db.Region(db.Box(labels[port], labels[port]).enlarged(1, 1))
        assert not metal.interacting(probe).is_empty(), port


def test_drawn_counts_match_netlist(drawn, start):
    kinds = Counter(instance.device for instance in netlist.instances(start))
    assert len(list(shapes(drawn, "capm").each())) == kinds["cap_mim_m3_1"] == 12
    assert len(list(shapes(drawn, "polyres").each())) == kinds["res_high_po_0p35"] == 25
    assert len(gates(drawn)) == kinds["nfet_01v8"] + kinds["pfet_01v8"] == 24


def test_mos_source_leaves_from_every_source_strip(canvas, start):
    transistor = start.pass_device
    device = primitives.mos(canvas, 0.0, 0.0, "p", transistor.finger_width, transistor.length, transistor.fingers)
    xs = [x for x, _ in device.sources]
    assert len(xs) == transistor.fingers // 2 + 1
    assert min(second - first for first, second in zip(xs, xs[1:])) >= 0.5
    assert device.box.left < xs[0] and xs[-1] < device.box.right


# stacked MIM units

def boxes(canvas, name):
    return sorted(tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))
                  for box in (polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in shapes(canvas, name).each()))


def micron(canvas, value):
    return int(round(value / canvas.layout.dbu))


def test_stacked_unit_has_both_mims_of_the_drawn_size(canvas, start):
    unit = start.c_out
    primitives.stacked_unit(canvas, 0.0, 0.0, unit.width, unit.length)
    assert boxes(canvas, "capm") == boxes(canvas, "cap2m") == [(0.0, 0.0, unit.width, unit.length)]


def test_stacked_unit_enclosures(canvas, start):
    unit = start.c_out
    primitives.stacked_unit(canvas, 0.0, 0.0, unit.width, unit.length)
    upper = shapes(canvas, "cap2m")
    contacts = shapes(canvas, "via4") & upper
    assert contacts.count() > 0
    assert (contacts.sized(micron(canvas, 0.2)) - upper).is_empty()
    assert (upper.sized(micron(canvas, 0.14)) - shapes(canvas, "met4")).is_empty()
    assert (shapes(canvas, "via4").sized(micron(canvas, 0.31)) - shapes(canvas, "met5")).is_empty()
    side = micron(canvas, 0.8)
    assert {(cut.bbox().width(), cut.bbox().height()) for cut in shapes(canvas, "via4").each()} == {(side, side)}


@pytest.fixture
def stacked(canvas, start):
    unit = start.c_out
    return primitives.stacked_array(canvas, 0.0, 0.0, unit.width, unit.length, 3, 3)


def test_stacked_array_counts(canvas, stacked):
    assert len(boxes(canvas, "cap2m")) == len(boxes(canvas, "capm")) == 9
    assert boxes(canvas, "cap2m") == boxes(canvas, "capm")
    assert shapes(canvas, "met5").count() == 1


def test_stacked_array_ties_met5_to_the_bottom_strips(canvas, stacked):
    upper = shapes(canvas, "cap2m")
    metal = shapes(canvas, "met4")
    plates = metal.interacting(upper)
    strips = metal.not_interacting(upper)
    assert plates.count() == 1 and strips.count() == 1
    ties = shapes(canvas, "via4").not_interacting(upper)
    assert ties.count() > 0
    assert ties.not_inside(strips).is_empty()
    assert (shapes(canvas, "via3") - shapes(canvas, "capm")).not_inside(strips).is_empty()


def test_stacked_array_keeps_other_met4_clear_of_cap2m(canvas, stacked):
    # Magic's rule for met4 that does not surround cap2m
    upper = shapes(canvas, "cap2m")
    others = shapes(canvas, "met4").not_interacting(upper)
    assert others.separation_check(upper, micron(canvas, 1.34)).is_empty()


def test_stacked_array_columns_start_on_their_nets(canvas, stacked):
    plates = shapes(canvas, "met4").interacting(shapes(canvas, "cap2m"))
    strips = shapes(canvas, "met4").not_interacting(shapes(canvas, "cap2m"))
    probe = lambda x, y: db.Region(db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(canvas.layout.dbu))
    for x, y in stacked.top:
        assert not plates.interacting(probe(x, y)).is_empty()
    assert not strips.interacting(probe(*stacked.bottom)).is_empty()
    assert stacked.box.contains(canvas.cell.dbbox().p1) and stacked.box.contains(canvas.cell.dbbox().p2)
