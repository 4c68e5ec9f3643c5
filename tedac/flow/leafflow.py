"""Build and sign off one leaf: draw -> GDS -> DRC (Magic, KLayout) -> LVS -> RC
extraction -> benches on the schematic and on the extracted netlist -> report."""
from __future__ import annotations

import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tedac.bench import ngspice
from tedac.errors import TedacError
from tedac.flow.staging import staged
from tedac.leaves.base import BenchSpec, Leaf
from tedac.leaves.devices import draw_tcl as device_tcl, probe
from tedac.tech import sky130 as T
from tedac.verify import klayout_drc, magic, netgen


@dataclass
class Figure:
    bench: str
    name: str
    unit: str
    lo: float | None
    hi: float | None
    pre: float = math.nan       # worst case, in display units
    post: float = math.nan
    pre_at: str = ""
    post_at: str = ""
    row: str | None = None      # the specs/channel.yaml row this figure measures, if any
    values: list = field(default_factory=list)   # (value, condition, netlist) of every run

    def passes(self, v: float) -> bool:
        if v is None or math.isnan(v):
            return False
        return (self.lo is None or v >= self.lo) and (self.hi is None or v <= self.hi)

    @property
    def ok(self) -> bool:
        return self.passes(self.pre) and self.passes(self.post)

    def limit(self) -> str:
        if self.lo is not None and self.hi is not None:
            return f"{self.lo:g}..{self.hi:g} {self.unit}"
        return (f"<= {self.hi:g} {self.unit}" if self.hi is not None else f">= {self.lo:g} {self.unit}")


@dataclass
class LeafResult:
    cell: str
    size_um: tuple[float, float] = (0.0, 0.0)
    devices: int = 0
    magic_drc: int = -1
    magic_why: list[str] = field(default_factory=list)
    klayout_drc: int = -1
    klayout_why: dict = field(default_factory=dict)
    lvs: netgen.LvsResult | None = None
    figures: list[Figure] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)     # one line per bench run whose simulation failed

    def to_json(self) -> dict:
        return {"cell": self.cell, "size_um": self.size_um, "devices": self.devices, "ok": self.ok,
                "magic_drc": self.magic_drc, "klayout_drc": self.klayout_drc,
                "lvs": str(self.lvs), "lvs_ok": bool(self.lvs and self.lvs.ok),
                "figures": [{"bench": f.bench, "name": f.name, "unit": f.unit, "min": f.lo, "max": f.hi,
                             "schematic": f.pre, "schematic_at": f.pre_at, "extracted": f.post,
                             "extracted_at": f.post_at, "ok": f.ok} for f in self.figures],
                "errors": self.errors}

    @property
    def ok(self) -> bool:
        return (self.magic_drc == 0 and self.klayout_drc == 0 and self.lvs is not None and self.lvs.ok
                and not self.figure_problems() and not self.errors)

    def figure_problems(self) -> list[str]:
        """Every figure at every condition judged by the ledger (tedac.ledger.problems): a figure that
        measures a spec row under that row's limit, a leaf's own figure ('cell/bench.name') under its
        own; a failure listed in specs/unmet.yaml is no problem, an unlisted one or a stale entry is."""
        return self._problems(self.figures)

    def verdict(self, f: Figure) -> str:
        """PASS, FAIL (unmet.yaml) for a failure the ledger lists, or FAIL."""
        return "PASS" if f.ok else ("FAIL (unmet.yaml)" if not self._problems([f]) else "FAIL")

    def _problems(self, figures: list[Figure]) -> list[str]:
        from tedac import ledger, spec
        meas: dict = {}
        for f in figures:
            key = f.row or ledger.figure_key(self.cell, f.bench, f.name)
            vals = f.values or [(f.pre, f.pre_at, "schematic"), (f.post, f.post_at, "extracted")]
            meas.setdefault(key, []).extend(spec.Measured(v, at, net, f"{self.cell}:{f.name}") for v, at, net in vals)
        return ledger.problems([*spec.load_rows(), *ledger.leaf_rows()], meas) if meas else []


def _cond_tag(c: dict) -> str:
    return " ".join(f"{k}={v}" for k, v in c.items())


def run_benches(leaf: Leaf, dut: Path, work: Path, tag: str, short: bool, jobs: int | None,
                progress=None) -> dict[str, list[tuple[dict, dict]]]:
    """Run every bench of the leaf on `dut`; return {bench: [(condition, results)]}."""
    out = {}
    decks = []
    index = []
    for b in leaf.benches():
        conds = b.short if (short and b.short) else b.conditions
        template = (ngspice.BENCHES / b.deck).read_text()
        for i, c in enumerate(conds):
            params = {"pdklib": T.spice_lib(), "kitspice": T.stdcell_spice(), "dut": dut, **c}
            decks.append((ngspice.fill(template, params), work / f"{tag}_{b.name}_{i:03d}"))
            index.append((b.name, c))
    results = ngspice.run_many(decks, jobs, progress)
    for (bname, c), r in zip(index, results):
        out.setdefault(bname, []).append((c, r))
    return out


def run_errors(runs: dict) -> list[str]:
    """One line per failed simulation of `runs` (run_benches): the bench, the condition, the run folder."""
    return [f"{b} {_cond_tag(c)}: {r['_error']}" for b, rs in runs.items() for c, r in rs if r.get("_error")]


def reduce_figures(leaf: Leaf, runs: dict, which: str, figures: dict[tuple, Figure]) -> None:
    for b in leaf.benches():
        for name, spec in b.figures.items():
            lo, hi, scale, unit = spec[:4]
            key = (b.name, name)
            fig = figures.setdefault(key, Figure(b.name, name, unit, lo, hi, row=spec[4] if len(spec) > 4 else None))
            worst, at = None, ""
            for c, r in runs.get(b.name, []):
                v = math.nan if r.get("_error") else r.get(name, math.nan)
                v = v * scale if not math.isnan(v) else v
                fig.values.append((v, _cond_tag(c), NETLIST[which]))     # every condition, for the ledger
                if isinstance(worst, float):          # a nan already: the first one stays the worst
                    continue
                if math.isnan(v):
                    worst, at = math.nan, _cond_tag(c) + (f" ({r['_error']})" if r.get("_error") else "")
                    continue
                # the worst case is the one with the least margin to either limit
                m = min((v - lo) if lo is not None else math.inf, (hi - v) if hi is not None else math.inf)
                if worst is None or m < worst[0]:
                    worst, at = (m, v), _cond_tag(c)
            val = math.nan if worst is None or (isinstance(worst, float) and math.isnan(worst)) else worst[1]
            setattr(fig, which, val)
            setattr(fig, f"{which}_at", at)


NETLIST = {"pre": "schematic", "post": "extracted"}


def count_bench_runs(leaf: Leaf, short: bool) -> int:
    return sum(len(b.short if (short and b.short) else b.conditions) for b in leaf.benches())


def build(leaf: Leaf, out: Path, short: bool = False, jobs: int | None = None, progress=None,
          benches: bool = True) -> LeafResult:
    """Build `leaf` into out/<cell>/ through a temporary folder moved into place at the end."""
    final = (Path(out) / leaf.name).resolve()
    with staged(final) as tmp:
        res = _build(leaf, tmp, short, jobs, progress, benches)
        _relocate(res, tmp, final)
        (tmp / "report.md").write_text(report_md(res))
        (tmp / "results.json").write_text(json.dumps(res.to_json(), indent=1))
    return res


def _relocate(res: LeafResult, tmp: Path, final: Path) -> None:
    """Failure lines name run folders inside the staging folder: name them where the build ends up."""
    res.errors = [e.replace(str(tmp), str(final)) for e in res.errors]
    for f in res.figures:
        f.pre_at, f.post_at = f.pre_at.replace(str(tmp), str(final)), f.post_at.replace(str(tmp), str(final))


def _build(leaf: Leaf, work: Path, short: bool, jobs: int | None, progress, benches: bool) -> LeafResult:
    res = LeafResult(leaf.name)
    devs = leaf.layout_devices()
    for d in devs:
        if hasattr(d, "check"):
            d.check()
    res.devices = len(devs)
    uniq = {}
    for d in devs:
        uniq.setdefault(d.cell, d)
    dev_tcl = "".join(device_tcl(d) for d in uniq.values())

    # 1. probe the generators' geometry
    probe_dir = work / "probe"
    probe_dir.mkdir()
    script = dev_tcl + "".join(f"load {c}\ngds write {c}.gds\n" for c in uniq) + "quit -noprompt\n"
    magic.run(script, probe_dir, "probe")
    geoms = {}
    for c, d in uniq.items():
        g = probe_dir / f"{c}.gds"
        if not g.exists():
            raise TedacError(f"{leaf.name}: Magic did not draw device {c}; see {probe_dir}/probe.log")
        geoms[c] = probe(g, d)

    # 2. place, route, draw
    rec = leaf.layout(geoms)
    x1, y1, x2, y2 = rec.bbox()
    res.size_um = ((x2 - x1) / 1000, (y2 - y1) / 1000)
    magic.run(magic.draw_tcl(rec, dev_tcl), work, leaf.name)
    gds = work / f"{leaf.name}.gds"
    if not gds.exists():
        raise TedacError(f"{leaf.name}: Magic wrote no GDS; see {work / leaf.name}.log")
    ref = work / f"{leaf.name}.spice"
    ref.write_text(leaf.spice())

    # 3. checks
    check_block(res, work, leaf.name, gds, ref)

    # 4. benches before and after extraction
    if benches and leaf.benches():
        pex = work / f"{leaf.name}_pex.spice"
        if not pex.exists():
            raise TedacError(f"{leaf.name}: RC extraction wrote no netlist; see {work}/extract_pex.log")
        dut_post = ngspice.canonical_dut(pex, leaf.name, leaf.pins, work / "dut_post.spice")
        figs: dict = {}
        bench_dir = work / "bench"
        for tag, dut in (("pre", ref), ("post", dut_post)):
            runs = run_benches(leaf, dut, bench_dir, tag, short, jobs, progress)
            reduce_figures(leaf, runs, tag, figs)
            res.errors += run_errors(runs)
        res.figures = list(figs.values())
    return res


def check_block(res: LeafResult, work: Path, cell: str, gds: Path, ref: Path, pex: bool = True) -> None:
    """The sign-off checks every block shares: Magic DRC, the KLayout kit deck, LVS and RC
    extraction.  `work` must hold {cell}.mag (Magic reads it; separate processes, per NOTES)."""
    with ThreadPoolExecutor(max_workers=4) as ex:
        f_drc = ex.submit(magic.run, magic.drc_tcl(cell), work, "drc")
        f_lvs = ex.submit(magic.run, magic.lvs_extract_tcl(cell), work, "extract_lvs")
        f_pex = ex.submit(magic.run, magic.pex_tcl(cell), work, "extract_pex") if pex else None
        f_kl = ex.submit(klayout_drc.run, gds, cell, work / "klayout_drc.lyrdb")
        res.magic_drc, res.magic_why = magic.parse_drc(f_drc.result())
        res.klayout_drc, res.klayout_why = f_kl.result()
        f_lvs.result()
        if f_pex:
            f_pex.result()
    lvs_net = work / f"{cell}_lvs.spice"
    if not lvs_net.exists():
        raise TedacError(f"{cell}: extraction wrote no netlist; see {work}/extract_lvs.log")
    res.lvs = netgen.run(lvs_net, f"{cell}_flat", ref, cell, work / "lvs.log")


def _cell(text: str) -> str:
    return text.replace("|", "/")


def report_md(r: LeafResult) -> str:
    lines = [f"# {r.cell}", "", f"- size: {r.size_um[0]:.2f} x {r.size_um[1]:.2f} um",
             f"- devices: {r.devices}", f"- Magic DRC (drc(full)): {r.magic_drc} errors",
             f"- KLayout kit deck (feol, beol, offgrid): {r.klayout_drc} errors",
             f"- LVS (netgen, sky130A_setup.tcl): {r.lvs}", ""]
    for w in r.magic_why:
        lines.append(f"  - Magic: {w}")
    for k, v in r.klayout_why.items():
        lines.append(f"  - KLayout {k}: {v}")
    if r.figures:
        lines += ["", "| bench | figure | limit | schematic (worst) | at | extracted (worst) | at | pass |",
                  "|---|---|---|---|---|---|---|---|"]
        for f in r.figures:
            lines.append(f"| {f.bench} | {f.name} | {f.limit()} | {f.pre:.4g} | {_cell(f.pre_at)} | {f.post:.4g} | "
                         f"{_cell(f.post_at)} | {r.verdict(f)} |")
    if r.errors:
        lines += ["", "Failed simulations (no figure from these runs counts):", ""]
        lines += [f"- {e}" for e in r.errors]
    lines += ["", f"Result: {'PASS' if r.ok else 'FAIL'}", ""]
    return "\n".join(lines)
