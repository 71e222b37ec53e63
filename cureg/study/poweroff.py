import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

from .. import spice
from ..rules import LIMITS, RuleError, Rules, spec_bound
from . import figure

CELLS = {"shifter": "cureg_lsup_1", "clamp": "cureg_isoclamp_1", "levelup": "sg13g2_LevelUp"}
PORTS = {"shifter": ["a", "x", "vdd", "vddh", "vss"], "clamp": ["a", "iso", "y", "vddh", "vss"]}
KIT_IO = Path("libs.ref") / "sg13g2_io" / "spice" / "sg13g2_io.spi"
ROWS = {"line": "poweroff_clamp", "current": "poweroff_current"}

# SEQUENCE, ns
# ISO rises in a deck of its own with a fine step, because the line peaks as the ISO edge ends
# and a 1 ns step misses much of that peak.
ISO_START = 2
ISO_EDGE = 1
EDGE_STEP = "2p"
SETTLE = 10                          # ISO high, VDD still up
RAMPS = {"fast": 10, "slow": 10000}  # VDD ramp time, down and up alike
OFF = 10000                          # VDD at zero
AFTER = 100                          # VDD back, ISO still high
TAIL = 1                             # the run goes on past the last window
STEPS_PER_RAMP = 10
LOAD_FF = 5                          # on the control line
STORED = [0, 1]
PHASES = ["held", "fall", "off", "rise", "after"]
WINDOWS = {"edge": ["edge"], **{ramp: PHASES for ramp in RAMPS}}

# JUDGEMENT
BAND_PCT = 10  # the line before ISO, and the high node of a latch, this close to its rail
LOW_PCT = 50   # the low node of a latch below this share of VDDH

# OPERATING POINTS
# State 1 has the node that drives the output high: X in the shifter, lvld in sg13g2_LevelUp.
LATCHES = {"ours": ("x", "xb"), "kit": ("lvld", "lvld_n")}
STATES = [1, 0]


class PoweroffError(ValueError):
    pass


checked = partial(figure.finite, error=PoweroffError)
positive = partial(figure.positive, error=PoweroffError)


# LIMITS

def limit(row, path=LIMITS):
    """The max of a row of the locked limits file."""
    return spec_bound(row, "max", PoweroffError, path)


def within(value, row, path=LIMITS):
    return checked(row, value) <= limit(row, path)


# TRANSIENT

def windows(deck):
    """Windows of a deck in which the line is watched, {name: (start, stop)} in ns."""
    if deck == "edge":
        high = ISO_START + ISO_EDGE
        return {"edge": (high, high + SETTLE)}
    if deck not in RAMPS:
        raise PoweroffError(f"unknown deck {deck!r}")
    ramp = positive("ramp time", RAMPS[deck])
    off = SETTLE + ramp
    rise = off + OFF
    back = rise + ramp
    return {"held": (0, SETTLE), "fall": (SETTLE, off), "off": (off, rise),
            "rise": (rise, back), "after": (back, back + AFTER)}


def probe(deck):
    """The node that shows the stored bit, and when it is read: the line before ISO rises, or
    the shifter's output while VDD is up."""
    return ("line", ISO_START) if deck == "edge" else ("x", SETTLE / 2)


def transient_figures(deck):
    node, _ = probe(deck)
    names = ["vddh_v"] + (["isolate_s"] if deck == "edge" else [])
    for stored in STORED:
        names.append(f"s{stored}_{node}_v")
        names += [f"s{stored}_{window}_max_v" for window in windows(deck)]
    return names


def kit_figures(deck):
    """Highest output of sg13g2_LevelUp in each window of a ramp deck, for the report."""
    return [f"kit{stored}_{window}_max_v" for stored in STORED for window in windows(deck)]


def transient_deck(title, deck, header, shifter, clamp, kit_io=None):
    """Both stored levels side by side on one VDD and one ISO. A ramp deck given the kit's IO
    netlist also runs sg13g2_LevelUp on the same A, its output o unclamped."""
    watched = windows(deck)
    node, read_at = probe(deck)
    kit = kit_io is not None and deck in RAMPS
    lines = [title, header, ".options method=gear",
             f".include {Path(shifter).resolve()}", f".include {Path(clamp).resolve()}"]
    lines += [f".include {Path(kit_io).resolve()}"] if kit else []
    lines.append("VDDH vddh 0 {vddh}")
    if deck == "edge":
        stop, step = watched["edge"][1], EDGE_STEP
        lines += ["VDD vdd 0 {vdd}",
                  f"VISO iso 0 PWL(0 0 {ISO_START:g}n 0 {ISO_START + ISO_EDGE:g}n {{vddh}})"]
    else:
        (fall, off), (rise, back) = watched["fall"], watched["rise"]
        stop, step = watched["after"][1], f"{RAMPS[deck] / STEPS_PER_RAMP:g}n"
        lines += [f"VDD vdd 0 PWL(0 {{vdd}} {fall:g}n {{vdd}} {off:g}n 0 {rise:g}n 0 "
                  f"{back:g}n {{vdd}})",
                  "VISO iso 0 {vddh}"]

    # The TFF's QF falls with its own supply, so a stored 1 follows VDD.
    for stored in STORED:
        source = f"EA{stored} a{stored} 0 vdd 0 1" if stored else f"VA{stored} a{stored} 0 0"
        lines += [source,
                  f"XS{stored} a{stored} x{stored} vdd vddh 0 {CELLS['shifter']}",
                  f"XC{stored} x{stored} iso line{stored} vddh 0 {CELLS['clamp']}",
                  f"CL{stored} line{stored} 0 {LOAD_FF}f"]
        if kit:
            lines += [f"XL{stored} vdd vddh 0 a{stored} o{stored} {CELLS['levelup']}",
                      f"CO{stored} o{stored} 0 {LOAD_FF}f"]

    lines.append(f".meas tran vddh_v find v(vddh) at={read_at:g}n")
    if deck == "edge":
        lines.append(".meas tran isolate_s trig v(iso) val='vddh/2' rise=1 "
                     f"targ v(line1) val='{BAND_PCT / 100:g}*vddh' fall=1")
    for stored in STORED:
        lines.append(f".meas tran s{stored}_{node}_v find v({node}{stored}) at={read_at:g}n")
        for window, (start, end) in watched.items():
            lines.append(f".meas tran s{stored}_{window}_max_v max v(line{stored}) "
                         f"from={start:g}n to={end:g}n")
            if kit:
                lines.append(f".meas tran kit{stored}_{window}_max_v max v(o{stored}) "
                             f"from={start:g}n to={end:g}n")
    lines += [f".tran {step} {stop + TAIL:g}n", ".end"]
    return "\n".join(lines) + "\n"


def read_transient(text, deck, where="ngspice output"):
    """The highest line voltage in each window of a deck, {stored: {window: volts}}. The line
    before ISO, or the shifter's output, must show the stored bit, else the run shows nothing
    about the clamp."""
    values = figure.parsed(text, transient_figures(deck), where, PoweroffError)
    vddh = positive("VDDH", values["vddh_v"])
    node, _ = probe(deck)
    shown = {"line": "the line", "x": "X"}[node]
    highest = {}
    for stored in STORED:
        level = values[f"s{stored}_{node}_v"]
        if abs(level - stored * vddh) > BAND_PCT / 100 * vddh:
            raise PoweroffError(f"{where}: {shown} of stored {stored} is at {level:.3f} V, not at "
                                f"{stored * vddh:g} V")
        highest[stored] = {window: values[f"s{stored}_{window}_max_v"]
                           for window in windows(deck)}
    return highest


def kit_line(text, deck, where="ngspice output"):
    """The highest unclamped output of sg13g2_LevelUp over the windows of a ramp deck, by stored
    level, in V."""
    values = figure.parsed(text, kit_figures(deck), where, PoweroffError)
    return {stored: max(checked(f"{deck} levelup {stored} {window}",
                                values[f"kit{stored}_{window}_max_v"])
                        for window in windows(deck))
            for stored in STORED}


def isolate_ns(text, where="ngspice output"):
    """Time from ISO at half VDDH to the line of stored 1 at BAND_PCT of VDDH, in ns."""
    values = figure.parsed(text, ["isolate_s"], where, PoweroffError)
    return positive("isolation delay", values["isolate_s"]) * 1e9


def line_max(runs):
    """The highest line voltage over the VDD ramp decks, stored levels and windows, with where it
    is. runs maps a deck to the result of read_transient. The ISO edge deck is reported and not
    judged: its line still carries the clamp's own ISO to Y delay, which the isolation sequence
    waits out before VDD falls."""
    missing = [deck for deck in WINDOWS if deck not in runs]
    if missing:
        raise PoweroffError(f"no run of {', '.join(missing)}")
    found = []
    for deck, highest in runs.items():
        for stored in STORED:
            if stored not in highest:
                raise PoweroffError(f"{deck}: no run of stored {stored}")
            missing = [window for window in WINDOWS[deck] if window not in highest[stored]]
            if missing:
                raise PoweroffError(f"{deck}, stored {stored}: no {', '.join(missing)} window")
            if deck not in RAMPS:
                continue
            found += [(checked(f"{deck} {stored} {window}", highest[stored][window]),
                       (deck, stored, window)) for window in WINDOWS[deck]]
    return max(found, key=lambda item: item[0])


# OPERATING POINTS

def op_figures():
    names = ["vddh_v"]
    for cell, nodes in LATCHES.items():
        for state in STATES:
            names += [f"{cell}{state}_{part}_a" for part in ("own", "clamp")]
            names += [f"{cell}{state}_{node}_v" for node in nodes]
    return names


def op_deck(title, header, shifter, clamp, kit_io):
    """VDD and A at zero, ISO at VDDH, each latch in each state on a VDDH source of its own."""
    lines = [title, header,
             f".include {Path(shifter).resolve()}", f".include {Path(clamp).resolve()}",
             f".include {Path(kit_io).resolve()}",
             "VDD vdd 0 0", "VA a 0 0", "VISO iso 0 {vddh}", "VDDH vddh 0 {vddh}"]
    probes, nodesets = [], []
    for state in STATES:
        lines += [f"VHS{state} hs{state} 0 {{vddh}}", f"VHC{state} hc{state} 0 {{vddh}}",
                  f"XS{state} a x{state} vdd hs{state} 0 {CELLS['shifter']}",
                  f"XC{state} x{state} iso y{state} hc{state} 0 {CELLS['clamp']}",
                  f"VHL{state} hl{state} 0 {{vddh}}", f"VHM{state} hm{state} 0 {{vddh}}",
                  f"XL{state} vdd hl{state} 0 a o{state} {CELLS['levelup']}",
                  f"XM{state} o{state} iso z{state} hm{state} 0 {CELLS['clamp']}"]
        nets = {"ours": (f"x{state}", f"xs{state}.xb"),
                "kit": (f"xl{state}.lvld", f"xl{state}.lvld_n")}
        sources = {"ours": (f"vhs{state}", f"vhc{state}"), "kit": (f"vhl{state}", f"vhm{state}")}
        for cell, (high, low) in nets.items():
            if not state:
                high, low = low, high
            nodesets.append(f"v({high})={{vddh}} v({low})=0")
            own, load = sources[cell]
            probes += [f"let {cell}{state}_own_a = -i({own})",
                       f"let {cell}{state}_clamp_a = -i({load})"]
            probes += [f"let {cell}{state}_{node}_v = v({net})"
                       for node, net in zip(LATCHES[cell], nets[cell])]
    lines.append(".nodeset " + " ".join(nodesets))
    lines += [".control", "op", "let vddh_v = v(vddh)"] + probes
    lines += ["print " + " ".join(op_figures()), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def in_state(state, high, low, vddh):
    """True when the node meant high is within BAND_PCT of VDDH and the node meant low is below
    LOW_PCT of it. The low node floats between two off devices, so it is not held at zero."""
    vddh = positive("VDDH", vddh)
    if state not in STATES:
        raise PoweroffError(f"state {state!r} is neither 0 nor 1")
    high, low = checked("high node", high), checked("low node", low)
    if not state:
        high, low = low, high
    return high >= (1 - BAND_PCT / 100) * vddh and low <= LOW_PCT / 100 * vddh


def read_op(text, where="ngspice output"):
    """VDDH currents and latch levels, {cell: {state: {part: value}}}. An operating point
    that is not in its state is an error."""
    values = figure.parsed(text, op_figures(), where, PoweroffError)
    vddh = positive("VDDH", values["vddh_v"])
    found = {}
    for cell, nodes in LATCHES.items():
        found[cell] = {}
        for state in STATES:
            levels = [values[f"{cell}{state}_{node}_v"] for node in nodes]
            if not in_state(state, *levels, vddh):
                shown = ", ".join(f"{node} {level:.3f} V" for node, level in zip(nodes, levels))
                raise PoweroffError(f"{where}: {cell} state {state} is not in its state "
                                    f"({shown} at VDDH {vddh:g} V)")
            found[cell][state] = {part: values[f"{cell}{state}_{part}_a"]
                                  for part in ("own", "clamp")}
            found[cell][state].update(zip(nodes, levels))
    return found


def per_bit_na(states):
    """The greater VDDH current of one latch and its clamp over both states, in nA, with the
    state. states maps a state to {"own": A, "clamp": A}."""
    found = []
    for state in STATES:
        if state not in states:
            raise PoweroffError(f"no operating point of state {state}")
        parts = states[state]
        total = sum(checked(f"state {state} {part} current", parts.get(part))
                    for part in ("own", "clamp"))
        if total < 0:
            raise PoweroffError(f"state {state} draws {total:.4g} A, out of VDDH")
        found.append((total * 1e9, state))
    return max(found)


# RUNS

def run(text, folder, expect):
    try:
        spice.run(text, folder, expect)
    except spice.SpiceError as error:
        raise PoweroffError(str(error)) from None
    return (Path(folder) / "run.log").read_text(errors="replace")


def simulate(folder, corner, header, shifter, clamp, kit_io, workers):
    """{deck: read_transient result}, the read_op result and the isolation delay in ns, from
    ngspice runs in folder."""
    folder = Path(folder)

    def transient(deck):
        title = (f"Power-off sequence at {corner}, " +
                 ("ISO edge" if deck == "edge" else f"VDD ramps of {RAMPS[deck]:g} ns"))
        text = transient_deck(title, deck, header, shifter, clamp, kit_io)
        log = run(text, folder / deck, transient_figures(deck))
        return log, read_transient(log, deck, str(folder / deck / "run.log"))

    def points():
        title = f"Power-off operating points at {corner}"
        log = run(op_deck(title, header, shifter, clamp, kit_io), folder / "op", op_figures())
        return read_op(log, str(folder / "op" / "run.log"))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        currents = pool.submit(points)
        jobs = {deck: pool.submit(transient, deck) for deck in WINDOWS}
        logs = {deck: job.result() for deck, job in jobs.items()}
        delay = isolate_ns(logs["edge"][0], str(folder / "edge" / "run.log"))
        kit = {deck: kit_line(logs[deck][0], deck, str(folder / deck / "run.log"))
               for deck in RAMPS}
        return ({deck: found for deck, (_, found) in logs.items()}, currents.result(), delay,
                kit)



def ports(path, cell):
    """The ports of a cell's .subckt line, in lower case."""
    path = Path(path)
    if not path.is_file():
        raise PoweroffError(f"{path}: missing")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise PoweroffError(f"{path}: no .subckt {cell}")


# REPORT

def report(runs, currents, delay, corner, kit=None):
    lines = [f"sequence at {corner}: ISO rises in {ISO_EDGE:g} ns with VDD up, VDD falls "
             f"{SETTLE:g} ns after ISO is high, stays at zero for {OFF / 1000:g} us and returns, "
             f"with ISO high throughout and {LOAD_FF:g} fF on the line",
             f"the line of stored 1 falls to {BAND_PCT} % of VDDH {delay:.3f} ns after ISO "
             "crosses half VDDH"]
    for deck, highest in runs.items():
        what = "ISO edge" if deck == "edge" else f"{deck} VDD ramps of {RAMPS[deck]:g} ns"
        for stored in STORED:
            shown = ", ".join(f"{window} {volts * 1000:.4g}"
                              for window, volts in highest[stored].items())
            lines.append(f"{what}, stored {stored}, highest line voltage in each window (mV): "
                         f"{shown}")
    for cell, name in (("ours", f"{CELLS['shifter']} and {CELLS['clamp']}"),
                       ("kit", f"levelup {CELLS['levelup']} and {CELLS['clamp']}")):
        high, low = LATCHES[cell]
        for state in STATES:
            found = currents[cell][state]
            lines.append(f"{name}, {high} {'high' if state else 'low'}: "
                         f"{(found['own'] + found['clamp']) * 1e9:.6g} nA from VDDH "
                         f"({found['own'] * 1e9:.6g} nA latch, {found['clamp'] * 1e9:.6g} nA "
                         f"clamp), {high} {found[high]:.3f} V, {low} {found[low]:.3f} V")
    for deck, highest in (kit or {}).items():
        shown = ", ".join(f"stored {stored} {volts:.3f} V" for stored, volts in highest.items())
        lines.append(f"levelup {CELLS['levelup']} output o, unclamped, highest in the {deck} VDD "
                     f"ramps of {RAMPS[deck]:g} ns: {shown}")
    lines.append(f"levelup {CELLS['levelup']} is the kit's SPICE netlist {KIT_IO.name}, not "
                 "extracted, because signoff extract does not extract the kit's IO cells")
    return lines


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PoweroffError(message)


def main(argv=None):
    parser = Parser(prog="poweroff", description="Control line and VDDH current with VDD off.")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--netlist", type=Path,
                        help=f"{CELLS['shifter']} (default: $SIGNOFF_NETLIST, else extracted)")
    parser.add_argument("--clamp", type=Path, help=f"{CELLS['clamp']} (default: extracted)")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    try:
        options = parser.parse_args(argv)
        corner, folder, header = figure.bench_setting(options, PoweroffError)
        shifter = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        shifter = Path(shifter) if shifter else spice.extracted(CELLS["shifter"])
        clamp = options.clamp or spice.extracted(CELLS["clamp"])
        for part, path in (("shifter", shifter), ("clamp", clamp)):
            found = ports(path, CELLS[part])
            if found != PORTS[part]:
                raise PoweroffError(f"{path}: the ports of {CELLS[part]} are "
                                    f"{' '.join(found)}, not {' '.join(PORTS[part])}")
        kit_io = Rules().kit_root() / KIT_IO
        if not kit_io.is_file():
            raise PoweroffError(f"{kit_io}: missing")
        limits = {row: limit(name) for row, name in ROWS.items()}

        before = figure.core_seconds()
        runs, currents, delay, kit = simulate(folder, corner, header, shifter, clamp, kit_io,
                                              options.workers)
        cost = figure.core_seconds() - before
        line, (deck, stored, window) = line_max(runs)
        current, state = per_bit_na(currents["ours"])
        kit_current, kit_state = per_bit_na(currents["kit"])
        lines = report(runs, currents, delay, corner, kit)
        verdicts = {row: "within" if within(value, ROWS[row]) else "above"
                    for row, value in (("line", line), ("current", current))}
    except (PoweroffError, spice.SpiceError, RuleError, OSError) as error:
        print(f"poweroff: {error}", file=sys.stderr)
        return 1

    print(f"ctrl_max_v = {line:.4e}")
    print(f"iddh_per_bit_na = {current:.4e}")
    print(f"cost_core_s = {cost:.1f}")

    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"* line at most {line:.4g} V (deck {deck}, stored {stored}, {window} "
          f"window), {verdicts['line']} {limits['line']:g} V of the row {ROWS['line']}")
    print(f"* {current:.6g} nA per bit, {LATCHES['ours'][0]} {'high' if state else 'low'}, "
          f"{verdicts['current']} {limits['current']:g} nA of the row {ROWS['current']}")
    print(f"* levelup {kit_current:.6g} nA per bit, {LATCHES['kit'][0]} "
          f"{'high' if kit_state else 'low'}, {CELLS['levelup']} with {CELLS['clamp']}")
    for text in lines:
        print(f"* {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
