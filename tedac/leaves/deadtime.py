"""deadtime: the dead-window one-shot of the ToT blocker (tot_fsm, issue 8).

The devices come from the designer's schematic, design/deadtime.spice
(read by leaves/spiceparse.py).  START is tot_fsm's `blocked` output (set by the falling
edge of the passed ToT pulse), DONE is its `dead_done` input.

START high: an inverter (drv) charges rc through R = 4 x 19 um res_xhigh_po_0p35 into
C = one 20 x 20 um MIM (tau ~ 0.45 us); DONE rises when rc crosses the threshold of a
long-channel detector inverter followed by three inverters.  The window ends 245 ns
(schematic) / 269 ns (extracted) after START at tt/1.8 V/27 C; over tt/ss/ff/sf/fs x
1.62/1.8/1.98 V x -40/27/85 C it spans 224-276 ns (extracted 246-312 ns: the rc wiring
and the resistor bodies add ~10 %), and with the resistor/MIM corners ll/hh 182-327 ns
(extracted 201-367 ns).  The FET-corner spread is the detector threshold's, as a fraction
of VDD; R and C (+-15 %, +-12 %) dominate overall.  Mismatch (tt_mm, 30 runs): sigma 1 % of the window.
START low (the FSM clears its flop on DONE): drv pulls low at once, and MD (gate dis, a
copy of START delayed ~3 ns by the long-L pull-down MS1N) empties rc; DONE therefore
stays high >= 2.1 ns after START drops -- the block flop's RESET_B needs >= 1 ns.
Idle (START low, also right after power-on, since the FSM holds `blocked` low while
`en` is low): every node sits at a rail and rc is held at VSS by MD, so the one-shot
starts every window from the same state and draws only leakage (long-L devices).
The window is fixed (no trim bits): it covers the 185 ns drift time with margin at
every corner and ends well before a track 400 ns later.
"""
from __future__ import annotations

from pathlib import Path

from tedac.compiler.rowplace import place_rows
from tedac.leaves import spiceparse
from tedac.leaves.base import BenchSpec, Leaf, schematic
from tedac.leaves.devices import Fet, Mim, Res
from tedac.tech import sky130 as T

SCHEMATIC = schematic("deadtime")


class DeadTime(Leaf):
    name = "deadtime"
    pins = ["START", "DONE", "VDD", "VSS"]
    doc = "dead-window one-shot for tot_fsm: DONE pulse ~270 ns after START rises (RC, res_xhigh_po + MIM)"

    def devices(self):
        pins, devs = spiceparse.read(SCHEMATIC, self.name)
        if pins != self.pins:
            raise AssertionError(f"{SCHEMATIC}: pins {pins}, the leaf declares {self.pins}")
        return devs

    columns = [("MI1N", "MI1P"), ("MI2N", "MI2P"), ("MS1N", "MS1P"), ("MS2N", "MS2P"), ("MD", None),
               ("MT1N", "MT1P"), ("MT2N", "MT2P"), ("MT3N", "MT3P"), ("MT4N", "MT4P")]
    passive_order = ["R1", "R2", "R3", "R4", "C1"]

    def layout(self, geoms):
        devs = self.layout_devices()
        fets = [d for d in devs if isinstance(d, Fet)]
        by = {d.name: d for d in devs if isinstance(d, (Res, Mim))}
        return place_rows(self.name, self.pins, fets, geoms, self.columns, ground="VSS",
                          passives=[by[n] for n in self.passive_order])

    def benches(self):
        # FET corners, and the resistor/MIM corners ll/hh (tt FETs, R and C -15/-12 % and +15/+12 %),
        # which move the window more than any FET corner does
        full = [dict(corner=k, vdd=v, temp=t) for k in T.CORNERS + ["ll", "hh"]
                for v in T.VDD.values() for t in T.TEMPS]
        short = [dict(corner=k, vdd=v, temp=t) for k, v, t in [
            ("tt", 1.8, 27),      # typical
            ("ll", 1.98, -40),    # shortest window: low R and C, lowest detector threshold / VDD
            ("hh", 1.62, -40),    # longest window: high R and C, highest threshold / VDD
            ("ff", 1.98, 85),     # leakage, shortest DONE pulse
        ]]
        ns = 1.0   # the deck prints ns
        return [BenchSpec("deadtime", "deadtime.spice", full, {
            # the window must cover the 185 ns drift time and end before a track 400 ns later
            "window_min": (180.0, None, ns, "ns"),
            "window_max": (None, 400.0, ns, "ns"),
            # two windows 400 ns apart must match: the one-shot returns fully to rest
            "window_repeat": (None, 2.0, ns, "ns"),
            # tot_fsm interface: dead_done high >= 1 ns (block flop RESET_B pulse width)
            "dd_width": (1.0, None, ns, "ns"),
            # standby: START low, before and after a window
            "idle": (None, 0.1, 1e6, "uA"),
            # DONE is low once VDD is up after a 50 ns power-on ramp with START low (defined state)
            "powerup_done": (None, 0.1, 1.0, "V"),
        }, short=short)]


# ------------------------------------------------------------------ tot_fsm + deadtime together
FSM_CORNERS = [dict(corner="tt", vdd=1.8, temp=27), dict(corner="ss", vdd=1.62, temp=85),
               dict(corner="ff", vdd=1.98, temp=-40)]


def fsm_bench(work: Path, conditions: list[dict] | None = None, deadtime: Path | None = None,
              defs: str = "", jobs: int | None = 2) -> list[dict]:
    """benches/fsm_deadtime.spice: tot_fsm synthesized to kit cells (their spice included from
    $PDK_ROOT) driving this leaf (its schematic, or `deadtime` = an extracted netlist with the
    schematic's pin order).  `defs` plants RTL faults (-DNEVER_BLOCK).  One result dict per
    condition, with 'pass' = 1.0 when the deck printed PASS."""
    from tedac.bench import ngspice
    from tedac.flow import digitalflow

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    syn_dir = work / "syn"
    syn_dir.mkdir(exist_ok=True)
    fsm = digitalflow.synth("tot_fsm", syn_dir, defs)
    template = (ngspice.BENCHES / "fsm_deadtime.spice").read_text()
    decks = []
    for i, c in enumerate(conditions or FSM_CORNERS):
        params = {"pdklib": T.spice_lib(), "kitspice": T.stdcell_spice(), "fsm": fsm,
                  "deadtime": deadtime or SCHEMATIC, **c}
        decks.append((ngspice.fill(template, params), work / f"fsm_{c['corner']}_{i}"))
    out = []
    for (_, w), r in zip(decks, ngspice.run_many(decks, jobs)):
        log = (w / "ngspice.log").read_text()
        r["pass"] = 1.0 if "TEDAC fsm_deadtime PASS" in log else 0.0
        out.append(r)
    return out
