import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sibrailsizer import design, kit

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
    # A missing simulator must fail here, never skip, or the kit formula goes unchecked.
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"

    def run(folder: Path, name: str, deck: str, quantities: list[str]) -> dict[str, float]:
        (folder / f"{name}.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=300)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        assert result.returncode == 0, f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log"

        # Each quantity must appear on exactly one "name = value" line, so a failed print can't pass.
        found = {}
        for quantity in quantities:
            pattern = re.compile(r"^\s*" + re.escape(quantity) + r"\s*=\s*(\S+)\s*$", re.M)
            lines = pattern.findall(result.stdout)
            assert len(lines) == 1, f"{name}: {len(lines)} lines for {quantity}, see {folder / name}.log"
            try:
                value = float(lines[0])
            except ValueError:
                pytest.fail(f"{name}: can't read {quantity} = {lines[0]!r}")
            assert math.isfinite(value), f"{name}: {quantity} = {value}"
            found[quantity] = value
        return found

    return run


@pytest.fixture(scope="session")
def models(start, typical):
    """Head of every deck: the kit's models at the corner's process and temperature."""
    library = design.kit_root(start.kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    return f".lib {library} {typical.process}\n.temp {typical.temp:g}"
