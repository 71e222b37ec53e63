import re

import numpy as np
import pytest

from cureg import spice
from cureg.char import flop
from cureg.rules import ROOT, Rules
from cureg.study import compare, energy

LEF = """\
MACRO sg13g2_dfrbp_1
  CLASS CORE ;
  SIZE 13.92 BY 3.78 ;
END sg13g2_dfrbp_1
"""
KIT_LIB = Rules().kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


# AREA

def test_lef_size(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(LEF)
    assert compare.lef_size(path, "sg13g2_dfrbp_1") == (13.92, 3.78)


@pytest.mark.parametrize("text, says", [
    (LEF.replace("SIZE 13.92 BY 3.78 ;", "SIZE 13,92 BY 3.78 ;"), "can't read"),
    (LEF.replace("  SIZE 13.92 BY 3.78 ;\n", ""), "no SIZE"),
    (LEF.replace("MACRO sg13g2_dfrbp_1", "MACRO sg13g2_dfrbp_2"), "no SIZE"),
])
def test_garbled_lef(tmp_path, text, says):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    with pytest.raises(compare.CompareError, match=says):
        compare.lef_size(path, "sg13g2_dfrbp_1")


def test_missing_lef(tmp_path):
    with pytest.raises(compare.CompareError, match="no such LEF"):
        compare.lef_size(tmp_path / "nokit.lef", "sg13g2_dfrbp_1")


def test_areas_of_both_cells():
    assert compare.area("cureg_tff_1") == pytest.approx(157.85, abs=0.01)
    assert compare.area("sg13g2_dfrbp_1") == pytest.approx(52.6176, abs=0.001)


# PICKS

@pytest.mark.parametrize("rise, fall", [(0.731, 0.707), (0.707, 0.731)])
def test_greater_constraint_in_either_order(rise, fall):
    assert compare.greater("setup", rise, fall) == 0.731


@pytest.mark.parametrize("rise, fall", [(None, 0.7), (0.7, float("nan")), ("0.7", 0.7)])
def test_missing_or_garbled_constraint(rise, fall):
    with pytest.raises(compare.CompareError):
        compare.greater("setup", rise, fall)


def test_ratio_refuses_a_zero_hand_figure():
    with pytest.raises(compare.CompareError, match="not positive"):
        compare.ratio(57.3, 0.0)


def test_table_leaves_no_cell_for_a_missing_output():
    row = {"area": 1.0, "Q_rise": 0.5, "Q_fall": 0.6, "setup": 0.7, "hold": -0.7, "clock_fj": 40.0,
           "energy": {a: 50.0 + a for a in energy.ACTIVITIES}, "leakage": 1.0}
    tff = dict(row, QF_rise=1.1, QF_fall=1.2)
    lines = compare.table([{"corner": "typ", "rows": {"cureg_tff_1": tff, "sg13g2_dfrbp_1": row}}])
    assert "| CLK to QF, QF rise (ps) | 1100 |  |" in lines
    assert "| zero-activity energy over that sum | 1.25 | 1.25 |" in lines


# TARGETS

def result(q_rise=0.250, q_fall=0.254, energy_fj=31.7, area=159.9, kit_rise=0.196, kit_fall=0.195):
    kit = {"Q_rise": kit_rise, "Q_fall": kit_fall, "energy": {a: 21.2 for a in energy.ACTIVITIES},
           "area": 52.62}
    tff = {"Q_rise": q_rise, "Q_fall": q_fall, "energy": {a: energy_fj for a in energy.ACTIVITIES},
           "area": area}
    return {"corner": "typ", "rows": {"cureg_tff_1": tff, "sg13g2_dfrbp_1": kit}}


def met(found):
    return [ok for _, _, _, ok in found]


def test_targets_just_within():
    found = compare.targets(result())
    assert met(found) == [True, True, True]
    assert found[0][1] == pytest.approx(0.254 / 0.196)
    assert found[2][2] == 160


@pytest.mark.parametrize("changes, missed", [
    ({"q_fall": 0.2550}, 0), ({"q_rise": 0.2550, "q_fall": 0.200}, 0),
    ({"energy_fj": 31.85}, 1), ({"area": 160.05}, 2),
])
def test_targets_just_past(changes, missed):
    found = met(compare.targets(result(**changes)))
    assert found == [k != missed for k in range(3)]


@pytest.mark.parametrize("kit_rise, kit_fall", [(0.196, 0.150), (0.150, 0.196)])
def test_kit_slower_edge_in_either_order(kit_rise, kit_fall):
    found = compare.targets(result(q_rise=0.2547, q_fall=0.100, kit_rise=kit_rise, kit_fall=kit_fall))
    assert found[0][1] == pytest.approx(0.2547 / 0.196)


@pytest.mark.parametrize("changes", [{"q_fall": None}, {"kit_rise": float("nan")}, {"energy_fj": None}])
def test_targets_refuse_a_missing_figure(changes):
    with pytest.raises(compare.CompareError):
        compare.targets(result(**changes))


def test_targets_refuse_a_missing_area_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\n[[spec]]\nname = "lsup_area"\nmax = 60\n')
    with pytest.raises(compare.CompareError, match="0 spec rows named tff_area"):
        compare.targets(result(), limits)
    with pytest.raises(compare.CompareError, match="missing limits file"):
        compare.targets(result(), tmp_path / "none.toml")


# SECOND SOURCES
# signoff re-simulates the TFF's own Liberty, whose figures come from the same measurement code.
# The kit flip-flop's figures and the energy per cycle are held here to a second source each.

def kit_table(cell, pin, key):
    text = KIT_LIB.read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    body = body[body.index("related_pin : \"CLK\""):]
    body = body[body.index(f"{key} ("):]
    index = [np.array([float(x) for x in re.search(rf'index_{k} \("([^"]+)"\)', body).group(1).split(",")])
             for k in (1, 2)]
    block = body[body.index("values ("):]
    block = block[:block.index(");")]
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', block)]
    return index[0], index[1], np.array(rows)


def interpolate(slews, loads, values, slew, load):
    by_load = [np.interp(load, loads, row) for row in values]
    return float(np.interp(slew, slews, by_load))


def kit_thresholds():
    text = KIT_LIB.read_text()
    return {key: float(re.search(rf"{key} : ([0-9.]+)", text).group(1))
            for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise")}


def test_kit_flip_flop_clock_to_q_against_the_kit_tables(tmp_path):
    spec = compare.flop_of("sg13g2_dfrbp_1")
    netlist = spice.extracted("sg13g2_dfrbp_1")
    tdelta = 0.6
    found, _ = compare._arc((spec, netlist, "typ", tdelta, tmp_path / "arc"))
    thresholds = kit_thresholds()
    # the kit states its input slew between its own thresholds
    share = (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"]) / 60
    for edge in ("rise", "fall"):
        slews, loads, values = kit_table("sg13g2_dfrbp_1", "Q", f"cell_{edge}")
        kit = interpolate(slews, loads, values, compare.SLEW_NS * share, compare.LOAD_PF)
        assert 0.8 < found["delay"][("Q", edge)] / kit < 1.25, edge


def liberty_leakage(path, cell):
    text = path.read_text()
    body = text[text.index(f"cell ({cell})"):]
    return float(re.search(r"cell_leakage_power : ([0-9.e+-]+);", body).group(1))


def test_leakage_against_the_liberty_of_each_cell(tmp_path):
    # the kit states leakage in pW, ours in nW; each Liberty is held within 1.35 by a simulation
    ours = energy.leakage("cureg_tff_1", "typ", folder=tmp_path / "tff")
    assert 0.74 < ours / liberty_leakage(ROOT / "lib" / "cureg_typ.lib", "cureg_tff_1") < 1.35
    kit = energy.leakage("sg13g2_dfrbp_1", "typ", folder=tmp_path / "dff")
    assert 0.74 < kit / (liberty_leakage(KIT_LIB, "sg13g2_dfrbp_1") / 1e3) < 1.35


def liberty_power(cell, pin, related=None):
    """Mean of the first row of the rise and fall power tables of a pin (pJ)."""
    text = (ROOT / "lib" / "cureg_typ.lib").read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    body = body[body.index("internal_power ()"):]
    if related:
        assert f'related_pin : "{related}"' in body[:body.index("rise_power")]
    values = []
    for key in ("rise_power", "fall_power"):
        block = body[body.index(f"{key} ("):]
        block = block[block.index("values ("):]
        block = block[:block.index(");")]
        values.append(float(re.findall(r'"([^"]+)"', block)[0].split(",")[0]))
    return sum(values) / 2


def test_energy_per_data_change_against_the_liberty(tmp_path):
    # Each change of D costs a D edge with the master open and a write that moves every output.
    # On average half the outputs rise, and each rise charges its load from VDD.
    cycles = 10
    found = energy.energies("cureg_tff_1", "typ", activities=(0.0, 0.4), folder=tmp_path, cycles=cycles)
    changes = len(energy.pattern(0.4, cycles))
    slope = (found[0.4] - found[0.0]) * cycles / changes
    vdd = spice.CORNERS["typ"]["vdd"]
    outputs = len(flop.flop_spec("tff")["outputs"])
    hand = 1e3 * (liberty_power("cureg_tff_1", "D") + liberty_power("cureg_tff_1", "Q", "CLK")) + \
        outputs / 2 * energy.LOAD_FF * vdd * vdd
    assert 0.7 < slope / hand < 1.4
