"""Delay-element topologies for cureg_tdly_1, by schematic simulation and by leaf width."""

import argparse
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
WEAKEST = {"n": (0.42, 0.50), "p": (1.00, 0.50)}   # middle stages of sg13g2_dlygate4sd3_1


class TopologyError(ValueError):
    pass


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
    wide_p, wide_n = ((0.42, 0.50), (1.10, 0.50)), ((0.46, 0.50), (1.00, 0.50))
    chosen = [line.strip() for line in CELL.read_text().splitlines() if line.lower().startswith("m")]
    return {
        "thesis": [line for stage in (1, 2, 3, 4) for line in stacked(stage, (0.38, 0.13), (0.76, 0.13))]
                  + capacitors(1, (0.5, 0.4), (0.8, 0.4)) + capacitors(2, (0.5, 0.4), (0.8, 0.4)),
        "weak + MOS caps": [line for stage in (1, 2, 3) for line in inverter(stage, short_n, short_p)]
                           + last + capacitors(1, (0.5, 1.0), (0.9, 1.0))
                           + capacitors(2, (0.5, 1.0), (0.9, 1.0)),
        "two long stages": inverter(1, (0.15, 0.13), (0.30, 0.13)) + inverter(2, long_n, long_p)
                           + inverter(3, long_n, long_p) + last,
        "four long stages": inverter(1, *wide_p) + inverter(2, *wide_n) + inverter(3, *wide_p)
                            + inverter(4, *wide_n),
        "short first stage": chosen,
    }


def gate_area(subckt, net="A"):
    """Gate area on a net, the sum of W L of the devices it drives, in um2."""
    area = sum(d.w * d.l for d in subckt.devices if d.gate == net)
    if area <= 0:
        raise TopologyError(f"{subckt.name}: no device gate on {net}")
    return area


def weaker(subckt):
    """Devices weaker in W/L than the kit's weakest stage of their kind."""
    floor = {kind: w / l for kind, (w, l) in WEAKEST.items()}
    return [d.name for d in subckt.devices if d.w / d.l < floor[d.kind] * (1 - 1e-9)]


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


def simulate(name, corner, subckt, load, out=OUT):
    bench = BENCH.read_text().splitlines()
    text = [f"t-delta of the {name} delay element schematic", *definition(subckt), *definition(load),
            *bench[1:]]
    deck = spice.compose_text("\n".join(text), corner)
    return spice.run(deck, Path(out) / f"{key(name)}_{corner}", EXPECT)


def drive(subckt, corner, folder):
    """Saturation current of each device alone, at VGS = VDS = VDD, in uA, beside the kit's
    weakest stage (kit_n, kit_p)."""
    kit = [netlist.Device(f"kit_{kind}", f"sg13_lv_{kind}mos", kind, "", "", "", "", w, l)
           for kind, (w, l) in WEAKEST.items()]
    devices = kit + list(subckt.devices)
    lines = [f"Drive of the {subckt.name} devices and the kit's weakest stage", "VDD vdd 0 {vdd}",
             "VSWEEP sweep 0 0"]
    for k, d in enumerate(devices):
        if d.kind == "n":
            lines += [f"XD{k} d{k} vdd 0 0 {d.model} w={d.w:g}u l={d.l:g}u", f"VM{k} vdd d{k} 0"]
        else:
            lines += [f"XD{k} d{k} 0 vdd vdd {d.model} w={d.w:g}u l={d.l:g}u", f"VM{k} d{k} 0 0"]
        lines.append(f".meas dc id{k} find i(VM{k}) at=0")

    # ngspice measures only on a sweep, so a source of no use elsewhere is stepped once
    lines += [".dc VSWEEP 0 0.1 0.1", ".end"]
    deck = spice.compose_text("\n".join(lines) + "\n", corner)
    found = spice.run(deck, folder, [f"id{k}" for k in range(len(devices))])
    return {d.name: found[f"id{k}"] * 1e6 for k, d in enumerate(devices)}


def weaker_in_drive(currents, subckt):
    """Devices that drive less than the kit's weakest stage of their kind."""
    weak = []
    for d in subckt.devices:
        for name in (d.name, f"kit_{d.kind}"):
            if name not in currents:
                raise TopologyError(f"no drive for {name}")
            if not currents[name] > 0:
                raise TopologyError(f"{name} drives {currents[name]!r} uA, not a current")
        if currents[d.name] < currents[f"kit_{d.kind}"]:
            weak.append(d.name)
    return weak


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

def workers_for(workers=None):
    """The workers given, or one a core that this process may use."""
    workers = len(os.sched_getaffinity(0)) if workers is None else workers
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise TopologyError(f"{workers} workers")
    return workers


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cureg.study.topologies")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--out", default=str(OUT), help="folder of the ngspice runs")
    args = parser.parse_args(argv)
    workers = workers_for(args.workers)

    devices = Rules().devices
    load = netlist.read(LOAD, devices)
    with tempfile.TemporaryDirectory() as folder:
        cells = {name: schematic(lines, folder, name) for name, lines in candidates().items()}

    chosen = netlist.read(CELL, devices)
    with ProcessPoolExecutor(workers) as pool:
        widths = {name: pool.submit(sites, subckt) for name, subckt in cells.items()}
        delays = {(name, corner): pool.submit(simulate, name, corner, subckt, load, args.out)
                  for name, subckt in cells.items() for corner in CORNERS}
        drives = {corner: pool.submit(drive, chosen, corner, Path(args.out) / f"drive_{corner}")
                  for corner in CORNERS}
        widths = {name: job.result() for name, job in widths.items()}
        delays = {pair: job.result() for pair, job in delays.items()}
        drives = {corner: job.result() for corner, job in drives.items()}

    print("| topology | devices | sites | gate on A (um2) | t-delta typ, rise / fall (ps) "
          "| t-delta slow, rise / fall (ps) | lesser edge at typ (ps) | edge imbalance at typ (%) |")
    print("|---|---|---|---|---|---|---|---|")
    for name, subckt in cells.items():
        typ, slow = delays[name, "typ"], delays[name, "slow"]
        rise, fall = typ["tdelta_rise_ps"], typ["tdelta_fall_ps"]
        print(f"| {name} | {len(subckt.devices)} | {widths[name]} | {gate_area(subckt):.3f} "
              f"| {rise:.0f} / {fall:.0f} | {slow['tdelta_rise_ps']:.0f} / {slow['tdelta_fall_ps']:.0f} "
              f"| {tdelta.lesser(rise, fall):.0f} | {tdelta.imbalance(rise, fall):.1f} |")
    print()
    print(f"| {CELL.stem} device | W/L (um) | W/L | drive typ (uA) | drive slow (uA) |")
    print("|---|---|---|---|---|")
    kit = [netlist.Device(f"kit_{kind}", "", kind, "", "", "", "", w, l) for kind, (w, l) in WEAKEST.items()]
    for d in kit + chosen.devices:
        print(f"| {d.name} | {d.w:.2f}/{d.l:.2f} | {d.w / d.l:.2f} | {drives['typ'][d.name]:.1f} "
              f"| {drives['slow'][d.name]:.1f} |")
    for corner in CORNERS:
        weak = weaker(chosen) + weaker_in_drive(drives[corner], chosen)
        print(f"{corner}: " + (f"weaker than the kit's weakest stage: {', '.join(weak)}" if weak
                               else "no device weaker than the kit's weakest stage"))
    print()
    print("Made by `python -m cureg.study.topologies` on schematics with estimated diffusion, "
          "not on extracted netlists.")


if __name__ == "__main__":
    main()
