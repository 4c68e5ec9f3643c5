"""deadtime: the dead-window one-shot of tot_fsm (issue 8).

CI form: the leaf signs off with its short bench (tt + the shortest-window, longest-window
and leakage corners, schematic and extracted); tot_fsm (kit cells) + deadtime at transistor
level gives one output pulse per track at tt/ss/ff (schematic) and at tt with the extracted
one-shot; the planted NEVER_BLOCK fault lets secondaries through that same bench.
Slow: every corner (5 x 3 VDD x 3 temperatures) pre and post extraction, and the combined
bench at tt/ss/ff on the extracted one-shot.
"""
from pathlib import Path

import pytest

from conftest import assert_signed_off, build_short, needs_tools, needs_yosys
from tedac import leaves
from tedac.bench import ngspice
from tedac.errors import TedacError
from tedac.flow import leafflow
from tedac.leaves import deadtime as DT
from tedac.leaves import spiceparse
from tedac.leaves.devices import Fet, Mim, Res

pytestmark = needs_tools


def test_schematic_holds_only_kit_devices():
    pins, devs = spiceparse.read(DT.SCHEMATIC, "deadtime")
    assert pins == ["START", "DONE", "VDD", "VSS"]
    kinds = [type(d) for d in devs]
    assert kinds.count(Fet) == 17 and kinds.count(Res) == 4 and kinds.count(Mim) == 1
    # every device the leaf declares is placed
    leaf = leaves.get("deadtime")
    placed = {n for c in leaf.columns for n in c if n} | set(leaf.passive_order)
    assert placed == {d.name for d in devs}


def test_schematic_refuses_an_ideal_element(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(DT.SCHEMATIC.read_text().replace("XC1 rc VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
                                                    "C1 rc VSS 0.8p"))
    with pytest.raises(TedacError):
        spiceparse.read(bad, "deadtime")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_short(tmp_path_factory, "deadtime")


def test_deadtime_signs_off_short(built):
    r, out = built
    assert_signed_off(r, out, "deadtime", files=("lvs.log",), figures=[
        "window_min", "window_max", "dd_width", "idle", "powerup_done", "window_repeat"])
    w = {f.name: f for f in r.figures}
    # the extracted rc node carries wiring and resistor-body capacitance: a longer window
    assert w["window_min"].post > w["window_min"].pre


@needs_yosys
def test_fsm_with_deadtime_one_pulse_per_track(built, tmp_path):
    r, out = built
    post = ngspice.canonical_dut(out / "deadtime" / "deadtime_pex.spice", "deadtime",
                                 leaves.get("deadtime").pins, tmp_path / "dt_post.spice")
    sch = DT.fsm_bench(tmp_path / "sch")
    ext = DT.fsm_bench(tmp_path / "ext", DT.FSM_CORNERS[:1], deadtime=post)
    for c, v in zip(DT.FSM_CORNERS + DT.FSM_CORNERS[:1], sch + ext):
        tag = f"{c['corner']}/{c['vdd']}/{c['temp']}"
        assert v["pass"] == 1.0, (tag, v)
        for k in range(1, 5):
            assert v[f"pulses_track{k}"] == 1, (tag, k, v)
        assert v["edge_delay_max"] <= 0.5, (tag, v)
        assert 180 < v["window_min"] and v["window_max"] < 400, (tag, v)
        assert v["dd_width_min"] >= 1.0, (tag, v)


@needs_yosys
def test_fault_never_block_lets_secondaries_through(tmp_path):
    v = DT.fsm_bench(tmp_path, DT.FSM_CORNERS[:1], defs="-DNEVER_BLOCK")[0]
    assert v["pass"] == 0.0
    assert v["pulses_track1"] > 1 and v["vmax_secondaries1"] > 1.0
    assert v["pulses_track4"] == 1          # only the blocking broke: the lone pulse still passes


@pytest.mark.slow
def test_deadtime_signs_off_full(tmp_path):
    r = leafflow.build(leaves.get("deadtime"), tmp_path, short=False)
    assert r.ok, leafflow.report_md(r)


@pytest.mark.slow
@needs_yosys
def test_fsm_with_extracted_deadtime_all_corners(tmp_path):
    r = leafflow.build(leaves.get("deadtime"), tmp_path / "leaf", benches=False)
    assert r.magic_drc == 0 and r.lvs.ok
    post = ngspice.canonical_dut(tmp_path / "leaf" / "deadtime" / "deadtime_pex.spice", "deadtime",
                                 leaves.get("deadtime").pins, tmp_path / "dt_post.spice")
    for c, v in zip(DT.FSM_CORNERS, DT.fsm_bench(tmp_path / "ext", deadtime=post)):
        assert v["pass"] == 1.0, (c, v)
