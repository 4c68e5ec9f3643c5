"""The kit's KLayout DRC deck (feol + beol + offgrid), run on a GDS."""
from __future__ import annotations

from pathlib import Path

from tedac import pool
from tedac.errors import TedacError
from tedac.tech import sky130 as T


def run(gds: Path, top: str, report: Path) -> tuple[int, dict[str, int]]:
    cmd = ["klayout", "-b", "-r", T.klayout_drc_deck(), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=2"]
    p = pool.run(cmd)
    log = report.with_suffix(".log")
    log.write_text(p.stdout + p.stderr)
    if p.returncode or not report.exists():
        raise TedacError(f"KLayout DRC of {top} failed (exit {p.returncode}, "
                         f"{'report written' if report.exists() else 'no report'}); see {log}")
    return count(report)


def count(report: Path) -> tuple[int, dict[str, int]]:
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    db.load(str(report))
    per: dict[str, int] = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        per[cat] = per.get(cat, 0) + 1
    return sum(per.values()), per
