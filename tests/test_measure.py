"""Waveform measurements against analytic answers."""
import math

import pytest

from tedac.bench import measure as M


def grid(t_end, n):
    return [t_end * k / (n - 1) for k in range(n)]


def crrc(t, tau, a=1.0, t0=0.0):
    return [0.0 if x < t0 else a * ((x - t0) / tau) * math.exp(1 - (x - t0) / tau) for x in t]


def test_crrc_peak_and_peaking_time():
    tau, t0 = 15e-9, 20e-9
    t = grid(400e-9, 401)                     # 1 ns samples
    v = crrc(t, tau, a=0.12, t0=t0)
    t_pk, v_pk = M.peak(t, v)
    assert t_pk - t0 == pytest.approx(tau, rel=0.01)
    assert v_pk == pytest.approx(0.12, rel=0.001)
    assert M.peaking_time(t, v, t0, 0.0) == pytest.approx(tau, rel=0.01)


def test_negative_peak():
    t = grid(200e-9, 201)
    v = [-x for x in crrc(t, 10e-9, t0=5e-9)]
    t_pk, v_pk = M.peak(t, v, polarity=-1)
    assert t_pk == pytest.approx(15e-9, rel=0.01) and v_pk == pytest.approx(-1.0, rel=0.001)
    assert M.peaking_time(t, v, 5e-9, 0.0) == pytest.approx(10e-9, rel=0.01)


def test_exponential_settling():
    tau = 100e-9
    t = grid(1e-6, 2001)
    v = [math.exp(-x / tau) for x in t]
    ts = M.settling_time(t, v, 0.0, 0.0, 0.01)
    assert ts == pytest.approx(tau * math.log(100), rel=0.01)
    # starting later shifts the answer
    assert M.settling_time(t, v, 100e-9, 0.0, 0.01) == pytest.approx(tau * math.log(100) - 100e-9, rel=0.01)
    # never settles to 1e-6 within 1 us -> nan
    assert math.isnan(M.settling_time(t, v, 0.0, 0.0, 1e-6))
    # already inside the band
    assert M.settling_time(t, v, 600e-9, 0.0, 0.01) == 0.0


def test_baseline_and_integrate():
    t = grid(100e-9, 101)
    v = [0.3 if x < 50e-9 else 1.0 for x in t]
    assert M.baseline(t, v, 40e-9) == pytest.approx(0.3)
    assert M.integrate([0, 1, 3], [0, 2, 2]) == pytest.approx(5.0)


def bipolar(t_end=130e-9, shift=0.0, t=None, top=0.0):
    # hit (injection start) at 5 ns: +1 V triangle from 0 at 5 ns to the peak at 10 ns (held for `top`),
    # undershoot -0.2 V at 30 ns, linear recovery to 0 at t_end (130 ns), all shifted by `shift`
    tp = [x + shift for x in (0, 5e-9, 10e-9, 10e-9 + top, 30e-9, t_end, 400e-9)]
    vp = [0, 0, 1.0, 1.0, -0.2, 0.0, 0.0]
    t = grid(400e-9, 4001) if t is None else t
    return t, [M.value_at(tp, vp, x) for x in t]


T_HIT, T_PEAK = 5e-9, 10e-9


def test_blr_bipolar_known_answer():
    t, v = bipolar()
    # 1 % of 1 V = 10 mV: the undershoot ramp (-0.2 V -> 0 over 100 ns, 2 mV/ns) reaches -10 mV at
    # 125 ns; BLR is timed from the hit (5 ns): 120 ns (from the peak it would be 115 ns, t_peak - t_hit less)
    assert M.blr(t, v, 0.0, T_HIT, T_PEAK) == pytest.approx(120e-9, rel=1e-6)
    # an earlier hit with the same peak adds exactly the difference
    assert M.blr(t, v, 0.0, 2e-9, T_PEAK) == pytest.approx(123e-9, rel=1e-6)
    # abs_tol dominating: 50 mV -> reached at 105 ns, 100 ns from the hit
    assert M.blr(t, v, 0.0, T_HIT, T_PEAK, abs_tol=0.05) == pytest.approx(100e-9, rel=1e-6)
    # a baseline offset is honoured
    v2 = [x + 0.9 for x in v]
    assert M.blr(t, v2, 0.9, T_HIT, T_PEAK) == pytest.approx(120e-9, rel=1e-6)


def test_blr_amplitude_at_peak_and_order():
    t, v = bipolar()
    # the band comes from the amplitude at t_peak (1 V -> 10 mV), not at t_hit (0 V -> the 1 mV floor,
    # -1 mV at 129.5 ns, which would give 124.5 ns)
    assert M.blr(t, v, 0.0, T_HIT, T_PEAK, abs_tol=1e-3) == pytest.approx(120e-9, rel=1e-6)
    # the hit cannot follow the peak: swapped arguments are an error, not a number
    with pytest.raises(ValueError, match="swapped"):
        M.blr(t, v, 0.0, T_PEAK, T_HIT)


def test_blr_floor_for_small_pulses():
    # a 0.1 V peak: 1 % is 1 mV, the floor (about one sigma of the output noise); the ramp (-20 mV -> 0 over
    # 100 ns, 0.2 mV/ns) reaches -1 mV at 125 ns: 120 ns from the hit
    assert M.BLR_FLOOR == 1e-3
    t, v = bipolar()
    small = [0.1 * x for x in v]
    assert M.blr(t, small, 0.0, T_HIT, T_PEAK) == pytest.approx(120e-9, rel=1e-6)
    # a wider floor sets the band: -3.2 mV at 114 ns, 109 ns from the hit
    assert M.blr(t, small, 0.0, T_HIT, T_PEAK, abs_tol=3.2e-3) == pytest.approx(109e-9, rel=1e-6)


def test_blr_nan_when_not_recovered():
    t, v = bipolar()
    cut = [k for k, x in enumerate(t) if x <= 100e-9]
    assert math.isnan(M.blr([t[k] for k in cut], [v[k] for k in cut], 0.0, T_HIT, T_PEAK))


def test_measure_case_blr_from_track_start():
    """engine.measure_case times each track's BLR from its start (the injection's), amplitude at the
    track's own peak, and reports the worst track."""
    from tedac.bench.engine import measure_case
    t = grid(2e-6, 20001)                                   # 0.1 ns samples
    # a 1 ns flat top, so that the peak's parabola refinement finds exactly 1 V (on a sharp asymmetric
    # triangle it would move the peak off the vertex)
    _, v1 = bipolar(t=t, top=1e-9)
    _, v2 = bipolar(t_end=150e-9, shift=1e-6, t=t, top=1e-9)   # second track: slower recovery
    v = [a + b for a, b in zip(v1, v2)]
    one = measure_case("blr", t, v1, [T_HIT], 100.0, +1)
    assert one["blr"] == pytest.approx(120.0, rel=1e-6)     # ns, from the hit at 5 ns (peak: 115)
    # track 2: -10 mV on the ramp -0.2 V -> 0 over 120 ns at 1144 ns, its hit at 1005 ns: 139 ns (peak: 134)
    two = measure_case("blr", t, v, [T_HIT, 1e-6 + T_HIT], 100.0, +1)
    assert two["blr"] == pytest.approx(139.0, rel=1e-6)
    # a track that has not recovered by the end of the record makes the case nan
    cut = [k for k, x in enumerate(t) if x <= 1.1e-6]
    assert math.isnan(measure_case("blr", [t[k] for k in cut], [v[k] for k in cut], [T_HIT, 1e-6 + T_HIT],
                                   100.0, +1)["blr"])


def test_crossings_and_tot():
    t = grid(100e-9, 1001)
    # two rectangular-ish pulses with 1 ns linear edges
    tp = [0, 10e-9, 11e-9, 30e-9, 31e-9, 50e-9, 51e-9, 56e-9, 57e-9, 100e-9]
    vp = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0]
    v = [M.value_at(tp, vp, x) for x in t]
    assert M.crossings(t, v, 0.5, +1) == pytest.approx([10.5e-9, 50.5e-9])
    assert M.crossings(t, v, 0.5, -1) == pytest.approx([30.5e-9, 56.5e-9])
    assert len(M.crossings(t, v, 0.5)) == 4
    w = M.pulse_widths(t, v, 0.5)
    assert [x[2] for x in w] == pytest.approx([20e-9, 6e-9])
    assert M.count_pulses(t, v, 0.5) == 2
    assert M.count_pulses(t, v, 0.5, min_width=10e-9) == 1
    # open pulse at the end counts only with include_open
    cut = [k for k, x in enumerate(t) if x <= 53e-9]
    tc, vc = [t[k] for k in cut], [v[k] for k in cut]
    assert len(M.pulse_widths(tc, vc, 0.5)) == 1
    assert M.count_pulses(tc, vc, 0.5) == 2
    assert M.count_pulses(tc, vc, 0.5, include_open=False) == 1


def test_is_monotonic():
    assert M.is_monotonic([5, 20, 100], [10e-9, 40e-9, 90e-9])
    assert M.is_monotonic([100, 5, 20], [90e-9, 10e-9, 40e-9])      # sorted by x
    assert not M.is_monotonic([5, 20, 50, 100], [10, 40, 35, 90])
    assert M.is_monotonic([1, 2, 3], [3, 2, 2])
    assert not M.is_monotonic([1, 2, 3], [3, 2, 2], strict=True)
    assert not M.is_monotonic([1, 2, 3], [3, 2, 1], direction=+1)


def test_dnl_inl_ideal_and_known():
    d, i, mono = M.dnl_inl([0.0, 1.0, 2.0, 3.0])
    assert d == pytest.approx([0, 0, 0]) and i == pytest.approx([0, 0, 0, 0]) and mono
    # code 2 high by 0.3 LSB; end points 0 and 4 -> LSB 1
    d, i, mono = M.dnl_inl([0.0, 1.0, 2.3, 3.0, 4.0])
    assert d == pytest.approx([0.0, 0.3, -0.3, 0.0])
    assert i == pytest.approx([0.0, 0.0, 0.3, 0.0, 0.0])
    assert mono
    # scaled units: LSB 2.5 mV
    d, i, _ = M.dnl_inl([10e-3, 12.5e-3, 15e-3])
    assert d == pytest.approx([0.0, 0.0], abs=1e-12)


def test_dnl_inl_non_monotonic():
    # binary-weighted array with the MSB step short: code 3 -> 4 goes backwards
    vals = [0.0, 1.0, 2.0, 3.0, 2.5, 3.5, 4.5, 5.5]
    d, i, mono = M.dnl_inl(vals)
    lsb = 5.5 / 7
    assert d[3] == pytest.approx(-0.5 / lsb - 1)
    assert d[3] < -1 and not mono
    assert i[-1] == pytest.approx(0.0, abs=1e-12)
    # a decreasing sweep (negative LSB) that is monotonic
    assert M.dnl_inl([3.0, 2.0, 1.0, 0.0])[2]


def test_peak_between_coarse_samples():
    # 2.5 ns samples, peak 1.2 ns off the grid: interpolation must still give tau within 1 %
    tau, t0 = 15e-9, 20.7e-9
    t = grid(400e-9, 161)
    v = crrc(t, tau, t0=t0)
    assert M.peaking_time(t, v, t0, 0.0) == pytest.approx(tau, rel=0.01)
    assert M.peak(t, v)[1] == pytest.approx(1.0, rel=0.002)
