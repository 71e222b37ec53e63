import math
import re
import subprocess
import sys
import tomllib

import pytest

from cureg import spice
from cureg.rules import ROOT
from cureg.study import filter as load_filter

# Figure lines of the run log that
#   signoff sim signoff/cureg.toml filter --corner typ
# wrote, on the netlists in build/extracted and the kit's sg13g2_inv_1.
TYP_LOG = (ROOT / "tests" / "cases" / "filter_typ.log").read_text()

# t-delta at typ from the tdelta bench in the CI run on 8558376, on the 11-site delay element
# that also gave tests/cases/filter_typ.log
TDELTA_BENCH_TYP_PS = 527.3


def with_values(log=TYP_LOG, **values):
    """The log with some figures printed anew, as 'name = value'."""
    for name, value in values.items():
        log, count = re.subn(rf"(?m)^{name} .*$", f"{name} = {value}", log)
        assert count == 1, name
    return log


# LIMITS

@pytest.mark.parametrize("pct, blocked", [(9.5, True), (10, True), (10.5, False)])
def test_just_past_the_blocked_limit(pct, blocked):
    assert load_filter.blocks(pct) is blocked


@pytest.mark.parametrize("pct, passed", [(89.5, False), (90, True), (90.5, True)])
def test_just_past_the_passed_limit(pct, passed):
    assert load_filter.passes(pct) is passed


@pytest.mark.parametrize("highest, verdict", [(0.114, "are blocked"), (0.126, "are not blocked")])
def test_short_pulse_just_past_the_limit_in_the_log(highest, verdict):
    log = with_values(high_short_rest_v=0, high_short_min_v=0, high_short_max_v=highest)
    figures = load_filter.read_log(log)
    moves = load_filter.excursions(figures)
    assert load_filter.blocked_pct(moves) == pytest.approx(highest / 1.2 * 100)
    assert f"0.9 t-delta pulses {verdict}," in load_filter.report(figures)[-2]


@pytest.mark.parametrize("lowest, verdict", [(0.126, "do not pass"), (0.114, "pass")])
def test_long_pulse_just_past_the_limit_in_the_log(lowest, verdict):
    log = with_values(high_long_max_v=1.2, low_long_max_v=1.2, low_long_min_v=lowest)
    figures = load_filter.read_log(log)
    moves = load_filter.excursions(figures)
    assert load_filter.passed_pct(moves) == pytest.approx((1.2 - lowest) / 1.2 * 100)
    assert f"1.2 t-delta pulses {verdict}," in load_filter.report(figures)[-1]


def test_limits_agree_with_the_spec_rows():
    with open(ROOT / "signoff" / "cureg.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    assert rows["filter_blocks"]["max"] == load_filter.BLOCKED_MAX_PCT
    assert rows["filter_passes"]["min"] == load_filter.PASSED_MIN_PCT


# GREATEST AND LEAST

@pytest.mark.parametrize("high, low", [(3.0, 7.0), (7.0, 3.0)])
def test_blocked_is_the_greater_sense(high, low):
    assert load_filter.blocked_pct({("high", "short"): high, ("low", "short"): low}) == 7.0


@pytest.mark.parametrize("high, low", [(95.0, 92.0), (92.0, 95.0)])
def test_passed_is_the_lesser_sense(high, low):
    assert load_filter.passed_pct({("high", "long"): high, ("low", "long"): low}) == 92.0


@pytest.mark.parametrize("rise, fall", [(520, 540), (540, 520)])
def test_tdelta_is_the_lesser_edge(rise, fall):
    assert load_filter.lesser(rise, fall) == 520


@pytest.mark.parametrize("highest, lowest", [(0.72, 0.36), (0.84, 0.48)])
def test_excursion_is_the_greater_direction(highest, lowest):
    assert load_filter.excursion(0.6, highest, lowest, 1.2) == pytest.approx(20.0)


@pytest.mark.parametrize("sense, values", [
    ("high", {"high_short_max_v": 0.1}),
    ("low", {"low_short_min_v": 1.1})])
def test_either_sense_decides_blocked_in_the_log(sense, values):
    moves = load_filter.excursions(load_filter.read_log(with_values(**values)))
    assert load_filter.blocked_pct(moves) == pytest.approx(100 * 0.1 / 1.2, abs=1e-3)
    assert moves["high" if sense == "low" else "low", "short"] < 1


@pytest.mark.parametrize("sense, values", [
    ("high", {"high_long_max_v": 0.006, "high_long_min_v": -0.006}),
    ("low", {"low_long_max_v": 1.206, "low_long_min_v": 1.194})])
def test_either_sense_decides_passed_in_the_log(sense, values):
    moves = load_filter.excursions(load_filter.read_log(with_values(**values)))
    assert load_filter.passed_pct(moves) == pytest.approx(0.5, abs=1e-3)
    assert moves["high" if sense == "low" else "low", "long"] > 1


@pytest.mark.parametrize("args", [(0.0, 0.1, float("nan"), 1.2), (0.0, float("inf"), 0.0, 1.2),
                                  (0.0, 0.1, 0.0, 0.0), (0.0, 0.1, 0.2, 1.2), (None, 0.1, 0.0, 1.2),
                                  ("0", 0.1, 0.0, 1.2)])
def test_impossible_levels(args):
    with pytest.raises(load_filter.FilterError):
        load_filter.excursion(*args)


@pytest.mark.parametrize("rise, fall", [(None, 520), (520, float("nan")), (0, 520), (True, 520)])
def test_impossible_edges(rise, fall):
    with pytest.raises(load_filter.FilterError):
        load_filter.lesser(rise, fall)


# LOG

def test_typ_log_gives_every_figure():
    figures = load_filter.read_log(TYP_LOG)
    assert set(figures) == set(load_filter.FIGURES)
    assert load_filter.lesser(figures["tdelta_rise_ps"], figures["tdelta_fall_ps"]) == 528.9545
    moves = load_filter.excursions(figures)
    assert load_filter.blocked_pct(moves) == pytest.approx(0.3389, abs=1e-4)
    assert load_filter.passed_pct(moves) == pytest.approx(100.9847, abs=1e-4)


@pytest.mark.parametrize("log, says", [
    (re.sub(r"(?m)^low_long_min_v .*\n", "", TYP_LOG), "no value for low_long_min_v"),
    (re.sub(r"(?m)^high_long_max_v .*$",
            " meas tran high_long_max_v max v(strobe) from=22n to=31.9n failed!", TYP_LOG),
     "measurement high_long_max_v failed"),
    (with_values(low_short_min_v="failed"), "low_short_min_v failed"),
    (with_values(tdelta_fall_ps="5,2883290000e+02"), "no value for tdelta_fall_ps"),
    (with_values(high_short_max_v="nan"), "no value for high_short_max_v"),
    (with_values(high_short_max_v="inf"), "no value for high_short_max_v"),
    (TYP_LOG + "vdd_v = 1.2\n", "vdd_v printed twice"),
    (with_values(vdd_v=0), "VDD 0.0 is not positive"),
    (with_values(tdelta_rise_ps=-529.5), "not a positive"),
    (with_values(high_long_ps=600.0), "high long pulse is 600.0 ps wide"),
    (with_values(low_short_ps=476.06 * 500 / 528.9545), "low short pulse"),
    (with_values(low_short_rest_v=0.6), "0.600 V before the low short pulse"),
    (with_values(high_long_end_v=1.1), "1.100 V at the end of the high long pulse"),
    (with_values(high_short_max_v=-0.01), "below the lowest"),
    ("", "no value for vdd_v"),
])
def test_missing_failed_or_garbled_measure(log, says):
    with pytest.raises(load_filter.FilterError, match=re.escape(says)):
        load_filter.excursions(load_filter.read_log(log))


# POST COMMAND

def test_main_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert load_filter.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


def test_main_without_run_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_filter.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "missing" in captured.err


@pytest.mark.parametrize("log", [
    TYP_LOG.replace("-1.181611e-02", "-1.18x611e-02"),
    TYP_LOG.replace("6.3474600000e+02", "failed"),
    "\x00\x01garbage\n"])
def test_main_on_a_failed_or_garbled_log(tmp_path, monkeypatch, capsys, log):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_filter.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("filter: ")


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(TYP_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load_filter.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:3] == ["tdelta_ps = 528.9545", "blocked_pct = 0.3389", "passed_pct = 100.9847"]
    assert all(line.startswith("* ") and "=" not in line for line in out[3:])
    found = spice.parse("\n".join(out), ["tdelta_ps", "blocked_pct", "passed_pct"])
    assert all(math.isfinite(value) for value in found.values())


def test_module_exits_non_zero_without_signoff_dir(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "cureg.study.filter"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# TYP RUN

def test_tdelta_agrees_with_the_tdelta_bench():
    figures = load_filter.read_log(TYP_LOG)
    tdelta = load_filter.lesser(figures["tdelta_rise_ps"], figures["tdelta_fall_ps"])
    assert tdelta == pytest.approx(TDELTA_BENCH_TYP_PS, rel=0.03)


def typ_moves():
    return load_filter.excursions(load_filter.read_log(TYP_LOG))


def test_typ_run_blocks_short_pulses():
    assert load_filter.blocks(load_filter.blocked_pct(typ_moves()))


def test_typ_run_passes_long_pulses():
    assert load_filter.passes(load_filter.passed_pct(typ_moves()))
