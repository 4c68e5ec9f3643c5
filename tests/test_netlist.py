from pathlib import Path

import pytest

from tedac.bench import ngspice
from tedac.errors import TedacError
from tedac.leaves import get
from tedac.leaves.devices import Fet, Mim


def test_fet_and_mim_spice_follow_the_lvs_convention():
    f = Fet("M1", "nfet_01v8", "d", "g", "s", "b", 2.0, 0.5, 4)
    assert f.spice() == "XM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4"
    c = Mim("C1", "t", "b", 6.0, 6.0)
    assert c.spice() == "XC1 t b sky130_fd_pr__cap_mim_m3_1 w=6 l=6"


def test_leaf_subckt_has_pins_in_order():
    ls = get("ls_1v8_3v3")
    first = [l for l in ls.spice().splitlines() if l.startswith(".subckt")][0]
    assert first.split()[1:] == ["ls_1v8_3v3", "A", "Y", "VDD", "VDDIO", "VSS"]


def test_unknown_cell_lists_known_ones():
    with pytest.raises(TedacError, match="known: .*capunit_mim_m3"):
        get("nosuchcell")


def test_parse_reads_tedac_lines_and_nan():
    out = "junk\nTEDAC tpd 1.2e-9\nTEDAC dcd nan\nTEDAC bad xyz\n"
    r = ngspice.parse(out)
    assert r["tpd"] == pytest.approx(1.2e-9)
    assert r["dcd"] != r["dcd"] and r["bad"] != r["bad"]


def test_fill_refuses_unfilled_placeholders():
    assert ngspice.fill("a @X@ b", {"x": 3}) == "a 3 b"
    with pytest.raises(TedacError):
        ngspice.fill("a @X@ @Y@", {"x": 3})


def test_canonical_dut_reorders_ports_and_grounds_floating_substrate(tmp_path: Path):
    src = tmp_path / "pex.spice"
    src.write_text(".subckt foo_rc Y VSS A\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                   "C1 A w_84_84# 1f\n.ends\n")
    out = ngspice.canonical_dut(src, "foo", ["A", "Y", "VSS"], tmp_path / "dut.spice")
    text = out.read_text()
    assert ".subckt foo A Y VSS" in text
    assert "C1 A 0 1f" in text


def test_canonical_dut_refuses_port_mismatch(tmp_path: Path):
    src = tmp_path / "pex.spice"
    src.write_text(".subckt foo_rc Y A\n.ends\n")
    with pytest.raises(TedacError, match="differ"):
        ngspice.canonical_dut(src, "foo", ["A", "Y", "VSS"], tmp_path / "dut.spice")


def test_spiceparse_reads_kit_devices_and_refuses_ideal_ones(tmp_path: Path):
    from tedac.leaves import spiceparse
    ok = tmp_path / "ok.spice"
    ok.write_text(".subckt blk A B VSS\nXM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3\n"
                  "XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=10\n"
                  "XC1 A B sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=2\n.ends\n")
    pins, devs = spiceparse.read(ok, "blk")
    assert pins == ["A", "B", "VSS"]
    assert [d.spice() for d in devs] == ["XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3",
                                         "XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=10",
                                         "XC1 A B sky130_fd_pr__cap_mim_m3_1 w=3.44 l=3.44 m=2"]
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt blk A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(TedacError, match="bad.spice:2"):
        spiceparse.read(bad, "blk")
