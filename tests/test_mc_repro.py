"""Reproducible Monte Carlo (issue 14, part 2).  In ngspice 45 `setseed N` alone does not fix the kit's
mismatch sample; `setseed N` followed by `reset` does, every time it is repeated, and a bare `reset`
draws a new sample.  So every `reset` of a deck (and of the OP/DC guards that tedac.bench.engine puts
around a channel deck's analyses) is preceded by a `setseed`, and every deck that can run at a Monte Carlo
corner solves its first analysis after such a pair: the guard's probe, the analysis it guards, the gain
transient and the .noise of one case are one sample, and a case run again is the same sample.

The static checks read the decks (fast); the run checks one Monte Carlo case of the channel's ENC bench
(OP guard probe + guarded gain transient + DC-guarded .noise) twice and at a second seed."""
from __future__ import annotations

import csv
import json
import math
import re
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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


def _probe_points(case_dir: Path, work: Path) -> tuple[dict, list[tuple[str, tuple[str, ...]]]]:
    """Run a kept ENC deck again with its DC point printed after every probe, guarded analysis and
    .noise DC check (IN, csp output, SHP-SHN, I(VDD) at t = 0 / at the op): the figures it prints and the
    points in the order they were solved."""
    deck = (case_dir / "deck.spice").read_text()
    # the deck ran in a temporary folder that became the bench's output folder
    deck = re.sub(r"\S*/\.enc\.[^/\s]+/channel\.spice", str(case_dir.parent / "channel.spice"), deck)
    probe, analysis = engine.OP_PROBE, "tran 0.1n 400n 0 0.5n"
    out = []
    for line in deck.splitlines():
        out.append(line)
        s = line.strip()
        role = {probe: "probe", analysis: "analysis", "op": "op"}.get(s)
        if role:
            ind = line[:len(line) - len(line.lstrip())]
            k = "[0]" if role != "op" else ""
            out += [f"{ind}let dg1 = v(IN){k}", f"{ind}let dg2 = v(xch.cspo){k}",
                    f"{ind}let dg3 = v(SHP){k} - v(SHN){k}", f"{ind}let dg4 = i(vvdd){k}",
                    f'{ind}echo "DIAG {role} $&dg1 $&dg2 $&dg3 $&dg4"']
    got = ngspice.run_one("\n".join(out) + "\n", work)
    log = (work / "ngspice.log").read_text()
    points = [(m.group(1), tuple(m.group(2).split())) for m in re.finditer(r"^DIAG (\w+) (.*)$", log, re.M)]
    return got, points


def test_mc_enc_case_is_reproducible_and_one_sample(tmp_path):
    """`tedac bench enc --mc` at seed 3 (one case: 5 fC, 27 C, 1.8 V, corner mc) run twice gives exactly
    the same figures (==, as read back from results.csv and results.json); seed 4 gives others; and
    inside the seed-3 case the guard's probe, the guarded gain transient and the .noise's DC point (solved
    again after the .noise) are one and the same DC point, i.e. one mismatch sample (with a bare `reset` per
    try they were three: IN at 0.8246, 0.8286 and 0.8272 V)."""
    a, b = tmp_path / "a", tmp_path / "b"
    rc_a = engine.run("enc", _args(a, 3, 2))              # seeds 3 and 4, two ngspice processes
    case3 = a / "bench" / "enc" / "mc_q5_t27_v1.8_s3"
    with ThreadPoolExecutor(max_workers=2) as ex:          # seed 3 again, and the seed-3 deck with its points
        fb = ex.submit(engine.run, "enc", _args(b, 3, 1))
        fp = ex.submit(_probe_points, case3, tmp_path / "points")
        rc_b = fb.result()
        diag, points = fp.result()
    ra, rb = _csv_rows(a), _csv_rows(b)
    assert sorted(ra) == [3, 4] and sorted(rb) == [3]
    first, again, other = ra[3], rb[3], ra[4]
    for r in (first, other):
        assert r["corner"] == "mc" and float(r["opok"]) == 1 and float(r["noise_dc_ok"]) == 1, r
        assert all(math.isfinite(float(r[k])) and float(r[k]) > 0 for k in FIGURES), r
    # bit-identical: the same text in the csv and the same float values
    assert again == first
    assert all(float(again[k]) == float(first[k]) for k in first if k not in ("corner",))
    ja, jb = _json_enc(a), _json_enc(b)
    at3 = "mc 5 fC 27 C 1.8 V seed 3"
    assert jb == {at3: ja[at3]} and ja[at3] == float(first["enc"])
    assert rc_a == rc_b
    # another seed is another sample
    assert all(float(other[k]) != float(first[k]) for k in FIGURES), (first, other)
    # one sample inside the case; the printing changes no figure
    assert all(diag[k] == float(first[k]) for k in FIGURES), (diag, first)
    roles = [r for r, _ in points]
    assert roles.count("analysis") == 1, roles
    k = roles.index("analysis")
    # the .noise's DC point, solved again by `op` from a fresh circuit (engine.dcguard), is the same point
    assert roles[k - 1] == "probe" and roles[-1] == "op", roles
    probe, tran, (_, noise_op) = points[k - 1][1], points[k][1], points[-1]
    assert probe == tran, points
    # the .noise's point is solved on the sparse solver with the word held by .nodeset, the transient's on
    # KLU with .ic: the same sample to solver precision (seen: IN and the csp output equal to 1 uV, SHP-SHN
    # 76.6 against 60.5 uV, I(VDD) 854.611 against 854.609 uA), where another sample moves IN by millivolts
    (a1, a2, a3, a4), (b1, b2, b3, b4) = [tuple(float(x) for x in p) for p in (tran, noise_op)]
    assert abs(a1 - b1) < 1e-5 and abs(a2 - b2) < 1e-5 and abs(a3 - b3) < 1e-4, points
    assert abs(a4 - b4) < 1e-4 * abs(a4), points
