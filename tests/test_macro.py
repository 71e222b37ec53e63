import copy
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from cureg import macro, netlist, tile
from cureg.rules import ROOT, Rules

BIT_NETLIST = ROOT / "build" / "extracted" / "cureg_bit_1.spice"
RULES = Rules()
MACRO_NETLIST = ROOT / "build" / "extracted" / "cureg_reg8.spice"


@pytest.fixture(scope="module")
def rules():
    return Rules()


def macro_command(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "cureg.cli", "macro", *args], cwd=cwd,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The macro from the committed layout sources and the bit's characterisation under build/."""
    folder = tmp_path_factory.mktemp("reg8")
    views, out = folder / "views", folder / "build"
    shutil.copytree(ROOT / "cells", views / "cells")
    result = macro_command("--bits", "8", "--views", str(views), "--out", str(out), "--netlist",
                           str(MACRO_NETLIST))
    assert result.returncode == 0, result.stderr
    return SimpleNamespace(views=views, out=out, stdout=result.stdout)


@pytest.fixture(scope="module")
def parts(rules):
    plan = macro.read_plan(macro.plan_path("reg8"))
    layout = json.loads((ROOT / "cells" / "bit" / "cureg_bit_1.layout.json").read_text())
    bit = tile.flattened(layout, rules, ROOT)
    tap = tile.committed("cureg_tap_1", ROOT)
    top = netlist.read(ROOT / "cells" / "reg8" / "cureg_reg8.sp", rules.devices, name="cureg_reg8")
    return SimpleNamespace(plan=plan, bit=bit, tap=tap, top=top)


def lef_pins(path, pin):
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


# BIT COUNTS

@pytest.mark.parametrize("bits", ["4", "16", "0"])
def test_other_bit_counts_are_refused(bits):
    result = macro_command("--bits", bits, "--out", "/nonexistent")
    assert result.returncode == 1
    assert f"{bits} bits is not signed off; the signed-off bit counts are 8" in result.stderr


def test_schematic_must_hold_the_bits(tmp_path, rules, monkeypatch):
    text = (ROOT / "cells" / "reg8" / "cureg_reg8.sp").read_text()
    schematic = tmp_path / "cureg_reg8.sp"
    schematic.write_text(text.replace("XB7 D[7] CLK ISO Q[7] CTRL[7] VDD VDDH VSS cureg_bit_1\n", ""))
    monkeypatch.setattr(macro.cells, "schematic", lambda entry: schematic)
    with pytest.raises(macro.MacroError, match="must hold 8 cureg_bit_1 and nothing else"):
        macro.build(8, rules, views_root=tmp_path, out=tmp_path / "out")


# BIT VIEWS

def char_copy(tmp_path):
    folder = tmp_path / "char"
    for corner in ("typ", "slow"):
        found = ROOT / "build" / "char" / corner / "cureg_bit_1" / "result.json"
        (folder / corner / "cureg_bit_1").mkdir(parents=True)
        shutil.copy(found, folder / corner / "cureg_bit_1" / "result.json")
    return folder


def test_missing_bit_characterisation_is_named(tmp_path):
    folder = char_copy(tmp_path)
    (folder / "slow" / "cureg_bit_1" / "result.json").unlink()
    plan = macro.read_plan(macro.plan_path("reg8"))
    with pytest.raises(macro.MacroError, match=r"missing bit view .*slow/cureg_bit_1/result.json; "
                                               r"run cureg char bit --corner slow"):
        macro.bit_results(plan, ROOT, folder)


def test_missing_bit_layout_is_named(tmp_path):
    plan = macro.read_plan(macro.plan_path("reg8"))
    with pytest.raises(macro.MacroError, match="missing bit view .*cells/bit/cureg_bit_1.layout.json"):
        macro.bit_results(plan, tmp_path, char_copy(tmp_path))


def test_characterisation_older_than_the_netlist_is_stale(tmp_path):
    folder = char_copy(tmp_path)
    older = BIT_NETLIST.stat().st_mtime - 60
    os.utime(folder / "typ" / "cureg_bit_1" / "result.json", (older, older))
    plan = macro.read_plan(macro.plan_path("reg8"))
    with pytest.raises(macro.MacroError, match=r"stale bit view .*typ/cureg_bit_1/result.json: "
                                               r"older than .*cureg_bit_1.spice"):
        macro.bit_results(plan, ROOT, folder)


def test_characterisation_of_another_layout_is_stale(tmp_path, rules):
    plan = macro.read_plan(macro.plan_path("reg8"))
    layout, results = macro.bit_results(plan, ROOT, char_copy(tmp_path))
    macro.check_area(layout, results, rules)
    results["slow"] = dict(results["slow"], area=results["slow"]["area"] + 0.48 * 3.78)
    with pytest.raises(macro.MacroError, match="stale bit view build/char/slow/cureg_bit_1"):
        macro.check_area(layout, results, rules)


# CLEARANCE

def test_floorplan_keeps_clear(parts, rules):
    drawn, joins, labels, size, own = macro.build_geometry(parts.plan, parts.top, parts.bit, parts.tap,
                                                      rules, 8)
    macro.check_clearance(drawn, joins, rules, own)
    assert size == (12096, 6216)


@pytest.mark.parametrize("table, net, value, says", [
    ("column", "CLK", 5, "CLK: Metal3 at .* of the rows' Metal3"),
    ("edge", "Q", ["west", 2], r"Q\[0\]: Metal3 at .* of the rows' Metal3"),
    ("stripes", "VDD", [29.76], "VDD and VSS: Metal4"),
    ("stripes", "VDDH", [20.0], "VDDH: Via3 at .* lands on no Metal3"),
    ("stripes", "VDD", [55.0], "VDD: Via1 at .* lands on no Metal1"),
])
def test_floorplan_faults_are_caught(parts, rules, table, net, value, says):
    plan = copy.deepcopy(parts.plan)
    plan[table][net] = value
    drawn, joins, labels, size, own = macro.build_geometry(plan, parts.top, parts.bit, parts.tap, rules, 8)
    with pytest.raises(macro.MacroError, match=says):
        macro.check_clearance(drawn, joins, rules, own)


def test_subtract_leaves_the_holes_out():
    boxes = macro.subtract((0, 0, 10, 10), [(2, 2, 4, 4), (6, -1, 11, 3)])
    area = sum((b[2] - b[0]) * (b[3] - b[1]) for b in boxes)
    assert area == 100 - 4 - 12
    for hole in [(2, 2, 4, 4), (6, 0, 10, 3)]:
        assert not any(macro.close(hole, box, 0) for box in boxes)


@pytest.mark.parametrize("text, says", [
    ("[macro]\nrow = \"cureg_bit_1\"\n", r"no \[edge\] table"),
    ("[macro]\nrow = 1\n[edge]\n[column]\n[stripes]\n", "takes row, tap, signed_off and margin"),
    ("[macro]\nrow = \"a\"\ntap = \"b\"\nsigned_off = [8]\nmargin = [0, 0]\n[edge]\nD = [\"north\", 1]\n"
     "[column]\n[stripes]\n", "edge of D is"),
    ("[macro]\nrow = \"a\"\ntap = \"b\"\nsigned_off = [8]\nmargin = [0, 0]\n[edge]\n"
     "[column]\nCLK = true\n[stripes]\n", "column of CLK is True"),
    ("[macro]\nrow = \"a\"\ntap = \"b\"\nsigned_off = [8]\nmargin = [0, 0]\n[edge]\n[column]\n"
     "[stripes]\nVSS = [1.0]\n[shield]\nnet = \"VDD\"\n", r"\[shield\] takes net, one of the nets"),
    ("[macro]\nrow = \"a\"\ntap = \"b\"\nsigned_off = [8]\nmargin = [0, 0]\n[edge]\n[column]\n"
     "[stripes]\nVSS = [1.0]\n[shield]\nnet = \"VSS\"\nwidth = 1\n", r"\[shield\] takes net, one of the nets"),
])
def test_garbled_floorplan(tmp_path, text, says):
    path = tmp_path / "reg8.floorplan.toml"
    path.write_text(text)
    with pytest.raises(macro.MacroError, match=says):
        macro.read_plan(path)


# VIEWS

def test_pins_on_their_edges(built):
    lef = built.views / "lef" / "cureg_reg8.lef"
    text = lef.read_text()
    assert "CLASS BLOCK ;" in text and "SIZE 60.480 BY 31.080 ;" in text
    for k in range(8):
        [(layer, d)] = lef_pins(lef, f"D[{k}]")
        [(_, q)] = lef_pins(lef, f"Q[{k}]")
        [(_, ctrl)] = lef_pins(lef, f"CTRL[{k}]")
        assert layer == "Metal3" and d[0] == q[0] == 0.0 and ctrl[2] == 60.48
    for pin in ("CLK", "ISO"):
        [(layer, box)] = lef_pins(lef, pin)
        assert layer == "Metal4" and box[1] == 0.0
    for pin in ("VDD", "VSS", "VDDH"):
        stripes = lef_pins(lef, pin)
        assert len(stripes) == 2 and {layer for layer, _ in stripes} == {"Metal4"}
        assert all(box[1] == 0.0 and box[3] == 31.08 for _, box in stripes)
    # row 1 is row 0 mirrored about their VDD rail
    [(_, d0)] = lef_pins(lef, "D[0]")
    [(_, d1)] = lef_pins(lef, "D[1]")
    assert d1[1] == pytest.approx(2 * (0.42 + 3.78) - d0[3])


def test_obstructions_cover_four_metals_and_leave_metal5_free(built):
    text = (built.views / "lef" / "cureg_reg8.lef").read_text()
    obs = text[text.index("  OBS"):]
    assert [layer for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
            if f"LAYER {layer} ;" in obs] == ["Metal1", "Metal2", "Metal3", "Metal4"]
    layout = db.Layout()
    layout.read(str(built.out / "gds" / "cureg_reg8.gds"))
    used = {(info.layer, info.datatype) for info in layout.layer_infos()}
    assert (67, 0) not in used and (50, 0) in used


def test_command_prints_size_and_area(built):
    assert "cureg_reg8: 8 rows of cureg_bit_1, flipped in turn, 60.48 by 31.08 um, 1879.72 um2" \
        in built.stdout


# WIRING

def extracted(path, ports, devices, caps, cell="cureg_reg8"):
    lines = [f".subckt {cell} {' '.join(ports)}"]
    lines += [f"X{k} a b c VSS sg13_lv_nmos w=1u l=0.13u" for k in range(devices)]
    lines += [f"C{k} {a} {b} {value}" for k, (a, b, value) in enumerate(caps)]
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def bit_netlist(folder):
    """Each pin of the bit with 1.5 fF of its own, CLK in two pieces."""
    caps = [(pin, "VSS", "1.5f") for pin in ("D", "ISO", "Q", "CTRL")]
    return extracted(folder / "bit.spice", ["D", "CLK", "ISO", "Q", "CTRL", "VDD", "VDDH", "VSS"], 3,
                     caps + [("CLK", "VSS", "1e-15"), ("CLK", "n1", "0.5f")], cell="cureg_bit_1")


def macro_netlist(folder, top, devices=24, clock="20f", ports=None, leave=()):
    caps = [(pin, "VSS", "2f") for pin in top.ports if top.directions[pin] != "B" and pin not in leave]
    caps = [(a, b, clock if a == "CLK" else "13f" if a == "ISO" else value) for a, b, value in caps]
    return extracted(folder / "macro.spice", ports or top.ports, devices, caps + [("n2", "CLK", "2f")])


def test_wiring_beyond_the_bits(tmp_path, parts):
    found = macro.macro_wiring(macro_netlist(tmp_path, parts.top), bit_netlist(tmp_path), parts.top,
                               ["CLK", "ISO"], 8, RULES.devices)
    assert found["CLK"] == pytest.approx((22 - 8 * 1.5) * 1e-3)
    assert found["ISO"] == pytest.approx((13 - 8 * 1.5) * 1e-3)
    assert found["Q[3]"] == pytest.approx(0.5e-3) and found["D[0]"] == pytest.approx(0.5e-3)


def test_coupling_between_signal_pins_counts_twice(tmp_path, parts):
    whole = macro_netlist(tmp_path, parts.top)
    text = whole.read_text().replace(
        ".ends", "Cq Q[1] Q[2] 3f\nCd D[1] D[2] 3f\nCm Q[1] D[1] 1f\nCs D[3] VDD 4f\n.ends")
    whole.write_text(text)
    found = macro.macro_wiring(whole, bit_netlist(tmp_path), parts.top, ["CLK", "ISO"], 8, RULES.devices)
    assert found["Q[1]"] == pytest.approx((2 - 1.5 + 2 * 3 + 2 * 1) * 1e-3)
    assert found["Q[2]"] == pytest.approx((2 - 1.5 + 2 * 3) * 1e-3)
    assert found["D[1]"] == pytest.approx((2 - 1.5 + 2 * 3 + 2 * 1) * 1e-3)
    assert found["D[2]"] == pytest.approx((2 - 1.5 + 2 * 3) * 1e-3)
    assert found["D[3]"] == pytest.approx((2 - 1.5 + 4) * 1e-3)
    assert found["Q[0]"] == pytest.approx(0.5e-3)


@pytest.mark.parametrize("change, says", [
    ({"devices": 23}, "23 devices, not 8 times the bit's 3"),
    ({"ports": ["CLK"]}, "ports CLK are not those of cureg_reg8"),
    ({"clock": "2O.0f"}, "'2O.0f' is not a capacitance"),
    ({"clock": "9f"}, "CLK holds 11.00 fF, less than the bits' own 12.00 fF"),
    ({"leave": ("Q[5]",)}, r"no capacitance on Q\[5\]"),
])
def test_wiring_refusals(tmp_path, parts, change, says):
    bit = bit_netlist(tmp_path)
    whole = macro_netlist(tmp_path, parts.top, **change)
    with pytest.raises(macro.MacroError, match=says):
        macro.macro_wiring(whole, bit, parts.top, ["CLK", "ISO"], 8, RULES.devices)


def clocked(folder, top, cn, cp):
    """The bit with 1 fF on each clock net, and a macro whose bit k carries cn(k) and cp(k) fF."""
    bit = bit_netlist(folder)
    bit.write_text(bit.read_text().replace(".ends", "Ca xtff_cn VSS 1f\nCb xtff_cp VSS 1f\n.ends"))
    whole = macro_netlist(folder, top)
    extra = "".join(f"Cn{k} xb{k}_xtff_cn VSS {cn(k)}f\nCp{k} xb{k}_xtff_cp Q[{k}] {cp(k)}f\n" for k in range(8))
    whole.write_text(whole.read_text().replace(".ends", extra + ".ends"))
    return whole, bit


def test_clock_wiring_sums_what_every_bit_adds_to_its_clock_nets(tmp_path, parts):
    whole, bit = clocked(tmp_path, parts.top, lambda k: 1 + 0.1 * k, lambda k: 2)
    found = macro.clock_wiring(whole, bit, parts.top, RULES.devices)
    assert found == pytest.approx(sum(0.1 * k + 1 for k in range(8)) * 1e-3)


@pytest.mark.parametrize("cn, cp, says", [
    (lambda k: 0.5, lambda k: 1, "hold 4.00 fF less than in"),
    (lambda k: 1, lambda k: "1O", "is not a capacitance")])
def test_clock_wiring_refusals(tmp_path, parts, cn, cp, says):
    whole, bit = clocked(tmp_path, parts.top, cn, cp)
    with pytest.raises(macro.MacroError, match=says):
        macro.clock_wiring(whole, bit, parts.top, RULES.devices)


def test_clock_wiring_without_a_clock_net_fails(tmp_path, parts):
    with pytest.raises(macro.MacroError, match="no capacitance on xb0_xtff_cn"):
        macro.clock_wiring(macro_netlist(tmp_path, parts.top), bit_netlist(tmp_path), parts.top, RULES.devices)


def test_other_output_folder_needs_a_netlist(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    result = macro_command("--bits", "8", "--views", str(tmp_path), "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "signoff extracts the GDS under build/, not" in result.stderr


def test_liberty_clock_capacitance_holds_the_wiring(built):
    source = json.loads((built.views / "cells" / "reg8" / "cureg_reg8.layout.json").read_text())
    bit = json.loads((ROOT / "build" / "char" / "typ" / "cureg_bit_1" / "result.json").read_text())
    clock = next(pin for pin in bit["pins"] if pin["name"] == "CLK")
    text = (built.views / "lib" / "cureg_reg8_typ.lib").read_text()
    block = text[text.index("pin (CLK)"):]
    stated = float(block[block.index("capacitance :") + 13:].split(";")[0])
    assert source["wiring_pf"]["CLK"] > 0
    assert stated == pytest.approx(8 * float(clock["capacitance"]) + source["wiring_pf"]["CLK"], rel=1e-5)


# WRITE ENERGY

def bit_energy(rise, fall):
    table = lambda middle: {"values": [[0.0] * 3, [0.0, middle, 0.0], [0.0] * 3]}
    return {"name": "cureg_bit_1", "corner": "typ",
            "pins": [{"name": "Q", "internal_power": [{"related_pin": "CLK", "rise_power": table(rise),
                                                         "fall_power": table(fall)}]}]}


def test_eight_bits_write_half_rising_and_half_falling():
    # 4 x 0.25 + 4 x 0.31 pJ
    assert macro.bits_write(bit_energy(0.25, 0.31), 8) == pytest.approx(2.24)
    assert macro.bits_write(bit_energy(0.31, 0.25), 8) == pytest.approx(2.24)


def test_a_bit_without_q_energy_is_refused():
    result = bit_energy(0.25, 0.31)
    result["pins"][0]["internal_power"][0]["related_pin"] = "ISO"
    with pytest.raises(macro.MacroError, match="cureg_bit_1 at typ: no Q energy related to CLK"):
        macro.bits_write(result, 8)


# An added shape may touch the rows' metal of its own pin net, and an added via may sit exactly on
# one of the rows' vias; anything else within the spacing is a fault.
@pytest.mark.parametrize("row_net, shift, says", [("Q[0]", 0, None), ("D[0]", 0, "Metal2"),
                                                   ("Q[0]", 1, "Via1")])
def test_clearance_knows_the_rows_pin_metal(rules, row_net, shift, says):
    metal = (990, 900, 1050, 1300)
    drawn = [("Metal1", 900, 900, 1100, 1100), ("Metal2", *metal), ("Via1", 1000 + shift, 1000, 1040 + shift, 1040)]
    joins = [("Q[0]", "Via1", (1000, 1000, 1040, 1040)), ("Q[0]", "Metal2", (990, 950, 1050, 1500))]
    own = [(row_net, "Metal2", metal)]
    if says is None:
        macro.check_clearance(drawn, joins, rules, own)
    else:
        with pytest.raises(macro.MacroError, match=f"Q\\[0\\]: {says} at .* lies within"):
            macro.check_clearance(drawn, joins, rules, own)
