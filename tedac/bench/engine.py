"""`tedac bench NAME`: channel benches over corners x charges x temperatures x supplies
(x Monte Carlo), one ngspice process per case in parallel, measurements in Python.

Bench definitions are data (specs/benches.yaml); the channel netlist is a parameter
(schematic: the leaves' subcircuits; extracted: their RC-extracted netlists).
"""
from __future__ import annotations

import csv
import itertools
import json
import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml

from tedac.bench import measure, ngspice, pwl
from tedac.errors import TedacError
from tedac.tech import sky130 as T

ROOT = Path(__file__).resolve().parents[2]
BENCH_SPEC = ROOT / "specs" / "benches.yaml"


def load_spec(path: Path = BENCH_SPEC) -> dict:
    try:
        return yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TedacError(f"{path}: cannot read the bench definitions ({e})")


@dataclass(frozen=True)
class Case:
    corner: str
    charge: float      # fC
    temp: float
    vdd: float
    seed: int = 1

    @property
    def tag(self) -> str:
        return f"{self.corner}_q{self.charge:g}_t{self.temp:g}_v{self.vdd:g}_s{self.seed}"

    @property
    def at(self) -> str:
        s = f"{self.corner} {self.charge:g} fC {self.temp:g} C {self.vdd:g} V"
        return s + (f" seed {self.seed}" if self.corner in ("mc", "tt_mm") else "")


def _floats(text: str | None, what: str, default: list) -> list:
    if text is None:
        return default
    try:
        return [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise TedacError(f"--{what} {text!r}: expected comma-separated numbers")


def cases(bdef: dict, args) -> list[Case]:
    form = bdef["short"] if args.short else bdef["full"]
    corners = args.corners.split(",") if args.corners else form["corners"]
    known = set(T.CORNERS) | {"ll", "hh", "lh", "hl", "mc", "tt_mm", "ss_mm", "ff_mm"}
    bad = [c for c in corners if c not in known]
    if bad:
        raise TedacError(f"--corners: unknown corner(s) {', '.join(bad)} (known: {', '.join(sorted(known))})")
    charges = _floats(args.charge, "charge", form["charges"])
    if any(q <= 0 for q in charges):
        raise TedacError("--charge: charges are positive numbers in fC")
    temps = _floats(args.temps, "temps", form["temps"])
    vdds = _floats(args.vdd, "vdd", form["vdd"])
    seeds = [args.seed + k for k in range(args.mc)] if args.mc else [1]
    if args.mc:
        corners = ["mc"]
    return [Case(c, q, t, v, s) for c, q, t, v, s in itertools.product(corners, charges, temps, vdds, seeds)]


def channel_netlist(spec: dict, which: str, build: Path, dest: Path) -> Path:
    """Write the channel netlist the benches include: schematic subcircuits from the leaves,
    or their RC-extracted netlists from a previous `tedac leaf` build."""
    from tedac import leaves
    parts = []
    for name in spec["channel"]["leaves"]:
        leaf = leaves.get(name)
        if which == "schematic":
            parts.append(leaf.spice())
        else:
            pex = build / "leaf" / name / f"{name}_pex.spice"
            if not pex.exists():
                raise TedacError(f"--netlist extracted: {pex} is missing; run 'tedac leaf --cell {name}' first")
            tmp = dest.with_suffix(f".{name}.spice")
            parts.append(ngspice.canonical_dut(pex, name, leaf.pins, tmp).read_text())
    dest.write_text("\n".join(parts))
    return dest


def read_wave(path: Path) -> tuple[list[float], list[float]]:
    t, v = [], []
    for line in path.read_text().splitlines():
        f = line.split()
        if len(f) >= 2:
            try:
                t.append(float(f[0]))
                v.append(float(f[1]))
            except ValueError:
                continue
    return t, v


def measure_case(name: str, t: list[float], v: list[float], t0: float, q_fc: float, pol: int) -> dict:
    """The figures of one case; every bench gets all of them, its rows pick what they need."""
    if len(t) < 10:
        return {}
    vv = [pol * x for x in v]
    base = measure.baseline(t, vv, t0)
    t_pk, v_pk = measure.peak(t, vv, +1, t_from=t0)
    amp = v_pk - base
    out = {
        "baseline": base,
        "amplitude": amp,
        "peaking": (t_pk - t0) * 1e9,                         # ns
        "sensitivity": amp * 1e3 / q_fc,                      # mV/fC
        "blr": measure.blr(t, vv, base, t_pk) * 1e9,          # ns
    }
    return out


def run(name: str, args) -> int:
    from rich.console import Console
    from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn
    from rich.table import Table

    spec = load_spec()
    benches = spec["benches"]
    if name not in benches:
        raise TedacError(f"unknown bench '{name}' (known: {', '.join(benches)})")
    bdef = benches[name]
    if args.netlist not in ("schematic", "extracted"):
        raise TedacError(f"--netlist {args.netlist!r}: choose schematic or extracted")
    T.spice_lib()
    T.need_tools("ngspice")
    src = Path(args.input) if args.input else ROOT / bdef["input"]
    points = pwl.read(src)
    t0 = pwl.main_pulse_start(points)
    todo = cases(bdef, args)
    build = Path(args.build)
    out = build / "bench" / name
    out.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=out.parent))
    try:
        netlist = channel_netlist(spec, args.netlist, build, work / "channel.spice")
        template = (ngspice.BENCHES / bdef["deck"]).read_text()
        ch = spec["channel"]
        decks = []
        for c in todo:
            scaled = pwl.scale_to_charge(points, c.charge)
            d = work / c.tag
            params = {"pdklib": T.spice_lib(), "corner": c.corner, "netlist": netlist, "temp": c.temp,
                      "vdd": c.vdd, "support": ch["support"], "cdet": ch["cdet"],
                      "pwl": pwl.to_spice_pwl(scaled), "instance": ch["instance"], "seed": c.seed,
                      "tstop": bdef["tstop"], "wave": "wave.txt", "output": ch["output"]}
            decks.append((ngspice.fill(template, params), d))
        with Progress(TextColumn(f"bench {name}"), BarColumn(), MofNCompleteColumn(), TimeElapsedColumn(),
                      console=Console(stderr=True)) as prog:
            task = prog.add_task("", total=len(decks))
            ngspice.run_many(decks, args.jobs, lambda: prog.advance(task))
        results = []
        for c, (_, d) in zip(todo, decks):
            t, v = read_wave(d / "wave.txt") if (d / "wave.txt").exists() else ([], [])
            m = measure_case(name, t, v, t0, c.charge, ch.get("polarity", 1))
            results.append((c, m, (t, v)))
        rows = _judge(bdef, results, args.netlist)
        _write(work, name, bdef, results, rows, args.netlist, src)
        if out.exists():
            shutil.rmtree(out)
        for d in work.iterdir():          # keep the small outputs, not the per-case folders
            if d.is_dir():
                shutil.rmtree(d)
        work.rename(out)
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    t = Table(title=f"tedac bench {name} ({args.netlist}, input {src.name})")
    for col in ("case", *bdef["rows"].values(), "result"):
        t.add_column(col)
    ok = True
    for c, m, _ in results:
        cells, good = [], True
        for fig, rid in bdef["rows"].items():
            v = m.get(fig, math.nan)
            g = _passes(rid, v)
            good &= g
            cells.append(f"{v:.4g}")
        ok &= good
        t.add_row(c.at, *cells, "PASS" if good else "FAIL")
    Console(width=200).print(t)
    print(f"{name}: {'PASS' if ok else 'FAIL'} ({out / 'results.csv'})")
    return 0 if ok else 1


def _row(rid: str) -> dict:
    from tedac.spec import load_rows
    for r in load_rows():
        if r["id"] == rid:
            return r
    raise TedacError(f"specs/benches.yaml names row '{rid}', which specs/channel.yaml lacks")


def _passes(rid: str, v: float) -> bool:
    if v is None or math.isnan(v):
        return False
    r = _row(rid)
    return (r.get("min") is None or v >= r["min"]) and (r.get("max") is None or v <= r["max"])


def _judge(bdef: dict, results, netlist: str) -> dict:
    rows = {}
    for fig, rid in bdef["rows"].items():
        rows[rid] = [{"value": m.get(fig, math.nan), "at": c.at, "netlist": netlist} for c, m, _ in results]
    return rows


def _write(work: Path, name: str, bdef: dict, results, rows: dict, netlist: str, src: Path) -> None:
    figs = sorted({k for _, m, _ in results for k in m})
    with open(work / "results.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "charge_fC", "temp_C", "vdd_V", "seed", *figs])
        for c, m, _ in results:
            w.writerow([c.corner, c.charge, c.temp, c.vdd, c.seed, *[m.get(k, math.nan) for k in figs]])
    (work / "results.json").write_text(json.dumps(
        {"bench": name, "netlist": netlist, "input": str(src), "rows": rows}, indent=1, default=str))
    _plot(work / f"{name}.png", name, results)


def _plot(path: Path, name: str, results) -> None:
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return
    fig, ax = plt.subplots(figsize=(9, 5))
    for c, _, (t, v) in results:
        if t:
            ax.plot([x * 1e9 for x in t], [x * 1e3 for x in v], lw=0.8, label=c.at)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("output (mV)")
    ax.set_title(f"tedac bench {name}")
    if len(results) <= 12:
        ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
