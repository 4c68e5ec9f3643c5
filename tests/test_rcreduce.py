"""The RC netlist reduction (tedac/verify/rcreduce.py), the flat extraction's names (magic.label_names) and the
shadow latches found by topology in a flat channel (engine.flat_latches, held_state): hand-built netlists with
known answers."""
from __future__ import annotations

import pytest

from tedac.bench import engine
from tedac.compiler import channel as CH
from tedac.errors import TedacError
from tedac.verify import magic
from tedac.verify import rcreduce as RC

NET = """* hand-made ext2spice output
.subckt cell A B VSS
X0 A.t0 B.t0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 A.t1 B.t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 A A.n0 2
R1 A.n0 A.n1 10
R2 A.n1 A.t0 30
R3 A.t0 A.n2 10
R4 A.t0 A.t1 100
R5 B B.t0 1
R6 B.t0 B.t1 0.5
C0 A.n1 VSS 4f
C1 A.n2 VSS 2f
C2 A.n0 B.t1 1f
C3 A.t1 VSS -0.5f
C4 A.t1 VSS 1.5f
.ends
"""


def red(r_short=5.0):
    return RC.reduce(RC.parse(NET), r_short)


def res_between(n, a, b):
    return [r for x, y, r in n.res if {x, y} == {a, b}]


def cap_between(n, a, b):
    return sum(c for x, y, c in n.caps if {x, y} == {a, b})


def test_values_and_subnodes():
    assert RC.value("0.1388f") == pytest.approx(0.1388e-15)
    assert RC.value("12.5") == 12.5 and RC.value("2meg") == 2e6 and RC.value("3k") == 3e3
    assert RC.net_of("VSS.n12") == "VSS" and RC.net_of("a_1_2.t3") == "a_1_2" and RC.net_of("a.b") == "a.b"
    with pytest.raises(ValueError):
        RC.value("x1")


def test_short_then_series_keeps_dc_resistance_and_elmore_split():
    n = red()
    # R0 (2 ohm < 5) joins A.n0 to A; A.n1 is a series node: 10 + 30 = 40 ohm from A to the terminal A.t0
    assert res_between(n, "A", "A.t0") == [pytest.approx(40.0)]
    # its 4 fF split 30/40 to A (the nearer end) and 10/40 to A.t0: 3 fF and 1 fF
    assert cap_between(n, "A", "VSS") == pytest.approx(3e-15)
    # the stub A.n2 (one resistor) goes; its 2 fF lands on A.t0
    assert cap_between(n, "A.t0", "VSS") == pytest.approx(1e-15 + 2e-15)
    # the terminals stay, with the resistor between them
    assert res_between(n, "A.t0", "A.t1") == [pytest.approx(100.0)]
    assert {"A.n0", "A.n1", "A.n2"}.isdisjoint(n.nodes)


def test_small_resistors_short_the_net_and_coupling_stays():
    n = red()
    # B's resistors are all below 5 ohm: one node, named B (the port ranks first)
    assert not [r for r in n.res if "B" in (RC.net_of(r[0]), RC.net_of(r[1]))]
    assert n.devices[0][1][1] == "B" and n.devices[1][1][1] == "B"
    # the coupling capacitor A.n0 - B.t1 is now A - B (A.n0 shorted into A, B.t1 into B)
    assert cap_between(n, "A", "B") == pytest.approx(1e-15)
    # parallel capacitors are summed, the negative Magic one included: 1.5 - 0.5 = 1 fF
    assert cap_between(n, "A.t1", "VSS") == pytest.approx(1e-15)
    assert all(c > 0 for _, _, c in n.caps)


def test_total_capacitance_is_kept():
    before, after = RC.parse(NET), red()
    assert sum(c for _, _, c in after.caps) == pytest.approx(sum(c for _, _, c in before.caps))


def test_threshold_zero_keeps_every_resistor_but_series_nodes_go():
    n = red(r_short=0.0)
    assert res_between(n, "A", "A.t0") == [pytest.approx(42.0)]      # 2 + 10 + 30 in series
    assert res_between(n, "B", "B.t0") == [pytest.approx(1.0)]


def test_stats_and_roundtrip():
    n = red()
    s = RC.stats(n)
    assert s["devices"] == 2 and s["nets_with_r"] == 1 and s["nets_without_r"] == ["B", "VSS"]
    again = RC.parse(RC.write(n))
    assert RC.stats(again) == s
    renamed = RC.rename(n, {"A": "cspo"})
    assert res_between(renamed, "cspo", "cspo.t0") == [pytest.approx(40.0)]


def test_magic_comment_lines_are_kept_not_parsed():
    n = RC.parse(NET.replace(".ends", " $ **nodeattr VSS : res:drive\n.ends"))
    assert len(n.devices) == 2
    with pytest.raises(ValueError, match="unexpected element"):
        RC.parse(NET.replace(".ends", "L1 A B 1n\n.ends"))


def test_label_names_from_the_ext_equivs():
    ext = ('node "trim_sr_0/dl_3.Q" 1 2 0 0 p\nnode "cspo" 1 2 0 0 m3\nnode "a_1_2#" 1 2 0 0 m1\n'
           'equiv "trim_sr_0/dl_3.Q" "D0"\nequiv "x/y.A" "a_1_2#"\n')
    assert magic.label_names(ext, ["D0", "cspo"]) == {"trim_sr_0/dl_3.Q": "D0"}
    with pytest.raises(TedacError, match="no net labelled vbl"):
        magic.label_names(ext, ["vbl"])


def flat_channel(word_nets: dict[int, str], broken: int | None = None) -> str:
    """A flat `channel` with one kit-like shadow latch per cfg net (dlrtp: Q = NOT qn, qn = NAND(q, RESET_B)),
    its nets split into RC subnodes as Magic writes them."""
    rst = CH.connections()["Xsr"]["rst_n"]
    lines = [f".subckt {CH.CELL} {' '.join(CH.PINS)}"]
    for k, qo in word_nets.items():
        q, qn = f"a_{k}_1", f"a_{k}_2"
        gate = q if k != broken else "VSS"
        lines += [f"X{k}a {qo}.t0 {qn}.t0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                  f"X{k}b {qo}.t1 {qn}.t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                  f"X{k}c VDD {gate}.t0 {qn}.t2 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                  f"X{k}d {qn}.t3 {rst} VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                  f"X{k}e {qn}.t4 {gate}.t1 m{k} VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                  f"R{k}a {qn}.t0 {qn}.n0 12", f"R{k}b {qn}.n0 {qn}.t2 8", f"R{k}c {qo} {qo}.t0 20"]
    return "\n".join(lines + [".ends", ""])


def test_flat_latches_by_topology_and_held_state():
    sr = CH.connections()["Xsr"]
    nets = {k: sr[f"cfg_{k}"] for k in range(engine.WORD_BITS)}
    text = flat_channel(nets)
    found = engine.flat_latches(text)
    assert found[0] == (nets[0], "a_0_1", "a_0_2") and len(found) == engine.WORD_BITS
    word = [1] + [0] * (engine.WORD_BITS - 1)
    held = engine.held_state(text, word, 1.8)
    # every RC subnode of bit 0's three nets: Q and the storage node at 1.8 V, the complement at 0
    assert f"v(xch.{nets[0]}.t0)=1.8" in held and "v(xch.a_0_1.t1)=1.8" in held
    assert "v(xch.a_0_2.n0)=0" in held and "v(xch.a_0_2.t4)=0" in held
    assert "v(xch.a_1_2.t0)=1.8" in held           # bit 1 is 0: its complement node high
    # a latch whose Q is a channel pin (tp_en drives TP_EN): the pin is the deck's own net, not xch.TP_EN
    pin = nets[engine.WORD_BITS - 1]
    assert pin in CH.PINS and f"v({pin})=0" in held and f"v(xch.{pin})=0" not in held
    # a hierarchical channel (trim_sr instanced) is not flat: the kit's latch node names apply there
    assert engine.flat_latches(f".subckt {CH.CELL} A\nXsr a b trim_sr\n.ends\n") is None


def test_flat_latch_not_found_is_an_error():
    sr = CH.connections()["Xsr"]
    text = flat_channel({k: sr[f"cfg_{k}"] for k in range(engine.WORD_BITS)}, broken=3)
    with pytest.raises(TedacError, match="shadow latch behind"):
        engine.flat_latches(text)


def test_channel_pex_check_needs_r_on_every_signal_net():
    """tedac channel's extraction check: resistance on every net with a device but the supplies passes; one
    signal net with C only fails and is named."""
    from tedac.flow.channelflow import ChannelResult
    ok = dict(devices=2, res=3, caps=4, nodes=5, nets=4, nets_with_r=1, nets_without_r=["VDD", "VDDIO", "VSS"])
    r = ChannelResult(5, 6, pex_ok=True, pex=ok)
    assert r.pex_check()[3]
    r.pex = dict(ok, nets_with_r=0, nets_without_r=["VDD", "VDDIO", "VSS", "cspo"])
    check = r.pex_check()
    assert not check[3] and "cspo" in check[1]
    r.pex, r.pex_ok = ok, False                  # no netlist written: fails whatever the counts
    assert not r.pex_check()[3]
