"""ngspice runner: fill a deck template, run one process per condition in parallel,
and read back the `TEDAC <name> <value>` lines the deck's .control block prints."""
from __future__ import annotations

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tedac.errors import TedacError
from tedac.tech import sky130 as T

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
_LINE = re.compile(r"^TEDAC\s+(\S+)\s+(\S+)", re.M)


def spiceinit() -> str:
    return T.spinit().read_text() + "\nset num_threads=1\n"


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


# a stuck deck is stopped after this; a Monte Carlo deck (40 runs of the whole channel) took 10.6 min on a
# loaded 8-core machine and was cut at the old 10 min, so the limit is generous
TIMEOUT_S = 2400


def run_one(deck: str, workdir: Path, timeout: int = TIMEOUT_S) -> dict[str, float]:
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    (workdir / "deck.spice").write_text(deck)
    try:
        p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=workdir, capture_output=True, text=True,
                           timeout=timeout)
        out = p.stdout + p.stderr
    except subprocess.TimeoutExpired:
        out = "timeout"
    (workdir / "ngspice.log").write_text(out)
    return parse(out)


def jobs_default() -> int:
    return max(1, min(os.cpu_count() or 1, 8))


def run_many(decks: list[tuple[str, Path]], jobs: int | None = None, progress=None) -> list[dict]:
    """Run decks in parallel; `progress(i)` is called as each finishes."""
    jobs = jobs or jobs_default()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(run_one, d, w) for d, w in decks]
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
