import os
import subprocess
import sys

import pytest

from tedac.cli import main


def run(*args, env=None):
    e = dict(os.environ)
    if env:
        e.update(env)
        e = {k: v for k, v in e.items() if v is not None}
    return subprocess.run([sys.executable, "-m", "tedac.cli", *args], capture_output=True, text=True, env=e)


def one_line_error(p):
    assert p.returncode == 2, p.stderr
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and "Traceback" not in p.stderr, p.stderr
    return lines[0]


def test_unknown_cell():
    msg = one_line_error(run("leaf", "--cell", "nosuch", "-o", "build/x"))
    assert "unknown cell 'nosuch'" in msg and "ls_1v8_3v3" in msg


def test_missing_pdk_root(tmp_path):
    e = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, "-m", "tedac.cli", "leaf", "--cell", "capunit_mim_m3",
                        "-o", str(tmp_path / "o")], capture_output=True, text=True, env=e)
    assert "PDK_ROOT" in one_line_error(p)


def test_bad_kit_path(tmp_path):
    msg = one_line_error(run("leaf", "--cell", "capunit_mim_m3", "-o", str(tmp_path / "o"),
                             env={"PDK_ROOT": str(tmp_path)}))
    assert "kit not found" in msg


def test_unwritable_output(tmp_path):
    f = tmp_path / "file"
    f.write_text("x")
    msg = one_line_error(run("leaf", "--cell", "capunit_mim_m3", "-o", str(f)))
    assert "not a folder" in msg


def test_missing_tool(tmp_path):
    msg = one_line_error(run("leaf", "--cell", "capunit_mim_m3", "-o", str(tmp_path / "o"),
                             env={"PATH": os.path.dirname(sys.executable)}))
    assert "not on PATH" in msg


def test_bad_option():
    one_line_error(run("leaf", "--frobnicate"))


@pytest.mark.parametrize("cmd", ["channel", "tile"])
def test_stray_argument_is_one_line_error(cmd):
    msg = one_line_error(run(cmd, "x"))
    assert "unrecognized arguments" in msg


def test_no_half_written_output_on_failure(tmp_path):
    out = tmp_path / "o"
    run("leaf", "--cell", "capunit_mim_m3", "-o", str(out), env={"PATH": os.path.dirname(sys.executable)})
    assert not any(out.glob("capunit_mim_m3*")) if out.exists() else True


def test_bench_bad_inputs(tmp_path):
    assert "unknown bench" in one_line_error(run("bench", "nosuch"))
    assert "--charge" in one_line_error(run("bench", "blr", "--charge", "5,x"))
    assert "unknown corner" in one_line_error(run("bench", "blr", "--corners", "tt,qq"))
    bad = tmp_path / "bad.pwl"
    bad.write_text("0 0\n1e-9 abc\n")
    assert "bad.pwl:2" in one_line_error(run("bench", "blr", "--input", str(bad)))


def test_wrong_kit_name_is_one_line(tmp_path):
    """PDK names a kit that is not under PDK_ROOT (the made-up name 'nokit'): one line naming it, exit 2,
    nothing written."""
    out = tmp_path / "o"
    msg = one_line_error(run("leaf", "--cell", "csp", "-o", str(out), env={"PDK": "nokit"}))
    assert "nokit" in msg and "kit not found" in msg
    assert not out.exists()


def test_empty_pdk_root_is_one_line(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    out = tmp_path / "o"
    msg = one_line_error(run("leaf", "--cell", "csp", "-o", str(out), env={"PDK_ROOT": str(empty)}))
    assert str(empty) in msg and "sky130A" in msg
    assert not out.exists()


@pytest.mark.parametrize("cmd", [["bench", "peaking"], ["channel"], ["tile"], ["faults"]])
def test_wrong_kit_for_every_tool_command(tmp_path, cmd):
    out = ["-o", str(tmp_path / "o")] if cmd[0] != "bench" else ["--build", str(tmp_path / "o")]
    msg = one_line_error(run(*cmd, *out, env={"PDK": "nokit"}))
    assert "nokit" in msg
    assert not (tmp_path / "o").exists()
