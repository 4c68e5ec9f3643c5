"""shaper: the channel's differential low-pass (issue 5), from design/shaper.spice:
a degenerated nfet pair (24 fingers a side, RS/2 per side) into res_xhigh_po loads RL (pole 1), then a
passive RP-CP (pole 2); OUTP - OUTN = G (INP - INN), G ~ 5.7.  Layout: leaves/sigleaf.py (NMOS row
and the passive row; the block has no PMOS).

Bench (benches/shaper.spice): inputs at the buffer output level (1.03 V), IB = 2.5 uA (biasgen IBS).
"""
from __future__ import annotations

from tedac.leaves.base import BenchSpec
from tedac.leaves.sigleaf import FULL, SHORT, SignalLeaf


class Shaper(SignalLeaf):
    name = "shaper"
    pins = ["INP", "INN", "OUTP", "OUTN", "IB", "VDD", "VSS"]
    doc = "differential low-pass, degenerated nfet pair into res_xhigh_po loads + RC pole, gain ~5.7"
    columns = [("N0", None), ("NT", None), ("N1", None), ("N2", None)]
    passive_gap = 3200
    passive_order = ["CB", "RSA1", "RSA2", "RSA3", "RSA4", "RSB1", "RSB2", "RSB3", "RSB4",
                     "RLA1", "RLA2", "RPA", "CPB", "RLB1", "RLB2", "RPB", "CPA"]

    def benches(self):
        b = dict(cm=1.03, ib="2.5u")
        return [BenchSpec("shaper", "shaper.spice", [dict(c, **b) for c in FULL], {
            # the channel's sensitivity row (6 mV/fC +/-20 %) rides on this gain: 5.7 +/-20 %
            "gain": (4.56, 6.84, 1, "x"),
            # two poles for a <= 20 ns peaking time: the -3 dB point stays above 30 MHz; below
            # 150 MHz so the series noise is band-limited
            "f3db": (30.0, 150.0, 1e-6, "MHz"),
            # output common mode inside the comparator's input range
            "vcm_out": (1.1, 1.5, 1, "V"),
            "power": (None, 0.8, 1e3, "mW"),
        }, short=[dict(c, **b) for c in SHORT + LOW_SUPPLY])]


# the full form's failing conditions (specs/unmet.yaml: vcm_out under 1.1 V at ss/fs, 1.62 V): in the CI form
# too, so that CI sees what `make` sees and a fixed or an unlisted failure fails the tests
LOW_SUPPLY = [dict(corner=k, vdd=1.62, temp=t) for k in ("ss", "fs") for t in (-40, 27)]
