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

A leaf with `bands = N` (N > 1) is folded into N stacked bands (rowplace.place_bands): its unit
devices (NMOS of w >= 1 um with two or more fingers: current-source units, mirrors) are divided among
the N - 1 lower bands, each group's fingers spread over the bands with shares whose centroid sits at
the middle band (a linear gradient across the bands moves every group alike), the groups in the same
order in every band so that their drain tracks line up for the risers; the last band holds all other
devices (each PMOS over the NMOS that shares its drain and gate, in schematic order) and the passive
row.  A divided group is drawn as one device per band (NAME_b0 .. ), parallel in the LVS reference too.
"""
from __future__ import annotations

import re
from dataclasses import replace
from itertools import combinations, zip_longest
from pathlib import Path

from tedac.compiler.rowplace import X0, place_bands, place_rows
from tedac.leaves import spiceparse
from tedac.leaves.base import Leaf
from tedac.leaves.base import schematic as design_file
from tedac.leaves.devices import Fet, Mim, Res
from tedac.tech import sky130 as T


# conditions shared by the block benches
TT = dict(corner="tt", vdd=1.8, temp=27)
SS = dict(corner="ss", vdd=1.62, temp=85)       # slow extreme
FF = dict(corner="ff", vdd=1.98, temp=-40)      # fast extreme
FULL = [dict(corner=k, vdd=v, temp=t) for k in T.CORNERS for v in T.VDD.values() for t in T.TEMPS]
SHORT = [TT, SS, FF]


def band_shares(nf: int, k: int) -> list[int]:
    """nf fingers over k bands: nf // k each, the remainder on the bands whose centroid is nearest
    the middle band (the outermost such set first)."""
    base, rem = divmod(nf, k)
    mid = (k - 1) / 2
    best = min(combinations(range(k), rem),
               key=lambda c: (abs(sum(c) / len(c) - mid) if c else 0.0, -sum(abs(i - mid) for i in c)))
    return [base + (1 if i in best else 0) for i in range(k)]


def is_unit(d, k: int) -> bool:
    return isinstance(d, Fet) and d.kind == "n" and d.w >= 1.0 and d.nf >= max(2, k)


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
    bands: int = 1                          # > 1: fold into this many stacked bands (see above)
    unit_order: list[str] | None = None     # order of the unit groups in each band (default: most fingers first)

    @property
    def schematic(self) -> Path:
        return design_file(self.name)

    def devices(self):
        pins, devs = spiceparse.read(self.schematic, self.name)
        if pins != self.pins:
            raise AssertionError(f"{self.schematic}: pins {pins}, the leaf declares {self.pins}")
        devs = merge_parallel(devs)
        if self.bands > 1:
            devs = self._split_units(devs)
        return devs

    def _split_units(self, devs: list) -> list:
        k = self.bands - 1
        out = []
        for d in devs:
            if not is_unit(d, k):
                out.append(d)
                continue
            for i, nf in enumerate(band_shares(d.nf, k)):
                if nf:
                    out.append(replace(d, name=f"{d.name}_b{i}", nf=nf))
        return out

    def _fold(self, fets: list, geoms: dict) -> tuple[list[list[tuple]], dict[str, int]]:
        k = self.bands - 1
        units = {}
        for f in fets:
            stem, sep, b = f.name.rpartition("_b")
            if sep and b.isdigit() and is_unit(replace(f, nf=k), k):
                units.setdefault(stem, {})[int(b)] = f.name
        order = list(self.unit_order or [])
        if set(order) - set(units):
            raise AssertionError(f"{self.name}: unit_order names no unit group: {sorted(set(order) - set(units))}")
        total = {u: sum(f.nf for f in fets if f.name in units[u].values()) for u in units}
        order += sorted((u for u in units if u not in order), key=lambda u: -total[u])
        bands = [[(units[u][i], None) for u in order if i in units[u]] for i in range(k)]
        split = {n for parts in units.values() for n in parts.values()}
        rest = [f for f in fets if f.name not in split]
        pm = [f for f in rest if f.kind == "p"]
        cols, used = [], set()
        for f in rest:
            if f.kind != "n":
                continue
            partner = next((p for p in pm if p.name not in used and p.d == f.d and p.g == f.g), None)
            if partner:
                used.add(partner.name)
            cols.append((f.name, partner.name if partner else None))
        cols += [(None, p.name) for p in pm if p.name not in used]
        # the last band's columns sit over the unit group whose drain they take (a column without one
        # goes with the next column that has one): x of the group in the top unit band
        by = {f.name: f for f in fets}
        x, at = X0, {}
        for n, _ in bands[-1]:
            g = geoms[by[n].cell]
            at[by[n].d] = x
            x += g.bbox[2] - g.bbox[0] + T.PLACE["dev_gap"]
        anchor = [next((at[by[c].d] for c in col if c and by[c].d in at or c and by[c].s in at), None)
                  for col in cols]
        for i in range(len(cols) - 2, -1, -1):
            if anchor[i] is None:
                anchor[i] = anchor[i + 1]
        for i in range(1, len(cols)):
            if anchor[i] is None:
                anchor[i] = anchor[i - 1]
        order = sorted(range(len(cols)), key=lambda i: (anchor[i] if anchor[i] is not None else 0, i))
        anchor = [anchor[i] for i in order]
        cols = [cols[i] for i in order]
        # no anchor may push the band past the unit band's right end
        wcol = [max(geoms[by[c].cell].bbox[2] - geoms[by[c].cell].bbox[0] for c in col if c) + T.PLACE["dev_gap"]
                for col in cols]
        min_x, seen = {}, set()
        for i, col in enumerate(cols):
            a = anchor[i]
            if a is not None and a not in seen:
                seen.add(a)
                min_x[next(c for c in col if c)] = min(a, x - sum(wcol[i:]))
        return bands + [cols], min_x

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
        if self.bands > 1:
            bands, min_x = self._fold(fets, geoms)
            return place_bands(self.name, self.pins, fets, geoms, bands, ground="VSS", wide=self.wide,
                               min_x=min_x,
                               passives=pas or None, passive_gap=self.passive_gap, track_order=self.track_order,
                               w1_bars=True, aligned=True, spare_pins=self.spare_pins)
        return place_rows(self.name, self.pins, fets, geoms, cols, ground="VSS", wide=self.wide,
                          passives=pas or None, passive_gap=self.passive_gap, track_order=self.track_order,
                          w1_bars=True, **({"spare_pins": self.spare_pins} if self.spare_pins else {}))
