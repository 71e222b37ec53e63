import re
import subprocess
import sys
import tomllib

import pytest

from cureg import spice
from cureg.rules import ROOT, Rules
from cureg.study import figure, poweroff

# Figure lines of the run logs of the decks edge, fast, op_ours and op_kit that
#   python -m cureg.study.poweroff --corner typ --folder FOLDER --workers 3
# wrote in the work tree on a8e2703 with this bench changed, on build/extracted/cureg_bit_1.spice
# and cureg_isoclamp_1.spice and the kit's sg13g2_io.spi. The same run printed
# ctrl_max_v = 2.0419e-04, from the slow ramps, and iddh_per_bit_na = 3.6157e-04.
CASES = ROOT / "tests" / "cases"
EDGE_LOG = (CASES / "poweroff_edge_typ.log").read_text()
FAST_LOG = (CASES / "poweroff_fast_typ.log").read_text()
OP_LOG = (CASES / "poweroff_op_typ.log").read_text()
KIT_OP_LOG = (CASES / "poweroff_kit_op_typ.log").read_text()
RELEASE_FIRST = CASES / "poweroff_release_first.sp"

VDD = 1.2
VDDH = 3.3

BIT = """* cureg_bit_1 of the extracted cells
.subckt cureg_bit_1 D CLK ISO Q CTRL VDD VDDH VSS
XTFF D CLK Q QN QF VDD VSS cureg_tff_1
XLSUP QF X VDD VDDH VSS cureg_lsup_1
XISO X ISO CTRL VDDH VSS cureg_isoclamp_1
.ends
"""
FLAT = """* cureg_bit_1, flat, with the shifter's latch only
.subckt cureg_bit_1 D CLK ISO Q CTRL VDD VDDH VSS
X0 VSS xlsup_an X VSS sg13_hv_nmos w=0.6u l=0.45u
X1 xlsup_xb X VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u
.ends
"""


def with_values(log, **values):
    """The log with some figures printed anew, as 'name = value'."""
    for name, value in values.items():
        log, count = re.subn(rf"(?m)^{name} .*$", f"{name} = {value}", log)
        assert count == 1, name
    return log


def typ_runs(edge=EDGE_LOG, fast=FAST_LOG):
    """Every deck of the typ run, the slow ramps read from the fast ones' log."""
    return {"edge": poweroff.read_transient(edge, "edge"),
            "fast": poweroff.read_transient(fast, "fast"),
            "slow": poweroff.read_transient(FAST_LOG, "slow")}


def states(first, second):
    return {1: {"bit": first * 1e-9}, 0: {"bit": second * 1e-9}}


def currents():
    return {"ours": poweroff.read_op(OP_LOG, "ours"), "kit": poweroff.read_op(KIT_OP_LOG, "kit")}


def bit():
    return spice.extracted(poweroff.CELLS["bit"])


def netlist(folder, text=BIT):
    path = folder / "cureg_bit_1.spice"
    path.write_text(text)
    return path


def netlist_options(folder):
    return ["--folder", str(folder), "--netlist", str(netlist(folder)),
            "--clamp", str(spice.extracted(poweroff.CELLS["clamp"]))]


def simulated(runs=None):
    """A stand-in for simulate with the typ logs."""
    release = {deck: poweroff.read_release(FAST_LOG) for deck in poweroff.RAMPS}
    found = (runs or typ_runs(), release, currents(), 0.132, {"fast": {0: 0.0, 1: 3.3}})
    return lambda *args: found


# LIMITS

def test_limits_come_from_the_locked_file():
    with open(ROOT / "signoff" / "cureg.limits.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    for row in poweroff.ROWS.values():
        assert poweroff.limit(row) == rows[row]["max"]
    assert rows["poweroff_clamp"]["figure"] == "poweroff.ctrl_max_v"
    assert rows["poweroff_current"]["figure"] == "poweroff.iddh_per_bit_na"


@pytest.mark.parametrize("peak, within", [(0.31, False), (0.29, True)])
def test_line_just_past_the_limit_at_typ(peak, within):
    runs = typ_runs(fast=with_values(FAST_LOG, s1_off_max_v=peak))
    line, where = poweroff.line_max(runs)
    assert line == peak and where == ("fast", 1, "off")
    assert poweroff.within(line, "poweroff_clamp") is within

    # A bound of 10 % of VDDH would pass 0.31 V.
    assert line < 0.1 * spice.CORNERS["typ"]["vddh"]


def test_line_past_the_limit_is_printed_above_it(tmp_path, monkeypatch, capsys):
    runs = typ_runs(fast=with_values(FAST_LOG, s0_rise_max_v=0.31))
    monkeypatch.setattr(poweroff, "simulate", simulated(runs))
    assert poweroff.main(["--corner", "typ"] + netlist_options(tmp_path)) == 0
    out = capsys.readouterr().out
    assert spice.parse(out, ["ctrl_max_v"]) == {"ctrl_max_v": 0.31}
    assert "(deck fast, stored 0, rise window), above 0.3 V of the row poweroff_clamp" in out


@pytest.mark.parametrize("share, within", [(0.995, True), (1.005, False)])
def test_current_just_past_the_limit(share, within):
    most = poweroff.limit("poweroff_current")
    current, _ = poweroff.per_bit_na(states(share * most, 0.5))
    assert current == pytest.approx(share * most)
    assert poweroff.within(current, "poweroff_current") is within


@pytest.mark.parametrize("text", ['[[spec]]\nname = "other"\nmax = 0.3\n',
                                  '[[spec]]\nname = "poweroff_clamp"\nmin = 0.3\n',
                                  '[[spec]]\nname = "poweroff_clamp"\nmax = "0.3"\n',
                                  '[[spec]\nname = "poweroff_clamp"\n'])
def test_missing_or_garbled_limit(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(poweroff.PoweroffError):
        poweroff.limit("poweroff_clamp", path)


# GREATEST

@pytest.mark.parametrize("first, second, state", [(40.0, 7.0, 1), (7.0, 40.0, 0)])
def test_current_is_the_greater_state(first, second, state):
    assert poweroff.per_bit_na(states(first, second)) == (pytest.approx(40.0), state)


@pytest.mark.parametrize("first, second, state", [((2e-9, 3e-9), (1e-9, 1e-9), 1),
                                                  ((1e-9, 1e-9), (3e-9, 2e-9), 0)])
def test_levelup_current_adds_the_clamp(first, second, state):
    found = {1: dict(zip(("own", "clamp"), first)), 0: dict(zip(("own", "clamp"), second))}
    assert poweroff.per_bit_na(found, "kit") == (pytest.approx(5.0), state)


@pytest.mark.parametrize("values, where", [
    ({"s0_off_max_v": 0.02, "s1_off_max_v": 0.01}, ("fast", 0, "off")),
    ({"s0_off_max_v": 0.01, "s1_off_max_v": 0.02}, ("fast", 1, "off"))])
def test_line_is_the_greater_stored_level(values, where):
    runs = typ_runs(fast=with_values(FAST_LOG, s0_held_max_v=0, s1_held_max_v=0,
                                     s0_after_max_v=0, s1_after_max_v=0, s0_rise_max_v=0,
                                     **values))
    runs["slow"] = {stored: dict.fromkeys(found, 0.0) for stored, found in runs["slow"].items()}
    assert poweroff.line_max(runs) == (0.02, where)


def test_iso_edge_is_reported_and_not_judged():
    runs = typ_runs(with_values(EDGE_LOG, s1_edge_max_v=0.5))
    assert poweroff.line_max(runs)[1][0] != "edge"


@pytest.mark.parametrize("deck", ["fast", "slow"])
def test_line_is_the_greater_deck(deck):
    runs = typ_runs()
    runs[deck] = {stored: dict(levels) for stored, levels in runs[deck].items()}
    runs[deck][0]["off"] = 0.05
    assert poweroff.line_max(runs) == (0.05, (deck, 0, "off"))


def test_typ_logs_give_the_figures():
    assert poweroff.line_max(typ_runs()) == (pytest.approx(2.034139e-4), ("fast", 1, "held"))
    assert poweroff.isolate_ns(EDGE_LOG) == pytest.approx(0.1326877)
    found = currents()
    assert poweroff.per_bit_na(found["ours"]) == (pytest.approx(3.61575e-4), 0)
    assert poweroff.per_bit_na(found["kit"], "kit") == (pytest.approx(11616.62, abs=0.01), 1)


# OPERATING POINTS

@pytest.mark.parametrize("state, high, low, found", [
    (1, 0.91, 0.49, True), (1, 0.89, 0.2, False), (1, 1.0, 0.51, False),
    (0, 0.49, 0.91, True), (0, 0.2, 0.89, False), (0, 0.51, 1.0, False),
    (1, 0.0, 1.0, False), (0, 1.0, 0.0, False)])
def test_state_just_past_its_bands(state, high, low, found):
    assert poweroff.in_state(state, high * VDDH, low * VDDH, VDDH) is found


@pytest.mark.parametrize("log, cell, values, says", [
    (OP_LOG, "ours", {"ours1_x_v": 0.5, "ours1_xb_v": 3.3},
     "ours state 1 is not in its state (x 0.500 V, xb 3.300 V at VDDH 3.3 V)"),
    (OP_LOG, "ours", {"ours0_x_v": 1.8, "ours0_xb_v": 1.8}, "ours state 0 is not in its state"),
    (KIT_OP_LOG, "kit", {"kit1_lvld_n_v": 2.0}, "kit state 1 is not in its state"),
    (OP_LOG, "ours", {"ours1_bit_a": "1,2e-13"}, "no value for ours1_bit_a"),
    (KIT_OP_LOG, "kit", {"kit0_clamp_a": "nan"}, "no value for kit0_clamp_a"),
    (OP_LOG, "ours", {"ours0_bit_a": "failed"}, "ours0_bit_a failed"),
    (OP_LOG, "ours", {"vddh_v": 0}, "VDDH 0.0 is not positive")])
def test_wrong_state_or_garbled_operating_point(log, cell, values, says):
    with pytest.raises(poweroff.PoweroffError, match=re.escape(says)):
        poweroff.read_op(with_values(log, **values), cell)


@pytest.mark.parametrize("log, cell, says", [
    (re.sub(r"(?m)^ours0_xb_v .*\n", "", OP_LOG), "ours", "no value for ours0_xb_v"),
    (KIT_OP_LOG + "kit1_own_a = 1e-9\n", "kit", "kit1_own_a printed twice"),
    (KIT_OP_LOG, "ours", "no value for ours1_bit_a"),
    ("", "kit", "no value for vddh_v"),
    (OP_LOG, "nocell", "unknown cell 'nocell'")])
def test_missing_operating_point_line(log, cell, says):
    with pytest.raises(poweroff.PoweroffError, match=says):
        poweroff.read_op(log, cell)


@pytest.mark.parametrize("found, cell, says", [
    ({1: {"bit": 1e-9}}, "ours", "no operating point of state 0"),
    ({0: {"bit": 1e-9}}, "ours", "no operating point of state 1"),
    ({1: {"own": 1e-9}, 0: {"own": 1e-9, "clamp": 0.0}}, "kit", "no state 1 clamp current"),
    ({1: {"bit": "1e-9"}, 0: {"bit": 1e-9}}, "ours", "is not a number"),
    ({1: {"own": -2e-9, "clamp": 1e-9}, 0: {"own": 1e-9, "clamp": 0.0}}, "kit", "out of VDDH")])
def test_missing_state_or_current(found, cell, says):
    with pytest.raises(poweroff.PoweroffError, match=says):
        poweroff.per_bit_na(found, cell)


@pytest.mark.parametrize("nets, terms", [
    (("x", "xlsup.xb"), ["v(x1.x)={vddh} v(x1.xlsup.xb)=0", "v(x0.xlsup.xb)={vddh} v(x0.x)=0"]),
    (("x", "xlsup_xb"), ["v(x1.x)={vddh} v(x1.xlsup_xb)=0", "v(x0.xlsup_xb)={vddh} v(x0.x)=0"])])
def test_operating_point_deck_sets_both_states_on_the_latch(nets, terms):
    text = poweroff.op_deck("title", "* header", "bit.spice", nets)
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    assert all(term in nodeset for term in terms)
    assert re.search(r"(?m)^print (\S+ )+\S+$", text).group(0).split()[1:] == \
        poweroff.op_figures("ours")
    for line in ("VDD vdd 0 0", "VD d 0 0", "VCLK clk 0 0", "VISO iso 0 {vddh}",
                 "X1 d clk iso q1 ctrl1 vdd hb1 0 cureg_bit_1"):
        assert line in text.splitlines()


def test_levelup_operating_point_deck_sets_both_states():
    text = poweroff.kit_op_deck("title", "* header", "c.spice", "io.spi")
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    for term in ("v(xl1.lvld)={vddh} v(xl1.lvld_n)=0", "v(xl0.lvld_n)={vddh} v(xl0.lvld)=0"):
        assert term in nodeset
    assert re.search(r"(?m)^print (\S+ )+\S+$", text).group(0).split()[1:] == \
        poweroff.op_figures("kit")


# NETLISTS

def test_latch_nets_through_the_shifter_instance(tmp_path):
    assert poweroff.latch_nets(netlist(tmp_path)) == ("x", "xlsup.xb")


def test_latch_nets_of_a_flat_bit(tmp_path):
    assert poweroff.latch_nets(netlist(tmp_path, FLAT)) == ("x", "xlsup_xb")


@pytest.mark.parametrize("text, says", [
    (FLAT.replace("xlsup_xb", "xlsup_n1"), "has no net xlsup_xb and no cureg_lsup_1 instance"),
    (FLAT.replace(" X ", " y "), "has no net x and no cureg_lsup_1 instance"),
    (FLAT.replace("cureg_bit_1", "cureg_tff_1"), "0 .subckt cureg_bit_1, not one"),
    (FLAT + FLAT, "2 .subckt cureg_bit_1, not one")])
def test_latch_nets_missing(tmp_path, text, says):
    with pytest.raises(poweroff.PoweroffError, match=re.escape(says)):
        poweroff.latch_nets(netlist(tmp_path, text))


def test_latch_nets_without_a_netlist(tmp_path):
    with pytest.raises(poweroff.PoweroffError, match="missing"):
        poweroff.latch_nets(tmp_path / "cureg_bit_1.spice")


# TRANSIENTS

@pytest.mark.parametrize("values, says", [
    ({"s1_ctrl_v": 2.9}, "CTRL of stored 1 is at 2.900 V, not at 3.3 V"),
    ({"s0_ctrl_v": 0.34}, "CTRL of stored 0 is at 0.340 V"),
    ({"s0_edge_max_v": "1,2e-3"}, "no value for s0_edge_max_v"),
    ({"s1_edge_max_v": "failed"}, "s1_edge_max_v failed"),
    ({"vddh_v": "inf"}, "no value for vddh_v")])
def test_failed_or_garbled_edge_log(values, says):
    with pytest.raises(poweroff.PoweroffError, match=re.escape(says)):
        poweroff.read_transient(with_values(EDGE_LOG, **values), "edge")


@pytest.mark.parametrize("log, says", [
    (with_values(FAST_LOG, s1_q_v=1.07), "Q of stored 1 is at 1.070 V, not at 1.2 V"),
    (with_values(FAST_LOG, s0_q_v=0.13), "Q of stored 0 is at 0.130 V"),
    (with_values(FAST_LOG, vdd_v=0), "VDD 0.0 is not positive"),
    (re.sub(r"(?m)^s0_rise_max_v .*\n", "", FAST_LOG), "no value for s0_rise_max_v"),
    (EDGE_LOG, "no value for vdd_v")])
def test_failed_or_garbled_ramp_log(log, says):
    with pytest.raises(poweroff.PoweroffError, match=re.escape(says)):
        poweroff.read_transient(log, "fast")


def test_isolation_delay_missing_or_failed():
    with pytest.raises(poweroff.PoweroffError, match="no value for isolate_s"):
        poweroff.isolate_ns(FAST_LOG)
    with pytest.raises(poweroff.PoweroffError, match="isolate_s failed"):
        poweroff.isolate_ns(with_values(EDGE_LOG, isolate_s="failed"))


@pytest.mark.parametrize("change, says", [
    (lambda runs: runs.pop("slow"), "no run of slow"),
    (lambda runs: runs["fast"].pop(1), "fast: no run of stored 1"),
    (lambda runs: runs["edge"][0].pop("edge"), "edge, stored 0: no edge window"),
    (lambda runs: runs["slow"][1].update(off=float("nan")), "slow 1 off nan is not finite")])
def test_missing_deck_level_or_window(change, says):
    runs = {deck: {stored: dict(levels) for stored, levels in found.items()}
            for deck, found in typ_runs().items()}
    change(runs)
    with pytest.raises(poweroff.PoweroffError, match=says):
        poweroff.line_max(runs)


@pytest.mark.parametrize("deck", list(poweroff.WINDOWS))
def test_windows_follow_one_another_while_iso_is_high(deck):
    spans = list(poweroff.windows(deck).values())
    assert all(first[1] == second[0] for first, second in zip(spans, spans[1:]))
    assert all(start < stop for start, stop in spans)
    text = poweroff.transient_deck("title", deck, "* header", "bit.spice")
    iso = re.search(r"(?m)^VISO iso 0 PWL\(0 (\S+) (\S+)n \S+ (\S+)n \S+\)$", text)
    if deck == "edge":
        assert iso.group(1) == "0" and float(iso.group(3)) == spans[0][0]
    else:
        assert iso.group(1) == "{vddh}" and spans[0][0] == 0
        assert float(iso.group(2)) == spans[-1][1]


@pytest.mark.parametrize("deck", list(poweroff.WINDOWS))
def test_deck_runs_past_its_last_window_and_input(deck):
    text = poweroff.transient_deck("title", deck, "* header", "bit.spice")
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)n$", text).group(1))
    times = [float(time) for pwl in re.findall(r"PWL\(([^)]*)\)", text)
             for time in re.findall(r"(\S+)n ", pwl)]
    ends = [float(end) for end in re.findall(r" to=(\S+)n$", text, re.M)]
    assert max(times) < max(ends) < stop
    assert len(re.findall(r"(?m)^\.meas", text)) == len(poweroff.deck_figures(deck))


@pytest.mark.parametrize("deck", list(poweroff.WINDOWS))
def test_deck_tightens_the_charge_tolerance(deck):
    text = poweroff.transient_deck("title", deck, "* header", "bit.spice")
    assert ".options method=gear chgtol=1e-16 trtol=1" in text.splitlines()
    step = float(re.search(r"(?m)^\.tran (\S+)n ", text).group(1))
    assert step == poweroff.LONGEST[deck]


def test_bits_write_the_other_level_once_vdd_is_back():
    times = poweroff.timeline("fast")
    for stored in poweroff.STORED:
        assert poweroff.data("fast", stored)[-1] == (times["rewrite"] + poweroff.EDGE, 1 - stored)
    rises = poweroff.clock_rises("fast")
    assert rises[0] < times["fall"] and times["back"] < rises[1] < times["release"]
    assert rises[1] - times["rewrite"] == poweroff.SETUP
    assert rises[1] + poweroff.CLOCK_HIGH + poweroff.EDGE < times["release"]


def test_unknown_deck():
    with pytest.raises(poweroff.PoweroffError, match="unknown deck 'nodeck'"):
        poweroff.windows("nodeck")


# RELEASE

@pytest.mark.parametrize("d, lowest, highest, good", [
    (1.0, 0.91, 1.0, True), (1.0, 0.89, 1.0, False), (1.0, 0.95, 1.11, False),
    (1.0, 0.95, 1.09, True), (0.0, 0.0, 0.09, True), (0.0, 0.0, 0.11, False),
    (0.0, -0.11, 0.0, False), (0.0, -0.09, 0.0, True)])
def test_ctrl_just_past_the_release_band(d, lowest, highest, good):
    found = poweroff.released(d * VDD, lowest * VDDH, highest * VDDH, VDD, VDDH)
    assert found == (good, round(d))


@pytest.mark.parametrize("d, level", [(0.91, 1), (1.09, 1), (0.09, 0), (-0.09, 0)])
def test_d_just_inside_its_band(d, level):
    assert poweroff.rail_level(d * VDD, VDD, "D") == level


@pytest.mark.parametrize("d", [0.89, 1.11, 0.11, -0.11, 0.5])
def test_d_just_past_its_band(d):
    with pytest.raises(poweroff.PoweroffError, match="D is at .* V, at neither 0 V nor 1.2 V"):
        poweroff.released(d * VDD, 0.0, 0.0, VDD, VDDH)


@pytest.mark.parametrize("lowest, highest", [(0.2, 0.1), (3.3, 3.2)])
def test_lowest_ctrl_above_the_highest(lowest, highest):
    with pytest.raises(poweroff.PoweroffError, match="is above the highest"):
        poweroff.released(VDD, lowest, highest, VDD, VDDH)


def test_release_of_the_typ_run():
    found = poweroff.read_release(FAST_LOG)
    assert {stored: part["level"] for stored, part in found.items()} == {0: 1, 1: 0}
    assert found[1]["up"] == pytest.approx(VDD)


@pytest.mark.parametrize("values, says", [
    ({"s0_released_min_v": 2.96}, "CTRL of stored 0 is from 2.960 to 3.300 V, not within 10 % "
     "of VDDH of D's level 1 (3.3 V)"),
    ({"s1_released_max_v": 0.34}, "CTRL of stored 1 is from -0.000 to 0.340 V"),
    ({"s1_d_v": 0.6}, "stored 1: D is at 0.600 V, at neither 0 V nor 1.2 V"),
    ({"s0_released_max_v": "failed"}, "s0_released_max_v failed"),
    ({"s1_up_v": "1,2"}, "no value for s1_up_v"),
    ({"vdd_v": "nan"}, "no value for vdd_v"),
    ({"vdd_v": -1.2}, "stored 0: rail of D -1.2 is not positive")])
def test_release_missed_or_garbled(values, says):
    with pytest.raises(poweroff.PoweroffError, match=re.escape(says)):
        poweroff.read_release(with_values(FAST_LOG, **values))


def test_release_without_its_figures():
    with pytest.raises(poweroff.PoweroffError, match="no value for vdd_v"):
        poweroff.read_release(EDGE_LOG)


# COMMAND LINE

def test_main_without_corner_or_folder(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert poweroff.main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
    assert poweroff.main(["--corner", "typ"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("argv, says", [
    (["--corner", "nocorner"], "unknown corner nocorner"),
    (["--corner", "typ", "--workers", "0"], "--workers 0"),
    (["--corner", "typ", "--workers", "many"], "invalid int value")])
def test_main_refuses_a_bad_option(tmp_path, capsys, argv, says):
    assert poweroff.main(argv + ["--folder", str(tmp_path)]) == 1
    assert says in capsys.readouterr().err


def test_main_without_the_extracted_bit_or_clamp(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    argv = ["--corner", "typ", "--folder", str(tmp_path)]
    assert poweroff.main(argv) == 1
    assert "cureg_bit_1.spice: missing; run 'signoff extract signoff/cureg.toml cureg_bit_1'" in \
        capsys.readouterr().err
    assert poweroff.main(argv + ["--netlist", str(netlist(tmp_path))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cureg_isoclamp_1.spice: missing; run 'signoff extract signoff/cureg.toml " \
           "cureg_isoclamp_1'" in captured.err


def test_main_refuses_netlists_with_other_ports(tmp_path, capsys):
    argv = ["--corner", "typ"] + netlist_options(tmp_path)
    netlist(tmp_path, BIT.replace("ISO Q CTRL", "Q ISO CTRL"))
    assert poweroff.main(argv) == 1
    assert "the ports of cureg_bit_1 are d clk q iso ctrl vdd vddh vss, not d clk iso q ctrl " \
           "vdd vddh vss" in capsys.readouterr().err
    netlist(tmp_path)
    assert poweroff.main(argv[:-2] + ["--clamp", str(tmp_path / "cureg_bit_1.spice")]) == 1
    assert "0 .subckt cureg_isoclamp_1, not one" in capsys.readouterr().err


def test_main_refuses_a_bit_without_its_latch(tmp_path, capsys):
    argv = ["--corner", "typ"] + netlist_options(tmp_path)
    netlist(tmp_path, FLAT.replace("xlsup_xb", "xlsup_n1"))
    assert poweroff.main(argv) == 1
    assert "no net xlsup_xb and no cureg_lsup_1 instance" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(poweroff, "simulate", simulated())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path)))
    assert poweroff.main([]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "ctrl_max_v = 2.0341e-04"
    assert out[1] == "iddh_per_bit_na = 3.6157e-04"
    assert out[2].startswith("cost_core_s = ")
    assert all(line.startswith("* ") and "=" not in line for line in out[3:])
    assert any(line.startswith("* levelup 11616.6 nA per bit, lvld high") for line in out)
    assert "* levelup sg13g2_LevelUp output o, unclamped, highest in the fast VDD ramps of 10 ns: " \
        "stored 0 0.000 V, stored 1 3.300 V" in out
    assert "* fast VDD ramps, stored 1: Q 1.200 V once VDD is back, then D written 0 and ISO " \
        "low, CTRL from -0.000 to -0.000 V" in out
    assert "* the bit's latch is set on its nets x and xlsup.xb" in out
    assert any("kit's SPICE netlist sg13g2_io.spi, not extracted" in line for line in out)


def test_main_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    def failed(*args):
        raise poweroff.PoweroffError("ngspice exited with 1; see run.log")
    monkeypatch.setattr(poweroff, "simulate", failed)
    assert poweroff.main(["--corner", "typ"] + netlist_options(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("poweroff: ngspice exited")


def test_main_fails_on_a_missed_release(tmp_path, monkeypatch, capsys):
    def missed(*args):
        return poweroff.read_release(with_values(FAST_LOG, s0_released_min_v=0.1))
    monkeypatch.setattr(poweroff, "simulate", missed)
    assert poweroff.main(["--corner", "typ"] + netlist_options(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "with ISO low, CTRL of stored 0 is from 0.100 to 3.300 V" in captured.err


def test_module_exits_non_zero_without_signoff_dir(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path), "SIGNOFF_CORNER": "typ"}
    result = subprocess.run([sys.executable, "-m", "cureg.study.poweroff"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# NGSPICE ON THE EXTRACTED CELLS

def test_operating_points_at_typ(tmp_path):
    path = bit()
    text = poweroff.op_deck("Operating points", spice.header("typ"), path,
                            poweroff.latch_nets(path))
    log = poweroff.run(text, tmp_path / "op", poweroff.op_figures("ours"))
    current, _ = poweroff.per_bit_na(poweroff.read_op(log, "ours"))
    assert 0 < current < poweroff.limit("poweroff_current")


def test_levelup_operating_points_at_typ(tmp_path):
    kit_io = Rules().kit_root() / poweroff.KIT_IO
    clamp = spice.extracted(poweroff.CELLS["clamp"])
    text = poweroff.kit_op_deck("Operating points", spice.header("typ"), clamp, kit_io)
    log = poweroff.run(text, tmp_path / "op", poweroff.op_figures("kit"))
    kit, state = poweroff.per_bit_na(poweroff.read_op(log, "kit"), "kit")
    assert kit > 100 * poweroff.limit("poweroff_current") and state == 1


def test_iso_edge_at_typ(tmp_path):
    text = poweroff.transient_deck("ISO edge", "edge", spice.header("typ"), bit())
    log = poweroff.run(text, tmp_path / "edge", poweroff.transient_figures("edge"))
    found = poweroff.read_transient(log, "edge")
    assert found[1]["edge"] < poweroff.limit("poweroff_clamp")
    assert 0 < poweroff.isolate_ns(log) < poweroff.ISO_EDGE


def test_iso_released_before_the_write_fails(tmp_path):
    """The case deck powers each bit up in its stored level, sets D to the other level and
    releases ISO before CLK rises, so CTRL does not follow D in the check window."""
    text = spice.compose(RELEASE_FIRST, "typ", [bit()])
    log = poweroff.run(text, tmp_path / "release", poweroff.release_figures())
    values = figure.parsed(log, poweroff.release_figures(), "case", poweroff.PoweroffError)
    for stored in poweroff.STORED:
        assert poweroff.rail_level(values[f"s{stored}_up_v"], VDD, "Q") == stored
        assert poweroff.rail_level(values[f"s{stored}_d_v"], VDD, "D") == 1 - stored
    with pytest.raises(poweroff.PoweroffError, match=re.escape(
            "with ISO low, CTRL of stored 0 is from -0.000 to 0.000 V, not within 10 % of "
            "VDDH of D's level 1 (3.3 V)")):
        poweroff.read_release(log)


def test_a_failed_simulation(tmp_path):
    garbled = netlist(tmp_path, BIT.replace("XTFF D CLK Q QN QF VDD VSS cureg_tff_1",
                                            "XN1 QF D VSS VSS nokit_nmos w=1u l=1u"))
    text = poweroff.transient_deck("Failed", "edge", spice.header("typ"), garbled)
    with pytest.raises(poweroff.PoweroffError, match="ngspice exited with 1"):
        poweroff.run(text, tmp_path / "edge", poweroff.transient_figures("edge"))


# SG13G2_LEVELUP BESIDE IT

def kit_log(**values):
    lines = [f"kit{stored}_{window}_max_v = {values.get(f'kit{stored}_{window}', 0.01)}"
             for stored in poweroff.STORED for window in poweroff.windows("fast")]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("window", ["held", "after"])
def test_levelup_line_is_the_highest_window(window):
    assert poweroff.kit_line(kit_log(**{f"kit1_{window}": 2.5}), "fast") == {0: 0.01, 1: 2.5}


def test_levelup_line_missing_or_garbled_fails():
    text = kit_log().replace("kit0_off_max_v = 0.01", "kit0_off_max_v = failed")
    with pytest.raises(poweroff.PoweroffError, match="kit0_off_max_v"):
        poweroff.kit_line(text, "fast")
    with pytest.raises(poweroff.PoweroffError, match="no value for kit1_rise_max_v"):
        poweroff.kit_line(kit_log().replace("kit1_rise_max_v = 0.01\n", ""), "fast")


def test_ramp_deck_runs_levelup_on_the_same_a_and_the_edge_deck_does_not():
    ramp = poweroff.transient_deck("title", "fast", "* header", "bit.spice", "io.spi")
    assert "XL1 vdd vddh 0 a1 o1 sg13g2_LevelUp" in ramp and "kit1_after_max_v" in ramp
    assert "EA1 a1 0 vdd 0 1" in ramp and "VA0 a0 0 0" in ramp
    edge = poweroff.transient_deck("title", "edge", "* header", "bit.spice", "io.spi")
    assert "sg13g2_LevelUp" not in edge and "io.spi" not in edge
