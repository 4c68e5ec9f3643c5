"""Digital blocks (rtl/*.v) from RTL to a signed-off layout of kit standard cells.

yosys (rtl/synth.ys onto sky130_fd_sc_hd, rtl/net2spice.py for the gate netlist)
  -> rows of kit cells with taps and fill (compiler/rowcells.py: our placer, our router)
  -> placement Records -> GDS (compiler/tiler.py; kit cells are ghost cells: referenced, never copied)
  -> Magic: the kit's .mag cells come from $PDK_ROOT (magicrc search path), `gds noduplicates true;
     gds read` -> CELL.mag
  -> Magic DRC (drc(full)); KLayout kit deck (feol, beol, offgrid) on a GDS with the kit cells merged in
     at build time (CELL_merged.gds, in the build folder only); hierarchical extraction and netgen LVS
     against the synthesized netlist (kit cells as subcircuits from the kit's spice); flat RC extraction
  -> for tot_fsm: rtl/tb_tot_fsm_tran.spice on the extracted netlist (ngspice, tt): one pulse per track.
Everything is written into a temporary folder next to `out` and moved into place at the end.
"""
from __future__ import annotations

import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tedac import pool
from tedac.bench import ngspice
from tedac.compiler import rowcells, tiler
from tedac.compiler.records import Records
from tedac.errors import TedacError
from tedac.flow import signoff
from tedac.flow.signoff import lvs_tcl
from tedac.flow.signoff import step as _step
from tedac.tech import sky130 as T
from tedac.verify import klayout_drc, magic, netgen

RTL = Path(__file__).resolve().parents[2] / "rtl"
MARKER = ".tedac-digital"
MODULES = ("tot_fsm", "trim_sr")
FAULTS = {
    "open-route": "one routed wire segment of a multi-pin net deleted (an open): LVS must fail",
    "drc-spacing": "a copy of one met2 wire 0.2 um beside it (0.06 um gap < met2.2 0.14 um): DRC must fail",
    "open-route:tot_in": "the ToT route from the comparator into the blocker opened: LVS must fail",
}


@dataclass
class DigitalResult:
    module: str
    cells: int = 0
    taps: int = 0
    fills: int = 0
    rows: int = 0
    size_um: tuple[float, float] = (0.0, 0.0)       # rows (cells, taps, fill)
    bbox_um: tuple[float, float] = (0.0, 0.0)       # with the power straps and the pin margin
    wire_um: float = 0.0
    nets_routed: int = 0
    magic_drc: int = -1
    magic_why: list[str] = field(default_factory=list)
    klayout_drc: int = -1
    klayout_why: dict = field(default_factory=dict)
    lvs: netgen.LvsResult | None = None
    sim: dict = field(default_factory=dict)          # TEDAC figures of the extracted transistor-level bench
    sim_pass: bool | None = None                     # None: no bench for this module
    notes: list[str] = field(default_factory=list)
    times: dict = field(default_factory=dict)
    runtime_s: float = 0.0

    @property
    def area_um2(self) -> float:
        return self.size_um[0] * self.size_um[1]

    def checks(self) -> list[tuple[str, str, str, bool]]:
        out = signoff.layout_checks(self, "DRC Magic (drc(full))")
        if self.sim_pass is not None:
            v = ", ".join(f"{k}={self.sim[k]:g}" for k in ("pulses_track1", "pulses_track2", "pulses_track3")
                          if k in self.sim)
            out.append(("extracted transistor-level bench (tt)", v or "-", "one pulse per track", self.sim_pass))
        return out

    @property
    def ok(self) -> bool:
        return all(c[3] for c in self.checks())

    def to_json(self) -> dict:
        return {"module": self.module, "ok": self.ok, "cells": self.cells, "taps": self.taps, "fills": self.fills,
                "rows": self.rows, "size_um": self.size_um, "bbox_um": self.bbox_um, "area_um2": self.area_um2, "wire_um": self.wire_um,
                "nets_routed": self.nets_routed, "magic_drc": self.magic_drc, "klayout_drc": self.klayout_drc,
                "klayout_why": self.klayout_why, "magic_why": self.magic_why,
                "lvs": str(self.lvs) if self.lvs else None, "lvs_ok": bool(self.lvs and self.lvs.ok),
                "sim": self.sim, "sim_pass": self.sim_pass, "notes": self.notes, "times_s": self.times,
                "runtime_s": self.runtime_s,
                "checks": [{"check": c[0], "value": c[1], "limit": c[2], "ok": c[3]} for c in self.checks()]}


# ------------------------------------------------------------------ synthesis
def _run(cmd, cwd: Path, log: Path) -> str:
    p = pool.run(cmd, cwd=cwd)
    log.write_text(p.stdout + p.stderr)
    if p.returncode:
        raise TedacError(f"{Path(str(cmd[0])).name} failed (exit {p.returncode}); see {log}")
    return p.stdout


def synth(module: str, work: Path, defs: str = "") -> Path:
    """rtl/synth.ys for `module` into `work`; returns the gate netlist (SPICE, kit pin order)."""
    if shutil.which("yosys") is None:
        raise TedacError("'yosys' is not on PATH")
    src = RTL / f"{module}.v"
    if not src.exists():
        raise TedacError(f"no RTL for {module}: {src}")
    out = work / module
    script = (RTL / "synth.ys").read_text()
    for k, v in {"@SRC@": src, "@TOP@": module, "@DEFS@": defs, "@LIB@": T.stdcell_liberty(), "@OUT@": out}.items():
        script = script.replace(k, str(v))
    ys = work / f"{module}_synth.ys"
    ys.write_text(script)
    _run(["yosys", "-q", "-l", work / f"{module}_yosys.log", "-s", ys], work, work / "yosys.out")
    syn = work / f"{module}_syn.spice"
    _run([sys.executable, RTL / "net2spice.py", f"{out}_syn.json", T.stdcell_spice(), syn, "--top", module],
         work, work / "net2spice.log")
    return syn


# ------------------------------------------------------------------ layout files
def plant(blk: rowcells.RowBlock, fault: str) -> str:
    """Apply a planted fault to the records; returns what was done."""
    if fault == "open-route" or fault.startswith("open-route:"):
        rec = blk.rec
        # a met2 wire of the named net, or of the first net with three or more pins: cutting it splits the net
        if ":" in fault:
            nets = [fault.split(":", 1)[1]]
            if nets[0] not in blk.routes:
                raise TedacError(f"{fault}: no routed net {nets[0]} (routed: {', '.join(map(str, blk.routes))})")
        else:
            nets = sorted((n for n, rn in blk.routes.items() if len(rn.access) >= 3), key=str) or sorted(blk.routes)
        for net in nets:
            for k, r in enumerate(rec.rects):
                if r.net == net and r.layer == "met2" and r.w == T.ROUTE["met2_w"] and r.h >= T.ROUTE["lvl_pitch"]:
                    del rec.rects[k]
                    return f"deleted the met2 wire {r.x1},{r.y1}-{r.x2},{r.y2} nm of net {net}"
        raise TedacError("open-route: no met2 wire segment to delete")
    if fault == "drc-spacing":
        rec = blk.rec
        for r in rec.rects:
            if r.layer == "met2" and r.w == T.ROUTE["met2_w"] and r.h >= T.ROUTE["lvl_pitch"]:
                rec.rects.append(r.moved(200, 0))
                return f"added a met2 wire at {r.x1 + 200},{r.y1}-{r.x2 + 200},{r.y2} nm, 60 nm from net {r.net}"
        raise TedacError("drc-spacing: no met2 wire segment to copy")
    raise TedacError(f"unknown digital fault '{fault}' (known: {', '.join(FAULTS)})")


def kit_cells(rec: Records) -> list[str]:
    return sorted({i.cell for i in rec.instances})


def write_layout(rec: Records, work: Path) -> tuple[Path, Path]:
    """CELL.gds (kit cells as ghost cells), CELL.mag (Magic), CELL_merged.gds (kit GDS merged in)."""
    cell = rec.cell
    cells = kit_cells(rec)
    gds = tiler.write_gds(rec, work / f"{cell}.gds", ghosts=set(cells))
    script = [f"load {c}" for c in cells] + [
        "gds noduplicates true", f"gds read {gds.name}", f"load {cell}",
        "select top cell", f"save {cell}", "quit -noprompt", ""]
    magic.run("\n".join(script), work, "gds_read")
    if not (work / f"{cell}.mag").exists():
        raise TedacError(f"Magic did not read {gds}; see {work}/gds_read.log")
    bad = [c for c in cells if (work / f"{c}.mag").exists()]
    if bad:
        raise TedacError(f"Magic wrote kit cells into {work}: {bad} (they must stay referenced)")
    return gds, signoff.merge_kit(gds, cell, work / f"{cell}_merged.gds")


def reference(nl_spice: Path, cell: str, dest: Path) -> Path:
    """LVS reference: the synthesized netlist with the kit cells' subcircuits included from $PDK_ROOT.
    A port that yosys made the same net as another port (net2spice writes a 1 mOhm `ralias`
    resistor) is one wire in the layout and carries only the first port's pin: the reference
    drops the alias port and its resistor (noted in the report)."""
    text = re.sub(r"\n\+", " ", nl_spice.read_text())
    alias = {}
    lines = []
    for line in text.splitlines():
        t = line.split()
        if t and t[0].lower().startswith("ralias"):
            alias[t[1]] = t[2]
            continue
        lines.append(line)
    out = []
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt":
            line = " ".join(t[:2] + [p for p in t[2:] if p not in alias])
        out.append(line)
    dest.write_text(f"* LVS reference of {cell}: synthesized gate netlist; kit cells from the kit\n"
                    f".include {T.stdcell_spice()}\n" + "\n".join(out) + "\n")
    return dest


def ref_pins(text: str, cell: str) -> list[str]:
    """The ports of `cell` in its LVS reference (the alias ports dropped), in order."""
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", re.sub(r"\n\+", " ", text), re.M | re.I)
    if not m:
        raise TedacError(f"no .subckt {cell} in its reference netlist")
    return m.group(1).split()


def check(res: DigitalResult, work: Path, cell: str, merged: Path, ref: Path, pex: bool) -> None:
    """Magic DRC, KLayout kit deck, hierarchical LVS, flat RC extraction: separate processes, at most 3 at once."""
    t = time.time()
    with ThreadPoolExecutor(max_workers=3) as ex:
        f_drc = ex.submit(magic.run, magic.drc_tcl(cell), work, "drc")
        f_kl = ex.submit(klayout_drc.run, merged, cell, work / "klayout_drc.lyrdb")
        f_lvs = ex.submit(magic.run, lvs_tcl(cell), work / "lvs", "extract_lvs")
        res.magic_drc, res.magic_why = magic.parse_drc(f_drc.result())
        res.times["magic_drc"] = time.time() - t
        lvs_net = work / "lvs" / f"{cell}_lvs.spice"
        f_lvs.result()
        if not lvs_net.exists():
            raise TedacError(f"{cell}: extraction wrote no netlist; see {work}/lvs/extract_lvs.log")
        f_net = ex.submit(netgen.run, lvs_net, cell, ref, cell, work / "lvs.log")
        f_pex = ex.submit(magic.run, magic.pex_tcl(cell), work / "pex", "extract_pex") if pex else None
        res.klayout_drc, res.klayout_why = f_kl.result()
        res.times["klayout_drc"] = time.time() - t
        res.lvs = f_net.result()
        res.times["lvs"] = time.time() - t
        if f_pex:
            f_pex.result()
            res.times["pex"] = time.time() - t


def tran_bench(res: DigitalResult, work: Path, pex: Path, ports: list[str], corner: str = "tt") -> None:
    """rtl/tb_tot_fsm_tran.spice with the extracted netlist as the DUT."""
    bench = work / "bench"
    bench.mkdir(exist_ok=True)
    dut = ngspice.canonical_dut(pex, "tot_fsm", ports + ["VPWR", "VGND"], bench / "dut.spice")
    deck = (RTL / "tb_tot_fsm_tran.spice").read_text()
    for k, v in {"@PDKLIB@": T.spice_lib(), "@CORNER@": corner, "@DUT@": dut, "@KITSPICE@": T.stdcell_spice(),
                 "@VDD@": "1.8"}.items():
        deck = deck.replace(k, str(v))
    r = ngspice.run_one(deck, bench)           # bench/deck.spice, bench/ngspice.log
    log = (bench / "ngspice.log").read_text()
    for m in re.finditer(r"^TEDAC (\S+) (\S+)", log, re.M):
        try:
            res.sim[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    res.sim_pass = "TEDAC tot_fsm_tran PASS" in log and not ngspice.error(r)
    if ngspice.error(r):        # named inside the build folder (work is a staging folder moved into place)
        res.notes.append("extracted bench: " + ngspice.error(r).replace(f"{work}/", ""))


# ------------------------------------------------------------------ the flow
def check_out(path: Path) -> Path:
    if path.exists() and not path.is_dir():
        raise TedacError(f"{path}: exists and is not a folder")
    if path.is_dir() and any(path.iterdir()) and not (path / MARKER).exists():
        raise TedacError(f"{path}: an existing folder that is not a digital-block build; choose a new folder")
    return path


def build(module: str, out: Path, nrows: int | None = None, fault: str | None = None, sim: bool | None = None,
          progress=None) -> DigitalResult:
    """Synthesize, place, route, write and sign off `module` into `out` (replaced whole)."""
    if module not in MODULES:
        raise TedacError(f"unknown digital block {module} (known: {', '.join(MODULES)})")
    t0 = time.time()
    out = check_out(Path(out)).resolve()
    sim = module == "tot_fsm" if sim is None else sim
    return signoff.build_into(out, t0, MARKER, "tedac digital block",
                              lambda tmp: _build(module, tmp, nrows, fault, sim, progress), report_md)


def _build(module: str, work: Path, nrows, fault, sim: bool, progress) -> DigitalResult:
    T.need_tools()
    res = DigitalResult(module)
    t = time.time()
    _step(progress, "synthesis (yosys)")
    syn = synth(module, work)
    nl = rowcells.read_spice(syn.read_text(), module)
    res.times["synth"] = time.time() - t
    _step(progress, "placement and routing")
    t = time.time()
    blk = rowcells.build(nl, nrows)
    res.times["place_route"] = time.time() - t
    res.notes += blk.notes
    if fault:
        res.notes.append(f"PLANTED FAULT {fault}: {plant(blk, fault)}")
    rec = blk.rec
    res.cells, res.taps, res.fills, res.rows = blk.cells, blk.taps, blk.fills, blk.placement.nrows
    res.size_um = (blk.placement.width / 1000, blk.placement.nrows * T.ROWS["row_h"] / 1000)
    x1, y1, x2, y2 = rec.bbox()
    x1, y1 = min(x1, 0), min(y1, 0)
    x2, y2 = max(x2, blk.placement.width), max(y2, blk.placement.nrows * T.ROWS["row_h"])
    res.bbox_um = ((x2 - x1) / 1000, (y2 - y1) / 1000)
    res.wire_um = blk.wire_um
    res.nets_routed = len(blk.routes)
    _step(progress, "GDS, Magic read, merged GDS")
    t = time.time()
    gds, merged = write_layout(rec, work)
    ref = reference(syn, module, work / f"{module}_ref.spice")
    (work / "lvs").mkdir()
    (work / "pex").mkdir()
    for d in ("lvs", "pex"):
        shutil.copy(work / f"{module}.mag", work / d / f"{module}.mag")
    res.times["write"] = time.time() - t
    _step(progress, "DRC (Magic, KLayout), LVS, RC extraction")
    t = time.time()
    check(res, work, module, merged, ref, pex=True)     # the RC netlist: the channel's --netlist extracted
    res.times["checks"] = time.time() - t
    if sim:
        _step(progress, "extracted transistor-level bench (ngspice, tt)")
        t = time.time()
        pex = work / "pex" / f"{module}_pex.spice"
        if not pex.exists():
            res.notes.append("RC extraction wrote no netlist (see pex/extract_pex.log)")
            res.sim_pass = False
        else:
            tran_bench(res, work, pex, [p for p in nl.ports])
        res.times["bench"] = time.time() - t
    _step(progress, "picture and report")
    signoff.picture(res, merged, work)
    return res


def report_md(r: DigitalResult) -> str:
    L = [f"# {r.module}: kit standard cells in rows, placed and routed by tedac", "",
         f"- logic cells {r.cells}, tap cells {r.taps}, fill cells {r.fills}, rows {r.rows}",
         f"- rows {r.size_um[0]:.2f} x {r.size_um[1]:.2f} um = {r.area_um2:.1f} um2 (with straps and pin margin "
         f"{r.bbox_um[0]:.2f} x {r.bbox_um[1]:.2f} um); "
         f"routed nets {r.nets_routed}, wire {r.wire_um:.1f} um (met2 + met3)",
         f"- runtime {r.runtime_s:.0f} s (" + ", ".join(f"{k} {v:.1f} s" for k, v in r.times.items()) + ")", ""]
    L += [f"- {n}" for n in r.notes]
    L += signoff.check_table(r.checks(), r.magic_why, r.klayout_why)
    if r.sim:
        L += ["", "Extracted transistor-level bench (rtl/tb_tot_fsm_tran.spice, tt, 1.8 V):", ""]
        L += [f"- {k} = {v:g}" for k, v in r.sim.items()]
    L += ["", "![layout](layout.png)", "", f"Result: {'PASS' if r.ok else 'FAIL'}", ""]
    return "\n".join(L)


# ------------------------------------------------------------------ command line (for cli.py to call)
def run_cli(args) -> int:
    """`args.module`, `args.o`, optional `args.rows`, `args.fault`: build, print the checks, exit 0/1."""
    t0 = time.time()

    def progress(what):
        print(f"[{time.time() - t0:5.0f} s] {args.module}: {what}", file=sys.stderr)
    res = build(args.module, Path(args.o), nrows=getattr(args, "rows", None), fault=getattr(args, "fault", None),
                progress=progress)
    for c in res.checks():
        print(f"{c[0]:40s} {c[1]:50s} {'PASS' if c[3] else 'FAIL'}")
    print(f"{args.module}: {'PASS' if res.ok else 'FAIL'} ({Path(args.o) / 'report.md'}, {res.runtime_s:.0f} s)")
    return 0 if res.ok else 1
