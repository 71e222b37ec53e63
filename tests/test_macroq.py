import json

import numpy as np
import pytest

from cureg.char import flop, macroq

BITS = 8
VDD = 1.2
VDDH = 3.3
LOAD = 0.006
TDELTA = 1.0


def pwl_wave(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def edges_to_points(start, edges, vdd):
    """(ns, V) corners of a pin that rests at start and moves at each (50% time, slew) edge."""
    level, points = start, [(0.0, start * vdd)]
    for at, slew in edges:
        half = flop.ramp_ns(slew) / 2
        points += [(at - half, level * vdd), (at + half, (1 - level) * vdd)]
        level = 1 - level
    return points


def hand_waves(run, delays, transition_ns=0.05, top=1.0):
    """CLK from the plan, and each Q a straight ramp that crosses 50% delays[k] after CLK's 50%,
    with 20 to 80% in transition_ns, ending at top times VDD when it rises."""
    t = np.arange(0, run["tstop"] + 0.001, 0.001)
    waves = {"time": t * 1e-9, "v(clk)": pwl_wave(t, edges_to_points(0, run["clock"], VDD)),
             "i(VDD)": np.full(len(t), -2e-6), "i(VDDH)": np.full(len(t), -1e-6)}
    full = transition_ns / 0.6
    for k in range(BITS):
        level, points = run["start"][k], [(0.0, run["start"][k] * VDD)]
        for write in run["writes"]:
            new = write["word"][k]
            middle = write["at"] + delays[k]
            points += [(middle - full / 2, level * VDD), (middle + full / 2, new * VDD)]
            level = new
        wave = pwl_wave(t, points)
        waves[f"v(q_{k})"] = np.minimum(wave, top * VDD)
    return waves


@pytest.fixture
def run():
    return macroq.plan(TDELTA, BITS)


# THE RUN

def test_every_bit_moves_at_every_write_at_each_slew(run):
    writes = run["writes"]
    assert [w["slew"] for w in writes] == [s for s in macroq.SLEWS for _ in (0, 1)]
    assert [hex(sum(bit << k for k, bit in enumerate(w["word"]))) for w in writes] == ["0xaa", "0x55"] * 3
    assert run["start"] == writes[-1]["word"] == [1, 0] * 4
    clock = [at for at, _ in run["clock"]]
    assert clock == sorted(clock) and len(clock) == 1 + 2 * len(writes)
    highs = [b - a for a, b in zip(clock[0::2], clock[1::2])]
    lows = [b - a for a, b in zip(clock[1::2], clock[2::2])]
    assert highs == pytest.approx([macroq.HIGH_TDELTA * TDELTA] * 6)
    assert lows == pytest.approx([macroq.LOW_TDELTA * TDELTA] * 6)
    for k in range(BITS):
        assert [at for at, _ in run["data"][k]] == pytest.approx(clock[1::2])


def test_delays_and_slews_of_hand_made_waves(run):
    delays = [0.25 + 0.01 * k for k in range(BITS)]
    found = macroq.measure_run(hand_waves(run, delays), run, BITS, VDD, VDDH, LOAD)
    energies = {key: value for key, value in found.items() if key[0] == "energy"}
    assert len(found) - len(energies) == BITS * len(macroq.SLEWS) * 2
    # 2 uA from VDD and 1 uA from VDDH over CLK's high phase and half of each ramp, less four
    # Q loads
    for (_, slew, word), value in energies.items():
        window = (macroq.HIGH_TDELTA * TDELTA + flop.ramp_ns(slew) / 2) * 1e-9
        assert sum(word) == 4
        assert value == pytest.approx((2e-6 * VDD + 1e-6 * VDDH) * window * 1e12 - 4 * LOAD * VDD ** 2, rel=1e-3)
    middle = [value for key, value in energies.items() if key[1] == macroq.SLEWS[macroq.MIDDLE]]
    assert macroq.write_energy({LOAD: energies}) == pytest.approx(middle[0])
    found = {key: value for key, value in found.items() if key[0] != "energy"}
    for (k, slew, edge), (delay, transition) in found.items():
        assert delay == pytest.approx(delays[k], abs=2e-3), (k, slew, edge)
        assert transition == pytest.approx(0.05, abs=2e-3)


@pytest.mark.parametrize("top, settles", [(0.89, False), (0.91, True)])
def test_a_q_short_of_its_rail_fails(run, top, settles):
    waves = hand_waves(run, [0.3] * BITS, top=top)
    if settles:
        macroq.measure_run(waves, run, BITS, VDD, VDDH, LOAD)
    else:
        with pytest.raises(macroq.MacroArcError, match=rf"Q\[1\] did not settle at 1 after the write at {run['writes'][0]['at']:.4g} ns"):
            macroq.measure_run(waves, run, BITS, VDD, VDDH, LOAD)


def test_write_energy_is_the_middle_slews():
    assert macroq.write_energy({0.006: {("energy", 0.15, (1, 0)): 1.0, ("energy", 0.15, (0, 1)): 2.0},
                                0.001: {("energy", 0.15, (1, 0)): 5.0}}) == 1.5
    with pytest.raises(macroq.MacroArcError, match="no write energy at slew 0.15 ns and load 0.006 pF"):
        macroq.write_energy({0.006: {("energy", 0.02, (1, 0)): 1.0, ("energy", 0.6, (1, 0)): 1.0},
                             0.001: {("energy", 0.15, (1, 0)): 1.0}})


def test_a_missing_column_fails(run):
    waves = hand_waves(run, [0.3] * BITS)
    del waves["v(q_5)"], waves["i(VDDH)"]
    with pytest.raises(macroq.MacroArcError, match=r"no i\(VDDH\), v\(q_5\)"):
        macroq.measure_run(waves, run, BITS, VDD, VDDH, LOAD)


def test_a_q_that_never_moves_fails(run):
    waves = hand_waves(run, [0.3] * BITS)
    waves["v(q_2)"] = np.zeros_like(waves["time"])
    with pytest.raises(macroq.MacroArcError, match=rf"Q\[2\] after the write at {run['writes'][0]['at']:.4g} ns: no falling crossing"):
        macroq.measure_run(waves, run, BITS, VDD, VDDH, LOAD)


# TABLES

def bit_edge():
    rows = lambda base: [[base + s + 10 * l for l in (0.0, 0.5, 2.0)] for s in (0.0, 0.1, 0.4)]
    return {key: {"index_1": list(macroq.SLEWS), "index_2": list(macroq.LOADS), "values": rows(base)}
            for key, base in (("cell_rise", 0.3), ("rise_transition", 0.04), ("cell_fall", 0.28),
                              ("fall_transition", 0.03))}


def measured(offset=0.02, light=0.03):
    """The macro's figures: the bit's at the middle load plus offset, and at the lightest load
    plus light."""
    edge = bit_edge()
    rows = lambda key: [[row[0] + light, row[macroq.MIDDLE] + offset] for row in edge[key]["values"]]
    return [{"rise": {"delay": rows("cell_rise"), "transition": rows("rise_transition")},
             "fall": {"delay": rows("cell_fall"), "transition": rows("fall_transition")}}
            for _ in range(BITS)]


def test_tables_take_the_measured_loads_and_move_the_last_by_the_middle():
    edge = bit_edge()
    found = macroq.tables(edge, measured(0.02, 0.03))
    assert len(found) == BITS
    for key in edge:
        assert found[3][key]["values"] == [pytest.approx([row[0] + 0.03, row[1] + 0.02, row[2] + 0.02])
                                           for row in edge[key]["values"]]
    rows = measured(0.0, 0.0)
    rows[6]["fall"]["delay"][2][1] += 0.05
    table = macroq.tables(edge, rows)[6]["cell_fall"]["values"]
    bit = edge["cell_fall"]["values"]
    assert table[2] == pytest.approx([bit[2][0], bit[2][1] + 0.05, bit[2][2] + 0.05])
    assert table[0] == pytest.approx(bit[0])


def test_tables_refuse_another_grid_or_a_short_result():
    edge = bit_edge()
    edge["cell_fall"]["index_2"] = [0.001, 0.006, 0.03]
    with pytest.raises(macroq.MacroArcError, match="not on the slews"):
        macroq.tables(edge, measured())
    rows = measured()
    rows[2]["rise"]["delay"] = rows[2]["rise"]["delay"][:2]
    with pytest.raises(macroq.MacroArcError, match=r"Q\[2\] rise delay: not 2 loads by 3 slews"):
        macroq.tables(bit_edge(), rows)
    rows = measured()
    rows[5]["fall"]["transition"][1] = [0.05]
    with pytest.raises(macroq.MacroArcError, match=r"Q\[5\] fall transition: not 2 loads by 3 slews"):
        macroq.tables(bit_edge(), rows)
    rows = measured()
    del rows[4]["fall"]
    with pytest.raises(macroq.MacroArcError, match=r"no fall delay of Q\[4\]"):
        macroq.tables(bit_edge(), rows)


def test_summary_needs_every_edge_at_every_slew_and_load():
    one = lambda value: {(k, s, e): (value, 0.04) for k in range(BITS) for s in macroq.SLEWS for e in ("rise", "fall")}
    found = {0.001: one(0.28), 0.006: one(0.3)}
    found[0.006][("energy", 0.15, (1, 0) * 4)] = 2.1
    assert macroq.summary(found, BITS)[7]["fall"]["delay"] == [[0.28, 0.3]] * 3
    del found[0.001][(7, 0.6, "rise")]
    with pytest.raises(macroq.MacroArcError, match=r"Q\[7\] rise at slew 0.6 ns and load 0.001 pF was not measured"):
        macroq.summary(found, BITS)


# INPUTS

def test_a_bus_runs_from_0_to_n_1():
    order = ["D[0]", "D[2]", "CLK", "Q[0]", "VDD"]
    assert macroq.bus(order, "Q") == ["Q[0]"]
    with pytest.raises(macroq.MacroArcError, match="no bus D"):
        macroq.bus(order, "D")


def test_a_cached_result_serves_only_its_own_netlist_and_corner(tmp_path):
    netlist = tmp_path / "m.spice"
    netlist.write_text(".subckt cureg_reg8 Q[0]\n.ends\n")
    path = tmp_path / "result.json"
    assert macroq.cached(path, netlist, "typ") is None
    mine = {"netlist_sha256": macroq.digest(netlist), "corner": "typ", "code_sha256": macroq.digest(macroq.__file__)}
    path.write_text(json.dumps(dict(mine, code_sha256="0" * 64)))
    assert macroq.cached(path, netlist, "typ") is None
    path.write_text(json.dumps(mine))
    assert macroq.cached(path, netlist, "typ") is not None
    assert macroq.cached(path, netlist, "slow") is None
    netlist.write_text(".subckt cureg_reg8 Q[0] Q[1]\n.ends\n")
    assert macroq.cached(path, netlist, "typ") is None
    path.write_text("{ not json")
    assert macroq.cached(path, netlist, "typ") is None


@pytest.mark.parametrize("tdeltas, says", [
    ({"nokit": 1.0}, "unknown corner 'nokit'"),
    ({"typ": 0}, "t-delta of 0 ns at typ"),
    ({"typ": "0.6"}, "t-delta of '0.6' ns at typ"),
])
def test_characterise_refuses_a_corner_or_t_delta(tmp_path, tdeltas, says):
    netlist = tmp_path / "m.spice"
    netlist.write_text(".subckt cureg_reg8 D[0] CLK Q[0] CTRL[0] VDD\n.ends\n")
    with pytest.raises(macroq.MacroArcError, match=says):
        macroq.characterise(netlist, "cureg_reg8", ["D[0]", "CLK", "Q[0]", "CTRL[0]", "VDD"], tdeltas,
                            tmp_path / "runs")
