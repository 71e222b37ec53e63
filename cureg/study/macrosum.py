import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import spice
from ..char.liberty import LibertyError, parse as parse_library
from ..rules import ROOT, RuleError, read_toml
from . import figure

CELL = "cureg_reg8"
BIT = "cureg_bit_1"
BITS = 8
CORNER = "typ"
PORTS = ([f"D[{k}]" for k in range(BITS)] + ["CLK", "ISO"] + [f"Q[{k}]" for k in range(BITS)] +
         [f"CTRL[{k}]" for k in range(BITS)] + ["VDD", "VDDH", "VSS"])
LIB = ROOT / "lib" / f"{CELL}_{CORNER}.lib"
BIT_LIB = ROOT / "lib" / f"cureg_{CORNER}.lib"
SIGNOFF = ROOT / "signoff" / "cureg.toml"
LIMIT_PCT = 10

# LIBERTY
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1nW"}
LOAD_UNIT = ["1", "pf"]   # with volts, internal energy is in pJ
SLEW = 0.15               # ns, 20 to 80%, the middle point of the input tables

# FIGURES
FIGURES = {"clk_cap_pf": "CLK capacitance (pF)",
           "leakage_nw": "leakage, all 0 stored (nW)",
           "cycle_energy_fj": "energy per CLK cycle, D held (fJ)"}

# STIMULUS, ns
RAMP = SLEW / 0.6         # 0 to 100% of a straight ramp
LEAD = 1.0                # from the .ic point to the CLK rise
SETTLE = 2.5              # after each CLK ramp
STEP = 0.005              # largest time step of the CLK run
LEAK_NS = 4.0             # the leakage run, its supply currents averaged over the last LEAK_TAIL_NS
LEAK_TAIL_NS = 1.0
LEAK_STEP = 0.1
HELD_PCT = 10             # every Q and CTRL stays below this share of its rail


class MacrosumError(Exception):
    pass


# LIBERTY

def parse_liberty(text, where):
    try:
        return parse_library(text, where)
    except LibertyError as error:
        raise MacrosumError(str(error)) from None


def child(group, kind, name, where):
    found = [g for g in group["groups"] if g["kind"] == kind and (name is None or g["args"] == [name])]
    what = f"{kind} ({name})" if name else kind
    if not found:
        raise MacrosumError(f"{where}: no {what}")
    if len(found) > 1:
        raise MacrosumError(f"{where}: {len(found)} groups {what}, not one")
    return found[0]


def number(text, what, where):
    if not isinstance(text, str) or not re.fullmatch(spice.NUMBER, text.strip()):
        raise MacrosumError(f"{where}: {what} '{text}' is not a number")
    return float(text)


def numbers(arguments, what, where):
    return [number(word.strip(), what, where) for argument in arguments for word in argument.split(",")]


def attribute(group, name, what, where):
    if name not in group["simple"]:
        raise MacrosumError(f"{where}: {what} has no {name}")
    return number(group["simple"][name], f"{name} of {what}", where)


def table_point(library, power, kind, where):
    """The value of a one-index power table at SLEW, its index from the table or its template."""
    table = child(power, kind, None, where)
    what = f"{kind} of CLK"
    index = table["complex"].get("index_1")
    if index is None:
        template = [g for g in library["groups"]
                    if g["kind"] == "power_lut_template" and g["args"] == table["args"]]
        index = template[0]["complex"].get("index_1") if template else None
    if index is None:
        raise MacrosumError(f"{where}: {what} has no index_1, in itself or in its template")
    if "values" not in table["complex"]:
        raise MacrosumError(f"{where}: {what} has no values")
    index = numbers(index, f"index_1 of {what}", where)
    values = numbers(table["complex"]["values"], f"values of {what}", where)
    if len(values) != len(index):
        raise MacrosumError(f"{where}: {what} has {len(values)} values for {len(index)} index points")
    matches = [k for k, point in enumerate(index) if abs(point - SLEW) < 1e-9]
    if not matches:
        raise MacrosumError(f"{where}: {what} has no point at {SLEW:g} ns")
    return values[matches[0]]


def read_liberty(path, cell=CELL):
    """CLK capacitance (pF), cell leakage (nW) and the internal energy of a CLK rise and fall at
    SLEW (fJ) of one cell."""
    path = Path(path)
    where = str(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MacrosumError(f"{where}: {error.strerror}") from None
    top = parse_liberty(text, where)
    library = child(top, "library", None, where)
    for name, unit in UNITS.items():
        if library["simple"].get(name) != unit:
            raise MacrosumError(f"{where}: {name} is {library['simple'].get(name)!r}, not {unit!r}")
    if [word.lower() for word in library["complex"].get("capacitive_load_unit", [])] != LOAD_UNIT:
        raise MacrosumError(f"{where}: capacitive_load_unit is not (1, pf)")

    found = child(library, "cell", cell, where)
    clock = child(found, "pin", "CLK", f"{where}, cell {cell}")
    inside = f"{where}, cell {cell}, pin CLK"
    power = child(clock, "internal_power", None, inside)
    energy = sum(table_point(library, power, kind, inside) for kind in ("rise_power", "fall_power"))
    return {"clk_cap_pf": attribute(clock, "capacitance", "pin CLK", f"{where}, cell {cell}"),
            "leakage_nw": attribute(found, "cell_leakage_power", f"cell {cell}", where),
            "cycle_energy_fj": energy * 1e3}


# NETLIST

def subckts(path):
    """Every .subckt of a netlist: {name: (ports, body lines as words)}, all in lower case."""
    path = Path(path)
    try:
        raw = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MacrosumError(f"{path}: {error.strerror}") from None
    lines = []
    for line in raw:
        line = line.strip().lower()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, body = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            if words[1] in found:
                raise MacrosumError(f"{path}: a second .subckt {words[1]}")
            body = []
            found[words[1]] = ([w for w in words[2:] if "=" not in w], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return found


def nets(cells, name, prefix=""):
    """Inner nets of a subckt and of the subckts it holds, as ngspice names them under prefix."""
    ports, body = cells[name]
    found = set()
    for words in body:
        bare = [w for w in words if "=" not in w]
        if not bare:
            continue
        if bare[0][0] in "xm" and len(bare) > 2:
            nodes, model = bare[1:-1], bare[-1]
        else:
            nodes, model = bare[1:3], None
        if model in cells:
            found |= nets(cells, model, f"{prefix}{bare[0]}.")
        found |= {f"{prefix}{node}" for node in nodes if node not in ports}
    return found


def start_values(corner=CORNER, path=SIGNOFF):
    """The bit's start line, {net: volts}."""
    table = read_toml(path, MacrosumError, "missing signoff table")
    rows = [row for row in table.get("cell", []) if row.get("name") == BIT]
    if len(rows) != 1 or not isinstance(rows[0].get("start"), dict) or not rows[0]["start"]:
        raise MacrosumError(f"{path}: no start line of {BIT}")
    supplies = {"vdd": spice.CORNERS[corner]["vdd"], "vddh": spice.CORNERS[corner]["vddh"]}
    values = {}
    for net, level in rows[0]["start"].items():
        level = str(level).strip().lower()
        values[net.lower()] = supplies[level] if level in supplies else number(level, f"start of {net}", path)
    return values


def start_nodes(netlist, start):
    """The start nets of every bit in the macro, {ngspice node: volts}. Each net must be found
    once in every bit, under the same bit prefixes."""
    cells = subckts(netlist)
    if CELL not in cells:
        raise MacrosumError(f"{netlist}: no .subckt {CELL}")
    ports = cells[CELL][0]
    if ports != [port.lower() for port in PORTS]:
        raise MacrosumError(f"{netlist}: the ports of {CELL} are {' '.join(ports)}, not {' '.join(PORTS)}")
    inner = nets(cells, CELL)
    nodes, prefixes = {}, None
    for net, volts in start.items():
        pattern = re.compile(rf"^(.*[._/])?{re.escape(net)}$")
        found = sorted(name for name in inner if pattern.match(name))
        if len(found) != BITS:
            raise MacrosumError(f"{netlist}: {len(found)} nets named after {net} in {CELL}, not one "
                                f"in each of {BITS} bits")
        bits = sorted(name[:-len(net)] for name in found)
        if prefixes is None:
            prefixes = bits
        elif bits != prefixes:
            raise MacrosumError(f"{netlist}: the nets named after {net} are under {', '.join(bits)}, "
                                f"not under {', '.join(prefixes)} as those of the other nets")
        nodes.update({f"x0.{name}": volts for name in found})
    return nodes


# DECKS

def ns(value):
    return f"{value:.4f}n"


def clock_times():
    rise = LEAD
    fall = rise + RAMP + SETTLE
    return {"rise": rise, "fall": fall, "stop": fall + RAMP + SETTLE}


def outputs():
    """Each output's figure, node and rail."""
    return [(f"{pin.lower()}{k}_v", f"{pin.lower()}{k}", rail)
            for pin, rail in (("Q", "vdd"), ("CTRL", "vddh")) for k in range(BITS)]


def bench(title, clock, nodes, window):
    """The macro with its supplies, every D and ISO low and each bit started at stored 0, and
    the highest level of each output over the window."""
    wiring = {"CLK": "clk", "ISO": "0", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
    for k in range(BITS):
        wiring.update({f"D[{k}]": "0", f"Q[{k}]": f"q{k}", f"CTRL[{k}]": f"ctrl{k}"})
    lines = [title, "VDD vdd 0 {vdd}", "VDDH vddh 0 {vddh}", f"VCLK clk 0 {clock}",
             f"X0 {' '.join(wiring[port] for port in PORTS)} {CELL}"]
    starts = [f"v({node})={volts:g}" for node, volts in sorted(nodes.items())]
    lines += [".ic " + " ".join(starts[k:k + 8]) for k in range(0, len(starts), 8)]
    lines += [f".meas tran {name} max v({node}) {window}" for name, node, _ in outputs()]
    return lines


def leakage_deck(nodes):
    window = f"from={ns(LEAK_NS - LEAK_TAIL_NS)} to={ns(LEAK_NS)}"
    lines = bench(f"{CELL} leakage, all 0 stored, D, CLK and ISO low", "0", nodes, window)
    # Both stop times are kept off the step grid, where ngspice-45 ends with 'timestep too small'.
    lines += [f".meas tran vdd_a avg i(vdd) {window}",
              f".meas tran vddh_a avg i(vddh) {window}",
              f".tran {ns(LEAK_STEP)} {ns(LEAK_NS + 0.0137)} 0 {ns(LEAK_STEP)}", ".end"]
    return "\n".join(lines) + "\n"


def clock_deck(nodes):
    times = clock_times()
    corners = [(0, 0), (times["rise"], 0), (times["rise"] + RAMP, 1), (times["fall"], 1),
               (times["fall"] + RAMP, 0)]
    clock = "PWL(" + " ".join(f"{ns(at)} {'{vdd}' if level else 0}" for at, level in corners) + ")"
    rise = f"from={ns(times['rise'])} to={ns(times['fall'])}"
    fall = f"from={ns(times['fall'])} to={ns(times['stop'])}"
    cycle = f"from={ns(times['rise'])} to={ns(times['stop'])}"
    lines = bench(f"{CELL} CLK cycle, D held low, all 0 stored", clock, nodes, cycle)
    lines += [f".meas tran clk_rise_c integ i(vclk) {rise}",
              f".meas tran clk_fall_c integ i(vclk) {fall}",
              f".meas tran vdd_c integ i(vdd) {cycle}",
              f".meas tran vddh_c integ i(vddh) {cycle}",
              f".tran {ns(STEP)} {ns(times['stop'] + 0.0013)} 0 {ns(STEP)}", ".end"]
    return "\n".join(lines) + "\n"


HELD = [name for name, _, _ in outputs()]
RUNS = {"leakage": (leakage_deck, ["vdd_a", "vddh_a"] + HELD),
        "clock": (clock_deck, ["clk_rise_c", "clk_fall_c", "vdd_c", "vddh_c"] + HELD)}


# RUNS

def simulate(job):
    """One run in a worker process of its own, so that the children's processor time is this
    run's alone."""
    name, text, folder = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        spice.run(text, folder, [])
        log = (Path(folder) / "run.log").read_text(errors="replace")
    except (spice.SpiceError, RuleError, OSError) as error:
        raise MacrosumError(f"{name} run: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return name, log, cpu, time.monotonic() - started


def run_all(netlist, folder, workers):
    nodes = start_nodes(netlist, start_values())
    jobs = [(name, spice.compose_text(deck(nodes), CORNER, [netlist], name), Path(folder) / name)
            for name, (deck, _) in RUNS.items()]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return {name: (log, cpu, wall) for name, log, cpu, wall in pool.map(simulate, jobs)}


def measured(logs, folder=None, corner=CORNER):
    """The three figures of the macro, {name: value}, from logs that map a run to its log
    text."""
    vdd, vddh = spice.CORNERS[corner]["vdd"], spice.CORNERS[corner]["vddh"]
    values = {}
    where = {name: str(Path(folder) / name / "run.log") if folder else f"{name} run" for name in RUNS}
    for name, (_, expect) in RUNS.items():
        if name not in logs:
            raise MacrosumError(f"{where[name]}: no log")
        values[name] = figure.parsed(logs[name], expect, where[name], MacrosumError)
        for key, node, rail in outputs():
            level = values[name][key]
            if level > HELD_PCT / 100 * {"vdd": vdd, "vddh": vddh}[rail]:
                raise MacrosumError(f"{where[name]}: {node.upper()} reaches {level:.3g} V, so its bit "
                                    "lost its 0")
    leakage, clock = values["leakage"], values["clock"]

    watts = -(leakage["vdd_a"] * vdd + leakage["vddh_a"] * vddh)
    if watts <= 0:
        raise MacrosumError(f"{where['leakage']}: {watts:.4g} W drawn from the supplies")
    rise, fall = -clock["clk_rise_c"], -clock["clk_fall_c"]
    if rise <= 0 or fall >= 0:
        raise MacrosumError(f"{where['clock']}: CLK took {rise:.4g} C on the rise and {fall:.4g} C "
                            "on the fall")
    times = clock_times()
    window = (times["stop"] - times["rise"]) * 1e-9
    drawn = -(clock["vdd_c"] * vdd + clock["vddh_c"] * vddh)
    return {"clk_cap_pf": (rise - fall) / 2 / vdd * 1e12,
            "leakage_nw": watts * 1e9,
            "cycle_energy_fj": (drawn - watts * window) * 1e15}


# JUDGING

def judge(liberty_figures, measured_figures, limit_pct=LIMIT_PCT):
    """Rows of (figure, Liberty, run, error %) and the figures whose error is over limit_pct."""
    rows, over = [], []
    for name in FIGURES:
        expected = figure.finite(f"Liberty's {name}", liberty_figures.get(name), MacrosumError)
        found = figure.finite(f"measured {name}", measured_figures.get(name), MacrosumError)
        if expected == 0:
            raise MacrosumError(f"Liberty's {name} is 0, so no error can be stated")
        error = (found - expected) / abs(expected) * 100
        rows.append((name, expected, found, error))
        # rounded so that an error of exactly the limit, less float noise, passes
        if round(abs(error), 9) > limit_pct:
            over.append(name)
    return rows, over


def table(rows):
    lines = [f"{'figure':36} {'Liberty sum':>12} {'whole macro':>12} {'error %':>8}"]
    for name, expected, found, error in rows:
        lines.append(f"{FIGURES[name]:36} {expected:12.5g} {found:12.5g} {error:+8.2f}")
    return lines


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MacrosumError(message)


def main(argv=None):
    parser = Parser(prog="macrosum", description=f"{CELL}'s Liberty against a whole-macro run at {CORNER}.")
    parser.add_argument("--lib", type=Path, default=LIB)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "macrosum")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    try:
        options = parser.parse_args(argv)
        if options.workers < 1:
            raise MacrosumError(f"--workers {options.workers} is not a count of workers")
        if not options.netlist.is_file():
            raise MacrosumError(f"{options.netlist}: missing; run 'signoff extract signoff/cureg.toml {CELL}'")
        liberty = read_liberty(options.lib)
        bit_cap = read_liberty(BIT_LIB, BIT)["clk_cap_pf"]
        started = time.monotonic()
        runs = run_all(options.netlist, options.folder, options.workers)
        wall = time.monotonic() - started
        found = measured({name: log for name, (log, _, _) in runs.items()}, options.folder)
        rows, over = judge(liberty, found)
    except (MacrosumError, RuleError, OSError) as error:
        print(f"macrosum: {error}", file=sys.stderr)
        return 1

    print(f"{CELL} at {CORNER}: {options.lib} against {options.netlist}")
    for name, (_, cpu, seconds) in runs.items():
        print(f"{name} run: {cpu:.1f} core-seconds, {seconds:.1f} s wall")
    print(f"all runs: {wall:.1f} s wall")
    for line in table(rows):
        print(line)
    ratio = found["clk_cap_pf"] / BITS / bit_cap
    print(f"sanity: CLK capacitance of the run over {BITS}, {found['clk_cap_pf'] / BITS:.5g} pF, is "
          f"{ratio:.3f} times {BIT}'s {bit_cap:.5g} pF in {BIT_LIB.name}")
    if over:
        print(f"macrosum: FAIL ({', '.join(over)} over {LIMIT_PCT} %)")
        return 1
    print("macrosum: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
