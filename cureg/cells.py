"""The library's cell table, cells/cells.toml."""

from .rules import ROOT, read_toml

TABLE = ROOT / "cells" / "cells.toml"
KINDS = ("row", "block")
STEPS = ("leaf", "tile", "char", "macro")
KEYS = {"short", "name", "kind", "domain", "about", "function", "three_state", "build", "solver",
        "max_sites", "sites", "ff", "outputs", "ties", "tdelta_nets", "hv_pins"}


class CellError(Exception):
    pass


def load(path=TABLE):
    table = read_toml(path, CellError, "missing cell table")
    cells = table.get("cell")
    if not cells:
        raise CellError(f"{path}: no [[cell]] entries")
    seen = set()
    for cell in cells:
        where = f"{path}: cell {cell.get('name', '?')}"
        unknown = set(cell) - KEYS
        if unknown:
            raise CellError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
        for key in ("short", "name", "kind", "domain", "build"):
            if key not in cell:
                raise CellError(f"{where}: no {key}")
        if cell["kind"] not in KINDS:
            raise CellError(f"{where}: kind '{cell['kind']}' is not one of {', '.join(KINDS)}")
        for step in cell["build"]:
            if step not in STEPS:
                raise CellError(f"{where}: build step '{step}' is not one of {', '.join(STEPS)}")
        if "char" in cell["build"] and "function" not in cell and "ff" not in cell:
            raise CellError(f"{where}: characterised but has neither a function nor an ff table")
        if "ff" in cell and not cell.get("outputs"):
            raise CellError(f"{where}: an ff table needs the functions of its outputs")
        if "leaf" in cell["build"] and "solver" not in cell and "sites" not in cell:
            raise CellError(f"{where}: a leaf needs a solver, or sites when it has no devices")
        for name in (cell["short"], cell["name"]):
            if name in seen:
                raise CellError(f"{path}: {name} is listed twice")
            seen.add(name)
    return cells


def find(name, step=None, path=TABLE):
    """The entry of a cell by short or full name, optionally one that a given step builds."""
    cells = load(path)
    for cell in cells:
        if name in (cell["short"], cell["name"]):
            if step and step not in cell["build"]:
                raise CellError(f"{cell['name']} is not built by '{step}'")
            return cell
    names = ", ".join(c["short"] for c in cells if step is None or step in c["build"])
    raise CellError(f"unknown cell '{name}'; cells are {names}")


def built_by(step, path=TABLE):
    return [c for c in load(path) if step in c["build"]]


def schematic(cell):
    return ROOT / "cells" / cell["short"] / f"{cell['name']}.sp"
