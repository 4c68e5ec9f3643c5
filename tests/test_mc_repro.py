"""Reproducible Monte Carlo (issue 14, part 2).  In ngspice 45 `setseed N` alone does not fix the kit's
mismatch sample; `setseed N` followed by `reset` does, every time it is repeated, and a bare `reset`
draws a new sample.  So every `reset` of a deck (and of the OP/DC guards that tedac.bench.engine puts
around a channel deck's analyses) is preceded by a `setseed`, and every deck that can run at a Monte Carlo
corner solves its first analysis after such a pair: the guard's probe, the analysis it guards, the gain
transient and the .noise of one case are one sample, and a case run again is the same sample.

The static checks read the decks (fast); the run checks one Monte Carlo case of the channel's ENC bench
(guarded gain transient, the DC snapshot, and the DC-guarded .noise of the second stage), run twice."""
from __future__ import annotations

import csv
import json
import math
import re
import types
from pathlib import Path

import pytest

from tedac import leaves
from tedac.bench import engine, ngspice

ROOT = engine.ROOT
MC_CORNERS = {"mc", "tt_mm", "ss_mm", "ff_mm"}
ANALYSIS = re.compile(r"^(op|tran|ac|dc|noise|pz)\b", re.I)
OPEN = {"if", "while", "dowhile", "repeat", "foreach"}


def _control(text: str) -> list[str]:
    """The .control block's command lines (comments and blank lines dropped)."""
    out, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".control"):
            inside = True
        elif low.startswith(".endc"):
            inside = False
        elif inside and line and not line.startswith("*"):
            out.append(line)
    return out


def _word(line: str) -> str:
    return line.split()[0].lower()


def fresh_sample_errors(text: str, mc: bool, every: bool = False) -> list[str]:
    """Every `reset` right after a `setseed` with a seed >= 1 (a literal, the case's @SEED@ or a control
    variable); for a deck that can run at a Monte Carlo corner (`mc`) the first analysis (`every`: each
    analysis) inside a block that holds a setseed + reset pair before it (the pair in that block or in one
    enclosing it, so it cannot have been skipped by an `if`)."""
    lines = _control(text)
    errors, stack, blocks, pair_scopes, analyses = [], [], 0, [], 0
    for i, line in enumerate(lines):
        w = _word(line)
        if w == "setseed":
            arg = line.split()[1] if len(line.split()) > 1 else ""
            if not (arg == "@SEED@" or arg.startswith("$&") or (arg.isdigit() and int(arg) >= 1)):
                errors.append(f"line {i}: setseed {arg!r} (seeds are >= 1)")
        if w == "reset":
            if i == 0 or _word(lines[i - 1]) != "setseed":
                errors.append(f"line {i}: reset after {lines[i - 1] if i else 'nothing'!r}, not after a setseed")
            else:
                pair_scopes.append(tuple(stack))
        if ANALYSIS.match(line):
            analyses += 1
            if mc and (every or analyses == 1):
                scope = tuple(stack)
                if not any(scope[:len(p)] == p for p in pair_scopes):
                    errors.append(f"line {i}: {line!r} without a setseed + reset before it in its scope")
        if w in OPEN:
            blocks += 1
            stack.append(blocks)
        elif w == "end":
            stack.pop()
    if mc and analyses == 0:
        errors.append("no analysis found")
    return errors


def _mc_leaf_decks() -> set[str]:
    """Leaf bench decks with a Monte Carlo corner among their conditions (full or CI form)."""
    out = set()
    for name in leaves.registry():
        for b in leaves.get(name).benches():
            if any(c.get("corner") in MC_CORNERS for c in list(b.conditions) + list(b.short or [])):
                out.add(b.deck)
    return out


def test_bench_decks_seed_every_reset_and_mc_decks_start_on_their_sample():
    spec = engine.load_spec()
    ch = spec["channel"]
    channel = {b["deck"] for b in spec["benches"].values()}
    leaf_mc = _mc_leaf_decks()
    assert {"csp_mc.spice", "bias_mc.spice"} <= leaf_mc, leaf_mc
    decks = sorted((ROOT / "benches").glob("*.spice")) + sorted((ROOT / "rtl").glob("*.spice"))
    assert len(decks) > 20
    checked_mc = set()
    bad = {}
    for path in decks:
        text = path.read_text()
        with_reset = any(_word(l) == "reset" for l in _control(text))
        is_channel = path.parent.name == "benches" and path.name in channel
        mc = is_channel or path.name in leaf_mc or with_reset
        if is_channel:           # the deck as run: guards in place (any supply: the guard text is the same)
            text = engine.guarded(text, ch, 1.8)
        errs = fresh_sample_errors(text, mc, every=is_channel)
        if errs:
            bad[path.name] = errs
        if mc:
            checked_mc.add(path.name)
    assert not bad, bad
    # the channel decks, the leaf Monte Carlo decks and the leaf decks with a reset loop were all held to it
    assert channel | leaf_mc | {"csp_gain.spice", "csp_enable.spice", "csp_noise.spice",
                                "csp_recovery.spice"} <= checked_mc, checked_mc


def test_guards_reseed_every_fresh_circuit():
    """Each guard kind: every reset is `setseed @SEED@` + `reset`, and every analysis inside (probe, guarded
    analysis, the .noise and its DC checks) runs on such a fresh circuit; the case's seed fills them all."""
    ch = engine.load_spec()["channel"]
    # the first try runs the analysis at once (one fresh circuit), each later one probes first (two)
    kinds = {"@OPGUARD@tran 0.1n 400n 0 0.5n\n": 2 * len(engine.OP_TRIES) - 1,
             "@STBYGUARD@op\n": 2 * len(engine.OP_TRIES) - 1,
             "@DCGUARD@noise v(SHP,SHN) Iin dec 20 1k 10G\n": 2 * len(engine.DC_TRIES)}
    for line, resets in kinds.items():
        g = engine.guarded(line, ch, 1.8)
        assert "@OPGUARD@" not in g and "@STBYGUARD@" not in g and "@DCGUARD@" not in g
        deck = ".control\n" + g + ".endc\n"
        assert fresh_sample_errors(deck, mc=True, every=True) == [], line
        assert g.count("setseed @SEED@\n") == g.count("reset\n") == resets, line
        filled = ngspice.fill(g, {"seed": 7})
        assert set(re.findall(r"setseed (\S+)", filled)) == {"7"}, line
    # the checker itself: the pre-fix guard text (a bare reset per try) and an `if`-skipped reset fail it
    old = engine.guarded("@OPGUARD@tran 0.1n 400n 0 0.5n\n", ch, 1.8).replace("setseed @SEED@\n", "")
    assert fresh_sample_errors(".control\n" + old + ".endc\n", mc=True)
    skipped = ".control\nsetseed 3\nif 1 gt 2\n  setseed 3\n  reset\nend\nop\n.endc\n"
    assert fresh_sample_errors(skipped, mc=True)


# ---- one Monte Carlo case of the ENC bench, run for real ---------------------------------------

def _args(build: Path, seed: int, mc: int) -> types.SimpleNamespace:
    """As `tedac bench enc --short --mc MC --seed SEED --charge 5 --temps 27 --vdd 1.8 --jobs 2` (corner mc)."""
    return types.SimpleNamespace(short=True, corners=None, charge="5", temps="27", vdd="1.8", mc=mc, seed=seed,
                                 jobs=2, netlist="schematic", input=None, build=str(build), keep=True)


def _csv_rows(build: Path) -> dict[int, dict[str, str]]:
    with open(build / "bench" / "enc" / "results.csv", newline="") as f:
        return {int(r["seed"]): r for r in csv.DictReader(f)}


def _json_enc(build: Path) -> dict[str, float]:
    res = json.loads((build / "bench" / "enc" / "results.json").read_text())
    return {m["at"]: m["value"] for m in res["rows"]["enc"]}


FIGURES = ("enc", "gain_per_e", "vnoise")


def _instrument(text: str, roles: dict[str, str]) -> str:
    """A deck with its DC point printed after each analysis line named in `roles` (IN, csp output, SHP-SHN,
    I(VDD): at t = 0 after a transient, at the point after an op)."""
    out = []
    for line in text.splitlines():
        out.append(line)
        role = roles.get(line.strip())
        if role:
            ind = line[:len(line) - len(line.lstrip())]
            k = "[0]" if role != "op" else ""
            out += [f"{ind}let dg1 = v(IN){k}", f"{ind}let dg2 = v(xch.cspo){k}",
                    f"{ind}let dg3 = v(SHP){k} - v(SHN){k}", f"{ind}let dg4 = i(vvdd){k}",
                    f'{ind}echo "DIAG {role} $&dg1 $&dg2 $&dg3 $&dg4"']
    return "\n".join(out) + "\n"


def _probe_points(case_dir: Path, work: Path) -> tuple[dict, list[tuple[str, tuple[str, ...]]]]:
    """Run a kept ENC case again, both stages, with its DC point printed after every probe, guarded
    analysis, the DC snapshot the .noise starts from and the .noise's DC check: the figures it prints and
    the points in the order they were solved."""
    def moved(name: str) -> str:      # the decks ran in a temporary folder that became the bench's output folder
        return re.sub(r"\S*/\.enc\.[^/\s]+/channel\.spice", str(case_dir.parent / "channel.spice"),
                      (case_dir / name).read_text())
    deck, stage = moved("deck.spice"), moved(engine.STAGE_FILE)
    first = _instrument(deck, {engine.OP_PROBE: "probe", "tran 0.1n 400n 0 0.5n": "analysis",
                               "tran 0.1n 20n 0 0.5n": "snapshot"})
    got = ngspice.run_one(first, work, {engine.STAGE_FILE: _instrument(stage, {"op": "op"})})
    log = (work / "ngspice.log").read_text()
    points = [(m.group(1), tuple(m.group(2).split())) for m in re.finditer(r"^DIAG (\w+) (.*)$", log, re.M)]
    return got, points


def _standby_args(build: Path) -> types.SimpleNamespace:
    """As `tedac bench standby --short --mc 2 --seed 3 --temps 27 --vdd 1.98 --jobs 2` (corner mc)."""
    return types.SimpleNamespace(short=True, corners=None, charge=None, temps="27", vdd="1.98", mc=2, seed=3,
                                 jobs=2, netlist="schematic", input=None, build=str(build))


def test_mc_standby_cases_are_reproducible_samples(tmp_path):
    """The CI form of the run check: `tedac bench standby --mc 2 --seed 3` twice (the channel with ch_en
    low at its guarded DC point, corner mc: ~20 s a case) gives the same figures to the last digit, and
    seed 4 another sample.  The ENC case below (gain transient and a .noise in a second circuit) is the
    sign-off form: ~15 CPU-min a Monte Carlo case."""
    runs = []
    for k in ("a", "b"):
        assert engine.run("standby", _standby_args(tmp_path / k)) == 0
        with open(tmp_path / k / "bench" / "standby" / "results.csv", newline="") as f:
            runs.append({int(r["seed"]): r for r in csv.DictReader(f)})
    a, b = runs
    assert sorted(a) == sorted(b) == [3, 4]
    assert a == b
    for r in a.values():
        assert r["corner"] == "mc" and float(r["opok"]) == 1 and float(r["standby"]) > 0, r
    assert a[3]["standby"] != a[4]["standby"] and a[3]["standby_io"] != a[4]["standby_io"], a


@pytest.mark.slow
def test_mc_enc_case_is_reproducible_and_one_sample(tmp_path):
    """`tedac bench enc --mc 1 --seed 3` (one case: 5 fC, 27 C, 1.8 V, corner mc), then the same case's
    decks run again with its DC points printed: the same figures (==), and inside the case the guarded gain
    transient, the 20 ns transient whose state the .noise starts from and the .noise's DC point (solved again
    after the .noise, on the sparse solver of the second stage) are one and the same DC point, i.e. one
    mismatch sample (with a bare `reset` per try they were three: IN at 0.8246, 0.8286 and 0.8272 V).  Two
    ngspice processes (a second seed and a second CLI run cost 10 CPU-min more and checked nothing else)."""
    a = tmp_path / "a"
    rc = engine.run("enc", _args(a, 3, 1))
    case3 = a / "bench" / "enc" / "mc_q5_t27_v1.8_s3"
    diag, points = _probe_points(case3, tmp_path / "points")
    ra = _csv_rows(a)
    assert sorted(ra) == [3] and rc == 0
    first = ra[3]
    assert first["corner"] == "mc" and float(first["opok"]) == 1 and float(first["noise_dc_ok"]) == 1, first
    assert all(math.isfinite(float(first[k])) and float(first[k]) > 0 for k in FIGURES), first
    assert _json_enc(a) == {"mc 5 fC 27 C 1.8 V seed 3": float(first["enc"])}
    # the same sample run again: the same figures to the last digit (the printing changes none)
    assert all(diag[k] == float(first[k]) for k in FIGURES), (diag, first)
    roles = [r for r, _ in points]
    assert roles.count("analysis") == 1 and roles[-1] == "op" and "snapshot" in roles, roles
    k = roles.index("analysis")
    assert "probe" not in roles[:k] or roles[k - 1] == "probe", roles     # a later try's probe comes first
    tran, snap, noise_op = (dict(points)[r] for r in ("analysis", "snapshot", "op"))
    # the snapshot is the transient's DC point solved again on a fresh circuit: the same point
    assert snap == tran, points
    # the .noise's point is solved on the sparse solver from the snapshot's every node: the same sample to
    # solver precision, where another sample moves IN by millivolts
    (a1, a2, a3, a4), (b1, b2, b3, b4) = [tuple(float(x) for x in p) for p in (tran, noise_op)]
    assert abs(a1 - b1) < 1e-5 and abs(a2 - b2) < 1e-5 and abs(a3 - b3) < 1e-4, points
    assert abs(a4 - b4) < 1e-4 * abs(a4), points
