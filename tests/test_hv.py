import json
from pathlib import Path

import klayout.db as db
import pytest

from cureg import cells, netlist, tile
from cureg.cli import main
from cureg.leaf import generate
from cureg.leaf.draw import area_um2, shapes
from cureg.leaf.layout_model import LeafModel
from cureg.leaf.model import ModelError
from cureg import rules as rules_module
from cureg.rules import ROOT, Rules

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rules():
    return Rules()


def um(rules, *keys):
    return rules.s(*keys)


# HV TEMPLATE AGAINST THE KIT'S RULES (design review DR16)

def test_hv_row_edges_follow_the_rules(rules):
    rule = rules.rule
    tie = rules.s("tap", "height") / 2
    hv = lambda key: rules.s("hv", key)
    assert hv("n_bottom") == pytest.approx(tie + rules.s("tap", "psd_overhang") + rule("pSD.j1"))
    assert hv("n_top_max") == pytest.approx(hv("nwell_bottom") - rule("NW.d1"))
    assert hv("n_top_max") - hv("n_bottom") == pytest.approx(0.60)
    assert hv("p_bottom_min") == pytest.approx(hv("nwell_bottom") + rule("NW.c1"))
    assert hv("p_top") == pytest.approx(hv("tie_bottom") - rule("pSD.d1") - rule("pSD.i1"))
    assert hv("nwell_top") == pytest.approx(hv("tie_top") + rule("NW.e1"))
    assert hv("edge_inset") >= max(rule("NW.c1"), rule("NW.e1"))
    assert hv("tgo_inset") == pytest.approx(rule("TGO.a"))
    assert hv("tgo_bottom") == pytest.approx(-tie - rule("TGO.a"))
    assert hv("tgo_top") >= hv("tie_top") + rule("TGO.a")
    assert hv("poly_inset") == pytest.approx(rule("Gat.b1") / 2)
    assert hv("tgo_to_lv_nwell") + hv("tgo_nwell_inset") >= rule("NW.b1")
    # a flipped copy's ThickGateOx meets this one at the row edge (TGO.e)
    assert hv("tgo_top") == pytest.approx(rules.s("row_height"))
    # the first NMOS gate sits TGO.c inside the oxide, past its contact
    assert hv("tgo_inset") + rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f") >= rule("TGO.c")
    # the tie's Metal1 keeps M1.b to the VDD rail and holds a Via1 with V1.c
    low, high = hv("tie_metal")
    rail = rules.s("row_height") - rules.s("rail", "width") / 2
    assert rail - high >= rule("M1.b") - 1e-9
    assert high - low >= rule("V1.a") + 2 * rule("V1.c")
    assert hv("tie_bottom") + rule("Cnt.c") <= high - rule("Cnt.a") + 1e-9


def test_hv_nmos_folds_into_fingers_that_fit(rules):
    subckt = netlist.read(cells.schematic(cells.find("lsup")), rules.devices)
    hv = tile.split_parts(subckt, rules)["hv"]
    leaf = LeafModel(hv, rules, max_sites=20)
    fingers = {d.name: d.w for d in leaf.devices if d.kind == "n"}
    assert fingers == {f"MN{k}.{f}": 0.6 for k in (1, 2) for f in range(3)}


def test_fold_with_no_equal_fingers_on_the_grid_fails(rules, tmp_path):
    path = tmp_path / "odd.sp"
    path.write_text(".subckt odd A Y VDDH VSS\n*.PININFO A:I Y:O VDDH:B VSS:B\n"
                    "MP Y A VDDH VDDH sg13_hv_pmos w=0.30u l=0.45u\n"
                    "MN Y A VSS VSS sg13_hv_nmos w=0.605u l=0.45u\n.ends\n")
    with pytest.raises(ModelError, match="folds into no equal fingers"):
        LeafModel(netlist.read(path, rules.devices), rules)


def test_hv_gate_under_the_3v3_length_fails(rules, tmp_path):
    path = tmp_path / "short.sp"
    path.write_text(".subckt short A Y VDDH VSS\n*.PININFO A:I Y:O VDDH:B VSS:B\n"
                    "MP Y A VDDH VDDH sg13_hv_pmos w=0.30u l=0.40u\n"
                    "MN Y A VSS VSS sg13_hv_nmos w=0.30u l=0.40u\n.ends\n")
    with pytest.raises(ModelError, match="MN: l=0.4 um, under the 3.3 V gate length of 0.45"):
        LeafModel(netlist.read(path, rules.devices), rules)


def test_mixed_leaf_is_refused_by_one_template(rules):
    subckt = netlist.read(cells.schematic(cells.find("lsup")), rules.devices)
    with pytest.raises(ModelError, match="LV and HV devices in one leaf"):
        LeafModel(subckt, rules)


def test_split_parts_share_only_their_common_nets(rules):
    subckt = netlist.read(cells.schematic(cells.find("lsup")), rules.devices)
    parts = tile.split_parts(subckt, rules)
    assert parts["lv"].ports == ["A", "AN", "VDD", "VSS"]
    assert parts["hv"].ports == ["A", "X", "AN", "VDDH", "VSS"]


def test_nets_that_differ_only_in_case_are_refused(rules, tmp_path):
    path = tmp_path / "case.sp"
    path.write_text(".subckt case A Y VDD VSS\nMP n1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u\n"
                    "MP2 Y A N1 VDD sg13_lv_pmos w=0.3u l=0.13u\n"
                    "MN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="N1 and n1 differ only in case"):
        netlist.read(path, rules.devices)


# DRAWN HV CELLS

HV_CELLS = ["cureg_lsup_1", "cureg_isoclamp_1"]


def layout(cell):
    ly = db.Layout()
    ly.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    return ly, ly.top_cell()


def region(ly, top, rules, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*rules.layers[name])))


@pytest.mark.parametrize("cell", HV_CELLS)
def test_thick_oxide_covers_every_hv_gate_and_no_lv_gate(rules, cell):
    ly, top = layout(cell)
    gates = region(ly, top, rules, "GatPoly") & region(ly, top, rules, "Activ")
    oxide = region(ly, top, rules, "ThickGateOx")
    devices = netlist.read(cells.schematic(cells.find(cell)), rules.devices).devices
    lv = [d for d in devices if d.model.startswith("sg13_lv")]
    hv = [d for d in devices if d.model.startswith("sg13_hv")]
    fingers = sum(round(d.w / 0.6 + 0.49) if d.kind == "n" else 1 for d in hv)
    assert (gates & oxide).count() == fingers
    assert (gates - oxide).count() == len(lv)


@pytest.mark.parametrize("cell", HV_CELLS)
def test_vddh_pin_is_on_metal3_and_rails_carry_vdd_and_vss_only(cell):
    lef = (ROOT / "lef" / f"{cell}.lef").read_text()
    pins = {}
    for block in lef.split("  PIN ")[1:]:
        name = block.split()[0]
        block = block.split(f"  END {name}")[0]
        pins[name] = {line.split()[1] for line in block.splitlines() if line.strip().startswith("LAYER")}
    assert pins["VDDH"] == {"Metal3"}
    assert pins["VSS"] == {"Metal1"}
    assert "CLASS BLOCK ;" in lef and "SITE" not in lef


@pytest.mark.parametrize("cell", HV_CELLS)
def test_vddh_tie_lies_inside_the_cell_and_never_under_the_vdd_rail(rules, cell):
    ly, top = layout(cell)
    activ = region(ly, top, rules, "Activ")
    well = region(ly, top, rules, "NWell")
    oxide = region(ly, top, rules, "ThickGateOx")
    height = rules.s("row_height")
    rail = rules.s("rail", "width") / 2
    dbu = ly.dbu
    band = db.Region(db.Box(-10 / dbu, (height - rail) / dbu, 100 / dbu, (height + rail) / dbu))
    assert (activ & well & oxide & band).is_empty()
    ties = activ & well & oxide - region(ly, top, rules, "pSD")
    assert not ties.is_empty()
    assert ties.bbox().top * dbu < height - rail


def test_hv_gate_poly_is_as_long_as_each_device(rules):
    for short in ("iso", "lsup"):
        for path in (ROOT / "cells" / short).glob("*.layout.json"):
            source = json.loads(path.read_text())
            for device in source.get("devices", []):
                poly = [p for p in source["poly"] if p["x0"] == device["gate"]]
                assert poly and all(p["x1"] - p["x0"] == device["length"] for p in poly), \
                    (path.name, device["name"])


# AREA BEFORE WRITING (design review DR17)

def test_area_is_the_bounding_box_of_every_drawn_layer(rules):
    source = json.loads((ROOT / "cells" / "iso" / "cureg_isoclamp_1.layout.json").read_text())
    width = source["width_sites"] * rules.s("site_width")
    height = rules.s("hv", "nwell_top") - rules.s("hv", "tgo_bottom")
    assert area_um2(shapes(source, rules), rules) == pytest.approx(width * height)


def test_area_line_names_the_locked_row(rules):
    line = generate.check_area("cureg_isoclamp_1", 23.71)
    assert "row isoclamp_area at most 40 um2" in line


@pytest.mark.parametrize("drawn", [40.01, 60.01])
def test_area_just_past_the_row_writes_nothing(drawn):
    cell = "cureg_isoclamp_1" if drawn < 50 else "cureg_lsup_1"
    with pytest.raises(ModelError, match="over the row, so no view is written"):
        generate.check_area(cell, drawn)


def test_leaf_over_its_row_writes_no_view(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "isoclamp_area"\nfigure = "cureg_isoclamp_1.area_um2"\n'
                      'max = 20\n')
    monkeypatch.setattr(rules_module, "LIMITS", limits)
    assert main(["leaf", "iso", "--solver", "ortools", "--views", str(tmp_path / "v"),
                 "--out", str(tmp_path / "b")]) != 0
    assert not (tmp_path / "v").exists() and not (tmp_path / "b").exists()


@pytest.mark.parametrize("text, says", [
    ('[[spec]]\nname = "isoclamp_area"\nfigure = "cureg_isoclamp_1.area_um2"\n', "max of isoclamp_area is None"),
    ("[[spec]\n", "limits.toml"),
])
def test_garbled_area_row_fails(tmp_path, text, says):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(ModelError, match=says):
        generate.check_area("cureg_isoclamp_1", 10.0, limits)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ModelError, match="missing limits file"):
        generate.check_area("cureg_isoclamp_1", 10.0, tmp_path / "none.toml")


def test_well_gap_of_the_shifter_keeps_the_lv_part_clear(rules):
    source = json.loads((ROOT / "cells" / "lsup" / "cureg_lsup_1.layout.json").read_text())
    gap = source["gap_sites"] * rules.s("site_width")
    assert gap >= rules.s("tap", "nwell_overhang") + rules.rule("NW.b1")
    assert gap >= max(rules.rule("TGO.b"), rules.rule("TGO.d"))
    lv, hv = source["instances"]
    assert hv["x"] - (lv["x"] + lv["width"]) == rules.units(gap)

