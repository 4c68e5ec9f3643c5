"""Two-row placer and channel router for transistor leaves.

NMOS devices sit in a bottom row above the ground rail, PMOS devices in a top row
under their supply rails; every other net runs on a met2 track in the channel
between the rows.  Each device is strapped the same way:

* gate: a met1 bar over the gate contacts that face the channel (plus a side
  connector when the generator staggers contacts), then a met1 stub to the track;
* source/drain: met1 strips widened into via1 pads, a met2 bar per terminal, then
  met3 stubs (via2) down to a rail or into the channel;
* guard ring (li from the generator): via stacks on the rail-side segment and met3
  stubs into the rail, so every body is tied.

Stubs are allocated on free x positions so no two same-layer stubs of different
nets come closer than the layer's spacing.
"""
from __future__ import annotations

from dataclasses import dataclass

from tedac.compiler.records import Instance, Label, Rect, Records, ViaRec, centred, snap
from tedac.errors import TedacError
from tedac.leaves.devices import Fet, FetGeom
from tedac.tech import sky130 as T

P = T.PLACE
R = T.RULES
# p-tap (substrate contact) for guard rings; Magic paints the implant and licon cuts itself
T.LAYERS.setdefault("psd", T.Layer("psubdiff", (65, 44)))
T.LAYERS.setdefault("psc", T.Layer("psubdiffcont", (66, 44)))
X0 = 3000        # devices start here; x < 1500 holds the ground strap joining the rails


@dataclass
class Stub:
    layer: str
    x: int
    y1: int
    y2: int
    net: str
    width: int


class StubPlan:
    """Free-x search for vertical stubs on one layer."""

    def __init__(self, layer: str, width: int):
        self.layer = layer
        self.width = width
        self.space = R[f"{layer}.space"] + 160  # margin covers the via pads at stub ends
        self.used: list[Stub] = []
        self.boxes: list[tuple[str, int, int, int, int]] = []   # other shapes on this layer (jogs)

    def block(self, net: str, x1: int, y1: int, x2: int, y2: int) -> None:
        self.boxes.append((net, x1, y1, x2, y2))

    def box_free(self, net: str, x1: int, y1: int, x2: int, y2: int) -> bool:
        sp = self.space
        for u in self.used:
            if u.net != net and not (u.x + self.width // 2 + sp <= x1 or x2 + sp <= u.x - self.width // 2
                                     or u.y2 + sp <= y1 or y2 + sp <= u.y1):
                return False
        for n, a, b, c, d in self.boxes:
            if n != net and not (c + sp <= x1 or x2 + sp <= a or d + sp <= y1 or y2 + sp <= b):
                return False
        return True

    def free(self, net: str, x: int, y1: int, y2: int) -> bool:
        ya, yb = min(y1, y2), max(y1, y2)
        return all(self._ok(u, net, x, ya, yb) for u in self.used)

    def take(self, net: str, lo: int, hi: int, y1: int, y2: int, want: int | None = None,
             also=None) -> Stub:
        ya, yb = min(y1, y2), max(y1, y2)
        half = self.width // 2
        cands = list(range(snap(lo + half + 100), snap(hi - half - 100) + 1, 50))
        if want is not None:
            cands.sort(key=lambda x: abs(x - want))
        # a stub of the same net at the same x merges with it: try those first
        cands = [u.x for u in self.used if u.net == net and lo <= u.x <= hi] + cands
        for x in cands:
            half_w = self.width // 2
            if (all(self._ok(u, net, x, ya, yb) for u in self.used)
                    and all(n == net or c + self.space <= x - half_w or x + half_w + self.space <= a
                            or d + self.space <= ya or yb + self.space <= b for n, a, b, c, d in self.boxes)
                    and (also is None or also(x))):
                s = Stub(self.layer, x, ya, yb, net, self.width)
                self.used.append(s)
                return s
        raise TedacError(f"router: no free {self.layer} stub position for net {net} in x {lo}..{hi} nm; "
                         "widen the device or add a gap in the leaf's column list")

    def _ok(self, u: Stub, net: str, x: int, ya: int, yb: int) -> bool:
        if u.net == net and u.x == x:
            return True
        if u.y2 + self.space <= ya or yb + self.space <= u.y1:
            return True
        return abs(u.x - x) >= self.width + self.space


def _pterms(d) -> tuple[str, ...]:
    return (d.a, d.b) if hasattr(d, "a") else (d.top, d.bot)


def _net_extents(pending, pmos, passives, geoms, xs, pos_x, pgap, ground, landings) -> dict:
    """x range each channel net's track can span: the devices that reach it (their stubs stay inside
    the device), the passives' stub windows, a body strap's supply segment, a riser landing."""
    ext: dict[str, list[int]] = {}

    def add(net, lo, hi):
        e = ext.setdefault(net, [lo, hi])
        e[0], e[1] = min(e[0], lo), max(e[1], hi)
    for _f, _t, net, _bar, dest, bbox in pending:
        if dest == "ch":
            add(net, bbox[0], bbox[2])
    bodies: dict[str, list[int]] = {}
    for f in pmos:
        g = geoms[f.cell]
        lo, hi = xs[f.name] + g.bbox[0], xs[f.name] + g.bbox[2]
        for t, net in (("g", f.g), ("s", f.s), ("d", f.d)):
            if t == "g" or net != f.b:
                add(net, lo, hi)
        b = bodies.setdefault(f.b, [lo, hi])
        b[0], b[1] = min(b[0], lo), max(b[1], hi)
    for d in passives:
        g = geoms[d.cell]
        lo, hi = pos_x[d.name] + g.bbox[0] - pgap, pos_x[d.name] + g.bbox[2] + pgap
        for net in _pterms(d):
            if net != ground:
                add(net, lo, hi)
    for net, (lo, hi) in bodies.items():   # the met4 strap from a body's track up to its rail
        if net in ext:
            add(net, lo, hi)
    for net, x, way in landings:
        if way != "pass":
            add(net, x, x)
    if ground in ext:                      # its met3 stub to the ground rail searches +/- 5 um
        add(ground, ext[ground][0] - 5000, ext[ground][1] + 5000)
    return ext


def _pack_lanes(nets: list[str], order: dict, ext: dict) -> list[list[str]]:
    """Left-edge packing of channel tracks: nets whose extents (plus a margin that covers the track's
    0.4 um overhang and met2 spacing) do not overlap share a lane; `order` nets keep their own lanes."""
    margin = 600
    lanes: list[list[str]] = [[n] for n in nets if n in order]
    free = sorted((n for n in nets if n not in order), key=lambda n: (ext[n][0], n))
    ends: list[int] = []
    packed: list[list[str]] = []
    for n in free:
        lo, hi = ext[n][0] - margin, ext[n][1] + margin
        for i, e in enumerate(ends):
            if e <= lo:
                packed[i].append(n)
                ends[i] = hi
                break
        else:
            packed.append([n])
            ends.append(hi)
    return lanes + packed


def place_rows(cell: str, pins: list[str], fets: list[Fet], geoms: dict,
               columns: list[tuple[str | None, str | None]], ground: str,
               wide: dict[str, int] | None = None, passives: list | None = None,
               passive_gap: int | None = None, track_order: list[str] | None = None,
               guard: list[str] | None = None, w1_bars: bool = False,
               spare_pins: list[str] | None = None, pack_tracks: bool = False,
               landings: list[tuple[str, int, str]] | None = None, aligned: bool = False,
               min_x: dict[str, int] | None = None, passive_x0: int | None = None) -> Records:
    """`passives` (res_xhigh_po and MIM devices, in placement order) go in a third row above
    the PMOS rails, under a ground rail; their terminals reach the channel on met4 stubs.
    `w1_bars`: 0.32 um source/drain bars on 1 um wide devices (keeps their via2 pads 0.3 um apart;
    off by default so the leaves signed off before it keep their geometry).
    `pack_tracks`: channel nets whose x extents do not overlap share one track lane (left-edge
    packing; the `track_order` nets keep a lane each, bottom first); off by default.
    `landings` [(net, x, "up" | "down" | "pass")]: a met4 riser of the net lands on its track at x
    (place_bands): the track reaches x, a met3/met4 pad there is reserved before any stub is placed,
    and the met4 column at x is kept free from the track up to the band's top or down to its bottom;
    "pass": a riser of a net crosses the band, its met4 column is kept free top to bottom.
    `aligned`: each column's NMOS and PMOS start at the same x (inverter pairs over each other).
    `min_x` {device: x}: the device's left edge no further left than x (a gap opens before it).
    `passive_x0`: left edge of the passive row (default: where the devices start)."""
    wide = wide or {}
    passives = passives or []
    pgap = passive_gap or P["passive_gap"]
    by_name = {f.name: f for f in fets}
    rec = Records(cell, list(pins))
    rail_h = P["rail_height"]

    # ---- x placement, column by column
    x_n = x_p = X0
    prev = {"n": None, "p": None}
    xs: dict[str, int] = {}
    for n_name, p_name in columns:
        # rows are packed independently: abutted PMOS of one domain share one well
        # (`aligned`: a column's two devices start together; a PMOS that cannot abut its left
        # neighbour keeps a domain gap from it, so two wells are never closer than nwell spacing)
        want = {}
        for nm in [v for v in (n_name, p_name) if v]:
            f = by_name[nm]
            x = x_n if f.kind == "n" else x_p
            pv = prev[f.kind]
            if pv is not None:
                same = (pv.hv == f.hv) and (pv.b == f.b) and not ({pv.name, f.name} & set(guard or ()))
                x += (P["dev_gap"] if f.kind == "n" else 0) if same else P["domain_gap"]
            want[nm] = x
        for nm in want:
            want[nm] = max(want[nm], (min_x or {}).get(nm, want[nm]))
        if aligned and want:
            xa = max(want.values())
            for nm in want:
                f = by_name[nm]
                if f.kind == "p" and prev["p"] is not None and want[nm] < xa < x_p + P["domain_gap"]:
                    want[nm] = x_p + P["domain_gap"]
                else:
                    want[nm] = xa
        for nm in want:
            f = by_name[nm]
            row = f.kind
            x = want[nm]
            g = geoms[f.cell]
            xs[nm] = x - g.bbox[0]
            w = g.bbox[2] - g.bbox[0]
            if f.kind == "n":
                x_n = x + w
            else:
                x_p = x + w
            prev[f.kind] = f
    missing = set(by_name) - set(xs)
    if missing:
        raise TedacError(f"{cell}: devices not in the column list: {', '.join(sorted(missing))}")

    nmos = [f for f in fets if f.kind == "n"]
    pmos = [f for f in fets if f.kind == "p"]
    y_nrow = rail_h + 1500
    n_top = max((geoms[f.cell].bbox[3] - geoms[f.cell].bbox[1] for f in nmos), default=0) + y_nrow
    ys: dict[str, int] = {}
    for f in nmos:
        ys[f.name] = y_nrow - geoms[f.cell].bbox[1]

    # ---- terminals: build straps now (independent of the channel height), stubs later
    m1 = StubPlan("met1", 320)
    m3 = StubPlan("met3", P["stub_width"])
    pending = []  # (fet, terminal kind, net, bar rect, dest)

    def straps(f: Fet, ox: int, oy: int):
        g = geoms[f.cell]
        mv = lambda b: (b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy)
        bbox = mv(g.bbox)
        diff = mv(g.diff)
        strips = [mv(s) for s in g.strips]
        face_top = f.kind == "n"
        rail_net_row = ground if f.kind == "n" else f.b
        # gate bar
        pads_f = [mv(p) for p in (g.gate_top if face_top else g.gate_bot)]
        pads_o = [mv(p) for p in (g.gate_bot if face_top else g.gate_top)]
        if len(pads_f) == f.nf:
            gy1, gy2 = pads_f[0][1], pads_f[0][3]
            gbar = Rect("met1", pads_f[0][0], gy1, pads_f[-1][2], gy2, f.g)
            rec.rects.append(gbar)
        else:
            cx1 = (strips[-1][0] + strips[-1][2]) // 2 + 160 + R["met1.space"]
            cx2 = cx1 + 230
            if cx2 > bbox[2] - 100:
                raise TedacError(f"{cell}/{f.name}: no room for the gate side connector")
            if pads_f:
                gy1, gy2 = pads_f[0][1], pads_f[0][3]
            else:  # mirror the far-side pads about the diff centre
                cy = (diff[1] + diff[3])
                gy1, gy2 = cy - pads_o[0][3], cy - pads_o[0][1]
            oy1, oy2 = pads_o[0][1], pads_o[0][3]
            xs_f = [p[0] for p in pads_f] or [cx1]
            gbar = Rect("met1", min(xs_f), gy1, cx2, gy2, f.g)
            rec.rects.append(gbar)
            rec.rects.append(Rect("met1", pads_o[0][0], oy1, cx2, oy2, f.g))
            rec.rects.append(Rect("met1", cx1, min(gy1, oy1), cx2, max(gy2, oy2), f.g))
        pending.append((f, "g", f.g, gbar, "ch", bbox))
        # a lone gate pad of a short-channel device is below met1 minimum area: widen it
        for p in pads_o if len(pads_f) == f.nf else []:
            w, h = p[2] - p[0], p[3] - p[1]
            if w * h < R["met1.area"]:
                grow = snap((R["met1.area"] / h - w) / 2 + 10)
                rec.rects.append(Rect("met1", p[0] - grow, p[1], p[2] + grow, p[3], f.g))
        # source / drain bars
        w_nm = diff[3] - diff[1]
        if w_nm < 1000:
            # narrow one-finger device: the two strips' pads at the diff centre, each met2 bar running
            # outward (source left, drain right) so the bars keep met2 spacing; the stub stays on its bar
            if f.nf != 1:
                raise TedacError(f"{cell}/{f.name}: a device narrower than 1 um must have one finger")
            dest = {t: ("rail" if net == rail_net_row else "ch") for t, net in (("s", f.s), ("d", f.d))}
            cy = snap((diff[1] + diff[3]) / 2)
            for t, s in (("s", strips[0]), ("d", strips[1])):
                net = f.s if t == "s" else f.d
                cx = (s[0] + s[2]) // 2
                rec.rects.append(Rect("met1", cx - 130, cy - 160, cx + 130, cy + 160, net))
                rec.vias.append(ViaRec("met1", "met2", cx - 130, cy - 130, cx + 130, cy + 130))
                bar = (Rect("met2", bbox[0] + 150, cy - 160, cx + 130, cy + 160, net) if t == "s"
                       else Rect("met2", cx - 130, cy - 160, bbox[2] - 150, cy + 160, net))
                rec.rects.append(bar)
                pending.append((f, t, net, bar, dest[t], (bar.x1, bbox[1], bar.x2, bbox[3])))
            ring = mv(g.ring_bot if f.kind == "n" else g.ring_top)
            pending.append((f, "b", f.b, Rect("li", ring[0], ring[1], ring[2], ring[3]), "rail", bbox))
            return
        h = max(320, min(1000, snap((w_nm - 300) / 2)))
        if w_nm < 1100 and w1_bars:   # w ~ 1 um: the bars' via2 pads (0.38 um) can sit 0.27 um apart (met3.2)
            h = 320
        dest = {t: ("rail" if net == rail_net_row else "ch") for t, net in (("s", f.s), ("d", f.d))}
        rail_side_bottom = f.kind == "n"
        first = "s" if (dest["s"] == "rail" or dest["d"] != "rail") else "d"
        for t in ("s", "d"):
            at_rail = (t == first)
            bottom = at_rail == rail_side_bottom
            y1, y2 = (diff[1], diff[1] + h) if bottom else (diff[3] - h, diff[3])
            idx = range(0 if t == "s" else 1, len(strips), 2)
            cxs = []
            for i in idx:
                s = strips[i]
                cx = (s[0] + s[2]) // 2
                cxs.append(cx)
                rec.rects.append(Rect("met1", cx - 160, y1, cx + 160, y2, f.s if t == "s" else f.d))
                rec.vias.append(ViaRec("met1", "met2", cx - 130, y1 + 30, cx + 130, y2 - 30))
            net = f.s if t == "s" else f.d
            xa = bbox[0] + 250 if t == "s" else min(cxs) - 160
            xb = bbox[2] - 250 if t == "d" else max(cxs) + 160
            bar = Rect("met2", min(xa, min(cxs) - 160), y1, max(xb, max(cxs) + 160), y2, net)
            rec.rects.append(bar)
            pending.append((f, t, net, bar, dest[t], bbox))
        # guard-ring tie on the rail side
        ring = mv(g.ring_bot if f.kind == "n" else g.ring_top)
        pending.append((f, "b", f.b, Rect("li", ring[0], ring[1], ring[2], ring[3]), "rail", bbox))

    for f in nmos:
        straps(f, xs[f.name], ys[f.name])

    # channel height depends on the track count, which depends on nets only
    # channel tracks bottom to top: the leaf's `track_order` first (to keep a sensitive net away from
    # switching ones), then the rest by name
    order = {n: i for i, n in enumerate(track_order or [])}
    ch_nets = sorted({net for (_, t, net, _, dest, _) in pending if dest == "ch"} |
                     {net for f in pmos for t, net in (("g", f.g), ("s", f.s), ("d", f.d))
                      if t == "g" or net != f.b} |
                     {net for d in passives for net in _pterms(d) if net != ground},
                     key=lambda n: (order.get(n, len(order)), n))
    # assign tracks after stubs are known; reserve worst case height now
    track_w = {n: max(P["track_width"], wide.get(n, 0)) for n in ch_nets}
    landings = landings or []
    # passive x positions depend on widths only
    xp = passive_x0 if passive_x0 is not None else X0
    pos_x = {}
    for d in passives:
        g = geoms[d.cell]
        pos_x[d.name] = xp - g.bbox[0]
        xp += g.bbox[2] - g.bbox[0] + pgap
    if pack_tracks:
        lanes = _pack_lanes(ch_nets, order, _net_extents(
            pending, pmos, passives, geoms, xs, pos_x, pgap, ground, landings))
    else:
        lanes = [[n] for n in ch_nets]
    lane_w = [max(track_w[n] for n in ln) for ln in lanes]
    ch_y0 = n_top + 1200
    ch_h = sum(w + P["track_pitch"] - P["track_width"] for w in lane_w) + 1200
    y_prow = ch_y0 + ch_h
    for f in pmos:
        ys[f.name] = y_prow - geoms[f.cell].bbox[1]
        straps(f, xs[f.name], ys[f.name])

    # ---- tracks: one per channel net (simple and always legal)
    track_y = {}
    y = ch_y0 + 600
    for ln, lw in zip(lanes, lane_w):
        for n in ln:
            track_y[n] = y + lw // 2
        y += lw + P["track_pitch"] - P["track_width"]

    p_top = max((ys[f.name] + geoms[f.cell].bbox[3] for f in pmos), default=y_prow)
    top_rail_y = p_top + 1500

    # ---- passive row and its ground rail
    y_pass = top_rail_y + rail_h + 1500
    pos = {d.name: (pos_x[d.name], y_pass - geoms[d.cell].bbox[1]) for d in passives}
    pass_top = max((pos[d.name][1] + geoms[d.cell].bbox[3] for d in passives), default=y_pass)
    gnd_top_y = pass_top + 1500
    m4 = StubPlan("met4", P["stub_width"])

    spans: dict[str, list[int]] = {}
    # ---- riser landings: pads and met4 columns reserved before any stub
    band_top = (gnd_top_y + rail_h) if passives else top_rail_y + rail_h
    w = P["stub_width"]
    for net, lx, way in landings:
        if way == "pass":      # a riser of another band pair crosses this band
            m4.block(net, lx - w // 2, 0, lx + w // 2, band_top)
            continue
        if net not in track_y:
            raise TedacError(f"{cell}: riser of net {net} lands on a band without its track")
        yt = track_y[net]
        if not any(u.net == net and u.x == lx for u in m3.used):
            m3.used.append(Stub("met3", lx, yt - 300, yt + 300, net, w))
            rec.via_stack("met2", "met4", lx, yt, net=net)
        ya = 0 if way == "down" else yt - 300
        yb = band_top if way == "up" else yt + 300
        m4.block(net, lx - w // 2, ya, lx + w // 2, yb)
        spans.setdefault(net, []).append(lx)

    # ---- stubs
    for f, t, net, bar, dest, bbox in pending:
        is_n = f.kind == "n"
        ybar = snap((bar.y1 + bar.y2) / 2)
        if dest == "ch":
            yt = track_y[net]
            if t == "g":
                want = (bar.x1 + bar.x2) // 2
                s = m1.take(net, bbox[0] + 100, bbox[2] - 100, ybar, yt, want)
                if not (bar.x1 + 160 <= s.x <= bar.x2 - 160):   # the gate bar follows the stub
                    rec.rects.append(Rect("met1", min(bar.x1, s.x - 160), bar.y1, max(bar.x2, s.x + 160),
                                          bar.y2, net))
                rec.rects.append(Rect("met1", s.x - 160, min(ybar, yt), s.x + 160, max(ybar, yt), net))
                rec.via_stack("met1", "met2", s.x, yt, net=net)
                spans.setdefault(net, []).append(s.x)
                continue
            ystub_end = yt
        else:
            ystub_end = rail_h // 2 if is_n else top_rail_y + rail_h // 2
        n_stubs = max(1, round(bar.w / 5000)) if t != "g" else 1
        seg = bar.w / n_stubs
        for k in range(n_stubs):
            lo = bar.x1 + int(k * seg)
            hi = bar.x1 + int((k + 1) * seg)
            if n_stubs == 1:   # a lone stub may leave the bar; the bar then follows it
                lo, hi = bbox[0], bbox[2]
            s = m3.take(net, lo, hi, ybar, ystub_end, (bar.x1 + bar.x2) // 2 if n_stubs == 1 else (lo + hi) // 2)
            w = P["stub_width"]
            if t != "b" and not (bar.x1 + 190 <= s.x <= bar.x2 - 190):
                rec.rects.append(Rect("met2", min(bar.x1, s.x - 190), bar.y1, max(bar.x2, s.x + 190), bar.y2, net))
            rec.rects.append(Rect("met3", s.x - w // 2, min(ybar, ystub_end), s.x + w // 2,
                                  max(ybar, ystub_end), net))
            if t == "b":
                rec.via_stack("li", "met3", s.x, ybar, net=net)
            else:
                rec.via_stack("met2", "met3", s.x, ybar, net=net)
            if dest == "ch":
                rec.via_stack("met2", "met3", s.x, ystub_end, net=net)
                spans.setdefault(net, []).append(s.x)

    # ---- passive terminals: met4 stubs down into the channel, or up to the ground rail
    def m4_stub(net, x_from, y_from, lo, hi, want):
        up = net == ground
        y_to = gnd_top_y + rail_h // 2 if up else track_y[net]
        w = P["stub_width"]
        jh = max(w, 440) // 2   # a jog covers the terminal's 0.44 um via pad (no 20 nm notch: met4.2)

        def fits(x):
            jog = m4.box_free(net, min(x, x_from) - w // 2, y_from - jh, max(x, x_from) + w // 2,
                              y_from + jh)
            return jog and (up or m3.free(net, x, y_to - 300, y_to + 300))
        s = m4.take(net, lo, hi, y_from, y_to, want, also=fits)
        if not up:
            m3.take(net, s.x - 300, s.x + 300, y_to - 300, y_to + 300, s.x)
            rec.via_stack("met2", "met4", s.x, y_to, net=net)
            spans.setdefault(net, []).append(s.x)
        else:
            rec.via_stack("met3", "met4", s.x, y_to, net=net)
        rec.rects.append(Rect("met4", s.x - w // 2, min(y_from, y_to), s.x + w // 2, max(y_from, y_to), net))
        if s.x != x_from:   # jog at the terminal
            j = (min(s.x, x_from) - w // 2, y_from - jh, max(s.x, x_from) + w // 2, y_from + jh)
            rec.rects.append(Rect("met4", *j, net))
            m4.block(net, *j)

    from tedac.leaves.devices import Mim, Res
    for d in passives:
        g = geoms[d.cell]
        ox, oy = pos[d.name]
        bx1, bx2 = g.bbox[0] + ox, g.bbox[2] + ox
        gap = pgap
        if isinstance(d, Res):
            if d.sub != ground:
                raise TedacError(f"{cell}/{d.name}: resistor body must be {ground}")
            for net, term, is_top in ((d.a, g.term_top, True), (d.b, g.term_bot, False)):
                cx, cy = snap((term[0] + term[2]) / 2) + ox, snap((term[1] + term[3]) / 2) + oy
                rec.via_stack("met1", "met4", cx, cy, net=net)
                up = net == ground
                straight = (up and is_top) or (not up and not is_top)
                # straight out of the head if free, else a jog into a gap beside the resistor
                lo = cx - 300 if not straight else bx1 - gap + 100
                hi = bx2 + gap - 100
                m4_stub(net, cx, cy, lo if straight else bx2 + 100, hi, cx if straight else bx2 + gap // 2)
            ring = (g.ring_top[0] + ox, g.ring_top[1] + oy, g.ring_top[2] + ox, g.ring_top[3] + oy)
            rcy = snap((ring[1] + ring[3]) / 2)
            s = m3.take(ground, ring[0], ring[2], rcy, gnd_top_y + rail_h // 2, snap((ring[0] + ring[2]) / 2))
            rec.via_stack("li", "met3", s.x, rcy, net=ground)
            rec.rects.append(Rect("met3", s.x - 200, rcy, s.x + 200, gnd_top_y + rail_h // 2, ground))
        elif isinstance(d, Mim):
            for net, col in ((d.top, g.top), (d.bot, g.bot)):
                cx = snap((col[0] + col[2]) / 2) + ox
                up = net == ground
                y_from = (col[3] - 300 if up else col[1] + 300) + oy
                try:
                    m4_stub(net, cx, y_from, cx - 300, cx + 300, cx)
                except TedacError:
                    if up:
                        raise
                    # straight down is taken: run the column out below the device, then jog in the
                    # gap under the passive row to a free x (the jog stays clear of the device's plates)
                    w = P["stub_width"]
                    yj = snap(g.bbox[1] + oy - 750)
                    ext = (cx - w // 2, yj - w // 2, cx + w // 2, y_from)
                    rec.rects.append(Rect("met4", *ext, net))
                    m4.block(net, *ext)
                    m4_stub(net, cx, yj, bx1 - gap + 100, bx2 + gap - 100, cx)
        else:
            raise TedacError(f"{cell}/{d.name}: not a passive device")

    # ---- a net that is both a PMOS top-rail net (a body) and a channel track (a passive terminal at
    # VDD, a follower's drain at its own body): one met4 strap from the track up to its rail segment
    for net in sorted({f.b for f in pmos} & set(spans) - {ground}):
        seg = [(xs[f.name] + geoms[f.cell].bbox[0], xs[f.name] + geoms[f.cell].bbox[2]) for f in pmos if f.b == net]
        lo, hi = min(a for a, _ in seg), max(b for _, b in seg)
        yt, yr = track_y[net], top_rail_y + rail_h // 2
        s = m4.take(net, lo, hi, yt, yr, (lo + hi) // 2, also=lambda x: m3.free(net, x, yt - 300, yt + 300))
        m3.take(net, s.x - 300, s.x + 300, yt - 300, yt + 300, s.x)
        rec.via_stack("met2", "met4", s.x, yt, net=net)
        rec.via_stack("met3", "met4", s.x, yr, net=net)
        w = P["stub_width"]
        rec.rects.append(Rect("met4", s.x - w // 2, yt, s.x + w // 2, yr, net))
        spans[net].append(s.x)

    # ---- the ground as a channel track (a PMOS drain or gate at VSS): a met3 stub down to the ground rail
    if ground in spans:
        yt = track_y[ground]
        xs_g = spans[ground]
        s = m3.take(ground, min(xs_g) - 5000, max(xs_g) + 5000, yt, rail_h // 2, min(xs_g))
        rec.via_stack("met2", "met3", s.x, yt, net=ground)
        w = P["stub_width"]
        rec.rects.append(Rect("met3", s.x - w // 2, rail_h // 2, s.x + w // 2, yt, ground))
        spans[ground].append(s.x)

    for net, xs_ in spans.items():
        yt, tw = track_y[net], track_w[net]
        r = Rect("met2", min(xs_) - 400, yt - tw // 2, max(xs_) + 400, yt + tw // 2, net)
        rec.rects.append(r)
        rec.named[f"track:{net}"] = r

    # ---- substrate guard rings (p-tap, li) around the `guard` PMOS devices, tied to the ground rail over
    # the passive row by a met4 stub (the device's own n-tap ring stays its well tie)
    if guard:
        if not passives:
            raise TedacError(f"{cell}: a guard ring is tied through the passive row's ground rail; no passives")
        for d in passives:   # the stub must not land on a passive's own met4
            g = geoms[d.cell]
            ox, oy = pos[d.name]
            m4.block("__" + d.name, g.bbox[0] + ox, g.bbox[1] + oy, g.bbox[2] + ox, g.bbox[3] + oy)
        gw, clr = 500, 600          # ring width; p-tap to n-well clearance
        for name in guard:
            f = by_name[name]
            if f.kind != "p":
                raise TedacError(f"{cell}/{name}: guard rings are drawn around PMOS devices only")
            g = geoms[f.cell]
            nw = g.nwell or g.bbox
            x1, y1 = nw[0] + xs[name] - clr - gw, nw[1] + ys[name] - clr - gw
            x2, y2 = nw[2] + xs[name] + clr + gw, nw[3] + ys[name] + clr + gw
            if y2 > top_rail_y - 100:
                raise TedacError(f"{cell}/{name}: no room for the guard ring under the supply rail")
            segs_ = [(x1, y1, x2, y1 + gw), (x1, y2 - gw, x2, y2), (x1, y1, x1 + gw, y2), (x2 - gw, y1, x2, y2)]
            for a, b, c, e in segs_:
                rec.rects.append(Rect("psd", a, b, c, e, ground))
                rec.rects.append(Rect("li", a, b, c, e, ground))
                m = (gw - 170) // 2
                rec.rects.append(Rect("psc", a + m, b + m, c - m, e - m, ground))
            yr = y2 - gw // 2
            s = m4.take(ground, x1 + 1000, x2 - 1000, yr, gnd_top_y + rail_h // 2, (x1 + x2) // 2,
                        also=lambda x: m3.free(ground, x, yr - 400, yr + 400))
            m3.take(ground, s.x - 400, s.x + 400, yr - 400, yr + 400, s.x)
            rec.via_stack("li", "met4", s.x, yr, net=ground)
            rec.via_stack("met3", "met4", s.x, gnd_top_y + rail_h // 2, net=ground)
            w = P["stub_width"]
            rec.rects.append(Rect("met4", s.x - w // 2, yr, s.x + w // 2, gnd_top_y + rail_h // 2, ground))
            rec.named[f"guard:{name}"] = Rect("psd", x1, y1, x2, y2, ground)

    # ---- rails
    x_max = max(r.x2 for r in rec.rects) + 1000
    x_min = 0
    rec.rects.append(Rect("met3", x_min, 0, x_max, rail_h, ground))
    segs: list[list] = []
    for f in sorted(pmos, key=lambda f: xs[f.name]):
        g = geoms[f.cell]
        x1, x2 = xs[f.name] + g.bbox[0], xs[f.name] + g.bbox[2]
        if segs and segs[-1][0] == f.b:
            segs[-1][2] = x2
        else:
            segs.append([f.b, x1, x2])
    rails = {ground: Rect("met3", x_min, 0, x_max, rail_h, ground)}
    if passives:   # the ground rail over the passive row, joined to the bottom one at the left edge
        rec.rects.append(Rect("met3", x_min, gnd_top_y, x_max, gnd_top_y + rail_h, ground))
        rec.rects.append(Rect("met3", x_min, 0, x_min + 1500, gnd_top_y + rail_h, ground))
    for net, x1, x2 in segs:
        r = Rect("met3", x1 - 500, top_rail_y, x2 + 500, top_rail_y + rail_h, net)
        if net in rails:
            raise TedacError(f"{cell}: supply {net} appears in two separate top-rail segments; "
                             "order the columns so its PMOS devices are adjacent")
        rails[net] = r
        rec.rects.append(r)

    # ---- instances
    for f in fets:
        rec.instances.append(Instance(f.name, f.cell, xs[f.name], ys[f.name]))
    for d in passives:
        rec.instances.append(Instance(d.name, d.cell, *pos[d.name]))

    # ---- pins
    for i, pin in enumerate(pins, 1):
        if pin in rails:
            r = rails[pin]
            rec.labels.append(Label(pin, Rect("met3", r.x1 + 200, r.y1 + 200, r.x1 + 1200, r.y2 - 200, pin), i))
        elif pin in spans:
            yt, tw = track_y[pin], track_w[pin]
            x0 = min(spans[pin]) - 400
            rec.labels.append(Label(pin, Rect("met2", x0, yt - tw // 2, x0 + 400, yt + tw // 2, pin), i))
        elif pin in (spare_pins or ()):
            # a pin the block's schematic declares but no device uses: a lone met3 pad on the
            # top-rail level (opt-in; the leaf's LVS reference has the same unconnected pin)
            r = Rect("met3", 2000 * i, top_rail_y, 2000 * i + 1200, top_rail_y + rail_h, pin)
            rec.rects.append(r)
            rec.labels.append(Label(pin, Rect("met3", r.x1 + 200, r.y1 + 200, r.x2 - 200, r.y2 - 200, pin), i))
        else:
            raise TedacError(f"{cell}: pin {pin} is not connected to any device")
    return rec


def _ymap(r, f):
    """A shape with its y range mapped through f (an increasing or a decreasing map)."""
    a, b = f(r.y1), f(r.y2)
    if isinstance(r, ViaRec):
        return ViaRec(r.lower, r.upper, r.x1, min(a, b), r.x2, max(a, b), r.net)
    return Rect(r.layer, r.x1, min(a, b), r.x2, max(a, b), r.net)


def place_bands(cell: str, pins: list[str], fets: list[Fet], geoms: dict,
                bands: list[list[tuple[str | None, str | None]]], ground: str,
                passives: list | None = None, spare_pins: list[str] | None = None,
                min_x: dict[str, int] | None = None, **kw) -> Records:
    """A leaf folded into stacked bands, bottom first: each band is a place_rows block (NMOS row,
    channel with packed tracks, PMOS row, its rails) with its own columns; the passive row sits on
    the last band.  Every other band from the top one down is drawn upside down (MX), so a mirrored
    band and the band above it stand back to back on one shared ground rail; all ground rails are
    also joined by a met3 strap at the left edge (x < 1.5 um, kept free by every band).  A channel net of several bands is joined band to
    band by met4 risers (0.4 um) landing on its tracks through met2-met4 via stacks; each band keeps
    the riser's met4 column free and reserves its landing pad before routing its own stubs.  A PMOS
    supply rail (a PMOS body) must stay inside one band.  `min_x` as in place_rows (any band)."""
    by_name = {f.name: f for f in fets}
    nb = len(bands)
    band_fets = [[by_name[n] for c in cols for n in c if n] for cols in bands]
    placed = [f.name for fs in band_fets for f in fs]
    if sorted(placed) != sorted(by_name):
        raise TedacError(f"{cell}: the bands must place every device exactly once")
    bodies = [{f.b for f in fs if f.kind == "p"} for fs in band_fets]
    for i in range(nb):
        for j in range(i + 1, nb):
            if bodies[i] & bodies[j]:
                raise TedacError(f"{cell}: PMOS supply {sorted(bodies[i] & bodies[j])[0]} in bands {i} and {j}; "
                                 "keep a supply's PMOS devices in one band")
    nets = [{n for f in fs for n in (f.d, f.g, f.s, f.b)} for fs in band_fets]
    if passives:
        nets[-1] |= {n for d in passives for n in _pterms(d)}
    extra = set(spare_pins or ())

    # every other band from the top one down is drawn upside down, so two bands share one ground
    # rail: (mirrored, normal) pairs back to back on their rail, channels facing channels between pairs
    mirrored = [(nb - 1 - i) % 2 == 1 for i in range(nb)]
    flip = {"up": "down", "down": "up", "pass": "pass"}

    def band(i: int, landings) -> Records:
        bp = [p for p in pins if p in nets[i] or p == ground or (i == nb - 1 and p in extra)]
        if mirrored[i]:
            landings = [(n, x, flip[w]) for n, x, w in landings]
        return place_rows(f"{cell}_b{i}", bp, band_fets[i], geoms, bands[i], ground=ground,
                          passives=passives if i == nb - 1 else None, pack_tracks=True,
                          landings=landings, spare_pins=[p for p in bp if p in extra] or None,
                          min_x=min_x, **kw)

    # the passive row starts where the devices do, or slides right (5 um steps) until its stubs
    # find room among the last band's
    px0 = None
    try:
        band(nb - 1, [])
    except TedacError as e:
        if not passives:
            raise
        for x in range(X0 + 5000, X0 + 400000, 5000):
            kw["passive_x0"] = x
            try:
                band(nb - 1, [])
                px0 = x
                break
            except TedacError:
                continue
        if px0 is None:
            raise e
    first = [band(i, []) for i in range(nb)]
    tracks = [{k[6:]: r for k, r in b.named.items() if k.startswith("track:")} for b in first]
    for i in range(nb):
        for net in nets[i] - set(tracks[i]) - {ground}:
            if any(net in nets[j] for j in range(nb) if j != i) and net in bodies[i]:
                raise TedacError(f"{cell}: supply {net} is a rail in band {i} and needed in another band")
    # band to band risers: consecutive bands that hold a track of the net
    risers = []   # (net, band a, band b)
    for net in sorted({n for t in tracks for n in t} - {ground}):
        at = [i for i in range(nb) if net in tracks[i]]
        risers += [(net, a, b) for a, b in zip(at, at[1:])]
    land: list[list[tuple[str, int, str]]] = [[] for _ in range(nb)]
    pitch = P["riser_pitch"]
    chosen: list[tuple[int, int, int, str]] = []   # (x, band a, band b, net)
    recs = list(first)
    for net, a, b in risers:
        ra, rb = tracks[a][net], tracks[b][net]
        lo, hi = max(ra.x1, rb.x1) + 600, min(ra.x2, rb.x2) - 600
        if lo <= hi:
            mid = snap((lo + hi) / 2)
            cands = sorted(range(snap(lo), hi + 1, 50), key=lambda x: abs(x - mid))
        else:   # no common x: near the middle of the gap between the two tracks (both reach it)
            gap_l, gap_r = (ra, rb) if ra.x2 < rb.x1 else (rb, ra)
            x0 = snap((gap_l.x2 + gap_r.x1) / 2)
            cands = sorted(range(gap_l.x2 - 600 - 20000, gap_r.x1 + 600 + 20001, 50), key=lambda x: abs(x - x0))
        cands = [x for x in cands if x > X0 and all(
                 c[1] > b or c[2] < a or abs(x - c[0]) >= pitch or (c[3] == net and x == c[0])
                 for c in chosen)][:60]
        for x in cands:
            trial = [list(l) for l in land]
            trial[a].append((net, x, "up"))
            trial[b].append((net, x, "down"))
            for k in range(a + 1, b):
                trial[k].append((net, x, "pass"))
            try:
                new = {k: band(k, trial[k]) for k in range(a, b + 1)}
            except TedacError:
                continue
            land = trial
            for k, r in new.items():
                recs[k] = r
            chosen.append((x, a, b, net))
            break
        else:
            raise TedacError(f"{cell}: no free met4 riser position for net {net} between bands {a} and {b}")

    # stack: y maps of each band (local -> global)
    out = Records(cell, list(pins))
    rail_h = P["rail_height"]
    maps, top = [], None
    for i, r in enumerate(recs):
        h = r.bbox()[3]
        if r.bbox()[1] != 0:
            raise TedacError(f"{cell}: band {i} reaches below its ground rail")
        if top is None:
            base = 0
        elif mirrored[i - 1] and not mirrored[i]:
            base = top - rail_h          # on the band below's ground rail
        else:
            base = top + P["band_gap"]
        maps.append((lambda y, b=base, h=h: b + h - y) if mirrored[i] else (lambda y, b=base: b + y))
        top = base + h
    for i, r in enumerate(recs):
        f = maps[i]
        for inst in r.instances:
            if inst.orient != "R0":
                raise TedacError(f"{cell}: band instance {inst.name} is not R0")
            out.instances.append(Instance(inst.name, inst.cell, inst.x, f(inst.y),
                                          "MX" if mirrored[i] else "R0", inst.pins))
        out.rects += [_ymap(x, f) for x in r.rects]
        out.vias += [_ymap(v, f) for v in r.vias]
        for k, x in r.named.items():
            out.named[f"band{i}:{k}"] = _ymap(x, f)
    tr = [{k[6:]: r for k, r in rr.named.items() if k.startswith("track:")} for rr in recs]
    w = P["stub_width"]
    for x, a, b, net in chosen:
        ya = maps[a]((tr[a][net].y1 + tr[a][net].y2) // 2)
        yb = maps[b]((tr[b][net].y1 + tr[b][net].y2) // 2)
        out.rects.append(Rect("met4", x - w // 2, min(ya, yb), x + w // 2, max(ya, yb), net))
    if nb > 1:   # the ground rails of all bands, joined at the left edge
        ys = [maps[i](y) for i in range(nb) for y in (0, rail_h)]
        out.rects.append(Rect("met3", 0, min(ys), 1500, max(ys), ground))
    # pins: the first band that labels one
    seen = {}
    for i, r in enumerate(recs):
        for lb in r.labels:
            if lb.net not in seen:
                seen[lb.net] = Label(lb.net, _ymap(lb.rect, maps[i]), pins.index(lb.net) + 1)
    missing = [p for p in pins if p not in seen]
    if missing:
        raise TedacError(f"{cell}: pins not connected in any band: {', '.join(missing)}")
    out.labels = [seen[p] for p in pins]
    return out
