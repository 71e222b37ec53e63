import hashlib
import json
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import spice
from . import flop, measure
from .char import _slew
from .liberty import THRESHOLDS

SLEWS, LOADS = flop.SLEWS, flop.LOADS
MIDDLE = 1                           # the middle index of slews and loads
MEASURED = (0, 1)                    # load indices that are run; the last follows the bit from the middle
DATA_SLEW = flop.SLEWS[flop.POINT]   # D's edges, as in the bit's characterisation
STEP_PS = flop.ARC_STEP_PS           # largest time step
START_NS = flop.START_NS             # quiet lead before the first edge
# CLK is high for HIGH_TDELTA and low for LOW_TDELTA of the bit's t-delta, and D moves as CLK
# falls. Both are longer than the bit's pulse widths and setup (1.4 and 1.2 t-delta at slow). CLK
# high holds until CTRL has followed (about 3.2 t-delta), and D moves 3 t-delta ahead of CLK, as
# in the bit's own arc runs, so that D's own energy has been drawn before the write's window.
HIGH_TDELTA = 4
LOW_TDELTA = 3
LEVEL = flop.LEVEL                   # Q within this share of VDD of its rail by the next CLK fall


class MacroArcError(Exception):
    pass


# THE NETLIST

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def bus(order, name):
    """Bits of a bus in the port order, checked to run 0 to n - 1."""
    found = [port for port in order if port.startswith(f"{name}[")]
    if not found or found != [f"{name}[{k}]" for k in range(len(found))]:
        raise MacroArcError(f"the ports {' '.join(order)} hold no bus {name}[0] to {name}[n-1]")
    return found


def node(port):
    return port.lower().replace("[", "_").replace("]", "")


# THE RUN

def word(bits, odd):
    """0x55 (odd False) or 0xAA (odd True) of a bus of bits."""
    return [int((k % 2 == 1) == odd) for k in range(bits)]


# Every Q carries the same load, as a block and signoff's arcs give them, and each write moves
# every bit opposite to its neighbours (0x55 and 0xAA in turn), so that the coupling between the
# rows' runs slows each edge as much as a new word can.
def plan(tdelta_ns, bits, slews=SLEWS):
    """CLK and D edges of one run, (50% time ns, slew ns) each, and the writes that are
    measured, {at, slew, word, stop}. A first write of 0x55 sets every bit from its power-up
    state; then 0xAA and 0x55 are written at each CLK slew in turn."""
    high, low = HIGH_TDELTA * tdelta_ns, LOW_TDELTA * tdelta_ns
    rise = START_NS + low
    clock = [(rise, DATA_SLEW)]
    data = {k: [] for k in range(bits)}
    writes, stored = [], word(bits, False)
    for slew in slews:
        for odd in (True, False):
            fall = rise + high
            clock.append((fall, clock[-1][1]))
            new = word(bits, odd)
            data.update({k: data[k] + [(fall, DATA_SLEW)] for k in range(bits) if new[k] != stored[k]})
            rise = fall + low
            clock.append((rise, slew))
            writes.append({"at": rise, "slew": slew, "word": new, "stop": rise + high})
            stored = new
    return {"clock": clock, "data": data, "writes": writes, "start": word(bits, False),
            "tstop": writes[-1]["stop"]}


def deck(netlist, cell, order, corner, run, load, header=None):
    """The macro as X0, its own supplies, CLK and every D driven, ISO held low, every Q loaded by
    load (pF). header: model lines in place of the corner's own."""
    c = spice.CORNERS[corner]
    vdd, vddh = c["vdd"], c["vddh"]
    data, controls = bus(order, "D"), bus(order, "CTRL")
    outputs = bus(order, "Q")
    wiring = {"CLK": "clk", "ISO": "0", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
    wiring.update({port: node(port) for port in data + outputs + controls})
    missing = [port for port in order if port not in wiring]
    if missing:
        raise MacroArcError(f"{cell}: no source or load for port {' '.join(missing)}")
    lines = [f"{cell} CLK to Q, load {load} pF", header or spice.header(corner), f".include {Path(netlist).resolve()}",
             f"VDD vdd 0 {vdd}", f"VDDH vddh 0 {vddh}",
             f"X0 {' '.join(wiring[port] for port in order)} {cell}",
             f"VCLK clk 0 {flop.pwl(0, run['clock'], vdd)}"]
    for k, port in enumerate(data):
        lines.append(f"V{node(port)} {node(port)} 0 {flop.pwl(run['start'][k], run['data'][k], vdd)}")
    lines += [f"C{node(port)} {node(port)} 0 {load}p" for port in outputs]
    save = ["v(clk)"] + [f"v({node(port)})" for port in outputs] + ["i(VDD)", "i(VDDH)"]
    # A stop time on the step grid makes ngspice-45 end with 'timestep too small'.
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_PS}p {run['tstop'] + STEP_PS * 0.37e-3:.6g}n",
              f"wrdata waves.dat {' '.join(save)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", save


# MEASURING

def measure_run(waves, run, bits, vdd, vddh, load):
    """Delay and slew of every Q at every measured write (ns), {(bit, slew, edge): (delay,
    slew)}, and the energy that the supplies give each write, less the CV2 of the Q loads that
    it charges (pJ), under ("energy", slew, the word written). The window of a write runs from
    the start of its CLK ramp to the start of CLK's fall. Each Q must reach its new level within
    LEVEL of VDD before CLK falls."""
    missing = [name for name in ["time", "v(clk)", "i(VDD)", "i(VDDH)"] + [f"v(q_{k})" for k in range(bits)]
               if name not in waves]
    if missing:
        raise MacroArcError(f"the run has no {', '.join(missing)}")
    t = waves["time"]
    clock = waves["v(clk)"]
    half = THRESHOLDS["delay"] / 100 * vdd
    found = {}
    for write in run["writes"]:
        ramp = flop.ramp_ns(write["slew"])
        start, stop = (write["at"] - ramp) * 1e-9, (write["stop"] - ramp) * 1e-9
        try:
            t_in = measure.crossing(t, clock, half, True, start, stop)
        except measure.MeasureError as error:
            raise MacroArcError(f"CLK of the write at {write['at']:.4g} ns: {error}") from None
        for k in range(bits):
            v = waves[f"v(q_{k})"]
            rising = write["word"][k] == 1
            if not flop.holds(t, v, write["word"][k], vdd, stop):
                raise MacroArcError(f"Q[{k}] did not settle at {write['word'][k]} after the write at "
                                    f"{write['at']:.4g} ns")
            try:
                t_out = measure.crossing(t, v, half, rising, t_in, stop)
                transition = _slew(t, v, vdd, rising, t_in, stop)
            except measure.MeasureError as error:
                raise MacroArcError(f"Q[{k}] after the write at {write['at']:.4g} ns: {error}") from None
            found[(k, write["slew"], "rise" if rising else "fall")] = ((t_out - t_in) * 1e9, transition)
        end = (write["stop"] - ramp / 2) * 1e-9
        drawn = -(measure.integral(t, waves["i(VDD)"], start, end) * vdd +
                  measure.integral(t, waves["i(VDDH)"], start, end) * vddh)
        charged = sum(write["word"]) * load * 1e-12 * vdd * vdd
        found[("energy", write["slew"], tuple(write["word"]))] = (drawn - charged) * 1e12
    return found


def write_energy(found):
    """The mean energy of the writes at the middle slew (pJ), from the runs at the middle load. At
    the slowest CLK the window ends before CTRL has followed at typ, so only the middle slew is
    stated."""
    values = [value for key, value in found.get(LOADS[MIDDLE], {}).items()
              if key[0] == "energy" and key[1] == SLEWS[MIDDLE]]
    if not values:
        raise MacroArcError(f"no write energy at slew {SLEWS[MIDDLE]} ns and load {LOADS[MIDDLE]} pF")
    return sum(values) / len(values)


def summary(found, bits):
    """Per bit, {edge: {"delay": rows, "transition": rows}}, a row a slew with a value (ns) for each
    measured load. found maps each load to the measurements of its runs."""
    out = []
    for k in range(bits):
        entry = {}
        for edge in ("rise", "fall"):
            for index in MEASURED:
                missing = [slew for slew in SLEWS if (k, slew, edge) not in found.get(LOADS[index], {})]
                if missing:
                    raise MacroArcError(f"Q[{k}] {edge} at slew {missing[0]} ns and load {LOADS[index]} pF "
                                        "was not measured")
            entry[edge] = {part: [[found[LOADS[index]][(k, slew, edge)][n] for index in MEASURED]
                                  for slew in SLEWS]
                           for n, part in enumerate(("delay", "transition"))}
        out.append(entry)
    return out


def tables(edge, measured):
    """Each bit's four tables: at the measured loads the macro's own figures, and past them the
    bit's own Q tables (edge, its rising_edge arc) moved by the macro's figure at the middle load
    less the bit's there. Along the load, the macro's wiring adds a delay that the load hardly
    changes, but at light loads the inner rows' slews fall faster than the bit's."""
    out = []
    for k, bit in enumerate(measured):
        arc = {}
        for sense in ("rise", "fall"):
            for key, part in ((f"cell_{sense}", "delay"), (f"{sense}_transition", "transition")):
                table = edge.get(key)
                if not isinstance(table, dict) or table.get("index_1") != list(SLEWS) or \
                        table.get("index_2") != list(LOADS):
                    raise MacroArcError(f"the bit's Q {key} is not on the slews {SLEWS} by the loads {LOADS}")
                try:
                    rows = bit[sense][part]
                except (KeyError, TypeError):
                    raise MacroArcError(f"no {sense} {part} of Q[{k}] in the macro's result") from None
                if len(rows) != len(SLEWS) or any(len(row) != len(MEASURED) for row in rows):
                    raise MacroArcError(f"Q[{k}] {sense} {part}: not {len(MEASURED)} loads by "
                                        f"{len(SLEWS)} slews")
                middle = MEASURED.index(MIDDLE)
                values = []
                for s, row in enumerate(table["values"]):
                    values.append([rows[s][MEASURED.index(j)] if j in MEASURED else
                                   row[j] + rows[s][middle] - row[MIDDLE] for j in range(len(LOADS))])
                arc[key] = {"index_1": list(SLEWS), "index_2": list(LOADS), "values": values}
        out.append(arc)
    return out


# ALL RUNS

def _job(job):
    netlist, cell, order, corner, run, load, bits, folder = job
    text, names = deck(netlist, cell, order, corner, run, load)
    try:
        waves, cpu = flop.simulate(folder, text, names, run["tstop"])
    except (flop.FlopError, measure.MeasureError, spice.SpiceError) as error:
        raise MacroArcError(f"{folder}: {error}") from None
    c = spice.CORNERS[corner]
    return load, measure_run(waves, run, bits, c["vdd"], c["vddh"], load), cpu


def characterise(netlist, cell, order, tdeltas, folder, workers=None):
    """The macro's Q delays and slews at the measured loads at each corner of tdeltas, {corner:
    t-delta of the bit (ns)}: one run a corner, CLK slew and load, each in a worker of its own,
    {corner: result}. order: the ports of the cell's .subckt in the extracted netlist, as
    netlist.read_extracted reads them."""
    bits = len(bus(order, "Q"))
    jobs = []
    for corner, tdelta_ns in tdeltas.items():
        if corner not in spice.CORNERS:
            raise MacroArcError(f"unknown corner {corner!r}")
        if isinstance(tdelta_ns, bool) or not isinstance(tdelta_ns, (int, float)) or not 0 < tdelta_ns < 10:
            raise MacroArcError(f"t-delta of {tdelta_ns!r} ns at {corner} is not a bit's t-delta")
        jobs += [(netlist, cell, order, corner, plan(tdelta_ns, bits, [slew]), LOADS[j], bits,
                  Path(folder) / corner / f"slew{s}_load{j}") for s, slew in enumerate(SLEWS) for j in MEASURED]
    workers = workers or len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        done = list(pool.map(_job, jobs))
    found, cpu = {}, {}
    for job, (load, measured, seconds) in zip(jobs, done):
        found.setdefault(job[3], {}).setdefault(load, {}).update(measured)
        cpu[job[3]] = cpu.get(job[3], 0.0) + seconds
    sha = digest(netlist)
    return {corner: {"cell": cell, "corner": corner, "netlist_sha256": sha, "code_sha256": digest(__file__),
                     "tdelta_ns": tdeltas[corner], "slews": list(SLEWS),
                     "loads": [LOADS[j] for j in MEASURED], "bits": summary(found[corner], bits),
                     "write_energy_pj": write_energy(found[corner]),
                     "runs": len(SLEWS) * len(MEASURED), "cpu_s": round(cpu[corner], 1)}
            for corner in found}


def cached(path, netlist, corner):
    """A result written for this very netlist and corner by this very module, else None."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError:
        return None
    if result.get("netlist_sha256") != digest(netlist) or result.get("corner") != corner or \
            result.get("code_sha256") != digest(__file__):
        return None
    return result
