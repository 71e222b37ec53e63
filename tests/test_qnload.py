import re

import pytest

from cureg.rules import ROOT
from cureg.study import qnload

LIB = ROOT / "tests" / "cases" / "qnload_tff.lib"


# LIBERTY

def test_liberty_case_at_the_middle_slew():
    tables = qnload.read_tables(LIB)
    assert tables[("Q", "rise")] == {0.001: 0.264, 0.006: 0.276, 0.024: 0.311}
    assert tables[("QN", "fall")] == {0.001: 0.2893, 0.006: 0.326, 0.024: 0.4535}
    assert qnload.table_delay(tables, "QN", "rise", 0.024) == 0.456


def test_a_load_off_the_grid_fails():
    with pytest.raises(qnload.QnloadError, match="no load point at 0.01 pF"):
        qnload.table_delay(qnload.read_tables(LIB), "Q", "fall", 0.01)


@pytest.mark.parametrize("old, new, says", [
    ('index_1 ("0.02, 0.15, 0.6");', 'index_1 ("0.02, 0.16, 0.6");', "no slew point at 0.15 ns"),
    ('"0.264, 0.276, 0.311", \\', '"0.264, 0.276", \\', "has 8 values for 3 by 3 index points"),
    ('"0.264, 0.276, 0.311"', '"0.264, 0.2.76, 0.311"', "values of cell_rise of Q is not a list"),
    ("pin (QN)", "pin (QB)", "0 groups pin (QN)"),
    ('related_pin : "CLK";', 'related_pin : "D";', "0 timing groups related to CLK"),
    ('"1ns"', '"1ps"', "time_unit is not '1ns'"),
    ("  }\n}", "  }\n", "ends inside a group")])
def test_missing_or_garbled_liberty(tmp_path, old, new, says):
    text = LIB.read_text()
    assert old in text
    (tmp_path / "bad.lib").write_text(text.replace(old, new, 1))
    with pytest.raises(qnload.QnloadError, match=re.escape(says)):
        qnload.read_tables(tmp_path / "bad.lib")


def test_missing_liberty(tmp_path):
    with pytest.raises(qnload.QnloadError, match="No such file"):
        qnload.read_tables(tmp_path / "none.lib")


# JUDGEMENT

# 5% of the table, or 2 ps where that is more, on either side
@pytest.mark.parametrize("measured, table, miss", [
    (0.300 * 1.05 - 1e-6, 0.300, False), (0.300 * 1.05 + 1e-6, 0.300, True),
    (0.300 * 0.95 + 1e-6, 0.300, False), (0.300 * 0.95 - 1e-6, 0.300, True),
    (0.030 + 0.002 - 1e-6, 0.030, False), (0.030 + 0.002 + 1e-6, 0.030, True),
    (0.030 - 0.002 - 1e-6, 0.030, True)])
def test_just_past_the_tolerance(measured, table, miss):
    assert qnload.missed(measured, table) is miss


@pytest.mark.parametrize("measured, table", [(None, 0.3), (0.3, float("nan"))])
def test_a_missing_delay_fails(measured, table):
    with pytest.raises(qnload.QnloadError):
        qnload.missed(measured, table)


def test_rows_take_each_pin_at_its_own_load():
    tables = qnload.read_tables(LIB)
    delays = {"q_heavy": {("Q", "rise"): 0.311, ("Q", "fall"): 0.307, ("QN", "rise"): 0.3493, ("QN", "fall"): 0.2893},
              "qn_heavy": {("Q", "rise"): 0.2648, ("Q", "fall"): 0.263, ("QN", "rise"): 0.3846, ("QN", "fall"): 0.4535}}
    found = {(name, pin, edge): (load, table, miss) for name, pin, edge, load, _, table, miss in qnload.rows(delays, tables)}
    assert found[("q_heavy", "QN", "rise")] == (0.001, 0.289, True)
    assert found[("q_heavy", "QN", "fall")] == (0.001, 0.2893, False)
    assert found[("qn_heavy", "QN", "rise")] == (0.024, 0.456, True)
    assert found[("qn_heavy", "Q", "fall")] == (0.001, 0.263, False)
    assert sum(miss for *_, miss in found.values()) == 2


# COMMAND LINE

def test_main_counts_misses(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "tff.spice"
    netlist.write_text(".subckt cureg_tff_1 D CLK Q QN QF VDD VSS\n.ends\n")
    table = qnload.read_tables(LIB)
    monkeypatch.setattr(qnload, "run_case", lambda name, *args: {
        (pin, edge): table[(pin, edge)][qnload.CASES[name][pin]] * (1.2 if pin == "QN" else 1.0)
        for pin in qnload.PINS for edge in ("rise", "fall")})
    assert qnload.main(["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(netlist),
                        "--lib", str(LIB)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "misses = 4" and out[1].startswith("core_s = ")
    assert all(line.startswith("* ") for line in out[2:])
    assert sum(line.endswith("MISS") for line in out) == 4 and sum("QN" in line and "MISS" in line for line in out) == 4


def test_main_fails_before_or_during_the_runs(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "tff.spice"
    netlist.write_text(".subckt cureg_tff_1 D CLK Q QN QF VDD VSS\n.ends\n")
    options = ["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(netlist)]

    def failed(*args):
        raise qnload.spice.SpiceError("ngspice exited with 1; see run.log")
    monkeypatch.setattr(qnload, "run_case", failed)
    assert qnload.main(options + ["--lib", str(LIB)]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err
    assert qnload.main(options + ["--lib", str(tmp_path / "none.lib")]) == 1
    assert "none.lib" in capsys.readouterr().err
    assert qnload.main(["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(tmp_path / "x.spice")]) == 1
    assert "x.spice: missing" in capsys.readouterr().err
