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
    """Move one met2 channel track 300 nm towards its neighbour: met2 spacing breaks."""
    leaf = leaves.get("ls_1v8_3v3")
    base = leaf.layout

    def layout(geoms) -> Records:
        rec = base(geoms)
        tracks = sorted((r for r in rec.rects if r.layer == "met2" and r.w > 4000 and r.h <= 1000),
                        key=lambda r: r.y1)
        victim = tracks[0]
        rec.rects[rec.rects.index(victim)] = victim.moved(0, 300)
        return rec
    leaf.layout = layout
    return leaf


def _missized_device() -> Leaf:
    """The layout draws MN1 at half width; the schematic keeps it: LVS must object."""
    leaf = leaves.get("ls_1v8_3v3")
    full = leaf.devices

    def layout_devices():
        return [dataclasses.replace(d, w=d.w / 2) if d.name == "MN1" else d for d in full()]
    leaf.layout_devices = layout_devices
    return leaf


def _halved_pulldown() -> Leaf:
    """Both shifter pull-downs at half strength, in schematic and layout alike."""
    leaf = leaves.get("ls_1v8_3v3")
    leaf.pulldown_scale = 0.5
    return leaf


FAULTS = {f.name: f for f in [
    Fault("ls_moved_track", "ls_1v8_3v3", "drc", "a met2 track moved 300 nm: spacing", _moved_track),
    Fault("ls_missized_mn1", "ls_1v8_3v3", "lvs", "MN1 drawn at half width", _missized_device),
    Fault("ls_halved_pulldown", "ls_1v8_3v3", "bench:ls.tpd", "shifter pull-downs halved", _halved_pulldown),
]}
