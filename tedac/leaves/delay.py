"""delay: the channel's R-C delay (issue 5), from design/delay.spice: Rd = 25 kOhm
res_xhigh_po IN -> OUT, Rz = 2 x 250 kOhm OUT -> VBL, C_fixed (18 units) and a 5-bit binary array
of unit MIM caps (3.44 x 3.44 um) from OUT, bit k's bottom plate to VSS through 2^k unit nfet
switches (w 0.5, one device per finger: narrower than 1 um).  The leaf draws the caps as the
placer's MIM devices (one generator instance per schematic line, m units); `tedac array` builds the
array itself for the channel.  Layout: leaves/sigleaf.py.

Bench (benches/delay.spice): VBL = 1.0 V (the buffer's REF level), IN steps 1.0 -> 1.1 V; tau =
time to 63.2 % of OUT's final step, for every code 0..31.
"""
from __future__ import annotations

from dataclasses import replace

from tedac.leaves.base import BenchSpec
from tedac.leaves.devices import Fet
from tedac.leaves.sigleaf import FULL, SHORT, SignalLeaf


class Delay(SignalLeaf):
    name = "delay"
    pins = ["IN", "OUT", "VBL", "D0", "D1", "D2", "D3", "D4", "VDD", "VSS"]
    spare_pins = ["VDD"]      # the schematic keeps VDD for the leaf frame; no device uses it

    def devices(self):
        # the schematic writes the bit switches as m = 2^k of a w = 0.5 device: one device per finger
        out = []
        for d in super().devices():
            if isinstance(d, Fet) and d.w < 1.0 and d.nf > 1:
                out += [replace(d, name=f"{d.name}_{i + 1}", nf=1) for i in range(d.nf)]
            else:
                out.append(d)
        return out

    doc = "R-C delay: res_xhigh_po Rd/Rz, C_fixed + 5-bit binary MIM array switched to VSS by nfets"

    def benches(self):
        ns = 1e9
        return [BenchSpec("delay", "delay.spice", list(FULL), {
            # nominal code 16: Rd (25 k) x (18 + 16) x 25.8 fF ~ 21 ns by design; +/-30 % is the kit's
            # R (+/-15 %) and MIM (+/-12 %) corner spread, the rest is the PZ trim's job
            "tau16": (15.0, 27.0, ns, "ns"),
            # the brief's row: delay code monotonic, |DNL| <= 0.5 LSB (LSB = (tau31 - tau0) / 31)
            # strictly monotonic: every step must exist; 0.1 ns is 1/4 of the ~0.45 ns LSB and
            # far above the bench's time resolution, so a missing or shorted bit cannot pass
            "min_step": (0.1, None, ns, "ns"),
            "dnl": (None, 0.5, 1, "LSB"),
            # the trim range the PZ cancellation needs: code 0 to 31 spans 31/18 of C_fixed
            "range": (1.5, None, 1, "x"),
        }, short=list(SHORT))]
