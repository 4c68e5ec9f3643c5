"""Signal-path blocks as leaves (issue 5): each block's own layout signs off like every leaf.

CI form (one build per cell, short bench: tt + the slow and fast extremes, schematic and extracted):
Magic DRC 0, KLayout kit deck 0, netgen LVS match without property errors, every figure inside its
limit before and after RC extraction or listed in specs/unmet.yaml where it is not.  Slow: the full corner sweep of each bench.
The schematic side checks need no tools: every schematic device is drawn (the grouping of parallel
fingers keeps the circuit) and each leaf's placement lists every device.
"""
import pytest

from conftest import needs_tools
from tedac import leaves
from tedac.flow import leafflow
from tedac.leaves import spiceparse
from tedac.leaves.devices import Fet

SIGNAL = ["comparator", "thrdac", "shaper", "buffer", "biasgen", "delay", "accouple"]


@pytest.mark.parametrize("cell", SIGNAL)
def test_grouping_keeps_every_finger(cell):
    leaf = leaves.get(cell)
    _, raw = spiceparse.read(leaf.schematic, cell)
    merged = leaf.devices()
    fingers = lambda ds: sorted((d.model, d.w, d.l, d.d, d.g, d.s, d.b) for d in ds if isinstance(d, Fet)
                                for _ in range(d.nf))
    assert fingers(merged) == fingers(raw)
    assert len([d for d in raw if not isinstance(d, Fet)]) == len([d for d in merged if not isinstance(d, Fet)])
    if leaf.columns:
        placed = {n for c in leaf.columns for n in c if n}
        assert placed == {d.name for d in merged if isinstance(d, Fet)}


def _check(r, cell, out):
    assert r.magic_drc == 0, r.magic_why
    assert r.klayout_drc == 0, r.klayout_why
    assert r.lvs.ok and r.lvs.match and not r.lvs.property_errors, r.lvs
    assert r.figures, "a signal leaf must report figures"
    # every figure at every condition, before and after extraction: a failure is listed in specs/unmet.yaml
    # (the one list of unmet figures), and no listed condition passes
    probs = r.figure_problems()
    assert not probs, "\n".join(probs)
    assert (out / cell / f"{cell}_pex.spice").exists()


@pytest.fixture(scope="module")
def short_builds(tmp_path_factory):
    out = tmp_path_factory.mktemp("sigleaf")
    return {}, out


def _short(short_builds, cell):
    done, out = short_builds
    if cell not in done:
        done[cell] = leafflow.build(leaves.get(cell), out, short=True, jobs=2)
    return done[cell], out


@needs_tools
@pytest.mark.parametrize("cell", SIGNAL)
def test_signal_leaf_signs_off_short(cell, short_builds):
    r, out = _short(short_builds, cell)
    _check(r, cell, out)


@needs_tools
@pytest.mark.slow
@pytest.mark.parametrize("cell", SIGNAL)
def test_signal_leaf_signs_off_full(cell, tmp_path):
    _check(leafflow.build(leaves.get(cell), tmp_path, short=False, jobs=2), cell, tmp_path)


@needs_tools
def test_comparator_extraction_slows_it(short_builds):
    """Parasitics must show: the extracted comparator is slower than its schematic."""
    r, _ = _short(short_builds, "comparator")
    f = [f for f in r.figures if f.name == "tpd_rise"][0]
    at_tt = {net: v for v, at, net in f.values if at.startswith("corner=tt ")}
    assert at_tt["extracted"] > at_tt["schematic"], at_tt


@needs_tools
def test_thrdac_monotonic_at_every_short_corner(short_builds):
    """The threshold code must step up at tt, ss and ff (pfet switches gave -8.5 mV at code 32 at ss/1.62 V/85 C)."""
    r, _ = _short(short_builds, "thrdac")
    f = [f for f in r.figures if f.name == "min_step"][0]
    assert f.ok, (f"thrdac not monotonic: worst step {f.pre:.2f} mV at {f.pre_at} (pre), "
                  f"{f.post:.2f} mV at {f.post_at} (post)")
