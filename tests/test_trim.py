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
    ("resistance = 109114.0", "resistance = -109114.0", "trim.resistance"),
    ("resistance = 109114.0", "resistance = nan", "trim.resistance"),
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


def test_drawn_string_has_the_sized_total(sized):
    """R_S is a size of its own; the drawn stripes give it at tt_27 within what the 5 nm grid allows."""
    typical = kit.corner(LIMITS, "tt_27")
    assert trim.TYPICAL == typical
    segments, bottom = trim.string(sized).resistances(sized.kit, typical)
    assert sum(segments) + bottom == pytest.approx(sized.trim.resistance, rel=2e-4)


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


# the loop network and the noise model of sib_ldo_trim against its own benches

CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125")


@pytest.fixture(scope="module")
def trim_points(sized, tmp_path_factory):
    """Every corner's sweep of sib_ldo_trim and its trim_lstb figures at both codes and loads, from sessions."""
    from sibrailsizer import session
    folder = tmp_path_factory.mktemp("trim_sessions")
    found = {}
    for name in CORNERS:
        corner = kit.corner(LIMITS, name)
        running = session.Session(sized, corner, folder / name, names=("trim_lstb",), cell="sib_ldo_trim")
        try:
            for point in running.sweep(sized):
                load = "0" if point.iload == 0 else "200u"
                found[(name, point.code, load)] = (point, running.run(sized, "trim_lstb", load, point.code)["pm_deg"])
        finally:
            running.close()
    return found


def test_trim_loop_network_against_trim_lstb_at_28_points(sized, trim_points):
    from sibrailsizer import equations
    hertz = equations.frequencies()
    assert len(trim_points) == 28
    for (name, code, load), (point, measured) in trim_points.items():
        corner = kit.corner(LIMITS, name)
        model = equations.margins(hertz, equations.trim_loop_gain(sized, point, corner, hertz)).pm_deg
        assert model == pytest.approx(measured, abs=1.0), (name, code, load)


def test_trim_noise_model_against_trim_noise_at_code_15(sized, tmp_path):
    from sibrailsizer import equations
    corner = kit.corner(LIMITS, "ss_125")
    head = [*deck_head(sized, corner), ".param iload=0", f".param vdd={corner.vdd:g}"]
    found = {}
    for name, cell, code in (("noise", "sib_ldo", None), ("trim_noise", "sib_ldo_trim", 15)):
        (tmp_path / f"{cell}.spice").write_text(netlist.write(sized, "designs/sib_ldo.toml", cell))
        lines = [f"* {name} at ss_125", *head, *([f".param code={code}"] if code is not None else []),
                 f".include {cell}.spice", benches.harness(name, cell), ".control", benches.measure(name), ".endc",
                 ".end", ""]
        found[name] = spice.run("\n".join(lines), tmp_path, ["vn_uv"], name)["vn_uv"]
    point = equations.trim_operating_point(sized, corner, 0.0, 15, tmp_path / "op")
    model = equations.trim_noise(sized, point, corner, 15, found["noise"])

    # the string and the switches add a tenth of the amplifier's noise, so a model without them would miss
    assert model == pytest.approx(found["trim_noise"], rel=0.10)
    assert found["noise"] / trim.fraction(15) < 0.99 * found["trim_noise"]
    assert 15e3 < equations.lpi_resistance(sized, point, corner, 15) < 40e3


# the sessions' sweep against one op run for each point

# The trim cell's nested sweep converges to within ngspice's default tolerances of a single op, which left up to
# 47 uV between the two at code 15 on the sized design, so it is held to 0.1 mV and the printed digits are a
# listed miss.
@pytest.mark.parametrize("cell, volts", [
    ("sib_ldo", 1e-5),
    ("sib_ldo_trim", 1e-4),
    pytest.param("sib_ldo_trim", 1e-5, marks=pytest.mark.xfail(strict=False, raises=AssertionError, reason=(
        "listed miss: sib_ldo_trim's sweep differs from single op runs by up to 47 uV, past the printed digits"))),
])
def test_sweep_points_against_single_op_runs(sized, tmp_path, cell, volts):
    from sibrailsizer import equations, session
    corner = kit.corner(LIMITS, "ss_m40")
    running = session.Session(sized, corner, tmp_path / "session", names=(), cell=cell)
    try:
        points = running.sweep(sized)
    finally:
        running.close()
    assert len(points) == (2 if cell == "sib_ldo" else 4)
    for point in points:
        if cell == "sib_ldo":
            single = equations.operating_point(sized, corner, point.iload, tmp_path / "single")
        else:
            single = equations.trim_operating_point(sized, corner, point.iload, point.code, tmp_path / "single")
        for node, value in single.nodes.items():
            assert point.nodes[node] == pytest.approx(value, abs=volts), node
        assert point.supply_ua == pytest.approx(single.supply_ua, abs=1e-3)

        # every parameter that matters at the group's scale, as close as the nodes let it be
        for group, values in single.devices.items():
            scale = max(abs(value) for value in values.values())
            for parameter, value in values.items():
                if abs(value) > 1e-6 * scale:
                    assert point.devices[group][parameter] == pytest.approx(value, rel=20 * volts), (group, parameter)


def test_sweep_of_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_text("Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\ti(i-sweep)\tcurrent\n\t1\tv(vout)\tvoltage\nValues:\n 0\t0\n\t1.2\n 1\t2e-4\n")
    with pytest.raises(spice.SpiceError, match="words of values"):
        spice.read_raw(path)
    path.write_text(path.read_text() + "\tnan\n")
    with pytest.raises(spice.SpiceError, match="nan"):
        spice.read_raw(path)
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "absent.raw")
