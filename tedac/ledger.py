"""The ledger of unmet figures (specs/unmet.yaml): the one list of figures that fail today (spec rows of
specs/channel.yaml, and a leaf's own sign-off figures, 'cell/bench.name'), where they fail, what was
measured, why, and what is planned.

Every judgment of a spec row goes through `problems()`: a failing measurement that no ledger entry covers
is a problem, and so is a ledger condition that was measured and now passes everywhere (a stale entry:
the fix must remove it).  `tedac spec`, `tedac leaf`, `tedac bench` and the tests share this one rule.
"""
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from tedac.errors import TedacError

ROOT = Path(__file__).resolve().parents[1]
UNMET = ROOT / "specs" / "unmet.yaml"

KEYS = ("corner", "temp", "vdd", "netlist")   # what a ledger condition may name (netlist: schematic or
                                              # extracted; absent = either)


def figure_key(cell: str, bench: str, name: str) -> str:
    """The ledger's name of a leaf's own figure (one without a spec row): 'comparator/comparator.offset'."""
    return f"{cell}/{bench}.{name}"


@functools.cache
def leaf_rows() -> tuple[dict, ...]:
    """Every leaf's own sign-off figure as a row the judgment reads (id, figure, unit, min, max): the limits
    are the leaf's (tedac/leaves); figures that measure a spec row are judged as that row instead.  The leaf
    declarations do not change while a command runs: built once per process."""
    from tedac.leaves import registry
    out = []
    for cls in registry().values():
        leaf = cls()
        for b in leaf.benches():
            for name, spec in b.figures.items():
                if len(spec) > 4 and spec[4]:
                    continue
                lo, hi, _, unit = spec[:4]
                out.append({"id": figure_key(leaf.name, b.name, name), "figure": f"{leaf.name} {b.name}.{name} (leaf)",
                            "brief": "-", "unit": unit, "min": lo, "max": hi})
    return tuple(out)


@dataclass(frozen=True)
class Entry:
    row: str                            # a spec row id, or a leaf figure 'cell/bench.name'
    conditions: tuple[dict, ...]        # {} = wherever the row is measured
    measured: float
    found: str
    reason: str
    plan: str

    def where(self) -> str:
        return "; ".join(condition_text(c) for c in self.conditions)


def condition_text(c: dict) -> str:
    if not c:
        return "every condition"
    parts = [str(c["corner"])] if "corner" in c else []
    parts += [f"{c['temp']:g} C"] if "temp" in c else []
    parts += [f"{c['vdd']:g} V"] if "vdd" in c else []
    if "netlist" in c:
        parts += [f"({c['netlist']})"] if parts else [f"every condition ({c['netlist']})"]
    return " ".join(parts)


def load(path: Path = UNMET, rows: list[dict] | None = None) -> list[Entry]:
    """Read and validate the ledger: every entry names a spec row, conditions of known keys, a reason and a
    plan, and a measured value that fails that row's limit (a passing value has no place here)."""
    from tedac import spec
    rows = rows if rows is not None else spec.load_rows()
    spec_ids = {r["id"] for r in rows if "/" not in r["id"]}      # leaf figures are 'cell/bench.name'
    by_id = {r["id"]: r for r in [*leaf_rows(), *rows]}
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TedacError(f"{path}: cannot read the ledger ({e})")
    items = (data or {}).get("unmet")
    if items is None or not isinstance(items, list):
        raise TedacError(f"{path}: no 'unmet' list (an empty ledger is 'unmet: []')")
    out, seen = [], set()
    for k, it in enumerate(items):
        it = it if isinstance(it, dict) else {}
        rid = it.get("row") or it.get("figure")
        if "row" in it and rid not in spec_ids:
            raise TedacError(f"{path}: entry {k + 1} names row {rid!r}, which specs/channel.yaml lacks")
        if "row" not in it and rid not in by_id:
            raise TedacError(f"{path}: entry {k + 1} names figure {rid!r}, which no leaf bench has "
                             f"(a leaf's own figure is 'cell/bench.name'; a spec row is 'row: ID')")
        if rid in seen:
            raise TedacError(f"{path}: row {rid} has two entries (one entry per row, conditions as a list)")
        seen.add(rid)
        for key in ("conditions", "measured", "found", "reason", "plan"):
            if it.get(key) in (None, "", []):
                raise TedacError(f"{path}: row {rid} lacks '{key}'")
        conds = []
        for c in it["conditions"]:
            if not isinstance(c, dict) or set(c) - set(KEYS):
                raise TedacError(f"{path}: row {rid}: condition {c!r} may only name {', '.join(KEYS)}")
            if c.get("netlist", "schematic") not in ("schematic", "extracted"):
                raise TedacError(f"{path}: row {rid}: condition {c!r}: netlist is schematic or extracted")
            conds.append({k: (str(v) if k in ("corner", "netlist") else float(v)) for k, v in c.items()})
        try:
            measured = float(it["measured"])
        except (TypeError, ValueError):
            raise TedacError(f"{path}: row {rid}: measured {it['measured']!r} is not a number (.nan for none)")
        if spec.passes(by_id[rid], measured):
            raise TedacError(f"{path}: row {rid}: measured {measured:g} passes its limit "
                             f"({spec._limit(by_id[rid])}): a met figure is not in the ledger")
        out.append(Entry(rid, tuple(conds), measured, str(it["found"]), " ".join(str(it["reason"]).split()),
                         " ".join(str(it["plan"]).split())))
    return out


# the condition of a measurement, from its `at` text: a channel bench case ("ff 1 fC -40 C 1.62 V"), a leaf
# bench condition ("corner=ff temp=-40 vdd=1.62 ...") or a layout ("core bounding box ...": none)
_CORNER = re.compile(r"(?:^|\s)corner=(\S+)|^([a-z]{2}(?:_mm)?|mc)\s")
_TEMP = re.compile(r"(?:\btemp=(-?[\d.]+)\b|(-?[\d.]+) C\b)")
_VDD = re.compile(r"(?:\bvdd=([\d.]+)\b|([\d.]+) V\b)")


def condition_of(at: str) -> dict:
    out = {}
    m = _CORNER.search(at.strip())
    if m:
        out["corner"] = m.group(1) or m.group(2)
    for key, rx in (("temp", _TEMP), ("vdd", _VDD)):
        m = rx.search(at)
        if m:
            out[key] = float(m.group(1) or m.group(2))
    return out


def matches(cond: dict, at: str, netlist: str | None = None) -> bool:
    """A ledger condition covers a measurement when every key it names is the measurement's (a condition
    that names a netlist covers only measurements on that netlist)."""
    got = condition_of(at)
    if "netlist" in cond and netlist != cond["netlist"]:
        return False
    return all(k in got and got[k] == v for k, v in cond.items() if k != "netlist")


def covering(entries: list[Entry], rid: str, at: str, netlist: str | None = None) -> Entry | None:
    for e in entries:
        if e.row == rid and any(matches(c, at, netlist) for c in e.conditions):
            return e
    return None


def verdict(row: dict, ms: list, entries: list[Entry]) -> str:
    """A row's result over measurements `ms` (spec.Measured): PASS, FAIL (unmet.yaml) when the ledger lists
    every failing one, else FAIL."""
    from tedac import spec
    bad = [m for m in ms if not spec.passes(row, m.value)]
    if not bad:
        return "PASS"
    return "FAIL (unmet.yaml)" if all(covering(entries, row["id"], m.at, m.netlist) for m in bad) else "FAIL"


def problems(rows: list[dict], measured: dict, entries: list[Entry] | None = None) -> list[str]:
    """Judge measurements {row id: [spec.Measured]} against the spec and the ledger; one line per problem:
    a failure the ledger does not list, or a ledger condition that is measured here and passes."""
    from tedac import spec
    entries = load(rows=rows) if entries is None else entries
    by_id = {r["id"]: r for r in rows}
    out = []
    for rid, ms in measured.items():
        row = by_id[rid]
        for m in ms:
            if not spec.passes(row, m.value) and covering(entries, rid, m.at, m.netlist) is None:
                out.append(f"{rid} fails at {m.at} ({m.netlist}): {_num(m.value)} {row['unit']} against "
                           f"{spec._limit(row)}, and specs/unmet.yaml does not list it")
    for e in entries:
        for c in e.conditions:
            ms = [m for m in measured.get(e.row, []) if matches(c, m.at, m.netlist)]
            if ms and all(spec.passes(by_id[e.row], m.value) for m in ms):
                vals = ", ".join(f"{_num(m.value)} at {m.at}" for m in ms[:3])
                out.append(f"specs/unmet.yaml: {e.row} at {condition_text(c)} now passes ({vals}): "
                           f"remove it from the ledger")
    return out


def _num(v: float) -> str:
    return "nan" if v is None or math.isnan(v) else f"{v:.4g}"


def table(entries: list[Entry] | None = None) -> list[list[str]]:
    """The ledger as printed by `tedac spec --unmet` and at the end of `make test`."""
    from tedac import spec
    rows = {r["id"]: r for r in [*leaf_rows(), *spec.load_rows()]}
    entries = load() if entries is None else entries
    return [[e.row, rows[e.row]["figure"], e.where(), f"{_num(e.measured)} {rows[e.row]['unit']}",
             spec._limit(rows[e.row]), str(rows[e.row]["brief"]), e.reason, e.plan] for e in entries]


HEAD = ["row", "figure", "where", "measured", "ours", "brief", "reason", "plan"]


def print_unmet() -> int:
    from rich.console import Console
    from rich.table import Table
    lines = table()
    t = Table(title=f"specs/unmet.yaml: {len(lines)} figure(s) not met yet (no release while any is listed)")
    for h in HEAD:
        t.add_column(h, overflow="fold")
    for l in lines:
        t.add_row(*l)
    Console(width=200).print(t)
    return 0
