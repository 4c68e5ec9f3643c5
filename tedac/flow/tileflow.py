"""`tedac tile`: the four-channel tile core, assembled from the channel and the bias core, signed off.

leaves (`tedac leaf` builds incl. `bias`: reused from --leaf-dir, or built here with benches off)
  -> the channel's records (compiler/channel.py) -> channel.gds (tiler, leaves by reference)
  -> the tile's records (compiler/tile.py) -> tile.gds (tiler: channel.gds and bias.gds by reference)
     and the hierarchical SPICE tops (netlister.hier_spice: the channel top, the tile top)
  -> Magic `gds read` -> tile.mag; Magic DRC (drc(full)) on the whole tile; KLayout kit deck on the GDS
     with the kit cells merged in
  -> hierarchical extraction and netgen LVS against the leaves' schematic subcircuits + channel + tile
  -> optional flat RC extraction of the whole tile (tile_pex.spice)
  -> report.md, results.json (area_mm2: the core's bounding box from the GDS; the pad-ring estimate beside it)
Everything is written into a temporary folder next to `-o` and moved into place at the end.
"""
from __future__ import annotations

import json
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tedac import leaves
from tedac.compiler import channel as CH
from tedac.compiler import netlister, tiler
from tedac.compiler import tile as TI
from tedac.errors import TedacError
from tedac.flow import channelflow as CF
from tedac.flow import leafflow, signoff
from tedac.flow.signoff import step as _step
from tedac.tech import sky130 as T
from tedac.verify import klayout_drc, magic, netgen

MARKER = ".tedac-tile"
OURS = {c for _, c, _ in CH.FLOORPLAN} | {TI.BIAS, CH.CELL, TI.CELL}


@dataclass
class TileResult:
    size_um: tuple[float, float] = (0.0, 0.0)
    area_mm2: float = 0.0
    pads: int = 0
    pad_size_um: tuple[float, float] = (0.0, 0.0)
    pad_area_mm2: float = 0.0
    channel_size_um: tuple[float, float] = (0.0, 0.0)
    instances: int = 0
    magic_drc: int = -1
    magic_why: list[str] = field(default_factory=list)
    klayout_drc: int = -1
    klayout_why: dict = field(default_factory=dict)
    lvs: netgen.LvsResult | None = None
    compared: list[str] = field(default_factory=list)
    black_boxes: list[str] = field(default_factory=list)
    pex: bool = True
    pex_ok: bool = False
    pex_devices: int = 0
    pex_caps: int = 0
    notes: list[str] = field(default_factory=list)
    times: dict = field(default_factory=dict)
    runtime_s: float = 0.0

    def checks(self) -> list[tuple[str, str, str, bool]]:
        out = signoff.layout_checks(self, "DRC Magic (drc(full), whole tile)") + [signoff.black_box_check(self)]
        return out + [signoff.pex_check(self)] if self.pex else out

    @property
    def ok(self) -> bool:
        """The layout sign-off; the area is a spec row judged by `tedac spec` (tile_area)."""
        return all(c[3] for c in self.checks())

    def to_json(self) -> dict:
        return {"cell": TI.CELL, "ok": self.ok, "size_um": self.size_um, "area_mm2": self.area_mm2,
                "area_definition": "bounding box of the tile core (4 channels + bias cores + shared routing) "
                                   "from tile.gds, excluding the sky130_fd_io pad ring",
                "pad_ring_estimate": {"pads": self.pads, "pad": T.IO_PAD, "pad_size_um": self.pad_size_um,
                                      "pads_area_mm2": self.pad_area_mm2,
                                      "note": "one pad per tile pin, pad cells' area only (no corners, no spacing)"},
                "channel_size_um": self.channel_size_um, "instances": self.instances,
                "magic_drc": self.magic_drc, "magic_why": self.magic_why, "klayout_drc": self.klayout_drc,
                "klayout_why": self.klayout_why, "lvs": str(self.lvs) if self.lvs else None,
                "lvs_ok": bool(self.lvs and self.lvs.ok), "lvs_compared": self.compared,
                "black_boxes": self.black_boxes, "pex_devices": self.pex_devices, "pex_caps": self.pex_caps,
                "notes": self.notes, "times_s": self.times, "runtime_s": self.runtime_s,
                "checks": [{"check": c[0], "value": c[1], "limit": c[2], "ok": c[3]} for c in self.checks()]}


def check_out(path: Path) -> Path:
    if path.exists() and not path.is_dir():
        raise TedacError(f"-o {path}: exists and is not a folder")
    if path.is_dir() and any(path.iterdir()) and not (path / MARKER).exists():
        raise TedacError(f"-o {path}: an existing folder that is not a 'tedac tile' build; choose a new folder")
    return path


# ------------------------------------------------------------------ leaves
def leaf_files(leaf_dir: Path) -> dict[str, CF.LeafFiles]:
    """The channel's leaves (channelflow.leaf_files) and the bias core."""
    d = leaf_dir / TI.BIAS
    f = CF.LeafFiles(d / f"{TI.BIAS}.gds", d / f"{TI.BIAS}.gds", d / f"{TI.BIAS}.spice",
                     list(leaves.get(TI.BIAS).pins))
    missing = [str(p) for p in (f.gds, f.ref) if not p.exists()]
    if missing:
        raise TedacError(f"--leaf-dir {leaf_dir}: missing {', '.join(missing)} (build it with 'tedac leaf --cell bias')")
    res = d / "results.json"
    if res.exists():
        r = json.loads(res.read_text())
        if not (r.get("magic_drc") == 0 and r.get("klayout_drc") == 0 and r.get("lvs_ok")):
            raise TedacError(f"leaf {TI.BIAS} in {leaf_dir} is not signed off (DRC/LVS); rebuild it")
    out = CF.leaf_files(leaf_dir)
    out[TI.BIAS] = f
    return out


def build_leaves(work: Path, progress) -> Path:
    d = CF.build_leaves(work, progress)
    r = leafflow.build(leaves.get(TI.BIAS), d, benches=False)
    _step(progress, f"leaf {TI.BIAS}: DRC {r.magic_drc}/{r.klayout_drc}, LVS {r.lvs}")
    if (r.magic_drc, r.klayout_drc, bool(r.lvs and r.lvs.ok)) != (0, 0, True):
        raise TedacError(f"leaf {TI.BIAS} does not sign off (DRC {r.magic_drc}/{r.klayout_drc}, LVS {r.lvs})")
    return d


# ------------------------------------------------------------------ pads
def pad_size(cell: str = T.IO_PAD) -> tuple[float, float]:
    """SIZE of a sky130_fd_io macro from the kit LEF (um)."""
    text = T.io_lef().read_text(errors="replace")
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not m:
        raise TedacError(f"{T.io_lef()}: no SIZE for {cell}")
    return float(m.group(1)), float(m.group(2))


# ------------------------------------------------------------------ the flow
def run(out: Path, leaf_dir: Path | None = None, pex: bool = True, progress=None) -> TileResult:
    t0 = time.time()
    out = check_out(Path(out)).resolve()
    return signoff.build_into(out, t0, MARKER, "tedac tile", lambda tmp: _run(tmp, leaf_dir, pex, progress),
                              report_md)


def magic_read(gds: Path, work: Path, cell: str) -> None:
    signoff.magic_read(gds, work, cell)


def write_layout(d: CH.ChannelDesign, td: TI.TileDesign, files: dict, work: Path, pex: bool):
    """channel.gds (leaves by reference) and tile.gds (channel + bias by reference), tile.mag (Magic),
    tile_merged.gds (kit cells merged in, for the KLayout deck); pex/: the same with every referenced
    cell's labels stripped (a flat extraction would join the four channels' same-named pins by name)."""
    libs = {c: f.gds for c, f in files.items() if c != TI.BIAS}
    ghosts = set()
    for c in CH.DIGITAL:
        ghosts |= set(CF.kit_cells(files[c].gds))
    (work / "channel").mkdir()
    ch_gds = tiler.write_gds(d.rec, work / "channel" / f"{CH.CELL}.gds", libs=libs, ghosts=ghosts,
                             strip_leaf_labels=False)
    kit = set(CF.kit_cells(ch_gds))
    tlibs = {CH.CELL: ch_gds, TI.BIAS: files[TI.BIAS].gds}
    gds = tiler.write_gds(td.rec, work / f"{TI.CELL}.gds", libs=tlibs, ghosts=kit, strip_leaf_labels=False)
    magic_read(gds, work, TI.CELL)
    if pex:
        (work / "pex").mkdir()
        gp = tiler.write_gds(td.rec, work / "pex" / f"{TI.CELL}_nolabels.gds", libs=tlibs, ghosts=kit,
                             strip_leaf_labels=True)
        magic_read(gp, work / "pex", TI.CELL)
    merged = signoff.merge_kit(gds, TI.CELL, work / f"{TI.CELL}_merged.gds")
    return gds, merged


def gds_bbox(gds: Path, cell: str) -> tuple[int, int, int, int]:
    """The bounding box of `cell` in nm, every layer of the whole hierarchy (the tile core)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.cell(cell).bbox()
    f = round(ly.dbu / 0.001)
    return b.left * f, b.bottom * f, b.right * f, b.top * f


def reference(d: CH.ChannelDesign, td: TI.TileDesign, files: dict, dest: Path) -> Path:
    parts = [f"* LVS reference of {TI.CELL}: the leaves' schematics + the channel top + the tile top (tedac tile)",
             f".include {T.stdcell_spice()}"]
    for cell in [c for _, c, _ in CH.FLOORPLAN] + [TI.BIAS]:
        text = files[cell].ref.read_text()
        parts.append(re.sub(r"^\.include .*$", "", text, flags=re.M | re.I))
    cell_pins = {c: f.pins for c, f in files.items()}
    parts.append(netlister.hier_spice(d.rec, cell_pins, title="one TEDAC channel, assembled"))
    parts.append(netlister.hier_spice(td.rec, {CH.CELL: list(CH.PINS), TI.BIAS: cell_pins[TI.BIAS]},
                                      title="the four-channel TEDAC tile core"))
    dest.write_text("\n".join(parts) + "\n")
    return dest


def black_boxes(log: Path) -> list[str]:
    return signoff.black_boxes(log, OURS)


def compared(log: Path) -> list[str]:
    """The subcircuits netgen compared (hierarchical LVS: each of our cells on its own)."""
    if not log.exists():
        return []
    return sorted({m.group(1) for m in re.finditer(r"Circuit 1: (\S+)\s", log.read_text())} & OURS)


def _run(work: Path, leaf_dir: Path | None, pex: bool, progress) -> TileResult:
    T.need_tools()
    res = TileResult(pex=pex)
    files = signoff.leaves_stage(res, work, leaf_dir, progress, build_leaves, leaf_files)

    _step(progress, "channel and tile floorplan, routing")
    t = time.time()
    geoms = {c: CH.LeafGeom.from_gds(f.geom_gds, c) for c, f in files.items() if c != TI.BIAS}
    d = CH.compile_channel(geoms, cell_pins={c: f.pins for c, f in files.items() if c != TI.BIAS})
    td = TI.compile_tile(d, CH.LeafGeom.from_gds(files[TI.BIAS].gds, TI.BIAS))
    res.notes += d.notes + td.notes
    res.channel_size_um = d.size_um
    res.instances = len(td.rec.instances)
    res.times["place_route"] = time.time() - t

    _step(progress, "GDS (tiler), Magic read, reference netlist")
    t = time.time()
    gds, merged = write_layout(d, td, files, work, pex)
    ref = reference(d, td, files, work / f"{TI.CELL}.spice")
    (work / "lvs").mkdir()
    for m in work.glob("*.mag"):
        shutil.copy(m, work / "lvs" / m.name)
    x1, y1, x2, y2 = gds_bbox(gds, TI.CELL)
    res.size_um = ((x2 - x1) / 1000, (y2 - y1) / 1000)
    res.area_mm2 = res.size_um[0] * res.size_um[1] / 1e6
    res.notes.append(f"core bounding box from tile.gds: x {x1 / 1000:.2f} .. {x2 / 1000:.2f} um, "
                     f"y {y1 / 1000:.2f} .. {y2 / 1000:.2f} um (records' outline with margins "
                     f"{td.size_um[0]:.1f} x {td.size_um[1]:.1f} um)")
    try:
        res.pad_size_um = pad_size()
        res.pads = len(TI.PINS)
        res.pad_area_mm2 = res.pads * res.pad_size_um[0] * res.pad_size_um[1] / 1e6
    except TedacError as e:
        res.notes.append(f"no pad-ring estimate: {e}")
    res.times["write"] = time.time() - t

    _step(progress, "Magic DRC, KLayout DRC, extraction, LVS (whole tile)")
    t = time.time()
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_drc = ex.submit(magic.run, magic.drc_tcl(TI.CELL), work, "drc")
        f_lvs = ex.submit(magic.run, signoff.lvs_tcl(TI.CELL), work / "lvs", "extract_lvs")
        f_lvs.result()
        res.times["extract_lvs"] = time.time() - t
        lvs_net = work / "lvs" / f"{TI.CELL}_lvs.spice"
        if not lvs_net.exists():
            raise TedacError(f"extraction wrote no netlist; see {work}/lvs/extract_lvs.log")
        f_kl = ex.submit(klayout_drc.run, merged, TI.CELL, work / "klayout_drc.lyrdb")
        res.lvs = netgen.run(lvs_net, TI.CELL, ref, TI.CELL, work / "lvs.log")
        res.times["lvs"] = time.time() - t
        res.black_boxes = black_boxes(work / "lvs.log")
        res.compared = compared(work / "lvs.log")
        _step(progress, f"LVS {res.lvs}; waiting for DRC")
        res.magic_drc, res.magic_why = magic.parse_drc(f_drc.result())
        res.times["magic_drc"] = time.time() - t
        res.klayout_drc, res.klayout_why = f_kl.result()
        res.times["klayout_drc"] = time.time() - t
    if pex:
        _step(progress, f"DRC {res.magic_drc}/{res.klayout_drc}; RC extraction")
        t = time.time()
        magic.run(magic.pex_tcl(TI.CELL), work / "pex", "extract_pex")
        res.times["pex"] = time.time() - t
        signoff.read_pex(res, work, TI.CELL)
    else:
        res.notes.append("RC extraction skipped (--no-pex)")

    _step(progress, "picture and report")
    signoff.picture(res, merged, work)
    return res


def report_md(r: TileResult) -> str:
    L = [f"# {TI.CELL}: the four-channel TEDAC tile core", "", "`tedac tile`", "",
         f"- core {r.size_um[0]:.1f} x {r.size_um[1]:.1f} um = **{r.area_mm2:.3f} mm2** (bounding box of tile.gds: "
         f"{TI.NCH} channels + {TI.NCH} bias cores + shared routing; spec row tile_area <= 0.6 mm2, judged by "
         "`tedac spec`)",
         f"- channel {r.channel_size_um[0]:.1f} x {r.channel_size_um[1]:.1f} um each",
         f"- pad ring beside it (estimate, not in the core figure): {r.pads} tile pins x {T.IO_PAD} "
         f"{r.pad_size_um[0]:g} x {r.pad_size_um[1]:g} um = {r.pad_area_mm2:.2f} mm2 of pad cells",
         f"- pins: {' '.join(TI.PINS)}",
         f"- runtime {r.runtime_s:.0f} s (" + ", ".join(f"{k} {v:.0f} s" for k, v in r.times.items()) + ")", ""]
    L += [f"- {n}" for n in r.notes]
    L += [f"- LVS compared as subcircuits: {', '.join(r.compared) or '-'}"]
    L += signoff.check_table(r.checks(), r.magic_why, r.klayout_why)
    L += ["", "![layout](layout.png)", "", f"Layout sign-off: {'PASS' if r.ok else 'FAIL'}", ""]
    return "\n".join(L)


# ------------------------------------------------------------------ command line
def run_cli(args) -> int:
    from rich.console import Console
    from rich.progress import BarColumn, Progress, TextColumn, TimeElapsedColumn

    out = check_out(Path(args.o))
    leaf_dir = Path(args.leaf_dir) if args.leaf_dir else None
    if leaf_dir is not None:
        leaf_files(leaf_dir)      # a bad --leaf-dir fails before any work
    T.kit(), T.magicrc(), T.netgen_setup(), T.klayout_drc_deck(), T.spice_lib()
    T.need_tools()
    console = Console(stderr=True)
    steps = 6 + (0 if args.no_pex else 1) + (0 if leaf_dir else len(CH.FLOORPLAN) + 2)
    with Progress(TextColumn("{task.description}"), BarColumn(), TextColumn("{task.completed}/{task.total}"),
                  TimeElapsedColumn(), console=console, transient=False) as prog:
        task = prog.add_task("tile", total=steps)

        def progress(what):
            prog.update(task, advance=1, description=f"tile: {what}")
        res = run(out, leaf_dir, pex=not args.no_pex, progress=progress)
        prog.update(task, completed=steps)
    for c in res.checks():
        print(f"{c[0]:40s} {c[1]:40s} {'PASS' if c[3] else 'FAIL'}")
    print(f"tile core area {res.area_mm2:.3f} mm2 ({res.size_um[0]:.1f} x {res.size_um[1]:.1f} um; "
          f"spec <= 0.6 mm2, see 'tedac spec'); pad cells beside it {res.pad_area_mm2:.2f} mm2")
    print(f"tile: {'PASS' if res.ok else 'FAIL'} ({out / 'report.md'}, {res.runtime_s:.0f} s)")
    return 0 if res.ok else 1
