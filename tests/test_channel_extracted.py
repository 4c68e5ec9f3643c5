"""The channel on the blocks' RC-extracted netlists (`tedac bench NAME --netlist extracted`).

CI (cheap): the netlist assembly from stub pex files (each block's schematic written the way Magic
writes an extraction: another subcircuit name and its ports in another order) -- every block comes from
<build>/leaf/NAME/NAME_pex.spice with the schematic's pin order, which is the order the channel top's
instance lines use; a missing pex is a one-line error naming `tedac leaf --cell NAME` (exit 2); the
schematic netlist is untouched; and one operating-point bench (standby) on the stub 'extracted' channel
lands in bench-extracted/, where `tedac spec` reads it as extracted, beside the schematic run.
Slow: the real leaves built (short form) and the channel benches run on their extracted netlists."""
from __future__ import annotations

import json
import re
import subprocess
import sys
import types
from pathlib import Path

import pytest

from conftest import needs_tools
from tedac import leaves
from tedac import spec as S
from tedac.bench import engine
from tedac.errors import TedacError

SPEC = engine.load_spec()
CH = SPEC["channel"]
CELLS = list(CH["leaves"]) + list(CH["blocks"])


def args(build, **kw):
    a = dict(short=True, corners=None, charge=None, temps=None, vdd=None, mc=0, seed=1, jobs=2,
             netlist="extracted", input=None, build=str(build))
    a.update(kw)
    return types.SimpleNamespace(**a)


def subckts(text: str) -> dict[str, list[str]]:
    text = re.sub(r"\n\+", " ", text)
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I)}


def stub_pex(build: Path, leave_out=()) -> None:
    """<build>/leaf/NAME/NAME_pex.spice for every channel cell: its schematic subcircuit renamed and its
    ports reversed (Magic's port order is arbitrary)."""
    for name in CELLS:
        if name in leave_out:
            continue
        text = leaves.get(name).spice() if name in CH["leaves"] else (engine.ROOT / CH["blocks"][name]).read_text()
        text = re.sub(r"\n\+", " ", text)
        m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
        ports = m.group(1).split()[::-1]
        text = text[:m.start()] + f".subckt {name}_flat {' '.join(ports)}" + text[m.end():]
        text = re.sub(rf"^\.ends\s+{name}\s*$", f".ends {name}_flat", text, flags=re.M | re.I)
        for k, node in enumerate(CH.get("probes", {}).get(name, {})):   # internal nets as Magic names them
            text = re.sub(rf"(?<=\s){node}(?=\s|$)", f"a_{k}_99#", text)
        d = build / "leaf" / name
        d.mkdir(parents=True)
        (d / f"{name}_pex.spice").write_text(f"* stub pex {name}\n" + text)


def test_blocks_are_leaves_with_the_schematic_pins():
    """Every block of the channel is a leaf whose pins are its schematic file's .subckt pins."""
    for name, f in CH["blocks"].items():
        got = subckts((engine.ROOT / f).read_text())
        assert got[name] == leaves.get(name).pins, name


def test_extracted_assembly_pin_order(tmp_path):
    stub_pex(tmp_path)
    text = engine.channel_netlist(SPEC, "extracted", tmp_path, tmp_path / "ch.spice").read_text()
    subs = subckts(text)
    for name in CELLS:
        assert subs[name] == leaves.get(name).pins, name          # renamed, schematic pin order restored
        assert f".subckt {name}_flat" not in text
        assert f"* stub pex {name}\n" in text                   # taken from the pex, not the schematic
    # the internal nets the decks read (threshold: xch.xcmp.xn / xp) named again, on the right side
    cmp = text[text.index(".subckt comparator"):]
    cmp = cmp[:cmp.index(".ends")]
    assert re.search(r"^XA1_1 xn INP ta ", cmp, re.M) and re.search(r"^XA2_1 xp INN ta ", cmp, re.M)
    assert "a_0_99#" not in cmp and "a_1_99#" not in cmp
    # the channel top instances every block with as many nets as the block has pins
    top = (engine.ROOT / CH["files"][-1]).read_text()
    inst = re.findall(r"^X\S+\s+(.*)$", top, re.M)
    used = {}
    for line in inst:
        f = line.split()
        used[f[-1]] = len(f) - 1
    assert set(used) == set(CELLS)
    for name, n in used.items():
        assert n == len(subs[name]), name
    # no block schematic text in the extracted netlist: each block once, from its pex
    for name in CELLS:
        assert len(re.findall(rf"^\.subckt\s+{name}\s", text, re.M | re.I)) == 1, name


def test_schematic_netlist_unchanged(tmp_path):
    """--netlist schematic: csp leaf subcircuit, the block schematics in order, then the channel top."""
    text = engine.channel_netlist(SPEC, "schematic", tmp_path, tmp_path / "ch.spice").read_text()
    want = "\n".join([leaves.get("csp").spice()] + [(engine.ROOT / f).read_text()
                                                     for f in [*CH["blocks"].values(), *CH["files"]]])
    assert text == want


def test_missing_pex_is_one_line_exit_2(tmp_path):
    stub_pex(tmp_path, leave_out=("thrdac",))
    with pytest.raises(TedacError, match=r"tedac leaf --cell thrdac"):
        engine.channel_netlist(SPEC, "extracted", tmp_path, tmp_path / "ch.spice")
    p = subprocess.run([sys.executable, "-m", "tedac.cli", "bench", "standby", "--netlist", "extracted",
                        "--build", str(tmp_path)], capture_output=True, text=True)
    assert p.returncode == 2, p.stderr
    assert "tedac leaf --cell thrdac" in p.stderr and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1, p.stderr
    assert not (tmp_path / "bench-extracted" / "standby").exists()    # no half-written output


@needs_tools
def test_stub_extracted_standby_read_as_extracted(tmp_path):
    """One OP bench on the stub 'extracted' channel (the schematic in pex clothing: the same figure as the
    schematic run) goes to bench-extracted/ and `tedac spec` reports it as extracted, beside the schematic."""
    stub_pex(tmp_path)
    a = dict(corners="tt", temps="85", vdd="1.98")
    assert engine.run("standby", args(tmp_path, **a)) == 0
    assert engine.run("standby", args(tmp_path, netlist="schematic", **a)) == 0
    ext = json.loads((tmp_path / "bench-extracted" / "standby" / "results.json").read_text())
    sch = json.loads((tmp_path / "bench" / "standby" / "results.json").read_text())
    assert ext["netlist"] == "extracted" and sch["netlist"] == "schematic"
    ve, vs = ext["rows"]["standby"][0]["value"], sch["rows"]["standby"][0]["value"]
    assert abs(ve - vs) <= 1e-3 * abs(vs) + 1e-6, (ve, vs)
    ms = S.collect(tmp_path, S.load_rows())["standby"]
    assert sorted(m.netlist for m in ms) == ["extracted", "schematic"]
    line = [l for l in S.table(tmp_path)[0] if l[0] == [r for r in S.load_rows() if r["id"] == "standby"][0]["figure"]][0]
    assert line[6] == "extracted+schematic" and ("(extracted)" in line[4] or "(schematic)" in line[4])


# ---- slow: the real leaves and the whole channel on their extracted netlists ------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("chx")
    p = subprocess.run([sys.executable, "-m", "tedac.cli", "leaf", *[x for c in CELLS for x in ("--cell", c)],
                        "--short", "--jobs", "2", "-o", str(out / "leaf")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-3000:]
    return out


@needs_tools
@pytest.mark.slow
@pytest.mark.parametrize("bench", ["peaking", "sensitivity", "blr", "enc", "tot", "power", "enable", "standby",
                                   "delaycode", "threshold", "secondaries"])
def test_channel_extracted_short(bench, built):
    rc = engine.run(bench, args(built))
    res = json.loads((built / "bench-extracted" / bench / "results.json").read_text())
    assert res["netlist"] == "extracted"
    rows = {r["id"]: r for r in S.load_rows()}
    for rid, ms in res["rows"].items():
        assert ms, rid
        for m in ms:
            assert S.passes(rows[rid], m["value"]), f"{bench}: {rid} = {m['value']} at {m['at']} (extracted)"
    assert rc == 0
