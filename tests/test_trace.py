from pathlib import Path

import pytest

from sibrailsizer import design, kit, parasitics, trace
from sibrailsizer.parasitics import ParasiticError

CASES = Path(__file__).resolve().parent / "cases" / "trace"
ROOT = CASES.parents[2]
NETS = ("LPI", "SENSE", "TAP_1")


def capacitors(lines):
    return sorted(" ".join(words[1:]) for words in lines if words and words[0][0] == "C")


def test_joined_drops_the_wiring_and_names_every_node_by_its_net():
    lines = trace.joined(CASES / "pieces.spice")
    assert not [words for words in lines if words and words[0][0] == "R"]
    assert ["X2", "LPI", "CODE3", "TAP_1", "VDD_1V8", "sky130_fd_pr__pfet_01v8_lvt", "w=1.66", "l=0.545"] in lines
    assert capacitors(lines) == ["CODE3 VDD_1V8 9f", "LPI SENSE 3f", "LPI SENSE 4f", "TAP_1 CODE3 1f", "TAP_1 LPI 2f"]


def test_lumped_keeps_couplings_over_5_ff_and_moves_the_rest_to_vss():
    lines = trace.lumped(CASES / "pieces.spice", NETS, parasitics.COUPLING)
    assert capacitors(lines) == ["LPI SENSE 7e-15", "LPI VSS 2e-15", "TAP_1 VSS 1e-15", "TAP_1 VSS 2e-15"]
    assert lines[-1] == [".ends", "cell"]


def test_lumped_keeps_every_coupling_at_zero():
    lines = trace.lumped(CASES / "pieces.spice", NETS, 0.0)
    assert capacitors(lines) == ["LPI SENSE 7e-15", "LPI TAP_1 2e-15", "TAP_1 VSS 1e-15"]


def test_lumped_keeps_one_group_whatever_its_size():
    lines = trace.lumped(CASES / "pieces.spice", NETS, parasitics.COUPLING, ("LPI", "TAP"))
    assert capacitors(lines) == ["LPI SENSE 7e-15", "LPI TAP_1 2e-15", "TAP_1 VSS 1e-15"]


def test_groups_of_the_lumped_couplings():
    assert trace.kind_of("TREE_3_1") == "TREE" and trace.kind_of("TAPE") == "CORE" and trace.kind_of("LPI") == "LPI"
    assert trace.groups(CASES / "pieces.spice", NETS, parasitics.COUPLING) == {("LPI", "TAP"): [pytest.approx(2e-15)]}
    assert trace.groups(CASES / "pieces.spice", NETS, 0.0) == {}


def test_end_to_end_by_hand():
    assert trace.end_to_end(CASES / "pieces.spice", NETS) == pytest.approx({"LPI": 400.0, "SENSE": 0.0, "TAP_1": 20.0})


def test_end_to_end_takes_the_largest_in_either_order(tmp_path):
    text = (CASES / "pieces.spice").read_text().splitlines()
    body = [line for line in text if line.startswith(("X", "R", "C"))]
    others = [line for line in text if line not in body]
    reversed_path = tmp_path / "reversed.spice"
    reversed_path.write_text("\n".join(others[:-1] + body[::-1] + others[-1:]) + "\n")
    assert trace.end_to_end(reversed_path, ("LPI",)) == pytest.approx({"LPI": 400.0})


@pytest.mark.parametrize("name, message", [
    ("garbled_resistance.spice", "'twenty' is not a value"),
    ("resistor_between_nets.spice", "joins TAP_1 to SENSE"),
    ("two_cells.spice", "2 .ends lines"),
    ("missing.spice", "missing"),
])
def test_unusable_extractions_are_refused(name, message):
    with pytest.raises(ParasiticError, match=message):
        trace.joined(CASES / name)


def test_cut_off_piece_is_refused():
    with pytest.raises(ParasiticError, match="do not connect"):
        trace.end_to_end(CASES / "open_lpi.spice", ("LPI",))


def test_garbled_resistance_is_refused_by_end_to_end():
    with pytest.raises(ParasiticError, match="not a resistance"):
        trace.end_to_end(CASES / "garbled_resistance.spice", ("TAP_1",))


def test_net_without_devices_is_refused():
    with pytest.raises(ParasiticError, match="no device has a terminal on VMIL"):
        trace.end_to_end(CASES / "pieces.spice", ("VMIL",))


def test_run_refuses_a_missing_extraction_before_any_simulation(tmp_path):
    start = design.load(ROOT / "designs" / "sib_ldo.toml")
    estimate = parasitics.load(ROOT / "designs" / "sib_ldo_trim.parasitics.toml", parasitics.TRIM_NETS)
    point = trace.Point(kit.corner(ROOT / "signoff" / "sib_ldo.limits.toml", "ff_125"), "0", 15)
    with pytest.raises(ParasiticError, match="missing"):
        trace.run(start, "sib_ldo_trim", CASES / "missing.spice", estimate, point, tmp_path)
    assert not list(tmp_path.iterdir())


def test_schematic_with_the_estimate_holds_its_capacitors_and_resistances():
    start = design.load(ROOT / "designs" / "sib_ldo.toml")
    estimate = parasitics.load(ROOT / "designs" / "sib_ldo_trim.parasitics.toml", parasitics.TRIM_NETS)
    text = trace.schematic(start, estimate, "sib_ldo_trim")
    assert "RSERIES_SUPPLY VDD_1V8 PASS_SOURCE" in text and "CPAR_LPI LPI VSS" in text
    assert text.index("CPAR_LPI") < text.index(".ends sib_ldo_trim")
