"""Steps shared by the channel, tile, digital-block and array flows: the leaves, Magic `gds read`, the
kit-merged GDS, the LVS extraction script, black boxes in the netgen log, the flat RC netlist, the
picture, the report's check table and the staged build folder with its output files."""
from __future__ import annotations

import json
import re
import shutil
import time
from pathlib import Path

from tedac.errors import TedacError
from tedac.flow.staging import staged
from tedac.tech import sky130 as T
from tedac.verify import magic


def step(progress, what):
    if progress:
        progress(what)


def leaves_stage(res, work: Path, leaf_dir: Path | None, progress, build_leaves, leaf_files) -> dict:
    """The leaves' files: reused from `leaf_dir`, or built into `work` (benches off); noted and timed in `res`."""
    t = time.time()
    if leaf_dir is None:
        step(progress, "leaves (layout, DRC, LVS; benches off)")
        leaf_dir = build_leaves(work, progress)
        res.notes.append("leaves built here (benches off)")
    else:
        res.notes.append(f"leaves reused from {leaf_dir}")
    files = leaf_files(Path(leaf_dir).resolve())
    res.times["leaves"] = time.time() - t
    return files


def magic_read(gds: Path, work: Path, cell: str) -> None:
    """CELL.mag and the .mag of every non-kit cell of `gds` into `work` (kit cells loaded from the kit first)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    kit = sorted(c.name for c in ly.each_cell() if c.is_ghost_cell())
    own = [c.name for c in ly.each_cell() if not c.is_ghost_cell()]
    script = [f"load {c}" for c in kit] + [
        "gds noduplicates true", f"gds read {gds.resolve()}", f"load {cell}",
        *[f"writeall force {' '.join(own[i:i + 20])}" for i in range(0, len(own), 20)], "quit -noprompt", ""]
    magic.run("\n".join(script), work, "gds_read")
    if not (work / f"{cell}.mag").exists():
        raise TedacError(f"Magic did not read {gds}; see {work}/gds_read.log")
    bad = [c for c in kit if (work / f"{c}.mag").exists()]
    if bad:
        raise TedacError(f"Magic wrote kit cells into {work}: {bad[:3]} (they must stay referenced)")


def merge_kit(gds: Path, cell: str, dest: Path) -> Path:
    """`gds` with the kit standard cells it calls merged in (for the KLayout deck); other kit cells dropped."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    ly.read(str(T.stdcell_gds()))
    top = ly.cell(cell)
    keep = {top.cell_index()} | set(top.called_cells())
    for c in [c for c in ly.each_cell() if c.cell_index() not in keep]:
        ly.delete_cell(c.cell_index())
    ly.write(str(dest))
    return dest


def lvs_tcl(cell: str) -> str:
    return "\n".join([f"load {cell}", "select top cell", "extract do local", "extract all", "ext2spice lvs",
                      f"ext2spice -o {cell}_lvs.spice", "quit -noprompt", ""])


def black_boxes(log: Path, ours: set[str]) -> list[str]:
    """Cells of `ours` that netgen treated as black boxes (no contents on one side)."""
    if not log.exists():
        return []
    found = set()
    for m in re.finditer(r"(?:black[- ]box|no contents)[^\n]*", log.read_text(), re.I):
        for c in ours:
            if re.search(rf"\b{c}\b", m.group(0)):
                found.add(c)
    return sorted(found)


def read_pex(res, work: Path, cell: str) -> None:
    """work/pex/CELL_pex.spice copied to `work` and counted into res.pex_ok/pex_devices/pex_caps (or a note)."""
    p = work / "pex" / f"{cell}_pex.spice"
    if p.exists():
        shutil.copy(p, work / p.name)
        text = p.read_text()
        res.pex_ok = bool(re.search(rf"^\.subckt\s+{cell}_rc\b", text, re.M | re.I))
        res.pex_devices = len(re.findall(r"^X\S+\s", text, re.M))
        res.pex_caps = len(re.findall(r"^C\S+\s", text, re.M))
    else:
        res.notes.append("RC extraction wrote no netlist (see pex/extract_pex.log)")


def picture(res, merged: Path, work: Path) -> None:
    """work/layout.png; a picture is a convenience, never a failure (a note instead)."""
    try:
        from tedac.compiler.render import png
        png(merged, work / "layout.png")
    except Exception as e:
        res.notes.append(f"no layout picture: {e}")


def layout_checks(r, magic_label: str) -> list[tuple[str, str, str, bool]]:
    """The Magic DRC, KLayout DRC and LVS rows of `r`'s check table."""
    return [(magic_label, str(r.magic_drc), "0", r.magic_drc == 0),
            ("DRC KLayout (feol, beol, offgrid)", str(r.klayout_drc), "0", r.klayout_drc == 0),
            ("LVS (netgen, hierarchical)", str(r.lvs) if r.lvs else "-", "match, no property errors",
             bool(r.lvs and r.lvs.ok))]


def black_box_check(r) -> tuple[str, str, str, bool]:
    return ("no black boxes of our cells", ", ".join(r.black_boxes) or "none", "none", not r.black_boxes)


def pex_check(r) -> tuple[str, str, str, bool]:
    return ("RC extraction (flat)", f"{r.pex_devices} devices, {r.pex_caps} C" if r.pex_ok else "-",
            "netlist written", r.pex_ok)


def check_table(checks, magic_why=(), klayout_why=None) -> list[str]:
    """The report's check table, then the Magic and KLayout DRC reasons."""
    L = ["", "| check | result | limit | pass |", "|---|---|---|---|"]
    for c in checks:
        L.append(f"| {c[0]} | {c[1]} | {c[2]} | {'PASS' if c[3] else 'FAIL'} |")
    for w in magic_why:
        L.append(f"\nMagic DRC: {w}")
    for k, v in (klayout_why or {}).items():
        L.append(f"\nKLayout {k}: {v}")
    return L


def build_into(out: Path, t0: float, marker: str, what: str, build, report_md):
    """build(tmp) in a staged folder replacing `out`; runtime from t0, then report.md, results.json, marker."""
    with staged(out) as tmp:
        res = build(tmp)
        res.runtime_s = time.time() - t0
        (tmp / "report.md").write_text(report_md(res))
        (tmp / "results.json").write_text(json.dumps(res.to_json(), indent=1))
        (tmp / marker).write_text(f"{what} build folder\n")
    return res
