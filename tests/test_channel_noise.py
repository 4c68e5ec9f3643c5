"""ENC on the channel (conftest.CHANNEL_BENCHES): the CI form of the enc bench, and the planted fault 'csp
input stage halved' that its worst condition must catch."""
from __future__ import annotations

import json

import pytest

from conftest import CHANNEL_BENCHES, channel_args as args, channel_short, needs_tools
from tedac.bench import engine


@needs_tools
@pytest.mark.parametrize("bench", CHANNEL_BENCHES["test_channel_noise.py"])
def test_channel_bench_short(bench, tmp_path):
    channel_short(bench, tmp_path)


@needs_tools
def test_fault_csp_input_halved_fails_channel_enc(tmp_path):
    """The preamp input device halved (M1 114 -> 57 fingers with its current, tedac/faults.py) inside
    the channel: the channel's ENC row (1500 e-) fails at its worst condition, ff/1.62 V/85 C, where
    the nominal channel passes (1340 e-)."""
    a = args(tmp_path, corners="ff", temps="85", vdd="1.62")
    assert engine.run("enc", a, fault="csp_input_halved") != 0
    assert engine.run("enc", a) == 0
    got = {k: json.loads((tmp_path / "bench" / k / "results.json").read_text())["rows"]["enc"][0]["value"]
           for k in ("enc", "enc.csp_input_halved")}
    # caught: the faulted channel's ENC fails the row (above 1500 e-, or nan where its .noise found no DC
    # point of the channel: engine.dcguard), the nominal one passes it
    from tedac import spec as S
    row = [r for r in S.load_rows() if r["id"] == "enc"][0]
    assert not S.passes(row, got["enc.csp_input_halved"]) and S.passes(row, got["enc"]), got
