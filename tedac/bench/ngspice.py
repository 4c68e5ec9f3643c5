"""ngspice runner: fill a deck template, run one process per condition (all of them through the
command's one pool of tool processes, tedac.pool), and read back the `TEDAC <name> <value>` lines the
deck's .control block prints."""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tedac import pool
from tedac.errors import TedacError
from tedac.tech import sky130 as T

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
_LINE = re.compile(r"^TEDAC\s+(\S+)\s+(\S+)", re.M)


# Work is bounded by iteration counts, never by seconds: ngspice's own limits, written out so that every
# run states them.  The values are ngspice 45's defaults (its `option` listing, "Iteration limits", and the
# manual's DC solution and transient analysis options), so no figure moves; a deck's own `.options` line
# overrides them (bias_dc.spice: itl1=500, itl2=500).  itl1: Newton iterations of a DC operating point;
# itl2: per point of a DC sweep; itl4: per transient time point.  A transient whose time step collapses
# stops by itself ("Timestep too small").
ITERATION_LIMITS = {"itl1": 100, "itl2": 50, "itl4": 10}


def spiceinit() -> str:
    return (T.spinit().read_text() + "\nset num_threads=1\n"
            + "option " + " ".join(f"{k}={v}" for k, v in ITERATION_LIMITS.items()) + "\n")


def fill(template: str, params: dict) -> str:
    text = template
    for k, v in params.items():
        text = text.replace(f"@{k.upper()}@", str(v))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise TedacError(f"deck template has unfilled placeholders {sorted(set(left))}")
    return text


def parse(out: str) -> dict[str, float]:
    res = {}
    for name, val in _LINE.findall(out):
        try:
            res[name] = float(val)
        except ValueError:
            res[name] = math.nan
    return res


# ngspice output lines that say an analysis did not finish (matched without regard to case)
FATAL = ("timestep too small", "singular matrix", "error:", "iteration limit", "simulation(s) aborted",
         "no convergence", "stepping failed", "fatal", "segmentation fault")


def failure(rc: int, out: str, printed: bool) -> str | None:
    """Why a run gave no figures, in one line, or None: ngspice killed by a signal, or ngspice that exited
    non-zero or printed a fatal message and printed no TEDAC line.  (A deck that prints its TEDAC lines
    after an analysis it tried and dropped, as the OP guards do, is judged on its figures.)"""
    lines = [l.strip() for l in out.splitlines() if l.strip()]
    fatal = next((l for l in lines if any(f in l.lower() for f in FATAL)), None)
    if rc < 0:
        how = f"killed by signal {-rc}"
    elif printed or (rc == 0 and fatal is None):
        return None
    else:
        how = f"exit {rc}, no TEDAC line"
    why = fatal or (lines[-1] if lines else "no output")
    return f"{how}: {why[:200]}"


def run_one(deck: str, workdir: Path, files: dict[str, str] | None = None) -> dict:
    """Run one deck in its own folder: {name: value} of the TEDAC lines it printed, plus "_error" (one line
    naming the folder and what went wrong) when ngspice failed; a failed run's figures are nan.  `files`:
    further decks the run sources by name (a second stage: engine.split_stages), written beside it."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    for name, text in (files or {}).items():
        (workdir / name).write_text(text)
    (workdir / "deck.spice").write_text(deck)
    p = pool.run(["ngspice", "-b", "deck.spice"], cwd=workdir)
    out = p.stdout + p.stderr
    (workdir / "ngspice.log").write_text(out)
    res: dict = parse(out)
    why = failure(p.returncode, out, bool(res))
    if why:
        res = {k: math.nan for k in res}
        res["_error"] = f"ngspice failed in {workdir} ({why}); see ngspice.log there"
    return res


def error(r: dict) -> str | None:
    """The one-line failure of a run_one result, or None."""
    return r.get("_error")


def run_many(decks: list[tuple], jobs: int | None = None, progress=None) -> list[dict]:
    """Run decks side by side (at most `jobs` of them at once, default the pool's size; all of the
    command's tool processes together never exceed the pool); `progress()` is called as each finishes.
    Each item is (deck, folder) or (deck, folder, files) as run_one takes them."""
    if not decks:
        return []
    width = max(1, min(len(decks), jobs or pool.size()))
    with ThreadPoolExecutor(max_workers=width) as ex:
        futs = [ex.submit(run_one, *d) for d in decks]
        out = []
        for f in futs:
            out.append(f.result())
            if progress:
                progress()
    return out


def canonical_dut(netlist: Path, cell: str, pins: list[str], dest: Path) -> Path:
    """Rename an extracted subcircuit to `cell` with the schematic's pin order.
    Magic's port order after extraction is arbitrary, and the names are what count."""
    text = netlist.read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise TedacError(f"{netlist}: no .subckt line")
    ports = m.group(2).split()
    if set(ports) != set(pins):
        raise TedacError(f"{netlist}: extracted ports {sorted(ports)} differ from the pins {sorted(pins)}")
    old = m.group(1)
    text = text[:m.start()] + f".subckt {cell} {' '.join(pins)}" + text[m.end():]
    text = re.sub(rf"^\.ends\s+{re.escape(old)}\s*$", ".ends", text, flags=re.M | re.I)
    dest.write_text(_ground_floating_substrate(text))
    return dest


def _ground_floating_substrate(text: str) -> str:
    """A leaf without a tap (a MIM unit) extracts its substrate as a floating node that
    only parasitic capacitors touch; in the bench the substrate is the ground."""
    nodes = set(re.findall(r"\b(w_-?\d+_-?\d+#|VSUBS)(?=\s)", text))
    for n in nodes:
        users = [l for l in text.splitlines() if re.search(rf"(^|\s){re.escape(n)}(\s|$)", l)]
        if all(l.lstrip()[:1].upper() == "C" for l in users):
            text = re.sub(rf"(?<=\s){re.escape(n)}(?=\s|$)", "0", text)
    return text
