import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from sibrailsizer import benches, spice
from sibrailsizer.spice import SpiceError

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15  # ngspice's default of 27 C
LOOP_FIGURES = ["pm_deg", "ugf_hz", "gain_db"]
LINE_FIGURES = ["dv_mv", "ring_mv", "settle_us"]
LOAD_SETTINGS = ("rise_at", "edge", "load", "fall_at")


def parameters(case, folder=CASES):
    """Values on the case's own .param lines."""
    found = {}
    for line in (folder / f"{case}.sp").read_text().splitlines():
        if line.startswith(".param"):
            found.update((key, float(value)) for key, value in (word.split("=") for word in line.split()[1:]))
    return found


def deck(bench, case, *names, session=False):
    """The bench's measurement lines around a case, with the named settings put in front as .param lines."""
    settings = benches.SETTINGS[bench]
    head = [f".param {name}={settings[name]!r}" for name in names]
    return benches.render(bench, circuit="\n".join([*head, (CASES / f"{case}.sp").read_text()]), session=session)


def measure(bench, case, folder, figures, *names, session=False):
    return spice.run(deck(bench, case, *names, session=session), folder, figures, name=case)


def cut_short(text, stop):
    """The deck with its first transient or ac sweep stopped at stop (seconds or hertz)."""
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(("tran ", "ac ")))
    words = lines[index].split()
    words[2 if words[0] == "tran" else 4] = repr(stop)
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


# loop gains of the lstb cases, T(s) from their element values

def output(s, values):
    # rout drives rin through the break, with cout on vout
    rin, rout = values["rin"], values["rout"]
    return rin / (rin + rout + s * rin * rout * values["cout"])


def two_pole(s, values):
    return values["a0"] / (1 + s * values["rd"] * values["cd"]) * output(s, values)


def three_pole(s, values):
    return two_pole(s, values) / (1 + s * values["rp"] * values["cp"])


def notch(s, values):
    shunt = values["rn"] + s * values["l"] + 1 / (s * values["cn"])
    return three_pole(s, values) * shunt / (values["rs"] + shunt)


def peak(s, values):
    series = values["rs"] + s * values["l"] + 1 / (s * values["cn"])
    arm = values["rb"] * series / (values["rb"] + series)
    return two_pole(s, values) * values["rg"] / (values["rg"] + arm)


def margins(loop, values):
    """Frequency and phase margin at every 0 dB crossing in the sweep, and the gain margin where the phase
    first falls through -180 degrees (None if it never does)."""
    settings = benches.SETTINGS["lstb"]

    def gain(log_hertz):
        return loop(2j * np.pi * 10.0 ** log_hertz, values)

    grid = np.linspace(math.log10(settings["start"]), math.log10(float(settings["stop"])), 20001)
    decibels = 20 * np.log10(np.abs(gain(grid)))
    degrees = np.degrees(np.unwrap(np.angle(gain(grid))))

    # exact angle, unwrapped next to the grid point below it
    def phase(log_hertz, index):
        step = np.degrees(np.angle(gain(log_hertz))) - degrees[index]
        return degrees[index] + (step + 180) % 360 - 180

    crossings = []
    for index in np.flatnonzero(np.diff(np.sign(decibels))):
        point = brentq(lambda log_hertz: np.abs(gain(log_hertz)) - 1, grid[index], grid[index + 1])
        crossings.append((10 ** point, 180 + phase(point, index)))

    falls = np.flatnonzero((degrees[:-1] >= -180) & (degrees[1:] < -180))
    if not falls.size:
        return crossings, None
    index = falls[0]
    point = brentq(lambda log_hertz: phase(log_hertz, index) + 180, grid[index], grid[index + 1])
    return crossings, -20 * math.log10(abs(gain(point)))


def check_loop(found, loop, values, log):
    crossings, gain_margin = margins(loop, values)
    assert found["pm_deg"] == pytest.approx(min(margin for _, margin in crossings), abs=1)
    assert found["ugf_hz"] == pytest.approx(crossings[-1][0], rel=0.02)
    start = benches.SETTINGS["lstb"]["start"]
    assert found["gain_db"] == pytest.approx(20 * math.log10(abs(loop(2j * np.pi * start, values))), rel=0.02)
    if gain_margin is None:
        assert "gm_db" not in log.read_text()
    else:
        assert found["gm_db"] == pytest.approx(gain_margin, rel=0.02)


# lstb, with the bench's measurement lines and with the sessions' own

@pytest.mark.parametrize("session", [False, True])
@pytest.mark.parametrize("case, above", [("lstb_two_pole_51", True), ("lstb_two_pole_49", False)])
def test_lstb_two_pole_either_side_of_50_degrees(tmp_path, case, above, session):
    values = parameters(case)
    crossings, _ = margins(two_pole, values)
    hand = crossings[0][1]
    assert len(crossings) == 1 and abs(hand - 50) > 1 and (hand > 50) == above

    found = measure("lstb", case, tmp_path, LOOP_FIGURES, session=session)
    check_loop(found, two_pole, values, tmp_path / f"{case}.log")
    assert (found["pm_deg"] > 50) == above


@pytest.mark.parametrize("session", [False, True])
@pytest.mark.parametrize("case, loop, least", [("lstb_notch", notch, 0), ("lstb_peak", peak, 2)])
def test_lstb_least_margin_over_crossings(tmp_path, case, loop, least, session):
    values = parameters(case)
    crossings, gain_margin = margins(loop, values)
    hand = [margin for _, margin in crossings]
    assert len(hand) == 3 and hand.index(min(hand)) == least

    # the other falling crossing is far enough off that reading it instead would fail
    assert abs(hand[0] - hand[2]) > 10

    figures = LOOP_FIGURES + (["gm_db"] if gain_margin is not None else [])
    check_loop(measure("lstb", case, tmp_path, figures, session=session), loop, values, tmp_path / f"{case}.log")


@pytest.mark.parametrize("session", [False, True])
def test_lstb_gain_margin(tmp_path, session):
    values = parameters("lstb_three_pole")
    assert margins(three_pole, values)[1] is not None
    found = measure("lstb", "lstb_three_pole", tmp_path, LOOP_FIGURES + ["gm_db"], session=session)
    check_loop(found, three_pole, values, tmp_path / "lstb_three_pole.log")


@pytest.mark.parametrize("session", [False, True])
@pytest.mark.parametrize("case", ["lstb_positive_feedback", "lstb_low_gain", "lstb_misnamed_probe"])
def test_lstb_without_a_margin_prints_none(tmp_path, case, session):
    with pytest.raises(SpiceError, match="pm_deg"):
        measure("lstb", case, tmp_path, ["pm_deg"], session=session)


@pytest.mark.parametrize("case", ["lstb_two_pole_51", "lstb_two_pole_49", "lstb_notch", "lstb_peak",
                                  "lstb_three_pole"])
def test_lstb_session_lines_print_the_bench_figures(tmp_path, case):
    printed = {}
    for session in (False, True):
        folder = tmp_path / ("session" if session else "bench")
        spice.run(deck("lstb", case, session=session), folder, LOOP_FIGURES, name=case)
        printed[session] = spice.figures_in((folder / f"{case}.log").read_text(), LOOP_FIGURES, case, ("gm_db",))
    assert printed[True] == printed[False]


def test_lstb_low_gain_stays_below_0_db():
    grid = np.logspace(0, 9, 901)
    assert np.abs(two_pole(2j * np.pi * grid, parameters("lstb_low_gain"))).max() < 1


# psrr

def test_psrr_of_a_divider(tmp_path):
    values = parameters("psrr_divider")
    hand = 20 * math.log10(values["rbottom"] / (values["rtop"] + values["rbottom"]))
    assert hand == pytest.approx(-3.5218, abs=1e-4)

    found = measure("psrr", "psrr_divider", tmp_path, ["psrr_1mhz_db", "psrr_dc_db"])
    assert found["psrr_1mhz_db"] == pytest.approx(hand, abs=0.01)
    assert found["psrr_dc_db"] == pytest.approx(hand, abs=0.01)


def test_psrr_without_vout_raises(tmp_path):
    with pytest.raises(SpiceError, match="psrr_1mhz_db"):
        measure("psrr", "psrr_no_output", tmp_path, ["psrr_1mhz_db", "psrr_dc_db"])


def test_psrr_sweep_short_of_1mhz_raises(tmp_path):
    text = cut_short(deck("psrr", "psrr_divider"), 1e5)
    with pytest.raises(SpiceError, match="psrr_1mhz_db"):
        spice.run(text, tmp_path, ["psrr_1mhz_db", "psrr_dc_db"])


# noise

def test_noise_of_an_rc(tmp_path):
    values = parameters("noise_rc")
    settings = benches.SETTINGS["noise"]

    # rload and rfeed in parallel, 4kTR shaped by the pole with cload
    resistance = 1 / (1 / values["rload"] + 1 / values["rfeed"])
    corner = 2 * math.pi * resistance * values["cload"]
    angle = math.atan(corner * float(settings["stop"])) - math.atan(corner * settings["start"])
    hand = math.sqrt(2 * BOLTZMANN * TEMPERATURE / (math.pi * values["cload"]) * angle) * 1e6

    found = measure("noise", "noise_rc", tmp_path, ["vn_uv"])
    assert found["vn_uv"] == pytest.approx(hand, rel=0.02)


def test_noise_without_vsupply_raises(tmp_path):
    with pytest.raises(SpiceError, match="vn_uv"):
        measure("noise", "noise_no_supply", tmp_path, ["vn_uv"])


# load_step

def rc_step(resistance, capacitance, settings):
    """Undershoot and overshoot of an RC fed through resistance, in mV, by hand."""
    constant = resistance * capacitance
    edge = settings["edge"]

    def reached(time):
        # share of the full drop reached a time after the start of a ramped step, past the ramp
        return 1 - constant / edge * math.exp(-time / constant) * (math.exp(edge / constant) - 1)

    full = settings["load"] * resistance * 1000
    loaded = reached(settings["fall_at"] - settings["rise_at"])
    assert loaded < 0.95
    overshoot = full * (loaded - reached(settings["stop"] - settings["rise_at"])
                        + reached(settings["stop"] - settings["fall_at"]))
    return full * loaded, overshoot


@pytest.mark.parametrize("bench", ["load_step", "trim_load_step"])
def test_load_step_into_an_rc(tmp_path, bench):
    values = parameters("load_step_rc")
    undershoot, overshoot = rc_step(values["rfeed"], values["cload"], benches.SETTINGS[bench])
    found = measure(bench, "load_step_rc", tmp_path, ["undershoot_mv", "overshoot_mv"], *LOAD_SETTINGS)
    assert found["undershoot_mv"] == pytest.approx(undershoot, rel=0.02)
    assert found["overshoot_mv"] == pytest.approx(overshoot, rel=0.02)


@pytest.mark.parametrize("bench", ["load_step", "trim_load_step"])
def test_load_step_cut_before_release_raises(tmp_path, bench):
    text = cut_short(deck(bench, "load_step_rc", *LOAD_SETTINGS), 60e-6)
    with pytest.raises(SpiceError, match="overshoot_mv"):
        spice.run(text, tmp_path, ["undershoot_mv", "overshoot_mv"])


def test_load_step_cut_inside_release_window_raises(tmp_path):
    text = cut_short(deck("load_step", "load_step_rc", *LOAD_SETTINGS), 100e-6)
    with pytest.raises(SpiceError):
        spice.run(text, tmp_path, ["undershoot_mv", "overshoot_mv"])


# line_step, with the bench's measurement lines and with the sessions' own

# Each case falls from 1.2 V to 1.1 V, so the band is 1 mV, and its last ramp crosses 1.099 V halfway.
@pytest.mark.parametrize("session", [False, True])
@pytest.mark.parametrize("bench", ["line_step", "trim_line_step"])
@pytest.mark.parametrize("case, settle", [("line_step_settle_48", 4.8), ("line_step_settle_52", 5.2)])
def test_line_step_settling(tmp_path, case, settle, bench, session):
    found = measure(bench, case, tmp_path, LINE_FIGURES, "edge_at", session=session)
    assert found["dv_mv"] == pytest.approx(100, abs=0.01)
    assert found["ring_mv"] == pytest.approx(0, abs=1e-6)

    # the last sample outside the band is up to one 5 ns step before the crossing
    assert found["settle_us"] == pytest.approx(settle, abs=0.01)
    assert (found["settle_us"] > 5) == (settle > 5)


# a late blip just outside the band sets the settling time, one just inside leaves it at the earlier crossing
@pytest.mark.parametrize("session", [False, True])
@pytest.mark.parametrize("case, settle", [("line_step_blip_11", 10.1), ("line_step_blip_09", 4.8)])
def test_line_step_settling_takes_the_last_exit(tmp_path, case, settle, session):
    found = measure("line_step", case, tmp_path, LINE_FIGURES, "edge_at", session=session)
    assert found["settle_us"] == pytest.approx(settle, abs=0.01)


@pytest.mark.parametrize("case", ["line_step_settle_48", "line_step_settle_52", "line_step_ring_68",
                                  "line_step_blip_11", "line_step_blip_09"])
def test_line_step_session_lines_print_the_bench_figures(tmp_path, case):
    bench = measure("line_step", case, tmp_path / "bench", LINE_FIGURES, "edge_at")
    assert measure("line_step", case, tmp_path / "session", LINE_FIGURES, "edge_at", session=True) == bench


@pytest.mark.parametrize("session", [False, True])
@pytest.mark.parametrize("bench", ["line_step", "trim_line_step"])
@pytest.mark.parametrize("case", ["line_step_ring_68", "line_step_ring_66"])
def test_line_step_ringing(tmp_path, case, bench, session):
    ring = parameters(case)["ring"] * 1000
    found = measure(bench, case, tmp_path, LINE_FIGURES, "edge_at", session=session)
    assert found["ring_mv"] == pytest.approx(ring, abs=0.002)
    assert (found["ring_mv"] > 0.67) == (ring > 0.67)
    assert found["dv_mv"] == pytest.approx(100, abs=0.01)
    assert found["settle_us"] == pytest.approx(4.8, abs=0.01)


@pytest.mark.parametrize("session", [False, True])
@pytest.mark.parametrize("bench", ["line_step", "trim_line_step"])
def test_line_step_flat_output_prints_no_settling(tmp_path, bench, session):
    with pytest.raises(SpiceError, match="settle_us"):
        measure(bench, "line_step_flat", tmp_path, LINE_FIGURES, "edge_at", session=session)


@pytest.mark.parametrize("session", [False, True])
def test_line_step_cut_short_raises(tmp_path, session):
    text = cut_short(deck("line_step", "line_step_settle_48", "edge_at", session=session), 10e-6)
    with pytest.raises(SpiceError):
        spice.run(text, tmp_path, LINE_FIGURES)


# trim_load_step and trim_line_step: the harness around a stand-in cell

TRIM_STEPS = CASES / "trim_steps"


def trim_deck(bench, case, code):
    title, rest = benches.render(bench).split("\n", 1)
    return "\n".join([title, f".param vdd=1.8 code={code} iload=0", (TRIM_STEPS / f"{case}.sp").read_text(), rest])


# the stand-in's feed is one resistor at code 0 and two from code 8 up, so the undershoot says which code arrived
@pytest.mark.parametrize("code, resistors", [(0, 1), (15, 2)])
def test_trim_load_step_drives_the_code_and_ties_sense(tmp_path, code, resistors):
    values = parameters("load_step_standin", TRIM_STEPS)
    undershoot, overshoot = rc_step(resistors * values["rfeed"], values["cload"], benches.SETTINGS["trim_load_step"])
    found = spice.run(trim_deck("trim_load_step", "load_step_standin", code), tmp_path,
                      ["undershoot_mv", "overshoot_mv"], name=f"code{code}")
    assert found["undershoot_mv"] == pytest.approx(undershoot, rel=0.02)
    assert found["overshoot_mv"] == pytest.approx(overshoot, rel=0.02)


# the stand-in follows (1.2 V + 20 mV per code) / 1.8 V of the supply through a 1 us RC, so its code inputs must
# follow the supply too, or the step would read the wrong code after the edge
@pytest.mark.parametrize("code", [0, 15])
def test_trim_line_step_follows_the_code_through_the_step(tmp_path, code):
    values = parameters("line_step_standin", TRIM_STEPS)
    settings = benches.SETTINGS["trim_line_step"]
    constant, edge = values["rfeed"] * values["cload"], settings["edge"]
    change = settings["drop"] * (1.2 + 0.02 * code) / 1.8 * 1000

    # after the ramp the RC still lags by change * (constant / edge) * (1 - exp(-edge / constant))
    settle = edge + constant * math.log(100 * constant / edge * (1 - math.exp(-edge / constant)))
    found = spice.run(trim_deck("trim_line_step", "line_step_standin", code), tmp_path, LINE_FIGURES,
                      name=f"code{code}")
    assert found["dv_mv"] == pytest.approx(change, abs=0.01)
    assert found["settle_us"] == pytest.approx(settle * 1e6, abs=0.01)
    assert found["ring_mv"] == pytest.approx(0, abs=1e-3)


# startup

def test_startup_time_of_a_ramp(tmp_path):
    values = parameters("startup_ramp")
    band = benches.SETTINGS["startup"]["band"]
    hand = values["begin"] + (values["end"] - values["begin"]) * (values["top"] - band) / values["top"]
    found = measure("startup", "startup_ramp", tmp_path, ["start_us", "vfinal"])
    assert found["start_us"] == pytest.approx(hand * 1e6, abs=0.02)
    assert found["vfinal"] == pytest.approx(values["top"], abs=1e-6)


def test_startup_that_never_settles_raises(tmp_path):
    with pytest.raises(SpiceError, match="start_us"):
        measure("startup", "startup_creep", tmp_path, ["start_us"])


def test_startup_cut_short_raises(tmp_path):
    text = cut_short(deck("startup", "startup_ramp"), 50e-6)
    with pytest.raises(SpiceError):
        spice.run(text, tmp_path, ["start_us"])


# dc

def test_dc_takes_the_load_out_of_the_supply_current(tmp_path):
    circuit = (CASES / "dc_resistors.sp").read_text()
    found = spice.run(benches.render("dc", circuit=circuit), tmp_path, ["vout", "iq_ua"])
    assert found["vout"] == pytest.approx(1.6, abs=1e-9)
    assert found["iq_ua"] == pytest.approx(10.0, rel=1e-6)


def test_dc_without_its_sense_source_raises(tmp_path):
    circuit = (CASES / "dc_resistors.sp").read_text().replace("vsense vout load 0", "rsense vout load 1m")
    with pytest.raises(SpiceError):
        spice.run(benches.render("dc", circuit=circuit), tmp_path, ["vout", "iq_ua"])


# trim_lstb: the same probe, broken at SENSE

@pytest.mark.parametrize("case, above", [("trim_lstb_two_pole_51", True), ("trim_lstb_two_pole_49", False)])
def test_trim_lstb_two_pole_either_side_of_50_degrees(tmp_path, case, above):
    values = parameters(case)
    found = spice.run(benches.render("trim_lstb", circuit=(CASES / f"{case}.sp").read_text()), tmp_path,
                      LOOP_FIGURES, name=case)
    check_loop(found, two_pole, values, tmp_path / f"{case}.log")
    assert (found["pm_deg"] > 50) == above


def test_trim_lstb_with_the_break_at_lpi_prints_no_margin(tmp_path):
    circuit = (CASES / "lstb_two_pole_51.sp").read_text()
    with pytest.raises(SpiceError, match="pm_deg"):
        spice.run(benches.render("trim_lstb", circuit=circuit), tmp_path, ["pm_deg"])


# trim_linearity, around a stand-in cell whose output at each code is given

LINEARITY = CASES / "trim_linearity"
CODE_OUTPUTS = [f"vout_code{code}" for code in range(16)]


def linearity_deck(case):
    title, rest = benches.render("trim_linearity").split("\n", 1)
    return "\n".join([title, ".param vdd=1.8", (LINEARITY / f"{case}.sp").read_text(), rest])


def end_point(outputs):
    """Monotonicity and the largest |DNL| in end-point LSBs, by hand."""
    lsb = (outputs[-1] - outputs[0]) / (len(outputs) - 1)
    steps = [after - before for before, after in zip(outputs, outputs[1:])]
    return all(step > 0 for step in steps), max(abs(step / lsb - 1) for step in steps)


@pytest.mark.parametrize("case, dnl, inside", [
    ("equal", 0.0, True),
    ("dnl_049", 0.49, True),
    ("dnl_051", 0.51, False),
    ("wide_then_narrow", 0.6939, False),
    ("narrow_then_wide", 0.6939, False),
])
def test_trim_linearity_dnl(tmp_path, case, dnl, inside):
    found = spice.run(linearity_deck(case), tmp_path, ["monotonic", "dnl_lsb"] + CODE_OUTPUTS, name=case)
    outputs = [found[name] for name in CODE_OUTPUTS]
    monotonic, hand = end_point(outputs)
    assert hand == pytest.approx(dnl, abs=1e-3)
    assert found["dnl_lsb"] == pytest.approx(hand, abs=1e-4)
    assert (found["dnl_lsb"] <= 0.5) == inside
    assert monotonic and found["monotonic"] == 1
    assert outputs[0] == pytest.approx(1.2, abs=1e-6)


def test_trim_linearity_code_lines_pick_each_code(tmp_path):
    found = spice.run(linearity_deck("equal"), tmp_path, CODE_OUTPUTS)
    assert [found[name] for name in CODE_OUTPUTS] == pytest.approx([1.2 + 0.02 * code for code in range(16)],
                                                                   abs=1e-6)


def test_trim_linearity_swapped_codes_are_not_monotonic(tmp_path):
    found = spice.run(linearity_deck("swapped"), tmp_path, ["monotonic", "dnl_lsb"])
    assert found["monotonic"] == 0
    assert found["dnl_lsb"] == pytest.approx(2.0, abs=1e-4)


def test_trim_linearity_missing_code_prints_nothing(tmp_path):
    text = linearity_deck("equal").replace("dc vselect 0 15 1", "dc vselect 0 14 1")
    assert "dc vselect 0 14 1" in text
    with pytest.raises(SpiceError, match="monotonic"):
        spice.run(text, tmp_path, ["monotonic", "dnl_lsb"])


# trim_code_step: the measurement on waveforms given by hand, and the harness around a stand-in cell

CODE_STEP = CASES / "code_step"
CODE_FIGURES = ["change_mv", "past_mv", "dip_mv", "settle_us", "start_v", "final_v", "low_v", "high_v"]
# the last sample outside the band comes up to one step before the crossing
ONE_STEP_US = benches.SETTINGS["trim_code_step"]["step"] * 1e6


def code_step_deck(case):
    head = f".param edge_at={benches.SETTINGS['trim_code_step']['edge_at']!r}"
    return benches.render("trim_code_step", circuit="\n".join([head, (CODE_STEP / f"{case}.sp").read_text()]))


def code_step(case, folder):
    return spice.run(code_step_deck(case), folder, CODE_FIGURES, name=case)


def test_code_step_first_order_settles_in_tau_ln_100(tmp_path):
    values = parameters("exponential", CODE_STEP)
    hand = values["tau"] * math.log(100) * 1e6
    assert hand == pytest.approx(2.3026, abs=1e-4)
    found = code_step("exponential", tmp_path)
    assert hand - ONE_STEP_US <= found["settle_us"] <= hand
    assert found["change_mv"] == pytest.approx((values["end"] - values["start"]) * 1000, abs=1e-3)
    assert found["start_v"] == pytest.approx(values["start"], abs=1e-6)
    assert found["final_v"] == pytest.approx(values["end"], abs=1e-6)
    assert found["past_mv"] == pytest.approx(0, abs=1e-3)
    assert found["dip_mv"] == 0


# 1.01% and 0.99% of the change short of the final value for 2 us: only the first is outside the band, until the
# last 10 ns ramp has closed 0.03 of its 3.03 mV
@pytest.mark.parametrize("case, settle, outside", [("band_101", 3.0 + 0.01 * 0.03 / 3.03, True),
                                                   ("band_099", 1.0 * 297 / 297.03, False)])
def test_code_step_shelf_either_side_of_the_band(tmp_path, case, settle, outside):
    found = code_step(case, tmp_path)
    assert found["change_mv"] == pytest.approx(300, abs=1e-6)
    assert settle - ONE_STEP_US <= found["settle_us"] <= settle
    assert (found["settle_us"] > 2) == outside


@pytest.mark.parametrize("case", ["rise_dip_8_past_5", "rise_dip_5_past_8", "fall_dip_8_past_5", "fall_dip_5_past_8"])
def test_code_step_excursions_in_both_directions(tmp_path, case):
    values = parameters(case, CODE_STEP)
    dip, past = values["dip"] * 1000, values["past"] * 1000
    rising = values["end"] > values["start"]

    # the two differ by 3 mV, so reading one for the other fails
    assert abs(dip - past) == pytest.approx(3)
    found = code_step(case, tmp_path)
    assert found["change_mv"] == pytest.approx((values["end"] - values["start"]) * 1000, abs=1e-6)
    assert found["past_mv"] == pytest.approx(past, abs=1e-6)
    assert found["dip_mv"] == pytest.approx(dip, abs=1e-6)

    # the output leaves the 3 mV band on its way back from past the final value, 200 to 400 ns after the edge
    settle = 0.2 + 0.2 * (past - 3) / past
    assert settle - ONE_STEP_US <= found["settle_us"] <= settle
    sign = 1 if rising else -1
    assert found["high_v" if rising else "low_v"] == pytest.approx(values["end"] + sign * values["past"], abs=1e-9)
    assert found["low_v" if rising else "high_v"] == pytest.approx(values["start"] - sign * values["dip"], abs=1e-9)


def test_code_step_rebound_after_the_middle_is_no_dip(tmp_path):
    values = parameters("fall_rebound", CODE_STEP)
    found = code_step("fall_rebound", tmp_path)
    assert found["dip_mv"] == pytest.approx(values["dip"] * 1000, abs=1e-6)
    assert found["past_mv"] == pytest.approx(values["past"] * 1000, abs=1e-6)
    assert found["high_v"] == pytest.approx(values["rebound"], abs=1e-9)
    settle = 0.6 - 0.3 * 3 / 310
    assert settle - ONE_STEP_US <= found["settle_us"] <= settle


@pytest.mark.parametrize("case", ["ringing", "creep"])
def test_code_step_that_never_settles_prints_nothing(tmp_path, case):
    with pytest.raises(SpiceError, match="was not printed"):
        code_step(case, tmp_path)
    assert "did not stay within the band" in (tmp_path / f"{case}.log").read_text()


@pytest.mark.parametrize("case", ["misnamed_output", "not_a_number"])
def test_code_step_garbled_waveform_raises(tmp_path, case):
    with pytest.raises(SpiceError):
        code_step(case, tmp_path)


def test_code_step_cut_short_raises(tmp_path):
    text = cut_short(code_step_deck("exponential"), 6e-6)
    with pytest.raises(SpiceError, match="was not printed"):
        spice.run(text, tmp_path, CODE_FIGURES)
    assert "stopped short" in (tmp_path / "deck.log").read_text()


# the line-step stand-in with a 0.4 us RC in place of its 1 us one, so that it settles well inside the window
CODE_STANDIN = ("cload=1e-9", "cload=0.4e-9")


def code_step_standin(code_from, code_to):
    # no load, which would only lower the stand-in's output by iload * rfeed
    title, rest = benches.render("trim_code_step").split("\n", 1)
    standin = (TRIM_STEPS / "line_step_standin.sp").read_text()
    assert CODE_STANDIN[0] in standin
    return "\n".join([title, f".param vdd=1.8 code_from={code_from} code_to={code_to} iload=0",
                      standin.replace(*CODE_STANDIN), rest])


def first_order_ramp(change, constant, settings):
    """Settling time in us, final value and excursion past it in mV of an RC whose input ramps by change over the
    edge, against the mean of the run's tail."""
    edge, band = settings["edge"], settings["band"]
    lag = constant / edge * (math.exp(edge / constant) - 1)

    # the output is change * (1 - lag exp(-t / constant)) after the ramp, t from the start of the edge
    first, last = (settings[name] - settings["edge_at"] for name in ("stop", "stop"))
    first -= settings["tail"]
    mean = constant * (math.exp(-first / constant) - math.exp(-last / constant)) / (last - first)
    final = change * (1 - lag * mean)

    # still closing in at the end of the run, the output ends a little past the tail's mean
    past = abs(change) * lag * (mean - math.exp(-last / constant)) * 1000
    return -constant * math.log(band * abs(final) / (abs(change) * lag) + mean) * 1e6, final, past


# the stand-in reads its code from the code inputs, so its change is 20 mV for each code between the two, and it
# follows through one RC, so it settles as a first-order step would from a 10 ns ramp, about tau ln(100)
@pytest.mark.parametrize("code_from, code_to", [(0, 15), (8, 7)])
def test_trim_code_step_drives_both_codes(tmp_path, code_from, code_to):
    values = parameters("line_step_standin", TRIM_STEPS)
    constant = values["rfeed"] * float(CODE_STANDIN[1].split("=")[1])
    settings = benches.SETTINGS["trim_code_step"]
    change = 0.02 * (code_to - code_from)
    settle, final, past = first_order_ramp(change, constant, settings)
    assert settle == pytest.approx(constant * math.log(100) * 1e6, abs=0.01)
    found = spice.run(code_step_standin(code_from, code_to), tmp_path, CODE_FIGURES, name=f"code{code_from}_{code_to}")
    assert found["start_v"] == pytest.approx(1.2 + 0.02 * code_from, abs=1e-6)
    assert found["change_mv"] == pytest.approx(final * 1000, abs=1e-3)
    assert settle - ONE_STEP_US <= found["settle_us"] <= settle
    assert found["past_mv"] == pytest.approx(past, abs=1e-5)
    assert found["dip_mv"] == 0
