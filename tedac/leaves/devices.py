"""Device declarations of a leaf, and the geometry of the kit generators' output.

A leaf declares each device once (model, size, terminal nets).  From that the
leaf emits its SPICE line and asks Magic's `sky130::*_draw` generator to draw it;
`probe()` reads the generator's GDS back so the placer knows where the gate
contacts, source/drain strips and guard ring of every device are.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from tedac.tech import sky130 as T


def _num(v: float) -> str:
    return f"{v:g}".replace(".", "p").replace("-", "m")


@dataclass(frozen=True)
class Fet:
    name: str
    model: str      # key of T.FET_MODELS
    d: str
    g: str
    s: str
    b: str
    w: float        # um per finger
    l: float        # um
    nf: int = 1

    @property
    def kind(self) -> str:
        return T.FET_MODELS[self.model]["kind"]

    @property
    def hv(self) -> bool:
        return T.FET_MODELS[self.model]["hv"]

    @property
    def cell(self) -> str:
        return f"{self.model}_w{_num(self.w)}_l{_num(self.l)}_nf{self.nf}"

    def params(self) -> str:
        return f"w {self.w} l {self.l} nf {self.nf}"

    def spice(self) -> str:
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} {T.prim(self.model)} "
                f"w={self.w:g} l={self.l:g} m={self.nf}")

    def check(self) -> None:
        from tedac.errors import TedacError
        m = T.FET_MODELS.get(self.model)
        if m is None:
            raise TedacError(f"device {self.name}: unknown model {self.model} (known: {', '.join(T.FET_MODELS)})")
        if self.l < m["lmin"]:
            raise TedacError(f"device {self.name}: l={self.l} below {m['lmin']} for {self.model}")
        if self.w < 1.0 and (self.nf != 1 or self.w < 0.42):
            raise TedacError(f"device {self.name}: w={self.w} um per finger; the strap pattern needs w >= 1 um "
                             "(or one finger of w >= 0.42 um: the placer's narrow-device straps)")


@dataclass(frozen=True)
class Mim:
    name: str
    top: str
    bot: str
    w: float
    l: float
    m: int = 1          # units, drawn as one generator column (ny = m), plates joined by the generator
    model: str = T.MIM

    @property
    def cell(self) -> str:
        return f"{self.model}_w{_num(self.w)}_l{_num(self.l)}" + (f"_m{self.m}" if self.m > 1 else "")

    def params(self) -> str:
        # the top plate comes up on met4; the generator also brings the bottom plate to a met4 strip
        return f"w {self.w} l {self.l} nx 1 ny {self.m}"

    def spice(self) -> str:
        return (f"X{self.name} {self.top} {self.bot} {T.prim(self.model)} w={self.w:g} l={self.l:g}"
                + (f" m={self.m}" if self.m > 1 else ""))


@dataclass(frozen=True)
class Res:
    """A res_xhigh_po resistor (one generator instance; series/parallel are separate devices)."""
    name: str
    a: str
    b: str
    sub: str
    l: float
    variant: str = "0p35"

    @property
    def model(self) -> str:
        return f"res_xhigh_po_{self.variant}"

    @property
    def cell(self) -> str:
        return f"{self.model}_l{_num(self.l)}"

    def params(self) -> str:
        return f"l {self.l}"

    def spice(self) -> str:
        return f"X{self.name} {self.a} {self.b} {self.sub} {T.prim(self.model)} l={self.l:g}"

    def check(self) -> None:
        from tedac.errors import TedacError
        if self.variant not in T.RES_VARIANTS:
            raise TedacError(f"device {self.name}: unknown res_xhigh_po variant {self.variant} "
                             f"(known: {', '.join(T.RES_VARIANTS)})")
        if self.l < 0.5:
            raise TedacError(f"device {self.name}: l={self.l} um below 0.5")

    @property
    def cap(self) -> float:
        return T.mim_cap(self.w, self.l)


@dataclass(frozen=True)
class Pnp:
    """A fixed kit bipolar (sky130_fd_pr__pnp_05v5_W3p40L3p40 / _W0p68L0p68): no generator, the
    layout instances the kit cell from libs.ref by reference (kit_cell is its Magic/GDS name)."""
    name: str
    c: str
    b: str
    e: str
    model: str = "pnp_05v5_W3p40L3p40"

    @property
    def cell(self) -> str:
        return T.prim(self.model)

    @property
    def kit_cell(self) -> str:
        return T.prim("rf_" + self.model)

    def spice(self) -> str:
        return f"X{self.name} {self.c} {self.b} {self.e} {T.prim(self.model)}"


def draw_tcl(dev) -> str:
    """Magic Tcl that draws one device into a cell of its own, with the kit generator."""
    p = T.prim(dev.model)
    return (f"load {dev.cell}\n"
            f"sky130::{p}_draw [dict merge [sky130::{p}_defaults] {{{dev.params()}}}]\n"
            f"save {dev.cell}\n")


# ------------------------------------------------------------------ geometry probe
Box = tuple[int, int, int, int]


@dataclass
class FetGeom:
    bbox: Box
    diff: Box
    strips: list[Box]              # met1 source/drain strips, left to right
    gate_top: list[Box]            # met1 gate pads above the diff
    gate_bot: list[Box]            # met1 gate pads below the diff
    ring_top: Box                  # li guard-ring segments
    ring_bot: Box
    ring_inner_x: tuple[int, int]  # inner edges of the side segments (x)
    nwell: Box | None = None


@dataclass
class MimGeom:
    bbox: Box
    capm: Box
    met3: Box
    met4: Box
    top: Box | None = None          # met4 top-plate column
    bot: Box | None = None          # met4 bottom-plate strip


@dataclass
class ResGeom:
    bbox: Box
    term_top: Box                   # met1 contact heads
    term_bot: Box
    ring_top: Box                   # li guard-ring segments
    ring_bot: Box


def probe(gds: Path, dev) -> FetGeom | MimGeom:
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(dev.cell)
    if cell is None:
        raise RuntimeError(f"{gds}: the generator produced no cell {dev.cell}")

    def boxes(key):
        li = ly.find_layer(*key)
        if li is None:
            return []
        out = []
        for s in cell.begin_shapes_rec(li):
            b = s.shape().bbox().transformed(s.trans())
            out.append((b.left, b.bottom, b.right, b.top))
        return out

    bb = cell.bbox()
    bbox = (bb.left, bb.bottom, bb.right, bb.top)
    if isinstance(dev, Mim):
        m4 = _merged(cell, ly.find_layer(*T.LAYERS["met4"].gds))
        top = max(m4, key=lambda b: b[2] - b[0])
        bot = min(m4, key=lambda b: b[2] - b[0])
        return MimGeom(bbox, _union(boxes(T.LAYERS["capm"].gds)), _union(boxes(T.LAYERS["met3"].gds)),
                       _union(boxes(T.LAYERS["met4"].gds)), top, bot)
    if isinstance(dev, Res):
        m1 = sorted(boxes(T.LAYERS["met1"].gds), key=lambda b: b[1])
        li = boxes(T.LAYERS["li"].gds)
        wide = [b for b in li if b[2] - b[0] > 1000]
        return ResGeom(bbox, m1[-1], m1[0], max(wide, key=lambda b: b[3]), min(wide, key=lambda b: b[1]))
    diff = _union(boxes(T.LAYERS["diff"].gds))
    m1 = boxes(T.LAYERS["met1"].gds)
    strips = sorted([b for b in m1 if b[1] >= diff[1] - 50 and b[3] <= diff[3] + 50], key=lambda b: b[0])
    gtop = sorted([b for b in m1 if b[1] > diff[3]], key=lambda b: b[0])
    gbot = sorted([b for b in m1 if b[3] < diff[1]], key=lambda b: b[0])
    li = boxes(T.LAYERS["li"].gds)
    wide = [b for b in li if b[2] - b[0] > (diff[2] - diff[0])]
    ring_top = max(wide, key=lambda b: b[3])
    ring_bot = min(wide, key=lambda b: b[1])
    sides = [b for b in li if b[3] - b[1] > (diff[3] - diff[1]) and b not in wide]
    left = min(sides, key=lambda b: b[0])
    right = max(sides, key=lambda b: b[2])
    nw = boxes(T.LAYERS["nwell"].gds)
    if len(strips) != dev.nf + 1:
        raise RuntimeError(f"{dev.cell}: expected {dev.nf + 1} source/drain strips, found {len(strips)}")
    return FetGeom(bbox, diff, strips, gtop, gbot, ring_top, ring_bot, (left[2], right[0]),
                   _union(nw) if nw else None)


def _union(bs: list[Box]) -> Box:
    return (min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs), max(b[3] for b in bs))


def _merged(cell, layer) -> list[Box]:
    import klayout.db as db
    r = db.Region(cell.begin_shapes_rec(layer)).merged()
    return [(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in r.each()]
