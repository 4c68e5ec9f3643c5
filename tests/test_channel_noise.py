"""ENC on the channel (conftest.CHANNEL_BENCHES): the CI form of the enc bench, and the planted fault 'csp
input stage halved' that its worst condition must catch (against the CI form's own nominal case there)."""
from __future__ import annotations

import json

import pytest

from conftest import CHANNEL_BENCHES, channel_args as args, judge_short, needs_tools
from tedac.bench import engine


@pytest.fixture(scope="module")
def enc_short(tmp_path_factory):
    """The enc bench's CI form, run once for this file: (exit code, build folder)."""
    build = tmp_path_factory.mktemp("enc_short")
    return engine.run("enc", args(build)), build


@needs_tools
@pytest.mark.parametrize("bench", CHANNEL_BENCHES["test_channel_noise.py"])
def test_channel_bench_short(bench, enc_short):
    rc, build = enc_short
    judge_short(bench, build, rc)


@needs_tools
def test_fault_csp_input_halved_fails_channel_enc(tmp_path, enc_short):
    """The preamp input device halved (M1 114 -> 57 fingers with its current, tedac/faults.py) inside
    the channel: the channel's ENC row (1500 e-) fails at its worst condition, ff/1.62 V/85 C, where
    the nominal channel passes (1340 e-: the CI form's own case there)."""
    a = args(tmp_path, corners="ff", temps="85", vdd="1.62")
    assert engine.run("enc", a, fault="csp_input_halved") != 0
    faulted = json.loads((tmp_path / "bench" / "enc.csp_input_halved" / "results.json").read_text())
    nominal = json.loads((enc_short[1] / "bench" / "enc" / "results.json").read_text())
    at = "ff 5 fC 85 C 1.62 V"
    got = {"faulted": [m["value"] for m in faulted["rows"]["enc"] if m["at"] == at],
           "nominal": [m["value"] for m in nominal["rows"]["enc"] if m["at"] == at]}
    assert len(got["faulted"]) == len(got["nominal"]) == 1, got
    # caught: the faulted channel's ENC fails the row (above 1500 e-, or nan where its .noise found no DC
    # point of the channel: engine.dcguard), the nominal one passes it
    from tedac import spec as S
    row = [r for r in S.load_rows() if r["id"] == "enc"][0]
    assert not S.passes(row, got["faulted"][0]) and S.passes(row, got["nominal"][0]), got
