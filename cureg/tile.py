"""cureg tile: a composite row cell from solved sub-layouts, placed west to east in one row and
joined by Metal2 drops and Metal3 runs."""

import json
import math
from pathlib import Path

from . import cells, netlist
from .leaf import backends, generate
from .leaf.draw import shapes, strap_shapes, write_gds
from .leaf.layout_model import LeafModel
from .leaf.lef import write_macro
from .rules import ROOT, hardening, read_toml


class TileError(Exception):
    pass


# FLOORPLAN

def floorplan_path(cell):
    return ROOT / "cells" / cell["short"] / f"{cell['short']}.floorplan.toml"


def read_floorplan(path):
    path = Path(path)
    plan = read_toml(path, TileError, "no floorplan")
    for key in ("place", "metal3"):
        if key not in plan:
            raise TileError(f"{path}: no [{key}]")
    unknown = set(plan) - {"place", "metal3", "leaf"}
    if unknown:
        raise TileError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    if not isinstance(plan["place"], list) or not all(isinstance(p, dict) for p in plan["place"]):
        raise TileError(f"{path}: place must be a list of [[place]] tables")
    for place in plan["place"]:
        if set(place) - {"instance", "flip"} or "instance" not in place:
            raise TileError(f"{path}: a [[place]] takes instance and flip, not {sorted(place)}")
        if not isinstance(place.get("flip", False), bool):
            raise TileError(f"{path}: flip of {place['instance']} is {place['flip']!r}, not "
                            f"true or false")
    if not isinstance(plan["metal3"], dict) or not isinstance(plan.get("leaf", {}), dict):
        raise TileError(f"{path}: [metal3] and [leaf] must be tables")
    unknown = set(plan.get("leaf", {})) - {"solver", "max_sites"}
    if unknown:
        raise TileError(f"{path}: unknown keys in [leaf]: {', '.join(sorted(unknown))}")
    return plan


# SUB-LAYOUTS

def sub_layouts(top, schematic, plan, rules, views):
    """Layout source of every cell that the top instantiates. A listed leaf comes from its own
    layout source; a sub-leaf defined in the composite's schematic is solved here."""
    local = set(netlist.names(schematic)) - {top.name}
    leaf = plan.get("leaf", {})
    sources, solved = {}, []
    for cell in dict.fromkeys(i.cell for i in top.instances):
        if cell in local:
            subckt = netlist.read(schematic, rules.devices, name=cell)
            solver = leaf.get("solver", "z3")
            model = LeafModel(subckt, rules, max_sites=leaf.get("max_sites", 8))
            solution = backends.solve(model.model, solver, generate.LIMITS[solver])
            command = f"cureg tile {Path(schematic).parent.name} --solver {solver}"
            sources[cell] = generate.source_of(model, solution, subckt, command)
            path = views / "cells" / Path(schematic).parent.name / f"{cell}.layout.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(sources[cell], indent=1) + "\n")
            solved.append(path)
        else:
            try:
                entry = cells.find(cell, "leaf")
            except cells.CellError as error:
                raise TileError(f"{top.name}: {error}") from None
            path = views / "cells" / entry["short"] / f"{cell}.layout.json"
            if not path.is_file():
                raise TileError(f"{path}: missing; build the leaf {entry['short']} first")
            sources[cell] = json.loads(path.read_text())
    return sources, solved


# PLACEMENT AND ROUTES

def place(top, plan, sources, rules):
    site = rules.su("site_width")
    by_name = {i.name: i for i in top.instances}
    order = [p["instance"] for p in plan["place"]]
    missing = set(by_name) - set(order)
    if missing:
        raise TileError(f"{top.name}: {', '.join(sorted(missing))} not placed")
    twice = {name for name in order if order.count(name) > 1}
    if twice:
        raise TileError(f"{top.name}: {', '.join(sorted(twice))} placed twice")
    unknown = set(order) - set(by_name)
    if unknown:
        raise TileError(f"{top.name}: no instance {', '.join(sorted(unknown))}")

    placed, x = [], 0
    for p in plan["place"]:
        instance = by_name[p["instance"]]
        source = sources[instance.cell]
        if len(instance.nets) != len(source["ports"]):
            raise TileError(f"{instance.name}: {len(instance.nets)} nets for the "
                            f"{len(source['ports'])} ports of {instance.cell}")
        width = source["width_sites"] * site
        placed.append({"instance": instance.name, "cell": instance.cell, "x": x,
                       "width": width, "flip": bool(p.get("flip", False)),
                       "nets": dict(zip(source["ports"], instance.nets))})
        x += width
    return placed, x


def pins(placed, sources, rules):
    """Every sub-layout pin as (net of the composite, x, y), in grid steps."""
    found = {}
    for p in placed:
        source = sources[p["cell"]]
        marked = {pin["net"] for pin in source.get("pins", [])}
        for port in source["ports"]:
            supplies = (rules.s("rail", "vdd"), rules.s("rail", "vss"), rules.s("hv", "supply"))
            if port not in supplies and port not in marked:
                raise TileError(f"{p['cell']}: port {port} has no pin column")
        for pin in source.get("pins", []):
            x = p["width"] - pin["x"] if p["flip"] else pin["x"]
            found.setdefault(p["nets"][pin["net"]], []).append((p["x"] + x, pin["y"], p["instance"]))
    return found


def routes(top, found, plan, rules):
    """A Metal3 run on the floorplan's track for each net with two or more pins, and a Metal2
    drop from each pin to it. Runs that share a track keep M3.b between their endcaps."""
    pitch = rules.su("track")
    cap = rules.r("V2.a") // 2 + rules.r("M3.c1")
    tracks = plan["metal3"]
    ports = set(top.ports)
    joined = {net for net, at in found.items() if len(at) > 1}
    for net, at in found.items():
        if len(at) == 1 and net not in ports:
            raise TileError(f"{top.name}: net {net} reaches only {at[0][2]}")
    unrouted = joined - set(tracks)
    if unrouted:
        raise TileError(f"{top.name}: no Metal3 track for {', '.join(sorted(unrouted))}")
    extra = set(tracks) - joined
    if extra:
        raise TileError(f"{top.name}: Metal3 track for {', '.join(sorted(extra))}, which joins "
                        f"no two pins")
    result = []
    for net in sorted(joined):
        track = tracks[net]
        if isinstance(track, bool) or not isinstance(track, int) or \
                not 1 <= track <= rules.su("row_height") // pitch - 1:
            raise TileError(f"{top.name}: Metal3 track {track!r} of {net} is not inside the row")
        xs = [x for x, _, _ in found[net]]
        result.append({"net": net, "y": track * pitch, "x0": min(xs), "x1": max(xs),
                       "drops": [{"x": x, "y": y} for x, y, _ in sorted(found[net])]})
    space = rules.r("M3.b")
    for i, a in enumerate(result):
        for b in result[i + 1:]:
            if a["y"] == b["y"] and not (b["x0"] - cap - (a["x1"] + cap) >= space
                                         or a["x0"] - cap - (b["x1"] + cap) >= space):
                raise TileError(f"{top.name}: Metal3 runs of {a['net']} and {b['net']} meet on "
                                f"track {a['y'] // pitch}")
    columns = {}
    for run in result:
        for drop in run["drops"]:
            other = columns.setdefault(drop["x"], run["net"])
            if other != run["net"]:
                raise TileError(f"{top.name}: Metal2 drops of {other} and {run['net']} share "
                                f"the column at {drop['x'] * rules.grid:.3f} um")
    return result


# GEOMETRY

def route_shapes(run, rules):
    via = rules.r("V1.a") // 2
    via2 = rules.r("V2.a") // 2
    half2 = rules.r("M2.a") // 2
    cap2 = via + rules.r("M2.c1")
    half3 = rules.r("M3.a") // 2
    cap3 = via2 + rules.r("M3.c1")
    need = math.ceil(rules.rule("M2.d") / (2 * half2 * rules.grid ** 2) - 1e-6)
    out = [("Metal3", run["x0"] - cap3, run["y"] - half3, run["x1"] + cap3, run["y"] + half3)]
    for drop in run["drops"]:
        x, y = drop["x"], drop["y"]
        low, high = min(y, run["y"]) - cap2, max(y, run["y"]) + cap2
        if high - low < need:
            # a drop onto a run at its own height grows over the column that it holds alone
            grow = need - (high - low)
            low, high = low - grow // 2, high + grow - grow // 2
        out += [("Via1", x - via, y - via, x + via, y + via),
                ("Via2", x - via2, run["y"] - via2, x + via2, run["y"] + via2),
                ("Metal2", x - half2, low, x + half2, high)]
    return out


def placed_shapes(p, source, rules):
    """A sub-layout's shapes, mirrored when flipped and moved to its place; no boundary."""
    out = []
    for name, x0, y0, x1, y1 in shapes(source, rules):
        if name == "prBoundary":
            continue
        if p["flip"]:
            x0, x1 = p["width"] - x1, p["width"] - x0
        out.append((name, p["x"] + x0, y0, p["x"] + x1, y1))
    return out


def net_metal(p, source, rules):
    """Metal of a sub-layout by the composite's net: (net, layer, box)."""
    out = []

    def move(x0, y0, x1, y1):
        if p["flip"]:
            x0, x1 = p["width"] - x1, p["width"] - x0
        return p["x"] + x0, y0, p["x"] + x1, y1

    for item in source["wires"] + source["strips"]:
        net = p["nets"].get(item["net"])
        if net is not None:
            out.append((net, "Metal1", move(item["x0"], item["y0"], item["x1"], item["y1"])))
    for strap in source.get("straps", []):
        net = p["nets"].get(strap["net"])
        for layer, *box in strap_shapes(strap, rules):
            if layer in ("Metal1", "Metal2") and net is not None:
                out.append((net, layer, move(*box)))
    return out


def geometry(source, sources, rules):
    out = []
    for p in source["instances"]:
        out += placed_shapes(p, sources[p["cell"]], rules)
    for run in source["routes"]:
        out += route_shapes(run, rules)
    out.append(("prBoundary", 0, 0, source["width_sites"] * rules.su("site_width"),
                rules.su("row_height")))
    return out


def labels(source, sources, rules):
    """Port labels on the first Metal1 wire of each signal port, rails at the cell's centre,
    and a Metal3 label on the run of each node that the hardening pairs name."""
    height = rules.su("row_height")
    width = source["width_sites"] * rules.su("site_width")
    vdd, vss = rules.s("rail", "vdd"), rules.s("rail", "vss")
    rail = rules.su("rail", "width") // 2
    found = {vdd: ("Metal1", (0, height - rail, width, height + rail)),
             vss: ("Metal1", (0, -rail, width, rail))}
    for p in source["instances"]:
        for net, layer, box in net_metal(p, sources[p["cell"]], rules):
            if net in source["ports"] and net not in found and layer == "Metal1":
                wire = [w for w in sources[p["cell"]]["wires"] if p["nets"].get(w["net"]) == net]
                if wire:
                    w = wire[0]
                    x0, x1 = (p["width"] - w["x1"], p["width"] - w["x0"]) if p["flip"] else \
                        (w["x0"], w["x1"])
                    found[net] = ("Metal1", (p["x"] + x0, w["y0"], p["x"] + x1, w["y1"]))
    missing = [port for port in source["ports"] if port not in found]
    if missing:
        raise TileError(f"{source['cell']}: no Metal1 wire for port {', '.join(missing)}")
    result = [{"net": net, "layer": layer, "box": list(box)} for net, (layer, box) in found.items()]
    half = rules.r("M3.a") // 2
    for node in source.get("nodes", []):
        run = next((r for r in source["routes"] if r["net"] == node), None)
        if run is None:
            raise TileError(f"{source['cell']}: node {node} has no Metal3 run to label")
        x = run["drops"][0]["x"]
        result.append({"net": node, "layer": "Metal3", "box": [x - half, run["y"] - half,
                                                               x + half, run["y"] + half]})
    return result


def draw(source, sources, rules, path):
    labels = [(label["net"], label["layer"], tuple(label["box"]), label["net"] in source["ports"])
              for label in source["labels"]]
    return write_gds(source["cell"], geometry(source, sources, rules), labels, rules, path)


# LEF

def write_lef(source, sources, rules, path):
    width = source["width_sites"] * rules.su("site_width")
    height = rules.su("row_height")
    vdd, vss = rules.s("rail", "vdd"), rules.s("rail", "vss")
    rail = rules.su("rail", "width") // 2
    by_net = {vdd: [("Metal1", (0, height - rail, width, height + rail))],
              vss: [("Metal1", (0, -rail, width, rail))]}
    for p in source["instances"]:
        for net, layer, box in net_metal(p, sources[p["cell"]], rules):
            by_net.setdefault(net, []).append((layer, box))
    for run in source["routes"]:
        for layer, *box in route_shapes(run, rules):
            if layer.startswith("Metal"):
                by_net.setdefault(run["net"], []).append((layer, tuple(box)))
    covered = {(layer, tuple(box)) for items in by_net.values() for layer, box in items}
    rest = [(name, (x0, y0, x1, y1)) for name, x0, y0, x1, y1 in geometry(source, sources, rules)
            if name.startswith("Metal") and (name, (x0, y0, x1, y1)) not in covered]
    inner = [item for net, items in by_net.items() if net not in source["ports"] for item in items]
    ports = {net: items for net, items in by_net.items() if net in source["ports"]}
    return write_macro(source, rules, ports, inner + rest, path)


# CDL

def write_cdl(top, schematic, rules, path):
    """The composite and every cell under it, leaves first."""
    text = []
    local = set(netlist.names(schematic))
    for cell in dict.fromkeys(i.cell for i in top.instances):
        if cell in local:
            subckt = netlist.read(schematic, rules.devices, name=cell)
        else:
            subckt = netlist.read(cells.schematic(cells.find(cell, "leaf")), rules.devices)
        text.append(netlist.cdl_text(subckt))
    lines = [f".SUBCKT {top.name} {' '.join(top.ports)}",
             "*.PININFO " + " ".join(f"{p}:{top.directions[p]}" for p in top.ports)]
    lines += [f"{i.name} {' '.join(i.nets)} {i.cell}" for i in top.instances]
    text.append("\n".join(lines + [".ENDS"]) + "\n")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("".join(text))
    return path


# COMMAND

def build(name, rules, views=None, out=None):
    views = Path(views) if views else ROOT
    out = Path(out) if out else ROOT / "build"
    cell = cells.find(name, "tile")
    schematic = cells.schematic(cell)
    top = netlist.read(schematic, rules.devices, name=cell["name"])
    if top.devices:
        raise TileError(f"{schematic}: {top.name} has devices of its own; a tiled cell holds "
                        f"instances only")
    rules.kit_root()
    plan_path = floorplan_path(cell)
    plan = read_floorplan(plan_path)
    sources, solved = sub_layouts(top, schematic, plan, rules, views)
    placed, width = place(top, plan, sources, rules)
    site = rules.su("site_width")
    found = pins(placed, sources, rules)
    nodes = sorted({node for c in hardening().get("cell", []) if c["name"] == top.name
                    for pair in c["pairs"] for node in pair})
    source = {
        "generated_by": f"cureg tile {cell['short']}",
        "cell": top.name,
        "floorplan": str(plan_path.relative_to(ROOT)),
        "grid_um": rules.grid,
        "ports": top.ports,
        "directions": top.directions,
        "width_sites": width // site,
        "instances": placed,
        "routes": routes(top, found, plan, rules),
        "nodes": nodes,
    }
    source["labels"] = labels(source, sources, rules)
    paths = generate.view_paths(views, out, cell["short"], top.name, source)
    draw(source, sources, rules, paths["gds"])
    write_lef(source, sources, rules, paths["lef"])
    write_cdl(top, schematic, rules, paths["cdl"])
    return source, sources, paths, solved
