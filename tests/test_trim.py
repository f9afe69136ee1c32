import dataclasses
import tomllib
from pathlib import Path

import pytest

from sibrailsizer import benches, kit, models, netlist, spice, trim
from sibrailsizer.design import DesignError, Trim, dumps, from_dict, load

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "designs" / "sib_ldo.toml"
START = ROOT / "designs" / "start.toml"
LIMITS = ROOT / "signoff" / "sib_ldo.limits.toml"


@pytest.fixture(scope="module")
def sized():
    return load(SIZED)


def deck_head(design, corner):
    return models.lines(corner.process, corner.res, corner.cap, corner.temp, design.kit)


# the design file's trim tables

@pytest.mark.parametrize("old, new, field", [
    ("resistance = 109113.5", "resistance = -109113.5", "trim.resistance"),
    ("resistance = 109113.5", "resistance = nan", "trim.resistance"),
    ("bottom_stripes = 4", "bottom_stripes = 4.5", "trim.bottom_stripes"),
    ("bottom_stripes = 4\n", "", "trim.bottom_stripes: missing"),
    ("bottom_stripes = 4", "bottom_stripes = 4\nsegments = 15", "trim.segments: unknown field"),
    ('device = "pfet_01v8_lvt"', 'device = "nfet_01v8"', "trim.switch.device"),
    ('device = "pfet_01v8_lvt"\nwidth = 4.0\nlength = 0.35', 'device = "pfet_01v8_lvt"\nwidth = 4.0\nlength = 0.3',
     "trim.switch.length"),
    ("[trim.c_ff]\ndevice = \"cap_mim_m3_1\"\nunits = 1\nwidth = 16.0",
     "[trim.c_ff]\ndevice = \"cap_mim_m3_1\"\nunits = 1\nwidth = -16.0", "trim.c_ff.width"),
    ("[trim.inverter_n]\ndevice = \"nfet_01v8\"\nwidth = 1.0", "[trim.inverter_n]\ndevice = \"nfet_01v8\"\nwidth = nan",
     "trim.inverter_n.width"),
    ("[trim.inverter_p]\n", "[trim.inverter_q]\n", "trim.inverter_q: unknown field"),
    ("[trim.c_ff]\ndevice = \"cap_mim_m3_1\"\nunits = 1\nwidth = 16.0\nlength = 16.0\n", "", "trim.c_ff: missing"),
])
def test_bad_trim_names_file_and_field(tmp_path, old, new, field):
    text = START.read_text()
    assert old in text
    path = tmp_path / "trim.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DesignError) as caught:
        load(path)
    assert str(path) in str(caught.value) and field in str(caught.value)


def test_trim_round_trips(sized):
    assert isinstance(sized.trim, Trim)
    assert from_dict(tomllib.loads(dumps(sized))) == sized


def test_string_total_is_the_sized_bleeder(sized):
    typical = kit.corner(LIMITS, "tt_27")
    assert trim.TYPICAL == typical
    assert sized.trim.resistance == pytest.approx(kit.resistance(sized.r_b, sized.kit, typical), abs=0.1)


# tap fractions

def test_fractions_give_equal_output_steps():
    assert trim.fraction(0) == 1.0 and trim.fraction(15) == pytest.approx(0.8)
    outputs = [trim.output(code) for code in range(trim.CODES)]
    assert [after - before for before, after in zip(outputs, outputs[1:])] == pytest.approx([0.02] * 15)

    # the top segment and the one next to code 15, as shares of R_S
    assert trim.fraction(0) - trim.fraction(1) == pytest.approx(0.0164, abs=5e-5)
    assert trim.fraction(14) - trim.fraction(15) == pytest.approx(0.0108, abs=5e-5)
    with pytest.raises(DesignError):
        trim.fraction(16)


def test_drawn_fractions_within_a_grid_step(sized):
    drawn = trim.string(sized).fractions(sized.kit, trim.TYPICAL)
    assert drawn == pytest.approx([trim.fraction(code) for code in range(trim.CODES)], rel=2e-4)


def test_tap_fractions_match_ngspice(sized, tmp_path):
    """The kit formula's fraction of every tap against an operating point of the bare string at tt_27."""
    drawn = trim.string(sized)
    instances = [item for item in netlist.trim_instances(sized) if item.group in ("RDAC_BOTTOM", "RDAC_SEGMENT")]
    assert len(instances) == trim.CODES - 1 + sized.trim.bottom_stripes
    taps = " ".join(f"v({netlist.tap(code).lower()})" for code in range(trim.CODES))
    deck = ["* trim string alone at tt_27, 1 V across it", *deck_head(sized, trim.TYPICAL), "vtop sense 0 1",
            *[item.line().replace("VSS", "0") for item in instances], ".control", "op", f"print {taps}", ".endc",
            ".end", ""]
    names = [f"v({netlist.tap(code).lower()})" for code in range(trim.CODES)]
    found = spice.run("\n".join(deck), tmp_path, names, "string")
    expected = drawn.fractions(sized.kit, trim.TYPICAL)
    for code, name in enumerate(names):
        assert found[name] == pytest.approx(expected[code], rel=1e-3), name


# the tree and the supply current on the schematic

def trim_deck(design, corner, folder, codes, load="0"):
    """One sib_ldo_trim for each code in one operating point, each with its own supply and load sources."""
    (folder / "sib_ldo_trim.spice").write_text(netlist.write(design, "designs/sib_ldo.toml", "sib_ldo_trim"))
    lines = [f"* sib_ldo_trim at codes {codes[0]} to {codes[-1]}", *deck_head(design, corner),
             ".include sib_ldo_trim.spice"]
    for code in codes:
        bits = [corner.vdd if code >> bit & 1 else 0.0 for bit in (3, 2, 1, 0)]
        lines += [f"xdut{code} vdd{code} vout{code} vout{code} " + " ".join(f"c{code}_{bit}" for bit in (3, 2, 1, 0))
                  + " 0 sib_ldo_trim", f"vsupply{code} vdd{code} 0 {corner.vdd:g}", f"iload{code} vout{code} 0 {load}"]
        lines += [f"vcode{code}_{bit} c{code}_{bit} 0 {level:g}" for bit, level in zip((3, 2, 1, 0), bits)]
    lines += [".control", "op"]
    lines += [f"let vout{code} = v(vout{code})" for code in codes]
    lines += [f"let supply{code} = -i(vsupply{code}) * 1e6" for code in codes]
    lines += ["print " + " ".join(f"vout{code} supply{code}" for code in codes), ".endc", ".end", ""]
    return "\n".join(lines), [f"{kind}{code}" for code in codes for kind in ("vout", "supply")]


def test_each_code_selects_its_own_tap(sized, tmp_path):
    codes = list(range(trim.CODES))
    deck, names = trim_deck(sized, trim.TYPICAL, tmp_path, codes)
    found = spice.run(deck, tmp_path, names, "codes")
    for code in codes:
        assert found[f"vout{code}"] == pytest.approx(found["vout0"] / trim.fraction(code), abs=3e-3), code


def test_supply_current_at_code_15_against_hand(sized, tmp_path):
    """sib_ldo's supply current without R_b, plus the string's 1.5 V / R_S, at ff_m40."""
    corner = kit.corner(LIMITS, "ff_m40")
    (tmp_path / "sib_ldo.spice").write_text(netlist.write(sized, "designs/sib_ldo.toml"))
    head = ["* sib_ldo dc at ff_m40", *deck_head(sized, corner), ".include sib_ldo.spice", ".param iload=0",
            f".param vdd={corner.vdd:g}"]
    plain = spice.run("\n".join([head[0], *head[1:], benches.harness("dc", "sib_ldo"), ".control",
                                 benches.measure("dc"), ".endc", ".end", ""]), tmp_path, ["vout", "iq_ua"], "plain")
    bleeder = plain["vout"] / kit.resistance(sized.r_b, sized.kit, corner) * 1e6
    drawn = trim.string(sized)
    segments, bottom = drawn.resistances(sized.kit, corner)
    deck, names = trim_deck(sized, corner, tmp_path, [15])
    found = spice.run(deck, tmp_path, names, "code15")
    string = found["vout15"] / (sum(segments) + bottom) * 1e6
    hand = plain["iq_ua"] - bleeder + string
    assert found["vout15"] == pytest.approx(1.5, abs=0.02)
    assert found["supply15"] == pytest.approx(hand, rel=0.03)


# the netlist

def test_trim_netlist_has_the_tree_and_no_bleeder(sized):
    found = netlist.trim_instances(sized)
    names = {item.name for item in found}
    assert not any(name.startswith("XRB") or name.startswith("RB_") for name in names)
    switches = {item.group for item in found if item.group.startswith("MSWITCH_")}
    assert len(switches) == 30
    per_level = [sum(1 for group in switches if group.startswith(f"MSWITCH_{bit}_")) for bit in range(4)]
    assert per_level == [16, 8, 4, 2]
    assert sum(1 for item in found if item.group.startswith("MINV_")) == 4 * 2 * 2

    # SENSE reaches VDD_1V2 only outside the cell
    for item in found:
        assert not {"SENSE", "VDD_1V2"} <= set(item.nets), item.name
    lpi = [item for item in found if "LPI" in item.nets]
    assert {item.group for item in lpi} == {"MPAIR_FB", "MSWITCH_3_0", "MSWITCH_3_1", "CFF"}


def test_code_15_path_through_the_tree(sized):
    """Following the switches whose gates are low at code 15 from LPI leads to the tap of code 15."""
    found = netlist.trim_instances(sized)
    low = {f"CODE{bit}_B" for bit in range(4)}
    net = "LPI"
    for _ in range(4):
        step = [item for item in found if item.group.startswith("MSWITCH_") and item.nets[0] == net
                and item.nets[1] in low]
        assert len({item.nets[2] for item in step}) == 1
        net = step[0].nets[2]
    assert net == netlist.tap(15)
