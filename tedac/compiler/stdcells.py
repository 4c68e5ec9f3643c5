"""sky130_fd_sc_hd cell facts read from the kit's LEF ($PDK_ROOT/.../lef/sky130_fd_sc_hd.lef):
size, pin shapes (li1 / met1) and obstructions.  Read at run time, never copied.

All coordinates are integer nanometres in the cell's own frame (origin lower left, R0).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from tedac.errors import TedacError
from tedac.tech import sky130 as T

LEF_LAYERS = {"li1": "li", "met1": "met1", "met2": "met2", "met3": "met3", "nwell": "nwell", "pwell": "pwell"}

Box = tuple[int, int, int, int]


@dataclass
class Macro:
    name: str
    w: int
    h: int
    cls: str = ""
    pins: dict[str, list[tuple[str, Box]]] = field(default_factory=dict)   # pin -> [(layer, box)]
    use: dict[str, str] = field(default_factory=dict)                      # pin -> SIGNAL/POWER/GROUND/CLOCK
    obs: list[tuple[str, Box]] = field(default_factory=list)

    def shapes(self, layer: str) -> list[tuple[str | None, Box]]:
        """(pin or None for an obstruction, box) on one layer."""
        out = [(p, b) for p, sh in self.pins.items() for (l, b) in sh if l == layer]
        return out + [(None, b) for (l, b) in self.obs if l == layer]


def _nm(s: str) -> int:
    return int(round(float(s) * 1000))


def parse_lef(text: str) -> dict[str, Macro]:
    macros: dict[str, Macro] = {}
    cur: Macro | None = None
    pin: str | None = None
    in_obs = False
    layer: str | None = None
    for raw in text.splitlines():
        tok = raw.split()
        if not tok:
            continue
        k = tok[0]
        if k == "MACRO":
            cur = Macro(tok[1], 0, 0)
            macros[cur.name] = cur
            pin, in_obs, layer = None, False, None
        elif cur is None:
            continue
        elif k == "END" and len(tok) > 1 and tok[1] == cur.name:
            cur = None
        elif k == "CLASS" and pin is None and not in_obs:
            cur.cls = " ".join(t for t in tok[1:] if t != ";")
        elif k == "SIZE":
            cur.w, cur.h = _nm(tok[1]), _nm(tok[3])
        elif k == "PIN":
            pin = tok[1]
            cur.pins[pin] = []
        elif k == "USE" and pin:
            cur.use[pin] = tok[1]
        elif k == "END" and len(tok) > 1 and tok[1] == pin:
            pin, layer = None, None
        elif k == "OBS":
            in_obs, layer = True, None
        elif k == "END" and len(tok) == 1 and in_obs:
            in_obs, layer = False, None
        elif k == "LAYER":
            layer = LEF_LAYERS.get(tok[1])
        elif k == "RECT" and layer:
            b = (_nm(tok[1]), _nm(tok[2]), _nm(tok[3]), _nm(tok[4]))
            if in_obs:
                cur.obs.append((layer, b))
            elif pin:
                cur.pins[pin].append((layer, b))
    return macros


@lru_cache(maxsize=4)
def _library(path: str) -> dict[str, Macro]:
    return parse_lef(Path(path).read_text())


def library(lef: Path | None = None) -> dict[str, Macro]:
    return _library(str(lef or T.stdcell_lef()))


def macro(name: str, lef: Path | None = None) -> Macro:
    lib = library(lef)
    if name not in lib:
        raise TedacError(f"{name}: not a cell of {lef or T.stdcell_lef()}")
    return lib[name]


@lru_cache(maxsize=4)
def _spice_pins(path: str) -> dict[str, list[str]]:
    pins: dict[str, list[str]] = {}
    cur = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and cur:
            pins[cur] += line[1:].split()
            continue
        cur = None
        m = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
        if m:
            cur = m.group(1)
            pins[cur] = m.group(2).split()
    return pins


def spice_pins(cell: str) -> list[str]:
    """The pin order of a kit cell's subcircuit (the kit's spice)."""
    pins = _spice_pins(str(T.stdcell_spice()))
    if cell not in pins:
        raise TedacError(f"{cell}: no subcircuit in {T.stdcell_spice()}")
    return pins[cell]


def transform(b: Box, x: int, y: int, orient: str, w: int, h: int) -> Box:
    """A cell-frame box placed at (x, y) in `orient` (R0, or MX about the cell's x axis the way
    klayout.db places it: y -> -y, so the instance origin is at the cell's top edge)."""
    x1, y1, x2, y2 = b
    if orient == "R0":
        return (x + x1, y + y1, x + x2, y + y2)
    if orient == "MX":
        return (x + x1, y - y2, x + x2, y - y1)
    raise TedacError(f"stdcells: orientation {orient} not supported")
