import dataclasses
import math
import os
import re
import signal
from pathlib import Path

import pytest

from sibrailsizer import benchmark, equations, kit, models, netlist, session, spice
from sibrailsizer.session import CandidateError, SessionError, SessionLost

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sib_ldo.limits.toml"
CASES = ROOT / "tests" / "cases"

# finding 5 of the design review: a session against the plain decks, figure by figure
TOLERANCES = session.TOLERANCES


def corner(name):
    return kit.corner(LIMITS, name)


@pytest.fixture(scope="module")
def slow_session_figures(start, tmp_path_factory):
    folder = tmp_path_factory.mktemp("session_ss_125")
    outcome = session.evaluate_all([start], corner("ss_125"), folder)
    assert outcome.restarts == 0
    return outcome.results[0]


@pytest.mark.parametrize("name, load", session.plan())
def test_session_agrees_with_plain_deck_at_ss_125(start, slow_session_figures, tmp_path, name, load):
    deck = benchmark.plain_deck(start, corner("ss_125"), name, load)
    plain = spice.run(deck, tmp_path, list(session.FIGURES[name]), name)
    for figure, value in plain.items():
        kind, tolerance = TOLERANCES.get(figure, ("rel", session.RELATIVE))
        found = slow_session_figures[(name, load)][figure]
        if kind == "abs":
            assert found == pytest.approx(value, abs=tolerance), figure
        else:
            assert found == pytest.approx(value, rel=tolerance), figure


def test_resized_candidate_agrees_with_its_plain_deck(start, tmp_path):
    # the session starts from the start design, so every size of this neighbour goes through alterparam
    neighbour = benchmark.candidates(start, 2)[1]
    changed = [name for name, value in netlist.parameters(neighbour).items()
               if value != netlist.parameters(start)[name]]
    assert len(changed) == len(netlist.parameters(start))
    outcome = session.evaluate_all([start, neighbour], corner("tt_27"), tmp_path / "session", names=("dc", "lstb"))
    for name, load in [("dc", "0"), ("lstb", "200u")]:
        deck = benchmark.plain_deck(neighbour, corner("tt_27"), name, load)
        plain = spice.run(deck, tmp_path, list(session.FIGURES[name]), f"{name}_{load}")
        for figure, value in plain.items():
            assert outcome.results[1][(name, load)][figure] == pytest.approx(value, rel=1e-4), figure
        assert outcome.results[1][(name, load)] != outcome.results[0][(name, load)]


def test_session_operating_point_agrees_with_plain_deck(start, tmp_path):
    slow = corner("ss_m40")
    running = session.Session(start, slow, tmp_path / "session", names=())
    try:
        found = running.operating_point(start, 200e-6)
    finally:
        running.close()
    plain = equations.operating_point(start, slow, 200e-6, tmp_path / "plain")
    assert found.nodes == pytest.approx(plain.nodes, abs=1e-6)
    assert found.supply_ua == pytest.approx(plain.supply_ua, abs=1e-3)
    for group, parameters in plain.devices.items():
        assert found.devices[group] == pytest.approx(parameters, rel=1e-4), group


def operating_point(folder, schematic, name):
    typical = corner("tt_27")
    lines = ["* operating point of one netlist", *models.lines("tt", "typical", "typical", typical.temp),
             ".param vdd=1.8", ".param iload=0", schematic, "xdut vdd vout vout 0 sib_ldo", "vsupply vdd 0 1.8",
             "iload vout 0 {iload}", ".control", "op", "print all", ".endc", ".end", ""]
    spice.prepare(folder)
    spice.run("\n".join(lines), folder, ["vout"], name)
    log = (folder / f"{name}.log").read_text()
    return {key: float(value) for key, value in re.findall(r"^(\S+) = (\S+)$", log, re.M)}


def test_parametric_schematic_has_the_same_operating_point(start, tmp_path):
    plain = operating_point(tmp_path, netlist.write(start, "test"), "plain")
    parametric = operating_point(tmp_path, netlist.write_parametric(start, "test", merged=False), "parametric")
    assert plain.keys() == parametric.keys() and len(plain) > 20
    for key, value in plain.items():
        tolerance = 1e-9 if key.endswith("#branch") else 1e-6
        assert parametric[key] == pytest.approx(value, abs=tolerance), key


def test_merged_fingers_keep_every_node(start, tmp_path):
    """The sessions' netlist merges identical fingers with m; every net of the cell keeps its voltage."""
    plain = operating_point(tmp_path, netlist.write(start, "test"), "plain")
    merged = operating_point(tmp_path, netlist.write_parametric(start, "test"), "merged")
    nets = [key for key in plain if not key.startswith("m.") and "#" not in key]
    assert len(nets) > 20 and set(nets) <= set(merged)
    for key in nets:
        assert merged[key] == pytest.approx(plain[key], abs=1e-6), key
    lines = [line for line in netlist.write_parametric(start, "test").splitlines() if line.startswith("XM")]
    fingers = [item for item in netlist.instances(start) if item.device.startswith(("nfet", "pfet"))]
    assert len(lines) == 8 and sum(int(line.rsplit("m=", 1)[1]) if " m=" in line else 1 for line in lines) == len(
        fingers)


def dc_only(start, folder):
    return session.Session(start, corner("tt_27"), folder, names=("dc",))


def recorded(running, name, fail_at=None):
    """Every command text sent to one of the session's processes; the call numbered fail_at gets no answer."""
    sent = []
    process = running.processes[name]
    command = process.command

    def record(text, what):
        sent.append(text.splitlines())
        return "" if len(sent) == fail_at else command(text, what)

    process.command = record
    return sent


def test_second_load_moves_the_load_without_a_reset(start, tmp_path):
    running = dc_only(start, tmp_path / "session")
    neighbour = benchmark.candidates(start, 2)[1]
    sent = recorded(running, "dc")
    try:
        found = running.evaluate(start)
        running.evaluate(neighbour)
        running.run(neighbour, "dc", "200u")
    finally:
        running.close()
    assert ["reset" in lines for lines in sent] == [True, False, True, False, False]
    assert "alter iload dc=0.0002" in sent[1] and "alter iload dc=0.0002" in sent[4]

    fresh = dc_only(start, tmp_path / "fresh")
    try:
        assert fresh.run(start, "dc", "200u") == pytest.approx(found[("dc", "200u")], rel=1e-6)
    finally:
        fresh.close()


def test_failed_run_resets_the_next(start, tmp_path):
    running = dc_only(start, tmp_path)
    sent = recorded(running, "dc", fail_at=2)
    try:
        running.run(start, "dc", "0")
        with pytest.raises(CandidateError, match="vout was not printed"):
            running.run(start, "dc", "200u")
        running.run(start, "dc", "200u")
    finally:
        running.close()
    assert ["reset" in lines for lines in sent] == [True, False, True]


def test_sweep_resets_the_next_operating_point(start, tmp_path):
    running = session.Session(start, corner("tt_27"), tmp_path, names=())
    try:
        running.operating_point(start, 0.0)
        sent = recorded(running, session.OPERATING_POINT)
        running.operating_point(start, 200e-6)
        running.sweep(start)
        running.operating_point(start, 200e-6)
    finally:
        running.close()
    assert ["reset" in lines for lines in sent] == [False, True, True]


def test_killed_session_ends_the_run(start, tmp_path):
    running = dc_only(start, tmp_path)
    try:
        first = running.evaluate(start)
        assert first[("dc", "0")]["vout"] == pytest.approx(1.2, abs=0.01)
        running.processes["dc"].process.kill()
        running.processes["dc"].process.wait()
        with pytest.raises(SessionLost, match=r"tt_27 sib_ldo dc: ngspice ended .* running dc at 0 for candidate 1"):
            running.evaluate(start)
    finally:
        running.close()


def test_stalled_session_ends_the_run(start, tmp_path, monkeypatch):
    running = dc_only(start, tmp_path)
    process = running.processes["dc"].process
    try:
        running.evaluate(start)
        monkeypatch.setattr(session, "WATCHDOG_FLOOR", 1.0)
        os.kill(process.pid, signal.SIGSTOP)
        with pytest.raises(SessionLost, match=r"tt_27 sib_ldo dc: ngspice did not answer within \d+ s"):
            running.evaluate(start)
    finally:
        if process.poll() is None:
            os.kill(process.pid, signal.SIGCONT)
        running.close()


def test_error_line_fails_one_candidate_and_a_new_session_goes_on(start, tmp_path):
    # no model bin of pfet_01v8 holds a 10 nm channel, so ngspice reports an error on the reset
    short = dataclasses.replace(start, pass_device=dataclasses.replace(start.pass_device, length=0.01))
    outcome = session.evaluate_all([start, short, start], corner("tt_27"), tmp_path, names=("dc",))
    first, failed, last = outcome.results
    assert isinstance(failed, CandidateError) and "candidate 1" in str(failed) and "dc 0" in str(failed)
    assert outcome.restarts == 1
    assert last[("dc", "0")]["vout"] == pytest.approx(first[("dc", "0")]["vout"], abs=1e-6)


def test_count_change_is_refused(start, tmp_path):
    running = dc_only(start, tmp_path)
    wider = dataclasses.replace(start, pass_device=dataclasses.replace(start.pass_device, fingers=10))
    try:
        with pytest.raises(SessionError, match="counts"):
            running.evaluate(wider)
    finally:
        running.close()


def test_count_change_is_refused_after_a_good_candidate(start, tmp_path, monkeypatch):
    running = dc_only(start, tmp_path)
    built = []
    structure = session.structure
    monkeypatch.setattr(session, "structure", lambda design, cell="": built.append(design) or structure(design, cell))
    neighbour = benchmark.candidates(start, 2)[1]
    wider = dataclasses.replace(neighbour, pass_device=dataclasses.replace(neighbour.pass_device, fingers=10))
    try:
        running.evaluate(neighbour)
        assert built == [neighbour]
        with pytest.raises(SessionError, match="counts"):
            running.evaluate(wider)
    finally:
        running.close()


def test_candidates_repeat_and_keep_the_counts(start):
    first = benchmark.candidates(start, 5)
    assert first == benchmark.candidates(start, 5) and first[0] == start and len(set(first)) == 5
    assert {session.structure(candidate) for candidate in first} == {session.structure(start)}


def test_parametric_schematic_has_the_same_instances(start):
    plain = [line.split()[:-6] if line.startswith("XM") else line.split()[:-2] if line.startswith("XC")
             else line.split()[:-1] for line in netlist.write(start, "test").splitlines() if line.startswith("X")]
    parametric = [line.split()[:len(words)] for line, words in zip(
        [line for line in netlist.write_parametric(start, "test", merged=False).splitlines() if line.startswith("X")],
        plain)]
    assert parametric == plain and len(plain) == 61


def test_plan_runs_the_load_step_once():
    plan = session.plan()
    assert len(plan) == 11
    assert [load for name, load in plan if name == "load_step"] == [session.STEP]


# answers of one bench, as ngspice prints them

@pytest.mark.parametrize("case, message", [
    ("session_garbled.txt", r"pm_deg = 6\.6\.8e\+01 is not a number"),
    ("session_missing.txt", "ugf_hz was not printed"),
    ("session_nan.txt", "not a finite number"),
    ("session_error.txt", "ngspice said 'Error: circuit not parsed.'"),
])
def test_bad_answer_fails_the_candidate(case, message):
    with pytest.raises(CandidateError, match=message):
        session.figures((CASES / case).read_text(), "lstb", "tt_27 lstb 0 candidate 3")


def test_good_answer_is_read():
    found = session.figures((CASES / "session_good.txt").read_text(), "lstb", "tt_27 lstb 0 candidate 3")
    assert found == {"pm_deg": 66.73761, "ugf_hz": 5682098.0, "gain_db": 62.92343, "gm_db": 35.88478}


# the estimate's series resistances around the pass device

def test_series_resistances_put_the_pass_device_behind_them(start):
    from sibrailsizer.parasitics import Estimate
    estimate = Estimate({}, {}, {"VDD_1V8": 19.5, "VDD_1V2": 30.25})
    text = session.with_series(netlist.write_parametric(start, "test"), estimate)
    passes = [line.split() for line in text.splitlines() if line.startswith("XMPASS_")]
    assert passes and all(words[1:5] == ["PASS_DRAIN", "VGSO", "PASS_SOURCE", "VDD_1V8"] for words in passes)
    assert "RSERIES_SUPPLY VDD_1V8 PASS_SOURCE 19.5" in text and "RSERIES_OUTPUT PASS_DRAIN VDD_1V2 30.25" in text
    assert text.index("RSERIES_OUTPUT") < text.index(".ends")


def test_series_resistances_need_a_pass_device(start):
    from sibrailsizer.parasitics import Estimate
    text = "\n".join(line for line in netlist.write_parametric(start, "test").splitlines()
                     if not line.startswith("XMPASS_"))
    with pytest.raises(session.SessionError, match="no pass device"):
        session.with_series(text, Estimate({}, {}, {"VDD_1V8": 19.5, "VDD_1V2": 30.25}))


# the session's figures against the plain deck's, as make bench compares them

@pytest.mark.parametrize("figure, plain, found, far", [
    ("pm_deg", 60.0, 60.49, False), ("pm_deg", 60.0, 60.51, True), ("pm_deg", 60.0, 59.49, True),
    ("undershoot_mv", 50.0, 49.71, False), ("undershoot_mv", 50.0, 50.31, True),
    ("overshoot_mv", 40.0, 40.039, False), ("overshoot_mv", 40.0, 40.041, True), ("overshoot_mv", 40.0, 39.959, True),
    ("vn_uv", 60.0, 60.59, False), ("vn_uv", 60.0, 59.39, True),
    ("ring_mv", 0.0, 0.0, False), ("ring_mv", 0.0, 1e-9, True),
])
def test_departures_just_either_side_of_each_tolerance(figure, plain, found, far):
    assert bool(session.departures({figure: plain}, {figure: found}, "tt_27 x")) == far


def test_departures_keep_the_order_of_the_plain_figures():
    plain = {"undershoot_mv": 50.0, "overshoot_mv": 40.0}
    found = session.departures(plain, {"undershoot_mv": 51.0, "overshoot_mv": 41.0}, "ss_125 load_step")
    assert [text.split()[2] for _, text in found] == ["undershoot_mv:", "overshoot_mv:"]
    assert found[0][0] == pytest.approx(1.0 / 0.3) and found[1][0] == pytest.approx(1.0 / 0.04)


@pytest.mark.parametrize("found", [{}, {"pm_deg": float("nan")}, {"gain_db": 60.0}])
def test_departures_count_a_missing_or_bad_figure(found):
    far = session.departures({"pm_deg": 60.0}, found, "tt_27 lstb 0")
    assert len(far) == 1 and far[0][0] == math.inf


def test_bench_comparison_counts_far_and_failed_runs():
    from types import SimpleNamespace
    from sibrailsizer.spice import SpiceError
    typical, slow = SimpleNamespace(name="tt_27"), SimpleNamespace(name="ss_125")
    designs = ["first", "second"]
    plain_jobs = [(design, corner, "lstb", "0", None) for design in designs for corner in (typical, slow)]
    plain = [{"pm_deg": 60.0}, {"pm_deg": 55.0}, {"pm_deg": 61.0}, SpiceError("no figure")]
    session_jobs = [(designs, typical, None), (designs, slow, None)]
    outcomes = [session.Outcome([{("lstb", "0"): {"pm_deg": 60.2}}, {("lstb", "0"): {"pm_deg": 61.6}}], 0),
                session.Outcome([{("lstb", "0"): {"pm_deg": 55.0}}, CandidateError("x")], 1)]
    lines = benchmark.compare(plain_jobs, plain, session_jobs, outcomes, designs)
    assert lines[0].endswith("3 figures compared, 1 outside the tolerances, 1 runs without figures on one side")
    assert "tt_27 candidate 1 lstb 0 pm_deg: 61.6 in the session against 61" in lines[1]
    assert lines[2].endswith("largest pm_deg: 1.200 of its tolerance at tt_27 candidate 1 lstb 0")
