"""netgen LVS with the kit's setup file."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from tedac import pool
from tedac.errors import TedacError
from tedac.tech import sky130 as T


@dataclass
class LvsResult:
    match: bool
    property_errors: bool
    pins_ok: bool
    log: Path

    @property
    def ok(self) -> bool:
        return self.match and not self.property_errors and self.pins_ok

    def __str__(self) -> str:
        if self.ok:
            return "match"
        bits = [] if self.match else ["mismatch"]
        if self.property_errors:
            bits.append("property errors")
        if not self.pins_ok:
            bits.append("pin mismatch")
        return ", ".join(bits)


def run(layout: Path, layout_cell: str, ref: Path, ref_cell: str, log: Path) -> LvsResult:
    """netgen LVS of `layout_cell` in `layout` against `ref_cell` in `ref`; report in `log`, output in log.out.
    netgen killed, or exiting without a report, is an error naming the step and its output."""
    cmd = ["netgen", "-batch", "lvs", f"{layout} {layout_cell}", f"{ref} {ref_cell}", T.netgen_setup(), log]
    p = pool.run(cmd, cwd=log.parent)
    out = log.with_suffix(".out")
    out.write_text(p.stdout + p.stderr)
    if p.returncode < 0 or not log.exists():
        raise TedacError(f"netgen LVS of {layout_cell} failed (exit {p.returncode}, "
                         f"{'report written' if log.exists() else 'no report'}); see {out}")
    return parse(log.read_text(), log)


def parse(text: str, log: Path) -> LvsResult:
    final = text.split("Final result:")[-1] if "Final result:" in text else ""
    match = "Circuits match uniquely" in final
    prop = "Property errors were found" in text or "property error" in final.lower()
    pins_ok = "Cell pin lists are equivalent" in text or "Cell pin lists for" not in text
    if "Cell pin lists" in text and "altered to match" in text:
        pins_ok = True
    return LvsResult(match, prop, pins_ok and match, log)
