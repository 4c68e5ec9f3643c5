"""The capacitor-array compiler (`tedac array delaycap`): placement, a small router for
regular structures, and the placement records of the whole block.

Binary-weighted delay capacitor of `bits` bits from one unit leaf (TOP on met4, BOT on met3):
bit k has 2^k units, so 2^bits - 1 units carry the code; the grid has 2^bits positions, and
the one left over is a *spare* unit whose top plate is on TOP and bottom plate on VSS: it is
part of C_fixed.  The LSB is one whole unit (not split).

Placement (`placement_map`):
  common-centroid  the positions form point-symmetric pairs about the array centre; pairs are
                   ordered by distance from the centre and dealt out in ruler order (pair j
                   goes to bit bits-1-tz(j)), so every bit with >= 2 units has its centroid
                   exactly at the centre and is spread from the centre to the edge.  The most
                   central pair holds the LSB and the spare: the LSB centroid is off by half
                   that pair's vector (half a pitch diagonal).
  row              bits in row-major order, MSB first (comparison only).
  interdigitated   row-major ruler sequence (position q holds bit bits-1-tz(q+1)).

Routing (all on a grid set by the unit geometry and T.ARRAY):
  * bottom plates: a via2 per unit right of capm down to a met2 *track* under its row (one
    track per net present in the row); the tracks are branches of vertical met3 *trunks*
    left of the array (one per net B0..B{n-1}, VSS), which run down across the guard ring to
    the pins.
  * top plates: a vertical met4 *strap* per column joins the plates through the row gaps;
    a horizontal met4 *bus* in every row gap of the core (between the met4 BOT strips of two
    rows, and below/above the outer core rows) crosses the straps, so every unit sees the same
    TOP metal around its bottom plate (uniform coupling, no row-dependent ratio error); the bus
    in the middle gap leaves the array between two ring dummies to the TOP pin.
  * shield: a grounded met5 sheet over the array and over the whole TOP route to its pin,
    tied to the VSS trunk by a via3/via4 stack; grounded met4 lines beside the TOP route from
    the array edge to the pin.
  * dummies (`ring`): one ring of units around the array, both plates on VSS (bottom plate on
    the row's VSS track, top plate jumpered on met4 to the unit's own BOT strip).
  * guard ring: a p-tap ring (tap, psdm, licon, li, mcon, met1) around everything, tied to
    VSS where the VSS trunk crosses it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from tedac.compiler.records import Instance, Label, Rect, Records, ViaRec, centred, snap
from tedac.errors import TedacError
from tedac.tech import sky130 as T

KINDS = ("delaycap",)
PLACEMENTS = ("common-centroid", "row", "interdigitated")
DUMMIES = ("ring", "none")
BITS = (1, 8)
SPARE = -1
SHORT = {"common-centroid": "cc", "row": "row", "interdigitated": "id"}

Box = tuple[int, int, int, int]


# ------------------------------------------------------------------ specification
@dataclass(frozen=True)
class ArraySpec:
    bits: int = 5
    unit: str = "capunit_mim_m3"
    placement: str = "common-centroid"
    dummies: str = "ring"
    kind: str = "delaycap"

    def check(self) -> None:
        if self.kind not in KINDS:
            raise TedacError(f"unknown array kind '{self.kind}' (known: {', '.join(KINDS)})")
        if not isinstance(self.bits, int) or not BITS[0] <= self.bits <= BITS[1]:
            raise TedacError(f"--bits {self.bits}: must be {BITS[0]}..{BITS[1]}")
        if self.placement not in PLACEMENTS:
            raise TedacError(f"unknown placement '{self.placement}' (known: {', '.join(PLACEMENTS)})")
        if self.dummies not in DUMMIES:
            raise TedacError(f"unknown dummies style '{self.dummies}' (known: {', '.join(DUMMIES)})")
        from tedac import leaves
        try:
            leaf = leaves.get(self.unit)
        except TedacError as e:
            raise TedacError(f"--unit {self.unit}: {e}") from None
        from tedac.leaves.devices import Mim
        devs = leaf.devices()
        if list(leaf.pins) != ["TOP", "BOT"] or not devs or not all(isinstance(d, Mim) for d in devs):
            raise TedacError(f"--unit {self.unit}: not a capacitor unit (needs pins TOP BOT and MIM devices only)")

    @property
    def cell(self) -> str:
        return f"delaycap{self.bits}_{SHORT[self.placement]}_{self.dummies}"

    @property
    def pins(self) -> list[str]:
        return ["TOP"] + [f"B{k}" for k in range(self.bits)] + ["VSS"]


# ------------------------------------------------------------------ placement
def grid_dims(bits: int) -> tuple[int, int]:
    """Columns x rows of the 2^bits code positions (columns >= rows)."""
    return 2 ** ((bits + 1) // 2), 2 ** (bits // 2)


def _tz(j: int) -> int:
    return (j & -j).bit_length() - 1


def placement_map(bits: int, placement: str) -> dict[tuple[int, int], int]:
    """(column, row) of the core grid -> bit index, or SPARE."""
    cols, rows = grid_dims(bits)
    pos = [(c, r) for r in range(rows) for c in range(cols)]
    out: dict[tuple[int, int], int] = {}
    if placement == "row":
        order = [k for k in range(bits - 1, -1, -1) for _ in range(2 ** k)] + [SPARE]
        return dict(zip(pos, order))
    if placement == "interdigitated":
        return {p: bits - 1 - _tz(q + 1) for q, p in enumerate(pos)}
    if placement != "common-centroid":
        raise TedacError(f"unknown placement '{placement}'")
    cx, cy = (cols - 1) / 2, (rows - 1) / 2
    pairs = []
    for c, r in pos:
        m = (cols - 1 - c, rows - 1 - r)
        if (r, c) < (m[1], m[0]):
            pairs.append(((c, r), m))
    # most central first; ties broken by angle so equal rings are dealt out around the centre
    pairs.sort(key=lambda pm: (round((pm[0][0] - cx) ** 2 + (pm[0][1] - cy) ** 2, 6),
                               round(math.atan2(pm[0][1] - cy, pm[0][0] - cx), 6)))
    (p0, m0), rest = pairs[0], pairs[1:]
    out[p0], out[m0] = 0, SPARE
    for j, (p, m) in enumerate(rest, 1):
        out[p] = out[m] = bits - 1 - _tz(j)
    return out


def units_per_bit(pmap: dict) -> dict[int, int]:
    n: dict[int, int] = {}
    for b in pmap.values():
        n[b] = n.get(b, 0) + 1
    return n


def centroids(pmap: dict, pitch: tuple[float, float] = (1.0, 1.0)) -> dict[int, tuple[float, float]]:
    """Each bit's (and the spare's) centroid relative to the array centre, in units of `pitch`."""
    cols = max(c for c, _ in pmap) + 1
    rows = max(r for _, r in pmap) + 1
    cx, cy = (cols - 1) / 2, (rows - 1) / 2
    acc: dict[int, list[float]] = {}
    for (c, r), b in pmap.items():
        a = acc.setdefault(b, [0.0, 0.0, 0])
        a[0] += (c - cx) * pitch[0]
        a[1] += (r - cy) * pitch[1]
        a[2] += 1
    return {b: (a[0] / a[2], a[1] / a[2]) for b, a in acc.items()}


def gradient_shift(pmap: dict, pitch_um: tuple[float, float], g_per_um: float, angle_deg: float) -> dict[int, float]:
    """Each bit's capacitance change, in units, under a linear gradient of the unit capacitance
    (relative change g_per_um per um along the direction angle_deg) centred on the array."""
    cols = max(c for c, _ in pmap) + 1
    rows = max(r for _, r in pmap) + 1
    cx, cy = (cols - 1) / 2, (rows - 1) / 2
    ux, uy = math.cos(math.radians(angle_deg)), math.sin(math.radians(angle_deg))
    out: dict[int, float] = {}
    for (c, r), b in pmap.items():
        d = (c - cx) * pitch_um[0] * ux + (r - cy) * pitch_um[1] * uy
        out[b] = out.get(b, 0.0) + g_per_um * d
    return out


def transfer(bit_caps: list[float]) -> dict:
    """DNL/INL (endpoint fit, in LSB) of the code -> C_code transfer; delay = R (C_fixed + C_code)
    is linear in C_code, so C_fixed and R drop out of DNL and INL."""
    n = len(bit_caps)
    codes = range(2 ** n)
    c = [sum(bit_caps[k] for k in range(n) if (code >> k) & 1) for code in codes]
    lsb = (c[-1] - c[0]) / (2 ** n - 1)
    dnl = [(c[i] - c[i - 1]) / lsb - 1 for i in range(1, 2 ** n)] if lsb > 0 else [math.inf]
    inl = [(c[i] - c[0]) / lsb - i for i in codes] if lsb > 0 else [math.inf]
    steps = [c[i] - c[i - 1] for i in range(1, 2 ** n)]
    return {"c_code": c, "lsb": lsb, "dnl": dnl, "inl": inl, "monotonic": all(s > 0 for s in steps),
            "dnl_max": max(abs(v) for v in dnl), "inl_max": max(abs(v) for v in inl)}


def gradient_dnl(pmap: dict, bits: int, pitch_um: tuple[float, float], g_per_um: float,
                 angles=range(0, 180, 15)) -> dict:
    """Worst DNL and INL change (LSB) and worst bit error (units) of ideal units under a linear
    gradient, over the gradient directions `angles`."""
    worst = {"dnl": 0.0, "inl": 0.0, "bit": {k: 0.0 for k in range(bits)}, "angle": 0}
    for a in angles:
        sh = gradient_shift(pmap, pitch_um, g_per_um, a)
        caps = [2 ** k + sh.get(k, 0.0) for k in range(bits)]
        t = transfer(caps)
        for k in range(bits):
            worst["bit"][k] = max(worst["bit"][k], abs(sh.get(k, 0.0)))
        if t["dnl_max"] > worst["dnl"]:
            worst["dnl"], worst["angle"] = t["dnl_max"], a
        worst["inl"] = max(worst["inl"], t["inl_max"])
    return worst


# ------------------------------------------------------------------ the unit's geometry
@dataclass(frozen=True)
class UnitGeom:
    """Boxes of the unit leaf in its own coordinates (nm), read from its GDS."""
    met3: Box      # bottom plate
    capm: Box
    plate: Box     # met4 top plate (over capm)
    strip: Box     # met4 BOT strip (via3 to met3) at the right edge
    pitch: tuple[int, int]   # the leaf's own abutment pitch

    @classmethod
    def from_gds(cls, gds: Path, cell: str) -> "UnitGeom":
        import klayout.db as db
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(cell)
        if top is None:
            raise TedacError(f"{gds}: no cell {cell}")

        def region(key):
            li = ly.find_layer(*key)
            return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        m3, cp, m4 = region(T.LAYERS["met3"].gds), region(T.LAYERS["capm"].gds), region(T.LAYERS["met4"].gds)
        if m3.is_empty() or cp.is_empty() or m4.is_empty():
            raise TedacError(f"{gds}: unit {cell} lacks met3, capm or met4")
        plate, strip = m4.interacting(cp), m4.not_interacting(cp)
        if strip.is_empty():
            raise TedacError(f"{gds}: unit {cell} has no met4 BOT strip beside the top plate")
        bb = lambda r: (r.bbox().left, r.bbox().bottom, r.bbox().right, r.bbox().top)
        b3 = bb(m3)
        return cls(b3, bb(cp), bb(plate), bb(strip), (b3[0] + b3[2], b3[1] + b3[3]))


def array_pitch(u: UnitGeom) -> tuple[tuple[int, int], list[str]]:
    """The tiling pitch: the leaf's pitch, widened where abutting units would break a rule."""
    R, A = T.RULES, T.ARRAY
    notes = []
    need_x, need_y = [("leaf pitch", u.pitch[0])], [("leaf pitch", u.pitch[1])]
    cw, ch = u.capm[2] - u.capm[0], u.capm[3] - u.capm[1]
    bp = 2 * R["capm.botplate_grow"] + R["capm.botplate_space"]
    m = R["capm.space_met3_magic"]
    need_x += [("capm.2b", cw + bp), ("capm.2a", cw + R["capm.space"]),
               ("capm to the next unit's met3 (Magic capm.11)", max(u.met3[2] - u.capm[0], u.capm[2] - u.met3[0]) + m),
               ("met3.space", u.met3[2] - u.met3[0] + R["met3.space"])]
    need_y += [("capm.2b", ch + bp), ("capm.2a", ch + R["capm.space"]),
               ("capm to the next unit's met3 (Magic capm.11)", max(u.met3[3] - u.capm[1], u.capm[3] - u.met3[1]) + m),
               ("met3.space", u.met3[3] - u.met3[1] + R["met3.space"]),
               ("TOP bus window", u.strip[3] - u.strip[1] + 2 * R["met4.space"] + A["bus_min_w"])]
    pitch = []
    for axis, need in (("x", need_x), ("y", need_y)):
        why, v = max(need, key=lambda t: t[1])
        v = -(-v // 10) * 10
        if why != "leaf pitch":
            notes.append(f"pitch {axis} {v / 1000:.3f} um set by {why} (the leaf's own pitch is "
                         f"{dict(need)['leaf pitch'] / 1000:.3f} um)")
        pitch.append(v)
    return (pitch[0], pitch[1]), notes


# ------------------------------------------------------------------ the router
class Router:
    """Trunks and branches on a track grid, vias with the enclosures from the tech module.
    Everything it draws goes into `rec` and, if `group` is given, into `groups[group]`."""

    def __init__(self, rec: Records):
        self.rec = rec
        self.groups: dict[str, list] = {}

    def _add(self, obj, group):
        (self.rec.vias if isinstance(obj, ViaRec) else self.rec.rects).append(obj)
        if group:
            self.groups.setdefault(group, []).append(obj)
        return obj

    def wire(self, layer, x1, y1, x2, y2, net, group=None) -> Rect:
        return self._add(Rect(layer, snap(x1), snap(y1), snap(x2), snap(y2), net), group)

    def hwire(self, layer, xa, xb, y, w, net, group=None) -> Rect:
        return self.wire(layer, min(xa, xb), y - w // 2, max(xa, xb), y - w // 2 + w, net, group)

    def vwire(self, layer, x, ya, yb, w, net, group=None) -> Rect:
        return self.wire(layer, x - w // 2, min(ya, yb), x - w // 2 + w, max(ya, yb), net, group)

    def via(self, lo: str, hi: str, cx: int, cy: int, net, group=None, pad_lo=True, pad_hi=True) -> list:
        """One via (Magic contact area from T.VIAS, GDS cuts from T.CUTS) with its metal pads."""
        v = T.VIAS[(lo, hi)]
        c = centred(lo, cx, cy, v.size, v.size)
        out = [self._add(ViaRec(lo, hi, c.x1, c.y1, c.x2, c.y2, net), group)]
        if pad_lo:
            out.append(self._add(centred(lo, cx, cy, v.pad_lower, v.pad_lower, net), group))
        if pad_hi:
            out.append(self._add(centred(hi, cx, cy, v.pad_upper, v.pad_upper, net), group))
        return out

    def stack(self, lo: str, hi: str, cx: int, cy: int, net, group=None) -> list:
        i0, i1 = T.METALS.index(lo), T.METALS.index(hi)
        out = []
        for a, b in zip(T.METALS[i0:i1], T.METALS[i0 + 1:i1 + 1]):
            out += self.via(a, b, cx, cy, net, group)
        return out

    def cut_row(self, lo: str, hi: str, x1: int, y1: int, x2: int, y2: int, net, group=None) -> ViaRec:
        """A via area (filled with a row of cuts by the tiler)."""
        return self._add(ViaRec(lo, hi, snap(x1), snap(y1), snap(x2), snap(y2), net), group)

    def ring(self, layer: str, x1: int, y1: int, x2: int, y2: int, w: int, net, group=None) -> list[Rect]:
        """A closed rectangular ring of width w whose outer edge is (x1, y1, x2, y2)."""
        return [self.wire(layer, x1, y1, x2, y1 + w, net, group), self.wire(layer, x1, y2 - w, x2, y2, net, group),
                self.wire(layer, x1, y1, x1 + w, y2, net, group), self.wire(layer, x2 - w, y1, x2, y2, net, group)]


# ------------------------------------------------------------------ the compiled array
@dataclass
class ArrayDesign:
    spec: ArraySpec
    rec: Records
    pmap: dict                       # core (c, r) -> bit | SPARE
    grid: tuple[int, int]            # core columns, rows
    full: tuple[int, int]            # with the dummy ring
    off: int                         # 1 with a dummy ring
    pitch: tuple[int, int]           # nm
    unit: UnitGeom
    groups: dict[str, list] = field(default_factory=dict)
    notes: list[str] = field(default_factory=list)
    role: dict = field(default_factory=dict)   # instance name -> bit | SPARE | "dummy"
    top_route: list = field(default_factory=list)
    array_box: Box = (0, 0, 0, 0)

    @property
    def pitch_um(self) -> tuple[float, float]:
        return self.pitch[0] / 1000, self.pitch[1] / 1000

    def bit_net(self, b) -> str:
        return "VSS" if b == SPARE or b == "dummy" else f"B{b}"


def compile_array(spec: ArraySpec, u: UnitGeom) -> ArrayDesign:
    spec.check()
    A, R, G, S = T.ARRAY, T.RULES, T.GUARD, T.SHIELD
    (px, py), notes = array_pitch(u)
    C, Rw = grid_dims(spec.bits)
    off = 1 if spec.dummies == "ring" else 0
    NC, NR = C + 2 * off, Rw + 2 * off
    pmap = placement_map(spec.bits, spec.placement)
    rec = Records(spec.cell, spec.pins)
    rt = Router(rec)
    d = ArrayDesign(spec, rec, pmap, (C, Rw), (NC, NR), off, (px, py), u, notes=notes)
    X = lambda i: i * px
    Y = lambda j: j * py
    cx_box = lambda b: (b[0] + b[2]) // 2
    cy_box = lambda b: (b[1] + b[3]) // 2

    # ---- instances: every full-grid position; the core holds the code units, the ring the dummies
    roles: dict[tuple[int, int], object] = {}
    for j in range(NR):
        for i in range(NC):
            core = (i - off, j - off)
            roles[(i, j)] = pmap.get(core, "dummy")
    for (i, j), b in sorted(roles.items(), key=lambda t: (t[0][1], t[0][0])):
        if b == "dummy":
            name, pins = f"D{i}_{j}", {"TOP": "VSS", "BOT": "VSS"}
        else:
            name = f"U{i - off}_{j - off}"
            pins = {"TOP": "TOP", "BOT": d.bit_net(b)}
        rec.instances.append(Instance(name, spec.unit, X(i), Y(j), "R0", pins))
        d.role[name] = b

    # ---- bottom plates: via2 per unit onto its row's met2 track
    vx = snap((u.capm[2] + A["via2_capm_gap"] + T.VIAS[("met2", "met3")].pad_upper // 2 + u.strip[0]) // 2)
    if vx - T.VIAS[("met2", "met3")].pad_upper // 2 < u.capm[2] + A["via2_capm_gap"]:
        raise TedacError(f"{spec.unit}: no room for the bottom-plate via2 between capm and the BOT strip")
    trunk_order = ["VSS"] + [f"B{k}" for k in range(spec.bits)]
    clear = max(R["capm.botplate_grow"] + R["capm.botplate_space"], R["capm.space_met3_magic"])
    trunk_x = {n: snap(X(0) + u.capm[0] - clear - A["trunk_w"] // 2 - 20 - k * A["trunk_pitch"])
               for k, n in enumerate(trunk_order)}
    track_hi: dict[str, int] = {}
    track_lo: dict[str, int] = {}
    for j in range(NR):
        row = {i: d.bit_net(roles[(i, j)]) for i in range(NC)}
        nets = sorted(set(row.values()), key=trunk_order.index)
        n = len(nets)
        ymid = Y(j) + cy_box(u.met3)
        ys = {net: snap(ymid + (t - (n - 1) / 2) * A["track_pitch"]) for t, net in enumerate(nets)}
        lo_ok, hi_ok = Y(j) + u.met3[1], Y(j) + u.met3[3]
        if min(ys.values()) - A["track_w"] // 2 < lo_ok or max(ys.values()) + A["track_w"] // 2 > hi_ok:
            raise TedacError(f"{spec.unit}: {n} bottom-plate tracks do not fit under one unit row")
        for net in nets:
            xs = [X(i) + vx for i in range(NC) if row[i] == net]
            rt.hwire("met2", trunk_x[net] - 190, max(xs) + 190, ys[net], A["track_w"], net)
            rt.via("met2", "met3", trunk_x[net], ys[net], net, pad_lo=False)
            track_hi[net] = max(track_hi.get(net, -10 ** 9), ys[net])
            track_lo[net] = min(track_lo.get(net, 10 ** 9), ys[net])
        for i in range(NC):
            name = _name(d, i, j)
            rt.via("met2", "met3", X(i) + vx, ys[row[i]], row[i], group=f"unitvia:{name}", pad_lo=False)

    # ---- top plates: straps per core column, a met4 bus in every row gap of the core (below,
    # between and above the core rows), so every unit has the same TOP metal beside its bottom
    # plate wherever it sits; the bus in the middle gap leaves the array to the TOP pin
    def window(g):      # the gap under core row g (between full rows off+g-1 and off+g)
        ya = snap(Y(off + g - 1) + u.strip[3] + R["met4.space"])
        yb = snap(Y(off + g) + u.strip[1] - R["met4.space"])
        if (yb - ya < A["bus_min_w"] or Y(off + g - 1) + u.plate[3] + R["met4.space"] > ya
                or Y(off + g) + u.plate[1] - R["met4.space"] < yb):
            raise TedacError(f"{spec.unit}: the row gap leaves no room for the met4 TOP bus")
        return ya, yb
    gb = Rw // 2 if Rw >= 2 else 1
    ya, yb = window(gb)
    pcx, pcy = cx_box(u.plate), cy_box(u.plate)
    strap_x = [X(c + off) + pcx for c in range(C)]
    w0, w1 = window(0), window(Rw)
    for x in strap_x:
        d.top_route.append(rt.vwire("met4", x, w0[0], w1[1], A["strap_w"], "TOP", group="top"))
    core_x1, core_x2 = X(off) + u.met3[0], X(off + C - 1) + u.met3[2]
    for g in range(Rw + 1):
        if g != gb:
            a, b = window(g)
            d.top_route.append(rt.wire("met4", core_x1, a, core_x2, b, "TOP", group="top"))

    # ---- without dummies the outer buses run along the array's edge: a grounded met4 line beside
    # each (outside), via4 up to the sheet, shields them as the ring dummies would
    xs0 = X(NC - 1) + (u.strip[0] if off else u.strip[2] + R["met4.space"])   # exit side shields start
    sw, sg = S["side_w"], S["side_gap"]
    outer = []
    if not off:
        a0, _ = window(0)
        outer.append(rt.wire("met4", core_x1, a0 - sg - sw, core_x2, a0 - sg, "VSS", group="shield_outer"))
        _, b1 = window(Rw)
        outer.append(rt.wire("met4", core_x1, b1 + sg, xs0 if gb == Rw else core_x2, b1 + sg + sw, "VSS",
                             group="shield_outer"))
        for s in outer:
            n = max(2, (s.x2 - s.x1) // 5000 + 1)
            for t in range(n):
                x = snap(s.x1 + 1000 + t * (s.x2 - s.x1 - 2000) / (n - 1))
                rt.via("met4", "met5", x, (s.y1 + s.y2) // 2, "VSS", group="shield_outer")

    # ---- dummy top plates: a met4 jumper across to the unit's own BOT strip (its bottom plate is
    # on VSS); the jumper has the straps' width and centre line, so it covers whole rows of the
    # leaf's via3 (Magic refuses a parent shape that partially overlaps a child's contact)
    for (i, j), b in roles.items():
        if b == "dummy":
            rt.hwire("met4", X(i) + pcx - A["strap_w"] // 2, X(i) + u.strip[2], Y(j) + pcy, A["strap_w"], "VSS",
                     group="dummytop")

    # ---- VSS tie of the met5 sheet: a via3/via4 stack on the VSS trunk above the array
    top_y = Y(NR - 1) + u.met3[3]
    y_tie = snap(top_y + 1200)
    rt.stack("met3", "met5", trunk_x["VSS"], y_tie, "VSS", group="tie")
    track_hi["VSS"] = max(track_hi["VSS"], y_tie)

    # ---- guard ring around the content
    content = _bbox(rec.rects + [Rect("met3", X(0) + u.met3[0], Y(0) + u.met3[1],
                                      X(NC - 1) + u.met3[2], top_y)])
    gw = G["w"]
    ox1, oy1 = content[0] - G["margin"] - gw, content[1] - G["margin"] - gw
    ox2, oy2 = content[2] + G["margin"] + gw, content[3] + G["margin"] + gw
    ox1, oy1, ox2, oy2 = snap(ox1), snap(oy1), snap(ox2), snap(oy2)
    rt.ring("tap", ox1, oy1, ox2, oy2, gw, "VSS", group="ring")
    e = G["psdm_enc"]
    rt.ring("psdm", ox1 - e, oy1 - e, ox2 + e, oy2 + e, gw + 2 * e, "VSS", group="ring")
    rt.ring("li", ox1, oy1, ox2, oy2, gw, "VSS", group="ring")
    rt.ring("met1", ox1, oy1, ox2, oy2, gw, "VSS", group="ring")
    for lo, hi in (("tap", "li"), ("li", "met1")):
        c = T.CUTS[(lo, hi)]
        h = c.size + 2 * c.border
        m = (gw - h) // 2
        step = c.size + c.space
        # horizontal sides full length, vertical sides between them: no cut overlaps another
        rt.cut_row(lo, hi, ox1 + m, oy1 + m, ox2 - m, oy1 + m + h, "VSS", group="ring")
        rt.cut_row(lo, hi, ox1 + m, oy2 - m - h, ox2 - m, oy2 - m, "VSS", group="ring")
        rt.cut_row(lo, hi, ox1 + m, oy1 + m + h + step, ox1 + m + h, oy2 - m - h - step, "VSS", group="ring")
        rt.cut_row(lo, hi, ox2 - m - h, oy1 + m + h + step, ox2 - m, oy2 - m - h - step, "VSS", group="ring")
    # the ring's tie: where the VSS trunk crosses its bottom side
    rt.stack("met1", "met3", trunk_x["VSS"], oy1 + gw // 2, "VSS", group="ringtie")

    # ---- trunks down across the ring to the pins
    y_pin = snap(oy1 - G["outside"] - 600)
    for k, net in enumerate(trunk_order):
        if net not in track_hi:
            raise TedacError(f"{spec.cell}: net {net} has no unit")
        rt.vwire("met3", trunk_x[net], y_pin, track_hi[net] + 190, A["trunk_w"], net)

    # ---- TOP exit: bus to the pin outside the ring; side shields; met5 sheet
    x_end = snap(ox2 + G["outside"] + 600)
    bus = rt.wire("met4", core_x1, ya, x_end, yb, "TOP", group="top")
    d.top_route.append(bus)
    sides = [rt.wire("met4", xs0, ya - sg - sw, x_end, ya - sg, "VSS", group="shield_side"),
             rt.wire("met4", xs0, yb + sg, x_end, yb + sg + sw, "VSS", group="shield_side")]
    for s in sides:
        n = max(2, (s.x2 - s.x1) // 5000 + 1)
        for t in range(n):
            x = snap(s.x1 + 1000 + t * (s.x2 - s.x1 - 2000) / (n - 1))
            rt.via("met4", "met5", x, (s.y1 + s.y2) // 2, "VSS", group=f"shield_via:{sides.index(s)}")
    sm = S["sheet_margin"]
    sheet_y1 = min([Y(0) + u.met3[1], sides[0].y1] + [o.y1 for o in outer]) - sm
    sheet_y2 = max([top_y, y_tie + 590, sides[1].y2] + [o.y2 for o in outer]) + sm
    sheet_x1 = min(trunk_x["VSS"] - 590, X(0) + u.met3[0]) - sm
    rt.wire("met5", sheet_x1, sheet_y1, x_end, sheet_y2, "VSS", group="shield_sheet")

    # ---- pins
    idx = {p: i + 1 for i, p in enumerate(spec.pins)}
    rec.labels.append(Label("TOP", Rect("met4", x_end - 600, ya, x_end, yb, "TOP"), idx["TOP"]))
    for net in trunk_order:
        x = trunk_x[net]
        rec.labels.append(Label(net, Rect("met3", x - A["trunk_w"] // 2, y_pin, x + A["trunk_w"] // 2,
                                          y_pin + 600, net), idx[net]))

    d.groups = rt.groups
    d.array_box = (X(0) + u.met3[0], Y(0) + u.met3[1], X(NC - 1) + u.met3[2], top_y)
    return d


def _name(d: ArrayDesign, i: int, j: int) -> str:
    c, r = i - d.off, j - d.off
    return f"U{c}_{r}" if (c, r) in d.pmap else f"D{i}_{j}"


def _bbox(rects) -> Box:
    return (min(r.x1 for r in rects), min(r.y1 for r in rects), max(r.x2 for r in rects), max(r.y2 for r in rects))


def placement_text(pmap: dict) -> str:
    """The core grid as text, top row first: bit numbers, S for the spare."""
    cols = max(c for c, _ in pmap) + 1
    rows = max(r for _, r in pmap) + 1
    return "\n".join(" ".join("S" if pmap[(c, r)] == SPARE else str(pmap[(c, r)]) for c in range(cols))
                     for r in range(rows - 1, -1, -1))
