import re
import subprocess
import sys

import numpy as np
import pytest

from cureg import spice
from cureg.rules import ROOT
from cureg.study import holdloop

# Figure lines of the run log that
#   signoff sim signoff/probe_energy.toml holdloop --corner typ
# wrote on build/extracted/cureg_tff_1.spice in the work tree on 0930fe5. The probe file held
# signoff/cureg.toml and the holdloop [[bench]] entry that it now lists.
TYP_LOG = (ROOT / "tests" / "cases" / "holdloop_typ.log").read_text()
BENCH = ROOT / "benches" / "holdloop.sp"

VDD = 1.2
EDGE_NS = 0.06
RISING_NS = (2, 20, 84)            # as on the bench: a clearing write, then 0, then 1
FALLING_NS = (6, 52, 116)
DATA_NS = ((0, 1), (10, 0), (68, 1))
STOP_NS = 148.0
FIGURES = {"vdd_v": VDD, "tdelta_rise_ps": 631.0, "tdelta_fall_ps": 616.0}


def steps(changes, stop=STOP_NS, delay=0.0, edge=EDGE_NS):
    """A PWL wave from (ns, level) changes, each a ramp of edge ns after delay."""
    times, values = [0.0], [changes[0][1] * VDD]
    for when, level in changes[1:]:
        times += [when + delay, when + delay + edge]
        values += [values[-1], level * VDD]
    times.append(stop)
    values.append(values[-1])
    return times, values


def clean(rising=RISING_NS, falling=FALLING_NS, data=DATA_NS, stop=STOP_NS):
    """Waves of a slice that writes and holds as it should, on a 10 ps grid. MHold follows
    D while CLK is low, and SHold takes D at each rising edge."""
    time = np.round(np.arange(0, stop + 0.005, 0.01), 4)
    clock = sorted([(t, 1) for t in rising] + [(t, 0) for t in falling])
    waves = {"time": time * 1e-9, "clk": np.interp(time, *steps([(0, 0)] + clock, stop)),
             "d": np.interp(time, *steps(list(data), stop))}
    waves["mhold"] = VDD - np.interp(time, *steps(list(data), stop, delay=0.1, edge=0.1))
    written = [(0, 1)] + [(edge, [lv for t, lv in data if t <= edge][-1]) for edge in rising]
    waves["shold"] = np.interp(time, *steps(written, stop, delay=0.3, edge=0.1))
    return waves


def bump(waves, node, start_ns, stop_ns, to):
    """The node driven to a level over a span, with 10 ps ramps."""
    time = waves["time"] * 1e9
    shape = np.interp(time, [start_ns - 0.01, start_ns, stop_ns, stop_ns + 0.01], [0, 1, 1, 0])
    changed = dict(waves)
    changed[node] = waves[node] * (1 - shape) + to * shape
    return changed


def write_waves(path, waves):
    columns = ["time"] + list(holdloop.COLUMNS)
    header = "time " + " ".join(holdloop.COLUMNS.values())
    rows = np.column_stack([waves[name] for name in columns])
    np.savetxt(path, rows, header=header, comments="", fmt="%.8e")


# CLEAN HOLD

def test_clean_hold_has_no_transitions():
    result = holdloop.judge(clean(), FIGURES)
    assert result["transitions"] == 0
    assert result["move_pct"] < 0.01
    assert result["tdelta_ps"] == 616.0
    # the shortest window is the last slave one, cut by the end of the run
    assert result["window_tdelta"] == pytest.approx((148.0 - 116.03) / 0.616 - 6, abs=1e-3)
    windows = [(window.node, window.level) for window, _, _ in result["rows"]]
    assert windows == [("mhold", 0), ("shold", 0), ("mhold", 1), ("shold", 1)]


def test_windows_start_six_t_delta_after_the_closing_edge():
    found = holdloop.windows(clean(), VDD, 616.0)
    assert [round(w.start * 1e9, 3) for w in found] == [
        round(edge + 0.03 + 6 * 0.616, 3) for edge in (20, 52, 84, 116)]
    assert [round(w.end * 1e9, 3) for w in found] == [52.03, 84.03, 116.03, 148.0]


# TRANSITION COUNT JUST PAST ZERO

@pytest.mark.parametrize("node, start, stop, to, count", [
    ("mhold", 50.0, 52.2, 0.0, 1),      # flips late in the window and stays flipped past its end
    ("mhold", 40.0, 40.2, 0.59, 2),     # dips just past VDD/2 and back
    ("mhold", 40.0, 40.2, 0.61, 0),     # dips to just short of VDD/2
    ("shold", 70.0, 70.2, 0.61, 2),
    ("shold", 70.0, 70.2, 0.59, 0),
    ("mhold", 100.0, 100.2, 0.61, 2),
    ("shold", 130.0, 130.2, 0.59, 2),
    ("shold", 147.5, 148.0, 0.59, 1),   # flips at the end of the run
])
def test_count_just_past_zero(node, start, stop, to, count):
    result = holdloop.judge(bump(clean(), node, start, stop, to), FIGURES)
    assert result["transitions"] == count
    assert holdloop.holds(result["transitions"]) is (count == 0)
    assert holdloop.report(result, VDD)[-1].startswith(
        "the closed latches hold" if count == 0 else "the closed latches do not hold")


@pytest.mark.parametrize("count, holds", [(0, True), (1, False)])
def test_limit_of_zero(count, holds):
    assert holdloop.holds(count) is holds


@pytest.mark.parametrize("node, start, stop", [
    ("mhold", 21.0, 22.0),      # within 6 t-delta of the edge that closes the master
    ("shold", 53.0, 54.0),      # within 6 t-delta of the edge that closes the slave
    ("mhold", 60.0, 61.0),      # master open
    ("shold", 30.0, 31.0),      # slave open
    ("mhold", 8.0, 8.5),        # after the clearing write
])
def test_crossings_outside_the_windows_are_not_counted(node, start, stop):
    waves = clean()
    other = VDD - np.interp(start * 1e-9, waves["time"], waves[node])
    waves = bump(waves, node, start, stop, other)
    assert len(holdloop.crossings(waves["time"], waves[node], VDD / 2)) == \
        len(holdloop.crossings(clean()["time"], clean()[node], VDD / 2)) + 2
    assert holdloop.judge(waves, FIGURES)["transitions"] == 0


# GREATEST MOVE AND LEAST WINDOW

@pytest.mark.parametrize("master, slave", [(0.1, 0.2), (0.2, 0.1)])
def test_move_is_the_greatest_over_windows(master, slave):
    waves = bump(clean(), "mhold", 40.0, 40.2, VDD - master)
    waves = bump(waves, "shold", 70.0, 70.2, slave)
    result = holdloop.judge(waves, FIGURES)
    assert result["move_pct"] == pytest.approx(100 * 0.2 / VDD, abs=1e-6)
    assert result["transitions"] == 0


@pytest.mark.parametrize("high_ns, low_ns, least", [(30.0, 34.0, "mhold"), (34.0, 30.0, "shold")])
def test_window_is_the_least_over_windows(high_ns, low_ns, least):
    rising = (2, 20, 20 + high_ns + low_ns)
    falling = (6, 20 + high_ns, 20 + 2 * high_ns + low_ns)
    data = ((0, 1), (10, 0), (20 + high_ns + low_ns / 2, 1))
    waves = clean(rising, falling, data, stop=20 + 2 * (high_ns + low_ns))
    result = holdloop.judge(waves, FIGURES)
    # the last slave window ends at the end of the run, not at a crossing 30 ps into an edge
    cut = 0.03 if least == "shold" else 0.0
    assert result["window_tdelta"] == pytest.approx((min(high_ns, low_ns) - cut) / 0.616 - 6,
                                                    abs=1e-3)
    shortest = min(result["rows"], key=lambda row: row[0].end - row[0].start)[0]
    assert shortest.node == least


# WINDOW JUST SHORT OF 20 T-DELTA

@pytest.mark.parametrize("rise, fall, fails", [
    (1229.0, 1400.0, False), (1400.0, 1229.0, False),
    (1230.5, 1400.0, True), (1400.0, 1230.5, True),
])
def test_window_just_short_of_twenty_t_delta_fails(rise, fall, fails):
    figures = FIGURES | {"tdelta_rise_ps": rise, "tdelta_fall_ps": fall}
    if fails:
        with pytest.raises(holdloop.HoldError, match="less than 20"):
            holdloop.judge(clean(), figures)
    else:
        assert holdloop.judge(clean(), figures)["window_tdelta"] >= 20


@pytest.mark.parametrize("rise, fall", [(520, 540), (540, 520)])
def test_tdelta_is_the_lesser_edge(rise, fall):
    assert holdloop.lesser(rise, fall) == 520


# STIMULUS THAT CAN'T BE JUDGED

def test_clock_that_starts_high_fails():
    waves = clean()
    waves["clk"] = np.where(waves["time"] < 1e-9, VDD, waves["clk"])
    with pytest.raises(holdloop.HoldError, match="start low"):
        holdloop.judge(waves, FIGURES)


def test_run_cut_short_fails():
    waves = {name: values[:6000] for name, values in clean().items()}     # ends at 60 ns
    with pytest.raises(holdloop.HoldError, match="rising CLK edges"):
        holdloop.judge(waves, FIGURES)


def test_writes_of_one_level_fail():
    with pytest.raises(holdloop.HoldError, match="only writes of 0"):
        holdloop.judge(clean(data=((0, 1), (10, 0))), FIGURES)


def test_data_at_mid_rail_at_a_write_fails():
    waves = bump(clean(), "d", 83.5, 84.5, VDD / 2)
    with pytest.raises(holdloop.HoldError, match="D is at 0.600 V"):
        holdloop.judge(waves, FIGURES)


@pytest.mark.parametrize("node, start, stop, says", [
    ("shold", 40.0, 60.0, "shold is at 1.200 V as its latch closes at 52.030 ns"),
    ("mhold", 80.0, 90.0, "mhold is at 1.200 V as its latch closes at 84.030 ns"),
])
def test_write_that_never_reached_its_latch_fails(node, start, stop, says):
    waves = bump(clean(), node, start, stop, VDD)
    with pytest.raises(holdloop.HoldError, match=re.escape(says)) as raised:
        holdloop.judge(waves, FIGURES)
    assert "transitions in all windows" in str(raised.value)


# LOG

def test_typ_log_gives_every_figure():
    figures = holdloop.read_log(TYP_LOG)
    assert figures == {"vdd_v": 1.2, "tdelta_rise_ps": 628.8477, "tdelta_fall_ps": 613.9933}


def with_values(log=TYP_LOG, **values):
    for name, value in values.items():
        log, count = re.subn(rf"(?m)^{name} .*$", f"{name} = {value}", log)
        assert count == 1, name
    return log


@pytest.mark.parametrize("log, says", [
    (re.sub(r"(?m)^tdelta_fall_ps .*\n", "", TYP_LOG), "no value for tdelta_fall_ps"),
    (with_values(tdelta_rise_ps="failed"), "tdelta_rise_ps failed"),
    (re.sub(r"(?m)^mhold_fall_s .*$", " meas tran tdelta_fall_ps trig v(x0.mhold) val=0.6 "
            "fall=1 td=68n targ v(x0.dmhold) val=0.6 fall=1 td=68n failed!", TYP_LOG),
     "measurement tdelta_fall_ps failed"),
    (with_values(tdelta_fall_ps="6,1399330000e+02"), "no value for tdelta_fall_ps"),
    (with_values(vdd_v="nan"), "no value for vdd_v"),
    (with_values(vdd_v=0), "VDD 0.0 is not positive"),
    (with_values(tdelta_rise_ps=-628.8), "not a positive"),
    (TYP_LOG + "tdelta_rise_ps = 600\n", "printed twice"),
    (TYP_LOG + "doAnalyses: TRAN:  Timestep too small; time = 8.4e-08\n", "stopped early"),
    (TYP_LOG + "tran simulation(s) aborted\n", "stopped early"),
    ("", "no value for vdd_v"),
])
def test_missing_failed_or_garbled_measure(log, says):
    with pytest.raises(holdloop.HoldError, match=re.escape(says)):
        holdloop.read_log(log)


# WAVES

def test_waves_read_back(tmp_path):
    write_waves(tmp_path / holdloop.WAVES, clean())
    waves = holdloop.read_waves(tmp_path / holdloop.WAVES)
    assert holdloop.judge(waves, FIGURES)["transitions"] == 0


@pytest.mark.parametrize("change, says", [
    (lambda text: None, "ngspice wrote no waveforms"),
    (lambda text: "", "empty"),
    (lambda text: text.replace("v(x0.shold)", "v(x0.sh)"), "no column v(x0.shold)"),
    (lambda text: text.replace("\n", "\n 1.0 2.0\n", 1), "values for"),
    (lambda text: text.replace("e-09 ", "x-09 ", 1), "could not convert"),
    (lambda text: text.replace("\n", "\n" + text.splitlines()[3] + "\n", 1), "does not rise"),
    (lambda text: text.replace(text.splitlines()[5].split()[2], "nan", 1), "not finite"),
])
def test_missing_or_garbled_waves(tmp_path, change, says):
    write_waves(tmp_path / "clean.dat", clean())
    text = change((tmp_path / "clean.dat").read_text())
    if text is not None:
        (tmp_path / holdloop.WAVES).write_text(text)
    with pytest.raises(holdloop.HoldError, match=re.escape(says)):
        holdloop.read_waves(tmp_path / holdloop.WAVES)


# POST COMMAND

def test_main_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert holdloop.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


@pytest.mark.parametrize("files, says", [((), "run.log: missing"),
                                         (("run.log",), "no waveforms")])
def test_main_without_its_inputs(tmp_path, monkeypatch, capsys, files, says):
    if "run.log" in files:
        (tmp_path / "run.log").write_text(TYP_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert holdloop.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and says in captured.err


def test_main_on_a_garbled_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(TYP_LOG.replace("6.1399330000e+02", "6.13x9e+02"))
    write_waves(tmp_path / holdloop.WAVES, clean())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert holdloop.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("holdloop: ")


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(TYP_LOG)
    write_waves(tmp_path / holdloop.WAVES, bump(clean(), "shold", 70.0, 70.2, 0.61))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert holdloop.main() == 0
    out = capsys.readouterr().out.splitlines()
    names = ["transitions", "move_pct", "tdelta_ps", "window_tdelta"]
    assert [line.split(" = ")[0] for line in out[:4]] == names
    assert all(line.startswith("* ") and "=" not in line for line in out[4:])
    found = spice.parse("\n".join(out), names)
    assert found["transitions"] == 2 and found["tdelta_ps"] == 613.9933
    assert found["move_pct"] == pytest.approx(100 * 0.61 / VDD, abs=1e-3)


def test_module_exits_non_zero_without_signoff_dir(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "cureg.study.holdloop"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# BENCH DECK

def breakpoints(text):
    """Every time in the deck's PWL sources, in ps, with edge and the tran stop filled in."""
    edge = float(re.search(r"\.param edge=(\d+)p", text).group(1))
    sources = re.findall(r"(?ms)^V\w+ \w+ 0 PWL\((.*?)\)", text)
    times = []
    for source in sources:
        words = re.sub(r"\n\+", " ", source).split()
        for word in words[::2]:
            match = re.fullmatch(r"\{?(\d+(?:\.\d+)?)n(\+edge)?\}?|0", word)
            assert match, word
            times.append(0.0 if word == "0" else
                         float(match.group(1)) * 1000 + (edge if match.group(2) else 0))
    stop = float(re.search(r"(?m)^tran 20p (\d+)n$", text).group(1)) * 1000
    return times, stop


def test_bench_breakpoints_lie_on_the_step_grid():
    times, stop = breakpoints(BENCH.read_text())
    assert len(times) == 18
    assert all(round(t) % 20 == 0 for t in times + [stop])
    assert max(times) < stop


def test_bench_writes_and_probes_what_the_post_reads():
    text = BENCH.read_text()
    assert f"wrdata {holdloop.WAVES} " + " ".join(holdloop.COLUMNS.values()) in text
    for name in holdloop.FIGURES:
        assert re.search(rf"(?m)^(meas tran|print) {name}\b", text), name
