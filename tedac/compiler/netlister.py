"""The netlister: the SPICE of a compiled block, written from its placement records.

Each instance's leaf declares its devices once (tedac/leaves/*: sizes, terminal nets);
`Instance.pins` maps the leaf's pins to the block's nets.  The netlister flattens the
leaves' devices into the block (device `C0` of instance `U3` becomes `XU3_C0`; a leaf's
internal net `n1` becomes `U3_n1`), so the reference compares directly with Magic's flat
extraction.  Kit cells (no leaf declaration) are written as subcircuit calls with their
pins in the order `kit_pins[cell]` gives.
"""
from __future__ import annotations

import dataclasses

from tedac.compiler.records import Records
from tedac.errors import TedacError
from tedac.leaves.base import Leaf
from tedac.leaves.devices import Fet, Mim

NET_FIELDS = {Mim: ("top", "bot"), Fet: ("d", "g", "s", "b")}


def device_lines(inst_name: str, leaf: Leaf, pins: dict[str, str]) -> list[str]:
    missing = [p for p in leaf.pins if p not in pins]
    if missing:
        raise TedacError(f"netlister: instance {inst_name} of {leaf.name} leaves pins {missing} unconnected "
                         "in the records")
    out = []
    for d in leaf.devices():
        fields = NET_FIELDS.get(type(d))
        if fields is None:
            raise TedacError(f"netlister: no terminal map for device type {type(d).__name__}")
        repl = {f: (pins[getattr(d, f)] if getattr(d, f) in pins else f"{inst_name}_{getattr(d, f)}")
                for f in fields}
        out.append(dataclasses.replace(d, name=f"{inst_name}_{d.name}", **repl).spice())
    return out


def spice(rec: Records, leaves: dict[str, Leaf], kit_pins: dict[str, list[str]] | None = None,
          title: str = "") -> str:
    """`.subckt rec.cell rec.pins` with every instance's devices."""
    kit_pins = kit_pins or {}
    lines = [f"* {rec.cell}: {title or 'compiled block'}",
             "* written by tedac.compiler.netlister from the placement records (device sizes from the leaves)",
             f".subckt {rec.cell} {' '.join(rec.pins)}"]
    used = set()
    for inst in rec.instances:
        if inst.cell in leaves:
            lines += device_lines(inst.name, leaves[inst.cell], inst.pins)
        elif inst.cell in kit_pins:
            nets = [inst.pins.get(p) for p in kit_pins[inst.cell]]
            if None in nets:
                raise TedacError(f"netlister: kit instance {inst.name} ({inst.cell}) has unconnected pins")
            lines.append(f"X{inst.name} {' '.join(nets)} {inst.cell}")
        else:
            raise TedacError(f"netlister: instance {inst.name}: cell {inst.cell} is neither a leaf nor a kit cell")
        used |= set(inst.pins.values())
    dangling = [p for p in rec.pins if p not in used]
    if dangling:
        raise TedacError(f"netlister: block pins {dangling} reach no instance")
    lines += [f".ends {rec.cell}", ""]
    return "\n".join(lines)


def hier_spice(rec: Records, cell_pins: dict[str, list[str]], title: str = "") -> str:
    """`.subckt rec.cell rec.pins` with one subcircuit call per instance (the leaf's own subcircuit,
    its pins in the leaf's order): the top of a hierarchical netlist (the channel assembly)."""
    lines = [f"* {rec.cell}: {title or 'assembled block'}",
             "* written by tedac.compiler.netlister from the placement records (instances of the leaves)",
             f".subckt {rec.cell} {' '.join(rec.pins)}"]
    used = set()
    for inst in rec.instances:
        if inst.cell not in cell_pins:
            raise TedacError(f"netlister: instance {inst.name}: no pin list for cell {inst.cell}")
        nets = [inst.pins.get(p) for p in cell_pins[inst.cell]]
        if None in nets:
            missing = [p for p in cell_pins[inst.cell] if p not in inst.pins]
            raise TedacError(f"netlister: instance {inst.name} of {inst.cell} leaves pins {missing} unconnected")
        name = inst.name if inst.name.upper().startswith("X") else f"X{inst.name}"
        lines.append(f"{name} {' '.join(nets)} {inst.cell}")
        used |= set(nets)
    dangling = [p for p in rec.pins if p not in used]
    if dangling:
        raise TedacError(f"netlister: block pins {dangling} reach no instance")
    lines += [f".ends {rec.cell}", ""]
    return "\n".join(lines)
