import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from .. import spice
from ..char import flop
from ..char.char import CharError
from ..char.measure import MeasureError
from . import figure

# CASES
BELOW = [0.5, 0.8, 0.9, 0.95]  # pulse widths in t-delta, every one must be filtered
PAST = [1.05, 1.2, 1.5]        # wider pulses, counted and listed only
WIDTHS = BELOW + PAST
OFFSETS = [-3 + 0.25 * step for step in range(17)]  # pulse centre against the rising CLK edge
STORED = [0, 1]
PULSES = {"data": "D", "clock_high": "CLK high from low", "clock_low": "CLK low from high"}

# TIMING, in t-delta unless named otherwise
WRITE_SETUP = 3     # D and CLK low ahead of the clean write
OPEN_AFTER = 3      # CLK falls this long after the write, except while it rests high
SETTLE = 6          # quiet after the write, after D moves and before judging
EDGE_PS = 75        # input ramps
# Steps of up to 100 ps take about 0.6 of the iterations of 20 ps in the case runs. The tighter
# trtol keeps t-delta within about 1 % of a 5 ps run, where the default stretches it by 5 %.
CASE_STEP = "100p"
CASE_OPTIONS = "trtol=1"
TAIL_NS = 0.1       # the run goes on past the last judgement

# JUDGEMENT
MOVE_PCT = 10       # QF (Q of the kit flip-flop) farther than this from rest is an upset
BAND_PCT = 10       # a level this close to a rail has settled there
WIDTH_TOLERANCE = 0.01

CELLS = {"tff": "cureg_tff_1", "dff": "sg13g2_dfrbp_1"}
PARTS = {"tff": ["q_rest", "q_end", "qf_rest", "qf_end", "qf_max", "qf_min"],
         "dff": ["q_rest", "q_end", "q_max", "q_min"]}


class PulsesError(ValueError):
    pass


checked = partial(figure.finite, error=PulsesError)
positive = partial(figure.positive, error=PulsesError)
excursion = partial(figure.excursion, error=PulsesError)  # from rest, in percent of VDD


@dataclass(frozen=True)
class Case:
    kind: str                    # a key of PULSES
    stored: int
    width: float                 # in t-delta
    offset: float | None = None  # in t-delta, data cases only

    @property
    def name(self):
        where = "" if self.offset is None else f" centred at {self.offset:+g}"
        return (f"{PULSES.get(self.kind, self.kind)} pulse of {self.width:g} t-delta{where}, "
                f"stored {self.stored}")


def cases(widths=WIDTHS):
    found = []
    for stored in STORED:
        for width in widths:
            found += [Case("data", stored, width, offset) for offset in OFFSETS]
            found += [Case(kind, stored, width) for kind in PULSES if kind != "data"]
    return found


# STIMULUS

def ramps(start, edges, edge):
    """PWL points from a start level and (mid-crossing time, new level) edges, times in ns."""
    points = [(0.0, start)]
    level = start
    for when, new in edges:
        if new == level:
            raise PulsesError(f"an edge at {when:.4f} ns leaves the level at {level}")
        begin, end = when - edge / 2, when + edge / 2
        if begin <= points[-1][0]:
            raise PulsesError(f"an edge at {when:.4f} ns overlaps the one before")
        points += [(begin, level), (end, new)]
        level = new
    return points


@dataclass(frozen=True)
class Slot:
    start: float    # the case starts, ns; rest levels are read here
    judge: float    # end levels are read here, ns
    data: list      # (mid-crossing time, level) edges of D
    clock: list     # the same for CLK
    pulse: tuple    # (source, leading sense) of the pulse whose width is measured


def slot(case, tdelta_ps, begin, data_level, clock_level):
    """Edges and windows of one case that follows a quiet input from begin on, times in ns."""
    step = positive("t-delta", tdelta_ps) / 1000
    edge = EDGE_PS / 1000
    width = positive("width", case.width) * step
    other = 1 - case.stored

    # clean write
    # D and CLK go to the stored bit and low together. The master then gets the time of a write
    # and more, because the case before may have left it upset.
    data, clock = [], []
    ready = begin + edge
    if data_level != case.stored:
        data.append((ready, case.stored))
    if clock_level:
        clock.append((ready, 0))
    write = ready + WRITE_SETUP * step
    clock.append((write, 1))
    if case.kind != "clock_low":
        clock.append((write + OPEN_AFTER * step, 0))
    start = write + SETTLE * step
    first = start + edge

    # the case
    if case.kind == "data":
        # The earlier of the pulse and the CLK edge comes first.
        shift = checked("offset", case.offset) * step
        lead = first + max(0.0, shift - width / 2)
        data += [(lead, other), (lead + width, case.stored)]
        clock.append((lead + width / 2 - shift, 1))
        pulse = ("d", "rise" if other else "fall")
    elif case.kind in ("clock_high", "clock_low"):
        data.append((first, other))
        pulse_at = first + edge + SETTLE * step
        level = 1 if case.kind == "clock_high" else 0
        clock += [(pulse_at, level), (pulse_at + width, 1 - level)]
        pulse = ("clk", "rise" if level else "fall")
    else:
        raise PulsesError(f"unknown case kind {case.kind!r}")

    last = max(when for when, _ in data + clock) + edge / 2
    return Slot(start, last + SETTLE * step, data, clock, pulse)


def chain(chosen, tdelta_ps):
    """PWL points of D and CLK and the slot of each case, run one after the other on one pair of
    cells. D starts at the first case's stored bit and CLK low."""
    if not chosen:
        raise PulsesError("no cases to run")
    edge = EDGE_PS / 1000
    data_level, clock_level = chosen[0].stored, 0
    data, clock, slots = [], [], []
    begin = 0.0
    for case in chosen:
        found = slot(case, tdelta_ps, begin, data_level, clock_level)
        data += found.data
        clock += found.clock
        slots.append(found)
        data_level = data[-1][1] if data else data_level
        clock_level = clock[-1][1]
        begin = found.judge
    return ramps(chosen[0].stored, data, edge), ramps(0, clock, edge), slots


def pwl(points):
    return "PWL(" + " ".join(f"{time * 1000:.1f}p {'{vdd}' if level else '0'}"
                             for time, level in points) + ")"


# DECKS

def figures(count):
    """Figure names of a deck holding count cases."""
    names = ["vdd_v"]
    for index in range(count):
        names.append(f"c{index}_width_s")
        names += [f"c{index}_{cell}_{part}" for cell in CELLS for part in PARTS[cell]]
    return names


def deck(title, chosen, tdelta_ps, header, netlists, step=CASE_STEP):
    """A deck that runs the chosen cases one after the other on one TFF and one kit flip-flop."""
    data, clock, slots = chain(chosen, tdelta_ps)
    lines = [title, header, f".options method=gear {CASE_OPTIONS}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += ["VDD vdd 0 {vdd}", "VSS vss 0 0",
              f"XT d clk tq tqn tqf vdd vss {CELLS['tff']}",
              f"XD dq dqn clk d vdd vdd vss {CELLS['dff']}",
              f"VD d 0 {pwl(data)}",
              f"VC clk 0 {pwl(clock)}",
              ".meas tran vdd_v find v(vdd) at=0.1n"]
    for index, found in enumerate(slots):
        source, sense = found.pulse
        trailing = "fall" if sense == "rise" else "rise"
        start, judge = f"{found.start:.4f}n", f"{found.judge:.4f}n"
        lines.append(f".meas tran c{index}_width_s trig v({source}) val='vdd/2' td={start} "
                     f"{sense}=1 targ v({source}) val='vdd/2' td={start} {trailing}=1")
        for cell, nodes in (("tff", {"q": "tq", "qf": "tqf"}), ("dff", {"q": "dq"})):
            for node, net in nodes.items():
                prefix = f"c{index}_{cell}_{node}"
                lines.append(f".meas tran {prefix}_rest find v({net}) at={start}")
                lines.append(f".meas tran {prefix}_end find v({net}) at={judge}")
                if f"{node}_max" in PARTS[cell]:
                    lines.append(f".meas tran {prefix}_max max v({net}) from={start} to={judge}")
                    lines.append(f".meas tran {prefix}_min min v({net}) from={start} to={judge}")
    lines += [f".tran {step} {slots[-1].judge + TAIL_NS:.4f}n", ".end"]
    return "\n".join(lines) + "\n"


# READING

def read_log(text, chosen, tdelta_ps, where="ngspice output"):
    """VDD and the levels of each case, {case: {cell: {part: volts}}}, from one deck's log.
    A pulse that was not applied as meant is an error."""
    names = figures(len(chosen))
    values = figure.parsed(text, names, where, PulsesError)
    vdd = positive("VDD", values["vdd_v"])

    levels = {}
    for index, case in enumerate(chosen):
        width = values[f"c{index}_width_s"] * 1e12
        meant = case.width * tdelta_ps
        if abs(width - meant) > WIDTH_TOLERANCE * meant:
            raise PulsesError(f"{where}: {case.name} is {width:.1f} ps wide, not {meant:.1f} ps")
        levels[case] = {cell: {part: values[f"c{index}_{cell}_{part}"] for part in PARTS[cell]}
                        for cell in CELLS}
    return vdd, levels


# JUDGING

def bit(level, vdd, what):
    """0 or 1 for a level inside the band of a rail. A level between the bands is undecided,
    which is an error and never a pass."""
    level, vdd = checked(what, level), positive("VDD", vdd)
    band = BAND_PCT / 100 * vdd
    if abs(level) <= band:
        return 0
    if abs(level - vdd) <= band:
        return 1
    raise PulsesError(f"{what} is {level:.3f} V, at neither rail of {vdd:g} V")


def upset(cell, stored, levels, vdd):
    """True when the case upset the cell: its output ends wrong, or QF (Q of the kit flip-flop)
    moves more than MOVE_PCT of VDD from rest."""
    if cell not in CELLS:
        raise PulsesError(f"unknown cell {cell!r}")
    if stored not in STORED:
        raise PulsesError(f"stored bit {stored!r} is neither 0 nor 1")
    missing = [part for part in PARTS[cell] if part not in levels]
    if missing:
        raise PulsesError(f"{cell}: no {', '.join(missing)}")
    watched = "qf" if cell == "tff" else "q"

    # clean write
    for node in dict.fromkeys(("q", watched)):
        if bit(levels[f"{node}_rest"], vdd, f"{cell} {node} at rest") != stored:
            raise PulsesError(f"{cell} {node} does not rest at the stored {stored}; "
                              "the clean write failed")

    wrong = any(bit(levels[f"{node}_end"], vdd, f"{cell} {node} at the end") != stored
                for node in dict.fromkeys(("q", watched)))
    moved = excursion(levels[f"{watched}_rest"], levels[f"{watched}_max"],
                      levels[f"{watched}_min"], vdd)
    return wrong or moved > MOVE_PCT


def count(outcomes, cell, widths):
    """Upsets of a cell among the cases of these widths. outcomes maps (case, cell) to a bool."""
    total = 0
    for case in {case for case, _ in outcomes}:
        if case.width not in widths:
            continue
        if (case, cell) not in outcomes:
            raise PulsesError(f"no outcome of {case.name} for {cell}")
        outcome = outcomes[case, cell]
        if not isinstance(outcome, bool):
            raise PulsesError(f"outcome {outcome!r} of {case.name} for {cell} is not true or false")
        total += outcome
    return total


def judge(levels, vdd):
    """Outcome of every case on both cells, {(case, cell): upset}."""
    return {(case, cell): upset(cell, case.stored, found[cell], vdd)
            for case, found in levels.items() for cell in CELLS}


def qf_moves(levels, vdd):
    """QF's greatest distance from rest in each case, in percent of VDD, {case: pct}."""
    moves = {}
    for case, found in levels.items():
        tff = found.get("tff", {})
        missing = [part for part in ("qf_rest", "qf_max", "qf_min") if part not in tff]
        if missing:
            raise PulsesError(f"{case.name}: no {', '.join(missing)} of the TFF")
        moves[case] = excursion(tff["qf_rest"], tff["qf_max"], tff["qf_min"], vdd)
    return moves


def held_move(moves, outcomes, widths=BELOW):
    """The greatest QF move over the cases of these widths that the TFF held, in percent of
    VDD, and its case."""
    held = sorted((case for (case, cell), upset in outcomes.items()
                   if cell == "tff" and case.width in widths and upset is False),
                  key=lambda case: case.name)
    if not held:
        raise PulsesError(f"the TFF held no case of {', '.join(f'{w:g}' for w in widths)} "
                          f"t-delta, so no QF move of a held case")
    missing = [case.name for case in held if case not in moves]
    if missing:
        raise PulsesError(f"no QF move of {missing[0]}")
    worst = max(held, key=lambda case: checked(f"QF move of {case.name}", moves[case]))
    return moves[worst], worst


# REPORT

def report(outcomes, tdelta_ps, corner, cost, held):
    """The pulses.md of a run: every case past t-delta, the totals and the greatest QF move of
    a held case below t-delta, held = (pct, case)."""
    tff, dff = CELLS.values()
    lines = [f"# Pulse immunity at {corner}", "",
             f"t-delta inside {tff} is {tdelta_ps:.1f} ps. A case upsets {tff} when Q or QF "
             f"ends wrong or QF moves more than {MOVE_PCT} % of VDD from rest, and {dff} when "
             f"its Q does.", "",
             "## Pulses past t-delta", "",
             f"| pulse | stored | t-delta | ps | centre | {tff} | {dff} |",
             "|---|---|---|---|---|---|---|"]
    past = sorted((case for case, cell in outcomes if cell == "tff" and case.width in PAST),
                  key=lambda case: (list(PULSES).index(case.kind), case.stored, case.width,
                                    case.offset or 0))
    for case in past:
        centre = "" if case.offset is None else f"{case.offset:+g}"
        shown = ["upset" if outcomes[case, cell] else "held" for cell in CELLS]
        lines.append(f"| {PULSES[case.kind]} | {case.stored} | {case.width:g} | "
                     f"{case.width * tdelta_ps:.0f} | {centre} | {shown[0]} | {shown[1]} |")
    lines += ["", "## Totals", "", f"| widths in t-delta | cases | {tff} upsets | {dff} upsets |",
              "|---|---|---|---|"]
    for widths in (BELOW, PAST):
        total = sum(1 for case, cell in outcomes if cell == "tff" and case.width in widths)
        lines.append(f"| {', '.join(f'{width:g}' for width in widths)} | {total} | "
                     f"{count(outcomes, 'tff', widths)} | {count(outcomes, 'dff', widths)} |")
    lines += ["", f"Below t-delta, QF of {tff} moved by at most {held[0]:.3f} % of VDD in the "
                  f"cases it held, under a {held[1].name}.",
              "", f"The runs took {cost:.1f} core-seconds."]
    return "\n".join(lines) + "\n"


# RUNS

def groups(chosen):
    """Cases grouped into decks by stored bit and width. A deck takes its steps at the edges of
    all its instances, so the cases of a deck run one after the other on one pair of cells."""
    found = {}
    for case in chosen:
        key = f"stored{case.stored}_width{case.width:g}".replace(".", "p")
        found.setdefault(key, []).append(case)
    return found


def simulate(folder, corner, header, netlist, dff, workers, step=CASE_STEP, widths=WIDTHS):
    """t-delta, the outcome of every case and QF's move in each, from ngspice runs in folder."""
    folder = Path(folder)
    tdelta_ps = measured_tdelta(folder / "tdelta", corner, header, netlist)

    decks = groups(cases(widths))

    def one(item):
        key, chosen = item
        title = f"Pulse immunity at {corner}, {key}"
        text = deck(title, chosen, tdelta_ps, header, [netlist, dff], step)
        run(text, folder / key, figures(len(chosen)))
        log = folder / key / "run.log"
        vdd, levels = read_log(log.read_text(errors="replace"), chosen, tdelta_ps, str(log))
        return judge(levels, vdd), qf_moves(levels, vdd)

    outcomes, moves = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for found, moved in pool.map(one, decks.items()):
            outcomes.update(found)
            moves.update(moved)
    return tdelta_ps, outcomes, moves


def measured_tdelta(folder, corner, header, netlist):
    """t-delta inside the TFF in ps, from the characteriser's own run."""
    try:
        found, _ = flop.tdelta(flop.flop_spec(CELLS["tff"]), netlist, corner, folder,
                               f"{header}\n.options method=gear")
    except (flop.FlopError, CharError, MeasureError, spice.SpiceError) as error:
        raise PulsesError(f"t-delta inside {CELLS['tff']}: {error}") from None
    return found * 1e3


def run(text, folder, expect):
    try:
        spice.run(text, folder, expect)
    except spice.SpiceError as error:
        raise PulsesError(str(error)) from None



# COMMAND LINE

def widths_of(text):
    try:
        chosen = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of widths") from None
    unknown = [width for width in chosen if width not in WIDTHS]
    if unknown:
        raise argparse.ArgumentTypeError(f"{', '.join(f'{width:g}' for width in unknown)} "
                                         f"not among {', '.join(f'{width:g}' for width in WIDTHS)}")
    return chosen


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PulsesError(message)


def main(argv=None):
    parser = Parser(prog="pulses", description="Pulse immunity of the TFF and the kit's flip-flop.")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--netlist", type=Path, help="extracted TFF (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--step", default=CASE_STEP, help="largest step of the case runs")
    parser.add_argument("--widths", type=widths_of, default=WIDTHS,
                        help="some of the widths, in t-delta, separated by commas")
    try:
        options = parser.parse_args(argv)
        corner, folder, header = figure.bench_setting(options, PulsesError)
        netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        netlist = Path(netlist) if netlist else spice.extracted(CELLS["tff"])
        if not netlist.is_file():
            raise PulsesError(f"{netlist}: missing")
        dff = spice.extracted(CELLS["dff"])

        before = figure.core_seconds()
        tdelta_ps, outcomes, moves = simulate(folder, corner, header, netlist, dff,
                                              options.workers, options.step, options.widths)
        cost = figure.core_seconds() - before
        below = {cell: count(outcomes, cell, BELOW) for cell in CELLS}
        past = {cell: count(outcomes, cell, PAST) for cell in CELLS}
        held = held_move(moves, outcomes)
        text = report(outcomes, tdelta_ps, corner, cost, held)
        (Path(folder) / "pulses.md").write_text(text)
    except (PulsesError, spice.SpiceError, OSError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1

    cases_below = sum(1 for case, cell in outcomes if cell == "tff" and case.width in BELOW)
    print(f"tdelta_ps = {tdelta_ps:.4f}")
    print(f"upsets_below_tdelta = {below['tff']}")
    print(f"dff_upsets_below_tdelta = {below['dff']}")
    print(f"upsets_past_tdelta = {past['tff']}")
    print(f"dff_upsets_past_tdelta = {past['dff']}")
    print(f"qf_held_move_pct = {held[0]:.4f}")
    print(f"cost_core_s = {cost:.1f}")

    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"* {cases_below} cases below t-delta, {len(outcomes) // 2 - cases_below} past it, "
          f"each on {CELLS['tff']} and {CELLS['dff']}")
    print(f"* below t-delta, {below['tff']} upsets of {CELLS['tff']} "
          f"and {below['dff']} of {CELLS['dff']}")
    print(f"* past t-delta, {past['tff']} upsets of {CELLS['tff']} "
          f"and {past['dff']} of {CELLS['dff']}")
    print(f"* below t-delta, QF of {CELLS['tff']} moved by at most {held[0]:.3f} % of VDD in "
          f"the cases it held, under a {held[1].name}")
    print(f"* every case past t-delta is listed in {Path(folder) / 'pulses.md'}")
    if below["dff"] == 0:
        print(f"pulses: {CELLS['dff']} shows no upset below t-delta, so the bench can't be "
              "shown to catch one", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
