import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..char import flop
from ..rules import ROOT, RuleError
from . import figure
from .macrohold import MacroholdError, TDELTA_NS, children, constraint, only, parse_liberty, short_of

CELLS = {"cureg_tff_1": None, "cureg_bit_1": "qf"}   # each cell and its QF net, where inner
BENCH_CELL = "cureg_tff_1"                                # the netlist that signoff hands over
# D's arriving edge takes every D slew here with its leaving edge at every D slew, and each pair
# meets every CLK slew: the points of the setup and hold tables and slews between them, up to the
# pins' max_transition. Cases short of the hold take one CLK slew and one D slew for both edges.
DATA_SLEWS = (0.02, 0.085, 0.15, 0.25, 0.35, 0.45, 0.6)
CLOCK_SLEWS = (0.02, 0.085, 0.15, 0.35, 0.6)
SHORT_CLOCK = flop.SLEWS[flop.POINT]
KINDS = {"setup": "setup_rising", "hold": "hold_rising"}
SENSES = {"rise": "rise_constraint", "fall": "fall_constraint"}


class WindowError(ValueError):
    pass


# LIBERTY

def read_constraints(path, cell):
    """Setup and hold of D against CLK, {(kind, sense): Constraint}, and the max_transition of D
    and CLK, {pin: ns}."""
    path = Path(path)
    where = str(path)
    try:
        text = path.read_text()
        library = only(parse_liberty(text, where), "library", None, where)
        unit = library["simple"].get("time_unit")
        if unit != "1ns":
            raise WindowError(f"{where}: time_unit is {unit!r}, not '1ns'")
        inside = f"{where}, cell {cell}"
        group = only(library, "cell", cell, where)
        pin = only(group, "pin", "D", inside)
        found, limits = {}, {}
        for name in ("D", "CLK"):
            limit = only(group, "pin", name, inside)["simple"].get("max_transition")
            if limit is None or not re.fullmatch(spice.NUMBER, limit):
                raise WindowError(f"{inside}: max_transition of {name} is {limit!r}, not a number")
            limits[name] = float(limit)
        for kind, timing_type in KINDS.items():
            timings = [t for t in children(pin, "timing")
                       if t["simple"].get("timing_type") == timing_type
                       and t["simple"].get("related_pin") == "CLK"]
            if len(timings) != 1:
                raise WindowError(f"{inside}: {len(timings)} {timing_type} groups of D against "
                                  f"CLK, not one")
            for sense, table in SENSES.items():
                what = f"{timing_type} {table} of D"
                found[(kind, sense)] = constraint(library, only(timings[0], table, None,
                                                                f"{inside}, {what}"), what, inside)
    except OSError as error:
        raise WindowError(f"{where}: {error.strerror}") from None
    except MacroholdError as error:
        raise WindowError(str(error)) from None
    return found, limits


# CASES

@dataclass(frozen=True)
class Case:
    cell: str
    new: int          # the value written over its complement
    setup: float      # ns before the CLK edge that D takes the new value
    hold: float       # ns after the edge that D leaves it, negative before
    arrive_slew: float   # of D's edge to the new value, ns
    leave_slew: float    # of D's edge back, ns
    leave: float      # ns after the edge that D leaves in this case: the hold, or short of it
    clock: float = SHORT_CLOCK   # CLK's slew, ns

    @property
    def short(self):
        return self.leave < self.hold

    @property
    def name(self):
        return (f"{self.cell}_write{self.new}_d{self.arrive_slew * 1e3:.0f}ps_{self.leave_slew * 1e3:.0f}ps"
                f"_clk{self.clock * 1e3:.0f}ps" + "_short" * self.short)

    @property
    def width(self):
        return self.setup + self.leave

    @property
    def narrow(self):
        """D's edges lie within half the greater of their ramps, where the two ramps can't cross half
        the swing at both times."""
        return self.width <= flop.half_ramp(self.arrive_slew, self.leave_slew)

    @property
    def leaving(self):
        """The sense of D's edge that leaves the new value, which names its hold."""
        return "fall" if self.new else "rise"


def cases(cell, constraints, tdelta):
    """A write of 1 takes D's rising setup, read at its arriving edge's slew, and its falling hold,
    read at its leaving edge's slew, and a write of 0 the other two, each at the CLK slew. Each is
    tried with D leaving at the hold, where it must be written, and with one D slew at SHORT_CLOCK
    also short of it, where it must not, so that a hold stated far too late shows as well."""
    found = []
    for new in (1, 0):
        setup = constraints[("setup", "rise" if new else "fall")]
        hold = constraints[("hold", "fall" if new else "rise")]
        for clock in CLOCK_SLEWS:
            for arrive in DATA_SLEWS:
                for leave in DATA_SLEWS:
                    pair = setup.at(arrive, clock), hold.at(leave, clock)
                    found.append(Case(cell, new, *pair, arrive, leave, pair[1], clock))
                    if clock == SHORT_CLOCK and arrive == leave:
                        found.append(Case(cell, new, *pair, arrive, leave, short_of(pair[1], tdelta), clock))
    return found


# RUNS

def run_case(case, spec, netlist, corner, header, folder):
    """Whether every output and QF show the new value, judged SETTLE_TDELTA after the last change,
    and the processor time (s). The first CLK edge stores the complement. D's two edges may
    overlap, and then turn back short of the rail. A narrow window, where D's two ramps can't
    cross half the swing at both times, counts as not written and is not run."""
    if case.narrow:
        return False, 0.0
    tdelta = TDELTA_NS[corner]
    c = spice.CORNERS[corner]
    waves, expect, tstop = flop.trial(spec, "hold", case.leaving, case.leave, tdelta,
                                      arrive=case.setup, data_slew=case.leave_slew, clock_slew=case.clock,
                                      arrive_slew=case.arrive_slew)
    if expect != case.new:
        raise WindowError(f"{case.name}: the trial captures {expect}, not {case.new}")
    probes = [CELLS[case.cell]] if CELLS[case.cell] else []
    text, names = flop.deck(spec, netlist, corner, waves, flop.LOADS[flop.POINT], tstop, probes,
                            title=case.name, header=header)
    found, cpu = flop.simulate(Path(folder) / case.name, text, names, tstop)
    stop = tstop * 1e-9
    written = flop.captured(found, spec, case.new, c["vdd"], stop, c["vddh"])
    for net in probes:
        written &= flop.holds(found["time"], found[f"v(x0.{net})"], case.new, c["vdd"], stop)
    return written, cpu


def missed(case, written):
    return written == case.short


def outcome_text(case, written):
    if written:
        verdict = "written"
    elif case.narrow:
        verdict = "not written, D's edges lie within half the greater of their ramps"
    else:
        verdict = "not written"
    expected = "not written" if case.short else "written"
    return (f"{case.name}: D at {case.new} from {case.setup:.4f} ns before the CLK edge until "
            f"{case.leave:+.4f} ns after it (hold {case.hold:+.4f}), {case.width:.4f} ns, {verdict}, "
            f"expected {expected}{', MISS' if missed(case, written) else ''}")


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise WindowError(message)


def main(argv=None):
    parser = Parser(prog="window", description="D held at a new value only from the Liberty's "
                                               "setup time to its hold time.")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--netlist", type=Path,
                        help=f"{BENCH_CELL} (default: $SIGNOFF_NETLIST, else its extracted netlist)")
    parser.add_argument("--lib", type=Path, help="default: lib/cureg_CORNER.lib")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    try:
        options = parser.parse_args(argv)
        corner, folder, header = figure.bench_setting(options, WindowError)
        if corner not in TDELTA_NS:
            raise WindowError(f"no t-delta for the corner {corner}")
        given = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        netlists = {cell: Path(given) if given and cell == BENCH_CELL else spice.extracted(cell)
                    for cell in CELLS}
        for path in netlists.values():
            if not path.is_file():
                raise WindowError(f"{path}: missing")
        lib = options.lib or ROOT / "lib" / f"cureg_{corner}.lib"
        specs = {cell: flop.flop_spec(cell) for cell in CELLS}
        all_cases = []
        for cell in CELLS:
            constraints, limits = read_constraints(lib, cell)
            for pin, slews in (("D", DATA_SLEWS), ("CLK", CLOCK_SLEWS)):
                if limits[pin] > max(slews):
                    raise WindowError(f"{lib}: {cell} admits {pin} edges up to {limits[pin]:g} ns, "
                                      f"past the bench's greatest {max(slews):g} ns")
            all_cases += cases(cell, constraints, TDELTA_NS[corner])

        started = time.monotonic()
        before = figure.core_seconds()
        with ThreadPoolExecutor(max_workers=max(1, min(options.workers, len(all_cases)))) as pool:
            results = list(pool.map(lambda case: run_case(case, specs[case.cell],
                                                          netlists[case.cell], corner, header,
                                                          folder), all_cases))
        cost = figure.core_seconds() - before
    except (WindowError, flop.FlopError, spice.SpiceError, RuleError, OSError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 1

    print(f"misses = {sum(not written for case, (written, _) in zip(all_cases, results) if not case.short)}")
    print(f"short_writes = {sum(written for case, (written, _) in zip(all_cases, results) if case.short)}")
    print(f"core_s = {cost:.1f}")
    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"* {corner}, constraints from {lib}")
    for case, (written, _) in zip(all_cases, results):
        print(f"* {outcome_text(case, written)}")
    print(f"* {len(all_cases)} runs, {cost:.1f} core-seconds, "
          f"{time.monotonic() - started:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
