"""The array compiler: placement and centroids, netlister and tiler on small arrays, the
layout rules, the full sign-off of 2- and 3-bit arrays, and the planted faults."""
import math
from pathlib import Path

import pytest

from conftest import needs_tools
from tedac.compiler import array as A
from tedac.compiler import netlister, tiler
from tedac.compiler.array_faults import FAULTS
from tedac.compiler.records import Instance, Label, Rect, Records
from tedac.errors import TedacError
from tedac.tech import sky130 as T
from tedac.verify import layout_rules

UNIT = "capunit_mim_m3"


# ------------------------------------------------------------------ placement (pure Python)
@pytest.mark.parametrize("placement", A.PLACEMENTS)
@pytest.mark.parametrize("bits", range(1, 9))
def test_every_bit_gets_2_to_the_k_units_and_one_spare(bits, placement):
    pm = A.placement_map(bits, placement)
    cols, rows = A.grid_dims(bits)
    assert set(pm) == {(c, r) for c in range(cols) for r in range(rows)}
    n = A.units_per_bit(pm)
    assert n == {**{k: 2 ** k for k in range(bits)}, A.SPARE: 1}


@pytest.mark.parametrize("bits", range(1, 9))
def test_common_centroid_is_exact_for_every_bit_with_two_or_more_units(bits):
    pm = A.placement_map(bits, "common-centroid")
    cen = A.centroids(pm, (6.44, 4.98))
    for k in range(1, bits):
        assert cen[k] == pytest.approx((0.0, 0.0), abs=1e-12), k
    # the LSB and the spare share the most central point-symmetric pair: the LSB sits half that
    # pair's vector off the centre, mirrored by the spare
    x0, y0 = cen[0]
    xs, ys = cen[A.SPARE]
    assert (x0, y0) == pytest.approx((-xs, -ys))
    assert abs(x0) <= 6.44 / 2 + 1e-9 and abs(y0) <= 4.98 / 2 + 1e-9


def test_row_placement_moves_bits_off_centre_and_gradient_ranks_the_placements():
    pm = A.placement_map(5, "row")
    cen = A.centroids(pm, (6.44, 4.98))
    assert abs(cen[4][1]) > 2          # the MSB fills the lower rows
    g = {p: A.gradient_dnl(A.placement_map(5, p), 5, (6.44, 4.98), 1e-4)["dnl"] for p in A.PLACEMENTS}
    assert g["common-centroid"] < g["interdigitated"] < g["row"]
    assert g["common-centroid"] < 1e-3


def test_transfer_of_ideal_and_broken_arrays():
    t = A.transfer([1.0, 2.0, 4.0, 8.0, 16.0])
    assert t["dnl_max"] == pytest.approx(0, abs=1e-12) and t["inl_max"] == pytest.approx(0, abs=1e-12)
    assert t["monotonic"]
    t = A.transfer([1.0, 2.0, 4.0, 8.0, 15.0])     # one MSB unit lost
    assert t["dnl_max"] > 0.5
    t = A.transfer([1.0, 2.0, 4.0, 8.0, 14.0])     # two lost: code 16 below code 15
    assert not t["monotonic"]


@pytest.mark.parametrize("spec, msg", [
    (A.ArraySpec(bits=0), "--bits 0"), (A.ArraySpec(bits=9), "--bits 9"),
    (A.ArraySpec(unit="nosuch"), "--unit nosuch"), (A.ArraySpec(unit="ls_1v8_3v3"), "not a capacitor unit"),
    (A.ArraySpec(placement="spiral"), "unknown placement"), (A.ArraySpec(dummies="half"), "unknown dummies"),
    (A.ArraySpec(kind="delaycup"), "unknown array kind")])
def test_bad_specs_are_one_line_errors(spec, msg):
    with pytest.raises(TedacError, match=msg):
        spec.check()


def test_output_folder_must_be_new_empty_or_a_previous_array_build(tmp_path):
    from tedac.flow.arrayflow import MARKER, check_out
    (tmp_path / "other").mkdir()
    (tmp_path / "other" / "keep.txt").write_text("x")
    with pytest.raises(TedacError, match="not a 'tedac array' build"):
        check_out(tmp_path / "other")
    (tmp_path / "file").write_text("x")
    with pytest.raises(TedacError, match="not a folder"):
        check_out(tmp_path / "file")
    (tmp_path / "prev").mkdir()
    (tmp_path / "prev" / MARKER).write_text("")
    (tmp_path / "prev" / "report.md").write_text("")
    assert check_out(tmp_path / "prev") == tmp_path / "prev"
    assert check_out(tmp_path / "new") == tmp_path / "new"


def test_cli_bad_input_exits_2(tmp_path, capsys):
    from tedac.cli import main
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "mine.txt").write_text("")
    for argv in (["--bits", "9"], ["--unit", "nosuch"], ["--placement", "spiral"], ["--dummies", "half"],
                 ["-o", str(tmp_path / "x")]):
        assert main(["array", "delaycap", *argv]) == 2
        err = capsys.readouterr().err.strip().splitlines()
        assert len(err) == 1 and err[0].startswith("tedac: error:"), err


# ------------------------------------------------------------------ netlister and tiler (klayout.db only)
def fake_unit(path: Path) -> Path:
    """A stand-in for the unit leaf's GDS with its real geometry (met3, capm, plate, BOT strip)."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(UNIT)
    for key, box in ((T.LAYERS["met3"].gds, (420, 420, 5720, 4260)), (T.LAYERS["capm"].gds, (620, 620, 4060, 4060)),
                     (T.LAYERS["met4"].gds, (815, 815, 3865, 3865)), (T.LAYERS["met4"].gds, (5220, 480, 5700, 4200))):
        c.shapes(ly.layer(*key)).insert(db.Box(*box))
    c.shapes(ly.layer(71, 5)).insert(db.Text("TOP", db.Trans(2340, 2340)))
    ly.write(str(path))
    return path


@pytest.fixture
def unit_gds(tmp_path):
    return fake_unit(tmp_path / f"{UNIT}.gds")


@pytest.mark.parametrize("bits", [2, 3])
def test_netlister_writes_every_unit_from_the_records(bits, unit_gds):
    from tedac import leaves
    d = A.compile_array(A.ArraySpec(bits=bits), A.UnitGeom.from_gds(unit_gds, UNIT))
    text = netlister.spice(d.rec, {UNIT: leaves.get(UNIT)})
    lines = [l.split() for l in text.splitlines() if l.startswith("X")]
    cols, rows = A.grid_dims(bits)
    assert len(lines) == (cols + 2) * (rows + 2)
    assert all(l[3] == "sky130_fd_pr__cap_mim_m3_1" and "w=3.44" in l and "l=3.44" in l for l in lines)
    pairs = [(l[1], l[2]) for l in lines]
    for k in range(bits):
        assert pairs.count(("TOP", f"B{k}")) == 2 ** k
    assert pairs.count(("TOP", "VSS")) == 1                            # the spare
    assert pairs.count(("VSS", "VSS")) == (cols + 2) * (rows + 2) - cols * rows   # the dummy ring
    assert f".subckt {d.spec.cell} TOP " + " ".join(f"B{k}" for k in range(bits)) + " VSS" in text


def test_netlister_refuses_an_unconnected_leaf_pin():
    from tedac import leaves
    rec = Records("blk", ["A"], instances=[Instance("U0", UNIT, 0, 0, pins={"TOP": "A"})])
    with pytest.raises(TedacError, match="unconnected"):
        netlister.spice(rec, {UNIT: leaves.get(UNIT)})


@pytest.mark.parametrize("bits", [2, 3])
def test_tiler_references_the_leaf_and_writes_cuts_labels_and_pins(bits, unit_gds, tmp_path):
    import klayout.db as db
    d = A.compile_array(A.ArraySpec(bits=bits), A.UnitGeom.from_gds(unit_gds, UNIT))
    gds = tiler.write_gds(d.rec, tmp_path / "blk.gds", libs={UNIT: unit_gds})
    ly = db.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    assert [c.name for c in tops] == [d.spec.cell]
    top = tops[0]
    assert top.child_instances() == len(d.rec.instances)
    assert ly.cell(UNIT).shapes(ly.layer(71, 5)).is_empty()          # leaf labels stripped
    texts = sorted(s.text_string for s in top.shapes(ly.layer(70, 5)).each()) + \
        sorted(s.text_string for s in top.shapes(ly.layer(71, 5)).each())
    assert texts == sorted(["VSS"] + [f"B{k}" for k in range(bits)]) + ["TOP"]
    # every ViaRec became cuts of the kit size on the grid
    cuts = list(top.shapes(ly.layer(*T.CUTS[("met2", "met3")].gds)).each())
    assert cuts and all(s.box.width() == 200 and s.box.height() == 200 for s in cuts)
    assert all(v % 5 == 0 for s in cuts for v in (s.box.left, s.box.bottom))
    n_units = sum(1 for i in d.rec.instances)
    assert len(cuts) >= n_units


def test_tiler_makes_kit_cells_ghosts(tmp_path):
    import klayout.db as db
    rec = Records("blk", ["A"], instances=[Instance("X1", "sky130_fd_sc_hd__inv_1", 0, 0, pins={"A": "A"})],
                  rects=[Rect("met1", 0, 0, 1000, 1000, "A")],
                  labels=[Label("A", Rect("met1", 0, 0, 400, 400, "A"), 1)])
    gds = tiler.write_gds(rec, tmp_path / "blk.gds", ghosts={"sky130_fd_sc_hd__inv_1"})
    ly = db.Layout()
    ly.read(str(gds))
    inv = ly.cell("sky130_fd_sc_hd__inv_1")
    assert inv is not None and inv.bbox().empty()       # referenced by name only, no kit geometry


def test_layout_rules_pass_and_catch_a_deleted_ring_an_open_ring_and_a_missing_shield(unit_gds, tmp_path):
    spec = A.ArraySpec(bits=3)
    ug = A.UnitGeom.from_gds(unit_gds, UNIT)

    def checked(mutate=None):
        d = A.compile_array(spec, ug)
        if mutate:
            mutate(d)
        gds = tiler.write_gds(d.rec, tmp_path / "blk.gds", libs={UNIT: unit_gds})
        return layout_rules.guard_ring(gds, spec.cell), layout_rules.shield(gds, spec.cell)

    ring, sh = checked()
    assert ring.ok, ring.why
    assert sh.ok and sh.fraction == pytest.approx(1.0), sh.gaps
    ring, _ = checked(FAULTS["ring_deleted"].apply)
    assert not ring.ok and not ring.present

    def open_ring(d):
        side = [r for r in d.groups["ring"] if isinstance(r, Rect) and r.layer == "tap"][2]
        d.rec.rects.remove(side)
    ring, _ = checked(open_ring)
    assert ring.present and not ring.closed and not ring.ok
    _, sh = checked(FAULTS["shield_cut"].apply)
    assert not sh.ok and 0.5 < sh.fraction < 1.0

    def unshield_route(d):
        sheet = d.groups["shield_sheet"][0]
        d.rec.rects.remove(sheet)
        d.rec.rects.append(Rect("met5", sheet.x1, sheet.y1, sheet.x2 - 3000, sheet.y2, "VSS"))
    _, sh = checked(unshield_route)
    assert not sh.ok


# ------------------------------------------------------------------ the full flow (tools)
@pytest.fixture(scope="module")
def unit_leaf(tmp_path_factory):
    from tedac import leaves
    from tedac.flow import leafflow
    out = tmp_path_factory.mktemp("unit")
    r = leafflow.build(leaves.get(UNIT), out, benches=False)
    assert r.ok
    return out / UNIT


def _signed_off(r):
    assert r.block.magic_drc == 0, r.block.magic_why
    assert r.block.klayout_drc == 0, r.block.klayout_why
    assert r.lvs_ok, r.block.lvs
    assert r.ring.ok, r.ring.why
    assert r.shield.ok, r.shield.gaps
    assert r.dnl_ok and r.inl_ok and r.gradient_ok
    assert r.ok


@needs_tools
@pytest.mark.parametrize("bits", [2, 3])
def test_small_arrays_sign_off(bits, unit_leaf, tmp_path):
    from tedac.flow import arrayflow
    out = tmp_path / f"dly{bits}"
    r = arrayflow.run(A.ArraySpec(bits=bits), out, leaf_dir=unit_leaf)
    _signed_off(r)
    assert len(r.bit_caps) == bits
    cu = sum(r.bit_caps) / (2 ** bits - 1)
    assert 25e-15 < cu < 31e-15                        # the 25.8 fF unit plus its fringe
    for k, c in enumerate(r.bit_caps):
        assert abs(c / (2 ** k * cu) - 1) < 0.01         # ratio error < 1 %
    assert r.c_top_par > 0.9 * cu                        # the spare unit at least
    for name in ("report.md", "results.json", "layout.png", "placement.png", f"{r.cell}.gds", f"{r.cell}.spice",
                 f"{r.cell}_pex.spice", "lvs.log", arrayflow.MARKER):
        assert (out / name).exists(), name
    assert not list(tmp_path.glob(".dly*")), "the temporary build folder was left behind"


@needs_tools
def test_fault_msb_open_fails_lvs_and_dnl(unit_leaf, tmp_path):
    from tedac.flow import arrayflow
    r = arrayflow.run(A.ArraySpec(bits=3), tmp_path / "f", leaf_dir=unit_leaf, fault="msb_open")
    assert r.drc_ok
    assert not r.lvs_ok
    assert not r.dnl_ok and r.tf["dnl_max"] > 0.5
    assert not r.ok


@needs_tools
def test_fault_mim_spacing_cut_fails_drc(unit_leaf, tmp_path):
    from tedac.flow import arrayflow
    r = arrayflow.run(A.ArraySpec(bits=3), tmp_path / "f", leaf_dir=unit_leaf, fault="mim_spacing_cut")
    assert r.block.magic_drc > 0 and r.block.klayout_drc > 0
    assert any(k.startswith("capm.2") for k in r.block.klayout_why), r.block.klayout_why
    assert r.lvs_ok                      # only the spacing is wrong
    assert not r.ok


@needs_tools
def test_fault_ring_deleted_fails_the_guard_ring_check(unit_leaf, tmp_path):
    from tedac.flow import arrayflow
    r = arrayflow.run(A.ArraySpec(bits=2), tmp_path / "f", leaf_dir=unit_leaf, fault="ring_deleted")
    assert not r.ring.ok
    assert r.drc_ok and r.lvs_ok         # nothing else notices a missing ring
    assert not r.ok
