"""Placement records: the single source of truth of a compiled block.

Instances (cell, position), rectangles on routing layers, vias, and labelled pins,
all in integer nanometres.  The Magic Tcl writer, the klayout.db tiler and the
checks all read these records; nothing re-derives geometry elsewhere.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from tedac.tech import sky130 as T


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str | None = None

    def __post_init__(self):
        g = T.RULES["grid"]
        for v in (self.x1, self.y1, self.x2, self.y2):
            if v % g:
                raise ValueError(f"off-grid coordinate {v} nm on {self.layer}")
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")

    @property
    def w(self) -> int:
        return self.x2 - self.x1

    @property
    def h(self) -> int:
        return self.y2 - self.y1

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy, self.net)

    def overlaps(self, o: "Rect") -> bool:
        return self.x1 < o.x2 and o.x1 < self.x2 and self.y1 < o.y2 and o.y1 < self.y2


def snap(v: float) -> int:
    g = T.RULES["grid"]
    return int(round(v / g)) * g


def centred(layer: str, cx: int, cy: int, w: int, h: int, net=None) -> Rect:
    """Rectangle centred on (cx, cy), corners snapped outward onto the grid."""
    g = T.RULES["grid"]
    x1 = (cx - w // 2) // g * g
    y1 = (cy - h // 2) // g * g
    return Rect(layer, x1, y1, x1 + -(-w // g) * g, y1 + -(-h // g) * g, net)


@dataclass(frozen=True)
class ViaRec:
    """A via (Magic contact) between two adjacent metals, as an area; Magic fills it with cuts."""
    lower: str
    upper: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str | None = None


@dataclass(frozen=True)
class Label:
    net: str
    rect: Rect
    port: int   # 1-based port index (pin order of the subcircuit)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    x: int
    y: int
    orient: str = "R0"   # R0 R90 R180 R270 MX MY M45 M135 (the tiler maps these to klayout.db transformations)
    # leaf pin -> net of the block (the netlister reads it); empty for a leaf's own devices
    pins: dict = field(default_factory=dict, compare=False, hash=False)


@dataclass
class Records:
    cell: str
    pins: list[str]
    instances: list[Instance] = field(default_factory=list)
    rects: list[Rect] = field(default_factory=list)
    vias: list[ViaRec] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    named: dict[str, Rect] = field(default_factory=dict)   # shapes others refer to, e.g. "track:A"

    def bbox(self) -> tuple[int, int, int, int]:
        xs, ys = [], []
        for r in self.rects:
            xs += [r.x1, r.x2]
            ys += [r.y1, r.y2]
        return min(xs), min(ys), max(xs), max(ys)

    def via_stack(self, lo: str, hi: str, cx: int, cy: int, w: int = 0, h: int = 0, net=None):
        """Contacts from metal `lo` up to metal `hi` centred on (cx, cy), each with pads that
        meet both enclosure rules; w/h widen the contact area (Magic fills it with cuts)."""
        i0, i1 = T.METALS.index(lo), T.METALS.index(hi)
        for a, b in zip(T.METALS[i0:i1], T.METALS[i0 + 1:i1 + 1]):
            v = T.VIAS[(a, b)]
            cw, ch = max(v.size, w), max(v.size, h)
            c = centred(a, cx, cy, cw, ch)
            self.vias.append(ViaRec(a, b, c.x1, c.y1, c.x2, c.y2, net))
            for layer, pad in ((a, v.pad_lower), (b, v.pad_upper)):
                pw, ph = cw + pad - v.size, ch + pad - v.size
                if layer not in (lo, hi):   # a pad that only joins two vias must meet minimum area
                    area = T.RULES.get(f"{layer}.area", 0)
                    while pw * ph < area:
                        pw, ph = pw + 10, ph + 10
                self.rects.append(centred(layer, cx, cy, pw, ph, net))
