"""bias: the channel's bias currents from a pnp_05v5 PTAT core with start-up and enable.

The devices come from the designer's schematic, design/bias.spice (read by
leaves/spiceparse.py): Q1 (1x) and Q2A..H (8x) sky130_fd_pr__pnp_05v5_W3p40L3p40, an nfet OTA
forcing V(VA) = V(VB), so dVBE = U_T ln 8 sits across R1 + R2 (2 x 7.4 um res_xhigh_po_1p41):
a 2.5 uA PTAT core current, mirrored x4 to IB1 (10 uA, the csp's IBIAS) and IB2 (10 uA, the
signal path's IBSP), both sourced into the pin.  Start-up: while the core's NB line is low, the
long pfets MSUA/MSUB pull X up (to VDD: no clamp, so MST turns fully on -- a diode clamp on X
made wake-up 0.92 us at sf/-40 C/1.62 V, 0.63 us without) and MST pulls the mirror gate PG down;
once the core runs, MSN holds X low.  EN low: PG to VDD, NB and X to VSS, the start-up path off (standby = leakage).
Hand analysis and measured figures: docs/spec-analysis.md (bias section).

Layout: FETs and R1/R2 by the row placer (tedac/compiler/rowplace.py); right of them a 5 x 5
array of the kit pnp cell (instanced by reference from libs.ref): Q1 in the centre, Q2A..H
around it (common centroid), a ring of 16 dummies (all terminals VSS).  Bases are tied to the
collector ring (VSS) with li bridges, collector rings are joined across the array and strapped
to the ground rail; the E2 emitters share a met2 ring; VA and E2 leave on met3/met4 to their
channel tracks, which are extended to the right.
"""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

from tedac.compiler.records import Instance, Rect
from tedac.compiler.rowplace import place_rows
from tedac.leaves import spiceparse
from tedac.leaves.base import BenchSpec, Leaf, schematic
from tedac.leaves.devices import Fet, Pnp, Res
from tedac.tech import sky130 as T

SCHEMATIC = schematic("bias")

# kit cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 (libs.ref GDS), nm from the cell origin
PNP_SIZE = 6700
COLL = (130, 625)      # collector li ring: outer edge, inner edge (width 495)
BASE = (945, 1305)     # base li ring: outer, inner
EMIT_LI = 1615         # emitter li square 1615..5085; emitter met1 1825..4875
MID = 3350
PITCH = 6440           # tap rings of neighbours coincide (130 nm of each cell overlap); n-bases 1.27 um apart


class Bias(Leaf):
    name = "bias"
    pins = ["EN", "IB1", "IB2", "VDD", "VSS"]
    doc = ("pnp 1:8 PTAT current reference (OTA-forced dVBE/R, res_xhigh_po), EN gating, start-up; "
           "IB1 = 10 uA (csp IBIAS), IB2 = 10 uA (signal path IBSP), both sourced")
    drop: tuple = ()      # planted fault: devices removed from schematic and layout alike

    def devices(self):
        pins, devs = spiceparse.read(SCHEMATIC, "bias")
        assert pins == self.pins, pins
        return [d for d in devs if d.name not in self.drop]

    def spice(self) -> str:
        # mult = fingers on every FET: the kit's mismatch terms scale with 1/sqrt(l*w*mult), and m=
        # alone leaves mult = 1 (one finger's sigma for the whole device, as if it were not split).
        # netgen drops mult from the comparison; the extracted netlist has every finger anyway.
        return "\n".join(l + f" mult={l.split('m=')[1]}" if l.startswith("XM") and " m=" in l else l
                         for l in super().spice().split("\n"))

    def layout_devices(self):
        """What the generators draw (the pnps are kit cells placed by layout())."""
        return [d for d in self.devices() if not isinstance(d, Pnp)]

    nmos = ["MIN", "MNEN", "MXEN", "MSD", "MSN", "MST", "MNB", "MT", "MA1", "MA2"]
    pmos = ["MIP", "MPEN", "MSUA", "MSUB", "ML1", "ML2", "MP1", "MP2", "MP3", "MO1", "MO2"]

    def layout(self, geoms):
        devs = self.layout_devices()
        fets = [d for d in devs if isinstance(d, Fet)]
        names = {f.name for f in fets}
        n = [x for x in self.nmos if x in names]
        p = [x for x in self.pmos if x in names]
        cols = [(n[i] if i < len(n) else None, p[i] if i < len(p) else None) for i in range(max(len(n), len(p)))]
        res = [d for d in devs if isinstance(d, Res)]
        rec = place_rows(self.name, self.pins, fets, geoms, cols, ground="VSS", passives=res)
        self._pnp_array(rec, [d for d in self.devices() if isinstance(d, Pnp)])
        return rec

    # ------------------------------------------------------------------ the pnp array
    def _pnp_array(self, rec, pnps):
        by_e: dict[str, list] = {}
        for q in pnps:
            if q.c != "VSS" or q.b != "VSS":
                raise AssertionError(f"{q.name}: the array expects collector and base at VSS")
            by_e.setdefault(q.e, []).append(q)
        unit, group, dummies = by_e.get("VA", []), by_e.get("E2", []), by_e.get("VSS", [])
        if len(unit) != 1 or len(group) != 8 or len(dummies) != 16:
            raise AssertionError(f"pnp array wants 1 (VA) + 8 (E2) + 16 dummies, got "
                                 f"{len(unit)} + {len(group)} + {len(dummies)}")
        rail_h = T.PLACE["rail_height"]
        x_right = max(r.x2 for r in rec.rects)
        x_col = {"VA": x_right + 1000, "E2": x_right + 2400}
        x0, y0 = x_right + 4000, rail_h + 1500
        inner = [(i, j) for j in (1, 2, 3) for i in (1, 2, 3) if (i, j) != (2, 2)]
        ring = [(i, j) for j in range(5) for i in range(5) if not (1 <= i <= 3 and 1 <= j <= 3)]
        place = {(2, 2): unit[0]} | dict(zip(inner, group)) | dict(zip(ring, dummies))

        def c(i, j):
            return x0 + i * PITCH + MID, y0 + j * PITCH + MID

        li = lambda *b: rec.rects.append(Rect("li", *b, "VSS"))
        for (i, j), q in place.items():
            ox, oy = x0 + i * PITCH, y0 + j * PITCH
            rec.instances.append(Instance(q.name, q.kit_cell, ox, oy))
            s = PNP_SIZE
            # base ring to collector ring, four sides
            li(ox + COLL[1] - 200, oy + MID - 250, ox + BASE[0] + 200, oy + MID + 250)
            li(ox + s - BASE[0] - 200, oy + MID - 250, ox + s - COLL[1] + 200, oy + MID + 250)
            li(ox + MID - 250, oy + COLL[1] - 200, ox + MID + 250, oy + BASE[0] + 200)
            li(ox + MID - 250, oy + s - BASE[0] - 200, ox + MID + 250, oy + s - COLL[1] + 200)
            if q.e == "VSS":   # dummy: emitter to the base ring too
                li(ox + BASE[1] - 200, oy + MID - 250, ox + EMIT_LI + 200, oy + MID + 250)
            # collector rings of neighbours joined (right and up)
            if i < 4:
                li(ox + s - COLL[1] + 100, oy + 1500, ox + PITCH + COLL[1] - 100, oy + 2200)
            if j < 4:
                li(ox + 1500, oy + s - COLL[1] + 100, ox + 2200, oy + PITCH + COLL[1] - 100)
            if j == 0:         # bottom row: collector ring down to the ground rail
                cx, cy = ox + MID, oy + 380   # mid of the collector ring (130..625)
                rec.via_stack("li", "met3", cx, cy, net="VSS")
                rec.rects.append(Rect("met3", cx - 400, 0, cx + 400, cy, "VSS"))
            if q.e != "VSS":
                cx, cy = c(i, j)
                rec.via_stack("met1", "met2", cx, cy, w=1500, h=1500, net=q.e)
        # E2: a met2 ring through the eight emitters
        w = 400
        (ax, ay), (bx, by) = c(1, 1), c(3, 3)
        for r in ((ax - w, ay - w, bx + w, ay + w), (ax - w, by - w, bx + w, by + w),
                  (ax - w, ay - w, ax + w, by + w), (bx - w, ay - w, bx + w, by + w)):
            rec.rects.append(Rect("met2", *r, "E2"))
        # exits: VA from the centre, E2 from (1, 1), on met3 to the left, met4 to the track
        exits = {"VA": c(2, 2), "E2": c(1, 1)}
        for net, (cx, cy) in exits.items():
            rec.via_stack("met2", "met3", cx, cy, net=net)
            xc = x_col[net]
            rec.rects.append(Rect("met3", xc - w, cy - w, cx + w, cy + w, net))
            rec.via_stack("met3", "met4", xc, cy, net=net)
            tr = rec.named[f"track:{net}"]
            ty = (tr.y1 + tr.y2) // 2
            if abs(ty - cy) < 2000:   # the track's via pad would sit a notch away from the met3 run
                rec.rects.append(Rect("met3", xc - w, min(cy, ty) - w, xc + w, max(cy, ty) + w, net))
            rec.rects.append(Rect("met4", xc - 200, min(cy, ty) - 200, xc + 200, max(cy, ty) + 200, net))
            rec.via_stack("met2", "met4", xc, ty, net=net)
            rec.rects.append(Rect("met2", tr.x2 - 400, tr.y1, xc + 400, tr.y2, net))
        # ground rail under the array
        rec.rects.append(Rect("met3", 0, 0, x0 + 5 * PITCH + 1000, rail_h, "VSS"))

    def benches(self):
        C, TE = T.CORNERS, T.TEMPS
        ua = lambda lo, hi: (lo, hi, 1e6, "uA")
        # output window: 10 uA nominal (csp IBIAS, signal-path IBSP); the core is PTAT, so the
        # current follows T/300 K: -22 % at -40 C, +19 % at 85 C (docs/spec-analysis.md, bias)
        win = ua(7.0, 13.0)
        ok = (1, 1, 1, "")
        # DC: three sweep steps per direction (solver debris is resolved per grid point); the
        # short (CI) form sweeps once at 20 mV: an extracted sweep costs ~35 s
        # (one extracted condition takes ~5 min: the corner/temperature extremes only)
        dc = [dict(corner=k, temp=t, vdd=1.8, nsweep=3)
              for k, t in (("tt", 27), ("ss", -40), ("ff", 85), ("sf", -40), ("fs", 85))]
        # ramps end at the lowest supply (least start-up headroom); every corner at -40 and 85 C
        ramp = [dict(corner=k, temp=t, vdd=T.VDD["min"], tramp=r) for k in C for t in (-40, 85)
                for r in ("1u", "1m")] + [dict(corner="tt", temp=27, vdd=T.VDD["min"], tramp=r) for r in ("1u", "1m")]
        en = [dict(corner=k, temp=t, vdd=v) for k in C for t in (-40, 85) for v in (T.VDD["min"], T.VDD["max"])] + [
            dict(corner="tt", temp=27, vdd=1.8)]
        mc = [dict(corner="tt_mm", temp=27, vdd=1.8), dict(corner="ss_mm", temp=-40, vdd=1.62),
              dict(corner="ff_mm", temp=85, vdd=1.98)]
        return [
            # supply swept 0 -> 1.98 -> 0 V: no zero-current state, up and down agree
            BenchSpec("dc", "bias_dc.spice", dc, {
                "startup_ok": ok, "dc_bad": (0, 0, 1, ""), "dc_isolated": (0, 2, 1, "pts"), "ib1_min": win,
                "updn_err": (None, 1.0, 100, "%")},
                short=[dict(corner="ss", temp=-40, vdd=1.8, nsweep=1)]),
            # supply ramps of 1 us and 1 ms: the start-up check (a missing start-up device fails here)
            BenchSpec("ramp", "bias_ramp.spice", ramp, {"startup_ok": ok, "ib1": win, "ib2": win},
                      short=[dict(corner="ss", temp=-40, vdd=1.62, tramp=r) for r in ("1u", "1m")]),
            # EN low 10 us then high: standby current (core + the two mirror loads), wake-up to 1 %
            BenchSpec("enable", "bias_enable.spice", en, {
                "istby": (None, 0.3, 1e6, "uA"),        # aim 0.3 uA of the channel's 1 uA standby row
                "t_wake": (None, 1.0, 1e6, "us"),       # bias share of the <= 2 us enable-to-baseline
                "t_wake2": (None, 1.0, 1e6, "us"),
                "ib1": win, "ib2": win,
                "idd_on": (None, 50, 1e6, "uA")},
                short=[dict(corner="ff", temp=85, vdd=1.98), dict(corner="sf", temp=-40, vdd=1.62)]),
            # mismatch, 30 fixed seeds
            BenchSpec("mc", "bias_mc.spice", mc, {
                "mc_fail": (0, 0, 1, "runs"),
                # 3 sigma <= 18 % on top of the PTAT spread; csp ENC moves ~ I^-1/2 (docs/spec-analysis.md)
                "ib1_sigma": (None, 0.6, 1e6, "uA"),
                "ratio_sigma": (None, 2.0, 100, "%")},   # IB2/IB1 matching
                short=mc[:1]),
        ]
