"""The channel assembler (`tedac channel`): one TEDAC channel from its signed-off leaves.

Floorplan (one row of leaves above a routing channel, all bottoms on y = 0):

    csp | biasgen | accouple | buffer | delay | shaper | comparator | thrdac | tot_fsm | deadtime | trim_sr || ls_1v8_3v3
    ----------------------------------------------------------------------------------------------------------------
    VSS bus (met3)                                                                                    |
    VDD bus (met3)                                                                                    |  VDDIO bus
    signal trunks (met3, one track per net or shared by nets whose spans do not overlap)

The analog chain runs left to right in signal order from the csp input (IN at the left edge); the
standard-cell blocks, the dead-time one-shot and the 1.8 -> 3.3 V level shifter sit at the far
(right) end, the level shifter last behind a wider gap with its own VDDIO bus (the 3.3 V domain).
The standard-cell blocks are mirrored (MX) so their pin stubs face the channel.

Routing: every leaf pin leaves its leaf on a vertical met4 *drop* from a via stack on the pin's own
shape (met2 track or met3 rail) straight down into the channel.  The drop's column is searched on the
leaf's own geometry (klayout.db regions of the leaf GDS): the via pads keep met2/met3 spacing to the
leaf's other shapes and `capm_keep` to its MIM, and the met4 column below the via keeps met4 spacing to
every met4 / capm shape of the leaf.  Drops end on a horizontal met3 *trunk* of their net (via3);
supply pins drop onto the met3 VDD / VSS / VDDIO buses with wide drops.  Channel pins are labelled on
met3 at the trunk ends (left edge: the csp-side inputs and the supplies; right edge: the rest).

Everything geometric lives in the placement Records (instances, rects, vias, labels); the tiler writes
the GDS and the netlister the hierarchical SPICE (instances of the leaves' subcircuits) from them.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from tedac.compiler.records import Instance, Label, Rect, Records, ViaRec, centred, snap
from tedac.errors import TedacError
from tedac.tech import sky130 as T

DELAY_BITS = 5
THR_BITS = 6
CELL = "channel"
DIGITAL = ("tot_fsm", "trim_sr")
LS = "ls_1v8_3v3"

# the floorplan, left to right: (instance, cell, orientation)
FLOORPLAN = [
    ("Xcsp", "csp", "R0"),
    ("Xbg", "biasgen", "R0"),
    ("Xac", "accouple", "R0"),
    ("Xbb", "buffer", "R0"),
    ("Xdl", "delay", "R0"),
    ("Xsh", "shaper", "R0"),
    ("Xcmp", "comparator", "R0"),
    ("Xdac", "thrdac", "R0"),
    ("Xfsm", "tot_fsm", "MX"),
    ("Xdt", "deadtime", "R0"),
    ("Xsr", "trim_sr", "MX"),
    ("Xls", LS, "R0"),
]

SUPPLIES = ("VDD", "VSS", "VDDIO")


def connections(delay_bits: int = DELAY_BITS, thr_bits: int = THR_BITS) -> dict[str, dict[str, str]]:
    """instance -> {leaf pin: channel net}.  The configuration word is rtl/trim_sr.v's
    (specs/plan.yaml word): dly_code cfg[4:0], thr_code cfg[10:5], thr_trim cfg[15:11], ch_en cfg[16],
    tp_en cfg[17]; ch_en enables the whole channel (csp, biasgen, accouple clamp, tot_fsm)."""
    if (delay_bits, thr_bits) != (DELAY_BITS, THR_BITS):
        raise TedacError(f"only --delay-bits {DELAY_BITS} --thr-bits {THR_BITS} are built")
    sr = {"rst_n": "RST_N", "sclk": "SCLK", "sdi": "SDI", "sld": "SLD", "sdo": "SDO", "VPWR": "VDD", "VGND": "VSS"}
    for k in range(5):
        sr[f"cfg_{k}"] = f"D{k}"
    for k in range(6):
        sr[f"cfg_{5 + k}"] = f"T{k}"
    for k in range(5):
        sr[f"cfg_{11 + k}"] = f"R{k}"
    sr["cfg_16"] = "ch_en"
    sr["cfg_17"] = "TP_EN"
    pw = {"VDD": "VDD", "VSS": "VSS"}
    return {
        "Xcsp": {"IN": "IN", "OUT": "cspo", "TP": "TP", "EN": "ch_en", "IBIAS": "IBIAS", **pw},
        "Xbg": {"IBSP": "IBSP", "EN": "ch_en", "IBB": "ib_bb", "IBS": "ib_sh", "IBC": "ib_cmp", "IBD": "ib_dac", **pw},
        "Xac": {"CSP": "cspo", "A": "a", "EN": "ch_en", **pw},
        "Xbb": {"IN": "a", "OUT": "v", "REF": "vbl", "IB": "ib_bb", **pw},
        "Xdl": {"IN": "v", "OUT": "d", "VBL": "vbl", **{f"D{k}": f"D{k}" for k in range(5)}, **pw},
        "Xsh": {"INP": "v", "INN": "d", "OUTP": "SHP", "OUTN": "SHN", "IB": "ib_sh", **pw},
        "Xcmp": {"INP": "SHP", "INN": "SHN", "THP": "thp", "THN": "thn", "OUT": "cmp_tot", "IB": "ib_cmp", **pw},
        "Xdac": {"THP": "thp", "THN": "thn", **{f"T{k}": f"T{k}" for k in range(6)},
                 **{f"R{k}": f"R{k}" for k in range(5)}, "HYS": "cmp_tot", "IB": "ib_dac", **pw},
        "Xfsm": {"tot_in": "cmp_tot", "en": "ch_en", "dead_done": "dead_done", "tot_out": "tot_out",
                 "blocked": "blocked", "VPWR": "VDD", "VGND": "VSS"},
        "Xdt": {"START": "blocked", "DONE": "dead_done", **pw},
        "Xsr": sr,
        "Xls": {"A": "tot_out", "Y": "TOT", "VDD": "VDD", "VDDIO": "VDDIO", "VSS": "VSS"},
    }


# channel pins, in port order; LEFT ones are labelled at the left end of their trunk
PINS = ["IN", "TP", "IBIAS", "IBSP", "SHP", "SHN", "TOT", "RST_N", "SCLK", "SDI", "SLD", "SDO", "TP_EN",
        "VDD", "VSS", "VDDIO"]
LEFT = {"IN", "TP", "IBIAS", "IBSP", "VDD", "VSS"}


# ------------------------------------------------------------------ leaf geometry
@dataclass
class LeafGeom:
    """The parts of a leaf's GDS the router needs, in the leaf's own coordinates."""
    cell: str
    bbox: tuple[int, int, int, int]
    labels: dict           # pin -> (layer name, x, y)
    regions: dict          # layer name -> klayout.db.Region (merged, whole hierarchy)

    @classmethod
    def from_gds(cls, gds: Path, cell: str) -> "LeafGeom":
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(cell)
        if top is None:
            raise TedacError(f"{gds}: no cell {cell}")
        regions, labels = {}, {}
        keys = {n: T.LAYERS[n].gds for n in ("met2", "met3", "met4", "capm")}
        keys.update({"via2": T.CUTS[("met2", "met3")].gds, "via3": T.CUTS[("met3", "met4")].gds})
        for name, key in keys.items():
            li = ly.find_layer(*key)
            regions[name] = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
            if name in ("met2", "met3", "met4"):
                lk = ly.find_layer(*T.LAYERS[name].label)
                if lk is not None:
                    for s in top.shapes(lk).each():
                        if s.is_text():
                            labels[s.text.string] = (name, s.text.x, s.text.y)
        # the leaf outline: every drawn layer of the whole hierarchy (ghost kit cells have no shapes here,
        # so for standard-cell blocks add the rows' extent from the met1 rails of the routed top)
        b = top.bbox()
        return cls(cell, (b.left, b.bottom, b.right, b.top), labels, regions)

    def transformed(self, trans) -> "LeafGeom":
        regions = {k: r.transformed(trans) for k, r in self.regions.items()}
        labels = {}
        import klayout.db as db
        for p, (layer, x, y) in self.labels.items():
            q = trans * db.Point(x, y)
            labels[p] = (layer, q.x, q.y)
        import klayout.db as db
        b = trans * db.Box(*self.bbox)
        return LeafGeom(self.cell, (b.left, b.bottom, b.right, b.top), labels, regions)


def _trans(orient: str, x: int, y: int):
    import klayout.db as db
    from tedac.compiler.tiler import ORIENT
    rot, mirror = ORIENT[orient]
    return db.Trans(rot, mirror, x, y)


# ------------------------------------------------------------------ the design
@dataclass
class Drop:
    net: str
    inst: str
    pin: str
    x: int
    y: int          # via centre (top of the drop)
    w: int


@dataclass
class ChannelDesign:
    rec: Records
    place: dict                      # instance -> (cell, x, y, orient, bbox in channel coords)
    drops: list[Drop] = field(default_factory=list)
    tracks: dict = field(default_factory=dict)    # net -> y of its trunk / bus
    notes: list[str] = field(default_factory=list)
    conns: dict = field(default_factory=dict)

    @property
    def size_um(self) -> tuple[float, float]:
        x1, y1, x2, y2 = self.outline
        return (x2 - x1) / 1000, (y2 - y1) / 1000

    outline: tuple = (0, 0, 0, 0)


def _extend_up(region, top: int):
    import klayout.db as db
    out = db.Region()
    for p in region.each():
        b = p.bbox()
        out.insert(db.Box(b.left, b.bottom, b.right, max(top, b.top)))
    return out.merged()


def _lowest_point(region, step: int):
    """The lowest (then leftmost) point inside `region` on the grid: the middle of the lowest edge of
    each polygon (manhattan regions: a horizontal edge), nudged one grid step inside."""
    import klayout.db as db
    g = T.RULES["grid"]
    best = None
    for p in region.each():
        yb = p.bbox().bottom
        for e in p.each_edge():
            if e.p1.y == yb and e.p2.y == yb:
                x = snap((e.p1.x + e.p2.x) // 2)
                y = -(-yb // g) * g + g
                if p.inside(db.Point(x, y)) and (best is None or (y, x) < (best[1], best[0])):
                    best = (x, y)
    return best


class Router:
    """Escape columns of the leaf pins, then channel trunks."""

    def __init__(self, rec: Records):
        self.rec = rec
        self.C = T.CHANNEL
        import klayout.db as db
        self.own = {"met2": db.Region(), "met3": db.Region(), "met4": db.Region()}
        self.ext3 = db.Region()    # met3 pads of the stacks below the leaf   # our own drops and pads so far (per leaf)

    def escape(self, g: LeafGeom, inst: str, pin: str, net: str, w: int) -> Drop:
        """The drop of one pin; columns near the pin's label first (20 um, 100 um, the whole leaf)."""
        err = None
        for reach in (20000, 100000, None):
            try:
                return self._escape(g, inst, pin, net, w, reach)
            except TedacError as e:
                err = e
        raise err

    def _escape(self, g: LeafGeom, inst: str, pin: str, net: str, w: int, reach: int | None) -> Drop:
        """Attach a met4 drop to the pin's net and run it straight down out of the leaf, clear of the
        leaf's other shapes.  The pin's net inside the leaf is its labelled shape plus what the leaf's
        own via2/via3 cuts join to it on met3/met4.  Options (the lowest attach point wins):
          ext:  (met2 pins) a met2 extension straight down out of the leaf, the via stack below its edge;
          met2: via2 + via3 on the pin's met2;  met3: a via3 on one of the net's met3 shapes;
          met4: the drop starts inside one of the net's met4 shapes;
          jog:  (met2 pins, last resort) a met2 jog sideways along the pin's row to a clear spot.
        Our pads keep spacing to every leaf shape they do not sit on (same net or not: the DRC does not
        know nets across the hierarchy), our cuts keep clear of the leaf's cuts of the same kind, and a
        pad sits on the centre line of the shape it lands on."""
        import klayout.db as db
        C, R = self.C, T.RULES
        if pin not in g.labels:
            raise TedacError(f"{g.cell}: no label for pin {pin} in its GDS")
        layer, lx, ly = g.labels[pin]
        here = db.Region(db.Box(lx - 5, ly - 5, lx + 5, ly + 5))
        P = g.regions[layer].interacting(here)
        if P.is_empty():
            raise TedacError(f"{g.cell}: pin {pin}'s label is on no {layer} shape")
        own3 = P if layer == "met3" else g.regions["met3"].interacting(g.regions["via2"].interacting(P))
        own4 = g.regions["met4"].interacting(g.regions["via3"].interacting(own3))
        allm = {k: g.regions[k] + self.own[k] for k in ("met2", "met3", "met4")}
        v23, v34 = T.VIAS[("met2", "met3")], T.VIAS[("met3", "met4")]
        c23, c34 = T.CUTS[("met2", "met3")], T.CUTS[("met3", "met4")]
        pad2 = v23.pad_lower
        pad3 = max(v23.pad_upper, v34.pad_lower)
        while pad3 * pad3 < R["met3.area"]:          # the intermediate met3 pad of a met2 -> met4 stack
            pad3 += 10
        half4 = max(v34.pad_upper, w) // 2
        w2 = 2 * R["met2.width"]
        top = g.bbox[3] + 10 ** 6
        capm = g.regions["capm"]
        # cuts: our contact area (cut + border) to the leaf's cuts of the same kind, cut spacing apart
        cut2 = g.regions["via2"].sized(c23.space + c23.border + v23.size // 2)
        cut3 = g.regions["via3"].sized(c34.space + c34.border + v34.size // 2)

        def col4(exempt=None):
            m4 = allm["met4"] - exempt if exempt is not None else allm["met4"]
            return _extend_up(m4.sized(R["met4.space"] + half4), top) + \
                _extend_up(capm.sized(R["met4.space"] + half4), top)

        def pad3_block(exempt=None):
            m3 = allm["met3"] - exempt if exempt is not None else allm["met3"]
            return m3.sized(R["met3.space"] + pad3 // 2) + capm.sized(C["capm_keep"] + pad3 // 2) + cut3

        inside = db.Region(db.Box(g.bbox[0] + half4 + R["met4.space"], g.bbox[1] - 10 ** 6,
                                  g.bbox[2] - half4 - R["met4.space"], g.bbox[3] + 10 ** 6))
        if reach is not None:
            inside &= db.Region(db.Box(lx - reach, g.bbox[1] - 10 ** 6, lx + reach, g.bbox[3] + 10 ** 6))
        y_out = g.bbox[1] - C["channel_gap"] // 2
        options = []
        if layer == "met2":
            # ext: the met2 column keeps met2 spacing below the pin; the stack below the leaf keeps clear
            # of the stacks and drops already placed there
            col2 = _extend_up((g.regions["met2"] - P).sized(R["met2.space"] + w2 // 2), top) + \
                _extend_up(self.own["met2"].sized(R["met2.space"] + pad2 // 2), top)
            block = col2 + _extend_up(self.own["met4"].sized(R["met4.space"] + half4), top) + \
                _extend_up(self.ext3.sized(R["met3.space"] + pad3 // 2), top)
            core = P.sized(-(w2 // 2 - 10), 0)
            pt = _lowest_point(((core & inside) - block).merged(), C["step"])
            if pt is not None:
                options.append((y_out, 0, "ext", pt))
            cand = (P.sized(-(v23.size // 2 + 40)) & inside) - (allm["met2"] - P).sized(R["met2.space"] + pad2 // 2) \
                - pad3_block() - col4() - cut2
            pt = _lowest_point(cand.merged(), C["step"])
            if pt is not None:
                options.append((pt[1], 1, "met2", pt))
        for Q in own3.each():
            Qr = db.Region(Q)
            # the pad inside the shape if it fits, else on its centre line
            pt = None
            for core in (Qr.sized(-(v34.pad_lower // 2)), Qr.sized(-(v34.size // 2 + 30))):
                pt = _lowest_point(((core & inside) - pad3_block(Qr) - col4()).merged(), C["step"])
                if pt is not None:
                    break
            if pt is not None:
                options.append((pt[1], 2, "met3", pt))
        for Q in own4.each():
            Qr = db.Region(Q)
            cand = (Qr.sized(-(w // 2 - 10), 0) & inside) - col4(Qr)
            pt = _lowest_point(cand.merged(), C["step"])
            if pt is not None:
                options.append((pt[1], 3, "met4", pt))
        if layer == "met2" and not options:
            b = P.bbox()
            yc = snap((b.bottom + b.top) // 2)
            band = db.Region(db.Box(g.bbox[0], yc - w2 // 2, g.bbox[2], yc + w2 // 2))
            free = (band - (allm["met2"] - P).sized(R["met2.space"] + w2 // 2)).merged().interacting(P)
            line = db.Region(db.Box(g.bbox[0], yc - 5, g.bbox[2], yc + 5))
            cand = (free & line & inside) - (allm["met2"] - P).sized(R["met2.space"] + pad2 // 2) - pad3_block() \
                - col4() - cut2
            xs = []
            for poly in cand.merged().each():
                pb = poly.bbox()
                xs += [pb.left + 5, pb.right - 5]
            if xs:
                xj = snap(min(xs, key=lambda v: abs(v - (b.left + b.right) // 2)))
                options.append((yc, 4, "jog", (xj, yc)))
        if not options:
            raise TedacError(f"{g.cell}: pin {pin} ({net}) has no clear met4 escape column down to the channel")
        _, _, how, (x, y) = min(options)
        x, y = snap(x), snap(y)
        bottom = g.bbox[1] - 10 ** 6
        if how == "ext":
            self.rec.rects.append(Rect("met2", x - w2 // 2, y_out, x + w2 // 2, y, net))
            self.own["met2"].insert(db.Box(x - w2 // 2, bottom, x + w2 // 2, y))
            y = y_out
            self.rec.via_stack("met2", "met4", x, y, net=net)
            self.ext3.insert(db.Box(x - pad3 // 2, y - pad3 // 2, x + pad3 // 2, y + pad3 // 2))
        elif how == "jog":
            b = P.bbox()
            xa, xb = min(x, b.left + w2), max(x, b.right - w2)
            self.rec.rects.append(Rect("met2", xa - w2 // 2, y - w2 // 2, xb + w2 // 2, y + w2 // 2, net))
            self.own["met2"].insert(db.Box(xa - w2 // 2, y - w2 // 2, xb + w2 // 2, y + w2 // 2))
            self.rec.via_stack("met2", "met4", x, y, net=net)
        elif how in ("met2", "met3"):
            self.rec.via_stack(how, "met4", x, y, net=net)
        d = Drop(net, inst, pin, x, y + (0 if how == "met4" else half4), w)
        # the stack and the column are obstacles for the next pins of this leaf
        if how != "met4":
            self.own["met3"].insert(db.Box(x - pad3 // 2, y - pad3 // 2, x + pad3 // 2, y + pad3 // 2))
            self.own["met2"].insert(db.Box(x - pad2 // 2, y - pad2 // 2, x + pad2 // 2, y + pad2 // 2))
        self.own["met4"].insert(db.Box(x - w // 2, bottom, x + w // 2, d.y))
        self.own["met4"].insert(db.Box(x - half4, y - half4, x + half4, y + half4) if how != "met4"
                                else db.Box(x - w // 2, bottom, x + w // 2, y))
        return d


def _escape_leaf(rec: Records, g: LeafGeom, inst: str, conns: dict[str, str]) -> list[Drop]:
    """The drops of one leaf.  Signals first, supplies last; a pin that finds no column moves to the
    front and the leaf is routed again (each try starts from the records as they were)."""
    C = T.CHANNEL
    order = sorted(conns.items(), key=lambda kv: kv[1] in SUPPLIES)
    saved = (len(rec.rects), len(rec.vias))
    err = None
    for _ in range(len(order)):
        del rec.rects[saved[0]:], rec.vias[saved[1]:]
        r, out = Router(rec), []
        try:
            for pin, net in order:
                if net in SUPPLIES:
                    for k in range(C["pwr_drops"]):     # the first is needed, more are welcome
                        try:
                            out.append(r.escape(g, inst, pin, net, C["pwr_drop_w"]))
                        except TedacError:
                            try:
                                out.append(r.escape(g, inst, pin, net, C["drop_w"]))
                            except TedacError:
                                if k == 0:
                                    raise
                else:
                    out.append(r.escape(g, inst, pin, net, C["drop_w"]))
            return out
        except TedacError as e:
            err = e
            bad = next(kv for kv in order if f"pin {kv[0]} " in str(e))
            if order[0] == bad:
                break
            order.remove(bad)
            order.insert(0, bad)
    raise err


def compile_channel(geoms: dict[str, LeafGeom], delay_bits: int = DELAY_BITS, thr_bits: int = THR_BITS,
                    cell_pins: dict[str, list[str]] | None = None) -> ChannelDesign:
    """Placement and routing of the channel; `geoms` maps a cell name to its LeafGeom (leaf coordinates)."""
    import klayout.db as db
    C = T.CHANNEL
    conns = connections(delay_bits, thr_bits)
    rec = Records(CELL, list(PINS))
    d = ChannelDesign(rec, {}, conns=conns)

    # -- placement: one row, bottoms on y = 0
    x = 0
    placed: dict[str, LeafGeom] = {}
    for inst, cell, orient in FLOORPLAN:
        if cell not in geoms:
            raise TedacError(f"channel: no geometry for leaf {cell}")
        g0 = geoms[cell].transformed(_trans(orient, 0, 0))
        if cell == LS:
            x += C["hv_gap"] - C["leaf_gap"]
        dx, dy = snap(x - g0.bbox[0]), snap(-g0.bbox[1])
        g = geoms[cell].transformed(_trans(orient, dx, dy))
        rec.instances.append(Instance(inst, cell, dx, dy, orient, pins=conns[inst]))
        placed[inst] = g
        d.place[inst] = (cell, dx, dy, orient, g.bbox)
        x = g.bbox[2] + C["leaf_gap"]
        if cell_pins is not None:
            missing = set(cell_pins[cell]) - set(conns[inst])
            extra = set(conns[inst]) - set(cell_pins[cell])
            if missing or extra:
                raise TedacError(f"channel: {inst} ({cell}) pins {sorted(cell_pins[cell])}: connections miss "
                                 f"{sorted(missing)}, name unknown {sorted(extra)}")
    x_right = x - C["leaf_gap"]
    row_top = max(g.bbox[3] for g in placed.values())

    # -- escapes
    drops: list[Drop] = []
    for inst, cell, orient in FLOORPLAN:
        drops += _escape_leaf(rec, placed[inst], inst, conns[inst])
    d.drops = drops

    # -- channel: buses, then trunks (left-edge packing)
    x_left = -C["edge"]
    x_end = x_right + C["edge"]
    y = -C["channel_gap"]
    ls_x1 = d.place["Xls"][4][0]
    bus_span = {"VSS": (x_left, x_end), "VDD": (x_left, x_end), "VDDIO": (ls_x1 - C["edge"], x_end)}
    for net in ("VSS", "VDD", "VDDIO"):
        yc = y - C["bus_w"] // 2
        x1, x2 = bus_span[net]
        rec.rects.append(Rect("met3", x1, yc - C["bus_w"] // 2, x2, yc + C["bus_w"] // 2, net))
        d.tracks[net] = yc
        y = yc - C["bus_w"] // 2 - C["bus_gap"]
    nets: dict[str, list[int]] = {}
    for dr in drops:
        if dr.net not in SUPPLIES:
            nets.setdefault(dr.net, []).append(dr.x)
    spans = {}
    for net, xs in nets.items():
        a, b = min(xs), max(xs)
        if net in PINS:
            a, b = (x_left, b) if net in LEFT else (a, x_end)
        spans[net] = (a, b)
    for p in PINS:
        if p not in SUPPLIES and p not in spans:
            raise TedacError(f"channel: pin {p} reaches no leaf")
    tracks_end: list[int] = []     # right end of the last span per track
    track_of = {}
    gap = T.VIAS[("met3", "met4")].pad_lower + T.RULES["met3.space"]
    for net, (a, b) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[0])):
        for i, e in enumerate(tracks_end):
            if a > e + gap:
                track_of[net] = i
                tracks_end[i] = b
                break
        else:
            track_of[net] = len(tracks_end)
            tracks_end.append(b)
    y0 = y - C["trunk_pitch"] // 2
    pad = T.VIAS[("met3", "met4")].pad_lower
    for net, (a, b) in spans.items():
        yt = y0 - track_of[net] * C["trunk_pitch"]
        d.tracks[net] = yt
        xa, xb = a - (pad // 2 if a != x_left else 0), b + (pad // 2 if b != x_end else 0)
        rec.rects.append(Rect("met3", xa, yt - C["trunk_w"] // 2, xb, yt + C["trunk_w"] // 2, net))
    y_bottom = y0 - (len(tracks_end) - 1) * C["trunk_pitch"] - C["trunk_w"] // 2 - C["edge"]

    # -- drops down to their trunk / bus
    for dr in drops:
        yt = d.tracks[dr.net]
        half = max(T.VIAS[("met3", "met4")].pad_upper, dr.w) // 2
        rec.rects.append(Rect("met4", dr.x - dr.w // 2, yt - half, dr.x + dr.w // 2, dr.y, dr.net))
        if dr.net in SUPPLIES:
            h = C["bus_w"] - 2 * T.RULES["met3.space"]
            rec.via_stack("met3", "met4", dr.x, yt, w=dr.w - 120, h=h - 600, net=dr.net)
        else:
            rec.via_stack("met3", "met4", dr.x, yt, net=dr.net)

    # -- pins: labels on met3 at the trunk / bus ends
    for i, p in enumerate(PINS, 1):
        yt = d.tracks[p]
        hw = (C["bus_w"] if p in SUPPLIES else C["trunk_w"]) // 2
        if p == "VDDIO" or p not in LEFT:
            r = Rect("met3", x_end - 1000, yt - hw, x_end, yt + hw, p)
        else:
            r = Rect("met3", x_left, yt - hw, x_left + 1000, yt + hw, p)
        rec.labels.append(Label(p, r, i))
    d.outline = (x_left, y_bottom, x_end, row_top)
    d.notes.append(f"{len(FLOORPLAN)} leaves in one row, {len(drops)} drops, {len(spans)} signal nets on "
                   f"{len(tracks_end)} trunk tracks")
    return d
