"""Layout source to GDS with klayout.db, on the kit's layer numbers."""

import math
from pathlib import Path

import klayout.db as db


def lv_template(source, rules):
    """Rails with their ties under them, the VDD NWell and the PMOS pSD of an LV leaf."""
    u = rules.units
    width = source["width_sites"] * u(rules.s("site_width"))
    height = u(rules.s("row_height"))
    rail = u(rules.s("rail", "width")) // 2
    tap = u(rules.s("tap", "height")) // 2
    cnt = rules.r("Cnt.a")
    out = []

    # RAILS AND TIES
    out.append(("Metal1", 0, -rail, width, rail))
    out.append(("Metal1", 0, height - rail, width, height + rail))
    out.append(("Activ", 0, -tap, width, tap))
    out.append(("Activ", 0, height - tap, width, height + tap))
    offset = u(rules.s("tap", "contact_offset"))
    site = u(rules.s("site_width"))
    for x in range(offset, width - offset - cnt + 1, site):
        out.append(("Cont", x, -cnt // 2, x + cnt, cnt // 2))
        out.append(("Cont", x, height - cnt // 2, x + cnt, height + cnt // 2))
    tie_psd = u(rules.s("tap", "psd_overhang"))
    out.append(("pSD", -tie_psd, -tap - tie_psd, width + tie_psd, tap + tie_psd))

    # WELL AND IMPLANT
    well = u(rules.s("tap", "nwell_overhang"))
    bottom = u(rules.s("rows", "nwell_bottom"))
    out.append(("NWell", -well, bottom, width + well, height + tap + well))
    psd = u(rules.s("rows", "psd_overhang"))
    psd_bottom = bottom if source["devices"] else u(rules.s("tap", "psd_bottom"))
    out.append(("pSD", -psd, psd_bottom, width + psd, u(rules.s("tap", "psd_top"))))
    return out


def hv_template(source, rules):
    """The HV template: the VSS rail over a substrate tie inside the ThickGateOx, a VDDH NWell whose
    tie sits inside the cell above the PMOS row, and the VDDH stripe over that tie, joined to it
    by stacked Via1 and Via2. The VDD rail is drawn only where VDD is a port, with no tie under it."""
    u = rules.units
    width = source["width_sites"] * u(rules.s("site_width"))
    height = u(rules.s("row_height"))
    rail = u(rules.s("rail", "width")) // 2
    tap = u(rules.s("tap", "height")) // 2
    site = u(rules.s("site_width"))
    cnt = rules.r("Cnt.a")
    enclosure = rules.r("Cnt.c")
    hv = lambda key: u(rules.s("hv", key))
    out = []

    # VSS RAIL AND SUBSTRATE TIE
    out.append(("Metal1", 0, -rail, width, rail))
    if rules.s("rail", "vdd") in source["ports"]:
        out.append(("Metal1", 0, height - rail, width, height + rail))
    inset = hv("tgo_inset")
    out.append(("Activ", inset, -tap, width - inset, tap))
    for x in range(inset + enclosure, width - inset - enclosure - cnt + 1, site):
        out.append(("Cont", x, -cnt // 2, x + cnt, cnt // 2))
    tie_psd = u(rules.s("tap", "psd_overhang"))
    out.append(("pSD", inset - tie_psd, -tap - tie_psd, width - inset + tie_psd, tap + tie_psd))

    # VDDH TIE AND STRIPE
    edge = hv("edge_inset")
    bottom, top = hv("tie_bottom"), hv("tie_top")
    out.append(("Activ", edge, bottom, width - edge, top))
    middle = (bottom + top) // 2
    for x in range(edge + enclosure, width - edge - enclosure - cnt + 1, site):
        out.append(("Cont", x, middle - cnt // 2, x + cnt, middle + cnt // 2))
    low, high = (u(y) for y in rules.s("hv", "tie_metal"))
    out.append(("Metal1", edge, low, width - edge, high))
    out += hv_stripe(width, rules)

    # WELL, OXIDE AND IMPLANT
    out.append(("NWell", 0, hv("nwell_bottom"), width, hv("nwell_top")))
    out.append(("ThickGateOx", 0, hv("tgo_bottom"), width, hv("tgo_top")))
    out.append(("pSD", 0, hv("nwell_bottom"), width, bottom - rules.r("pSD.d1")))
    return out


def hv_stripe(width, rules):
    """VDDH on Metal3 over the whole HV width, reached from the tie's Metal1 through a Metal2 bar
    and stacked vias."""
    u = rules.units
    edge = u(rules.s("hv", "edge_inset"))
    low, high = (u(y) for y in rules.s("hv", "stripe"))
    tie_low, tie_high = (u(y) for y in rules.s("hv", "tie_metal"))
    middle = (tie_low + tie_high) // 2
    via = rules.r("V1.a") // 2
    via2 = rules.r("V2.a") // 2
    half2 = rules.r("M2.a") // 2
    cap = max(rules.r("V1.c1"), rules.r("M2.c1"), rules.r("V2.c1"))
    first = edge + cap + via
    last = width - edge - cap - via
    pitch = u(rules.s("hv", "via_pitch"))
    out = [("Metal3", 0, low, width, high),
           ("Metal2", edge, middle - half2, width - edge, middle + half2)]
    for x in range(first, last + 1, pitch):
        out += [("Via1", x - via, middle - via, x + via, middle + via),
                ("Via2", x - via2, middle - via2, x + via2, middle + via2)]
    return out


def shapes(source, rules):
    """Every rectangle of the cell as (layer name, x0, y0, x1, y1) in grid steps."""
    u = rules.units
    width = source["width_sites"] * u(rules.s("site_width"))
    height = u(rules.s("row_height"))
    cnt = rules.r("Cnt.a")
    if source.get("template") == "hv":
        out = hv_template(source, rules)
    else:
        out = lv_template(source, rules)

    # DEVICES
    for d in source["diffusion"]:
        out.append(("Activ", d["x0"], d["y0"], d["x1"], d["y1"]))
    for c in source["contacts"]:
        for y in c["ys"]:
            out.append(("Cont", c["x"], y, c["x"] + cnt, y + cnt))
    for p in source["poly"]:
        out.append(("GatPoly", p["x0"], p["y0"], p["x1"], p["y1"]))
    pad = u(rules.s("metal1", "pad"))
    enclosure = rules.r("Cnt.d")
    for p in source["pads"]:
        out.append(("GatPoly", p["x"], p["y"] - pad // 2, p["x"] + pad, p["y"] + pad // 2))
        out.append(("Cont", p["x"] + enclosure, p["y"] - cnt // 2, p["x"] + enclosure + cnt, p["y"] + cnt // 2))

    # METAL1
    for w in source["wires"] + source["strips"]:
        out.append(("Metal1", w["x0"], w["y0"], w["x1"], w["y1"]))

    # METAL2 STRAPS
    for strap in source.get("straps", []):
        for name, x0, y0, x1, y1 in strap_shapes(strap, rules):
            out.append((name, x0, y0, x1, y1))
    out.append(("prBoundary", 0, 0, width, height))
    return out


def strap_shapes(strap, rules):
    """A Metal2 strap from a contact to its net's wire: Via1 at each end, a Metal1 patch from the
    contact column to the via at the row end, and the strap long enough for M2.d."""
    via = rules.r("V1.a")
    patch_x = via // 2 + rules.r("V1.c")
    patch_y = via // 2 + rules.r("V1.c1")
    half = rules.r("M2.a") // 2
    cap = via // 2 + rules.r("M2.c1")
    x, row_y, track_y = strap["x"], strap["y0"], strap["y1"]
    low, high = sorted((row_y, track_y))
    low, high = low - cap, high + cap
    need = math.ceil(rules.rule("M2.d") / (2 * half * rules.grid ** 2) - 1e-6)
    shortfall = need - (high - low)
    if shortfall > 0:
        # a short strap grows at its contact end, over the diffusion that no other strap crosses
        if row_y < track_y:
            low -= shortfall
        else:
            high += shortfall
    box = lambda cx, cy, dx, dy: (cx - dx, cy - dy, cx + dx, cy + dy)
    return [("Via1", *box(x, row_y, via // 2, via // 2)),
            ("Via1", *box(x, track_y, via // 2, via // 2)),
            ("Metal1", min(x, strap["contact"]) - patch_x, row_y - patch_y,
             max(x, strap["contact"]) + patch_x, row_y + patch_y),
            ("Metal2", x - half, low, x + half, high)]


def pins(source, rules):
    """Pin shapes by net as (layer, box): the signal wires and the rails on Metal1, and an HV
    leaf's VDDH on its Metal3 stripe."""
    u = rules.units
    width = source["width_sites"] * u(rules.s("site_width"))
    height = u(rules.s("row_height"))
    rail = u(rules.s("rail", "width")) // 2
    vdd = rules.s("rail", "vdd")
    result = {rules.s("rail", "vss"): [("Metal1", (0, -rail, width, rail))]}
    if source.get("template") != "hv" or vdd in source["ports"]:
        result[vdd] = [("Metal1", (0, height - rail, width, height + rail))]
    if source.get("template") == "hv":
        low, high = (u(y) for y in rules.s("hv", "stripe"))
        result[rules.s("hv", "supply")] = [(rules.s("hv", "vddh_layer"), (0, low, width, high))]
    ports = set(source["ports"])
    for w in source["wires"]:
        if w["net"] in ports:
            result.setdefault(w["net"], []).append(("Metal1", (w["x0"], w["y0"], w["x1"], w["y1"])))
    return result


def area_um2(boxes, rules):
    """Area of the bounding box of every drawn layer, as signoff takes a block's."""
    drawn = [b for b in boxes if b[0] != "prBoundary"]
    x0 = min(b[1] for b in drawn)
    y0 = min(b[2] for b in drawn)
    x1 = max(b[3] for b in drawn)
    y1 = max(b[4] for b in drawn)
    return (x1 - x0) * (y1 - y0) * rules.grid ** 2


def least_metal1_um2(boxes, rules):
    """Area of the smallest piece of merged Metal1, or None where there is no Metal1."""
    region = db.Region()
    for name, x0, y0, x1, y1 in boxes:
        if name == "Metal1":
            region.insert(db.Box(x0, y0, x1, y1))
    areas = [polygon.area() for polygon in region.merged().each()]
    return min(areas) * rules.grid ** 2 if areas else None


def draw(source, rules, path):
    labels = [(net, layer, box, True) for net, items in pins(source, rules).items()
              for layer, box in items]
    return write_gds(source["cell"], shapes(source, rules), labels, rules, path)


def write_gds(cell, boxes, labels, rules, path, every=False):
    """One flat cell: boxes as (layer, x0, y0, x1, y1) and labels as (net, metal, box, pin) in
    grid steps. A pin label draws its box on the metal's pin layer too; the first label of a net
    carries its text, or every label where a net comes in pieces that the level above joins."""
    layout = db.Layout()
    layout.dbu = 0.001
    scale = round(rules.grid / layout.dbu)
    top = layout.create_cell(cell)
    index = {}

    def layer(name):
        if name not in index:
            number, datatype = rules.layers[name]
            index[name] = layout.layer(number, datatype)
        return index[name]

    def box(x0, y0, x1, y1):
        return db.Box(x0 * scale, y0 * scale, x1 * scale, y1 * scale)

    for name, x0, y0, x1, y1 in boxes:
        top.shapes(layer(name)).insert(box(x0, y0, x1, y1))
    named = set()
    for net, metal, (x0, y0, x1, y1), pin in labels:
        if pin:
            top.shapes(layer(f"{metal}.pin")).insert(box(x0, y0, x1, y1))
        if every or net not in named:
            named.add(net)
            text = db.Text(net, db.Trans(db.Vector((x0 + x1) // 2 * scale, (y0 + y1) // 2 * scale)))
            top.shapes(layer(f"{metal}.text")).insert(text)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
