"""cureg tile: a composite row cell from solved sub-layouts, placed west to east in one row and
joined by Metal2 drops and Metal3 runs."""

import json
import math
from pathlib import Path

from . import cells, netlist
from .leaf import generate
from .leaf.draw import area_um2, shapes, strap_shapes, write_gds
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
            model, solution = generate.solve(subckt, rules, solver,
                                             max_sites=leaf.get("max_sites", 8))
            command = f"cureg tile {Path(schematic).parent.name} --solver {solver}"
            sources[cell] = generate.source_of(model, solution, subckt, command)
            path = views / "cells" / Path(schematic).parent.name / f"{cell}.layout.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(sources[cell], indent=1) + "\n")
            solved.append(path)
        else:
            try:
                entry = cells.find(cell)
            except cells.CellError as error:
                raise TileError(f"{top.name}: {error}") from None
            path = views / "cells" / entry["short"] / f"{cell}.layout.json"
            if not path.is_file():
                raise TileError(f"{path}: missing; build {entry['short']} first")
            sources[cell] = json.loads(path.read_text())
            if "instances" in sources[cell]:
                sources[cell] = flattened(sources[cell], rules, views)
    return sources, solved


def committed(cell, views):
    """Layout source of a cell that a composite places, from the views it was built into."""
    found = sorted(Path(views).glob(f"cells/*/{cell}.layout.json"))
    if len(found) != 1:
        raise TileError(f"{cell}: {len(found)} layout sources under {views}/cells, not one")
    return json.loads(found[0].read_text())


def flattened(source, rules, views):
    """A composite (a tiled slice or a split leaf) as one sub-layout, in the form of a leaf's
    source: its shapes, its metal by net, and a pin at every pin column of each signal port."""
    sources = {}
    for p in source["instances"]:
        sources[p["cell"]] = committed(p["cell"], views)
        if "instances" in sources[p["cell"]]:
            sources[p["cell"]] = flattened(sources[p["cell"]], rules, views)
    drawn = split_geometry(source, sources, rules) if "gap_sites" in source else \
        geometry(source, sources, rules)
    metal = [item for p in source["instances"] for item in net_metal(p, sources[p["cell"]], rules)]
    for run in source["routes"]:
        metal += [(run["net"], layer, tuple(box)) for layer, *box in route_shapes(run, rules)
                  if layer.startswith("Metal")]
    ports = set(source["ports"])
    found = pins(source["instances"], sources, rules)
    return {
        "cell": source["cell"],
        "ports": source["ports"],
        "directions": source["directions"],
        "width_sites": source["width_sites"],
        "hv_from": min((p["x"] for p in source["instances"]
                        if sources[p["cell"]].get("template") == "hv"), default=None),
        "shapes": [box for box in drawn if box[0] != "prBoundary"],
        "metal": [(net, layer, tuple(box)) for net, layer, box in metal],
        "wires": [{"net": net, "x0": box[0], "y0": box[1], "x1": box[2], "y1": box[3]}
                  for net, layer, box in metal if layer == "Metal1"],
        "strips": [],
        "pins": [{"net": net, "x": x, "y": y} for net, at in found.items() if net in ports
                 for x, y, _ in at],
    }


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


def unused_outputs(top, sources):
    """Nets that only a sub-cell's output reaches, such as the TFF's QN inside the bit."""
    reached = {}
    for instance in top.instances:
        source = sources[instance.cell]
        for port, net in zip(source["ports"], instance.nets):
            reached.setdefault(net, []).append(source["directions"][port])
    return {net for net, kinds in reached.items() if kinds == ["O"] and net not in top.ports}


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


def routes(top, found, plan, rules, unused=()):
    """A Metal3 run on the floorplan's track for each net with two or more pins, and a Metal2
    drop from each pin to it. Runs that share a track keep M3.b between their endcaps. A net
    in unused may be left at one pin."""
    pitch = rules.su("track")
    cap = rules.r("V2.a") // 2 + rules.r("M3.c1")
    tracks = plan["metal3"]
    ports = set(top.ports)
    joined = {net for net, at in found.items() if len(at) > 1}
    for net, at in found.items():
        if len(at) == 1 and net not in ports and net not in unused:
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
    for name, x0, y0, x1, y1 in source["shapes"] if "shapes" in source else shapes(source, rules):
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

    if "metal" in source:
        return [(p["nets"][net], layer, move(*box)) for net, layer, box in source["metal"]
                if net in p["nets"]]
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


def hv_span(source, sources):
    """West edge of the first HV part and east edge of the last, or None for an LV composite."""
    spans = []
    for p in source["instances"]:
        sub = sources[p["cell"]]
        if sub.get("template") == "hv":
            spans.append((p["x"], p["x"] + p["width"]))
        elif sub.get("hv_from") is not None:
            if p["flip"]:
                raise TileError(f"{source['cell']}: {p['instance']} holds an HV part and is flipped")
            spans.append((p["x"] + sub["hv_from"], p["x"] + p["width"]))
    return (min(a for a, _ in spans), max(b for _, b in spans)) if spans else None


def rails(source, sources, rules):
    """Each rail as (layer, box): VSS over the whole width, VDD to where the HV parts begin,
    and VDDH on its Metal3 stripe over the HV parts."""
    height = rules.su("row_height")
    width = source["width_sites"] * rules.su("site_width")
    rail = rules.su("rail", "width") // 2
    span = hv_span(source, sources)
    found = {rules.s("rail", "vdd"): ("Metal1", (0, height - rail, span[0] if span else width,
                                                 height + rail)),
             rules.s("rail", "vss"): ("Metal1", (0, -rail, width, rail))}
    if span:
        y0, y1 = (rules.units(y) for y in rules.s("hv", "stripe"))
        found[rules.s("hv", "supply")] = (rules.s("hv", "vddh_layer"), (span[0], y0, span[1], y1))
    return found


def labels(source, sources, rules):
    """Port labels on the first Metal1 wire of each signal port, the rails and the VDDH stripe on
    their drawn extent, and a Metal3 label on the run of each node that the hardening pairs
    name."""
    found = {net: item for net, item in rails(source, sources, rules).items() if net in source["ports"]}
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

def write_lef(source, sources, rules, path, block=False):
    by_net = {net: [item] for net, item in rails(source, sources, rules).items()}
    vddh = rules.s("hv", "supply")
    for p in source["instances"]:
        for net, layer, box in net_metal(p, sources[p["cell"]], rules):
            # VDDH's pin is its Metal3 stripe alone; its Metal1 and Metal2 are obstructions
            if net == vddh:
                net = f"{vddh} inside"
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
    return write_macro(source, rules, ports, inner + rest, path, block=block)


# CDL

def cdl_texts(top, schematic, rules, done):
    """The CDL of every cell under a composite, leaves first, each once, then the composite."""
    text = []
    local = set(netlist.names(schematic))
    for cell in dict.fromkeys(i.cell for i in top.instances):
        if cell in done:
            continue
        done.add(cell)
        if cell in local:
            text.append(netlist.cdl_text(netlist.read(schematic, rules.devices, name=cell)))
            continue
        entry = cells.find(cell)
        below = cells.schematic(entry)
        subckt = netlist.read(below, rules.devices, name=cell)
        if "tile" in entry["build"]:
            text += cdl_texts(subckt, below, rules, done)
        else:
            text.append(netlist.cdl_text(subckt))
    lines = [f".SUBCKT {top.name} {' '.join(top.ports)}",
             "*.PININFO " + " ".join(f"{p}:{top.directions[p]}" for p in top.ports)]
    lines += [f"{i.name} {' '.join(i.nets)} {i.cell}" for i in top.instances]
    return text + ["\n".join(lines + [".ENDS"]) + "\n"]


def write_cdl(top, schematic, rules, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("".join(cdl_texts(top, schematic, rules, set())))
    return path


# ROWS

def row_move(k, height):
    """Row k of a stack of rows: odd rows are mirrored about their middle, so neighbours share a
    rail."""
    def move(x0, y0, x1, y1):
        if k % 2:
            return x0, (k + 1) * height - y1, x1, (k + 1) * height - y0
        return x0, y0 + k * height, x1, y1 + k * height
    return move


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
        "routes": routes(top, found, plan, rules, unused_outputs(top, sources)),
        "nodes": nodes,
    }
    source["labels"] = labels(source, sources, rules)
    paths = generate.view_paths(views, out, cell["short"], top.name, source)
    draw(source, sources, rules, paths["gds"])
    write_lef(source, sources, rules, paths["lef"], block=cell["kind"] == "block")
    write_cdl(top, schematic, rules, paths["cdl"])
    return source, sources, paths, solved


# SPLIT LEAVES
# A leaf with LV and HV devices, such as the up-shifter: each family is solved on its own
# template, and the two parts are tiled in one row, LV to the west, with NW.b1 between the VDD and
# VDDH NWells. Nets that both parts use run on Metal3 between their pin columns.

def split_floorplan(short):
    path = ROOT / "cells" / short / f"{short}.floorplan.toml"
    plan = read_toml(path, TileError, "no floorplan")
    unknown = set(plan) - {"metal3"}
    if unknown or not isinstance(plan.get("metal3"), dict):
        raise TileError(f"{path}: takes a [metal3] table of tracks and nothing else")
    return path, plan


def split_parts(subckt, rules):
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


def build_split(cell, subckt, rules, solver, limit, views, out):
    name, short = cell["name"], cell["short"]
    command = f"cureg leaf {short} --solver {solver}"
    plan_path, plan = split_floorplan(short)
    sources = {}
    for kind, part in split_parts(subckt, rules).items():
        leaf, solution = generate.solve(part, rules, solver, limit, cell.get("max_sites", 8))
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
        "routes": routes(top, pins(placed, sources, rules), plan, rules),
    }
    source["labels"] = split_labels(source, sources, rules)
    boxes = split_geometry(source, sources, rules)
    line = generate.check_area(name, area_um2(boxes, rules))

    # VIEWS
    paths = generate.view_paths(views, out, short, name, source)
    for part, part_source in sources.items():
        path = paths["source"].parent / f"{part}.layout.json"
        path.write_text(json.dumps(part_source, indent=1) + "\n")
    draw_split(source, sources, rules, paths["gds"])
    write_split_lef(source, sources, rules, paths["lef"])
    netlist.write_cdl(subckt, paths["cdl"])
    return source, sources, paths, line


def draw_split(source, sources, rules, path):
    labels = [(label["net"], label["layer"], tuple(label["box"]), label["net"] in source["ports"])
              for label in source["labels"]]
    return write_gds(source["cell"], split_geometry(source, sources, rules), labels, rules, path)


def draw_split_from(path, rules, out):
    """GDS of a split leaf from its committed layout sources, the parts beside the top's."""
    path = Path(path)
    source = json.loads(path.read_text())
    sources = {}
    for part in source["instances"]:
        part_path = path.parent / f"{part['cell']}.layout.json"
        if not part_path.is_file():
            raise TileError(f"{part_path}: missing, a part of {source['cell']}")
        sources[part["cell"]] = json.loads(part_path.read_text())
    return draw_split(source, sources, rules, out)


def split_geometry(source, sources, rules):
    # The rails cross the well gap, where neither part draws them. VDD ends where the HV part
    # begins, because the VDDH tie's Metal1 runs parallel to it there, closer than M1.e allows
    # beside a wide rail.
    return geometry(source, sources, rules) + [(layer, *box) for layer, box
                                               in rails(source, sources, rules).values()
                                               if layer == "Metal1"]


def split_labels(source, sources, rules):
    vddh = rules.s("hv", "supply")
    signal = dict(source, ports=[p for p in source["ports"] if p != vddh])
    drawn = rails(source, sources, rules)
    out = [label if label["net"] not in drawn else
           {"net": label["net"], "layer": drawn[label["net"]][0], "box": list(drawn[label["net"]][1])}
           for label in labels(signal, sources, rules)]
    layer, box = drawn[vddh]
    return out + [{"net": vddh, "layer": layer, "box": list(box)}]


def write_split_lef(source, sources, rules, path):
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
                   in split_geometry(source, sources, rules)
                   if name.startswith("Metal") and (name, (x0, y0, x1, y1)) not in pinned]
    return write_macro(source, rules, ports, obstruction, path, block=True)


def build_leaf(name, rules, solver=None, limit=None, views=None, out=None):
    """cureg leaf: one solved leaf from the leaf generator, or a split leaf of two solved parts.
    Returns the source, the paths and the area line."""
    views = Path(views) if views else ROOT
    out = Path(out) if out else ROOT / "build"
    cell, subckt = generate.read_leaf(name, rules)
    if not generate.is_split(subckt):
        return generate.build(name, rules, solver, limit, views, out)
    rules.kit_root()
    source, _, paths, line = build_split(cell, subckt, rules, solver or cell["solver"], limit,
                                         views, out)
    return source, paths, line
