"""Model lines of a corner, with the corner's own resistor and capacitor files swapped in."""

from __future__ import annotations

from .design import DesignError, kit_root

PASSIVES = {"typical": "nom", "high": "high", "low": "low"}
RESCAP = {"typical": "typical", "high": "high", "low": "low"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def lines(process: str, res: str, cap: str, temp: float, kit: str = "sky130A") -> list[str]:
    if process not in PROCESSES:
        raise DesignError(f"unknown process corner {process!r}")
    if res not in PASSIVES or cap not in PASSIVES:
        raise DesignError(f"unknown passive corner res={res!r} cap={cap!r}")
    if (res == "typical") != (cap == "typical"):
        raise DesignError("the kit pairs typical resistors only with typical capacitors")
    root = kit_root(kit) / "libs.tech" / "combined"
    found = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{PASSIVES[res]}.spice",
             f"continuous/parameters_cap_{PASSIVES[cap]}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice", f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    for name in files:
        if not (root / name).is_file():
            raise DesignError(f"kit file {root / name} is missing")
        found.append(f".include {root / name}")
    found.append(f".temp {temp:g}")
    return found
