import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sibrailsizer import application, benches, design, kit, parasitics, spec, spice
from sibrailsizer.application import (CELL, TRIM_CELL, ApplicationError, Edges, Hold, Value, bisect,
                                      capacitance_check, compare, edge_check, edge_figures, first, hold_of)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sib_ldo.limits.toml"
CASES = Path(__file__).parent / "cases" / "application"
FIXTURES = Path(__file__).parent / "fixtures" / "application"
RUN_CORNER = kit.corner(LIMITS, "ss_125")


@pytest.fixture(scope="module")
def rows():
    return {row.name: row for row in spec.rows(LIMITS)}


# values.csv

def test_values_are_read_by_row():
    values = application.read_values(CASES / "values.csv")
    assert [value.value for value in values["load_step_undershoot"]] == [33.427, 56.356, 20.988]
    assert values["trim_phase_margin"][1].place() == ("tt_m40", "200u", 0)
    assert values["load_step_undershoot"][0].place() == ("tt_27", None, None)


@pytest.mark.parametrize("case", ["values_header", "values_number", "values_fields", "values_schematic",
                                  "values_nan", "missing"])
def test_garbled_or_missing_values_fail(case):
    with pytest.raises(ApplicationError):
        application.read_values(CASES / f"{case}.csv")


def test_values_without_the_row_fail():
    values = application.read_values(CASES / "values_empty.csv")
    with pytest.raises(ApplicationError, match="no phase_margin"):
        application.points_of(values, "phase_margin")


@pytest.mark.parametrize("where", ["iload=0", "tt_27 iload", "tt_27 load=0", "tt_27 code=x", "tt_27 iload=0 iload=0",
                                   "tt_27 iload=", ""])
def test_garbled_point_fails(where):
    with pytest.raises(ApplicationError):
        Value("phase_margin", where, 50.0, "deg").place()


# worst points, unequal values in both orders

@pytest.mark.parametrize("name, values, chosen", [
    ("phase_margin", (53.0, 60.0), 53.0),
    ("load_step_undershoot", (56.3, 20.9), 56.3),
    ("line_step_change", (66.356, 66.696), 66.356),
    ("psrr_1mhz", (-15.35, -21.7), -15.35),
])
def test_worst_point_in_both_orders(rows, name, values, chosen):
    for order in (values, values[::-1]):
        points = [Value(name, f"tt_{index} iload=0", value, "") for index, value in enumerate(order)]
        assert application.worst(rows[name], points).value == chosen


def test_worst_of_equals_is_the_first(rows):
    points = [Value("phase_margin", where, 53.0, "deg") for where in ("tt_27 iload=0", "ss_m40 iload=0")]
    assert application.worst(rows["phase_margin"], points).where == "tt_27 iload=0"


def test_capacitance_points_are_the_least_margin_of_each_load(rows):
    inputs = application.Inputs(CASES, {}, application.read_values(CASES / "values.csv"), rows,
                                {corner.name: corner for corner in kit.corners(LIMITS)}, {})
    found = [(point.cell, point.corner.name, point.load, point.code, point.signed_off)
             for point in application.capacitance_points(inputs)]
    assert found == [(CELL, "ff_125", "0", None, 66.16), (CELL, "ss_m40", "200u", None, 53.04),
                     (TRIM_CELL, "ff_125", "0", 0, 59.0), (TRIM_CELL, "tt_m40", "200u", 0, 56.27)]


def test_signed_off_value_must_be_there_once():
    values = application.read_values(CASES / "values.csv")
    assert application.signed_off(values, "trim_phase_margin", "ff_125", "0", 15) == 59.46
    with pytest.raises(ApplicationError):
        application.signed_off(values, "trim_phase_margin", "tt_27", "0", 15)


# decks

def test_lstb_deck_adds_the_capacitor_only_above_zero():
    netlist = CASES / "ldo_rc.spice"
    bare = application.lstb_deck(CELL, RUN_CORNER, "200u", None, netlist, 0.0)
    loaded = application.lstb_deck(CELL, RUN_CORNER, "200u", None, netlist, 10e-12)
    assert "cext" not in bare
    assert loaded.replace("cext vout 0 1e-11\n", "") == bare
    assert loaded.index("cext vout 0 1e-11") < loaded.index(".control")
    assert "write loop.raw frequency_hz gain_db phase_deg" in application.lstb_deck(CELL, RUN_CORNER, "0", None,
                                                                                   netlist, 0.0, loop=True)
    trimmed = application.lstb_deck(TRIM_CELL, RUN_CORNER, "0", 15, CASES / "trim_rc.spice", 50e-12)
    assert ".param code=15" in trimmed and "cext vout 0 5e-11" in trimmed and "vprobe sense vout" in trimmed


@pytest.mark.parametrize("farad", [-1e-12, math.nan, math.inf])
def test_lstb_deck_refuses_a_capacitance_that_is_not_one(farad):
    with pytest.raises(ApplicationError):
        application.lstb_deck(CELL, RUN_CORNER, "0", None, CASES / "ldo_rc.spice", farad)


def test_100_ns_step_deck_is_the_load_step_bench():
    deck = application.step_deck(CELL, RUN_CORNER, CASES / "ldo_rc.spice", application.TIMINGS["100n"])
    bench = benches.render("load_step").splitlines()[1:]
    body = deck.split(f".include {(CASES / 'ldo_rc.spice').resolve()}\n")[1].splitlines()
    assert body[:len(bench) - 3] == bench[:-3]
    assert body[-4:] == ["set filetype=ascii", "write step.raw v(vout)", ".endc", ".end"]


def test_trim_step_deck_holds_the_trim_cell_and_its_code():
    deck = application.step_deck(TRIM_CELL, RUN_CORNER, CASES / "trim_rc.spice", application.TIMINGS["10n"], 15)
    assert "xdut vdd vout vout code3 code2 code1 code0 0 sib_ldo_trim" in deck
    assert "vcode0 code0 0" in deck and ".param code=15" in deck and f" 0 {CELL}\n" not in deck
    for cell, code in ((TRIM_CELL, 3), (TRIM_CELL, None), (CELL, 0)):
        with pytest.raises(ApplicationError):
            application.step_deck(cell, RUN_CORNER, CASES / "trim_rc.spice", application.TIMINGS["10n"], code)


@pytest.mark.parametrize("text", ["a\nb\n", "a\n.control\nb\n.control\n"])
def test_insert_needs_exactly_one_marker(text):
    with pytest.raises(ApplicationError):
        application.insert(text, "\n.control\n", ["x"])


# load edges from a waveform

TIMING = {"rise_at": 2e-6, "fall_at": 12e-6, "stop": 22e-6}
LEVEL = 1.2


def waveform(dip_mv=50.0, peak_mv=30.0, drift_mv=0.0, drift_before=2e-6, stop=22e-6, after_rise=None):
    """Flat at LEVEL, a dip after the rising load edge and a peak after the falling one, each dying in 200 ns."""
    time = np.linspace(0, stop, int(round(stop / 5e-9)) + 1)
    output = np.full_like(time, LEVEL)
    for at, size in ((TIMING["rise_at"], -dip_mv), (TIMING["fall_at"], peak_mv)):
        since = time - at
        shape = np.where(since > 0, since / 20e-9 * np.exp(1 - since / 20e-9), 0.0)
        output += size * 1e-3 * shape
    if after_rise is not None:
        output = np.where(time > TIMING["rise_at"], output + after_rise * 1e-3, output)
    window = (time > drift_before - 1e-6) & (time <= drift_before)
    output[window] += drift_mv * 1e-3 * (time[window] - (drift_before - 1e-6)) / 1e-6
    output[time > drift_before] += drift_mv * 1e-3
    return time, output


def test_edges_of_a_known_waveform():
    found = edge_figures(*waveform(), TIMING)
    assert found.undershoot_mv == pytest.approx(50.0, rel=1e-4)
    assert found.overshoot_mv == pytest.approx(30.0, rel=1e-4)


def test_edges_taken_from_the_level_at_each_edge():
    # the output settles 5 mV lower at full load, so the overshoot starts from there
    found = edge_figures(*waveform(after_rise=-5.0), TIMING)
    assert found.undershoot_mv == pytest.approx(55.0, rel=1e-4)
    assert found.overshoot_mv == pytest.approx(30.0, rel=1e-4)


def test_swapped_edges_give_other_figures():
    time, output = waveform(dip_mv=-30.0, peak_mv=-50.0)
    found = edge_figures(time, output, TIMING)
    assert found.undershoot_mv == pytest.approx(0.0, abs=1e-9)
    assert found.overshoot_mv == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("before", [TIMING["rise_at"], TIMING["fall_at"], TIMING["stop"]])
def test_settled_output_just_inside_and_just_past(before):
    assert edge_figures(*waveform(drift_mv=0.0099, drift_before=before), TIMING).undershoot_mv > 0
    with pytest.raises(ApplicationError, match="moved"):
        edge_figures(*waveform(drift_mv=0.0101, drift_before=before), TIMING)


def test_run_that_stops_short_fails():
    edge_figures(*waveform(stop=22e-6), TIMING)
    with pytest.raises(ApplicationError, match="stopped"):
        edge_figures(*waveform(stop=21.99e-6), TIMING)


@pytest.mark.parametrize("change", ["nan", "length", "order", "short", "window"])
def test_garbled_waveform_fails(change):
    time, output = waveform()
    if change == "nan":
        output[100] = math.nan
    elif change == "length":
        output = output[:-1]
    elif change == "order":
        time[[100, 101]] = time[[101, 100]]
    elif change == "short":
        time, output = time[:1], output[:1]
    else:
        time, output = time[time >= 1.5e-6], output[time >= 1.5e-6]
    with pytest.raises(ApplicationError):
        edge_figures(time, output, TIMING)


# bisection of margin against capacitance

def falling(farad):
    """70 deg at 1 pF, 10 deg less for each decade, so 45 deg at 10**2.5 pF."""
    return 70.0 - 10.0 * math.log10(farad / 1e-12)


def dipping(farad):
    """Below 45 deg from 2 nF to 50 nF only, with the least margin at 10 nF."""
    return 45.0 + 20.0 * (abs(math.log10(farad / 10e-9)) - math.log10(5.0))


def scan(function, grid=application.GRID):
    return [(farad, function(farad) if farad > 0 else 80.0) for farad in grid]


def test_bisection_of_a_falling_margin():
    hold = hold_of(scan(falling), falling)
    inside, outside = hold.lost
    assert inside <= 10 ** 2.5 * 1e-12 < outside
    assert outside / inside <= 10 ** (0.25 / 2 ** application.BISECTIONS) * (1 + 1e-6)
    assert hold.regained is None and not hold.none and not hold.below_lowest
    assert len(hold.steps) == application.BISECTIONS


def test_bisection_of_a_dip_finds_both_ends():
    hold = hold_of(scan(dipping), dipping)
    assert hold.lost[0] <= 2e-9 < hold.lost[1]
    assert hold.regained[0] < 50e-9 <= hold.regained[1]
    assert hold.lost[0] == pytest.approx(2e-9, rel=3e-3) and hold.regained[1] == pytest.approx(50e-9, rel=3e-3)
    assert hold.misses_again is None
    assert len(hold.steps) == 2 * application.BISECTIONS


def test_margin_lost_again_is_reported():
    def twice(farad):
        return 40.0 if 1e-9 < farad < 10e-9 or farad > 100e-9 else 60.0
    hold = hold_of(scan(twice), twice)
    assert hold.lost[0] <= 1e-9 < hold.lost[1]
    assert hold.misses_again == pytest.approx(1.77828e-7)
    assert "lost again at 178 nF" in application._regained(hold)


def test_margin_kept_over_the_whole_scan_is_at_least_the_top():
    hold = hold_of(scan(lambda farad: 60.0), lambda farad: pytest.fail("no bisection is needed"))
    assert hold.lost is None and application._kept(hold) == "at least 1 uF"
    assert application._regained(hold) == "never lost"


def test_margin_missed_at_zero_or_below_the_lowest_point():
    missed = [(0.0, 44.0)] + [(farad, 60.0) for farad in application.GRID[1:]]
    hold = hold_of(missed, lambda farad: pytest.fail("there is nothing to bisect from 0 F"))
    assert hold.none and application._kept(hold) == "none, below 45 deg at 0 pF"
    assert application._regained(hold) == "1 pF"
    early = [(0.0, 50.0)] + [(farad, 40.0) for farad in application.GRID[1:]]
    hold = hold_of(early, lambda farad: pytest.fail("there is nothing to bisect below 1 pF"))
    assert hold.below_lowest and application._kept(hold) == "less than 1 pF"
    assert application._regained(hold) == "not up to 1 uF"


def test_limit_just_kept_and_just_missed():
    assert first([(0.0, 50.0), (1e-12, 45.0), (2e-12, 44.999)], 0, keeps=False) == 2
    assert first([(0.0, 44.999), (1e-12, 45.0)], 0, keeps=True) == 1


@pytest.mark.parametrize("inside, outside, steps", [(0.0, 1e-9, 8), (1e-9, 1e-9, 8), (1e-12, 1e-9, 0),
                                                    (1e-12, math.inf, 8), (1e-12, 1e-9, 2.5)])
def test_bisection_refuses_a_bad_bracket(inside, outside, steps):
    with pytest.raises(ApplicationError):
        bisect(falling, inside, outside, steps)


@pytest.mark.parametrize("value", [math.nan, None, "50"])
def test_bisection_refuses_a_margin_that_is_not_a_number(value):
    with pytest.raises(ApplicationError):
        bisect(lambda farad: value, 1e-12, 1e-9)


@pytest.mark.parametrize("garbled", [[(1e-12, 60.0), (1e-9, 40.0)], [(0.0, 60.0), (1e-9, 40.0), (1e-10, 40.0)],
                                     [(0.0, 60.0), (1e-9, math.nan)], [(0.0, 60.0)]])
def test_garbled_scan_fails(garbled):
    with pytest.raises(ApplicationError):
        hold_of(garbled, falling)


# comparisons

def test_comparison_just_inside_and_just_past():
    assert compare("c", "p", "f", 10.0, 12.0, "x", 2.0, "deg").agrees
    assert not compare("c", "p", "f", 10.0, 12.01, "x", 2.0, "deg").agrees
    assert not compare("c", "p", "f", 12.01, 10.0, "x", 2.0, "deg").agrees
    with pytest.raises(ApplicationError):
        compare("c", "p", "f", math.nan, 10.0, "x", 2.0, "deg")


@pytest.fixture(scope="module")
def recorded():
    return tomllib.loads((CASES / "second_computations.toml").read_text())


@pytest.fixture(scope="module")
def model_margins(tmp_path_factory):
    """The loop model's margin at the recorded point with 10 pF and with twice that."""
    sized = design.load(FIXTURES / "sib_ldo.toml")
    estimate = parasitics.load(FIXTURES / "sib_ldo.parasitics.toml")
    corner = kit.corner(LIMITS, "ss_m40")
    folder = tmp_path_factory.mktemp("model")
    return {farad: application._model(sized, estimate, corner, "200u", farad, folder / str(index))
            for index, farad in enumerate((10e-12, 20e-12))}


def test_capacitance_check_agrees_at_the_same_capacitance(recorded, model_margins):
    extracted = recorded["capacitance"]["extracted_deg"]
    assert capacitance_check(extracted["10p"], model_margins[10e-12], "p").agrees
    assert capacitance_check(extracted["20p"], model_margins[20e-12], "p").agrees


def test_capacitance_check_fails_with_twice_the_capacitance_on_either_side(recorded, model_margins):
    extracted = recorded["capacitance"]["extracted_deg"]
    assert not capacitance_check(extracted["10p"], model_margins[20e-12], "p").agrees
    assert not capacitance_check(extracted["20p"], model_margins[10e-12], "p").agrees


def test_edge_check_agrees_and_fails_when_swapped_or_doubled(recorded):
    figures = recorded["edges"]
    extracted = Edges(figures["extracted_undershoot_mv"], figures["extracted_overshoot_mv"])
    second = Edges(figures["schematic_undershoot_mv"], figures["schematic_overshoot_mv"])
    assert all(check.agrees for check in edge_check(extracted, second, "p"))
    for other in (Edges(second.overshoot_mv, second.undershoot_mv),
                  Edges(2 * second.undershoot_mv, 2 * second.overshoot_mv),
                  Edges(second.undershoot_mv / 2, second.overshoot_mv)):
        assert not all(check.agrees for check in edge_check(extracted, other, "p"))
    swapped = Edges(extracted.overshoot_mv, extracted.undershoot_mv)
    assert not all(check.agrees for check in edge_check(swapped, second, "p"))


# ngspice runs

def test_edges_of_an_rc_stand_in(tmp_path):
    resistance = 1 / (1 / 1e3 + 1 / 2e3 + 1 / 1e6)
    for edge in ("10n", "100n"):
        measured, printed = application._edges(CELL, RUN_CORNER, CASES / "ldo_rc.spice", edge, None,
                                               tmp_path / edge)
        assert measured.undershoot_mv == pytest.approx(200e-6 * resistance * 1e3, rel=1e-4)
        assert measured.overshoot_mv == pytest.approx(200e-6 * resistance * 1e3, rel=1e-4)
        assert measured.undershoot_mv == pytest.approx(printed.undershoot_mv, abs=application.PRINTED_MV)
        assert measured.overshoot_mv == pytest.approx(printed.overshoot_mv, abs=application.PRINTED_MV)


def test_trim_edges_follow_the_code(tmp_path):
    for code, resistance in ((0, 1 / (1 / 1e3 + 1 / 2e3 + 1 / 1e6)), (15, 1 / (1 / 1e3 + 2 / 2e3 + 1 / 1e6))):
        measured, _ = application._edges(TRIM_CELL, RUN_CORNER, CASES / "trim_rc.spice", "10n", code,
                                         tmp_path / str(code))
        assert measured.undershoot_mv == pytest.approx(200e-6 * resistance * 1e3, rel=1e-3)


def test_unsettled_stand_in_fails(tmp_path):
    with pytest.raises(ApplicationError, match="moved"):
        application._edges(CELL, RUN_CORNER, CASES / "ldo_rc_slow.spice", "10n", None, tmp_path)


def test_run_that_writes_no_waveform_fails(tmp_path):
    deck = (CASES / "print_only.sp").read_text()
    assert application.simulate(deck, tmp_path / "plain", ["vout_v"])["vout_v"] == pytest.approx(1.2)
    with pytest.raises(spice.SpiceError, match="wrote no"):
        application.simulate(deck, tmp_path / "asked", ["vout_v"], ("step.raw",))


def test_run_with_an_error_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="said"):
        application.simulate((CASES / "error_line.sp").read_text(), tmp_path, ["vout_v"])


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(application.shutil, "which", lambda name: None)
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        application.simulate((CASES / "print_only.sp").read_text(), tmp_path, ["vout_v"])


# inputs of a run

def test_design_must_be_the_one_the_run_judged(recorded):
    sized = design.load(FIXTURES / "sib_ldo.toml")
    report = {"inputs": {"cells/sib_ldo.spice": recorded["run"]["schematic_sha256"]}}
    application.check_design(sized, "designs/sib_ldo.toml", report)
    changed = design.load(ROOT / "designs" / "start.toml")
    with pytest.raises(ApplicationError, match="does not give"):
        application.check_design(changed, "designs/sib_ldo.toml", report)
    with pytest.raises(ApplicationError):
        application.check_design(sized, "designs/sib_ldo.toml", {"inputs": {}})


def test_run_without_report_or_netlist_fails(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(spice.SpiceError, match="missing"):
        application.read_inputs(tmp_path, LIMITS)
    (tmp_path / "netlists" / "sib_ldo.spice").write_text((CASES / "ldo_rc.spice").read_text())
    (tmp_path / "netlists" / "sib_ldo_trim.spice").write_text((CASES / "trim_rc.spice").read_text())
    with pytest.raises(ApplicationError, match="report.json"):
        application.read_inputs(tmp_path, LIMITS)


def test_workers_must_be_a_count():
    with pytest.raises(ApplicationError):
        application._pool({"job": (falling, (1e-12,))}, 0)


# fragment

def test_capacitance_is_written_in_its_unit():
    assert [application.format_farad(farad) for farad in (0.0, 1e-12, 24.6e-12, 921e-12, 1e-9, 445e-9, 1e-6)] == [
        "0 pF", "1 pF", "24.6 pF", "921 pF", "1 nF", "445 nF", "1 uF"]


def small_study(rows, hold):
    values = application.read_values(CASES / "values.csv")
    corners = {name: kit.corner(LIMITS, name) for name in ("tt_27", "ss_125", "ff_m40")}
    inputs = application.Inputs(Path("build/signoff/sib_ldo"), {}, values, rows, corners,
                                {"verdict": "PASS", "version": "1.6c", "inputs": {}})
    point = application.Point(CELL, corners["ss_125"], "200u", None, 53.0)
    scans = {point.name: [(farad, 60.0 - index / 10, 1e3 + index) for index, farad in enumerate(application.GRID)]}
    edges = {(cell, code, corner, edge): Edges(10.0 + index, 5.0)
             for cell, code in ((CELL, None), (TRIM_CELL, 0), (TRIM_CELL, 15))
             for index, corner in enumerate(corners) for edge in application.EDGES}
    plots = {name: [("ff_m40", "0", Path("unused"))] for name in ("loop_gain", "line_step", "psrr", "noise")}
    checks = [compare("external capacitance", "sib_ldo, ss_m40, 200 uA, 10 pF", "phase margin", 63.9, 64.68,
                      "loop model", 2.0, "deg")]
    return application.Study(inputs, [point], scans, {point.name: hold}, edges, "ss_125", plots, checks, 42)


def test_fragment_says_where_it_comes_from_and_what_it_did_not_find(rows):
    text = application.fragment(small_study(rows, Hold()), "python -m sibrailsizer application --run x",
                                Path("doc/datasheet"))
    first_line = text.splitlines()[0]
    assert first_line.startswith("<!-- generated by sibrailsizer (python -m sibrailsizer application --run x")
    assert first_line.endswith("do not edit -->") and "build/signoff/sib_ldo" in first_line
    assert "| sib_ldo | ss_125 |  | 200 uA | 60.0 deg | 59.5 deg | 59.2 deg | at least 1 uF | never lost | 57.4 deg |" \
        in text
    assert "| tt_27 | 10.00 mV | 5.00 mV | 10.00 mV | 5.00 mV | 33.43 mV |" in text
    assert "| ss_125 | 11.00 mV | 5.00 mV | 11.00 mV | 5.00 mV | 74.84 mV |" in text
    assert "42 ngspice runs" in text and "SIGNOFF PASS" in text and "ESR" in text
    assert "![Loop gain](datasheet/loop_gain.png)" in text
    assert "| external capacitance | sib_ldo, ss_m40, 200 uA, 10 pF | phase margin | 63.90 deg | 64.68 deg |" in text


def test_fragment_gives_the_bisected_capacitance(rows):
    text = application.fragment(small_study(rows, Hold(lost=(24.6e-12, 24.65e-12), regained=(27.5e-9, 27.6e-9))),
                                "python -m sibrailsizer application --run x", Path("doc/datasheet"))
    assert "| 24.6 pF | 27.6 nF |" in text
