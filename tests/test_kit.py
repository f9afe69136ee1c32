import math
from dataclasses import replace

import pytest

from sibrailsizer import kit, netlist
from sibrailsizer.compare import within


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
