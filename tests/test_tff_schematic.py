import math
import numbers

import pytest

from cureg import netlist, spice
from cureg.rules import ROOT, Rules
from cureg.study import tdelta
from cureg.study.topologies import definition

DECK = ROOT / "tests" / "cases" / "tff_schematic.sp"
SCHEMATICS = [ROOT / "cells" / "tdly" / "cureg_tdly_1.sp",
              ROOT / "cells" / "celem" / "cureg_celem_1.sp",
              ROOT / "cells" / "tff" / "cureg_tff_1.sp"]

OUTPUTS = ["q", "qn", "qf"]
MASTER = ["mhold", "dmhold", "msetup", "mfdbk"]
SLAVE = ["shold", "dshold", "ssetup", "sfdbk"]
HIGH_AFTER_ONE = {"q", "qf", "msetup", "mfdbk", "shold", "dshold"}   # after a write of D = 1
BAND = 0.1                                                          # of VDD, about each rail
WINDOWS = {"window_ns": 20, "capture_ns": 6, "lead_ns": 5}          # least t-delta counts
EDGES = ["tdelta_rise_ps", "tdelta_fall_ps"]


def names():
    found = list(WINDOWS) + EDGES
    for data in (1, 0):
        found += [f"{output}_d{data}" for output in OUTPUTS]
        found += [f"{node}_{extreme}_d{data}" for node in MASTER + SLAVE for extreme in ("max", "min")]
    return found


FIGURES = names()


def rail(node, data, vdd):
    return vdd if (node in HIGH_AFTER_ONE) == (data == 1) else 0.0


# JUDGE

def judge(figures, vdd):
    """Every miss of one run, as text. An empty list is a pass."""
    values, misses = {}, []
    for name in FIGURES:
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            misses.append(f"{name} is {value!r}, not a figure")
        else:
            values[name] = float(value)
    if misses:
        return misses

    limit = BAND * vdd
    for data in (1, 0):
        checked = [(f"{output}_d{data}", output) for output in OUTPUTS]
        checked += [(f"{node}_{extreme}_d{data}", node)
                    for node in MASTER + SLAVE for extreme in ("max", "min")]
        for name, node in checked:
            level = rail(node, data, vdd)
            if abs(values[name] - level) > limit:
                misses.append(f"{name} is {values[name]:.3f} V, more than {limit:.3f} V "
                              f"from {level:.2f} V")

    try:
        least_ns = tdelta.lesser(values["tdelta_rise_ps"], values["tdelta_fall_ps"]) / 1000
    except tdelta.TdeltaError as error:
        return misses + [f"t-delta: {error}"]
    for name, count in WINDOWS.items():
        if values[name] < count * least_ns:
            misses.append(f"{name} is {values[name]:g} ns, less than {count} t-delta "
                          f"({count * least_ns:.3f} ns)")
    return misses


def clean(vdd=1.2):
    figures = {"window_ns": 18.0, "capture_ns": 8.0, "lead_ns": 6.0,
               "tdelta_rise_ps": 580.0, "tdelta_fall_ps": 570.0}
    for data in (1, 0):
        for output in OUTPUTS:
            figures[f"{output}_d{data}"] = rail(output, data, vdd)
        for node in MASTER + SLAVE:
            figures[f"{node}_max_d{data}"] = rail(node, data, vdd) + 0.05
            figures[f"{node}_min_d{data}"] = rail(node, data, vdd) - 0.05
    return figures


def test_clean_figures_pass():
    assert judge(clean(), 1.2) == []


@pytest.mark.parametrize("name, value, fails", [
    ("q_d1", 1.079, True), ("q_d1", 1.081, False),               # high output, low side
    ("qn_d1", 0.121, True), ("qn_d1", 0.119, False),             # low output, high side
    ("mhold_min_d0", 1.079, True), ("mhold_min_d0", 1.081, False),
    ("mhold_max_d0", 1.321, True), ("mhold_max_d0", 1.319, False),
    ("shold_max_d0", 0.121, True), ("shold_max_d0", 0.119, False),
    ("shold_min_d0", -0.121, True), ("shold_min_d0", -0.119, False),
    ("sfdbk_min_d1", -0.121, True), ("msetup_min_d1", 1.079, True),
])
def test_just_past_the_band(name, value, fails):
    misses = judge(clean() | {name: value}, 1.2)
    assert bool(misses) is fails
    if fails:
        assert misses[0].startswith(name)


@pytest.mark.parametrize("rise, fall, fails", [
    (901.0, 899.0, False), (899.0, 901.0, False),                # the lesser edge counts
    (901.0, 902.0, True), (902.0, 901.0, True),
])
def test_window_holds_twenty_of_the_lesser_edge(rise, fall, fails):
    misses = judge(clean() | {"tdelta_rise_ps": rise, "tdelta_fall_ps": fall}, 1.2)
    assert misses == (["window_ns is 18 ns, less than 20 t-delta (18.020 ns)"] if fails else [])


@pytest.mark.parametrize("name, value, fails", [
    ("capture_ns", 5.33, True), ("capture_ns", 5.35, False),
    ("lead_ns", 4.44, True), ("lead_ns", 4.46, False),
])
def test_capture_and_lead_in_t_delta(name, value, fails):
    figures = clean() | {"tdelta_rise_ps": 890.0, "tdelta_fall_ps": 890.0, name: value}
    misses = judge(figures, 1.2)
    assert bool(misses) is fails
    if fails:
        assert misses[0].startswith(name)


@pytest.mark.parametrize("value", [None, "1,2", float("nan"), True])
def test_missing_or_garbled_figure_fails(value):
    figures = clean()
    if value is None:
        del figures["qf_d0"]
    else:
        figures["qf_d0"] = value
    assert judge(figures, 1.2) == [f"qf_d0 is {value!r}, not a figure"]


@pytest.mark.parametrize("fall", [0.0, -5.0])
def test_t_delta_that_is_no_delay_fails(fall):
    assert judge(clean() | {"tdelta_fall_ps": fall}, 1.2)[0].startswith("t-delta:")


# SCHEMATIC RUN

def simulatable(schematic, folder):
    # The kit's MOS models are subcircuits, so each M line becomes an X line, with the
    # estimated diffusion of the delay-element topology study.
    devices = Rules().devices
    lines = []
    for number, line in enumerate(schematic.read_text().splitlines(), 1):
        if line.lstrip().lower().startswith("m"):
            device = netlist._device(line.split(), f"{schematic}:{number}", devices)
            line = definition(netlist.Subckt(schematic.stem, [], [device]))[1]
        lines.append(line)
    path = folder / schematic.name
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_tff_schematic_captures_and_holds(corner, tmp_path):
    folder = tmp_path / corner
    folder.mkdir()
    deck = spice.compose(DECK, corner, [simulatable(path, folder) for path in SCHEMATICS])
    figures = spice.run(deck, folder, FIGURES)
    assert judge(figures, spice.CORNERS[corner]["vdd"]) == []
