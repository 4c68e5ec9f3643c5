"""Measurements on sampled waveforms (pure Python).

A waveform is two equal-length sequences t (strictly increasing) and v.  Between
samples the waveform is taken as linear (as ngspice prints it), so every
threshold time below is linearly interpolated between the two samples that
bracket it.
"""
from __future__ import annotations

import math
from typing import Sequence

Num = float


def _check(t: Sequence[Num], v: Sequence[Num]) -> None:
    if len(t) != len(v):
        raise ValueError(f"t and v differ in length ({len(t)} vs {len(v)})")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two samples")
    for k in range(1, len(t)):
        if not t[k] > t[k - 1]:
            raise ValueError(f"time not strictly increasing at sample {k}")


def _lerp_t(t0, t1, v0, v1, level):
    """Time where the segment (t0,v0)-(t1,v1) reaches level."""
    if v1 == v0:
        return t0
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def value_at(t: Sequence[Num], v: Sequence[Num], tx: Num) -> float:
    """v linearly interpolated at tx (clamped to the end values outside the record)."""
    if tx <= t[0]:
        return v[0]
    if tx >= t[-1]:
        return v[-1]
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tx:
            lo = mid
        else:
            hi = mid
    return v[lo] + (v[hi] - v[lo]) * (tx - t[lo]) / (t[hi] - t[lo])


def integrate(t: Sequence[Num], i: Sequence[Num]) -> float:
    """Trapezoidal integral of i dt over the whole record (e.g. charge from current)."""
    _check(t, i)
    return sum(0.5 * (i[k] + i[k + 1]) * (t[k + 1] - t[k]) for k in range(len(t) - 1))


def baseline(t: Sequence[Num], v: Sequence[Num], t_end: Num) -> float:
    """Baseline: the time-weighted mean of v over [t[0], t_end] (trapezoidal,
    t_end interpolated), i.e. the mean level before the signal.  If t_end is at
    or before the first sample, the first sample's value."""
    _check(t, v)
    if t_end <= t[0]:
        return float(v[0])
    te = min(t_end, t[-1])
    ts = [x for x in t if x < te] + [te]
    vs = [value_at(t, v, x) for x in ts]
    area = sum(0.5 * (vs[k] + vs[k + 1]) * (ts[k + 1] - ts[k]) for k in range(len(ts) - 1))
    return area / (te - t[0])


def peak(t: Sequence[Num], v: Sequence[Num], polarity: int = +1,
         t_from: Num | None = None, t_to: Num | None = None) -> tuple[float, float]:
    """(t_pk, v_pk) of the maximum of polarity*v (polarity +1: highest point,
    -1: lowest point), optionally within [t_from, t_to].  Refined by the
    parabola through the extreme sample and its two neighbours (so a smooth peak
    between samples is located better than the sample spacing)."""
    _check(t, v)
    s = 1 if polarity >= 0 else -1
    idx = [k for k in range(len(t)) if (t_from is None or t[k] >= t_from) and (t_to is None or t[k] <= t_to)]
    if not idx:
        raise ValueError("no samples in the peak search window")
    k = max(idx, key=lambda j: s * v[j])
    if 0 < k < len(t) - 1 and (k - 1) in idx and (k + 1) in idx:
        x0, x1, x2 = t[k - 1], t[k], t[k + 1]
        y0, y1, y2 = s * v[k - 1], s * v[k], s * v[k + 1]
        d01, d12 = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
        a = (d12 - d01) / (x2 - x0)
        if a < 0:
            b = d01 - a * (x0 + x1)
            xp = -b / (2 * a)
            if x0 <= xp <= x2:
                c = y1 - a * x1 * x1 - b * x1
                yp = a * xp * xp + b * xp + c
                return xp, s * yp
    return t[k], v[k]


def peaking_time(t: Sequence[Num], v: Sequence[Num], t0: Num, baseline: Num = 0.0,
                 polarity: int | None = None) -> float:
    """Peaking time: from the input step / charge-injection time t0 to the
    output's peak (extreme away from the baseline, searched after t0).  The
    polarity is taken from the larger excursion from baseline unless given."""
    if polarity is None:
        after = [x - baseline for x, tt in zip(v, t) if tt >= t0]
        polarity = 1 if max(after) >= -min(after) else -1
    t_pk, _ = peak(t, v, polarity, t_from=t0)
    return t_pk - t0


def crossings(t: Sequence[Num], v: Sequence[Num], level: Num, direction: int = 0) -> list[float]:
    """Times where v crosses level: direction +1 rising (from below level to
    >= level), -1 falling (from >= level to below), 0 both.  Interpolated."""
    _check(t, v)
    out = []
    for k in range(len(t) - 1):
        a, b = v[k] >= level, v[k + 1] >= level
        if a == b:
            continue
        rising = b and not a
        if direction == 0 or (direction > 0 and rising) or (direction < 0 and not rising):
            out.append(_lerp_t(t[k], t[k + 1], v[k], v[k + 1], level))
    return out


def settling_time(t: Sequence[Num], v: Sequence[Num], t_from: Num, final: Num, tol: Num) -> float:
    """Settling time: the time after t_from from which |v - final| <= tol holds
    until the end of the record (the last exit from the band, interpolated,
    minus t_from; 0 if v is already inside the band from t_from on).  nan if
    the last sample is still outside the band (never settles in the record)."""
    _check(t, v)
    tol = abs(tol)

    def out(x):
        return abs(x - final) > tol

    if out(v[-1]):
        return math.nan
    # walk back from the end to the last sample outside the band
    k = len(t) - 1
    while k > 0 and not out(v[k - 1]) and t[k - 1] >= t_from:
        k -= 1
    # now v[k] is inside; either k == 0, v[k-1] outside, or t[k-1] < t_from
    if k == 0 or not out(v[k - 1]):
        # inside from sample k onwards; check the segment that holds t_from
        v_from = value_at(t, v, t_from)
        return 0.0 if not out(v_from) else max(0.0, t[k] - t_from)
    edge = final + tol if v[k - 1] > final + tol else final - tol
    ts = _lerp_t(t[k - 1], t[k], v[k - 1], v[k], edge)
    return max(0.0, ts - t_from)


# BLR's absolute floor: about one sigma of the channel's rms output noise at the shaper differential output
# (1.065 mV at tt/27 C/1.8 V, 10 pF: ENC 1133 e- x 9.40e-7 V/e-; `tedac bench enc`, TEDAC vnoise).  A residual
# below the rms noise cannot be told from the baseline in one trace on silicon, so the noiseless simulation
# need not follow it further; a wider floor (3 sigma) would loosen the figure at 5 and 20 fC (11 % of the
# 5 fC peak), which the row does not ask for.  Where 1 % of the peak is below it (Q <~ 17 fC) the floor sets
# the band (docs/spec-analysis.md section 13).
BLR_FLOOR = 1e-3


def blr(t: Sequence[Num], v: Sequence[Num], baseline: Num, t_hit: Num, t_peak: Num,
        frac: float = 0.01, abs_tol: float = BLR_FLOOR) -> float:
    """Baseline recovery (this project's definition, specs/channel.yaml row blr): the time from the hit
    t_hit (the start of the injection) until the output stays within max(frac * |A|, abs_tol) of the
    baseline till the end of the record, with A = v(t_peak) - baseline the peak amplitude (taken at
    t_peak, the output peak of that hit).  Undershoots (bipolar shaping) count as not recovered.  nan if
    the output has not recovered by the end of the record."""
    if t_peak < t_hit:
        raise ValueError(f"blr: t_peak {t_peak:g} s before t_hit {t_hit:g} s (arguments swapped?)")
    amp = value_at(t, v, t_peak) - baseline
    tol = max(frac * abs(amp), abs_tol)
    return settling_time(t, v, t_hit, baseline, tol)


def pulse_widths(t: Sequence[Num], v: Sequence[Num], level: Num) -> list[tuple[float, float, float]]:
    """Time-over-threshold pulses: (t_rise, t_fall, width) for every interval in
    which v >= level that starts and ends inside the record (a pulse already
    high at the first sample or still high at the last is left out)."""
    out = []
    t_up = None
    for tc in _edges(t, v, level):
        kind, x = tc
        if kind > 0:
            t_up = x
        elif t_up is not None:
            out.append((t_up, x, x - t_up))
            t_up = None
    return out


def _edges(t, v, level):
    _check(t, v)
    ev = []
    for k in range(len(t) - 1):
        a, b = v[k] >= level, v[k + 1] >= level
        if a != b:
            ev.append((1 if b else -1, _lerp_t(t[k], t[k + 1], v[k], v[k + 1], level)))
    return ev


def count_pulses(t: Sequence[Num], v: Sequence[Num], level: Num, min_width: float = 0.0,
                 include_open: bool = True) -> int:
    """Number of ToT pulses (rising crossings of level) whose width is at least
    min_width; a pulse still above level at the end of the record counts if
    include_open.  A pulse already high at the first sample is not counted."""
    n = sum(1 for _, _, w in pulse_widths(t, v, level) if w >= min_width)
    ev = _edges(t, v, level)
    if include_open and ev and ev[-1][0] > 0:
        n += 1
    return n


def is_monotonic(xs: Sequence[Num], ys: Sequence[Num], strict: bool = False, direction: int = 0) -> bool:
    """True if ys, ordered by increasing xs, never reverses: non-decreasing or
    non-increasing (strict: increasing or decreasing).  direction +1 / -1
    demands that sense; 0 accepts either."""
    if len(xs) != len(ys):
        raise ValueError("xs and ys differ in length")
    pairs = sorted(zip(xs, ys))
    d = [pairs[k + 1][1] - pairs[k][1] for k in range(len(pairs) - 1)]

    def ok(sign):
        return all((s * sign > 0) if strict else (s * sign >= 0) for s in d)

    if direction > 0:
        return ok(1)
    if direction < 0:
        return ok(-1)
    return ok(1) or ok(-1)


def dnl_inl(values: Sequence[Num]) -> tuple[list[float], list[float], bool]:
    """DNL and INL (in LSB) of a code sweep, values[k] = output at code k,
    with an end-point fit: LSB = (values[-1] - values[0]) / (N - 1);
    DNL[k] = (values[k+1] - values[k]) / LSB - 1 for k = 0..N-2;
    INL[k] = (values[k] - values[0]) / LSB - k for k = 0..N-1 (0 at both ends).
    monotonic is True when no step goes against the overall sense (a zero step,
    DNL = -1, is a missing step but still monotonic)."""
    n = len(values)
    if n < 2:
        raise ValueError("a code sweep needs at least two codes")
    lsb = (values[-1] - values[0]) / (n - 1)
    if lsb == 0:
        raise ValueError("end points are equal: the LSB is zero")
    dnl = [(values[k + 1] - values[k]) / lsb - 1.0 for k in range(n - 1)]
    inl = [(values[k] - values[0]) / lsb - k for k in range(n)]
    monotonic = all(d >= -1.0 for d in dnl)
    return dnl, inl, monotonic
