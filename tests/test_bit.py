import json
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from cureg import netlist, tile
from cureg.rules import ROOT, Rules

SITE_UM = 0.48
ROW_UM = 3.78


@pytest.fixture(scope="module")
def rules():
    return Rules()


def tile_command(cell, views, out):
    return subprocess.run([sys.executable, "-m", "cureg.cli", "tile", cell, "--views", str(views),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The bit, tiled from the committed sub-layouts into a folder of its own, the slice first."""
    folder = tmp_path_factory.mktemp("bit")
    views, out = folder / "views", folder / "build"
    shutil.copytree(ROOT / "cells", views / "cells")
    found = {}
    for cell in ("tff", "bit"):
        result = tile_command(cell, views, out)
        assert result.returncode == 0, result.stderr
        found[cell] = result.stdout
    return SimpleNamespace(views=views, out=out, stdout=found)


def lef_pins(path, pin):
    """Layer and rectangle (um) of each shape of a LEF pin."""
    shapes, inside, layer = [], False, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == ["PIN", pin]:
            inside = True
        elif inside and words[:2] == ["END", pin]:
            break
        elif inside and words[:1] == ["LAYER"]:
            layer = words[1]
        elif inside and words[:1] == ["RECT"]:
            shapes.append((layer, tuple(float(w) for w in words[1:5])))
    return shapes


# THE BIT

def test_bit_is_the_three_cells_side_by_side(built):
    source = json.loads((built.views / "cells" / "bit" / "cureg_bit_1.layout.json").read_text())
    assert [(p["instance"], p["width"] // 96) for p in source["instances"]] == \
        [("XTFF", 87), ("XLSUP", 25), ("XISO", 11)]
    assert source["width_sites"] == 123
    assert "cureg_bit_1: 123 sites (XTFF 87 + XLSUP 25 + XISO 11), 223.17 um2, 2 Metal3 runs" \
        in built.stdout["bit"]
    assert {run["net"] for run in source["routes"]} == {"QF", "X"}


def test_bit_lef_is_a_block_with_its_rails_where_drawn(built):
    lef = built.views / "lef" / "cureg_bit_1.lef"
    text = lef.read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert "SIZE 59.040 BY 3.780 ;" in text
    # VDD ends where the shifter's HV part begins, 87 + 9 sites in
    vdd = lef_pins(lef, "VDD")
    assert vdd[0] == ("Metal1", (0.0, 3.56, 46.08, 4.0))
    assert max(box[2] for _, box in vdd) <= 46.08
    assert lef_pins(lef, "VSS")[0] == ("Metal1", (0.0, -0.22, 59.04, 0.22))
    assert lef_pins(lef, "VDDH") == [("Metal3", (46.08, 3.12, 59.04, 3.38))]


def test_unused_output_is_left_at_one_pin(rules):
    top = netlist.read(ROOT / "cells" / "bit" / "cureg_bit_1.sp", rules.devices, name="cureg_bit_1")
    sources = {"cureg_tff_1": {"ports": ["D", "CLK", "Q", "QN", "QF", "VDD", "VSS"],
                               "directions": {"D": "I", "CLK": "I", "Q": "O", "QN": "O", "QF": "O",
                                              "VDD": "B", "VSS": "B"}},
               "cureg_lsup_1": {"ports": ["A", "X", "VDD", "VDDH", "VSS"],
                                "directions": {"A": "I", "X": "O", "VDD": "B", "VDDH": "B",
                                               "VSS": "B"}},
               "cureg_isoclamp_1": {"ports": ["A", "ISO", "Y", "VDDH", "VSS"],
                                    "directions": {"A": "I", "ISO": "I", "Y": "O", "VDDH": "B",
                                                   "VSS": "B"}}}
    assert tile.unused_outputs(top, sources) == {"QN"}
    sources["cureg_lsup_1"]["directions"]["X"] = "I"
    assert tile.unused_outputs(top, sources) == {"QN"}


def test_net_that_reaches_one_input_still_fails(rules):
    top = SimpleNamespace(name="cureg_bit_1", ports=["D"])
    found = {"D": [(10, 5, "XTFF")], "QN": [(20, 5, "XTFF")], "X": [(30, 5, "XISO")]}
    with pytest.raises(tile.TileError, match="net X reaches only XISO"):
        tile.routes(top, found, {"metal3": {}}, rules, unused={"QN"})


def test_bit_cdl_holds_each_cell_once_leaves_first(built):
    text = (built.out / "cdl" / "cureg_bit_1.cdl").read_text()
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".SUBCKT")]
    assert len(names) == len(set(names))
    assert names[-1] == "cureg_bit_1"
    for below, above in (("cureg_tdly_1", "cureg_tff_1"), ("cureg_tff_1", "cureg_bit_1"),
                         ("cureg_lsup_1", "cureg_bit_1"), ("cureg_isoclamp_1", "cureg_bit_1")):
        assert names.index(below) < names.index(above)
