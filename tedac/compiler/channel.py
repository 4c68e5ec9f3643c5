"""The channel assembler (`tedac channel`): one TEDAC channel from its signed-off leaves.

Floorplan: two rows of leaves around one routing channel (CANDIDATES; the one with the smallest outline
from the leaves' GDS sizes is built), e.g. 'stacked':

    csp | accouple | delay | trim_sr | tot_fsm                  upper row (bottoms on y = 0)
    ------------------------------------------------------
    VSS, VDD, VDDIO buses (met3)
    signal trunks (met3, one track per net or shared by nets whose spans do not overlap)
    ------------------------------------------------------
    buffer  | thrdac  | comparator                             lower row (mirrored: tops toward the
    biasgen | shaper  | ls_1v8_3v3                             channel), leaves stacked in columns
            |         | deadtime

A column is a stack of levels from the channel outward; a leaf on a higher level drops its pins over the
levels below it on met4 (the router sees their met4 / capm / cut shapes and their drops as obstacles).
Each row is routed in its own frame (leaves above the channel, drops downward: the lower row is the
mirror image); the lower row's signal drops keep clear of the upper row's signal drop columns, which
cross the trunks.  One set of VDD / VSS (/ VDDIO) buses above the trunks serves both rows: the lower
row's supply drops cross the trunks (and keep clear of every drop of the upper row).
The analog chain starts at the csp input (IN at the left edge); the standard-cell blocks, the dead-time
one-shot and the 1.8 -> 3.3 V level shifter sit at the right end, the level shifter behind wider gaps
with its own VDDIO bus (the 3.3 V domain).  The standard-cell blocks are mirrored (MX) so their pin
stubs face the channel.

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

import re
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

# The floorplan: two rows of leaves around one routing channel.  A row is a list of columns (left to
# right); a column a list of levels from the channel outward; a level one leaf or several side by side
# (a shelf on a wide leaf).  A leaf is (instance, cell, orientation in the row's own frame, where the
# leaves sit above the channel: the lower row is that frame mirrored).  Leaves on a higher level are the
# ones with the least met4 under them (their drops cross the levels below on met4).
# Signal order: csp (IN at the left edge) -> accouple -> buffer -> delay -> shaper -> comparator ->
# tot_fsm -> deadtime / ls_1v8_3v3; the standard-cell blocks, the one-shot and the 3.3 V level shifter at
# the right end, away from the csp input.  Candidates: the one with the smallest outline (from the leaf
# GDS sizes) is built.
CSP, AC, DL = ("Xcsp", "csp", "R0"), ("Xac", "accouple", "R0"), ("Xdl", "delay", "R0")
BB, BG, SR, FSM = ("Xbb", "buffer", "R0"), ("Xbg", "biasgen", "R0"), ("Xsr", "trim_sr", "MX"), ("Xfsm", "tot_fsm", "MX")
DAC, SH, CMP = ("Xdac", "thrdac", "R0"), ("Xsh", "shaper", "R0"), ("Xcmp", "comparator", "R0")
LSI, DT = ("Xls", LS, "R0"), ("Xdt", "deadtime", "MY")
CANDIDATES = {
    # a compact thrdac: three stacked columns below csp / accouple / delay
    "stacked": {"upper": [[CSP], [AC], [DL], [SR], [FSM]],
                "lower": [[BB, BG], [DAC, SH], [CMP, LSI, DT]]},
    # the same with tot_fsm at the lower row's end (when that row is the shorter one)
    "stacked-fsm": {"upper": [[CSP], [AC], [DL], [SR]],
                    "lower": [[BB, BG], [DAC, SH], [CMP, LSI, DT], [FSM]]},
    # the same packed: the dead-time one-shot on a shelf beside the shaper over the thrdac, trim_sr and
    # tot_fsm side by side under the comparator / level shifter (the upper row ends at the delay); the
    # digital blocks' dense pins escape on the lowest level, under the accouple / delay (few drops above)
    "stacked-compact": {"upper": [[CSP], [AC], [DL]],
                        "lower": [[BB, BG], [DAC, [SH, DT]], [[SR, FSM], CMP, LSI]]},
    # the same with the comparator on top of the delay (its drops come down beside the delay's MIM columns,
    # it reaches past the delay's right end): the lower row's last column is the level shifter's width
    "stacked-cmp-up": {"upper": [[CSP], [AC], [DL, CMP]],
                       "lower": [[BB, BG], [DAC, [SH, DT]], [[SR, FSM], LSI]]},
    # a long thrdac: alone in the lower row with a shelf of leaves on it
    "shelf": {"upper": [[CSP], [AC], [BB, BG], [DL], [SR], [FSM]],
              "lower": [[DAC, [SH, CMP, ("Xls", LS, "MY"), DT]]]},
    # a very long thrdac: alone in the lower row, the rest in the upper one
    "long": {"upper": [[CSP], [AC], [BB, BG], [DL], [SH], [CMP], [SR], [FSM], [DT], [LSI]],
             "lower": [[DAC]]},
}
ROWS = CANDIDATES["stacked"]


def _leaves(rows: dict) -> list:
    out = []
    for side in ("upper", "lower"):
        for col in rows[side]:
            for level in col:
                out += level if isinstance(level, list) else [level]
    return out


FLOORPLAN = _leaves(ROWS)
if any(sorted(l[:2] for l in _leaves(r)) != sorted(l[:2] for l in FLOORPLAN) for r in CANDIDATES.values()):
    raise TedacError("channel floorplan candidates hold different leaves")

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


# ------------------------------------------------------------------ the one channel netlist
def cells() -> list[str]:
    """The channel's leaf cells, once each, in floorplan order."""
    return list(dict.fromkeys(c for _, c, _ in FLOORPLAN))


def instances(rec: Records | None = None) -> list[Instance]:
    """The channel's leaf instances in floorplan order: the placed ones of `rec` (a compiled channel), or,
    with no layout, the floorplan's with connections() (the nets the placer gives them)."""
    if rec is None:
        conns = connections()
        return [Instance(i, c, 0, 0, o, pins=conns[i]) for i, c, o in FLOORPLAN]
    order = {i: k for k, (i, _, _) in enumerate(FLOORPLAN)}
    return sorted(rec.instances, key=lambda x: order.get(x.name, len(order)))


def netlist(refs: dict[str, str], cell_pins: dict[str, list[str]], rec: Records | None = None,
            top: str | None = None) -> str:
    """THE channel netlist: the kit standard cells by reference, every leaf's subcircuit once (`refs`: cell
    -> its SPICE: the schematic the leaf signed off with, or its RC extraction) and the channel top.  The
    layout's LVS reference (tedac channel: `rec` = the placed records) and the benches' DUT (tedac bench:
    no layout, the same connections) are this one text, so the channel that is benched is the one drawn.
    `top`: the channel subcircuit as given (the laid-out channel's flat RC extraction, --netlist extracted)
    instead of the leaf instances written from the connections."""
    from tedac.compiler import netlister
    missing = [c for c in cells() if c not in refs]
    if missing:
        raise TedacError(f"channel netlist: no subcircuit for {', '.join(missing)}")
    parts = [f"* {CELL}: one TEDAC channel (tedac.compiler.channel.netlist): leaf subcircuits + channel top",
             f".include {T.stdcell_spice()}"]
    for c in cells():       # the kit cells are included once, above
        parts.append(re.sub(r"^\.include .*$", "", refs[c], flags=re.M | re.I))
    if top is None:
        hier = Records(CELL, list(PINS))
        hier.instances = instances(rec)
        top = netlister.hier_spice(hier, cell_pins, title="one TEDAC channel, assembled")
    parts.append(top)
    return "\n".join(parts) + "\n"


# ------------------------------------------------------------------ leaf geometry
@dataclass
class LeafGeom:
    """The parts of a leaf's GDS the router needs, in the leaf's own coordinates."""
    cell: str
    bbox: tuple[int, int, int, int]
    labels: dict           # pin -> (layer name, x, y)
    regions: dict          # layer name -> klayout.db.Region (merged, whole hierarchy)
    floor: int | None = None   # the leaf's own bottom when `regions` also hold the leaves stacked below it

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

    def over(self, below: list["LeafGeom"]) -> "LeafGeom":
        """This leaf (placed) with the shapes of the leaves stacked below it as obstacles of its drops:
        the drops run down over them on met4, the via stacks stay just below this leaf."""
        if not below:
            return self
        regions = {k: r.dup() for k, r in self.regions.items()}
        for g in below:
            for k, r in g.regions.items():
                regions[k] += r
        return LeafGeom(self.cell, self.bbox, self.labels, {k: r.merged() for k, r in regions.items()},
                        self.bbox[1])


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
    y: int          # via centre (the leaf end of the drop: its top in the upper row, its bottom in the lower)
    w: int
    side: str = "upper"


@dataclass
class ChannelDesign:
    rec: Records
    place: dict                      # instance -> (cell, x, y, orient, bbox in channel coords)
    drops: list[Drop] = field(default_factory=list)
    tracks: dict = field(default_factory=dict)    # net -> y of its trunk / bus
    notes: list[str] = field(default_factory=list)
    conns: dict = field(default_factory=dict)
    floorplan: str = ""                           # the CANDIDATES entry built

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

    def __init__(self, rec: Records, base: dict | None = None, block4: dict | None = None):
        """`base`: the drops and pads placed so far on this side of the channel (obstacles for a leaf
        stacked above others); `block4`: {"signal": region, "supply": region}, the met4 columns signal /
        supply drops must keep clear of (the other row's drops in the channel)."""
        self.rec = rec
        self.C = T.CHANNEL
        import klayout.db as db
        # our own drops and pads so far
        self.own = {k: (base[k].dup() if base else db.Region()) for k in ("met2", "met3", "met4")}
        self.ext3 = base["ext3"].dup() if base else db.Region()    # met3 pads of the stacks below the leaf
        self.block4 = block4 or {"signal": db.Region(), "supply": db.Region()}

    def obstacles(self) -> dict:
        return {**self.own, "ext3": self.ext3}

    def escape(self, g: LeafGeom, inst: str, pin: str, net: str, w: int) -> Drop:
        """The drop of one pin; columns near the pin's label first (20 um, 100 um, the whole leaf)."""
        err = None
        for reach in (20000, 100000, None):
            try:
                return self._escape(g, inst, pin, net, w, reach, net not in SUPPLIES)
            except TedacError as e:
                err = e
        raise err

    def _escape(self, g: LeafGeom, inst: str, pin: str, net: str, w: int, reach: int | None,
                signal: bool = True) -> Drop:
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
        hj = max(w2, pad2)      # a jog as tall as its via pad: no notch between the pad and the pin's shape
        top = g.bbox[3] + 10 ** 6
        capm = g.regions["capm"]
        # cuts: our contact area (cut + border) to the leaf's cuts of the same kind, cut spacing apart
        cut2 = g.regions["via2"].sized(c23.space + c23.border + v23.size // 2)
        cut3 = g.regions["via3"].sized(c34.space + c34.border + v34.size // 2)

        cross = self.block4["signal" if signal else "supply"].sized(R["met4.space"] + half4)

        def col4(exempt=None):
            m4 = allm["met4"] - exempt if exempt is not None else allm["met4"]
            return _extend_up(m4.sized(R["met4.space"] + half4), top) + \
                _extend_up(capm.sized(R["met4.space"] + half4), top) + cross

        def pad3_block(exempt=None):
            m3 = allm["met3"] - exempt if exempt is not None else allm["met3"]
            return m3.sized(R["met3.space"] + pad3 // 2) + capm.sized(C["capm_keep"] + pad3 // 2) + cut3

        inside = db.Region(db.Box(g.bbox[0] + half4 + R["met4.space"], g.bbox[1] - 10 ** 6,
                                  g.bbox[2] - half4 - R["met4.space"], g.bbox[3] + 10 ** 6))
        if reach is not None:
            inside &= db.Region(db.Box(lx - reach, g.bbox[1] - 10 ** 6, lx + reach, g.bbox[3] + 10 ** 6))
        y_out = (g.bbox[1] if g.floor is None else g.floor) - C["channel_gap"] // 2
        options = []
        if layer == "met2":
            # ext: the met2 column keeps met2 spacing below the pin; the stack below the leaf keeps clear
            # of the stacks and drops already placed there
            col2 = _extend_up((g.regions["met2"] - P).sized(R["met2.space"] + w2 // 2), top) + \
                _extend_up(self.own["met2"].sized(R["met2.space"] + pad2 // 2), top)
            block = col2 + _extend_up(self.own["met4"].sized(R["met4.space"] + half4), top) + \
                _extend_up(self.ext3.sized(R["met3.space"] + pad3 // 2), top) + cross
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
            band = db.Region(db.Box(g.bbox[0], yc - hj // 2, g.bbox[2], yc + hj // 2))
            free = (band - (allm["met2"] - P).sized(R["met2.space"] + hj // 2)).merged().interacting(P)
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
            self.rec.rects.append(Rect("met2", xa - w2 // 2, y - hj // 2, xb + w2 // 2, y + hj // 2, net))
            self.own["met2"].insert(db.Box(xa - w2 // 2, y - hj // 2, xb + w2 // 2, y + hj // 2))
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


def _escape_leaf(rec: Records, g: LeafGeom, inst: str, conns: dict[str, str], base: dict | None = None,
                 block4=None, state: dict | None = None) -> list[Drop]:
    """The drops of one leaf.  Signals first, supplies last; a pin that finds no column moves to the
    front and the leaf is routed again (each try starts from the records as they were).  `base` and
    `block4` as in Router; the obstacles after this leaf go into `state` (if given)."""
    C = T.CHANNEL
    order = sorted(conns.items(), key=lambda kv: kv[1] in SUPPLIES)
    saved = (len(rec.rects), len(rec.vias))
    err = None
    for _ in range(len(order)):
        del rec.rects[saved[0]:], rec.vias[saved[1]:]
        r, out = Router(rec, base, block4), []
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
            if state is not None:
                state.update(r.obstacles())
            return out
        except TedacError as e:
            err = e
            bad = next(kv for kv in order if f"pin {kv[0]} " in str(e))
            if order[0] == bad:
                break
            order.remove(bad)
            order.insert(0, bad)
    raise err


def _side_trans(side: str, y0: int):
    """Side frame -> channel coordinates: the upper row as is, the lower row mirrored about y0/2 (its
    leaves sit above the trunks in their own frame, y0 is the lower row's top edge in the channel)."""
    import klayout.db as db
    return db.Trans(0, False, 0, 0) if side == "upper" else db.Trans(0, True, 0, y0)


FLIP = {"R0": "MY", "MY": "R0", "MX": "R180", "R180": "MX",     # the same leaf mirrored left-right
        "R90": "M45", "M45": "R90", "R270": "M135", "M135": "R270"}


def _orient_name(t) -> str:
    import klayout.db as db
    from tedac.compiler.tiler import ORIENT
    for name, (rot, mirror) in ORIENT.items():
        if db.Trans(rot, mirror, t.disp.x, t.disp.y) == t:
            return name
    raise TedacError(f"channel: no orientation name for {t}")


def _gap(a: str, b: str, gap: int) -> int:
    return T.CHANNEL["hv_gap"] if LS in (a, b) else gap


def _place_side(rows: dict, side: str, geoms: dict[str, LeafGeom], flip: set | None = None):
    """Columns left to right from x = 0, each a stack of levels from y = 0 (the trunk side) outward, in
    the side's own frame; instances in `flip` mirrored left-right.  Returns [(inst, cell, orient, dx, dy,
    geometry placed, leaves below it)]."""
    C = T.CHANNEL
    out, x, prev = [], 0, None
    for col in rows[side]:
        levels = [lv if isinstance(lv, list) else [lv] for lv in col]
        cells = [c for lv in levels for _, c, _ in lv]
        if prev is not None:
            x += max(_gap(a, b, C["col_gap"]) for a in prev for b in cells)
        y, below, right, last = 0, [], x, None
        for level in levels:
            lc = [c for _, c, _ in level]
            if last is not None:
                y += max(_gap(a, b, C["stack_gap"]) for a in last for b in lc)
            xl, top, here = x, y, []
            for k, (inst, cell, orient) in enumerate(level):
                if flip and inst in flip:
                    orient = FLIP[orient]
                if cell not in geoms:
                    raise TedacError(f"channel: no geometry for leaf {cell}")
                if k:
                    xl += _gap(level[k - 1][1], cell, C["col_gap"])
                g0 = geoms[cell].transformed(_trans(orient, 0, 0))
                dx, dy = snap(xl - g0.bbox[0]), snap(y - g0.bbox[1])
                g = geoms[cell].transformed(_trans(orient, dx, dy))
                out.append((inst, cell, orient, dx, dy, g, list(below)))
                here.append(g)
                xl = g.bbox[2]
                top = max(top, g.bbox[3])
                right = max(right, g.bbox[2])
            below += here
            y, last = top, lc
        x, prev = right, cells
    return out


def _outline_estimate(rows: dict, geoms: dict[str, LeafGeom]) -> int:
    """The channel outline a floorplan gives (nm2): rows as placed, the routing channel between them
    estimated (buses, half the signal nets on their own track)."""
    C = T.CHANNEL
    w = h = 0
    for s in ("upper", "lower"):
        pl = _place_side(rows, s, geoms)
        w = max([w] + [e[5].bbox[2] for e in pl])
        h += max([0] + [e[5].bbox[3] for e in pl])
    nets = {n for c in connections().values() for n in c.values() if n not in SUPPLIES}
    h += 2 * C["channel_gap"] + 3 * (C["bus_w"] + C["bus_gap"]) + len(nets) // 2 * C["trunk_pitch"]
    return (w + 2 * C["edge"]) * h


def choose_floorplan(geoms: dict[str, LeafGeom]) -> str:
    return min(CANDIDATES, key=lambda k: _outline_estimate(CANDIDATES[k], geoms))


def compile_channel(geoms: dict[str, LeafGeom], delay_bits: int = DELAY_BITS, thr_bits: int = THR_BITS,
                    cell_pins: dict[str, list[str]] | None = None) -> ChannelDesign:
    """Placement and routing of the channel; `geoms` maps a cell name to its LeafGeom (leaf coordinates)."""
    import klayout.db as db
    C, R = T.CHANNEL, T.RULES
    conns = connections(delay_bits, thr_bits)
    rec = Records(CELL, list(PINS))
    d = ChannelDesign(rec, {}, conns=conns)
    if cell_pins is not None:
        for inst, cell, _ in FLOORPLAN:
            missing = set(cell_pins[cell]) - set(conns[inst])
            extra = set(conns[inst]) - set(cell_pins[cell])
            if missing or extra:
                raise TedacError(f"channel: {inst} ({cell}) pins {sorted(cell_pins[cell])}: connections miss "
                                 f"{sorted(missing)}, name unknown {sorted(extra)}")

    # -- placement and escapes per side, in the side's own frame (leaves above the trunks, drops down)
    d.floorplan = choose_floorplan(geoms)
    rows = CANDIDATES[d.floorplan]
    # a leaf whose pins find no escape is mirrored left-right and its row routed again
    flip: set = set()
    sides, side_rec = {}, {}
    side_drops: dict[str, list[Drop]] = {}
    cross = {"signal": db.Region(), "supply": db.Region()}
    for s in ("upper", "lower"):
        while True:
            sides[s] = _place_side(rows, s, geoms, flip)
            side_rec[s] = Records(CELL, [])
            state: dict | None = None
            drops = []
            try:
                for inst, cell, orient, dx, dy, g, below in sides[s]:
                    st: dict = {}
                    drops += _escape_leaf(side_rec[s], g.over(below), inst, conns[inst], state,
                                          cross if s == "lower" else None, st)
                    state = st
                break
            except TedacError:
                if inst in flip:
                    raise
                flip.add(inst)
        side_drops[s] = drops
        if s == "upper":
            # the lower row's drops come up into the channel: its signal drops (up to their trunk) keep
            # clear of the upper row's signal drops, its supply drops (across the trunks up to the buses)
            # of all the upper row's drops
            for dr in drops:
                h = max(T.VIAS[("met3", "met4")].pad_upper, dr.w) // 2
                box = db.Box(dr.x - h, -10 ** 9, dr.x + h, 10 ** 9)
                cross["supply"].insert(box)
                if dr.net not in SUPPLIES:
                    cross["signal"].insert(box)
    if flip:
        d.notes.append(f"mirrored left-right for their escapes: {', '.join(sorted(flip))}")
    x_right = max(g.bbox[2] for s in sides for *_, g, _ in sides[s])
    top_up = max([g.bbox[3] for *_, g, _ in sides["upper"]] + [0])
    top_lo = max([g.bbox[3] for *_, g, _ in sides["lower"]] + [0])
    ls_side = next(s for s in sides for e in sides[s] if e[1] == LS)

    # -- the channel between the rows: buses, then trunks (top to bottom)
    x_left = -C["edge"]
    x_end = x_right + C["edge"]
    ls_x1 = next(e[5].bbox[0] for e in sides[ls_side] if e[1] == LS)
    bus_span = {"VSS": (x_left, x_end), "VDD": (x_left, x_end), "VDDIO": (ls_x1 - C["edge"], x_end)}
    y = -C["channel_gap"]
    for net in ("VSS", "VDD", "VDDIO"):
        yc = y - C["bus_w"] // 2
        x1, x2 = bus_span[net]
        rec.rects.append(Rect("met3", x1, yc - C["bus_w"] // 2, x2, yc + C["bus_w"] // 2, net))
        d.tracks[net] = yc
        y = yc - C["bus_w"] // 2 - C["bus_gap"]
    drops_all = [(s, dr) for s in ("upper", "lower") for dr in side_drops[s]]
    nets: dict[str, list[int]] = {}
    for _, dr in drops_all:
        if dr.net not in SUPPLIES:
            nets.setdefault(dr.net, []).append(dr.x)
    spans = {}
    for net, xv in nets.items():
        a, b = min(xv), max(xv)
        if net in PINS:
            a, b = (x_left, b) if net in LEFT else (a, x_end)
        spans[net] = (a, b)
    for p in PINS:
        if p not in SUPPLIES and p not in spans:
            raise TedacError(f"channel: pin {p} reaches no leaf")
    tracks_end: list[int] = []     # right end of the last span per track
    track_of = {}
    gap = T.VIAS[("met3", "met4")].pad_lower + R["met3.space"]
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
    y_lo_top = snap(y0 - (len(tracks_end) - 1) * C["trunk_pitch"] - C["trunk_w"] // 2 - C["channel_gap"])

    # -- the sides into channel coordinates
    for s in ("upper", "lower"):
        t = _side_trans(s, y_lo_top)
        for inst, cell, orient, dx, dy, g, _ in sides[s]:
            tt = t * _trans(orient, dx, dy)
            o = _orient_name(tt)
            rec.instances.append(Instance(inst, cell, tt.disp.x, tt.disp.y, o, pins=conns[inst]))
            b = t * db.Box(*g.bbox)
            d.place[inst] = (cell, tt.disp.x, tt.disp.y, o, (b.left, b.bottom, b.right, b.top))
        for r in side_rec[s].rects:
            b = t * db.Box(r.x1, r.y1, r.x2, r.y2)
            rec.rects.append(Rect(r.layer, b.left, b.bottom, b.right, b.top, r.net))
        for v in side_rec[s].vias:
            b = t * db.Box(v.x1, v.y1, v.x2, v.y2)
            rec.vias.append(ViaRec(v.lower, v.upper, b.left, b.bottom, b.right, b.top, v.net))
        for dr in side_drops[s]:
            q = t * db.Point(dr.x, dr.y)
            d.drops.append(Drop(dr.net, dr.inst, dr.pin, q.x, q.y, dr.w, s))

    # -- drops to their trunk / bus
    for dr in d.drops:
        yt = d.tracks[dr.net]
        half = max(T.VIAS[("met3", "met4")].pad_upper, dr.w) // 2
        if dr.side == "upper":
            rec.rects.append(Rect("met4", dr.x - dr.w // 2, yt - half, dr.x + dr.w // 2, dr.y, dr.net))
        else:
            rec.rects.append(Rect("met4", dr.x - dr.w // 2, dr.y, dr.x + dr.w // 2, yt + half, dr.net))
        if dr.net in SUPPLIES:
            h = C["bus_w"] - 2 * R["met3.space"]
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
    d.outline = (x_left, y_lo_top - top_lo, x_end, top_up)
    n_sig = sum(1 for dr in d.drops if dr.net not in SUPPLIES)
    def show(side):     # columns left to right, levels from the channel outward joined by '/'
        return " | ".join(" / ".join("+".join(c for _, c, _ in (lv if isinstance(lv, list) else [lv]))
                                     for lv in col) for col in rows[side])
    d.notes.append(f"floorplan '{d.floorplan}': upper row {show('upper')}; lower row {show('lower')}")
    d.notes.append(f"{len(FLOORPLAN)} leaves in two rows ({len(rows['upper'])} + "
                   f"{len(rows['lower'])} columns) "
                   f"around one routing channel, {len(d.drops)} drops ({n_sig} signal), {len(spans)} signal nets "
                   f"on {len(tracks_end)} trunk tracks")
    return d
