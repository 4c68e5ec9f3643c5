"""Issue 8: the trim latches (rtl/trim_sr.v) pass a transistor-level
write-and-read pattern test -- walking one, all zeros, checkerboard, inverse
checkerboard, all ones -- at tt (1.8 V, 27 C), ss (1.62 V, 85 C) and ff
(1.98 V, 27 C); ff at -40 C (the hold-time corner, but 10 Newton iterations a
time point and about 2.5x the runtime) is a slow test.

The synthesized gate netlist (rtl/synth.ys + rtl/net2spice.py, as in
test_rtl.py) runs in rtl/tb_trim_sr_tran.spice with kit transistor models;
tedac/bench/patterns.py makes the sdi/sclk/sld/rst_n stimulus and the
expected value of every sample (all 18 cfg outputs after every strobe, the
held word before the next strobe, sdo before every shift, cfg after the final
reset) and decodes the read-back (> VDD/2 is a 1).  Planted fault: the D input
of the cfg[9] shadow latch tied to ground in the netlist must be caught on
exactly that bit.  The extracted (RC) netlist of the layout from
digitalflow.build runs the same deck at tt (slow).
Kit files are referenced from $PDK_ROOT, never copied.
"""
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tedac.bench import patterns as P
from test_rtl import KITSPICE, LIB, PDKLIB, RTL, SPINIT, need, need_kit, synth

TEMPLATE = RTL / "tb_trim_sr_tran.spice"
CORNERS = {"tt": (1.8, 27), "ss": (1.62, 85), "ff": (1.98, 27)}
PERIOD = 20e-9          # sclk period: T/2 = 10 ns setup and hold, > 10x the ss/1.62 V clock-to-q
MAX_NGSPICE = 3         # shared machine: at most 3 ngspice processes at once


def run_deck(work: Path, dut_text: str, corner="tt", vdd=1.8, temp=27, words=None, full=False):
    """Write and read `words` (default: the issue-8 set) on `dut_text`; returns (Result, Stimulus, seconds)."""
    work.mkdir(parents=True, exist_ok=True)
    words = [w for _, w in P.pattern_set()] if words is None else words
    stim = P.stimulus(words, vdd, PERIOD, full=full)
    dut = work / "dut.spice"
    dut.write_text(P.bench_dut(dut_text))
    (work / "deck.spice").write_text(P.deck(TEMPLATE.read_text(), stim, dut, PDKLIB, KITSPICE, corner, temp))
    (work / ".spiceinit").write_text(SPINIT.read_text() + "\nset num_threads=1\n")
    t = time.time()
    p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=work, stdin=subprocess.DEVNULL, capture_output=True,
                       text=True)
    log = p.stdout + p.stderr
    (work / "ngspice.log").write_text(log)
    return P.check(log, stim), stim, time.time() - t


def tie_latch_d_low(netlist: str, bit: int) -> str:
    """Planted fault: the shadow latch driving cfg_<bit> gets its D pin (the kit's
    first pin of sky130_fd_sc_hd__dl*) on VGND."""
    pat = re.compile(rf"^(x\d+) (\S+) (.* cfg_{bit} sky130_fd_sc_hd__dl\w+)$", re.M)
    text, n = pat.subn(r"\1 VGND \3", netlist)
    assert n == 1, "no shadow latch found for the planted fault"
    return text


# --------------------------------------------------------------- pure Python
def test_pattern_set():
    ps = dict(P.pattern_set())
    assert len(ps) == 22
    assert ps["zeros"] == 0 and ps["ones"] == 0x3FFFF
    assert ps["checker"] == 0x15555 and ps["checker_inv"] == 0x2AAAA
    assert [ps[f"walk{k}"] for k in range(18)] == [1 << k for k in range(18)]
    assert [n for n, _ in P.pattern_set(walk=[0, 9, 17])][:3] == ["walk0", "walk9", "walk17"]


def test_min_shifts_and_model():
    assert P.min_shifts(0, 1) == 1                      # walking one walks by one cycle
    assert P.min_shifts(1 << 4, 1 << 5) == 1
    assert P.min_shifts(1 << 17, 0) == 1                # the one falls off the end
    assert P.min_shifts(0x15555, 0x2AAAA) == 1
    assert P.min_shifts(0, 0x3FFFF) == 18
    assert P.min_shifts(0x12345, 0x12345) == 0
    words = [w for _, w in P.pattern_set()]
    for full in (True, False):
        st = P.stimulus(words, 1.62, PERIOD, full=full)
        assert all(st.expected[f"load_{n}_{k}"] == (w >> k) & 1 for n, w in enumerate(words) for k in range(18))
        # the first write sees the reset state on cfg and sdo
        assert not any(v for k, v in st.expected.items() if k.startswith(("hold_0_", "sdo_0_", "reset_")))
        # held word before each strobe = the previous word
        assert all(st.expected[f"hold_{n}_{k}"] == (words[n - 1] >> k) & 1
                   for n in range(1, len(words)) for k in range(18))
        assert st.tstop > max(st.times.values())
    assert sum(P.stimulus(words, 1.8, PERIOD, full=True).shifts) == 22 * 18
    assert sum(P.stimulus(words, 1.8, PERIOD, full=False).shifts) == 55


def test_full_write_sdo_reads_previous_word():
    st = P.stimulus([0x20001, 0x3FFFF], 1.8, PERIOD, full=True)
    # during the second write sdo shifts out the first word, MSB first
    assert [st.expected[f"sdo_1_{i}"] for i in range(18)] == [1] + [0] * 16 + [1]
    assert [st.expected[f"sdo_2_{i}"] for i in range(18)] == [1] * 18   # flush shows the last word


def test_check_decodes_and_flags():
    st = P.stimulus([0x15555], 1.8, PERIOD, full=False)
    log = "\n".join(f"TEDAC {n} {1.8 * b:.3f}" for n, b in st.expected.items())
    r = P.check(log, st)
    assert r.ok and r.words_checked == 1 and P.words_read(r, st) == [0x15555]
    bad = log.replace("TEDAC load_0_4 1.800", "TEDAC load_0_4 0.850")   # just under VDD/2
    r = P.check(bad, st)
    assert not r.ok and r.words_checked == 0 and r.mismatches[0].startswith("load_0_4")
    r = P.check("\n".join(l for l in log.splitlines() if "sdo_0_3" not in l), st)
    assert not r.ok and r.missing == ["sdo_0_3"]
    assert not P.check("", st).ok


def test_deck_placeholders():
    st = P.stimulus([1], 1.8, PERIOD)
    text = P.deck(TEMPLATE.read_text(), st, "dut.spice", "lib", "kit", "ss", 85)
    assert "@" not in text.replace("$&", "")
    assert ".lib lib ss" in text and ".temp 85" in text and "Vsclk sclk 0 PWL(" in text
    with pytest.raises(Exception):
        P.deck(TEMPLATE.read_text() + "@NOPE@", st, "d", "l", "k")


# ---------------------------------------------------------- transistor level
@pytest.fixture(scope="module")
def trim_netlist(tmp_path_factory):
    need("yosys", "ngspice")
    need_kit(LIB, KITSPICE, PDKLIB, SPINIT)
    return synth(tmp_path_factory.mktemp("trim_syn"), "trim_sr")["spice"].read_text()


@pytest.fixture(scope="module")
def corner_runs(trim_netlist, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("trim_corners")
    with ThreadPoolExecutor(max_workers=MAX_NGSPICE) as ex:
        futs = {c: ex.submit(run_deck, tmp / c, trim_netlist, c, vdd, temp) for c, (vdd, temp) in CORNERS.items()}
        return {c: f.result() for c, f in futs.items()}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_patterns_read_back(corner_runs, corner):
    res, stim, secs = corner_runs[corner]
    assert not res.missing, (len(res.missing), res.missing[:5])
    assert not res.mismatches, res.mismatches[:10]
    assert res.words_checked == len(stim.words) == 22
    assert P.words_read(res, stim) == stim.words
    assert res.margin_v > 0.3 * stim.vdd        # every sample sits near a rail
    print(f"{corner}: {res.words_checked} words, {len(stim.expected)} samples, "
          f"margin {res.margin_v:.3f} V, {secs:.0f} s")


def test_fault_latch_d_grounded(trim_netlist, tmp_path):
    """cfg[9]'s shadow latch with D on ground: every word with bit 9 set must
    read back wrong on that bit and nowhere else (the shift chain, seen on
    sdo, is intact)."""
    words = [0x2AAAA, 0x15555]      # inverse checkerboard (bit 9 = 1), then checkerboard (one shift)
    res, stim, _ = run_deck(tmp_path, tie_latch_d_low(trim_netlist, 9), words=words)
    assert not res.ok and not res.missing
    names = {m.split(":")[0] for m in res.mismatches}
    # word 0 loads wrong on cfg[9] and is still wrong while word 1 shifts in;
    # word 1 (bit 9 = 0), its hold during the flush, sdo and reset are right
    assert names == {"load_0_9", "hold_1_9"}, res.mismatches
    assert res.words_checked == 1


@pytest.mark.slow
def test_patterns_ff_cold(trim_netlist, tmp_path):
    res, stim, secs = run_deck(tmp_path, trim_netlist, "ff", 1.98, -40)
    assert not res.missing and not res.mismatches, (res.missing[:5], res.mismatches[:10])
    assert res.words_checked == 22 and P.words_read(res, stim) == stim.words
    print(f"ff -40 C: 22 words, margin {res.margin_v:.3f} V, {secs:.0f} s")


@pytest.mark.slow
def test_extracted_layout_tt(tmp_path):
    """The same deck on the RC-extracted layout of trim_sr (digitalflow.build
    with the flat RC extraction of tedac.verify.magic) at tt."""
    need("yosys", "ngspice", "magic", "netgen", "klayout")
    need_kit(LIB, KITSPICE, PDKLIB, SPINIT)
    from tedac.bench import ngspice
    from tedac.flow import digitalflow
    from tedac.verify import magic
    res = digitalflow.build("trim_sr", tmp_path / "trim_sr", sim=False)
    assert res.ok
    pexdir = tmp_path / "trim_sr" / "pex"
    magic.run(magic.pex_tcl("trim_sr"), pexdir, "extract_pex")
    pex = pexdir / "trim_sr_pex.spice"
    assert pex.exists(), (pexdir / "extract_pex.log").read_text()[-2000:]
    dut = ngspice.canonical_dut(pex, "trim_sr", P.PINS, tmp_path / "trim_sr_pex_dut.spice")
    r, stim, secs = run_deck(tmp_path / "bench", dut.read_text(), "tt", 1.8, 27)
    assert not r.missing and not r.mismatches, (r.missing[:5], r.mismatches[:10])
    assert r.words_checked == 22
    print(f"extracted tt: 22 words, margin {r.margin_v:.3f} V, {secs:.0f} s")
