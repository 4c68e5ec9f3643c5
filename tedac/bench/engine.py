"""`tedac bench NAME`: channel benches over corners x charges x temperatures x supplies
(x Monte Carlo), one ngspice process per case in parallel, measurements in Python.

Bench definitions are data (specs/benches.yaml); the channel netlist is a parameter
(schematic: the leaves' subcircuits; extracted: their RC-extracted netlists).
"""
from __future__ import annotations

import csv
import functools
import itertools
import json
import math
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml

from tedac import ledger
from tedac.bench import measure, ngspice, pwl
from tedac.errors import TedacError
from tedac.tech import sky130 as T

ROOT = Path(__file__).resolve().parents[2]
BENCH_SPEC = ROOT / "specs" / "benches.yaml"


# where `tedac bench` writes NAME/results.json under the build folder, per netlist (tedac spec reads both)
BENCH_DIR = {"schematic": "bench", "extracted": "bench-extracted"}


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
    out = [Case(c, q, t, v, s) for c, q, t, v, s in itertools.product(corners, charges, temps, vdds, seeds)]
    # a form's `extra` conditions ([corner, temp, vdd]) beyond its grid: the short form carries the full
    # form's worst conditions (and the ledger's failing ones) so that CI sees what the sign-off run sees;
    # a command line that names its own corners, temperatures, supplies or Monte Carlo replaces them
    if not (args.corners or args.temps or args.vdd or args.mc):
        for c, t, v in form.get("extra", []):
            out += [Case(str(c), q, float(t), float(v)) for q in charges
                    if Case(str(c), q, float(t), float(v)) not in out]
    return out


def channel_netlist(spec: dict, which: str, build: Path, dest: Path, fault: str | None = None,
                    extra_leaves=()) -> Path:
    """Write the channel netlist the benches include: tedac.compiler.channel.netlist, the very text that
    `tedac channel` writes as the layout's LVS reference (every leaf of the floorplan: csp, biasgen,
    accouple, buffer, delay, shaper, thrdac, comparator, trim_sr, tot_fsm, deadtime, ls_1v8_3v3, and the
    channel top from the same connections), then a bench's own extra leaves (the bias core).
    --netlist schematic: each leaf's schematic subcircuit (the one its sign-off used: leaf.spice() from
    design/NAME.spice), the standard-cell blocks synthesized from rtl/ as their LVS reference is.
    --netlist extracted: the channel is the RC extraction of the laid-out channel that LVS matched, from a
    previous `tedac channel -o <build>/ch` (<build>/ch/channel_pex.spice: flat, R and C on every signal net,
    reduced; flow/channelflow.py), renamed to `channel` with the pins in order; the leaves' subcircuits (the
    benches that instance a leaf alone: threshold, delaycode, the bias leaf) are each leaf's own RC
    extraction, from the leaves that channel was built from (<build>/ch/leaf, else <build>/leaf:
    NAME/NAME_pex.spice), renamed to NAME with the schematic's pin order (ngspice.canonical_dut).  `fault` plants one of tedac/faults.py's netlist faults (e.g. the
    delay-array MSB unit left unconnected)."""
    from tedac import leaves
    from tedac.compiler import channel as CH
    from tedac.faults import FAULTS
    from tedac.flow import digitalflow
    ch = spec["channel"]
    cells = CH.cells() + [x for x in extra_leaves if x not in CH.cells()]
    if fault in FAULTS and FAULTS[fault].cell not in cells:
        raise TedacError(f"fault {fault}: its cell {FAULTS[fault].cell} is not a leaf of the channel netlist")

    def extracted(name: str, pins: list[str]) -> str:
        for d in (build / "ch" / "leaf" / name, build / "leaf" / name):
            pex = d / (f"pex/{name}_pex.spice" if name in CH.DIGITAL else f"{name}_pex.spice")
            if pex.exists():
                break
        else:
            raise TedacError(f"--netlist extracted: no RC extraction of leaf {name} in {build / 'ch' / 'leaf'} or "
                             f"{build / 'leaf'}; run 'tedac channel -o {build / 'ch'}' (or 'tedac leaf --cell "
                             f"{name} -o {build / 'leaf'}') first")
        text = ngspice.canonical_dut(pex, name, pins, dest.with_suffix(f".{name}.spice")).read_text()
        for node, (pin, other) in ch.get("probes", {}).get(name, {}).items():
            text = name_probe(text, name, node, pin, other)
        return text

    refs, pins = {}, {}
    for name in cells:
        if name in CH.DIGITAL:          # the synthesized gate netlist, as the LVS reference takes it
            syn = dest.parent / f"syn_{name}"
            syn.mkdir(exist_ok=True)
            ref = digitalflow.reference(digitalflow.synth(name, syn), name, syn / f"{name}_ref.spice").read_text()
            pins[name] = digitalflow.ref_pins(ref, name)
        else:
            leaf = leaves.get(name)
            if fault in FAULTS and FAULTS[fault].cell == name:    # a leaf fault (e.g. the csp input halved)
                leaf = FAULTS[fault].make()
            ref, pins[name] = leaf.spice(), list(leaf.pins)
        refs[name] = ref if which == "schematic" else extracted(name, pins[name])
    top = None
    if which == "extracted":
        flat = build / "ch" / f"{CH.CELL}_pex.spice"
        if not flat.exists():
            raise TedacError(f"--netlist extracted: {flat} is missing; run 'tedac channel -o {build / 'ch'}' first")
        top = ngspice.canonical_dut(flat, CH.CELL, list(CH.PINS), dest.with_suffix(".flat.spice")).read_text()
    text = CH.netlist({c: refs[c] for c in CH.cells()}, pins, top=top)
    text += "\n".join(refs[c] for c in cells if c not in CH.cells())
    if fault and fault not in FAULTS:
        text = plant_netlist(text, fault)
    dest.write_text(text)
    return dest


def name_probe(text: str, cell: str, node: str, pin: str, other: str) -> str:
    """Give an extracted internal net the schematic name a deck reads (e.g. the comparator's load node xn,
    read as xch.xcmp.xn): the one drain/source net of the FETs gated by `pin` that the FETs gated by
    `other` lack (a differential pair's drain: INP's side, not the shared tail).  Magic names internal nets
    a_X_Y#; RC subnodes (.tN) count as their net."""
    def terms(gate: str) -> list[str]:
        out = []
        for line in text.splitlines():
            f = line.split()
            if len(f) > 5 and f[0][:1].upper() == "X" and "fet" in f[5] and re.sub(r"\.t\d+$", "", f[2]) == gate:
                out += [f[1], f[3]]
        return out
    base = lambda n: re.sub(r"\.t\d+$", "", n)
    mine, theirs = terms(pin), {base(n) for n in terms(other)}
    found = sorted({n for n in mine if base(n) not in theirs})
    if found == [node]:                  # already named (a schematic-like netlist)
        return text
    if len({base(n) for n in found}) != 1 or re.search(rf"(?<=\s){re.escape(node)}(?=\s|$)", text):
        raise TedacError(f"extracted {cell}: cannot name its node {node} (the {pin} pair's drain): found "
                         f"{found or 'none'}")
    return re.sub(rf"(?<=\s){re.escape(found[0])}(?=\s|$)", node, text)


# netlist faults planted into the schematic channel (tedac faults, tests/test_channel.py)
NETLIST_FAULTS = {
    # the delay-array MSB (16 units) left unconnected: its top plate floats instead of sitting on the delay node
    "delay_msb_open": ("XC4 OUT b4 ", "XC4 msb_open_nc b4 "),
}


def plant_netlist(text: str, fault: str) -> str:
    if fault not in NETLIST_FAULTS:
        raise TedacError(f"unknown netlist fault '{fault}' (known: {', '.join(NETLIST_FAULTS)})")
    old, new = NETLIST_FAULTS[fault]
    if text.count(old) != 1:
        raise TedacError(f"fault {fault}: the channel netlist has {text.count(old)} lines '{old.strip()}', expected one")
    return text.replace(old, new)


def read_wave(path: Path) -> list[list[float]]:
    """wrdata columns (t v t v ...): [t, v1, v2, ...], one list per written vector (the shaper output
    first, then the ToT signals a deck writes)."""
    cols: list[list[float]] = []
    for line in path.read_text().splitlines():
        try:
            row = [float(a) for a in line.split()]
        except ValueError:
            continue
        if len(row) < 2:
            continue
        if not cols:
            cols = [[] for _ in range(1 + len(row) // 2)]
        cols[0].append(row[0])
        for k in range(1, len(cols)):
            cols[k].append(row[2 * k - 1] if 2 * k - 1 < len(row) else math.nan)
    return cols


def _si(x) -> float:
    """A SPICE number ('1.5u', '400n', 2e-6) as a float."""
    if isinstance(x, (int, float)):
        return float(x)
    m = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    t = str(x).strip().lower()
    return float(t[:-1]) * m[t[-1]] if t and t[-1] in m else float(t)


def track_starts(points, gap: float = 1e-6) -> list[float]:
    """Start of every track of a PWL input: where |i| first exceeds 5 % of the file's maximum after
    at least `gap` of quiet (the main-pulse rule of pwl.main_pulse_start, applied per track)."""
    imax = max(abs(i) for _, i in points) or 1.0
    lev = 0.05 * imax
    out, last = [], -math.inf
    for k, (t, i) in enumerate(points):
        if abs(i) >= lev:
            if t - last > gap:
                if k:
                    t0, i0 = points[k - 1]
                    t = t0 + (t - t0) * (lev - abs(i0)) / (abs(i) - abs(i0)) if abs(i) != abs(i0) else t
                out.append(t)
            last = points[k][0]
    return out


# below this gain (mV/fC, a fifth of the sensitivity row's lower limit) there is no output pulse to time
NO_PULSE = 1.0


def measure_case(name: str, t: list[float], v: list[float], starts: list[float], q_fc: float, pol: int,
                 tot: list[float] | None = None, level: float = 0.9) -> dict:
    """The figures of one case; every bench gets all of them, its rows pick what they need.
    Per track (window from its start to the next track's start): peak, BLR (timed from the track's
    start, the injection's, with the amplitude at that track's peak), ToT pulses.  The
    amplitude figures come from the first (main) track; BLR and secondaries are the worst track."""
    if len(t) < 10:
        return {}
    vv = [pol * x for x in v]
    t0 = starts[0]
    base = measure.baseline(t, vv, t0)
    ends = starts[1:] + [t[-1]]
    blrs, secs, tots, npul = [], [], [], []
    first = None
    for ta, tb in zip(starts, ends):
        idx = [k for k in range(len(t)) if ta - 2e-9 <= t[k] <= tb]
        if len(idx) < 5:
            continue
        tw = [t[k] for k in idx]
        vw = [vv[k] for k in idx]
        t_pk, v_pk = measure.peak(tw, vw, +1, t_from=ta)
        if first is None:
            first = (t_pk, v_pk)
        blrs.append(measure.blr(tw, vw, base, ta, t_pk) * 1e9)     # from the hit (track start), row blr
        if tot:
            xw = [tot[k] for k in idx]
            ev = [(kind, x) for kind, x in measure._edges(tw, xw, level)]
            rises = [x for kind, x in ev if kind > 0 and x <= ta + 250e-9]
            secs.append(max(0, len(rises) - 1))
            npul.append(sum(1 for kind, _ in ev if kind > 0))
            if ev and ev[0][0] > 0:
                falls = [x for kind, x in ev if kind < 0]
                tots.append((falls[0] - ev[0][1]) * 1e9 if falls else math.nan)
            else:
                tots.append(0.0)
    if first is None:            # no record inside any track window (a run that never got there)
        return {}
    t_pk, v_pk = first
    amp = v_pk - base
    out = {
        "baseline": base,
        "amplitude": amp,
        "peaking": (t_pk - t0) * 1e9,                         # ns
        "sensitivity": amp * 1e3 / q_fc,                      # mV/fC
        "blr": max(blrs) if blrs and not any(math.isnan(b) for b in blrs) else math.nan,   # ns
    }
    if not amp * 1e3 / q_fc >= NO_PULSE:      # no output pulse (dead channel): no timing figure can pass
        out["peaking"] = out["blr"] = math.nan
    if tot:
        out["secondaries"] = max(secs) if secs else math.nan
        out["tot"] = tots[0] if tots else math.nan            # ns, main pulse
        out["tot_pulses"] = measure.count_pulses(t, tot, level)
        out["track_pulses_min"] = min(npul) if npul else math.nan   # pulses in a whole track window
        out["track_pulses_max"] = max(npul) if npul else math.nan
    return out


# Operating-point guard for the channel decks (as the csp leaf's benches do): the DC loop through the csp's
# high-impedance Rf chain has spurious solutions (v(IN) = 3.8 V at tt 85 C 1.98 V; IN at 0 V with the whole
# channel dead at ff 27 C 1.8 V; a live csp with a false 20 mV shaper baseline at tt/-40 C/1.98 V).  The
# guard judges the first point of a transient, not a separate `op`: ngspice carries state from one analysis
# into the next, and a tran that followed a good `op` was seen to start from the dead solution.  Each try is
# a fresh circuit (reset) with one DC algorithm; print TEDAC opok 1/0.  A case that never gets a true point
# reports no figure (nan: fails), never a number.
# DC algorithms tried in order, each from a fresh circuit (reset): which one lands on the true point
# depends on corner, supply and temperature (seen: default fails at ff/27/1.8; gmin stepping at 1e-11 or a
# 1e13 shunt succeed at ss/-40/1.8 where source stepping gives the false point above)
# The first try: direct Newton from the deck's .nodeset (the configuration word in the shadow latches, the csp
# loop near its live point) and, where Newton does not converge in itl1 iterations, ngspice's transient OP
# (optran: a pseudo-transient from Newton's last iterate), with no gmin or source stepping.  It is the one
# algorithm that honours the .nodeset: gmin stepping starts from 0 V everywhere (the latches fell to 0,
# ch_en low), and an .ic on the latches instead sent gmin stepping to a dead csp (IN at 0 V, 141 mA from
# VDD) four tries running at tt/27 C/1.8 V (262 s for one tot case).  The pseudo-transient runs 200 us in
# 2 us steps: ngspice's default 10 us left the AC-coupled node (2.5 MOhm x 5.4 pF, 13.5 us) at 54 mV and
# 15 mV of shaper baseline at ss/27 C/1.8 V, and 0.2 mV of baseline at tt; after 200 us it is at 45 nV and
# the baseline at 0 (tot deck, ss, tt and ff at 27 C/1.8 V: 17-36 s with the load, the word held).  The later
# tries are the older list; every try starts from a fresh circuit (setseed + reset: 1.2-1.6 s here).
FIRST_TRY = "noopiter=0 gminsteps=0 srcsteps=0"
OPTRAN = "optran 1 0 0 2u 200u 0"
# the first try's control lines, after its fresh circuit (opguard) or after any later reset (@FIRSTTRY@)
FIRST_TRY_SETUP = (f"option {FIRST_TRY}", OPTRAN)
# The .noise's own DC point runs ngspice's default pseudo-transient (100 ns steps, 10 us): in a .noise, the
# 2 us / 200 us one took 713 s at tt/27 C/1.8 V (the default: 36 s), and the .noise starts from the
# transient's own solution (NEXT_STAGE), so that 10 us have nothing left to settle.
OPTRAN_NOISE = "optran 1 0 0 100n 10u 0"
# the stepping options every later try starts from (ngspice's defaults, with the decks' noopiter), so that the
# first try's settings do not carry into them (its pseudo-transient length does: the last resort of each)
STEPPING = "noopiter gminsteps=10 srcsteps=10"
OP_TRIES = [FIRST_TRY, "", "gmin=1e-11", "rshunt=1e13", "gminsteps=0 gmin=1e-11", "gminsteps=0 gmin=1e-10",
            "gminsteps=0", "gminsteps=0 rshunt=1e13"]
# .noise solves a DCOP, which lands elsewhere than the transient's DC with the same options: more tries
# (tt/-40 C/1.98 V: only the direct-Newton and the last two of these reach the true point).  A point any try
# finds is accepted only when it is the transient's (dcguard's check), so the order changes the time
# spent, never the point.  Every try runs on the sparse solver: ngspice's .noise does not run with KLU.
DC_TRIES = OP_TRIES + ["gmin=1e-12 gminsteps=0", "rshunt=1e12"]
OP_PROBE = "tran 0.1n 1n 0 0.5n"      # a 1 ns transient: its first point is the DC point the deck's tran gets
# A fresh circuit that is the case's own Monte Carlo sample: in ngspice 45 `reset` re-draws the kit's
# mismatch (and, at corner mc, process) parameters from the random generator's current state, so a bare
# `reset` per try gave the probe, the guarded analysis and the .noise each a different sample; `setseed N`
# right before every `reset` makes each fresh circuit the same sample (seen: an nfet's current 2.78883E-06
# after `setseed 5; reset` every time, 2.79521E-06 after a bare `reset`, 2.73467E-06 after `setseed 6; reset`).
# @SEED@ is the case's seed (>= 1), filled by ngspice.fill after the guards are put into the deck.
FRESH_SAMPLE = ("setseed @SEED@", "reset")


def opguard(ch: dict, vdd: float, analysis: str = OP_PROBE, live: bool = True) -> str:
    """The OP guard around one analysis line for one supply: the csp input/output test above (the channel
    configured and enabled at DC: `live`, the preset decks) or, for a deck that starts from the reset state
    or with ch_en low (shift, reset), a VDD current below the channel's `standby_ivdd_max` (seen: the csp
    bleed node at 173 V inside, 13 mA from VDD, at tt/27 C/1.98 V and sf/27 C/1.98 V, with every
    channel-level node in the rails); every node named in the channel's `op_nodes` inside the rails (a
    high-impedance node such as the threshold DAC output once converged to 74 V at ff/-40 C/1.98 V while
    the csp looked fine, and the power bench read -17 mW); and every `op_equal` pair equal.  Each DC
    algorithm after the first is probed with a 1 ns transient; the deck's own analysis then runs once, from
    a fresh circuit with the algorithm that passed, and is checked again.  The first (FIRST_TRY) runs the
    analysis at once and checks its first point."""
    if live:
        check = ["let vi = v(IN)[0]", "let vo = v(xch.cspo)[0]",
                 f"let opok = (vi gt 0.15) and (vi lt {vdd:g} - 0.3) and (vo gt vi - 0.05) and (vo lt vi + 0.6)"]
    else:            # ch_en low: a true standby point draws leakage (and the bench's references) only
        check = [f"let opok = abs(i(vvdd)[0]) lt {ch['standby_ivdd_max']:g}"]
    check += [f"let opok = opok and (v({n})[0] gt -0.1) and (v({n})[0] lt {vdd:g} + 0.1)"
              for n in ch.get("op_nodes", ())]
    # nodes a DC point must hold equal (a resistor between them and only gates/capacitors beyond): a
    # difference means current that has nowhere to go, i.e. a false DC point that the transient then
    # drains for microseconds (seen: the delay input and output 3.3 mV apart, the AC-coupled node at
    # 72 mV above its ground resistor, 20 mV of shaper baseline, at tt/-40 C/1.98 V)
    check += [f"let opok = opok and (abs(v({a})[0] - v({b})[0]) lt {tol:g})" for a, b, tol in ch.get("op_equal", ())]
    # a transient that stops before its end (time step collapsed) leaves a short record whose figures could
    # still look like numbers: the deck says where it ended (TEDAC tran_done / tran_end, judged by run())
    words = analysis.split()
    done = (["let tend = time[length(time) - 1]", f"let trdone = tend ge 0.999 * {words[2]}"]
            if words and words[0] == "tran" and len(words) > 2 else [])
    out = ["let opok = 0", "let ntry = 0", *(["let trdone = 0", "let tend = 0"] if done else [])]
    for k, opt in enumerate(OP_TRIES):
        if k == 0:     # the deck's own analysis at once, checked after it
            setup = [*FRESH_SAMPLE, *FIRST_TRY_SETUP]
            out += ["if opok eq 0", *[f"  {s}" for s in setup], "  let ntry = 1", f"  {analysis.strip()}",
                    *[f"  {s}" for s in done], *[f"  {s}" for s in check], "end"]
            continue
        setup = [*FRESH_SAMPLE, f"option {STEPPING}", *([f"option {opt}"] if opt else [])]
        out += ["if opok eq 0", *[f"  {s}" for s in setup], f"  let ntry = {k + 1}", f"  {OP_PROBE}",
                *[f"  {s}" for s in check], "  if opok eq 1", *[f"    {s}" for s in setup],
                f"    {analysis.strip()}", *[f"    {s}" for s in done], *[f"    {s}" for s in check], "  end", "end"]
    out += ['echo "TEDAC opok $&opok"', 'echo "TEDAC optries $&ntry"']
    if done:
        out += ['echo "TEDAC tran_done $&trdone"', 'echo "TEDAC tran_end $&tend"']
    return "\n".join(out) + "\n"


def stopped_early(got: dict) -> str | None:
    """One line when the guarded transient of a run ended before its stop time (TEDAC tran_done 0 after a
    true operating point), else None."""
    if got.get("opok", 1) == 1 and got.get("tran_done", 1) != 1:
        return f"the transient stopped at {got.get('tran_end', math.nan):.4g} s, before its end (time step collapsed)"
    return None


def dcguard(analysis: str) -> str:
    """For an analysis that solves its own DC and leaves no node voltages (.noise): run it from a fresh
    circuit with each DC algorithm in turn until the point it used (solved again right after, from its
    state) is the guarded transient's first point (saved by the deck as s_in0, s_vo0, s_a0, s_b0).  Seen:
    .noise after a guarded transient gmin-stepped to a false point (csp output stage at -27 V, 160 mA) at
    tt/-40 C/1.98 V and read 365 e- instead of ~900.  Prints TEDAC noise_dc_ok; the saved result is s_vn."""
    check = ["let dcok = (abs(v(IN) - $s_in0) lt 2e-3) and (abs(v(xch.cspo) - $s_vo0) lt 2e-3)",
             "let dcok = dcok and (abs(v(xch.a) - $s_a0) lt 2e-3) and (abs(v(SHP) - v(SHN) - $s_b0) lt 2e-3)",
             # the supply current sees a false point anywhere inside
             "let dcok = dcok and (abs(i(vvdd) - $s_i0) lt 0.01 * abs($s_i0) + 1e-6)"]
    # per try: the analysis from a fresh circuit with the try's DC algorithm, then the same DC solved again
    # by `op` from a fresh circuit with the same algorithm (the same computation: the point the analysis
    # used) and checked.  Before issue 15 the analysis ran after a checked `op`, with direct Newton from its
    # solution, and the point was solved again after it; with the configuration word held by .nodeset the
    # .noise's own DC then left that solution at ss/27 C/1.8 V (24.6 uV of output noise, 25.6 e-) while both
    # `op`s passed the check.  (fs/85 C/1.98 V read 408 e- when .noise solved its DC on its own, unchecked.)
    setup = [*FRESH_SAMPLE, "option sparse", OPTRAN_NOISE]
    out = ["let dcok = 0"]
    for k, opt in enumerate(DC_TRIES):
        this = [*setup, *([f"option {STEPPING}"] if k else []), *([f"option {opt}"] if opt else [])]
        out += ["if dcok eq 0", *[f"  {s}" for s in this], f"  {analysis.strip()}", "  let vn = onoise_total",
                '  set s_vn = "$&vn"', *[f"  {s}" for s in this], "  op", *[f"  {c}" for c in check], "end"]
    out += ['echo "TEDAC noise_dc_ok $&dcok"']
    return "\n".join(out) + "\n"


# A deck's second stage (after a line `@STAGE@` in its template): a second circuit, the same netlist and
# sources (the deck's text before .control) plus every node of the first stage's solution as .nodeset, with
# its own .control.  The first stage reaches it by `@NEXTSTAGE@` (NEXT_STAGE): ngspice writes its present
# node voltages (wrnodev: .ic lines, made .nodeset lines by sed, which every Debian system has) and sources
# stage.spice, whose .control runs there and then; `set` variables carry over.  Why: the channel's .noise
# must solve its own DC point on the sparse solver (ngspice's .noise does not run with KLU), where Newton
# from the configuration word alone does not converge and the pseudo-transient that follows took 12 min
# (tt/27 C/1.8 V); from the transient's solution it is the same point in 36 s, .noise included.
STAGE_FILE = "stage.spice"
STAGE_NODES = "stage_nodes.txt"
NEXT_STAGE = (f"wrnodev {STAGE_NODES}", f"shell sed -i s/^.ic/.nodeset/ {STAGE_NODES}", f"source {STAGE_FILE}")


def split_stages(deck: str) -> tuple[str, dict[str, str]]:
    """(first-stage deck, {file name: text}) of a deck template: no second stage gives ({}); `@NEXTSTAGE@` in
    the first stage becomes NEXT_STAGE."""
    if "\n@STAGE@\n" not in deck:
        return deck, {}
    first, second = deck.split("\n@STAGE@\n", 1)
    head = first[:first.index("\n.control")]
    first = first.replace("@NEXTSTAGE@\n", "\n".join(NEXT_STAGE) + "\n")
    return first, {STAGE_FILE: f"{head}\n.include {STAGE_NODES}\n{second}"}


def guarded(template: str, ch: dict, vdd: float) -> str:
    """Put the guards around the analyses of a deck template: `@OPGUARD@<tran>` lines (opguard),
    `@STBYGUARD@<analysis>` lines (opguard for a deck that starts with EN low), `@DCGUARD@<noise>`
    lines (dcguard) and `@FIRSTTRY@` (the first try's DC algorithm, set again after a reset: a reset
    restores the deck's .options)."""
    template = template.replace("@FIRSTTRY@\n", "".join(f"{line}\n" for line in FIRST_TRY_SETUP))
    template = re.sub(r"@DCGUARD@([^\n]*)\n", lambda m: dcguard(m.group(1)), template)
    template = re.sub(r"@STBYGUARD@([^\n]*)\n", lambda m: opguard(ch, vdd, m.group(1), live=False), template)
    return re.sub(r"@OPGUARD@([^\n]*)\n", lambda m: opguard(ch, vdd, m.group(1)), template)


def instance() -> str:
    """The channel in a deck: Xch on nets named as its pins (compiler/channel.PINS)."""
    from tedac.compiler import channel as CH
    return f"Xch {' '.join(CH.PINS)} {CH.CELL}"


def support_text(ch: dict, bdef: dict, vddio: float, flat: bool = False) -> str:
    """A deck's @SUPPORT@: the pad supply's parameter, the channel's reference currents (IBIAS, IBSP) and the
    bench-only sources and loads around it.  The references are the channel's `refs` (ideal 10 uA sources)
    unless the bench gives its own (enc_bias: the bias leaf, which its `leaves` add to the netlist)."""
    return (f".param pvddio={vddio:g}\n" + bdef.get("refs", ch["refs"]) + ch["support"]
            + ("" if flat else ch.get("support_hier", "")))


def case_at(bdef: dict, c: Case) -> str:
    """A result's `at` text: the case, then the bench's `label` when it has one (enc_bias: its ENC is judged
    on row enc beside the enc bench's at the same conditions; the label keeps the ledger's condition)."""
    return f"{c.at}, {bdef['label']}" if bdef.get("label") else c.at


def _codes(ch: dict, bdef: dict, vdd: float) -> str:
    """Bench-only DC sources for a block bench's code pins (delay, threshold, trim): the threshold and
    delay-code benches instance the comparator / thrdac / delay subcircuits of the channel netlist alone
    (hundreds of DC points or 32 transients per case), not the channel."""
    lines = []
    for key, (prefix, bits) in CODE_FIELDS.items():
        val = _code_value(ch, bdef, key, bits)
        for b in range(bits):
            lines.append(f"V{prefix}{b} {prefix}{b} VSS {vdd if (val >> b) & 1 else 0}")
    return "\n".join(lines)


# the configuration word's code fields (rtl/trim_sr.v): name -> (the channel's pin prefix, bits), in word
# order from cfg_0; ch_en is cfg_16, tp_en cfg_17
CODE_FIELDS = {"delay": ("D", 5), "thr": ("T", 6), "trim": ("R", 5)}
WORD_BITS = 18


def _code_value(ch: dict, bdef: dict, key: str, bits: int) -> int:
    codes = {**ch.get("codes", {}), **bdef.get("codes", {})}
    return int(codes.get(key, 0)) % (1 << bits)          # trim: two's complement


def config_word(ch: dict, bdef: dict, ch_en: int = 1, tp_en: int = 0) -> list[int]:
    """cfg_0 .. cfg_17 of rtl/trim_sr.v for the bench's codes."""
    word = []
    for key, (_, bits) in CODE_FIELDS.items():
        val = _code_value(ch, bdef, key, bits)
        word += [(val >> b) & 1 for b in range(bits)]
    return word + [ch_en, tp_en]


@dataclass(frozen=True)
class ConfigTiming:
    """When the shift sequence happens (s): RST_N rises at `reset`, SLD is high from `t_en` (ch_en rises:
    the channel enables) to `t_loaded`."""
    reset: float
    t_en: float
    t_loaded: float


def config_timing(ch: dict, bdef: dict) -> ConfigTiming:
    cfg = {**ch["shift"], **bdef.get("shift", {})}
    reset, per = _si(cfg["reset"]), _si(cfg["sclk"])
    t_en = reset + (WORD_BITS + 0.5) * per
    return ConfigTiming(reset, t_en, t_en + per)


def config_sources(ch: dict, bdef: dict, vdd: float) -> str:
    """RST_N, SCLK, SDI and SLD of the channel as a tester drives them (ideal sources: the bench side).
    RST_N is low from t = 0 (the transient's DC point is the reset state: every register bit 0, ch_en 0,
    the channel disabled); SDI changes on the falling SCLK edge, the bits go MSB first (cfg_17 first: it
    ends in sr[17]); SLD is high for one SCLK period after the 18th rising edge.  A DC analysis (op,
    .noise) sees each source's DC value: RST_N low (reset) unless a deck alters it."""
    cfg = {**ch["shift"], **bdef.get("shift", {})}
    per, edge = _si(cfg["sclk"]), _si(cfg["edge"])
    tm = config_timing(ch, bdef)
    bits = config_word(ch, bdef)[::-1]             # MSB first

    def pwl(points: list[tuple[float, float]]) -> str:
        return "PWL(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in points) + ")"
    rst = [(0, 0), (tm.reset, 0), (tm.reset + edge, vdd)]
    clk, sdi = [(0, 0)], [(0, 0)]
    level = 0
    for k, bit in enumerate(bits):
        t = tm.reset + k * per                      # SDI set half a period before the rising SCLK edge
        if bit != level:
            sdi += [(t, level * vdd), (t + edge, bit * vdd)]
            level = bit
        clk += [(t + per / 2, 0), (t + per / 2 + edge, vdd), (t + per, vdd), (t + per + edge, 0)]
    sld = [(0, 0), (tm.t_en, 0), (tm.t_en + edge, vdd), (tm.t_loaded, vdd), (tm.t_loaded + edge, 0)]
    return "\n".join([f"Vrst RST_N VSS DC 0 {pwl(rst)}", f"Vsclk SCLK VSS DC 0 {pwl(clk)}",
                      f"Vsdi SDI VSS DC 0 {pwl(sdi)}", f"Vsld SLD VSS DC 0 {pwl(sld)}"])


def shadow_latches(netlist_text: str) -> dict[int, tuple[str, str]]:
    """cfg bit -> (instance name inside trim_sr, kit cell) of the shadow latch that holds it, read from the
    channel netlist's trim_sr subcircuit (schematic or extracted: the latch's last pin is cfg_k)."""
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(r"^\.subckt\s+trim_sr\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise TedacError("the channel netlist has no trim_sr subcircuit")
    out = {}
    for line in m.group(0).splitlines():
        f = line.split()
        if len(f) > 2 and f[-1] in T.LATCH_STATE and re.fullmatch(r"cfg_\d+", f[-2]):
            out[int(f[-2][4:])] = (f[0], f[-1])
    if sorted(out) != list(range(WORD_BITS)):
        raise TedacError(f"trim_sr: shadow latches found for cfg bits {sorted(out)}, expected 0..{WORD_BITS - 1}")
    return out


@functools.lru_cache(maxsize=2)
def flat_channel(netlist_text: str):
    """The `channel` subcircuit parsed (verify/rcreduce.RcNetlist) when it is flat (devices, R and C: the RC
    extraction), else None (it instances trim_sr: the hierarchical netlist).  Cached: every case of a bench
    asks it of the same text (the flat channel is 27,000 lines)."""
    from tedac.compiler import channel as CH
    from tedac.verify import rcreduce as RC
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"^\.subckt\s+{CH.CELL}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m or re.search(r"^X\S+\s.*\strim_sr\s*$", m.group(0), re.M | re.I):
        return None
    return RC.parse(m.group(0))


def flat_latches(netlist_text: str) -> dict[int, tuple[str, str, str]] | None:
    """cfg bit -> (Q, storage node, its complement) of the shadow latch that holds it, in a flat `channel`
    subcircuit (the RC extraction: the kit cells are flattened and their inner nodes have Magic's names), found
    by the kit latch's topology (sky130_fd_sc_hd dlrtp: Q is an inverter of the complement node, which is a
    NAND of the storage node and RESET_B).  None when the channel instances trim_sr (a hierarchical netlist:
    shadow_latches applies)."""
    from tedac.compiler import channel as CH
    from tedac.verify import rcreduce as RC
    flat = flat_channel(netlist_text)
    if flat is None:
        return None
    fets = [[RC.net_of(x) for x in terms[:3]] for _, terms, rest in flat.devices if "fet" in rest.split()[0]]
    sr = CH.connections()["Xsr"]
    rails = {"VDD", "VSS", sr["rst_n"]}

    def one(q_out: str) -> tuple[str, str]:
        qn = {g for d, g, s in fets if q_out in (d, s)} - rails
        q = {g for d, g, s in fets if qn and next(iter(qn)) in (d, s)} - rails - qn
        if len(qn) != 1 or len(q) != 1:
            raise TedacError(f"extracted channel: cannot find the shadow latch behind {q_out} (found {qn}, {q})")
        return q.pop(), qn.pop()
    return {k: (sr[f"cfg_{k}"], *one(sr[f"cfg_{k}"])) for k in range(WORD_BITS)}


def held_state(netlist_text: str, word: list[int], vdd: float) -> list[str]:
    """.nodeset terms that guess each shadow latch at its bit: the kit's latch node names in the hierarchical
    netlist (tech LATCH_STATE); in the flat RC netlist every node of the latch's three nets (Q, storage,
    complement: a net is its RC subnodes there, NET.tK / NET.nK)."""
    latches = flat_latches(netlist_text)
    if latches is None:
        held = []
        for k, (inst, cell) in sorted(shadow_latches(netlist_text).items()):
            q, qn = T.LATCH_STATE[cell]
            held += [f"v(xch.xsr.{inst}.{q})={word[k] * vdd:g}", f"v(xch.xsr.{inst}.{qn})={(1 - word[k]) * vdd:g}"]
        return held
    from tedac.verify import rcreduce as RC
    flat = flat_channel(netlist_text)
    nodes: dict[str, set[str]] = {}
    for x in flat.nodes:
        nodes.setdefault(RC.net_of(x), set()).add(x)
    pins = set(flat.ports)      # a pin (TP_EN) is the deck's own net of that name (instance(): Xch on PINS)
    held = []
    for k, (q_out, q, qn) in sorted(latches.items()):
        for net, b in ((q_out, word[k]), (q, word[k]), (qn, 1 - word[k])):
            held += [f"v({x})={b * vdd:g}" if x in pins else f"v(xch.{x})={b * vdd:g}" for x in sorted(nodes[net])]
    return held


def config_text(mode: str, ch: dict, bdef: dict, vdd: float, netlist_text: str) -> str:
    """The bench side of the configuration interface (RST_N, SCLK, SDI, SLD), by the bench's `config` mode:
    shift  -- the chip's sequence at transistor level (config_sources): reset, 18 bits, load; the enable
              benches, whose figure starts at the load.
    reset  -- RST_N held low: every register bit 0, ch_en 0 (the standby bench's DC point).
    preset -- the state long after the word was loaded: RST_N high, SCLK/SDI/SLD low, each shadow latch's
              storage nodes guessed at the word's bit for the DC point by .nodeset (the kit's latch node
              names: tech LATCH_STATE), which the first DC algorithm (FIRST_TRY) keeps; no .ic: with the
              latches clamped, gmin stepping reached a dead csp at tt/27 C/1.8 V.  A documented bench-side
              stimulus of the hit benches: shifting the word in at transistor level costs 90-110 s of
              ngspice per case at tt before the first hit, and the enable settling 2.5 us more (355 s per
              1 us peaking case instead of 50 s; docs/spec-analysis.md 13f).  The deck checks the word
              in the channel's cfg nets (cfg_check), so a try that lost the word gives no figure."""
    if mode == "shift":
        return config_sources(ch, bdef, vdd)
    if mode not in ("reset", "preset"):
        raise TedacError(f"specs/benches.yaml: config mode '{mode}' (known: shift, reset, preset)")
    rst = 0 if mode == "reset" else vdd
    lines = [f"Vrst RST_N VSS {rst:g}", "Vsclk SCLK VSS 0", "Vsdi SDI VSS 0", "Vsld SLD VSS 0"]
    if mode == "preset":
        held = held_state(netlist_text, config_word(ch, bdef), vdd)
        # and the csp's high-impedance input loop near its live point (EN high), as the guards expect
        lines += [".nodeset " + "\n+ ".join(" ".join(held[i:i + 8]) for i in range(0, len(held), 8)),
                  f".nodeset v(IN)={0.47 * vdd:g} v(xch.cspo)={0.47 * vdd:g}"]
    return "\n".join(lines)


def cfg_check(ch: dict, bdef: dict, vdd: float, mode: str) -> str:
    """.control lines printing TEDAC cfg_ok: 1 when every cfg net of the channel holds the bench's word
    (within 10 % of VDD) at the record's first point (preset) or last (shift: after the load); reset and
    standby decks hold all zeros."""
    from tedac.compiler import channel as CH
    sr = CH.connections()["Xsr"]
    word = config_word(ch, bdef) if mode != "reset" else [0] * WORD_BITS
    at = "[length(time) - 1]" if mode == "shift" else "[0]"
    out = ["let cfgok = 1"]
    for k, b in enumerate(word):
        # a cfg net that is a channel pin (tp_en drives TP_EN) is the deck's own net: xch.TP_EN is no vector,
        # and ngspice skipped that line with an error, leaving the bit unchecked
        net = sr[f"cfg_{k}"] if sr[f"cfg_{k}"] in CH.PINS else f"xch.{sr[f'cfg_{k}']}"
        out.append(f"let cfgok = cfgok and (abs(v({net}){at} - {b * vdd:g}) lt {0.1 * vdd:g})")
    return "\n".join(out + ['echo "TEDAC cfg_ok $&cfgok"'])


def _ls_figures(t: list[float], core: list[float], pad: list[float], vdd: float, vddio: float) -> dict:
    """The level shifter in the channel: from the FSM output cell's edge (50 % of VDD) to the pad-side
    output's (50 % of VDDIO), each edge of the record; delay = the worst edge, duty distortion = the worst
    |tpLH - tpHL| of one pulse."""
    if len(t) < 10 or not core or not pad:
        return {}
    a = measure._edges(t, core, vdd / 2)
    y = measure._edges(t, pad, vddio / 2)
    d = {1: [], -1: []}
    pulses = []
    for kind, ta in a:
        ty = next((x for k, x in y if k == kind and x >= ta), None)
        if ty is None:
            continue
        d[kind].append(ty - ta)
        if kind < 0 and d[1]:
            pulses.append(abs(d[1][-1] - d[-1][-1]))
    if not d[1] or not d[-1]:
        return {"ls_tpd": math.nan, "ls_dcd": math.nan}
    return {"ls_tpd": max(d[1] + d[-1]) * 1e9, "ls_tpd_rise": max(d[1]) * 1e9, "ls_tpd_fall": max(d[-1]) * 1e9,
            "ls_dcd": max(pulses) * 1e9 if pulses else math.nan}


def run(name: str, args, fault: str | None = None) -> int:
    from rich.console import Console
    from rich.progress import BarColumn, MofNCompleteColumn, Progress, TextColumn, TimeElapsedColumn

    spec = load_spec()
    benches = spec["benches"]
    if name not in benches:
        raise TedacError(f"unknown bench '{name}' (known: {', '.join(benches)})")
    bdef = benches[name]
    if args.netlist not in ("schematic", "extracted"):
        raise TedacError(f"--netlist {args.netlist!r}: choose schematic or extracted")
    T.spice_lib()
    T.need_tools("ngspice")
    own = ROOT / bdef["input"]
    user = Path(args.input) if args.input else None
    # A bench whose row is defined on its own input (blr: delta injections) judges that input always;
    # a user --input then runs beside it at the same cases as information only (sMDT trains: the ion
    # tail is signal, not baseline; specs/channel.yaml row blr).
    info_src = None
    if bdef.get("judge_own_input") and user is not None and user.resolve() != own.resolve():
        src, info_src = own, user
    else:
        src = user or own
    points = pwl.read(src)
    info_points = pwl.read(info_src) if info_src else None
    todo = cases(bdef, args)
    form = bdef["short"] if args.short else bdef["full"]
    build = Path(args.build).resolve()      # decks run in per-case folders: absolute paths only
    # extracted runs keep their own folder: one never overwrites (or passes for) the schematic run
    out = build / BENCH_DIR[args.netlist] / (name if not fault else f"{name}.{fault}")
    out.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=out.parent))
    try:
        netlist = channel_netlist(spec, args.netlist, build, work / "channel.spice", fault, bdef.get("leaves", ()))
        template = (ngspice.BENCHES / bdef["deck"]).read_text()
        ch = spec["channel"]
        extra = {}
        sets = [("", points)] + ([("info_", info_points)] if info_points else [])
        decks, meta = [], []
        tm = config_timing(ch, bdef)
        vddio = float(bdef.get("params", {}).get("vddio", ch["vddio"]))
        # the bench's clock: a hit bench starts configured (preset: its times are the input's own), an enable
        # bench's times count from the load (shift: ch_en rises with SLD at tm.t_en; recorded from 0)
        mode = bdef.get("config", "preset")
        start = tm.t_en if mode == "shift" else 0.0
        net_text = netlist.read_text()
        flat = flat_channel(net_text) is not None       # the RC-extracted channel: no leaf-internal names
        peak_after = 2 * _row_max("peaking") * 1e-9     # the ENC gain's peak window after the hit (s)
        for prefix, pts in sets:
            pts = [(ta + start, i) for ta, i in pts]
            starts = track_starts(pts)
            tstop = _si(form.get("tstop", bdef["tstop"]))
            if starts and len(starts) > 1:     # a train: run to the last track plus the single-track window
                tstop = max(tstop, starts[-1] - start + _si(bdef.get("track_window", 2e-6)))
            for c in todo:
                scaled = pwl.scale_to_charge(pts, c.charge)
                d = work / (prefix + c.tag)
                params = {"pdklib": T.spice_lib(), "corner": c.corner, "corner_extra": T.corner_extra(c.corner),
                          "netlist": netlist, "temp": c.temp,
                          "vdd": c.vdd, "vddio": vddio, "support": support_text(ch, bdef, vddio, flat),
                          "cdet": ch["cdet"], "pwl": pwl.to_spice_pwl(scaled), "instance": instance(), "seed": c.seed,
                          "tstop": f"{start + tstop:.6g}", "ten": f"{tm.t_en:.6g}",
                          "ten_edge": f"{tm.t_en + 1e-9:.6g}",
                          "wave": "wave.txt", "output": ch["output"], "tot": ch["tot"], "tot_core": ch["tot_core"],
                          "tot_cmp": ch["tot_cmp"], "config": config_text(mode, ch, bdef, c.vdd, net_text),
                          "cfgcheck": cfg_check(ch, bdef, c.vdd, mode),
                          "codes": _codes(ch, bdef, c.vdd), "charge": c.charge * 1e-15,
                          "peak_to": f"{(starts[0] if starts else 0.0) + peak_after:.6g}",
                          "nmc": form.get("nmc", 1) if c.corner == "mc" else 1}
                params.update(bdef.get("params", {}))
                first, files = split_stages(guarded(template, ch, c.vdd))
                decks.append((ngspice.fill(first, params), d,
                              {k: ngspice.fill(v, params) for k, v in files.items()}))
                meta.append((prefix, c, starts))
        with Progress(TextColumn(f"bench {name}"), BarColumn(), MofNCompleteColumn(), TimeElapsedColumn(),
                      console=Console(stderr=True)) as prog:
            task = prog.add_task("", total=len(decks))
            printed = ngspice.run_many(decks, args.jobs, lambda: prog.advance(task))
        results, info, failed = [], [], set()       # failed: case folders kept for their logs
        pol = ch.get("polarity", 1)
        for (prefix, c, starts), (_, d, _), got in zip(meta, decks, printed):
            cols = read_wave(d / "wave.txt") if (d / "wave.txt").exists() else []
            t, v = (cols[0], cols[1]) if len(cols) > 1 else ([], [])
            pad = cols[2] if len(cols) > 2 else []        # ToT at the pad (VDDIO)
            m = measure_case(name, t, v, starts, c.charge, pol, pad, vddio / 2) if starts else {}
            if len(cols) > 3:          # the FSM output cell: the level shifter's delay and duty distortion
                m.update(_ls_figures(t, cols[3], pad, c.vdd, vddio))
            if len(cols) > 4 and starts:     # the comparator's own ToT beside the FSM's (information)
                mc = measure_case(name, t, v, starts, c.charge, pol, cols[4], c.vdd / 2)
                for k in ("secondaries", "tot_pulses", "track_pulses_min", "track_pulses_max"):
                    m[f"cmp_{k}"] = mc.get(k, math.nan)
            m["t_en"] = tm.t_en
            early = stopped_early(got)
            if got.get("opok", 1) == 1 and got.get("cfg_ok", 1) != 1 and not got.get("_error"):
                early = "the configuration word is not in the channel's cfg nets (trim_sr did not load it)"
            err = got.get("_error") or (f"ngspice in {d}: {early}" if early else None)
            if err:
                failed.add(d.name)
            m.update(got)
            if m.get("opok", 1) != 1:   # non-physical operating point: no figure counts
                m.update({k: math.nan for k in list(m) if k != "opok"})
                m.update({fig: math.nan for fig in bdef["rows"]})
            if err:                     # ngspice failed (one line, in the table's notes): no figure counts
                m.update({k: math.nan for k in list(m)})
                m.update({fig: math.nan for fig in bdef["rows"]})
                m["_error"] = err.replace(str(work), str(out))   # the case folder is kept there
            (info if prefix else results).append((c, m, (t, v)))
        POST.get(bdef.get("post"), lambda r: None)(results)
        if info:
            POST.get(bdef.get("post"), lambda r: None)(info)
        rows = _judge(bdef, results, args.netlist)
        _write(work, name, bdef, results, rows, args.netlist, src,
               info={"input": str(info_src), "note": INFO_NOTE, "rows": _judge(bdef, info, args.netlist)}
               if info else None)
        if out.exists():
            shutil.rmtree(out)
        for d in work.iterdir():          # keep the small outputs and failed cases, not the per-case folders
            if d.is_dir() and not getattr(args, "keep", False) and d.name not in failed:
                shutil.rmtree(d)
        work.rename(out)
    except BaseException:
        shutil.rmtree(work, ignore_errors=True)
        raise
    ok = _table(name, bdef, results, f"tedac bench {name} ({args.netlist}, input {src.name}, judged)"
                + (f", FAULT {fault}" if fault else ""))
    if info:
        _table(name, bdef, info, f"tedac bench {name} ({args.netlist}, input {info_src.name}): {INFO_NOTE}",
               judged=False)
    probs = _ledger_problems(rows)
    for p in probs:
        print(f"{name}: {p}")
    verdict = "PASS" if ok else ("FAIL, every failure listed in specs/unmet.yaml" if not probs else "FAIL")
    print(f"{name}: {verdict} ({out / 'results.csv'})")
    return 0 if not probs else 1


def _row_max(rid: str) -> float:
    """A spec row's upper limit (specs/channel.yaml), for a deck that needs it (the ENC's peak window)."""
    from tedac.spec import load_rows
    return float(next(r for r in load_rows() if r["id"] == rid)["max"])


def _ledger_problems(rows: dict) -> list[str]:
    """The ledger's judgment of this run's rows: failures not listed in specs/unmet.yaml, listed
    conditions that now pass (tedac.ledger.problems)."""
    from tedac.spec import Measured, load_rows
    meas = {rid: [Measured(math.nan if m["value"] is None else float(m["value"]), m["at"], m["netlist"], "bench")
                  for m in ms] for rid, ms in rows.items()}
    return ledger.problems(load_rows(), meas)


INFO_NOTE = "information, not judged (ion tail)"


def _table(name: str, bdef: dict, results, title: str, judged: bool = True) -> bool:
    """Print one case table; returns whether every case passes (information tables never fail)."""
    from rich.console import Console
    from rich.table import Table
    t = Table(title=title)
    lims = []
    for rid in bdef["rows"].values():
        from tedac.spec import _limit
        lims.append(f"{rid} ({_limit(_row(rid))})")
    shown = bdef.get("show", [])          # figures printed beside the rows, for information
    for col in ("case", *lims, *shown, "result" if judged else "vs limit (not judged)"):
        t.add_column(col)
    ok = True
    entries = ledger.load() if judged else []
    for c, m, _ in results:
        cells, good = [], True
        for fig, rid in bdef["rows"].items():
            v = m.get(fig, math.nan)
            if v is None:              # this case does not measure this row (e.g. MC-only rows)
                cells.append("-")
                continue
            good &= _passes(rid, v)
            cells.append(f"{v:.4g}" if judged or not math.isnan(v) else "nan (not within the track window)")
        cells += [f"{m.get(k, math.nan):.4g}" for k in shown]
        ok &= good
        verdict = "PASS" if good else _case_verdict(bdef, c, m, entries)
        t.add_row(c.at, *cells, verdict if judged else f"{'within' if good else 'beyond'} limit, {INFO_NOTE}")
    Console(width=200).print(t)
    for c, m, _ in results:           # one line per case whose simulation failed
        if m.get("_error"):
            print(f"{name} {c.at}: {m['_error']}")
    return ok


def _case_verdict(bdef: dict, c: Case, m: dict, entries: list) -> str:
    """One case over all its rows (tedac.ledger.verdict per row): FAIL unless the ledger lists every
    failing row of the case, then FAIL (unmet.yaml)."""
    from tedac.spec import Measured
    got = [ledger.verdict(_row(rid), [Measured(m.get(fig, math.nan), c.at, "", "")], entries)
           for fig, rid in bdef["rows"].items() if m.get(fig, math.nan) is not None]
    return "FAIL" if "FAIL" in got else "FAIL (unmet.yaml)"


# ---- per-bench reductions over the cases (figures that need more than one waveform) ----------

def _post_tot(results) -> None:
    """ToT vs charge: for each (corner, temp, vdd, seed) the smallest ToT step between neighbouring
    charges (ns); monotonic when every step is > 0 (the row's conditions ask >= 0.1 ns)."""
    groups: dict = {}
    for c, m, _ in results:
        groups.setdefault((c.corner, c.temp, c.vdd, c.seed), []).append((c.charge, m.get("tot", math.nan), m))
    for g in groups.values():
        g.sort(key=lambda x: x[0])
        tots = [x[1] for x in g]
        if len(g) < 2 or any(math.isnan(x) for x in tots):
            step = math.nan
        else:
            step = min(b - a for a, b in zip(tots, tots[1:]))
        for _, _, m in g:
            m["tot_step"] = step


def _post_delaycode(results) -> None:
    """Delay vs code 0..31 (deck prints TEDAC tdel_K in s): max |DNL| in LSB (end-point fit);
    a step against the sense has DNL <= -1 and so fails the 0.5 LSB limit as well."""
    for _, m, _ in results:
        vals = [m.get(f"tdel_{k}", math.nan) for k in range(32)]
        if any(math.isnan(x) for x in vals) or vals[-1] == vals[0]:
            m["delay_dnl"] = math.nan
            continue
        dnl, _, mono = measure.dnl_inl(vals)
        m["delay_dnl"] = max(abs(x) for x in dnl)
        m["delay_monotonic"] = 1.0 if mono and all(x > -1 for x in dnl) else 0.0
        m["delay_lsb_ns"] = (vals[-1] - vals[0]) / 31 * 1e9


def _unclamped(x: float, lo: float, hi: float) -> float:
    """x, or nan where the threshold deck's secant search ended on one of its input bounds (the threshold
    bench's clamp_lo / clamp_hi): the comparator never balanced, no measurement."""
    return math.nan if math.isnan(x) or x <= lo + 1e-6 or x >= hi - 1e-6 else x


def _post_threshold(results) -> None:
    """Trim range: min(threshold(0) - threshold(-16), threshold(+15) - threshold(0)) in mV, input-
    referred; residual: rms over the Monte Carlo samples of (trimmed threshold - target) in mV.  A
    threshold on the search's clamp (clamp_lo / clamp_hi) is nan: seen at 1.62 V with the comparator's INN
    held at the 1.8 V common mode (thr_hi = 200 mV, and a 79 mV 'trim range' that passed)."""
    par = load_spec()["benches"]["threshold"]["params"]
    target, clamp = float(par["target"]), (float(par["clamp_lo"]), float(par["clamp_hi"]))   # V
    for c, m, _ in results:
        lo, mid, hi = (_unclamped(m.get(k, math.nan), *clamp) for k in ("thr_lo", "thr_mid", "thr_hi"))
        for k in [k for k in m if k.startswith("res_")]:
            m[k] = _unclamped(m[k] + target, *clamp) - target
        # (min() would drop a nan side: min(143, nan) = 143)
        m["trim_range"] = math.nan if math.isnan(lo + mid + hi) else min(mid - lo, hi - mid) * 1e3
        res = [v for k, v in m.items() if k.startswith("res_")]
        if c.corner == "mc":
            m["thr_residual"] = math.sqrt(sum(x * x for x in res) / len(res)) * 1e3 if res and not any(
                math.isnan(x) for x in res) else math.nan
            m["thr_samples"] = len(res)
            m["thr_res_max"] = max(abs(x) for x in res) * 1e3 if res else math.nan   # worst sample, mV
        else:
            m["thr_residual"] = None
            m["thr_res_max"] = math.nan


def _post_enable(results) -> None:
    """Enable: ch_en rises at t_en (SLD high: the loaded word; channel_enable.spice); the time (us) after
    which the shaper output stays within 1 mV of its value at the end of the record."""
    for _, m, (t, v) in results:
        if len(t) < 10:
            m["enable"] = math.nan
            continue
        m["enable"] = measure.settling_time(t, v, m["t_en"], v[-1], 1e-3) * 1e6


def _post_enc(results) -> None:
    """ENC = output noise / gain per electron: a gain that is not positive (a dead or inverted channel at
    that corner), a .noise on another DC point than the transient's, or an ENC under the bench's physical
    floor (`enc_floor`: seen 13.5 and 25.6 e- at ss/27 C/1.8 V, where the .noise's own DC point left the
    channel while the checked `op` found the transient's) gives no ENC at all (nan, fails), never a small
    or negative number that would pass."""
    floor = float(load_spec()["benches"]["enc"]["params"]["enc_floor"])
    for _, m, _ in results:
        g = m.get("gain_per_e", math.nan)
        # noise_dc_ok 0: the .noise solved a DC point other than the transient's (the deck checks it)
        # (a deck that printed no noise_dc_ok, or an empty one after an overflow, has no checked .noise)
        if not (g > 0) or not (m.get("enc", math.nan) >= floor) or m.get("noise_dc_ok") != 1:
            m["enc"] = math.nan


POST = {"enc": _post_enc, "enable": _post_enable, "tot": _post_tot, "delaycode": _post_delaycode, "threshold": _post_threshold}


def _row(rid: str) -> dict:
    from tedac.spec import load_rows
    for r in load_rows():
        if r["id"] == rid:
            return r
    raise TedacError(f"specs/benches.yaml names row '{rid}', which specs/channel.yaml lacks")


def _passes(rid: str, v: float) -> bool:
    from tedac.spec import passes
    return passes(_row(rid), v)


def _judge(bdef: dict, results, netlist: str) -> dict:
    rows = {}
    for fig, rid in bdef["rows"].items():
        rows[rid] = [{"value": m.get(fig, math.nan), "at": case_at(bdef, c), "netlist": netlist,
                      **({"error": m["_error"]} if m.get("_error") else {})} for c, m, _ in results
                     if m.get(fig, math.nan) is not None]
    return rows


def _write(work: Path, name: str, bdef: dict, results, rows: dict, netlist: str, src: Path,
           info: dict | None = None) -> None:
    figs = sorted({k for _, m, _ in results for k in m})
    with open(work / "results.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "charge_fC", "temp_C", "vdd_V", "seed", *figs])
        for c, m, _ in results:
            w.writerow([c.corner, c.charge, c.temp, c.vdd, c.seed, *[m.get(k) for k in figs]])
    data = {"bench": name, "netlist": netlist, "input": str(src), "rows": rows}
    if info:                      # reported beside the judged rows; tedac spec never reads it
        data["information"] = info
    (work / "results.json").write_text(json.dumps(data, indent=1, default=str))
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
    if ax.lines and len(results) <= 12:
        ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
