"""TEDAC digital blocks: tot_fsm (asynchronous secondary-pulse blocker) and
trim_sr (configuration shift register + shadow latches).

(a) RTL benches under Icarus, (b) yosys synthesis onto sky130_fd_sc_hd into a
tmp folder, (c) gate-level re-simulation with the kit Verilog models, (d) a
transistor-level ngspice check of the synthesized tot_fsm at tt, and a
planted fault (NEVER_BLOCK: the arming net never drops) that the
secondary-blocking checks must catch.  Kit files are referenced from
$PDK_ROOT, never copied.  A missing tool or kit file fails the test and names it.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
SCLIB = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd"
LIB = SCLIB / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KITSPICE = SCLIB / "spice" / "sky130_fd_sc_hd.spice"
KITV = [SCLIB / "verilog" / "primitives.v", SCLIB / "verilog" / "sky130_fd_sc_hd.v"]
PDKLIB = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"
SPINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / "spinit"
GLDEFS = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]


def need(*tools):
    gone = [t for t in tools if shutil.which(t) is None]
    if gone:
        pytest.fail(f"missing: {', '.join(gone)} not on PATH", pytrace=False)


def need_kit(*files):
    gone = [str(f) for f in files if not Path(f).exists()]
    if gone:
        pytest.fail(f"missing kit file(s): {', '.join(gone)}", pytrace=False)


def run(cmd, cwd=None):
    p = subprocess.run([str(c) for c in cmd], cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True,
                       text=True)
    return p.returncode, p.stdout + p.stderr


def icarus(tmp, name, sources, defs=()):
    exe = tmp / f"{name}.vvp"
    rc, out = run(["iverilog", "-g2012", *defs, "-o", exe, *sources])
    assert rc == 0, out
    return run(["vvp", "-n", exe])


def synth(tmp, top, defs=""):
    """yosys rtl/synth.ys into tmp; returns dict of output paths."""
    out = tmp / top
    script = (RTL / "synth.ys").read_text()
    for k, v in {"@SRC@": RTL / f"{top}.v", "@TOP@": top, "@DEFS@": defs,
                 "@LIB@": LIB, "@OUT@": out}.items():
        script = script.replace(k, str(v))
    ys = tmp / f"{top}_synth.ys"
    ys.write_text(script)
    rc, log = run(["yosys", "-q", "-s", ys])
    assert rc == 0, log
    rc, log = run([sys.executable, RTL / "net2spice.py", f"{out}_syn.json",
                   KITSPICE, f"{out}_syn.spice", "--top", top])
    assert rc == 0, log
    return {"v": Path(f"{out}_syn.v"), "spice": Path(f"{out}_syn.spice"),
            "stat": Path(f"{out}_stat.txt")}


def assert_all_pass(rc, out, bench):
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    assert rc == 0 and not fails, out
    assert f"PASS {bench} all" in out, out


def spice_check(tmp, dut, corner="tt", vdd="1.8"):
    d = tmp / f"spice_{corner}"
    d.mkdir(exist_ok=True)
    deck = (RTL / "tb_tot_fsm_tran.spice").read_text()
    for k, v in {"@PDKLIB@": PDKLIB, "@CORNER@": corner, "@DUT@": dut,
                 "@KITSPICE@": KITSPICE, "@VDD@": vdd}.items():
        deck = deck.replace(k, str(v))
    (d / "deck.spice").write_text(deck)
    (d / ".spiceinit").write_text(SPINIT.read_text() + "\nset num_threads=1\n")
    rc, out = run(["ngspice", "-b", "deck.spice"], cwd=d)
    vals = dict(re.findall(r"^TEDAC (\S+) (\S*)", out, re.M))
    return out, vals


# ---------------------------------------------------------------- (a) RTL
@pytest.mark.parametrize("top", ["tot_fsm", "trim_sr"])
def test_rtl_bench(tmp_path, top):
    need("iverilog", "vvp")
    rc, out = icarus(tmp_path, top, [RTL / f"tb_{top}.v", RTL / f"{top}.v"])
    assert_all_pass(rc, out, f"tb_{top}")


# ------------------------------------------------- (b) synthesis, (c) gates
@pytest.fixture(scope="module")
def synthesized(tmp_path_factory):
    need("yosys")
    need_kit(LIB, KITSPICE)
    tmp = tmp_path_factory.mktemp("syn")
    return tmp, {t: synth(tmp, t) for t in ("tot_fsm", "trim_sr")}


def test_synthesis(synthesized):
    _, res = synthesized
    fsm = res["tot_fsm"]["v"].read_text()
    # the state elements survive and only kit cells are used
    assert "sky130_fd_sc_hd__dfrtn_1" in fsm       # block flop, falling edge
    assert re.search(r"sky130_fd_sc_hd__dl\w+", fsm)  # pass latch
    cells = re.findall(r"^[ \t]+(\w+)[ \t]+\S+[ \t]*\(", fsm, re.M)
    assert cells and all(c.startswith("sky130_fd_sc_hd__") for c in cells), cells
    sr = res["trim_sr"]["v"].read_text()
    assert sr.count("sky130_fd_sc_hd__dfrtp_") == 18
    assert len(re.findall(r"sky130_fd_sc_hd__dl\w+", sr)) == 19  # 18 shadow + lock-up
    sp = res["tot_fsm"]["spice"].read_text()
    assert ".subckt tot_fsm tot_in en dead_done tot_out blocked VPWR VGND" in sp
    # every instance carries the four power/body pins
    for line in sp.splitlines():
        if line.startswith("x"):
            assert line.count("VPWR") >= 2 and line.count("VGND") >= 2, line


@pytest.mark.parametrize("top", ["tot_fsm", "trim_sr"])
def test_gate_level(synthesized, top):
    need("iverilog", "vvp")
    need_kit(*KITV)
    tmp, res = synthesized
    rc, out = icarus(tmp, f"{top}_gl", [RTL / f"tb_{top}.v", res[top]["v"], *KITV],
                     GLDEFS)
    assert_all_pass(rc, out, f"tb_{top}")


# ------------------------------------------------------ (d) transistor level
def test_transistor_tt(synthesized):
    need("ngspice")
    need_kit(PDKLIB, SPINIT)
    tmp, res = synthesized
    out, v = spice_check(tmp, res["tot_fsm"]["spice"])
    assert v.get("tot_fsm_tran") == "PASS", out[-3000:]
    assert v["pulses_track1"] == "1" and v["pulses_track2"] == "1"
    assert abs(float(v["width_err_ns"])) < 0.5


# ---------------------------------------------------------- planted fault
def test_fault_never_block_rtl(tmp_path):
    need("iverilog", "vvp")
    rc, out = icarus(tmp_path, "nb", [RTL / "tb_tot_fsm.v", RTL / "tot_fsm.v"],
                     ["-DNEVER_BLOCK"])
    assert rc != 0 or "FAIL" in out
    assert "FAIL secondaries_blocked" in out, out
    assert "PASS first_pulse_passes" in out, out     # only the blocking broke


def test_fault_never_block_gates(tmp_path):
    need("yosys", "iverilog", "vvp", "ngspice")
    need_kit(LIB, KITSPICE, PDKLIB, SPINIT, *KITV)
    res = synth(tmp_path, "tot_fsm", "-DNEVER_BLOCK")
    rc, out = icarus(tmp_path, "nb_gl", [RTL / "tb_tot_fsm.v", res["v"], *KITV], GLDEFS)
    assert "FAIL secondaries_blocked" in out, out
    out, v = spice_check(tmp_path, res["spice"])
    assert v.get("tot_fsm_tran") == "FAIL", out[-3000:]
    assert int(v["pulses_track1"]) > 1
