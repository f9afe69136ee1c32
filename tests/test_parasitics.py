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
    found = Estimate(dict(base.to_vss), dict(base.between))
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
    fresh = Estimate(dict(short.to_vss), {**short.between, ("VBP", "VGSO"): 6 * FEMTO})
    assert parasitics.differences(short, fresh) == ["between VBP VGSO: committed 0.000 fF, extracted 6.000 fF"]


# sib_ldo_trim's estimate holds its own nets

TRIM_ESTIMATE = CASES.parents[2] / "designs" / "sib_ldo_trim.parasitics.toml"


def test_trim_estimate_has_lpi_and_the_dac_nets():
    found = parasitics.load(TRIM_ESTIMATE, parasitics.TRIM_NETS)
    assert set(found.to_vss) == set(parasitics.TRIM_NETS)
    assert {"LPI", "SENSE", "TAP_15", "TREE_3_1"} <= set(found.to_vss)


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
# same design, from signoff run signoff/sib_ldo.toml on the sized design (build/signoff/sib_ldo/spec/values.csv).
ROOT = CASES.parents[2]
EXTRACTED = {"design": ROOT / "designs" / "sib_ldo.toml", "pm_deg": 67.46, "undershoot_mv": 58.8}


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


@pytest.mark.xfail(strict=False, raises=AssertionError, reason="listed miss: the estimate gives 63.4 deg against 67.5 deg after "
                   "extraction, because the extraction's wiring resistance adds about 5 deg that a "
                   "capacitance-only estimate can't see (doc/parasitics.rst)")
def test_estimate_phase_margin_against_extraction():
    assert estimated("lstb", "tt_m40", "200u", "pm_deg") == pytest.approx(EXTRACTED["pm_deg"], abs=2.0)


def test_estimate_undershoot_against_extraction():
    assert estimated("load_step", "ss_125", "0 to 200u", "undershoot_mv") == pytest.approx(
        EXTRACTED["undershoot_mv"], abs=2.0)
