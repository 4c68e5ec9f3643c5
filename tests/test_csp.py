"""The csp leaf: sign-off in its CI form (layout checks, benches on the schematic and on the
RC-extracted netlist) and the planted halved-input fault, which the ENC check must catch."""
import math

import pytest

from conftest import assert_signed_off, build_short, needs_tools
from tedac import leaves
from tedac.faults import FAULTS, csp_enc_at_fault_corner
from tedac.flow import leafflow

pytestmark = needs_tools


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build_short(tmp_path_factory, "csp")


def test_csp_signs_off_short(built):
    r, out = built
    assert_signed_off(r, out, "csp", files=("csp_lvs.spice",), figures=[
        ("gain", "gain_fit"), ("gain", "lin_err_pct"), ("gain", "rise_max"), ("gain", "overshoot"),
        ("noise", "enc"), ("noise_5p", "enc"), ("noise_20p", "enc"), ("recovery", "rec_err_pct"),
        ("enable", "istby_vdd"), ("enable", "t_settle"), ("mc", "vout_sigma")])


def test_csp_extraction_is_seen_by_the_benches(built):
    r, _ = built
    enc = [f for f in r.figures if (f.bench, f.name) == ("noise", "enc")][0]
    rise = [f for f in r.figures if (f.bench, f.name) == ("gain", "rise_max")][0]
    # the input node's extracted wiring adds capacitance: ENC and rise may not drop
    assert enc.post > enc.pre * 0.995 and rise.post > rise.pre * 0.995


def test_csp_schematic_is_the_designers():
    from pathlib import Path
    from tedac.leaves.base import schematic
    ref = schematic("csp")
    norm = lambda t: sorted(" ".join(l.split()[1:]) for l in t.splitlines() if l.startswith("X"))
    want = norm(ref.read_text())
    got = norm(leaves.get("csp").spice())
    assert len(got) == 47 and got == want


def test_csp_input_halved_fails_enc(tmp_path):
    """M1 114 -> 57 fingers, M4 4 -> 2, XRBLB dropped: ENC rises above the csp's budget at
    ff/1.62 V/85 C, while the nominal design passes at the very same condition."""
    bad = FAULTS["csp_input_halved"].make()
    assert {d.name: d.nf for d in bad.devices() if d.name in ("M1", "M4")} == {"M1": 57, "M4": 2}
    assert not any(d.name == "RBLB" for d in bad.devices())
    lim = [b for b in bad.benches() if b.name == "noise"][0].figures["enc"][1]
    enc_bad = csp_enc_at_fault_corner(bad, tmp_path / "bad")
    enc_good = csp_enc_at_fault_corner(leaves.get("csp"), tmp_path / "good")
    assert enc_good <= lim, f"nominal ENC {enc_good:.0f} e-"
    assert math.isnan(enc_bad) or enc_bad > lim, f"halved input ENC {enc_bad:.0f} e- still passes"


@pytest.mark.slow
def test_csp_signs_off_full(tmp_path):
    r = leafflow.build(leaves.get("csp"), tmp_path, short=False)
    assert r.ok, leafflow.report_md(r)
