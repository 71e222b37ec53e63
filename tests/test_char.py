import itertools
import re

import numpy as np
import pytest

from cureg import cells, netlist, spice
from cureg.char import char, liberty, logic, measure
from cureg.char.char import REST_NS, SETTLE, WINDOW_NS
from cureg.rules import ROOT, Rules
from opensta import reads_cleanly

CELEM = char.cell_spec("celem")


# LOGIC

def test_celem_arcs():
    arcs = logic.arcs(CELEM)
    enable = [a for a in arcs if a.kind == "three_state_enable"]
    disable = [a for a in arcs if a.kind == "three_state_disable"]
    assert len(enable) == 4 and len(disable) == 4
    assert not [a for a in arcs if a.kind == "combinational"]
    assert logic.sense(enable) == "non_unate"     # A rising enables Y when B is high, falling when low
    rise_a = next(a for a in enable if a.related == "A" and a.edge == "rise")
    assert rise_a.side == {"B": 1} and rise_a.output_edge == "fall"


def test_combinational_arcs():
    nand = {"name": "nand", "inputs": ["A", "B"], "function": "!(A&B)"}
    arcs = logic.arcs(nand)
    assert {(a.related, a.edge, tuple(a.side.items())) for a in arcs} == {
        ("A", "rise", (("B", 1),)), ("A", "fall", (("B", 1),)),
        ("B", "rise", (("A", 1),)), ("B", "fall", (("A", 1),))}
    assert {a.kind for a in arcs} == {"combinational"}
    assert logic.sense(arcs) == "negative_unate"


def test_garbled_expression():
    with pytest.raises(logic.LogicError):
        logic.evaluate("A & C", {"A": 1, "B": 0})


@pytest.mark.parametrize("near, expect", [({"A": 1, "B": 0}, {"A": 1, "B": 0}),
                                          ({"A": 0, "B": 1}, {"A": 0, "B": 1})])
def test_nearest_driving_state_in_both_orders(near, expect):
    cell = {"name": "or", "inputs": ["A", "B"], "function": "A|B"}
    assert logic.driven_state(cell, 1, near) == expect


# WAVEFORM FILES

def write(tmp_path, text):
    path = tmp_path / "waves.dat"
    path.write_text(text)
    return path


def test_read_waves(tmp_path):
    path = write(tmp_path, " time v(a) v(y0)\n 0 0 1.2\n 1e-9 1.2 0\n")
    waves = measure.read(path, ["v(a)", "v(y0)"])
    assert waves["v(y0)"].tolist() == [1.2, 0.0]


@pytest.mark.parametrize("text, says", [
    (None, "no waveforms"),
    ("", "empty"),
    (" v(a) v(y0)\n 0 0\n", "vector names"),
    (" time v(a) v(y0)\n 0 0 1.2\n 1e-9 1,2 0\n", "could not convert"),
    (" time v(a) v(y0)\n 0 0 1.2\n", "fewer than two"),
    (" time v(a) v(y0)\n 0 0 1.2\n 1e-9 1.2\n", "columns"),
    (" time v(a)\n 0 0\n 1e-9 1.2\n", "no column v\\(y0\\)"),
])
def test_missing_or_garbled_waves(tmp_path, text, says):
    path = tmp_path / "waves.dat" if text is None else write(tmp_path, text)
    with pytest.raises(measure.MeasureError, match=says):
        measure.read(path, ["v(a)", "v(y0)"])


# MEASUREMENT LIMITS

T = np.linspace(0, 20e-9, 20001)


def step(at, rising, vdd=1.2):
    v = np.where(T >= at, vdd if rising else 0.0, 0.0 if rising else vdd)
    return np.convolve(v, np.ones(5) / 5, mode="same")


def test_crossing_inside_and_just_past_the_window():
    v = step(5e-9, True)
    assert measure.crossing(T, v, 0.6, True, 0, 5.01e-9) == pytest.approx(5e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.crossing(T, v, 0.6, True, 0, 4.99e-9)


@pytest.mark.parametrize("where", [1e-9, 3e-9])
def test_settled_finds_the_worst_point_in_either_place(where):
    v = np.zeros_like(T)
    v[np.argmin(np.abs(T - where))] = 0.0601
    v[np.argmin(np.abs(T - (4e-9 - where)))] = 0.0599
    measure.settled(T, v, 0.0, 0.0602, 0, 4e-9, "test")
    with pytest.raises(measure.MeasureError, match="0.0601 V off"):
        measure.settled(T, v, 0.0, 0.06, 0, 4e-9, "test")


def arc_waves(out_at, start_offset=0.0):
    """A falling input at 2 ns and a rising output at out_at, on one instance."""
    y = step(out_at, True) + start_offset * (T < 2e-9)
    return {"time": T, "v(A)": step(2e-9, False), "v(Y0)": y, "i(VDD0)": np.zeros_like(T)}


ARC = next(a for a in logic.arcs(CELEM) if a.related == "A" and a.edge == "fall"
           and a.kind == "three_state_enable")


def test_arc_inside_the_delay_window():
    at = WINDOW_NS - REST_NS - 0.05
    delay, _, _ = char.measure_arc(arc_waves((2 + at) * 1e-9), CELEM, ARC, 0, 1.2, 2.0, 2.0, 0.001, 0.0)
    assert delay == pytest.approx(at, abs=1e-3)


def test_arc_not_at_rest_at_the_end_of_the_window():
    with pytest.raises(measure.MeasureError, match="end of the window"):
        char.measure_arc(arc_waves((2 + WINDOW_NS - REST_NS + 0.05) * 1e-9), CELEM, ARC, 0, 1.2,
                         2.0, 2.0, 0.001, 0.0)


def test_arc_just_past_the_delay_window():
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        char.measure_arc(arc_waves((2 + WINDOW_NS + 0.01) * 1e-9), CELEM, ARC, 0, 1.2, 2.0, 2.0,
                         0.001, 0.0)


@pytest.mark.parametrize("offset, fails", [(SETTLE * 1.2 * 0.98, False), (SETTLE * 1.2 * 1.02, True)])
def test_output_settling_before_the_edge(offset, fails):
    waves = arc_waves(3e-9, offset)
    if fails:
        with pytest.raises(measure.MeasureError, match="before the edge"):
            char.measure_arc(waves, CELEM, ARC, 0, 1.2, 2.0, 2.0, 0.001, 0.0)
    else:
        char.measure_arc(waves, CELEM, ARC, 0, 1.2, 2.0, 2.0, 0.001, 0.0)


# DELAY AGAINST AN RC ESTIMATE

IDSAT = """Drain current at VGS = VDS = VDD, one um wide
.param w=1
VD dn 0 {vdd}
VG g 0 {vdd}
VGP gp 0 0
VDP dp 0 0
VSP sp 0 {vdd}
XN dn g 0 0 sg13_lv_nmos w=1u l=0.13u
XP dp gp sp sp sg13_lv_pmos w=1u l=0.13u
.control
op
let idn = -i(VD)
let idp = i(VDP)
print idn
print idp
.endc
.end
"""


def table(lib, marks, slew_index, load_index):
    """A table entry: the text is cut at each mark in turn, and the next values are read."""
    block = lib.read_text()
    for mark in marks:
        block = block[block.index(mark):]
    values = re.search(r'values \((.*?)\);', block, re.S).group(1)
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
    return rows[slew_index][load_index]


def table_value(lib, arc, slew_index, load_index):
    return table(lib, ['related_pin : "A"', f"{arc} (delay_template)"], slew_index, load_index)


def test_celem_delay_against_rc_estimate(tmp_path):
    """Stack of two devices a side, each 0.75 VDD / Idsat, driving the load and Y's own
    capacitance: 0.69 R C. Catches a factor of two or a swapped edge."""
    netlist = spice.extracted("cureg_celem_1").read_text()
    widths = {"n": [], "p": []}
    for line in netlist.splitlines():
        match = re.match(r"^X\S+ .* sg13_lv_(n|p)mos .*\bw=([0-9.]+)u", line)
        if match:
            widths[match.group(1)].append(float(match.group(2)))
    assert len(widths["n"]) == 2 and len(widths["p"]) == 2
    deck = spice.compose_text(IDSAT, "typ")
    current = spice.run(deck, tmp_path, ["idn", "idp"])
    vdd = spice.CORNERS["typ"]["vdd"]
    lib = ROOT / "lib" / "cureg_typ.lib"
    load = char.LOADS[-1] * 1e-12
    own = float(re.search(r"pin \(Y\).*?capacitance : ([0-9.e-]+);", lib.read_text(), re.S).group(1)) * 1e-12
    estimate = {}
    for kind, edge in (("n", "cell_fall"), ("p", "cell_rise")):
        resistance = sum(0.75 * vdd / (current[f"id{kind}"] * w) for w in widths[kind])
        estimate[edge] = 0.69 * resistance * (load + own) * 1e9
    for edge, value in estimate.items():
        table = table_value(lib, edge, 0, len(char.LOADS) - 1)
        assert 0.75 < value / table < 1.25, (edge, value, table)


def power_value(lib, related, edge, slew_index, load_index):
    marks = ["pin (Y)", "internal_power", f'related_pin : "{related}"', f"{edge}_power (energy_template)"]
    return table(lib, marks, slew_index, load_index)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_celem_energy_against_own_capacitance(corner):
    """Raising Y draws its own capacitance times VDD squared from the supply, once the load's
    share is taken off. At the heaviest load a load left in, or a swapped edge, is far off."""
    lib = ROOT / "lib" / f"cureg_{corner}.lib"
    text = lib.read_text()
    own = float(re.search(r"pin \(Y\).*?capacitance : ([0-9.e-]+);", text, re.S).group(1))
    vdd = spice.CORNERS[corner]["vdd"]
    expected = own * vdd * vdd
    rise = power_value(lib, "A", "rise", 0, len(char.LOADS) - 1)
    fall = power_value(lib, "A", "fall", 0, len(char.LOADS) - 1)
    assert 0.7 < rise / expected < 1.4, (rise, expected)
    assert abs(fall) < 0.5 * expected


def disable_value(lib, edge, slew_index, load_index):
    marks = ["timing_type : three_state_disable;", f"{edge} (delay_template)"]
    return table(lib, marks, slew_index, load_index)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_celem_disable_against_pull_rc(corner):
    """A disabled output follows the pull alone: 20 to 80% takes ln 4 R C, and the first tenth
    of the swing ln(10/9) R C, with C the load and Y's own capacitance."""
    lib = ROOT / "lib" / f"cureg_{corner}.lib"
    own = float(re.search(r"pin \(Y\).*?capacitance : ([0-9.e-]+);", lib.read_text(), re.S).group(1))
    rc = 1 / (char.DISABLE_PULL_MS * 1e-3) * (char.LOADS[-1] + own) * 1e-12 * 1e9
    last = len(char.LOADS) - 1
    for edge in ("rise", "fall"):
        slew = disable_value(lib, f"{edge}_transition", 0, last)
        delay = disable_value(lib, f"cell_{edge}", 0, last)
        assert 0.8 < slew / (np.log(4) * rc) < 1.25, (edge, slew, rc)
        assert 0.8 < delay / (np.log(10 / 9) * rc) < 1.25, (edge, delay, rc)


# HV CELLS

LSUP = char.cell_spec("lsup")
ISO = char.cell_spec("iso")
TYP = spice.CORNERS["typ"]


def test_hv_cells_take_their_supplies_from_the_schematic():
    assert LSUP["supplies"] == ["VDD", "VDDH"] and LSUP["hv_pins"] == ["X"]
    assert ISO["supplies"] == ["VDDH"] and ISO["hv_pins"] == ["A", "ISO", "Y"]
    assert CELEM["supplies"] == ["VDD"] and "hv_pins" not in CELEM


def spec_with(short, hv_pins):
    entry = dict(cells.find(short), hv_pins=hv_pins)
    return char.describe(entry, netlist.read(cells.schematic(entry), Rules().devices))


@pytest.mark.parametrize("short, hv_pins, says", [
    ("lsup", ["Z"], "hv_pins names Z, which is no input or output"),
    ("lsup", ["X", "VDDH"], "hv_pins names VDDH, which is no input or output"),
    ("tdly", ["Y"], "no VDDH port"),
    ("iso", ["A", "Y"], "no VDD port, so hv_pins must name ISO too"),
])
def test_hv_pins_that_name_no_signal_port(short, hv_pins, says):
    with pytest.raises(char.CharError, match=says):
        spec_with(short, hv_pins)


def test_hv_cell_needs_vddh():
    with pytest.raises(char.CharError, match="needs the corner's vddh"):
        char.levels(LSUP, 1.2)


def test_levels_of_a_cell_with_two_outputs():
    bit = {"name": "cureg_bit_1", "inputs": ["D", "CLK", "ISO"], "outputs": {"Q": "IQ", "CTRL": "IQ&!ISO"},
           "hv_pins": ["ISO", "CTRL"], "supplies": ["VDD", "VDDH"]}
    assert char.levels(bit, 1.2, 3.3) == {"VDD": 1.2, "VDDH": 3.3, "D": 1.2, "CLK": 1.2, "ISO": 3.3, "Q": 1.2,
                                          "CTRL": 3.3}


def deck_lines(cell, order):
    arc = next(a for a in logic.arcs(cell) if a.edge == "rise")
    inputs, _, end = char.stimulus(cell, arc, char.SLEWS[0], char.levels(cell, TYP["vdd"], TYP["vddh"]))
    return inputs, char.deck(cell, "stand-in.spice", "typ", inputs, [0.001], end + 1.0, order).splitlines()


def test_deck_drives_the_shifter_input_at_vdd_and_supplies_both_rails():
    assert TYP["vdd"] != TYP["vddh"]
    inputs, lines = deck_lines(LSUP, ["A", "X", "VDD", "VDDH", "VSS"])
    assert max(v for _, v in inputs["A"]) == TYP["vdd"]
    assert "X0 A X0 VDD0 VDDH0 VSS cureg_lsup_1" in lines
    assert f"VDD0 VDD0 0 {TYP['vdd']}" in lines and f"VDDH0 VDDH0 0 {TYP['vddh']}" in lines
    assert "i(VDD0) i(VDDH0)" in next(line for line in lines if line.startswith("wrdata"))


def test_deck_drives_the_clamp_inputs_at_vddh_with_no_vdd():
    inputs, lines = deck_lines(ISO, ["A", "ISO", "Y", "VDDH", "VSS"])
    assert max(v for _, v in inputs["A"]) == TYP["vddh"]
    assert all(v in (0, TYP["vddh"]) for _, v in inputs["ISO"])
    assert "X0 A ISO Y0 VDDH0 VSS cureg_isoclamp_1" in lines
    assert not [line for line in lines if line.startswith("VDD0")]


def test_leakage_from_every_supply():
    job, states = char._leakage_job(LSUP, "stand-in.spice", "typ", ["A", "X", "VDD", "VDDH", "VSS"], ROOT)
    assert job[2] == ("op", ["leak0", "leakh0", "leak1", "leakh1"])
    job, states = char._leakage_job(ISO, "stand-in.spice", "typ", ["A", "ISO", "Y", "VDDH", "VSS"], ROOT)
    assert job[2][1] == [f"leakh{k}" for k in range(4)]
    assert f"VA3 A3 0 {TYP['vddh']}" in job[1].splitlines()
    power = {"VDD": 1.2, "VDDH": 3.3}
    found = char._leakage({"leak0": -1e-12, "leakh0": -2e-12}, [{"A": 0}], power)
    assert found[0][0] == "!A" and found[0][1] == pytest.approx((1.2 + 6.6) * 1e-3)


def test_leakage_log_missing_the_vddh_figure():
    job, _ = char._leakage_job(LSUP, "stand-in.spice", "typ", ["A", "X", "VDD", "VDDH", "VSS"], ROOT)
    with pytest.raises(spice.SpiceError, match="no value for leakh1"):
        spice.parse("leak0 = -1e-12\nleakh0 = -1e-12\nleak1 = -1e-12\n", job[2][1])


SHIFT = next(a for a in logic.arcs(LSUP) if a.edge == "rise")


def shifter_waves(vdd, vddh, end_offset=0.0, load_pf=0.0, vdd_charge=0.0):
    """A rising at 2 ns to vdd, X a 2 ns ramp to vddh from 2 ns. VDDH delivers the load's charge and
    VDD vdd_charge, each over 1 ns."""
    a = np.clip((T - 1.9e-9) / 0.2e-9, 0, 1) * vdd
    x = np.clip((T - 2e-9) / 2e-9, 0, 1) * vddh - end_offset * (T > 4e-9)
    pulse = (T > 2.5e-9) & (T <= 3.5e-9)
    return {"time": T, "v(A)": a, "v(X0)": x, "i(VDD0)": -vdd_charge / 1e-9 * pulse,
            "i(VDDH0)": -load_pf * 1e-12 * vddh / 1e-9 * pulse}


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_hv_output_measured_at_its_own_thresholds(corner):
    """From A at half of VDD to X at half of VDDH, 20 to 80% of VDDH for the slew."""
    vdd, vddh = spice.CORNERS[corner]["vdd"], spice.CORNERS[corner]["vddh"]
    waves = shifter_waves(vdd, vddh)
    delay, slew, _ = char.measure_arc(waves, LSUP, SHIFT, 0, vdd, 1.9, 2.1, 0.0, 0.0, vddh)
    assert delay == pytest.approx(1.0, abs=2e-3)
    assert slew == pytest.approx(1.2, abs=2e-3)


@pytest.mark.parametrize("share, fails", [(0.98, False), (1.02, True)])
def test_hv_output_settling_scales_with_vddh(share, fails):
    vdd, vddh = TYP["vdd"], TYP["vddh"]
    waves = shifter_waves(vdd, vddh, end_offset=share * SETTLE * vddh)
    if fails:
        with pytest.raises(measure.MeasureError, match="end of the window"):
            char.measure_arc(waves, LSUP, SHIFT, 0, vdd, 1.9, 2.1, 0.0, 0.0, vddh)
    else:
        char.measure_arc(waves, LSUP, SHIFT, 0, vdd, 1.9, 2.1, 0.0, 0.0, vddh)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_hv_output_energy_takes_the_load_at_vddh(corner):
    """VDDH gives the load exactly C VDDH squared and VDD a small charge q, so the internal energy
    is q VDD. The load taken at VDD, or VDDH left out, is far off."""
    vdd, vddh = spice.CORNERS[corner]["vdd"], spice.CORNERS[corner]["vddh"]
    load_pf, charge = 0.01, 2e-15
    waves = shifter_waves(vdd, vddh, load_pf=load_pf, vdd_charge=charge)
    _, _, energy = char.measure_arc(waves, LSUP, SHIFT, 0, vdd, 1.9, 2.1, load_pf, 0.0, vddh)
    assert energy == pytest.approx(charge * vdd * 1e12, rel=0.01)


def synthetic(cell, monkeypatch):
    """A result of the characteriser with made-up tables."""
    monkeypatch.setattr(char, "area", lambda cell: 10.0)
    arcs = logic.arcs(cell)
    grid = {(s, k): (0.1 + s + k, 0.05 + s + k, 0.01) for s in range(len(char.SLEWS))
            for k in range(len(char.LOADS))}
    tables = {(a.related, a.kind, a.output_edge): grid for a in arcs}
    caps = {(p, e): [0.002] for p in cell["inputs"] for e in ("rise", "fall")}
    states = itertools.product((0, 1), repeat=len(cell["inputs"]))
    leakage = [(char._when(dict(zip(cell["inputs"], v))), 1.0) for v in states]
    return char.assemble(cell, "typ", arcs, tables, {}, caps, leakage, 1.0, None)


def cell_group(text, name):
    start = text.index(f"  cell ({name})")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def power_pins(group):
    related = dict(re.findall(r'pin \((\w+)\) \{\s*direction : \w+;\s*related_power_pin : "(\w+)";', group))
    return re.findall(r"pg_pin \((\w+)\)", group), related


def hv_library(monkeypatch):
    corner = dict(TYP, name="typ")
    return liberty.library("hv", corner, [synthetic(LSUP, monkeypatch), synthetic(ISO, monkeypatch)], "test")


def test_hv_liberty_power_pins(monkeypatch):
    text = hv_library(monkeypatch)
    assert f"voltage_map (VDDH, {TYP['vddh']:g});" in text
    assert power_pins(cell_group(text, "cureg_lsup_1")) == (["VDD", "VDDH", "VSS"], {"A": "VDD", "X": "VDDH"})
    assert power_pins(cell_group(text, "cureg_isoclamp_1")) == (
        ["VDDH", "VSS"], {"A": "VDDH", "ISO": "VDDH", "Y": "VDDH"})


def test_liberty_of_a_result_with_no_supplies_stays_at_vdd(monkeypatch):
    """Results of the flip-flop characteriser carry neither supplies nor related power pins."""
    result = synthetic(char.cell_spec("tdly"), monkeypatch)
    bare = dict(result, pins=[{k: v for k, v in pin.items() if k != "related_power_pin"} for pin in result["pins"]])
    del bare["supplies"]
    corner = dict(TYP, name="typ")
    text = liberty.library("lv", corner, [result], "test")
    assert liberty.library("lv", corner, [bare], "test") == text
    assert power_pins(cell_group(text, "cureg_tdly_1")) == (["VDD", "VSS"], {"A": "VDD", "Y": "VDD"})


def test_hv_liberty_reads_in_opensta_without_warning(monkeypatch, tmp_path):
    lib = tmp_path / "hv.lib"
    lib.write_text(hv_library(monkeypatch))
    reads_cleanly(lib, 2, tmp_path)


# WINDOW INTEGRAL

def test_integral_counts_a_window_between_samples_whole():
    # 3 nW of leakage sampled every 0.08 ns: the 1 ns window from 3 to 4 ns holds samples from 3.04
    # to 3.92 ns only, and the whole window must still count
    t = np.arange(0, 6e-9, 0.08e-9)
    y = np.full_like(t, 3e-9)
    assert measure.integral(t, y, 3e-9, 4e-9) == pytest.approx(3e-18, rel=1e-9)


def test_integral_interpolates_a_ramp_at_both_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.integral(t, y, 0.5, 2.5) == pytest.approx((2.5 ** 2 - 0.5 ** 2) / 2)


def test_integral_stops_at_the_last_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.integral(t, np.ones(4), 2.5, 3.5) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop", [(3.5, 4.0), (-2.0, -1.0), (2.0, 1.0), (1.0, 1.0)])
def test_integral_outside_the_samples_fails(start, stop):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError, match="no samples to integrate"):
        measure.integral(t, t, start, stop)
