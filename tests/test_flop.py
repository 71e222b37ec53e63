import json

import numpy as np
import pytest

from cureg import cells
from cureg.char import flop, liberty, views
from cureg.rules import ROOT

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


def test_overlapping_edges_are_refused():
    with pytest.raises(flop.FlopError, match="overlaps"):
        flop.pwl(0, [(1.0, 0.15), (1.2, 0.15)], VDD)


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
                          "rise_constraint": -0.65, "fall_constraint": -0.63}]},
                     {"name": "Q", "function": "IQ", "timing": [
                         {"timing_type": "rising_edge", "related_pin": "CLK", "cell_rise": table,
                          "cell_fall": table}]}]}


@pytest.mark.parametrize("rise, fall", [(0.80, 0.78), (0.78, 0.80)])
def test_specify_takes_the_greater_setup_in_either_order(rise, fall):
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


def test_template_names_by_grid():
    assert liberty._template_names(5, 5)["delay"] == "delay_template"
    assert liberty._template_names(3, 3)["energy"] == "energy_template_3x3"
