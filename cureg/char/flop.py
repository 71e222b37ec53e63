"""Characterisation of a rising-edge flip-flop on its extracted netlist: CLK to output tables,
setup, hold and CLK pulse widths from pass or fail searches, pin capacitances, leakage and
internal energy at one corner."""

import json
import os
import resource
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import cells, spice
from ..rules import ROOT
from ..study.tdelta import TdeltaError, lesser
from . import measure
from .char import _slew, area, ports
from .liberty import THRESHOLDS

# INPUT SLEW (ns, 20 to 80%) AND LOAD (pF) INDICES, 3 BY 3
SLEWS = [0.02, 0.15, 0.6]
LOADS = [0.001, 0.006, 0.024]
POINT = 1                 # slew index of the data edges, the searches and the specify delays

STEP_PS = 20              # largest time step of the searches, which read only final levels
ARC_STEP_PS = 5           # and of the arc runs, whose output slews a 20 ps step overstates by 8 ps
SETTLE_TDELTA = 6         # an output is judged this many t-delta after the last input change
PHASE_TDELTA = 6          # each clock phase of the arc runs
RESOLUTION_TDELTA = 0.01  # a search stops when its bracket is this narrow
RANGES = {                # search brackets in t-delta, the passing end last
    "setup": (-1.0, 4.0),
    "hold": (-4.0, 3.0),
    "width": (0.5, 5.0),
}
MARGIN = 0.1              # a constraint is stated this share of its own size past the last pass,
                          # at least RESOLUTION_TDELTA of t-delta
LEVEL = 0.1               # share of VDD: an output within this of its rail holds that value
REST_NS = 0.2             # and stays there over the last REST_NS of the run
START_NS = 0.5            # quiet lead before the first edge


class FlopError(Exception):
    pass


# THE CELL

def flop_spec(name):
    """The cell table's entry of a flip-flop with its pins."""
    try:
        entry = cells.find(name, "char")
    except cells.CellError as error:
        raise FlopError(str(error)) from None
    if "ff" not in entry:
        raise FlopError(f"{entry['name']} has no ff table in the cell table")
    ff = entry["ff"]
    outputs = dict(entry.get("outputs", {}))
    if not outputs or set(outputs.values()) - {"IQ", "IQN"}:
        raise FlopError(f"{entry['name']}: every output must be IQ or IQN")
    return {"name": entry["name"], "short": entry["short"], "clock": ff["clocked_on"],
            "data": ff["next_state"], "outputs": outputs, "ties": dict(entry.get("ties", {})),
            "tdelta_nets": list(entry.get("tdelta_nets", []))}


def value_of(function, state):
    return state if function == "IQ" else 1 - state


# STIMULUS

def ramp_ns(slew):
    """Full 0 to 100% time of a straight ramp with the given 20 to 80% time."""
    return slew / ((THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"]) / 100)


def pwl(start, edges, vdd):
    """PWL text of a pin that rests at start and changes at each (50% time ns, slew ns)."""
    level = start
    points = [(0.0, level * vdd)]
    for at, slew in sorted(edges):
        half = ramp_ns(slew) / 2
        if at - half <= points[-1][0]:
            raise FlopError(f"edge at {at:.4g} ns overlaps the one before it")
        points.append((at - half, level * vdd))
        level = 1 - level
        points.append((at + half, level * vdd))
    # Corners on a 1 ps grid: ngspice-45 stopped with 'timestep too small' at a corner 0.1 ps off it.
    return "PWL(" + " ".join(f"{t:.3f}n {v:.6g}" for t, v in points) + ")"


def deck(flop, netlist, corner, waves, load, tstop, probes=(), title="transient", step_ps=STEP_PS,
         header=None):
    """One instance X0 with its own VDD source, every output loaded by load (pF). waves maps each
    input to (start level, edges). header: model lines in place of the corner's own."""
    vdd = spice.CORNERS[corner]["vdd"]
    order = ports(netlist, flop["name"])
    lines = [f"{flop['name']} {title}", header or spice.header(corner), f".include {Path(netlist).resolve()}",
             "VSS VSS 0 0", f"VDD0 VDD0 0 {vdd}"]
    nodes = ["VDD0" if port == "VDD" else port for port in order]
    lines.append(f"X0 {' '.join(nodes)} {flop['name']}")
    for pin, level in flop["ties"].items():
        lines.append(f"V{pin} {pin} 0 {level * vdd}")
    for pin, (start, edges) in waves.items():
        lines.append(f"V{pin} {pin} 0 {pwl(start, edges, vdd)}")
    for pin in flop["outputs"]:
        lines.append(f"C{pin} {pin} 0 {load}p")
    save = [f"v({p})" for p in waves] + [f"v({p})" for p in flop["outputs"]]
    save += [f"v(x0.{n.lower()})" for n in probes] + ["i(VDD0)"] + [f"i(V{p})" for p in waves]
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

def holds(t, v, value, vdd, stop):
    """The output sits within LEVEL of VDD of the value's rail over the last REST_NS before stop."""
    inside = (t >= stop - REST_NS * 1e-9) & (t <= stop)
    if not inside.any():
        raise FlopError(f"no samples before {stop:.4g} s")
    rail = value * vdd
    return bool(np.max(np.abs(v[inside] - rail)) <= LEVEL * vdd)


def captured(waves, flop, value, vdd, stop):
    """Every output shows the stored value at stop."""
    t = waves["time"]
    return all(holds(t, waves[f"v({pin})"], value_of(function, value), vdd, stop)
               for pin, function in flop["outputs"].items())


# T-DELTA

def tdelta(flop, netlist, corner, folder, header=None):
    """t-delta inside the cell: the lesser edge from the first to the second of its tdelta_nets,
    after clean writes of 0 and then 1 (ns). Cells without them take None."""
    if not flop["tdelta_nets"]:
        return None, 0.0
    vdd = spice.CORNERS[corner]["vdd"]
    near, far = flop["tdelta_nets"]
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
    then a clock cycle with D unchanged (outputs quiet)."""
    phase = PHASE_TDELTA * tdelta_ns
    at = lambda k: START_NS + phase * k
    clock = [(at(k), slew) for k in range(1, 8)]
    data = [(at(2.5), SLEWS[POINT]), (at(4.5), SLEWS[POINT])]
    events = {"write_rise": at(3), "write_fall": at(5), "clock_fall": [at(2), at(4), at(6)],
              "quiet_rise": at(7), "data_rise": at(2.5), "data_fall": at(4.5), "phase": phase,
              "tstop": at(8)}
    return {flop["clock"]: (0, clock), flop["data"]: (0, data)}, events


def arc_job(flop, netlist, corner, tdelta_ns, s, k, folder):
    waves, events = arc_plan(flop, tdelta_ns, SLEWS[s])
    text, names = deck(flop, netlist, corner, waves, LOADS[k], events["tstop"], step_ps=ARC_STEP_PS)
    found, cpu = simulate(folder, text, names, events["tstop"])
    vdd = spice.CORNERS[corner]["vdd"]
    return measure_arcs(found, flop, events, vdd, SLEWS[s], LOADS[k]), cpu


def measure_arcs(waves, flop, events, vdd, slew, load):
    """Delays, slews and energies of one arc run (ns, pJ), input charges (pC)."""
    t = waves["time"]
    clock = waves[f"v({flop['clock']})"]
    half = THRESHOLDS["delay"] / 100 * vdd
    out = {"delay": {}, "transition": {}, "energy": {}, "charge": {}}
    supply = -waves["i(VDD0)"]
    quiet = (events["quiet_rise"] - events["phase"] / 2, events["quiet_rise"] - ramp_ns(slew) - 0.05)
    leakage_a = measure.integral(t, supply, quiet[0] * 1e-9, quiet[1] * 1e-9) / ((quiet[1] - quiet[0]) * 1e-9)
    for name, state in (("write_rise", 1), ("write_fall", 0)):
        at = events[name]
        ramp = ramp_ns(slew)
        start, stop = (at - ramp) * 1e-9, (at + events["phase"] - REST_NS) * 1e-9
        if not captured(waves, flop, state, vdd, stop):
            raise FlopError(f"the write of {state} at {at:.4g} ns did not reach every output")
        t_in = measure.crossing(t, clock, half, True, start, stop)
        energy = measure.integral(t, supply, start, stop) * vdd - leakage_a * vdd * (stop - start)
        out["energy"][name] = energy * 1e12
        for pin, function in flop["outputs"].items():
            v = waves[f"v({pin})"]
            rising = value_of(function, state) == 1
            t_out = measure.crossing(t, v, half, rising, t_in, stop)
            edge = "rise" if rising else "fall"
            out["delay"][(pin, edge)] = (t_out - t_in) * 1e9
            out["transition"][(pin, edge)] = _slew(t, v, vdd, rising, t_in, stop)
            if rising:
                out["energy"][name] -= load * vdd * vdd
    for name, at_list in (("clock_rise", [events["quiet_rise"]]), ("clock_fall", events["clock_fall"])):
        values = []
        for at in at_list:
            start, stop = (at - ramp_ns(slew)) * 1e-9, (at + events["phase"] / 2) * 1e-9
            values.append((measure.integral(t, supply, start, stop) * vdd
                           - leakage_a * vdd * (stop - start)) * 1e12)
        out["energy"][name] = float(np.mean(values))
    for name in ("data_rise", "data_fall"):
        at = events[name]
        start, stop = (at - ramp_ns(SLEWS[POINT])) * 1e-9, (at + events["phase"] / 2 - 0.05) * 1e-9
        out["energy"][name] = (measure.integral(t, supply, start, stop) * vdd
                               - leakage_a * vdd * (stop - start)) * 1e12
        charge = measure.integral(t, waves[f"i(V{flop['data']})"], start, stop)
        out["charge"][name] = abs(charge) * 1e12
    for name, at_list in (("clock_rise", [events["write_rise"], events["write_fall"], events["quiet_rise"]]),
                          ("clock_fall", events["clock_fall"])):
        charges = []
        for at in at_list:
            start, stop = (at - ramp_ns(slew)) * 1e-9, (at + ramp_ns(slew) + 0.3) * 1e-9
            charges.append(abs(measure.integral(t, waves[f"i(V{flop['clock']})"], start, stop)) * 1e12)
        out["charge"][name] = float(np.mean(charges))
    out["leakage_w"] = leakage_a * vdd
    return out


# PASS OR FAIL SEARCHES

def trial(flop, kind, edge, offset, tdelta_ns):
    """Input waves and the expected stored value of one search trial, and its judging time (ns).
    setup: D moves to the new value offset before the edge. hold: D holds the value to capture and
    leaves it offset after the edge. width: a CLK pulse of that width, high or low, with D moved to
    the new value long before."""
    settle = SETTLE_TDELTA * tdelta_ns
    slew = SLEWS[POINT]
    at = lambda k: START_NS + settle * k
    new = 1 if edge == "rise" else 0
    old = 1 - new
    if kind == "setup":
        edge_at = at(3)
        clock = [(at(1), slew), (at(2), slew), (edge_at, slew)]
        data = (old, [(edge_at - offset, slew)])
        last = max(edge_at, edge_at - offset)
        expect = new
    elif kind == "hold":
        # the constrained transition is D's own edge after CLK, so a rising one leaves 0 to capture
        capture, leave = (0, 1) if edge == "rise" else (1, 0)
        edge_at = at(3)
        clock = [(at(1), slew), (at(2), slew), (edge_at, slew)]
        data = (leave, [(at(2.1), slew), (edge_at + offset, slew)])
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
    """The narrowest bracket (good, fail) of a pass or fail boundary. Both ends are tried first, so a
    bracket without a boundary is an error, never a value."""
    if not passes(good):
        raise FlopError(f"fails at {good:.4g} ns, the passing end")
    if passes(fail):
        raise FlopError(f"passes at {fail:.4g} ns, the failing end")
    while abs(good - fail) > resolution:
        middle = (good + fail) / 2
        if passes(middle):
            good = middle
        else:
            fail = middle
    return good, fail


def search(job):
    """One constraint's boundary (ns), each trial judged on every output at its end."""
    flop, netlist, corner, kind, edge, tdelta_ns, folder = job
    vdd = spice.CORNERS[corner]["vdd"]
    fail, good = (x * tdelta_ns for x in RANGES[kind])
    cpu = 0.0
    outcome = []

    def passes(offset):
        nonlocal cpu
        waves, expect, tstop = trial(flop, kind, edge, offset, tdelta_ns)
        text, names = deck(flop, netlist, corner, waves, LOADS[POINT], tstop, title=f"{kind} {edge}")
        found, seconds = simulate(Path(folder) / f"run{len(outcome)}", text, names, tstop)
        cpu += seconds
        outcome.append((offset, captured(found, flop, expect, vdd, tstop * 1e-9)))
        return outcome[-1][1]

    try:
        good, fail = bisect(passes, fail, good, RESOLUTION_TDELTA * tdelta_ns)
    except FlopError as error:
        raise FlopError(f"{flop['name']} {corner} {kind} {edge}: {error}") from None
    return {"kind": kind, "edge": edge, "pass_ns": good, "fail_ns": fail, "runs": len(outcome),
            "cpu_s": cpu, "outcome": sorted(outcome)}


def stated(pass_ns, tdelta_ns):
    """The constraint written to Liberty: past the last pass by MARGIN of its size, so that the
    cell works there with room for another simulator's edges."""
    room = max(MARGIN * abs(pass_ns), RESOLUTION_TDELTA * tdelta_ns)
    return pass_ns + room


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


def leakage_job(flop, netlist, corner):
    """Every state of CLK, D and the stored bit, one instance each, started by .ic on the storage
    nets and left to settle. An operating point with .nodeset alone falls back to one stored value
    of the latches."""
    vdd = spice.CORNERS[corner]["vdd"]
    order = ports(netlist, flop["name"])
    lines = [f"{flop['name']} leakage", spice.header(corner), f".include {Path(netlist).resolve()}",
             "VSS VSS 0 0"]
    states = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    names = []
    for k, (c, d, q) in enumerate(states):
        own = {flop["clock"]: c, flop["data"]: d, **flop["ties"]}
        nodes = [f"{port}_{k}" if port in own or port in flop["outputs"] or port == "VDD" else port
                 for port in order]
        lines.append(f"X{k} {' '.join(nodes)} {flop['name']}")
        lines.append(f"VDD_{k} VDD_{k} 0 {vdd}")
        for pin, level in own.items():
            lines.append(f"V{pin}_{k} {pin}_{k} 0 {level * vdd}")
        sets = [f"v(x{k}.{net.lower()})={level * vdd}" for net, level in state_nets(flop, c, d, q).items()]
        lines.append(".ic " + " ".join(sets))
        names += [f"i(VDD_{k})"] + [f"v({pin}_{k})" for pin in flop["outputs"]]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.1n {LEAK_NS + 0.0137}n",
              f"wrdata waves.dat {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", states, names


def leakage(flop, netlist, corner, folder):
    """Leakage power of every state (nW), with its Liberty condition."""
    vdd = spice.CORNERS[corner]["vdd"]
    text, states, names = leakage_job(flop, netlist, corner)
    waves, cpu = simulate(folder, text, names, LEAK_NS)
    t = waves["time"]
    start, stop = (LEAK_NS - LEAK_TAIL_NS) * 1e-9, LEAK_NS * 1e-9
    result = []
    for k, (c, d, q) in enumerate(states):
        for pin, function in flop["outputs"].items():
            if not holds(t, waves[f"v({pin}_{k})"], value_of(function, q), vdd, stop):
                raise FlopError(f"leakage state {k} (CLK {c}, D {d}, stored {q}): {pin} does not hold "
                                f"{value_of(function, q)}")
        current = -measure.integral(t, waves[f"i(VDD_{k})"], start, stop) / (stop - start)
        when = "&".join([flop["clock"] if c else f"!{flop['clock']}",
                         flop["data"] if d else f"!{flop['data']}",
                         _stored_pin(flop, q)])
        result.append((when, current * vdd * 1e9))
    return result, cpu


def _stored_pin(flop, q):
    pin = next(p for p, f in flop["outputs"].items() if f == "IQ")
    return pin if q else f"!{pin}"


# ONE CORNER

def workers_count(workers=None):
    return workers or len(os.sched_getaffinity(0)) or 1


def _arc(job):
    return arc_job(*job)


def characterise(name, corner, out=None, workers=None):
    flop = flop_spec(name)
    netlist = spice.extracted(flop["name"])
    order = ports(netlist, flop["name"])
    for pin in [flop["clock"], flop["data"], *flop["outputs"], *flop["ties"], "VDD", "VSS"]:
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
    searches = [(flop, netlist, corner, kind, edge, tdelta_ns, out / f"{kind}_{edge}")
                for kind in ("setup", "hold", "width") for edge in ("rise", "fall")]
    with ProcessPoolExecutor(max_workers=workers_count(workers)) as pool:
        pending_searches = [pool.submit(search, job) for job in searches]
        arcs = list(pool.map(_arc, arc_jobs))
        found = [f.result() for f in pending_searches]
    leak, seconds = leakage(flop, netlist, corner, out / "leakage")
    cpu += seconds + sum(c for _, c in arcs) + sum(f["cpu_s"] for f in found)
    runs += len(arcs) + sum(f["runs"] for f in found) + 1

    grid = {(s, k): arcs[s * len(LOADS) + k][0] for s in range(len(SLEWS)) for k in range(len(LOADS))}
    constraints = {(f["kind"], f["edge"]): stated(f["pass_ns"], tdelta_ns) for f in found}
    result = assemble(flop, corner, grid, constraints, leak, vdd)
    result.update(tdelta_ns=tdelta_ns, searches=found, cpu_s=round(cpu, 1), runs=runs,
                  wall_s=round(time.monotonic() - started, 1))
    out.mkdir(parents=True, exist_ok=True)
    (out / "result.json").write_text(json.dumps(result, indent=1, default=str) + "\n")
    return result


# ASSEMBLY

def _grid(grid, part, key):
    return {"index_1": SLEWS, "index_2": LOADS,
            "values": [[grid[(s, k)][part][key] for k in range(len(LOADS))] for s in range(len(SLEWS))]}


def _mean_over(grid, part, key):
    return float(np.mean([grid[(s, k)][part][key] for s in range(len(SLEWS)) for k in range(len(LOADS))]))


def assemble(flop, corner, grid, constraints, leak, vdd):
    """Liberty contents of one flip-flop. A write's energy, less leakage and the CV2 of the loads it
    charges, is carried by the IQ output that the ff group names first; the other outputs carry
    none of it, so that a tool that adds every output's energy counts the write once."""
    clock, data = flop["clock"], flop["data"]
    first = next(p for p, f in flop["outputs"].items() if f == "IQ")
    pins = []
    cap = lambda key: _mean_over(grid, "charge", key) / vdd
    point = [grid[(s, POINT)] for s in range(len(SLEWS))]
    pins.append({
        "name": clock, "direction": "input", "clock": True,
        "capacitance": (cap("clock_rise") + cap("clock_fall")) / 2,
        "rise_capacitance": cap("clock_rise"), "fall_capacitance": cap("clock_fall"),
        "max_transition": SLEWS[-1],
        "timing": [{"related_pin": clock, "timing_type": "min_pulse_width",
                    "rise_constraint": constraints[("width", "rise")],
                    "fall_constraint": constraints[("width", "fall")]}],
        "internal_power": [{"rise_power": {"index_1": SLEWS, "values": [p["energy"]["clock_rise"] for p in point]},
                            "fall_power": {"index_1": SLEWS, "values": [p["energy"]["clock_fall"] for p in point]}}],
    })

    pins.append({
        "name": data, "direction": "input", "nextstate_type": "data",
        "capacitance": (cap("data_rise") + cap("data_fall")) / 2,
        "rise_capacitance": cap("data_rise"), "fall_capacitance": cap("data_fall"),
        "max_transition": SLEWS[-1],
        "timing": [{"related_pin": clock, "timing_type": kind,
                    "rise_constraint": constraints[(name, "rise")],
                    "fall_constraint": constraints[(name, "fall")]}
                   for name, kind in (("setup", "setup_rising"), ("hold", "hold_rising"))],
        # D moves at one slew in every run, so its energy is a single figure, the mean of the runs
        "internal_power": [{"rise_power": {"values": _mean_over(grid, "energy", "data_rise")},
                            "fall_power": {"values": _mean_over(grid, "energy", "data_fall")}}],
    })
    for pin, function in flop["outputs"].items():
        entry = {"name": pin, "direction": "output", "function": function, "max_capacitance": LOADS[-1],
                 "timing": [{"related_pin": clock, "timing_type": "rising_edge", "timing_sense": "non_unate",
                             "cell_rise": _grid(grid, "delay", (pin, "rise")),
                             "rise_transition": _grid(grid, "transition", (pin, "rise")),
                             "cell_fall": _grid(grid, "delay", (pin, "fall")),
                             "fall_transition": _grid(grid, "transition", (pin, "fall"))}],
                 "internal_power": []}
        rise_event, fall_event = ("write_rise", "write_fall") if function == "IQ" else ("write_fall", "write_rise")
        if pin == first:
            entry["internal_power"].append({"related_pin": clock,
                                            "rise_power": _grid(grid, "energy", rise_event),
                                            "fall_power": _grid(grid, "energy", fall_event)})
        pins.append(entry)
    leakage_mean = float(np.mean([v for _, v in leak]))
    return {"name": flop["name"], "corner": corner, "area": area(flop), "leakage": leak,
            "leakage_mean": leakage_mean, "pins": pins, "slews": SLEWS, "loads": LOADS,
            "ff": {"clocked_on": clock, "next_state": data}, "vdd": vdd,
            "temp": spice.CORNERS[corner]["temp"]}
