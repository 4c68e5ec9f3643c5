"""The four-channel tile core (`tedac tile`): floorplan records, layout sign-off, measured area.

CI: the whole flow once without the RC extraction (leaves built here with benches off, about 3 min on
2 cores): Magic DRC 0 and the KLayout kit deck 0 on the whole tile, hierarchical LVS match with every
leaf, the channel and the tile compared as subcircuits; the core area read by `tedac spec` (row tile_area).
"""
import json
import subprocess
import sys

import pytest

from conftest import assert_layout_clean, assert_meets_or_listed, needs_tools
from tedac import spec as S
from tedac.compiler import channel as CH
from tedac.compiler import tile as TI


def _one_line_exit_2(p):
    assert p.returncode == 2, p.stderr
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and "Traceback" not in p.stderr, p.stderr
    return lines[0]


def test_bad_options_exit_2(tmp_path):
    out = tmp_path / "t"
    msg = _one_line_exit_2(subprocess.run([sys.executable, "-m", "tedac.cli", "tile", "--leaf-dir",
                                           str(tmp_path / "nosuch"), "-o", str(out)], capture_output=True, text=True))
    assert "--leaf-dir" in msg and "missing" in msg
    assert not out.exists()
    _one_line_exit_2(subprocess.run([sys.executable, "-m", "tedac.cli", "tile", "--frobnicate", "-o", str(out)],
                                    capture_output=True, text=True))
    assert not out.exists()


def test_connections():
    """Every channel and bias pin is connected; shared nets join all four channels, per-channel nets one;
    the configuration chain runs SDI -> ch0 -> ch1 -> ch2 -> ch3 -> SDO; each bias feeds its own channel."""
    from tedac import leaves
    from tedac.compiler import netlister
    from tedac.compiler.records import Instance, Records
    conns = TI.connections()
    for k in range(TI.NCH):
        assert set(conns[f"Xch{k}"]) == set(CH.PINS)
        assert set(conns[f"Xbias{k}"]) == set(leaves.get("bias").pins)
        assert conns[f"Xbias{k}"]["IB1"] == conns[f"Xch{k}"]["IBIAS"] == f"IBIAS{k}"
        assert conns[f"Xbias{k}"]["IB2"] == conns[f"Xch{k}"]["IBSP"] == f"IBSP{k}"
    for k in range(TI.NCH - 1):
        assert conns[f"Xch{k}"]["SDO"] == conns[f"Xch{k + 1}"]["SDI"]
    assert conns["Xch0"]["SDI"] == "SDI" and conns[f"Xch{TI.NCH - 1}"]["SDO"] == "SDO"
    uses = {}
    for c in conns.values():
        for n in c.values():
            uses[n] = uses.get(n, 0) + 1
    for n in ("VDD", "VSS"):
        assert uses[n] == 2 * TI.NCH
    for n in ("VDDIO", "TP", "RST_N", "SCLK", "SLD", "BIAS_EN"):
        assert uses[n] == TI.NCH, n
    for k in range(TI.NCH):
        for p in ("IN", "SHP", "SHN", "TOT", "TP_EN"):
            assert uses[f"{p}{k}"] == 1
    assert not [n for n, u in uses.items() if u < 2 and n not in TI.PINS]     # internal nets join two pins
    assert len({p.lower() for p in TI.PINS}) == len(TI.PINS)
    rec = Records(TI.CELL, list(TI.PINS))
    for inst, pins in conns.items():
        rec.instances.append(Instance(inst, CH.CELL if inst.startswith("Xch") else TI.BIAS, 0, 0, pins=pins))
    text = netlister.hier_spice(rec, {CH.CELL: list(CH.PINS), TI.BIAS: list(leaves.get("bias").pins)})
    assert text.count("\nXch") == TI.NCH and text.count("\nXbias") == TI.NCH


def test_spec_reads_tile_area(tmp_path):
    d = tmp_path / "tile"
    d.mkdir()
    (d / "results.json").write_text(json.dumps({"cell": "tile", "ok": True, "area_mm2": 0.5,
                                                "size_um": [1000, 500]}))
    ms = S.collect(tmp_path, S.load_rows())["tile_area"]
    assert [(m.value, m.netlist) for m in ms] == [(0.5, "layout")]
    row = [r for r in S.load_rows() if r["id"] == "tile_area"][0]
    assert S.passes(row, 0.5) and not S.passes(row, 0.61)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from tedac.flow import tileflow
    root = tmp_path_factory.mktemp("tile")
    res = tileflow.run(root / "tile", pex=False)
    return res, root / "tile"


@needs_tools
def test_tile_drc_lvs(built):
    res, out = built
    assert_layout_clean(res)
    log = (out / "lvs.log").read_text()
    for cell in [c for _, c, _ in CH.FLOORPLAN] + ["bias", "channel", "tile"]:
        assert f"Circuit 1: {cell} " in log, cell
    for name in ("tile.gds", "tile.spice", "report.md", "results.json", "channel/channel.gds"):
        assert (out / name).exists(), name


@needs_tools
def test_tile_floorplan(built):
    """The compiled GDS: four channels and four bias cores, no two instances overlapping, a label for
    every tile pin."""
    import klayout.db as db
    _, out = built
    ly = db.Layout()
    ly.read(str(out / "tile.gds"))
    top = ly.cell("tile")
    boxes = [(ly.cell(i.cell_index).name, i.bbox()) for i in top.each_inst()]
    assert sorted(n for n, _ in boxes) == ["bias"] * 4 + ["channel"] * 4
    for i, (_, a) in enumerate(boxes):
        for _, b in boxes[i + 1:]:
            assert not a.overlaps(b), (a, b)
    texts = set()
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text():
                texts.add(s.text.string)
    assert texts == set(TI.PINS)


@needs_tools
def test_tile_area_measured(built):
    res, out = built
    data = json.loads((out / "results.json").read_text())
    assert data["area_mm2"] == pytest.approx(res.area_mm2) and res.area_mm2 > 0
    ms = S.collect(out.parent, S.load_rows())["tile_area"]
    assert [m.netlist for m in ms] == ["layout"] and ms[0].value == pytest.approx(res.area_mm2)


@needs_tools
def test_tile_area_meets_spec_or_listed(built):
    """Row tile_area judged like every row: today's 0.685 mm2 fails 0.6 and is listed in specs/unmet.yaml
    (reason and plan there); the entry goes when the area passes."""
    _, out = built
    assert_meets_or_listed({"tile_area": S.collect(out.parent, S.load_rows())["tile_area"]})
