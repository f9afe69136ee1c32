"""Command line of sibrailsizer."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import design as design_module
from . import benches, layout, lef, netlist, session, spec, spice


def build(source: str, out: Path) -> None:
    design = design_module.load(source)
    for folder in ("cells", "gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "cells" / f"{design.name}.spice").write_text(netlist.write(design, source))
    (out / "cells" / f"{design.name}.param.spice").write_text(netlist.write_parametric(design, source))
    drawn = layout.write(design, str(out / "gds" / f"{design.name}.gds"))
    (out / "lef" / f"{design.name}.lef").write_text(lef.write(design, drawn, source))
    benches.write(out / "benches", design.name)


def size_design(arguments, argv) -> None:
    from . import kit, size, sim
    design = design_module.load(arguments.design)
    corners = kit.corners(arguments.limits)
    if arguments.corners:
        corners = [kit.corner(arguments.limits, name) for name in arguments.corners.split(",")]
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    settings = size.Settings(Path(arguments.limits), Path(arguments.bounds), corners, arguments.generations,
                             arguments.population, min(arguments.workers or sim.cores(), len(corners)), out,
                             arguments.seed)
    search, handed = size.run(design, settings, progress=lambda text: print(text, file=sys.stderr, flush=True))
    try:
        command = "python -m sibrailsizer " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(arguments.candidates or out / "candidates.toml").write_text(size.candidates_text(search, handed, command))
        errors = size.model_errors(search, design)
        text = size.report(search, handed, errors, command)
    finally:
        search.pool.close()
    Path(arguments.report).write_text(text)
    print(text)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="sibrailsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write netlist, GDS and LEF of a design")
    command.add_argument("design")
    command.add_argument("--out", default="build")
    command = commands.add_parser("crossings", help="dc, lstb and load_step at the two crossings of the corners")
    command.add_argument("--netlist", default="build/extracted/sib_ldo.spice")
    command.add_argument("--out", default="build/crossings")
    command.add_argument("--report", default="doc/crossings.rst")
    command = commands.add_parser("predict", help="hand figures, loop margins and load-step estimate of a design")
    command.add_argument("design")
    command.add_argument("--corners", default="", help="comma-separated corner names, all seven by default")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--out", default="build/predict")
    command.add_argument("--report", default="")
    command.add_argument("--original", action="store_true", help="print the notes' measured margins beside")
    command = commands.add_parser("sim", help="every bench at every corner on the schematic, through the sessions")
    command.add_argument("design")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--out", default="build/sim")
    command.add_argument("--report", default="doc/corners.rst")
    command.add_argument("--workers", type=int, default=0, help="sessions at once, one for each core by default")
    command = commands.add_parser("bench", help="sessions against one ngspice process for each analysis")
    command.add_argument("design")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--out", default="build/bench")
    command.add_argument("--candidates", type=int, default=20)
    command.add_argument("--corners", default="tt_27,ss_125")
    command.add_argument("--workers", type=int, default=0, help="runs at once, one for each core by default")
    command = commands.add_parser("size", help="first stage of the sizer: differential evolution on the model")
    command.add_argument("design")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--bounds", default="designs/bounds.toml")
    command.add_argument("--corners", default="", help="comma-separated corner names, all seven by default")
    command.add_argument("--population", type=int, default=40)
    command.add_argument("--generations", type=int, default=12)
    command.add_argument("--workers", type=int, default=0, help="worker processes, one for each core by default")
    command.add_argument("--seed", type=int, default=7)
    command.add_argument("--out", default="build/size")
    command.add_argument("--report", default="doc/sizing.rst")
    command.add_argument("--candidates", default="", help="where the best candidates go, OUT/candidates.toml by default")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments.design, Path(arguments.out))
        elif arguments.command == "predict":
            from . import kit, predict
            design = design_module.load(arguments.design)
            corners = kit.corners(arguments.limits)
            if arguments.corners:
                names = arguments.corners.split(",")
                corners = [kit.corner(arguments.limits, name) for name in names]
            command = "python -m sibrailsizer " + " ".join(argv if argv is not None else sys.argv[1:])
            text = predict.report(design, arguments.design, corners, Path(arguments.out), command.strip(),
                                  arguments.original)
            if arguments.report:
                Path(arguments.report).write_text(text)
            print(text)
        elif arguments.command == "sim":
            from . import kit, sim, spec
            design = design_module.load(arguments.design)
            rows = spec.rows(arguments.limits)
            figures = sim.run(design, kit.corners(arguments.limits), Path(arguments.out), arguments.workers or None)
            sim.save(figures, Path(arguments.out) / "figures.json")
            text = sim.report(arguments.design, rows, figures, "make sim")
            Path(arguments.report).write_text(text)
            print(text)
        elif arguments.command == "size":
            size_design(arguments, argv)
        elif arguments.command == "bench":
            from . import benchmark, kit
            design = design_module.load(arguments.design)
            corners = [kit.corner(arguments.limits, name) for name in arguments.corners.split(",")]
            print(benchmark.run(design, corners, arguments.candidates, Path(arguments.out),
                                arguments.workers or None))
        else:
            from . import crossings
            rows = crossings.run(Path(arguments.netlist), Path(arguments.out))
            text = crossings.report(rows, "make crossings")
            Path(arguments.report).write_text(text)
            print(text)
    except (design_module.DesignError, spice.SpiceError, session.SessionError, spec.SpecError,
            ValueError) as error:
        print(f"sibrailsizer: {error}", file=sys.stderr)
        return 1
    return 0
