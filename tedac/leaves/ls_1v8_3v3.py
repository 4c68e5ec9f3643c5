"""ls_1v8_3v3: 1.8 V -> 3.3 V level shifter and pad driver (ToT to the pad ring).

A (1.8 V logic, driven in the channel by the FSM's output cell sky130_fd_sc_hd__and3_1)
-> 1.8 V input inverter (ab) -> 1.8 V buffer (ai) -> cross-coupled g5v0d10v5 shifter (lsp, lsn)
-> tapered g5v0d10v5 inverters (n1, n2) -> Y, sized to drive 10 pF in < 2 ns.
A sees one small inverter only: driven straight into the 5 V gate of MLN1 plus the inverter,
the and3_1 gave a ~1 ns input edge and 2.09-2.18 ns extracted delay at ss, 1.62 V.  The input
pfets are 0.18 um long: at 0.15 um their leakage (ff, 1.98 V, 85 C) took 0.25 uA of the 0.3 uA
idle budget.  MLP1 (4 um, pulls up the loaded lsp) is wider than MLP2 (3 um, pulls up lsn).
Full form, bench driven by and3_1: worst delay 1.341 ns schematic, 1.806 ns extracted, both at
ss, 1.62 V, 3.0 V, 85 C; duty distortion -0.138 / -0.315 ns at fs, 1.62 V, 3.6 V, -40 C.
The shifter pull-downs (MLN1, MLN2) are sized so that halving them fails at ss, 1.62 V:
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
            Fet("MI1P", P1, "ab", "A", "VDD", "VDD", 4, 0.18, 1),         # input inverter: all A sees
            Fet("MI1N", N1, "ab", "A", "VSS", "VSS", 2, 0.15, 1),
            Fet("MI2P", P1, "ai", "ab", "VDD", "VDD", 6, 0.18, 1),        # buffer: drives MLN1
            Fet("MI2N", N1, "ai", "ab", "VSS", "VSS", 3, 0.15, 1),
            Fet("MLN1", N5, "lsp", "ai", "VSS", "VSS", 1.75, 0.5, pd),    # shifter pull-downs
            Fet("MLN2", N5, "lsn", "ab", "VSS", "VSS", 1.75, 0.5, pd),
            Fet("MLP1", P5, "lsp", "lsn", "VDDIO", "VDDIO", 4, 0.5, 1),   # cross-coupled loads
            Fet("MLP2", P5, "lsn", "lsp", "VDDIO", "VDDIO", 3, 0.5, 1),
            Fet("M1P", P5, "n1", "lsp", "VDDIO", "VDDIO", 7, 0.5, 3),
            Fet("M1N", N5, "n1", "lsp", "VSS", "VSS", 7, 0.5, 2),
            Fet("M2P", P5, "n2", "n1", "VDDIO", "VDDIO", 7, 0.5, 14),
            Fet("M2N", N5, "n2", "n1", "VSS", "VSS", 7, 0.5, 9),
            Fet("M3Pa", P5, "Y", "n2", "VDDIO", "VDDIO", 7, 0.5, 24),    # output: 504 um pull-up
            Fet("M3Pb", P5, "Y", "n2", "VDDIO", "VDDIO", 7, 0.5, 24),
            Fet("M3Pc", P5, "Y", "n2", "VDDIO", "VDDIO", 7, 0.5, 24),
            Fet("M3Na", N5, "Y", "n2", "VSS", "VSS", 7, 0.5, 24),        # 420 um pull-down
            Fet("M3Nb", N5, "Y", "n2", "VSS", "VSS", 7, 0.5, 24),
            Fet("M3Nc", N5, "Y", "n2", "VSS", "VSS", 7, 0.5, 12),
        ]

    columns = [("MI1N", "MI1P"), ("MI2N", "MI2P"), ("MLN1", "MLP1"), ("MLN2", "MLP2"), ("M1N", "M1P"),
               ("M2N", "M2P"), ("M3Na", "M3Pa"), ("M3Nb", "M3Pb"), ("M3Nc", "M3Pc")]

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
