"""capunit_mim_m3: the unit capacitor of the 5-bit binary-weighted delay array.

Ports and layers (the array compiler tiles it by abutment on `pitch`):
  TOP  met4 -- the MIM top plate (capm, via3 to met4); it is the delay node,
              so its route runs on met4 and the met5 above stays free for a
              grounded shield.
  BOT  met3 -- the bottom plate; bits are switched from here.
The unit size comes from docs/spec-analysis.md (Decisions): matching for
DNL <= 0.5 LSB and the delay range set the area.
"""
from __future__ import annotations

from tedac.compiler.records import Instance, Label, Rect, Records
from tedac.leaves.base import BenchSpec, Leaf
from tedac.leaves.devices import Mim
from tedac.tech import sky130 as T

UNIT_W = 3.44   # um, cap_mim_m3_1 w (docs/spec-analysis.md, Decisions: 25.8 fF)
UNIT_L = 3.44   # um


class CapUnit(Leaf):
    name = "capunit_mim_m3"
    pins = ["TOP", "BOT"]
    doc = f"unit MIM capacitor {UNIT_W}x{UNIT_L} um (cap_mim_m3_1), top plate on met4, bottom on met3"

    def devices(self):
        return [Mim("C0", "TOP", "BOT", UNIT_W, UNIT_L)]

    @property
    def c_nominal(self) -> float:
        return T.mim_cap(UNIT_W, UNIT_L)

    def layout(self, geoms):
        d = self.layout_devices()[0]
        g = geoms[d.cell]
        # place the generator cell with its bbox at the origin plus half the met3 spacing,
        # so cells abutted on `pitch` keep capm.2a and met3 spacing between units
        m = max(T.RULES["capm.space"], T.RULES["met3.space"])
        ox, oy = m // 2 - g.bbox[0], m // 2 - g.bbox[1]
        rec = Records(self.name, self.pins)
        rec.instances.append(Instance("C0", d.cell, ox, oy))
        m3 = [v + o for v, o in zip(g.met3, (ox, oy, ox, oy))]
        m4 = [v + o for v, o in zip(g.met4, (ox, oy, ox, oy))]
        cx, cy = (m4[0] + m4[2]) // 2 // 5 * 5, (m4[1] + m4[3]) // 2 // 5 * 5
        rec.labels.append(Label("TOP", Rect("met4", cx - 200, cy - 200, cx + 200, cy + 200), 1))
        rec.labels.append(Label("BOT", Rect("met3", m3[0], m3[1], m3[0] + 300, m3[1] + 300), 2))
        # an empty outline on the cell boundary: the array pitch
        w = g.bbox[2] - g.bbox[0] + m
        h = g.bbox[3] - g.bbox[1] + m
        self.pitch = (w, h)
        rec.rects.append(Rect("met3", m3[0], m3[1], m3[2], m3[3], "BOT"))
        rec.boundary = (0, 0, w, h)
        return rec

    def benches(self):
        c = self.c_nominal * 1e15
        conds = [{"corner": k, "temp": t} for k in ("tt", "ll", "hh") for t in (-40, 27, 85)]
        return [BenchSpec("cap", "capunit.spice", conds,
                          # limits: the kit's MIM corners are +/-12 %; we allow +/-15 % around nominal
                          {"c_unit": (0.85 * c, 1.15 * c, 1e15, "fF")},
                          short=[{"corner": "tt", "temp": 27}])]
