from collections import Counter
from itertools import combinations

import klayout.db as db
import pytest

from sibrailsizer import matched, primitives

PAIR = dict(kind="n", width=3.36, length=1.085, drains={"A": "VBP", "B": "VGSO"}, gates={"A": "LPI", "B": "REF_1V2"},
            source="VS", dummy="VSS")
MIRROR = dict(kind="p", width=2.32, length=1.12, drains={"A": "VBP", "B": "VGSO"}, gates={"A": "VBP", "B": "VBP"},
              source="VDD_1V8", dummy="VDD_1V8")


@pytest.fixture
def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return primitives.Canvas(layout, layout.create_cell("block"))


def draw(canvas, letters, sizes=PAIR):
    return matched.interdigitated(canvas, 2.0, 3.0, letters=letters, **sizes)


def shapes(canvas, name):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*primitives.LAYERS[name]))).merged()


def extract(canvas, block):
    """Devices found by KLayout, with the nets named by labels on the exits and the tie."""
    for net, x, y in block.exits + [(block.ring, *block.tie)]:
        canvas.pin("met2", net, db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    layout = canvas.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, canvas.cell, []))
    layers = {name: l2n.make_layer(layout.layer(*primitives.LAYERS[name]), name)
              for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2")}
    labels = l2n.make_text_layer(layout.layer(*primitives.LABELS["met2"]), "labels")
    gate = layers["poly"] & layers["diff"]
    terminals = layers["diff"] - gate
    l2n.register(gate, "gate")
    l2n.register(terminals, "terminals")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": terminals, "G": gate, "P": layers["poly"]})

    # connectivity from diffusion and poly up to met2
    layers["diff"] = terminals
    for layer in layers.values():
        l2n.connect(layer)
    for lower, cut, upper in (("diff", "licon", "li"), ("tap", "licon", "li"), ("poly", "licon", "li"),
                              ("li", "mcon", "met1"), ("met1", "via1", "met2")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.connect(layers["met2"], labels)
    l2n.extract_netlist()

    found = []
    for device in l2n.netlist().circuit_by_name(canvas.cell.name).each_device():
        nets = [device.net_for_terminal(name).expanded_name() for name in ("G", "S", "D")]
        found.append((nets[0], frozenset(nets[1:]), device.trans.disp.x))
    return sorted(found, key=lambda item: item[2])


# patterns

def test_pattern():
    assert matched.pattern(2) == "ABBA"
    assert matched.pattern(4) == "ABBAABBA"


@pytest.mark.parametrize("fingers", [3, 0])
def test_pattern_refuses_odd_or_no_fingers(fingers):
    with pytest.raises(ValueError):
        matched.pattern(fingers)


@pytest.mark.parametrize("letters", ["AABB", "ABAB", "ABBAABAB", "ABB", "", "ABBC", "ABBB"])
def test_refuses_broken_alternation(canvas, letters):
    with pytest.raises(ValueError):
        draw(canvas, letters)


def test_refuses_unknown_kind(canvas):
    with pytest.raises(ValueError, match="kind"):
        matched.interdigitated(canvas, 0.0, 0.0, "x", 3.36, 1.085, "ABBA", PAIR["drains"], PAIR["gates"], "VS", "VSS")


def test_narrowest_finger_and_shortest_gate(canvas):
    draw(canvas, "ABBA", dict(PAIR, width=1.09, length=0.27))
    for sizes in (dict(PAIR, width=1.085, length=0.27), dict(PAIR, width=1.09, length=0.265)):
        with pytest.raises(ValueError):
            draw(canvas, "ABBA", sizes)


# drawn blocks

@pytest.mark.parametrize("letters", ["ABBA", "ABBAABBA"])
def test_common_centroid(canvas, letters):
    block = draw(canvas, letters)
    centres = {}
    for letter in "AB":
        boxes = block.gates[letter]
        assert len(boxes) == letters.count(letter)
        centres[letter] = db.DPoint(sum(box.center().x for box in boxes) / len(boxes),
                                    sum(box.center().y for box in boxes) / len(boxes))
    assert centres["A"].distance(centres["B"]) < 0.005


@pytest.mark.parametrize("letters", ["ABBA", "ABBAABBA"])
def test_one_dummy_at_each_end(canvas, letters):
    block = draw(canvas, letters)
    overlaps = (shapes(canvas, "poly") & shapes(canvas, "diff")).each()
    drawn = sorted((gate.bbox().to_dtype(canvas.layout.dbu) for gate in overlaps), key=lambda box: box.left)
    assert len(drawn) == len(letters) + 2
    assert sorted(block.gates["D"], key=lambda box: box.left) == [drawn[0], drawn[-1]]
    inner = sorted(block.gates["A"] + block.gates["B"], key=lambda box: box.left)
    assert inner == drawn[1:-1]


@pytest.mark.parametrize("sizes, letters", [(PAIR, "ABBA"), (MIRROR, "ABBAABBA")])
def test_exits_leave_free_columns(canvas, sizes, letters):
    block = draw(canvas, letters, sizes)
    places = [x for _, x, _ in block.exits] + [block.tie[0]]
    assert len(block.exits) == 5
    for first, second in combinations(places, 2):
        assert abs(first - second) >= 0.5 - 1e-9

    # no met2 within 0.5 um in x anywhere below an exit's pad
    metal = shapes(canvas, "met2")
    for _, x, y in block.exits + [(block.ring, *block.tie)]:
        below = db.DBox(x - 0.5, block.bound.bottom - 1.0, x + 0.5, y - 0.16).to_itype(canvas.layout.dbu)
        assert (metal & db.Region(below)).is_empty(), (x, y)


@pytest.mark.parametrize("sizes, letters", [(PAIR, "ABBA"), (MIRROR, "ABBAABBA")])
def test_bound_and_well(canvas, sizes, letters):
    block = draw(canvas, letters, sizes)
    assert canvas.cell.dbbox() == block.bound
    assert (block.bound.left, block.bound.bottom) == pytest.approx((2.0, 3.0))
    well = shapes(canvas, "nwell")
    if sizes["kind"] == "p":
        assert (shapes(canvas, "diff") + shapes(canvas, "tap") - well).is_empty()
    else:
        assert well.is_empty()


def test_pair_nets(canvas):
    block = draw(canvas, "ABBA")
    devices = extract(canvas, block)
    dummy = ("VSS", frozenset({"VBP"}))
    assert [device[:2] for device in devices] == [
        dummy, ("LPI", frozenset({"VBP", "VS"})), ("REF_1V2", frozenset({"VGSO", "VS"})),
        ("REF_1V2", frozenset({"VGSO", "VS"})), ("LPI", frozenset({"VBP", "VS"})), dummy]


def test_mirror_nets(canvas):
    block = draw(canvas, "ABBAABBA", MIRROR)
    devices = extract(canvas, block)
    assert devices[0][:2] == devices[-1][:2] == ("VDD_1V8", frozenset({"VBP"}))
    fingers = Counter(device[:2] for device in devices[1:-1])
    assert fingers == {("VBP", frozenset({"VBP", "VDD_1V8"})): 4, ("VBP", frozenset({"VGSO", "VDD_1V8"})): 4}


# a gate of odd length in grid steps puts its middle half a step off the grid

@pytest.mark.parametrize("length, x", [(1.205, 2.0), (1.205, 2.0025), (1.085, 4.3)])
def test_gate_contacts_keep_their_width_off_the_grid(canvas, length, x):
    matched.interdigitated(canvas, x, 3.0, letters="ABBA", **dict(PAIR, length=length))
    cuts = [polygon.bbox() for polygon in shapes(canvas, "licon").each()]
    assert cuts and {(box.width(), box.height()) for box in cuts if box.height() <= 170} <= {(170, 170)}
