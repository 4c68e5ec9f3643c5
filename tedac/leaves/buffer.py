"""buffer: the channel's unity-gain follower (issue 5), from design/buffer.spice: a
pfet source follower (bulk = source, own n-well) at 32 x IB, its current-source gate filtered by
res_xhigh_po + MIM, and REF, a 1/8 replica with its gate at VSS (the delay's Rz return).
Layout: leaves/sigleaf.py (the follower's and the replica's wells are their own top-rail segments,
tied to the OUT and REF tracks).

Bench (benches/buffer.spice): IN at VSS (the AC-coupled level), OUT into 0.5 pF, IB = 2.5 uA.
"""
from __future__ import annotations

from tedac.leaves.base import BenchSpec
from tedac.leaves.sigleaf import FULL, SHORT, SignalLeaf


class Buffer(SignalLeaf):
    name = "buffer"
    pins = ["IN", "OUT", "REF", "IB", "VDD", "VSS"]
    doc = "pfet source follower (32 x IB) with filtered bias and a 1/8 replica REF"
    passive_gap = 3200
    passive_order = ["RF", "CF", "CR"]

    def benches(self):
        b = dict(cm=0, ib="2.5u", cload="0.5p")
        return [BenchSpec("buffer", "buffer.spice", [dict(c, **b) for c in FULL], {
            # a follower: the channel's sensitivity row carries it at ~1 (+5/-10 %)
            "gain": (0.90, 1.05, 1, "x"),
            # no pole of its own inside the shaper's band (30-150 MHz)
            "f3db": (150.0, None, 1e-6, "MHz"),
            # REF must sit at OUT's quiescent level: the delay node's baseline error
            "ref_err": (-10.0, 10.0, 1e3, "mV"),
            "power": (None, 0.4, 1e3, "mW"),
        }, short=[dict(c, **b) for c in SHORT])]
