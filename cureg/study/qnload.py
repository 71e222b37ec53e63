import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spice
from ..char import flop
from ..rules import ROOT, RuleError
from . import figure
from .macrohold import TDELTA_NS, MacroholdError, children, only, parse_liberty

CELL = "cureg_tff_1"
SLEW = flop.SLEWS[flop.POINT]          # CLK, 20 to 80 %, a grid point of the tables
LIGHT, HEAVY = flop.LOADS[0], flop.LOADS[-1]
CASES = {"q_heavy": {"Q": HEAVY, "QN": LIGHT, "QF": flop.LOADS[flop.POINT]},
         "qn_heavy": {"Q": LIGHT, "QN": HEAVY, "QF": flop.LOADS[flop.POINT]}}
PINS = ["Q", "QN"]
TOLERANCE = 0.05          # of the table's delay, or ALLOWED_PS where that is more
ALLOWED_PS = 2.0


class QnloadError(ValueError):
    pass


# LIBERTY

def numbers(words, what, where):
    values = [word.strip() for value in words for word in value.split(",") if word.strip()]
    if not values or not all(re.fullmatch(spice.NUMBER, value) for value in values):
        raise QnloadError(f"{where}: {what} is not a list of numbers")
    return [float(value) for value in values]


def delays_at(timing, edge, slew, pin, where):
    """The row of a timing group's cell_rise or cell_fall table at slew (ns), {load pF: ns}."""
    table = only(timing, f"cell_{edge}", None, where)
    what = f"cell_{edge} of {pin}"
    slews, loads = (numbers(table["complex"].get(key, []), f"{key} of {what}", where)
                    for key in ("index_1", "index_2"))
    values = numbers(table["complex"].get("values", []), f"values of {what}", where)
    if len(values) != len(slews) * len(loads):
        raise QnloadError(f"{where}: {what} has {len(values)} values for {len(slews)} by {len(loads)} "
                          f"index points")
    rows = [k for k, point in enumerate(slews) if abs(point - slew) < 1e-9]
    if not rows:
        raise QnloadError(f"{where}: {what} has no slew point at {slew:g} ns")
    return dict(zip(loads, values[rows[0] * len(loads):(rows[0] + 1) * len(loads)]))


def read_tables(path, cell=CELL):
    """CLK to output delays at SLEW, {(pin, 'rise' or 'fall'): {load pF: ns}}."""
    path = Path(path)
    where = str(path)
    try:
        library = only(parse_liberty(path.read_text(), where), "library", None, where)
        if library["simple"].get("time_unit") != "1ns":
            raise QnloadError(f"{where}: time_unit is not '1ns'")
        found = {}
        for pin in PINS:
            inside = f"{where}, cell {cell}, pin {pin}"
            group = only(only(library, "cell", cell, where), "pin", pin, f"{where}, cell {cell}")
            timings = [t for t in children(group, "timing") if t["simple"].get("related_pin") == "CLK"]
            if len(timings) != 1:
                raise QnloadError(f"{inside}: {len(timings)} timing groups related to CLK, not one")
            for edge in ("rise", "fall"):
                found[(pin, edge)] = delays_at(timings[0], edge, SLEW, pin, inside)
    except OSError as error:
        raise QnloadError(f"{where}: {error.strerror}") from None
    except MacroholdError as error:
        raise QnloadError(str(error)) from None
    return found


def table_delay(tables, pin, edge, load, where="Liberty"):
    points = tables[(pin, edge)]
    matches = [value for point, value in points.items() if abs(point - load) < 1e-12]
    if not matches:
        raise QnloadError(f"{where}: cell_{edge} of {pin} has no load point at {load:g} pF")
    return matches[0]


# JUDGEMENT

def allowed(table_ns):
    return max(TOLERANCE * abs(table_ns), ALLOWED_PS * 1e-3)


def missed(measured_ns, table_ns):
    """A delay further from its table than 5 % or 2 ps, whichever allows more."""
    measured_ns = figure.finite("measured delay", measured_ns, QnloadError)
    table_ns = figure.finite("table delay", table_ns, QnloadError)
    return abs(measured_ns - table_ns) > allowed(table_ns)


# RUNS

def run_case(name, spec, netlist, corner, header, folder):
    """CLK to Q and QN delays of one run, {(pin, edge): ns}."""
    tdelta = TDELTA_NS[corner]
    c = spice.CORNERS[corner]
    waves, events = flop.arc_plan(spec, tdelta, SLEW)
    text, names = flop.deck(spec, netlist, corner, waves, flop.LOADS[flop.POINT], events["tstop"],
                            title=name, step_ps=flop.ARC_STEP_PS, header=header, loads=CASES[name])
    found, _ = flop.simulate(Path(folder) / name, text, names, events["tstop"])
    measured = flop.measure_arcs(found, spec, events, c["vdd"], SLEW, flop.LOADS[flop.POINT], c["vddh"])
    return {key: measured["delay"][key] for key in ((pin, edge) for pin in PINS for edge in ("rise", "fall"))}


def rows(delays, tables):
    """(case, pin, edge, load, measured, table, miss) of every delay of every case."""
    found = []
    for name, measured in delays.items():
        for (pin, edge), value in measured.items():
            load = CASES[name][pin]
            table = table_delay(tables, pin, edge, load)
            found.append((name, pin, edge, load, value, table, missed(value, table)))
    return found


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise QnloadError(message)


def main(argv=None):
    parser = Parser(prog="qnload", description=f"CLK to Q and QN of {CELL} with Q and QN on unequal "
                                               "loads, against the Liberty.")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--netlist", type=Path, help="default: $SIGNOFF_NETLIST, else the extracted netlist")
    parser.add_argument("--lib", type=Path, help="default: lib/cureg_CORNER.lib")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    try:
        options = parser.parse_args(argv)
        corner, folder, header = figure.bench_setting(options, QnloadError)
        if corner not in TDELTA_NS:
            raise QnloadError(f"no t-delta for the corner {corner}")
        netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        netlist = Path(netlist) if netlist else spice.extracted(CELL)
        if not netlist.is_file():
            raise QnloadError(f"{netlist}: missing")
        lib = options.lib or ROOT / "lib" / f"cureg_{corner}.lib"
        tables = read_tables(lib)
        spec = flop.flop_spec(CELL)

        started = time.monotonic()
        before = figure.core_seconds()
        with ThreadPoolExecutor(max_workers=max(1, min(options.workers, len(CASES)))) as pool:
            found = dict(zip(CASES, pool.map(
                lambda name: run_case(name, spec, netlist, corner, header, folder), CASES)))
        cost = figure.core_seconds() - before
        table = rows(found, tables)
    except (QnloadError, flop.FlopError, spice.SpiceError, RuleError, OSError) as error:
        print(f"qnload: {error}", file=sys.stderr)
        return 1

    print(f"misses = {sum(row[-1] for row in table)}")
    print(f"core_s = {cost:.1f}")
    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"* {corner}, CLK slew {SLEW * 1e3:g} ps, QF {CASES['q_heavy']['QF'] * 1e3:g} fF, "
          f"tables from {lib}")
    for name, pin, edge, load, value, reference, miss in table:
        error = 100 * (value - reference) / reference
        print(f"* {name}: {pin} {edge} at {load * 1e3:g} fF, {value * 1e3:.1f} against "
              f"{reference * 1e3:.1f} ps ({error:+.1f}%){', MISS' if miss else ''}")
    print(f"* {len(CASES)} runs, {cost:.1f} core-seconds, {time.monotonic() - started:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
