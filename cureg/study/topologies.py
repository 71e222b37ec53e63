"""Delay-element topologies for cureg_tdly_1, by schematic simulation and by leaf width."""

import os
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import netlist, spice
from . import tdelta
from ..leaf.generate import solve
from ..leaf.model import NotOptimal
from ..rules import ROOT, Rules

CELL = ROOT / "cells" / "tdly" / "cureg_tdly_1.sp"
LOAD = ROOT / "cells" / "celem" / "cureg_celem_1.sp"
BENCH = ROOT / "benches" / "tdelta.sp"
OUT = ROOT / "build" / "study" / "topologies"
CORNERS = ("typ", "slow")
EXPECT = ["tdelta_rise_ps", "tdelta_fall_ps"]
MAX_SITES = 16
LIMIT = 2_000_000
NODES = ["A", "n1", "n2", "n3", "Y"]


# schematic lines

def inverter(stage, n, p):
    a, y = NODES[stage - 1], NODES[stage]
    return [f"MP{stage} {y} {a} VDD VDD sg13_lv_pmos w={p[0]}u l={p[1]}u",
            f"MN{stage} {y} {a} VSS VSS sg13_lv_nmos w={n[0]}u l={n[1]}u"]


def stacked(stage, n, p):
    a, y = NODES[stage - 1], NODES[stage]
    return [f"MP{stage}A pu{stage} {a} VDD VDD sg13_lv_pmos w={p[0]}u l={p[1]}u",
            f"MP{stage}B {y} {a} pu{stage} VDD sg13_lv_pmos w={p[0]}u l={p[1]}u",
            f"MN{stage}B {y} {a} pd{stage} VSS sg13_lv_nmos w={n[0]}u l={n[1]}u",
            f"MN{stage}A pd{stage} {a} VSS VSS sg13_lv_nmos w={n[0]}u l={n[1]}u"]


def capacitors(node, n, p):
    return [f"MCN{node} VSS n{node} VSS VSS sg13_lv_nmos w={n[0]}u l={n[1]}u",
            f"MCP{node} VDD n{node} VDD VDD sg13_lv_pmos w={p[0]}u l={p[1]}u"]


def candidates():
    short_n, short_p = (0.15, 0.13), (0.40, 0.13)
    last = inverter(4, (0.30, 0.13), (0.50, 0.13))
    long_n, long_p = (0.38, 0.45), (0.90, 0.45)
    chosen = [line.strip() for line in CELL.read_text().splitlines() if line.lower().startswith("m")]
    return {
        "thesis": [line for stage in (1, 2, 3, 4) for line in stacked(stage, (0.38, 0.13), (0.76, 0.13))]
                  + capacitors(1, (0.5, 0.4), (0.8, 0.4)) + capacitors(2, (0.5, 0.4), (0.8, 0.4)),
        "weak + MOS caps": [line for stage in (1, 2, 3) for line in inverter(stage, short_n, short_p)]
                           + last + capacitors(1, (0.5, 1.0), (0.9, 1.0))
                           + capacitors(2, (0.5, 1.0), (0.9, 1.0)),
        "two long stages": inverter(1, (0.15, 0.13), (0.30, 0.13)) + inverter(2, long_n, long_p)
                           + inverter(3, long_n, long_p) + last,
        "four long stages": chosen,
    }


def key(name):
    return name.replace(" + ", "_").replace(" ", "_")


def schematic(lines, folder, name):
    path = Path(folder) / f"{key(name)}.sp"
    path.write_text("\n".join([".subckt cureg_tdly_1 A Y VDD VSS", "*.PININFO A:I Y:O VDD:B VSS:B",
                               *lines, ".ends"]) + "\n")
    return netlist.read(path, Rules().devices)


# simulation

def definition(subckt):
    # Diffusion is estimated as one contacted end, 0.34 um long, on each side of every device.
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for d in subckt.devices:
        area, perimeter = d.w * 0.34, 2 * (d.w + 0.34)
        lines.append(f"X{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} w={d.w:g}u l={d.l:g}u "
                     f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")
    return lines + [".ends"]


def simulate(name, corner, subckt, load):
    bench = BENCH.read_text().splitlines()
    text = [f"t-delta of the {name} delay element schematic", *definition(subckt), *definition(load),
            *bench[1:]]
    deck = spice.compose_text("\n".join(text), corner)
    return spice.run(deck, OUT / f"{key(name)}_{corner}", EXPECT)


# layout width

def sites(subckt):
    # CP-SAT also stops short at the conflict limit, and that is no proof the cell doesn't fit.
    try:
        _, solution = solve(subckt, Rules(), "ortools", limit=LIMIT, max_sites=MAX_SITES)
    except NotOptimal as error:
        if "INFEASIBLE" in str(error):
            return f"none within {MAX_SITES} sites"
        return f"not proven in {LIMIT:,} conflicts"
    return str(solution.objective[0])


# table

def main():
    devices = Rules().devices
    load = netlist.read(LOAD, devices)
    with tempfile.TemporaryDirectory() as folder:
        cells = {name: schematic(lines, folder, name) for name, lines in candidates().items()}

    with ProcessPoolExecutor(os.cpu_count()) as pool:
        widths = {name: pool.submit(sites, subckt) for name, subckt in cells.items()}
        delays = {(name, corner): pool.submit(simulate, name, corner, subckt, load)
                  for name, subckt in cells.items() for corner in CORNERS}
        widths = {name: job.result() for name, job in widths.items()}
        delays = {pair: job.result() for pair, job in delays.items()}

    print("| topology | devices | sites | t-delta typ, rise / fall (ps) | t-delta slow, rise / fall (ps) "
          "| lesser edge at typ (ps) | edge imbalance at typ (%) |")
    print("|---|---|---|---|---|---|---|")
    for name, subckt in cells.items():
        typ, slow = delays[name, "typ"], delays[name, "slow"]
        rise, fall = typ["tdelta_rise_ps"], typ["tdelta_fall_ps"]
        print(f"| {name} | {len(subckt.devices)} | {widths[name]} | {rise:.0f} / {fall:.0f} "
              f"| {slow['tdelta_rise_ps']:.0f} / {slow['tdelta_fall_ps']:.0f} "
              f"| {tdelta.lesser(rise, fall):.0f} | {tdelta.imbalance(rise, fall):.1f} |")
    print()
    print("Made by `python -m cureg.study.topologies` on schematics with estimated diffusion, "
          "not on extracted netlists.")


if __name__ == "__main__":
    main()
