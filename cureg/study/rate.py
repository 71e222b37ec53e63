import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from .. import spice
from ..char import measure
from ..rules import RuleError, Rules
from . import figure

# STIMULUS
# A ramps linearly from rail to rail in EDGE_PS, 100 ps from 10 to 90 %. QF of the extracted TFF
# into the shifter's A took 141 ps rising and 118 ps falling from 10 to 90 % at typ.
EDGE_PS = 125
STEPS_PER_PERIOD = 200  # largest time step, as a share of the input period
# Near the limit the swing of X grows for about ten periods before it repeats, so the first
# SETTLE periods are not judged.
SETTLE = 12
JUDGED = 4

# JUDGEMENT
LOW_PCT = 10
HIGH_PCT = 90
RAIL_TOLERANCE = 1e-3   # a supply column may move this much, in V

# SEARCH
# Bisection on a log scale, so the resolution is the same share of the result at every rate.
# The high bound keeps a flat part in each half of the input period (200 ps half periods
# against 125 ps ramps).
LOW_MHZ = 10
HIGH_MHZ = 2500
STEPS = 10
RESOLUTION_PCT = 100 * ((HIGH_MHZ / LOW_MHZ) ** (1 / 2 ** STEPS) - 1)

# ESTIMATE FROM ONE SLOW SQUARE
EDGES_MHZ = 50
EDGES_AFTER = 2         # periods before the one whose edges are read
# X's least voltage needs small steps: 8 ps reads within 1 mV of 1 ps. Steps of 2 and 10 ps
# stop ngspice at a corner of A with 'timestep too small'.
EDGES_STEP_PS = 8

# UNDERSHOOT
# As AN turns the pull-down on X off, it couples into X through that device's gate to drain
# capacitance, so X dips below VSS after A rises. Our row lsup_x_least holds it to this floor.
X_LEAST_V = -0.3

CELLS = {"lsup": "cureg_lsup_1", "levelup": "sg13g2_LevelUp"}
LOAD = "cureg_isoclamp_1"
KIT_NETLIST = Path("libs.ref") / "sg13g2_io" / "spice" / "sg13g2_io.spi"
NETS = {  # deck nets on the ports of each cell
    "cureg_lsup_1": {"A": "a", "X": "x", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"},
    "sg13g2_LevelUp": {"i": "a", "o": "x", "vdd": "vdd", "iovdd": "vddh", "vss": "0"},
    "cureg_isoclamp_1": {"A": "x", "ISO": "iso", "Y": "y", "VDDH": "vddh", "VSS": "0"},
}
WAVES = "rate.dat"
COLUMNS = {"a": "v(a)", "x": "v(x)", "vdd": "v(vdd)", "vddh": "v(vddh)"}


class RateError(ValueError):
    pass


positive = partial(figure.positive, error=RateError)


# NETLISTS

def ports(path, cell):
    """Ports of the one .subckt of the cell in a netlist, in order."""
    path = Path(path)
    if not path.is_file():
        raise RateError(f"{path}: missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            found.append(words[2:])
    if len(found) != 1:
        raise RateError(f"{path}: {len(found)} .subckt {cell}, not one")
    return found[0]


def instance(name, path, cell):
    """An instance line whose nets follow the cell's ports as the netlist orders them."""
    nets = {port.lower(): net for port, net in NETS[cell].items()}
    order = ports(path, cell)
    if sorted(port.lower() for port in order) != sorted(nets):
        raise RateError(f"{path}: {cell} has ports {' '.join(order)}, not "
                        f"{' '.join(NETS[cell])}")
    return f"X{name} {' '.join(nets[port.lower()] for port in order)} {cell}"


def kit_netlist():
    try:
        return Rules().kit_root() / KIT_NETLIST
    except RuleError as error:
        raise RateError(str(error)) from None


# DECKS

def deck(title, cell, header, shifter, load, mhz, periods, max_step=None):
    """A square wave of mhz on A, X loaded by one clamp with ISO low, waveforms to WAVES. The
    run ends halfway through the flat high part after the given periods, clear of every corner
    of A. Steps are at most a share of the period, or max_step seconds where given."""
    period = 1e-6 / positive("frequency", mhz)
    edge = EDGE_PS * 1e-12
    if period / 2 <= edge:
        raise RateError(f"{mhz:g} MHz leaves no flat part between the {EDGE_PS} ps ramps of A")
    stop = periods * period + edge + (period / 2 - edge) / 2
    step = period / STEPS_PER_PERIOD if max_step is None else positive("largest step", max_step)
    lines = [title, header, ".options method=gear",
             f".include {Path(shifter).resolve()}",
             f".include {Path(load).resolve()}",
             "VDD vdd 0 {vdd}", "VDDH vddh 0 {vddh}", "VISO iso 0 0",
             f"VA a 0 PULSE(0 {{vdd}} 0 {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} "
             f"{period:.6g})",
             instance("S", shifter, cell),
             instance("L", load, LOAD),
             f".tran {step:.6g} {stop:.6g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {WAVES} {' '.join(COLUMNS.values())}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# WAVEFORMS

def read_waves(path):
    return figure.read_waves(path, COLUMNS, RateError)


def rail(waves, name):
    values = waves[name]
    if np.ptp(values) > RAIL_TOLERANCE:
        raise RateError(f"{name.upper()} moves by {np.ptp(values):.4g} V")
    return positive(name.upper(), float(np.mean(values)))


def rising(time, values, level):
    """Times at which values rise through level, interpolated between samples."""
    above = values > level
    found = []
    for k in np.nonzero(~above[:-1] & above[1:])[0]:
        v0, v1 = values[k], values[k + 1]
        found.append(float(time[k] + (level - v0) * (time[k + 1] - time[k]) / (v1 - v0)))
    return found


def changes(time, values, low, high):
    """(time, level) each time X changes level. X counts as high once it has risen through high
    and as low once it has fallen through low, so a swing that stops short of either level is
    no change at all."""
    marks = np.where(values >= high, 1, np.where(values <= low, -1, 0))
    indices = np.nonzero(marks)[0]
    found = []
    for before, k in zip(indices, indices[1:]):
        if marks[k] == marks[before]:
            continue
        level = high if marks[k] > 0 else low
        v0, v1 = values[k - 1], values[k]
        found.append((float(time[k - 1] + (level - v0) * (time[k] - time[k - 1]) / (v1 - v0)),
                      int(marks[k] > 0)))
    return found


# PASS RULE

@dataclass
class Verdict:
    passed: bool
    counts: list    # (rises, falls) of X in each judged period
    peak_pct: float     # least maximum of X in a judged period, in percent of VDDH
    trough_pct: float   # greatest minimum


def judge(waves):
    """The pass rule. An input period runs from one rising crossing of A through VDD/2 to the
    next. The first SETTLE periods are not judged. In each of the JUDGED periods after them, X
    must rise through HIGH_PCT of VDDH exactly once and fall through LOW_PCT exactly once, where
    a rise counts only after X has been below LOW_PCT and a fall only after it has been above
    HIGH_PCT. A missing rise or fall anywhere, or a second one, fails the rate."""
    time = waves["time"]
    vdd, vddh = rail(waves, "vdd"), rail(waves, "vddh")
    starts = rising(time, waves["a"], vdd / 2)
    if len(starts) < SETTLE + JUDGED + 1:
        raise RateError(f"A rises through VDD/2 {len(starts)} times, fewer than the "
                        f"{SETTLE + JUDGED + 1} that {SETTLE} settling and {JUDGED} judged "
                        f"periods need")
    found = changes(time, waves["x"], LOW_PCT / 100 * vddh, HIGH_PCT / 100 * vddh)

    counts, peaks, troughs = [], [], []
    for begin, end in zip(starts[SETTLE:SETTLE + JUDGED], starts[SETTLE + 1:]):
        inside = [level for when, level in found if begin <= when < end]
        counts.append((inside.count(1), inside.count(0)))
        window = (time >= begin) & (time < end)
        peaks.append(float(np.max(waves["x"][window])))
        troughs.append(float(np.min(waves["x"][window])))
    return Verdict(all(count == (1, 1) for count in counts), counts,
                   100 * min(peaks) / vddh, 100 * max(troughs) / vddh)


# SEARCH

def search(passes, low=LOW_MHZ, high=HIGH_MHZ, steps=STEPS, workers=1):
    """The highest passing rate in MHz, with the failing rate above it, from steps bisections
    of [low, high] on a log scale. passes(mhz, name) runs one rate. The low bound must pass
    and the high bound fail, and a result still at either bound is an error."""
    low, high = positive("low bound", low), positive("high bound", high)
    if low >= high:
        raise RateError(f"low bound {low:g} MHz is not below the high bound {high:g} MHz")
    with ThreadPoolExecutor(max_workers=max(1, min(workers, 2))) as pool:
        at_low, at_high = pool.map(passes, [low, high], ["low", "high"])
    if not at_low:
        raise RateError(f"fails at the low bound of {low:g} MHz")
    if at_high:
        raise RateError(f"passes at the high bound of {high:g} MHz")

    passed, failed = low, high
    for step in range(1, steps + 1):
        middle = math.sqrt(passed * failed)
        if passes(middle, f"step{step}"):
            passed = middle
        else:
            failed = middle
    if passed == low:
        raise RateError(f"every step failed, so the rate is at the low bound of {low:g} MHz")
    if failed == high:
        raise RateError(f"every step passed, so the rate is at the high bound of {high:g} MHz")
    return passed, failed


# ESTIMATE

def edges(waves, period):
    """Delays from A at VDD/2 to X at VDDH/2 and slews of X from 10 to 90 %, rising and
    falling, in the period after EDGES_AFTER ones, in s."""
    time, x = waves["time"], waves["x"]
    vdd, vddh = rail(waves, "vdd"), rail(waves, "vddh")
    start = EDGES_AFTER * period
    low, high = LOW_PCT / 100 * vddh, HIGH_PCT / 100 * vddh
    try:
        rise = measure.crossing(time, waves["a"], vdd / 2, True, start, start + period)
        fall = measure.crossing(time, waves["a"], vdd / 2, False, rise, start + period)
        found = {
            "delay_rise": measure.crossing(time, x, vddh / 2, True, rise, fall) - rise,
            "delay_fall": measure.crossing(time, x, vddh / 2, False, fall, start + 2 * period)
            - fall,
            "slew_rise": measure.crossing(time, x, high, True, rise, fall)
            - measure.crossing(time, x, low, True, rise, fall),
            "slew_fall": measure.crossing(time, x, low, False, fall, start + 2 * period)
            - measure.crossing(time, x, high, False, fall, start + 2 * period)}
    except measure.MeasureError as error:
        raise RateError(f"delay or slew of X: {error}") from None
    return {name: positive(name.replace("_", " "), value) for name, value in found.items()}


def least_x(waves, period):
    """X's least voltage after each edge of A, {"rise": V, "fall": V}, each from A's crossing
    of VDD/2 to its next one, in the period after EDGES_AFTER ones."""
    time, x, a = waves["time"], waves["x"], waves["a"]
    half = rail(waves, "vdd") / 2
    start = EDGES_AFTER * period
    try:
        rise = measure.crossing(time, a, half, True, start, start + period)
        fall = measure.crossing(time, a, half, False, rise, start + period)
        again = measure.crossing(time, a, half, True, fall, start + 2 * period)
    except measure.MeasureError as error:
        raise RateError(f"edges of A: {error}") from None
    found = {}
    for edge, (begin, end) in {"rise": (rise, fall), "fall": (fall, again)}.items():
        inside = (time >= begin) & (time < end)
        if not inside.any():
            raise RateError(f"no sample of X after the {edge} of A")
        found[edge] = float(np.min(x[inside]))
    return found


def keeps_floor(volts):
    """True when X's least voltage is at X_LEAST_V or above."""
    return figure.finite("least voltage of X", volts, RateError) >= X_LEAST_V


def estimate(found):
    """1 / (2 (delay + slew)) in MHz, from the worse edge of each."""
    delay = max(found["delay_rise"], found["delay_fall"])
    slew = max(found["slew_rise"], found["slew_fall"])
    return 1e-6 / (2 * (delay + slew))


# RUNS

class Runner:
    """One ngspice run a rate, each in its own folder under folder."""

    def __init__(self, cell, header, shifter, load, folder):
        self.cell, self.header, self.shifter, self.load = cell, header, shifter, load
        self.folder = Path(folder)
        self.verdicts = {}

    def waves(self, mhz, name, periods, max_step=None):
        where = self.folder / name
        (where / WAVES).unlink(missing_ok=True)
        title = f"Toggle rate of {self.cell} at {mhz:.4f} MHz"
        try:
            spice.run(deck(title, self.cell, self.header, self.shifter, self.load, mhz, periods,
                           max_step), where, [])
        except spice.SpiceError as error:
            raise RateError(str(error)) from None
        return read_waves(where / WAVES)

    def __call__(self, mhz, name):
        verdict = judge(self.waves(mhz, name, SETTLE + JUDGED))
        self.verdicts[mhz] = verdict
        return verdict.passed

    def edges(self):
        """Delays and slews of X, and its least voltage after each edge of A, from one run."""
        # The falling edge of X gets a whole half period before the run ends.
        waves = self.waves(EDGES_MHZ, "edges", EDGES_AFTER + 2, EDGES_STEP_PS * 1e-12)
        return edges(waves, 1e-6 / EDGES_MHZ), least_x(waves, 1e-6 / EDGES_MHZ)


@dataclass
class Result:
    cell: str
    mhz: float          # highest passing rate
    failed_mhz: float   # the rate above it that failed
    verdict: Verdict    # at mhz
    edges: dict
    estimate_mhz: float
    least_x: dict       # X's least voltage after each edge of A


def measure_cell(cell, header, shifter, load, folder, workers):
    runner = Runner(cell, header, shifter, load, Path(folder) / cell)
    mhz, failed = search(runner, workers=workers)
    found, least = runner.edges()
    return Result(cell, mhz, failed, runner.verdicts[mhz], found, estimate(found), least)



# REPORT

def report(result, source):
    found = {name: value * 1e12 for name, value in result.edges.items()}
    return [f"{result.cell} ({source}) passes up to {result.mhz:.1f} MHz and fails at "
            f"{result.failed_mhz:.1f} MHz",
            f"at {result.mhz:.1f} MHz the worst judged periods of {result.cell} take X down to "
            f"{result.verdict.trough_pct:.1f} % and up to {result.verdict.peak_pct:.1f} % of VDDH",
            f"{result.cell} at {EDGES_MHZ} MHz: delay {found['delay_rise']:.1f} ps rising, "
            f"{found['delay_fall']:.1f} ps falling, slew {found['slew_rise']:.1f} ps rising, "
            f"{found['slew_fall']:.1f} ps falling, so 1 / (2 (delay + slew)) is "
            f"{result.estimate_mhz:.1f} MHz, {result.mhz / result.estimate_mhz:.2f} of the rate",
            f"{result.cell} at {EDGES_MHZ} MHz: X's least voltage {result.least_x['rise']:.4f} V "
            f"after A rises and {result.least_x['fall']:.4f} V after A falls"]


def conditions():
    return [f"A ramps rail to rail in {EDGE_PS} ps, and X drives one {LOAD} with ISO low",
            f"each rate judges {JUDGED} input periods after {SETTLE}, and X must pass "
            f"{HIGH_PCT} % and {LOW_PCT} % of VDDH once each in every one",
            f"{STEPS} bisections from {LOW_MHZ} to {HIGH_MHZ} MHz on a log scale, resolution "
            f"{RESOLUTION_PCT:.2f} % of the rate"]


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise RateError(message)


def main(argv=None):
    parser = Parser(prog="rate", description="Toggle rate of the up-shifter and the kit's "
                                             "sg13g2_LevelUp, each loaded by the clamp.")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--netlist", type=Path,
                        help="the shifter (default: $SIGNOFF_NETLIST, else its extracted netlist)")
    parser.add_argument("--load", type=Path, help="the clamp (default: its extracted netlist)")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--cell", choices=list(CELLS),
                        help="one cell and its figure (default: the shifter's figure, with "
                             "sg13g2_LevelUp in the report)")
    try:
        options = parser.parse_args(argv)
        corner, folder, header = figure.bench_setting(options, RateError)
        netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        chosen = [options.cell] if options.cell else list(CELLS)
        netlists = {}
        if "lsup" in chosen:
            netlists["lsup"] = Path(netlist) if netlist else spice.extracted(CELLS["lsup"])
        if "levelup" in chosen:
            netlists["levelup"] = kit_netlist()
        load = options.load or spice.extracted(LOAD)
        for path in [*(netlists[key] for key in chosen), load]:
            if not path.is_file():
                raise RateError(f"{path}: missing")

        before = figure.core_seconds()
        with ThreadPoolExecutor(max_workers=min(options.workers, len(chosen))) as pool:
            share = max(1, options.workers // len(chosen))
            results = dict(zip(chosen, pool.map(
                lambda key: measure_cell(CELLS[key], header, netlists[key], load, folder, share),
                chosen)))
        cost = figure.core_seconds() - before
        key = options.cell or "lsup"
        least = min(results[key].least_x.values())
        verdict = "keeps" if keeps_floor(least) else "does not keep"
    except (RateError, spice.SpiceError, OSError) as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1

    print(f"{key}_mhz = {results[key].mhz:.4f}")
    print(f"{key}_x_least_v = {least:.4f}")
    print(f"cost_core_s = {cost:.1f}")

    # Report lines start with '* ' so that signoff reads no figure in them.
    sources = {"lsup": str(netlists.get("lsup")),
               "levelup": "kit SPICE netlist, not extracted, as signoff extract leaves the "
                          "kit's IO cells out"}
    if options.cell is None:
        print(f"* levelup_mhz {results['levelup'].mhz:.1f}, kit SPICE netlist, not extracted")
    print(f"* X of {CELLS[key]} {verdict} the floor of {X_LEAST_V:g} V, at {least:.4f} V")
    for key in chosen:
        for line in report(results[key], sources[key]):
            print(f"* {line}")
    for line in conditions():
        print(f"* {line}")
    print(f"* {cost:.1f} core-seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
