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
