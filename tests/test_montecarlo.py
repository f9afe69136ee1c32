from pathlib import Path

import pytest

from sibrailsizer import montecarlo
from sibrailsizer.montecarlo import MonteCarloError

CASES = Path(__file__).resolve().parent / "cases" / "mc"


def test_statistics_of_a_short_list():
    found = montecarlo.statistics(montecarlo.read_samples(CASES / "samples.txt"))
    assert (found.count, found.failed) == (6, 1)
    assert found.mean == pytest.approx(1.2010, abs=1e-12)
    assert found.sigma == pytest.approx(0.0031622777, abs=1e-9)
    assert (found.low, found.high) == (pytest.approx(1.1915132, abs=1e-7), pytest.approx(1.2104868, abs=1e-7))
    assert (found.worst, found.worst_index) == (1.2050, 4)


@pytest.mark.parametrize("values, worst", [([1.195, 1.2045, 1.2], 1.195), ([1.2045, 1.195, 1.2], 1.195),
                                           ([1.2, 1.2049, 1.1999], 1.2049), ([1.1999, 1.2049, 1.2], 1.2049)])
def test_worst_sample_in_both_orders(values, worst):
    assert montecarlo.statistics(values).worst == worst


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt", "absent.txt"])
def test_bad_sample_list_fails(case):
    with pytest.raises((MonteCarloError, OSError)):
        montecarlo.statistics(montecarlo.read_samples(CASES / case))


def test_not_a_number_fails():
    with pytest.raises(MonteCarloError, match="sample 1 is not a number"):
        montecarlo.statistics([1.2, float("nan"), 1.21])


def test_seed_option_leads_every_deck(start, typical):
    from sibrailsizer import netlist
    deck = montecarlo.dc_deck(start, typical, netlist.write(start, "test"), "200u", 17)
    lines = deck.splitlines()
    assert lines[0].startswith("*") and lines[1] == ".options seed=17"
    assert ".param MC_MM_SWITCH=1" in lines and ".param iload=200u" in lines


def test_signoff_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'vout_mc,"tt_27 iload=0, 3sigma of 40 samples",1.19,V,layout\n'
                    'vout_mc,"tt_27 iload=0, 3sigma of 40 samples",1.21,V,layout\n'
                    'vout_mc,"tt_27 iload=200u, 3sigma of 40 samples",1.188,V,layout\n'
                    'vout_mc,"tt_27 iload=200u, 3sigma of 40 samples",1.209,V,layout\n')
    assert montecarlo.signoff_values(path) == {"0": (1.19, 1.21), "200u": (1.188, 1.209)}
    path.write_text('row,where,value,unit,netlist\nvout_mc,"tt_27 iload=0",1.19,V,layout\n')
    with pytest.raises(MonteCarloError, match="both loads"):
        montecarlo.signoff_values(path)


def test_signoff_values_of_the_trim_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'vout_mc,"tt_27 iload=0, 3sigma of 40 samples",1.19,V,layout\n'
                    'trim_vout_low_mc,"tt_27 code=0 iload=0, 3sigma of 40 samples",1.214,V,layout\n'
                    'trim_vout_low_mc,"tt_27 code=0 iload=0, 3sigma of 40 samples",1.191,V,layout\n'
                    'trim_vout_low_mc,"tt_27 code=0 iload=200u, 3sigma of 40 samples",1.2,V,layout\n')
    assert montecarlo.signoff_values(path, "trim_vout_low_mc") == {"0": (1.191, 1.214), "200u": (1.2, 1.2)}
    with pytest.raises(MonteCarloError, match="trim_vout_low_mc at 'tt_27 code=0'"):
        path.write_text('row,where,value,unit,netlist\ntrim_vout_low_mc,"tt_27 code=0",1.19,V,layout\n')
        montecarlo.signoff_values(path, "trim_vout_low_mc")


# the split

def test_probes_print_before_the_end_of_control():
    deck = "* bench\nop\n.control\nprint vout\n.endc\n.end"
    assert montecarlo.probed(deck, {"draw_a": "@m.x1[delvto]"}).splitlines() == [
        "* bench", "op", ".control", "print vout", "let draw_a = @m.x1[delvto]", "print draw_a", ".endc", ".end"]
    for broken in ("* bench\n.control\nprint vout\n.end", "* one\n.control\n.endc\n.control\n.endc\n.end"):
        with pytest.raises(MonteCarloError, match="single .endc"):
            montecarlo.probed(broken, {"draw_a": "@m.x1[delvto]"})


@pytest.mark.parametrize("simulated, verdict", [(1.29, "within 30%"), (1.31, "outside 30%"), (0.71, "within 30%"),
                                                (0.69, "outside 30%")])
def test_against_hand_just_inside_and_past(simulated, verdict):
    assert montecarlo.against_hand(simulated * 2e-3, 2e-3) == verdict


@pytest.mark.parametrize("simulated, hand", [(1e-3, 0.0), (float("nan"), 1e-3), (1e-3, float("inf"))])
def test_against_hand_fails_on_a_bad_figure(simulated, hand):
    with pytest.raises(MonteCarloError):
        montecarlo.against_hand(simulated, hand)


def test_covered_just_inside_and_past():
    assert montecarlo.covered(0.5) == "at least"
    assert montecarlo.covered(0.499) == "less than"
    with pytest.raises(MonteCarloError):
        montecarlo.covered(float("nan"))


def study_of(full: list, groups: dict) -> montecarlo.Study:
    count = len(full)
    return montecarlo.Study({count: {"0": full, "200u": full}}, [60.0, 61.0], {count: groups},
                            {"ladder": 1e-3, "pair": 2e-3, "mirror": 2e-3}, {count: groups}, 1.2)


def test_residual_sample_by_sample():
    # shifts of 1 and -1 mV left over, and a sample whose pair run failed
    groups = {"ladder": [1.201, 1.199, 1.2, 1.2], "pair": [1.2, 1.202, "failed: x", 1.2],
              "mirror": [1.203, 1.2, 1.2, 1.2]}
    full = [1.2 + 0.001 + 0.003 + 0.001, 1.2 - 0.001 + 0.002 - 0.001, 1.25, 1.2]
    sigma, count = montecarlo.residual(study_of(full, groups), 4)
    assert count == 3
    assert sigma == pytest.approx(1e-3, rel=1e-9)


def test_residual_fails_with_too_few_samples():
    groups = {"ladder": [1.201, "failed: x"], "pair": [1.2, 1.2], "mirror": [1.2, 1.2]}
    with pytest.raises(MonteCarloError, match="1 of 2 samples"):
        montecarlo.residual(study_of([1.201, 1.2], groups), 2)


def test_study_runs_the_split_at_every_count(tmp_path, monkeypatch):
    """With ngspice replaced, every run covers the largest count and each count reads its first seeds."""
    from types import SimpleNamespace

    from sibrailsizer import design, equations, spice
    sized = design.load(Path(__file__).resolve().parents[1] / "designs" / "sib_ldo.toml")
    calls = []

    def value(name: str, seed: int) -> float:
        if name == "vout":
            return 1.2 + 1e-4 * seed
        return 1e-4 * seed if name.endswith("_delvto") else 1000.0 + seed

    def fake_run(decks, folder, figures, workers, label):
        calls.append((Path(folder).name, [name for _, name in decks]))
        seeds = [int(name.split("_")[1]) for _, name in decks]
        return ["failed: seed 3 did not converge" if Path(folder).name == "dc_0" and seed == 3
                else {figure: value(figure, seed) for figure in figures} for seed in seeds]

    gm = {"MPAIR_REF": {"gm": 1e-4}, "MPAIR_FB": {"gm": 1e-4}, "MMIRROR_IN": {"gm": 7e-5}, "MMIRROR_OUT": {"gm": 7e-5}}
    monkeypatch.setattr(montecarlo, "run", fake_run)
    monkeypatch.setattr(spice, "run", lambda deck, folder, figures, name: {figure: value(figure, 0)
                                                                           for figure in figures})
    monkeypatch.setattr(equations, "operating_point", lambda *arguments: SimpleNamespace(corner="tt_27", devices=gm))
    limits = Path(__file__).resolve().parents[1] / "signoff" / "sib_ldo.limits.toml"
    found = montecarlo.study(sized, limits, [4, 7], tmp_path, 1)

    runs = dict(calls)
    assert runs["dc_0"] == runs["dc_200u"] == [f"seed_{seed}" for seed in range(1, 8)]
    assert len(runs["lstb"]) == montecarlo.PM_SAMPLES
    for group in montecarlo.GROUPS:
        assert runs[f"group_{group}"] == [f"seed_{seed}" for seed in (1, 2, 4, 5, 6, 7)]
        assert found.groups[7][group][2].startswith("failed: the full run of seed 3 failed")
        assert found.groups[4][group] == found.groups[7][group][:4]
        assert found.hand_drawn[4][group] == found.hand_drawn[7][group][:4]
    assert found.vout[4]["200u"] == found.vout[7]["200u"][:4] and len(found.vout[7]["200u"]) == 7
    assert found.hand_drawn[7]["pair"][0] == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(MonteCarloError, match="at least 2"):
        montecarlo.study(sized, limits, [1, 40], tmp_path, 1)


def test_report_gives_the_split_at_each_count(tmp_path):
    full = [1.2, 1.203, 1.198, 1.201, 1.197]
    groups = {"ladder": [1.2, 1.201, 1.199, 1.2, 1.2], "pair": [1.2, 1.202, 1.2, 1.199, 1.198],
              "mirror": [1.2, 1.2, 1.199, 1.202, 1.199]}
    result = study_of(full, groups)
    result.vout[3] = {load: values[:3] for load, values in result.vout[5].items()}
    result.groups = {3: {group: values[:3] for group, values in groups.items()}, 5: groups}
    result.hand_drawn = result.groups
    text = montecarlo.report("designs/sib_ldo.toml", result, "python -m sibrailsizer mc", tmp_path, None)
    for count in (3, 5):
        for group in ("ladder", "pair", "mirror", "the three", "full run"):
            assert any(line.split()[:len(group.split()) + 1] == [str(count), *group.split()]
                       for line in text.splitlines()), (count, group)
        assert f"Over {count} samples the three groups' variances add up to" in text
