"""cureg leaf: schematic in, layout source, GDS, CDL and LEF out."""

import json
from pathlib import Path

from .. import netlist
from ..rules import ROOT
from . import backends
from .decode import decode
from .draw import draw
from .layout_model import LeafModel
from .lef import write_lef

CELLS = {"celem": "cureg_celem_1"}

# counts that prove every current leaf with room to spare, and stop a runaway model
LIMITS = {"z3": 200_000_000, "ortools": 2_000_000}


def cell_name(short):
    if short in CELLS:
        return CELLS[short]
    if short in CELLS.values():
        return short
    raise netlist.NetlistError(f"unknown cell '{short}'; leaf cells are {', '.join(CELLS)}")


def schematic_path(short):
    return ROOT / "cells" / short / f"{cell_name(short)}.sp"


def solve(subckt, rules, solver, limit=None, max_sites=8, contact_slack=None):
    leaf = LeafModel(subckt, rules, max_sites=max_sites, contact_slack=contact_slack)
    solution = backends.solve(leaf.model, solver, LIMITS[solver] if limit is None else limit)
    return leaf, solution


def source_of(leaf, solution, subckt, command):
    geometry = decode(leaf, solution)
    names = [name for name, _ in leaf.model.objectives]
    return {
        "generated_by": command,
        "cell": subckt.name,
        "solver": solution.backend,
        "work": solution.work,
        "objective": dict(zip(names, solution.objective)),
        "grid_um": leaf.rules.grid,
        "ports": subckt.ports,
        "directions": subckt.directions,
        **geometry,
    }


def build(short, rules, solver, limit=None, views=None, out=None):
    """Solve, then write the layout source and LEF under views (the repository unless given),
    and the GDS and CDL under out (build/). Nothing is written unless the solver proved its
    optimum."""
    views = Path(views) if views else ROOT
    out = Path(out) if out else ROOT / "build"
    name = cell_name(short)
    short = next(k for k, v in CELLS.items() if v == name)
    subckt = netlist.read(schematic_path(short), rules.devices)
    if subckt.name != name:
        raise netlist.NetlistError(f"{schematic_path(short)}: .subckt {subckt.name}, expected {name}")
    rules.kit_root()
    leaf, solution = solve(subckt, rules, solver, limit)
    command = f"cureg leaf {short} --solver {solver}"
    source = source_of(leaf, solution, subckt, command)

    paths = {
        "source": views / "cells" / short / f"{name}.layout.json",
        "lef": views / "lef" / f"{name}.lef",
        "gds": out / "gds" / f"{name}.gds",
        "cdl": out / "cdl" / f"{name}.cdl",
    }
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    paths["source"].write_text(json.dumps(source, indent=1) + "\n")
    draw(source, rules, paths["gds"])
    netlist.write_cdl(subckt, paths["cdl"])
    write_lef(source, rules, paths["lef"])
    return source, paths
