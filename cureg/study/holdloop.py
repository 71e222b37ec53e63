import os
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from .. import spice
from . import figure

SETTLE = 6            # t-delta from the edge that closes a latch to the start of its window
WINDOW_MIN = 20       # least window, in t-delta
TRANSITIONS_MAX = 0
RAIL_PCT = 10         # D at a write, and each hold node as its latch closes, off its rail
WAVES = "holdloop.dat"
COLUMNS = {"clk": "v(clk)", "d": "v(d)", "mhold": "v(x0.mhold)", "shold": "v(x0.shold)"}
FIGURES = ["vdd_v", "tdelta_rise_ps", "tdelta_fall_ps"]


class HoldError(ValueError):
    pass


checked = partial(figure.finite, error=HoldError)
lesser = partial(figure.lesser_edge, error=HoldError)  # t-delta in ps, the lesser edge


@dataclass
class Window:
    node: str       # mhold or shold
    level: int      # the level written by D
    rail: float     # where the node must stay, in V
    closes: float   # the CLK edge that closes the latch, s
    start: float    # s
    end: float      # s


def holds(count):
    return checked("transition count", count) <= TRANSITIONS_MAX


# INPUTS

def read_log(text, where="ngspice output"):
    """VDD and the two edges of t-delta inside the slice."""
    try:
        spice.stopped(text, where)
    except spice.SpiceError as error:
        raise HoldError(f"the transient stopped early: {error}") from None
    figures = figure.parsed(text, FIGURES, where, HoldError)
    if figures["vdd_v"] <= 0:
        raise HoldError(f"{where}: VDD {figures['vdd_v']} is not positive")
    lesser(figures["tdelta_rise_ps"], figures["tdelta_fall_ps"])
    return figures


def read_waves(path):
    return figure.read_waves(path, COLUMNS, HoldError)


# WINDOWS

def crossings(time, values, level):
    """Every crossing of level, as (time, rising), interpolated between samples."""
    above = values > level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        v0, v1 = values[k], values[k + 1]
        when = time[k] + (level - v0) * (time[k + 1] - time[k]) / (v1 - v0)
        found.append((float(when), bool(above[k + 1])))
    return found


def windows(waves, vdd, tdelta_ps):
    """The closed windows after each write but the first, which clears the power-up state.
    The master is closed from a rising CLK edge to the next falling one, the slave from that
    falling edge to the next rising edge or the end of the run."""
    time, mid, tdelta = waves["time"], vdd / 2, tdelta_ps * 1e-12
    edges = crossings(time, waves["clk"], mid)
    if not edges or not edges[0][1]:
        raise HoldError("CLK must start low and rise first")
    rising = [t for t, up in edges if up]
    falling = [t for t, up in edges if not up]
    if len(rising) < 3:
        raise HoldError(f"{len(rising)} rising CLK edges; a clearing write and one write of each "
                        f"level need three")

    found = []
    for k, edge in enumerate(rising[1:], 1):
        data = float(np.interp(edge, time, waves["d"]))
        if min(data, vdd - data) > RAIL_PCT / 100 * vdd:
            raise HoldError(f"D is at {data:.3f} V at the write at {edge * 1e9:.3f} ns")
        level = int(data > mid)
        later = [t for t in falling if t > edge]
        if not later:
            raise HoldError(f"CLK never falls after the write at {edge * 1e9:.3f} ns")
        closes = later[0]
        opens = rising[k + 1] if k + 1 < len(rising) else float(time[-1])
        # MHold = !D and SHold = D once written
        found.append(Window("mhold", level, vdd * (1 - level), edge, edge + SETTLE * tdelta,
                            closes))
        found.append(Window("shold", level, vdd * level, closes, closes + SETTLE * tdelta,
                            opens))

    levels = {window.level for window in found}
    if levels != {0, 1}:
        raise HoldError(f"only writes of {levels.pop()} after the clearing write")
    for window in found:
        if window.end - window.start < WINDOW_MIN * tdelta:
            raise HoldError(f"the {window.node} window after the write of {window.level} is "
                            f"{(window.end - window.start) / tdelta:.2f} t-delta long, less than "
                            f"{WINDOW_MIN}")
    return found


# MEASUREMENTS

def transitions(waves, window, vdd):
    """Crossings of VDD/2 inside the window."""
    return sum(window.start <= t <= window.end
               for t, _ in crossings(waves["time"], waves[window.node], vdd / 2))


def move(waves, window):
    """Greatest distance of the node from its rail inside the window, in V."""
    time, values = waves["time"], waves[window.node]
    inside = (time >= window.start) & (time <= window.end)
    if inside.sum() < 2:
        raise HoldError(f"no samples in the {window.node} window")
    return float(np.max(np.abs(values[inside] - window.rail)))


def judge(waves, figures):
    vdd = figures["vdd_v"]
    tdelta_ps = lesser(figures["tdelta_rise_ps"], figures["tdelta_fall_ps"])
    found = windows(waves, vdd, tdelta_ps)

    rows = [(window, transitions(waves, window, vdd), move(waves, window)) for window in found]
    count = sum(crossed for _, crossed, _ in rows)

    # written level as each latch closes
    # A write that never reached its latch leaves the window undecided. A master that rings
    # while closed also spoils the slave's write, so the error carries the count of every window.
    misses = []
    for window in found:
        held = float(np.interp(window.closes, waves["time"], waves[window.node]))
        if abs(held - window.rail) > RAIL_PCT / 100 * vdd:
            misses.append(f"{window.node} is at {held:.3f} V as its latch closes at "
                          f"{window.closes * 1e9:.3f} ns after the write of {window.level}, "
                          f"not at {window.rail:g} V")
    if misses:
        raise HoldError("; ".join(misses) + f" ({count} transitions in all windows)")

    return {"transitions": count,
            "move_pct": 100 * max(moved for _, _, moved in rows) / vdd,
            "tdelta_ps": tdelta_ps,
            "window_tdelta": min(w.end - w.start for w in found) / (tdelta_ps * 1e-12),
            "rows": rows}


def report(result, vdd):
    lines = [f"t-delta inside the slice {result['tdelta_ps']:.1f} ps, windows start {SETTLE} "
             f"t-delta after the closing edge and last at least {result['window_tdelta']:.1f} "
             f"t-delta"]
    for window, count, moved in result["rows"]:
        name = {"mhold": "MHold", "shold": "SHold"}[window.node]
        lines.append(f"{name} after the write of {window.level}, {window.start * 1e9:.2f} to "
                     f"{window.end * 1e9:.2f} ns: {count} crossings of VDD/2, at most "
                     f"{100 * moved / vdd:.2f} % of VDD off its rail")
    verdict = "hold" if holds(result["transitions"]) else "do not hold"
    lines.append(f"the closed latches {verdict}, {result['transitions']} transitions against a "
                 f"limit of {TRANSITIONS_MAX}")
    return lines


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise HoldError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise HoldError(f"{log}: missing")
        figures = read_log(log.read_text(errors="replace"), str(log))
        result = judge(read_waves(Path(folder) / WAVES), figures)
        lines = report(result, figures["vdd_v"])
    except (HoldError, OSError) as error:
        print(f"holdloop: {error}", file=sys.stderr)
        return 1

    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"transitions = {result['transitions']}")
    print(f"move_pct = {result['move_pct']:.4f}")
    print(f"tdelta_ps = {result['tdelta_ps']:.4f}")
    print(f"window_tdelta = {result['window_tdelta']:.4f}")
    for line in lines:
        print(f"* {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
