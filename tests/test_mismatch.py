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
    assert terms["nfet_01v8"][0].element == "msky130_fd_pr__nfet_01v8"
    assert [term.element for term in terms["res_high_po_0p35"]] == ["x0.rhead", "x0.rbody"]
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


def edited_copy(tmp_path, name, old, new):
    """The kit's combined folder as links, with one file copied and one line of it edited."""
    source = combined_copy(tmp_path, name)
    text = (source / name).read_text()
    assert text.count(old) == 1
    (tmp_path / name).write_text(text.replace(old, new))


def test_coefficients_fail_without_the_transistor(tmp_path):
    edited_copy(tmp_path, mismatch.FET_FILE, "\nMsky130_fd_pr__nfet_01v8  d g s b nshort_model",
                "\n* Msky130_fd_pr__nfet_01v8  d g s b nshort_model")
    with pytest.raises(mismatch.MismatchError, match="sky130_fd_pr__nfet_01v8 holds 0 MOSFETs"):
        mismatch.coefficients(root=tmp_path)


def test_coefficients_fail_without_the_body_resistor(tmp_path):
    edited_copy(tmp_path, mismatch.RESISTOR_FILE, "rbody rb r1 rbody_model w = {weff} l = {leff}",
                "rbody rb r1 other_model w = {weff} l = {leff}")
    with pytest.raises(mismatch.MismatchError, match="has 0 resistors of rbody_model"):
        mismatch.coefficients(root=tmp_path)


# the kit's own draws

def test_probes_cover_each_group(sized, terms):
    probes = mismatch.probes(sized, "xdut", terms)
    grouped = [prefix for prefixes in mismatch.GROUPS.values() for prefix in prefixes]
    for instance in netlist.instances(sized):
        name = instance.name.lower()
        if instance.group not in grouped:
            assert not any(key.startswith(f"draw_{name}_") for key in probes), instance.name
        elif instance.device == "res_high_po_0p35":
            assert probes[f"draw_{name}_head"] == f"@r.xdut.x{name}.x0.rhead[resistance]"
            assert probes[f"draw_{name}_body"] == f"@r.xdut.x{name}.x0.rbody[resistance]"
        else:
            assert probes[f"draw_{name}_delvto"] == f"@m.xdut.x{name}.msky130_fd_pr__{instance.device}[delvto]"
    assert len(probes) == 2 * 18 + 4 + 8


def printed_pair(sized, terms, group):
    """A printed sample and nominal run for every probe of the group: 1 mV more delvto, 1% more body."""
    nominal, printed = {}, {}
    for name in mismatch.probes(sized, "xdut", terms):
        if not any(name.startswith(f"draw_{instance.name.lower()}_") for instance in mismatch.members(sized, group)):
            continue
        nominal[name] = 0.0 if name.endswith("_delvto") else 700.0 if name.endswith("_head") else 40000.0
        printed[name] = nominal[name] + (1e-3 if name.endswith("_delvto") else 400.0 if name.endswith("_body") else 0)
    return printed, nominal


def test_drawn_offsets_from_the_printed_draws(sized, terms):
    printed, nominal = printed_pair(sized, terms, "pair")
    printed["draw_mpair_fb_1_delvto"] = -2.5e-3
    assert mismatch.drawn(sized, "pair", printed, nominal, terms) == pytest.approx(
        {"MPAIR_REF_0": 1e-3, "MPAIR_REF_1": 1e-3, "MPAIR_FB_0": 1e-3, "MPAIR_FB_1": -2.5e-3}, abs=1e-15)

    # a stripe's change is its head and body together: 400 Ohm on 40700 Ohm
    printed, nominal = printed_pair(sized, terms, "ladder")
    drawn = mismatch.drawn(sized, "ladder", printed, nominal, terms)
    assert list(drawn) == [f"RLADDER_{index}" for index in range(18)]
    assert drawn["RLADDER_0"] == pytest.approx(400.0 / 40700.0, rel=1e-12)


@pytest.mark.parametrize("value", [None, float("nan"), "1.2e-3", True])
@pytest.mark.parametrize("side", ["sample", "nominal run"])
def test_drawn_fails_on_a_missing_or_garbled_draw(sized, terms, value, side):
    printed, nominal = printed_pair(sized, terms, "mirror")
    table = printed if side == "sample" else nominal
    if value is None:
        del table["draw_mmirror_out_2_delvto"]
    else:
        table["draw_mmirror_out_2_delvto"] = value
    with pytest.raises(mismatch.MismatchError, match=f"MMIRROR_OUT_2: the {side} gives draw_mmirror_out_2_delvto"):
        mismatch.drawn(sized, "mirror", printed, nominal, terms)


def test_drawn_fails_on_a_stripe_without_resistance(sized, terms):
    printed, nominal = printed_pair(sized, terms, "ladder")
    nominal["draw_rladder_5_head"] = nominal["draw_rladder_5_body"] = 0.0
    with pytest.raises(mismatch.MismatchError, match="RLADDER_5: stripe of"):
        mismatch.drawn(sized, "ladder", printed, nominal, terms)
    with pytest.raises(mismatch.MismatchError, match="tail"):
        mismatch.drawn(sized, "tail", printed, nominal, terms)


# hand shift of one sample

def test_hand_shift_of_each_group(sized, typical):
    pair = {instance.name: 0.0 for instance in mismatch.members(sized, "pair")}
    assert mismatch.hand_shift(sized, "pair", {**pair, "MPAIR_REF_0": 2e-3}, typical, 0.7) == pytest.approx(-1e-3)
    assert mismatch.hand_shift(sized, "pair", {**pair, "MPAIR_FB_1": 2e-3}, typical, 0.7) == pytest.approx(1e-3)

    mirror = {instance.name: 0.0 for instance in mismatch.members(sized, "mirror")}
    assert mismatch.hand_shift(sized, "mirror", {**mirror, "MMIRROR_IN_3": 4e-3}, typical, 0.7) == pytest.approx(
        0.7e-3)
    assert mismatch.hand_shift(sized, "mirror", {**mirror, "MMIRROR_OUT_0": 4e-3}, typical, 0.7) == pytest.approx(
        -0.7e-3)

    # one lower stripe 9% higher: REF = 1.8 (12.09 / 18.09)
    ladder = {instance.name: 0.0 for instance in mismatch.members(sized, "ladder")}
    assert mismatch.hand_shift(sized, "ladder", {**ladder, "RLADDER_3": 0.09}, typical, 0.7) == pytest.approx(
        1.8 * 12.09 / 18.09 - 1.2, rel=1e-12)
    assert mismatch.hand_shift(sized, "ladder", {**ladder, "RLADDER_17": 0.09}, typical, 0.7) == pytest.approx(
        1.8 * 12 / 18.09 - 1.2, rel=1e-12)

    del pair["MPAIR_FB_0"]
    with pytest.raises(mismatch.MismatchError, match="do not match the pair's instances"):
        mismatch.hand_shift(sized, "pair", pair, typical, 0.7)


# apply, on two instances

# each finger's gate is driven so that its drain holds 0.9 V at a fixed current, so the gate moves by
# exactly the threshold offset (a diode-connected finger would move 0.3% less, by its gds/gm)
PAIRS = {
    "nfet": ("MPAIR_REF_0", "MPAIR_REF_1", 1.7e-3,
             "X{name} d{node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=1.085\ni{name} vdd d{node} 10u\n"
             "E{name} {node} 0 d{node} mid 1e4"),
    "pfet": ("MMIRROR_IN_0", "MMIRROR_IN_1", -3.1e-3,
             "X{name} d{node} {node} vdd vdd sky130_fd_pr__pfet_01v8 w=2.32 l=1.12\ni{name} d{node} 0 5u\n"
             "E{name} {node} 0 d{node} mid 1e4"),
    "stripe": ("RLADDER_0", "RLADDER_1", 4.2e-3,
               "X{name} {node} 0 0 sky130_fd_pr__res_high_po_0p35 l=39.99\ni{name} vdd {node} 10u"),
}


@pytest.mark.parametrize("kind", PAIRS)
def test_apply_moves_only_the_named_instance(tmp_path, sized, typical, kind):
    moved, kept, offset, template = PAIRS[kind]
    circuit = "\n".join(template.format(name=name, node=name.lower()) for name in (moved, kept))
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


# the kit's scaling and the split against the full run

def test_term_scales_as_the_kit_draw(tmp_path, terms, typical):
    """At one seed the kit draws the same normal value for one finger at any size, so delvto goes as sigma."""
    lines = [line if not line.startswith(".param MC_MM_SWITCH=") else ".param MC_MM_SWITCH=1"
             for line in models.lines(typical.process, typical.res, typical.cap, typical.temp)]
    found = {}
    for width, length in ((3.36, 1.085), (1.0, 0.5)):
        deck = "\n".join([f"* one finger of {width} by {length} um", ".options seed=7", *lines,
                          f"X1 d d 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}",
                          f"X2 d d 0 0 sky130_fd_pr__pfet_01v8 w={width} l={length}", "vd d 0 0.9", ".control", "op",
                          "let nfet = @m.x1.msky130_fd_pr__nfet_01v8[delvto]",
                          "let pfet = @m.x2.msky130_fd_pr__pfet_01v8[delvto]", "print nfet pfet", ".endc", ".end"])
        printed = spice.run(deck, tmp_path / f"w{width}", ["nfet", "pfet"], "finger")
        found[width, length] = {device: printed[device[:4]] / terms[device][0].sigma(width, length)
                                for device in ("nfet_01v8", "pfet_01v8")}
    for device in ("nfet_01v8", "pfet_01v8"):
        assert abs(found[3.36, 1.085][device]) > 0.05
        assert found[1.0, 0.5][device] == pytest.approx(found[3.36, 1.085][device], rel=1e-4)


@pytest.mark.parametrize("seed", [1, 3])
def test_groups_add_up_to_the_full_sample(tmp_path, sized, terms, typical, seed):
    """Each group alone with the kit's draws of the seed, whose shifts add up to the full run's shift."""
    schematic = netlist.write(sized, "test")
    probes = mismatch.probes(sized, montecarlo.DUT, terms)
    figures = ["vout", *probes]
    nominal = spice.run(montecarlo.probed(montecarlo.dc_deck(sized, typical, schematic, "0", seed, switch=0), probes),
                        tmp_path / "nominal", figures, "dc")
    full = spice.run(montecarlo.probed(montecarlo.dc_deck(sized, typical, schematic, "0", seed), probes),
                     tmp_path / "full", figures, "dc")
    total = 0.0
    for group in mismatch.GROUPS:
        offsets = mismatch.drawn(sized, group, full, nominal, terms)
        deck = montecarlo.dc_deck(sized, typical, mismatch.apply(schematic, offsets), "0", seed, switch=0)
        total += spice.run(deck, tmp_path / group, ["vout"], "dc")["vout"] - nominal["vout"]
    shift = full["vout"] - nominal["vout"]
    assert abs(shift) > 5e-4
    assert total == pytest.approx(shift, abs=5e-5)
