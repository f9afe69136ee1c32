"""Command line of sibrailsizer."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import design as design_module
from . import benches, layout, lef, netlist, session, spec, spice, xschem


def command_line(arguments) -> str:
    return "python -m sibrailsizer " + " ".join(arguments.argv)


def build(source: str, out: Path) -> None:
    design = design_module.load(source)
    for folder in ("cells", "gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for cell in netlist.cells(design):
        (out / "cells" / f"{cell}.spice").write_text(netlist.write(design, source, cell))
        (out / "cells" / f"{cell}.param.spice").write_text(netlist.write_parametric(design, source, cell))
        drawn = layout.write(design, str(out / "gds" / f"{cell}.gds"), cell)
        (out / "lef" / f"{cell}.lef").write_text(lef.write(design, drawn, source, cell))
    benches.write(out / "benches", design.name, trim=design.trim is not None)
    xschem.write(design, source, out / "xschem")


def run_build(arguments) -> int:
    build(arguments.design, Path(arguments.out))
    return 0


def run_predict(arguments) -> int:
    from . import kit, predict
    design = design_module.load(arguments.design)
    corners = kit.corners(arguments.limits)
    if arguments.corners:
        corners = [kit.corner(arguments.limits, name) for name in arguments.corners.split(",")]
    text = predict.report(design, arguments.design, corners, Path(arguments.out), command_line(arguments).strip(),
                          arguments.original)
    if arguments.report:
        Path(arguments.report).write_text(text)
    print(text)
    return 0


def run_sim(arguments) -> int:
    from . import kit, sim
    design = design_module.load(arguments.design)
    rows = spec.rows(arguments.limits)
    figures = sim.run(design, kit.corners(arguments.limits), Path(arguments.out), arguments.workers or None)
    sim.save(figures, Path(arguments.out) / "figures.json")
    text = sim.report(arguments.design, rows, figures, "make sim")
    Path(arguments.report).write_text(text)
    print(text)
    return 0


def run_bench(arguments) -> int:
    from . import benchmark, kit
    design = design_module.load(arguments.design)
    corners = [kit.corner(arguments.limits, name) for name in arguments.corners.split(",")]
    print(benchmark.run(design, corners, arguments.candidates, Path(arguments.out), arguments.workers or None))
    print(benchmark.first_stage(design, kit.corners(arguments.limits), arguments.first_stage,
                                Path(arguments.out) / "first_stage"))
    return 0


def run_parasitics(arguments) -> int:
    from . import parasitics
    nets = parasitics.nets_of(arguments.cell)
    fresh = parasitics.estimate(parasitics.couplings(arguments.netlist), nets, parasitics.coupling_of(arguments.cell))
    if not arguments.check:
        text = parasitics.dumps(fresh, arguments.netlist, "make parasitics")
        Path(arguments.estimate).write_text(text)
        print(text)
        return 0
    stale = parasitics.differences(parasitics.load(arguments.estimate, nets), fresh)
    for line in stale:
        print(f"sibrailsizer: stale estimate {arguments.estimate}: {line}", file=sys.stderr)
    if stale:
        return 1
    print(f"{arguments.estimate} matches {arguments.netlist} within 10% or 5 fF, and 10% or 1 Ohm in series")
    return 0


def run_trace(arguments) -> int:
    from . import kit, parasitics, trace
    design = design_module.load(arguments.design)
    estimate = parasitics.load(arguments.estimate, parasitics.nets_of(arguments.cell))
    code = None if arguments.code < 0 else arguments.code
    point = trace.Point(kit.corner(arguments.limits, arguments.corner), arguments.load, code)
    coupling = None if arguments.coupling is None else arguments.coupling * 1e-15
    figures = trace.run(design, arguments.cell, Path(arguments.netlist), estimate, point, Path(arguments.out), coupling)
    kept = None
    if arguments.groups:
        kept = trace.run_groups(arguments.cell, Path(arguments.netlist), point, Path(arguments.out), coupling)
    print(trace.report(figures, Path(arguments.netlist), estimate, arguments.cell, kept), end="")
    return 0


def run_extracted(arguments) -> int:
    from . import extracted, kit, sim
    design = design_module.load(arguments.design)
    estimated, found = extracted.run(design, kit.corners(arguments.limits), Path(arguments.netlist),
                                     Path(arguments.parasitics), Path(arguments.out), arguments.workers or sim.cores())
    text = extracted.report(arguments.design, spec.rows(arguments.limits), estimated, found, "make extracted")
    Path(arguments.report).write_text(text)
    print(text)
    return 0


def run_check_layout(arguments) -> int:
    from . import structure
    problems, text = structure.check(arguments.gds, arguments.cell, arguments.string)
    print(text)
    return 1 if problems else 0


def run_refine_case(arguments) -> int:
    from . import refine
    Path(arguments.result).write_text(refine.short_case(Path(arguments.out), "make refine-case"))
    return 0


def run_mc(arguments) -> int:
    from . import montecarlo, sim
    design = design_module.load(arguments.design)
    found = montecarlo.study(design, Path(arguments.limits), arguments.samples, Path(arguments.out),
                             arguments.workers or sim.cores())
    values = Path(arguments.signoff_values)
    signoff = ({name: montecarlo.signoff_values(values, name) for name in montecarlo.SIGNOFF_ROWS}
               if values.is_file() else None)
    run = f"``signoff run signoff/sib_ldo.toml`` on {arguments.signoff_run}" if arguments.signoff_run else None
    text = montecarlo.report(arguments.design, found, command_line(arguments), Path(arguments.report).parent, signoff,
                             *([run] if run else []))
    Path(arguments.report).write_text(text)
    print(text)
    return 0


def run_size(arguments) -> int:
    from . import kit, refine, sim, size
    design = design_module.load(arguments.design)
    corners = kit.corners(arguments.limits)
    if arguments.corners:
        corners = [kit.corner(arguments.limits, name) for name in arguments.corners.split(",")]
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    crossings = size.CROSSINGS if arguments.crossings else ()
    settings = size.Settings(Path(arguments.limits), Path(arguments.bounds), corners, arguments.generations,
                             arguments.population,
                             min(arguments.workers or sim.cores(), len(corners) + len(crossings)), out,
                             arguments.seed, Path(arguments.parasitics) if arguments.parasitics else None,
                             Path(arguments.trim_parasitics) if arguments.trim_parasitics else None,
                             tuple(design_module.load(path) for path in arguments.also), crossings)
    progress = lambda line: print(line, file=sys.stderr, flush=True)
    command = command_line(arguments)

    # first stage
    search, handed = size.run(design, settings, progress=progress)
    try:
        Path(arguments.candidates or out / "candidates.toml").write_text(size.candidates_text(search, handed, command))
        text = size.report(search, handed, size.model_errors(search, design), command)

        # second stage, in the same sessions
        if arguments.refine:
            refiner, best_score, best = refine.refine(design, handed[0][1], search.variables, search.rows, corners,
                                                      Path(arguments.limits), search.pool, arguments.refine, progress)
            first_score = refiner.value(refiner.evaluate(handed[0][1]))
            text += "\n" + "\n".join(refine.report(refiner, best_score, best, first_score, command))
            if arguments.sized:
                Path(arguments.sized).write_text(
                    f"# The sized design: generated by sibrailsizer ({command}) from {arguments.design}, "
                    f"do not edit\n" + design_module.dumps(best))
    finally:
        search.pool.close()
    Path(arguments.report).write_text(text)
    print(text)
    return 0


def run_crossings(arguments) -> int:
    from . import crossings
    results = crossings.run(Path(arguments.netlist), Path(arguments.trim_netlist), Path(arguments.out),
                            Path(arguments.limits))
    text = crossings.report(results, "make crossings")
    Path(arguments.report).write_text(text)
    print(text)
    return 0


def run_application(arguments) -> int:
    from . import application, sim
    study = application.run(Path(arguments.folder), Path(arguments.limits), Path(arguments.design),
                            Path(arguments.parasitics), Path(arguments.work), arguments.workers or sim.cores())
    failed = application.failed(study)
    for check in failed:
        print(f"sibrailsizer: {check.name} at {check.point}: {check.figure} {check.value:.6g} {check.unit} against "
              f"{check.other:.6g} from {check.against}, {check.difference:+.3g} past {check.allowed:.3g} allowed",
              file=sys.stderr)
    if failed:
        return 1
    application.plot(study, Path(arguments.out))
    text = application.fragment(study, command_line(arguments), Path(arguments.out))
    (Path(arguments.out) / "application.md").write_text(text)
    print(text)
    return 0


def run_trim_steps(arguments) -> int:
    from . import sim, trimsteps
    netlist = Path(arguments.netlist)

    # the commit is settled before the runs, so that a netlist of another design fails at once
    found = trimsteps.source(netlist)
    study = trimsteps.run(netlist, Path(arguments.out), arguments.workers or sim.cores(), Path(arguments.limits))
    for check in study.failed():
        print(f"sibrailsizer: half step at {check.point}: {check.figure} {check.value:.6g} against {check.other:.6g}, "
              f"{check.difference:+.3g} past {check.allowed:g} allowed", file=sys.stderr)
    if study.failed():
        return 1
    command = command_line(arguments)
    text = trimsteps.report(study, found, command)
    Path(arguments.report).write_text(text)
    Path(arguments.fragment).write_text(trimsteps.fragment(study, found, command))
    print(text)
    return 0


def run_va(arguments) -> int:
    from . import vacompare, vafit
    signoff = Path(arguments.signoff)
    if arguments.action == "fit":
        print(vafit.fit_all(Path(arguments.netlists or signoff / "netlists"), Path(arguments.out) / "fit",
                            Path(arguments.parameters), Path(arguments.models), Path(arguments.cases),
                            command_line(arguments)))
        return 0
    if arguments.action == "speed":
        transistors, model = vacompare.speed(signoff, Path(arguments.benches), Path(arguments.models),
                                             Path(arguments.osdi), Path(arguments.out) / "speed")
        print(f"load_step at tt_27: {transistors:.2f} s of CPU on the extracted transistors of {signoff}, "
              f"{model:.3f} s on the model (mean of {vacompare.MODEL_REPEATS} runs), {transistors / model:.0f}x")
        return 0
    results = vacompare.compare(signoff, Path(arguments.limits), Path(arguments.benches), Path(arguments.models),
                                Path(arguments.osdi), Path(arguments.out) / "compare")
    text = vacompare.report(results, vacompare.run_name(signoff), vacompare.fitted_sources(Path(arguments.parameters)),
                            command_line(arguments))
    Path(arguments.report).write_text(text)
    print(text)
    return 0 if all(result.status == "met" for result in results) else 1


def run_datasheet(arguments) -> int:
    from . import datasheet
    datasheet.write(arguments.folder, arguments.out, arguments.pictures, arguments.application, arguments.limits,
                    arguments.gds, trim_steps=arguments.trim_steps)
    print(f"{arguments.out} written from {arguments.folder}")
    return 0


def run_datasheet_check(arguments) -> int:
    from . import datasheet
    problems = datasheet.check(arguments.folder, arguments.datasheet, arguments.limits)
    for line in datasheet.unchecked(arguments.datasheet):
        print(f"sibrailsizer: {arguments.datasheet}: {line}")
    for line in problems:
        print(f"sibrailsizer: {arguments.datasheet}: {line}", file=sys.stderr)
    if problems:
        return 1
    print(f"{arguments.datasheet} has the figures of {arguments.folder} at its printed precision")
    return 0


def run_psrr(arguments) -> int:
    from . import kit, psrr
    design = design_module.load(arguments.design)
    out = Path(arguments.out)
    command = command_line(arguments)
    if arguments.action == "split":
        splits = psrr.design_split(design, Path(arguments.netlist), Path(arguments.limits), out / "split",
                                   arguments.workers)
        corners = kit.corners(arguments.limits)
        text = psrr.split_report(splits, arguments.netlist, command, psrr.bound(design, corners),
                                 psrr.hand_table(design, corners))
        problems = [line for split in splits for line in split.problems()]
    else:
        progress = lambda line: print(line, file=sys.stderr, flush=True)
        study = psrr.emulation_study(design, Path(arguments.netlist), Path(arguments.trim_netlist),
                                     Path(arguments.limits), out / "emulate", arguments.workers, progress,
                                     Path(arguments.signoff) if arguments.signoff else None)
        text = psrr.emulation_report(study, arguments.netlist, arguments.trim_netlist, command)
        problems = study.problems
    Path(arguments.report or out / f"{arguments.action}.rst").write_text(text)
    print(text)
    return 1 if problems else 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="sibrailsizer")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="write netlist, GDS and LEF of a design")
    command.add_argument("design")
    command.add_argument("--out", default="build")
    command.set_defaults(run=run_build)

    command = commands.add_parser("crossings", help="dc, lstb and load_step of sib_ldo and sib_ldo_trim at "
                                  "the two crossings of the corners")
    command.add_argument("--netlist", default="build/extracted/sib_ldo.spice")
    command.add_argument("--trim-netlist", default="build/extracted/sib_ldo_trim.spice")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--out", default="build/crossings")
    command.add_argument("--report", default="doc/crossings.rst")
    command.set_defaults(run=run_crossings)

    command = commands.add_parser("application", help="the datasheet's external capacitance, fast load edges and "
                                  "plots on the extracted netlists of a signoff run")
    command.add_argument("--run", dest="folder", required=True, help="the folder of the signoff run")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--design", default="designs/sib_ldo.toml", help="the design the run judged")
    command.add_argument("--parasitics", default="designs/sib_ldo.parasitics.toml")
    command.add_argument("--out", default="doc/datasheet")
    command.add_argument("--work", default="build/application")
    command.add_argument("--workers", type=int, default=0, help="ngspice runs at once, one for each core by default")
    command.set_defaults(run=run_application)

    command = commands.add_parser("trim-steps", help="sib_ldo_trim's code changed under load on an extracted netlist")
    command.add_argument("--netlist", default="build/signoff/sib_ldo/netlists/sib_ldo_trim.spice",
                         help="signoff's extraction of sib_ldo_trim, from signoff run or signoff extract")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--out", default="build/trim_steps")
    command.add_argument("--report", default="doc/trim_steps.rst")
    command.add_argument("--fragment", default="doc/datasheet/trim_steps.md", help="the datasheet's part")
    command.add_argument("--workers", type=int, default=0, help="ngspice runs at once, one for each core by default")
    command.set_defaults(run=run_trim_steps)

    command = commands.add_parser("predict", help="hand figures, loop margins and load-step estimate of a design")
    command.add_argument("design")
    command.add_argument("--corners", default="", help="comma-separated corner names, all seven by default")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--out", default="build/predict")
    command.add_argument("--report", default="")
    command.add_argument("--original", action="store_true", help="print the notes' measured margins beside")
    command.set_defaults(run=run_predict)

    command = commands.add_parser("sim", help="every bench at every corner on the schematic, through the sessions")
    command.add_argument("design")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--out", default="build/sim")
    command.add_argument("--report", default="doc/corners.rst")
    command.add_argument("--workers", type=int, default=0, help="sessions at once, one for each core by default")
    command.set_defaults(run=run_sim)

    command = commands.add_parser("bench", help="sessions against one ngspice process for each analysis")
    command.add_argument("design")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--out", default="build/bench")
    command.add_argument("--candidates", type=int, default=20)
    command.add_argument("--corners", default="tt_27,ss_125")
    command.add_argument("--workers", type=int, default=0, help="runs at once, one for each core by default")
    command.add_argument("--first-stage", type=int, default=6,
                         help="candidates of the first stage's cost at all seven corners, the first not counted")
    command.set_defaults(run=run_bench)

    command = commands.add_parser("parasitics", help="sum the extracted capacitance of a cell's inner nets")
    command.add_argument("--netlist", default="build/extracted/sib_ldo.spice")
    command.add_argument("--estimate", default="designs/sib_ldo.parasitics.toml")
    command.add_argument("--cell", default="sib_ldo", help="the cell whose nets the estimate holds")
    command.add_argument("--check", action="store_true", help="compare with the committed estimate, write nothing")
    command.set_defaults(run=run_parasitics)

    command = commands.add_parser("trace", help="the loop bench on the extraction, on it without wiring resistance "
                                  "and with the estimate's lumping, and on the schematic with the estimate")
    command.add_argument("design")
    command.add_argument("--cell", default="sib_ldo_trim")
    command.add_argument("--netlist", default="build/extracted/sib_ldo_trim.spice")
    command.add_argument("--estimate", default="designs/sib_ldo_trim.parasitics.toml")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--corner", default="ff_125")
    command.add_argument("--load", default="0")
    command.add_argument("--code", type=int, default=15, help="the trim code, or -1 for sib_ldo's lstb")
    command.add_argument("--coupling", type=float, default=None,
                         help="the least coupling in fF that the lumped variant keeps, the cell's own by default")
    command.add_argument("--groups", action="store_true",
                         help="the lumped variant again with each group of lumped couplings kept in turn")
    command.add_argument("--out", default="build/trace")
    command.set_defaults(run=run_trace)

    command = commands.add_parser("extracted", help="every bench with the estimate and on the extracted netlist")
    command.add_argument("design")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--netlist", default="build/extracted/sib_ldo.spice")
    command.add_argument("--parasitics", default="designs/sib_ldo.parasitics.toml")
    command.add_argument("--out", default="build/extracted_check")
    command.add_argument("--report", default="doc/extracted.rst")
    command.add_argument("--workers", type=int, default=0)
    command.set_defaults(run=run_extracted)

    command = commands.add_parser("check-layout", help="p-tap rings around the NMOS and dummies of the resistor arrays")
    command.add_argument("gds")
    command.add_argument("--cell", required=True)
    command.add_argument("--string", action="store_true", help="the cell holds the trim DAC's string array too")
    command.set_defaults(run=run_check_layout)

    command = commands.add_parser("refine-case", help="the pinned short local search of tests/test_size.py")
    command.add_argument("--out", default="build/refine_case")
    command.add_argument("--result", default="tests/cases/refine_short.toml")
    command.set_defaults(run=run_refine_case)

    command = commands.add_parser("mc", help="Monte Carlo of the dc bench and where its spread comes from")
    command.add_argument("design")
    command.add_argument("--samples", type=int, nargs="+", default=[40])
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--signoff-values", default="build/signoff/sib_ldo/spec/values.csv")
    command.add_argument("--signoff-run", default="", help="what the report calls the signoff run, such as a commit")
    command.add_argument("--out", default="build/mc")
    command.add_argument("--report", default="doc/montecarlo.rst")
    command.add_argument("--workers", type=int, default=0)
    command.set_defaults(run=run_mc)

    command = commands.add_parser("size", help="differential evolution on the model, then the local search")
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
    command.add_argument("--parasitics", default="", help="the parasitic estimate, none by default")
    command.add_argument("--trim-parasitics", default="", help="sib_ldo_trim's parasitic estimate, none by default")
    command.add_argument("--also", nargs="*", default=[], help="designs of earlier rounds to put in the first "
                         "population beside the start design")
    command.add_argument("--crossings", action="store_true", help="judge the load steps and the headroom at the "
                         "two crossings of the corners as well")
    command.add_argument("--refine", type=int, default=0, help="evaluations of the second stage, none by default")
    command.add_argument("--sized", default="", help="where the second stage writes the sized design")
    command.set_defaults(run=run_size)

    command = commands.add_parser("va", help="fit the Verilog-A models to the extracted netlists, compare them "
                                  "with signoff's transistor figures at tt_27, or time them against the transistors")
    command.add_argument("action", choices=("fit", "compare", "speed"))
    command.add_argument("--signoff", default="build/signoff/sib_ldo", help="the folder of the last signoff run")
    command.add_argument("--netlists", default="", help="the extracted netlists to fit, SIGNOFF/netlists by default")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--benches", default="benches")
    command.add_argument("--models", default="va")
    command.add_argument("--osdi", default="build/va", help="where make compiled the models")
    command.add_argument("--parameters", default="sibrailsizer/vamodel.toml")
    command.add_argument("--cases", default="tests/cases/va", help="where the fit writes its data for the tests")
    command.add_argument("--out", default="build/va")
    command.add_argument("--report", default="doc/va.rst")
    command.set_defaults(run=run_va)

    command = commands.add_parser("datasheet", help="doc/datasheet.md and its pictures from a signoff run")
    command.add_argument("--run", dest="folder", required=True, help="the folder of the signoff run")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--application", default="doc/datasheet/application.md")
    command.add_argument("--trim-steps", default="doc/datasheet/trim_steps.md",
                         help="the part that make trim-steps wrote")
    command.add_argument("--gds", default="build/gds", help="the folder of the GDS that the run judged")
    command.add_argument("--out", default="doc/datasheet.md")
    command.add_argument("--pictures", default="doc/datasheet")
    command.set_defaults(run=run_datasheet)

    command = commands.add_parser("datasheet-check", help="the datasheet's tables against a signoff run")
    command.add_argument("datasheet")
    command.add_argument("--run", dest="folder", required=True, help="the folder of the signoff run")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.set_defaults(run=run_datasheet_check)

    command = commands.add_parser("psrr", help="PSRR at 1 MHz split into the reference path and the rest, or "
                                  "the emulations of the attempts")
    command.add_argument("action", choices=("split", "emulate"))
    command.add_argument("--design", default="designs/sib_ldo.toml")
    command.add_argument("--netlist", default="build/signoff/sib_ldo/netlists/sib_ldo.spice")
    command.add_argument("--trim-netlist", default="build/signoff/sib_ldo/netlists/sib_ldo_trim.spice")
    command.add_argument("--signoff", default="", help="the run's spec/values.csv, by default beside the netlists")
    command.add_argument("--limits", default="signoff/sib_ldo.limits.toml")
    command.add_argument("--out", default="build/psrr")
    command.add_argument("--report", default="", help="OUT/ACTION.rst by default")
    command.add_argument("--workers", type=int, default=4)
    command.set_defaults(run=run_psrr)
    return top


def main(argv: list[str] | None = None) -> int:
    argv = list(argv if argv is not None else sys.argv[1:])
    arguments = parser().parse_args(argv)
    arguments.argv = argv
    try:
        return arguments.run(arguments)
    except (design_module.DesignError, spice.SpiceError, session.SessionError, spec.SpecError,
            ValueError, OSError) as error:
        print(f"sibrailsizer: {error}", file=sys.stderr)
        return 1
