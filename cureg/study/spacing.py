"""Least diffusion spacing of the hardening pairs, measured on a cell's GDS."""

import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

from ..netlist import NetlistError, read_extracted
from ..rules import ROOT, RuleError, Rules, hardening

DIFFUSION = "Activ"
GATE = "GatPoly"
CONDUCTORS = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
TEXTS = {"Metal1.text": "Metal1", "Metal2.text": "Metal2", "Metal3.text": "Metal3"}


class SpacingError(ValueError):
    pass


# PAIRS

def pairs_for(cell, table=None):
    """The node pairs that rules/hardening.toml lists for the cell."""
    table = hardening() if table is None else table
    entries = [entry for entry in table.get("cell", []) if entry.get("name") == cell]
    if len(entries) > 1:
        raise SpacingError(f"rules/hardening.toml lists {cell} {len(entries)} times")
    if not entries or not entries[0].get("pairs"):
        raise SpacingError(f"{cell} has no pairs in rules/hardening.toml")
    pairs = []
    for pair in entries[0]["pairs"]:
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(node, str) and node for node in pair)):
            raise SpacingError(f"rules/hardening.toml: pair {pair!r} of {cell} is not two node names")
        if pair[0] == pair[1]:
            raise SpacingError(f"rules/hardening.toml: pair {pair!r} of {cell} names one node twice")
        pairs.append(tuple(pair))
    return pairs


# LAYOUT AND NETS

def load(gds, cell):
    """The layout with the cell flattened, and the cell."""
    path = Path(gds)
    if not path.is_file():
        raise SpacingError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"{path}: not a readable GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise SpacingError(f"{path}: no cell {cell}")
    top.flatten(-1, True)
    return layout, top


class Nets:
    """Net extraction of a flat cell from diffusion up to Metal3."""

    def __init__(self, layout, top, rules):
        names = [DIFFUSION, GATE] + CONDUCTORS + list(TEXTS)
        index = {}
        for name in names:
            if name not in rules.layers:
                raise SpacingError(f"rules/sg13g2.toml has no layer {name}")
            index[name] = layout.layer(*rules.layers[name])
        self.dbu = layout.dbu

        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        regions = {name: extractor.make_layer(index[name], name) for name in [DIFFUSION, GATE] + CONDUCTORS}
        self.texts = {name: extractor.make_text_layer(index[name], name) for name in TEXTS}

        # source and drain only, so a channel belongs to no net
        self.diffusion = regions[DIFFUSION] - regions[GATE]
        extractor.register(self.diffusion, "diffusion")

        for region in [self.diffusion, regions[GATE]] + [regions[name] for name in CONDUCTORS]:
            extractor.connect(region)
        extractor.connect(self.diffusion, regions["Cont"])
        extractor.connect(regions[GATE], regions["Cont"])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            extractor.connect(regions[lower], regions[upper])
        for name, metal in TEXTS.items():
            extractor.connect(regions[metal], self.texts[name])
        extractor.extract_netlist()

        self.extractor = extractor
        self.regions = regions

    def place(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def net(self, node):
        """The one net that carries every label of the node."""
        # Each label is probed on its metal instead of looking the name up in the netlist, because
        # KLayout joins several labels of one net with commas and names two unconnected nets alike.
        found = {}
        for name, metal in TEXTS.items():
            for text in self.texts[name].each():
                if text.string != node:
                    continue
                point = db.Point(text.trans.disp.x, text.trans.disp.y)
                net = self.extractor.probe_net(self.regions[metal], point)
                if net is None:
                    raise SpacingError(f"label {node} on {name} at {self.place(point)} has no {metal} under it")
                found.setdefault(net.cluster_id, (net, name, point))
        if not found:
            raise SpacingError(f"{node} is not a label on {', '.join(TEXTS)}")
        if len(found) > 1:
            places = ", ".join(f"{name} at {self.place(point)}" for _, name, point in found.values())
            raise SpacingError(f"{node} is labelled on {len(found)} nets that are not connected ({places})")
        return next(iter(found.values()))[0]

    def diffusion_of(self, node, net):
        shapes = self.extractor.shapes_of_net(net, self.diffusion, True).merged()
        if shapes.is_empty():
            raise SpacingError(f"net of {node} has no diffusion")
        return shapes


# DISTANCE

def edges(region):
    """Every edge of the region's polygons, holes included, as integer point pairs."""
    found = []
    for polygon in region.each():
        for edge in polygon.each_edge():
            found.append(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)))
    return found


def nearest_on(segment, point):
    """The point of the segment nearest to the given point."""
    (x1, y1), (x2, y2) = segment
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    if length == 0:
        return float(x1), float(y1)
    t = max(0.0, min(1.0, ((point[0] - x1) * dx + (point[1] - y1) * dy) / length))
    return x1 + t * dx, y1 + t * dy


def crossing(first, second):
    """Where two segments meet, or None."""
    (x1, y1), (x2, y2) = first
    (x3, y3), (x4, y4) = second
    denominator = (x2 - x1) * (y4 - y3) - (y2 - y1) * (x4 - x3)
    if denominator == 0:
        return None
    t = ((x3 - x1) * (y4 - y3) - (y3 - y1) * (x4 - x3)) / denominator
    u = ((x3 - x1) * (y2 - y1) - (y3 - y1) * (x2 - x1)) / denominator
    if 0 <= t <= 1 and 0 <= u <= 1:
        return x1 + t * (x2 - x1), y1 + t * (y2 - y1)
    return None


def segment_distance(first, second):
    """Least distance of two segments, with the nearest point on each."""
    meet = crossing(first, second)
    if meet is not None:
        return 0.0, meet, meet
    candidates = []
    for point in first:
        other = nearest_on(second, point)
        candidates.append((math.dist(point, other), point, other))
    for point in second:
        other = nearest_on(first, point)
        candidates.append((math.dist(other, point), other, point))
    return min(candidates, key=lambda candidate: candidate[0])


def distance(first, second):
    """Least Euclidean distance between the edges of two regions, in database units.

    Returns the distance and the nearest point on each region, or None when either has no edge.
    """
    best = None
    for edge_a in edges(first):
        for edge_b in edges(second):
            found = segment_distance(edge_a, edge_b)
            if best is None or found[0] < best[0]:
                best = found
    return best


# MEASURE

def measure(gds, cell, pairs, rules):
    """One row for each pair: (node_a, node_b, distance in um, ((xa, ya), (xb, yb)) in um)."""
    if not pairs:
        raise SpacingError(f"no pairs to measure in {cell}")
    layout, top = load(gds, cell)
    nets = Nets(layout, top, rules)
    dbu = layout.dbu

    found = {}
    for node in dict.fromkeys(node for pair in pairs for node in pair):
        net = nets.net(node)
        found[node] = (net, nets.diffusion_of(node, net))

    rows = []
    for node_a, node_b in pairs:
        (net_a, shapes_a), (net_b, shapes_b) = found[node_a], found[node_b]
        if net_a.cluster_id == net_b.cluster_id:
            raise SpacingError(f"{node_a} and {node_b} are one net")
        result = distance(shapes_a, shapes_b)
        if result is None or not math.isfinite(result[0]):
            raise SpacingError(f"no distance found between {node_a} and {node_b}")
        length, point_a, point_b = result
        where = ((point_a[0] * dbu, point_a[1] * dbu), (point_b[0] * dbu, point_b[1] * dbu))
        rows.append((node_a, node_b, length * dbu, where))
    return rows


def gates(gds, cell, rules):
    """Number of gates, Activ under GatPoly, in the cell's layout."""
    layout, top = load(gds, cell)
    found = []
    for name in (DIFFUSION, GATE):
        number, datatype = rules.layers[name]
        index = layout.find_layer(number, datatype)
        found.append(db.Region() if index is None else
                     db.Region(top.begin_shapes_rec(index)))
    return len(list((found[0] & found[1]).merged().each()))


def tie_to_netlist(netlist, cell, nodes, gds, rules):
    """The netlist that signoff extracted from this layout must name every node of the pairs
    and hold one MOS device for each gate of the GDS, so the spacing is this circuit's."""
    try:
        extracted = read_extracted(netlist, cell, rules.devices)
    except NetlistError as error:
        raise SpacingError(str(error)) from None
    path = extracted.path
    nets = {net.lower() for net in extracted.nets()}
    devices = len(extracted.devices)
    drawn = gates(gds, cell, rules)
    if devices != drawn:
        raise SpacingError(f"{path}: {devices} MOS devices, but the GDS has {drawn} gates")
    missing = [node for node in nodes if node.lower() not in nets]
    if missing:
        raise SpacingError(f"{path}: no net {', '.join(missing)} in the extracted netlist")
    return devices


def least(rows):
    """The row of the least distance, the first one on a tie."""
    if not rows:
        raise SpacingError("no pairs measured")
    return min(rows, key=lambda row: row[2])


# REPORT

def shown(um):
    """A distance to whole nanometres, cut down rather than rounded.

    A diagonal distance of 2.9996 um must not read as 3.000 against a minimum of 3.0 um.
    """
    return f"{math.floor(um * 1000 + 1e-6) / 1000:.3f}"


def table(cell, gds, rows):
    nearest = least(rows)
    lines = [f"diffusion spacing of the hardening pairs of {cell} in {gds}",
             f"{'node':<10} {'node':<10} {'um':>7}   {'nearest on first':<20} nearest on second"]
    for row in rows:
        node_a, node_b, length, ((xa, ya), (xb, yb)) = row
        mark = "least" if row is nearest else ""
        lines.append(f"{node_a:<10} {node_b:<10} {shown(length):>7}   "
                     f"{f'({xa:.3f}, {ya:.3f})':<20} {f'({xb:.3f}, {yb:.3f})':<20} {mark}".rstrip())
    return lines


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SpacingError(message)


def main(argv=None):
    parser = Parser(prog="spacing", description="Least diffusion spacing of the hardening pairs of a cell.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--netlist", type=Path,
                        help="extracted netlist of the same layout (default: $SIGNOFF_NETLIST)")
    try:
        options = parser.parse_args(argv)
        gds = options.gds or ROOT / "build" / "gds" / f"{options.cell}.gds"
        netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        pairs = pairs_for(options.cell)
        rules = Rules()
        rows = measure(gds, options.cell, pairs, rules)
        lines = table(options.cell, gds, rows)
        result = least(rows)
        if netlist:
            nodes = list(dict.fromkeys(node for pair in pairs for node in pair))
            count = tie_to_netlist(netlist, options.cell, nodes, gds, rules)
            lines.append(f"netlist {netlist}: every node present, {count} MOS devices for "
                         f"{count} gates")
        else:
            lines.append("netlist: none given, so the layout is not compared with one")
    except (SpacingError, RuleError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"least_um = {shown(result[2])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
