"""ENC on the channel (conftest.CHANNEL_BENCHES): the CI forms of the enc bench (ideal 10 uA reference
currents) and of the enc_bias bench (the same bench with the bias leaf feeding IBIAS and IBSP, issue 16),
the second against the first at their common condition; and the planted fault 'csp input stage halved'
that the enc bench's worst condition must catch (against the CI form's own nominal case there)."""
from __future__ import annotations

import json
import math

import pytest

from conftest import CHANNEL_BENCHES, channel_args as args, judge_short, needs_tools
from tedac import ledger
from tedac.bench import engine


@pytest.fixture(scope="module")
def short_runs(tmp_path_factory):
    """Each bench's CI form, run at most once for this file: bench -> (exit code, build folder)."""
    done = {}

    def get(bench: str):
        if bench not in done:
            build = tmp_path_factory.mktemp(f"{bench}_short")
            done[bench] = engine.run(bench, args(build)), build
        return done[bench]
    return get


@pytest.fixture(scope="module")
def enc_short(short_runs):
    """The enc bench's CI form: (exit code, build folder)."""
    return short_runs("enc")


@needs_tools
@pytest.mark.parametrize("bench", CHANNEL_BENCHES["test_channel_noise.py"])
def test_channel_bench_short(bench, short_runs):
    rc, build = short_runs(bench)
    judge_short(bench, build, rc)


def _enc(build, bench: str) -> dict:
    """{at: ENC} of a bench run's row enc."""
    res = json.loads((build / "bench" / bench / "results.json").read_text())
    return {m["at"]: m["value"] for m in res["rows"]["enc"]}


# the bias-fed ENC against the ideal-reference one at the same condition: the bias core's noise adds in
# quadrature, so it is not lower, except by what the core's own currents (9.97 and 10.03 uA at tt/27 C/
# 1.8 V instead of 10) move the channel's noise and gain: ENC_BIAS_TOL of the ideal figure; and the core is
# not the channel's main noise source: within ENC_BIAS_FACTOR of it
ENC_BIAS_TOL = 0.01
ENC_BIAS_FACTOR = 2.0


@needs_tools
def test_enc_with_bias_core_not_below_ideal_references(short_runs):
    """enc_bias's CI case (tt/27 C/1.8 V) against enc's CI case at the same condition: both measured, the
    bias-fed ENC >= the ideal-reference ENC less ENC_BIAS_TOL, and within ENC_BIAS_FACTOR of it."""
    ideal, fed = _enc(short_runs("enc")[1], "enc"), _enc(short_runs("enc_bias")[1], "enc_bias")
    bdef = engine.load_spec()["benches"]["enc_bias"]
    (at, got), = fed.items()                        # the CI form is one case
    case = engine.cases(bdef, args("x"))[0]
    assert at == engine.case_at(bdef, case) and case.at in ideal, (at, sorted(ideal))
    ref = ideal[case.at]
    assert not math.isnan(ref) and not math.isnan(got), (ref, got)
    assert ref * (1 - ENC_BIAS_TOL) <= got <= ENC_BIAS_FACTOR * ref, (ref, got)


def test_enc_bias_is_the_enc_bench_fed_by_the_bias_leaf():
    """enc_bias is the enc bench (deck, input, gain, .noise, post and its guards, full form) whose channel
    reference currents come from the bias leaf, EN at VDD: no ideal source on IBIAS or IBSP in its deck,
    the bias leaf in its netlist; its CI form is one case, enc's tt/27 C/1.8 V; its results say so in their
    `at` text while naming the same ledger condition."""
    spec = engine.load_spec()
    ch, defs = spec["channel"], spec["benches"]
    enc, fed = defs["enc"], defs["enc_bias"]
    for k in ("deck", "input", "tstop", "post", "rows", "full", "params"):
        assert fed[k] == enc[k], k
    assert fed["leaves"] == ["bias"] and "leaves" not in enc

    def sources_on(text: str, net: str) -> list[str]:
        return [l for l in text.splitlines() if l[:1].upper() in "IV" and net in l.upper().split()[1:3]]
    ideal, bias = engine.support_text(ch, enc, 3.3), engine.support_text(ch, fed, 3.3)
    for net in ("IBIAS", "IBSP"):
        assert sources_on(ideal, net), net
        assert not sources_on(bias, net), net
    assert "Xbias VDD IBIAS IBSP VDD VSS bias" in bias.splitlines()
    assert ch["support"] in ideal and ch["support"] in bias   # everything else as the enc bench has it

    short = engine.cases(fed, args("x"))
    assert [(c.corner, c.charge, c.temp, c.vdd) for c in short] == [("tt", 5.0, 27.0, 1.8)]
    assert short[0] in engine.cases(enc, args("x"))
    at = engine.case_at(fed, short[0])
    assert at != short[0].at == engine.case_at(enc, short[0])
    assert ledger.condition_of(at) == ledger.condition_of(short[0].at) == {"corner": "tt", "temp": 27.0, "vdd": 1.8}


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
