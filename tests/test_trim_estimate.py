import dataclasses
from pathlib import Path

import pytest

from sibrailsizer import design as design_module
from sibrailsizer import equations, kit, netlist, parasitics, session
from sibrailsizer.design import DesignError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sib_ldo.limits.toml"
CODES = (0, 15)
FIT_CORNER, CHECK_CORNER = "ss_125", "ff_125"


@pytest.fixture(scope="module")
def sized():
    return design_module.load(ROOT / "designs" / "sib_ldo.toml")


@pytest.fixture(scope="module")
def estimate():
    return parasitics.load(ROOT / "designs" / "sib_ldo_trim.parasitics.toml", parasitics.TRIM_NETS)


def faster(design):
    """More tail current, a larger C_ff and a smaller pass device: a corner of the search far from the sized design."""
    trim = dataclasses.replace(design.trim, c_ff=dataclasses.replace(design.trim.c_ff, width=26.0, length=26.0))
    return dataclasses.replace(
        design, tail=dataclasses.replace(design.tail, length=12.0), trim=trim,
        pass_device=dataclasses.replace(design.pass_device, width=40.0, length=0.15),
        mirror=dataclasses.replace(design.mirror, length=0.5))


def raw_and_bench(design, estimate, corner_name, folder):
    """The estimate's dip at factor 1 and trim_load_step's undershoot at each code, in mV."""
    corner = kit.corner(LIMITS, corner_name)
    running = session.Session(design, corner, folder, names=(), parasitics=estimate, cell=netlist.trim_cell(design))
    try:
        points = {(point.code, point.iload): point for point in running.sweep(design)}
        found = {}
        for code in CODES:
            raw = equations.undershoot_estimate(design, points[(code, 0.0)], points[(code, 200e-6)], corner,
                                                factor=1.0, parasitics=estimate, trimmed=True)
            found[code] = (raw, running.run(design, "trim_load_step", session.STEP, code)["undershoot_mv"])
        return found
    finally:
        running.close()


@pytest.mark.parametrize("variant", ("sized", "faster"))
def test_trim_estimate_fitted_at_one_corner_holds_at_another(sized, estimate, variant, tmp_path):
    design = sized if variant == "sized" else faster(sized)
    fitted = raw_and_bench(design, estimate, FIT_CORNER, tmp_path / "fit")
    checked = raw_and_bench(design, estimate, CHECK_CORNER, tmp_path / "check")
    for code in CODES:
        factor = fitted[code][1] / fitted[code][0]
        raw, bench = checked[code]
        assert raw * factor == pytest.approx(bench, rel=0.10), f"code {code}"


def test_trim_estimate_follows_the_bench_on_c_ff(sized, estimate, tmp_path):
    side = sized.trim.c_ff.width + 4.0
    larger = dataclasses.replace(sized, trim=dataclasses.replace(
        sized.trim, c_ff=dataclasses.replace(sized.trim.c_ff, width=side, length=side)))
    before = raw_and_bench(sized, estimate, FIT_CORNER, tmp_path / "before")[15]
    after = raw_and_bench(larger, estimate, FIT_CORNER, tmp_path / "after")[15]
    assert after[0] < before[0] and after[1] < before[1]


def test_trim_estimate_refuses_points_of_two_codes(sized, estimate, tmp_path):
    corner = kit.corner(LIMITS, FIT_CORNER)
    running = session.Session(sized, corner, tmp_path, names=(), parasitics=estimate, cell=netlist.trim_cell(sized))
    try:
        points = {(point.code, point.iload): point for point in running.sweep(sized)}
    finally:
        running.close()
    with pytest.raises(DesignError, match="codes 0 and 15"):
        equations.undershoot_estimate(sized, points[(0, 0.0)], points[(15, 200e-6)], corner, parasitics=estimate,
                                      trimmed=True)
