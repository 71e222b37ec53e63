import re

import numpy as np
import pytest

from cureg.study import macrohold, neighbours

POINTS = neighbours.POINTS


def liberty(delay=lambda k, edge, slew, load: 0.3, drop=None, unit="1ns"):
    """A made-up macro Liberty with a 3 by 3 CLK to Q table on every Q[k]."""
    slews, loads = [0.02, 0.15, 0.6], [0.001, 0.006, 0.024]
    pins = []
    for k in range(8):
        if k == drop:
            continue
        tables = []
        for edge in ("rise", "fall"):
            rows = ", ".join('"' + ", ".join(f"{delay(k, edge, s, l):.6g}" for l in loads) + '"' for s in slews)
            tables.append(f"cell_{edge} (t) {{ index_1 (\"0.02, 0.15, 0.6\"); index_2 (\"0.001, 0.006, 0.024\"); "
                          f"values ({rows}); }}")
        pins.append(f"pin (Q[{k}]) {{ timing () {{ related_pin : \"CLK\"; timing_type : rising_edge; "
                    + " ".join(tables) + " } }")
    return (f"library (case) {{ time_unit : \"{unit}\"; cell (cureg_reg8) {{ bus (Q) {{ bus_type : b; "
            + " ".join(pins) + " } } }\n")


def table_delay(k, edge, slew, load):
    return 0.25 + 0.01 * k + (0.005 if edge == "rise" else 0) + slew * 0.1 + load * 2


# LIBERTY

def test_every_bit_takes_its_own_table(tmp_path):
    (tmp_path / "case.lib").write_text(liberty(table_delay))
    found = neighbours.read_tables(tmp_path / "case.lib")
    assert len(found) == 8 * 2 * len(POINTS)
    for (k, edge, slew, load), value in found.items():
        assert value == pytest.approx(table_delay(k, edge, slew, load))


@pytest.mark.parametrize("text, says", [
    (liberty(drop=3), "0 groups pin (Q[3])"),
    (liberty(unit="1ps"), "time_unit is not '1ns'"),
    (liberty().replace('"0.001, 0.006, 0.024"', '"0.001, 0.007, 0.024"', 1), "no load point at 0.006 pF"),
    (liberty().replace("cureg_reg8", "cureg_reg4"), "0 groups cell (cureg_reg8)"),
    (liberty()[:-3], "ends inside a group")])
def test_missing_or_garbled_liberty(tmp_path, text, says):
    (tmp_path / "bad.lib").write_text(text)
    with pytest.raises(neighbours.NeighboursError, match=re.escape(says)):
        neighbours.read_tables(tmp_path / "bad.lib")


def test_missing_liberty(tmp_path):
    with pytest.raises(neighbours.NeighboursError, match="No such file"):
        neighbours.read_tables(tmp_path / "none.lib")


# PLAN

def test_plan_moves_d_only_where_a_bit_changes():
    run = neighbours.plan(0.63, 0.15)
    assert run["start"] == neighbours.bits_of(0x55)
    assert [sum(b << j for j, b in enumerate(w["word"])) for w in run["writes"]] == neighbours.WORDS[1:]
    assert [sum(b << j for j, b in enumerate(w["before"])) for w in run["writes"]] == neighbours.WORDS[:-1]
    # an even bit holds 1, 0, 1, 0, 1, 1 and an odd one 0, 1, 1, 0, 1, 0: each moves in four writes
    assert [len(run["data"][k]) for k in range(8)] == [4] * 8
    fall = run["clock"][3][0]    # where D takes 0xFF over 0xAA, which moves the even bits alone
    assert [any(at == fall for at, _ in run["data"][k]) for k in range(8)] == [True, False] * 4
    assert all(w["slew"] == 0.15 for w in run["writes"]) and run["tstop"] == run["writes"][-1]["stop"]


@pytest.mark.parametrize("before, after, k, found", [
    (0xAA, 0xFF, 2, ["still", "still"]), (0xFF, 0x00, 3, ["same", "same"]),
    (0x55, 0xAA, 1, ["opposite", "opposite"]), (0xFF, 0x00, 0, ["same"]), (0x55, 0xAA, 7, ["opposite"])])
def test_neighbours_of_a_bit(before, after, k, found):
    write = {"word": neighbours.bits_of(after), "before": neighbours.bits_of(before)}
    assert neighbours.neighbours(write, k) == found


# MEASURING

def waves_of(run, delay_ns, settle=True):
    """CLK as planned, every Q stepping delay_ns after each CLK rise that changes it."""
    t = np.arange(0, run["tstop"] + 0.001, 0.002) * 1e-9
    clk = np.zeros_like(t)
    for (at, _), (back, _) in zip(run["clock"][::2], run["clock"][1::2] + [(run["tstop"] + 1, 0)]):
        clk[(t >= at * 1e-9) & (t < back * 1e-9)] = 1.2
    out = {"time": t, "v(clk)": clk}
    for k in range(8):
        v = np.full_like(t, 1.2 * run["start"][k])
        for write in run["writes"]:
            if write["word"][k] != write["before"][k]:
                v[t >= (write["at"] + delay_ns) * 1e-9] = 1.2 * write["word"][k]
        if not settle and k == 5:
            v[t >= run["writes"][2]["at"] * 1e-9] = 0.6
        out[f"v(q_{k})"] = v
    return out


def test_measured_delays_of_the_moving_bits():
    run = neighbours.plan(0.63, 0.15)
    found = neighbours.measure_run(waves_of(run, 0.3), run, 1.2)
    moving = sum(w["word"][k] != w["before"][k] for w in run["writes"] for k in range(8))
    assert len(found) == moving
    assert all(value == pytest.approx(0.3, abs=0.003) for *_, value in found)


def test_a_q_that_does_not_settle_fails():
    run = neighbours.plan(0.63, 0.15)
    with pytest.raises(neighbours.NeighboursError, match="Q\\[5\\] did not settle"):
        neighbours.measure_run(waves_of(run, 0.3, settle=False), run, 1.2)


def test_a_run_without_a_q_fails():
    run = neighbours.plan(0.63, 0.15)
    waves = waves_of(run, 0.3)
    del waves["v(q_4)"]
    with pytest.raises(neighbours.NeighboursError, match="no v\\(q_4\\)"):
        neighbours.measure_run(waves, run, 1.2)


# 5% or 2 ps off the table either way is a miss
@pytest.mark.parametrize("measured, miss", [(0.300 * 0.94, True), (0.300 * 0.96, False),
                                            (0.300 * 1.04, False), (0.300 * 1.06, True)])
def test_rows_judge_each_delay_against_its_own_table(measured, miss):
    run = neighbours.plan(0.63, 0.15)
    tables = {(k, edge, 0.15, 0.006): 0.300 for k in range(8) for edge in ("rise", "fall")}
    found = [(2, 4, "fall", measured), (2, 3, "fall", 0.300)]
    table = neighbours.rows((0.15, 0.006), run, found, tables)
    assert [row[-1] for row in table] == [miss, False]
    assert table[0][2] == 0x00 and table[0][5] == ["same", "same"]


# COMMAND LINE

def fake_macro(tmp_path):
    lines = [f".subckt cureg_reg8 {' '.join(macrohold.PORTS)}", "C1 xb0_qf VSS 1f", ".ends"]
    path = tmp_path / "macro.spice"
    path.write_text("\n".join(lines) + "\n")
    return ["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(path)]


def test_main_counts_misses(tmp_path, monkeypatch, capsys):
    (tmp_path / "case.lib").write_text(liberty())

    def run_point(point, *args):
        run = neighbours.plan(0.63, point[0])
        found = [(i, k, "rise" if w["word"][k] else "fall", 0.3 if k in (0, 7) else 0.27)
                 for i, w in enumerate(run["writes"]) for k in range(8) if w["word"][k] != w["before"][k]]
        return run, found
    monkeypatch.setattr(neighbours, "run_point", run_point)
    assert neighbours.main(fake_macro(tmp_path) + ["--lib", str(tmp_path / "case.lib")]) == 0
    out = capsys.readouterr().out.splitlines()
    inner = sum(w["word"][k] != w["before"][k] for w in neighbours.plan(0.63, 0.15)["writes"] for k in range(1, 7))
    assert out[0] == f"misses = {2 * inner}" and out[1].startswith("core_s = ")
    assert all(line.startswith("* ") for line in out[2:])


def test_main_fails_before_or_during_the_runs(tmp_path, monkeypatch, capsys):
    (tmp_path / "case.lib").write_text(liberty())

    def failed(*args):
        raise neighbours.NeighboursError("the write at 12 ns: no crossing")
    monkeypatch.setattr(neighbours, "run_point", failed)
    assert neighbours.main(fake_macro(tmp_path) + ["--lib", str(tmp_path / "case.lib")]) == 1
    assert "no crossing" in capsys.readouterr().err
    assert neighbours.main(fake_macro(tmp_path) + ["--lib", str(tmp_path / "none.lib")]) == 1
    assert "none.lib" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert neighbours.main(["--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
