"""Leaf sign-off in its CI form, and the planted faults the flow must catch."""
import math

import pytest

from conftest import needs_tools
from tedac import leaves
from tedac.faults import FAULTS
from tedac.flow import leafflow

pytestmark = needs_tools


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("leaf")
    return {c: leafflow.build(leaves.get(c), out, short=True) for c in ("capunit_mim_m3", "ls_1v8_3v3")}, out


@pytest.mark.parametrize("cell", ["capunit_mim_m3", "ls_1v8_3v3"])
def test_leaf_signs_off_short(built, cell):
    res, out = built
    r = res[cell]
    assert r.magic_drc == 0, r.magic_why
    assert r.klayout_drc == 0, r.klayout_why
    assert r.lvs.ok, r.lvs
    assert r.figures, "a leaf with benches must report figures"
    probs = r.figure_problems()          # every figure at every condition; failures only as listed in specs/unmet.yaml
    assert not probs, "\n".join(probs)
    for name in ("report.md", "results.json", f"{cell}.gds", f"{cell}.tcl", f"{cell}_lvs.spice",
                 f"{cell}_pex.spice", "lvs.log", "klayout_drc.lyrdb"):
        assert (out / cell / name).exists(), name


def test_capunit_value_matches_the_unit_decision(built):
    res, _ = built
    f = [f for f in res["capunit_mim_m3"].figures if f.name == "c_unit"][0]
    assert 24 < f.pre < 28          # 3.44 x 3.44 um -> 25.8 fF (docs/spec-analysis.md)
    assert f.post > f.pre            # the extracted unit carries its fringe and plate parasitics


def test_ls_extracted_is_slower_than_schematic(built):
    res, _ = built
    f = [f for f in res["ls_1v8_3v3"].figures if f.name == "tpd"][0]
    assert f.post > f.pre            # parasitics must show up, or extraction lost them


def test_fault_moved_shape_breaks_drc(tmp_path):
    r = leafflow.build(FAULTS["ls_moved_track"].make(), tmp_path, benches=False)
    assert r.magic_drc > 0 and r.klayout_drc > 0


def test_fault_missized_device_breaks_lvs(tmp_path):
    r = leafflow.build(FAULTS["ls_missized_mln1"].make(), tmp_path, benches=False)
    assert r.magic_drc == 0      # only the size differs
    assert not r.lvs.ok
    assert r.lvs.property_errors or not r.lvs.match


def test_fault_halved_pulldown_fails_at_ss_1v62(tmp_path):
    leaf = FAULTS["ls_halved_pulldown"].make()
    ref = tmp_path / "ls.spice"
    ref.write_text(leaf.spice())
    runs = leafflow.run_benches(leaf, ref, tmp_path, "fault", short=True, jobs=None)["ls"]
    slow = [(c, r) for c, r in runs if c["corner"] == "ss" and c["vdd"] == 1.62]
    assert slow
    failed = [c for c, r in slow if math.isnan(r.get("tpd", math.nan)) or r["tpd"] > 2e-9]
    assert failed, "halving the shifter pull-downs must fail the 2 ns delay at ss, 1.62 V"
    # and the healthy design passes the very same conditions
    good = leaves.get("ls_1v8_3v3")
    ref.write_text(good.spice())
    runs = leafflow.run_benches(good, ref, tmp_path, "good", short=True, jobs=None)["ls"]
    assert all(r["tpd"] <= 2e-9 for c, r in runs)


def test_schematic_matches_the_designers_reference():
    from pathlib import Path
    from tedac.leaves.base import schematic
    ref = schematic("ls_1v8_3v3")
    want = sorted(l.split(None, 1)[1] for l in ref.read_text().splitlines() if l.startswith("X"))
    got = sorted(l.split(None, 1)[1] for l in leaves.get("ls_1v8_3v3").spice().splitlines() if l.startswith("X"))
    assert got == want


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["capunit_mim_m3", "ls_1v8_3v3"])
def test_leaf_signs_off_full(tmp_path, cell):
    r = leafflow.build(leaves.get(cell), tmp_path, short=False)
    assert r.ok, leafflow.report_md(r)


def test_campaign_covers_the_briefs_faults():
    from tedac.faults import CAMPAIGN
    names = {c[0] for c in CAMPAIGN}
    # the brief: MSB unconnected, LS pull-down halved, preamp input halved, MiM spacing cut,
    # opened ToT route, deleted guard ring
    for n in ("msb_open", "ls_halved_pulldown", "csp_input_halved", "mim_spacing_cut", "tot_route_open",
              "ring_deleted"):
        assert n in names


def test_never_block_fault_is_caught(tmp_path):
    from tedac.faults import _never_block
    caught, detail = _never_block(tmp_path)
    assert caught, detail


def test_tot_route_open_is_caught(tmp_path):
    from tedac.faults import _tot_open
    caught, detail = _tot_open(tmp_path)
    assert caught, detail
