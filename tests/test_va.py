import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sibrailsizer import spec, trim, vacompare, vafit, vamodel
from sibrailsizer.vacompare import Check
from sibrailsizer.vamodel import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "va"
SIGNOFF = CASES / "signoff"
LIMITS = ROOT / "signoff" / "sib_ldo.limits.toml"


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    # openvaf missing or failing raises, so every test that needs the models fails with it
    folder = tmp_path_factory.mktemp("osdi")
    for cell in vamodel.CELLS:
        vamodel.compile_model(ROOT / "va" / f"{cell}.va", folder / f"{cell}.osdi")
    return folder


@pytest.fixture(scope="module")
def data():
    return {cell: vafit.read_data(CASES / f"fit_{cell}.json") for cell in vamodel.CELLS}


@pytest.fixture(scope="module")
def fitted(data):
    return {cell: vafit.fit(data[cell]) for cell in vamodel.CELLS}


# tolerances

def _check(figure: str) -> Check:
    bench = {"vout": "dc", "iq_ua": "dc", "pm_deg": "lstb", "ugf_hz": "lstb", "undershoot_mv": "load_step",
             "dv_mv": "line_step", "settle_us": "line_step", "psrr_1mhz_db": "psrr", "vn_uv": "noise",
             "vout_code7": "trim_linearity"}[figure]
    return Check("sib_ldo", bench, figure, (("iload", "0"),))


FIGURES = ("vout", "iq_ua", "pm_deg", "ugf_hz", "undershoot_mv", "dv_mv", "settle_us", "psrr_1mhz_db", "vn_uv",
           "vout_code7")
REFERENCE = {"vout": 1.2, "iq_ua": 27.5, "pm_deg": 60.0, "ugf_hz": 5e6, "undershoot_mv": 33.4, "dv_mv": 66.5,
             "settle_us": 2.43, "psrr_1mhz_db": -19.7, "vn_uv": 42.8, "vout_code7": 1.345}


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("side", (1, -1))
def test_just_inside_each_tolerance_is_met_and_just_past_is_missed(figure, side):
    check = _check(figure)
    tolerance, relative, _ = check.rule
    transistors = REFERENCE[figure]
    step = tolerance * abs(transistors) if relative else tolerance
    assert vacompare.judge(check, transistors, transistors + side * 0.99 * step)[1] == "met"
    assert vacompare.judge(check, transistors, transistors + side * 1.01 * step)[1] == "missed"


def test_the_tolerances_are_the_plans():
    assert vacompare.TOLERANCES == {"vout": (2e-3, False, "V"), "iq_ua": (0.05, True, "uA"),
                                  "pm_deg": (5.0, False, "deg"), "ugf_hz": (0.20, True, "Hz"),
                                  "undershoot_mv": (0.15, True, "mV"), "dv_mv": (1.0, False, "mV"),
                                  "settle_us": (0.20, True, "us"), "psrr_1mhz_db": (3.0, False, "dB"),
                                  "vn_uv": (0.20, True, "uV")}


@pytest.mark.parametrize("transistors, model", [(None, 1.2), (1.2, None), (math.nan, 1.2), (1.2, math.inf),
                                                (True, 1.2), ("1.2", 1.2)])
def test_a_figure_that_is_not_a_number_fails(transistors, model):
    with pytest.raises(ModelError, match="not a finite number"):
        vacompare.judge(_check("vout"), transistors, model)


def test_a_relative_figure_of_zero_fails():
    with pytest.raises(ModelError, match="zero"):
        vacompare.judge(_check("iq_ua"), 0.0, 0.1)


def test_the_plan_holds_every_figure_at_every_place():
    checks = vacompare.plan()
    assert len(checks) == 53
    codes = {check.figure for check in checks if check.bench == "trim_linearity"}
    assert codes == {f"vout_code{code}" for code in range(trim.CODES)}
    pm = {(check.cell, check.point) for check in checks if check.figure == "pm_deg"}
    assert ("sib_ldo", (("iload", "0"),)) in pm and ("sib_ldo", (("iload", "200u"),)) in pm
    assert ("sib_ldo_trim", (("code", "15"), ("iload", "200u"))) in pm
    check = Check("sib_ldo_trim", "trim_lstb", "ugf_hz", (("code", "0"), ("iload", "0")))
    assert (check.where, check.folder) == ("tt_27 code=0 iload=0", "tt_27_code_0_iload_0")


# the transistor side

def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(ModelError, match="values file is missing"):
        vacompare.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("case, message", [("values_garbled.csv", "'one point two' is not a number"),
                                           ("values_header.csv", "does not name the columns")])
def test_a_garbled_values_file_fails(case, message):
    with pytest.raises(ModelError, match=message):
        vacompare.read_values(CASES / case)


@pytest.fixture(scope="module")
def rows():
    return spec.rows(LIMITS)


@pytest.fixture(scope="module")
def values():
    return vacompare.read_values(SIGNOFF / "spec" / "values.csv")


def test_a_row_gives_its_value_and_the_monte_carlo_row_is_left_alone(rows, values):
    value, source = vacompare.from_values(Check("sib_ldo", "dc", "vout", (("iload", "0"),)), rows, values)
    assert (value, source) == (1.203155113, "values.csv, vout")
    assert vacompare.from_values(Check("sib_ldo", "dc", "vout", (("iload", "200u"),)), rows, values)[0] == 1.2015349499


def test_each_code_takes_its_own_row_whatever_the_order_of_the_place(rows, values):
    low = vacompare.from_values(Check("sib_ldo_trim", "trim_dc", "vout", (("code", "0"), ("iload", "0"))), rows, values)
    high = vacompare.from_values(Check("sib_ldo_trim", "trim_dc", "vout", (("code", "15"), ("iload", "0"))), rows,
                               values)
    full = vacompare.from_values(Check("sib_ldo_trim", "trim_dc", "vout", (("code", "15"), ("iload", "200u"))), rows,
                               values)
    assert low == (1.203222271, "values.csv, trim_vout_low")
    assert high == (1.5067496236, "values.csv, trim_vout_high")
    assert full == (1.5042507142, "values.csv, trim_vout_high")


def test_a_place_that_the_values_file_does_not_hold_goes_to_the_log(rows, values):
    assert vacompare.from_values(Check("sib_ldo_trim", "trim_dc", "vout", (("code", "0"), ("iload", "200u"))), rows,
                               values) is None
    assert vacompare.from_values(Check("sib_ldo", "lstb", "ugf_hz", (("iload", "0"),)), rows, values) is None


def test_a_place_held_twice_fails(rows):
    twice = vacompare.read_values(CASES / "values_twice.csv")
    with pytest.raises(ModelError, match="holds 2 values"):
        vacompare.from_values(Check("sib_ldo", "dc", "vout", (("iload", "0"),)), rows, twice)


def test_a_figure_without_a_row_comes_from_the_log():
    value, source = vacompare.from_log(Check("sib_ldo", "lstb", "ugf_hz", (("iload", "0"),)), SIGNOFF)
    assert value == 5.0958245179e6
    assert source == "spec/lstb/tt_27_iload_0/run.log"
    value, _ = vacompare.from_log(Check("sib_ldo_trim", "trim_linearity", "vout_code15", ()), SIGNOFF)
    assert value == 1.50674958


@pytest.mark.parametrize("check, message", [
    (Check("sib_ldo", "lstb", "ugf_hz", (("iload", "200u"),)), "ugf_hz = 3.9003466544e\\+O7 is not a number"),
    (Check("sib_ldo", "lstb", "phase_deg", (("iload", "0"),)), "phase_deg was not printed"),
    (Check("sib_ldo", "line_step", "dv_mv", (("iload", "0"),)), "run.sp is missing"),
    (Check("sib_ldo", "noise", "vn_uv", (("iload", "0"),)), "does not set iload=0"),
    (Check("sib_ldo", "psrr", "psrr_1mhz_db", (("iload", "0"),)), "the run said 'Error: no such vector"),
])
def test_a_garbled_missing_or_misplaced_log_fails(check, message):
    with pytest.raises(ModelError, match=message):
        vacompare.from_log(check, SIGNOFF)


# the whole comparison on the models

def test_a_missing_figure_on_either_side_fails(compiled, tmp_path):
    # the transistors' ugf_hz at 200 uA is garbled in its log, and this dc bench never prints iq_ua
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(ROOT / "benches" / "lstb.sp", benches)
    (benches / "dc.sp").write_text((ROOT / "benches" / "dc.sp").read_text().replace("print vout iq_ua", "print vout"))
    checks = [Check("sib_ldo", "dc", "vout", (("iload", "0"),)),
              Check("sib_ldo", "lstb", "ugf_hz", (("iload", "0"),)),
              Check("sib_ldo", "lstb", "ugf_hz", (("iload", "200u"),)),
              Check("sib_ldo", "dc", "iq_ua", (("iload", "0"),))]
    results = vacompare.compare(SIGNOFF, LIMITS, benches, ROOT / "va", compiled, tmp_path / "runs", checks)
    assert [result.status for result in results] == ["met", "met", "missing", "missing"]
    assert "is not a number" in results[2].source and results[2].transistors is None
    assert results[3].transistors == 27.538556551 and "iq_ua was not printed" in results[3].source
    text = vacompare.report(results, "a test run", {"sib_ldo": "the case"}, "pytest")
    assert "2 of 4 figures are within their tolerance" in text
    assert "- sib_ldo lstb ugf_hz at tt_27 iload=200u: missing" in text
    assert "- sib_ldo dc iq_ua at tt_27 iload=0: missing" in text


def test_the_comparison_without_a_values_file_fails(compiled, tmp_path):
    with pytest.raises(ModelError, match="values file is missing"):
        vacompare.compare(tmp_path, LIMITS, ROOT / "benches", ROOT / "va", compiled, tmp_path / "runs")


def test_a_bench_without_its_title_line_leaves_the_model_figure_missing(compiled, tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "dc.sp").write_text((ROOT / "benches" / "dc.sp").read_text().split("\n", 1)[1])
    results = vacompare.compare(SIGNOFF, LIMITS, benches, ROOT / "va", compiled, tmp_path / "runs",
                              [Check("sib_ldo", "dc", "vout", (("iload", "0"),))])
    assert results[0].status == "missing" and "no title line" in results[0].source


def test_the_comparison_without_the_compiled_model_fails_its_figures(tmp_path):
    results = vacompare.compare(SIGNOFF, LIMITS, ROOT / "benches", ROOT / "va", tmp_path, tmp_path / "runs",
                              [Check("sib_ldo", "dc", "vout", (("iload", "0"),))])
    assert results[0].status == "missing" and "the compiled model is missing" in results[0].source


def test_the_run_is_named_by_its_report_and_a_missing_report_fails(tmp_path):
    assert vacompare.run_name(SIGNOFF).startswith("signoff 1.6c (verdict PASS)")
    with pytest.raises(ModelError, match="report.json"):
        vacompare.run_name(tmp_path)


def test_the_speed_run_without_the_extracted_netlist_fails(compiled, tmp_path):
    with pytest.raises(ModelError, match="extracted netlist is missing"):
        vacompare.speed(SIGNOFF, ROOT / "benches", ROOT / "va", compiled, tmp_path)


# the models

def test_both_models_compile(compiled):
    for cell in vamodel.CELLS:
        assert (compiled / f"{cell}.osdi").stat().st_size > 0


def test_a_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="openvaf is not on PATH"):
        vamodel.compile_model(ROOT / "va" / "sib_ldo.va", tmp_path / "sib_ldo.osdi")


def test_a_missing_model_source_fails(tmp_path):
    with pytest.raises(ModelError, match="model is missing"):
        vamodel.compile_model(tmp_path / "nothing.va", tmp_path / "nothing.osdi")


def test_the_subcircuits_have_the_cells_names_and_ports_and_the_committed_parameters():
    committed = vafit.load()
    for cell in vamodel.CELLS:
        text = (ROOT / "va" / f"{cell}.model.spice").read_text()
        assert text.startswith(f"* {cell} Verilog-A model: generated by sibrailsizer")
        assert f".subckt {cell} {' '.join(vamodel.PORTS[cell])}\n" in text
        assert text == vafit.model_card(cell, committed[cell], text.split("(", 1)[1].split(")", 1)[0])


# the fit

def test_the_fit_repeats_the_committed_parameters(fitted):
    committed = vafit.load()
    for cell in vamodel.CELLS:
        assert fitted[cell].keys() == committed[cell].keys()
        for name, value in committed[cell].items():
            assert fitted[cell][name] == pytest.approx(value, rel=1e-7, abs=1e-30), f"{cell} {name}"


def test_the_fit_data_holds_no_output_voltage_or_supply_current(data):
    for cell in vamodel.CELLS:
        text = json.dumps(data[cell])
        assert data[cell]["generated"].startswith("by sibrailsizer")
        assert '"vout"' not in text and "supply" not in text
        for point in data[cell]["points"]:
            assert set(point["nodes"]) <= {"vgso", "vbp", "vs", "ref", "lpi"}


def test_the_pass_device_fits_its_sweep(data, fitted):
    for cell in vamodel.CELLS:
        vsg, vsd, current = vafit.pass_points(data[cell])
        chosen = ((current > vafit.PASS_CURRENTS[0]) & (current < vafit.PASS_CURRENTS[1])
                  & (vsd > vafit.PASS_VOLTAGES[0]) & (vsd < vafit.PASS_VOLTAGES[1]))
        error = vafit.pass_current(fitted[cell], vsg[chosen], vsd[chosen]) / current[chosen] - 1
        assert np.max(np.abs(error)) < 0.08, cell
        assert np.sqrt(np.mean(error ** 2)) < 0.025, cell
        series = data[cell]["passives"]["series"]
        step = vafit.SLOPE_STEP
        for gate, output, value, gm, gds in vafit.sweep_slopes(data[cell]):
            at = vafit.port_current(fitted[cell], series, gate, output)
            slope = (vafit.port_current(fitted[cell], series, gate - step, output)
                     - vafit.port_current(fitted[cell], series, gate + step, output)) / (2 * step)
            conductance = (vafit.port_current(fitted[cell], series, gate, output - step)
                           - vafit.port_current(fitted[cell], series, gate, output + step)) / (2 * step)
            assert at == pytest.approx(value, rel=0.03)
            assert slope == pytest.approx(gm, rel=0.03)
            assert conductance == pytest.approx(gds, rel=0.03)


def test_the_amplifier_fits_its_sweep(data, fitted):
    for cell in vamodel.CELLS:
        sweep = data[cell]["amplifier"]
        gate, error, current = (np.asarray(sweep[key]) for key in ("gate", "error", "current"))
        balanced = np.isclose(error, 0.0, atol=1e-6) & (gate > 0.75) & (gate < 1.2)
        away = gate[balanced] - (vamodel.VDD - fitted[cell]["v_balance"])
        assert np.max(np.abs(vafit.amplifier_current(fitted[cell], away) - current[balanced])) < 5e-9, cell


def test_the_reference_and_the_noise_fit_their_data(data, fitted):
    for cell in vamodel.CELLS:
        hertz, impedance = vafit._complex(data[cell]["reference"])
        chosen = hertz <= 1e7
        fitted_impedance = fitted[cell]["r_ref"] / (1 + 2j * np.pi * hertz[chosen] * fitted[cell]["r_ref"]
                                                    * fitted[cell]["c_ref"])
        error = np.abs(fitted_impedance / impedance[chosen] - 1)
        assert np.max(error[hertz[chosen] <= 1e6]) < 0.02, cell
        assert np.max(error) < 0.1, cell
        noise = data[cell]["noise"]
        hertz, power = np.asarray(noise["hertz"]), np.asarray(noise["density"]) ** 2
        model = fitted[cell]["noise_white"] + fitted[cell]["noise_flicker"] / hertz ** fitted[cell]["noise_exponent"]
        assert np.max(np.abs(model / power - 1)) < 0.15, cell


def test_the_string_fits_its_fractions_and_transfer(data, fitted):
    string = data["sib_ldo_trim"]["string"]
    for code in range(trim.CODES):
        assert fitted["sib_ldo_trim"][f"tap_{code}"] == min(string["lpi"][code] / string["sense"][code], 1.0)
        assert fitted["sib_ldo_trim"][f"tap_{code}"] == pytest.approx(trim.fraction(code), rel=3e-3)
    for code in vacompare.TRIM_CODES:
        hertz, measured = vafit._complex(string["transfer"][str(code)])
        chosen = hertz <= vafit.TRANSFER_TOP
        model = vafit.string_transfer(fitted["sib_ldo_trim"], code, hertz[chosen])
        assert np.max(np.abs(model - measured[chosen]) / np.abs(measured[chosen])) < 0.1, code


def test_the_fitted_loops_keep_the_transistors_gain_and_pole(data, fitted):
    for cell in vamodel.CELLS:
        for _, _, gain, model_gain, pole, model_pole in vafit.check_loops(fitted[cell], data[cell]):
            assert abs(model_gain - gain) <= vafit.LOOP_GAIN_TOLERANCE
            assert model_pole == pytest.approx(pole, rel=vafit.LOOP_POLE_TOLERANCE)


def test_a_loop_gain_falls_3_db_where_its_pole_is():
    hertz = np.logspace(0, 6, 121)
    table = {"hertz": hertz.tolist(), "real": [], "imag": []}
    gain = 1000 / (1 + 1j * hertz / 1234.0)
    table["real"], table["imag"] = gain.real.tolist(), gain.imag.tolist()
    start, pole = vafit.loop_summary(table)
    assert start == pytest.approx(60.0, abs=1e-3)
    assert pole == pytest.approx(1234.0, rel=0.01)
    flat = dict(table, real=[1000.0] * len(hertz), imag=[0.0] * len(hertz))
    with pytest.raises(ModelError, match="never falls"):
        vafit.loop_summary(flat)


def test_the_amplifier_window_reaches_the_highest_gate_in_either_order(data):
    # the first point is the no-load one, where the transconductance is read; the others may come in any order
    trimmed = data["sib_ldo_trim"]
    raised = json.loads(json.dumps(trimmed))
    raised["points"][2]["nodes"]["vgso"] = 1.25
    swapped = json.loads(json.dumps(raised))
    swapped["points"] = swapped["points"][:1] + swapped["points"][:0:-1]
    assert vafit.fit_amplifier(swapped) == vafit.fit_amplifier(raised)
    assert vafit.fit_amplifier(raised)["g_o3"] != vafit.fit_amplifier(trimmed)["g_o3"]


@pytest.mark.parametrize("damage", ["pass", "noise", "points", "string"])
def test_missing_fit_data_fails(data, damage):
    broken = json.loads(json.dumps(data["sib_ldo_trim"]))
    del broken[damage]
    with pytest.raises(ModelError):
        vafit.fit(broken)


def test_garbled_fit_data_fails(data, tmp_path):
    broken = json.loads(json.dumps(data["sib_ldo"]))
    broken["amplifier"]["current"] = [0.0] * len(broken["amplifier"]["current"])
    with pytest.raises(ModelError, match="no balance point"):
        vafit.fit(broken)
    (tmp_path / "fit.json").write_text("{not json")
    with pytest.raises(ModelError, match="fit.json"):
        vafit.read_data(tmp_path / "fit.json")
    with pytest.raises(ModelError, match="absent.json"):
        vafit.read_data(tmp_path / "absent.json")
    with pytest.raises(ModelError, match="extracted netlist of sib_ldo is missing"):
        vamodel.devices(tmp_path / "absent.spice", "sib_ldo")


def test_a_raw_file_with_a_garbled_value_fails(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text("Title: case\nPlotname: AC\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tv(out)\tvoltage\nValues:\n 0\t1.0,0.0\n\t1.0,zero\n")
    with pytest.raises(ModelError, match="not a number"):
        vamodel.read_raw(path)
    path.write_text(path.read_text().replace("1.0,zero", "0.5,-0.5"))
    assert vamodel.read_raw(path)["v(out)"][0] == 0.5 - 0.5j


# tap fractions

@pytest.mark.parametrize("lpi, expected", [(1.2000011, 1.0), (1.2, 1.0), (0.6, 0.5)])
def test_tap_fraction_within_tolerance_of_one_is_one(lpi, expected):
    assert vafit.tap_fraction(lpi, 1.2, 0) == pytest.approx(expected)


@pytest.mark.parametrize("lpi", [1.2000013, 1.3, 0.0, -0.1, math.nan])
def test_tap_fraction_outside_the_declared_range_fails(lpi):
    with pytest.raises(ModelError, match="code 3"):
        vafit.tap_fraction(lpi, 1.2, 3)
