import re
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from functools import partial
from pathlib import Path

from .. import spice
from ..char import flop
from ..rules import ROOT, Rules, spec_bound
from . import energy, figure

# STATED CONDITIONS
SLEW_NS = 0.05           # CLK edge, 20 to 80%
LOAD_PF = 0.01           # on every output
CELLS = ["cureg_tff_1", "sg13g2_dfrbp_1"]
KIT_FLOP = {"name": "sg13g2_dfrbp_1", "short": "dfrbp", "clock": "CLK", "data": "D",
            "outputs": {"Q": "IQ", "Q_N": "IQN"}, "ties": {"RESET_B": 1}, "tdelta_nets": []}
OUT = ROOT / "build" / "study" / "compare"
TARGETS = {"clock_to_q": 1.3, "energy": 1.5}   # over the kit flop's figure in the same run
DOC = ROOT / "doc" / "compare.md"


class CompareError(ValueError):
    pass


checked = partial(figure.finite, error=CompareError)


def flop_of(cell):
    if cell == KIT_FLOP["name"]:
        return dict(KIT_FLOP)
    try:
        return flop.flop_spec(cell)
    except flop.FlopError as error:
        raise CompareError(str(error)) from None


# AREA

def lef_size(path, macro):
    """Width and height of a LEF macro (um)."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such LEF")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", line.strip())
            if not match:
                raise CompareError(f"{path}: can't read '{line.strip()}' of {macro}")
            return float(match.group(1)), float(match.group(2))
        elif inside and words[:2] == ["END", macro]:
            break
    raise CompareError(f"{path}: no SIZE of macro {macro}")


def lef_of(cell):
    if cell == KIT_FLOP["name"]:
        return Rules().kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    return ROOT / "lef" / f"{cell}.lef"


def area(cell):
    width, height = lef_size(lef_of(cell), cell)
    return width * height


# PICKS

def greater(name, rise, fall):
    """The greater of a rising and a falling figure: the constraint that both D edges meet, or
    the slower edge."""
    return max(checked(f"{name} of the rising edge", rise), checked(f"{name} of the falling edge", fall))


def ratio(figure, hand):
    figure = checked("figure", figure)
    hand = checked("hand figure", hand)
    if hand <= 0:
        raise CompareError(f"hand figure {hand} is not positive")
    return figure / hand


# TIMING

def _search(job):
    return flop.search(job)


def timing(cell, corner, tdelta_ns, workers, folder):
    """CLK to Q at SLEW_NS and LOAD_PF, and the setup and hold boundaries of both D edges (ns). The
    same windows, scaled by the TFF's t-delta, serve both cells."""
    spec = flop_of(cell)
    netlist = spice.extracted(cell)
    searches = [(spec, netlist, corner, kind, edge, tdelta_ns, Path(folder) / f"{kind}_{edge}")
                for kind in ("setup", "hold") for edge in ("rise", "fall")]
    with ProcessPoolExecutor(max_workers=min(workers, len(searches) + 1)) as pool:
        pending = [pool.submit(_search, job) for job in searches]
        arc = pool.submit(_arc, (spec, netlist, corner, tdelta_ns, Path(folder) / "arc"))
        found = {(f["kind"], f["edge"]): f for f in (p.result() for p in pending)}
        measured, cpu = arc.result()
    cpu += sum(f["cpu_s"] for f in found.values())
    out = {"setup": greater("setup", found[("setup", "rise")]["pass_ns"], found[("setup", "fall")]["pass_ns"]),
           "hold": greater("hold", found[("hold", "rise")]["pass_ns"], found[("hold", "fall")]["pass_ns"])}
    for pin in spec["outputs"]:
        for edge in ("rise", "fall"):
            out[f"{pin}_{edge}"] = measured["delay"][(pin, edge)]
    return out, cpu


def _arc(job):
    spec, netlist, corner, tdelta_ns, folder = job
    waves, events = flop.arc_plan(spec, tdelta_ns, SLEW_NS)
    text, names = flop.deck(spec, netlist, corner, waves, LOAD_PF, events["tstop"],
                            step_ps=flop.ARC_STEP_PS)
    found, cpu = flop.simulate(folder, text, names, events["tstop"])
    vdd = spice.CORNERS[corner]["vdd"]
    return flop.measure_arcs(found, spec, events, vdd, SLEW_NS, LOAD_PF), cpu


# ONE CORNER

def measure(corner, workers=None, folder=None):
    workers = energy.resolved(workers)
    base = Path(folder) if folder else OUT / corner
    started = time.monotonic()
    tff = flop_of(CELLS[0])
    tdelta_ns, cpu = flop.tdelta(tff, spice.extracted(tff["name"]), corner, base / "tdelta")
    rows = {}
    for cell in CELLS:
        found, seconds = timing(cell, corner, tdelta_ns, workers, base / cell)
        cpu += seconds
        try:
            found["energy"] = energy.energies(cell, corner, workers=workers, folder=base / cell / "energy")
            found["leakage"] = energy.leakage(cell, corner, workers=workers, folder=base / cell / "leakage")
            found["clock_fj"], _ = energy.clock_net_energy(cell, corner, workers=workers,
                                                           folder=base / cell / "clock")
        except energy.EnergyError as error:
            raise CompareError(str(error)) from None
        found["area"] = area(cell)
        rows[cell] = found
    return {"corner": corner, "tdelta_ns": tdelta_ns, "rows": rows, "wall_s": time.monotonic() - started,
            "cpu_s": cpu}


# REPORT

def run_name():
    """The commit that the run measured, and whether the work tree differed from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CompareError(f"git: {error}") from None
    return head + (" with uncommitted changes" if dirty else "")


def table(results):
    """Markdown rows, one a figure, with a column of each cell at each corner."""
    corners = [r["corner"] for r in results]
    head = "| figure | " + " | ".join(f"{cell} {c}" for c in corners for cell in CELLS) + " |"
    lines = [head, "|---" * (1 + len(corners) * len(CELLS)) + "|"]

    def row(name, pick, digits):
        values = [pick(r["rows"][cell]) for r in results for cell in CELLS]
        lines.append(f"| {name} | " + " | ".join("" if v is None else f"{v:.{digits}f}" for v in values) + " |")

    row("area (um2)", lambda f: f["area"], 2)
    for edge in ("rise", "fall"):
        row(f"CLK to Q, Q {edge} (ps)", lambda f, e=edge: 1e3 * f[f"Q_{e}"], 0)
    for edge in ("rise", "fall"):
        row(f"CLK to QF, QF {edge} (ps)", lambda f, e=edge: 1e3 * f[f"QF_{e}"] if f"QF_{e}" in f else None, 0)
    row("setup, both D edges (ps)", lambda f: 1e3 * f["setup"], 0)
    row("hold, both D edges (ps)", lambda f: 1e3 * f["hold"], 0)
    for activity in energy.ACTIVITIES:
        row(f"energy per cycle, activity {100 * activity:g}% (fJ)", lambda f, a=activity: f["energy"][a], 1)
    row("sum of C VDD2 over the clock nets (fJ)", lambda f: f["clock_fj"], 1)
    row("zero-activity energy over that sum", lambda f: ratio(f["energy"][energy.ACTIVITIES[0]], f["clock_fj"]), 2)
    row("leakage, mean of four states (nW)", lambda f: f["leakage"], 3)
    return lines


def targets(result, limits=None):
    """Each target of the TFF at one corner as (what, figure, bound, met): CLK to Q and zero-activity
    energy over the kit flop's, and the footprint against the locked area row."""
    tff, kit = (result["rows"][cell] for cell in CELLS)
    quiet = energy.ACTIVITIES[0]
    if quiet != 0:
        raise CompareError(f"the first activity is {quiet}, not zero")
    area_max = spec_bound("tff_area", "max", CompareError, limits)
    found = [
        ("CLK to Q, the slower edge, over sg13g2_dfrbp_1's",
         ratio(greater("CLK to Q", tff["Q_rise"], tff["Q_fall"]),
               greater("CLK to Q", kit["Q_rise"], kit["Q_fall"])),
         TARGETS["clock_to_q"]),
        ("energy per cycle with D held, over sg13g2_dfrbp_1's",
         ratio(tff["energy"][quiet], kit["energy"][quiet]), TARGETS["energy"]),
        ("footprint of cureg_tff_1 (um2)", checked("area", tff["area"]), area_max),
    ]
    return [(what, figure, bound, figure <= bound) for what, figure, bound in found]


def target_lines(results):
    lines = ["| target | figure | at most | met |", "|---|---|---|---|"]
    for r in results:
        for what, figure, bound, met in targets(r):
            lines.append(f"| {what}, {r['corner']} | {figure:.2f} | {bound:g} | {'yes' if met else 'no'} |")
    return lines


def document(results, name):
    cost = sum(r["cpu_s"] for r in results)
    lines = [
        "# The TFF beside sg13g2_dfrbp_1",
        "",
        f"Generated by `cureg compare` on {name}; do not edit.",
        "",
        "Both cells are measured by the same benches on the netlists that `signoff extract` writes. "
        f"CLK to Q is taken at a CLK slew of {1e3 * SLEW_NS:g} ps (20 to 80%) with {1e3 * LOAD_PF:g} fF "
        "on every output. Setup and hold are the last passing offsets of pass or fail searches on the "
        "captured value, each with D's other edge far away, with D and CLK slews of "
        f"{1e3 * flop.SLEWS[flop.POINT]:g} ps, taken over both D edges. The Liberty adds a margin to both "
        "and searches its hold with D arriving at its setup. Energy is drawn from the cell's own VDD "
        f"over {energy.CYCLES} cycles of a {energy.PERIOD_NS:g} ns clock with {energy.LOAD_FF:g} fF on "
        "every output. At activity a, D changes in a share a of the cycles, in the same pattern for "
        "both cells. The sum of C VDD2 takes each internal clock net's wiring, gate and diffusion "
        "capacitance (CN and CP in the TFF, clkneg and clkpos in sg13g2_dfrbp_1). Area is the LEF "
        "outline. RESET_B of sg13g2_dfrbp_1 is held high.",
        "",
    ]
    lines += table(results)
    lines += ["", "The TFF's targets are judged on these figures, beside sg13g2_dfrbp_1 in the same run.", ""]
    lines += target_lines(results)
    lines += ["", "t-delta inside the TFF, which scales every window of both cells: " +
              ", ".join(f"{1e3 * r['tdelta_ns']:.1f} ps at {r['corner']}" for r in results) + ".",
              f"The timing runs took {cost / 60:.1f} core-minutes (energy runs not counted).", ""]
    return "\n".join(lines)


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="cureg compare")
    parser.add_argument("--corner", action="append", choices=sorted(spice.CORNERS),
                        help="default: typ and slow")
    parser.add_argument("--out", default=str(DOC))
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    try:
        name = run_name()
        results = [measure(c, args.workers) for c in (args.corner or ["typ", "slow"])]
        text = document(results, name)
    except (CompareError, flop.FlopError, spice.SpiceError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    return 0
