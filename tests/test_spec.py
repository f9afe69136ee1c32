from pathlib import Path

import pytest

from sibrailsizer import sim, spec
from sibrailsizer.spec import SpecError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sib_ldo.limits.toml"
CASES = ROOT / "tests" / "cases" / "spec"


@pytest.fixture(scope="module")
def rows():
    return {row.name: row for row in spec.rows(LIMITS)}


def test_rows_of_the_locked_file(rows):
    assert len(rows) == 23
    margin = rows["phase_margin"]
    assert (margin.bench, margin.figure, margin.minimum, margin.maximum) == ("lstb", "pm_deg", 50.0, None)
    assert margin.loads == ("0", "200u") and not margin.stretch
    assert rows["load_step_undershoot"].loads == ()
    assert rows["psrr_1mhz"].stretch and rows["vout_mc"].samples == 40
    assert rows["trim_vout_high"].cell == "sib_ldo_trim"
    low_mc = rows["trim_vout_low_mc"]
    assert (low_mc.bench, low_mc.samples, low_mc.codes, low_mc.cell) == ("trim_dc", 40, (0,), "sib_ldo_trim")
    assert rows["trim_line_step_change"].codes == (0,)
    assert rows["trim_load_step_undershoot"].codes == (0, 15)


@pytest.mark.parametrize("case, message", [
    ("unknown_row.toml", "row slew_rate: the sizer does not know this row"),
    ("no_limit.toml", "row noise: the row has no min or max"),
    ("garbled_limit.toml", "row noise: max = 'eighty' is not a finite number"),
    ("garbled_figure.toml", "row noise: figure 'vn_uv' is not BENCH.NAME"),
    ("crossed_limits.toml", "row vout: min 1.23 is above max 1.17"),
    ("syntax.toml", "syntax.toml"),
    ("missing.toml", "missing.toml"),
])
def test_bad_file_names_the_row(case, message):
    with pytest.raises(SpecError, match=message):
        spec.rows(CASES / case)


@pytest.mark.parametrize("name, inside, outside", [
    ("phase_margin", 50.0, 49.99),
    ("load_step_undershoot", 60.0, 60.01),
    ("line_step_change", 57.0, 56.99),
    ("line_step_change", 77.0, 77.01),
    ("quiescent_current", 40.0, 40.01),
])
def test_limit_and_just_past(rows, name, inside, outside):
    row = rows[name]
    assert row.met(inside) and row.margin(inside) == pytest.approx(0.0, abs=1e-12)
    assert not row.met(outside) and row.margin(outside) < 0


def test_margin_is_normalised_to_the_limit(rows):
    assert rows["phase_margin"].margin(55.0) == pytest.approx(0.1)
    assert rows["load_step_undershoot"].margin(54.0) == pytest.approx(0.1)
    assert rows["psrr_1mhz"].margin(-22.0) == pytest.approx(0.1)


@pytest.mark.parametrize("value, expected", [(1.2, 1.0), (1.227, 0.1), (1.173, 0.1), (1.24, -1 / 3)])
def test_window_margin_is_over_half_the_window(rows, value, expected):
    assert rows["vout"].margin(value) == pytest.approx(expected)


@pytest.mark.parametrize("name, first, second, expected", [
    ("phase_margin", 58.0, 61.0, "a"),
    ("phase_margin", 61.0, 58.0, "b"),
    ("load_step_undershoot", 57.0, 52.0, "a"),
    ("load_step_undershoot", 52.0, 57.0, "b"),
    ("vout", 1.175, 1.2, "a"),
    ("vout", 1.2, 1.228, "b"),
])
def test_worst_in_both_orders(rows, name, first, second, expected):
    assert spec.worst(rows[name], {"a": first, "b": second}) == expected


def test_worst_refuses_a_missing_value(rows):
    with pytest.raises(SpecError, match="phase_margin"):
        spec.worst(rows["phase_margin"], {"a": 60.0, "b": float("nan")})
    with pytest.raises(SpecError, match="no values"):
        spec.worst(rows["phase_margin"], {})


def figures(pm):
    return {"tt_27": {("lstb", "0"): {"pm_deg": pm}, ("lstb", "200u"): {"pm_deg": 70.0}}}


def test_values_refuse_a_missing_load(rows):
    with pytest.raises(SpecError, match=r"lstb.pm_deg at tt_27 and 200u is missing"):
        sim.values(rows["phase_margin"], {"tt_27": {("lstb", "0"): {"pm_deg": 60.0}}})


def test_report_names_the_worst_point_and_a_miss(rows):
    text = sim.report("designs/start.toml", [rows["phase_margin"]], figures(49.5), "make sim")
    assert "Worst point: 49.5 deg at tt_27, load 0, missed" in text
    assert "Binding rows missed on the schematic: 1." in text
    text = sim.report("designs/start.toml", [rows["phase_margin"]], figures(50.5), "make sim")
    assert "met (margin 1.0%)" in text
