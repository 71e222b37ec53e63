import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from cureg import cells, netlist, tile
from cureg.rules import ROOT, Rules, hardening
from cureg.study import spacing

CELL = "cureg_tff_1"
SCHEMATIC = ROOT / "cells" / "tff" / f"{CELL}.sp"
FLOORPLAN = ROOT / "cells" / "tff" / "tff.floorplan.toml"
PAIRS = spacing.pairs_for(CELL)
SITE_UM = 0.48
GRID_UM = 0.005
SUMMARY = re.compile(rf"^{CELL}: (\d+) sites \(.*\), ([0-9.]+) um2, (\d+) Metal3 runs$", re.M)


def tile_command(cwd, views, out):
    return subprocess.run([sys.executable, "-m", "cureg.cli", "tile", "tff", "--views", str(views),
                           "--out", str(out)], cwd=cwd, capture_output=True, text=True)


def spec_max(name):
    with open(ROOT / "signoff" / "cureg.limits.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == name]
    assert len(rows) == 1
    return rows[0]["max"]


@pytest.fixture(scope="module")
def rules():
    return Rules()


@pytest.fixture(scope="module")
def top(rules):
    return netlist.read(SCHEMATIC, rules.devices, name=CELL)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slice")
    views, out = folder / "views", folder / "build"
    shutil.copytree(ROOT / "cells", views / "cells")
    result = tile_command(ROOT, views, out)
    assert result.returncode == 0, result.stderr
    return SimpleNamespace(
        folder=folder, stdout=result.stdout,
        source=json.loads((views / "cells" / "tff" / f"{CELL}.layout.json").read_text()),
        gds=out / "gds" / f"{CELL}.gds", cdl=out / "cdl" / f"{CELL}.cdl",
        lef=views / "lef" / f"{CELL}.lef", views=views)


@pytest.fixture(scope="module")
def leaves(built, top):
    """Layout source of each cell placed in the slice, as the tiler left it in the views."""
    found = {}
    for cell in {instance.cell for instance in top.instances}:
        [path] = built.views.glob(f"cells/*/{cell}.layout.json")
        found[cell] = json.loads(path.read_text())
    return found


@pytest.fixture(scope="module")
def rows(built, rules):
    return spacing.measure(built.gds, CELL, PAIRS, rules)


# THE REAL SLICE

def test_width_is_the_sum_of_the_sub_layouts(built, top, leaves):
    width = sum(leaves[instance.cell]["width_sites"] for instance in top.instances)
    [(sites, _, runs)] = SUMMARY.findall(built.stdout)
    assert built.source["width_sites"] == int(sites) == width
    assert int(runs) == len(built.source["routes"]) == len(tile.read_floorplan(FLOORPLAN)["metal3"])
    written = [line.split()[1] for line in built.stdout.splitlines()
               if line.split()[0] in ("source", "lef", "gds", "cdl")]
    assert len(written) == 4 and all(built.folder in Path(path).parents for path in written)


def test_area_is_within_the_specification(built, rules):
    width = built.source["width_sites"] * rules.s("site_width")
    height = rules.s("row_height")
    [(_, area, _)] = SUMMARY.findall(built.stdout)
    assert float(area) == pytest.approx(width * height, abs=0.005)
    assert width * height <= spec_max("tff_area")
    assert f"  SIZE {width:.3f} BY {height:.3f} ;" in built.lef.read_text().splitlines()


def test_every_port_has_a_lef_pin(built, top):
    text = built.lef.read_text()
    for port in top.ports:
        block = re.search(rf"^  PIN {port}\n(.*?)^  END {port}$", text, re.M | re.S)
        assert block and "RECT" in block.group(1), port


def test_every_hardening_node_is_labelled(built, rules):
    layout = db.Layout()
    layout.read(str(built.gds))
    index = layout.layer(*rules.layers["Metal3.text"])
    texts = {shape.text.string for shape in layout.cell(CELL).shapes(index).each() if shape.is_text()}
    assert {node for pair in PAIRS for node in pair} <= texts


def test_cdl_holds_the_slice_and_its_sub_leaves(built, top):
    names = re.findall(r"^\.SUBCKT (\S+)", built.cdl.read_text(), re.M)
    assert sorted(names) == sorted({CELL} | {instance.cell for instance in top.instances})
    assert names[-1] == CELL


# HAND CHECK OF THE PAIRS

def diffusion_boxes(node, top, leaves):
    """Every diffusion box of the node in the slice, in grid steps."""
    site = round(SITE_UM / GRID_UM)
    by_name = {instance.name: instance for instance in top.instances}
    boxes, offset = [], 0
    for place in tile.read_floorplan(FLOORPLAN)["place"]:
        instance = by_name[place["instance"]]
        source = leaves[instance.cell]
        width = source["width_sites"] * site
        nets = dict(zip(source["ports"], instance.nets))
        for device, box in zip(source["devices"], source["diffusion"]):
            # A device's diffusion splits at its gate into a west piece on west_net and an east
            # piece on east_net. Each piece moves by the instance's offset, mirrored first if flipped.
            for net, x0, x1 in ((device["west_net"], box["x0"], device["gate"]),
                                (device["east_net"], device["gate"] + device["length"], box["x1"])):
                if nets.get(net) == node:
                    if place.get("flip"):
                        x0, x1 = width - x1, width - x0
                    boxes.append((offset + x0, box["y0"], offset + x1, box["y1"]))
        offset += width
    return boxes


def gap(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return math.hypot(dx, dy)


@pytest.mark.parametrize("pair", PAIRS, ids="-".join)
def test_pair_distance_against_the_floorplan(pair, top, leaves, rows):
    first, second = (diffusion_boxes(node, top, leaves) for node in pair)
    assert first and second
    by_hand = min(gap(a, b) for a in first for b in second) * GRID_UM
    [measured] = [row[2] for row in rows if row[:2] == pair]
    assert measured == pytest.approx(by_hand, abs=0.001)


# SPACING OF THE REAL SLICE

def test_every_pair_clears_the_minimum(rows):
    least = hardening()["spacing_min"]
    assert [row[:2] for row in rows] == PAIRS
    assert all(row[2] >= least for row in rows), [(a, b, spacing.shown(d)) for a, b, d, _ in rows]


def test_least_pair_is_named(built, rows, capsys):
    assert spacing.main([CELL, "--gds", str(built.gds)]) == 0
    lines = capsys.readouterr().out.splitlines()
    least = min(row[2] for row in rows)
    first = next(row for row in rows if row[2] == least)
    assert [line.split()[:3] for line in lines if line.endswith(" least")] == \
        [[first[0], first[1], spacing.shown(least)]]
    assert lines[-1] == f"least_um = {spacing.shown(least)}"


# PLANTED FAULT

def test_spacing_fault_brings_a_pair_below_the_minimum(tmp_path, rules, rows):
    root = tmp_path / "patched"
    for folder in ("cureg", "rules", "cells"):
        shutil.copytree(ROOT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "cureg.limits.toml", root / "signoff")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "spacing_pairs.patch")],
                   cwd=root, check=True)
    result = tile_command(root, root, root / "build")
    assert result.returncode == 0, result.stderr

    node_a, node_b, distance, _ = spacing.least(
        spacing.measure(root / "build" / "gds" / f"{CELL}.gds", CELL, PAIRS, rules))
    assert {node_a, node_b} == {"MHold", "MSetup"}
    assert distance < hardening()["spacing_min"]
    [clean] = [row[2] for row in rows if row[:2] == (node_a, node_b)]
    assert clean >= hardening()["spacing_min"]


# BAD FLOORPLANS

@pytest.fixture
def tile_with(tmp_path, monkeypatch, rules, leaves):
    """Tile the slice from an edited floorplan, with the sub-leaves already solved."""
    root = tmp_path / "root"
    (root / "cells" / "tff").mkdir(parents=True)
    monkeypatch.setattr(tile, "ROOT", root)
    monkeypatch.setattr(tile, "sub_layouts", lambda *_: (dict(leaves), []))

    def run(*edits, text=None):
        if text is None:
            text = FLOORPLAN.read_text()
            for old, new in edits:
                assert text.count(old) == 1, old
                text = text.replace(old, new)
        if text is not False:
            (root / "cells" / "tff" / "tff.floorplan.toml").write_text(text)
        return tile.build("tff", rules, views=tmp_path / "views", out=tmp_path / "build")

    return run


XOUT = '[[place]]\ninstance = "XOUT"\n'


@pytest.mark.parametrize("edits, says", [
    ([(XOUT, "")], "XOUT not placed"),
    ([("[metal3]", XOUT + "\n[metal3]")], "XOUT placed twice"),
    ([("[metal3]", '[[place]]\ninstance = "XQB"\n\n[metal3]')], "no instance XQB"),
    ([("SSetup = 6\n", "")], "no Metal3 track for SSetup"),
    ([("SSetup = 6", "SSetup = 6\nD = 2")], "Metal3 track for D, which joins no two pins"),
    ([("MSetup = 3", "MSetup = 6")], "Metal3 runs of MFdbk and MSetup meet on track 6"),
    ([("SSetup = 6", "SSetup = 0")], "Metal3 track 0 of SSetup is not inside the row"),
    ([("SSetup = 6", "SSetup = 9")], "Metal3 track 9 of SSetup is not inside the row"),
    ([("[metal3]", "[metal3")], "tff.floorplan.toml: "),
], ids=["left out", "twice", "unknown", "no track", "idle track", "runs meet", "track 0", "track 9",
        "garbled"])
def test_bad_floorplan(tile_with, edits, says):
    with pytest.raises(tile.TileError, match=says):
        tile_with(*edits)


def test_edge_tracks_are_inside_the_row(tile_with, rules):
    source, *_ = tile_with(("MSetup = 3", "MSetup = 8"), ("CN = 2", "CN = 1"))
    tracks = {run["net"]: run["y"] // rules.su("track") for run in source["routes"]}
    assert (tracks["MSetup"], tracks["CN"]) == (8, 1)


@pytest.mark.parametrize("edits, text, says", [
    ([('instance = "XMCELEM"\n', 'instance = "XMCELEM"\nflip = "false"\n')], None, "not true or false"),
    ([("SSetup = 6", "SSetup = true")], None, "Metal3 track True of SSetup"),
    ([], "place = 3\n[metal3]\nCN = 2\n", "list of \\[\\[place\\]\\] tables"),
    ([("max_sites = 8", "max_site = 8")], None, "unknown keys in \\[leaf\\]: max_site"),
], ids=["flip string", "boolean track", "place number", "leaf key"])
def test_garbled_floorplan_value(tile_with, edits, text, says):
    with pytest.raises(tile.TileError, match=says):
        tile_with(*edits, text=text)


def test_missing_floorplan(tile_with):
    with pytest.raises(tile.TileError, match="tff.floorplan.toml: no floorplan"):
        tile_with(text=False)


def test_top_cell_with_a_device_of_its_own(tmp_path, monkeypatch, rules):
    folder = tmp_path / "cells" / "tff"
    folder.mkdir(parents=True)
    text = SCHEMATIC.read_text()
    pininfo = "*.PININFO D:I CLK:I Q:O QN:O QF:O VDD:B VSS:B\n"
    assert text.count(pininfo) == 1
    (folder / SCHEMATIC.name).write_text(
        text.replace(pininfo, pininfo + "MEXTRA QN D VSS VSS sg13_lv_nmos w=0.50u l=0.13u\n"))
    monkeypatch.setattr(cells, "ROOT", tmp_path)
    with pytest.raises(tile.TileError, match=f"{CELL} has devices of its own"):
        tile.build("tff", rules, views=tmp_path / "views", out=tmp_path / "build")


# RUNS SHARING A TRACK

@pytest.mark.parametrize("west, east", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("short, meets", [(0, False), (1, True)], ids=["at M3.b", "1 step short"])
def test_runs_on_one_track_keep_m3b(rules, west, east, short, meets):
    cap = rules.r("V2.a") // 2 + rules.r("M3.c1")
    start = 300 + 2 * cap + rules.r("M3.b") - short
    found = {west: [(100, 168, "X1"), (300, 252, "X2")],
             east: [(start, 168, "X3"), (start + 200, 252, "X4")]}
    top = SimpleNamespace(name="case", ports=[])
    plan = {"metal3": {"A": 2, "B": 2}}
    if meets:
        with pytest.raises(tile.TileError, match="Metal3 runs of A and B meet on track 2"):
            tile.routes(top, found, plan, rules)
    else:
        runs = tile.routes(top, found, plan, rules)
        assert {run["net"]: (run["x0"], run["x1"]) for run in runs} == \
            {west: (100, 300), east: (start, start + 200)}
