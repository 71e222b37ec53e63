"""Characterisation of a cell on its extracted netlist: NLDM tables, pin capacitances, leakage
and internal energy at one corner."""

import json
import os
import resource
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import cells, netlist, spice
from ..rules import ROOT, Rules
from . import logic, measure
from .liberty import THRESHOLDS

# INPUT SLEW (ns, 20 to 80%) AND LOAD (pF) INDICES
SLEWS = [0.02, 0.08, 0.25, 0.6, 1.5]
LOADS = [0.0005, 0.002, 0.006, 0.015, 0.04]

STEP_NS = 1.0            # each preset step before the measured edge
PRESET_EDGE_NS = 0.02    # edges of the preset steps
WINDOW_NS = 10.0         # the output must cross 50% within this time after the input ramp ends
SETTLE = 0.05            # share of VDD: output at rest before the edge and at the end of the window
REST_NS = 0.2            # the output is held to SETTLE over the last REST_NS of the window
PULL_MS = 1.0            # conductance that returns a floating output to its rail before an enable
                         # edge, because charge sharing with the stack's inner nodes moves it off
PULL_GAP_NS = 0.1        # the pull lets go this long before the edge
DISABLE_PULL_MS = 0.1    # pull to the other rail on a disabled output, from the input's 50% point on
DISABLE_MOVE = 0.1       # share of VDD that a disabled output moves under that pull, the end of its delay
SAMPLE_PS = 5            # largest time step; at 1 ps the C-element's typ tables moved by at most 0.8 ps
                         # and cost 2.3 times as much

class CharError(Exception):
    pass


def cell_spec(name):
    """The cell table's entry with the inputs and the one output of its schematic."""
    try:
        entry = cells.find(name, "char")
        subckt = netlist.read(cells.schematic(entry), Rules().devices)
    except (cells.CellError, netlist.NetlistError) as error:
        raise CharError(str(error)) from None
    inputs = [p for p in subckt.ports if subckt.directions[p] == "I"]
    outputs = [p for p in subckt.ports if subckt.directions[p] == "O"]
    if not inputs or len(outputs) != 1:
        raise CharError(f"{entry['name']}: the characteriser takes inputs and exactly one output, "
                        f"the schematic has {', '.join(outputs) or 'no output'}")
    spec = {key: entry[key] for key in ("name", "short", "function") if key in entry}
    if "three_state" in entry:
        spec["three_state"] = entry["three_state"]
    return dict(spec, inputs=inputs, output=outputs[0])


def ports(netlist, name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{netlist}: no .subckt {name}")


def area(cell):
    rules = Rules()
    source = ROOT / "cells" / cell["short"] / f"{cell['name']}.layout.json"
    width = json.loads(source.read_text())["width_sites"] * rules.s("site_width")
    return round(width * rules.s("row_height"), 4)


# DECKS

def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6g}n {v}" for t, v in points) + ")"


def _ramp(slew_ns):
    """Full 0 to 100% time of a straight ramp with the given 20 to 80% time."""
    return slew_ns / ((THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"]) / 100)


def stimulus(cell, arc, slew, vdd):
    """PWL of each input: preset steps that leave the output at its start value, then the edge.
    Returns (pwl by pin, edge start ns, edge end ns)."""
    start_state = arc.start()
    start_value = arc.before if arc.before is not None else 1 - arc.after
    steps = []
    if arc.before is None:
        steps.append(logic.driven_state(cell, start_value, start_state))
    steps.append(start_state)
    points = {p: [(0, steps[0][p] * vdd)] for p in cell["inputs"]}
    t = 0.0
    for state in steps[1:]:
        t += STEP_NS
        for p in cell["inputs"]:
            last = points[p][-1][1]
            points[p] += [(t, last), (t + PRESET_EDGE_NS, state[p] * vdd)]
    t += STEP_NS
    ramp = _ramp(slew)
    end_state = arc.end()
    p = arc.related
    last = points[p][-1][1]
    points[p] += [(t, last), (t + ramp, end_state[p] * vdd)]
    return points, t, t + ramp


def deck(cell, netlist, corner, inputs, loads, tstop, order, pull=None, pull_ms=PULL_MS):
    """One input source per pin, one cell with its own VDD source and load per load value.
    pull: (rail volts, from ns, to ns) draws the output towards a rail for a while."""
    c = spice.CORNERS[corner]
    lines = [f"{cell['name']} characterisation",
             spice.header(corner), f".include {Path(netlist).resolve()}", "VSS VSS 0 0"]
    if pull:
        rail, begin, end = pull
        g = pull_ms * 1e-3
        shape = [(0, 0), (begin, 0), (begin + PRESET_EDGE_NS, g), (end - PRESET_EDGE_NS, g), (end, 0)]
        lines.append(f"Vpull pull 0 {_pwl(shape)}")
    for pin, points in inputs.items():
        lines.append(f"V{pin} {pin} 0 {_pwl(points)}")
    save = [f"v({p})" for p in inputs]
    for k, load in enumerate(loads):
        lines += instance(cell, order, k, c["vdd"], [cell["output"]])
        if load is not None:
            lines.append(f"C{k} {cell['output']}{k} 0 {load}p")
        if pull:
            lines.append(f"Bpull{k} {cell['output']}{k} 0 i=v(pull)*(v({cell['output']}{k})-{pull[0]})")
        save += [f"v({cell['output']}{k})", f"i(VDD{k})"]
    save += [f"i(V{p})" for p in inputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {SAMPLE_PS}p {tstop:.6g}n", f"wrdata waves.dat {' '.join(save)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def instance(cell, order, k, vdd, own):
    """Instance k with its own VDD source; the ports in own get nets of their own."""
    nodes = [f"{port}{k}" if port in own or port == "VDD" else port for port in order]
    return [f"X{k} {' '.join(nodes)} {cell['name']}", f"VDD{k} VDD{k} 0 {vdd}"]


# RUNS

def _run(job):
    """One run and the processor time that ngspice took (s)."""
    folder, text, names = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    if isinstance(names, tuple):
        found = spice.run(text, folder, names[1])
    else:
        spice.run(text, folder, [])
        found = measure.read(Path(folder) / "waves.dat", names)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return found, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def run_all(jobs, workers=None):
    """Each job in its own folder, one ngspice thread each, as many workers as cores."""
    workers = workers or os.cpu_count() or 1
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_run, jobs))
    return [r[0] for r in results], sum(r[1] for r in results)


# MEASUREMENTS

def measure_arc(waves, cell, arc, k, vdd, edge_start, edge_end, load_pf, leakage_w):
    """Delay, output slew (ns) and internal energy (pJ) of instance k."""
    t = waves["time"]
    vin = waves[f"v({arc.related})"]
    vout = waves[f"v({cell['output']}{k})"]
    rising_in = arc.edge == "rise"
    rising_out = arc.output_edge == "rise"
    start_v = 0.0 if rising_out else vdd
    end_v = vdd if rising_out else 0.0
    lead = edge_start * 1e-9
    stop = (edge_end + WINDOW_NS) * 1e-9
    measure.settled(t, vout, start_v, SETTLE * vdd, lead - 0.05e-9, lead, "output before the edge")
    half = THRESHOLDS["delay"] / 100 * vdd
    t_in = measure.crossing(t, vin, half, rising_in, lead, edge_end * 1e-9 + 1e-12)
    t_out = measure.crossing(t, vout, half, rising_out, lead, stop)
    slew = _slew(t, vout, vdd, rising_out, lead, stop)
    measure.settled(t, vout, end_v, SETTLE * vdd, stop - REST_NS * 1e-9, stop, "output at the end of the window")
    supplied = -measure.integral(t, waves[f"i(VDD{k})"], lead, stop) * vdd
    energy = supplied - leakage_w * (stop - lead)
    if rising_out:
        energy -= load_pf * 1e-12 * vdd * vdd
    return (t_out - t_in) * 1e9, slew, energy * 1e12


def _slew(t, vout, vdd, rising, start, stop):
    """Output slew between the library's thresholds (ns)."""
    low = THRESHOLDS["slew_lower"] / 100 * vdd
    high = THRESHOLDS["slew_upper"] / 100 * vdd
    first, second = (low, high) if rising else (high, low)
    t1 = measure.crossing(t, vout, first, rising, start, stop)
    t2 = measure.crossing(t, vout, second, rising, t1, stop)
    return (t2 - t1) * 1e9


def measure_disable(waves, cell, arc, k, vdd, edge_start, edge_end):
    """Delay from the input at 50% to the output DISABLE_MOVE of VDD off its rail, pulled by
    DISABLE_PULL_MS to the other rail, and the output's slew under that pull."""
    t = waves["time"]
    vin = waves[f"v({arc.related})"]
    vout = waves[f"v({cell['output']}{k})"]
    lead = edge_start * 1e-9
    stop = (edge_end + WINDOW_NS) * 1e-9
    start_v = vdd if arc.before else 0.0
    measure.settled(t, vout, start_v, SETTLE * vdd, lead - 0.05e-9, lead, "output before the edge")
    half = THRESHOLDS["delay"] / 100 * vdd
    t_in = measure.crossing(t, vin, half, arc.edge == "rise", lead, edge_end * 1e-9 + 1e-12)
    rising = not arc.before
    level = start_v + (DISABLE_MOVE * vdd if rising else -DISABLE_MOVE * vdd)
    t_out = measure.crossing(t, vout, level, rising, lead, stop)
    return (t_out - t_in) * 1e9, _slew(t, vout, vdd, rising, lead, stop)


def input_capacitance(waves, arc, vdd, edge_start, stop_ns, count):
    """Charge that the related input's source moves over its swing, per instance (pF)."""
    charge = measure.integral(waves["time"], waves[f"i(V{arc.related})"], edge_start * 1e-9, stop_ns * 1e-9)
    return abs(charge) / count / vdd * 1e12


def measure_quiet(waves, vdd, edge_start, edge_end, leakage_w):
    """Internal energy (pJ) of an input edge that leaves the output still, on instance 0."""
    lead = edge_start * 1e-9
    stop = (edge_end + 1.0) * 1e-9
    supplied = -measure.integral(waves["time"], waves["i(VDD0)"], lead, stop) * vdd
    return (supplied - leakage_w * (stop - lead)) * 1e12


def characterise(name, corner, out=None, workers=None):
    cell = cell_spec(name)
    c = spice.CORNERS[corner]
    vdd = c["vdd"]
    netlist = spice.extracted(cell["name"])
    order = ports(netlist, cell["name"])
    for pin in cell["inputs"] + [cell["output"], "VDD", "VSS"]:
        if pin not in order:
            raise CharError(f"{netlist}: {cell['name']} has no port {pin}")
    out = Path(out) if out else ROOT / "build" / "char" / corner / cell["name"]
    started = time.monotonic()

    cell_arcs = logic.arcs(cell)
    jobs, plan = [], []
    names = [f"v({p})" for p in cell["inputs"]] + [f"i(V{p})" for p in cell["inputs"]]
    names += [f"v({cell['output']}{k})" for k in range(len(LOADS))]
    names += [f"i(VDD{k})" for k in range(len(LOADS))]
    for arc in cell_arcs:
        for s, slew in enumerate(SLEWS):
            inputs, edge_start, edge_end = stimulus(cell, arc, slew, vdd)
            name = f"{arc.related}_{arc.edge}_{_side(arc)}_{s}"
            if arc.kind == "three_state_disable":
                # the edge alone, for input capacitance and energy, then the same edge against a
                # pull to the other rail, for the disable delay
                text = deck(cell, netlist, corner, inputs, LOADS, edge_end + 1.0, order)
                jobs.append((out / f"{name}_quiet", text, names))
                plan.append(("quiet", arc, s, edge_start, edge_end))
                rail = 0 if arc.before else vdd
                middle = (edge_start + edge_end) / 2
                pull = (rail, middle - PRESET_EDGE_NS / 2, edge_end + WINDOW_NS + 1.0)
                text = deck(cell, netlist, corner, inputs, LOADS, edge_end + WINDOW_NS, order, pull,
                            DISABLE_PULL_MS)
                jobs.append((out / name, text, names))
                plan.append(("disable", arc, s, edge_start, edge_end))
                continue
            pull = None
            if arc.before is None:
                rail = vdd if arc.output_edge == "fall" else 0
                pull = (rail, edge_start - STEP_NS + 0.3, edge_start - PULL_GAP_NS)
            text = deck(cell, netlist, corner, inputs, LOADS, edge_end + WINDOW_NS, order, pull)
            jobs.append((out / name, text, names))
            plan.append(("edge", arc, s, edge_start, edge_end))
    leak_job, states = _leakage_job(cell, netlist, corner, order, out)
    extra = [leak_job]
    if cell.get("three_state"):
        extra.append(_output_cap_job(cell, netlist, corner, order, out))
    waves, cpu = run_all(jobs + extra, workers)

    leakage = _leakage(waves[len(jobs)], states, vdd)
    leakage_mean = sum(v for _, v in leakage) / len(leakage)
    output_cap = _output_cap(waves[-1], cell, vdd) if cell.get("three_state") else None

    tables = {}
    quiet = {}
    caps = {}
    for (use, arc, s, edge_start, edge_end), w in zip(plan, waves[:len(jobs)]):
        state_w = leakage_by_state(leakage, arc.end()) * 1e-9
        if use != "disable" and s == 0:
            stop = edge_end + (1.0 if use == "quiet" else WINDOW_NS)
            caps.setdefault((arc.related, arc.edge), []).append(
                input_capacitance(w, arc, vdd, edge_start, stop, len(LOADS)))
        if use == "quiet":
            quiet[(arc.related, arc.edge, s)] = measure_quiet(w, vdd, edge_start, edge_end, state_w)
            continue
        key = (arc.related, arc.kind, arc.output_edge)
        for k, load in enumerate(LOADS):
            try:
                if use == "disable":
                    delay, slew = measure_disable(w, cell, arc, k, vdd, edge_start, edge_end)
                    energy = None
                else:
                    delay, slew, energy = measure_arc(w, cell, arc, k, vdd, edge_start, edge_end, load,
                                                      state_w)
            except measure.MeasureError as error:
                raise CharError(f"{cell['name']} {corner} {arc.related} {arc.edge} slew {SLEWS[s]} "
                                f"load {load}: {error}") from None
            tables.setdefault(key, {})[(s, k)] = (delay, slew, energy)

    result = assemble(cell, corner, cell_arcs, tables, quiet, caps, leakage, leakage_mean, output_cap)
    result["cpu_s"] = round(cpu, 1)
    result["runs"] = len(jobs) + len(extra)
    result["wall_s"] = round(time.monotonic() - started, 1)
    out.mkdir(parents=True, exist_ok=True)
    (out / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def _side(arc):
    return "".join(f"{p}{v}" for p, v in sorted(arc.side.items())) or "none"


def leakage_by_state(leakage, state):
    for when, value in leakage:
        if when == _when(state):
            return value
    raise CharError(f"no leakage for {state}")


def _when(state):
    return "&".join(p if v else f"!{p}" for p, v in sorted(state.items()))


def _leakage_job(cell, netlist, corner, order, out):
    """One instance a state, each with its own inputs, at its DC operating point. A floating
    output sits where its leakage currents balance."""
    import itertools
    c = spice.CORNERS[corner]
    vdd = c["vdd"]
    states = [dict(zip(cell["inputs"], v)) for v in itertools.product((0, 1), repeat=len(cell["inputs"]))]
    lines = [f"{cell['name']} leakage", spice.header(corner), f".include {Path(netlist).resolve()}",
             "VSS VSS 0 0"]
    names = []
    for k, state in enumerate(states):
        lines += instance(cell, order, k, vdd, cell["inputs"] + [cell["output"]])
        for pin in cell["inputs"]:
            lines.append(f"V{pin}{k} {pin}{k} 0 {state[pin] * vdd}")
        names.append(f"i(VDD{k})")
    lines += [".control", "op"]
    for k in range(len(states)):
        lines += [f"let leak{k} = i(VDD{k})", f"print leak{k}"]
    lines += [".endc", ".end"]
    return (out / "leakage", "\n".join(lines) + "\n", ("op", [f"leak{k}" for k in range(len(states))])), states


def _leakage(log_values, states, vdd):
    result = []
    for k, state in enumerate(states):
        current = -log_values[f"leak{k}"]
        result.append((_when(state), current * vdd * 1e9))
    return result


def _output_cap_job(cell, netlist, corner, order, out):
    """The output forced by a ramp source while the cell floats it."""
    c = spice.CORNERS[corner]
    vdd = c["vdd"]
    floating = next(dict(zip(cell["inputs"], v)) for v in
                    __import__("itertools").product((0, 1), repeat=len(cell["inputs"]))
                    if logic.output(cell, dict(zip(cell["inputs"], v))) is None)
    lines = [f"{cell['name']} output capacitance", spice.header(corner),
             f".include {Path(netlist).resolve()}", "VSS VSS 0 0", f"VDD VDD 0 {vdd}"]
    for pin in cell["inputs"]:
        lines.append(f"V{pin} {pin} 0 {floating[pin] * vdd}")
    lines.append(f"X0 {' '.join(order)} {cell['name']}")
    y = cell["output"]
    lines.append(f"VY {y} 0 {_pwl([(0, 0), (1, 0), (1.2, vdd), (3, vdd), (3.2, 0), (5, 0)])}")
    names = [f"i(VY)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 1p 5n",
              f"wrdata waves.dat {' '.join(names)}", ".endc", ".end"]
    return out / "output_cap", "\n".join(lines) + "\n", names


def _output_cap(waves, cell, vdd):
    t = waves["time"]
    rise = abs(measure.integral(t, waves["i(VY)"], 0.9e-9, 2.9e-9)) / vdd * 1e12
    fall = abs(measure.integral(t, waves["i(VY)"], 2.9e-9, 4.9e-9)) / vdd * 1e12
    return rise, fall


# ASSEMBLY

def assemble(cell, corner, cell_arcs, tables, quiet, caps, leakage, leakage_mean, output_cap):
    """Liberty contents of one cell. An input's capacitance is the mean over every side state at
    the fastest slew; its own internal energy is given where some edge leaves the output still."""
    c = spice.CORNERS[corner]
    pins = []
    for pin in cell["inputs"]:
        rise_cap = _mean(caps, (pin, "rise"))
        fall_cap = _mean(caps, (pin, "fall"))
        entry = {"name": pin, "direction": "input", "capacitance": (rise_cap + fall_cap) / 2,
                 "rise_capacitance": rise_cap, "fall_capacitance": fall_cap,
                 "max_transition": SLEWS[-1]}
        rise = [quiet.get((pin, "rise", s)) for s in range(len(SLEWS))]
        fall = [quiet.get((pin, "fall", s)) for s in range(len(SLEWS))]
        if None not in rise + fall:
            entry["internal_power"] = [{"rise_power": {"index_1": SLEWS, "values": rise},
                                        "fall_power": {"index_1": SLEWS, "values": fall}}]
        pins.append(entry)
    out_pin = {"name": cell["output"], "direction": "output", "function": cell["function"],
               "max_capacitance": LOADS[-1], "timing": [], "internal_power": []}
    if cell.get("three_state"):
        out_pin["three_state"] = cell["three_state"]
        out_pin["capacitance"] = sum(output_cap) / 2
        out_pin["rise_capacitance"], out_pin["fall_capacitance"] = output_cap
    for related in cell["inputs"]:
        for kind in ("combinational", "three_state_enable", "three_state_disable"):
            group = [a for a in cell_arcs if a.related == related and a.kind == kind]
            if not group:
                continue
            timing = {"related_pin": related, "timing_type": kind, "timing_sense": logic.sense(group)}
            power = {"related_pin": related}
            for edge in ("rise", "fall"):
                table = tables.get((related, kind, edge))
                if table is None:
                    continue
                grid = lambda n: {"index_1": SLEWS, "index_2": LOADS,
                                  "values": [[table[(s, k)][n] for k in range(len(LOADS))]
                                             for s in range(len(SLEWS))]}
                timing[f"cell_{edge}"] = grid(0)
                timing[f"{edge}_transition"] = grid(1)
                if kind != "three_state_disable":
                    power[f"{edge}_power"] = grid(2)
            out_pin["timing"].append(timing)
            if "rise_power" in power and "fall_power" in power:
                out_pin["internal_power"].append(power)
    pins.append(out_pin)
    return {"name": cell["name"], "corner": corner, "area": area(cell), "leakage": leakage,
            "leakage_mean": leakage_mean, "pins": pins, "slews": SLEWS, "loads": LOADS,
            "vdd": c["vdd"], "temp": c["temp"]}


def _mean(values, key):
    if not values.get(key):
        raise CharError(f"no {key[1]} edge of pin {key[0]} was simulated")
    return sum(values[key]) / len(values[key])
