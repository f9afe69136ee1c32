import tomllib
from pathlib import Path

import pytest

from sibrailsizer import kit
from sibrailsizer.design import Capacitor, DesignError, Resistor, Transistor, dumps, from_dict, load

CASES = Path(__file__).resolve().parent / "cases"


# point C

def test_start_is_point_c(start):
    assert start.kit == "sky130A"
    assert (start.ladder_units, start.ladder_tap) == (9, 6)
    assert start.ladder_unit == Resistor("res_high_po_0p35", 2, 0.35, 20.4)
    assert start.tail == Resistor("res_high_po_0p35", 3, 0.35, 8.5)
    assert start.c_ref == Capacitor("cap_mim_m3_1", 2, 20.0, 20.0)
    assert start.c_c == Capacitor("cap_mim_m3_1", 1, 29.6, 29.6)
    assert start.r_z == Resistor("res_high_po_0p35", 1, 0.35, 19.3)
    assert start.r_b == Resistor("res_high_po_0p35", 1, 0.35, 108.7)
    assert start.c_gate is None


@pytest.mark.parametrize("part, device, width, length", [
    ("pair", "nfet_01v8", 7.8, 2.0),
    ("mirror", "pfet_01v8", 16.1, 1.12),
    ("pass_device", "pfet_01v8", 40.0, 0.22),
])
def test_start_transistors(start, part, device, width, length):
    transistor = getattr(start, part)
    assert (transistor.device, transistor.width, transistor.length) == (device, width, length)


def test_start_c_out_is_one_68um_square(start):
    square = Capacitor("cap_mim_m3_1", 1, 68.0, 68.0)
    assert start.c_out.units == 9
    assert kit.capacitance(start.c_out, start.kit) == pytest.approx(kit.capacitance(square, start.kit), rel=0.01)


# files that can't be used

@pytest.mark.parametrize("case, field", [
    ("missing_length", "tail.length"),
    ("garbled_width", "pair.width"),
    ("negative_width", "c_ref.width"),
    ("unknown_device", "mirror.device"),
    ("nokit", "kit"),
    ("nan_width", "pass_device.width"),
    ("syntax_error", "ladder_unit.length"),
    ("wide_resistor", "r_z.width"),
    ("odd_fingers", "pass_device.fingers"),
    ("off_grid_finger", "pass_device.width"),
    ("stacked_c_ref", "c_ref.stacked"),
    ("stacked_c_ff", "trim.c_ff.stacked"),
    ("stacked_pass_device", "pass_device.stacked"),
    ("stacked_garbled", "c_out.stacked"),
    ("stacked_number", "c_out.stacked"),
])
def test_bad_design_names_file_and_field(case, field):
    path = CASES / f"{case}.toml"
    with pytest.raises(DesignError) as caught:
        load(path)
    assert str(path) in str(caught.value)
    assert field in str(caught.value)


def test_syntax_error_names_file_and_line():
    path = CASES / "syntax_error.toml"
    with pytest.raises(DesignError, match="line 15") as caught:
        load(path)
    assert str(path) in str(caught.value)


def test_missing_file_is_named():
    path = CASES / "absent.toml"
    with pytest.raises(DesignError, match="No such file") as caught:
        load(path)
    assert str(path) in str(caught.value)


# optional parts and round trip

def test_optional_parts_may_be_absent():
    bare = load(CASES / "bare.toml")
    assert (bare.c_gate, bare.c_c, bare.r_z, bare.c_out, bare.r_b) == (None,) * 5
    assert bare.pass_device == Transistor("pfet_01v8", 40.0, 0.22, 8)


@pytest.mark.parametrize("name", ["start", "bare"])
def test_dumps_round_trips(start, name):
    original = start if name == "start" else load(CASES / "bare.toml")
    assert from_dict(tomllib.loads(dumps(original))) == original


# stacked C_out

def test_c_out_is_not_stacked_unless_asked(start):
    assert start.c_out.stacked is False
    assert "stacked" not in dumps(start)


def test_stacked_c_out_loads_and_round_trips():
    stacked = load(CASES / "stacked_c_out.toml")
    assert stacked.c_out == Capacitor("cap_mim_m3_1", 9, 22.57, 22.57, stacked=True)
    assert stacked.c_ref.stacked is False
    assert "stacked = true" in dumps(stacked)
    assert from_dict(tomllib.loads(dumps(stacked))) == stacked


@pytest.mark.parametrize("case", ["stacked_c_ref", "stacked_c_ff"])
def test_stack_refused_beside_c_out(case):
    with pytest.raises(DesignError, match="only c_out can stack"):
        load(CASES / f"{case}.toml")
