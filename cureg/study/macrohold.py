import argparse
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..char import flop
from ..char.liberty import LibertyError, parse as parse_library
from ..rules import ROOT, RuleError, read_toml
from . import figure

CELL = "cureg_reg8"
BITS = 8
FAR_BIT = 7               # row 7, the farthest from the CLK pin
PORTS = ([f"D[{k}]" for k in range(BITS)] + ["CLK", "ISO"] + [f"Q[{k}]" for k in range(BITS)] +
         [f"CTRL[{k}]" for k in range(BITS)] + ["VDD", "VDDH", "VSS"])
SIGNOFF = ROOT / "signoff" / "cureg.toml"
PREFIX = "xb{bit}_"       # a bit's nets in the flat extracted macro
QF_NET = "qf"

# TIMING
# t-delta of the bit's slice, rounded up from its characterisation (620 and 998 ps), so that no
# settling time below is shorter than its count of t-delta.
TDELTA_NS = {"typ": 0.63, "slow": 1.0}
LEAD_TDELTA = 2           # from the .ic point to the first edge
SETTLE_TDELTA = flop.SETTLE_TDELTA  # judged this long after the last change
SLEW_NS = flop.SLEWS[flop.POINT]    # D and CLK, 20 to 80 %, as in the characterisation
STEP_PS = flop.STEP_PS              # largest time step
LOAD_PF = flop.LOADS[flop.POINT]    # on every Q
# Short of a constraint means toward its failing side by 30 % of its size, value - 0.3 |value|,
# the convention of the characterisation's margin, and by at least SHORT_TDELTA: a setup of
# 0.82 ns is tried at 0.57 ns. A hold lies near zero, so its 30% is a few picoseconds: a hold of
# -0.03 ns at typ is tried at -0.0615 ns, where D leaves the value to capture that much earlier.
# A hold case has D arrive at the setup that brings the value, as the hold search does. The
# tables are read at SLEW_NS for D and CLK, a point of their index.
SHORT = 0.3
SHORT_TDELTA = 0.05

# JUDGEMENT
LEVEL = flop.LEVEL        # share of VDD within which Q and QF sit at a rail
REST_NS = flop.REST_NS    # over the end of the run

KINDS = {"setup": "setup_rising", "hold": "hold_rising"}
SENSES = {"rise": "rise_constraint", "fall": "fall_constraint"}
MARGINS = ["works", "short"]
NODES = ["q", "qf"]
FIGURES = ["vdd_v"] + [f"{node}_{end}" for node in NODES for end in ("min", "max")]


class MacroholdError(ValueError):
    pass


# LIBERTY

def parse_liberty(text, where):
    try:
        return parse_library(text, where)
    except LibertyError as error:
        raise MacroholdError(str(error)) from None


def children(group, kind, name=None):
    return [found for found in group["groups"]
            if found["kind"] == kind and (name is None or found["args"] == [name])]


def only(group, kind, name, where):
    found = children(group, kind, name)
    what = f"{kind} ({name})" if name else kind
    if len(found) != 1:
        raise MacroholdError(f"{where}: {len(found)} groups {what}, not one")
    return found[0]


# the variables of a setup or hold template, the slew that each reads
VARIABLES = {"constrained_pin_transition": "D", "related_pin_transition": "CLK"}


def _numbers(group, key, what, where):
    values = group["complex"].get(key)
    if values is None:
        raise MacroholdError(f"{where}: {what} has no {key}")
    words = [word.strip() for value in values for word in value.split(",") if word.strip()]
    for word in words:
        if not re.fullmatch(spice.NUMBER, word) or not math.isfinite(float(word)):
            raise MacroholdError(f"{where}: {what} '{word}' is not a number")
    return [float(word) for word in words]


@dataclass(frozen=True)
class Constraint:
    """A setup or hold constraint (ns): one value, or a table over D's slew and CLK's."""
    what: str
    value: float = None
    data: tuple = ()       # D slews of the table (ns)
    clock: tuple = ()      # CLK slews
    rows: tuple = ()       # values, a row for each D slew

    def at(self, data_slew, clock_slew):
        """The value at D's slew and CLK's, between the table's points as a timing tool reads
        it (linear in each slew). Slews outside its index are refused."""
        if self.value is not None:
            return self.value
        i, u = _segment(self.data, data_slew, f"{self.what}: D slew")
        k, v = _segment(self.clock, clock_slew, f"{self.what}: CLK slew")
        rows = self.rows
        near = rows[i][k] * (1 - v) + rows[i][k + 1] * v
        far = rows[i + 1][k] * (1 - v) + rows[i + 1][k + 1] * v
        return near * (1 - u) + far * u


def _segment(index, slew, what):
    """The segment of index that holds slew, and slew's share of the way along it."""
    if not index[0] <= slew <= index[-1]:
        raise MacroholdError(f"{what} {slew:g} ns lies outside the table's {index[0]:g} to {index[-1]:g} ns")
    k = max(n for n in range(len(index) - 1) if index[n] <= slew)
    return k, (slew - index[k]) / (index[k + 1] - index[k])


def constraint(library, group, what, where):
    """A rise_constraint or fall_constraint group, scalar or a table on a template whose two
    variables are D's slew and CLK's, in either order."""
    template = group["args"][0] if group["args"] else ""
    if "index_1" not in group["complex"]:
        values = _numbers(group, "values", what, where)
        if len(values) != 1:
            raise MacroholdError(f"{where}: {what} has {len(values)} values, not one")
        return Constraint(what, value=values[0])
    found = children(library, "lu_table_template", template)
    if len(found) != 1:
        raise MacroholdError(f"{where}: {what} takes template '{template}', which the library "
                             f"holds {len(found)} times")
    variables = [found[0]["simple"].get(f"variable_{n}") for n in (1, 2)]
    if sorted(map(str, variables)) != sorted(VARIABLES):
        raise MacroholdError(f"{where}: template {template} takes {variables}, not D's slew and CLK's")
    first, second = (_numbers(group, f"index_{n}", what, where) for n in (1, 2))
    for index in (first, second):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise MacroholdError(f"{where}: {what} has an index {index} that does not rise")
    values = _numbers(group, "values", what, where)
    if len(values) != len(first) * len(second):
        raise MacroholdError(f"{where}: {what} has {len(values)} values, not {len(first)} by {len(second)}")
    rows = [values[n * len(second):(n + 1) * len(second)] for n in range(len(first))]
    if variables[0] == "related_pin_transition":
        first, second = second, first
        rows = [list(column) for column in zip(*rows)]
    return Constraint(what, data=tuple(first), clock=tuple(second), rows=tuple(map(tuple, rows)))


def bus_width(library, cell, bus, where):
    """The bit indices of a bus, from its type in the cell or the library."""
    name = bus["simple"].get("bus_type")
    if not name:
        raise MacroholdError(f"{where}: bus ({bus['args'][0]}) has no bus_type")
    found = children(cell, "type", name) + children(library, "type", name)
    if not found:
        raise MacroholdError(f"{where}: no type ({name})")
    ends = []
    for key in ("bit_from", "bit_to"):
        value = found[0]["simple"].get(key, "")
        if not re.fullmatch(r"\d+", value):
            raise MacroholdError(f"{where}: {key} of type ({name}) is '{value}'")
        ends.append(int(value))
    return range(min(ends), max(ends) + 1)


def read_constraints(path, bit=FAR_BIT, cell_name=CELL):
    """Setup and hold of D[bit] against CLK at this bench's slews, {(kind, sense): ns}. A pin
    group of the bit inside the bus D takes the place of the bus's own timing."""
    path = Path(path)
    where = str(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MacroholdError(f"{where}: {error.strerror}") from None
    library = only(parse_liberty(text, where), "library", None, where)
    unit = library["simple"].get("time_unit")
    if unit != "1ns":
        raise MacroholdError(f"{where}: time_unit is {unit!r}, not '1ns'")
    cell = only(library, "cell", cell_name, where)
    inside = f"{where}, cell {cell_name}"
    bus = only(cell, "bus", "D", inside)
    if bit not in bus_width(library, cell, bus, inside):
        raise MacroholdError(f"{inside}: bus D has no bit {bit}")
    own = children(bus, "pin", f"D[{bit}]")
    if len(own) > 1:
        raise MacroholdError(f"{inside}: {len(own)} groups pin (D[{bit}]) in bus D")

    found = {}
    for kind, timing_type in KINDS.items():
        timings = []
        for group in own + [bus]:
            timings = [t for t in children(group, "timing")
                       if t["simple"].get("timing_type") == timing_type
                       and t["simple"].get("related_pin") == "CLK"]
            if timings:
                break
        if len(timings) != 1:
            raise MacroholdError(f"{inside}: {len(timings)} {timing_type} groups of D[{bit}] "
                                 f"against CLK, not one")
        for sense, table in SENSES.items():
            what = f"{timing_type} {table} of D[{bit}]"
            found[(kind, sense)] = constraint(library, only(timings[0], table, None, f"{inside}, {what}"),
                                              what, inside).at(SLEW_NS, SLEW_NS)
    return found


# CASES

def short_of(value, tdelta):
    """A constraint moved toward its failing side, by SHORT of its size or SHORT_TDELTA (ns)."""
    return value - max(SHORT * abs(value), SHORT_TDELTA * tdelta)


@dataclass(frozen=True)
class Case:
    kind: str       # setup or hold
    sense: str      # D's constrained edge: rise or fall
    margin: str     # works, at the constraint, or short of it
    constraint: float   # ns, from the Liberty
    tdelta: float       # ns
    arrive: float = None    # hold: D takes the value to capture this long before CLK (ns)

    @property
    def name(self):
        return f"{self.kind}_{self.sense}_{self.margin}"

    @property
    def offset(self):
        """setup: D's edge this long before CLK rises; hold: D leaves the captured value this long
        after it (ns)."""
        return short_of(self.constraint, self.tdelta) if self.margin == "short" else self.constraint

    @property
    def new(self):
        """The value the bit must capture. A hold case captures the level that D's constrained
        edge leaves."""
        rising = self.sense == "rise"
        return int(rising) if self.kind == "setup" else int(not rising)

    @property
    def stored(self):
        return 1 - self.new

    @property
    def expected(self):
        return "captured" if self.margin == "works" else "disturbed"


def cases(constraints, tdelta):
    arrive = {sense: constraints[("setup", flop.arrival_edge(sense))] for sense in SENSES}
    return [Case(kind, sense, margin, constraints[(kind, sense)], tdelta,
                 arrive[sense] if kind == "hold" else None)
            for kind in KINDS for sense in SENSES for margin in MARGINS]


def timeline(case):
    """CLK's rising edge, D's edges (50 % points) and the stop time, in ns. D starts at the stored
    level."""
    lead, tdelta = LEAD_TDELTA * case.tdelta, case.tdelta
    if case.kind == "setup":
        edge = lead + max(case.offset, 0.0)
        changes = [edge - case.offset]
    elif case.arrive is None:
        raise MacroholdError(f"{case.name}: a hold case with no arrival of D")
    else:
        edge = lead + max(case.arrive, 0.0)
        changes = [edge - case.arrive, edge + case.offset]
    if any(later - earlier < flop.ramp_ns(SLEW_NS) for earlier, later in zip(changes, changes[1:])):
        raise MacroholdError(f"{case.name}: D's edges at {changes[0]:.4g} and {changes[1]:.4g} ns "
                             f"overlap")
    stop = max(edge, *changes) + SETTLE_TDELTA * tdelta
    return {"edge": edge, "changes": changes, "stop": stop}


# DECKS

def pwl(start, edges):
    """A logic source that rests at start and changes at each 50 % time (ns), on VDD."""
    half = flop.ramp_ns(SLEW_NS) / 2
    level = start
    points = [(0.0, level)]
    for at in edges:
        points += [(at - half, level), (at + half, 1 - level)]
        level = 1 - level
    # corners on a 1 ps grid, as ngspice-45 stops with 'timestep too small' on a corner off it
    return "PWL(" + " ".join(f"{at:.3f}n {'{vdd}' if value else '0'}" for at, value in points) + ")"


def start_line(path=SIGNOFF, cell=CELL):
    """The macro's start nets from signoff's table, {net: 0 or 1 (VDD)}."""
    table = read_toml(path, MacroholdError, "missing signoff table")
    rows = [row for row in table.get("cell", []) if row.get("name") == cell]
    if len(rows) != 1 or not isinstance(rows[0].get("start"), dict) or not rows[0]["start"]:
        raise MacroholdError(f"{path}: no start line of {cell}")
    levels = {}
    for net, value in rows[0]["start"].items():
        value = str(value).strip().lower()
        if value not in ("0", "vdd"):
            raise MacroholdError(f"{path}: start of {net} is '{value}', neither 0 nor vdd")
        levels[net.lower()] = int(value == "vdd")
    return levels


def initial(start, bit, stored):
    """Start levels of every slice with bit holding stored. The start line stores 0 with D and
    CLK low, and its complement stores 1 with D high."""
    prefix = PREFIX.format(bit=bit)
    if not any(net.startswith(prefix) for net in start):
        raise MacroholdError(f"the start line sets no net of bit {bit} ({prefix}*)")
    return {net: (1 - level if stored and net.startswith(prefix) else level)
            for net, level in start.items()}


def netlist_check(path, bit, start):
    """The macro's ports in PORTS order, and every start net and the bit's QF in its body."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").lower().splitlines()
    except OSError as error:
        raise MacroholdError(f"{path}: {error.strerror}") from None
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    heads = [line.split() for line in joined if line.split()[:2] == [".subckt", CELL]]
    if len(heads) != 1:
        raise MacroholdError(f"{path}: {len(heads)} .subckt {CELL}, not one")
    ports = [word for word in heads[0][2:] if "=" not in word]
    if ports != [port.lower() for port in PORTS]:
        raise MacroholdError(f"{path}: the ports of {CELL} are {' '.join(ports)}, not "
                             f"{' '.join(PORTS)}")
    words = set(" ".join(joined).split())
    wanted = list(start) + [PREFIX.format(bit=bit) + QF_NET]
    missing = [net for net in wanted if net not in words]
    if missing:
        raise MacroholdError(f"{path}: no net {', '.join(missing[:4])}"
                             f"{' and more' if len(missing) > 4 else ''}")


def deck(case, header, netlist, bit, levels):
    times = timeline(case)
    wiring = {"CLK": "clk", "ISO": "0", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
    for k in range(BITS):
        wiring.update({f"D[{k}]": "d" if k == bit else "0", f"Q[{k}]": f"q{k}",
                       f"CTRL[{k}]": f"ctrl{k}"})
    window = f"from={times['stop'] - REST_NS:.4f}n to={times['stop']:.4f}n"
    qf = f"x0.{PREFIX.format(bit=bit)}{QF_NET}"
    starts = [f"v(x0.{net})={'{vdd}' if level else 0}" for net, level in sorted(levels.items())]
    lines = [f"{CELL} {case.name} on bit {bit}, {case.offset:.4f} ns", header,
             ".options method=gear", f".include {Path(netlist).resolve()}",
             "VDD vdd 0 {vdd}", "VDDH vddh 0 {vddh}",
             f"VCLK clk 0 {pwl(0, [times['edge']])}",
             f"VD d 0 {pwl(case.stored, times['changes'])}",
             f"X0 {' '.join(wiring[port] for port in PORTS)} {CELL}"]
    lines += [f"C{k} q{k} 0 {LOAD_PF}p" for k in range(BITS)]
    lines += [".ic " + " ".join(starts[k:k + 8]) for k in range(0, len(starts), 8)]
    lines += [f".meas tran vdd_v avg v(vdd) {window}",
              f".meas tran q_min min v(q{bit}) {window}",
              f".meas tran q_max max v(q{bit}) {window}",
              f".meas tran qf_min min v({qf}) {window}",
              f".meas tran qf_max max v({qf}) {window}",
              # a stop time on the step grid makes ngspice-45 end with 'timestep too small'
              f".tran {STEP_PS}p {times['stop'] + STEP_PS * 0.37e-3:.4f}n 0 {STEP_PS}p", ".end"]
    return "\n".join(lines) + "\n"


# JUDGEMENT

def levels_of(log, where):
    return figure.parsed(log, FIGURES, where, MacroholdError)


def outcome(found, new):
    """'captured' when Q and QF both stay within LEVEL of VDD of the new value's rail over the end
    of the run, 'kept' when both stay at the old value's, else 'wrong'. A level between the rails
    is 'wrong', which fails a case at its constraint and counts as disturbed short of it."""
    vdd = figure.positive("VDD", found.get("vdd_v"), MacroholdError)

    def at(value):
        return all(abs(figure.finite(name, found.get(name), MacroholdError) - value * vdd)
                   <= LEVEL * vdd for name in FIGURES[1:])

    if at(new):
        return "captured"
    return "kept" if at(1 - new) else "wrong"


def missed(case, result):
    if case.expected == "captured":
        return result != "captured"
    return result == "captured"


# RUNS

def run_case(case, header, netlist, bit, levels, folder):
    where = Path(folder) / case.name
    started = time.monotonic()
    try:
        spice.run(deck(case, header, netlist, bit, levels), where, [])
        log = (where / "run.log").read_text(errors="replace")
    except (spice.SpiceError, RuleError, OSError) as error:
        raise MacroholdError(f"{case.name}: {error}") from None
    found = levels_of(log, str(where / "run.log"))
    return found, outcome(found, case.new), time.monotonic() - started


def simulate(all_cases, header, netlist, bit, start, folder, workers):
    """Every case in its own run, at most workers at a time; results in case order and the
    processor time of the runs (s)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(all_cases)))) as pool:
        results = list(pool.map(
            lambda case: run_case(case, header, netlist, bit, initial(start, bit, case.stored),
                                  folder), all_cases))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return results, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


# REPORT

def describe(case, found, result):
    edge = "D" if case.kind == "setup" else f"D arrives {case.arrive:.4f} ns before CLK and leaves"
    where = "before" if case.kind == "setup" else "after"
    verdict = "as expected" if not missed(case, result) else "MISS"
    return (f"{case.name}: writes {case.new} over {case.stored}, {edge} {case.offset:+.4f} ns "
            f"{where} CLK (Liberty {case.constraint:+.4f}), {result}, expected {case.expected}, "
            f"{verdict}; Q {found['q_min']:.3f} to {found['q_max']:.3f} V, "
            f"QF {found['qf_min']:.3f} to {found['qf_max']:.3f} V")


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MacroholdError(message)


def main(argv=None):
    parser = Parser(prog="macrohold", description=f"Setup and hold of one bit of {CELL} on the "
                                                  "whole extracted macro.")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--netlist", type=Path,
                        help="the macro (default: $SIGNOFF_NETLIST, else its extracted netlist)")
    parser.add_argument("--lib", type=Path, help=f"default: lib/{CELL}_CORNER.lib")
    parser.add_argument("--folder", type=Path,
                        help="work folder (default: $SIGNOFF_DIR, else build/macrohold/CORNER)")
    parser.add_argument("--bit", type=int, default=FAR_BIT)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    try:
        options = parser.parse_args(argv)
        corner = options.corner or os.environ.get("SIGNOFF_CORNER")
        if corner and not options.folder and not os.environ.get("SIGNOFF_DIR"):
            options.folder = ROOT / "build" / "macrohold" / corner
        corner, folder, header = figure.bench_setting(options, MacroholdError)
        if corner not in TDELTA_NS:
            raise MacroholdError(f"no t-delta for the corner {corner}")
        if not 0 <= options.bit < BITS:
            raise MacroholdError(f"--bit {options.bit} is not a bit of {CELL}")
        netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        netlist = Path(netlist) if netlist else spice.extracted(CELL)
        lib = options.lib or ROOT / "lib" / f"{CELL}_{corner}.lib"
        constraints = read_constraints(lib, options.bit)
        start = start_line()
        netlist_check(netlist, options.bit, start)
        all_cases = cases(constraints, TDELTA_NS[corner])
        for case in all_cases:
            timeline(case)

        started = time.monotonic()
        results, cost = simulate(all_cases, header, netlist, options.bit, start, folder,
                                 options.workers)
        wall = time.monotonic() - started
    except (MacroholdError, spice.SpiceError, RuleError, OSError) as error:
        print(f"macrohold: {error}", file=sys.stderr)
        return 1

    misses = sum(missed(case, result) for case, (_, result, _) in zip(all_cases, results))
    print(f"misses = {misses}")
    print(f"core_s = {cost:.1f}")

    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"* bit {options.bit} of {netlist} at {corner}, constraints from {lib}")
    for case, (found, result, _) in zip(all_cases, results):
        print(f"* {describe(case, found, result)}")
    print(f"* {len(all_cases)} runs, largest step {STEP_PS} ps, judged {SETTLE_TDELTA} t-delta of "
          f"{TDELTA_NS[corner]} ns after the last change, {cost:.1f} core-seconds, "
          f"{wall:.1f} s wall on {max(1, min(options.workers, len(all_cases)))} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
