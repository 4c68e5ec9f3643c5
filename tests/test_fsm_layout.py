"""Digital blocks in kit standard-cell rows (issue 8, layout): LEF reading, row placement with
taps and fill, our router, and the sign-off of tot_fsm (Magic DRC, KLayout kit deck, LVS,
transistor-level bench on the extracted netlist) and trim_sr (DRC, LVS); a planted open route
must fail LVS.  Kit cells are referenced from $PDK_ROOT, never copied."""
from pathlib import Path

import pytest

from conftest import TOOLS, needs_kit, needs_tools, needs_yosys, require
from tedac.tech import sky130 as T

RTL = Path(__file__).resolve().parent.parent / "rtl"


# ------------------------------------------------------------------ LEF, placement, routing (no EDA tools)
@needs_kit
def test_lef_sizes_and_pins():
    from tedac.compiler import stdcells as SC
    inv = SC.macro("sky130_fd_sc_hd__inv_1")
    assert (inv.w, inv.h) == (1380, 2720)
    assert {l for l, _ in inv.pins["A"]} == {"li"} and {l for l, _ in inv.pins["Y"]} == {"li"}
    assert [l for l, _ in inv.pins["VPWR"]] == ["met1"]
    dff = SC.macro("sky130_fd_sc_hd__dfrtn_1")
    assert {l for l, _ in dff.pins["RESET_B"]} == {"met1"}
    assert any(l == "met1" for l, _ in dff.obs)
    assert SC.spice_pins("sky130_fd_sc_hd__and3_1") == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]


def _netlist(tmp_path, module):
    from tedac.compiler import rowcells
    from tedac.flow import digitalflow
    syn = digitalflow.synth(module, tmp_path)
    return rowcells.read_spice(syn.read_text(), module)


@needs_kit
@needs_yosys
@pytest.mark.parametrize("module", ["tot_fsm", "trim_sr"])
def test_rows_taps_fill_and_routes(tmp_path, module):
    from tedac.compiler import rowcells as RC
    nl = _netlist(tmp_path, module)
    blk = RC.build(nl)
    pl = blk.placement
    tap, rh = T.ROWS["tap_cell"], T.ROWS["row_h"]
    assert blk.cells == len(nl.gates)
    for r, row in enumerate(pl.rows):
        assert row[0].inst.cell == tap and row[-1].inst.cell == tap
        x = 0
        last_tap = 0
        for p in row:        # abutting, one orientation per row (odd rows flipped), tap spacing
            assert p.x == x and p.inst.orient == ("R0" if r % 2 == 0 else "MX")
            assert p.inst.y == r * rh + (rh if r % 2 else 0)
            if p.inst.cell == tap:
                last_tap = p.x + p.macro.w
            elif p.gate:
                assert p.x + p.macro.w - last_tap <= T.ROWS["tap_pitch"]
            x += p.macro.w
        assert x == pl.width          # every row closed with fill to the same width
    # every connected pin has exactly one access point on its net's tree; no node in another net's halo
    owner = {}
    for net, rn in blk.routes.items():
        for n in rn.nodes:
            assert owner.setdefault(n, net) == net
    for net, rn in blk.routes.items():
        for n in rn.nodes:
            for h in RC.Grid.halo(n):
                assert owner.get(h, net) == net, (net, n, owner.get(h))
    keys = {t.key for t in blk.terminals if t.net in blk.routes}
    assert keys == {k for rn in blk.routes.values() for k in rn.access}
    for t in blk.terminals:
        if t.net in blk.routes:
            assert (2, *blk.routes[t.net].access[t.key]) in blk.routes[t.net].nodes
    labels = {l.net for l in blk.rec.labels}
    aliased = {a for a, _ in nl.aliases}
    assert labels == (set(nl.ports) - aliased) | {"VPWR", "VGND"}


# ------------------------------------------------------------------ sign-off (EDA tools)
@pytest.fixture(scope="module")
def fsm(tmp_path_factory):
    require(*TOOLS, "yosys")
    from tedac.flow import digitalflow
    out = tmp_path_factory.mktemp("digital") / "tot_fsm"
    return digitalflow.build("tot_fsm", out), out


@needs_tools
def test_tot_fsm_drc_clean(fsm):
    res, out = fsm
    assert res.magic_drc == 0, res.magic_why
    assert res.klayout_drc == 0, res.klayout_why
    assert "FEOL section" in (out / "klayout_drc.log").read_text()   # the deck really ran the rules


@needs_tools
def test_tot_fsm_lvs_match(fsm):
    res, out = fsm
    assert res.lvs and res.lvs.ok, (out / "lvs.log").read_text()[-3000:]
    log = (out / "lvs.log").read_text()
    # hierarchical: the kit cells matched as subcircuits, then the block
    assert "Device classes sky130_fd_sc_hd__dfrtn_1 and sky130_fd_sc_hd__dfrtn_1 are equivalent" in log
    assert "Device classes tot_fsm and tot_fsm are equivalent" in log


@needs_tools
def test_tot_fsm_extracted_bench_one_pulse_per_track(fsm):
    res, out = fsm
    assert res.sim_pass, res.sim
    assert (res.sim["pulses_track1"], res.sim["pulses_track2"], res.sim["pulses_track3"]) == (1, 1, 1)
    dut = (out / "bench" / "dut.spice").read_text()
    assert "sky130_fd_pr__nfet_01v8" in dut and "\nC" in dut      # transistors and parasitics, extracted


@needs_tools
def test_kit_cells_referenced_not_copied(fsm):
    import klayout.db as db
    res, out = fsm
    ly = db.Layout()
    ly.read(str(out / "tot_fsm.gds"))
    kit = [c for c in ly.each_cell() if c.name.startswith("sky130_fd_sc_hd__")]
    assert kit and all(c.is_empty() for c in kit)           # names only, no kit geometry
    assert not list(out.glob("sky130_fd_sc_hd__*.mag"))
    assert "use sky130_fd_sc_hd__dfrtn_1" in (out / "tot_fsm.mag").read_text()


@needs_tools
def test_open_route_fails_lvs(tmp_path):
    require(*TOOLS, "yosys")
    from tedac.flow import digitalflow
    res = digitalflow.build("tot_fsm", tmp_path / "open", fault="open-route", sim=False)
    assert any("PLANTED FAULT open-route" in n for n in res.notes)
    assert res.magic_drc == 0 and res.klayout_drc == 0     # an open is no DRC error ...
    assert not res.lvs.ok and not res.ok                   # ... LVS catches it


@needs_tools
def test_trim_sr_drc_lvs(tmp_path):
    require(*TOOLS, "yosys")
    from tedac.flow import digitalflow
    res = digitalflow.build("trim_sr", tmp_path / "trim_sr")
    assert res.cells == 37
    assert res.magic_drc == 0 and res.klayout_drc == 0, (res.magic_why, res.klayout_why)
    assert res.lvs.ok
    assert res.ok
