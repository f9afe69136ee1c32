import os
from pathlib import Path

# numpy's BLAS sums in another order with more threads, so the pinned sizer cases repeat exactly only on one
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

import pytest  # noqa: E402

from sibrailsizer import design, kit, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
START = ROOT / "designs" / "start.toml"
LIMITS = ROOT / "signoff" / "sib_ldo.limits.toml"


@pytest.fixture(scope="session")
def start():
    return design.load(START)


@pytest.fixture(scope="session")
def typical():
    return kit.corner(LIMITS, "tt_27")


# ngspice

@pytest.fixture(scope="session")
def ngspice():
    # spice.run raises when ngspice is missing or a figure is not printed, so the test fails, never skips
    def run(folder: Path, name: str, deck: str, quantities: list[str]) -> dict[str, float]:
        return spice.run(deck, folder, quantities, name=name)

    return run


@pytest.fixture(scope="session")
def models(start, typical):
    """Head of every deck: the kit's models at the corner's process and temperature."""
    library = design.kit_root(start.kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    return f".lib {library} {typical.process}\n.temp {typical.temp:g}"
