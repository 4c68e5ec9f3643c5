"""What every leaf declares once: pins, devices, placement, benches.

From the declaration the flow derives the schematic SPICE (LVS reference and bench
model), the Magic Tcl, and the checks.  A new leaf is a module in tedac/leaves/
with a subclass of Leaf, listed in tedac/leaves/__init__.py.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from tedac.compiler.records import Records
from tedac.leaves.devices import Fet, Mim

# the designer's schematics: design/NAME.spice, one subcircuit per block (the source every leaf's devices,
# LVS reference and bench model come from; tests/ holds test inputs only)
DESIGN = Path(__file__).resolve().parents[2] / "design"


def schematic(name: str) -> Path:
    """The designer's schematic of block `name`."""
    return DESIGN / f"{name}.spice"


@dataclass
class BenchSpec:
    """One bench of a leaf: an ngspice deck template run over a list of conditions.
    `figures` maps a measured name to (min, max, unit scale, unit) limits."""
    name: str
    deck: str                       # file under benches/
    conditions: list[dict]          # each: corner, temp, and deck parameters
    figures: dict[str, tuple]       # name -> (min|None, max|None, scale, unit)
    short: list[dict] | None = None  # the CI subset of conditions


class Leaf:
    name: str = ""
    pins: list[str] = []
    doc: str = ""

    def devices(self) -> list[Fet | Mim]:
        raise NotImplementedError

    def layout(self, geoms: dict) -> Records:
        raise NotImplementedError

    def layout_devices(self) -> list[Fet | Mim]:
        """What the layout draws; the same as devices() except in a planted fault."""
        return self.devices()

    def benches(self) -> list[BenchSpec]:
        return []

    def spice(self) -> str:
        lines = [f"* {self.name}: {self.doc}", f".subckt {self.name} {' '.join(self.pins)}"]
        lines += [d.spice() for d in self.devices()]
        lines += [f".ends {self.name}", ""]
        return "\n".join(lines)
