import re
import subprocess
import sys

import pytest

from cureg import spice
from cureg.rules import ROOT
from cureg.study import tdelta

LOG = """
Circuit: t-delta of the extracted delay element, loaded as in the TFF
rise_s              =  5.279879e-10 targ=  1.565488e-09 trig=  1.037500e-09
tdelta_rise_ps      =  5.27988e+02
fall_s              =  5.273200e-10 targ=  6.564820e-09 trig=  6.037500e-09
tdelta_fall_ps      =  5.27320e+02
"""


# LESSER EDGE

@pytest.mark.parametrize("rise, fall", [(520, 540), (540, 520)])
def test_lesser_edge_in_both_orders(rise, fall):
    assert tdelta.lesser(rise, fall) == 520


@pytest.mark.parametrize("rise, fall", [(500, 525), (525, 500)])
def test_imbalance_over_the_lesser_edge_in_both_orders(rise, fall):
    assert tdelta.imbalance(rise, fall) == pytest.approx(5.0)


@pytest.mark.parametrize("rise, fall", [(None, 520), (520, None), (0, 520), (520, -3.0),
                                        (float("nan"), 520), (520, float("inf")), ("520", 540)])
def test_missing_or_impossible_edge(rise, fall):
    with pytest.raises(tdelta.TdeltaError):
        tdelta.lesser(rise, fall)


# SPECIFICATION MINIMUM

def test_minimum_from_the_limits_file():
    assert tdelta.minimum() == 400


@pytest.mark.parametrize("rise, fall, meets", [
    (400.5, 450, True), (450, 400.5, True), (399.5, 450, False), (450, 399.5, False)])
def test_just_past_the_minimum_on_each_edge(rise, fall, meets):
    assert tdelta.meets(tdelta.lesser(rise, fall)) is meets
    verdict = tdelta.report(rise, fall)[-1]
    assert verdict.startswith("t-delta meets" if meets else "t-delta is below")


def test_report_names_the_lesser_edge():
    lines = tdelta.report(540, 520)
    assert "from the falling edge" in lines[1]
    assert "3.8 %" in lines[2]


@pytest.mark.parametrize("text", ['[[spec]]\nname = "other"\nmin = 400\n',
                                  '[[spec]]\nname = "tdelta_min"\nmax = 400\n',
                                  '[[spec]\nname = "tdelta_min"\n'])
def test_missing_or_garbled_minimum(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(tdelta.TdeltaError):
        tdelta.minimum(path)


# LOG

def test_log_gives_both_edges():
    assert tdelta.read_log(LOG) == (527.988, 527.32)


@pytest.mark.parametrize("log, says", [
    (LOG.replace("tdelta_fall_ps      =  5.27320e+02\n", ""), "no value for tdelta_fall_ps"),
    (LOG.replace("5.27988e+02", "  failed"), "failed"),
    (LOG.replace("5.27988e+02", "5,27988e+02"), "no value for tdelta_rise_ps"),
    (LOG.replace("5.27988e+02", "nan"), "no value for tdelta_rise_ps"),
    (LOG.replace("5.27320e+02", "0.0"), "not a positive"),
    (LOG.replace("5.27320e+02", "-5.27320e+02"), "not a positive"),
])
def test_missing_failed_or_garbled_measure(log, says):
    with pytest.raises(tdelta.TdeltaError, match=says):
        tdelta.read_log(log)


# POST COMMAND

def test_main_without_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tdelta.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_without_run_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdelta.main() == 1
    assert "missing" in capsys.readouterr().err


def test_main_on_a_garbled_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG.replace("5.27320e+02", "5.2x7e+02"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdelta.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "tdelta_fall_ps" in captured.err


def test_main_prints_the_lesser_edge(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tdelta.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "tdelta_ps = 527.3200"
    assert all(line.startswith("* ") and "=" not in line for line in out[1:])
    assert spice.parse("\n".join(out), ["tdelta_ps"]) == {"tdelta_ps": 527.32}


def test_module_exits_non_zero_without_signoff_dir(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "cureg.study.tdelta"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "SIGNOFF_DIR" in result.stderr


# DELAY AGAINST AN RC ESTIMATE

NODES = ["A", "n1", "n2", "n3", "Y"]
PULLS = {"rise": ["n", "p", "n", "p"], "fall": ["p", "n", "p", "n"]}


def devices(text):
    """Extracted devices, with their terminal nets and their parameters as written."""
    found = []
    for line in text.splitlines():
        match = re.match(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(n|p)mos (.*)$", line)
        if match:
            name, drain, gate, source, bulk, kind, params = match.groups()
            found.append({"name": name, "kind": kind, "params": params,
                          "d": drain, "g": gate, "s": source, "b": bulk})
    return found


def wiring(text, node):
    """Wiring capacitance of a net to all others, in farads."""
    total = 0.0
    for line in text.splitlines():
        if line.startswith("C"):
            _, first, second, value = line.split()
            if node in (first, second):
                total += float(value)
    return total


def load_pin(bench):
    """The C-element pin on the delay element's output, as the bench wires it."""
    nets = next(line.split()[1:-1] for line in bench.splitlines()
                if line.split() and line.split()[-1] == "cureg_celem_1")
    header = next(line for line in spice.extracted("cureg_celem_1").read_text().splitlines()
                  if line.startswith(".subckt cureg_celem_1"))
    pins = header.split()[2:]
    return pins[nets.index("Y")]


def instance(name, device, nets):
    """A device with its own parameters. Nets not given go to its kind's rail."""
    rail = "0" if device["kind"] == "n" else "vdd"
    terminals = [nets.get(device[t], rail) for t in ("d", "g", "s", "b")]
    return f"X{name} {' '.join(terminals)} sg13_lv_{device['kind']}mos {device['params']}"


def one_device_deck(drivers, loads):
    """Each device on its own sources, so the deck holds independent one-device runs."""
    lines = ["Drain current and charges of single devices",
             "VDD vdd 0 {vdd}",
             "VIN in 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)"]

    # drain current at VGS = VDS = VDD
    for k, (node, device) in enumerate(drivers):
        on = "vdd" if device["kind"] == "n" else "0"
        lines.append(instance(f"I{k}", device, {node: f"i{k}", device["g"]: on}))
        lines.append(f"VI{k} {on} i{k} 0" if device["kind"] == "n" else f"VI{k} i{k} 0 0")
        lines.append(f".meas tran id{k} find i(VI{k}) at=0.5n")

    # drain charge, device off
    for k, (node, device) in enumerate(drivers):
        lines.append(instance(f"D{k}", device, {node: f"d{k}"}))
        lines.append(f"VD{k} in d{k} 0")

    # gate charge, drain, source and bulk at the rail
    for k, (_, device) in enumerate(loads):
        lines.append(instance(f"G{k}", device, {device["g"]: f"g{k}"}))
        lines.append(f"VG{k} in g{k} 0")

    for prefix, count in (("d", len(drivers)), ("g", len(loads))):
        for k in range(count):
            source = f"V{prefix.upper()}{k}"
            lines.append(f".meas tran q{prefix}{k}_rise integ i({source}) from=0.5n to=2.9n")
            lines.append(f".meas tran q{prefix}{k}_fall integ i({source}) from=2.9n to=5n")
    lines += [".tran 1p 5n", ".end"]
    return "\n".join(lines) + "\n"


def charge_capacitance(figures, name, vdd):
    rise, fall = figures[f"{name}_rise"], figures[f"{name}_fall"]
    assert rise > 0 > fall, (name, rise, fall)
    return (rise - fall) / 2 / vdd


@pytest.mark.xfail(strict=True, reason="listed miss plan:test:tdelta-rc: the estimate is 0.47 of the "
                   "measured edges, because it leaves out each stage's own gate to drain coupling "
                   "and the slow input edges inside the chain")
def test_tdly_delay_against_rc_estimate(tmp_path):
    """Four stages of 0.69 R C each, R = 0.75 VDD / Idsat of the pulling device and C the stage's
    output net. Catches a factor of two or a swapped edge."""
    if not (ROOT / "build" / "extracted" / "cureg_tdly_1.spice").is_file():
        pytest.fail("build/extracted/cureg_tdly_1.spice is missing; "
                    "run 'signoff extract signoff/cureg.toml cureg_tdly_1'")
    tdly = spice.extracted("cureg_tdly_1").read_text()
    celem = spice.extracted("cureg_celem_1").read_text()
    bench = (ROOT / "benches" / "tdelta.sp").read_text()
    vdd = spice.CORNERS["typ"]["vdd"]

    # drivers and loads of each stage
    own, load = devices(tdly), devices(celem)
    pin = load_pin(bench)
    drivers, loads = [], []
    for before, node in zip(NODES, NODES[1:]):
        pulls = [d for d in own if d["g"] == before and node in (d["d"], d["s"])]
        assert sorted(d["kind"] for d in pulls) == ["n", "p"], (node, pulls)
        drivers += [(node, d) for d in pulls]
        if node == "Y":
            driven = [("Y", d) for d in load if d["g"] == pin]
        else:
            driven = [(node, d) for d in own if d["g"] == node]
        assert sorted(d["kind"] for _, d in driven) == ["n", "p"], (node, driven)
        loads += driven

    # one-device runs
    expect = [f"id{k}" for k in range(len(drivers))]
    expect += [f"qd{k}_{e}" for k in range(len(drivers)) for e in ("rise", "fall")]
    expect += [f"qg{k}_{e}" for k in range(len(loads)) for e in ("rise", "fall")]
    deck = spice.compose_text(one_device_deck(drivers, loads), "typ")
    figures = spice.run(deck, tmp_path / "devices", expect)

    # capacitance of each stage's output
    # The drains of both drivers count as off devices. Couplings to switching nets, the drivers'
    # own gate to drain among them, are taken once without a Miller factor, and input slopes are
    # left out.
    capacitance = {node: wiring(tdly, node) for node in NODES[1:]}
    capacitance["Y"] += wiring(celem, pin)
    for k, (node, _) in enumerate(drivers):
        capacitance[node] += charge_capacitance(figures, f"qd{k}", vdd)
    for k, (node, _) in enumerate(loads):
        capacitance[node] += charge_capacitance(figures, f"qg{k}", vdd)

    # estimate per edge
    resistance = {(node, d["kind"]): 0.75 * vdd / figures[f"id{k}"]
                  for k, (node, d) in enumerate(drivers)}
    estimate = {edge: sum(0.69 * resistance[node, kind] * capacitance[node] * 1e12
                          for node, kind in zip(NODES[1:], kinds))
                for edge, kinds in PULLS.items()}

    # measured on the bench
    deck = spice.compose_text(bench, "typ", includes=[spice.extracted("cureg_tdly_1"),
                                                      spice.extracted("cureg_celem_1")])
    spice.run(deck, tmp_path / "bench", tdelta.EDGES)
    rise, fall = tdelta.read_log((tmp_path / "bench" / "run.log").read_text())
    measured = {"rise": rise, "fall": fall}

    for node in NODES[1:]:
        print(f"{node}: C {capacitance[node] * 1e15:.3f} fF, R pull-down "
              f"{resistance[node, 'n'] / 1e3:.2f} kOhm, pull-up {resistance[node, 'p'] / 1e3:.2f} kOhm")
    for edge in PULLS:
        print(f"{edge}: estimate {estimate[edge]:.1f} ps, measured {measured[edge]:.1f} ps, "
              f"ratio {estimate[edge] / measured[edge]:.3f}")
    for edge in PULLS:
        assert 0.7 < estimate[edge] / measured[edge] < 1.4, (edge, estimate[edge], measured[edge])
