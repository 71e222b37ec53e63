import re
import subprocess
import sys
import tomllib

import pytest

from cureg import spice
from cureg.rules import ROOT
from cureg.study import pulses, tdelta
from cureg.study.pulses import Case

# Figure lines of the run log of the deck stored1_width1p5 that
#   signoff sim signoff/probe_pulses.toml pulses --corner typ
# wrote on commit 27d08cd, where probe_pulses.toml was signoff/cureg.toml with the [[bench]]
# pulses, on build/extracted/cureg_tff_1.spice and sg13g2_dfrbp_1.spice. The same run printed
# tdelta_ps = 615.9383.
TYP_LOG = (ROOT / "tests" / "cases" / "pulses_typ.log").read_text()
TYP_TDELTA_PS = 615.9383
TYP_CASES = pulses.groups(pulses.cases())["stored1_width1p5"]

VDD = 1.2


def rails(cell, stored, vdd=VDD, **changes):
    """Levels of a case that upset nothing, with some changed."""
    rail = vdd * stored
    found = {part: rail for part in pulses.PARTS[cell]}
    found.update(changes)
    return found


def with_values(log=TYP_LOG, **values):
    """The log with some figures printed anew, as 'name = value'."""
    for name, value in values.items():
        log, count = re.subn(rf"(?m)^{name} .*$", f"{name} = {value}", log)
        assert count == 1, name
    return log


def typ_outcomes(log=TYP_LOG):
    vdd, levels = pulses.read_log(log, TYP_CASES, TYP_TDELTA_PS)
    return pulses.judge(levels, vdd)


# LIMITS

@pytest.mark.parametrize("stored, part, pct, upset", [
    (0, "qf_max", 9.9, False), (0, "qf_max", 10.1, True),
    (1, "qf_min", 9.9, False), (1, "qf_min", 10.1, True),
    (0, "qf_min", 9.9, False), (0, "qf_min", 10.1, True),
    (1, "qf_max", 9.9, False), (1, "qf_max", 10.1, True)])
def test_qf_just_past_the_move_limit(stored, part, pct, upset):
    step = pct / 100 * VDD
    level = VDD * stored + (step if part == "qf_max" else -step)
    levels = rails("tff", stored, **{part: level})
    assert pulses.upset("tff", stored, levels, VDD) is upset


@pytest.mark.parametrize("stored, part, pct, upset", [
    (0, "q_max", 9.9, False), (0, "q_max", 10.1, True),
    (1, "q_min", 9.9, False), (1, "q_min", 10.1, True)])
def test_dff_q_just_past_the_move_limit(stored, part, pct, upset):
    step = pct / 100 * VDD
    level = VDD * stored + (step if part == "q_max" else -step)
    levels = rails("dff", stored, **{part: level})
    assert pulses.upset("dff", stored, levels, VDD) is upset


def test_tff_q_may_glitch():
    levels = rails("tff", 0)
    assert "q_max" not in levels
    assert pulses.upset("tff", 0, levels, VDD) is False


@pytest.mark.parametrize("cell, part", [("tff", "q_end"), ("tff", "qf_end"), ("dff", "q_end")])
def test_an_output_that_ends_wrong_is_an_upset(cell, part):
    moves = {"qf_max": VDD} if cell == "tff" else {"q_max": VDD}
    levels = rails(cell, 0, **{part: VDD}, **moves)
    assert pulses.upset(cell, 0, levels, VDD) is True
    levels = rails(cell, 1, **{part: 0.0}, **{name.replace("max", "min"): 0.0 for name in moves})
    assert pulses.upset(cell, 1, levels, VDD) is True


def test_q_ends_wrong_while_qf_stays():
    assert pulses.upset("tff", 0, rails("tff", 0, q_end=VDD), VDD) is True


@pytest.mark.parametrize("level, bit", [(0.119, 0), (-0.119, 0), (1.081, 1), (1.319, 1)])
def test_level_inside_a_band(level, bit):
    assert pulses.bit(level, VDD, "q") == bit


@pytest.mark.parametrize("level", [0.121, -0.121, 1.079, 1.321, 0.6])
def test_level_just_past_a_band_is_undecided(level):
    with pytest.raises(pulses.PulsesError, match="at neither rail"):
        pulses.bit(level, VDD, "q")


@pytest.mark.parametrize("cell, part", [("tff", "q_end"), ("tff", "qf_end"), ("dff", "q_end")])
def test_undecided_end_is_an_error_not_a_pass(cell, part):
    with pytest.raises(pulses.PulsesError, match="at neither rail"):
        pulses.upset(cell, 0, rails(cell, 0, **{part: 0.5 * VDD}), VDD)


@pytest.mark.parametrize("cell, part", [("tff", "q_rest"), ("tff", "qf_rest"), ("dff", "q_rest")])
def test_failed_clean_write(cell, part):
    with pytest.raises(pulses.PulsesError, match="clean write failed"):
        pulses.upset(cell, 1, rails(cell, 1, **{part: 0.0}), VDD)


@pytest.mark.parametrize("share, applied", [(0.991, True), (1.009, True), (0.989, False),
                                             (1.011, False)])
def test_width_just_past_its_tolerance(share, applied):
    meant = 1.5 * TYP_TDELTA_PS
    log = with_values(c4_width_s=f"{share * meant * 1e-12:.6e}")
    if applied:
        assert len(typ_outcomes(log)) == 2 * len(TYP_CASES)
    else:
        with pytest.raises(pulses.PulsesError, match="ps wide, not 923.9 ps"):
            typ_outcomes(log)


def test_limits_agree_with_the_spec_row():
    with open(ROOT / "signoff" / "cureg.limits.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    assert rows["pulse_immunity"]["figure"] == "pulses.upsets_below_tdelta"
    assert rows["pulse_immunity"]["max"] == 0
    assert pulses.BELOW == [0.5, 0.8, 0.9, 0.95]


# GREATEST, LEAST AND COUNTS

@pytest.mark.parametrize("first, second", [(True, False), (False, True)])
def test_count_in_both_orders(first, second):
    one, two = Case("data", 0, 0.5, -1.0), Case("data", 0, 0.5, -0.5)
    outcomes = {(one, "tff"): first, (two, "tff"): second, (one, "dff"): True, (two, "dff"): True}
    assert pulses.count(outcomes, "tff", pulses.BELOW) == 1
    assert pulses.count(outcomes, "dff", pulses.BELOW) == 2


def test_count_keeps_to_its_widths():
    below, past = Case("clock_high", 1, 0.95), Case("clock_high", 1, 1.05)
    outcomes = {(below, "tff"): False, (past, "tff"): True, (below, "dff"): True,
                (past, "dff"): True}
    assert pulses.count(outcomes, "tff", pulses.BELOW) == 0
    assert pulses.count(outcomes, "tff", pulses.PAST) == 1


@pytest.mark.parametrize("first, second", [(0.18, 0.25), (0.25, 0.18)])
def test_held_move_is_the_greatest_in_both_orders(first, second):
    one, two = Case("data", 0, 0.8, -1.0), Case("clock_high", 1, 0.8)
    outcomes = {(one, "tff"): False, (two, "tff"): False, (one, "dff"): True, (two, "dff"): True}
    pct, case = pulses.held_move({one: first, two: second}, outcomes)
    assert pct == 0.25 and case == (one if first > second else two)


def test_held_move_leaves_out_upsets_and_cases_past_tdelta():
    held, upset, past = Case("data", 0, 0.9, 0.0), Case("data", 0, 0.9, 0.25), \
        Case("clock_high", 1, 1.5)
    outcomes = {(held, "tff"): False, (upset, "tff"): True, (past, "tff"): False}
    moves = {held: 0.21, upset: 80.0, past: 4.0}
    assert pulses.held_move(moves, outcomes) == (0.21, held)
    assert pulses.held_move(moves, outcomes, pulses.PAST) == (4.0, past)


def test_held_move_without_a_held_case_fails():
    case = Case("data", 0, 0.9, 0.0)
    with pytest.raises(pulses.PulsesError, match="held no case"):
        pulses.held_move({case: 60.0}, {(case, "tff"): True})


@pytest.mark.parametrize("moves", [{}, {"nan": float("nan")}, {"text": "0.2"}])
def test_held_move_of_a_missing_or_garbled_figure_fails(moves):
    case = Case("data", 1, 0.5, 0.5)
    found = {case: value for value in moves.values()}
    with pytest.raises(pulses.PulsesError, match="QF move of"):
        pulses.held_move(found, {(case, "tff"): False})


def test_qf_moves_of_the_typ_log():
    vdd, levels = pulses.read_log(TYP_LOG, TYP_CASES, TYP_TDELTA_PS)
    moves = pulses.qf_moves(levels, vdd)
    assert set(moves) == set(TYP_CASES)
    for case in TYP_CASES:
        tff = levels[case]["tff"]
        rest = tff["qf_rest"]
        assert moves[case] == pytest.approx(100 * max(tff["qf_max"] - rest, rest - tff["qf_min"])
                                            / vdd)


def test_qf_moves_without_a_level_fails():
    case = Case("data", 1, 0.5, 0.5)
    levels = {case: {"tff": rails("tff", 1), "dff": rails("dff", 1)}}
    del levels[case]["tff"]["qf_min"]
    with pytest.raises(pulses.PulsesError, match="no qf_min of the TFF"):
        pulses.qf_moves(levels, VDD)


@pytest.mark.parametrize("highest, lowest", [(0.72, 0.36), (0.84, 0.48)])
def test_excursion_is_the_greater_direction(highest, lowest):
    assert pulses.excursion(0.6, highest, lowest, 1.2) == pytest.approx(20.0)


# MISSING OR GARBLED

@pytest.mark.parametrize("args", [(0.0, 0.1, float("nan"), 1.2), (0.0, float("inf"), 0.0, 1.2),
                                  (0.0, 0.1, 0.0, 0.0), (0.0, 0.1, 0.2, 1.2), (None, 0.1, 0.0, 1.2),
                                  ("0", 0.1, 0.0, 1.2), (True, 0.1, 0.0, 1.2)])
def test_impossible_levels(args):
    with pytest.raises(pulses.PulsesError):
        pulses.excursion(*args)


@pytest.mark.parametrize("cell, stored, drop", [("tff", 0, "qf_max"), ("tff", 1, "q_end"),
                                                ("dff", 0, "q_min")])
def test_missing_level(cell, stored, drop):
    levels = rails(cell, stored)
    del levels[drop]
    with pytest.raises(pulses.PulsesError, match=f"no {drop}"):
        pulses.upset(cell, stored, levels, VDD)


@pytest.mark.parametrize("cell, stored", [("nocell", 0), ("tff", 2), ("tff", None)])
def test_unknown_cell_or_bit(cell, stored):
    with pytest.raises(pulses.PulsesError):
        pulses.upset(cell, stored, rails("tff", 0), VDD)


@pytest.mark.parametrize("outcome", [None, 1, "upset"])
def test_count_refuses_a_missing_or_garbled_outcome(outcome):
    one = Case("data", 0, 0.5, -1.0)
    outcomes = {(one, "tff"): False}
    if outcome is not None:
        outcomes[one, "dff"] = outcome
    with pytest.raises(pulses.PulsesError):
        pulses.count(outcomes, "dff", pulses.BELOW)


@pytest.mark.parametrize("log, says", [
    (re.sub(r"(?m)^c7_tff_qf_max .*\n", "", TYP_LOG), "no value for c7_tff_qf_max"),
    (re.sub(r"(?m)^c3_dff_q_end .*$", " meas tran c3_dff_q_end find v(dq) at=88.1n failed!",
            TYP_LOG), "measurement c3_dff_q_end failed"),
    (with_values(c0_tff_q_rest="failed"), "c0_tff_q_rest failed"),
    (with_values(c2_tff_qf_min="1,2e+00"), "no value for c2_tff_qf_min"),
    (with_values(c5_dff_q_max="nan"), "no value for c5_dff_q_max"),
    (TYP_LOG + "vdd_v = 1.2\n", "vdd_v printed twice"),
    (with_values(vdd_v=0), "VDD 0.0 is not positive"),
    (with_values(c4_width_s=9.0e-10), "is 900.0 ps wide, not 923.9 ps"),
    (with_values(c16_tff_qf_rest=0.0), "the clean write failed"),
    (with_values(c8_tff_q_end=0.6), "at neither rail"),
    (with_values(c1_tff_qf_max=-0.1), "below the lowest"),
    ("", "no value for vdd_v"),
])
def test_missing_failed_or_garbled_measure(log, says):
    with pytest.raises(pulses.PulsesError, match=re.escape(says)):
        typ_outcomes(log)


# TYP LOG

def test_typ_log_outcomes():
    outcomes = typ_outcomes()
    upset = {cell: sorted(case.name for case in TYP_CASES if outcomes[case, cell])
             for cell in pulses.CELLS}
    assert upset["tff"] == sorted(case.name for case in [
        Case("data", 1, 1.5, -0.75), Case("data", 1, 1.5, -0.5), Case("clock_high", 1, 1.5)])
    assert upset["dff"] == sorted(case.name for case in [
        *(Case("data", 1, 1.5, offset) for offset in (-0.75, -0.5, -0.25, 0, 0.25, 0.5)),
        Case("clock_high", 1, 1.5), Case("clock_low", 1, 1.5)])
    assert pulses.count(outcomes, "tff", pulses.PAST) == 3
    assert pulses.count(outcomes, "dff", pulses.PAST) == 8
    assert pulses.count(outcomes, "tff", pulses.BELOW) == 0


def test_typ_log_comes_from_this_stimulus():
    _, _, slots = pulses.chain(TYP_CASES, TYP_TDELTA_PS)
    for index, found in enumerate(slots):
        trig = re.search(rf"(?m)^c{index}_width_s .* trig=\s*(\S+)$", TYP_LOG).group(1)
        edges = found.data[-2:] if TYP_CASES[index].kind == "data" else found.clock[-2:]
        assert float(trig) * 1e9 == pytest.approx(edges[0][0], abs=1e-3)


# STIMULUS

@pytest.mark.parametrize("tdelta_ps", [400.0, 615.9, 1000.0])
def test_every_case_keeps_its_windows(tdelta_ps):
    step, edge = tdelta_ps / 1000, pulses.EDGE_PS / 1000
    for key, chosen in pulses.groups(pulses.cases()).items():
        data, clock, slots = pulses.chain(chosen, tdelta_ps)
        assert [time for time, _ in data] == sorted({time for time, _ in data}), key
        assert [time for time, _ in clock] == sorted({time for time, _ in clock}), key
        begin = 0.0
        for case, found in zip(chosen, slots):
            write = [when for when, level in found.clock if level][0]
            moves = [when for when, _ in found.data + found.clock if when > found.start]
            assert write - edge / 2 > begin
            assert min(moves) - edge / 2 >= write + pulses.SETTLE * step, case
            assert found.judge >= max(moves) + edge / 2 + pulses.SETTLE * step, case
            if case.kind == "data":
                (rise, _), (fall, _) = found.data[-2:]
                assert fall - rise == pytest.approx(case.width * step)
                edge_at = found.clock[-1][0]
                assert (rise + fall) / 2 - edge_at == pytest.approx(case.offset * step)
            else:
                moved = found.data[-1][0]
                (lead, _), (trail, _) = found.clock[-2:]
                assert lead - moved == pytest.approx(pulses.SETTLE * step + edge)
                assert trail - lead == pytest.approx(case.width * step)
            begin = found.judge


def test_the_sweep_covers_the_edge_and_the_capture_window():
    offsets = pulses.OFFSETS
    assert min(offsets) == -3 and max(offsets) == 1
    assert len([offset for offset in offsets if -2 <= offset <= -1]) >= 4
    assert len(pulses.cases()) == 2 * 7 * (len(offsets) + 2)


def test_deck_runs_past_the_last_judgement():
    text = pulses.deck("title", TYP_CASES, TYP_TDELTA_PS, "* header", [])
    stop = float(re.search(r"(?m)^\.tran (\d+)p (\S+)n$", text).group(2))
    step = float(re.search(r"(?m)^\.tran (\d+)p", text).group(1))
    last = max(float(time) for time in re.findall(r"([\d.]+)p (?:\{vdd\}|0)", text))
    judged = max(float(time) for time in re.findall(r"_end find v\(\S+\) at=(\S+)n", text))
    assert step >= 20
    assert last / 1000 < judged < stop
    assert len(re.findall(r"(?m)^\.meas", text)) == len(pulses.figures(len(TYP_CASES)))


@pytest.mark.parametrize("case", [Case("nopulse", 0, 0.5), Case("data", 0, 0.0, -1.0),
                                  Case("data", 0, 0.5, None)])
def test_impossible_case(case):
    with pytest.raises(pulses.PulsesError):
        pulses.chain([case], TYP_TDELTA_PS)


def test_an_edge_that_overlaps_the_one_before():
    with pytest.raises(pulses.PulsesError, match="overlaps"):
        pulses.ramps(0, [(1.0, 1), (1.05, 0)], 0.075)


# COMMAND LINE

def test_main_without_corner_or_folder(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert pulses.main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
    assert pulses.main(["--corner", "typ"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("argv, says", [
    (["--corner", "nocorner"], "unknown corner nocorner"),
    (["--corner", "typ", "--workers", "0"], "--workers 0"),
    (["--corner", "typ", "--widths", "0.7"], "0.7 not among"),
    (["--corner", "typ", "--widths", "wide"], "not a list of widths")])
def test_main_refuses_a_bad_option(tmp_path, capsys, argv, says):
    assert pulses.main(argv + ["--folder", str(tmp_path)]) == 1
    assert says in capsys.readouterr().err


def test_main_without_the_kit_flip_flop(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    tff = ROOT / "build" / "extracted" / "cureg_tff_1.spice"
    assert pulses.main(["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(tff)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sg13g2_dfrbp_1.spice: missing; run 'signoff extract signoff/cureg.toml " \
           "sg13g2_dfrbp_1'" in captured.err


def fake_outcomes(dff_upset):
    outcomes = {}
    for case in pulses.cases():
        outcomes[case, "tff"] = case.width == 1.5 and case.kind == "clock_high"
        outcomes[case, "dff"] = dff_upset and case.kind != "data"
    return outcomes


def fake_run(dff_upset):
    """What simulate returns: QF moves by 0.12 % in every case but one."""
    outcomes = fake_outcomes(dff_upset)
    moves = {case: 0.12 for case, cell in outcomes if cell == "tff"}
    moves[Case("clock_high", 0, 0.8)] = 0.2345
    return 600.0, outcomes, moves


def test_main_prints_the_figures_and_the_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "extracted", lambda cell: tmp_path / f"{cell}.spice")
    monkeypatch.setattr(pulses, "simulate", lambda *args: fake_run(True))
    (tmp_path / "cureg_tff_1.spice").write_text("")
    assert pulses.main(["--corner", "slow", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = spice.parse("\n".join(out), ["tdelta_ps", "upsets_below_tdelta",
                                           "dff_upsets_below_tdelta", "upsets_past_tdelta",
                                           "dff_upsets_past_tdelta", "qf_held_move_pct",
                                           "cost_core_s"])
    assert figures["upsets_below_tdelta"] == 0 and figures["dff_upsets_below_tdelta"] == 16
    assert figures["upsets_past_tdelta"] == 2 and figures["dff_upsets_past_tdelta"] == 12
    assert figures["qf_held_move_pct"] == 0.2345
    assert all(line.startswith("* ") and "=" not in line for line in out[7:])
    assert "* below t-delta, QF of cureg_tff_1 moved by at most 0.234 % of VDD in the cases it " \
           "held, under a CLK high from low pulse of 0.8 t-delta, stored 0" in out
    report = (tmp_path / "pulses.md").read_text()
    assert report.count("| D | ") == 2 * 3 * len(pulses.OFFSETS)
    assert "| 1.05, 1.2, 1.5 | 114 | 2 | 12 |" in report
    assert "moved by at most 0.234 % of VDD" in report


def test_main_fails_when_the_kit_flip_flop_holds(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "extracted", lambda cell: tmp_path / f"{cell}.spice")
    monkeypatch.setattr(pulses, "simulate", lambda *args: fake_run(False))
    (tmp_path / "cureg_tff_1.spice").write_text("")
    assert pulses.main(["--corner", "typ", "--folder", str(tmp_path)]) == 1
    assert "shows no upset below t-delta" in capsys.readouterr().err


def test_main_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    def failed(*args):
        raise pulses.PulsesError("ngspice exited with 1; see run.log")
    monkeypatch.setattr(pulses, "simulate", failed)
    assert pulses.main(["--corner", "typ", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("pulses: ngspice exited")


def test_module_exits_non_zero_without_signoff_dir(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path), "SIGNOFF_CORNER": "typ"}
    result = subprocess.run([sys.executable, "-m", "cureg.study.pulses"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# NGSPICE ON THE EXTRACTED CELLS

def test_tdelta_inside_the_tff_against_the_element_alone(tmp_path):
    """t-delta inside the slice beside the tdelta bench on the extracted delay element. Inside
    the slice MHold's own edge is slower, so the slice's figure is up to 15% longer; a wrong net
    or a swapped edge falls outside."""
    netlist = spice.extracted("cureg_tff_1")
    inside = pulses.measured_tdelta(tmp_path / "slice", "typ", spice.header("typ"), netlist)
    bench = (ROOT / "benches" / "tdelta.sp").read_text()
    deck = spice.compose_text(bench, "typ", includes=[spice.extracted("cureg_tdly_1"),
                                                      spice.extracted("cureg_celem_1")])
    found = spice.run(deck, tmp_path / "element", tdelta.EDGES)
    alone = tdelta.lesser(*(found[edge] for edge in tdelta.EDGES))
    assert 1.0 <= inside / alone <= 1.15, (inside, alone)


def test_tdelta_of_a_netlist_without_the_tff_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt nokit_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(pulses.PulsesError, match="no .subckt cureg_tff_1"):
        pulses.measured_tdelta(tmp_path / "run", "typ", spice.header("typ"), netlist)


def test_short_run_at_typ(tmp_path):
    """Three cases in one run, with a change of the stored bit before each."""
    chosen = [Case("data", 1, 0.95, -0.25), Case("clock_high", 0, 0.95), Case("data", 1, 1.5, -0.5)]
    netlists = [spice.extracted("cureg_tff_1"), spice.extracted("sg13g2_dfrbp_1")]
    text = pulses.deck("Three pulse cases", chosen, TYP_TDELTA_PS, spice.header("typ"), netlists)
    pulses.run(text, tmp_path, pulses.figures(len(chosen)))
    vdd, levels = pulses.read_log((tmp_path / "run.log").read_text(), chosen, TYP_TDELTA_PS)
    outcomes = pulses.judge(levels, vdd)
    assert [outcomes[case, "tff"] for case in chosen] == [False, False, True]
    assert [outcomes[case, "dff"] for case in chosen] == [True, True, True]
