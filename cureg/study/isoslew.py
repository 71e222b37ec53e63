import argparse
import bisect
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..char import flop, measure
from ..char.liberty import THRESHOLDS
from ..rules import ROOT, RuleError
from . import figure
from .macrohold import TDELTA_NS, MacroholdError, children, only, parse_liberty
from .qnload import QnloadError, missed, numbers

CELL = "cureg_bit_1"
ISSUED = [0.34, 0.362, 0.568]    # ISO slews (ns) at which the 3-point tables missed


class IsoslewError(ValueError):
    pass


# LIBERTY

def read_tables(path, cell=CELL):
    """The CTRL tables related to ISO, {edge: (slews, loads, rows)} in ns and pF."""
    path = Path(path)
    where = str(path)
    try:
        library = only(parse_liberty(path.read_text(), where), "library", None, where)
        if library["simple"].get("time_unit") != "1ns":
            raise IsoslewError(f"{where}: time_unit is not '1ns'")
        inside = f"{where}, cell {cell}, pin CTRL"
        pin = only(only(library, "cell", cell, where), "pin", "CTRL", f"{where}, cell {cell}")
        timings = [t for t in children(pin, "timing") if t["simple"].get("related_pin") == "ISO"]
        if len(timings) != 1:
            raise IsoslewError(f"{inside}: {len(timings)} timing groups related to ISO, not one")
        found = {}
        for edge in ("rise", "fall"):
            table = only(timings[0], f"cell_{edge}", None, inside)
            what = f"cell_{edge} of CTRL from ISO"
            slews, loads = (numbers(table["complex"].get(key, []), f"{key} of {what}", inside)
                            for key in ("index_1", "index_2"))
            values = numbers(table["complex"].get("values", []), f"values of {what}", inside)
            if len(values) != len(slews) * len(loads) or len(slews) < 2 or len(loads) < 2:
                raise IsoslewError(f"{inside}: {what} has {len(values)} values for {len(slews)} by "
                                   f"{len(loads)} index points")
            if slews != sorted(set(slews)) or loads != sorted(set(loads)):
                raise IsoslewError(f"{inside}: the index of {what} does not rise")
            found[edge] = (slews, loads, [values[k * len(loads):(k + 1) * len(loads)] for k in range(len(slews))])
    except OSError as error:
        raise IsoslewError(f"{where}: {error.strerror}") from None
    except (MacroholdError, QnloadError) as error:
        raise IsoslewError(str(error)) from None
    return found


def interpolated(table, slew, load):
    """The table's value between its points, linear along each index, as a timing tool reads it.
    A point outside the index is refused."""
    slews, loads, rows = table
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise IsoslewError(f"{slew:g} ns, {load:g} pF lies outside the table")
    i = min(bisect.bisect_right(slews, slew) - 1, len(slews) - 2)
    j = min(bisect.bisect_right(loads, load) - 1, len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j] +
            (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def points(tables):
    """ISO slews midway between the index points of either table and those of ISSUED, each at
    every load of the index."""
    slews, loads = tables["rise"][0], tables["rise"][1]
    if (slews, loads) != tuple(tables["fall"][:2]):
        raise IsoslewError("the rise and fall tables of CTRL from ISO have different indices")
    between = [(a + b) / 2 for a, b in zip(slews, slews[1:])]
    chosen = sorted(set(round(s, 6) for s in between + [s for s in ISSUED if slews[0] <= s <= slews[-1]]))
    return [(slew, load) for slew in chosen for load in loads]


# RUNS

def waves_of(spec, tdelta_ns, slew):
    """A write of 1 with ISO high, then ISO released (CTRL rises) and raised again (CTRL falls),
    each a phase after the last, and the stop time (ns)."""
    phase = spec["phase_tdelta"] * tdelta_ns
    at = lambda k: flop.START_NS + phase * k
    waves = {spec["clock"]: (0, [(at(1), flop.SLEWS[flop.POINT])]),
             spec["data"]: (1, []),
             "ISO": (1, [(at(2), slew), (at(3), slew)])}
    return waves, {"rise": at(2), "fall": at(3)}, at(4)


def run_point(point, spec, netlist, corner, header, folder):
    """CLK to CTRL delays after each ISO edge at one slew and load, {edge of CTRL: ns}."""
    slew, load = point
    c = spice.CORNERS[corner]
    waves, edges, tstop = waves_of(spec, TDELTA_NS[corner], slew)
    text, names = flop.deck(spec, netlist, corner, waves, load, tstop, title=f"ISO {slew:g} ns {load:g} pF",
                            step_ps=flop.ARC_STEP_PS, header=header)
    try:
        found, _ = flop.simulate(Path(folder) / f"slew{slew * 1e3:g}_load{load * 1e3:g}", text, names, tstop)
    except (flop.FlopError, measure.MeasureError) as error:
        raise IsoslewError(str(error)) from None
    return delays(found, edges, slew, c["vddh"], tstop)


def delays(found, edges, slew, vddh, tstop):
    """From ISO's 50% to CTRL's 50% on VDDH, CTRL searched from the start of ISO's ramp, as the
    characteriser measures it."""
    t = found["time"]
    half = THRESHOLDS["delay"] / 100 * vddh
    out = {}
    for edge, at in edges.items():
        start = (at - flop.ramp_ns(slew) / 2) * 1e-9
        stop = (edges["fall"] if edge == "rise" else tstop) * 1e-9 - flop.ramp_ns(slew) / 2 * 1e-9
        try:
            t_in = measure.crossing(t, found["v(ISO)"], half, edge == "fall", start, stop)
            t_out = measure.crossing(t, found["v(CTRL)"], half, edge == "rise", start, stop)
        except measure.MeasureError as error:
            raise IsoslewError(f"CTRL {edge} after ISO at {at:.4g} ns: {error}") from None
        out[edge] = (t_out - t_in) * 1e9
    return out


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise IsoslewError(message)


def main(argv=None):
    parser = Parser(prog="isoslew", description=f"ISO to CTRL of {CELL} between the slew points of its "
                                                "tables, against the Liberty.")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--netlist", type=Path, help="default: $SIGNOFF_NETLIST, else the extracted netlist")
    parser.add_argument("--lib", type=Path, help="default: lib/cureg_CORNER.lib")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    try:
        options = parser.parse_args(argv)
        corner, folder, header = figure.bench_setting(options, IsoslewError)
        if corner not in TDELTA_NS:
            raise IsoslewError(f"no t-delta for the corner {corner}")
        netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        netlist = Path(netlist) if netlist else spice.extracted(CELL)
        if not netlist.is_file():
            raise IsoslewError(f"{netlist}: missing")
        lib = options.lib or ROOT / "lib" / f"cureg_{corner}.lib"
        tables = read_tables(lib)
        chosen = points(tables)
        spec = flop.flop_spec(CELL)

        started = time.monotonic()
        before = figure.core_seconds()
        with ThreadPoolExecutor(max_workers=max(1, min(options.workers, len(chosen)))) as pool:
            found = list(pool.map(lambda point: run_point(point, spec, netlist, corner, header, folder), chosen))
        cost = figure.core_seconds() - before
        rows = [(slew, load, edge, value, interpolated(tables[edge], slew, load))
                for (slew, load), measured in zip(chosen, found) for edge, value in measured.items()]
        judged = [row + (missed(row[3], row[4]),) for row in rows]
    except (IsoslewError, QnloadError, flop.FlopError, spice.SpiceError, RuleError, OSError) as error:
        print(f"isoslew: {error}", file=sys.stderr)
        return 1

    print(f"misses = {sum(row[-1] for row in judged)}")
    print(f"core_s = {cost:.1f}")
    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"* {corner}, tables from {lib}, ISO slews {', '.join(f'{s * 1e3:g}' for s in tables['rise'][0])} ps")
    for slew, load, edge, value, reference, miss in judged:
        print(f"* ISO {slew * 1e3:g} ps, {load * 1e3:g} fF: CTRL {edge} {value * 1e3:.1f} against "
              f"{reference * 1e3:.1f} ps ({(value - reference) * 1e3:+.1f} ps){', MISS' if miss else ''}")
    print(f"* {len(chosen)} runs, {cost:.1f} core-seconds, {time.monotonic() - started:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
