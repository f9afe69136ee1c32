import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sibrailsizer import design, layout, structure
from sibrailsizer.primitives import LAYERS

ROOT = Path(__file__).resolve().parents[1]
RING = "guard ring around the pair is open or missing"
LEFT = "ladder array has no dummy stripe at its left end"
RIGHT = "ladder array has no dummy stripe at its right end"


def load_cases():
    spec = importlib.util.spec_from_file_location("make_cases", ROOT / "tests" / "cases" / "structure" / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load_cases()


def problems(path, cell=cases.CELL, string=False):
    found, _ = structure.check(path, cell, string)
    return found


def case(tmp_path, name):
    return cases.write(tmp_path / f"{name}.gds", **cases.CASES[name])


def matching(found, phrase):
    return [line for line in found if phrase in line]


# guard ring

def test_ring_with_one_step_gap_fails(tmp_path):
    found = problems(case(tmp_path, "ring_gap"))
    assert len(found) == 1 and matching(found, RING)


def test_ring_just_closed_passes(tmp_path):
    assert problems(case(tmp_path, "ring_closed")) == []


def test_floating_ring_fails(tmp_path):
    found = problems(case(tmp_path, "floating_ring"))
    assert len(found) == 1 and matching(found, "guard ring around the pair is not tied to VSS")


def test_missing_ring_fails(tmp_path):
    assert matching(problems(case(tmp_path, "no_ring")), RING)


# a second group of NMOS gates, as the inverters of sib_ldo_trim

def test_second_ring_tied_to_vss_passes(tmp_path):
    assert problems(case(tmp_path, "second_ring")) == []


def test_second_ring_floating_fails(tmp_path):
    found = problems(case(tmp_path, "second_ring_floating"))
    assert len(found) == 1 and matching(found, "guard ring around the pair is not tied to VSS")


def test_second_device_outside_any_ring_fails(tmp_path):
    found = problems(case(tmp_path, "second_device_bare"))
    assert len(found) == 1 and matching(found, RING)


# ladder dummies

def test_both_dummies_pass(tmp_path):
    assert problems(case(tmp_path, "good")) == []


def test_missing_left_dummy_names_left_end(tmp_path):
    found = problems(case(tmp_path, "no_left_dummy"))
    assert len(found) == 1 and matching(found, LEFT)


def test_missing_right_dummy_names_right_end(tmp_path):
    found = problems(case(tmp_path, "no_right_dummy"))
    assert len(found) == 1 and matching(found, RIGHT)


def test_dummy_on_another_net_fails(tmp_path):
    found = problems(case(tmp_path, "left_dummy_on_ref"))
    assert len(found) == 1 and matching(found, LEFT)


def test_mirrored_array_with_short_dummies_passes(tmp_path):
    assert problems(case(tmp_path, "mirrored")) == []


def test_array_at_the_widest_pitch_passes(tmp_path):
    assert problems(case(tmp_path, "widest_pitch")) == []


def test_array_one_step_past_the_pitch_falls_apart(tmp_path):
    found = problems(case(tmp_path, "pitch_too_wide"))
    assert len(found) == 1 and "at least 3 are needed" in found[0]


def test_no_nmos_gate_fails(tmp_path):
    found = problems(case(tmp_path, "no_pair"))
    assert len(found) == 1 and "no NMOS gate" in found[0]


def test_missing_vss_label_fails(tmp_path):
    found = problems(case(tmp_path, "no_vss_label"))
    assert matching(found, "no VSS label")
    assert matching(found, LEFT) and matching(found, RIGHT)


# the string array of sib_ldo_trim, told from the ladder by its wide segments

def test_string_array_with_both_dummies_passes(tmp_path):
    assert problems(case(tmp_path, "string"), string=True) == []


@pytest.mark.parametrize("name, end", [("string_no_left_dummy", "left"), ("string_no_right_dummy", "right")])
def test_string_array_missing_dummy_names_its_end(tmp_path, name, end):
    found = problems(case(tmp_path, name), string=True)
    assert len(found) == 1 and matching(found, f"string array has no dummy stripe at its {end} end")


def test_string_array_at_the_widest_gap_passes(tmp_path):
    assert problems(case(tmp_path, "string_widest_gap"), string=True) == []


def test_string_array_one_step_past_the_gap_falls_apart(tmp_path):
    found = problems(case(tmp_path, "string_gap_too_wide"), string=True)
    assert len(found) == 1 and "no string array" in found[0]


def test_cell_without_string_array_fails_when_one_is_expected(tmp_path):
    found = problems(case(tmp_path, "good"), string=True)
    assert len(found) == 1 and "no string array: 1 arrays" in found[0]


def test_string_array_is_not_asked_of_sib_ldo(tmp_path):
    assert problems(case(tmp_path, "string_no_left_dummy")) == []


# inputs

def test_missing_file_fails(tmp_path):
    found = problems(tmp_path / "absent.gds")
    assert len(found) == 1 and "no GDS file" in found[0]


def test_missing_cell_fails(tmp_path):
    found = problems(case(tmp_path, "good"), "nocell")
    assert len(found) == 1 and "no cell nocell" in found[0]


def test_garbled_file_fails(tmp_path):
    found = problems(cases.garbled(tmp_path / "garbled.gds"))
    assert len(found) == 1 and "can't be read" in found[0]


# command line

@pytest.mark.parametrize("name, code, phrase", [("ring_gap", 1, RING), ("good", 0, "layout structure: pass")])
def test_cli(tmp_path, name, code, phrase):
    path = case(tmp_path, name)
    run = subprocess.run([sys.executable, "-m", "sibrailsizer", "check-layout", str(path), "--cell", cases.CELL],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == code
    assert phrase in run.stdout
    last = run.stdout.strip().splitlines()[-1]
    assert last == ("layout structure: pass" if code == 0 else "layout structure: FAIL (1 problem)")


# the drawn sib_ldo_trim, whole and with the string array's dummies taken out

def _without_string_dummies(path):
    drawn = db.Layout()
    drawn.read(str(path))
    top = drawn.top_cell()
    bodies = [polygon.bbox() for polygon in
              db.Region(top.begin_shapes_rec(drawn.layer(*LAYERS["polyres"]))).merged().each()]
    wide = [body for body in bodies if 1000 < body.width() < body.height()]

    # the segments differ in length, so the array's stripes share only the edge at their exits
    rows = [[body for body in bodies if body.top == wide[0].top],
            [body for body in bodies if body.bottom == wide[0].bottom]]
    row = sorted(max(rows, key=len), key=lambda body: body.left)
    for body in (row[0], row[-1]):
        for key in ("poly", "polyres"):
            shapes = top.shapes(drawn.layer(*LAYERS[key]))
            for shape in [shape for shape in shapes.each() if body.contains(shape.bbox().center())]:
                shapes.erase(shape)
    drawn.write(str(path))
    return path


@pytest.mark.parametrize("damaged", [False, True])
def test_drawn_trim_cell_string_dummies(tmp_path, damaged):
    path = tmp_path / "sib_ldo_trim.gds"
    layout.write(design.load(ROOT / "designs" / "sib_ldo.toml"), str(path), "sib_ldo_trim")
    if damaged:
        _without_string_dummies(path)
    found = problems(path, "sib_ldo_trim", string=True)
    if not damaged:
        assert found == []
    else:
        assert [end for end in ("left", "right")
                if matching(found, f"string array has no dummy stripe at its {end} end")] == ["left", "right"]
        assert not matching(found, "ladder array")
