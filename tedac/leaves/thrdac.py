"""thrdac: the channel's threshold DAC with per-channel trim and hysteresis (issue 5), from
design/thrdac.spice: unit nfet current sources (w=1 l=8) steered by nfet switches
into R_T at THN (or THP) or into the common node X, THP - THN = 2.0 mV x T + 2.3 mV x R (two's
complement) - 3 mV x HYS.  Layout and the grouping of parallel unit sources: leaves/sigleaf.py; the
switches and their inverters are one-finger devices narrower than 1 um (the placer's narrow straps).

Folded into 5 bands (`bands`, sigleaf / rowplace.place_bands): every unit group of 4 or more fingers
(T5 32, T4 16, R4 16, ND 10, T3 8, R3 8, T2 4, R2 4) is spread over the four lower bands (T5 8 per
band, ND 3/2/2/3, ...) in the same column order, so each bit's units and the IB diode share every
band (a gradient across the bands moves them alike) and each drain track rises straight on met4; the
top band holds T1, R1, T0, R0, HYS with their switches and inverters, each bit's switches over its
units, under the resistor row.  One long row was 995 x 74 um; folded 228 x 88 um.

Bench (benches/thrdac.spice): DC operating points over all 64 threshold codes, the trim extremes and
HYS; IB = 2.5 uA (biasgen IBD).
"""
from __future__ import annotations

from tedac.leaves.base import BenchSpec
from tedac.leaves.sigleaf import FULL, SHORT, SignalLeaf


class ThrDac(SignalLeaf):
    name = "thrdac"
    pins = ["THP", "THN", "T0", "T1", "T2", "T3", "T4", "T5", "R0", "R1", "R2", "R3", "R4", "HYS", "IB",
            "VDD", "VSS"]
    doc = "6-bit threshold DAC + 5-bit two's-complement trim + hysteresis, current steering into res_xhigh_po"
    passive_order = ["RTP", "RTN", "RC"]
    bands = 5

    def benches(self):
        mv = 1e3
        b = dict(ib="2.5u")
        return [BenchSpec("thrdac", "thrdac.spice", [dict(c, **b) for c in FULL], {
            # ~2.0 mV per threshold LSB at the shaper output; +/-20 % like the channel sensitivity row
            "lsb": (1.6, 2.4, mv, "mV"),
            # monotonic over the 64 codes: every step up
            "min_step": (0.1, None, mv, "mV"),
            # the brief's row: trim range >= +/-30 mV
            "trim_lo": (None, -30.0, mv, "mV"),
            "trim_hi": (30.0, None, mv, "mV"),
            # hysteresis step (OUT of the comparator on HYS): above the comparator's trip noise,
            # below 3 threshold LSB
            "hys": (1.5, 6.0, mv, "mV"),
            "power": (None, 0.2, 1e3, "mW"),
        }, short=[dict(c, **b) for c in SHORT])]
