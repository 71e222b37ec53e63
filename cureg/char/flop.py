"""Characterisation of a rising-edge flip-flop on its extracted netlist: CLK to output tables,
setup, hold and CLK pulse widths from pass or fail searches, pin capacitances, leakage and
internal energy at one corner. An output may also follow a side input (ISO) of its own, and a pin
may swing to VDDH."""

import itertools
import json
import os
import resource
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .. import cells, spice
from ..netlist import NetlistError
from ..netlist import read as read_schematic
from ..rules import ROOT, Rules
from . import logic, measure
from .char import CharError, _slew, area, ports, power_pins, signals, supply_volts
from .char import levels as pin_levels
from .liberty import THRESHOLDS
from .measure import TdeltaError, lesser

# INPUT SLEW (ns, 20 to 80%) AND LOAD (pF) INDICES, 3 BY 3
SLEWS = [0.02, 0.15, 0.6]
LOADS = [0.001, 0.006, 0.024]
# A side input's arcs take more slews, because the bit's CTRL fall after ISO bends between the
# three: with these every sampled slew of a 14-point sweep lay within 0.42 of the 5% or 2 ps
# allowance of the interpolated table at typ and slow.
SIDE_SLEWS = [0.02, 0.05, 0.085, 0.15, 0.25, 0.4, 0.6]
POINT = 1                 # slew index of the data edges, the width searches and the specify delays
# Setup and hold are searched at every D slew (the constrained pin's) and CLK slew (the related
# pin's) of this index, and stated as tables over both, variable_1 D's as in the kit's Liberty.
CONSTRAINT_SLEWS = SLEWS
# A hold search takes D arriving at the stated setup of each of these slews, the middles between
# the table's points read as a timing tool reads it and the points, and states the latest
# boundary, since the hold that a write needs moves with the arriving edge's slew and with the
# room that an interpolated setup leaves. They are searched in this order, the one that most
# often needs the latest hold first.
ARRIVE_SLEWS = (0.375, 0.085, 0.02, 0.15, 0.6)

STEP_PS = 20              # largest time step of the searches, which read only final levels
ARC_STEP_PS = 5           # and of the arc runs, whose output slews a 20 ps step overstates by 8 ps
SETTLE_TDELTA = 6         # an output is judged this many t-delta after the last input change
PHASE_TDELTA = 6          # each clock phase of the arc runs, unless the ff table gives phase_tdelta
RESOLUTION_TDELTA = 0.01  # a search stops when its bracket is this narrow
RANGES = {                # search brackets in t-delta, the passing end last
    "setup": (-1.0, 4.0),
    "hold": (-4.0, 3.0),
    "width": (0.5, 5.0),
}
MARGIN = 0.1              # a constraint is stated this share of its own size (a setup: of its
                          # table's least) past the last pass, at least RESOLUTION_TDELTA of t-delta
LEVEL = 0.1               # share of VDD: an output within this of its rail holds that value
REST_NS = 0.2             # and stays there over the last REST_NS of the run
START_NS = 0.5            # quiet lead before the first edge
FF_KEYS = ("clocked_on", "next_state", "slice_prefix", "phase_tdelta")


class FlopError(Exception):
    pass


# THE CELL

def flop_spec(name):
    """The cell table's entry of a flip-flop with the pins and supplies of its schematic."""
    try:
        entry = cells.find(name, "char")
    except cells.CellError as error:
        raise FlopError(str(error)) from None
    if "ff" not in entry:
        raise FlopError(f"{entry['name']} has no ff table in the cell table")
    try:
        subckt = read_schematic(cells.schematic(entry), Rules().devices, name=entry["name"])
    except NetlistError as error:
        raise FlopError(str(error)) from None
    return describe(entry, subckt)


def describe(entry, subckt):
    """An input that is neither the clock, the data nor a tie is a side input. The arc runs and the
    searches hold it where every output shows the stored bit or its inverse."""
    name = entry["name"]
    ff = entry["ff"]
    unknown = sorted(set(ff) - set(FF_KEYS))
    if unknown:
        raise FlopError(f"{name}: unknown keys {', '.join(unknown)} in its ff table")
    missing = [key for key in FF_KEYS[:2] if key not in ff]
    if missing:
        raise FlopError(f"{name}: its ff table has no {' or '.join(missing)}")
    inputs, outputs = signals(subckt)
    functions = dict(entry.get("outputs", {}))
    if sorted(functions) != sorted(outputs):
        raise FlopError(f"{name}: the cell table gives functions of {' '.join(functions) or 'no output'}, "
                        f"and the schematic's outputs are {' '.join(outputs) or 'none'}")
    clock, data, ties = ff["clocked_on"], ff["next_state"], dict(entry.get("ties", {}))
    for pin in [clock, data, *ties]:
        if pin not in inputs:
            raise FlopError(f"{name}: {pin} is no input of {subckt.path or 'the schematic'}")
    try:
        supplies, hv_pins = power_pins(entry, subckt, inputs + outputs)
    except CharError as error:
        raise FlopError(str(error)) from None
    phase = ff.get("phase_tdelta", PHASE_TDELTA)
    if isinstance(phase, bool) or not isinstance(phase, (int, float)) or phase < PHASE_TDELTA:
        raise FlopError(f"{name}: phase_tdelta {phase!r} is not a number of at least {PHASE_TDELTA}")
    flop = {"name": name, "short": entry["short"], "clock": clock, "data": data, "outputs": functions,
            "ties": ties, "tdelta_nets": list(entry.get("tdelta_nets", [])), "inputs": inputs,
            "supplies": supplies, "hv_pins": hv_pins, "slice_prefix": ff.get("slice_prefix", ""),
            "phase_tdelta": phase}
    flop["side"] = enabled(flop, [p for p in inputs if p not in (clock, data, *ties)])
    side_edges(flop)
    return flop


def value_of(function, state, side=None):
    """An output's value with state stored and the side inputs at side."""
    try:
        return int(logic.evaluate(function, {"IQ": state, "IQN": 1 - state, **(side or {})}))
    except logic.LogicError as error:
        raise FlopError(f"output function: {error}") from None


def enabled(flop, side_pins):
    """The first state of the side inputs in which every output is the stored bit or its inverse."""
    for values in itertools.product((0, 1), repeat=len(side_pins)):
        side = dict(zip(side_pins, values))
        if all(value_of(f, 0, side) != value_of(f, 1, side) for f in flop["outputs"].values()):
            return side
    if not side_pins:
        raise FlopError(f"{flop['name']}: every output must be IQ or IQN")
    raise FlopError(f"{flop['name']}: no state of {', '.join(side_pins)} shows the stored bit on "
                    f"every output")


def side_edges(flop):
    """Each side input leaves its enabled value and returns, with 0 and then 1 stored; the outputs
    that each edge moves, and how. An output edge that follows a side input in two stored states
    is refused, since its table would hold only one of them."""
    side = flop.get("side", {})
    found, seen = [], set()
    for pin, rest in side.items():
        for stored in (0, 1):
            for value in (1 - rest, rest):
                before, after = {**side, pin: 1 - value}, {**side, pin: value}
                moves = {}
                for out, function in flop["outputs"].items():
                    start, end = value_of(function, stored, before), value_of(function, stored, after)
                    if start != end:
                        moves[out] = "rise" if end else "fall"
                        if (out, moves[out], pin) in seen:
                            raise FlopError(f"{flop['name']}: {out} {'rises' if end else 'falls'} after "
                                            f"{pin} in both stored states")
                        seen.add((out, moves[out], pin))
                found.append({"pin": pin, "edge": "rise" if value else "fall", "stored": stored,
                              "moves": moves})
    return found


def levels(flop, vdd, vddh=None):
    """Volts of each supply and the swing of each pin, VDDH for those in hv_pins."""
    view = {"name": flop["name"], "outputs": list(flop["outputs"]), "hv_pins": flop.get("hv_pins", []),
            "inputs": flop.get("inputs") or [flop["clock"], flop["data"], *flop["ties"]],
            "supplies": flop.get("supplies", ["VDD"])}
    try:
        return pin_levels(view, vdd, vddh)
    except CharError as error:
        raise FlopError(str(error)) from None


def corner_levels(flop, corner):
    c = spice.CORNERS[corner]
    return levels(flop, c["vdd"], c["vddh"])


# STIMULUS

def ramp_ns(slew):
    """Full 0 to 100% time of a straight ramp with the given 20 to 80% time."""
    return slew / ((THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"]) / 100)


def half_ramp(*slews):
    """Half the greatest full ramp of the slews (ns): edges of those slews lie at least this far
    apart where each crosses half its swing at its own time."""
    return max(ramp_ns(slew) for slew in slews) / 2


def pwl(start, edges, vdd):
    """PWL text of a pin that rests at start and changes at each (50% time ns, slew ns). Edges may
    overlap: their ramps add, as from a linear driver, so that a pulse narrower than its ramps
    turns back short of the rail and still crosses half its swing at each edge's time, while it
    is wider than half the greater of its two ramps. Edges of one slew may lie closer, in a pulse
    that never reaches half its swing; edges of two slews may not, since their sum would cross
    half its swing away from the edges' times."""
    edges = sorted(edges)
    ramps = []
    for k, (at, slew) in enumerate(edges):
        half = ramp_ns(slew) / 2
        if at - half <= 0.0:
            raise FlopError(f"edge at {at:.4g} ns starts before the run")
        if k and at <= edges[k - 1][0]:
            raise FlopError(f"edge at {at:.4g} ns overlaps the one before it")
        if k and slew != edges[k - 1][1] and at - edges[k - 1][0] < half_ramp(slew, edges[k - 1][1]):
            raise FlopError(f"edge at {at:.4g} ns lies within half the greater ramp of the one before "
                            f"it, of another slew")
        ramps.append((at - half, at + half))
    sign = [1 if (start + k) % 2 == 0 else -1 for k in range(len(ramps))]

    def level(t):
        share = start + sum(s * min(max((t - a) / (b - a), 0.0), 1.0) for s, (a, b) in zip(sign, ramps))
        return share * vdd

    # Corners on a 1 ps grid: ngspice-45 stopped with 'timestep too small' at a corner 0.1 ps off it.
    # A corner within half a picosecond of the one before takes its place.
    points = {round(t, 3): level(t) for t in sorted({0.0, *(t for ramp in ramps for t in ramp)})}
    return "PWL(" + " ".join(f"{t:.3f}n {v:.6g}" for t, v in points.items()) + ")"


def deck(flop, netlist, corner, waves, load, tstop, probes=(), title="transient", step_ps=STEP_PS,
         header=None, loads=None):
    """One instance X0 with its own source on each supply, every output loaded by load (pF) or by
    its own in loads. waves maps each input to (start level, edges); ties and side inputs that it
    leaves out are held. header: model lines in place of the corner's own."""
    level = corner_levels(flop, corner)
    power = supply_volts(flop, level)
    order = ports(netlist, flop["name"])
    lines = [f"{flop['name']} {title}", header or spice.header(corner), f".include {Path(netlist).resolve()}",
             "VSS VSS 0 0"] + [f"{s}0 {s}0 0 {v}" for s, v in power.items()]
    nodes = [f"{port}0" if port in power else port for port in order]
    lines.append(f"X0 {' '.join(nodes)} {flop['name']}")
    for pin, value in {**flop["ties"], **flop.get("side", {})}.items():
        if pin not in waves:
            lines.append(f"V{pin} {pin} 0 {value * level[pin]}")
    for pin, (start, edges) in waves.items():
        lines.append(f"V{pin} {pin} 0 {pwl(start, edges, level[pin])}")
    for pin in flop["outputs"]:
        lines.append(f"C{pin} {pin} 0 {(loads or {}).get(pin, load)}p")
    save = [f"v({p})" for p in waves] + [f"v({p})" for p in flop["outputs"]]
    save += [f"v(x0.{n.lower()})" for n in probes] + [f"i({s}0)" for s in power] + [f"i(V{p})" for p in waves]
    # A stop time on the step grid makes ngspice-45 end with 'timestep too small'.
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step_ps}p {tstop + step_ps * 0.37e-3:.6g}n",
              f"wrdata waves.dat {' '.join(save)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", save


def simulate(folder, text, names, tstop):
    """Waveforms of one run and the processor time that ngspice took (s)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, [])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves = measure.read(Path(folder) / "waves.dat", names)
    if waves["time"][-1] < tstop * 1e-9 * 0.999:
        raise FlopError(f"{folder}: the run stopped at {waves['time'][-1]:.4g} s")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return waves, cpu


# JUDGING

def holds(t, v, value, swing, stop):
    """The output sits within LEVEL of its swing of the value's rail over the last REST_NS before
    stop."""
    inside = (t >= stop - REST_NS * 1e-9) & (t <= stop)
    if not inside.any():
        raise FlopError(f"no samples before {stop:.4g} s")
    rail = value * swing
    return bool(np.max(np.abs(v[inside] - rail)) <= LEVEL * swing)


def captured(waves, flop, value, vdd, stop, vddh=None):
    """Every output shows the stored value at stop, with the side inputs enabled."""
    t = waves["time"]
    level = levels(flop, vdd, vddh)
    side = flop.get("side", {})
    return all(holds(t, waves[f"v({pin})"], value_of(function, value, side), level[pin], stop)
               for pin, function in flop["outputs"].items())


# T-DELTA

def tdelta(flop, netlist, corner, folder, header=None):
    """t-delta inside the cell: the lesser edge from the first to the second of its tdelta_nets,
    each under the slice's prefix, after clean writes of 0 and then 1 (ns). Cells without them
    take None."""
    if not flop["tdelta_nets"]:
        return None, 0.0
    vdd = spice.CORNERS[corner]["vdd"]
    near, far = (flop.get("slice_prefix", "") + net for net in flop["tdelta_nets"])
    phase = 8.0
    slew = SLEWS[POINT]
    clock = [(START_NS + phase * k, slew) for k in (1, 2, 3, 4, 5)]
    data = [(START_NS + phase * 2.5, slew), (START_NS + phase * 4.5, slew)]
    tstop = START_NS + phase * 6
    waves = {flop["clock"]: (0, clock), flop["data"]: (0, data)}
    text, names = deck(flop, netlist, corner, waves, LOADS[POINT], tstop, (near, far), "t-delta",
                       header=header)
    found, cpu = simulate(folder, text, names, tstop)
    t = found["time"]
    a = found[f"v(x0.{near.lower()})"]
    b = found[f"v(x0.{far.lower()})"]
    half = vdd / 2
    delays = []
    for rising in (True, False):
        t_a = measure.crossing(t, a, half, rising, (START_NS + phase) * 1e-9, tstop * 1e-9)
        t_b = measure.crossing(t, b, half, rising, t_a, tstop * 1e-9)
        delays.append((t_b - t_a) * 1e12)
    try:
        return lesser(*delays) / 1e3, cpu
    except TdeltaError as error:
        raise FlopError(f"t-delta inside {flop['name']}: {error}") from None


# ARC RUNS

def arc_plan(flop, tdelta_ns, slew):
    """Clock and data edges of an arc run: write 0, write 1 (outputs move), write 0 (outputs move),
    then a clock cycle with D unchanged (outputs quiet). The edges of side_edges follow at the
    run's slew, each a phase after the last event where outputs move and half a phase where they
    don't, with a write of 1 between those with 0 and those with 1 stored."""
    phase = flop.get("phase_tdelta", PHASE_TDELTA) * tdelta_ns
    at = lambda k: START_NS + phase * k
    clock = [(at(k), slew) for k in range(1, 8)]
    data = [(at(2.5), SLEWS[POINT]), (at(4.5), SLEWS[POINT])]
    events = {"write_rise": at(3), "write_fall": at(5), "clock_fall": [at(2), at(4), at(6)],
              "quiet_rise": at(7), "data_rise": at(2.5), "data_fall": at(4.5), "phase": phase,
              "tstop": at(8)}
    waves = {flop["clock"]: (0, clock), flop["data"]: (0, data)}
    side = flop.get("side", {})
    if not side:
        return waves, events

    # each side edge is judged just before the next edge of the run starts to move
    k, gap, stored, found = 7.0, 1.0, 0, []
    for edge in side_edges(flop):
        if edge["stored"] != stored:
            clock.append((at(k + gap), slew))
            data.append((at(k + gap + 0.5), SLEWS[POINT]))
            k, gap, stored = k + gap + 1.0, 1.0, edge["stored"]
            clock.append((at(k), slew))
        k += gap
        gap = 1.0 if edge["moves"] else 0.5
        waves.setdefault(edge["pin"], (side[edge["pin"]], []))[1].append((at(k), slew))
        found.append(dict(edge, at=at(k), stop=at(k + gap) - ramp_ns(slew) / 2 - 0.05))
    events.update(side=found, tstop=at(k + gap))
    return waves, events


def side_plan(flop, tdelta_ns, slew):
    """Clock and data edges of a run for the side arcs at one more slew: a write of each stored
    level under which a side edge moves an output, each followed by those edges, a phase apart
    at the run's slew. CLK and D keep the searches' slew."""
    phase = flop.get("phase_tdelta", PHASE_TDELTA) * tdelta_ns
    at = lambda k: START_NS + phase * k
    side = flop.get("side", {})
    moving = [edge for edge in side_edges(flop) if edge["moves"]]
    if not moving:
        raise FlopError(f"{flop['name']}: no side edge moves an output")
    groups = sorted({edge["stored"] for edge in moving})
    k = 1.0
    clock, data, found, waves = [(at(k), SLEWS[POINT])], [], [], {}
    for n, stored in enumerate(groups):
        if n:
            clock.append((at(k + 1), SLEWS[POINT]))
            data.append((at(k + 1.5), SLEWS[POINT]))
            k += 2
            clock.append((at(k), SLEWS[POINT]))
        for edge in (e for e in moving if e["stored"] == stored):
            k += 1
            waves.setdefault(edge["pin"], (side[edge["pin"]], []))[1].append((at(k), slew))
            found.append(dict(edge, at=at(k), stop=at(k + 1) - ramp_ns(slew) / 2 - 0.05))
    waves.update({flop["clock"]: (0, clock), flop["data"]: (groups[0], data)})
    return waves, {"side": found, "phase": phase, "tstop": at(k + 1)}


def side_job(flop, netlist, corner, tdelta_ns, slew, k, folder):
    """Delays and slews of the side arcs at one slew of SIDE_SLEWS and one load."""
    waves, events = side_plan(flop, tdelta_ns, slew)
    text, names = deck(flop, netlist, corner, waves, LOADS[k], events["tstop"], step_ps=ARC_STEP_PS)
    found, cpu = simulate(folder, text, names, events["tstop"])
    c = spice.CORNERS[corner]
    level = levels(flop, c["vdd"], c["vddh"])
    out = {"delay": {}, "transition": {}, "energy": {}, "charge": {}}
    for edge in events["side"]:
        measure_side(found, flop, edge, level, slew, LOADS[k], None, out)
    return {"delay": out["delay"], "transition": out["transition"]}, cpu


def _side(job):
    return side_job(*job)


def arc_job(flop, netlist, corner, tdelta_ns, s, k, folder):
    waves, events = arc_plan(flop, tdelta_ns, SLEWS[s])
    text, names = deck(flop, netlist, corner, waves, LOADS[k], events["tstop"], step_ps=ARC_STEP_PS)
    found, cpu = simulate(folder, text, names, events["tstop"])
    c = spice.CORNERS[corner]
    return measure_arcs(found, flop, events, c["vdd"], SLEWS[s], LOADS[k], c["vddh"]), cpu


def measure_arcs(waves, flop, events, vdd, slew, load, vddh=None):
    """Delays, slews and energies of one arc run (ns, pJ), input charges (pC). Energy is drawn
    from every supply, and each pin is measured at the thresholds of its own swing."""
    t = waves["time"]
    level = levels(flop, vdd, vddh)
    power = supply_volts(flop, level)
    clock = waves[f"v({flop['clock']})"]
    half = THRESHOLDS["delay"] / 100 * level[flop["clock"]]
    out = {"delay": {}, "transition": {}, "energy": {}, "charge": {}}
    supply = {s: -waves[f"i({s}0)"] for s in power}
    quiet = (events["quiet_rise"] - events["phase"] / 2, events["quiet_rise"] - ramp_ns(slew) - 0.05)
    leakage_a = {s: measure.integral(t, supply[s], quiet[0] * 1e-9, quiet[1] * 1e-9) / ((quiet[1] - quiet[0]) * 1e-9)
                 for s in power}

    def drawn(start, stop):
        """Energy from every supply, less leakage (J)."""
        return sum(measure.integral(t, supply[s], start, stop) * v - leakage_a[s] * v * (stop - start)
                   for s, v in power.items())

    for name, state in (("write_rise", 1), ("write_fall", 0)):
        at = events[name]
        ramp = ramp_ns(slew)
        start, stop = (at - ramp) * 1e-9, (at + events["phase"] - REST_NS) * 1e-9
        if not captured(waves, flop, state, vdd, stop, vddh):
            raise FlopError(f"the write of {state} at {at:.4g} ns did not reach every output")
        t_in = measure.crossing(t, clock, half, True, start, stop)
        out["energy"][name] = drawn(start, stop) * 1e12
        for pin, function in flop["outputs"].items():
            v = waves[f"v({pin})"]
            rising = value_of(function, state, flop.get("side")) == 1
            t_out = measure.crossing(t, v, THRESHOLDS["delay"] / 100 * level[pin], rising, t_in, stop)
            edge = "rise" if rising else "fall"
            out["delay"][(pin, edge)] = (t_out - t_in) * 1e9
            out["transition"][(pin, edge)] = _slew(t, v, level[pin], rising, t_in, stop)
            if rising:
                out["energy"][name] -= load * level[pin] * level[pin]
    for name, at_list in (("clock_rise", [events["quiet_rise"]]), ("clock_fall", events["clock_fall"])):
        values = []
        for at in at_list:
            start, stop = (at - ramp_ns(slew)) * 1e-9, (at + events["phase"] / 2) * 1e-9
            values.append(drawn(start, stop) * 1e12)
        out["energy"][name] = float(np.mean(values))
    for name in ("data_rise", "data_fall"):
        at = events[name]
        start, stop = (at - ramp_ns(SLEWS[POINT])) * 1e-9, (at + events["phase"] / 2 - 0.05) * 1e-9
        out["energy"][name] = drawn(start, stop) * 1e12
        charge = measure.integral(t, waves[f"i(V{flop['data']})"], start, stop)
        out["charge"][name] = abs(charge) * 1e12
    for edge in events.get("side", []):
        measure_side(waves, flop, edge, level, slew, load, drawn, out)
    for name, at_list in (("clock_rise", [events["write_rise"], events["write_fall"], events["quiet_rise"]]),
                          ("clock_fall", events["clock_fall"])):
        charges = []
        for at in at_list:
            start, stop = (at - ramp_ns(slew)) * 1e-9, (at + ramp_ns(slew) + 0.3) * 1e-9
            charges.append(abs(measure.integral(t, waves[f"i(V{flop['clock']})"], start, stop)) * 1e12)
        out["charge"][name] = float(np.mean(charges))
    out["leakage_w"] = sum(leakage_a[s] * v for s, v in power.items())
    return out


def measure_side(waves, flop, edge, level, slew, load, drawn, out):
    """Delays and slews of the outputs that a side input's edge moves, its energy less the CV2 of
    the loads it charges, and the input's charge, into out under (pin, edge, stored). With drawn
    None only the delays and slews are taken."""
    t = waves["time"]
    pin, stored = edge["pin"], edge["stored"]
    key = (pin, edge["edge"], stored)
    start, stop = (edge["at"] - ramp_ns(slew)) * 1e-9, edge["stop"] * 1e-9
    after = {**flop["side"], pin: 1 if edge["edge"] == "rise" else 0}
    for name, function in flop["outputs"].items():
        value = value_of(function, stored, after)
        if not holds(t, waves[f"v({name})"], value, level[name], stop):
            raise FlopError(f"{name} did not settle at {value} after {pin} {edge['edge']} at "
                            f"{edge['at']:.4g} ns with {stored} stored")
    if drawn is not None:
        out["energy"][key] = drawn(start, stop) * 1e12
    if edge["moves"]:
        rising_in = edge["edge"] == "rise"
        t_in = measure.crossing(t, waves[f"v({pin})"], THRESHOLDS["delay"] / 100 * level[pin], rising_in,
                                start, stop)
        for name, moved in edge["moves"].items():
            # from the start of the input's ramp, since a slow edge can move the output before
            # the input's 50% point
            v = waves[f"v({name})"]
            rising = moved == "rise"
            t_out = measure.crossing(t, v, THRESHOLDS["delay"] / 100 * level[name], rising, start, stop)
            out["delay"][(name, moved, pin)] = (t_out - t_in) * 1e9
            out["transition"][(name, moved, pin)] = _slew(t, v, level[name], rising, start, stop)
            if rising and drawn is not None:
                out["energy"][key] -= load * level[name] * level[name]
    if drawn is not None:
        out["charge"][key] = abs(measure.integral(t, waves[f"i(V{pin})"], start, stop)) * 1e12


# PASS OR FAIL SEARCHES

def trial(flop, kind, edge, offset, tdelta_ns, arrive=None, data_slew=SLEWS[POINT],
          clock_slew=SLEWS[POINT], arrive_slew=None):
    """Input waves and the expected stored value of one search trial, and its judging time (ns).
    setup: D moves to the new value offset before the edge. hold: D moves to the value to capture
    arrive before the edge (default: long before) and leaves it offset after the edge. width: a CLK
    pulse of that width, high or low, with D moved to the new value long before. D's constrained
    edge and CLK take their slews in setup and hold trials, and D's arriving edge in a hold trial
    takes arrive_slew (default: D's); width trials take SLEWS[POINT]."""
    settle = SETTLE_TDELTA * tdelta_ns
    slew = SLEWS[POINT]
    at = lambda k: START_NS + settle * k
    new = 1 if edge == "rise" else 0
    old = 1 - new
    if kind == "setup":
        edge_at = at(3)
        clock = [(at(1), clock_slew), (at(2), clock_slew), (edge_at, clock_slew)]
        data = (old, [(edge_at - offset, data_slew)])
        last = max(edge_at, edge_at - offset)
        expect = new
    elif kind == "hold":
        # the constrained transition is D's own edge after CLK, so a rising one leaves 0 to capture
        capture, leave = (0, 1) if edge == "rise" else (1, 0)
        edge_at = at(3)
        clock = [(at(1), clock_slew), (at(2), clock_slew), (edge_at, clock_slew)]
        arrive_at = at(2.1) if arrive is None else edge_at - arrive
        data = (leave, [(arrive_at, arrive_slew or data_slew), (edge_at + offset, data_slew)])
        last = max(edge_at, edge_at + offset)
        expect = capture
    elif kind == "width":
        # edge: 'rise' is a high pulse from a low clock, 'fall' a low pulse from a high clock
        if edge == "rise":
            clock = [(at(1), slew), (at(2), slew), (at(4), slew), (at(4) + offset, slew)]
            data = (0, [(at(2.5), slew)])
        else:
            clock = [(at(1), slew), (at(3), slew), (at(3) + offset, slew)]
            data = (0, [(at(1.5), slew)])
        last = clock[-1][0]
        expect = 1
    else:
        raise FlopError(f"no search of kind {kind}")
    tstop = last + settle
    return {flop["clock"]: (0, clock), flop["data"]: data}, expect, tstop


def bisect(passes, fail, good, resolution):
    """The narrowest bracket (good, fail) of a pass or fail boundary. An end of the bracket that
    no middle trial has replaced is tried last, so a bracket without a boundary is an error,
    never a value, and an end is run only where the bisection did not pass or fail beside it."""
    ends = good, fail
    while abs(good - fail) > resolution * (1 + 1e-9):   # a bracket of one step, less rounding, is done
        middle = (good + fail) / 2
        if passes(middle):
            good = middle
        else:
            fail = middle
    if good == ends[0] and not passes(good):
        raise FlopError(f"fails at {good:.4g} ns, the passing end")
    if fail == ends[1] and passes(fail):
        raise FlopError(f"passes at {fail:.4g} ns, the failing end")
    return good, fail


def search(job):
    """One constraint's boundary (ns) at D slew and CLK slew, each trial judged on every output at
    its end. A hold search may take D's arrivals, each (ns before the edge, slew of its edge), and
    then finds the latest boundary of them: the first is bisected, and each other is tried at the
    pass found so far and bisected past it where it fails. Its failing end is a D pulse only just
    wider than half the greater of its ramps, which never crosses half its swing at both edges."""
    flop, netlist, corner, kind, edge, tdelta_ns, folder, *rest = job
    data_slew, clock_slew = rest[0] if rest else (SLEWS[POINT], SLEWS[POINT])
    arrivals = [tuple(arrival) for arrival in rest[1]] if len(rest) > 1 else [(None, None)]
    if arrivals[0][0] is not None and kind != "hold":
        raise FlopError(f"a {kind} search takes no arrival of D")
    c = spice.CORNERS[corner]
    resolution = RESOLUTION_TDELTA * tdelta_ns
    low, high = (x * tdelta_ns for x in RANGES[kind])
    cpu = 0.0
    outcome = {}

    def passes(offset, arrival):
        nonlocal cpu
        if (offset, arrival) not in outcome:
            waves, expect, tstop = trial(flop, kind, edge, offset, tdelta_ns, arrival[0], data_slew, clock_slew,
                                         arrival[1])
            text, names = deck(flop, netlist, corner, waves, LOADS[POINT], tstop, title=f"{kind} {edge}")
            found, seconds = simulate(Path(folder) / f"run{len(outcome)}", text, names, tstop)
            cpu += seconds
            outcome[(offset, arrival)] = captured(found, flop, expect, c["vdd"], tstop * 1e-9, c["vddh"])
        return outcome[(offset, arrival)]

    def narrowest(arrival):
        if arrival[0] is None:
            return low
        return max(low, half_ramp(data_slew, arrival[1]) + resolution - arrival[0])

    def later(arrival, fail):
        """The pass of arrival past fail, where it fails: steps that double from the resolution,
        then a bisection of the last, since the arrivals' boundaries lie within a few steps."""
        step = resolution
        while fail + step < high and not passes(fail + step, arrival):
            fail, step = fail + step, 2 * step
        return bisect(lambda offset: passes(offset, arrival), fail, min(fail + step, high), resolution)

    try:
        good, fail = bisect(lambda offset: passes(offset, arrivals[0]), narrowest(arrivals[0]), high, resolution)
        for arrival in arrivals[1:]:
            start = max(good, narrowest(arrival))
            if not passes(start, arrival):
                good, fail = later(arrival, start)
            elif start > good:
                raise FlopError(f"passes at {start:.4g} ns, the failing end")
    except FlopError as error:
        raise FlopError(f"{flop['name']} {corner} {kind} {edge}, D slew {data_slew * 1e3:g} ps, CLK "
                        f"slew {clock_slew * 1e3:g} ps: {error}") from None
    return {"kind": kind, "edge": edge, "pass_ns": good, "fail_ns": fail,
            "arrivals": [list(arrival) for arrival in arrivals if arrival[0] is not None],
            "data_slew_ns": data_slew, "clock_slew_ns": clock_slew, "runs": len(outcome), "cpu_s": cpu,
            "outcome": sorted((offset, arrival[1], passed) for (offset, arrival), passed in outcome.items())}


def arrival_edge(edge):
    """The D edge whose setup a hold search of edge starts from: the opposite one, which brings
    the value that this hold keeps. A D pulse that spans only the setup and the hold then still
    writes, which each search alone, with the other edge far away, would not promise, as the hold
    loops drop a pulse shorter than about t-delta."""
    return "fall" if edge == "rise" else "rise"


def search_points(kind):
    """The points (D slew, CLK slew) at which a kind of search runs."""
    if kind == "width":
        return [(SLEWS[POINT], SLEWS[POINT])]
    return [(d, k) for d in CONSTRAINT_SLEWS for k in CONSTRAINT_SLEWS]


def search_job(flop, netlist, corner, tdelta_ns, folder, kind, edge, point, arrivals=None):
    name = f"{kind}_{edge}_{point[0] * 1e3:g}_{point[1] * 1e3:g}"
    return (flop, netlist, corner, kind, edge, tdelta_ns, Path(folder) / name, point,
            *([] if arrivals is None else [arrivals]))


def submit_searches(submit, flop, netlist, corner, tdelta_ns, folder, kinds):
    """Futures of the searches of kinds for both D edges at each of their points, keyed (kind,
    edge, point)."""
    return {(kind, edge, point): submit(search, search_job(flop, netlist, corner, tdelta_ns, folder, kind,
                                                           edge, point))
            for kind in kinds for edge in ("rise", "fall") for point in search_points(kind)}


def setup_at(column, slew):
    """A setup table's column at one CLK slew, {D slew: ns}, read at slew as a timing tool reads
    it, along straight lines between its points."""
    points = sorted(column)
    if not points[0] <= slew <= points[-1]:
        raise FlopError(f"D slew {slew:g} ns lies outside the setup table's {points[0]:g} to {points[-1]:g} ns")
    return float(np.interp(slew, points, [column[point] for point in points]))


def submit_holds(submit, flop, netlist, corner, tdelta_ns, folder, setups):
    """Futures of the hold searches, keyed (kind, edge, point), each submitted as soon as every
    setup of the other edge is found. A hold takes D arriving at that edge's stated setup at every
    slew of ARRIVE_SLEWS and its own CLK slew. setups: the setup futures, keyed as those."""
    keys = {future: key for key, future in setups.items()}
    found, holds = {}, {}
    for future in as_completed(keys):
        _, edge, point = keys[future]
        found.setdefault(edge, {})[point] = future.result()["pass_ns"]
        if len(found[edge]) < len(search_points("setup")):
            continue
        table = stated_setups(found[edge], tdelta_ns)
        hold = arrival_edge(edge)   # the hold whose value these setups bring
        for data, clock in search_points("hold"):
            column = {d: value for (d, k), value in table.items() if k == clock}
            arrivals = tuple((setup_at(column, slew), slew) for slew in ARRIVE_SLEWS)
            holds[("hold", hold, (data, clock))] = submit(search, search_job(flop, netlist, corner, tdelta_ns, folder,
                                                                             "hold", hold, (data, clock), arrivals))
    return {key: holds[key] for key in sorted(holds, key=lambda key: (key[1] != "rise", key[2]))}


def stated(pass_ns, tdelta_ns):
    """A hold or width written to Liberty: past the last pass by MARGIN of its size, so that the
    cell works there with room for another simulator's edges."""
    room = max(MARGIN * abs(pass_ns), RESOLUTION_TDELTA * tdelta_ns)
    return pass_ns + room


def stated_setups(passes, tdelta_ns):
    """A setup table written to Liberty from its last passes, {point: ns}: every entry the same
    room past its pass, MARGIN of the table's least setup. D arriving at any of its setups then
    leaves the same room, so the hold that it needs moves little with its slew, and a hold that
    serves every arriving slew lies close to what each needs."""
    if not passes:
        raise FlopError("no setup to state")
    room = max(MARGIN * min(abs(value) for value in passes.values()), RESOLUTION_TDELTA * tdelta_ns)
    return {point: value + room for point, value in passes.items()}


# LEAKAGE

def state_nets(flop, clock, data, stored):
    """Voltages (share of VDD) of the cell's named storage nets in one static state."""
    master = data if clock == 0 else stored
    nets = {}
    for prefix, value in (("M", master), ("S", stored)):
        hold = 1 - value if prefix == "M" else value
        nets.update({f"{prefix}Hold": hold, f"d{prefix}Hold": hold, f"{prefix}Setup": 1 - hold,
                     f"{prefix}Fdbk": 1 - hold})
    nets["SData"] = 1 - master
    return nets


LEAK_NS = 4.0      # each leakage state is held this long from its .ic point
LEAK_TAIL_NS = 1.0  # and its supply current averaged over the end


def leakage_states(flop):
    """Every state of CLK, D, the side inputs and the stored bit: (clock, data, side, stored)."""
    side_pins = list(flop.get("side", {}))
    return [(c, d, dict(zip(side_pins, values)), q) for c in (0, 1) for d in (0, 1)
            for values in itertools.product((0, 1), repeat=len(side_pins)) for q in (0, 1)]


def leakage_job(flop, netlist, corner):
    """Every leakage state, one instance each, started by .ic on the slice's storage nets and left
    to settle. An operating point with .nodeset alone falls back to one stored value of the
    latches."""
    vdd = spice.CORNERS[corner]["vdd"]
    level = corner_levels(flop, corner)
    power = supply_volts(flop, level)
    order = ports(netlist, flop["name"])
    prefix = flop.get("slice_prefix", "")
    lines = [f"{flop['name']} leakage", spice.header(corner), f".include {Path(netlist).resolve()}",
             "VSS VSS 0 0"]
    states = leakage_states(flop)
    names = []
    for k, (c, d, side, q) in enumerate(states):
        own = {flop["clock"]: c, flop["data"]: d, **side, **flop["ties"]}
        nodes = [f"{port}_{k}" if port in own or port in flop["outputs"] or port in power else port
                 for port in order]
        lines.append(f"X{k} {' '.join(nodes)} {flop['name']}")
        lines += [f"{s}_{k} {s}_{k} 0 {v}" for s, v in power.items()]
        for pin, value in own.items():
            lines.append(f"V{pin}_{k} {pin}_{k} 0 {value * level[pin]}")
        sets = [f"v(x{k}.{prefix}{net.lower()})={value * vdd}"
                for net, value in state_nets(flop, c, d, q).items()]
        lines.append(".ic " + " ".join(sets))
        names += [f"i({s}_{k})" for s in power] + [f"v({pin}_{k})" for pin in flop["outputs"]]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.1n {LEAK_NS + 0.0137}n",
              f"wrdata waves.dat {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", states, names


def leakage(flop, netlist, corner, folder):
    """Leakage power of every state from every supply (nW), with its Liberty condition."""
    level = corner_levels(flop, corner)
    power = supply_volts(flop, level)
    text, states, names = leakage_job(flop, netlist, corner)
    waves, cpu = simulate(folder, text, names, LEAK_NS)
    t = waves["time"]
    start, stop = (LEAK_NS - LEAK_TAIL_NS) * 1e-9, LEAK_NS * 1e-9
    result = []
    for k, (c, d, side, q) in enumerate(states):
        for pin, function in flop["outputs"].items():
            value = value_of(function, q, side)
            if not holds(t, waves[f"v({pin}_{k})"], value, level[pin], stop):
                held = "".join(f", {p} {v}" for p, v in side.items())
                raise FlopError(f"leakage state {k} (CLK {c}, D {d}{held}, stored {q}): {pin} does not "
                                f"hold {value}")
        watts = sum(-measure.integral(t, waves[f"i({s}_{k})"], start, stop) / (stop - start) * v
                    for s, v in power.items())
        when = "&".join([flop["clock"] if c else f"!{flop['clock']}",
                         flop["data"] if d else f"!{flop['data']}",
                         *(p if v else f"!{p}" for p, v in side.items()),
                         _stored_pin(flop, q)])
        result.append((when, watts * 1e9))
    return result, cpu


def _stored_pin(flop, q):
    pin = next(p for p, f in flop["outputs"].items() if f == "IQ")
    return pin if q else f"!{pin}"


# ONE CORNER

def workers_count(workers=None):
    return workers or len(os.sched_getaffinity(0)) or 1


def _arc(job):
    return arc_job(*job)


def characterise(name, corner, out=None, workers=None, netlist=None):
    """netlist: another netlist of the cell in place of the extracted one."""
    flop = flop_spec(name)
    netlist = Path(netlist) if netlist else spice.extracted(flop["name"])
    order = ports(netlist, flop["name"])
    for pin in [flop["clock"], flop["data"], *flop["outputs"], *flop["ties"], *flop["side"],
                *flop["supplies"], "VSS"]:
        if pin not in order:
            raise FlopError(f"{netlist}: {flop['name']} has no port {pin}")
    out = Path(out) if out else ROOT / "build" / "char" / corner / flop["name"]
    started = time.monotonic()
    vdd = spice.CORNERS[corner]["vdd"]

    tdelta_ns, cpu = tdelta(flop, netlist, corner, out / "tdelta")
    if tdelta_ns is None:
        raise FlopError(f"{flop['name']} names no tdelta_nets")
    runs = 1

    arc_jobs = [(flop, netlist, corner, tdelta_ns, s, k, out / f"arc_{s}_{k}")
                for s in range(len(SLEWS)) for k in range(len(LOADS))]
    extra = [slew for slew in SIDE_SLEWS if slew not in SLEWS] if flop["side"] else []
    side_jobs = [(flop, netlist, corner, tdelta_ns, slew, k, out / f"side_{slew * 1e3:g}_{k}")
                 for slew in extra for k in range(len(LOADS))]
    with ProcessPoolExecutor(max_workers=workers_count(workers)) as pool:
        pending = submit_searches(pool.submit, flop, netlist, corner, tdelta_ns, out, ("setup", "width"))
        pending_arcs = [pool.submit(_arc, job) for job in arc_jobs]
        pending_sides = [pool.submit(_side, job) for job in side_jobs]
        setups = {key: future for key, future in pending.items() if key[0] == "setup"}
        pending |= submit_holds(pool.submit, flop, netlist, corner, tdelta_ns, out, setups)
        arcs = [f.result() for f in pending_arcs]
        sides = [f.result() for f in pending_sides]
        found = [future.result() for future in pending.values()]
    leak, seconds = leakage(flop, netlist, corner, out / "leakage")
    cpu += seconds + sum(c for _, c in arcs + sides) + sum(f["cpu_s"] for f in found)
    runs += len(arcs) + len(sides) + sum(f["runs"] for f in found) + 1

    grid = {(s, k): arcs[s * len(LOADS) + k][0] for s in range(len(SLEWS)) for k in range(len(LOADS))}
    side_grid = {(job[4], job[5]): measured for job, (measured, _) in zip(side_jobs, sides)}
    side_grid |= {(SLEWS[s], k): grid[(s, k)] for s in range(len(SLEWS)) for k in range(len(LOADS))}
    point = lambda f: (f["data_slew_ns"], f["clock_slew_ns"])
    constraints = {(f["kind"], f["edge"], point(f)): stated(f["pass_ns"], tdelta_ns) for f in found
                   if f["kind"] != "setup"}
    for edge in ("rise", "fall"):
        passes = {point(f): f["pass_ns"] for f in found if f["kind"] == "setup" and f["edge"] == edge}
        constraints |= {("setup", edge, at): value for at, value in stated_setups(passes, tdelta_ns).items()}
    result = assemble(flop, corner, grid, constraints, leak, vdd, side_grid)
    result.update(tdelta_ns=tdelta_ns, searches=found, cpu_s=round(cpu, 1), runs=runs,
                  wall_s=round(time.monotonic() - started, 1))
    out.mkdir(parents=True, exist_ok=True)
    (out / "result.json").write_text(json.dumps(result, indent=1, default=str) + "\n")
    return result


# ASSEMBLY

def _grid(grid, part, key):
    return {"index_1": SLEWS, "index_2": LOADS,
            "values": [[grid[(s, k)][part][key] for k in range(len(LOADS))] for s in range(len(SLEWS))]}


def _constraint(constraints, kind, edge):
    """A setup or hold table over CONSTRAINT_SLEWS, D's slew the first index and CLK's the second,
    from constraints {(kind, edge, (D slew, CLK slew)): ns}."""
    return {"index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS,
            "values": [[constraints[(kind, edge, (d, k))] for k in CONSTRAINT_SLEWS] for d in CONSTRAINT_SLEWS]}


def _mean_over(grid, part, key):
    return float(np.mean([grid[(s, k)][part][key] for s in range(len(SLEWS)) for k in range(len(LOADS))]))


def assemble(flop, corner, grid, constraints, leak, vdd, side_grid=None):
    """Liberty contents of one flip-flop. A write's energy, less leakage and the CV2 of the loads it
    charges, is carried by the IQ output that the ff group names first; the other outputs carry
    none of it, so that a tool that adds every output's energy counts the write once. A side
    input's edge is carried in the same way by the first output that it moves."""
    clock, data = flop["clock"], flop["data"]
    side = flop.get("side", {})
    level = levels(flop, vdd, spice.CORNERS[corner]["vddh"])
    power_pin = lambda pin: "VDDH" if pin in flop.get("hv_pins", []) else "VDD"
    first = next(p for p, f in flop["outputs"].items() if f == "IQ")
    pins = []
    cap = lambda key, pin: _mean_over(grid, "charge", key) / level[pin]
    point = [grid[(s, POINT)] for s in range(len(SLEWS))]
    pins.append({
        "name": clock, "direction": "input", "clock": True,
        "capacitance": (cap("clock_rise", clock) + cap("clock_fall", clock)) / 2,
        "rise_capacitance": cap("clock_rise", clock), "fall_capacitance": cap("clock_fall", clock),
        "max_transition": SLEWS[-1], "related_power_pin": power_pin(clock),
        "timing": [{"related_pin": clock, "timing_type": "min_pulse_width",
                    "rise_constraint": constraints[("width", "rise", (SLEWS[POINT], SLEWS[POINT]))],
                    "fall_constraint": constraints[("width", "fall", (SLEWS[POINT], SLEWS[POINT]))]}],
        "internal_power": [{"rise_power": {"index_1": SLEWS, "values": [p["energy"]["clock_rise"] for p in point]},
                            "fall_power": {"index_1": SLEWS, "values": [p["energy"]["clock_fall"] for p in point]}}],
    })

    pins.append({
        "name": data, "direction": "input", "nextstate_type": "data",
        "capacitance": (cap("data_rise", data) + cap("data_fall", data)) / 2,
        "rise_capacitance": cap("data_rise", data), "fall_capacitance": cap("data_fall", data),
        "max_transition": SLEWS[-1], "related_power_pin": power_pin(data),
        "timing": [{"related_pin": clock, "timing_type": kind,
                    "rise_constraint": _constraint(constraints, name, "rise"),
                    "fall_constraint": _constraint(constraints, name, "fall")}
                   for name, kind in (("setup", "setup_rising"), ("hold", "hold_rising"))],
        # D moves at one slew in every run, so its energy is a single figure, the mean of the runs
        "internal_power": [{"rise_power": {"values": _mean_over(grid, "energy", "data_rise")},
                            "fall_power": {"values": _mean_over(grid, "energy", "data_fall")}}],
    })
    edges = side_edges(flop)
    for pin in side:
        pins.append(_side_pin(grid, pin, [e for e in edges if e["pin"] == pin], level[pin], power_pin(pin)))

    for pin, function in flop["outputs"].items():
        entry = {"name": pin, "direction": "output", "function": function, "max_capacitance": LOADS[-1],
                 "related_power_pin": power_pin(pin),
                 "timing": [{"related_pin": clock, "timing_type": "rising_edge", "timing_sense": "non_unate",
                             "cell_rise": _grid(grid, "delay", (pin, "rise")),
                             "rise_transition": _grid(grid, "transition", (pin, "rise")),
                             "cell_fall": _grid(grid, "delay", (pin, "fall")),
                             "fall_transition": _grid(grid, "transition", (pin, "fall"))}],
                 "internal_power": []}
        if pin == first:
            rise_event, fall_event = ("write_rise", "write_fall") if value_of(function, 1, side) else \
                ("write_fall", "write_rise")
            entry["internal_power"].append({"related_pin": clock,
                                            "rise_power": _grid(grid, "energy", rise_event),
                                            "fall_power": _grid(grid, "energy", fall_event)})
        for related in side:
            _side_arc(grid, entry, related, [e for e in edges if e["pin"] == related], side_grid)
        pins.append(entry)
    leakage_mean = float(np.mean([v for _, v in leak]))
    return {"name": flop["name"], "corner": corner, "area": area(flop), "leakage": leak,
            "leakage_mean": leakage_mean, "pins": pins, "slews": SLEWS, "loads": LOADS,
            "ff": {"clocked_on": clock, "next_state": data}, "vdd": vdd,
            "temp": spice.CORNERS[corner]["temp"], "supplies": list(flop.get("supplies", ["VDD"])),
            "side": dict(side)}


def _side_pin(grid, pin, edges, swing, power_pin):
    """A side input: its capacitance over every edge of the runs, and its own energy over the edges
    that leave every output still, at the middle load."""
    def mean(part, edge, chosen, loads):
        keys = [(pin, edge, e["stored"]) for e in chosen if e["edge"] == edge]
        return float(np.mean([grid[(s, k)][part][key] for key in keys for s in range(len(SLEWS)) for k in loads]))

    every = range(len(LOADS))
    rise, fall = (mean("charge", edge, edges, every) / swing for edge in ("rise", "fall"))
    entry = {"name": pin, "direction": "input", "capacitance": (rise + fall) / 2, "rise_capacitance": rise,
             "fall_capacitance": fall, "max_transition": SLEWS[-1], "related_power_pin": power_pin}
    still = [e for e in edges if not e["moves"]]
    if {e["edge"] for e in still} == {"rise", "fall"}:
        energy = lambda edge: [float(np.mean([grid[(s, POINT)]["energy"][(pin, edge, e["stored"])]
                                              for e in still if e["edge"] == edge])) for s in range(len(SLEWS))]
        entry["internal_power"] = [{"rise_power": {"index_1": SLEWS, "values": energy("rise")},
                                    "fall_power": {"index_1": SLEWS, "values": energy("fall")}}]
    return entry


def _side_grid(side_grid, part, key):
    """A side arc's table over SIDE_SLEWS and LOADS, from side_grid {(slew, load index): run}."""
    missing = [slew for slew in SIDE_SLEWS for k in range(len(LOADS)) if (slew, k) not in side_grid]
    if missing:
        raise FlopError(f"no side run at slew {missing[0]} ns")
    return {"index_1": SIDE_SLEWS, "index_2": LOADS,
            "values": [[side_grid[(slew, k)][part][key] for k in range(len(LOADS))] for slew in SIDE_SLEWS]}


def _side_arc(grid, entry, related, edges, side_grid=None):
    """The combinational arc from a side input to the output of entry, and the energy of its edges
    where this output is the first that they move. side_grid: the arc's runs at every slew of
    SIDE_SLEWS, else its tables take the arc runs' slews."""
    name = entry["name"]
    moving = [e for e in edges if name in e["moves"]]
    if not moving:
        return
    arcs = [logic.Arc(related, e["edge"], {}, int(e["moves"][name] == "fall"), int(e["moves"][name] == "rise"),
                      "combinational") for e in moving]
    timing = {"related_pin": related, "timing_type": "combinational", "timing_sense": logic.sense(arcs)}
    power = {"related_pin": related}
    for e in moving:
        moved = e["moves"][name]
        table = (lambda part, key: _side_grid(side_grid, part, key)) if side_grid else \
            (lambda part, key: _grid(grid, part, key))
        timing[f"cell_{moved}"] = table("delay", (name, moved, related))
        timing[f"{moved}_transition"] = table("transition", (name, moved, related))
        if next(iter(e["moves"])) == name:
            power[f"{moved}_power"] = _grid(grid, "energy", (related, e["edge"], e["stored"]))
    entry["timing"].append(timing)
    if "rise_power" in power and "fall_power" in power:
        entry["internal_power"].append(power)
