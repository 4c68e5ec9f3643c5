"""Planted faults: each one mutates a leaf and names the check that must catch it.

They are used by the tests (and later by `tedac faults`): a fault that the flow
does not catch is a defect of the flow, not of the design.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from typing import Callable

from tedac import leaves
from tedac.compiler.records import Records
from tedac.leaves.base import Leaf


@dataclass(frozen=True)
class Fault:
    name: str
    cell: str
    catches: str            # "drc", "lvs" or "bench:<bench>.<figure>"
    describe: str
    make: Callable[[], Leaf]


def _moved_track() -> Leaf:
    """Move one met2 channel track to 100 nm from its neighbour: met2 spacing (0.14 um) breaks."""
    leaf = leaves.get("ls_1v8_3v3")
    base = leaf.layout

    def layout(geoms) -> Records:
        rec = base(geoms)
        tracks = sorted((r for k, r in rec.named.items() if k.startswith("track:")), key=lambda r: r.y1)
        # the first track with a neighbour above it that shares some x, moved to 100 nm from it
        for a in tracks:
            above = [b for b in tracks if b.y1 >= a.y2 and b.x1 < a.x2 and a.x1 < b.x2]
            if above:
                b = min(above, key=lambda b: b.y1)
                rec.rects[rec.rects.index(a)] = a.moved(0, b.y1 - a.y2 - 100)
                return rec
        raise AssertionError("no pair of facing tracks to move")
    leaf.layout = layout
    return leaf


def _missized_device() -> Leaf:
    """The layout draws MLN1 with half its fingers; the schematic keeps it: LVS must object."""
    leaf = leaves.get("ls_1v8_3v3")
    full = leaf.devices

    def layout_devices():
        devs = full()
        assert any(d.name == "MLN1" for d in devs), "fault target MLN1 is gone from ls_1v8_3v3"
        return [dataclasses.replace(d, nf=d.nf // 2) if d.name == "MLN1" else d for d in devs]
    leaf.layout_devices = layout_devices
    return leaf


def _halved_pulldown() -> Leaf:
    """Both shifter pull-downs at half strength, in schematic and layout alike."""
    leaf = leaves.get("ls_1v8_3v3")
    leaf.pulldown_scale = 0.5
    return leaf


FAULTS = {f.name: f for f in [
    Fault("ls_moved_track", "ls_1v8_3v3", "drc", "a met2 track moved to 100 nm from its neighbour", _moved_track),
    Fault("ls_missized_mln1", "ls_1v8_3v3", "lvs", "MLN1 drawn at half width", _missized_device),
    Fault("ls_halved_pulldown", "ls_1v8_3v3", "bench:ls.tpd", "shifter pull-downs halved", _halved_pulldown),
]}
