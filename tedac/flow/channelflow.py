"""`tedac channel`: one TEDAC channel assembled from its signed-off leaves, laid out and signed off.

leaves (`tedac leaf` builds: reused from --leaf-dir, or built here with benches off)
  -> placement and routing records (compiler/channel.py)
  -> GDS (compiler/tiler.py: leaf GDS by reference, kit standard cells as ghost cells) and the
     hierarchical SPICE top (compiler/netlister.hier_spice: instances of the leaves' subcircuits)
  -> Magic `gds read` (kit cells loaded from $PDK_ROOT first) -> channel.mag
  -> Magic DRC (drc(full)) on the whole channel; KLayout kit deck (feol, beol, offgrid) on the GDS with
     the kit cells merged in (build folder only)
  -> hierarchical extraction and netgen LVS against the reference: the leaves' schematic subcircuits
     (the LVS references their own sign-off used; the standard-cell blocks' synthesized netlists with the
     kit cells' subcircuits) + the channel top
  -> flat RC extraction of the whole channel: R and C on every signal net (the channel's own nets named by
     labels on their trunks), the supplies lumped (C only); the nets named back from Magic's .ext, then
     reduced (verify/rcreduce.py: resistors below R_SHORT shorted, inner series and stub nodes eliminated)
     -> channel_pex.spice, the benches' `--netlist extracted` (ports = the channel's pins); the unreduced
     netlist beside it as channel_rc.spice
  -> report.md, results.json, layout.png.
Everything is written into a temporary folder next to `-o` and moved into place at the end.
"""
from __future__ import annotations

import json
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tedac import leaves
from tedac.compiler import channel as CH
from tedac.compiler import tiler
from tedac.errors import TedacError
from tedac.flow import digitalflow, leafflow, signoff
from tedac.flow.signoff import lvs_tcl
from tedac.flow.signoff import step as _step
from tedac.tech import sky130 as T
from tedac.verify import klayout_drc, magic, netgen
from tedac.verify import rcreduce as RC

MARKER = ".tedac-channel"
ANALOG = [c for _, c, _ in CH.FLOORPLAN if c not in CH.DIGITAL]


@dataclass
class ChannelResult:
    delay_bits: int
    thr_bits: int
    size_um: tuple[float, float] = (0.0, 0.0)
    instances: int = 0
    drops: int = 0
    magic_drc: int = -1
    magic_why: list[str] = field(default_factory=list)
    klayout_drc: int = -1
    klayout_why: dict = field(default_factory=dict)
    lvs: netgen.LvsResult | None = None
    black_boxes: list[str] = field(default_factory=list)
    pex_ok: bool = False
    pex_devices: int = 0
    pex_caps: int = 0
    pex: dict = field(default_factory=dict)          # sizes before / after the reduction, nets with R
    notes: list[str] = field(default_factory=list)
    times: dict = field(default_factory=dict)
    runtime_s: float = 0.0

    def checks(self) -> list[tuple[str, str, str, bool]]:
        return signoff.layout_checks(self, "DRC Magic (drc(full), whole channel)") + [
            signoff.black_box_check(self), self.pex_check()]

    def pex_check(self) -> tuple[str, str, str, bool]:
        """The RC netlist is written, and every signal net with a device on it carries resistance."""
        p = self.pex
        if not p:
            return signoff.pex_check(self)
        bare = [n for n in p["nets_without_r"] if n not in CH.SUPPLIES]
        return ("RC extraction (flat, R on every signal net)",
                f"{p['devices']} devices, {p['res']} R, {p['caps']} C; R on {p['nets_with_r']} of "
                f"{p['nets']} nets" + (f" (none on {', '.join(bare[:4])})" if bare else ""),
                "R on every net but the supplies", self.pex_ok and not bare)

    @property
    def ok(self) -> bool:
        return all(c[3] for c in self.checks())

    def to_json(self) -> dict:
        return {"cell": CH.CELL, "delay_bits": self.delay_bits, "thr_bits": self.thr_bits, "ok": self.ok,
                "size_um": self.size_um, "instances": self.instances, "drops": self.drops,
                "magic_drc": self.magic_drc, "magic_why": self.magic_why, "klayout_drc": self.klayout_drc,
                "klayout_why": self.klayout_why, "lvs": str(self.lvs) if self.lvs else None,
                "lvs_ok": bool(self.lvs and self.lvs.ok), "black_boxes": self.black_boxes,
                "pex_devices": self.pex_devices, "pex_caps": self.pex_caps, "pex": self.pex, "notes": self.notes,
                "times_s": self.times, "runtime_s": self.runtime_s,
                "checks": [{"check": c[0], "value": c[1], "limit": c[2], "ok": c[3]} for c in self.checks()]}


def check_args(delay_bits: int, thr_bits: int) -> None:
    if (delay_bits, thr_bits) != (CH.DELAY_BITS, CH.THR_BITS):
        raise TedacError(f"--delay-bits {delay_bits} --thr-bits {thr_bits}: only --delay-bits {CH.DELAY_BITS} "
                         f"--thr-bits {CH.THR_BITS} are built (the delay and thrdac leaves)")


def check_out(path: Path) -> Path:
    if path.exists() and not path.is_dir():
        raise TedacError(f"-o {path}: exists and is not a folder")
    if path.is_dir() and any(path.iterdir()) and not (path / MARKER).exists():
        raise TedacError(f"-o {path}: an existing folder that is not a 'tedac channel' build; choose a new folder")
    return path


# ------------------------------------------------------------------ leaves
@dataclass
class LeafFiles:
    gds: Path           # what the tiler references
    geom_gds: Path      # what the router reads (standard-cell blocks: with the kit cells merged in)
    ref: Path           # LVS reference (the leaf's schematic subcircuit)
    pins: list[str]


def leaf_files(leaf_dir: Path) -> dict[str, LeafFiles]:
    out, missing = {}, []
    for _, cell, _ in CH.FLOORPLAN:
        d = leaf_dir / cell
        if cell in CH.DIGITAL:
            f = LeafFiles(d / f"{cell}.gds", d / f"{cell}_merged.gds", d / f"{cell}_ref.spice", [])
        else:
            f = LeafFiles(d / f"{cell}.gds", d / f"{cell}.gds", d / f"{cell}.spice", list(leaves.get(cell).pins))
        for p in (f.gds, f.geom_gds, f.ref):
            if not p.exists():
                missing.append(str(p))
        if cell in CH.DIGITAL and f.ref.exists():
            try:
                f.pins = digitalflow.ref_pins(f.ref.read_text(), cell)
            except TedacError as e:
                raise TedacError(f"{f.ref}: {e}")
        res = d / "results.json"
        if res.exists() and not json.loads(res.read_text()).get("ok", False) and cell not in CH.DIGITAL:
            # benches may fail in a leaf build; the layout checks must not
            r = json.loads(res.read_text())
            if not (r.get("magic_drc") == 0 and r.get("klayout_drc") == 0 and r.get("lvs_ok")):
                raise TedacError(f"leaf {cell} in {leaf_dir} is not signed off (DRC/LVS); rebuild it")
        out[cell] = f
    if missing:
        raise TedacError(f"--leaf-dir {leaf_dir}: missing {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
                         + " (build them with 'tedac leaf --cell NAME')")
    return out


def build_leaves(work: Path, progress) -> Path:
    """Every leaf of the channel, benches off, into work/leaf (two at a time)."""
    d = work / "leaf"
    d.mkdir()

    def one(cell):
        if cell in CH.DIGITAL:
            r = digitalflow.build(cell, d / cell, sim=False)
        else:
            r = leafflow.build(leaves.get(cell), d, benches=False)
        bad = (r.magic_drc, r.klayout_drc, bool(r.lvs and r.lvs.ok)) != (0, 0, True)
        _step(progress, f"leaf {cell}: DRC {r.magic_drc}/{r.klayout_drc}, LVS {r.lvs}")
        if bad:
            raise TedacError(f"leaf {cell} does not sign off (DRC {r.magic_drc}/{r.klayout_drc}, LVS {r.lvs})")

    with ThreadPoolExecutor(max_workers=2) as ex:
        list(ex.map(one, [c for _, c, _ in CH.FLOORPLAN]))
    return d


# ------------------------------------------------------------------ RC extraction
# Resistors below R_SHORT (ohm) are shorted in the benches' extracted netlist (rcreduce.reduce).  The largest
# parasitic capacitance of a signal net is 0.78 pF (cspo) and the largest capacitor a signal wire feeds the
# 5.5 pF AC coupling: 5 ohm is < 30 ps against the 14 ns peaking time.  The whole channel draws 0.85 mA, so
# no wire drops more than 4.3 mV across 5 ohm.  24k resistors in, 14k out; at 20 ohm the figures moved by
# < 0.4 ns (docs/spec-analysis.md 13g).
R_SHORT = 5.0


def pex_labels(d: CH.ChannelDesign) -> list[tuple[str, str, tuple[int, int, int, int]]]:
    """A label naming each of the channel's own nets (not its pins, which are labelled already) on its met3
    trunk, for the flat RC extraction: after the flatten only the pins and the kit cells' pins carry names,
    and the benches read cspo, a, v, d, thp, ... by name."""
    out = []
    for net, y in sorted(d.tracks.items()):
        if net in CH.PINS:
            continue
        trunk = max((r for r in d.rec.rects if r.net == net and r.layer == "met3" and r.y1 <= y <= r.y2),
                    key=lambda r: r.w, default=None)
        if trunk is None:
            raise TedacError(f"channel net {net}: no met3 trunk to label for the RC extraction")
        cx = (trunk.x1 + trunk.x2) // 2
        out.append((net, T.LAYERS["met3"].magic, (cx - 100, y - 100, cx + 100, y + 100)))
    return out


def finish_pex(res: ChannelResult, work: Path, labels) -> None:
    """pex/channel_pex.spice (Magic) -> channel_rc.spice (the nets named back to their labels) and
    channel_pex.spice (that netlist reduced: the benches' DUT); sizes into res.pex."""
    raw = work / "pex" / f"{CH.CELL}_pex.spice"
    ext = work / "pex" / f"{CH.CELL}_rc.ext"
    if not raw.exists() or not ext.exists():
        res.notes.append("RC extraction wrote no netlist (see pex/extract_pex.log)")
        return
    full = RC.rename(RC.parse(raw.read_text()), magic.label_names(ext.read_text(), [n for n, _, _ in labels]))
    (work / f"{CH.CELL}_rc.spice").write_text(RC.write(full))
    red = RC.reduce(full, R_SHORT)
    (work / f"{CH.CELL}_pex.spice").write_text(RC.write(red))
    s, s0 = RC.stats(red), RC.stats(full)
    res.pex = {**s, "r_short": R_SHORT, "unreduced": {k: s0[k] for k in ("devices", "res", "caps", "nodes")}}
    res.pex_ok = any(h.split()[:2] == [".subckt", f"{CH.CELL}_rc"] for h in red.header)
    res.pex_devices, res.pex_caps = s["devices"], s["caps"]


# ------------------------------------------------------------------ the flow
FAULTS = {
    "open-drop": "the met4 drop of the accouple CSP pin (net cspo) deleted: an open, LVS must fail",
}


def run(out: Path, delay_bits: int = 5, thr_bits: int = 6, leaf_dir: Path | None = None, pex: bool = True,
        progress=None, fault: str | None = None) -> ChannelResult:
    check_args(delay_bits, thr_bits)
    t0 = time.time()
    out = check_out(Path(out)).resolve()
    return signoff.build_into(out, t0, MARKER, "tedac channel",
                              lambda tmp: _run(tmp, delay_bits, thr_bits, leaf_dir, pex, progress, fault), report_md)


def kit_cells(gds: Path) -> list[str]:
    """The ghost (kit) cells the channel GDS references."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return sorted(c.name for c in ly.each_cell() if c.is_ghost_cell())


def magic_read(gds: Path, work: Path) -> None:
    signoff.magic_read(gds, work, CH.CELL)


def write_layout(d: CH.ChannelDesign, files: dict[str, LeafFiles], work: Path) -> tuple[Path, Path, list[str]]:
    """channel.gds (tiler; the leaves keep their pin labels, so the hierarchical extraction names the
    leaves' ports), channel.mag and the leaves' .mag (Magic), channel_merged.gds (kit cells merged in),
    and pex/: the same records with the leaves' labels stripped (a flat extraction would otherwise join
    the leaves' same-named pins, e.g. csp IN and buffer IN, by name)."""
    libs = {c: f.gds for c, f in files.items()}
    ghosts = set()
    for c in CH.DIGITAL:
        ghosts |= set(kit_cells(files[c].gds))
    gds = tiler.write_gds(d.rec, work / f"{CH.CELL}.gds", libs=libs, ghosts=ghosts, strip_leaf_labels=False)
    kit = kit_cells(gds)
    magic_read(gds, work)
    (work / "pex").mkdir()
    gds_pex = tiler.write_gds(d.rec, work / "pex" / f"{CH.CELL}_nolabels.gds", libs=libs, ghosts=ghosts,
                              strip_leaf_labels=True)
    magic_read(gds_pex, work / "pex")
    merged = signoff.merge_kit(gds, CH.CELL, work / f"{CH.CELL}_merged.gds")
    return gds, merged, kit


def reference(d: CH.ChannelDesign, files: dict[str, LeafFiles], dest: Path) -> Path:
    """The LVS reference: the channel netlist (compiler/channel.netlist, the benches' DUT too) of the
    leaves' own schematic subcircuits (standard-cell blocks: synthesized netlists, kit cells from the kit)
    and the channel top written from the placed records."""
    refs = {c: f.ref.read_text() for c, f in files.items()}
    dest.write_text(CH.netlist(refs, {c: f.pins for c, f in files.items()}, d.rec))
    return dest


def black_boxes(log: Path) -> list[str]:
    """Our own cells that netgen treated as black boxes (no contents on one side)."""
    return signoff.black_boxes(log, {c for _, c, _ in CH.FLOORPLAN} | {CH.CELL})


def plant(d: CH.ChannelDesign, fault: str) -> str:
    if fault not in FAULTS:
        raise TedacError(f"unknown channel fault '{fault}' (known: {', '.join(FAULTS)})")
    dr = next(x for x in d.drops if x.inst == "Xac" and x.pin == "CSP")
    for k, r in enumerate(d.rec.rects):
        if r.layer == "met4" and r.net == dr.net and r.x1 == dr.x - dr.w // 2 and r.y2 == dr.y:
            del d.rec.rects[k]
            return f"{FAULTS[fault]} (x {dr.x / 1000:.2f} um)"
    raise TedacError(f"fault {fault}: the drop was not found in the records")


def _run(work: Path, delay_bits: int, thr_bits: int, leaf_dir: Path | None, pex: bool, progress,
         fault: str | None = None) -> ChannelResult:
    T.need_tools()
    res = ChannelResult(delay_bits, thr_bits)
    files = signoff.leaves_stage(res, work, leaf_dir, progress, build_leaves, leaf_files)

    _step(progress, "floorplan, escape columns, channel routing")
    t = time.time()
    geoms = {c: CH.LeafGeom.from_gds(f.geom_gds, c) for c, f in files.items()}
    d = CH.compile_channel(geoms, delay_bits, thr_bits, cell_pins={c: f.pins for c, f in files.items()})
    res.notes += d.notes
    if fault:
        res.notes.append("PLANTED FAULT " + plant(d, fault))
    res.size_um = d.size_um
    res.instances = len(d.rec.instances)
    res.drops = len(d.drops)
    res.times["place_route"] = time.time() - t

    _step(progress, "GDS (tiler), Magic read, reference netlist")
    t = time.time()
    gds, merged, kit = write_layout(d, files, work)
    ref = reference(d, files, work / f"{CH.CELL}.spice")
    for sub in ("lvs",):
        (work / sub).mkdir()
        for m in work.glob("*.mag"):
            shutil.copy(m, work / sub / m.name)
    res.times["write"] = time.time() - t

    _step(progress, "Magic DRC, KLayout DRC, extraction, LVS (whole channel)")
    t = time.time()
    with ThreadPoolExecutor(max_workers=3) as ex:
        f_drc = ex.submit(magic.run, magic.drc_tcl(CH.CELL), work, "drc")
        f_kl = ex.submit(klayout_drc.run, merged, CH.CELL, work / "klayout_drc.lyrdb")
        f_lvs = ex.submit(magic.run, lvs_tcl(CH.CELL), work / "lvs", "extract_lvs")
        f_lvs.result()
        res.times["extract_lvs"] = time.time() - t
        lvs_net = work / "lvs" / f"{CH.CELL}_lvs.spice"
        if not lvs_net.exists():
            raise TedacError(f"extraction wrote no netlist; see {work}/lvs/extract_lvs.log")
        f_net = ex.submit(netgen.run, lvs_net, CH.CELL, ref, CH.CELL, work / "lvs.log")
        res.lvs = f_net.result()
        res.times["lvs"] = time.time() - t
        res.black_boxes = black_boxes(work / "lvs.log")
        _step(progress, f"LVS {res.lvs}; waiting for DRC")
        labels = pex_labels(d)
        f_pex = ex.submit(magic.run, magic.pex_tcl(CH.CELL, every_net=True, labels=labels, lumped=CH.SUPPLIES),
                          work / "pex", "extract_pex") if pex else None
        res.magic_drc, res.magic_why = magic.parse_drc(f_drc.result())
        res.times["magic_drc"] = time.time() - t
        res.klayout_drc, res.klayout_why = f_kl.result()
        res.times["klayout_drc"] = time.time() - t
        _step(progress, f"DRC {res.magic_drc}/{res.klayout_drc}; RC extraction")
        if f_pex:
            f_pex.result()
            res.times["pex"] = time.time() - t
    if pex:
        finish_pex(res, work, labels)
    else:
        res.pex_ok = True
        res.notes.append("RC extraction skipped (--no-pex)")

    _step(progress, "picture and report")
    signoff.picture(res, merged, work)
    return res


def report_md(r: ChannelResult) -> str:
    L = [f"# {CH.CELL}: one TEDAC channel, assembled from its leaves", "",
         f"`tedac channel --delay-bits {r.delay_bits} --thr-bits {r.thr_bits}`", "",
         f"- size {r.size_um[0]:.1f} x {r.size_um[1]:.1f} um; {r.instances} leaf instances, {r.drops} met4 drops",
         "- leaves: " + ", ".join(f"{i} {c}" for i, c, _ in CH.FLOORPLAN),
         f"- runtime {r.runtime_s:.0f} s (" + ", ".join(f"{k} {v:.0f} s" for k, v in r.times.items()) + ")", ""]
    L += [f"- {n}" for n in r.notes]
    L += signoff.check_table(r.checks(), r.magic_why, r.klayout_why)
    L += ["", "![layout](layout.png)", "", f"Result: {'PASS' if r.ok else 'FAIL'}", ""]
    return "\n".join(L)


# ------------------------------------------------------------------ command line
def run_cli(args) -> int:
    from rich.console import Console
    from rich.progress import BarColumn, Progress, TextColumn, TimeElapsedColumn

    check_args(args.delay_bits, args.thr_bits)
    out = check_out(Path(args.o))
    leaf_dir = Path(args.leaf_dir) if args.leaf_dir else None
    if leaf_dir is not None:
        leaf_files(leaf_dir)      # a bad --leaf-dir fails before any work
    T.kit(), T.magicrc(), T.netgen_setup(), T.klayout_drc_deck(), T.spice_lib()
    T.need_tools()
    console = Console(stderr=True)
    steps = 7 + (0 if leaf_dir else len(CH.FLOORPLAN) + 1)
    with Progress(TextColumn("{task.description}"), BarColumn(), TextColumn("{task.completed}/{task.total}"),
                  TimeElapsedColumn(), console=console, transient=False) as prog:
        task = prog.add_task("channel", total=steps)

        def progress(what):
            prog.update(task, advance=1, description=f"channel: {what}")
        res = run(out, args.delay_bits, args.thr_bits, leaf_dir, pex=not args.no_pex, progress=progress)
        prog.update(task, completed=steps)
    for c in res.checks():
        print(f"{c[0]:40s} {c[1]:40s} {'PASS' if c[3] else 'FAIL'}")
    print(f"channel: {'PASS' if res.ok else 'FAIL'} ({out / 'report.md'}, {res.runtime_s:.0f} s)")
    return 0 if res.ok else 1
