import json
import re

import numpy as np
import pytest

from cureg import cells, netlist, spice
from cureg.char import flop, liberty, measure, views
from cureg.rules import ROOT, Rules
from opensta import reads_cleanly

TFF = flop.flop_spec("tff")
VDD = 1.2


# CELL TABLE

def test_tff_pins():
    assert TFF["clock"] == "CLK" and TFF["data"] == "D"
    assert TFF["outputs"] == {"Q": "IQ", "QN": "IQN", "QF": "IQ"}
    assert TFF["tdelta_nets"] == ["MHold", "dMHold"]


def test_a_cell_without_ff_is_refused():
    with pytest.raises(flop.FlopError, match="no ff table"):
        flop.flop_spec("celem")


def test_unknown_cell():
    with pytest.raises(flop.FlopError, match="unknown cell 'nokit'"):
        flop.flop_spec("nokit")


def test_ff_without_outputs_is_refused(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text('[[cell]]\nshort = "x"\nname = "x_1"\nkind = "row"\ndomain = "1.2 V"\n'
                     'build = ["char"]\n[cell.ff]\nclocked_on = "CLK"\nnext_state = "D"\n')
    with pytest.raises(cells.CellError, match="functions of its outputs"):
        cells.load(table)


# STIMULUS

def test_pwl_corners_sit_on_a_picosecond_grid():
    text = flop.pwl(0, [(1.00037, 0.06)], VDD)
    assert text == "PWL(0.000n 0 0.950n 0 1.050n 1.2)"


# a 0.6 ns slew ramps for 1 ns, whichever comes first
@pytest.mark.parametrize("slews", [(0.15, 0.6), (0.6, 0.15), (0.6,)])
def test_half_the_greater_ramp(slews):
    assert flop.half_ramp(*slews) == pytest.approx(0.5)


# ramps of 0.25 and 1 ns whose halves lie just inside or outside 0.5 ns apart, in both orders
@pytest.mark.parametrize("slews", [(0.15, 0.6), (0.6, 0.15)])
@pytest.mark.parametrize("apart, refused", [(0.499, True), (0.501, False)])
def test_edges_of_two_slews_lie_half_the_greater_ramp_apart(slews, apart, refused):
    edges = [(1.0, slews[0]), (1.0 + apart, slews[1])]
    if refused:
        with pytest.raises(flop.FlopError, match="within half the greater ramp of the one before it"):
            flop.pwl(0, edges, VDD)
    else:
        flop.pwl(0, edges, VDD)


# a 0.25 ns ramp rising at 1.0 ns and a 1 ns ramp falling at 1.6 ns overlap by 25 ps, turn back
# at 0.975 of the swing and cross half of it at 1.0 and 1.6 ns
def test_overlapping_edges_of_two_slews_add():
    text = flop.pwl(0, [(1.0, 0.15), (1.6, 0.6)], VDD)
    assert text == f"PWL(0.000n 0 0.875n 0 1.100n {0.9 * VDD:.6g} 1.125n {0.975 * VDD:.6g} 2.100n 0)"


def test_edges_that_meet_or_start_too_early_are_refused():
    with pytest.raises(flop.FlopError, match="overlaps the one before it"):
        flop.pwl(0, [(1.0, 0.15), (1.0, 0.15)], VDD)
    with pytest.raises(flop.FlopError, match="starts before the run"):
        flop.pwl(0, [(0.1, 0.15)], VDD)


# ramps of 0.25 ns whose halves lie 0.2 ns apart add up to 0.8 of the swing, crossing half of it
# at 1.0 and 1.2 ns
@pytest.mark.parametrize("start, top", [(0, 0.8 * VDD), (1, 0.2 * VDD)])
def test_overlapping_edges_of_one_slew_add(start, top):
    text = flop.pwl(start, [(1.0, 0.15), (1.2, 0.15)], VDD)
    rest = start * VDD
    assert text == f"PWL(0.000n {rest:g} 0.875n {rest:g} 1.075n {top:.6g} 1.125n {top:.6g} 1.325n {rest:g})"


# JUDGING

T = np.linspace(0, 10e-9, 1001)


@pytest.mark.parametrize("level, holds", [(0.099, True), (0.1, True), (0.101, False)])
def test_just_past_the_output_level(level, holds):
    v = np.full_like(T, level * VDD)
    assert flop.holds(T, v, 0, VDD, 10e-9) is holds
    assert flop.holds(T, VDD - v, 1, VDD, 10e-9) is holds


def test_a_late_move_inside_the_rest_window_fails():
    v = np.where(T > 9.9e-9, 0.2 * VDD, 0.0)
    assert flop.holds(T, v, 0, VDD, 10e-9) is False
    assert flop.holds(T, v, 0, VDD, 9.85e-9) is True


@pytest.mark.parametrize("wrong", ["Q", "QF"])
def test_every_output_must_show_the_stored_value(wrong):
    waves = {"time": T, "v(Q)": np.full_like(T, VDD), "v(QN)": np.zeros_like(T),
             "v(QF)": np.full_like(T, VDD)}
    assert flop.captured(waves, TFF, 1, VDD, 10e-9)
    waves[f"v({wrong})"] = np.zeros_like(T)
    assert not flop.captured(waves, TFF, 1, VDD, 10e-9)


def test_no_samples_before_the_judging_time():
    with pytest.raises(flop.FlopError, match="no samples"):
        flop.holds(T, np.zeros_like(T), 0, VDD, -1e-9)


# SEARCHES

@pytest.mark.parametrize("boundary", [0.4321, -0.7654])
def test_bisection_brackets_the_boundary(boundary):
    good, fail = flop.bisect(lambda x: x >= boundary, -3.0, 3.0, 0.005)
    assert fail < boundary <= good
    assert good - fail <= 0.005


def test_bisection_from_the_other_side():
    good, fail = flop.bisect(lambda x: x <= 0.25, 2.0, -1.0, 0.001)
    assert good <= 0.25 < fail


def test_bisection_runs_no_end_that_a_middle_replaced():
    tried = []
    good, fail = flop.bisect(lambda x: tried.append(x) or x >= 0.4321, -3.0, 3.0, 0.005)
    assert -3.0 not in tried and 3.0 not in tried and len(tried) == 11


# a boundary just inside either end: every middle passes, or every middle fails, and that end is
# run to close the bracket
@pytest.mark.parametrize("boundary, end", [(-2.999, -3.0), (2.999, 3.0)])
def test_bisection_runs_an_end_that_no_middle_replaced(boundary, end):
    tried = []
    good, fail = flop.bisect(lambda x: tried.append(x) or x >= boundary, -3.0, 3.0, 0.005)
    assert tried[-1] == end and fail < boundary <= good


def test_a_bracket_that_passes_at_both_ends_fails():
    with pytest.raises(flop.FlopError, match="failing end"):
        flop.bisect(lambda x: True, 0.0, 1.0, 0.01)


def test_a_bracket_that_fails_at_both_ends_fails():
    with pytest.raises(flop.FlopError, match="passing end"):
        flop.bisect(lambda x: False, 0.0, 1.0, 0.01)


@pytest.mark.parametrize("boundary", [0.73, 0.05, -0.72, -0.05, 1.3, -1.05])
def test_stated_constraint_lies_between_pass_and_a_thirty_percent_shorter_fail(boundary):
    # the cell must work at the stated value and fail 30% of it short, on either sign
    tdelta = 0.6
    value = flop.stated(boundary, tdelta)
    assert value >= boundary + flop.RESOLUTION_TDELTA * tdelta - 1e-12
    assert value - 0.3 * abs(value) < boundary


def test_trials_judge_after_the_settling_time():
    tdelta = 0.6
    for kind in ("setup", "hold", "width"):
        for edge in ("rise", "fall"):
            waves, expect, tstop = flop.trial(TFF, kind, edge, 0.9, tdelta)
            last = max(at for _, edges in waves.values() for at, _ in edges)
            assert tstop >= last + flop.SETTLE_TDELTA * tdelta
            assert expect in (0, 1)


def test_unknown_search():
    with pytest.raises(flop.FlopError, match="no search"):
        flop.trial(TFF, "recovery", "rise", 0.1, 0.6)


def fake_search_runs(monkeypatch, boundary):
    """Every trial's (offset, arrival of D, D slew, CLK slew, arriving slew), each passing from
    boundary on, or from boundary[arriving slew] where boundary is a dict."""
    tried = []

    def trial(spec, kind, edge, offset, tdelta_ns, arrive=None, data_slew=flop.SLEWS[flop.POINT],
              clock_slew=flop.SLEWS[flop.POINT], arrive_slew=None):
        tried.append((offset, arrive, data_slew, clock_slew, arrive_slew))
        return {}, 1, 1.0
    monkeypatch.setattr(flop, "trial", trial)
    monkeypatch.setattr(flop, "deck", lambda *args, **kwargs: ("", []))
    monkeypatch.setattr(flop, "simulate", lambda *args: ({}, 0.1))
    monkeypatch.setattr(flop, "captured", lambda *args: tried[-1][0] >= (
        boundary[tried[-1][4]] if isinstance(boundary, dict) else boundary))
    return tried


# its failing end is a D pulse just wider than half the greater of its ramps, at the point's own
# slews, with the slower edge leaving or arriving
@pytest.mark.parametrize("point, arriving", [((0.6, 0.02), 0.02), ((0.02, 0.6), 0.15), ((0.02, 0.6), 0.6)])
def test_hold_search_with_an_arrival(monkeypatch, tmp_path, point, arriving):
    tdelta, arrive = 0.62, 0.83
    tried = fake_search_runs(monkeypatch, -0.04)
    found = flop.search((TFF, "net.spice", "typ", "hold", "rise", tdelta, tmp_path, point, [(arrive, arriving)]))
    narrowest = max(flop.ramp_ns(point[0]), flop.ramp_ns(arriving)) / 2 + flop.RESOLUTION_TDELTA * tdelta - arrive
    assert tried[0][0] == pytest.approx((3 * tdelta + narrowest) / 2)
    assert {t[1:] for t in tried} == {(arrive, *point, arriving)}
    assert (found["arrivals"], found["data_slew_ns"], found["clock_slew_ns"]) == ([[arrive, arriving]], *point)
    assert found["fail_ns"] < -0.04 <= found["pass_ns"]
    assert found["pass_ns"] - found["fail_ns"] <= flop.RESOLUTION_TDELTA * tdelta


# the latest boundary first, in the middle and last
@pytest.mark.parametrize("order", [(0.02, 0.15, 0.6), (0.15, 0.02, 0.6), (0.6, 0.15, 0.02)])
def test_hold_search_finds_the_latest_boundary_of_its_arrivals(monkeypatch, tmp_path, order):
    tdelta = 0.62
    boundary = {0.02: -0.05, 0.15: -0.03, 0.6: -0.08}
    tried = fake_search_runs(monkeypatch, boundary)
    arrivals = [(0.9 - slew / 10, slew) for slew in order]
    found = flop.search((TFF, "net.spice", "typ", "hold", "fall", tdelta, tmp_path, (0.6, 0.15), arrivals))
    assert found["fail_ns"] < -0.03 <= found["pass_ns"]
    assert found["pass_ns"] - found["fail_ns"] <= flop.RESOLUTION_TDELTA * tdelta * (1 + 1e-9)
    assert {(offset, slew) for offset, slew, _ in found["outcome"]} == {(t[0], t[4]) for t in tried}
    assert len(tried) == len(set((t[0], t[4]) for t in tried)) == found["runs"]
    for offset, slew, passed in found["outcome"]:
        assert passed is (offset >= boundary[slew])


# an arrival that passes where the first did costs one run; one 20 ps later costs a few
def test_a_later_arrival_is_searched_past_the_pass_found(monkeypatch, tmp_path):
    tdelta = 0.62
    tried = fake_search_runs(monkeypatch, {0.02: -0.05, 0.15: -0.05, 0.6: -0.03})
    arrivals = [(0.8, 0.02), (0.85, 0.15), (0.9, 0.6)]
    found = flop.search((TFF, "net.spice", "typ", "hold", "fall", tdelta, tmp_path, (0.6, 0.15), arrivals))
    alone = flop.search((TFF, "net.spice", "typ", "hold", "fall", tdelta, tmp_path, (0.6, 0.15), arrivals[:1]))
    assert -0.03 <= found["pass_ns"] < -0.03 + flop.RESOLUTION_TDELTA * tdelta
    assert alone["runs"] + 1 < found["runs"] <= alone["runs"] + 7


def test_an_arrival_that_passes_at_its_narrowest_pulse_fails(monkeypatch, tmp_path):
    fake_search_runs(monkeypatch, {0.02: -0.05, 0.6: -1.0})
    with pytest.raises(flop.FlopError, match="hold fall, D slew 600 ps, CLK slew 150 ps: passes at .*the failing end"):
        flop.search((TFF, "net.spice", "typ", "hold", "fall", 0.62, tmp_path, (0.6, 0.15), [(0.8, 0.02), (0.4, 0.6)]))


def test_hold_search_without_an_arrival_keeps_its_bracket_and_slews(monkeypatch, tmp_path):
    tried = fake_search_runs(monkeypatch, -0.7)
    found = flop.search((TFF, "net.spice", "typ", "hold", "fall", 0.62, tmp_path))
    middle = flop.SLEWS[flop.POINT]
    assert tried[0] == (pytest.approx(-0.5 * 0.62), None, middle, middle, None) and found["arrivals"] == []


def test_only_a_hold_search_takes_an_arrival(monkeypatch, tmp_path):
    fake_search_runs(monkeypatch, 0.7)
    with pytest.raises(flop.FlopError, match="a setup search takes no arrival"):
        flop.search((TFF, "net.spice", "typ", "setup", "rise", 0.62, tmp_path, (0.15, 0.15), [(0.8, 0.15)]))


def test_a_search_without_a_boundary_names_its_point(monkeypatch, tmp_path):
    fake_search_runs(monkeypatch, 100.0)
    with pytest.raises(flop.FlopError, match="setup rise, D slew 600 ps, CLK slew 20 ps: fails at"):
        flop.search((TFF, "net.spice", "typ", "setup", "rise", 0.62, tmp_path, (0.6, 0.02)))


def test_setup_and_width_are_searched_at_every_point_and_at_one(tmp_path):
    points = [(d, k) for d in flop.CONSTRAINT_SLEWS for k in flop.CONSTRAINT_SLEWS]
    jobs = flop.submit_searches(lambda function, job: job, TFF, "net.spice", "typ", 0.62, tmp_path,
                                ("setup", "width"))
    middle = (flop.SLEWS[flop.POINT],) * 2
    assert list(jobs) == [("setup", edge, point) for edge in ("rise", "fall") for point in points] + [
        ("width", edge, middle) for edge in ("rise", "fall")]
    for (kind, edge, point), job in jobs.items():
        assert job[7:] == (point,)
    assert len({job[6] for job in jobs.values()}) == len(jobs)


# a column of 0.8, 0.9 and 1.2 ns at D slews of 0.02, 0.15 and 0.6 ns
@pytest.mark.parametrize("slew, value", [(0.02, 0.8), (0.085, 0.85), (0.15, 0.9), (0.375, 1.05), (0.6, 1.2)])
def test_setup_between_the_table_points(slew, value):
    assert flop.setup_at({0.6: 1.2, 0.02: 0.8, 0.15: 0.9}, slew) == pytest.approx(value)


@pytest.mark.parametrize("slew", [0.019, 0.601])
def test_setup_outside_the_table_is_refused(slew):
    with pytest.raises(flop.FlopError, match="outside the setup table"):
        flop.setup_at({0.02: 0.8, 0.15: 0.9, 0.6: 1.2}, slew)


def test_each_hold_takes_the_stated_setups_of_the_other_edge_at_its_clk_slew(tmp_path):
    from concurrent.futures import Future

    def done(value):
        future = Future()
        future.set_result(value)
        return future
    points = flop.search_points("setup")
    value = lambda edge, point: 0.7 + 0.3 * point[0] - 0.1 * point[1] + 0.2 * (edge == "fall")
    setups = {("setup", edge, point): done({"pass_ns": value(edge, point)})
              for edge in ("rise", "fall") for point in points}
    holds = flop.submit_holds(lambda function, job: job, TFF, "net.spice", "typ", 0.62, tmp_path, setups)
    assert list(holds) == [("hold", edge, point) for edge in ("rise", "fall") for point in points]
    for (_, edge, (data, clock)), job in holds.items():
        assert job[3:5] == ("hold", edge) and job[7] == (data, clock)
        other = flop.arrival_edge(edge)
        table = flop.stated_setups({point: value(other, point) for point in points}, 0.62)
        column = {d: table[(d, clock)] for d in flop.CONSTRAINT_SLEWS}
        assert [slew for _, slew in job[8]] == list(flop.ARRIVE_SLEWS)
        assert [ns for ns, _ in job[8]] == pytest.approx([flop.setup_at(column, slew) for slew in flop.ARRIVE_SLEWS])


def test_holds_wait_for_every_setup_of_the_other_edge(tmp_path):
    from concurrent.futures import Future
    points = flop.search_points("setup")
    setups = {("setup", edge, point): Future() for edge in ("rise", "fall") for point in points}
    late = setups[("setup", "rise", (0.6, 0.02))]
    for future in setups.values():
        if future is not late:
            future.set_result({"pass_ns": 0.8})
    submitted = []

    def submit(function, job):
        submitted.append((job[4], late.done()))
        if not late.done():
            late.set_result({"pass_ns": 0.9})
        return job
    flop.submit_holds(submit, TFF, "net.spice", "typ", 0.62, tmp_path, setups)
    assert [edge for edge, _ in submitted] == ["rise"] * len(points) + ["fall"] * len(points)
    assert all(ready for edge, ready in submitted if edge == "fall") and not submitted[0][1]


# 10% of the least setup, wherever it lies in the table, and at least 0.01 t-delta
@pytest.mark.parametrize("passes, room", [
    ({(0.02, 0.6): 0.6, (0.6, 0.02): 0.9}, 0.06), ({(0.02, 0.6): 0.9, (0.6, 0.02): 0.6}, 0.06),
    ({(0.02, 0.6): 0.05, (0.6, 0.02): 0.9}, 0.0062)])
def test_every_setup_of_a_table_takes_the_same_room(passes, room):
    assert flop.stated_setups(passes, 0.62) == pytest.approx({point: value + room for point, value in passes.items()})


def test_no_setup_to_state():
    with pytest.raises(flop.FlopError, match="no setup to state"):
        flop.stated_setups({}, 0.62)


def test_trial_takes_the_slews_of_d_and_clk():
    for kind, arrive in (("setup", None), ("hold", 0.83)):
        waves, _, _ = flop.trial(TFF, kind, "rise", 0.1, 0.6, arrive, data_slew=0.6, clock_slew=0.02)
        assert {slew for _, slew in waves["D"][1]} == {0.6}
        assert {slew for _, slew in waves["CLK"][1]} == {0.02}


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_a_hold_starts_from_the_setup_of_the_other_edge(edge, other):
    assert flop.arrival_edge(edge) == other


def test_trial_with_an_arrival_moves_d_there():
    waves, expect, tstop = flop.trial(TFF, "hold", "rise", -0.05, 0.6, arrive=0.83, data_slew=0.6, arrive_slew=0.02)
    (start, edges), edge = waves["D"], waves["CLK"][1][-1][0]
    assert (start, expect) == (1, 0)
    assert [at - edge for at, _ in edges] == pytest.approx([-0.83, -0.05])
    assert [slew for _, slew in edges] == [0.02, 0.6]


# LEAKAGE

def test_leakage_refuses_a_state_that_did_not_hold(monkeypatch, tmp_path):
    states = 8
    t = np.linspace(0, (flop.LEAK_NS + 0.1) * 1e-9, 200)

    def fake(folder, text, names, tstop):
        waves = {"time": t}
        for k in range(states):
            waves[f"i(VDD_{k})"] = np.full_like(t, -1e-9)
            stored = k % 2
            waves[f"v(Q_{k})"] = np.full_like(t, stored * VDD)
            waves[f"v(QN_{k})"] = np.full_like(t, (1 - stored) * VDD)
            waves[f"v(QF_{k})"] = np.full_like(t, stored * VDD)
        waves["v(QF_5)"] = np.zeros_like(t)
        return waves, 0.0

    monkeypatch.setattr(flop, "simulate", fake)
    with pytest.raises(flop.FlopError, match="state 5 .* QF does not hold"):
        flop.leakage(TFF, ROOT / "build" / "extracted" / "cureg_tff_1.spice", "typ", tmp_path)


def test_storage_nets_follow_the_open_latch():
    low = flop.state_nets(TFF, 0, 1, 0)
    assert low["MHold"] == 0 and low["SHold"] == 0      # master follows D, slave keeps 0
    high = flop.state_nets(TFF, 1, 0, 1)
    assert high["MHold"] == 0 and high["SHold"] == 1    # master keeps the bit the slave shows


# VIEWS

def constraint_table(value, peak=None):
    """A setup or hold table that holds value everywhere but peak at its last point."""
    slews = list(flop.CONSTRAINT_SLEWS)
    values = [[value] * len(slews) for _ in slews]
    if peak is not None:
        values[-1][-1] = peak
    return {"index_1": slews, "index_2": slews, "values": values}


def every_constraint(value):
    """The searches' constraints as characterise keys them, all at value."""
    points = [(d, k) for d in flop.CONSTRAINT_SLEWS for k in flop.CONSTRAINT_SLEWS]
    middle = (flop.SLEWS[flop.POINT],) * 2
    return {(kind, edge, point): value for edge in ("rise", "fall")
            for kind, chosen in (("setup", points), ("hold", points), ("width", [middle])) for point in chosen}


def result_with(setup_rise, setup_fall):
    table = {"index_1": [0.02, 0.15, 0.6], "index_2": [0.001, 0.006, 0.024],
             "values": [[0.5] * 3, [0.5, 0.6, 0.7], [0.7] * 3]}
    return {"name": "cureg_tff_1", "corner": "typ", "slews": table["index_1"], "loads": table["index_2"],
            "ff": {"clocked_on": "CLK", "next_state": "D"},
            "pins": [{"name": "CLK", "timing": [{"timing_type": "min_pulse_width", "related_pin": "CLK",
                                                  "rise_constraint": 1.0, "fall_constraint": 0.9}]},
                     {"name": "D", "timing": [
                         {"timing_type": "setup_rising", "related_pin": "CLK",
                          "rise_constraint": setup_rise, "fall_constraint": setup_fall},
                         {"timing_type": "hold_rising", "related_pin": "CLK",
                          "rise_constraint": constraint_table(-0.65),
                          "fall_constraint": constraint_table(-0.66, -0.63)}]},
                     {"name": "Q", "function": "IQ", "timing": [
                         {"timing_type": "rising_edge", "related_pin": "CLK", "cell_rise": table,
                          "cell_fall": table}]}]}


@pytest.mark.parametrize("rise, fall", [
    (constraint_table(0.80), constraint_table(0.78)), (constraint_table(0.78), constraint_table(0.79, 0.80))])
def test_specify_takes_the_greatest_setup_and_hold_in_either_order(rise, fall):
    lines = views.flop_specify(result_with(rise, fall))
    assert "    $setuphold(posedge CLK, D, 0.800, -0.630);" in lines
    assert "    (posedge CLK => (Q +: D)) = (0.600, 0.600);" in lines
    assert "    $width(negedge CLK, 0.900);" in lines


def test_committed_liberty_holds_the_flip_flop():
    text = (ROOT / "lib" / "cureg_typ.lib").read_text()
    cell = text[text.index("cell (cureg_tff_1)"):]
    for line in ('clocked_on : "CLK";', 'next_state : "D";', "timing_type : setup_rising;",
                 "timing_type : hold_rising;", "timing_type : min_pulse_width;",
                 "timing_type : rising_edge;", "clock : true;"):
        assert line in cell
    assert "lu_table_template (delay_template_3x3)" in text
    assert "lu_table_template (delay_template)" in text
    template = text[text.index("lu_table_template (constraint_template_3x3)"):]
    assert template.splitlines()[1:3] == ["    variable_1 : constrained_pin_transition;",
                                          "    variable_2 : related_pin_transition;"]
    assert "rise_constraint (constraint_template_3x3)" in cell


def test_template_names_by_grid():
    assert liberty._template_names(5, 5)["delay"] == "delay_template"
    assert liberty._template_names(3, 3)["energy"] == "energy_template_3x3"


# REGISTER BIT

BIT_ENTRY = '''
[[cell]]
short = "bit"
name = "cureg_bit_1"
kind = "block"
domain = "1.2 and 3.3 V"
build = ["tile", "char"]
hv_pins = ["ISO", "CTRL"]
tdelta_nets = ["MHold", "dMHold"]

[cell.ff]
clocked_on = "CLK"
next_state = "D"
slice_prefix = "xtff_"
phase_tdelta = 10

[cell.outputs]
Q = "IQ"
CTRL = "IQ&!ISO"
'''
TYP = spice.CORNERS["typ"]
VDDH = TYP["vddh"]
PORTS = ".subckt cureg_bit_1 D CLK ISO Q CTRL VDD VDDH VSS\n.ends\n"


def bit_spec(tmp_path, text=BIT_ENTRY):
    table = tmp_path / "cells.toml"
    table.write_text(text)
    entry = cells.find("bit", "char", path=table)
    schematic = netlist.read(ROOT / "cells" / "bit" / "cureg_bit_1.sp", Rules().devices, name="cureg_bit_1")
    return flop.describe(entry, schematic)


@pytest.fixture
def bit(tmp_path):
    return bit_spec(tmp_path)


@pytest.fixture
def ports_only(tmp_path):
    path = tmp_path / "cureg_bit_1.spice"
    path.write_text(PORTS)
    return path


def test_bit_pins(bit):
    assert bit["side"] == {"ISO": 0} and bit["outputs"] == {"Q": "IQ", "CTRL": "IQ&!ISO"}
    assert bit["supplies"] == ["VDD", "VDDH"] and bit["hv_pins"] == ["ISO", "CTRL"]
    level = flop.corner_levels(bit, "typ")
    assert [level[p] for p in ("D", "CLK", "Q", "VDD")] == [TYP["vdd"]] * 4
    assert [level[p] for p in ("ISO", "CTRL", "VDDH")] == [VDDH] * 3


def test_iso_moves_ctrl_only_with_1_stored(bit):
    assert [(e["edge"], e["stored"], e["moves"]) for e in flop.side_edges(bit)] == [
        ("rise", 0, {}), ("fall", 0, {}), ("rise", 1, {"CTRL": "fall"}), ("fall", 1, {"CTRL": "rise"})]


def test_tff_keeps_a_single_supply_and_no_side_input():
    assert TFF["side"] == {} and TFF["supplies"] == ["VDD"] and TFF["hv_pins"] == []
    assert flop.side_edges(TFF) == []


@pytest.mark.parametrize("old, new, says", [
    ('CTRL = "IQ&!ISO"', 'CTRL = "IQ&!ISX"', "'ISX' in 'IQ&!ISX' is no pin"),
    ('CTRL = "IQ&!ISO"', 'CTRL = "ISO"', "no state of ISO shows the stored bit"),
    ('CTRL = "IQ&!ISO"', 'CTRL = "IQ^ISO"', "CTRL falls after ISO in both stored states"),
    ('CTRL = "IQ&!ISO"\n', '', "functions of Q, and the schematic's outputs are Q CTRL"),
    ('phase_tdelta = 10', 'phase_tdelta = 5.99', "phase_tdelta 5.99 is not a number of at least 6"),
    ('phase_tdelta = 10', 'phase_tdelta = "10"', "phase_tdelta '10' is not a number"),
    ('phase_tdelta = 10', 'phase = 10', "unknown keys phase in its ff table"),
    ('next_state = "D"', 'next_state = "DATA"', "DATA is no input"),
    ('hv_pins = ["ISO", "CTRL"]', 'hv_pins = ["ISO", "X"]', "hv_pins names X, which is no input or output"),
])
def test_bit_entries_that_are_refused(tmp_path, old, new, says):
    assert old in BIT_ENTRY
    with pytest.raises(flop.FlopError, match=says):
        bit_spec(tmp_path, BIT_ENTRY.replace(old, new))


def test_phase_at_its_least(tmp_path):
    assert bit_spec(tmp_path, BIT_ENTRY.replace("phase_tdelta = 10", "phase_tdelta = 6"))["phase_tdelta"] == 6


# BIT DECKS

def test_bit_deck_drives_iso_at_vddh_and_supplies_both_rails(bit, ports_only):
    waves, events = flop.arc_plan(bit, 0.6, flop.SLEWS[1])
    text, names = flop.deck(bit, ports_only, "typ", waves, 0.006, events["tstop"])
    lines = text.splitlines()
    assert "X0 D CLK ISO Q CTRL VDD0 VDDH0 VSS cureg_bit_1" in lines
    assert f"VDD0 VDD0 0 {TYP['vdd']}" in lines and f"VDDH0 VDDH0 0 {VDDH}" in lines
    iso = [float(v) for v in re.findall(r"n ([0-9.]+)", next(line for line in lines if line.startswith("VISO ")))]
    assert min(iso) == 0 and max(iso) == VDDH
    assert {"i(VDD0)", "i(VDDH0)", "v(CTRL)", "i(VISO)"} <= set(names)


def test_search_decks_hold_iso_low(bit, ports_only):
    waves, _, tstop = flop.trial(bit, "setup", "rise", 0.3, 0.6)
    text, names = flop.deck(bit, ports_only, "typ", waves, 0.006, tstop)
    assert "VISO ISO 0 0.0" in text.splitlines() and "v(CTRL)" in names


def test_tff_arc_plan_has_no_side_edges():
    waves, events = flop.arc_plan(TFF, 0.6, 0.15)
    assert set(waves) == {"CLK", "D"} and "side" not in events
    assert events["tstop"] == pytest.approx(flop.START_NS + 8 * flop.PHASE_TDELTA * 0.6)


def test_bit_arc_plan_writes_1_between_the_iso_edges(bit):
    tdelta, slew = 0.6, 0.6
    waves, events = flop.arc_plan(bit, tdelta, slew)
    at = lambda k: flop.START_NS + 10 * tdelta * k
    side = events["side"]
    assert [e["at"] for e in side] == pytest.approx([at(8), at(8.5), at(11), at(12)])
    assert events["tstop"] == pytest.approx(at(13))
    clock = [t for t, _ in waves["CLK"][1]]
    data = [t for t, _ in waves["D"][1]]
    assert clock[7:] == pytest.approx([at(9), at(10)]) and data[2:] == pytest.approx([at(9.5)])
    # each edge is judged before the next input starts to move, and the run ends as if at one more
    starts = sorted(t - flop.ramp_ns(s) / 2 for pin in waves for t, s in waves[pin][1] + [(events["tstop"], slew)])
    for edge in side:
        following = min(t for t in starts if t > edge["at"])
        assert following - 0.1 < edge["stop"] < following


# BIT JUDGING

@pytest.mark.parametrize("share, holds", [(0.099, True), (0.101, False)])
def test_ctrl_is_judged_on_its_own_swing(bit, share, holds):
    waves = {"time": T, "v(Q)": np.full_like(T, VDD), "v(CTRL)": np.full_like(T, (1 - share) * VDDH)}
    assert flop.captured(waves, bit, 1, VDD, 10e-9, VDDH) is holds


def test_ctrl_at_vdd_is_no_1(bit):
    waves = {"time": T, "v(Q)": np.full_like(T, VDD), "v(CTRL)": np.full_like(T, VDD)}
    assert flop.captured(waves, bit, 1, VDD, 10e-9, VDDH) is False
    with pytest.raises(flop.FlopError, match="needs the corner's vddh"):
        flop.captured(waves, bit, 1, VDD, 10e-9)


def ramp(at, rising, swing, width=0.2e-9):
    share = np.clip((T - at + width / 2) / width, 0, 1)
    return swing * (share if rising else 1 - share)


ISO_RISE = {"pin": "ISO", "edge": "rise", "stored": 1, "moves": {"CTRL": "fall"}, "at": 2.0, "stop": 6.0}
ISO_FALL = {"pin": "ISO", "edge": "fall", "stored": 1, "moves": {"CTRL": "rise"}, "at": 2.0, "stop": 6.0}


def iso_waves(edge, ctrl_at, iso_current=0.0):
    rising = edge["edge"] == "rise"
    return {"time": T, "v(ISO)": ramp(2e-9, rising, VDDH), "v(CTRL)": ramp(ctrl_at, not rising, VDDH),
            "v(Q)": np.full_like(T, VDD), "i(VISO)": np.full_like(T, iso_current)}


def measured(bit, waves, edge, load=0.0, drawn=lambda start, stop: 0.0):
    out = {"delay": {}, "transition": {}, "energy": {}, "charge": {}}
    flop.measure_side(waves, bit, edge, flop.corner_levels(bit, "typ"), 0.15, load, drawn, out)
    return out


@pytest.mark.parametrize("ctrl_at", [2.3e-9, 1.9e-9])
def test_iso_to_ctrl_at_half_vddh_and_before_the_input_midpoint(bit, ctrl_at):
    out = measured(bit, iso_waves(ISO_RISE, ctrl_at), ISO_RISE)
    assert out["delay"][("CTRL", "fall", "ISO")] == pytest.approx((ctrl_at - 2e-9) * 1e9, abs=1e-3)
    assert out["transition"][("CTRL", "fall", "ISO")] == pytest.approx(0.12, abs=1e-3)


@pytest.mark.parametrize("late, fails", [(-0.05, False), (0.05, True)])
def test_ctrl_just_past_its_rest_window(bit, late, fails):
    # CTRL's ramp ends 0.1 ns after its midpoint, and the rest window starts REST_NS before stop
    ctrl_at = (ISO_FALL["stop"] - flop.REST_NS - 0.1 + late) * 1e-9
    waves = iso_waves(ISO_FALL, ctrl_at)
    if fails:
        with pytest.raises(flop.FlopError, match="CTRL did not settle at 1 after ISO fall"):
            measured(bit, waves, ISO_FALL)
    else:
        measured(bit, waves, ISO_FALL)


def test_iso_edge_energy_takes_the_load_at_vddh(bit):
    load = 0.01
    rise = measured(bit, iso_waves(ISO_FALL, 2.3e-9), ISO_FALL, load, lambda start, stop: 0.5e-12)
    fall = measured(bit, iso_waves(ISO_RISE, 2.3e-9), ISO_RISE, load, lambda start, stop: 0.5e-12)
    assert rise["energy"][("ISO", "fall", 1)] == pytest.approx(0.5 - load * VDDH ** 2)
    assert fall["energy"][("ISO", "rise", 1)] == pytest.approx(0.5)


def test_iso_charge_over_its_window(bit):
    out = measured(bit, iso_waves(ISO_RISE, 2.3e-9, iso_current=-1e-6), ISO_RISE)
    window = ISO_RISE["stop"] - (ISO_RISE["at"] - flop.ramp_ns(0.15))
    assert out["charge"][("ISO", "rise", 1)] == pytest.approx(1e-6 * window * 1e-9 * 1e12, rel=1e-3)


def test_iso_that_never_moves_fails(bit):
    waves = iso_waves(ISO_RISE, 2.3e-9)
    waves["v(ISO)"] = np.zeros_like(T)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measured(bit, waves, ISO_RISE)


def test_waves_without_the_vddh_current_fail(bit, ports_only, tmp_path):
    waves, events = flop.arc_plan(bit, 0.6, 0.15)
    _, names = flop.deck(bit, ports_only, "typ", waves, 0.006, events["tstop"])
    kept = [n for n in names if n != "i(VDDH0)"]
    path = tmp_path / "waves.dat"
    path.write_text(" time " + " ".join(kept) + "\n" + "\n".join(
        " ".join(["%g" % t] + ["0"] * len(kept)) for t in (0, 1e-9)) + "\n")
    with pytest.raises(measure.MeasureError, match=r"no column i\(VDDH0\)"):
        measure.read(path, names)


# BIT LEAKAGE

def test_bit_leakage_states_take_iso_both_ways(bit, ports_only):
    text, states, names = flop.leakage_job(bit, ports_only, "typ")
    lines = text.splitlines()
    assert len(states) == 16 and states[2] == (0, 0, {"ISO": 1}, 0)
    assert f"VISO_2 ISO_2 0 {VDDH}" in lines and f"VDDH_2 VDDH_2 0 {VDDH}" in lines
    assert "X2 D_2 CLK_2 ISO_2 Q_2 CTRL_2 VDD_2 VDDH_2 VSS cureg_bit_1" in lines
    assert f"v(x2.xtff_mhold)={TYP['vdd']}" in next(line for line in lines if line.startswith(".ic v(x2."))
    assert names[:4] == ["i(VDD_0)", "i(VDDH_0)", "v(Q_0)", "v(CTRL_0)"]


def fake_leakage(states, ctrl_high=()):
    t = np.arange(0, flop.LEAK_NS + 0.1, 0.1) * 1e-9

    def fake(folder, text, names, tstop):
        waves = {"time": t}
        for k, (_, _, side_state, stored) in enumerate(states):
            waves[f"i(VDD_{k})"] = np.full_like(t, -1e-9)
            waves[f"i(VDDH_{k})"] = np.full_like(t, -2e-9)
            waves[f"v(Q_{k})"] = np.full_like(t, stored * VDD)
            ctrl = stored and not side_state["ISO"] or k in ctrl_high
            waves[f"v(CTRL_{k})"] = np.full_like(t, ctrl * VDDH)
        return waves, 0.0
    return fake


def test_bit_leakage_from_both_supplies(bit, ports_only, monkeypatch, tmp_path):
    states = flop.leakage_states(bit)
    monkeypatch.setattr(flop, "simulate", fake_leakage(states))
    found, _ = flop.leakage(bit, ports_only, "typ", tmp_path)
    assert found[3] == ("!CLK&!D&ISO&Q", pytest.approx(TYP["vdd"] + 2 * VDDH, rel=1e-6))


def test_bit_leakage_refuses_ctrl_high_with_iso_high(bit, ports_only, monkeypatch, tmp_path):
    states = flop.leakage_states(bit)
    monkeypatch.setattr(flop, "simulate", fake_leakage(states, ctrl_high=(3,)))
    with pytest.raises(flop.FlopError, match=r"state 3 \(CLK 0, D 0, ISO 1, stored 1\): CTRL does not hold 0"):
        flop.leakage(bit, ports_only, "typ", tmp_path)


# BIT VIEWS

def synthetic_grid(cell):
    grid = {}
    for s in range(len(flop.SLEWS)):
        for k in range(len(flop.LOADS)):
            part = {"delay": {}, "transition": {}, "charge": {},
                    "energy": dict.fromkeys(["write_rise", "write_fall", "clock_rise", "clock_fall", "data_rise",
                                             "data_fall"], 0.1)}
            part["charge"] = dict.fromkeys(["clock_rise", "clock_fall", "data_rise", "data_fall"], 0.0024)
            for pin in cell["outputs"]:
                for edge in ("rise", "fall"):
                    part["delay"][(pin, edge)] = 0.3 + s + k
                    part["transition"][(pin, edge)] = 0.05
            for edge in flop.side_edges(cell):
                key = (edge["pin"], edge["edge"], edge["stored"])
                part["energy"][key] = 0.03 if edge["moves"] else 0.01
                part["charge"][key] = 0.0132
                for out, moved in edge["moves"].items():
                    part["delay"][(out, moved, edge["pin"])] = 0.1 + s + (0.2 if moved == "rise" else 0)
                    part["transition"][(out, moved, edge["pin"])] = 0.2
            grid[(s, k)] = part
    return grid


def bit_result(bit, monkeypatch):
    monkeypatch.setattr(flop, "area", lambda cell: 200.0)
    constraints = every_constraint(0.5)
    leak = [("!CLK&!D&!ISO&!Q", 2.0), ("CLK&D&ISO&Q", 3.0)]
    return flop.assemble(bit, "typ", synthetic_grid(bit), constraints, leak, TYP["vdd"])


def test_bit_iso_arc_is_negative_unate(bit, monkeypatch):
    pins = {p["name"]: p for p in bit_result(bit, monkeypatch)["pins"]}
    assert list(pins) == ["CLK", "D", "ISO", "Q", "CTRL"]
    arc = next(a for a in pins["CTRL"]["timing"] if a["related_pin"] == "ISO")
    assert arc["timing_type"] == "combinational" and arc["timing_sense"] == "negative_unate"
    assert arc["cell_rise"]["values"][0][0] == pytest.approx(0.3)
    assert arc["cell_fall"]["values"][0][0] == pytest.approx(0.1)
    power = next(p for p in pins["CTRL"]["internal_power"] if p["related_pin"] == "ISO")
    assert power["rise_power"]["values"][1][1] == 0.03
    assert not [a for a in pins["Q"]["timing"] if a["related_pin"] == "ISO"]


def test_bit_iso_pin_on_vddh(bit, monkeypatch):
    pins = {p["name"]: p for p in bit_result(bit, monkeypatch)["pins"]}
    assert pins["ISO"]["capacitance"] == pytest.approx(0.0132 / VDDH)
    assert pins["ISO"]["internal_power"][0]["rise_power"]["values"] == [0.01] * 3
    assert pins["CLK"]["capacitance"] == pytest.approx(0.0024 / TYP["vdd"])


def test_bit_liberty_power_pins_read_in_opensta(bit, monkeypatch, tmp_path):
    corner = dict(TYP, name="typ")
    text = liberty.library("bit", corner, [bit_result(bit, monkeypatch)], "test")
    group = text[text.index("cell (cureg_bit_1)"):]
    assert re.findall(r"pg_pin \((\w+)\)", group) == ["VDD", "VDDH", "VSS"]
    related = dict(re.findall(r'pin \((\w+)\) \{\s*direction : \w+;\s*related_power_pin : "(\w+)";', group))
    assert related == {"CLK": "VDD", "D": "VDD", "ISO": "VDDH", "Q": "VDD", "CTRL": "VDDH"}
    assert 'function : "IQ&!ISO";' in group and "timing_sense : negative_unate;" in group
    lib = tmp_path / "bit.lib"
    lib.write_text(text)
    reads_cleanly(lib, 1, tmp_path)


def test_bit_specify_paths(bit, monkeypatch):
    lines = views.flop_specify(bit_result(bit, monkeypatch))
    assert "    (posedge CLK => (CTRL +: D)) = (2.300, 2.300);" in lines
    assert "    (ISO => CTRL) = (1.300, 1.100);" in lines


def test_tff_result_stays_on_vdd(monkeypatch):
    monkeypatch.setattr(flop, "area", lambda cell: 150.0)
    constraints = every_constraint(0.5)
    result = flop.assemble(TFF, "typ", synthetic_grid(TFF), constraints, [("s", 1.0)], TYP["vdd"])
    assert result["supplies"] == ["VDD"] and result["side"] == {}
    assert {p["related_power_pin"] for p in result["pins"]} == {"VDD"}
    assert [p["name"] for p in result["pins"]] == ["CLK", "D", "Q", "QN", "QF"]


def test_bit_specify_takes_no_negative_iso_delay(bit, monkeypatch):
    result = bit_result(bit, monkeypatch)
    ctrl = next(p for p in result["pins"] if p["name"] == "CTRL")
    arc = next(a for a in ctrl["timing"] if a["related_pin"] == "ISO")
    arc["cell_fall"] = {"values": [[-0.05] * 3] * 3}
    assert "    (ISO => CTRL) = (1.300, 0.000);" in views.flop_specify(result)


def test_liberty_takes_the_characterised_cells_alone(tmp_path):
    # cureg macro keeps its CLK to Q runs beside the cells' results
    for name, result in (("cureg_tff_1", {"name": "cureg_tff_1"}), ("cureg_reg8", {"cell": "cureg_reg8"}),
                         ("cureg_celem_1", {"name": "cureg_celem_1"})):
        (tmp_path / name).mkdir()
        (tmp_path / name / "result.json").write_text(json.dumps(result))
    assert [r["name"] for r in views.results("typ", tmp_path)] == ["cureg_celem_1", "cureg_tff_1"]


def test_deck_takes_a_load_of_its_own_on_each_output_it_names(tmp_path):
    netlist = tmp_path / "tff.spice"
    netlist.write_text(".subckt cureg_tff_1 D CLK Q QN QF VDD VSS\n.ends\n")
    waves, events = flop.arc_plan(TFF, 0.6, flop.SLEWS[1])
    text, _ = flop.deck(TFF, netlist, "typ", waves, 0.006, events["tstop"], loads={"QN": 0.024, "Q": 0.001})
    lines = text.splitlines()
    assert {"CQ Q 0 0.001p", "CQN QN 0 0.024p", "CQF QF 0 0.006p"} <= set(lines)


# SIDE ARCS ON THEIR OWN SLEWS

def test_side_plan_writes_1_and_moves_iso_both_ways(bit):
    waves, events = flop.side_plan(bit, 0.6, 0.25)
    assert waves["D"] == (1, []) and len(waves["CLK"][1]) == 1
    start, edges = waves["ISO"]
    assert start == 0 and [slew for _, slew in edges] == [0.25, 0.25]
    assert [(e["edge"], e["stored"], e["moves"]) for e in events["side"]] == [
        ("rise", 1, {"CTRL": "fall"}), ("fall", 1, {"CTRL": "rise"})]
    write = waves["CLK"][1][0][0]
    assert all(e["at"] - write >= events["phase"] - 1e-9 for e in events["side"])
    assert events["side"][0]["stop"] < events["side"][1]["at"] and events["tstop"] > events["side"][1]["stop"]


def test_side_plan_of_a_cell_without_a_side_input_fails():
    with pytest.raises(flop.FlopError, match="no side edge moves an output"):
        flop.side_plan(TFF, 0.6, 0.25)


def side_runs(cell, value=lambda slew, k: 0.1 + slew):
    """Side arcs of every slew of SIDE_SLEWS that the arc runs leave out."""
    found = {}
    for slew in flop.SIDE_SLEWS:
        for k in range(len(flop.LOADS)):
            part = {"delay": {}, "transition": {}}
            for edge in flop.side_edges(cell):
                for out, moved in edge["moves"].items():
                    part["delay"][(out, moved, edge["pin"])] = value(slew, k)
                    part["transition"][(out, moved, edge["pin"])] = 0.2
            found[(slew, k)] = part
    return found


def test_side_arcs_take_every_side_slew(bit, monkeypatch):
    monkeypatch.setattr(flop, "area", lambda cell: 200.0)
    constraints = every_constraint(0.5)
    result = flop.assemble(bit, "typ", synthetic_grid(bit), constraints, [("s", 1.0)], TYP["vdd"], side_runs(bit))
    ctrl = next(p for p in result["pins"] if p["name"] == "CTRL")
    arc = next(a for a in ctrl["timing"] if a["related_pin"] == "ISO")
    clocked = next(a for a in ctrl["timing"] if a["related_pin"] == "CLK")
    assert arc["cell_fall"]["index_1"] == flop.SIDE_SLEWS and clocked["cell_rise"]["index_1"] == flop.SLEWS
    assert [row[0] for row in arc["cell_fall"]["values"]] == pytest.approx([0.1 + s for s in flop.SIDE_SLEWS])
    # the ISO pin's energy stays on the arc runs' slews
    iso = next(p for p in result["pins"] if p["name"] == "ISO")
    assert iso["internal_power"][0]["rise_power"]["index_1"] == flop.SLEWS

    text = liberty.library("case", dict(TYP, name="typ"), [result], "test")
    assert f"lu_table_template (delay_template_{len(flop.SIDE_SLEWS)}x3)" in text
    assert f"cell_fall (delay_template_{len(flop.SIDE_SLEWS)}x3)" in text
    assert "cell_rise (delay_template_3x3)" in text
    lines = views.flop_specify(result)
    middle = flop.SLEWS[views.SPECIFY_POINT[0]]
    assert f"    (ISO => CTRL) = ({0.1 + middle:.3f}, {0.1 + middle:.3f});" in lines


def test_a_missing_side_run_fails(bit, monkeypatch):
    monkeypatch.setattr(flop, "area", lambda cell: 200.0)
    constraints = every_constraint(0.5)
    runs = side_runs(bit)
    del runs[(flop.SIDE_SLEWS[2], 1)]
    with pytest.raises(flop.FlopError, match=f"no side run at slew {flop.SIDE_SLEWS[2]}"):
        flop.assemble(bit, "typ", synthetic_grid(bit), constraints, [("s", 1.0)], TYP["vdd"], runs)


def test_two_grids_of_one_size_are_refused():
    cells = [{"slews": [0.02, 0.15, 0.6], "loads": [0.001, 0.006, 0.024], "pins": []},
             {"slews": [0.03, 0.15, 0.6], "loads": [0.001, 0.006, 0.024], "pins": []}]
    with pytest.raises(liberty.LibertyError, match="two grids of one size"):
        liberty._grids(cells)
