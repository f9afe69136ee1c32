"""The fit of both Verilog-A models from the extracted netlists, and their parameter file."""

from __future__ import annotations

import json
import math
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import trim
from .equations import capacitance_matrix
from .vamodel import (BOLTZMANN, CELL, CELLS, CHARGE, DRAINS, FULL_LOAD, KELVIN, MODULES, PARAMETERS, PORTS,
                      TOP_CODE, TRIM_CELL, TYPICAL, VDD, ModelError, core, devices, measure_amplifier, measure_loop,
                      measure_pass, measure_small_signal, measure_string, nominal, operating_point, passives, sha256)


# the fit's measurements, taken together

def gather(cell: str, netlist: Path, folder: Path) -> dict:
    """Every measurement the fit takes, from the extracted netlist of one cell."""
    folder = Path(folder)
    chosen = core(devices(netlist, cell))
    code = None if cell == CELL else 0
    points = [operating_point(cell, netlist, chosen, load, code, folder) for load in (0.0, FULL_LOAD)]
    if cell == TRIM_CELL:
        points += [operating_point(cell, netlist, chosen, load, TOP_CODE, folder) for load in (0.0, FULL_LOAD)]
    data = {"cell": cell, "netlist": str(netlist), "sha256": sha256(netlist),
            "fingers": [{"name": device.name, "model": device.model, "nets": list(device.nets)} for device in chosen],
            "points": points, "passives": passives(cell, netlist),
            "amplifier": measure_amplifier(cell, netlist, folder),
            "pass": measure_pass(cell, netlist, folder),
            "loops": [measure_loop(cell, netlist, point["load"], point["code"], folder) for point in points]}
    amplifier = fit_amplifier(data)
    gate = points[0]["nodes"]["vgso"]
    balance = amplifier_current(amplifier, gate - (VDD - amplifier["v_balance"])) / amplifier["gm"]
    data.update(measure_small_signal(cell, netlist, points[0], balance, folder))
    if cell == TRIM_CELL:
        data["string"] = measure_string(netlist, points[0], folder)
    return data


# the fit

def _finger_matrix(values: dict, swapped: bool) -> tuple[np.ndarray, tuple[int, ...]]:
    """A finger's capacitance matrix over its pins d, g, s, b, dQ of each row's pin over dV of each column's.

    ngspice gives the intrinsic part with the drain where the current leaves the channel, so a finger drawn
    with its pins the other way round has its d and s rows and columns exchanged. The junctions stay on the
    pins they are drawn on.
    """
    order = (2, 1, 0, 3) if swapped else (0, 1, 2, 3)
    return capacitance_matrix(values, order), order


def net_capacitance(fingers: list[dict], point: dict, chosen=None) -> dict[tuple[str, str], float]:
    """dQ(net)/dV(net) summed over the fingers, each finger drawn with its drain on VDD_1V2, VGSO or VBP."""
    found: dict[tuple[str, str], float] = {}
    for finger in fingers:
        if chosen is not None and not chosen(finger):
            continue
        nets = finger["nets"]
        swapped = nets[2] in DRAINS and nets[0] not in DRAINS
        matrix, _ = _finger_matrix(point["devices"][finger["name"]], swapped)
        for row, first in enumerate(nets):
            for column, second in enumerate(nets):
                found[(first, second)] = found.get((first, second), 0.0) + matrix[row, column]
    return found


def is_pass(finger: dict) -> bool:
    return finger["model"] == "pfet_01v8" and finger["nets"][1] == "VGSO"


def role_sum(fingers: list[dict], point: dict, test, parameter: str) -> float:
    chosen = [finger for finger in fingers if test(finger)]
    if not chosen:
        raise ModelError(f"no finger for {parameter}")
    return sum(point["devices"][finger["name"]][parameter] for finger in chosen)


def _complex(table: dict) -> tuple[np.ndarray, np.ndarray]:
    return np.asarray(table["hertz"], dtype=float), np.asarray(table["real"]) + 1j * np.asarray(table["imag"])


def fit_pole(table: dict, top: float) -> tuple[float, float]:
    """Resistance and capacitance of the one-pole impedance r / (1 + j w r c) that best fits up to top hertz."""
    hertz, impedance = _complex(table)
    chosen = hertz <= top
    if chosen.sum() < 3:
        raise ModelError("an impedance needs at least three points to fit its pole")
    hertz, impedance = hertz[chosen], impedance[chosen]
    start = abs(impedance[0])
    crossing = hertz[np.argmax(abs(impedance) < start / math.sqrt(2))]

    def misfit(guess):
        resistance, capacitance = start * guess[0], guess[1] / (2 * math.pi * crossing * start)
        fitted = resistance / (1 + 2j * math.pi * hertz * resistance * capacitance)
        error = (fitted - impedance) / abs(impedance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(misfit, [1.0, 1.0], x_scale=[0.1, 0.1])
    return start * result.x[0], result.x[1] / (2 * math.pi * crossing * start)


def fit_noise(table: dict) -> tuple[float, float, float]:
    """White level, flicker level at 1 Hz and flicker exponent of a density in V/sqrt(Hz), fitted in V^2/Hz."""
    hertz = np.asarray(table["hertz"], dtype=float)
    power = np.asarray(table["density"], dtype=float) ** 2
    if len(hertz) < 4 or not np.all(power > 0):
        raise ModelError("the noise density needs at least four positive points")

    def misfit(guess):
        white, flicker, exponent = np.exp(guess[0]), np.exp(guess[1]), guess[2]
        return np.log(white + flicker / hertz ** exponent) - np.log(power)

    start = [math.log(power[-1] / 2), math.log(power[0] * hertz[0] / 2), 1.0]
    result = least_squares(misfit, start)
    return float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2])


def pass_current(parameters: dict, vsg, vsd):
    """The pass device's current as the model computes it, for numpy arrays."""
    thermal = BOLTZMANN * (TYPICAL.temp + KELVIN) / CHARGE
    overdrive = (vsg - parameters["v_th"] + parameters["sigma"] * vsd) / parameters["slope"]
    forward = np.logaddexp(0.0, overdrive / (2 * thermal))
    reverse = np.logaddexp(0.0, (overdrive - parameters["alpha"] * vsd) / (2 * thermal))
    degraded = 1 + parameters["theta"] * 0.05 * np.logaddexp(0.0, (vsg - parameters["v_th"]) / 0.05)
    return parameters["i_spec"] * (forward ** 2 - reverse ** 2) / degraded


PASS_NAMES = ("i_spec", "v_th", "slope", "theta", "sigma", "alpha")
PASS_START = (1e-3, 1.0, 2.3, 10.0, 0.1, 1.0)
PASS_SCALE = (1e-4, 0.1, 0.2, 1.0, 0.05, 0.1)

# bounds that keep the current rising with both voltages everywhere, so the model has one operating point
PASS_LOWER = (0.0, 0.3, 1.0, 0.0, 0.0, 0.3)
PASS_UPPER = (1.0, 1.5, 4.0, 100.0, 0.5, 3.0)

# the pass device is fitted where the regulator runs it: from 5 uA to 500 uA and 0.2 V to 0.75 V across it
PASS_CURRENTS = (5e-6, 500e-6)
PASS_VOLTAGES = (0.2, 0.75)


def pass_points(data: dict) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Source-gate and source-drain voltages at the device itself and its current, from the held sweep."""
    sweep, series = data["pass"], data["passives"]["series"]
    output = np.asarray(sweep["output"])
    leak = np.interp(output, sweep["off_output"], sweep["off_current"])
    current = np.asarray(sweep["current"]) - leak
    vsg = VDD - np.asarray(sweep["gate"]) - current * series["VDD_1V8"]
    vsd = VDD - output - current * (series["VDD_1V8"] + series["VDD_1V2"])
    return vsg, vsd, current


def port_current(parameters: dict, series: dict, gate: float, output: float) -> float:
    """Current of the pass device between the VDD_1V8 and VDD_1V2 ports, through the wiring of both."""
    source, drain = series["VDD_1V8"], series["VDD_1V2"]
    low, high = 0.0, 0.1
    for _ in range(60):
        middle = 0.5 * (low + high)
        vsg = VDD - middle * source - gate
        vsd = VDD - middle * (source + drain) - output
        if float(pass_current(parameters, vsg, vsd)) > middle:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# a step for the slopes at each operating point, and the weight of each slope against one point of the sweep
SLOPE_STEP = 0.005
SLOPE_WEIGHT = 10.0


def sweep_slopes(data: dict) -> list[tuple[float, float, float, float, float]]:
    """Gate and output voltage of each operating point, with the held sweep's current, transconductance and
    output conductance there, read from a cubic through the sweep's grid."""
    from scipy.interpolate import RegularGridInterpolator
    sweep = data["pass"]
    gate, output = np.asarray(sweep["gate"]), np.asarray(sweep["output"])
    current = np.asarray(sweep["current"]) - np.interp(output, sweep["off_output"], sweep["off_current"])
    gates, outputs = np.unique(np.round(gate, 6)), np.unique(np.round(output, 6))
    if len(gates) * len(outputs) != len(current) or len(gates) < 4 or len(outputs) < 4:
        raise ModelError("the pass device's sweep is not a full grid of gate and output voltages")
    grid = RegularGridInterpolator((outputs, gates), current.reshape(len(outputs), len(gates)), method="cubic")
    found = []
    for point in data["points"]:
        at_gate, at_output = point["nodes"]["vgso"], nominal(point["code"])
        step = SLOPE_STEP
        value = float(grid((at_output, at_gate)))
        gm = float(grid((at_output, at_gate - step)) - grid((at_output, at_gate + step))) / (2 * step)
        gds = float(grid((at_output - step, at_gate)) - grid((at_output + step, at_gate))) / (2 * step)
        found.append((at_gate, at_output, value, gm, gds))
    return found


def fit_pass(data: dict) -> dict:
    """The pass device over its sweep, held to the sweep's current and slopes at both operating points."""
    vsg, vsd, current = pass_points(data)
    chosen = ((current > PASS_CURRENTS[0]) & (current < PASS_CURRENTS[1]) & (vsd > PASS_VOLTAGES[0])
              & (vsd < PASS_VOLTAGES[1]))
    if chosen.sum() < 2 * len(PASS_NAMES):
        raise ModelError(f"only {chosen.sum()} points of the pass device's sweep lie where it runs")
    series = data["passives"]["series"]
    anchors = sweep_slopes(data)

    def misfit(guess):
        parameters = dict(zip(PASS_NAMES, guess))
        fitted = pass_current(parameters, vsg[chosen], vsd[chosen])
        found = list((fitted - current[chosen]) / current[chosen])
        step = SLOPE_STEP
        for gate, output, value, gm, gds in anchors:
            at = port_current(parameters, series, gate, output)
            slope = (port_current(parameters, series, gate - step, output)
                     - port_current(parameters, series, gate + step, output)) / (2 * step)
            conductance = (port_current(parameters, series, gate, output - step)
                           - port_current(parameters, series, gate, output + step)) / (2 * step)
            found += [SLOPE_WEIGHT * (at - value) / value, SLOPE_WEIGHT * (slope - gm) / gm,
                      SLOPE_WEIGHT * (conductance - gds) / gds]
        return np.array(found)

    result = least_squares(misfit, PASS_START, x_scale=PASS_SCALE, bounds=(PASS_LOWER, PASS_UPPER))
    return dict(zip(PASS_NAMES, (float(value) for value in result.x)))


# the amplifier's transconductance is fitted up to here, well past the highest crossover of the loop
TRANSCONDUCTANCE_TOP = 3e8


def fit_delay(table: dict, share: float, mirror: float) -> float:
    """Time constant of the one pole that the amplifier's transconductance shows besides the mirror's, with
    mirror the mirror's pole in rad/s and share the part of the signal through it."""
    hertz, measured = _complex(table)
    chosen = hertz <= TRANSCONDUCTANCE_TOP
    if chosen.sum() < 3:
        raise ModelError("the transconductance needs at least three points to fit its pole")
    hertz, measured = hertz[chosen], measured[chosen]
    laplace = 2j * math.pi * hertz
    shape = measured[0].real * (share / (1 + laplace / mirror) + 1 - share)

    def misfit(guess):
        error = (shape / (1 + laplace * guess[0] * 1e-9) - measured) / abs(measured)
        return np.concatenate([error.real, error.imag])

    return float(least_squares(misfit, [0.5], bounds=([0.0], [100.0])).x[0] * 1e-9)


def amplifier_current(values: dict, away):
    """Current that the amplifier draws out of its gate at zero input, away volts above its balance point."""
    return values["g_o1"] * away + values["g_o2"] * away ** 2 + values["g_o3"] * away ** 3


def fit_amplifier(data: dict) -> dict:
    """Transconductance at the no-load gate voltage, and the balance point and output conductance at zero input."""
    sweep = data["amplifier"]
    gate, error, current = (np.asarray(sweep[key]) for key in ("gate", "error", "current"))
    gate_at = data["points"][0]["nodes"]["vgso"]
    errors = sorted(set(np.round(error, 6)))
    if len(errors) < 3:
        raise ModelError("the amplifier's sweep needs three input voltages")
    at_gate = []
    for value in errors:
        chosen = np.isclose(error, value, atol=1e-6)
        at_gate.append(np.interp(gate_at, gate[chosen], current[chosen]))
    gm = -np.polyfit(errors, at_gate, 1)[0]

    balanced = np.isclose(error, 0.0, atol=1e-6)
    gate, current = gate[balanced], current[balanced]
    if not (current.min() < 0 < current.max()):
        raise ModelError("the amplifier's current at zero input never changes sign, so it has no balance point")
    order = np.argsort(current)
    zero = float(np.interp(0.0, current[order], gate[order]))
    lowest = min(point["nodes"]["vgso"] for point in data["points"])
    highest = max(point["nodes"]["vgso"] for point in data["points"])
    window = (gate >= min(zero, lowest) - 0.05) & (gate <= highest + 0.1)
    away = gate[window] - zero
    cubic, square, linear = np.linalg.lstsq(np.stack([away ** 3, away ** 2, away], axis=1), current[window],
                                            rcond=None)[0]
    return {"gm": float(gm), "v_balance": VDD - zero, "g_o1": float(linear), "g_o2": float(square),
            "g_o3": float(cubic)}


def _coupled(passives: dict, net: str, leave: tuple[str, ...] = ()) -> float:
    """Wiring capacitance of a net to VSS and to every net it is coupled with, but those left out."""
    total = passives["wiring"].get(net, 0.0)
    for pair, farad in passives["coupling"].items():
        nets = pair.split()
        if net in nets and not set(nets) & set(leave):
            total += farad
    return total


def fit(data: dict) -> dict:
    """Every parameter of the cell's model from its measurements, never from its outputs or supply current."""
    cell = data.get("cell")
    if cell not in CELLS:
        raise ModelError(f"no model for a cell named {cell!r}")
    try:
        return _fit(data, cell)
    except (KeyError, IndexError, TypeError) as error:
        raise ModelError(f"the fit data of {cell} is missing or garbles {error}") from None


def _fit(data: dict, cell: str) -> dict:
    fingers, points, passives_ = data["fingers"], data["points"], data["passives"]
    low, high = points[0], points[1]
    found: dict[str, float] = {}

    # reference
    found["k_ref"] = low["nodes"]["ref"] / VDD
    found["r_ref"], found["c_ref"] = fit_pole(data["reference"], 1e7)
    found["r_ladder"] = found["r_ref"] / (found["k_ref"] * (1 - found["k_ref"]))

    # error amplifier
    found.update(fit_amplifier(data))
    pair = lambda finger: finger["model"] == "nfet_01v8" and finger["nets"][1] in ("REF_1V2", "LPI")
    side = lambda finger: pair(finger) and finger["nets"][1] == "REF_1V2"
    mirror_in = lambda finger: (finger["model"] == "pfet_01v8" and finger["nets"][1] == "VBP"
                                and "VGSO" not in finger["nets"])
    tail = role_sum(fingers, low, pair, "id")
    tail_conductance = tail / low["nodes"]["vs"]
    gm_side = role_sum(fingers, low, side, "gm")
    gmbs_side = role_sum(fingers, low, side, "gmbs")
    found["i_tail"] = tail
    found["v_ref0"] = low["nodes"]["ref"]
    found["r_tail"] = (1 + 2 * (gm_side + gmbs_side) / tail_conductance) / (2 * gm_side)
    found["share"] = (gm_side + gmbs_side + tail_conductance) / (2 * (gm_side + gmbs_side) + tail_conductance)
    found["g_mirror"] = role_sum(fingers, low, mirror_in, "gm") + role_sum(fingers, low, mirror_in, "gds")
    amplifier = net_capacitance(fingers, low, lambda finger: not is_pass(finger))
    found["c_mirror"] = amplifier[("VBP", "VBP")] + _coupled(passives_, "VBP")
    found["c_gate"] = amplifier[("VGSO", "VGSO")] + _coupled(passives_, "VGSO", ("VMIL",))
    found["tau"] = fit_delay(data["transconductance"], found["share"], found["g_mirror"] / found["c_mirror"])

    # compensation
    found["c_c"] = passives_["c_c"] + sum(farad for pair_, farad in passives_["coupling"].items()
                                          if set(pair_.split()) == {"VGSO", "VMIL"})
    found["r_z"] = passives_["r_z"]
    found["c_mil"] = _coupled(passives_, "VMIL", ("VGSO",))

    # pass device, its wiring and its charge at both loads
    found.update(fit_pass(data))
    series = passives_["series"]
    found["r_source"], found["r_drain"] = series["VDD_1V8"], series["VDD_1V2"]
    blocks = []
    for point, name in ((low, "low"), (high, "high")):
        current = abs(role_sum(fingers, point, is_pass, "id"))
        found[f"vsg_{name}"] = VDD - current * series["VDD_1V8"] - point["nodes"]["vgso"]
        blocks.append(net_capacitance(fingers, point, is_pass))
        found[f"c_gg_{name}"] = blocks[-1][("VGSO", "VGSO")]
        found[f"c_dg_{name}"] = blocks[-1][("VDD_1V2", "VGSO")]
    found["c_gd"] = sum(block[("VGSO", "VDD_1V2")] for block in blocks) / 2
    found["c_dd"] = sum(block[("VDD_1V2", "VDD_1V2")] for block in blocks) / 2

    # output
    found["c_out"] = passives_["c_out"]
    found["r_esr"] = series["C_OUT_TOP"] + series["C_OUT_BOTTOM"]
    found["c_wire"] = _coupled(passives_, "VDD_1V2")

    # equivalent input noise
    found["noise_white"], found["noise_flicker"], found["noise_exponent"] = fit_noise(data["noise"])

    if cell == CELL:
        found["c_lpi"] = amplifier[("LPI", "LPI")]
        sweep = data["pass"]
        found["r_b"] = -1.0 / np.polyfit(sweep["off_output"], sweep["off_current"], 1)[0]
    else:
        found.update(fit_string(data))
    return {name: float(value) for name, value in found.items()}


# the transfer from SENSE to LPI is fitted up to here
TRANSFER_TOP = 1e8


def string_transfer(values: dict, code: int, hertz: np.ndarray) -> np.ndarray:
    """LPI over SENSE of the model's string, tree and C_ff at a code, with the amplifier's input open."""
    laplace = 2j * np.pi * hertz
    share = values[f"tap_{code}"]
    thevenin = share * (1 - share) * values["r_string"] + 1
    switch = 1 / values["r_switch"]
    at_tap = 1 / thevenin + laplace * values["c_tap"] + switch
    at_lpi = switch + laplace * (values["c_lpi"] + values["c_ff"])
    into_tap, into_lpi = share / thevenin, laplace * values["c_ff"]
    return (at_tap * into_lpi + switch * into_tap) / (at_tap * at_lpi - switch * switch)


# LPI reads above SENSE by ngspice's tolerance at code 0, where no current flows through the tree
TAP_ABOVE_ONE = 1e-6


def tap_fraction(lpi: float, sense: float, code: int) -> float:
    """LPI over SENSE at one code, within (0, 1] as the model's parameter is declared."""
    fraction = float(lpi / sense)
    if not 0.0 < fraction <= 1.0 + TAP_ABOVE_ONE:
        raise ModelError(f"the tap fraction at code {code} is {fraction!r}, outside (0, 1]")
    return min(fraction, 1.0)


def fit_string(data: dict) -> dict:
    """Tap fractions, the string's resistance, and the tree's resistance with the capacitance at the tap and LPI."""
    string = data["string"]
    lpi, sense, current = (np.asarray(string[key]) for key in ("lpi", "sense", "current"))
    if len(lpi) != trim.CODES:
        raise ModelError(f"the string was measured at {len(lpi)} codes, not {trim.CODES}")
    found = {f"tap_{code}": tap_fraction(lpi[code], sense[code], code) for code in range(trim.CODES)}
    found["r_string"] = float(np.mean(sense / current))
    found["c_ff"] = data["passives"]["c_ff"]
    tables = []
    for code in (0, TOP_CODE):
        hertz, measured = _complex(string["transfer"][str(code)])
        chosen = hertz <= TRANSFER_TOP
        tables.append((code, hertz[chosen], measured[chosen]))

    def misfit(guess):
        values = dict(found, r_switch=guess[0] * 1e4, c_lpi=guess[1] * 1e-13, c_tap=guess[2] * 1e-13)
        errors = [(string_transfer(values, code, hertz) - measured) / abs(measured) for code, hertz, measured in tables]
        return np.concatenate([part for error in errors for part in (error.real, error.imag)])

    result = least_squares(misfit, [1.0, 1.0, 1.0], bounds=([0.0, 0.0, 0.0], [100.0, 100.0, 100.0]))
    found.update(r_switch=float(result.x[0] * 1e4), c_lpi=float(result.x[1] * 1e-13), c_tap=float(result.x[2] * 1e-13))
    return found




# the closed loop, never fitted: its low-frequency gain and dominant pole check the fitted blocks

LOOP_GAIN_TOLERANCE = 1.5
LOOP_POLE_TOLERANCE = 0.3


def loop_summary(table: dict) -> tuple[float, float]:
    """Low-frequency gain in dB and the frequency where the gain has fallen by 3 dB."""
    hertz, gain = _complex(table)
    start = abs(gain[0])
    below = np.nonzero(abs(gain) < start / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise ModelError("the loop gain never falls 3 dB below its low-frequency value")
    index = below[0]
    share = (abs(gain[index - 1]) - start / math.sqrt(2)) / (abs(gain[index - 1]) - abs(gain[index]))
    return 20 * math.log10(start), float(hertz[index - 1] * (hertz[index] / hertz[index - 1]) ** share)


def model_loop(values: dict, data: dict, point: dict) -> tuple[float, float]:
    """The model's own low-frequency loop gain in dB and its dominant pole, from the fitted parameters."""
    series = data["passives"]["series"]
    gate, output = point["nodes"]["vgso"], nominal(point["code"])
    away = gate - (VDD - values["v_balance"])
    conductance = values["g_o1"] + 2 * values["g_o2"] * away + 3 * values["g_o3"] * away ** 2
    step = SLOPE_STEP
    gm = (port_current(values, series, gate - step, output)
          - port_current(values, series, gate + step, output)) / (2 * step)
    gds = (port_current(values, series, gate, output - step)
           - port_current(values, series, gate, output + step)) / (2 * step)
    if data["cell"] == CELL:
        load, fed_back = 1 / values["r_b"], 1.0
    else:
        load, fed_back = 1 / values["r_string"], values[f"tap_{point['code']}"]
    second = gm / (gds + load)
    gain = fed_back * values["gm"] / conductance * second
    miller = values["c_c"] * (1 + second) + values["c_gate"] + values["c_gg_low"]
    return 20 * math.log10(gain), conductance / (2 * math.pi * miller)


def check_loops(values: dict, data: dict) -> list[tuple]:
    """Each operating point's loop gain and pole, transistors against the model; ModelError past the limits."""
    found = []
    for point, table in zip(data["points"], data["loops"]):
        gain, pole = loop_summary(table)
        model_gain, model_pole = model_loop(values, data, point)
        found.append((point["load"], point["code"], gain, model_gain, pole, model_pole))
        where = f"{data['cell']} at {point['load'] * 1e6:g} uA"
        if point["code"] is not None:
            where += f", code {point['code']}"
        if abs(model_gain - gain) > LOOP_GAIN_TOLERANCE:
            raise ModelError(f"{where}: the fitted model's loop gain is {model_gain:.2f} dB against {gain:.2f} dB")
        if abs(model_pole / pole - 1) > LOOP_POLE_TOLERANCE:
            raise ModelError(f"{where}: the fitted model's dominant pole is at {model_pole:.4g} Hz against "
                             f"{pole:.4g} Hz")
    return found


# the parameter file, the subcircuits around the modules and the fit's data

def dumps(fitted: dict[str, dict], sources: dict[str, str], command: str) -> str:
    lines = [f"# Verilog-A model parameters: generated by sibrailsizer ({command}), do not edit.",
             "# Fitted at tt_27 from operating points, sweeps and small-signal runs of the extracted netlists.", ""]
    for cell in CELLS:
        lines += [f"[{cell}]", f'netlist = "{sources[cell]}"']
        lines += [f"{name} = {value!r}" for name, value in fitted[cell].items()]
        lines.append("")
    return "\n".join(lines)


def load(path: Path = PARAMETERS) -> dict[str, dict]:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    found = {}
    for cell in CELLS:
        table = data.get(cell)
        if not isinstance(table, dict):
            raise ModelError(f"{path}: no [{cell}] table")
        values = {}
        for name, value in table.items():
            if name == "netlist":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{path}: {cell}.{name} is {value!r}, not a finite number")
            values[name] = float(value)
        found[cell] = values
    return found


def model_card(cell: str, values: dict, command: str) -> str:
    """The SPICE subcircuit with the cell's name and ports around one instance of its module."""
    ports = " ".join(PORTS[cell])
    lines = [f"* {cell} Verilog-A model: generated by sibrailsizer ({command}) from sibrailsizer/vamodel.toml, "
             "do not edit",
             f"* load {cell}.osdi first: pre_osdi in a .control block of the deck, or osdi in .spiceinit",
             f".model {cell}_model {MODULES[cell]}"]
    lines += [f"+ {name}={value:.10g}" for name, value in values.items()]
    lines += [f".subckt {cell} {ports}", f"nmodel {ports} {cell}_model", f".ends {cell}"]
    return "\n".join(lines) + "\n"


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.9g}")
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    return value


def read_data(path: Path) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(data, dict) or data.get("cell") not in CELLS:
        raise ModelError(f"{path}: not the fit data of sib_ldo or sib_ldo_trim")
    return data


def fit_all(netlists: Path, folder: Path, parameters: Path, models_folder: Path, cases: Path,
            command: str) -> str:
    """Measure both extracted netlists, fit both models, and write the parameters, the subcircuits and the fit's
    data as a test case; the loop check of each operating point, as text."""
    fitted, sources, lines = {}, {}, []
    cases.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        netlist = Path(netlists) / f"{cell}.spice"
        data = _rounded(gather(cell, netlist, Path(folder) / cell))
        data = {"generated": f"by sibrailsizer ({command}), do not edit", **data}
        (cases / f"fit_{cell}.json").write_text(json.dumps(data, indent=None) + "\n")
        fitted[cell] = fit(data)
        sources[cell] = f"{netlist} sha256 {data['sha256']}"
        for load_, code, gain, model_gain, pole, model_pole in check_loops(fitted[cell], data):
            where = f"{cell} at {load_ * 1e6:g} uA" + (f", code {code}" if code is not None else "")
            lines.append(f"{where}: loop gain {gain:.2f} dB, model {model_gain:.2f} dB; dominant pole "
                         f"{pole / 1e3:.3f} kHz, model {model_pole / 1e3:.3f} kHz")
    Path(parameters).write_text(dumps(fitted, sources, command))
    for cell in CELLS:
        (Path(models_folder) / f"{cell}.model.spice").write_text(model_card(cell, fitted[cell], command))
    return "\n".join(lines)


