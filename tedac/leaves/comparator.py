"""comparator: the channel's continuous-time comparator (issue 5), from
design/comparator.spice: two nfet pairs (signal INP-INN, threshold THP-THN) into
shared pfet diode loads with a cross-coupled boost, a mirror output stage and two inverters; OUT
is high while INP-INN > THP-THN.  Layout and the grouping of parallel fingers: leaves/sigleaf.py.

Bench (benches/comparator.spice): inputs at the shaper's output common mode (1.29 V), threshold
pair at the thrdac's (1.21 V), both taken as offsets below VDD; THP-THN = 20 mV; IB = 2.5 uA (biasgen IBC).
"""
from __future__ import annotations

from tedac.leaves.base import BenchSpec
from tedac.leaves.sigleaf import FULL, SHORT, SignalLeaf


class Comparator(SignalLeaf):
    name = "comparator"
    pins = ["INP", "INN", "THP", "THN", "OUT", "IB", "VDD", "VSS"]
    doc = "continuous-time comparator, OUT high while INP-INN > THP-THN, IB 2.5 uA into the pin"
    # NMOS / PMOS columns: the output stage first (its high-impedance nodes o, m, ob on short
    # tracks), then bias, tails and the matched pairs side by side under their loads
    columns = [("O3", "O2"), ("O4", "O1"), ("I1N", "I1P"), ("I2N", "I2P"), ("N0", "LD1"), ("TA", "LC1"),
               ("A1", "LC2"), ("A2", "LD2"), ("B1", None), ("B2", None), ("TB", None)]

    def benches(self):
        base = dict(cm=0.51, cmt=0.59, vth=0.02, ib="2.5u")   # input CMs 0.51 / 0.59 V below VDD
        mv, ns = 1e3, 1e9
        return [BenchSpec("comparator", "comparator.spice", [dict(c, **base) for c in FULL], {
            # systematic offset of the trip point against THP-THN over corners: the per-channel trim
            # (range >= +/-30 mV) must also hold the mismatch offset (~3 sigma), so the systematic part
            # is budgeted at 5 mV (2.5 threshold LSB)
            "offset": (-5.0, 5.0, mv, "mV"),
            # 20 mV overdrive: a 5 fC pulse (~30 mV at 6 mV/fC) over a ~10 mV threshold; its ToT edge
            # must come within two peaking times (2 x 20 ns)
            "tpd_rise": (None, 40.0, ns, "ns"),
            "tpd_fall": (None, 40.0, ns, "ns"),
            "power": (None, 0.2, 1e3, "mW"),
        }, short=[dict(c, **base) for c in SHORT + SF_COLD])]


# the full form's failing conditions (specs/unmet.yaml: comparator offset and tpd_rise at sf/-40 C): in the
# CI form too, so that CI sees what `make` sees and a fixed or an unlisted failure fails the tests
SF_COLD = [dict(corner="sf", vdd=v, temp=-40) for v in (1.62, 1.8, 1.98)]
