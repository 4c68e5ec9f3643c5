"""ls_1v8_3v3: 1.8 V -> 3.3 V level shifter and pad driver (ToT to the pad ring).

A (1.8 V logic) -> 1.8 V inverter (ab) -> cross-coupled g5v0d10v5 shifter (lsn, lsp)
-> tapered g5v0d10v5 inverters (n1, n2) -> Y, sized to drive 10 pF in < 2 ns
(worst schematic delay 1.26 ns at ss, 1.62 V, 3.0 V, 85 C).
The shifter pull-downs (MN1, MN2) are sized so that halving them fails at ss, 1.62 V:
that is the planted fault the benches must catch.
"""
from __future__ import annotations

from tedac.compiler.rowplace import place_rows
from tedac.leaves.base import BenchSpec, Leaf
from tedac.tech import sky130 as T
from tedac.leaves.devices import Fet

N5, P5 = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
N1, P1 = "nfet_01v8", "pfet_01v8"


class LevelShifter(Leaf):
    name = "ls_1v8_3v3"
    pins = ["A", "Y", "VDD", "VDDIO", "VSS"]
    doc = "1.8 V to 3.3 V level shifter and pad driver, 10 pF"
    pulldown_scale = 1.0   # planted fault: 0.5

    def devices(self):
        pd = max(1, round(8 * self.pulldown_scale))
        return [
            Fet("MI1P", P1, "ab", "A", "VDD", "VDD", 4, 0.15, 1),         # input inverter
            Fet("MI1N", N1, "ab", "A", "VSS", "VSS", 2, 0.15, 1),
            Fet("MLN1", N5, "lsp", "A", "VSS", "VSS", 1.75, 0.5, pd),     # shifter pull-downs:
            Fet("MLN2", N5, "lsn", "ab", "VSS", "VSS", 1.75, 0.5, pd),    # ratio 1.9 at ss/1.62 V
            Fet("MLP1", P5, "lsp", "lsn", "VDDIO", "VDDIO", 4, 0.5, 1),   # cross-coupled loads
            Fet("MLP2", P5, "lsn", "lsp", "VDDIO", "VDDIO", 4, 0.5, 1),
            Fet("M1P", P5, "n1", "lsp", "VDDIO", "VDDIO", 7, 0.5, 2),     # taper x5 per stage
            Fet("M1N", N5, "n1", "lsp", "VSS", "VSS", 7, 0.5, 2),
            Fet("M2P", P5, "n2", "n1", "VDDIO", "VDDIO", 7, 0.5, 14),
            Fet("M2N", N5, "n2", "n1", "VSS", "VSS", 7, 0.5, 5),
            Fet("M3Pa", P5, "Y", "n2", "VDDIO", "VDDIO", 7, 0.5, 24),    # output: 504 um pull-up
            Fet("M3Pb", P5, "Y", "n2", "VDDIO", "VDDIO", 7, 0.5, 24),
            Fet("M3Pc", P5, "Y", "n2", "VDDIO", "VDDIO", 7, 0.5, 24),
            Fet("M3Na", N5, "Y", "n2", "VSS", "VSS", 7, 0.5, 24),        # 252 um pull-down
            Fet("M3Nb", N5, "Y", "n2", "VSS", "VSS", 7, 0.5, 12),
        ]

    columns = [("MI1N", "MI1P"), ("MLN1", "MLP1"), ("MLN2", "MLP2"), ("M1N", "M1P"), ("M2N", "M2P"),
               ("M3Na", "M3Pa"), ("M3Nb", "M3Pb"), (None, "M3Pc")]

    def layout(self, geoms):
        return place_rows(self.name, self.pins, self.layout_devices(), geoms, self.columns, ground="VSS",
                          wide={"Y": 1500, "n2": 800})

    def benches(self):
        full = [dict(corner=k, vdd=v, vddio=io, temp=t, cload="10p")
                for k in T.CORNERS for v in T.VDD.values() for io in T.VDDIO.values() for t in T.TEMPS]
        short = [dict(corner=k, vdd=v, vddio=io, temp=t, cload="10p") for k, v, io, t in [
            ("tt", 1.8, 3.3, 27),       # typical
            ("ss", 1.62, 3.0, 85),      # slowest delay
            ("ss", 1.62, 3.6, -40),     # weakest shifter ratio: where a halved pull-down fails
            ("ss", 1.62, 3.3, 27),
            ("fs", 1.62, 3.6, 85),      # largest duty-cycle distortion
            ("ff", 1.98, 3.6, 85),      # leakage
        ]]
        ns = (None, 2.0, 1e9, "ns", "ls_delay")
        dcd = (-1.0, 1.0, 1e9, "ns", "ls_dcd")
        # idle current: 0.3 uA of the channel's 1 uA standby budget (docs/spec-analysis.md, sec. 11)
        idle = (None, 0.3, 1e6, "uA", None)   # a block budget, not the channel standby row
        return [BenchSpec("ls", "ls_1v8_3v3.spice", full,
                          {"tpd": ns, "tpd_rise": ns, "tpd_fall": ns, "dcd10": dcd, "dcd100": dcd,
                           "idle_lo": idle, "idle_hi": idle}, short=short)]
