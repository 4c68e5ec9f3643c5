"""Layout rules of our own, checked on the GDS (klayout.db), not on the records:

* guard ring: the p-tap ring around a block is closed (one tap polygon with a hole that holds
  every capm, i.e. the whole array) and tied (the ring's tap connects through licon, li,
  mcon, met1, ... to the net labelled VSS);
* shield: the route of a sensitive node (the delay node TOP) is shielded along its length:
  every part of its met4 route (top plates excluded) lies under met5 of the shield net, and
  every part outside the array also has met4 of the shield net beside it on both sides
  within `T.SHIELD["probe"]` (a side that faces the array itself counts as shielded: the
  array region is the bounding box of the MIM bottom plates grown by one met4 space).  The shielded fraction is length-weighted; 100 % is required.

Nets come from the GDS itself: a flood fill from the net's label through the cut layers
(via3 over capm joins the top plate to met4, via3 elsewhere joins met3 to met4).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from tedac.errors import TedacError
from tedac.tech import sky130 as T

# conductor, cut, conductor (cut layers by GDS number; capm stands for the MIM top plate)
STACK = [("tap", "licon", "li"), ("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3m", "met4"), ("capm", "via3c", "met4"), ("met4", "via4", "met5")]
CUT_GDS = {"licon": (66, 44), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44),
           "via4": (71, 44)}
CONDUCTORS = ["tap", "li", "met1", "met2", "met3", "met4", "met5", "capm"]


class Gds:
    """Merged flat regions of one GDS top cell, and net tracing on them."""

    def __init__(self, gds: Path, cell: str):
        import klayout.db as db
        self.db = db
        self.ly = db.Layout()
        self.ly.read(str(gds))
        self.top = self.ly.cell(cell)
        if self.top is None:
            raise TedacError(f"{gds}: no top cell {cell}")
        self.r = {}
        for name in CONDUCTORS:
            self.r[name] = self._region(T.LAYERS[name].gds)
        for name, key in CUT_GDS.items():
            self.r[name] = self._region(key)
        self.r["via3c"] = self.r["via3"] & self.r["capm"]
        self.r["via3m"] = self.r["via3"] - self.r["capm"]

    def _region(self, key):
        li = self.ly.find_layer(*key)
        if li is None:
            return self.db.Region()
        return self.db.Region(self.top.begin_shapes_rec(li)).merged()

    def labels(self, net: str) -> list[tuple[str, object]]:
        """(conductor, point) of every text `net` on a conductor's label layer."""
        out = []
        for name in CONDUCTORS:
            lab = T.LAYERS[name].label
            if not lab:
                continue
            li = self.ly.find_layer(*lab)
            if li is None:
                continue
            it = self.top.begin_shapes_rec(li)
            while not it.at_end():
                s = it.shape()
                if s.is_text() and s.text_string == net:
                    out.append((name, it.trans() * s.bbox().center()))
                it.next()
        return out

    def net(self, name: str) -> dict:
        """conductor -> Region of the net labelled `name` (empty dict if no label)."""
        db = self.db
        seeds = self.labels(name)
        net = {c: db.Region() for c in CONDUCTORS}
        for layer, p in seeds:
            box = db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)
            net[layer] += self.r[layer].interacting(db.Region(box))
        if not seeds:
            return {}
        changed = True
        while changed:
            changed = False
            for a, cut, b in STACK:
                for x, y in ((a, b), (b, a)):
                    cuts = self.r[cut].interacting(net[x])
                    grown = self.r[y].interacting(cuts)
                    new = grown - net[y]
                    if not new.is_empty():
                        net[y] = (net[y] + grown).merged()
                        changed = True
        return net


# ------------------------------------------------------------------ guard ring
@dataclass
class RingResult:
    present: bool = False
    closed: bool = False
    encloses: bool = False
    tied: bool = False
    contacts: int = 0
    length_um: float = 0.0
    why: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.present and self.closed and self.encloses and self.tied

    def __str__(self) -> str:
        if self.ok:
            return f"closed, tied to VSS ({self.contacts} licon over {self.length_um:.0f} um)"
        return "; ".join(self.why) or "fail"


def guard_ring(gds: Path, cell: str, tie: str = "VSS", g: Gds | None = None) -> RingResult:
    g = g or Gds(gds, cell)
    res = RingResult()
    tap = g.r["tap"]
    if tap.is_empty():
        res.why.append("no tap: the guard ring is missing")
        return res
    res.present = True
    guarded = g.r["capm"]
    rings = [p for p in tap.each() if p.holes() > 0]
    if not rings:
        res.why.append("the tap ring is open (no tap polygon encloses a hole)")
        return res
    res.closed = True
    ring = max(rings, key=lambda p: p.area())
    hole = g.db.Region(g.db.Polygon(list(ring.each_point_hole(0))))
    if guarded.is_empty() or not (guarded - hole).is_empty():
        res.why.append("the tap ring does not enclose the whole array (capm outside its hole)")
    else:
        res.encloses = True
    ring_r = g.db.Region(ring)
    res.contacts = g.r["licon"].interacting(ring_r).count()
    res.length_um = ring.perimeter() / 2 * g.ly.dbu
    net = g.net(tie)
    if not net:
        res.why.append(f"no label {tie}")
    elif not net["tap"].interacting(ring_r).is_empty():
        res.tied = True
    else:
        res.why.append(f"the tap ring is not connected to {tie}")
    return res


# ------------------------------------------------------------------ shield
@dataclass
class ShieldResult:
    length_um: float = 0.0
    shielded_um: float = 0.0
    gaps: list[str] = field(default_factory=list)     # where the route lacks a shield

    @property
    def fraction(self) -> float:
        return self.shielded_um / self.length_um if self.length_um > 0 else 0.0

    @property
    def ok(self) -> bool:
        return self.length_um > 0 and self.fraction >= 1.0 - 1e-9

    def __str__(self) -> str:
        return f"{100 * self.fraction:.1f} % of {self.length_um:.1f} um"


def _intervals_union(iv):
    out = []
    for a, b in sorted(iv):
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return out


def _covered(iv_list, lo, hi):
    """Length of [lo, hi] covered by the union of intervals."""
    return sum(max(0, min(b, hi) - max(a, lo)) for a, b in _intervals_union(iv_list))


def shield(gds: Path, cell: str, node: str = "TOP", gnd: str = "VSS", g: Gds | None = None) -> ShieldResult:
    g = g or Gds(gds, cell)
    db = g.db
    res = ShieldResult()
    nnet, snet = g.net(node), g.net(gnd)
    if not nnet:
        res.gaps.append(f"no label {node}")
        return res
    if not snet:
        res.gaps.append(f"no label {gnd}")
        return res
    # the route: the node's met4 apart from the MIM top plates
    route = (nnet["met4"] - g.r["capm"]).merged()
    over = snet["met5"]
    beside = snet["met4"]
    # the array: the MIM bottom plates, grown by one met4 space (nothing can sit closer)
    plates = g.r["met3"].interacting(g.r["capm"])
    if plates.is_empty():
        res.gaps.append("no MIM array found")
        return res
    ab = plates.bbox().enlarged(T.RULES["met4.space"], T.RULES["met4.space"])
    inside = db.Region(ab)
    probe = T.SHIELD["probe"]
    dbu = g.ly.dbu
    # decompose the route into rectangles along its run direction
    pieces = []
    for poly in route.each():
        for t in db.Region(poly).decompose_trapezoids_to_region().each():
            pieces.append(t.bbox())
    for b in pieces:
        horiz = b.width() >= b.height()
        lo, hi = (b.left, b.right) if horiz else (b.bottom, b.top)
        length = hi - lo
        ok_iv = [[lo, hi]]

        def restrict(ok, good):
            return [[max(a, c), min(bb, d)] for a, bb in ok for c, d in good if min(bb, d) > max(a, c)]

        def proj(reg):
            return [[p.bbox().left, p.bbox().right] if horiz else [p.bbox().bottom, p.bbox().top] for p in reg.each()]

        # over: the parts of the piece not under the shield's met5
        bad = db.Region(b) - over
        ok_iv = _subtract(ok_iv, proj(bad))
        # beside: the parts outside the array need the shield's met4 on both sides
        outside = db.Region(b) - inside
        if not outside.is_empty():
            for side in (0, 1):
                if horiz:
                    strip = db.Box(b.left, b.top, b.right, b.top + probe) if side else db.Box(b.left, b.bottom - probe, b.right, b.bottom)
                else:
                    strip = db.Box(b.right, b.bottom, b.right + probe, b.top) if side else db.Box(b.left - probe, b.bottom, b.left, b.top)
                # a side facing the array itself is covered by it (an edge bus of an array without dummies)
                have = proj(db.Region(strip) & beside) + proj(db.Region(strip) & inside)
                out_iv = proj(outside)
                need = restrict(out_iv, [[lo, hi]])
                missing = _subtract(need, have)
                ok_iv = _subtract(ok_iv, missing)
        got = _covered(ok_iv, lo, hi)
        res.length_um += length * dbu
        res.shielded_um += got * dbu
        if got < length:
            res.gaps.append(f"route piece {b} shielded over {got * dbu:.2f} of {length * dbu:.2f} um")
    return res


def _subtract(iv, cut):
    out = [list(x) for x in iv]
    for c, d in _intervals_union(cut):
        nxt = []
        for a, b in out:
            if d <= a or c >= b:
                nxt.append([a, b])
                continue
            if a < c:
                nxt.append([a, c])
            if d < b:
                nxt.append([d, b])
        out = nxt
    return out
