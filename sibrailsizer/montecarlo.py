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
SPLIT_SAMPLES = 40


@dataclass
class Study:
    vout: dict        # samples -> load -> list of vout or error text
    pm: list          # phase margin at PM_CORNER and PM_LOAD, or error text
    groups: dict      # group -> list of vout at no load, or error text
    hand: dict        # group -> hand sigma in V


def _values(results: list, figure: str) -> list:
    return [result if isinstance(result, str) else result[figure] for result in results]


def study(design: Design, limits: Path, counts: list[int], folder: Path, workers: int) -> Study:
    from . import mismatch
    typical = kit.corner(limits, "tt_27")
    cold = kit.corner(limits, PM_CORNER)
    schematic = netlist.write(design, "the Monte Carlo study")
    vout = {}
    for count in counts:
        vout[count] = {}
        for load in LOADS:
            decks = [(dc_deck(design, typical, schematic, load, seed), f"seed_{seed}")
                     for seed in range(FIRST_SEED, FIRST_SEED + count)]
            found = run(decks, Path(folder) / f"dc_{load}", ["vout"], workers, f"{count} samples at {load}")
            vout[count][load] = _values(found, "vout")

    seeds = range(FIRST_SEED, FIRST_SEED + SPLIT_SAMPLES)
    decks = [(lstb_deck(design, cold, schematic, PM_LOAD, seed), f"seed_{seed}") for seed in seeds]
    pm = _values(run(decks, Path(folder) / "lstb", ["pm_deg"], workers, f"lstb at {PM_CORNER}"), "pm_deg")

    groups = {}
    for group in GROUPS:
        decks = [(dc_deck(design, typical, mismatch.apply(schematic, mismatch.offsets(design, group, seed)),
                          LOADS[0], seed, switch=0), f"seed_{seed}") for seed in seeds]
        groups[group] = _values(run(decks, Path(folder) / f"group_{group}", ["vout"], workers, f"{group} alone"),
                                "vout")
    return Study(vout, pm, groups, mismatch.hand_sigma(design, typical))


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


def signoff_values(path: Path) -> dict:
    """signoff's vout_mc figures by load, the least and the greatest of each, from its values.csv."""
    import csv
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "vout_mc":
                continue
            load = "0" if "iload=0" in row["where"] else "200u" if "iload=200u" in row["where"] else None
            if load is None:
                raise MonteCarloError(f"{path}: vout_mc at {row['where']!r} names no load")
            found.setdefault(load, []).append(float(row["value"]))
    if set(found) != set(LOADS):
        raise MonteCarloError(f"{path}: vout_mc is not there at both loads")
    return {load: (min(values), max(values)) for load, values in found.items()}


def report(design_source: str, result: Study, command: str, images: Path, signoff: dict | None) -> str:
    from .sim import simple_table
    lines = [f".. generated by sibrailsizer ({command}), do not edit", "", "Monte Carlo", "===========", "",
             f"The dc bench of {design_source} on its schematic at tt_27 with the kit's own mismatch "
             f"(MC_MM_SWITCH=1), one ngspice run a sample and load, the seeds counting up from {FIRST_SEED}. The "
             "kit draws its offsets when the deck is read, following the simulator's seed option, so a sample's "
             "runs at 0 and 200 uA draw the same offsets. A failed run is counted, never dropped.", ""]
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
        cells = [["Load", "signoff, 3 sigma", "Ours, 40 samples, 3 sigma"]]
        for load in LOADS:
            ours = statistics(result.vout[min(result.vout)][load])
            cells.append([load, f"{signoff[load][0]:.4f} to {signoff[load][1]:.4f} V",
                          f"{ours.low:.4f} to {ours.high:.4f} V"])
        lines += ["", "signoff's vout_mc row (40 fixed-seed samples on the extracted layout, in the last "
                      "``signoff run signoff/sib_ldo.toml``) against ours on the schematic:", "",
                  *simple_table(cells)]
    pm = statistics(result.pm)
    least = min(value for value in result.pm if not isinstance(value, str))
    lines += ["", f"Phase margin at {PM_CORNER} and {PM_LOAD} on the schematic over the seeds {FIRST_SEED} to "
                  f"{FIRST_SEED + len(result.pm) - 1}: mean {pm.mean:.2f} deg, sigma {pm.sigma:.2f} deg, least "
                  f"{least:.2f} deg, {pm.failed} failed."]
    lines += ["", "Where the spread comes from", "---------------------------", "",
              "The same seeds with mismatch held to one group at a time: each group's offsets are drawn from the "
              "kit's own mismatch coefficients and written onto that group's instances as fixed values "
              "(sibrailsizer/mismatch.py), with the kit's own draw switched off, at no load. The hand figure uses "
              "the same coefficients.", ""]
    from .mismatch import COVERED, RATIO
    cells = [["Group", "Simulated sigma (mV)", "Hand sigma (mV)", "Simulated over hand", "Verdict", "Failed"]]
    total = 0.0
    for group in GROUPS:
        found = statistics(result.groups[group])
        total += found.sigma ** 2
        hand = result.hand[group]
        verdict = f"within {RATIO:.0%}" if abs(found.sigma / hand - 1) <= RATIO else f"outside {RATIO:.0%}"
        cells.append([group, f"{found.sigma * 1000:.3f}", f"{hand * 1000:.3f}", f"{found.sigma / hand:.2f}",
                      verdict, str(found.failed)])
    full = statistics(result.vout[min(result.vout)][LOADS[0]])
    hand_total = math.sqrt(sum(value ** 2 for value in result.hand.values()))
    cells.append(["the three", f"{math.sqrt(total) * 1000:.3f}", f"{hand_total * 1000:.3f}",
                  f"{math.sqrt(total) / hand_total:.2f}", "", ""])
    cells.append(["full run", f"{full.sigma * 1000:.3f}", "", "", "", str(full.failed)])
    lines += simple_table(cells)
    share = total / full.sigma ** 2
    lines += ["", f"The three groups' variances add up to {share:.0%} of the full run's ({min(result.vout)} samples), "
                  f"{'at least' if share >= COVERED else 'less than'} the {COVERED:.0%} that the study asks of them.",
              ""]
    return "\n".join(lines)
