import re
from pathlib import Path

import pytest

from cureg import spice
from cureg.char import flop
from cureg.rules import ROOT
from cureg.study import macrohold

CASES = ROOT / "tests" / "cases"
LIB = CASES / "macrohold_reg8.lib"
# Measurement lines of the hold_rise_short run of
#   python -m cureg.study.macrohold --corner typ --workers 2
# on build/extracted/cureg_reg8.spice, where bit 7 kept its stored 1.
LOG = (CASES / "macrohold_typ.log").read_text()
VDD = 1.2


def levels(q, qf=None, spread=0.0):
    qf = q if qf is None else qf
    return {"vdd_v": VDD, "q_min": q - spread, "q_max": q + spread,
            "qf_min": qf - spread, "qf_max": qf + spread}


def case(kind="setup", sense="rise", margin="works", constraint=0.8, arrive=None):
    if kind == "hold" and arrive is None:
        arrive = 0.81
    return macrohold.Case(kind, sense, margin, constraint, 0.63, arrive)


# JUDGEMENT

@pytest.mark.parametrize("new, found, result", [
    (1, levels(1.2), "captured"), (1, levels(0.0), "kept"),
    (0, levels(0.0), "captured"), (0, levels(1.2), "kept"),
    (1, levels(1.2, qf=0.0), "wrong"), (0, levels(0.0, qf=1.2), "wrong"),
    (1, levels(0.6), "wrong"), (0, levels(0.6), "wrong")])
def test_outcome_of_made_up_levels(new, found, result):
    assert macrohold.outcome(found, new) == result


@pytest.mark.parametrize("low, result", [(0.9 * VDD + 1e-4, "captured"),
                                         (0.9 * VDD - 1e-4, "wrong")])
def test_q_just_past_its_band(low, result):
    found = levels(1.2) | {"q_min": low}
    assert macrohold.outcome(found, 1) == result


# A level between the rails fails a case at its constraint and is a disturbed cell short of it.
@pytest.mark.parametrize("margin, result, miss", [
    ("works", "captured", False), ("works", "kept", True), ("works", "wrong", True),
    ("short", "captured", True), ("short", "kept", False), ("short", "wrong", False)])
def test_misses(margin, result, miss):
    assert macrohold.missed(case(margin=margin), result) is miss


def test_outcome_without_a_level():
    with pytest.raises(macrohold.MacroholdError, match="no qf_max"):
        macrohold.outcome({key: value for key, value in levels(1.2).items() if key != "qf_max"}, 1)


# CASES

# 30% of the size, or 0.05 t-delta (31.5 ps) where that is more
@pytest.mark.parametrize("kind, constraint, short", [("setup", 0.8, 0.56), ("hold", -0.06, -0.0915),
                                                     ("hold", 0.05, 0.0185), ("setup", -0.11, -0.143),
                                                     ("setup", -0.1, -0.1315)])
def test_short_is_toward_the_failing_side(kind, constraint, short):
    assert case(kind, margin="short", constraint=constraint).offset == pytest.approx(short)


@pytest.mark.parametrize("boundary", [0.74, -0.73, 1.2, -1.18, -0.06, 0.04])
def test_short_of_a_stated_constraint_lies_past_its_boundary(boundary):
    stated = flop.stated(boundary, 0.62)
    assert case(constraint=stated).offset >= boundary
    assert case(margin="short", constraint=stated).offset < boundary


@pytest.mark.parametrize("kind, sense, new", [("setup", "rise", 1), ("setup", "fall", 0),
                                              ("hold", "rise", 0), ("hold", "fall", 1)])
def test_each_case_writes_over_the_other_level(kind, sense, new):
    found = case(kind, sense)
    assert (found.new, found.stored) == (new, 1 - new)


def test_timelines():
    tdelta = 0.63
    setup = macrohold.timeline(case("setup", margin="short", constraint=0.8))
    assert setup["edge"] - setup["changes"][0] == pytest.approx(0.56)
    hold = macrohold.timeline(case("hold", constraint=-0.06, arrive=0.83))
    assert hold["edge"] - hold["changes"][0] == pytest.approx(0.83)
    assert hold["changes"][1] - hold["edge"] == pytest.approx(-0.06)
    for times in (setup, hold):
        assert times["changes"][0] >= 2 * tdelta - 1e-9
        assert times["stop"] == pytest.approx(max(times["edge"], *times["changes"]) + 6 * tdelta)
    with pytest.raises(macrohold.MacroholdError, match="overlap"):
        macrohold.timeline(case("hold", constraint=-0.7, arrive=0.83))
    with pytest.raises(macrohold.MacroholdError, match="no arrival of D"):
        macrohold.timeline(macrohold.Case("hold", "rise", "works", -0.06, tdelta))


def test_cases_take_each_sense_its_own_constraint():
    constraints = macrohold.read_constraints(LIB)
    found = {(c.kind, c.sense, c.margin): c.constraint for c in macrohold.cases(constraints, 0.63)}
    assert len(found) == 8
    assert found[("setup", "fall", "short")] == 0.93 and found[("hold", "rise", "works")] == -0.06


# A hold that D's rise ends keeps a 0, which D's fall brought, and the other way round.
@pytest.mark.parametrize("sense, arrive", [("rise", 0.93), ("fall", 0.81)])
def test_hold_cases_have_d_arrive_at_the_setup_of_the_other_edge(sense, arrive):
    found = [c for c in macrohold.cases(macrohold.read_constraints(LIB), 0.63) if c.kind == "hold" and c.sense == sense]
    assert len(found) == 2 and {c.arrive for c in found} == {arrive}
    assert all(c.arrive is None for c in macrohold.cases(macrohold.read_constraints(LIB), 0.63) if c.kind == "setup")


# LIBERTY

def test_liberty_case():
    assert macrohold.read_constraints(LIB) == {("setup", "rise"): 0.81, ("setup", "fall"): 0.93,
                                               ("hold", "rise"): -0.06, ("hold", "fall"): -0.07}


def test_a_pin_group_of_the_bit_takes_the_place_of_the_bus(tmp_path):
    pin = ('pin (D[7]) { timing () { related_pin : "CLK"; timing_type : hold_rising; '
           'rise_constraint (scalar) { values ("-0.5"); } '
           'fall_constraint (scalar) { values ("-0.4"); } } }')
    text = LIB.read_text().replace("direction : input;", f"direction : input;\n{pin}", 1)
    (tmp_path / "pin.lib").write_text(text)
    found = macrohold.read_constraints(tmp_path / "pin.lib", 7)
    assert found[("hold", "rise")] == -0.5 and found[("setup", "fall")] == 0.93
    assert macrohold.read_constraints(tmp_path / "pin.lib", 3)[("hold", "rise")] == -0.06


@pytest.mark.parametrize("old, new, says", [
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "0 hold_rising groups of D"),
    ('values ("0.81");', 'values ("0.8l");', "setup_rising rise_constraint of D[7] '0.8l' is not"),
    ('values ("0.93");', 'values ("0.93, 0.95");', "fall_constraint of D[7] has 2 values"),
    ('values ("0.93");', "", "fall_constraint of D[7] has no values"),
    ('"1ns"', '"1ps"', "time_unit is '1ps'"),
    ("bit_from : 7;", "bit_from : 5;", "bus D has no bit 7"),
    ("cell (cureg_reg8)", "cell (cureg_reg4)", "0 groups cell (cureg_reg8)"),
    ("  }\n}", "  }\n", "ends inside a group")])
def test_missing_or_garbled_liberty(tmp_path, old, new, says):
    text = LIB.read_text()
    assert old in text
    (tmp_path / "bad.lib").write_text(text.replace(old, new))
    with pytest.raises(macrohold.MacroholdError, match=re.escape(says)):
        macrohold.read_constraints(tmp_path / "bad.lib")


# CONSTRAINT TABLES

TABLE_LIB = """library (tables) {{
  lu_table_template (constraint_template_3x2) {{
    variable_1 : {first};
    variable_2 : {second};
  }}
  cell (x) {{ pin (D) {{ timing () {{
    rise_constraint (constraint_template_3x2) {{
      index_1 ("{index_1}");
      index_2 ("{index_2}");
      values ({values});
    }}
  }} }} }}
}}"""
D_FIRST = dict(first="constrained_pin_transition", second="related_pin_transition",
               index_1="0.02, 0.15, 0.6", index_2="0.02, 0.6", values='"0.7, 0.6", "0.8, 0.65", "0.9, 0.75"')
# the same table with CLK's slews first
CLK_FIRST = dict(first="related_pin_transition", second="constrained_pin_transition",
                 index_1="0.02, 0.6", index_2="0.02, 0.15, 0.6", values='"0.7, 0.8, 0.9", "0.6, 0.65, 0.75"')


def table_of(tmp_path, **fields):
    path = tmp_path / "table.lib"
    path.write_text(TABLE_LIB.format(**fields))
    library = macrohold.only(macrohold.parse_liberty(path.read_text(), "table.lib"), "library", None, "table.lib")
    group = library["groups"][1]["groups"][0]["groups"][0]["groups"][0]
    return macrohold.constraint(library, group, "rise_constraint", "table.lib")


# by hand: at D 0.375 ns, halfway from 0.15 to 0.6, and CLK 0.31 ns, half of the way from 0.02 to
# 0.6, the D rows give 0.725 and 0.825 and their middle 0.775
@pytest.mark.parametrize("fields", [D_FIRST, CLK_FIRST])
def test_a_table_between_its_points(tmp_path, fields):
    table = table_of(tmp_path, **fields)
    assert table.at(0.375, 0.31) == pytest.approx(0.775)
    assert table.at(0.15, 0.6) == pytest.approx(0.65) and table.at(0.6, 0.02) == pytest.approx(0.9)
    assert table.at(0.02, 0.02) == pytest.approx(0.7)


@pytest.mark.parametrize("slews, says", [((0.601, 0.15), "D slew 0.601 ns lies outside"),
                                         ((0.15, 0.019), "CLK slew 0.019 ns lies outside")])
def test_a_slew_past_the_table(tmp_path, slews, says):
    with pytest.raises(macrohold.MacroholdError, match=says):
        table_of(tmp_path, **D_FIRST).at(*slews)


@pytest.mark.parametrize("change, says", [
    ({"first": "input_net_transition"}, "not D's slew and CLK's"),
    ({"index_1": "0.02, 0.6, 0.15"}, "does not rise"),
    ({"index_2": "0.02, 0.6, 0.9"}, "has 6 values, not 3 by 3"),
    ({"values": '"0.7, 0.6", "0.8, 0.65", "0.9, x"'}, "'x' is not a number"),
    ({"index_1": "0.02, 0.15, 0.6e"}, "'0.6e' is not a number")])
def test_a_garbled_table(tmp_path, change, says):
    with pytest.raises(macrohold.MacroholdError, match=re.escape(says)):
        table_of(tmp_path, **(D_FIRST | change))


def test_a_table_without_its_template(tmp_path):
    text = TABLE_LIB.format(**D_FIRST).replace("lu_table_template (constraint_template_3x2)",
                                               "lu_table_template (constraint_template_3x3)")
    (tmp_path / "table.lib").write_text(text)
    library = macrohold.only(macrohold.parse_liberty(text, "t"), "library", None, "t")
    group = library["groups"][1]["groups"][0]["groups"][0]["groups"][0]
    with pytest.raises(macrohold.MacroholdError, match="template 'constraint_template_3x2', which the library holds 0"):
        macrohold.constraint(library, group, "rise_constraint", "t")


# LOGS

def test_log_of_the_typ_run():
    found = macrohold.levels_of(LOG, "typ log")
    assert found == levels(1.2)
    assert macrohold.outcome(found, 0) == "kept"


@pytest.mark.parametrize("old, new, says", [
    ("qf_min   ", "qf_min = failed\n", "measurement qf_min failed"),
    ("q_max               =  1.200000e+00", "q_max = 1.2O0000e+00", "no value for q_max"),
    ("vdd_v               =  1.200000e+00", "", "no value for vdd_v"),
    ("q_min   ", "q_min = 1.2\nq_min   ", "q_min printed twice")])
def test_garbled_log(old, new, says):
    with pytest.raises(macrohold.MacroholdError, match=says):
        macrohold.levels_of(LOG.replace(old, new), "log")


# START AND DECK

def test_start_line_and_its_complement_for_stored_1():
    start = macrohold.start_line()
    assert start["xb7_xtff_mhold"] == 1 and start["xb7_xtff_shold"] == 0
    one = macrohold.initial(start, 7, 1)
    assert one["xb7_xtff_mhold"] == 0 and one["xb7_xtff_shold"] == 1
    assert one["xb6_xtff_mhold"] == 1 and one["xb6_xtff_shold"] == 0
    assert macrohold.initial(start, 7, 0) == start


def test_deck_drives_one_d_and_reads_its_bit():
    start = macrohold.start_line()
    text = macrohold.deck(case("hold", "fall"), "* header", "macro.spice", 7,
                          macrohold.initial(start, 7, 0))
    assert "X0 0 0 0 0 0 0 0 d clk 0 q0 " in text
    assert "max v(x0.xb7_qf)" in text and "min v(q7)" in text
    assert "v(x0.xb7_xtff_mhold)={vdd}" in text and "v(x0.xb0_xtff_shold)=0" in text
    assert f".tran {flop.STEP_PS}p " in text


# COMMAND LINE

def fake_macro(tmp_path, drop=None):
    nets = [net for net in macrohold.start_line() if net != drop] + ["xb7_qf"]
    lines = [f".subckt cureg_reg8 {' '.join(macrohold.PORTS)}"]
    lines += [f"C{k} {net} VSS 1f" for k, net in enumerate(nets)] + [".ends"]
    path = tmp_path / "macro.spice"
    path.write_text("\n".join(lines) + "\n")
    return ["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(path)]


def runs(log):
    def run(text, folder, expect):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.log").write_text(log(text))
        return {}
    return run


def test_main_prints_misses(tmp_path, monkeypatch, capsys):
    # every run keeps the stored level, so the four cases at the constraints miss
    def kept(text):
        title = text.splitlines()[0]
        if "setup_fall" in title or "hold_rise" in title:
            return LOG
        return LOG.replace("1.200000e+00 at", "0.000000e+00 at")
    monkeypatch.setattr(spice, "run", runs(kept))
    assert macrohold.main(fake_macro(tmp_path) + ["--lib", str(LIB), "--workers", "2"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "misses = 4" and out[1].startswith("core_s = ")
    assert all(line.startswith("* ") for line in out[2:])
    assert [line.split(":")[0] for line in out if "MISS" in line] == [
        "* setup_rise_works", "* setup_fall_works", "* hold_rise_works", "* hold_fall_works"]


@pytest.mark.parametrize("log, says", [
    (lambda text: LOG.replace("qf_max ", "qf_maximum "), "no value for qf_max"),
    (lambda text: "", "no value for vdd_v")])
def test_main_fails_on_an_unparsed_log(tmp_path, monkeypatch, capsys, log, says):
    monkeypatch.setattr(spice, "run", runs(log))
    assert macrohold.main(fake_macro(tmp_path) + ["--lib", str(LIB)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and says in captured.err


def test_main_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    def failed(text, folder, expect):
        raise spice.SpiceError("ngspice exited with 1; see run.log")
    monkeypatch.setattr(spice, "run", failed)
    assert macrohold.main(fake_macro(tmp_path) + ["--lib", str(LIB)]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_main_fails_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", None)
    bad = tmp_path / "bad.lib"
    bad.write_text(LIB.read_text().replace('values ("-0.07");', ""))
    assert macrohold.main(fake_macro(tmp_path) + ["--lib", str(bad)]) == 1
    assert "hold_rising fall_constraint of D[7] has no values" in capsys.readouterr().err
    assert macrohold.main(fake_macro(tmp_path, drop="xb7_xtff_dshold") + ["--lib", str(LIB)]) == 1
    assert "no net xb7_xtff_dshold" in capsys.readouterr().err
    assert macrohold.main(fake_macro(tmp_path) + ["--lib", str(LIB), "--bit", "8"]) == 1
    assert "--bit 8 is not a bit" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert macrohold.main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
