import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cureg import cells, netlist, tile
from cureg.cli import main
from cureg.leaf import backends, brute, generate
from cureg.leaf.draw import least_metal1_um2, shapes
from cureg.leaf.layout_model import LeafModel, least_jog
from cureg.leaf.model import Model, ModelError, NotOptimal
from cureg.rules import ROOT, RuleError, Rules

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rules():
    return Rules()


def read(name, rules):
    return netlist.read(CASES / name, rules.devices)


def celem(rules):
    return netlist.read(generate.schematic_path("celem"), rules.devices)


# OPTIMUM AGAINST THE EXHAUSTIVE SEARCH

def test_inverter_optimum_equals_exhaustive(rules):
    case = tomllib.loads((CASES / "inverter.toml").read_text())
    leaf = LeafModel(read("inverter.sp", rules), rules, **case)
    exhaustive = brute.search(leaf.model, 2_000_000)
    assert exhaustive.objective[1] >= 1      # the optimum uses a Metal2 strap
    for solver in ("z3", "ortools"):
        solution = backends.solve(leaf.model, solver, generate.LIMITS[solver])
        assert solution.objective == exhaustive.objective, solver


@pytest.mark.parametrize("cell", [c for c in cells.built_by("leaf") if "solver" in c],
                         ids=lambda c: c["short"])
def test_solvers_agree(rules, cell):
    subckt = netlist.read(cells.schematic(cell), rules.devices)
    mixed = len({d.model.startswith("sg13_hv") for d in subckt.devices}) > 1
    for part in tile.split_parts(subckt, rules).values() if mixed else [subckt]:
        objectives = {}
        for solver in ("z3", "ortools"):
            _, solution = generate.solve(part, rules, solver, max_sites=cell.get("max_sites", 8))
            objectives[solver] = solution.objective
        assert objectives["z3"] == objectives["ortools"], part.name


# METAL1 UNDER STRAPS

def shifter_input(rules):
    """The up-shifter's LV part: its 0.30 um NMOS has a lone contact on AN."""
    subckt = netlist.read(cells.schematic(cells.find("lsup")), rules.devices)
    return tile.split_parts(subckt, rules)["lv"]


def least_metal1(leaf, solution, subckt, rules):
    return least_metal1_um2(shapes(generate.source_of(leaf, solution, subckt, "test"), rules),
                            rules)


def test_strap_over_a_lone_contact_falls_under_m1_d_without_jogs(rules):
    part = shifter_input(rules)
    leaf = LeafModel(part, rules, max_sites=20)
    solution = backends.solve(leaf.model, "ortools", generate.LIMITS["ortools"])
    assert generate.source_of(leaf, solution, part, "test")["straps"]
    assert least_metal1(leaf, solution, part, rules) < rules.rule("M1.d")


@pytest.mark.parametrize("solver", ["z3", "ortools"])
def test_leaf_is_solved_again_with_jogs_to_m1_d(rules, solver):
    part = shifter_input(rules)
    leaf, solution = generate.solve(part, rules, solver, max_sites=20)
    assert leaf.strap_jogs
    assert least_metal1(leaf, solution, part, rules) >= rules.rule("M1.d")
    strap = generate.source_of(leaf, solution, part, "test")["straps"][0]
    assert abs(strap["x"] - strap["contact"]) >= least_jog(rules.units(0.30), rules)


def test_leaf_with_enough_metal1_is_solved_once(rules):
    leaf, _ = generate.solve(celem(rules), rules, "ortools")
    assert not leaf.strap_jogs


def test_metal1_still_under_m1_d_is_refused(rules, monkeypatch):
    monkeypatch.setattr(generate, "least_metal1_um2", lambda boxes, rules: 0.0899)
    with pytest.raises(ModelError, match="0.0899 um2 is under M1.d"):
        generate.solve(shifter_input(rules), rules, "ortools", max_sites=20)


@pytest.mark.parametrize("width, jogs", [(0.30, True), (0.63, True), (0.64, False)])
def test_least_jog_by_contacts_in_the_column(rules, width, jogs):
    # 0.63 um holds one contact and 0.64 um two (Cnt.a, Cnt.b and Cnt.c)
    assert (least_jog(rules.units(width), rules) > 0) is jogs


def test_east_contact_takes_the_jog_of_a_narrower_neighbour(rules, tmp_path):
    path = tmp_path / "steps.sp"
    path.write_text(".subckt case_steps A B Y VDD VSS\n*.PININFO A:I B:I Y:O VDD:B VSS:B\n"
                    "MN1 n1 A VSS VSS sg13_lv_nmos w=0.70u l=0.13u\n"
                    "MN2 Y B n1 VSS sg13_lv_nmos w=0.30u l=0.13u\n.ends\n")
    leaf = LeafModel(netlist.read(path, rules.devices), rules, strap_jogs=True)
    wide, narrow = (next(slot for slot in leaf.slots if slot.device.name == name)
                    for name in ("MN1", "MN2"))
    lone = least_jog(rules.units(0.70), rules)
    assert lone <= 0
    found = leaf._least_jogs(wide, "right")
    assert [(suffix, jog) for suffix, _, jog in found] == \
        [("", lone), (".MN2", least_jog(rules.units(0.30), rules))]
    assert found[1][1] == [leaf.shares[("MN1", "MN2")][0]]
    assert [suffix for suffix, *_ in leaf._least_jogs(wide, "left")] == [""]
    assert [suffix for suffix, *_ in leaf._least_jogs(narrow, "right")] == [""]


def test_least_jog_is_just_enough_for_m1_d(rules):
    jog = least_jog(rules.units(0.30), rules)
    patch_x = rules.r("V1.a") // 2 + rules.r("V1.c")
    patch_y = rules.r("V1.a") // 2 + rules.r("V1.c1")
    area = lambda j: (j + 2 * patch_x) * 2 * patch_y * rules.grid ** 2
    assert area(jog) >= rules.rule("M1.d") > area(jog - 1)


def test_least_metal1_of_merged_and_separate_pieces(rules):
    boxes = [("Metal1", 0, 0, 10, 10), ("Metal1", 5, 0, 20, 10), ("Metal1", 40, 0, 44, 10),
             ("Metal2", 100, 0, 101, 1)]
    assert least_metal1_um2(boxes, rules) == pytest.approx(40 * rules.grid ** 2)
    assert least_metal1_um2(boxes[:2], rules) == pytest.approx(200 * rules.grid ** 2)
    assert least_metal1_um2(boxes[3:], rules) is None


SOLVED = [path for path in sorted(ROOT.glob("cells/*/*.layout.json"))
          if json.loads(path.read_text()).get("devices")]


def test_every_solved_leaf_is_listed_below():
    assert {path.stem.removesuffix(".layout") for path in SOLVED} >= {
        "cureg_celem_1", "cureg_tdly_1", "cureg_isoclamp_1", "cureg_lsup_1_lv", "cureg_lsup_1_hv",
        "cureg_tff_clk", "cureg_tff_inv", "cureg_tff_out", "cureg_tff_tinv", "cureg_tff_tinv2"}


@pytest.mark.parametrize("path", SOLVED, ids=lambda p: p.name)
def test_committed_leaves_keep_m1_d(rules, path):
    source = json.loads(path.read_text())
    assert least_metal1_um2(shapes(source, rules), rules) >= rules.rule("M1.d")


# METAL2

@pytest.mark.parametrize("solver", ["z3", "ortools"])
def test_metal2_routes_what_metal1_cannot(rules, solver):
    subckt = read("metal2_buffer.sp", rules)
    leaf = LeafModel(subckt, rules, max_sites=4)
    solution = backends.solve(leaf.model, solver, generate.LIMITS[solver])
    source = generate.source_of(leaf, solution, subckt, "test")
    assert source["width_sites"] == 4 and source["objective"]["metal2"] == len(source["straps"]) >= 1
    without = LeafModel(subckt, rules, max_sites=4, metal2=False)
    with pytest.raises(NotOptimal):
        backends.solve(without.model, solver, generate.LIMITS[solver])


def test_objective_takes_metal2_after_width(rules):
    leaf = LeafModel(read("inverter.sp", rules), rules)
    names = [name for name, _ in leaf.model.objectives]
    assert names == ["width_sites", "metal2", "wire_length", "diffusion_span", "pin_reach"]


def test_pins_sit_on_distinct_site_columns_inside_their_wires(rules):
    subckt = read("metal2_buffer.sp", rules)
    leaf, solution = generate.solve(subckt, rules, "ortools", max_sites=4)
    source = generate.source_of(leaf, solution, subckt, "test")
    site = rules.su("site_width")
    columns = [pin["x"] for pin in source["pins"]]
    assert sorted(p["net"] for p in source["pins"]) == ["A", "Y"]
    assert len(set(columns)) == len(columns) and all(x % site == 0 for x in columns)
    wires = {w["net"]: w for w in source["wires"]}
    reach = rules.r("V1.a") // 2 + rules.r("V1.c1")
    for pin in source["pins"]:
        assert wires[pin["net"]]["x0"] + reach <= pin["x"] <= wires[pin["net"]]["x1"] - reach
    for strap in source["straps"]:
        assert strap["x"] % site == 0 and strap["x"] not in columns


@pytest.mark.parametrize("order", [(3, 5), (5, 3)])
def test_least_and_greatest_in_both_orders(order):
    model = Model("order")
    a = model.int_var("a", order[0], order[0])
    b = model.int_var("b", order[1], order[1])
    least = model.int_var("least", 0, 9)
    most = model.int_var("most", 0, 9)
    model.branching = [a, b, least, most]
    model.minimum(least, [(None, a), (None, b)], "least")
    model.maximum(most, [(None, a), (None, b)], "most")
    model.minimize("spread", most - least)
    for solution in (backends.solve(model, "z3", 10**6), backends.solve(model, "ortools", 10**4),
                     brute.search(model, 10**4)):
        assert (solution[least], solution[most]) == (3, 5)


# COUNT LIMITS

@pytest.mark.parametrize("solver, limit", [("z3", 1000), ("ortools", 0)])
def test_small_limit_fails_and_draws_nothing(tmp_path, rules, solver, limit):
    with pytest.raises(NotOptimal):
        generate.build("celem", rules, solver, limit=limit, views=tmp_path / "views",
                       out=tmp_path / "build")
    assert not any(tmp_path.rglob("*.*"))


def test_cli_small_limit_exits_nonzero(tmp_path, capsys):
    code = main(["leaf", "celem", "--solver", "z3", "--limit", "1000",
                 "--views", str(tmp_path / "v"), "--out", str(tmp_path / "b")])
    assert code != 0
    assert "rlimit" in capsys.readouterr().err
    assert not any(tmp_path.rglob("*.*"))


# POLY SPACING (design review DR6)

GAP = """
import json, sys
from cureg import cells, netlist
from cureg.leaf import generate
from cureg.rules import Rules
rules = Rules()
subckt = netlist.read(sys.argv[1], rules.devices)
leaf, solution = generate.solve(subckt, rules, "z3")
source = generate.source_of(leaf, solution, subckt, "test")
gates = sorted(d["gate"] for d in source["devices"] if d["row"] == "n")
gap = (gates[1] - gates[0] - rules.units(0.13)) * rules.grid
print(json.dumps({"gap": gap, "poly": source["poly"]}))
"""


def stacked_gap(schematic, tmp_path, fault=None):
    """Stacked gap of the two NMOS and the poly drawn, from the package or a patched copy."""
    root = tmp_path / ("patched" if fault else "clean")
    shutil.copytree(ROOT / "cureg", root / "cureg")
    shutil.copytree(ROOT / "rules", root / "rules")
    if fault:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / fault)],
                       cwd=root, check=True)
    result = subprocess.run([sys.executable, "-c", GAP, str(schematic)], cwd=root, check=True,
                            capture_output=True, text=True)
    return json.loads(result.stdout)


def test_stacked_gates_sit_at_gat_b(rules, tmp_path):
    with_rule = stacked_gap(CASES / "stack.sp", tmp_path)
    assert with_rule["gap"] == pytest.approx(rules.rule("Gat.b"))
    without_rule = stacked_gap(CASES / "stack.sp", tmp_path, "poly_spacing_deleted.patch")
    assert without_rule["gap"] < rules.rule("Gat.b")
    assert with_rule["poly"] != without_rule["poly"]


@pytest.mark.xfail(strict=True, reason="listed miss plan:test:celem-stacked-gap: B's poly pad sits "
                   "between the stacked gates and holds them 0.35 um apart")
def test_celem_stacked_gates_sit_at_gat_b(rules, tmp_path):
    gap = stacked_gap(generate.schematic_path("celem"), tmp_path)["gap"]
    assert gap == pytest.approx(rules.rule("Gat.b"))


# BAD INPUT

@pytest.mark.parametrize("width, refused", [(0.295, True), (0.30, False)])
def test_device_narrower_than_a_contact_is_refused(rules, tmp_path, width, refused):
    text = (CASES / "inverter.sp").read_text()
    assert text.count("w=0.50u") == 1
    (tmp_path / "inverter.sp").write_text(text.replace("w=0.50u", f"w={width}u"))
    subckt = netlist.read(tmp_path / "inverter.sp", rules.devices)
    if refused:
        with pytest.raises(ModelError, match="narrower than a contact"):
            LeafModel(subckt, rules, max_sites=4)
    else:
        LeafModel(subckt, rules, max_sites=4)


def test_garbled_line(rules):
    with pytest.raises(netlist.NetlistError, match="garbled.sp:3"):
        read("garbled.sp", rules)


def test_unknown_device(rules):
    with pytest.raises(netlist.NetlistError, match="nfet_lv"):
        read("unknown_device.sp", rules)


def test_unknown_kit():
    with pytest.raises(RuleError, match="nokit"):
        Rules(kit="nokit")


def test_missing_schematic(rules, tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such schematic"):
        netlist.read(tmp_path / "none.sp", rules.devices)


@pytest.mark.parametrize("argv, says", [
    (["leaf", "nosuchcell"], "unknown cell"),
    (["leaf", "celem", "--kit", "nokit"], "nokit"),
])
def test_cli_bad_input(argv, says, capsys):
    assert main(argv) != 0
    assert says in capsys.readouterr().err


# COMMITTED SOURCE

@pytest.mark.parametrize("cell", cells.built_by("leaf"), ids=lambda c: c["short"])
def test_layout_source_names_its_command(cell):
    path = ROOT / "cells" / cell["short"] / f"{cell['name']}.layout.json"
    source = json.loads(path.read_text())
    solver = f" --solver {cell['solver']}" if "solver" in cell else ""
    assert source["generated_by"] == f"cureg leaf {cell['short']}{solver}"


def test_tap_has_no_devices_and_is_a_welltap(tmp_path, rules):
    source, paths, _ = generate.build("tap", rules, views=tmp_path, out=tmp_path / "build")
    assert source["devices"] == [] and source["width_sites"] == 1
    assert "CLASS CORE WELLTAP ;" in paths["lef"].read_text()


def test_device_in_a_tap_schematic_is_refused(tmp_path, rules, monkeypatch):
    folder = tmp_path / "cells" / "tap"
    folder.mkdir(parents=True)
    (folder / "cureg_tap_1.sp").write_text(".subckt cureg_tap_1 VDD VSS\n"
                                           "M1 VDD VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n.ends\n")
    monkeypatch.setattr(cells, "ROOT", tmp_path)
    with pytest.raises(netlist.NetlistError, match="drawn without devices"):
        generate.build("tap", rules, views=tmp_path, out=tmp_path / "build")
