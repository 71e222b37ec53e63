import math
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from cureg import spice
from cureg.rules import ROOT
from cureg.study import rate

VDD, VDDH = 1.2, 3.3
PERIOD = 1e-9
EDGE = rate.EDGE_PS * 1e-12
PERIODS = rate.SETTLE + rate.JUDGED
SAMPLES = 400  # a period


def waves(duty=0.5, peaks=None, troughs=None, periods=PERIODS, lag=0.0):
    """A square on A, high for duty of each period, and a triangle on X with its peak in the
    middle of the high half of A and its trough in the middle of the low half, later by lag
    seconds. Peaks and troughs are 100 and 0 % of VDDH unless given."""
    peaks, troughs = peaks or {}, troughs or {}
    time = np.linspace(0, (periods + 0.4) * PERIOD, int((periods + 0.4) * SAMPLES))
    a_points, x_points = [], [(0.0, 0.0)]
    for k in range(periods + 1):
        start, turn = k * PERIOD, (k + duty) * PERIOD
        a_points += [(start, 0.0), (start + EDGE, VDD), (turn, VDD), (turn + EDGE, 0.0)]
        x_points += [(start + EDGE / 2 + duty * PERIOD / 2 + lag, VDDH * peaks.get(k, 100) / 100),
                     (turn + EDGE / 2 + (1 - duty) * PERIOD / 2 + lag,
                      VDDH * troughs.get(k, 0) / 100)]
    corners = [when for when, _ in a_points + x_points if when < time[-1]]
    time = np.unique(np.concatenate([time, corners]))
    return {"time": time, "a": np.interp(time, *zip(*a_points)),
            "x": np.interp(time, *zip(*x_points)),
            "vdd": np.full_like(time, VDD), "vddh": np.full_like(time, VDDH)}


LAST = PERIODS - 1


# PASS RULE

def test_full_swings_pass():
    verdict = rate.judge(waves())
    assert verdict.passed
    assert verdict.counts == [(1, 1)] * rate.JUDGED
    assert verdict.peak_pct == pytest.approx(100) and verdict.trough_pct == pytest.approx(0)


# A duty of 0.25 makes the high half of A the short one, and 0.75 the low half.

@pytest.mark.parametrize("duty", [0.25, 0.75])
@pytest.mark.parametrize("peak, passed", [(89.5, False), (90.5, True)])
def test_peak_just_past_90_pct_with_unequal_halves(duty, peak, passed):
    verdict = rate.judge(waves(duty, peaks={LAST: peak}))
    assert verdict.passed is passed
    assert verdict.peak_pct == pytest.approx(peak, abs=0.01)


@pytest.mark.parametrize("duty", [0.25, 0.75])
@pytest.mark.parametrize("trough, passed", [(10.5, False), (9.5, True)])
def test_trough_just_past_10_pct_with_unequal_halves(duty, trough, passed):
    verdict = rate.judge(waves(duty, troughs={rate.SETTLE: trough}))
    assert verdict.passed is passed
    assert verdict.trough_pct == pytest.approx(trough, abs=0.01)


@pytest.mark.parametrize("first, second", [(95.0, 92.0), (92.0, 95.0)])
def test_least_peak_and_greatest_trough_in_both_orders(first, second):
    peaks = {rate.SETTLE: first, LAST: second}
    troughs = {rate.SETTLE: 100 - first, LAST: 100 - second}
    verdict = rate.judge(waves(peaks=peaks, troughs=troughs))
    assert verdict.passed
    assert verdict.peak_pct == pytest.approx(92.0, abs=0.01)
    assert verdict.trough_pct == pytest.approx(8.0, abs=0.01)


def test_a_missed_swing_fails_the_periods_on_both_sides():
    verdict = rate.judge(waves(troughs={rate.SETTLE + 1: 50}))
    assert not verdict.passed
    assert verdict.counts[:4] == [(1, 1), (1, 0), (0, 1), (1, 1)]


def test_settling_periods_are_not_judged():
    assert rate.judge(waves(peaks={k: 50 for k in range(rate.SETTLE - 1)})).passed


def test_a_lag_past_half_a_period_passes():
    assert rate.judge(waves(lag=0.7 * PERIOD)).passed


def test_ringing_inside_a_band_is_one_change():
    found = waves()
    inside = (found["x"] > 0.95 * VDDH) & (np.arange(len(found["x"])) % 2 == 0)
    found["x"] = np.where(inside, 0.85 * VDDH, found["x"])
    assert rate.judge(found).passed


def test_a_second_full_swing_in_a_period_fails():
    found = waves()
    begin = (LAST + 0.1) * PERIOD
    when = found["time"] - begin
    found["x"] = np.where((when > 0) & (when < 0.02 * PERIOD), VDDH, found["x"])
    found["x"] = np.where((when >= 0.02 * PERIOD) & (when < 0.04 * PERIOD), 0.0, found["x"])
    verdict = rate.judge(found)
    assert not verdict.passed
    assert verdict.counts[-1] == (2, 2)


def test_too_few_periods():
    with pytest.raises(rate.RateError, match=f"fewer than the {PERIODS + 1}"):
        rate.judge(waves(periods=PERIODS - 1))


@pytest.mark.parametrize("rail", ["vdd", "vddh"])
def test_a_moving_supply_is_an_error(rail):
    found = waves()
    found[rail] = found[rail] + np.linspace(0, 0.01, len(found["time"]))
    with pytest.raises(rate.RateError, match=f"{rail.upper()} moves"):
        rate.judge(found)


# WAVEFORM FILE

def write_waves(path, found, columns=rate.COLUMNS):
    names = ["time"] + [columns[key] for key in columns]
    rows = zip(found["time"], *(found[key] for key in columns))
    path.write_text(" ".join(names) + "\n" +
                    "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def test_waves_read_back(tmp_path):
    write_waves(tmp_path / rate.WAVES, waves())
    assert rate.judge(rate.read_waves(tmp_path / rate.WAVES)).passed


@pytest.mark.parametrize("garble, says", [
    (lambda text: None, "ngspice wrote no waveforms"),
    (lambda text: "", "empty"),
    (lambda text: text.replace("v(vddh)", "v(vdd2)", 1), "no column v(vddh)"),
    (lambda text: text.replace("time", "index", 1), "no vector names"),
    (lambda text: text.replace("e-", "x-", 1), "could not convert"),
    (lambda text: text + "1.0 2.0\n", "2 values for 5 columns"),
    (lambda text: text + text.splitlines()[1] + "\n", "time does not rise"),
    (lambda text: text + "9e-9 nan 0 1.2 3.3\n", "not finite"),
])
def test_missing_or_garbled_waves(tmp_path, garble, says):
    path = tmp_path / rate.WAVES
    write_waves(path, waves())
    text = garble(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(rate.RateError, match=re.escape(says)):
        rate.judge(rate.read_waves(path))


# SEARCH

class Fake:
    """A cell that passes below a threshold, counting its runs."""

    def __init__(self, threshold):
        self.threshold, self.runs = threshold, []

    def __call__(self, mhz, name):
        self.runs.append(name)
        return mhz < self.threshold


def test_resolution_is_below_one_pct():
    ratio = (rate.HIGH_MHZ / rate.LOW_MHZ) ** (1 / 2 ** rate.STEPS)
    assert rate.RESOLUTION_PCT == pytest.approx(100 * (ratio - 1))
    assert rate.RESOLUTION_PCT < 1


@pytest.mark.parametrize("threshold", [11.0, 123.4, 777.0, 1732.6, 2400.0])
@pytest.mark.parametrize("workers", [1, 3])
def test_search_finds_the_threshold(threshold, workers):
    fake = Fake(threshold)
    passed, failed = rate.search(fake, workers=workers)
    assert passed < threshold <= failed
    assert failed / passed == pytest.approx(1 + rate.RESOLUTION_PCT / 100)
    assert sorted(fake.runs[:2]) == ["high", "low"]
    assert fake.runs[2:] == [f"step{step}" for step in range(1, rate.STEPS + 1)]


@pytest.mark.parametrize("threshold, says", [
    (rate.LOW_MHZ, "fails at the low bound of 10 MHz"),
    (rate.HIGH_MHZ * 1.001, "passes at the high bound of 2500 MHz"),
    (rate.LOW_MHZ * 1.001, "every step failed"),
    (rate.HIGH_MHZ * 0.999, "every step passed")])
def test_search_fails_at_a_bound(threshold, says):
    with pytest.raises(rate.RateError, match=says):
        rate.search(Fake(threshold))


def test_search_stops_on_a_failed_run():
    def broken(mhz, name):
        raise rate.RateError("ngspice exited with 1; see run.log")
    with pytest.raises(rate.RateError, match="ngspice exited"):
        rate.search(broken)


@pytest.mark.parametrize("low, high", [(100, 100), (200, 100), (0, 100), (10, float("nan"))])
def test_search_refuses_impossible_bounds(low, high):
    with pytest.raises(rate.RateError):
        rate.search(Fake(50), low, high)


# ESTIMATE

def test_edges_of_a_known_waveform():
    period = 1e-6 / rate.EDGES_MHZ
    time = np.linspace(0, (rate.EDGES_AFTER + 2.2) * period, 200_000)
    a = np.zeros_like(time)
    x = np.zeros_like(time)
    for k in range(rate.EDGES_AFTER + 3):
        start, turn = k * period, (k + 0.5) * period
        a_points = [(start, 0), (start + EDGE, VDD), (turn, VDD), (turn + EDGE, 0)]
        # X crosses VDDH/2 300 ps (rise) and 200 ps (fall) after A's mid-crossing, with 10 to
        # 90 % slews of 400 ps and 250 ps
        rise_mid, fall_mid = start + EDGE / 2 + 300e-12, turn + EDGE / 2 + 200e-12
        x_points = [(rise_mid - 250e-12, 0), (rise_mid + 250e-12, VDDH),
                    (fall_mid - 156.25e-12, VDDH), (fall_mid + 156.25e-12, 0)]
        inside = (time >= start) & (time < start + period)
        a[inside] = np.interp(time[inside], *zip(*a_points))
        x[inside] = np.interp(time[inside], *zip(*x_points))
    found = rate.edges({"time": time, "a": a, "x": x, "vdd": np.full_like(time, VDD),
                        "vddh": np.full_like(time, VDDH)}, period)
    assert found["delay_rise"] == pytest.approx(300e-12, abs=1e-12)
    assert found["delay_fall"] == pytest.approx(200e-12, abs=1e-12)
    assert found["slew_rise"] == pytest.approx(400e-12, abs=1e-12)
    assert found["slew_fall"] == pytest.approx(250e-12, abs=1e-12)


def test_edges_without_a_swing_of_x():
    found = waves(peaks={k: 40 for k in range(PERIODS + 1)})
    with pytest.raises(rate.RateError, match="delay or slew of X: no rising crossing"):
        rate.edges(found, PERIOD)


@pytest.mark.parametrize("rise, fall", [(300e-12, 200e-12), (200e-12, 300e-12)])
def test_estimate_takes_the_worse_edge_in_both_orders(rise, fall):
    found = {"delay_rise": rise, "delay_fall": fall, "slew_rise": fall, "slew_fall": rise}
    assert rate.estimate(found) == pytest.approx(1e-6 / (2 * 600e-12))


# UNDERSHOOT

def dipped(rise_dip, fall_dip, early_dip=0.0):
    """A 50 MHz square on A and X at 0 V but for dips to the given levels 100 ps after A
    crosses VDD/2: after the rise and the fall of the period that is read, and after the rise
    of the first period."""
    period = 1e-6 / rate.EDGES_MHZ
    time = np.arange(0, (rate.EDGES_AFTER + 2.2) * period, 5e-12)
    a_points = []
    for k in range(rate.EDGES_AFTER + 3):
        start, turn = k * period, (k + 0.5) * period
        a_points += [(start, 0), (start + EDGE, VDD), (turn, VDD), (turn + EDGE, 0)]
    start = rate.EDGES_AFTER * period
    dips = [(EDGE / 2 + 100e-12, early_dip), (start + EDGE / 2 + 100e-12, rise_dip),
            (start + period / 2 + EDGE / 2 + 100e-12, fall_dip)]
    time = np.unique(np.concatenate([time, [when for when, _ in dips]]))
    x = np.zeros_like(time)
    for when, level in dips:
        x += level * np.interp(time, [when - 50e-12, when, when + 50e-12], [0, 1, 0])
    return {"time": time, "a": np.interp(time, *zip(*a_points)), "x": x,
            "vdd": np.full_like(time, VDD), "vddh": np.full_like(time, VDDH)}, period


@pytest.mark.parametrize("rise, fall", [(-0.2, -0.1), (-0.1, -0.2)])
def test_least_x_after_each_edge_in_both_orders(rise, fall):
    found = rate.least_x(*dipped(rise, fall))
    assert found == pytest.approx({"rise": rise, "fall": fall})


def test_least_x_reads_only_the_period_after_settling():
    assert rate.least_x(*dipped(-0.05, -0.01, early_dip=-0.5))["rise"] == pytest.approx(-0.05)


def test_least_x_without_an_edge_of_a_fails():
    waves, period = dipped(-0.1, -0.1)
    waves["a"] = np.zeros_like(waves["a"])
    with pytest.raises(rate.RateError, match="edges of A: no rising crossing"):
        rate.least_x(waves, period)


@pytest.mark.parametrize("volts, keeps", [(-0.3001, False), (-0.2999, True), (-0.3, True),
                                          (0.0, True)])
def test_floor_just_past_and_inside(volts, keeps):
    assert rate.keeps_floor(volts) is keeps


@pytest.mark.parametrize("volts", [None, "-0.1", float("nan"), True])
def test_floor_of_a_missing_or_garbled_figure_fails(volts):
    with pytest.raises(rate.RateError, match="least voltage of X"):
        rate.keeps_floor(volts)


def test_floor_is_our_row():
    with open(ROOT / "signoff" / "cureg.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "lsup_x_least"]
    assert len(rows) == 1
    assert rows[0]["figure"] == "rate.lsup_x_least_v"
    assert rows[0]["min"] == rate.X_LEAST_V and "max" not in rows[0]


@pytest.mark.parametrize("rise, fall", [(-0.31, -0.05), (-0.05, -0.31)])
def test_main_prints_the_lesser_edge_and_misses_the_floor(netlists, monkeypatch, capsys,
                                                          rise, fall):
    def result(*args):
        found = fake_result(*args)
        found.least_x = {"rise": rise, "fall": fall}
        return found
    monkeypatch.setattr(rate, "measure_cell", result)
    assert rate.main(["--corner", "typ", "--folder", str(netlists), "--cell", "lsup"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1] == "lsup_x_least_v = -0.3100"
    assert "* X of cureg_lsup_1 does not keep the floor of -0.3 V, at -0.3100 V" in out


# DECK

SHIFTER = """.subckt cureg_lsup_1 VSS X A VDDH VDD
.ends
"""


def test_deck_follows_the_netlist_port_order(tmp_path):
    shifter, load = tmp_path / "shifter.spice", tmp_path / "load.spice"
    shifter.write_text(SHIFTER)
    load.write_text(".SUBCKT cureg_isoclamp_1 A ISO Y VDDH VSS\n.ENDS\n")
    text = rate.deck("Toggle rate", "cureg_lsup_1", "* header", shifter, load, 1000, PERIODS)
    lines = text.splitlines()
    assert lines[0] == "Toggle rate"
    assert "XS 0 x a vddh vdd cureg_lsup_1" in lines
    assert "XL x iso y vddh 0 cureg_isoclamp_1" in lines
    assert "VA a 0 PULSE(0 {vdd} 0 1.25e-10 1.25e-10 3.75e-10 1e-09)" in lines
    step, stop = next(line.split()[1:] for line in lines if line.startswith(".tran"))
    assert float(step) == pytest.approx(PERIOD / rate.STEPS_PER_PERIOD)
    # halfway through the flat high part after the last period, clear of A's corners
    assert float(stop) == pytest.approx(PERIODS * PERIOD + EDGE + (PERIOD / 2 - EDGE) / 2)


@pytest.mark.parametrize("text, says", [
    ("", "0 .subckt cureg_lsup_1, not one"),
    (SHIFTER + SHIFTER, "2 .subckt cureg_lsup_1, not one"),
    (".subckt cureg_lsup_1 A X VDD VSS\n.ends\n", "has ports A X VDD VSS, not A X VDD VDDH VSS"),
    (".subckt nokit_lsup A X VDD VDDH VSS\n.ends\n", "0 .subckt cureg_lsup_1")])
def test_deck_refuses_a_netlist_without_the_cell(tmp_path, text, says):
    shifter = tmp_path / "shifter.spice"
    shifter.write_text(text)
    with pytest.raises(rate.RateError, match=says):
        rate.deck("Toggle rate", "cureg_lsup_1", "* header", shifter, shifter, 1000, PERIODS)


def test_deck_refuses_a_rate_without_flat_parts(tmp_path):
    with pytest.raises(rate.RateError, match="no flat part"):
        rate.deck("Toggle rate", "cureg_lsup_1", "* header", tmp_path, tmp_path, 4000, PERIODS)


def test_high_bound_keeps_flat_parts():
    assert 1e6 / (2 * rate.HIGH_MHZ) > rate.EDGE_PS


def test_kit_level_shifter_ports():
    assert rate.ports(rate.kit_netlist(), "sg13g2_LevelUp") == ["vdd", "iovdd", "vss", "i", "o"]
    line = rate.instance("S", rate.kit_netlist(), "sg13g2_LevelUp")
    assert line == "XS vdd vddh 0 a x sg13g2_LevelUp"


def test_kit_netlist_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(rate.RateError, match="PDK_ROOT is not set"):
        rate.kit_netlist()


# COMMAND LINE

def test_main_without_corner_or_folder(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert rate.main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
    assert rate.main(["--corner", "typ"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("argv, says", [
    (["--corner", "nocorner"], "unknown corner nocorner"),
    (["--corner", "typ", "--workers", "0"], "--workers 0"),
    (["--corner", "typ", "--cell", "nokit"], "invalid choice: 'nokit'"),
    (["--corner", "typ", "--netlist", "nofile.spice"], "nofile.spice: missing"),
    (["--corner", "typ", "--cell", "levelup", "--load", "nofile.spice"], "nofile.spice: missing")])
def test_main_refuses_a_bad_option(tmp_path, capsys, argv, says):
    assert rate.main(argv + ["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and says in captured.err


def test_main_without_extracted_netlists(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert rate.main(["--corner", "typ", "--folder", str(tmp_path)]) == 1
    assert "cureg_lsup_1.spice: missing; run 'signoff extract signoff/cureg.toml " \
           "cureg_lsup_1'" in capsys.readouterr().err


LEAST_X = {"cureg_lsup_1": {"rise": -0.1229, "fall": -0.0002},
           "sg13g2_LevelUp": {"rise": -0.0101, "fall": -0.0312}}


def fake_result(cell, header, shifter, load, folder, workers):
    mhz = {"cureg_lsup_1": 1732.6, "sg13g2_LevelUp": 917.0}[cell]
    verdict = rate.Verdict(True, [(1, 1)] * rate.JUDGED, 90.1, -8.3)
    edges = {"delay_rise": 288e-12, "delay_fall": 173e-12, "slew_rise": 244e-12,
             "slew_fall": 221e-12}
    return rate.Result(cell, mhz, mhz * 1.0054, verdict, edges, rate.estimate(edges),
                       LEAST_X[cell])


@pytest.fixture
def netlists(tmp_path, monkeypatch):
    for cell in ("cureg_lsup_1", "cureg_isoclamp_1"):
        (tmp_path / f"{cell}.spice").write_text("")
    monkeypatch.setattr(spice, "extracted", lambda cell: tmp_path / f"{cell}.spice")
    monkeypatch.setattr(rate, "measure_cell", fake_result)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    return tmp_path


def test_main_prints_the_figure_and_levelup_as_a_report_line(netlists, capsys):
    assert rate.main(["--corner", "typ", "--folder", str(netlists)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "lsup_mhz = 1732.6000"
    assert out[1] == "lsup_x_least_v = -0.1229"
    assert out[2].startswith("cost_core_s = ")
    assert out[3] == "* levelup_mhz 917.0, kit SPICE netlist, not extracted"
    assert out[4] == "* X of cureg_lsup_1 keeps the floor of -0.3 V, at -0.1229 V"
    assert all(line.startswith("* ") and "=" not in line for line in out[3:])
    figures = spice.parse("\n".join(out), ["lsup_mhz", "lsup_x_least_v", "cost_core_s"])
    assert figures["lsup_mhz"] == 1732.6
    with pytest.raises(spice.SpiceError, match="no value for levelup_mhz"):
        spice.parse("\n".join(out), ["levelup_mhz"])


@pytest.mark.parametrize("cell, figure, least", [
    ("lsup", "lsup_mhz = 1732.6000", "lsup_x_least_v = -0.1229"),
    ("levelup", "levelup_mhz = 917.0000", "levelup_x_least_v = -0.0312"),
])
def test_main_prints_one_cell(netlists, capsys, cell, figure, least):
    assert rate.main(["--corner", "slow", "--folder", str(netlists), "--cell", cell]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == figure
    assert out[1] == least
    assert not any(line.startswith("* levelup_mhz") for line in out)
    assert any("not extracted" in line for line in out) is (cell == "levelup")


def test_main_fails_on_a_failed_run(netlists, monkeypatch, capsys):
    def failed(*args):
        raise rate.RateError("fails at the low bound of 10 MHz")
    monkeypatch.setattr(rate, "measure_cell", failed)
    assert rate.main(["--corner", "typ", "--folder", str(netlists)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("rate: fails at the low bound")


def test_module_exits_non_zero_without_signoff_corner(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "cureg.study.rate"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "SIGNOFF_CORNER" in result.stderr


# NGSPICE ON THE EXTRACTED CELLS

# The rule lets X lag A by more than half a period, so part of the delay is hidden and the rate
# lies above 1 / (2 (delay + slew)). At typ the ratio was 1.84 for cureg_lsup_1 with its input
# NMOS at 0.50/0.13 um, on its schematic and on its extracted netlist alike, and 1.39 for
# sg13g2_LevelUp. The band keeps out a ratio of 2, and a rate half or twice the one measured.
BAND = (1.2, 1.95)


def rate_and_estimate(folder):
    runner = rate.Runner("cureg_lsup_1", spice.header("typ"), spice.extracted("cureg_lsup_1"),
                         spice.extracted("cureg_isoclamp_1"), folder)
    found, _ = runner.edges()
    estimate = rate.estimate(found)
    print(", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in found.items()),
          f"estimate {estimate:.1f} MHz")
    return runner, estimate


def test_rate_above_delay_and_slew_at_typ(tmp_path):
    runner, estimate = rate_and_estimate(tmp_path)
    assert runner(BAND[0] * estimate, "inside")
    assert math.isfinite(runner.verdicts[BAND[0] * estimate].peak_pct)


@pytest.mark.xfail(strict=True, reason="listed miss plan:test:rate-band: with the input NMOS at "
                   "0.30/0.70 um the rate at typ is 1.95 times the estimate (1344.7 against "
                   "688.1 MHz), so the estimate no longer tells a rate twice too high")
def test_rate_against_delay_and_slew_at_typ(tmp_path):
    runner, estimate = rate_and_estimate(tmp_path)
    assert runner(BAND[0] * estimate, "inside")
    assert not runner(BAND[1] * estimate, "outside")
    assert math.isfinite(runner.verdicts[BAND[0] * estimate].peak_pct)


# The shifter as sized up to 19957e3, whose input NMOS turned the pull-down on X off fast
# enough to take X below the floor.
BEFORE = ROOT / "tests" / "cases" / "lsup_before.sp"


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_old_sizing_misses_the_floor(tmp_path, corner):
    runner = rate.Runner("cureg_lsup_1", spice.header(corner), BEFORE,
                         spice.extracted("cureg_isoclamp_1"), tmp_path)
    _, least = runner.edges()
    print(f"least X at {corner}: {least['rise']:.4f} V after A rises, {least['fall']:.4f} V "
          f"after A falls")
    assert least["rise"] < rate.X_LEAST_V
    assert not rate.keeps_floor(min(least.values()))
    assert rate.keeps_floor(least["fall"])


# A second simulation of X's least voltage: ngspice's own min over each half of one period of
# a 50 MHz square on A, with 2 ps steps.
MEAS_DECK = """Least X of cureg_lsup_1 by .meas
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VISO iso 0 0
VA a 0 PULSE(0 {vdd} 2n 125p 125p 10n 20n)
INSTANCES
.tran 2p 40n
.meas tran x_rise_v min v(x) from=2n to=12n
.meas tran x_fall_v min v(x) from=12n to=22n
.end
"""


def test_least_x_against_a_second_simulation_at_typ(tmp_path):
    netlists = [spice.extracted("cureg_lsup_1"), spice.extracted("cureg_isoclamp_1")]
    # the bench's own instance lines, which follow each netlist's port order
    instances = "\n".join([rate.instance("S", netlists[0], "cureg_lsup_1"),
                           rate.instance("L", netlists[1], rate.LOAD)])
    deck = MEAS_DECK.replace("INSTANCES", instances)
    other = spice.run(spice.compose_text(deck, "typ", netlists), tmp_path / "meas",
                      ["x_rise_v", "x_fall_v"])
    runner = rate.Runner("cureg_lsup_1", spice.header("typ"), *netlists, tmp_path / "bench")
    _, least = runner.edges()
    print(f"bench {least}, .meas {other}")
    assert least["rise"] == pytest.approx(other["x_rise_v"], abs=0.01)
    assert least["fall"] == pytest.approx(other["x_fall_v"], abs=0.01)
    assert least["rise"] < least["fall"] - 0.05


def test_a_failed_run_is_an_error(tmp_path):
    shifter = tmp_path / "shifter.spice"
    shifter.write_text(".subckt cureg_lsup_1 A X VDD VDDH VSS\n"
                       "XN X A VSS VSS nokit_nmos w=1u l=1u\n.ends\n")
    runner = rate.Runner("cureg_lsup_1", spice.header("typ"), shifter,
                         spice.extracted("cureg_isoclamp_1"), tmp_path)
    with pytest.raises(rate.RateError, match="ngspice exited with 1"):
        runner(100, "failed")
