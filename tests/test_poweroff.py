import re
import subprocess
import sys
import tomllib

import pytest

from cureg import spice
from cureg.rules import ROOT, Rules
from cureg.study import poweroff

# Figure lines of the run logs of the decks edge, fast and op that
#   python -m cureg.study.poweroff --corner typ --folder FOLDER --workers 3
# wrote in the work tree on 693b996 with this bench added, on build/extracted/cureg_lsup_1.spice
# and cureg_isoclamp_1.spice and the kit's sg13g2_io.spi. The same run printed
# iddh_per_bit_na = 0.000362, and its ctrl_max_v of 0.006289 came from the ISO edge deck, which
# the bench now reports without judging.
CASES = ROOT / "tests" / "cases"
EDGE_LOG = (CASES / "poweroff_edge_typ.log").read_text()
FAST_LOG = (CASES / "poweroff_fast_typ.log").read_text()
OP_LOG = (CASES / "poweroff_op_typ.log").read_text()

VDDH = 3.3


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
    return {1: {"own": first * 1e-9, "clamp": 0.0}, 0: {"own": second * 1e-9, "clamp": 0.0}}


def extracted():
    return spice.extracted(poweroff.CELLS["shifter"]), spice.extracted(poweroff.CELLS["clamp"])


def netlist_options(folder):
    shifter, clamp = extracted()
    return ["--folder", str(folder), "--netlist", str(shifter), "--clamp", str(clamp)]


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
    currents = poweroff.read_op(OP_LOG)
    monkeypatch.setattr(poweroff, "simulate", lambda *args: (runs, currents, 0.132, {}))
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


def test_current_adds_the_clamp():
    found = {1: {"own": 2e-9, "clamp": 3e-9}, 0: {"own": 1e-9, "clamp": 1e-9}}
    assert poweroff.per_bit_na(found) == (pytest.approx(5.0), 1)


@pytest.mark.parametrize("values, where", [
    ({"s0_off_max_v": 0.02, "s1_off_max_v": 0.01}, ("fast", 0, "off")),
    ({"s0_off_max_v": 0.01, "s1_off_max_v": 0.02}, ("fast", 1, "off"))])
def test_line_is_the_greater_stored_level(values, where):
    assert poweroff.line_max(typ_runs(fast=with_values(FAST_LOG, **values))) == (0.02, where)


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
    assert poweroff.line_max(typ_runs()) == (pytest.approx(1.591493e-07), ("fast", 0, "rise"))
    assert poweroff.isolate_ns(EDGE_LOG) == pytest.approx(0.1319104)
    currents = poweroff.read_op(OP_LOG)
    assert poweroff.per_bit_na(currents["ours"]) == (pytest.approx(3.6156165e-4), 0)
    assert poweroff.per_bit_na(currents["kit"]) == (pytest.approx(11616.63, abs=0.01), 1)


# OPERATING POINTS

@pytest.mark.parametrize("state, high, low, found", [
    (1, 0.91, 0.49, True), (1, 0.89, 0.2, False), (1, 1.0, 0.51, False),
    (0, 0.49, 0.91, True), (0, 0.2, 0.89, False), (0, 0.51, 1.0, False),
    (1, 0.0, 1.0, False), (0, 1.0, 0.0, False)])
def test_state_just_past_its_bands(state, high, low, found):
    assert poweroff.in_state(state, high * VDDH, low * VDDH, VDDH) is found


@pytest.mark.parametrize("values, says", [
    ({"ours1_x_v": 0.5, "ours1_xb_v": 3.3}, "ours state 1 is not in its state (x 0.500 V, "
     "xb 3.300 V at VDDH 3.3 V)"),
    ({"ours0_x_v": 1.8, "ours0_xb_v": 1.8}, "ours state 0 is not in its state"),
    ({"kit1_lvld_n_v": 2.0}, "kit state 1 is not in its state"),
    ({"ours1_own_a": "1,2e-13"}, "no value for ours1_own_a"),
    ({"kit0_clamp_a": "nan"}, "no value for kit0_clamp_a"),
    ({"ours0_clamp_a": "failed"}, "ours0_clamp_a failed"),
    ({"vddh_v": 0}, "VDDH 0.0 is not positive")])
def test_wrong_state_or_garbled_operating_point(values, says):
    with pytest.raises(poweroff.PoweroffError, match=re.escape(says)):
        poweroff.read_op(with_values(OP_LOG, **values))


@pytest.mark.parametrize("log, says", [
    (re.sub(r"(?m)^ours0_xb_v .*\n", "", OP_LOG), "no value for ours0_xb_v"),
    (OP_LOG + "kit1_own_a = 1e-9\n", "kit1_own_a printed twice"),
    ("", "no value for vddh_v")])
def test_missing_operating_point_line(log, says):
    with pytest.raises(poweroff.PoweroffError, match=says):
        poweroff.read_op(log)


@pytest.mark.parametrize("found, says", [
    ({1: {"own": 1e-9, "clamp": 0.0}}, "no operating point of state 0"),
    ({0: {"own": 1e-9, "clamp": 0.0}}, "no operating point of state 1"),
    ({1: {"own": 1e-9}, 0: {"own": 1e-9, "clamp": 0.0}}, "no state 1 clamp current"),
    ({1: {"own": "1e-9", "clamp": 0.0}, 0: {"own": 1e-9, "clamp": 0.0}}, "is not a number"),
    ({1: {"own": -2e-9, "clamp": 1e-9}, 0: {"own": 1e-9, "clamp": 0.0}}, "out of VDDH")])
def test_missing_state_or_current(found, says):
    with pytest.raises(poweroff.PoweroffError, match=says):
        poweroff.per_bit_na(found)


def test_operating_point_deck_sets_both_states():
    text = poweroff.op_deck("title", "* header", "s.spice", "c.spice", "io.spi")
    nodeset = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    for term in ("v(x1)={vddh} v(xs1.xb)=0", "v(xs0.xb)={vddh} v(x0)=0",
                 "v(xl1.lvld)={vddh} v(xl1.lvld_n)=0", "v(xl0.lvld_n)={vddh} v(xl0.lvld)=0"):
        assert term in nodeset
    assert re.search(r"(?m)^print (\S+ )+\S+$", text).group(0).split()[1:] == \
        poweroff.op_figures()
    assert "VDD vdd 0 0" in text and "VA a 0 0" in text and "VISO iso 0 {vddh}" in text


# TRANSIENTS

@pytest.mark.parametrize("values, says", [
    ({"s1_line_v": 2.9}, "the line of stored 1 is at 2.900 V, not at 3.3 V"),
    ({"s0_line_v": 0.34}, "the line of stored 0 is at 0.340 V"),
    ({"s0_edge_max_v": "1,2e-3"}, "no value for s0_edge_max_v"),
    ({"s1_edge_max_v": "failed"}, "s1_edge_max_v failed"),
    ({"vddh_v": "inf"}, "no value for vddh_v")])
def test_failed_or_garbled_edge_log(values, says):
    with pytest.raises(poweroff.PoweroffError, match=re.escape(says)):
        poweroff.read_transient(with_values(EDGE_LOG, **values), "edge")


@pytest.mark.parametrize("log, says", [
    (with_values(FAST_LOG, s1_x_v=0.4), "X of stored 1 is at 0.400 V"),
    (re.sub(r"(?m)^s0_rise_max_v .*\n", "", FAST_LOG), "no value for s0_rise_max_v"),
    (EDGE_LOG, "no value for s0_x_v")])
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
def test_windows_follow_one_another_from_iso_high(deck):
    spans = list(poweroff.windows(deck).values())
    assert all(first[1] == second[0] for first, second in zip(spans, spans[1:]))
    assert all(start < stop for start, stop in spans)
    if deck == "edge":
        assert spans[0][0] == poweroff.ISO_START + poweroff.ISO_EDGE
    else:
        assert spans[0][0] == 0 and "VISO iso 0 {vddh}" in poweroff.transient_deck(
            "title", deck, "* header", "s.spice", "c.spice")


@pytest.mark.parametrize("deck", list(poweroff.WINDOWS))
def test_deck_runs_past_its_last_window_and_input(deck):
    text = poweroff.transient_deck("title", deck, "* header", "s.spice", "c.spice")
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)n$", text).group(1))
    times = [float(time) for pwl in re.findall(r"PWL\(([^)]*)\)", text)
             for time in re.findall(r"(\S+)n ", pwl)]
    ends = [float(end) for end in re.findall(r" to=(\S+)n$", text, re.M)]
    assert max(times) < max(ends) < stop
    assert len(re.findall(r"(?m)^\.meas", text)) == len(poweroff.transient_figures(deck))


def test_unknown_deck():
    with pytest.raises(poweroff.PoweroffError, match="unknown deck 'nodeck'"):
        poweroff.windows("nodeck")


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


def test_main_without_the_extracted_clamp(tmp_path, monkeypatch, capsys):
    shifter, _ = extracted()
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    argv = ["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(shifter)]
    assert poweroff.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cureg_isoclamp_1.spice: missing; run 'signoff extract signoff/cureg.toml " \
           "cureg_isoclamp_1'" in captured.err


def test_main_refuses_netlists_with_other_ports(tmp_path, capsys):
    shifter, original = extracted()
    clamp = tmp_path / original.name
    text = original.read_text()
    clamp.write_text(text.replace("A ISO Y VDDH VSS", "ISO A Y VDDH VSS"))
    argv = ["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(shifter),
            "--clamp", str(clamp)]
    assert poweroff.main(argv) == 1
    assert "the ports of cureg_isoclamp_1 are iso a y vddh vss, not a iso y vddh vss" in \
        capsys.readouterr().err
    assert poweroff.main(argv[:-2] + ["--clamp", str(shifter)]) == 1
    assert "no .subckt cureg_isoclamp_1" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    currents = poweroff.read_op(OP_LOG)
    monkeypatch.setattr(poweroff, "simulate",
                        lambda *args: (typ_runs(), currents, 0.132, {"fast": {0: 0.0, 1: 3.3}}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    shifter, _ = extracted()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(shifter))
    assert poweroff.main([]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "ctrl_max_v = 1.5915e-07"
    assert out[1] == "iddh_per_bit_na = 3.6156e-04"
    assert out[2].startswith("cost_core_s = ")
    assert all(line.startswith("* ") and "=" not in line for line in out[3:])
    assert any(line.startswith("* levelup 11616.6 nA per bit, lvld high") for line in out)
    assert "* levelup sg13g2_LevelUp output o, unclamped, highest in the fast VDD ramps of 10 ns: " \
        "stored 0 0.000 V, stored 1 3.300 V" in out
    assert any("kit's SPICE netlist sg13g2_io.spi, not extracted" in line for line in out)


def test_main_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    def failed(*args):
        raise poweroff.PoweroffError("ngspice exited with 1; see run.log")
    monkeypatch.setattr(poweroff, "simulate", failed)
    assert poweroff.main(["--corner", "typ"] + netlist_options(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("poweroff: ngspice exited")


def test_module_exits_non_zero_without_signoff_dir(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path), "SIGNOFF_CORNER": "typ"}
    result = subprocess.run([sys.executable, "-m", "cureg.study.poweroff"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# NGSPICE ON THE EXTRACTED CELLS

def test_operating_points_at_typ(tmp_path):
    shifter, clamp = extracted()
    kit_io = Rules().kit_root() / poweroff.KIT_IO
    text = poweroff.op_deck("Operating points", spice.header("typ"), shifter, clamp, kit_io)
    log = poweroff.run(text, tmp_path / "op", poweroff.op_figures())
    currents = poweroff.read_op(log)
    assert poweroff.per_bit_na(currents["ours"]) == (pytest.approx(3.6156165e-4, rel=1e-3), 0)
    kit, _ = poweroff.per_bit_na(currents["kit"])
    assert kit > 100 * poweroff.limit("poweroff_current")


def test_iso_edge_at_typ(tmp_path):
    shifter, clamp = extracted()
    text = poweroff.transient_deck("ISO edge", "edge", spice.header("typ"), shifter, clamp)
    log = poweroff.run(text, tmp_path / "edge", poweroff.transient_figures("edge"))
    found = poweroff.read_transient(log, "edge")
    assert found[1]["edge"] == pytest.approx(6.289383e-3, rel=1e-3)


def test_a_failed_simulation(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cureg_lsup_1 A X VDD VDDH VSS\n"
                       "XN1 X A VSS VSS nokit_nmos w=1u l=1u\n.ends\n")
    _, clamp = extracted()
    text = poweroff.transient_deck("Failed", "edge", spice.header("typ"), garbled, clamp)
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
    ramp = poweroff.transient_deck("title", "fast", "* header", "s.spice", "c.spice", "io.spi")
    assert "XL1 vdd vddh 0 a1 o1 sg13g2_LevelUp" in ramp and "kit1_after_max_v" in ramp
    edge = poweroff.transient_deck("title", "edge", "* header", "s.spice", "c.spice", "io.spi")
    assert "sg13g2_LevelUp" not in edge and "io.spi" not in edge

