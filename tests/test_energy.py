import re

import pytest

from cureg import spice
from cureg.study import energy

CELLS = ["cureg_tff_1", "sg13g2_dfrbp_1"]
RATIO = (0.7, 1.4)      # zero-activity energy over the clock nets' sum of C VDD^2


def netlist_text(cell):
    return spice.extracted(cell).read_text()


def copy(tmp_path, cell, text=None):
    path = tmp_path / f"{cell}.spice"
    path.write_text(netlist_text(cell) if text is None else text)
    return path


# ACTIVITY PATTERN

@pytest.mark.parametrize("activity, moves", [
    (0.0, []), (0.1, [4, 14]), (0.2, [2, 7, 12, 17]),
    (0.4, [1, 3, 6, 8, 11, 13, 16, 18]), (0.5, [0, 2, 4, 6, 8, 10, 12, 14, 16, 18])])
def test_pattern_spreads_the_changes(activity, moves):
    assert energy.pattern(activity) == moves


@pytest.mark.parametrize("activity", [0.03, 0.55, -0.1, float("nan"), None, True, "0.1"])
def test_pattern_refuses_an_activity_it_cannot_hold(activity):
    with pytest.raises(energy.EnergyError):
        energy.pattern(activity)


def test_data_levels_at_each_edge():
    levels, moves = energy.data_levels(0.1)
    assert moves == {6, 16}
    assert levels[:7] == [0] * 7 and levels[7:17] == [1] * 10 and levels[17:] == [0] * 5


def test_energy_deck_breakpoints_lie_on_the_step_grid():
    extracted = energy.extracted_cell("cureg_tff_1")
    deck, _ = energy.energy_deck("cureg_tff_1", extracted, "typ", 0.4)
    pwl = re.search(r"(?m)^VD d 0 PWL\((.*)\)$", deck).group(1).split()[::2]
    pulse = re.search(r"(?m)^VCLK clk 0 PULSE\(0 \{vdd\} (.*)\)$", deck).group(1).split()
    stop = re.search(r"(?m)^tran 20p (\S+)n$", deck).group(1)
    times = [float(t.rstrip("n")) * 1000 for t in pwl + [stop]]
    times += [float(t[:-1]) * (1000 if t.endswith("n") else 1) for t in pulse]
    assert len(pwl) == 17
    assert all(abs(t / 20 - round(t / 20)) < 1e-6 for t in times)


def test_instance_nets_follow_the_netlist_ports():
    extracted = energy.extracted_cell("sg13g2_dfrbp_1")
    lines = energy.fixture("sg13g2_dfrbp_1", extracted, "typ", "title")
    assert "X0 q q_n clk d held vdd vss sg13g2_dfrbp_1" in lines
    assert "VHELD held 0 {vdd}" in lines
    assert {"CQ q 0 5f", "CQ_N q_n 0 5f"} <= set(lines)


# ENERGY AND LEAKAGE FROM A RUN'S FIGURES

def cycle_figures(levels, vdd=1.2, charge=-1e-13):
    return {"supply_c": charge} | {f"q{j}_v": level * vdd for j, level in enumerate(levels)}


def test_energy_from_the_supply_charge():
    levels = [0, 0, 1, 1]
    assert energy.energy_from(cycle_figures(levels), levels, 1.2, cycles=4) == pytest.approx(30.0)


@pytest.mark.parametrize("change, says", [
    ({"q2_v": 0.13}, "Q is 0.130 V at the end of cycle 2"),
    ({"q1_v": 1.07}, "Q is 1.070 V at the end of cycle 1"),
    ({"supply_c": 1e-15}, "took in"),
    ({"supply_c": None}, "no supply_c"),
    ({"q3_v": float("nan")}, "not finite"),
])
def test_energy_refuses_a_lost_state_or_garbled_figure(change, says):
    levels = [0, 0, 1, 1]
    figures = cycle_figures(levels) | change
    with pytest.raises(energy.EnergyError, match=re.escape(says)):
        energy.energy_from(figures, levels, 1.2, cycles=4)


def test_leakage_from_the_supply_current():
    assert energy.leakage_from({"supply_a": -2e-9, "q_v": 1.2}, 1, 1.2) == pytest.approx(2.4)


@pytest.mark.parametrize("figures, says", [
    ({"supply_a": -2e-9, "q_v": 1.07}, "Q settled at 1.070 V, not 1.2 V"),
    ({"supply_a": 2e-9, "q_v": 1.2}, "takes in"),
    ({"q_v": 1.2}, "no supply_a"),
    ({"supply_a": "-2e-9", "q_v": 1.2}, "is not a number"),
])
def test_leakage_refuses_a_lost_state_or_garbled_figure(figures, says):
    with pytest.raises(energy.EnergyError, match=re.escape(says)):
        energy.leakage_from(figures, 1, 1.2)


# CLOCK NET TABLE

@pytest.mark.parametrize("rise, fall", [(1e-15, -1e-15), (1.2e-15, -0.8e-15)])
def test_capacitance_is_charge_over_swing(rise, fall):
    figures = {"c0_rise": rise, "c0_fall": fall}
    assert energy.capacitance(figures, 0, 1.2) == pytest.approx(1e-15 / 1.2)


@pytest.mark.parametrize("rise, fall", [(-1e-15, 1e-15), (1e-15, 1e-15), (None, -1e-15)])
def test_capacitance_refuses_charge_that_does_not_swing(rise, fall):
    with pytest.raises(energy.EnergyError):
        energy.capacitance({"c0_rise": rise, "c0_fall": fall}, 0, 1.2)


def test_table_sums_wiring_gates_and_diffusion(tmp_path):
    text = """* two inverters
.subckt pair A Y VDD VSS
XP1 m A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 m A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 Y m VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 Y m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C1 m VSS 1f
C2 m Y 0.5f
C3 A VDD 2e-15
.ends
"""
    path = tmp_path / "pair.spice"
    path.write_text(text)
    extracted = energy.read(path, "pair")
    jobs = energy.device_jobs(extracted, ["m", "Y"])
    assert [(net, device.name, on) for net, device, on in jobs] == [
        ("m", "XP1", ["drain"]), ("m", "XN1", ["drain"]), ("m", "XP2", ["gate"]),
        ("m", "XN2", ["gate"]), ("Y", "XP2", ["drain"]), ("Y", "XN2", ["drain"])]
    charges = [1e-16, 2e-16, 3e-16, 4e-16, 5e-16, 6e-16]
    table = energy.clock_table(extracted, ["m", "Y"], jobs, charges)
    assert table["m"] == pytest.approx({"wiring": 1.5e-15, "gate": 7e-16, "diffusion": 3e-16,
                                        "total": 2.5e-15})
    # a capacitor between two of the nets counts on each
    assert table["Y"] == pytest.approx({"wiring": 5e-16, "gate": 0.0, "diffusion": 1.1e-15,
                                        "total": 1.6e-15})


def test_device_deck_holds_each_device_off_the_net_at_its_rail():
    extracted = energy.extracted_cell("cureg_tff_1")
    jobs = energy.device_jobs(extracted, ["cn"])
    deck = energy.device_deck(jobs)
    inverter = [k for k, (_, device, _) in enumerate(jobs) if device.gate == "CLK"]
    assert len(inverter) == 4      # two PMOS and two NMOS fingers
    for k in inverter:
        line = next(line for line in deck.splitlines() if line.startswith(f"XD{k} "))
        device = jobs[k][1]
        rail = "0" if device.kind == "n" else "vdd"
        on_net = [f"s{k}" if getattr(device, name) == "cn" else rail
                  for name in ("drain", "gate", "source")]
        assert on_net.count(f"s{k}") == 1 and on_net[1] == rail
        assert line.split()[1:5] == on_net + [rail]


# CLOCK NETS OF THE KIT'S FLIP-FLOP

def test_dfrbp_clock_nets_are_its_clock_inverter_outputs():
    extracted = energy.extracted_cell("sg13g2_dfrbp_1")
    driven = energy.inverters(extracted, "VDD", "VSS")
    assert driven["clkneg"] == "CLK" and driven["clkpos"] == "clkneg"
    assert energy.CELLS["sg13g2_dfrbp_1"].clock_nets == ("clkneg", "clkpos")


def test_tff_clock_nets_are_its_clock_inverter_outputs():
    driven = energy.inverters(energy.extracted_cell("cureg_tff_1"), "VDD", "VSS")
    assert driven["cn"] == "CLK" and driven["cp"] == "cn"


def test_state_levels_follow_the_inverters():
    levels = energy.state_levels("cureg_tff_1", energy.extracted_cell("cureg_tff_1"), 1, 0)
    assert levels["cn"] == 1 and levels["cp"] == 0
    assert [levels[f"xmdly_n{k}"] for k in (1, 2, 3)] == [1, 0, 1]      # MHold = 0
    assert levels["Q"] == 1 and levels["QN"] == 0 and levels["QF"] == 1


@pytest.mark.parametrize("moved, says", [("dmhold", "both to"), ("mhold", "at both levels")])
def test_state_table_that_contradicts_the_netlist_fails(monkeypatch, moved, says):
    entry = energy.CELLS["cureg_tff_1"]
    against = tuple(net for net in entry.against_q if net != moved or moved == "mhold")
    wrong = energy.Cell(entry.roles, entry.clock_nets, entry.with_q + (moved,), against,
                        entry.inverted)
    monkeypatch.setitem(energy.CELLS, "cureg_tff_1", wrong)
    with pytest.raises(energy.EnergyError, match=says):
        energy.state_levels("cureg_tff_1", energy.extracted_cell("cureg_tff_1"), 1, 0)


def test_continued_lines_read_as_one(tmp_path):
    text = netlist_text("cureg_tff_1")
    folded = re.sub(r"(?m)^(X0 \S+ \S+ \S+ \S+ \S+) ", r"\1\n+ ", text, count=1)
    assert folded != text
    path = copy(tmp_path, "cureg_tff_1", folded)
    devices = energy.read(path, "cureg_tff_1").devices
    assert len(devices) == len(re.findall(r"(?m)^X", text)) == 75
    assert devices[0].params == energy.read(copy(tmp_path, "plain", text),
                                            "cureg_tff_1").devices[0].params


# NETLISTS THAT CAN'T BE USED

@pytest.mark.parametrize("change, says", [
    (lambda text: re.sub(r"(?m)^(X\S+ \S+) \S+", r"\1", text, count=1), "can't read"),
    (lambda text: re.sub(r"(?m)^(C\S+ \S+ \S+ \d\.\d)", r"\1x", text, count=1), "is not a capacitance"),
    (lambda text: text.replace("pre_layout=0", "pre_layout", 1), "parameters"),
    (lambda text: re.sub(r"(?m)^\.ends.*$", "", text), "has no .ends"),
    (lambda text: text.replace(".subckt cureg_tff_1", ".subckt cureg_other"), "no .subckt"),
    (lambda text: text + text, "a second .subckt"),
    (lambda text: re.sub(r"(?m)^X.*\n", "", text), "no MOS devices"),
    (lambda text: text.replace("sg13_lv_nmos", "nokit_nmos", 1), "can't read"),
    (lambda text: text.replace(" QF VDD VSS", " VDD VSS", 1), "pin table"),
    (lambda text: re.sub(r"\bcn\b", "cx", text), "no net cn"),
    (lambda text: re.sub(r"\bmhold\b", "mh", text), "no net mhold"),
])
def test_garbled_netlist_fails(tmp_path, change, says):
    path = copy(tmp_path, "cureg_tff_1", change(netlist_text("cureg_tff_1")))
    with pytest.raises(energy.EnergyError, match=re.escape(says)):
        energy.extracted_cell("cureg_tff_1", path)


@pytest.mark.parametrize("call", [
    lambda path: energy.energy_per_cycle("cureg_tff_1", "typ", 0.0, path, 1),
    lambda path: energy.leakage("cureg_tff_1", "typ", path, 1),
    lambda path: energy.clock_net_energy("cureg_tff_1", "typ", path, 1),
])
def test_missing_netlist_fails(tmp_path, call):
    with pytest.raises(energy.EnergyError, match="no such netlist"):
        call(tmp_path / "missing.spice")


def test_net_not_in_the_netlist_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="no net clkb in cureg_tff_1"):
        energy.clock_net_energy("cureg_tff_1", "typ", workers=1, folder=tmp_path,
                                nets=["cn", "clkb"])
    assert not any(tmp_path.iterdir())


def test_cell_without_a_pin_table_fails():
    with pytest.raises(energy.EnergyError, match="no pin table for nokit_dff"):
        energy.extracted_cell("nokit_dff")


@pytest.mark.parametrize("workers", [0, -1, True, 1.5])
def test_no_workers_fails(tmp_path, workers):
    with pytest.raises(energy.EnergyError, match="workers"):
        energy.run_all([("deck", tmp_path / "run", [])], workers)
    with pytest.raises(energy.EnergyError, match="workers"):
        energy.clock_net_energy("cureg_tff_1", "typ", workers=workers, folder=tmp_path)
    assert not any(tmp_path.iterdir())


def test_failed_run_fails(tmp_path):
    deck = spice.compose_text("A deck ngspice can't read\nXbad 1 2 nokit_device\n.end\n", "typ")
    with pytest.raises(energy.EnergyError, match="ngspice exited"):
        energy.run_all([(deck, tmp_path / "bad", ["x"])], 1)


# NGSPICE RUNS AT TYP

@pytest.mark.parametrize("cell", CELLS)
def test_leakage_holds_each_state(cell, tmp_path):
    states = energy.leakage_states(cell, "typ", workers=2, folder=tmp_path)
    assert list(states) == energy.STATES
    assert all(0.05 < value < 50 for value in states.values())


@pytest.mark.parametrize("cell", CELLS)
def test_zero_activity_energy_against_clock_nets(cell, tmp_path):
    """A cycle charges each clock net once, so E0 is about the sum of C VDD^2 over them, plus
    short-circuit current, the inner nodes of the clocked stacks and the second half of each
    swing across a capacitor between the two clock nets. The bounds catch a factor of two."""
    hand, table = energy.clock_net_energy(cell, "typ", workers=2, folder=tmp_path)
    assert list(table) == list(energy.CELLS[cell].clock_nets)
    # Zero activity repeats every cycle, so four measured cycles stand for twenty.
    measured = energy.energy_per_cycle(cell, "typ", 0.0, workers=1, folder=tmp_path, cycles=4)
    ratio = measured / hand
    print(f"{cell}: E0 {measured:.2f} fJ, sum of C VDD^2 {hand:.2f} fJ, ratio {ratio:.3f}")
    assert RATIO[0] <= ratio <= RATIO[1]
