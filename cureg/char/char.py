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
SETTLE = 0.05            # share of the output's swing: output at rest before the edge and at the end of the window
REST_NS = 0.2            # the output is held to SETTLE over the last REST_NS of the window
PULL_MS = 1.0            # conductance that returns a floating output to its rail before an enable
                         # edge, because charge sharing with the stack's inner nodes moves it off
PULL_GAP_NS = 0.1        # the pull lets go this long before the edge
DISABLE_PULL_MS = 0.1    # pull to the other rail on a disabled output, from the input's 50% point on
DISABLE_MOVE = 0.1       # share of its swing that a disabled output moves under that pull, the end of
                         # its delay
SAMPLE_PS = 5            # largest time step; at 1 ps the C-element's typ tables moved by at most 0.8 ps
                         # and cost 2.3 times as much
SUPPLIES = ("VDD", "VDDH")   # each gets a source of its own on every instance
LEAK_NAMES = {"VDD": "leak", "VDDH": "leakh"}   # leakage figures printed by the operating point

class CharError(Exception):
    pass


def cell_spec(name):
    """The cell table's entry with the inputs, the one output and the supplies of its schematic."""
    try:
        entry = cells.find(name, "char")
        subckt = netlist.read(cells.schematic(entry), Rules().devices)
    except (cells.CellError, netlist.NetlistError) as error:
        raise CharError(str(error)) from None
    return describe(entry, subckt)


def describe(entry, subckt):
    inputs, outputs = signals(subckt)
    if not inputs or len(outputs) != 1:
        raise CharError(f"{entry['name']}: the characteriser takes inputs and exactly one output, "
                        f"the schematic has {', '.join(outputs) or 'no output'}")
    supplies, hv_pins = power_pins(entry, subckt, inputs + outputs)
    spec = {key: entry[key] for key in ("name", "short", "function") if key in entry}
    if "three_state" in entry:
        spec["three_state"] = entry["three_state"]
    if hv_pins:
        spec["hv_pins"] = list(hv_pins)
    return dict(spec, inputs=inputs, output=outputs[0], supplies=supplies)


def signals(subckt):
    """Inputs and outputs of a schematic, in port order."""
    return ([p for p in subckt.ports if subckt.directions[p] == "I"],
            [p for p in subckt.ports if subckt.directions[p] == "O"])


def power_pins(entry, subckt, pins):
    """The schematic's supplies and the entry's hv_pins. Each hv pin must be one of pins, with a
    VDDH port for them and a VDD port for the other pins."""
    supplies = [p for p in SUPPLIES if p in subckt.ports]
    if not supplies:
        raise CharError(f"{entry['name']}: the schematic has no {' or '.join(SUPPLIES)} port")
    hv_pins = entry.get("hv_pins", [])
    stray = [p for p in hv_pins if p not in pins]
    if stray:
        raise CharError(f"{entry['name']}: hv_pins names {', '.join(stray)}, which is no input or output of "
                        f"{subckt.path or 'the schematic'} (it has {' '.join(pins)})")
    if hv_pins and "VDDH" not in supplies:
        raise CharError(f"{entry['name']}: hv_pins is given but the schematic has no VDDH port")
    low = [p for p in pins if p not in hv_pins]
    if low and "VDD" not in supplies:
        raise CharError(f"{entry['name']}: the schematic has no VDD port, so hv_pins must name "
                        f"{', '.join(low)} too")
    return supplies, list(hv_pins)


def levels(cell, vdd, vddh=None):
    """Volts of each supply port of the cell and the swing of each of its pins: VDDH for a pin in
    hv_pins, VDD for the others. A cell of several outputs lists them under outputs."""
    hv_pins = cell.get("hv_pins", [])
    if vddh is None and (hv_pins or "VDDH" in cell.get("supplies", [])):
        raise CharError(f"{cell['name']}: a cell with a VDDH port needs the corner's vddh")
    rails = {"VDD": vdd, "VDDH": vddh}
    found = {s: rails[s] for s in cell.get("supplies", ["VDD"])}
    outputs = list(cell["outputs"]) if "outputs" in cell else [cell["output"]]
    for pin in list(cell["inputs"]) + outputs:
        found[pin] = vddh if pin in hv_pins else vdd
    return found


def supply_volts(cell, level):
    return {s: level[s] for s in cell.get("supplies", ["VDD"])}


def ports(netlist, name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{netlist}: no .subckt {name}")


def area(cell):
    rules = Rules()
    source = ROOT / "cells" / cell["short"] / f"{cell['name']}.layout.json"
    if not source.is_file():
        raise CharError(f"{source}: missing, so {cell['name']} has no area; run 'cureg leaf {cell['short']}'")
    width = json.loads(source.read_text())["width_sites"] * rules.s("site_width")
    return round(width * rules.s("row_height"), 4)


# DECKS

def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6g}n {v}" for t, v in points) + ")"


def _ramp(slew_ns):
    """Full 0 to 100% time of a straight ramp with the given 20 to 80% time."""
    return slew_ns / ((THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"]) / 100)


def stimulus(cell, arc, slew, level):
    """PWL of each input, swinging to its own level: preset steps that leave the output at its
    start value, then the edge. Returns (pwl by pin, edge start ns, edge end ns)."""
    start_state = arc.start()
    start_value = arc.before if arc.before is not None else 1 - arc.after
    steps = []
    if arc.before is None:
        steps.append(logic.driven_state(cell, start_value, start_state))
    steps.append(start_state)
    points = {p: [(0, steps[0][p] * level[p])] for p in cell["inputs"]}
    t = 0.0
    for state in steps[1:]:
        t += STEP_NS
        for p in cell["inputs"]:
            last = points[p][-1][1]
            points[p] += [(t, last), (t + PRESET_EDGE_NS, state[p] * level[p])]
    t += STEP_NS
    ramp = _ramp(slew)
    end_state = arc.end()
    p = arc.related
    last = points[p][-1][1]
    points[p] += [(t, last), (t + ramp, end_state[p] * level[p])]
    return points, t, t + ramp


def deck(cell, netlist, corner, inputs, loads, tstop, order, pull=None, pull_ms=PULL_MS):
    """One input source per pin, one cell with its own supply sources and load per load value.
    pull: (rail volts, from ns, to ns) draws the output towards a rail for a while."""
    c = spice.CORNERS[corner]
    power = supply_volts(cell, levels(cell, c["vdd"], c["vddh"]))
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
        lines += instance(cell, order, k, power, [cell["output"]])
        if load is not None:
            lines.append(f"C{k} {cell['output']}{k} 0 {load}p")
        if pull:
            lines.append(f"Bpull{k} {cell['output']}{k} 0 i=v(pull)*(v({cell['output']}{k})-{pull[0]})")
        save += [f"v({cell['output']}{k})"] + [f"i({s}{k})" for s in power]
    save += [f"i(V{p})" for p in inputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {SAMPLE_PS}p {tstop:.6g}n", f"wrdata waves.dat {' '.join(save)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def instance(cell, order, k, power, own):
    """Instance k with its own source on each supply in power (port: volts); the ports in own get
    nets of their own."""
    nodes = [f"{port}{k}" if port in own or port in power else port for port in order]
    return [f"X{k} {' '.join(nodes)} {cell['name']}"] + [f"{s}{k} {s}{k} 0 {v}" for s, v in power.items()]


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
    """Each job in its own folder, one ngspice thread each, one worker a core that this process
    may run on."""
    workers = workers or len(os.sched_getaffinity(0)) or 1
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_run, jobs))
    return [r[0] for r in results], sum(r[1] for r in results)


# MEASUREMENTS

def measure_arc(waves, cell, arc, k, vdd, edge_start, edge_end, load_pf, leakage_w, vddh=None):
    """Delay, output slew (ns) and internal energy (pJ) of instance k. Each pin is measured at the
    thresholds of its own swing, and the energy is taken from every supply of the cell."""
    level = levels(cell, vdd, vddh)
    swing_in = level[arc.related]
    swing = level[cell["output"]]
    t = waves["time"]
    vin = waves[f"v({arc.related})"]
    vout = waves[f"v({cell['output']}{k})"]
    rising_in = arc.edge == "rise"
    rising_out = arc.output_edge == "rise"
    start_v = 0.0 if rising_out else swing
    end_v = swing if rising_out else 0.0
    lead = edge_start * 1e-9
    stop = (edge_end + WINDOW_NS) * 1e-9
    measure.settled(t, vout, start_v, SETTLE * swing, lead - 0.05e-9, lead, "output before the edge")
    half = THRESHOLDS["delay"] / 100
    t_in = measure.crossing(t, vin, half * swing_in, rising_in, lead, edge_end * 1e-9 + 1e-12)
    t_out = measure.crossing(t, vout, half * swing, rising_out, lead, stop)
    slew = _slew(t, vout, swing, rising_out, lead, stop)
    measure.settled(t, vout, end_v, SETTLE * swing, stop - REST_NS * 1e-9, stop, "output at the end of the window")
    supplied = drawn(waves, supply_volts(cell, level), k, lead, stop)
    energy = supplied - leakage_w * (stop - lead)
    if rising_out:
        energy -= load_pf * 1e-12 * swing * swing
    return (t_out - t_in) * 1e9, slew, energy * 1e12


def drawn(waves, power, k, start, stop):
    """Energy that the supplies of instance k deliver between start and stop (J)."""
    return sum(-measure.integral(waves["time"], waves[f"i({s}{k})"], start, stop) * v for s, v in power.items())


def _slew(t, vout, vdd, rising, start, stop):
    """Output slew between the library's thresholds (ns)."""
    low = THRESHOLDS["slew_lower"] / 100 * vdd
    high = THRESHOLDS["slew_upper"] / 100 * vdd
    first, second = (low, high) if rising else (high, low)
    t1 = measure.crossing(t, vout, first, rising, start, stop)
    t2 = measure.crossing(t, vout, second, rising, t1, stop)
    return (t2 - t1) * 1e9


def measure_disable(waves, cell, arc, k, vdd, edge_start, edge_end, vddh=None):
    """Delay from the input at 50% to the output DISABLE_MOVE of its swing off its rail, pulled by
    DISABLE_PULL_MS to the other rail, and the output's slew under that pull."""
    level = levels(cell, vdd, vddh)
    swing = level[cell["output"]]
    t = waves["time"]
    vin = waves[f"v({arc.related})"]
    vout = waves[f"v({cell['output']}{k})"]
    lead = edge_start * 1e-9
    stop = (edge_end + WINDOW_NS) * 1e-9
    start_v = swing if arc.before else 0.0
    measure.settled(t, vout, start_v, SETTLE * swing, lead - 0.05e-9, lead, "output before the edge")
    half = THRESHOLDS["delay"] / 100 * level[arc.related]
    t_in = measure.crossing(t, vin, half, arc.edge == "rise", lead, edge_end * 1e-9 + 1e-12)
    rising = not arc.before
    moved = start_v + (DISABLE_MOVE * swing if rising else -DISABLE_MOVE * swing)
    t_out = measure.crossing(t, vout, moved, rising, lead, stop)
    return (t_out - t_in) * 1e9, _slew(t, vout, swing, rising, lead, stop)


def input_capacitance(waves, arc, swing, edge_start, stop_ns, count):
    """Charge that the related input's source moves over its swing, per instance (pF)."""
    charge = measure.integral(waves["time"], waves[f"i(V{arc.related})"], edge_start * 1e-9, stop_ns * 1e-9)
    return abs(charge) / count / swing * 1e12


def measure_quiet(waves, power, edge_start, edge_end, leakage_w):
    """Internal energy (pJ) of an input edge that leaves the output still, on instance 0, from
    every supply in power (port: volts)."""
    lead = edge_start * 1e-9
    stop = (edge_end + 1.0) * 1e-9
    supplied = drawn(waves, power, 0, lead, stop)
    return (supplied - leakage_w * (stop - lead)) * 1e12


def characterise(name, corner, out=None, workers=None, netlist=None):
    """netlist: another netlist of the cell in place of the extracted one."""
    cell = cell_spec(name)
    c = spice.CORNERS[corner]
    vdd = c["vdd"]
    level = levels(cell, vdd, c["vddh"])
    power = supply_volts(cell, level)
    netlist = Path(netlist) if netlist else spice.extracted(cell["name"])
    order = ports(netlist, cell["name"])
    for pin in cell["inputs"] + [cell["output"]] + list(power) + ["VSS"]:
        if pin not in order:
            raise CharError(f"{netlist}: {cell['name']} has no port {pin}")
    out = Path(out) if out else ROOT / "build" / "char" / corner / cell["name"]
    started = time.monotonic()

    cell_arcs = logic.arcs(cell)
    jobs, plan = [], []
    names = [f"v({p})" for p in cell["inputs"]] + [f"i(V{p})" for p in cell["inputs"]]
    names += [f"v({cell['output']}{k})" for k in range(len(LOADS))]
    names += [f"i({s}{k})" for s in power for k in range(len(LOADS))]
    for arc in cell_arcs:
        for s, slew in enumerate(SLEWS):
            inputs, edge_start, edge_end = stimulus(cell, arc, slew, level)
            name = f"{arc.related}_{arc.edge}_{_side(arc)}_{s}"
            if arc.kind == "three_state_disable":
                # the edge alone, for input capacitance and energy, then the same edge against a
                # pull to the other rail, for the disable delay
                text = deck(cell, netlist, corner, inputs, LOADS, edge_end + 1.0, order)
                jobs.append((out / f"{name}_quiet", text, names))
                plan.append(("quiet", arc, s, edge_start, edge_end))
                rail = 0 if arc.before else level[cell["output"]]
                middle = (edge_start + edge_end) / 2
                pull = (rail, middle - PRESET_EDGE_NS / 2, edge_end + WINDOW_NS + 1.0)
                text = deck(cell, netlist, corner, inputs, LOADS, edge_end + WINDOW_NS, order, pull,
                            DISABLE_PULL_MS)
                jobs.append((out / name, text, names))
                plan.append(("disable", arc, s, edge_start, edge_end))
                continue
            pull = None
            if arc.before is None:
                rail = level[cell["output"]] if arc.output_edge == "fall" else 0
                pull = (rail, edge_start - STEP_NS + 0.3, edge_start - PULL_GAP_NS)
            text = deck(cell, netlist, corner, inputs, LOADS, edge_end + WINDOW_NS, order, pull)
            jobs.append((out / name, text, names))
            plan.append(("edge", arc, s, edge_start, edge_end))
    leak_job, states = _leakage_job(cell, netlist, corner, order, out)
    extra = [leak_job]
    if cell.get("three_state"):
        extra.append(_output_cap_job(cell, netlist, corner, order, out))
    waves, cpu = run_all(jobs + extra, workers)

    leakage = _leakage(waves[len(jobs)], states, power)
    leakage_mean = sum(v for _, v in leakage) / len(leakage)
    output_cap = _output_cap(waves[-1], level[cell["output"]]) if cell.get("three_state") else None

    tables = {}
    quiet = {}
    caps = {}
    for (use, arc, s, edge_start, edge_end), w in zip(plan, waves[:len(jobs)]):
        state_w = leakage_by_state(leakage, arc.end()) * 1e-9
        if use != "disable" and s == 0:
            stop = edge_end + (1.0 if use == "quiet" else WINDOW_NS)
            caps.setdefault((arc.related, arc.edge), []).append(
                input_capacitance(w, arc, level[arc.related], edge_start, stop, len(LOADS)))
        if use == "quiet":
            quiet[(arc.related, arc.edge, s)] = measure_quiet(w, power, edge_start, edge_end, state_w)
            continue
        key = (arc.related, arc.kind, arc.output_edge)
        for k, load in enumerate(LOADS):
            try:
                if use == "disable":
                    delay, slew = measure_disable(w, cell, arc, k, vdd, edge_start, edge_end, c["vddh"])
                    energy = None
                else:
                    delay, slew, energy = measure_arc(w, cell, arc, k, vdd, edge_start, edge_end, load,
                                                      state_w, c["vddh"])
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
    level = levels(cell, c["vdd"], c["vddh"])
    power = supply_volts(cell, level)
    states = [dict(zip(cell["inputs"], v)) for v in itertools.product((0, 1), repeat=len(cell["inputs"]))]
    lines = [f"{cell['name']} leakage", spice.header(corner), f".include {Path(netlist).resolve()}",
             "VSS VSS 0 0"]
    for k, state in enumerate(states):
        lines += instance(cell, order, k, power, cell["inputs"] + [cell["output"]])
        for pin in cell["inputs"]:
            lines.append(f"V{pin}{k} {pin}{k} 0 {state[pin] * level[pin]}")
    lines += [".control", "op"]
    expect = []
    for k in range(len(states)):
        for s in power:
            name = f"{LEAK_NAMES[s]}{k}"
            lines += [f"let {name} = i({s}{k})", f"print {name}"]
            expect.append(name)
    lines += [".endc", ".end"]
    return (out / "leakage", "\n".join(lines) + "\n", ("op", expect)), states


def _leakage(log_values, states, power):
    """Power from every supply in each state (nW)."""
    result = []
    for k, state in enumerate(states):
        watts = sum(-log_values[f"{LEAK_NAMES[s]}{k}"] * v for s, v in power.items())
        result.append((_when(state), watts * 1e9))
    return result


def _output_cap_job(cell, netlist, corner, order, out):
    """The output forced by a ramp source while the cell floats it."""
    c = spice.CORNERS[corner]
    level = levels(cell, c["vdd"], c["vddh"])
    floating = next(dict(zip(cell["inputs"], v)) for v in
                    __import__("itertools").product((0, 1), repeat=len(cell["inputs"]))
                    if logic.output(cell, dict(zip(cell["inputs"], v))) is None)
    lines = [f"{cell['name']} output capacitance", spice.header(corner),
             f".include {Path(netlist).resolve()}", "VSS VSS 0 0"]
    lines += [f"{s} {s} 0 {v}" for s, v in supply_volts(cell, level).items()]
    for pin in cell["inputs"]:
        lines.append(f"V{pin} {pin} 0 {floating[pin] * level[pin]}")
    lines.append(f"X0 {' '.join(order)} {cell['name']}")
    y = cell["output"]
    swing = level[y]
    lines.append(f"VY {y} 0 {_pwl([(0, 0), (1, 0), (1.2, swing), (3, swing), (3.2, 0), (5, 0)])}")
    names = [f"i(VY)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 1p 5n",
              f"wrdata waves.dat {' '.join(names)}", ".endc", ".end"]
    return out / "output_cap", "\n".join(lines) + "\n", names


def _output_cap(waves, swing):
    t = waves["time"]
    rise = abs(measure.integral(t, waves["i(VY)"], 0.9e-9, 2.9e-9)) / swing * 1e12
    fall = abs(measure.integral(t, waves["i(VY)"], 2.9e-9, 4.9e-9)) / swing * 1e12
    return rise, fall


# ASSEMBLY

def assemble(cell, corner, cell_arcs, tables, quiet, caps, leakage, leakage_mean, output_cap):
    """Liberty contents of one cell. An input's capacitance is the mean over every side state at
    the fastest slew; its own internal energy is given where some edge leaves the output still."""
    c = spice.CORNERS[corner]
    power_pin = lambda pin: "VDDH" if pin in cell.get("hv_pins", []) else "VDD"
    pins = []
    for pin in cell["inputs"]:
        rise_cap = _mean(caps, (pin, "rise"))
        fall_cap = _mean(caps, (pin, "fall"))
        entry = {"name": pin, "direction": "input", "capacitance": (rise_cap + fall_cap) / 2,
                 "rise_capacitance": rise_cap, "fall_capacitance": fall_cap,
                 "max_transition": SLEWS[-1], "related_power_pin": power_pin(pin)}
        rise = [quiet.get((pin, "rise", s)) for s in range(len(SLEWS))]
        fall = [quiet.get((pin, "fall", s)) for s in range(len(SLEWS))]
        if None not in rise + fall:
            entry["internal_power"] = [{"rise_power": {"index_1": SLEWS, "values": rise},
                                        "fall_power": {"index_1": SLEWS, "values": fall}}]
        pins.append(entry)
    out_pin = {"name": cell["output"], "direction": "output", "function": cell["function"],
               "max_capacitance": LOADS[-1], "timing": [], "internal_power": [],
               "related_power_pin": power_pin(cell["output"])}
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
            "vdd": c["vdd"], "temp": c["temp"], "supplies": cell["supplies"]}


def _mean(values, key):
    if not values.get(key):
        raise CharError(f"no {key[1]} edge of pin {key[0]} was simulated")
    return sum(values[key]) / len(values[key])
