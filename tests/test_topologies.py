import pytest

from cureg import netlist, spice
from cureg.rules import Rules
from cureg.study import topologies

HEADER = [".subckt cureg_tdly_1 A Y VDD VSS", "*.PININFO A:I Y:O VDD:B VSS:B"]


def cell(tmp_path, lines):
    path = tmp_path / "cell.sp"
    path.write_text("\n".join(HEADER + lines + [".ends"]) + "\n")
    return netlist.read(path, Rules().devices)


def committed():
    return netlist.read(topologies.CELL, Rules().devices)


# GATE AREA ON A

def test_gate_area_sums_the_devices_on_a(tmp_path):
    subckt = cell(tmp_path, topologies.inverter(1, (0.30, 0.13), (0.38, 0.13))
                  + topologies.inverter(2, (0.51, 0.57), (1.14, 0.57)))
    assert topologies.gate_area(subckt) == pytest.approx(0.68 * 0.13)
    assert topologies.gate_area(subckt, "n1") == pytest.approx(1.65 * 0.57)


def test_no_gate_on_a_fails(tmp_path):
    subckt = cell(tmp_path, topologies.inverter(2, (0.51, 0.57), (1.14, 0.57)))
    with pytest.raises(topologies.TopologyError, match="no device gate on A"):
        topologies.gate_area(subckt)


def test_first_stage_within_a_fifth_of_the_long_one(tmp_path):
    lines = topologies.candidates()["four long stages"]
    long_stages = topologies.gate_area(topologies.schematic(lines, tmp_path, "four long stages"))
    assert long_stages == pytest.approx(0.76)
    assert topologies.gate_area(committed()) <= long_stages / 5


# KIT'S WEAKEST STAGE

def test_committed_cell_is_nowhere_weaker():
    assert topologies.weaker(committed()) == []


@pytest.mark.parametrize("n, p, flagged", [
    ((0.42, 0.50), (1.00, 0.50), []),
    ((0.41, 0.50), (1.00, 0.50), ["MN1"]),
    ((0.42, 0.50), (0.99, 0.50), ["MP1"]),
    ((0.42, 0.51), (1.00, 0.51), ["MP1", "MN1"]),
    ((0.11, 0.13), (0.26, 0.13), []),
    ((0.10, 0.13), (0.26, 0.13), ["MN1"]),
    ((0.48, 0.57), (1.14, 0.57), []),
    ((0.47, 0.57), (1.13, 0.57), ["MP1", "MN1"]),
])
def test_just_past_the_weakest_stage(tmp_path, n, p, flagged):
    assert topologies.weaker(cell(tmp_path, topologies.inverter(1, n, p))) == flagged


# WORKERS

def test_workers_default_to_the_cores_allowed():
    assert topologies.workers_for() >= 1
    assert topologies.workers_for(3) == 3


@pytest.mark.parametrize("workers", [0, -2, True, "3", 1.5])
def test_impossible_worker_count(workers):
    with pytest.raises(topologies.TopologyError):
        topologies.workers_for(workers)


# DRIVE

@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_committed_cell_drives_no_less_than_the_kit(tmp_path, corner):
    subckt = committed()
    currents = topologies.drive(subckt, corner, tmp_path)
    assert set(currents) == {"kit_n", "kit_p"} | {d.name for d in subckt.devices}
    assert topologies.weaker_in_drive(currents, subckt) == []


def test_narrow_short_nmos_drives_less_than_its_w_over_l_says(tmp_path):
    # 0.15/0.13 passes on W/L and still gives less current than the kit's 0.42/0.50
    subckt = cell(tmp_path, topologies.inverter(1, (0.15, 0.13), (0.38, 0.13)))
    currents = topologies.drive(subckt, "typ", tmp_path / "run")
    assert topologies.weaker(subckt) == []
    assert topologies.weaker_in_drive(currents, subckt) == ["MN1"]


@pytest.mark.parametrize("mn1, flagged", [(95.9, []), (95.7, ["MN1"])])
def test_just_past_the_kits_drive(tmp_path, mn1, flagged):
    subckt = cell(tmp_path, topologies.inverter(1, (0.30, 0.13), (0.38, 0.13)))
    currents = {"kit_n": 95.8, "kit_p": 57.4, "MN1": mn1, "MP1": 80.9}
    assert topologies.weaker_in_drive(currents, subckt) == flagged


@pytest.mark.parametrize("mp1, kit_p, flagged", [(57.3, 57.4, ["MP1"]), (57.4, 57.3, [])])
def test_unequal_drives_in_both_orders(tmp_path, mp1, kit_p, flagged):
    subckt = cell(tmp_path, topologies.inverter(1, (0.30, 0.13), (0.38, 0.13)))
    currents = {"kit_n": 95.8, "kit_p": kit_p, "MN1": 117.1, "MP1": mp1}
    assert topologies.weaker_in_drive(currents, subckt) == flagged


@pytest.mark.parametrize("change, says", [
    ({"MP1": None}, "no drive for MP1"),
    ({"kit_n": None}, "no drive for kit_n"),
    ({"MN1": 0.0}, "not a current"),
    ({"MN1": -117.1}, "not a current"),
    ({"kit_p": float("nan")}, "not a current"),
])
def test_missing_or_impossible_drive(tmp_path, change, says):
    subckt = cell(tmp_path, topologies.inverter(1, (0.30, 0.13), (0.38, 0.13)))
    currents = {"kit_n": 95.8, "kit_p": 57.4, "MN1": 117.1, "MP1": 80.9}
    for name, value in change.items():
        if value is None:
            del currents[name]
        else:
            currents[name] = value
    with pytest.raises(topologies.TopologyError, match=says):
        topologies.weaker_in_drive(currents, subckt)


# SECOND SOURCE OF THE DRIVE
# The kit's weakest NMOS discharges 1 pF from VDD with its gate at VDD. Over the first 5% of the
# swing VDS stays near VDD, so C dV / dt gives the DC current within a few percent. With 100 fF the
# device's own junction and overlap charge took it 12% low. A drive read at the wrong terminal or
# at VDS = 0 would miss by far more.

DISCHARGE = """Discharge of 1 pF through the kit's weakest NMOS
VDD vdd 0 {vdd}
XD out vdd 0 0 sg13_lv_nmos w=0.42u l=0.5u
CL out 0 1p
.ic v(out)={vdd}
.tran 0.1p 2n uic
.meas tran fall_s trig at=0 targ v(out) val='0.95*vdd' fall=1
.end
"""


def test_drive_against_a_discharge(tmp_path):
    subckt = cell(tmp_path, topologies.inverter(1, (0.30, 0.13), (0.38, 0.13)))
    currents = topologies.drive(subckt, "typ", tmp_path / "dc")
    vdd = spice.CORNERS["typ"]["vdd"]
    figures = spice.run(spice.compose_text(DISCHARGE, "typ"), tmp_path / "tran", ["fall_s"])
    discharge_ua = 1e-12 * 0.05 * vdd / figures["fall_s"] * 1e6
    assert discharge_ua == pytest.approx(currents["kit_n"], rel=0.05), (discharge_ua, currents["kit_n"])
