import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from sibrailsizer import datasheet, spec
from sibrailsizer.datasheet import DatasheetError, Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
LIMITS = CASES / "limits.toml"


def load_cases():
    found = importlib.util.spec_from_file_location("datasheet_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


cases = load_cases()


@pytest.fixture
def run(tmp_path):
    return cases.write(tmp_path)


def write(run, **changes):
    arguments = dict(run=run, out=run.parent / "doc" / "datasheet.md", pictures=run.parent / "doc" / "datasheet",
                     application=CASES / "application.md", limits_path=LIMITS, gds=run.parent / "gds",
                     commit="0123456789abcdef")
    arguments.update(changes)
    datasheet.write(**arguments)
    return arguments["out"]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def row(name, minimum=None, maximum=None, unit="V"):
    return spec.Row(name, "dc", "vout", minimum, maximum, unit, False, "sib_ldo", ("0", "200u"), 0)


# printed precision

def test_figures_round_by_unit():
    assert datasheet.figure(1.204857, "V") == "1.2049"
    assert datasheet.figure(48.507, "uV") == "48.51"
    assert datasheet.figure(21277.83, "um2") == "21278"
    assert datasheet.figure(-0.00001, "LSB") == "0.0000"
    assert datasheet.percent(-23.265) == "-23.3"


def test_unit_without_precision_fails():
    with pytest.raises(DatasheetError, match="no printed precision"):
        datasheet.figure(1.0, "Hz")


# margins

def test_margin_of_an_at_most_row():
    at_most = row("load_step_undershoot", maximum=60, unit="mV")
    assert datasheet.margin(at_most, 56.356) == (pytest.approx(3.644), 60)
    assert datasheet.margin_percent(at_most, 56.356) == pytest.approx(6.0733, abs=1e-4)
    assert datasheet.margin(at_most, 61.0) == (pytest.approx(-1.0), 60)


def test_margin_of_an_at_least_row():
    at_least = row("phase_margin", minimum=50, unit="deg")
    assert datasheet.margin(at_least, 53.042) == (pytest.approx(3.042), 50)
    assert datasheet.margin_percent(at_least, 53.042) == pytest.approx(6.084, abs=1e-4)
    assert datasheet.margin(at_least, 48.5) == (pytest.approx(-1.5), 50)


def test_margin_of_a_window():
    window = row("vout", minimum=1.17, maximum=1.23)
    assert datasheet.margin(window, 1.2049) == (pytest.approx(0.0251), 1.23)
    assert datasheet.margin_percent(window, 1.2049) == pytest.approx(2.0407, abs=1e-4)
    assert datasheet.margin(window, 1.175) == (pytest.approx(0.005), 1.17)
    assert datasheet.margin(window, 1.24) == (pytest.approx(-0.01), 1.23)
    assert datasheet.margin_percent(window, 1.24) == pytest.approx(-0.8130, abs=1e-4)


def test_margin_of_a_negative_limit_is_in_percent_of_its_magnitude():
    psrr = row("psrr_1mhz", maximum=-20, unit="dB")
    assert datasheet.margin(psrr, -15.347) == (pytest.approx(-4.653), -20)
    assert datasheet.margin_percent(psrr, -15.347) == pytest.approx(-23.265, abs=1e-4)
    assert datasheet.margin_percent(psrr, -21.7) == pytest.approx(8.5, abs=1e-4)


# worst, least and greatest

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_in_both_orders(order):
    window = row("vout", minimum=1.17, maximum=1.23)
    points = [Point("low", 1.1760, "V"), Point("high", 1.2230, "V"), Point("middle", 1.2, "V")][::order]
    assert datasheet.worst(window, points).where == "low"
    points = [Point("low", 1.1780, "V"), Point("high", 1.2230, "V")][::order]
    assert datasheet.worst(window, points).where == "high"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_one_sided_rows_in_both_orders(order):
    points = [Point("a", 53.0, "deg"), Point("b", 61.0, "deg")][::order]
    assert datasheet.worst(row("phase_margin", minimum=50, unit="deg"), points).where == "a"
    assert datasheet.worst(row("noise", maximum=80, unit="deg"), points).where == "b"


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_and_greatest_in_both_orders(order):
    limits = datasheet.read_limits(LIMITS)
    entry = limits.entry("noise")
    points = [Point("tt_27 iload=0", 42.0, "uV"), Point("tt_27 iload=200u", 44.0, "uV"),
              Point("ss_125 iload=0", 50.0, "uV"), Point("ss_125 iload=200u", 38.0, "uV"),
              Point("ff_m40 iload=0", 41.0, "uV"), Point("ff_m40 iload=200u", 40.0, "uV")][::order]
    found = datasheet.summarize(entry, points, limits.corner_names())
    assert (found.least, found.typical, found.greatest) == (38.0, 44.0, 50.0)
    assert found.worst.where == "ss_125 iload=0"
    assert found.several_typical


def test_first_of_equals_is_the_worst():
    points = [Point("first", 1.0, ""), Point("second", 1.0, "")]
    assert datasheet.worst(row("trim_monotonic", minimum=1, unit=""), points).where == "first"


# DNL

def test_dnl_of_one_step_of_one_and_a_half():
    outputs = cases.steps(0.02, {7: 1.5})
    found = datasheet.dnl(outputs)
    assert found[7] == pytest.approx(7 / 15.5)
    assert [value for index, value in enumerate(found) if index != 7] == pytest.approx([-0.5 / 15.5] * 14)


def test_dnl_without_a_span_fails():
    with pytest.raises(DatasheetError, match="no LSB"):
        datasheet.dnl([1.2] * 16)


# values.csv

def test_values_are_read_by_row(run):
    found = datasheet.read_values(run / "spec" / "values.csv")
    assert list(found)[:3] == ["phase_margin", "vout", "vout_mc"]
    assert found["vout_mc"][0].where == "tt_27 iload=0, 3sigma of 3 samples"
    assert len(found["vout_mc"]) == 4


def test_values_with_crlf_lines_read_alike(run):
    path = run / "spec" / "values.csv"
    plain = datasheet.read_values(path)
    path.write_bytes(path.read_bytes().replace(b"\n", b"\r\n"))
    assert datasheet.read_values(path) == plain


def test_missing_values_file_fails(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.read_values(run / "spec" / "values.csv")


@pytest.mark.parametrize("old, new, message", [
    ("noise,ss_125 iload=0,48.507,uV,layout", "noise,ss_125 iload=0,48.507,uV", "4 fields, not 5"),
    ("noise,ss_125 iload=0,48.507,uV,layout", "noise,ss_125,iload=0,48.507,uV,layout", "6 fields, not 5"),
    ("noise,ss_125 iload=0,48.507,uV,layout", "noise,ss_125 iload=0,48.5o7,uV,layout", "is not a number"),
    ("noise,ss_125 iload=0,48.507,uV,layout", "noise,ss_125 iload=0,48_507,uV,layout", "is not a number"),
    ("noise,ss_125 iload=0,48.507,uV,layout", "noise,ss_125 iload=0,nan,uV,layout", "is not a number"),
    ("noise,ss_125 iload=0,48.507,uV,layout", "noise,ss_125 iload=0,1e999,uV,layout", "is not finite"),
    ("noise,ss_125 iload=0,48.507,uV,layout", "noise,ss_125 iload=0,48.507,uV,schematic", "not the layout"),
    ("noise,ss_125 iload=0,48.507,uV,layout", "noise,ss_125 iload=0,48.507,mV,layout", "earlier lines"),
    ("noise,ss_125 iload=0,48.507,uV,layout", "", "0 fields, not 5"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
])
def test_garbled_values_line_fails(run, old, new, message):
    edit(run / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(run / "spec" / "values.csv")


def test_missing_row_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("noise,")))
    with pytest.raises(DatasheetError, match="row noise .* has no values"):
        datasheet.tables(run, datasheet.read_limits(LIMITS))


def pend(run, name, reason):
    path = run / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == name:
            item.update(status="fail", text="there is no [[bench]] named noise yet", pending=reason)
    path.write_text(json.dumps(report))


def drop(run, name):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(f"{name},")))


def test_row_open_on_the_pending_list_is_printed_open(run):
    drop(run, "noise")
    pend(run, "noise", "no noise bench yet")
    checked = datasheet.tables(run, datasheet.read_limits(LIMITS))[0]
    rows = {cells[0]: cells for cells in checked["## Specification of sib_ldo"][1]}
    assert rows["noise"][2:6] == ["", "", "", "uV"] and rows["noise"][-1] == "open: no noise bench yet"
    out = write(run)
    assert "noise was not measured in this run" in out.read_text()
    assert datasheet.check(run, out, LIMITS) == []


def test_measured_row_on_the_pending_list_is_summarized(run):
    edit(run / "spec" / "values.csv", "noise,ss_125 iload=0,48.507,uV,layout\n", "noise,ss_125 iload=0,80.01,uV,layout\n")
    pend(run, "noise", "80.01 uV at ss_125")
    checked = datasheet.tables(run, datasheet.read_limits(LIMITS))[0]
    rows = {cells[0]: cells for cells in checked["## Specification of sib_ldo"][1]}
    assert rows["noise"][4] == "80.01" and rows["noise"][-1] == "missed"


def test_failed_row_off_the_pending_list_still_needs_values(run):
    drop(run, "noise")
    path = run / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "noise":
            item["status"] = "fail"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="row noise .* has no values"):
        datasheet.tables(run, datasheet.read_limits(LIMITS))


def test_report_without_spec_items_fails(run):
    path = run / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no items of the spec check"):
        datasheet.tables(run, datasheet.read_limits(LIMITS))


def test_missing_point_fails(run):
    edit(run / "spec" / "values.csv", "noise,ss_125 iload=200u,48.4,uV,layout\n", "")
    with pytest.raises(DatasheetError, match="row noise: 1 values at ss_125, not 2"):
        datasheet.tables(run, datasheet.read_limits(LIMITS))


def test_row_outside_the_limits_fails(run):
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("gain,tt_27,60.0,dB,layout\n")
    with pytest.raises(DatasheetError, match="gain is not a row"):
        datasheet.tables(run, datasheet.read_limits(LIMITS))


# the tables of the case

def test_specification_rows_of_the_case(run):
    checked = datasheet.tables(run, datasheet.read_limits(LIMITS))[0]
    rows = {cells[0]: cells[2:] for cells in checked[datasheet.spec_heading("sib_ldo")][1]}
    assert rows["phase_margin"] == ["53.00", "60.00", "72.00", "deg", "at least 50", "ff_m40 iload=200u", "3.00",
                                    "6.0", "met"]
    assert rows["vout"] == ["1.2001", "1.2030", "1.2049", "V", "1.17 to 1.23", "ff_m40 iload=0", "0.0251", "2.0",
                            "met"]
    assert rows["vout_mc"] == ["1.1940", "1.2030", "1.2120", "V", "1.17 to 1.23",
                               "tt_27 iload=0, 3sigma of 3 samples", "0.0180", "1.5", "met"]
    assert rows["noise"] == ["39.40", "42.85", "48.51", "uV", "at most 80", "ss_125 iload=0", "31.49", "39.4", "met"]
    assert rows["psrr_1mhz"] == ["-20.20", "-19.50", "-15.35", "dB", "at most -20", "ff_m40 iload=0", "-4.65",
                                 "-23.3", "missed (stretch)"]
    assert rows["area"] == ["21278", "21278", "21278", "um2", "at most 20000", "the bounding box of sib_ldo",
                            "-1278", "-6.4", "missed (stretch)"]
    trim = {cells[0]: cells[2:] for cells in checked[datasheet.spec_heading("sib_ldo_trim")][1]}
    assert list(trim) == ["trim_vout_high", "trim_monotonic", "trim_dnl"]
    assert trim["trim_vout_high"] == ["1.4999", "1.5067", "1.5111", "V", "1.45 to 1.55", "ss_125 code=15 iload=0",
                                      "0.0389", "2.5", "met"]
    assert trim["trim_monotonic"] == ["1", "1", "1", "", "at least 1", "tt_27", "0", "0.0", "met (stretch)"]
    assert trim["trim_dnl"] == ["0.0000", "0.4516", "0.4828", "LSB", "at most 0.5", "ff_m40", "0.0172", "3.4",
                                "met (stretch)"]


def test_code_table_of_the_case(run):
    header, rows = datasheet.tables(run, datasheet.read_limits(LIMITS))[0][datasheet.CODE_HEADING]
    assert header[1:4] == ["tt_27 (V)", "ss_125 (V)", "ff_m40 (V)"]
    assert rows[0] == ["0", "1.2000", "1.2000", "1.2000", "-0.0323", "0.0000", "0.0345"]
    assert rows[3] == ["3", "1.2600", "1.2615", "1.2600", "-0.0323", "0.0000", "-0.4828"]
    assert rows[7] == ["7", "1.3400", "1.3435", "1.3300", "0.4516", "0.0000", "0.0345"]
    assert rows[15] == ["15", "1.5100", "1.5075", "1.4900", "", "", ""]
    assert len(rows) == 16


def test_missing_code_in_a_log_fails(run):
    log = run / "spec" / "trim_linearity" / "ss_125" / "run.log"
    edit(log, "vout_code7 = ", "other = ")
    with pytest.raises(DatasheetError, match="ss_125/run.log: no output for code 7"):
        datasheet.tables(run, datasheet.read_limits(LIMITS))


@pytest.mark.parametrize("old, new", [("vout_code7 = ", "vout_code = "), ("vout_code7 = 1.34", "vout_code7 = x.34"),
                                      ("vout_code7 = ", "vout_code6 = ")])
def test_garbled_code_line_fails(run, old, new):
    edit(run / "spec" / "trim_linearity" / "ss_125" / "run.log", old, new)
    with pytest.raises(DatasheetError, match="ss_125/run.log"):
        datasheet.tables(run, datasheet.read_limits(LIMITS))


def test_missing_log_fails(run):
    (run / "spec" / "trim_linearity" / "ff_m40" / "run.log").unlink()
    with pytest.raises(DatasheetError, match="ff_m40/run.log"):
        datasheet.tables(run, datasheet.read_limits(LIMITS))


def test_dnl_that_disagrees_with_the_run_fails(run):
    edit(run / "spec" / "values.csv", f"trim_dnl,ff_m40,{1 - 0.5 * 15 / 14.5!r}", "trim_dnl,ff_m40,0.4829")
    with pytest.raises(DatasheetError, match="trim_dnl at ff_m40: the logged codes give 0.4828, values.csv 0.4829"):
        datasheet.tables(run, datasheet.read_limits(LIMITS))


# Monte Carlo samples

def test_samples_of_the_case(run):
    limits = datasheet.read_limits(LIMITS)
    found = datasheet.samples(run, limits, datasheet.read_values(run / "spec" / "values.csv"))
    assert [(sampled.load, len(sampled.values)) for sampled in found] == [("0", 3), ("200u", 3)]
    assert found[0].mean == pytest.approx(1.203) and found[0].sigma == pytest.approx(0.003)


def test_sample_count_other_than_the_runs_fails(run):
    shutil.rmtree(run / "spec" / "dc" / "tt_27_iload_200u_sample_3")
    limits = datasheet.read_limits(LIMITS)
    with pytest.raises(DatasheetError, match="2 samples at iload=200u, the run claims 3"):
        datasheet.samples(run, limits, datasheet.read_values(run / "spec" / "values.csv"))


def test_sample_log_without_vout_fails(run):
    edit(run / "spec" / "dc" / "tt_27_iload_0_sample_2" / "run.log", "vout = ", "vout= ")
    limits = datasheet.read_limits(LIMITS)
    with pytest.raises(DatasheetError, match="0 vout lines"):
        datasheet.samples(run, limits, datasheet.read_values(run / "spec" / "values.csv"))


# the datasheet and its check

def test_datasheet_passes_its_own_check(run):
    out = write(run)
    text = out.read_text()
    assert text.startswith("<!-- generated by sibrailsizer (python -m sibrailsizer datasheet")
    assert f"signoff run in {run} (signoff 0.0test, SIGNOFF PASS) of commit 0123456789abcdef" in text
    assert text.rstrip().endswith((CASES / "application.md").read_text().rstrip())
    for picture in ("trim_transfer", "mc_histogram", "layout_sib_ldo", "layout_sib_ldo_trim"):
        assert (run.parent / "doc" / "datasheet" / f"{picture}.png").stat().st_size > 0
        assert f"(datasheet/{picture}.png)" in text
    assert datasheet.check(run, out, LIMITS) == []


def test_figure_just_inside_the_printed_precision_passes(run):
    out = write(run)
    edit(run / "spec" / "values.csv", "noise,ss_125 iload=0,48.507,", "noise,ss_125 iload=0,48.5149,")
    assert datasheet.check(run, out, LIMITS) == []


def test_figure_just_past_the_printed_precision_fails(run):
    out = write(run)
    edit(run / "spec" / "values.csv", "noise,ss_125 iload=0,48.507,", "noise,ss_125 iload=0,48.5151,")
    problems = datasheet.check(run, out, LIMITS)
    assert "## Specification of sib_ldo: row noise, Max: the datasheet has '48.51', the run gives '48.52'" in problems
    assert any("row noise, Margin:" in line and "'31.49'" in line and "'31.48'" in line for line in problems)


def test_code_output_past_the_printed_precision_fails(run):
    out = write(run)
    log = run / "spec" / "trim_linearity" / "tt_27" / "run.log"
    edit(log, "vout_code5 = 1.3000000000e+00", "vout_code5 = 1.3000600000e+00")
    problems = datasheet.check(run, out, LIMITS)
    assert "## Output at each trim code: row 5, tt_27 (V): the datasheet has '1.3000', the run gives '1.3001'" \
        in problems


@pytest.mark.parametrize("old, new, message", [
    ("## Specification of sib_ldo_trim\n", "## Trim specification\n", "no heading '## Specification of sib_ldo_trim'"),
    ("| noise | Integrated output noise |", "| noise2 | Integrated output noise |", "row noise2 is in the datasheet"),
    ("| 15 | 1.5100 |", "| 16 | 1.5100 |", "row 15 of the run is missing"),
    ("| Row | Description | Min |", "| Row | About | Min |", "header"),
])
def test_edited_datasheet_fails(run, old, new, message):
    out = write(run)
    edit(out, old, new)
    assert any(message in line for line in datasheet.check(run, out, LIMITS))


def test_extra_and_missing_rows_fail(run):
    out = write(run)
    lines = out.read_text().splitlines(True)
    trim = next(index for index, line in enumerate(lines) if line.startswith("| trim_dnl |"))
    lines.insert(trim, lines[trim].replace("trim_dnl", "trim_inl"))
    out.write_text("".join(line for line in lines if not line.startswith("| 4 | ")))
    problems = datasheet.check(run, out, LIMITS)
    assert any("row trim_inl is in the datasheet but not in the run" in line for line in problems)
    assert any("row 4 of the run is missing from the datasheet" in line for line in problems)


def test_missing_datasheet_fails(run):
    with pytest.raises(DatasheetError, match="absent.md"):
        datasheet.check(run, run / "absent.md", LIMITS)


def test_missing_fragment_fails(run):
    with pytest.raises(DatasheetError, match="application.md"):
        write(run, application=run / "application.md")
    assert not (run.parent / "doc" / "datasheet.md").exists()


def test_trim_steps_follow_the_application_and_are_listed_as_not_checked(run):
    out = write(run, trim_steps=CASES / "trim_steps.md")
    lines = out.read_text().splitlines()
    assert lines.index(datasheet.UNCHECKED) > lines.index("## Beyond the specification")
    assert "| 0 to 15 | 1.2012 | 1.5043 | 0.68 | 31.66 | 0.236 | 1.1695 | 1.5049 |" in lines
    assert datasheet.check(run, out, LIMITS) == []
    assert len(datasheet.unchecked(out)) == 1 and "make trim-steps" in datasheet.unchecked(out)[0]


def test_datasheet_without_trim_steps_lists_nothing_unchecked(run):
    assert datasheet.unchecked(write(run)) == []


def test_missing_or_headless_trim_steps_fail(run):
    with pytest.raises(DatasheetError, match="trim_steps.md"):
        write(run, trim_steps=run / "trim_steps.md")
    (run / "trim_steps.md").write_text("| a |\n|---|\n| 1 |\n")
    with pytest.raises(DatasheetError, match="no heading"):
        write(run, trim_steps=run / "trim_steps.md")
    assert not (run.parent / "doc" / "datasheet.md").exists()


def test_gds_other_than_the_runs_fails(run):
    cases.BOXES["sib_ldo"], saved = (100.0, 100.0), cases.BOXES["sib_ldo"]
    try:
        cases.gds("sib_ldo", run.parent / "gds" / "sib_ldo.gds")
    finally:
        cases.BOXES["sib_ldo"] = saved
    with pytest.raises(DatasheetError, match="not the GDS that the run judged"):
        write(run)


# the run's commit

def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *arguments], cwd=folder,
                   check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path):
    folder = tmp_path / "repository"
    (folder / "cells").mkdir(parents=True)
    (folder / "cells" / "a.spice").write_text("* a\n")
    (folder / "cells" / "b.spice").write_text("* b\n")
    git(folder, "init", "-q")
    git(folder, "add", "cells")
    git(folder, "commit", "-q", "-m", "cells")
    inputs = {path: datasheet.sha256(folder / path) for path in ("cells/a.spice", "cells/b.spice")}
    inputs["build/c.gds"] = "0" * 64
    return folder, inputs


def test_commit_of_an_unchanged_tree(repository):
    folder, inputs = repository
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=folder, capture_output=True, text=True).stdout.strip()
    assert datasheet.commit_of(inputs, folder) == head


def test_changed_input_fails(repository):
    folder, inputs = repository
    (folder / "cells" / "b.spice").write_text("* b, changed\n")
    with pytest.raises(DatasheetError, match="cells/b.spice differs"):
        datasheet.commit_of(inputs, folder)


def test_uncommitted_input_fails(repository):
    folder, inputs = repository
    (folder / "cells" / "a.spice").write_text("* a, changed\n")
    git(folder, "add", "cells/a.spice")
    inputs["cells/a.spice"] = datasheet.sha256(folder / "cells" / "a.spice")
    with pytest.raises(DatasheetError, match="cells/a.spice has changes that are not committed"):
        datasheet.commit_of(inputs, folder)


def test_tree_without_inputs_fails(repository, tmp_path):
    with pytest.raises(DatasheetError, match="none of the run's 3 input files"):
        datasheet.commit_of(repository[1], tmp_path / "elsewhere")
