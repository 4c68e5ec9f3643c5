"""Planted faults of the array compiler: each mutates the placement records of a compiled
array (after routing, before the tiler) and names the checks that must catch it.
The netlister still writes the intended circuit (it reads the instances' pins, which a
fault leaves alone), so a routing fault shows up as an LVS mismatch."""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from tedac.compiler.array import ArrayDesign
from tedac.compiler.records import Instance, ViaRec
from tedac.errors import TedacError
from tedac.tech import sky130 as T


@dataclass(frozen=True)
class ArrayFault:
    name: str
    catches: tuple[str, ...]      # checks of ArrayResult that must fail: drc, lvs, dnl, guard_ring, shield
    describe: str
    apply: Callable[[ArrayDesign], None]


def _remove(d: ArrayDesign, group: str) -> int:
    objs = d.groups.get(group, [])
    if not objs:
        raise TedacError(f"fault: the design has no '{group}' shapes")
    for o in objs:
        (d.rec.vias if isinstance(o, ViaRec) else d.rec.rects).remove(o)
    return len(objs)


def msb_open(d: ArrayDesign) -> None:
    """One MSB unit's bottom-plate via2 (and its pad) removed: the unit floats."""
    msb = d.spec.bits - 1
    names = sorted(n for n, b in d.role.items() if b == msb)
    _remove(d, f"unitvia:{names[0]}")


def mim_spacing_cut(d: ArrayDesign) -> None:
    """The bottom-left corner dummy pushed up toward the dummy above it, so the capm spacing
    between the two drops below capm.2a (0.84 um) and the bottom plates below capm.2b (1.2 um).
    (The corner column has no TOP bus in its row gap, so nothing else changes.)"""
    if d.off == 0:
        raise TedacError("fault mim_spacing_cut needs the dummy ring (--dummies ring)")
    u = d.unit
    gap = d.pitch[1] - (u.capm[3] - u.capm[1])
    shift = gap - T.RULES["capm.space"] + 100
    # keep the leaf's via3 rows on the parent jumper's rows (multiples of the leaf's cut pitch)
    step = T.CUTS[("met3", "met4")].size + T.CUTS[("met3", "met4")].space
    shift = -(-shift // step) * step
    met3_gap = d.pitch[1] - (u.met3[3] - u.met3[1]) - shift
    if met3_gap < T.RULES["met3.space"]:
        raise TedacError("fault mim_spacing_cut: the shift would also break met3 spacing")
    name = "D0_0"
    for k, inst in enumerate(d.rec.instances):
        if inst.name == name:
            d.rec.instances[k] = Instance(inst.name, inst.cell, inst.x, inst.y + shift, inst.orient, inst.pins)
            return
    raise TedacError(f"fault mim_spacing_cut: no instance {name}")


def ring_deleted(d: ArrayDesign) -> None:
    """The substrate guard ring (tap, psdm, licon, li, mcon, met1) and its VSS tie removed."""
    _remove(d, "ring")
    _remove(d, "ringtie")


def shield_cut(d: ArrayDesign) -> None:
    """The lower met4 side shield of the TOP exit route removed (with its via4s)."""
    side = d.groups["shield_side"][0]
    d.rec.rects.remove(side)
    _remove(d, "shield_via:0")


FAULTS = {f.name: f for f in [
    ArrayFault("msb_open", ("lvs", "dnl"), "one MSB unit's bottom plate left unconnected (its via2 removed)", msb_open),
    ArrayFault("mim_spacing_cut", ("drc",), "a ring dummy moved toward its neighbour: capm spacing below 0.84 um",
               mim_spacing_cut),
    ArrayFault("ring_deleted", ("guard_ring",), "the substrate guard ring deleted", ring_deleted),
    ArrayFault("shield_cut", ("shield",), "one met4 side shield of the TOP exit route deleted", shield_cut),
]}
