"""The one pool of tool processes (tedac/pool.py): fast, no EDA tool needed (a fake `ngspice` on PATH)."""
import math
import re
import shutil
import threading
from pathlib import Path
from types import SimpleNamespace

import pytest

from tedac import pool
from tedac.bench import ngspice
from tedac.errors import TedacError
from tedac.flow import leafflow

TEDAC = Path(__file__).resolve().parents[1] / "tedac"

FAKE = """#!/bin/bash
# fake ngspice: notes its start and end (under a lock, so the lines are in time order), sleeps, answers
log={log}
( flock 9; echo "start $$" >> "$log" ) 9>"$log.lock"
sleep 0.3
( flock 9; echo "end $$" >> "$log" ) 9>"$log.lock"
if grep -q FAILME deck.spice; then echo "Error: fake ngspice was told to fail"; exit 1; fi
echo "TEDAC x 1"
echo "TEDAC deck $(grep -o 'DECK [0-9]*' deck.spice | cut -d' ' -f2)"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    if shutil.which("flock") is None:        # Debian's util-linux (.ci/run installs it where missing)
        pytest.fail("missing: 'flock' not on PATH (Debian package util-linux)", pytrace=False)
    bindir = tmp_path / "bin"
    bindir.mkdir()
    log = tmp_path / "events.log"
    exe = bindir / "ngspice"
    exe.write_text(FAKE.format(log=log))
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:{Path(shutil.which('bash')).parent}:/usr/bin:/bin")
    monkeypatch.setattr(ngspice, "spiceinit", lambda: "* test spiceinit\n")   # no kit needed
    yield log
    pool.configure(None)


def most_at_once(log: Path) -> int:
    n = top = 0
    for line in log.read_text().splitlines():
        n += 1 if line.startswith("start") else -1
        top = max(top, n)
    assert n == 0
    return top


def test_one_pool_bounds_all_callers(fake_ngspice, tmp_path):
    """Three 'cells', each with its own run_many 4 wide, share a pool of 2: never more than 2 at once."""
    pool.configure(2)
    results = {}

    def cell(k):
        decks = [(f"* DECK {10 * k + i}\n", tmp_path / f"cell{k}" / f"run{i}") for i in range(4)]
        results[k] = ngspice.run_many(decks, jobs=4)

    threads = [threading.Thread(target=cell, args=(k,)) for k in range(3)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert most_at_once(fake_ngspice) == 2
    for k in range(3):
        assert [r["deck"] for r in results[k]] == [10 * k + i for i in range(4)]
        assert all(r["x"] == 1 and "_error" not in r for r in results[k])
    assert len(fake_ngspice.read_text().splitlines()) == 2 * 12


def test_failed_run_is_one_line_naming_the_folder(fake_ngspice, tmp_path):
    work = tmp_path / "bench" / "pre_buf_003"
    r = ngspice.run_one("* FAILME\n", work)
    err = ngspice.error(r)
    assert err and "\n" not in err
    assert str(work) in err and "exit 1" in err and "fake ngspice was told to fail" in err
    assert [k for k in r if k != "_error"] == []
    assert "Error: fake" in (work / "ngspice.log").read_text()


def test_failed_run_fails_the_leaf_figure_with_the_line(fake_ngspice, tmp_path):
    bench = SimpleNamespace(name="buf", deck="x.spice", figures={"x": (0.5, None, 1.0, "V")},
                            conditions=[{"corner": "tt"}, {"corner": "ss"}], short=None)
    leaf = SimpleNamespace(benches=lambda: [bench])
    good = ngspice.run_one("* DECK 1\n", tmp_path / "good")
    bad = ngspice.run_one("* FAILME\n", tmp_path / "bad")
    runs = {"buf": [({"corner": "tt"}, good), ({"corner": "ss"}, bad)]}
    figs = {}
    leafflow.reduce_figures(leaf, runs, "pre", figs)
    f = figs[("buf", "x")]
    assert math.isnan(f.pre) and not f.ok
    assert f.pre_at.startswith("corner=ss") and str(tmp_path / "bad") in f.pre_at
    errs = leafflow.run_errors(runs)
    assert len(errs) == 1 and errs[0].startswith("buf corner=ss: ngspice failed in") and "\n" not in errs[0]


def test_no_input_and_missing_tool():
    assert pool.run(["cat"]).stdout == ""         # stdin is /dev/null: a reader gets end of file at once
    with pytest.raises(TedacError, match="cannot start no-such-tool-tedac"):
        pool.run(["no-such-tool-tedac"])
    with pytest.raises(TedacError, match="--jobs 0"):
        pool.configure(0)
    assert pool.configure(None) == pool.default_jobs()


def test_iteration_limits_in_spiceinit(tmp_path, monkeypatch):
    kit = tmp_path / "spinit"
    kit.write_text("* the kit's spinit\n")
    monkeypatch.setattr(ngspice.T, "spinit", lambda: kit)
    text = ngspice.spiceinit()
    assert text.startswith("* the kit's spinit")
    assert re.search(r"^option itl1=100 itl2=50 itl4=10$", text, re.M)


def _sources():
    return [p for p in TEDAC.rglob("*.py") if p.name != "pool.py" or p.parent != TEDAC]


def test_processes_only_through_the_pool():
    """No process is started in tedac/ but by tedac/pool.py."""
    bad = re.compile(r"\bsubprocess\b|\bPopen\b|check_output|check_call|os\.system|os\.popen|os\.spawn|os\.exec")
    hits = [f"{p.relative_to(TEDAC)}:{i}" for p in _sources()
            for i, line in enumerate(p.read_text().splitlines(), 1) if bad.search(line)]
    assert not hits, hits


def test_no_wall_clock_limit():
    """No clock limit anywhere in tedac/ (the word is built from two halves so that this file does not
    show up in `grep -rn` for it)."""
    word = "".join(["time", "out"])
    hits = [f"{p.relative_to(TEDAC)}:{i}" for p in TEDAC.rglob("*.py")
            for i, line in enumerate(p.read_text().splitlines(), 1) if word in line.lower()]
    assert not hits, hits
