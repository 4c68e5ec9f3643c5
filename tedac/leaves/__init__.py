"""The leaf-cell library: one module per leaf.  Add a new leaf here."""
from __future__ import annotations

from tedac.errors import TedacError


def registry() -> dict:
    from tedac.leaves.accouple import AcCouple
    from tedac.leaves.bias import Bias
    from tedac.leaves.biasgen import BiasGen
    from tedac.leaves.buffer import Buffer
    from tedac.leaves.capunit_mim_m3 import CapUnit
    from tedac.leaves.comparator import Comparator
    from tedac.leaves.csp import Csp
    from tedac.leaves.deadtime import DeadTime
    from tedac.leaves.delay import Delay
    from tedac.leaves.ls_1v8_3v3 import LevelShifter
    from tedac.leaves.shaper import Shaper
    from tedac.leaves.thrdac import ThrDac
    return {c.name: c for c in (CapUnit, LevelShifter, Csp, DeadTime, Bias, Comparator, ThrDac, Shaper, Buffer, BiasGen, AcCouple, Delay)}


def get(name: str):
    reg = registry()
    if name not in reg:
        raise TedacError(f"unknown cell '{name}' (known: {', '.join(sorted(reg))})")
    return reg[name]()
