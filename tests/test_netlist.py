import re
from collections import Counter
from dataclasses import replace

import pytest

from sibrailsizer import netlist
from sibrailsizer.design import kit_root

PREFIX = "sky130_fd_pr__"


@pytest.fixture(scope="module")
def text(start):
    return netlist.write(start, "designs/start.toml")


@pytest.fixture(scope="module")
def devices(text):
    """Name, nets, kit device and sizes of every instance line."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(index for index, word in enumerate(words) if word.startswith(PREFIX))
        sizes = dict(word.split("=") for word in words[model + 1:])
        found[words[0][1:]] = (words[1:model], words[model][len(PREFIX):], {key: float(value) for key, value in sizes.items()})
    return found


def group(name):
    return name.rsplit("_", 1)[0]


def test_header_and_ports(text):
    first, second = text.splitlines()[:2]
    assert first.startswith("*") and "generated" in first
    assert second.split()[:2] == [".subckt", "sib_ldo"]
    assert " ".join(second.split()[2:]) == "VDD_1V8 VDD_1V2 LPI VSS"


def test_device_counts(devices):
    kinds = Counter(device for _, device, _ in devices.values())
    assert kinds["res_high_po_0p35"] == 25
    assert kinds["cap_mim_m3_1"] == 12
    assert kinds["nfet_01v8"] + kinds["pfet_01v8"] == 24
    assert len(devices) == 61


def test_dummies_are_shorted_to_vss(devices):
    dummies = [nets for name, (nets, _, _) in devices.items() if group(name) == "RDUMMY"]
    assert dummies == [["VSS", "VSS", "VSS"]] * 2


@pytest.mark.parametrize("name, nets", [("MPAIR_DUMMY", ["VBP", "VSS", "VBP", "VSS"]),
                                        ("MMIRROR_DUMMY", ["VBP", "VDD_1V8", "VBP", "VDD_1V8"])])
def test_mos_dummies_are_off_on_the_drain_strips(devices, name, nets):
    assert [found for key, (found, _, _) in devices.items() if group(key) == name] == [nets] * 2


@pytest.mark.parametrize("name, part, count", [
    ("RLADDER", "ladder_unit", 18),
    ("RDUMMY", "ladder_unit", 2),
    ("RTAIL", "tail", 3),
    ("RZ", "r_z", 1),
    ("RB", "r_b", 1),
])
def test_resistor_sizes(start, devices, name, part, count):
    resistor = getattr(start, part)
    sizes = [(device, found) for key, (_, device, found) in devices.items() if group(key) == name]
    assert sizes == [(resistor.device, {"l": resistor.length})] * count


@pytest.mark.parametrize("name, part, count", [("CREF", "c_ref", 2), ("CC", "c_c", 1), ("COUT", "c_out", 9)])
def test_capacitor_sizes(start, devices, name, part, count):
    capacitor = getattr(start, part)
    sizes = [(device, found) for key, (_, device, found) in devices.items() if group(key) == name]
    assert sizes == [(capacitor.device, {"w": capacitor.width, "l": capacitor.length})] * count


@pytest.mark.parametrize("name, part, count", [
    ("MPAIR_REF", "pair", 2),
    ("MPAIR_FB", "pair", 2),
    ("MMIRROR_IN", "mirror", 4),
    ("MMIRROR_OUT", "mirror", 4),
    ("MPASS", "pass_device", 8),
    ("MPAIR_DUMMY", "pair", 2),
    ("MMIRROR_DUMMY", "mirror", 2),
])
def test_finger_sizes(start, devices, name, part, count):
    transistor = getattr(start, part)
    sizes = [(device, found["w"], found["l"]) for key, (_, device, found) in devices.items() if group(key) == name]
    assert sizes == [(transistor.device, transistor.finger_width, transistor.length)] * count


# Hand figures from the drawn diffusion: every strip is 0.29 um wide and as tall as the finger, and a strip
# between two gates is split between them. The pass device has sources at both ends. The pair and the mirror
# have a dummy finger at each end, so every strip of theirs is shared, and a dummy has the whole outer strip.
# Magic gives the same figures for the pass device and for every pair and mirror finger (signoff extract
# signoff/sib_ldo.toml, build/extracted/sib_ldo.spice); it lumps a dummy's two sides, so the dummies have none
# of its figures to match.
@pytest.mark.parametrize("name, junctions", [
    ("MPASS_0", {"ad": 0.725, "pd": 5.29, "as": 1.45, "ps": 10.58}),
    ("MPASS_3", {"ad": 0.725, "pd": 5.29, "as": 0.725, "ps": 5.29}),
    ("MPASS_7", {"ad": 0.725, "pd": 5.29, "as": 1.45, "ps": 10.58}),
    ("MPAIR_REF_0", {"ad": 0.5655, "pd": 4.19, "as": 0.5655, "ps": 4.19}),
    ("MPAIR_FB_1", {"ad": 0.5655, "pd": 4.19, "as": 0.5655, "ps": 4.19}),
    ("MPAIR_DUMMY_0", {"ad": 0.5655, "pd": 4.19, "as": 1.131, "ps": 8.38}),
])
def test_junctions_by_hand(devices, name, junctions):
    found = devices[name][2]
    assert {key: found[key] for key in junctions} == pytest.approx(junctions, abs=1e-9)


@pytest.mark.parametrize("name, source_strips", [("MPAIR_REF", 0), ("MPAIR_FB", 0), ("MMIRROR_IN", 0),
                                                 ("MMIRROR_OUT", 0), ("MPASS", 1)])
def test_junctions_add_up_to_the_drawn_strips(start, devices, name, source_strips):
    sizes = [found for key, (_, _, found) in devices.items() if group(key) == name]
    fingers = len(sizes)
    width = sizes[0]["w"]
    assert sum(size["ad"] for size in sizes) == pytest.approx(fingers / 2 * 0.29 * width)
    assert sum(size["as"] for size in sizes) == pytest.approx((fingers / 2 + source_strips) * 0.29 * width)


def test_ladder_tap_after_twelve_stripes(devices):
    # r0 is the upper end of every stripe, r1 the lower
    above = {nets[1]: nets[0] for key, (nets, _, _) in devices.items() if group(key) == "RLADDER"}
    walk = ["VSS"]
    while walk[-1] in above:
        walk.append(above[walk[-1]])
    assert walk.index("REF_1V2") == 12
    assert (len(walk), walk[-1]) == (19, "VDD_1V8")


def test_no_multiplier(text):
    assert "m=" not in text


# stacked C_out

@pytest.fixture(scope="module")
def stacked(start):
    return replace(start, c_out=replace(start.c_out, stacked=True))


@pytest.mark.parametrize("cell", ["sib_ldo", "sib_ldo_trim"])
def test_stacked_unit_is_both_mims(stacked, cell):
    _, found = netlist.cells(stacked)[cell]
    unit = stacked.c_out
    sizes = {"w": unit.width, "l": unit.length}
    lower = [(item.device, item.nets, dict(item.sizes)) for item in found if item.group == "COUT"]
    upper = [(item.device, item.nets, dict(item.sizes)) for item in found if item.group == "COUT_STACK"]
    assert lower == [("cap_mim_m3_1", ("VDD_1V2", "VSS"), sizes)] * unit.units
    assert upper == [("cap_mim_m3_2", ("VSS", "VDD_1V2"), sizes)] * unit.units


def test_stacked_unit_in_the_parametric_copy(stacked):
    text = netlist.write_parametric(stacked, "designs/start.toml")
    upper = [line for line in text.splitlines() if line.startswith("XCOUT_STACK_")]
    assert upper == [f"XCOUT_STACK_{index} VSS VDD_1V2 sky130_fd_pr__cap_mim_m3_2 w={{c_out_w}} l={{c_out_l}}"
                     for index in range(stacked.c_out.units)]


def test_no_upper_mim_unless_stacked(start):
    assert not [item for item in netlist.instances(start) if item.device == "cap_mim_m3_2"]


def test_kit_pins_of_the_upper_mim(start):
    # both subcircuits take c0 c1, and Magic extracts cap2m, whose met5 plate is on VSS, as the first
    root = kit_root(start.kit) / "libs.tech"
    models = (root / "combined" / "continuous" / "models_capacitors.spice").read_text()
    for device in ("cap_mim_m3_1", "cap_mim_m3_2"):
        assert re.search(rf"^\.subckt\s+{PREFIX}{device}\s+c0\s+c1\s", models, re.M), device
    tech = (root / "magic" / f"{start.kit}.tech").read_text()
    assert re.search(rf"^\s*device\s+csubcircuit\s+{PREFIX}cap_mim_m3_2\s+\*mimcap2\s+\*m4\s", tech, re.M)
