import math
from dataclasses import replace
from pathlib import Path

import pytest

from sibrailsizer import kit, netlist
from compare import within
from sibrailsizer.design import DesignError


# within

@pytest.mark.parametrize("measured", [104.9, 95.1])
def test_within_passes_inside_tolerance(measured):
    assert within("tail_current", 100.0, measured) == pytest.approx(0.049)


@pytest.mark.parametrize("measured", [105.1, 94.9])
def test_within_raises_past_tolerance(measured):
    with pytest.raises(ValueError, match="tail_current"):
        within("tail_current", 100.0, measured)


@pytest.mark.parametrize("expected, measured", [
    (None, 1.0), (1.0, None), (math.nan, 1.0), (1.0, math.nan), (1.0, math.inf), (0.0, 0.0),
])
def test_within_rejects_missing_values(expected, measured):
    with pytest.raises(ValueError, match="r_b"):
        within("r_b", expected, measured)


# ngspice at tt_27

def string(resistor, top):
    """Instance lines of a stripe string from ground up to top."""
    nets = ["0"] + [f"n{index}" for index in range(1, resistor.stripes)] + [top]
    return [f"xr{index} {nets[index + 1]} {nets[index]} 0 sky130_fd_pr__{resistor.device} l={resistor.length}"
            for index in range(resistor.stripes)]


def current(ngspice, models, folder, name, resistor, volts):
    """Current in amperes through a stripe string held at volts."""
    deck = [f"* {name}: {resistor.stripes} stripe(s) of {resistor.length} um at {volts} V", models,
            f"vtest top 0 {volts!r}", *string(resistor, "top"),
            ".control", "op", "let current = -i(vtest)", "print current", ".endc", ".end", ""]
    return ngspice(folder, name, "\n".join(deck), ["current"])["current"]


@pytest.fixture(scope="module")
def operating_point(ngspice, models, start, typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("operating_point")
    (folder / "sib_ldo.spice").write_text(netlist.write(start, "designs/start.toml"))
    deck = ["* sib_ldo operating point, LPI tied to VDD_1V2", models, ".include sib_ldo.spice",
            "xdut vdd vout vout 0 sib_ldo", f"vsupply vdd 0 {typical.vdd:g}",
            ".control", "op", "print v(xdut.ref_1v2) v(xdut.vs) v(vout)", ".endc", ".end", ""]
    return ngspice(folder, "operating_point", "\n".join(deck), ["v(xdut.ref_1v2)", "v(xdut.vs)", "v(vout)"])


@pytest.mark.parametrize("part", ["ladder_unit", "tail", "r_z", "r_b"])
def test_resistance_matches_ngspice(ngspice, models, start, typical, tmp_path, part):
    resistor = getattr(start, part)
    simulated = 0.1 / current(ngspice, models, tmp_path, part, resistor, 0.1)
    within(part, kit.resistance(resistor, start.kit, typical), simulated)


def test_divider_current_matches_ngspice(ngspice, models, start, typical, tmp_path):
    unit = start.ladder_unit
    ladder = replace(unit, stripes=start.ladder_units * unit.stripes)
    expected = typical.vdd / (start.ladder_units * kit.resistance(unit, start.kit, typical))
    within("divider_current", expected, current(ngspice, models, tmp_path, "ladder", ladder, typical.vdd))


def test_reference_tap(operating_point, start, typical):
    within("ref_1v2", typical.vdd * start.ladder_tap / start.ladder_units, operating_point["v(xdut.ref_1v2)"])


@pytest.mark.parametrize("part, node", [("tail", "v(xdut.vs)"), ("r_b", "v(vout)")])
def test_branch_current_matches_ngspice(ngspice, models, start, typical, operating_point, tmp_path, part, node):
    resistor = getattr(start, part)
    volts = operating_point[node]
    expected = volts / kit.resistance(resistor, start.kit, typical)
    within(f"{part}_current", expected, current(ngspice, models, tmp_path, part, resistor, volts))


# stacked MIM

MIM_MODELS = Path(__file__).resolve().parent / "cases" / "mim_models"


def stacked_unit(start):
    return replace(start.c_out, units=1, stacked=True)


def capacitance_in_ngspice(ngspice, models, folder, name, lines):
    """Capacitance in farads from top to ground of the instance lines, from an ac run at 1 MHz."""
    deck = [f"* {name}: capacitance at 1 MHz", models, "vtest top 0 dc 0 ac 1", *lines,
            ".control", "ac lin 1 1meg 1meg", "let capacitance = -imag(i(vtest)) / (2 * pi * 1e6)",
            "print capacitance", ".endc", ".end", ""]
    return ngspice(folder, name, "\n".join(deck), ["capacitance"])["capacitance"]


@pytest.mark.parametrize("devices", [("cap_mim_m3_1",), ("cap_mim_m3_2",), ("cap_mim_m3_1", "cap_mim_m3_2")])
def test_mim_capacitance_matches_ngspice(ngspice, models, start, typical, tmp_path, devices):
    unit = stacked_unit(start)
    lower = kit.capacitance(replace(unit, stacked=False), start.kit, typical)
    expected = {("cap_mim_m3_1",): lower, ("cap_mim_m3_2",): kit.capacitance(unit, start.kit, typical) - lower,
                ("cap_mim_m3_1", "cap_mim_m3_2"): kit.capacitance(unit, start.kit, typical)}[devices]

    # the upper MIM turned round, as the netlist places it
    nets = {"cap_mim_m3_1": "top 0", "cap_mim_m3_2": "0 top"}
    lines = [f"x{index} {nets[device]} sky130_fd_pr__{device} w={unit.width} l={unit.length}"
             for index, device in enumerate(devices)]
    within("_".join(devices), expected, capacitance_in_ngspice(ngspice, models, tmp_path, "mim", lines))


def test_stacked_is_both_mims(start, typical):
    unit = stacked_unit(start)
    lower = kit.capacitance(replace(unit, stacked=False), start.kit, typical)
    assert kit.capacitance(unit, start.kit, typical) == pytest.approx(2 * lower, rel=1e-12)
    assert kit.capacitance(replace(start.c_out, stacked=True), start.kit, typical) == pytest.approx(
        start.c_out.units * 2 * lower, rel=1e-12)


def test_mim_terms_of_the_kit(start):
    assert kit.mim_terms(start.kit, "cap_mim_m3_1") == ("sw_cap_mim_ca", "sw_cap_mim_dw")
    assert kit.mim_terms(start.kit, "cap_mim_m3_2") == ("sw_cap_mim_ca", "sw_cap_mim_dw")


def test_mim_terms_read_for_each_device():
    text = (MIM_MODELS / "own_terms.spice").read_text()
    assert kit.read_mim_terms(text, "cap_mim_m3_1", "own_terms") == ("sw_cap_mim_ca", "sw_cap_mim_dw")
    assert kit.read_mim_terms(text, "cap_mim_m3_2", "own_terms") == ("sw_cap_mim_m4_ca", "sw_cap_mim_m4_dw")


@pytest.mark.parametrize("case, message", [
    ("only_m3_1", "no subcircuit sky130_fd_pr__cap_mim_m3_2"),
    ("garbled_area", "can't read"),
    ("unequal_edges", "can't read"),
])
def test_mim_terms_refuse_a_model_they_cannot_read(case, message):
    path = MIM_MODELS / f"{case}.spice"
    with pytest.raises(DesignError, match=message) as caught:
        kit.read_mim_terms(path.read_text(), "cap_mim_m3_2", str(path))
    assert str(path) in str(caught.value)


def test_stacked_capacitance_of_a_missing_kit(start):
    with pytest.raises(DesignError, match="nokit"):
        kit.capacitance(stacked_unit(start), "nokit")
