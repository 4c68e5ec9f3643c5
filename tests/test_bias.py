"""The bias leaf: sign-off in its CI form (layout checks, benches on the schematic and on the
RC-extracted netlist) and the planted fault: start-up device removed -> the start-up check fails."""
from pathlib import Path

import pytest

from conftest import assert_signed_off, build_short, needs_tools
from tedac import leaves
from tedac.faults import FAULTS, bias_startup_ok
from tedac.flow import leafflow
from tedac.leaves.devices import Pnp

pytestmark = needs_tools


def test_bias_schematic_is_the_designers():
    from tedac.leaves.base import schematic
    ref = schematic("bias")
    norm = lambda t: sorted(" ".join(x for x in l.split()[1:] if not x.startswith("mult="))
                            for l in t.splitlines() if l.startswith("X"))
    got = leaves.get("bias").spice()
    assert norm(got) == norm(ref.read_text())
    pnps = [d for d in leaves.get("bias").devices() if isinstance(d, Pnp)]
    # 1 + 8 matched, 16 dummies (all terminals VSS)
    assert sorted(d.e for d in pnps).count("E2") == 8 and [d.e for d in pnps].count("VA") == 1
    assert [d.e for d in pnps].count("VSS") == 16


def test_bias_startup_removed_fails_the_startup_check(tmp_path):
    """MST dropped: both supply ramps (1 us, 1 ms) end in the zero-current state, while the
    nominal design starts at the very same conditions."""
    bad = FAULTS["bias_no_startup"].make()
    assert not any(d.name == "MST" for d in bad.devices())
    assert any(d.name == "MST" for d in leaves.get("bias").devices())
    good = bias_startup_ok(leaves.get("bias"), tmp_path / "good")
    broken = bias_startup_ok(bad, tmp_path / "bad")
    assert good and all(ok == 1 for _, ok in good), good
    assert broken and all(ok != 1 for _, ok in broken), broken


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_short(tmp_path_factory, "bias")


def test_bias_signs_off_short(built):
    r, out = built
    assert_signed_off(r, out, "bias", files=("bias_lvs.spice",), figures=[
        ("dc", "startup_ok"), ("ramp", "startup_ok"), ("enable", "istby"), ("enable", "t_wake"),
        ("mc", "ib1_sigma")])


def test_bias_layout_holds_the_pnp_array(built):
    """25 kit pnp cells by reference; the extracted netlist has all of them."""
    _, out = built
    text = (out / "bias" / "bias_lvs.spice").read_text()
    assert text.count("sky130_fd_pr__pnp_05v5_W3p40L3p40") >= 25


@pytest.mark.slow
def test_bias_signs_off_full(tmp_path):
    r = leafflow.build(leaves.get("bias"), tmp_path, short=False)
    assert r.ok, leafflow.report_md(r)
