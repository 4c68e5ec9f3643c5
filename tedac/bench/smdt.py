"""sMDT-like anode current: muon tracks in a 15 mm drift tube, written as PWL.

Model (all parameters in SmdtParams; deterministic for a seed):

* Tube: inner radius b = 7.1 mm, wire radius a = 12.5 um (25 um wire),
  Ar/CO2 93/7 at 3 bar, gas gain G = 2e4.
* A straight track at impact parameter r0 crosses the tube along the chord
  x in [-L/2, L/2], L = 2 sqrt(b^2 - r0^2).  Primary ionisation clusters are a
  Poisson process along x with 8 clusters/mm (80/cm).
* Cluster size n_e (electrons): P(1..5) = 0.656, 0.150, 0.064, 0.035, 0.0225
  (argon-like, after Fischle et al.), the remaining 7.25 % spread as 1/n^2 over
  n = 6..30.  Mean about 2.2 e- per cluster.
* Drift: a cluster at r = sqrt(r0^2 + x^2) reaches the wire at
  t(r) = 9.5 r + 1.3 r^2 + 0.1453 r^3  [ns, r in mm]
  (monotonic; 185 ns at the wall, drift velocity ~105 um/ns near the wire
  falling to ~20 um/ns at the wall: the non-linear shape of Ar/CO2 93/7 at
  3 bar, 3080 V).  Diffusion and attachment are neglected.
* Avalanche charge q = e G S with S ~ Gamma(n_e (1+theta), 1/(1+theta)) per
  cluster, i.e. Polya gain fluctuations per electron with theta = 0.5.
* Each avalanche induces the ion tail i(tau) = q / (2 ln(b/a)) / (tau + t0),
  t0 = 6 ns, with a 0.2 ns linear rise (tau >= 0 from the arrival) and a
  half-cosine taper from 1 us to 2 us after the arrival (tail truncated at
  2 us; the untruncated tail would need ~2 ms to deliver the full charge).
  Only ~12 % of q arrives in the first 20 ns, as the NOTES say.
* Current into the preamp is negative (electrons collected).
* Sampling: every arrival gets points at t_k, t_k + rise and +0.25, 0.5, 1, 2 ns
  after the rise; 1 ns grid across the drift window; then a geometric grid
  (3 % steps) over the tail.  Times on a 1 ps grid.
"""
from __future__ import annotations

import bisect
import math
import random
import sys
from dataclasses import dataclass, asdict
from pathlib import Path
from typing import Sequence

from tedac.bench import pwl

E_CHARGE = 1.602176634e-19


@dataclass(frozen=True)
class SmdtParams:
    r_tube_mm: float = 7.1
    r_wire_mm: float = 0.0125
    gain: float = 2e4
    clusters_per_mm: float = 8.0
    rt_coeffs_ns: tuple = (9.5, 1.3, 0.1453)   # t(r) = sum c_k r^(k+1), r in mm
    polya_theta: float = 0.5
    t0_s: float = 6e-9
    rise_s: float = 0.2e-9
    tail_s: float = 2e-6
    taper_s: float = 1e-6
    cluster_p: tuple = (0.656, 0.150, 0.064, 0.035, 0.0225)
    cluster_nmax: int = 30


DEFAULT = SmdtParams()
PS = 1e-12


def rt_ns(r_mm: float, p: SmdtParams = DEFAULT) -> float:
    """Drift time (ns) from radius r (mm) to the wire."""
    return sum(c * r_mm ** (k + 1) for k, c in enumerate(p.rt_coeffs_ns))


def _size_table(p: SmdtParams) -> list[float]:
    """Cumulative cluster-size distribution for n = 1..nmax."""
    probs = list(p.cluster_p)
    rest = 1.0 - sum(probs)
    tail_n = range(len(probs) + 1, p.cluster_nmax + 1)
    norm = sum(1.0 / n ** 2 for n in tail_n)
    probs += [rest / n ** 2 / norm for n in tail_n]
    cum, acc = [], 0.0
    for q in probs:
        acc += q
        cum.append(acc)
    cum[-1] = 1.0
    return cum


def mean_cluster_size(p: SmdtParams = DEFAULT) -> float:
    cum = _size_table(p)
    prev, m = 0.0, 0.0
    for n, c in enumerate(cum, start=1):
        m += n * (c - prev)
        prev = c
    return m


def _kfactor(p: SmdtParams) -> float:
    return 1.0 / (2.0 * math.log(p.r_tube_mm / p.r_wire_mm))


def avalanches(r0_mm: float, seed: int, t_hit_s: float = 0.0,
               p: SmdtParams = DEFAULT, rng: random.Random | None = None) -> list[tuple[float, float]]:
    """(arrival time s, avalanche charge C) for every cluster of one track, sorted.
    Arrival times are rounded to 1 ps."""
    if not 0.0 <= r0_mm < p.r_tube_mm:
        raise ValueError(f"impact parameter {r0_mm} mm outside the tube (0..{p.r_tube_mm})")
    rng = rng or random.Random(seed)
    cum = _size_table(p)
    half = math.sqrt(p.r_tube_mm ** 2 - r0_mm ** 2)
    out = []
    x = -half + rng.expovariate(p.clusters_per_mm)
    k1 = 1.0 + p.polya_theta
    while x < half:
        n_e = bisect.bisect_left(cum, rng.random()) + 1
        s = rng.gammavariate(n_e * k1, 1.0 / k1)
        r = math.hypot(r0_mm, x)
        t = t_hit_s + rt_ns(r, p) * 1e-9
        out.append((round(t / PS) * PS, E_CHARGE * p.gain * s))
        x += rng.expovariate(p.clusters_per_mm)
    out.sort()
    return out


def _current(aval: Sequence[tuple[float, float]], times: Sequence[float], p: SmdtParams) -> list[float]:
    """Sum of the ion tails of all avalanches at the given times (negative)."""
    kf = _kfactor(p)
    arr = [a[0] for a in aval]
    knee = p.tail_s - p.taper_s
    res = []
    for t in times:
        hi = bisect.bisect_right(arr, t)
        lo = bisect.bisect_left(arr, t - p.tail_s)
        s = 0.0
        for ta, q in aval[lo:hi]:
            tau = t - ta
            if tau >= p.tail_s:
                continue
            v = q * kf / (tau + p.t0_s)
            if tau < p.rise_s:
                v *= tau / p.rise_s
            if tau > knee:
                v *= 0.5 * (1.0 + math.cos(math.pi * (tau - knee) / p.taper_s))
            s += v
        res.append(-s)
    return res


def _grid(groups: Sequence[Sequence[tuple[float, float]]], p: SmdtParams, t_start: float) -> list[float]:
    """Non-uniform sample times (integer ps) for a list of tracks' avalanches."""
    ps: set[int] = {round(t_start / PS)}
    rise = round(p.rise_s / PS)
    t_end = t_start
    for aval in groups:
        if not aval:
            continue
        first, last = aval[0][0], aval[-1][0]
        a, b = round(first / PS) - 1000, round(last / PS) + 20000
        ps.update(range(max(a, round(t_start / PS)), b + 1, 1000))       # 1 ns drift-window grid
        for ta, _ in aval:
            k = round(ta / PS)
            ps.update((k, k + rise, k + rise + 250, k + rise + 500, k + rise + 1000, k + rise + 2000))
        # tail: geometric steps of 3 % of the time since the first arrival
        t = (b * PS)
        stop = last + p.tail_s
        while t < stop:
            t += max(1e-9, 0.03 * (t - first + p.t0_s))
            ps.add(round(min(t, stop) / PS))
        ps.add(round(stop / PS))
        t_end = max(t_end, stop)
    return [k * PS for k in sorted(ps) if k * PS <= t_end + PS / 2]


def _sample(groups, p: SmdtParams, t_start: float) -> list[tuple[float, float]]:
    aval = sorted(a for g in groups for a in g)
    times = _grid(groups, p, t_start)
    cur = _current(aval, times, p)
    return [(t, 0.0 if i == 0 else i) for t, i in zip(times, cur)]


def track(r0_mm: float, seed: int, t_hit_s: float = 50e-9, p: SmdtParams = DEFAULT) -> list[tuple[float, float]]:
    """Anode current (A, negative) of one track at impact parameter r0_mm crossing
    at t_hit_s; starts at t = 0 and ends when the last tail has tapered to 0."""
    return _sample([avalanches(r0_mm, seed, t_hit_s, p)], p, 0.0)


def train_hits(n_tracks: int, spacing_s, seed: int, r0_mm: Sequence[float] | None = None,
               t_first_s: float = 100e-9, p: SmdtParams = DEFAULT) -> list[tuple[float, float]]:
    """(r0_mm, t_hit_s) of each track in a train.  spacing_s is a number (fixed
    spacing) or a (min, max) pair (uniform random spacing); r0_mm defaults to
    uniform random impact parameters in [0.2, 0.95 b]."""
    rng = random.Random(seed)
    hits, t = [], t_first_s
    for k in range(n_tracks):
        r0 = r0_mm[k] if r0_mm is not None else rng.uniform(0.2, 0.95 * p.r_tube_mm)
        hits.append((r0, t))
        if isinstance(spacing_s, (tuple, list)):
            t += rng.uniform(*spacing_s)
        else:
            t += spacing_s
    return hits


def train(n_tracks: int, spacing_s, seed: int, r0_mm: Sequence[float] | None = None,
          t_first_s: float = 100e-9, p: SmdtParams = DEFAULT) -> list[tuple[float, float]]:
    """Anode current of a train of n_tracks tracks (tails superpose)."""
    if n_tracks < 1:
        raise ValueError("a train needs at least one track")
    hits = train_hits(n_tracks, spacing_s, seed, r0_mm, t_first_s, p)
    groups = [avalanches(r0, seed * 1000 + k + 1, t, p) for k, (r0, t) in enumerate(hits)]
    return _sample(groups, p, 0.0)


# ---- the project's own test inputs -------------------------------------------------
TRAIN_CASE = dict(n_tracks=3, spacing_s=2e-6, seed=2024, r0_mm=(1.5, 4.0, 6.5), t_first_s=100e-9)
SINGLE_CASE = dict(r0_mm=3.0, seed=7, t_hit_s=50e-9)


def _header(kind: str, case: dict, points, p: SmdtParams) -> list[str]:
    q = pwl.main_pulse_charge(points)
    h = [f"sMDT-like anode current ({kind}), generated by tedac.bench.smdt "
         f"(regenerate: python -m tedac.bench.smdt tests/cases)",
         "case: " + ", ".join(f"{k}={v}" for k, v in case.items()),
         "params: " + ", ".join(f"{k}={v}" for k, v in asdict(p).items()),
         "model: Poisson clusters along the chord, t(r)=9.5r+1.3r^2+0.1453r^3 ns (r mm), "
         "Polya gain, ion tail i=q/(2ln(b/a))/(t+t0), 0.2 ns rise, cosine taper 1-2 us",
         f"points: {len(points)}; main-pulse charge (20 ns from 5 % of max |i|): {q * 1e15:.3f} fC; "
         f"peak |i|: {max(abs(i) for _, i in points) * 1e6:.4f} uA",
         "units: time s, current A into the preamp input (negative = electrons); "
         "scale with tedac.bench.pwl.scale_to_charge"]
    return h


def write_cases(folder) -> list[Path]:
    folder = Path(folder)
    p = DEFAULT
    tr = train(p=p, **TRAIN_CASE)
    hits = train_hits(TRAIN_CASE["n_tracks"], TRAIN_CASE["spacing_s"], TRAIN_CASE["seed"],
                      TRAIN_CASE["r0_mm"], TRAIN_CASE["t_first_s"], p)
    case = dict(TRAIN_CASE, hits_r0mm_ts=[(r, round(t, 12)) for r, t in hits],
                track_seeds=[TRAIN_CASE["seed"] * 1000 + k + 1 for k in range(len(hits))])
    out = [pwl.write(folder / "smdt_train.pwl", tr, _header("train of 3 tracks", case, tr, p))]
    sg = track(p=p, **SINGLE_CASE)
    out.append(pwl.write(folder / "smdt_single.pwl", sg, _header("single track", SINGLE_CASE, sg, p)))
    return out


def main(argv: Sequence[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 1:
        print("usage: python -m tedac.bench.smdt <folder>   (writes smdt_train.pwl, smdt_single.pwl)")
        return 2
    for path in write_cases(argv[0]):
        n = len(pwl.read(path))
        print(f"{path}: {n} points, {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
