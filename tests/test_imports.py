import ast
import shutil
from pathlib import Path

import pytest

from cureg.rules import ROOT

PACKAGE = ROOT / "cureg"

# Imports run down this list: a unit may import its own layer's units and those below.
LAYERS = [
    {"cli", "check"},
    {"tile", "study", "macro"},
    {"leaf", "char"},
    {"cells", "spice", "block"},
    {"netlist", "rules"},
]


class ImportRuleError(Exception):
    pass


def unit_of(module):
    """The unit of a dotted module name under cureg: its first part below the package."""
    parts = module.split(".")
    if parts[0] != "cureg":
        return None
    if len(parts) == 1:
        return "cureg"
    return parts[1]


def layer_of(unit, where):
    for index, units in enumerate(LAYERS):
        if unit in units:
            return index
    raise ImportRuleError(f"{where}: unit {unit} is in no layer")


def module_name(path, package):
    relative = path.relative_to(package.parent).with_suffix("")
    parts = list(relative.parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imported(path, package):
    """Every cureg module that a file imports, at any depth of its code, as dotted names."""
    try:
        tree = ast.parse(path.read_text(), str(path))
    except SyntaxError as error:
        raise ImportRuleError(f"{path}: does not parse: {error.msg}") from None
    name = module_name(path, package)
    here = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names if alias.name.split(".")[0] == "cureg"]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(here):
                    raise ImportRuleError(f"{path}:{node.lineno}: a relative import above "
                                          f"the package")
                base = here[:len(here) - node.level + 1]
                if node.module:
                    base = base + node.module.split(".")
            else:
                base = node.module.split(".")
                if base[0] != "cureg":
                    continue
            stem = ".".join(base)
            for alias in node.names:
                below = package.parent.joinpath(*base, alias.name)
                whole = below.with_suffix(".py").is_file() or (below / "__init__.py").is_file()
                found.append(f"{stem}.{alias.name}" if whole else stem)
    return found


def graph(package):
    """{module: set of cureg modules it imports} for every file of the package."""
    edges = {}
    for path in sorted(package.rglob("*.py")):
        edges[module_name(path, package)] = set(imported(path, package)) - {
            module_name(path, package)}
    return edges


def upward(package):
    """Imports that run up the layers, as (importer, imported)."""
    found = []
    for module, targets in graph(package).items():
        source = unit_of(module)
        if source == "cureg":
            if targets:
                raise ImportRuleError(f"{module}: the package's own file imports "
                                      f"{', '.join(sorted(targets))}")
            continue
        for target in sorted(targets):
            unit = unit_of(target)
            if unit == "cureg":
                raise ImportRuleError(f"{module}: imports the package's own file")
            if layer_of(unit, target) < layer_of(source, module):
                found.append((module, target))
    return found


def circles(package):
    """Modules that reach themselves through their imports."""
    edges = graph(package)
    found = set()
    for start in edges:
        seen, todo = set(), list(edges[start])
        while todo:
            module = todo.pop()
            if module == start:
                found.add(start)
                break
            if module in seen or module not in edges:
                continue
            seen.add(module)
            todo += edges[module]
    return sorted(found)


@pytest.fixture
def copy(tmp_path):
    target = tmp_path / "cureg"
    shutil.copytree(PACKAGE, target, ignore=shutil.ignore_patterns("__pycache__"))
    return target


def plant(package, relative, line):
    path = package / relative
    path.write_text(path.read_text() + f"\n{line}\n")


# THE PACKAGE

def test_imports_run_down_the_layers():
    assert upward(PACKAGE) == []


def test_no_module_reaches_itself():
    assert circles(PACKAGE) == []


def test_every_unit_has_a_layer():
    units = {unit_of(module_name(path, PACKAGE)) for path in PACKAGE.rglob("*.py")}
    assert units - {"cureg"} == set().union(*LAYERS)


# PLANTED IMPORTS

@pytest.mark.parametrize("relative, line, pair", [
    ("leaf/draw.py", "from ..tile import TileError", ("cureg.leaf.draw", "cureg.tile")),
    ("leaf/generate.py", "from .. import tile", ("cureg.leaf.generate", "cureg.tile")),
    ("char/flop.py", "from ..study.tdelta import lesser", ("cureg.char.flop", "cureg.study.tdelta")),
    ("char/measure.py", "import cureg.study.figure", ("cureg.char.measure", "cureg.study.figure")),
    ("rules.py", "from .spice import run", ("cureg.rules", "cureg.spice")),
])
def test_a_planted_upward_import_fails(copy, relative, line, pair):
    plant(copy, relative, line)
    assert pair in upward(copy)


def test_an_import_inside_a_function_counts(copy):
    plant(copy, "char/measure.py", "def late():\n    from ..study import tdelta\n    return tdelta")
    assert ("cureg.char.measure", "cureg.study.tdelta") in upward(copy)


def test_a_planted_circle_in_one_layer_fails(copy):
    plant(copy, "tile.py", "from .study import rate")
    plant(copy, "study/rate.py", "from .. import tile")
    assert upward(copy) == []
    assert circles(copy) == ["cureg.study.rate", "cureg.tile"]


def test_a_downward_import_passes(copy):
    plant(copy, "tile.py", "from .netlist import read")
    assert upward(copy) == []


def test_a_module_in_no_layer_fails(copy):
    (copy / "server.py").write_text("from .rules import ROOT\n")
    with pytest.raises(ImportRuleError, match="unit server is in no layer"):
        upward(copy)


@pytest.mark.parametrize("line, says", [("def broken(:", "does not parse"),
                                        ("from ... import elsewhere", "above the package")])
def test_a_garbled_file_fails(copy, line, says):
    plant(copy, "leaf/lef.py", line)
    with pytest.raises(ImportRuleError, match=says):
        upward(copy)


def test_the_package_file_may_import_nothing(copy):
    plant(copy, "__init__.py", "from . import cli")
    with pytest.raises(ImportRuleError, match="package's own file imports cureg.cli"):
        upward(copy)
