"""cureg macro: the register macro, bit rows flipped in turn with a tap slice at the west end of
each, their shared nets on Metal4, and its GDS, block LEF, CDL, Verilog model and Liberty."""

import json
import math
import shutil
import subprocess
from pathlib import Path

from . import cells, netlist, tile
from .char import macro as views
from .char import macroq
from .leaf.draw import shapes as leaf_shapes, write_gds
from .leaf.generate import view_paths
from .leaf.lef import write_macro
from .rules import ROOT, read_toml
from .spice import CORNERS


class MacroError(Exception):
    pass


# FLOORPLAN

def plan_path(short):
    return ROOT / "cells" / short / f"{short}.floorplan.toml"


def read_plan(path):
    plan = read_toml(path, MacroError, "no floorplan")
    for key in ("macro", "edge", "column", "stripes"):
        if not isinstance(plan.get(key), dict):
            raise MacroError(f"{path}: no [{key}] table")
    unknown = set(plan) - {"macro", "edge", "column", "stripes", "shield"}
    if unknown:
        raise MacroError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    shield = plan.get("shield", {"net": None})
    if set(shield) != {"net"} or (shield["net"] is not None and not plan["stripes"].get(shield["net"])):
        raise MacroError(f"{path}: [shield] takes net, one of the nets that [stripes] places")
    macro = plan["macro"]
    if set(macro) != {"row", "tap", "signed_off", "margin"}:
        raise MacroError(f"{path}: [macro] takes row, tap, signed_off and margin")
    for net, edge in plan["edge"].items():
        if not (isinstance(edge, list) and len(edge) in (2, 3) and edge[0] in ("west", "east")
                and all(is_track(track) for track in edge[1:])):
            raise MacroError(f"{path}: edge of {net} is {edge!r}, not [\"west\" or \"east\", "
                             f"track] or [side, track, track of the run]")
    for net, track in plan["column"].items():
        if not is_track(track):
            raise MacroError(f"{path}: column of {net} is {track!r}, not a track number")
    return plan


def is_track(value):
    """A whole or half track: a run may lie midway between two, away from both tracks' runs."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and float(value * 2).is_integer()


def signed_off(plan):
    return [int(n) for n in plan["macro"]["signed_off"]]


# BIT VIEWS

def bit_results(plan, views_root, char_root):
    """The row cell's characterisation at each corner, refused where missing or older than the
    netlist it was measured on, or where its area is not that of the row's layout."""
    row = plan["macro"]["row"]
    entry = cells.find(row)
    source = views_root / "cells" / entry["short"] / f"{row}.layout.json"
    if not source.is_file():
        raise MacroError(f"missing bit view {source}; run cureg tile {entry['short']}")
    layout = json.loads(source.read_text())
    extracted = ROOT / "build" / "extracted" / f"{row}.spice"
    if not extracted.is_file():
        raise MacroError(f"missing bit view {extracted}; run signoff extract signoff/cureg.toml {row}")
    found = {}
    for corner in CORNERS:
        path = char_root / corner / row / "result.json"
        if not path.is_file():
            raise MacroError(f"missing bit view {path}; run cureg char {entry['short']} --corner {corner}")
        if path.stat().st_mtime < extracted.stat().st_mtime:
            raise MacroError(f"stale bit view {path}: older than {extracted}; run cureg char "
                             f"{entry['short']} --corner {corner}")
        result = json.loads(path.read_text())
        found[corner] = result
    return layout, found


def check_area(layout, results, rules):
    area = layout["width_sites"] * rules.s("site_width") * rules.s("row_height")
    for corner, result in results.items():
        if abs(result.get("area", -1) - area) > 1e-3:
            raise MacroError(f"stale bit view build/char/{corner}/{layout['cell']}/result.json: "
                             f"area {result.get('area')} um2 against the layout's {area:.4f} um2")


# SHAPES

def box_at(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def via_row(layer, x0, x1, y, rules, via):
    """As many vias as fit between x0 and x1 on one line, each with its endcap inside."""
    size = rules.r(f"{via}.a")
    pitch = size + rules.r(f"{via}.b")
    room = x1 - x0 - 2 * rules.r("M2.c1") - size
    count = max(1, room // pitch + 1)
    start = (x0 + x1) // 2 - (count - 1) * pitch // 2
    return [(layer, *box_at(start + i * pitch, y, size // 2, size // 2)) for i in range(count)]


def least_length(rules, layer, width):
    return math.ceil(rules.rule(f"{layer[0]}{layer[-1]}.d") / (width * rules.grid ** 2) - 1e-6)


def drop(x, y, track_y, rules):
    """Via1 on a pin, a Metal2 drop to the track, and Via2 there."""
    via = rules.r("V1.a") // 2
    half = rules.r("M2.a") // 2
    cap = via + rules.r("M2.c1")
    low, high = min(y, track_y) - cap, max(y, track_y) + cap
    need = least_length(rules, "Metal2", 2 * half)
    if high - low < need:
        grow = need - (high - low)
        low, high = low - grow // 2, high + grow - grow // 2
    return [("Via1", *box_at(x, y, via, via)), ("Metal2", x - half, low, x + half, high),
            ("Via2", *box_at(x, track_y, via, via))]


def pad(x, y, layer, rules, length=None):
    half = rules.r(f"{'M' + layer[-1]}.a") // 2
    length = length or least_length(rules, layer, 2 * half)
    return (layer, x - length // 2, y - half, x + length - length // 2, y + half)


# GEOMETRY

def build_geometry(plan, top, bit, tap, rules, bits):
    """Drawn shapes of the macro, its pins by net and its outline, in grid steps."""
    height = rules.su("row_height")
    pitch = rules.su("track")
    west, south = (rules.units(m) for m in plan["macro"]["margin"])
    tap_width = tap["width_sites"] * rules.su("site_width")
    bit_width = bit["width_sites"] * rules.su("site_width")
    width = 2 * west + tap_width + bit_width
    total = 2 * south + bits * height
    row_shapes = [s for s in leaf_shapes(tap, rules) if s[0] != "prBoundary"]
    row_shapes += [(name, x0 + tap_width, y0, x1 + tap_width, y1) for name, x0, y0, x1, y1 in bit["shapes"]]
    pins = {}
    for pin in bit["pins"]:
        pins.setdefault(pin["net"], []).append((pin["x"] + tap_width, pin["y"]))
    for net in list(plan["edge"]) + list(plan["column"]):
        if len(pins.get(net, [])) != 1:
            raise MacroError(f"{bit['cell']}: {len(pins.get(net, []))} pin columns of {net}, not one")

    def place(k):
        flip = tile.row_move(k, height)

        def move(x0, y0, x1, y1):
            x0, y0, x1, y1 = flip(x0, y0, x1, y1)
            return x0 + west, y0 + south, x1 + west, y1 + south
        return move

    drawn, joins, labels, own = [], [], [], []
    via2 = rules.r("V2.a") // 2 + rules.r("M3.c1")
    m3 = rules.r("M3.a") // 2
    for k in range(bits):
        move = place(k)
        drawn += [(name, *move(*box)) for name, *box in row_shapes]
        own += [(net if net in plan["column"] else f"{net}[{k}]", layer,
                 move(box[0] + tap_width, box[1], box[2] + tap_width, box[3]))
                for net, layer, box in bit.get("metal", []) if net in pins]

        # edge pins, each row's own
        for net, (side, track, *along) in plan["edge"].items():
            x, y = pins[net][0]
            name = f"{net}[{k}]"
            level = round(track * pitch)
            shapes = drop(x, y, level, rules)
            height_run = round(along[0] * pitch) if along else level
            if height_run != level:
                # one block over the landing and the run's end, as wide as the via's endcaps, so
                # that no notch is left between them
                low, high = sorted((level, height_run))
                shapes.append(("Metal3", x - via2, low - m3, x + via2, high + m3))
            x0, x1 = (-west, x + via2) if side == "west" else (x - via2, bit_width + tap_width + west)
            run = ("Metal3", x0, height_run - m3, x1, height_run + m3)
            joins += [(name, layer, move(*box)) for layer, *box in shapes + [run]]
            labels.append((name, "Metal3", move(*run[1:])))

        # shared columns, a pad a row
        for net, track in plan["column"].items():
            x, y = pins[net][0]
            level = round(track * pitch)
            shapes = drop(x, y, level, rules)
            shapes.append(pad(x, level, "Metal3", rules))
            via3 = rules.r("V3.a") // 2
            shapes.append(("Via3", *box_at(x, level, via3, via3)))
            joins += [(net, layer, move(*box)) for layer, *box in shapes]

    # Metal4 columns over the whole height
    half4 = rules.r("M4.a") // 2
    for net in plan["column"]:
        x = pins[net][0][0] + west
        column = ("Metal4", x - half4, 0, x + half4, total)
        joins.append((net, "Metal4", column[1:]))
        labels.append((net, "Metal4", column[1:]))

    # supply stripes, joined to each rail of their net and to the VDDH stripes
    stripe = rules.units(plan["stripes"]["width"])
    vdd, vss, vddh = rules.s("rail", "vdd"), rules.s("rail", "vss"), rules.s("hv", "supply")
    hv_y = sum(rules.units(y) for y in rules.s("hv", "stripe")) // 2
    for net in (vdd, vss, vddh):
        for west_um in plan["stripes"].get(net, []):
            x0 = rules.units(west_um)
            box = (x0, 0, x0 + stripe, total)
            joins.append((net, "Metal4", box))
            labels.append((net, "Metal4", box))
            if net == vddh:
                for k in range(bits):
                    move = place(k)
                    for layer, *via in via_row("Via3", x0 - west, x0 - west + stripe, hv_y, rules, "V3"):
                        joins.append((net, layer, move(*via)))
                continue
            for edge in range(bits + 1):
                if (edge % 2 == 0) != (net == vss):
                    continue
                y = south + edge * height
                half = rules.r("M2.a") // 2
                stack = via_row("Via1", x0, x0 + stripe, y, rules, "V1")
                stack += [("Metal2", x0, y - half, x0 + stripe, y + half)]
                stack += via_row("Via2", x0, x0 + stripe, y, rules, "V2")
                stack += [("Metal3", x0, y - half, x0 + stripe, y + half)]
                stack += via_row("Via3", x0, x0 + stripe, y, rules, "V3")
                joins += [(net, layer, tuple(box)) for layer, *box in stack]
    # a Metal3 shield over each rail of the shield's net, from the west edge onto its first stripe
    if "shield" in plan:
        net = plan["shield"]["net"]
        east = rules.units(min(plan["stripes"][net])) + stripe
        half = rules.r("M3.a") // 2
        for edge in range(bits + 1):
            if (edge % 2 == 0) == (net == vss):
                y = south + edge * height
                joins.append((net, "Metal3", (0, y - half, east, y + half)))
    return drawn, joins, labels, (width, total), own


# CLEARANCE

SPACE = {"Metal2": "M2.b", "Metal3": "M3.b", "Metal4": "M4.e", "Via1": "V1.b", "Via2": "V2.b",
         "Via3": "V3.b"}


def close(a, b, space):
    return max(a[0] - b[2], b[0] - a[2]) < space and max(a[1] - b[3], b[1] - a[3]) < space


def check_clearance(drawn, joins, rules, row_metal=()):
    """Every added shape keeps its layer's spacing from the rows' own shapes and from added shapes
    of other nets, and every via lands on metal below it. Spacing is taken on both axes, which is never
    less strict than the kit's corner to corner measure. row_metal: the rows' metal of the macro's
    pin nets, (net, layer, box), which an added shape of the same net may touch. An added via drawn
    exactly over a via of the rows is the same cut on the same metal."""
    um = rules.grid
    by_layer = {}
    for name, *box in drawn:
        by_layer.setdefault(name, []).append(box)
    nets = {(layer, tuple(box)): net for net, layer, box in row_metal}
    own = {}
    for net, layer, box in joins:
        own.setdefault((net, layer), []).append(box)
    for net, layer, box in joins:
        if layer.startswith("Via"):
            below = f"Metal{layer[-1]}"
            if not any(m[0] <= box[0] and m[1] <= box[1] and box[2] <= m[2] and box[3] <= m[3]
                       for m in by_layer.get(below, []) + own.get((net, below), [])):
                raise MacroError(f"{net}: {layer} at ({box[0] * um:.3f}, {box[1] * um:.3f}) um "
                                 f"lands on no {below}")
        if layer not in SPACE:
            continue
        space = rules.r(SPACE[layer])
        for other in by_layer.get(layer, []):
            same = nets.get((layer, tuple(other))) == net or (layer.startswith("Via") and
                                                              tuple(other) == tuple(box))
            if close(box, other, space) and not same:
                raise MacroError(f"{net}: {layer} at ({box[0] * um:.3f}, {box[1] * um:.3f}) um "
                                 f"lies within {space * um:.2f} um of the rows' {layer} at "
                                 f"({other[0] * um:.3f}, {other[1] * um:.3f}) um")
    for i, (net, layer, box) in enumerate(joins):
        if layer not in SPACE:
            continue
        space = rules.r(SPACE[layer])
        for other_net, other_layer, other in joins[i + 1:]:
            if other_layer == layer and other_net != net and close(box, other, space):
                raise MacroError(f"{net} and {other_net}: {layer} at ({box[0] * um:.3f}, "
                                 f"{box[1] * um:.3f}) and ({other[0] * um:.3f}, {other[1] * um:.3f}) "
                                 f"um lie within {space * um:.2f} um")


# LEF

def subtract(outline, holes):
    """Rectangles that cover outline less the holes, band by band."""
    ys = sorted({outline[1], outline[3]} | {y for h in holes for y in (h[1], h[3])
                                           if outline[1] < y < outline[3]})
    out = []
    for y0, y1 in zip(ys, ys[1:]):
        cuts = sorted((h[0], h[2]) for h in holes if h[1] < y1 and h[3] > y0)
        x = outline[0]
        for a, b in cuts:
            if a > x:
                out.append((x, y0, min(a, outline[2]), y1))
            x = max(x, b)
        if x < outline[2]:
            out.append((x, y0, outline[2], y1))
    return [box for box in out if box[2] > box[0] and box[3] > box[1]]


def obstructions(size, pins, rules):
    """Metal1 and Metal2 over the whole macro, and Metal3 and Metal4 over all of it but the
    pins and their spacing."""
    outline = (0, 0, *size)
    found = [("Metal1", outline), ("Metal2", outline)]
    for layer in ("Metal3", "Metal4"):
        space = rules.r(f"M{layer[-1]}.e")
        holes = [(b[0] - space, b[1] - space, b[2] + space, b[3] + space)
                 for items in pins.values() for name, b in items if name == layer]
        found += [(layer, box) for box in subtract(outline, holes)]
    return found


# SHARED WIRING

CLOCK_NETS = ("xtff_cn", "xtff_cp")   # the bit's own clock nets, in the flat extracted bit

def read_extracted(path, cell, devices):
    """Ports, MOS device count, the capacitance touching each net and that between each pair of
    nets, of a cell that signoff extracted."""
    try:
        found = netlist.read_extracted(path, cell, devices)
    except netlist.NetlistError as error:
        raise MacroError(str(error)) from None
    caps, between = {}, {}
    for first, second, value in found.capacitors:
        for net in {first, second}:
            caps[net] = caps.get(net, 0.0) + value
        pair = tuple(sorted((first, second)))
        between[pair] = between.get(pair, 0.0) + value
    return found.ports, len(found.devices), caps, between


def macro_wiring(macro_netlist, bit_netlist, top, shared, bits, devices):
    """pF on each signal pin of the macro beyond the bits' own wiring of it, from the extracted
    netlists of both: on a shared net what the bits' sum leaves out, and on a row's own pin its
    run to the edge. The bit's Liberty already holds the bit's own wiring. Coupling between two
    signal pins counts twice, because both may move at once in opposite directions: neighbouring
    rows' outputs on the same CLK edge, and their inputs as a new word is set up."""
    ports, count, caps, between = read_extracted(macro_netlist, top.name, devices)
    _, bit_count, bit_caps, _ = read_extracted(bit_netlist, top.instances[0].cell, devices)
    if ports != top.ports:
        raise MacroError(f"{macro_netlist}: ports {' '.join(ports)} are not those of {top.name}")
    if count != bits * bit_count:
        raise MacroError(f"{macro_netlist}: {count} devices, not {bits} times the bit's {bit_count}; "
                         f"extract the macro again")
    found = {}
    for net in (port for port in top.ports if top.directions[port] != "B"):
        base = net.split("[")[0]
        if net not in caps or base not in bit_caps:
            raise MacroError(f"no capacitance on {net} in {macro_netlist} or on {base} in {bit_netlist}")
        own = (bits if net in shared else 1) * bit_caps[base]
        opposite = sum(value for pair, value in between.items() if net in pair and
                       all(top.directions.get(other, "B") != "B" for other in pair))
        found[net] = (caps[net] - own + opposite) * 1e12
        if found[net] < 0:
            raise MacroError(f"{macro_netlist}: {net} holds {caps[net] * 1e15:.2f} fF, less than "
                             f"the bits' own {own * 1e15:.2f} fF")
    return found


def clock_wiring(macro_netlist, bit_netlist, top, devices, nets=CLOCK_NETS):
    """pF that the macro adds to the bits' own clock nets, over every bit: the coupling of its own
    runs, and of the neighbouring rows, to nets that every CLK edge moves."""
    _, _, caps, _ = read_extracted(macro_netlist, top.name, devices)
    _, _, bit_caps, _ = read_extracted(bit_netlist, top.instances[0].cell, devices)
    total = 0.0
    for instance in top.instances:
        for net in nets:
            flat = f"{instance.name.lower()}_{net}"
            if flat not in caps or net not in bit_caps:
                raise MacroError(f"no capacitance on {flat} in {macro_netlist} or on {net} in {bit_netlist}")
            total += caps[flat] - bit_caps[net]
    if total < 0:
        raise MacroError(f"{macro_netlist}: the bits' clock nets hold {-total * 1e15:.2f} fF less than in "
                         f"{bit_netlist}")
    return total * 1e12


def extract(name):
    """The macro's extraction by signoff, of the GDS under build/ that its configuration reads."""
    if shutil.which("signoff") is None:
        raise MacroError("signoff is not on PATH; it extracts the macro for its Liberty")
    result = subprocess.run(["signoff", "extract", "signoff/cureg.toml", name], cwd=ROOT,
                            capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if result.returncode != 0 or not path.is_file():
        raise MacroError(f"signoff extract of {name} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return path


# COMMAND

def build(bits, rules, views_root=None, out=None, char_root=None, extracted=None):
    views_root = Path(views_root) if views_root else ROOT
    out = Path(out) if out else ROOT / "build"
    char_root = Path(char_root) if char_root else ROOT / "build" / "char"
    entries = [c for c in cells.built_by("macro")]
    if len(entries) != 1:
        raise MacroError(f"cells/cells.toml: {len(entries)} cells built by macro, not one")
    entry = entries[0]
    path = plan_path(entry["short"])
    plan = read_plan(path)
    allowed = signed_off(plan)
    if bits not in allowed:
        raise MacroError(f"{bits} bits is not signed off; the signed-off bit counts are "
                         f"{', '.join(str(n) for n in allowed)}")
    if f"cureg_reg{bits}" != entry["name"]:
        raise MacroError(f"cells/cells.toml lists {entry['name']}, not cureg_reg{bits}")
    schematic = cells.schematic(entry)
    top = netlist.read(schematic, rules.devices, name=entry["name"])
    row = plan["macro"]["row"]
    if [i.cell for i in top.instances] != [row] * bits or top.devices:
        raise MacroError(f"{schematic}: {top.name} must hold {bits} {row} and nothing else")
    rules.kit_root()

    layout, results = bit_results(plan, views_root, char_root)
    check_area(layout, results, rules)
    bit = tile.flattened(layout, rules, views_root)
    tap = tile.committed(plan["macro"]["tap"], views_root)
    drawn, joins, labels, size, own = build_geometry(plan, top, bit, tap, rules, bits)
    check_clearance(drawn, joins, rules, own)

    source = {
        "generated_by": f"cureg macro --bits {bits}",
        "cell": top.name,
        "floorplan": str(path.relative_to(ROOT)),
        "grid_um": rules.grid,
        "ports": top.ports,
        "directions": top.directions,
        "rows": bits,
        "row": row,
        "size": list(size),
    }
    paths = view_paths(views_root, out, entry["short"], top.name, source)
    boxes = drawn + [(layer, *box) for _, layer, box in joins] + [("prBoundary", 0, 0, *size)]
    write_gds(top.name, boxes, [(net, layer, box, True) for net, layer, box in labels], rules,
              paths["gds"], every=True)
    pins = {}
    for net, layer, box in labels:
        pins.setdefault(net, []).append((layer, tuple(box)))
    write_macro(source, rules, pins, obstructions(size, pins, rules), paths["lef"], block=True)
    tile.write_cdl(top, schematic, rules, paths["cdl"])
    area = size[0] * size[1] * rules.grid ** 2

    # the Liberty adds the macro's own wiring on every pin, from the extraction of this layout
    if extracted is None:
        if out.resolve() != (ROOT / "build").resolve():
            raise MacroError(f"signoff extracts the GDS under build/, not {out}; give --netlist")
        extracted = extract(top.name)
    bit_netlist = ROOT / "build" / "extracted" / f"{row}.spice"
    wiring = macro_wiring(extracted, bit_netlist, top, list(plan["column"]), bits, rules.devices)
    source["wiring_pf"] = {net: round(value, 6) for net, value in wiring.items()}
    clocks = clock_wiring(extracted, bit_netlist, top, rules.devices)
    source["clock_wiring_pf"] = round(clocks, 6)
    paths["source"].write_text(json.dumps(source, indent=1) + "\n")
    arcs = macro_arcs(extracted, top, results, char_root)
    generator = f"cureg macro --bits {bits}"
    for corner, result in results.items():
        paths[f"lib {corner}"] = views.write_liberty(result, bits, area, corner, views_root,
                                                     generator, arcs[corner], wiring, clocks)
    paths["verilog"] = views.write_verilog(results["typ"], bits, views_root, generator, arcs["typ"])
    return source, paths, area


def bits_write(result, bits):
    """What the bit's Liberty gives a write of bits bits, half rising and half falling, at the
    middle slew and load (pJ): its Q energy related to CLK, which holds the whole write."""
    q = next((pin for pin in result.get("pins", []) if pin.get("name") == "Q"), {})
    powers = [p for p in q.get("internal_power", []) if p.get("related_pin") == "CLK"]
    try:
        values = [powers[0][key]["values"][macroq.MIDDLE][macroq.MIDDLE] for key in ("rise_power", "fall_power")]
    except (IndexError, KeyError, TypeError):
        raise MacroError(f"{result.get('name')} at {result.get('corner')}: no Q energy related to CLK "
                         "at the middle slew and load") from None
    return bits / 2 * sum(values)


def macro_arcs(extracted, top, results, char_root):
    """Each bit's CLK to Q tables at each corner: the macro's own at the measured loads and past
    them the bit's own moved by the macro's at the middle load, simulated unless char_root holds
    that run for this very netlist and code. top: the macro's schematic, whose ports macro_wiring
    has found to be the extraction's."""
    name = top.name
    found, missing = {}, {}
    for corner, result in results.items():
        path = char_root / corner / name / "result.json"
        found[corner] = macroq.cached(path, extracted, corner)
        if found[corner] is None:
            missing[corner] = result["tdelta_ns"]
    if missing:
        try:
            fresh = macroq.characterise(extracted, name, top.ports, missing, char_root / "macroq")
        except macroq.MacroArcError as error:
            raise MacroError(str(error)) from None
        for corner, result in fresh.items():
            path = char_root / corner / name / "result.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
            print(f"{name} at {corner}: CLK to Q on its extraction, {result['runs']} ngspice runs, "
                  f"{result['cpu_s'] / 60:.2f} core-minutes")
            found[corner] = result
    for corner, result in results.items():
        bits = len(found[corner]["bits"])
        print(f"{name} at {corner}: a write of 0x55 over 0xAA or back, middle slew and load, draws "
              f"{found[corner]['write_energy_pj'] * 1e3:.1f} fJ; the Liberty's {bits} bits "
              f"{bits_write(result, bits) * 1e3:.1f} fJ")
    tables = {}
    for corner, result in results.items():
        q = next((pin for pin in result.get("pins", []) if pin.get("name") == "Q"), {})
        edge = next((arc for arc in q.get("timing", []) if arc.get("timing_type") == "rising_edge"), {})
        try:
            tables[corner] = macroq.tables(edge, found[corner]["bits"])
        except macroq.MacroArcError as error:
            raise MacroError(f"{corner}: {error}") from None
    return tables
