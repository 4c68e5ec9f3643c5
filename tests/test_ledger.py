"""The ledger of unmet figures (specs/unmet.yaml, tedac/ledger.py): the one list of failing spec rows.
A failure it does not list fails, a listed condition that passes fails (stale), and every listed condition
is measured by the CI form, so removing an entry or tightening a passing limit makes `make test` fail."""
from __future__ import annotations

import math
import os
import subprocess
import sys

import pytest
import yaml

from tedac import ledger, spec
from tedac.bench import engine
from tedac.errors import TedacError
from tedac.spec import Measured

ROWS = spec.load_rows()
BY_ID = {r["id"]: r for r in ROWS}


def m(v, at, net="schematic"):
    return Measured(v, at, net, "test")


def test_ledger_holds_todays_rows():
    """Two spec rows (tile area, trim range at -40 C) and three leaf figures that the full form of `make`
    fails (comparator offset and delay at sf/-40 C, shaper output common mode at 1.62 V); three channel rows
    that the extracted channel fails wherever it is measured (peaking, sensitivity, BLR: issue 16), on that
    netlist only."""
    entries = ledger.load()
    assert [e.row for e in entries] == ["tile_area", "trim_range", "comparator/comparator.offset",
                                        "comparator/comparator.tpd_rise", "shaper/shaper.vcm_out",
                                        "peaking", "sensitivity", "blr"]
    for e in entries[5:]:
        assert [ledger.condition_text(c) for c in e.conditions] == ["every condition (extracted)"]
        # the schematic at the same condition is not covered: it passes there and is judged
        assert ledger.covering(entries, e.row, "tt 20 fC 27 C 1.8 V", "schematic") is None
        assert ledger.covering(entries, e.row, "tt 20 fC 27 C 1.8 V", "extracted") is e
    trim = entries[1]
    assert [ledger.condition_text(c) for c in trim.conditions] == ["ff -40 C 1.62 V", "sf -40 C 1.62 V",
                                                                  "sf -40 C 1.98 V"]
    assert math.isnan(trim.measured) and entries[0].measured == pytest.approx(0.685)
    for e in entries:
        assert e.reason and e.plan and e.found


def test_condition_of_every_measurement_form():
    assert ledger.condition_of("ff 1 fC -40 C 1.62 V") == {"corner": "ff", "temp": -40.0, "vdd": 1.62}
    assert ledger.condition_of("mc 1 fC 27 C 1.8 V seed 3") == {"corner": "mc", "temp": 27.0, "vdd": 1.8}
    assert ledger.condition_of("corner=ss vdd=1.62 vddio=3.0 temp=85 cload=10p") == {
        "corner": "ss", "temp": 85.0, "vdd": 1.62}
    assert ledger.condition_of("core bounding box 446 x 1523 um, tile.gds") == {}


def test_listed_failure_passes_unlisted_failure_fails():
    trim = [m(math.nan, "ff 1 fC -40 C 1.62 V"), m(36.4, "ss 1 fC 27 C 1.8 V")]
    assert ledger.problems(ROWS, {"trim_range": trim}) == []
    # the same nan one condition away (ff at -40 C but 1.98 V) is not listed
    p = ledger.problems(ROWS, {"trim_range": trim + [m(math.nan, "ff 1 fC -40 C 1.98 V")]})
    assert len(p) == 1 and "ff 1 fC -40 C 1.98 V" in p[0] and "does not list it" in p[0]
    # a row without any entry: every failure is a problem, a pass never
    assert ledger.problems(ROWS, {"peaking": [m(19.9, "tt 20 fC 27 C 1.8 V")]}) == []
    p = ledger.problems(ROWS, {"peaking": [m(20.1, "tt 20 fC 27 C 1.8 V")]})
    assert len(p) == 1 and "peaking fails" in p[0]


def test_stale_entry_fails():
    """A listed condition measured and passing: the fix must remove its entry."""
    p = ledger.problems(ROWS, {"trim_range": [m(47.7, "ff 1 fC -40 C 1.62 V")]})
    assert len(p) == 1 and "now passes" in p[0] and "ff -40 C 1.62 V" in p[0]
    p = ledger.problems(ROWS, {"tile_area": [m(0.59, "core bounding box", "layout")]})
    assert len(p) == 1 and "tile_area" in p[0] and "now passes" in p[0]
    # one pass and one fail under the same condition (two netlists): still unmet, not stale
    both = [m(47.7, "ff 1 fC -40 C 1.62 V"), m(math.nan, "ff 1 fC -40 C 1.62 V", "extracted")]
    assert ledger.problems(ROWS, {"trim_range": both}) == []


def test_removing_an_entry_makes_its_failure_fail():
    entries = ledger.load()
    area = {"tile_area": [m(0.680, "core bounding box 446 x 1523 um", "layout")]}
    assert ledger.problems(ROWS, area, entries) == []
    left = [e for e in entries if e.row != "tile_area"]
    p = ledger.problems(ROWS, area, left)
    assert len(p) == 1 and "tile_area fails" in p[0]


def test_tightening_a_passing_limit_fails():
    meas = {"peaking": [m(16.3, "tt 20 fC 27 C 1.8 V")]}
    assert ledger.problems(ROWS, meas) == []
    rows = [dict(r, max=16.0) if r["id"] == "peaking" else r for r in ROWS]
    assert len(ledger.problems(rows, meas, ledger.load())) == 1


def _write(tmp_path, items):
    p = tmp_path / "unmet.yaml"
    p.write_text(yaml.safe_dump({"unmet": items}))
    return p


GOOD = {"row": "tile_area", "conditions": [{}], "measured": 0.68, "found": "x", "reason": "r", "plan": "p"}


@pytest.mark.parametrize("bad, why", [
    (dict(GOOD, row="nosuch"), "specs/channel.yaml lacks"),
    (dict(GOOD, measured=0.5), "passes its limit"),             # a met figure has no place in the ledger
    (dict(GOOD, reason=""), "lacks 'reason'"),
    (dict(GOOD, plan=None), "lacks 'plan'"),
    (dict(GOOD, conditions=[{"charge": 5}]), "may only name"),
    (dict(GOOD, measured="big"), "not a number"),
    (dict(GOOD, conditions=[{"corner": "tt", "netlist": "layout"}]), "netlist is schematic or extracted"),
])
def test_malformed_ledger_is_one_clear_error(tmp_path, bad, why):
    with pytest.raises(TedacError, match=why):
        ledger.load(_write(tmp_path, [bad]))
    assert len(ledger.load(_write(tmp_path, [GOOD]))) == 1
    assert ledger.load(_write(tmp_path, [])) == []


def test_every_entry_is_measured_by_ci():
    """Each listed condition is among the CI (short) cases of a bench that judges its row, so the stale
    check and the removal check run in `make test`; tile_area is measured by tests/test_tile.py."""
    benches = engine.load_spec()["benches"]
    from tedac import leaves
    for e in ledger.load():
        if "/" in e.row:                                   # a leaf's own figure: its bench's CI conditions
            cell, rest = e.row.split("/")
            bench = [b for b in leaves.get(cell).benches() if b.name == rest.split(".")[0]][0]
            short = [ledger.condition_of(" ".join(f"{k}={v}" for k, v in c.items())) for c in bench.short]
            for c in e.conditions:
                assert any(all(k in got and got[k] == v for k, v in c.items()) for got in short), (e.row, c)
            continue
        if e.row == "tile_area":
            src = (engine.ROOT / "tests" / "test_tile.py").read_text()
            assert "def test_tile_area_meets_spec_or_listed" in src and "slow" not in src
            continue
        for c in e.conditions:
            if c.get("netlist") == "extracted":
                # the extracted channel's CI form: the tot bench at tt/27 C/1.8 V (tests/test_channel_layout.py)
                src = (engine.ROOT / "tests" / "test_channel_layout.py").read_text()
                assert "def test_extracted_channel_short_form" in src and e.row in ("sensitivity", "peaking",
                                                                                    "blr", "enc"), (e.row, c)
                assert ledger.matches(c, "tt 5 fC 27 C 1.8 V", "extracted"), (e.row, c)
                continue
            found = False
            for name, b in benches.items():
                if e.row not in b["rows"].values():
                    continue
                a = type("A", (), dict(short=True, corners=None, charge=None, temps=None, vdd=None, mc=0, seed=1))
                found |= any(ledger.matches(c, k.at) for k in engine.cases(b, a))
            assert found, f"{e.row} at {ledger.condition_text(c)}: no CI bench case measures it"


def test_spec_unmet_prints_the_ledger():
    p = subprocess.run([sys.executable, "-m", "tedac.cli", "spec", "--unmet"], capture_output=True, text=True,
                       env=dict(os.environ, COLUMNS="200"))
    assert p.returncode == 0, p.stderr
    for word in ("specs/unmet.yaml", "tile_area", "trim_range", "shaper/shaper.vcm_out",
                 f"{len(ledger.load())} figure(s) not met yet"):
        assert word in p.stdout, word


def test_spec_table_marks_listed_failures(tmp_path):
    """`tedac spec`: a listed failure reads FAIL (unmet.yaml) and leaves the exit code 0; an unlisted one
    reads FAIL and makes it 1."""
    import json
    d = tmp_path / "bench" / "threshold"
    d.mkdir(parents=True)
    d.joinpath("results.json").write_text(json.dumps({"bench": "threshold", "netlist": "schematic", "rows": {
        "trim_range": [{"value": None, "at": "sf 1 fC -40 C 1.98 V", "netlist": "schematic"},
                       {"value": 36.4, "at": "tt 1 fC 27 C 1.8 V", "netlist": "schematic"}]}}))
    lines, probs = spec.judge(tmp_path)
    row = [l for l in lines if l[0] == "Threshold trim range"][0]
    assert row[-1] == "FAIL (unmet.yaml)" and probs == []
    d.joinpath("results.json").write_text(json.dumps({"bench": "threshold", "netlist": "schematic", "rows": {
        "trim_range": [{"value": None, "at": "tt 1 fC -40 C 1.98 V", "netlist": "schematic"}]}}))
    lines, probs = spec.judge(tmp_path)
    row = [l for l in lines if l[0] == "Threshold trim range"][0]
    assert row[-1] == "FAIL" and len(probs) == 1


def test_no_skip_and_no_xfail_in_tests():
    """An unmet figure lives in the ledger only, and a missing tool fails (tests/conftest.py require): no test
    is skipped or expected to fail."""
    import re
    marks = re.compile(r"pytest\.(skip|xfail|importorskip)\b|mark\.(skip|skipif|xfail)\b")
    found = [f"{p.name}:{i}" for p in sorted((engine.ROOT / "tests").glob("*.py"))
             for i, line in enumerate(p.read_text().splitlines(), 1) if marks.search(line)]
    assert found == []


def test_leaf_figures_judged_per_condition():
    """A leaf's own figure (no spec row) at every condition it ran: a failure listed in the ledger passes the
    leaf, the same failure at an unlisted condition fails it, and a listed condition that passes is stale."""
    from tedac.flow.leafflow import Figure, LeafResult
    from tedac.verify.netgen import LvsResult

    def result(values):
        f = Figure("shaper", "vcm_out", "V", 1.1, 1.5, values=values)
        f.pre = f.post = min(v for v, _, _ in values)
        r = LeafResult("shaper", magic_drc=0, klayout_drc=0, figures=[f])
        return r

    low = "corner=ss vdd=1.62 temp=-40 cm=1.03 ib=2.5u"
    assert result([(1.085, low, "schematic"), (1.2, "corner=tt vdd=1.8 temp=27", "schematic")]).figure_problems() == []
    p = result([(1.085, "corner=ss vdd=1.8 temp=-40", "schematic")]).figure_problems()
    assert len(p) == 1 and "shaper/shaper.vcm_out fails" in p[0]
    p = result([(1.12, low, "schematic"), (1.12, low, "extracted")]).figure_problems()
    assert len(p) == 1 and "now passes" in p[0]
    assert {r["id"] for r in ledger.leaf_rows()} >= {"comparator/comparator.offset", "shaper/shaper.vcm_out"}
