"""The channel on the blocks' RC-extracted netlists (`tedac bench NAME --netlist extracted`).

CI (cheap): the netlist assembly from stub pex files (each cell's schematic written the way Magic
writes an extraction: another subcircuit name and its ports in another order) -- every cell of the channel
(the standard-cell blocks too) comes from <build>/leaf/NAME/NAME_pex.spice with the schematic's pin order,
which is the order the channel top's instance lines use; the schematic netlist is compiler/channel.netlist
(the layout's LVS reference); a missing pex is a one-line error naming `tedac leaf --cell NAME` (exit 2); and one operating-point bench (standby) on the stub 'extracted' channel
lands in bench-extracted/, where `tedac spec` reads it as extracted, beside the schematic run.
Slow: the real channel built (`tedac channel`: layout, LVS, flat RC extraction) and every channel bench run
on its extracted netlist (CI runs the tot and ENC benches at tt on it: tests/test_channel_layout.py)."""
from __future__ import annotations

import json
import re
import subprocess
import sys
import types
from pathlib import Path

import pytest

from conftest import needs_tools, needs_yosys
from tedac import leaves
from tedac.compiler import channel as CHC
from tedac.flow import digitalflow
from tedac.leaves.base import schematic
from tedac import spec as S
from tedac.bench import engine
from tedac.errors import TedacError

SPEC = engine.load_spec()
CH = SPEC["channel"]
CELLS = CHC.cells()
ANALOG = [c for c in CELLS if c not in CHC.DIGITAL]


def args(build, **kw):
    a = dict(short=True, corners=None, charge=None, temps=None, vdd=None, mc=0, seed=1, jobs=2,
             netlist="extracted", input=None, build=str(build))
    a.update(kw)
    return types.SimpleNamespace(**a)


def subckts(text: str) -> dict[str, list[str]]:
    text = re.sub(r"\n\+", " ", text)
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.M | re.I)}


def schematic_refs(tmp: Path) -> dict[str, str]:
    """Every channel cell's schematic subcircuit as the benches take it (the analog leaves' spice(), the
    standard-cell blocks synthesized and made LVS references)."""
    out = {}
    for name in CELLS:
        if name in CHC.DIGITAL:
            d = tmp / f"syn_{name}"
            d.mkdir(exist_ok=True)
            out[name] = digitalflow.reference(digitalflow.synth(name, d), name, d / "ref.spice").read_text()
        else:
            out[name] = leaves.get(name).spice()
    return out


def stub_pex(build: Path, refs: dict[str, str], leave_out=()) -> None:
    """<build>/leaf/NAME/NAME_pex.spice for every channel cell: its schematic subcircuit renamed and its
    ports reversed (Magic's port order is arbitrary); the standard-cell blocks' in pex/ as the digital flow
    writes them."""
    for name in CELLS:
        if name in leave_out:
            continue
        text = re.sub(r"\n\+", " ", re.sub(r"^\.include .*$", "", refs[name], flags=re.M))
        m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
        ports = m.group(1).split()[::-1]
        text = text[:m.start()] + f".subckt {name}_flat {' '.join(ports)}" + text[m.end():]
        text = re.sub(rf"^\.ends\s+{name}\s*$", f".ends {name}_flat", text, flags=re.M | re.I)
        for k, node in enumerate(CH.get("probes", {}).get(name, {})):   # internal nets as Magic names them
            text = re.sub(rf"(?<=\s){node}(?=\s|$)", f"a_{k}_99#", text)
        d = build / "leaf" / name / ("pex" if name in CHC.DIGITAL else "")
        d.mkdir(parents=True)
        (d / f"{name}_pex.spice").write_text(f"* stub pex {name}\n" + text)
    # the channel's own extraction (tedac channel: <build>/ch/channel_pex.spice): a stub with the channel top's
    # instances of the leaves (the real one is flat), renamed and its ports reversed as Magic may write them
    pins = {c: (leaves.get(c).pins if c in ANALOG else digitalflow.ref_pins(refs[c], c)) for c in CELLS}
    top = CHC.netlist(refs, pins)
    top = top[top.index(f".subckt {CHC.CELL} "):]
    top = re.sub(r"\n\+", " ", top[:top.index(".ends") + len(".ends")])
    head, body = top.split("\n", 1)
    (build / "ch").mkdir(exist_ok=True)
    (build / "ch" / f"{CHC.CELL}_pex.spice").write_text(
        f"* stub pex channel\n.subckt {CHC.CELL}_rc {' '.join(CHC.PINS[::-1])}\n" + body + "\n")


@pytest.fixture(scope="module")
def refs(tmp_path_factory):
    return schematic_refs(tmp_path_factory.mktemp("refs"))


def test_blocks_are_leaves_with_the_schematic_pins():
    """Every analog block of the channel is a leaf whose pins are its designer schematic's .subckt pins."""
    for name in ANALOG:
        got = subckts(schematic(name).read_text())
        assert got[name] == leaves.get(name).pins, name


@needs_yosys
def test_extracted_assembly_pin_order(tmp_path, refs):
    stub_pex(tmp_path, refs)
    text = engine.channel_netlist(SPEC, "extracted", tmp_path, tmp_path / "ch.spice").read_text()
    subs = subckts(text)
    for name in CELLS:
        want = leaves.get(name).pins if name in ANALOG else digitalflow.ref_pins(refs[name], name)
        assert subs[name] == want, name          # renamed, schematic pin order restored
        assert f".subckt {name}_flat" not in text
        assert f"* stub pex {name}\n" in text                   # taken from the pex, not the schematic
    # the internal nets the decks read (threshold: xch.xcmp.xn / xp) named again, on the right side
    cmp = text[text.index(".subckt comparator"):]
    cmp = cmp[:cmp.index(".ends")]
    assert re.search(r"^XA1 xn INP ta ", cmp, re.M) and re.search(r"^XA2 xp INN ta ", cmp, re.M)
    assert "a_0_99#" not in cmp and "a_1_99#" not in cmp
    # the channel top instances every cell with as many nets as the cell has pins
    top = text[text.index(f".subckt {CHC.CELL} "):]
    top = top[:top.index(".ends")]
    assert top.splitlines()[0].split()[2:] == CHC.PINS          # the channel's pins in order
    assert "* stub pex channel" in text                          # the channel's own extraction
    used = {line.split()[-1]: len(line.split()) - 2 for line in top.splitlines() if line.startswith("X")}
    assert set(used) == set(CELLS)
    for name, n in used.items():
        assert n == len(subs[name]), name
    # no schematic text in the extracted netlist: each cell once, from its pex
    for name in CELLS:
        assert len(re.findall(rf"^\.subckt\s+{name}\s", text, re.M | re.I)) == 1, name


@needs_yosys
def test_schematic_netlist_is_the_channel_netlist(tmp_path, refs):
    """--netlist schematic: compiler/channel.netlist of the leaves' schematic subcircuits, the very text
    `tedac channel` writes as the LVS reference (tests/test_channel_layout.py compares the two files)."""
    text = engine.channel_netlist(SPEC, "schematic", tmp_path, tmp_path / "ch.spice").read_text()
    pins = {c: (leaves.get(c).pins if c in ANALOG else digitalflow.ref_pins(refs[c], c)) for c in CELLS}
    assert text == CHC.netlist(refs, pins)
    top = text[text.index(f".subckt {CHC.CELL} "):]
    assert top.splitlines()[0].split()[2:] == CHC.PINS
    for inst in ("Xsr", "Xfsm", "Xdt", "Xls"):       # the drawn channel's digital and pad-side cells are in it
        assert re.search(rf"^{inst} ", top, re.M), inst


def test_missing_channel_extraction_is_an_error(tmp_path):
    stub_pex(tmp_path, schematic_refs(tmp_path))
    (tmp_path / "ch" / f"{CHC.CELL}_pex.spice").unlink()
    with pytest.raises(TedacError, match=r"tedac channel -o"):
        engine.channel_netlist(SPEC, "extracted", tmp_path, tmp_path / "ch.spice")


def test_missing_pex_is_one_line_exit_2(tmp_path):
    stub_pex(tmp_path, schematic_refs(tmp_path), leave_out=("thrdac",))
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
    stub_pex(tmp_path, schematic_refs(tmp_path))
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
    # schematic and extracted side by side: both columns measured, at the same condition
    assert line[3] != "not measured" and line[5] != "not measured" and line[4] == line[6]


# ---- slow: the real leaves and the whole channel on their extracted netlists ------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("chx")
    p = subprocess.run([sys.executable, "-m", "tedac.cli", "channel", "-o", str(out / "ch")],
                       capture_output=True, text=True)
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
