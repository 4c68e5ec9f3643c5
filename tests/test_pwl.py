"""PWL current files and the sMDT-like generator."""
import math
from pathlib import Path

import pytest

from tedac.bench import pwl, smdt
from tedac.errors import TedacError

CASES = Path(__file__).parent / "cases"


def _write(tmp_path, text, name="x.pwl"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_good_file_reads_with_comments_and_blanks(tmp_path):
    p = _write(tmp_path, "# header\n* spice comment\n\n0 0\n1e-9   -1e-6\n\n2e-9 0\n")
    assert pwl.read(p) == [(0.0, 0.0), (1e-9, -1e-6), (2e-9, 0.0)]


def test_write_read_roundtrip(tmp_path):
    pts = [(0.0, 0.0), (1.25e-9, -3.5e-7), (2e-6, 1e-9)]
    p = pwl.write(tmp_path / "w.pwl", pts, ["made by a test", "second line"])
    text = p.read_text()
    assert text.startswith("# made by a test\n# second line\n")
    back = pwl.read(p)
    assert [t for t, _ in back] == pytest.approx([t for t, _ in pts], rel=1e-12)
    assert [i for _, i in back] == pytest.approx([i for _, i in pts], rel=1e-6)


@pytest.mark.parametrize("text,line", [
    ("# c\n0 0\n1e-9 abc\n", 3),          # non-numeric
    ("0 0\n1e-9 1 2\n", 2),               # three columns
    ("0 0\n1e-9 1\n\n1e-9 2\n", 4),       # equal time
    ("0 0\n2e-9 1\n1e-9 2\n", 3),         # decreasing time
    ("# only\n5e-9 1\n", 2),              # single point
    ("", 1),                              # empty
    ("0\n1 2\n", 1),                      # one column
])
def test_malformed_refused_with_line(tmp_path, text, line):
    p = _write(tmp_path, text)
    with pytest.raises(TedacError) as ei:
        pwl.read(p)
    msg = str(ei.value)
    assert f"{p}:{line}:" in msg
    assert "\n" not in msg


def test_missing_file(tmp_path):
    with pytest.raises(TedacError, match="nope.pwl"):
        pwl.read(tmp_path / "nope.pwl")


def _rect(amp=-1e-3, t_on=10e-9, rise=1e-9, flat=8e-9):
    # trapezoid: ramp 0->amp over `rise`, flat, ramp back over `rise`
    return [(0.0, 0.0), (t_on, 0.0), (t_on + rise, amp), (t_on + rise + flat, amp),
            (t_on + 2 * rise + flat, 0.0), (100e-9, 0.0)]


def test_main_pulse_charge_of_known_trapezoid():
    pts = _rect()
    # window starts at 5 % of the rise: the part of the leading ramp below 5 %
    # (0.5 * 0.05 * 0.05 ns * 1 mA) is outside; the rest lies in the 20 ns window
    area = 1e-3 * (8e-9 + 1e-9)
    missed = 0.5 * 1e-3 * 0.05 * (0.05 * 1e-9)
    assert pwl.main_pulse_charge(pts) == pytest.approx(area - missed, rel=1e-12)
    assert pwl.main_pulse_start(pts) == pytest.approx(10.05e-9, rel=1e-12)


@pytest.mark.parametrize("q", [5.0, 20.0, 100.0])
def test_scale_to_charge_exact(q):
    out = pwl.scale_to_charge(_rect(), q)
    assert pwl.main_pulse_charge(out) == pytest.approx(q * 1e-15, rel=1e-12)
    assert all(i <= 0 for _, i in out)


def test_window_is_20ns_second_pulse_not_counted():
    first = _rect()
    # a second, larger-area pulse starting 25 ns after the first one crossed 5 %
    second = [(40e-9, 0.0), (41e-9, -0.5e-3), (60e-9, -0.5e-3), (61e-9, 0.0), (200e-9, 0.0)]
    pts = first[:-1] + second
    assert pwl.main_pulse_charge(pts) == pytest.approx(pwl.main_pulse_charge(_rect()), rel=1e-12)
    # a second pulse inside the window is counted (partly, up to the window end)
    inside = first[:-1] + [(25e-9, 0.0), (26e-9, -0.5e-3), (60e-9, -0.5e-3), (61e-9, 0.0), (200e-9, 0.0)]
    t_end = 10.05e-9 + 20e-9
    extra = 0.5 * 0.5e-3 * 1e-9 + 0.5e-3 * (t_end - 26e-9)
    assert pwl.main_pulse_charge(inside) == pytest.approx(pwl.main_pulse_charge(_rect()) + extra, rel=1e-9)


def test_scale_refuses_bad_charge():
    with pytest.raises(TedacError):
        pwl.scale_to_charge(_rect(), -5)


def test_to_spice_pwl():
    s = pwl.to_spice_pwl([(k * 1e-9, -k * 1e-7) for k in range(10)])
    assert s.startswith("PWL(0 0 ") and s.endswith(")")
    lines = s.splitlines()
    assert len(lines) == 3 and all(l.startswith("+ ") for l in lines[1:])
    nums = s.replace("PWL(", "").replace(")", "").replace("+", " ").split()
    assert len(nums) == 20 and float(nums[-2]) == 9e-9 and float(nums[-1]) == -9e-7


# ---- generator ---------------------------------------------------------------------

def test_rt_relation_monotonic_and_185ns_at_wall():
    ts = [smdt.rt_ns(r / 10) for r in range(0, 72)]
    assert all(b > a for a, b in zip(ts, ts[1:]))
    assert smdt.rt_ns(7.1) == pytest.approx(185.0, abs=0.5)


def test_track_deterministic_and_negative():
    a = smdt.track(2.0, seed=11)
    assert a == smdt.track(2.0, seed=11)
    assert a != smdt.track(2.0, seed=12)
    assert all(i <= 0 for _, i in a)
    assert min(i for _, i in a) < 0
    assert len(a) < 3000
    assert all(t1 > t0 for (t0, _), (t1, _) in zip(a, a[1:]))


def test_track_has_secondaries_within_drift_window():
    t_hit = 50e-9
    av = smdt.avalanches(1.0, seed=3, t_hit_s=t_hit)
    first = av[0][0]
    late = [t for t, _ in av if t > first + 20e-9]
    assert late, "no secondary clusters after the main pulse"
    assert max(t for t, _ in av) - t_hit <= 186e-9
    # the waveform shows new rising edges of |i| after the main-pulse window
    pts = smdt.track(1.0, seed=3, t_hit_s=t_hit)
    t0 = pwl.main_pulse_start(pts)
    jumps = [t for (ta, ia), (t, ib) in zip(pts, pts[1:])
             if t0 + 20e-9 < t < t0 + 180e-9 and (abs(ib) - abs(ia)) > 0 and t - ta < 0.3e-9]
    assert len(jumps) >= 3


def test_main_pulse_fraction_is_small():
    # only ~5-15 % of the avalanche charge arrives in the first 20 ns of one tail
    p = smdt.DEFAULT
    frac = math.log(1 + 20e-9 / p.t0_s) / (2 * math.log(p.r_tube_mm / p.r_wire_mm))
    assert 0.05 < frac < 0.15


def test_train_deterministic_and_spaced():
    a = smdt.train(3, 2e-6, seed=5, r0_mm=(1.0, 3.0, 6.0))
    assert a == smdt.train(3, 2e-6, seed=5, r0_mm=(1.0, 3.0, 6.0))
    assert all(i <= 0 for _, i in a)
    lead = [t for t in (pwl.main_pulse_start(a),)]
    assert 100e-9 < lead[0] < 300e-9
    # current present in each track's drift window
    for k in range(3):
        t_hit = 100e-9 + 2e-6 * k
        win = [abs(i) for t, i in a if t_hit < t < t_hit + 200e-9]
        assert max(win) > 0.3e-6


def test_generated_case_files_read_back(tmp_path):
    paths = smdt.write_cases(tmp_path)
    fresh = pwl.read(tmp_path / "smdt_train.pwl")
    committed = pwl.read(CASES / "smdt_train.pwl")
    assert len(fresh) == len(committed)
    assert [i for _, i in fresh] == pytest.approx([i for _, i in committed], rel=1e-6, abs=1e-15)
    t_end = committed[-1][0]
    assert 5e-6 < t_end < 7e-6
    assert all(i <= 0 for _, i in committed)
    head = (CASES / "smdt_train.pwl").read_text().splitlines()[0]
    assert head.startswith("#") and "tedac.bench.smdt" in head
    single = pwl.read(CASES / "smdt_single.pwl")
    assert len(single) < 3000 and len(paths) == 2
    q = pwl.scale_to_charge(committed, 20.0)
    assert pwl.main_pulse_charge(q) == pytest.approx(20e-15, rel=1e-9)
