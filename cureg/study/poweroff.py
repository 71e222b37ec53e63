import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

from .. import spice
from ..rules import LIMITS, RuleError, Rules, spec_bound
from . import figure

CELLS = {"bit": "cureg_bit_1", "shifter": "cureg_lsup_1", "clamp": "cureg_isoclamp_1",
         "levelup": "sg13g2_LevelUp"}
PORTS = {"bit": ["d", "clk", "iso", "q", "ctrl", "vdd", "vddh", "vss"],
         "clamp": ["a", "iso", "y", "vddh", "vss"]}
KIT_IO = Path("libs.ref") / "sg13g2_io" / "spice" / "sg13g2_io.spi"
ROWS = {"line": "poweroff_clamp", "current": "poweroff_current"}

# SEQUENCE, ns
# In the ramp decks ISO is high from the start. The bit is written with VDD up, VDD goes to zero
# and back, the bit is written with the other level and ISO is released. The edge deck writes
# the bit with ISO low and then raises ISO.
WRITE = 1                            # CLK rises with D at the stored level
CLOCK_HIGH = 5
EDGE = 0.1                           # D and CLK
ISO_START = 10                       # edge deck, CTRL settled at the stored level
ISO_EDGE = 1
ISO_WATCH = 10                       # edge deck, from ISO high
SETTLE = 20                          # ISO high, VDD still up
RAMPS = {"fast": 10, "slow": 10000}  # VDD ramp time, down and up alike
OFF = 10000                          # VDD at zero
AFTER = 100                          # VDD back, ISO still high
REWRITE = 20                         # from VDD back to the D edge
SETUP = 3                            # from the D edge to CLK rising
RELEASED = 5                         # from ISO low to the check, and the length of the check
TAIL = 1                             # the run goes on past the last window
LOAD_FF = 5                          # on CTRL
STORED = [0, 1]
PHASES = ["held", "fall", "off", "rise", "after"]
WINDOWS = {"edge": ["edge"], **{ramp: PHASES for ramp in RAMPS}}

# TIME STEPS
# The largest step is long, so the off interval costs little. Where X flips under a high ISO, in
# a write or as the TFF powers up in the other level, CTRL peaks by microvolts for about a
# nanosecond. With ngspice's default chgtol and trtol such a flip does not cut the step and the
# peak is missed, so the decks tighten both.
LONGEST = {"edge": 0.1, **{ramp: 100 for ramp in RAMPS}}  # ns
TOLERANCES = "chgtol=1e-16 trtol=1"

# JUDGEMENT
BAND_PCT = 10  # CTRL before ISO and after its release, Q, D, and the high node of a latch
LOW_PCT = 50   # the low node of a latch below this share of VDDH

# OPERATING POINTS
# With VDD at zero the bit is stored in the shifter's latch. State 1 has X high. The flat
# extracted bit is expected to name the latch's nets as in LATCH_NETS; a bit that instantiates
# cureg_lsup_1 reaches the complement through that instance.
LATCHES = {"ours": ("x", "xb"), "kit": ("lvld", "lvld_n")}
LATCH_NETS = ("x", "xlsup_xb")
COMPLEMENT = "xb"
PARTS = {"ours": ("bit",), "kit": ("own", "clamp")}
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


# SEQUENCE

def timeline(deck):
    """Times of a deck's events, in ns."""
    if deck == "edge":
        high = ISO_START + ISO_EDGE
        return {"iso": ISO_START, "high": high, "stop": high + ISO_WATCH}
    if deck not in RAMPS:
        raise PoweroffError(f"unknown deck {deck!r}")
    ramp = positive("ramp time", RAMPS[deck])
    fall = SETTLE
    off = fall + ramp
    rise = off + OFF
    back = rise + ramp
    rewrite = back + REWRITE
    release = back + AFTER
    check = release + ISO_EDGE + RELEASED
    return {"fall": fall, "off": off, "rise": rise, "back": back, "rewrite": rewrite,
            "clock": rewrite + SETUP, "release": release, "check": check,
            "stop": check + RELEASED}


def windows(deck):
    """Windows of a deck in which CTRL is watched with ISO high, {name: (start, stop)} in ns."""
    times = timeline(deck)
    if deck == "edge":
        return {"edge": (times["high"], times["stop"])}
    return {"held": (0, times["fall"]), "fall": (times["fall"], times["off"]),
            "off": (times["off"], times["rise"]), "rise": (times["rise"], times["back"]),
            "after": (times["back"], times["release"])}


def clock_rises(deck):
    times = timeline(deck)
    return [WRITE] + ([] if deck == "edge" else [times["clock"]])


def clock(deck):
    """Logic level of CLK as PWL corners, (ns, 0 or 1)."""
    corners = [(0, 0)]
    for rise in clock_rises(deck):
        corners += [(rise, 0), (rise + EDGE, 1), (rise + CLOCK_HIGH, 1),
                    (rise + CLOCK_HIGH + EDGE, 0)]
    return corners


def data(deck, stored):
    """Logic level of D of the bit that stores stored; after VDD is back it is the other
    level."""
    if deck == "edge":
        return [(0, stored)]
    rewrite = timeline(deck)["rewrite"]
    return [(0, stored), (rewrite, stored), (rewrite + EDGE, 1 - stored)]


def ns(time):
    return f"{time:.10g}n"


def pwl(corners):
    """A source of logic corners (ns, 0 or 1); a single corner is a DC level."""
    if len(corners) == 1:
        return f"{corners[0][1]:d}"
    return "PWL(" + " ".join(f"{ns(time)} {level:d}" for time, level in corners) + ")"


# TRANSIENT

def probe(deck):
    """The port that shows the stored bit and when it is read: CTRL before ISO rises, or Q
    while VDD is up."""
    return ("ctrl", ISO_START) if deck == "edge" else ("q", SETTLE / 2)


def transient_figures(deck):
    node, _ = probe(deck)
    names = ["vddh_v"] + (["isolate_s"] if deck == "edge" else ["vdd_v"])
    for stored in STORED:
        names.append(f"s{stored}_{node}_v")
        names += [f"s{stored}_{window}_max_v" for window in windows(deck)]
    return names


def release_figures():
    names = ["vdd_v", "vddh_v"]
    for stored in STORED:
        names += [f"s{stored}_{name}_v" for name in ("up", "d", "released_min", "released_max")]
    return names


def kit_figures(deck):
    """Highest output of sg13g2_LevelUp in each window of a ramp deck, for the report."""
    return [f"kit{stored}_{window}_max_v" for stored in STORED for window in windows(deck)]


def deck_figures(deck, kit=False):
    names = transient_figures(deck)
    if deck in RAMPS:
        names += [name for name in release_figures() if name not in names]
        names += kit_figures(deck) if kit else []
    return names


def transient_deck(title, deck, header, bit, kit_io=None):
    """Two bits side by side on one VDD, CLK and ISO, one for each stored level. D and CLK come
    from the VDD domain and fall with it. A ramp deck given the kit's IO netlist also runs
    sg13g2_LevelUp, its A at the stored level and its output o unclamped."""
    times = timeline(deck)
    watched = windows(deck)
    node, read_at = probe(deck)
    kit = kit_io is not None and deck in RAMPS
    lines = [title, header, f".options method=gear {TOLERANCES}",
             f".include {Path(bit).resolve()}"]
    lines += [f".include {Path(kit_io).resolve()}"] if kit else []
    lines += ["VDDH vddh 0 {vddh}",
              f"VCL cl 0 {pwl(clock(deck))}", "BCLK clk 0 V=v(vdd)*v(cl)"]
    if deck == "edge":
        lines += ["VDD vdd 0 {vdd}",
                  f"VISO iso 0 PWL(0 0 {ns(times['iso'])} 0 {ns(times['high'])} {{vddh}})"]
    else:
        lines += [f"VDD vdd 0 PWL(0 {{vdd}} {ns(times['fall'])} {{vdd}} {ns(times['off'])} 0 "
                  f"{ns(times['rise'])} 0 {ns(times['back'])} {{vdd}})",
                  f"VISO iso 0 PWL(0 {{vddh}} {ns(times['release'])} {{vddh}} "
                  f"{ns(times['release'] + ISO_EDGE)} 0)"]

    for stored in STORED:
        lines += [f"VDL{stored} dl{stored} 0 {pwl(data(deck, stored))}",
                  f"BD{stored} d{stored} 0 V=v(vdd)*v(dl{stored})",
                  f"X{stored} d{stored} clk iso q{stored} ctrl{stored} vdd vddh 0 {CELLS['bit']}",
                  f"CL{stored} ctrl{stored} 0 {LOAD_FF}f"]
        if kit:
            # QF of an unpowered TFF falls with its own supply, so a stored 1 follows VDD.
            source = f"EA{stored} a{stored} 0 vdd 0 1" if stored else f"VA{stored} a{stored} 0 0"
            lines += [source,
                      f"XL{stored} vdd vddh 0 a{stored} o{stored} {CELLS['levelup']}",
                      f"CO{stored} o{stored} 0 {LOAD_FF}f"]

    lines.append(f".meas tran vddh_v find v(vddh) at={ns(read_at)}")
    if deck == "edge":
        lines.append(".meas tran isolate_s trig v(iso) val='vddh/2' rise=1 "
                     f"targ v(ctrl1) val='{BAND_PCT / 100:g}*vddh' fall=1")
    else:
        lines.append(f".meas tran vdd_v find v(vdd) at={ns(read_at)}")
    for stored in STORED:
        lines.append(f".meas tran s{stored}_{node}_v find v({node}{stored}) at={ns(read_at)}")
        for window, (start, end) in watched.items():
            lines.append(f".meas tran s{stored}_{window}_max_v max v(ctrl{stored}) "
                         f"from={ns(start)} to={ns(end)}")
            if kit:
                lines.append(f".meas tran kit{stored}_{window}_max_v max v(o{stored}) "
                             f"from={ns(start)} to={ns(end)}")
        if deck in RAMPS:
            up = times["rewrite"] - 1
            check = f"from={ns(times['check'])} to={ns(times['stop'])}"
            lines += [f".meas tran s{stored}_up_v find v(q{stored}) at={ns(up)}",
                      f".meas tran s{stored}_d_v find v(d{stored}) at={ns(times['check'])}",
                      f".meas tran s{stored}_released_min_v min v(ctrl{stored}) {check}",
                      f".meas tran s{stored}_released_max_v max v(ctrl{stored}) {check}"]
    lines += [f".tran {ns(LONGEST[deck])} {ns(times['stop'] + TAIL)}", ".end"]
    return "\n".join(lines) + "\n"


def read_transient(text, deck, where="ngspice output"):
    """The highest CTRL in each window of a deck, {stored: {window: volts}}. CTRL before ISO, or
    Q, must show the stored bit, else the run shows nothing about the clamp."""
    values = figure.parsed(text, transient_figures(deck), where, PoweroffError)
    vddh = positive("VDDH", values["vddh_v"])
    node, _ = probe(deck)
    if node == "q":
        positive("VDD", values["vdd_v"])
    highest = {}
    for stored in STORED:
        level = values[f"s{stored}_{node}_v"]
        rail, shown = (values["vdd_v"], "Q") if node == "q" else (vddh, "CTRL")
        if abs(level - stored * rail) > BAND_PCT / 100 * rail:
            raise PoweroffError(f"{where}: {shown} of stored {stored} is at {level:.3f} V, not at "
                                f"{stored * rail:g} V")
        highest[stored] = {window: values[f"s{stored}_{window}_max_v"]
                           for window in windows(deck)}
    return highest


def rail_level(volts, rail, name):
    """0 or 1 for a node within BAND_PCT of ground or of its rail."""
    volts, rail = checked(name, volts), positive(f"rail of {name}", rail)
    for level in (0, 1):
        if abs(volts - level * rail) <= BAND_PCT / 100 * rail:
            return level
    raise PoweroffError(f"{name} is at {volts:.3f} V, at neither 0 V nor {rail:g} V")


def released(d, lowest, highest, vdd, vddh):
    """Whether CTRL, lowest to highest over the check, is within BAND_PCT of VDDH of the level
    of D; with that level."""
    level = rail_level(d, vdd, "D")
    vddh = positive("VDDH", vddh)
    lowest, highest = checked("lowest CTRL", lowest), checked("highest CTRL", highest)
    if lowest > highest:
        raise PoweroffError(f"lowest CTRL {lowest} V is above the highest, {highest} V")
    target = level * vddh
    return max(abs(lowest - target), abs(highest - target)) <= BAND_PCT / 100 * vddh, level


def read_release(text, where="ngspice output"):
    """CTRL once the bit is written again and ISO is low, {stored: {name: value}}. CTRL away
    from the level of D is an error."""
    values = figure.parsed(text, release_figures(), where, PoweroffError)
    found = {}
    for stored in STORED:
        part = {name: values[f"s{stored}_{name}_v"]
                for name in ("up", "d", "released_min", "released_max")}
        try:
            good, level = released(part["d"], part["released_min"], part["released_max"],
                                   values["vdd_v"], values["vddh_v"])
        except PoweroffError as error:
            raise PoweroffError(f"{where}, stored {stored}: {error}") from None
        if not good:
            raise PoweroffError(
                f"{where}: with ISO low, CTRL of stored {stored} is from "
                f"{part['released_min']:.3f} to {part['released_max']:.3f} V, not within "
                f"{BAND_PCT} % of VDDH of D's level {level} ({level * values['vddh_v']:g} V)")
        found[stored] = part | {"level": level}
    return found


def kit_line(text, deck, where="ngspice output"):
    """The highest unclamped output of sg13g2_LevelUp over the windows of a ramp deck, by stored
    level, in V."""
    values = figure.parsed(text, kit_figures(deck), where, PoweroffError)
    return {stored: max(checked(f"{deck} levelup {stored} {window}",
                                values[f"kit{stored}_{window}_max_v"])
                        for window in windows(deck))
            for stored in STORED}


def isolate_ns(text, where="ngspice output"):
    """Time from ISO at half VDDH to CTRL of stored 1 at BAND_PCT of VDDH, in ns."""
    values = figure.parsed(text, ["isolate_s"], where, PoweroffError)
    return positive("isolation delay", values["isolate_s"]) * 1e9


def line_max(runs):
    """The highest CTRL over the VDD ramp decks, stored levels and windows, with where it is.
    runs maps a deck to the result of read_transient. The ISO edge deck is reported and not
    judged: its CTRL still carries the clamp's own ISO to Y delay, which the isolation sequence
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

def op_figures(cell):
    names = ["vddh_v"]
    for state in STATES:
        names += [f"{cell}{state}_{part}_a" for part in PARTS[cell]]
        names += [f"{cell}{state}_{node}_v" for node in LATCHES[cell]]
    return names


def op_deck(title, header, bit, nets):
    """VDD, D and CLK at zero and ISO at VDDH, the bit in each state on a VDDH source of its
    own. nets are the latch's high and low nets of state 1 inside the bit."""
    lines = [title, header, f".include {Path(bit).resolve()}",
             "VDD vdd 0 0", "VD d 0 0", "VCLK clk 0 0", "VISO iso 0 {vddh}", "VDDH vddh 0 {vddh}"]
    probes, nodesets = [], []
    for state in STATES:
        lines += [f"VHB{state} hb{state} 0 {{vddh}}",
                  f"X{state} d clk iso q{state} ctrl{state} vdd hb{state} 0 {CELLS['bit']}"]
        high, low = (f"x{state}.{net}" for net in nets)
        probes += [f"let ours{state}_{node}_v = v({net})"
                   for node, net in zip(LATCHES["ours"], (high, low))]
        if not state:
            high, low = low, high
        nodesets.append(f"v({high})={{vddh}} v({low})=0")
        probes.append(f"let ours{state}_bit_a = -i(vhb{state})")
    lines.append(".nodeset " + " ".join(nodesets))
    lines += [".control", "op", "let vddh_v = v(vddh)"] + probes
    lines += ["print " + " ".join(op_figures("ours")), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kit_op_deck(title, header, clamp, kit_io):
    """sg13g2_LevelUp in each state with VDD and its input at zero, its output into a clamp with
    ISO at VDDH, each on VDDH sources of their own."""
    lines = [title, header, f".include {Path(clamp).resolve()}",
             f".include {Path(kit_io).resolve()}",
             "VDD vdd 0 0", "VA a 0 0", "VISO iso 0 {vddh}", "VDDH vddh 0 {vddh}"]
    probes, nodesets = [], []
    for state in STATES:
        lines += [f"VHL{state} hl{state} 0 {{vddh}}", f"VHM{state} hm{state} 0 {{vddh}}",
                  f"XL{state} vdd hl{state} 0 a o{state} {CELLS['levelup']}",
                  f"XM{state} o{state} iso z{state} hm{state} 0 {CELLS['clamp']}"]
        high, low = (f"xl{state}.{net}" for net in LATCHES["kit"])
        probes += [f"let kit{state}_{node}_v = v({net})"
                   for node, net in zip(LATCHES["kit"], (high, low))]
        if not state:
            high, low = low, high
        nodesets.append(f"v({high})={{vddh}} v({low})=0")
        probes += [f"let kit{state}_own_a = -i(vhl{state})",
                   f"let kit{state}_clamp_a = -i(vhm{state})"]
    lines.append(".nodeset " + " ".join(nodesets))
    lines += [".control", "op", "let vddh_v = v(vddh)"] + probes
    lines += ["print " + " ".join(op_figures("kit")), ".endc", ".end"]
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


def read_op(text, cell, where="ngspice output"):
    """VDDH currents and latch levels, {state: {part or node: value}}. An operating point that
    is not in its state is an error."""
    if cell not in LATCHES:
        raise PoweroffError(f"unknown cell {cell!r}")
    values = figure.parsed(text, op_figures(cell), where, PoweroffError)
    vddh = positive("VDDH", values["vddh_v"])
    nodes = LATCHES[cell]
    found = {}
    for state in STATES:
        levels = [values[f"{cell}{state}_{node}_v"] for node in nodes]
        if not in_state(state, *levels, vddh):
            shown = ", ".join(f"{node} {level:.3f} V" for node, level in zip(nodes, levels))
            raise PoweroffError(f"{where}: {cell} state {state} is not in its state "
                                f"({shown} at VDDH {vddh:g} V)")
        found[state] = {part: values[f"{cell}{state}_{part}_a"] for part in PARTS[cell]}
        found[state].update(zip(nodes, levels))
    return found


def per_bit_na(states, cell="ours"):
    """The greater VDDH current of one bit, or of sg13g2_LevelUp and its clamp, over both
    states, in nA, with the state. states maps a state to {part: A}."""
    found = []
    for state in STATES:
        if state not in states:
            raise PoweroffError(f"no operating point of state {state}")
        parts = states[state]
        total = sum(checked(f"state {state} {part} current", parts.get(part))
                    for part in PARTS[cell])
        if total < 0:
            raise PoweroffError(f"state {state} draws {total:.4g} A, out of VDDH")
        found.append((total * 1e9, state))
    return max(found)


# NETLISTS

def subckt(path, cell):
    """Ports of the one .subckt of a cell in a netlist and the words of its body lines, in
    lower case."""
    path = Path(path)
    if not path.is_file():
        raise PoweroffError(f"{path}: missing")
    found, body = [], None
    for line in path.read_text(errors="replace").splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            body = []
            found.append(([word for word in words[2:] if "=" not in word], body))
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    if len(found) != 1:
        raise PoweroffError(f"{path}: {len(found)} .subckt {cell}, not one")
    return found[0]


def ports(path, cell):
    return subckt(path, cell)[0]


def latch_nets(path):
    """The nets of the shifter's latch inside the bit, as X and its complement."""
    _, body = subckt(path, CELLS["bit"])
    for words in body:
        if words[0].startswith("x") and words[-1] == CELLS["shifter"] and len(words) > 2:
            return words[2], f"{words[0]}.{COMPLEMENT}"
    nets = {word for words in body for word in words[1:]}
    missing = [net for net in LATCH_NETS if net not in nets]
    if missing:
        raise PoweroffError(f"{path}: {CELLS['bit']} has no net {' or '.join(missing)} and no "
                            f"{CELLS['shifter']} instance, so its latch cannot be set")
    return LATCH_NETS


# RUNS

def run(text, folder, expect):
    try:
        spice.run(text, folder, expect)
    except spice.SpiceError as error:
        raise PoweroffError(str(error)) from None
    return (Path(folder) / "run.log").read_text(errors="replace")


def simulate(folder, corner, header, bit, clamp, kit_io, workers):
    """The read_transient result of each deck, the read_release result of each ramp deck, the
    read_op results of the bit and of sg13g2_LevelUp, the isolation delay in ns, and the
    highest sg13g2_LevelUp output of each ramp deck, from ngspice runs in folder."""
    folder = Path(folder)
    nets = latch_nets(bit)

    def transient(deck):
        title = (f"Power-off sequence of the bit at {corner}, " +
                 ("ISO edge" if deck == "edge" else f"VDD ramps of {RAMPS[deck]:g} ns"))
        text = transient_deck(title, deck, header, bit, kit_io)
        log = run(text, folder / deck, deck_figures(deck, kit=True))
        return log, read_transient(log, deck, str(folder / deck / "run.log"))

    def points(cell):
        if cell == "ours":
            title = f"Power-off operating points of the bit at {corner}"
            text = op_deck(title, header, bit, nets)
        else:
            title = f"Power-off operating points of sg13g2_LevelUp at {corner}"
            text = kit_op_deck(title, header, clamp, kit_io)
        log = run(text, folder / f"op_{cell}", op_figures(cell))
        return read_op(log, cell, str(folder / f"op_{cell}" / "run.log"))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {deck: pool.submit(transient, deck) for deck in WINDOWS}
        operating = {cell: pool.submit(points, cell) for cell in LATCHES}
        logs = {deck: job.result() for deck, job in jobs.items()}
        currents = {cell: job.result() for cell, job in operating.items()}
    where = {deck: str(folder / deck / "run.log") for deck in WINDOWS}
    delay = isolate_ns(logs["edge"][0], where["edge"])
    release = {deck: read_release(logs[deck][0], where[deck]) for deck in RAMPS}
    kit = {deck: kit_line(logs[deck][0], deck, where[deck]) for deck in RAMPS}
    return ({deck: found for deck, (_, found) in logs.items()}, release, currents, delay, kit)


# REPORT

def report(runs, release, currents, delay, corner, kit=None, nets=LATCH_NETS):
    lines = [f"sequence at {corner}: each bit is written with ISO high and VDD up, VDD falls "
             f"{SETTLE:g} ns from the start, stays at zero for {OFF / 1000:g} us and returns, "
             f"the bit is written with the other level and ISO falls {AFTER:g} ns after VDD is "
             f"back; {LOAD_FF:g} fF on CTRL",
             f"CTRL of stored 1 falls to {BAND_PCT} % of VDDH {delay:.3f} ns after ISO crosses "
             "half VDDH (edge deck, VDD up)"]
    for deck, highest in runs.items():
        what = "ISO edge" if deck == "edge" else f"{deck} VDD ramps of {RAMPS[deck]:g} ns"
        for stored in STORED:
            shown = ", ".join(f"{window} {volts * 1000:.4g}"
                              for window, volts in highest[stored].items())
            lines.append(f"{what}, stored {stored}, highest CTRL in each window (mV): {shown}")
    for deck, found in release.items():
        for stored, part in found.items():
            lines.append(f"{deck} VDD ramps, stored {stored}: Q {part['up']:.3f} V once VDD is "
                         f"back, then D written {part['level']} and ISO low, CTRL from "
                         f"{part['released_min']:.3f} to {part['released_max']:.3f} V")
    high, low = LATCHES["ours"]
    for state in STATES:
        found = currents["ours"][state]
        lines.append(f"{CELLS['bit']}, {high} {'high' if state else 'low'}: "
                     f"{found['bit'] * 1e9:.6g} nA from VDDH, {high} {found[high]:.3f} V, "
                     f"{low} {found[low]:.3f} V")
    lines.append(f"the bit's latch is set on its nets {nets[0]} and {nets[1]}")
    high, low = LATCHES["kit"]
    for state in STATES:
        found = currents["kit"][state]
        lines.append(f"levelup {CELLS['levelup']} and {CELLS['clamp']}, {high} "
                     f"{'high' if state else 'low'}: "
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
    parser = Parser(prog="poweroff", description="CTRL of the bit and VDDH current with VDD off.")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--netlist", type=Path,
                        help=f"{CELLS['bit']} (default: $SIGNOFF_NETLIST, else extracted)")
    parser.add_argument("--clamp", type=Path,
                        help=f"{CELLS['clamp']} beside {CELLS['levelup']} (default: extracted)")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    try:
        options = parser.parse_args(argv)
        corner, folder, header = figure.bench_setting(options, PoweroffError)
        bit = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        bit = Path(bit) if bit else spice.extracted(CELLS["bit"])
        clamp = options.clamp or spice.extracted(CELLS["clamp"])
        for part, path in (("bit", bit), ("clamp", clamp)):
            found = ports(path, CELLS[part])
            if found != PORTS[part]:
                raise PoweroffError(f"{path}: the ports of {CELLS[part]} are "
                                    f"{' '.join(found)}, not {' '.join(PORTS[part])}")
        nets = latch_nets(bit)
        kit_io = Rules().kit_root() / KIT_IO
        if not kit_io.is_file():
            raise PoweroffError(f"{kit_io}: missing")
        limits = {row: limit(name) for row, name in ROWS.items()}

        before = figure.core_seconds()
        runs, release, currents, delay, kit = simulate(folder, corner, header, bit, clamp,
                                                       kit_io, options.workers)
        cost = figure.core_seconds() - before
        line, (deck, stored, window) = line_max(runs)
        current, state = per_bit_na(currents["ours"], "ours")
        kit_current, kit_state = per_bit_na(currents["kit"], "kit")
        lines = report(runs, release, currents, delay, corner, kit, nets)
        verdicts = {row: "within" if within(value, ROWS[row]) else "above"
                    for row, value in (("line", line), ("current", current))}
    except (PoweroffError, spice.SpiceError, RuleError, OSError) as error:
        print(f"poweroff: {error}", file=sys.stderr)
        return 1

    print(f"ctrl_max_v = {line:.4e}")
    print(f"iddh_per_bit_na = {current:.4e}")
    print(f"cost_core_s = {cost:.1f}")

    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"* CTRL at most {line:.4g} V (deck {deck}, stored {stored}, {window} "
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
