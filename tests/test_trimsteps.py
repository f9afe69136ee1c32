import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sibrailsizer import application, benches, kit, spice, trimsteps
from sibrailsizer.trimsteps import Check, Result, Source, Study, TrimStepError, waveform_figures

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sib_ldo.limits.toml"
CASES = Path(__file__).parent / "cases"
CODE_STEP = CASES / "code_step"
SETTINGS = benches.SETTINGS["trim_code_step"]
TT = kit.corner(LIMITS, "tt_27")
STANDIN = CASES / "trim_steps" / "line_step_standin.sp"


# the deck

@pytest.mark.parametrize("code_from, code_to", [(0, 16), (-1, 3), (True, 3), (1.5, 3), ("7", 8), (7, 7)])
def test_deck_refuses_codes_that_are_no_change(code_from, code_to):
    with pytest.raises(TrimStepError):
        trimsteps.deck(TT, STANDIN, code_from, code_to)


def test_deck_sets_both_codes_the_load_and_writes_the_waveform():
    text = trimsteps.deck(TT, STANDIN, 8, 7)
    lines = text.splitlines()
    assert ".param code_from=8" in lines and ".param code_to=7" in lines and ".param iload=200u" in lines
    assert f".include {STANDIN.resolve()}" in lines
    assert ".temp 27" in lines
    assert lines.index("write step.raw v(vout)") < lines.index(".endc")
    assert text.count("vcode") == 4 and "xdut vdd vout vout code3 code2 code1 code0 0 sib_ldo_trim" in lines


def test_deck_holds_the_bench_as_rendered_and_a_timing_replaces_its_settings():
    text = trimsteps.deck(TT, STANDIN, 0, 15)
    rendered = benches.render("trim_code_step").split("\n", 1)[1].replace("\n.endc\n.end", "")
    assert rendered in text
    halved = trimsteps.deck(TT, STANDIN, 0, 15, timing=dict(SETTINGS, step=SETTINGS["step"] / 2))
    assert f"tran {SETTINGS['step'] / 2:g} {SETTINGS['stop']:g} 0 {SETTINGS['step'] / 2:g}" in halved.splitlines()
    assert rendered not in halved


def test_trim_code_step_is_not_a_signoff_bench(tmp_path):
    written = benches.write(tmp_path)
    assert "trim_code_step.sp" not in {path.name for path in written}
    assert (tmp_path / "trim_line_step.sp").is_file()
    assert not (ROOT / "benches" / "trim_code_step.sp").exists()


# the waveform's own figures, to the bench's definitions

def exponential(tau=0.5e-6, start=1.2, end=1.5, step=None):
    step = step or SETTINGS["step"]
    time = np.arange(0, SETTINGS["stop"] + step / 2, step)
    after = np.clip(time - SETTINGS["edge_at"], 0, None)
    return time, end - (end - start) * np.exp(-after / tau)


def test_first_order_step_settles_in_tau_ln_100():
    time, output = exponential()
    found = waveform_figures(time, output)
    hand = 0.5 * math.log(100)
    assert hand - SETTINGS["step"] * 1e6 <= found["settle_us"] <= hand
    assert found["change_mv"] == pytest.approx(300, abs=1e-3)
    assert found["past_mv"] == pytest.approx(0, abs=1e-3)
    assert found["dip_mv"] == 0


@pytest.mark.parametrize("dip, past", [(8e-3, 5e-3), (5e-3, 8e-3)])
@pytest.mark.parametrize("start, end", [(1.2, 1.5), (1.5, 1.2)])
def test_excursions_in_both_directions_and_orders(dip, past, start, end):
    sign = 1 if end > start else -1
    edge_at = SETTINGS["edge_at"]
    time = np.arange(0, SETTINGS["stop"] + 0.5e-9, 1e-9)
    output = np.interp(time, [0, edge_at, edge_at + 20e-9, edge_at + 200e-9, edge_at + 400e-9, SETTINGS["stop"]],
                       [start, start, start - sign * dip, end + sign * past, end, end])
    found = waveform_figures(time, output)
    assert found["past_mv"] == pytest.approx(past * 1000, abs=1e-6)
    assert found["dip_mv"] == pytest.approx(dip * 1000, abs=1e-6)
    settle = 0.2 + 0.2 * (past - 3e-3) / past
    assert settle - 1e-3 <= found["settle_us"] <= settle


def test_rebound_after_the_middle_is_no_dip():
    edge_at = SETTINGS["edge_at"]
    time = np.arange(0, SETTINGS["stop"] + 0.5e-9, 1e-9)
    output = np.interp(time, [0, edge_at, edge_at + 20e-9, edge_at + 100e-9, edge_at + 300e-9, edge_at + 600e-9],
                       [1.5, 1.5, 1.502, 1.17, 1.51, 1.2])
    found = waveform_figures(time, output)
    assert found["dip_mv"] == pytest.approx(2, abs=1e-6)
    assert found["high_v"] == pytest.approx(1.51)


@pytest.mark.parametrize("change, message", [
    (lambda time, output: (time, np.where(time > 6e-6, output + 5e-3 * np.sin(2e6 * np.pi * time), output)),
     "did not stay within"),
    (lambda time, output: (time, output[0] + (output - output[0]) * 1e-3), "changed by"),
    (lambda time, output: (time[time < 8e-6], output[time < 8e-6]), "stopped"),
    (lambda time, output: (time, np.where(time > 5e-6, np.nan, output)), "finite"),
    (lambda time, output: (time[::-1], output), "does not rise"),
    (lambda time, output: (time, output[:-1]), "matching"),
])
def test_waveforms_that_give_no_figure_fail(change, message):
    time, output = change(*exponential())
    with pytest.raises(TrimStepError, match=message):
        waveform_figures(time, output)


def test_figures_that_disagree_are_named():
    time, output = exponential()
    found = waveform_figures(time, output)
    assert trimsteps.disagreements(found, dict(found)) == []
    moved = dict(found, dip_mv=found["dip_mv"] + 0.01)
    problems = trimsteps.disagreements(moved, found)
    assert len(problems) == 1 and "dip_mv" in problems[0]


# the bench's lines and the waveform's measurement on the same runs

@pytest.mark.parametrize("case", ["exponential", "rise_dip_8_past_5", "fall_dip_5_past_8", "fall_rebound",
                                  "band_101", "band_099"])
def test_bench_lines_and_waveform_agree(tmp_path, case):
    circuit = "\n".join([f".param edge_at={SETTINGS['edge_at']!r}", (CODE_STEP / f"{case}.sp").read_text()])
    text = benches.render("trim_code_step", circuit=circuit)
    text = application.insert(text, "\n.endc\n", application.writer("step.raw", {"v(vout)": ""}))
    printed = application.simulate(text, tmp_path, list(trimsteps.FIGURES), ("step.raw",))
    wave = spice.read_raw(tmp_path / "step.raw")
    measured = waveform_figures(wave["time"], wave["v(vout)"])
    assert trimsteps.disagreements(printed, measured) == []


def test_run_on_a_stand_in_cell(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("\n".join(f'[[corner]]\nname = "{name}"\nprocess = "tt"\ntemp = 27\nvdd = 1.8\n'
                                for name in trimsteps.CORNERS))
    netlist = tmp_path / "standin.spice"

    # the stand-in with a 0.4 us RC behind a buffer, so 200 uA does not pull it down
    text = STANDIN.read_text()
    for old, new in (("rfeed target vdd_1v2 {rfeed}", "rfeed target inner {rfeed}\neload vdd_1v2 vss inner vss 1"),
                     ("cload vdd_1v2 vss {cload}", "cload inner vss {cload}"), ("cload=1e-9", "cload=0.4e-9")):
        assert old in text
        text = text.replace(old, new)
    netlist.write_text(text)
    changes = ((0, 15), (8, 7))
    study = trimsteps.run(netlist, tmp_path / "runs", 2, limits, changes, half_step=(("tt_27", 8, 7),))
    assert len(study.results) == len(trimsteps.CORNERS) * len(changes)
    assert [check.figure for check in study.checks] == list(trimsteps.HALF_STEP_ALLOWED)
    assert not study.failed()
    assert all(study.largest[figure] <= trimsteps.AGREE[figure] for figure in trimsteps.FIGURES)
    for result in study.results:
        assert result.figures["change_mv"] == pytest.approx(20 * (result.code_to - result.code_from), abs=1e-2)
        assert result.figures["settle_us"] == pytest.approx(0.4 * math.log(100), abs=0.01)


def test_half_step_repeat_must_be_one_of_the_runs(tmp_path):
    with pytest.raises(TrimStepError, match="half-step"):
        trimsteps.run(STANDIN, tmp_path, 1, LIMITS, ((0, 15),), half_step=(("tt_27", 8, 7),))


def test_check_agrees_within_its_allowance_either_way():
    assert Check("p", "past_mv", 10.0, 10.1, 0.1).agrees
    assert Check("p", "past_mv", 10.1, 10.0, 0.1).agrees
    assert not Check("p", "past_mv", 10.0, 10.11, 0.1).agrees
    assert not Check("p", "past_mv", 10.11, 10.0, 0.1).agrees


def test_run_refuses_a_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt sib_ldo a b c d\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no .subckt sib_ldo_trim"):
        trimsteps.run(netlist, tmp_path, 1)


# the documents

def results(changes=trimsteps.CHANGES, corners=trimsteps.CORNERS, checks=None):
    figures = {"change_mv": 300.0, "past_mv": 0.68, "dip_mv": 31.66, "settle_us": 0.236, "start_v": 1.2012,
               "final_v": 1.5043, "low_v": 1.1695, "high_v": 1.5049}
    checks = checks if checks is not None else [Check("8 to 7 at tt_27", "past_mv", 33.34, 33.30, 0.1),
                                                Check("8 to 7 at tt_27", "dip_mv", 1.84, 1.86, 0.1),
                                                Check("8 to 7 at tt_27", "settle_us", 0.7464, 0.7463, 0.005)]
    return Study([Result(corner, code_from, code_to, figures) for corner in corners for code_from, code_to in changes],
                 checks, {figure: 1e-6 for figure in trimsteps.FIGURES}, SETTINGS["step"])


def test_report_has_a_table_for_each_corner():
    text = trimsteps.report(results(), Source("build/x.spice", "signoff extract", "c" * 40, "d" * 40), "cmd")
    for corner in trimsteps.CORNERS:
        assert f"\n{corner}\n{'-' * len(corner)}\n" in text
    assert text.count("   * - 0 to 15") == len(trimsteps.CORNERS)
    assert text.count("     - 31.66") == len(trimsteps.CORNERS) * len(trimsteps.CHANGES)
    assert "undershoot below it when the output falls" in text
    assert "The run of 8 to 7 at tt_27 was repeated with half the step" in text
    assert "   * - Point" in text and text.count("     - agrees") == 3


def test_fragment_tables_are_markdown():
    text = trimsteps.fragment(results(), Source("build/x.spice", "signoff extract", "c" * 40, "d" * 40), "cmd")
    assert text.startswith("<!-- generated by sibrailsizer (cmd, make trim-steps), do not edit -->")
    assert "### Trim code changes under load" in text
    assert text.count("| 8 to 7 | 1.2012 | 1.5043 | 0.68 | 31.66 | 0.236 | 1.1695 | 1.5049 |") == 3
    assert "make datasheet-check does not check them" in text


def test_missing_change_fails():
    with pytest.raises(TrimStepError, match="not every one"):
        trimsteps.report(results(changes=trimsteps.CHANGES[:3]), Source("n", "h", "c", "d"), "cmd")


# the commit of the netlist's design

def test_gds_of_a_signoff_run_comes_from_its_report(tmp_path):
    netlist = tmp_path / "run" / "netlists" / "sib_ldo_trim.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("")
    (tmp_path / "run" / "report.json").write_text('{"inputs": {"build/gds/sib_ldo_trim.gds": "abc"}}')
    assert trimsteps.extracted_gds(netlist, tmp_path)[0] == "abc"
    (tmp_path / "run" / "report.json").write_text('{"inputs": {}}')
    with pytest.raises(TrimStepError, match="lists no input"):
        trimsteps.extracted_gds(netlist, tmp_path)


def test_gds_of_signoff_extract_must_not_be_newer_than_the_netlist(tmp_path):
    netlist = tmp_path / "build" / "extracted" / "sib_ldo_trim.spice"
    gds = tmp_path / trimsteps.GDS
    for path in (netlist, gds):
        path.parent.mkdir(parents=True, exist_ok=True)
    with pytest.raises(TrimStepError, match="missing"):
        netlist.write_text("")
        trimsteps.extracted_gds(netlist, tmp_path)
    gds.write_bytes(b"gds")
    os.utime(gds, (1000, 1000))
    os.utime(netlist, (2000, 2000))
    assert trimsteps.extracted_gds(netlist, tmp_path)[0] == trimsteps.sha256(gds)
    os.utime(gds, (3000, 3000))
    with pytest.raises(TrimStepError, match="written after"):
        trimsteps.extracted_gds(netlist, tmp_path)


def test_uncommitted_design_fails(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    design = tmp_path / "designs" / "sib_ldo.toml"
    design.parent.mkdir()
    design.write_text("# design\n")
    git("init", "-q")
    git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "--allow-empty", "-m", "empty")
    git("add", ".")
    git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "design")
    design.write_text("# changed\n")
    with pytest.raises(TrimStepError, match="not committed"):
        trimsteps.source(tmp_path / "netlist.spice", tmp_path)
