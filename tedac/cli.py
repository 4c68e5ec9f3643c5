"""tedac: one subcommand per user command."""
from __future__ import annotations

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tedac.errors import TedacError

NOT_YET: dict[str, str] = {}


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line, exit 2
        print(f"tedac: error: {message}", file=sys.stderr)
        raise SystemExit(2)


def _writable_dir(p: str) -> Path:
    path = Path(p)
    if path.exists() and not path.is_dir():
        raise TedacError(f"-o {p}: exists and is not a folder")
    try:
        path.mkdir(parents=True, exist_ok=True)
        probe = path / ".tedac_write_test"
        probe.write_text("")
        probe.unlink()
    except OSError as e:
        raise TedacError(f"-o {p}: not writable ({e.strerror})")
    return path


def cmd_leaf(args) -> int:
    from rich.console import Console
    from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn
    from rich.table import Table

    from tedac import leaves
    from tedac.flow import leafflow
    from tedac.tech import sky130 as T

    from tedac.flow import digitalflow
    digital = [c for c in args.cell if c in digitalflow.MODULES]
    cells = [leaves.get(c) for c in args.cell if c not in digital]   # unknown cell -> error before any work
    T.kit(), T.magicrc(), T.netgen_setup(), T.klayout_drc_deck(), T.spice_lib()
    T.need_tools()
    out = _writable_dir(args.o)
    console = Console(stderr=True)
    results = {}
    with Progress(TextColumn("{task.description}"), BarColumn(), MofNCompleteColumn(), TimeElapsedColumn(),
                  console=console, transient=False) as prog:
        def one(leaf):
            n = 2 * leafflow.count_bench_runs(leaf, args.short)
            task = prog.add_task(f"{leaf.name}: layout, DRC, LVS, PEX, benches", total=n + 1)
            r = leafflow.build(leaf, out, short=args.short, jobs=args.jobs,
                               progress=lambda: prog.advance(task))
            prog.advance(task)
            return r
        def one_digital(module):   # standard-cell blocks: synthesis, our placer and router, checks
            task = prog.add_task(f"{module}: synthesis, place, route, DRC, LVS, extracted bench", total=1)
            r = digitalflow.build(module, out / module)
            prog.advance(task)
            return r
        with ThreadPoolExecutor(max_workers=max(1, len(cells) + len(digital))) as ex:
            futs = [ex.submit(one, c) for c in cells] + [ex.submit(one_digital, m) for m in digital]
            for f in futs:
                r = f.result()
                results[getattr(r, "cell", None) or r.module] = r
    table = Table(title="tedac leaf")
    for col in ("cell", "size um", "devices", "Magic DRC", "KLayout DRC", "LVS", "figure", "limit",
                "schematic", "extracted", "result"):
        table.add_column(col)
    ok = True
    for name, r in results.items():
        ok &= r.ok
        if name in digital:
            base = [name, f"{r.size_um[0]:.1f} x {r.size_um[1]:.1f}", f"{r.cells} cells", str(r.magic_drc),
                    str(r.klayout_drc), str(r.lvs)]
            extra = [c for c in r.checks() if c[0].startswith("extracted")]
            for c in extra or [("-", "-", "-", r.ok)]:
                table.add_row(*base, c[0], c[2], "-", c[1], "PASS" if c[3] else "FAIL")
            continue
        base = [name, f"{r.size_um[0]:.1f} x {r.size_um[1]:.1f}", str(r.devices), str(r.magic_drc),
                str(r.klayout_drc), str(r.lvs)]
        if not r.figures:
            table.add_row(*base, "-", "-", "-", "-", "PASS" if r.ok else "FAIL")
        for i, f in enumerate(r.figures):
            row = base if i == 0 else [""] * 6
            table.add_row(*row, f"{f.bench}.{f.name}", f.limit(), _fmt(f.pre, f.pre_at),
                          _fmt(f.post, f.post_at), r.verdict(f))
    Console(width=200).print(table)
    for name, r in results.items():
        for e in getattr(r, "errors", ()):    # one line per failed simulation
            print(f"{name} {e}")
        for p in getattr(r, "figure_problems", lambda: [])():
            print(f"{name}: {p}")
        print(f"{name}: {'PASS' if r.ok else 'FAIL'} ({out / name / 'report.md'})")
    return 0 if ok else 1


def _fmt(v: float, at: str) -> str:
    return "nan" if v is None or math.isnan(v) else f"{v:.4g}"


def cmd_array(args) -> int:
    try:
        from tedac.flow import arrayflow
    except ImportError:
        raise TedacError("'tedac array' is not built yet: the array compiler is an open issue")
    return arrayflow.run_cli(args)


def cmd_faults(args) -> int:
    from tedac import faults
    from tedac.tech import sky130 as T
    T.kit()
    T.need_tools()
    return faults.run_campaign(_writable_dir(args.o), args.jobs)


def cmd_spec(args) -> int:
    if args.unmet:
        from tedac.ledger import print_unmet
        return print_unmet()
    from tedac.spec import print_spec
    if not Path(args.build).is_dir():      # no results to show: never a datasheet of empty rows
        raise TedacError(f"--build {args.build}: no such build folder (run 'make' or a tedac command first)")
    return print_spec(Path(args.build))


def cmd_plan(args) -> int:
    from tedac import plan
    return plan.run(Path(args.o))


def cmd_channel(args) -> int:
    from tedac.flow import channelflow
    return channelflow.run_cli(args)


def cmd_tile(args) -> int:
    from tedac.flow import tileflow
    return tileflow.run_cli(args)


def cmd_not_yet(args) -> int:
    raise TedacError(f"'tedac {args.cmd}' is not built yet: {NOT_YET[args.cmd]} is an open issue")



def cmd_bench(args) -> int:
    from tedac.bench import engine
    if args.mc < 0 or (args.mc and args.seed < 1):
        raise TedacError("--mc N needs N >= 0 and --seed S >= 1 (ngspice rejects seed 0)")
    return engine.run(args.name, args)


JOBS_HELP = "tool processes (ngspice, magic, netgen, klayout, ...) at once, all steps together (default: CPUs)"


def parser() -> argparse.ArgumentParser:
    p = _Parser(prog="tedac", description="Compile a four-channel sMDT readout tile on SKY130.")
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    lf = sub.add_parser("leaf", help="build and sign off leaf cells")
    lf.add_argument("--cell", action="append", required=True, help="leaf cell name (repeatable)")
    lf.add_argument("-o", default="build/leaf", help="output folder (default build/leaf)")
    lf.add_argument("--short", action="store_true", help="CI form of the benches (fewer conditions)")
    lf.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    lf.set_defaults(func=cmd_leaf)
    a = sub.add_parser("array", help="compile a capacitor array (delaycap)")
    a.add_argument("kind", help="array kind (delaycap)")
    a.add_argument("--bits", type=int, default=5)
    a.add_argument("--unit", default="capunit_mim_m3")
    a.add_argument("--placement", default="common-centroid")
    a.add_argument("--dummies", default="ring")
    a.add_argument("-o", default="build/dly5")
    a.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    a.set_defaults(func=cmd_array)
    b = sub.add_parser("bench", help="run a channel bench")
    b.add_argument("name", help="bench name (specs/benches.yaml)")
    b.add_argument("--corners", help="comma-separated process corners, e.g. tt,ss,ff")
    b.add_argument("--charge", help="comma-separated charges in fC, e.g. 5,20,100")
    b.add_argument("--input", help="PWL input current file (default: the bench's own)")
    b.add_argument("--temps", help="comma-separated temperatures in C")
    b.add_argument("--vdd", help="comma-separated core supplies in V")
    b.add_argument("--mc", type=int, default=0, help="Monte Carlo runs (process + mismatch)")
    b.add_argument("--seed", type=int, default=1, help="first Monte Carlo seed")
    b.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    b.add_argument("--netlist", default="schematic", help="schematic or extracted")
    b.add_argument("--short", action="store_true", help="the CI form (fewer cases)")
    b.add_argument("--build", default="build", help="build folder")
    b.set_defaults(func=cmd_bench)
    fl = sub.add_parser("faults", help="plant every fault and check that the flow catches it")
    fl.add_argument("-o", default="build/faults", help="output folder")
    fl.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    fl.set_defaults(func=cmd_faults)
    s = sub.add_parser("spec", help="the specification table with measured figures")
    s.add_argument("--build", default="build", help="build folder to read results from")
    s.add_argument("--unmet", action="store_true", help="print the ledger of figures not met yet (specs/unmet.yaml)")
    s.set_defaults(func=cmd_spec)
    pl = sub.add_parser("plan", help="the measurement plan: pads, mux codes, injection steps per spec row")
    pl.add_argument("-o", default="build/plan", help="output folder (plan.md)")
    pl.set_defaults(func=cmd_plan)
    ch = sub.add_parser("channel", help="assemble, lay out and sign off one channel from its leaves")
    ch.add_argument("--delay-bits", type=int, default=5, help="delay-code bits (only 5 is built)")
    ch.add_argument("--thr-bits", type=int, default=6, help="threshold-code bits (only 6 is built)")
    ch.add_argument("-o", default="build/ch", help="output folder (default build/ch)")
    ch.add_argument("--leaf-dir", default=None, help="reuse signed-off leaves from this 'tedac leaf' folder "
                    "(default: build them here, benches off)")
    ch.add_argument("--no-pex", action="store_true", help="skip the RC extraction of the whole channel")
    ch.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    ch.set_defaults(func=cmd_channel)
    ti = sub.add_parser("tile", help="assemble, lay out and sign off the four-channel tile core")
    ti.add_argument("-o", default="build/tile", help="output folder (default build/tile)")
    ti.add_argument("--leaf-dir", default=None, help="reuse signed-off leaves (the channel's and bias) from this "
                    "'tedac leaf' folder (default: build them here, benches off)")
    ti.add_argument("--no-pex", action="store_true", help="skip the RC extraction of the whole tile")
    ti.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    ti.set_defaults(func=cmd_tile)
    for name in NOT_YET:
        q = sub.add_parser(name, help=f"{NOT_YET[name]} (not built yet)")
        q.add_argument("rest", nargs=argparse.REMAINDER)
        q.set_defaults(func=cmd_not_yet)
    return p


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        from tedac import pool
        pool.configure(getattr(args, "jobs", None))     # one pool of tool processes for the whole command
        return args.func(args)
    except TedacError as e:
        print(f"tedac: error: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("tedac: interrupted", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
