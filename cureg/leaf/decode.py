"""Solved model to layout source: the placed devices, contact columns, pads, wires and strips in
grid steps. The drawing adds the template (rails, ties, wells, implants) around them."""


def decode(leaf, solution):
    r = leaf.rules
    v = solution.__getitem__
    cnt_a, cnt_b, cnt_c = r.r("Cnt.a"), r.r("Cnt.b"), r.r("Cnt.c")
    endcap = r.r("Gat.c")
    wire_half = r.su("metal1", "wire") // 2
    end = r.su("metal1", "end")
    pad = r.su("metal1", "pad")
    m1c1 = r.r("M1.c1")
    tracks = leaf.tracks

    def box_y(slot):
        w = r.units(slot.device.w)
        if slot.row == "n":
            return leaf.n_bottom, leaf.n_bottom + w
        return leaf.p_top - w, leaf.p_top

    by_row = {row: sorted(slots, key=lambda s: v(s.pos)) for row, slots in leaf.rows.items()}
    devices, diffusion, contacts = [], [], []
    contact_of = {}
    for row, slots in by_row.items():
        split = None
        for k, s in enumerate(slots):
            d = s.device
            flip = v(s.flip)
            nxt = slots[k + 1] if k + 1 < len(slots) else None
            shared = nxt is not None and v(leaf.shares[(d.name, nxt.device.name)][0]) == 1
            y0, y1 = box_y(s)
            west = v(s.contact_left) - cnt_c if v(s.has_left) else split
            if west is None:
                west = v(s.gate)
            split = None
            if shared:
                # between devices of unequal width the step sits Act.c past the wider gate, so
                # Magic takes each gate's width from its own diffusion edges
                ny0, ny1 = box_y(nxt)
                if (ny0, ny1) == (y0, y1):
                    split = v(nxt.gate)
                elif ny1 - ny0 < y1 - y0:
                    split = v(s.gate) + s.length + r.r("Act.c")
                else:
                    split = v(nxt.gate) - r.r("Act.c")
                east = split
            else:
                east = v(s.contact_right) + cnt_a + cnt_c
            diffusion.append({"row": row, "x0": west, "x1": east, "y0": y0, "y1": y1})
            devices.append({"name": d.name, "row": row, "gate": v(s.gate), "length": s.length,
                            "y0": y0, "y1": y1, "flip": flip, "gate_net": d.gate,
                            "west_net": leaf._net(s, "left", flip), "east_net": leaf._net(s, "right", flip)})
            for side, has, x in (("left", s.has_left, s.contact_left), ("right", s.has_right, s.contact_right)):
                if not v(has):
                    continue
                cy0, cy1 = y0, y1
                if side == "right" and shared:
                    ny0, ny1 = box_y(nxt)
                    cy0, cy1 = max(y0, ny0), min(y1, ny1)
                contacts.append({"row": row, "x": v(x), "net": leaf._net(s, side, flip),
                                 "ys": _stack(cy0, cy1, cnt_a, cnt_b, cnt_c)})
                contact_of[(d.name, side)] = contacts[-1]

    pads, poly = [], []
    columns = {}
    for (p, n), (col, _) in leaf.columns.items():
        if v(col):
            columns[p] = n
            columns[n] = p
    drawn = set()
    for s in leaf.slots:
        name = s.device.name
        if name in drawn:
            continue
        group = [s] + [t for t in leaf.slots if t.device.name == columns.get(name)]
        drawn.update(t.device.name for t in group)
        x = leaf.pad_x(s)
        px = x.value(solution.values)
        ty = tracks[v(s.pad_track)]
        pads.append({"net": s.device.gate, "x": px, "y": ty})
        ys = [ty - pad // 2, ty + pad // 2]
        for t in group:
            y0, y1 = box_y(t)
            ys += [y0 - endcap, y1 + endcap]
        poly.append({"x0": v(s.gate), "x1": v(s.gate) + s.length, "y0": min(ys), "y1": max(ys)})

    wires, strips = [], []
    for net in leaf.signal_nets:
        track, lo, hi = leaf.wires[net]
        if leaf.routed[net] and not v(leaf.routed[net][0]):
            continue
        ty = tracks[v(track)]
        wires.append({"net": net, "x0": v(lo) - end, "x1": v(hi) + end, "y0": ty - wire_half,
                      "y1": ty + wire_half})
    wire_y = {w["net"]: (w["y0"], w["y1"]) for w in wires}

    straps = []
    for (net, s, side, _), up, column in leaf.straps:
        if not v(up):
            continue
        c = contact_of[(s.device.name, side)]
        c["strap"] = True
        straps.append({"net": net, "x": v(column) * leaf.site, "contact": c["x"] + cnt_a // 2,
                       "y0": (c["ys"][0] + c["ys"][-1] + cnt_a) // 2,
                       "y1": tracks[v(leaf.wires[net][0])]})

    strip = r.su("metal1", "strip")
    for c in contacts:
        low = c["ys"][0] - m1c1
        high = c["ys"][-1] + cnt_a + m1c1
        if c["net"] == leaf.vdd:
            y0, y1 = low, leaf.p_rail
        elif c["net"] == leaf.vss:
            y0, y1 = 0, high
        elif c.pop("strap", False):
            y0, y1 = low, high
        elif c["row"] == "p":
            y0, y1 = wire_y[c["net"]][0], high
        else:
            y0, y1 = low, wire_y[c["net"]][1]
        strips.append({"net": c["net"], "x0": c["x"], "x1": c["x"] + strip, "y0": y0, "y1": y1})

    template = {"template": "hv"} if leaf.hv else {}
    return {
        **template,
        "width_sites": v(leaf.width),
        "devices": devices,
        "diffusion": diffusion,
        "contacts": contacts,
        "poly": poly,
        "pads": pads,
        "wires": wires,
        "strips": strips,
        "straps": straps,
        "pins": [{"net": net, "x": v(column) * leaf.site, "y": tracks[v(leaf.wires[net][0])]}
                 for net, column in leaf.pins.items()],
    }


def contact_count(width, size, space, enclosure):
    """Contacts in a column across diffusion of this width."""
    return max(1, (width - 2 * enclosure + space) // (size + space))


def _stack(y0, y1, size, space, enclosure):
    """y of each contact in a column, centred in the diffusion between y0 and y1."""
    room = y1 - y0 - 2 * enclosure
    count = contact_count(y1 - y0, size, space, enclosure)
    total = count * size + (count - 1) * space
    start = y0 + enclosure + (room - total) // 2
    return [start + k * (size + space) for k in range(count)]
