import re

import pytest

from cureg import spice
from cureg.rules import ROOT
from cureg.study import macrosum
from cureg.study.macrosum import FIGURES, MacrosumError

CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "macrosum_reg8_typ.lib"
BIT = ROOT / "build" / "extracted" / f"{macrosum.BIT}.spice"

# Figure lines of the two runs of 'python -m cureg.study.macrosum --workers 2' on
# build/extracted/cureg_reg8.spice as eda811f extracts it.
LOGS = {run: (CASES / f"macrosum_{run}_typ.log").read_text() for run in macrosum.RUNS}
FOUND = {"clk_cap_pf": 0.0422780, "leakage_nw": 24.93696, "cycle_energy_fj": 282.9586}


def standin(folder):
    """cureg_reg8 as eight instances of the extracted bit."""
    ports = " ".join(macrosum.PORTS)
    lines = [BIT.read_text(), f".subckt {macrosum.CELL} {ports}"]
    lines += [f"XB{k} D[{k}] CLK ISO Q[{k}] CTRL[{k}] VDD VDDH VSS {macrosum.BIT}"
              for k in range(macrosum.BITS)]
    path = folder / f"{macrosum.CELL}.spice"
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def flat(folder, skip=None):
    """A flat macro in which each start net of each bit has a capacitor to VSS."""
    start = list(macrosum.start_values())
    lines = [f".subckt {macrosum.CELL} {' '.join(macrosum.PORTS)}"]
    for k in range(macrosum.BITS):
        nets = [f"xb{k}_{net}" for net in start if f"xb{k}_{net}" != skip]
        lines += [f"C{k}_{n} {net} VSS 1f" for n, net in enumerate(nets)]
    path = folder / "flat.spice"
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


# JUDGING

@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("share, passes", [(1.101, False), (0.899, False), (1.099, True), (0.901, True),
                                           (1.1, True)])
def test_error_limit_of_each_figure(name, share, passes):
    liberty = dict(FOUND)
    found = dict(FOUND, **{name: FOUND[name] * share})
    rows, over = macrosum.judge(liberty, found)
    assert (over == []) is passes
    assert over in ([], [name])
    error = next(row[3] for row in rows if row[0] == name)
    assert error == pytest.approx((share - 1) * 100)


@pytest.mark.parametrize("side", ["liberty", "measured"])
@pytest.mark.parametrize("name", FIGURES)
def test_missing_figure_fails(side, name):
    figures = {"liberty": dict(FOUND), "measured": dict(FOUND)}
    del figures[side][name]
    with pytest.raises(MacrosumError, match=name):
        macrosum.judge(figures["liberty"], figures["measured"])


# RUN LOGS

def test_run_logs_give_the_figures():
    assert macrosum.measured(LOGS) == pytest.approx(FOUND, rel=1e-5)


@pytest.mark.parametrize("run, line, says", [
    ("clock", "vdd_c = minus 2.1e-13", "no value for vdd_c"),
    ("clock", "vdd_c = -2.1e-13fC", "no value for vdd_c"),
    ("clock", "vdd_c = failed", "vdd_c failed"),
    ("clock", None, "no value for vdd_c"),
    ("leakage", "vddh_a = 3.6e-12 twice\nvddh_a = 3.6e-12", "printed twice"),
    ("leakage", "q5_v = 0.9", "Q5 reaches 0.9 V"),
    ("clock", "ctrl2_v = 0.4", "CTRL2 reaches 0.4 V"),
])
def test_garbled_log_fails(run, line, says):
    logs = dict(LOGS)
    name = line.split()[0] if line else "vdd_c"
    logs[run] = re.sub(rf"(?m)^{name} .*\n", f"{line}\n" if line else "", logs[run])
    with pytest.raises(MacrosumError, match=says):
        macrosum.measured(logs)


def test_missing_run_fails():
    with pytest.raises(MacrosumError, match="no log"):
        macrosum.measured({"clock": LOGS["clock"]})


# LIBERTY

def test_liberty_figures_from_the_middle_point():
    found = macrosum.read_liberty(LIBERTY)
    assert found["clk_cap_pf"] == pytest.approx(0.0351338)
    assert found["leakage_nw"] == pytest.approx(22.371)
    # 0.02 ns would give 260.232 fJ and 0.6 ns 274.845 fJ
    assert found["cycle_energy_fj"] == pytest.approx((0.101592 + 0.152216) * 1e3)


@pytest.mark.parametrize("old, new, says", [
    ("    pin (CLK) {", "    pin (CLK_N) {", r"no pin \(CLK\)"),
    ("      capacitance : 0.0351338;", "      capacitance : 0.035l338;", "capacitance of pin CLK '0.035l338'"),
    ("      capacitance : 0.0351338;", "", "pin CLK has no capacitance"),
    ("  cell (cureg_reg8) {", "  cell (cureg_reg4) {", r"no cell \(cureg_reg8\)"),
    ("    cell_leakage_power : 22.371;\n", "", "no cell_leakage_power"),
    ("fall_power (input_energy_template_3)", "power (input_energy_template_3)", "no fall_power"),
    ('values ("0.15507, 0.152216, 0.162987");', 'values ("0.15507, 0.152216");', "2 values for 3"),
    ('capacitive_load_unit (1, pf);', 'capacitive_load_unit (1, ff);', "capacitive_load_unit"),
])
def test_garbled_liberty_fails(tmp_path, old, new, says):
    text = LIBERTY.read_text()
    assert old in text
    path = tmp_path / "reg8.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MacrosumError, match=says) as error:
        macrosum.read_liberty(path)
    assert str(path) in str(error.value)


# NETLIST

def test_start_nets_of_a_flat_macro(tmp_path):
    nodes = macrosum.start_nodes(flat(tmp_path), macrosum.start_values())
    assert len(nodes) == macrosum.BITS * len(macrosum.start_values())
    assert nodes["x0.xb3_xtff_mhold"] == spice.CORNERS["typ"]["vdd"]
    assert nodes["x0.xb3_xtff_shold"] == 0


def test_start_net_missing_from_a_bit_fails(tmp_path):
    with pytest.raises(MacrosumError, match="7 nets named after xtff_dshold"):
        macrosum.start_nodes(flat(tmp_path, skip="xb5_xtff_dshold"), macrosum.start_values())


def test_ports_out_of_order_fail(tmp_path):
    path = flat(tmp_path)
    path.write_text(path.read_text().replace("CLK ISO", "ISO CLK", 1))
    with pytest.raises(MacrosumError, match="the ports of cureg_reg8"):
        macrosum.start_nodes(path, macrosum.start_values())


def test_missing_netlist_exits_1(tmp_path, capsys):
    assert macrosum.main(["--netlist", str(tmp_path / "none.spice"), "--lib", str(LIBERTY)]) == 1
    assert "missing" in capsys.readouterr().err


# WHOLE MACRO

def test_whole_macro_on_the_stand_in(tmp_path):
    """About 35 s of wall time on two ngspice processes."""
    netlist = standin(tmp_path)
    nodes = macrosum.start_nodes(netlist, macrosum.start_values())
    assert "x0.xb7.xtff_mhold" in nodes
    runs = macrosum.run_all(netlist, tmp_path / "runs", 2)
    assert all(cpu > 0 for _, cpu, _ in runs.values())
    found = macrosum.measured({name: log for name, (log, _, _) in runs.items()}, tmp_path / "runs")
    rows, over = macrosum.judge(macrosum.read_liberty(LIBERTY), found)
    assert not {"clk_cap_pf", "cycle_energy_fj"} & set(over)
    bit = macrosum.read_liberty(macrosum.BIT_LIB, macrosum.BIT)
    assert found["clk_cap_pf"] / macrosum.BITS / bit["clk_cap_pf"] == pytest.approx(1, abs=0.1)
    assert found["leakage_nw"] / macrosum.BITS / bit["leakage_nw"] == pytest.approx(1, abs=0.1)
