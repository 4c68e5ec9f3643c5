import os
import shutil

import pytest

TOOLS = ("magic", "netgen", "klayout", "ngspice")


def have_tools() -> bool:
    return bool(os.environ.get("PDK_ROOT")) and all(shutil.which(t) for t in TOOLS)


needs_tools = pytest.mark.skipif(not have_tools(), reason="EDA tools or PDK_ROOT missing")


def build_short(tmp_path_factory, cell: str):
    """Build one leaf in its CI form (short benches, schematic and extracted) into a temp folder."""
    from tedac import leaves
    from tedac.flow import leafflow
    out = tmp_path_factory.mktemp(cell)
    return leafflow.build(leaves.get(cell), out, short=True, jobs=2), out


def assert_signed_off(r, out, cell: str, figures=(), files=()):
    """The leaf sign-off every leaf test holds: Magic and KLayout DRC clean, LVS match without
    property errors, the named bench figures present, every figure passing pre and post
    extraction, and the build's views written."""
    assert r.magic_drc == 0, r.magic_why
    assert r.klayout_drc == 0, r.klayout_why
    assert r.lvs.ok and not r.lvs.property_errors, r.lvs
    have = {(f.bench, f.name) for f in r.figures} | {f.name for f in r.figures}
    for want in figures:
        assert want in have, want
    for f in r.figures:
        assert f.ok, f"{f.bench}.{f.name}: schematic {f.pre} at {f.pre_at}, extracted {f.post} at {f.post_at}"
    for name in ("report.md", "results.json", f"{cell}.gds", f"{cell}_pex.spice", *files):
        assert (out / cell / name).exists(), name


def assert_layout_clean(res):
    """An assembled layout's sign-off (channel, tile): Magic and KLayout DRC clean, LVS match without
    property errors, no black box of our own cells."""
    assert res.magic_drc == 0, res.magic_why
    assert res.klayout_drc == 0, res.klayout_why
    assert res.lvs and res.lvs.ok and not res.lvs.property_errors, res.lvs
    assert not res.black_boxes
