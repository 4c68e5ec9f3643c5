"""`tedac spec`: the brief's table beside our limits and the measured worst cases.

Reads specs/channel.yaml and every results.json under the build folder; a figure
counts for a row when its bench declares that row id.  A row with no measurement
says so and never passes.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from tedac.errors import TedacError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "channel.yaml"


def load_rows(path: Path = SPEC) -> list[dict]:
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TedacError(f"{path}: cannot read the specification ({e})")
    rows = data.get("rows") if isinstance(data, dict) else None
    if not rows:
        raise TedacError(f"{path}: no 'rows' list")
    for r in rows:
        for k in ("id", "figure", "brief", "unit", "min", "max", "bench"):
            if k not in r:
                raise TedacError(f"{path}: row {r.get('id', '?')} lacks '{k}'")
    return rows


@dataclass
class Measured:
    value: float
    at: str
    netlist: str
    source: str


# A 'monotonic' row (ToT vs charge) has no numeric limit in the table; its measured value is the
# smallest ToT step between neighbouring charges and its conditions ask "strictly increasing
# (step >= 0.1 ns)": that step is the pass mark.
MONOTONIC_STEP = 0.1


def passes(row: dict, v: float | None) -> bool:
    """The one pass/fail rule (used by `tedac spec`, `tedac bench` and the tests)."""
    if v is None or math.isnan(v):
        return False
    return margin(row, v) >= 0


def margin(row: dict, v: float) -> float:
    if v is None or math.isnan(v):
        return math.nan
    if row.get("kind") == "monotonic":
        return v - MONOTONIC_STEP
    lo, hi = row.get("min"), row.get("max")
    return min((v - lo) if lo is not None else math.inf, (hi - v) if hi is not None else math.inf)


def _results(build: Path) -> list[Path]:
    """Every results.json under `build`, skipping hidden folders (a bench still running keeps its cases in
    build/bench/.NAME.xxx and removes them as it goes: a walk must not trip over them)."""
    import os
    out = []
    for top, dirs, files in os.walk(build, onerror=lambda e: None):
        dirs[:] = [d for d in dirs if not d.startswith(".")]
        if "results.json" in files:
            out.append(Path(top) / "results.json")
    return sorted(out)


def collect(build: Path, rows: list[dict]) -> dict[str, list[Measured]]:
    """Every measurement of every row, from leaf results (schematic and extracted)."""
    from tedac.leaves import registry
    row_of = {}
    for cls in registry().values():
        leaf = cls()
        for b in leaf.benches():
            for name, spec in b.figures.items():
                if len(spec) > 4 and spec[4]:
                    row_of[(leaf.name, b.name, name)] = spec[4]
    out: dict[str, list[Measured]] = {}
    for res in _results(build):
        try:
            data = json.loads(res.read_text())
        except (OSError, json.JSONDecodeError):
            continue
        for f in data.get("figures", []):
            rid = row_of.get((data.get("cell"), f["bench"], f["name"]))
            if not rid:
                continue
            for net in ("schematic", "extracted"):
                v = f.get(net)
                v = math.nan if v is None else float(v)    # a failed figure must fail its row
                out.setdefault(rid, []).append(Measured(v, f.get(f"{net}_at", ""), net,
                                                        f"{data['cell']}:{f['name']}"))
    # compiled delay arrays: DNL of the delay code from extracted bit capacitances
    for res in sorted(build.glob("*/results.json")):
        try:
            data = json.loads(res.read_text())
        except (OSError, json.JSONDecodeError):
            continue
        if "dnl" in data and "bits" in data and data.get("placement") == "common-centroid":
            dnl = [abs(x) for x in data["dnl"]] or [math.nan]
            v = max(dnl) if all(x == x for x in dnl) else math.nan
            out.setdefault("delaycode_dnl", []).append(Measured(
                v, f"{data.get('bits')}-bit {data.get('placement')} array, extracted caps", "extracted",
                f"array {data.get('cell')}"))
    # channel benches: <build>/bench/NAME/results.json, also in sub-builds (e.g. build/full/bench/NAME for
    # a full-form run kept beside the short one); --netlist extracted runs in <build>/bench-extracted/NAME
    for res in [r for r in _results(build) if r.parent.parent.name in ("bench", "bench-extracted")]:
        if "." in res.parent.name:       # a planted-fault run (bench/NAME.FAULT) is never a measurement
            continue
        try:
            data = json.loads(res.read_text())
        except (OSError, json.JSONDecodeError):
            continue
        for rid, ms in data.get("rows", {}).items():
            for m in ms:
                v = m.get("value")
                v = math.nan if v is None else float(v)
                # a failed case (nan) is kept: it must make the row fail, never vanish
                out.setdefault(rid, []).append(Measured(v, m.get("at", ""), m.get("netlist") or data.get("netlist", "?"),
                                                        f"bench {data.get('bench')}"))
    # the tile core (`tedac tile`, default build/tile): area from the compiled GDS's bounding box
    for res in _results(build):
        try:
            data = json.loads(res.read_text())
        except (OSError, json.JSONDecodeError):
            continue
        if data.get("cell") == "tile" and "area_mm2" in data:
            v = data.get("area_mm2")
            v = math.nan if v is None else float(v)
            w, h = data.get("size_um", (0, 0))
            sign = "" if data.get("ok") else ", layout checks FAIL"
            out.setdefault("tile_area", []).append(Measured(
                v, f"core bounding box {w:.0f} x {h:.0f} um, tile.gds{sign}", "layout", f"tile {res.parent.name}"))
    return out


def table(build: Path) -> tuple[list[list[str]], bool]:
    """The datasheet lines and whether the build holds no problem: every failing measurement is listed in
    specs/unmet.yaml and no listed condition now passes (tedac.ledger.problems)."""
    lines, probs = judge(build)
    return lines, not probs


def judge(build: Path) -> tuple[list[list[str]], list[str]]:
    from tedac import ledger
    rows = load_rows()
    meas = collect(build, rows)
    entries = ledger.load(rows=rows)
    lines = []
    for r in rows:
        ours = _limit(r)
        if r.get("revised"):
            ours += f" (revised: {r.get('reason', '')})"
        ms = meas.get(r["id"], [])
        if not ms:
            lines.append([r["figure"], str(r["brief"]), ours, "not measured", "", "not measured", "", "",
                          "NOT MEASURED"])
            continue
        # schematic and drawn (extracted netlist, or the layout itself) side by side, each its worst
        cols = []
        for side in (lambda m: m.netlist == "schematic", lambda m: m.netlist != "schematic"):
            part = [m for m in ms if side(m)]
            if not part:
                cols += ["not measured", ""]
                continue
            w = _worst(r, part)
            tag = f" ({w.netlist})" if w.netlist not in ("schematic", "extracted") else ""
            cols += [f"{w.value:.4g} {r['unit']}", w.at + tag]
        worst = _worst(r, ms)
        lines.append([r["figure"], str(r["brief"]), ours, *cols, f"{margin(r, worst.value):.3g}",
                      ledger.verdict(r, ms, entries)])
    return lines, ledger.problems(rows, meas, entries)


def _worst(r: dict, ms: list) -> "Measured":
    return min(ms, key=lambda m: -math.inf if math.isnan(m.value) else margin(r, m.value))


def _limit(r: dict) -> str:
    lo, hi, u = r.get("min"), r.get("max"), r["unit"]
    if lo is not None and hi is not None:
        return f"{lo:g}..{hi:g} {u}"
    if hi is not None:
        return f"<= {hi:g} {u}"
    if lo is not None:
        return f">= {lo:g} {u}"
    if r.get("kind") == "monotonic":
        return f"monotonic (steps >= {MONOTONIC_STEP:g} ns)"
    return str(r.get("kind", ""))


HEAD = ["figure", "brief", "ours", "schematic (worst)", "at", "extracted / drawn (worst)", "at", "margin", "result"]


def print_spec(build: Path, datasheet: Path | None = ROOT / "docs" / "datasheet.md") -> int:
    from rich.console import Console
    from rich.table import Table
    lines, probs = judge(build)
    t = Table(title="TEDAC channel specification")
    for h in HEAD:
        t.add_column(h)
    for l in lines:
        t.add_row(*l)
    Console(width=200).print(t)
    if datasheet:
        md = ["# TEDAC channel datasheet", "", "Generated by `tedac spec` from specs/channel.yaml and the "
              "latest build results. Limits: docs/spec-analysis.md.", "",
              "| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
        md += ["| " + " | ".join(c.replace("|", "/") for c in l) + " |" for l in lines]
        md += ["", "FAIL (unmet.yaml): the failure is listed in the ledger, specs/unmet.yaml (`tedac spec --unmet`)."]
        datasheet.write_text("\n".join(md) + "\n")
    for p in probs:
        print(f"tedac spec: {p}")
    return 0 if not probs else 1
