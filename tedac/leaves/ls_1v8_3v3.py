"""ls_1v8_3v3: 1.8 V -> 3.3 V level shifter and pad driver (ToT to the pad ring).

A (1.8 V logic) -> 1.8 V inverter (ab) -> cross-coupled g5v0d10v5 shifter (lsn, lsp)
-> tapered g5v0d10v5 inverters (n1, n2) -> Y, sized to drive 10 pF in < 2 ns.
The shifter pull-downs (MN1, MN2) are sized so that halving them fails at ss, 1.62 V:
that is the planted fault the benches must catch.
"""
from __future__ import annotations

from tedac.compiler.rowplace import place_rows
from tedac.leaves.base import Leaf
from tedac.leaves.devices import Fet

N5, P5 = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
N1, P1 = "nfet_01v8", "pfet_01v8"


class LevelShifter(Leaf):
    name = "ls_1v8_3v3"
    pins = ["A", "Y", "VDD", "VDDIO", "VSS"]
    doc = "1.8 V to 3.3 V level shifter and pad driver, 10 pF"
    pulldown_scale = 1.0   # planted fault: 0.5

    def devices(self):
        k = self.pulldown_scale
        pd_m = max(1, round(4 * k))
        return [
            Fet("MI1N", N1, "ab", "A", "VSS", "VSS", 1.0, 0.15, 2),
            Fet("MI1P", P1, "ab", "A", "VDD", "VDD", 2.0, 0.15, 2),
            Fet("MN1", N5, "lsn", "A", "VSS", "VSS", 2.0, 0.5, pd_m),
            Fet("MN2", N5, "lsp", "ab", "VSS", "VSS", 2.0, 0.5, pd_m),
            Fet("MP1", P5, "lsn", "lsp", "VDDIO", "VDDIO", 1.0, 0.5, 1),
            Fet("MP2", P5, "lsp", "lsn", "VDDIO", "VDDIO", 1.0, 0.5, 1),
            Fet("MB1N", N5, "n1", "lsn", "VSS", "VSS", 2.0, 0.5, 2),
            Fet("MB1P", P5, "n1", "lsn", "VDDIO", "VDDIO", 3.0, 0.5, 2),
            Fet("MB2N", N5, "n2", "n1", "VSS", "VSS", 4.0, 0.5, 4),
            Fet("MB2P", P5, "n2", "n1", "VDDIO", "VDDIO", 5.0, 0.5, 6),
            Fet("MB3N", N5, "Y", "n2", "VSS", "VSS", 5.0, 0.5, 12),
            Fet("MB3P", P5, "Y", "n2", "VDDIO", "VDDIO", 7.0, 0.5, 16),
        ]

    columns = [("MI1N", "MI1P"), ("MN1", "MP1"), ("MN2", "MP2"), ("MB1N", "MB1P"),
               ("MB2N", "MB2P"), ("MB3N", "MB3P")]

    def layout(self, geoms):
        return place_rows(self.name, self.pins, self.devices(), geoms, self.columns, ground="VSS",
                          wide={"Y": 1000})
