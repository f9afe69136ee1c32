import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from sibrailsizer import benchmark, equations, kit, models, netlist, session, spice
from compare import within
from sibrailsizer.design import load
from sibrailsizer.equations import Margins, OperatingPointError, margins

ROOT = Path(__file__).resolve().parents[1]
ORIGINAL = ROOT / "designs" / "original.toml"
LIMITS = ROOT / "signoff" / "sib_ldo.limits.toml"
CASES = Path(__file__).parent / "cases"

CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125")
LOADS = (("0", 0.0), ("200u", 200e-6))
MARGIN_TOLERANCE = 3.0


@pytest.fixture(scope="module")
def original():
    return load(ORIGINAL)


@pytest.fixture(scope="module")
def start_points(start, typical, tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    return {load: equations.operating_point(start, typical, load, folder) for load in (0.0, 200e-6)}


# hand figures

def test_hand_figures_repeat_the_notes(original, typical):
    hand = equations.hand_figures(original, typical)
    assert hand.vref == pytest.approx(1.2, rel=0.10)
    assert hand.psrr_db == pytest.approx(-3.52, rel=0.10)
    assert hand.divider_notes_ua == pytest.approx(15.0, rel=0.10)
    assert hand.tail_notes_ua == pytest.approx(11.0, rel=0.10)


def test_kit_currents_against_operating_point(start, typical, start_points):
    point = start_points[0.0]
    hand = equations.hand_figures(start, typical)
    tail = point.devices["MPAIR_REF"]["id"] + point.devices["MPAIR_FB"]["id"]
    bleeder = abs(point.devices["MPASS"]["id"])
    divider = point.supply_ua * 1e-6 - tail - bleeder
    within("divider current", hand.divider_kit_ua * 1e-6, divider)
    within("tail current", point.nodes["xdut.vs"] / hand.tail_kit_ohm, tail)
    with pytest.raises(ValueError, match="tail current"):
        within("tail current", point.nodes["xdut.vs"] / hand.tail_kit_ohm, tail * 1.051)
    with pytest.raises(ValueError, match="tail current"):
        within("tail current", point.nodes["xdut.vs"] / hand.tail_kit_ohm, tail * 0.949)


# the original design

def test_original_has_the_notes_topology(original):
    groups = {}
    for instance in netlist.instances(original):
        groups.setdefault(instance.group, []).append(instance)
    assert len(groups["CGATE"]) == 20
    assert {instance.nets for instance in groups["CGATE"]} == {("VGSO", "VDD_1V8")}
    assert len(groups["CREF"]) == 4
    assert {instance.nets for instance in groups["CREF"]} == {("REF_1V2", "VSS")}
    assert not {"CC", "RZ", "COUT", "RB"} & set(groups)
    assert original.pass_device.length == 0.22
    assert original.ladder_unit.stripes == 2 and original.ladder_units == 9 and original.ladder_tap == 6


def test_original_margin_is_poor(original, typical, tmp_path):
    hertz = equations.frequencies()
    for load in (0.0, 1e-6, 200e-6):
        point = equations.operating_point(original, typical, load, tmp_path)
        if point.nodes["vout"] > 0.95 * typical.vdd:
            # at no load nothing draws current, so the output leaves regulation
            assert load == 0.0
            continue
        found = margins(hertz, equations.loop_gain(original, point, typical, hertz))
        assert found.pm_deg < 50
        assert found.gain_db == pytest.approx(63, abs=3)


# model against the benches

def bench_figures(design, corner, name, figures, folder, iload="0"):
    return spice.run(benchmark.plain_deck(design, corner, name, iload), folder, figures, name=name)


def test_predicted_margin_against_lstb(start, typical, start_points, tmp_path):
    hertz = equations.frequencies()
    predicted = margins(hertz, equations.loop_gain(start, start_points[0.0], typical, hertz))
    measured = bench_figures(start, typical, "lstb", ["pm_deg", "ugf_hz", "gain_db"], tmp_path)
    assert predicted.pm_deg == pytest.approx(measured["pm_deg"], abs=8)
    assert predicted.gain_db == pytest.approx(measured["gain_db"], abs=1.5)
    assert predicted.ugf_hz == pytest.approx(measured["ugf_hz"], rel=0.25)


@pytest.mark.parametrize("load_text, iload", LOADS, ids=[text for text, _ in LOADS])
@pytest.mark.parametrize("corner_name", CORNERS)
def test_model_margin_against_lstb_at_every_corner(start, corner_name, load_text, iload, tmp_path):
    corner = kit.corner(LIMITS, corner_name)
    hertz = equations.frequencies()
    point = equations.operating_point(start, corner, iload, tmp_path)
    predicted = margins(hertz, equations.loop_gain(start, point, corner, hertz))
    measured = bench_figures(start, corner, "lstb", ["pm_deg", "ugf_hz"], tmp_path, load_text)
    assert predicted.pm_deg == pytest.approx(measured["pm_deg"], abs=MARGIN_TOLERANCE)
    assert predicted.ugf_hz == pytest.approx(measured["ugf_hz"], rel=0.05)


# load step

# two designs of a spread of 41 over designs/bounds.toml, by their sizes in um
LOAD_STEP_DESIGNS = {
    # largest C_c of the spread, 1.8 times the start design's area
    "large_c_c": {"ladder_unit": 14.425, "tail": 11.96, "pair": (8.39, 3.465), "mirror": (15.78, 1.95),
                  "pass_device": (31.2, 0.28), "c_c": 39.735, "r_z": 36.245, "c_out": 21.205, "r_b": 135.28,
                  "c_ref": 28.15},
    # least pass device W/L of the spread, half the start design's
    "weak_pass": {"ladder_unit": 37.235, "tail": 19.865, "pair": (9.47, 2.03), "mirror": (31.14, 0.67),
                  "pass_device": (39.12, 0.445), "c_c": 25.135, "r_z": 32.215, "c_out": 26.995, "r_b": 81.735,
                  "c_ref": 13.63},
}


def resized(design, sizes):
    """The design with a resistor's length, a transistor's width and length or a MIM unit's side changed."""
    parts = {}
    for part, value in sizes.items():
        old = getattr(design, part)
        if isinstance(value, tuple):
            parts[part] = dataclasses.replace(old, width=value[0], length=value[1])
        elif part.startswith("c_"):
            parts[part] = dataclasses.replace(old, width=value, length=value)
        else:
            parts[part] = dataclasses.replace(old, length=value)
    return dataclasses.replace(design, **parts)


def estimated_undershoot(design, corner, folder):
    light = equations.operating_point(design, corner, 0.0, folder)
    heavy = equations.operating_point(design, corner, 200e-6, folder)
    return equations.undershoot_estimate(design, light, heavy, corner)


def measured_undershoot(design, corner, folder):
    deck = benchmark.plain_deck(design, corner, "load_step", session.STEP)
    return spice.run(deck, folder, ["undershoot_mv"], "load_step")["undershoot_mv"]


def test_undershoot_estimate_against_load_step(start, tmp_path):
    # fitted at ss_125, checked at tt_125
    corner = kit.corner(LIMITS, "tt_125")
    estimate = estimated_undershoot(start, corner, tmp_path)
    assert estimate == pytest.approx(measured_undershoot(start, corner, tmp_path), rel=0.05)


@pytest.mark.parametrize("corner_name", ("ss_125", "ff_125"))
@pytest.mark.parametrize("name", LOAD_STEP_DESIGNS)
def test_undershoot_estimate_holds_away_from_the_start_design(start, name, corner_name, tmp_path):
    design = resized(start, LOAD_STEP_DESIGNS[name])
    corner = kit.corner(LIMITS, corner_name)
    estimate = estimated_undershoot(design, corner, tmp_path)
    assert estimate == pytest.approx(measured_undershoot(design, corner, tmp_path), rel=0.10)


def test_undershoot_estimate_grows_as_the_tail_current_falls(start, tmp_path):
    corner = kit.corner(LIMITS, "ss_125")
    longer = resized(start, {"tail": 12.0})
    assert estimated_undershoot(longer, corner, tmp_path) > estimated_undershoot(start, corner, tmp_path)


@pytest.mark.xfail(strict=False, reason="more C_out gives more undershoot on the bench: 53.2, 57.1 and 60.3 mV at "
                   "ss_125 for C_out units of 15, 22.57 and 30 um, and the estimate follows (53.6, 57.0, 60.3 mV)")
def test_undershoot_estimate_falls_with_more_c_out(start, tmp_path):
    corner = kit.corner(LIMITS, "ss_125")
    larger = resized(start, {"c_out": 30.0})
    assert estimated_undershoot(larger, corner, tmp_path) < estimated_undershoot(start, corner, tmp_path)


def test_undershoot_estimate_follows_the_bench_on_c_out(start, tmp_path):
    corner = kit.corner(LIMITS, "ss_125")
    smaller, larger = (resized(start, {"c_out": side}) for side in (15.0, 30.0))
    estimated = [estimated_undershoot(design, corner, tmp_path) for design in (smaller, larger)]
    measured = [measured_undershoot(design, corner, tmp_path) for design in (smaller, larger)]
    assert (estimated[1] > estimated[0]) == (measured[1] > measured[0])


# transistor stamp

TERMINALS = ("d", "g", "s", "b")
SINGLE_DEVICES = {
    # a pair finger and a mirror finger near their own bias
    "nfet_01v8": ("w=3.9 l=2", {"d": 0.6, "g": 1.2, "s": 0.4, "b": 0.0}),
    "pfet_01v8": ("w=4.025 l=1.12", {"d": 0.6, "g": 0.6, "s": 1.8, "b": 1.8}),
}


def single_device_deck(device, sizes, bias):
    """Four copies of one device, each with one terminal driven at 1 MHz, so that one ac run gives every admittance."""
    typical = kit.corner(LIMITS, "tt_27")
    lines = ["* one device, operating point and admittance matrix",
             *models.lines(typical.process, typical.res, typical.cap, typical.temp)]
    for driven in TERMINALS:
        lines.append(f"x{driven} d{driven} g{driven} s{driven} b{driven} {netlist.PREFIX}{device} {sizes}")
        lines += [f"v{terminal}{driven} {terminal}{driven} 0 dc {bias[terminal]}{' ac 1' if terminal == driven else ''}"
                  for terminal in TERMINALS]
    lines += [".control", "op"]
    lines += [f"let op_{parameter} = @m.xd.m{netlist.PREFIX}{device}[{parameter}]\nprint op_{parameter}"
              for parameter in equations.PARAMETERS]
    lines.append("ac lin 1 1e6 1e6")
    for driven in TERMINALS:
        for terminal in TERMINALS:
            lines += [f"let g_{terminal}{driven} = real(-i(v{terminal}{driven}))",
                      f"let c_{terminal}{driven} = imag(-i(v{terminal}{driven})) / (2 * pi * 1e6)",
                      f"print g_{terminal}{driven} c_{terminal}{driven}"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


@pytest.mark.parametrize("device", SINGLE_DEVICES)
def test_transistor_stamp_repeats_ngspice(device, tmp_path):
    sizes, bias = SINGLE_DEVICES[device]
    names = [f"op_{parameter}" for parameter in equations.PARAMETERS]
    names += [f"{kind}_{row}{column}" for kind in "gc" for row in TERMINALS for column in TERMINALS]
    values = spice.run(single_device_deck(device, sizes, bias), tmp_path, names, device)
    network = equations.Network(4)
    network.transistor({parameter: values[f"op_{parameter}"] for parameter in equations.PARAMETERS}, 0, 1, 2, 3)
    for kind, stamped in (("g", network.conductance), ("c", network.capacitance)):
        measured = np.array([[values[f"{kind}_{row}{column}"] for column in TERMINALS] for row in TERMINALS])
        scale = np.abs(measured).max()
        assert np.abs(stamped - measured).max() < 0.01 * scale, f"{kind}: stamped {stamped} against {measured}"

    # a reciprocal reading, with the gate row standing in for the drain's, misses the drain's gate charge
    assert np.abs(network.capacitance.T - measured).max() > 0.1 * scale


# margins

def two_crossings(first, second):
    """A synthetic loop falling through 0 dB, rising and falling again, with the given margins."""
    hertz = np.array([1.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0])
    decibels = np.array([20.0, 5.0, -5.0, -5.0, 5.0, 5.0, -5.0, -20.0])
    middle = 0.5 * (first + second) - 180.0
    phase = np.array([0.0, first - 180.0, first - 180.0, middle, middle, second - 180.0, second - 180.0, -170.0])
    return hertz, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(40.0, 60.0), (60.0, 40.0)])
def test_margins_pick_the_least_crossing(first, second):
    hertz, loop = two_crossings(first, second)
    found = margins(hertz, loop)
    assert found.pm_deg == pytest.approx(min(first, second))
    assert found.ugf_hz == pytest.approx(55.0)


def test_margins_refuse_positive_feedback():
    hertz, loop = two_crossings(40.0, 60.0)
    with pytest.raises(ValueError, match="positive feedback"):
        margins(hertz, -loop)


def test_margins_refuse_a_loop_without_crossing():
    hertz = np.array([1.0, 10.0, 100.0])
    with pytest.raises(ValueError, match="never crosses"):
        margins(hertz, np.array([0.5, 0.2, 0.1], dtype=complex))


def test_margins_refuse_mismatched_input():
    with pytest.raises(ValueError):
        margins(np.array([1.0, 10.0]), np.array([10.0], dtype=complex))


# operating point files

def test_operating_point_round_trip(start_points, tmp_path):
    path = tmp_path / "op.json"
    equations.save(start_points[0.0], path)
    assert equations.load(path) == start_points[0.0]


def test_operating_point_without_a_device_fails(start_points, tmp_path):
    path = tmp_path / "op.json"
    equations.save(start_points[0.0], path)
    data = json.loads(path.read_text())
    del data["devices"]["MPASS"]
    path.write_text(json.dumps(data))
    with pytest.raises(OperatingPointError, match="MPASS"):
        equations.load(path)


def test_garbled_operating_point_fails():
    with pytest.raises(OperatingPointError, match="op_garbled.json"):
        equations.load(CASES / "op_garbled.json")
