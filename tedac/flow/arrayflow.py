"""`tedac array delaycap`: compile, tile and sign off a binary-weighted delay capacitor array.

unit leaf (leafflow.build, benches off) -> placement records (compiler/array.py)
  -> SPICE (compiler/netlister.py) and GDS (compiler/tiler.py) from the same records
  -> Magic `gds read` -> CELL.mag -> leafflow.check_block: Magic DRC, KLayout kit deck
     (feol, beol, offgrid), netgen LVS against the records' SPICE, RC extraction
  -> our layout rules on the GDS (guard ring closed and tied; TOP route shielded)
  -> bit capacitances from the extracted netlist (ngspice AC bench: TOP driven, every bit's
     bottom plate returned to ground through its own 0 V source, VSS grounded; one run gives
     every bit) -> ratio errors, DNL/INL of the delay code
  -> gradient analysis (linear gradient across the placement, for every placement style)
  -> report.md, results.json, layout PNGs.
Everything is written into a temporary folder next to `-o` and moved into place at the end:
a failed run never leaves a half-written `-o`.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from tedac import leaves
from tedac.bench import ngspice
from tedac.compiler import array as A
from tedac.compiler import netlister, tiler
from tedac.errors import TedacError
from tedac.flow import leafflow, signoff
from tedac.flow.signoff import step as _step
from tedac.tech import sky130 as T
from tedac.verify import layout_rules, magic

MARKER = ".tedac-array"
# docs/spec-analysis.md, Decisions: C(code) = C_fixed + code C_u, C_fixed = 24 C_u, tau = (Rd || Rz) C
C_FIXED_UNITS = 24
R_DELAY = 23.8e3                 # ohm, Rd || Rz
DNL_MAX = 0.5                    # LSB
INL_MAX = 0.5                    # LSB (endpoint fit)
# gradient analysis: a linear gradient of the unit capacitance of 1 % per 100 um (pessimistic for
# MIM); the placement may spend at most 0.01 LSB of DNL on it (2 % of the DNL budget, the rest is
# left to random mismatch).  Results scale linearly with the gradient.
GRADIENT = 1e-4                  # per um
GRADIENT_DNL_MAX = 0.01          # LSB


@dataclass
class ArrayResult:
    spec: A.ArraySpec
    cell: str
    block: leafflow.LeafResult | None = None
    ring: layout_rules.RingResult | None = None
    shield: layout_rules.ShieldResult | None = None
    bit_caps: list[float] = field(default_factory=list)   # F, extracted
    c_top_total: float = math.nan                          # F, everything on TOP
    c_top_par: float = math.nan                            # F, TOP to VSS (spare, shields, substrate)
    tf: dict = field(default_factory=dict)
    gradient: dict = field(default_factory=dict)           # placement -> gradient_dnl()
    centroids: dict = field(default_factory=dict)
    size_um: tuple[float, float] = (0.0, 0.0)
    pitch_um: tuple[float, float] = (0.0, 0.0)
    notes: list[str] = field(default_factory=list)
    runtime_s: float = 0.0
    placement_text: str = ""

    # ---- the checks of the table
    @property
    def drc_ok(self) -> bool:
        return bool(self.block) and self.block.magic_drc == 0 and self.block.klayout_drc == 0

    @property
    def lvs_ok(self) -> bool:
        return bool(self.block and self.block.lvs and self.block.lvs.ok)

    @property
    def dnl_ok(self) -> bool:
        return bool(self.tf) and self.tf["dnl_max"] <= DNL_MAX and self.tf["monotonic"]

    @property
    def inl_ok(self) -> bool:
        return bool(self.tf) and self.tf["inl_max"] <= INL_MAX

    @property
    def gradient_ok(self) -> bool:
        g = self.gradient.get(self.spec.placement)
        return bool(g) and g["dnl"] <= GRADIENT_DNL_MAX

    def checks(self) -> list[tuple[str, str, str, bool]]:
        b = self.block
        out = []
        out.append(("DRC Magic (drc(full))", str(b.magic_drc) if b else "-", "0", bool(b) and b.magic_drc == 0))
        out.append(("DRC KLayout (feol, beol, offgrid)", str(b.klayout_drc) if b else "-", "0",
                    bool(b) and b.klayout_drc == 0))
        out.append(("LVS (netgen)", str(b.lvs) if b and b.lvs else "-", "match, no property errors", self.lvs_ok))
        out.append(("guard ring", str(self.ring) if self.ring else "-", "closed, tied to VSS",
                    bool(self.ring and self.ring.ok)))
        out.append(("shield (TOP route)", str(self.shield) if self.shield else "-", "100 %",
                    bool(self.shield and self.shield.ok)))
        if self.tf:
            out.append(("DNL", f"{self.tf['dnl_max']:.4f} LSB, {'monotonic' if self.tf['monotonic'] else 'NOT monotonic'}",
                        f"<= {DNL_MAX} LSB, monotonic", self.dnl_ok))
            out.append(("INL (endpoint)", f"{self.tf['inl_max']:.4f} LSB", f"<= {INL_MAX} LSB", self.inl_ok))
        else:
            out += [("DNL", "-", f"<= {DNL_MAX} LSB, monotonic", False), ("INL (endpoint)", "-", f"<= {INL_MAX} LSB", False)]
        g = self.gradient.get(self.spec.placement)
        out.append(("gradient error", f"{g['dnl']:.5f} LSB" if g else "-",
                    f"<= {GRADIENT_DNL_MAX} LSB at {GRADIENT * 1e4:g} %/100 um", self.gradient_ok))
        return out

    @property
    def ok(self) -> bool:
        return all(c[3] for c in self.checks())

    def to_json(self) -> dict:
        return {"cell": self.cell, "bits": self.spec.bits, "unit": self.spec.unit, "placement": self.spec.placement,
                "dummies": self.spec.dummies, "ok": self.ok, "size_um": self.size_um, "pitch_um": self.pitch_um,
                "checks": [{"check": c[0], "value": c[1], "limit": c[2], "ok": c[3]} for c in self.checks()],
                "bit_caps_fF": [c * 1e15 for c in self.bit_caps], "c_top_par_fF": self.c_top_par * 1e15,
                "c_top_total_fF": self.c_top_total * 1e15,
                "dnl": self.tf.get("dnl"), "inl": self.tf.get("inl"),
                "gradient": {k: {"dnl": v["dnl"], "inl": v["inl"], "bit_units": v["bit"]} for k, v in self.gradient.items()},
                "centroids_pitch": {str(k): v for k, v in self.centroids.items()},
                "notes": self.notes, "runtime_s": self.runtime_s}


# ------------------------------------------------------------------ output folder
def check_out(path: Path) -> Path:
    """-o may be new, empty, or a previous `tedac array` build (it holds MARKER)."""
    if path.exists() and not path.is_dir():
        raise TedacError(f"-o {path}: exists and is not a folder")
    if path.is_dir() and any(path.iterdir()) and not (path / MARKER).exists():
        raise TedacError(f"-o {path}: an existing folder that is not a 'tedac array' build; "
                         "choose a new folder (e.g. build/dly5)")
    return path


# ------------------------------------------------------------------ the flow
def run(spec: A.ArraySpec, out: Path, leaf_dir: Path | None = None, fault: str | None = None,
        jobs: int | None = None, progress=None) -> ArrayResult:
    """Build the array into `out` (created or replaced whole); return the result."""
    t0 = time.time()
    spec.check()
    out = check_out(Path(out)).resolve()
    return signoff.build_into(out, t0, MARKER, "tedac array", lambda tmp: _run(spec, tmp, leaf_dir, fault, progress),
                              report_md)


def unit_leaf(spec: A.ArraySpec, work: Path, leaf_dir: Path | None) -> tuple[Path, list[str]]:
    """The unit leaf's GDS: reused from `leaf_dir` (a leaf build folder) or built now."""
    if leaf_dir is not None:
        gds = Path(leaf_dir) / f"{spec.unit}.gds"
        if not gds.exists():
            raise TedacError(f"{leaf_dir}: no {spec.unit}.gds (build it with 'tedac leaf --cell {spec.unit}')")
        return gds, [f"unit leaf reused from {leaf_dir}"]
    r = leafflow.build(leaves.get(spec.unit), work / "leaf", benches=False)
    if not r.ok:
        raise TedacError(f"unit leaf {spec.unit} does not sign off (DRC {r.magic_drc}/{r.klayout_drc}, LVS {r.lvs}); "
                         f"see {work / 'leaf' / spec.unit}")
    return work / "leaf" / spec.unit / f"{spec.unit}.gds", [f"unit leaf built: DRC 0/0, LVS {r.lvs}"]


def compile_design(spec: A.ArraySpec, unit_gds: Path, fault: str | None = None) -> A.ArrayDesign:
    d = A.compile_array(spec, A.UnitGeom.from_gds(unit_gds, spec.unit))
    if fault:
        from tedac.compiler.array_faults import FAULTS
        if fault not in FAULTS:
            raise TedacError(f"unknown array fault '{fault}' (known: {', '.join(FAULTS)})")
        FAULTS[fault].apply(d)
        d.notes.append(f"PLANTED FAULT {fault}: {FAULTS[fault].describe}")
    return d


def write_block(d: A.ArrayDesign, unit_gds: Path, work: Path) -> tuple[Path, Path]:
    """GDS (tiler) and SPICE (netlister) of the block from its records; CELL.mag by Magic."""
    cell = d.spec.cell
    gds = tiler.write_gds(d.rec, work / f"{cell}.gds", libs={d.spec.unit: unit_gds})
    ref = work / f"{cell}.spice"
    ref.write_text(netlister.spice(d.rec, {d.spec.unit: leaves.get(d.spec.unit)},
                                   title=f"{d.spec.bits}-bit delay capacitor, {d.spec.placement}, dummies {d.spec.dummies}"))
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cells = [c.name for c in ly.each_cell()]
    script = "\n".join([f"gds read {gds.name}", f"load {cell}", f"writeall force {' '.join(cells)}",
                        "quit -noprompt", ""])
    magic.run(script, work, "gds_read")
    if not (work / f"{cell}.mag").exists():
        raise TedacError(f"Magic did not read {gds}; see {work}/gds_read.log")
    return gds, ref


def _run(spec: A.ArraySpec, work: Path, leaf_dir: Path | None, fault: str | None, progress) -> ArrayResult:
    T.need_tools()
    res = ArrayResult(spec, spec.cell)
    _step(progress, "unit leaf")
    unit_gds, notes = unit_leaf(spec, work, leaf_dir)
    res.notes += notes
    _step(progress, "placement and routing")
    d = compile_design(spec, unit_gds, fault)
    res.notes += d.notes
    res.pitch_um = d.pitch_um
    res.placement_text = A.placement_text(d.pmap)
    x1, y1, x2, y2 = d.rec.bbox()
    res.size_um = ((x2 - x1) / 1000, (y2 - y1) / 1000)
    gds, ref = write_block(d, unit_gds, work)

    _step(progress, "DRC (Magic, KLayout), LVS, RC extraction")
    res.block = leafflow.LeafResult(spec.cell)
    res.block.size_um = res.size_um
    res.block.devices = len(d.rec.instances)
    leafflow.check_block(res.block, work, spec.cell, gds, ref)

    _step(progress, "guard ring and shield checks")
    g = layout_rules.Gds(gds, spec.cell)
    res.ring = layout_rules.guard_ring(gds, spec.cell, g=g)
    res.shield = layout_rules.shield(gds, spec.cell, g=g)

    _step(progress, "bit capacitances (extracted netlist, ngspice AC)")
    pex = work / f"{spec.cell}_pex.spice"
    caps = None
    if not pex.exists():    # a failed check, not a crash: the table shows DNL/INL as failing
        res.notes.append(f"RC extraction wrote no netlist (see extract_pex.log): no bit capacitances")
    else:
        try:
            caps = bit_caps(spec, pex, work / "caps")
        except TedacError as e:
            res.notes.append(f"bit capacitances not measured: {e}")
    if caps:
        res.bit_caps = [caps[f"c_b{k}"] for k in range(spec.bits)]
        res.c_top_total = caps["c_top"]
        res.c_top_par = res.c_top_total - sum(res.bit_caps)
        if not any(math.isnan(c) for c in res.bit_caps):
            res.tf = A.transfer(res.bit_caps)

    _step(progress, "gradient analysis")
    for p in A.PLACEMENTS:
        pm = A.placement_map(spec.bits, p)
        res.gradient[p] = A.gradient_dnl(pm, spec.bits, d.pitch_um, GRADIENT)
    res.centroids = A.centroids(d.pmap, d.pitch_um)

    _step(progress, "pictures and report")
    pictures(gds, spec.cell, work)
    return res


def bit_caps(spec: A.ArraySpec, pex: Path, work: Path) -> dict[str, float]:
    work.mkdir(parents=True, exist_ok=True)
    dut = ngspice.canonical_dut(pex, spec.cell, spec.pins, work / "dut.spice")
    nodes = [p.lower() for p in spec.pins]
    lines = [f"* {spec.cell}: capacitance of each bit from the extracted netlist (1 MHz AC)",
             "* TOP is driven; each bottom-plate pin returns to ground through its own 0 V source,",
             "* so i(vbk)/w is bit k's capacitance to TOP including the routing's coupling to TOP.",
             f".lib {T.spice_lib()} tt", f".include {dut}", ".temp 27",
             "Vtop top 0 dc 0 ac 1"]
    lines += [f"V{n} {n} 0 dc 0" for n in nodes[1:]]
    lines += [f"Xdut {' '.join(nodes)} {spec.cell}", ".control", "ac lin 1 1meg 1meg",
              "let w = 2*3.14159265358979*1e6",
              "let ct = abs(imag(i(vtop)))/w", 'echo "TEDAC c_top $&ct"']
    for k in range(spec.bits):
        lines += [f"let c{k} = abs(imag(i(vb{k})))/w", f'echo "TEDAC c_b{k} $&c{k}"']
    lines += [".endc", ".end", ""]
    r = ngspice.run_one("\n".join(lines), work)
    need = ["c_top"] + [f"c_b{k}" for k in range(spec.bits)]
    missing = [n for n in need if n not in r]
    if missing:
        raise TedacError(ngspice.error(r) or f"{spec.cell}: the capacitance bench gave no {missing}; "
                         f"see {work}/ngspice.log")
    return r


def pictures(gds: Path, cell: str, work: Path) -> None:
    """layout.png (everything) and placement.png (without the met5 shield sheet and via4)."""
    from tedac.compiler.render import png
    import klayout.db as db
    png(gds, work / "layout.png")
    ly = db.Layout()
    ly.read(str(gds))
    for key in (T.LAYERS["met5"].gds, T.CUTS[("met4", "met5")].gds):
        li = ly.find_layer(*key)
        if li is not None:
            ly.clear_layer(li)
    tmp = work / "placement_view.gds"
    ly.write(str(tmp))
    png(tmp, work / "placement.png")
    tmp.unlink()


# ------------------------------------------------------------------ report
def bit_table(res: ArrayResult) -> list[tuple]:
    """(bit, units, C fF, C/units fF, ratio error %, C_k/C_0) rows."""
    n = res.spec.bits
    if not res.bit_caps:
        return []
    cu = sum(res.bit_caps) / (2 ** n - 1)
    rows = []
    for k, c in enumerate(res.bit_caps):
        rows.append((k, 2 ** k, c * 1e15, c / 2 ** k * 1e15, 100 * (c / (2 ** k * cu) - 1),
                     c / res.bit_caps[0] if res.bit_caps[0] else math.nan))
    return rows


def delays(res: ArrayResult) -> dict:
    n = res.spec.bits
    cu = sum(res.bit_caps) / (2 ** n - 1)
    c_fixed = C_FIXED_UNITS * cu + res.c_top_par
    d0 = R_DELAY * c_fixed
    dmax = R_DELAY * (c_fixed + sum(res.bit_caps))
    return {"c_unit": cu, "c_fixed": c_fixed, "d0": d0, "dmax": dmax, "lsb": (dmax - d0) / (2 ** n - 1)}


def report_md(res: ArrayResult) -> str:
    s = res.spec
    L = [f"# {res.cell}: {s.bits}-bit binary-weighted delay capacitor", "",
         f"`tedac array delaycap --bits {s.bits} --unit {s.unit} --placement {s.placement} --dummies {s.dummies}`", "",
         f"- size {res.size_um[0]:.1f} x {res.size_um[1]:.1f} um (guard ring and pins included); unit pitch "
         f"{res.pitch_um[0]:.3f} x {res.pitch_um[1]:.3f} um",
         f"- {2 ** s.bits - 1} code units (bit k = 2^k units; the LSB is one whole unit, not split) + 1 spare unit "
         f"(top plate on TOP, bottom plate on VSS: part of C_fixed)"
         + (f" + {4 * (2 ** ((s.bits + 1) // 2) + 2 ** (s.bits // 2)) // 2 + 4} dummy units in a ring (both plates on VSS)"
            if s.dummies == "ring" else ", no dummies"),
         f"- runtime {res.runtime_s:.0f} s", ""]
    L += [f"- {n}" for n in res.notes]
    why = (res.block.magic_why, res.block.klayout_why) if res.block else ()
    L += ["", "## Checks"] + signoff.check_table(res.checks(), *why)
    if res.shield and res.shield.gaps:
        L += ["", "Shield gaps:"] + [f"- {g}" for g in res.shield.gaps[:20]]
    L += ["", "## Placement (core grid, top row first; bit number, S = spare)", "", "```", res.placement_text, "```", "",
          "![layout](layout.png)", "", "Without the met5 shield sheet:", "", "![placement](placement.png)", ""]
    if res.bit_caps:
        dl = delays(res)
        L += ["## Bit capacitances (extracted: Magic RC extraction, ngspice AC at 1 MHz, tt, 27 C)", "",
              "Measured with TOP driven and each bit's bottom-plate pin returned to ground through its own 0 V "
              "source (the others and VSS grounded): C_k includes the coupling of bit k's routing to TOP.", "",
              "| bit | units | C_k (fF) | C_k / units (fF) | ratio error vs mean unit (%) | C_k / C_0 |",
              "|---|---|---|---|---|---|"]
        for r in bit_table(res):
            L.append(f"| B{r[0]} | {r[1]} | {r[2]:.3f} | {r[3]:.4f} | {r[4]:+.3f} | {r[5]:.4f} |")
        L += ["", f"- TOP total {res.c_top_total * 1e15:.2f} fF; TOP to VSS (spare unit, shields, substrate) "
                  f"{res.c_top_par * 1e15:.2f} fF",
              f"- mean unit {dl['c_unit'] * 1e15:.3f} fF; C_fixed = {C_FIXED_UNITS} units + TOP-to-VSS = "
              f"{dl['c_fixed'] * 1e15:.1f} fF",
              f"- delay = R (C_fixed + C_code), R = Rd || Rz = {R_DELAY / 1e3:.1f} kOhm: code 0 {dl['d0'] * 1e9:.2f} ns, "
              f"code {2 ** s.bits - 1} {dl['dmax'] * 1e9:.2f} ns, LSB {dl['lsb'] * 1e12:.1f} ps", ""]
    if res.tf:
        L += ["## DNL / INL of the delay code (endpoint fit; R and C_fixed drop out)", "",
              f"max |DNL| {res.tf['dnl_max']:.4f} LSB, max |INL| {res.tf['inl_max']:.4f} LSB, "
              f"{'monotonic' if res.tf['monotonic'] else 'NOT monotonic'}", "",
              "| code | C_code (fF) | DNL (LSB) | INL (LSB) |", "|---|---|---|---|"]
        for i, c in enumerate(res.tf["c_code"]):
            dnl = f"{res.tf['dnl'][i - 1]:+.4f}" if i else "-"
            L.append(f"| {i} | {c * 1e15:.2f} | {dnl} | {res.tf['inl'][i]:+.4f} |")
        L.append("")
    if res.gradient:
        L += [f"## Gradient analysis ({GRADIENT * 1e4:g} % per 100 um linear gradient of the unit capacitance, "
              "worst direction; ideal units on this pitch)", "",
              "| placement | worst DNL change (LSB) | worst INL change (LSB) | "
              + " | ".join(f"B{k} error (units)" for k in range(s.bits)) + " |",
              "|---|---|---|" + "---|" * s.bits]
        for p, g in res.gradient.items():
            mark = " (built)" if p == s.placement else ""
            L.append(f"| {p}{mark} | {g['dnl']:.5f} | {g['inl']:.5f} | "
                     + " | ".join(f"{g['bit'][k]:.5f}" for k in range(s.bits)) + " |")
        L += ["", "Centroids of the built placement (relative to the array centre, um):", ""]
        for b, (x, y) in sorted(res.centroids.items()):
            name = "spare" if b == A.SPARE else f"B{b}"
            L.append(f"- {name}: ({x:+.3f}, {y:+.3f})")
        L.append("")
    L += [f"Result: {'PASS' if res.ok else 'FAIL'}", ""]
    return "\n".join(L)


# ------------------------------------------------------------------ command line
def run_cli(args) -> int:
    from rich.console import Console
    from rich.table import Table

    spec = A.ArraySpec(bits=args.bits, unit=args.unit, placement=args.placement, dummies=args.dummies, kind=args.kind)
    spec.check()
    out = check_out(Path(args.o))
    T.kit(), T.magicrc(), T.netgen_setup(), T.klayout_drc_deck(), T.spice_lib()
    T.need_tools()
    console = Console(stderr=True)
    t0 = time.time()

    def progress(what):
        console.print(f"[{time.time() - t0:5.0f} s] {spec.cell}: {what}")
    res = run(spec, out, jobs=args.jobs, progress=progress)
    table = Table(title=f"tedac array {spec.kind} {spec.cell}")
    for col in ("check", "result", "limit", "pass"):
        table.add_column(col)
    for c in res.checks():
        table.add_row(c[0], c[1], c[2], "PASS" if c[3] else "FAIL")
    bt = Table(title="bit capacitances (extracted)")
    for col in ("bit", "units", "C fF", "fF/unit", "ratio err %"):
        bt.add_column(col)
    for r in bit_table(res):
        bt.add_row(f"B{r[0]}", str(r[1]), f"{r[2]:.3f}", f"{r[3]:.4f}", f"{r[4]:+.3f}")
    Console(width=200).print(bt)
    Console(width=200).print(table)
    print(f"{spec.cell}: {'PASS' if res.ok else 'FAIL'} ({out / 'report.md'}, {res.runtime_s:.0f} s)")
    return 0 if res.ok else 1
