import tomllib

import pytest

from cureg import cells
from cureg.cli import main
from cureg.rules import ROOT

ENTRY = '''
[[cell]]
short = "inv"
name = "cureg_inv_1"
kind = "row"
domain = "1.2 V"
function = "!A"
build = ["leaf", "char"]
solver = "z3"
'''


def write(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


def test_every_listed_cell_is_signed_off():
    with open(ROOT / "signoff" / "cureg.toml", "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    assert sorted(listed) == sorted(c["name"] for c in cells.load())


def test_every_cell_has_its_schematic():
    for cell in cells.load():
        assert cells.schematic(cell).is_file(), cell["name"]


def test_find_by_short_and_full_name(tmp_path):
    path = write(tmp_path, ENTRY)
    assert cells.find("inv", path=path)["name"] == "cureg_inv_1"
    assert cells.find("cureg_inv_1", "char", path=path)["short"] == "inv"


@pytest.mark.parametrize("text, says", [
    (ENTRY.replace('kind = "row"', 'kind = "ring"'), "kind 'ring'"),
    (ENTRY.replace('"leaf", "char"', '"leaf", "place"'), "build step 'place'"),
    (ENTRY.replace('function = "!A"\n', ''), "neither a function nor an ff table"),
    (ENTRY.replace('solver = "z3"\n', ''), "needs a solver"),
    (ENTRY.replace('domain = "1.2 V"\n', ''), "no domain"),
    (ENTRY + ENTRY, "listed twice"),
    (ENTRY.replace('short = "inv"', 'short = "inv"\nshape = "x"'), "unknown keys shape"),
    ("[[cell]\n", "cells.toml"),
    ("", "no \\[\\[cell\\]\\]"),
])
def test_garbled_table(tmp_path, text, says):
    with pytest.raises(cells.CellError, match=says):
        cells.load(write(tmp_path, text))


def test_missing_table(tmp_path):
    with pytest.raises(cells.CellError, match="missing cell table"):
        cells.load(tmp_path / "none.toml")


def test_unknown_cell_and_wrong_step(tmp_path):
    path = write(tmp_path, ENTRY)
    with pytest.raises(cells.CellError, match="unknown cell 'nand'"):
        cells.find("nand", path=path)
    with pytest.raises(cells.CellError, match="not built by 'char'"):
        cells.find("tap", "char")


def test_cli_lists_cells_by_step(capsys):
    assert main(["cells", "--build", "char", "--full"]) == 0
    assert capsys.readouterr().out.split() == [c["name"] for c in cells.built_by("char")]
