"""Monte Carlo of the dc bench with the kit's own mismatch, one ngspice run a sample from a fixed list of seeds."""

from __future__ import annotations

import math
import multiprocessing
import sys
from dataclasses import dataclass
from pathlib import Path

from . import benches, kit, models, netlist, spice
from .design import Design

LOADS = ("0", "200u")
WINDOW = (1.17, 1.23)
FIRST_SEED = 1


class MonteCarloError(ValueError):
    """A list of samples that can't be judged."""


def header(design: Design, corner: kit.Corner, switch: int, seed: int, load: str) -> list[str]:
    # the kit's AGAUSS draws follow the simulator's seed option, not the control language's rndseed
    lines = [line if not line.startswith(".param MC_MM_SWITCH=") else f".param MC_MM_SWITCH={switch}"
             for line in models.lines(corner.process, corner.res, corner.cap, corner.temp, design.kit)]
    return [f".options seed={seed}", *lines, f".param vdd={corner.vdd:g}", f".param iload={load}"]


def dc_deck(design: Design, corner: kit.Corner, schematic: str, load: str, seed: int, switch: int = 1) -> str:
    """The dc bench at one load; with the same seed, the runs at both loads draw the same offsets."""
    lines = header(design, corner, switch, seed, load)
    return benches.assemble("dc", [*lines, schematic], design.name).replace(
        benches.TITLES["dc"], f"{benches.TITLES['dc']}, MC_MM_SWITCH={switch}", 1)


def probed(deck: str, probes: dict[str, str]) -> str:
    """The deck with each probe printed after its measurements, under its own name."""
    lines = deck.split("\n")
    if lines.count(".endc") != 1:
        raise MonteCarloError("the deck has no single .endc to print the probes before")
    end = lines.index(".endc")
    added = [f"let {name} = {vector}" for name, vector in probes.items()] + [f"print {name}" for name in probes]
    return "\n".join(lines[:end] + added + lines[end:])


def lstb_deck(design: Design, corner: kit.Corner, schematic: str, load: str, seed: int) -> str:
    lines = header(design, corner, 1, seed, load)
    return benches.assemble("lstb", lines + [schematic], design.name)


def _sample(job):
    deck, folder, figures = job
    try:
        return spice.run(deck, folder, figures, "sample")
    except spice.SpiceError as error:
        return str(error)


def run(decks: list[tuple[str, str]], folder: Path, figures: list[str], workers: int, label: str) -> list:
    """Each (deck, name) in a folder of that name; a failed run gives its error text in place of figures."""
    jobs = [(deck, Path(folder) / name, figures) for deck, name in decks]
    found = []
    with multiprocessing.Pool(workers) as pool:
        for index, result in enumerate(pool.imap(_sample, jobs, chunksize=1), 1):
            found.append(result)
            print(f"mc: {label}, {index} of {len(jobs)}", file=sys.stderr, flush=True)
    return found


# statistics

@dataclass(frozen=True)
class Statistics:
    count: int
    failed: int
    mean: float
    sigma: float
    low: float
    high: float
    worst: float
    worst_index: int


def statistics(samples: list) -> Statistics:
    """Mean, sample sigma and mean -/+ 3 sigma of the samples that ran; a failed one is counted, never dropped."""
    failed = sum(1 for sample in samples if isinstance(sample, str))
    values = []
    for index, sample in enumerate(samples):
        if isinstance(sample, str):
            continue
        if isinstance(sample, bool) or not isinstance(sample, (int, float)) or not math.isfinite(sample):
            raise MonteCarloError(f"sample {index} is not a number: {sample!r}")
        values.append((index, float(sample)))
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} samples ran of {len(samples)}, too few for a sigma")
    mean = sum(value for _, value in values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for _, value in values) / (len(values) - 1))

    # the worst sample is the one nearest to either end of the window; the first of equals
    centre = (WINDOW[0] + WINDOW[1]) / 2
    worst_index, worst = values[0]
    for index, value in values[1:]:
        if abs(value - centre) > abs(worst - centre):
            worst_index, worst = index, value
    return Statistics(len(samples), failed, mean, sigma, mean - 3 * sigma, mean + 3 * sigma, worst, worst_index)


def read_samples(path: Path) -> list:
    """One sample a line: a number, or 'failed' and the reason."""
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if text.startswith("failed"):
            found.append(text)
            continue
        try:
            found.append(float(text))
        except ValueError:
            raise MonteCarloError(f"{path}:{number}: {text!r} is neither a number nor a failed sample") from None
    return found


# the study

GROUPS = ("ladder", "pair", "mirror")
PM_CORNER = "tt_m40"
PM_LOAD = "200u"
PM_SAMPLES = 40

# instance name of the cell in the dc bench's harness
DUT = "xdut"


@dataclass
class Study:
    vout: dict        # samples -> load -> list of vout or error text
    pm: list          # phase margin at PM_CORNER and PM_LOAD, or error text
    groups: dict      # samples -> group -> list of vout at no load, or error text
    hand: dict        # group -> hand sigma in V
    hand_drawn: dict  # samples -> group -> list of the hand shift of each sample's drawn offsets in V, or error text
    nominal: float    # vout at no load without mismatch


def _values(results: list, figure: str) -> list:
    return [result if isinstance(result, str) else result[figure] for result in results]


def study(design: Design, limits: Path, counts: list[int], folder: Path, workers: int) -> Study:
    """Every figure at each count of samples, each from the first seeds of one run over the largest count.

    The split places the kit's own draws of each sample, read from the full run at no load, on one group at a
    time, so each group's run is the full run's sample with every other device at its nominal.
    """
    from . import equations, mismatch
    if not counts or any(count < 2 for count in counts):
        raise MonteCarloError(f"sample counts {counts}: each must be at least 2")
    folder = Path(folder)
    typical = kit.corner(limits, "tt_27")
    cold = kit.corner(limits, PM_CORNER)
    schematic = netlist.write(design, "the Monte Carlo study")
    seeds = range(FIRST_SEED, FIRST_SEED + max(counts))
    terms = mismatch.coefficients(design.kit)
    probes = mismatch.probes(design, DUT, terms)

    # nominal, and the full run with the draws printed at no load
    deck = probed(dc_deck(design, typical, schematic, LOADS[0], FIRST_SEED, switch=0), probes)
    nominal = spice.run(deck, folder / "nominal", ["vout", *probes], "nominal")
    vout = {count: {} for count in counts}
    draws = []
    for load in LOADS:
        decks = [(dc_deck(design, typical, schematic, load, seed), f"seed_{seed}") for seed in seeds]
        figures = ["vout"]
        if load == LOADS[0]:
            decks = [(probed(deck, probes), name) for deck, name in decks]
            figures += list(probes)
        found = run(decks, folder / f"dc_{load}", figures, workers, f"{len(seeds)} samples at {load}")
        if load == LOADS[0]:
            draws = found
        for count in counts:
            vout[count][load] = _values(found, "vout")[:count]

    decks = [(lstb_deck(design, cold, schematic, PM_LOAD, seed), f"seed_{seed}")
             for seed in range(FIRST_SEED, FIRST_SEED + PM_SAMPLES)]
    pm = _values(run(decks, folder / "lstb", ["pm_deg"], workers, f"lstb at {PM_CORNER}"), "pm_deg")

    # each group alone with the kit's own draws of the same seed
    point = equations.operating_point(design, typical, 0.0, folder / "op")
    ratio = mismatch.gm_ratio(point)
    groups = {count: {} for count in counts}
    hand_drawn = {count: {} for count in counts}
    for group in GROUPS:
        offsets = []
        for seed, sample in zip(seeds, draws):
            if isinstance(sample, str):
                offsets.append(f"failed: the full run of seed {seed} failed, so its draws are unknown")
            else:
                offsets.append(mismatch.drawn(design, group, sample, nominal, terms))
        decks = [(dc_deck(design, typical, mismatch.apply(schematic, drawn_offsets), LOADS[0], seed, switch=0),
                  f"seed_{seed}") for seed, drawn_offsets in zip(seeds, offsets) if not isinstance(drawn_offsets, str)]
        ran = iter(_values(run(decks, folder / f"group_{group}", ["vout"], workers, f"{group} alone"), "vout"))
        found = [drawn_offsets if isinstance(drawn_offsets, str) else next(ran) for drawn_offsets in offsets]
        shifts = [drawn_offsets if isinstance(drawn_offsets, str)
                  else mismatch.hand_shift(design, group, drawn_offsets, typical, ratio) for drawn_offsets in offsets]
        for count in counts:
            groups[count][group] = found[:count]
            hand_drawn[count][group] = shifts[:count]
    return Study(vout, pm, groups, mismatch.hand_sigma(design, typical, terms=terms, point=point), hand_drawn,
                 nominal["vout"])


def against_hand(simulated: float, hand: float) -> str:
    from .mismatch import RATIO
    if not (hand > 0.0 and math.isfinite(hand) and math.isfinite(simulated)):
        raise MonteCarloError(f"sigma {simulated} against a hand figure of {hand}")
    return f"within {RATIO:.0%}" if abs(simulated / hand - 1) <= RATIO else f"outside {RATIO:.0%}"


def covered(share: float) -> str:
    from .mismatch import COVERED
    if not math.isfinite(share):
        raise MonteCarloError(f"share of the full run's variance {share} is not a number")
    return "at least" if share >= COVERED else "less than"


def residual(result: Study, count: int) -> tuple[float, int]:
    """Sigma in V of the full run's shift less the sum of the groups' shifts, sample by sample, and the count.

    A sample in which any of the four runs failed is left out here; the tables count it as failed.
    """
    full = result.vout[count][LOADS[0]]
    found = []
    for index, value in enumerate(full):
        parts = [result.groups[count][group][index] for group in GROUPS]
        if isinstance(value, str) or any(isinstance(part, str) for part in parts):
            continue
        found.append(value - result.nominal - sum(part - result.nominal for part in parts))
    if len(found) < 2:
        raise MonteCarloError(f"{len(found)} of {len(full)} samples ran in the full run and every group")
    mean = sum(found) / len(found)
    return math.sqrt(sum((value - mean) ** 2 for value in found) / (len(found) - 1)), len(found)


def histogram(values: list, path: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, axes = plot.subplots(figsize=(4.0, 2.6), dpi=100)
    axes.hist([value * 1000 for value in values if not isinstance(value, str)], bins=20, color="0.4")
    for limit in WINDOW:
        axes.axvline(limit * 1000, color="0.0", linestyle="--", linewidth=1)
    axes.set_xlabel("vout (mV)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plot.close(figure)


# signoff's Monte Carlo rows, each with its cell and where it holds
SIGNOFF_ROWS = {"vout_mc": "sib_ldo", "trim_vout_low_mc": "sib_ldo_trim at code 0"}


def signoff_values(path: Path, name: str = "vout_mc") -> dict:
    """One of signoff's Monte Carlo rows by load, the least and the greatest of each, from its values.csv."""
    import csv
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != name:
                continue
            load = "0" if "iload=0" in row["where"] else "200u" if "iload=200u" in row["where"] else None
            if load is None:
                raise MonteCarloError(f"{path}: {name} at {row['where']!r} names no load")
            found.setdefault(load, []).append(float(row["value"]))
    if set(found) != set(LOADS):
        raise MonteCarloError(f"{path}: {name} is not there at both loads")
    return {load: (min(values), max(values)) for load, values in found.items()}


def report(design_source: str, result: Study, command: str, images: Path, signoff: dict | None,
           signoff_run: str = "the last ``signoff run signoff/sib_ldo.toml``") -> str:
    from .sim import simple_table
    lines = [f".. generated by sibrailsizer ({command}), do not edit", "", "Monte Carlo", "===========", "",
             f"The dc bench of {design_source} on its schematic at tt_27 with the kit's own mismatch "
             f"(MC_MM_SWITCH=1), one ngspice run a sample and load, the seeds counting up from {FIRST_SEED}. The "
             "kit draws its offsets when the deck is read, following the simulator's seed option, so a sample's "
             "runs at 0 and 200 uA draw the same offsets. Every count of samples takes the first seeds of the same "
             "runs. A failed run is counted, never dropped.", ""]
    cells = [["Samples", "Load", "Failed", "Mean (V)", "Sigma (mV)", "Mean - 3 sigma", "Mean + 3 sigma", "Worst",
              "Verdict"]]
    for count, loads in result.vout.items():
        for load in LOADS:
            found = statistics(loads[load])
            inside = WINDOW[0] <= found.low and found.high <= WINDOW[1]
            cells.append([str(count), load, str(found.failed), f"{found.mean:.5f}", f"{found.sigma * 1000:.3f}",
                          f"{found.low:.4f}", f"{found.high:.4f}",
                          f"{found.worst:.4f} (seed {FIRST_SEED + found.worst_index})",
                          "within 1.17 to 1.23 V" if inside else "outside"])
            histogram(loads[load], images / f"montecarlo_{count}_{load}.png",
                      f"vout at {load}, {count} samples, tt_27")
    lines += simple_table(cells) + [""]
    for count in result.vout:
        lines += [f".. image:: montecarlo_{count}_{load}.png" for load in LOADS]
    if signoff:
        cells = [["Row", "Cell", "Load", "signoff, 3 sigma", "Ours, 40 samples, 3 sigma"]]
        for name, figures in signoff.items():
            for load in LOADS:
                ours = statistics(result.vout[min(result.vout)][load])
                cells.append([name, SIGNOFF_ROWS[name], load, f"{figures[load][0]:.4f} to {figures[load][1]:.4f} V",
                              f"{ours.low:.4f} to {ours.high:.4f} V" if name == "vout_mc" else "not run"])
        lines += ["", f"signoff's Monte Carlo rows (40 fixed-seed samples on the extracted layout, in {signoff_run}) "
                      "against ours on sib_ldo's schematic. At code 0 "
                      "sib_ldo_trim's output is the reference itself, as in sib_ldo, and our study does not run "
                      "the trim cell.", "", *simple_table(cells)]
    pm = statistics(result.pm)
    least = min(value for value in result.pm if not isinstance(value, str))
    lines += ["", f"Phase margin at {PM_CORNER} and {PM_LOAD} on the schematic over the seeds {FIRST_SEED} to "
                  f"{FIRST_SEED + len(result.pm) - 1}: mean {pm.mean:.2f} deg, sigma {pm.sigma:.2f} deg, least "
                  f"{least:.2f} deg, {pm.failed} failed."]
    lines += ["", "Where the spread comes from", "---------------------------", "",
              "The full run at no load also prints the kit's own draw of every finger and ladder stripe (the "
              "finger's delvto, the stripe's head and body), against a run without mismatch. Each group's run puts "
              "those draws of the same seed on that group's instances as fixed offsets, with the kit's own draw "
              "switched off (sibrailsizer/mismatch.py). So a group's sample is the full run's sample with only "
              "that group mismatched. The hand figure uses the kit's mismatch coefficients with the loop at unity "
              "gain, and the mirror's offset reaches the output through its gm over the pair's. The hand sigma of "
              "the draws applies the same gains to the offsets actually drawn, so that it differs from the hand "
              "figure by sampling alone. A sigma from n samples carries a spread of about 1/sqrt(2(n - 1)).", ""]
    from .mismatch import COVERED
    cells = [["Samples", "Group", "Simulated sigma (mV)", "Hand sigma (mV)", "Simulated over hand",
              "Hand sigma of the draws (mV)", "Verdict", "Failed"]]
    sentences = []
    hand_total = math.sqrt(sum(value ** 2 for value in result.hand.values()))
    for count, groups in result.groups.items():
        total = 0.0
        for group in GROUPS:
            found = statistics(groups[group])
            total += found.sigma ** 2
            hand = result.hand[group]
            drawn = statistics(result.hand_drawn[count][group])
            cells.append([str(count), group, f"{found.sigma * 1000:.3f}", f"{hand * 1000:.3f}",
                          f"{found.sigma / hand:.2f}", f"{drawn.sigma * 1000:.3f}", against_hand(found.sigma, hand),
                          str(found.failed)])
        full = statistics(result.vout[count][LOADS[0]])
        cells.append([str(count), "the three", f"{math.sqrt(total) * 1000:.3f}", f"{hand_total * 1000:.3f}",
                      f"{math.sqrt(total) / hand_total:.2f}", "", "", ""])
        cells.append([str(count), "full run", f"{full.sigma * 1000:.3f}", f"{hand_total * 1000:.3f}",
                      f"{full.sigma / hand_total:.2f}", "", "", str(full.failed)])
        share = total / full.sigma ** 2
        left, paired = residual(result, count)
        explained = 1 - (left / full.sigma) ** 2
        sentences += ["", f"Over {count} samples the three groups' variances add up to {share:.0%} of the full "
                          f"run's, {covered(share)} the {COVERED:.0%} that the "
                          f"study asks of them. Sample by sample, the full run's shift from the nominal "
                          f"{result.nominal:.5f} V less the sum of the three groups' shifts has a sigma of "
                          f"{left * 1000:.3f} mV over {paired} samples, so the three groups explain {explained:.2%} "
                          f"of the full run's variance, {covered(explained)} "
                          f"{COVERED:.0%}. The rest is the mismatch of the devices in no group (the tail, the pass "
                          "device, R_z, R_b and the dummies) and the groups' interaction."]
    lines += simple_table(cells) + sentences
    return "\n".join(lines + [""])
