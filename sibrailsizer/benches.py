"""Testbenches of sib_ldo and sib_ldo_trim, rendered from jinja2 templates as a harness and its measurement lines."""

from __future__ import annotations

from pathlib import Path

import jinja2

TITLES = {
    "dc": "sib_ldo dc operating point, output voltage and quiescent current",
    "lstb": "sib_ldo loop stability with Tian's probe between VDD_1V2 and LPI",
    "load_step": "sib_ldo load step from 0 to 200 uA and back with 100 ns edges",
    "line_step": "sib_ldo line step from vdd to vdd - 0.1 V with a 100 ns edge",
    "noise": "sib_ldo output noise from 100 Hz to 100 kHz",
    "psrr": "sib_ldo supply rejection with 1 V ac on VDD_1V8",
    "startup": "sib_ldo start-up with the supply ramped from 0 V in 10 us",
    "trim_dc": "sib_ldo_trim dc operating point at one code, output voltage and quiescent current",
    "trim_lstb": "sib_ldo_trim loop stability with Tian's probe between VDD_1V2 and SENSE",
    "trim_noise": "sib_ldo_trim output noise from 100 Hz to 100 kHz at one code",
    "trim_linearity": "sib_ldo_trim output at all 16 codes, monotonicity and DNL",
    "trim_load_step": "sib_ldo_trim load step from 0 to 200 uA and back with 100 ns edges at one code",
    "trim_line_step": "sib_ldo_trim line step from vdd to vdd - 0.1 V with a 100 ns edge at one code",
    "trim_code_step": "sib_ldo_trim code change from code_from to code_to with 10 ns edges at a fixed load",
}

# benches that run outside signoff (make trim-steps), so the build does not write them to benches/
OUTSIDE = ("trim_code_step",)

# trim benches that reuse another bench's measurement lines
MEASURES = {"trim_dc": "dc", "trim_lstb": "lstb", "trim_noise": "noise", "trim_load_step": "load_step",
            "trim_line_step": "line_step"}

# measurement settings shared by the benches and their cases
SETTINGS = {
    "lstb": {"points": 40, "start": 1, "stop": "1e9", "node": "lpi"},
    "trim_lstb": {"points": 40, "start": 1, "stop": "1e9", "node": "sense"},
    "trim_linearity": {"codes": 16},
    "load_step": {"edge": 100e-9, "load": 200e-6, "rise_at": 20e-6, "fall_at": 70e-6, "stop": 120e-6, "step": 10e-9},
    "line_step": {"edge": 100e-9, "drop": 0.1, "edge_at": 2e-6, "window": 20e-6, "step": "5n", "ring_from": 15e-6},
    "noise": {"points": 50, "start": 100, "stop": "100e3"},
    "psrr": {"points": 20, "start": 1, "stop": "1e9", "at": "1e6"},
    "startup": {"ramp": "10u", "stop": 100e-6, "step": "10n", "band": 0.03},
    # the code edge at edge_at, the final value the mean of the last tail, settled within band of the change for the
    # last hold at least, and a change of at least least volts
    "trim_code_step": {"edge": 10e-9, "edge_at": 0.5e-6, "stop": 8.5e-6, "step": 0.25e-9, "tail": 1e-6,
                       "hold": 4e-6, "band": 0.01, "least": 1e-3},
}
SETTINGS["trim_load_step"] = SETTINGS["load_step"]
SETTINGS["trim_line_step"] = SETTINGS["line_step"]

FOLDER = Path(__file__).parent / "templates"
ENVIRONMENT = jinja2.Environment(loader=jinja2.FileSystemLoader(str(FOLDER)), undefined=jinja2.StrictUndefined,
                                 keep_trailing_newline=True)


def harness(name: str, cell: str = "sib_ldo") -> str:
    return ENVIRONMENT.get_template(f"harness/{name}.sp.j2").render(cell=cell, **SETTINGS.get(name, {})).rstrip()


def measure(name: str, session: bool = False) -> str:
    """The bench's measurement lines, or with session set the sessions' own where they have a quicker version."""
    template = MEASURES.get(name, name)
    settings = SETTINGS.get(name, SETTINGS.get(template, {}))
    folder = "measure"
    if session and (FOLDER / "session" / f"{template}.sp.j2").exists():
        folder = "session"
    return ENVIRONMENT.get_template(f"{folder}/{template}.sp.j2").render(**settings).rstrip()


def cell_of(name: str, cell: str = "sib_ldo") -> str:
    """The cell a bench holds: the trim benches hold the trim cell."""
    return f"{cell}_trim" if name.startswith("trim_") else cell


def render(name: str, cell: str = "sib_ldo", circuit: str | None = None, title: str | None = None,
           session: bool = False) -> str:
    """A whole deck: the bench's own harness around the cell, or the given circuit in its place."""
    return ENVIRONMENT.get_template("bench.sp.j2").render(
        title=title or TITLES[name],
        harness=circuit.rstrip() if circuit is not None else harness(name, cell_of(name, cell)),
        measure=measure(name, session))


def assemble(name: str, header: list[str], cell: str = "sib_ldo") -> str:
    """The bench's deck with the given lines (models, parameters, netlist) after its title."""
    title, rest = render(name, cell).split("\n", 1)
    return "\n".join([title, *header, rest])


def write(folder: Path, cell: str = "sib_ldo", trim: bool = True) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in TITLES:
        if name in OUTSIDE or (name.startswith("trim_") and not trim):
            continue
        path = folder / f"{name}.sp"
        path.write_text(render(name, cell))
        written.append(path)
    return written
