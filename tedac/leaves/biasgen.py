"""biasgen: the channel's signal-path bias (issue 5), from design/biasgen.spice: IBSP
(10 uA from the bias leaf) into an nfet diode, mirrored through a pfet diode to IBB, IBC, IBD
(2.5 uA each, buffer / comparator / thrdac), and a constant-gm reference (res_xhigh_po RB) with
start-up for IBS (shaper); EN low turns every output off.  Layout: leaves/sigleaf.py.

Bench (benches/biasgen.spice): IBSP = 10 uA, each output into a source at 0.6 V (the consumers'
nfet diode level); standby: EN low and IBSP off (the bias leaf's standby), I(VDD) + output currents.
"""
from __future__ import annotations

from tedac.leaves.base import BenchSpec
from tedac.leaves.sigleaf import FULL, SHORT, SignalLeaf


class BiasGen(SignalLeaf):
    name = "biasgen"
    pins = ["IBSP", "EN", "IBB", "IBS", "IBC", "IBD", "VDD", "VSS"]
    doc = "signal-path bias: IBSP mirror to IBB/IBC/IBD (2.5 uA) and a constant-gm IBS, EN low = off"
    passive_order = ["CP", "RB", "CB1"]
    res_ground_top = True



    def benches(self):
        ua = 1e6
        b = dict(ibsp="10u", vo=0.6)
        return [BenchSpec("biasgen", "biasgen.spice", [dict(c, **b) for c in FULL], {
            # mirrored outputs: the comparator, thrdac and buffer were benched at 2.5 uA; the thrdac
            # LSB (IB x R_T) has +/-20 % in all, half of it left to the resistor: +/-10 %
            "ibb": (2.25, 2.75, ua, "uA"),
            "ibc": (2.25, 2.75, ua, "uA"),
            "ibd": (2.25, 2.75, ua, "uA"),
            # constant-gm output: the shaper's gain is RL/RB, not set by this current; its bias
            # headroom and bandwidth are: 2.5 uA -40/+40 %
            "ibs": (1.5, 3.5, ua, "uA"),
            # EN low with IBSP off: leakage only (the bias leaf's standby is 0.21 uA at worst)
            "standby": (None, 0.5, ua, "uA"),
        }, short=[dict(c, **b) for c in SHORT])]
