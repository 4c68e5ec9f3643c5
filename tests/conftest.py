import os
import shutil

import pytest

TOOLS = ("magic", "netgen", "klayout", "ngspice")


def missing(*tools: str, kit: bool = True) -> list[str]:
    """What a test needs and this machine lacks: tools not on PATH, the kit (PDK_ROOT/PDK) or a kit file."""
    from tedac.errors import TedacError
    from tedac.tech import sky130 as T
    out = [f"'{t}' not on PATH" for t in tools if shutil.which(t) is None]
    if kit:
        try:
            T.kit(), T.spice_lib(), T.magicrc(), T.netgen_setup(), T.klayout_drc_deck()
        except TedacError as e:
            out.append(str(e))
    return out


def require(*tools: str, kit: bool = True) -> None:
    """Never a skip: a test whose tool or kit is missing fails and names it (a green run cannot hide it)."""
    gone = missing(*tools, kit=kit)
    if gone:
        pytest.fail("missing: " + "; ".join(gone), pytrace=False)


@pytest.fixture
def eda_tools():
    require(*TOOLS)


@pytest.fixture
def yosys_tool():
    require("yosys", kit=False)


@pytest.fixture
def kit_cells():
    """The kit's standard cells (sky130_fd_sc_hd), referenced by the digital flow."""
    from tedac.errors import TedacError
    from tedac.tech import sky130 as T
    require(kit=True)
    try:
        T.stdcell_lef()
    except TedacError as e:
        pytest.fail(f"missing: {e}", pytrace=False)


# the tools a test uses, as a mark (module-wide: pytestmark = needs_tools)
needs_tools = pytest.mark.usefixtures("eda_tools")
needs_yosys = pytest.mark.usefixtures("yosys_tool")
needs_kit = pytest.mark.usefixtures("kit_cells")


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
    probs = r.figure_problems()      # a spec row's figure: failures listed in specs/unmet.yaml only
    assert not probs, "\n".join(probs)
    for name in ("report.md", "results.json", f"{cell}.gds", f"{cell}_pex.spice", *files):
        assert (out / cell / name).exists(), name


def assert_layout_clean(res):
    """An assembled layout's sign-off (channel, tile): Magic and KLayout DRC clean, LVS match without
    property errors, no black box of our own cells."""
    assert res.magic_drc == 0, res.magic_why
    assert res.klayout_drc == 0, res.klayout_why
    assert res.lvs and res.lvs.ok and not res.lvs.property_errors, res.lvs
    assert not res.black_boxes


def assert_meets_or_listed(measured: dict) -> None:
    """The spec judgment every test of a spec row makes (tedac.ledger.problems): each failing measurement
    is listed in specs/unmet.yaml, and no listed condition measured here now passes (a stale entry)."""
    from tedac import ledger, spec
    probs = ledger.problems(spec.load_rows(), measured)
    assert not probs, "\n".join(probs)


# the channel benches' CI forms, by the test file that runs them: each file goes to one pytest-xdist worker
# (--dist loadfile), and with trim_sr, tot_fsm, deadtime and the level shifter at transistor level one file
# holding them all ran ~100 min on one worker; split so the workers share them.  sensitivity, peaking and
# blr are not among them: the tot bench's CI form runs the same deck on the same delta charges and judges
# their rows at every case of theirs (CI_COVERED; test_channel.test_ci_covers_every_channel_row)
CHANNEL_BENCHES = {
    "test_channel.py": ["delaycode", "threshold", "standby"],
    "test_channel_hits.py": ["tot"],
    "test_channel_noise.py": ["enc", "enc_bias"],
    "test_channel_events.py": ["secondaries", "power", "enable"],
}
# bench -> the CI bench that judges its rows on its CI cases (the same deck and input)
CI_COVERED = {"sensitivity": "tot", "peaking": "tot", "blr": "tot"}


def channel_args(build, **kw):
    """`tedac bench` arguments for a test: the CI form on the schematic channel, two tool processes."""
    import types
    a = dict(short=True, corners=None, charge=None, temps=None, vdd=None, mc=0, seed=1, jobs=2,
             netlist="schematic", input=None, build=str(build))
    a.update(kw)
    return types.SimpleNamespace(**a)


def channel_short(bench: str, build) -> None:
    """The CI form of one channel bench (with its `extra` worst conditions): every row measured on the
    schematic channel, each failure listed in specs/unmet.yaml and no listed condition passing; the
    command's exit code says the same."""
    from tedac.bench import engine
    judge_short(bench, build, engine.run(bench, channel_args(build)))


def judge_short(bench: str, build, rc: int) -> None:
    """channel_short's judgment of a CI-form run already made into `build` (exit code `rc`)."""
    from tedac import spec as S
    from tedac.bench import engine
    rows = {r["id"]: r for r in S.load_rows()}
    meas = S.collect(build, list(rows.values()))
    wanted = engine.load_spec()["benches"][bench]["rows"].values()
    for rid in wanted:
        ms = meas.get(rid, [])
        assert ms, f"{bench}: row {rid} not measured"
        assert all(m.netlist == "schematic" for m in ms)
    assert_meets_or_listed({rid: meas[rid] for rid in wanted})
    assert rc == 0
