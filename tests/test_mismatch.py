import math
from pathlib import Path

import pytest

from sibrailsizer import design, equations, mismatch, models, montecarlo, netlist, spice
from sibrailsizer.design import kit_root

SIZED = Path(__file__).resolve().parents[1] / "designs" / "sib_ldo.toml"


@pytest.fixture(scope="module")
def sized():
    return design.load(SIZED)


@pytest.fixture(scope="module")
def terms(sized):
    return mismatch.coefficients(sized.kit)


# coefficients

def test_coefficients_are_read_from_the_kit(terms):
    assert [term.quantity for term in terms["nfet_01v8"]] == ["delvto"]
    assert [term.quantity for term in terms["pfet_01v8"]] == ["delvto"]
    assert [term.quantity for term in terms["res_high_po_0p35"]] == ["head", "body"]
    for device in mismatch.DEVICES:
        for term in terms[device]:
            assert term.value > 0.0 and math.isfinite(term.value), term
            assert term.name.startswith("sw_mm_")


def test_coefficients_scale_with_size(terms):
    (nfet,) = terms["nfet_01v8"]
    head, body = terms["res_high_po_0p35"]
    assert body.width == 0.35
    assert 0.0 < nfet.sigma(4.0, 4.0) < nfet.sigma(1.0, 1.0)
    assert body.sigma(0.35, 40.0) == pytest.approx(body.sigma(0.35, 10.0) / 2.0)
    assert head.sigma(0.35, 40.0) == pytest.approx(head.sigma(0.35, 10.0))


def combined_copy(tmp_path, leave_out):
    """The kit's combined folder as links, without the file leave_out."""
    source = kit_root("sky130A") / "libs.tech" / "combined"
    for name in (mismatch.GLOBAL_FILE, mismatch.FET_FILE, mismatch.RESISTOR_FILE, mismatch.WRAPPER_FILE):
        if name != leave_out:
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            (tmp_path / name).symlink_to(source / name)
    return source


@pytest.mark.parametrize("leave_out", [mismatch.GLOBAL_FILE, mismatch.FET_FILE, mismatch.WRAPPER_FILE])
def test_coefficients_fail_on_a_missing_file(tmp_path, leave_out):
    combined_copy(tmp_path, leave_out)
    with pytest.raises(mismatch.MismatchError, match=leave_out.split("/")[-1]):
        mismatch.coefficients(root=tmp_path)


def test_coefficients_fail_on_a_missing_term(tmp_path):
    source = combined_copy(tmp_path, mismatch.GLOBAL_FILE)
    text = (source / mismatch.GLOBAL_FILE).read_text()
    kept = [line for line in text.splitlines() if "sw_mm_vth0_sky130_fd_pr__pfet_01v8 =" not in line]
    assert len(kept) == len(text.splitlines()) - 1
    (tmp_path / mismatch.GLOBAL_FILE).write_text("\n".join(kept))
    with pytest.raises(mismatch.MismatchError, match=r"models_global\.spice: no mismatch term "
                                                     r"sw_mm_vth0_sky130_fd_pr__pfet_01v8"):
        mismatch.coefficients(root=tmp_path)


# offsets

def test_offsets_cover_each_group_and_repeat_with_the_seed(sized, terms):
    for group, prefixes in mismatch.GROUPS.items():
        drawn = mismatch.offsets(sized, group, 3, terms=terms)
        names = [instance.name for instance in netlist.instances(sized) if instance.group in prefixes]
        assert list(drawn) == names
        assert drawn == mismatch.offsets(sized, group, 3, terms=terms)
        assert drawn != mismatch.offsets(sized, group, 4, terms=terms)
    with pytest.raises(mismatch.MismatchError, match="tail"):
        mismatch.offsets(sized, "tail", 1, terms=terms)


# apply, on two instances

# each finger's gate is driven so that its drain holds 0.9 V at a fixed current, so the gate moves by
# exactly the threshold offset (a diode-connected finger would move 0.3% less, by its gds/gm)
PAIRS = {
    "nfet": ("MPAIR_REF_0", "MPAIR_REF_1", "pair",
             "X{name} d{node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=1.085\ni{name} vdd d{node} 10u\n"
             "E{name} {node} 0 d{node} mid 1e4"),
    "pfet": ("MMIRROR_IN_0", "MMIRROR_IN_1", "mirror",
             "X{name} d{node} {node} vdd vdd sky130_fd_pr__pfet_01v8 w=2.32 l=1.12\ni{name} d{node} 0 5u\n"
             "E{name} {node} 0 d{node} mid 1e4"),
    "stripe": ("RLADDER_0", "RLADDER_1", "ladder",
               "X{name} {node} 0 0 sky130_fd_pr__res_high_po_0p35 l=39.99\ni{name} vdd {node} 10u"),
}


@pytest.mark.parametrize("kind", PAIRS)
def test_apply_moves_only_the_named_instance(tmp_path, sized, terms, typical, kind):
    moved, kept, group, template = PAIRS[kind]
    circuit = "\n".join(template.format(name=name, node=name.lower()) for name in (moved, kept))
    offset = mismatch.offsets(sized, group, 11, terms=terms)[moved]
    applied = mismatch.apply(circuit, {moved: offset})
    assert template.format(name=kept, node=kept.lower()) in applied

    shift = "v({0}) / v({1}) - 1" if kind == "stripe" else "v({0}) - v({1})"
    deck = "\n".join([f"* mismatch offset on {moved}",
                      *models.lines(typical.process, typical.res, typical.cap, typical.temp, sized.kit),
                      "vdd vdd 0 1.8", "vmid mid 0 0.9", applied, ".control", "op",
                      f"let shift = {shift.format(moved.lower(), kept.lower())}", "print shift", ".endc", ".end"])
    found = spice.run(deck, tmp_path, ["shift"], kind)
    assert found["shift"] == pytest.approx(offset, rel=1e-3)


def test_apply_rejects_an_unknown_instance():
    circuit = "XMPAIR_REF_0 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\nXMPAIR_REF_1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1"
    with pytest.raises(mismatch.MismatchError, match="MPAIR_REF_2"):
        mismatch.apply(circuit, {"MPAIR_REF_0": 0.001, "MPAIR_REF_2": 0.001})
    with pytest.raises(mismatch.MismatchError, match="CREF_0"):
        mismatch.apply("XCREF_0 a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10", {"CREF_0": 0.001})


# hand figures against the dc bench

def test_hand_gains_match_the_dc_bench(tmp_path, sized, typical):
    """A known offset on one side of each group moves the output as the hand figures assume."""
    point = equations.operating_point(sized, typical, 0.0, tmp_path / "op")
    hand = mismatch.hand_sigma(sized, typical, terms=None, point=point)
    assert all(value > 0.0 and math.isfinite(value) for value in hand.values()), hand

    plain = netlist.write(sized, "test")
    nominal = spice.run(montecarlo.dc_deck(sized, typical, plain, "0", 1, switch=0), tmp_path / "nominal", ["vout"], "dc")["vout"]
    step, change = 1e-3, 1e-3
    lower = sized.ladder_tap * sized.ladder_unit.stripes
    stripes = sized.ladder_units * sized.ladder_unit.stripes
    gm_ratio = point.devices["MMIRROR_IN"]["gm"] / point.devices["MPAIR_FB"]["gm"]
    cases = {
        "pair": ({instance.name: step for instance in mismatch.members(sized, "pair") if "REF" in instance.name},
                 -step),
        "mirror": ({instance.name: step for instance in mismatch.members(sized, "mirror") if "IN" in instance.name},
                   step * gm_ratio),
        "ladder": ({f"RLADDER_{index}": change for index in range(lower)},
                   typical.vdd * (1 + change) * lower / ((1 + change) * lower + stripes - lower)
                   - typical.vdd * lower / stripes),
    }
    for group, (offsets, expected) in cases.items():
        deck = montecarlo.dc_deck(sized, typical, mismatch.apply(plain, offsets), "0", 1, switch=0)
        vout = spice.run(deck, tmp_path / group, ["vout"], "dc")["vout"]
        assert vout - nominal == pytest.approx(expected, rel=0.03), group
