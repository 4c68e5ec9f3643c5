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
        tt = [{"corner": "tt", "temp": t} for t in (-40, 27, 85)]
        corners = [{"corner": k, "temp": t} for k in ("ll", "hh") for t in (-40, 27, 85)]
        return [
            # the drawn and extracted unit equals the analysis' value within 10 %: extraction adds
            # about +5 % of fringe and via3 landing, common to every unit, so it cancels in the
            # bit ratios and the delay code absorbs it in the absolute delay
            BenchSpec("cap", "capunit.spice", tt,
                      {"c_unit": (0.90 * c, 1.10 * c, 1e15, "fF"),
                       # top plate (delay node) to substrate: <= 10 % of the unit keeps the
                       # code-independent load small against C_fixed (24 units)
                       "c_top_par": (None, 0.10 * c, 1e15, "fF")},
                      short=tt[1:2]),
            # kit MIM corners move this unit -15.6 % (ll) / +17.5 % (hh), plus the fringe above:
            # -20..+25 % stays inside the delay-code range (+/-38 % about code 16)
            BenchSpec("cap_corners", "capunit.spice", corners,
                      {"c_unit": (0.80 * c, 1.25 * c, 1e15, "fF")},
                      short=[{"corner": "hh", "temp": -40}, {"corner": "ll", "temp": 85}]),
        ]
