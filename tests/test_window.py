import re

import numpy as np
import pytest

from cureg import spice
from cureg.char import flop
from cureg.rules import ROOT
from cureg.study import macrohold, window

LIB = ROOT / "tests" / "cases" / "window_cells.lib"
PORTS = {"cureg_tff_1": "D CLK Q QN QF VDD VSS", "cureg_bit_1": "D CLK ISO Q CTRL VDD VDDH VSS"}
TYP = spice.CORNERS["typ"]
TDELTA = 0.63


@pytest.fixture(scope="module")
def specs():
    return {cell: flop.flop_spec(cell) for cell in window.CELLS}


@pytest.fixture
def netlists(tmp_path, monkeypatch):
    paths = {}
    for cell, ports in PORTS.items():
        paths[cell] = tmp_path / f"{cell}.spice"
        paths[cell].write_text(f".subckt {cell} {ports}\n.ends\n")
    monkeypatch.setattr(spice, "extracted", lambda cell: paths[cell])
    return paths


# LIBERTY

def test_liberty_case():
    constraints, limits = window.read_constraints(LIB, "cureg_tff_1")
    assert {key: c.at(0.6, 0.02) for key, c in constraints.items()} == {
        ("setup", "rise"): 0.81, ("setup", "fall"): 0.83, ("hold", "rise"): -0.05, ("hold", "fall"): -0.07}
    assert limits == {"D": 0.6, "CLK": 0.6}
    assert window.read_constraints(LIB, "cureg_bit_1")[0][("hold", "fall")].at(0.15, 0.15) == -0.06


@pytest.mark.parametrize("old, new, says", [
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "0 hold_rising groups of D"),
    ('values ("0.81");', 'values ("0.8l");', "rise_constraint of D '0.8l' is not a number"),
    ('values ("-0.07");', "", "hold_rising fall_constraint of D has no values"),
    ('"1ns"', '"1ps"', "time_unit is '1ps'"),
    ("cell (cureg_tff_1)", "cell (cureg_tff_2)", "0 groups cell (cureg_tff_1)"),
    ("pin (D)", "pin (DN)", "0 groups pin (D)"),
    ("max_transition : 0.6;", "", "max_transition of CLK is None"),
    ("max_transition : 0.6;", "max_transition : 0.6ns;", "max_transition of CLK is '0.6ns'"),
    ("pin (CLK)", "pin (CK)", "0 groups pin (CLK)"),
    ("  }\n}", "  }\n", "ends inside a group")])
def test_missing_or_garbled_liberty(tmp_path, old, new, says):
    text = LIB.read_text()
    assert old in text
    (tmp_path / "bad.lib").write_text(text.replace(old, new, 1))
    with pytest.raises(window.WindowError, match=re.escape(says)):
        window.read_constraints(tmp_path / "bad.lib", "cureg_tff_1")


def test_missing_liberty(tmp_path):
    with pytest.raises(window.WindowError, match="No such file"):
        window.read_constraints(tmp_path / "none.lib", "cureg_tff_1")


# CASES

def cases_of(cell):
    return window.cases(cell, window.read_constraints(LIB, cell)[0], TDELTA)


@pytest.mark.parametrize("cell, one, zero", [
    ("cureg_tff_1", (0.81, -0.07), (0.83, -0.05)), ("cureg_bit_1", (0.82, -0.06), (0.84, -0.04))])
def test_each_write_takes_the_setup_that_brings_it_and_the_hold_that_leaves_it(cell, one, zero):
    found = cases_of(cell)
    slews = window.DATA_SLEWS
    assert {(case.new, case.arrive_slew, case.leave_slew, case.clock, case.short): (case.setup, case.hold)
            for case in found} == {
        (new, arrive, leave, clock, short): pair for new, pair in ((1, one), (0, zero)) for arrive in slews
        for leave in slews for clock in window.CLOCK_SLEWS for short in (False, True)
        if not short or (clock == window.SHORT_CLOCK and arrive == leave)}
    count = 2 * len(slews) * (len(slews) * len(window.CLOCK_SLEWS) + 1)
    assert len(found) == count and len({case.name for case in found}) == count


# the setup at the arriving edge's slew and the hold at the leaving edge's, not the other way round
def test_each_case_reads_the_tables_at_its_own_slews():
    table = macrohold.Constraint("t", data=(0.02, 0.6), clock=(0.02, 0.6), rows=((0.7, 0.6), (0.9, 0.8)))
    hold = macrohold.Constraint("h", data=(0.02, 0.6), clock=(0.02, 0.6), rows=((-0.1, 0.0), (-0.2, -0.1)))
    found = window.cases("cureg_tff_1", {("setup", "rise"): table, ("setup", "fall"): table,
                                         ("hold", "rise"): hold, ("hold", "fall"): hold}, TDELTA)
    for case in found:
        assert case.setup == pytest.approx(table.at(case.arrive_slew, case.clock))
        assert case.hold == pytest.approx(hold.at(case.leave_slew, case.clock))
    assert {(c.arrive_slew, c.leave_slew, c.clock) for c in found} == {
        (a, d, k) for a in window.DATA_SLEWS for d in window.DATA_SLEWS for k in window.CLOCK_SLEWS}
    fast_slow = next(c for c in found if (c.arrive_slew, c.leave_slew, c.clock) == (0.02, 0.6, 0.02))
    assert (fast_slow.setup, fast_slow.hold) == pytest.approx((0.7, -0.2))


def test_the_slews_meet_the_table_points_and_lie_between_them():
    for slews in (window.DATA_SLEWS, window.CLOCK_SLEWS):
        assert set(flop.CONSTRAINT_SLEWS) <= set(slews) and max(slews) == flop.SLEWS[-1]
        assert all(any(a < s < b for s in slews) for a, b in zip(flop.CONSTRAINT_SLEWS, flop.CONSTRAINT_SLEWS[1:]))
    assert {0.25, 0.35, 0.45, 0.6} <= set(window.DATA_SLEWS)


# 30% of the hold, or 0.05 t-delta where that is more, in either order
@pytest.mark.parametrize("hold, leave", [(-0.05, -0.0815), (-0.2, -0.26)])
def test_short_cases_leave_before_the_hold(hold, leave):
    setup, hold_table = macrohold.Constraint("s", value=0.8), macrohold.Constraint("h", value=hold)
    case = window.cases("cureg_tff_1", {("setup", "rise"): setup, ("setup", "fall"): setup,
                                        ("hold", "rise"): hold_table, ("hold", "fall"): hold_table}, TDELTA)
    assert [c.leave for c in case if c.short] == pytest.approx([leave] * 2 * len(window.DATA_SLEWS))
    assert {c.clock for c in case if c.short} == {window.SHORT_CLOCK}
    assert all(c.arrive_slew == c.leave_slew for c in case if c.short)
    assert {c.leave for c in case if not c.short} == {hold}


@pytest.mark.parametrize("short, written, miss", [(False, True, False), (False, False, True),
                                                  (True, False, False), (True, True, True)])
def test_misses(short, written, miss):
    case = window.Case("cureg_tff_1", 1, 0.8, -0.05, 0.15, 0.15, -0.09 if short else -0.05)
    assert case.short is short and window.missed(case, written) is miss
    assert window.outcome_text(case, written).endswith(", MISS") is miss


@pytest.mark.parametrize("new, leaving", [(1, "fall"), (0, "rise")])
def test_the_hold_search_pairs_as_the_window_does(new, leaving):
    case = window.Case("cureg_tff_1", new, 0.8, -0.05, 0.15, 0.15, -0.05)
    assert case.leaving == leaving
    assert flop.arrival_edge(leaving) == ("rise" if new else "fall")


# the arriving edge takes its own slew, else the leaving edge's
@pytest.mark.parametrize("arrive_slew, slews", [(None, [0.6, 0.6]), (0.02, [0.02, 0.6])])
def test_trial_holds_d_only_between_the_setup_and_the_hold(specs, arrive_slew, slews):
    waves, expect, tstop = flop.trial(specs["cureg_tff_1"], "hold", "fall", -0.07, 0.62, arrive=0.81,
                                      data_slew=0.6, arrive_slew=arrive_slew)
    start, edges = waves["D"]
    clock = waves["CLK"][1]
    edge = clock[-1][0]
    assert (start, expect) == (0, 1)
    assert [at - edge for at, _ in edges] == pytest.approx([-0.81, -0.07])
    assert [slew for _, slew in edges] == slews
    assert len(clock) == 3 and clock[0][0] < edges[0][0]
    assert tstop == pytest.approx(edge + flop.SETTLE_TDELTA * 0.62)


# RUNS

def fake_runs(monkeypatch, level_of):
    """Waves that sit at level_of(name, case) from start to stop."""
    def simulate(folder, text, names, tstop):
        title = text.splitlines()[0].split()[1]
        t = np.linspace(0, tstop * 1e-9, 400)
        return {"time": t, **{name: np.full_like(t, level_of(name, title)) for name in names}}, 0.5
    monkeypatch.setattr(flop, "simulate", simulate)


def written_levels(offset=0.0, qf_offset=None):
    """Every output at the value written, QF of the bit off its rail by qf_offset of VDD."""
    vdd, vddh = TYP["vdd"], TYP["vddh"]

    def level(name, title):
        new = int("_write1_" in title)
        if name == "v(QN)":
            return (1 - new) * vdd
        if name == "v(CTRL)":
            return new * vddh
        if name == "v(x0.qf)":
            shift = offset if qf_offset is None else qf_offset
            return new * vdd + (-shift if new else shift) * vdd
        return new * vdd + (-offset if new else offset) * vdd
    return level


@pytest.mark.parametrize("offset, written", [(flop.LEVEL - 1e-3, True), (flop.LEVEL + 1e-3, False)])
def test_outputs_just_past_their_band(monkeypatch, specs, netlists, tmp_path, offset, written):
    fake_runs(monkeypatch, written_levels(offset))
    for cell in window.CELLS:
        for case in cases_of(cell):
            assert window.run_case(case, specs[cell], netlists[cell], "typ", "* header", tmp_path)[0] is written


# a window just longer than half of the greater of D's ramps is run, one just shorter is a miss
# without a run, with the slower edge arriving or leaving
@pytest.mark.parametrize("slews", [(0.6, 0.6), (0.02, 0.6), (0.6, 0.02)])
@pytest.mark.parametrize("extra, runs", [(1e-3, 1), (-1e-3, 0)])
def test_a_window_shorter_than_half_the_ramp_of_d(monkeypatch, specs, netlists, tmp_path, slews, extra, runs):
    fake_runs(monkeypatch, written_levels())
    ran = []
    simulate = flop.simulate
    monkeypatch.setattr(flop, "simulate", lambda *args: ran.append(1) or simulate(*args))
    half = flop.ramp_ns(0.6) / 2
    case = window.Case("cureg_tff_1", 1, 0.8, half - 0.8 + extra, *slews, half - 0.8 + extra)
    written, _ = window.run_case(case, specs["cureg_tff_1"], netlists["cureg_tff_1"], "typ", "* header", tmp_path)
    assert (written, len(ran)) == (bool(runs), runs)
    assert ("within half the greater of their ramps" in window.outcome_text(case, written)) is not bool(runs)


# a fast edge arriving 0.81 ns before CLK and a 600 ps edge leaving 0.07 ns before it
def test_the_deck_draws_each_edge_of_d_at_its_own_slew(monkeypatch, specs, netlists, tmp_path):
    decks = []
    fake_runs(monkeypatch, written_levels())
    simulate = flop.simulate
    monkeypatch.setattr(flop, "simulate", lambda folder, text, *rest: decks.append(text) or
                        simulate(folder, text, *rest))
    case = window.Case("cureg_tff_1", 1, 0.81, -0.07, 0.02, 0.6, -0.07, 0.15)
    window.run_case(case, specs["cureg_tff_1"], netlists["cureg_tff_1"], "typ", "* header", tmp_path)
    clock = re.search(r"(?m)^VCLK CLK 0 PWL\((.*)\)$", decks[0]).group(1).split()
    data = re.search(r"(?m)^VD D 0 PWL\((.*)\)$", decks[0]).group(1).split()
    times = [float(t.rstrip("n")) for t in data[::2]]
    edge = (float(clock[-4].rstrip("n")) + float(clock[-2].rstrip("n"))) / 2
    assert [round(t - edge, 3) for t in times[1:]] == pytest.approx([-0.827, -0.793, -0.57, 0.43], abs=1.1e-3)
    assert [float(v) for v in data[1::2]] == pytest.approx([0, 0, TYP["vdd"], TYP["vdd"], 0])


def test_qf_of_the_bit_left_behind_is_a_miss(monkeypatch, specs, netlists, tmp_path):
    fake_runs(monkeypatch, written_levels(0.0, qf_offset=1.0))
    case = cases_of("cureg_bit_1")[0]
    assert window.run_case(case, specs["cureg_bit_1"], netlists["cureg_bit_1"], "typ", "* header",
                           tmp_path)[0] is False


# COMMAND LINE

def test_main_counts_misses(monkeypatch, netlists, tmp_path, capsys):
    def level(name, title):
        good = written_levels()(name, title)
        return good if title.startswith("cureg_tff_1") else TYP["vdd"] - good if name != "v(CTRL)" else 0.0
    fake_runs(monkeypatch, level)
    assert window.main(["--corner", "typ", "--folder", str(tmp_path), "--lib", str(LIB)]) == 0
    out = capsys.readouterr().out.splitlines()
    slews = window.DATA_SLEWS
    at_hold = 2 * len(slews) * len(slews) * len(window.CLOCK_SLEWS)
    assert out[:2] == [f"misses = {at_hold}", f"short_writes = {2 * len(slews)}"]
    assert out[2].startswith("core_s = ") and all(line.startswith("* ") for line in out[3:])
    missed = [line.split(":")[0][2:] for line in out if "MISS" in line]
    assert [name for name in missed if name.startswith("cureg_tff_1")] == [
        f"cureg_tff_1_write{new}_d{d * 1e3:.0f}ps_{d * 1e3:.0f}ps_clk150ps_short" for new in (1, 0) for d in slews]
    assert [name for name in missed if name.startswith("cureg_bit_1")] == [
        f"cureg_bit_1_write{new}_d{a * 1e3:.0f}ps_{d * 1e3:.0f}ps_clk{k * 1e3:.0f}ps" for new in (1, 0)
        for k in window.CLOCK_SLEWS for a in slews for d in slews]


# the first max_transition is CLK's, the second D's
@pytest.mark.parametrize("count, pin", [(1, "CLK"), (2, "D")])
def test_main_fails_where_the_liberty_admits_a_slower_edge(monkeypatch, netlists, tmp_path, capsys, count, pin):
    monkeypatch.setattr(flop, "simulate", None)
    text = LIB.read_text().replace("max_transition : 0.6;", "max_transition : 0.601;", count)
    (tmp_path / "slow.lib").write_text(text.replace("max_transition : 0.601;", "max_transition : 0.6;", count - 1))
    assert window.main(["--corner", "typ", "--folder", str(tmp_path), "--lib", str(tmp_path / "slow.lib")]) == 1
    assert f"cureg_tff_1 admits {pin} edges up to 0.601 ns, past the bench's greatest 0.6 ns" in capsys.readouterr().err


def test_main_fails_on_a_failed_run(monkeypatch, netlists, tmp_path, capsys):
    def failed(folder, text, names, tstop):
        raise spice.SpiceError("ngspice exited with 1; see run.log")
    monkeypatch.setattr(flop, "simulate", failed)
    assert window.main(["--corner", "typ", "--folder", str(tmp_path), "--lib", str(LIB)]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_main_fails_before_any_run(monkeypatch, netlists, tmp_path, capsys):
    monkeypatch.setattr(flop, "simulate", None)
    options = ["--folder", str(tmp_path)]
    assert window.main(options + ["--corner", "typ", "--lib", str(tmp_path / "none.lib")]) == 1
    assert "none.lib" in capsys.readouterr().err
    assert window.main(options + ["--corner", "nocorner", "--lib", str(LIB)]) == 1
    assert "unknown corner nocorner" in capsys.readouterr().err
    assert window.main(options + ["--corner", "typ", "--lib", str(LIB), "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "none.spice: missing" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert window.main(["--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
