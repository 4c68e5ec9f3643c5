"""Read a leaf's schematic subcircuit (the designer's SPICE) into device declarations.

Only the kit primitives a leaf may hold are accepted (FETs, res_xhigh_po, cap_mim_m3_1, the
fixed pnp_05v5 cells);
anything else inside a block -- an ideal R/C/source, a behavioural element -- is refused,
because no ideal element may stay in a signed-off block.
"""
from __future__ import annotations

import re
from pathlib import Path

from tedac.errors import TedacError
from tedac.leaves.devices import Fet, Mim, Pnp, Res
from tedac.tech import sky130 as T


def read(path: Path, cell: str) -> tuple[list[str], list]:
    text = path.read_text()
    text = re.sub(r"\n\+", " ", text)
    pins, devs, inside = None, [], False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            f = line.split()
            if f[1] == cell:
                pins, inside = f[2:], True
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        f = line.split()
        if f[0][0].upper() != "X":
            raise TedacError(f"{path}:{n}: '{f[0]}' is not a kit device; a signed-off block holds no ideal element")
        kv = dict(x.split("=", 1) for x in f if "=" in x)
        nodes = [x for x in f[1:] if "=" not in x]
        model = nodes[-1].removeprefix("sky130_fd_pr__")
        nodes = nodes[:-1]
        name = f[0][1:]
        try:
            if model in T.FET_MODELS:
                d, g, s, b = nodes
                devs.append(Fet(name, model, d, g, s, b, float(kv["w"]), float(kv["l"]), int(kv.get("m", 1))))
            elif model.startswith("res_xhigh_po_"):
                a, bb, sub = nodes
                devs.append(Res(name, a, bb, sub, float(kv["l"]), model.removeprefix("res_xhigh_po_")))
            elif model == T.MIM:
                top, bot = nodes
                devs.append(Mim(name, top, bot, float(kv["w"]), float(kv["l"]), int(kv.get("m", 1))))
            elif model in ("pnp_05v5_W3p40L3p40", "pnp_05v5_W0p68L0p68"):
                c, b, e = nodes
                devs.append(Pnp(name, c, b, e, model))
            else:
                raise TedacError(f"{path}:{n}: model {model} is not one a leaf may use")
        except (KeyError, ValueError) as e:
            raise TedacError(f"{path}:{n}: malformed device line ({e})")
    if pins is None:
        raise TedacError(f"{path}: no .subckt {cell}")
    return pins, devs
