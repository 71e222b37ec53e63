import re

import numpy as np
import pytest

from cureg.study import isoslew

SLEWS = [0.02, 0.15, 0.6]
LOADS = [0.001, 0.006, 0.024]


def liberty(rise=None, fall=None, slews=SLEWS, unit="1ns", related="ISO"):
    """A made-up Liberty of cureg_bit_1's CTRL tables related to ISO."""
    rise = rise or [[0.16, 0.40, 1.22], [0.18, 0.40, 1.22], [0.33, 0.55, 1.33]]
    fall = fall or [[0.024, 0.052, 0.149], [0.028, 0.077, 0.181], [-0.046, 0.054, 0.248]]

    def table(name, rows):
        values = ", ".join('"' + ", ".join(f"{v:g}" for v in row) + '"' for row in rows)
        return (f'{name} (t) {{ index_1 ("{", ".join(f"{s:g}" for s in slews)}"); '
                f'index_2 ("0.001, 0.006, 0.024"); values ({values}); }}')
    return (f'library (case) {{ time_unit : "{unit}"; cell (cureg_bit_1) {{ pin (CTRL) {{ '
            f'timing () {{ related_pin : "{related}"; timing_type : combinational; '
            f'{table("cell_rise", rise)} {table("cell_fall", fall)} }} }} }} }}\n')


@pytest.fixture
def tables(tmp_path):
    (tmp_path / "case.lib").write_text(liberty())
    return isoslew.read_tables(tmp_path / "case.lib")


# LIBERTY

def test_liberty_case(tables):
    slews, loads, rows = tables["fall"]
    assert (slews, loads) == (SLEWS, LOADS) and rows[2] == [-0.046, 0.054, 0.248]


@pytest.mark.parametrize("text, says", [
    (liberty(related="CLK"), "0 timing groups related to ISO"),
    (liberty(unit="1ps"), "time_unit is not '1ns'"),
    (liberty(slews=[0.02, 0.6, 0.15]), "does not rise"),
    (liberty().replace('"0.16, 0.4, 1.22", ', ""), "has 6 values for 3 by 3"),
    (liberty().replace("0.024, 0.052", "0.024, 0.05.2"), "is not a list of numbers"),
    (liberty()[:-3], "ends inside a group")])
def test_missing_or_garbled_liberty(tmp_path, text, says):
    (tmp_path / "bad.lib").write_text(text)
    with pytest.raises(isoslew.IsoslewError, match=re.escape(says)):
        isoslew.read_tables(tmp_path / "bad.lib")


def test_missing_liberty(tmp_path):
    with pytest.raises(isoslew.IsoslewError, match="No such file"):
        isoslew.read_tables(tmp_path / "none.lib")


# INTERPOLATION

def test_interpolation_at_and_between_the_points(tables):
    table = tables["fall"]
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert isoslew.interpolated(table, slew, load) == pytest.approx(table[2][i][j])
    # halfway along each index, in both directions of the slope
    assert isoslew.interpolated(table, 0.375, 0.001) == pytest.approx((0.028 - 0.046) / 2)
    assert isoslew.interpolated(table, 0.085, 0.024) == pytest.approx((0.149 + 0.181) / 2)
    assert isoslew.interpolated(table, 0.15, 0.015) == pytest.approx((0.077 + 0.181) / 2)
    assert isoslew.interpolated(table, 0.375, 0.015) == pytest.approx((0.077 + 0.181 + 0.054 + 0.248) / 4)


@pytest.mark.parametrize("slew, load", [(0.019, 0.006), (0.601, 0.006), (0.15, 0.0009), (0.15, 0.025)])
def test_a_point_outside_the_table_fails(tables, slew, load):
    with pytest.raises(isoslew.IsoslewError, match="outside the table"):
        isoslew.interpolated(tables["rise"], slew, load)


def test_points_lie_between_the_slews_and_at_the_issued_ones(tables):
    chosen = isoslew.points(tables)
    assert sorted({slew for slew, _ in chosen}) == [0.085, 0.34, 0.362, 0.375, 0.568]
    assert {load for _, load in chosen} == set(LOADS) and len(chosen) == 15


# MEASURING

def ramps(t, at, slew, low, high, rising):
    ramp = slew / 0.6 * 1e-9
    x = np.clip((t - at * 1e-9 + ramp / 2) / ramp, 0, 1)
    return low + (high - low) * (x if rising else 1 - x)


def test_delays_from_iso_to_ctrl_either_way():
    t = np.arange(0, 40e-9, 2e-12)
    edges = {"rise": 10.0, "fall": 20.0}
    iso = np.where(t < 15e-9, 3.3 - ramps(t, 10.0, 0.15, 0, 3.3, True), ramps(t, 20.0, 0.15, 0, 3.3, True))
    ctrl = np.where(t < 15e-9, ramps(t, 10.3, 0.1, 0, 3.3, True), ramps(t, 19.97, 0.1, 0, 3.3, False))
    found = isoslew.delays({"time": t, "v(ISO)": iso, "v(CTRL)": ctrl}, edges, 0.15, 3.3, 30.0)
    assert found["rise"] == pytest.approx(0.3, abs=0.003)
    assert found["fall"] == pytest.approx(-0.03, abs=0.003)


def test_a_ctrl_that_never_moves_fails():
    t = np.arange(0, 40e-9, 2e-12)
    iso = np.where(t < 15e-9, 3.3 - ramps(t, 10.0, 0.15, 0, 3.3, True), ramps(t, 20.0, 0.15, 0, 3.3, True))
    with pytest.raises(isoslew.IsoslewError, match="CTRL rise after ISO"):
        isoslew.delays({"time": t, "v(ISO)": iso, "v(CTRL)": np.zeros_like(t)}, {"rise": 10.0, "fall": 20.0},
                       0.15, 3.3, 30.0)


# COMMAND LINE

def test_main_counts_misses(tmp_path, monkeypatch, capsys):
    (tmp_path / "case.lib").write_text(liberty())
    netlist = tmp_path / "bit.spice"
    netlist.write_text(".subckt cureg_bit_1 D CLK ISO Q CTRL VDD VDDH VSS\n.ends\n")
    table = isoslew.read_tables(tmp_path / "case.lib")

    # every rise on its table, every fall 10 ps late
    def run_point(point, *args):
        return {"rise": isoslew.interpolated(table["rise"], *point),
                "fall": isoslew.interpolated(table["fall"], *point) + 0.010}
    monkeypatch.setattr(isoslew, "run_point", run_point)
    options = ["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(netlist)]
    assert isoslew.main(options + ["--lib", str(tmp_path / "case.lib")]) == 0
    out = capsys.readouterr().out.splitlines()
    late = sum(abs(0.010) > max(0.05 * abs(isoslew.interpolated(table["fall"], *p)), 0.002)
               for p in isoslew.points(table))
    assert out[0] == f"misses = {late}" and late > 0 and out[1].startswith("core_s = ")
    assert all(line.startswith("* ") for line in out[2:])


def test_main_fails_before_or_during_the_runs(tmp_path, monkeypatch, capsys):
    (tmp_path / "case.lib").write_text(liberty())
    netlist = tmp_path / "bit.spice"
    netlist.write_text(".subckt cureg_bit_1 D CLK ISO Q CTRL VDD VDDH VSS\n.ends\n")
    options = ["--corner", "typ", "--folder", str(tmp_path), "--netlist", str(netlist)]

    def failed(*args):
        raise isoslew.IsoslewError("CTRL fall after ISO at 20 ns: no crossing")
    monkeypatch.setattr(isoslew, "run_point", failed)
    assert isoslew.main(options + ["--lib", str(tmp_path / "case.lib")]) == 1
    assert "no crossing" in capsys.readouterr().err
    assert isoslew.main(options + ["--lib", str(tmp_path / "none.lib")]) == 1
    assert "none.lib" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert isoslew.main(["--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
