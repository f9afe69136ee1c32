import math
from pathlib import Path

import pytest

from sibrailsizer import crossings, spice
from sibrailsizer.crossings import CELL, CROSSINGS, TRIM_CELL, CrossingError, Result, judge, window
from sibrailsizer.design import DesignError
from sibrailsizer.spec import SpecError
from sibrailsizer.spice import SpiceError

CASES = Path(__file__).parent / "cases"
LDO_STANDIN = CASES / "crossings_ldo_standin.spice"
TRIM_STANDIN = CASES / "crossings_trim_standin.spice"
SS, FF = CROSSINGS


@pytest.fixture(scope="module")
def limits():
    return crossings.load_limits()


# windows

def test_window_off_nominal_is_two_thirds_of_supply(limits):
    low, high = window("vout", 1.7, CELL, limits)
    assert low == pytest.approx(1.7 * 2 / 3 - 0.03)
    assert high == pytest.approx(1.7 * 2 / 3 + 0.03)
    assert window("vout", 1.8, CELL, limits) == (1.17, 1.23)


def test_trim_window_is_the_reference_over_the_tap_fraction(limits):
    low, high = window("vout", 1.7, TRIM_CELL, limits, 15)
    assert low == pytest.approx(1.7 * 2 / 3 / 0.8 - 0.03)
    assert high == pytest.approx(1.7 * 2 / 3 / 0.8 + 0.03)
    assert window("vout", 1.8, TRIM_CELL, limits, 15) == (1.45, 1.55)
    assert window("iq_ua", 1.7, TRIM_CELL, limits, 15) == (None, 40.0)
    assert window("pm_deg", 1.7, TRIM_CELL, limits, 15) == (50.0, None)
    assert window("undershoot_mv", 1.7, TRIM_CELL, limits, 15) == (None, 60.0)


def test_trim_window_at_code_0_is_the_reference_itself(limits):
    low, high = window("vout", 1.7, TRIM_CELL, limits, 0)
    assert (low, high) == (pytest.approx(1.7 * 2 / 3 - 0.03), pytest.approx(1.7 * 2 / 3 + 0.03))
    assert window("vout", 1.8, TRIM_CELL, limits, 0) == (1.17, 1.23)
    assert window("undershoot_mv", 1.8, TRIM_CELL, limits, 0) == (None, 60.0)


@pytest.mark.parametrize("cell, code", [(TRIM_CELL, None), (TRIM_CELL, 7), (CELL, 0)])
def test_window_at_a_code_without_rows_fails(limits, cell, code):
    with pytest.raises(CrossingError):
        window("vout", 1.8, cell, limits, code)


# each limit, just inside and just past

@pytest.mark.parametrize("cell, code, figure, vdd, inside, outside", [
    (CELL, None, "vout", 1.8, 1.2299, 1.2301),
    (CELL, None, "vout", 1.8, 1.1701, 1.1699),
    (CELL, None, "vout", 1.7, 1.1633, 1.1634),
    (CELL, None, "vout", 1.7, 1.1034, 1.1032),
    (CELL, None, "pm_deg", 1.8, 50.0, 49.99),
    (CELL, None, "undershoot_mv", 1.7, 60.0, 60.01),
    (CELL, None, "iq_ua", 1.8, 40.0, 40.01),
    (TRIM_CELL, 15, "vout", 1.8, 1.5499, 1.5501),
    (TRIM_CELL, 15, "vout", 1.8, 1.4501, 1.4499),
    (TRIM_CELL, 15, "vout", 1.7, 1.4466, 1.4467),
    (TRIM_CELL, 15, "vout", 1.7, 1.3867, 1.3866),
    (TRIM_CELL, 15, "pm_deg", 1.8, 50.0, 49.99),
    (TRIM_CELL, 15, "pm_deg", 1.7, 50.0, 49.99),
    (TRIM_CELL, 15, "iq_ua", 1.8, 40.0, 40.01),
    (TRIM_CELL, 15, "iq_ua", 1.7, 40.0, 40.01),
    (TRIM_CELL, 15, "undershoot_mv", 1.7, 60.0, 60.01),
    (TRIM_CELL, 0, "vout", 1.8, 1.2299, 1.2301),
    (TRIM_CELL, 0, "vout", 1.7, 1.1034, 1.1032),
    (TRIM_CELL, 0, "pm_deg", 1.7, 50.0, 49.99),
    (TRIM_CELL, 0, "undershoot_mv", 1.8, 60.0, 60.01),
])
def test_limits_just_inside_and_just_past(limits, cell, code, figure, vdd, inside, outside):
    assert judge(figure, inside, vdd, cell, limits, code) == "met"
    assert judge(figure, outside, vdd, cell, limits, code) == "missed"


def test_trim_output_of_one_code_misses_the_others_window(limits):
    assert judge("vout", 1.2, 1.8, TRIM_CELL, limits, 15) == "missed"
    assert judge("vout", 1.5, 1.8, TRIM_CELL, limits, 0) == "missed"
    assert judge("vout", 1.5, 1.8, CELL, limits) == "missed"


@pytest.mark.parametrize("cell, figure", [
    (CELL, "gain_db"), (TRIM_CELL, "gain_db"), (TRIM_CELL, "vn_uv"), ("nocell", "vout")])
def test_figure_without_a_limit_fails(limits, cell, figure):
    with pytest.raises(CrossingError):
        judge(figure, 60.0, 1.8, cell, limits, 15 if cell == TRIM_CELL else None)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.5", True])
def test_value_that_is_not_a_number_fails(limits, value):
    with pytest.raises(CrossingError):
        judge("vout", value, 1.8, TRIM_CELL, limits, 15)


# the limits file

def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SpecError):
        crossings.load_limits(tmp_path / "absent.toml")


def test_limits_without_a_trim_row_fail(tmp_path):
    text = crossings.LIMITS.read_text()
    start = text.index('[[spec]]\nname = "trim_quiescent_current"')
    end = text.index("[[spec]]", start + 1)
    path = tmp_path / "limits.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(CrossingError, match="trim_quiescent_current"):
        crossings.load_limits(path)


def test_trim_row_off_code_0_fails(tmp_path):
    text = crossings.LIMITS.read_text()
    start = text.index('name = "trim_vout_low"')
    line = 'at = {iload = ["0", "200u"], code = 0}'
    at = text.index(line, start)
    path = tmp_path / "limits.toml"
    path.write_text(text[:at] + line.replace("code = 0", "code = 1") + text[at + len(line):])
    with pytest.raises(CrossingError, match="trim_vout_low"):
        crossings.load_limits(path)


def test_trim_row_off_code_15_fails(tmp_path):
    text = crossings.LIMITS.read_text()
    line = 'at = {iload = ["0", "200u"], code = 15}'
    assert text.count(line) == 1
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(line, 'at = {iload = ["0", "200u"], code = 14}'))
    with pytest.raises(CrossingError, match="trim_vout_high"):
        crossings.load_limits(path)


# the deck's code

def test_trim_deck_sets_code_before_the_cell():
    text = crossings.deck("trim_dc", SS, "0", TRIM_STANDIN, 15)
    lines = text.splitlines()
    assert lines.count(".param code=15") == 1
    assert lines.index(".param code=15") < next(number for number, line in enumerate(lines) if line.startswith("xdut"))
    assert f".include {TRIM_STANDIN.resolve()}" in lines
    assert " sib_ldo_trim" in text and ".param code" not in crossings.deck("dc", SS, "0", LDO_STANDIN)


@pytest.mark.parametrize("bench, code", [("trim_dc", None), ("trim_lstb", 16), ("trim_dc", -1), ("trim_dc", 15.0),
                                         ("trim_dc", True), ("dc", 15)])
def test_deck_with_a_wrong_code_fails(bench, code):
    with pytest.raises((CrossingError, DesignError)):
        crossings.deck(bench, SS, "0", TRIM_STANDIN, code)


@pytest.mark.parametrize("crossing, code, expected", [(FF, 15, 1.5), (SS, 10, 1.4)])
def test_code_inputs_in_ngspice(tmp_path, crossing, code, expected):
    # the stand-in adds 20 mV for each code step it reads, so 1.5 V needs all four inputs high
    values = spice.run(crossings.deck("trim_dc", crossing, "0", TRIM_STANDIN, code), tmp_path, ["vout", "iq_ua"])
    assert values["vout"] == pytest.approx(expected, abs=1e-6)


# runs, with ngspice replaced

def fake_ngspice(decks, skip=None):
    def run(deck, folder, figures, name="deck"):
        decks.append((deck, Path(folder)))
        if skip and skip[0] in deck and skip[1] in figures:
            return {figure: 1.0 for figure in figures if figure != skip[1]}
        # both outputs follow the supply, as the cells do
        scale = 1.0 if ".param vdd=1.8" in deck else 1.7 / 1.8
        values = {"vout": (1.5 if ".param code=15" in deck else 1.2) * scale, "iq_ua": 30.0, "pm_deg": 60.0,
                  "undershoot_mv": 50.0}
        return {figure: values[figure] for figure in figures}
    return run


def test_run_judges_both_cells_at_both_crossings(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", fake_ngspice(decks))
    results = crossings.run(LDO_STANDIN, TRIM_STANDIN, tmp_path)

    trim = [result for result in results if result.cell == TRIM_CELL]
    assert len(results) == 42 and len(trim) == 28
    expected = {(crossing.name, code, bench, load, figure) for crossing in CROSSINGS for code in (0, 15)
                for load in ("0", "200u")
                for bench, figure in (("trim_dc", "vout"), ("trim_dc", "iq_ua"), ("trim_lstb", "pm_deg"))}
    expected |= {(crossing.name, code, "trim_load_step", "0 to 200u", "undershoot_mv") for crossing in CROSSINGS
                 for code in (0, 15)}
    assert {(result.crossing.name, result.code, result.bench, result.load, result.figure) for result in trim} == expected
    assert all(result.netlist == str(TRIM_STANDIN) for result in trim)
    assert all(result.code is None and result.netlist == str(LDO_STANDIN) for result in results if result.cell == CELL)
    assert all(result.verdict == "met" for result in results)

    for deck, folder in decks:
        trim_deck = "sib_ldo_trim" in deck.splitlines()[0]
        assert (".param code=15" in deck or ".param code=0" in deck) == trim_deck
        assert str((TRIM_STANDIN if trim_deck else LDO_STANDIN).resolve()) in deck
    assert len({folder for _, folder in decks}) == len(decks)


@pytest.mark.parametrize("skip", [("sib_ldo_trim loop", "pm_deg"), ("sib_ldo_trim dc", "vout"),
                                  ("sib_ldo dc", "iq_ua")])
def test_missing_figure_fails(tmp_path, monkeypatch, skip):
    monkeypatch.setattr(spice, "run", fake_ngspice([], skip))
    with pytest.raises(SpiceError, match=skip[1]):
        crossings.run(LDO_STANDIN, TRIM_STANDIN, tmp_path)


@pytest.mark.parametrize("which", ["ldo", "trim", "swapped"])
def test_missing_netlist_fails_before_any_run(tmp_path, monkeypatch, which):
    decks = []
    monkeypatch.setattr(spice, "run", fake_ngspice(decks))
    netlists = {"ldo": (tmp_path / "absent.spice", TRIM_STANDIN), "trim": (LDO_STANDIN, tmp_path / "absent.spice"),
                "swapped": (LDO_STANDIN, LDO_STANDIN)}[which]
    with pytest.raises(SpiceError):
        crossings.run(*netlists, tmp_path)
    assert decks == []


# the report

def result(cell, figure, value, low, high, unit, verdict, crossing=FF):
    bench = {"pm_deg": "lstb", "undershoot_mv": "load_step"}.get(figure, "dc")
    code = 15 if cell == TRIM_CELL else None
    return Result(crossing, cell, f"build/extracted/{cell}.spice", f"trim_{bench}" if code else bench, code,
                  "0", figure, value, low, high, unit, verdict)


def test_report_counts_misses_in_either_order():
    met = result(CELL, "pm_deg", 55.0, 50.0, None, "deg", "met")
    missed = result(CELL, "undershoot_mv", 69.1, None, 60.0, "mV", "missed")
    for rows in ([met, missed], [missed, met]):
        text = crossings.report(rows, "make crossings")
        assert "1 of 2 figures missed" in text
        assert text.startswith(".. generated by sibrailsizer (make crossings), do not edit")


def test_report_lists_trim_rows_with_their_netlist_and_misses():
    high = result(TRIM_CELL, "vout", 1.5561, 1.45, 1.55, "V", "missed", SS)
    low = result(TRIM_CELL, "vout", 1.38, 1.3867, 1.4467, "V", "missed")
    met = result(CELL, "vout", 1.2, 1.17, 1.23, "V", "met", SS)
    for rows in ([high, low, met], [met, low, high]):
        text = crossings.report(rows, "make crossings")
        assert "2 of 3 figures missed" in text
        assert text.count("build/extracted/sib_ldo_trim.spice") == 2
        assert text.count("build/extracted/sib_ldo.spice") == 1
        assert "trim_dc, code 15" in text
        assert "1.556 V against 1.45 to 1.55 V, 6.1 mV past the limit" in text
        assert "1.38 V against 1.3867 to 1.4467 V, 6.7 mV past the limit" in text


def test_report_with_every_figure_met():
    text = crossings.report([result(CELL, "iq_ua", 30.0, None, 40.0, "uA", "met")], "make crossings")
    assert "All 1 figures met." in text and "missed" not in text
