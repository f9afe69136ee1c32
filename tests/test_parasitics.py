import tempfile
from pathlib import Path

import pytest

from sibrailsizer import design, kit, parasitics, session
from sibrailsizer.parasitics import Estimate, ParasiticError

CASES = Path(__file__).resolve().parent / "cases" / "parasitics"
FEMTO = 1e-15


@pytest.fixture(scope="module")
def short():
    return parasitics.estimate(parasitics.couplings(CASES / "short.spice"))


def test_sums_for_each_net(short):
    # VGSO: 10 + 5 to VSS, 4 from VBP under the coupling limit; VBP: 4 from VGSO and 3 to VDD_1V8
    assert short.to_vss["VGSO"] == pytest.approx(19 * FEMTO)
    assert short.to_vss["VMIL"] == pytest.approx(2 * FEMTO)
    assert short.to_vss["VBP"] == pytest.approx(7 * FEMTO)
    assert short.to_vss["VS"] == pytest.approx(1.5 * FEMTO)
    assert short.to_vss["REF_1V2"] == pytest.approx(20 * FEMTO)
    assert short.to_vss["VDD_1V2"] == pytest.approx(406 * FEMTO)


def test_coupling_over_the_limit_stays_between_its_nets(short):
    assert short.between == {("VGSO", "VMIL"): pytest.approx(70 * FEMTO)}


@pytest.mark.parametrize("coupling, kept", [(3.99 * FEMTO, True), (4.01 * FEMTO, False), (0.0, True)])
def test_coupling_just_either_side_of_the_limit(coupling, kept):
    found = parasitics.estimate(parasitics.couplings(CASES / "short.spice"), coupling=coupling)
    assert (("VBP", "VGSO") in found.between) == kept
    assert found.to_vss["VBP"] == pytest.approx((3 if kept else 7) * FEMTO)
    assert found.to_vss["VGSO"] == pytest.approx((15 if kept else 19) * FEMTO)


def test_header_says_which_couplings_are_kept(tmp_path):
    every = parasitics.estimate(parasitics.couplings(CASES / "short.spice"), coupling=0.0)
    assert "between every two nets that are coupled" in parasitics.dumps(every, "short.spice", "test")
    path = tmp_path / "estimate.toml"
    path.write_text(parasitics.dumps(every, "short.spice", "test"))
    assert parasitics.load(path).between == pytest.approx(every.between, abs=1e-18)


def test_coupling_of_each_cell():
    assert parasitics.coupling_of("sib_ldo") == parasitics.COUPLING
    assert parasitics.coupling_of("sib_ldo_trim") == 0.0
    with pytest.raises(ParasiticError, match="sib_ldo_x"):
        parasitics.coupling_of("sib_ldo_x")


def test_pieces_of_one_net_are_one_net():
    assert parasitics.net_of("vgso__a_8397_20262t6") == "VGSO"
    assert parasitics.net_of("VDD_1V2__label1xn29") == "VDD_1V2"


@pytest.mark.parametrize("case, message", [
    ("missing_net.spice", "net VS has no extracted capacitance"),
    ("garbled_value.spice", r"garbled_value.spice:9: 'two_fF' is not a capacitance"),
    ("absent.spice", "the extracted netlist is missing"),
])
def test_bad_extraction_fails(case, message):
    with pytest.raises(ParasiticError, match=message):
        parasitics.estimate(parasitics.couplings(CASES / case))


def test_file_round_trip(short, tmp_path):
    path = tmp_path / "estimate.toml"
    path.write_text(parasitics.dumps(short, "short.spice", "test"))
    again = parasitics.load(path)
    assert again.to_vss == pytest.approx(short.to_vss, abs=1e-18)
    assert again.between == pytest.approx(short.between, abs=1e-18)
    assert path.read_text().startswith("# Parasitic estimate: generated")


@pytest.mark.parametrize("text", ["[to_vss]\nVGSO = 1.0\n", "[to_vss]\nVGSO = 'x'\n", "to_vss = 3\n"])
def test_garbled_estimate_fails(tmp_path, text):
    path = tmp_path / "estimate.toml"
    path.write_text(text)
    with pytest.raises(ParasiticError):
        parasitics.load(path)


def moved(base, net, farad):
    found = Estimate(dict(base.to_vss), dict(base.between), dict(base.series))
    found.to_vss[net] += farad
    return found


@pytest.mark.parametrize("net, change, stale", [
    ("VDD_1V2", 40.5, False),  # 10% of 406 fF is 40.6 fF, over the 5 fF floor
    ("VDD_1V2", 40.7, True),
    ("VS", 4.99, False),       # 10% of 1.5 fF is under the 5 fF floor
    ("VS", 5.01, True),
])
def test_check_tolerances(short, net, change, stale):
    found = parasitics.differences(short, moved(short, net, change * FEMTO))
    assert bool(found) == stale
    if stale:
        assert found[0].startswith(f"to_vss.{net}")


def test_check_sees_a_new_coupling(short):
    fresh = Estimate(dict(short.to_vss), {**short.between, ("VBP", "VGSO"): 6 * FEMTO}, dict(short.series))
    assert parasitics.differences(short, fresh) == ["between VBP VGSO: committed 0.000 fF, extracted 6.000 fF"]


# series resistance of the pass device

def test_series_of_two_fingers_by_hand():
    # 10 || 40 + 30 || 60 to the sources tied, 3 || 6 + 2 || (1.5 + 0.5) from the drains tied; the mirror's
    # output, the low-Vt pfet and the nfet on VGSO would each change these if taken for pass fingers
    assert parasitics.series(CASES / "two_fingers.spice") == {"VDD_1V8": pytest.approx(28.0, rel=1e-9),
                                                              "VDD_1V2": pytest.approx(3.0, rel=1e-9)}


def test_series_of_the_bridge_by_hand():
    # delta to star of 10, 20, 30: 3.333 + (5 + 40) || (10 + 50)
    assert parasitics.series(CASES / "bridge.spice")["VDD_1V8"] == pytest.approx(10 / 3 + 45 * 60 / 105, rel=1e-9)


BRIDGE_ENDS = {"VDD_1V8": ("VDD_1V8__s_1", "VDD_1V8__s_2"), "VDD_1V2": ("VDD_1V2__d_1", "VDD_1V2__d_2")}


@pytest.mark.parametrize("case", ["two_fingers.spice", "bridge.spice"])
def test_series_matches_ngspice(ngspice, tmp_path, case):
    # the case's resistors verbatim, each port grounded and 1 A into its fingers' nodes tied by 0 V sources;
    # rshunt keeps the other nets' floating pieces solvable and adds under 1e-9 of error
    resistors = [line for line in (CASES / case).read_text().splitlines() if line.startswith("R")]
    deck = [f"* resistors of {case} with the pass fingers tied", *resistors, ".option rshunt=1e12"]
    for port, ends in BRIDGE_ENDS.items():
        deck += [f"v{port} {port} 0 0", f"i{port} 0 tie_{port} 1"]
        deck += [f"v{port}_{index} tie_{port} {node} 0" for index, node in enumerate(ends)]
    deck += [".control", "op", "print v(tie_vdd_1v8) v(tie_vdd_1v2)", ".endc", ".end", ""]
    simulated = ngspice(tmp_path, "series", "\n".join(deck), ["v(tie_vdd_1v8)", "v(tie_vdd_1v2)"])
    found = parasitics.series(CASES / case)
    assert found["VDD_1V8"] == pytest.approx(simulated["v(tie_vdd_1v8)"], rel=1e-5)
    assert found["VDD_1V2"] == pytest.approx(simulated["v(tie_vdd_1v2)"], rel=1e-5)


def test_short_extraction_carries_its_series(short):
    assert short.series == {"VDD_1V8": pytest.approx(19.7), "VDD_1V2": pytest.approx(4.2)}


@pytest.mark.parametrize("case, message", [
    ("no_pass_device.spice", "no pfet_01v8 with its gate on VGSO"),
    ("missing_output_net.spice", "pass finger X0 has its gate on VGSO but is not between VDD_1V8 and VDD_1V2"),
    ("missing_port.spice", "VDD_1V2 is not a port of the extracted subcircuit"),
    ("open_supply.spice", r"the pieces of VDD_1V8 do not connect its port to the devices"),
    ("open_output.spice", r"the pieces of VDD_1V2 do not connect its port to the devices"),
    ("garbled_resistance.spice", r"garbled_resistance.spice:14: 'ten' is not a resistance"),
    ("negative_resistance.spice", r"negative_resistance.spice:11: '-30' is not a resistance"),
    ("resistor_without_value.spice", r"resistor_without_value.spice:17: a resistor needs two nodes and a value"),
    ("three_node_finger.spice", r"three_node_finger.spice:4: a pfet_01v8 needs four nodes"),
    ("absent.spice", "absent.spice: the extracted netlist is missing"),
])
def test_bad_extraction_for_series_fails(case, message):
    with pytest.raises(ParasiticError, match=message):
        parasitics.series(CASES / case)


def test_extraction_without_pass_device_fails_the_estimate():
    with pytest.raises(ParasiticError, match="short_without_pass_device.spice: no pfet_01v8"):
        parasitics.estimate(parasitics.couplings(CASES / "short_without_pass_device.spice"))


def test_estimate_needs_the_couplings_of_an_extraction(short):
    pairs = dict(parasitics.couplings(CASES / "short.spice"))
    with pytest.raises(ParasiticError, match="series resistance"):
        parasitics.estimate(pairs)


def test_series_round_trip(short, tmp_path):
    path = tmp_path / "estimate.toml"
    path.write_text(parasitics.dumps(short, "short.spice", "test"))
    assert "[series]\nVDD_1V8 = 19.700\nVDD_1V2 = 4.200\n" in path.read_text()
    assert parasitics.load(path).series == {"VDD_1V8": 19.7, "VDD_1V2": 4.2}


def test_estimate_without_series_is_not_written(short):
    with pytest.raises(ParasiticError, match="no series resistance of VDD_1V2"):
        parasitics.dumps(Estimate(dict(short.to_vss), dict(short.between), {"VDD_1V8": 19.7}), "short.spice", "test")


@pytest.mark.parametrize("before, after, message", [
    ("[series]\nVDD_1V8 = 19.700\nVDD_1V2 = 4.200\n", "", "no \\[series\\] table"),
    ("VDD_1V2 = 4.200\n", "", "series.VDD_1V2 is missing"),
    ("VDD_1V2 = 4.200", "VDD_1V2 = -4.200", "series.VDD_1V2 is missing or not a resistance"),
    ("VDD_1V8 = 19.700", "VDD_1V8 = nan", "series.VDD_1V8 is missing or not a resistance"),
    ("VDD_1V8 = 19.700", "VDD_1V8 = '19.7'", "series.VDD_1V8 is missing or not a resistance"),
    ("VDD_1V8 = 19.700", "VDD_1V8 = true", "series.VDD_1V8 is missing or not a resistance"),
    ("VDD_1V8 = 19.700", "VDD_1V8 = 19.700\nVSS = 1.0", "series.VSS is not a series resistance"),
    ("VDD_1V8 = 19.700", "VDD_1V8 = 19.7 Ohm", "Expected newline|Invalid"),
])
def test_garbled_series_fails(short, tmp_path, before, after, message):
    text = parasitics.dumps(short, "short.spice", "test")
    assert before in text
    path = tmp_path / "estimate.toml"
    path.write_text(text.replace(before, after))
    with pytest.raises(ParasiticError, match=message):
        parasitics.load(path)


def resistance_moved(base, port, ohm):
    return Estimate(dict(base.to_vss), dict(base.between), {**base.series, port: base.series[port] + ohm})


@pytest.mark.parametrize("port, change, stale", [
    ("VDD_1V8", 1.96, False),   # 10% of 19.7 Ohm is 1.97 Ohm, over the 1 Ohm floor
    ("VDD_1V8", 1.98, True),
    ("VDD_1V8", -1.96, False),
    ("VDD_1V8", -1.98, True),
    ("VDD_1V2", 0.99, False),   # 10% of 4.2 Ohm is under the 1 Ohm floor
    ("VDD_1V2", 1.01, True),
    ("VDD_1V2", -0.99, False),
    ("VDD_1V2", -1.01, True),
])
def test_series_tolerances(short, port, change, stale):
    found = parasitics.differences(short, resistance_moved(short, port, change))
    assert bool(found) == stale
    if stale:
        assert found == [f"series.{port}: committed {short.series[port]:.3f} Ohm, "
                         f"extracted {short.series[port] + change:.3f} Ohm"]


@pytest.mark.parametrize("side", ["committed", "fresh"])
def test_series_missing_on_either_side_is_stale(short, side):
    bare = Estimate(dict(short.to_vss), dict(short.between))
    committed, fresh = (bare, short) if side == "committed" else (short, bare)
    found = parasitics.differences(committed, fresh)
    assert len(found) == 2 and all("nothing" in line for line in found)


def test_committed_estimates_carry_the_series_resistance():
    designs = CASES.parents[2] / "designs"
    for path, nets in [(designs / "sib_ldo.parasitics.toml", parasitics.NETS),
                       (designs / "sib_ldo_trim.parasitics.toml", parasitics.TRIM_NETS)]:
        found = parasitics.load(path, nets)
        assert set(found.series) == set(parasitics.SERIES) and min(found.series.values()) > 0


# sib_ldo_trim's estimate holds its own nets

TRIM_ESTIMATE = CASES.parents[2] / "designs" / "sib_ldo_trim.parasitics.toml"


def test_trim_estimate_has_lpi_and_the_dac_nets():
    found = parasitics.load(TRIM_ESTIMATE, parasitics.TRIM_NETS)
    assert set(found.to_vss) == set(parasitics.TRIM_NETS)
    assert {"LPI", "SENSE", "TAP_15", "TREE_3_1"} <= set(found.to_vss)


def test_trim_estimate_keeps_the_small_couplings_of_the_dac():
    found = parasitics.load(TRIM_ESTIMATE, parasitics.TRIM_NETS)
    assert 0 < found.between[("LPI", "TREE_3_1")] < parasitics.COUPLING
    assert 0 < found.between[("TREE_2_3", "TREE_3_1")] < parasitics.COUPLING


def test_trim_estimate_is_refused_as_sib_ldo_estimate():
    with pytest.raises(ParasiticError, match="LPI"):
        parasitics.load(TRIM_ESTIMATE, parasitics.NETS)


def test_trim_nets_missing_from_an_extraction_fail():
    with pytest.raises(ParasiticError, match="SENSE has no extracted capacitance"):
        parasitics.estimate(parasitics.couplings(CASES / "short.spice"), parasitics.TRIM_NETS)


def test_estimate_of_an_unknown_cell_is_refused():
    with pytest.raises(ParasiticError, match="sib_ldo_x"):
        parasitics.nets_of("sib_ldo_x")


def test_capacitor_lines(short):
    text = parasitics.lines(short)
    assert "CPAR_VGSO_VMIL VGSO VMIL 7e-14" in text and "CPAR_VS VS VSS 1.5e-15" in text


# Finding 9: the sessions with the committed estimate against signoff's figures on the extracted layout of the
# same design, from signoff run signoff/sib_ldo.toml on commit 706f433 (build/signoff/sib_ldo/spec/values.csv).
ROOT = CASES.parents[2]
EXTRACTED = {"design": ROOT / "designs" / "sib_ldo.toml", "pm_deg": 59.92, "undershoot_mv": 50.16}


def estimated(name, corner_name, load, figure):
    start = design.load(EXTRACTED["design"])
    corner = kit.corner(ROOT / "signoff" / "sib_ldo.limits.toml", corner_name)
    estimate = parasitics.load(ROOT / "designs" / "sib_ldo.parasitics.toml")
    with tempfile.TemporaryDirectory() as folder:
        running = session.Session(start, corner, Path(folder), names=(name,), parasitics=estimate)
        try:
            return running.run(start, name, load)[figure]
        finally:
            running.close()


def test_estimate_phase_margin_against_extraction():
    assert estimated("lstb", "tt_m40", "200u", "pm_deg") == pytest.approx(EXTRACTED["pm_deg"], abs=2.0)


def test_estimate_undershoot_against_extraction():
    assert estimated("load_step", "ss_125", "0 to 200u", "undershoot_mv") == pytest.approx(
        EXTRACTED["undershoot_mv"], abs=2.0)


# C_out's plates behind the wiring from the VDD_1V2 and VSS ports

def test_c_out_plates_resistance_by_hand():
    found = parasitics.series(CASES / "cout_plates.spice")
    assert found == pytest.approx({"VDD_1V8": 10.0, "VDD_1V2": 5.0, "C_OUT_TOP": 4.0, "C_OUT_BOTTOM": 6.0})


def test_c_out_plates_go_into_the_estimate_and_back(tmp_path):
    fresh = parasitics.estimate(parasitics.couplings(CASES / "cout_plates.spice"), ("VGSO",))
    path = tmp_path / "estimate.toml"
    path.write_text(parasitics.dumps(fresh, "cout_plates.spice", "test"))
    again = parasitics.load(path, ("VGSO",))
    assert again.series == pytest.approx(fresh.series) and "C_OUT_TOP" in again.series


@pytest.mark.parametrize("change, stale", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_c_out_plates_check_just_past_one_ohm(change, stale):
    base = Estimate({}, {}, {"VDD_1V8": 19.7, "VDD_1V2": 30.0, "C_OUT_TOP": 2.5, "C_OUT_BOTTOM": 7.8})
    fresh = Estimate({}, {}, dict(base.series, C_OUT_TOP=2.5 + change))
    found = parasitics.differences(base, fresh)
    assert bool(found) == stale
    if stale:
        assert found[0].startswith("series.C_OUT_TOP")


def test_c_out_plates_missing_on_one_side_is_stale():
    base = Estimate({}, {}, {"VDD_1V8": 19.7, "VDD_1V2": 30.0, "C_OUT_TOP": 2.5, "C_OUT_BOTTOM": 7.8})
    fresh = Estimate({}, {}, {"VDD_1V8": 19.7, "VDD_1V2": 30.0})
    assert parasitics.differences(base, fresh) == ["series.C_OUT_TOP: committed 2.500 Ohm, extracted nothing",
                                                   "series.C_OUT_BOTTOM: committed 7.800 Ohm, extracted nothing"]


# Finding 16: sib_ldo_trim's sessions with its own estimate against signoff's extracted trim figures, from signoff run
# signoff/sib_ldo.toml on commit 706f433 (spec/values.csv). Code 15 missed by 2.2 deg on the earlier design until the
# estimate kept the couplings under 5 fF between the DAC's nets (doc/attempts/trim_estimate_1.rst).
TRIM_EXTRACTED = {("tt_m40", "200u", 0): 66.33, ("ff_125", "0", 15): 72.74}


def trim_estimated(corner_name, load, code):
    start = design.load(EXTRACTED["design"])
    corner = kit.corner(ROOT / "signoff" / "sib_ldo.limits.toml", corner_name)
    estimate = parasitics.load(ROOT / "designs" / "sib_ldo_trim.parasitics.toml", parasitics.TRIM_NETS)
    with tempfile.TemporaryDirectory() as folder:
        running = session.Session(start, corner, Path(folder), names=("trim_lstb",), parasitics=estimate,
                                  cell="sib_ldo_trim")
        try:
            return running.run(start, "trim_lstb", load, code)["pm_deg"]
        finally:
            running.close()


def test_trim_estimate_against_extraction_at_code_0():
    assert trim_estimated("tt_m40", "200u", 0) == pytest.approx(TRIM_EXTRACTED[("tt_m40", "200u", 0)], abs=2.0)


def test_trim_estimate_against_extraction_at_code_15():
    assert trim_estimated("ff_125", "0", 15) == pytest.approx(TRIM_EXTRACTED[("ff_125", "0", 15)], abs=2.0)
