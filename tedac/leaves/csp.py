"""csp: charge-sensitive preamplifier for negative input charge (sMDT anode electrons).

The devices come from the designer's schematic, design/csp.spice
(read by leaves/spiceparse.py): a PMOS-input telescopic cascode (M1 7/0.35 um x 114
fingers at 0.33 mA; 0.25 mA of it is bled to VSS by a resistor, so the cascode branch
and its current source M4 carry only 80 uA: M4's drain noise adds to M1's at the output),
Cf = 20 MIM units (0.516 pF) || Rf = 4 x 250 kOhm res_xhigh_po (tau_f 516 ns), Cinj = 4 units from TP, an EN-controlled bias with a ~0.45 us reset
delay.  Hand analysis: docs/spec-analysis.md (csp section).

Layout: two transistor rows and a passive row (tedac/compiler/rowplace.py).  M1 is
one multi-finger device whose gates are joined by one met1 strap; it sits at the left
end of the PMOS row next to the reset switches, Cf, Cinj and the last Rf segment, so
the IN track is short.  M1 sits in its own n-well (tied by the generator's n-tap ring) inside
a p-tap substrate guard ring tied to VSS (placer option `guard`; docs/csp-layout.md).
"""
from __future__ import annotations

from pathlib import Path

from tedac.compiler.rowplace import place_rows
from tedac.leaves import spiceparse
from tedac.leaves.base import BenchSpec, Leaf, schematic
from tedac.leaves.devices import Fet, Mim, Res
from tedac.tech import sky130 as T

CSP_ENC = 1240     # e- rms at Cdet 10 pF through the bench CR-RC: the csp's share of the channel's 1500
SCHEMATIC = schematic("csp")


class Csp(Leaf):
    name = "csp"
    pins = ["IN", "OUT", "TP", "EN", "IBIAS", "VDD", "VSS"]
    doc = ("PMOS-input charge-sensitive preamp, Cf 20 MIM units || Rf 4x250 kOhm, Cinj 4 units from TP, "
           "EN (high = on), IBIAS 10 uA into the pin")
    input_scale = 1.0     # planted fault: 0.5 (M1 and its current source M4 halved, bleed XRBLB dropped)

    def _parsed(self):
        pins, devs = spiceparse.read(SCHEMATIC, "csp")
        assert pins == self.pins, pins
        if self.input_scale != 1.0:
            out = []
            for d in devs:
                if d.name == "RBLB":
                    continue
                if d.name in ("M1", "M4"):
                    d = Fet(d.name, d.model, d.d, d.g, d.s, d.b, d.w, d.l, max(1, round(d.nf * self.input_scale)))
                out.append(d)
            devs = out
        return devs

    def devices(self):
        return self._parsed()

    # NMOS and PMOS columns; the input side (reset switches, M1) at the left next to Cf/Cinj/Rf
    columns = [("RSN", "RSP"), ("SO", "M1"), ("M3", "M2"), ("M4", None), ("MSBL", "CCP"),
               ("CCN", "MPB"), ("MNC", "MP6"), ("MB", "SP"), ("RP1", "I1P"), ("SPF", "I2P"),
               ("M5", "I3P"), ("RN1", "I4P"), ("RN2", "SNBP"), ("SNB", "SPFP"), ("CNB", None),
               ("SN", None), ("SB", None), ("I1N", None), ("I2N", None), ("I3N", None), ("I4N", None)]
    # passive row, left to right: the input-node passives first
    passive_order = ["CI", "CF", "RF4", "RF3", "RF2", "RF1", "RBLA", "RBLB", "RD1", "RD2", "RD3", "RD4", "CD"]

    # channel tracks, bottom to top: IN beside the static TP; the M4 gate filter node nbf between quiet
    # bias nets (IBIAS, nbm), far from the reset/enable lines whose edges would kick it (an nbf-rst
    # neighbour pair coupled 5 fF and tripled the post-layout enable settling)
    track_order = ["IN", "TP", "j3", "j2", "j1", "bl", "x", "OUT", "y", "vcn", "vcpf", "vcp", "IBIAS", "nbf",
                   "nbm", "EN", "enbuf", "enb", "rstb", "rst", "dl1", "dl2", "dl3", "dly"]

    def layout(self, geoms):
        devs = self.layout_devices()
        fets = [d for d in devs if isinstance(d, Fet)]
        by = {d.name: d for d in devs if isinstance(d, (Res, Mim))}
        passives = [by[n] for n in self.passive_order if n in by]
        names = {f.name for f in fets}
        cols = [(a if a in names else None, b if b in names else None) for a, b in self.columns]
        return place_rows(self.name, self.pins, fets, geoms, cols, ground="VSS",
                          wide={"VDD": 800, "OUT": 600}, passives=passives, passive_gap=3200,
                          track_order=self.track_order, guard=["M1"])

    def benches(self):
        base = dict(cdet="10p", cload="0.15p", tsh="16n")
        full = [dict(corner=k, vdd=v, temp=t, **base)
                for k in T.CORNERS for v in T.VDD.values() for t in T.TEMPS]
        c = {n: dict(corner=k, vdd=v, temp=t, **base) for n, (k, v, t) in {
            "tt": ("tt", 1.8, 27),
            "enc": ("ff", 1.62, 85),     # ENC-worst and slowest rise: lowest gm/Id, hottest, least headroom
            "leak": ("ff", 1.98, 85),    # standby leakage, highest power
            "slow": ("ss", 1.62, -40),   # slowest bias start-up
        }.items()}
        mvfc = 1e-12          # V/C -> mV/fC
        gain = (1.55, 2.33, mvfc, "mV/fC")    # Cf 0.516 pF -> 1.94 mV/fC +/-20 % (docs/spec-analysis.md sec. 1)
        # The ENC row (1500 e-) is the channel's. The csp's own share, measured through the bench's ideal
        # CR-RC, is 1240 e- at Cdet 10 pF (docs/spec-analysis.md sec. 13b): the blocks after it add ~480 e-
        # in quadrature, leaving sqrt(1500^2 - 480^2) = 1421 e- for the csp inside the channel, and the
        # channel's real shaping reads the csp 1.147x higher than the CR-RC does (1468 vs 1280 e-).
        # At 5 pF the same budget holds; at 20 pF it scales with the total input capacitance
        # C_T = Cdet + 2.8 pF (series noise ~ C_T): 1240 * 22.8 / 12.8 = 2209 e-.
        enc = lambda lim: {"enc": (None, lim, 1, "e-")}
        mc = [dict(corner=T.MC_CORNER, vdd=1.8, temp=27, cdet="10p", nmc=30, seed=1)]
        return [
            BenchSpec("gain", "csp_gain.spice", full, {
                "gain_fit": gain, "gain_tp20": gain,
                "lin_err_pct": (None, 1.0, 1, "%"),           # 5-100 fC, against the LSQ line through 0
                "rise_max": (None, 10.0, 1e9, "ns"),          # 10-90 %, 5-100 fC, Cdet 10 pF
                "overshoot": (None, 20, 100, "%"),            # a 2nd-order loop with PM 45 deg overshoots 23 %
                "ac_peak": (None, 1.30, 1, "x"),              # transimpedance peaking; PM 45 deg peaks ~1.3
                "power": (None, 0.9, 1e3, "mW"),              # CSP share of the 3 mW channel budget
            }, short=[c["tt"], c["enc"]]),
            BenchSpec("noise", "csp_noise.spice", full, enc(CSP_ENC), short=[c["tt"], c["enc"]]),
            BenchSpec("noise_5p", "csp_noise.spice", [dict(x, cdet="5p") for x in full], enc(CSP_ENC),
                      short=[dict(c["enc"], cdet="5p")]),
            BenchSpec("noise_20p", "csp_noise.spice", [dict(x, cdet="20p") for x in full],
                      enc(round(CSP_ENC * 22.8 / 12.8)),
                      short=[dict(c["enc"], cdet="20p")]),
            BenchSpec("recovery", "csp_recovery.spice", full, {
                "rec_err_pct": (-5.0, 5.0, 1, "%"),          # 5 fC 1 us after 100 fC vs 5 fC alone
                "rec_err_crrc_pct": (-5.0, 5.0, 1, "%"),     # the same through the bench CR-RC
                "rate_gain_ratio": (0.95, 1.05, 1, "x"),     # 10th vs 1st hit of a 1 MHz x 100 fC train
                "rate_vout_max": (None, 1.55, 1, "V"),       # OUT stays below saturation at 1 MHz x 100 fC
            }, short=[c["enc"]]),
            BenchSpec("enable", "csp_enable.spice", [dict(x, irefstby="0") for x in full], {
                "istby_vdd": (None, 0.2, 1e6, "uA"),          # EN low
                "t_settle": (None, 2.0, 1e6, "us"),           # OUT within 1 mV of final after EN rises
            }, short=[dict(c["leak"], irefstby="0")]),
            BenchSpec("mc", "csp_mc.spice", mc, {
                "mc_ok": (30, 30, 1, "runs"),
                "vout_sigma": (None, 10.0, 1e3, "mV"),
            }),
        ]
