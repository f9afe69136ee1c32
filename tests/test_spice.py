import subprocess

import pytest

from sibrailsizer import spice
from sibrailsizer.spice import SpiceError


def deck(*lines):
    """A one-resistor deck whose control block runs an operating point and then the given lines."""
    return "\n".join(["* spice.run case", "r1 a 0 1k", "i1 0 a 1m", ".control", "op", *lines, ".endc", ".end", ""])


def test_figure_is_read(tmp_path):
    found = spice.run(deck("let pm_deg = 66.88546", "let ugf_hz = 5.686321e6", "print pm_deg ugf_hz"), tmp_path,
                      ["pm_deg", "ugf_hz"])
    assert found == {"pm_deg": pytest.approx(66.88546), "ugf_hz": pytest.approx(5.686321e6)}
    assert (tmp_path / "deck.sp").is_file() and (tmp_path / "deck.log").is_file()


def test_operating_point_is_read(tmp_path):
    assert spice.run(deck("let drop = v(a)", "print drop"), tmp_path, ["drop"])["drop"] == pytest.approx(1.0)


def test_missing_figure_raises(tmp_path):
    with pytest.raises(SpiceError, match=r"deck\.sp: gm_db was not printed"):
        spice.run(deck("let pm_deg = 60", "print pm_deg"), tmp_path, ["pm_deg", "gm_db"])


def test_garbled_number_raises(tmp_path):
    with pytest.raises(SpiceError, match=r"deck\.sp: pm_deg = 6\.6\.8e\+01 is not a number"):
        spice.run(deck('echo "pm_deg = 6.6.8e+01"'), tmp_path, ["pm_deg"])


def test_infinite_figure_raises(tmp_path):
    with pytest.raises(SpiceError, match="vn_uv"):
        spice.run(deck('echo "vn_uv = inf"'), tmp_path, ["vn_uv"])


def test_two_values_under_one_name_raise(tmp_path):
    with pytest.raises(SpiceError, match="dv_mv was printed with different values"):
        spice.run(deck("let dv_mv = 66.5", "print dv_mv", 'echo "dv_mv = 66.6"'), tmp_path, ["dv_mv"])


def test_meas_and_print_of_one_figure_agree(tmp_path):
    # meas keeps seven digits and print six
    found = spice.run(deck('echo "psrr_dc_db        =  -3.521825e+00"', 'echo "psrr_dc_db = -3.52182e+00"'),
                      tmp_path, ["psrr_dc_db"])
    assert found["psrr_dc_db"] == pytest.approx(-3.521825, abs=1e-5)


def test_error_line_raises(tmp_path):
    with pytest.raises(SpiceError, match=r"deck\.sp: ngspice said 'Error.*' while measuring ring_mv"):
        spice.run(deck("let ring_mv = (ring_high - ring_low) * 1000", "let settle_us = 4.8", "print settle_us"),
                  tmp_path, ["ring_mv"])


def test_nonzero_exit_raises(tmp_path):
    # no analysis at all, so ngspice -b has nothing to run and exits with 1
    text = "\n".join(["* no analysis", "r1 a 0 1k", ".control", "let x = 1", "print x", ".endc", ".end", ""])
    with pytest.raises(SpiceError, match=r"deck\.sp: ngspice exited with 1 while measuring x"):
        spice.run(text, tmp_path, ["x"])


def test_aborted_transient_raises(tmp_path):
    # A diode with n = 0.05 switched in a picosecond drives the timestep under its floor.
    text = "\n".join(["* transient that aborts", "vs in 0 pwl(0 0 1u 0 1.000000000001u 5)", "d1 in out steep",
                      "l1 out 0 1e-3", ".model steep d is=1e-20 n=0.05",
                      ".options reltol=1e-9 abstol=1e-18 vntol=1e-12 chgtol=1e-20 itl4=3",
                      ".control", "tran 1n 5u", "let settle_us = 1", "print settle_us", ".endc", ".end", ""])
    with pytest.raises(SpiceError, match="settle_us"):
        spice.run(text, tmp_path, ["settle_us"])


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match=r"deck\.sp: ngspice is not on PATH, so pm_deg can't be measured"):
        spice.run(deck("let pm_deg = 60", "print pm_deg"), tmp_path, ["pm_deg"])


def test_timeout_raises(tmp_path, monkeypatch):
    def hang(command, timeout, **options):
        raise subprocess.TimeoutExpired(command, timeout)

    monkeypatch.setattr(subprocess, "run", hang)
    with pytest.raises(SpiceError, match=f"ngspice ran past {spice.TIMEOUT} s before printing vout"):
        spice.run(deck("let vout = 1.2", "print vout"), tmp_path, ["vout"])


def test_run_folder_sets_the_simulator_as_signoff_runs_it(tmp_path):
    spice.prepare(tmp_path, spice.SIGNOFF_SETTINGS)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert {"set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"} <= set(lines)
    spice.prepare(tmp_path / "session")
    assert "set ngbehavior=hsa" not in (tmp_path / "session" / ".spiceinit").read_text()
