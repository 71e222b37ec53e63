"""The leaf cell as a solver-neutral model.

PMOS devices sit in the top diffusion row and NMOS devices in the bottom one. Each device has a
slot in its row, an orientation and a gate column on the 5 nm grid; neighbours share diffusion
where their facing terminals are one net. Gates of one net may share a column across the rows.
Every gate gets a poly landing pad on a Metal1 track between the rows, and every signal net one
horizontal Metal1 wire on such a track, reached from its diffusion contacts by vertical Metal1
strips or by Metal2 straps on the site grid, with Via1 at both ends. Supply contacts run straight
to their rail. Lengths are in grid steps.

A leaf of sg13_hv devices takes the HV template: its row edges, insets and poly spacing from the
[hv] table, its PMOS in a VDDH NWell whose tie, inside the cell above the PMOS row, is the P row's
rail. Devices wider than their row are folded into equal fingers."""

import math
from dataclasses import dataclass, replace

from .decode import contact_count
from .model import Model, ModelError


def _family(subckt):
    """"lv" or "hv" by the devices' models; a leaf holds one family only."""
    found = {"hv" if d.model.startswith("sg13_hv") else "lv" for d in subckt.devices}
    if len(found) > 1:
        raise ModelError(f"{subckt.name}: LV and HV devices in one leaf; each family is solved "
                         f"on its own template")
    return found.pop() if found else "lv"


def least_jog(width, rules):
    """Least distance in grid steps from a strapped contact to its strap's column, across
    diffusion of this width. The Metal1 under the strap's row via is the contact's strip and the
    patch from it to the column, and over a lone contact the patch covers the strip, so only a
    jog gives it M1.d. Zero or less where the strip alone is enough."""
    strip = rules.su("metal1", "strip")
    patch_x = rules.r("V1.a") // 2 + rules.r("V1.c")
    patch_y = rules.r("V1.a") // 2 + rules.r("V1.c1")
    if 2 * patch_x < strip:
        raise ModelError("a strap's Metal1 patch is narrower than a contact strip")
    least = math.ceil(rules.rule("M1.d") / rules.grid ** 2 - 1e-6)
    count = contact_count(width, rules.r("Cnt.a"), rules.r("Cnt.b"), rules.r("Cnt.c"))
    height = count * rules.r("Cnt.a") + (count - 1) * rules.r("Cnt.b") + 2 * rules.r("M1.c1")
    shortfall = least - strip * height + strip * min(height, 2 * patch_y)
    return math.ceil(shortfall / (2 * patch_y)) - 2 * patch_x


@dataclass
class Slot:
    """One device with its model variables."""
    device: object
    row: str
    pos: object = None
    flip: object = None
    gate: object = None
    contact_left: object = None     # x of the contact's west edge in the west region
    contact_right: object = None
    has_left: object = None         # the west region holds a contact
    has_right: object = None
    first: object = None
    last: object = None
    pad_side: object = None
    pad_track: object = None
    length: int = 0


class LeafModel:
    def __init__(self, subckt, rules, max_sites=8, contact_slack=None, metal2=True,
                 strap_jogs=False):
        self.subckt = subckt
        self.metal2 = metal2
        self.strap_jogs = strap_jogs
        self.rules = rules
        self.max_sites = max_sites
        self.contact_slack = rules.s("rows", "contact_slack") if contact_slack is None else contact_slack
        self.model = Model(subckt.name)
        self.hv = _family(subckt) == "hv"
        self.vdd = rules.s("hv", "supply") if self.hv else rules.s("rail", "vdd")
        self.vss = rules.s("rail", "vss")
        self._check()
        self._template()
        self._build()

    # INPUT CHECKS

    def _check(self):
        ports = set(self.subckt.ports)
        if self.subckt.instances:
            raise ModelError(f"{self.subckt.name}: has instances; a leaf is devices only, a "
                             f"composite cell is tiled")
        for rail in (self.vdd, self.vss):
            if rail not in ports:
                raise ModelError(f"{self.subckt.name}: no {rail} port")
        for d in self.subckt.devices:
            supply = self.vdd if d.kind == "p" else self.vss
            other = self.vss if d.kind == "p" else self.vdd
            if d.bulk != supply:
                raise ModelError(f"{d.name}: bulk {d.bulk}, the row ties it to {supply}")
            if other in (d.drain, d.source):
                raise ModelError(f"{d.name}: {other} on a terminal of its row's device; no route to "
                                 f"that rail")
            if d.gate in (self.vdd, self.vss):
                raise ModelError(f"{d.name}: gate on a rail; a tie cell is not drawn yet")
            if self.hv:
                least = self.rules.rule("Gat.a3" if d.kind == "n" else "Gat.a4")
                if d.l < least - 1e-9:
                    raise ModelError(f"{d.name}: l={d.l} um, under the 3.3 V gate length of "
                                     f"{least} um")

    # VERTICAL TEMPLATE

    def _template(self):
        r = self.rules
        table = "hv" if self.hv else "rows"
        self.grid = r.grid
        self.site = r.su("site_width")
        self.pitch = r.su("track")
        self.n_bottom = r.su(table, "n_bottom")
        self.p_top = r.su(table, "p_top")
        if self.hv:
            self.insets = {"n": r.su("hv", "tgo_inset"), "p": r.su("hv", "edge_inset")}
            self.poly_inset = r.su("hv", "poly_inset")
            self.gate_space = r.r("Gat.b1")
            self.p_rail = r.units(r.s("hv", "tie_metal")[1])
        else:
            inset = r.su("rows", "activ_inset")
            self.insets = {"n": inset, "p": inset}
            self.poly_inset = r.su("rows", "poly_inset")
            self.gate_space = r.r("Gat.b")
            self.p_rail = r.su("row_height")
        self.devices = self._fold(r.su(table, "n_top_max") - self.n_bottom,
                                  self.p_top - r.su(table, "p_bottom_min"))
        # a contact column is drawn straight, without widening the diffusion around it
        contacted = r.r("Cnt.a") + 2 * r.r("Cnt.c")
        for d in self.devices:
            if r.units(d.w) < contacted:
                raise ModelError(f"{d.name}: w={d.w} um is narrower than a contact in its Activ "
                                 f"(Cnt.a plus twice Cnt.c, {contacted * r.grid:.2f} um)")
        widths = {"n": [0], "p": [0]}
        for d in self.devices:
            widths[d.kind].append(r.units(d.w))
        self.n_top = self.n_bottom + max(widths["n"])
        self.p_bottom = self.p_top - max(widths["p"])
        half_wire = r.su("metal1", "wire") // 2 + r.su("metal1", "wire") % 2
        # a wire keeps M1.b to strips that end just inside the diffusion (Cnt.c less M1.c1)
        clear = half_wire + r.r("M1.b") - (r.r("Cnt.c") - r.r("M1.c1"))
        pad_clear = r.r("Cnt.a") // 2 + r.r("Cnt.e")
        clear = max(clear, pad_clear)
        self.tracks = [k * self.pitch for k in range(0, r.su("row_height") // self.pitch + 1)
                       if k * self.pitch - clear >= self.n_top and k * self.pitch + clear <= self.p_bottom]
        if not self.tracks:
            raise ModelError(f"{self.subckt.name}: no Metal1 track between the diffusion rows")

    def _fold(self, n_room, p_room):
        """Each device as the fewest equal fingers that fit its row, on the grid."""
        r = self.rules
        out = []
        for d in self.subckt.devices:
            room = n_room if d.kind == "n" else p_room
            width = r.units(d.w)
            count = math.ceil(width / room)
            while count * (width // count) != width:
                count += 1
                if width // count < r.r("Act.a"):
                    raise ModelError(f"{d.name}: w={d.w} um folds into no equal fingers on the "
                                     f"grid that fit the row")
            if count == 1:
                out.append(d)
                continue
            finger = round(width // count * r.grid, 4)
            out += [replace(d, name=f"{d.name}.{k}", w=finger) for k in range(count)]
        return out

    # NETS

    def _classify(self):
        terminals = {}
        gates = {}
        for d in self.devices:
            for net in (d.drain, d.source):
                terminals.setdefault(net, []).append(d)
            gates.setdefault(d.gate, []).append(d)
        self.gate_nets = gates
        self.contacted = {}
        for net, devs in terminals.items():
            rows = {d.kind for d in devs}
            count = sum((d.drain == net) + (d.source == net) for d in devs)
            internal = (net not in self.subckt.ports and net not in gates and len(rows) == 1
                        and count == 2)
            self.contacted[net] = not internal
        self.signal_nets = sorted(n for n in set(terminals) | set(gates)
                                  if n not in (self.vdd, self.vss))

    # MODEL

    def _build(self):
        self._classify()
        m = self.model
        r = self.rules
        top = self.max_sites * self.site
        self.width = m.int_var("width_sites", 1, self.max_sites)
        W = self.width * self.site

        self.slots = [Slot(d, "p" if d.kind == "p" else "n") for d in self.devices]
        rows = {"p": [s for s in self.slots if s.row == "p"], "n": [s for s in self.slots if s.row == "n"]}
        self.rows = rows
        slack = r.units(self.contact_slack)
        cnt_a, cnt_c, cnt_f = r.r("Cnt.a"), r.r("Cnt.c"), r.r("Cnt.f")

        for s in self.slots:
            inset = self.insets[s.row]
            d = s.device
            n = len(rows[s.row])
            s.length = r.units(d.l)
            s.pos = m.int_var(f"{d.name}.pos", 0, n - 1)
            s.flip = m.bool_var(f"{d.name}.flip")
            s.gate = m.int_var(f"{d.name}.gate", 0, top)
            s.contact_left = m.int_var(f"{d.name}.cl", 0, top)
            s.contact_right = m.int_var(f"{d.name}.cr", 0, top)
            s.first = m.bool_var(f"{d.name}.first")
            s.last = m.bool_var(f"{d.name}.last")
            m.iff_eq(s.first, s.pos - 0, f"{d.name}.first")
            m.iff_eq(s.last, s.pos - (n - 1), f"{d.name}.last")
            s.has_left = m.bool_var(f"{d.name}.hasl")
            s.has_right = m.bool_var(f"{d.name}.hasr")
            # contacts sit Cnt.f from the gate, a little further where wires need the room
            m.ge(s.contact_left, s.gate - cnt_f - cnt_a - slack, tag="contact")
            m.le(s.contact_left, s.gate - cnt_f - cnt_a, tag="Cnt.f")
            m.ge(s.contact_right, s.gate + s.length + cnt_f, tag="Cnt.f")
            m.le(s.contact_right, s.gate + s.length + cnt_f + slack, tag="contact")
            m.eq(s.contact_left, s.gate - cnt_f - cnt_a, [~s.has_left], tag="contact")
            m.eq(s.contact_right, s.gate + s.length + cnt_f, [~s.has_right], tag="contact")
            m.ge(s.contact_left - cnt_c, inset, [s.first], tag="Act.b")
            m.le(s.contact_right + cnt_a + cnt_c + inset, W, [s.last], tag="Act.b")

        self.shares = {}
        for row, slots in rows.items():
            self._row(row, slots)
        self._columns()
        self._pads(W)
        self._routes(W)
        self._objectives()
        self._packed()
        slots = self.slots
        self.model.branching = (
            [self.width] + [s.pos for s in slots] + [s.flip for s in slots]
            + [col for col, _ in self.columns.values()]
            + [s.pad_side for s in slots] + [self.wires[n][0] for n in self.signal_nets]
            + [up for _, up, _ in self.straps] + [column for _, _, column in self.straps]
            + list(self.pins.values())
            + self.picks + self.touch + [s.gate for s in slots] + [s.contact_left for s in slots]
            + [s.contact_right for s in slots] + self.measures)

    def _net(self, slot, side, flip):
        """Net of a slot's west or east terminal for a given flip."""
        d = slot.device
        if side == "left":
            return d.drain if flip else d.source
        return d.source if flip else d.drain

    def _row(self, row, slots):
        m = self.model
        r = self.rules
        cnt_a, cnt_c, cnt_f = r.r("Cnt.a"), r.r("Cnt.c"), r.r("Cnt.f")
        share_out = {s.device.name: [] for s in slots}
        bare_out = {s.device.name: [] for s in slots}
        share_in = {s.device.name: [] for s in slots}
        for i, a in enumerate(slots):
            for b in slots[i + 1:]:
                before = m.bool_var(f"{a.device.name}<{b.device.name}.before")
                m.ge(b.pos - a.pos, 1, [before], tag="order")
                m.ge(a.pos - b.pos, 1, [~before], tag="order")
                self.shares[(a.device.name, b.device.name, "before")] = before
                self.shares[(b.device.name, a.device.name, "before")] = ~before
        for a in slots:
            for b in slots:
                if a is b:
                    continue
                tag = f"{a.device.name}>{b.device.name}"
                before = self.shares[(a.device.name, b.device.name, "before")]
                gap = b.gate - a.gate - a.length
                # distinct gates: a floor of one grid step, apart from the poly spacing rule
                m.ge(gap, 1, [before], tag="floor")
                self.poly_space(gap, [before])
                adjacent = m.bool_var(f"{tag}.adj")
                m.iff_eq(adjacent, b.pos - a.pos - 1, f"{tag}.adj")
                combos = []
                for fa in (0, 1):
                    for fb in (0, 1):
                        net = self._net(a, "right", fa)
                        if net != self._net(b, "left", fb):
                            continue
                        if not self.contacted[net] and a.device.w != b.device.w:
                            continue     # a bare region is too short for a width step (Act.c)
                        combo = m.bool_var(f"{tag}.share{fa}{fb}")
                        la = a.flip if fa else ~a.flip
                        lb = b.flip if fb else ~b.flip
                        m.iff_and(combo, [adjacent, la, lb], f"{tag}.share")
                        combos.append((combo, net))
                shared = m.bool_var(f"{tag}.shared")
                if combos:
                    for combo, _ in combos:
                        m.implies(combo, shared)
                    m.clause([~shared] + [c for c, _ in combos])
                else:
                    m.clause([~shared])
                self.shares[(a.device.name, b.device.name)] = (shared, combos)
                share_out[a.device.name].append(shared)
                share_in[b.device.name].append(shared)
                for combo, net in combos:
                    if not self.contacted[net]:
                        bare_out[a.device.name].append(combo)
                    else:
                        m.ge(b.gate - a.contact_right - cnt_a - cnt_f, 0, [combo], tag="Cnt.f")
                broken = [adjacent, ~shared]
                m.ge(b.contact_left - cnt_c - (a.contact_right + cnt_a + cnt_c), r.r("Act.b"),
                     broken, tag="Act.b")
        for s in slots:
            name = s.device.name
            # a shared region belongs to its west device; it has a contact unless its net is bare
            m.clause([s.has_right] + bare_out[name])
            for combo in bare_out[name]:
                m.implies(combo, ~s.has_right)
            for shared in share_in[name]:
                m.implies(shared, ~s.has_left)
            m.clause([s.has_left] + share_in[name])

    def poly_space(self, gap, enforce):
        """GatPoly space (Gat.b, Gat.b1 between 3.3 V gates) between two poly shapes, gap measured
        edge to edge."""
        self.model.ge(gap, self.gate_space, enforce, tag="Gat.b")

    def _columns(self):
        m = self.model
        self.columns = {}
        partners = {s.device.name: [] for s in self.slots}
        for p in self.rows["p"]:
            for n in self.rows["n"]:
                tag = f"{p.device.name}|{n.device.name}"
                col = m.bool_var(f"{tag}.col")
                if p.device.gate != n.device.gate or p.length != n.length:
                    m.clause([~col])
                m.eq(p.gate, n.gate, [col], tag="column")
                west = m.bool_var(f"{tag}.west")
                m.ge(n.gate - p.gate - p.length, 1, [west, ~col], tag="floor")
                m.ge(p.gate - n.gate - n.length, 1, [~west, ~col], tag="floor")
                self.poly_space(n.gate - p.gate - p.length, [west, ~col])
                self.poly_space(p.gate - n.gate - n.length, [~west, ~col])
                self.columns[(p.device.name, n.device.name)] = (col, west)
                partners[p.device.name].append(col)
                partners[n.device.name].append(col)
        for cols in partners.values():
            for i in range(len(cols)):
                for j in range(i + 1, len(cols)):
                    m.clause([~cols[i], ~cols[j]])
        self.partners = partners

    def _order(self, a, b):
        """Literal that a's gate lies west of b's, and the literal that they share a column."""
        if a.row == b.row:
            return self.shares[(a.device.name, b.device.name, "before")], None
        if a.row == "p":
            col, west = self.columns[(a.device.name, b.device.name)]
            return west, col
        col, west = self.columns[(b.device.name, a.device.name)]
        return ~west, col

    def pad_x(self, s):
        r = self.rules
        overhang = r.su("metal1", "pad") - s.length
        if overhang % 2:
            raise ModelError("pad overhang is off the grid when halved")
        return s.gate - overhang + s.pad_side * (overhang // 2)

    def _pads(self, W):
        m = self.model
        r = self.rules
        pad = r.su("metal1", "pad")
        inset = self.poly_inset
        for s in self.slots:
            s.pad_side = m.int_var(f"{s.device.name}.pad", 0, 2)
            s.pad_track = m.int_var(f"{s.device.name}.track", 0, len(self.tracks) - 1)
            m.ge(self.pad_x(s), inset, tag="poly inset")
            m.le(self.pad_x(s) + pad + inset, W, tag="poly inset")
            if self.hv:
                # a 3.3 V gate is wider than its pad, which sits centred on it
                m.eq(s.pad_side, 1, tag="pad")
                m.ge(s.gate, inset, tag="poly inset")
                m.le(s.gate + s.length + inset, W, tag="poly inset")
        for (p, n), (col, _) in self.columns.items():
            ps = next(s for s in self.slots if s.device.name == p)
            ns = next(s for s in self.slots if s.device.name == n)
            m.eq(ps.pad_side, ns.pad_side, [col], tag="column")
            m.eq(ps.pad_track, ns.pad_track, [col], tag="column")
        for a in self.slots:
            for b in self.slots:
                if a is b:
                    continue
                west, col = self._order(a, b)
                enforce = [west] if col is None else [west, ~col]
                # a's pad and line stay Gat.b clear of b's line and pad to the east
                self.poly_space(b.gate - (self.pad_x(a) + pad), enforce)
                self.poly_space(self.pad_x(b) - (a.gate + a.length), enforce)
                self.poly_space(self.pad_x(b) - (self.pad_x(a) + pad), enforce)
                m.ge(self.pad_x(b) - self.pad_x(a) - pad, 1, enforce, tag="floor")

    # ROUTES

    def _access(self):
        """Access points of each signal net: (condition literals, centre x expr, kind, slot)."""
        r = self.rules
        half = r.r("Cnt.a") // 2
        pad_half = r.su("metal1", "pad") // 2
        points = {net: [] for net in self.signal_nets}
        supply = {self.vdd: [], self.vss: []}
        m = self.model
        for s in self.slots:
            d = s.device
            for side, has, x in (("left", s.has_left, s.contact_left), ("right", s.has_right, s.contact_right)):
                for flip in (0, 1):
                    net = self._net(s, side, flip)
                    here = m.bool_var(f"{d.name}.{side}{flip}")
                    m.iff_and(here, [has, s.flip if flip else ~s.flip], f"{d.name}.access")
                    entry = (here, x + half, s.row, s, side)
                    if net in supply:
                        supply[net].append(entry)
                    else:
                        points[net].append(entry)
            points[d.gate].append((None, self.pad_x(s) + pad_half, "pad", s, "pad"))
        return points, supply

    def _routes(self, W):
        m = self.model
        r = self.rules
        end = r.su("metal1", "end")
        space = r.r("M1.b")
        strip = r.su("metal1", "strip")
        inset = r.su("rows", "metal1_inset")
        top = self.max_sites * self.site
        points, self.supply_points = self._access()
        self.points = points
        self.wires = {}
        self.routed = {}
        self.picks = []
        self.measures = []
        self._straps(W)
        self._pins(W)
        self.spans = {}
        for net in self.signal_nets:
            track = m.int_var(f"{net}.track", 0, len(self.tracks) - 1)
            lo = m.int_var(f"{net}.lo", 0, top)
            hi = m.int_var(f"{net}.hi", 0, top)
            options = [(cond, x) for cond, x, *_ in points[net]]
            options += [(up, column * self.site) for (name, *_), up, column in self.straps
                        if name == net]
            on = []
            if all(cond is not None for cond, _ in options):
                # a bare net has no wire while its two devices share diffusion
                routed = m.bool_var(f"{net}.routed")
                m.clause([~routed] + [cond for cond, _ in options])
                for cond, _ in options:
                    m.implies(cond, routed)
                options.append((~routed, 0))
                on = [routed]
            self.picks += m.minimum(lo, options, f"{net}.lo")
            self.picks += m.maximum(hi, options, f"{net}.hi")
            self.measures += [lo, hi]
            self.spans[net] = (lo, hi)
            if net in self.pins:
                # the wire reaches on to its pin column, a reach that the last objective keeps short
                pin = self.pins[net] * self.site
                lo, hi = m.int_var(f"{net}.wlo", 0, top), m.int_var(f"{net}.whi", 0, top)
                self.picks += m.minimum(lo, [(None, self.spans[net][0]), (None, pin)], f"{net}.wlo")
                self.picks += m.maximum(hi, [(None, self.spans[net][1]), (None, pin)], f"{net}.whi")
                self.measures += [lo, hi]
            m.ge(lo - end, inset, on, tag="metal1 inset")
            m.le(hi + end + inset, W, on, tag="metal1 inset")
            for cond, x, kind, s, _ in points[net]:
                if kind == "pad":
                    m.eq(s.pad_track, track, tag="pad on wire")
            self.wires[net] = (track, lo, hi)
            self.routed[net] = on

        self._strap_spacing()
        nets = self.signal_nets
        for i, a in enumerate(nets):
            ta, loa, hia = self.wires[a]
            for b in nets[i + 1:]:
                tb, lob, hib = self.wires[b]
                on = self.routed[a] + self.routed[b]
                same = m.bool_var(f"{a}={b}.track")
                m.iff_eq(same, ta - tb, f"{a}={b}.track")
                west = m.bool_var(f"{a}<{b}.wire")
                m.ge(lob - end - (hia + end), space, [same, west] + on, tag="M1.b")
                m.ge(loa - end - (hib + end), space, [same, ~west] + on, tag="M1.b")
        # strips from the rows to the wires
        half = strip // 2
        for a in nets:
            ta, _, _ = self.wires[a]
            for cond, x, kind, s, side in points[a]:
                if kind == "pad":
                    continue
                for b in nets:
                    if b == a:
                        continue
                    tb, lob, hib = self.wires[b]
                    crossed = m.bool_var(f"{a}.{s.device.name}.{side}^{b}")
                    # the strip from the P row passes every track above its own, the N strip below
                    m.iff_ge(crossed, (tb - ta - 1) if kind == "p" else (ta - tb - 1), f"cross {a} {b}")
                    west = m.bool_var(f"{a}.{s.device.name}.{side}<{b}")
                    on = self.routed[b] + self.strip_of(a, s, side)
                    m.ge(lob - end - (x + half), space, [cond, crossed, west] + on, tag="M1.b")
                    m.ge(x - half - (hib + end), space, [cond, crossed, ~west] + on, tag="M1.b")
                    for cond_b, xb, kind_b, sb, side_b in points[b]:
                        if kind_b == "pad" or kind_b == kind:
                            continue
                        if kind != "p":
                            continue
                        # P strip of a down to ta meets N strip of b up to tb when tb >= ta
                        meet = m.bool_var(f"{a}.{s.device.name}.{side}^{b}.{sb.device.name}.{side_b}")
                        m.iff_ge(meet, tb - ta, f"meet {a} {b}")
                        east = m.bool_var(f"{a}.{s.device.name}.{side}<{b}.{sb.device.name}.{side_b}")
                        on = self.strip_of(a, s, side) + self.strip_of(b, sb, side_b)
                        m.ge(xb - x - strip, space, [cond, cond_b, meet, east] + on, tag="M1.b")
                        m.ge(x - xb - strip, space, [cond, cond_b, meet, ~east] + on, tag="M1.b")

    # METAL2

    def _straps(self, W):
        """A diffusion contact of a signal net may reach its wire on a Metal2 strap instead of a
        Metal1 strip. The strap runs on a site-grid column, and a Metal1 jog inside the row takes
        its Via1 from the contact to the column, at most half a site away."""
        m = self.model
        reach = self.site // 2
        self.straps = []
        self.strap_index = {}
        if not self.metal2:
            return
        for net in self.signal_nets:
            for cond, x, kind, s, side in self.points[net]:
                if kind == "pad":
                    continue
                name = f"{net}.{s.device.name}.{side}"
                up = m.bool_var(f"{name}.m2")
                column = m.int_var(f"{name}.column", 1, self.max_sites - 1)
                m.implies(up, cond, tag="metal2")
                m.le(column * self.site - x, reach, [up], tag="metal2 column")
                m.le(x - column * self.site, reach, [up], tag="metal2 column")
                m.le((column + 1) * self.site, W, [up], tag="metal2 column")
                for beside, extra, jog in self._least_jogs(s, side) if self.strap_jogs else []:
                    if jog > reach:
                        m.clause([~up] + [~literal for literal in extra], tag="M1.d")
                    elif jog > 0:
                        east = m.bool_var(f"{name}.jog{beside}")
                        m.ge(column * self.site - x, jog, [up, east] + extra, tag="M1.d")
                        m.ge(x - column * self.site, jog, [up, ~east] + extra, tag="M1.d")
                entry = ((net, s, side, kind), up, column)
                self.straps.append(entry)
                self.strap_index[(net, s.device.name, side)] = up

    def _least_jogs(self, slot, side):
        """(name suffix, literals, least jog) for the contact alone and, on the east side, for
        each narrower neighbour whose diffusion it may share, which cuts the contact column
        short."""
        r = self.rules
        width = r.units(slot.device.w)
        found = [("", [], least_jog(width, r))]
        if side == "right":
            for other in self.rows[slot.row]:
                narrower = r.units(other.device.w)
                if other is not slot and narrower < width:
                    shared, _ = self.shares[(slot.device.name, other.device.name)]
                    found.append((f".{other.device.name}", [shared], least_jog(narrower, r)))
        return found

    def _pins(self, W):
        """Each signal port's wire covers a site-grid column of its own, where a Via1 and a
        Metal2 drop of the level above reach it without meeting another net's Metal2."""
        m = self.model
        self.pins = {}
        if not self.metal2:
            return
        ports = [net for net in self.subckt.ports if net in self.signal_nets]
        for net in ports:
            column = m.int_var(f"{net}.pin", 1, self.max_sites - 1)
            m.le((column + 1) * self.site, W, tag="pin column")
            self.pins[net] = column
        for i, a in enumerate(ports):
            for b in ports[i + 1:]:
                east = m.bool_var(f"{a}<{b}.pin")
                m.ge(self.pins[b] - self.pins[a], 1, [east], tag="pin column")
                m.ge(self.pins[a] - self.pins[b], 1, [~east], tag="pin column")
        for (net, s, side, _), up, column in self.straps:
            for pin, pin_column in self.pins.items():
                if pin == net:
                    continue
                east = m.bool_var(f"{net}.{s.device.name}.{side}<{pin}.pin")
                m.ge(pin_column - column, 1, [up, east], tag="pin column")
                m.ge(column - pin_column, 1, [up, ~east], tag="pin column")

    def strip_of(self, net, slot, side):
        """Literals under which a contact's Metal1 strip is drawn."""
        up = self.strap_index.get((net, slot.device.name, side))
        return [] if up is None else [~up]

    def _strap_spacing(self):
        """Straps of two nets never share a column, except a P strap above an N strap with a
        track between their vias (M2.b between the endcaps)."""
        m = self.model
        for i, ((net_a, sa, side_a, kind_a), up_a, col_a) in enumerate(self.straps):
            for (net_b, sb, side_b, kind_b), up_b, col_b in self.straps[i + 1:]:
                if net_a == net_b:
                    continue
                tag = f"{net_a}.{sa.device.name}.{side_a}|{net_b}.{sb.device.name}.{side_b}"
                east = m.bool_var(f"{tag}.east")
                enforce = [up_a, up_b]
                if kind_a != kind_b:
                    stacked = m.bool_var(f"{tag}.stacked")
                    enforce.append(~stacked)
                    top, bottom = (net_a, net_b) if kind_a == "p" else (net_b, net_a)
                    m.ge(self.wires[top][0] - self.wires[bottom][0], 2, [up_a, up_b, stacked],
                         tag="M2.b")
                m.ge(col_b - col_a, 1, enforce + [east], tag="M2.b")
                m.ge(col_a - col_b, 1, enforce + [~east], tag="M2.b")
        self._jogs()

    def _jogs(self):
        """The Metal1 patch under a strap's row via, from the contact to the column, keeps M1.b
        from every other contact strip and patch of its row."""
        m = self.model
        r = self.rules
        patch = r.r("V1.a") // 2 + r.r("V1.c")
        strip = r.su("metal1", "strip") // 2
        to_strip = r.r("M1.b") + patch + strip
        to_patch = r.r("M1.b") + 2 * patch
        contacts = [(net, entry) for net, entries in list(self.points.items())
                    + list(self.supply_points.items()) for entry in entries if entry[2] != "pad"]
        ups = {(net, s.device.name, side): (up, column) for (net, s, side, _), up, column in self.straps}
        for (net_a, sa, side_a, kind), up_a, col_a in self.straps:
            via_a = col_a * self.site
            x_a = next(x for n, (_, x, _, s, side) in contacts
                       if n == net_a and s is sa and side == side_a)
            for net_b, (cond_b, x_b, kind_b, sb, side_b) in contacts:
                if kind_b != kind or net_b == net_a or (sb is sa and side_b == side_a):
                    continue
                if sb is sa:
                    east = None if side_a == "left" else False
                else:
                    east = self.shares[(sa.device.name, sb.device.name, "before")]
                cases = [(east, 1), (~east, -1)] if east not in (None, False) else \
                    [(None, 1 if east is None else -1)]
                strapped = ups.get((net_b, sb.device.name, side_b))
                for order, sense in cases:
                    enforce = [up_a, cond_b] + ([order] if order is not None else [])
                    for ours in (x_a, via_a):
                        m.ge((x_b - ours) * sense, to_strip, enforce, tag="M1.b")
                    if strapped is not None:
                        up_b, col_b = strapped
                        for ours in (x_a, via_a):
                            for theirs in (x_b, col_b * self.site):
                                m.ge((theirs - ours) * sense, to_patch, enforce + [up_b],
                                     tag="M1.b")

    def _packed(self):
        """Something touches its west inset. Every objective term is a difference of positions, so
        a layout that could move one step west is no better and is left out."""
        m = self.model
        r = self.rules
        cnt_c = r.r("Cnt.c")
        touch = []
        for s in self.slots:
            t = m.bool_var(f"{s.device.name}.packed")
            m.eq(s.contact_left - cnt_c, self.insets[s.row], [t, s.first], tag="packed")
            m.implies(t, s.first)
            p = m.bool_var(f"{s.device.name}.pad_packed")
            m.eq(self.pad_x(s), self.poly_inset, [p], tag="packed")
            touch += [t, p]
        for net in self.signal_nets:
            _, lo, _ = self.wires[net]
            t = m.bool_var(f"{net}.packed")
            m.eq(lo - r.su("metal1", "end"), r.su("rows", "metal1_inset"), [t] + self.routed[net],
                 tag="packed")
            for x in self.routed[net]:
                m.implies(t, x)
            touch.append(t)
        m.clause(touch, "packed")
        self.touch = touch

    # OBJECTIVES

    def _objectives(self):
        m = self.model
        r = self.rules
        cnt_a, cnt_c = r.r("Cnt.a"), r.r("Cnt.c")
        top = self.max_sites * self.site
        m.minimize("width_sites", self.width)
        m.minimize("metal2", sum((up for _, up, _ in self.straps), 0))

        length = 0
        tall = r.su("row_height")
        for net in self.signal_nets:
            track = self.wires[net][0]
            lo, hi = self.spans[net]
            length = length + hi - lo
            for kind, ref in (("p", self.p_bottom), ("n", self.n_top)):
                conds = [c for c, _, k, *_ in self.points[net] if k == kind]
                if not conds:
                    continue
                stub = m.int_var(f"{net}.{kind}stub", 0, tall)
                self.measures.append(stub)
                y = track * self.pitch + self.tracks[0]
                for c in conds:
                    if kind == "p":
                        m.ge(stub, ref - y, [c], tag="stub")
                    else:
                        m.ge(stub, y - ref, [c], tag="stub")
                length = length + stub
        m.minimize("wire_length", length)

        span = 0
        for row, slots in self.rows.items():
            if not slots:
                continue
            west = m.int_var(f"{row}.west", 0, top)
            east = m.int_var(f"{row}.east", 0, top)
            self.measures += [west, east]
            for s in slots:
                m.eq(west, s.contact_left - cnt_c, [s.first], tag="span")
                m.eq(east, s.contact_right + cnt_a + cnt_c, [s.last], tag="span")
            span = span + east - west
        m.minimize("diffusion_span", span)

        reach = 0
        for net in self.pins:
            _, lo, hi = self.wires[net]
            reach = reach + (hi - self.spans[net][1]) + (self.spans[net][0] - lo)
        m.minimize("pin_reach", reach)
