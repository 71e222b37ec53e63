"""Command line of cureg."""

import argparse
import sys
import time

from .cells import STEPS, CellError
from .char.char import CharError
from .char.flop import FlopError
from .char.logic import LogicError
from .char.measure import MeasureError
from .leaf.model import ModelError, NotOptimal
from .netlist import NetlistError
from .rules import ROOT, RuleError, Rules
from .spice import SpiceError
from .macro import MacroError
from .tile import TileError


def leaf(args):
    from . import tile as tiler

    rules = Rules(kit=args.kit)
    started = time.monotonic()
    source, paths, area = tiler.build_leaf(args.cell, rules, args.solver, limit=args.limit,
                                           views=args.views, out=args.out)
    if "instances" in source:
        parts = " + ".join(f"{p['instance']} {p['width'] // rules.su('site_width')}"
                           for p in source["instances"])
        print(f"{source['cell']}: {source['width_sites']} sites ({parts}, well gap "
              f"{source['gap_sites']}), {len(source['routes'])} Metal3 runs")
    elif "solver" in source:
        work = ", ".join(f"{k} {v}" for k, v in source["work"].items())
        objective = ", ".join(f"{k} {v}" for k, v in source["objective"].items())
        print(f"{source['cell']}: {source['width_sites']} sites by {source['solver']} ({work}); "
              f"{objective}")
    else:
        print(f"{source['cell']}: {source['width_sites']} sites, no devices")
    print(area)
    for kind, path in paths.items():
        print(f"  {kind:6s} {path}")
    print(f"  time   {time.monotonic() - started:.1f} s")


def tile(args):
    from . import tile as tiler

    rules = Rules(kit=args.kit)
    started = time.monotonic()
    source, sources, paths, solved = tiler.build(args.cell, rules, views=args.views, out=args.out)
    for path in solved:
        leaf = sources[path.name.removesuffix(".layout.json")]
        work = ", ".join(f"{k} {v}" for k, v in leaf["work"].items())
        print(f"{leaf['cell']}: {leaf['width_sites']} sites by {leaf['solver']} ({work})")
    area = source["width_sites"] * rules.s("site_width") * rules.s("row_height")
    parts = " + ".join(f"{p['instance']} {p['width'] // rules.su('site_width')}"
                       for p in source["instances"])
    print(f"{source['cell']}: {source['width_sites']} sites ({parts}), {area:.2f} um2, "
          f"{len(source['routes'])} Metal3 runs")
    for kind, path in paths.items():
        print(f"  {kind:6s} {path}")
    print(f"  time   {time.monotonic() - started:.1f} s")


def macro(args):
    from . import macro as builder

    rules = Rules(kit=args.kit)
    started = time.monotonic()
    source, paths, area = builder.build(args.bits, rules, views_root=args.views, out=args.out,
                                        char_root=args.char, extracted=args.netlist)
    width, height = (v * rules.grid for v in source["size"])
    print(f"{source['cell']}: {source['rows']} rows of {source['row']}, flipped in turn, "
          f"{width:.2f} by {height:.2f} um, {area:.2f} um2")
    for kind, path in paths.items():
        print(f"  {kind:9s} {path}")
    print(f"  time      {time.monotonic() - started:.1f} s")


def spacing(args):
    from .study import spacing as study

    from .cells import find

    argv = [find(args.cell)["name"]] + (["--gds", args.gds] if args.gds else []) + \
        (["--netlist", args.netlist] if args.netlist else [])
    if study.main(argv) != 0:
        raise StudyFailed


class StudyFailed(Exception):
    """A study that printed its own message and failed."""


class CommandFailed(Exception):
    """A command that printed its own messages and exited with a status to pass on."""

    def __init__(self, status):
        super().__init__(status)
        self.status = status


def char(args):
    from .cells import find
    from .char import char as characteriser
    from .char import flop, views

    started = time.monotonic()
    if "ff" in find(args.cell, "char"):
        result = flop.characterise(args.cell, args.corner, workers=args.workers)
    else:
        result = characteriser.characterise(args.cell, args.corner, workers=args.workers)
    done = views.results(args.corner)
    generator = f"cureg char --corner {args.corner}"
    target = args.views or ROOT
    lib = views.write_liberty(done, args.corner, target, generator)
    print(f"{result['name']} at {args.corner}: {result['runs']} ngspice runs, "
          f"{result['cpu_s'] / 60:.2f} core-minutes, {time.monotonic() - started:.1f} s")
    print(f"  liberty {lib}")
    if args.corner == "typ":
        entry = find(args.cell)
        source = ROOT / "cells" / entry["short"] / f"{entry['name']}.v"
        print(f"  verilog {views.write_verilog(result, source, target)}")


def compare(args):
    from .study import compare as study

    argv = [f"--corner={c}" for c in args.corner or []] + ["--out", args.out]
    argv += [f"--workers={args.workers}"] if args.workers else []
    if study.main(argv) != 0:
        raise StudyFailed


def rate(args):
    from .study import rate as study

    folder = args.folder or str(ROOT / "build" / "rate" / args.corner)
    argv = ["--corner", args.corner, "--cell", args.cell, "--folder", folder]
    argv += [f"--workers={args.workers}"] if args.workers else []
    if study.main(argv) != 0:
        raise StudyFailed


def check(args):
    from .check import check as build_and_judge

    status = build_and_judge()
    if status:
        raise CommandFailed(status)


def cell_list(args):
    from . import cells

    chosen = cells.built_by(args.build) if args.build else cells.load()
    print(" ".join(c["name" if args.full else "short"] for c in chosen))


def draw(args):
    import json
    from pathlib import Path

    from .leaf.draw import draw as draw_gds

    rules = Rules(kit=args.kit)
    source = json.loads(Path(args.source).read_text())
    if "gap_sites" in source:
        from .tile import draw_split_from

        path = draw_split_from(Path(args.source), rules, args.out)
    else:
        path = draw_gds(source, rules, args.out)
    print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cureg")
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("leaf", help="solve and draw one leaf cell")
    p.add_argument("cell")
    p.add_argument("--solver", choices=["z3", "ortools"], help="default: the cell table's")
    p.add_argument("--limit", type=int, help="z3 rlimit or CP-SAT conflicts")
    p.add_argument("--views", help="folder for the layout source and LEF (default: the repository)")
    p.add_argument("--out", help="folder for the GDS and CDL (default: build/)")
    p.add_argument("--kit")
    p.set_defaults(run=leaf)

    p = sub.add_parser("tile", help="tile a composite cell from its floorplan")
    p.add_argument("cell")
    p.add_argument("--views", help="folder for the layout sources and LEF (default: the repository)")
    p.add_argument("--out", help="folder for the GDS and CDL (default: build/)")
    p.add_argument("--kit")
    p.set_defaults(run=tile)

    p = sub.add_parser("macro", help="tile the register macro and write its block views")
    p.add_argument("--bits", type=int, required=True)
    p.add_argument("--out", help="folder for the GDS and CDL (default: build/)")
    p.add_argument("--views", help="folder for the layout source, LEF, Liberty and Verilog "
                                   "(default: the repository)")
    p.add_argument("--char", help="characterisation results of the bit, and of the macro's own CLK to Q "
                                  "runs (default: build/char)")
    p.add_argument("--netlist", help="the macro's extracted netlist, for its own wiring and CLK to Q "
                                     "runs (default: signoff extract of build/gds)")
    p.add_argument("--kit")
    p.set_defaults(run=macro)

    p = sub.add_parser("spacing", help="least diffusion spacing of the hardening pairs on a GDS")
    p.add_argument("cell")
    p.add_argument("--gds", help="default: build/gds/CELL.gds")
    p.add_argument("--netlist", help="extracted netlist of the same layout (default: $SIGNOFF_NETLIST)")
    p.set_defaults(run=spacing)

    p = sub.add_parser("char", help="characterise one cell on its extracted netlist")
    p.add_argument("cell")
    p.add_argument("--corner", choices=["typ", "slow"], required=True)
    p.add_argument("--views", help="folder for lib/ and verilog/ (default: the repository)")
    p.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a core)")
    p.set_defaults(run=char)

    p = sub.add_parser("compare", help="the TFF beside sg13g2_dfrbp_1, written to doc/compare.md")
    p.add_argument("--corner", action="append", choices=["typ", "slow"], help="default: typ and slow")
    p.add_argument("--out", default=str(ROOT / "doc" / "compare.md"))
    p.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a core)")
    p.set_defaults(run=compare)

    p = sub.add_parser("rate", help="toggle rate of the up-shifter or of sg13g2_LevelUp, loaded "
                                     "by the clamp")
    p.add_argument("--cell", choices=["lsup", "levelup"], default="lsup")
    p.add_argument("--corner", choices=["typ", "slow"], required=True)
    p.add_argument("--folder", help="work folder (default: build/rate/CORNER)")
    p.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a core)")
    p.set_defaults(run=rate)

    p = sub.add_parser("check", help="make, then signoff run signoff/cureg.toml")
    p.set_defaults(run=check)

    p = sub.add_parser("cells", help="list the cells of the cell table")
    p.add_argument("--build", choices=STEPS, help="only the cells this step builds")
    p.add_argument("--full", action="store_true", help="full names, not short ones")
    p.set_defaults(run=cell_list)

    p = sub.add_parser("draw", help="layout source to GDS")
    p.add_argument("source")
    p.add_argument("out")
    p.add_argument("--kit")
    p.set_defaults(run=draw)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except StudyFailed:
        return 1
    except CommandFailed as failed:
        return failed.status
    except (MacroError, TileError, CellError, ModelError, NotOptimal, NetlistError, RuleError, CharError, FlopError, LogicError,
            MeasureError, SpiceError, OSError, ValueError) as error:
        print(f"cureg: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
