"""A leaf with LV and HV devices, such as the up-shifter: each family is solved on its own
template, and the two parts are tiled in one row, LV to the west, with NW.b1 between the VDD and
VDDH NWells. Nets that both parts use run on Metal3 between their pin columns."""

import json
import math
from pathlib import Path

from .. import netlist
from ..rules import ROOT, read_toml
from ..tile import TileError, geometry as tile_geometry, labels as tile_labels, net_metal, \
    pins as tile_pins, rails, route_shapes, routes
from . import backends, generate
from .draw import area_um2, write_gds
from .layout_model import LeafModel
from .lef import write_macro


def floorplan(short):
    path = ROOT / "cells" / short / f"{short}.floorplan.toml"
    plan = read_toml(path, TileError, "no floorplan")
    unknown = set(plan) - {"metal3"}
    if unknown or not isinstance(plan.get("metal3"), dict):
        raise TileError(f"{path}: takes a [metal3] table of tracks and nothing else")
    return path, plan


def parts(subckt, rules):
    """The LV and HV parts as sub-circuits whose ports are the top's ports and the nets that the
    other part also uses, each with its own rails."""
    family = {"lv": [], "hv": []}
    for d in subckt.devices:
        family["hv" if d.model.startswith("sg13_hv") else "lv"].append(d)
    if not family["lv"] or not family["hv"]:
        raise TileError(f"{subckt.name}: a split leaf needs both LV and HV devices")
    rails = {"lv": [rules.s("rail", "vdd"), rules.s("rail", "vss")],
             "hv": [rules.s("hv", "supply"), rules.s("rail", "vss")]}
    nets = {k: {n for d in devs for n in (d.drain, d.gate, d.source)} for k, devs in family.items()}
    out = {}
    for kind, devices in family.items():
        other = nets["hv" if kind == "lv" else "lv"]
        shared = [n for n in dict.fromkeys(list(subckt.ports) + sorted(nets[kind]))
                  if n in nets[kind] and n not in rails[kind] and (n in subckt.ports or n in other)]
        driven = {n for d in devices for n in (d.drain, d.source)}
        ports = shared + rails[kind]
        directions = {n: "B" if n in rails[kind] else "O" if n in driven else "I" for n in ports}
        out[kind] = netlist.Subckt(f"{subckt.name}_{kind}", ports, devices=devices,
                                   directions=directions, path=subckt.path)
    return out


def build(cell, subckt, rules, solver, limit, views, out):
    name, short = cell["name"], cell["short"]
    command = f"cureg leaf {short} --solver {solver}"
    plan_path, plan = floorplan(short)
    sources = {}
    for kind, part in parts(subckt, rules).items():
        leaf = LeafModel(part, rules, max_sites=cell.get("max_sites", 8))
        solution = backends.solve(leaf.model, solver,
                                  generate.LIMITS[solver] if limit is None else limit)
        sources[part.name] = generate.source_of(leaf, solution, part, command)

    # PLACEMENT
    site = rules.su("site_width")
    lv, hv = sources[f"{name}_lv"], sources[f"{name}_hv"]
    # the LV part's NWell and Activ reach its east edge or past it, and the ThickGateOx begins at
    # the HV part's west edge
    gap = max(rules.units(rules.s("tap", "nwell_overhang") + rules.s("hv", "tgo_to_lv_nwell")
                          + rules.s("hv", "tgo_nwell_inset")), rules.r("TGO.b"), rules.r("TGO.d"))
    if rules.s("hv", "tgo_to_lv_nwell") + rules.s("hv", "tgo_nwell_inset") < rules.rule("NW.b1"):
        raise TileError(f"{name}: the [hv] table keeps the NWells less than NW.b1 apart")
    gap_sites = math.ceil(gap / site)
    placed, x = [], 0
    for instance, source in (("LV", lv), ("HV", hv)):
        width = source["width_sites"] * site
        placed.append({"instance": instance, "cell": source["cell"], "x": x, "width": width,
                       "flip": False, "nets": {p: p for p in source["ports"]}})
        x += width + (gap_sites * site if instance == "LV" else 0)

    class Top:
        pass

    top = Top()
    top.name, top.ports = name, subckt.ports
    source = {
        "generated_by": command,
        "cell": name,
        "floorplan": str(plan_path.relative_to(ROOT)),
        "grid_um": rules.grid,
        "ports": subckt.ports,
        "directions": subckt.directions,
        "width_sites": x // site,
        "gap_sites": gap_sites,
        "instances": placed,
        "routes": routes(top, tile_pins(placed, sources, rules), plan, rules),
    }
    source["labels"] = labels(source, sources, rules)
    boxes = geometry(source, sources, rules)
    line = generate.check_area(name, area_um2(boxes, rules))

    # VIEWS
    paths = generate.view_paths(views, out, short, name, source)
    for part, part_source in sources.items():
        path = paths["source"].parent / f"{part}.layout.json"
        path.write_text(json.dumps(part_source, indent=1) + "\n")
    draw(source, sources, rules, paths["gds"])
    write_lef(source, sources, rules, paths["lef"])
    netlist.write_cdl(subckt, paths["cdl"])
    return source, sources, paths, line


def draw(source, sources, rules, path):
    labels = [(label["net"], label["layer"], tuple(label["box"]), label["net"] in source["ports"])
              for label in source["labels"]]
    return write_gds(source["cell"], geometry(source, sources, rules), labels, rules, path)


def draw_from(path, rules, out):
    """GDS of a split leaf from its committed layout sources, the parts beside the top's."""
    path = Path(path)
    source = json.loads(path.read_text())
    sources = {}
    for part in source["instances"]:
        part_path = path.parent / f"{part['cell']}.layout.json"
        if not part_path.is_file():
            raise TileError(f"{part_path}: missing, a part of {source['cell']}")
        sources[part["cell"]] = json.loads(part_path.read_text())
    return draw(source, sources, rules, out)


def geometry(source, sources, rules):
    # The rails cross the well gap, where neither part draws them. VDD ends where the HV part
    # begins, because the VDDH tie's Metal1 runs parallel to it there, closer than M1.e allows
    # beside a wide rail.
    return tile_geometry(source, sources, rules) + [(layer, *box) for layer, box
                                                    in rails(source, sources, rules).values()
                                                    if layer == "Metal1"]


def labels(source, sources, rules):
    vddh = rules.s("hv", "supply")
    signal = dict(source, ports=[p for p in source["ports"] if p != vddh])
    drawn = rails(source, sources, rules)
    out = [label if label["net"] not in drawn else
           {"net": label["net"], "layer": drawn[label["net"]][0], "box": list(drawn[label["net"]][1])}
           for label in tile_labels(signal, sources, rules)]
    layer, box = drawn[vddh]
    return out + [{"net": vddh, "layer": layer, "box": list(box)}]


def write_lef(source, sources, rules, path):
    by_net = {net: [item] for net, item in rails(source, sources, rules).items()}
    # VDDH's pin is its Metal3 stripe alone; its Metal1 and Metal2 are obstructions
    for p in source["instances"]:
        for net, layer, box in net_metal(p, sources[p["cell"]], rules):
            if net != rules.s("hv", "supply"):
                by_net.setdefault(net, []).append((layer, box))
    for run in source["routes"]:
        for layer, *box in route_shapes(run, rules):
            if layer.startswith("Metal"):
                by_net.setdefault(run["net"], []).append((layer, tuple(box)))
    ports = {net: items for net, items in by_net.items() if net in source["ports"]}
    pinned = {(layer, tuple(box)) for items in ports.values() for layer, box in items}
    obstruction = [(name, (x0, y0, x1, y1)) for name, x0, y0, x1, y1
                   in geometry(source, sources, rules)
                   if name.startswith("Metal") and (name, (x0, y0, x1, y1)) not in pinned]
    return write_macro(source, rules, ports, obstruction, path, block=True)
