"""accouple: the channel's AC coupling (issue 5), from design/accouple.spice: 3 x 30x30
MIM (5.5 pF, top plate on A) from the CSP output to A, A returned to VSS through 10 x res_xhigh_po
(~2.5 MOhm, tau ~14 us, fc 11.6 kHz, 10.6 kHz extracted), and an enable one-shot (4 res_xhigh_po + 2 pF MIM, an inverter) whose nfet clamps A to VSS
while EN is low and ~1 us after EN rises.  Layout: leaves/sigleaf.py (the VSS-ended resistors are
drawn with VSS on top).

Bench (benches/accouple.spice): CSP driven (AC 1 V), A loaded by the buffer input (CLOAD = 20 fF; the buffer schematic measures 12.5 fF); enable:
CSP ramps at 0.1 V/us, EN rises at 2 us, release = time after EN when A leaves the clamp (20 mV).
"""
from __future__ import annotations

from tedac.leaves.base import BenchSpec
from tedac.leaves.sigleaf import FULL, SHORT, SignalLeaf


class AcCouple(SignalLeaf):
    name = "accouple"
    pins = ["CSP", "A", "EN", "VDD", "VSS"]
    doc = "AC coupling 5.5 pF MIM into 2.5 MOhm res_xhigh_po to VSS, clamped by an enable one-shot"
    res_ground_top = True

    def benches(self):
        b = dict(cload="20f")   # the buffer input: 12.5 fF at tt (ngspice AC, 1 MHz), rounded up
        return [BenchSpec("accouple", "accouple.spice", [dict(c, **b) for c in FULL], {
            # the signal passes: the coupling divider (CC against A's parasitics and the buffer input)
            # costs at most 5 % of the channel's +/-20 % sensitivity budget
            "gain": (0.95, 1.05, 1, "x"),
            # low-frequency corner: droop over the 185 ns maximum drift time <= 5 % (tau >= 3.7 us,
            # fc <= 43 kHz); baseline back within 5 tau <= 100 us after a burst (fc >= 8 kHz)
            "fc": (8.0, 43.0, 1e-3, "kHz"),
            # A held at VSS while EN is low (CSP ramping), in mV
            "clamp_hold": (None, 20.0, 1e3, "mV"),
            # the clamp lets go after the csp has woken (>= 0.3 us) and early enough that the channel's
            # enable row (baseline within 1 mV 2 us after EN) keeps 0.2 us for the settling
            "release": (0.3, 1.8, 1e6, "us"),
        }, short=[dict(c, **b) for c in SHORT])]
