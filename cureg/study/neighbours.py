import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..char import flop, macroq, measure
from ..char.liberty import THRESHOLDS
from ..rules import ROOT, RuleError
from . import figure
from .macrohold import BITS, CELL, PORTS, TDELTA_NS, MacroholdError, children, netlist_check, only, parse_liberty
from .qnload import QnloadError, delays_at, missed

# Each write after the first is measured. Against 0x55 and 0xAA, where every bit moves opposite
# to its neighbours, 0xFF over 0xAA and 0x55 over 0xFF move every other bit with its neighbours
# still, and 0x00 over 0xFF and 0xFF over 0x00 move every bit with its neighbours.
WORDS = [0x55, 0xAA, 0xFF, 0x00, 0xFF, 0x55]
POINTS = [(flop.SLEWS[1], flop.LOADS[1]), (flop.SLEWS[0], flop.LOADS[0])]   # CLK slew, load on every Q (ns, pF)


class NeighboursError(ValueError):
    pass


def bits_of(value):
    return [(value >> k) & 1 for k in range(BITS)]


# LIBERTY

def read_tables(path, points=POINTS):
    """Each Q[k]'s CLK to Q delay at every point, {(k, edge, slew, load): ns}."""
    path = Path(path)
    where = str(path)
    try:
        library = only(parse_liberty(path.read_text(), where), "library", None, where)
        if library["simple"].get("time_unit") != "1ns":
            raise NeighboursError(f"{where}: time_unit is not '1ns'")
        bus = only(only(library, "cell", CELL, where), "bus", "Q", f"{where}, cell {CELL}")
        found = {}
        for k in range(BITS):
            inside = f"{where}, cell {CELL}, pin Q[{k}]"
            pin = only(bus, "pin", f"Q[{k}]", f"{where}, cell {CELL}, bus Q")
            timings = [t for t in children(pin, "timing") if t["simple"].get("related_pin") == "CLK"]
            if len(timings) != 1:
                raise NeighboursError(f"{inside}: {len(timings)} timing groups related to CLK, not one")
            for edge in ("rise", "fall"):
                for slew, load in points:
                    row = delays_at(timings[0], edge, slew, f"Q[{k}]", inside)
                    matches = [value for point, value in row.items() if abs(point - load) < 1e-12]
                    if not matches:
                        raise NeighboursError(f"{inside}: cell_{edge} has no load point at {load:g} pF")
                    found[(k, edge, slew, load)] = matches[0]
    except OSError as error:
        raise NeighboursError(f"{where}: {error.strerror}") from None
    except (MacroholdError, QnloadError) as error:
        raise NeighboursError(str(error)) from None
    return found


# RUNS

def plan(tdelta_ns, slew, words=WORDS):
    """CLK and D edges of one run, as cureg macro's own CLK to Q runs take them, and the writes
    after the first, {at, slew, word, before, stop}."""
    high, low = macroq.HIGH_TDELTA * tdelta_ns, macroq.LOW_TDELTA * tdelta_ns
    rise = flop.START_NS + low
    clock = [(rise, macroq.DATA_SLEW)]
    data = {k: [] for k in range(BITS)}
    writes, stored = [], bits_of(words[0])
    for value in words[1:]:
        fall = rise + high
        clock.append((fall, clock[-1][1]))
        new = bits_of(value)
        for k in range(BITS):
            if new[k] != stored[k]:
                data[k].append((fall, macroq.DATA_SLEW))
        rise = fall + low
        clock.append((rise, slew))
        writes.append({"at": rise, "slew": slew, "word": new, "before": stored, "stop": rise + high})
        stored = new
    return {"clock": clock, "data": data, "writes": writes, "start": bits_of(words[0]),
            "tstop": writes[-1]["stop"]}


def neighbours(write, k):
    """How each neighbour of bit k moves in a write: 'still', 'same' or 'opposite'."""
    moves = [write["word"][j] - write["before"][j] for j in range(BITS)]
    return ["still" if moves[j] == 0 else "same" if moves[j] == moves[k] else "opposite"
            for j in (k - 1, k + 1) if 0 <= j < BITS]


def measure_run(waves, run, vdd):
    """CLK to Q of every bit that a write moves, [(write index, k, edge, ns)]. Every Q must hold
    its new level within LEVEL of VDD before CLK falls."""
    missing = [name for name in ["time", "v(clk)"] + [f"v(q_{k})" for k in range(BITS)] if name not in waves]
    if missing:
        raise NeighboursError(f"the run has no {', '.join(missing)}")
    t = waves["time"]
    half = THRESHOLDS["delay"] / 100 * vdd
    found = []
    for index, write in enumerate(run["writes"]):
        ramp = flop.ramp_ns(write["slew"])
        start, stop = (write["at"] - ramp) * 1e-9, (write["stop"] - ramp) * 1e-9
        try:
            t_in = measure.crossing(t, waves["v(clk)"], half, True, start, stop)
            for k in range(BITS):
                v = waves[f"v(q_{k})"]
                if not flop.holds(t, v, write["word"][k], vdd, stop):
                    raise NeighboursError(f"Q[{k}] did not settle at {write['word'][k]} after the write at "
                                          f"{write['at']:.4g} ns")
                if write["word"][k] != write["before"][k]:
                    rising = write["word"][k] == 1
                    t_out = measure.crossing(t, v, half, rising, t_in, stop)
                    found.append((index, k, "rise" if rising else "fall", (t_out - t_in) * 1e9))
        except (measure.MeasureError, flop.FlopError) as error:
            raise NeighboursError(f"the write at {write['at']:.4g} ns: {error}") from None
    return found


def run_point(point, netlist, corner, header, folder):
    slew, load = point
    run = plan(TDELTA_NS[corner], slew)
    text, names = macroq.deck(netlist, CELL, PORTS, corner, run, load, header)
    try:
        waves, _ = flop.simulate(Path(folder) / f"slew{slew * 1e3:g}_load{load * 1e3:g}", text, names,
                                 run["tstop"])
    except (flop.FlopError, measure.MeasureError) as error:
        raise NeighboursError(str(error)) from None
    return run, measure_run(waves, run, spice.CORNERS[corner]["vdd"])


def rows(point, run, found, tables):
    """(slew, load, word, k, edge, neighbours, measured, table, miss) of every delay."""
    slew, load = point
    out = []
    for index, k, edge, value in found:
        write = run["writes"][index]
        table = tables[(k, edge, slew, load)]
        word = sum(bit << j for j, bit in enumerate(write["word"]))
        out.append((slew, load, word, k, edge, neighbours(write, k), value, table, missed(value, table)))
    return out


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise NeighboursError(message)


def main(argv=None):
    parser = Parser(prog="neighbours", description=f"CLK to Q of every bit of {CELL} whatever its "
                                                   "neighbours write, against the Liberty.")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--netlist", type=Path,
                        help="the macro (default: $SIGNOFF_NETLIST, else its extracted netlist)")
    parser.add_argument("--lib", type=Path, help=f"default: lib/{CELL}_CORNER.lib")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    try:
        options = parser.parse_args(argv)
        corner, folder, header = figure.bench_setting(options, NeighboursError)
        if corner not in TDELTA_NS:
            raise NeighboursError(f"no t-delta for the corner {corner}")
        netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        netlist = Path(netlist) if netlist else spice.extracted(CELL)
        netlist_check(netlist, 0, {})
        lib = options.lib or ROOT / "lib" / f"{CELL}_{corner}.lib"
        tables = read_tables(lib)

        started = time.monotonic()
        before = figure.core_seconds()
        with ThreadPoolExecutor(max_workers=max(1, min(options.workers, len(POINTS)))) as pool:
            done = list(pool.map(lambda point: run_point(point, netlist, corner, header, folder), POINTS))
        cost = figure.core_seconds() - before
        table = [row for point, (run, found) in zip(POINTS, done) for row in rows(point, run, found, tables)]
    except (NeighboursError, MacroholdError, QnloadError, spice.SpiceError, RuleError, OSError) as error:
        print(f"neighbours: {error}", file=sys.stderr)
        return 1

    print(f"misses = {sum(row[-1] for row in table)}")
    print(f"core_s = {cost:.1f}")
    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"* {corner}, tables from {lib}, words {', '.join(f'0x{w:02X}' for w in WORDS)}")
    worst = {}
    for slew, load, word, k, edge, around, value, reference, miss in table:
        error = 100 * (value - reference) / reference
        key = (slew, load, k, edge)
        if key not in worst or abs(error) > abs(worst[key][0]):
            worst[key] = (error, word, around, value, reference, miss)
        if miss:
            print(f"* MISS {slew * 1e3:g} ps, {load * 1e3:g} fF, 0x{word:02X}: Q[{k}] {edge} with neighbours "
                  f"{' and '.join(around)}, {value * 1e3:.1f} against {reference * 1e3:.1f} ps ({error:+.1f}%)")
    for (slew, load, k, edge), (error, word, around, value, reference, _) in sorted(worst.items()):
        print(f"* farthest {slew * 1e3:g} ps, {load * 1e3:g} fF, Q[{k}] {edge}: {error:+.1f}% in 0x{word:02X} "
              f"with neighbours {' and '.join(around)} ({value * 1e3:.1f} against {reference * 1e3:.1f} ps)")
    print(f"* {len(POINTS)} runs, {cost:.1f} core-seconds, {time.monotonic() - started:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
