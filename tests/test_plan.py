"""tedac plan: injection steps from the csp's Cinj, configuration words, every spec row covered."""
import copy
import subprocess
import sys

import pytest

from tedac import plan
from tedac.errors import TedacError
from tedac.spec import load_rows


def test_cinj_from_csp_schematic():
    # XCI: 4 units of 3.44 x 3.44 um -> 4 x 2 fF/um2 x 3.59^2 um2
    assert plan.cinj() == pytest.approx(4 * 2e-15 * 3.59 ** 2, rel=1e-9)


def test_word_layout_and_twos_complement_trim():
    layout = plan.load()["tile"]["word"]
    assert plan.word({"dly_code": 16}, layout) == 16
    assert plan.word({"thr_code": 1}, layout) == 1 << 5
    assert plan.word({"thr_trim": -1}, layout) == 0b11111 << 11
    assert plan.word({"ch_en": 1, "tp_en": 1}, layout) == 0b11 << 16
    with pytest.raises(TedacError):
        plan.word({"dly_code": 32}, layout)


def test_chain_sends_last_channel_first():
    assert plan.chain([1, 2], 3) == "010" + "001"


def test_every_spec_row_has_a_procedure():
    table, md = plan.build(plan.load(), load_rows(), plan.cinj())
    ids = [r["id"] for r in load_rows()]
    assert [t[0] for t in table] == ids
    assert "20 fC = 194.0 mV" in md


def test_missing_row_is_refused():
    p = copy.deepcopy(plan.load())
    del p["rows"]["blr"]
    with pytest.raises(TedacError, match="blr"):
        plan.build(p, load_rows(), plan.cinj())


def test_step_beyond_supply_is_refused():
    with pytest.raises(TedacError, match="TP step"):
        plan.build(plan.load(), load_rows(), 10e-15)    # 100 fC on 10 fF would need 10 V


def test_cli_writes_plan(tmp_path):
    out = tmp_path / "plan"
    p = subprocess.run([sys.executable, "-m", "tedac.cli", "plan", "-o", str(out)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert (out / "plan.md").read_text().startswith("# TEDAC measurement plan")
