"""Planted faults: each one mutates a leaf and names the check that must catch it.

They are used by the tests (and later by `tedac faults`): a fault that the flow
does not catch is a defect of the flow, not of the design.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from typing import Callable

from tedac import leaves
from tedac.compiler.records import Records
from tedac.leaves.base import Leaf


@dataclass(frozen=True)
class Fault:
    name: str
    cell: str
    catches: str            # "drc", "lvs" or "bench:<bench>.<figure>"
    describe: str
    make: Callable[[], Leaf]


def _moved_track() -> Leaf:
    """Move one met2 channel track to 100 nm from its neighbour: met2 spacing (0.14 um) breaks."""
    leaf = leaves.get("ls_1v8_3v3")
    base = leaf.layout

    def layout(geoms) -> Records:
        rec = base(geoms)
        tracks = sorted((r for k, r in rec.named.items() if k.startswith("track:")), key=lambda r: r.y1)
        # the first track with a neighbour above it that shares some x, moved to 100 nm from it
        for a in tracks:
            above = [b for b in tracks if b.y1 >= a.y2 and b.x1 < a.x2 and a.x1 < b.x2]
            if above:
                b = min(above, key=lambda b: b.y1)
                rec.rects[rec.rects.index(a)] = a.moved(0, b.y1 - a.y2 - 100)
                return rec
        raise AssertionError("no pair of facing tracks to move")
    leaf.layout = layout
    return leaf


def _missized_device() -> Leaf:
    """The layout draws MLN1 with half its fingers; the schematic keeps it: LVS must object."""
    leaf = leaves.get("ls_1v8_3v3")
    full = leaf.devices

    def layout_devices():
        devs = full()
        assert any(d.name == "MLN1" for d in devs), "fault target MLN1 is gone from ls_1v8_3v3"
        return [dataclasses.replace(d, nf=d.nf // 2) if d.name == "MLN1" else d for d in devs]
    leaf.layout_devices = layout_devices
    return leaf


def _halved_pulldown() -> Leaf:
    """Both shifter pull-downs at half strength, in schematic and layout alike."""
    leaf = leaves.get("ls_1v8_3v3")
    leaf.pulldown_scale = 0.5
    return leaf


def _csp_input_halved_leaf() -> Leaf:
    """The CSP input stage halved, in schematic and layout alike: M1 114 -> 57 fingers, its
    current source M4 4 -> 2 fingers and one of the two tail bleed resistors (XRBLB) dropped,
    so gm halves at the same current density."""
    leaf = leaves.get("csp")
    leaf.input_scale = 0.5
    return leaf


def _bias_no_startup_leaf() -> Leaf:
    """The bias start-up pull-down MST removed, in schematic and layout alike: nothing kicks the
    PTAT core out of its zero-current state."""
    leaf = leaves.get("bias")
    leaf.drop = ("MST",)
    return leaf


FAULTS = {f.name: f for f in [
    Fault("ls_moved_track", "ls_1v8_3v3", "drc", "a met2 track moved to 100 nm from its neighbour", _moved_track),
    Fault("ls_missized_mln1", "ls_1v8_3v3", "lvs", "MLN1 drawn at half width", _missized_device),
    Fault("ls_halved_pulldown", "ls_1v8_3v3", "bench:ls.tpd", "shifter pull-downs halved", _halved_pulldown),
    Fault("bias_no_startup", "bias", "bench:ramp.startup_ok", "bias start-up device MST removed",
          _bias_no_startup_leaf),
    Fault("csp_input_halved", "csp", "bench:noise.enc", "CSP input stage halved (M1, M4, XRBLB)",
          _csp_input_halved_leaf),
]}

# where the halved input stage is caught: the ENC-worst corner (docs/spec-analysis.md sec. 4)
CSP_FAULT_CORNER = dict(corner="ff", vdd=1.62, temp=85)


# ---------------------------------------------------------------- the campaign (`tedac faults`)
ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def _leaf_check(name: str, out, check: str):
    from tedac.flow import leafflow
    r = leafflow.build(FAULTS[name].make(), out / name, benches=False)
    if check == "drc":
        return r.magic_drc > 0 and r.klayout_drc > 0, f"Magic {r.magic_drc}, KLayout {r.klayout_drc} errors"
    return not r.lvs.ok, f"LVS: {r.lvs}"


def _halved_pulldown(out):
    import math
    from tedac.flow import leafflow
    leaf = FAULTS["ls_halved_pulldown"].make()
    (out / "ls_halved").mkdir(parents=True, exist_ok=True)
    ref = out / "ls_halved" / "ls.spice"
    ref.write_text(leaf.spice())
    runs = leafflow.run_benches(leaf, ref, out / "ls_halved", "fault", short=True, jobs=2)["ls"]
    bad = [c for c, r in runs if c["corner"] == "ss" and c["vdd"] == 1.62
           and (math.isnan(r.get("tpd", math.nan)) or r["tpd"] > 2e-9)]
    return bool(bad), f"tpd > 2 ns or no switching at {len(bad)} ss/1.62 V case(s)"


def csp_enc_at_fault_corner(leaf, work) -> float:
    """ENC [e-] of `leaf`'s schematic from the noise bench at CSP_FAULT_CORNER, Cdet 10 pF."""
    import math
    from tedac.bench import ngspice
    from tedac.tech import sky130 as T
    work.mkdir(parents=True, exist_ok=True)
    ref = work / "csp.spice"
    ref.write_text(leaf.spice())
    b = [b for b in leaf.benches() if b.name == "noise"][0]
    cond = [c for c in b.conditions if all(c[k] == v for k, v in CSP_FAULT_CORNER.items())][0]
    deck = ngspice.fill((ngspice.BENCHES / b.deck).read_text(), {"pdklib": T.spice_lib(), "dut": ref, **cond})
    return ngspice.run_one(deck, work / "noise").get("enc", math.nan)


def _csp_input_halved(out):
    import math
    enc = csp_enc_at_fault_corner(FAULTS["csp_input_halved"].make(), out / "csp_input_halved")
    lim = [b for b in leaves.get("csp").benches() if b.name == "noise"][0].figures["enc"][1]
    caught = math.isnan(enc) or enc > lim
    return caught, f"ENC {enc:.0f} e- at ff/1.62 V/85 C (limit {lim:g})"


def bias_startup_ok(leaf, work) -> list[tuple[dict, float]]:
    """startup_ok of `leaf`'s schematic from the ramp bench's short conditions (1 us and 1 ms)."""
    import math
    from tedac.flow import leafflow
    work.mkdir(parents=True, exist_ok=True)
    ref = work / "bias.spice"
    ref.write_text(leaf.spice())
    keep = [b for b in leaf.benches() if b.name == "ramp"]
    from types import SimpleNamespace
    only_ramp = SimpleNamespace(benches=lambda: keep)   # run_benches reads nothing else
    runs = leafflow.run_benches(only_ramp, ref, work, "fault", short=True, jobs=2)["ramp"]
    return [(c, r.get("startup_ok", math.nan)) for c, r in runs]


def _bias_no_startup(out):
    runs = bias_startup_ok(FAULTS["bias_no_startup"].make(), out / "bias_no_startup")
    bad = [c["tramp"] for c, ok in runs if ok != 1]
    return len(bad) == len(runs), f"start-up fails on the {', '.join(bad) or 'no'} supply ramp(s)"


def _array_fault(name: str, out):
    from tedac.compiler import array as A
    from tedac.compiler.array_faults import FAULTS as AF
    from tedac.flow import arrayflow
    r = arrayflow.run(A.ArraySpec(bits=3), out / name, fault=name)
    got = {"lvs": not r.lvs_ok, "dnl": not r.dnl_ok, "drc": not r.drc_ok,
           "guard_ring": not r.ring.ok, "shield": not r.shield.ok}
    want = AF[name].catches
    return all(got[k] for k in want), ", ".join(f"{k} {'fails' if got[k] else 'passes'}" for k in want)


def _never_block(out):
    from tedac import pool
    d = out / "never_block"
    d.mkdir(parents=True, exist_ok=True)
    exe = d / "tb"
    p = pool.run(["iverilog", "-DNEVER_BLOCK", "-o", exe, ROOT / "rtl/tb_tot_fsm.v", ROOT / "rtl/tot_fsm.v"])
    if p.returncode:
        return False, f"iverilog failed: {p.stderr.strip()[:120]}"
    p = pool.run(["vvp", exe], cwd=d)
    caught = "FAIL" in p.stdout or p.returncode != 0
    return caught, "secondaries pass the blocker: bench FAIL" if caught else "bench still passes"


def _never_block_dt(out):
    from tedac.leaves import deadtime
    v = deadtime.fsm_bench(out / "never_block_deadtime", deadtime.FSM_CORNERS[:1], defs="-DNEVER_BLOCK")[0]
    caught = v.get("pass") == 0.0
    return caught, f"tot_fsm + deadtime at tt: {v.get('pulses_track1', float('nan')):.0f} pulses in track 1"


def _tot_open(out):
    from tedac.flow import digitalflow
    r = digitalflow.build("tot_fsm", out / "tot_route_open", fault="open-route:tot_in", sim=False)
    return not (r.lvs and r.lvs.ok), f"LVS: {r.lvs}; DRC {r.magic_drc}/{r.klayout_drc}"


def _delay_msb_open(out):
    import types
    from tedac.bench import engine
    a = types.SimpleNamespace(short=True, corners="tt", charge=None, temps=None, vdd=None, mc=0, seed=1, jobs=1,
                              netlist="schematic", input=None, build=str(out))
    rc = engine.run("delaycode", a, fault="delay_msb_open")
    return rc != 0, "delay-code bench (schematic channel) " + ("fails" if rc else "passes")


# (fault, block, the check that must catch it, runner or None when the block is not built yet)
CAMPAIGN = [
    ("ls_halved_pulldown", "ls_1v8_3v3", "bench ls.tpd at ss/1.62 V", _halved_pulldown),
    ("ls_missized_mln1", "ls_1v8_3v3", "LVS", lambda o: _leaf_check("ls_missized_mln1", o, "lvs")),
    ("ls_moved_track", "ls_1v8_3v3", "DRC", lambda o: _leaf_check("ls_moved_track", o, "drc")),
    ("msb_open", "delaycap (3 bit)", "LVS and DNL", lambda o: _array_fault("msb_open", o)),
    ("mim_spacing_cut", "delaycap (3 bit)", "DRC", lambda o: _array_fault("mim_spacing_cut", o)),
    ("ring_deleted", "delaycap (3 bit)", "guard-ring check", lambda o: _array_fault("ring_deleted", o)),
    ("shield_cut", "delaycap (3 bit)", "shield check", lambda o: _array_fault("shield_cut", o)),
    ("never_block", "tot_fsm (RTL)", "secondaries bench", _never_block),
    ("never_block_deadtime", "tot_fsm + deadtime (transistor)", "benches/fsm_deadtime.spice at tt",
     _never_block_dt),
    ("csp_input_halved", "csp", "bench noise.enc at ff/1.62 V/85 C", _csp_input_halved),
    ("bias_no_startup", "bias", "bench ramp.startup_ok (1 us, 1 ms ramps)", _bias_no_startup),
    ("delay_msb_open", "delay (schematic channel)", "delay-code bench", _delay_msb_open),
    ("tot_route_open", "tot_fsm layout", "LVS", lambda o: _tot_open(o)),
]


def run_campaign(out, jobs: int | None = None) -> int:
    """Every planted fault, side by side: `jobs` faults at once (default the pool's size); their tool
    processes share the command's one pool (tedac.pool)."""
    from concurrent.futures import ThreadPoolExecutor
    from pathlib import Path
    from rich.console import Console
    from rich.progress import Progress
    from rich.table import Table
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    todo = [c for c in CAMPAIGN if c[3]]
    with Progress(console=Console(stderr=True)) as prog:
        task = prog.add_task("planted faults", total=len(todo))

        def one(c):
            try:
                return c[3](out)
            finally:
                prog.advance(task)
        from tedac import pool
        with ThreadPoolExecutor(max_workers=max(1, jobs or pool.size())) as ex:
            results = dict(zip([c[0] for c in todo], ex.map(one, todo)))
    t = Table(title="tedac faults: each planted fault must be caught")
    for col in ("fault", "block", "caught by", "detail", "result"):
        t.add_column(col)
    ok = True
    for name, block, check, fn in CAMPAIGN:
        if fn is None:
            t.add_row(name, block, check, "block not built yet", "NOT PLANTED")
            continue
        caught, detail = results[name]
        ok &= caught
        t.add_row(name, block, check, detail, "CAUGHT" if caught else "MISSED")
    Console(width=200).print(t)
    return 0 if ok else 1
