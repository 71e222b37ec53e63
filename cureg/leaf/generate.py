"""cureg leaf: schematic in, layout source, GDS, CDL and LEF out."""

import json
from pathlib import Path

from .. import cells, netlist
from ..rules import ROOT, spec_bound, spec_rows
from . import backends
from .decode import decode
from .draw import area_um2, draw, least_metal1_um2, shapes
from .layout_model import LeafModel, ModelError
from .lef import write_lef


# counts that prove every current leaf with room to spare, and stop a runaway model
LIMITS = {"z3": 400_000_000, "ortools": 2_000_000}


def schematic_path(name):
    return cells.schematic(cells.find(name, "leaf"))


def solve(subckt, rules, solver, limit=None, max_sites=8, contact_slack=None):
    """The leaf's model and its proven optimum. Where a piece of Metal1 comes out under M1.d,
    which the patch under a strap's row via can do over a lone contact, the leaf is solved
    again with the least jogs that give that patch M1.d."""
    limit = LIMITS[solver] if limit is None else limit
    for strap_jogs in (False, True):
        leaf = LeafModel(subckt, rules, max_sites=max_sites, contact_slack=contact_slack,
                         strap_jogs=strap_jogs)
        solution = backends.solve(leaf.model, solver, limit)
        least = least_metal1_um2(shapes(source_of(leaf, solution, subckt, ""), rules), rules)
        if least is None or least >= rules.rule("M1.d") - 1e-9:
            return leaf, solution
    raise ModelError(f"{subckt.name}: a piece of Metal1 of {least:.4f} um2 is under M1.d "
                     f"({rules.rule('M1.d')} um2) even with jogs under the straps")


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


def bare_source(subckt, sites, command, grid):
    """A cell with no devices: the slice template alone, its ties under the rails."""
    return {"generated_by": command, "cell": subckt.name, "ports": subckt.ports,
            "directions": subckt.directions, "grid_um": grid, "width_sites": sites, "devices": [],
            "diffusion": [], "contacts": [], "poly": [], "pads": [], "wires": [], "strips": [],
            "straps": [], "pins": []}


def view_paths(views, out, short, name, source):
    """Where a cell's views go; the layout source is written at once."""
    paths = {
        "source": views / "cells" / short / f"{name}.layout.json",
        "lef": views / "lef" / f"{name}.lef",
        "gds": out / "gds" / f"{name}.gds",
        "cdl": out / "cdl" / f"{name}.cdl",
    }
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    paths["source"].write_text(json.dumps(source, indent=1) + "\n")
    return paths


def area_row(name, path=None):
    """The locked specification row on a cell's area, as (row, max um2), or None."""
    for row in spec_rows(ModelError, path):
        if row.get("figure") == f"{name}.area_um2":
            return row.get("name"), spec_bound(row.get("name"), "max", ModelError, path)
    return None


def check_area(name, drawn, path=None):
    """The drawn outline's area beside its locked row; over the row, nothing may be written."""
    row = area_row(name, path)
    if row is None:
        return f"{name}: drawn outline {drawn:.2f} um2, no area row"
    line = f"{name}: drawn outline {drawn:.2f} um2, row {row[0]} at most {row[1]:g} um2"
    if drawn > row[1]:
        raise ModelError(f"{line}; over the row, so no view is written")
    return line


def read_leaf(name, rules):
    """The cell table's entry of a leaf and its schematic."""
    cell = cells.find(name, "leaf")
    path = cells.schematic(cell)
    subckt = netlist.read(path, rules.devices, empty="sites" in cell)
    if subckt.name != cell["name"]:
        raise netlist.NetlistError(f"{path}: .subckt {subckt.name}, expected {cell['name']}")
    return cell, subckt


def is_split(subckt):
    """True for a leaf of both LV and HV devices, which the tiler assembles from two parts."""
    return len({d.model.startswith("sg13_hv") for d in subckt.devices}) > 1


def build(name, rules, solver=None, limit=None, views=None, out=None):
    """Solve, then write the layout source and LEF under views (the repository unless given),
    and the GDS and CDL under out (build/). Nothing is written unless the solver proved its
    optimum and the drawn outline keeps the cell's locked area row. The solver defaults to the
    one the cell table names. Returns the source, the paths and the area line."""
    views = Path(views) if views else ROOT
    out = Path(out) if out else ROOT / "build"
    cell, subckt = read_leaf(name, rules)
    name, short = cell["name"], cell["short"]
    path = cells.schematic(cell)
    rules.kit_root()
    if "sites" in cell:
        if subckt.devices:
            raise netlist.NetlistError(f"{path}: {name} is drawn without devices, but has some")
        source = bare_source(subckt, cell["sites"], f"cureg leaf {short}", rules.grid)
    else:
        if is_split(subckt):
            raise ModelError(f"{name}: a leaf of LV and HV devices is two leaves, which the "
                             f"tiler places (cureg leaf {short})")
        solver = solver or cell["solver"]
        leaf, solution = solve(subckt, rules, solver, limit, max_sites=cell.get("max_sites", 8))
        source = source_of(leaf, solution, subckt, f"cureg leaf {short} --solver {solver}")

    line = check_area(name, area_um2(shapes(source, rules), rules))
    paths = view_paths(views, out, short, name, source)
    draw(source, rules, paths["gds"])
    netlist.write_cdl(subckt, paths["cdl"])
    write_lef(source, rules, paths["lef"], block=cell["kind"] == "block")
    return source, paths, line
