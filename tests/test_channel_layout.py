"""The assembled channel (`tedac channel`): layout from records, DRC, LVS, extraction.

CI: the whole flow once (leaves built with benches off, and the flat RC extraction of the channel):
Magic DRC 0 and the KLayout kit deck 0 on the whole channel, hierarchical LVS match with every leaf
subcircuit compared (no black box of our cells); R on every signal net of the extraction, and the
channel benches' short form at tt on that extracted netlist (`--netlist extracted`: peaking, sensitivity
and BLR at 5, 20 and 100 fC, ENC), beside the schematic's.  Slow: a planted open (one met4 drop deleted)
that LVS must catch.
"""
import json
import re
import types

import subprocess
import sys

import pytest

from conftest import assert_layout_clean, needs_tools


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from tedac.flow import channelflow
    root = tmp_path_factory.mktemp("channel")
    res = channelflow.run(root / "ch", pex=True)
    return res, root


def test_bad_bits_exit_2(tmp_path):
    out = tmp_path / "ch"
    p = subprocess.run([sys.executable, "-m", "tedac.cli", "channel", "--delay-bits", "4", "-o", str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert len(p.stderr.strip().splitlines()) == 1 and "only --delay-bits 5" in p.stderr
    assert not out.exists()


def test_records_and_netlist():
    """The top netlist is written from the records: every leaf pin connected, pins reach a leaf."""
    from tedac.compiler import channel as CH, netlister
    from tedac.compiler.records import Instance, Records
    conns = CH.connections()
    rec = Records(CH.CELL, list(CH.PINS))
    for inst, cell, orient in CH.FLOORPLAN:
        rec.instances.append(Instance(inst, cell, 0, 0, orient, pins=conns[inst]))
    pins = {cell: list(conns[inst]) for inst, cell, _ in CH.FLOORPLAN}
    text = netlister.hier_spice(rec, pins)
    assert text.count("\nX") == len(CH.FLOORPLAN)
    nets = {}
    for c in conns.values():
        for n in c.values():
            nets[n] = nets.get(n, 0) + 1
    lone = [n for n, k in nets.items() if k < 2 and n not in CH.PINS]
    assert not lone, lone                       # every internal net joins two leaf pins or more
    lower = {}
    for n in nets:
        lower.setdefault(n.lower(), set()).add(n)
    assert all(len(v) == 1 for v in lower.values()), "net names differing by case only (SPICE is not case-sensitive)"


def test_floorplan_choice():
    """The floorplan follows the leaves' sizes (read from their GDS): a compact thrdac goes into a stacked
    column of the lower row, a long one alone in the lower row; every candidate holds every leaf once."""
    from tedac.compiler import channel as CH
    names = sorted(i for i, _, _ in CH.FLOORPLAN)
    assert len(names) == len(set(names)) == len(CH.connections())
    for rows in CH.CANDIDATES.values():
        assert sorted(i for i, _, _ in CH._leaves(rows)) == names
    sizes = {"accouple": (98, 149), "biasgen": (71, 64), "buffer": (58, 75), "comparator": (100, 32),
             "csp": (197, 153), "deadtime": (40, 60), "delay": (84, 119), "ls_1v8_3v3": (96, 36),
             "shaper": (183, 62), "tot_fsm": (17, 7), "trim_sr": (42, 23)}

    def geoms(thrdac):
        out = {}
        for c, (w, h) in {**sizes, "thrdac": thrdac}.items():
            out[c] = CH.LeafGeom(c, (0, 0, w * 1000, h * 1000), {}, {})
        return out
    assert CH.choose_floorplan(geoms((250, 80))).startswith("stacked")
    assert CH.choose_floorplan(geoms((228, 88))).startswith("stacked")
    assert CH.choose_floorplan(geoms((995, 74))) == "long"
    # no two leaves overlap in any candidate (placement only)
    g = geoms((250, 80))
    for rows in CH.CANDIDATES.values():
        for side in ("upper", "lower"):
            boxes = [e[5].bbox for e in CH._place_side(rows, side, g)]
            for i, a in enumerate(boxes):
                for b in boxes[i + 1:]:
                    assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (a, b)


@needs_tools
def test_channel_drc_lvs(built):
    res, root = built
    assert_layout_clean(res)
    log = (root / "ch" / "lvs.log").read_text()
    # every leaf was compared as a subcircuit of its own (hierarchical LVS, not black boxes)
    for cell in ("csp", "biasgen", "accouple", "buffer", "delay", "shaper", "comparator", "thrdac",
                 "tot_fsm", "deadtime", "trim_sr", "ls_1v8_3v3"):
        assert f"Circuit 1: {cell} " in log, cell
    assert log.count("match uniquely") >= 13
    for name in ("channel.gds", "channel.spice", "report.md", "results.json"):
        assert (root / "ch" / name).exists(), name


def _parts(text: str) -> dict[str, list[str]]:
    """subcircuit -> its sorted element lines (instances and devices with their nets and sizes)."""
    import re
    out, cur = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            cur = " ".join(f[1:])
            out[cur] = []
        elif f and f[0].lower() == ".ends":
            cur = None
        elif cur and f and not line.startswith("*"):
            out[cur].append(" ".join(f))
    return {k: sorted(v) for k, v in out.items()}


@needs_tools
def test_bench_dut_is_the_lvs_reference(built, tmp_path):
    """The channel that is benched is the channel that is drawn: the netlist every channel bench includes
    (tedac bench, schematic) is the text of the LVS reference that the channel layout matched -- the same
    subcircuits (trim_sr, tot_fsm, deadtime and ls_1v8_3v3 among them), the same devices and sizes, the
    same channel top (instances and connections)."""
    from tedac.bench import engine
    _, root = built
    ref = (root / "ch" / "channel.spice").read_text()
    dut = engine.channel_netlist(engine.load_spec(), "schematic", tmp_path, tmp_path / "dut.spice").read_text()
    a, b = _parts(dut), _parts(ref)
    assert sorted(a) == sorted(b)
    for sub in a:
        assert a[sub] == b[sub], sub
    assert dut == ref
    top = next(k for k in a if k.startswith("channel "))
    cells = {line.split()[-1] for line in a[top]}
    assert {"trim_sr", "tot_fsm", "deadtime", "ls_1v8_3v3", "csp", "comparator"} <= cells


@needs_tools
def test_rc_extraction_has_r_on_every_signal_net(built):
    """The channel's flat RC extraction: resistance on every net with a device but the three supplies (lumped),
    the channel's own nets named as the decks read them, the reduction keeping every device."""
    res, root = built
    p = res.pex
    assert p["nets_without_r"] == ["VDD", "VDDIO", "VSS"], p["nets_without_r"][:10]
    assert p["nets_with_r"] == p["nets"] - 3 and p["nets"] > 600
    assert p["devices"] == p["unreduced"]["devices"] and p["res"] < p["unreduced"]["res"]
    text = (root / "ch" / "channel_pex.spice").read_text()
    for net in ("cspo", "a", "v", "d", "thp", "thn", "vbl", "tot_out", "cmp_tot", "ch_en", "D0", "T5", "R4"):
        assert re.search(rf"\s{net}(\s|$)", text), net
    assert re.search(r"^\.subckt channel_rc ", text, re.M)


def _bench_args(build, **kw):
    a = dict(short=True, corners="tt", charge=None, temps="27", vdd="1.8", mc=0, seed=1, jobs=3,
             netlist="extracted", input=None, build=str(build))
    a.update(kw)
    return types.SimpleNamespace(**a)


@needs_tools
def test_extracted_channel_short_form(built):
    """The drawn channel, extracted, on the channel benches: peaking, sensitivity and BLR at tt, 5, 20 and
    100 fC (the tot bench judges them from one run per charge), in bench-extracted/.  A failing figure is in
    specs/unmet.yaml with `netlist: extracted` (the bench's exit code is the ledger's judgment)."""
    from tedac import spec as S
    from tedac.bench import engine
    _, root = built
    rc = engine.run("tot", _bench_args(root, charge="5,20,100"))
    res = json.loads((root / "bench-extracted" / "tot" / "results.json").read_text())
    assert res["netlist"] == "extracted"
    for rid in ("sensitivity", "peaking", "blr"):
        ms = res["rows"][rid]
        assert [m["at"] for m in ms] == [f"tt {q} fC 27 C 1.8 V" for q in (5, 20, 100)], rid
        assert all(m["netlist"] == "extracted" and m["value"] is not None for m in ms), rid
    # the sensitivity is a real pulse (a dead or disconnected channel reads far outside 4.8-7.2 mV/fC)
    assert all(4.0 < m["value"] < 8.0 for m in res["rows"]["sensitivity"])
    got = S.collect(root, S.load_rows())["peaking"]
    assert {m.netlist for m in got} == {"extracted"}
    assert rc == 0


@needs_tools
def test_extracted_channel_enc(built):
    """ENC at tt/27 C/1.8 V on the extracted channel (.noise on the flat RC netlist, ~11 min of ngspice): a
    number (the DC point found, the gain a pulse's, not the kickback spike's), judged with the ledger."""
    from tedac.bench import engine
    _, root = built
    rc = engine.run("enc", _bench_args(root, charge="5", jobs=1))
    res = json.loads((root / "bench-extracted" / "enc" / "results.json").read_text())
    (m,) = res["rows"]["enc"]
    assert m["netlist"] == "extracted" and m["at"] == "tt 5 fC 27 C 1.8 V"
    assert m["value"] is not None and 400 < m["value"] < 5000, m
    assert rc == 0


@needs_tools
@pytest.mark.slow
def test_channel_open_fault(built, tmp_path):
    from tedac.flow import channelflow
    _, root = built
    leaf_dir = root / "ch" / "leaf"
    f = channelflow.run(tmp_path / "fault", leaf_dir=leaf_dir, pex=False, fault="open-drop")
    assert not (f.lvs and f.lvs.ok), "LVS did not catch the deleted drop"
