"""The schematic channel (csp + biasgen + accouple + buffer + delay + shaper + comparator + thrdac,
specs/benches.yaml channel section) against the specification: the short (CI) form of every channel
bench, each row judged by the same rule `tedac spec` uses (tedac.spec.collect / passes); and the planted
fault 'delay-array MSB unit left unconnected', which the delay-code bench must catch."""
from __future__ import annotations

import json
import math
import types

import pytest

from conftest import CHANNEL_BENCHES, CI_COVERED, channel_short, needs_tools, needs_yosys
from tedac import spec as S
from tedac.bench import engine

# every channel bench's CI form, spread over files so that pytest-xdist (--dist loadfile) runs them on
# several workers (one file: ~100 min on one worker once the standard cells were in the channel)
BENCHES = [b for f in CHANNEL_BENCHES.values() for b in f]


def args(build, **kw):
    a = dict(short=True, corners=None, charge=None, temps=None, vdd=None, mc=0, seed=1, jobs=2,
             netlist="schematic", input=None, build=str(build))
    a.update(kw)
    return types.SimpleNamespace(**a)


def test_every_channel_row_has_a_bench():
    defs = engine.load_spec()["benches"]
    rows = {r["id"] for r in S.load_rows()}
    mapped = {rid for b in BENCHES for rid in defs[b]["rows"].values()}
    assert mapped <= rows
    for rid in ("peaking", "sensitivity", "blr", "enc", "tot_monotonic", "secondaries", "delaycode_dnl",
                "trim_range", "thr_residual", "power", "enable_settle", "standby"):
        assert rid in mapped, rid
    for b in BENCHES:
        assert "short" in defs[b] and "full" in defs[b], b
    assert engine.load_spec()["channel"]["top"] == "channel"


def _ci_cases(bdef: dict) -> set:
    return {(c.corner, c.charge, c.temp, c.vdd) for c in engine.cases(bdef, args("x"))}


def test_ci_covers_every_channel_row():
    """A channel bench left out of CI (CI_COVERED) has its rows judged in CI by a bench that runs the same
    deck on the same input at every one of its CI cases; every other channel bench runs its CI form."""
    defs = engine.load_spec()["benches"]
    # enable_bias (the enable bench fed by the bias leaf, issue 7) is run by hand, not in CI: as before
    assert set(defs) - {"enable_bias"} == set(BENCHES) | set(CI_COVERED)
    for b, by in CI_COVERED.items():
        assert by in BENCHES and b not in BENCHES, b
        assert defs[b]["deck"] == defs[by]["deck"] and defs[b]["input"] == defs[by]["input"], b
        assert set(defs[b]["rows"].values()) <= set(defs[by]["rows"].values()), b
        assert _ci_cases(defs[b]) <= _ci_cases(defs[by]), b


def test_tot_monotonic_rule():
    row = [r for r in S.load_rows() if r["id"] == "tot_monotonic"][0]
    assert S.passes(row, 3.0) and not S.passes(row, 0.05) and not S.passes(row, -1.0)
    assert not S.passes(row, math.nan)


def test_msb_open_plants_once():
    text = (engine.ROOT / "design/delay.spice").read_text()
    assert "msb_open_nc" in engine.plant_netlist(text, "delay_msb_open")


@needs_tools
@pytest.mark.parametrize("bench", CHANNEL_BENCHES["test_channel.py"])
def test_channel_bench_short(bench, tmp_path):
    """The CI form of each bench (with its `extra` worst conditions); conftest.channel_short."""
    channel_short(bench, tmp_path)


@needs_tools
def test_fault_delay_msb_open_caught(tmp_path):
    """The MSB unit of the delay array left unconnected: codes >= 16 lose 16 units, the delay steps
    back at 15 -> 16 and the delay-code check (DNL <= 0.5 LSB, monotonic) fails."""
    rc = engine.run("delaycode", args(tmp_path, corners="tt"), fault="delay_msb_open")
    assert rc != 0
    row = [r for r in S.load_rows() if r["id"] == "delaycode_dnl"][0]
    res = json.loads((tmp_path / "bench" / "delaycode.delay_msb_open" / "results.json").read_text())
    assert any(not S.passes(row, m["value"]) for m in res["rows"]["delaycode_dnl"])
    # a fault run never counts as a measurement of the spec
    assert "delaycode_dnl" not in S.collect(tmp_path, S.load_rows())


@needs_tools
@pytest.mark.slow
def test_blr_trains_reported_not_judged(tmp_path, capsys):
    """specs/channel.yaml row blr: judged on delta injections; `--input` sMDT trains run beside them at
    the same cases and are reported per track as information only (the ion tail is signal, not baseline):
    the exit code and `tedac spec` follow the delta cases alone."""
    train = engine.ROOT / "tests/cases/smdt_train.pwl"
    rc = engine.run("blr", args(tmp_path, corners="tt", charge="100", input=str(train)))
    res = json.loads((tmp_path / "bench" / "blr" / "results.json").read_text())
    row = [r for r in S.load_rows() if r["id"] == "blr"][0]
    judged = res["rows"]["blr"]
    assert res["input"].endswith("delta_1ns.pwl") and len(judged) == 1
    assert rc == (0 if all(S.passes(row, m["value"]) for m in judged) else 1)
    info = res["information"]
    assert info["input"].endswith("smdt_train.pwl") and "not judged" in info["note"]
    assert len(info["rows"]["blr"]) == 1          # one case (tt, 100 fC): the worst track of the train
    out = capsys.readouterr().out
    assert "information, not judged (ion tail)" in out
    # tedac spec sees the delta case only
    got = S.collect(tmp_path, S.load_rows())["blr"]
    assert [m.value for m in got] == [m["value"] for m in judged]


def test_threshold_on_search_clamp_is_nan():
    """A threshold the deck's secant search left on its clamp (the comparator never balanced: 1.62 V with
    INN held at the 1.8 V common mode gave thr_hi = 200 mV and a passing 79 mV 'trim range') is no
    measurement: the trim range and any clamped Monte Carlo residual are nan and fail their rows."""
    c = engine.Case("tt", 1, -40, 1.62)
    m = {"thr_lo": -0.02227, "thr_mid": 0.12135, "thr_hi": 0.2}
    mc = {"thr_lo": -0.009, "thr_mid": 0.031, "thr_hi": 0.069, "res_1": 0.001, "res_2": 0.2 - 0.030}
    ok = {"thr_lo": -0.0085, "thr_mid": 0.0315, "thr_hi": 0.069}
    engine._post_threshold([(c, m, None), (engine.Case("mc", 1, 27, 1.8), mc, None), (c, ok, None)])
    rows = {r["id"]: r for r in S.load_rows()}
    assert math.isnan(m["trim_range"]) and not S.passes(rows["trim_range"], m["trim_range"])
    assert math.isnan(mc["thr_residual"]) and not S.passes(rows["thr_residual"], mc["thr_residual"])
    assert abs(ok["trim_range"] - 37.5) < 0.01


@needs_tools
def test_threshold_bench_inn_follows_shaper_common_mode(tmp_path):
    """The comparator's INN in the threshold bench is the shaper's output common mode at that supply (a
    replica buffer + shaper), not the 1.8 V value: at tt/85 C/1.62 V the channel's SHP = SHN = 1.05 V."""
    deck = (engine.ROOT / "benches" / "channel_threshold.spice").read_text()
    assert "Vcm INN 0 1.286" not in deck and "Bcm INN 0" in deck
    rc = engine.run("threshold", args(tmp_path, short=False, corners="tt", temps="85", vdd="1.62"))
    res = json.loads((tmp_path / "bench" / "threshold" / "results.json").read_text())
    v = res["rows"]["trim_range"][0]["value"]
    assert v == v and 30 <= v < 60, v
    assert rc == 0


def test_standby_guard_rejects_a_supply_current_point():
    """EN low, the guard judges a DC point by its VDD current (and the rails), not by the csp's live
    operating region: the false standby point drew 13 mA with every channel-level node inside the rails."""
    ch = engine.load_spec()["channel"]
    text = engine.guarded("@STBYGUARD@op\n", ch, 1.98)
    assert f"abs(i(vvdd)[0]) lt {ch['standby_ivdd_max']:g}" in text and "v(IN)[0]" not in text
    # the first try runs the op at once, each later try after its probe
    assert text.count("\n  op\n") == 1 and text.count("\n    op\n") == len(engine.OP_TRIES) - 1
    for deck in ("channel_standby.spice", "channel_enable.spice", "bias_channel_enable.spice"):
        assert "@STBYGUARD@" in (engine.ROOT / "benches" / deck).read_text(), deck


@needs_tools
def test_standby_at_false_point_condition(tmp_path):
    """tt/27 C/1.98 V gave 13155 uA standby (csp bleed node at 173 V, a false DC point reached from the
    EN-high .nodeset on IN); the true point draws nA."""
    rc = engine.run("standby", args(tmp_path, short=False, corners="tt,sf", temps="27", vdd="1.98"))
    res = json.loads((tmp_path / "bench" / "standby" / "results.json").read_text())
    vals = [m["value"] for m in res["rows"]["standby"]]
    assert len(vals) == 2 and all(v == v and 0 <= v < 1 for v in vals), vals
    assert rc == 0


def test_guarded_transient_reports_an_early_stop():
    """A transient whose time step collapsed leaves a short record that could still give numbers: the guard
    prints where it ended, and run() turns an early end into one failure line (no figure counts)."""
    ch = engine.load_spec()["channel"]
    text = engine.guarded("@OPGUARD@tran 0.1n 400n 0 0.5n\n", ch, 1.8)
    assert "let trdone = tend ge 0.999 * 400n" in text and 'echo "TEDAC tran_done $&trdone"' in text
    assert "tran_done" not in engine.guarded("@STBYGUARD@op\n", ch, 1.98)
    assert engine.stopped_early({"opok": 1, "tran_done": 1, "tran_end": 4e-7}) is None
    why = engine.stopped_early({"opok": 1, "tran_done": 0, "tran_end": 1.234e-7})
    assert why and "1.234e-07 s" in why and "before its end" in why
    # no true operating point: that is the guard's nan, not a transient failure
    assert engine.stopped_early({"opok": 0, "tran_done": 0}) is None


# ---- the configuration interface (rtl/trim_sr.v) as the benches drive it -----------------------------

def _pwl_at(line: str, t: float) -> float:
    """Value of a `V.. n m DC x PWL(t v ...)` source line at time t (linear between points)."""
    pts = [float(x) for x in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    pts = list(zip(pts[::2], pts[1::2]))
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def test_config_word_is_the_rtl_word():
    """cfg_0..cfg_17: dly_code [4:0], thr_code [10:5], thr_trim [15:11] (two's complement), ch_en, tp_en."""
    ch = engine.load_spec()["channel"]
    w = engine.config_word(ch, {"codes": {"delay": 16, "thr": 8, "trim": -1}})
    assert len(w) == 18
    assert w[0:5] == [0, 0, 0, 0, 1] and w[5:11] == [0, 0, 0, 1, 0, 0] and w[11:16] == [1] * 5
    assert w[16:] == [1, 0]
    assert engine.config_word(ch, {"codes": {"delay": 1, "thr": 0, "trim": 0}}, ch_en=0)[:5] == [1, 0, 0, 0, 0]


def test_shift_sequence_loads_the_word_msb_first():
    """The tester's sequence: RST_N low first, then SDI sampled on 18 rising SCLK edges holds cfg_17 first
    (the first bit sent ends in sr[17]), and SLD rises only after the 18th edge, for one period."""
    ch = engine.load_spec()["channel"]
    bdef = {"codes": {"delay": 21, "thr": 42, "trim": -7}}
    lines = {l.split()[0]: l for l in engine.config_sources(ch, bdef, 1.8).splitlines()}
    tm = engine.config_timing(ch, bdef)
    per = engine._si(ch["shift"]["sclk"])
    assert _pwl_at(lines["Vrst"], tm.reset * 0.5) == 0 and _pwl_at(lines["Vrst"], tm.reset + per) == 1.8
    clk = lines["Vsclk"]
    rises = [tm.reset + k * per + per / 2 for k in range(18)]
    assert all(_pwl_at(clk, t - 0.1 * per) == 0 and _pwl_at(clk, t + 0.2 * per) == 1.8 for t in rises)
    sent = [round(_pwl_at(lines["Vsdi"], t) / 1.8) for t in rises]
    assert sent == engine.config_word(ch, bdef)[::-1]
    sld = lines["Vsld"]
    assert _pwl_at(sld, rises[-1] + 0.2 * per) == 0 < _pwl_at(sld, tm.t_en + 0.5 * per)
    assert _pwl_at(sld, tm.t_loaded + 0.5 * per) == 0
    # one bit off (a swapped order or a lost bit) is another word: the check is not blind to it
    assert sent != engine.config_word(ch, bdef)


def test_cfg_check_reads_the_word_in_the_channel_nets():
    """Each cfg net of the channel top (D0..D4, T0..T5, R0..R4, ch_en, TP_EN) compared with its bit."""
    ch = engine.load_spec()["channel"]
    text = engine.cfg_check(ch, {}, 1.8, "shift")
    assert "v(xch.D4)[length(time) - 1] - 1.8" in text and "v(xch.ch_en)[length(time) - 1] - 1.8" in text
    assert "v(xch.T3)[length(time) - 1] - 1.8" in text
    # TP_EN is a channel pin: the deck's own net (xch.TP_EN is no vector: ngspice skipped that check)
    assert "v(TP_EN)[length(time) - 1] - 0)" in text and "xch.TP_EN" not in text
    assert text.count("let cfgok = cfgok and") == 18 and 'echo "TEDAC cfg_ok $&cfgok"' in text
    assert "v(xch.ch_en)[0] - 0)" in engine.cfg_check(ch, {}, 1.8, "reset")


@needs_yosys
def test_preset_holds_every_shadow_latch(tmp_path):
    """preset: the storage nodes of the 18 shadow latches of the synthesized trim_sr (tech LATCH_STATE)
    guessed at the word for the DC point (.nodeset), RST_N high, the shift inputs low."""
    ch = engine.load_spec()["channel"]
    text = engine.channel_netlist(engine.load_spec(), "schematic", tmp_path, tmp_path / "ch.spice").read_text()
    latches = engine.shadow_latches(text)
    assert sorted(latches) == list(range(18))
    pre = engine.config_text("preset", ch, {}, 1.8, text)
    # .nodeset only: an .ic on the latches sent gmin stepping to a dead csp (engine.FIRST_TRY)
    assert not any(l.startswith(".ic ") for l in pre.splitlines())
    joined = pre.replace("\n+ ", " ")                    # the guesses are written 8 to a line
    ns = next(l for l in joined.splitlines() if l.startswith(".nodeset v(xch.xsr."))
    assert ns.count("v(xch.xsr.") == 36
    k = latches[16][0]                                    # ch_en = 1
    assert f"v(xch.xsr.{k}.a_560_425#)=1.8" in ns and f"v(xch.xsr.{k}.a_711_21#)=0" in ns
    k = latches[17][0]                                    # tp_en = 0
    assert f"v(xch.xsr.{k}.a_560_425#)=0" in ns
    assert "Vrst RST_N VSS 1.8" in pre and "Vrst RST_N VSS 0" in engine.config_text("reset", ch, {}, 1.8, text)
    with pytest.raises(Exception, match="config mode"):
        engine.config_text("fast", ch, {}, 1.8, text)


def test_ls_figures_from_the_driving_cell():
    """Level shifter in the channel: each edge of the FSM output cell (50 % of VDD) to the same edge at the
    pad (50 % of VDDIO); delay = the worst edge, duty distortion = the worst |tpLH - tpHL| of a pulse."""
    def wave(edges, hi, t):      # a ramp of 0.2 ns at each (time, rising?) edge
        v, lev = [], 0.0
        for x in t:
            lev = 0.0
            for te, up in edges:
                if x >= te:
                    lev = hi * min(1.0, (x - te) / 0.2e-9) if up else hi * max(0.0, 1 - (x - te) / 0.2e-9)
            v.append(lev)
        return v
    t = [k * 0.01e-9 for k in range(12000)]
    core = wave([(10e-9, True), (60e-9, False)], 1.8, t)
    pad = wave([(11.5e-9, True), (61.0e-9, False)], 3.3, t)
    f = engine._ls_figures(t, core, pad, 1.8, 3.3)
    assert abs(f["ls_tpd_rise"] - 1.5) < 0.02 and abs(f["ls_tpd_fall"] - 1.0) < 0.02
    assert abs(f["ls_tpd"] - 1.5) < 0.02 and abs(f["ls_dcd"] - 0.5) < 0.02
    rows = {r["id"]: r for r in S.load_rows()}
    assert S.passes(rows["ls_delay"], f["ls_tpd"]) and S.passes(rows["ls_dcd"], f["ls_dcd"])
    # the pad 0.6 ns later on the rising edge: 2.1 ns, just past the 2 ns limit; dcd 1.1 ns past 1 ns
    late = wave([(12.1e-9, True), (61.0e-9, False)], 3.3, t)
    g = engine._ls_figures(t, core, late, 1.8, 3.3)
    assert not S.passes(rows["ls_delay"], g["ls_tpd"]) and not S.passes(rows["ls_dcd"], g["ls_dcd"])
    # no pad edge at all (a dead level shifter): no figure, never a passing number
    assert math.isnan(engine._ls_figures(t, core, [0.0] * len(t), 1.8, 3.3)["ls_tpd"])


def test_enc_under_the_physical_floor_is_no_figure():
    """A .noise on another DC point than the channel's reads a tiny output noise (13.5 e- at ss/27 C/1.8 V)
    that would pass the 1500 e- row: an ENC under the bench's floor (400 e-) is nan. Just inside the floor
    stays, just under it goes; a dead channel's gain and an unchecked or failed DC point check stay nan too."""
    floor = engine.load_spec()["benches"]["enc"]["params"]["enc_floor"]
    rows = {r["id"]: r for r in S.load_rows()}
    ok = {"noise_dc_ok": 1}
    ms = [{"enc": floor + 1, "gain_per_e": 9e-7, **ok}, {"enc": floor - 1, "gain_per_e": 9e-7, **ok},
          {"enc": 13.47, "gain_per_e": 9.6e-7, **ok}, {"enc": 1129.0, "gain_per_e": -1e-9, **ok},
          {"enc": 1129.0, "gain_per_e": 9e-7, "noise_dc_ok": 0},
          # no noise_dc_ok printed (an overflow in the check left it empty: seen in a Monte Carlo sample)
          {"enc": 1165.4, "gain_per_e": 9.6e-7}]
    engine._post_enc([(None, m, None) for m in ms])
    assert ms[0]["enc"] == floor + 1 and S.passes(rows["enc"], ms[0]["enc"])
    assert all(math.isnan(m["enc"]) and not S.passes(rows["enc"], m["enc"]) for m in ms[1:])
