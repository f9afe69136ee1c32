import dataclasses
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sibrailsizer import benchmark, equations, kit, margins, refine, session, size, spec, spice
from sibrailsizer import design as design_module
from sibrailsizer.margins import Margin, SizingError
from sibrailsizer.size import Prediction

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sib_ldo.limits.toml"
BOUNDS = ROOT / "designs" / "bounds.toml"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125")


@pytest.fixture(scope="module")
def rows():
    return {row.name: row for row in spec.rows(LIMITS)}


def prediction(design, pm=60.0, vout=1.2, supply=30.0, raw=500.0, noise=40.0, psrr=None, area=17000.0, at=None,
               trim_at=None):
    """A candidate that meets every predicted row of both cells, with the given figures at every corner and load."""
    found = Prediction(design, noise_uv=noise, trim_noise_uv=noise * 1.25, psrr_db=psrr, area_um2=area)
    for corner in CORNERS:
        for load, current in (("0", 0.0), ("200u", 200.0)):
            found.points[(corner, load)] = {"pm_deg": pm, "vout": vout, "supply_ua": supply + current, "vbp": 0.6,
                                            "vs": 0.4, "vgso": 0.65}
            for code in (0, 15):
                found.trim_points[(corner, code, load)] = {"pm_deg": pm, "vout": vout / (1.2 / (1.2 + 0.02 * code)),
                                                           "supply_ua": supply + current, "vbp": 0.6, "vs": 0.4,
                                                           "vgso": 0.65}
        found.undershoot_raw[corner] = raw
        for code in size.TRIM_STEP_CODES:
            found.trim_undershoot_raw[(corner, code)] = raw
    for (corner, load, name), value in (at or {}).items():
        found.points[(corner, load)][name] = value
    for (corner, code, load, name), value in (trim_at or {}).items():
        found.trim_points[(corner, code, load)][name] = value
    return found


def judged(found, rows, factor=0.1, trim_factors=None):
    return size.binding(found, factor, rows, LIMITS, trim_factors)


def value(found, rows, factor=0.1):
    return margins.score(judged(found, rows, factor), size.stretch(found, rows))


# least margin

def test_least_picks_the_smaller_in_both_orders():
    first, second = Margin("a", "tt_27", "0", 1.0, 0.2), Margin("b", "ss_125", "0", 1.0, 0.1)
    assert margins.least([first, second]) == second
    assert margins.least([second, first]) == second
    with pytest.raises(SizingError):
        margins.least([])


@pytest.mark.parametrize("headroom, met", [(0.15, True), (0.1499, False)])
def test_headroom_just_past_is_a_miss(start, rows, headroom, met):
    found = prediction(start, at={("tt_m40", "200u", "vbp"): 0.4 + headroom})
    worst = margins.least(judged(found, rows))
    assert (worst.margin >= 0) == met
    if not met:
        assert (worst.row, worst.corner, worst.load) == ("headroom_vbp", "tt_m40", "200u")


def test_every_predicted_row_is_judged(start, rows):
    names = {margin.row for margin in judged(prediction(start), rows)}
    assert names == set(size.PREDICTED) | set(margins.constraint_rows())


def test_every_binding_row_is_predicted_or_named_as_not(rows):
    binding = {name for name, row in rows.items() if not row.stretch}
    assert binding == set(size.PREDICTED) | set(size.UNPREDICTED)


def test_failed_candidate_has_no_margins(start, rows):
    found = prediction(start)
    found.failure = "ss_125 op 0 candidate 4: ngspice said 'Error: circuit not parsed.'"
    with pytest.raises(SizingError, match="failed candidate"):
        judged(found, rows)


# finding 3: sib_ldo_trim's supply current at code 15 is judged as its own row

@pytest.mark.parametrize("supply, kept", [(39.99, True), (40.01, False)])
def test_trim_supply_current_at_code_15(start, rows, supply, kept):
    found = prediction(start, supply=25.0, trim_at={("ff_m40", 15, "0", "supply_ua"): supply})
    found_margins = judged(found, rows)
    assert all(margin.margin >= 0 for margin in found_margins if margin.row == "quiescent_current")
    assert (value(found, rows) >= 0) == kept
    if not kept:
        worst = margins.least(found_margins)
        assert (worst.row, worst.corner, worst.load) == ("trim_quiescent_current", "ff_m40", "code 15 0")


@pytest.mark.parametrize("headroom, met", [(0.15, True), (0.1499, False)])
def test_headroom_at_code_15(start, rows, headroom, met):
    found = prediction(start, trim_at={("ss_m40", 15, "200u", "vgso"): 0.4 + headroom})
    worst = margins.least(judged(found, rows))
    assert (worst.margin >= 0) == met
    if not met:
        assert (worst.row, worst.corner, worst.load) == ("headroom_vgso", "ss_m40", "code 15 200u")


def test_headroom_is_not_judged_at_code_0(start, rows):
    found = prediction(start, trim_at={("ss_m40", 0, "200u", "vgso"): 0.45})
    assert margins.least(judged(found, rows)).margin >= 0


@pytest.mark.parametrize("code, vout, row", [(0, 1.231, "trim_vout_low"), (15, 1.449, "trim_vout_high")])
def test_trim_outputs_each_at_their_code(start, rows, code, vout, row):
    found = prediction(start, trim_at={("tt_27", code, "0", "vout"): vout})
    worst = margins.least(judged(found, rows))
    assert worst.margin < 0 and (worst.row, worst.load) == (row, f"code {code} 0")


# the trim cell's load step at both codes, each with its own factor

@pytest.mark.parametrize("raw, met", [(599.9, True), (600.1, False)])
def test_trim_undershoot_just_past_is_a_miss(start, rows, raw, met):
    found = prediction(start)
    found.trim_undershoot_raw[("ss_125", 15)] = raw
    worst = margins.least(judged(found, rows, trim_factors={0: 0.1, 15: 0.1}))
    assert (worst.margin >= 0) == met
    if not met:
        assert (worst.row, worst.corner, worst.load) == ("trim_load_step_undershoot", "ss_125", "code 15 0 to 200u")


@pytest.mark.parametrize("factors, code", [({0: 0.13, 15: 0.1}, 0), ({0: 0.1, 15: 0.13}, 15)])
def test_trim_undershoot_takes_each_codes_factor(start, rows, factors, code):
    worst = margins.least([margin for margin in judged(prediction(start), rows, trim_factors=factors)
                           if margin.row == "trim_load_step_undershoot"])
    assert worst.load == f"code {code} 0 to 200u" and worst.value == pytest.approx(500.0 * factors[code])


def with_crossing(found, name, pm=10.0, raw=500.0, vgso=0.65):
    """The prediction with a crossing's points added: a phase margin far under its row, which must not count."""
    for load in ("0", "200u"):
        found.points[(name, load)] = {"pm_deg": pm, "vout": 1.0, "supply_ua": 99.0, "vbp": 0.6, "vs": 0.4,
                                      "vgso": vgso}
        for code in (0, 15):
            found.trim_points[(name, code, load)] = dict(found.points[(name, load)])
    found.undershoot_raw[name] = raw
    for code in size.TRIM_STEP_CODES:
        found.trim_undershoot_raw[(name, code)] = raw
    return found


def test_crossing_judges_only_the_load_steps_and_the_headroom(start, rows):
    found = with_crossing(prediction(start), size.CROSSING_NAMES[1])
    judged_there = {margin.row for margin in judged(found, rows) if margin.corner == size.CROSSING_NAMES[1]}
    assert judged_there == {"load_step_undershoot", "trim_load_step_undershoot", "headroom_vbp", "headroom_vgso"}
    assert margins.least(judged(found, rows)).margin >= 0


@pytest.mark.parametrize("raw, met", [(599.9, True), (600.1, False)])
def test_crossing_undershoot_just_past_is_a_miss(start, rows, raw, met):
    found = with_crossing(prediction(start), size.CROSSING_NAMES[1], raw=raw)
    worst = margins.least(judged(found, rows))
    assert (worst.margin >= 0) == met
    if not met:
        assert worst.corner == size.CROSSING_NAMES[1] and worst.row.endswith("load_step_undershoot")


@pytest.mark.parametrize("headroom, met", [(0.15, True), (0.1499, False)])
def test_crossing_headroom_at_code_15(start, rows, headroom, met):
    found = with_crossing(prediction(start), size.CROSSING_NAMES[1])
    found.trim_points[(size.CROSSING_NAMES[1], 15, "200u")]["vgso"] = 0.4 + headroom
    worst = margins.least(judged(found, rows))
    assert (worst.margin >= 0) == met
    if not met:
        assert (worst.row, worst.corner, worst.load) == ("headroom_vgso", size.CROSSING_NAMES[1], "code 15 200u")


def margin_of(value, corner="tt_27"):
    return Margin("load_step_undershoot", corner, "0 to 200u", 0.0, value)


def test_a_miss_at_a_corner_ranks_below_a_miss_at_a_crossing():
    crossing = [margin_of(-0.5, size.CROSSING_NAMES[1])]
    missed = margins.score([margin_of(-0.01)], [], crossing)
    kept = margins.score([margin_of(0.08)], [], crossing)
    assert missed == pytest.approx(-0.01) and kept == pytest.approx(margins.STRETCH_OFFSET - 0.5) and missed < kept


@pytest.mark.parametrize("crossed, past", [(0.0699, False), (0.07, True)])
def test_crossing_gate_just_past(crossed, past):
    stretch = [Margin("psrr_1mhz", "ff_m40", "0", -15.0, -0.25)]
    found = margins.score([margin_of(0.08)], stretch, [margin_of(crossed, size.CROSSING_NAMES[0])])
    expected = 2 * margins.STRETCH_OFFSET - 0.25 if past else margins.STRETCH_OFFSET + crossed
    assert found == pytest.approx(expected)


def test_crossings_pick_their_least_in_both_orders():
    first, second = margin_of(0.02, size.CROSSING_NAMES[0]), margin_of(0.01, size.CROSSING_NAMES[1])
    for crossing in ([first, second], [second, first]):
        assert margins.score([margin_of(0.08)], [], crossing) == pytest.approx(margins.STRETCH_OFFSET + 0.01)


def test_crossings_are_the_studys_corners():
    assert [(corner.name, corner.process, corner.res, corner.temp, corner.vdd) for corner in size.CROSSINGS] == [
        ("ss_low_m40", "ss", "low", -40.0, 1.8), ("ff_high_125_1v7", "ff", "high", 125.0, 1.7)]


# finding 4: a better stretch figure never outranks a binding miss

def test_binding_miss_ranks_below_a_pass(start, rows):
    better_psrr = prediction(start, psrr=-15.0, at={("ss_125", "200u", "pm_deg"): 49.9})
    passing = prediction(start, psrr=-6.0)
    for order in ((better_psrr, passing), (passing, better_psrr)):
        ranked = size.ranked([(value(item, rows), item) for item in order])
        assert ranked[0][1] is passing


@pytest.mark.parametrize("phase, past", [(53.45, False), (53.55, True)])
def test_stretch_gate_just_past(start, rows, phase, past):
    """The gate sits at 7%: 53.45 deg against 50 deg is 6.9%, 53.55 deg is 7.1%."""
    found = prediction(start, psrr=-11.0, at={("tt_m40", "200u", "pm_deg"): phase})
    expected = margins.STRETCH_OFFSET + rows["psrr_1mhz"].margin(-11.0) if past else (phase - 50.0) / 50.0
    assert value(found, rows) == pytest.approx(expected)


# finding 10: stretch rows rank only past the gate, which holds at least 5%

def test_stretch_ranks_only_past_the_gate(start, rows):
    # least margins of 10% and 1%, set by the phase margin at one point
    wide = prediction(start, psrr=-11.0, at={("tt_m40", "200u", "pm_deg"): 55.0})
    narrow = prediction(start, psrr=-12.0, at={("tt_m40", "200u", "pm_deg"): 50.5})
    assert margins.least(judged(wide, rows)).margin == pytest.approx(0.10)
    assert margins.least(judged(narrow, rows)).margin == pytest.approx(0.01)
    for order in ((wide, narrow), (narrow, wide)):
        assert size.ranked([(value(item, rows), item) for item in order])[0][1] is wide


# finding 13: C_ref's settling bound follows the candidate's own ladder unit

def side_at_bound(design):
    """C_ref side at which 2 R_u C_ref at ss_125 is exactly the bound, by bisection."""
    low, high = 1.0, 200.0
    for _ in range(60):
        middle = (low + high) / 2
        trial = dataclasses.replace(design, c_ref=dataclasses.replace(design.c_ref, width=middle, length=middle))
        low, high = (middle, high) if margins.settling_time(trial, LIMITS) < margins.SETTLING_BOUND else (low, middle)
    return low


@pytest.mark.parametrize("unit_length", [20.4, 35.0])
@pytest.mark.parametrize("step, met", [(-0.05, True), (0.05, False)])
def test_settling_bound(start, rows, unit_length, step, met):
    design = dataclasses.replace(start, ladder_unit=dataclasses.replace(start.ladder_unit, length=unit_length))
    side = side_at_bound(design) + step
    design = dataclasses.replace(design, c_ref=dataclasses.replace(design.c_ref, width=side, length=side))
    settling = [margin for margin in judged(prediction(design), rows) if margin.row == "settling_bound"]
    assert (settling[0].margin >= 0) == met


def test_settling_bound_shrinks_with_a_longer_unit(start):
    longer = dataclasses.replace(start, ladder_unit=dataclasses.replace(start.ladder_unit, length=35.0))
    assert side_at_bound(longer) < side_at_bound(start)


# rescoring after a refit

class NoPool:
    restarts = [0]

    def run(self, jobs):
        raise AssertionError(f"nothing should be simulated, asked for {jobs[:1]}")


def test_handed_on_follows_the_rescored_figures(start, rows):
    variables = size.bounds(BOUNDS, start)
    settings = size.Settings(LIMITS, BOUNDS, [kit.corner(LIMITS, name) for name in CORNERS], 1, 2, 1, Path("/tmp"))
    search = size.Search(start, settings, variables, rows, NoPool(), factor=0.05,
                         trim_factors={code: 0.05 for code in size.TRIM_STEP_CODES})
    first = size.apply(start, variables, [(variable.low + variable.high) / 2 for variable in variables])
    second = size.apply(start, variables, [variable.low * 1.1 for variable in variables])

    # under the stale factor the first has the better stretch figure; its undershoot is what the refit exposes
    search.cache[size.key(first, variables)] = prediction(first, raw=700.0, psrr=-10.0)
    search.cache[size.key(second, variables)] = prediction(second, raw=500.0, psrr=-8.0)
    vectors = [size.vector(first, variables), size.vector(second, variables)]
    assert [design for _, design in size.handed_on(search, vectors, 2)] == [first, second]
    search.factor = 0.1
    search.trim_factors = {code: 0.1 for code in size.TRIM_STEP_CODES}
    assert [design for _, design in size.handed_on(search, vectors, 2)] == [second, first]
    assert [design for _, design in size.handed_on(search, list(reversed(vectors)), 2)] == [second, first]


# bounds file

@pytest.mark.parametrize("text, message", [
    ("[pair]\nwidth = [16.0, 4.0]\n", r"pair.width: expected \[low, high\]"),
    ("[pair]\nwidth = [4.0]\n", r"pair.width: expected \[low, high\]"),
    ("[pair]\nside = [4.0, 8.0]\n", "pair.side: not a size of a transistor"),
    ("[c_gate]\nside = [4.0, 8.0]\n", "c_gate is not a part of the start design"),
    ("[pair]\nwidth = [4.0, nan]\n", r"pair.width: expected \[low, high\]"),
    ("[pair\n", "bounds.toml"),
])
def test_bad_bounds_fail(start, tmp_path, text, message):
    path = tmp_path / "bounds.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        size.bounds(path, start)


# the bounds of this search: the sizes of the trim DAC and the bounds widened where the last search stopped

@pytest.mark.parametrize("text, message", [
    ("[trim.switch]\nlength = [0.35, 1.0]\n", None),
    ("[trim.switch]\nlength = [0.345, 1.0]\n", "no model under 0.35 um"),
    ("[pass_device]\nlength = [0.15, 0.5]\n", None),
    ("[trim]\nresistance = [50000.0, 150000.0]\n", None),
    ("[trim]\nresistance = [-1.0, 150000.0]\n", r"trim.resistance: expected \[low, high\]"),
    ("[trim]\nsegments = [1.0, 2.0]\n", "trim.segments: not a size of a trim"),
    ("[trim.c_ff]\nside = [8.0, 30.0]\n", None),
    ("[trim.c_ff]\nwidth = [8.0, 30.0]\n", "trim.c_ff.width: not a size of a capacitor"),
    ("[trim.inverter_x]\nwidth = [1.0, 2.0]\n", "trim.inverter_x is not a part"),
])
def test_trim_bounds(start, tmp_path, text, message):
    path = tmp_path / "bounds.toml"
    path.write_text(text)
    if message is None:
        assert size.bounds(path, start)
    else:
        with pytest.raises(SizingError, match=message):
            size.bounds(path, start)


@pytest.mark.parametrize("end", ["low", "high"])
def test_every_bound_gives_a_design_that_loads(start, end):
    from sibrailsizer import design as design_module
    variables = size.bounds(BOUNDS, start)
    found = size.apply(start, variables, [getattr(variable, end) for variable in variables])
    assert design_module.from_dict(tomllib.loads(design_module.dumps(found))) == found
    assert list(size.vector(found, variables)) == pytest.approx([getattr(variable, end) for variable in variables],
                                                                abs=0.005)
    assert session.structure(found, "sib_ldo_trim") == session.structure(start, "sib_ldo_trim")


def test_widened_bounds_reach_past_the_last_search(start):
    """The last search stopped at the ladder unit's 40 um, which moves; C_out's 30 um is the largest MIM unit that
    Magic's generator draws, and the pass device's 0.15 um the shortest pfet_01v8 the kit models."""
    found = {variable.name: variable for variable in size.bounds(BOUNDS, start)}
    assert found["ladder_unit.length"].high > 40.0
    assert all(found[name].high <= 30.0 for name in ("c_out.side", "c_c.side", "c_ref.side", "trim.c_ff.side"))
    assert found["pass_device.length"].low == 0.15
    assert {"trim.resistance", "trim.switch.width", "trim.switch.length", "trim.c_ff.side"} <= set(found)


def test_apply_snaps_and_keeps_counts(start):
    variables = size.bounds(BOUNDS, start)
    design = size.apply(start, variables, [variable.low + 0.0123 for variable in variables])
    assert session.structure(design) == session.structure(start)
    assert design.pair.finger_width == pytest.approx(round(design.pair.finger_width / 0.005) * 0.005)
    assert design.c_out.width == design.c_out.length
    assert size.apply(start, variables, size.vector(start, variables)) == start


# the pinned short search and checks of what it reports

SHORT = CASES / "size_short.toml"


def short_settings(folder):
    corners = [kit.corner(LIMITS, name) for name in ("ss_125", "ff_125")]
    return size.Settings(LIMITS, BOUNDS, corners, generations=2, population=6, workers=2, folder=folder)


def test_short_search_repeats_its_committed_result(start, tmp_path):
    search, handed = size.run(start, short_settings(tmp_path))
    try:
        text = size.candidates_text(search, handed, "make size-case")
    finally:
        search.pool.close()
    assert text.split("\n", 1)[1] == SHORT.read_text().split("\n", 1)[1]
    assert search.evaluations > 6 and len(search.factors) == 2


@pytest.fixture(scope="module")
def short_best(start):
    data = tomllib.loads(SHORT.read_text())
    variables = size.bounds(BOUNDS, start)
    best = data["candidate"][0]
    return size.apply(start, variables, [best[variable.name] for variable in variables]), data["factor"]


def test_best_short_candidate_margin_against_lstb(short_best, tmp_path):
    design, _ = short_best
    corner = kit.corner(LIMITS, "tt_27")
    point = equations.operating_point(design, corner, 0.0, tmp_path)
    hertz = equations.frequencies()
    predicted = equations.margins(hertz, equations.loop_gain(design, point, corner, hertz)).pm_deg
    measured = spice.run(benchmark.plain_deck(design, corner, "lstb", "0"), tmp_path, ["pm_deg"], "lstb")["pm_deg"]
    assert predicted == pytest.approx(measured, abs=3.0)


def test_best_short_candidate_undershoot_against_load_step(short_best, tmp_path):
    design, factor = short_best
    corner = kit.corner(LIMITS, "ss_125")
    light = equations.operating_point(design, corner, 0.0, tmp_path)
    heavy = equations.operating_point(design, corner, 200e-6, tmp_path)
    predicted = equations.undershoot_estimate(design, light, heavy, corner, factor=factor)
    deck = benchmark.plain_deck(design, corner, "load_step", session.STEP)
    measured = spice.run(deck, tmp_path, ["undershoot_mv"], "load_step")["undershoot_mv"]
    assert predicted == pytest.approx(measured, rel=0.10)


# the second stage

def test_short_local_search_repeats_its_committed_result(tmp_path):
    text = refine.short_case(tmp_path, "make refine-case")
    committed = (CASES / "refine_short.toml").read_text()
    assert text.split("\n", 1)[1] == committed.split("\n", 1)[1]


class FailingPool:
    """Every bench at ss_125 fails for the first design it sees, and the layout's area is always known."""

    restarts = [0]

    def __init__(self):
        self.calls = 0

    def run(self, jobs):
        self.calls += 1
        if self.calls == 1:
            return [session.CandidateError(f"{job[1]} lstb 0 candidate 0: ngspice said 'Error: circuit not parsed.'")
                    if job[0] == "all" else 17000.0 for job in jobs]
        raise AssertionError("the search should stop after its count")


def test_failed_evaluation_is_counted_and_the_search_goes_on(start, rows):
    variables = size.bounds(BOUNDS, start)
    corners = [kit.corner(LIMITS, "ss_125")]
    refiner, score, best = refine.refine(start, start, variables, rows, corners, LIMITS, FailingPool(), 1)
    assert refiner.failures == 1 and score == margins.FAILED and best == start


# a later round starts where the last ended

def test_first_population_holds_the_earlier_design_and_searches_near_it(start):
    sized = design_module.load(ROOT / "designs" / "sib_ldo.toml")
    variables = size.bounds(BOUNDS, start)
    settings = size.Settings(LIMITS, BOUNDS, [], 1, 12, 1, Path("/tmp"), also=(sized,))
    population = size.first_population(start, variables, settings)
    low = np.array([variable.low for variable in variables])
    high = np.array([variable.high for variable in variables])
    centre = np.clip(size.vector(sized, variables), low, high)
    assert population[0] == pytest.approx(np.clip(size.vector(start, variables), low, high))
    assert population[1] == pytest.approx(centre)

    # five members close around it, and the other five over the whole space
    near = np.abs(population[2:] - centre) <= size.NEAR * (high - low) + 1e-9
    assert near[:5].all() and not near[5:].all(axis=1).all()
    without = size.first_population(start, variables, dataclasses.replace(settings, also=()))
    assert without[1:] == pytest.approx(size.initial(variables, 12, settings.seed)[1:])


def test_first_population_refuses_an_earlier_design_of_other_counts(start):
    sized = design_module.load(ROOT / "designs" / "sib_ldo.toml")
    other = dataclasses.replace(sized, pass_device=dataclasses.replace(sized.pass_device, fingers=6,
                                                                       width=sized.pass_device.width * 6 / 8))
    settings = size.Settings(LIMITS, BOUNDS, [], 1, 12, 1, Path("/tmp"), also=(other,))
    with pytest.raises(SizingError, match="other counts or devices"):
        size.first_population(start, size.bounds(BOUNDS, start), settings)
