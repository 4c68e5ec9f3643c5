"""PWL current files: the detector input the benches inject into the preamp.

Format (one point per line, two whitespace-separated columns)::

    # comment            (lines starting with '#' or '*' are comments)
    <time s>  <current A>

Time is in seconds and strictly increasing; current is in amperes into the
preamp input (negative for electrons collected on the anode).  Blank lines are
ignored.  Between points the current is linear, as in an ngspice PWL source.
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Iterable, Sequence

from tedac.errors import TedacError

Point = tuple[float, float]

MAIN_WINDOW_S = 20e-9     # main-pulse integration window
MAIN_START_FRAC = 0.05    # window starts where |i| first exceeds 5 % of max |i|


def read(path) -> list[Point]:
    """Read a PWL file; refuse a malformed one with a TedacError naming path:line."""
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as exc:
        raise TedacError(f"{p}: cannot read PWL file ({exc.strerror or exc}); check the path") from None
    points: list[Point] = []
    last_line = 0
    for n, raw in enumerate(text.splitlines(), start=1):
        last_line = n
        line = raw.strip()
        if not line or line[0] in "#*":
            continue
        fields = line.split()
        if len(fields) != 2:
            raise TedacError(f"{p}:{n}: expected 2 columns (time current), found {len(fields)}: {line!r}")
        try:
            t, i = float(fields[0]), float(fields[1])
        except ValueError:
            raise TedacError(f"{p}:{n}: non-numeric field in {line!r}") from None
        if not (math.isfinite(t) and math.isfinite(i)):
            raise TedacError(f"{p}:{n}: non-finite value in {line!r}")
        if points and t <= points[-1][0]:
            raise TedacError(f"{p}:{n}: time {t:g} s is not after the previous point's {points[-1][0]:g} s")
        points.append((t, i))
    if len(points) < 2:
        what = "empty file" if not text.strip() else f"only {len(points)} data point(s)"
        raise TedacError(f"{p}:{max(last_line, 1)}: {what}; a PWL file needs at least two points")
    return points


def _check(points: Sequence[Point], where: str) -> None:
    if len(points) < 2:
        raise TedacError(f"{where}: a PWL waveform needs at least two points, got {len(points)}")
    for k in range(1, len(points)):
        if not points[k][0] > points[k - 1][0]:
            raise TedacError(f"{where}: point {k}: time {points[k][0]:g} s not after {points[k - 1][0]:g} s")


def write(path, points: Sequence[Point], header_lines: Iterable[str] = ()) -> Path:
    """Write points as a PWL file with a '#' header.  Times to 1e-10 relative
    precision (%.10e), currents with 7 significant digits."""
    p = Path(path)
    _check(points, str(p))
    out = []
    for h in header_lines:
        for sub in str(h).splitlines() or [""]:
            out.append(sub if sub.startswith("#") else f"# {sub}".rstrip())
    out.append("# time_s current_A")
    prev = None
    for t, i in points:
        ts = f"{t:.10e}"
        if prev is not None and float(ts) <= prev:
            raise TedacError(f"{p}: times {prev!r} and {t!r} collapse when formatted; space the points further")
        prev = float(ts)
        out.append(f"{ts} {i:.6e}")
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(out) + "\n")
    return p


def _interp(points: Sequence[Point], t: float) -> float:
    """Linear interpolation of the current at time t (0 outside the record)."""
    if t < points[0][0] or t > points[-1][0]:
        return 0.0
    lo, hi = 0, len(points) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if points[mid][0] <= t:
            lo = mid
        else:
            hi = mid
    (t0, i0), (t1, i1) = points[lo], points[hi]
    return i0 + (i1 - i0) * (t - t0) / (t1 - t0)


def main_pulse_start(points: Sequence[Point]) -> float:
    """Time at which |i| first exceeds 5 % of its maximum (interpolated)."""
    _check(points, "PWL waveform")
    imax = max(abs(i) for _, i in points)
    if imax == 0.0:
        raise ValueError("waveform is identically zero: no main pulse")
    thr = MAIN_START_FRAC * imax
    for k, (t, i) in enumerate(points):
        if abs(i) > thr:
            if k == 0:
                return t
            ta, ia = points[k - 1][0], abs(points[k - 1][1])
            ib = abs(i)
            # |i| is piecewise linear within a segment unless the sign flips; the
            # previous sample is <= thr, so interpolate |i| on the segment.
            return ta + (t - ta) * (thr - ia) / (ib - ia)
    raise AssertionError("unreachable")


def _abs_integral(points: Sequence[Point], ta: float, tb: float) -> float:
    """Trapezoidal integral of |i| over [ta, tb] with interpolated edges.
    A segment whose current changes sign is split at its zero."""
    ts = [ta] + [t for t, _ in points if ta < t < tb] + [tb]
    vs = [_interp(points, t) for t in ts]
    q = 0.0
    for k in range(len(ts) - 1):
        t0, t1, v0, v1 = ts[k], ts[k + 1], vs[k], vs[k + 1]
        if v0 * v1 < 0:
            tz = t0 + (t1 - t0) * v0 / (v0 - v1)
            q += 0.5 * abs(v0) * (tz - t0) + 0.5 * abs(v1) * (t1 - tz)
        else:
            q += 0.5 * (abs(v0) + abs(v1)) * (t1 - t0)
    return q


def main_pulse_charge(points: Sequence[Point]) -> float:
    """Main-pulse charge in coulombs (positive): the integral of |i| over the
    20 ns that start when |i| first exceeds 5 % of its maximum |i|.  Trapezoidal
    on the PWL samples, interpolating at the window edges."""
    ts = main_pulse_start(points)
    return _abs_integral(points, ts, ts + MAIN_WINDOW_S)


def scale_to_charge(points: Sequence[Point], q_fC: float) -> list[Point]:
    """Scale the currents so that main_pulse_charge() is q_fC femtocoulombs."""
    if not (q_fC > 0 and math.isfinite(q_fC)):
        raise TedacError(f"charge {q_fC!r} fC: must be a positive number")
    q = main_pulse_charge(points)
    k = q_fC * 1e-15 / q
    return [(t, i * k) for t, i in points]


def _num(x: float) -> str:
    s = f"{x:.10g}"
    return "0" if s in ("0", "-0") else s


def to_spice_pwl(points: Sequence[Point], pairs_per_line: int = 4) -> str:
    """ngspice source value ``PWL(t1 i1 t2 i2 ...)``; long lists continue on
    lines starting with '+', a few pairs per line."""
    _check(points, "PWL waveform")
    pairs = [f"{_num(t)} {_num(i)}" for t, i in points]
    lines = []
    for k in range(0, len(pairs), pairs_per_line):
        lines.append("   ".join(pairs[k:k + pairs_per_line]))
    return "PWL(" + "\n+ ".join(lines) + ")"
