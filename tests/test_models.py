import pytest

from sibrailsizer import kit, models
from sibrailsizer.design import DesignError
from sibrailsizer.spice import run


def deck(corner, body, control):
    lines = ["* passive check", *models.lines(corner.process, corner.res, corner.cap, corner.temp), *body,
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines)


def test_corner_lines_move_resistor_and_capacitor(tmp_path, start):
    # ss_125 takes the high passive files, which the library's own ss section leaves out
    corner = kit.corner("signoff/sib_ldo.limits.toml", "ss_125")
    resistor = start.r_b
    capacitor = start.c_out
    nets = ["top"] + [f"n{index}" for index in range(1, resistor.stripes)] + ["0"]
    body = ["vr top 0 1", *[f"xr{index} {nets[index]} {nets[index + 1]} 0 sky130_fd_pr__res_high_po_0p35 "
                            f"l={resistor.length}" for index in range(resistor.stripes)],
            "vc ctop 0 dc 0 ac 1",
            *[f"xc{index} ctop 0 sky130_fd_pr__cap_mim_m3_1 w={capacitor.width} l={capacitor.length}"
              for index in range(capacitor.units)]]
    control = ["op", "let r_ohm = -1 / i(vr)", "print r_ohm", "ac lin 1 1e6 1e6",
               "let c_farad = -imag(i(vc)) / (2 * pi * 1e6)", "print c_farad"]
    figures = run(deck(corner, body, control), tmp_path, ["r_ohm", "c_farad"])
    assert figures["r_ohm"] == pytest.approx(kit.resistance(resistor, "sky130A", corner), rel=0.01)
    assert figures["c_farad"] == pytest.approx(kit.capacitance(capacitor, "sky130A", corner), rel=0.01)
    assert kit.resistance(resistor, "sky130A", corner) > 1.1 * kit.resistance(
        resistor, "sky130A", kit.corner("signoff/sib_ldo.limits.toml", "tt_125"))


def test_mixed_passives_are_refused():
    with pytest.raises(DesignError):
        models.lines("tt", "typical", "high", 27)


def test_unknown_process_is_refused():
    with pytest.raises(DesignError):
        models.lines("nokit", "typical", "typical", 27)
