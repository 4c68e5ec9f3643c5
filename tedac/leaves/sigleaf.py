"""Shared frame of the signal-path leaves (issue 5): comparator, thrdac, shaper, buffer, biasgen,
accouple, delay.

Each block's devices come from its designer schematic, tests/cases/NAME_schematic.spice (read by
leaves/spiceparse.py; the schematic files are not edited here).  The schematics write a
multi-finger device as parallel one-finger instances (XA1_1 .. XA1_8); the leaf draws such a group
of identical parallel FETs (same model, W, L and terminals) as ONE multi-finger device named after
the group (A1, nf = 8), and its LVS reference (the leaf's .spice) says so with m = 8, which is the
same circuit.  One-finger devices narrower than 1 um are kept one device per instance (the placer's
narrow-device straps take one finger only).

Layout: tedac/compiler/rowplace.py place_rows, NMOS row / channel / PMOS row, resistors and MIM in a
passive row.  Columns pair NMOS and PMOS in schematic order unless the leaf lists them.
"""
from __future__ import annotations

import re
from dataclasses import replace
from itertools import zip_longest
from pathlib import Path

from tedac.compiler.rowplace import place_rows
from tedac.leaves import spiceparse
from tedac.leaves.base import Leaf
from tedac.leaves.devices import Fet, Mim, Res
from tedac.tech import sky130 as T

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"

# conditions shared by the block benches
TT = dict(corner="tt", vdd=1.8, temp=27)
SS = dict(corner="ss", vdd=1.62, temp=85)       # slow extreme
FF = dict(corner="ff", vdd=1.98, temp=-40)      # fast extreme
FULL = [dict(corner=k, vdd=v, temp=t) for k in T.CORNERS for v in T.VDD.values() for t in T.TEMPS]
SHORT = [TT, SS, FF]


def merge_parallel(devs: list) -> list:
    """Group identical parallel FETs (name stem before '_<n>') into one multi-finger device."""
    out, groups = [], {}
    for d in devs:
        if isinstance(d, Fet) and d.w >= 1.0:
            stem = re.sub(r"_\d+$", "", d.name)
            key = (stem, d.model, d.d, d.g, d.s, d.b, d.w, d.l)
            if key in groups:
                i = groups[key]
                o = out[i]
                out[i] = Fet(o.name, o.model, o.d, o.g, o.s, o.b, o.w, o.l, o.nf + d.nf)
                continue
            groups[key] = len(out)
            out.append(Fet(stem, d.model, d.d, d.g, d.s, d.b, d.w, d.l, d.nf))
        else:
            out.append(d)
    names = [d.name for d in out]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise AssertionError(f"merged device names collide: {sorted(dup)}")
    return out


class SignalLeaf(Leaf):
    columns: list | None = None         # [(nmos, pmos)], None = schematic order
    passive_order: list[str] | None = None
    wide: dict | None = None
    track_order: list[str] | None = None
    passive_gap: int | None = None
    # draw a resistor whose second terminal is VSS with VSS at its top head (straight up to the
    # passive row's ground rail; its other end straight down), the same two-terminal device
    res_ground_top: bool = False
    spare_pins: list[str] | None = None     # schematic pins no device uses (placer: a lone pad)

    @property
    def schematic(self) -> Path:
        return CASES / f"{self.name}_schematic.spice"

    def devices(self):
        pins, devs = spiceparse.read(self.schematic, self.name)
        if pins != self.pins:
            raise AssertionError(f"{self.schematic}: pins {pins}, the leaf declares {self.pins}")
        return merge_parallel(devs)

    def layout(self, geoms):
        devs = self.layout_devices()
        fets = [d for d in devs if isinstance(d, Fet)]
        pas = [d for d in devs if isinstance(d, (Res, Mim))]
        if self.res_ground_top:
            pas = [replace(d, a=d.b, b=d.a) if isinstance(d, Res) and d.b == "VSS" and d.a != "VSS" else d
                   for d in pas]
        if self.passive_order:
            by = {d.name: d for d in pas}
            pas = [by[n] for n in self.passive_order if n in by]
        if self.columns:
            names = {f.name for f in fets}
            cols = [(a if a in names else None, b if b in names else None) for a, b in self.columns]
        else:
            nm = [f.name for f in fets if f.kind == "n"]
            pm = [f for f in fets if f.kind == "p"]
            # PMOS of one body (one well, one top-rail segment) stay adjacent, first-seen order
            bodies = list(dict.fromkeys(f.b for f in pm))
            pm = [f.name for b in bodies for f in pm if f.b == b]
            cols = list(zip_longest(nm, pm))
        return place_rows(self.name, self.pins, fets, geoms, cols, ground="VSS", wide=self.wide,
                          passives=pas or None, passive_gap=self.passive_gap, track_order=self.track_order,
                          w1_bars=True, **({"spare_pins": self.spare_pins} if self.spare_pins else {}))
