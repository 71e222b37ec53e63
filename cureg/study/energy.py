import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from .. import spice
from ..netlist import NetlistError, read_extracted
from ..rules import ROOT, Rules
from . import figure

# CLOCKING AND LOADS
PERIOD_NS = 10.0        # long enough for the TFF's CLK to QF of about 2 ns at slow
START_NS = 1.0          # first rising CLK edge
EDGE_PS = 60            # 0 to 100 % ramp of CLK and D
DATA_NS = 2.5           # D moves this long after a rising edge, while the master is closed
QUIET_NS = 1.0          # each measured cycle starts and ends this long before a rising edge
LOAD_FF = 5.0           # on every output
STEP_PS = 20            # largest time step
WARMUP = 2              # cycles before the measured ones
CYCLES = 20             # measured cycles in each run
ACTIVITIES = (0.0, 0.1, 0.2, 0.4)
RAIL_PCT = 10           # Q off its rail, in percent of VDD, before a state counts as lost
OUT = ROOT / "build" / "study" / "energy"


class EnergyError(ValueError):
    pass


checked = partial(figure.finite, error=EnergyError)


@dataclass(frozen=True)
class Cell:
    roles: dict         # port: data, clock, output, supply, ground or high
    clock_nets: tuple   # outputs of the clock inverters inside the cell
    with_q: tuple       # storage nets at Q's level while D = Q
    against_q: tuple    # storage nets at the opposite level
    inverted: tuple     # outputs at the opposite level


# The kit's schematic of sg13g2_dfrbp_1 drives clkneg from CLK and clkpos from clkneg
# (XN2/XP2 and XN3/XP3). RESET_B is held high by a source of its own.
CELLS = {
    "cureg_tff_1": Cell(
        roles={"D": "data", "CLK": "clock", "Q": "output", "QN": "output", "QF": "output",
               "VDD": "supply", "VSS": "ground"},
        clock_nets=("cn", "cp"),
        with_q=("msetup", "mfdbk", "shold", "dshold"),
        against_q=("mhold", "dmhold", "sdata", "ssetup", "sfdbk"),
        inverted=("QN",)),
    "sg13g2_dfrbp_1": Cell(
        roles={"D": "data", "CLK": "clock", "Q": "output", "Q_N": "output", "RESET_B": "high",
               "VDD": "supply", "VSS": "ground"},
        clock_nets=("clkneg", "clkpos"),
        with_q=("net4", "net5"),
        against_q=("db", "net6", "net2", "net1"),
        inverted=("Q_N",)),
}


def cell_entry(cell):
    if cell not in CELLS:
        raise EnergyError(f"no pin table for {cell}; there is one for {', '.join(CELLS)}")
    return CELLS[cell]


def resolved(workers):
    """The workers given, or one a core that this process may use."""
    workers = len(os.sched_getaffinity(0)) if workers is None else workers
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise EnergyError(f"{workers} workers")
    return workers


# EXTRACTED NETLIST

def read(path, cell):
    """The cell's .subckt in an extracted netlist."""
    try:
        return read_extracted(path, cell, Rules().devices)
    except NetlistError as error:
        raise EnergyError(str(error)) from None


def netlist_for(cell, netlist=None):
    if netlist is not None:
        return Path(netlist)
    try:
        return spice.extracted(cell)
    except spice.SpiceError as error:
        raise EnergyError(str(error)) from None


def extracted_cell(cell, netlist=None):
    """The netlist, read and held to the cell's pin table and its named nets."""
    entry = cell_entry(cell)
    found = read(netlist_for(cell, netlist), cell)
    if sorted(found.ports) != sorted(entry.roles):
        raise EnergyError(f"{found.path}: {cell} has ports {' '.join(found.ports)}, its pin table "
                          f"{' '.join(entry.roles)}")
    missing = [net for net in entry.clock_nets + entry.with_q + entry.against_q
               if net not in found.nets()]
    if missing:
        raise EnergyError(f"{found.path}: no net {', '.join(missing)} in {cell}")
    return found


# DECKS

def deck_nets(cell, extracted):
    """A deck net for each port in the netlist's order."""
    entry = cell_entry(cell)
    named = {"data": "d", "clock": "clk", "supply": "vdd", "ground": "vss", "high": "held"}
    return [port.lower() if entry.roles[port] == "output" else named[entry.roles[port]]
            for port in extracted.ports]


def fixture(cell, extracted, corner, title):
    """Title, models, netlist, the instance X0 with its supplies and a load on each output."""
    entry = cell_entry(cell)
    lines = [title, spice.header(corner), f".include {extracted.path.resolve()}",
             f"X0 {' '.join(deck_nets(cell, extracted))} {cell}",
             "VDD vdd 0 {vdd}", "VSS vss 0 0"]
    if "high" in entry.roles.values():
        lines.append("VHELD held 0 {vdd}")
    lines += [f"C{port} {port.lower()} 0 {LOAD_FF:g}f"
              for port in extracted.ports if entry.roles[port] == "output"]
    return lines


def pattern(activity, cycles=CYCLES):
    """Measured cycles in which D moves: cycle j when round((j + 1) a) > round(j a), halves
    rounded up. The changes are evenly spread and none falls in the last cycle, so each one is
    captured inside the measured cycles."""
    activity = checked("activity", activity)
    count = activity * cycles
    if not 0 <= activity <= 0.5 or abs(count - round(count)) > 1e-9:
        raise EnergyError(f"activity {activity:g} is not a whole number of changes in {cycles} "
                          f"cycles between 0 and half of them")
    return [j for j in range(cycles) if rounded((j + 1) * activity) > rounded(j * activity)]


def rounded(value):
    return math.floor(value + 0.5 + 1e-9)


def edge_ns(k):
    return START_NS + k * PERIOD_NS


def data_levels(activity, cycles=CYCLES):
    """D at the rising edge of each cycle, warm-up cycles included, and the cycles in which D
    moves after that edge. D starts low."""
    moves = {WARMUP + j for j in pattern(activity, cycles)}
    levels, level = [], 0
    for k in range(WARMUP + cycles):
        levels.append(level)
        if k in moves:
            level = 1 - level
    return levels, moves


def energy_deck(cell, extracted, corner, activity, cycles=CYCLES):
    # Every breakpoint lies on the 20 ps grid of the largest step. Breakpoints an odd number of
    # 10 ps apart let quiet steps land a rounding error short of the next one, and ngspice then
    # stops with a timestep too small.
    levels, moves = data_levels(activity, cycles)
    edge, half = EDGE_PS / 1000, PERIOD_NS / 2
    stop = edge_ns(WARMUP + cycles)
    points, level = [(0.0, 0)], 0
    for k in sorted(moves):
        when = edge_ns(k) + DATA_NS
        points += [(when, level), (when + edge, 1 - level)]
        level = 1 - level
    data = " ".join(f"{t:.6g}n {{{v}*vdd}}" for t, v in points)
    lines = fixture(cell, extracted, corner, f"{cell} energy per cycle at activity {activity:g}")
    lines += [f"VCLK clk 0 PULSE(0 {{vdd}} {START_NS:g}n {EDGE_PS}p {EDGE_PS}p "
              f"{half - edge:.6g}n {PERIOD_NS:g}n)",
              f"VD d 0 PWL({data})",
              ".control",
              f"tran {STEP_PS}p {stop:.6g}n",
              f"meas tran vdd_v find v(vdd) at={START_NS / 2:g}n",
              f"meas tran supply_c integ i(vdd) from={edge_ns(WARMUP) - QUIET_NS:.6g}n "
              f"to={stop - QUIET_NS:.6g}n"]
    # Q just before the next rising edge, against D at the edge that wrote it
    for j in range(cycles):
        lines.append(f"meas tran q{j}_v find v(q) at={edge_ns(WARMUP + j + 1) - QUIET_NS:.6g}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [levels[WARMUP + j] for j in range(cycles)]


def inverters(extracted, supply, ground):
    """Input net of each static inverter's output net: NMOS from the output to the ground rail
    and PMOS from the supply rail, all on one gate, and no other device to a rail. A folded
    device is several fingers in parallel."""
    pulls = {}
    for device in extracted.devices:
        rail = ground if device.kind == "n" else supply
        if rail in (device.drain, device.source):
            output = device.source if device.drain == rail else device.drain
            pulls.setdefault(output, []).append((device.kind, device.gate))
    return {output: pull[0][1] for output, pull in pulls.items()
            if {kind for kind, _ in pull} == {"n", "p"} and len({gate for _, gate in pull}) == 1}


def state_levels(cell, extracted, q, clock):
    """Logic level of every net that the state sets: the inputs, the listed storage nets and
    every inverter output that follows from them."""
    entry = cell_entry(cell)
    port = {role: name for name, role in entry.roles.items()}
    levels = {port["data"]: q, port["clock"]: clock}
    levels |= {name: 1 for name, role in entry.roles.items() if role == "high"}
    both = set(entry.with_q) & set(entry.against_q)
    if both:
        raise EnergyError(f"{cell}: {', '.join(sorted(both))} listed at both levels")
    levels |= {net: q for net in entry.with_q} | {net: 1 - q for net in entry.against_q}
    driven = inverters(extracted, port["supply"], port["ground"])
    while True:
        found = {output: 1 - levels[source] for output, source in driven.items()
                 if source in levels and output not in levels}
        if not found:
            break
        levels |= found
    for output, source in driven.items():
        if output in levels and source in levels and levels[output] == levels[source]:
            raise EnergyError(f"{cell}: the state Q = {q} sets {source} and its inverter's "
                              f"output {output} both to {levels[output]}")
    return levels


def leakage_deck(cell, extracted, corner, q, clock):
    """The operating point with D = Q, both latches storing Q, and CLK held. Every net that the
    state sets, inputs aside, is given to ngspice as a nodeset."""
    # With the storage nets alone as nodesets, the first pass fails to converge and gmin
    # stepping, which drops them, finds the other state.
    entry = cell_entry(cell)
    lines = fixture(cell, extracted, corner, f"{cell} leakage with Q = {q} and CLK = {clock}")
    lines += [f"VCLK clk 0 {{{clock}*vdd}}", f"VD d 0 {{{q}*vdd}}"]
    nets = dict(zip(extracted.ports, deck_nets(cell, extracted)))
    levels = state_levels(cell, extracted, q, clock)
    held = [net for net, level in levels.items()
            if net not in entry.roles or entry.roles[net] == "output"]
    lines.append(".nodeset " + " ".join(
        f"v({nets.get(net, 'x0.' + net)})={levels[net] * spice.CORNERS[corner]['vdd']:g}"
        for net in held))
    lines += [".control", "op", "let supply_a = i(vdd)", "let q_v = v(q)", "let vdd_v = v(vdd)",
              "print supply_a", "print q_v", "print vdd_v", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def terminals(device, net):
    return [name for name in ("drain", "gate", "source") if getattr(device, name) == net]


def device_deck(jobs):
    """Single devices, each on its own ammeter from a 0 to VDD to 0 swing on the terminals it
    has on the net. Its other terminals sit at its kind's rail, and a gate off the net holds the
    device off."""
    lines = ["Charge of single devices from an extracted netlist",
             "VDD vdd 0 {vdd}",
             "VIN in 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)"]
    for k, (_, device, on) in enumerate(jobs):
        rail = "0" if device.kind == "n" else "vdd"
        nets = [f"s{k}" if name in on else rail for name in ("drain", "gate", "source")]
        lines += [f"XD{k} {' '.join(nets)} {rail} {device.model} {device.params}",
                  f"VA{k} in s{k} 0"]
    lines += [".control", "tran 5p 5n", "meas tran vdd_v find v(vdd) at=0.5n"]
    for k in range(len(jobs)):
        lines += [f"meas tran c{k}_rise integ i(VA{k}) from=0.5n to=2.9n",
                  f"meas tran c{k}_fall integ i(VA{k}) from=2.9n to=5n"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def run_all(jobs, workers):
    """(deck, folder, expected figures) jobs in parallel, one ngspice run a folder."""
    workers = resolved(workers)

    def one(job):
        deck, folder, expect = job
        try:
            return spice.run(deck, folder, expect)
        except spice.SpiceError as error:
            raise EnergyError(str(error)) from None

    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(one, jobs))


def folder_for(cell, corner, folder):
    return Path(folder) if folder is not None else OUT / f"{cell}_{corner}"


# ENERGY PER CYCLE

def energy_from(figures, levels, vdd, cycles=CYCLES, where="energy run"):
    """fJ a cycle from the supply's charge, once Q has followed D in every measured cycle."""
    for j, level in enumerate(levels):
        q = checked(f"q{j}_v", figures.get(f"q{j}_v"))
        if abs(q - level * vdd) > RAIL_PCT / 100 * vdd:
            raise EnergyError(f"{where}: Q is {q:.3f} V at the end of cycle {j}, "
                              f"not {level * vdd:g} V")
    charge = checked("supply_c", figures.get("supply_c"))
    if charge >= 0:
        raise EnergyError(f"{where}: the supply took in {charge:.4g} C rather than give it")
    return -charge * vdd / cycles * 1e15


def energies(cell, corner, activities=ACTIVITIES, netlist=None, workers=None, folder=None,
             cycles=CYCLES):
    """Energy per clock cycle (fJ) drawn from the cell's VDD source, at each activity."""
    extracted = extracted_cell(cell, netlist)
    vdd = spice.CORNERS[corner]["vdd"]
    base = folder_for(cell, corner, folder)
    jobs, expected = [], []
    for activity in activities:
        deck, levels = energy_deck(cell, extracted, corner, activity, cycles)
        names = ["vdd_v", "supply_c"] + [f"q{j}_v" for j in range(cycles)]
        jobs.append((deck, base / f"activity_{round(100 * activity):02d}", names))
        expected.append(levels)
    found = run_all(jobs, workers)
    return {activity: energy_from(figures, levels, vdd, cycles, str(job[1]))
            for activity, figures, levels, job in zip(activities, found, expected, jobs)}


def energy_per_cycle(cell, corner, activity, netlist=None, workers=None, folder=None,
                     cycles=CYCLES):
    return energies(cell, corner, [activity], netlist, workers, folder, cycles)[activity]


# LEAKAGE

STATES = [(q, clock) for q in (0, 1) for clock in (0, 1)]


def leakage_from(figures, q, vdd, where="leakage run"):
    """nW from the supply's current, once Q holds its state."""
    level = checked("q_v", figures.get("q_v"))
    if abs(level - q * vdd) > RAIL_PCT / 100 * vdd:
        raise EnergyError(f"{where}: Q settled at {level:.3f} V, not {q * vdd:g} V")
    current = checked("supply_a", figures.get("supply_a"))
    if current >= 0:
        raise EnergyError(f"{where}: the supply takes in {current:.4g} A rather than give it")
    return -current * vdd * 1e9


def leakage_states(cell, corner, netlist=None, workers=None, folder=None):
    """Leakage (nW) in each state (Q, CLK), with D = Q."""
    extracted = extracted_cell(cell, netlist)
    vdd = spice.CORNERS[corner]["vdd"]
    base = folder_for(cell, corner, folder)
    jobs = [(leakage_deck(cell, extracted, corner, q, clock), base / f"leakage_q{q}_clk{clock}",
             ["supply_a", "q_v", "vdd_v"]) for q, clock in STATES]
    found = run_all(jobs, workers)
    return {state: leakage_from(figures, state[0], vdd, str(job[1]))
            for state, figures, job in zip(STATES, found, jobs)}


def leakage(cell, corner, netlist=None, workers=None, folder=None):
    """Mean leakage (nW) over the states of leakage_states."""
    values = leakage_states(cell, corner, netlist, workers, folder)
    return sum(values.values()) / len(values)


# CLOCK NETS

def wiring(extracted, net):
    """Wiring capacitance of a net to every other net, in farads."""
    return sum(value for first, second, value in extracted.capacitors if net in (first, second))


def device_jobs(extracted, nets):
    """(net, device, terminals on the net) for every device with a gate, drain or source there."""
    return [(net, device, on) for net in nets for device in extracted.devices
            if (on := terminals(device, net))]


def capacitance(figures, k, vdd):
    rise = checked(f"c{k}_rise", figures.get(f"c{k}_rise"))
    fall = checked(f"c{k}_fall", figures.get(f"c{k}_fall"))
    if not rise > 0 > fall:
        raise EnergyError(f"device run {k}: charge {rise:.4g} C on the rise and {fall:.4g} C on "
                          f"the fall, not one in and one out")
    return (rise - fall) / 2 / vdd


def clock_table(extracted, nets, jobs, charges):
    """Wiring, gate and diffusion capacitance of each net in farads, with their total."""
    table = {net: {"wiring": wiring(extracted, net), "gate": 0.0, "diffusion": 0.0}
             for net in nets}
    for (net, _, on), value in zip(jobs, charges):
        table[net]["gate" if "gate" in on else "diffusion"] += value
    for row in table.values():
        row["total"] = row["wiring"] + row["gate"] + row["diffusion"]
    return table


def clock_net_energy(cell, corner, netlist=None, workers=None, folder=None, nets=None):
    """Sum of C VDD^2 over the cell's internal clock nets in fJ, and the table of each net's
    capacitance in farads. A device's part comes from its own run (charge over swing), not
    from the cell's energy run."""
    extracted = extracted_cell(cell, netlist)
    nets = list(cell_entry(cell).clock_nets if nets is None else nets)
    unknown = [net for net in nets if net not in extracted.nets()]
    if unknown:
        raise EnergyError(f"{extracted.path}: no net {', '.join(unknown)} in {cell}")
    vdd = spice.CORNERS[corner]["vdd"]
    jobs = device_jobs(extracted, nets)
    if not jobs:
        raise EnergyError(f"{extracted.path}: no device on {', '.join(nets)}")

    # one deck a worker
    count = min(resolved(workers), len(jobs))
    base = folder_for(cell, corner, folder)
    groups = [list(range(k, len(jobs), count)) for k in range(count)]
    runs = [(spice.compose_text(device_deck([jobs[k] for k in group]), corner),
             base / f"devices_{n}",
             ["vdd_v"] + [f"c{k}_{edge}" for k in range(len(group)) for edge in ("rise", "fall")])
            for n, group in enumerate(groups)]
    found = run_all(runs, count)
    charges = [None] * len(jobs)
    for group, figures in zip(groups, found):
        for k, index in enumerate(group):
            charges[index] = capacitance(figures, k, vdd)

    table = clock_table(extracted, nets, jobs, charges)
    return sum(row["total"] for row in table.values()) * vdd * vdd * 1e15, table


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cureg.study.energy",
                                     description="energy per cycle, leakage and the clock nets' "
                                                 "C VDD^2 of a flip-flop")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--corner", default="typ", choices=sorted(spice.CORNERS))
    parser.add_argument("--netlist", help="extracted netlist (default: build/extracted/CELL.spice)")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a core)")
    args = parser.parse_args(argv)
    try:
        found = energies(args.cell, args.corner, netlist=args.netlist, workers=args.workers)
        states = leakage_states(args.cell, args.corner, args.netlist, args.workers)
        hand, table = clock_net_energy(args.cell, args.corner, args.netlist, args.workers)
    except EnergyError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    print(f"{args.cell} at {args.corner}, {PERIOD_NS:g} ns period, {LOAD_FF:g} fF on each output")
    print("| activity (%) | energy per cycle (fJ) |")
    print("|---|---|")
    for activity, value in found.items():
        print(f"| {100 * activity:g} | {value:.2f} |")
    print()
    print("| Q | CLK | leakage (nW) |")
    print("|---|---|---|")
    for (q, clock), value in states.items():
        print(f"| {q} | {clock} | {value:.3f} |")
    print(f"| mean | | {sum(states.values()) / len(states):.3f} |")
    print()
    print("| clock net | wiring (fF) | gates (fF) | diffusion (fF) | total (fF) |")
    print("|---|---|---|---|---|")
    for net, row in table.items():
        print(f"| {net} | {row['wiring'] * 1e15:.3f} | {row['gate'] * 1e15:.3f} | "
              f"{row['diffusion'] * 1e15:.3f} | {row['total'] * 1e15:.3f} |")
    print()
    print(f"sum of C VDD^2 over the clock nets {hand:.2f} fJ; zero-activity energy over it "
          f"{found[ACTIVITIES[0]] / hand:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
